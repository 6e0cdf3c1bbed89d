from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from egad import flow
from egad.ageing.agednet import offset_net
from egad.kit.netlist import NetlistError, read_netlist, subckt_text
from egad.spice.ngspice import Session, deck_template, model_lines, prepare_run_folder
from egad.spice.rawfile import read_raw

VDS = 0.050                        # V, magnitude
CURRENT_PER_SQUARE = 100e-9        # A, times W/L
STEP = 0.5e-3                      # V, sweep step
STEP_LIMIT = 1.0e-3                # V
SWEEP_SPAN = 1.8                   # V of |Vgs|
TOLERANCE = 2.0e-3                 # V


class IdVgError(Exception):
    pass


# THRESHOLD

def threshold(vgs_abs, id_abs, w_over_l: float) -> float:
    """|Vgs| where |Id| first reaches 100 nA * W/L, interpolated in log |Id|."""
    x = np.asarray(vgs_abs, dtype=float)
    y = np.asarray(id_abs, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or len(x) < 2:
        raise IdVgError(f"sweep of {x.shape} gate and {y.shape} current points")
    if not (np.isfinite(x).all() and np.isfinite(y).all()):
        raise IdVgError("sweep holds a value that is not finite")
    steps = np.diff(x)
    if (steps <= 0).any():
        raise IdVgError("sweep |Vgs| does not increase")
    if steps.max() > STEP_LIMIT * (1 + 1e-9):
        raise IdVgError(f"sweep step {steps.max() * 1e3:.3f} mV over {STEP_LIMIT * 1e3:g} mV")
    if not w_over_l > 0:
        raise IdVgError(f"W/L {w_over_l} is not above 0")
    level = CURRENT_PER_SQUARE * w_over_l
    above = np.nonzero(y >= level)[0]
    if len(above) == 0:
        raise IdVgError(f"|Id| never reaches {level:.3e} A in the sweep")
    k = above[0]
    if k == 0:
        raise IdVgError(f"|Id| is already {y[0]:.3e} A at the start of the sweep")
    low, high = y[k - 1], y[k]
    if low <= 0:
        raise IdVgError(f"|Id| is {low} A next to the crossing, no log to take")
    share = (np.log(level) - np.log(low)) / (np.log(high) - np.log(low))
    return float(x[k - 1] + share * (x[k] - x[k - 1]))


def within(target: float, measured: float) -> bool:
    return abs(measured - target) <= TOLERANCE


# BENCH

@dataclass
class IdVgResult:
    cell: str
    corner: str
    device: str                    # extracted instance
    target: float                  # V
    fresh: float                   # |Vth|, V
    aged: float
    schematic: str = ""
    kind: str = "pmos"
    fresh_on: float = 0.0          # |Id| at |Vgs| = VDD, A
    aged_on: float = 0.0

    @property
    def measured(self) -> float:
        return self.aged - self.fresh

    @property
    def error(self) -> float:
        return self.measured - self.target

    @property
    def passes(self) -> bool:
        return within(self.target, self.measured)


def _line(name: str, nodes: tuple, model: str, params: dict) -> str:
    return " ".join([name, *nodes, model] + [f"{key}={value}" for key, value in params.items()])


def check_against_extracted(aged_path: Path, extracted_path: Path, cell: str):
    """The aged netlist is its extracted netlist with moved gates and their offset sources only."""
    try:
        extracted = read_netlist(extracted_path).cell(cell)
    except (NetlistError, FileNotFoundError, KeyError) as error:
        raise IdVgError(f"extracted netlist of {cell}: {error}; run "
                        f"{flow.command('extract', '--cells', cell)}") from None
    devices = {device.line: device for device in extracted.devices}
    expected = subckt_text(extracted).splitlines()
    aged = Path(aged_path).read_text().splitlines()
    row = 0
    while row < len(aged) and aged[row].startswith("*") and not expected[0].startswith("*"):
        row += 1
    for offset, line in enumerate(expected):
        if row >= len(aged):
            raise IdVgError(f"{aged_path}: ends before line {extracted.line + offset} of "
                            f"{extracted_path} ('{line.strip()}')")
        if aged[row] == line:
            row += 1
            continue
        device = devices.get(extracted.line + offset)
        words = line.split()
        if device is not None and len(words) > 2:
            net = offset_net(device.gate, device.name)
            moved = words[:2] + [net] + words[3:]
            source = aged[row + 1].split() if row + 1 < len(aged) else []
            if (aged[row].split() == moved and len(source) == 5 and source[0].startswith("V")
                    and source[1:3] == [net, device.gate] and source[3] == "DC"):
                row += 2
                continue
        raise IdVgError(f"{aged_path}:{row + 1}: '{aged[row].strip()}' differs from line "
                        f"{extracted.line + offset} of {extracted_path} ('{line.strip()}') by more "
                        "than a moved gate and its offset source")
    if row != len(aged):
        raise IdVgError(f"{aged_path}:{row + 1}: '{aged[row].strip()}' follows the end of the cell")


def aged_devices(aged_path: Path, cell: str, targets: dict) -> list:
    """(device, offset source) pairs of the aged netlist, checked against the targets."""
    subckt = read_netlist(aged_path).cell(cell)
    sources = {element.nodes[0]: element for element in subckt.sources()}
    pairs = []
    for device in subckt.devices:
        source = sources.pop(device.gate, None)
        target = targets.get(device.name, 0.0)
        if source is None:
            if target > 0:
                raise IdVgError(f"{aged_path}: {device.name} has a target of "
                                f"{target * 1e3:.3f} mV but no offset source")
            continue
        if device.kind not in ("pmos", "nmos"):
            raise IdVgError(f"{aged_path}: offset source {source.name} on {device.kind} {device.name}")
        if target <= 0:
            raise IdVgError(f"{aged_path}: {device.name} carries {source.name} but has no target")
        pairs.append((device, source))
    if sources:
        raise IdVgError(f"{aged_path}: offset sources on no device: "
                        f"{', '.join(element.name for element in sources.values())}")
    return pairs


def bench_lines(pairs: list, vdd: float) -> str:
    """Each device beside its aged copy. Node g is swept down from VDD and gn = VDD - g rises
    from 0, so that |Vgs| is the same for a PMOS on g and an NMOS on gn."""
    lines = []
    for device, source in pairs:
        tag = device.name.lower()
        params = dict(device.params)
        if device.kind == "pmos":
            drain, gate, body_source = vdd - VDS, "g", ("s", "b")
        else:
            drain, gate, body_source = VDS, "gn", ("0", "0")
        lines += [f"* {device.name} ({device.kind.upper()})",
                  f"vdf_{tag} df_{tag} 0 {drain:.6g}",
                  f"vda_{tag} da_{tag} 0 {drain:.6g}",
                  _line(f"{device.name}_fresh", (f"df_{tag}", gate, body_source[0], body_source[1]),
                        device.model, params),
                  _line(device.name, (f"da_{tag}", f"ga_{tag}", body_source[0], body_source[1]),
                        device.model, params),
                  f"{source.name} ga_{tag} {gate} DC {source.value:.9e}"]
    return "\n".join(lines)


def check_cell(cell: str, aged_path: Path, extracted_path: Path, targets: dict, corner,
               folder: Path, labels: dict | None = None) -> list:
    check_against_extracted(aged_path, extracted_path, cell)
    pairs = aged_devices(aged_path, cell, targets)
    if not pairs:
        return []
    prepare_run_folder(folder)
    vsource = corner.vdd
    text = deck_template("idvg.sp").substitute(
        cell=cell, corner=corner.name, models=model_lines(corner.process),
        temp=f"{corner.temp:g}", vsource=f"{vsource:g}",
        benches=bench_lines(pairs, vsource))
    deck = folder / "idvg.sp"
    deck.write_text(text)
    raw = folder / "idvg.raw"
    if raw.exists():
        raw.unlink()
    with Session(deck, folder) as session:
        session.run([f"dc vgate {vsource:.6g} {vsource - SWEEP_SPAN:.6g} {-STEP:.6g}",
                     "write idvg.raw"])
    if not raw.exists():
        raise IdVgError(f"{cell} at {corner.name}: no sweep written")
    plot = read_raw(raw)[0]
    raw.unlink()

    gate = vsource - np.asarray(plot["v(g)"])
    order = np.argsort(gate)
    results = []
    for device, _ in pairs:
        tag = device.name.lower()
        ratio = device.w / device.l
        try:
            fresh_id = np.abs(plot[f"i(vdf_{tag})"])[order]
            aged_id = np.abs(plot[f"i(vda_{tag})"])[order]
            fresh = threshold(gate[order], fresh_id, ratio)
            aged = threshold(gate[order], aged_id, ratio)
        except (IdVgError, KeyError) as error:
            raise IdVgError(f"{cell} {device.name} at {corner.name}: {error}") from None
        on = int(np.argmin(np.abs(gate[order] - vsource)))
        results.append(IdVgResult(cell, corner.name, device.name, targets[device.name],
                                  fresh, aged, (labels or {}).get(device.name, device.name),
                                  device.kind, float(fresh_id[on]), float(aged_id[on])))
    return results


# REPORT

def coverage_note(cells: list, left_out: list, kept: list, folder: str, remedy: str) -> str:
    """The cells this run swept, and the listed cells its report leaves out."""
    if not left_out:
        return ""
    missing = [cell for cell in left_out if cell not in kept]
    text = (f"This run swept the aged devices of {', '.join(cells)}. The report covers part of "
            "the cell list.")
    if kept:
        text += (f" The aged netlists of {', '.join(kept)} in `{folder}` were not swept by this "
                 "run.")
    if missing:
        text += (f" {', '.join(missing)} {'has' if len(missing) == 1 else 'have'} no aged "
                 f"netlist in `{folder}` at every corner.")
    return text + f" Run `{remedy}` to sweep the whole list in one report."


def idvg_report(results: list, corners: list, aged_folder: str = "build/aged",
                note: str = "") -> str:
    lines = ["# Id-Vg check of the aged devices", "",
             f"Generated by `egad idvg` from the aged netlists under `{aged_folder}/`, which are the "
             "netlists of signoff extract with offset sources added.", "",
             *([note, ""] if note else []),
             f"Each aged device, PMOS or NMOS, is swept in a bench with its own instance line and "
             f"offset source from the aged netlist, next to the same device without the source, at "
             f"|Vds| = {VDS * 1e3:g} mV and a step of {STEP * 1e3:g} mV. |Vth| is taken where "
             f"|Id| = {CURRENT_PER_SQUARE * 1e9:g} nA times W/L, interpolated in log |Id|. The "
             f"measured shift, which is positive for a weaker device of either kind, must equal "
             f"the summed target within {TOLERANCE * 1e3:g} mV.", "",
             "| corner | kind | devices | worst error (mV) | misses |", "|---|---|---|---|---|"]
    for corner in corners:
        for kind in dict.fromkeys(r.kind for r in results):
            own = [r for r in results if r.corner == corner and r.kind == kind]
            worst = max((abs(r.error) for r in own), default=0.0)
            lines.append(f"| {corner} | {kind.upper()} | {len(own)} | {worst * 1e3:.4f} "
                         f"| {sum(not r.passes for r in own)} |")
    lines += ["", "| cell | corner | group | extracted | kind | fresh abs(Vth) (V) | target (mV) "
              "| measured (mV) | error (mV) | within bound |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for r in results:
        lines.append(f"| {r.cell} | {r.corner} | {r.schematic} | {r.device} | {r.kind.upper()} "
                     f"| {r.fresh:.4f} | {r.target * 1e3:.3f} | {r.measured * 1e3:.3f} "
                     f"| {r.error * 1e3:+.4f} | {'yes' if r.passes else 'no'} |")
    lines.append("")
    return "\n".join(lines)
