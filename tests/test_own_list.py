import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from egad import cli, flow

A21OI = "sky130_fd_sc_hd__a21oi_1"
INV = "sky130_fd_sc_hd__inv_1"
NOR2 = "sky130_fd_sc_hd__nor2_1"
TT = "tt_025C_1v80"
OWN = Path("tests") / "cases" / "own" / "cells.toml"


def seeded_build(folder: Path, kit_cache: Path) -> dict:
    """A build holding a21oi_1's products of an earlier run, as files that must survive."""
    (folder / "kit").mkdir(parents=True)
    shutil.copy(kit_cache / f"{TT}.json", folder / "kit" / f"{TT}.json")
    library = folder / "candidates" / "fresh" / TT / "egad.lib"
    library.parent.mkdir(parents=True)
    library.write_text("library (seed) {}\n")
    seeds = {
        library: library.read_text(),
        folder / "candidates" / "index.json": json.dumps({f"fresh/{TT}": {
            "library": flow.stored(library), "name": "egad_fresh_" + TT, "cells": [A21OI],
            "inputs": {}}}),
        folder / "shift" / f"{TT}.json": json.dumps({"cells": {A21OI: {"X1": {
            "kind": "pmos", "shifts": {"nbti": 0.04}, "shift_v": 0.04, "instances": ["X0"]}}}}),
        folder / "stress" / "alpha.json": json.dumps({"cells": {A21OI: {"X1": {"alpha": 0.5}}}}),
    }
    for path, text in seeds.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return seeds


@pytest.mark.ngspice
def test_other_cells_keep_the_lists_products(tmp_path, kit_cache, tt, extracted, monkeypatch,
                                             capsys):
    # a list of a21oi_1 alone; stress, shift and characterise on inv_1 add to the build
    config = tmp_path / "cells.toml"
    config.write_text(f'cells = ["{A21OI}"]\n\n[corners' + flow.CONFIG.read_text().split("[corners", 1)[1])
    build = tmp_path / "build"
    seeds = seeded_build(build, kit_cache)
    shutil.copytree(extracted, build / "extracted")
    monkeypatch.setattr(cli, "BUILD", build)
    argv = ["--cells-file", str(config)]
    for command in ("stress", "hci", "shift", "characterise"):
        assert cli.main(argv + [command, "--cells", INV]) == 0, capsys.readouterr().err

    library = build / "candidates" / "fresh" / TT / "egad.lib"
    assert library.read_text() == seeds[library]
    for name in (f"shift/{TT}.json", "shift/ss_n40C_1v28.json", "stress/alpha.json"):
        cells = json.loads((build / name).read_text())["cells"]
        assert INV in cells
    assert A21OI in json.loads((build / "shift" / f"{TT}.json").read_text())["cells"]
    assert A21OI in json.loads((build / "stress" / "alpha.json").read_text())["cells"]
    index = json.loads((build / "candidates" / "index.json").read_text())
    assert index[f"fresh/{TT}"]["library"] == flow.stored(library)
    own = index[f"aged/{TT}/inv_1"]
    assert (build / "candidates" / "aged" / TT / "cells" / "inv_1.lib").is_file()
    # every path of the index is relative to the project, so a moved checkout reads its own
    for entry in index.values():
        assert not Path(entry["library"]).is_absolute()
        assert not any(Path(name).is_absolute() for name in entry["inputs"])
    assert "config/mission.toml" in own["inputs"] and "config/nbti/default.toml" in own["inputs"]
    assert "config/hci/default.toml" in own["inputs"]


@pytest.mark.ngspice
def test_own_cell_list_to_signed_off_libraries(kit_cache, tt):
    # two cells at one corner, with their own grids and a mission of two profiles that differ
    # from the uniform one, through every stage of egad libs and both release configurations
    build = flow.ROOT / "build" / "tests" / f"own_{os.getpid()}"
    shutil.rmtree(build, ignore_errors=True)
    (build / "kit").mkdir(parents=True)
    shutil.copy(kit_cache / f"{TT}.json", build / "kit" / f"{TT}.json")
    env = {**os.environ, "EGAD_BUILD": str(build)}
    egad = Path(sys.executable).parent / "egad"
    run = subprocess.run([str(egad), "--cells-file", str(OWN), "libs"], cwd=flow.ROOT, env=env,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "the path study is not run" in run.stdout
    # the HCI calibration cell, outside the list, is extracted into the list's own build
    assert f"hci: extracted {INV} into {flow.stored(build / 'extracted')}" in run.stdout
    assert (build / "extracted" / f"{INV}.spice").is_file()

    alpha = json.loads((build / "stress" / "alpha.json").read_text())["cells"]
    assert set(alpha) == {A21OI, NOR2}
    # a21oi_1 X2 (gate B1) is stressed while B1 = 0 and A1 or A2 is 0: 0.8 * (1 - 0.5 * 0.5)
    # = 0.6 under sampling, 0.5 * (1 - 0.1 * 0.1) = 0.495 under sleep
    assert alpha[A21OI]["X2"]["per_profile"]["sleep"] == pytest.approx(0.495)
    assert alpha[A21OI]["X2"]["alpha"] == pytest.approx(0.6)
    assert alpha[A21OI]["X2"]["profile"] == "sampling"
    assert alpha[NOR2]["X0"]["per_profile"]["sampling"] != alpha[NOR2]["X0"]["per_profile"]["sleep"]

    manifest = json.loads((build / "manifest.json").read_text())
    assert manifest["cells"] == [A21OI, NOR2]
    assert [(part["variant"], part["corner"]) for part in manifest["written"]] == [
        ("fresh", TT), ("aged", TT)]
    assert (build / "reports" / "derates.md").is_file()
    # a design of the user's, placed on the list's two cells, in the path study
    design = Path("tests") / "cases" / "own" / "bias_enable.v"
    timed = subprocess.run([str(egad), "--cells-file", str(OWN), "paths", "--design", str(design),
                            "--top", "bias_enable", "--jobs", "2"], cwd=flow.ROOT, env=env,
                           capture_output=True, text=True)
    assert timed.returncode == 0, timed.stdout + timed.stderr
    assert "4 paths over 2 libraries, 4 within the bound" in timed.stdout
    report = (build / "reports" / "paths_bias_enable.md").read_text()
    assert "| tt_025C_1v80 | aged | sleep rise to enable rise | a21oi_1, nor2_1 |" in report
    # every printed path is the one written
    assert f"rows in {flow.stored(build / 'derates' / f'{TT}.csv')}" in run.stdout
    assert f"--out {flow.stored(build / 'signoff' / 'user_egad_aged')}`" in run.stdout
    for name in ("egad", "egad_aged"):
        configuration = build / "signoff" / "config" / f"{name}.toml"
        text = configuration.read_text()
        assert "[[fault]]" not in text and "ss_n40C_1v28" not in text
        judged = subprocess.run(["signoff", "run", flow.stored(configuration), "--out",
                                 str(build / "signoff" / f"user_{name}")], cwd=flow.ROOT,
                                capture_output=True, text=True)
        last = judged.stdout.strip().splitlines()[-1]
        assert last.startswith("SIGNOFF PASS"), judged.stdout[-2000:]
    shutil.rmtree(build)
