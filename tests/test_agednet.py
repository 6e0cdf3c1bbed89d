import pytest

from egad import flow
from egad.agednet import AgedNetlistError, aged_cell_text
from egad.netlist import parse_netlist

A21OI = "sky130_fd_sc_hd__a21oi_1"


def aged(kit, cell, shifts):
    text = aged_cell_text(flow.cell_text(kit, cell), kit.cell(cell), shifts, "aged for a test")
    return text, parse_netlist(text, "aged.sp").cell(cell)


def offset_devices(subckt):
    """Devices whose gate is driven through an offset source, with the source's value."""
    sources = {element.nodes[0]: element for element in subckt.sources()}
    return {device.name: (device.kind, sources[device.gate].nodes[1], sources[device.gate].value)
            for device in subckt.devices if device.gate in sources}


def test_a21oi_sources_on_pmos_only(kit):
    # design review R1, second part
    _, subckt = aged(kit, A21OI, {"X1": 0.0445, "X2": 0.0425, "X4": 0.0445})
    assert offset_devices(subckt) == {"X1": ("pmos", "A1", 0.0445), "X2": ("pmos", "B1", 0.0425),
                                      "X4": ("pmos", "A2", 0.0445)}
    assert all(device.kind == "pmos" for device in subckt.devices
               if device.name in offset_devices(subckt))


def test_name_ports_and_untouched_devices(kit):
    text, subckt = aged(kit, A21OI, {"X1": 0.0445, "X2": 0.0, "X4": 0.0445})
    fresh = kit.cell(A21OI)
    assert subckt.name == fresh.name and subckt.ports == fresh.ports
    assert set(offset_devices(subckt)) == {"X1", "X4"}
    kept = flow.cell_text(kit, A21OI).splitlines()
    for name in ("X0", "X2", "X3", "X5"):
        line = next(line for line in kept if line.startswith(name + " "))
        assert line in text.splitlines()
    assert text.startswith("* aged for a test\n")


def test_refusals(kit):
    with pytest.raises(AgedNetlistError, match="not PMOS"):
        aged(kit, A21OI, {"X0": 0.01})
    with pytest.raises(AgedNetlistError, match="no device X9"):
        aged(kit, A21OI, {"X9": 0.01})
    with pytest.raises(AgedNetlistError, match="not 0 or above"):
        aged(kit, A21OI, {"X1": -0.01})
    with pytest.raises(AgedNetlistError, match="not 0 or above"):
        aged(kit, A21OI, {"X1": float("nan")})
