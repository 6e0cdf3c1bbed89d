from __future__ import annotations

from dataclasses import dataclass, field
from enum import StrEnum

from egad.kit.netlist import BODIES, RAILS, Subckt

POWER, GROUND = RAILS

NONE, WEAK, STRONG = 0, 1, 2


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
    Z = "Z"
    X = "X"


@dataclass
class Component:
    index: int
    nets: list
    devices: list
    drivers: set = field(default_factory=set)  # components it depends on


@dataclass
class CellGraph:
    cell: Subckt
    inputs: list
    outputs: list
    components: list  # in evaluation order

    def evaluate(self, vector: dict) -> dict:
        missing = [pin for pin in self.inputs if pin not in vector]
        unknown = [pin for pin in vector if pin not in self.inputs]
        if missing or unknown:
            raise SwitchLevelError(
                f"{self.cell.name}: vector {vector} does not match inputs {self.inputs}")
        values = {POWER: Level.S1, GROUND: Level.S0}
        for pin in self.inputs:
            if vector[pin] not in (0, 1):
                raise SwitchLevelError(f"{self.cell.name}: input {pin} set to {vector[pin]!r}, not 0 or 1")
            values[pin] = Level.S1 if vector[pin] else Level.S0

        for component in self.components:
            values.update(_solve(component, values))

        # Bodies sit at their rails in every deck and are listed only so that every net has a value.
        nets = self.cell.nets()
        for body, level in zip(BODIES, (Level.S1, Level.S0)):
            if body in nets:
                values[body] = level
        for net in nets:
            values.setdefault(net, Level.Z)
        return values


# GRAPH

def analyse(cell: Subckt) -> CellGraph:
    for device in cell.devices:
        if not device.is_mos:
            raise RefusedCell(
                f"{cell.name}: device {device.name} ({device.model}) is not a transistor, "
                "cell refused")
        for net in device.nodes[:3]:
            if net in BODIES:
                raise RefusedCell(
                    f"{cell.name}: device {device.name} uses body {net} as a logic node, cell refused")

    channel_nets = {net for d in cell.devices for net in (d.drain, d.source) if net not in RAILS}
    logic_ports = [p for p in cell.ports if p not in RAILS + BODIES]
    outputs = [p for p in logic_ports if p in channel_nets]
    inputs = [p for p in logic_ports if p not in channel_nets]

    components = _components(cell, channel_nets)
    owner = {net: c.index for c in components for net in c.nets}
    for component in components:
        for device in component.devices:
            if device.gate in owner:
                component.drivers.add(owner[device.gate])
    return CellGraph(cell, inputs, outputs, _order(cell, components))


def _components(cell: Subckt, channel_nets: set) -> list:
    parent = {net: net for net in channel_nets}

    def root(net):
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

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


def _order(cell: Subckt, components: list) -> list:
    ordered, placed = [], set()
    while len(ordered) < len(components):
        ready = [c for c in components
                 if c.index not in placed and c.drivers <= placed and c.index not in c.drivers]
        if not ready:
            stuck = [net for c in components if c.index not in placed for net in c.nets]
            raise RefusedCell(
                f"{cell.name}: gate loop among channel-connected components, unordered nets "
                f"{', '.join(stuck)}; sequential or ratioed cell, refused in this release")
        for component in ready:
            ordered.append(component)
            placed.add(component.index)
    return ordered


# EVALUATION

def _conduction(device, gate: Level):
    """True when on, False when off, None when the gate is Z or X."""
    if gate in (Level.Z, Level.X):
        return None
    high = gate in (Level.S1, Level.W1)
    return high if device.kind == "nmos" else not high


def _reach(devices, rail: str, good_kind: str) -> dict:
    """Strongest path from a rail to each net, the weakest link setting a path's strength."""
    other = GROUND if rail == POWER else POWER
    best = {}
    for strength, usable in ((STRONG, [d for d in devices if d.kind == good_kind]), (WEAK, devices)):
        seen, frontier = {rail}, [rail]
        while frontier:
            net = frontier.pop()
            for device in usable:
                for here, there in ((device.drain, device.source), (device.source, device.drain)):
                    if here == net and there not in seen and there != other:
                        seen.add(there)
                        frontier.append(there)
                        best.setdefault(there, strength)
    return best


def _resolve(high: int, low: int) -> Level:
    if high == low:
        return Level.Z if high == NONE else Level.X
    if high > low:
        return Level.S1 if high == STRONG else Level.W1
    return Level.S0 if low == STRONG else Level.W0


def _levels(component: Component, devices: list) -> dict:
    high = _reach(devices, POWER, "pmos")
    low = _reach(devices, GROUND, "nmos")
    return {net: _resolve(high.get(net, NONE), low.get(net, NONE)) for net in component.nets}


def _solve(component: Component, values: dict) -> dict:
    on, unknown = [], []
    for device in component.devices:
        state = _conduction(device, values.get(device.gate, Level.Z))
        if state is None:
            unknown.append(device)
        elif state:
            on.append(device)
    if not unknown:
        return _levels(component, on)

    # Node strength only grows as devices turn on, so agreement between the
    # all-off and all-on cases holds for every mix of the unknown devices.
    least = _levels(component, on)
    most = _levels(component, on + unknown)
    return {net: least[net] if least[net] == most[net] else Level.X for net in component.nets}


def evaluate(cell: Subckt, vector: dict) -> dict:
    return analyse(cell).evaluate(vector)
