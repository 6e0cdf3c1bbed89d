from __future__ import annotations

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

from egad import ROOT, flow
from egad.ageing import paramfile
from egad.ageing.mission import BTI

CONFIG = ROOT / "config"
BOLTZMANN_EV = 8.617333262e-5      # eV/K
KELVIN = 273.15
YEAR_S = 365.25 * 86400.0


class BtiError(Exception):
    pass


@dataclass
class Target:
    vgs: float
    temp_c: float
    years: float
    shift_mv: float


@dataclass
class BtiSet:
    name: str
    path: str
    a: float                        # V s^-n
    ea: float                       # eV
    gamma: float                    # 1/V
    n: float
    sources: dict = field(default_factory=dict)
    targets: list = field(default_factory=list)
    file: Path | None = None
    mechanism: str = ""


# EQ. (2.1)

def shift(params: BtiSet, alpha: float, vgs: float, temp_c: float, lifetime_s: float) -> float:
    """Threshold shift in V after alpha * lifetime seconds of DC stress at |Vgs| and temp_c."""
    if not 0.0 <= alpha <= 1.0:
        raise BtiError(f"alpha {alpha} outside 0 to 1")
    if lifetime_s <= 0.0:
        raise BtiError(f"lifetime {lifetime_s} s is not above 0")
    kelvin = temp_c + KELVIN
    if kelvin <= 0.0:
        raise BtiError(f"stress temperature {temp_c} C is below absolute zero")
    if alpha == 0.0:
        return 0.0
    stress_s = alpha * lifetime_s
    return (params.a * math.exp(-params.ea / (BOLTZMANN_EV * kelvin))
            * math.exp(params.gamma * abs(vgs)) * stress_s ** params.n)


def calibrate(ea: float, n: float, first: Target, second: Target) -> tuple:
    """A and gamma that put Eq. (2.1) through two DC-stress targets at one temperature."""
    if first.temp_c != second.temp_c or first.years != second.years:
        raise BtiError("calibration targets must share temperature and time")
    if first.vgs == second.vgs:
        raise BtiError("calibration targets must differ in Vgs")
    gamma = math.log(first.shift_mv / second.shift_mv) / (first.vgs - second.vgs)
    kelvin = first.temp_c + KELVIN
    a = (first.shift_mv * 1e-3 / (math.exp(-ea / (BOLTZMANN_EV * kelvin))
                                  * math.exp(gamma * first.vgs) * (first.years * YEAR_S) ** n))
    return a, gamma


# PARAMETER SETS

TARGET_KEYS = ("vgs", "temp_c", "years", "shift_mv")
TARGET_TOLERANCE = 1e-3             # share of the target that the stored set may miss


def _target(path: str, number: int, entry) -> Target:
    where = f"{path}: target {number}"
    entry = paramfile.table(where, entry, TARGET_KEYS, BtiError, "a [[target]] table")
    target = Target(*(paramfile.number(where, key, entry.get(key), BtiError) for key in TARGET_KEYS))
    if target.vgs <= 0 or target.years <= 0 or target.shift_mv <= 0:
        raise BtiError(f"{where}: vgs, years and shift_mv must be above 0")
    if target.temp_c + KELVIN <= 0:
        raise BtiError(f"{where}: temp_c is {target.temp_c!r} C, not above absolute zero "
                       f"({-KELVIN:g} C)")
    return target


def target_miss(params: BtiSet, target: Target) -> float:
    """Share by which the set misses one of its own calibration targets."""
    made = shift(params, 1.0, target.vgs, target.temp_c, target.years * YEAR_S) * 1e3
    return (made - target.shift_mv) / target.shift_mv


def parse_set(text: str, path: str) -> BtiSet:
    data = paramfile.parse_table(text, path, {"a", "ea", "gamma", "n", "target"}, BtiError)
    name = data["name"]
    values, sources = {}, {}
    for key in ("a", "ea", "gamma"):
        values[key], sources[key] = paramfile.value(path, data, key, BtiError)
    values["n"], sources["n"] = paramfile.exponent(path, data, "n", BtiError)
    entries = data.get("target", [])
    if not isinstance(entries, list):
        raise BtiError(f"{path}: target must be [[target]] tables")
    if not entries:
        raise BtiError(f"{path}: no [[target]]; a set must hold the calibration targets that fix "
                       "its a and gamma")
    targets = [_target(path, number, entry) for number, entry in enumerate(entries, 1)]
    params = BtiSet(name, path, values["a"], values["ea"], values["gamma"], values["n"],
                     sources, targets)
    for number, target in enumerate(targets, 1):
        miss = target_miss(params, target)
        if abs(miss) > TARGET_TOLERANCE:
            raise BtiError(f"{path}: a, ea, gamma and n give {target.shift_mv * (1 + miss):.4g} mV "
                            f"for target {number} ({target.shift_mv:g} mV at {target.vgs:g} V, "
                            f"{target.temp_c:g} C, {target.years:g} years), {miss * 100:+.2f} % "
                            f"against the {TARGET_TOLERANCE * 100:g} % allowed")
    return params


def load_set(mechanism: str, name: str, folder: Path = CONFIG) -> BtiSet:
    """The parameter set NAME of a mechanism, from config/MECHANISM/NAME.toml."""
    path, shown = paramfile.read_set(folder, mechanism, name, BtiError)
    params = parse_set(path.read_text(), shown)
    paramfile.check_name(params, name, shown, path, BtiError)
    params.mechanism = mechanism
    return params


def load_sets(mission, folder: Path = CONFIG) -> dict:
    """The parameter set of every bias temperature instability of the mission profile."""
    return {mechanism: load_set(mechanism, name, folder) for mechanism, name in mission.sets.items()
            if mechanism in BTI}


# SHIFT STAGE

@dataclass
class DeviceShift:
    """Shifts of one device, or of one finger group, by every mechanism that ages it."""
    cell: str
    device: str
    kind: str
    gate: str
    alpha: dict = field(default_factory=dict)       # mechanism -> alpha
    profile: dict = field(default_factory=dict)     # mechanism -> profile that gives it
    shifts: dict = field(default_factory=dict)      # mechanism -> {corner: V}
    instances: list = field(default_factory=list)   # extracted transistors, through the map
    fingers: list = field(default_factory=list)     # schematic devices of the finger group
    hci_unknown: list = field(default_factory=list)  # corners whose model bin gives no Isub
    hci_profile: dict = field(default_factory=dict)  # corner -> profile of the HCI age

    @property
    def shift_v(self) -> dict:
        """The sum over the mechanisms per corner: the shifts of one device add."""
        corners = {corner for by_corner in self.shifts.values() for corner in by_corner}
        return {corner: sum(by_corner.get(corner, 0.0) for by_corner in self.shifts.values())
                for corner in corners}

    @property
    def aged(self) -> bool:
        return any(value > 0 for value in self.shift_v.values())


def cell_shifts(smap, worst: dict, params: BtiSet, mission, corners: list) -> list:
    """The shift of every device of the map by the mechanism of the set."""
    shifts = []
    for device in smap.devices:
        alpha, profile = worst[device.name]
        by_corner = {}
        for corner in corners:
            supply = mission.stress_vdd[corner]
            by_corner[corner] = shift(params, alpha, supply, mission.stress_temp_c,
                                      mission.lifetime_s)
            if by_corner[corner] >= supply:
                raise BtiError(f"{smap.cell} {device.name}: {params.mechanism.upper()} shift of "
                               f"{by_corner[corner] * 1e3:.6g} mV at {corner} is not below the "
                               f"{supply:g} V stress supply of that corner (set {params.path})")
        shifts.append(DeviceShift(smap.cell, device.name, smap.kind, device.gate,
                                  {params.mechanism: alpha}, {params.mechanism: profile},
                                  {params.mechanism: by_corner}))
    return shifts


def add_shifts(parts: list) -> list:
    """One entry per device, with the shifts of every mechanism that ages it."""
    by_device = {}
    for part in parts:
        entry = by_device.setdefault((part.cell, part.device), DeviceShift(
            part.cell, part.device, part.kind, part.gate))
        for mechanism in part.shifts:
            if mechanism in entry.shifts:
                raise BtiError(f"{part.cell} {part.device}: {mechanism} given twice")
            if mechanism in part.alpha:
                entry.alpha[mechanism] = part.alpha[mechanism]
                entry.profile[mechanism] = part.profile[mechanism]
            entry.shifts[mechanism] = dict(part.shifts[mechanism])
        entry.hci_unknown += [corner for corner in part.hci_unknown
                              if corner not in entry.hci_unknown]
        entry.hci_profile.update(part.hci_profile)
    return list(by_device.values())


def temperature_note(mission) -> str:
    low, high = -40.0, 125.0
    if mission.extrapolated:
        return (f"The stress temperature {mission.stress_temp_c:g} C lies outside the kit's "
                f"{low:g} to {high:g} C, so the shifts are extrapolated.")
    return f"The stress temperature {mission.stress_temp_c:g} C lies inside the kit's {low:g} to {high:g} C."


ADDED = ("The shifts of one device by several mechanisms are added, and the sum goes into its one "
         "offset source. Adding them is an assumption of ours: the mechanisms may interact, and "
         "no source we cite gives how.")


def coverage_note(cells: list, left_out: list, kept: list, folder: str, remedy: str) -> str:
    """The cells this run shifted, and the listed cells its report leaves out."""
    if not left_out:
        return ""
    missing = ", ".join(cell for cell in left_out if cell not in kept)
    text = f"This run shifted {', '.join(cells)}. The report covers part of the cell list."
    if kept:
        text += (f" The shift tables in `{folder}` keep the shifts of {', '.join(kept)} from "
                 "earlier runs, which this report does not show"
                 + (f", and hold none for {missing}." if missing else "."))
    else:
        text += f" The shift tables in `{folder}` hold no shifts for {missing}."
    return text + f" Run `{remedy}` to shift the whole list in one report."


def profile_cell(item: DeviceShift, corners: list) -> str:
    """The profile behind each mechanism's part, the HCI one per corner where the corners
    differ; a corner whose HCI part is unknown names none."""
    parts = [f"{mechanism.upper()} {name}" for mechanism, name in item.profile.items()]
    hot = {corner: item.hci_profile[corner] for corner in corners if item.hci_profile.get(corner)}
    if len(hot) == len(corners) and len(set(hot.values())) == 1:
        parts.append(f"HCI {hot[corners[0]]}")
    elif hot:
        parts.append("HCI " + ", ".join(f"{name} at {corner}" for corner, name in hot.items()))
    return ", ".join(parts)


def shift_report(shifts: list, sets: dict, mission, corners: list, note: str = "",
                 enables: dict | None = None) -> str:
    """enables holds the ScanEnable of each flip-flop of the run that has one, by cell."""
    from egad.ageing.states import scan_lines

    mechanisms = list(mission.mechanisms)
    several = len(mission.profiles) > 1
    lines = ["# Threshold shift", "",
             f"Generated by `egad shift` from `{mission.path}` and "
             f"{', '.join(f'`{params.path}`' for params in sets.values())}.", "",
             *([note, ""] if note else []),
             "Each device shifts by Eq. (2.1) of Aging Assessment and Reliability Aware Computing "
             "Platforms (section 2.2.1), ΔVth = A exp(-Ea/kT) exp(γ|Vgs|) t^n, with t = α times "
             "the lifetime and |Vgs| the stress supply of the corner, and each mechanism has its "
             "own parameter set: NBTI for PMOS under static stress at Vgs = -VDD, PBTI for NMOS at "
             "Vgs = +VDD. The shift makes |Vth| larger. Devices with α = 0 are not shifted. Where "
             "the mission lists HCI, the hot-carrier shift of each NMOS comes from "
             "`reports/hci.md` (`egad hci`).", "",
             ADDED, "", temperature_note(mission), "",
             "| mechanism | A (V s^-n) | Ea (eV) | γ (1/V) | n | set |", "|---|---|---|---|---|---|"]
    for mechanism, params in sets.items():
        lines.append(f"| {mechanism.upper()} | {params.a:.6g} | {params.ea:g} | {params.gamma:.6g} "
                     f"| {params.n:.6g} | `{params.path}` |")
    lines += ["", "Sources and assumptions of each value are in the parameter set files.", "",
              "| mission | value |", "|---|---|",
              f"| mechanisms | {mission.names()} |",
              f"| lifetime | {mission.lifetime_years:g} years |",
              f"| stress temperature | {mission.stress_temp_c:g} C |",
              f"| profiles | {', '.join(p.name for p in mission.profiles)} |"]
    lines += [f"| stress supply at {corner} | {mission.stress_vdd[corner]:g} V |" for corner in corners]
    lines.append("")
    lines += scan_lines(enables or {}, mission)

    lines += ["Each row is one finger group of the device map: the schematic devices that share "
              "kind, gate, channel, W and L, and the extracted transistors matched to them, which "
              "carry the offset sources in the aged netlist. A group is named after its first "
              "schematic device, here and in the aged netlists and the Id-Vg report. Shifts are "
              "in mV, per mechanism and summed.", ""]
    if several:
        lines += ["With several profiles each mechanism takes its part from its own profile, the "
                  "one that gives the largest α for NBTI and PBTI and the largest HCI age at each "
                  "corner (`egad hci`), and the profile column names each. The HCI profile is "
                  "given per corner where the corners differ, and none is named at a corner "
                  "where the HCI part is unknown.", ""]
    if any(item.hci_unknown for item in shifts):
        lines += [f"A group marked {NO_ISUB} gets a substrate current of exactly 0 from its model "
                  "bin on every sample of every edge at that corner (`egad hci`), so its HCI shift "
                  f"is unknown, not 0. Its sum, marked {HCI_UNKNOWN}, holds the other mechanisms "
                  "alone, and the offset source of its aged netlist carries that sum because there "
                  "is no model figure for the HCI part. The header of the aged netlist names these "
                  "groups too.", ""]
    columns = [f"{mechanism.upper()} {corner}" for corner in corners for mechanism in mechanisms] \
        + [f"sum {corner}" for corner in corners]
    lines += ["| cell | group | kind | fingers | extracted | gate | α | profile | "
              + " | ".join(columns) + " |", "|---|---|---|---|---|---|---|---|" + "---|" * len(columns)]
    for item in shifts:
        alphas = ", ".join(f"{m.upper()} {a:.6g}" for m, a in item.alpha.items())
        profiles = profile_cell(item, corners) if several else mission.profiles[0].name
        values = [mechanism_cell(item, m, corner) for corner in corners for m in mechanisms]
        values += [sum_cell(item, corner) for corner in corners]
        lines.append(f"| {item.cell} | {item.device} | {item.kind.upper()} | {' '.join(item.fingers)} "
                     f"| {' '.join(item.instances)} | {item.gate} | {alphas} | {profiles} "
                     f"| {' | '.join(values)} |")
    lines.append("")
    for corner in corners:
        for mechanism in mechanisms:
            moved = [item.shifts[mechanism][corner] for item in shifts
                     if mechanism in item.shifts and item.shifts[mechanism][corner] > 0]
            if moved:
                lines.append(f"At {corner}, {mechanism.upper()} shifts {len(moved)} groups by "
                             f"{min(moved) * 1e3:.3f} to {max(moved) * 1e3:.3f} mV.")
        unknown = [item for item in shifts if corner in item.hci_unknown]
        if unknown:
            aged = [item for item in shifts if "hci" in item.shifts]
            lines.append(f"At {corner}, the HCI shift is unknown for {len(unknown)} of the "
                         f"{len(aged)} NMOS groups, whose model bin gives no substrate current; "
                         "their sums hold the other mechanisms alone.")
    lines.append("")
    return "\n".join(lines)


NO_ISUB = "no Isub (model bin)"
HCI_UNKNOWN = "+ HCI unknown"


def mechanism_cell(item: DeviceShift, mechanism: str, corner: str) -> str:
    if mechanism not in item.shifts:
        return "-"
    if mechanism == "hci" and corner in item.hci_unknown:
        return NO_ISUB
    return f"{item.shifts[mechanism][corner] * 1e3:.3f}"


def sum_cell(item: DeviceShift, corner: str) -> str:
    """The summed shift, marked where its HCI part is unknown and left out."""
    text = f"{item.shift_v[corner] * 1e3:.3f}"
    return f"{text} {HCI_UNKNOWN}" if corner in item.hci_unknown else text


def shift_json(shifts: list, sets: dict, mission, corner: str) -> dict:
    cells = {}
    for item in shifts:
        profile = dict(item.profile)
        if "hci" in item.shifts:
            profile["hci"] = item.hci_profile.get(corner)
        cells.setdefault(item.cell, {})[item.device] = {
            "kind": item.kind, "gate": item.gate, "alpha": item.alpha, "profile": profile,
            "shifts": {mechanism: by_corner[corner] for mechanism, by_corner in item.shifts.items()},
            "shift_v": item.shift_v[corner], "instances": item.instances,
            "fingers": item.fingers, "hci_unknown": corner in item.hci_unknown}
    return {"corner": corner, "mechanisms": list(mission.mechanisms),
            "sets": {mechanism: params.name for mechanism, params in sets.items()},
            "mission": mission.path, "stress_vdd": mission.stress_vdd[corner],
            "stress_temp_c": mission.stress_temp_c, "extrapolated": mission.extrapolated,
            "cells": cells}


def read_shift_json(path: Path) -> dict:
    if not path.is_file():
        raise BtiError(f"shift table {flow.shown(path)} not found; run {flow.command('shift')}")
    try:
        table = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise BtiError(f"{flow.shown(path)}: {error}; run {flow.command('shift')} again") from None
    cells = table.get("cells") if isinstance(table, dict) else None
    if not isinstance(cells, dict):
        raise BtiError(f"{flow.shown(path)}: no cells; run {flow.command('shift')} again")
    for cell, devices in cells.items():
        for device, entry in (devices or {}).items():
            if not isinstance(entry, dict) or not {"shift_v", "instances", "kind", "shifts"} <= set(entry):
                raise BtiError(f"{path}: {cell} {device} has no kind, shifts or instances; run "
                               "egad shift again")
    return table
