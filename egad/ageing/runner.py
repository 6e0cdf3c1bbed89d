from __future__ import annotations

import json
from pathlib import Path

from egad.ageing import agednet, bti, idvg
from egad.ageing.mission import BTI
from egad.ageing.stress import cell_alphas, stress_map
from egad.kit.extract import device_map, extracted_path, read_extracted
from egad.kit.netlist import subckt_text


def aged_path(build: Path, corner: str, cell: str) -> Path:
    return build / "aged" / corner / f"{cell}.sp"


def shift_path(build: Path, corner: str) -> Path:
    return build / "shift" / f"{corner}.json"


def aged_comment(cell: str, corner: str, sets: dict, mission) -> str:
    extrapolated = ", extrapolated" if mission.extrapolated else ""
    return (f"{cell} aged by {mission.names()} for {corner}, written by egad shift on the "
            f"netlist of signoff extract: parameter sets "
            f"{', '.join(f'{m} {params.name}' for m, params in sets.items())}, profiles "
            f"{', '.join(p.name for p in mission.profiles)} of {mission.path}, "
            f"{mission.lifetime_years:g} years at {mission.stress_temp_c:g} C{extrapolated} and "
            f"{mission.stress_vdd[corner]:g} V")


def group_shifts(own: list, dmap) -> list:
    """One shift per finger group of the device map, named after its first schematic device."""
    by_device = {item.device: item for item in own}
    grouped = []
    for names, extracted, key in dmap.groups:
        members = [by_device[name] for name in names if name in by_device]
        if not members:
            continue
        if len(members) != len(names):
            raise bti.BtiError(f"{dmap.cell}: fingers {', '.join(names)} are not all shifted")
        first = members[0]
        if any((member.alpha, member.shifts) != (first.alpha, first.shifts) for member in members):
            raise bti.BtiError(f"{dmap.cell}: fingers {', '.join(names)} share gate and channel "
                               "but differ in alpha")
        grouped.append(bti.DeviceShift(first.cell, dmap.label(names), first.kind, first.gate,
                                       dict(first.alpha), dict(first.profile),
                                       {m: dict(v) for m, v in first.shifts.items()},
                                       list(extracted), list(names)))
    return grouped


def merge_cells(path: Path, fresh: dict) -> dict:
    """A shift table with this run's cells replaced and every other cell kept."""
    if not path.is_file():
        return fresh
    kept = bti.read_shift_json(path)
    cells = dict(kept.get("cells") or {})
    cells.update(fresh["cells"])
    return {**fresh, "cells": cells}


def device_shifts(subckt, mission, sets: dict, corners: list) -> list:
    """Every device's shift by each mechanism of the mission, added per device."""
    parts = []
    for mechanism, params in sets.items():
        smap = stress_map(subckt, BTI[mechanism])
        _, worst = cell_alphas(smap, mission)
        parts += bti.cell_shifts(smap, worst, params, mission, corners)
    return bti.add_shifts(parts)


def run_shift(netlist, cells: list, mission, corners: list, build: Path, report: Path,
              sets: dict) -> list:
    """Shift per finger group, and aged copies of the extracted netlists through the map."""
    names = [corner.name for corner in corners]
    inputs = {cell: stress_map(netlist.cell(cell)).inputs for cell in cells}
    mission.check_cells(inputs, netlist.subckts)
    shifts = []
    for cell in cells:
        subckt = netlist.cell(cell)
        extracted = read_extracted(build / "extracted", cell)
        dmap = device_map(subckt, extracted)
        own = group_shifts(device_shifts(subckt, mission, sets, names), dmap)
        shifts += own
        labels = dict(dmap.schematic_of)
        for corner in names:
            by_instance = {instance: item.shift_v[corner] for item in own for instance in item.instances}
            text = agednet.aged_cell_text(subckt_text(extracted), extracted, by_instance, labels,
                                          aged_comment(cell, corner, sets, mission))
            agednet.write_aged(aged_path(build, corner, cell), text)

    for corner in names:
        path = shift_path(build, corner)
        path.parent.mkdir(parents=True, exist_ok=True)
        table = merge_cells(path, bti.shift_json(shifts, sets, mission, corner))
        path.write_text(json.dumps(table, indent=1) + "\n")
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(bti.shift_report(shifts, sets, mission, names))
    return shifts


def instance_targets(table: dict, cell: str) -> tuple:
    """Target shift and finger group name per extracted instance, from a shift table."""
    targets, labels = {}, {}
    for device, entry in table["cells"][cell].items():
        for instance in entry["instances"]:
            if instance in targets:
                raise idvg.IdVgError(f"{cell}: extracted {instance} stands under two devices of "
                                     "the shift table")
            targets[instance] = entry["shift_v"]
            labels[instance] = device
    return targets, labels


def run_idvg(cells: list, corners: list, build: Path, report: Path) -> list:
    results = []
    for corner in corners:
        table = bti.read_shift_json(shift_path(build, corner.name))
        for cell in cells:
            if cell not in table["cells"]:
                raise idvg.IdVgError(f"{shift_path(build, corner.name)}: no shifts for {cell}; "
                                     "run egad shift")
            targets, labels = instance_targets(table, cell)
            path = aged_path(build, corner.name, cell)
            if not path.is_file():
                raise idvg.IdVgError(f"aged netlist {path} not found; run egad shift")
            results += idvg.check_cell(cell, path, extracted_path(build / "extracted", cell),
                                       targets, corner, build / "runs" / "idvg", labels)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(idvg.idvg_report(results, [corner.name for corner in corners]))
    return results
