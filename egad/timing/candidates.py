from __future__ import annotations

import hashlib
import json
import time
from dataclasses import asdict, dataclass, field
from pathlib import Path

from egad import flow
from egad.kit import library as kitlib
from egad.logic.arcs import find_arcs
from egad.spice.characterise import Progress, TableJob, TableResult, run_jobs
from egad.timing import cellmodel
from egad.timing.liberty import write_library


class CandidateError(Exception):
    pass


# DIGESTS

def sha256(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def digests(paths) -> dict:
    """Digest of each file, keyed as the records keep paths."""
    found = {}
    for path in paths:
        if not Path(path).is_file():
            raise CandidateError(f"input {flow.shown(path)} not found")
        found[flow.stored(path)] = sha256(path)
    return found


def changed(recorded: dict) -> list:
    """Recorded inputs that are gone or differ now."""
    return [name for name, digest in recorded.items()
            if not flow.from_record(name).is_file() or sha256(flow.from_record(name)) != digest]


def check_current(entry: dict, what: str, remedy=None):
    """Refuse a part whose inputs changed after it was made; remedy is the command to run, or a
    function of the changed inputs that gives it."""
    remedy = remedy or flow.command("characterise")
    if not entry.get("inputs"):
        raise CandidateError(f"{what} records no inputs; run "
                             f"{remedy(list(entry.get('inputs') or [])) if callable(remedy) else remedy}")
    moved = changed(entry["inputs"])
    if moved:
        raise CandidateError(f"{what} was made from inputs that are gone or have changed "
                             f"since: {', '.join(moved)}; run "
                             f"{remedy(moved) if callable(remedy) else remedy}")


# INDEX

def index_path(build: Path) -> Path:
    return build / "candidates" / "index.json"


def read_index(build: Path) -> dict:
    path = index_path(build)
    if not path.is_file():
        return {}
    try:
        index = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise CandidateError(f"{flow.shown(path)} does not read: {error}; run "
                             f"{flow.command('characterise')} again") from None
    if not isinstance(index, dict) or not all(isinstance(v, dict) for v in index.values()):
        raise CandidateError(f"{flow.shown(path)} is not an index of candidates; run "
                             f"{flow.command('characterise')} again")
    return index


def write_index(build: Path, index: dict):
    path = index_path(build)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(index, indent=1) + "\n")


def list_entry(index: dict, variant: str, corner: str, cells: list, build: Path,
               remedy=None) -> dict:
    """The candidate library of the cell list at one corner, checked against its inputs."""
    what = f"the {variant} candidate for {corner}"
    entry = index.get(f"{variant}/{corner}")
    if entry is None:
        raise CandidateError(f"no {variant} candidate for {corner} in "
                             f"{flow.shown(index_path(build))}; run {flow.command('characterise')}")
    for key in ("library", "name", "cells", "inputs"):
        if key not in entry:
            raise CandidateError(f"{flow.shown(index_path(build))}: {what} has no '{key}'; "
                                 f"run {flow.command('characterise')} again")
    if not flow.from_record(entry["library"]).is_file():
        raise CandidateError(f"{what}, {entry['library']}, not found; run "
                             f"{flow.command('characterise')}")
    if entry["cells"] != list(cells):
        raise CandidateError(f"{what} holds {', '.join(entry['cells'])}, not the cells of the "
                             "cell list")
    check_current(entry, what, remedy)
    return entry


# TABLE STORE

def tables_path(build: Path, variant: str, corner: str, cell: str) -> Path:
    return build / "char" / variant / corner / f"{cell}.json"


def store_cell(build: Path, variant: str, corner: str, cell: str, results: list, inputs: dict):
    path = tables_path(build, variant, corner, cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({
        "cell": cell, "corner": corner, "variant": variant, "inputs": inputs,
        "points": sum(len(r.delay) * len(r.delay[0]) for r in results),
        "results": [{"job": asdict(r.job), "delay": r.delay, "slew": r.slew,
                     "capacitance": r.capacitance} for r in results]}) + "\n")


def load_cell(build: Path, variant: str, corner: str, cell: str) -> tuple:
    """Stored results of one cell and their record, or None where the cell has none."""
    path = tables_path(build, variant, corner, cell)
    if not path.is_file():
        return None
    try:
        record = json.loads(path.read_text())
        results = [TableResult(TableJob(**item["job"]), item["delay"], item["slew"],
                               item["capacitance"]) for item in record["results"]]
        inputs = dict(record["inputs"])
    except (json.JSONDecodeError, UnicodeDecodeError, KeyError, TypeError) as error:
        raise CandidateError(f"{flow.shown(path)} does not read: {error}; run "
                             f"{flow.command('characterise', '--cells', cell)}") from None
    return results, inputs, record.get("points", 0)


# PLAN AND RUN

@dataclass
class Plan:
    """Every table of one corner and variant, set up before any table runs."""
    corner: flow.Corner
    variant: str
    cells: list
    jobs: list
    arcs_of: dict
    header: dict
    areas: dict
    inputs_of: dict = field(default_factory=dict)      # cell -> {stored path: sha256}


def plan(netlist, config, cells: list, corner, variant: str, build: Path, netlists: dict,
         shared_inputs: list) -> Plan:
    kit = kitlib.read_kit(corner.name, cells, cache_dir=build / "kit")
    areas = kitlib.lef_area(cells)
    grids = flow.read_grids(flow.grid_file(config, corner.name)) \
        if flow.grid_file(config, corner.name).is_file() else {}
    jobs, arcs_of, inputs_of = [], {}, {}
    for cell in cells:
        subckt = netlist.cell(cell)
        arcs_of[cell] = find_arcs(subckt)
        grid = flow.refined_grid(config, corner.name, cell, kit["cells"][cell], grids)
        path = Path(netlists[cell]).resolve()
        jobs += cellmodel.table_jobs(cell, arcs_of[cell], grid, corner, variant, path,
                                subckt.ports, kit["thresholds"])
        inputs_of[cell] = digests([path, *shared_inputs])
    header = dict(kit)
    header["voltage_map"] = {rail: kit["voltage_map"][rail] for rail in ("VPWR", "VGND", "VPB", "VNB")}
    return Plan(corner, variant, list(cells), jobs, arcs_of, header, areas, inputs_of)


def run_plan(plan: Plan, build: Path, workers=None) -> dict:
    """Run the tables and store them per cell; the seconds taken."""
    start = time.time()
    progress = Progress(plan.jobs, f"characterise {plan.corner.name} {plan.variant}")
    results = run_jobs(plan.jobs, build / "runs", workers, progress)
    for cell in plan.cells:
        store_cell(build, plan.variant, plan.corner.name, cell,
                   [r for r in results if r.job.cell == cell], plan.inputs_of[cell])
    return {"seconds": round(time.time() - start, 1),
            "points": sum(len(r.delay) * len(r.delay[0]) for r in results)}


# LIBRARIES

def others_name(cells: list) -> str:
    short = "+".join(cell.removeprefix(f"{kitlib.LIBRARY}__") for cell in cells)
    if len(short) > 120:
        short = hashlib.sha256(" ".join(cells).encode()).hexdigest()[:16]
    return short


def write_cells_library(netlist, plan: Plan, cells: list, build: Path, path: Path,
                        comment: str) -> dict | None:
    """A library of the cells from their stored tables, or None where one has none yet."""
    models, inputs, points = [], {}, 0
    areas = kitlib.lef_area(cells)
    for cell in cells:
        stored = load_cell(build, plan.variant, plan.corner.name, cell)
        if stored is None:
            return None
        results, own_inputs, own_points = stored
        inputs.update(own_inputs)
        points += own_points
        models.append(cellmodel.cell_model(cell, netlist.cell(cell), find_arcs(netlist.cell(cell)),
                                      results, areas[cell]))
    name = flow.library_name(plan.variant, plan.corner.name)
    path.parent.mkdir(parents=True, exist_ok=True)
    write_library(path, name, plan.header, models, comment=f"{name}: {comment}")
    return {"library": flow.stored(path), "name": name, "cells": list(cells),
            "corner": plan.corner.name, "variant": plan.variant, "points": points,
            "inputs": inputs}
