from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from egad.ageing.states import StateError, StaticState, pwl_text

FIRST_HOLD_S = 2e-9
HOLD_DOUBLINGS = 5                # holds of 2 to 64 ns
STILL_V = 1e-3                    # swing of a net over the last half of a hold
SETTLED = 0.10                    # share of the supply an output ends within of its rail


@dataclass(frozen=True)
class Schedule:
    """When each write step of a state starts and how long it was held, and when the state is
    written: the end of the last hold."""
    state: StaticState
    ramp_s: float
    starts: tuple                 # start of each step's ramp
    holds: tuple                  # hold after the start and after each step
    written_s: float

    def waves(self, vdd: float) -> dict:
        """Piecewise-linear points of every input over the write, rail to rail ramps."""
        levels = dict(self.state.start)
        points = {pin: [(0.0, vdd if bit else 0.0)] for pin, bit in self.state.start}
        for (pin, bit), start in zip(self.state.steps, self.starts):
            points[pin] += [(start, vdd if levels[pin] else 0.0),
                            (start + self.ramp_s, vdd if bit else 0.0)]
            levels[pin] = bit
        return points

    @property
    def last_hold_s(self) -> float:
        return self.holds[-1]


class Transient:
    """One transient of an ngspice session that stops at given times and is resumed, with the
    input sources altered in between. Sources changed while the transient is stopped get no
    breakpoint, so their ramps are sampled at the time step."""

    def __init__(self, simulate, step_s: float, end_s: float, setup: tuple = ()):
        self.simulate = simulate  # commands -> plot, written after them
        self.step_s = step_s
        self.end_s = end_s
        self.setup = list(setup)
        self.started = False

    def run(self, commands: list, stop_s: float):
        stop = [f"stop when time > {stop_s:.9e}"]
        if not self.started:
            self.started = True
            return self.simulate(["destroy all", "delete all", *self.setup, *commands, *stop,
                                  f"tran {self.step_s:.4e} {self.end_s:.6e} 0 {self.step_s:.4e}"])
        return self.simulate(["delete all", *commands, *stop, "resume"])


def source_commands(waves: dict, pins, end_s: float) -> list:
    return [f"alter @vin_{pin.lower()}[pwl] = [ {pwl_text(waves[pin])} {end_s * 2.0:.6g} "
            f"{waves[pin][-1][1]:.6g} ]" for pin in pins]


def swings(plot, nets: list, since_s: float, until_s: float | None = None) -> list:
    """(swing, net) of every net over the samples from since_s to until_s (the last where None),
    largest first."""
    time = np.asarray(plot["time"], dtype=float)
    first = int(np.searchsorted(time, since_s, side="left"))
    last = len(time) if until_s is None else int(np.searchsorted(time, until_s, side="right"))
    if last - first < 2:
        raise StateError(f"no two samples from {since_s * 1e9:.4g} ns on to judge the hold by")
    found = []
    for net in nets:
        try:
            values = np.asarray(plot[net], dtype=float)[first:last]
        except KeyError:
            raise StateError(f"no vector {net} in the write transient") from None
        found.append((float(values.max() - values.min()), net))
    return sorted(found, reverse=True)


def still(plot, nets: list, since_s: float, until_s: float | None = None) -> list:
    """The nets that move by STILL_V or more over the samples from since_s to until_s,
    (swing, net) largest first."""
    return [(swing, net) for swing, net in swings(plot, nets, since_s, until_s)
            if swing >= STILL_V]


def end_time(plot) -> float:
    return float(np.asarray(plot["time"], dtype=float)[-1])


def write_end(state: StaticState, ramp_s: float, step_s: float) -> float:
    """The latest time a write can take: every hold at its longest."""
    longest = FIRST_HOLD_S * 2.0 ** HOLD_DOUBLINGS
    return (len(state.steps) + 1) * (longest + ramp_s + 4.0 * step_s)


def settle(transient: Transient, state: StaticState, vdd: float, ramp_s: float, vector,
           outputs: dict, where: str, held=None) -> tuple:
    """Write the state one step at a time, holding each step until every net that the switch
    level drives strongly after it moves by less than STILL_V over the last half of the hold; the
    hold starts at 2 ns after the ramp and doubles at most HOLD_DOUBLINGS times. The start is
    held in the same way. The outputs must then sit within 10 % of the supply of the state's
    rails. vector gives a net's vector name, or None for a net the deck does not hold; outputs
    maps each output pin to its vector. held, where given, judges the last hold further: it
    takes the plot and the start of the hold's last half and returns (amount, name) of whatever
    still moves there. Returns (Schedule, plot up to the end of the last hold).

    A weak or floating net is left out of the hold, because subthreshold current moves it by
    about the same amount in every doubling."""
    if not 0.0 < ramp_s:
        raise StateError(f"{where}: write ramp of {ramp_s:g} s")
    if len(state.strong) != len(state.steps) + 1:
        raise StateError(f"{where}: {state.text()} gives strong nets for {len(state.strong)} "
                         f"holds, not for the start and each of its {len(state.steps)} steps")
    levels = dict(state.start)
    waves = {pin: [(0.0, vdd if bit else 0.0)] for pin, bit in state.start}
    end = transient.end_s
    starts, holds, plot = [], [], None
    quiet = 0.0
    for number in range(len(state.steps) + 1):
        if number == 0:
            changed, what = list(waves), "the start"
        else:
            pin, bit = state.steps[number - 1]
            if levels[pin] == bit:
                raise StateError(f"{where}: step {pin}={bit} of {state.text()} changes nothing")
            begin = end_time(plot) + transient.step_s
            waves[pin] += [(begin, vdd if levels[pin] else 0.0), (begin + ramp_s, vdd if bit else 0.0)]
            levels[pin] = bit
            starts.append(begin)
            quiet = begin + ramp_s
            changed, what = [pin], f"step {pin}={bit}"
        nets = [name for name in map(vector, state.strong[number]) if name is not None]
        if not nets:
            raise StateError(f"{where}: no strong net to hold after {what} of {state.text()}")
        hold = FIRST_HOLD_S
        for doubling in range(HOLD_DOUBLINGS + 1):
            plot = transient.run(source_commands(waves, changed, end), quiet + hold)
            changed = []
            moving = still(plot, nets, quiet + hold / 2.0)
            if held is not None and number == len(state.steps):
                moving += held(plot, quiet + hold / 2.0)
            if not moving:
                break
            if doubling < HOLD_DOUBLINGS:
                hold *= 2.0
        else:
            swing, net = moving[0]
            amount = f"{swing * 1e3:.4g} mV" if net.startswith("v(") else f"{swing:.4g}"
            raise StateError(f"{where}: {state.text()} is not written: after {what} of the "
                             f"sequence {state.sequence_text()}, {net} still moves by {amount} "
                             f"over the last half of a {hold * 1e9:.4g} ns hold, the longest of "
                             f"{HOLD_DOUBLINGS} doublings")
        holds.append(hold)
    if levels != state.bits:
        raise StateError(f"{where}: the steps end at "
                         f"{' '.join(f'{p}={b}' for p, b in levels.items())}, not at {state.text()}")

    wrong = []
    for pin, bit in state.outputs:
        volts = float(np.asarray(plot[outputs[pin]], dtype=float)[-1])
        if abs(volts - (vdd if bit else 0.0)) > SETTLED * vdd:
            wrong.append(f"{pin} at {volts:.4g} V, not {bit}")
    if wrong:
        raise StateError(f"{where}: the sequence {state.sequence_text()} does not write "
                         f"{state.text()}: it settles with {', '.join(wrong)}")
    return Schedule(state, ramp_s, tuple(starts), tuple(holds), quiet + holds[-1]), plot
