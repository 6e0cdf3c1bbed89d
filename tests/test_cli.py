import io
import os
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from egad import cli, flow
from egad.spice.characterise import Progress, TableJob, TableResult, worker_count
from egad.spice.rawfile import RawFileError

from conftest import THREE_STATE

A21OI = "sky130_fd_sc_hd__a21oi_1"
INV = "sky130_fd_sc_hd__inv_1"
NAND2 = "sky130_fd_sc_hd__nand2_1"
OWN = flow.ROOT / "tests" / "cases" / "own" / "cells.toml"


@pytest.fixture
def no_work(monkeypatch):
    def refuse():
        raise AssertionError("the kit netlist was read before the options were checked")
    monkeypatch.setattr(flow, "load_netlist", refuse)


# The session's parse of the kit netlist, in place of a new parse per command.
@pytest.fixture
def parsed(monkeypatch, kit):
    monkeypatch.setattr(flow, "load_netlist", lambda: kit)


# REFUSED BEFORE ANY WORK

def test_empty_cells_refused(build, no_work, capsys):
    assert cli.main(["characterise", "--cells"]) == 2
    assert "--cells is given an empty list" in capsys.readouterr().err


@pytest.mark.parametrize("value", ["0", "-1", "abc", "1.5"])
def test_bad_jobs_refused(build, no_work, monkeypatch, capsys, value):
    monkeypatch.setenv("EGAD_JOBS", value)
    assert cli.main(["characterise"]) == 2
    assert f"EGAD_JOBS is '{value}'" in capsys.readouterr().err
    monkeypatch.delenv("EGAD_JOBS")
    assert cli.main(["libs", "--jobs", value]) == 2
    assert f"--jobs is '{value}'" in capsys.readouterr().err


def test_worker_count(monkeypatch):
    monkeypatch.delenv("EGAD_JOBS", raising=False)
    assert worker_count() == (os.cpu_count() or 1)
    monkeypatch.setenv("EGAD_JOBS", "1")
    assert worker_count() == 1
    assert worker_count("3") == 3


def test_ngspice_checked_first(build, no_work, monkeypatch, tmp_path, capsys):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    assert cli.main(["characterise"]) == 2
    assert "ngspice not found on PATH" in capsys.readouterr().err


def test_unknown_corner(build, no_work, capsys):
    assert cli.main(["characterise", "--corner", "nokit_corner"]) == 2
    assert "unknown corner nokit_corner" in capsys.readouterr().err


def test_options_a_command_does_not_use(build, no_work):
    for argv in (["function", "--corner", "nokit_corner"], ["arcs", "--jobs", "2"],
                 ["libs", "--cells", A21OI]):
        with pytest.raises(SystemExit) as end:
            cli.main(argv)
        assert end.value.code == 2


def test_second_run_refused(build, no_work, capsys):
    with cli.build_lock(build):
        assert cli.main(["arcs"]) == 2
    assert "is in use by another egad run (pid" in capsys.readouterr().err


def test_help_describes_every_command_and_option():
    text = cli.parser().format_help()
    for name, (_, about, options) in cli.COMMANDS.items():
        assert name in text
        sub = cli.parser()._subparsers._group_actions[0].choices[name].format_help()
        assert " ".join(about.split()[:3]) in " ".join(sub.split())
        for option in options:
            assert f"--{option.replace('_', '-')}" in sub


def test_build_outside_the_project_refused_before_any_stage(build, no_work, capsys):
    # egad libs of an own list would otherwise run every stage up to release first
    assert cli.main(["--cells-file", str(OWN), "libs"]) == 2
    err = capsys.readouterr().err
    assert f"the build folder {build} must lie inside {flow.ROOT}" in err
    assert not (build / "reports").exists()


DESIGNS = flow.ROOT / "tests" / "cases" / "design"
SAMPLE = flow.ROOT / "libs" / "egad_fresh_tt_025C_1v80.lib"


@pytest.mark.parametrize("argv, message", [
    (["paths", "--top", "trim_select"], "give --design FILE too"),
    (["paths", "--design", str(DESIGNS / "trim_select.v")], "needs --top NAME"),
    (["paths", "--design", str(DESIGNS / "nokit.v"), "--top", "trim_select"], "no such file"),
    (["paths", "--design", str(DESIGNS / "trim_select.v"), "--top", "1trim"],
     "--top 1trim is not a plain Verilog identifier"),
    (["paths", "--design", str(DESIGNS / "trim_select.v"), "--top", "a$b"],
     "--top a$b is not a plain Verilog identifier"),
    (["paths", "--design", str(DESIGNS), "--top", "trim_select"],
     "--design tests/cases/design is a directory, not a Verilog file"),
])
def test_design_options_refused(build, no_work, capsys, argv, message):
    assert cli.main(argv) == 2
    assert message in capsys.readouterr().err


# STALE REPORTS

KAPWR = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
MARK = "> **Stale:** "
EARLIER = " and this report was not rewritten. The figures below are those of an earlier run."


def one_corner_list(path: Path, cells: list) -> Path:
    path.write_text("cells = [" + ", ".join(f'"{cell}"' for cell in cells) + "]\n\n"
                    '[corners.tt_025C_1v80]\nprocess = "tt"\nvdd = 1.80\ntemp = 25.0\n')
    return path


def test_refused_arcs_mark_the_earlier_report(build, parsed, tmp_path, capsys):
    cells = one_corner_list(tmp_path / "cells.toml", [NAND2])
    argv = ["--cells-file", str(cells), "arcs"]
    assert cli.main(argv) == 0
    report = build / "reports" / "arcs.md"
    earlier = report.read_text()
    assert "| A | Y | negative_unate | {B=1} |" in earlier

    one_corner_list(cells, [KAPWR, NAND2])
    assert cli.main(argv) == 1
    text = report.read_text()
    mark, _, rest = text.partition("\n\n")
    assert mark.startswith(f"{MARK}egad arcs was refused: {KAPWR}: draws from a second supply, "
                           "pin KAPWR (backup_power)")
    assert mark.endswith(EARLIER) and rest == earlier
    # one mark however often refused, and none once a run passes
    assert cli.main(argv) == 1
    assert report.read_text() == text
    one_corner_list(cells, [NAND2])
    assert cli.main(argv) == 0
    assert report.read_text() == earlier


def test_refused_design_run_marks_its_report_and_clears_its_work(build, parsed, capsys):
    report = build / "reports" / "paths_trim_select.md"
    report.parent.mkdir()
    report.write_text("# Timed paths\n\n| tt_025C_1v80 | fresh | en rise to trim rise | yes |\n")
    work = build / "paths" / "trim_select" / "fresh_tt_025C_1v80"
    work.mkdir(parents=True)
    (work / "mapped.v").write_text("module trim_select; endmodule\n")
    argv = ["paths", "--design", str(DESIGNS / "trim_select.v"), "--top", "trim_select"]

    # a command line that does not parse touches nothing
    assert cli.main(argv + ["--jobs", "0"]) == 2
    assert report.read_text().startswith("# Timed paths") and work.is_dir()

    assert cli.main(argv) == 1
    assert "manifest.json not found" in capsys.readouterr().err
    mark = report.read_text().partition("\n\n")[0]
    assert mark.startswith(f"{MARK}egad paths was refused: build/") or \
        mark.startswith(f"{MARK}egad paths was refused: {build}")
    assert "manifest.json not found" in mark and mark.endswith(EARLIER)
    assert not (build / "paths" / "trim_select").exists()
    # refused for its design file, the mark takes the new refusal
    assert cli.main(["paths", "--design", str(DESIGNS), "--top", "trim_select"]) == 2
    mark = report.read_text().partition("\n\n")[0]
    assert mark.startswith(f"{MARK}egad paths was refused: --design tests/cases/design is a "
                           "directory")
    assert report.read_text().count(MARK) == 1


def test_every_report_of_libs_marked_when_it_stops_early(project_build, parsed, tmp_path, capsys):
    build = project_build
    cells = one_corner_list(tmp_path / "cells.toml", [KAPWR, NAND2])
    (build / "reports").mkdir()
    for name in ("function.md", "stress.md", "corners.md", "notes.md"):
        (build / "reports" / name).write_text(f"# {name}\n")
    assert cli.main(["--cells-file", str(cells), "libs"]) == 1
    for name in ("function.md", "stress.md", "corners.md"):
        text = (build / "reports" / name).read_text()
        assert text.startswith(f"{MARK}egad libs was refused: {KAPWR}: draws from a second "
                               "supply"), text
        assert text.endswith(f"\n\n# {name}\n")
    assert (build / "reports" / "notes.md").read_text() == "# notes.md\n"


def test_mark_states_an_interrupted_or_failed_run(tmp_path):
    report = tmp_path / "stress.md"
    report.write_text("# Stress map\n")
    cli.mark_stale([report, tmp_path / "none.md"], "egad stress started on this report and has "
                   "not ended.")
    assert report.read_text().startswith(f"{MARK}egad stress started on this report and has not "
                                         "ended. The figures below")
    assert not (tmp_path / "none.md").exists()
    cli.mark_unwritten([report], "egad stress was interrupted")
    assert report.read_text() == (f"{MARK}egad stress was interrupted,{EARLIER}\n\n# Stress map\n")
    # a report the run rewrote keeps no mark
    report.write_text("# Stress map, new\n")
    cli.mark_unwritten([report], "egad stress ended")
    assert report.read_text() == "# Stress map, new\n"


def test_mark_states_a_crash(build, parsed, monkeypatch):
    def broken(args, config, netlist):
        raise RuntimeError("planted")

    monkeypatch.setitem(cli.COMMANDS, "arcs", (broken, "", ("cells",)))
    report = build / "reports" / "arcs.md"
    report.parent.mkdir()
    report.write_text("# Timing arcs\n")
    with pytest.raises(RuntimeError):
        cli.main(["arcs", "--cells", NAND2])
    assert report.read_text() == (f"{MARK}egad arcs stopped on an unexpected error,{EARLIER}"
                                  "\n\n# Timing arcs\n")


# SECOND SUPPLIES

@pytest.mark.parametrize("argv", [
    ["stress"], ["extract"], ["hci"], ["shift"], ["idvg"], ["characterise"], ["refine"],
    ["release"], ["derates"], ["libs"],
    ["paths", "--design", str(DESIGNS / "trim_select.v"), "--top", "trim_select"],
])
def test_second_supply_refused_by_every_stage_after_arcs(project_build, parsed, tmp_path, capsys, argv):
    # KAPWR would be taken as an ordinary net, its PMOS as floating sources
    cells = one_corner_list(tmp_path / "cells.toml", [KAPWR, NAND2])
    assert cli.main(["--cells-file", str(cells), *argv]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert err == (f"egad {argv[0]}: {KAPWR}: draws from a second supply, pin KAPWR "
                   "(backup_power); cell refused in this release\n")
    assert sorted(path.name for path in project_build.iterdir()) == [".lock", "kit"]


# CLOCK GATES

DLCLKP = "sky130_fd_sc_hd__dlclkp_1"
SDLCLKP = "sky130_fd_sc_hd__sdlclkp_1"
GATE_KINDS = {DLCLKP: "latch_posedge", SDLCLKP: "latch_posedge_precontrol"}


def clock_gate_refusal(cell: str) -> str:
    return (f"{cell}: an integrated clock gate (clock_gating_integrated_cell "
            f"\"{GATE_KINDS[cell]}\" in the kit's Liberty), which this release does not "
            "support; cell refused")


@pytest.mark.parametrize("argv", [
    ["stress"], ["extract"], ["hci"], ["shift"], ["idvg"], ["characterise"], ["refine"],
    ["release"], ["derates"], ["libs"],
    ["paths", "--design", str(DESIGNS / "trim_select.v"), "--top", "trim_select"],
])
def test_clock_gate_refused_by_every_stage_after_arcs(project_build, parsed, tmp_path, capsys, argv):
    # nothing extracted, the HCI calibration cell neither
    for cell in GATE_KINDS:
        cells = one_corner_list(tmp_path / "cells.toml", [NAND2, cell])
        assert cli.main(["--cells-file", str(cells), *argv]) == 1
        out, err = capsys.readouterr()
        assert out == ""
        assert err == f"egad {argv[0]}: {clock_gate_refusal(cell)}\n"
        assert sorted(path.name for path in project_build.iterdir()) == [".lock", "kit"]


def test_clock_gates_refused_by_name_in_function_and_arcs(build, parsed, capsys):
    assert cli.main(["function", "--cells", NAND2, *GATE_KINDS]) == 1
    err = capsys.readouterr().err
    for cell in GATE_KINDS:
        assert f"egad function: {clock_gate_refusal(cell)}; not compared" in err
    assert "fits neither" not in err
    assert f"The stage reported `{clock_gate_refusal(DLCLKP)}`." in \
        (build / "reports" / "function.md").read_text()
    assert cli.main(["arcs", "--cells", SDLCLKP]) == 1
    assert capsys.readouterr().err == f"egad arcs: {clock_gate_refusal(SDLCLKP)}\n"


# REPORTS OF OTHER BUILD FOLDERS

def test_committed_reports_only_from_the_default_build(build, parsed, monkeypatch, capsys):
    # the project's own list run in another build folder keeps its report there
    assert cli.main(["arcs"]) == 0
    assert (build / "reports" / "arcs.md").is_file()
    assert not (cli.REPORTS / "arcs.md").exists()
    assert "report in" in capsys.readouterr().out
    monkeypatch.setattr(cli, "DEFAULT_BUILD", build)
    assert cli.main(["arcs"]) == 0
    assert (cli.REPORTS / "arcs.md").is_file()


def test_path_design_refused_on_an_own_list(build, parsed, capsys):
    assert cli.main(["--cells-file", str(OWN), "paths"]) == 2
    assert "give a design of yours with --design FILE --top NAME" in capsys.readouterr().err


@pytest.mark.ngspice
def test_paths_on_a_design_of_the_user(build, parsed, extracted, monkeypatch, tmp_path, capsys):
    from egad.timing import release

    shutil.copytree(extracted, build / "extracted")
    manifest = {"written": [{"corner": "tt_025C_1v80", "variant": "fresh",
                             "library": flow.stored(SAMPLE)}]}
    monkeypatch.setattr(release, "read_manifest", lambda folder, remedy=None: manifest)
    monkeypatch.setattr(release, "check_manifest", lambda *args: None)
    argv = ["paths", "--design", str(DESIGNS / "trim_select.v"), "--top", "trim_select", "--jobs", "2"]
    assert cli.main(argv) == 0
    assert "4 paths over 1 libraries, 4 within the bound" in capsys.readouterr().out
    text = (build / "reports" / "paths_trim_select.md").read_text()
    assert "`egad paths --design tests/cases/design/trim_select.v --top trim_select`" in text
    rows = [line for line in text.splitlines() if line.startswith("| tt_025C_1v80 | fresh | ")]
    assert {row.split(" | ")[2] for row in rows[:4]} == {
        "code[0] fall to trim rise", "code[0] fall to trim fall", "hold fall to ready rise",
        "hold rise to ready fall"}
    assert not (build / "paths" / "fresh_tt_025C_1v80").exists()

    # the same top with a register: the refusal marks the report and clears its work
    assert list((build / "paths" / "trim_select").rglob("sta.log"))
    registered = tmp_path / "trim_select.v"
    registered.write_text((DESIGNS / "trim_select.v").read_text().replace(
        "    assign ready = ~(en & hold);",
        "    reg held;\n    always @(posedge hold) held <= en;\n    assign ready = ~(en & held);"))
    assert cli.main(["paths", "--design", str(registered), "--top", "trim_select"]) == 1
    assert "holds cells outside" in capsys.readouterr().err
    mark, _, rest = (build / "reports" / "paths_trim_select.md").read_text().partition("\n\n")
    assert mark.startswith(f"{MARK}egad paths was refused: ") and "holds cells outside" in mark
    assert rest == text
    assert not list((build / "paths" / "trim_select").rglob("sta.log"))

    # a kit cell outside the list is refused by name
    argv = ["paths", "--design", str(DESIGNS / "outside_cell.v"), "--top", "outside_cell"]
    assert cli.main(argv) == 1
    assert "instantiates sky130_fd_sc_hd__nor2_1, not a cell of" in capsys.readouterr().err
    argv = ["paths", "--design", str(DESIGNS / "with_flop.v"), "--top", "with_flop"]
    assert cli.main(argv) == 1
    assert "holds cells outside" in capsys.readouterr().err


# HINTS AND MESSAGES


def test_hints_carry_the_build_and_the_cell_list(project_build, parsed, capsys):
    assert cli.main(["--cells-file", str(OWN), "shift"]) == 1
    err = capsys.readouterr().err
    assert (f"run EGAD_BUILD={flow.shown(project_build)} egad --cells-file "
            "tests/cases/own/cells.toml extract" in err)


@pytest.mark.ngspice
def test_hci_extracts_its_calibration_cell(project_build, parsed, extracted, tmp_path, capsys):
    # a list without inv_1, the calibration cell, under a mission with HCI
    build = project_build
    (build / "extracted").mkdir()
    shutil.copy(extracted / f"{NAND2}.spice", build / "extracted")
    cells = tmp_path / "cells.toml"
    cells.write_text(f'cells = ["{NAND2}"]\nmission = "tests/cases/mission_hci.toml"\n\n'
                     '[corners.tt_025C_1v80]\nprocess = "tt"\nvdd = 1.80\ntemp = 25.0\n')
    assert cli.main(["--cells-file", str(cells), "hci", "--jobs", "2"]) == 0, \
        capsys.readouterr().err
    out = capsys.readouterr().out
    assert (build / "extracted" / f"{INV}.spice").is_file()
    assert f"hci: extracted {INV} into {flow.shown(build / 'extracted')}" in out


def copying_extract(source: Path, calls: list):
    """signoff extract stood in for by copies of the session's extraction."""
    def run(cells, folder, log_folder, signoff="signoff"):
        from egad.kit.extract import read_extracted

        calls.append(list(cells))
        folder.mkdir(parents=True, exist_ok=True)
        for cell in cells:
            shutil.copy(source / f"{cell}.spice", folder)
        return {cell: read_extracted(folder, cell) for cell in cells}
    return run


def test_refine_extracts_what_it_needs(build, parsed, extracted, monkeypatch, tmp_path, capsys):
    from egad.kit import extract
    from egad.timing import refine

    calls, seen = [], []
    monkeypatch.setattr(extract, "run_extract", copying_extract(extracted, calls))

    def refined(netlist, config, cells, corner, build, paths, jobs):
        seen.append(sorted(Path(path).name for path in paths.values()))
        return {}, []
    monkeypatch.setattr(refine, "refine", refined)
    cells = tmp_path / "cells.toml"
    cells.write_text(f'cells = ["{INV}"]\ngrids = "{tmp_path}"\n\n'
                     '[corners.tt_025C_1v80]\nprocess = "tt"\nvdd = 1.80\ntemp = 25.0\n')
    assert cli.main(["--cells-file", str(cells), "refine"]) == 0, capsys.readouterr().err
    assert calls == [[INV]] and seen == [[f"{INV}.spice"]]
    assert "refine: extracted sky130_fd_sc_hd__inv_1" in capsys.readouterr().out


def test_extract_of_part_of_a_list_merges_its_report(build, parsed, extracted, monkeypatch, tmp_path,
                                                    capsys):
    from egad.kit import extract

    monkeypatch.setattr(extract, "run_extract", copying_extract(extracted, []))
    cells = tmp_path / "cells.toml"
    cells.write_text(f'cells = ["{A21OI}", "{INV}"]\n\n'
                     '[corners.tt_025C_1v80]\nprocess = "tt"\nvdd = 1.80\ntemp = 25.0\n')
    argv = ["--cells-file", str(cells), "extract"]
    assert cli.main(argv) == 0
    report = build / "reports" / "extract.md"
    whole = report.read_text()
    assert cli.main(argv + ["--cells", INV]) == 0
    assert report.read_text() == whole
    assert f"| {A21OI} | X1 |" in whole and f"| {INV} | X0 |" in whole
    # a cell outside the list joins the list's report
    assert cli.main(argv + ["--cells", NAND2]) == 0
    text = report.read_text()
    assert f"| {A21OI} | X1 |" in text and f"| {NAND2} |" in text
    # and stays through a later run on part of the list, as the HCI calibration cell must
    assert cli.main(argv + ["--cells", INV]) == 0
    assert report.read_text() == text
    # until its netlist leaves the build
    (build / "extracted" / f"{NAND2}.spice").unlink()
    assert cli.main(argv + ["--cells", INV]) == 0
    assert report.read_text() == whole


def test_refused_cells_give_their_reason_on_screen(build, parsed, capsys):
    kapwr = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
    assert cli.main(["function", "--cells", kapwr]) == 1
    err = capsys.readouterr().err
    assert f"egad function: {kapwr}: draws from a second supply, pin KAPWR" in err
    assert "not compared" in err
    # three_state agrees with the kit, but no later stage takes the cell yet
    assert cli.main(["function", "--cells", THREE_STATE[1]]) == 0
    assert cli.main(["arcs", "--cells", THREE_STATE[1]]) == 1
    err = capsys.readouterr().err
    assert f"egad arcs: {THREE_STATE[1]}: output not strong 0 or 1" in err


# FLIP-FLOPS AND LATCHES AFTER ARCS

DFXTP = "sky130_fd_sc_hd__dfxtp_1"


def test_stress_mismatch_names_the_state(build, parsed, monkeypatch, capsys):
    from egad.ageing import stress
    from egad.logic.switchlevel import Level

    def planted(netlist, *args, **options):
        maps = [stress.cell_map(netlist.cell(cell), "nmos") for cell in (NAND2, DFXTP)]
        state = stress.DeviceState(Level.S1, Level.S0, stress.STRESSED)
        ops = [stress.OpResult(NAND2, "tt_025C_1v80", 1.8, 2, "X1", state, 1.2, stress.MISMATCH,
                               "nmos"),
               stress.OpResult(DFXTP, "ss_n40C_1v28", 1.28, 3, "X27", state, 1.1, stress.MISMATCH,
                               "nmos")]
        return stress.StressRun(maps, {}, ops)

    monkeypatch.setattr(stress, "run_stress", planted)
    assert cli.main(["stress", "--cells", NAND2, DFXTP]) == 1
    assert capsys.readouterr().err == (
        f"egad stress: {NAND2} X1 at tt_025C_1v80, state A=1 B=0: stressed but Vgs = 1.2000 V\n"
        f"egad stress: {DFXTP} X27 at ss_n40C_1v28, state CLK=0 D=1 IQ=1: stressed but "
        "Vgs = 1.1000 V\n")


def test_characterise_names_a_flip_flop_and_goes_on(build, parsed, capsys):
    # a21oi_1 passes its grid check and is then refused for want of its own netlist alone
    assert cli.main(["characterise", "--cells", DFXTP, A21OI]) == 1
    out, err = capsys.readouterr()
    assert out == f"characterise: not yet characterised: {DFXTP} (flip-flops and latches)\n"
    assert err == (f"egad characterise: no extracted netlist for {A21OI}; run EGAD_BUILD={build} "
                   f"egad extract --cells {A21OI}\n")


def test_extract_takes_a_flip_flop(build, parsed, extracted, extracted_sequential, monkeypatch,
                                   tmp_path, capsys):
    from egad.kit import extract

    source = tmp_path / "source"
    source.mkdir()
    for folder, cell in ((extracted, A21OI), (extracted_sequential, DFXTP)):
        shutil.copy(folder / f"{cell}.spice", source)
    calls = []
    monkeypatch.setattr(extract, "run_extract", copying_extract(source, calls))
    assert cli.main(["extract", "--cells", A21OI, DFXTP]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0].startswith("extract: 2 cells") and calls == [[A21OI, DFXTP]]
    assert DFXTP in (build / "reports" / "extract.md").read_text()


@pytest.mark.parametrize("argv, line", [
    (["characterise"], "characterise: not yet characterised"),
    (["refine"], "refine: not yet refined"),
    (["release"], "release: not yet released"),
    (["derates"], "derates: not yet derated"),
    (["paths", "--design", str(DESIGNS / "trim_select.v"), "--top", "trim_select"],
     "paths: not yet timed"),
])
def test_a_list_of_flip_flops_only_builds_nothing(project_build, parsed, tmp_path, capsys, argv, line):
    cells = tmp_path / "cells.toml"
    cells.write_text(f'cells = ["{DFXTP}"]\n\n'
                     '[corners.tt_025C_1v80]\nprocess = "tt"\nvdd = 1.80\ntemp = 25.0\n')
    assert cli.main(["--cells-file", str(cells), *argv]) == 1
    out, err = capsys.readouterr()
    assert out == f"{line}: {DFXTP} (flip-flops and latches)\n"
    assert err == (f"egad {argv[0]}: every cell given holds state, so {argv[0]} has nothing to "
                   "build yet\n")
    assert not (project_build / "reports").exists()


# REPORTS AND STAGE ERRORS

def test_subset_reports_go_to_build(build, parsed, capsys):
    assert cli.main(["arcs", "--cells", A21OI]) == 0
    assert (build / "reports" / "arcs.md").is_file()
    assert not (cli.REPORTS / "arcs.md").exists()


def test_three_state_cells_compared_then_refused_by_arcs(build, parsed, capsys):
    # einvp_1 and ebufn_1 as the kit holds them: the function stage compares their function
    # and three_state with the kit's, and arcs refuses them by name while a21oi_1 goes on
    assert cli.main(["function", "--cells", *THREE_STATE, A21OI]) == 0
    text = (build / "reports" / "function.md").read_text()
    for cell in THREE_STATE:
        section = text.split(f"## {cell}")[1].split("## ")[0]
        assert "three_state" in section and "The cell was not compared" not in section
    assert "3 of 3 cells agree" in text
    assert cli.main(["arcs", "--cells", *THREE_STATE, A21OI]) == 1
    text = (build / "reports" / "arcs.md").read_text()
    for cell in THREE_STATE:
        assert f"`{cell}: output not strong 0 or 1: Z=Z" in text


def test_kit_coverage_command(build, parsed, monkeypatch, capsys):
    monkeypatch.setattr(cli, "DEFAULT_BUILD", build)
    assert cli.main(["function", "--kit"]) == 0
    out = capsys.readouterr().out
    assert "function --kit: 416 kit cells, 389 agree, 27 refused by name, 0 disagree" in out
    assert (cli.REPORTS / "kit_function.md").is_file()
    assert cli.main(["function", "--kit", "--cells", A21OI]) == 2
    assert "--kit runs every cell of the kit; leave --cells out" in capsys.readouterr().err


def test_kit_coverage_command_fails_on_a_planted_disagreement(build, parsed, monkeypatch, capsys):
    from egad.kit.library import scan_kit_models

    planted = scan_kit_models(Path(__file__).parent / "cases" / "kit_function_planted.lib")
    monkeypatch.setattr(cli, "kit_models", lambda config: planted)
    assert cli.main(["function", "--kit"]) == 1
    captured = capsys.readouterr()
    assert "3 kit cells, 2 agree, 0 refused by name, 1 disagree" in captured.out
    assert "egad function: sky130_fd_sc_hd__nand2_1 Y disagrees with the kit in 2 vectors" \
        in captured.err


def test_raw_error_is_one_line(build, parsed, monkeypatch, capsys):
    def broken(args, config, netlist):
        raise RawFileError("build/runs/w1/point.raw", "plot 1: time is not finite at point 0")

    monkeypatch.setitem(cli.COMMANDS, "arcs", (broken, "", ("cells",)))
    assert cli.main(["arcs"]) == 1
    err = capsys.readouterr().err
    assert err == "egad arcs: build/runs/w1/point.raw: plot 1: time is not finite at point 0\n"


# PROGRESS

def results(cells):
    jobs = [TableJob(cell, "tt", "tt", 1.8, 25.0, "fresh", "n.sp", [], "A", "Y", {}, "rise",
                     "rise", [0.01], [0.001], {}, label=f"A-Y/0/{k}")
            for cell in cells for k in ("rise", "fall")]
    return jobs, [TableResult(job, [[1.0]], [[1.0]], [[1.0]], seconds=1.0 + k)
                  for k, job in enumerate(jobs)]


def test_progress_off_terminal():
    jobs, done = results(["c1", "c2"])
    stream = io.StringIO()
    progress = Progress(jobs, "characterise tt fresh", stream)
    for result in done:
        progress.done(result)
    assert stream.getvalue().splitlines() == [
        "characterise tt fresh: c1 done, slowest table 2.0 s (A-Y/0/fall)",
        "characterise tt fresh: c2 done, slowest table 4.0 s (A-Y/0/fall)"]


def test_progress_on_terminal():
    class Terminal(io.StringIO):
        def isatty(self):
            return True

    jobs, done = results(["c1"])
    stream = Terminal()
    progress = Progress(jobs, "characterise tt fresh", stream)
    progress.done(done[1])
    assert "\rcharacterise tt fresh: 1/2 tables, slowest 2.0 s (c1 A-Y/0/fall)" in stream.getvalue()
    progress.done(done[0])
    assert stream.getvalue().endswith("c1 done, slowest table 2.0 s (A-Y/0/fall)\033[K\n")


# INTERRUPT

@pytest.mark.ngspice
def test_interrupt_is_short_and_clean(build, extracted):
    shutil.copytree(extracted, build / "extracted")
    env = {**os.environ, "EGAD_BUILD": str(build), "EGAD_JOBS": "2"}
    egad = Path(sys.executable).parent / "egad"
    for command in ("hci", "shift"):
        subprocess.run([str(egad), command, "--cells", A21OI], env=env, check=True,
                       capture_output=True)
    run = subprocess.Popen([str(egad), "characterise", "--cells", A21OI, "--corner", "tt_025C_1v80"],
                           env=env,
                           stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                           start_new_session=True,
                           preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL))
    # wait, by count of polls, until a point has been written
    for _ in range(3000):
        if any(build.glob("runs/w*/point.raw")) or run.poll() is not None:
            break
        time.sleep(0.01)
    assert run.poll() is None, run.communicate()
    os.killpg(run.pid, signal.SIGINT)
    out, err = run.communicate()
    assert run.returncode == 130
    assert "Traceback" not in err
    assert err.strip().splitlines()[-1] == "egad characterise: interrupted"
    assert not list(build.glob("runs/**/*.raw"))
