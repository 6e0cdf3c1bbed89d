import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from egad.logic.arcs import find_arcs
from egad.timing.paths import (BOUND, Design, PathError, StaPath, Stage, check_sta_log, map_design,
                               parse_report, run_sta, side_vectors, slowest, stage_states,
                               within_bound)

CASES = Path(__file__).parent / "cases" / "paths"
SAMPLE = Path(__file__).parent.parent / "libs" / "egad_fresh_tt_025C_1v80.lib"


# STA REPORT

def test_report_read():
    first, second = parse_report((CASES / "sta_report.txt").read_text())
    assert (first.start, first.start_edge, first.end, first.end_edge) == ("a", "rise", "y", "rise")
    assert first.arrival_ns == 0.15
    assert [(s.instance, s.in_pin, s.out_pin, s.out_edge) for s in first.stages] == [
        ("_1_", "A", "Y", "fall"), ("_2_", "B", "Y", "rise")]
    assert [s.delay_ns for s in first.stages] == pytest.approx([0.04, 0.11])
    assert [s.in_slew_ns for s in first.stages] == pytest.approx([0.1, 0.05])
    assert second.name == "b fall to y fall" and len(second.stages) == 1


@pytest.mark.parametrize("old, new, message", [
    ("0.110000    0.150000 ^ _2_/Y", "0.110000    0.15O000 ^ _2_/Y", "unreadable STA line"),
    ("   0.050000    0.000000    0.040000 v _2_/B", "               0.000000    0.040000 v _2_/B",
     "unreadable STA line"),
    ("                           0.150000   data arrival time\n", "", "unreadable STA line .*required"),
    ("0.150000   data arrival time", "0.160000   data arrival time", "differs from its last point"),
    ("^ _2_/Y (sky130_fd_sc_hd__xnor2_1)", "^ _3_/Y (sky130_fd_sc_hd__xnor2_1)", "not one cell"),
    ("^ y (out)\n                           0.150000", "^ q (out)\n                           0.150000",
     "does not run from input to output"),
])
def test_garbled_report(old, new, message):
    text = (CASES / "sta_report.txt").read_text()
    assert old in text
    with pytest.raises(PathError, match=message):
        parse_report(text.replace(old, new, 1))
    with pytest.raises(PathError, match="no path"):
        parse_report("")


def test_truncated_report():
    text = (CASES / "sta_report.txt").read_text()
    with pytest.raises(PathError, match="no arrival time"):
        parse_report(text[:text.index("0.150000   data arrival time")])


def test_sta_log_checks(tmp_path):
    sdf = tmp_path / "paths.sdf"
    with pytest.raises(PathError, match="no SDF"):
        check_sta_log("egad: sdf read back\n", 0, sdf)
    sdf.write_text("(DELAYFILE)\n")
    check_sta_log("egad: sdf read back\n", 0, sdf)
    with pytest.raises(PathError, match="Warning: paths.sdf line 3"):
        check_sta_log("Warning: paths.sdf line 3, instance _9_ not found.\negad: sdf read back\n", 0, sdf)
    with pytest.raises(PathError, match="did not read the SDF back"):
        check_sta_log("", 0, sdf)
    with pytest.raises(PathError, match="exited with 1"):
        check_sta_log("egad: sdf read back\n", 1, sdf)


# COMPARISON

def test_bound_edges():
    assert BOUND == 0.10
    assert within_bound(1.0999, 1.0) and within_bound(0.9001, 1.0)
    assert not within_bound(1.1001, 1.0) and not within_bound(0.8999, 1.0)
    assert not within_bound(0.5, 0.0)


def test_slowest_either_order():
    assert slowest([0.31, 0.29, 0.305]) == (0.31, 0)
    assert slowest([0.29, 0.305, 0.31]) == (0.31, 2)
    with pytest.raises(PathError):
        slowest([])


# SIDE STATES

def xnor_path(start_edge, end_edge):
    return StaPath("a", start_edge, "y", end_edge, 0.1,
                   [Stage("_2_", "sky130_fd_sc_hd__xnor2_1", "A", "Y", end_edge)])


def test_non_unate_states_follow_the_edges(kit):
    arcs = {("sky130_fd_sc_hd__xnor2_1", arc.pin, arc.output): arc
            for arc in find_arcs(kit.cell("sky130_fd_sc_hd__xnor2_1"))}
    # Y = A xnor B: A rising makes Y rise when B is 1 and fall when B is 0
    assert stage_states(xnor_path("rise", "rise"), arcs) == [[{"B": 1}]]
    assert stage_states(xnor_path("rise", "fall"), arcs) == [[{"B": 0}]]
    with pytest.raises(PathError, match="no arc"):
        stage_states(StaPath("a", "rise", "y", "rise", 0.1,
                             [Stage("_2_", "sky130_fd_sc_hd__xnor2_1", "C", "Y", "rise")]), arcs)


def test_side_vectors_cap():
    states = [[{"B": 0}, {"B": 1}]] * 5
    vectors = side_vectors(states, 16)
    assert len(vectors) == 16 and vectors[0] == [{"B": 0}] * 5 and vectors[1][-1] == {"B": 1}


# MAPPING AND STA ON THE COMMITTED SAMPLE

def test_sample_maps_and_times(tmp_path):
    module = map_design(SAMPLE, tmp_path)
    types = {cell["type"] for cell in module["cells"].values()}
    assert types <= {g for g in re.findall(r"cell \((\w+)\)", SAMPLE.read_text())}
    paths = run_sta(SAMPLE, tmp_path)
    outputs = {label for label, _ in Design(module).outputs}
    assert {(p.end, p.end_edge) for p in paths} == {(o, e) for o in outputs for e in ("rise", "fall")}
    assert (tmp_path / "paths.sdf").stat().st_size > 0


def test_library_without_floor_cells_fails(tmp_path):
    library = parse_liberty(SAMPLE.read_text())
    library.groups = [g for g in library.groups if not (g.group_name == "cell" and str(g.args[0]).strip('"')
                      in ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1"))]
    smaller = tmp_path / "smaller.lib"
    smaller.write_text(str(library))
    with pytest.raises(PathError, match="yosys"):
        map_design(smaller, tmp_path / "map")
