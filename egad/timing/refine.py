from __future__ import annotations

import re
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from egad import flow
from egad.kit import library as kitlib
from egad.logic.arcs import find_arcs
from egad.spice.characterise import Progress, TableResult, run_jobs
from egad.timing import cellmodel
from egad.timing.interp import bilinear

# Signoff's arcs bound, and the share of it that triggers a new row or column
BOUND_PCT = 5.0
BOUND_PS = 2.0
TRIGGER = 0.5
MAX_ADDED = 6
NS_PER_PS = 1e-3


@dataclass
class Assessment:
    axis_1: dict = field(default_factory=dict)     # interval -> worst ratio to the bound
    axis_2: dict = field(default_factory=dict)
    worst: tuple = (0.0, "")                       # ratio, where


def midpoints(axis: list) -> list:
    return [(a + b) / 2 for a, b in zip(axis, axis[1:])]


def dense(axis: list) -> list:
    return sorted(set(axis) | set(midpoints(axis)))


def ratio_to_bound(table_ns: float, true_ns: float) -> float:
    allowed = max(BOUND_PCT / 100 * abs(true_ns), BOUND_PS * NS_PER_PS)
    return abs(table_ns - true_ns) / allowed


def assess(grid: tuple, values, label: str, into: Assessment | None = None) -> Assessment:
    """Bilinear interpolation of the grid entries against every simulated point between them.

    values holds the table on dense(index_1) x dense(index_2). An edge midpoint charges its
    own axis interval. A cell centre charges the axis whose neighbouring edge midpoints miss
    more, or both where they miss alike.
    """
    index_1, index_2 = grid
    rows, cols = dense(index_1), dense(index_2)
    values = np.asarray(values, dtype=float)
    if values.shape != (len(rows), len(cols)) or not np.all(np.isfinite(values)):
        raise ValueError(f"{label}: table of shape {values.shape} does not fit the check grid")
    on_1 = [rows.index(x) for x in index_1]
    on_2 = [cols.index(y) for y in index_2]
    coarse = values[np.ix_(on_1, on_2)]

    ratios = np.zeros(values.shape)
    for a, x in enumerate(rows):
        for b, y in enumerate(cols):
            if a not in on_1 or b not in on_2:
                ratios[a, b] = ratio_to_bound(bilinear(index_1, index_2, coarse, x, y), values[a, b])

    result = into or Assessment()
    for a in range(len(rows)):
        for b in range(len(cols)):
            ratio = ratios[a, b]
            if ratio > result.worst[0]:
                result.worst = (ratio, f"{label} at {rows[a]:.6g} ns, {cols[b]:.6g} pF")
            charge_1 = a not in on_1
            charge_2 = b not in on_2
            if charge_1 and charge_2:
                along_1 = max(ratios[a, b - 1], ratios[a, b + 1])
                along_2 = max(ratios[a - 1, b], ratios[a + 1, b])
                charge_1 = along_1 >= along_2
                charge_2 = along_2 >= along_1
            if charge_1:
                interval = on_1.index(a - 1)
                result.axis_1[interval] = max(result.axis_1.get(interval, 0.0), ratio)
            if charge_2:
                interval = on_2.index(b - 1)
                result.axis_2[interval] = max(result.axis_2.get(interval, 0.0), ratio)
    return result


def pick_intervals(ratios: dict, budget: int) -> list:
    """Intervals over the trigger, worst first, at most budget of them."""
    if budget < 0:
        raise ValueError("budget must not be negative")
    over = [(ratio, interval) for interval, ratio in ratios.items() if ratio > TRIGGER]
    over.sort(key=lambda item: (-item[0], item[1]))
    return sorted(interval for _, interval in over[:budget])


def split(axis: list, intervals: list) -> list:
    return sorted(set(axis) | {(axis[k] + axis[k + 1]) / 2 for k in intervals})


# RUN

def cached_results(jobs: list, cache: dict, build: Path, workers=None, title: str = "") -> list:
    """Table results on each job's grid, simulating only points the cache lacks."""
    todo = []
    for job in jobs:
        rows = {}
        for x in job.index_1:
            missing = tuple(y for y in job.index_2 if (job.label, x, y) not in cache)
            if missing:
                rows.setdefault(missing, []).append(x)
        for loads, slews in rows.items():
            todo.append(replace(job, index_1=slews, index_2=list(loads)))
    progress = Progress(todo, title) if title and todo else None
    for result in run_jobs(todo, build / "runs", workers, progress):
        for i, x in enumerate(result.job.index_1):
            for j, y in enumerate(result.job.index_2):
                cache[result.job.label, x, y] = (result.delay[i][j], result.slew[i][j],
                                                 result.capacitance[i][j])
    results = []
    for job in jobs:
        points = [[cache[job.label, x, y] for y in job.index_2] for x in job.index_1]
        results.append(TableResult(job, *[[[p[k] for p in row] for row in points] for k in range(3)]))
    return results


def refine_cell(netlist, cell: str, corner, kit: dict, build: Path, path: Path,
                workers=None) -> dict:
    subckt = netlist.cell(cell)
    arcs = find_arcs(subckt)
    grid = flow.kit_grid(kit["cells"][cell])
    added = [0, 0]
    cache = {}
    passes = 0
    first = None
    while True:
        passes += 1
        jobs = cellmodel.table_jobs(cell, arcs, (dense(grid[0]), dense(grid[1])), corner, "fresh",
                               path, subckt.ports, kit["thresholds"])
        groups = cellmodel.timing_models(arcs, cached_results(
            jobs, cache, build, workers, f"refine {corner.name} pass {passes}"))
        result = Assessment()
        for (pin, output), models in groups.items():
            for model in models:
                for name, (_, _, values) in model.tables.items():
                    label = " ".join(part for part in (f"{cell} {pin}->{output}", model.when, name) if part)
                    assess(grid, values, label, result)
        if first is None:
            first = result.worst

        # one interval per axis and pass, the worst, so that the budget goes where it is needed
        picks = [pick_intervals(result.axis_1, min(1, MAX_ADDED - added[0])),
                 pick_intervals(result.axis_2, min(1, MAX_ADDED - added[1]))]
        if not picks[0] and not picks[1]:
            break
        grid = (split(grid[0], picks[0]), split(grid[1], picks[1]))
        added = [added[0] + len(picks[0]), added[1] + len(picks[1])]
    return {"index_1": grid[0], "index_2": grid[1], "added": added, "passes": passes,
            "worst": result.worst[0], "where": result.worst[1],
            "kit_worst": first[0], "kit_where": first[1], "points": len(cache)}


def number_list(values: list) -> str:
    return "[" + ", ".join(f"{v:.9g}" for v in values) + "]"


def grid_lines(cell: str, entry: dict) -> list:
    return [f"[{cell}]",
            f"index_1 = {number_list(entry['index_1'])}",
            f"index_2 = {number_list(entry['index_2'])}",
            f"added = {entry['added']}",
            f"kit_grid_worst_between = {entry['kit_worst']:.3f}  # of the bound, {entry['kit_where']}",
            f"worst_between = {entry['worst']:.3f}  # of the bound, {entry['where']}",
            ""]


def kept_sections(path: Path) -> dict:
    """The text of every cell's section in a grid file, as it stands."""
    if not path.is_file():
        return {}
    flow.read_grids(path)
    sections, cell = {}, None
    for line in path.read_text().splitlines():
        match = re.match(r"^\[([^\]]+)\]\s*$", line)
        if match:
            cell = match.group(1)
            sections[cell] = []
        if cell is not None:
            sections[cell].append(line)
    return {cell: lines + ([""] if lines[-1].strip() else []) for cell, lines in sections.items()}


def write_grids(path: Path, corner: str, grids: dict) -> list:
    """Merge the refined cells into the grid file; every other entry stays as it was."""
    sections = kept_sections(path)
    kept = [cell for cell in sections if cell not in grids]
    for cell, entry in grids.items():
        sections[cell] = grid_lines(cell, entry)
    lines = [f"# Index grids for {corner}, generated by `egad refine`; do not edit.",
             "# Refined on the netlists of signoff extract (C only). Each grid starts from the",
             "# kit's own index values of the cell. A row or column is",
             "# added where a midpoint or cell centre misses bilinear interpolation by more than",
             f"# {TRIGGER} of the {BOUND_PCT:g} % or {BOUND_PS:g} ps bound, at most {MAX_ADDED} per axis.",
             ""]
    for cell in sections:
        lines += sections[cell]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    flow.read_grids(path)
    return kept


def refine(netlist, config, cells: list, corner, build: Path, paths: dict, workers=None) -> tuple:
    """Grids for the cells on the netlists given per cell (the extracted ones), merged into the
    grid file of the cell list; the grids and the cells whose entries were kept."""
    path = flow.grid_file(config, corner.name)
    kept_sections(path)
    kit = kitlib.read_kit(corner.name, cells, cache_dir=build / "kit")
    grids = {cell: refine_cell(netlist, cell, corner, kit, build, Path(paths[cell]).resolve(), workers)
             for cell in cells}
    return grids, write_grids(path, corner.name, grids)
