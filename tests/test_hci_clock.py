import json
import shutil

import pytest

from egad import flow
from egad.ageing import hci
from egad.ageing.mission import MissionError, parse_mission
from egad.ageing.runner import (check_hci_entries, edge_counts, edges_to_run, hci_inputs,
                                hci_path, hci_refusals, run_hci)
from egad.ageing.states import cell_states

HD = "sky130_fd_sc_hd__"
DFRTP, DLXTP, DFXTP, INV = (HD + name for name in ("dfrtp_1", "dlxtp_1", "dfxtp_1", "inv_1"))
TT, SS = "tt_025C_1v80", "ss_n40C_1v28"

MISSION = """
lifetime_years = 10
stress_temp_c = 125
mechanisms = ["hci"]
hci = "default"
clock_mhz = {clock}
clock_duty = {duty}
[stress_vdd]
tt_025C_1v80 = 1.8
ss_n40C_1v28 = 1.28
[[profile]]
name = "uniform"
"""
HELD_CLEAR = f"[profile.probability.{DFRTP}]\nRESET_B = {{p}}\n"


def mission_text(clock: float = 10.0, duty: float = 0.5, extra: str = "") -> str:
    return MISSION.format(clock=clock, duty=duty) + extra


# EDGES OF COUNT ZERO

def test_edges_of_count_zero_are_not_run(kit):
    table = cell_states(kit.cell(DFRTP))
    edges = list(hci.state_edges(table))
    mission = parse_mission(mission_text(), "case.toml", [TT, SS])
    running, left = edges_to_run(edges, edge_counts(DFRTP, edges, table, mission))
    # the clear never asserted: its edges, and every edge from a state with RESET_B = 0
    assert (len(edges), len(running), len(left)) == (36, 16, 20)
    assert all(edge.pin == "RESET_B" or dict(edge.state)["RESET_B"] == 0 for edge in left)
    longest = hci.Edge("D", "fall", (("CLK", 0), ("RESET_B", 0)), 0)
    assert longest in left

    # a clear asserted once in a million: every edge happens
    rare = parse_mission(mission_text(extra=HELD_CLEAR.format(p=1 - 1e-6)), "case.toml", [TT, SS])
    running, left = edges_to_run(edges, edge_counts(DFRTP, edges, table, rare))
    assert (len(running), left) == (36, [])


def test_edges_to_run_under_any_profile():
    one, two = hci.Edge("A", "rise", ()), hci.Edge("A", "fall", ())
    for counts in ({"p": {one: 0.0, two: 1.0}, "q": {one: 2.0, two: 0.0}},
                   {"q": {one: 2.0, two: 0.0}, "p": {one: 0.0, two: 1.0}}):
        assert edges_to_run([one, two], counts) == ([one, two], [])
    assert edges_to_run([one, two], {"p": {one: 0.0, two: 1.0}}) == ([two], [one])


# AGE AT STAKE AFTER THE PHASE

def phase_bench(clock: str | None = "CLK", period: float = 100e-9, duty: float = 0.5):
    from pathlib import Path

    return hci.Bench(DFXTP, Path("dfxtp.spice"), [], ["CLK", "D"], ["Q"], [], "tt", 1.8, 125.0,
                     0.1, 5.0, {}, corner=TT, period_s=period, duty=duty, clock=clock)


def edge_run(integral: float, late: float, window: float = 5e-9) -> hci.EdgeRun:
    return hci.EdgeRun(integral, 1.0, True, False, 0.0, window, late)


@pytest.mark.parametrize("tail, fails", [(1.0102e13, True), (1.0100e13, False)])
def test_share_just_past_one_percent(tail, fails):
    main = hci.Edge("CLK", "rise", (("D", 1),), 0)
    rare = hci.Edge("D", "fall", (("CLK", 0),), 1)
    # the rare edge gathers its whole integral after its phase: a share of tail / (1e15 + tail)
    runs = {main: {"X0": edge_run(1.0, 0.0)}, rare: {"X0": edge_run(1.0, 1.0, 60e-9)}}
    counts = {"uniform": {main: 1e15, rare: tail}}
    for order in (runs, dict(reversed(list(runs.items())))):
        fault = hci.phase_fault(phase_bench(), order, counts, {"X0": "X3"})
        if fails:
            assert fault == ("X3 gathers 1 % of its age after the phases of its edges end, under "
                             "profile uniform, against less than 1 % allowed; most of it after D "
                             "fall (CLK=0 IQ=1), whose window of 60 ns runs past the 50 ns "
                             "shorter phase that follows it")
        else:
            assert fault is None


def test_share_takes_the_largest_late_part_over_the_profiles():
    main = hci.Edge("CLK", "rise", (("D", 1),), 0)
    fall = hci.Edge("CLK", "fall", (("D", 1),), 1)
    runs = {main: {"X0": edge_run(1.0, 0.0)}, fall: {"X0": edge_run(1.0, 0.5, 70e-9)}}
    # profile high ages most, low gathers most after the phase: 0.02 of the largest age
    counts = {"high": {main: 100.0, fall: 0.0}, "low": {main: 10.0, fall: 4.0}}
    for order in (counts, dict(reversed(list(counts.items())))):
        assert hci.late_shares(runs, order) == {"X0": (pytest.approx(0.02), "low")}
        fault = hci.phase_fault(phase_bench(), runs, order, {})
        assert "X0 gathers 2 % " in fault and "under profile low" in fault
        assert "after CLK fall (D=1 IQ=1)" in fault and "50 ns low phase" in fault


def test_phase_of_each_edge():
    bench = phase_bench(period=40e-9, duty=0.25)
    assert bench.phase(hci.Edge("CLK", "rise", (("D", 1),), 0)) == (pytest.approx(10e-9),
                                                                    "high phase")
    assert bench.phase(hci.Edge("CLK", "fall", (("D", 1),), 0)) == (pytest.approx(30e-9),
                                                                    "low phase")
    assert bench.phase(hci.Edge("D", "rise", (("CLK", 1),), 0)) == (pytest.approx(10e-9),
                                                                   "shorter phase")
    assert phase_bench(None, 40e-9).phase(hci.Edge("A", "rise", ())) == (40e-9, "clock period")
    assert phase_bench(period=None).phase(hci.Edge("CLK", "rise", ())) == (None, "")


def test_late_part_of_a_pulse_by_hand():
    import numpy as np

    # 1e-4 A/um for 10 ns from 1 ns on, after value 0: 1e-12 in all, 0.4e-12 past 7 ns
    time = np.linspace(0.0, 20e-9, 2001)
    ids = np.where((time >= 1e-9) & (time < 11e-9), 1e-4, 0.0)
    isub = ids * 1.0
    run = hci.edge_run(time, ids, isub, time * 0, time * 0 + 1.8, 1.0, 1.0, 1.8, "G",
                       phase_s=7e-9)
    assert run.integral == pytest.approx(1e-12, rel=2e-3)
    assert run.late == pytest.approx(0.4e-12, rel=5e-3)
    # off the samples, 7.005 ns
    run = hci.edge_run(time, ids, isub, time * 0, time * 0 + 1.8, 1.0, 1.0, 1.8, "G",
                       phase_s=7.005e-9)
    assert run.late == pytest.approx(0.3995e-12, rel=5e-3)
    assert hci.edge_run(time, ids, isub, time * 0, time * 0 + 1.8, 1.0, 1.0, 1.8, "G",
                        phase_s=30e-9).late == 0.0
    with pytest.raises(hci.HciError, match="phase of 0 s is not above 0"):
        hci.edge_run(time, ids, isub, time * 0, time * 0 + 1.8, 1.0, 1.0, 1.8, "G", phase_s=0.0)


# STRESS RAMP AGAINST THE SHORTER PHASE

@pytest.mark.parametrize("duty, fits", [(0.0001, False), (0.0016, False), (0.0017, True),
                                        (0.9983, True), (0.9984, False)])
def test_stress_ramp_against_the_shorter_phase(kit, duty, fits):
    # the 0.1 ns edge ramps fully in 0.1667 ns; at 10 MHz a phase of duty times 100 ns
    mission = parse_mission(mission_text(duty=duty), "case.toml", [TT, SS])
    states = {DFXTP: cell_states(kit.cell(DFXTP))}
    if fits:
        mission.check_cells({DFXTP: ["CLK", "D"]}, kit.subckts, states)
    else:
        with pytest.raises(MissionError, match="ramps fully in 0.1667 ns, which does not fit in "
                                               "the .* ns shorter phase of clock_duty"):
            mission.check_cells({DFXTP: ["CLK", "D"]}, kit.subckts, states)
    # a combinational list has no clock phase to fit
    mission.check_cells({INV: ["A"]}, kit.subckts, {})


# STAGE WITH MADE-UP EDGES

def made_up_edges(windows, failing=()):
    """run_edges stood in for: every NMOS gets the same integral, gathered evenly over the
    window that windows(edge) gives, so the part past the phase is in proportion; a cell and
    corner in failing raise as an unwritten state does."""
    requested = []

    def run_edges(bench, edges, m, folder):
        requested.append((bench.cell, bench.corner, list(edges)))
        if (bench.cell, bench.corner) in failing:
            raise hci.HciError(f"{bench.where} CLK fall (D=1 IQ=1): the sequence has not "
                               "written the state when the edge starts")
        found = {}
        for edge in edges:
            window = windows(edge)
            phase, _ = bench.phase(edge)
            late = max(0.0, window - phase) / window
            found[edge] = {device.name: hci.EdgeRun(1e-26, 1.0, True, False, 0.0, window,
                                                    1e-26 * late) for device in bench.nmos}
        return found
    return run_edges, requested


def calibration_left_out(monkeypatch, tt, ss):
    """The session's kit thresholds in place of a parse of the kit for these cells, and the
    calibration of H left out."""
    from egad.kit import library

    thresholds = {TT: tt["thresholds"], SS: ss["thresholds"]}
    monkeypatch.setattr(library, "read_kit", lambda corner, cells, cache_dir=None:
                        {"thresholds": thresholds[corner]})
    monkeypatch.setattr(hci, "calibration_bench", lambda *args: None)
    monkeypatch.setattr(hci, "check_calibration", lambda *args: 5.0)
    monkeypatch.setattr(hci, "check_cold", lambda *args: 7.0)


@pytest.fixture
def stage(kit, tt, ss, kit_models, extracted, extracted_sequential, tmp_path, monkeypatch):
    """run_hci on extracted cells with made-up edges, the calibration left out."""
    build = tmp_path / "build"
    (build / "extracted").mkdir(parents=True)
    for cell in (DFRTP, DLXTP, DFXTP):
        shutil.copy(extracted_sequential / f"{cell}.spice", build / "extracted")
    shutil.copy(extracted / f"{INV}.spice", build / "extracted")
    calibration_left_out(monkeypatch, tt, ss)
    params = hci.load_set("default")
    corners = flow.load_config().corners

    def run(text: str, cells: list, windows, failing=()):
        fake, requested = made_up_edges(windows, failing)
        monkeypatch.setattr(hci, "run_edges", fake)
        mission_file = tmp_path / "mission.toml"
        mission_file.write_text(text)
        mission = parse_mission(text, str(mission_file), [TT, SS])
        found = run_hci(kit, cells, mission, mission_file, corners, build, tmp_path / "hci.md",
                        params, 1, kit_cells=kit_models["cells"])
        return found, requested, mission_file, params
    return build, run


def clear_tail(edge) -> float:
    """dfrtp_1 X9's 32.12 ns window after D falls with CLK = 0 and RESET_B = 0, 5 ns else."""
    return 32.12e-9 if edge == hci.Edge("D", "fall", (("CLK", 0), ("RESET_B", 0)), 0) else 5e-9


@pytest.mark.parametrize("p", [1.0, 1 - 1e-6])
def test_clear_held_inactive_at_35_mhz(stage, p):
    build, run = stage
    found, requested, _, _ = run(mission_text(35.0, extra=HELD_CLEAR.format(p=p)), [DFRTP],
                                 clear_tail)
    # a clear never asserted and one asserted once in a million give the same verdict
    assert found.refused == {}
    assert set(found.tables[TT][DFRTP]) and set(found.tables[SS][DFRTP])
    edges = requested[0][2]
    longest = hci.Edge("D", "fall", (("CLK", 0), ("RESET_B", 0)), 0)
    assert (longest in edges) == (p < 1.0)
    assert len(found.not_run[DFRTP]) == (20 if p == 1.0 else 0)
    assert max(entry["late_share"] for entry in found.tables[TT][DFRTP].values()) < 1e-5
    report = (build.parent / "hci.md").read_text()
    if p == 1.0:
        assert f"| {DFRTP} | 20 | 36 | " in report


def test_failing_cell_leaves_the_others_written(stage, tmp_path):
    build, run = stage
    found, _, mission_file, params = run(mission_text(), [DFRTP, DLXTP], lambda edge: 5e-9,
                                         failing=[(DLXTP, SS)])
    assert list(found.refused) == [(DLXTP, SS)]
    assert "dlxtp_1 at ss_n40C_1v28 CLK fall" in found.refused[(DLXTP, SS)]
    stored = {corner: json.loads(hci_path(build, corner).read_text()) for corner in (TT, SS)}
    assert set(stored[TT]["cells"]) == {DFRTP, DLXTP} and stored[TT]["refused"] == {}
    assert set(stored[SS]["cells"]) == {DFRTP}
    assert "has not written" in stored[SS]["refused"][DLXTP]["reason"]
    report = (tmp_path / "hci.md").read_text()
    assert "## Refused" in report and f"| {DLXTP} | {SS} | " in report

    # the next stages name the refusal and no stage that refuses again for it
    expected = {cell: hci_inputs(mission_file, params, build / "extracted" / f"{cell}.spice")
                for cell in (DFRTP, DLXTP)}
    check_hci_entries(build, [DFRTP], [TT, SS], expected)
    with pytest.raises(hci.HciError) as refusal:
        check_hci_entries(build, [DFRTP, DLXTP], [TT, SS], expected)
    assert "were refused by egad hci with the current inputs" in str(refusal.value)
    assert "run egad hci" not in str(refusal.value)
    assert hci_refusals(build, [DFRTP, DLXTP], SS, expected)[0].startswith(f"{DLXTP} (")
    assert hci_refusals(build, [DFRTP, DLXTP], TT, expected) == []

    # a later run that passes clears the refusal
    found, _, _, _ = run(mission_text(), [DLXTP], lambda edge: 5e-9)
    assert found.refused == {}
    assert json.loads(hci_path(build, SS).read_text())["refused"] == {}
    check_hci_entries(build, [DFRTP, DLXTP], [TT, SS], expected)


def test_refusal_named_by_every_later_stage(build, kit, tt, ss, extracted, extracted_sequential,
                                            tmp_path, monkeypatch, capsys):
    from egad import cli

    (build / "extracted").mkdir()
    for cell in (DFRTP, DLXTP):
        shutil.copy(extracted_sequential / f"{cell}.spice", build / "extracted")
    shutil.copy(extracted / f"{INV}.spice", build / "extracted")
    calibration_left_out(monkeypatch, tt, ss)
    fake, _ = made_up_edges(lambda edge: 5e-9, failing=[(DLXTP, SS)])
    monkeypatch.setattr(hci, "run_edges", fake)
    mission = tmp_path / "mission.toml"
    mission.write_text(mission_text())
    cells = tmp_path / "cells.toml"
    cells.write_text(f'cells = ["{DFRTP}", "{DLXTP}"]\nmission = "{mission}"\n\n'
                     '[corners.tt_025C_1v80]\nprocess = "tt"\nvdd = 1.80\ntemp = 25.0\n\n'
                     '[corners.ss_n40C_1v28]\nprocess = "ss"\nvdd = 1.28\ntemp = -40.0\n')

    # the stage writes every other cell and corner, names the refusal and exits non-zero
    assert cli.main(["--cells-file", str(cells), "hci", "--jobs", "1"]) == 1
    err = capsys.readouterr().err
    assert f"egad hci: {DLXTP} at {SS} CLK fall" in err
    assert set(json.loads(hci_path(build, SS).read_text())["cells"]) == {DFRTP}

    # shift and idvg name it, and neither sends the user to a stage that refuses again
    assert cli.main(["--cells-file", str(cells), "shift"]) == 1
    err = capsys.readouterr().err
    assert "were refused by egad hci with the current inputs" in err and DLXTP in err
    assert "run egad" not in err
    assert cli.main(["--cells-file", str(cells), "idvg"]) == 1
    err = capsys.readouterr().err
    assert f"no current aged netlist at {TT} for {DLXTP}" in err and "egad hci refused it" in err
    assert "run egad" not in err


# REAL EDGES

SDFRTP = HD + "sdfrtp_1"


def real_bench(kit, folder, cell: str, corner: str, thresholds: dict, clock_mhz: float = 10.0):
    from egad.kit.extract import read_extracted
    from egad.logic.switchlevel import analyse

    table = cell_states(kit.cell(cell))
    extracted = read_extracted(folder, cell)
    graph = analyse(kit.cell(cell))
    return hci.Bench(cell, (folder / f"{cell}.spice").resolve(), extracted.ports,
                     list(graph.inputs), list(graph.outputs),
                     [device for device in extracted.devices if device.kind == "nmos"],
                     "ss" if corner == SS else "tt", 1.28 if corner == SS else 1.8, 125.0, 0.1,
                     5.0, thresholds, hci.state_edges(table), corner,
                     tuple(sorted({net for device in extracted.devices
                                   for net in (device.gate, device.drain, device.source)})),
                     1e-6 / clock_mhz, 0.5, table.model.clock)


@pytest.mark.ngspice
def test_scan_flip_flop_edge_starts_once_written_at_ss(kit, ss, extracted_scan, tmp_path):
    # at ss a fixed write gap started this edge with Q at 1.145 V, 7 mV short of its band
    bench = real_bench(kit, extracted_scan, SDFRTP, SS, ss["thresholds"])
    edge = hci.Edge("CLK", "fall", (("D", 1), ("RESET_B", 1), ("SCD", 0), ("SCE", 0)), 1)
    runs = hci.run_edges(bench, [edge], 2.846153846, tmp_path / "run")
    assert set(runs[edge]) == {device.name for device in bench.nmos}
    assert all(run.integral >= 0.0 for run in runs[edge].values())
    assert any(run.integral > 0.0 for run in runs[edge].values())


@pytest.mark.ngspice
def test_30_mhz_refuses_tt_and_builds_ss(kit, tt, ss, kit_models, extracted, extracted_sequential,
                                         tmp_path, monkeypatch):
    build = tmp_path / "build"
    (build / "extracted").mkdir(parents=True)
    shutil.copy(extracted_sequential / f"{DLXTP}.spice", build / "extracted")
    calibration_left_out(monkeypatch, tt, ss)
    mission_file = tmp_path / "mission.toml"
    mission_file.write_text(mission_text(30.0))
    mission = parse_mission(mission_file.read_text(), str(mission_file), [TT, SS])
    found = run_hci(kit, [DLXTP], mission, mission_file, flow.load_config().corners, build,
                    tmp_path / "hci.md", hci.load_set("default"), kit_cells=kit_models["cells"])

    # X16's tail after D rises with the latch closed runs past the 16.7 ns phase at tt alone
    assert list(found.refused) == [(DLXTP, TT)]
    assert "X16 gathers" in found.refused[(DLXTP, TT)]
    assert "16.67 ns shorter phase" in found.refused[(DLXTP, TT)]
    assert found.tables[TT] == {} and set(found.tables[SS]) == {DLXTP}
    assert max(entry["late_share"] for entry in found.tables[SS][DLXTP].values()) < 0.01
    assert set(json.loads(hci_path(build, SS).read_text())["cells"]) == {DLXTP}
    assert DLXTP in json.loads(hci_path(build, TT).read_text())["refused"]


def test_clock_rise_window_past_the_high_phase_at_40_mhz(stage):
    # dfxtp_1's 15.7 ns window after CLK rises fits the 25 ns period, not the 12.5 ns high phase
    build, run = stage
    rise = hci.Edge("CLK", "rise", (("D", 1),), 0)

    def windows(edge):
        return 15.702e-9 if edge == rise else 5e-9
    found, _, _, _ = run(mission_text(40.0), [DFXTP], windows)
    assert set(found.refused) == {(DFXTP, TT), (DFXTP, SS)}
    assert "after CLK rise (D=1 IQ=0), whose window of 15.7 ns runs past the 12.5 ns high " \
           "phase" in found.refused[(DFXTP, TT)]
    found, _, _, _ = run(mission_text(10.0), [DFXTP], windows)
    assert found.refused == {}


@pytest.mark.ngspice
def test_scan_enable_held_off_still_ages_the_scan_mux(kit, tt, kit_models, extracted_scan,
                                                      tmp_path):
    from egad.ageing.states import sequential_tables
    from egad.kit.extract import device_map, read_extracted

    cell = HD + "sdfxtp_1"
    table = sequential_tables(kit, [cell], kit_models["cells"])[cell]
    edges = list(hci.state_edges(table))
    held = edge_counts(cell, edges, table, parse_mission(mission_text(), "case.toml", [TT, SS]))
    running, _ = edges_to_run(edges, held)

    # SCE held at 0 never toggles, so no SCE edge ages X12 or any device
    assert [edge for edge in running if edge.pin == "SCE"] == []
    given = parse_mission(mission_text(extra=f"[profile.probability.{cell}]\nSCE = 0.5\n"),
                          "case.toml", [TT, SS])
    assert sum(edge.pin == "SCE" for edge in edges_to_run(edges, edge_counts(
        cell, edges, table, given))[0]) > 0

    # SCD falling with SCE = 0 still ages X15, the mux NMOS gated by SCE, through its channel;
    # the two falls with D = 0 and IQ = 0 are run, one for each clock level
    falls = [edge for edge in running if edge.pin == "SCD" and edge.edge == "fall"
             and dict(edge.state)["D"] == 0 and edge.stored == 0]
    assert len(falls) == 2 and all(dict(edge.state)["SCE"] == 0 for edge in falls)
    bench = real_bench(kit, extracted_scan, cell, TT, tt["thresholds"])
    runs = hci.run_edges(bench, falls, 2.846153846, tmp_path / "run")
    dmap = device_map(kit.cell(cell), read_extracted(extracted_scan, cell))
    h = hci.load_set("default").h
    age = sum(held["uniform"][edge] * runs[edge][instance].integral / h
              for edge in falls for instance in dmap.instances("X15"))
    assert age > 0.0
