from pathlib import Path

import pytest

from egad import flow
from egad.ageing.mission import load_mission
from egad.ageing.stress import (AGREES, FLOATING_SOURCE, LISTED, MISMATCH, NMOS, OFF, STRESSED,
                                VGS_BAND, WEAK_GATE, WEAK_SOURCE, DeviceState, OpResult,
                                StressError, cell_alphas, device_state, duty_cycles, judge,
                                operating_points, run_stress, stress_map, stress_report,
                                supply_sources, worst_alpha)
from egad.kit.netlist import Device
from egad.logic.switchlevel import Level
from egad.spice.ngspice import SimulationError

CASES = Path(__file__).parent / "cases"
CORNERS = ["tt_025C_1v80", "ss_n40C_1v28"]
CELLS = ["a21oi_1", "o2bb2a_2", "mux2i_1", "xnor2_1", "maj3_1", "buf_8", "inv_1", "nand2_1"]


def smap_of(kit, cell):
    return stress_map(kit.cell(f"sky130_fd_sc_hd__{cell}"))


def half(smap):
    return {pin: 0.5 for pin in smap.inputs}


# HAND FIGURES AT P = 0.5

def test_a21oi_alpha(kit):
    # X1 and X4 sit on VPWR: stressed whenever their own input is 0.
    # X2 needs B1 = 0 and A1 or A2 at 0 above it: 0.5 * 0.75.
    smap = smap_of(kit, "a21oi_1")
    assert duty_cycles(smap, half(smap)) == {"X1": 0.5, "X2": 0.375, "X4": 0.5}


def test_o2bb2a_x12_alpha(kit):
    # X12 (gate B2) needs B2 = 0 and a strong 1 on either end: B1 = 0 through X11, or
    # a_84_21# high through X9 when A1_N = A2_N = 1. 0.5 * (0.5 + 0.5 * 0.25).
    smap = smap_of(kit, "o2bb2a_2")
    assert duty_cycles(smap, half(smap))["X12"] == 0.3125


def test_a21oi_x2_weak_source(kit):
    smap = smap_of(kit, "a21oi_1")
    index = smap.inputs.index
    vector = 0
    for pin, bit in {"A1": 1, "A2": 1, "B1": 0}.items():
        vector |= bit << (len(smap.inputs) - 1 - index(pin))
    state = smap.states[vector]["X2"]
    assert state.gate == Level.S0
    assert state.source == Level.W0
    assert state.status == WEAK_SOURCE and not state.stressed


def test_only_pmos_mapped(kit):
    for cell in CELLS:
        smap = smap_of(kit, cell)
        assert smap.devices and all(device.kind == "pmos" for device in smap.devices)
        nmos = stress_map(kit.cell(f"sky130_fd_sc_hd__{cell}"), "nmos")
        assert nmos.devices and all(device.kind == "nmos" for device in nmos.devices)
    with pytest.raises(StressError, match="kind diode"):
        stress_map(kit.cell("sky130_fd_sc_hd__inv_1"), "diode")


# NMOS HAND FIGURES AT P = 0.5

def test_a21oi_nmos_alpha(kit):
    # X0 (A2) and X3 (B1) sit on VGND: stressed whenever their own input is 1, 0.5 each.
    # X5 (A1) sits above X0 and needs A1 = 1 with a strong 0 on a channel end: A2 = 1 (through
    # X0) or B1 = 1 (Y low through X3). Vectors A1 A2 B1 = 110, 111, 101: 3 of 8, 0.375.
    # With A1 = 1, A2 = 0, B1 = 0 the output is high and X5's lower end is a weak 1.
    nmos = stress_map(kit.cell("sky130_fd_sc_hd__a21oi_1"), "nmos")
    assert duty_cycles(nmos, half(nmos)) == {"X0": 0.5, "X3": 0.5, "X5": 0.375}
    stressed = [index for index, states in enumerate(nmos.states) if states["X5"].stressed]
    assert [nmos.vector(index) for index in stressed] == [
        {"A1": 1, "A2": 0, "B1": 1}, {"A1": 1, "A2": 1, "B1": 0}, {"A1": 1, "A2": 1, "B1": 1}]
    assert nmos.states[4]["X5"].status == WEAK_SOURCE


def test_maj3_nmos_alpha(kit):
    # The output NMOS X3 is stressed while the inner node a_27_47# is 1, that is while the
    # majority is 0: 0.5. X4, X5 (A) and X9 (C) sit on VGND: 0.5 each. X1 (B) needs B = 1 with
    # A = 1 (a_265_47# low) or C = 1 (a_27_47# low): 0.5 * 0.75; X2 (B) needs B = 1 with
    # C = 1 or A = 1 likewise, and X10 (C) needs C = 1 with A = 1 or B = 1: 0.375 each.
    nmos = stress_map(kit.cell("sky130_fd_sc_hd__maj3_1"), "nmos")
    assert duty_cycles(nmos, half(nmos)) == {"X1": 0.375, "X2": 0.375, "X3": 0.5, "X4": 0.5,
                                             "X5": 0.5, "X9": 0.5, "X10": 0.375}


# PROBABILITY LIMITS

def test_probability_zero_and_one(kit):
    smap = smap_of(kit, "a21oi_1")
    low = duty_cycles(smap, {"A1": 0.0, "A2": 0.5, "B1": 0.5})
    high = duty_cycles(smap, {"A1": 1.0, "A2": 0.5, "B1": 0.5})
    assert low["X1"] == 1.0 and high["X1"] == 0.0
    # A1 always 0 leaves X2 stressed whenever B1 is 0
    assert low["X2"] == 0.5
    # A1 always 1 leaves X2 stressed when B1 = 0 and A2 = 0
    assert high["X2"] == 0.25


def test_probability_outside_refused(kit):
    smap = smap_of(kit, "a21oi_1")
    for value in (-0.001, 1.001):
        with pytest.raises(StressError, match="outside 0 to 1"):
            duty_cycles(smap, {"A1": value, "A2": 0.5, "B1": 0.5})
    with pytest.raises(StressError, match="no signal probability for input B1"):
        duty_cycles(smap, {"A1": 0.5, "A2": 0.5})
    with pytest.raises(StressError, match="C1"):
        duty_cycles(smap, {"A1": 0.5, "A2": 0.5, "B1": 0.5, "C1": 0.5})


# WORST ALPHA

def test_worst_alpha_either_order():
    first = {"X1": 0.3, "X2": 0.6}
    second = {"X1": 0.8, "X2": 0.1}
    assert worst_alpha({"p": first, "q": second}) == {"X1": (0.8, "q"), "X2": (0.6, "p")}
    assert worst_alpha({"q": second, "p": first}) == {"X1": (0.8, "q"), "X2": (0.6, "p")}


def test_worst_alpha_nmos_either_order(kit):
    # a21oi_1 X5 (A1 on top of the A2 stack): A1 high and A2 or B1 high
    nmos = stress_map(kit.cell("sky130_fd_sc_hd__a21oi_1"), "nmos")
    high = duty_cycles(nmos, {"A1": 0.9, "A2": 0.5, "B1": 0.5})
    low = duty_cycles(nmos, {"A1": 0.2, "A2": 0.5, "B1": 0.5})
    assert high["X5"] == pytest.approx(0.9 * 0.75) and low["X5"] == pytest.approx(0.2 * 0.75)
    assert high["X0"] == low["X0"] == 0.5
    for order in (("high", "low"), ("low", "high")):
        profiles = {"high": high, "low": low}
        worst = worst_alpha({name: profiles[name] for name in order})
        assert worst["X5"] == (pytest.approx(0.675), "high")


def test_worst_alpha_refuses_gaps():
    with pytest.raises(StressError):
        worst_alpha({})
    with pytest.raises(StressError, match="other devices"):
        worst_alpha({"p": {"X1": 0.1}, "q": {"X2": 0.2}})


def test_worst_alpha_over_profiles(kit):
    mission = load_mission(CORNERS, CASES / "mission_two_profiles.toml")
    smap = smap_of(kit, "a21oi_1")
    per_profile, worst = cell_alphas(smap, mission)
    assert per_profile["a1_low"]["X1"] == pytest.approx(0.8)
    assert per_profile["a2_low"]["X1"] == pytest.approx(0.3)
    assert worst["X1"] == (pytest.approx(0.8), "a1_low")
    assert worst["X4"] == (pytest.approx(0.8), "a2_low")
    mission.profiles.reverse()
    _, worst = cell_alphas(smap, mission)
    assert worst["X1"] == (pytest.approx(0.8), "a1_low")
    assert worst["X4"] == (pytest.approx(0.8), "a2_low")


# UNDECIDED STATES

def test_undecided_gate_refused():
    device = Device("X9", "sky130_fd_pr__pfet_01v8_hvt", ("n1", "g", "VPWR", "VPB"), {}, 1)
    for gate, end in ((Level.Z, Level.S1), (Level.X, Level.S1), (Level.S0, Level.X)):
        with pytest.raises(StressError, match="X9 undecided"):
            device_state(device, {"g": gate, "n1": end, "VPWR": Level.S1}, "cell")


# OPERATING-POINT JUDGEMENT

def test_judge_band_edges():
    stressed = DeviceState(Level.S0, Level.S1, STRESSED)
    off = DeviceState(Level.S1, Level.S1, "off")
    weak = DeviceState(Level.S0, Level.W0, WEAK_SOURCE)
    vdd = 1.28
    inside, outside = -vdd + VGS_BAND - 1e-4, -vdd + VGS_BAND + 1e-4
    assert judge(stressed, inside, vdd) == AGREES
    assert judge(stressed, outside, vdd) == MISMATCH
    assert judge(stressed, -vdd - VGS_BAND - 1e-4, vdd) == MISMATCH
    assert judge(off, inside, vdd) == MISMATCH
    assert judge(off, outside, vdd) == AGREES
    assert judge(weak, inside, vdd) == MISMATCH
    assert judge(weak, outside, vdd) == LISTED


def test_judge_nmos_band_edges():
    stressed = DeviceState(Level.S1, Level.S0, STRESSED)
    off = DeviceState(Level.S0, Level.S0, "off")
    vdd = 1.8
    inside, outside = vdd - VGS_BAND + 1e-4, vdd - VGS_BAND - 1e-4
    assert judge(stressed, inside, vdd, NMOS) == AGREES
    assert judge(stressed, outside, vdd, NMOS) == MISMATCH
    assert judge(stressed, vdd + VGS_BAND + 1e-4, vdd, NMOS) == MISMATCH
    assert judge(stressed, -vdd, vdd, NMOS) == MISMATCH
    assert judge(off, inside, vdd, NMOS) == MISMATCH
    assert judge(off, outside, vdd, NMOS) == AGREES


# Unflagged states that ngspice stresses all the same
PMOS_UNFLAGGED = [DeviceState(Level.S0, Level.W0, WEAK_SOURCE),
                  DeviceState(Level.S0, Level.Z, FLOATING_SOURCE),
                  DeviceState(Level.W0, Level.S1, WEAK_GATE),
                  DeviceState(Level.S1, Level.Z, OFF)]
NMOS_UNFLAGGED = [DeviceState(Level.S1, Level.W1, WEAK_SOURCE),
                  DeviceState(Level.S1, Level.Z, FLOATING_SOURCE),
                  DeviceState(Level.W1, Level.S0, WEAK_GATE),
                  DeviceState(Level.S0, Level.Z, OFF)]


def test_judge_unflagged_pmos_band_edges():
    vdd = 1.8
    for state in PMOS_UNFLAGGED:
        assert judge(state, -vdd + VGS_BAND - 1e-4, vdd) == MISMATCH, state
        assert judge(state, -vdd + VGS_BAND + 1e-4, vdd) == LISTED, state
        assert judge(state, -vdd - VGS_BAND - 1e-4, vdd) == MISMATCH, state
        assert judge(state, 0.0, vdd) == LISTED, state


def test_judge_unflagged_nmos_band_edges():
    vdd = 1.28
    for state in NMOS_UNFLAGGED:
        assert judge(state, vdd - VGS_BAND + 1e-4, vdd, NMOS) == MISMATCH, state
        assert judge(state, vdd - VGS_BAND - 1e-4, vdd, NMOS) == LISTED, state
        assert judge(state, vdd + VGS_BAND + 1e-4, vdd, NMOS) == MISMATCH, state
        assert judge(state, 0.0, vdd, NMOS) == LISTED, state


def test_judge_strong_unflagged_past_the_rail():
    assert judge(DeviceState(Level.S1, Level.S1, OFF), -1.8 - VGS_BAND - 1e-4, 1.8) == MISMATCH
    assert judge(DeviceState(Level.S0, Level.S0, OFF), 1.8 + VGS_BAND + 1e-4, 1.8,
                 NMOS) == MISMATCH


def test_report_names_weak_source_mismatch(kit):
    # a21oi_1 X2 at A1 = A2 = 1, B1 = 0 reads a weak source; a Vgs at the rail must show up
    # as a mismatch with its status, and the rule must be the one judge applies
    config = flow.load_config()
    corner = config.corner("tt_025C_1v80")
    mission = load_mission([corner.name])
    smap = smap_of(kit, "a21oi_1")
    state = smap.states[6]["X2"]
    ops = [OpResult(smap.cell, corner.name, corner.vdd, 6, "X2", state, vgs,
                    judge(state, vgs, corner.vdd)) for vgs in (-1.78, -0.49)]
    assert [op.verdict for op in ops] == [MISMATCH, LISTED]
    text = stress_report([smap], {(smap.cell, "pmos"): cell_alphas(smap, mission)}, ops, mission,
                         [corner])
    assert "Every other device is a mismatch when ngspice puts its Vgs within that band" in text
    assert "The others are listed with the Vgs that ngspice finds." not in text
    assert ("| sky130_fd_sc_hd__a21oi_1 | tt_025C_1v80 | A1=1 A2=1 B1=0 | X2 | weak source "
            "| -1.7800 |") in text
    assert "| tt_025C_1v80 | 1.8 | PMOS | 1 | 2 | 0 | 1 | 1 |" in text


# The switch level takes KAPWR as an ordinary net, so X0 and X2 read a floating source at
# A = 0 and get no stress, while the deck holds KAPWR at its rail as the kit's pg_pin says.
@pytest.mark.ngspice
def test_kapwr_pull_up_fails(kit, kit_models, tmp_path):
    corner = flow.load_config().corner("tt_025C_1v80")
    cell = kit.cell("sky130_fd_sc_hd__lpflow_clkinvkapwr_1")
    path = flow.write_cell_netlist(kit, cell.name, tmp_path / "netlists")
    supplies = kit_models["cells"][cell.name]["pg_pins"]
    ops = operating_points(cell, [stress_map(cell)], path, corner, tmp_path / "run", supplies)
    failed = {op.device: op for op in ops if op.index == 0 and op.verdict == MISMATCH}
    assert set(failed) == {"X0", "X2"}
    assert all(op.state.status == "floating source" and op.vgs == pytest.approx(-1.8, abs=0.01)
               for op in failed.values())


def test_supply_sources_beyond_the_deck_rails(kit):
    cell = kit.cell("sky130_fd_sc_hd__lpflow_clkinvkapwr_1")
    pins = {"KAPWR": "backup_power", "VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell",
            "VPWR": "primary_power"}
    assert supply_sources(cell, pins, 1.28) == "vsupply_kapwr kapwr 0 1.28"
    assert supply_sources(cell, {**pins, "KAPWR": "primary_ground"}, 1.28) == \
        "vsupply_kapwr kapwr 0 0"
    assert supply_sources(kit.cell("sky130_fd_sc_hd__inv_1"), pins, 1.8) == ""
    with pytest.raises(StressError, match="supply pin KAPWR of pg_type nokit_power has no rail"):
        supply_sources(cell, {**pins, "KAPWR": "nokit_power"}, 1.8)


@pytest.mark.ngspice
def test_operating_points_every_cell(kit, tmp_path):
    config = flow.load_config()
    corners = config.corners
    mission = load_mission([corner.name for corner in corners])
    report = tmp_path / "stress.md"
    combinational, _ = flow.split_cells(config.cells, kit)
    run = run_stress(kit, combinational, mission, corners, tmp_path, report,
                     flow.write_cell_netlist)
    assert run.ops
    assert [op for op in run.ops if op.verdict == MISMATCH] == []
    assert {op.kind for op in run.ops} == {"pmos", "nmos"}
    for corner in corners:
        vectors = {(op.cell, op.index) for op in run.ops if op.corner == corner.name}
        assert len(vectors) == 52
    # every NMOS flagged under PBTI shows Vgs within 50 mV of +VDD
    stressed = [op for op in run.ops if op.kind == "nmos" and op.state.stressed]
    assert stressed and all(abs(op.vgs - op.vdd) <= VGS_BAND for op in stressed)
    listed = {(op.cell, op.device, op.index, op.corner): op for op in run.ops}
    weak = listed["sky130_fd_sc_hd__a21oi_1", "X2", 6, "tt_025C_1v80"]
    assert weak.verdict == LISTED and -1.8 + VGS_BAND < weak.vgs < 0.0
    text = report.read_text().splitlines()
    assert text[2].startswith("Stress time is α times the lifetime")
    assert "no recovery between stress phases" in text[2]
    assert (tmp_path / "stress" / "alpha.json").is_file()


@pytest.mark.ngspice
def test_operating_point_without_netlist(kit, tmp_path):
    corner = flow.load_config().corners[0]
    cell = kit.cell("sky130_fd_sc_hd__inv_1")
    with pytest.raises(SimulationError):
        operating_points(cell, [stress_map(cell)], tmp_path / "missing.sp", corner, tmp_path / "run")


# FLIP-FLOPS AND LATCHES

DLXTP = "sky130_fd_sc_hd__dlxtp_1"


@pytest.mark.ngspice
def test_written_states_of_a_latch(kit, kit_models, tmp_path):
    from egad.ageing.states import cell_states
    from egad.ageing.stress import sequential_map, write_op_deck, written_points
    from egad.spice.ngspice import Session, prepare_run_folder
    from egad.spice.rawfile import read_raw

    corner = flow.load_config().corner("tt_025C_1v80")
    cell = kit.cell(DLXTP)
    table = cell_states(cell)
    maps = [sequential_map(cell, kind, table) for kind in ("pmos", "nmos")]
    path = flow.write_cell_netlist(kit, DLXTP, tmp_path / "netlists")
    supplies = kit_models["cells"][DLXTP]["pg_pins"]
    ops = written_points(cell, maps, path, corner, tmp_path / "run", supplies)
    assert len(ops) == len(table.states) * len(cell.devices)
    assert [op for op in ops if op.verdict == MISMATCH] == []

    # the open latch has one stable state, so an operating point of its vector is a second
    # simulation of it: X6, the NMOS that pulls Q's driver input low, is on
    index = table.index({"D": 1, "GATE": 1}, 1)
    written = next(op for op in ops if op.index == index and op.device == "X6")
    assert written.state.stressed and written.vgs == pytest.approx(1.8, abs=VGS_BAND)
    folder = prepare_run_folder(tmp_path / "op")
    deck = write_op_deck(cell, path, corner, ["D", "GATE"], folder, supplies)
    with Session(deck, folder) as session:
        session.run(["alter vin_d dc = 1.8", "alter vin_gate dc = 1.8", "op", "write op.raw"])
    plot = read_raw(folder / "op.raw")[0]
    device = next(d for d in cell.devices if d.name == "X6")
    gate, low = (float(plot[f"v(xdut.{net.lower()})" if net not in cell.ports
                            else f"v({net.lower()})"][0]) for net in (device.gate, "VGND"))
    assert written.vgs == pytest.approx(gate - low, abs=1e-3)


def test_a_latch_states_in_the_report(kit):
    from egad.ageing.stress import cell_map

    mission = load_mission(CORNERS)
    smap = cell_map(kit.cell(DLXTP), "nmos")
    text = stress_report([smap], {(smap.cell, "nmos"): cell_alphas(smap, mission)}, [], mission,
                         [])
    assert "| D | GATE | IQ | P uniform |" in text
    assert "| D=1 GATE=0 IQ=1 | D=1 GATE=1 | GATE=0 |" in text
    assert "P(IQ = 1) = π = 0.5 under uniform" in text


@pytest.mark.ngspice
def test_set_flip_flop_written_at_ss(kit, kit_models, tmp_path):
    from egad.ageing.states import cell_states
    from egad.ageing.stress import sequential_map, written_points

    # a fixed 2 ns gap left Q at 0.6479 V after the clock rose with D = 1 at ss
    cell_name = "sky130_fd_sc_hd__dfstp_2"
    corner = flow.load_config().corner("ss_n40C_1v28")
    cell = kit.cell(cell_name)
    table = cell_states(cell)
    maps = [sequential_map(cell, kind, table) for kind in ("pmos", "nmos")]
    path = flow.write_cell_netlist(kit, cell_name, tmp_path / "netlists")
    ops = written_points(cell, maps, path, corner, tmp_path / "run",
                         kit_models["cells"][cell_name]["pg_pins"])
    assert len(ops) == len(table.states) * len(cell.devices)
    assert [(op.index, op.device, op.vgs) for op in ops if op.verdict == MISMATCH] == []


SDFXTP = "sky130_fd_sc_hd__sdfxtp_1"
SCAN_ROWS = [
    f'| {SDFXTP} | SCE | uniform | 0, inactive | kit marks: nextstate_type "scan_enable" and '
    'test_cell signal_type "test_scan_enable" |',
    f"| {SDFXTP} | SCE | scan | 1 with p = 0.3 | profile scan |"]


def scan_mission():
    from egad.ageing.mission import MISSION, parse_mission

    text = (MISSION.read_text() + f'\n[[profile]]\nname = "scan"\n'
            f'[profile.probability.{SDFXTP}]\nSCE = 0.3\n')
    return parse_mission(text, "mission.toml", CORNERS)


def test_scan_enable_levels_in_the_report(kit, kit_models):
    from egad.ageing.states import sequential_tables
    from egad.ageing.stress import sequential_map

    mission = scan_mission()
    table = sequential_tables(kit, [SDFXTP], kit_models["cells"])[SDFXTP]
    smap = sequential_map(kit.cell(SDFXTP), "nmos", table)
    text = stress_report([smap], {(smap.cell, "nmos"): cell_alphas(smap, mission)}, [], mission,
                         [])
    lines = text.splitlines()
    assert lines[lines.index(SCAN_ROWS[0]) + 1] == SCAN_ROWS[1]
    assert "A scan enable sits at its inactive level for the whole mission" in text

    # a flip-flop without a scan enable gets no such lines
    dfxtp = sequential_map(kit.cell("sky130_fd_sc_hd__dfxtp_1"), "nmos")
    text = stress_report([dfxtp], {(dfxtp.cell, "nmos"): cell_alphas(dfxtp, mission)}, [],
                         mission, [])
    assert "scan enable" not in text


# REPORT OF PART OF THE LIST

@pytest.mark.ngspice
def test_report_of_part_of_the_list_names_the_rest(kit, tmp_path):
    # alpha.json holds nand2_1 from an earlier run and nothing of a21oi_1
    import json

    inv, nand2, a21oi = (f"sky130_fd_sc_hd__{cell}" for cell in ("inv_1", "nand2_1", "a21oi_1"))
    corners = flow.load_config().corners
    mission = load_mission([corner.name for corner in corners])
    out = tmp_path / "stress" / "alpha.json"
    out.parent.mkdir()
    out.write_text(json.dumps({"cells": {nand2: {"X0": {"kind": "pmos", "alpha": 0.5}}}}))
    report = tmp_path / "stress.md"
    listed = [a21oi, nand2, inv]
    run_stress(kit, [inv], mission, corners, tmp_path, report, flow.write_cell_netlist,
               listed=listed)
    lines = report.read_text().splitlines()
    assert lines[6] == (
        f"This run mapped {inv}. The report covers part of the cell list. `{flow.shown(out)}` "
        f"keeps the α of {nand2} from earlier runs, which this report does not show, and holds "
        f"none for {a21oi}. Run `egad stress` to map the whole list in one report.")
    assert f"## {nand2}" not in lines and f"## {inv}" in lines
    assert set(json.loads(out.read_text())["cells"]) == {nand2, inv}

    # the whole list gives no note
    run_stress(kit, [inv], mission, corners, tmp_path, report, flow.write_cell_netlist,
               listed=[inv])
    assert report.read_text().splitlines()[6].startswith("A PMOS device is under NBTI stress")



def test_coverage_note_names_each_left_out_cell_once():
    from egad.ageing.stress import coverage_note

    path = "build/stress/alpha.json"
    assert coverage_note(["a"], [], [], path, "egad stress") == ""
    assert coverage_note(["a"], ["b", "c"], ["b", "c"], path, "egad stress") == (
        "This run mapped a. The report covers part of the cell list. `build/stress/alpha.json` "
        "keeps the α of b, c from earlier runs, which this report does not show. Run `egad "
        "stress` to map the whole list in one report.")
    assert coverage_note(["a"], ["b", "c"], [], path, "egad stress") == (
        "This run mapped a. The report covers part of the cell list. `build/stress/alpha.json` "
        "holds no α for b, c. Run `egad stress` to map the whole list in one report.")
