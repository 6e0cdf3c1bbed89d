from __future__ import annotations

import math
import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from egad import ROOT
from egad.kit import library as kitlib
from egad.kit.netlist import Netlist, kit_spice, read_netlist, subckt_text

CONFIG = ROOT / "config" / "cells.toml"
GRIDS = ROOT / "config" / "grids"
MISSION = ROOT / "config" / "mission.toml"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
CORNER_NAME = re.compile(r"^(tt|ss|ff|sf|fs)_(n?)(\d+)C_(\d+)v(\d+)$")


class ConfigError(Exception):
    pass


class GridError(Exception):
    pass


class NothingToBuild(Exception):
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


# INVOCATION

@dataclass
class Invocation:
    """The cell list and build folder of the running command, for the hints it prints."""
    cells_file: Path | None = None
    build: Path | None = None


INVOCATION = Invocation()


def command(*words) -> str:
    """An egad command line as the user of this run must type it."""
    line = []
    build = INVOCATION.build
    if build is not None and Path(build).resolve() != (ROOT / "build").resolve():
        line.append(f"EGAD_BUILD={shown(build)}")
    line.append("egad")
    cells_file = INVOCATION.cells_file
    if cells_file is not None and Path(cells_file).resolve() != CONFIG.resolve():
        line += ["--cells-file", shown(cells_file)]
    return " ".join(line + [str(word) for word in words])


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


def split_cells(cells: list, netlist: Netlist) -> tuple:
    """The combinational and the sequential cells of a list, each in list order."""
    from egad.logic.sequential import holds_state

    combinational, sequential = [], []
    for cell in cells:
        (sequential if holds_state(netlist.cell(cell)) else combinational).append(cell)
    return combinational, sequential


def write_cell_netlist(netlist: Netlist, cell: str, folder: Path) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell}.sp"
    path.write_text(cell_text(netlist, cell))
    return path.resolve()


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


def refine_hint(corner: str, cells: list) -> str:
    return f"run {command('refine', '--corner', corner, '--cells', *cells)}"


def refined_grid(config: RunConfig, corner: str, cell: str, kit_cell: dict,
                 grids: dict | None = None) -> tuple:
    """The committed grid of a cell, which must hold every kit index value."""
    path = grid_file(config, corner)
    if not path.is_file():
        raise GridError(f"grid file {shown(path)} not found; {refine_hint(corner, [cell])}")
    grids = read_grids(path) if grids is None else grids
    if cell not in grids:
        raise GridError(f"{shown(path)}: no grid for {cell}; {refine_hint(corner, [cell])}")
    grid = grids[cell]
    for name, axis, kit_axis in zip(("index_1", "index_2"), grid, kit_grid(kit_cell)):
        missing = [x for x in kit_axis if not any(abs(x - y) <= 1e-9 * max(1.0, x) for y in axis)]
        if missing:
            raise GridError(f"{shown(path)}: {cell}: {name} lacks the kit values {missing}")
    return grid


def check_grids(config: RunConfig, cells: list, kit_cells: dict):
    """Every grid of the run's cells at every corner, each fault named in one message.

    kit_cells maps each corner to the kit's cell entries of read_kit.
    """
    faults, missing = [], {}
    for corner, kit in kit_cells.items():
        path = grid_file(config, corner)
        if not path.is_file():
            faults.append(f"grid file {shown(path)} not found")
            missing[corner] = list(cells)
            continue
        grids = read_grids(path)
        absent = [cell for cell in cells if cell not in grids]
        if absent:
            faults.append(f"{shown(path)}: no grid for {', '.join(absent)}")
            missing[corner] = absent
        for cell in cells:
            if cell in grids:
                try:
                    refined_grid(config, corner, cell, kit[cell], grids)
                except GridError as error:
                    faults.append(str(error))
                    missing.setdefault(corner, []).append(cell)
    if not faults:
        return
    lists = {tuple(absent) for absent in missing.values()}
    if len(lists) == 1 and len(missing) == len(kit_cells) == len(config.corners):
        hints = [f"run {command('refine', '--cells', *missing[next(iter(missing))])}"]
    else:
        hints = [refine_hint(corner, absent) for corner, absent in missing.items()]
    raise GridError(f"{'; '.join(faults)}; {' and '.join(hints)}")


# MAIN JOB

def library_name(variant: str, corner: str) -> str:
    return f"egad_{variant}_{corner}"


def candidate_path(build: Path, variant: str, corner: str) -> Path:
    return build / "candidates" / variant / corner / "egad.lib"


def released_path(build: Path, variant: str, corner: str) -> Path:
    return build / "lib" / variant / corner / "egad.lib"


def load_netlist() -> Netlist:
    return read_netlist(kit_spice())
