import re
import shutil
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from egad import flow
from egad.logic.arcs import find_arcs
from egad.timing.paths import (BOUND, DESIGN, SLOW_STUDY, TOP, Design, PathError, StaPath, Stage,
                               check_sta_log, find_loop, left_out, map_design, mapping_gaps,
                               max_transition, parse_report,
                               Study, run_paths, run_sta, side_vectors, slowest, stage_states,
                               study_folder, within_bound)
from egad.timing.samepath import read_tables

CASES = Path(__file__).parent / "cases" / "paths"
DESIGNS = Path(__file__).parent / "cases" / "design"
SAMPLE = Path(__file__).parent.parent / "libs" / "egad_fresh_tt_025C_1v80.lib"
TT = flow.Corner("tt_025C_1v80", "tt", 1.8, 25.0)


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


# the sample's inv_1 tables end at 1.5 ns and its buf_8 tables at 5 ns
@pytest.mark.parametrize("cells, top", [
    (["inv_1"], 1.5), (["buf_8"], 5.0), (["inv_1", "buf_8"], 1.5), (["buf_8", "inv_1"], 1.5)])
def test_max_transition_of_the_mapped_cells(cells, top):
    tables = read_tables(SAMPLE)
    assert max_transition(tables, [f"sky130_fd_sc_hd__{cell}" for cell in cells], SAMPLE) == top


def test_max_transition_refuses_a_cell_without_tables():
    tables = read_tables(SAMPLE)
    with pytest.raises(PathError, match="no delay table of sky130_fd_sc_hd__nand3_1"):
        max_transition(tables, ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand3_1"], SAMPLE)
    with pytest.raises(PathError, match="any mapped cell"):
        max_transition(tables, [], SAMPLE)


def test_slow_chain_holds_its_side_input(tmp_path):
    module = map_design(SAMPLE, tmp_path, SLOW_STUDY.design, SLOW_STUDY.top)
    cells = sorted({cell["type"] for cell in module["cells"].values()})
    transition = SLOW_STUDY.transition(read_tables(SAMPLE), cells, SAMPLE)
    assert transition == 1.5
    paths = run_sta(SAMPLE, tmp_path, SLOW_STUDY, transition)
    assert {(p.start, p.end, p.end_edge) for p in paths} == {
        ("a", end, edge) for end in ("y1", "y2", "y3") for edge in ("rise", "fall")}
    assert all(len(p.stages) == 3 for p in paths)
    assert "set_case_analysis 1 [get_ports {s}]" in (tmp_path / "constraints.tcl").read_text()
    # s has no edge, so it sets no slew on the nand2_1 output
    nand = [p for p in paths if p.end == "y2"]
    assert all(p.stages[2].in_slew_ns < 0.1 for p in nand)


def cut_library(folder: Path, cells: list) -> Path:
    """The committed sample with only the named cells."""
    library = parse_liberty(SAMPLE.read_text())
    library.groups = [g for g in library.groups if g.group_name != "cell"
                      or str(g.args[0]).strip('"') in [f"sky130_fd_sc_hd__{c}" for c in cells]]
    path = folder / f"{'_'.join(cells)}.lib"
    path.write_text(str(library))
    return path


def test_library_without_floor_cells_fails(tmp_path):
    smaller = cut_library(tmp_path, ["a21oi_1", "o2bb2a_2", "mux2i_1", "xnor2_1", "maj3_1", "buf_8"])
    with pytest.raises(PathError, match="lacks an inverter and a two-input AND, NAND, OR or NOR cell"):
        map_design(smaller, tmp_path / "map")


def test_mapping_gaps_of_a_list(tmp_path):
    assert mapping_gaps(SAMPLE) == []
    assert mapping_gaps(cut_library(tmp_path, ["inv_1", "nand2_1"])) == ["a buffer"]
    assert mapping_gaps(cut_library(tmp_path, ["nand2_1", "a21oi_1"])) == ["an inverter", "a buffer"]
    # an XNOR and a three-input gate cannot stand for an AND of two inputs
    assert mapping_gaps(cut_library(tmp_path, ["xnor2_1", "a21oi_1", "buf_8", "inv_1"])) == [
        "a two-input AND, NAND, OR or NOR cell"]
    with pytest.raises(PathError, match="no cell groups"):
        mapping_gaps(cut_library(tmp_path, []))
    # an inverter whose function cannot be read does not count
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(SAMPLE.read_text().replace('function : "(!A)";', 'function : "(!A";'))
    assert mapping_gaps(garbled) == ["an inverter"]
    garbled.write_text(SAMPLE.read_text().replace("cell (sky130_fd_sc_hd__inv_1) {", "cell (", 1))
    with pytest.raises(PathError, match="unreadable Liberty"):
        mapping_gaps(garbled)


@pytest.mark.parametrize("cells, lacks", [(["inv_1", "nand2_1"], "a buffer"),
                                          (["a21oi_1", "nand2_1"], "an inverter and a buffer")])
def test_list_without_buffer_or_inverter_is_named(tmp_path, cells, lacks):
    smaller = cut_library(tmp_path, cells)
    design = DESIGNS / "trim_select.v"
    with pytest.raises(PathError, match=rf"^{re.escape(str(design))} needs ABC to map \d+ gates onto "
                       rf"{re.escape(str(smaller))}, which lacks {lacks}$"):
        map_design(smaller, tmp_path / "map", design, "trim_select")
    # synth's own ABC pass ran, the one onto the list did not
    assert (tmp_path / "map" / "yosys.log").read_text().count("Executing ABC pass") == 1

    # cells placed by name need no ABC
    module = map_design(smaller, tmp_path / "placed", DESIGNS / "placed_nand.v", "placed_nand")
    assert [cell["type"] for cell in module["cells"].values()] == ["sky130_fd_sc_hd__nand2_1"]


# DESIGNS THE STUDY REFUSES

def test_escaped_names_refused_before_yosys(tmp_path):
    design = DESIGNS / "escaped.v"
    with pytest.raises(PathError, match=rf"^{re.escape(str(design))}: escaped identifiers "
                       r"\\a/b, \\g/1, \\i/1 "):
        map_design(SAMPLE, tmp_path, design, "escaped")
    assert not (tmp_path / "yosys.log").exists()
    with pytest.raises(PathError, match="nokit.v: no such design file"):
        map_design(SAMPLE, tmp_path, DESIGNS / "nokit.v", "nokit")
    with pytest.raises(PathError, match="design: unreadable design file"):
        map_design(SAMPLE, tmp_path, DESIGNS, "nokit")


def test_combinational_loop_refused(tmp_path):
    design = DESIGNS / "cross_coupled.v"
    with pytest.raises(PathError, match=rf"^{re.escape(str(design))}: combinational loop through "
                       "gate_q, gate_q_n on nets q, q_n$"):
        map_design(SAMPLE, tmp_path, design, "cross_coupled")


def gate(inputs, output):
    connections = {f"I{k}": [bit] for k, bit in enumerate(inputs)}
    directions = {pin: "input" for pin in connections}
    return {"type": "g", "connections": {**connections, "O": [output]},
            "port_directions": {**directions, "O": "output"}}


@pytest.mark.parametrize("cells, loop", [
    ({"u1": gate([2, 3], 4), "u2": gate([4, 2], 5)}, []),
    ({"u2": gate([4, 2], 5), "u1": gate([2, 3], 4)}, []),
    ({"u1": gate([2, 4], 4)}, [("u1", 4)]),
    ({"u1": gate([2, 5], 4), "u2": gate([4], 6), "u3": gate([6, 3], 5)},
     [("u1", 4), ("u2", 6), ("u3", 5)]),
    ({"u3": gate([6, 3], 5), "u2": gate([4], 6), "u1": gate([2, 5], 4), "u4": gate([4], 7)},
     [("u1", 4), ("u2", 6), ("u3", 5)]),
])
def test_loop_found_in_either_order(cells, loop):
    assert find_loop({"cells": cells}) == loop


def test_missing_top_and_empty_module_name_the_design(tmp_path):
    for design, top, message in [
            (DESIGNS / "no_module.v", "no_module", "holds no module no_module"),
            (DESIGNS / "trim_select.v", "absent", "holds no module absent"),
            (DESIGNS / "empty.v", "empty", "module empty has no output")]:
        with pytest.raises(PathError, match=rf"^{re.escape(str(design))}:? {message}$"):
            map_design(SAMPLE, tmp_path / top, design, top)


def test_study_folder():
    build = Path("/nokit/build")
    assert study_folder(build, DESIGN, TOP) == build / "paths"
    assert study_folder(build, DESIGNS / "trim_select.v", "trim_select") == build / "paths" / "trim_select"


# PORTS LEFT OUT OF THE STUDY

def test_reasons_of_ports_left_out():
    module = {"ports": {"a": {"direction": "input", "bits": [2]},
                        "b": {"direction": "input", "bits": [3]},
                        "d": {"direction": "input", "bits": [4]},
                        "e": {"direction": "input", "bits": [5]},
                        "y": {"direction": "output", "bits": [6]},
                        "n": {"direction": "output", "bits": [7]},
                        "u": {"direction": "output", "bits": [8]},
                        "w": {"direction": "output", "bits": [4]},
                        "k": {"direction": "output", "bits": ["0"]}},
              "cells": {"_0_": gate([2, 3], 6), "_1_": gate(["1"], 7)}}
    timed = StaPath("b", "rise", "y", "fall", 0.1, [Stage("_0_", "g", "I1", "O", "fall")])
    wire = StaPath("d", "rise", "w", "rise", 0.0)
    assert left_out(Design(module), [timed, wire]) == [
        ("n", "output", "no path from an input"), ("u", "output", "driven by no cell"),
        ("w", "output", "wired to input d with no cell"), ("k", "output", "constant 0"),
        ("a", "input", "on no worst path to an output"),
        ("d", "input", "wired to output w with no cell"), ("e", "input", "drives no cell")]

def study(build, extracted, kit, top):
    shutil.copytree(extracted, build / "extracted")
    manifest = {"written": [{"corner": TT.name, "variant": "fresh", "library": flow.stored(SAMPLE)}]}
    report = build / "reports" / f"paths_{top}.md"
    run = run_paths(manifest, [TT], kit, build, report, 2, Study(DESIGNS / f"{top}.v", top))
    rows = [line for line in report.read_text().splitlines()
            if line.startswith(f"| `{flow.shown(SAMPLE)}` | ") and line.count(" | ") == 3]
    return run, rows


@pytest.mark.ngspice
def test_output_wired_to_an_input_is_left_out(build, extracted, kit):
    run, rows = study(build, extracted, kit, "wire_out")
    assert {(result.path.end, len(result.path.stages)) for result in run.results} == {("y", 1)}
    assert f"| `{flow.shown(SAMPLE)}` | output | wired to input a with no cell | w |" in rows
    assert not run.problems


@pytest.mark.ngspice
def test_constant_outputs_and_idle_inputs_are_named(build, extracted, kit):
    run, rows = study(build, extracted, kit, "tied_outputs")
    assert {result.path.end for result in run.results} == {"y"}
    assert [row.split(" | ")[1:] for row in rows] == [
        ["output", "constant 1", "k, z |"], ["input", "on no worst path to an output", "a |"],
        ["input", "drives no cell", "c |"]]


def test_design_of_constants_only_fails(tmp_path, kit):
    design = DESIGNS / "constants.v"
    manifest = {"written": [{"corner": TT.name, "variant": "fresh", "library": flow.stored(SAMPLE)}]}
    with pytest.raises(PathError, match=rf"^{re.escape(str(design))}: no output of constants is "
                       "reached from an input through a cell \\(k constant 0\\)$"):
        run_paths(manifest, [TT], kit, tmp_path / "build", tmp_path / "paths.md", 1,
                  Study(design, "constants"))
