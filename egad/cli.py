from __future__ import annotations

import argparse
import dataclasses
import fcntl
import os
import re
import shutil
import sys
import time
from contextlib import contextmanager
from pathlib import Path

from egad import flow
from egad.ageing.agednet import AgedNetlistError
from egad.ageing.bti import BtiError, load_sets
from egad.ageing.hci import HciError
from egad.ageing.idvg import IdVgError
from egad.ageing.mission import MissionError, load_mission
from egad.ageing.states import StateError
from egad.ageing.stress import StressError
from egad.kit import library as kitlib
from egad.kit.extract import ExtractError
from egad.kit.netlist import NetlistError
from egad.logic.arcs import run_arcs
from egad.logic.function import run_function
from egad.logic.switchlevel import SwitchLevelError
from egad.spice.characterise import PointFailure, worker_count
from egad.spice.ngspice import SimulationError
from egad.spice.rawfile import RawFileError
from egad.timing import candidates
from egad.timing.candidates import CandidateError
from egad.timing.derate_table import DerateError
from egad.timing.paths import STUDIES, PathError
from egad.timing.release import ReleaseError

REPORTS = flow.ROOT / "reports"
DEFAULT_BUILD = flow.ROOT / "build"
BUILD = Path(os.environ.get("EGAD_BUILD") or DEFAULT_BUILD).resolve()

STAGE_ERRORS = (PointFailure, SimulationError, kitlib.KitError, NetlistError, MissionError,
                StressError, StateError, SwitchLevelError, BtiError, AgedNetlistError, IdVgError,
                RawFileError, ExtractError, ReleaseError, DerateError, PathError, CandidateError,
                HciError, flow.ConfigError, flow.GridError, flow.NothingToBuild,
                FileNotFoundError, KeyError)


class UsageError(Exception):
    pass


shown = flow.shown


def committed_reports(config) -> bool:
    """The project's own list in the default build folder, whose reports are committed."""
    return config.committed and BUILD.resolve() == DEFAULT_BUILD.resolve()


def own_list(args, config) -> bool:
    """A run over the whole of the project's own cell list in the default build folder."""
    cells = getattr(args, "cells", None)
    return committed_reports(config) and (cells is None or list(cells) == list(config.cells))


def report_path(name: str, args) -> Path:
    """Committed reports come only from a run of the project's whole list in the default build."""
    return (REPORTS if args.own_list else BUILD / "reports") / name


def hint(config, command: str, cells: list | None = None) -> str:
    """The command that makes a missing input, as the user should type it."""
    words = [command]
    if cells and list(cells) != list(config.cells):
        words += ["--cells", *cells]
    return flow.command(*words)


def combinational(stage: str, missing: str, cells: list | None, config, netlist) -> tuple:
    """The cells a stage after arcs runs on, and the cell list without its flip-flops and latches.

    Those go through function and arcs only so far, so every later stage names them and goes on
    with the rest; its reports, libraries and manifest hold the combinational cells.
    """
    listed, _ = flow.split_cells(config.cells, netlist)
    cells, sequential = flow.split_cells(cells or config.cells, netlist)
    if sequential:
        print(f"{stage}: not yet {missing}: {', '.join(sequential)} (flip-flops and latches)")
    if not cells:
        raise flow.NothingToBuild(f"every cell given holds state, so {stage} has nothing to "
                                  "build yet")
    return cells, dataclasses.replace(config, cells=listed)


# COMMANDS

def kit_models(config) -> dict:
    return kitlib.read_kit_models(reference_corner(config), cache_dir=BUILD / "kit")


def shipped_functions(cells: list, models: dict) -> dict:
    return {cell: {pin: data["function"] for pin, data in models["cells"][cell]["pins"].items()
                   if data.get("function") is not None and data["direction"] != "internal"}
            for cell in cells if cell in models["cells"]}


def reference_corner(config) -> str:
    return config.corners[0].name


def command_function(args, config, netlist) -> int:
    if getattr(args, "kit", False):
        return command_kit_function(args, config, netlist)
    cells = args.cells or config.cells
    models = kit_models(config)
    path = report_path("function.md", args)
    problems = []
    status = run_function([netlist.cell(cell) for cell in cells],
                          shipped_functions(cells, models), path,
                          liberty=str(kitlib.kit_liberty_path(reference_corner(config))),
                          problems=problems, kit_cells=models["cells"])
    print(f"function: {len(cells)} cells, report in {shown(path)}"
          + ("" if status == 0 else ", disagreements or refused cells found"))
    for problem in problems:
        print(f"egad function: {problem}", file=sys.stderr)
    return status


def command_kit_function(args, config, netlist) -> int:
    from egad.logic.kitcheck import AGREE, DISAGREE, REFUSED, check_kit, write_kit_function

    models = kit_models(config)
    results = check_kit(netlist, models)
    path = (REPORTS if committed_reports(config) else BUILD / "reports") / "kit_function.md"
    problems = []
    status = write_kit_function(results, path, netlist.path, models["source"], problems)
    counts = {verdict: sum(result.verdict == verdict for result in results)
              for verdict in (AGREE, DISAGREE, REFUSED)}
    print(f"function --kit: {len(results)} kit cells, {counts[AGREE]} agree, "
          f"{counts[REFUSED]} refused by name, {counts[DISAGREE]} disagree, "
          f"report in {shown(path)}")
    for problem in problems:
        print(f"egad function: {problem}", file=sys.stderr)
    return status


def recognised_models(cells: list, netlist, models: dict) -> dict:
    """Recognised ff and latch models of the cells that hold state."""
    from egad.logic.function import check_clock_gate, rails_of
    from egad.logic.sequential import holds_state, recognise_cell
    from egad.logic.switchlevel import analyse

    found = {}
    for cell in cells:
        entry = models["cells"].get(cell)
        check_clock_gate(cell, entry)
        rails = rails_of(cell, entry["pg_pins"], entry["pins"]) if entry else None
        subckt = netlist.cell(cell)
        if holds_state(subckt, rails):
            found[cell] = recognise_cell(analyse(subckt, rails))
    return found


def command_arcs(args, config, netlist) -> int:
    cells = args.cells or config.cells
    path = report_path("arcs.md", args)
    problems = []
    models = kit_models(config)
    sequential = recognised_models(cells, netlist, models)
    kit_timing = {cell: models["cells"][cell]["timing"] for cell in sequential}
    status = run_arcs([netlist.cell(cell) for cell in cells], path, problems,
                      models=sequential, kit_timing=kit_timing)
    print(f"arcs: {len(cells)} cells, report in {shown(path)}")
    for problem in problems:
        print(f"egad arcs: {problem}", file=sys.stderr)
    return status


def mission_of(config):
    return load_mission([corner.name for corner in config.corners], config.mission)


def command_stress(args, config, netlist) -> int:
    from egad.ageing.stress import mismatch_text, run_stress

    cells = args.cells or config.cells
    mission = mission_of(config)
    path = report_path("stress.md", args)
    models = kit_models(config)["cells"]
    run = run_stress(netlist, cells, mission, config.corners, BUILD, path, flow.write_cell_netlist,
                     {cell: models[cell]["pg_pins"] for cell in cells}, models, config.cells)
    print(f"stress: {len(cells)} cells, {len(run.ops)} device states at {len(config.corners)} "
          f"corners, {len(run.mismatches)} mismatches, report in {shown(path)}")
    for op in run.mismatches:
        print(f"egad stress: {mismatch_text(op, run.maps)}", file=sys.stderr)
    return 1 if run.mismatches else 0


def command_shift(args, config, netlist) -> int:
    from egad.ageing.runner import run_shift

    cells = args.cells or config.cells
    mission = mission_of(config)
    sets = load_sets(mission)
    extracted_paths(cells, config)
    path = report_path("shift.md", args)
    shifts = run_shift(netlist, cells, mission, config.corners, BUILD, path, sets, config.mission,
                       hci_set(mission), config.cells, kit_models(config)["cells"])
    for corner in config.corners:
        for kind in ("pmos", "nmos"):
            moved = [item.shift_v[corner.name] * 1e3 for item in shifts
                     if item.kind == kind and item.aged]
            unknown = sum(corner.name in item.hci_unknown for item in shifts
                          if item.kind == kind and item.aged)
            if moved:
                print(f"shift: {corner.name}, {len(moved)} aged {kind.upper()} groups in "
                      f"{len(cells)} cells, {min(moved):.2f} to {max(moved):.2f} mV"
                      + (f", HCI part unknown for {unknown} (no Isub from the model bin)"
                         if unknown else ""))
    print(f"shift: {mission.names()}, netlists in {shown(BUILD / 'aged')}")
    return 0


def hci_set(mission):
    from egad.ageing.hci import load_set

    return load_set(mission.sets["hci"]) if "hci" in mission.mechanisms else None


def set_files(mission) -> list:
    """The parameter set files of every mechanism of the mission profile."""
    params = hci_set(mission)
    return [item.file for item in load_sets(mission).values()] + ([params.file] if params else [])


def command_hci(args, config, netlist) -> int:
    from egad.ageing.hci import calibration_bench, check_calibration_cell, solve_h
    from egad.ageing.runner import run_hci
    from egad.kit.library import read_kit

    mission = mission_of(config)
    params = hci_set(mission)
    if params is None:
        raise UsageError(f"{shown(config.mission)} lists no hci among its mechanisms")
    check_calibration_cell(params, netlist)
    if not args.solve_h:
        cells = args.cells or config.cells
        extracted_paths(cells, config)
    ensure_extracted([params.calibration.cell], config, netlist, "hci")
    if args.solve_h:
        thresholds = read_kit(config.corners[0].name, [params.calibration.cell],
                              cache_dir=BUILD / "kit")["thresholds"]
        value = solve_h(params, calibration_bench(params, netlist, BUILD, thresholds),
                        BUILD / "runs" / "hci")
        print(f"hci: h = {value:.6e} A s/um puts {params.calibration.cell} "
              f"{params.calibration.device} at {params.calibration.shift_mv:g} mV; write it into "
              f"{params.path}")
        return 0
    path = report_path("hci.md", args)
    run = run_hci(netlist, cells, mission, config.mission, config.corners, BUILD, path, params,
                  args.jobs, listed=config.cells, kit_cells=kit_models(config)["cells"])
    for corner, table in run.tables.items():
        entries = [entry for entries in table.values() for entry in entries.values()]
        moved = [entry["shift_v"] * 1e3 for entry in entries if not entry["no_isub"]]
        span = (f"{min(moved):.4g} to {max(moved):.4g} mV" if moved else "no shift known")
        blank = len(entries) - len(moved)
        if not table:
            print(f"hci: {corner}, every cell refused")
            continue
        print(f"hci: {corner}, {len(entries)} NMOS in {len(table)} cells, {span}"
              + (f", {blank} without substrate current from their model bin" if blank else ""))
    skipped = sum(len(edges) for edges in run.not_run.values())
    if skipped:
        print(f"hci: {skipped} edges with a count of 0 under every profile not run, named in "
              "the report")
    print(f"hci: report in {shown(path)}")
    for text in run.refused.values():
        print(f"egad hci: {text}", file=sys.stderr)
    return 1 if run.refused else 0


def command_idvg(args, config, netlist) -> int:
    from egad.ageing.runner import run_idvg

    cells = args.cells or config.cells
    for corner in config.corners:
        aged_paths(cells, corner.name, config)
    path = report_path("idvg.md", args)
    results = run_idvg(cells, config.corners, BUILD, path, config.cells)
    misses = [r for r in results if not r.passes]
    worst = max((abs(r.error) for r in results), default=0.0)
    print(f"idvg: {len(results)} aged devices at {len(config.corners)} corners, worst error "
          f"{worst * 1e3:.3f} mV, {len(misses)} misses, report in {shown(path)}")
    for r in misses:
        print(f"egad idvg: {r.cell} {r.device} at {r.corner}: measured {r.measured * 1e3:.3f} mV "
              f"against {r.target * 1e3:.3f} mV", file=sys.stderr)
    return 1 if misses or not results else 0


def selected_corners(args, config) -> list:
    return [corner for corner in config.corners
            if not getattr(args, "corner", None) or corner.name == args.corner]


def extracted_path_of(cell: str) -> Path:
    from egad.kit.extract import extracted_path

    return extracted_path(BUILD / "extracted", cell)


def extracted_paths(cells: list, config) -> dict:
    paths = {cell: extracted_path_of(cell) for cell in cells}
    missing = [cell for cell, path in paths.items() if not path.is_file()]
    if missing:
        raise ExtractError(f"no extracted netlist for {', '.join(missing)}; run "
                           f"{hint(config, 'extract', missing)}")
    return paths


def write_extract_report(cells: list, config, netlist, path: Path) -> Path:
    """The extract report of the run, keeping every cell of the list or of the report before it
    whose netlist is still in the build, as the HCI calibration cell of a list without it."""
    from egad.kit.extract import device_map, map_report, mapped_cells, read_extracted

    folder = BUILD / "extracted"
    earlier = mapped_cells(path.read_text()) if path.is_file() else []
    kept = [cell for cell in dict.fromkeys([*config.cells, *earlier])
            if cell in netlist.subckts and extracted_path_of(cell).is_file()]
    shown_cells = list(dict.fromkeys([*kept, *cells]))
    maps = [device_map(netlist.cell(cell), read_extracted(folder, cell)) for cell in shown_cells]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join([
        "# Extracted netlists and the device map", "",
        f"Generated by `egad extract` from `signoff extract` (C only) of the kit's layout, "
        f"written to `{shown(folder)}`.", "",
        "Each extracted transistor is matched to its schematic device by kind, gate net, the "
        "unordered pair of channel nets, W and L, with schematic net names normalised as the "
        "extraction writes them. Fingers that share all four form one group, named after its "
        "first schematic device.", "",
        *map_report(maps), ""]))
    return path


def extract_cells(cells: list, config, netlist, report: Path) -> tuple:
    """signoff extract of the cells, checked through the device map, and the merged report."""
    from egad.kit.extract import device_map, run_extract

    extracted = run_extract(cells, BUILD / "extracted", BUILD / "signoff" / "extract")
    maps = [device_map(netlist.cell(cell), extracted[cell]) for cell in cells]
    return extracted, maps, write_extract_report(cells, config, netlist, report)


def ensure_extracted(cells: list, config, netlist, stage: str):
    """Extract the cells that a stage needs and the build does not hold yet."""
    missing = [cell for cell in cells if not extracted_path_of(cell).is_file()]
    if missing:
        report = report_path("extract.md", argparse.Namespace(
            own_list=committed_reports(config) and list(missing) == list(config.cells)))
        _, _, path = extract_cells(missing, config, netlist, report)
        print(f"{stage}: extracted {', '.join(missing)} into {shown(BUILD / 'extracted')}, "
              f"report in {shown(path)}")


def command_extract(args, config, netlist) -> int:
    cells = args.cells or config.cells
    extracted, maps, path = extract_cells(cells, config, netlist,
                                          report_path("extract.md", args))
    capacitors = sum(len(subckt.capacitors()) for subckt in extracted.values())
    print(f"extract: {len(cells)} cells, {sum(len(m.groups) for m in maps)} device groups, "
          f"{capacitors} capacitors, report in {shown(path)}")
    return 0


def aged_paths(cells: list, corner: str, config) -> dict:
    """The aged netlists, each made from the current mission, sets and HCI entry."""
    from egad.ageing.runner import aged_inputs, aged_path, check_aged

    paths = {cell: aged_path(BUILD, corner, cell) for cell in cells}
    mission = mission_of(config)
    sets, params = load_sets(mission), hci_set(mission)
    if params is not None:
        from egad.ageing.runner import hci_inputs, hci_refusals

        # egad shift makes every corner's netlist at once, so a refusal at any corner stops it
        expected = {cell: hci_inputs(config.mission, params, extracted_path_of(cell))
                    for cell in cells}
        refused = [f"{text} at {other.name}" for other in config.corners
                   for text in hci_refusals(BUILD, cells, other.name, expected)]
        if refused:
            raise AgedNetlistError(f"no current aged netlist at {corner} for "
                                   f"{'; for '.join(refused)}: egad hci refused it with the "
                                   "current mission profile and HCI set, so egad shift cannot "
                                   "make it until they change or the cell list leaves it out")
    missing = [cell for cell, path in paths.items() if not path.is_file()]
    if missing:
        raise AgedNetlistError(f"no aged netlist at {corner} for {', '.join(missing)}; run "
                               f"{hint(config, 'shift', missing)}")
    check_aged(paths, {cell: aged_inputs(BUILD, corner, cell, config.mission, sets, params)
                       for cell in cells})
    return paths


def library_comment(corner, variant: str, mission=None, sets=None) -> str:
    text = ("generated by `egad characterise` (make libs) from egad's own ngspice runs on the "
            f"{'aged ' if variant == 'aged' else ''}netlists of signoff extract (C only), "
            f"libs.tech/combined models, {corner.process}, {corner.vdd:g} V, {corner.temp:g} C.")
    if variant == "aged":
        extrapolated = " (extrapolated: outside -40 to 125 C)" if mission.extrapolated else ""
        text += (f" Aged by {mission.names()} for mission profile {mission.path} (profiles "
                 f"{', '.join(p.name for p in mission.profiles)}, {mission.lifetime_years:g} years), "
                 f"parameter sets {', '.join(params.path for params in sets.values())}, stress at "
                 f"{mission.stress_temp_c:g} C{extrapolated} and {mission.stress_vdd[corner.name]:g} V.")
    if corner.held_back:
        text += f" Candidate only: the fresh corner is held back ({corner.held_back})."
    else:
        text += (f" Written as a candidate; `egad release` copies it to {shown(BUILD / 'lib')} once "
                 "signoff accepts it.")
    return text


def command_characterise(args, config, netlist) -> int:
    cells, config = combinational("characterise", "characterised", args.cells, config, netlist)
    mission = mission_of(config)
    sets = load_sets(mission)

    # every input of every table, before the first table runs
    corners = selected_corners(args, config)
    flow.check_grids(config, cells, {corner.name: kitlib.read_kit(corner.name, cells,
                                                                 cache_dir=BUILD / "kit")["cells"]
                                     for corner in corners})
    fresh = extracted_paths(cells, config)
    plans = []
    for corner in corners:
        plans.append(candidates.plan(netlist, config, cells, corner, "fresh", BUILD, fresh, []))
        plans.append(candidates.plan(netlist, config, cells, corner, "aged", BUILD,
                                     aged_paths(cells, corner.name, config),
                                     [config.mission, *set_files(mission)]))
    index = candidates.read_index(BUILD)

    for plan in plans:
        done = candidates.run_plan(plan, BUILD, args.jobs)
        comment = library_comment(plan.corner, plan.variant, mission, sets)
        where = []
        if set(plan.cells) & set(config.cells):
            path = flow.candidate_path(BUILD, plan.variant, plan.corner.name)
            entry = candidates.write_cells_library(netlist, plan, config.cells, BUILD, path, comment)
            if entry is None:
                where.append(f"the cell list's library waits for the other cells' tables "
                             f"({hint(config, 'characterise')})")
            else:
                index[f"{plan.variant}/{plan.corner.name}"] = entry
                where.append(f"candidate {shown(path)}")
        others = [cell for cell in plan.cells if cell not in config.cells]
        if others:
            tag = candidates.others_name(others)
            path = BUILD / "candidates" / plan.variant / plan.corner.name / "cells" / f"{tag}.lib"
            entry = candidates.write_cells_library(netlist, plan, others, BUILD, path, comment)
            index[f"{plan.variant}/{plan.corner.name}/{tag}"] = entry
            where.append(f"library of {', '.join(others)} in {shown(path)}")
        candidates.write_index(BUILD, index)
        print(f"characterise: {plan.corner.name} {plan.variant}, {len(plan.cells)} cells, "
              f"{done['points']} points, {done['seconds']} s, {'; '.join(where)}")
    return 0


def command_refine(args, config, netlist) -> int:
    from egad.timing.refine import refine

    cells, config = combinational("refine", "refined", args.cells, config, netlist)
    ensure_extracted(cells, config, netlist, "refine")
    paths = extracted_paths(cells, config)
    status = 0
    for corner in selected_corners(args, config):
        grids, kept = refine(netlist, config, cells, corner, BUILD, paths, args.jobs)
        missed = []
        for cell, entry in grids.items():
            print(f"refine: {corner.name} {cell}: {len(entry['index_1'])} x {len(entry['index_2'])}, "
                  f"added {entry['added']}, {entry['passes']} passes, worst between point "
                  f"{entry['worst']:.2f} of the bound ({entry['where']})")
            if entry["worst"] > 1.0:
                missed.append(cell)
        target = shown(flow.grid_file(config, corner.name))
        print(f"refine: wrote the grids of {len(grids)} cells to {target}, {len(kept)} other "
              f"entries kept as they were")
        for cell in missed:
            print(f"egad refine: {cell} at {corner.name} misses the bound between grid points "
                  f"with every added point spent; its grid is written to {target} as refined",
                  file=sys.stderr)
            status = 1
    return status


def command_release(args, config, netlist) -> int:
    from egad.timing import release

    _, config = combinational("release", "released", None, config, netlist)
    path = report_path("corners.md", args)
    run = release.run_release(netlist, config, BUILD, path, BUILD / "reports", remake_hint(config))
    for line in run.lines:
        print(f"release: {line}")
    for problem in run.problems:
        print(f"egad release: {problem}", file=sys.stderr)
    return 1 if run.problems else 0


def remake_hint(config):
    """The stages that remake a library from the inputs that changed: characterise and release
    for the library file alone, and from the ageing stages on for a netlist, the mission or a
    parameter set."""
    stages = (["hci"] if "hci" in mission_of(config).mechanisms else []) + [
        "shift", "characterise", "release"]

    def remedy(moved: list) -> str:
        chain = stages[-2:] if moved and all(name.endswith(".lib") for name in moved) else stages
        return (", ".join(hint(config, stage) for stage in chain[:-1])
                + f" and {hint(config, chain[-1])}")
    return remedy


def command_derates(args, config, netlist) -> int:
    from egad.timing.derate_stage import run_derates
    from egad.timing.release import check_manifest, read_manifest

    _, config = combinational("derates", "derated", None, config, netlist)
    manifest = read_manifest(BUILD, remake_hint(config))
    check_manifest(manifest, config, BUILD)
    result = run_derates(manifest, config.corners, BUILD,
                         report_path("derates.md", args), args.jobs)
    for line in result.lines:
        print(f"derates: {line}")
    for problem in result.problems:
        print(f"egad derates: {problem}", file=sys.stderr)
    return 1 if result.problems else 0


def command_paths(args, config, netlist) -> int:
    from egad.timing.paths import Study, run_paths
    from egad.timing.release import check_manifest, read_manifest

    design = getattr(args, "design", None)
    if design is None and not config.committed:
        raise UsageError(f"the path design maps onto the project's own cell list, not onto "
                         f"{shown(config.path)}; give a design of yours with --design FILE --top NAME")
    _, config = combinational("paths", "timed", None, config, netlist)
    manifest = read_manifest(BUILD, remake_hint(config))
    check_manifest(manifest, config, BUILD)
    if design is None:
        studies = [(study, report_path(study.report, args)) for study in STUDIES]
    else:
        studies = [(Study(Path(design), args.top), BUILD / "reports" / f"paths_{args.top}.md")]
    problems = []
    for study, path in studies:
        start = time.time()
        run = run_paths(manifest, config.corners, netlist, BUILD, path, args.jobs, study)
        passed = sum(result.passes for result in run.results)
        print(f"paths: {run.top}, {len(run.results)} paths over {len(run.mapped)} libraries, "
              f"{passed} within the bound, {round(time.time() - start, 1)} s, report in {shown(path)}")
        idle = {(port, direction) for ports in run.left_out.values() for port, direction, _ in ports}
        if idle and not run.committed:
            print(f"paths: {len(idle)} ports on no timed path, named in the report")
        problems += run.problems
    for problem in problems:
        print(f"egad paths: {problem}", file=sys.stderr)
    return 1 if problems else 0


def command_libs(args, config, netlist) -> int:
    every = argparse.Namespace(cells=None, corner=None, jobs=args.jobs, solve_h=False,
                               own_list=args.own_list)
    steps = [command_function, command_kit_function, command_arcs, command_stress,
             command_extract]
    if "hci" in mission_of(config).mechanisms:
        steps.append(command_hci)
    steps += [command_shift, command_idvg, command_characterise, command_release, command_derates]
    if config.committed:
        steps.append(command_paths)
    for step in steps:
        status = step(every, config, netlist)
        if status:
            return status
    if not config.committed:
        print(f"libs: the path study is not run for {shown(config.path)}; it times the project's "
              "own cell list")
    return 0


# OPTIONS

CELLS_HELP = "cells to run, by full name (default: the cells of the cell list)"
CORNER_HELP = "one corner of the cell list (default: every corner)"
JOBS_HELP = "worker processes (default: EGAD_JOBS, else every core)"
CELLS_FILE_HELP = ("cell list with its corners, and optionally its grid folder and mission "
                   "profile (default: config/cells.toml)")

COMMANDS = {
    "function": (command_function, "derive each cell's function, or its ff or latch model, from "
                 "its transistors and compare it with the kit's", ("cells", "kit")),
    "arcs": (command_arcs, "find the timing arcs, their senses and sensitising side states",
             ("cells",)),
    "stress": (command_stress, "map the stressed devices of every static input vector (PMOS "
               "under NBTI, NMOS under PBTI), take alpha per device, and check the map with "
               "ngspice operating points",
               ("cells",)),
    "extract": (command_extract, "extract every cell's layout with signoff extract (C only) and "
                "map its transistors to the schematic devices", ("cells",)),
    "shift": (command_shift, "threshold shift per device by Eq. (2.1) for every mechanism of "
              "the mission profile, and the aged netlists",
              ("cells",)),
    "hci": (command_hci, "hot-carrier age and shift of every NMOS from one transient per input "
            "edge and side state, with the calibration of H checked (--solve-h solves H)",
            ("cells", "jobs", "solve_h")),
    "idvg": (command_idvg, "Id-Vg sweep of every aged device against its target shift",
             ("cells",)),
    "characterise": (command_characterise, "NLDM tables of the extracted fresh and aged "
                     "netlists on the committed grids, written as candidate libraries",
                     ("cells", "corner", "jobs")),
    "release": (command_release, "judge the candidates with signoff, then write the manifest, "
                "the released libraries and the corners report", ()),
    "derates": (command_derates, "derate table per arc and corner from the fresh and aged "
                "libraries, and the derate proof against direct ngspice runs", ("jobs",)),
    "paths": (command_paths, "map the path design, or a design of yours with --design and --top, "
              "with every library, time it with OpenSTA and compare each path with transistor-level "
              "runs", ("jobs", "design")),
    "refine": (command_refine, "renew the grid file of the cell list by simulating midpoints "
               "and centres; other cells' entries are kept", ("cells", "corner", "jobs")),
    "libs": (command_libs, "the main job: every stage for the cells of the cell list", ("jobs",)),
}
AFTER_ARCS = {"stress", "extract", "hci", "shift", "idvg", "characterise", "refine", "release",
              "derates", "paths", "libs"}
NGSPICE = {"stress", "hci", "idvg", "characterise", "derates", "paths", "refine", "libs"}
SIGNOFF = {"extract", "hci", "refine", "release", "libs"}
RELEASING = {"release", "libs"}


def parser() -> argparse.ArgumentParser:
    top = argparse.ArgumentParser(
        prog="egad", description="Fresh and aged NLDM Liberty for sky130_fd_sc_hd cells, "
        "from the cells' transistors and egad's own ngspice runs.")
    top.add_argument("--cells-file", default=None, metavar="FILE", help=CELLS_FILE_HELP)
    sub = top.add_subparsers(dest="command", required=True, metavar="COMMAND")
    for name, (_, text, options) in COMMANDS.items():
        item = sub.add_parser(name, help=text, description=text)
        if "cells" in options:
            item.add_argument("--cells", nargs="*", default=None, metavar="CELL", help=CELLS_HELP)
        if "corner" in options:
            item.add_argument("--corner", default=None, help=CORNER_HELP)
        if "jobs" in options:
            item.add_argument("--jobs", default=None, help=JOBS_HELP)
        if "design" in options:
            item.add_argument("--design", default=None, metavar="FILE",
                              help="Verilog of a design of yours, mapped onto the cell list's "
                              "libraries (default: the path design of the project)")
            item.add_argument("--top", default=None, metavar="NAME",
                              help="top module of --design")
        if "kit" in options:
            item.add_argument("--kit", action="store_true",
                              help="every cell of the kit's Liberty with a function or a state "
                              "group, as a coverage check (report kit_function.md)")
        if "solve_h" in options:
            item.add_argument("--solve-h", action="store_true",
                              help="solve H of the HCI set from its calibration target and print it")
    return top


def check_usage(args, config):
    """The command line itself, refused before the build folder is touched."""
    if getattr(args, "kit", False) and getattr(args, "cells", None) is not None:
        raise UsageError("--kit runs every cell of the kit; leave --cells out")
    if getattr(args, "cells", None) == []:
        raise UsageError("--cells is given an empty list; name one or more cells or leave it out")
    if getattr(args, "cells", None):
        twice = sorted({cell for cell in args.cells if args.cells.count(cell) > 1})
        if twice:
            raise UsageError(f"--cells names {', '.join(twice)} twice")
    if hasattr(args, "jobs"):
        try:
            args.jobs = worker_count(args.jobs)
        except ValueError as error:
            raise UsageError(str(error)) from None
    if getattr(args, "top", None) is not None and getattr(args, "design", None) is None:
        raise UsageError("--top names the top module of --design; give --design FILE too")
    if getattr(args, "design", None) is not None:
        if not args.top:
            raise UsageError(f"--design {args.design} needs --top NAME, its top module")
        # plain identifiers only, because the name reaches Tcl and file names
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", args.top):
            raise UsageError(f"--top {args.top} is not a plain Verilog identifier (letters, "
                             "digits and _, not starting with a digit)")
        args.design = Path(args.design).resolve()
    if getattr(args, "corner", None) is not None:
        names = [corner.name for corner in config.corners]
        if args.corner not in names:
            raise UsageError(f"unknown corner {args.corner}; {shown(config.path)} has "
                             f"{', '.join(names)}")


def check_inputs(args, config):
    """The files and tools the command needs, checked after its reports are marked stale."""
    design = getattr(args, "design", None)
    if design is not None:
        if design.is_dir():
            raise UsageError(f"--design {shown(design)} is a directory, not a Verilog file")
        if not design.is_file():
            raise UsageError(f"--design {shown(design)}: no such file")
    if args.command in NGSPICE and shutil.which("ngspice") is None:
        raise UsageError("ngspice not found on PATH")
    if args.command in SIGNOFF and shutil.which("signoff") is None:
        raise UsageError("signoff not found on PATH")
    if args.command in RELEASING and not BUILD.resolve().is_relative_to(flow.ROOT):
        raise UsageError(f"signoff records only inputs inside the project, so the build folder "
                         f"{BUILD} must lie inside {flow.ROOT} for egad {args.command}; set "
                         "EGAD_BUILD to a folder under it")


def check_cells(args, config, netlist):
    """Every cell named must be a cell of the kit, before any stage work."""
    named = list(config.cells) + list(getattr(args, "cells", None) or [])
    unknown = [cell for cell in dict.fromkeys(named) if cell not in netlist.subckts]
    if unknown:
        raise UsageError(f"{', '.join(unknown)}: no such cell in the kit netlist {netlist.path}")


def check_supplies(args, config):
    """A stage after arcs takes no cell with a second supply, by the rule of function and arcs."""
    from egad.logic.function import rails_of

    models = kit_models(config)["cells"]
    named = list(config.cells) + list(getattr(args, "cells", None) or [])
    for cell in dict.fromkeys(named):
        if cell in models:
            rails_of(cell, models[cell]["pg_pins"], models[cell]["pins"])


def check_clock_gates(args, config):
    """A stage after arcs takes no integrated clock gate, by the rule of function and arcs."""
    from egad.logic.function import check_clock_gate

    models = kit_models(config)["cells"]
    named = list(config.cells) + list(getattr(args, "cells", None) or [])
    for cell in dict.fromkeys(named):
        check_clock_gate(cell, models.get(cell))


# STALE REPORTS

STALE = "> **Stale:**"
REPORTS_OF = {
    "function": ["function.md"], "arcs": ["arcs.md"], "stress": ["stress.md"],
    "extract": ["extract.md"], "hci": ["hci.md"], "shift": ["shift.md"], "idvg": ["idvg.md"],
    "release": ["corners.md"], "derates": ["derates.md"],
    "libs": ["function.md", "kit_function.md", "arcs.md", "stress.md", "extract.md", "hci.md",
             "shift.md", "idvg.md", "corners.md", "derates.md"],
}


def planned_reports(args, config) -> list:
    """Every report the command would rewrite, known from its command line alone."""
    names = list(REPORTS_OF.get(args.command, []))
    if args.command == "function" and args.kit:
        names = ["kit_function.md"]
    if args.command == "hci" and args.solve_h:
        names = []
    if args.command == "libs" and config.committed:
        names += [study.report for study in STUDIES]
    found = [report_path(name, args) for name in names]
    if args.command == "paths":
        found += ([report_path(study.report, args) for study in STUDIES] if args.design is None
                  else [BUILD / "reports" / f"paths_{args.top}.md"])
    return found


def mark_stale(paths: list, reason: str):
    """A mark at the top of each report that exists, in place of an earlier mark."""
    reason = " ".join(reason.split())
    for path in paths:
        if not path.is_file():
            continue
        text = path.read_text()
        if text.startswith(STALE):
            text = text.partition("\n\n")[2]
        path.write_text(f"{STALE} {reason} The figures below are those of an earlier run.\n\n"
                        f"{text}")


def stale_products(args, config) -> list:
    """Mark the reports of the run stale and clear a design's work folder, before any refusal."""
    reports = planned_reports(args, config)
    mark_stale(reports, f"egad {args.command} started on this report and has not ended.")
    if args.command == "paths" and args.design is not None:
        from egad.timing.paths import study_folder

        # the project's design shares build/paths with the designs of users
        folder = study_folder(BUILD, args.design, args.top)
        if folder != BUILD / "paths":
            shutil.rmtree(folder, ignore_errors=True)
    return reports


def mark_unwritten(paths: list, outcome: str):
    """Reports the run did not rewrite keep their mark, now with the run's outcome."""
    mark_stale([path for path in paths if path.is_file() and path.read_text().startswith(STALE)],
               f"{outcome.rstrip('.')}, and this report was not rewritten.")


@contextmanager
def build_lock(build: Path):
    """One egad run at a time per build folder."""
    build.mkdir(parents=True, exist_ok=True)
    path = build / ".lock"
    handle = open(path, "a+")
    try:
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.seek(0)
            holder = handle.read().strip() or "another process"
            raise UsageError(f"{shown(build)} is in use by another egad run ({holder}); "
                             "wait for it or set EGAD_BUILD to another folder") from None
        handle.seek(0)
        handle.truncate()
        handle.write(f"pid {os.getpid()}\n")
        handle.flush()
        yield
    finally:
        handle.close()


def main(argv=None) -> int:
    args = parser().parse_args(argv)
    handler = COMMANDS[args.command][0]
    try:
        config = flow.load_config(Path(args.cells_file) if args.cells_file else flow.CONFIG)
        check_usage(args, config)
    except (UsageError, flow.ConfigError) as error:
        print(f"egad {args.command}: {error}", file=sys.stderr)
        return 2
    flow.INVOCATION = flow.Invocation(config.path, BUILD)
    args.own_list = own_list(args, config)
    planned, outcome = [], "stopped on an unexpected error"
    try:
        with build_lock(BUILD):
            planned = stale_products(args, config)
            check_inputs(args, config)
            netlist = flow.load_netlist()
            check_cells(args, config, netlist)
            if args.command in AFTER_ARCS:
                check_supplies(args, config)
                check_clock_gates(args, config)
            status = handler(args, config, netlist)
            outcome = "ended" if status == 0 else f"ended with exit {status}"
            return status
    except UsageError as error:
        outcome = f"was refused: {error}"
        print(f"egad {args.command}: {error}", file=sys.stderr)
        return 2
    except STAGE_ERRORS as error:
        outcome = f"was refused: {error}"
        print(f"egad {args.command}: {error}", file=sys.stderr)
        return 1
    except KeyboardInterrupt:
        outcome = "was interrupted"
        print(f"\negad {args.command}: interrupted", file=sys.stderr)
        return 130
    finally:
        mark_unwritten(planned, f"egad {args.command} {outcome}")
        flow.INVOCATION = flow.Invocation()


if __name__ == "__main__":
    sys.exit(main())
