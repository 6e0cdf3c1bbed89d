from __future__ import annotations

from collections import deque
from dataclasses import dataclass, field

from egad.logic.function import parse_function, vector_text
from egad.logic.sequential import explore, recognise
from egad.logic.switchlevel import Level, analyse, find_root

CLOCK, ASYNC, SCAN, DATA = "clock", "async", "scan", "data"


class StateError(Exception):
    pass


@dataclass(frozen=True)
class StaticState:
    """One static state of a sequential cell: an input vector with the stored value, and the
    input changes that write it from any start."""
    vector: tuple                 # (pin, bit) in input order
    iq: int
    start: tuple                  # (pin, bit) held from the start, in input order
    steps: tuple                  # (pin, bit) changes, one input at a time
    outputs: tuple                # (pin, bit) of every output in the state
    strong: tuple = ()            # per hold, the start's and each step's: nets at S0 or S1

    @property
    def bits(self) -> dict:
        return dict(self.vector)

    def text(self) -> str:
        return f"{vector_text(self.bits)} IQ={self.iq}"

    def sequence_text(self) -> str:
        start = " ".join(f"{pin}={bit}" for pin, bit in self.start)
        steps = ", ".join(f"{pin}={bit}" for pin, bit in self.steps)
        return f"{start}; {steps}" if steps else start


@dataclass
class CellStates:
    """The static states of a sequential cell, the net levels in each, and the state that each
    input change leads to."""
    cell: str
    model: object                 # SequentialModel
    inputs: list
    outputs: list
    states: list                  # StaticState, ordered by vector and then IQ
    levels: list                  # per state: net -> Level
    moves: dict = field(default_factory=dict)   # (state index, pin) -> state index
    leaks: list = field(default_factory=list)   # per state: floating net -> rail leakage holds
    scan: object = None                         # ScanEnable from the kit's marks

    def index(self, vector: dict, iq: int) -> int:
        key = (tuple((pin, vector[pin]) for pin in self.inputs), iq)
        for number, state in enumerate(self.states):
            if (state.vector, state.iq) == key:
                return number
        raise StateError(f"{self.cell}: no state {vector_text(vector)} IQ={iq}")

    # PIN ROLES AND PROBABILITIES

    def role(self, pin: str) -> str:
        if pin == self.model.clock:
            return CLOCK
        if pin in self.model.asynchronous:
            return ASYNC
        if self.scan is not None and pin == self.scan.pin:
            return SCAN
        return DATA

    def role_name(self, pin: str) -> str:
        if self.model.clear and self.model.clear[0] == pin:
            return "clear"
        if self.model.preset and self.model.preset[0] == pin:
            return "preset"
        return {CLOCK: "clock", ASYNC: "asynchronous input", SCAN: "scan enable",
                DATA: "data input"}[self.role(pin)]

    def inactive(self, pin: str) -> int:
        for entry in (self.model.clear, self.model.preset):
            if entry and entry[0] == pin:
                return 1 - entry[1]
        if self.scan is not None and pin == self.scan.pin:
            return self.scan.inactive
        raise StateError(f"{self.cell}: {pin} is no clear, preset or scan enable")

    def held(self, profile, pin: str) -> bool:
        """True for a clear, preset or scan enable that sits at its inactive level, since the
        profile gives it no probability."""
        return (self.role(pin) in (ASYNC, SCAN)
                and pin not in profile.probability.get(self.cell, {}))

    def probabilities(self, profile, duty: float) -> dict:
        """Share of time each input is 1: the clock duty for the clock or enable, the inactive
        level for a clear, preset or scan enable the profile does not give, the profile's value
        else."""
        found = {}
        for pin in self.inputs:
            role = self.role(pin)
            if role == CLOCK:
                found[pin] = duty
            elif self.held(profile, pin):
                found[pin] = float(self.inactive(pin))
            else:
                found[pin] = profile.of(self.cell, pin)
        return found

    def activity(self, profile, pin: str, probability: dict) -> float:
        """Toggles per cycle of a data or asynchronous input: as given, else 2 p (1 - p)."""
        if self.role(pin) == CLOCK:
            raise StateError(f"{self.cell}: {pin} is the clock, which toggles twice a cycle")
        p = probability[pin]
        return profile.activity.get(self.cell, {}).get(pin, 2.0 * p * (1.0 - p))

    def stored(self, probability: dict) -> float:
        return stored_probability(self.model, probability)

    def iq_share(self, index: int, probability: dict, pi: float | None = None) -> float:
        """P(IQ | vector): 1 where the vector admits one stored value, else pi or 1 - pi."""
        state = self.states[index]
        both = sum(other.vector == state.vector for other in self.states) > 1
        if not both:
            return 1.0
        pi = self.stored(probability) if pi is None else pi
        return pi if state.iq else 1.0 - pi

    def state_probabilities(self, probability: dict) -> list:
        pi = self.stored(probability)
        shares = []
        for index, state in enumerate(self.states):
            share = 1.0
            for pin, bit in state.vector:
                share *= probability[pin] if bit else 1.0 - probability[pin]
            shares.append(share * self.iq_share(index, probability, pi))
        total = sum(shares)
        if abs(total - 1.0) > 1e-9:
            raise StateError(f"{self.cell}: state probabilities sum to {total:.12g}, not 1")
        return shares


# STATIONARY PROBABILITY OF THE STORED VALUE

def _assignments(pins: list):
    for number in range(1 << len(pins)):
        yield {pin: (number >> (len(pins) - 1 - position)) & 1 for position, pin in enumerate(pins)}


def next_one(model, probability: dict, iq: int) -> float:
    """P(next = 1 | IQ = iq) over one cycle: the clear or preset where asserted, next_state or
    data_in of the data otherwise, every input drawn independently."""
    function = parse_function(model.next_state)
    strangers = [pin for pin in function.pins if pin != "IQ" and pin not in model.data]
    if strangers:
        raise StateError(f"{model.cell}: next state '{model.next_state}' names "
                         f"{', '.join(strangers)}, not a data input")
    pins = list(model.data) + model.asynchronous
    missing = [pin for pin in pins if pin not in probability]
    if missing:
        raise StateError(f"{model.cell}: no probability for {', '.join(missing)}")
    total = 0.0
    for values in _assignments(pins):
        share = 1.0
        for pin, bit in values.items():
            share *= probability[pin] if bit else 1.0 - probability[pin]
        cleared = model.clear and values[model.clear[0]] == model.clear[1]
        preset = model.preset and values[model.preset[0]] == model.preset[1]
        if cleared and preset:
            value = 1 if model.clear_preset_var1 == "H" else 0
        elif cleared:
            value = 0
        elif preset:
            value = 1
        else:
            value = function({**values, "IQ": iq})
        total += share * value
    return total


def stored_probability(model, probability: dict) -> float:
    """Stationary P(IQ = 1): pi = P(next = 1 | IQ = 0) / (1 - P(next = 1 | IQ = 1)
    + P(next = 1 | IQ = 0))."""
    a, b = next_one(model, probability, 0), next_one(model, probability, 1)
    below = 1.0 - b + a
    if below <= 0.0:
        raise StateError(f"{model.cell}: the stored value never changes under these "
                         f"probabilities (P(next = 1 | IQ = 1) = {b:g}, P(next = 1 | IQ = 0) = "
                         f"{a:g}), so its probability is not fixed")
    return a / below


# STATES FROM THE STATE GRAPH

def _iq_of(model, outputs: list, values: tuple):
    for output in sorted(outputs):
        text = model.output_functions.get(output)
        value = values[outputs.index(output)]
        if text in ("IQ", "IQ_N") and value is not None:
            return value if text == "IQ" else 1 - value
    return None


def floating(levels: dict) -> dict:
    """Levels with a net's leftover charge taken as floating: no path to a rail drives it, and
    the charge it keeps depends on the history, not on the state."""
    return {net: Level.Z if level in (Level.C0, Level.C1) else level
            for net, level in levels.items()}


def leak_levels(levels: dict, cell) -> dict:
    """Floating nets that leakage settles at one rail: {net: 0 or 1}.

    Nets joined by conducting channels form an island. Its leakage paths are the off channels
    to nets outside it and the junctions of its diffusions to their well (an NMOS's to 0, a
    PMOS's to 1). Where every path leads to the same value, the island settles there at DC.
    """
    loose = {net for net, level in levels.items() if level == Level.Z}
    parent = {net: net for net in loose}

    def root(net):
        return find_root(parent, net)

    def conducts(device) -> bool:
        on = (Level.S1, Level.W1) if device.kind == "nmos" else (Level.S0, Level.W0)
        return levels[device.gate] in on

    for device in cell.devices:
        if conducts(device) and device.drain in loose and device.source in loose:
            parent[root(device.drain)] = root(device.source)
    paths = {}
    for device in cell.devices:
        for end, other in ((device.drain, device.source), (device.source, device.drain)):
            if end not in loose:
                continue
            found = paths.setdefault(root(end), set())
            found.add(0 if device.kind == "nmos" else 1)
            if other in loose:
                if root(other) != root(end):
                    found.add(None)
                continue
            level = levels[other]
            found.add(0 if level in (Level.S0, Level.W0) else 1 if level in (Level.S1, Level.W1)
                      else None)
    settled = {island: values.pop() for island, values in paths.items()
               if len(values) == 1 and None not in values}
    return {net: settled[root(net)] for net in loose if root(net) in settled}


def _decided(levels: dict, cell) -> bool:
    nets = {net for device in cell.devices for net in (device.gate, device.drain, device.source)}
    return all(levels[net] != Level.X for net in nets)


def cell_states(subckt, rails=None, scan=None) -> CellStates:
    """Every (vector, IQ) that single input changes reach from the all-X start, written by the
    shortest such sequence. scan is the cell's ScanEnable from the kit's marks, if any.

    A net that keeps charge with no path to a rail counts as floating. A sequence from the
    all-X start writes its state from any start, since X stands for either
    value. Every other sequence that reaches the same vector and stored value must give every
    net the same level, else the state is not fixed by the vector and IQ and the cell is
    refused.
    """
    graph = analyse(subckt, rails)
    found = explore(graph)
    model = recognise(found)
    inputs, outputs = list(graph.inputs), list(graph.outputs)
    if not any(text in ("IQ", "IQ_N") for text in model.output_functions.values()):
        raise StateError(f"{subckt.name}: no output shows the stored value")
    if scan is not None and scan.pin not in model.data:
        raise StateError(f"{subckt.name}: the kit marks {scan.pin} as the scan enable, but the "
                         f"transistors make it no data input of the next state "
                         f"(data {', '.join(model.data) or 'none'})")
    count = len(inputs)

    # shortest path from a start node to each node
    adjacent = {}
    for here, pin, there in found.edges:
        adjacent.setdefault(here, []).append((pin, there))
    paths = {node: (node, (), (node,)) for node in range(1 << count)}
    queue = deque(range(1 << count))
    while queue:
        here = queue.popleft()
        start, steps, visited = paths[here]
        for pin, there in adjacent.get(here, []):
            if there not in paths:
                paths[there] = (start, steps + ((pin, found.vectors[there][inputs.index(pin)]),),
                                visited + (there,))
                queue.append(there)

    chosen, seen = {}, {}
    for node in sorted(paths, key=lambda n: (len(paths[n][1]), n)):
        iq = _iq_of(model, outputs, found.outputs[node])
        levels = floating(graph.levels(found.states[node]))
        if iq is None or not _decided(levels, subckt):
            continue
        key = (found.vectors[node], iq)
        if key not in chosen:
            chosen[key] = node
            seen[key] = levels
        elif levels != seen[key]:
            moved = sorted(net for net in levels if levels[net] != seen[key][net])
            raise StateError(f"{subckt.name}: {vector_text(dict(zip(inputs, key[0])))} IQ={iq} "
                             f"is reached with other levels on {', '.join(moved[:6])}, so the "
                             "inputs and the stored value do not fix the state")
    if not chosen:
        raise StateError(f"{subckt.name}: no state with every net decided")

    keys = sorted(chosen)
    states, levels = [], []
    for vector, iq in keys:
        node = chosen[(vector, iq)]
        start, steps, visited = paths[node]
        outs = tuple(zip(outputs, found.outputs[node]))
        strong = tuple(tuple(sorted(net for net, level in graph.levels(found.states[step]).items()
                                    if level in (Level.S0, Level.S1)))
                       for step in visited)
        states.append(StaticState(tuple(zip(inputs, vector)), iq,
                                  tuple(zip(inputs, found.vectors[start])), steps, outs, strong))
        levels.append(seen[(vector, iq)])
    number = {key: position for position, key in enumerate(keys)}

    moves = {}
    for position, (vector, iq) in enumerate(keys):
        node = chosen[(vector, iq)]
        for pin, there in adjacent.get(node, []):
            after = _iq_of(model, outputs, found.outputs[there])
            target = (found.vectors[there], after)
            if after is None or target not in number:
                raise StateError(f"{subckt.name}: {pin} from {states[position].text()} leaves "
                                 "the stored value or a net undecided")
            moves[(position, pin)] = number[target]
    return CellStates(subckt.name, model, inputs, outputs, states, levels, moves,
                      [leak_levels(own, subckt) for own in levels], scan)


def kit_scan_enable(cell: str, kit_cells):
    """The cell's ScanEnable, or None, from the entries of read_kit_models."""
    from egad.kit.library import scan_enable

    if kit_cells is None or cell not in kit_cells:
        raise StateError(f"{cell}: no model from the kit's Liberty, so its scan enable is not "
                         "known")
    return scan_enable(cell, kit_cells[cell])


def scan_enables(netlist, cells: list, kit_cells) -> dict:
    """The scan enable of every cell of the list that holds state and has one, by cell."""
    from egad.logic.sequential import holds_state

    found = {cell: kit_scan_enable(cell, kit_cells) for cell in cells
             if holds_state(netlist.cell(cell))}
    return {cell: enable for cell, enable in found.items() if enable is not None}


def sequential_tables(netlist, cells: list, kit_cells) -> dict:
    """The states of every cell of the list that holds state, by cell; kit_cells holds the
    entries of read_kit_models that mark the scan enables."""
    from egad.logic.sequential import holds_state

    return {cell: cell_states(netlist.cell(cell), scan=kit_scan_enable(cell, kit_cells))
            for cell in cells if holds_state(netlist.cell(cell))}


def scan_lines(enables: dict, mission) -> list:
    """Report lines giving the level of every scan enable under each profile, and its source."""
    if not enables:
        return []
    lines = ["A scan enable sits at its inactive level for the whole mission unless a profile "
             "gives it a probability, since the chip spends its life in mission mode. The kit's "
             "Liberty marks it in the cell's test_cell group (signal_type) and, for most cells, "
             "on the pin itself (nextstate_type), and the two marks must agree. The scan input "
             "stays a data input.", "",
             "| cell | scan enable | profile | level | from |", "|---|---|---|---|---|"]
    for cell, enable in enables.items():
        for profile in mission.profiles:
            given = profile.probability.get(cell, {}).get(enable.pin)
            if given is None:
                level, source = f"{enable.inactive}, inactive", f"kit marks: {enable.marks}"
            else:
                level, source = f"1 with p = {given:g}", f"profile {profile.name}"
            lines.append(f"| {cell} | {enable.pin} | {profile.name} | {level} | {source} |")
    return lines + [""]


# WRITE SEQUENCES

def pwl_text(points: list) -> str:
    return " ".join(f"{time:.6e} {volts:.6g}" for time, volts in points)
