from pathlib import Path

import numpy as np
import pytest

from egad.logic.arcs import find_arcs, when_string
from egad.timing.paths import (BOUND, CLASS_BOUND, MERGED, SAME_BOUND, WALK_BOUND, Design,
                               PathError, PathResult, StaPath, Stage, coverage_problems, map_design, merged,
                               run_same_path, run_sta, stage_states, walk_stages, within_bound)
from egad.timing.samepath import (LibraryTables, SamePathError, WalkStage, cell_span,
                                  library_with_copies, pruned_cell, read_tables, rebind,
                                  timing_spans, walk)

SAMPLE = Path(__file__).parent.parent / "libs" / "egad_fresh_tt_025C_1v80.lib"
XNOR2 = "sky130_fd_sc_hd__xnor2_1"


# PRUNED COPIES

def test_pruned_copy_keeps_one_group_as_written():
    text = SAMPLE.read_text()
    start, end = cell_span(text, XNOR2)
    groups = timing_spans(text[start:end])
    assert len(groups) == 4
    copy = pruned_cell(text, XNOR2, f"{XNOR2}__same1", "B", "Y", "A")
    assert copy.lstrip().startswith(f"cell ({XNOR2}__same1)")
    kept = next(g for g in groups if (g.related_pin, g.when) == ("B", "A"))
    assert text[start:end][kept.start:kept.end] in copy
    assert len(timing_spans(copy)) == 1
    # every other line of the cell stays, the pins and their capacitances too
    assert copy.count("capacitance") == text[start:end].count("capacitance")


def test_pruned_copy_refuses_what_is_not_there():
    text = SAMPLE.read_text()
    with pytest.raises(SamePathError, match="0 timing groups B to Y when !A&C"):
        pruned_cell(text, XNOR2, "copy", "B", "Y", "!A&C")
    with pytest.raises(SamePathError, match="0 timing groups C to Y"):
        pruned_cell(text, XNOR2, "copy", "C", "Y", "")
    with pytest.raises(SamePathError, match="no cell sky130_fd_sc_hd__nokit_1"):
        pruned_cell(text, "sky130_fd_sc_hd__nokit_1", "copy", "A", "Y", "")
    with pytest.raises(SamePathError, match="not closed"):
        pruned_cell(text[:text.index("pin (Y)", text.index(XNOR2))] + "pin (Y) {", XNOR2, "copy",
                    "A", "Y", "!B")


def test_copies_and_rebinding():
    text = "library (x) {\n  cell (a) {\n  }\n}\n"
    assert library_with_copies(text, ["  cell (b) {\n  }"]) == (
        "library (x) {\n  cell (a) {\n  }\n  cell (b) {\n  }\n}\n")
    verilog = "  cellx _1_ (\n  cellx _12_ (\n"
    assert rebind(verilog, {"_1_": ("cellx", "celly")}) == "  celly _1_ (\n  cellx _12_ (\n"
    with pytest.raises(SamePathError, match="_3_"):
        rebind(verilog, {"_3_": ("cellx", "celly")})


# TABLE WALK

def group(values_delay, values_slew, index_1=(0.1, 0.2, 0.4), index_2=(0.001, 0.002, 0.004)):
    axes = (np.array(index_1), np.array(index_2))
    tables = {}
    for edge in ("rise", "fall"):
        tables[f"cell_{edge}"] = (*axes, np.array(values_delay))
        tables[f"{edge}_transition"] = (*axes, np.array(values_slew))
    return tables


def test_two_stages_by_hand():
    # stage 1 at (0.1 ns, 2 fF of pin): a grid point; stage 2 at its slew and 2 fF of pin
    # plus 1 fF set
    #   stage 1: delay 0.30, slew 0.20
    #   stage 2: slew 0.20 is on the grid, load 3 fF halfway from 2 to 4 fF:
    #            delay (0.50 + 0.70) / 2 = 0.60, slew (0.30 + 0.40) / 2 = 0.35
    tables = LibraryTables(
        groups={("c1", "A", "Y", ""): group([[0.1, 0.3, 0.5]] * 3, [[0.1, 0.2, 0.3]] * 3),
                ("c2", "A", "Y", "B"): group([[0.0, 0.0, 0.0], [0.4, 0.5, 0.7], [0.0, 0.0, 0.0]],
                                             [[0.0, 0.0, 0.0], [0.2, 0.3, 0.4], [0.0, 0.0, 0.0]])},
        capacitance={("c2", "A"): {"rise": 0.002, "fall": 0.0015}})
    stages = [WalkStage("c1", "A", "Y", "", "rise", [("c2", "A")]),
              WalkStage("c2", "A", "Y", "B", "rise", [("c2", "A")], 0.001)]
    (d1, s1, l1), (d2, s2, l2) = walk(tables, stages, 0.1)
    assert (d1, s1, l1) == pytest.approx((0.3, 0.2, 0.002))
    assert (d2, s2, l2) == pytest.approx((0.6, 0.35, 0.003))
    # the fall edge takes the fall capacitance of the loads
    stages[0].out_edge = "fall"
    assert walk(tables, stages, 0.1)[0][2] == pytest.approx(0.0015)


def test_walk_off_the_grid_in_the_last_interval():
    # corners 1, 2, 3, 5 on the last cell; (0.3, 0.003) is its centre in both axes
    values = [[0.0, 0.0, 0.0], [0.0, 1.0, 2.0], [0.0, 3.0, 5.0]]
    tables = LibraryTables(groups={("c", "A", "Y", ""): group(values, values)},
                           capacitance={})
    (delay, slew, _), = walk(tables, [WalkStage("c", "A", "Y", "", "rise", [], 0.003)], 0.3)
    assert delay == pytest.approx((1 + 2 + 3 + 5) / 4)
    # past the last point both axes extend their last interval
    (delay, _, _), = walk(tables, [WalkStage("c", "A", "Y", "", "rise", [], 0.005)], 0.5)
    assert delay == pytest.approx(5 + 0.5 * (5 - 3) + 0.5 * (5 - 2) + 0.25 * (5 - 3 - 2 + 1))


def test_walk_refuses_a_missing_arc_or_pin():
    tables = LibraryTables(groups={("c", "A", "Y", ""): group([[1.0] * 3] * 3, [[1.0] * 3] * 3)},
                           capacitance={})
    with pytest.raises(SamePathError, match="no timing group B to Y of c"):
        walk(tables, [WalkStage("c", "B", "Y", "", "rise", [])], 0.1)
    with pytest.raises(SamePathError, match="no timing group A to Y when !B of d"):
        walk(tables, [WalkStage("d", "A", "Y", "!B", "rise", [])], 0.1)
    with pytest.raises(SamePathError, match="no capacitance of d pin A"):
        walk(tables, [WalkStage("c", "A", "Y", "", "rise", [("d", "A")])], 0.1)


def test_written_tables_read_back(tmp_path):
    tables = read_tables(SAMPLE)
    assert (XNOR2, "B", "Y", "A") in tables.groups and (XNOR2, "B", "Y", "!A") in tables.groups
    index_1, index_2, values = tables.groups[(XNOR2, "B", "Y", "A")]["cell_rise"]
    assert values.shape == (len(index_1), len(index_2))
    text = SAMPLE.read_text()
    start, end = cell_span(text, XNOR2)
    pin = text[start:end][text[start:end].index("pin (A)"):]
    rise = float(pin.split("rise_capacitance : ")[1].split(";")[0])
    assert tables.capacitance[(XNOR2, "A")]["rise"] == rise
    path = tmp_path / "x.lib"
    path.write_text(text[:start] + text[end:])
    assert (XNOR2, "B", "Y", "A") not in read_tables(path).groups
    path.write_text(text[:start])
    with pytest.raises(SamePathError, match="does not parse"):
        read_tables(path)


# BOUNDS

def result(graph, same, simulated, merged_slew=False, walked=None):
    # one stage, its input slew 2 times the path's own in the graph-based run when merged
    path = StaPath("a", "rise", "y", "rise", graph,
                   [Stage("_1_", "c", "A", "Y", "rise", graph, 0.2 if merged_slew else 0.1)])
    found = PathResult("lib", "tt", "fresh", "written", path, ["c"], [[{}]], [(simulated, [simulated])],
                       1)
    found.same = StaPath("a", "rise", "y", "rise", same, [Stage("_1_", "c", "A", "Y", "rise", same, 0.1)])
    found.walk = [(same if walked is None else walked, 0.1, 0.001)]
    return found


def test_class_bound_edges():
    assert (BOUND, CLASS_BOUND, SAME_BOUND, WALK_BOUND, MERGED) == (0.10, 0.20, 0.10, 0.005, 0.05)
    assert result(1.1999, 1.05, 1.0, True).passes
    assert not result(1.2001, 1.05, 1.0, True).passes
    assert not result(1.1001, 1.05, 1.0).passes
    assert result(1.0999, 1.05, 1.0).passes
    # the wider bound holds only while the same-path figure holds
    assert "same-path" in result(1.15, 1.1001, 1.0, True).misses()[0]
    assert within_bound(0.8001, 1.0, CLASS_BOUND) and not within_bound(0.7999, 1.0, CLASS_BOUND)


def chain(graph_slews, same_slews):
    stages = [Stage(f"_{k}_", "c", "A", "Y", "rise", 0.1, slew) for k, slew in enumerate(graph_slews)]
    found = PathResult("lib", "tt", "fresh", "written", StaPath("a", "rise", "y", "rise", 0.3, stages),
                       ["c"], [[{}] * len(stages)], [(0.3, [0.1] * len(stages))], 0)
    found.same = StaPath("a", "rise", "y", "rise", 0.3,
                         [Stage(f"_{k}_", "c", "A", "Y", "rise", 0.1, slew)
                          for k, slew in enumerate(same_slews)])
    return found


def test_merged_stage_just_under_and_over():
    assert not merged(0.2099, 0.2) and merged(0.2101, 0.2)
    assert chain([0.1, 0.2099], [0.1, 0.2]).merged_stages == []
    assert not chain([0.1, 0.2099], [0.1, 0.2]).in_class
    assert chain([0.1, 0.2101], [0.1, 0.2]).merged_stages == [1]
    # a graph-based slew below the path's own is not merged
    assert chain([0.1, 0.1], [0.1, 0.2]).merged_stages == []


def test_merged_stage_first_and_last():
    first = chain([0.3, 0.2, 0.2], [0.1, 0.2, 0.2])
    last = chain([0.1, 0.2, 0.5], [0.1, 0.2, 0.2])
    assert first.merged_stages == [0] and first.in_class and first.graph_bound == CLASS_BOUND
    assert last.merged_stages == [2] and last.in_class and last.graph_bound == CLASS_BOUND
    assert chain([0.1, 0.2, 0.2], [0.1, 0.2, 0.2]).graph_bound == BOUND


def test_merged_stage_needs_both_runs():
    missing = chain([0.1, 0.2], [0.1, 0.2])
    missing.same.stages.pop()
    with pytest.raises(PathError, match="no same-path run of every stage"):
        missing.merged_stages
    missing.same = None
    with pytest.raises(PathError, match="no same-path run"):
        missing.in_class
    with pytest.raises(PathError, match="not above 0"):
        merged(0.2, 0.0)


def test_coverage_of_the_path_design():
    single = chain([0.1, 0.3], [0.1, 0.2])
    single.non_unate = 1
    three = chain([0.1, 0.2, 0.2], [0.1, 0.2, 0.2])
    three.non_unate = 3
    assert coverage_problems("lib", [single, three]) == []
    assert coverage_problems("lib", [three, single]) == []
    assert "3 or more non-unate" in " ".join(coverage_problems("lib", [single]))
    # the single non-unate cell must feed a stage at a merged slew
    assert "single non-unate cell" in " ".join(coverage_problems("lib", [three]))
    two = chain([0.1, 0.3], [0.1, 0.2])
    two.non_unate = 2
    assert "single non-unate cell" in " ".join(coverage_problems("lib", [two, three]))
    assert len(coverage_problems("lib", [])) == 2


def test_walk_bound_and_share_by_hand():
    assert result(1.15, 1.0, 1.0, True, walked=1.00499).passes
    assert "table walk" in result(1.15, 1.0, 1.0, True, walked=1.00501).misses()[0]
    assert "table walk" in result(1.15, 1.0, 1.0, True, walked=0.99499).misses()[0]
    # graph 3.1311, same 2.8433, simulated 2.8182: (3.1311 - 2.8433) / 2.8182 = 10.21 %
    assert result(3.1311, 2.8433, 2.8182, True).merged_share == pytest.approx(0.1021, abs=1e-4)


# ONE PATH IN OPENSTA

def test_same_path_on_the_sample(tmp_path, kit):
    # the parity chain on the committed sample: the pruned copies give the walk's figure
    module = map_design(SAMPLE, tmp_path)
    paths = run_sta(SAMPLE, tmp_path)
    chain = next(p for p in paths if p.end == "p" and len(p.stages) == 3)
    arcs = {(XNOR2, arc.pin, arc.output): arc for arc in find_arcs(kit.cell(XNOR2))}
    whens = [when_string(states[0]) for states in stage_states(chain, arcs)]
    same = run_same_path(SAMPLE, tmp_path / "mapped.v", chain, whens, tmp_path / "same")
    assert [s.instance for s in same.stages] == [s.instance for s in chain.stages]
    walked = walk(read_tables(SAMPLE), walk_stages(Design(module), chain, whens), 0.1)
    total = sum(delay for delay, _, _ in walked)
    assert total == pytest.approx(same.arrival_ns, rel=WALK_BOUND)
    # the same-path slews that decide the class, against the walk's own slews
    assert [stage.in_slew_ns for stage in same.stages[1:]] == pytest.approx(
        [slew for _, slew, _ in walked[:-1]], rel=WALK_BOUND)
    assert same.stages[0].in_slew_ns == pytest.approx(0.1)
    assert same.arrival_ns <= chain.arrival_ns
    with pytest.raises(PathError, match="0 timing groups"):
        run_same_path(SAMPLE, tmp_path / "mapped.v", chain, ["!A&B"] * 3, tmp_path / "wrong")
