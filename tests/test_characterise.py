import math
import os
from pathlib import Path

import numpy as np
import pytest

from egad import flow
from egad.logic.arcs import Arc
from egad.spice import characterise
from egad.spice.characterise import (PointFailure, Session, SimulationError, TableJob, TableResult,
                                     prepare_run_folder, simulate_point, write_deck)
from egad.timing import cellmodel

CASES = Path(__file__).parent / "cases"
THRESHOLDS = {
    "input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
    "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
    "slew_lower_threshold_pct_rise": 20.0, "slew_lower_threshold_pct_fall": 20.0,
    "slew_upper_threshold_pct_rise": 80.0, "slew_upper_threshold_pct_fall": 80.0,
    "slew_derate_from_library": 1.0,
}


def rc_job(cell, index_2=(0.001,)):
    return TableJob(cell, "tt_025C_1v80", "tt", 1.8, 25.0, "fresh",
                    str((CASES / "characterise_rc.sp").resolve()),
                    ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], "A", "Y", {}, "rise", "rise",
                    [0.01], list(index_2), dict(THRESHOLDS))


# TIMING GROUPS PER STATE

def state_results(tables: dict) -> dict:
    """Fake table results of one arc, keyed (state number, output edge)."""
    results = {}
    for number, (delay, slew) in tables.items():
        for out_edge in ("rise", "fall"):
            job = TableJob("cellx", "tt", "tt", 1.8, 25.0, "fresh", "n.sp", [], "A", "X",
                           {}, out_edge, out_edge, [0.01, 0.1], [0.001, 0.01], {})
            results[(number, out_edge)] = TableResult(job, delay, slew, [[0.0] * 2] * 2)
    return results


def test_crossing_states_give_one_group_each():
    # the two states' delays cross inside the table; each group keeps its own delay and slew
    fast = ([[1.0, 2.0], [3.0, 4.0]], [[10.0, 20.0], [30.0, 40.0]])
    slow = ([[1.5, 1.0], [3.5, 4.5]], [[15.0, 11.0], [35.0, 45.0]])
    states = [{"B": 1, "C": 0}, {"B": 0, "C": 1}]
    for order in ((0, 1), (1, 0)):
        arc = Arc("cellx", "A", "X", "positive_unate", [states[k] for k in order],
                  ["positive_unate"] * 2)
        tables = [fast, slow]
        groups = cellmodel.timing_groups(arc, state_results({n: tables[k] for n, k in enumerate(order)}))
        assert [group.when for group in groups] == [arc.when(0), arc.when(1)]
        assert [group.sdf_cond for group in groups] == [arc.sdf_cond(0), arc.sdf_cond(1)]
        for group, k in zip(groups, order):
            assert group.timing_sense == "positive_unate"
            assert group.tables["cell_rise"][2] == tables[k][0]
            assert group.tables["rise_transition"][2] == tables[k][1]
            assert group.tables["cell_fall"][2] == tables[k][0]
    assert {groups[0].when, groups[1].when} == {"B&!C", "!B&C"}


def test_one_state_gives_one_group_without_when():
    arc = Arc("cellx", "A", "X", "negative_unate", [{}], ["negative_unate"])
    groups = cellmodel.timing_groups(arc, state_results({0: ([[1.0, 2.0], [3.0, 4.0]],
                                                        [[1.0, 2.0], [3.0, 4.0]])}))
    assert len(groups) == 1 and groups[0].when is None and groups[0].sdf_cond is None


# PIN CAPACITANCE

def pin_results(tables: list) -> list:
    """Fake results of pin A, one per (input edge, capacitance table)."""
    results = []
    for edge, table in tables:
        job = TableJob("cellx", "tt", "tt", 1.8, 25.0, "fresh", "n.sp", [], "A", "X", {}, edge,
                       edge, [0.01, 0.1], [0.001, 0.01], {})
        results.append(TableResult(job, [[0.0] * 2] * 2, [[0.0] * 2] * 2, table))
    return results


def test_pin_capacitance_is_the_greatest_over_the_tables():
    low = [[0.0021, 0.0020], [0.0022, 0.0023]]
    high = [[0.0030, 0.0025], [0.0026, 0.0024]]
    fall = [[0.0018, 0.0019], [0.0020, 0.0019]]
    for first, second in ((low, high), (high, low)):
        results = pin_results([("rise", first), ("fall", fall), ("rise", second)])
        assert cellmodel.pin_capacitances("A", results) == (0.0030, 0.0020)


@pytest.mark.parametrize("tables, message", [
    ([("rise", [[0.002, float("nan")]]), ("fall", [[0.002]])], "rise capacitance that is not"),
    ([("rise", [[0.002]]), ("fall", [[0.0, 0.002]])], "fall capacitance that is not"),
    ([("rise", [[0.002]])], "no fall run"),
    ([("fall", [[0.002]])], "no rise run"),
])
def test_pin_capacitance_refuses_a_missing_or_bad_value(tables, message):
    with pytest.raises(ValueError, match=message):
        cellmodel.pin_capacitances("A", pin_results(tables))


def pin_job(in_edge: str) -> TableJob:
    return TableJob("pin_miller", "tt_025C_1v80", "tt", 1.8, 25.0, "fresh",
                    str((CASES / "characterise_pin.sp").resolve()),
                    ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], "A", "Y", {}, in_edge,
                    "fall" if in_edge == "rise" else "rise", [0.1], [0.001], dict(THRESHOLDS))


@pytest.mark.ngspice
@pytest.mark.parametrize("in_edge, expected", [("rise", 0.003), ("fall", 0.005)])
def test_pin_charge_stops_at_the_threshold(tmp_path, in_edge, expected):
    # 2 fF to ground and 1 fF to an output that swings 1.8 V while the input passes 1.0 to 1.1 V.
    # Rising, the output still sits at 1.8 V when the input crosses 0.9 V, so 2 + 1 fF. Falling,
    # it has already risen: 0.9 V across 2 fF and 2.7 V across 1 fF over 0.9 V is 5 fF. The
    # whole swing would read 4 fF for both edges.
    result = characterise.run_table(pin_job(in_edge), tmp_path / "run")
    assert result.capacitance[0][0] == pytest.approx(expected, rel=0.01)


INV1 = "sky130_fd_sc_hd__inv_1"
SAMPLE = Path(__file__).parent.parent / "libs" / "egad_fresh_tt_025C_1v80.lib"
SCALES = (0.7, 0.8, 0.9, 1.0, 1.1)


@pytest.mark.ngspice
def test_written_pin_capacitance_loads_a_driver_as_a_real_pin(tmp_path, extracted):
    # inv_1 fed by a 1.5 ns ramp, where its delay hangs on its load, once into an inv_1 pin and
    # once into capacitors around the sample's written value. The written value is the greatest
    # over the tables, so the capacitor that gives the same delay may lie below it, by no more
    # than 15 %, and never above it by more than 2 %.
    from string import Template

    from egad.spice import measure
    from egad.spice.ngspice import model_lines
    from egad.spice.rawfile import read_raw
    from egad.timing.samepath import read_tables

    written = read_tables(SAMPLE).capacitance[(INV1, "A")]
    folder = prepare_run_folder(tmp_path / "run")
    deck = folder / "pin_load.sp"
    deck.write_text(Template((CASES / "pin_load.sp").read_text()).substitute(
        models=model_lines("tt"), temp="25", vdd="1.8",
        netlist=(extracted / f"{INV1}.spice").resolve()))
    full = 1.5e-9 / 0.6
    with Session(deck, folder) as session:
        for driver_edge, pin_edge in (("rise", "fall"), ("fall", "rise")):
            start, end = (0.0, 1.8) if driver_edge == "rise" else (1.8, 0.0)
            delays = {}
            for scale in SCALES:
                session.run(["destroy all",
                             f"alter @vin[pwl] = [ 0 {start} 0.1n {start} {0.1e-9 + full:.4e} {end} 1 {end} ]",
                             f"alter cw = {scale * written[pin_edge] * 1e-12:.6e}",
                             f"tran 1p {full + 3e-9:.4e}", "write pin.raw v(a) v(y) v(w)"])
                plot = read_raw(folder / "pin.raw")[0]
                for node, key in (("y", "real"), ("w", scale)):
                    delays[key] = measure.delay(plot["time"], plot["v(a)"], plot[f"v({node})"], 1.8,
                                                driver_edge, pin_edge, 50, 50)
            steps = [delays[scale] for scale in SCALES]
            assert steps == sorted(steps) and steps[0] < delays["real"] < steps[-1]
            equal = float(np.interp(delays["real"], steps, SCALES))
            assert 0.85 <= equal <= 1.02, (pin_edge, written[pin_edge], equal)


# WINDOW LIMIT

def rc_crossing_window(tmp_path, tail):
    """Run one point of the 1 Mohm follower into 1 pF (tau 1 us) with a given tail guess."""
    job = rc_job("rc_slow", index_2=(1.0,))
    folder = prepare_run_folder(tmp_path / "run")
    deck = write_deck(job, folder)
    with Session(deck, folder) as session:
        return simulate_point(session, job, folder, 0.01, 1.0, tail)


def test_window_doubling_last_allowed(tmp_path):
    # The output must end within 10 % of the rail, so exp(-t/tau) < 0.1 needs t > 2.303 us.
    # With a tail guess of 0.10 us the first window is 3 x 0.10 us plus about 0.1 ns, and
    # the third doubling (2.4 us) is the first to hold it.
    delay, slew, _, _, window = rc_crossing_window(tmp_path, 0.10e-6)
    assert window == pytest.approx(8 * (3 * 0.10e-6 + 50e-12 + 20e-12 + 0.1 * 0.01e-9 / 0.6
                                        + 0.01e-9 / 0.6), rel=1e-6)
    # 50 % point of an RC: tau ln 2; 20-80 %: tau ln 4
    assert delay * 1e-9 == pytest.approx(1e-6 * math.log(2), rel=0.02)
    assert slew * 1e-9 == pytest.approx(1e-6 * math.log(4), rel=0.02)


def test_window_doubling_past_limit(tmp_path):
    # A tail guess of 0.09 us leaves even the third doubling (2.2 us) short of 2.303 us.
    with pytest.raises(PointFailure) as failure:
        rc_crossing_window(tmp_path, 0.09e-6)
    text = str(failure.value)
    assert "rc_slow A->Y rise" in text and "0.01 ns" in text and "1.0 pF" in text


# FAILED POINTS

def test_point_that_never_crosses_fails_named(tmp_path):
    job = rc_job("rc_stuck")
    with pytest.raises(PointFailure) as failure:
        characterise.run_table(job, tmp_path / "run")
    text = str(failure.value)
    assert "rc_stuck" in text and "A->Y" in text
    assert "0.01 ns" in text and "0.001 pF" in text


def test_deck_holds_side_inputs_at_rails(tmp_path):
    job = rc_job("rc_slow")
    job.state = {"B": 1, "C": 0}
    deck = write_deck(job, prepare_run_folder(tmp_path)).read_text()
    assert "vside_b b 0 1.8" in deck
    assert "vside_c c 0 0" in deck
    assert "pwl(0 0 1 0)" in deck


def test_failed_point_stops_the_pool(tmp_path):
    jobs = [rc_job("rc_slow", index_2=(0.001,)), rc_job("rc_stuck")]
    with pytest.raises(PointFailure) as failure:
        characterise.run_jobs(jobs, tmp_path / "runs", workers=2)
    assert "rc_stuck A->Y" in str(failure.value)
    assert not list((tmp_path / "runs").rglob("*.raw"))


# NGSPICE ERRORS AND PROMPTS

def test_bad_value_fails_named(tmp_path):
    job = rc_job("bad_inv")
    job.netlist = str((CASES / "characterise_badvalue.sp").resolve())
    with pytest.raises(PointFailure) as failure:
        characterise.run_table(job, tmp_path / "run")
    text = str(failure.value)
    assert "bad_inv A->Y rise" in text and "0.01 ns" in text and "0.001 pF" in text
    assert "abcu" in text


def fake_ngspice(tmp_path, monkeypatch, script):
    folder = tmp_path / "bin"
    folder.mkdir()
    tool = folder / "ngspice"
    tool.write_text("#!/bin/sh\n" + script)
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")


@pytest.mark.parametrize("prompt", [
    'echo "Numparam expansion errors: Run Spice anyway? y/n ?"',
    'printf "Numparam expansion errors: Run Spice anyway? y/n ? "',
    'printf "Unknown question, go on? "',
])
def test_prompt_fails_at_once(tmp_path, monkeypatch, prompt):
    # the fake answers nothing until its input ends, as ngspice does at a prompt
    fake_ngspice(tmp_path, monkeypatch, f"{prompt}\nwhile read line; do :; done\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.end\n")
    with pytest.raises(SimulationError, match="ngspice asks"):
        Session(deck, tmp_path)


def test_error_line_fails_at_once(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, 'echo "Error: no such vector v(q)"\n'
                                        "while read line; do :; done\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.end\n")
    with pytest.raises(SimulationError, match="no such vector"):
        Session(deck, tmp_path)


def test_stale_raw_removed(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "point.raw").write_bytes(b"left by an interrupted run")
    prepare_run_folder(folder)
    assert not list(folder.glob("*.raw"))
