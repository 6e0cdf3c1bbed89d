import numpy as np
import pytest

from egad.ageing import writes
from egad.ageing.states import StateError, StaticState

VDD = 1.8
RAMP = 0.1e-9
STEP = 10e-12
WHERE = "dfxtp_1 at tt_025C_1v80"


def state(steps=(("CLK", 1), ("CLK", 0), ("D", 1)), strong=None, q=0):
    """CLK=0 D=1 IQ=0 of dfxtp_1, its nets made up: m the master, s the slave."""
    strong = strong or tuple(("CLK", "D", "m", "s", "Q") for _ in range(len(steps) + 1))
    return StaticState((("CLK", 0), ("D", 1)), 0, (("CLK", 0), ("D", 0)), steps, (("Q", q),),
                       strong)


class MadeUp:
    """A transient stood in for: every net follows a function of time, sampled every 10 ps up to
    each stop; the commands of each call are kept."""

    def __init__(self, nets: dict):
        self.nets = nets
        self.calls = []

    def __call__(self, commands):
        self.calls.append(list(commands))
        stop = float(next(word for command in commands if command.startswith("stop when")
                          for word in command.split()[-1:]))
        time = np.arange(0.0, stop + STEP * 1.5, STEP)
        plot = {"time": time}
        for net, wave in self.nets.items():
            plot[net] = np.asarray([wave(t) for t in time], dtype=float)
        return plot


def flat(volts):
    return lambda t: volts


def vector(net):
    return f"v({net.lower()})" if net in ("CLK", "D", "m", "s", "Q") else None


def transient(nets: dict) -> tuple:
    made = MadeUp(nets)
    return made, writes.Transient(made, STEP, 500e-9)


def still_nets(**moving) -> dict:
    nets = {"v(clk)": flat(0.0), "v(d)": flat(VDD), "v(m)": flat(VDD), "v(s)": flat(0.0),
            "v(q)": flat(0.0)}
    nets.update(moving)
    return nets


# SETTLED WRITES

def test_still_cell_holds_each_step_two_nanoseconds():
    made, run = transient(still_nets())
    schedule, plot = writes.settle(run, state(), VDD, RAMP, vector, {"Q": "v(q)"}, WHERE)
    assert schedule.holds == (2e-9,) * 4
    # each step starts just past the last sample of the hold before it
    assert schedule.starts[0] == pytest.approx(2e-9 + 2 * STEP)
    assert schedule.starts[1] == pytest.approx(schedule.starts[0] + RAMP + 2e-9 + 2 * STEP)
    assert schedule.written_s == pytest.approx(schedule.starts[-1] + RAMP + 2e-9)
    # one transient: started once, then resumed with each step's source altered
    assert made.calls[0][:2] == ["destroy all", "delete all"]
    assert made.calls[0][-1].startswith("tran 1.0000e-11")
    assert all(call[-1] == "resume" and call[0] == "delete all" for call in made.calls[1:])
    assert any(command.startswith("alter @vin_clk[pwl]") for command in made.calls[1])


def test_schedule_waves_follow_the_steps():
    _, run = transient(still_nets())
    schedule, _ = writes.settle(run, state(), VDD, RAMP, vector, {"Q": "v(q)"}, WHERE)
    waves = schedule.waves(VDD)
    first, second, third = schedule.starts
    def flat_points(points):
        return [value for point in points for value in point]
    assert flat_points(waves["CLK"]) == pytest.approx(flat_points(
        [(0.0, 0.0), (first, 0.0), (first + RAMP, VDD), (second, VDD), (second + RAMP, 0.0)]))
    assert flat_points(waves["D"]) == pytest.approx(flat_points(
        [(0.0, 0.0), (third, 0.0), (third + RAMP, VDD)]))


@pytest.mark.parametrize("swing, holds", [(0.999e-3, 2e-9), (1.001e-3, 4e-9)])
def test_swing_just_either_side_of_a_millivolt(swing, holds):
    # the master moves by swing between 1.05 and 2 ns, inside the last half of the first hold
    def master(t):
        return VDD - swing * min(max((t - 1.05e-9) / 0.95e-9, 0.0), 1.0)
    _, run = transient(still_nets(**{"v(m)": master}))
    schedule, _ = writes.settle(run, state(), VDD, RAMP, vector, {"Q": "v(q)"}, WHERE)
    assert schedule.holds[0] == pytest.approx(holds)


def test_hold_doubles_until_the_last_half_is_still():
    # the slave moves until 7 ns, so [4, 8] ns moves and [8, 16] is still
    def slave(t):
        return 0.5 * max(0.0, 7e-9 - t) / 7e-9
    _, run = transient(still_nets(**{"v(s)": slave}))
    schedule, _ = writes.settle(run, state(), VDD, RAMP, vector, {"Q": "v(q)"}, WHERE)
    assert schedule.holds[0] == pytest.approx(16e-9)


def test_net_that_never_settles_fails_by_name():
    def drifting(t):
        return 0.05 * np.log1p(t / 1e-10)
    _, run = transient(still_nets(**{"v(s)": drifting}))
    with pytest.raises(StateError, match=r"dfxtp_1 at tt_025C_1v80: CLK=0 D=1 IQ=0 is not written: "
                                         r"after the start of the sequence .*, v\(s\) still moves "
                                         r"by .* mV over the last half of a 64 ns hold, the "
                                         r"longest of 5 doublings"):
        writes.settle(run, state(), VDD, RAMP, vector, {"Q": "v(q)"}, WHERE)


def test_weak_or_floating_net_is_left_out():
    def drifting(t):
        return 0.05 * np.log1p(t / 1e-10)
    # s drifts but no hold names it strong
    strong = tuple(("CLK", "D", "m", "Q") for _ in range(4))
    _, run = transient(still_nets(**{"v(s)": drifting}))
    schedule, _ = writes.settle(run, state(strong=strong), VDD, RAMP, vector, {"Q": "v(q)"},
                                WHERE)
    assert schedule.holds == (2e-9,) * 4


def test_output_off_its_rail_is_not_written():
    # Q sits at the supply from the start, as in edfxtp_1 at ss with a write too short
    _, run = transient(still_nets(**{"v(q)": flat(1.28)}))
    with pytest.raises(StateError, match=r"dfxtp_1 at tt_025C_1v80: the sequence .* does not "
                                         r"write CLK=0 D=1 IQ=0: it settles with Q at 1.28 V, "
                                         r"not 0"):
        writes.settle(run, state(), VDD, RAMP, vector, {"Q": "v(q)"}, WHERE)
    # 10 % of the supply is the band: 0.179 V is in, 0.181 V out
    for volts, written in ((0.179, True), (0.181, False)):
        _, run = transient(still_nets(**{"v(q)": flat(volts)}))
        if written:
            writes.settle(run, state(), VDD, RAMP, vector, {"Q": "v(q)"}, WHERE)
        else:
            with pytest.raises(StateError, match="does not write"):
                writes.settle(run, state(), VDD, RAMP, vector, {"Q": "v(q)"}, WHERE)


def test_garbled_sequences_refused():
    _, run = transient(still_nets())
    with pytest.raises(StateError, match="step CLK=0 of CLK=0 D=1 IQ=0 changes nothing"):
        writes.settle(run, state((("CLK", 0),)), VDD, RAMP, vector, {"Q": "v(q)"}, WHERE)
    _, run = transient(still_nets())
    with pytest.raises(StateError, match="not at CLK=0 D=1 IQ=0"):
        writes.settle(run, state((("CLK", 1),)), VDD, RAMP, vector, {"Q": "v(q)"}, WHERE)
    _, run = transient(still_nets())
    with pytest.raises(StateError, match="strong nets for 2 holds"):
        writes.settle(run, state(strong=(("Q",), ("Q",))), VDD, RAMP, vector, {"Q": "v(q)"},
                      WHERE)
    with pytest.raises(StateError, match=r"no vector v\(m\) in the write transient"):
        writes.still({"time": np.array([0.0, 1e-9, 2e-9])}, ["v(m)"], 0.0)


def test_swings_need_two_samples():
    plot = {"time": np.array([0.0, 1e-9, 2e-9]), "v(m)": np.array([0.0, 1.0, 1.0])}
    assert writes.swings(plot, ["v(m)"], 0.5e-9) == [(0.0, "v(m)")]
    assert writes.swings(plot, ["v(m)"], 0.0, 1e-9) == [(1.0, "v(m)")]
    with pytest.raises(StateError, match="no two samples"):
        writes.swings(plot, ["v(m)"], 1.5e-9)


def test_last_hold_also_waits_for_what_held_names():
    calls = []

    def held(plot, since_s):
        # something moves until the last half of a hold starts 10 ns into the write or later
        calls.append(since_s)
        return [] if since_s >= 10e-9 else [(0.5, "the integrand of X0")]
    _, run = transient(still_nets())
    schedule, _ = writes.settle(run, state(), VDD, RAMP, vector, {"Q": "v(q)"}, WHERE, held)
    # the start and the first two steps hold 2 ns; the last step, from 6.36 ns, holds 8 ns
    assert schedule.holds == (2e-9, 2e-9, 2e-9, 8e-9)
    assert len(calls) == 3
    _, run = transient(still_nets())
    with pytest.raises(StateError, match="the integrand of X0 still moves by 0.5 over the last "
                                         "half of a 64 ns hold"):
        writes.settle(run, state(), VDD, RAMP, vector, {"Q": "v(q)"}, WHERE,
                      lambda plot, since_s: [(0.5, "the integrand of X0")])
