from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from egad.timing.interp import bilinear

TIMING = re.compile(r"\btiming\s*\(\s*\)\s*\{")
PIN = re.compile(r"\bpin\s*\(\s*\"?([\w\[\]]+)\"?\s*\)\s*\{")


class SamePathError(Exception):
    pass


# LIBERTY TEXT

def closing(text: str, start: int) -> int:
    """Index just past the brace that closes the first '{' at or after start."""
    depth, k, opened = 0, start, False
    while k < len(text):
        char = text[k]
        if char == '"':
            k = text.index('"', k + 1)
        elif text.startswith("/*", k):
            k = text.index("*/", k) + 1
        elif char == "{":
            depth += 1
            opened = True
        elif char == "}":
            depth -= 1
            if opened and depth == 0:
                return k + 1
        k += 1
    raise SamePathError("a group of the library is not closed")


def cell_span(text: str, cell: str) -> tuple:
    match = re.search(rf"^[ \t]*cell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)\s*\{{", text, re.MULTILINE)
    if match is None:
        raise SamePathError(f"no cell {cell} in the library")
    return match.start(), closing(text, match.start())


def _attribute(text: str, name: str) -> str | None:
    """A simple attribute of the group text, outside its subgroups."""
    depth, line_start = 0, 0
    for k, char in enumerate(text):
        if char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
        elif char == "\n":
            line = text[line_start:k]
            line_start = k + 1
            match = re.match(rf"\s*{name}\s*:\s*\"?([^\";]*)\"?\s*;", line)
            if match and depth == 1:
                return match.group(1).strip()
    return None


@dataclass
class TimingSpan:
    start: int
    end: int
    output: str
    related_pin: str
    when: str


def timing_spans(cell_text: str) -> list:
    pins = [(match.group(1), match.start(), closing(cell_text, match.start()))
            for match in PIN.finditer(cell_text)]
    spans = []
    for match in TIMING.finditer(cell_text):
        end = closing(cell_text, match.start())
        output = next((name for name, low, high in pins if low < match.start() < high), None)
        group = cell_text[match.start():end]
        related = _attribute(group, "related_pin")
        if output is None or related is None:
            raise SamePathError("a timing group outside a pin or without related_pin")
        spans.append(TimingSpan(match.start(), end, output, related, _attribute(group, "when") or ""))
    return spans


def pruned_cell(text: str, cell: str, copy: str, related_pin: str, output: str, when: str) -> str:
    """The cell's text under a new name, with every timing group but one deleted."""
    start, end = cell_span(text, cell)
    cell_text = text[start:end]
    spans = timing_spans(cell_text)
    kept = [span for span in spans
            if (span.output, span.related_pin, span.when) == (output, related_pin, when)]
    if len(kept) != 1:
        state = f" when {when}" if when else ""
        raise SamePathError(f"{cell} has {len(kept)} timing groups {related_pin} to {output}{state}")
    pieces, last = [], 0
    for span in spans:
        if span is kept[0]:
            continue
        line_start = cell_text.rfind("\n", 0, span.start) + 1
        pieces.append(cell_text[last:line_start])
        last = end_of_line(cell_text, span.end)
    pieces.append(cell_text[last:])
    pruned = "".join(pieces)
    head = re.match(r"[ \t]*cell\s*\(\s*\"?[\w]+\"?\s*\)", pruned)
    return pruned[:head.end()].replace(cell, copy) + pruned[head.end():]


def end_of_line(text: str, k: int) -> int:
    newline = text.find("\n", k)
    return len(text) if newline < 0 else newline + 1


def library_with_copies(text: str, copies: list) -> str:
    """The library text with the pruned cell copies added before its closing brace."""
    last = text.rstrip().rfind("}")
    if last < 0:
        raise SamePathError("the library has no closing brace")
    return text[:last] + "".join(copy.rstrip() + "\n" for copy in copies) + text[last:]


def rebind(verilog: str, bindings: dict) -> str:
    """The mapped netlist with each named instance bound to another cell."""
    for instance, (cell, copy) in bindings.items():
        pattern = re.compile(rf"^(\s*){re.escape(cell)}(\s+{re.escape(instance)}\s*\()", re.MULTILINE)
        verilog, count = pattern.subn(rf"\g<1>{copy}\g<2>", verilog)
        if count != 1:
            raise SamePathError(f"instance {instance} of {cell} found {count} times in the netlist")
    return verilog


# TABLES OF THE WRITTEN LIBRARY

def _name(value) -> str:
    return str(value).strip('"')


@dataclass
class LibraryTables:
    groups: dict = field(default_factory=dict)     # (cell, pin, output, when) -> {table: (i1, i2, v)}
    capacitance: dict = field(default_factory=dict)  # (cell, pin) -> {"rise": pF, "fall": pF}


def read_tables(path: Path) -> LibraryTables:
    try:
        library = parse_liberty(Path(path).read_text())
    except Exception as error:  # the parser raises assorted types on bad input
        raise SamePathError(f"{path} does not parse: {error}") from None
    found = LibraryTables()
    for cell in library.get_groups("cell"):
        name = _name(cell.args[0])
        for pin in cell.get_groups("pin"):
            pin_name = _name(pin.args[0])
            caps = {edge: pin.get_attributes(f"{edge}_capacitance") or pin.get_attributes("capacitance")
                    for edge in ("rise", "fall")}
            if all(caps.values()):
                found.capacitance[(name, pin_name)] = {edge: float(values[0])
                                                       for edge, values in caps.items()}
            for timing in pin.get_groups("timing"):
                related = _name(timing.get_attributes("related_pin")[0])
                when = timing.get_attributes("when")
                tables = {}
                for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    group = timing.get_groups(table)[0]
                    tables[table] = (np.asarray(group.get_array("index_1"), float).ravel(),
                                     np.asarray(group.get_array("index_2"), float).ravel(),
                                     np.asarray(group.get_array("values"), float))
                found.groups[(name, related, pin_name, _name(when[0]) if when else "")] = tables
    return found


# TABLE WALK

@dataclass
class WalkStage:
    cell: str
    in_pin: str
    out_pin: str
    when: str
    out_edge: str
    load_pins: list                 # (cell, pin) on the stage's output net
    extra_load_pf: float = 0.0      # a set load, where the net is a primary output


def walk(tables: LibraryTables, stages: list, input_slew_ns: float) -> list:
    """Delay and output slew of each stage, in ns, each stage looked up at the slew of the
    stage before it and the load on its own output, with the Liberty's interpolation."""
    slew, out = input_slew_ns, []
    for stage in stages:
        key = (stage.cell, stage.in_pin, stage.out_pin, stage.when)
        if key not in tables.groups:
            state = f" when {stage.when}" if stage.when else ""
            raise SamePathError(f"no timing group {stage.in_pin} to {stage.out_pin}{state} "
                                f"of {stage.cell}")
        load = stage.extra_load_pf
        for pin in stage.load_pins:
            if pin not in tables.capacitance:
                raise SamePathError(f"no capacitance of {pin[0]} pin {pin[1]}")
            load += tables.capacitance[pin][stage.out_edge]
        group = tables.groups[key]
        delay = bilinear(*group[f"cell_{stage.out_edge}"], slew, load)
        slew = bilinear(*group[f"{stage.out_edge}_transition"], slew, load)
        out.append((delay, slew, load))
    return out
