import json
import os
import re
import shutil
import time
from pathlib import Path

import pytest

from egad.kit import library as kitlib
from egad.kit.library import (KitError, ScanEnable, arc_grid, kit_liberty_path, lef_area,
                               read_kit, read_kit_models, scan_enable, scan_kit_models, supplies)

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


# LOGIC MODELS

TT = "tt_025C_1v80"
HD = "sky130_fd_sc_hd__"
NO_MODEL = {f"{HD}{name}" for name in (
    "decap_3", "decap_4", "decap_6", "decap_8", "decap_12", "diode_2", "lpflow_bleeder_1",
    "lpflow_decapkapwr_3", "lpflow_decapkapwr_4", "lpflow_decapkapwr_6",
    "lpflow_decapkapwr_8", "lpflow_decapkapwr_12")}


@pytest.fixture(scope="module")
def models_cache(kit_cache):
    return kit_cache


@pytest.fixture(scope="module")
def models(kit_models):
    return kit_models


def state(models, cell):
    return models["cells"][HD + cell]["state"]


def arcs(entry):
    return {(arc["pin"], arc["related_pin"], arc["timing_type"]) for arc in entry["timing"]}


def test_models_every_cell(models):
    cells = models["cells"]
    assert models["library"] == "sky130_fd_sc_hd__tt_025C_1v80"
    assert models["source"] == os.path.abspath(kit_liberty_path(TT))
    assert len(cells) == 428

    modelled = {name for name, entry in cells.items() if entry["state"] is not None
                or any(pin["function"] for pin in entry["pins"].values())}
    assert len(modelled) == 416
    assert set(cells) - modelled == NO_MODEL


def test_models_state_kinds(models):
    # The file holds 69 ff groups, but 24 of them are the test_cell copies of the scan flops.
    kinds = [entry["state"]["kind"] for entry in models["cells"].values() if entry["state"]]
    assert {kind: kinds.count(kind) for kind in set(kinds)} == {"ff": 45, "latch": 18, "statetable": 6}
    assert state(models, "sdfxtp_1")["attributes"]["next_state"] == "(D&!SCE) | (SCD&SCE)"


def test_models_state_groups(models):
    assert state(models, "dfxtp_1") == {
        "kind": "ff", "names": ["IQ", "IQ_N"],
        "attributes": {"clocked_on": "CLK", "next_state": "D"}}
    assert state(models, "dfrtp_1") == {
        "kind": "ff", "names": ["IQ", "IQ_N"],
        "attributes": {"clear": "!RESET_B", "clocked_on": "CLK", "next_state": "D"}}
    assert state(models, "dlxtp_1") == {
        "kind": "latch", "names": ["IQ", "IQ_N"],
        "attributes": {"data_in": "D", "enable": "GATE"}}
    assert state(models, "edfxtp_1") == {
        "kind": "ff", "names": ["IQ", "IQ_N"],
        "attributes": {"clocked_on": "CLK", "next_state": "(D&DE) | (IQ&!DE)"}}
    assert state(models, "dlclkp_1") == {
        "kind": "statetable", "names": ["CLK GATE", "M0"],
        "attributes": {"table": "L L : - : L,L H : - : H,H - : - : N"}}

    attributes = state(models, "dfbbn_1")["attributes"]
    assert (attributes["clear_preset_var1"], attributes["clear_preset_var2"]) == ("H", "L")


def test_models_pins(models):
    cells = models["cells"]
    assert list(cells[HD + "dfrtp_1"]["pins"]) == ["CLK", "D", "Q", "RESET_B"]
    assert cells[HD + "dfrtp_1"]["pins"]["CLK"]["clock"] is True
    assert cells[HD + "dfrtp_1"]["pins"]["Q"] == {
        "direction": "output", "function": "IQ", "state_function": None,
        "three_state": None, "clock": False, "related_power_pin": "VPWR",
        "related_ground_pin": "VGND"}
    assert cells[HD + "ebufn_1"]["pins"]["Z"]["three_state"] == "(TE_B)"
    assert cells[HD + "dlclkp_1"]["pins"]["GCLK"]["state_function"] == "(CLK*M0)"
    assert cells[HD + "dlclkp_1"]["pins"]["M0"]["direction"] == "internal"


def test_models_timing(models):
    cells = models["cells"]
    assert arcs(cells[HD + "dfrtp_1"]) == {
        ("CLK", "CLK", "min_pulse_width"),
        ("D", "CLK", "setup_rising"), ("D", "CLK", "hold_rising"),
        ("Q", "CLK", "rising_edge"), ("Q", "RESET_B", "clear"),
        ("RESET_B", "CLK", "recovery_rising"), ("RESET_B", "CLK", "removal_rising"),
        ("RESET_B", "RESET_B", "min_pulse_width")}
    assert arcs(cells[HD + "dfxtp_1"]) == {
        ("CLK", "CLK", "min_pulse_width"),
        ("D", "CLK", "setup_rising"), ("D", "CLK", "hold_rising"),
        ("Q", "CLK", "rising_edge")}
    assert [arc for arc in cells[HD + "dlxtp_1"]["timing"] if arc["pin"] == "Q"] == [
        {"pin": "Q", "related_pin": "D", "timing_type": "combinational",
         "timing_sense": "positive_unate", "when": None},
        {"pin": "Q", "related_pin": "GATE", "timing_type": "rising_edge",
         "timing_sense": "non_unate", "when": None}]


def test_models_supplies(models):
    cells = models["cells"]
    kinds = {kind for entry in cells.values() for kind in entry["pg_pins"].values()}
    assert kinds == {"primary_power", "primary_ground", "nwell", "pwell", "backup_power"}

    kapwr = cells[HD + "lpflow_clkinvkapwr_1"]
    assert kapwr["pg_pins"]["KAPWR"] == "backup_power"
    assert supplies(kapwr) == {
        "backup_power": ["KAPWR"], "primary_ground": ["VGND"], "pwell": ["VNB"],
        "nwell": ["VPB"], "primary_power": ["VPWR"]}
    assert supplies(cells[HD + "inv_1"]) == {
        "primary_ground": ["VGND"], "pwell": ["VNB"], "nwell": ["VPB"], "primary_power": ["VPWR"]}
    assert supplies(cells[HD + "lpflow_lsbuf_lh_hl_isowell_tap_1"])["primary_power"] == ["VPWR", "VPWRIN"]


def test_models_cache_reused(models, models_cache, monkeypatch):
    cache = models_cache / f"models_{TT}.json"
    stamp = cache.stat().st_mtime_ns

    def no_parse(*args):
        raise AssertionError("kit Liberty parsed again")

    monkeypatch.setattr(kitlib, "scan_kit_models", no_parse)
    again = read_kit_models(TT, cache_dir=models_cache)
    assert cache.stat().st_mtime_ns == stamp
    assert again == models


def test_models_small():
    models = scan_kit_models(CASES / "kitlib_models.lib")
    cells = models["cells"]
    assert models["library"] == "demo_models_tt_025C_1v80"
    assert list(cells) == ["demo_nand", "demo_ebuf_kapwr", "demo_dff", "demo_latch", "demo_icg",
                           "demo_fill"]

    assert list(cells["demo_nand"]["pins"]) == ["A", "B", "Y"]
    assert cells["demo_nand"]["pins"]["A"] == cells["demo_nand"]["pins"]["B"]
    assert cells["demo_nand"]["timing"] == [
        {"pin": "Y", "related_pin": source, "timing_type": "combinational",
         "timing_sense": "negative_unate", "when": None} for source in ("A", "B")]
    assert cells["demo_ebuf_kapwr"]["timing"][0]["when"] == "!TE_B"
    assert supplies(cells["demo_ebuf_kapwr"]) == {
        "backup_power": ["KAPWR"], "primary_ground": ["VGND"], "primary_power": ["VPWR"]}
    assert cells["demo_dff"]["state"]["attributes"]["preset"] == "!SET_B"
    assert cells["demo_latch"]["state"]["kind"] == "latch"
    assert cells["demo_icg"]["state"]["names"] == ["CLK GATE", "M0"]
    assert cells["demo_icg"]["clock_gating"] == "latch_posedge"
    assert cells["demo_fill"] == {"pins": {}, "pg_pins": {"VGND": "primary_ground",
                                  "VPWR": "primary_power"}, "state": None, "timing": [],
                                  "nextstate_type": {}, "test_cell": None,
                                  "clock_gating": None}


DFF = 'ff ("IQ","IQ_N") {'
LATCH = 'latch ("IQ","IQ_N") {'


@pytest.mark.parametrize("old, new, match", [
    ('            next_state : "D";\n', "", r"demo_dff ff \(IQ, IQ_N\): no next_state"),
    ('            clocked_on : "CLK";\n', "", r"demo_dff ff \(IQ, IQ_N\): no clocked_on"),
    (DFF, 'ff ("IQ") {', r"demo_dff ff \(IQ\): 1 names where exactly 2"),
    (LATCH, 'latch ("IQ","IQ_N","IQ_X") {', r"demo_latch latch .*: 3 names"),
    ('            enable : "GATE";\n', "", r"demo_latch latch .*: no enable"),
    ('            data_in : "D";\n', "", r"demo_latch latch .*: no data_in"),
    ('clear_preset_var1 : "H"', 'clear_preset_var1 : "Q"', r"demo_dff .*clear_preset_var1 \'Q\'"),
    ('clear_preset_var2 : "L"', 'clear_preset_var2 : "0"', r"demo_dff .*clear_preset_var2 \'0\'"),
    ('            preset : "!SET_B";\n', "", r"demo_dff .*clear_preset_var1 given without both"),
    ('            table : "L L', '            tables : "L L', r"demo_icg statetable .*: no table"),
    ('        pin ("RESET_B") {\n            direction : "input";\n', '        pin ("RESET_B") {\n',
     r"demo_dff pin RESET_B: no direction"),
    ('direction : "internal"', 'direction : "buried"', r"demo_icg pin M0: direction \'buried\'"),
    ('clock : "true";\n            direction : "input";\n        }\n        pin ("D")',
     'clock : "yes";\n            direction : "input";\n        }\n        pin ("D")',
     r"demo_dff pin CLK: clock \'yes\'"),
    ('            pg_type : "backup_power";\n', "", r"demo_ebuf_kapwr pg_pin KAPWR: no pg_type"),
    (DFF, 'latch ("IQ","IQ_N") {\n            enable : "CLK";\n            data_in : "D";\n        }\n        ' + DFF,
     r"demo_dff: 2 state groups \(latch, ff\)"),
    (DFF, 'ff_bank ("IQ","IQ_N", 2) {', r"demo_dff: ff_bank"),
    ('        clock_gating_integrated_cell : "latch_posedge";\n',
     '        clock_gating_integrated_cell : "latch_posedge";\n' * 2,
     r"demo_icg: clock_gating_integrated_cell given 2 times"),
    ('                related_pin : "CLK";\n                timing_type : "setup_rising";\n',
     '                timing_type : "setup_rising";\n', r"demo_dff pin D: no related_pin"),
])
def test_models_faults(tmp_path, old, new, match):
    text = (CASES / "kitlib_models.lib").read_text()
    assert text.count(old) == 1
    path = tmp_path / "faulty.lib"
    path.write_text(text.replace(old, new))
    with pytest.raises(KitError, match=f"{re.escape(str(path))}: cell {match}"):
        scan_kit_models(path)


@pytest.fixture
def models_kit(tmp_path):
    root = tmp_path / "pdk"
    fake_kit(root, "models", CASES / "kitlib_models.lib")
    return root


def counted_scans(monkeypatch):
    scans = []
    original = kitlib.scan_kit_models
    monkeypatch.setattr(kitlib, "scan_kit_models", lambda path: scans.append(path) or original(path))
    return scans


def test_models_cache_small(models_kit, tmp_path, monkeypatch):
    cache_dir = tmp_path / "cache"
    scans = counted_scans(monkeypatch)
    first = read_kit_models("models", cache_dir=cache_dir, pdk_root=models_kit)
    again = read_kit_models("models", cache_dir=cache_dir, pdk_root=models_kit)
    assert len(scans) == 1
    assert again == first == scan_kit_models(kit_liberty_path("models", models_kit))
    assert sorted(path.name for path in cache_dir.iterdir()) == ["models_models.json"]
    assert json.loads((cache_dir / "models_models.json").read_text())["format"] == kitlib.MODELS_FORMAT


def test_models_cache_renewed_for_newer_liberty(models_kit, tmp_path, monkeypatch):
    cache_dir = tmp_path / "cache"
    read_kit_models("models", cache_dir=cache_dir, pdk_root=models_kit)

    source = kit_liberty_path("models", models_kit)
    later = (cache_dir / "models_models.json").stat().st_mtime + 10
    os.utime(source, (later, later))
    scans = counted_scans(monkeypatch)
    read_kit_models("models", cache_dir=cache_dir, pdk_root=models_kit)
    assert len(scans) == 1


@pytest.mark.parametrize("key, value", [("format", kitlib.MODELS_FORMAT + 1),
                                        ("source", "/nokit/models.lib")])
def test_models_cache_renewed_for_other_content(models_kit, tmp_path, monkeypatch, key, value):
    cache_dir = tmp_path / "cache"
    cache = cache_dir / "models_models.json"
    read_kit_models("models", cache_dir=cache_dir, pdk_root=models_kit)
    stale = json.loads(cache.read_text())
    stale[key] = value
    cache.write_text(json.dumps(stale))

    scans = counted_scans(monkeypatch)
    models = read_kit_models("models", cache_dir=cache_dir, pdk_root=models_kit)
    assert len(scans) == 1
    assert models["source"] == str(kit_liberty_path("models", models_kit))
    assert json.loads(cache.read_text())["format"] == kitlib.MODELS_FORMAT


def test_models_cache_of_the_format_before_the_scan_marks_is_read_again(models_kit, tmp_path,
                                                                        monkeypatch):
    cache_dir = tmp_path / "cache"
    cache = cache_dir / "models_models.json"
    read_kit_models("models", cache_dir=cache_dir, pdk_root=models_kit)
    old = json.loads(cache.read_text())
    old["format"] = 2
    for entry in old["cells"].values():
        del entry["nextstate_type"], entry["test_cell"]
    cache.write_text(json.dumps(old))

    scans = counted_scans(monkeypatch)
    models = read_kit_models("models", cache_dir=cache_dir, pdk_root=models_kit)
    assert len(scans) == 1
    assert models["cells"]["demo_dff"]["test_cell"] is None


# SCAN ENABLES

BOTH_MARKS = 'nextstate_type "scan_enable" and test_cell signal_type "test_scan_enable"'


def test_scan_enable_of_the_kit(models):
    cells = models["cells"]
    assert scan_enable(HD + "sdfxtp_1", cells[HD + "sdfxtp_1"]) == ScanEnable("SCE", 0, BOTH_MARKS)
    # sedfxtp_1 marks its scan enable in the test_cell group alone
    assert cells[HD + "sedfxtp_1"]["nextstate_type"] == {}
    assert scan_enable(HD + "sedfxtp_1", cells[HD + "sedfxtp_1"]) == ScanEnable(
        "SCE", 0, 'test_cell signal_type "test_scan_enable"')
    assert scan_enable(HD + "dfrtp_1", cells[HD + "dfrtp_1"]) is None

    found = {name: scan_enable(name, entry) for name, entry in cells.items()
             if entry["test_cell"] is not None}
    assert len(found) == 24
    assert {(enable.pin, enable.inactive) for enable in found.values()} == {("SCE", 0)}


@pytest.fixture(scope="module")
def scan_cells():
    return scan_kit_models(CASES / "kitlib_scan.lib")["cells"]


@pytest.mark.parametrize("cell, pin, inactive, marks", [
    ("demo_sdff", "SCE", 0, BOTH_MARKS),
    ("demo_sdff_low", "SCE_B", 1,
     'nextstate_type "scan_enable" and test_cell signal_type "test_scan_enable_inverted"'),
    ("demo_sedff", "SCE", 0, 'test_cell signal_type "test_scan_enable"'),
])
def test_scan_enable_found(scan_cells, cell, pin, inactive, marks):
    assert scan_enable(cell, scan_cells[cell]) == ScanEnable(pin, inactive, marks)


@pytest.mark.parametrize("cell, match", [
    ("demo_sdff_swapped", "demo_sdff_swapped: pin SCD has nextstate_type scan_enable, but the "
                          "test_cell group marks SCE as the scan enable"),
    ("demo_sdff_scan_in", "demo_sdff_scan_in: the test_cell group marks SCE as the scan enable "
                          r"\(test_scan_enable\), but the pin has nextstate_type scan_in"),
    ("demo_sdff_unmarked", "demo_sdff_unmarked: its test_cell group gives no pin signal_type "
                           "test_scan_enable or test_scan_enable_inverted"),
    ("demo_sdff_two", "demo_sdff_two: its test_cell group gives SCD and SCE"),
    ("demo_sdff_untested", "demo_sdff_untested: pin SCE has nextstate_type scan_enable, but the "
                           "cell has no test_cell group"),
])
def test_scan_enable_refused(scan_cells, cell, match):
    with pytest.raises(KitError, match=match):
        scan_enable(cell, scan_cells[cell])


def test_scan_enable_that_is_no_input_of_the_cell(scan_cells):
    entry = scan_cells["demo_sedff"]
    pins = {name: pin for name, pin in entry["pins"].items() if name != "SCE"}
    with pytest.raises(KitError, match="demo_sedff: the test_cell group marks SCE as the scan "
                                       "enable, which is not an input pin"):
        scan_enable("demo_sedff", {**entry, "pins": pins})


def test_scan_enable_of_a_garbled_test_cell(tmp_path):
    text = (CASES / "kitlib_scan.lib").read_text()
    first = text.index("test_cell () {")
    path = tmp_path / "garbled.lib"
    path.write_text(text[:first] + "test_cell () {\n        }\n        " + text[first:])
    with pytest.raises(KitError, match=f"{re.escape(str(path))}: cell demo_sdff: 2 test_cell"):
        scan_kit_models(path)


def test_models_clock_gates(models):
    gates = {name: entry["clock_gating"] for name, entry in models["cells"].items()
             if entry["clock_gating"] is not None}
    assert gates == {**{f"{HD}dlclkp_{size}": "latch_posedge" for size in (1, 2, 4)},
                     **{f"{HD}sdlclkp_{size}": "latch_posedge_precontrol" for size in (1, 2, 4)}}
