import pytest

from egad.ageing.agednet import AgedNetlistError, aged_cell_text
from egad.kit.extract import device_map, read_extracted
from egad.kit.netlist import parse_netlist, subckt_text

A21OI = "sky130_fd_sc_hd__a21oi_1"


def aged(kit, extracted, cell, shifts):
    """Aged text of the extracted cell, shifts given per schematic device."""
    subckt = read_extracted(extracted, cell)
    dmap = device_map(kit.cell(cell), subckt)
    by_instance = {instance: value for name, value in shifts.items()
                   for instance in dmap.instances(name)}
    text = aged_cell_text(subckt_text(subckt), subckt, by_instance, dmap.schematic_of,
                          "aged for a test")
    return text, parse_netlist(text, "aged.sp").cell(cell), dmap


def offset_devices(subckt, dmap):
    """Schematic devices whose extracted gates sit behind an offset source, with its value."""
    sources = {element.nodes[0]: element for element in subckt.sources()}
    return {dmap.schematic_of[device.name]: (device.kind, sources[device.gate].nodes[1],
                                             sources[device.gate].value)
            for device in subckt.devices if device.gate in sources}


def test_a21oi_sources_on_pmos_only(kit, extracted):
    # design review R1, second part, on the extracted netlist through the device map
    _, subckt, dmap = aged(kit, extracted, A21OI, {"X1": 0.0445, "X2": 0.0425, "X4": 0.0445})
    assert offset_devices(subckt, dmap) == {"X1": ("pmos", "A1", 0.0445),
                                            "X2": ("pmos", "B1", 0.0425),
                                            "X4": ("pmos", "A2", 0.0445)}
    names = sorted(source.name for source in subckt.sources())
    assert names == ["VX1_aged_X3", "VX2_aged_X4", "VX4_aged_X1"]


def test_nmos_gate_sits_below(kit, extracted):
    # the offset source of an aged NMOS lowers its gate drive: the new gate net is below the
    # original one, the opposite sign to a PMOS
    _, subckt, dmap = aged(kit, extracted, A21OI, {"X1": 0.0445, "X3": 0.0085})
    assert offset_devices(subckt, dmap) == {"X1": ("pmos", "A1", 0.0445),
                                            "X3": ("nmos", "B1", -0.0085)}


def test_name_ports_and_untouched_devices(kit, extracted):
    text, subckt, dmap = aged(kit, extracted, A21OI, {"X1": 0.0445, "X2": 0.0, "X4": 0.0445})
    fresh = read_extracted(extracted, A21OI)
    assert subckt.name == fresh.name and subckt.ports == fresh.ports
    assert set(offset_devices(subckt, dmap)) == {"X1", "X4"}
    kept = subckt_text(fresh).splitlines()
    untouched = [line for line in kept if line.startswith(("X0 ", "X2 ", "X4 ", "X5 ", "Cw"))]
    assert untouched and all(line in text.splitlines() for line in untouched)
    assert len(subckt.capacitors()) == len(fresh.capacitors())
    assert text.startswith("* aged for a test\n")


def test_refusals(kit, extracted):
    subckt = read_extracted(extracted, A21OI)
    text = subckt_text(subckt)
    labels = {name: name for name in ("X0", "X1", "X9")}
    with pytest.raises(AgedNetlistError, match="no device X9"):
        aged_cell_text(text, subckt, {"X9": 0.01}, labels)
    with pytest.raises(AgedNetlistError, match="not 0 or above"):
        aged_cell_text(text, subckt, {"X1": -0.01}, labels)
    with pytest.raises(AgedNetlistError, match="not 0 or above"):
        aged_cell_text(text, subckt, {"X1": float("nan")}, labels)
