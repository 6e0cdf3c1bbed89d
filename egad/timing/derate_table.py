from __future__ import annotations

import csv
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from egad.timing.interp import bilinear

FLOOR_NS = 0.002                  # fresh delay below which no ratio is taken
SLEW_SHARE = 0.10                 # nor below this share of the input slew
PROOF_TOLERANCE = 0.20            # table shift against the simulated one
PROOF_FLOOR_PS = 1.0              # least shift at the proof point


class DerateError(Exception):
    pass


# LIBERTY TABLES

def _text(value) -> str:
    return str(value).strip('"')


def delay_tables(path: Path) -> dict:
    """cell_rise and cell_fall of every timing group, keyed (cell, pin, output, when, edge)."""
    path = Path(path)
    if not path.is_file():
        raise DerateError(f"library {path} not found")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:  # the parser raises assorted types on bad input
        raise DerateError(f"{path} does not parse: {error}") from None
    tables = {}
    for cell in library.get_groups("cell"):
        name = _text(cell.args[0])
        for pin in cell.get_groups("pin"):
            output = _text(pin.args[0])
            for timing in pin.get_groups("timing"):
                related = timing.get_attributes("related_pin")
                when = timing.get_attributes("when")
                if len(related) != 1:
                    raise DerateError(f"{path}: {name} {output}: timing group without one related_pin")
                for edge in ("rise", "fall"):
                    groups = timing.get_groups(f"cell_{edge}")
                    if len(groups) != 1:
                        raise DerateError(f"{path}: {name} {related[0]}->{output}: "
                                          f"{len(groups)} cell_{edge} tables")
                    group = groups[0]
                    key = (name, _text(related[0]), output, _text(when[0]) if when else "", edge)
                    if key in tables:
                        raise DerateError(f"{path}: {key} given twice")
                    tables[key] = (np.asarray(group.get_array("index_1"), float).ravel(),
                                   np.asarray(group.get_array("index_2"), float).ravel(),
                                   np.asarray(group.get_array("values"), float))
    if not tables:
        raise DerateError(f"{path}: no delay tables")
    return tables


# ROWS

@dataclass
class DerateRow:
    cell: str
    pin: str
    output: str
    when: str
    edge: str
    index_1: np.ndarray            # ns
    index_2: np.ndarray            # pF
    shift_ps: np.ndarray           # aged - fresh, every point
    ratio: np.ndarray              # aged / fresh, NaN where left out
    left_out: int
    sign_changes: int
    centre: float | None           # ratio at the middle entry, None where left out

    def ratios(self) -> np.ndarray:
        return self.ratio[np.isfinite(self.ratio)]


def qualifies(fresh_ns, slew_ns) -> np.ndarray:
    """Points where a ratio means something: fresh delay at least max(2 ps, 10 % of the slew)."""
    return np.asarray(fresh_ns) >= np.maximum(FLOOR_NS, SLEW_SHARE * np.asarray(slew_ns))


def derate_row(key: tuple, fresh: tuple, aged: tuple) -> DerateRow:
    index_1, index_2, before = fresh
    aged_1, aged_2, after = aged
    if (len(index_1) != len(aged_1) or len(index_2) != len(aged_2)
            or not np.allclose(index_1, aged_1) or not np.allclose(index_2, aged_2)):
        raise DerateError(f"{key}: fresh and aged tables sit on different grids")
    if before.shape != (len(index_1), len(index_2)) or after.shape != before.shape:
        raise DerateError(f"{key}: table shape {before.shape} or {after.shape} does not fit its grid")
    slews = np.repeat(index_1[:, None], len(index_2), axis=1)
    usable = qualifies(before, slews)
    ratio = np.full(before.shape, np.nan)
    ratio[usable] = after[usable] / before[usable]
    middle = (len(index_1) // 2, len(index_2) // 2)
    centre = float(ratio[middle]) if usable[middle] else None
    return DerateRow(*key, index_1, index_2, (after - before) * 1e3, ratio,
                     int((~usable).sum()), int((np.sign(after) != np.sign(before)).sum()), centre)


def derate_rows(fresh_tables: dict, aged_tables: dict) -> list:
    missing = sorted(set(fresh_tables) ^ set(aged_tables))
    if missing:
        raise DerateError(f"fresh and aged libraries differ in timing groups: {missing[:3]}")
    return [derate_row(key, fresh_tables[key], aged_tables[key]) for key in fresh_tables]


def write_full(rows: list, path: Path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cell", "pin", "output", "when", "edge", "slew_ns", "load_pf",
                         "shift_ps", "ratio"])
        for row in rows:
            for i, slew in enumerate(row.index_1):
                for j, load in enumerate(row.index_2):
                    ratio = row.ratio[i, j]
                    writer.writerow([row.cell, row.pin, row.output, row.when, row.edge,
                                     f"{slew:.6g}", f"{load:.6g}", f"{row.shift_ps[i, j]:.4f}",
                                     f"{ratio:.5f}" if np.isfinite(ratio) else ""])


# DERATE PROOF

def table_shift_ps(fresh: tuple, aged: tuple, slew_ns: float, load_pf: float) -> float:
    return (bilinear(*aged, slew_ns, load_pf) - bilinear(*fresh, slew_ns, load_pf)) * 1e3


def proof_point(fresh: tuple, aged: tuple, edge: str) -> tuple:
    """Off-grid point in both axes where the tables shift the arc by at least 1 ps.

    Rise looks from the fastest slew and largest load, fall from the slowest slew, and the
    first interval midpoint of that corner of the table with enough shift is taken.
    """
    index_1, index_2, _ = fresh
    slews = [(a + b) / 2 for a, b in zip(index_1, index_1[1:])]
    loads = [(a + b) / 2 for a, b in zip(index_2, index_2[1:])]
    if edge == "rise":
        order = [(s, l) for s in slews for l in reversed(loads)]
    else:
        order = [(s, l) for s in reversed(slews) for l in loads]
    for slew, load in order:
        if abs(table_shift_ps(fresh, aged, slew, load)) >= PROOF_FLOOR_PS:
            return slew, load
    raise DerateError(f"no point off the grid shifts the {edge} arc by {PROOF_FLOOR_PS:g} ps")


def proof_holds(table_ps: float, simulated_ps: float) -> bool:
    """Same sign, and within 20 % of the simulated shift."""
    if simulated_ps == 0.0 or np.sign(table_ps) != np.sign(simulated_ps):
        return False
    return abs(table_ps - simulated_ps) <= PROOF_TOLERANCE * abs(simulated_ps)


# REPORT

def _ratio(value) -> str:
    return f"{value:.4f}" if value is not None and np.isfinite(value) else "left out"


def summary_lines(rows: list) -> list:
    lines = ["| cell | arc | when | edge | shift (ps), least to greatest | least ratio | median "
             "ratio | greatest ratio | ratio at centre | points left out | sign changes |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        ratios = row.ratios()
        least, median, most = ((float(ratios.min()), float(np.median(ratios)), float(ratios.max()))
                               if len(ratios) else (None, None, None))
        lines.append(f"| {row.cell} | {row.pin}->{row.output} | {row.when or 'any'} | {row.edge} "
                     f"| {row.shift_ps.min():+.2f} to {row.shift_ps.max():+.2f} | {_ratio(least)} "
                     f"| {_ratio(median)} | {_ratio(most)} | {_ratio(row.centre)} | {row.left_out} "
                     f"| {row.sign_changes or 'none'} |")
    return lines
