from __future__ import annotations

import json
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from egad import kitlib
from egad.arcs import find_arcs
from egad.characterise import Progress, TableJob, run_jobs, slowest_state
from egad.function import function_string, truth_table
from egad.liberty import CellModel, PinModel, TimingModel, write_library
from egad.netlist import BODIES, RAILS, Netlist, kit_spice, read_netlist, subckt_text

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "config" / "cells.toml"
OPPOSITE = {"rise": "fall", "fall": "rise"}


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    held_back: str | None = None        # reason, when the release leaves the corner out


def load_config(path: Path = CONFIG) -> dict:
    if not path.is_file():
        raise FileNotFoundError(f"cell list {path} not found")
    config = tomllib.loads(path.read_text())
    for key in ("cells", "corners"):
        if key not in config:
            raise KeyError(f"{path}: no '{key}'")
    unknown = sorted(set(config) - {"cells", "corners"})
    if unknown:
        raise KeyError(f"{path}: unknown key {', '.join(unknown)}")
    for name, entry in config["corners"].items():
        strangers = sorted(set(entry) - {"process", "vdd", "temp", "held_back"})
        if strangers:
            raise KeyError(f"{path}: corner {name}: unknown key {', '.join(strangers)}")
    return config


def corners(config: dict) -> list:
    return [Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]),
                   entry.get("held_back"))
            for name, entry in config["corners"].items()]


# NETLISTS

def cell_text(netlist: Netlist, cell: str) -> str:
    """The kit's own lines of one subcircuit, unchanged."""
    return subckt_text(netlist.cell(cell))


def write_cell_netlist(netlist: Netlist, cell: str, folder: Path) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell}.sp"
    path.write_text(cell_text(netlist, cell))
    return path.resolve()


# JOBS

def edge_pairs(sense: str):
    """(input edge, output edge) for each output edge of a sense."""
    if sense == "positive_unate":
        return [("rise", "rise"), ("fall", "fall")]
    if sense == "negative_unate":
        return [("fall", "rise"), ("rise", "fall")]
    raise ValueError(f"no edges for sense {sense}")


def table_jobs(cell: str, arcs: list, grid: tuple, corner: Corner, variant: str,
               netlist_path: Path, ports: list, thresholds: dict) -> list:
    index_1, index_2 = grid
    jobs = []
    for arc in arcs:
        for number, (state, sense) in enumerate(zip(arc.states, arc.state_senses)):
            for in_edge, out_edge in edge_pairs(sense):
                jobs.append(TableJob(
                    cell, corner.name, corner.process, corner.vdd, corner.temp, variant,
                    str(netlist_path), list(ports), arc.pin, arc.output, dict(state),
                    in_edge, out_edge, list(index_1), list(index_2), dict(thresholds),
                    label=f"{arc.pin}-{arc.output}/{number}/{out_edge}"))
    return jobs


# GRIDS

def grid_file(corner: str) -> Path:
    return ROOT / "config" / "grids" / f"{corner}.toml"


def kit_grid(kit_cell: dict) -> tuple:
    grids = {tuple(map(tuple, kitlib.arc_grid(kit_cell, pin, output)))
             for output, pins in (kit_cell.get("arc_grids") or {}).items() for pin in pins}
    if kit_cell.get("grid") is not None:
        grids.add((tuple(kit_cell["grid"]["index_1"]), tuple(kit_cell["grid"]["index_2"])))
    if len(grids) != 1:
        raise kitlib.KitError(f"kit grids of the cell differ between arcs: {sorted(grids)}")
    index_1, index_2 = grids.pop()
    return list(index_1), list(index_2)


def refined_grid(corner: str, cell: str, kit_cell: dict) -> tuple:
    """The committed grid of a cell, which must hold every kit index value."""
    path = grid_file(corner)
    if not path.is_file():
        raise FileNotFoundError(f"refined grids {path} not found; run make refine")
    try:
        grids = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: {error}") from None
    if cell not in grids:
        raise KeyError(f"{path}: no grid for {cell}; run make refine")
    entry = grids[cell]
    grid = (list(map(float, entry["index_1"])), list(map(float, entry["index_2"])))
    for name, axis, kit_axis in zip(("index_1", "index_2"), grid, kit_grid(kit_cell)):
        if any(b <= a for a, b in zip(axis, axis[1:])):
            raise ValueError(f"{path}: {cell} {name} does not increase")
        missing = [x for x in kit_axis if not any(abs(x - y) <= 1e-9 * max(1.0, x) for y in axis)]
        if missing:
            raise ValueError(f"{path}: {cell} {name} lacks kit values {missing}")
    return grid


# ASSEMBLY

def timing_groups(arc, results: dict) -> list:
    """Timing groups of one arc from its table results, keyed (state number, output edge)."""
    groups = []

    def tables(entries):
        out = {}
        for out_edge, (index_1, index_2, delay, slew) in entries.items():
            out["cell_" + out_edge] = (index_1, index_2, delay)
            out[out_edge + "_transition"] = (index_1, index_2, slew)
        return out

    if arc.unate:
        entries = {}
        for out_edge in ("rise", "fall"):
            chosen = [results[(number, out_edge)] for number in range(len(arc.states))]
            delay, slew, _ = slowest_state([r.delay for r in chosen], [r.slew for r in chosen])
            entries[out_edge] = (chosen[0].job.index_1, chosen[0].job.index_2,
                                 delay.tolist(), slew.tolist())
        groups.append(TimingModel(related_pin=arc.pin, timing_sense=arc.sense,
                                  tables=tables(entries)))
    else:
        for number, sense in enumerate(arc.state_senses):
            entries = {}
            for out_edge in ("rise", "fall"):
                result = results[(number, out_edge)]
                entries[out_edge] = (result.job.index_1, result.job.index_2,
                                     result.delay, result.slew)
            groups.append(TimingModel(related_pin=arc.pin, timing_sense=sense,
                                      when=arc.when(number), sdf_cond=arc.sdf_cond(number),
                                      tables=tables(entries)))
    return groups


def pin_capacitances(pin: str, results: list) -> tuple:
    """Charge over swing at the fastest input and lightest load, mean over side states."""
    rise = [r.capacitance[0][0] for r in results if r.job.pin == pin and r.job.in_edge == "rise"]
    fall = [r.capacitance[0][0] for r in results if r.job.pin == pin and r.job.in_edge == "fall"]
    if not rise or not fall:
        raise ValueError(f"pin {pin}: no switching run to measure its capacitance")
    return float(np.mean(rise)), float(np.mean(fall))


def timing_models(arcs: list, results: list) -> dict:
    """Timing groups of every arc, keyed by (pin, output)."""
    by_arc = {}
    for result in results:
        arc_key = (result.job.pin, result.job.output)
        number = int(result.job.label.split("/")[1])
        by_arc.setdefault(arc_key, {})[(number, result.job.out_edge)] = result
    return {(arc.pin, arc.output): timing_groups(arc, by_arc[(arc.pin, arc.output)]) for arc in arcs}


def cell_model(cell: str, subckt, arcs: list, results: list, area: float) -> CellModel:
    table = truth_table(subckt)
    groups = timing_models(arcs, results)

    pins = []
    for pin in table.inputs:
        rise, fall = pin_capacitances(pin, results)
        pins.append(PinModel(name=pin, direction="input", capacitance=(rise + fall) / 2,
                             rise_capacitance=rise, fall_capacitance=fall))
    for output in table.outputs:
        timings = []
        for arc in arcs:
            if arc.output == output:
                timings += groups[(arc.pin, arc.output)]
        pins.append(PinModel(name=output, direction="output",
                             function=function_string(table.inputs, table.columns[output]),
                             timings=timings))
    return CellModel(name=cell, area=area, pins=pins)


# MAIN JOB

def library_name(variant: str, corner: str) -> str:
    return f"egad_{variant}_{corner}"


def candidate_path(build: Path, variant: str, corner: str) -> Path:
    return build / "candidates" / variant / corner / "egad.lib"


def released_path(build: Path, variant: str, corner: str) -> Path:
    return build / "lib" / variant / corner / "egad.lib"


def characterise_corner(netlist: Netlist, cells: list, corner: Corner, variant: str,
                        build: Path, paths: dict, comment: str, workers: int | None = None) -> dict:
    """Tables of every cell on the netlists given per cell, written as a candidate library."""
    kit = kitlib.read_kit(corner.name, cells, cache_dir=build / "kit")
    areas = kitlib.lef_area(cells)
    jobs = []
    arcs_of = {}
    for cell in cells:
        subckt = netlist.cell(cell)
        arcs_of[cell] = find_arcs(subckt)
        grid = refined_grid(corner.name, cell, kit["cells"][cell])
        jobs += table_jobs(cell, arcs_of[cell], grid, corner, variant, Path(paths[cell]).resolve(),
                           subckt.ports, kit["thresholds"])
    progress = Progress(jobs, f"characterise {corner.name} {variant}")
    results = run_jobs(jobs, build / "runs", workers, progress)

    models = []
    for cell in cells:
        own = [r for r in results if r.job.cell == cell]
        models.append(cell_model(cell, netlist.cell(cell), arcs_of[cell], own, areas[cell]))

    name = library_name(variant, corner.name)
    lib = candidate_path(build, variant, corner.name)
    lib.parent.mkdir(parents=True, exist_ok=True)
    header = dict(kit)
    header["voltage_map"] = {rail: kit["voltage_map"][rail] for rail in ("VPWR", "VGND", "VPB", "VNB")}
    write_library(lib, name, header, models, comment=f"{name}: {comment}")

    tables = build / "char" / variant / f"{corner.name}.json"
    tables.parent.mkdir(parents=True, exist_ok=True)
    tables.write_text(json.dumps([{
        "cell": r.job.cell, "pin": r.job.pin, "output": r.job.output, "state": r.job.state,
        "in_edge": r.job.in_edge, "out_edge": r.job.out_edge, "index_1": r.job.index_1,
        "index_2": r.job.index_2, "delay": r.delay, "slew": r.slew, "capacitance": r.capacitance,
    } for r in results], indent=0))
    return {"candidate": str(lib), "name": name, "cells": cells, "corner": corner.name,
            "variant": variant, "points": sum(len(r.delay) * len(r.delay[0]) for r in results)}


def ports_without_rails(subckt) -> list:
    return [port for port in subckt.ports if port not in RAILS + BODIES]


def load_netlist() -> Netlist:
    return read_netlist(kit_spice())
