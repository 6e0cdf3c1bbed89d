from __future__ import annotations

import multiprocessing
import os
import signal
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from egad.spice import measure
from egad.spice.ngspice import (Session, SimulationError, deck_template, model_lines,
                                prepare_run_folder)
from egad.spice.rawfile import RawFileError, read_raw

NS = 1e-9
PF = 1e-12

# Window rule: ramp plus a multiple of the expected tail, doubled at most three times.
TAIL_FACTOR = 3.0
TAIL_FLOOR = 10e-12
MARGIN = 50e-12
FIRST_TAIL = {"tt": 0.3e-9, "ss": 1.0e-9}
STEPS_PER_WINDOW = 400
DOUBLINGS = 3
RELTOL = 1e-4


class PointFailure(Exception):
    pass


@dataclass
class TableJob:
    cell: str
    corner: str
    process: str
    vdd: float
    temp: float
    variant: str
    netlist: str
    ports: list
    pin: str
    output: str
    state: dict
    in_edge: str
    out_edge: str
    index_1: list                 # input transition, ns
    index_2: list                 # load, pF
    thresholds: dict
    label: str = ""

    def name(self) -> str:
        side = " ".join(f"{pin}={value}" for pin, value in self.state.items()) or "no side input"
        return f"{self.cell} {self.pin}->{self.output} {self.in_edge} ({side}) at {self.corner} ({self.variant})"


@dataclass
class TableResult:
    job: TableJob
    delay: list                   # ns, [slew][load]
    slew: list                    # ns
    capacitance: list             # pF, charge to the delay threshold at the switching input
    windows: list = field(default_factory=list)
    seconds: float = 0.0


# DECK

def side_sources(job: TableJob) -> str:
    lines = []
    for pin, value in job.state.items():
        level = job.vdd if value else 0.0
        lines.append(f"vside_{pin.lower()} {pin.lower()} 0 {level:g}")
    return "\n".join(lines)


def write_deck(job: TableJob, folder: Path) -> Path:
    v_start = 0.0 if job.in_edge == "rise" else job.vdd
    text = deck_template("transition.sp").substitute(
        cell=job.cell, pin=job.pin, output=job.output, edge=job.in_edge,
        corner=job.corner, variant=job.variant, models=model_lines(job.process),
        temp=f"{job.temp:g}", vdd=f"{job.vdd:g}", netlist=job.netlist,
        ports=" ".join(port.lower() for port in job.ports),
        side_sources=side_sources(job), pin_node=job.pin.lower(),
        output_node=job.output.lower(), v_start=f"{v_start:g}", reltol=f"{RELTOL:g}")
    deck = folder / "transition.sp"
    deck.write_text(text)
    return deck


# POINT

def ramp_points(job: TableJob, slew_ns: float, t0: float) -> list:
    edge = job.in_edge
    return measure.ramp(slew_ns * NS, job.thresholds["slew_derate_from_library"],
                        job.thresholds[f"slew_lower_threshold_pct_{edge}"],
                        job.thresholds[f"slew_upper_threshold_pct_{edge}"],
                        job.vdd, edge, t0)


def settle_threshold(job: TableJob) -> float:
    edge = job.out_edge
    far = "upper" if edge == "rise" else "lower"
    return job.thresholds[f"slew_{far}_threshold_pct_{edge}"]


def measure_point(job: TableJob, plot, ramp_end: float):
    time = plot["time"]
    vout = plot[f"v({job.output.lower()})"]
    delay, slew = measure.measure_point(time, plot[f"v({job.pin.lower()})"], vout, job.vdd,
                                        job.thresholds, job.in_edge, job.out_edge)
    level = job.vdd * settle_threshold(job) / 100.0
    settled = measure.last_crossing(time, vout, level, job.out_edge)
    capacitance = measure.threshold_capacitance(
        time, plot[f"v({job.pin.lower()})"], plot["i(vin)"], job.vdd, job.in_edge,
        job.thresholds[f"input_threshold_pct_{job.in_edge}"])
    return delay, slew, capacitance, settled - ramp_end


def simulate_point(session: Session, job: TableJob, folder: Path, slew_ns: float,
                   load_pf: float, tail: float):
    full = slew_ns * NS * job.thresholds["slew_derate_from_library"] * 100.0 / (
        job.thresholds[f"slew_upper_threshold_pct_{job.in_edge}"]
        - job.thresholds[f"slew_lower_threshold_pct_{job.in_edge}"])
    t0 = 0.1 * full + 20e-12
    points = ramp_points(job, slew_ns, t0)
    pwl = " ".join(f"{t:.6e} {v:.6g}" for t, v in points)
    window = t0 + full + TAIL_FACTOR * max(tail, TAIL_FLOOR) + MARGIN
    raw = folder / "point.raw"
    nodes = [f"v({job.pin.lower()})", f"v({job.output.lower()})", "i(vin)"]
    last_error = None
    for _ in range(DOUBLINGS + 1):
        if raw.exists():
            raw.unlink()
        try:
            session.run([
                "destroy all",
                f"alter @vin[pwl] = [ {pwl} 1 {points[-1][1]:.6g} ]",
                f"alter cload = {load_pf * PF:.6e}",
                f"tran {window / 1000:.4e} {window:.6e} 0 {window / STEPS_PER_WINDOW:.4e}",
                f"write point.raw {' '.join(nodes)}",
            ])
            if not raw.exists():
                raise SimulationError("no raw file written")
            plot = read_raw(raw)[0]
            raw.unlink()
        except (SimulationError, RawFileError) as error:
            raise PointFailure(f"{job.name()}: input transition {slew_ns} ns, load {load_pf} pF: "
                               f"{error}") from None
        try:
            delay, slew, capacitance, tail_seen = measure_point(job, plot, t0 + full)
            return delay / NS, slew / NS, capacitance / PF, tail_seen, window
        except measure.NoCrossing as error:
            last_error = error
            window *= 2.0
    raise PointFailure(f"{job.name()}: output does not cross at input transition {slew_ns} ns, "
                       f"load {load_pf} pF after {DOUBLINGS} doublings of the window ({last_error})")


def run_table(job: TableJob, folder: Path) -> TableResult:
    prepare_run_folder(folder)
    deck = write_deck(job, folder)
    rows = len(job.index_1)
    cols = len(job.index_2)
    delay = np.full((rows, cols), np.nan)
    slew = np.full((rows, cols), np.nan)
    capacitance = np.full((rows, cols), np.nan)
    windows = np.full((rows, cols), np.nan)
    row_tail = FIRST_TAIL.get(job.process, FIRST_TAIL["ss"])
    try:
        session = Session(deck, folder)
    except SimulationError as error:
        raise PointFailure(f"{job.name()}: first point (input transition {job.index_1[0]} ns, "
                           f"load {job.index_2[0]} pF) not run, the deck does not load: "
                           f"{error}") from None
    with session:
        for i, slew_ns in enumerate(job.index_1):
            tail = row_tail
            previous_load = job.index_2[0]
            for j, load_pf in enumerate(job.index_2):
                scaled = tail * (load_pf + 0.002) / (previous_load + 0.002)
                d, s, c, tail_seen, window = simulate_point(session, job, folder, slew_ns,
                                                            load_pf, scaled)
                delay[i, j], slew[i, j], capacitance[i, j], windows[i, j] = d, s, c, window
                tail = max(tail_seen, TAIL_FLOOR)
                previous_load = load_pf
                if j == 0:
                    row_tail = tail
    return TableResult(job, delay.tolist(), slew.tolist(), capacitance.tolist(), windows.tolist())


# POOL

class Progress:
    """Tables done out of total on a terminal, and one line per finished cell anywhere."""

    def __init__(self, jobs: list, title: str, stream=None):
        self.stream = stream if stream is not None else sys.stderr
        self.tty = bool(getattr(self.stream, "isatty", lambda: False)())
        self.title = title
        self.total = len(jobs)
        self.count = 0
        self.left = {}
        for job in jobs:
            self.left[job.cell] = self.left.get(job.cell, 0) + 1
        self.slowest = {}
        self.worst = None

    def done(self, result):
        self.count += 1
        cell = result.job.cell
        self.left[cell] -= 1
        entry = (result.seconds, result.job.label)
        if cell not in self.slowest or entry > self.slowest[cell]:
            self.slowest[cell] = entry
        if self.worst is None or entry[0] > self.worst[0]:
            self.worst = (result.seconds, f"{cell} {result.job.label}")
        if self.tty:
            self.stream.write(f"\r{self.title}: {self.count}/{self.total} tables, slowest "
                              f"{self.worst[0]:.1f} s ({self.worst[1]})\033[K")
        if self.left[cell] == 0:
            seconds, label = self.slowest[cell]
            line = f"{self.title}: {cell} done, slowest table {seconds:.1f} s ({label})"
            self.stream.write(f"\r{line}\033[K\n" if self.tty else line + "\n")
        self.stream.flush()


def worker_count(value=None) -> int:
    """Workers from the argument, else EGAD_JOBS, else every core."""
    source = "--jobs" if value is not None else "EGAD_JOBS"
    if value is None:
        value = os.environ.get("EGAD_JOBS")
        if value is None:
            return os.cpu_count() or 1
    try:
        count = int(str(value).strip())
    except ValueError:
        raise ValueError(f"{source} is {value!r}, not a whole number") from None
    if count < 1:
        raise ValueError(f"{source} is {value!r}, not 1 or more")
    return count


def worker_folder(root: Path) -> Path:
    identity = multiprocessing.current_process()._identity
    index = identity[0] if identity else 0
    return root / f"w{index}"


def _timed(job: TableJob, folder: Path) -> TableResult:
    start = time.monotonic()
    result = run_table(job, folder)
    result.seconds = time.monotonic() - start
    return result


def _pool_task(args):
    index, job, root = args
    return index, _timed(job, worker_folder(Path(root)))


def _quiet_worker():
    # Ctrl-C goes to the whole group; the parent alone answers it and ends the pool.
    signal.signal(signal.SIGINT, signal.SIG_IGN)


def pooled(function, tasks: list, workers) -> dict:
    """function over the tasks in a pool of workers; each task's key to its value."""
    count = min(worker_count(workers), len(tasks))
    if count <= 1:
        return dict(function(task) for task in tasks)
    found = {}
    context = multiprocessing.get_context("fork")
    with context.Pool(count, initializer=_quiet_worker) as pool:
        for key, value in pool.imap_unordered(function, tasks, chunksize=1):
            found[key] = value
    return found


def run_jobs(jobs: list, runs_root: Path, workers: int | None = None,
             progress: Progress | None = None) -> list:
    workers = worker_count(workers)
    results = [None] * len(jobs)
    try:
        if workers <= 1 or len(jobs) <= 1:
            for index, job in enumerate(jobs):
                results[index] = _timed(job, runs_root / "w0")
                if progress:
                    progress.done(results[index])
        else:
            tasks = [(index, job, str(runs_root)) for index, job in enumerate(jobs)]
            context = multiprocessing.get_context("fork")
            with context.Pool(min(workers, len(jobs)), initializer=_quiet_worker) as pool:
                for index, result in pool.imap_unordered(_pool_task, tasks, chunksize=1):
                    results[index] = result
                    if progress:
                        progress.done(result)
    finally:
        for stale in Path(runs_root).glob("w*/*.raw"):
            stale.unlink(missing_ok=True)
    return results
