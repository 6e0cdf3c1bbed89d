import math
import subprocess

import numpy as np
import pytest
from liberty.parser import parse_liberty
from liberty.types import EscapedString

from egad.timing.liberty import (TABLES, CellModel, LibertyWriteError, PinModel, TimingModel,
                                 number, write_library)

HEADER = {
    "library": "demo_kit",
    "units": {
        "time_unit": "1ns", "voltage_unit": "1V", "leakage_power_unit": "1nW",
        "current_unit": "1mA", "pulling_resistance_unit": "1kohm",
        "capacitive_load_unit": [1.0, "pf"],
    },
    "thresholds": {
        "input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
        "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
        "slew_lower_threshold_pct_rise": 20.0, "slew_lower_threshold_pct_fall": 20.0,
        "slew_upper_threshold_pct_rise": 80.0, "slew_upper_threshold_pct_fall": 80.0,
        "slew_derate_from_library": 1.0,
    },
    "nom_voltage": 1.28, "nom_temperature": -40.0, "nom_process": 1.0,
    "operating_conditions": {"name": "demo_n40C_1v28", "voltage": 1.28, "process": 1.0,
                             "temperature": -40.0, "tree_type": "balanced_tree"},
    "voltage_map": {"VGND": 0.0, "VNB": 0.0, "VPB": 1.28, "VPWR": 1.28},
}
SLEWS = [0.01, 0.0412345678, 0.2, 1.5]
LOADS = [0.0005, 0.0021, 0.0123456789]
SHORT_SLEWS = [0.02, 0.3]


def made_up_table(scale, slews=SLEWS, loads=LOADS):
    values = [[scale * (0.02 + 0.4 * s + 9.0 * c) for c in loads] for s in slews]
    values[0][0] = -0.00123456789 * scale  # signed delays stay signed
    return (list(slews), list(loads), values)


def made_up_cells():
    inverter = CellModel("demo_inv_1", 1.2512, leakage={"A": 0.0123, "!A": 0.0456}, pins=[
        PinModel("A", "input", capacitance=0.00171234567, rise_capacitance=0.0018,
                 fall_capacitance=0.00162469, max_transition=1.5),
        PinModel("Y", "output", function="!A", max_capacitance=0.0741, timings=[
            TimingModel("A", "negative_unate",
                        tables={name: made_up_table(1.0 + k) for k, name in enumerate(TABLES)}),
        ]),
    ])
    xor_timings = []
    for pin, side in (("A", "B"), ("B", "A")):
        for state, sense in ((0, "positive_unate"), (1, "negative_unate")):
            xor_timings.append(TimingModel(
                pin, sense, when=f"!{side}" if state == 0 else side,
                sdf_cond=f"{side} == 1'b{state}",
                tables={name: made_up_table(2.0 + k + state, SHORT_SLEWS if pin == "B" else SLEWS)
                        for k, name in enumerate(TABLES)}))
    xor = CellModel("demo_xor2_1", 3.7536, leakage=0.0321, pins=[
        PinModel("A", "input", capacitance=0.0042),
        PinModel("B", "input", capacitance=0.0039, rise_capacitance=0.004, fall_capacitance=0.0038),
        PinModel("Y", "output", function="(A^B)", timings=xor_timings),
    ])
    return [inverter, xor]


def text(value):
    return value.value if isinstance(value, EscapedString) else str(value)


def array(group, key):
    return np.array([[float(x) for x in text(row).split(",")] for row in group[key]])


@pytest.fixture
def written(tmp_path):
    path = tmp_path / "demo.lib"
    cells = made_up_cells()
    write_library(path, "egad_fresh_demo", HEADER, cells, comment="demo cells\nmade-up values")
    return path, cells


# ROUND TRIP

def test_round_trip(written):
    path, cells = written
    content = path.read_text()
    assert content.startswith("/*\n * demo cells\n * made-up values\n */\nlibrary (egad_fresh_demo)")
    library = parse_liberty(content)

    assert library.group_name == "library" and library.args == ["egad_fresh_demo"]
    assert library["delay_model"] == "table_lookup"
    for key, value in HEADER["units"].items():
        if key == "capacitive_load_unit":
            assert [float(library[key][0]), text(library[key][1])] == value
        else:
            assert text(library[key]) == value
    for key, value in HEADER["thresholds"].items():
        assert library[key] == value
    for key in ("nom_voltage", "nom_temperature", "nom_process"):
        assert library[key] == HEADER[key]

    conditions = HEADER["operating_conditions"]
    assert text(library["default_operating_conditions"]) == conditions["name"]
    group = library.get_group("operating_conditions", conditions["name"])
    for key in ("voltage", "process", "temperature"):
        assert group[key] == conditions[key]
    assert text(group["tree_type"]) == conditions["tree_type"]
    assert {text(name): value for name, value in library.get_attributes("voltage_map")} == HEADER["voltage_map"]

    templates = {g.args[0]: g for g in library.get_groups("lu_table_template")}
    assert sorted(templates) == ["del_1_2_3", "del_1_4_3"]
    for name, template in templates.items():
        assert template["variable_1"] == "input_net_transition"
        assert template["variable_2"] == "total_output_net_capacitance"
        rows, columns = (int(n) for n in name.split("_")[2:])
        assert array(template, "index_1").shape == (1, rows)
        assert array(template, "index_2").shape == (1, columns)

    assert [g.args[0] for g in library.get_groups("cell")] == [cell.name for cell in cells]
    for cell in cells:
        compare_cell(library.get_group("cell", cell.name), cell, templates)


def compare_cell(group, cell, templates):
    assert group["area"] == cell.area
    if isinstance(cell.leakage, dict):
        states = {text(g["when"]): g["value"] for g in group.get_groups("leakage_power")}
        assert states == cell.leakage
        assert math.isclose(group["cell_leakage_power"], np.mean(list(cell.leakage.values())), rel_tol=1e-6)
    else:
        assert group.get_groups("leakage_power") == []
        assert group["cell_leakage_power"] == cell.leakage

    pg_pins = {g.args[0]: (g["pg_type"], text(g["voltage_name"])) for g in group.get_groups("pg_pin")}
    assert pg_pins == {"VPWR": ("primary_power", "VPWR"), "VGND": ("primary_ground", "VGND"),
                       "VPB": ("nwell", "VPB"), "VNB": ("pwell", "VNB")}

    assert [g.args[0] for g in group.get_groups("pin")] == [pin.name for pin in cell.pins]
    for pin in cell.pins:
        pin_group = group.get_group("pin", pin.name)
        assert pin_group["direction"] == pin.direction
        assert text(pin_group["related_power_pin"]) == "VPWR"
        assert text(pin_group["related_ground_pin"]) == "VGND"
        for key in ("capacitance", "rise_capacitance", "fall_capacitance", "max_transition", "max_capacitance"):
            expected = getattr(pin, key)
            if expected is None:
                assert key not in pin_group
            else:
                assert math.isclose(pin_group[key], expected, rel_tol=1e-6)
        assert (text(pin_group["function"]) if "function" in pin_group else None) == pin.function

        timing_groups = pin_group.get_groups("timing")
        assert len(timing_groups) == len(pin.timings)
        for timing_group, timing in zip(timing_groups, pin.timings):
            compare_timing(timing_group, timing, templates)


def compare_timing(group, timing, templates):
    assert text(group["related_pin"]) == timing.related_pin
    assert group["timing_sense"] == timing.timing_sense
    assert group["timing_type"] == timing.timing_type
    for key in ("when", "sdf_cond"):
        expected = getattr(timing, key)
        assert (text(group[key]) if key in group else None) == expected

    assert [g.group_name for g in group.groups] == list(TABLES)
    for name in TABLES:
        index_1, index_2, values = timing.tables[name]
        table = group.get_group(name)
        assert table.args[0] == f"del_1_{len(index_1)}_{len(index_2)}"
        assert table.args[0] in templates
        np.testing.assert_allclose(array(table, "index_1"), [index_1], rtol=1e-6)
        np.testing.assert_allclose(array(table, "index_2"), [index_2], rtol=1e-6)
        np.testing.assert_allclose(array(table, "values"), values, rtol=1e-6)


def test_number_format():
    assert number(0.0123456789) == "0.01234568"
    assert number(-40.0) == "-40"
    assert number(0.0000151) == "0.0000151"
    assert number(-0.0) == "0"
    assert "e" not in number(1.234e-12)


# REFUSALS

def set_table(cells, value):
    index_1, index_2, values = cells[1].pins[2].timings[1].tables["fall_transition"]
    cells[1].pins[2].timings[1].tables["fall_transition"] = value(index_1, index_2, values)


def with_nan(index_1, index_2, values):
    values[1][2] = float("nan")
    return index_1, index_2, values


def ragged(index_1, index_2, values):
    values[2] = values[2][:-1]
    return index_1, index_2, values


def unsorted_index_1(index_1, index_2, values):
    return [index_1[1], index_1[0]] + index_1[2:], index_2, values


def repeated_index_2(index_1, index_2, values):
    return index_1, [index_2[0], index_2[0], index_2[2]], values


def wrong_shape(index_1, index_2, values):
    return index_1, index_2, values[:-1]


@pytest.mark.parametrize("change, message", [
    (with_nan, "not finite"), (ragged, "ragged"), (unsorted_index_1, "index_1: does not increase"),
    (repeated_index_2, "index_2: does not increase"), (wrong_shape, "grid"),
])
def test_bad_table_refused(tmp_path, change, message):
    cells = made_up_cells()
    set_table(cells, change)
    with pytest.raises(LibertyWriteError, match=f"cell demo_xor2_1 pin Y table fall_transition.*{message}"):
        write_library(tmp_path / "bad.lib", "egad_bad", HEADER, cells)
    assert not (tmp_path / "bad.lib").exists()


def test_missing_table_refused(tmp_path):
    cells = made_up_cells()
    del cells[0].pins[1].timings[0].tables["cell_rise"]
    with pytest.raises(LibertyWriteError, match="cell demo_inv_1 pin Y table cell_rise"):
        write_library(tmp_path / "bad.lib", "egad_bad", HEADER, cells)


def test_cell_without_pins_refused(tmp_path):
    cells = made_up_cells() + [CellModel("demo_empty", 1.0, pins=[])]
    with pytest.raises(LibertyWriteError, match="demo_empty"):
        write_library(tmp_path / "bad.lib", "egad_bad", HEADER, cells)


def test_unknown_related_pin_refused(tmp_path):
    cells = made_up_cells()
    cells[0].pins[1].timings[0].related_pin = "C"
    with pytest.raises(LibertyWriteError, match="demo_inv_1 pin Y timing from C"):
        write_library(tmp_path / "bad.lib", "egad_bad", HEADER, cells)


def test_header_without_rail_refused(tmp_path):
    header = dict(HEADER, voltage_map={"VPWR": 1.28, "VGND": 0.0})
    with pytest.raises(LibertyWriteError, match="voltage_map lacks VPB, VNB"):
        write_library(tmp_path / "bad.lib", "egad_bad", header, made_up_cells())


# TOOLS

def test_opensta_reads(written, tmp_path):
    path, _ = written
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nreport_lib_cell egad_fresh_demo/demo_xor2_1\n")
    result = subprocess.run(["sta", "-no_init", "-exit", str(script)],
                            capture_output=True, text=True, timeout=60)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "Warning" not in output and "Error" not in output, output
    assert output.count("when") == 4, output


def test_yosys_reads(written):
    path, _ = written
    result = subprocess.run(["yosys", "-p", f"read_liberty -lib {path}"],
                            capture_output=True, text=True, timeout=60)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "ERROR" not in output, output
