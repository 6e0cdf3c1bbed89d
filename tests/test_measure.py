import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from egad.spice.measure import (NoCrossing, crossing, crossings, delay, measure_point,
                                threshold_capacitance,
                                pin_capacitance, ramp, slew)
from egad.spice.rawfile import read_raw

CASES = Path(__file__).parent / "cases"
VDD = 1.8
NS = 1e-9
KIT = {
    "input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
    "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
    "slew_lower_threshold_pct_rise": 20.0, "slew_lower_threshold_pct_fall": 20.0,
    "slew_upper_threshold_pct_rise": 80.0, "slew_upper_threshold_pct_fall": 80.0,
    "slew_derate_from_library": 1.0,
}
TIME = np.linspace(0.0, 3 * NS, 3001)  # 1 ps step


def pwl(points, time=TIME):
    return np.interp(time, [t for t, _ in points], [v for _, v in points])


def rising(start, stop):
    return pwl([(0, 0), (start, 0), (stop, VDD)])


def falling(start, stop):
    return pwl([(0, VDD), (start, VDD), (stop, 0)])


# CROSSING

def test_crossing_interpolates_between_points():
    # 0 V at 1 ns to 1 V at 2 ns, so 0.25 V is passed at 1.25 ns, between two samples
    time = np.array([0.0, 1.0, 2.0, 3.0]) * NS
    wave = np.array([0.0, 0.0, 1.0, 1.0])
    assert crossing(time, wave, 0.25, "rise") == pytest.approx(1.25 * NS)


def test_crossing_after():
    # pulses at 0.5 ns and 2 ns; after 1 ns only the second counts
    time = np.array([0.0, 0.4, 0.6, 0.8, 1.9, 2.1, 2.3]) * NS
    wave = np.array([0.0, 0.0, 1.0, 0.0, 0.0, 1.0, 0.0])
    assert crossing(time, wave, 0.5, "rise") == pytest.approx(0.5 * NS)
    assert crossing(time, wave, 0.5, "rise", after=1 * NS) == pytest.approx(2.0 * NS)
    assert len(crossings(time, wave, 0.5, "fall")) == 2
    with pytest.raises(NoCrossing, match="after"):
        crossing(time, wave, 0.5, "rise", after=2.1 * NS)


def test_crossing_never():
    flat = np.full_like(TIME, VDD)
    with pytest.raises(NoCrossing, match="never falls"):
        crossing(TIME, flat, VDD / 2, "fall")


def test_crossing_swapped_edge():
    with pytest.raises(NoCrossing, match="never rises"):
        crossing(TIME, falling(1 * NS, 1.5 * NS), VDD / 2, "rise")


@pytest.mark.parametrize("time, wave, message", [
    (TIME, TIME[:-1], "does not match"),
    (TIME[::-1], rising(1 * NS, 2 * NS), "non-decreasing"),
    (TIME, np.where(TIME > 2 * NS, np.nan, 0.0), "NaN"),
    (TIME[:1], TIME[:1], "at least 2 points"),
])
def test_crossing_garbled_waves(time, wave, message):
    with pytest.raises(ValueError, match=message):
        crossing(time, wave, 0.9, "rise")


def test_crossing_bad_edge():
    with pytest.raises(ValueError, match="edge"):
        crossing(TIME, rising(1 * NS, 2 * NS), 0.9, "up")


# SLEW

def test_slew_linear_fall():
    # vdd to 0 between 1.0 and 1.5 ns: 80 % at 1.1 ns, 20 % at 1.4 ns, so 0.3 ns
    wave = falling(1.0 * NS, 1.5 * NS)
    assert slew(TIME, wave, VDD, "fall", 20, 80, 1.0) == pytest.approx(0.3 * NS, rel=1e-9)


def test_slew_derate():
    # same 0.3 ns 20-80 time over derate 0.6 gives the full 0.5 ns swing
    wave = falling(1.0 * NS, 1.5 * NS)
    assert slew(TIME, wave, VDD, "fall", 20, 80, 0.6) == pytest.approx(0.5 * NS, rel=1e-9)


def test_slew_tanh_rise():
    # vdd/2 (1 + tanh((t - 1 ns) / tau)) is at 20 and 80 % where tanh = -0.6 and 0.6,
    # atanh(0.6) = ln 2, so the 20-80 time is 2 ln 2 tau = 0.138629 ns for tau 0.1 ns
    wave = VDD / 2 * (1 + np.tanh((TIME - 1 * NS) / (0.1 * NS)))
    assert slew(TIME, wave, VDD, "rise", 20, 80, 1.0) == pytest.approx(0.138629 * NS, rel=1e-4)


def test_slew_swapped_edge():
    with pytest.raises(NoCrossing):
        slew(TIME, falling(1 * NS, 1.5 * NS), VDD, "rise", 20, 80, 1.0)


@pytest.mark.parametrize("lower, upper, derate", [(80, 20, 1.0), (0, 80, 1.0),
                                                 (20, 100, 1.0), (20, 80, 0.0)])
def test_slew_bad_limits(lower, upper, derate):
    with pytest.raises(ValueError):
        slew(TIME, falling(1 * NS, 1.5 * NS), VDD, "fall", lower, upper, derate)


# DELAY

def test_delay_positive():
    # input 50 % at 0.2 ns (ramp 0.1 to 0.3 ns), output 50 % at 0.35 ns
    # (fall 0.25 to 0.45 ns), so 0.15 ns
    vin = rising(0.1 * NS, 0.3 * NS)
    vout = falling(0.25 * NS, 0.45 * NS)
    assert delay(TIME, vin, vout, VDD, "rise", "fall", 50, 50) == pytest.approx(0.15 * NS)


def test_delay_negative():
    # slow input, 50 % at 1.0 ns (ramp 0 to 2 ns); the output falls 0.5 to 0.7 ns,
    # 50 % at 0.6 ns, so -0.4 ns
    vin = rising(0.0, 2.0 * NS)
    vout = falling(0.5 * NS, 0.7 * NS)
    assert delay(TIME, vin, vout, VDD, "rise", "fall", 50, 50) == pytest.approx(-0.4 * NS)


def test_delay_after_glitch():
    # the output dips to 0.6 V at 0.3 ns and recovers before its real fall from
    # 0.5 to 0.7 ns; the first 50 % crossing is the dip at 0.25 + 0.9/1.2 x 0.05 ns,
    # the delay counts the final one at 0.6 ns against the input's 0.2 ns, so 0.4 ns
    vin = rising(0.1 * NS, 0.3 * NS)
    vout = pwl([(0, VDD), (0.25 * NS, VDD), (0.3 * NS, 0.6), (0.35 * NS, VDD),
                (0.5 * NS, VDD), (0.7 * NS, 0)])
    assert crossing(TIME, vout, 0.9, "fall") == pytest.approx(0.2875 * NS)
    assert delay(TIME, vin, vout, VDD, "rise", "fall", 50, 50) == pytest.approx(0.4 * NS)


def test_delay_output_returns():
    vin = rising(0.1 * NS, 0.3 * NS)
    vout = pwl([(0, VDD), (0.25 * NS, VDD), (0.45 * NS, 0), (0.6 * NS, 0), (0.8 * NS, VDD)])
    with pytest.raises(NoCrossing, match="returns"):
        delay(TIME, vin, vout, VDD, "rise", "fall", 50, 50)


def test_delay_input_never_switches():
    flat = np.zeros_like(TIME)
    with pytest.raises(NoCrossing, match="never rises"):
        delay(TIME, flat, falling(0.25 * NS, 0.45 * NS), VDD, "rise", "fall", 50, 50)


# WHOLE POINT

def test_point_kit_thresholds():
    # delay 0.15 ns as above; 20-80 of a 0.2 ns fall is 0.12 ns, derate 1
    vin = rising(0.1 * NS, 0.3 * NS)
    vout = falling(0.25 * NS, 0.45 * NS)
    point_delay, point_slew = measure_point(TIME, vin, vout, VDD, KIT, "rise", "fall")
    assert point_delay == pytest.approx(0.15 * NS)
    assert point_slew == pytest.approx(0.12 * NS)


def test_point_rise_derate():
    # output rise 1.0 to 1.4 ns: 10-90 time 0.32 ns over derate 0.8 is 0.4 ns;
    # input fall 0.8 to 1.0 ns, 30 % at 0.94 ns; output 70 % at 1.28 ns, delay 0.34 ns
    thresholds = dict(KIT, input_threshold_pct_fall=30.0, output_threshold_pct_rise=70.0,
                      slew_lower_threshold_pct_rise=10.0, slew_upper_threshold_pct_rise=90.0,
                      slew_derate_from_library=0.8)
    vin = falling(0.8 * NS, 1.0 * NS)
    vout = rising(1.0 * NS, 1.4 * NS)
    point_delay, point_slew = measure_point(TIME, vin, vout, VDD, thresholds, "fall", "rise")
    assert point_delay == pytest.approx(0.34 * NS)
    assert point_slew == pytest.approx(0.4 * NS)


@pytest.mark.parametrize("final, fails", [(0.17, False), (0.19, True), (0.8, True)])
def test_point_final_level(final, fails):
    # the output must end within 10 % of vdd, 0.18 V, from ground
    vin = rising(0.1 * NS, 0.3 * NS)
    vout = pwl([(0, VDD), (0.25 * NS, VDD), (0.45 * NS, final)])
    if fails:
        with pytest.raises(NoCrossing, match="incomplete"):
            measure_point(TIME, vin, vout, VDD, KIT, "rise", "fall")
    else:
        measure_point(TIME, vin, vout, VDD, KIT, "rise", "fall")


def test_point_never_switches():
    vin = rising(0.1 * NS, 0.3 * NS)
    with pytest.raises(NoCrossing, match="incomplete"):
        measure_point(TIME, vin, np.full_like(TIME, VDD), VDD, KIT, "rise", "fall")


def test_point_swapped_edge():
    vin = rising(0.1 * NS, 0.3 * NS)
    vout = falling(0.25 * NS, 0.45 * NS)
    with pytest.raises(NoCrossing):
        measure_point(TIME, vin, vout, VDD, KIT, "rise", "rise")


def test_point_missing_threshold():
    thresholds = {k: v for k, v in KIT.items() if k != "slew_upper_threshold_pct_fall"}
    vin = rising(0.1 * NS, 0.3 * NS)
    vout = falling(0.25 * NS, 0.45 * NS)
    with pytest.raises(ValueError, match="slew_upper_threshold_pct_fall"):
        measure_point(TIME, vin, vout, VDD, thresholds, "rise", "fall")


def test_point_garbled_threshold():
    thresholds = dict(KIT, output_threshold_pct_fall=150.0)
    vin = rising(0.1 * NS, 0.3 * NS)
    vout = falling(0.25 * NS, 0.45 * NS)
    with pytest.raises(ValueError, match="output_threshold_pct_fall"):
        measure_point(TIME, vin, vout, VDD, thresholds, "rise", "fall")


# INPUT RAMP

def test_ramp_points():
    # 0.1 ns slew, derate 0.6, 20-80: the 20-80 part is 0.06 ns, the full swing 0.1 ns
    points = ramp(0.1 * NS, 0.6, 20, 80, VDD, "rise", 0.05 * NS)
    assert points == [(0.0, 0.0), (0.05 * NS, 0.0), pytest.approx((0.15 * NS, VDD))]
    assert ramp(0.1 * NS, 1.0, 20, 80, VDD, "fall", 0.0) == [
        (0.0, VDD), pytest.approx((0.1 * NS / 0.6, 0.0))]


@pytest.mark.parametrize("edge, derate, lower, upper", [
    ("rise", 0.6, 20, 80), ("fall", 1.0, 20, 80), ("rise", 1.0, 10, 90), ("fall", 0.5, 30, 70)])
def test_ramp_slew_round_trip(edge, derate, lower, upper):
    # the ramp's lower-to-upper time is slew x derate, so measuring it gives the slew back
    points = ramp(0.4 * NS, derate, lower, upper, VDD, edge, 0.5 * NS)
    wave = pwl(points + [(3 * NS, points[-1][1])])
    raw = slew(TIME, wave, VDD, edge, lower, upper, 1.0)
    assert raw == pytest.approx(0.4 * NS * derate, rel=1e-9)
    assert slew(TIME, wave, VDD, edge, lower, upper, derate) == pytest.approx(0.4 * NS, rel=1e-9)


@pytest.mark.parametrize("kwargs", [
    dict(slew=0.0), dict(derate=-0.6), dict(lower_pct=80, upper_pct=20),
    dict(upper_pct=100), dict(t0=-1e-12), dict(edge="up"),
])
def test_ramp_bad_arguments(kwargs):
    arguments = dict(slew=0.1 * NS, derate=0.6, lower_pct=20, upper_pct=80, vdd=VDD,
                     edge="rise", t0=0.0)
    arguments.update(kwargs)
    with pytest.raises(ValueError):
        ramp(**arguments)


# PIN CAPACITANCE

def test_pin_capacitance_synthetic():
    # 2 fF charged to 1.8 V over 0.1 ns draws 2e-15 x 1.8 / 1e-10 = 36 uA, which
    # ngspice reports as -36 uA through the source; 3.6 fC over 1.8 V is 2 fF
    time = np.linspace(0, 1 * NS, 1001)
    current = pwl([(0, 0), (0.2 * NS, 0), (0.2 * NS, -36e-6), (0.3 * NS, -36e-6),
                   (0.3 * NS, 0), (0.6 * NS, 0), (0.6 * NS, 36e-6), (0.7 * NS, 36e-6),
                   (0.7 * NS, 0), (1 * NS, 0)], time)
    assert pin_capacitance(time, current, VDD, "rise", 0, 0.5 * NS) == pytest.approx(2e-15)
    assert pin_capacitance(time, current, VDD, "fall", 0.5 * NS) == pytest.approx(2e-15)
    # half the rising charge lies before 0.25 ns
    assert pin_capacitance(time, current, VDD, "rise", 0, 0.25 * NS) == pytest.approx(1e-15)


@pytest.mark.parametrize("start, stop, vdd", [(-1e-12, None, VDD), (None, 1.1 * NS, VDD),
                                              (0.5 * NS, 0.5 * NS, VDD), (None, None, 0.0)])
def test_pin_capacitance_bad_window(start, stop, vdd):
    time = np.linspace(0, 1 * NS, 11)
    with pytest.raises(ValueError):
        pin_capacitance(time, np.zeros_like(time), vdd, "rise", start, stop)


# CHARGE TO THE DELAY THRESHOLD

FINE = np.linspace(0, 1 * NS, 10001)
RISING = pwl([(0, 0), (0.2 * NS, 0), (0.3 * NS, VDD), (1 * NS, VDD)], FINE)
FALLING = pwl([(0, VDD), (0.2 * NS, VDD), (0.3 * NS, 0), (1 * NS, 0)], FINE)


def test_threshold_capacitance_by_hand():
    # 18 uA over the first half of a 0.1 ns rise and 54 uA over the second: 0.9 fC to 0.9 V
    # reads 1 fF, where the whole swing reads 3.6 fC over 1.8 V, 2 fF
    current = pwl([(0, 0), (0.2 * NS, 0), (0.2 * NS, -18e-6), (0.25 * NS, -18e-6),
                   (0.25 * NS, -54e-6), (0.3 * NS, -54e-6), (0.3 * NS, 0), (1 * NS, 0)], FINE)
    assert threshold_capacitance(FINE, RISING, current, VDD, "rise", 50) == pytest.approx(1e-15, rel=1e-3)
    assert pin_capacitance(FINE, current, VDD, "rise") == pytest.approx(2e-15, rel=1e-3)


@pytest.mark.parametrize("edge, wave, sign", [("rise", RISING, -1), ("fall", FALLING, 1)])
def test_threshold_capacitance_of_each_edge(edge, wave, sign):
    # 1 fF: a 40 % threshold lies 0.72 V up from 0 V and 1.08 V down from 1.8 V
    current = pwl([(0, 0), (0.2 * NS, 0), (0.2 * NS, sign * 18e-6), (0.3 * NS, sign * 18e-6),
                   (0.3 * NS, 0), (1 * NS, 0)], FINE)
    assert threshold_capacitance(FINE, wave, current, VDD, edge, 40) == pytest.approx(1e-15, rel=1e-3)


@pytest.mark.parametrize("at, expected", [(0.2495, 2e-15), (0.2505, 1e-15)])
def test_threshold_capacitance_just_either_side_of_the_crossing(at, expected):
    # 1 fF, and 0.9 fC more in a 0.2 ps pulse just before or just after the 0.25 ns crossing
    pulse = -0.9e-15 / 0.2e-12
    current = pwl([(0, 0), (0.2 * NS, 0), (0.2 * NS, -18e-6), (at * NS, -18e-6),
                   (at * NS, pulse - 18e-6), (at * NS + 0.2e-12, pulse - 18e-6),
                   (at * NS + 0.2e-12, -18e-6), (0.3 * NS, -18e-6), (0.3 * NS, 0), (1 * NS, 0)],
                  FINE)
    assert threshold_capacitance(FINE, RISING, current, VDD, "rise", 50) == pytest.approx(expected, rel=2e-3)


def test_threshold_capacitance_refuses_bad_input():
    current = np.zeros_like(FINE)
    for threshold in (0, 100, "half"):
        with pytest.raises(ValueError):
            threshold_capacitance(FINE, RISING, current, VDD, "rise", threshold)
    with pytest.raises(NoCrossing):
        threshold_capacitance(FINE, RISING, current, VDD, "fall", 50)
    with pytest.raises(ValueError):
        threshold_capacitance(FINE, RISING[:-1], current, VDD, "rise", 50)
    with pytest.raises(ValueError):
        threshold_capacitance(FINE, RISING, current, VDD, "up", 50)


@pytest.mark.ngspice
def test_pin_capacitance_ngspice(tmp_path):
    # 1 fF on the source; rise between 0.1 and 0.2 ns, fall between 0.4 and 0.5 ns
    shutil.copy(CASES / "measure_pin_cap.sp", tmp_path)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    run = subprocess.run(["ngspice", "-b", "measure_pin_cap.sp"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    [plot] = read_raw(tmp_path / "pin.raw")
    time, current = plot["time"], plot["i(v1)"]
    assert current.min() < 0 < current.max()
    rise = pin_capacitance(time, current, VDD, "rise", 0, 0.3 * NS)
    fall = pin_capacitance(time, current, VDD, "fall", 0.3 * NS, 0.6 * NS)
    assert rise == pytest.approx(1e-15, rel=0.01)
    assert fall == pytest.approx(1e-15, rel=0.01)
    first = time <= 0.3 * NS
    assert threshold_capacitance(time[first], plot["v(in)"][first], current[first], VDD, "rise",
                                 50) == pytest.approx(1e-15, rel=0.01)
    assert threshold_capacitance(time[~first], plot["v(in)"][~first], current[~first], VDD, "fall",
                                 50) == pytest.approx(1e-15, rel=0.01)
