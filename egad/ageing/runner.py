from __future__ import annotations

import hashlib
import json
from dataclasses import dataclass
from pathlib import Path

from egad import flow
from egad.ageing import agednet, bti, hci, idvg
from egad.ageing.mission import BTI
from egad.ageing.states import scan_enables, sequential_tables
from egad.ageing.stress import cell_alphas, cell_map
from egad.kit.extract import device_map, extracted_path, read_extracted
from egad.kit.netlist import subckt_text


def aged_path(build: Path, corner: str, cell: str) -> Path:
    return build / "aged" / corner / f"{cell}.sp"


def shift_path(build: Path, corner: str) -> Path:
    return build / "shift" / f"{corner}.json"


def aged_comment(cell: str, corner: str, sets: dict, mission, hci_params=None) -> str:
    extrapolated = ", extrapolated" if mission.extrapolated else ""
    applied = {**sets, **({"hci": hci_params} if hci_params is not None else {})}
    return (f"{cell} aged by {mission.names()} for {corner}, written by egad shift on the "
            f"netlist of signoff extract: parameter sets "
            f"{', '.join(f'{m} {params.name} ({params.path})' for m, params in applied.items())}, "
            f"profiles {', '.join(p.name for p in mission.profiles)} of {mission.path}, "
            f"{mission.lifetime_years:g} years at {mission.stress_temp_c:g} C{extrapolated} and "
            f"{mission.stress_vdd[corner]:g} V")


def unknown_lines(own: list, corner: str) -> list:
    """A header line naming the groups whose HCI part is unknown at the corner, if any."""
    groups = [item.device for item in own if corner in item.hci_unknown]
    if not groups:
        return []
    return [f"HCI part unknown at {corner} for {', '.join(groups)}: {bti.NO_ISUB}, whose "
            "substrate current is 0 on every sample, so their offset sources hold the other "
            "mechanisms alone"]


# INPUT RECORDS

RECORD = "* input "


def hci_entry_key(build: Path, corner: str, cell: str) -> str:
    return f"{flow.stored(hci_path(build, corner))}:{cell}"


def hci_entry_digest(table: dict, cell: str) -> str:
    """Digest of one cell's HCI entry with the inputs it was made from."""
    part = {"inputs": (table.get("inputs") or {}).get(cell), "devices": table["cells"][cell]}
    return hashlib.sha256(json.dumps(part, sort_keys=True).encode()).hexdigest()


def aged_inputs(build: Path, corner: str, cell: str, mission_file: Path, sets: dict,
                hci_params=None) -> dict:
    """What the aged netlist of a cell is made from, as digests of the current files."""
    from egad.timing.candidates import digests

    files = [mission_file, *(params.file for params in sets.values())]
    if hci_params is not None:
        files.append(hci_params.file)
    found = digests([*files, extracted_path(build / "extracted", cell)])
    if hci_params is not None:
        path = hci_path(build, corner)
        table = read_hci_json(path)
        if cell not in table["cells"]:
            raise hci.HciError(f"{flow.shown(path)}: no HCI ages for {cell}; run "
                               f"{flow.command('hci', '--cells', cell)}")
        found[hci_entry_key(build, corner, cell)] = hci_entry_digest(table, cell)
    return found


def record_lines(inputs: dict) -> str:
    return "\n".join(f"{RECORD[2:]}{name} sha256 {digest}" for name, digest in inputs.items())


def recorded_inputs(path: Path) -> dict:
    """The inputs an aged netlist records in its header."""
    found = {}
    for line in Path(path).read_text().splitlines():
        if not line.startswith("*"):
            break
        if line.startswith(RECORD):
            words = line[len(RECORD):].split()
            if len(words) != 3 or words[1] != "sha256":
                raise agednet.AgedNetlistError(f"{flow.shown(path)}: garbled input record "
                                               f"'{line}'")
            found[words[0]] = words[2]
    return found


def differences(recorded: dict, current: dict) -> list:
    return sorted(name for name in {*recorded, *current}
                  if recorded.get(name) != current.get(name))


def aged_fault(path: Path, current: dict) -> str | None:
    """Why an aged netlist does not fit the current inputs, or None where it does."""
    if not Path(path).is_file():
        return "not found"
    recorded = recorded_inputs(path)
    if not recorded:
        return "records no inputs"
    moved = differences(recorded, current)
    if moved:
        return f"was made from other inputs than the current ones ({', '.join(moved)})"
    return None


def check_aged(paths: dict, current_of: dict):
    """Refuse aged netlists made from other inputs than the current ones, all in one message.

    paths and current_of are keyed by cell: the aged netlist and the digests of its inputs now.
    """
    faults = {cell: aged_fault(path, current_of[cell]) for cell, path in paths.items()}
    stale = [cell for cell, fault in faults.items() if fault]
    if not stale:
        return
    first = stale[0]
    others = (f"; the aged netlists of {', '.join(stale[1:])} do not fit the current inputs "
              "either" if len(stale) > 1 else "")
    raise agednet.AgedNetlistError(f"aged netlist {flow.shown(paths[first])} {faults[first]}"
                                   f"{others}; run {flow.command('shift', '--cells', *stale)}")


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
        if any(set(member.hci_unknown) != set(first.hci_unknown) for member in members):
            raise bti.BtiError(f"{dmap.cell}: fingers {', '.join(names)} share gate and channel "
                               "but differ in substrate current")
        grouped.append(bti.DeviceShift(first.cell, dmap.label(names), first.kind, first.gate,
                                       dict(first.alpha), dict(first.profile),
                                       {m: dict(v) for m, v in first.shifts.items()},
                                       list(extracted), list(names), list(first.hci_unknown),
                                       dict(first.hci_profile)))
    return grouped


def merge_cells(path: Path, fresh: dict) -> dict:
    """A shift table with this run's cells replaced and every other cell kept."""
    if not path.is_file():
        return fresh
    kept = bti.read_shift_json(path)
    cells = dict(kept.get("cells") or {})
    cells.update(fresh["cells"])
    return {**fresh, "cells": cells}


def device_shifts(subckt, mission, sets: dict, corners: list, build: Path,
                  hci_expected: dict | None = None, table=None) -> list:
    """Every device's shift by each mechanism of the mission, added per device.

    hci_expected gives the inputs the cell's HCI entry must have been made from; table holds
    the states of a flip-flop or latch.
    """
    parts = []
    for mechanism, params in sets.items():
        smap = cell_map(subckt, BTI[mechanism], table)
        _, worst = cell_alphas(smap, mission)
        parts += bti.cell_shifts(smap, worst, params, mission, corners)
    if "hci" in mission.mechanisms:
        if hci_expected is None:
            raise hci.HciError(f"{subckt.name}: the mission lists HCI, but no HCI set is given")
        gates = {device.name: device.gate for device in subckt.devices}
        for name, (by_corner, unknown, profiles) in hci_shifts(build, subckt.name, corners,
                                                                hci_expected).items():
            parts.append(bti.DeviceShift(subckt.name, name, "nmos", gates[name],
                                         shifts={"hci": by_corner}, hci_unknown=unknown,
                                         hci_profile=profiles))
    return bti.add_shifts(parts)


def run_shift(netlist, cells: list, mission, corners: list, build: Path, report: Path,
              sets: dict, mission_file: Path, hci_params=None, listed: list | None = None,
              kit_cells: dict | None = None) -> list:
    """Shift per finger group, and aged copies of the extracted netlists through the map.

    listed is the cell list; the report names its cells that this run leaves out. kit_cells
    holds the entries of read_kit_models, which mark the scan enables.
    """
    from egad.logic.switchlevel import analyse

    names = [corner.name for corner in corners]
    inputs = {cell: list(analyse(netlist.cell(cell)).inputs) for cell in cells}
    tables = sequential_tables(netlist, cells, kit_cells)
    mission.check_cells(inputs, netlist.subckts, tables)
    expected = {cell: None for cell in cells}
    if hci_params is not None:
        expected = {cell: hci_inputs(mission_file, hci_params,
                                     extracted_path(build / "extracted", cell)) for cell in cells}
        check_hci_entries(build, cells, names, expected)
    shifts = []
    for cell in cells:
        subckt = netlist.cell(cell)
        extracted = read_extracted(build / "extracted", cell)
        dmap = device_map(subckt, extracted)
        own = group_shifts(device_shifts(subckt, mission, sets, names, build, expected[cell],
                                         tables.get(cell)), dmap)
        shifts += own
        labels = dict(dmap.schematic_of)
        for corner in names:
            by_instance = {instance: item.shift_v[corner] for item in own for instance in item.instances}
            record = aged_inputs(build, corner, cell, mission_file, sets, hci_params)
            comment = "\n".join([aged_comment(cell, corner, sets, mission, hci_params),
                                 *unknown_lines(own, corner), record_lines(record)])
            text = agednet.aged_cell_text(subckt_text(extracted), extracted, by_instance, labels,
                                          comment)
            agednet.write_aged(aged_path(build, corner, cell), text)

    left_out = [cell for cell in dict.fromkeys(listed or cells) if cell not in cells]
    kept = list(left_out)
    for corner in names:
        path = shift_path(build, corner)
        path.parent.mkdir(parents=True, exist_ok=True)
        table = merge_cells(path, bti.shift_json(shifts, sets, mission, corner))
        path.write_text(json.dumps(table, indent=1) + "\n")
        kept = [cell for cell in kept if cell in table["cells"]]
    note = bti.coverage_note(cells, left_out, kept, flow.shown(build / "shift"),
                             flow.command("shift"))
    report.parent.mkdir(parents=True, exist_ok=True)
    enables = {cell: table.scan for cell, table in tables.items() if table.scan is not None}
    report.write_text(bti.shift_report(shifts, sets, mission, names, note, enables))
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


def run_idvg(cells: list, corners: list, build: Path, report: Path,
             listed: list | None = None) -> list:
    """listed is the cell list; the report names its cells that this run leaves out."""
    results = []
    for corner in corners:
        table = bti.read_shift_json(shift_path(build, corner.name))
        for cell in cells:
            if cell not in table["cells"]:
                raise idvg.IdVgError(f"{flow.shown(shift_path(build, corner.name))}: no shifts "
                                     f"for {cell}; run {flow.command('shift', '--cells', cell)}")
            targets, labels = instance_targets(table, cell)
            path = aged_path(build, corner.name, cell)
            if not path.is_file():
                raise idvg.IdVgError(f"aged netlist {flow.shown(path)} not found; run "
                                     f"{flow.command('shift', '--cells', cell)}")
            results += idvg.check_cell(cell, path, extracted_path(build / "extracted", cell),
                                       targets, corner, build / "runs" / "idvg", labels)
    left_out = [cell for cell in dict.fromkeys(listed or cells) if cell not in cells]
    kept = [cell for cell in left_out
            if all(aged_path(build, corner.name, cell).is_file() for corner in corners)]
    note = idvg.coverage_note(cells, left_out, kept, flow.shown(build / "aged"),
                              flow.command("idvg"))
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(idvg.idvg_report(results, [corner.name for corner in corners],
                                       flow.shown(build / "aged"), note))
    return results


# HOT CARRIERS

HCI_FORMAT = 3                    # writes held until the cell settles, refusals recorded


def hci_path(build: Path, corner: str) -> Path:
    return build / "hci" / f"{corner}.json"


def _hci_task(args):
    from egad.ageing.states import StateError
    from egad.spice.characterise import worker_folder
    from egad.spice.ngspice import SimulationError

    key, bench, edges, m, root = args
    try:
        return key, hci.run_edges(bench, edges, m, worker_folder(Path(root)))
    except (hci.HciError, StateError, SimulationError) as error:
        return key, hci.EdgeFailure(str(error))


def hci_inputs(mission_file: Path, params, netlist: Path) -> dict:
    """The files one cell's HCI entry is made from: mission, HCI set, extracted netlist."""
    from egad.timing.candidates import digests

    return digests([mission_file, params.file, netlist])


def edge_counts(cell: str, edges: list, table, mission) -> dict:
    """How often each edge happens over the lifetime under each profile: {profile: {edge: N}}."""
    clock_hz = mission.clock_mhz * 1e6
    found = {}
    for profile in mission.profiles:
        if table is not None:
            found[profile.name] = {edge: hci.state_edge_count(
                edge, table, profile, mission.clock_duty, clock_hz, mission.lifetime_s)
                for edge in edges}
        else:
            found[profile.name] = {edge: hci.edge_count(edge, profile, cell, clock_hz,
                                                        mission.lifetime_s) for edge in edges}
    return found


def edges_to_run(edges: list, counts_of: dict) -> tuple:
    """The edges that happen under some profile, and those whose count is 0 under every one."""
    running = [edge for edge in edges if any(counts[edge] > 0 for counts in counts_of.values())]
    return running, [edge for edge in edges if edge not in running]


@dataclass
class HciRun:
    tables: dict                  # corner -> cell -> device -> entry
    refused: dict                 # (cell, corner) -> reason
    not_run: dict                 # cell -> edges whose count is 0 under every profile


def cell_entries(cell: str, runs: dict, counts_of: dict, dmap, params, mission, corner: str,
                 nmos: list, sequential: bool = False) -> dict:
    """The HCI entry of every NMOS finger group of a cell at one corner."""
    found = hci.integrals(runs)
    shares = hci.late_shares(runs, counts_of) if sequential else {}
    worst = {device.name: (0.0, mission.profiles[0].name) for device in nmos}
    worst.update(hci.largest_age({name: hci.ages(found, counts, params.h)
                                  for name, counts in counts_of.items()}))
    entries = {}
    for names, instances, key in dmap.groups:
        if key[0] != "nmos":
            continue
        instance = max(instances, key=lambda name: worst[name][0])
        age, source = worst[instance]
        moved = hci.shift(age, params.n)
        if moved >= mission.stress_vdd[corner]:
            raise hci.HciError(
                f"{cell} {dmap.label(names)} at {corner}: HCI shift of {moved * 1e3:.4g} mV is "
                f"not below the stress supply of {mission.stress_vdd[corner]:g} V; check "
                f"lifetime_years, clock_mhz, hci_edge and the activities in {mission.path}")
        counts = counts_of[source]
        figures = hci.device_figures(runs, counts, params.h, instance)
        if runs:
            top = max(found, key=lambda edge: counts[edge] * max(found[edge][i] for i in instances))
            settle = max(((runs[edge][i].settle_s, edge) for edge in runs for i in instances),
                         key=lambda item: item[0])
            after = max(((runs[edge][i].after, edge) for edge in runs for i in instances),
                        key=lambda item: item[0])
        else:
            top, settle, after = None, (0.0, None), (0.0, None)
        entry = {"group": dmap.label(names), "instances": list(instances),
                 "age": age, "profile": source, "shift_v": moved,
                 "edge": top.text() if age > 0 else "none",
                 "coupling_share": figures["coupling_share"],
                 "vds_max_v": figures["vds_max_v"],
                 "no_isub": hci.without_isub(runs, instances) if runs else False,
                 "settle_s": settle[0], "settle_edge": settle[1].text() if settle[1] else "none",
                 "after": after[0], "after_edge": after[1].text() if after[0] > 0 else None,
                 "late_share": (max((shares[i][0] for i in instances if i in shares), default=0.0)
                                if sequential else None)}
        for name in names:
            entries[name] = entry
    return entries


def run_hci(netlist, cells: list, mission, mission_file: Path, corners: list, build: Path,
            report: Path, params, workers=None, listed: list | None = None,
            kit_cells: dict | None = None) -> HciRun:
    """HCI age and shift of every NMOS, from one transient per input edge and side state.

    A cell whose edges fail, or whose age is not held within the clock at a corner, is refused
    at that corner by name, and every other cell and corner is written. listed is the cell list
    in its order; the report holds its cells whose entries are still current besides the run's.
    None stands for the run's cells alone. kit_cells holds the entries of read_kit_models, which
    mark the scan enables.
    """
    from egad.kit.library import read_kit
    from egad.logic.switchlevel import analyse
    from egad.spice.characterise import pooled

    inputs = {cell: list(analyse(netlist.cell(cell)).inputs) for cell in cells}
    states = sequential_tables(netlist, cells, kit_cells)
    mission.check_cells(inputs, netlist.subckts, states)
    thresholds = {corner.name: read_kit(corner.name, cells, cache_dir=build / "kit")["thresholds"]
                  for corner in corners}

    # the stored H must still put the calibration device at its target
    folder = build / "runs" / "hci"
    first = thresholds[corners[0].name]
    calibrated = hci.check_calibration(params, hci.calibration_bench(params, netlist, build, first),
                                       folder)
    cold = hci.check_cold(params, hci.calibration_bench(params, netlist, build, first, -40.0), folder)

    # edges that never happen are not simulated
    tasks, maps, counts_of, not_run, benches, nmos_of = [], {}, {}, {}, {}, {}
    for cell in cells:
        extracted = read_extracted(build / "extracted", cell)
        maps[cell] = device_map(netlist.cell(cell), extracted)
        nmos_of[cell] = [device for device in extracted.devices if device.kind == "nmos"]
        nets = tuple(sorted({net for device in extracted.devices
                             for net in (device.gate, device.drain, device.source)}))
        table = states.get(cell)
        sequence = hci.state_edges(table) if table is not None else {}
        edges = list(sequence) or hci.edges_of(inputs[cell])
        counts_of[cell] = edge_counts(cell, edges, table, mission)
        running, not_run[cell] = edges_to_run(edges, counts_of[cell])
        for corner in corners:
            bench = hci.Bench(cell, extracted_path(build / "extracted", cell).resolve(),
                              extracted.ports, inputs[cell], list(analyse(netlist.cell(cell)).outputs),
                              nmos_of[cell], corner.process, mission.stress_vdd[corner.name],
                              mission.stress_temp_c, mission.edge["slew_ns"],
                              mission.edge["load_ff"], thresholds[corner.name], sequence,
                              corner.name, nets, mission.period_s, mission.clock_duty,
                              table.model.clock if table is not None else None)
            benches[(cell, corner.name)] = bench
            if running:
                tasks.append(((cell, corner.name), bench, running, params.m, str(build / "runs")))
    results = pooled(_hci_task, tasks, workers)

    tables, refused = {}, {}
    for corner in corners:
        table = {}
        for cell in cells:
            key = (cell, corner.name)
            runs = results.get(key, {})
            if isinstance(runs, hci.EdgeFailure):
                refused[key] = runs.text
                continue
            fault = hci.clock_rule(benches[key], runs, counts_of[cell], maps[cell].schematic_of)
            if fault and cell in states:
                refused[key] = (f"{cell} at {corner.name}: {mission.path}: clock_mhz "
                                f"{mission.clock_mhz:g} with clock_duty {mission.clock_duty:g}: "
                                f"{fault}")
                continue
            if fault:
                refused[key] = f"{mission.path}: clock_mhz {mission.clock_mhz:g}: {fault}"
                continue
            try:
                table[cell] = cell_entries(cell, runs, counts_of[cell], maps[cell], params,
                                           mission, corner.name, nmos_of[cell], cell in states)
            except hci.HciError as error:
                refused[key] = str(error)
        tables[corner.name] = table

    # each cell keeps the inputs of its own run, so a merged table never passes for another's
    made_from = {cell: hci_inputs(mission_file, params, extracted_path(build / "extracted", cell))
                 for cell in cells}
    for corner in corners:
        path = hci_path(build, corner.name)
        path.parent.mkdir(parents=True, exist_ok=True)
        written = tables[corner.name]
        turned = {cell: {"reason": text, "inputs": made_from[cell]}
                  for (cell, name), text in refused.items() if name == corner.name}
        fresh = {"format": HCI_FORMAT, "corner": corner.name, "cells": written,
                 "inputs": {cell: made_from[cell] for cell in written}, "refused": turned}
        if path.is_file() and stored_format(path) == HCI_FORMAT:
            kept = read_hci_json(path)
            fresh["cells"] = {**{cell: entry for cell, entry in kept["cells"].items()
                                 if cell not in cells}, **written}
            fresh["inputs"] = {**{cell: entry for cell, entry in kept["inputs"].items()
                                  if cell not in cells}, **fresh["inputs"]}
            fresh["refused"] = {**{cell: entry for cell, entry in kept.get("refused", {}).items()
                                   if cell not in cells}, **turned}
        path.write_text(json.dumps(fresh, indent=1) + "\n")
    shown_tables, note = report_tables(build, [corner.name for corner in corners], cells, tables,
                                       cells if listed is None else listed, mission_file, params)
    shown_cells = list(dict.fromkeys(cell for table in shown_tables.values() for cell in table))
    enables = scan_enables(netlist, shown_cells, kit_cells)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(hci.hci_report(shown_tables, corners, mission, params, calibrated, cold,
                                     note, refused, {cell: not_run[cell] for cell in cells},
                                     {cell: len(counts_of[cell][mission.profiles[0].name])
                                      for cell in cells}, enables))
    return HciRun(tables, refused, not_run)


def stored_format(path: Path):
    """The format an HCI table was written in, None where it does not say or does not parse."""
    try:
        table = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError, UnicodeDecodeError):
        return None
    return table.get("format") if isinstance(table, dict) else None


def read_hci_json(path: Path) -> dict:
    if not path.is_file():
        raise hci.HciError(f"HCI table {flow.shown(path)} not found; run {flow.command('hci')}")
    try:
        table = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise hci.HciError(f"{flow.shown(path)}: {error}; run {flow.command('hci')} "
                           "again") from None
    if (not isinstance(table, dict) or not isinstance(table.get("cells"), dict)
            or not isinstance(table.get("inputs"), dict)):
        raise hci.HciError(f"{flow.shown(path)}: no cells or no inputs per cell; run "
                           f"{flow.command('hci')} again")
    if table.get("format") != HCI_FORMAT:
        raise hci.HciError(f"{flow.shown(path)}: written in format {table.get('format')}, not "
                           f"{HCI_FORMAT} (writes held until the cell settles, edges of count 0 "
                           f"left out, refusals per cell and corner); run {flow.command('hci')} "
                           "again")
    return table


REFUSED = "were refused by egad hci with the current inputs"


def hci_fault(table: dict, cell: str, expected: dict) -> tuple | None:
    """Why the cell's HCI entry does not serve this run, or None where it does."""
    refusal = (table.get("refused") or {}).get(cell)
    if isinstance(refusal, dict) and not differences(refusal.get("inputs") or {}, expected):
        return (REFUSED, f" ({refusal.get('reason')})")
    if cell not in table["cells"]:
        return ("have no HCI ages", "")
    recorded = table["inputs"].get(cell)
    if not isinstance(recorded, dict):
        return ("record no inputs", "")
    moved = differences(recorded, expected)
    if moved:
        return ("were made from other inputs than this run's", f" ({', '.join(moved)})")
    return None


def hci_faults(build: Path, cells: list, corners: list, expected_of: dict) -> tuple:
    """The cells whose HCI entry at some corner does not serve, the faults, one text each, and
    the cells that egad hci refused with the current inputs."""
    groups = {}
    for corner in corners:
        path = hci_path(build, corner)
        table = read_hci_json(path)
        for cell in cells:
            fault = hci_fault(table, cell, expected_of[cell])
            if fault:
                entry = groups.setdefault(fault, ([], []))
                for items, item in ((entry[0], cell), (entry[1], flow.shown(path))):
                    if item not in items:
                        items.append(item)
    stale = list(dict.fromkeys(cell for named, _ in groups.values() for cell in named))
    refused = list(dict.fromkeys(cell for (what, _), (named, _) in groups.items()
                                 for cell in named if what == REFUSED))
    texts = [f"{', '.join(named)} in {' and '.join(files)} {what}{detail}"
             for (what, detail), (named, files) in groups.items()]
    return stale, texts, refused


def check_hci_entries(build: Path, cells: list, corners: list, expected_of: dict):
    """Every cell's HCI entry at every corner; the stale ones named in one message. A cell that
    egad hci refused with the current inputs gets no hint to run it again."""
    stale, texts, refused = hci_faults(build, cells, corners, expected_of)
    if not stale:
        return
    again = [cell for cell in stale if cell not in refused]
    remedy = f"; run {flow.command('hci', '--cells', *again)}" if again else ""
    if refused:
        remedy += (f"; {', '.join(refused)} cannot be aged with the current mission profile and "
                   "HCI set, which must change first, or the cell list must leave them out")
    raise hci.HciError(f"HCI entries of {'; of '.join(texts)}{remedy}")


def hci_refusals(build: Path, cells: list, corner: str, expected_of: dict) -> list:
    """Texts of the cells that egad hci refused at the corner with the current inputs."""
    path = hci_path(build, corner)
    if not path.is_file():
        return []
    table = read_hci_json(path)
    found = []
    for cell in cells:
        refusal = (table.get("refused") or {}).get(cell)
        if isinstance(refusal, dict) and not differences(refusal.get("inputs") or {},
                                                         expected_of[cell]):
            found.append(f"{cell} ({refusal.get('reason')})")
    return found


def report_tables(build: Path, corners: list, cells: list, tables: dict, listed: list,
                  mission_file: Path, params) -> tuple:
    """The tables the HCI report shows, and a note on where they come from.

    They hold this run's cells and every other cell of the list whose entries at every corner
    were made from the inputs this run would use; the note names the cells taken from earlier
    runs and the listed cells left out, with the reason.
    """
    others = [cell for cell in dict.fromkeys(listed) if cell not in cells]
    unextracted = [cell for cell in others
                   if not extracted_path(build / "extracted", cell).is_file()]
    checked = [cell for cell in others if cell not in unextracted]
    expected = {cell: hci_inputs(mission_file, params, extracted_path(build / "extracted", cell))
                for cell in checked}
    stale, faults, _ = hci_faults(build, checked, corners, expected)
    kept = [cell for cell in checked if cell not in stale]

    shown_cells = [cell for cell in dict.fromkeys([*listed, *cells])
                   if cell in cells or cell in kept]
    merged = {}
    for corner in corners:
        stored = read_hci_json(hci_path(build, corner))["cells"] if kept else {}
        merged[corner] = {cell: tables[corner].get(cell, {}) if cell in cells else stored[cell]
                          for cell in shown_cells}
    left_out = [cell for cell in others if cell not in kept]
    note = hci.coverage_note(cells, kept, unextracted, faults, flow.shown(build),
                             flow.command("hci", "--cells", *left_out) if left_out else "")
    return merged, note


def hci_shifts(build: Path, cell: str, corners: list, expected: dict) -> dict:
    """The HCI shift of every NMOS of the cell at every corner, from the HCI tables, with the
    corners at which its model bin gives no substrate current and the profile of each known
    age: {device: ({corner: V}, [corner], {corner: profile})}.

    The cell's entry must have been made from exactly the inputs expected now.
    """
    check_hci_entries(build, [cell], corners, {cell: expected})
    per_device = {}
    for corner in corners:
        path = hci_path(build, corner)
        for name, entry in read_hci_json(path)["cells"][cell].items():
            if not isinstance(entry.get("no_isub"), bool):
                raise hci.HciError(f"{flow.shown(path)}: {cell} {name} does not say whether its "
                                   "model bin gives substrate current (no_isub); run "
                                   f"{flow.command('hci', '--cells', cell)} again")
            if not isinstance(entry.get("profile"), str):
                raise hci.HciError(f"{flow.shown(path)}: {cell} {name} does not name the profile "
                                   f"of its age; run {flow.command('hci', '--cells', cell)} "
                                   "again")
            shifts, unknown, profiles = per_device.setdefault(name, ({}, [], {}))
            shifts[corner] = entry["shift_v"]
            if entry["no_isub"]:
                unknown.append(corner)
            else:
                profiles[corner] = entry["profile"]
    return per_device
