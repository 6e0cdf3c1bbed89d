import json
import os
import shutil
import time
from pathlib import Path

import pytest

from egad.kit import library as kitlib
from egad.kit.library import KitError, arc_grid, kit_liberty_path, lef_area, read_kit

CASES = Path(__file__).parent / "cases"
CELLS = ["sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__buf_8"]
THRESHOLDS_50_20_80 = {
    "input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
    "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
    "slew_lower_threshold_pct_rise": 20.0, "slew_lower_threshold_pct_fall": 20.0,
    "slew_upper_threshold_pct_rise": 80.0, "slew_upper_threshold_pct_fall": 80.0,
    "slew_derate_from_library": 1.0,
}
UNITS = {
    "time_unit": "1ns", "voltage_unit": "1V", "leakage_power_unit": "1nW",
    "current_unit": "1mA", "pulling_resistance_unit": "1kohm",
    "capacitive_load_unit": [1.0, "pf"],
}


# FIXTURES

def fake_kit(root: Path, corner: str, source: Path) -> Path:
    path = root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / f"sky130_fd_sc_hd__{corner}.lib"
    path.parent.mkdir(parents=True)
    shutil.copy(source, path)
    return path


@pytest.fixture
def small_kit(tmp_path):
    root = tmp_path / "pdk"
    fake_kit(root, "small", CASES / "kitlib_small.lib")
    return root


# KIT HEADER

def test_tt_header(tt):
    assert tt["library"] == "sky130_fd_sc_hd__tt_025C_1v80"
    assert tt["units"] == UNITS
    assert tt["thresholds"] == THRESHOLDS_50_20_80
    assert (tt["nom_voltage"], tt["nom_temperature"], tt["nom_process"]) == (1.8, 25.0, 1.0)
    assert tt["operating_conditions"] == {
        "name": "tt_025C_1v80", "voltage": 1.8, "process": 1.0,
        "temperature": 25.0, "tree_type": "balanced_tree"}
    assert {rail: tt["voltage_map"][rail] for rail in ("VPWR", "VGND", "VPB", "VNB")} == {
        "VPWR": 1.8, "VGND": 0.0, "VPB": 1.8, "VNB": 0.0}


def test_ss_header(ss):
    assert ss["library"] == "sky130_fd_sc_hd__ss_n40C_1v28"
    assert ss["units"] == UNITS
    assert ss["thresholds"] == THRESHOLDS_50_20_80
    assert (ss["nom_voltage"], ss["nom_temperature"], ss["nom_process"]) == (1.28, -40.0, 1.0)
    assert ss["operating_conditions"] == {
        "name": "ss_n40C_1v28", "voltage": 1.28, "process": 1.0,
        "temperature": -40.0, "tree_type": "balanced_tree"}

    # Unlike tt, the ss file maps no VSS.
    assert ss["voltage_map"] == {
        "KAPWR": 1.28, "LOWLVPWR": 1.28, "VGND": 0.0, "VNB": 0.0,
        "VPB": 1.28, "VPWR": 1.28, "VPWRIN": 1.28}


# KIT CELLS

@pytest.mark.parametrize("cell", CELLS)
def test_tt_grid(tt, cell):
    entry = tt["cells"][cell]
    assert entry["arc_grids"] == {}
    for axis in ("index_1", "index_2"):
        values = entry["grid"][axis]
        assert len(values) == 7
        assert all(b > a for a, b in zip(values, values[1:]))


@pytest.mark.parametrize("cell", ["sky130_fd_sc_hd__einvp_1", "sky130_fd_sc_hd__ebufn_1"])
def test_three_state_grid_from_tables(tt, cell):
    # the enable arcs' transitions are scalar, and every table with an index shares one grid
    entry = tt["cells"][cell]
    assert entry["arc_grids"] == {}
    assert len(entry["grid"]["index_1"]) == len(entry["grid"]["index_2"]) == 7
    assert "Z" in entry["shipped_function"]


def test_index_from_template(small_kit, tmp_path):
    kit = read_kit("small", ["demo_template"], cache_dir=tmp_path / "cache", pdk_root=small_kit)
    assert kit["cells"]["demo_template"]["grid"] == {"index_1": [0.01, 0.1, 1.0],
                                                     "index_2": [0.001, 0.01]}


def test_unknown_template(small_kit, tmp_path):
    with pytest.raises(KitError, match="no index_1 and no lu_table_template 'nokit_template'"):
        read_kit("small", ["demo_no_template"], cache_dir=tmp_path / "cache", pdk_root=small_kit)


def test_tt_pins_and_function(tt):
    entry = tt["cells"]["sky130_fd_sc_hd__a21oi_1"]
    assert entry["pins"] == {"A1": "input", "A2": "input", "B1": "input", "Y": "output"}
    assert entry["shipped_function"] == {"Y": "(!A1&!B1) | (!A2&!B1)"}
    assert tt["cells"]["sky130_fd_sc_hd__buf_8"]["shipped_function"] == {"X": "(A)"}
    assert arc_grid(entry, "B1", "Y") == (entry["grid"]["index_1"], entry["grid"]["index_2"])


def test_grids_per_arc(small_kit, tmp_path):
    kit = read_kit("small", ["demo_inv", "demo_and"], cache_dir=tmp_path / "cache", pdk_root=small_kit)
    assert kit["cells"]["demo_inv"]["grid"] == {"index_1": [0.01, 0.1, 1.0], "index_2": [0.001, 0.01]}

    entry = kit["cells"]["demo_and"]
    assert entry["grid"] is None
    assert arc_grid(entry, "A", "X") == ([0.01, 0.1, 1.0], [0.001, 0.01])
    assert arc_grid(entry, "B", "X") == ([0.02, 0.2], [0.002, 0.02])
    with pytest.raises(KitError, match="C->X"):
        arc_grid(entry, "C", "X")


def test_grids_clash_within_arc(small_kit, tmp_path):
    with pytest.raises(KitError, match="demo_clash.*A->Y"):
        read_kit("small", ["demo_clash"], cache_dir=tmp_path / "cache", pdk_root=small_kit)


# CACHE

def test_cache_reused(tt, kit_cache, monkeypatch):
    cache = kit_cache / "tt_025C_1v80.json"
    stamp = cache.stat().st_mtime_ns

    def no_parse(*args):
        raise AssertionError("kit Liberty parsed again")

    monkeypatch.setattr(kitlib, "scan_kit_liberty", no_parse)
    started = time.monotonic()
    again = read_kit("tt_025C_1v80", CELLS[:1], cache_dir=kit_cache)
    assert time.monotonic() - started < 2.0
    assert cache.stat().st_mtime_ns == stamp
    assert again["cells"] == {CELLS[0]: tt["cells"][CELLS[0]]}
    assert {key: value for key, value in again.items() if key != "cells"} == \
        {key: value for key, value in tt.items() if key != "cells"}


def test_cache_rebuilt_for_new_cell(small_kit, tmp_path):
    cache_dir = tmp_path / "cache"
    cache = cache_dir / "small.json"
    read_kit("small", ["demo_inv"], cache_dir=cache_dir, pdk_root=small_kit)
    assert list(json.loads(cache.read_text())["cells"]) == ["demo_inv"]

    kit = read_kit("small", ["demo_and"], cache_dir=cache_dir, pdk_root=small_kit)
    assert list(kit["cells"]) == ["demo_and"]
    assert list(json.loads(cache.read_text())["cells"]) == ["demo_inv", "demo_and"]


def test_cache_rebuilt_for_newer_liberty(small_kit, tmp_path, monkeypatch):
    cache_dir = tmp_path / "cache"
    read_kit("small", ["demo_inv"], cache_dir=cache_dir, pdk_root=small_kit)

    source = kit_liberty_path("small", small_kit)
    later = (cache_dir / "small.json").stat().st_mtime + 10
    os.utime(source, (later, later))
    scans = []
    original = kitlib.scan_kit_liberty
    monkeypatch.setattr(kitlib, "scan_kit_liberty", lambda *args: scans.append(args) or original(*args))
    read_kit("small", ["demo_inv"], cache_dir=cache_dir, pdk_root=small_kit)
    assert len(scans) == 1


# FAILURES

def test_missing_kit_liberty(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match=str(tmp_path)):
        read_kit("tt_025C_1v80", CELLS, cache_dir=tmp_path / "cache")


@pytest.mark.parametrize("corner, kit", [("tt_025C_1v80", "nokit"), ("nokit_025C_1v80", "sky130A")])
def test_unknown_kit_or_corner(corner, kit):
    with pytest.raises(KitError, match=f"{kit}.*{corner}"):
        kit_liberty_path(corner, kit=kit)


def test_cell_missing_from_kit(small_kit, tmp_path):
    with pytest.raises(KitError, match="sky130_fd_sc_hd__nokit_1.*sky130_fd_sc_hd__small.lib"):
        read_kit("small", ["demo_inv", "sky130_fd_sc_hd__nokit_1"], cache_dir=tmp_path, pdk_root=small_kit)


def test_garbled_liberty(tmp_path):
    root = tmp_path / "pdk"
    path = fake_kit(root, "garbled", CASES / "kitlib_garbled.lib")
    with pytest.raises(KitError, match=str(path)):
        read_kit("garbled", ["demo_inv"], cache_dir=tmp_path / "cache", pdk_root=root)


def test_liberty_without_time_unit(tmp_path):
    root = tmp_path / "pdk"
    path = fake_kit(root, "small", CASES / "kitlib_small.lib")
    path.write_text(path.read_text().replace('time_unit : "1ns";', ""))
    with pytest.raises(KitError, match="no time_unit"):
        read_kit("small", ["demo_inv"], cache_dir=tmp_path / "cache", pdk_root=root)


# LEF

def test_lef_area():
    # MACRO sky130_fd_sc_hd__a21oi_1 has SIZE 1.840 BY 2.720, so 1.84 * 2.72 = 5.0048 um2;
    # buf_8 has SIZE 5.520 BY 2.720, so 15.0144 um2.
    areas = lef_area(CELLS)
    assert areas == {"sky130_fd_sc_hd__a21oi_1": 5.0048, "sky130_fd_sc_hd__buf_8": 15.0144}


def test_lef_area_missing_cell():
    with pytest.raises(KitError, match="sky130_fd_sc_hd__nokit_1"):
        lef_area(["sky130_fd_sc_hd__nokit_1"])


def test_lef_missing(tmp_path):
    with pytest.raises(KitError, match="nokit.lef"):
        lef_area(CELLS, tmp_path / "nokit.lef")
