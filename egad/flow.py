from __future__ import annotations

import math
import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from egad import kitlib
from egad.characterise import TableJob
from egad.function import function_string, truth_table
from egad.liberty import CellModel, PinModel, TimingModel
from egad.netlist import BODIES, RAILS, Netlist, kit_spice, read_netlist, subckt_text

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "config" / "cells.toml"
GRIDS = ROOT / "config" / "grids"
MISSION = ROOT / "config" / "mission.toml"
OPPOSITE = {"rise": "fall", "fall": "rise"}
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
CORNER_NAME = re.compile(r"^(tt|ss|ff|sf|fs)_(n?)(\d+)C_(\d+)v(\d+)$")


class ConfigError(Exception):
    pass


class GridError(Exception):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    held_back: str | None = None        # reason, when the release leaves the corner out


@dataclass
class RunConfig:
    """A cell list with its corners, and the grid folder and mission profile it runs with."""
    path: Path
    cells: list
    corners: list
    grids: Path = GRIDS
    mission: Path = MISSION

    @property
    def committed(self) -> bool:
        """The project's own list, whose products are the committed reports."""
        return self.path.resolve() == CONFIG.resolve()

    def corner(self, name: str) -> Corner:
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise ConfigError(f"{shown(self.path)}: no corner {name}")


def shown(path) -> str:
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def stored(path) -> str:
    """A path as the build's records keep it, relative to the project root."""
    return os.path.relpath(Path(path).resolve(), ROOT)


def from_record(text: str) -> Path:
    return (ROOT / text).resolve()


def _config_number(where: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ConfigError(f"{where} is {value!r}, not a number")
    return float(value)


def name_conditions(name: str) -> tuple:
    """Process, temperature and supply that a kit corner name spells, as tt_025C_1v80."""
    match = CORNER_NAME.match(name)
    if match is None:
        raise ConfigError(f"corner {name} is not named as the kit names its corners "
                          "(process_temperatureC_supply, as tt_025C_1v80)")
    process, minus, degrees, volts, fraction = match.groups()
    temp = -float(degrees) if minus else float(degrees)
    return process, temp, float(f"{volts}.{fraction}")


def _corner(path: str, name: str, entry) -> Corner:
    where = f"{path}: corner {name}"
    if not isinstance(entry, dict):
        raise ConfigError(f"{where} is not a table")
    strangers = sorted(set(entry) - {"process", "vdd", "temp", "held_back"})
    if strangers:
        raise ConfigError(f"{where}: unknown key {', '.join(strangers)}")
    for key in ("process", "vdd", "temp"):
        if key not in entry:
            raise ConfigError(f"{where}: no '{key}'")
    process = entry["process"]
    if process not in PROCESSES:
        raise ConfigError(f"{where}: process {process!r} is not one of {', '.join(PROCESSES)}")
    vdd = _config_number(f"{where}: vdd", entry["vdd"])
    temp = _config_number(f"{where}: temp", entry["temp"])
    try:
        kitlib.kit_liberty_path(name)
    except kitlib.KitError:
        raise ConfigError(f"{where}: the kit ships no Liberty of that corner") from None
    try:
        spelled = name_conditions(name)
    except ConfigError as error:
        raise ConfigError(f"{where}: {error}") from None
    if spelled != (process, temp, vdd):
        raise ConfigError(f"{where}: process {process}, {vdd:g} V and {temp:g} C differ from the "
                          f"name's {spelled[0]}, {spelled[2]:g} V and {spelled[1]:g} C")
    held_back = entry.get("held_back")
    if held_back is not None and (not isinstance(held_back, str) or not held_back.strip()):
        raise ConfigError(f"{where}: held_back must be the reason, as text")
    return Corner(name, process, vdd, temp, held_back)


def _config_path(path: Path, entry, key: str, default: Path) -> Path:
    if entry is None:
        return default
    if not isinstance(entry, str) or not entry.strip():
        raise ConfigError(f"{shown(path)}: {key} is {entry!r}, not a path")
    found = Path(entry) if Path(entry).is_absolute() else (ROOT / entry)
    return found.resolve()


def load_config(path: Path = CONFIG) -> RunConfig:
    """The cell list of a run, refused with the file and fault named."""
    path = Path(path)
    where = shown(path)
    if not path.is_file():
        raise ConfigError(f"cell list {where} not found")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ConfigError(f"{where}: {error}") from None
    unknown = sorted(set(data) - {"cells", "corners", "grids", "mission"})
    if unknown:
        raise ConfigError(f"{where}: unknown key {', '.join(unknown)}")
    for key in ("cells", "corners"):
        if key not in data:
            raise ConfigError(f"{where}: no '{key}'")
    cells = data["cells"]
    if not isinstance(cells, list) or not cells or not all(isinstance(c, str) and c for c in cells):
        raise ConfigError(f"{where}: cells must be a list of one or more cell names")
    twice = sorted({cell for cell in cells if cells.count(cell) > 1})
    if twice:
        raise ConfigError(f"{where}: {', '.join(twice)} listed twice")
    if not isinstance(data["corners"], dict) or not data["corners"]:
        raise ConfigError(f"{where}: corners must hold one or more [corners.NAME] tables")
    corners = [_corner(where, name, entry) for name, entry in data["corners"].items()]
    return RunConfig(path, list(cells), corners,
                     _config_path(path, data.get("grids"), "grids", GRIDS),
                     _config_path(path, data.get("mission"), "mission", MISSION))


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

GRID_KEYS = {"index_1", "index_2", "added", "kit_grid_worst_between", "worst_between"}


def grid_file(config: RunConfig, corner: str) -> Path:
    return config.grids / f"{corner}.toml"


def kit_grid(kit_cell: dict) -> tuple:
    grids = {tuple(map(tuple, kitlib.arc_grid(kit_cell, pin, output)))
             for output, pins in (kit_cell.get("arc_grids") or {}).items() for pin in pins}
    if kit_cell.get("grid") is not None:
        grids.add((tuple(kit_cell["grid"]["index_1"]), tuple(kit_cell["grid"]["index_2"])))
    if len(grids) != 1:
        raise kitlib.KitError(f"kit grids of the cell differ between arcs: {sorted(grids)}")
    index_1, index_2 = grids.pop()
    return list(index_1), list(index_2)


def _grid_axis(where: str, entry: dict, name: str) -> list:
    if name not in entry:
        raise GridError(f"{where}: no {name}")
    axis = entry[name]
    if not isinstance(axis, list) or len(axis) < 2:
        raise GridError(f"{where}: {name} is not a list of two or more numbers")
    for value in axis:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise GridError(f"{where}: {name} holds {value!r}, not a number")
        if value <= 0:
            raise GridError(f"{where}: {name} holds {value!r}, not above 0")
    if any(b <= a for a, b in zip(axis, axis[1:])):
        raise GridError(f"{where}: {name} does not increase")
    return [float(value) for value in axis]


def read_grids(path: Path) -> dict:
    """Every grid of a grid file, each checked; a fault names the file and the cell."""
    where = shown(path)
    if not Path(path).is_file():
        raise GridError(f"grid file {where} not found")
    try:
        data = tomllib.loads(Path(path).read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise GridError(f"{where}: {error}") from None
    grids = {}
    for cell, entry in data.items():
        if not isinstance(entry, dict):
            raise GridError(f"{where}: {cell} is not a [{cell}] table")
        strangers = sorted(set(entry) - GRID_KEYS)
        if strangers:
            raise GridError(f"{where}: {cell}: unknown key {', '.join(strangers)}")
        grids[cell] = tuple(_grid_axis(f"{where}: {cell}", entry, name)
                            for name in ("index_1", "index_2"))
    return grids


def refine_hint(config: RunConfig, corner: str, cells: list) -> str:
    option = "" if config.committed else f" --cells-file {shown(config.path)}"
    return f"run egad{option} refine --corner {corner} --cells {' '.join(cells)}"


def refined_grid(config: RunConfig, corner: str, cell: str, kit_cell: dict,
                 grids: dict | None = None) -> tuple:
    """The committed grid of a cell, which must hold every kit index value."""
    path = grid_file(config, corner)
    if not path.is_file():
        raise GridError(f"grid file {shown(path)} not found; {refine_hint(config, corner, [cell])}")
    grids = read_grids(path) if grids is None else grids
    if cell not in grids:
        raise GridError(f"{shown(path)}: no grid for {cell}; {refine_hint(config, corner, [cell])}")
    grid = grids[cell]
    for name, axis, kit_axis in zip(("index_1", "index_2"), grid, kit_grid(kit_cell)):
        missing = [x for x in kit_axis if not any(abs(x - y) <= 1e-9 * max(1.0, x) for y in axis)]
        if missing:
            raise GridError(f"{shown(path)}: {cell}: {name} lacks the kit values {missing}")
    return grid


# ASSEMBLY

def timing_groups(arc, results: dict) -> list:
    """Timing groups of one arc from its table results, keyed (state number, output edge).

    An arc with one sensitising state is one group without a when. An arc with several
    states, unate or not, is one group per state, so that no table mixes states.
    """
    groups = []
    for number, sense in enumerate(arc.state_senses):
        tables = {}
        for out_edge in ("rise", "fall"):
            result = results[(number, out_edge)]
            grid = (result.job.index_1, result.job.index_2)
            tables["cell_" + out_edge] = (*grid, result.delay)
            tables[out_edge + "_transition"] = (*grid, result.slew)
        single = len(arc.states) == 1
        groups.append(TimingModel(related_pin=arc.pin, timing_sense=sense,
                                  when=None if single else arc.when(number),
                                  sdf_cond=None if single else arc.sdf_cond(number),
                                  tables=tables))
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


def ports_without_rails(subckt) -> list:
    return [port for port in subckt.ports if port not in RAILS + BODIES]


def load_netlist() -> Netlist:
    return read_netlist(kit_spice())
