from __future__ import annotations

import argparse
import json
import sys
import time

from egad import flow, kitlib
from egad.characterise import PointFailure
from egad.agednet import AgedNetlistError
from egad.idvg import IdVgError
from egad.mission import MissionError
from egad.nbti import NbtiError
from egad.rawfile import RawFileError
from egad.netlist import NetlistError
from egad.stress import StressError
from egad.switchlevel import SwitchLevelError
from egad.ngspice import SimulationError
from egad.arcs import run_arcs
from egad.function import run_function

REPORTS = flow.ROOT / "reports"
BUILD = flow.ROOT / "build"


def shipped_functions(cells: list, corner: str) -> dict:
    kit = kitlib.read_kit(corner, cells, cache_dir=BUILD / "kit")
    return {cell: dict(kit["cells"][cell]["shipped_function"]) for cell in cells}


def reference_corner(config: dict) -> str:
    return next(iter(config["corners"]))


def command_function(args, config, netlist) -> int:
    cells = args.cells or config["cells"]
    shipped = shipped_functions(cells, reference_corner(config))
    status = run_function([netlist.cell(cell) for cell in cells], shipped,
                          REPORTS / "function.md",
                          liberty=str(kitlib.kit_liberty_path(reference_corner(config))))
    print(f"function: {len(cells)} cells, report in reports/function.md"
          + ("" if status == 0 else ", disagreements found"))
    return status


def command_arcs(args, config, netlist) -> int:
    cells = args.cells or config["cells"]
    status = run_arcs([netlist.cell(cell) for cell in cells], REPORTS / "arcs.md")
    print(f"arcs: {len(cells)} cells, report in reports/arcs.md")
    return status


def report_path(name: str, cells: list, config: dict):
    """Committed reports come only from a run over the default cells."""
    folder = REPORTS if list(cells) == list(config["cells"]) else BUILD / "reports"
    return folder / name


def command_stress(args, config, netlist) -> int:
    from egad.mission import load_mission
    from egad.stress import run_stress

    cells = args.cells or config["cells"]
    every = flow.corners(config)
    mission = load_mission([corner.name for corner in every])
    path = report_path("stress.md", cells, config)
    run = run_stress(netlist, cells, mission, every, BUILD, path, flow.write_cell_netlist)
    checked = len(run.ops)
    print(f"stress: {len(cells)} cells, {checked} device states at {len(every)} corners, "
          f"{len(run.mismatches)} mismatches, report in {path.relative_to(flow.ROOT)}")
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
              f"netlists in build/aged/{corner.name}")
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
          f"{worst * 1e3:.3f} mV, {len(misses)} misses, report in {path.relative_to(flow.ROOT)}")
    for r in misses:
        print(f"egad idvg: {r.cell} {r.device} at {r.corner}: measured {r.measured * 1e3:.3f} mV "
              f"against {r.target * 1e3:.3f} mV", file=sys.stderr)
    return 1 if misses or not results else 0


def command_characterise(args, config, netlist) -> int:
    cells = args.cells or config["characterised"]
    selected = [c for c in flow.corners(config) if (args.corner and c.name == args.corner)
                or (not args.corner and c.build)]
    if not selected:
        print(f"egad: no corner {args.corner} in config/cells.toml", file=sys.stderr)
        return 2
    manifest = {"written": []}
    for corner in selected:
        start = time.time()
        entry = flow.characterise_corner(netlist, cells, corner, "fresh", BUILD, args.jobs)
        entry["wall_s"] = round(time.time() - start, 1)
        manifest["written"].append(entry)
        print(f"characterise: {corner.name} fresh, {len(cells)} cells, {entry['points']} points, "
              f"{entry['wall_s']} s, {entry['library']}")
    (BUILD / "manifest.json").write_text(json.dumps(manifest, indent=1) + "\n")
    return 0


def command_refine(args, config, netlist) -> int:
    from egad.refine import refine

    cells = args.cells or config["characterised"]
    status = 0
    for corner in flow.corners(config):
        if (args.corner and corner.name != args.corner) or (not args.corner and not corner.build):
            continue
        grids = refine(netlist, cells, corner, BUILD, args.jobs)
        for cell, entry in grids.items():
            print(f"refine: {corner.name} {cell}: {len(entry['index_1'])} x {len(entry['index_2'])}, "
                  f"added {entry['added']}, {entry['passes']} passes, worst between point "
                  f"{entry['worst']:.2f} of the bound ({entry['where']})")
            if entry["worst"] > 1.0:
                print(f"egad refine: {cell} at {corner.name} misses the bound between grid points "
                      "with every added point spent", file=sys.stderr)
                status = 1
    return status


def command_libs(args, config, netlist) -> int:
    for step in (command_function, command_arcs, command_stress, command_shift, command_idvg,
                 command_characterise):
        status = step(args, config, netlist)
        if status:
            return status
    return 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="egad")
    sub = parser.add_subparsers(dest="command", required=True)
    for name in ("function", "arcs", "stress", "shift", "idvg", "characterise", "refine", "libs"):
        item = sub.add_parser(name)
        item.add_argument("--cells", nargs="*", default=None)
        item.add_argument("--corner", default=None)
        item.add_argument("--jobs", type=int, default=None)
    args = parser.parse_args(argv)

    handler = {"function": command_function, "arcs": command_arcs,
               "stress": command_stress, "shift": command_shift, "idvg": command_idvg,
               "characterise": command_characterise, "refine": command_refine,
               "libs": command_libs}[args.command]
    try:
        config = flow.load_config()
        netlist = flow.load_netlist()
        return handler(args, config, netlist)
    except (PointFailure, SimulationError, kitlib.KitError, NetlistError, MissionError,
            StressError, SwitchLevelError, NbtiError, AgedNetlistError, IdVgError,
            RawFileError, FileNotFoundError, KeyError) as error:
        print(f"egad {args.command}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
