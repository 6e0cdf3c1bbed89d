import itertools
import json
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from egad import flow
from egad.ageing import hci
from egad.ageing.mission import MissionError, Profile, parse_mission
from egad.ageing.runner import hci_path, read_hci_json, run_hci
from egad.kit.extract import read_extracted
from egad.logic.switchlevel import analyse
from egad.spice.ngspice import Session, model_lines, prepare_run_folder
from egad.spice.rawfile import RawFileError, read_raw

A21OI = "sky130_fd_sc_hd__a21oi_1"
INV = "sky130_fd_sc_hd__inv_1"
XNOR2 = "sky130_fd_sc_hd__xnor2_1"
MAJ3 = "sky130_fd_sc_hd__maj3_1"
TT = "tt_025C_1v80"
SS = "ss_n40C_1v28"
M = 2.846153846
CASES = Path(__file__).parent / "cases"
TEN_YEARS = 10 * 365.25 * 86400


# HAND CALCULATION

def test_age_of_a_pulse_by_hand():
    # three points of a pulse on a device of W = 0.5 um, m = 2.846153846:
    #   t = 0: Ids 0.5 nA is below 1 nA, so the integrand is 0
    #   t = 0.1 ns: (2e-4 / 0.5) (4e-8 / 2e-4)^m = 4e-4 * 2.965940e-11 = 1.186376e-14
    #   t = 0.3 ns: (1e-4 / 0.5) (1e-8 / 1e-4)^m = 2e-4 * 4.124626e-12 = 8.249253e-16
    #   trapezoids: 0.05 ns * (0 + 1.186376e-14) + 0.1 ns * (1.186376e-14 + 8.249253e-16)
    #             = 1.862056e-24
    #   age for 1e14 such edges and H = 7.048137e-7: 1e14 * 1.862056e-24 / 7.048137e-7
    #             = 2.641913e-4, shift = age^0.5 = 16.2540 mV
    time = [0.0, 0.1e-9, 0.3e-9]
    integral = hci.edge_integral(time, [0.5e-9, 2e-4, 1e-4], [1e-12, 4e-8, 1e-8], 0.5, M)
    assert integral == pytest.approx(1.862056e-24, rel=1e-3)
    edge = hci.Edge("A", "rise", ())
    age = hci.ages({edge: {"X0": integral}}, {edge: 1e14}, 7.048137e-7)["X0"]
    assert age == pytest.approx(2.641913e-4, rel=1e-3)
    assert hci.shift(age, 0.5) == pytest.approx(16.2540e-3, rel=1e-3)


def test_excess_over_the_after_edge_value_by_hand():
    # W = 1 um, Ids 1 uA throughout, m = 2.846153846; Isub / Ids = 1e-3 settled, 2e-3 at the peak:
    #   after-edge integrand 1e-6 (1e-3)^m = 2.894266e-15
    #   peak 2^m = 7.190808 times that, excess 6.190808 * 2.894266e-15 = 1.791785e-14
    #   trapezoids over 0.1 ns either side of the peak: 0.1 ns * 1.791785e-14 = 1.791785e-24
    time = [0.0, 0.1e-9, 0.2e-9, 0.3e-9]
    ids = [1e-6] * 4
    after = 1e-6 * 1e-3 ** M
    assert after == pytest.approx(2.894266e-15, rel=1e-6)
    assert hci.edge_integral(time, ids, [1e-9, 2e-9, 1e-9, 1e-9], 1.0, M, after) == pytest.approx(
        1.791785e-24, rel=1e-5)
    # without the subtraction the settled part would count: 0.3 ns * 2.894266e-15 more
    assert hci.edge_integral(time, ids, [1e-9, 2e-9, 1e-9, 1e-9], 1.0, M) == pytest.approx(
        1.791785e-24 + 0.3e-9 * 2.894266e-15, rel=1e-5)
    # a dip to half the ratio gives a negative excess, clipped at 0
    assert hci.edge_integral(time, ids, [1e-9, 0.5e-9, 1e-9, 1e-9], 1.0, M, after) == 0.0
    with pytest.raises(hci.HciError, match="after-edge integrand -1e-20 is not 0 or above"):
        hci.edge_integral(time, ids, [1e-9] * 4, 1.0, M, -1e-20)


def test_edge_run_counts_the_excess_up_to_the_window():
    # the same pulse; the window ends at 0.2 ns, where the integrand is back
    time = [0.0, 0.1e-9, 0.2e-9, 0.3e-9]
    after = 1e-6 * 1e-3 ** M
    run = hci.edge_run(time, [1e-6] * 4, [1e-9, 2e-9, 1e-9, 1e-9], [1.8, 2.1, 1.8, 1.8],
                       [0.0] * 4, 1.0, M, 1.8, "B", after, 0.2e-9)
    assert run.integral == pytest.approx(1.791785e-24, rel=1e-5)
    assert run.after == after and run.settle_s == 0.2e-9 and run.vds_max == 2.1
    # still 2 % above its after-edge value at the last sample
    with pytest.raises(hci.HciError, match="not back within 1 % of its after-edge value"):
        hci.edge_run(time, [1e-6] * 4, [1e-9, 2e-9, 1e-9, 1.007e-9], [1.8] * 4, [0.0] * 4, 1.0,
                     M, 1.8, "B", after)


def test_back_just_past_each_limit():
    # within 1 % of a settled value, or within 1e-30 A/um of it, or 0 below the floor
    assert hci.back([1.0099e-20, 0.9901e-20], 1e-20).all()
    assert not hci.back([1.0101e-20], 1e-20).any() and not hci.back([0.9899e-20], 1e-20).any()
    assert hci.back([0.0, 0.99e-30], 0.0).all() and not hci.back([1.01e-30], 0.0).any()
    assert hci.back([1e-31 + 1.5e-30], 1.5e-30).all() and hci.back([0.0], 1e-20).all()


def test_settle_time_after_the_last_sample_not_back():
    time = [0.0, 1e-9, 2e-9, 3e-9, 4e-9]
    assert hci.settle_time(time, [0.0, 5e-20, 0.0, 3e-20, 0.0], 0.0) == 4e-9
    assert hci.settle_time(time, [0.0, 3e-20, 0.0, 0.0, 0.0], 0.0) == 2e-9
    assert hci.settle_time(time, [0.0] * 5, 0.0) == 0.0
    assert hci.settle_time(time, [0.0, 0.0, 0.0, 0.0, 5e-20], 0.0) is None


def test_clock_just_past_the_longest_window():
    windows = [(24.4e-9, "xnor2_1 X5 at A fall (B=0), tt"), (16.3e-9, "maj3_1 X7 at B fall, tt")]
    for order in (windows, windows[::-1]):
        assert hci.clock_fault(24.41e-9, order) is None
        assert hci.clock_fault(24.39e-9, order) == (
            "the 24.39 ns clock period is shorter than the 24.4 ns window of xnor2_1 X5 at A fall "
            "(B=0), tt, so the next edge would start inside its tail")
    with pytest.raises(hci.HciError, match="no edge window"):
        hci.clock_fault(1e-7, [])


def test_longest_window_either_order():
    rise, fall = hci.Edge("A", "rise", ()), hci.Edge("A", "fall", ())
    runs = {rise: {"X0": hci.EdgeRun(1e-25, 1.8, True, False, 0.0, 2e-9),
                   "X1": hci.EdgeRun(0.0, 0.0, True, True, 0.0, 0.0)},
            fall: {"X0": hci.EdgeRun(1e-25, 1.8, True, False, 0.0, 1e-9),
                   "X1": hci.EdgeRun(2e-26, 2.0, True, True, 0.0, 7e-9)}}
    assert hci.longest_window(runs) == (7e-9, fall, "X1")
    assert hci.longest_window(dict(reversed(list(runs.items())))) == (7e-9, fall, "X1")


def test_calibration_clock_shorter_than_its_window_refused(monkeypatch):
    # a calibration edge whose devices settle 50 ns after its start
    edge = hci.Edge("A", "fall", ())
    monkeypatch.setattr(hci, "run_edges", lambda bench, edges, m, folder: {
        edge: {"X0": hci.EdgeRun(1e-25, 1.8, True, False, 0.0, 50e-9)}})
    for clock, refused in (("20.01", True), ("19.99", False)):
        params = set_with("clock_mhz = 10.0\n", f"clock_mhz = {clock}\n")
        bench = hci.Bench(INV, Path("inv.spice"), [], ["A"], ["Y"], [], "tt", 1.8, 125.0, 0.1, 5.0,
                          {})
        if refused:
            with pytest.raises(hci.HciError, match="set.toml: calibration.clock_mhz 20.01: the "
                                                   "49.98 ns clock period is shorter than the 50 "
                                                   f"ns window of {INV} X0 at A fall"):
                hci.calibration_age_times_h(params, bench, Path("unused"))
        else:
            assert hci.calibration_age_times_h(params, bench, Path("unused")) > 0


def test_integrand_floor_and_refusals():
    assert hci.integrand([0.999e-9, 1.001e-9], [1e-12, 1e-12], 1.0, M)[0] == 0.0
    assert hci.integrand([0.999e-9, 1.001e-9], [1e-12, 1e-12], 1.0, M)[1] > 0.0
    # currents count by magnitude
    assert hci.integrand([-2e-4], [-4e-8], 0.5, M)[0] == pytest.approx(1.186376e-14, rel=1e-6)
    with pytest.raises(hci.HciError, match="does not increase"):
        hci.edge_integral([0.0, 0.0], [1e-4, 1e-4], [1e-8, 1e-8], 1.0, M)
    with pytest.raises(hci.HciError, match="width"):
        hci.integrand([1e-4], [1e-8], 0.0, M)
    with pytest.raises(hci.HciError, match="H is 0"):
        hci.ages({}, {}, 0.0)


# ONE DEVICE OVER ONE EDGE

def run_of(gate, ids=(2e-4, 2e-4, 0.5e-9), isub=(4e-8, 4e-8, 4e-8), vds=(1.8, 1.8, 1.8)):
    return hci.edge_run([0.0, 1e-10, 2e-10], ids, isub, vds, gate, 0.5, M, 1.8, "A1")


def test_gate_held_within_a_tenth_of_the_supply():
    # 10 % of 1.8 V is 0.18 V either side of a rail
    assert run_of([0.179, 0.9, -0.179]).gate_held
    assert run_of([1.621, 0.0, 1.8]).gate_held
    assert not run_of([0.0, 0.9, 1.621]).gate_held
    assert not run_of([1.8, 0.9, 0.0]).gate_held
    for gate, text in (([0.181, 0.0, 0.0], "0.181 V before"), ([0.0, 0.0, 1.619], "1.619 V after"),
                       ([0.0, 0.0, -0.181], "-0.181 V after")):
        with pytest.raises(hci.HciError, match=f"gate A1 at .*{text}.*10 % of a rail of 1.8 V"):
            run_of(gate)


def test_largest_vds_of_the_samples_that_carry_the_age():
    # the 2.5 V sample carries 0.999 nA, under the floor, so it carries no age
    ids = (1.001e-9, 2e-4, 0.999e-9)
    for vds, largest in (((2.1, 1.9, 2.5), 2.1), ((1.9, 2.1, 2.5), 2.1), ((-2.1, 1.9, -2.5), 2.1)):
        assert run_of([0.0, 0.0, 0.0], ids, vds=vds).vds_max == largest
    assert run_of([0.0, 0.0, 0.0], (0.999e-9,) * 3, vds=(2.5,) * 3).vds_max == 0.0
    with pytest.raises(hci.HciError, match="\\(2,\\) Vds"):
        run_of([0.0, 0.0, 0.0], vds=(1.8, 1.8))


def test_substrate_current_seen_on_one_sample():
    assert not run_of([0.0, 0.0, 0.0], isub=(0.0, 0.0, 0.0)).isub
    assert run_of([0.0, 0.0, 0.0], isub=(0.0, 1e-30, 0.0)).isub
    assert run_of([0.0, 0.0, 0.0], isub=(0.0, -1e-30, 0.0)).isub


def edge_runs(*items) -> dict:
    """{edge: {instance: EdgeRun}} from (edge, instance, integral, vds, isub, held) items."""
    found = {}
    for edge, instance, integral, vds, isub, held in items:
        found.setdefault(edge, {})[instance] = hci.EdgeRun(integral, vds, isub, held)
    return found


def test_coupling_share_and_vds_by_hand():
    # X0 over three edges, 1e14 times each but the third never, H = 1e-6:
    #   held gate: 2e-24 * 1e14 / 1e-6 = 2e-4, switched gate: 6e-4, so 8e-4 and a share of 0.25
    #   |Vds| 2.2 V on the held edge beats 1.9 V; the 3.0 V edge never happens
    held, switched, never = (hci.Edge(pin, "fall", ()) for pin in ("A1", "A2", "B1"))
    items = [(held, "X0", 2e-24, 2.2, True, True), (switched, "X0", 6e-24, 1.9, True, False),
             (never, "X0", 5e-24, 3.0, True, True)]
    counts = {held: 1e14, switched: 1e14, never: 0.0}
    for order in (items, items[::-1]):
        figures = hci.device_figures(edge_runs(*order), counts, 1e-6, "X0")
        assert figures["age"] == pytest.approx(8e-4, rel=1e-12)
        assert figures["coupling_share"] == pytest.approx(0.25, rel=1e-12)
        assert figures["vds_max_v"] == 2.2
    items[1] = (switched, "X0", 6e-24, 2.3, True, False)
    for order in (items, items[::-1]):
        assert hci.device_figures(edge_runs(*order), counts, 1e-6, "X0")["vds_max_v"] == 2.3
    none = hci.device_figures(edge_runs((held, "X0", 0.0, 0.0, True, True)), {held: 1e14}, 1e-6,
                              "X0")
    assert none == {"age": 0.0, "coupling_share": None, "vds_max_v": None}


def test_no_substrate_current_on_any_edge_of_any_finger():
    rise, fall = hci.Edge("A", "rise", ()), hci.Edge("A", "fall", ())
    quiet = edge_runs((rise, "X0", 0.0, 0.0, False, False), (rise, "X1", 0.0, 0.0, False, False),
                      (fall, "X0", 0.0, 0.0, False, False), (fall, "X1", 0.0, 0.0, False, False))
    assert hci.without_isub(quiet, ["X0", "X1"])
    quiet[fall]["X1"] = hci.EdgeRun(0.0, 0.0, True, False)
    assert not hci.without_isub(quiet, ["X0", "X1"])
    assert hci.without_isub(quiet, ["X0"])
    with pytest.raises(hci.HciError, match="no edge"):
        hci.without_isub({}, ["X0"])


# REPORT FIGURES

def group_entry(shift_mv: float, share=None, vds=None, no_isub=False, settle=0.3e-9,
                after=0.0) -> dict:
    return {"age": (shift_mv * 1e-3) ** 2, "shift_v": shift_mv * 1e-3, "coupling_share": share,
            "vds_max_v": vds, "no_isub": no_isub, "edge": "A rise (B=0)" if shift_mv else "none",
            "settle_s": settle, "settle_edge": "A fall (B=0)", "after": after,
            "after_edge": "A fall (B=0)" if after else None}


def test_corner_summary_counts_the_groups_without_substrate_current():
    entries = [("c", "X0", group_entry(2.0, 0.1, 1.9)), ("c", "X1", group_entry(0.0, no_isub=True)),
               ("c", "X2", group_entry(0.5, 0.0, 1.7)), ("d", "X0", group_entry(0.0, no_isub=True))]
    text = hci.corner_summary(SS, entries)
    assert text.startswith(f"At {SS}, the HCI shifts of the 2 device groups with substrate current "
                           "span 0.5 to 2 mV. The other 2 of the 4 groups get none from their "
                           "model bin (no Isub), so their HCI shift is unknown rather than 0.")
    assert "every group" not in hci.corner_summary(SS, entries[:2])
    assert "every group gets substrate current" in hci.corner_summary(TT, entries[::2])
    assert hci.corner_summary(SS, entries[1:2] + entries[3:]) == (
        f"At {SS}, none of the 2 device groups gets substrate current from its model bin, so no "
        "HCI shift is known there.")
    with pytest.raises(hci.HciError, match="no device group"):
        hci.corner_summary(TT, [])


def test_group_without_substrate_current_left_blank():
    assert hci.device_cells(group_entry(0.0, no_isub=True)) == "- | - | no Isub (model bin)"
    assert hci.device_cells(group_entry(2.0, 0.1, 1.9)) == "4e-06 | 2.0000 | A rise (B=0)"


def test_corner_summary_takes_the_largest_coupling_age_either_order():
    # X0 holds 0.5 of 4e-4, X1 0.9 of 1e-4: X0 has the larger age from coupling edges
    entries = [("c", "X0", group_entry(20.0, 0.5, 2.0)), ("c", "X1", group_entry(10.0, 0.9, 2.2))]
    for order in (entries, entries[::-1]):
        assert hci.corner_summary(TT, order).endswith(
            "The largest age from coupling edges is that of c X0, 50.0 % of the age behind its "
            "20 mV, with |Vds| up to 2.0000 V.")


def test_window_section_takes_the_longest_and_names_after_edge_groups():
    mission = mission_of('[[profile]]\nname = "p"\n')
    rows = [("c", "X0", {TT: group_entry(2.0, settle=24.4e-9)}),
            ("c", "X1", {TT: group_entry(1.0, settle=24.5e-9, after=3e-21)}),
            ("d", "X0", {TT: group_entry(0.5, settle=1e-9)})]
    for order in (rows, rows[::-1]):
        text = "\n".join(hci.window_section(order, [TT], mission))
        assert f"| {TT} | 24.500 | c | X1 | A fall (B=0) | 100 |" in text
        assert "| c | X1 | 3e-21 | A fall (B=0) |" in text and "| c | X0 | " not in text
    quiet = "\n".join(hci.window_section(rows[:1], [TT], mission))
    assert (f"At {TT} no group has an integrand above 0 at the operating point after any edge, "
            "so nothing is taken off.") in quiet and f"| {TT} | 24.400 | c | X0 |" in quiet


def test_corner_summary_without_coupling_age_says_so():
    # shares of 1e-30 and 0.049 % show as 0.0 in the table, so the sentence names no group
    tiny = [("c", "X0", group_entry(20.0, 1e-30, 1.9)), ("c", "X1", group_entry(1.0, 0.00049, 1.8)),
            ("c", "X2", group_entry(0.0, no_isub=True))]
    for order in (tiny, tiny[::-1]):
        text = hci.corner_summary(SS, order)
        assert "0.0 %" not in text and "largest age from coupling edges" not in text
        assert text.endswith(" No group takes as much as 0.05 % of its age from coupling edges.")
    # 0.051 % shows as 0.1, so its group is named however the groups are ordered
    past = tiny[:1] + [("c", "X1", group_entry(1.0, 0.00051, 1.8))]
    for order in (past, past[::-1]):
        assert hci.corner_summary(SS, order).endswith(
            "The largest age from coupling edges is that of c X1, 0.1 % of the age behind its "
            "1 mV, with |Vds| up to 1.8000 V.")
    none = [("c", "X0", group_entry(2.0, 0.0, 1.9)), ("c", "X1", group_entry(0.0))]
    assert hci.corner_summary(TT, none).endswith(" No group ages from coupling edges.")


# REPORT OF A PARTIAL RUN

NAND2 = "sky130_fd_sc_hd__nand2_1"


def stored_entries(kit, extracted, cell: str, shift_mv: float) -> dict:
    """Entries of every NMOS group of the cell as egad hci stores them, one figure for all."""
    from egad.kit.extract import device_map

    dmap = device_map(kit.cell(cell), read_extracted(extracted, cell))
    entries = {}
    for names, instances, key in dmap.groups:
        if key[0] == "nmos":
            entry = {**group_entry(shift_mv, 0.25, 1.9), "group": dmap.label(names),
                     "instances": list(instances), "profile": "uniform"}
            entries.update({name: dict(entry) for name in names})
    return entries


@pytest.fixture
def partial_build(kit, extracted, tmp_path):
    """A build whose HCI table at tt holds a21oi_1 from the current inputs, nand2_1 from another
    mission and xnor2_1 not at all, after a run on inv_1 alone; maj3_1 is not extracted."""
    from egad.ageing.runner import HCI_FORMAT, hci_inputs

    build = tmp_path / "build"
    (build / "extracted").mkdir(parents=True)
    for cell in (A21OI, INV, NAND2, XNOR2):
        shutil.copy(extracted / f"{cell}.spice", build / "extracted" / f"{cell}.spice")
    mission_file = tmp_path / "mission.toml"
    mission_file.write_text(HEAD.format(clock=10.0) + '[[profile]]\nname = "uniform"\n')
    other = tmp_path / "other.toml"
    other.write_text(HEAD.format(clock=20.0) + '[[profile]]\nname = "uniform"\n')
    params = hci.load_set("default")
    made = {cell: hci_inputs(mission_file, params, build / "extracted" / f"{cell}.spice")
            for cell in (A21OI, INV)}
    made[NAND2] = hci_inputs(other, params, build / "extracted" / f"{NAND2}.spice")
    table = {"format": HCI_FORMAT, "corner": TT, "inputs": made,
             "cells": {cell: stored_entries(kit, extracted, cell, shift_mv)
                       for cell, shift_mv in ((A21OI, 3.0), (INV, 2.0), (NAND2, 4.0))}}
    hci_path(build, TT).parent.mkdir()
    hci_path(build, TT).write_text(json.dumps(table, indent=1) + "\n")
    fresh = {TT: {INV: table["cells"][INV]}}
    return build, mission_file, params, fresh


def test_table_of_an_earlier_format_refused(tmp_path):
    from egad.ageing.runner import HCI_FORMAT, stored_format

    path = tmp_path / f"{TT}.json"
    table = {"corner": TT, "cells": {}, "inputs": {}}
    path.write_text(json.dumps(table))
    with pytest.raises(hci.HciError, match=f"written in format None, not {HCI_FORMAT} "
                                           "\\(writes held until the cell settles, edges of "
                                           "count 0 left out, refusals per cell and corner\\); "
                                           "run egad hci again"):
        read_hci_json(path)
    assert stored_format(path) is None
    path.write_text(json.dumps({**table, "format": HCI_FORMAT}))
    assert read_hci_json(path)["format"] == HCI_FORMAT == stored_format(path)
    path.write_text("{")
    assert stored_format(path) is None


def test_partial_run_report_keeps_the_current_listed_cells(partial_build):
    from egad.ageing.runner import report_tables

    build, mission_file, params, fresh = partial_build
    other = mission_file.parent / "other.toml"
    listed = [A21OI, NAND2, XNOR2, MAJ3, INV]
    tables, note = report_tables(build, [TT], [INV], fresh, listed, mission_file, params)
    assert list(tables[TT]) == [A21OI, INV]
    assert tables[TT][A21OI] == read_hci_json(hci_path(build, TT))["cells"][A21OI]
    assert tables[TT][INV] is fresh[TT][INV]
    shown = flow.shown(build)
    assert note.startswith(f"This run aged {INV}. The entries of {A21OI} are taken from the HCI "
                           f"tables in `{shown}/hci`")
    assert "The report covers part of the cell list." in note
    assert f"No extracted netlist in `{shown}/extracted` for {MAJ3}." in note
    assert f"{NAND2} in {shown}/hci/{TT}.json were made from other inputs than this run's (" in note
    assert flow.stored(mission_file) in note and flow.stored(other) in note
    assert f"{XNOR2} in {shown}/hci/{TT}.json have no HCI ages" in note
    assert note.endswith(f"Run `egad hci --cells {NAND2} {XNOR2} {MAJ3}` to add them.")

    mission = parse_mission(mission_file.read_text(), "mission.toml", [TT])
    corners = [flow.load_config().corner(TT)]
    text = hci.hci_report(tables, corners, mission, params, 20.0, 31.8, note)
    assert text.split("\n")[4] == note
    assert f"| {A21OI} | X3 | " in text and f"| {INV} | X0 | " in text and NAND2 not in text.split(
        "## Devices")[1]

    # a run of the whole list shows its own cells alone, and a cell outside the list comes last
    assert report_tables(build, [TT], [INV], fresh, [INV], mission_file, params) == (fresh, "")
    tables, note = report_tables(build, [TT], [INV], fresh, [A21OI], mission_file, params)
    assert list(tables[TT]) == [A21OI, INV] and "part of the cell list" not in note


def test_report_names_the_profile_of_each_age():
    # X0 ages most under low at tt and under high at ss, X1 the other way round, X2 has no
    # substrate current at ss
    from egad.ageing.mission import load_mission

    corners = [flow.load_config().corner(name) for name in (TT, SS)]
    mission = load_mission([TT, SS], CASES / "mission_high_low.toml")
    params = hci.load_set("default")

    def entry(group: str, profile: str, no_isub=False) -> dict:
        return {**group_entry(0.0 if no_isub else 2.0, 0.0, 1.2, no_isub), "group": group,
                "instances": [group], "profile": profile}

    tables = {TT: {INV: {"X0": entry("X0", "low"), "X1": entry("X1", "high"),
                         "X2": entry("X2", "high")}},
              SS: {INV: {"X0": entry("X0", "high"), "X1": entry("X1", "low"),
                         "X2": entry("X2", "high", no_isub=True)}}}
    text = hci.hci_report(tables, corners, mission, params, 20.0, 31.8)
    devices = text.split("## Devices")[1].split("## Coupling")[0]
    assert (f"| age {TT} | shift {TT} (mV) | edge {TT} | profile {TT} | age {SS} | shift {SS} (mV) "
            f"| edge {SS} | profile {SS} | shift ratio |") in devices
    cells = {line.split(" | ")[1]: (line.split(" | ")[6], line.split(" | ")[10])
             for line in devices.splitlines() if line.startswith(f"| {INV} | ")}
    assert cells == {"X0": ("low", "high"), "X1": ("high", "low"), "X2": ("high", "-")}

    # one profile needs no column
    single = parse_mission((CASES / "mission_high_low.toml").read_text().split("[[profile]]")[0]
                           + '[[profile]]\nname = "uniform"\n', "case.toml", [TT, SS])
    assert "profile" not in hci.hci_report(tables, corners, single, params, 20.0, 31.8).split(
        "## Devices")[1].split("\n\n")[2]


# EDGES, COUNTS AND PROFILES

HEAD = """
lifetime_years = 10
stress_temp_c = 125
mechanisms = ["hci"]
hci = "default"
clock_mhz = {clock}
[stress_vdd]
tt_025C_1v80 = 1.8
"""


def mission_of(profile: str, clock: float = 10.0):
    return parse_mission(HEAD.format(clock=clock) + profile, "case.toml", [TT])


def test_edges_of_every_input_and_state():
    edges = hci.edges_of(["A1", "A2", "B1"])
    assert len(edges) == 3 * 2 * 4
    assert hci.Edge("B1", "fall", (("A1", 1), ("A2", 0))) in edges
    # 156 per corner over the eight default cells
    assert sum(len(hci.edges_of([f"i{k}" for k in range(n)]))
               for n in (3, 4, 3, 2, 3, 1, 1, 2)) == 156


def test_edge_count_by_hand():
    # B1 at p = 0.4 toggles 2 * 0.4 * 0.6 = 0.48 times per cycle; A1 = 1 (p 0.2) and A2 = 0
    # (p 0.7) hold with 0.2 * 0.3 = 0.06: 10 MHz * 0.48 * 0.06 * ten years / 2
    mission = mission_of('[[profile]]\nname = "p"\n[profile.probability.sky130_fd_sc_hd__a21oi_1]\n'
                         "A1 = 0.2\nA2 = 0.7\nB1 = 0.4\n")
    edge = hci.Edge("B1", "rise", (("A1", 1), ("A2", 0)))
    count = hci.edge_count(edge, mission.profiles[0], A21OI, 10e6, mission.lifetime_s)
    assert count == pytest.approx(10e6 * 0.48 * 0.06 * TEN_YEARS / 2, rel=1e-12)


def test_doubling_the_clock_doubles_every_age():
    profile = '[[profile]]\nname = "p"\n[profile.probability.sky130_fd_sc_hd__a21oi_1]\nA1 = 0.3\n'
    slow, fast = mission_of(profile, 10.0), mission_of(profile, 20.0)
    edges = hci.edges_of(["A1", "A2", "B1"])
    integrals = {edge: {"X0": 1e-24 * (k + 1), "X2": 3e-25} for k, edge in enumerate(edges)}
    ages = []
    for mission in (slow, fast):
        counts = {edge: hci.edge_count(edge, mission.profiles[0], A21OI, mission.clock_mhz * 1e6,
                                       mission.lifetime_s) for edge in edges}
        ages.append(hci.ages(integrals, counts, 7e-7))
    assert {device: ages[1][device] / ages[0][device] for device in ages[0]} == {"X0": 2.0, "X2": 2.0}


def test_activity_zero_gives_no_shift():
    mission = mission_of('[[profile]]\nname = "p"\n[profile.activity.sky130_fd_sc_hd__inv_1]\nA = 0\n')
    edges = hci.edges_of(["A"])
    counts = {edge: hci.edge_count(edge, mission.profiles[0], INV, 10e6, mission.lifetime_s)
              for edge in edges}
    assert hci.shift(hci.ages({edge: {"X0": 1e-24} for edge in edges}, counts, 7e-7)["X0"], 0.5) == 0.0


def test_activity_limit_edges():
    # p = 0.3 allows 2 * 0.3 = 0.6 toggles per cycle, checked against the run's cells
    inputs = {A21OI: ["A1", "A2", "B1"]}
    base = '[[profile]]\nname = "p"\n[profile.probability.sky130_fd_sc_hd__a21oi_1]\nB1 = 0.3\n'
    mission = mission_of(base + "[profile.activity.sky130_fd_sc_hd__a21oi_1]\nB1 = 0.6\n")
    mission.check_cells(inputs, {A21OI})
    assert mission.profiles[0].activity_of(A21OI, "B1") == 0.6
    assert mission.profiles[0].activity_of(A21OI, "A1") == 0.5
    over = mission_of(base + "[profile.activity.sky130_fd_sc_hd__a21oi_1]\nB1 = 0.6001\n")
    with pytest.raises(MissionError, match="sky130_fd_sc_hd__a21oi_1 B1 an activity of 0.6001 "
                                           "toggles per cycle, above 2 min"):
        over.check_cells(inputs, {A21OI})
    # a cell outside the run is left for its own run
    over.check_cells({INV: ["A"]}, {A21OI, INV})
    with pytest.raises(MissionError, match="A1 an activity of -0.1 toggles per cycle, below 0"):
        mission_of(base + "[profile.activity.sky130_fd_sc_hd__a21oi_1]\nA1 = -0.1\n")
    # an input tied low can make no edge at all
    tied = '[[profile]]\nname = "p"\n[profile.probability.sky130_fd_sc_hd__a21oi_1]\nB1 = 0.0\n'
    with pytest.raises(MissionError, match="B1 an activity of 1e-06"):
        mission_of(tied + "[profile.activity.sky130_fd_sc_hd__a21oi_1]\nB1 = 0.000001\n"
                   ).check_cells(inputs, {A21OI})
    assert mission_of(tied).profiles[0].activity_of(A21OI, "B1") == 0.0


def test_largest_age_either_order():
    first = {"X0": 3e-4, "X2": 1e-5}
    second = {"X0": 1e-4, "X2": 6e-5}
    for order in (("p", "q"), ("q", "p")):
        profiles = {"p": first, "q": second}
        worst = hci.largest_age({name: profiles[name] for name in order})
        assert worst == {"X0": (3e-4, "p"), "X2": (6e-5, "q")}
    with pytest.raises(hci.HciError):
        hci.largest_age({})


# RAW FILES

class FakePlot(dict):
    def __getitem__(self, name):
        try:
            return dict.__getitem__(self, name)
        except KeyError:
            raise KeyError(f"no vector {name!r}") from None


def inv_bench(extracted, thresholds: dict) -> tuple:
    """inv_1 under the calibration conditions, and its NMOS."""
    subckt = read_extracted(extracted, INV)
    nmos = [device for device in subckt.devices if device.kind == "nmos"]
    return hci.Bench(INV, (extracted / f"{INV}.spice").resolve(), subckt.ports, ["A"], ["Y"],
                     nmos, "tt", 1.8, 125.0, 0.1, 5.0, thresholds), nmos


def inv_plot(nmos, without: str | None = None) -> FakePlot:
    """Every vector the inv_1 bench reads over a 0.1 ns edge, less one."""
    device = nmos[0]
    vectors = {"time": [0.0, 1e-10], "v(a)": [0.0, 1.8],
               f"i({hci.vector_name(device.name, device.model, 'id')})": [1e-4, 0.5e-9],
               f"i({hci.vector_name(device.name, device.model, 'isub')})": [1e-8, 1e-8],
               f"v({hci.vector_name(device.name, device.model, 'vds')})": [1.8, 0.1]}
    assert without is None or without in vectors
    return FakePlot({name: np.array(value) for name, value in vectors.items() if name != without})


def test_missing_vector_names_the_device(extracted):
    bench, nmos = inv_bench(extracted, {})
    edge = hci.Edge("A", "rise", ())
    run = hci.runs_of(inv_plot(nmos), bench, M, edge)[nmos[0].name]
    assert run.integral > 0 and run.isub and not run.gate_held and run.vds_max == 1.8
    for quantity in ("id", "isub", "vds"):
        kind = "v" if quantity == "vds" else "i"
        missing = f"{kind}({hci.vector_name(nmos[0].name, nmos[0].model, quantity)})"
        with pytest.raises(hci.HciError, match=f"{INV} {nmos[0].name} at A rise.*{quantity}"):
            hci.runs_of(inv_plot(nmos, missing), bench, M, edge)
    with pytest.raises(hci.HciError, match=f"{INV} {nmos[0].name} at A rise.*no vector 'v\\(a\\)'"):
        hci.runs_of(inv_plot(nmos, "v(a)"), bench, M, edge)


@pytest.mark.ngspice
def test_garbled_raw_file_names_the_devices(extracted, tt, monkeypatch, tmp_path):
    bench, nmos = inv_bench(extracted, tt["thresholds"])

    def garbled(path):
        raise RawFileError(str(path), "plot 1: time is not finite at point 3")

    monkeypatch.setattr(hci, "read_raw", garbled)
    with pytest.raises(hci.HciError, match=f"{INV} A rise .*{nmos[0].name}.*not finite"):
        hci.run_edges(bench, hci.edges_of(["A"]), M, tmp_path)


# SECOND SIMULATION

def simpson(time, ids, isub, width_um, m):
    from scipy.integrate import simpson as rule

    return float(rule(hci.integrand(ids, isub, width_um, m), x=np.asarray(time, dtype=float)))


def xnor2_bench(extracted, thresholds: dict) -> tuple:
    """xnor2_1 at tt under the mission's stress edge, its NMOS, and the coupling edge of the
    upper NMOS of its stack: the lower gate falls with its own gate at 0."""
    subckt = read_extracted(extracted, XNOR2)
    nmos = [device for device in subckt.devices if device.kind == "nmos"]
    _, upper, lower = stacked_nmos(subckt)
    bench = hci.Bench(XNOR2, (extracted / f"{XNOR2}.spice").resolve(), subckt.ports, ["A", "B"],
                      ["Y"], nmos, "tt", 1.8, 125.0, 0.1, 5.0, thresholds)
    return bench, upper, hci.Edge(lower.gate, "fall", ((upper.gate, 0),))


@pytest.mark.ngspice
def test_finer_step_and_another_rule(extracted, tt, monkeypatch, tmp_path):
    # xnor2_1 X5 over its coupling edge at tt, the longest tail of the default cells: again
    # with a step ten times finer, by Simpson's rule
    bench, device, edge = xnor2_bench(extracted, tt["thresholds"])
    coarse = hci.run_edges(bench, [edge], M, tmp_path / "coarse")[edge][device.name]
    assert coarse.settle_s > 10e-9
    monkeypatch.setattr(hci, "MAX_STEP_S", hci.MAX_STEP_S / 10)
    monkeypatch.setattr(hci, "edge_integral", simpson_excess)
    fine = hci.run_edges(bench, [edge], M, tmp_path / "fine")[edge][device.name].integral
    assert coarse.integral > 0 and fine == pytest.approx(coarse.integral, rel=0.05)


def simpson_excess(time, ids, isub, width_um, m, after=0.0):
    return simpson(time, ids, isub, width_um, m) - after * (time[-1] - time[0])


@pytest.mark.ngspice
def test_unsettled_edge_fails_by_name(extracted, tt, monkeypatch, tmp_path):
    # two doublings take the first window of 1.2 ns to 4.8 ns; the tail runs for about 24 ns
    bench, device, edge = xnor2_bench(extracted, tt["thresholds"])
    monkeypatch.setattr(hci, "DOUBLINGS", 2)
    with pytest.raises(hci.HciError) as error:
        hci.run_edges(bench, [edge], M, tmp_path)
    text = str(error.value)
    assert text.startswith(f"{XNOR2} {edge.text()}: ") and f"{device.name} at an integrand of " in text
    assert text.endswith("after 2 doublings of the window, at 4.813 ns")


# THE STAGE ON A21OI_1

def profile_text(first: float, second: float) -> str:
    # A1 and B1 swap their probabilities between the two orders; A2 stays at 0.5
    return ('[[profile]]\nname = "p"\n[profile.probability.sky130_fd_sc_hd__a21oi_1]\n'
            f"A1 = {first}\nA2 = 0.5\nB1 = {second}\n")


def run_stage(kit, extracted, kit_cache, build: Path, cell: str, text: str) -> Path:
    """egad hci on one cell at tt under the mission text, in a build folder of its own."""
    shutil.copytree(extracted, build / "extracted")
    (build / "kit").mkdir()
    shutil.copy(kit_cache / f"{TT}.json", build / "kit" / f"{TT}.json")
    (build / "mission.toml").write_text(text)
    mission = parse_mission(text, "mission.toml", [TT])
    found = run_hci(kit, [cell], mission, build / "mission.toml", [flow.load_config().corner(TT)],
                    build, build / "hci.md", hci.load_set("default"), 2)
    if found.refused:
        raise hci.HciError("; ".join(found.refused.values()))
    return build


@pytest.fixture(scope="module")
def stage(kit, extracted, kit_cache, tt, tmp_path_factory):
    """egad hci on a21oi_1 at tt under a profile with unequal probabilities, in both orders."""
    return {order: run_stage(kit, extracted, kit_cache, tmp_path_factory.mktemp("hci"), A21OI,
                             HEAD.format(clock=10.0) + profile_text(*order))
            for order in ((0.2, 0.7), (0.7, 0.2))}


def b1_nmos(subckt):
    """The NMOS with gate B1 and channel Y to VGND, found by its nets alone."""
    device, = [d for d in subckt.devices if d.kind == "nmos" and d.gate == "B1"
               and {d.drain, d.source} == {"Y", "VGND"}]
    return device


@pytest.mark.ngspice
def test_b1_nmos_age_by_hand(stage, kit, extracted, tt, tmp_path):
    subckt = read_extracted(extracted, A21OI)
    device = b1_nmos(subckt)
    inputs = list(analyse(kit.cell(A21OI)).inputs)
    bench = hci.Bench(A21OI, (extracted / f"{A21OI}.spice").resolve(), subckt.ports, inputs, ["Y"],
                      [device], "tt", 1.8, 125.0, 0.1, 5.0, tt["thresholds"])
    params = hci.load_set("default")
    integrals = hci.run_edges(bench, hci.edges_of(inputs), params.m, tmp_path)
    for (first, second), build in stage.items():
        p = {"A1": first, "A2": 0.5, "B1": second}
        age = 0.0
        for edge, by_device in integrals.items():
            share = np.prod([p[pin] if value else 1 - p[pin] for pin, value in edge.state])
            toggles = 10e6 * 2 * p[edge.pin] * (1 - p[edge.pin])
            age += toggles * share * TEN_YEARS / 2 * by_device[device.name].integral / params.h
        table = read_hci_json(hci_path(build, TT))
        entry = table["cells"][A21OI]["X3"]
        assert entry["instances"] == [device.name]
        assert entry["age"] == pytest.approx(age, rel=0.01), (first, second)
    # the orders weigh the side states differently, so a swap would show
    ages = [read_hci_json(hci_path(build, TT))["cells"][A21OI]["X3"]["age"] for build in stage.values()]
    assert ages[0] != pytest.approx(ages[1], rel=0.05)


@pytest.mark.ngspice
def test_calibration_device_and_report(stage):
    build = next(iter(stage.values()))
    text = (build / "hci.md").read_text()
    assert "| 125 C | 20.0000 |" in text and "| -40 C |" in text
    assert "PMOS hot-carrier ageing is not in the default set" in text
    table = read_hci_json(hci_path(build, TT))
    assert set(table["cells"][A21OI]) == {"X0", "X3", "X5"}
    assert "## Coupling edges" in text and "no Isub" not in text.split("## Coupling edges")[1]
    assert f"At {TT}, the HCI shifts of the 3 device groups span " in text
    assert "every group gets substrate current from its model bin" in text
    for entry in table["cells"][A21OI].values():
        assert entry["no_isub"] is False and 0.0 <= entry["coupling_share"] <= 1.0
        assert entry["vds_max_v"] > 1.0


def a1_nmos(subckt):
    """The NMOS with gate A1 and a channel end on Y, above the A2 NMOS, found by its nets."""
    device, = [d for d in subckt.devices if d.kind == "nmos" and d.gate == "A1"
               and "Y" in (d.drain, d.source)]
    return device


def settled_edge(subckt, netlist: Path, inputs: list, device, pin: str, edge: str, side: dict,
                 thresholds: dict, folder: Path) -> float:
    """One edge of a21oi_1 at tt from a deck of its own, with the simulator settings of the
    stage's deck, its window doubled from 2 ns until the device's |Ids| ends below 1 nA; the
    integral of the device over the whole window by the trapezoid rule."""
    current = [f"@m.xdut.{device.name.lower()}.m{device.model.lower()}[{quantity}]"
               for quantity in ("id", "isub")]
    text, _ = edge_deck(subckt, netlist, inputs, ["Y"], pin, edge, side, thresholds,
                        "method=gear reltol=1e-6 trtol=1 abstol=1e-12 vntol=1e-7 chgtol=1e-16")
    run = prepare_run_folder(folder)
    (run / "edge.sp").write_text(text)
    window = 2e-9
    with Session(run / "edge.sp", run) as session:
        session.run(["save " + " ".join(current)])
        for _ in range(7):
            session.run(["destroy all", f"tran 10p {window:.6e} 0 10p", "write edge.raw"])
            plot = read_raw(run / "edge.raw")[0]
            ids, isub = np.abs(plot[f"i({current[0]})"]), np.abs(plot[f"i({current[1]})"])
            if ids[-1] < 1e-9:
                break
            window *= 2
        else:
            pytest.fail(f"{pin} {edge} {side}: {ids[-1]:.4g} A after {window / 2:.4g} s")
    values = np.where(ids >= 1e-9, ids / device.w * (isub / np.maximum(ids, 1e-30)) ** M, 0.0)
    return float(np.sum(np.diff(plot["time"]) * (values[1:] + values[:-1]) / 2))


@pytest.mark.ngspice
def test_a1_nmos_age_until_it_settles(stage, kit, extracted, tt, tmp_path):
    # a21oi_1 X5 (gate A1, above the A2 NMOS) has the largest coupling tail of the default
    # cells: every edge again from decks of its own, each until the device settles
    subckt = read_extracted(extracted, A21OI)
    device = a1_nmos(subckt)
    inputs = list(analyse(kit.cell(A21OI)).inputs)
    netlist = (extracted / f"{A21OI}.spice").resolve()
    params = hci.load_set("default")
    integrals = {}
    for pin in inputs:
        others = [other for other in inputs if other != pin]
        for bits in itertools.product((0, 1), repeat=len(others)):
            for edge in ("rise", "fall"):
                side = dict(zip(others, bits))
                integrals[(pin, edge, bits)] = settled_edge(
                    subckt, netlist, inputs, device, pin, edge, side, tt["thresholds"],
                    tmp_path / f"{pin}_{edge}_{''.join(map(str, bits))}")
    # the A2 NMOS turning off under it with A1 = 0 carries a tail of its own
    assert integrals[("A2", "fall", (0, 0))] > 0
    for (first, second), build in stage.items():
        p = {"A1": first, "A2": 0.5, "B1": second}
        age = 0.0
        for (pin, edge, bits), integral in integrals.items():
            others = [other for other in inputs if other != pin]
            share = np.prod([p[o] if b else 1 - p[o] for o, b in zip(others, bits)])
            toggles = 10e6 * 2 * p[pin] * (1 - p[pin])
            age += toggles * share * TEN_YEARS / 2 * integral / params.h
        entry, = [item for item in read_hci_json(hci_path(build, TT))["cells"][A21OI].values()
                  if item["instances"] == [device.name]]
        assert entry["group"] == "X5"
        assert entry["age"] == pytest.approx(age, rel=0.01), (first, second)


@pytest.mark.ngspice
def test_clock_against_the_longest_window_of_the_stage(stage, kit, extracted, kit_cache, tmp_path):
    # a21oi_1 at clocks whose periods lie a thousandth either side of its longest window
    order = (0.2, 0.7)
    base = read_hci_json(hci_path(stage[order], TT))["cells"][A21OI]
    longest = max(entry["settle_s"] for entry in base.values())
    assert longest > 10e-9
    group, = {entry["group"] for entry in base.values() if entry["settle_s"] == longest}
    short, long = 1e-6 / (longest * 0.999), 1e-6 / (longest * 1.001)
    with pytest.raises(hci.HciError, match=f"clock_mhz {short:g}: the .* ns clock period is "
                                           f"shorter than the .* ns window of {A21OI} {group} at "):
        run_stage(kit, extracted, kit_cache, tmp_path / "short", A21OI,
                  HEAD.format(clock=repr(short)) + profile_text(*order))
    build = run_stage(kit, extracted, kit_cache, tmp_path / "long", A21OI,
                      HEAD.format(clock=repr(long)) + profile_text(*order))
    # the window does not follow the clock, so every age scales with it exactly
    faster = read_hci_json(hci_path(build, TT))["cells"][A21OI]
    for name, entry in base.items():
        assert faster[name]["age"] == pytest.approx(entry["age"] * long / 10.0, rel=1e-9), name
        assert faster[name]["settle_s"] == entry["settle_s"]


# COUPLING EDGE OF XNOR2_1

def stacked_nmos(subckt) -> tuple:
    """The node between two NMOS in series whose lower one ends at VGND, found by its nets: the
    node, the upper and the lower NMOS."""
    mos = [d for d in subckt.devices if d.is_mos]
    found = []
    for net in sorted({n for d in mos for n in (d.drain, d.source)} - set(subckt.ports)):
        pair = [d for d in mos if net in (d.drain, d.source)]
        if len(pair) != 2 or {d.kind for d in pair} != {"nmos"} or any(d.gate == net for d in mos):
            continue
        lower = [d for d in pair if "VGND" in (d.drain, d.source)]
        if len(lower) == 1:
            upper, = [d for d in pair if d is not lower[0]]
            found.append((net, upper, lower[0]))
    if len(found) != 1:
        pytest.fail(f"{subckt.name}: {len(found)} such stacks, not one")
    return found[0]


def probe(net: str, ports: list) -> str:
    return f"v({net.lower()})" if net in ports else f"v(xdut.{net.lower()})"


def edge_deck(subckt, netlist: Path, inputs: list, outputs: list, pin: str, edge: str,
              side: dict, thresholds: dict,
              options: str = "method=gear reltol=1e-4 abstol=1e-12 vntol=1e-7 chgtol=1e-16") -> tuple:
    """A deck of one edge at tt, 125 C, 1.8 V, 0.1 ns and 5 fF, and the time its ramp ends,
    after a lead of a tenth of the full ramp and 20 ps."""
    lower = thresholds[f"slew_lower_threshold_pct_{edge}"]
    upper = thresholds[f"slew_upper_threshold_pct_{edge}"]
    full = 0.1e-9 * thresholds["slew_derate_from_library"] * 100.0 / (upper - lower)
    start = 0.1 * full + 20e-12
    first, last = (0.0, 1.8) if edge == "rise" else (1.8, 0.0)
    rails = {"VGND": 0.0, "VNB": 0.0, "VPWR": 1.8, "VPB": 1.8}
    lines = [f"* coupling check {subckt.name} {pin} {edge}", model_lines("tt"), ".temp 125",
             f'.include "{netlist}"',
             f"xdut {' '.join(port.lower() for port in subckt.ports)} {subckt.name}",
             *(f"v{rail.lower()} {rail.lower()} 0 {volts}" for rail, volts in rails.items()),
             f"vin {pin.lower()} 0 pwl(0 {first} {start:.6e} {first} {start + full:.6e} {last})",
             *(f"v{name.lower()} {name.lower()} 0 {1.8 * value}" for name, value in side.items()),
             *(f"c{out.lower()} {out.lower()} 0 5f" for out in outputs),
             f".option {options}", ".end"]
    assert set(side) | {pin} == set(inputs)
    return "\n".join(lines) + "\n", start + full


@pytest.fixture(scope="module")
def coupling_stage(kit, extracted, kit_cache, tt, tmp_path_factory):
    """egad hci on xnor2_1 at tt under the committed mission."""
    text = (flow.ROOT / "config" / "mission.toml").read_text()
    return run_stage(kit, extracted, kit_cache, tmp_path_factory.mktemp("coupling"), XNOR2, text)


def coupling_by_nets(kit, extracted, tt, folder: Path, window, step: str) -> dict:
    """Age, coupling age and largest |Vds| of the upper NMOS of xnor2_1's stack over every edge,
    from decks of its own, and the lowest voltage of the node below it per edge. The window is
    a function of the time the ramp ends."""
    subckt = read_extracted(extracted, XNOR2)
    node, device, lower = stacked_nmos(subckt)
    graph = analyse(kit.cell(XNOR2))
    inputs, outputs = list(graph.inputs), list(graph.outputs)
    assert device.gate in inputs and lower.gate in inputs
    mission = parse_mission((flow.ROOT / "config" / "mission.toml").read_text(), "mission.toml",
                            [TT])
    profile, = mission.profiles
    assert (mission.clock_mhz, mission.lifetime_years, mission.stress_temp_c) == (10.0, 10.0, 125.0)
    assert mission.stress_vdd[TT] == 1.8 and mission.edge == {"slew_ns": 0.1, "load_ff": 5.0}
    params = hci.load_set("default")
    channel = [probe(net, subckt.ports) for net in (device.drain, device.source)]
    currents = [f"@m.xdut.{device.name.lower()}.m{device.model.lower()}[{quantity}]"
                for quantity in ("id", "isub")]
    p = {name: profile.of(XNOR2, name) for name in inputs}
    found = {"device": device, "lower": lower, "age": 0.0, "coupling": 0.0, "vds": 0.0, "lowest": {}}
    for pin in inputs:
        others = [other for other in inputs if other != pin]
        for bits in itertools.product((0, 1), repeat=len(others)):
            for edge in ("rise", "fall"):
                side = dict(zip(others, bits))
                text, ramp_end = edge_deck(subckt, (extracted / f"{XNOR2}.spice").resolve(), inputs,
                                           outputs, pin, edge, side, tt["thresholds"])
                run = prepare_run_folder(folder / f"{pin}_{edge}_{''.join(map(str, bits))}")
                (run / "edge.sp").write_text(text)
                with Session(run / "edge.sp", run) as session:
                    session.run([f"save {' '.join(channel + [probe(node, subckt.ports)])} "
                                 f"{' '.join(probe(out, subckt.ports) for out in outputs)} "
                                 + " ".join(currents),
                                 f"tran {step} {window(ramp_end):.6e} 0 {step}", "write edge.raw"])
                plot = read_raw(run / "edge.raw")[0]
                for out in outputs:
                    end = plot[probe(out, subckt.ports)][-1]
                    assert min(abs(end), abs(end - 1.8)) <= 0.18, (pin, edge, side, out, end)
                ids = np.abs(plot[f"i({currents[0]})"])
                isub = np.abs(plot[f"i({currents[1]})"])
                on = ids >= 1e-9
                values = np.zeros_like(ids)
                values[on] = ids[on] / device.w * (isub[on] / ids[on]) ** params.m
                integral = float(np.sum(np.diff(plot["time"]) * (values[1:] + values[:-1]) / 2))
                state = np.prod([p[name] if value else 1 - p[name] for name, value in side.items()])
                count = 10e6 * 2 * p[pin] * (1 - p[pin]) * state * TEN_YEARS / 2
                found["age"] += count * integral / params.h
                if pin != device.gate:
                    found["coupling"] += count * integral / params.h
                if count * integral > 0:
                    span = np.abs(plot[channel[0]] - plot[channel[1]])
                    found["vds"] = max(found["vds"], float(span[values > 0].max()))
                found["lowest"][(pin, edge, tuple(bits))] = float(plot[probe(node, subckt.ports)].min())
    return found


def stage_entry(stage: Path, device) -> dict:
    entry, = [item for item in read_hci_json(hci_path(stage, TT))["cells"][XNOR2].values()
              if item["instances"] == [device.name]]
    return entry


@pytest.fixture(scope="module")
def over_the_cycle(kit, extracted, tt, tmp_path_factory):
    """Every edge of xnor2_1 from decks of its own over the whole 100 ns cycle, in 2 ps steps."""
    return coupling_by_nets(kit, extracted, tt, tmp_path_factory.mktemp("cycle"),
                            lambda ramp_end: 100e-9, "2p")


@pytest.mark.ngspice
def test_coupling_edge_by_its_nets(coupling_stage, over_the_cycle):
    # xnor2_1 X2 (gate B) above X5 (gate A) takes the largest age from coupling edges of the
    # default cells
    found = over_the_cycle

    # the lower gate falls while the device's own gate stays at 0
    below = found["lowest"][(found["lower"].gate, "fall", (0,))]
    assert below < 0.0, found["lowest"]
    entry = stage_entry(coupling_stage, found["device"])
    assert entry["age"] == pytest.approx(found["age"], rel=0.05)
    assert entry["coupling_share"] == pytest.approx(found["coupling"] / found["age"], rel=0.05)
    assert entry["vds_max_v"] == pytest.approx(found["vds"], rel=0.01)

    # the supply over the node below ground
    assert entry["vds_max_v"] > 1.8 - below - 0.01


@pytest.mark.ngspice
def test_coupling_age_within_the_clock_cycle(coupling_stage, over_the_cycle):
    # the same device over the whole 100 ns cycle of the mission clock: its current stays above
    # the 1 nA floor for about 20 ns after the lower gate falls
    found = over_the_cycle
    entry = stage_entry(coupling_stage, found["device"])
    assert entry["age"] == pytest.approx(found["age"], rel=0.05), (
        f"stage {entry['age']:.4g} against {found['age']:.4g} over the cycle, "
        f"{found['age'] / entry['age']:.3g} times")


@pytest.mark.ngspice
def test_model_bin_without_substrate_current_at_ss(extracted, tt, ss, tmp_path):
    # maj3_1 A rise with B = 1 and C = 0: its 0.42 um NMOS get Isub = 0 exactly at ss, not at tt
    subckt = read_extracted(extracted, MAJ3)
    nmos = [device for device in subckt.devices if device.kind == "nmos"]
    narrow = {device.name for device in nmos if device.w == 0.42}
    assert narrow and len(narrow) < len(nmos)
    edge = hci.Edge("A", "rise", (("B", 1), ("C", 0)))
    found = {}
    for process, vdd, header in (("tt", 1.8, tt), ("ss", 1.28, ss)):
        bench = hci.Bench(MAJ3, (extracted / f"{MAJ3}.spice").resolve(), subckt.ports,
                          ["A", "B", "C"], ["X"], nmos, process, vdd, 125.0, 0.1, 5.0,
                          header["thresholds"])
        found[process] = hci.run_edges(bench, [edge], M, tmp_path / process)[edge]
    assert {name for name, run in found["ss"].items() if not run.isub} == narrow
    assert all(run.isub for run in found["tt"].values())


# PARAMETER SET

SET = (flow.ROOT / "config" / "hci" / "default.toml").read_text()


@pytest.mark.parametrize("old, new, message", [
    ("value = 0.5\n", "value = -0.5\n", "n is -0.5, not above 0"),
    ('unit = "A s / um"\n', 'unit = "A s / um"\nscale = 1\n', "h: unknown key scale"),
    ('process = "tt"', 'process = "slow"', "process 'slow' is not one of"),
    ("activity = 0.5\n", "activity = 1.5\n", "more than one toggle per cycle"),
    ("shift_mv = 20.0\n", "", "calibration: shift_mv is None, not a number"),
    ("load_ff = 5.0\n", "load_ff = 5.0\nwire = 1\n", "calibration: unknown key wire"),
    ("[m]", "[m", "line"),
    ("value = 0.5\n", "value = 1.0\n", "set.toml: n is 1.0, not below 1"),
    ("value = 0.5\n", "value = 0.0\n", "set.toml: n is 0.0, not above 0"),
    ("value = 0.5\n", "", "set.toml: n.value is None, not a number"),
    ("slew_ns = 0.1\n", "slew_ns = 60.0\n", "set.toml: calibration.slew_ns 60 ns ramps fully in "
     "100 ns, which does not fit in the 100 ns cycle of calibration.clock_mhz = 10"),
    ("clock_mhz = 10.0\n", "clock_mhz = 1e6\n", "cycle of calibration.clock_mhz = 1e+06"),
    ("temp_c = 125.0\n", "temp_c = -300.0\n", "set.toml: calibration.temp_c is -300 C, outside "
     "the -40 to 125 C in which the kit's models are characterised"),
    ("temp_c = 125.0\n", "temp_c = 2000.0\n", "calibration.temp_c is 2000 C, outside"),
    ("temp_c = 125.0\n", "temp_c = -40.1\n", "calibration.temp_c is -40.1 C, outside"),
    ("temp_c = 125.0\n", "temp_c = 125.1\n", "calibration.temp_c is 125.1 C, outside"),
    ("temp_c = 125.0\n", 'temp_c = "cold"\n', "calibration: temp_c is 'cold', not a number"),
    ("shift_mv = 20.0\n", "shift_mv = 5000.0\n", "set.toml: calibration.shift_mv is 5000 mV, not "
     "below the 1.8 V calibration supply (calibration.vdd)"),
    ("shift_mv = 20.0\n", "shift_mv = 1800.0\n", "calibration.shift_mv is 1800 mV, not below"),
    ("vdd = 1.80\n", "vdd = 5.0\n", "set.toml: calibration.vdd is 5 V, above 1.95 V, the highest "
     "supply of the kit's corners of sky130_fd_sc_hd (ff_100C_1v95); the library ships no corner "
     "beyond it"),
    ("vdd = 1.80\n", "vdd = 1.951\n", "calibration.vdd is 1.951 V, above 1.95 V"),
    ("vdd = 1.80\n", "vdd = 0.0\n", "calibration: vdd is 0.0, not above 0"),
    ("vdd = 1.80\n", "vdd = -1.8\n", "calibration: vdd is -1.8, not above 0"),
])
def test_set_refused_by_parameter(old, new, message):
    assert old in SET
    with pytest.raises(hci.HciError) as error:
        hci.parse_set(SET.replace(old, new, 1), "set.toml")
    assert message in str(error.value) and "set.toml" in str(error.value)


def test_committed_set():
    params = hci.load_set("default")
    assert params.m == pytest.approx(3.7 / 1.3, rel=1e-8) and params.n == 0.5
    assert (params.calibration.cell, params.calibration.device) == (INV, "X0")
    assert params.calibration.shift_mv == 20.0 and params.calibration.clock_mhz == 10.0
    with pytest.raises(hci.HciError, match="not found"):
        hci.load_set("nokit_set")


@pytest.mark.parametrize("old, new", [
    ("value = 0.5\n", "value = 0.999\n"),
    ("slew_ns = 0.1\n", "slew_ns = 59.99\n"),
    ("temp_c = 125.0\n", "temp_c = -40.0\n"),
    ("temp_c = 125.0\n", "temp_c = 125\n"),
    ("shift_mv = 20.0\n", "shift_mv = 1799.9\n"),
    ("vdd = 1.80\n", "vdd = 1.95\n"),
])
def test_set_just_inside_its_bounds(old, new):
    assert old in SET
    params = hci.parse_set(SET.replace(old, new, 1), "set.toml")
    assert params.calibration.period_s == pytest.approx(100e-9, rel=1e-12)


# CALIBRATION CELL AGAINST THE KIT

def set_with(old: str, new: str) -> hci.HciSet:
    assert old in SET
    return hci.parse_set(SET.replace(old, new, 1), "set.toml")


def test_calibration_cell_of_the_kit(kit):
    hci.check_calibration_cell(hci.load_set("default"), kit)


@pytest.mark.parametrize("old, new, message", [
    ('device = "X0"', 'device = "X9"', "set.toml: calibration.device X9 is not a device of "
     "sky130_fd_sc_hd__inv_1, whose NMOS are X0"),
    ('device = "X0"', 'device = "X1"', "set.toml: calibration.device X1 is a PMOS of "
     "sky130_fd_sc_hd__inv_1, not an NMOS; its NMOS are X0"),
    ('cell = "sky130_fd_sc_hd__inv_1"', 'cell = "sky130_fd_sc_hd__nokit_1"',
     "set.toml: calibration.cell sky130_fd_sc_hd__nokit_1 is not a cell of the kit"),
])
def test_calibration_cell_refused(kit, tmp_path, old, new, message):
    params = set_with(old, new)
    with pytest.raises(hci.HciError) as error:
        hci.check_calibration_cell(params, kit)
    assert message in str(error.value)
    # the bench refuses it before it reads any extracted netlist
    with pytest.raises(hci.HciError) as error:
        hci.calibration_bench(params, kit, tmp_path, {})
    assert message in str(error.value)


# FLIP-FLOPS

DFXTP = "sky130_fd_sc_hd__dfxtp_1"


def own_clock_integral(extracted: Path, device: str, width: float, d: int, iq: int,
                       folder: Path) -> float:
    """The pull-down's integral over the clock's rising edge from D = d, IQ = iq, from a deck
    of the test's own, summed here by the trapezoid rule of Eq. (3.10) without H."""
    from string import Template

    from egad.spice.ngspice import model_lines
    from egad.spice.rawfile import read_raw

    folder.mkdir(parents=True, exist_ok=True)
    edge_ns, full_ns = 8.0, 0.1 / 0.6
    deck = Template((CASES / "hci_dfxtp_clock.sp").read_text()).substitute(
        models=model_lines("tt"), netlist=str(extracted / f"{DFXTP}.spice"), device=device.lower(),
        edge_ns=f"{edge_ns:g}", ramp_end_ns=f"{edge_ns + full_ns:.6g}", iq_v=f"{1.8 * iq:g}",
        d_v=f"{1.8 * d:g}", end_ns="16", raw="clock.raw")
    (folder / "clock.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "clock.sp"], cwd=folder, check=True, capture_output=True,
                   env={**os.environ, "OMP_NUM_THREADS": "1"})
    plot = read_raw(folder / "clock.raw")[0]
    time = np.asarray(plot["time"])
    ids = np.abs(np.asarray(plot[f"i(@m.xdut.{device.lower()}.msky130_fd_pr__nfet_01v8[id])"]))
    isub = np.abs(np.asarray(plot[f"i(@m.xdut.{device.lower()}.msky130_fd_pr__nfet_01v8[isub])"]))
    assert abs(float(plot["v(q)"][int(np.searchsorted(time, edge_ns * 1e-9)) - 1]) - 1.8 * iq) < 0.1
    # Eq. (3.10) without H, 0 below 1 nA; from the edge on, and back at 0 by the end
    values = np.where(ids >= 1e-9, ids / width * (isub / np.maximum(ids, 1e-30)) ** M, 0.0)
    assert values[-1] == 0.0
    keep = time >= (edge_ns - 0.05) * 1e-9
    return float(np.sum(0.5 * (values[keep][1:] + values[keep][:-1]) * np.diff(time[keep])))


def test_dfxtp_1_clock_rise_age_by_hand(kit, tt, extracted_sequential, tmp_path):
    from egad.ageing.states import cell_states

    # the output pull-down, found by its channel's nets
    text = (extracted_sequential / f"{DFXTP}.spice").read_text().splitlines()
    found = [line.split() for line in text if line.startswith("X") and "nfet" in line
             and {line.split()[1], line.split()[3]} == {"Q", "VGND"}]
    assert len(found) == 1
    device = found[0][0]
    width = float(next(word for word in found[0] if word.startswith("w="))[2:])

    # egad's four clock rises at tt stress, 1.8 V and 125 C
    table = cell_states(kit.cell(DFXTP))
    sequence = hci.state_edges(table)
    rises = [edge for edge in sequence if edge.pin == "CLK" and edge.edge == "rise"]
    extracted = read_extracted(extracted_sequential, DFXTP)
    graph = analyse(kit.cell(DFXTP))
    bench = hci.Bench(DFXTP, (extracted_sequential / f"{DFXTP}.spice").resolve(), extracted.ports,
                      list(graph.inputs), list(graph.outputs),
                      [d for d in extracted.devices if d.kind == "nmos"], "tt", 1.8, 125.0, 0.1,
                      5.0, tt["thresholds"], sequence)
    runs = hci.run_edges(bench, rises, M, tmp_path / "egad")
    profile = Profile("case", {DFXTP: {"D": 0.2}})
    h, clock_hz, lifetime = 7.047869e-7, 10e6, TEN_YEARS
    egad_age = sum(hci.state_edge_count(edge, table, profile, 0.5, clock_hz, lifetime)
                   * runs[edge][device].integral / h for edge in rises)

    # hand figure: each rise once a cycle, weighted by p(D) = 0.2 and pi = P(IQ = 1) = p(D)
    hand_age = 0.0
    for d in (0, 1):
        for iq in (0, 1):
            share = (0.2 if d else 0.8) * (0.2 if iq else 0.8)
            integral = own_clock_integral(extracted_sequential, device, width, d, iq,
                                          tmp_path / f"own{d}{iq}")
            hand_age += clock_hz * lifetime * share * integral / h
    assert hand_age > 0
    assert egad_age == pytest.approx(hand_age, rel=0.01)


# SEQUENTIAL BENCH HELPERS

def seq_bench(nmos=()) -> hci.Bench:
    return hci.Bench(DFXTP, Path("dfxtp.spice"), ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"],
                     ["CLK", "D"], ["Q"], list(nmos), "tt", 1.8, 125.0, 0.1, 5.0, {},
                     corner="tt_025C_1v80", nets=("CLK", "D", "Q", "VGND", "a_1059_315"))


def test_output_fault_at_a_time():
    bench = seq_bench()
    plot = {"time": np.array([0.0, 1e-9, 2e-9]), "v(q)": np.array([0.0, 0.181, 1.8])}
    assert hci.output_fault(plot, bench, (("Q", 0),), 0.5e-9) is None
    assert hci.output_fault(plot, bench, (("Q", 0),), 1.5e-9) == "Q at 0.181 V, not 0"
    assert hci.output_fault(plot, bench, (("Q", 1),), 2e-9) is None
    with pytest.raises(KeyError):
        hci.output_fault({"time": plot["time"]}, bench, (("Q", 0),), 0.0)


def test_settled_wants_the_state_s_rail():
    bench = seq_bench()
    plot = {"time": np.array([0.0, 1e-9]), "v(q)": np.array([0.0, 1.75])}
    assert hci.settled(plot, bench)
    assert hci.settled(plot, bench, (("Q", 1),))
    assert not hci.settled(plot, bench, (("Q", 0),))


class Recorder:
    """simulate stood in for: records each command group and returns an empty plot."""

    def __init__(self):
        self.calls = []

    def __call__(self, commands, edge, what, fresh=True):
        self.calls.append((list(commands), fresh))
        return {"time": np.array([0.0])}


def test_resumed_doubles_by_count_and_runs_the_write_once():
    simulate = Recorder()
    edge = hci.Edge("CLK", "rise", (("D", 1),), 0)
    windows = [window for window, _ in hci.resumed(simulate, ["alter x"], 1e-11, 5e-9, 1e-9,
                                                   edge, "currents")]
    assert windows == pytest.approx([1e-9 * 2 ** k for k in range(hci.DOUBLINGS + 1)])
    first, fresh = simulate.calls[0]
    assert fresh and first[0] == "alter x" and first[1] == "stop when time > 6.000000e-09"
    assert first[2] == f"tran 1.0000e-11 {5e-9 + 1e-9 * 2 ** hci.DOUBLINGS:.6e} 0 1.0000e-11"
    assert all(not fresh and commands[-1] == "resume" for commands, fresh in simulate.calls[1:])
    assert simulate.calls[1][0][1] == "stop when time > 7.000000e-09"
    # the last resume runs to the end with no stop
    assert simulate.calls[-1][0] == ["delete all", "resume"]


PULL_DOWN = "@m.xdut.x0.msky130_fd_pr__nfet_01v8"


def pull_down_bench() -> hci.Bench:
    """A bench with dfxtp_1's output pull-down alone, for plots made up in the test."""
    from egad.kit.netlist import Device

    return seq_bench([Device("X0", "sky130_fd_pr__nfet_01v8", ("Q", "a_1059_315", "VGND", "VNB"),
                             {"w": "0.65", "l": "0.15"}, 1)])


def pull_down_plot(time, ids, gate, q) -> dict:
    """The vectors run_edges reads, with Isub a thousandth of Ids."""
    return {"time": time, f"i({PULL_DOWN}[id])": ids, f"i({PULL_DOWN}[isub])": ids * 1e-3,
            f"v({PULL_DOWN}[vds])": time * 0, "v(xdut.a_1059_315)": gate, "v(q)": q,
            "v(clk)": time * 0, "v(d)": time * 0}


def held_state(steps: tuple = ()):
    from egad.ageing.states import StaticState

    vector = (("CLK", 0), ("D", 1 if steps else 0))
    strong = tuple(("CLK", "D", "Q", "a_1059_315#") for _ in range(len(steps) + 1))
    return StaticState(vector, 0, (("CLK", 0), ("D", 0)), steps, (("Q", 0),), strong)


def stop_of(commands) -> float:
    return float(next(command for command in commands
                      if command.startswith("stop when")).split()[-1])


def test_hold_that_keeps_moving_fails_by_name():
    bench, state = pull_down_bench(), held_state()

    def simulate(commands, edge, what, fresh=True):
        # Q creeps up by 2 mV a nanosecond, so it never holds still
        time = np.arange(0.0, stop_of(commands) + 15e-12, hci.HOLD_STEP_S / 10)
        return pull_down_plot(time, time * 0 + 1e-4, time * 0 + 1.8, 2e6 * time)

    edge = hci.Edge("CLK", "rise", (("D", 0),), 0)
    with pytest.raises(hci.HciError, match=r"dfxtp_1 at tt_025C_1v80: CLK=0 D=0 IQ=0 is not "
                                           r"written: after the start .* v\(q\) still moves by"):
        hci.hold_values(simulate, bench, M, state, edge)

    # held flat: written at the end of one 2 ns hold, with the integrand at its end
    def still(commands, edge, what, fresh=True):
        time = np.arange(0.0, stop_of(commands) + 15e-12, hci.HOLD_STEP_S / 10)
        return pull_down_plot(time, time * 0 + 1e-4, time * 0 + 1.8, time * 0)

    values, schedule = hci.hold_values(still, bench, M, state, edge)
    assert schedule.written_s == pytest.approx(2e-9)
    assert values["X0"] == pytest.approx(1e-4 / 0.65 * 1e-3 ** M)


def test_hold_waits_for_a_leakage_integrand_to_settle():
    bench, state = pull_down_bench(), held_state()

    def simulate(commands, edge, what, fresh=True):
        # Q still from the start, the current decaying below the 1 nA floor at 4.39 ns
        time = np.arange(0.0, stop_of(commands) + 15e-12, hci.HOLD_STEP_S / 10)
        return pull_down_plot(time, 3e-9 * np.exp(-time / 4e-9), time * 0 + 1.8, time * 0)

    values, schedule = hci.hold_values(simulate, bench, M, state,
                                       hci.Edge("CLK", "rise", (("D", 0),), 0))
    # last halves [1, 2], [2, 4] and [4, 8] ns see it move, [8, 16] ns does not
    assert schedule.holds == (16e-9,)
    assert values["X0"] == 0.0


def test_hold_of_a_state_the_sequence_does_not_write():
    bench, state = pull_down_bench(), held_state()

    def simulate(commands, edge, what, fresh=True):
        # Q held at the supply, as edfxtp_1's at ss after a 1 ns write
        time = np.arange(0.0, stop_of(commands) + 15e-12, hci.HOLD_STEP_S / 10)
        return pull_down_plot(time, time * 0 + 1e-4, time * 0 + 1.8, time * 0 + 1.28)

    with pytest.raises(hci.HciError, match=r"dfxtp_1 at tt_025C_1v80: the sequence CLK=0 D=0 "
                                           r"does not write CLK=0 D=0 IQ=0: it settles with Q at "
                                           r"1.28 V, not 0"):
        hci.hold_values(simulate, bench, M, state, hci.Edge("CLK", "rise", (("D", 0),), 0))


def written_schedule(state, written_s: float):
    from egad.ageing.writes import Schedule

    return Schedule(state, 0.1e-9, (1e-9, 2e-9, 3e-9)[:len(state.steps)], (1e-9,) * (
        len(state.steps) + 1), written_s)


def test_written_fault_names_what_is_not_written():
    bench = pull_down_bench()
    state = held_state((("CLK", 1), ("CLK", 0), ("D", 1)))
    time = np.array([0.0, 3e-9, 3.4e-9, 3.7e-9, 4e-9, 5e-9])
    schedule = written_schedule(state, 4e-9)
    # 2 nA at the edge's start: not back at 0
    plot = pull_down_plot(time, np.array([0.0, 0.0, 0.0, 0.0, 2e-9, 1e-4]), time * 0 + 1.8,
                          np.array([0.0, 0.0, 0.0, 0.0, 0.0, 1.8]))
    edge = hci.Edge("CLK", "rise", (("D", 1),), 0)
    with pytest.raises(hci.HciError, match=r"dfxtp_1 at tt_025C_1v80 CLK rise \(D=1 IQ=0\): "
                                           r"the sequence .* has not written CLK=0 D=1 IQ=0 when "
                                           r"the edge starts at 4 ns: X0 at .* against 0"):
        hci.written_fault(plot, bench, M, edge, state, {"X0": 0.0}, schedule)
    # 0.9 nA is below the floor, so back; Q still at 0
    plot[f"i({PULL_DOWN}[id])"] = np.array([0.0, 0.0, 0.0, 0.0, 0.9e-9, 1e-4])
    hci.written_fault(plot, bench, M, edge, state, {"X0": 0.0}, schedule)
    plot["v(q)"] = np.array([0.0, 0.0, 0.0, 0.0, 0.181, 1.8])
    with pytest.raises(hci.HciError, match="Q at 0.181 V, not 0"):
        hci.written_fault(plot, bench, M, edge, state, {"X0": 0.0}, schedule)
    # a strong net still on its way over the last half of the hold, 1 ps before it got there
    plot["v(q)"] = np.array([0.0, 0.0, 0.0, 0.05, 0.0, 1.8])
    with pytest.raises(hci.HciError, match=r"v\(q\) moves by 50 mV"):
        hci.written_fault(plot, bench, M, edge, state, {"X0": 0.0}, schedule)


# SCAN ENABLES IN THE REPORT

def test_scan_enable_levels_in_the_report():
    from egad.kit.library import ScanEnable

    cell = "sky130_fd_sc_hd__sdfxtp_1"
    mission = parse_mission(HEAD.format(clock=10.0) + '[[profile]]\nname = "uniform"\n'
                            f'[[profile]]\nname = "scan"\n[profile.probability.{cell}]\n'
                            'SCE = 0.3\n', "mission.toml", [TT])
    entry = {**group_entry(2.0, 0.0, 1.9), "group": "X12", "instances": ["X12"],
             "profile": "scan"}
    tables = {TT: {cell: {"X12": entry}}}
    enable = ScanEnable("SCE", 0, 'nextstate_type "scan_enable" and test_cell signal_type '
                                  '"test_scan_enable"')
    corners = [flow.load_config().corner(TT)]
    text = hci.hci_report(tables, corners, mission, hci.load_set("default"), 20.0, 31.8, "",
                          enables={cell: enable})
    lines = text.splitlines()
    held = (f'| {cell} | SCE | uniform | 0, inactive | kit marks: nextstate_type "scan_enable" '
            'and test_cell signal_type "test_scan_enable" |')
    given = f"| {cell} | SCE | scan | 1 with p = 0.3 | profile scan |"
    assert lines[lines.index(held) + 1] == given
    assert "scan enable" not in hci.hci_report(tables, corners, mission, hci.load_set("default"),
                                               20.0, 31.8, "", enables={})
