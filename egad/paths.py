from __future__ import annotations

import itertools
import json
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from egad import measure
from egad.ngspice import Session, SimulationError, deck_template, model_lines, prepare_run_folder
from egad.rawfile import RawFileError, read_raw

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "tests" / "cases" / "paths" / "paths.v"
TOP = "paths"
MAP_SCRIPT = ROOT / "yosys" / "map.ys"
STA_SCRIPT = ROOT / "sta" / "paths.tcl"

TRANSITION_NS = 0.1               # input transition that STA is given and the bench drives
LOAD_PF = 0.005                   # on every primary output
VECTORS = 16                      # side-input states simulated per path, at most
BOUND = 0.10                      # STA against the slowest simulated delay
DOUBLINGS = 3
STEPS_PER_WINDOW = 2000
NS = 1e-9


class PathError(Exception):
    pass


# MAPPING

def library_cells(liberty: Path) -> list:
    text = Path(liberty).read_text()
    cells = re.findall(r"^\s*cell\s*\(\s*\"?([\w$]+)\"?\s*\)", text, flags=re.MULTILINE)
    if not cells:
        raise PathError(f"{liberty}: no cell groups")
    return cells


def map_design(liberty: Path, folder: Path, design: Path = DESIGN) -> dict:
    """Yosys and ABC map the design onto the library; the module of write_json."""
    if shutil.which("yosys") is None:
        raise PathError("yosys not found on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("mapped.v", "mapped.json", "yosys.log"):
        (folder / stale).unlink(missing_ok=True)
    script = folder / "map.ys"
    script.write_text(Template(MAP_SCRIPT.read_text()).substitute(
        design=design, top=TOP, liberty=Path(liberty).resolve(), out=folder.resolve()))
    # ABC can hang on a long TMPDIR
    env = {**os.environ, "TMPDIR": "/tmp"}
    run = subprocess.run(["yosys", "-q", "-l", str(folder / "yosys.log"), "-s", str(script)],
                         capture_output=True, text=True, env=env)
    log = (folder / "yosys.log").read_text() if (folder / "yosys.log").is_file() else ""
    errors = [line for line in (log + run.stderr).splitlines()
              if re.search(r"\bERROR\b|ABC: Error|abc failed", line, re.IGNORECASE)]
    if run.returncode != 0 or errors:
        raise PathError(f"yosys on {liberty}: exit {run.returncode}: "
                        f"{errors[0] if errors else run.stderr.strip()[-300:]}")
    try:
        module = json.loads((folder / "mapped.json").read_text())["modules"][TOP]
    except (OSError, KeyError, json.JSONDecodeError) as error:
        raise PathError(f"yosys wrote no mapped netlist of {TOP}: {error}") from None
    known = set(library_cells(liberty))
    strangers = sorted({cell["type"] for cell in module["cells"].values()} - known)
    if strangers:
        raise PathError(f"mapped netlist holds cells outside {liberty}: {', '.join(strangers)}")
    return module


# STA

@dataclass
class Stage:
    instance: str
    cell: str
    in_pin: str
    out_pin: str
    out_edge: str


@dataclass
class StaPath:
    start: str
    start_edge: str
    end: str
    end_edge: str
    arrival_ns: float
    stages: list = field(default_factory=list)

    @property
    def name(self) -> str:
        return f"{self.start} {self.start_edge} to {self.end} {self.end_edge}"


POINT = re.compile(r"^\s*(?:-?[\d.]+\s+)?(-?[\d.]+)\s+(-?[\d.]+)\s+([v^])\s+(\S+)\s+\((\S+)\)\s*$")
ARRIVAL = re.compile(r"^\s*(-?[\d.]+)\s+data arrival time\s*$")
EDGE = {"^": "rise", "v": "fall"}


def parse_report(text: str) -> list:
    """Paths of OpenSTA's full report_checks; anything unexpected in a path is refused."""
    blocks = text.split("Startpoint:")[1:]
    if not blocks:
        raise PathError("STA report holds no path")
    paths = []
    for block in blocks:
        lines = block.splitlines()
        start = lines[0].split()[0]
        end_line = next((line for line in lines if line.startswith("Endpoint:")), None)
        if end_line is None:
            raise PathError(f"STA path from {start} has no endpoint")
        end = end_line.split()[1]
        points, arrival = [], None
        body = False
        for line in lines:
            if "Description" in line:
                body = True
                continue
            if not body or not line.strip() or line.strip().startswith("-"):
                continue
            if "data arrival time" in line:
                match = ARRIVAL.match(line)
                if match is None:
                    raise PathError(f"unreadable STA line '{line.strip()}'")
                arrival = float(match.group(1))
                break
            if "clock" in line or "external delay" in line:
                continue
            match = POINT.match(line)
            if match is None:
                raise PathError(f"unreadable STA line '{line.strip()}'")
            points.append((float(match.group(2)), EDGE[match.group(3)], match.group(4), match.group(5)))
        if arrival is None or len(points) < 2:
            raise PathError(f"STA path {start} to {end} has no arrival time or no points")
        first, last = points[0], points[-1]
        if first[2] != start or first[3] != "in" or last[2] != end or last[3] != "out":
            raise PathError(f"STA path {start} to {end} does not run from input to output")
        if abs(last[0] - arrival) > 1e-6:
            raise PathError(f"STA path {start} to {end}: arrival {arrival} differs from its last point")
        path = StaPath(start, first[1], end, last[1], arrival)
        inner = points[1:-1]
        if len(inner) % 2:
            raise PathError(f"STA path {start} to {end}: pins do not pair into cells")
        for (_, _, in_pin, cell), (_, edge, out_pin, out_cell) in zip(inner[::2], inner[1::2]):
            instance, _, pin = in_pin.rpartition("/")
            out_instance, _, opin = out_pin.rpartition("/")
            if instance != out_instance or cell != out_cell:
                raise PathError(f"STA path {start} to {end}: {in_pin} and {out_pin} are not one cell")
            path.stages.append(Stage(instance, cell, pin, opin, edge))
        paths.append(path)
    return paths


def run_sta(liberty: Path, folder: Path) -> list:
    if shutil.which("sta") is None:
        raise PathError("sta not found on PATH")
    sdf = folder / "paths.sdf"
    sdf.unlink(missing_ok=True)
    script = folder / "paths.tcl"
    script.write_text(Template(STA_SCRIPT.read_text()).substitute(
        liberty=Path(liberty).resolve(), out=folder.resolve(), top=TOP,
        transition=f"{TRANSITION_NS:g}", load=f"{LOAD_PF:g}"))
    run = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True)
    text = run.stdout + run.stderr
    (folder / "sta.log").write_text(text)
    check_sta_log(text, run.returncode, sdf)
    return parse_report(text)


def check_sta_log(text: str, code: int, sdf: Path):
    complaints = [line for line in text.splitlines() if re.match(r"\s*(Error|Warning)\b", line)]
    if code != 0 or complaints:
        raise PathError(f"sta exited with {code}: {complaints[0] if complaints else text[-300:]}")
    if not Path(sdf).is_file() or Path(sdf).stat().st_size == 0:
        raise PathError(f"sta wrote no SDF {sdf}")
    if "egad: sdf read back" not in text:
        raise PathError("sta did not read the SDF back")


# PATH BENCH

@dataclass
class Design:
    """Connectivity of the mapped netlist: ports and, per net, the cell pins it drives."""
    module: dict

    def __post_init__(self):
        self.inputs, self.outputs = [], []
        for name, port in self.module["ports"].items():
            bits = port["bits"]
            for k, bit in enumerate(bits):
                label = f"{name}[{k}]" if len(bits) > 1 else name
                (self.inputs if port["direction"] == "input" else self.outputs).append((label, bit))
        self.names = dict(self.inputs + self.outputs)
        self.loads = {}
        for instance, cell in self.module["cells"].items():
            for pin, bits in cell["connections"].items():
                if cell["port_directions"].get(pin) == "input":
                    self.loads.setdefault(bits[0], []).append((instance, pin))

    def bit(self, label: str):
        if label not in self.names:
            raise PathError(f"no port {label} in the mapped netlist")
        return self.names[label]

    def cell(self, instance: str) -> dict:
        if instance not in self.module["cells"]:
            raise PathError(f"no cell {instance} in the mapped netlist")
        return self.module["cells"][instance]


def stage_states(path: StaPath, arcs_of: dict) -> list:
    """Per stage, the sensitising side states of its arc that give the edges STA reports."""
    from egad.arcs import NEGATIVE, POSITIVE

    result, edge = [], path.start_edge
    for stage in path.stages:
        arc = arcs_of.get((stage.cell, stage.in_pin, stage.out_pin))
        if arc is None:
            raise PathError(f"{path.name}: {stage.cell} has no arc {stage.in_pin}->{stage.out_pin}")
        wanted = POSITIVE if stage.out_edge == edge else NEGATIVE
        states = [state for state, sense in zip(arc.states, arc.state_senses) if sense == wanted]
        if not states:
            raise PathError(f"{path.name}: no state of {stage.cell} {stage.in_pin}->{stage.out_pin} "
                            f"turns {edge} into {stage.out_edge}")
        result.append(states)
        edge = stage.out_edge
    return result


def side_vectors(states: list, count: int = VECTORS) -> list:
    """Combinations of the stages' side states, in order, at most count."""
    return [list(combination) for combination in itertools.islice(itertools.product(*states), count)]


def slowest(delays: list) -> tuple:
    """The largest delay and its position."""
    if not delays:
        raise PathError("no simulated delay to choose from")
    index = max(range(len(delays)), key=lambda k: delays[k])
    return delays[index], index


def within_bound(sta_ns: float, simulated_ns: float) -> bool:
    return simulated_ns > 0 and abs(sta_ns - simulated_ns) <= BOUND * simulated_ns


def node(label: str) -> str:
    return re.sub(r"[\[\]]", "_", label).strip("_").lower()


def bench_text(design: Design, path: StaPath, ports_of: dict, cell_paths: dict, corner,
               variant: str) -> str:
    """The path's cells in a chain, each side pin on its own source, and every other gate the
    mapped netlist hangs on a path net as real fanout with its other inputs grounded."""
    rails = {"VGND": "vgnd", "VNB": "vgnd", "VPB": "vpwr", "VPWR": "vpwr"}
    start = design.bit(path.start)
    nets = [start] + [design.cell(stage.instance)["connections"][stage.out_pin][0]
                      for stage in path.stages]
    node_of = {bit: f"p{k}" for k, bit in enumerate(nets)}
    types = sorted({design.cell(s.instance)["type"] for s in path.stages}
                   | {design.cell(i)["type"] for bit in nets for i, _ in design.loads.get(bit, [])})
    lines = [f".include \"{cell_paths[t]}\"" for t in types if t in cell_paths]
    if len(lines) != len(types):
        raise PathError(f"{path.name}: no netlist for {', '.join(t for t in types if t not in cell_paths)}")
    lines += ["", "vin p0 0 0"]

    on_path = set()
    for k, stage in enumerate(path.stages, 1):
        cell = design.cell(stage.instance)
        on_path.add((stage.instance, stage.in_pin))
        pins = []
        for port in ports_of[cell["type"]]:
            if port in rails:
                pins.append(rails[port])
            elif port == stage.in_pin:
                pins.append(f"p{k - 1}")
            elif port == stage.out_pin:
                pins.append(f"p{k}")
            else:
                pins.append(f"s{k}_{port.lower()}")
        lines.append(f"xstage{k} {' '.join(pins)} {cell['type']}")
        for port in ports_of[cell["type"]]:
            if port not in rails and port not in (stage.in_pin, stage.out_pin):
                if cell["port_directions"].get(port) == "output":
                    raise PathError(f"{path.name}: {stage.instance} has a second output {port}")
                lines.append(f"vside{k}_{port.lower()} s{k}_{port.lower()} 0 0")

    for bit in nets:
        for number, (instance, pin) in enumerate(design.loads.get(bit, [])):
            if (instance, pin) in on_path:
                continue
            cell = design.cell(instance)
            pins = []
            for port in ports_of[cell["type"]]:
                if port in rails:
                    pins.append(rails[port])
                elif port == pin:
                    pins.append(node_of[bit])
                elif cell["port_directions"].get(port) == "output":
                    pins.append(f"f_{node(instance)}_{port.lower()}")
                else:
                    pins.append("vgnd")
            lines.append(f"xfan_{node(instance)}_{pin.lower()} {' '.join(pins)} {cell['type']}")
    outputs = {bit for _, bit in design.outputs}
    for bit in nets:
        if bit in outputs:
            lines.append(f"cload_{node_of[bit]} {node_of[bit]} 0 {LOAD_PF * 1e-12:.6e}")
    return deck_template("path.sp").substitute(
        top=TOP, path=path.name, corner=corner.name, variant=variant,
        models=model_lines(corner.process), temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}",
        circuit="\n".join(lines))


def simulate_path(design: Design, path: StaPath, vectors: list, ports_of: dict, cell_paths: dict,
                  corner, variant: str, thresholds: dict, folder: Path) -> list:
    """Delay from the start port to the end of the path for each combination of side states, ns."""
    prepare_run_folder(folder)
    deck = folder / "path.sp"
    deck.write_text(bench_text(design, path, ports_of, cell_paths, corner, variant))
    derate = thresholds["slew_derate_from_library"]
    lower = thresholds[f"slew_lower_threshold_pct_{path.start_edge}"]
    upper = thresholds[f"slew_upper_threshold_pct_{path.start_edge}"]
    full = TRANSITION_NS * NS * derate * 100.0 / (upper - lower)
    t0 = 0.1 * full + 20e-12
    ramp = measure.ramp(TRANSITION_NS * NS, derate, lower, upper, corner.vdd, path.start_edge, t0)
    pwl = " ".join(f"{t:.6e} {v:.6g}" for t, v in ramp)
    end = f"p{len(path.stages)}"
    raw = folder / "path.raw"
    delays = []
    try:
        session = Session(deck, folder)
    except SimulationError as error:
        raise PathError(f"{path.name} at {corner.name} ({variant}): bench does not load: {error}") from None
    with session:
        for vector in vectors:
            commands = [f"alter vside{k}_{pin.lower()} dc = {corner.vdd if value else 0.0:g}"
                        for k, state in enumerate(vector, 1) for pin, value in state.items()]
            commands.append(f"alter @vin[pwl] = [ {pwl} 1 {ramp[-1][1]:.6g} ]")
            window = t0 + full + max(3.0 * path.arrival_ns * NS, 1e-9)
            for _ in range(DOUBLINGS + 1):
                raw.unlink(missing_ok=True)
                try:
                    session.run(["destroy all"] + commands + [
                        f"tran {window / STEPS_PER_WINDOW:.4e} {window:.6e} 0 "
                        f"{window / STEPS_PER_WINDOW:.4e}",
                        f"write path.raw v(p0) v({end})"])
                    plot = read_raw(raw)[0]
                except (SimulationError, RawFileError) as error:
                    raise PathError(f"{path.name} at {corner.name} ({variant}): {error}") from None
                raw.unlink(missing_ok=True)
                try:
                    delay = measure.delay(plot["time"], plot["v(p0)"], plot[f"v({end})"], corner.vdd,
                                          path.start_edge, path.end_edge,
                                          thresholds[f"input_threshold_pct_{path.start_edge}"],
                                          thresholds[f"output_threshold_pct_{path.end_edge}"])
                    delays.append(delay / NS)
                    break
                except measure.NoCrossing:
                    window *= 2.0
            else:
                raise PathError(f"{path.name} at {corner.name} ({variant}): the end does not move "
                                f"after {DOUBLINGS} doublings of the window, side states {vector}")
    return delays


# STAGE

@dataclass
class PathResult:
    library: str
    corner: str
    variant: str
    label: str
    path: StaPath
    cells: list
    vectors: int
    delays: list

    @property
    def simulated_ns(self) -> float:
        return slowest(self.delays)[0]

    @property
    def error(self) -> float:
        return (self.path.arrival_ns - self.simulated_ns) / self.simulated_ns

    @property
    def passes(self) -> bool:
        return within_bound(self.path.arrival_ns, self.simulated_ns)


@dataclass
class PathRun:
    results: list = field(default_factory=list)
    mapped: dict = field(default_factory=dict)        # library -> cell counts
    problems: list = field(default_factory=list)


def study_libraries(manifest: dict) -> list:
    """(corner, variant, library, label) of every written library and held-back candidate."""
    from egad.flow import from_record

    found = [(e["corner"], e["variant"], from_record(e["library"]), "written")
             for e in manifest.get("written", [])]
    found += [(e["corner"], e["variant"], from_record(e["candidate"]), "candidate, corner held back")
              for e in manifest.get("held_back", [])]
    if not found:
        raise PathError("the manifest lists no library")
    return found


def _task(args):
    from egad.characterise import _worker_folder

    key, design, path, vectors, ports_of, cell_paths, corner, variant, thresholds, root = args
    return key, simulate_path(design, path, vectors, ports_of, cell_paths, corner, variant,
                              thresholds, _worker_folder(Path(root)))


def run_paths(manifest: dict, corners: list, kit_netlist, build: Path, report: Path,
              workers: int | None = None) -> PathRun:
    import multiprocessing

    from egad import kitlib
    from egad.ageing import aged_path
    from egad.characterise import _quiet_worker, worker_count
    from egad.arcs import find_arcs
    from egad.extract import extracted_path

    run = PathRun()
    by_name = {corner.name: corner for corner in corners}
    tasks, meta = [], {}
    for corner_name, variant, library, label in study_libraries(manifest):
        corner = by_name[corner_name]
        folder = build / "paths" / f"{variant}_{corner_name}"
        module = map_design(library, folder)
        paths = run_sta(library, folder)
        types = sorted({cell["type"] for cell in module["cells"].values()})
        run.mapped[str(library)] = {t: sum(c["type"] == t for c in module["cells"].values()) for t in types}
        design = Design(module)
        arcs_of = {(t, arc.pin, arc.output): arc for t in types for arc in find_arcs(kit_netlist.cell(t))}
        on_paths = {stage.cell for path in paths for stage in path.stages}
        if set(types) - on_paths:
            run.problems.append(f"{library}: no reported path runs through "
                                f"{', '.join(sorted(set(types) - on_paths))}")
        if not on_paths & {"sky130_fd_sc_hd__xnor2_1", "sky130_fd_sc_hd__mux2i_1"}:
            run.problems.append(f"{library}: no reported path holds a non-unate arc")
        cell_paths = {t: (extracted_path(build / "extracted", t) if variant == "fresh"
                          else aged_path(build, corner_name, t)).resolve() for t in types}
        ports_of = {t: kit_netlist.cell(t).ports for t in types}
        thresholds = kitlib.read_kit(corner_name, types, cache_dir=build / "kit")["thresholds"]
        for number, path in enumerate(paths):
            vectors = side_vectors(stage_states(path, arcs_of))
            key = (str(library), number)
            meta[key] = (corner_name, variant, label, path, sorted({s.cell for s in path.stages}),
                         len(vectors))
            tasks.append((key, design, path, vectors, ports_of, cell_paths, corner, variant,
                          thresholds, str(build / "runs")))

    count = min(worker_count(workers), len(tasks))
    delays = {}
    if count <= 1:
        delays = dict(_task(task) for task in tasks)
    else:
        context = multiprocessing.get_context("fork")
        with context.Pool(count, initializer=_quiet_worker) as pool:
            for key, value in pool.imap_unordered(_task, tasks, chunksize=1):
                delays[key] = value
    order = {name: k for k, name in enumerate(by_name)}
    for key in sorted(meta, key=lambda k: (order[meta[k][0]], meta[k][1] != "fresh", k[1])):
        corner_name, variant, label, path, cells, vectors = meta[key]
        result = PathResult(key[0], corner_name, variant, label, path, cells, vectors, delays[key])
        run.results.append(result)
        if not result.passes:
            run.problems.append(f"{path.name} with {Path(key[0]).name} at {corner_name} ({variant}, "
                                f"{label}): STA {path.arrival_ns:.4f} ns against {result.simulated_ns:.4f} "
                                f"ns simulated, {result.error * 100:+.1f} %")
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(paths_report(run))
    return run


def paths_report(run: PathRun) -> str:
    lines = ["# Timed paths", "",
             f"Generated by `egad paths` (make libs). Yosys maps `tests/cases/paths/paths.v` onto every "
             "library that `build/manifest.json` lists, written or held-back candidate, and OpenSTA "
             "reports the worst path to every output for both output edges with an input transition "
             f"of {TRANSITION_NS:g} ns and a load of {LOAD_PF * 1e3:g} fF on every output. Each "
             "path is then simulated at transistor level on the netlists that were characterised "
             "(extracted, or aged): its cells in a chain, driven by a ramp of the same transition, "
             "with every other gate that the mapped netlist hangs on a path net as real fanout and "
             "the same output load. Each cell's side pins are set to a sensitising state of its arc, "
             "found from the discovered cell functions, that gives the edges STA reports; the "
             f"combinations of those states are run in order, at most {VECTORS}, and STA's delay "
             f"is compared with the slowest simulated one. The bound is {BOUND * 100:g} %.", ""]
    lines += ["| library | corner | variant | status | cells mapped |", "|---|---|---|---|---|"]
    seen = set()
    for result in run.results:
        if result.library in seen:
            continue
        seen.add(result.library)
        counts = ", ".join(f"{n} {t.replace('sky130_fd_sc_hd__', '')}"
                           for t, n in run.mapped.get(result.library, {}).items())
        lines.append(f"| `{Path(result.library).relative_to(ROOT) if Path(result.library).is_relative_to(ROOT) else result.library}` "
                     f"| {result.corner} | {result.variant} | {result.label} | {counts} |")
    lines += ["", "| corner | variant | path | cells on the path | vectors | STA (ns) | simulated (ns) "
              "| error | within bound |", "|---|---|---|---|---|---|---|---|---|"]
    for result in run.results:
        cells = ", ".join(c.replace("sky130_fd_sc_hd__", "") for c in result.cells)
        lines.append(f"| {result.corner} | {result.variant} | {result.path.name} | {cells} | "
                     f"{result.vectors} | {result.path.arrival_ns:.4f} | {result.simulated_ns:.4f} | "
                     f"{result.error * 100:+.1f} % | {'yes' if result.passes else 'no'} |")
    lines.append("")
    for variant in ("fresh", "aged"):
        own = [r for r in run.results if r.variant == variant]
        if own:
            worst = max(own, key=lambda r: abs(r.error))
            lines.append(f"Worst {variant} path: {worst.path.name} at {worst.corner}, "
                         f"{worst.error * 100:+.1f} %.")
    lines.append("")
    return "\n".join(lines)
