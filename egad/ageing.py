from __future__ import annotations

import json
from pathlib import Path

from egad import agednet, idvg, nbti
from egad.extract import device_map, read_extracted
from egad.netlist import subckt_text
from egad.stress import cell_alphas, stress_map


def aged_path(build: Path, corner: str, cell: str) -> Path:
    return build / "aged" / corner / f"{cell}.sp"


def shift_path(build: Path, corner: str) -> Path:
    return build / "shift" / f"{corner}.json"


def aged_comment(cell: str, corner: str, params, mission) -> str:
    extrapolated = ", extrapolated" if mission.extrapolated else ""
    return (f"NBTI-aged {cell} for {corner}, written by egad shift on the netlist of signoff "
            f"extract: parameter set {params.name}, profiles "
            f"{', '.join(p.name for p in mission.profiles)} of {mission.path}, "
            f"{mission.lifetime_years:g} years at {mission.stress_temp_c:g} C{extrapolated} and "
            f"{mission.stress_vdd[corner]:g} V")


def run_shift(netlist, cells: list, mission, corners: list, build: Path, report: Path) -> list:
    """Shift per schematic PMOS, and aged copies of the extracted netlists through the map."""
    params = nbti.load_nbti(mission.nbti)
    names = [corner.name for corner in corners]
    shifts = []
    for cell in cells:
        subckt = netlist.cell(cell)
        smap = stress_map(subckt)
        mission.check_cells({cell: smap.inputs})
        _, worst = cell_alphas(smap, mission)
        own = nbti.cell_shifts(smap, worst, params, mission, names)
        extracted = read_extracted(build / "extracted", cell)
        dmap = device_map(subckt, extracted)
        for item in own:
            item.instances = dmap.instances(item.device)
        shifts += own
        labels = dict(dmap.schematic_of)
        for corner in names:
            by_instance = {instance: item.shift_v[corner] for item in own for instance in item.instances}
            text = agednet.aged_cell_text(subckt_text(extracted), extracted, by_instance, labels,
                                          aged_comment(cell, corner, params, mission))
            agednet.write_aged(aged_path(build, corner, cell), text)

    for corner in names:
        path = shift_path(build, corner)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(nbti.shift_json(shifts, params, mission, corner), indent=1) + "\n")
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(nbti.shift_report(shifts, params, mission, names))
    return shifts


def instance_targets(table: dict, cell: str) -> tuple:
    """Target shift and schematic name per extracted instance, from a shift table."""
    targets, labels = {}, {}
    for device, entry in table["cells"][cell].items():
        for instance in entry["instances"]:
            targets[instance] = entry["shift_v"]
            labels[instance] = device
    return targets, labels


def run_idvg(cells: list, corners: list, build: Path, report: Path) -> list:
    results = []
    for corner in corners:
        table = nbti.read_shift_json(shift_path(build, corner.name))
        for cell in cells:
            if cell not in table["cells"]:
                raise idvg.IdVgError(f"{shift_path(build, corner.name)}: no shifts for {cell}; "
                                     "run egad shift")
            targets, labels = instance_targets(table, cell)
            path = aged_path(build, corner.name, cell)
            if not path.is_file():
                raise idvg.IdVgError(f"aged netlist {path} not found; run egad shift")
            results += idvg.check_cell(cell, path, targets, corner, build / "runs" / "idvg", labels)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(idvg.idvg_report(results, [corner.name for corner in corners]))
    return results
