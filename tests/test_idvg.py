import math

import numpy as np
import pytest

from egad import flow
from egad.ageing.agednet import aged_cell_text, write_aged
from egad.ageing.idvg import (CURRENT_PER_SQUARE, TOLERANCE, IdVgError, aged_devices,
                              check_against_extracted, check_cell, threshold, within)
from egad.kit.extract import device_map, extracted_path, read_extracted
from egad.kit.netlist import subckt_text

A21OI = "sky130_fd_sc_hd__a21oi_1"
SLOPE = 0.08  # V per e-fold


def curve(vth, step=0.5e-3, ratio=1 / 0.15, span=1.8):
    """Exponential subthreshold curve crossing 100 nA * W/L exactly at vth."""
    x = np.arange(0.0, span + step / 2, step)
    return x, CURRENT_PER_SQUARE * ratio * np.exp((x - vth) / SLOPE)


# THRESHOLD

def test_threshold_off_grid():
    # log-linear interpolation is exact on an exponential curve
    for vth in (0.90025, 0.9, 1.23456):
        x, current = curve(vth)
        assert threshold(x, current, 1 / 0.15) == pytest.approx(vth, abs=1e-9)


def test_shift_bound_edges():
    x, fresh = curve(0.9)
    for offset, passes in ((1.9e-3, True), (2.1e-3, False), (-1.9e-3, True), (-2.1e-3, False)):
        target = 0.0445
        _, aged = curve(0.9 + target + offset)
        measured = threshold(x, aged, 1 / 0.15) - threshold(x, fresh, 1 / 0.15)
        assert within(target, measured) is passes, offset
    assert TOLERANCE == 2e-3


def test_step_limit():
    x, current = curve(0.9, step=1.0e-3)
    assert threshold(x, current, 1 / 0.15) == pytest.approx(0.9, abs=1e-9)
    x, current = curve(0.9, step=1.01e-3)
    with pytest.raises(IdVgError, match="step"):
        threshold(x, current, 1 / 0.15)


def test_garbled_and_empty_sweeps():
    x, current = curve(0.9)
    with pytest.raises(IdVgError):
        threshold([], [], 1.0)
    with pytest.raises(IdVgError):
        threshold(x, current[:-1], 1.0)
    broken = current.copy()
    broken[10] = math.nan
    with pytest.raises(IdVgError, match="not finite"):
        threshold(x, broken, 1.0)
    with pytest.raises(IdVgError, match="does not increase"):
        threshold(x[::-1], current[::-1], 1.0)
    with pytest.raises(IdVgError, match="never reaches"):
        threshold(x, current * 1e-9, 1 / 0.15)
    with pytest.raises(IdVgError, match="at the start"):
        threshold(x, current * 1e9, 1 / 0.15)


# AGED NETLIST AGAINST TARGETS

def write_a21oi(kit, extracted, tmp_path, shifts):
    """Aged extracted a21oi_1, shifts per schematic device; returns path and targets per instance."""
    subckt = read_extracted(extracted, A21OI)
    dmap = device_map(kit.cell(A21OI), subckt)
    by_instance = {dmap.instances(name)[0]: value for name, value in shifts.items()}
    text = aged_cell_text(subckt_text(subckt), subckt, by_instance, dmap.schematic_of)
    return write_aged(tmp_path / f"{A21OI}.sp", text), dmap


def targets(dmap, shifts):
    return {dmap.instances(name)[0]: value for name, value in shifts.items()}


def test_source_without_target_refused(kit, extracted, tmp_path):
    path, dmap = write_a21oi(kit, extracted, tmp_path, {"X1": 0.04, "X2": 0.0, "X4": 0.04})
    x2, x4 = dmap.instances("X2")[0], dmap.instances("X4")[0]
    with pytest.raises(IdVgError, match=f"{x2} has a target"):
        aged_devices(path, A21OI, targets(dmap, {"X1": 0.04, "X2": 0.03, "X4": 0.04}))
    with pytest.raises(IdVgError, match=f"{x4} carries"):
        aged_devices(path, A21OI, targets(dmap, {"X1": 0.04}))


@pytest.mark.ngspice
def test_a21oi_sweep_both_corners(kit, extracted, tmp_path):
    shifts = {"X1": 0.0445, "X2": 0.0425, "X4": 0.0445}
    path, dmap = write_a21oi(kit, extracted, tmp_path, shifts)
    for corner in flow.load_config().corners:
        results = check_cell(A21OI, path, extracted_path(extracted, A21OI), targets(dmap, shifts),
                             corner, tmp_path / "run",
                             dmap.schematic_of)
        assert sorted(r.schematic for r in results) == ["X1", "X2", "X4"]
        for r in results:
            assert r.passes and abs(r.error) < 0.05e-3
            assert 0.3 < r.fresh < 1.3


@pytest.mark.ngspice
def test_aged_nmos_sweep(kit, extracted, tmp_path):
    # a21oi_1 X3 (the B1 NMOS) aged by 8.5 mV beside X1: the measured shift meets its target
    # and the aged NMOS carries less current than the fresh one at Vgs = VDD
    shifts = {"X1": 0.0445, "X3": 0.0085}
    path, dmap = write_a21oi(kit, extracted, tmp_path, shifts)
    for corner in flow.load_config().corners:
        results = check_cell(A21OI, path, extracted_path(extracted, A21OI), targets(dmap, shifts),
                             corner, tmp_path / "run", dmap.schematic_of)
        nmos, = [r for r in results if r.kind == "nmos"]
        assert nmos.schematic == "X3"
        assert abs(nmos.error) < 0.05e-3, (corner.name, nmos.measured)
        assert nmos.aged_on < nmos.fresh_on
        pmos, = [r for r in results if r.kind == "pmos"]
        assert pmos.aged_on < pmos.fresh_on


@pytest.mark.ngspice
def test_wrong_offset_caught(kit, extracted, tmp_path):
    # netlist written with 2.1 mV more on X2 than its target
    path, dmap = write_a21oi(kit, extracted, tmp_path, {"X1": 0.0445, "X2": 0.0446, "X4": 0.0445})
    corner = flow.load_config().corners[0]
    results = check_cell(A21OI, path, extracted_path(extracted, A21OI),
                         targets(dmap, {"X1": 0.0445, "X2": 0.0425, "X4": 0.0445}), corner, tmp_path / "run", dmap.schematic_of)
    verdict = {r.schematic: r.passes for r in results}
    assert verdict == {"X1": True, "X2": False, "X4": True}
    wrong = next(r for r in results if r.schematic == "X2")
    assert wrong.error == pytest.approx(2.1e-3, abs=0.05e-3)


# AGED NETLIST AGAINST ITS EXTRACTED NETLIST

def rewired(source_line: str) -> str:
    words = source_line.split()
    words[2] = "VGND"
    return " ".join(words)


def test_aged_netlist_differs_only_by_its_sources(kit, extracted, tmp_path):
    path, _ = write_a21oi(kit, extracted, tmp_path, {"X1": 0.04, "X2": 0.03, "X4": 0.04})
    source = extracted_path(extracted, A21OI)
    check_against_extracted(path, source, A21OI)
    clean = path.read_text().splitlines()
    nmos = next(d for d in read_extracted(extracted, A21OI).devices if d.kind == "nmos")
    row = next(k for k, line in enumerate(clean) if line.split()[:1] == [nmos.name])
    moved = next(k for k, line in enumerate(clean) if "_aged_" in line and line.startswith("X"))

    # one NMOS line deleted, a W changed, a gate source reconnected, a line added at the end
    cases = [(clean[:row] + clean[row + 1:], row + 1),
             (clean[:row] + [clean[row].replace(" w=", " w=2")] + clean[row + 1:], row + 1),
             (clean[:moved + 1] + [rewired(clean[moved + 1])] + clean[moved + 2:], moved + 1),
             (clean + ["R1 Y VGND 1"], len(clean) + 1)]
    for lines, number in cases:
        path.write_text("\n".join(lines) + "\n")
        with pytest.raises(IdVgError, match=f"{A21OI}.sp:{number}: "):
            check_against_extracted(path, source, A21OI)
    path.write_text("\n".join(clean) + "\n")
    with pytest.raises(IdVgError, match="extracted netlist of"):
        check_against_extracted(path, tmp_path / "none.spice", A21OI)


def test_coverage_note_names_each_left_out_cell_once():
    from egad.ageing.idvg import coverage_note

    assert coverage_note(["a"], [], [], "build/aged", "egad idvg") == ""
    assert coverage_note(["a"], ["b", "c"], [], "build/aged", "egad idvg") == (
        "This run swept the aged devices of a. The report covers part of the cell list. b, c "
        "have no aged netlist in `build/aged` at every corner. Run `egad idvg` to sweep the "
        "whole list in one report.")
