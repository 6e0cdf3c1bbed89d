from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from egad import flow
from egad.ageing.runner import aged_path
from egad.kit import library as kitlib
from egad.kit.extract import extracted_path
from egad.spice.characterise import TableJob, run_jobs
from egad.timing import derate_table as derate

PROOF_CELL = "sky130_fd_sc_hd__a21oi_1"
PROOF_PIN, PROOF_OUTPUT = "A1", "Y"
PROOF_STATE = {"A2": 1, "B1": 0}
PROOF_PORTS = ["A1", "A2", "B1", "VGND", "VNB", "VPB", "VPWR", "Y"]
IN_EDGE = {"rise": "fall", "fall": "rise"}          # negative unate arc

FALL_NOTE = (
    "No NMOS is aged, yet the fall arcs of a21oi_1 move. A weaker PMOS stack lowers the gate's "
    "switching threshold, so with a slow input ramp the pull-down overcomes the pull-up earlier "
    "and the output falls sooner. The fall shift is therefore negative and largest at slow "
    "slews and small loads, while at fast slews it stays a small fraction of the rise shift.")


def fall_figures(rows: list) -> str:
    """The a21oi_1 A1 to Y shifts behind the note, at the smallest load."""
    row = next((r for r in rows if (r.cell, r.pin, r.edge) == (PROOF_CELL, PROOF_PIN, "fall")), None)
    rise = next((r for r in rows if (r.cell, r.pin, r.edge) == (PROOF_CELL, PROOF_PIN, "rise")), None)
    if row is None or rise is None:
        return ""
    return (f"Here, at the smallest load, A1 to Y fall moves by {row.shift_ps[0, 0]:+.2f} ps at "
            f"the fastest slew ({row.index_1[0]:g} ns) and by {row.shift_ps[-1, 0]:+.2f} ps at the "
            f"slowest ({row.index_1[-1]:g} ns), where rise moves by {rise.shift_ps[0, 0]:+.2f} "
            f"and {rise.shift_ps[-1, 0]:+.2f} ps.")


@dataclass
class ProofResult:
    corner: str
    edge: str
    slew_ns: float
    load_pf: float
    fresh_ps: float
    aged_ps: float
    table_ps: float

    @property
    def simulated_ps(self) -> float:
        return self.aged_ps - self.fresh_ps

    @property
    def holds(self) -> bool:
        return derate.proof_holds(self.table_ps, self.simulated_ps)


@dataclass
class DerateRun:
    rows: dict = field(default_factory=dict)           # corner -> rows
    proofs: list = field(default_factory=list)
    lines: list = field(default_factory=list)
    problems: list = field(default_factory=list)


def libraries(manifest: dict, corner: str) -> tuple:
    """Fresh and aged library of a corner: released, else the held-back candidates."""
    found, label = {}, "released"
    for entry in manifest.get("written", []):
        if entry["corner"] == corner:
            found[entry["variant"]] = flow.from_record(entry["library"])
    if not found:
        for entry in manifest.get("held_back", []):
            if entry["corner"] == corner:
                found[entry["variant"]] = flow.from_record(entry["candidate"])
                label = "candidates, corner held back"
    if set(found) != {"fresh", "aged"}:
        raise derate.DerateError(f"manifest lists no fresh and aged library for {corner}")
    return found["fresh"], found["aged"], label


def proof_jobs(corner, point: tuple, edge: str, thresholds: dict, build: Path) -> list:
    slew, load = point
    return [TableJob(PROOF_CELL, corner.name, corner.process, corner.vdd, corner.temp, variant,
                     str(path.resolve()), list(PROOF_PORTS), PROOF_PIN, PROOF_OUTPUT,
                     dict(PROOF_STATE), IN_EDGE[edge], edge, [slew], [load], dict(thresholds),
                     label=f"proof/{edge}/{variant}")
            for variant, path in (("fresh", extracted_path(build / "extracted", PROOF_CELL)),
                                  ("aged", aged_path(build, corner.name, PROOF_CELL)))]


def run_derates(manifest: dict, corners: list, build: Path, report: Path, workers=None) -> DerateRun:
    result = DerateRun()
    if PROOF_CELL not in manifest.get("cells", []):
        raise derate.DerateError(f"the derate proof runs on {PROOF_CELL}, which the released cell "
                                 "list does not hold")
    labels, tables_of, jobs, points = {}, {}, [], {}
    for corner in corners:
        fresh_lib, aged_lib, labels[corner.name] = libraries(manifest, corner.name)
        fresh, aged = derate.delay_tables(fresh_lib), derate.delay_tables(aged_lib)
        rows = derate.derate_rows(fresh, aged)
        result.rows[corner.name] = rows
        derate.write_full(rows, build / "derates" / f"{corner.name}.csv")
        tables_of[corner.name] = (fresh, aged)

        kit = kitlib.read_kit(corner.name, [PROOF_CELL], cache_dir=build / "kit")
        for edge in ("rise", "fall"):
            key = (PROOF_CELL, PROOF_PIN, PROOF_OUTPUT, "", edge)
            point = derate.proof_point(fresh[key], aged[key], edge)
            points[(corner.name, edge)] = point
            jobs += proof_jobs(corner, point, edge, kit["thresholds"], build)

    simulated = {(r.job.corner, r.job.out_edge, r.job.variant): r.delay[0][0] * 1e3
                 for r in run_jobs(jobs, build / "runs", workers)}
    for corner in corners:
        fresh, aged = tables_of[corner.name]
        for edge in ("rise", "fall"):
            key = (PROOF_CELL, PROOF_PIN, PROOF_OUTPUT, "", edge)
            slew, load = points[(corner.name, edge)]
            proof = ProofResult(corner.name, edge, slew, load,
                                simulated[(corner.name, edge, "fresh")],
                                simulated[(corner.name, edge, "aged")],
                                derate.table_shift_ps(fresh[key], aged[key], slew, load))
            result.proofs.append(proof)
            result.lines.append(
                f"proof {corner.name} A1->Y {edge} at {slew:.4g} ns, {load:.4g} pF: tables "
                f"{proof.table_ps:+.2f} ps, ngspice {proof.simulated_ps:+.2f} ps, "
                f"{'holds' if proof.holds else 'fails'}")
            if not proof.holds:
                result.problems.append(
                    f"derate proof at {corner.name}, a21oi_1 A1->Y {edge}: the tables shift by "
                    f"{proof.table_ps:+.2f} ps where ngspice gives {proof.simulated_ps:+.2f} ps")
        result.lines.append(f"{corner.name} ({labels[corner.name]}): {len(result.rows[corner.name])} "
                            f"rows in build/derates/{corner.name}.csv")

    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(derate_report(result, corners, labels))
    return result


def derate_report(result: DerateRun, corners: list, labels: dict) -> str:
    lines = ["# Derates", "",
             "Generated by `egad derates` (make libs) from the fresh and aged libraries that "
             "`build/manifest.json` lists, released where the corner is released and the "
             "candidates where it is held back. Every point of every table is in "
             "`build/derates/CORNER.csv`.", "",
             "Each row is one timing group and output edge. The shift is aged minus fresh delay "
             "in ps at every point. The ratio aged over fresh is taken only where the fresh delay "
             f"is at least max({derate.FLOOR_NS * 1e3:g} ps, {derate.SLEW_SHARE * 100:g} % of the "
             "input slew); the other points are counted as left out. A sign change is a point "
             "where fresh and aged delays have opposite signs. The centre is the middle entry of "
             "the table.", "",
             "## Derate proof", "",
             "a21oi_1 A1 to Y (A2 = 1, B1 = 0) is simulated directly in ngspice, fresh and aged, at "
             "one point off the grid in both axes where the tables shift the arc by at least "
             f"{derate.PROOF_FLOOR_PS:g} ps (rise: from the fastest slew and largest load; fall: "
             "from the slowest slew). The table shift must match the simulated one within "
             f"{derate.PROOF_TOLERANCE * 100:g} % and have the same sign.", "",
             "| corner | edge | slew (ns) | load (pF) | fresh (ps) | aged (ps) | simulated shift "
             "(ps) | table shift (ps) | error | holds |", "|---|---|---|---|---|---|---|---|---|---|"]
    for proof in result.proofs:
        error = (proof.table_ps - proof.simulated_ps) / abs(proof.simulated_ps) * 100 \
            if proof.simulated_ps else float("inf")
        lines.append(f"| {proof.corner} | {proof.edge} | {proof.slew_ns:.4g} | {proof.load_pf:.4g} "
                     f"| {proof.fresh_ps:.2f} | {proof.aged_ps:.2f} | {proof.simulated_ps:+.2f} "
                     f"| {proof.table_ps:+.2f} | {error:+.1f} % | {'yes' if proof.holds else 'no'} |")
    lines.append("")
    for corner in corners:
        rows = result.rows.get(corner.name, [])
        lines += [f"## {corner.name} ({labels.get(corner.name, '')})", ""]
        first = [row for row in rows if row.cell == PROOF_CELL]
        rest = [row for row in rows if row.cell != PROOF_CELL]
        if first:
            lines += [f"### {PROOF_CELL}", "", f"{FALL_NOTE} {fall_figures(first)}".strip(), ""]
            lines += derate.summary_lines(first) + [""]
        if rest:
            lines += ["### Other cells", ""] + derate.summary_lines(rest) + [""]
    return "\n".join(lines)
