import dataclasses
import json
import shutil
import tomllib

import pytest

from egad import cli, flow
from egad.timing import candidates
from egad.timing import release
from egad.timing.candidates import CandidateError

A21OI = "sky130_fd_sc_hd__a21oi_1"
DFXTP = "sky130_fd_sc_hd__dfxtp_1"
SEQUENTIAL = [DFXTP, "sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__dlxtp_1"]
GOOD = flow.CONFIG.read_text()


def cells_file(tmp_path, text):
    path = tmp_path / "cells.toml"
    path.write_text(text)
    return path


# CELL LIST

def library_list(config, netlist):
    """The cell list as the stages after arcs see it."""
    return dataclasses.replace(config, cells=flow.split_cells(config.cells, netlist)[0])


def test_committed_list_reads(kit):
    config = flow.load_config()
    combinational, sequential = flow.split_cells(config.cells, kit)
    assert config.committed and sequential == SEQUENTIAL
    # the libraries hold the combinational cells of the list, in its order
    for name in ("egad", "egad_aged", "candidates", "candidates_aged"):
        data = tomllib.loads((flow.ROOT / "signoff" / f"{name}.toml").read_text())
        assert data["library"]["cells"] == combinational
    assert [corner.name for corner in config.corners] == ["tt_025C_1v80", "ss_n40C_1v28"]
    assert config.corner("ss_n40C_1v28").held_back
    assert config.grids == flow.GRIDS and config.mission == flow.MISSION


@pytest.mark.parametrize("cells", [[DFXTP, A21OI], [A21OI, DFXTP]])
def test_split_cells(kit, cells):
    assert flow.split_cells(cells, kit) == ([A21OI], [DFXTP])


@pytest.mark.parametrize("change, message", [
    (lambda t: t.replace("[corners.tt_025C_1v80]", "[corners.tt_025C_1v80"), "line 18"),
    (lambda t: t.replace("vdd = 1.80", 'vdd = "1.8V"'),
     "corner tt_025C_1v80: vdd is '1.8V', not a number"),
    (lambda t: t.replace("temp = 25.0\n", ""), "corner tt_025C_1v80: no 'temp'"),
    (lambda t: t.replace('    "sky130_fd_sc_hd__nand2_1",\n',
                         '    "sky130_fd_sc_hd__nand2_1",\n    "sky130_fd_sc_hd__inv_1",\n'),
     "sky130_fd_sc_hd__inv_1 listed twice"),
    (lambda t: t + '\n[corners.tt_050C_1v80]\nprocess = "tt"\nvdd = 1.80\ntemp = 50.0\n',
     "corner tt_050C_1v80: the kit ships no Liberty of that corner"),
    (lambda t: t + '\n[corners.nokit]\nprocess = "tt"\nvdd = 1.80\ntemp = 25.0\n',
     "corner nokit: the kit ships no Liberty"),
    (lambda t: t.replace("vdd = 1.28", "vdd = 1.20"),
     "corner ss_n40C_1v28: process ss, 1.2 V and -40 C differ from the name's ss, 1.28 V and -40 C"),
    (lambda t: t.replace('process = "ss"', 'process = "slow"'), "process 'slow' is not one of"),
    (lambda t: t.replace("temp = -40.0", "temp = -40.0\ncolour = 1"), "unknown key colour"),
    (lambda t: t.replace("cells = [", "cell = ["), "unknown key cell"),
    (lambda t: t + 'grids = 3\n', "unknown key"),
])
def test_faults_of_the_cell_list(tmp_path, capsys, change, message):
    path = cells_file(tmp_path, change(GOOD))
    with pytest.raises(flow.ConfigError) as error:
        flow.load_config(path)
    assert message in str(error.value) and "cells.toml" in str(error.value)
    assert cli.main(["--cells-file", str(path), "arcs"]) == 2
    err = capsys.readouterr().err
    assert err.count("\n") == 1 and message in err


def test_missing_cell_list(tmp_path, capsys):
    assert cli.main(["--cells-file", str(tmp_path / "none.toml"), "arcs"]) == 2
    assert "cell list" in capsys.readouterr().err


def test_own_list_paths(tmp_path):
    path = cells_file(tmp_path, '''cells = ["sky130_fd_sc_hd__a21oi_1"]
grids = "tests/cases/own/grids"
mission = "tests/cases/own/mission.toml"

[corners.tt_025C_1v80]
process = "tt"
vdd = 1.80
temp = 25.0
''')
    config = flow.load_config(path)
    assert not config.committed
    assert config.grids == flow.ROOT / "tests" / "cases" / "own" / "grids"
    assert config.mission == flow.ROOT / "tests" / "cases" / "own" / "mission.toml"
    assert flow.grid_file(config, "tt_025C_1v80").name == "tt_025C_1v80.toml"


# MESSAGES THAT NAME THE RIGHT COMMAND

def test_unknown_cell_refused_before_work(build, capsys):
    assert cli.main(["characterise", "--cells", "sky130_fd_sc_hd__nokit_1"]) == 2
    err = capsys.readouterr().err
    assert "sky130_fd_sc_hd__nokit_1: no such cell in the kit netlist" in err
    assert not (build / "candidates").exists()


def test_cell_named_twice_refused(build, capsys):
    assert cli.main(["arcs", "--cells", A21OI, A21OI]) == 2
    assert f"--cells names {A21OI} twice" in capsys.readouterr().err


def test_missing_netlists_name_the_command(build, capsys):
    # characterise asks for the grid first, because refine extracts what it needs
    nor2 = "sky130_fd_sc_hd__nor2_1"
    assert cli.main(["characterise", "--cells", nor2]) == 1
    assert (f"config/grids/tt_025C_1v80.toml: no grid for {nor2}; config/grids/ss_n40C_1v28.toml: "
            f"no grid for {nor2}; run EGAD_BUILD={build} egad refine --cells {nor2}"
            in capsys.readouterr().err)
    assert cli.main(["shift", "--cells", nor2]) == 1
    assert f"no extracted netlist for {nor2}; run EGAD_BUILD={build} egad extract --cells {nor2}" in \
        capsys.readouterr().err


def test_every_missing_grid_in_one_message(build, capsys, tmp_path):
    # three cells of a list of one's own lack grids at its one corner
    grids = tmp_path / "grids"
    grids.mkdir()
    (grids / "tt_025C_1v80.toml").write_text("")
    named = ["sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1"]
    path = cells_file(tmp_path, f"cells = {json.dumps(named)}\ngrids = \"{grids}\"\n\n"
                      "[corners.tt_025C_1v80]\nprocess = \"tt\"\nvdd = 1.80\ntemp = 25.0\n")
    assert cli.main(["--cells-file", str(path), "characterise"]) == 1
    err = capsys.readouterr().err
    assert err.count("\n") == 1
    assert f"tt_025C_1v80.toml: no grid for {', '.join(named)}" in err
    assert f"run EGAD_BUILD={build} egad --cells-file {path} refine --cells {' '.join(named)}" in err


KIT_CELL = {"grid": {"index_1": [0.01, 0.5], "index_2": [0.001, 0.01]}, "arc_grids": {}}


def test_grid_faults_of_two_corners(tmp_path):
    config = flow.load_config()
    config.grids = tmp_path / "grids"
    config.grids.mkdir()
    (config.grids / "tt_025C_1v80.toml").write_text(
        "[cella]\nindex_1 = [0.01, 0.1]\nindex_2 = [0.001, 0.01]\n")
    kit = {"cella": KIT_CELL, "cellb": KIT_CELL}
    with pytest.raises(flow.GridError) as error:
        flow.check_grids(config, ["cella", "cellb"], {"tt_025C_1v80": kit, "ss_n40C_1v28": kit})
    text = str(error.value)
    assert "tt_025C_1v80.toml: no grid for cellb" in text
    assert "ss_n40C_1v28.toml not found" in text
    assert "cella: index_1 lacks the kit values [0.5]" in text
    # the corners lack different cells, so each gets its own command
    assert "refine --corner tt_025C_1v80 --cells cellb cella" in text
    assert "refine --corner ss_n40C_1v28 --cells cella cellb" in text
    (config.grids / "tt_025C_1v80.toml").write_text(
        "[cella]\nindex_1 = [0.01, 0.5]\nindex_2 = [0.001, 0.01]\n"
        "[cellb]\nindex_1 = [0.01, 0.5]\nindex_2 = [0.001, 0.01]\n")
    flow.check_grids(config, ["cella", "cellb"], {"tt_025C_1v80": kit})


def test_missing_aged_netlist_names_shift(build, extracted, capsys):
    shutil.copytree(extracted, build / "extracted")
    assert cli.main(["characterise", "--cells", A21OI]) == 1
    assert (f"no aged netlist at tt_025C_1v80 for {A21OI}; run EGAD_BUILD={build} egad shift "
            f"--cells {A21OI}"
            in capsys.readouterr().err)


# DIGESTS OF THE INPUTS

def index_entry(tmp_path, library_text="library () {}\n"):
    library = tmp_path / "egad.lib"
    library.write_text(library_text)
    netlist = tmp_path / "cell.sp"
    netlist.write_text("* netlist\n")
    return library, netlist, {
        "library": flow.stored(library), "name": "egad_fresh_tt_025C_1v80", "cells": [A21OI],
        "corner": "tt_025C_1v80", "variant": "fresh",
        "inputs": candidates.digests([netlist, flow.MISSION])}


def test_inputs_recorded_relative_to_the_project(tmp_path):
    _, netlist, entry = index_entry(tmp_path)
    assert not entry["library"].startswith("/")
    assert all(not name.startswith("/") for name in entry["inputs"])
    assert "config/mission.toml" in entry["inputs"]
    assert flow.from_record(flow.stored(netlist)) == netlist.resolve()


def test_changed_input_refused_by_name(tmp_path):
    _, netlist, entry = index_entry(tmp_path)
    index = {"fresh/tt_025C_1v80": entry}
    assert candidates.list_entry(index, "fresh", "tt_025C_1v80", [A21OI], tmp_path) == entry
    netlist.write_text("* netlist, changed\n")
    with pytest.raises(CandidateError, match=f"{flow.stored(netlist)}; run egad characterise"):
        candidates.list_entry(index, "fresh", "tt_025C_1v80", [A21OI], tmp_path)
    netlist.unlink()
    with pytest.raises(CandidateError, match="gone or have changed"):
        candidates.list_entry(index, "fresh", "tt_025C_1v80", [A21OI], tmp_path)


def test_release_refuses_a_changed_mission(project_build, kit, tmp_path, capsys):
    build = project_build
    # lifetime changed after characterise: the recorded digest of the mission no longer fits
    _, _, entry = index_entry(tmp_path)
    entry["inputs"]["config/mission.toml"] = "0" * 64
    config = library_list(flow.load_config(), kit)
    index = {f"{variant}/{corner.name}": {**entry, "cells": config.cells, "variant": variant,
                                          "corner": corner.name}
             for variant in ("fresh", "aged") for corner in config.corners}
    (build / "candidates").mkdir()
    (build / "candidates" / "index.json").write_text(json.dumps(index))
    assert cli.main(["release"]) == 1
    err = capsys.readouterr().err
    # the aged netlists and HCI entries record the mission, so the hint starts at hci
    run = f"EGAD_BUILD={flow.shown(build)} egad"
    assert (f"gone or have changed since: config/mission.toml; run {run} hci, {run} shift, "
            f"{run} characterise and {run} release") in err


def manifest_with(tmp_path, entry):
    return {"cells": [A21OI], "written": [{**entry, "library": entry["library"]}], "held_back": []}


def test_derates_and_paths_refuse_a_changed_library(build, tmp_path, capsys):
    library, _, entry = index_entry(tmp_path)
    entry["inputs"][flow.stored(library)] = candidates.sha256(library)
    (build / "manifest.json").write_text(json.dumps(manifest_with(tmp_path, entry)))
    assert release.read_manifest(build)["cells"] == [A21OI]
    library.write_text("library () { }\n")
    for command in ("derates", "paths"):
        assert cli.main([command]) == 1
        err = capsys.readouterr().err
        assert f"{flow.stored(library)}; run EGAD_BUILD={build} egad characterise and " \
               f"EGAD_BUILD={build} egad release" in err


def test_derates_and_paths_hint_the_ageing_stages_after_a_mission_edit(build, tmp_path, capsys):
    # the aged netlists and HCI entries record the mission, so hci and shift must run first
    library, _, entry = index_entry(tmp_path)
    entry["inputs"]["config/mission.toml"] = "0" * 64
    (build / "manifest.json").write_text(json.dumps(manifest_with(tmp_path, entry)))
    run = f"EGAD_BUILD={build} egad"
    for command in ("derates", "paths"):
        assert cli.main([command]) == 1
        assert (f"since: config/mission.toml; run {run} hci, {run} shift, {run} characterise and "
                f"{run} release") in capsys.readouterr().err


def manifest_of(config, tmp_path) -> dict:
    """A manifest as egad release writes it for the cell list."""
    library, _, entry = index_entry(tmp_path)
    entry["inputs"][flow.stored(library)] = candidates.sha256(library)
    manifest = {"cells": list(config.cells), "config": flow.stored(config.path), "written": [],
                "held_back": []}
    for corner in config.corners:
        for variant in ("fresh", "aged"):
            manifest["held_back" if corner.held_back else "written"].append(
                {**entry, "variant": variant, "corner": corner.name, "cells": list(config.cells)})
    return manifest


XNOR2 = "sky130_fd_sc_hd__xnor2_1"
WITHOUT_XNOR2 = GOOD.replace(f'    "{XNOR2}",\n', "")


@pytest.mark.parametrize("text, message", [
    (WITHOUT_XNOR2, f"it holds {XNOR2}, which config/cells.toml does not list"),
    (GOOD.replace('"sky130_fd_sc_hd__inv_1",', '"sky130_fd_sc_hd__inv_1",\n    "sky130_fd_sc_hd__nor2_1",'),
     "config/cells.toml lists sky130_fd_sc_hd__nor2_1, which it does not hold"),
    (GOOD.replace('    "sky130_fd_sc_hd__inv_1",\n    "sky130_fd_sc_hd__nand2_1",',
                  '    "sky130_fd_sc_hd__nand2_1",\n    "sky130_fd_sc_hd__inv_1",'),
     "its cells stand in another order"),
    (GOOD.split("held_back")[0],
     "it does not release ss_n40C_1v28, which config/cells.toml releases; it holds back "
     "ss_n40C_1v28, which config/cells.toml does not hold back"),
    (GOOD.split("# Built and measured")[0],
     "it holds back ss_n40C_1v28, which config/cells.toml does not hold back"),
])
def test_manifest_against_the_cell_list(tmp_path, monkeypatch, kit, text, message):
    manifest = manifest_of(library_list(flow.load_config(), kit), tmp_path)
    release.check_manifest(manifest, library_list(flow.load_config(), kit), tmp_path)
    changed = tmp_path / "config" / "cells.toml"
    changed.parent.mkdir()
    changed.write_text(text)
    monkeypatch.setattr(flow, "ROOT", tmp_path)
    with pytest.raises(release.ReleaseError) as error:
        release.check_manifest(manifest, library_list(flow.load_config(changed), kit), tmp_path)
    assert message in str(error.value) and "manifest.json does not fit" in str(error.value)


def test_paths_and_derates_refuse_a_manifest_of_another_list(build, kit, tmp_path, monkeypatch,
                                                             capsys):
    # xnor2_1 taken off the committed list after the release
    manifest = manifest_of(library_list(flow.load_config(), kit), tmp_path)
    (build / "manifest.json").write_text(json.dumps(manifest))
    fewer = tmp_path / "cells.toml"
    fewer.write_text(WITHOUT_XNOR2)
    monkeypatch.setattr(flow, "CONFIG", fewer)
    for command in ("derates", "paths"):
        assert cli.main([command]) == 1
        err = capsys.readouterr().err
        assert f"it holds {XNOR2}, which" in err and err.count("\n") == 1


def test_truncated_index_and_manifest(project_build, capsys):
    build = project_build
    (build / "candidates").mkdir()
    (build / "candidates" / "index.json").write_text('{"fresh/tt_025C_1v80": {"libr')
    assert cli.main(["release"]) == 1
    err = capsys.readouterr().err
    assert "index.json does not read" in err and err.count("\n") == 1
    (build / "manifest.json").write_text('{"written": [')
    assert cli.main(["derates"]) == 1
    err = capsys.readouterr().err
    assert "manifest.json does not read" in err and err.count("\n") == 1
    (build / "manifest.json").write_text("[]")
    assert cli.main(["paths"]) == 1
    assert "lists no library" in capsys.readouterr().err


# CHARACTERISE CHECKS EVERY INPUT FIRST

def test_characterise_checks_every_corner_first(build, extracted, monkeypatch, capsys):
    shutil.copytree(extracted, build / "extracted")
    assert cli.main(["hci", "--cells", A21OI]) == 0
    assert cli.main(["shift", "--cells", A21OI]) == 0
    shutil.rmtree(build / "aged" / "ss_n40C_1v28")

    def refuse(*args, **kwargs):
        raise AssertionError("a table ran before every input was checked")

    monkeypatch.setattr(candidates, "run_jobs", refuse)
    assert cli.main(["characterise", "--cells", A21OI]) == 1
    assert "no aged netlist at ss_n40C_1v28" in capsys.readouterr().err
