from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from egad import flow
from egad.ageing.agednet import aged_cell_text, write_aged
from egad.ageing.bti import read_shift_json
from egad.ageing.runner import aged_path, shift_path
from egad.kit import library as kitlib
from egad.kit.extract import extracted_path, read_extracted
from egad.kit.netlist import subckt_text
from egad.spice.characterise import TableJob, run_jobs
from egad.timing import derate_table as derate

PROOF_CELL = "sky130_fd_sc_hd__a21oi_1"
PROOF_PIN, PROOF_OUTPUT = "A1", "Y"
PROOF_STATE = {"A2": 1, "B1": 0}
PROOF_PORTS = ["A1", "A2", "B1", "VGND", "VNB", "VPB", "VPWR", "Y"]
IN_EDGE = {"rise": "fall", "fall": "rise"}          # negative unate arc

PMOS_ONLY_NOTE = (
    "No NMOS is aged, yet the fall arcs of a21oi_1 move. A weaker PMOS stack lowers the gate's "
    "switching threshold, so with a slow input ramp the pull-down overcomes the pull-up earlier "
    "and the output falls sooner. The fall shift is therefore negative and largest at slow slews "
    "and small loads, while at fast slews it stays a small fraction of the rise shift.")
BOTH_KINDS_NOTE = (
    "Both kinds of device age. NBTI weakens the PMOS and slows the rise arcs; {nmos} weakens the "
    "NMOS and slows the fall arcs. On a fall arc the weaker PMOS stack also lowers the gate's "
    "switching threshold, which lets the pull-down win earlier, so the fall shift is the net of "
    "the two and can change sign within a table. The per-mechanism study above separates them at "
    "the table centre.")


def aged_note(mechanisms: list) -> str:
    nmos = [name.upper() for name in mechanisms if name in ("pbti", "hci")]
    if not nmos:
        return PMOS_ONLY_NOTE
    return BOTH_KINDS_NOTE.format(nmos=" with ".join(nmos))


STUDY_FLOOR_PS = 0.5              # the additivity bound never falls below this
STUDY_SHARE = 0.20                # of the summed magnitudes of the single-mechanism shifts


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
class StudyResult:
    """One arc and edge at the table centre: the shift of each mechanism alone and of all."""
    corner: str
    edge: str
    slew_ns: float
    load_pf: float
    fresh_ps: float
    shifts: dict                  # mechanism, or "all" -> shift in ps

    @property
    def singles(self) -> dict:
        return {name: value for name, value in self.shifts.items() if name != ALL}

    @property
    def summed_ps(self) -> float:
        return sum(self.singles.values())

    @property
    def bound_ps(self) -> float:
        return max(STUDY_SHARE * sum(abs(value) for value in self.singles.values()), STUDY_FLOOR_PS)

    @property
    def holds(self) -> bool:
        return abs(self.shifts[ALL] - self.summed_ps) <= self.bound_ps


ALL = "all"


@dataclass
class DerateRun:
    rows: dict = field(default_factory=dict)           # corner -> rows
    proofs: list = field(default_factory=list)
    study: list = field(default_factory=list)
    mechanisms: list = field(default_factory=list)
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


def point_jobs(corner, point: tuple, edge: str, thresholds: dict, variants: dict,
               purpose: str) -> list:
    """One direct run of the proof arc at one point for each netlist given."""
    slew, load = point
    return [TableJob(PROOF_CELL, corner.name, corner.process, corner.vdd, corner.temp, variant,
                     str(Path(path).resolve()), list(PROOF_PORTS), PROOF_PIN, PROOF_OUTPUT,
                     dict(PROOF_STATE), IN_EDGE[edge], edge, [slew], [load], dict(thresholds),
                     label=f"{purpose}/{edge}/{variant}")
            for variant, path in variants.items()]


def mechanism_netlists(build: Path, corner: str) -> tuple:
    """The proof cell aged by each mechanism alone, beside the netlist aged by all of them."""
    table = read_shift_json(shift_path(build, corner))
    mechanisms = list(table.get("mechanisms") or [])
    groups = (table["cells"] or {}).get(PROOF_CELL)
    if not mechanisms or groups is None:
        raise derate.DerateError(f"{flow.shown(shift_path(build, corner))} holds no mechanisms or no "
                                 f"{PROOF_CELL}; run {flow.command('shift')}")
    extracted = read_extracted(build / "extracted", PROOF_CELL)
    labels = {instance: name for name, entry in groups.items() for instance in entry["instances"]}
    paths = {ALL: aged_path(build, corner, PROOF_CELL)}
    for mechanism in mechanisms:
        shifts = {instance: entry["shifts"].get(mechanism, 0.0)
                  for entry in groups.values() for instance in entry["instances"]}
        text = aged_cell_text(subckt_text(extracted), extracted, shifts, labels,
                              f"{PROOF_CELL} aged by {mechanism.upper()} alone for the "
                              f"per-mechanism study at {corner}, written by egad derates")
        paths[mechanism] = write_aged(build / "mechanisms" / corner / mechanism / f"{PROOF_CELL}.sp",
                                      text)
    return mechanisms, paths


def table_path(build: Path, corner: str) -> Path:
    return build / "derates" / f"{corner}.csv"


def write_tables(manifest: dict, corners: list, build: Path, result: DerateRun) -> tuple:
    """Every point of every corner's tables, one file per corner, each named in its own line."""
    tables_of, labels = {}, {}
    for corner in corners:
        fresh_lib, aged_lib, labels[corner.name] = libraries(manifest, corner.name)
        fresh, aged = derate.delay_tables(fresh_lib), derate.delay_tables(aged_lib)
        rows = derate.derate_rows(fresh, aged)
        result.rows[corner.name] = rows
        path = table_path(build, corner.name)
        derate.write_full(rows, path)
        tables_of[corner.name] = (fresh, aged)
        result.lines.append(f"{corner.name} ({labels[corner.name]}): {len(rows)} rows in "
                            f"{flow.shown(path)}")
    return tables_of, labels


def run_derates(manifest: dict, corners: list, build: Path, report: Path, workers=None) -> DerateRun:
    result = DerateRun()
    if PROOF_CELL not in manifest.get("cells", []):
        raise derate.DerateError(f"the derate proof runs on {PROOF_CELL}, which the released cell "
                                 "list does not hold")
    tables_of, labels = write_tables(manifest, corners, build, result)
    jobs, points = [], {}
    for corner in corners:
        fresh, aged = tables_of[corner.name]
        kit = kitlib.read_kit(corner.name, [PROOF_CELL], cache_dir=build / "kit")
        mechanisms, paths = mechanism_netlists(build, corner.name)
        result.mechanisms = mechanisms
        for edge in ("rise", "fall"):
            key = (PROOF_CELL, PROOF_PIN, PROOF_OUTPUT, "", edge)
            point = derate.proof_point(fresh[key], aged[key], edge)
            points[(corner.name, edge)] = point
            fresh_netlist = extracted_path(build / "extracted", PROOF_CELL)
            jobs += point_jobs(corner, point, edge, kit["thresholds"],
                               {"fresh": fresh_netlist, "aged": paths[ALL]}, "proof")
            index_1, index_2, _ = fresh[key]
            centre = (float(index_1[len(index_1) // 2]), float(index_2[len(index_2) // 2]))
            points[(corner.name, edge, "study")] = centre
            jobs += point_jobs(corner, centre, edge, kit["thresholds"],
                               {"fresh": fresh_netlist, **paths}, "study")

    simulated = {(r.job.corner, r.job.out_edge, r.job.variant, r.job.label.split("/")[0]):
                 r.delay[0][0] * 1e3 for r in run_jobs(jobs, build / "runs", workers)}
    for corner in corners:
        fresh, aged = tables_of[corner.name]
        for edge in ("rise", "fall"):
            key = (PROOF_CELL, PROOF_PIN, PROOF_OUTPUT, "", edge)
            slew, load = points[(corner.name, edge)]
            proof = ProofResult(corner.name, edge, slew, load,
                                simulated[(corner.name, edge, "fresh", "proof")],
                                simulated[(corner.name, edge, "aged", "proof")],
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
            base = simulated[(corner.name, edge, "fresh", "study")]
            study = StudyResult(corner.name, edge, *points[(corner.name, edge, "study")], base,
                                {name: simulated[(corner.name, edge, name, "study")] - base
                                 for name in [*result.mechanisms, ALL]})
            result.study.append(study)
            result.lines.append(
                f"study {corner.name} A1->Y {edge}: " + ", ".join(
                    f"{name} {value:+.2f} ps" for name, value in study.shifts.items())
                + f", {'holds' if study.holds else 'fails'}")
            if not study.holds:
                result.problems.append(
                    f"per-mechanism study at {corner.name}, a21oi_1 A1->Y {edge}: all mechanisms "
                    f"shift by {study.shifts[ALL]:+.2f} ps where the single ones sum to "
                    f"{study.summed_ps:+.2f} ps, over the {study.bound_ps:.2f} ps allowed")

    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(derate_report(result, corners, labels, build))
    return result


def derate_report(result: DerateRun, corners: list, labels: dict, build: Path) -> str:
    lines = ["# Derates", "",
             "Generated by `egad derates` (make libs) from the fresh and aged libraries that "
             f"`{flow.shown(build / 'manifest.json')}` lists, released where the corner is released "
             "and the candidates where it is held back. Every point of every table is in "
             f"`{flow.shown(build / 'derates')}/CORNER.csv`.", "",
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
    lines += study_lines(result)
    for corner in corners:
        rows = result.rows.get(corner.name, [])
        lines += [f"## {corner.name} ({labels.get(corner.name, '')})", ""]
        first = [row for row in rows if row.cell == PROOF_CELL]
        rest = [row for row in rows if row.cell != PROOF_CELL]
        if first:
            note = aged_note(result.mechanisms)
            lines += [f"### {PROOF_CELL}", "", f"{note} {fall_figures(first)}".strip(), ""]
            lines += derate.summary_lines(first) + [""]
        if rest:
            lines += ["### Other cells", ""] + derate.summary_lines(rest) + [""]
    return "\n".join(lines)


def study_lines(result: DerateRun) -> list:
    names = [name.upper() for name in result.mechanisms]
    lines = ["## Per-mechanism study", "",
             f"a21oi_1 A1 to Y (A2 = 1, B1 = 0) at the centre of its table, simulated directly in "
             f"ngspice on the fresh netlist, on netlists aged by {' and by '.join(names)} alone, "
             "and on the aged netlist of every mechanism, each shift taken against the fresh run. "
             "The shift of all mechanisms together must differ from the sum of the single ones by "
             f"at most {STUDY_SHARE * 100:g} % of the sum of their magnitudes, or "
             f"{STUDY_FLOOR_PS:g} ps.", "",
             "| corner | edge | slew (ns) | load (pF) | fresh (ps) | "
             + " | ".join(f"{name} alone (ps)" for name in names)
             + " | sum (ps) | all (ps) | difference (ps) | allowed (ps) | holds |",
             "|---|---|---|---|---|" + "---|" * len(names) + "---|---|---|---|---|"]
    for study in result.study:
        singles = " | ".join(f"{study.shifts[name]:+.2f}" for name in result.mechanisms)
        lines.append(f"| {study.corner} | {study.edge} | {study.slew_ns:.4g} | {study.load_pf:.4g} "
                     f"| {study.fresh_ps:.2f} | {singles} | {study.summed_ps:+.2f} "
                     f"| {study.shifts[ALL]:+.2f} | {study.shifts[ALL] - study.summed_ps:+.2f} "
                     f"| {study.bound_ps:.2f} | {'yes' if study.holds else 'no'} |")
    lines.append("")
    return lines
