from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from liberty.types import Attribute, EscapedString, Group

from egad.kit.library import NOMINAL_KEYS, THRESHOLD_KEYS, UNIT_KEYS

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SENSES = ("positive_unate", "negative_unate", "non_unate")
DIRECTIONS = ("input", "output", "inout", "internal")
PG_PINS = (("VPWR", "primary_power"), ("VGND", "primary_ground"),
           ("VPB", "nwell"), ("VNB", "pwell"))
SIGNIFICANT_DIGITS = 7


class LibertyWriteError(Exception):
    pass


# MODELS

@dataclass
class TimingModel:
    related_pin: str
    timing_sense: str
    timing_type: str = "combinational"
    when: str | None = None
    sdf_cond: str | None = None
    tables: dict = field(default_factory=dict)  # name -> (index_1, index_2, values)


@dataclass
class PinModel:
    name: str
    direction: str
    capacitance: float | None = None
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None
    function: str | None = None
    max_transition: float | None = None
    max_capacitance: float | None = None
    timings: list = field(default_factory=list)


@dataclass
class CellModel:
    name: str
    area: float
    pins: list
    leakage: float | dict | None = None  # cell value, or when -> value per state


# NUMBERS

def number(value) -> str:
    value = float(value)
    if value == 0.0:
        return "0"
    return np.format_float_positional(value, precision=SIGNIFICANT_DIGITS, unique=False,
                                      fractional=False, trim="-")


def _finite(value, where: str) -> float:
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise LibertyWriteError(f"{where}: not a number: {value!r}") from None
    if not math.isfinite(value):
        raise LibertyWriteError(f"{where}: not finite: {value!r}")
    return value


def _row(values) -> EscapedString:
    return EscapedString(", ".join(number(v) for v in values))


# TABLES

def _axis(values, where: str) -> list:
    try:
        axis = [float(v) for v in values]
    except (TypeError, ValueError):
        raise LibertyWriteError(f"{where}: not a list of numbers") from None
    if not axis:
        raise LibertyWriteError(f"{where}: empty")
    if not all(math.isfinite(v) for v in axis):
        raise LibertyWriteError(f"{where}: holds a value that is not finite: {axis}")
    if any(b <= a for a, b in zip(axis, axis[1:])):
        raise LibertyWriteError(f"{where}: does not increase strictly: {axis}")
    return axis


def checked_table(cell: str, pin: str, name: str, table) -> tuple:
    where = f"cell {cell} pin {pin} table {name}"
    try:
        index_1, index_2, values = table
    except (TypeError, ValueError):
        raise LibertyWriteError(f"{where}: not (index_1, index_2, values)") from None
    index_1 = _axis(index_1, f"{where} index_1")
    index_2 = _axis(index_2, f"{where} index_2")

    try:
        rows = [list(row) for row in values]
    except TypeError:
        raise LibertyWriteError(f"{where}: values is not two-dimensional") from None
    lengths = sorted({len(row) for row in rows})
    if len(lengths) > 1:
        raise LibertyWriteError(f"{where}: ragged values, row lengths {lengths}")
    if len(rows) != len(index_1) or lengths != [len(index_2)]:
        raise LibertyWriteError(f"{where}: values are {len(rows)}x{lengths} "
                                f"for a {len(index_1)}x{len(index_2)} grid")
    try:
        array = np.array(rows, dtype=float)
    except (TypeError, ValueError):
        raise LibertyWriteError(f"{where}: values are not all numbers") from None
    if not np.isfinite(array).all():
        bad = [tuple(int(i) for i in point) for point in np.argwhere(~np.isfinite(array))]
        raise LibertyWriteError(f"{where}: values not finite at (row, column) {bad}")
    return index_1, index_2, array


def template_name(index_1, index_2) -> str:
    return f"del_1_{len(index_1)}_{len(index_2)}"


def _template(shape: tuple) -> Group:
    rows, columns = shape
    return Group("lu_table_template", [template_name(range(rows), range(columns))], attributes=[
        Attribute("variable_1", "input_net_transition"),
        Attribute("variable_2", "total_output_net_capacitance"),
        Attribute("index_1", [_row(range(1, rows + 1))]),
        Attribute("index_2", [_row(range(1, columns + 1))]),
    ])


def _table_group(name: str, table: tuple) -> Group:
    index_1, index_2, array = table
    return Group(name, [template_name(index_1, index_2)], attributes=[
        Attribute("index_1", [_row(index_1)]),
        Attribute("index_2", [_row(index_2)]),
        Attribute("values", [_row(row) for row in array]),
    ])


# CELLS

def _timing_group(cell: CellModel, pin: PinModel, timing: TimingModel, inputs: set,
                  shapes: set) -> Group:
    where = f"cell {cell.name} pin {pin.name} timing from {timing.related_pin}"
    if timing.related_pin not in inputs:
        raise LibertyWriteError(f"{where}: related_pin is not an input of the cell")
    if timing.timing_sense not in SENSES:
        raise LibertyWriteError(f"{where}: timing_sense {timing.timing_sense!r} "
                                f"is none of {', '.join(SENSES)}")
    unknown = sorted(set(timing.tables) - set(TABLES))
    if unknown:
        raise LibertyWriteError(f"{where}: unknown tables {unknown}")

    attributes = [
        Attribute("related_pin", EscapedString(timing.related_pin)),
        Attribute("timing_sense", timing.timing_sense),
        Attribute("timing_type", timing.timing_type),
    ]
    if timing.when is not None:
        attributes.append(Attribute("when", EscapedString(timing.when)))
    if timing.sdf_cond is not None:
        attributes.append(Attribute("sdf_cond", EscapedString(timing.sdf_cond)))

    groups = []
    for name in TABLES:
        if name not in timing.tables:
            raise LibertyWriteError(f"cell {cell.name} pin {pin.name} table {name}: "
                                    f"missing from timing from {timing.related_pin}")
        table = checked_table(cell.name, pin.name, name, timing.tables[name])
        shapes.add(table[2].shape)
        groups.append(_table_group(name, table))
    return Group("timing", [], attributes=attributes, groups=groups)


def _pin_group(cell: CellModel, pin: PinModel, inputs: set, shapes: set) -> Group:
    where = f"cell {cell.name} pin {pin.name}"
    if pin.direction not in DIRECTIONS:
        raise LibertyWriteError(f"{where}: direction {pin.direction!r} "
                                f"is none of {', '.join(DIRECTIONS)}")
    attributes = [
        Attribute("direction", pin.direction),
        Attribute("related_power_pin", EscapedString("VPWR")),
        Attribute("related_ground_pin", EscapedString("VGND")),
    ]
    for key in ("capacitance", "rise_capacitance", "fall_capacitance",
                "max_transition", "max_capacitance"):
        value = getattr(pin, key)
        if value is not None:
            attributes.append(Attribute(key, number(_finite(value, f"{where} {key}"))))
    if pin.function is not None:
        attributes.append(Attribute("function", EscapedString(pin.function)))

    groups = [_timing_group(cell, pin, timing, inputs, shapes) for timing in pin.timings]
    return Group("pin", [pin.name], attributes=attributes, groups=groups)


def _leakage(cell: CellModel) -> tuple:
    where = f"cell {cell.name} leakage"
    if cell.leakage is None:
        return [], []
    if not isinstance(cell.leakage, dict):
        return [Attribute("cell_leakage_power", number(_finite(cell.leakage, where)))], []
    if not cell.leakage:
        raise LibertyWriteError(f"{where}: no states")

    # The state-independent value is the mean over states, taking every
    # input state as equally likely.
    states = {when: _finite(value, f"{where} when {when}") for when, value in cell.leakage.items()}
    mean = sum(states.values()) / len(states)
    groups = [Group("leakage_power", [], attributes=[
        Attribute("when", EscapedString(when)), Attribute("value", number(value))])
        for when, value in states.items()]
    return [Attribute("cell_leakage_power", number(mean))], groups


def _cell_group(cell: CellModel, shapes: set) -> Group:
    if not cell.pins:
        raise LibertyWriteError(f"cell {cell.name}: no pins")
    names = [pin.name for pin in cell.pins]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise LibertyWriteError(f"cell {cell.name}: pins given twice: {repeated}")
    area = _finite(cell.area, f"cell {cell.name} area")
    if area <= 0:
        raise LibertyWriteError(f"cell {cell.name} area: not positive: {area}")

    inputs = {pin.name for pin in cell.pins if pin.direction in ("input", "inout")}
    leakage_attributes, leakage_groups = _leakage(cell)
    attributes = [Attribute("area", number(area))] + leakage_attributes
    groups = list(leakage_groups)
    for name, kind in PG_PINS:
        groups.append(Group("pg_pin", [name], attributes=[
            Attribute("pg_type", kind), Attribute("voltage_name", EscapedString(name))]))
    groups += [_pin_group(cell, pin, inputs, shapes) for pin in cell.pins]
    return Group("cell", [cell.name], attributes=attributes, groups=groups)


# HEADER

def _header_value(header: dict, path: tuple):
    value = header
    for key in path:
        if not isinstance(value, dict) or key not in value:
            raise LibertyWriteError(f"header: no {'.'.join(path)}")
        value = value[key]
    return value


def _header(header: dict) -> tuple:
    attributes = [Attribute("delay_model", "table_lookup")]
    for key in UNIT_KEYS:
        attributes.append(Attribute(key, EscapedString(_header_value(header, ("units", key)))))
    load = _header_value(header, ("units", "capacitive_load_unit"))
    try:
        scale, unit = load
    except (TypeError, ValueError):
        raise LibertyWriteError(f"header: capacitive_load_unit is not (value, unit): {load!r}") from None
    scale = _finite(scale, "header capacitive_load_unit")
    attributes.append(Attribute("capacitive_load_unit", [number(scale), unit]))

    for key in THRESHOLD_KEYS:
        value = _header_value(header, ("thresholds", key))
        attributes.append(Attribute(key, number(_finite(value, f"header {key}"))))
    for key in NOMINAL_KEYS:
        value = _header_value(header, (key,))
        attributes.append(Attribute(key, number(_finite(value, f"header {key}"))))

    name = _header_value(header, ("operating_conditions", "name"))
    attributes.append(Attribute("default_operating_conditions", EscapedString(name)))
    condition_attributes = []
    for key in ("process", "temperature", "voltage"):
        value = _header_value(header, ("operating_conditions", key))
        condition_attributes.append(Attribute(key, number(_finite(value, f"header operating_conditions {key}"))))
    condition_attributes.append(Attribute("tree_type", EscapedString(
        _header_value(header, ("operating_conditions", "tree_type")))))

    voltages = _header_value(header, ("voltage_map",))
    missing = [name for name, _ in PG_PINS if name not in voltages]
    if missing:
        raise LibertyWriteError(f"header: voltage_map lacks {', '.join(missing)}")
    for rail, value in voltages.items():
        attributes.append(Attribute("voltage_map", [rail, number(_finite(value, f"header voltage_map {rail}"))]))

    groups = [Group("operating_conditions", [name], attributes=condition_attributes)]
    return attributes, groups


# WRITER

def library_text(name: str, header: dict, cells, comment: str | None = None) -> str:
    cells = list(cells)
    if not cells:
        raise LibertyWriteError(f"library {name}: no cells")
    names = [cell.name for cell in cells]
    repeated = sorted({cell for cell in names if names.count(cell) > 1})
    if repeated:
        raise LibertyWriteError(f"library {name}: cells given twice: {repeated}")

    attributes, groups = _header(header)
    shapes = set()
    cell_groups = [_cell_group(cell, shapes) for cell in cells]
    groups += [_template(shape) for shape in sorted(shapes)]
    groups += cell_groups
    text = str(Group("library", [name], attributes=attributes, groups=groups)) + "\n"

    # liberty-parser drops comments, so the header comment is plain text
    # ahead of the library group.
    if comment is not None:
        if "*/" in comment:
            raise LibertyWriteError(f"library {name}: comment holds '*/'")
        text = "/*\n" + "".join(f" * {line}".rstrip() + "\n" for line in comment.splitlines()) + " */\n" + text
    return text


def write_library(path, name: str, header: dict, cells, comment: str | None = None) -> Path:
    text = library_text(name, header, cells, comment)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
