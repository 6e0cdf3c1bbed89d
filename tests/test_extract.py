import pytest

from egad.kit.extract import ExtractError, device_map, normal_net, read_extracted

A21OI = "sky130_fd_sc_hd__a21oi_1"
BUF8 = "sky130_fd_sc_hd__buf_8"


def mapped(kit, extracted, cell):
    return device_map(kit.cell(cell), read_extracted(extracted, cell))


def groups(dmap):
    return {tuple(schematic): tuple(instances) for schematic, instances, _ in dmap.groups}


def test_normal_net():
    assert normal_net("a_113_297#") == "a_113_297"
    assert normal_net("sky130_fd_sc_hd__inv_2_0/Y") == "sky130_fd_sc_hd__inv_2_0_Y"


def test_a21oi_map(kit, extracted):
    # the extraction numbers its transistors in its own order: its X2 is the B1 NMOS
    dmap = mapped(kit, extracted, A21OI)
    assert dmap.schematic_of["X2"] == "X3"
    pmos = {schematic[0]: instances for schematic, instances, key in dmap.groups if key[0] == "pmos"}
    assert sorted(pmos) == ["X1", "X2", "X4"]
    assert all(len(instances) == 1 for instances in pmos.values())


def test_buf8_fingers(kit, extracted):
    dmap = mapped(kit, extracted, BUF8)
    sizes = sorted((len(schematic), key[0], key[1]) for schematic, _, key in dmap.groups)
    assert sizes == [(3, "nmos", "A"), (3, "pmos", "A"), (8, "nmos", "a_27_47"),
                     (8, "pmos", "a_27_47")]
    for schematic, instances, _ in dmap.groups:
        assert len(schematic) == len(instances)


@pytest.mark.parametrize("cell", ["sky130_fd_sc_hd__o2bb2a_2", "sky130_fd_sc_hd__mux2i_1"])
def test_every_device_mapped(kit, extracted, cell):
    dmap = mapped(kit, extracted, cell)
    schematic = sorted(name for names, _, _ in dmap.groups for name in names)
    instances = sorted(name for _, names, _ in dmap.groups for name in names)
    assert schematic == sorted(d.name for d in kit.cell(cell).devices)
    assert len(instances) == len(schematic) == len(set(dmap.schematic_of))


def copy_with(extracted, tmp_path, cell, change):
    text = (extracted / f"{cell}.spice").read_text()
    (tmp_path / f"{cell}.spice").write_text(change(text))
    return tmp_path


def test_garbled_and_truncated(kit, extracted, tmp_path):
    lines = (extracted / f"{A21OI}.spice").read_text().splitlines()
    folder = copy_with(extracted, tmp_path, A21OI, lambda text: "\n".join(lines[:6]) + "\n")
    with pytest.raises(ExtractError, match="does not read.*no .ends"):
        read_extracted(folder, A21OI)
    folder = copy_with(extracted, tmp_path, A21OI,
                       lambda text: text.replace(" w=1 l=0.15", " w=1 l=0.1x5", 1))
    with pytest.raises(ExtractError, match="does not read"):
        read_extracted(folder, A21OI)
    with pytest.raises(ExtractError, match="not found"):
        read_extracted(tmp_path / "none", A21OI)


def test_unmatched_and_ambiguous(kit, extracted, tmp_path):
    # one PMOS a little wider than any schematic device
    folder = copy_with(extracted, tmp_path, A21OI, lambda text: text.replace(" w=1 l=0.15", " w=1.01 l=0.15", 1))
    with pytest.raises(ExtractError, match="extracted X1 .* matches no schematic device"):
        mapped(kit, folder, A21OI)

    # an extra finger of the A2 PMOS: three transistors share a key where the schematic has one
    def extra(text):
        line = next(l for l in text.splitlines() if l.startswith("X1 "))
        return text.replace(line, line + "\n" + line.replace("X1 ", "X99 ", 1))
    folder = copy_with(extracted, tmp_path, A21OI, extra)
    with pytest.raises(ExtractError, match="X1, X99 and schematic X4 .* ambiguous"):
        mapped(kit, folder, A21OI)


def test_schematic_device_without_partner(kit, extracted, tmp_path):
    def drop(text):
        return "\n".join(l for l in text.splitlines() if not l.startswith("X4 ")) + "\n"
    folder = copy_with(extracted, tmp_path, A21OI, drop)
    with pytest.raises(ExtractError, match="schematic X2 .* has no extracted transistor"):
        mapped(kit, folder, A21OI)


def test_port_order(kit, extracted, tmp_path):
    folder = copy_with(extracted, tmp_path, A21OI,
                       lambda text: text.replace("A1 A2 B1 VGND", "A2 A1 B1 VGND", 1))
    with pytest.raises(ExtractError, match="ports"):
        mapped(kit, folder, A21OI)
