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

from liberty.parser import parse_liberty

from egad import ROOT, flow
from egad.spice import measure
from egad.spice.characterise import pooled
from egad.spice.ngspice import (Session, SimulationError, deck_template, model_lines,
                                prepare_run_folder)
from egad.spice.rawfile import RawFileError, read_raw

DESIGN = ROOT / "tests" / "cases" / "paths" / "paths.v"
TOP = "paths"
SLOW_DESIGN = ROOT / "tests" / "cases" / "paths" / "slow_chain.v"
MAP_SCRIPT = ROOT / "yosys" / "map.ys"
STA_SCRIPT = ROOT / "sta" / "paths.tcl"
SAME_SCRIPT = ROOT / "sta" / "samepath.tcl"
CONSTRAINTS = ROOT / "sta" / "constraints.tcl"

TRANSITION_NS = 0.1               # input transition that STA is given and the bench drives
LOAD_PF = 0.005                   # on every primary output
VECTORS = 16                      # side-input states simulated per path, at most
BOUND = 0.10                      # STA against the slowest simulated delay
DOUBLINGS = 3
STEPS_PER_WINDOW = 2000
NS = 1e-9


class PathError(Exception):
    pass


@dataclass(frozen=True)
class Study:
    """A design and the stimulus that STA and the benches give it."""
    design: Path
    top: str
    transition_ns: float | None = TRANSITION_NS   # None: the top of the mapped cells' tables
    load_pf: float = LOAD_PF
    case: tuple = ()                              # (input, level) held by case analysis
    report: str = ""                              # name of the committed report

    def transition(self, tables, cells: list, liberty: Path) -> float:
        if self.transition_ns is not None:
            return self.transition_ns
        return max_transition(tables, cells, liberty)

    def case_lines(self) -> str:
        """A held input never switches, so it gets no transition of its own either."""
        return "\n".join(f"set_case_analysis {level} [get_ports {{{port}}}]\n"
                         f"set_input_transition 0 [get_ports {{{port}}}]" for port, level in self.case)


PATH_STUDY = Study(DESIGN, TOP, report="paths.md")
# every stage with a fanout of 1, fed from the slow end of the tables
SLOW_STUDY = Study(SLOW_DESIGN, "slow_chain", None, LOAD_PF, (("s", 1),), "paths_slow_chain.md")
STUDIES = (PATH_STUDY, SLOW_STUDY)


def max_transition(tables, cells: list, liberty: Path) -> float:
    """The largest input transition that the delay tables of every one of the cells reach, from
    the library's tables as read_tables gives them."""
    tops = {}
    for (cell, *_), group in tables.groups.items():
        for name in ("cell_rise", "cell_fall"):
            tops[cell] = max(tops.get(cell, 0.0), float(group[name][0].max()))
    missing = [cell for cell in cells if cell not in tops]
    if missing or not cells:
        raise PathError(f"{liberty}: no delay table of {', '.join(missing) or 'any mapped cell'} "
                        "to take the largest input transition from")
    return min(tops[cell] for cell in cells)


# MAPPING

# Found by experiment with the Yosys and ABC installed here: without an inverter or a buffer ABC
# reports no current library or crashes, and without a two-input AND, NAND, OR or NOR (either input
# may be inverted) it cannot cover the AND nodes of its graph.
NEEDS = ("an inverter", "a buffer", "a two-input AND, NAND, OR or NOR cell")
GATES = {"$_BUF_", "$_NOT_", "$_AND_", "$_NAND_", "$_OR_", "$_NOR_", "$_XOR_", "$_XNOR_", "$_ANDNOT_",
         "$_ORNOT_", "$_MUX_", "$_NMUX_", "$_AOI3_", "$_OAI3_", "$_AOI4_", "$_OAI4_"}
ESCAPED = re.compile(r"\\(\S+)")
PLAIN = re.compile(r"[A-Za-z_][\w$]*")
NOT_CODE = re.compile(r'//[^\n]*|/\*.*?\*/|"(?:\\.|[^"\\])*"', re.DOTALL)


def library_cells(liberty: Path) -> list:
    text = Path(liberty).read_text()
    cells = re.findall(r"^\s*cell\s*\(\s*\"?([\w$]+)\"?\s*\)", text, flags=re.MULTILINE)
    if not cells:
        raise PathError(f"{liberty}: no cell groups")
    return cells


def mapping_gaps(liberty: Path) -> list:
    """What ABC needs of a library and the library lacks, in the order of NEEDS."""
    from egad.logic.function import FunctionError, FunctionSyntaxError, parse_function

    library_cells(liberty)
    try:
        library = parse_liberty(Path(liberty).read_text())
    except Exception as error:  # the parser raises assorted types on bad input
        raise PathError(f"{liberty}: unreadable Liberty: {str(error).splitlines()[0]}") from None
    found = set()
    for cell in library.get_groups("cell"):
        if any(cell.get_groups(kind) for kind in ("ff", "latch", "statetable")) \
                or str(cell["dont_use"]).strip('"') == "true":
            continue
        pins = cell.get_groups("pin")
        direction = {str(pin.args[0]).strip('"'): str(pin["direction"]).strip('"') for pin in pins}
        inputs = [name for name, way in direction.items() if way == "input"]
        outputs = [pin for pin in pins if str(pin["direction"]).strip('"') == "output"]
        if len(outputs) != 1 or outputs[0]["function"] is None or outputs[0]["three_state"] is not None:
            continue
        try:
            table = parse_function(str(outputs[0]["function"]).strip('"')).table(inputs)
        except (FunctionSyntaxError, FunctionError):
            continue
        if table == [1, 0]:
            found.add(NEEDS[0])
        elif table == [0, 1]:
            found.add(NEEDS[1])
        elif len(inputs) == 2 and sum(table) in (1, 3):
            found.add(NEEDS[2])
    return [need for need in NEEDS if need not in found]


def check_design(design: Path):
    """Refuses, before any tool reads it, a design with names that OpenSTA's Tcl cannot take."""
    try:
        text = Path(design).read_text()
    except FileNotFoundError:
        raise PathError(f"{design}: no such design file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise PathError(f"{design}: unreadable design file: {error}") from None
    escaped = sorted({match.group(0) for match in ESCAPED.finditer(NOT_CODE.sub(" ", text))
                      if not PLAIN.fullmatch(match.group(1))})
    if escaped:
        noun = "identifiers" if len(escaped) > 1 else "identifier"
        raise PathError(f"{design}: escaped {noun} {', '.join(escaped)} cannot be passed to "
                        "OpenSTA's Tcl, so rename them to plain Verilog names")


def find_loop(module: dict) -> list:
    """(instance, net it drives) around one combinational loop of the netlist, or []."""
    loads = {}
    for instance, cell in module["cells"].items():
        for pin, bits in cell["connections"].items():
            if cell["port_directions"].get(pin) == "input":
                for bit in bits:
                    loads.setdefault(bit, []).append(instance)

    def fanout(instance):
        cell = module["cells"][instance]
        return iter(sorted(((load, bit) for pin, bits in cell["connections"].items()
                            if cell["port_directions"].get(pin) == "output"
                            for bit in bits for load in loads.get(bit, [])), key=str))

    # depth first, with the nets taken from each instance on the stack to the next
    state = {}
    for root in sorted(module["cells"]):
        if root in state:
            continue
        state[root] = "open"
        stack, nets = [(root, fanout(root))], []
        while stack:
            instance, edges = stack[-1]
            step = next(edges, None)
            if step is None:
                state[instance] = "done"
                stack.pop()
                if nets:
                    nets.pop()
                continue
            load, bit = step
            if state.get(load) == "open":
                names = [name for name, _ in stack]
                loop = list(zip(names[names.index(load):], nets[names.index(load):] + [bit]))
                first = loop.index(min(loop))
                return loop[first:] + loop[:first]
            if load not in state:
                state[load] = "open"
                stack.append((load, fanout(load)))
                nets.append(bit)
    return []


def net_name(module: dict, bit) -> str:
    public_first = sorted(module.get("netnames", {}).items(),
                          key=lambda item: (item[1]["hide_name"], item[0]))
    for name, net in public_first:
        if bit in net["bits"]:
            return f"{name}[{net['bits'].index(bit)}]" if len(net["bits"]) > 1 else name
    return f"bit {bit}"


def _listed(items: list) -> str:
    return items[0] if len(items) == 1 else f"{', '.join(items[:-1])} and {items[-1]}"


def map_design(liberty: Path, folder: Path, design: Path = DESIGN, top: str = TOP) -> dict:
    """Yosys and ABC map the design onto the library; the module of write_json."""
    check_design(design)
    if shutil.which("yosys") is None:
        raise PathError("yosys not found on PATH")
    gaps = mapping_gaps(liberty)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("mapped.v", "mapped.json", "yosys.log"):
        (folder / stale).unlink(missing_ok=True)
    script = folder / "map.ys"
    liberty = Path(liberty)
    # ABC is left out on a list that lacks what it needs; cells placed by name still map
    abc = f"# no ABC, the list lacks {_listed(gaps)}" if gaps else f"abc -liberty {liberty.resolve()}"
    script.write_text(Template(MAP_SCRIPT.read_text()).substitute(
        design=Path(design).resolve(), top=top, liberty=liberty.resolve(), out=folder.resolve(),
        abc=abc))
    # ABC can hang on a long TMPDIR
    env = {**os.environ, "TMPDIR": "/tmp"}
    run = subprocess.run(["yosys", "-q", "-l", str(folder / "yosys.log"), "-s", str(script)],
                         capture_output=True, text=True, env=env)
    log = (folder / "yosys.log").read_text() if (folder / "yosys.log").is_file() else ""
    errors = [line for line in (log + run.stderr).splitlines()
              if re.search(r"\bERROR\b|ABC: Error|abc failed", line, re.IGNORECASE)]
    missing = sorted({match.group(1) for line in errors
                      for match in [re.search(r"Module `\\?([\w$]+)' referenced in module", line)]
                      if match})
    if missing:
        raise PathError(f"{design} instantiates {', '.join(missing)}, not a cell of {liberty}; "
                        "the study maps only onto the cells of the cell list")
    if any(re.search(rf"Module `\\?{re.escape(top)}' not found", line) for line in errors):
        raise PathError(f"{design} holds no module {top}")
    if run.returncode != 0 or errors:
        raise PathError(f"yosys on {design} with {liberty}: exit {run.returncode}: "
                        f"{errors[0] if errors else run.stderr.strip()[-300:]}")
    try:
        module = json.loads((folder / "mapped.json").read_text())["modules"][top]
    except (OSError, KeyError, json.JSONDecodeError) as error:
        raise PathError(f"yosys wrote no mapped netlist of {top} in {design}: {error}") from None

    types = [cell["type"] for cell in module["cells"].values()]
    gates = sum(kind in GATES for kind in types)
    if gates and gaps:
        raise PathError(f"{design} needs ABC to map {gates} gates onto {liberty}, which lacks "
                        f"{_listed(gaps)}")
    strangers = sorted(set(types) - set(library_cells(liberty)))
    if strangers:
        raise PathError(f"mapped netlist of {design} holds cells outside {liberty}: "
                        f"{', '.join(strangers)}")
    loop = find_loop(module)
    if loop:
        raise PathError(f"{design}: combinational loop through {', '.join(name for name, _ in loop)} "
                        f"on nets {', '.join(net_name(module, bit) for _, bit in loop)}")
    if not any(port["direction"] == "output" for port in module["ports"].values()):
        raise PathError(f"{design}: module {top} has no output")
    return module


# STA

@dataclass
class Stage:
    instance: str
    cell: str
    in_pin: str
    out_pin: str
    out_edge: str
    delay_ns: float = 0.0           # from the input pin to the output pin
    in_slew_ns: float = 0.0         # at the input pin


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


POINT = re.compile(r"^\s*(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+([v^])\s+(\S+)\s+\((\S+)\)\s*$")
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
            points.append((float(match.group(3)), EDGE[match.group(4)], match.group(5),
                           match.group(6), float(match.group(1))))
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
        for (at, _, in_pin, cell, slew), (out_at, edge, out_pin, out_cell, _) in zip(inner[::2],
                                                                                   inner[1::2]):
            instance, _, pin = in_pin.rpartition("/")
            out_instance, _, opin = out_pin.rpartition("/")
            if instance != out_instance or cell != out_cell:
                raise PathError(f"STA path {start} to {end}: {in_pin} and {out_pin} are not one cell")
            path.stages.append(Stage(instance, cell, pin, opin, edge, out_at - at, slew))
        paths.append(path)
    return paths


def write_scripts(template: Path, folder: Path, study: Study = PATH_STUDY,
                  transition_ns: float = TRANSITION_NS, **values) -> Path:
    """The constraints and one STA script in the folder, filled in."""
    folder.mkdir(parents=True, exist_ok=True)
    common = {"top": study.top, "out": folder.resolve(), "transition": f"{transition_ns:g}",
              "load": f"{study.load_pf:g}", "case": study.case_lines()}
    (folder / "constraints.tcl").write_text(Template(CONSTRAINTS.read_text()).substitute(common))
    script = folder / template.name
    script.write_text(Template(template.read_text()).substitute(common, **values))
    return script


def run_sta(liberty: Path, folder: Path, study: Study = PATH_STUDY,
            transition_ns: float = TRANSITION_NS) -> list:
    if shutil.which("sta") is None:
        raise PathError("sta not found on PATH")
    sdf = folder / "paths.sdf"
    sdf.unlink(missing_ok=True)
    script = write_scripts(STA_SCRIPT, folder, study, transition_ns, liberty=Path(liberty).resolve())
    run = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True)
    text = run.stdout + run.stderr
    (folder / "sta.log").write_text(text)
    check_sta_log(text, run.returncode, sdf)
    # no path at all is judged by the caller, which knows the outputs
    if "Startpoint:" not in text and "No paths found." in text:
        return []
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
    top: str = TOP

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
    from egad.logic.arcs import NEGATIVE, POSITIVE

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


def within_bound(sta_ns: float, simulated_ns: float, bound: float = BOUND) -> bool:
    return simulated_ns > 0 and abs(sta_ns - simulated_ns) <= bound * simulated_ns


def node(label: str) -> str:
    return re.sub(r"[\[\]]", "_", label).strip("_").lower()


def bench_text(design: Design, path: StaPath, ports_of: dict, cell_paths: dict, corner,
               variant: str, load_pf: float = LOAD_PF) -> str:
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
            lines.append(f"cload_{node_of[bit]} {node_of[bit]} 0 {load_pf * 1e-12:.6e}")
    return deck_template("path.sp").substitute(
        top=design.top, path=path.name, corner=corner.name, variant=variant,
        models=model_lines(corner.process), temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}",
        circuit="\n".join(lines))


def stage_delays(plot, path: StaPath, vdd: float, thresholds: dict) -> list:
    """Delay of each stage of the path in one run, from node to node, in s."""
    edges = [path.start_edge] + [stage.out_edge for stage in path.stages]
    return [measure.delay(plot["time"], plot[f"v(p{k - 1})"], plot[f"v(p{k})"], vdd,
                          edges[k - 1], edges[k], thresholds[f"input_threshold_pct_{edges[k - 1]}"],
                          thresholds[f"output_threshold_pct_{edges[k]}"])
            for k in range(1, len(edges))]


def simulate_path(design: Design, path: StaPath, vectors: list, ports_of: dict, cell_paths: dict,
                  corner, variant: str, thresholds: dict, folder: Path,
                  transition_ns: float = TRANSITION_NS, load_pf: float = LOAD_PF) -> list:
    """Delay from the start port to the end of the path for each combination of side states,
    with the delay of each stage, in ns."""
    prepare_run_folder(folder)
    deck = folder / "path.sp"
    deck.write_text(bench_text(design, path, ports_of, cell_paths, corner, variant, load_pf))
    derate = thresholds["slew_derate_from_library"]
    lower = thresholds[f"slew_lower_threshold_pct_{path.start_edge}"]
    upper = thresholds[f"slew_upper_threshold_pct_{path.start_edge}"]
    full = transition_ns * NS * derate * 100.0 / (upper - lower)
    t0 = 0.1 * full + 20e-12
    ramp = measure.ramp(transition_ns * NS, derate, lower, upper, corner.vdd, path.start_edge, t0)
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
                        "write path.raw " + " ".join(f"v(p{k})" for k in range(len(path.stages) + 1))])
                    plot = read_raw(raw)[0]
                except (SimulationError, RawFileError) as error:
                    raise PathError(f"{path.name} at {corner.name} ({variant}): {error}") from None
                raw.unlink(missing_ok=True)
                try:
                    delay = measure.delay(plot["time"], plot["v(p0)"], plot[f"v({end})"], corner.vdd,
                                          path.start_edge, path.end_edge,
                                          thresholds[f"input_threshold_pct_{path.start_edge}"],
                                          thresholds[f"output_threshold_pct_{path.end_edge}"])
                    stages = stage_delays(plot, path, corner.vdd, thresholds)
                    delays.append((delay / NS, [stage / NS for stage in stages]))
                    break
                except measure.NoCrossing:
                    window *= 2.0
            else:
                raise PathError(f"{path.name} at {corner.name} ({variant}): the end does not move "
                                f"after {DOUBLINGS} doublings of the window, side states {vector}")
    return delays


# SAME PATH

def same_path_copies(library_text: str, path: StaPath, whens: list) -> tuple:
    """Pruned copies of the path's cells and the binding of each path instance to its copy."""
    from egad.timing.samepath import pruned_cell

    copies, bindings = [], {}
    for number, (stage, when) in enumerate(zip(path.stages, whens), 1):
        copy = f"{stage.cell}__same{number}"
        copies.append(pruned_cell(library_text, stage.cell, copy, stage.in_pin, stage.out_pin, when))
        bindings[stage.instance] = (stage.cell, copy)
    return copies, bindings


def run_same_path(library: Path, mapped: Path, path: StaPath, whens: list, folder: Path,
                  study: Study = PATH_STUDY, transition_ns: float = TRANSITION_NS) -> StaPath:
    """OpenSTA on the mapped design with the path's instances bound to pruned copies."""
    from egad.timing.samepath import SamePathError, library_with_copies, rebind

    if shutil.which("sta") is None:
        raise PathError("sta not found on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    text = Path(library).read_text()
    try:
        copies, bindings = same_path_copies(text, path, whens)
        (folder / "same.lib").write_text(library_with_copies(text, copies))
        (folder / "same.v").write_text(rebind(Path(mapped).read_text(), bindings))
    except SamePathError as error:
        raise PathError(f"{path.name} with {Path(library).name}: {error}") from None
    through = " ".join(f"-through [get_pins {{{stage.instance}/{pin}}}]"
                       for stage in path.stages for pin in (stage.in_pin, stage.out_pin))
    script = write_scripts(SAME_SCRIPT, folder, study, transition_ns,
                           liberty=(folder / "same.lib").resolve(),
                           netlist=(folder / "same.v").resolve(), start=path.start,
                           start_edge=path.start_edge, end=path.end, end_edge=path.end_edge,
                           through=through)
    run = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / "sta.log").write_text(log)
    complaints = [line for line in log.splitlines() if re.match(r"\s*(Error|Warning)\b", line)]
    if run.returncode != 0 or complaints:
        raise PathError(f"same-path sta for {path.name}: exit {run.returncode}: "
                        f"{complaints[0] if complaints else log[-300:]}")
    found = parse_report(log)
    if len(found) != 1 or [s.instance for s in found[0].stages] != [s.instance for s in path.stages]:
        raise PathError(f"same-path sta for {path.name} did not report the path itself")
    return found[0]


def _same_task(args):
    key, library, mapped, path, whens, folder, study, transition_ns = args
    return key, run_same_path(library, mapped, path, whens, folder, study, transition_ns)


def walk_stages(design: Design, path: StaPath, whens: list, load_pf: float = LOAD_PF) -> list:
    """The path's stages with the pins and the set load on each stage's output net."""
    from egad.timing.samepath import WalkStage

    outputs = {bit for _, bit in design.outputs}
    stages = []
    for stage, when in zip(path.stages, whens):
        net = design.cell(stage.instance)["connections"][stage.out_pin][0]
        pins = [(design.cell(instance)["type"], pin) for instance, pin in design.loads.get(net, [])]
        stages.append(WalkStage(stage.cell, stage.in_pin, stage.out_pin, when, stage.out_edge, pins,
                                load_pf if net in outputs else 0.0))
    return stages


# STAGE

SAME_BOUND = 0.10                 # same-path STA against the slowest simulated delay
CLASS_BOUND = 0.20                # graph-based STA on paths with a stage at a merged slew
MERGED = 0.05                     # graph-based input slew over the same-path one
CHAIN = 3                         # non-unate cells in a row the path design must hold
WALK_BOUND = 0.005                # table walk against the same-path figure


def merged(graph_slew_ns: float, same_slew_ns: float) -> bool:
    if not same_slew_ns > 0:
        raise PathError(f"same-path input slew {same_slew_ns} ns is not above 0")
    return graph_slew_ns > (1.0 + MERGED) * same_slew_ns


@dataclass
class PathResult:
    library: str
    corner: str
    variant: str
    label: str
    path: StaPath                 # graph-based
    cells: list
    vectors: list                 # side states per stage, per combination run
    runs: list                    # (delay, stage delays) per combination, ns
    non_unate: int                # stages whose arc is non-unate
    whens: list = field(default_factory=list)
    same: StaPath | None = None
    walk: list = field(default_factory=list)        # (delay, slew, load) per stage

    @property
    def simulated_ns(self) -> float:
        return slowest([delay for delay, _ in self.runs])[0]

    @property
    def slowest_vector(self) -> int:
        return slowest([delay for delay, _ in self.runs])[1]

    @property
    def simulated_stages(self) -> list:
        return self.runs[self.slowest_vector][1]

    @property
    def merged_stages(self) -> list:
        """Stages that OpenSTA times at a slew more than 5 % above the path's own."""
        if self.same is None or len(self.same.stages) != len(self.path.stages):
            raise PathError(f"{self.path.name}: no same-path run of every stage to compare slews with")
        return [k for k, (graph, same) in enumerate(zip(self.path.stages, self.same.stages))
                if merged(graph.in_slew_ns, same.in_slew_ns)]

    @property
    def in_class(self) -> bool:
        return bool(self.merged_stages)

    @property
    def graph_bound(self) -> float:
        return CLASS_BOUND if self.in_class else BOUND

    @property
    def error(self) -> float:
        return (self.path.arrival_ns - self.simulated_ns) / self.simulated_ns

    @property
    def same_error(self) -> float:
        return (self.same.arrival_ns - self.simulated_ns) / self.simulated_ns

    @property
    def walk_ns(self) -> float:
        return sum(delay for delay, _, _ in self.walk)

    @property
    def walk_error(self) -> float:
        return (self.walk_ns - self.same.arrival_ns) / self.same.arrival_ns

    @property
    def merged_share(self) -> float:
        """What graph-based timing adds over the path's own arcs, as a share of the simulation."""
        return (self.path.arrival_ns - self.same.arrival_ns) / self.simulated_ns

    def misses(self) -> list:
        found = []
        if not within_bound(self.path.arrival_ns, self.simulated_ns, self.graph_bound):
            found.append(f"graph-based STA {self.path.arrival_ns:.4f} ns, {self.error * 100:+.1f} % "
                         f"against {self.graph_bound * 100:g} %")
        if not within_bound(self.same.arrival_ns, self.simulated_ns, SAME_BOUND):
            found.append(f"same-path STA {self.same.arrival_ns:.4f} ns, "
                         f"{self.same_error * 100:+.1f} % against {SAME_BOUND * 100:g} %")
        if abs(self.walk_error) > WALK_BOUND:
            found.append(f"table walk {self.walk_ns:.4f} ns, {self.walk_error * 100:+.2f} % from "
                         f"the same-path figure against {WALK_BOUND * 100:g} %")
        return found

    @property
    def passes(self) -> bool:
        return not self.misses()


def coverage_problems(library: str, results: list) -> list:
    """What the path design must exercise on every library: a chain of non-unate cells, and a
    stage timed at a merged slew behind a single non-unate cell."""
    found = []
    if not any(result.non_unate >= CHAIN for result in results):
        found.append(f"{library}: no reported path runs through {CHAIN} or more non-unate cells")
    if not any(result.non_unate == 1 and result.in_class for result in results):
        found.append(f"{library}: no reported path through a single non-unate cell has a stage "
                     "timed at a merged slew")
    return found


@dataclass
class PathRun:
    results: list = field(default_factory=list)
    mapped: dict = field(default_factory=dict)        # library -> cell counts
    unreached: dict = field(default_factory=dict)     # library -> timing groups no same-path run uses
    problems: list = field(default_factory=list)
    left_out: dict = field(default_factory=dict)      # library -> (port, direction, reason)
    transitions: dict = field(default_factory=dict)   # library -> input transition, ns
    study: Study = PATH_STUDY

    @property
    def design(self) -> Path:
        return self.study.design

    @property
    def top(self) -> str:
        return self.study.top

    @property
    def own_design(self) -> bool:
        """The project's path design, which must exercise every figure."""
        return Path(self.design).resolve() == DESIGN.resolve()

    @property
    def committed(self) -> bool:
        """One of the project's own studies, run by egad paths without --design."""
        return any(Path(self.design).resolve() == Path(own.design).resolve() and self.top == own.top
                   for own in STUDIES)


def study_folder(build: Path, design: Path, top: str) -> Path:
    """Work folder of the study: build/paths for the project's design, build/paths/TOP for others."""
    return build / "paths" if Path(design).resolve() == DESIGN.resolve() else build / "paths" / top


def left_out(design: Design, paths: list) -> list:
    """(port, direction, reason) of each output no path through a cell ends at, then of each input
    no such path starts from."""
    ends = {path.end for path in paths if path.stages}
    starts = {path.start for path in paths if path.stages}
    input_of = {bit: label for label, bit in design.inputs}
    driven = {bit for cell in design.module["cells"].values()
              for pin, bits in cell["connections"].items()
              if cell["port_directions"].get(pin) == "output" for bit in bits}
    found = []
    for label, bit in design.outputs:
        if label in ends:
            continue
        if isinstance(bit, str):
            reason = f"constant {bit}"
        elif bit in input_of:
            reason = f"wired to input {input_of[bit]} with no cell"
        elif bit not in driven:
            reason = "driven by no cell"
        else:
            reason = "no path from an input"
        found.append((label, "output", reason))
    for label, bit in design.inputs:
        if label in starts:
            continue
        wired = [output for output, out_bit in design.outputs if out_bit == bit]
        if bit in design.loads:
            reason = "on no worst path to an output"
        elif wired:
            reason = f"wired to output {', '.join(wired)} with no cell"
        else:
            reason = "drives no cell"
        found.append((label, "input", reason))
    return found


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
    from egad.spice.characterise import worker_folder

    key, design, path, vectors, ports_of, cell_paths, corner, variant, thresholds, root, stimulus = args
    return key, simulate_path(design, path, vectors, ports_of, cell_paths, corner, variant,
                              thresholds, worker_folder(Path(root)), *stimulus)


def run_paths(manifest: dict, corners: list, kit_netlist, build: Path, report: Path,
              workers: int | None = None, study: Study = PATH_STUDY) -> PathRun:
    from egad.kit import library as kitlib
    from egad.ageing.runner import aged_path
    from egad.logic.arcs import find_arcs, when_string
    from egad.kit.extract import extracted_path
    from egad.timing.samepath import SamePathError, read_tables, walk

    design, top = Path(study.design), study.top
    run = PathRun(study=study)
    by_name = {corner.name: corner for corner in corners}
    tasks, meta, studied, tables_of = [], {}, {}, {}
    home = study_folder(build, design, top)
    for corner_name, variant, library, label in study_libraries(manifest):
        corner = by_name[corner_name]
        folder = home / f"{variant}_{corner_name}"
        module = map_design(library, folder, design, top)
        mapped = Design(module, top)
        types = sorted({cell["type"] for cell in module["cells"].values()})
        try:
            tables_of[str(library)] = read_tables(Path(library))
        except SamePathError as error:
            raise PathError(str(error)) from None
        transition = run.transitions[str(library)] = study.transition(tables_of[str(library)],
                                                                       types, library)
        try:
            paths = run_sta(library, folder, study, transition)
        except PathError as error:
            raise PathError(f"{design} with {library}: {error}") from None
        # a wired output comes back from OpenSTA as a path with no cell, which is left out
        paths = [path for path in paths if path.stages]
        run.left_out[str(library)] = left_out(mapped, paths)
        if not paths:
            untimed = [f"{port} {reason}" for port, direction, reason in run.left_out[str(library)]
                       if direction == "output"]
            raise PathError(f"{design}: no output of {top} is reached from an input through a cell "
                            f"({', '.join(untimed)})")
        run.mapped[str(library)] = {t: sum(c["type"] == t for c in module["cells"].values()) for t in types}
        arcs_of = {(t, arc.pin, arc.output): arc for t in types for arc in find_arcs(kit_netlist.cell(t))}
        studied[str(library)] = (mapped, folder, arcs_of, types)
        on_paths = {stage.cell for path in paths for stage in path.stages}
        if run.own_design and set(types) - on_paths:
            run.problems.append(f"{library}: no reported path runs through "
                                f"{', '.join(sorted(set(types) - on_paths))}")
        cell_paths = {t: (extracted_path(build / "extracted", t) if variant == "fresh"
                          else aged_path(build, corner_name, t)).resolve() for t in types}
        ports_of = {t: kit_netlist.cell(t).ports for t in types}
        thresholds = kitlib.read_kit(corner_name, types, cache_dir=build / "kit")["thresholds"]
        for number, path in enumerate(paths):
            vectors = side_vectors(stage_states(path, arcs_of))
            key = (str(library), number)
            non_unate = sum(not arcs_of[(s.cell, s.in_pin, s.out_pin)].unate for s in path.stages)
            meta[key] = (corner_name, variant, label, path, sorted({s.cell for s in path.stages}),
                         vectors, non_unate)
            tasks.append((key, mapped, path, vectors, ports_of, cell_paths, corner, variant,
                          thresholds, str(build / "runs"), (transition, study.load_pf)))
    runs = pooled(_task, tasks, workers)

    # the path's own arcs and states, those of its slowest simulated run
    order = {name: k for k, name in enumerate(by_name)}
    same_tasks = []
    for key in sorted(meta, key=lambda k: (order[meta[k][0]], meta[k][1] != "fresh", k[1])):
        corner_name, variant, label, path, cells, vectors, non_unate = meta[key]
        result = PathResult(key[0], corner_name, variant, label, path, cells, vectors, runs[key],
                            non_unate)
        _, folder, arcs_of, _ = studied[key[0]]
        result.whens = ["" if len(arcs_of[(s.cell, s.in_pin, s.out_pin)].states) == 1
                        else when_string(state)
                        for s, state in zip(path.stages, vectors[result.slowest_vector])]
        run.results.append(result)
        same_tasks.append((key, key[0], folder / "mapped.v", path, result.whens,
                           folder / "same" / str(key[1]), study, run.transitions[key[0]]))
    same = pooled(_same_task, same_tasks, workers)

    for (key, *_), result in zip(same_tasks, run.results):
        result.same = same[key]
        mapped, _, _, _ = studied[result.library]
        try:
            result.walk = walk(tables_of[result.library],
                               walk_stages(mapped, result.path, result.whens, study.load_pf),
                               run.transitions[result.library])
        except SamePathError as error:
            raise PathError(f"{result.path.name} with {Path(result.library).name}: {error}") from None
        for miss in result.misses():
            run.problems.append(f"{result.path.name} with {Path(result.library).name} at "
                                f"{result.corner} ({result.variant}, {result.label}): {miss}, "
                                f"{result.simulated_ns:.4f} ns simulated")

    for library, (_, _, _, types) in studied.items():
        if run.own_design:
            run.problems += coverage_problems(library, [r for r in run.results if r.library == library])
        reached = {(s.cell, s.in_pin, s.out_pin, when) for result in run.results
                   if result.library == library for s, when in zip(result.path.stages, result.whens)}
        run.unreached[library] = sorted(key for key in tables_of[library].groups
                                        if key[0] in types and key not in reached)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(paths_report(run, flow.shown(build / "manifest.json")))
    return run


def _short(cell: str) -> str:
    return cell.replace("sky130_fd_sc_hd__", "")


def _pct(value: float) -> str:
    return f"{value * 100:+.1f} %"


def paths_report(run: PathRun, manifest: str = "build/manifest.json") -> str:
    design = flow.shown(run.design)
    command = ("`egad paths` (make libs)" if run.committed
               else f"`egad paths --design {design} --top {run.top}`")
    lines = ["# Timed paths", "",
             f"Generated by {command}. Yosys maps module `{run.top}` of `{design}` onto every "
             f"library that `{manifest}` lists, written or held-back candidate, and OpenSTA "
             "reports the worst path to every output for both output edges with an input transition "
             f"{_stimulus(run)} and a load of {run.study.load_pf * 1e3:g} fF on every output"
             f"{_held(run.study)}. Each "
             "path is then simulated at transistor level on the netlists that were characterised "
             "(extracted, or aged): its cells in a chain, driven by a ramp of the same transition, "
             "with every other gate that the mapped netlist hangs on a path net as real fanout and "
             "the same output load. Each cell's side pins are set to a sensitising state of its arc, "
             "found from the discovered cell functions, that gives the edges STA reports; the "
             f"combinations of those states are run in order, at most {VECTORS}, and the slowest "
             "simulated run is the reference of every figure.", "",
             "Every path is timed twice by OpenSTA. The graph-based figure is the path as OpenSTA "
             "reports it on the mapped design with the library as written, where each pin carries "
             "the worst slew over every timing group that ends there. The same-path figure binds "
             "each instance on the path to a copy of its cell, cut from the library file with every "
             "timing group deleted but the path's own arc and the state of the slowest simulated "
             "run, and leaves the rest of the design as mapped. The table walk looks each stage up "
             "in the written tables at the slew of the stage before it and the load on its own "
             "output (the pin capacitances of the edge plus the set load), with the Liberty's "
             "interpolation, and checks the pruned copies.", "",
             "| figure | against | bound |", "|---|---|---|",
             f"| graph-based STA | simulated | {BOUND * 100:g} %, or {CLASS_BOUND * 100:g} % for a path "
             "with a stage timed at a merged slew |",
             f"| same-path STA | simulated | {SAME_BOUND * 100:g} % |",
             f"| table walk | same-path STA | {WALK_BOUND * 100:g} % |", "",
             "A stage is timed at a merged slew when the input slew that OpenSTA reports for it in "
             f"the graph-based run exceeds the one in the same-path run by more than {MERGED * 100:g} "
             "%, and a path with such a stage belongs to the class of the wider bound. The bound "
             "holds only while the same-path figure holds on the same path. Its reason is measured "
             "on every run and given below as the merged-slew share: graph-based less same-path "
             "delay, over the simulated delay.", ""]
    lines += ["| library | corner | variant | status | cells mapped |", "|---|---|---|---|---|"]
    seen = set()
    for result in run.results:
        if result.library in seen:
            continue
        seen.add(result.library)
        counts = ", ".join(f"{n} {_short(t)}" for t, n in run.mapped.get(result.library, {}).items())
        lines.append(f"| `{flow.shown(result.library)}` | {result.corner} | {result.variant} "
                     f"| {result.label} | {counts} |")
    lines += ["", "| corner | variant | path | cells on the path | non-unate | vectors | graph-based "
              "(ns) | same-path (ns) | walk (ns) | simulated (ns) | graph-based error (bound) | "
              "same-path error | walk against same-path | stages at a merged slew | merged-slew "
              "share | within |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for result in run.results:
        cells = ", ".join(_short(c) for c in result.cells)
        stages = ", ".join(_stage_name(result.path.stages[k]) for k in result.merged_stages) or "none"
        lines.append(f"| {result.corner} | {result.variant} | {result.path.name} | {cells} "
                     f"| {result.non_unate} | {len(result.vectors)} | {result.path.arrival_ns:.4f} "
                     f"| {result.same.arrival_ns:.4f} | {result.walk_ns:.4f} "
                     f"| {result.simulated_ns:.4f} | {_pct(result.error)} ({result.graph_bound * 100:g} %) "
                     f"| {_pct(result.same_error)} | {result.walk_error * 100:+.2f} % | {stages} "
                     f"| {_pct(result.merged_share)} | {'yes' if result.passes else 'no'} |")
    lines.append("")

    lines += ["## Worst of each figure", "",
              "| corner | variant | graph-based | same-path | walk against same-path | paths in the "
              "class | merged-slew share in the class |", "|---|---|---|---|---|---|---|"]
    for corner, variant in dict.fromkeys((r.corner, r.variant) for r in run.results):
        own = [r for r in run.results if (r.corner, r.variant) == (corner, variant)]
        graph = max(own, key=lambda r: abs(r.error))
        same = max(own, key=lambda r: abs(r.same_error))
        walked = max(own, key=lambda r: abs(r.walk_error))
        members = [r for r in own if r.in_class]
        share = (f"{min(r.merged_share for r in members) * 100:+.1f} to "
                 f"{max(r.merged_share for r in members) * 100:+.1f} %" if members else "no path")
        lines.append(f"| {corner} | {variant} | {_pct(graph.error)} ({graph.path.name}) "
                     f"| {_pct(same.same_error)} ({same.path.name}) "
                     f"| {walked.walk_error * 100:+.2f} % ({walked.path.name}) "
                     f"| {len(members)} of {len(own)} | {share} |")
    lines.append("")

    lines += ["## Stages of the paths in the class", "",
              "Input slew of each stage in the graph-based and the same-path run of OpenSTA, and "
              "the stage's delay in ps: same-path STA, table walk and the slowest simulated run, "
              "with the load that the walk used.", "",
              "| corner | variant | path | stage | state | graph-based slew in (ns) | same-path slew "
              "in (ns) | merged | load (fF) | same-path (ps) | walk (ps) | simulated (ps) "
              "| same-path error |", "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for result in (r for r in run.results if r.in_class):
        marked = set(result.merged_stages)
        for k, (stage, same, when, (delay, _, load), simulated) in enumerate(zip(
                result.path.stages, result.same.stages, result.whens, result.walk,
                result.simulated_stages)):
            lines.append(f"| {result.corner} | {result.variant} | {result.path.name} "
                         f"| {_stage_name(stage)} {stage.in_pin}->{stage.out_pin} {stage.out_edge} "
                         f"| {when or 'any'} | {stage.in_slew_ns:.4f} | {same.in_slew_ns:.4f} "
                         f"| {'yes' if k in marked else 'no'} | {load * 1e3:.3f} "
                         f"| {same.delay_ns * 1e3:.1f} | {delay * 1e3:.1f} | {simulated * 1e3:.1f} "
                         f"| {_pct((same.delay_ns - simulated) / simulated)} |")
    lines.append("")

    lines += ["## Timing groups that no same-path run reaches", "",
              "Groups of the mapped cells that lie on no reported path in the state of its slowest "
              "run. They reach the graph-based figure only through the merged slews.", ""]
    for library, groups in run.unreached.items():
        text = ", ".join(f"{_short(cell)} {pin}->{output}" + (f" {when}" if when else "")
                         for cell, pin, output, when in groups) or "none"
        lines += [f"- `{flow.shown(library)}`: {len(groups)} groups: {text}"]
    lines.append("")

    lines += ["## Ports on no timed path", "",
              "An output that no path from an input reaches through a cell is left out of the study. "
              "An input from which no reported path starts is listed too, because OpenSTA reports "
              "only the worst path to each output.", ""]
    rows = []
    for library, ports in run.left_out.items():
        grouped = {}
        for port, direction, reason in ports:
            grouped.setdefault((direction, reason), []).append(port)
        rows += [f"| `{flow.shown(library)}` | {direction} | {reason} | {', '.join(names)} |"
                 for (direction, reason), names in grouped.items()]
    lines += (["| library | direction | reason | ports |", "|---|---|---|---|"] + rows if rows
              else ["Every port is on a timed path of every library."])
    lines.append("")
    return "\n".join(lines)


def _stimulus(run: PathRun) -> str:
    if run.study.transition_ns is not None:
        return f"of {run.study.transition_ns:g} ns"
    by_corner = {}
    for result in run.results:
        by_corner.setdefault(result.corner, set()).add(run.transitions[result.library])
    values = ", ".join(f"{' and '.join(f'{value:g}' for value in sorted(found))} ns at {corner}"
                       for corner, found in by_corner.items())
    return f"at the top of the input-transition axis of the mapped cells' tables ({values})"


def _held(study: Study) -> str:
    if not study.case:
        return ""
    held = _listed([f"`{port}` at {level}" for port, level in study.case])
    return f", {held} by case analysis"


def _stage_name(stage: Stage) -> str:
    return f"{stage.instance} {_short(stage.cell)}"
