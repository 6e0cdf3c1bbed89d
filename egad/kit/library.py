from __future__ import annotations

import json
import os
import re
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString, Group, WithUnit

KIT = "sky130A"
LIBRARY = "sky130_fd_sc_hd"
DEFAULT_PDK_ROOT = "/opt/pdk"
CACHE_FORMAT = 3

UNIT_KEYS = ("time_unit", "voltage_unit", "leakage_power_unit", "current_unit",
             "pulling_resistance_unit")
THRESHOLD_KEYS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)
NOMINAL_KEYS = ("nom_voltage", "nom_temperature", "nom_process")
CONDITION_KEYS = ("voltage", "process", "temperature")
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

MODELS_FORMAT = 3
DIRECTIONS = ("input", "output", "inout", "internal")
STATE_KEYS = {
    "ff": ("clocked_on", "next_state"),
    "latch": ("enable", "data_in"),
    "statetable": ("table",),
}
STATE_GROUPS = tuple(STATE_KEYS)
BANK_GROUPS = ("ff_bank", "latch_bank")
CLEAR_PRESET_VALUES = ("L", "H", "N", "T", "X")
SCAN_SIGNALS = {"test_scan_enable": 0, "test_scan_enable_inverted": 1}  # inactive level


class KitError(Exception):
    pass


def pdk_root_path(pdk_root=None) -> Path:
    return Path(pdk_root or os.environ.get("PDK_ROOT") or DEFAULT_PDK_ROOT)


def kit_liberty_path(corner: str, pdk_root=None, kit: str = KIT) -> Path:
    path = (pdk_root_path(pdk_root) / kit / "libs.ref" / LIBRARY / "lib"
            / f"{LIBRARY}__{corner}.lib")
    if not path.is_file():
        raise KitError(f"kit Liberty for corner {corner!r} not found: {path}")
    return path


def kit_lef_path(pdk_root=None, kit: str = KIT) -> Path:
    return pdk_root_path(pdk_root) / kit / "libs.ref" / LIBRARY / "lef" / f"{LIBRARY}.lef"


# VALUE HELPERS

def _text(value) -> str:
    if isinstance(value, EscapedString):
        return value.value
    if isinstance(value, WithUnit):
        return f"{value.value:g}{value.unit}"
    return str(value)


def _required(group: Group, key: str, where: str):
    values = group.get_attributes(key)
    if not values:
        raise KitError(f"{where}: no {key}")
    if len(values) > 1:
        raise KitError(f"{where}: {key} given {len(values)} times")
    return values[0]


def _number(group: Group, key: str, where: str) -> float:
    value = _required(group, key, where)
    try:
        return float(_text(value))
    except ValueError:
        raise KitError(f"{where}: {key} is not a number: {_text(value)!r}") from None


def _index(table: Group, key: str, where: str, templates: dict | None = None) -> list:
    """A table's own index, else its template's, as Liberty allows."""
    if not table.get_attributes(key) and templates is not None and table.args:
        name = _text(table.args[0])
        if name not in templates:
            raise KitError(f"{where}: no {key} and no lu_table_template {name!r}")
        return _index(templates[name], key, f"{where} (template {name})")
    raw = _required(table, key, where)
    parts = raw if isinstance(raw, list) else [raw]
    text = ",".join(_text(part) for part in parts).replace("\\\n", "")
    try:
        values = [float(item) for item in text.split(",") if item.strip()]
    except ValueError:
        raise KitError(f"{where}: {key} is not a list of numbers: {text!r}") from None
    if not values or any(b <= a for a, b in zip(values, values[1:])):
        raise KitError(f"{where}: {key} does not increase strictly: {values}")
    return values


# HEADER

def _units(library: Group, where: str) -> dict:
    units = {key: _text(_required(library, key, where)) for key in UNIT_KEYS}
    load = _required(library, "capacitive_load_unit", where)
    if not isinstance(load, list) or len(load) != 2:
        raise KitError(f"{where}: capacitive_load_unit is not (value, unit): {load!r}")
    try:
        units["capacitive_load_unit"] = [float(_text(load[0])), _text(load[1])]
    except ValueError:
        raise KitError(f"{where}: capacitive_load_unit is not (value, unit): {load!r}") from None
    return units


def _operating_conditions(library: Group, where: str) -> dict:
    name = _text(_required(library, "default_operating_conditions", where))
    groups = [g for g in library.get_groups("operating_conditions")
              if g.args and _text(g.args[0]) == name]
    if len(groups) != 1:
        raise KitError(f"{where}: default_operating_conditions {name!r} "
                       f"matches {len(groups)} operating_conditions groups")
    group = groups[0]
    inner = f"{where}: operating_conditions {name}"
    conditions = {"name": name}
    conditions.update({key: _number(group, key, inner) for key in CONDITION_KEYS})
    conditions["tree_type"] = _text(_required(group, "tree_type", inner))
    return conditions


def _voltage_map(library: Group, where: str) -> dict:
    voltages = {}
    for entry in library.get_attributes("voltage_map"):
        if not isinstance(entry, list) or len(entry) != 2:
            raise KitError(f"{where}: voltage_map entry is not (name, voltage): {entry!r}")
        try:
            voltages[_text(entry[0])] = float(_text(entry[1]))
        except ValueError:
            raise KitError(f"{where}: voltage_map entry is not (name, voltage): {entry!r}") from None
    if not voltages:
        raise KitError(f"{where}: no voltage_map")
    return voltages


# CELLS

def _pin_names(pin: Group, where: str) -> list:
    if not pin.args:
        raise KitError(f"{where}: pin group without a name")
    return [_text(arg) for arg in pin.args]


def _templates(library: Group) -> dict:
    return {_text(group.args[0]): group for group in library.get_groups("lu_table_template")
            if group.args}


def _cell(cell: Group, where: str, templates: dict | None = None) -> dict:
    pins = {}
    functions = {}
    arcs = {}

    for pin in cell.get_groups("pin"):
        names = _pin_names(pin, where)
        for name in names:
            pins[name] = _text(_required(pin, "direction", f"{where} pin {name}"))
            if "function" in pin:
                functions[name] = _text(pin["function"])

        for timing in pin.get_groups("timing"):
            related = _text(_required(timing, "related_pin", f"{where} pin {names[0]}"))
            for table in timing.groups:
                if table.group_name not in DELAY_TABLES:
                    continue
                # a scalar table (a three-state disable's transition) has no grid
                if table.args and _text(table.args[0]) == "scalar":
                    continue
                for output in names:
                    for source in related.split():
                        label = f"{where} arc {source}->{output} {table.group_name}"
                        grid = (tuple(_index(table, "index_1", label, templates)),
                                tuple(_index(table, "index_2", label, templates)))
                        arcs.setdefault((source, output), set()).add(grid)

    for (source, output), grids in arcs.items():
        if len(grids) > 1:
            raise KitError(f"{where}: arc {source}->{output} has {len(grids)} "
                           f"different index sets among its delay tables")

    distinct = {next(iter(grids)) for grids in arcs.values()}
    entry = {"pins": pins, "shipped_function": functions, "grid": None, "arc_grids": {}}
    if len(distinct) == 1:
        index_1, index_2 = distinct.pop()
        entry["grid"] = {"index_1": list(index_1), "index_2": list(index_2)}
    else:
        for (source, output), grids in sorted(arcs.items()):
            index_1, index_2 = next(iter(grids))
            entry["arc_grids"].setdefault(output, {})[source] = {
                "index_1": list(index_1), "index_2": list(index_2)}
    return entry


def _parse(path: Path) -> Group:
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"cannot read kit Liberty {path}: {error}") from None

    try:
        library = parse_liberty(text)
    except Exception as error:  # the parser raises assorted types on bad input
        raise KitError(f"kit Liberty {path} does not parse: {error}") from None
    if library.group_name != "library" or not library.args:
        raise KitError(f"kit Liberty {path} does not hold a named library group")
    return library


def scan_kit_liberty(path, cells) -> dict:
    """Header and per-cell pins, functions and grids of one kit Liberty file."""
    path = Path(path)
    library = _parse(path)

    where = str(path)
    kit = {
        "library": _text(library.args[0]),
        "source": str(path),
        "units": _units(library, where),
        "thresholds": {key: _number(library, key, where) for key in THRESHOLD_KEYS},
    }
    kit.update({key: _number(library, key, where) for key in NOMINAL_KEYS})
    kit["operating_conditions"] = _operating_conditions(library, where)
    kit["voltage_map"] = _voltage_map(library, where)

    groups = {}
    for group in library.get_groups("cell"):
        if group.args:
            groups.setdefault(_text(group.args[0]), group)
    kit["cells"] = {}
    templates = _templates(library)
    for name in cells:
        if name not in groups:
            raise KitError(f"cell {name} not in kit Liberty {path}")
        kit["cells"][name] = _cell(groups[name], f"{path}: cell {name}", templates)
    return kit


# CACHE

def _load_cache(cache: Path, source: Path):
    try:
        kit = json.loads(cache.read_text())
    except (OSError, ValueError):
        return None
    if not isinstance(kit, dict) or kit.get("format") != CACHE_FORMAT:
        return None
    if kit.get("source") != str(source) or not isinstance(kit.get("cells"), dict):
        return None
    return kit


def _subset(kit: dict, cells) -> dict:
    result = {key: value for key, value in kit.items() if key not in ("cells", "format")}
    result["cells"] = {name: kit["cells"][name] for name in cells}
    return result


def read_kit(corner: str, cells, cache_dir="build/kit", pdk_root=None, kit: str = KIT) -> dict:
    source = Path(os.path.abspath(kit_liberty_path(corner, pdk_root, kit)))
    cells = list(dict.fromkeys(cells))
    cache = Path(cache_dir) / f"{corner}.json"

    cached = _load_cache(cache, source) if cache.is_file() else None
    if cached is not None:
        fresh = cache.stat().st_mtime > source.stat().st_mtime
        if fresh and all(name in cached["cells"] for name in cells):
            return _subset(cached, cells)

    # Keep the cells of the old cache so that callers with other cell lists
    # do not force another full parse of the kit file.
    wanted = list(cached["cells"]) if cached is not None else []
    wanted += [name for name in cells if name not in wanted]
    scanned = scan_kit_liberty(source, wanted)
    scanned["corner"] = corner
    scanned["format"] = CACHE_FORMAT

    cache.parent.mkdir(parents=True, exist_ok=True)
    partial = cache.with_name(f".{cache.name}.{os.getpid()}")
    partial.write_text(json.dumps(scanned, indent=1) + "\n")
    os.replace(partial, cache)
    return _subset(scanned, cells)


def arc_grid(kit_cell: dict, related_pin: str, output: str) -> tuple:
    """Kit index_1 and index_2 of one arc, from a cell entry of read_kit."""
    if kit_cell["grid"] is not None:
        grid = kit_cell["grid"]
    else:
        try:
            grid = kit_cell["arc_grids"][output][related_pin]
        except KeyError:
            raise KitError(f"kit has no delay tables for arc {related_pin}->{output}") from None
    return list(grid["index_1"]), list(grid["index_2"])


# LOGIC MODELS

def _optional(group: Group, key: str, where: str):
    values = group.get_attributes(key)
    if len(values) > 1:
        raise KitError(f"{where}: {key} given {len(values)} times")
    return _text(values[0]) if values else None


def _choice(group: Group, key: str, where: str, allowed, default=None):
    value = _optional(group, key, where)
    if value is None:
        if default is None:
            raise KitError(f"{where}: no {key}")
        return default
    if value not in allowed:
        raise KitError(f"{where}: {key} {value!r} is not one of {', '.join(allowed)}")
    return value


def _state(cell: Group, where: str):
    for kind in BANK_GROUPS:
        if cell.get_groups(kind):
            raise KitError(f"{where}: {kind} groups are not supported")
    # Only the cell's own groups are read. The scan flops repeat their ff inside
    # test_cell, and that copy describes the same state.
    groups = [group for group in cell.groups if group.group_name in STATE_GROUPS]
    if not groups:
        return None
    if len(groups) > 1:
        kinds = ", ".join(group.group_name for group in groups)
        raise KitError(f"{where}: {len(groups)} state groups ({kinds})")

    group = groups[0]
    kind = group.group_name
    names = [_text(arg) for arg in group.args]
    inner = f"{where} {kind} ({', '.join(names)})"
    attributes = {}
    for attribute in group.attributes:
        if attribute.name in attributes:
            raise KitError(f"{inner}: {attribute.name} given more than once")
        attributes[attribute.name] = _text(attribute.value)

    if len(names) != 2:
        raise KitError(f"{inner}: {len(names)} names where exactly 2 are needed")
    for key in STATE_KEYS[kind]:
        if key not in attributes:
            raise KitError(f"{inner}: no {key}")
    for key in ("clear_preset_var1", "clear_preset_var2"):
        if key not in attributes:
            continue
        if attributes[key] not in CLEAR_PRESET_VALUES:
            raise KitError(f"{inner}: {key} {attributes[key]!r} is not one of "
                           f"{', '.join(CLEAR_PRESET_VALUES)}")
        # The value only applies while clear and preset are both asserted.
        if "clear" not in attributes or "preset" not in attributes:
            raise KitError(f"{inner}: {key} given without both clear and preset")
    return {"kind": kind, "names": names, "attributes": attributes}


def _model(cell: Group, where: str) -> dict:
    pins = {}
    timing = []
    for pin in cell.get_groups("pin"):
        names = _pin_names(pin, where)
        inner = f"{where} pin {names[0]}"
        entry = {
            "direction": _choice(pin, "direction", inner, DIRECTIONS),
            "function": _optional(pin, "function", inner),
            "state_function": _optional(pin, "state_function", inner),
            "three_state": _optional(pin, "three_state", inner),
            "clock": _choice(pin, "clock", inner, ("true", "false"), default="false") == "true",
            "related_power_pin": _optional(pin, "related_power_pin", inner),
            "related_ground_pin": _optional(pin, "related_ground_pin", inner),
        }
        for name in names:
            if name in pins:
                raise KitError(f"{where}: pin {name} given twice")
            pins[name] = dict(entry)

        for group in pin.get_groups("timing"):
            related = _text(_required(group, "related_pin", inner)).split()
            if not related:
                raise KitError(f"{inner}: empty related_pin")
            arc = {
                "timing_type": _optional(group, "timing_type", inner) or "combinational",
                "timing_sense": _optional(group, "timing_sense", inner),
                "when": _optional(group, "when", inner),
            }
            for name in names:
                for source in related:
                    timing.append({"pin": name, "related_pin": source, **arc})

    pg_pins = {}
    for pin in cell.get_groups("pg_pin"):
        for name in _pin_names(pin, where):
            if name in pg_pins:
                raise KitError(f"{where}: pg_pin {name} given twice")
            pg_pins[name] = _text(_required(pin, "pg_type", f"{where} pg_pin {name}"))

    return {"pins": pins, "pg_pins": pg_pins, "state": _state(cell, where), "timing": timing,
            "nextstate_type": _marks(cell.get_groups("pin"), "nextstate_type", where),
            "test_cell": _test_cell(cell, where),
            "clock_gating": _optional(cell, "clock_gating_integrated_cell", where)}


def _marks(pins: list, key: str, where: str) -> dict:
    found = {}
    for pin in pins:
        names = _pin_names(pin, where)
        value = _optional(pin, key, f"{where} pin {names[0]}")
        if value is not None:
            found.update(dict.fromkeys(names, value))
    return found


def _test_cell(cell: Group, where: str):
    """signal_type per pin of the cell's test_cell group, None for a cell without one."""
    groups = cell.get_groups("test_cell")
    if not groups:
        return None
    if len(groups) > 1:
        raise KitError(f"{where}: {len(groups)} test_cell groups")
    inner = f"{where} test_cell"
    pins = groups[0].get_groups("pin")
    found = dict.fromkeys((name for pin in pins for name in _pin_names(pin, inner)))
    found.update(_marks(pins, "signal_type", inner))
    return found


def scan_kit_models(path) -> dict:
    """Pins, supplies, state and timing arcs of every cell in one kit Liberty file."""
    path = Path(path)
    library = _parse(path)

    cells = {}
    for group in library.get_groups("cell"):
        if not group.args:
            raise KitError(f"{path}: cell group without a name")
        name = _text(group.args[0])
        if name in cells:
            raise KitError(f"{path}: cell {name} given twice")
        cells[name] = _model(group, f"{path}: cell {name}")
    return {"source": str(path), "library": _text(library.args[0]), "cells": cells}


def read_kit_models(corner: str, cache_dir="build/kit", pdk_root=None, kit: str = KIT) -> dict:
    source = Path(os.path.abspath(kit_liberty_path(corner, pdk_root, kit)))
    cache = Path(cache_dir) / f"models_{corner}.json"

    if cache.is_file() and cache.stat().st_mtime > source.stat().st_mtime:
        try:
            cached = json.loads(cache.read_text())
        except (OSError, ValueError):
            cached = None
        if (isinstance(cached, dict) and cached.get("format") == MODELS_FORMAT
                and cached.get("source") == str(source) and isinstance(cached.get("cells"), dict)):
            del cached["format"]
            return cached

    models = scan_kit_models(source)
    cache.parent.mkdir(parents=True, exist_ok=True)
    partial = cache.with_name(f".{cache.name}.{os.getpid()}")
    partial.write_text(json.dumps({**models, "format": MODELS_FORMAT}) + "\n")
    os.replace(partial, cache)
    return models


@dataclass(frozen=True)
class ScanEnable:
    pin: str
    inactive: int
    marks: str                    # the kit marks it was found from


def scan_enable(cell: str, entry: dict) -> ScanEnable | None:
    """The scan enable of one cell entry of read_kit_models, from the signal_type of its
    test_cell group and the nextstate_type of its own pin, which must agree."""
    own = entry["nextstate_type"]
    marked = [pin for pin, kind in own.items() if kind == "scan_enable"]
    test = entry["test_cell"]
    if test is None:
        if marked:
            raise KitError(f"{cell}: pin {', '.join(marked)} has nextstate_type scan_enable, but "
                           "the cell has no test_cell group to give its active level")
        return None

    found = [pin for pin, kind in test.items() if kind in SCAN_SIGNALS]
    if not found:
        raise KitError(f"{cell}: its test_cell group gives no pin signal_type "
                       f"{' or '.join(SCAN_SIGNALS)}, so its scan enable is not found")
    if len(found) > 1:
        raise KitError(f"{cell}: its test_cell group gives {' and '.join(found)} a scan "
                       "enable's signal_type, where one pin is expected")
    pin = found[0]
    for other in marked:
        if other != pin:
            raise KitError(f"{cell}: pin {other} has nextstate_type scan_enable, but the "
                           f"test_cell group marks {pin} as the scan enable ({test[pin]}) and "
                           f"{other} as {test.get(other) or 'nothing'}")
    if own.get(pin, "scan_enable") != "scan_enable":
        raise KitError(f"{cell}: the test_cell group marks {pin} as the scan enable "
                       f"({test[pin]}), but the pin has nextstate_type {own[pin]}")
    if entry["pins"].get(pin, {}).get("direction") != "input":
        raise KitError(f"{cell}: the test_cell group marks {pin} as the scan enable, which is "
                       "not an input pin of the cell")
    marks = f'test_cell signal_type "{test[pin]}"'
    if pin in own:
        marks = f'nextstate_type "scan_enable" and {marks}'
    return ScanEnable(pin, SCAN_SIGNALS[test[pin]], marks)


def supplies(entry: dict) -> dict:
    """pg_pin names of one cell entry of read_kit_models, by pg_type."""
    result = {}
    for name, kind in entry["pg_pins"].items():
        result.setdefault(kind, []).append(name)
    return result


# LEF

_MACRO = re.compile(r"^\s*MACRO\s+(\S+)\s*$")
_SIZE = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;\s*$")
_END = re.compile(r"^\s*END\s+(\S+)\s*$")


def lef_area(cells, lef_path=None) -> dict:
    path = Path(lef_path) if lef_path is not None else kit_lef_path()
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"cannot read kit LEF {path}: {error}") from None

    sizes = {}
    macro = None
    for number, line in enumerate(lines, start=1):
        if macro is None:
            match = _MACRO.match(line)
            if match:
                macro = match.group(1)
            continue
        match = _END.match(line)
        if match and match.group(1) == macro:
            macro = None
            continue
        if line.lstrip().startswith("SIZE") and macro not in sizes:
            match = _SIZE.match(line)
            if not match:
                raise KitError(f"{path}:{number}: SIZE of {macro} is not 'SIZE W BY H ;'")
            try:
                sizes[macro] = (float(match.group(1)), float(match.group(2)))
            except ValueError:
                raise KitError(f"{path}:{number}: SIZE of {macro} is not numeric") from None

    areas = {}
    for name in cells:
        if name not in sizes:
            raise KitError(f"cell {name} has no MACRO with SIZE in kit LEF {path}")
        width, height = sizes[name]
        # LEF coordinates sit on a 1 nm grid, so six decimals hold the exact product.
        areas[name] = round(width * height, 6)
    return areas
