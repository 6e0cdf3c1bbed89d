from __future__ import annotations

import numpy as np

EDGES = ("rise", "fall")
SETTLE = 0.1  # final output within this fraction of vdd from its rail


class NoCrossing(Exception):
    pass


# CHECKS

def _edge(edge):
    if edge not in EDGES:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    return edge


def _opposite(edge):
    return "fall" if edge == "rise" else "rise"


def _percent(name, value):
    value = float(value)
    if not 0.0 < value < 100.0:
        raise ValueError(f"{name} must lie strictly between 0 and 100, not {value}")
    return value


def _positive(name, value):
    value = float(value)
    if not (np.isfinite(value) and value > 0.0):
        raise ValueError(f"{name} must be a positive number, not {value}")
    return value


def _waves(time, *waves):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2:
        raise ValueError(f"time must be a 1-D record of at least 2 points, shape {time.shape}")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0.0):
        raise ValueError("time must be finite and non-decreasing")
    checked = []
    for wave in waves:
        wave = np.asarray(wave, dtype=float)
        if wave.shape != time.shape:
            raise ValueError(f"wave of shape {wave.shape} does not match time {time.shape}")
        if not np.all(np.isfinite(wave)):
            raise ValueError("wave holds NaN or infinite values")
        checked.append(wave)
    return time, *checked


# CROSSINGS

def crossings(time, wave, level, edge) -> np.ndarray:
    time, wave = _waves(time, wave)
    _edge(edge)
    before, after = wave[:-1], wave[1:]
    if edge == "rise":
        k = np.flatnonzero((before < level) & (after >= level))
    else:
        k = np.flatnonzero((before > level) & (after <= level))
    fraction = (level - wave[k]) / (wave[k + 1] - wave[k])
    return time[k] + fraction * (time[k + 1] - time[k])


def crossing(time, wave, level, edge, after=None) -> float:
    times = crossings(time, wave, level, edge)
    if after is not None:
        times = times[times >= after]
    if len(times) == 0:
        since = "" if after is None else f" after {after:.6g} s"
        raise NoCrossing(f"wave never {edge}s through {level:.6g} V{since}")
    return float(times[0])


def last_crossing(time, wave, level, edge) -> float:
    times = crossings(time, wave, level, edge)
    if len(times) == 0:
        raise NoCrossing(f"wave never {edge}s through {level:.6g} V")
    back = crossings(time, wave, level, _opposite(edge))
    if len(back) and back[-1] > times[-1]:
        raise NoCrossing(f"wave {edge}s through {level:.6g} V at {times[-1]:.6g} s "
                         f"and returns at {back[-1]:.6g} s")
    return float(times[-1])


# DELAY AND SLEW

def delay(time, vin, vout, vdd, in_edge, out_edge, in_pct, out_pct) -> float:
    vdd = _positive("vdd", vdd)
    start = crossing(time, vin, vdd * _percent("in_pct", in_pct) / 100.0, _edge(in_edge))

    # Take the output's last crossing in its own direction, searched over the whole
    # record: at slow input slews the output crosses before the input does, and a
    # glitch or bounce may cross the threshold earlier, so only the final crossing
    # marks the finished transition.
    end = last_crossing(time, vout, vdd * _percent("out_pct", out_pct) / 100.0,
                        _edge(out_edge))
    return end - start


def slew(time, vout, vdd, out_edge, lower_pct, upper_pct, derate) -> float:
    vdd = _positive("vdd", vdd)
    lower = _percent("lower_pct", lower_pct)
    upper = _percent("upper_pct", upper_pct)
    if lower >= upper:
        raise ValueError(f"lower_pct {lower} must be below upper_pct {upper}")
    derate = _positive("derate", derate)

    low = last_crossing(time, vout, vdd * lower / 100.0, _edge(out_edge))
    high = last_crossing(time, vout, vdd * upper / 100.0, out_edge)
    span = high - low if out_edge == "rise" else low - high
    return span / derate


def ramp(slew, derate, lower_pct, upper_pct, vdd, edge, t0) -> list[tuple[float, float]]:
    slew = _positive("slew", slew)
    derate = _positive("derate", derate)
    vdd = _positive("vdd", vdd)
    lower = _percent("lower_pct", lower_pct)
    upper = _percent("upper_pct", upper_pct)
    if lower >= upper:
        raise ValueError(f"lower_pct {lower} must be below upper_pct {upper}")
    t0 = float(t0)
    if not (np.isfinite(t0) and t0 >= 0.0):
        raise ValueError(f"t0 must be zero or positive, not {t0}")

    start, end = (0.0, vdd) if _edge(edge) == "rise" else (vdd, 0.0)
    swing = slew * derate / ((upper - lower) / 100.0)
    points = [(0.0, start)] if t0 > 0.0 else []
    return points + [(t0, start), (t0 + swing, end)]


# ONE GRID POINT

def thresholds_for(thresholds: dict, in_edge: str, out_edge: str) -> dict:
    keys = {
        "input": f"input_threshold_pct_{_edge(in_edge)}",
        "output": f"output_threshold_pct_{_edge(out_edge)}",
        "lower": f"slew_lower_threshold_pct_{out_edge}",
        "upper": f"slew_upper_threshold_pct_{out_edge}",
    }
    missing = [key for key in [*keys.values(), "slew_derate_from_library"]
               if key not in thresholds]
    if missing:
        raise ValueError(f"thresholds lack {', '.join(missing)}")
    levels = {role: _percent(key, thresholds[key]) for role, key in keys.items()}
    if levels["lower"] >= levels["upper"]:
        raise ValueError(f"{keys['lower']} {levels['lower']} must be below "
                         f"{keys['upper']} {levels['upper']}")
    levels["derate"] = _positive("slew_derate_from_library",
                                 thresholds["slew_derate_from_library"])
    return levels


def measure_point(time, vin, vout, vdd, thresholds, in_edge, out_edge) -> tuple[float, float]:
    levels = thresholds_for(thresholds, in_edge, out_edge)
    vdd = _positive("vdd", vdd)
    time, vin, vout = _waves(time, vin, vout)

    rail = vdd if out_edge == "rise" else 0.0
    if abs(vout[-1] - rail) > SETTLE * vdd:
        raise NoCrossing(f"output {out_edge} incomplete: ends at {vout[-1]:.4g} V at "
                         f"{time[-1]:.4g} s, rail {rail:.4g} V")

    point_delay = delay(time, vin, vout, vdd, in_edge, out_edge,
                        levels["input"], levels["output"])
    point_slew = slew(time, vout, vdd, out_edge, levels["lower"], levels["upper"],
                      levels["derate"])
    return point_delay, point_slew


# PIN CAPACITANCE

def pin_capacitance(time, current, vdd, edge, start=None, stop=None) -> float:
    time, current = _waves(time, current)
    vdd = _positive("vdd", vdd)
    start = time[0] if start is None else float(start)
    stop = time[-1] if stop is None else float(stop)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:.6g} to {stop:.6g} s is not inside the record "
                         f"{time[0]:.6g} to {time[-1]:.6g} s")

    inside = (time > start) & (time < stop)
    window = np.concatenate(([start], time[inside], [stop]))
    flow = np.interp(window, time, current)

    # ngspice's i(vsrc) flows from the + node through the source, so a source charging
    # the pin reads negative; negate it to get the charge delivered to the pin.
    charge = -np.trapezoid(flow, window)
    swing = vdd if _edge(edge) == "rise" else -vdd
    return float(charge / swing)


def threshold_capacitance(time, vin, current, vdd, edge, threshold_pct) -> float:
    """Charge into the pin from the start of the record until the pin crosses the delay
    threshold, over its swing to that threshold: the load that a driver's delay sees."""
    vdd = _positive("vdd", vdd)
    share = _percent("threshold_pct", threshold_pct) / 100.0
    time, vin, current = _waves(time, vin, current)
    stop = crossing(time, vin, vdd * share, _edge(edge))
    whole = pin_capacitance(time, current, vdd, edge, time[0], stop)
    return whole / (share if edge == "rise" else 1.0 - share)
