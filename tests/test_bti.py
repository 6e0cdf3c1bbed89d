import re
from pathlib import Path

import pytest

from egad.ageing import bti
from egad.ageing.bti import (BtiError, BtiSet, Target, calibrate, load_set, load_sets, parse_set,
                             shift)
from egad.ageing.mission import MISSION, load_mission, parse_mission
from egad.ageing.runner import aged_comment

CASES = Path(__file__).parent / "cases"
CORNERS = ["tt_025C_1v80", "ss_n40C_1v28"]
TEN_YEARS = 10 * 365.25 * 86400


@pytest.fixture(scope="module")
def params():
    return load_set("nbti", "default")


def test_shift_hand_calculation():
    # alpha = 0.375 at 1.28 V and 125 C for ten years, with the values of the default set:
    #   kT = 8.617333e-5 eV/K * 398.15 K = 0.0343099 eV, exp(-0.1 / 0.0343099) = 0.054225
    #   exp(1.33298 * 1.28) = exp(1.706214) = 5.50807
    #   t = 0.375 * 3.15576e8 s = 1.18341e8 s, t^(1/6) = 22.1576
    #   dVth = 3.20793e-3 * 0.054225 * 5.50807 * 22.1576 = 21.230 mV
    # The values are given here, not read, so that the set's own target check cannot stop
    # the file from loading first.
    params = BtiSet("default", "by value", a=3.20793e-3, ea=0.1, gamma=1.33298, n=1 / 6)
    assert shift(params, 0.375, 1.28, 125.0, TEN_YEARS) == pytest.approx(21.230e-3, abs=0.005e-3)


def test_default_set_holds_the_hand_values(params):
    assert (params.a, params.ea, params.gamma) == (3.20793e-3, 0.1, 1.33298)
    assert params.n == pytest.approx(1 / 6, rel=1e-15)


def test_shift_hotter_is_larger(params):
    hot = shift(params, 0.5, 1.8, 125.0, TEN_YEARS)
    room = shift(params, 0.5, 1.8, 25.0, TEN_YEARS)
    assert hot > room > 0
    # exp(0.1 eV / k * (1 / 298.15 K - 1 / 398.15 K)) = exp(0.97759) = 2.6580
    assert hot / room == pytest.approx(2.6580, rel=1e-4)


def test_targets_reproduced(params):
    # the calibration targets are assumptions of the set: 50 mV at 1.8 V, 25 mV at 1.28 V
    assert shift(params, 1.0, 1.80, 125.0, TEN_YEARS) == pytest.approx(50e-3, rel=5e-5)
    assert shift(params, 1.0, 1.28, 125.0, TEN_YEARS) == pytest.approx(25e-3, rel=5e-5)
    a, gamma = calibrate(params.ea, params.n, *params.targets)
    assert a == pytest.approx(params.a, rel=1e-5)
    assert gamma == pytest.approx(params.gamma, rel=1e-5)


def test_shift_limits(params):
    assert shift(params, 0.0, 1.8, 125.0, TEN_YEARS) == 0.0
    assert shift(params, 1.0, 1.8, 125.0, TEN_YEARS) > 0
    for alpha in (-0.001, 1.001):
        with pytest.raises(BtiError, match="alpha"):
            shift(params, alpha, 1.8, 125.0, TEN_YEARS)
    with pytest.raises(BtiError, match="absolute zero"):
        shift(params, 0.5, 1.8, -274.0, TEN_YEARS)
    # n = 1/6: a sixty-fourth of the stress time halves the shift
    assert (shift(params, 1 / 64, 1.8, 125.0, TEN_YEARS)
            == pytest.approx(shift(params, 1.0, 1.8, 125.0, TEN_YEARS) / 2, rel=1e-9))


def test_calibrate_refuses_one_supply():
    with pytest.raises(BtiError):
        calibrate(0.1, 1 / 6, Target(1.8, 125, 10, 50), Target(1.8, 125, 10, 25))
    with pytest.raises(BtiError):
        calibrate(0.1, 1 / 6, Target(1.8, 125, 10, 50), Target(1.28, 25, 10, 25))


def test_parameter_set_refusals():
    good = (CASES.parent.parent / "config" / "nbti" / "default.toml").read_text()
    with pytest.raises(BtiError, match="ea has no source"):
        parse_set(good.replace('source = "typical activation energy given with Eq. (2.1), '
                                'section 2.2.1"\n', ""), "set.toml")
    with pytest.raises(BtiError, match="not a number"):
        parse_set(good.replace("value = 0.1\n", 'value = "0.1"\n'), "set.toml")
    with pytest.raises(BtiError, match="set.toml"):
        parse_set(good.replace("[ea]", "[ea"), "set.toml")
    with pytest.raises(BtiError, match="unknown key"):
        parse_set("beta = 1\n" + good, "set.toml")
    with pytest.raises(BtiError, match="not found"):
        load_set("nbti", "nokit_set")


def mission_at(temp: float):
    text = MISSION.read_text().replace("stress_temp_c = 125.0", f"stress_temp_c = {temp}")
    return parse_mission(text, "mission.toml", CORNERS)


def test_extrapolated_temperatures(params):
    for temp, outside in ((-40.0, False), (-40.1, True), (125.0, False), (125.1, True)):
        mission = mission_at(temp)
        report = bti.shift_report([], {"nbti": params}, mission, CORNERS)
        comment = aged_comment("sky130_fd_sc_hd__a21oi_1", CORNERS[0], {"nbti": params}, mission)
        assert ("extrapolated" in report) == outside, temp
        assert ("extrapolated" in comment) == outside, temp


def test_committed_mission_names_set(params):
    mission = load_mission(CORNERS)
    assert mission.sets == {"nbti": "default", "pbti": "default", "hci": "default"}
    assert {m: params.name for m, params in load_sets(mission).items()} == {
        "nbti": "default", "pbti": "default"}


# CHECKS WHEN THE SET IS READ

DEFAULT = (CASES.parent.parent / "config" / "nbti" / "default.toml").read_text()


@pytest.mark.parametrize("old, new, message", [
    ("value = 0.1\n", "value = -0.1\n", "ea is -0.1, not above 0"),
    ("value = 1.33298\n", "value = -1.33298\n", "gamma is -1.33298, not above 0"),
    ("value = 0.1\n", "value = 0.0\n", "ea is 0.0, not above 0"),
    ('unit = "V s^-n"\n', 'unit = "V s^-n"\nscale = 2\n', "a: unknown key scale"),
    ("shift_mv = 50.0\n", "shift_mv = 50.0\nnote = 1\n", "target 1: unknown key note"),
    ("shift_mv = 25.0", 'shift_mv = "25"', "target 2: shift_mv is '25', not a number"),
    ("shift_mv = 25.0", "shift_mv = 25.03", "target 2 (25.03 mV at 1.28 V, 125 C, 10 years)"),
    ("value = 1.33298\n", "value = 1.34\n", "target 1"),
])
def test_set_refused_by_parameter(old, new, message):
    assert old in DEFAULT
    with pytest.raises(BtiError) as error:
        parse_set(DEFAULT.replace(old, new, 1), "set.toml")
    assert message in str(error.value)


def test_target_tolerance_edges():
    # the stored A and gamma give 25.00016 mV at the second target: 25.02 mV is 0.08 % away
    # and passes, 25.03 mV is 0.12 % away and is refused
    params = parse_set(DEFAULT.replace("shift_mv = 25.0", "shift_mv = 25.02"), "set.toml")
    assert abs(bti.target_miss(params, params.targets[1])) < bti.TARGET_TOLERANCE
    with pytest.raises(BtiError, match=r"-0\.12 % against the 0\.1 % allowed"):
        parse_set(DEFAULT.replace("shift_mv = 25.0", "shift_mv = 25.03"), "set.toml")


def test_shift_refuses_a_garbled_set(tmp_path, kit, capsys, monkeypatch):
    folder = tmp_path / "config"
    (folder / "nbti").mkdir(parents=True)
    (folder / "pbti").mkdir()
    (folder / "nbti" / "default.toml").write_text(DEFAULT.replace("value = 0.1\n", "value = -0.1\n"))
    (folder / "pbti" / "default.toml").write_text(PBTI)
    monkeypatch.setattr(bti.load_set, "__defaults__", (folder,))
    monkeypatch.setattr(bti.load_sets, "__defaults__", (folder,))
    from egad import cli
    monkeypatch.setattr(cli, "BUILD", tmp_path / "build")
    assert cli.main(["shift", "--cells", "sky130_fd_sc_hd__a21oi_1"]) == 1
    assert "ea is -0.1, not above 0" in capsys.readouterr().err


# PBTI

PBTI = (CASES.parent.parent / "config" / "pbti" / "default.toml").read_text()


def test_pbti_hand_calculation():
    # alpha = 0.375 at 1.28 V and 125 C for ten years, with the values of the PBTI set: the
    # NBTI figure of test_shift_hand_calculation with A a fifth as large,
    #   dVth = 6.41586e-4 * 0.054225 * 5.50807 * 22.1576 = 4.2460 mV
    params = BtiSet("default", "by value", a=6.41586e-4, ea=0.1, gamma=1.33298, n=1 / 6)
    assert shift(params, 0.375, 1.28, 125.0, TEN_YEARS) == pytest.approx(4.2460e-3, abs=0.001e-3)


def test_pbti_set_holds_its_targets():
    params = load_set("pbti", "default")
    assert params.mechanism == "pbti" and (params.a, params.ea, params.gamma) == (6.41586e-4, 0.1, 1.33298)
    assert shift(params, 1.0, 1.80, 125.0, TEN_YEARS) == pytest.approx(10e-3, rel=5e-5)
    assert shift(params, 1.0, 1.28, 125.0, TEN_YEARS) == pytest.approx(5e-3, rel=5e-5)
    a, gamma = calibrate(params.ea, params.n, *params.targets)
    assert a == pytest.approx(params.a, rel=1e-5) and gamma == pytest.approx(params.gamma, rel=1e-5)
    assert "SiO2" in PBTI and "assumption" in PBTI


def test_shifts_of_one_device_add():
    parts = [bti.DeviceShift("c", "X1", "nmos", "A", {"pbti": 0.5}, {"pbti": "p"},
                             {"pbti": {"tt": 0.004, "ss": 0.002}}),
             bti.DeviceShift("c", "X1", "nmos", "A", {"hci": 1.0}, {"hci": "p"},
                             {"hci": {"tt": 0.001, "ss": 0.0}})]
    added, = bti.add_shifts(parts)
    assert added.shift_v == pytest.approx({"tt": 0.005, "ss": 0.002})
    assert set(added.shifts) == {"pbti", "hci"}
    with pytest.raises(BtiError, match="given twice"):
        bti.add_shifts(parts + parts[:1])


def test_shift_report_marks_an_unknown_hci_part():
    # maj3_1 X1 at ss: PBTI 4.246 mV and no substrate current from its model bin, so its HCI
    # part is unknown and must not read as 0.000 mV, in the table or the sum
    tt, ss = CORNERS
    mission = load_mission(CORNERS)
    sets = load_sets(mission)
    known = bti.DeviceShift("c", "X3", "nmos", "A", {"pbti": 0.5}, {"pbti": "uniform"},
                            {"pbti": {tt: 0.008909, ss: 0.004455}, "hci": {tt: 0.027194, ss: 0.00044}},
                            ["X0"], ["X3"])
    blank = bti.DeviceShift("c", "X1", "nmos", "B", {"pbti": 0.375}, {"pbti": "uniform"},
                            {"pbti": {tt: 0.008492, ss: 0.004246}, "hci": {tt: 0.016962, ss: 0.0}},
                            ["X10"], ["X1"], [ss])
    for order in ([known, blank], [blank, known]):
        lines = bti.shift_report(order, sets, mission, CORNERS).splitlines()
        assert "| c | X1 | NMOS | X1 | X10 | B | PBTI 0.375 | uniform | - | 8.492 | 16.962 | - | 4.246 | " \
            "no Isub (model bin) | 25.454 | 4.246 + HCI unknown |" in lines
        assert "| c | X3 | NMOS | X3 | X0 | A | PBTI 0.5 | uniform | - | 8.909 | 27.194 | - | 4.455 | " \
            "0.440 | 36.103 | 4.895 |" in lines
        assert f"At {ss}, the HCI shift is unknown for 1 of the 2 NMOS groups, whose model bin " \
            "gives no substrate current; their sums hold the other mechanisms alone." in lines
        assert f"At {ss}, HCI shifts 1 groups by 0.440 to 0.440 mV." in lines
        assert not any(line.startswith(f"At {tt}, the HCI shift is unknown") for line in lines)
    assert bti.shift_json([known, blank], sets, mission, ss)["cells"]["c"]["X1"]["hci_unknown"]
    assert not bti.shift_json([known, blank], sets, mission, tt)["cells"]["c"]["X1"]["hci_unknown"]
    # a report without such a group explains no mark
    assert "+ HCI unknown" not in bti.shift_report([known], sets, mission, CORNERS)


def test_unknown_hci_part_carried_when_shifts_add():
    pbti = bti.DeviceShift("c", "X1", "nmos", "A", {"pbti": 0.5}, {"pbti": "p"},
                           {"pbti": {"tt": 0.004, "ss": 0.002}})
    hot = bti.DeviceShift("c", "X1", "nmos", "A", shifts={"hci": {"tt": 0.001, "ss": 0.0}},
                          hci_unknown=["ss"])
    for order in ([pbti, hot], [hot, pbti]):
        added, = bti.add_shifts(order)
        assert added.hci_unknown == ["ss"] and added.shift_v == pytest.approx({"tt": 0.005, "ss": 0.002})


# BOUNDS OF A SET

N_TEXT = "value = 0.16666666666666666         # 1/6\n"


def with_n(text: str, n: float) -> str:
    """A set with time exponent n and its A solved afresh, so that its targets still hold."""
    params = parse_set(text, "set.toml")
    a, _ = calibrate(params.ea, n, *params.targets)
    text = text.replace(N_TEXT, f"value = {n!r}\n")
    return re.sub(r"\[a\]\nvalue = \S+", f"[a]\nvalue = {a!r}", text)


@pytest.mark.parametrize("text", [DEFAULT, PBTI], ids=["nbti", "pbti"])
def test_time_exponent_inside_zero_to_one(text):
    params = parse_set(with_n(text, 0.999), "set.toml")
    assert params.n == 0.999
    for target in params.targets:
        assert abs(bti.target_miss(params, target)) < bti.TARGET_TOLERANCE


@pytest.mark.parametrize("n, message", [
    (1.0, "set.toml: n is 1.0, not below 1"),
    (3.0, "set.toml: n is 3.0, not below 1"),
    (0.0, "set.toml: n is 0.0, not above 0"),
])
@pytest.mark.parametrize("text", [DEFAULT, PBTI], ids=["nbti", "pbti"])
def test_time_exponent_outside_zero_to_one_refused(text, n, message):
    # A is solved afresh for n = 1 and 3, so the targets alone would let the set pass
    changed = with_n(text, n) if n > 0 else text.replace(N_TEXT, f"value = {n!r}\n")
    with pytest.raises(BtiError) as error:
        parse_set(changed, "set.toml")
    assert message in str(error.value)


TARGETS = "# CALIBRATION TARGETS (ASSUMED)\n"


@pytest.mark.parametrize("text", [DEFAULT, PBTI], ids=["nbti", "pbti"])
def test_set_without_targets_refused(text):
    assert TARGETS in text
    bare = text.split(TARGETS)[0]
    for tail, message in (("", "set.toml: no [[target]]"),
                          ("target = []\n", "set.toml: no [[target]]"),
                          ("target = 3\n", "set.toml: target must be [[target]] tables")):
        with pytest.raises(BtiError) as error:
            parse_set(bare.replace('name = "default"\n', f'name = "default"\n{tail}'), "set.toml")
        assert message in str(error.value), tail
    # the case of the issue: no targets and n = 3
    with pytest.raises(BtiError, match="set.toml: n is 3.0, not below 1"):
        parse_set(bare.replace(N_TEXT, "value = 3.0\n"), "set.toml")
    one = text.split("[[target]]")
    assert len(parse_set("[[target]]".join(one[:2]), "set.toml").targets) == 1


@pytest.mark.parametrize("temp, message", [
    (-300.0, "set.toml: target 1: temp_c is -300.0 C, not above absolute zero (-273.15 C)"),
    (-273.15, "set.toml: target 1: temp_c is -273.15 C, not above absolute zero"),
    ('"hot"', "set.toml: target 1: temp_c is 'hot', not a number"),
])
def test_target_temperature_refused(temp, message):
    text = PBTI.replace("temp_c = 125.0", f"temp_c = {temp}", 1)
    with pytest.raises(BtiError) as error:
        parse_set(text, "set.toml")
    assert message in str(error.value)


def test_target_temperature_just_above_absolute_zero():
    entry = {"vgs": 1.8, "temp_c": -273.14, "years": 10.0, "shift_mv": 10.0}
    assert bti._target("set.toml", 1, entry).temp_c == -273.14


# SHIFT AGAINST THE STRESS SUPPLY

def supply_case(share: float) -> tuple:
    """One NMOS under full PBTI stress whose shift at tt is share times the 1.8 V supply."""
    from types import SimpleNamespace

    mission = mission_at(125.0)
    unit = BtiSet("unit", "unit.toml", a=1.0, ea=0.1, gamma=1.33298, n=1 / 6, mechanism="pbti")
    made = shift(unit, 1.0, 1.8, 125.0, mission.lifetime_s)
    params = BtiSet("large", "large.toml", a=1.8 * share / made, ea=0.1, gamma=1.33298, n=1 / 6,
                    mechanism="pbti")
    smap = SimpleNamespace(cell="sky130_fd_sc_hd__inv_1", kind="nmos",
                           devices=[SimpleNamespace(name="X0", gate="A")])
    return smap, {"X0": (1.0, "uniform")}, params, mission


def test_shift_just_below_the_supply():
    found, = bti.cell_shifts(*supply_case(1 - 1e-6), CORNERS)
    assert found.shifts["pbti"]["tt_025C_1v80"] == pytest.approx(1.8, rel=1e-5)
    assert found.shifts["pbti"]["tt_025C_1v80"] < 1.8


def test_shift_above_the_supply_refused():
    with pytest.raises(BtiError) as error:
        bti.cell_shifts(*supply_case(1 + 1e-6), CORNERS)
    text = str(error.value)
    assert "sky130_fd_sc_hd__inv_1 X0: PBTI shift of 1800" in text
    assert ("at tt_025C_1v80 is not below the 1.8 V stress supply of that corner "
            "(set large.toml)") in text


def test_scan_enable_levels_in_the_report(params):
    from egad.kit.library import ScanEnable

    cell = "sky130_fd_sc_hd__sdfxtp_1"
    mission = parse_mission(MISSION.read_text() + f'\n[[profile]]\nname = "scan"\n'
                            f'[profile.probability.{cell}]\nSCE = 0.3\n', "mission.toml", CORNERS)
    enable = ScanEnable("SCE", 0, 'test_cell signal_type "test_scan_enable"')
    lines = bti.shift_report([], {"nbti": params}, mission, CORNERS,
                             enables={cell: enable}).splitlines()
    held = (f'| {cell} | SCE | uniform | 0, inactive | kit marks: test_cell signal_type '
            '"test_scan_enable" |')
    given = f"| {cell} | SCE | scan | 1 with p = 0.3 | profile scan |"
    assert lines[lines.index(held) + 1] == given


def test_coverage_note_names_each_left_out_cell_once():
    assert bti.coverage_note(["a"], [], [], "build/shift", "egad shift") == ""
    assert bti.coverage_note(["a"], ["b"], ["b"], "build/shift", "egad shift") == (
        "This run shifted a. The report covers part of the cell list. The shift tables in "
        "`build/shift` keep the shifts of b from earlier runs, which this report does not show. "
        "Run `egad shift` to shift the whole list in one report.")
    assert bti.coverage_note(["a"], ["b", "c"], [], "build/shift", "egad shift") == (
        "This run shifted a. The report covers part of the cell list. The shift tables in "
        "`build/shift` hold no shifts for b, c. Run `egad shift` to shift the whole list in one "
        "report.")
