from __future__ import annotations

import numpy as np

from egad.logic.function import function_string, truth_table
from egad.spice.characterise import TableJob
from egad.timing.liberty import CellModel, PinModel, TimingModel


# JOBS

def edge_pairs(sense: str):
    """(input edge, output edge) for each output edge of a sense."""
    if sense == "positive_unate":
        return [("rise", "rise"), ("fall", "fall")]
    if sense == "negative_unate":
        return [("fall", "rise"), ("rise", "fall")]
    raise ValueError(f"no edges for sense {sense}")


def table_jobs(cell: str, arcs: list, grid: tuple, corner, variant: str,
               netlist_path: Path, ports: list, thresholds: dict) -> list:
    index_1, index_2 = grid
    jobs = []
    for arc in arcs:
        for number, (state, sense) in enumerate(zip(arc.states, arc.state_senses)):
            for in_edge, out_edge in edge_pairs(sense):
                jobs.append(TableJob(
                    cell, corner.name, corner.process, corner.vdd, corner.temp, variant,
                    str(netlist_path), list(ports), arc.pin, arc.output, dict(state),
                    in_edge, out_edge, list(index_1), list(index_2), dict(thresholds),
                    label=f"{arc.pin}-{arc.output}/{number}/{out_edge}"))
    return jobs


# ASSEMBLY

def timing_groups(arc, results: dict) -> list:
    """Timing groups of one arc from its table results, keyed (state number, output edge).

    An arc with one sensitising state is one group without a when. An arc with several
    states, unate or not, is one group per state, so that no table mixes states.
    """
    groups = []
    for number, sense in enumerate(arc.state_senses):
        tables = {}
        for out_edge in ("rise", "fall"):
            result = results[(number, out_edge)]
            grid = (result.job.index_1, result.job.index_2)
            tables["cell_" + out_edge] = (*grid, result.delay)
            tables[out_edge + "_transition"] = (*grid, result.slew)
        single = len(arc.states) == 1
        groups.append(TimingModel(related_pin=arc.pin, timing_sense=sense,
                                  when=None if single else arc.when(number),
                                  sdf_cond=None if single else arc.sdf_cond(number),
                                  tables=tables))
    return groups


def pin_capacitance(pin: str, edge: str, results: list) -> float:
    """The greatest charge to the delay threshold over every point of the pin's tables of that
    input edge (every side state, transition and load), so the load a driver sees at any of
    them is never understated."""
    points = [np.asarray(r.capacitance, dtype=float) for r in results
              if r.job.pin == pin and r.job.in_edge == edge]
    if not points:
        raise ValueError(f"pin {pin}: no {edge} run to measure its capacitance")
    values = np.concatenate([table.ravel() for table in points])
    if not np.all(np.isfinite(values)) or np.any(values <= 0.0):
        raise ValueError(f"pin {pin}: a {edge} capacitance that is not a positive number")
    return float(values.max())


def pin_capacitances(pin: str, results: list) -> tuple:
    return pin_capacitance(pin, "rise", results), pin_capacitance(pin, "fall", results)


def timing_models(arcs: list, results: list) -> dict:
    """Timing groups of every arc, keyed by (pin, output)."""
    by_arc = {}
    for result in results:
        arc_key = (result.job.pin, result.job.output)
        number = int(result.job.label.split("/")[1])
        by_arc.setdefault(arc_key, {})[(number, result.job.out_edge)] = result
    return {(arc.pin, arc.output): timing_groups(arc, by_arc[(arc.pin, arc.output)]) for arc in arcs}


def cell_model(cell: str, subckt, arcs: list, results: list, area: float) -> CellModel:
    table = truth_table(subckt)
    groups = timing_models(arcs, results)

    pins = []
    for pin in table.inputs:
        rise, fall = pin_capacitances(pin, results)
        pins.append(PinModel(name=pin, direction="input", capacitance=(rise + fall) / 2,
                             rise_capacitance=rise, fall_capacitance=fall))
    for output in table.outputs:
        timings = []
        for arc in arcs:
            if arc.output == output:
                timings += groups[(arc.pin, arc.output)]
        pins.append(PinModel(name=output, direction="output",
                             function=function_string(table.inputs, table.columns[output]),
                             timings=timings))
    return CellModel(name=cell, area=area, pins=pins)
