import numpy as np
import pytest

from egad import flow, refine
from egad.refine import assess, dense, pick_intervals, ratio_to_bound, split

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


def test_refined_grid_read(tmp_path, monkeypatch):
    monkeypatch.setattr(flow, "grid_file", lambda corner: tmp_path / f"{corner}.toml")
    (tmp_path / "tt.toml").write_text("[cellx]\nindex_1 = [0.01, 0.05, 0.1]\n"
                                      "index_2 = [0.001, 0.01]\n")
    assert flow.refined_grid("tt", "cellx", KIT_CELL) == ([0.01, 0.05, 0.1], [0.001, 0.01])


@pytest.mark.parametrize("text, error", [
    (None, FileNotFoundError),
    ("[celly]\nindex_1 = [0.01, 0.1]\nindex_2 = [0.001, 0.01]\n", KeyError),
    ("[cellx]\nindex_1 = [0.01, 0.05]\nindex_2 = [0.001, 0.01]\n", ValueError),
    ("[cellx]\nindex_1 = [0.01, 0.1, 0.05]\nindex_2 = [0.001, 0.01]\n", ValueError),
    ("[cellx\nindex_1 = [0.01, 0.1]\n", ValueError),
])
def test_refined_grid_refused(tmp_path, monkeypatch, text, error):
    monkeypatch.setattr(flow, "grid_file", lambda corner: tmp_path / f"{corner}.toml")
    if text is not None:
        (tmp_path / "tt.toml").write_text(text)
    with pytest.raises(error):
        flow.refined_grid("tt", "cellx", KIT_CELL)


def test_committed_grids_hold_the_kit_values(tt, ss):
    config = flow.load_config()
    for kit in (tt, ss):
        corner = kit["corner"]
        for cell in config["cells"]:
            index_1, index_2 = flow.refined_grid(corner, cell, kit["cells"][cell])
            assert len(index_1) <= 7 + refine.MAX_ADDED and len(index_2) <= 7 + refine.MAX_ADDED
