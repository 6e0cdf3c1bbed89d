from pathlib import Path

import pytest

from egad.kit.netlist import NetlistError, parse_netlist, read_netlist, spice_number

CASES = Path(__file__).parent / "cases"


def test_whole_kit_file(kit):
    text = Path(kit.path).read_text()
    assert len(kit.subckts) == text.count(".subckt ")
    instances = sum(1 for line in text.splitlines() if line.startswith("X"))
    assert sum(len(cell.devices) for cell in kit.subckts.values()) == instances


def test_kit_constructs(kit):
    # diode with area and perimeter
    diode = kit.cell("sky130_fd_sc_hd__diode_2").devices[0]
    assert diode.model == "sky130_fd_pr__diode_pw2nd_05v5"
    assert diode.nodes == ("VNB", "DIODE")
    assert spice_number(diode.params["area"]) == pytest.approx(4.347e11)
    # poly resistors
    assert [d.kind for d in kit.cell("sky130_fd_sc_hd__conb_1").devices] == ["other", "other"]
    # subcircuit instances with '/' in nets and continuation lines
    spare = kit.cell("sky130_fd_sc_hd__macro_sparecell")
    inverter = next(d for d in spare.devices if d.name == "Xsky130_fd_sc_hd__inv_2_0")
    assert inverter.model == "sky130_fd_sc_hd__inv_2"
    assert inverter.nodes[-1] == "sky130_fd_sc_hd__inv_2_0/Y"
    # ports continued on a second line
    assert kit.cell("sky130_fd_sc_hd__sdfbbn_1").ports[-2:] == ["Q", "Q_N"]


def test_special_models_are_mos(kit):
    kinds = {d.kind for cell in kit.subckts.values() for d in cell.devices
             if "special_" in d.model}
    assert kinds == {"nmos", "pmos"}


def test_a21oi_devices(kit):
    cell = kit.cell("sky130_fd_sc_hd__a21oi_1")
    assert cell.ports == ["A1", "A2", "B1", "VGND", "VNB", "VPB", "VPWR", "Y"]
    pmos = {d.name: (d.drain, d.gate, d.source) for d in cell.devices if d.kind == "pmos"}
    assert pmos == {"X1": ("a_113_297#", "A1", "VPWR"), "X2": ("Y", "B1", "a_113_297#"),
                    "X4": ("VPWR", "A2", "a_113_297#")}
    assert cell.devices[0].w / cell.devices[0].l == pytest.approx(0.65 / 0.15)


def test_garbled_line_names_file_and_line():
    path = CASES / "netlist_garbled.sp"
    with pytest.raises(NetlistError) as error:
        read_netlist(path)
    assert error.value.line == 8
    assert str(error.value).startswith(f"{path}:8:")
    assert "M1 Y A VPWR" in str(error.value)


@pytest.mark.parametrize("text, line", [
    (".subckt a A Y\nX0 Y A 0 0 nfet w=1u\n", 1),           # no .ends
    (".ends a\n", 1),                                      # .ends alone
    (".subckt a A Y\n.subckt b B\n.ends\n.ends\n", 2),     # nested
    (".subckt a A Y\nX0 Y A 0 0 nfet w=\n.ends\n", 2),     # value missing
    ("X0 Y A 0 0 nfet\n", 1),                              # outside a subcircuit
])
def test_malformed_structure(text, line):
    with pytest.raises(NetlistError) as error:
        parse_netlist(text, "case.sp")
    assert error.value.line == line


def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_netlist(tmp_path / "none.spice")


def test_spice_numbers():
    assert spice_number("1e+06u") == pytest.approx(1.0)
    assert spice_number("150000u") == pytest.approx(0.15)
    assert spice_number("2.64e+06") == pytest.approx(2.64e6)
    assert spice_number("10meg") == pytest.approx(1e7)
    with pytest.raises(ValueError):
        spice_number("abc")


def test_bad_value_names_line():
    text = (".subckt bad A VGND VNB VPB VPWR Y\n"
            "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n"
            "X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=abcu l=150000u\n.ends\n")
    with pytest.raises(NetlistError) as error:
        parse_netlist(text, "bad.sp")
    assert error.value.line == 3 and str(error.value).startswith("bad.sp:3:")
    for value in ("1e+06um", "1..5u", "u", "1e+u"):
        with pytest.raises(NetlistError):
            parse_netlist(text.replace("abcu", value), "bad.sp")
    for value in ("1e+06u", "0.65", ".5u", "2meg", "-1.5e-3"):
        parse_netlist(text.replace("abcu", value), "good.sp")


def test_sources_and_capacitors():
    text = (".subckt aged A B1 VPWR Y\n"
            "X2 Y B1_aged_X2 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
            "VX2_aged_X2 B1_aged_X2 B1 DC 4.245991e-02\n"
            "vdc dc Y 1m\n"
            "Cw0 A Y 9.123e-17\n.ends aged\n")
    cell = parse_netlist(text, "aged.sp").cell("aged")
    assert [(s.name, s.nodes, s.value) for s in cell.sources()] == [
        ("VX2_aged_X2", ("B1_aged_X2", "B1"), pytest.approx(0.04245991)),
        ("vdc", ("dc", "Y"), pytest.approx(1e-3))]
    assert [(c.name, c.nodes, c.value) for c in cell.capacitors()] == [
        ("Cw0", ("A", "Y"), pytest.approx(9.123e-17))]
    assert [d.name for d in cell.devices] == ["X2"]
    with pytest.raises(NetlistError) as error:
        parse_netlist(text.replace("9.123e-17", "9.1x"), "aged.sp")
    assert error.value.line == 5
