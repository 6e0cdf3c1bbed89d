import shutil
from pathlib import Path

import numpy as np
import pytest

from egad import flow
from egad.ageing.bti import load_sets, read_shift_json
from egad.ageing.mission import load_mission
from egad.ageing.runner import aged_path, instance_targets, run_shift, shift_path
from egad.kit.extract import device_map, extracted_path, read_extracted
from egad.kit.netlist import read_netlist
from egad.logic.arcs import find_arcs
from egad.spice.characterise import run_jobs
from egad.timing import cellmodel

A21OI = "sky130_fd_sc_hd__a21oi_1"
TT = "tt_025C_1v80"
CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def aged_build(kit, extracted, tmp_path_factory):
    """The shift stage run on a21oi_1 as the product runs it, into a build folder of its own."""
    build = tmp_path_factory.mktemp("aged")
    shutil.copytree(extracted, build / "extracted")
    corners = flow.load_config().corners
    # the NMOS-stress fault is a fault of NBTI, so these tests age by NBTI alone
    mission = load_mission([corner.name for corner in corners], CASES / "mission_nbti.toml")
    run_shift(kit, [A21OI], mission, corners, build, build / "shift.md", load_sets(mission))
    return build


def carriers(kit, build, corner: str) -> dict:
    """Schematic device, kind and source value of every aged a21oi_1 gate, through the map."""
    aged = read_netlist(aged_path(build, corner, A21OI)).cell(A21OI)
    dmap = device_map(kit.cell(A21OI), read_extracted(build / "extracted", A21OI))
    offset = {source.nodes[0]: source for source in aged.sources()}
    assert len(offset) == len(aged.sources())
    return {dmap.schematic_of[device.name]: (device.kind, offset[device.gate].value)
            for device in aged.devices if device.gate in offset}


def test_sources_on_pmos_through_the_map(kit, aged_build):
    # the offset sources of the aged a21oi_1 sit on X1, X2 and X4 and on no NMOS
    for corner in flow.load_config().corners:
        found = carriers(kit, aged_build, corner.name)
        assert sorted(found) == ["X1", "X2", "X4"]
        assert {kind for kind, _ in found.values()} == {"pmos"}


@pytest.fixture(scope="module")
def changes(kit, aged_build, tt):
    """Relative delay change, aged against fresh, per table of a21oi_1 at tt.

    Taken at the kit's two fastest slews and two largest loads, where the input ramp's
    share of the delay is small (design review R1).
    """
    index_1, index_2 = flow.kit_grid(tt["cells"][A21OI])
    grid = (index_1[:2], index_2[-2:])
    corner = next(c for c in flow.load_config().corners if c.name == TT)
    subckt = kit.cell(A21OI)
    arcs = find_arcs(subckt)
    jobs = []
    for variant, path in (("fresh", extracted_path(aged_build / "extracted", A21OI)),
                          ("aged", aged_path(aged_build, TT, A21OI))):
        jobs += cellmodel.table_jobs(A21OI, arcs, grid, corner, variant, path.resolve(),
                                subckt.ports, tt["thresholds"])
    delay = {(r.job.variant, r.job.label): np.array(r.delay)
             for r in run_jobs(jobs, aged_build / "runs")}
    labels = sorted({label for _, label in delay})
    assert len(labels) == 10
    return {label: (delay["aged", label] - delay["fresh", label]) / delay["fresh", label]
            for label in labels}


@pytest.mark.ngspice
def test_rise_slows(changes):
    rises = {label: change for label, change in changes.items() if label.endswith("/rise")}
    assert len(rises) == 5
    for label, change in rises.items():
        assert change.min() > 0.005, (label, change)


@pytest.mark.ngspice
@pytest.mark.listed_miss
def test_fall_holds(changes):
    # every fall arc must move by less than a third of the 0.5 % that rise arcs exceed
    falls = {label: change for label, change in changes.items() if label.endswith("/fall")}
    assert len(falls) == 5
    for label, change in falls.items():
        assert np.abs(change).max() < 0.005 / 3, (label, change)


# FINGER GROUPS

def test_finger_group_named_once(kit, extracted, tmp_path):
    # o2bb2a_2 X6 and X10 are fingers of one group: one name in the shift table, the aged
    # netlist and the Id-Vg labels
    cell = "sky130_fd_sc_hd__o2bb2a_2"
    shutil.copytree(extracted, tmp_path / "extracted")
    corners = flow.load_config().corners
    mission = load_mission([corner.name for corner in corners], CASES / "mission_two_profiles.toml")
    run_shift(kit, [cell], mission, corners, tmp_path, tmp_path / "shift.md", load_sets(mission))
    table = read_shift_json(shift_path(tmp_path, TT))
    group = table["cells"][cell]["X6"]
    assert group["fingers"] == ["X6", "X10"] and len(group["instances"]) == 2
    assert "X10" not in table["cells"][cell]
    _, labels = instance_targets(table, cell)
    assert {labels[instance] for instance in group["instances"]} == {"X6"}
    aged = read_netlist(aged_path(tmp_path, TT, cell)).cell(cell)
    gates = {device.gate for device in aged.devices if device.name in group["instances"]}
    names = sorted(source.name for source in aged.sources() if source.nodes[0] in gates)
    assert names == sorted(f"VX6_aged_{instance}" for instance in group["instances"])
    assert "| X6 | PMOS | X6 X10 |" in (tmp_path / "shift.md").read_text()


# HOT-CARRIER SOURCES

@pytest.fixture(scope="module")
def hci_build(kit, extracted, kit_cache, tt, ss, tmp_path_factory):
    """egad hci and egad shift on a21oi_1 with HCI alone, as the product runs them."""
    from egad.ageing import hci
    from egad.ageing.runner import run_hci

    build = tmp_path_factory.mktemp("hci")
    shutil.copytree(extracted, build / "extracted")
    (build / "kit").mkdir()
    for corner in (TT, "ss_n40C_1v28"):
        shutil.copy(kit_cache / f"{corner}.json", build / "kit" / f"{corner}.json")
    corners = flow.load_config().corners
    path = CASES / "mission_hci.toml"
    mission = load_mission([corner.name for corner in corners], path)
    run_hci(kit, [A21OI], mission, path, corners, build, build / "hci.md",
            hci.load_set("default"), 4)
    run_shift(kit, [A21OI], mission, corners, build, build / "shift.md", load_sets(mission))
    return build


def test_hci_sources_on_nmos_through_the_map(kit, hci_build):
    # with HCI alone the offset sources of the aged a21oi_1 sit on its NMOS X0, X3 and X5
    for corner in flow.load_config().corners:
        found = carriers(kit, hci_build, corner.name)
        assert sorted(found) == ["X0", "X3", "X5"]
        assert {kind for kind, _ in found.values()} == {"nmos"}
        assert all(value < 0 for _, value in found.values())
