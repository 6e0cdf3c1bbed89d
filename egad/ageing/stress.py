from __future__ import annotations

import json
from dataclasses import dataclass, field
from pathlib import Path

from egad import flow
from egad.ageing.writes import FIRST_HOLD_S, HOLD_DOUBLINGS, STILL_V
from egad.ageing.writes import SETTLED as WRITTEN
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
LEAKED_SOURCE = "leaked source"
LOW_SOURCE = "low source"
HIGH_SOURCE = "high source"

MARKS = {STRESSED: "S", OFF: "", WEAK_GATE: "g", WEAK_SOURCE: "w", FLOATING_SOURCE: "z",
         LEAKED_SOURCE: "L",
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
        return self.status in (STRESSED, LEAKED_SOURCE)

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


@dataclass
class SequentialMap(StressMap):
    """The stress map of a flip-flop or latch: one state per input vector and stored value."""
    table: object = None            # CellStates

    def vector(self, index: int) -> dict:
        return self.table.states[index].bits

    def state_text(self, index: int) -> str:
        return self.table.states[index].text()

    def shares(self, profile, duty: float) -> list:
        return self.table.state_probabilities(self.table.probabilities(profile, duty))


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


def sequential_map(cell: Subckt, kind: str = "pmos", table=None) -> SequentialMap:
    """Device states of every static state of a flip-flop or latch, from the net levels after
    the sequence that writes it."""
    from egad.ageing.states import StateError, cell_states

    if kind not in ROLES:
        raise StressError(f"no stress map for devices of kind {kind}")
    role = ROLES[kind]
    try:
        table = table or cell_states(cell)
    except StateError as error:
        raise StressError(str(error)) from None
    devices = [device for device in cell.devices if device.kind == kind]
    states = []
    for state, levels, leaks in zip(table.states, table.levels, table.leaks):
        try:
            own = {device.name: device_state(device, levels, cell.name, None, role)
                   for device in devices}
        except StressError as error:
            raise StressError(f"{error} in state {state.text()}") from None
        # a floating end that leakage holds at the stress rail
        rail = 1 if kind == "pmos" else 0
        for device in devices:
            found = own[device.name]
            if found.status == FLOATING_SOURCE and any(
                    levels[end] == Level.Z and leaks.get(end) == rail
                    for end in (device.drain, device.source)):
                own[device.name] = DeviceState(found.gate, found.source, LEAKED_SOURCE)
        states.append(own)
    return SequentialMap(cell.name, list(table.inputs), devices, states, kind, table)


def cell_map(cell: Subckt, kind: str = "pmos", table=None) -> StressMap:
    """The stress map of a combinational cell, or of a cell that holds state."""
    from egad.logic.sequential import holds_state

    if table is not None or holds_state(cell):
        return sequential_map(cell, kind, table)
    return stress_map(cell, kind)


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


def state_alphas(smap: StressMap, shares: list) -> dict:
    """Alpha per device: the summed probability of the states that stress it."""
    if len(shares) != len(smap.states):
        raise StressError(f"{smap.cell}: {len(shares)} probabilities for {len(smap.states)} states")
    alpha = {device.name: 0.0 for device in smap.devices}
    for share, states in zip(shares, smap.states):
        for name, state in states.items():
            if state.stressed:
                alpha[name] += share
    return alpha


def profile_alphas(smap: StressMap, profile, mission) -> dict:
    if isinstance(smap, SequentialMap):
        from egad.ageing.states import StateError

        try:
            return state_alphas(smap, smap.shares(profile, mission.clock_duty))
        except StateError as error:
            raise StressError(f"profile {profile.name}: {error}") from None
    return duty_cycles(smap, profile.pins(smap.cell, smap.inputs))


def cell_alphas(smap: StressMap, mission) -> tuple:
    per_profile = {profile.name: profile_alphas(smap, profile, mission)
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
                  supplies: dict | None = None, template: str = "op.sp",
                  source: str = "0") -> Path:
    """The deck of the check, op.sp with a DC source on each input, or write.sp with a
    piecewise-linear one."""
    sources = "\n".join(f"vin_{pin.lower()} {pin.lower()} 0 {source}" for pin in inputs)
    text = deck_template(template).substitute(
        cell=cell.name, corner=corner.name, models=model_lines(corner.process),
        temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}", netlist=str(netlist_path),
        ports=" ".join(port.lower() for port in cell.ports), input_sources=sources,
        supply_sources=supply_sources(cell, supplies, corner.vdd))
    deck = folder / template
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


WRITE_RAMP_S = 100e-12             # rail to rail, each write step
WRITE_STEP_S = 10e-12


def cell_nets(cell: Subckt) -> list:
    """Every net of the cell's devices but the deck's rails."""
    nets = {net for device in cell.devices for net in (device.gate, device.drain, device.source)}
    return sorted(nets - set(DECK_RAILS))


def written_points(cell: Subckt, smaps: list, netlist_path: Path, corner, folder: Path,
                   supplies: dict | None = None) -> list:
    """One transient per state of a flip-flop or latch that writes it with its sequence, each step
    held until the cell settles, every device judged at its end, where an operating point could
    land in either stable state."""
    from egad.ageing.states import StateError
    from egad.ageing.writes import Transient, settle, write_end

    prepare_run_folder(folder)
    table = smaps[0].table
    deck = write_op_deck(cell, netlist_path, corner, table.inputs, folder, supplies, "write.sp",
                         "pwl(0 0 1 0)")
    raw = folder / "write.raw"
    nets = set(cell_nets(cell))
    outputs = {pin: node_vector(pin, cell.ports) for pin in table.outputs}
    results = []
    with Session(deck, folder) as session:

        def simulate(commands: list):
            raw.unlink(missing_ok=True)
            session.run(commands + ["write write.raw"])
            if not raw.exists():
                raise StressError(f"{cell.name} at {corner.name}: no transient")
            plot = read_raw(raw)[0]
            raw.unlink()
            return plot

        for index, state in enumerate(table.states):
            transient = Transient(simulate, WRITE_STEP_S, write_end(state, WRITE_RAMP_S,
                                                                    WRITE_STEP_S))
            try:
                _, plot = settle(transient, state, corner.vdd, WRITE_RAMP_S,
                                 lambda net: node_vector(net, cell.ports) if net in nets else None,
                                 outputs, f"{cell.name} at {corner.name}")
            except StateError as error:
                raise StressError(str(error)) from None

            def end(net):
                try:
                    return float(plot[node_vector(net, cell.ports)][-1])
                except KeyError as error:
                    raise StressError(f"{cell.name} at {corner.name}: {error}") from None

            for smap in smaps:
                role = ROLES[smap.kind]
                for device in smap.devices:
                    vgs = gate_source(role, end(device.gate), end(device.drain), end(device.source))
                    device_state = smap.states[index][device.name]
                    results.append(OpResult(cell.name, corner.name, corner.vdd, index, device.name,
                                            device_state, vgs,
                                            judge(device_state, vgs, corner.vdd, role), smap.kind))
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
             "| z | strong 0 | floating | no |",
             "| L | strong 0 | floating, held at 1 by leakage (flip-flops and latches) | yes |",
             "| 0 | strong 0 | strong 0 | no |",
             "| g | weak 0 | any | no |", "| (blank) | 1 | any | no |"],
    "nmos": ["| mark | gate | source (lower channel end) | stressed |", "|---|---|---|---|",
             "| S | strong 1 | strong 0 | yes |", "| w | strong 1 | weak 0 or 1 | no |",
             "| z | strong 1 | floating | no |",
             "| L | strong 1 | floating, held at 0 by leakage (flip-flops and latches) | yes |",
             "| 1 | strong 1 | strong 1 | no |",
             "| g | weak 1 | any | no |", "| (blank) | 0 | any | no |"],
}


def state_label(smap: StressMap, index: int) -> str:
    if isinstance(smap, SequentialMap):
        return smap.state_text(index)
    return vector_text(smap.vector(index))


SEQUENTIAL_NOTE = (
    "A flip-flop's or latch's static states are its input vectors with the stored value IQ. "
    "Each state is evaluated at switch level after the shortest sequence of single input "
    "changes that writes it from the all-X start; since X stands for either value, that "
    "sequence writes the state from any start. A net that keeps charge with no path to a rail "
    "counts as floating. A floating net is held at a rail by leakage where every leakage path "
    "of its island (the nets joined by conducting channels) leads there: the off channels to "
    "nets outside the island and the junctions of its diffusions to their well, an NMOS's to 0 "
    "and a PMOS's to 1. A device whose source is such a net, at the stress rail, is stressed "
    "(mark L), since no current flows to move it from the rail. Every other sequence found "
    "that reaches the same vector and IQ gives "
    "every net the same level, else the cell is refused. A state's probability is that of its "
    "vector times P(IQ | vector): 1 where the vector admits one stored value (a clear or "
    "preset asserted, a latch open), else the stationary probability π of the stored value, "
    "π = P(next = 1 | IQ = 0) / (1 - P(next = 1 | IQ = 1) + P(next = 1 | IQ = 0)) with the data "
    "inputs independent of IQ. The clock or enable is 1 for the clock duty; a clear or preset "
    "sits at its inactive level unless the profile gives it a probability.")


def mismatch_text(op: OpResult, maps: list) -> str:
    """One mismatch, with the state named as the report names it."""
    smap = next(m for m in maps if m.cell == op.cell and m.kind == op.kind)
    return (f"{op.cell} {op.device} at {op.corner}, state {state_label(smap, op.index)}: "
            f"{op.state.status} but Vgs = {op.vgs:.4f} V")


def coverage_note(cells: list, left_out: list, kept: list, path: str, remedy: str) -> str:
    """The cells this run mapped, and the listed cells its report leaves out."""
    if not left_out:
        return ""
    missing = ", ".join(cell for cell in left_out if cell not in kept)
    text = f"This run mapped {', '.join(cells)}. The report covers part of the cell list."
    if kept:
        text += (f" `{path}` keeps the α of {', '.join(kept)} from earlier runs, which this "
                 "report does not show" + (f", and holds none for {missing}." if missing else "."))
    else:
        text += f" `{path}` holds no α for {missing}."
    return text + f" Run `{remedy}` to map the whole list in one report."


def stress_report(maps: list, alphas: dict, ops: list, mission, corners: list,
                  spice: str | None = None, note: str = "") -> str:
    from egad.ageing.states import scan_lines

    profiles = [profile.name for profile in mission.profiles]
    kinds = list(dict.fromkeys(smap.kind for smap in maps))
    lines = ["# Stress map", "", ASSUMPTION, "",
             f"Generated by `egad stress` from `{spice or 'the kit netlist'}` and `{mission.path}`.",
             "",
             *([note, ""] if note else []),
             "A PMOS device is under NBTI stress in a static input vector when its gate is a "
             "strong 0 and a channel end a strong 1, so that Vgs = -VDD. An NMOS device is under "
             "PBTI stress when its gate is a strong 1 and a channel end a strong 0, so that "
             "Vgs = +VDD: the same rule with the rails' roles swapped. A device whose source is "
             "weak or floating is not stressed. Its alpha is the summed probability of the "
             "vectors that stress it. With several profiles each device takes its largest alpha. "
             f"The mission profile ages by {', '.join(m.upper() for m in mission.mechanisms)}.", ""]
    sequential = [smap for smap in maps if isinstance(smap, SequentialMap)]
    if sequential:
        lines += [SEQUENTIAL_NOTE + f" Clock duty {mission.clock_duty:g} (assumption).", ""]
        lines += scan_lines({smap.cell: smap.table.scan for smap in sequential
                             if smap.table.scan is not None}, mission)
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
              *([f"A state of a flip-flop or latch is checked at the end of a transient that "
                 f"writes it with its sequence, each step a {WRITE_RAMP_S * 1e12:g} ps ramp, since "
                 "an operating point alone could land in either stable state. The start and "
                 "each step are held until every net of the cell moves by less than "
                 f"{STILL_V * 1e3:g} mV over the last half of the hold, which starts at "
                 f"{FIRST_HOLD_S * 1e9:g} ns and doubles at most {HOLD_DOUBLINGS} times; a state "
                 "that has not settled by then fails with the net named. Every output must then "
                 f"be within {WRITTEN * 100:g} % of the supply of the rail the state gives it. "
                 "The same rules judge its devices.", ""] if sequential else []),
              "| corner | VDD (V) | kind | vectors and states | device states | agree | listed "
              "| mismatches |",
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
        lines += ["Mismatches:", "", "| cell | corner | state | device | status | Vgs (V) |",
                  "|---|---|---|---|---|---|"]
        for op in mismatches:
            smap = next(m for m in maps if m.cell == op.cell)
            lines.append(f"| {op.cell} | {op.corner} | {state_label(smap, op.index)} "
                         f"| {op.device} | {op.state.status} | {op.vgs:.4f} |")
        lines.append("")

    for cell in dict.fromkeys(smap.cell for smap in maps):
        lines += [f"## {cell}", ""]
        for smap in (m for m in maps if m.cell == cell):
            lines += [f"### {smap.kind.upper()} under {MECHANISM_OF[smap.kind]}", ""]
            names = [device.name for device in smap.devices]
            held = isinstance(smap, SequentialMap)
            shares = {profile.name: smap.shares(profile, mission.clock_duty)
                      for profile in mission.profiles} if held else {}
            header = (smap.inputs + (["IQ"] + [f"P {name}" for name in profiles] if held else [])
                      + [f"{device.name} ({device.gate})" for device in smap.devices])
            lines += ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
            for index, states in enumerate(smap.states):
                bits = [str(bit) for bit in smap.vector(index).values()]
                if held:
                    bits += [str(smap.table.states[index].iq)]
                    bits += [_alpha(shares[name][index]) for name in profiles]
                marks = [MARKS[states[name].status] for name in names]
                lines.append("| " + " | ".join(bits + marks) + " |")
            lines.append("")
            if held and smap.kind == kinds[0]:
                table = smap.table
                lines += ["Write sequences, from the inputs held at the start, one change at a "
                          "time:", "", "| state | start | changes |", "|---|---|---|"]
                for state in table.states:
                    start = " ".join(f"{pin}={bit}" for pin, bit in state.start)
                    steps = ", ".join(f"{pin}={bit}" for pin, bit in state.steps) or "none"
                    lines.append(f"| {state.text()} | {start} | {steps} |")
                stored = " and ".join(
                    f"{_alpha(table.stored(table.probabilities(profile, mission.clock_duty)))} "
                    f"under {profile.name}" for profile in mission.profiles)
                lines += ["", f"{table.model.kind} clocked by {table.model.clock}; next state "
                          f"{table.model.next_state}; P(IQ = 1) = π = {stored}.", ""]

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
                          "finds:", "", "| state | device | status | gate | source | "
                          + " | ".join(f"Vgs {corner.name} (V)" for corner in corners) + " |",
                          "|---|---|---|---|---|" + "---|" * len(corners)]
                for (index, name), by_corner in unsure.items():
                    state = next(iter(by_corner.values())).state
                    values = " | ".join(f"{by_corner[c.name].vgs:.4f}" if c.name in by_corner
                                        else "not run" for c in corners)
                    lines.append(f"| {state_label(smap, index)} | {name} | {state.status} "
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
               report_path: Path, write_cell_netlist, supplies: dict | None = None,
               kit_cells: dict | None = None, listed: list | None = None) -> StressRun:
    """supplies maps each cell to its pg_pins, pin to pg_type, and kit_cells to its entry of
    read_kit_models, both from the kit's Liberty; listed is the cell list, whose cells outside
    this run the report names."""
    from egad.ageing.states import StateError, sequential_tables

    subckts = [netlist.cell(cell) for cell in cells]
    kinds = mission.stressed_kinds()
    try:
        tables = sequential_tables(netlist, cells, kit_cells)
    except StateError as error:
        raise StressError(str(error)) from None
    maps = [cell_map(subckt, kind, tables.get(subckt.name)) for subckt in subckts
            for kind in kinds]
    mission.check_cells({smap.cell: smap.inputs for smap in maps}, netlist.subckts, tables)
    alphas = {(smap.cell, smap.kind): cell_alphas(smap, mission) for smap in maps}

    ops = []
    folder = build / "runs" / "stress"
    for subckt in subckts:
        own = [smap for smap in maps if smap.cell == subckt.name]
        path = write_cell_netlist(netlist, subckt.name, build / "netlists" / "kit")
        check = written_points if subckt.name in tables else operating_points
        for corner in corners:
            ops += check(subckt, own, path, corner, folder, (supplies or {}).get(subckt.name))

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
    left_out = [cell for cell in dict.fromkeys(listed or cells) if cell not in cells]
    note = coverage_note(cells, left_out, [cell for cell in left_out if cell in table["cells"]],
                         flow.shown(out), flow.command("stress"))
    report_path.parent.mkdir(parents=True, exist_ok=True)
    report_path.write_text(stress_report(maps, alphas, ops, mission, corners,
                                         subckts[0].path if subckts else None, note))
    return StressRun(maps, alphas, ops)
