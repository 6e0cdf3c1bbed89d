from __future__ import annotations

from dataclasses import dataclass, field

from egad.logic.switchlevel import STRONG, UNKNOWN, CellGraph, RefusedCell

FF, LATCH = "ff", "latch"
NODE_LIMIT = 20000  # settled states one cell may reach
SHOWN = 6           # misfits named in a refusal


@dataclass
class SequentialModel:
    cell: str
    kind: str                      # FF or LATCH
    inputs: list                   # port order
    outputs: list                  # port order
    clock: str                     # clocked_on pin of an ff, enable pin of a latch
    active: int                    # ff: 1 rising edge, 0 falling; latch: enable level
    data: list = field(default_factory=list)   # inputs next_state or data_in depends on
    next_state: str = ""           # Liberty function of data and IQ (ff) or of data (latch)
    clear: tuple | None = None     # (pin, asserted level)
    preset: tuple | None = None
    clear_preset_var1: str | None = None   # IQ with both asserted, "L" or "H"
    clear_preset_var2: str | None = None   # IQ_N with both asserted
    output_functions: dict = field(default_factory=dict)  # output -> "IQ", "IQ_N", "0" or "1"

    @staticmethod
    def literal(pin: str, level: int) -> str:
        return pin if level else f"!{pin}"

    @property
    def clock_function(self) -> str:
        """clocked_on of an ff, enable of a latch."""
        return self.literal(self.clock, self.active)

    @property
    def clear_function(self) -> str | None:
        return self.literal(*self.clear) if self.clear else None

    @property
    def preset_function(self) -> str | None:
        return self.literal(*self.preset) if self.preset else None

    @property
    def asynchronous(self) -> list:
        return [entry[0] for entry in (self.clear, self.preset) if entry]


# STATE GRAPH

@dataclass
class StateGraph:
    graph: CellGraph
    vectors: list = field(default_factory=list)   # per node: input values in port order
    states: list = field(default_factory=list)    # per node: settled State
    outputs: list = field(default_factory=list)   # per node: output values, 0, 1 or None
    edges: list = field(default_factory=list)     # (node, pin, node)

    @property
    def inputs(self) -> list:
        return self.graph.inputs

    def vector(self, node: int) -> dict:
        return dict(zip(self.inputs, self.vectors[node]))


def _output_values(graph: CellGraph, state) -> tuple:
    values = []
    for output in graph.outputs:
        value, strength = state[graph.number[output]]
        values.append(value if value != UNKNOWN and strength == STRONG else None)
    return tuple(values)


def explore(graph: CellGraph, node_limit: int = NODE_LIMIT) -> StateGraph:
    """Every settled state reached from the all-X start of each vector by single input changes."""
    found = StateGraph(graph)
    index = {}

    def node(vector: tuple, state) -> int:
        key = (vector, state)
        if key not in index:
            if len(index) >= node_limit:
                raise RefusedCell(f"{graph.cell.name}: more than {node_limit} settled states, "
                                  "cell refused")
            index[key] = len(found.vectors)
            found.vectors.append(vector)
            found.states.append(state)
            found.outputs.append(_output_values(graph, state))
        return index[key]

    count = len(graph.inputs)
    waiting = []
    for number in range(1 << count):
        vector = tuple((number >> (count - 1 - position)) & 1 for position in range(count))
        waiting.append(node(vector, graph.settle(dict(zip(graph.inputs, vector)))))
    done = set()
    while waiting:
        here = waiting.pop()
        if here in done:
            continue
        done.add(here)
        vector = found.vectors[here]
        for position, pin in enumerate(graph.inputs):
            flipped = vector[:position] + (1 - vector[position],) + vector[position + 1:]
            state = graph.change(found.states[here], dict(zip(graph.inputs, vector)), pin,
                                 flipped[position])
            there = node(flipped, state)
            found.edges.append((here, pin, there))
            if there not in done:
                waiting.append(there)
    return found


# RECOGNITION

def _bit(value: int) -> str:
    return "H" if value else "L"


def _state_text(found: StateGraph, node: int, iq) -> str:
    vector = " ".join(f"{pin}={value}" for pin, value in found.vector(node).items())
    return f"{vector or 'no inputs'}, IQ={'X' if iq is None else iq}"


def _refuse(cell: str, why: str, misfits: list):
    # states of one vector and IQ that differ only inside the cell read alike
    misfits = list(dict.fromkeys(misfits))
    shown = "; ".join(misfits[:SHOWN])
    more = f" and {len(misfits) - SHOWN} more" if len(misfits) > SHOWN else ""
    raise RefusedCell(f"{cell}: state graph fits neither an ff nor a latch ({why}): "
                      f"{shown}{more}; cell refused")


def _function(inputs: list, table: dict) -> str:
    from egad.logic.function import function_string, vector_of

    column = [table[tuple(vector_of(inputs, index).values())] for index in range(1 << len(inputs))]
    return function_string(inputs, column)


def recognise(found: StateGraph) -> SequentialModel:
    graph = found.graph
    cell = graph.cell.name
    inputs, outputs = list(graph.inputs), list(graph.outputs)
    nodes = range(len(found.vectors))
    known = [node for node in nodes if None not in found.outputs[node]]
    if not known:
        _refuse(cell, "no settled state with every output 0 or 1",
                [_state_text(found, node, None) for node in nodes])
    _combinational_from_history(found, known, cell)

    # IQ is what the first output in name order shows
    reference = None
    for output in sorted(outputs):
        position = outputs.index(output)
        if len({found.outputs[node][position] for node in known}) == 2:
            reference = position
            break
    if reference is None:
        _refuse(cell, "no output follows a stored value",
                [_state_text(found, node, None) for node in known])
    iq = {node: found.outputs[node][reference] for node in known}

    # clear and preset: a level that forces IQ whatever the other inputs
    forcing, remaining = [], set(nodes)
    while True:
        step = None
        for pin in inputs:
            if pin in [entry[0] for entry in forcing]:
                continue
            for level in (0, 1):
                held = [node for node in remaining if found.vector(node)[pin] == level]
                values = {iq.get(node) for node in held}
                if held and len(values) == 1 and None not in values:
                    step = (pin, level, values.pop())
                    break
            if step:
                break
        if step is None:
            break
        forcing.append(step)
        remaining = {node for node in remaining if found.vector(node)[step[0]] != step[1]}
    clears = [(pin, level) for pin, level, value in forcing if value == 0]
    presets = [(pin, level) for pin, level, value in forcing if value == 1]
    if len(clears) > 1 or len(presets) > 1:
        _refuse(cell, "more than one clear or preset",
                [f"{pin}={level} forces IQ={value}" for pin, level, value in forcing])
    asynchronous = [pin for pin, _, _ in forcing]
    synchronous = [pin for pin in inputs if pin not in asynchronous]

    # ordinary operation: every clear and preset released
    quiet = [node for node in nodes if node in remaining]
    quiet_set = set(quiet)
    steps = [(here, pin, there) for here, pin, there in found.edges
             if here in quiet_set and there in quiet_set and pin in synchronous]
    lost = [(here, pin, there) for here, pin, there in steps if here in iq and there not in iq]
    if lost:
        _refuse(cell, "a change from a known state leaves IQ unknown",
                [f"{pin} from {_state_text(found, here, iq[here])}" for here, pin, _ in lost])
    moves = [(here, pin, there) for here, pin, there in steps
             if here in iq and there in iq and iq[here] != iq[there]]
    if not moves:
        _refuse(cell, "no input change writes the state",
                [_state_text(found, node, iq.get(node)) for node in quiet])

    def direction(here, pin):
        return 1 - found.vector(here)[pin]

    kinds = {(pin, direction(here, pin)) for here, pin, _ in moves}
    if len(kinds) == 1:
        model = _flip_flop(found, iq, steps, kinds.pop(), synchronous, cell)
    else:
        model = _latch(found, iq, quiet, steps, synchronous, cell, moves)
    model.inputs, model.outputs = inputs, outputs

    clear = clears[0] if clears else None
    preset = presets[0] if presets else None
    model.clear, model.preset = clear, preset
    model.output_functions = _outputs(found, iq, quiet, reference, cell)
    if clear and preset:
        both = [node for node in known if found.vector(node)[clear[0]] == clear[1]
                and found.vector(node)[preset[0]] == preset[1]]
        model.clear_preset_var1 = _both(found, both, reference, cell, "IQ")
        inverse = [outputs.index(output) for output, text in model.output_functions.items()
                   if text == "IQ_N"]
        if inverse:
            model.clear_preset_var2 = _both(found, both, inverse[0], cell, "IQ_N")
        else:
            # no output shows IQ_N, so take it as the complement
            model.clear_preset_var2 = "L" if model.clear_preset_var1 == "H" else "H"
    return model


def _combinational_from_history(found: StateGraph, known: list, cell: str):
    """Refuse a cell whose settled outputs follow the inputs alone, though some vector leaves
    them X from the all-X start (a pass-gate loop that X cannot settle)."""
    shown = {}
    for node in known:
        if shown.setdefault(found.vectors[node], found.outputs[node]) != found.outputs[node]:
            return
    if len(shown) < 1 << len(found.inputs):
        return
    starts = [node for node in range(1 << len(found.inputs)) if None in found.outputs[node]]
    vectors = [" ".join(f"{pin}={value}" for pin, value in found.vector(node).items())
               for node in starts]
    raise RefusedCell(f"{cell}: outputs follow the inputs in every settled state reached, but "
                      f"stay X from the all-X start at {'; '.join(vectors[:SHOWN])}, a loop "
                      "that the switch level does not settle from X; cell refused")


def _both(found: StateGraph, both: list, position: int, cell: str, name: str) -> str:
    values = {found.outputs[node][position] for node in both}
    if len(values) != 1:
        _refuse(cell, f"{name} not fixed with clear and preset both asserted",
                [_state_text(found, node, None) for node in both])
    return _bit(values.pop())


def _flip_flop(found, iq, steps, clock_edge, synchronous, cell) -> SequentialModel:
    clock, edge = clock_edge
    data = [pin for pin in synchronous if pin != clock]
    table, misfits = {}, []
    for here, pin, there in steps:
        if pin != clock or found.vector(here)[clock] != 1 - edge or here not in iq or there not in iq:
            continue
        key = tuple(found.vector(here)[name] for name in data) + (iq[here],)
        if table.setdefault(key, iq[there]) != iq[there]:
            misfits.append(f"{clock} edge from {_state_text(found, here, iq[here])}")
    missing = [key for key in _assignments(len(data) + 1) if key not in table]
    misfits += [" ".join(f"{name}={value}" for name, value in zip(data + ["IQ"], key))
                + " never clocked" for key in missing]
    if misfits:
        _refuse(cell, f"clock {clock} does not write one next state", misfits)
    variables = data + ["IQ"]
    next_state = _function(variables, table)
    used = [pin for pin in data if _depends(table, variables.index(pin))]
    return SequentialModel(cell, FF, [], [], clock, edge, used, next_state)


def _latch(found, iq, quiet, steps, synchronous, cell, moves) -> SequentialModel:
    fits = []
    for enable in synchronous:
        for level in (0, 1):
            data = [pin for pin in synchronous if pin != enable]
            table, consistent = {}, True
            for node in quiet:
                vector = found.vector(node)
                if vector[enable] != level:
                    continue
                if node not in iq:
                    consistent = False
                    break
                key = tuple(vector[name] for name in data)
                if table.setdefault(key, iq[node]) != iq[node]:
                    consistent = False
                    break
            if not consistent or len(table) != 1 << len(data):
                continue
            closed = [(here, pin, there) for here, pin, there in moves
                      if pin != enable and found.vector(here)[enable] != level]
            if not closed:
                fits.append((enable, level, data, table))
    if len(fits) != 1:
        why = "no input level makes the state follow the data" if not fits else \
            "more than one input could be the enable"
        _refuse(cell, why, [f"{pin} {'rise' if found.vector(here)[pin] == 0 else 'fall'} from "
                            f"{_state_text(found, here, iq[here])}" for here, pin, _ in moves])
    enable, level, data, table = fits[0]
    data_in = _function(data, table)
    used = [pin for pin in data if _depends(table, data.index(pin))]
    return SequentialModel(cell, LATCH, [], [], enable, level, used, data_in)


def _outputs(found, iq, quiet, reference, cell) -> dict:
    functions = {}
    for position, output in enumerate(found.graph.outputs):
        pairs = {(iq[node], found.outputs[node][position]) for node in quiet if node in iq}
        if all(state == value for state, value in pairs):
            functions[output] = "IQ"
        elif all(state != value for state, value in pairs):
            functions[output] = "IQ_N"
        elif len({value for _, value in pairs}) == 1:
            functions[output] = str(pairs.pop()[1])
        else:
            _refuse(cell, f"output {output} is no function of the stored value",
                    [_state_text(found, node, iq[node]) for node in quiet if node in iq])
    return functions


def _assignments(count: int) -> list:
    return [tuple((number >> (count - 1 - position)) & 1 for position in range(count))
            for number in range(1 << count)]


def _depends(table: dict, position: int) -> bool:
    for key, value in table.items():
        other = key[:position] + (1 - key[position],) + key[position + 1:]
        if other in table and table[other] != value:
            return True
    return False


def holds_state(cell, rails=None) -> bool:
    """True for a cell with an output left X from the all-X start in some vector."""
    from egad.logic.switchlevel import Level, analyse

    graph = analyse(cell, rails)
    count = len(graph.inputs)
    for number in range(1 << count):
        vector = {pin: (number >> (count - 1 - position)) & 1
                  for position, pin in enumerate(graph.inputs)}
        levels = graph.evaluate(vector)
        if any(levels[output] == Level.X for output in graph.outputs):
            return True
    return False


def recognise_cell(graph: CellGraph, node_limit: int = NODE_LIMIT) -> SequentialModel:
    return recognise(explore(graph, node_limit))
