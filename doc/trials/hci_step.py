"""Trial: step and window of the HCI edges against finer runs, every default cell, both corners.

Each cell and corner runs every edge four times through egad.ageing.hci.run_edges:
  stage      the stage's settings (MAX_STEP_S, decks/hci.sp)
  tenth      a maximum step ten times finer
  reference  a maximum step forty times finer, at the former reltol of 1e-4 and the default
             trtol, so that the step alone sets its accuracy
  floor      the stage's step, with an integrand back only at 0 or within 1 % of its
             after-edge value (QUIET = 0), up to eight doublings
and prints, per cell and corner, the worst difference of the stage and the tenth from the
reference over the edges that carry 1 % or more of the cell's largest integral, the worst over
the sums of each device's integrals, the longest window of the stage and of the floor rule, the
largest change the floor rule makes to any integral against the cell's largest, and the CPU
time of the stage's run.

Run from the repository root after `make libs`:
    .venv/bin/python doc/trials/hci_step.py
"""
import resource
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from egad import flow
from egad.ageing import hci
from egad.ageing.mission import load_mission
from egad.kit.extract import read_extracted
from egad.kit.library import read_kit
from egad.logic.switchlevel import analyse

BUILD = Path("build")
RUNS = BUILD / "trials" / "hci_step"
VARIANTS = ("stage", "tenth", "reference", "floor")
SHARE = 0.01                      # edges that carry this share of the cell's largest integral


def bench(cell: str, corner) -> hci.Bench:
    config = flow.load_config()
    mission = load_mission([c.name for c in config.corners], config.mission)
    netlist = flow.load_netlist()
    extracted = read_extracted(BUILD / "extracted", cell)
    graph = analyse(netlist.cell(cell))
    thresholds = read_kit(corner.name, [cell], cache_dir=BUILD / "kit")["thresholds"]
    return hci.Bench(cell, (BUILD / "extracted" / f"{cell}.spice").resolve(), extracted.ports,
                     list(graph.inputs), list(graph.outputs),
                     [d for d in extracted.devices if d.kind == "nmos"], corner.process,
                     mission.stress_vdd[corner.name], mission.stress_temp_c,
                     mission.edge["slew_ns"], mission.edge["load_ff"], thresholds)


def run(task):
    cell, corner_name, variant = task
    corner = flow.load_config().corner(corner_name)
    if variant == "tenth":
        hci.MAX_STEP_S /= 10
    elif variant == "reference":
        hci.MAX_STEP_S /= 40
        deck = hci.write_deck

        def write_deck(bench, folder):
            path = deck(bench, folder)
            text = path.read_text()
            if "reltol=1e-6 trtol=1 " not in text:
                raise SystemExit(f"{path}: no reltol=1e-6 trtol=1 to replace")
            path.write_text(text.replace("reltol=1e-6 trtol=1 ", "reltol=1e-4 "))
            return path

        hci.write_deck = write_deck
    elif variant == "floor":
        hci.QUIET, hci.DOUBLINGS = 0.0, 8
    params = hci.load_set("default")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    runs = hci.run_edges(bench(cell, corner), hci.edges_of(bench(cell, corner).inputs), params.m,
                         RUNS / f"{cell}_{corner_name}_{variant}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    figures = {(edge.text(), name): (item.integral, item.settle_s)
               for edge, by_device in runs.items() for name, item in by_device.items()}
    return task, figures, cpu


def worst(found: dict, reference: dict) -> tuple:
    """Worst relative difference over the edges that carry SHARE of the largest, and over the
    device sums."""
    largest = max(value for value, _ in reference.values())
    edges = max(abs(found[key][0] - value) / value for key, (value, _) in reference.items()
                if value >= SHARE * largest)
    sums = {}
    for (edge, name), (value, _) in reference.items():
        pair = sums.setdefault(name, [0.0, 0.0])
        pair[0] += found[(edge, name)][0]
        pair[1] += value
    devices = max(abs(ours - theirs) / theirs for ours, theirs in sums.values()
                  if theirs >= SHARE * largest)
    return edges, devices


def main():
    config = flow.load_config()
    cells, _ = flow.split_cells(config.cells, flow.load_netlist())
    tasks = [(cell, corner.name, variant) for variant in VARIANTS[::-1] for cell in cells
             for corner in config.corners]
    found, cpu = {}, {}
    # a fresh process per task, since each variant sets module values
    with ProcessPoolExecutor(8, max_tasks_per_child=1) as pool:
        for task, figures, seconds in pool.map(run, tasks):
            found[task] = figures
            cpu[task] = seconds
    print("| cell | corner | stage, edges | stage, device sums | tenth, edges | tenth, device "
          "sums | window (ns) | floor-rule window (ns) | floor-rule change | stage CPU (s) |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for cell in cells:
        for corner in config.corners:
            key = (cell, corner.name)
            reference = found[(*key, "reference")]
            stage = worst(found[(*key, "stage")], reference)
            tenth = worst(found[(*key, "tenth")], reference)
            largest = max(value for value, _ in found[(*key, "stage")].values())
            change = max(abs(found[(*key, "floor")][k][0] - value)
                         for k, (value, _) in found[(*key, "stage")].items()) / largest
            window = max(settle for _, settle in found[(*key, "stage")].values())
            floor = max(settle for _, settle in found[(*key, "floor")].values())
            print(f"| {cell.removeprefix('sky130_fd_sc_hd__')} | {corner.name} | "
                  f"{stage[0] * 100:.2f} % | {stage[1] * 100:.2f} % | {tenth[0] * 100:.2f} % | "
                  f"{tenth[1] * 100:.2f} % | {window * 1e9:.2f} | {floor * 1e9:.2f} | "
                  f"{change:.1e} | {cpu[(*key, 'stage')]:.1f} |")
    total = sum(seconds for (_, _, variant), seconds in cpu.items() if variant == "stage")
    print(f"\nstage CPU over every cell and corner: {total:.1f} s")


if __name__ == "__main__":
    sys.exit(main())
