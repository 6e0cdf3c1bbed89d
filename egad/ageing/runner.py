from __future__ import annotations

import json
from pathlib import Path

from egad.ageing import agednet, bti, hci, idvg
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


def device_shifts(subckt, mission, sets: dict, corners: list, build: Path) -> list:
    """Every device's shift by each mechanism of the mission, added per device."""
    parts = []
    for mechanism, params in sets.items():
        smap = stress_map(subckt, BTI[mechanism])
        _, worst = cell_alphas(smap, mission)
        parts += bti.cell_shifts(smap, worst, params, mission, corners)
    if "hci" in mission.mechanisms:
        gates = {device.name: device.gate for device in subckt.devices}
        for name, by_corner in hci_shifts(build, subckt.name, corners).items():
            parts.append(bti.DeviceShift(subckt.name, name, "nmos", gates[name],
                                         shifts={"hci": by_corner}))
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
        own = group_shifts(device_shifts(subckt, mission, sets, names, build), dmap)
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


# HOT CARRIERS

def hci_path(build: Path, corner: str) -> Path:
    return build / "hci" / f"{corner}.json"


def _hci_task(args):
    from egad.spice.characterise import worker_folder

    key, bench, edges, m, root = args
    return key, hci.run_edges(bench, edges, m, worker_folder(Path(root)))


def hci_inputs(mission_file: Path, params, netlists: list) -> dict:
    from egad.timing.candidates import digests

    return digests([mission_file, params.file, *netlists])


def run_hci(netlist, cells: list, mission, mission_file: Path, corners: list, build: Path,
            report: Path, params, workers=None) -> dict:
    """HCI age and shift of every NMOS, from one transient per input edge and side state."""
    from egad.kit.library import read_kit
    from egad.logic.switchlevel import analyse
    from egad.spice.characterise import pooled

    inputs = {cell: list(analyse(netlist.cell(cell)).inputs) for cell in cells}
    mission.check_cells(inputs, netlist.subckts)
    thresholds = {corner.name: read_kit(corner.name, cells, cache_dir=build / "kit")["thresholds"]
                  for corner in corners}

    # the stored H must still put the calibration device at its target
    folder = build / "runs" / "hci"
    first = thresholds[corners[0].name]
    calibrated = hci.check_calibration(params, hci.calibration_bench(params, netlist, build, first),
                                       folder)
    cold = hci.check_cold(params, hci.calibration_bench(params, netlist, build, first, -40.0), folder)

    tasks, maps = [], {}
    for cell in cells:
        extracted = read_extracted(build / "extracted", cell)
        maps[cell] = device_map(netlist.cell(cell), extracted)
        graph = analyse(netlist.cell(cell))
        nmos = [device for device in extracted.devices if device.kind == "nmos"]
        for corner in corners:
            bench = hci.Bench(cell, extracted_path(build / "extracted", cell).resolve(),
                              extracted.ports, list(graph.inputs), list(graph.outputs), nmos,
                              corner.process, mission.stress_vdd[corner.name],
                              mission.stress_temp_c, mission.edge["slew_ns"],
                              mission.edge["load_ff"], thresholds[corner.name])
            tasks.append(((cell, corner.name), bench, hci.edges_of(list(graph.inputs)), params.m,
                          str(build / "runs")))
    integrals = pooled(_hci_task, tasks, workers)

    clock_hz = mission.clock_mhz * 1e6
    tables = {}
    for corner in corners:
        table = {}
        for cell in cells:
            found = integrals[(cell, corner.name)]
            per_profile = {profile.name: hci.ages(found, {
                edge: hci.edge_count(edge, profile, cell, clock_hz, mission.lifetime_s)
                for edge in found}, params.h) for profile in mission.profiles}
            worst = hci.largest_age(per_profile)
            profile_of = {profile.name: profile for profile in mission.profiles}
            entries = {}
            for names, instances, key in maps[cell].groups:
                if key[0] != "nmos":
                    continue
                age, source = max(worst[instance] for instance in instances)
                counts = {edge: hci.edge_count(edge, profile_of[source], cell, clock_hz,
                                               mission.lifetime_s) for edge in found}
                top = max(found, key=lambda edge: counts[edge] * max(found[edge][i] for i in instances))
                entry = {"group": maps[cell].label(names), "instances": list(instances),
                         "age": age, "profile": source, "shift_v": hci.shift(age, params.n),
                         "edge": top.text() if age > 0 else "none"}
                for name in names:
                    entries[name] = entry
            table[cell] = entries
        tables[corner.name] = table

    netlists = [extracted_path(build / "extracted", cell) for cell in cells]
    digests = hci_inputs(mission_file, params, netlists)
    for corner in corners:
        path = hci_path(build, corner.name)
        path.parent.mkdir(parents=True, exist_ok=True)
        fresh = {"corner": corner.name, "set": params.name, "mission": mission.path,
                 "inputs": digests, "cells": tables[corner.name]}
        if path.is_file():
            kept = read_hci_json(path)
            fresh["cells"] = {**kept["cells"], **fresh["cells"]}
            fresh["inputs"] = {**kept.get("inputs", {}), **digests}
        path.write_text(json.dumps(fresh, indent=1) + "\n")
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(hci.hci_report(tables, corners, mission, params, calibrated, cold))
    return tables


def read_hci_json(path: Path) -> dict:
    if not path.is_file():
        raise hci.HciError(f"HCI table {path} not found; run egad hci")
    try:
        table = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise hci.HciError(f"{path}: {error}; run egad hci again") from None
    if not isinstance(table, dict) or not isinstance(table.get("cells"), dict):
        raise hci.HciError(f"{path}: no cells; run egad hci again")
    return table


def hci_shifts(build: Path, cell: str, corners: list) -> list:
    """The HCI shift of every NMOS of the cell at every corner, from the HCI tables."""
    from egad.timing.candidates import changed

    per_device = {}
    for corner in corners:
        path = hci_path(build, corner)
        table = read_hci_json(path)
        moved = changed(table.get("inputs") or {})
        if moved:
            raise hci.HciError(f"{path} was made from inputs that have changed since: "
                               f"{', '.join(moved)}; run egad hci")
        if cell not in table["cells"]:
            raise hci.HciError(f"{path}: no HCI ages for {cell}; run egad hci --cells {cell}")
        for name, entry in table["cells"][cell].items():
            per_device.setdefault(name, {})[corner] = entry["shift_v"]
    return per_device
