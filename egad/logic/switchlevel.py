from __future__ import annotations

from dataclasses import dataclass, field
from enum import StrEnum

from egad.kit.netlist import BODIES, RAILS, Subckt

POWER, GROUND = RAILS

# A net that drives a gate or a port stores more charge than a node inside a stack, and
# wins a charge share against it, as node sizes do in a switch-level simulator.
NONE, SMALL, LARGE, WEAK, STRONG = 0, 1, 2, 3, 4
ZERO, ONE, UNKNOWN = 0, 1, 2

PASS_LIMIT = 200  # relaxation passes a vector may take


class SwitchLevelError(Exception):
    pass


class RefusedCell(SwitchLevelError):
    pass


# VALUES

class Level(StrEnum):
    S1 = "S1"
    S0 = "S0"
    W1 = "W1"
    W0 = "W0"
    C1 = "C1"       # stored charge, no conducting path to a rail
    C0 = "C0"
    Z = "Z"
    X = "X"


_LEVELS = {(ONE, STRONG): Level.S1, (ZERO, STRONG): Level.S0, (ONE, WEAK): Level.W1,
           (ZERO, WEAK): Level.W0, (ONE, LARGE): Level.C1, (ZERO, LARGE): Level.C0,
           (ONE, SMALL): Level.C1, (ZERO, SMALL): Level.C0, (UNKNOWN, LARGE): Level.Z,
           (UNKNOWN, SMALL): Level.Z}


def level_of(value: int, strength: int) -> Level:
    return _LEVELS.get((value, strength), Level.X)


@dataclass(frozen=True)
class Rails:
    power: str = POWER
    ground: str = GROUND
    bodies: tuple = BODIES


@dataclass
class Component:
    index: int
    nets: list
    devices: list
    drivers: set = field(default_factory=set)  # components it depends on
    # for the solver: channel ends as local net numbers, -1 power and -2 ground
    links: list = field(default_factory=list)   # (end, end, kind, gate net number)
    adjacent: dict = field(default_factory=dict)
    sizes: tuple = ()                           # charge strength of each net


# STATE

class State(tuple):
    """One (value, strength) pair per net number of a CellGraph."""


@dataclass
class CellGraph:
    cell: Subckt
    inputs: list
    outputs: list
    components: list  # in evaluation order where the gates allow one
    rails: Rails = field(default_factory=Rails)
    pass_limit: int = PASS_LIMIT

    def __post_init__(self):
        self.nets = sorted(self.cell.nets())
        self.number = {net: index for index, net in enumerate(self.nets)}
        ends = {self.rails.power: -1, self.rails.ground: -2}
        gated = {device.gate for device in self.cell.devices}
        for component in self.components:
            local = {net: position for position, net in enumerate(component.nets)}
            component.links = [(local.get(d.drain, ends.get(d.drain)),
                                local.get(d.source, ends.get(d.source)), d.kind,
                                self.number[d.gate]) for d in component.devices]
            component.adjacent = _adjacent(component)
            component.sizes = tuple(LARGE if net in gated or net in self.cell.ports else SMALL
                                    for net in component.nets)
        self.fanout = {}
        for component in self.components:
            for *_, gate in component.links:
                self.fanout.setdefault(gate, set()).add(component.index)
        self.by_index = {component.index: component for component in self.components}
        self.local = {component.index: [self.number[net] for net in component.nets]
                      for component in self.components}
        self.solved = {}
        self.rank = {component.index: position for position, component in enumerate(self.components)}

    # VECTORS

    def check_vector(self, vector: dict):
        missing = [pin for pin in self.inputs if pin not in vector]
        unknown = [pin for pin in vector if pin not in self.inputs]
        if missing or unknown:
            raise SwitchLevelError(
                f"{self.cell.name}: vector {vector} does not match inputs {self.inputs}")
        for pin in self.inputs:
            if vector[pin] not in (0, 1):
                raise SwitchLevelError(
                    f"{self.cell.name}: input {pin} set to {vector[pin]!r}, not 0 or 1")

    def unknown_state(self) -> State:
        values = [(UNKNOWN, SMALL)] * len(self.nets)
        for net, value in ((self.rails.power, ONE), (self.rails.ground, ZERO)):
            if net in self.number:
                values[self.number[net]] = (value, STRONG)
        for body, value in zip(self.rails.bodies, (ONE, ZERO)):
            if body in self.number:
                values[self.number[body]] = (value, STRONG)
        return State(values)

    def apply(self, state: State, vector: dict, everything: bool = False) -> State:
        """Settle the components after the inputs take the vector's values."""
        self.check_vector(vector)
        values = list(state)
        changed = set()
        for pin in self.inputs:
            level = (vector[pin], STRONG)
            number = self.number[pin]
            if values[number] != level:
                values[number] = level
                changed.add(number)
        queue = set()
        for number in changed:
            queue |= self.fanout.get(number, set())
        if everything:
            queue = set(self.by_index)

        # Gauss-Seidel in gate order: a pass solves each queued component once, the gates
        # outside every loop first, so a clock's buffers have switched before the storage
        # loops see the clock, and a component sees what came before it in the same pass
        passes, last = 1, -1
        while queue:
            later = [index for index in queue if self.rank[index] > last]
            if not later:
                passes += 1
                later = list(queue)
            if passes > self.pass_limit:
                moving = sorted({net for index in queue for net in self.by_index[index].nets})
                raise SwitchLevelError(
                    f"{self.cell.name}: no settled state after {self.pass_limit} passes at "
                    f"{_vector_text(vector)}, nets still moving {', '.join(moving)}")
            index = min(later, key=self.rank.get)
            queue.discard(index)
            last = self.rank[index]

            local = self.local[index]
            component = self.by_index[index]
            gates = tuple(values[link[3]][0] for link in component.links)
            charges = tuple(values[number][0] for number in local)
            key = (index, gates, charges)
            solved = self.solved.get(key)
            if solved is None:
                solved = self.solved[key] = _solve(component, gates, charges)
            for number, new in zip(local, solved):
                old = values[number]
                if new != old:
                    values[number] = new
                    if new[0] != old[0]:
                        queue |= self.fanout.get(number, set())
                        queue.add(index)
        return State(values)

    def change(self, state: State, vector: dict, pin: str, value: int) -> State:
        """State after one input of a settled vector changes."""
        return self.apply(state, {**vector, pin: value})

    def levels(self, state: State) -> dict:
        return {net: level_of(*state[index]) for index, net in enumerate(self.nets)}

    def evaluate(self, vector: dict) -> dict:
        """Levels of every net for one vector from the all-X start."""
        return self.levels(self.settle(vector))

    def settle(self, vector: dict) -> State:
        """Settled state of one vector from the all-X start."""
        return self.apply(self.unknown_state(), vector, everything=True)


def _vector_text(vector: dict) -> str:
    return " ".join(f"{pin}={value}" for pin, value in vector.items())


# GRAPH

def analyse(cell: Subckt, rails: Rails | None = None, pass_limit: int = PASS_LIMIT) -> CellGraph:
    rails = rails or Rails()
    supplies = (rails.power, rails.ground)
    for device in cell.devices:
        if not device.is_mos:
            raise RefusedCell(
                f"{cell.name}: device {device.name} ({device.model}) is not a transistor, "
                "cell refused")
        for net in device.nodes[:3]:
            if net in rails.bodies:
                raise RefusedCell(
                    f"{cell.name}: device {device.name} uses body {net} as a logic node, cell refused")

    channel_nets = {net for d in cell.devices for net in (d.drain, d.source) if net not in supplies}
    logic_ports = [p for p in cell.ports if p not in supplies + tuple(rails.bodies)]
    outputs = [p for p in logic_ports if p in channel_nets]
    inputs = [p for p in logic_ports if p not in channel_nets]

    components = _components(cell, channel_nets)
    owner = {net: c.index for c in components for net in c.nets}
    for component in components:
        for device in component.devices:
            if device.gate in owner:
                component.drivers.add(owner[device.gate])
    return CellGraph(cell, inputs, outputs, _order(components), rails, pass_limit)


def find_root(parent: dict, net: str) -> str:
    """The representative of a net's set in a union-find forest, halving the path on the way."""
    while parent[net] != net:
        parent[net] = parent[parent[net]]
        net = parent[net]
    return net


def _components(cell: Subckt, channel_nets: set) -> list:
    parent = {net: net for net in channel_nets}

    def root(net):
        return find_root(parent, net)

    for device in cell.devices:
        if device.drain in channel_nets and device.source in channel_nets:
            parent[root(device.drain)] = root(device.source)

    groups = {}
    for device in cell.devices:
        ends = [n for n in (device.drain, device.source) if n in channel_nets]
        if not ends:
            continue  # rail to rail, no logic node
        key = root(ends[0])
        groups.setdefault(key, Component(len(groups), [], []))
        component = groups[key]
        component.devices.append(device)
        for net in ends:
            if net not in component.nets:
                component.nets.append(net)
    return list(groups.values())


def _order(components: list) -> list:
    """Gate order where one exists, the loops after it in netlist order."""
    ordered, placed = [], set()
    while len(ordered) < len(components):
        ready = [c for c in components
                 if c.index not in placed and c.drivers <= placed and c.index not in c.drivers]
        if not ready:
            ordered += [c for c in components if c.index not in placed]
            break
        for component in ready:
            ordered.append(component)
            placed.add(component.index)
    return ordered


# COMPONENT SOLVER

def _reach(count: int, adjacent: dict, conduction: list, value: int, sources: list,
           definite: bool) -> list:
    """Strength of the best path to each local net from sources of the value.

    sources holds (local net or rail end, strength). A path is as strong as its source and
    its weakest device; a device of the wrong kind for the value passes it weak."""
    good = "pmos" if value == ONE else "nmos"
    best = [NONE] * count
    for level in (STRONG, WEAK, LARGE, SMALL):
        frontier = [end for end, strength in sources if strength >= level]
        seen = set(frontier)
        for end in frontier:
            if end >= 0 and best[end] < level:
                best[end] = level
        while frontier:
            end = frontier.pop()
            for there, kind, position in adjacent.get(end, ()):
                state = conduction[position]
                if state is False or (definite and state is None):
                    continue
                if level == STRONG and kind != good:
                    continue
                if there not in seen:
                    seen.add(there)
                    frontier.append(there)
                    if best[there] < level:
                        best[there] = level
    return best


def _adjacent(component: Component) -> dict:
    adjacent = {}
    for position, (a, b, kind, _) in enumerate(component.links):
        for here, there in ((a, b), (b, a)):
            if there is not None and there >= 0:
                adjacent.setdefault(here, []).append((there, kind, position))
    return adjacent


def _solve(component: Component, gates: tuple, charges: tuple) -> tuple:
    """Value and strength of each net of the component from its gate values and its charges."""
    conduction = [None if value == UNKNOWN else ((value == ONE) == (kind == "nmos"))
                  for (_, _, kind, _), value in zip(component.links, gates)]
    adjacent = component.adjacent
    sizes = component.sizes
    count = len(charges)
    strengths = {}
    for value in (ZERO, ONE):
        rail = -1 if value == ONE else -2
        exact = [(rail, STRONG)] + [(n, sizes[n]) for n in range(count) if charges[n] == value]
        either = [(rail, STRONG)] + [(n, sizes[n]) for n in range(count)
                                     if charges[n] in (value, UNKNOWN)]
        strengths[value, True] = _reach(count, adjacent, conduction, value, exact, True)
        strengths[value, False] = _reach(count, adjacent, conduction, value, either, False)

    solved = []
    for n in range(count):
        high, low = strengths[ONE, True][n], strengths[ZERO, True][n]
        may_high, may_low = strengths[ONE, False][n], strengths[ZERO, False][n]
        if high > may_low:
            solved.append((ONE, high))
        elif low > may_high:
            solved.append((ZERO, low))
        else:
            solved.append((UNKNOWN, max(may_high, may_low, SMALL)))
    return tuple(solved)


def evaluate(cell: Subckt, vector: dict) -> dict:
    return analyse(cell).evaluate(vector)
