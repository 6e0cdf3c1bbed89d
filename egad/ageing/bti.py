from __future__ import annotations

import json
import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from egad import ROOT

SETS = ROOT / "config" / "nbti"
BOLTZMANN_EV = 8.617333262e-5      # eV/K
KELVIN = 273.15
YEAR_S = 365.25 * 86400.0


class NbtiError(Exception):
    pass


@dataclass
class Target:
    vgs: float
    temp_c: float
    years: float
    shift_mv: float


@dataclass
class NbtiSet:
    name: str
    path: str
    a: float                        # V s^-n
    ea: float                       # eV
    gamma: float                    # 1/V
    n: float
    sources: dict = field(default_factory=dict)
    targets: list = field(default_factory=list)
    file: Path | None = None


# EQ. (2.1)

def shift(params: NbtiSet, alpha: float, vgs: float, temp_c: float, lifetime_s: float) -> float:
    """Threshold shift in V after alpha * lifetime seconds of DC stress at |Vgs| and temp_c."""
    if not 0.0 <= alpha <= 1.0:
        raise NbtiError(f"alpha {alpha} outside 0 to 1")
    if lifetime_s <= 0.0:
        raise NbtiError(f"lifetime {lifetime_s} s is not above 0")
    kelvin = temp_c + KELVIN
    if kelvin <= 0.0:
        raise NbtiError(f"stress temperature {temp_c} C is below absolute zero")
    if alpha == 0.0:
        return 0.0
    stress_s = alpha * lifetime_s
    return (params.a * math.exp(-params.ea / (BOLTZMANN_EV * kelvin))
            * math.exp(params.gamma * abs(vgs)) * stress_s ** params.n)


def calibrate(ea: float, n: float, first: Target, second: Target) -> tuple:
    """A and gamma that put Eq. (2.1) through two DC-stress targets at one temperature."""
    if first.temp_c != second.temp_c or first.years != second.years:
        raise NbtiError("calibration targets must share temperature and time")
    if first.vgs == second.vgs:
        raise NbtiError("calibration targets must differ in Vgs")
    gamma = math.log(first.shift_mv / second.shift_mv) / (first.vgs - second.vgs)
    kelvin = first.temp_c + KELVIN
    a = (first.shift_mv * 1e-3 / (math.exp(-ea / (BOLTZMANN_EV * kelvin))
                                  * math.exp(gamma * first.vgs) * (first.years * YEAR_S) ** n))
    return a, gamma


# PARAMETER SETS

VALUE_KEYS = {"value", "unit", "source"}
TARGET_KEYS = ("vgs", "temp_c", "years", "shift_mv")
TARGET_TOLERANCE = 1e-3             # share of the target that the stored set may miss


def _value(path: str, data: dict, key: str) -> tuple:
    entry = data.get(key)
    if not isinstance(entry, dict):
        raise NbtiError(f"{path}: no [{key}] table")
    strangers = sorted(set(entry) - VALUE_KEYS)
    if strangers:
        raise NbtiError(f"{path}: {key}: unknown key {', '.join(strangers)}")
    value = entry.get("value")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise NbtiError(f"{path}: {key}.value is {value!r}, not a number")
    if value <= 0:
        raise NbtiError(f"{path}: {key} is {value!r}, not above 0")
    source = entry.get("source")
    if not isinstance(source, str) or not source.strip():
        raise NbtiError(f"{path}: {key} has no source or stated assumption")
    return float(value), source


def _target(path: str, number: int, entry) -> Target:
    where = f"{path}: target {number}"
    if not isinstance(entry, dict):
        raise NbtiError(f"{where} is not a [[target]] table")
    strangers = sorted(set(entry) - set(TARGET_KEYS))
    if strangers:
        raise NbtiError(f"{where}: unknown key {', '.join(strangers)}")
    values = []
    for key in TARGET_KEYS:
        value = entry.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise NbtiError(f"{where}: {key} is {value!r}, not a number")
        values.append(float(value))
    target = Target(*values)
    if target.vgs <= 0 or target.years <= 0 or target.shift_mv <= 0:
        raise NbtiError(f"{where}: vgs, years and shift_mv must be above 0")
    return target


def target_miss(params: NbtiSet, target: Target) -> float:
    """Share by which the set misses one of its own calibration targets."""
    made = shift(params, 1.0, target.vgs, target.temp_c, target.years * YEAR_S) * 1e3
    return (made - target.shift_mv) / target.shift_mv


def parse_nbti(text: str, path: str) -> NbtiSet:
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise NbtiError(f"{path}: {error}") from None
    unknown = sorted(set(data) - {"name", "a", "ea", "gamma", "n", "target"})
    if unknown:
        raise NbtiError(f"{path}: unknown key {', '.join(unknown)}")
    name = data.get("name")
    if not isinstance(name, str) or not name:
        raise NbtiError(f"{path}: no name")
    values, sources = {}, {}
    for key in ("a", "ea", "gamma", "n"):
        values[key], sources[key] = _value(path, data, key)
    entries = data.get("target", [])
    if not isinstance(entries, list):
        raise NbtiError(f"{path}: target must be [[target]] tables")
    targets = [_target(path, number, entry) for number, entry in enumerate(entries, 1)]
    params = NbtiSet(name, path, values["a"], values["ea"], values["gamma"], values["n"],
                     sources, targets)
    for number, target in enumerate(targets, 1):
        miss = target_miss(params, target)
        if abs(miss) > TARGET_TOLERANCE:
            raise NbtiError(f"{path}: a, ea, gamma and n give {target.shift_mv * (1 + miss):.4g} mV "
                            f"for target {number} ({target.shift_mv:g} mV at {target.vgs:g} V, "
                            f"{target.temp_c:g} C, {target.years:g} years), {miss * 100:+.2f} % "
                            f"against the {TARGET_TOLERANCE * 100:g} % allowed")
    return params


def load_nbti(name: str, folder: Path = SETS) -> NbtiSet:
    path = Path(folder) / f"{name}.toml"
    if not path.is_file():
        raise NbtiError(f"NBTI parameter set {path} not found")
    shown = path.relative_to(ROOT) if path.is_relative_to(ROOT) else path
    params = parse_nbti(path.read_text(), str(shown))
    if params.name != name:
        raise NbtiError(f"{shown}: names itself {params.name}, not {name}")
    params.file = path
    return params


# SHIFT STAGE

@dataclass
class DeviceShift:
    cell: str
    device: str
    gate: str
    alpha: float
    profile: str
    shift_v: dict                   # corner -> V
    instances: list = field(default_factory=list)  # extracted transistors, through the map
    fingers: list = field(default_factory=list)    # schematic devices of the finger group


def cell_shifts(smap, worst: dict, params: NbtiSet, mission, corners: list) -> list:
    shifts = []
    for device in smap.devices:
        alpha, profile = worst[device.name]
        shifts.append(DeviceShift(smap.cell, device.name, device.gate, alpha, profile, {
            corner: shift(params, alpha, mission.stress_vdd[corner], mission.stress_temp_c,
                          mission.lifetime_s) for corner in corners}))
    return shifts


def temperature_note(mission) -> str:
    low, high = -40.0, 125.0
    if mission.extrapolated:
        return (f"The stress temperature {mission.stress_temp_c:g} C lies outside the kit's "
                f"{low:g} to {high:g} C, so the shifts are extrapolated.")
    return f"The stress temperature {mission.stress_temp_c:g} C lies inside the kit's {low:g} to {high:g} C."


def shift_report(shifts: list, params: NbtiSet, mission, corners: list) -> str:
    lines = ["# NBTI threshold shift", "",
             f"Generated by `egad shift` from `{mission.path}` and `{params.path}`.", "",
             "Each PMOS shifts by Eq. (2.1) of Aging Assessment and Reliability Aware Computing "
             "Platforms (section 2.2.1), ΔVth = A exp(-Ea/kT) exp(γ|Vgs|) t^n, with t = α times "
             "the lifetime and |Vgs| the stress supply of the corner. The shift makes |Vth| "
             "larger. Devices with α = 0 are not shifted.", "",
             temperature_note(mission), "",
             "| parameter | value | source |", "|---|---|---|",
             f"| A | {params.a:.6g} V s^-n | {params.sources['a']} |",
             f"| Ea | {params.ea:g} eV | {params.sources['ea']} |",
             f"| γ | {params.gamma:.6g} 1/V | {params.sources['gamma']} |",
             f"| n | {params.n:.6g} | {params.sources['n']} |", "",
             "| mission | value |", "|---|---|",
             f"| lifetime | {mission.lifetime_years:g} years |",
             f"| stress temperature | {mission.stress_temp_c:g} C |",
             f"| profiles | {', '.join(p.name for p in mission.profiles)} |"]
    lines += [f"| stress supply at {corner} | {mission.stress_vdd[corner]:g} V |" for corner in corners]
    lines.append("")

    lines += ["Each row is one finger group of the device map: the schematic devices that share "
              "kind, gate, channel, W and L, and the extracted transistors matched to them, which "
              "carry the offset sources in the aged netlist. A group is named after its first "
              "schematic device, here and in the aged netlists and the Id-Vg report.", ""]
    head = "| cell | group | fingers | extracted | gate | α | profile | " + " | ".join(
        f"ΔVth {corner} (mV)" for corner in corners) + " |"
    lines += [head, "|---|---|---|---|---|---|---|" + "---|" * len(corners)]
    for item in shifts:
        values = " | ".join(f"{item.shift_v[corner] * 1e3:.3f}" for corner in corners)
        lines.append(f"| {item.cell} | {item.device} | {' '.join(item.fingers)} "
                     f"| {' '.join(item.instances)} | {item.gate} "
                     f"| {item.alpha:.6g} | {item.profile} | {values} |")
    lines.append("")
    for corner in corners:
        moved = [item.shift_v[corner] for item in shifts if item.alpha > 0]
        if moved:
            lines.append(f"At {corner}, {len(moved)} groups shift by {min(moved) * 1e3:.3f} "
                         f"to {max(moved) * 1e3:.3f} mV.")
    lines.append("")
    return "\n".join(lines)


def shift_json(shifts: list, params: NbtiSet, mission, corner: str) -> dict:
    cells = {}
    for item in shifts:
        cells.setdefault(item.cell, {})[item.device] = {
            "gate": item.gate, "alpha": item.alpha, "profile": item.profile,
            "shift_v": item.shift_v[corner], "instances": item.instances,
            "fingers": item.fingers}
    return {"corner": corner, "nbti": params.name, "mission": mission.path,
            "stress_vdd": mission.stress_vdd[corner], "stress_temp_c": mission.stress_temp_c,
            "extrapolated": mission.extrapolated, "cells": cells}


def read_shift_json(path: Path) -> dict:
    if not path.is_file():
        raise NbtiError(f"shift table {path} not found; run egad shift")
    try:
        table = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise NbtiError(f"{path}: {error}; run egad shift again") from None
    cells = table.get("cells") if isinstance(table, dict) else None
    if not isinstance(cells, dict):
        raise NbtiError(f"{path}: no cells; run egad shift again")
    for cell, devices in cells.items():
        for device, entry in (devices or {}).items():
            if not isinstance(entry, dict) or not {"shift_v", "instances"} <= set(entry):
                raise NbtiError(f"{path}: {cell} {device} has no shift or instances; run egad "
                                "shift again")
    return table
