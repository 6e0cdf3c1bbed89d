from __future__ import annotations

from dataclasses import dataclass

import numpy as np


# CHECKS

def _index(name, index):
    try:
        axis = np.asarray(index, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a list of numbers") from None
    if axis.ndim != 1 or len(axis) == 0:
        raise ValueError(f"{name} must be a non-empty 1-D list, shape {axis.shape}")
    if not np.all(np.isfinite(axis)):
        raise ValueError(f"{name} holds NaN or infinite values")
    if np.any(np.diff(axis) <= 0.0):
        raise ValueError(f"{name} must be strictly increasing: {axis.tolist()}")
    return axis


def _values(values, rows, columns):
    if isinstance(values, np.ndarray):
        table = values.astype(float)
    else:
        try:
            rows_given = list(values)
            lengths = {len(row) for row in rows_given} if rows_given else {0}
        except TypeError:
            raise ValueError("values must be a list of rows of numbers") from None
        if len(lengths) != 1:
            raise ValueError(f"values are ragged, row lengths {sorted(lengths)}")
        try:
            table = np.asarray(rows_given, dtype=float)
        except (TypeError, ValueError):
            raise ValueError("values must be a list of rows of numbers") from None
    if table.shape != (rows, columns):
        raise ValueError(f"values have shape {table.shape}, index_1 and index_2 "
                         f"give ({rows}, {columns})")
    if not np.all(np.isfinite(table)):
        raise ValueError("values hold NaN or infinite entries")
    return table


def _point(name, x):
    x = float(x)
    if not np.isfinite(x):
        raise ValueError(f"{name} must be finite, not {x}")
    return x


# LOOKUP

def interval(axis: np.ndarray, x: float) -> tuple[int, float]:
    """Interval k and fraction along it; outside the axis the edge interval extends."""
    if len(axis) == 1:
        return 0, 0.0
    k = int(np.searchsorted(axis, x, side="right")) - 1
    k = min(max(k, 0), len(axis) - 2)
    return k, float((x - axis[k]) / (axis[k + 1] - axis[k]))


def _lookup(axis_1, axis_2, table, x1, x2):
    i, u = interval(axis_1, x1)
    j, w = interval(axis_2, x2)
    i1 = min(i + 1, len(axis_1) - 1)
    j1 = min(j + 1, len(axis_2) - 1)
    return float((1.0 - u) * (1.0 - w) * table[i, j] + u * (1.0 - w) * table[i1, j]
                 + (1.0 - u) * w * table[i, j1] + u * w * table[i1, j1])


def bilinear(index_1, index_2, values, x1, x2) -> float:
    axis_1 = _index("index_1", index_1)
    axis_2 = _index("index_2", index_2)
    table = _values(values, len(axis_1), len(axis_2))
    return _lookup(axis_1, axis_2, table, _point("x1", x1), _point("x2", x2))


@dataclass(frozen=True)
class Table:
    index_1: np.ndarray
    index_2: np.ndarray
    values: np.ndarray

    def __post_init__(self):
        axis_1 = _index("index_1", self.index_1)
        axis_2 = _index("index_2", self.index_2)
        object.__setattr__(self, "index_1", axis_1)
        object.__setattr__(self, "index_2", axis_2)
        object.__setattr__(self, "values", _values(self.values, len(axis_1), len(axis_2)))

    def __call__(self, x1, x2) -> float:
        return _lookup(self.index_1, self.index_2, self.values,
                       _point("x1", x1), _point("x2", x2))
