from pathlib import Path

import pytest

from egad.ageing import bti as nbti
from egad.ageing.bti import NbtiError, NbtiSet, Target, calibrate, load_nbti, parse_nbti, shift
from egad.ageing.mission import MISSION, load_mission, parse_mission
from egad.ageing.runner import aged_comment

CASES = Path(__file__).parent / "cases"
CORNERS = ["tt_025C_1v80", "ss_n40C_1v28"]
TEN_YEARS = 10 * 365.25 * 86400


@pytest.fixture(scope="module")
def params():
    return load_nbti("default")


def test_shift_hand_calculation():
    # alpha = 0.375 at 1.28 V and 125 C for ten years, with the values of the default set:
    #   kT = 8.617333e-5 eV/K * 398.15 K = 0.0343099 eV, exp(-0.1 / 0.0343099) = 0.054225
    #   exp(1.33298 * 1.28) = exp(1.706214) = 5.50807
    #   t = 0.375 * 3.15576e8 s = 1.18341e8 s, t^(1/6) = 22.1576
    #   dVth = 3.20793e-3 * 0.054225 * 5.50807 * 22.1576 = 21.230 mV
    # The values are given here, not read, so that the set's own target check cannot stop
    # the file from loading first.
    params = NbtiSet("default", "by value", a=3.20793e-3, ea=0.1, gamma=1.33298, n=1 / 6)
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
        with pytest.raises(NbtiError, match="alpha"):
            shift(params, alpha, 1.8, 125.0, TEN_YEARS)
    with pytest.raises(NbtiError, match="absolute zero"):
        shift(params, 0.5, 1.8, -274.0, TEN_YEARS)
    # n = 1/6: a sixty-fourth of the stress time halves the shift
    assert (shift(params, 1 / 64, 1.8, 125.0, TEN_YEARS)
            == pytest.approx(shift(params, 1.0, 1.8, 125.0, TEN_YEARS) / 2, rel=1e-9))


def test_calibrate_refuses_one_supply():
    with pytest.raises(NbtiError):
        calibrate(0.1, 1 / 6, Target(1.8, 125, 10, 50), Target(1.8, 125, 10, 25))
    with pytest.raises(NbtiError):
        calibrate(0.1, 1 / 6, Target(1.8, 125, 10, 50), Target(1.28, 25, 10, 25))


def test_parameter_set_refusals():
    good = (CASES.parent.parent / "config" / "nbti" / "default.toml").read_text()
    with pytest.raises(NbtiError, match="ea has no source"):
        parse_nbti(good.replace('source = "typical activation energy given with Eq. (2.1), '
                                'section 2.2.1"\n', ""), "set.toml")
    with pytest.raises(NbtiError, match="not a number"):
        parse_nbti(good.replace("value = 0.1\n", 'value = "0.1"\n'), "set.toml")
    with pytest.raises(NbtiError, match="set.toml"):
        parse_nbti(good.replace("[ea]", "[ea"), "set.toml")
    with pytest.raises(NbtiError, match="unknown key"):
        parse_nbti("beta = 1\n" + good, "set.toml")
    with pytest.raises(NbtiError, match="not found"):
        load_nbti("nokit_set")


def mission_at(temp: float):
    text = MISSION.read_text().replace("stress_temp_c = 125.0", f"stress_temp_c = {temp}")
    return parse_mission(text, "mission.toml", CORNERS)


def test_extrapolated_temperatures(params):
    for temp, outside in ((-40.0, False), (-40.1, True), (125.0, False), (125.1, True)):
        mission = mission_at(temp)
        report = nbti.shift_report([], params, mission, CORNERS)
        comment = aged_comment("sky130_fd_sc_hd__a21oi_1", CORNERS[0], params, mission)
        assert ("extrapolated" in report) == outside, temp
        assert ("extrapolated" in comment) == outside, temp


def test_committed_mission_names_set(params):
    mission = load_mission(CORNERS)
    assert mission.nbti == params.name == "default"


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
    with pytest.raises(NbtiError) as error:
        parse_nbti(DEFAULT.replace(old, new, 1), "set.toml")
    assert message in str(error.value)


def test_target_tolerance_edges():
    # the stored A and gamma give 25.00016 mV at the second target: 25.02 mV is 0.08 % away
    # and passes, 25.03 mV is 0.12 % away and is refused
    params = parse_nbti(DEFAULT.replace("shift_mv = 25.0", "shift_mv = 25.02"), "set.toml")
    assert abs(nbti.target_miss(params, params.targets[1])) < nbti.TARGET_TOLERANCE
    with pytest.raises(NbtiError, match=r"-0\.12 % against the 0\.1 % allowed"):
        parse_nbti(DEFAULT.replace("shift_mv = 25.0", "shift_mv = 25.03"), "set.toml")


def test_shift_refuses_a_garbled_set(tmp_path, kit, capsys, monkeypatch):
    folder = tmp_path / "sets"
    folder.mkdir()
    (folder / "default.toml").write_text(DEFAULT.replace("value = 0.1\n", "value = -0.1\n"))
    monkeypatch.setattr(nbti, "SETS", folder)
    monkeypatch.setattr(nbti.load_nbti, "__defaults__", (folder,))
    from egad import cli
    monkeypatch.setattr(cli, "BUILD", tmp_path / "build")
    assert cli.main(["shift", "--cells", "sky130_fd_sc_hd__a21oi_1"]) == 1
    assert "ea is -0.1, not above 0" in capsys.readouterr().err
