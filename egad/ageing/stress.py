from __future__ import annotations

import json
from dataclasses import dataclass, field
from pathlib import Path

from egad import flow
from egad.kit.netlist import Subckt
from egad.logic.function import vector_of, vector_text
from egad.logic.switchlevel import Level, analyse
from egad.spice.ngspice import Session, deck_template, model_lines, prepare_run_folder
from egad.spice.rawfile import read_raw

STRESSED = "stressed"
OFF = "off"
WEAK_GATE = "weak gate"
WEAK_SOURCE = "weak source"
FLOATING_SOURCE = "floating source"
LOW_SOURCE = "low source"
HIGH_SOURCE = "high source"

MARKS = {STRESSED: "S", OFF: "", WEAK_GATE: "g", WEAK_SOURCE: "w", FLOATING_SOURCE: "z",
         LOW_SOURCE: "0", HIGH_SOURCE: "1"}
STRONG = (Level.S0, Level.S1)

VGS_BAND = 0.050  # V, flagged devices must sit this close to -VDD (PMOS) or +VDD (NMOS)

AGREES, MISMATCH, LISTED = "agrees", "mismatch", "listed"


class StressError(Exception):
    pass


# RAILS' ROLES

@dataclass(frozen=True)
class Role:
    """What stress means for one device kind; the NMOS role is the PMOS one with the rails
    swapped."""
    kind: str
    on: Level                       # gate level that turns the device fully on
    weak_on: Level
    ends: tuple                     # channel end taken as source, first found first
    rail: Level                     # source level under stress
    idle: str                       # status of a source at the gate's own level
    sign: float                     # sign of Vgs under stress


PMOS = Role("pmos", Level.S0, Level.W0, (Level.S1, Level.W1, Level.Z, Level.W0, Level.S0),
            Level.S1, LOW_SOURCE, -1.0)
NMOS = Role("nmos", Level.S1, Level.W1, (Level.S0, Level.W0, Level.Z, Level.W1, Level.S1),
            Level.S0, HIGH_SOURCE, 1.0)
ROLES = {"pmos": PMOS, "nmos": NMOS}


# STRESS MAP

@dataclass(frozen=True)
class DeviceState:
    gate: Level
    source: Level
    status: str

    @property
    def stressed(self) -> bool:
        return self.status == STRESSED

    @property
    def strong(self) -> bool:
        return self.gate in STRONG and self.source in STRONG


@dataclass
class StressMap:
    cell: str
    inputs: list
    devices: list                   # devices of the map's kind in netlist order
    states: list                    # per vector index: device name -> DeviceState
    kind: str = "pmos"

    def vector(self, index: int) -> dict:
        return vector_of(self.inputs, index)

    def device(self, name: str):
        for device in self.devices:
            if device.name == name:
                return device
        raise KeyError(f"{self.cell}: no {self.kind.upper()} {name}")


def device_state(device, values: dict, cell: str = "", vector: dict | None = None,
                 role: Role = PMOS) -> DeviceState:
    gate = values[device.gate]
    ends = (values[device.drain], values[device.source])
    if gate in (Level.Z, Level.X) or Level.X in ends:
        where = f" at {vector_text(vector)}" if vector is not None else ""
        raise StressError(f"{cell}: {device.name} undecided{where}: gate {gate}, "
                          f"channel {ends[0]} and {ends[1]}")
    source = next(level for level in role.ends if level in ends)
    if gate == role.weak_on:
        status = WEAK_GATE
    elif gate != role.on:
        status = OFF
    elif source == role.rail:
        status = STRESSED
    elif source in (Level.W1, Level.W0):
        status = WEAK_SOURCE
    elif source == Level.Z:
        status = FLOATING_SOURCE
    else:
        status = role.idle
    return DeviceState(gate, source, status)


def stress_map(cell: Subckt, kind: str = "pmos") -> StressMap:
    if kind not in ROLES:
        raise StressError(f"no stress map for devices of kind {kind}")
    role = ROLES[kind]
    graph = analyse(cell)
    devices = [device for device in cell.devices if device.kind == kind]
    states = []
    for index in range(1 << len(graph.inputs)):
        vector = vector_of(graph.inputs, index)
        values = graph.evaluate(vector)
        states.append({device.name: device_state(device, values, cell.name, vector, role)
                       for device in devices})
    return StressMap(cell.name, list(graph.inputs), devices, states, kind)


# DUTY CYCLE

def vector_probability(vector: dict, probability: dict) -> float:
    share = 1.0
    for pin, bit in vector.items():
        if pin not in probability:
            raise StressError(f"no signal probability for input {pin}")
        share *= probability[pin] if bit else 1.0 - probability[pin]
    return share


def duty_cycles(smap: StressMap, probability: dict) -> dict:
    """Alpha per device: the summed probability of the vectors that stress it."""
    strangers = sorted(set(probability) - set(smap.inputs))
    if strangers:
        raise StressError(f"{smap.cell}: probabilities for {', '.join(strangers)}, not inputs")
    for pin, p in probability.items():
        if not 0.0 <= p <= 1.0:
            raise StressError(f"{smap.cell}: probability of {pin} is {p}, outside 0 to 1")
    alpha = {device.name: 0.0 for device in smap.devices}
    for index, states in enumerate(smap.states):
        share = vector_probability(smap.vector(index), probability)
        for name, state in states.items():
            if state.stressed:
                alpha[name] += share
    return alpha


def worst_alpha(per_profile: dict) -> dict:
    """Largest alpha per device over the profiles, with the profile that gives it."""
    if not per_profile:
        raise StressError("no input profile to take alpha from")
    devices = None
    worst = {}
    for profile, alphas in per_profile.items():
        if devices is None:
            devices = set(alphas)
        elif set(alphas) != devices:
            raise StressError(f"profile {profile} covers other devices than the first profile")
        for name, alpha in alphas.items():
            if name not in worst or alpha > worst[name][0]:
                worst[name] = (alpha, profile)
    return worst


def cell_alphas(smap: StressMap, mission) -> tuple:
    per_profile = {profile.name: duty_cycles(smap, profile.pins(smap.cell, smap.inputs))
                   for profile in mission.profiles}
    return per_profile, worst_alpha(per_profile)


# OPERATING-POINT CHECK

@dataclass
class OpResult:
    cell: str
    corner: str
    vdd: float
    index: int
    device: str
    state: DeviceState
    vgs: float
    verdict: str
    kind: str = "pmos"


def judge(state: DeviceState, vgs: float, vdd: float, role: Role = PMOS) -> str:
    if state.stressed:
        return AGREES if abs(vgs - role.sign * vdd) <= VGS_BAND else MISMATCH

    # an unflagged device that ngspice takes to the band or past the rail fails whatever its
    # gate and source read, because its alpha leaves out stress that the simulation shows
    if role.sign * vgs >= vdd - VGS_BAND:
        return MISMATCH
    return AGREES if state.strong else LISTED


def gate_source(role: Role, gate: float, drain: float, source: float) -> float:
    """Vgs against the channel end that acts as source: the higher for a PMOS, the lower for
    an NMOS."""
    return gate - (max(drain, source) if role.sign < 0 else min(drain, source))


def node_vector(net: str, ports: list) -> str:
    return f"v({net.lower()})" if net in ports else f"v(xdut.{net.lower()})"


DECK_RAILS = ("VGND", "VNB", "VPB", "VPWR")
HIGH_SUPPLIES = ("primary_power", "backup_power", "internal_power", "nwell")
LOW_SUPPLIES = ("primary_ground", "pwell")


def supply_sources(cell: Subckt, supplies: dict | None, vdd: float) -> str:
    """A source on every supply port of the cell beyond the deck's own rails, at its rail."""
    lines = []
    for pin, kind in (supplies or {}).items():
        if pin in DECK_RAILS or pin not in cell.ports:
            continue
        if kind not in HIGH_SUPPLIES + LOW_SUPPLIES:
            raise StressError(f"{cell.name}: supply pin {pin} of pg_type {kind} has no rail in "
                              "the operating-point deck")
        lines.append(f"vsupply_{pin.lower()} {pin.lower()} 0 {vdd if kind in HIGH_SUPPLIES else 0:g}")
    return "\n".join(lines)


def write_op_deck(cell: Subckt, netlist_path: Path, corner, inputs: list, folder: Path,
                  supplies: dict | None = None) -> Path:
    sources = "\n".join(f"vin_{pin.lower()} {pin.lower()} 0 0" for pin in inputs)
    text = deck_template("op.sp").substitute(
        cell=cell.name, corner=corner.name, models=model_lines(corner.process),
        temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}", netlist=str(netlist_path),
        ports=" ".join(port.lower() for port in cell.ports), input_sources=sources,
        supply_sources=supply_sources(cell, supplies, corner.vdd))
    deck = folder / "op.sp"
    deck.write_text(text)
    return deck


def operating_points(cell: Subckt, smaps: list, netlist_path: Path, corner,
                     folder: Path, supplies: dict | None = None) -> list:
    """One operating point per static vector, judged for every device of every map; supplies
    holds the cell's pg_pins, pin to pg_type, from the kit's Liberty."""
    prepare_run_folder(folder)
    inputs = smaps[0].inputs
    deck = write_op_deck(cell, netlist_path, corner, inputs, folder, supplies)
    raw = folder / "op.raw"
    results = []
    with Session(deck, folder) as session:
        for index in range(1 << len(inputs)):
            vector = vector_of(inputs, index)
            if raw.exists():
                raw.unlink()
            session.run([f"alter vin_{pin.lower()} dc = {corner.vdd if bit else 0.0:g}"
                         for pin, bit in vector.items()] + ["op", "write op.raw"])
            if not raw.exists():
                raise StressError(f"{cell.name} at {corner.name}: no operating point for "
                                  f"{vector_text(vector)}")
            plot = read_raw(raw)[0]
            raw.unlink()
            for smap in smaps:
                role = ROLES[smap.kind]
                for device in smap.devices:
                    try:
                        gate, drain, source = (float(plot[node_vector(net, cell.ports)][0])
                                               for net in (device.gate, device.drain, device.source))
                    except KeyError as error:
                        raise StressError(f"{cell.name} at {corner.name}: {error}") from None
                    vgs = gate_source(role, gate, drain, source)
                    state = smap.states[index][device.name]
                    results.append(OpResult(cell.name, corner.name, corner.vdd, index, device.name,
                                            state, vgs, judge(state, vgs, corner.vdd, role),
                                            smap.kind))
    return results


# REPORT

ASSUMPTION = (
    "Stress time is α times the lifetime. The model assumes no recovery between stress "
    "phases, no dependence on switching rate, and independent inputs.")


def _alpha(value: float) -> str:
    return f"{value:.6g}"


MECHANISM_OF = {"pmos": "NBTI", "nmos": "PBTI"}
LEGEND = {
    "pmos": ["| mark | gate | source (higher channel end) | stressed |", "|---|---|---|---|",
             "| S | strong 0 | strong 1 | yes |", "| w | strong 0 | weak 0 or 1 | no |",
             "| z | strong 0 | floating | no |", "| 0 | strong 0 | strong 0 | no |",
             "| g | weak 0 | any | no |", "| (blank) | 1 | any | no |"],
    "nmos": ["| mark | gate | source (lower channel end) | stressed |", "|---|---|---|---|",
             "| S | strong 1 | strong 0 | yes |", "| w | strong 1 | weak 0 or 1 | no |",
             "| z | strong 1 | floating | no |", "| 1 | strong 1 | strong 1 | no |",
             "| g | weak 1 | any | no |", "| (blank) | 0 | any | no |"],
}


def stress_report(maps: list, alphas: dict, ops: list, mission, corners: list,
                  spice: str | None = None) -> str:
    profiles = [profile.name for profile in mission.profiles]
    kinds = list(dict.fromkeys(smap.kind for smap in maps))
    lines = ["# Stress map", "", ASSUMPTION, "",
             f"Generated by `egad stress` from `{spice or 'the kit netlist'}` and `{mission.path}`.",
             "",
             "A PMOS device is under NBTI stress in a static input vector when its gate is a "
             "strong 0 and a channel end a strong 1, so that Vgs = -VDD. An NMOS device is under "
             "PBTI stress when its gate is a strong 1 and a channel end a strong 0, so that "
             "Vgs = +VDD: the same rule with the rails' roles swapped. A device whose source is "
             "weak or floating is not stressed. Its alpha is the summed probability of the "
             "vectors that stress it. With several profiles each device takes its largest alpha. "
             f"The mission profile ages by {', '.join(m.upper() for m in mission.mechanisms)}.", ""]
    for kind in kinds:
        lines += [f"{kind.upper()} marks:", ""] + LEGEND[kind] + [""]

    lines += ["## Operating-point check", "",
              "An ngspice operating point of every static vector, on the kit netlist with the "
              f"combined models. A stressed device must show Vgs within {VGS_BAND * 1000:g} mV "
              "of -VDD (PMOS) or +VDD (NMOS). Every other device is a mismatch when ngspice puts "
              "its Vgs within that band or past the rail, whatever its gate and source read at "
              "switch level, because its α would leave out stress that ngspice shows. Short of "
              "the band, a device with strong gate and source agrees, and the others are listed "
              "with the Vgs that ngspice finds, since a threshold drop or leakage sets their "
              "voltage. α counts none of the partial stress of a listed device.", "",
              "| corner | VDD (V) | kind | vectors | device states | agree | listed | mismatches |",
              "|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        for kind in kinds:
            own = [op for op in ops if op.corner == corner.name and op.kind == kind]
            vectors = len({(op.cell, op.index) for op in own})
            lines.append(f"| {corner.name} | {corner.vdd:g} | {kind.upper()} | {vectors} "
                         f"| {len(own)} | {sum(op.verdict == AGREES for op in own)} "
                         f"| {sum(op.verdict == LISTED for op in own)} "
                         f"| {sum(op.verdict == MISMATCH for op in own)} |")
    lines.append("")
    mismatches = [op for op in ops if op.verdict == MISMATCH]
    if mismatches:
        lines += ["Mismatches:", "", "| cell | corner | vector | device | status | Vgs (V) |",
                  "|---|---|---|---|---|---|"]
        for op in mismatches:
            smap = next(m for m in maps if m.cell == op.cell)
            lines.append(f"| {op.cell} | {op.corner} | {vector_text(smap.vector(op.index))} "
                         f"| {op.device} | {op.state.status} | {op.vgs:.4f} |")
        lines.append("")

    for cell in dict.fromkeys(smap.cell for smap in maps):
        lines += [f"## {cell}", ""]
        for smap in (m for m in maps if m.cell == cell):
            lines += [f"### {smap.kind.upper()} under {MECHANISM_OF[smap.kind]}", ""]
            names = [device.name for device in smap.devices]
            header = smap.inputs + [f"{device.name} ({device.gate})" for device in smap.devices]
            lines += ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
            for index, states in enumerate(smap.states):
                bits = [str(bit) for bit in smap.vector(index).values()]
                marks = [MARKS[states[name].status] for name in names]
                lines.append("| " + " | ".join(bits + marks) + " |")
            lines.append("")

            per_profile, worst = alphas[(smap.cell, smap.kind)]
            lines += ["| device | gate | channel | W/L (um) | "
                      + " | ".join(f"α {name}" for name in profiles) + " | α used | from |",
                      "|---|---|---|---|" + "---|" * len(profiles) + "---|---|"]
            for device in smap.devices:
                size = f"{device.w:g}/{device.l:g}"  # um, the models set scale=1u
                values = " | ".join(_alpha(per_profile[name][device.name]) for name in profiles)
                alpha, source = worst[device.name]
                lines.append(f"| {device.name} | {device.gate} | {device.drain}, {device.source} "
                             f"| {size} | {values} | {_alpha(alpha)} | {source} |")
            lines.append("")

            unsure = {}
            for op in ops:
                if op.cell == smap.cell and op.kind == smap.kind and op.verdict == LISTED:
                    unsure.setdefault((op.index, op.device), {})[op.corner] = op
            if unsure:
                lines += ["Devices whose gate or source is not strong, with the Vgs that ngspice "
                          "finds:", "", "| vector | device | status | gate | source | "
                          + " | ".join(f"Vgs {corner.name} (V)" for corner in corners) + " |",
                          "|---|---|---|---|---|" + "---|" * len(corners)]
                for (index, name), by_corner in unsure.items():
                    state = next(iter(by_corner.values())).state
                    values = " | ".join(f"{by_corner[c.name].vgs:.4f}" if c.name in by_corner
                                        else "not run" for c in corners)
                    lines.append(f"| {vector_text(smap.vector(index))} | {name} | {state.status} "
                                 f"| {state.gate} | {state.source} | {values} |")
                lines.append("")
    return "\n".join(lines)


def alpha_json(maps: list, alphas: dict, mission) -> dict:
    cells = {}
    for smap in maps:
        per_profile, worst = alphas[(smap.cell, smap.kind)]
        cells.setdefault(smap.cell, {}).update({device.name: {
            "kind": smap.kind, "gate": device.gate, "alpha": worst[device.name][0],
            "profile": worst[device.name][1],
            "per_profile": {name: values[device.name] for name, values in per_profile.items()},
        } for device in smap.devices})
    return {"mission": mission.path, "profiles": [p.name for p in mission.profiles],
            "mechanisms": list(mission.mechanisms), "cells": cells}


# STAGE

@dataclass
class StressRun:
    maps: list
    alphas: dict
    ops: list = field(default_factory=list)

    @property
    def mismatches(self) -> list:
        return [op for op in self.ops if op.verdict == MISMATCH]


def run_stress(netlist, cells: list, mission, corners: list, build: Path,
               report_path: Path, write_cell_netlist, supplies: dict | None = None) -> StressRun:
    """supplies maps each cell to its pg_pins, pin to pg_type, from the kit's Liberty."""
    subckts = [netlist.cell(cell) for cell in cells]
    kinds = mission.stressed_kinds()
    maps = [stress_map(subckt, kind) for subckt in subckts for kind in kinds]
    mission.check_cells({smap.cell: smap.inputs for smap in maps}, netlist.subckts)
    alphas = {(smap.cell, smap.kind): cell_alphas(smap, mission) for smap in maps}

    ops = []
    folder = build / "runs" / "stress"
    for subckt in subckts:
        own = [smap for smap in maps if smap.cell == subckt.name]
        path = write_cell_netlist(netlist, subckt.name, build / "netlists" / "kit")
        for corner in corners:
            ops += operating_points(subckt, own, path, corner, folder,
                                    (supplies or {}).get(subckt.name))

    out = build / "stress" / "alpha.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    table = alpha_json(maps, alphas, mission)
    if out.is_file():
        try:
            kept = json.loads(out.read_text())["cells"]
        except (json.JSONDecodeError, UnicodeDecodeError, KeyError, TypeError) as error:
            raise StressError(f"{flow.shown(out)} does not read ({error}); remove it and run "
                              f"{flow.command('stress')} on every cell") from None
        table["cells"] = {**kept, **table["cells"]}
    out.write_text(json.dumps(table, indent=1) + "\n")
    report_path.parent.mkdir(parents=True, exist_ok=True)
    report_path.write_text(stress_report(maps, alphas, ops, mission, corners,
                                         subckts[0].path if subckts else None))
    return StressRun(maps, alphas, ops)
