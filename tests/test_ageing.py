import json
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
    run_shift(kit, [A21OI], mission, corners, build, build / "shift.md", load_sets(mission),
              CASES / "mission_nbti.toml")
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
    run_shift(kit, [cell], mission, corners, tmp_path, tmp_path / "shift.md", load_sets(mission),
              CASES / "mission_two_profiles.toml")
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
            hci.load_set("default"), 2)
    run_shift(kit, [A21OI], mission, corners, build, build / "shift.md", load_sets(mission), path,
              hci.load_set("default"))
    return build


def test_hci_sources_on_nmos_through_the_map(kit, hci_build):
    # with HCI alone the offset sources of the aged a21oi_1 sit on its NMOS X0, X3 and X5
    for corner in flow.load_config().corners:
        found = carriers(kit, hci_build, corner.name)
        assert sorted(found) == ["X0", "X3", "X5"]
        assert {kind for kind, _ in found.values()} == {"nmos"}
        assert all(value < 0 for _, value in found.values())


# INPUTS OF THE AGEING PRODUCTS

NAND2 = "sky130_fd_sc_hd__nand2_1"
INV = "sky130_fd_sc_hd__inv_1"


def hci_mission(folder: Path, clock: float) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "mission.toml"
    path.write_text((CASES / "mission_hci.toml").read_text()
                    .replace("clock_mhz = 10.0", f"clock_mhz = {clock:g}"))
    return path


def tt_build(folder: Path, extracted: Path, kit_cache: Path) -> Path:
    from conftest import seed_kit

    seed_kit(folder, kit_cache, [TT])
    shutil.copytree(extracted, folder / "extracted")
    return folder


@pytest.mark.ngspice
def test_hci_entry_of_other_inputs_refused(kit, extracted, kit_cache, tt, tmp_path):
    # nand2_1 aged at 10 MHz, then the clock moved to 100 MHz and inv_1 aged alone: the shift
    # stage must refuse nand2_1's entry, which a table-wide record of inputs let through
    from egad.ageing import hci
    from egad.ageing.runner import run_hci

    build = tt_build(tmp_path / "build", extracted, kit_cache)
    corners = [flow.load_config().corner(TT)]
    params = hci.load_set("default")
    path = hci_mission(tmp_path, 10.0)
    run_hci(kit, [NAND2], load_mission([TT], path), path, corners, build, build / "hci.md", params, 2)
    path = hci_mission(tmp_path, 100.0)
    mission = load_mission([TT], path)
    run_hci(kit, [INV], mission, path, corners, build, build / "hci.md", params, 2)
    run_shift(kit, [INV], mission, corners, build, build / "shift.md", {}, path, params)
    with pytest.raises(hci.HciError) as error:
        run_shift(kit, [NAND2], mission, corners, build, build / "shift.md", {}, path, params)
    table = flow.shown(build / "hci" / f"{TT}.json")
    assert str(error.value) == (
        f"HCI entries of {NAND2} in {table} were made from other inputs than this run's "
        f"({flow.stored(path)}); run egad hci --cells {NAND2}")

    # an own list's profile, another file, makes inv_1's entry in the same build
    own = hci_mission(tmp_path / "own", 100.0)
    run_hci(kit, [INV], load_mission([TT], own), own, corners, build, build / "hci.md", params, 2)
    with pytest.raises(hci.HciError) as error:
        run_shift(kit, [INV], mission, corners, build, build / "shift.md", {}, path, params)
    assert f"HCI entries of {INV} in {table} were made from other inputs than this run's (" \
        in str(error.value)
    assert flow.stored(own) in str(error.value) and flow.stored(path) in str(error.value)

    # two stale cells, each from other inputs, and one without an entry, in one message
    with pytest.raises(hci.HciError) as error:
        run_shift(kit, [NAND2, INV, A21OI], mission, corners, build, build / "shift.md", {}, path,
                  params)
    text = str(error.value)
    assert f"HCI entries of {NAND2} in {table} were made from other inputs" in text
    assert f"; of {INV} in {table} were made from other inputs" in text
    assert f"; of {A21OI} in {table} have no HCI ages" in text
    assert text.endswith(f"run egad hci --cells {NAND2} {INV} {A21OI}")


MAJ3 = "sky130_fd_sc_hd__maj3_1"
SS = "ss_n40C_1v28"
WITHOUT_ISUB = ["X1", "X2", "X4", "X5", "X9", "X10"]


def maj3_hci_tables(kit, build: Path, mission_file: Path, params) -> dict:
    """maj3_1's HCI tables as egad hci leaves them: every NMOS group 1 mV at tt, and at ss the
    groups of 0.42 um without substrate current and the others 0.5 mV."""
    from egad.ageing.runner import HCI_FORMAT, hci_inputs, hci_path

    dmap = device_map(kit.cell(MAJ3), read_extracted(build / "extracted", MAJ3))
    made = {MAJ3: hci_inputs(mission_file, params, extracted_path(build / "extracted", MAJ3))}
    paths = {}
    for corner in (TT, SS):
        entries = {}
        for names, instances, key in dmap.groups:
            if key[0] != "nmos":
                continue
            blank = corner == SS and dmap.label(names) in WITHOUT_ISUB
            shift_v = 0.0 if blank else (1e-3 if corner == TT else 0.5e-3)
            entry = {"group": dmap.label(names), "instances": list(instances), "age": shift_v ** 2,
                     "profile": "uniform", "shift_v": shift_v, "edge": "none" if blank else "A rise",
                     "coupling_share": None if blank else 0.0,
                     "vds_max_v": None if blank else 1.2, "no_isub": blank,
                     "settle_s": 0.5e-9, "settle_edge": "A rise (B=0 C=0)", "after": 0.0,
                     "after_edge": None}
            entries.update({name: dict(entry) for name in names})
        paths[corner] = hci_path(build, corner)
        paths[corner].parent.mkdir(parents=True, exist_ok=True)
        paths[corner].write_text(json.dumps({"format": HCI_FORMAT, "corner": corner,
                                             "cells": {MAJ3: entries}, "inputs": made},
                                            indent=1) + "\n")
    return paths


def test_unknown_hci_part_marked_in_shift_report_and_aged_netlist(kit, extracted, tmp_path):
    # six NMOS groups of maj3_1 get no substrate current from their model bin at ss
    from egad.ageing import hci
    from egad.ageing.runner import read_hci_json

    build = tmp_path / "build"
    shutil.copytree(extracted, build / "extracted")
    corners = flow.load_config().corners
    mission_file = flow.ROOT / "config" / "mission.toml"
    mission = load_mission([corner.name for corner in corners], mission_file)
    params = hci.load_set("default")
    paths = maj3_hci_tables(kit, build, mission_file, params)
    run_shift(kit, [MAJ3], mission, corners, build, build / "shift.md", load_sets(mission),
              mission_file, params)

    header = [line for line in aged_path(build, SS, MAJ3).read_text().splitlines()
              if line.startswith("*")]
    assert (f"* HCI part unknown at {SS} for {', '.join(WITHOUT_ISUB)}: no Isub (model bin), "
            "whose substrate current is 0 on every sample, so their offset sources hold the "
            "other mechanisms alone") in header
    assert "HCI part unknown" not in aged_path(build, TT, MAJ3).read_text()

    report = (build / "shift.md").read_text()
    rows = {line.split(" | ")[1]: line for line in report.splitlines()
            if line.startswith(f"| {MAJ3} | ")}
    # PBTI at alpha 0.5 gives 8.909 and 4.455 mV, at 0.375 8.492 and 4.246 mV
    sums = {"X1": (9.492, 4.246), "X2": (9.492, 4.246), "X4": (9.909, 4.455),
            "X5": (9.909, 4.455), "X9": (9.909, 4.455), "X10": (9.492, 4.246)}
    for group, (hot, cold) in sums.items():
        assert rows[group].endswith(f" | 1.000 | - | {cold:.3f} | no Isub (model bin) | {hot:.3f} "
                                    f"| {cold:.3f} + HCI unknown |"), rows[group]
    assert rows["X3"].endswith(" | 0.500 | 9.909 | 4.955 |")
    assert f"At {SS}, the HCI shift is unknown for 6 of the 7 NMOS groups" in report
    table = read_shift_json(shift_path(build, SS))
    assert {name for name, entry in table["cells"][MAJ3].items() if entry["hci_unknown"]} \
        == set(WITHOUT_ISUB)

    # an entry that does not say whether it has substrate current fails by name
    garbled = read_hci_json(paths[SS])
    del garbled["cells"][MAJ3]["X3"]["no_isub"]
    paths[SS].write_text(json.dumps(garbled))
    with pytest.raises(hci.HciError) as error:
        run_shift(kit, [MAJ3], mission, corners, build, build / "shift.md", load_sets(mission),
                  mission_file, params)
    assert str(error.value).startswith(f"{flow.shown(paths[SS])}: {MAJ3} X3 does not say whether "
                                       "its model bin gives substrate current (no_isub)")


def test_aged_netlist_records_what_made_it(kit, hci_build):
    from egad.ageing import hci
    from egad.ageing.agednet import AgedNetlistError
    from egad.ageing.runner import aged_inputs, check_aged, hci_path, recorded_inputs

    path = aged_path(hci_build, TT, A21OI)
    header = [line for line in path.read_text().splitlines() if line.startswith("*")]
    assert "aged by HCI" in header[0] and "hci default (config/hci/default.toml)" in header[0]
    assert set(recorded_inputs(path)) == {
        "tests/cases/mission_hci.toml", "config/hci/default.toml",
        flow.stored(extracted_path(hci_build / "extracted", A21OI)),
        f"{flow.stored(hci_path(hci_build, TT))}:{A21OI}"}
    params = hci.load_set("default")
    check_aged({A21OI: path}, {A21OI: aged_inputs(hci_build, TT, A21OI,
                                                  CASES / "mission_hci.toml", {}, params)})

    # the mission now ages by NBTI alone, so the HCI shifts in the netlist are stale
    nbti = CASES / "mission_nbti.toml"
    current = aged_inputs(hci_build, TT, A21OI, nbti, load_sets(load_mission([TT], nbti)))
    with pytest.raises(AgedNetlistError) as error:
        check_aged({A21OI: path}, {A21OI: current})
    assert flow.shown(path) in str(error.value) and "mission_nbti.toml" in str(error.value)

    # a second stale cell and a missing netlist join the one message
    other = path.parent / "other.sp"
    other.write_text(path.read_text())
    with pytest.raises(AgedNetlistError) as error:
        check_aged({A21OI: path, "other": other, "gone": path.parent / "gone.sp"},
                   {A21OI: current, "other": current, "gone": current})
    assert str(error.value).endswith("; the aged netlists of other, gone do not fit the current "
                                     f"inputs either; run egad shift --cells {A21OI} other gone")

    # a garbled record fails by name
    garbled = path.parent / "garbled.sp"
    garbled.write_text(path.read_text().replace(" sha256 ", " sha1 ", 1))
    with pytest.raises(AgedNetlistError, match="garbled input record"):
        recorded_inputs(garbled)


def test_characterise_and_idvg_refuse_an_aged_netlist_of_another_mission(build, extracted,
                                                                          tmp_path, capsys):
    from egad import cli

    shutil.copytree(extracted, build / "extracted")
    mission = tmp_path / "mission.toml"
    mission.write_text((CASES / "mission_nbti.toml").read_text())
    cells = tmp_path / "cells.toml"
    cells.write_text(f'cells = ["{A21OI}"]\nmission = "{mission}"\n\n[corners.{TT}]\n'
                     'process = "tt"\nvdd = 1.80\ntemp = 25.0\n')
    argv = ["--cells-file", str(cells)]
    assert cli.main(argv + ["shift"]) == 0, capsys.readouterr().err
    capsys.readouterr()
    mission.write_text(mission.read_text().replace("lifetime_years = 10.0", "lifetime_years = 20.0"))
    assert cli.main(argv + ["characterise"]) == 1
    err = capsys.readouterr().err
    assert f"aged netlist {flow.shown(build / 'aged' / TT / f'{A21OI}.sp')} was made from other " \
           "inputs" in err
    assert flow.stored(mission) in err and f"--cells-file {cells} shift --cells {A21OI}" in err
    # the Id-Vg sweep refuses it too, before any sweep runs
    assert cli.main(argv + ["idvg"]) == 1
    assert capsys.readouterr().err == err.replace("egad characterise:", "egad idvg:")
    assert not (build / "runs" / "idvg").exists()


@pytest.mark.ngspice
def test_hci_shift_at_the_stress_supply_refused(kit, extracted, kit_cache, tt, tmp_path):
    # inv_1's HCI shift grows as the square root of the lifetime; lifetimes that put it just
    # under and just over the 1.8 V stress supply
    from egad.ageing import hci
    from egad.ageing.runner import hci_path, read_hci_json, run_hci

    build = tt_build(tmp_path / "build", extracted, kit_cache)
    corners = [flow.load_config().corner(TT)]
    params = hci.load_set("default")

    def run(years: float):
        path = hci_mission(tmp_path / f"{years:.6g}", 10.0)
        path.write_text(path.read_text().replace("lifetime_years = 10.0",
                                                 f"lifetime_years = {years!r}"))
        found = run_hci(kit, [INV], load_mission([TT], path), path, corners, build,
                        build / "hci.md", params, 2)
        if found.refused:
            return found.refused
        return max(entry["shift_v"] for entry in
                   read_hci_json(hci_path(build, TT))["cells"][INV].values())

    ten = run(10.0)
    assert 0 < ten < 0.1
    assert run(10.0 * (0.999 * 1.8 / ten) ** 2) == pytest.approx(0.999 * 1.8, rel=1e-6)
    # the cell is refused at the corner, with no entry written for it there
    refused = run(10.0 * (1.001 * 1.8 / ten) ** 2)
    message = refused[(INV, TT)]
    assert f"{INV} X" in message and "not below the stress supply of 1.8 V" in message
    assert INV not in read_hci_json(hci_path(build, TT))["cells"]
    # the lifetime scales every age, so the hint names it with the rates
    assert "V; check lifetime_years, clock_mhz, hci_edge and the activities in " in message
    assert message.endswith("/mission.toml")


# PROFILE OF EACH MECHANISM

SS = "ss_n40C_1v28"


def swapped_profiles(text: str) -> str:
    head, *profiles = text.split("[[profile]]")
    return "[[profile]]".join([head, *profiles[::-1]])


def inv_hci_tables(kit, build: Path, mission_file: Path, params, profiles: dict) -> dict:
    """inv_1's HCI tables as egad hci leaves them, with the profile of each corner given."""
    from egad.ageing.runner import HCI_FORMAT, hci_inputs, hci_path

    dmap = device_map(kit.cell(INV), read_extracted(build / "extracted", INV))
    made = {INV: hci_inputs(mission_file, params, extracted_path(build / "extracted", INV))}
    paths = {}
    for corner, profile in profiles.items():
        entries = {}
        for names, instances, key in dmap.groups:
            if key[0] == "nmos":
                entry = {"group": dmap.label(names), "instances": list(instances), "age": 4e-6,
                         "profile": profile, "shift_v": 2e-3, "edge": "A rise",
                         "coupling_share": 0.0, "vds_max_v": 1.2, "no_isub": False,
                         "settle_s": 0.5e-9, "settle_edge": "A rise", "after": 0.0,
                         "after_edge": None}
                entries.update({name: dict(entry) for name in names})
        paths[corner] = hci_path(build, corner)
        paths[corner].parent.mkdir(parents=True, exist_ok=True)
        paths[corner].write_text(json.dumps({"format": HCI_FORMAT, "corner": corner,
                                             "cells": {INV: entries}, "inputs": made}) + "\n")
    return paths


def test_each_mechanism_names_its_own_profile(kit, extracted, tmp_path):
    # inv_1 X0 takes PBTI from high (alpha 0.9), its HCI part from low at tt and high at ss;
    # X1 takes NBTI from low; the same whichever profile comes first
    from egad.ageing import hci

    build = tmp_path / "build"
    shutil.copytree(extracted, build / "extracted")
    corners = flow.load_config().corners
    params = hci.load_set("default")
    text = (CASES / "mission_high_low.toml").read_text()
    for order, mission_text in (("high_first", text), ("low_first", swapped_profiles(text))):
        mission_file = tmp_path / order / "mission.toml"
        mission_file.parent.mkdir()
        mission_file.write_text(mission_text)
        mission = load_mission([corner.name for corner in corners], mission_file)
        paths = inv_hci_tables(kit, build, mission_file, params, {TT: "low", SS: "high"})
        run_shift(kit, [INV], mission, corners, build, build / "shift.md", load_sets(mission),
                  mission_file, params)

        profile = {corner: {device: entry["profile"] for device, entry in
                            read_shift_json(shift_path(build, corner))["cells"][INV].items()}
                   for corner in (TT, SS)}
        assert profile == {TT: {"X0": {"pbti": "high", "hci": "low"}, "X1": {"nbti": "low"}},
                           SS: {"X0": {"pbti": "high", "hci": "high"}, "X1": {"nbti": "low"}}}
        rows = {line.split(" | ")[1]: line.split(" | ")[7]
                for line in (build / "shift.md").read_text().splitlines()
                if line.startswith(f"| {INV} | ")}
        assert rows == {"X0": f"PBTI high, HCI low at {TT}, high at {SS}", "X1": "NBTI low"}, order

        # one profile at both corners is named once
        inv_hci_tables(kit, build, mission_file, params, {TT: "low", SS: "low"})
        run_shift(kit, [INV], mission, corners, build, build / "shift.md", load_sets(mission),
                  mission_file, params)
        assert "| PBTI 0.9 | PBTI high, HCI low | " in (build / "shift.md").read_text()

    # an HCI entry that names no profile fails by name
    garbled = json.loads(paths[SS].read_text())
    del garbled["cells"][INV]["X0"]["profile"]
    paths[SS].write_text(json.dumps(garbled))
    with pytest.raises(hci.HciError) as error:
        run_shift(kit, [INV], mission, corners, build, build / "shift.md", load_sets(mission),
                  mission_file, params)
    assert str(error.value).startswith(f"{flow.shown(paths[SS])}: {INV} X0 does not name the "
                                       "profile of its age")


# REPORTS OF PART OF THE LIST

def shift_entry() -> dict:
    return {"kind": "pmos", "gate": "A", "alpha": {"nbti": 0.5}, "profile": {"nbti": "uniform"},
            "shifts": {"nbti": 0.04}, "shift_v": 0.04, "instances": ["X0"], "fingers": ["X0"],
            "hci_unknown": False}


def test_shift_report_of_part_of_the_list_names_the_rest(kit, extracted, tmp_path):
    # the shift tables hold nand2_1 from an earlier run, and a21oi_1 at tt alone
    build = tmp_path / "build"
    shutil.copytree(extracted, build / "extracted")
    corners = flow.load_config().corners
    path = CASES / "mission_nbti.toml"
    mission = load_mission([corner.name for corner in corners], path)
    for corner in (TT, SS):
        cells = {NAND2: {"X0": shift_entry()}, **({A21OI: {"X1": shift_entry()}} if corner == TT
                                                  else {})}
        shift_path(build, corner).parent.mkdir(exist_ok=True)
        shift_path(build, corner).write_text(json.dumps({"corner": corner, "cells": cells}))
    listed = [A21OI, NAND2, INV]
    run_shift(kit, [INV], mission, corners, build, build / "shift.md", load_sets(mission), path,
              listed=listed)
    lines = (build / "shift.md").read_text().splitlines()
    assert lines[4] == (
        f"This run shifted {INV}. The report covers part of the cell list. The shift tables in "
        f"`{flow.shown(build / 'shift')}` keep the shifts of {NAND2} from earlier runs, which this "
        f"report does not show, and hold none for {A21OI}. Run `egad shift` to shift the whole "
        "list in one report.")
    assert not any(line.startswith(f"| {NAND2} |") for line in lines)
    assert NAND2 in read_shift_json(shift_path(build, SS))["cells"]

    # the whole list gives no note
    run_shift(kit, listed, mission, corners, build, build / "shift.md", load_sets(mission), path,
              listed=listed)
    assert (build / "shift.md").read_text().splitlines()[4].startswith("Each device shifts")


@pytest.mark.ngspice
def test_idvg_report_of_part_of_the_list_names_the_rest(kit, extracted, tmp_path):
    # nand2_1 has aged netlists that this run leaves alone, a21oi_1 has none
    from egad.ageing.runner import run_idvg

    build = tmp_path / "build"
    shutil.copytree(extracted, build / "extracted")
    corners = flow.load_config().corners
    path = CASES / "mission_nbti.toml"
    mission = load_mission([corner.name for corner in corners], path)
    run_shift(kit, [INV, NAND2], mission, corners, build, build / "shift.md", load_sets(mission),
              path)
    listed = [A21OI, NAND2, INV]
    results = run_idvg([INV], corners, build, build / "idvg.md", listed)
    assert {result.cell for result in results} == {INV}
    lines = (build / "idvg.md").read_text().splitlines()
    aged = flow.shown(build / "aged")
    assert lines[4] == (
        f"This run swept the aged devices of {INV}. The report covers part of the cell list. The "
        f"aged netlists of {NAND2} in `{aged}` were not swept by this run. {A21OI} has no aged "
        f"netlist in `{aged}` at every corner. Run `egad idvg` to sweep the whole list in one "
        "report.")
    assert lines[6].startswith("Each aged device")
