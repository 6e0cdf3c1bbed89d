from __future__ import annotations

import csv
import hashlib
import json
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CANDIDATES = "signoff/candidates.toml"
CANDIDATES_AGED = "signoff/candidates_aged.toml"
CHECKS = ("reference", "arcs")
BINS = (-30.0, -20.0, -10.0, -5.0, 0.0, 5.0, 10.0, 20.0, 30.0)  # signed error, %
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class ReleaseError(Exception):
    pass


def sha256(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def relative(path: Path) -> str:
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# CANDIDATES RUN

def run_candidates(config: str = CANDIDATES, checks: tuple = CHECKS, signoff: str = "signoff") -> tuple:
    """signoff on the candidates; its exit code, report.json (or None) and last line."""
    if shutil.which(signoff) is None:
        raise ReleaseError(f"{signoff} not found on PATH")
    name = Path(config).stem
    report = ROOT / "build" / "signoff" / name / "report.json"
    report.unlink(missing_ok=True)
    run = subprocess.run([signoff, "run", config, "--only", ",".join(checks)], cwd=ROOT,
                         capture_output=True, text=True)
    lines = [line for line in run.stdout.splitlines() if line.strip()]
    last = lines[-1] if lines else ""
    data = None
    if report.is_file():
        try:
            data = json.loads(report.read_text())
        except json.JSONDecodeError:
            data = None
    return run.returncode, data, last, run.stdout


@dataclass
class Judgement:
    problems: list = field(default_factory=list)
    medians: dict = field(default_factory=dict)      # corner -> %
    reference: dict = field(default_factory=dict)    # corner -> item
    failed: list = field(default_factory=list)

    @property
    def accepted(self) -> bool:
        return not self.problems


def judge(report: dict | None, exit_code: int, corners: list, inputs: dict,
          checks: tuple = CHECKS) -> Judgement:
    """Accept the candidates run when its only failures are the held-back corners' medians.

    inputs maps each candidate library, relative to the project, to its sha256. Without
    the reference check (the aged candidates) no item may fail.
    """
    result = Judgement()
    if exit_code not in (0, 1):
        result.problems.append(f"signoff exited with {exit_code}")
    if not isinstance(report, dict):
        result.problems.append("signoff wrote no readable report.json")
        return result

    seen = report.get("inputs") or {}
    for path, digest in inputs.items():
        if seen.get(path) != digest:
            result.problems.append(f"report.json was not made from the candidate {path} just built")

    wanted = checks
    checks = report.get("checks") or {}
    for name in wanted:
        if name not in checks or not checks[name].get("items"):
            result.problems.append(f"report.json has no items of check {name}")
    arcs = (checks.get("arcs") or {}).get("items") or []
    for corner in corners:
        if "arcs" in wanted and not any(str(i.get("name", "")).split("/")[1:2] == [corner.name]
                                        for i in arcs):
            result.problems.append(f"arcs check has no item at {corner.name}")

    for name, check in checks.items():
        items = check.get("items") or []
        for item in items:
            status = item.get("status")
            if status == "fail":
                result.failed.append(f"{name}:{item.get('name')}")
            elif status not in ("pass", "n/a"):
                result.problems.append(f"{name}:{item.get('name')} has status {status!r}")
        if check.get("status") == "fail" and not any(i.get("status") == "fail" for i in items):
            result.problems.append(f"check {name} failed with no failing item")

    figures = report.get("figures") or {}
    expected = []
    for corner in corners if "reference" in wanted else []:
        items = [item for item in (checks.get("reference") or {}).get("items") or []
                 if str(item.get("name", "")).startswith(f"{corner.name}/")]
        if len(items) != 1:
            result.problems.append(f"reference check has {len(items)} items for {corner.name}")
            continue
        item = items[0]
        result.reference[corner.name] = item
        for key, value in figures.items():
            if key.startswith(f"kit_median_error_{corner.name}_") and key.endswith("_pct"):
                result.medians[corner.name] = value
        if corner.held_back:
            expected.append(f"reference:{item['name']}")
            if item.get("status") == "pass":
                result.problems.append(
                    f"held-back corner {corner.name} now meets its bound ({item.get('text')}); "
                    "restore its lib and take its pending row off")

    strangers = [name for name in result.failed if name not in expected]
    if strangers:
        result.problems.append(f"failed items outside the held-back medians: {', '.join(strangers)}")
    if exit_code == 1 and not result.failed:
        result.problems.append("signoff exited with 1 and no item failed")
    if exit_code == 0 and result.failed:
        result.problems.append("signoff exited with 0 although items failed")
    return result


# FIGURES FOR THE CORNERS REPORT

def read_reference(path: Path) -> list:
    if not path.is_file():
        raise ReleaseError(f"reference table {path} not found")
    rows = []
    with path.open() as handle:
        reader = csv.DictReader(handle)
        needed = {"cell", "arc", "table", "index", "own_ps", "kit_ps"}
        if not reader.fieldnames or not needed <= set(reader.fieldnames):
            raise ReleaseError(f"{path}: columns {reader.fieldnames} lack {sorted(needed)}")
        for number, row in enumerate(reader, 2):
            try:
                own, kit = float(row["own_ps"]), float(row["kit_ps"])
                index = [int(part) for part in row["index"].split()]
            except ValueError:
                raise ReleaseError(f"{path}:{number}: unreadable row {row}") from None
            if len(index) != 2 or row["table"] not in TABLES or kit == 0.0:
                raise ReleaseError(f"{path}:{number}: unexpected row {row}")
            rows.append({**row, "own": own, "kit": kit, "i": index[0], "j": index[1],
                         "error": 100.0 * (own - kit) / abs(kit)})
    if not rows:
        raise ReleaseError(f"{path}: no entries")
    return rows


def histogram(errors: list) -> list:
    """Counts per bin of BINS, with an open bin at either end."""
    counts = [0] * (len(BINS) + 1)
    for error in errors:
        counts[int(np.searchsorted(BINS, error, side="right"))] += 1
    return counts


def bin_labels() -> list:
    edges = [f"{edge:g}" for edge in BINS]
    return ([f"< {edges[0]}"] + [f"{a} to {b}" for a, b in zip(edges, edges[1:])]
            + [f">= {edges[-1]}"])


def arc_errors(report: dict, corner: str) -> dict:
    """Worst relative error of the arcs items, on and between grid points, delay and slew."""
    worst = {}
    for item in (report.get("checks", {}).get("arcs") or {}).get("items") or []:
        parts = str(item.get("name", "")).split("/")
        if len(parts) < 4 or parts[1] != corner or parts[2] not in ("delay", "slew"):
            continue
        table = item.get("table_ps")
        runs = item.get("ngspice_ps") or []
        if table is None or not runs:
            continue
        low, high = min(runs), max(runs)
        nearest = min(max(table, low), high)
        miss = table - nearest
        error = abs(miss) / abs(nearest) * 100.0 if nearest else float("inf")
        key = (parts[2], "between" if parts[-1] == "between" else "on")
        if key not in worst or error > worst[key][0]:
            worst[key] = (error, abs(miss), f"{parts[0]} {parts[3]} {parts[4] if len(parts) > 4 else ''}".strip())
    return worst


def senses(netlist, cells: list) -> dict:
    """The timing_sense written for each timing group, keyed as signoff's tables name arcs.

    A unate arc is "A1-Y"; a state of a non-unate arc is "A-Y@!B", with its own sense.
    """
    from egad.arcs import find_arcs

    result = {}
    for cell in cells:
        for arc in find_arcs(netlist.cell(cell)):
            name = f"{arc.pin}-{arc.output}"
            if arc.unate:
                result[(cell, name)] = arc.sense
            else:
                for number, sense in enumerate(arc.state_senses):
                    result[(cell, f"{name}@{arc.when(number)}")] = sense
    return result


def _median(values: list) -> str:
    return f"{np.median(values):+.2f}" if values else "none"


def corners_report(judgement: Judgement, report: dict, rows_of: dict, sense_of: dict,
                   corners: list, run: str, aged: dict | None = None) -> str:
    lines = ["# Corners", "",
             f"Generated by `egad release` (make libs) from {run}. The kit median and the arcs "
             "items are signoff's. The histograms and the breakdown are taken here from "
             "signoff's reference tables, as the signed error of our entry against the kit's, "
             "(own - kit) / kit.", "",
             "| corner | kit median | signoff's reference item | released |", "|---|---|---|---|"]
    for corner in corners:
        item = judgement.reference.get(corner.name, {})
        median = judgement.medians.get(corner.name)
        released = f"held back: {corner.held_back}" if corner.held_back else "yes"
        lines.append(f"| {corner.name} | {median:.2f} % | {item.get('status', 'missing')}: "
                     f"{item.get('text', '')} | {released} |" if median is not None else
                     f"| {corner.name} | missing | missing | {released} |")
    lines += ["", "## Tables against direct runs", "",
              "Worst error of signoff's arcs items, on a grid point and between grid points, "
              "against the nearest ngspice figure of the states that the item allows.", "",
              "| corner | variant | figure | on a grid point | between grid points |",
              "|---|---|---|---|---|"]
    variants = [("fresh", report)] + ([("aged", aged)] if aged is not None else [])
    for (variant, source), corner in ((pair, corner) for pair in variants for corner in corners):
        worst = arc_errors(source, corner.name)
        for kind in ("delay", "slew"):
            cells = []
            for where in ("on", "between"):
                if (kind, where) in worst:
                    error, miss, label = worst[(kind, where)]
                    cells.append(f"{error:.2f} % ({miss:.2f} ps), {label}")
                else:
                    cells.append("no item")
            lines.append(f"| {corner.name} | {variant} | {kind} | {cells[0]} | {cells[1]} |")
    lines.append("")

    labels = bin_labels()
    for corner in corners:
        rows = rows_of.get(corner.name) or []
        lines += [f"## Histograms at {corner.name}", "",
                  f"{len(rows)} entries. Bins are signed error in %.", "",
                  "| class | " + " | ".join(labels) + " | median |",
                  "|---|" + "---|" * (len(labels) + 1)]
        classes = [(table, [r["error"] for r in rows if r["table"] == table]) for table in TABLES]
        unknown = sorted({f"{r['cell']} {r['arc']}" for r in rows if (r["cell"], r["arc"]) not in sense_of})
        if unknown:
            raise ReleaseError(f"reference table at {corner.name} names arcs we did not write: "
                               f"{', '.join(unknown[:3])}")
        for sense in ("positive_unate", "negative_unate"):
            classes.append((sense, [r["error"] for r in rows if sense_of[(r["cell"], r["arc"])] == sense]))
        classes.append(("states of non-unate arcs", [r["error"] for r in rows if "@" in r["arc"]]))
        for name, errors in classes:
            if errors:
                lines.append(f"| {name} | " + " | ".join(map(str, histogram(errors)))
                             + f" | {_median(errors)} |")
        lines.append("")

        # grids differ between cells, so the largest index is taken per cell
        last_i, last_j = {}, {}
        for r in rows:
            last_i[r["cell"]] = max(last_i.get(r["cell"], 0), r["i"])
            last_j[r["cell"]] = max(last_j.get(r["cell"], 0), r["j"])
        groups = [
            ("rise output", [r for r in rows if r["table"] in ("cell_rise", "rise_transition")]),
            ("fall output", [r for r in rows if r["table"] in ("cell_fall", "fall_transition")]),
            ("smallest slew", [r for r in rows if r["i"] == 0]),
            ("largest slew", [r for r in rows if r["i"] == last_i[r["cell"]]]),
            ("smallest load", [r for r in rows if r["j"] == 0]),
            ("largest load", [r for r in rows if r["j"] == last_j[r["cell"]]]),
        ]
        for cell in dict.fromkeys(r["cell"] for r in rows):
            groups.append((cell, [r for r in rows if r["cell"] == cell]))
        lines += [f"Signed breakdown at {corner.name} (median signed error, %):", "",
                  "| group | entries | median | share faster than the kit |", "|---|---|---|---|"]
        for name, members in groups:
            errors = [r["error"] for r in members]
            faster = sum(e < 0 for e in errors) / len(errors) * 100 if errors else 0.0
            lines.append(f"| {name} | {len(errors)} | {_median(errors)} | {faster:.0f} % |")
        lines.append("")
    return "\n".join(lines)


def histogram_pictures(rows_of: dict, folder: Path) -> list:
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    written = []
    folder.mkdir(parents=True, exist_ok=True)
    for corner, rows in rows_of.items():
        figure, axes = pyplot.subplots(2, 2, figsize=(9, 6), sharex=True)
        for axis, table in zip(axes.flat, TABLES):
            errors = [r["error"] for r in rows if r["table"] == table]
            axis.hist(np.clip(errors, -60, 60), bins=48, range=(-60, 60))
            axis.set_title(f"{table} ({len(errors)} entries)")
            axis.axvline(0.0, color="black", linewidth=0.8)
        for axis in axes[1]:
            axis.set_xlabel("own against kit, %")
        figure.suptitle(f"{corner}: signed error against the kit's tables")
        figure.tight_layout()
        path = folder / f"histogram_{corner}.png"
        figure.savefig(path, dpi=90)
        pyplot.close(figure)
        written.append(path)
    return written
