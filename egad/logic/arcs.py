from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from egad.kit.netlist import Subckt
from egad.logic.function import (FunctionError, FunctionSyntaxError, TruthTable, index_of,
                                 parse_function, truth_table, vector_of, vector_text)
from egad.logic.sequential import LATCH
from egad.logic.switchlevel import SwitchLevelError

POSITIVE, NEGATIVE, NON_UNATE = "positive_unate", "negative_unate", "non_unate"


def when_string(state: dict) -> str:
    return "&".join(pin if value else f"!{pin}" for pin, value in state.items())


def sdf_cond_string(state: dict) -> str:
    return " && ".join(f"{pin} == 1'b{value}" for pin, value in state.items())


@dataclass
class Arc:
    cell: str
    pin: str
    output: str
    sense: str
    states: list = field(default_factory=list)  # side inputs in port order, enumerated as vector_of
    state_senses: list = field(default_factory=list)

    @property
    def unate(self) -> bool:
        return self.sense != NON_UNATE

    def when(self, index: int) -> str:
        return when_string(self.states[index])

    def sdf_cond(self, index: int) -> str:
        return sdf_cond_string(self.states[index])


# ARC SEARCH

def arcs_of_table(table: TruthTable) -> list:
    arcs = []
    for output in table.outputs:
        column = table.columns[output]
        for pin in table.inputs:
            others = [other for other in table.inputs if other != pin]
            states, senses = [], []
            for index in range(1 << len(others)):
                state = vector_of(others, index)
                low = column[index_of(table.inputs, {**state, pin: 0})]
                high = column[index_of(table.inputs, {**state, pin: 1})]
                if low == high:
                    continue
                states.append(state)
                senses.append(POSITIVE if high > low else NEGATIVE)
            if not states:
                continue
            sense = senses[0] if len(set(senses)) == 1 else NON_UNATE
            arcs.append(Arc(table.cell, pin, output, sense, states, senses))
    return arcs


def find_arcs(cell: Subckt) -> list:
    return arcs_of_table(truth_table(cell))


# SEQUENTIAL ARCS

COMBINATIONAL, CLEAR, PRESET, MIN_PULSE_WIDTH = "combinational", "clear", "preset", "min_pulse_width"
HIGH, LOW = "high", "low"
STATE_POLARITY = {"IQ": 1, "IQ_N": 0}  # output function -> 1 when the output follows IQ


@dataclass
class SequentialArc:
    cell: str
    pin: str                       # the pin that holds the timing group
    related_pin: str
    timing_type: str
    timing_sense: str | None = None    # None for constraints and pulse widths
    when: str | None = None
    sdf_cond: str | None = None
    state: dict = field(default_factory=dict)  # other inputs held during the arc
    pulse_levels: tuple = ()       # min_pulse_width only: HIGH, LOW or both

    @property
    def key(self) -> tuple:
        return (self.pin, self.related_pin, self.timing_type)


def _edge(level: int) -> str:
    return "rising" if level else "falling"


def _level_name(level: int) -> str:
    return HIGH if level else LOW


def _sense(pin_rises: bool, output_rises: bool) -> str:
    return POSITIVE if pin_rises == output_rises else NEGATIVE


def synchronous_inputs(model) -> list:
    return [pin for pin in model.inputs if pin != model.clock and pin not in model.asynchronous]


def constraint_states(model, pin: str) -> list:
    """Assignments of the other synchronous inputs under which pin changes the next state."""
    function = parse_function(model.next_state)
    others = [other for other in synchronous_inputs(model) if other != pin]
    states = []
    for index in range(1 << len(others)):
        state = vector_of(others, index)
        if any(function({**state, "IQ": stored, pin: 0}) != function({**state, "IQ": stored, pin: 1})
               for stored in (0, 1)):
            states.append(state)
    return states


def _data_sense(model, pin: str) -> str:
    function = parse_function(model.next_state)
    others = [other for other in synchronous_inputs(model) if other != pin]
    senses = set()
    for index in range(1 << len(others)):
        for stored in (0, 1):
            state = {**vector_of(others, index), "IQ": stored}
            low, high = function({**state, pin: 0}), function({**state, pin: 1})
            if low != high:
                senses.add(POSITIVE if high > low else NEGATIVE)
    return senses.pop() if len(senses) == 1 else NON_UNATE


def sequential_arcs(model) -> list:
    cell, clock = model.cell, model.clock
    latch = model.kind == LATCH
    stored_outputs = [(output, STATE_POLARITY[model.output_functions.get(output)])
                      for output in model.outputs if model.output_functions.get(output) in STATE_POLARITY]

    # An ff samples on its active edge, a latch opens on it and samples on the opposite one.
    opening = _edge(model.active)
    sampling = _edge(1 - model.active) if latch else opening
    synchronous = synchronous_inputs(model)
    arcs = []

    # clock to output
    for output, _ in stored_outputs:
        arcs.append(SequentialArc(cell, output, clock, f"{opening}_edge", NON_UNATE))

    # setup and hold
    for pin in synchronous:
        states = constraint_states(model, pin)
        for state in states:
            when = when_string(state) if state else None
            sdf_cond = sdf_cond_string(state) if state else None
            for kind in ("setup", "hold"):
                arcs.append(SequentialArc(cell, pin, clock, f"{kind}_{sampling}", None, when, sdf_cond,
                                          dict(state)))

    # clear and preset
    for output, polarity in stored_outputs:
        for entry, forced in ((model.clear, 0), (model.preset, 1)):
            if not entry:
                continue
            pin, asserted = entry
            output_level = forced if polarity else 1 - forced
            timing_type = PRESET if output_level else CLEAR
            arcs.append(SequentialArc(cell, output, pin, timing_type,
                                      _sense(bool(asserted), bool(output_level))))

    # recovery and removal
    for pin in model.asynchronous:
        for kind in ("recovery", "removal"):
            arcs.append(SequentialArc(cell, pin, clock, f"{kind}_{sampling}"))

    # clear against preset: each released against the other's release edge
    if model.clear and model.preset:
        for (pin, _), (other, asserted) in ((model.clear, model.preset),
                                            (model.preset, model.clear)):
            for kind in ("setup", "hold"):
                arcs.append(SequentialArc(cell, pin, other, f"non_seq_{kind}_{_edge(1 - asserted)}"))

    # pulse width
    arcs.append(SequentialArc(cell, clock, clock, MIN_PULSE_WIDTH, pulse_levels=(HIGH, LOW)))
    for pin, asserted in (entry for entry in (model.clear, model.preset) if entry):
        arcs.append(SequentialArc(cell, pin, pin, MIN_PULSE_WIDTH, pulse_levels=(_level_name(asserted),)))

    # latch data
    if latch:
        enable = {clock: model.active}
        for output, polarity in stored_outputs:
            for pin in synchronous:
                if not constraint_states(model, pin):
                    continue
                sense = _data_sense(model, pin)
                if not polarity and sense != NON_UNATE:
                    sense = NEGATIVE if sense == POSITIVE else POSITIVE
                arcs.append(SequentialArc(cell, output, pin, COMBINATIONAL, sense, when_string(enable),
                                          sdf_cond_string(enable), dict(enable)))
    return arcs


# COMPARISON WITH THE KIT

def _kit_key(group: dict) -> tuple:
    return (group["pin"], group["related_pin"], group.get("timing_type") or COMBINATIONAL)


def _group_text(cell: str, key: tuple) -> str:
    pin, related_pin, timing_type = key
    return f"{cell}: {timing_type} group on pin {pin} related to {related_pin}"


def compare_with_kit(arcs: list, kit_timing: list, cell: str | None = None) -> list:
    cell = cell or (arcs[0].cell if arcs else "cell")
    ours = {}
    for arc in arcs:
        ours.setdefault(arc.key, set()).add(arc.timing_sense)
    theirs = {}
    for group in kit_timing:
        theirs.setdefault(_kit_key(group), set()).add(group.get("timing_sense"))

    lines = [f"{_group_text(cell, key)} is in our arcs and missing from the kit"
             for key in ours if key not in theirs]
    lines += [f"{_group_text(cell, key)} is in the kit and missing from our arcs"
              for key in theirs if key not in ours]
    for key, senses in ours.items():
        ours_given = sorted(sense for sense in senses if sense)
        kit_given = sorted(sense for sense in theirs.get(key, ()) if sense)
        if ours_given and kit_given and ours_given != kit_given:
            lines.append(f"{_group_text(cell, key)} has timing_sense {', '.join(ours_given)} in our arcs "
                         f"and {', '.join(kit_given)} in the kit")
    return lines


# REPORT

def _states_text(states: list) -> str:
    return ", ".join("{" + vector_text(state) + "}" if state else "no side inputs" for state in states)


def _model_text(model) -> str:
    if model.kind == LATCH:
        return f"The cell is a latch, open while {model.clock} is {_level_name(model.active)}."
    return f"The cell is a flip-flop clocked on the {_edge(model.active)} edge of {model.clock}."


def _sequential_section(cell: str, arcs: list, model=None, differences: list | None = None) -> list:
    lines = [f"## {cell}", ""]
    if model is not None:
        lines += [_model_text(model), ""]
    lines += ["| pin | related pin | timing type | sense | when |", "|---|---|---|---|---|"]
    for arc in arcs:
        timing_type = arc.timing_type
        if arc.pulse_levels:
            timing_type += f" ({', '.join(arc.pulse_levels)})"
        when = f"`{arc.when}`" if arc.when else ""
        lines.append(f"| {arc.pin} | {arc.related_pin} | {timing_type} | {arc.timing_sense or ''} | {when} |")
    lines.append("")

    if differences is None:
        lines += ["The arcs were not compared, because no kit timing groups were given.", ""]
    elif not differences:
        lines += ["Differences against the kit's timing groups: none.", ""]
    else:
        lines += ["Differences against the kit's timing groups:", ""]
        lines += [f"- {difference}" for difference in differences]
        lines.append("")
    return lines


def arcs_report(arcs: list, spice: str | None = None, errors: dict | None = None,
                sequential: dict | None = None, models: dict | None = None,
                differences: dict | None = None) -> str:
    errors = errors or {}
    sequential = sequential or {}
    models = models or {}
    differences = differences or {}
    source = f"`{spice}`" if spice else "the kit"
    cells = list(dict.fromkeys([arc.cell for arc in arcs] + list(errors)))
    count = sum(len(arc.states) for arc in arcs)
    lines = [f"Generated by `egad arcs` from {source}.", "", "# Timing arcs", "",
             f"{len(arcs)} arcs over {len(cells)} cells hold {count} sensitising states.", ""]
    if sequential:
        groups = sum(len(own) for own in sequential.values())
        subject = "sequential cell holds" if len(sequential) == 1 else "sequential cells hold"
        lines += [f"{len(sequential)} {subject} {groups} timing groups, listed after the combinational "
                  f"cells.", ""]

    for cell in cells:
        lines += [f"## {cell}", ""]
        if cell in errors:
            lines += [f"The cell has no arcs. The stage reported `{errors[cell]}`.", ""]
            continue
        own = [arc for arc in arcs if arc.cell == cell]
        lines += ["| input | output | sense | sensitising states |", "|---|---|---|---|"]
        lines += [f"| {arc.pin} | {arc.output} | {arc.sense} | {_states_text(arc.states)} |" for arc in own]
        lines.append("")

        split = [arc for arc in own if len(arc.states) > 1]
        if split:
            lines += ["Arcs with several sensitising states are written with one timing group "
                      "per state.", "",
                      "| input | output | sense | when | sdf_cond |", "|---|---|---|---|---|"]
            for arc in split:
                for index, sense in enumerate(arc.state_senses):
                    lines.append(f"| {arc.pin} | {arc.output} | {sense} | `{arc.when(index)}` "
                                 f"| `{arc.sdf_cond(index)}` |")
            lines.append("")

    for cell, own in sequential.items():
        lines += _sequential_section(cell, own, models.get(cell), differences.get(cell))
    return "\n".join(lines)


def run_arcs(cells, report_path, problems: list | None = None, models: dict | None = None,
             kit_timing: dict | None = None) -> int:
    cells = list(cells)
    models = models or {}
    arcs, errors, sequential, differences = [], {}, {}, {}
    for cell in cells:
        try:
            if cell.name in models:
                sequential[cell.name] = sequential_arcs(models[cell.name])
            else:
                arcs += find_arcs(cell)
        except (SwitchLevelError, FunctionError, FunctionSyntaxError) as error:
            errors[cell.name] = str(error)

    # a sequential cell without the kit's timing groups was not compared, which is no pass
    unmatched = []
    for cell, own in sequential.items():
        if kit_timing is not None and cell in kit_timing:
            differences[cell] = compare_with_kit(own, kit_timing[cell], cell)
        else:
            unmatched.append(f"{cell}: no kit timing groups to compare the sequential arcs with")
    found = [line for lines in differences.values() for line in lines] + unmatched

    if problems is not None:
        problems += [error if error.startswith(f"{cell}:") else f"{cell}: {error}"
                     for cell, error in errors.items()]
        problems += found
    spice = cells[0].path if cells and cells[0].path else None
    path = Path(report_path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(arcs_report(arcs, spice, errors, sequential, models, differences))
    return 1 if errors or found or not cells else 0
