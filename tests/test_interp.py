import itertools

import numpy as np
import pytest

from egad.timing.interp import Table, bilinear, interval

# Corners of every cell differ and do not lie on a plane: in the last cell
# 5 + 20 != 8 + 9, so a planar fit through three corners misses the fourth.
INDEX_1 = [1.0, 2.0, 4.0]
INDEX_2 = [10.0, 20.0, 40.0]
VALUES = [[1.0, 2.0, 4.0],
          [3.0, 5.0, 9.0],
          [4.0, 8.0, 20.0]]


# INSIDE THE GRID

def test_last_interval_both_axes():
    # x1 3.5 is 0.75 along 2..4, x2 25 is 0.25 along 20..40, corners 5, 8, 9, 20:
    # 0.25 x 0.75 x 5 + 0.75 x 0.75 x 8 + 0.25 x 0.25 x 9 + 0.75 x 0.25 x 20
    # = 0.9375 + 4.5 + 0.5625 + 3.75 = 9.75
    assert bilinear(INDEX_1, INDEX_2, VALUES, 3.5, 25.0) == pytest.approx(9.75, abs=1e-12)


def test_not_planar():
    # the plane through corners 5, 8, 9 gives 5 + 0.75 x 3 + 0.25 x 4 = 8.25
    planar = 5.0 + 0.75 * (8.0 - 5.0) + 0.25 * (9.0 - 5.0)
    assert bilinear(INDEX_1, INDEX_2, VALUES, 3.5, 25.0) != pytest.approx(planar, abs=0.1)


def test_first_interval_both_axes():
    # x1 1.5 and x2 15 are halfway, corners 1, 3, 2, 5: mean 2.75
    assert bilinear(INDEX_1, INDEX_2, VALUES, 1.5, 15.0) == pytest.approx(2.75, abs=1e-12)


def test_on_grid_in_one_axis():
    # x1 on 2, x2 halfway along 20..40: mean of 5 and 9
    assert bilinear(INDEX_1, INDEX_2, VALUES, 2.0, 30.0) == pytest.approx(7.0, abs=1e-12)


def test_grid_points_exact():
    for (i, x1), (j, x2) in itertools.product(enumerate(INDEX_1), enumerate(INDEX_2)):
        assert bilinear(INDEX_1, INDEX_2, VALUES, x1, x2) == VALUES[i][j]


def test_grid_points_exact_on_awkward_numbers():
    index_1 = [0.0123, 0.0456, 0.1789]
    index_2 = [0.0017, 0.0053, 0.0211, 0.0917]
    values = np.random.default_rng(7).uniform(0.01, 1.5, size=(3, 4))
    table = Table(index_1, index_2, values)
    for (i, x1), (j, x2) in itertools.product(enumerate(index_1), enumerate(index_2)):
        assert table(x1, x2) == values[i, j]


# OFF THE GRID

def test_beyond_both_axes():
    # last cell extended: u = (5 - 2) / 2 = 1.5, w = (50 - 20) / 20 = 1.5, corners 5, 8, 9, 20:
    # 0.25 x 5 - 0.75 x 8 - 0.75 x 9 + 2.25 x 20 = 1.25 - 6 - 6.75 + 45 = 33.5
    assert bilinear(INDEX_1, INDEX_2, VALUES, 5.0, 50.0) == pytest.approx(33.5, abs=1e-12)


def test_below_both_axes():
    # first cell extended: u = -0.5, w = -0.5, corners 1, 3, 2, 5:
    # 2.25 x 1 - 0.75 x 3 - 0.75 x 2 + 0.25 x 5 = 2.25 - 2.25 - 1.5 + 1.25 = -0.25
    assert bilinear(INDEX_1, INDEX_2, VALUES, 0.5, 5.0) == pytest.approx(-0.25, abs=1e-12)


def test_below_one_axis_beyond_the_other():
    # cell of rows 1..2 and columns 20..40: u = -0.5, w = 1.5, corners 2, 5, 4, 9:
    # -0.75 x 2 + 0.25 x 5 + 2.25 x 4 - 0.75 x 9 = -1.5 + 1.25 + 9 - 6.75 = 2.0
    assert bilinear(INDEX_1, INDEX_2, VALUES, 0.5, 50.0) == pytest.approx(2.0, abs=1e-12)


def test_interval_clamps_to_edges():
    axis = np.array(INDEX_1)
    assert interval(axis, 0.0) == (0, -1.0)
    assert interval(axis, 4.0) == (1, 1.0)
    assert interval(axis, 8.0) == (1, 3.0)


def test_table_matches_function():
    table = Table(INDEX_1, INDEX_2, VALUES)
    for x1, x2 in [(3.5, 25.0), (5.0, 50.0), (0.5, 5.0), (0.5, 50.0)]:
        assert table(x1, x2) == bilinear(INDEX_1, INDEX_2, VALUES, x1, x2)


def test_single_row_table():
    # one slew only: linear along the load, constant along the slew
    assert bilinear([0.1], INDEX_2, [VALUES[2]], 7.0, 30.0) == pytest.approx(14.0)


# GARBLED TABLES

@pytest.mark.parametrize("index_1, index_2, values, message", [
    (INDEX_1, INDEX_2, [[1, 2, 4], [3, 5], [4, 8, 20]], "ragged"),
    ([1.0, 4.0, 2.0], INDEX_2, VALUES, "strictly increasing"),
    ([1.0, 2.0, 2.0], INDEX_2, VALUES, "strictly increasing"),
    (INDEX_1, INDEX_2, VALUES[:2], "shape"),
    (INDEX_1, INDEX_2[:2], VALUES, "shape"),
    (INDEX_1, INDEX_2, np.array(VALUES)[:, :2].T, "shape"),
    (INDEX_1, INDEX_2, [1.0, 2.0, 4.0], "rows of numbers"),
    (INDEX_1, INDEX_2, [[1, 2, 4], [3, "x", 9], [4, 8, 20]], "rows of numbers"),
    (INDEX_1, INDEX_2, [[1, 2, 4], [3, np.nan, 9], [4, 8, 20]], "NaN"),
    ([], INDEX_2, [], "non-empty"),
    ([[1.0, 2.0, 4.0]], INDEX_2, VALUES, "1-D"),
    ([1.0, np.inf, 4.0], INDEX_2, VALUES, "infinite"),
    (INDEX_1, "10, 20, 40", VALUES, "not a list of numbers"),
])
def test_garbled_table(index_1, index_2, values, message):
    with pytest.raises(ValueError, match=message):
        bilinear(index_1, index_2, values, 2.0, 20.0)
    with pytest.raises(ValueError, match=message):
        Table(index_1, index_2, values)


def test_garbled_point():
    with pytest.raises(ValueError, match="x2"):
        bilinear(INDEX_1, INDEX_2, VALUES, 2.0, float("nan"))
