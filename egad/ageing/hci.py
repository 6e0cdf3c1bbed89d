from __future__ import annotations

import itertools
import json
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from egad import ROOT
from egad.ageing import paramfile
from egad.ageing.mission import KIT_TEMP_RANGE, edge_fault, full_ramp_ns, supply_fault
from egad.ageing.states import StateError, pwl_text
from egad.ageing.writes import (FIRST_HOLD_S, HOLD_DOUBLINGS, STILL_V, Transient, settle, still,
                                write_end)
from egad.spice import measure
from egad.spice.ngspice import (Session, SimulationError, deck_template, model_lines,
                                prepare_run_folder)
from egad.spice.rawfile import RawFileError, read_raw

CONFIG = ROOT / "config"
FLOOR_A = 1e-9                    # below this |Ids| the ratio is noise and the integrand 0
MAX_STEP_S = 10e-12               # with reltol 1e-6 and trtol 1 in decks/hci.sp
DOUBLINGS = 6
FIRST_TAIL_S = 1e-9               # first window: the ramp and this
HOLD_STEP_S = MAX_STEP_S          # the edges' own step, so both see the same settled state
PHASE_SHARE = 0.01                # of a device's age, gathered after its edges' phases end
SETTLED = 0.10                    # share of the supply an output must end within of a rail
BACK = 0.01                       # share of its after-edge value an integrand must be back within
QUIET = 1e-30                     # A/um, an integrand this close to its after-edge value is back
TARGET_TOLERANCE = 1e-3
YEAR_S = 365.25 * 86400.0
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


class HciError(Exception):
    pass


# PARAMETER SET

@dataclass
class Calibration:
    """The conditions under which H puts one device at its target shift."""
    cell: str
    device: str                   # schematic name
    process: str
    vdd: float
    temp_c: float
    slew_ns: float
    load_ff: float
    clock_mhz: float
    activity: float
    years: float
    shift_mv: float

    @property
    def period_s(self) -> float:
        return 1e-6 / self.clock_mhz


@dataclass
class HciSet:
    name: str
    path: str
    m: float
    n: float
    h: float                      # A s / um
    calibration: Calibration
    sources: dict = field(default_factory=dict)
    file: Path | None = None


CALIBRATION_KEYS = {"cell": str, "device": str, "process": str, "vdd": float, "temp_c": float,
                    "slew_ns": float, "load_ff": float, "clock_mhz": float, "activity": float,
                    "years": float, "shift_mv": float}


def _calibration(path: str, entry) -> Calibration:
    where = f"{path}: calibration"
    entry = paramfile.table(where, entry, CALIBRATION_KEYS, HciError)
    values = {}
    for key, kind in CALIBRATION_KEYS.items():
        value = entry.get(key)
        if kind is str:
            if not isinstance(value, str) or not value:
                raise HciError(f"{where}: {key} is {value!r}, not a name")
        else:
            value = paramfile.number(where, key, value, HciError)
            if value <= 0 and key != "temp_c":
                raise HciError(f"{where}: {key} is {value!r}, not above 0")
        values[key] = value
    if values["process"] not in PROCESSES:
        raise HciError(f"{where}: process {values['process']!r} is not one of {', '.join(PROCESSES)}")
    if values["activity"] > 1.0:
        raise HciError(f"{where}: activity {values['activity']:g} is more than one toggle per cycle")
    fault = edge_fault("calibration.slew_ns", values["slew_ns"], "calibration.clock_mhz",
                       values["clock_mhz"]) or supply_fault("calibration.vdd", values["vdd"])
    if fault:
        raise HciError(f"{path}: {fault}")

    # ngspice gives up on the kit's models far outside their range with no hint of the cause
    low, high = KIT_TEMP_RANGE
    if not low <= values["temp_c"] <= high:
        raise HciError(f"{path}: calibration.temp_c is {values['temp_c']:g} C, outside the "
                       f"{low:g} to {high:g} C in which the kit's models are characterised")
    if values["shift_mv"] * 1e-3 >= values["vdd"]:
        raise HciError(f"{path}: calibration.shift_mv is {values['shift_mv']:g} mV, not below the "
                       f"{values['vdd']:g} V calibration supply (calibration.vdd)")
    return Calibration(**values)


def parse_set(text: str, path: str) -> HciSet:
    data = paramfile.parse_table(text, path, {"m", "n", "h", "calibration"}, HciError)
    values, sources = {}, {}
    for key in ("m", "h"):
        values[key], sources[key] = paramfile.value(path, data, key, HciError)
    values["n"], sources["n"] = paramfile.exponent(path, data, "n", HciError)
    return HciSet(data["name"], path, values["m"], values["n"], values["h"],
                  _calibration(path, data.get("calibration")), sources)


def load_set(name: str, folder: Path = CONFIG) -> HciSet:
    path, shown = paramfile.read_set(folder, "hci", name, HciError)
    params = parse_set(path.read_text(), shown)
    paramfile.check_name(params, name, shown, path, HciError)
    return params


# INTEGRAL

def integrand(ids, isub, width_um: float, m: float) -> np.ndarray:
    """(Ids / W) (Isub / Ids)^m of Eq. (3.10) without H, and 0 where |Ids| is below 1 nA."""
    ids = np.abs(np.asarray(ids, dtype=float))
    isub = np.abs(np.asarray(isub, dtype=float))
    if not width_um > 0:
        raise HciError(f"width {width_um} um is not above 0")
    out = np.zeros_like(ids)
    on = ids >= FLOOR_A
    out[on] = ids[on] / width_um * (isub[on] / ids[on]) ** m
    return out


def edge_integral(time, ids, isub, width_um: float, m: float, after: float = 0.0) -> float:
    """The excess of one edge's integral over the after-edge value, by the trapezoid rule over
    the simulated time points, and 0 where the excess is negative."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2 or np.any(np.diff(time) <= 0):
        raise HciError("time of the edge does not increase")
    values = integrand(ids, isub, width_um, m)
    if values.shape != time.shape:
        raise HciError(f"{values.shape} current points for {time.shape} time points")
    if not after >= 0:
        raise HciError(f"after-edge integrand {after} is not 0 or above")
    excess = values - after
    return max(0.0, float(np.sum(0.5 * (excess[1:] + excess[:-1]) * np.diff(time))))


def back(values, after: float) -> np.ndarray:
    """Samples at which the integrand is below the floor, or back at its after-edge value:
    within 1 % of it, or within 1e-30 A/um."""
    values = np.asarray(values, dtype=float)
    return (values == 0.0) | (np.abs(values - after) <= max(BACK * after, QUIET))


def settle_time(time, values, after: float) -> float | None:
    """Time from which the integrand stays back to the last sample, None where the last sample
    is not back."""
    time = np.asarray(time, dtype=float)
    ok = back(values, after)
    if not ok[-1]:
        return None
    if ok.all():
        return float(time[0])
    return float(time[int(np.flatnonzero(~ok)[-1]) + 1])


# ONE DEVICE OVER ONE EDGE

@dataclass(frozen=True)
class EdgeRun:
    integral: float               # excess over the after-edge value, at least 0
    vds_max: float                # largest |Vds| where the excess is above 0, else 0
    isub: bool                    # Isub other than 0 on some sample
    gate_held: bool               # gate ends the edge at the rail it started at
    after: float = 0.0            # integrand at the operating point after the edge
    settle_s: float = 0.0         # time from which the integrand stays back
    late: float = 0.0             # part of the integral gathered after the phase ends


def rail(voltage: float, vdd: float) -> int | None:
    """0 or 1 for a voltage within 10 % of the supply of a rail, else None."""
    if abs(voltage) <= SETTLED * vdd:
        return 0
    if abs(voltage - vdd) <= SETTLED * vdd:
        return 1
    return None


def excess_until(time, values, after: float, until: float) -> float:
    """Integral of the excess over the after-edge value up to a time, linear between samples,
    and 0 where it is negative."""
    time = np.asarray(time, dtype=float)
    excess = np.asarray(values, dtype=float) - after
    if until <= time[0]:
        return 0.0
    if until < time[-1]:
        last = int(np.searchsorted(time, until, side="right"))
        share = (until - time[last - 1]) / (time[last] - time[last - 1])
        edge = excess[last - 1] + share * (excess[last] - excess[last - 1])
        time = np.append(time[:last], until)
        excess = np.append(excess[:last], edge)
    return max(0.0, float(np.sum(0.5 * (excess[1:] + excess[:-1]) * np.diff(time))))


def edge_run(time, ids, isub, vds, gate, width_um: float, m: float, vdd: float,
             gate_net: str = "", after: float = 0.0, end_s: float | None = None,
             phase_s: float | None = None) -> EdgeRun:
    """Excess integral up to the end of the edge's window (the last sample where None), largest
    |Vds| of the samples that carry it, Isub seen, the gate held, the settle time, and the part
    of the integral gathered after phase_s, where the next edge of the clock would start."""
    time = np.asarray(time, dtype=float)
    values = integrand(ids, isub, width_um, m)
    vds = np.abs(np.asarray(vds, dtype=float))
    gate = np.asarray(gate, dtype=float)
    if vds.shape != values.shape or gate.shape != values.shape or time.shape != values.shape:
        raise HciError(f"{values.shape} current points for {time.shape} time, {vds.shape} Vds "
                       f"and {gate.shape} gate points")
    ends = [rail(gate[0], vdd), rail(gate[-1], vdd)]
    if None in ends:
        raise HciError(f"gate {gate_net} at {gate[0]:.4g} V before and {gate[-1]:.4g} V after "
                       f"the edge, not both within {SETTLED * 100:g} % of a rail of {vdd:g} V")
    settle = settle_time(time, values, after)
    if settle is None:
        raise HciError(f"integrand {values[-1]:.4g} at the end of the window, not back within "
                       f"{BACK * 100:g} % of its after-edge value {after:.4g} nor below the "
                       f"{FLOOR_A * 1e9:g} nA floor")
    last = len(time) if end_s is None else int(np.searchsorted(time, end_s, side="right"))
    if last < 2:
        raise HciError(f"window ending at {end_s} s holds fewer than two samples")
    inside = slice(0, last)
    carrying = values[inside] > after
    integral = edge_integral(time[inside], np.asarray(ids, dtype=float)[inside],
                             np.asarray(isub, dtype=float)[inside], width_um, m, after)
    late = 0.0
    if phase_s is not None:
        if not phase_s > 0:
            raise HciError(f"phase of {phase_s:g} s is not above 0")
        late = min(integral, max(0.0, integral - excess_until(time[inside], values[inside],
                                                                  after, phase_s)))
    return EdgeRun(integral, float(vds[inside][carrying].max()) if carrying.any() else 0.0,
                   bool(np.any(np.asarray(isub, dtype=float) != 0.0)), ends[0] == ends[1],
                   after, settle, late)


def integrals(runs: dict) -> dict:
    """{edge: {instance: integral}} of the runs of run_edges."""
    return {edge: {name: run.integral for name, run in by_device.items()}
            for edge, by_device in runs.items()}


def device_figures(runs: dict, counts: dict, h: float, instance: str) -> dict:
    """Age of one instance, the share of it from edges that hold its gate, and the largest
    |Vds| of the samples that carry it."""
    age = coupling = vds = 0.0
    for edge, by_device in runs.items():
        run = by_device[instance]
        part = counts[edge] * run.integral / h
        age += part
        if run.gate_held:
            coupling += part
        if part > 0:
            vds = max(vds, run.vds_max)
    return {"age": age, "coupling_share": coupling / age if age > 0 else None,
            "vds_max_v": vds if age > 0 else None}


def without_isub(runs: dict, instances: list) -> bool:
    """The model bin gives these instances Isub = 0 on every sample of every edge."""
    if not runs:
        raise HciError("no edge to look for substrate current in")
    return not any(by_device[name].isub for by_device in runs.values() for name in instances)


# EDGES

@dataclass(frozen=True)
class Edge:
    pin: str
    edge: str                     # the input's edge, rise or fall
    state: tuple                  # (pin, value) of the other inputs
    stored: int | None = None     # IQ before the edge, of a flip-flop or latch

    def text(self) -> str:
        side = " ".join([f"{pin}={value}" for pin, value in self.state]
                        + ([f"IQ={self.stored}"] if self.stored is not None else []))
        return f"{self.pin} {self.edge} ({side or 'no side input'})"


def edges_of(inputs: list) -> list:
    """Every input, both edges, every side state of the other inputs."""
    found = []
    for pin in inputs:
        others = [other for other in inputs if other != pin]
        for bits in itertools.product((0, 1), repeat=len(others)):
            for edge in ("rise", "fall"):
                found.append(Edge(pin, edge, tuple(zip(others, bits))))
    return found


def edge_count(edge: Edge, profile, cell: str, clock_hz: float, lifetime_s: float) -> float:
    """How often the edge happens over the lifetime: the input's toggle rate times the side
    state's probability times the lifetime, halved for each edge direction."""
    share = 1.0
    for pin, value in edge.state:
        p = profile.of(cell, pin)
        share *= p if value else 1.0 - p
    return clock_hz * profile.activity_of(cell, edge.pin) * share * lifetime_s / 2.0


def state_edges(table) -> dict:
    """Every edge of every input from every static state of a flip-flop or latch, with the
    states before and after it: {Edge: (before, after)}."""
    found = {}
    for index, state in enumerate(table.states):
        for pin in table.inputs:
            bit = state.bits[pin]
            edge = Edge(pin, "fall" if bit else "rise",
                        tuple((other, value) for other, value in state.vector if other != pin),
                        state.iq)
            found[edge] = (state, table.states[table.moves[(index, pin)]])
    return found


def state_edge_count(edge: Edge, table, profile, duty: float, clock_hz: float,
                     lifetime_s: float) -> float:
    """How often an edge of a flip-flop or latch happens over the lifetime: the clock makes
    each of its edges once a cycle, any other input at its toggle rate halved for each
    direction; times the probability of the other inputs and of the stored value before the
    edge."""
    probability = table.probabilities(profile, duty)
    before = {**dict(edge.state), edge.pin: 0 if edge.edge == "rise" else 1}
    share = 1.0
    for pin, value in edge.state:
        share *= probability[pin] if value else 1.0 - probability[pin]
    share *= table.iq_share(table.index(before, edge.stored), probability)
    if table.role(edge.pin) == "clock":
        rate = clock_hz
    else:
        rate = clock_hz * table.activity(profile, edge.pin, probability) / 2.0
    return rate * share * lifetime_s


def ages(integrals: dict, counts: dict, h: float) -> dict:
    """Age per device: the integral of each edge times its count, over H (Eq. 3.10)."""
    if not h > 0:
        raise HciError(f"H is {h}, not above 0")
    found = {}
    for edge, by_device in integrals.items():
        for device, integral in by_device.items():
            found[device] = found.get(device, 0.0) + counts[edge] * integral / h
    return found


def largest_age(per_profile: dict) -> dict:
    """Largest age per device over the profiles, with the profile that gives it."""
    if not per_profile:
        raise HciError("no input profile to take the age from")
    worst = {}
    for profile, by_device in per_profile.items():
        for device, age in by_device.items():
            if device not in worst or age > worst[device][0]:
                worst[device] = (age, profile)
    return worst


def shift(age: float, n: float) -> float:
    """D = Age^n (Eqs. 3.1 and 3.3), taken as the threshold shift in V."""
    if age < 0:
        raise HciError(f"age {age} is below 0")
    return age ** n


# TRANSIENTS

def vector_name(instance: str, model: str, quantity: str) -> str:
    """The BSIM4 device inside the kit's wrapper is M followed by the model name."""
    return f"@m.xdut.{instance.lower()}.m{model.lower()}[{quantity}]"


def net_vector(net: str, ports: list) -> str:
    """A port of the cell is a net of the deck, any other net lies inside xdut."""
    return f"v({net.lower()})" if net in ports else f"v(xdut.{net.lower()})"


@dataclass
class Bench:
    cell: str
    netlist: Path
    ports: list
    inputs: list
    outputs: list
    nmos: list                    # extracted NMOS devices
    process: str
    vdd: float
    temp_c: float
    slew_ns: float
    load_ff: float
    thresholds: dict
    sequence: dict = field(default_factory=dict)  # Edge -> (state before, state after)
    corner: str = ""
    nets: tuple = ()              # every net of the extracted devices
    period_s: float | None = None
    duty: float = 0.5
    clock: str | None = None      # clock or enable of a flip-flop or latch

    @property
    def where(self) -> str:
        return f"{self.cell} at {self.corner}" if self.corner else self.cell

    @property
    def write_ramp_s(self) -> float:
        return full_ramp_ns(self.slew_ns) * 1e-9

    def phase(self, edge: Edge) -> tuple:
        """Time from the edge to the next edge of the clock, and its name: the high phase after
        a rising clock, the low phase after a falling one, the shorter for any other input of a
        flip-flop or latch, the period for a combinational cell. None where no clock is given."""
        if self.period_s is None:
            return None, ""
        high, low = self.duty * self.period_s, (1.0 - self.duty) * self.period_s
        if self.clock is None:
            return self.period_s, "clock period"
        if edge.pin == self.clock:
            return (high, "high phase") if edge.edge == "rise" else (low, "low phase")
        return min(high, low), "shorter phase"

    def net_vector(self, net: str) -> str | None:
        """Vector of a schematic net, None where the extraction has no such net."""
        from egad.kit.extract import normal_net

        name = normal_net(net)
        if name in self.ports:
            return f"v({name.lower()})"
        return f"v(xdut.{name.lower()})" if name in self.nets else None


def write_deck(bench: Bench, folder: Path) -> Path:
    sources = "\n".join(f"vin_{pin.lower()} {pin.lower()} 0 pwl(0 0 1 0)" for pin in bench.inputs)
    loads = "\n".join(f"cload_{pin.lower()} {pin.lower()} 0 {bench.load_ff * 1e-15:.6e}"
                      for pin in bench.outputs)
    text = deck_template("hci.sp").substitute(
        cell=bench.cell, process=bench.process, models=model_lines(bench.process),
        temp=f"{bench.temp_c:g}", vdd=f"{bench.vdd:g}", netlist=str(bench.netlist),
        ports=" ".join(port.lower() for port in bench.ports), input_sources=sources, loads=loads)
    deck = folder / "hci.sp"
    deck.write_text(text)
    return deck


def edge_commands(bench: Bench, edge: Edge, schedule=None) -> tuple:
    """Sources of one edge, the time the input ramp ends, and the time the edge's own part of
    the transient starts: 0, or for a flip-flop or latch the time its write schedule ends."""
    thresholds = bench.thresholds
    lower = thresholds[f"slew_lower_threshold_pct_{edge.edge}"]
    upper = thresholds[f"slew_upper_threshold_pct_{edge.edge}"]
    derate = thresholds["slew_derate_from_library"]
    full = bench.slew_ns * 1e-9 * derate * 100.0 / (upper - lower)
    t0 = 0.1 * full + 20e-12
    if schedule is not None:
        waves, origin = schedule.waves(bench.vdd), schedule.written_s
    else:
        origin = 0.0
        waves = {pin: [(0.0, bench.vdd if value else 0.0)] for pin, value in edge.state}
        waves[edge.pin] = []
    points = measure.ramp(bench.slew_ns * 1e-9, derate, lower, upper, bench.vdd, edge.edge,
                          origin + t0)
    if waves[edge.pin]:
        points = [point for point in points if point[0] > waves[edge.pin][-1][0]]
    waves[edge.pin] = waves[edge.pin] + points
    commands = []
    for pin, wave in waves.items():
        commands.append(f"alter @vin_{pin.lower()}[pwl] = [ {pwl_text(wave)} "
                        f"{origin + 1.0:.6g} {wave[-1][1]:.6g} ]")
    return commands, origin + t0 + full, origin


def ramp_start(bench: Bench, edge: Edge) -> float:
    """Start of the edge's input ramp after the origin of its part of the transient."""
    thresholds = bench.thresholds
    full = (bench.slew_ns * 1e-9 * thresholds["slew_derate_from_library"] * 100.0
            / (thresholds[f"slew_upper_threshold_pct_{edge.edge}"]
               - thresholds[f"slew_lower_threshold_pct_{edge.edge}"]))
    return 0.1 * full + 20e-12


def after_commands(bench: Bench, edge: Edge) -> list:
    """Sources held at the levels after the edge, for the operating point."""
    levels = [(edge.pin, 1 if edge.edge == "rise" else 0), *edge.state]
    return [f"alter @vin_{pin.lower()}[pwl] = [ 0 {bench.vdd if value else 0.0:g} 1 "
            f"{bench.vdd if value else 0.0:g} ]" for pin, value in levels]


def settled(plot, bench: Bench, outputs: tuple = ()) -> bool:
    """Every output ends within 10 % of a rail, of the rail given where outputs gives one, and
    every NMOS gate within 10 % of a rail."""
    wanted = dict(outputs)
    for pin in bench.outputs:
        level = rail(float(plot[f"v({pin.lower()})"][-1]), bench.vdd)
        if level is None or level != wanted.get(pin, level):
            return False
    gates = dict.fromkeys(net_vector(device.gate, bench.ports) for device in bench.nmos)
    return all(rail(float(plot[gate][-1]), bench.vdd) is not None for gate in gates)


def output_fault(plot, bench: Bench, outputs: tuple, time_s: float) -> str | None:
    """Why the outputs at a time are not at the rails given, or None where they are."""
    time = np.asarray(plot["time"], dtype=float)
    at = max(0, int(np.searchsorted(time, time_s, side="right")) - 1)
    wrong = []
    for pin, bit in outputs:
        volts = float(plot[f"v({pin.lower()})"][at])
        if rail(volts, bench.vdd) != bit:
            wrong.append(f"{pin} at {volts:.4g} V, not {bit}")
    return ", ".join(wrong) or None


def saved_nets(bench: Bench) -> list:
    """Vectors of the nets that some write holds: the strong nets of every state."""
    nets = {net for before, after in bench.sequence.values() for state in (before, after)
            for strong in state.strong for net in strong}
    return sorted(filter(None, (bench.net_vector(net) for net in nets)))


def hold_values(simulate, bench: Bench, m: float, state, edge: Edge, saved: str = "") -> tuple:
    """Integrand of every NMOS in a state of a flip-flop or latch, where an operating point
    could land in either stable state, and the write schedule of the state.

    One transient at the edges' step writes the state one step at a time and holds each step
    until the cell settles (writes.settle); the last hold also waits until every integrand over
    its last half is back at its value at the end. The integrands are those at its end. Returns
    ({instance: integrand}, Schedule)."""
    transient = Transient(lambda commands: simulate(commands, edge, f"write of {state.text()}",
                                                    fresh=False),
                          HOLD_STEP_S, write_end(state, bench.write_ramp_s, HOLD_STEP_S),
                          (saved,) if saved else ())
    outputs = {pin: f"v({pin.lower()})" for pin in bench.outputs}

    def integrands(plot, since_s: float) -> list:
        # leakage through a device beside a slowly drifting weak node can hold its integrand
        # above the floor for tens of ns, and the held value is an after-edge value
        time = np.asarray(plot["time"], dtype=float)
        moving = []
        for device in bench.nmos:
            ids, isub, _, _ = device_vectors(plot, bench, device, edge)
            found = integrand(ids, isub, device.w, m)
            if settle_time(time, found, float(found[-1])) > since_s:
                moving.append((float(found[-1]), f"the integrand of {device.name}"))
        return sorted(moving, reverse=True)

    try:
        schedule, plot = settle(transient, state, bench.vdd, bench.write_ramp_s,
                                bench.net_vector, outputs, bench.where, integrands)
    except StateError as error:
        raise HciError(str(error)) from None
    values = {}
    for device in bench.nmos:
        ids, isub, _, _ = device_vectors(plot, bench, device, edge)
        values[device.name] = float(integrand(ids[-1:], isub[-1:], device.w, m)[0])
    return values, schedule


def run_edges(bench: Bench, edges: list, m: float, folder: Path) -> dict:
    """Every NMOS over every edge, without H: {edge: {instance: EdgeRun}}.

    Each edge's window runs until every NMOS's integrand is back at its value at the operating
    point after the edge, or below the floor, and every output at a rail; the first ends 1 ns
    past the ramp and each next one is twice as long, up to DOUBLINGS times.
    """
    prepare_run_folder(folder)
    deck = write_deck(bench, folder)
    raw = folder / "hci.raw"
    names = [vector_name(d.name, d.model, q) for d in bench.nmos for q in ("id", "isub", "vds")]
    gates = list(dict.fromkeys(net_vector(d.gate, bench.ports) for d in bench.nmos))
    found = {}
    try:
        session = Session(deck, folder)
    except SimulationError as error:
        raise HciError(f"{bench.where}: the edge bench does not load: {error}") from None

    def simulate(commands: list, edge: Edge, what: str, fresh: bool = True):
        raw.unlink(missing_ok=True)
        try:
            # delete drops the save list with the stops, so it is given again
            session.run((["destroy all", "delete all", saved] if fresh else []) + commands
                        + ["write hci.raw"])
            plot = read_raw(raw)[0]
        except (SimulationError, RawFileError) as error:
            raise HciError(f"{bench.where} {edge.text()}, {what} of "
                           f"{', '.join(d.name for d in bench.nmos)}: {error}") from None
        raw.unlink(missing_ok=True)
        return plot

    held = {}

    def state_values(state, edge: Edge) -> tuple:
        key = (state.vector, state.iq)
        if key not in held:
            held[key] = hold_values(simulate, bench, m, state, edge, saved)
        return held[key]

    with session:
        outputs = [f"v({pin.lower()})" for pin in bench.outputs]
        saved = "save " + " ".join(list(dict.fromkeys(outputs + gates + saved_nets(bench)))
                                   + names)
        for edge in edges:
            states = bench.sequence.get(edge)
            if states:
                (before, schedule), (after, _) = (state_values(state, edge) for state in states)
            else:
                before, schedule = None, None
                after = after_values(simulate(after_commands(bench, edge) + ["op"], edge,
                                              "operating point after the edge"), bench, m, edge)
            commands, ramp_end, origin = edge_commands(bench, edge, schedule)
            first = ramp_end - origin + FIRST_TAIL_S
            if states:
                windows = resumed(simulate, commands, MAX_STEP_S, origin, first, edge, "currents")
            else:
                windows = rerun(simulate, commands, first, edge)
            for window, plot in windows:
                if states and window == first:
                    written_fault(plot, bench, m, edge, states[0], before, schedule)
                moving = unsettled(plot, bench, m, edge, after)
                if not moving and settled(plot, bench, states[1].outputs if states else ()):
                    break
            else:
                what = ("; ".join(moving) if moving
                        else "an output or an NMOS gate not within 10 % of the supply of its rail")
                raise HciError(f"{bench.where} {edge.text()}: {what} after {DOUBLINGS} doublings "
                               f"of the window, at {window * 1e9:.4g} ns")
            phase, _ = bench.phase(edge)
            found[edge] = runs_of(plot, bench, m, edge, after, ramp_end, origin,
                                  None if phase is None else ramp_start(bench, edge) + phase)
    return found


def rerun(simulate, commands: list, first: float, edge: Edge):
    """The window of a combinational edge, run again from the start twice as long each time,
    at most DOUBLINGS times: (window, plot) each time."""
    window = first
    for _ in range(DOUBLINGS + 1):
        yield window, simulate(commands + [f"tran {MAX_STEP_S:.4e} {window:.6e} 0 "
                                           f"{MAX_STEP_S:.4e}"], edge, "currents")
        window *= 2.0


def resumed(simulate, commands: list, step: float, origin: float, first: float, edge: Edge,
            what: str):
    """One transient whose part after origin stops at first and is resumed to twice as long
    each time, at most DOUBLINGS times, so the write before origin runs once: (window, plot)
    each time."""
    window = first
    last = origin + first * 2.0 ** DOUBLINGS
    plot = simulate(commands + [f"stop when time > {origin + window:.6e}",
                                f"tran {step:.4e} {last:.6e} 0 {step:.4e}"], edge, what)
    yield window, plot
    for number in range(DOUBLINGS):
        window *= 2.0
        stop = ([f"stop when time > {origin + window:.6e}"] if number < DOUBLINGS - 1 else [])
        yield window, simulate(["delete all"] + stop + ["resume"], edge, what, fresh=False)


def written_fault(plot, bench: Bench, m: float, edge: Edge, state, values: dict, schedule):
    """The state before a sequential edge must be written when the edge's part starts: every
    output at its rail, every strong net still over the last half of the last hold, and every
    integrand back at its value in the state."""
    origin = schedule.written_s
    fault = output_fault(plot, bench, state.outputs, origin)
    time = np.asarray(plot["time"], dtype=float)
    at = max(0, int(np.searchsorted(time, origin, side="right")) - 1)
    nets = list(filter(None, (bench.net_vector(net) for net in state.strong[-1])))
    try:
        moving = [f"{net} moves by {swing * 1e3:.4g} mV" for swing, net in
                  still(plot, nets, origin - schedule.last_hold_s / 2.0, origin)]
    except StateError as error:
        moving = [str(error)]
    for device in bench.nmos:
        ids, isub, _, _ = device_vectors(plot, bench, device, edge)
        value = integrand(ids[at:at + 1], isub[at:at + 1], device.w, m)
        if not back(value, values[device.name])[0]:
            moving.append(f"{device.name} at {value[0]:.4g} against {values[device.name]:.4g}")
    if fault or moving:
        raise HciError(f"{bench.where} {edge.text()}: the sequence {state.sequence_text()} has "
                       f"not written {state.text()} when the edge starts at {origin * 1e9:.4g} "
                       f"ns: {'; '.join(filter(None, [fault, ', '.join(moving)]))}")


def device_vectors(plot, bench: Bench, device, edge: Edge) -> tuple:
    """Ids, Isub and Vds of one device and its gate voltage."""
    try:
        # ngspice writes a saved device current as i(@...) and a voltage as v(@...)
        return (plot[f"i({vector_name(device.name, device.model, 'id')})"],
                plot[f"i({vector_name(device.name, device.model, 'isub')})"],
                plot[f"v({vector_name(device.name, device.model, 'vds')})"],
                plot[net_vector(device.gate, bench.ports)])
    except (KeyError, RawFileError) as error:
        raise HciError(f"{bench.where} {device.name} at {edge.text()}: {error}") from None


def after_values(plot, bench: Bench, m: float, edge: Edge) -> dict:
    """Integrand of every NMOS at the operating point after the edge."""
    values = {}
    for device in bench.nmos:
        ids, isub, _, _ = device_vectors(plot, bench, device, edge)
        if len(ids) != 1 or len(isub) != 1:
            raise HciError(f"{bench.where} {device.name} at {edge.text()}: {len(ids)} points of "
                           "the operating point after the edge, not one")
        values[device.name] = float(integrand(ids, isub, device.w, m)[0])
    return values


def unsettled(plot, bench: Bench, m: float, edge: Edge, after: dict) -> list:
    """The devices whose integrand is not back at the end of the window, one text each."""
    moving = []
    for device in bench.nmos:
        ids, isub, _, _ = device_vectors(plot, bench, device, edge)
        values = integrand(ids, isub, device.w, m)
        if not back(values[-1:], after[device.name])[0]:
            moving.append(f"{device.name} at an integrand of {values[-1]:.4g} against "
                          f"{after[device.name]:.4g} after the edge and Ids "
                          f"{abs(float(ids[-1])) * 1e9:.4g} nA")
    return moving


def runs_of(plot, bench: Bench, m: float, edge: Edge, after: dict | None = None,
            ramp_end: float = 0.0, origin: float = 0.0, phase_end: float | None = None) -> dict:
    """Every device over the edge's window, which ends where the last device settles, and not
    before the ramp ends. The window and its times start at origin, where the state of a
    flip-flop or latch is written; phase_end, from there, is where the next clock edge would
    start."""
    after = after or {device.name: 0.0 for device in bench.nmos}
    time = np.asarray(plot["time"], dtype=float)
    first = max(0, int(np.searchsorted(time, origin, side="right")) - 1)
    vectors = {device.name: tuple(np.asarray(vector, dtype=float)[first:]
                                  for vector in device_vectors(plot, bench, device, edge))
               for device in bench.nmos}
    time = time[first:] - origin
    ramp_end -= origin
    settles = []
    for device in bench.nmos:
        ids, isub, _, _ = vectors[device.name]
        settle = settle_time(time, integrand(ids, isub, device.w, m), after[device.name])
        settles.append(time[-1] if settle is None else settle)
    end = max(settles + [ramp_end])
    values = {}
    for device in bench.nmos:
        ids, isub, vds, gate = vectors[device.name]
        try:
            values[device.name] = edge_run(time, ids, isub, vds, gate, device.w, m, bench.vdd,
                                           device.gate, after[device.name], end, phase_end)
        except HciError as error:
            raise HciError(f"{bench.where} {device.name} at {edge.text()}: {error}") from None
    return values


def longest_window(runs: dict) -> tuple:
    """Settle time of the device that settles last over every edge: (time, edge, instance)."""
    found = [(run.settle_s, edge, name) for edge, by_device in runs.items()
             for name, run in by_device.items()]
    if not found:
        raise HciError("no edge to take the window from")
    return max(found, key=lambda item: item[0])


def clock_fault(period_s: float, windows: list) -> str | None:
    """Why a clock period is too short for the edge windows, or None.

    windows holds (time, text) items, text naming the cell, corner, device and edge.
    """
    if not windows:
        raise HciError("no edge window to hold the clock against")
    time, text = max(windows, key=lambda item: item[0])
    if period_s < time:
        return (f"the {period_s * 1e9:.4g} ns clock period is shorter than the {time * 1e9:.4g} "
                f"ns window of {text}, so the next edge would start inside its tail")
    return None


@dataclass(frozen=True)
class EdgeFailure:
    """An edge run of one cell and corner that failed, with its message."""
    text: str


def late_shares(runs: dict, counts_of: dict) -> dict:
    """Per device, the largest part of its age that any profile gathers after the phases of its
    edges end, as a share of its age (the largest over the profiles), with that profile:
    {instance: (share, profile)}; a device without age is left out."""
    devices = {name for by_device in runs.values() for name in by_device}
    found = {}
    for instance in sorted(devices):
        age = late = 0.0
        profile = None
        for name, counts in counts_of.items():
            age = max(age, sum(counts[edge] * runs[edge][instance].integral for edge in runs))
            part = sum(counts[edge] * runs[edge][instance].late for edge in runs)
            if profile is None or part > late:
                late, profile = part, name
        if age > 0.0:
            found[instance] = (late / age, profile)
    return found


def phase_fault(bench: Bench, runs: dict, counts_of: dict, labels: dict) -> str | None:
    """Why the age at stake is too large, or None: per device, the share of late_shares must
    stay below PHASE_SHARE. The device with the largest share is named."""
    shares = late_shares(runs, counts_of)
    failing = [(share, instance, profile) for instance, (share, profile) in shares.items()
               if share >= PHASE_SHARE]
    if not failing:
        return None
    share, instance, profile = max(failing, key=lambda item: (item[0], item[1]))
    counts = counts_of[profile]
    edge = max(runs, key=lambda item: counts[item] * runs[item][instance].late)
    phase, what = bench.phase(edge)
    return (f"{labels.get(instance, instance)} gathers {share * 100:.3g} % of its age after the "
            f"phases of its edges end, under profile {profile}, against less than "
            f"{PHASE_SHARE * 100:g} % allowed; most of it after {edge.text()}, whose window of "
            f"{runs[edge][instance].settle_s * 1e9:.4g} ns runs past the "
            f"{phase * 1e9:.4g} ns {what} that follows it")


def clock_rule(bench: Bench, runs: dict, counts_of: dict, labels: dict) -> str | None:
    """Why the mission clock does not serve the cell's edges at the bench's corner, or None: a
    flip-flop or latch by the age at stake after each edge's phase, a combinational cell by its
    longest window against the clock period."""
    if not runs:
        return None
    if bench.clock is not None:
        return phase_fault(bench, runs, counts_of, labels)
    settle, edge, instance = longest_window(runs)
    return clock_fault(bench.period_s, [(settle, f"{bench.cell} {labels.get(instance, instance)} "
                                                 f"at {edge.text()}, {bench.corner}")])


# CALIBRATION

def check_calibration_cell(params: HciSet, netlist):
    """The calibration cell must be a kit cell, and its device an NMOS of the schematic."""
    cal = params.calibration
    if cal.cell not in netlist.subckts:
        raise HciError(f"{params.path}: calibration.cell {cal.cell} is not a cell of the kit")
    devices = netlist.cell(cal.cell).devices
    nmos = ", ".join(device.name for device in devices if device.kind == "nmos") or "none"
    kinds = {device.name: device.kind for device in devices}
    if cal.device not in kinds:
        raise HciError(f"{params.path}: calibration.device {cal.device} is not a device of "
                       f"{cal.cell}, whose NMOS are {nmos}")
    if kinds[cal.device] != "nmos":
        raise HciError(f"{params.path}: calibration.device {cal.device} is a "
                       f"{kinds[cal.device].upper()} of {cal.cell}, not an NMOS; its NMOS are "
                       f"{nmos}")


def calibration_bench(params: HciSet, netlist, build: Path, thresholds: dict,
                      temp_c: float | None = None) -> Bench:
    from egad.kit.extract import device_map, read_extracted
    from egad.logic.switchlevel import analyse

    check_calibration_cell(params, netlist)
    cal = params.calibration
    extracted = read_extracted(build / "extracted", cal.cell)
    dmap = device_map(netlist.cell(cal.cell), extracted)
    devices = [d for d in extracted.devices if d.name in dmap.instances(cal.device)]
    if not devices or any(d.kind != "nmos" for d in devices):
        raise HciError(f"{params.path}: calibration device {cal.device} of {cal.cell} is no NMOS")
    graph = analyse(netlist.cell(cal.cell))
    return Bench(cal.cell, (build / "extracted" / f"{cal.cell}.spice").resolve(), extracted.ports,
                 list(graph.inputs), list(graph.outputs), devices, cal.process, cal.vdd,
                 cal.temp_c if temp_c is None else temp_c, cal.slew_ns, cal.load_ff, thresholds)


def calibration_age_times_h(params: HciSet, bench: Bench, folder: Path) -> float:
    """H times the age of the calibration device under its own conditions."""
    cal = params.calibration
    runs = run_edges(bench, edges_of(bench.inputs), params.m, folder)
    settle, edge, device = longest_window(runs)
    fault = clock_fault(cal.period_s, [(settle, f"{cal.cell} {device} at {edge.text()}")])
    if fault:
        raise HciError(f"{params.path}: calibration.clock_mhz {cal.clock_mhz:g}: {fault}")
    found = integrals(runs)
    total = 0.0
    for edge, by_device in found.items():
        count = cal.clock_mhz * 1e6 * cal.activity * cal.years * YEAR_S / 2.0
        total += count * max(by_device.values())
    return total


def solve_h(params: HciSet, bench: Bench, folder: Path) -> float:
    """H that puts the calibration device at its target: Age = (target)^(1/n)."""
    product = calibration_age_times_h(params, bench, folder)
    return product / (params.calibration.shift_mv * 1e-3) ** (1.0 / params.n)


def check_calibration(params: HciSet, bench: Bench, folder: Path) -> float:
    """The calibration device's shift in mV with the stored H, which must meet the target."""
    product = calibration_age_times_h(params, bench, folder)
    made = shift(product / params.h, params.n) * 1e3
    miss = (made - params.calibration.shift_mv) / params.calibration.shift_mv
    if abs(miss) > TARGET_TOLERANCE:
        raise HciError(f"{params.path}: h gives {made:.4g} mV for the calibration device, "
                       f"{miss * 100:+.2f} % from its {params.calibration.shift_mv:g} mV against the "
                       f"{TARGET_TOLERANCE * 100:g} % allowed; solve h again")
    return made


def check_cold(params: HciSet, bench: Bench, folder: Path) -> float:
    """The calibration device's shift in mV at the bench's temperature, with the stored H."""
    return shift(calibration_age_times_h(params, bench, folder) / params.h, params.n) * 1e3


# REPORT

SEQUENTIAL_NOTE = (
    "A flip-flop or latch makes every edge of every input from each of its static states (the "
    "input vector with the stored value IQ), so the side state includes IQ. Each transient "
    "first writes the state with the sequence of the stress map, each input change a full ramp "
    "of the stress edge. The start and every step are held until every net that the switch "
    f"level drives strongly moves by less than {STILL_V * 1e3:g} mV over the last half of the "
    f"hold, which starts at {FIRST_HOLD_S * 1e9:g} ns and doubles at most {HOLD_DOUBLINGS} times "
    "(found once per state in a transient at the edges' 10 ps step, which also gives the held "
    "integrand of every NMOS in the state), and the edge starts at the end of the last hold, "
    "once every "
    "output is at its rail, every strong net still and every integrand back at its held value; "
    "a state that is not written is refused by name. The integral and the window start there. "
    "The after-edge value is the held integrand of the state after the edge, since an operating "
    "point could land in either stable state. The window is extended by resuming the same "
    "transient, so the write runs once. The clock or enable makes each of its edges once a "
    "cycle, weighted by the probability of the other inputs and of IQ before the edge; data "
    "and asynchronous inputs follow the activity rule, with a clear or preset at its inactive "
    "level, so never toggling, unless the profile gives it a probability. An edge whose count "
    "is 0 under every profile is not simulated and is listed as not run.")

PMOS_NOTE = (
    "PMOS hot-carrier ageing is not in the default set. Eq. (3.11) of Study of Oxide Breakdown, "
    "Hot Carrier and NBTI Effects on MOS Device and Circuit Reliability weights a gate-current "
    "term, and the sky130 models give no gate current at these biases; the channel term of a "
    "PMOS is under a millionth of the NMOS one; and section 3.1 of the same dissertation finds "
    "hot-carrier damage in a p-channel device dominated by electron trapping, modelled as a "
    "shorter effective channel, which would speed the device up rather than weaken it.")


def coverage_note(cells: list, kept: list, unextracted: list, faults: list, build: str,
                  remedy: str) -> str:
    """The cells this run aged, those taken from earlier runs, and the listed cells left out."""
    if not kept and not unextracted and not faults:
        return ""
    text = f"This run aged {', '.join(cells)}."
    if kept:
        text += (f" The entries of {', '.join(kept)} are taken from the HCI tables in "
                 f"`{build}/hci`, where earlier runs made them from the mission profile, HCI "
                 "set and extracted netlist that this run reads.")
    if unextracted or faults:
        text += " The report covers part of the cell list."
        if unextracted:
            text += f" No extracted netlist in `{build}/extracted` for {', '.join(unextracted)}."
        if faults:
            text += f" HCI entries of {'; of '.join(faults)}."
        text += f" Run `{remedy}` to add them."
    return text


def hci_report(tables: dict, corners: list, mission, params: HciSet, calibrated_mv: float,
               cold_mv: float, note: str = "", refused: dict | None = None,
               not_run: dict | None = None, totals: dict | None = None,
               enables: dict | None = None) -> str:
    """enables holds the ScanEnable of each flip-flop of the tables that has one, by cell."""
    from egad.ageing.states import scan_lines

    cal = params.calibration
    names = [corner.name for corner in corners]
    lines = ["# Hot-carrier injection", "",
             f"Generated by `egad hci` from `{mission.path}` and `{params.path}`.", "",
             *([note, ""] if note else []),
             "The age of each NMOS follows the AC lifetime model of Study of Oxide Breakdown, Hot "
             "Carrier and NBTI Effects on MOS Device and Circuit Reliability, section 3.2: "
             "Age = Σ N · ∫ (Ids / (H W)) (Isub / Ids)^m dt over every edge (Eq. 3.10), and the "
             "shift is Age^n (Eqs. 3.1 and 3.3), in V. Each input of each cell makes each edge in "
             "each side state of the other inputs, in a transient of the extracted cell at the "
             "corner's stress supply and the mission's stress temperature, and the integral is "
             f"taken over the saved Ids and Isub of every NMOS, with the integrand 0 where |Ids| is "
             f"below {FLOOR_A * 1e9:g} nA. N is the input's toggle rate (clock times activity) "
             "times the side state's probability times the lifetime, halved for each edge "
             "direction. Over several profiles each device takes its largest age. Toggles of two "
             "inputs at once are not modelled.", "",
             SEQUENTIAL_NOTE, "",
             *scan_lines(enables or {}, mission),
             PMOS_NOTE, "",
             "| parameter | value | source |", "|---|---|---|",
             f"| m | {params.m:.6g} | {params.sources['m']} |",
             f"| n | {params.n:g} | {params.sources['n']} |",
             f"| H | {params.h:.6g} A s/um | {params.sources['h']} |", "",
             "| mission | value |", "|---|---|",
             f"| clock | {mission.clock_mhz:g} MHz (assumption) |",
             f"| stress edge | {mission.edge['slew_ns']:g} ns, {mission.edge['load_ff']:g} fF "
             "(assumption) |",
             f"| activity | as the profiles give it, else 2 p (1 - p) toggles per cycle |",
             f"| clock duty of a flip-flop or latch | {mission.clock_duty:g} (assumption) |",
             f"| lifetime | {mission.lifetime_years:g} years |",
             f"| stress temperature | {mission.stress_temp_c:g} C |", ""]
    lines += ["## Calibration device", "",
              f"H puts {cal.cell} {cal.device} at {cal.shift_mv:g} mV after {cal.years:g} years at "
              f"{cal.vdd:g} V, {cal.temp_c:g} C, {cal.process} models, a {cal.slew_ns:g} ns edge, "
              f"{cal.load_ff:g} fF, a {cal.clock_mhz:g} MHz clock and {cal.activity:g} toggles per "
              "cycle; the mission profile does not enter. HCI is worse cold, and one stress "
              "temperature for every mechanism understates it.", "",
              "| temperature | shift (mV) |", "|---|---|",
              f"| {cal.temp_c:g} C | {calibrated_mv:.4f} |",
              f"| -40 C | {cold_mv:.4f} |", ""]
    cells = list(dict.fromkeys(cell for table in tables.values() for cell in table))
    rows = []
    for cell in cells:
        groups = {}
        for corner in names:
            for entry in tables[corner].get(cell, {}).values():
                groups.setdefault(entry["group"], {})[corner] = entry
        rows += [(cell, group, {name: by_corner.get(name) for name in names})
                 for group, by_corner in groups.items()]

    several = len(mission.profiles) > 1
    columns = ["age {0}", "shift {0} (mV)", "edge {0}", *(["profile {0}"] if several else [])]
    lines += ["## Devices", "",
              "Fingers of one group carry one entry, named after the first schematic device. The "
              "edge is the one that contributes most to the age at that corner. A group marked "
              "no Isub gets a substrate current of exactly 0 from its model bin on every sample "
              "of every edge, so Eq. (3.10) gives it no age at that corner. Its age and shift are "
              "left blank because they are unknown, not 0, although egad shift applies no HCI "
              "shift to it."
              + (" The profile is the one that gives the group its largest age at that corner, "
                 "which can differ between corners." if several else ""), "",
              "| cell | group | instances | "
              + " | ".join(column.format(n) for n in names for column in columns)
              + " | shift ratio |", "|---|---|---|" + "---|" * len(columns) * len(names) + "---|"]
    for cell, group, by_corner in rows:
        first = next(entry for entry in by_corner.values() if entry)
        values = " | ".join(device_cells(by_corner[n])
                            + (f" | {profile_of(by_corner[n])}" if several else "")
                            for n in names)
        shifts = [by_corner[n]["shift_v"] if by_corner[n] else None for n in names]
        ratio = (f"{shifts[0] / shifts[-1]:.4g}" if len(shifts) > 1 and None not in shifts
                 and shifts[-1] > 0 else "-")
        lines.append(f"| {cell} | {group} | {' '.join(first['instances'])} | {values} | {ratio} |")
    lines.append("")

    lines += ["## Coupling edges", "",
              "An edge is a coupling edge of a device when it leaves the device's own gate "
              "unchanged: the simulated voltage of the gate net lies within "
              f"{SETTLED * 100:g} % of the supply of the same rail at the start of the transient "
              "(the operating point before the edge) and at its end. Such an edge can still age "
              "the device where a neighbour in its stack turns off, injects its channel charge "
              "into the node they share and drives it below ground. The share is the part of the "
              "age that comes from coupling edges, under the profile that gives the age. The "
              "largest |Vds| is taken over the samples that carry the age (integrand above its "
              "after-edge value, on an edge that occurs), and is also given above the corner's "
              f"stress supply ({', '.join(f'{mission.stress_vdd[n]:g} V at {n}' for n in names)}"
              "). The window of the edge runs until the coupling current has settled too.", "",
              "| cell | group | "
              + " | ".join(f"coupling share {n} (%) | largest abs(Vds) {n} (V) | above supply {n} "
                           "(mV)" for n in names)
              + " |", "|---|---|" + "---|---|---|" * len(names)]
    for cell, group, by_corner in rows:
        values = []
        for n in names:
            entry = by_corner[n]
            if entry is None:
                values.append("refused | - | -")
            elif entry["no_isub"]:
                values.append("no Isub | - | -")
            elif entry["coupling_share"] is None:
                values.append("- | - | -")
            else:
                vds = entry["vds_max_v"]
                values.append(f"{entry['coupling_share'] * 100:.1f} | {vds:.4f} | "
                              f"{(vds - mission.stress_vdd[n]) * 1e3:+.1f}")
        lines.append(f"| {cell} | {group} | {' | '.join(values)} |")
    lines.append("")

    lines += window_section(rows, names, mission)
    for corner in names:
        entries = [(cell, group, by_corner[corner]) for cell, group, by_corner in rows
                   if by_corner[corner]]
        if entries:
            lines += [corner_summary(corner, entries), ""]
    lines += refusal_section(refused or {}, names)
    lines += not_run_section(not_run or {}, totals or {})
    return "\n".join(lines)


def window_section(rows: list, names: list, mission) -> list:
    """The longest edge window per corner against the clock, the largest age share after the
    clock phases, and the groups whose integrand is above 0 at the operating point after some
    edge."""
    high = mission.clock_duty * mission.period_s
    low = mission.period_s - high
    lines = ["## Edge windows", "",
             "Each edge's window runs until the integrand of every NMOS is back at its value at "
             "the DC operating point of the state after the edge, or for a flip-flop or latch "
             "at its held value in that state (within "
             f"{BACK * 100:g} % of it, or within {QUIET:g} A/um), or its |Ids| is below the "
             f"{FLOOR_A * 1e9:g} nA floor, and every output and NMOS gate within "
             f"{SETTLED * 100:g} % of the supply of a rail, for a flip-flop or latch the "
             "output's rail in the state after the edge. The first window ends 1 ns after the "
             "input ramp, and each next "
             f"is twice as long, at most {DOUBLINGS} times. The age counts the excess of the "
             "integral over the after-edge value, and a negative excess counts as 0. The window "
             "does not depend on the clock. A group's window is the time from the start of the "
             "transient, or of the edge's part where a write sequence comes first, until its "
             "integrand stays back, over its devices and every edge.", "",
             "The clock is judged per cell and corner, and a cell that fails is refused at that "
             "corner alone. For a combinational cell a clock period shorter than its longest "
             "window is refused, since the next edge would start inside the last one's tail. A "
             "flip-flop's or latch's edge is held against the time until the next edge of the "
             f"clock: the high phase after a rising clock ({high * 1e9:.4g} ns), the low phase "
             f"after a falling one ({low * 1e9:.4g} ns), and the shorter of the two for any other "
             "input, whose place in the cycle is not modelled, each counted from the start of "
             "the edge's ramp. What is judged is the age at stake: per device, the part of its "
             "age that its edges gather after their phases end, under any profile, must stay "
             f"below {PHASE_SHARE * 100:g} % of its age, so a rare edge with a long tail weighs "
             "by its count.", ""]
    combinational = [(cell, group, by_corner) for cell, group, by_corner in rows
                     if any(entry and entry.get("late_share") is None
                            for entry in by_corner.values())]
    sequential = [(cell, group, by_corner) for cell, group, by_corner in rows
                  if (cell, group, by_corner) not in combinational]
    if combinational:
        lines += ["| corner | longest window (ns) | cell | group | edge | clock period (ns) |",
                  "|---|---|---|---|---|---|"]
        for corner in names:
            found = [(cell, group, by_corner[corner]) for cell, group, by_corner in combinational
                     if by_corner[corner]]
            if not found:
                continue
            cell, group, entry = max(found, key=lambda item: item[2]["settle_s"])
            lines.append(f"| {corner} | {entry['settle_s'] * 1e9:.3f} | {cell} | {group} | "
                         f"{entry['settle_edge']} | {mission.period_s * 1e9:.4g} |")
        lines.append("")
    if sequential:
        lines += ["| corner | longest window of a flip-flop or latch (ns) | cell | group | edge "
                  "| largest age share after the phases (%) | cell | group |",
                  "|---|---|---|---|---|---|---|---|"]
        for corner in names:
            found = [(cell, group, by_corner[corner]) for cell, group, by_corner in sequential
                     if by_corner[corner]]
            if not found:
                continue
            cell, group, entry = max(found, key=lambda item: item[2]["settle_s"])
            share_cell, share_group, share = max(found, key=lambda item: item[2]["late_share"])
            named = (f"{share_cell} | {share_group}" if share["late_share"] > 0 else "- | -")
            lines.append(f"| {corner} | {entry['settle_s'] * 1e9:.3f} | {cell} | {group} | "
                         f"{entry['settle_edge']} | {share['late_share'] * 100:.3g} | {named} |")
        lines.append("")
    for corner in names:
        above = [(cell, group, by_corner[corner]) for cell, group, by_corner in rows
                 if by_corner[corner] and by_corner[corner]["after"] > 0]
        if not above:
            lines += [f"At {corner} no group has an integrand above 0 at the operating point "
                      "after any edge, so nothing is taken off.", ""]
            continue
        lines += [f"At {corner} these groups have an integrand above 0 at the operating point "
                  "after an edge; the largest is given:", "",
                  "| cell | group | after-edge integrand (A/um) | edge |", "|---|---|---|---|"]
        lines += [f"| {cell} | {group} | {entry['after']:.4g} | {entry['after_edge']} |"
                  for cell, group, entry in above]
        lines.append("")
    return lines


def refusal_section(refused: dict, names: list) -> list:
    """The cells refused at a corner, with the reason."""
    if not refused:
        return []
    lines = ["## Refused", "",
             "These cells have no HCI entry at the corner named, and their aged netlists at that "
             "corner are not made:", "", "| cell | corner | reason |", "|---|---|---|"]
    for (cell, corner), text in sorted(refused.items(), key=lambda item: (
            item[0][0], names.index(item[0][1]) if item[0][1] in names else len(names))):
        lines.append(f"| {cell} | {corner} | {text.replace('|', '/')} |")
    return lines + [""]


def not_run_section(not_run: dict, totals: dict) -> list:
    """The edges left out because their count is 0 under every profile."""
    cells = [cell for cell, edges in not_run.items() if edges]
    if not cells:
        return []
    lines = ["## Edges not run", "",
             "An edge whose count is 0 under every profile (an input that never toggles, or a "
             "state of probability 0 before it, such as a clear the profiles hold inactive) "
             "gathers no age, so it is not simulated. The same edges are left out at every "
             "corner.", "", "| cell | not run | of | edges |", "|---|---|---|---|"]
    for cell in cells:
        edges = "; ".join(edge.text() for edge in not_run[cell])
        lines.append(f"| {cell} | {len(not_run[cell])} | {totals.get(cell, '-')} | {edges} |")
    return lines + [""]


def device_cells(entry: dict | None) -> str:
    """Age, shift and edge of one group at one corner, as table cells."""
    if entry is None:
        return "- | - | refused"
    if entry["no_isub"]:
        return "- | - | no Isub (model bin)"
    return f"{entry['age']:.4g} | {entry['shift_v'] * 1e3:.4f} | {entry['edge']}"


def profile_of(entry: dict | None) -> str:
    """The profile behind a group's age, none where the age is unknown or the cell refused."""
    return "-" if entry is None or entry["no_isub"] else entry["profile"]


def corner_summary(corner: str, entries: list) -> str:
    """Span of the shifts, the groups without substrate current, the largest coupling age."""
    if not entries:
        raise HciError(f"{corner}: no device group to sum up")
    counted = [entry for _, _, entry in entries if not entry["no_isub"]]
    missing = len(entries) - len(counted)
    moved = [entry["shift_v"] * 1e3 for entry in counted]
    if not counted:
        text = (f"At {corner}, none of the {len(entries)} device groups gets substrate current "
                "from its model bin, so no HCI shift is known there.")
    elif not missing:
        text = (f"At {corner}, the HCI shifts of the {len(entries)} device groups span "
                f"{min(moved):.4g} to {max(moved):.4g} mV, and every group gets substrate "
                "current from its model bin.")
    else:
        text = (f"At {corner}, the HCI shifts of the {len(counted)} device groups with substrate "
                f"current span {min(moved):.4g} to {max(moved):.4g} mV. The other {missing} of the "
                f"{len(entries)} groups get none from their model bin (no Isub), so their HCI "
                "shift is unknown rather than 0.")
    # a share that the table shows as 0.0 % counts as none, so the sentence never names one
    coupled = [(entry["age"] * entry["coupling_share"], cell, group, entry)
               for cell, group, entry in entries
               if entry["coupling_share"] and round(entry["coupling_share"] * 100, 1) > 0]
    if coupled:
        _, cell, group, entry = max(coupled, key=lambda item: item[0])
        text += (f" The largest age from coupling edges is that of {cell} {group}, "
                 f"{entry['coupling_share'] * 100:.1f} % of the age behind its "
                 f"{entry['shift_v'] * 1e3:.4g} mV, with |Vds| up to {entry['vds_max_v']:.4f} V.")
    elif any(entry["coupling_share"] for _, _, entry in entries):
        text += " No group takes as much as 0.05 % of its age from coupling edges."
    elif counted:
        text += " No group ages from coupling edges."
    return text
