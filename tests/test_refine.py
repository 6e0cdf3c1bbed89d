import shutil
from pathlib import Path

import pytest

from egad import flow
from egad.spice.characterise import Progress, TableJob, TableResult
from egad.timing import refine
from egad.timing.refine import assess, dense, pick_intervals, ratio_to_bound, split

GRID = ([0.0, 1.0, 3.0], [0.0, 2.0, 4.0])


def table(function):
    return [[function(x, y) for y in dense(GRID[1])] for x in dense(GRID[0])]


# BOUND

def test_ratio_to_bound_worked_figures():
    # 100 ps: 5 % is 5 ps, so 5 ps off is the whole bound
    assert ratio_to_bound(0.105, 0.100) == pytest.approx(1.0)
    # 10 ps: 5 % is 0.5 ps, so the 2 ps floor holds; 1 ps off is half of it
    assert ratio_to_bound(0.011, 0.010) == pytest.approx(0.5)
    # negative delays: 5 % of 30 ps is 1.5 ps, so the 2 ps floor holds
    assert ratio_to_bound(-0.032, -0.030) == pytest.approx(1.0)
    # 50 ps: 5 % is 2.5 ps, above the floor
    assert ratio_to_bound(-0.048, -0.050) == pytest.approx(0.8)


# ASSESSMENT

def test_bilinear_surface_needs_nothing():
    result = assess(GRID, table(lambda x, y: 0.1 + 0.02 * x - 0.01 * y + 0.005 * x * y), "plane")
    assert result.worst[0] == pytest.approx(0.0, abs=1e-9)
    assert pick_intervals(result.axis_1, 6) == [] and pick_intervals(result.axis_2, 6) == []


def test_curvature_in_slew_charges_axis_1_only():
    # f = 0.01 x^2 ns: at x = 2 (middle of 1..3) bilinear gives 0.05, true 0.04, 10 ps off,
    # 5 times the 2 ps floor; the first interval (x = 0.5) is 2.5 ps off, 1.25 times
    result = assess(GRID, table(lambda x, y: 0.01 * x * x), "slew")
    assert result.axis_1 == pytest.approx({0: 1.25, 1: 5.0})
    assert all(ratio == 0.0 for ratio in result.axis_2.values())
    assert result.worst[0] == pytest.approx(5.0)
    assert "at 2 ns" in result.worst[1]


def test_curvature_in_load_charges_axis_2_only():
    result = assess(GRID, table(lambda x, y: 0.01 * y * y), "load")
    # y = 1: bilinear 20 ps, true 10 ps, 10 ps off against the 2 ps floor
    # y = 3: bilinear 100 ps, true 90 ps, 10 ps off against 5 % of 90 ps (4.5 ps)
    assert result.axis_2 == pytest.approx({0: 5.0, 1: 10 / 4.5})
    assert all(ratio == 0.0 for ratio in result.axis_1.values())


def test_assessments_add_up_over_tables():
    result = assess(GRID, table(lambda x, y: 0.01 * x * x), "one")
    assess(GRID, table(lambda x, y: 0.01 * y * y), "two", result)
    assert result.axis_1 == pytest.approx({0: 1.25, 1: 5.0})
    assert result.axis_2 == pytest.approx({0: 5.0, 1: 10 / 4.5})


def test_garbled_table_refused():
    with pytest.raises(ValueError):
        assess(GRID, [[0.0] * 5] * 4, "short")
    bad = table(lambda x, y: 0.0)
    bad[2][2] = float("nan")
    with pytest.raises(ValueError):
        assess(GRID, bad, "nan")


# PICKS

def test_trigger_is_exclusive():
    assert pick_intervals({0: 0.5, 1: 0.51}, 6) == [1]


def test_worst_first_either_order():
    assert pick_intervals({0: 0.8, 1: 3.0}, 1) == [1]
    assert pick_intervals({0: 3.0, 1: 0.8}, 1) == [0]
    assert pick_intervals({0: 0.8, 1: 3.0, 2: 1.0}, 2) == [1, 2]


def test_budget_spent():
    assert pick_intervals({0: 2.0}, 0) == []
    with pytest.raises(ValueError):
        pick_intervals({0: 2.0}, -1)


def test_split_keeps_the_grid():
    assert split([0.0, 1.0, 3.0], [1]) == [0.0, 1.0, 2.0, 3.0]
    assert dense([0.0, 1.0, 3.0]) == [0.0, 0.5, 1.0, 2.0, 3.0]


# COMMITTED GRIDS

KIT_CELL = {"grid": {"index_1": [0.01, 0.1], "index_2": [0.001, 0.01]}, "arc_grids": {}}
TT = "tt_025C_1v80"


def own_config(folder):
    return flow.RunConfig(folder / "cells.toml", ["cellx"], [], grids=folder)


def test_refined_grid_read(tmp_path):
    (tmp_path / f"{TT}.toml").write_text("[cellx]\nindex_1 = [0.01, 0.05, 0.1]\n"
                                         "index_2 = [0.001, 0.01]\n")
    assert flow.refined_grid(own_config(tmp_path), TT, "cellx", KIT_CELL) == (
        [0.01, 0.05, 0.1], [0.001, 0.01])


@pytest.mark.parametrize("text, message", [
    (None, "not found; run egad refine --corner"),
    ("[celly]\nindex_1 = [0.01, 0.1]\nindex_2 = [0.001, 0.01]\n",
     "no grid for cellx; run egad refine --corner"),
    ("[cellx]\nindex_1 = [0.01, 0.05]\nindex_2 = [0.001, 0.01]\n",
     "cellx: index_1 lacks the kit values [0.1]"),
    ("[cellx]\nindex_1 = [0.01, 0.1, 0.05]\nindex_2 = [0.001, 0.01]\n",
     "cellx: index_1 does not increase"),
    ("[cellx\nindex_1 = [0.01, 0.1]\n", "line 1"),
    ("[cellx]\nindex_1 = [0.01, \"x\", 0.1]\nindex_2 = [0.001, 0.01]\n",
     "cellx: index_1 holds 'x', not a number"),
    ("[cellx]\nindex_2 = [0.001, 0.01]\n", "cellx: no index_1"),
    ("[cellx]\nindex_1 = [0.01, 0.1]\nindex_2 = [0.001, 0.01]\nstep = 2\n",
     "cellx: unknown key step"),
])
def test_refined_grid_refused(tmp_path, text, message):
    # every fault is one line naming the file and, where it has one, the cell
    if text is not None:
        (tmp_path / f"{TT}.toml").write_text(text)
    with pytest.raises(flow.GridError) as error:
        flow.refined_grid(own_config(tmp_path), TT, "cellx", KIT_CELL)
    assert message in str(error.value)
    assert f"{TT}.toml" in str(error.value) and "\n" not in str(error.value)


def test_grid_hint_names_the_command(monkeypatch):
    assert flow.refine_hint(TT, ["sky130_fd_sc_hd__inv_1"]) == (
        f"run egad refine --corner {TT} --cells sky130_fd_sc_hd__inv_1")
    # an own list in a build folder of its own: the hint carries both
    monkeypatch.setattr(flow, "INVOCATION", flow.Invocation(
        flow.ROOT / "tests/cases/own/cells.toml", flow.ROOT / "build" / "own"))
    assert flow.refine_hint(TT, ["sky130_fd_sc_hd__inv_1"]) == (
        "run EGAD_BUILD=build/own egad --cells-file tests/cases/own/cells.toml refine "
        f"--corner {TT} --cells sky130_fd_sc_hd__inv_1")


def entry(worst):
    return {"index_1": [0.01, 0.1], "index_2": [0.001, 0.01], "added": [0, 0], "passes": 1,
            "worst": worst, "where": "x", "kit_worst": worst, "kit_where": "x"}


def test_refine_merges_into_the_grid_file(tmp_path):
    path = tmp_path / f"{TT}.toml"
    kept = ("[cella]\nindex_1 = [0.01, 0.05, 0.1]\nindex_2 = [0.001, 0.01]\n"
            "added = [1, 0]  # a comment of its own\n\n")
    path.write_text("# old header\n" + kept + "[cellx]\nindex_1 = [0.01, 0.2]\n"
                    "index_2 = [0.001, 0.01]\n")
    assert refine.write_grids(path, TT, {"cellx": entry(0.3)}) == ["cella"]
    text = path.read_text()
    assert kept in text and "# old header" not in text
    assert flow.read_grids(path) == {"cella": ([0.01, 0.05, 0.1], [0.001, 0.01]),
                                     "cellx": ([0.01, 0.1], [0.001, 0.01])}


def test_refine_refuses_a_garbled_grid_file(tmp_path):
    path = tmp_path / f"{TT}.toml"
    path.write_text("[cella\n")
    with pytest.raises(flow.GridError):
        refine.write_grids(path, TT, {"cellx": entry(0.3)})
    assert path.read_text() == "[cella\n"


def test_committed_grids_hold_the_kit_values(kit, tt, ss):
    # every combinational cell of the list has its grid
    config = flow.load_config()
    combinational, _ = flow.split_cells(config.cells, kit)
    for liberty in (tt, ss):
        corner = liberty["corner"]
        for cell in combinational:
            index_1, index_2 = flow.refined_grid(config, corner, cell, liberty["cells"][cell])
            assert len(index_1) <= 7 + refine.MAX_ADDED and len(index_2) <= 7 + refine.MAX_ADDED


# PROGRESS AND THE EXIT MESSAGE

def test_refine_reports_progress(monkeypatch):
    seen = []

    def fake_run(jobs, root, workers=None, progress=None):
        seen.append(progress)
        return [TableResult(job, [[1.0] * len(job.index_2)] * len(job.index_1),
                            [[1.0] * len(job.index_2)] * len(job.index_1),
                            [[1.0] * len(job.index_2)] * len(job.index_1)) for job in jobs]

    monkeypatch.setattr(refine, "run_jobs", fake_run)
    job = TableJob("cellx", "tt", "tt", 1.8, 25.0, "fresh", "n.sp", [], "A", "Y", {}, "rise",
                   "rise", [0.01, 0.1], [0.001], {}, label="A-Y/0/rise")
    refine.cached_results([job], {}, Path("build"), 1, "refine tt pass 1")
    assert isinstance(seen[0], Progress) and seen[0].title == "refine tt pass 1"
    assert seen[0].total == 1


def test_refine_says_what_it_wrote(monkeypatch, tmp_path, extracted, capsys):
    from egad import cli

    shutil.copytree(extracted, tmp_path / "extracted")
    monkeypatch.setattr(cli, "BUILD", tmp_path)
    monkeypatch.setattr(refine, "refine", lambda *args: (
        {"sky130_fd_sc_hd__inv_1": entry(1.2), "sky130_fd_sc_hd__nand2_1": entry(0.3)},
        ["sky130_fd_sc_hd__a21oi_1"]))
    assert cli.main(["refine", "--corner", TT, "--cells", "sky130_fd_sc_hd__inv_1",
                     "sky130_fd_sc_hd__nand2_1"]) == 1
    out, err = capsys.readouterr()
    assert (f"refine: wrote the grids of 2 cells to config/grids/{TT}.toml, 1 other entries "
            "kept as they were") in out
    assert (f"sky130_fd_sc_hd__inv_1 at {TT} misses the bound between grid points with every "
            f"added point spent; its grid is written to config/grids/{TT}.toml as refined") in err
    assert "nand2_1 at" not in err
