from __future__ import annotations

import argparse
import fcntl
import json
import os
import shutil
import sys
import time
from contextlib import contextmanager
from pathlib import Path

from egad import flow, kitlib
from egad.agednet import AgedNetlistError
from egad.arcs import run_arcs
from egad.characterise import PointFailure, worker_count
from egad.extract import ExtractError
from egad.function import run_function
from egad.idvg import IdVgError
from egad.mission import MissionError
from egad.nbti import NbtiError
from egad.netlist import NetlistError
from egad.ngspice import SimulationError
from egad.rawfile import RawFileError
from egad.derate import DerateError
from egad.paths import PathError
from egad.release import ReleaseError
from egad.stress import StressError
from egad.switchlevel import SwitchLevelError

REPORTS = flow.ROOT / "reports"
BUILD = Path(os.environ.get("EGAD_BUILD") or flow.ROOT / "build").resolve()

STAGE_ERRORS = (PointFailure, SimulationError, kitlib.KitError, NetlistError, MissionError,
                StressError, SwitchLevelError, NbtiError, AgedNetlistError, IdVgError,
                RawFileError, ExtractError, ReleaseError, DerateError, PathError,
                FileNotFoundError, KeyError)


class UsageError(Exception):
    pass


def shown(path: Path) -> str:
    path = Path(path)
    return str(path.relative_to(flow.ROOT)) if path.is_relative_to(flow.ROOT) else str(path)


def report_path(name: str, cells: list, config: dict) -> Path:
    """Committed reports come only from a run over the default cells."""
    folder = REPORTS if list(cells) == list(config["cells"]) else BUILD / "reports"
    return folder / name


# COMMANDS

def shipped_functions(cells: list, corner: str) -> dict:
    kit = kitlib.read_kit(corner, cells, cache_dir=BUILD / "kit")
    return {cell: dict(kit["cells"][cell]["shipped_function"]) for cell in cells}


def reference_corner(config: dict) -> str:
    return next(iter(config["corners"]))


def command_function(args, config, netlist) -> int:
    cells = args.cells or config["cells"]
    shipped = shipped_functions(cells, reference_corner(config))
    path = report_path("function.md", cells, config)
    status = run_function([netlist.cell(cell) for cell in cells], shipped, path,
                          liberty=str(kitlib.kit_liberty_path(reference_corner(config))))
    print(f"function: {len(cells)} cells, report in {shown(path)}"
          + ("" if status == 0 else ", disagreements or refused cells found"))
    return status


def command_arcs(args, config, netlist) -> int:
    cells = args.cells or config["cells"]
    path = report_path("arcs.md", cells, config)
    status = run_arcs([netlist.cell(cell) for cell in cells], path)
    print(f"arcs: {len(cells)} cells, report in {shown(path)}")
    return status


def command_stress(args, config, netlist) -> int:
    from egad.mission import load_mission
    from egad.stress import run_stress

    cells = args.cells or config["cells"]
    every = flow.corners(config)
    mission = load_mission([corner.name for corner in every])
    path = report_path("stress.md", cells, config)
    run = run_stress(netlist, cells, mission, every, BUILD, path, flow.write_cell_netlist)
    print(f"stress: {len(cells)} cells, {len(run.ops)} device states at {len(every)} corners, "
          f"{len(run.mismatches)} mismatches, report in {shown(path)}")
    for op in run.mismatches:
        print(f"egad stress: {op.cell} {op.device} at {op.corner}, vector {op.index}: "
              f"{op.state.status} but Vgs = {op.vgs:.4f} V", file=sys.stderr)
    return 1 if run.mismatches else 0


def command_shift(args, config, netlist) -> int:
    from egad.ageing import run_shift
    from egad.mission import load_mission

    cells = args.cells or config["cells"]
    every = flow.corners(config)
    mission = load_mission([corner.name for corner in every])
    path = report_path("shift.md", cells, config)
    shifts = run_shift(netlist, cells, mission, every, BUILD, path)
    for corner in every:
        moved = [item.shift_v[corner.name] * 1e3 for item in shifts if item.alpha > 0]
        print(f"shift: {corner.name}, {len(moved)} aged PMOS in {len(cells)} cells, "
              f"{min(moved, default=0):.2f} to {max(moved, default=0):.2f} mV, "
              f"netlists in {shown(BUILD / 'aged' / corner.name)}")
    return 0


def command_idvg(args, config, netlist) -> int:
    from egad.ageing import run_idvg

    cells = args.cells or config["cells"]
    every = flow.corners(config)
    path = report_path("idvg.md", cells, config)
    results = run_idvg(cells, every, BUILD, path)
    misses = [r for r in results if not r.passes]
    worst = max((abs(r.error) for r in results), default=0.0)
    print(f"idvg: {len(results)} aged devices at {len(every)} corners, worst error "
          f"{worst * 1e3:.3f} mV, {len(misses)} misses, report in {shown(path)}")
    for r in misses:
        print(f"egad idvg: {r.cell} {r.device} at {r.corner}: measured {r.measured * 1e3:.3f} mV "
              f"against {r.target * 1e3:.3f} mV", file=sys.stderr)
    return 1 if misses or not results else 0


def selected_corners(args, config) -> list:
    return [corner for corner in flow.corners(config)
            if not getattr(args, "corner", None) or corner.name == args.corner]


def extracted_paths(cells: list) -> dict:
    from egad.extract import ExtractError, extracted_path

    paths = {cell: extracted_path(BUILD / "extracted", cell) for cell in cells}
    missing = [cell for cell, path in paths.items() if not path.is_file()]
    if missing:
        raise ExtractError(f"no extracted netlist for {', '.join(missing)}; run egad extract")
    return paths


def command_extract(args, config, netlist) -> int:
    from egad.extract import device_map, map_report, run_extract

    cells = args.cells or config["cells"]
    extracted = run_extract(cells, BUILD / "extracted", BUILD / "signoff" / "extract")
    maps = [device_map(netlist.cell(cell), extracted[cell]) for cell in cells]
    path = report_path("extract.md", cells, config)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join([
        "# Extracted netlists and the device map", "",
        f"Generated by `egad extract` from `signoff extract` (C only) of the kit's layout, "
        f"written to `{shown(BUILD / 'extracted')}`.", "",
        "Each extracted transistor is matched to its schematic device by kind, gate net, the "
        "unordered pair of channel nets, W and L, with schematic net names normalised as the "
        "extraction writes them. Fingers that share all four form one group.", "",
        *map_report(maps), ""]))
    capacitors = sum(len(subckt.capacitors()) for subckt in extracted.values())
    print(f"extract: {len(cells)} cells, {sum(len(m.groups) for m in maps)} device groups, "
          f"{capacitors} capacitors, report in {shown(path)}")
    return 0


def aged_paths(cells: list, corner: str) -> dict:
    from egad.ageing import aged_path

    paths = {cell: aged_path(BUILD, corner, cell) for cell in cells}
    missing = [cell for cell, path in paths.items() if not path.is_file()]
    if missing:
        raise AgedNetlistError(f"no aged netlist at {corner} for {', '.join(missing)}; run egad shift")
    return paths


def library_comment(corner, variant: str, mission=None, params=None) -> str:
    text = ("generated by `egad characterise` (make libs) from egad's own ngspice runs on the "
            f"{'aged ' if variant == 'aged' else ''}netlists of signoff extract (C only), "
            f"libs.tech/combined models, {corner.process}, {corner.vdd:g} V, {corner.temp:g} C.")
    if variant == "aged":
        extrapolated = " (extrapolated: outside -40 to 125 C)" if mission.extrapolated else ""
        text += (f" NBTI-aged for mission profile {mission.path} (profiles "
                 f"{', '.join(p.name for p in mission.profiles)}, {mission.lifetime_years:g} years), "
                 f"parameter set {params.path}, stress at {mission.stress_temp_c:g} C{extrapolated} "
                 f"and {mission.stress_vdd[corner.name]:g} V.")
    if corner.held_back:
        text += f" Candidate only: the fresh corner is held back ({corner.held_back})."
    else:
        text += " Written as a candidate; `egad release` copies it to build/lib once signoff accepts it."
    return text


def command_characterise(args, config, netlist) -> int:
    from egad.mission import load_mission
    from egad.nbti import load_nbti

    cells = args.cells or config["cells"]
    mission = load_mission([corner.name for corner in flow.corners(config)])
    params = load_nbti(mission.nbti)
    fresh = extracted_paths(cells)
    index = BUILD / "candidates" / "index.json"
    built = json.loads(index.read_text()) if index.is_file() else {}
    for corner in selected_corners(args, config):
        for variant in ("fresh", "aged"):
            paths = fresh if variant == "fresh" else aged_paths(cells, corner.name)
            start = time.time()
            entry = flow.characterise_corner(netlist, cells, corner, variant, BUILD, paths,
                                             library_comment(corner, variant, mission, params),
                                             args.jobs)
            entry["wall_s"] = round(time.time() - start, 1)
            entry["netlists"] = {cell: str(Path(path).resolve()) for cell, path in paths.items()}
            built[f"{variant}/{corner.name}"] = entry
            print(f"characterise: {corner.name} {variant}, {len(cells)} cells, {entry['points']} "
                  f"points, {entry['wall_s']} s, candidate {shown(entry['candidate'])}")
    index.parent.mkdir(parents=True, exist_ok=True)
    index.write_text(json.dumps(built, indent=1) + "\n")
    return 0


def command_refine(args, config, netlist) -> int:
    from egad.refine import refine

    cells = args.cells or config["cells"]
    paths = extracted_paths(cells)
    status = 0
    for corner in selected_corners(args, config):
        grids = refine(netlist, cells, corner, BUILD, paths, args.jobs)
        for cell, entry in grids.items():
            print(f"refine: {corner.name} {cell}: {len(entry['index_1'])} x {len(entry['index_2'])}, "
                  f"added {entry['added']}, {entry['passes']} passes, worst between point "
                  f"{entry['worst']:.2f} of the bound ({entry['where']})")
            if entry["worst"] > 1.0:
                print(f"egad refine: {cell} at {corner.name} misses the bound between grid points "
                      "with every added point spent", file=sys.stderr)
                status = 1
    return status


def candidate_inputs(built: dict, config: dict, variant: str) -> dict:
    from egad import release

    inputs = {}
    for corner in flow.corners(config):
        entry = built.get(f"{variant}/{corner.name}")
        if entry is None or not Path(entry["candidate"]).is_file():
            raise release.ReleaseError(f"no {variant} candidate for {corner.name}; run egad characterise")
        if entry["cells"] != config["cells"]:
            raise release.ReleaseError(f"the {variant} candidate for {corner.name} holds "
                                       f"{', '.join(entry['cells'])}, not the default cells")
        inputs[release.relative(entry["candidate"])] = release.sha256(entry["candidate"])
        if variant == "aged":
            for path in entry["netlists"].values():
                inputs[release.relative(path)] = release.sha256(path)
    return inputs


def command_release(args, config, netlist) -> int:
    from egad import release

    every = flow.corners(config)
    index = BUILD / "candidates" / "index.json"
    if BUILD != flow.ROOT / "build":
        raise UsageError("the release reads signoff's report under build/, so EGAD_BUILD must not move it")
    if not index.is_file():
        raise release.ReleaseError(f"no candidates in {shown(index)}; run egad characterise")
    built = json.loads(index.read_text())
    inputs = {variant: candidate_inputs(built, config, variant) for variant in ("fresh", "aged")}

    runs = {"fresh": (release.CANDIDATES, release.CHECKS),
            "aged": (release.CANDIDATES_AGED, ("arcs",))}
    judgements, reports, lines = {}, {}, {}
    for variant, (configuration, checks) in runs.items():
        code, report, last, _ = release.run_candidates(configuration, checks)
        print(f"release: signoff run {configuration} --only {','.join(checks)}: {last}")
        judgement = release.judge(report, code, every, inputs[variant], checks)
        for problem in judgement.problems:
            print(f"egad release: {variant} candidates: {problem}", file=sys.stderr)
        judgements[variant], reports[variant], lines[variant] = judgement, report, (code, last)
    if not all(judgement.accepted for judgement in judgements.values()):
        return 1

    manifest = {"candidates_runs": {variant: {"config": runs[variant][0], "exit": lines[variant][0],
                                              "last_line": lines[variant][1]} for variant in runs},
                "written": [], "held_back": []}
    for corner in every:
        for variant in ("fresh", "aged"):
            entry = built[f"{variant}/{corner.name}"]
            record = {"variant": variant, "corner": corner.name, "name": entry["name"],
                      "cells": entry["cells"], "candidate": release.relative(entry["candidate"]),
                      "kit_median_pct": judgements["fresh"].medians.get(corner.name)}
            target = flow.released_path(BUILD, variant, corner.name)
            if corner.held_back:
                target.unlink(missing_ok=True)
                manifest["held_back"].append({**record, "reason": corner.held_back})
            else:
                target.parent.mkdir(parents=True, exist_ok=True)
                shutil.copyfile(entry["candidate"], target)
                manifest["written"].append({**record, "library": release.relative(target)})
    (BUILD / "manifest.json").write_text(json.dumps(manifest, indent=1) + "\n")

    signoff_dir = BUILD / "signoff" / Path(release.CANDIDATES).stem
    rows_of = {corner.name: release.read_reference(signoff_dir / "models" / f"reference.{corner.name}.csv")
               for corner in every}
    run = (f"`signoff run {release.CANDIDATES} --only {','.join(release.CHECKS)}` and "
           f"`signoff run {release.CANDIDATES_AGED} --only arcs` on the candidates of this run")
    text = release.corners_report(judgements["fresh"], reports["fresh"], rows_of,
                                  release.senses(netlist, config["cells"]), every, run,
                                  reports["aged"])
    path = REPORTS / "corners.md"
    path.write_text(text)
    pictures = release.histogram_pictures(rows_of, BUILD / "reports")
    for corner in every:
        state = "held back with its aged twin" if corner.held_back else "released, fresh and aged"
        print(f"release: {corner.name} kit median "
              f"{judgements['fresh'].medians.get(corner.name, float('nan')):.2f} %, {state}")
    print(f"release: manifest in {shown(BUILD / 'manifest.json')}, report in {shown(path)}, "
          f"{len(pictures)} histograms in {shown(BUILD / 'reports')}")
    return 0


def command_derates(args, config, netlist) -> int:
    from egad.derates import run_derates

    manifest = BUILD / "manifest.json"
    if not manifest.is_file():
        raise FileNotFoundError(f"{shown(manifest)} not found; run egad release")
    result = run_derates(json.loads(manifest.read_text()), flow.corners(config), BUILD,
                         REPORTS / "derates.md", args.jobs)
    for line in result.lines:
        print(f"derates: {line}")
    for problem in result.problems:
        print(f"egad derates: {problem}", file=sys.stderr)
    return 1 if result.problems else 0


def command_paths(args, config, netlist) -> int:
    from egad.paths import run_paths

    manifest = BUILD / "manifest.json"
    if not manifest.is_file():
        raise FileNotFoundError(f"{shown(manifest)} not found; run egad release")
    start = time.time()
    run = run_paths(json.loads(manifest.read_text()), flow.corners(config), netlist, BUILD,
                    REPORTS / "paths.md", args.jobs)
    passed = sum(result.passes for result in run.results)
    print(f"paths: {len(run.results)} paths over {len(run.mapped)} libraries, {passed} within the "
          f"bound, {round(time.time() - start, 1)} s, report in {shown(REPORTS / 'paths.md')}")
    for problem in run.problems:
        print(f"egad paths: {problem}", file=sys.stderr)
    return 1 if run.problems else 0


def command_libs(args, config, netlist) -> int:
    every = argparse.Namespace(cells=None, corner=None, jobs=args.jobs)
    for step in (command_function, command_arcs, command_stress, command_extract, command_shift,
                 command_idvg, command_characterise, command_release, command_derates,
                 command_paths):
        status = step(every, config, netlist)
        if status:
            return status
    return 0


# OPTIONS

CELLS_HELP = "cells to run, by full name (default: the cells of config/cells.toml)"
CORNER_HELP = "one corner of config/cells.toml (default: every corner)"
JOBS_HELP = "worker processes (default: EGAD_JOBS, else every core)"

COMMANDS = {
    "function": (command_function, "derive each cell's function from its transistors and "
                 "compare it with the kit's function strings", ("cells",)),
    "arcs": (command_arcs, "find the timing arcs, their senses and sensitising side states",
             ("cells",)),
    "stress": (command_stress, "map the NBTI-stressed PMOS of every static input vector, "
               "take alpha per device, and check the map with ngspice operating points",
               ("cells",)),
    "extract": (command_extract, "extract every cell's layout with signoff extract (C only) and "
                "map its transistors to the schematic devices", ("cells",)),
    "shift": (command_shift, "threshold shift per PMOS by Eq. (2.1) and the aged netlists",
              ("cells",)),
    "idvg": (command_idvg, "Id-Vg sweep of every aged device against its target shift",
             ("cells",)),
    "characterise": (command_characterise, "NLDM tables of the extracted fresh and aged "
                     "netlists on the committed grids, written as candidate libraries",
                     ("cells", "corner", "jobs")),
    "release": (command_release, "judge the candidates with signoff, then write the manifest, "
                "the released libraries and reports/corners.md", ()),
    "derates": (command_derates, "derate table per arc and corner from the fresh and aged "
                "libraries, and the derate proof against direct ngspice runs", ("jobs",)),
    "paths": (command_paths, "map the path design with every library, time it with OpenSTA and "
              "compare each path with transistor-level runs", ("jobs",)),
    "refine": (command_refine, "renew config/grids by simulating midpoints and centres",
               ("cells", "corner", "jobs")),
    "libs": (command_libs, "the main job: every stage for the default cells", ("jobs",)),
}
NGSPICE = {"stress", "idvg", "characterise", "derates", "paths", "refine", "libs"}
SIGNOFF = {"extract", "release", "libs"}


def parser() -> argparse.ArgumentParser:
    top = argparse.ArgumentParser(
        prog="egad", description="Fresh and NBTI-aged NLDM Liberty for sky130_fd_sc_hd cells, "
        "from the cells' transistors and egad's own ngspice runs.")
    sub = top.add_subparsers(dest="command", required=True, metavar="COMMAND")
    for name, (_, text, options) in COMMANDS.items():
        item = sub.add_parser(name, help=text, description=text)
        if "cells" in options:
            item.add_argument("--cells", nargs="*", default=None, metavar="CELL", help=CELLS_HELP)
        if "corner" in options:
            item.add_argument("--corner", default=None, help=CORNER_HELP)
        if "jobs" in options:
            item.add_argument("--jobs", default=None, help=JOBS_HELP)
    return top


def check_usage(args, config):
    """Everything that can be refused before any work is done."""
    if getattr(args, "cells", None) == []:
        raise UsageError("--cells is given an empty list; name one or more cells or leave it out")
    if hasattr(args, "jobs"):
        try:
            args.jobs = worker_count(args.jobs)
        except ValueError as error:
            raise UsageError(str(error)) from None
    if getattr(args, "corner", None) is not None:
        names = [corner.name for corner in flow.corners(config)]
        if args.corner not in names:
            raise UsageError(f"unknown corner {args.corner}; config/cells.toml has {', '.join(names)}")
    if args.command in NGSPICE and shutil.which("ngspice") is None:
        raise UsageError("ngspice not found on PATH")
    if args.command in SIGNOFF and shutil.which("signoff") is None:
        raise UsageError("signoff not found on PATH")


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
        config = flow.load_config()
        check_usage(args, config)
    except (UsageError, FileNotFoundError, KeyError) as error:
        print(f"egad {args.command}: {error}", file=sys.stderr)
        return 2
    try:
        with build_lock(BUILD):
            netlist = flow.load_netlist()
            return handler(args, config, netlist)
    except UsageError as error:
        print(f"egad {args.command}: {error}", file=sys.stderr)
        return 2
    except STAGE_ERRORS as error:
        print(f"egad {args.command}: {error}", file=sys.stderr)
        return 1
    except KeyboardInterrupt:
        print(f"\negad {args.command}: interrupted", file=sys.stderr)
        return 130


if __name__ == "__main__":
    sys.exit(main())
