from pathlib import Path

import pytest

from egad.ageing.mission import (MISSION, MissionError, extrapolated, highest_supply, load_mission,
                                 parse_mission)

CASES = Path(__file__).parent / "cases"
CORNERS = ["tt_025C_1v80", "ss_n40C_1v28"]

HEAD = """
lifetime_years = 10
stress_temp_c = 125
mechanisms = ["nbti"]
nbti = "default"
[stress_vdd]
tt_025C_1v80 = 1.8
ss_n40C_1v28 = 1.28
"""


def mission_with(profile: str, head: str = HEAD):
    return parse_mission(head + profile, "case.toml", CORNERS)


def test_committed_mission():
    mission = load_mission(CORNERS, MISSION)
    assert mission.lifetime_years == 10.0
    assert mission.stress_temp_c == 125.0
    assert mission.stress_vdd == {"tt_025C_1v80": 1.8, "ss_n40C_1v28": 1.28}
    assert [profile.name for profile in mission.profiles] == ["uniform"]
    assert mission.mechanisms == ["nbti", "pbti", "hci"]
    assert mission.sets == {"nbti": "default", "pbti": "default", "hci": "default"}
    assert mission.clock_mhz == 10.0 and mission.edge == {"slew_ns": 0.1, "load_ff": 5.0}
    assert mission.stressed_kinds() == ["pmos", "nmos"]
    assert mission.profiles[0].of("sky130_fd_sc_hd__a21oi_1", "A1") == 0.5
    assert not mission.extrapolated


def test_lifetime_in_seconds():
    mission = load_mission(CORNERS, MISSION)
    assert mission.lifetime_s == pytest.approx(3.15576e8)


def test_probability_limits():
    for value in ("0", "1", "0.0", "1.0"):
        mission = mission_with(f'[[profile]]\nname = "p"\n'
                               f'[profile.probability.sky130_fd_sc_hd__a21oi_1]\nA1 = {value}\n')
        assert mission.profiles[0].of("sky130_fd_sc_hd__a21oi_1", "A1") == float(value)
    for value in ("-0.001", "1.001", "true", '"0.5"', "nan"):
        with pytest.raises(MissionError, match="A1"):
            mission_with(f'[[profile]]\nname = "p"\n'
                         f'[profile.probability.sky130_fd_sc_hd__a21oi_1]\nA1 = {value}\n')


KIT_CELLS = {"sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__inv_1"}


def test_unknown_pin_and_cell():
    mission = mission_with('[[profile]]\nname = "p"\n'
                           '[profile.probability.sky130_fd_sc_hd__a21oi_1]\nC1 = 0.5\n')
    with pytest.raises(MissionError, match="C1, not an input of sky130_fd_sc_hd__a21oi_1"):
        mission.check_cells({"sky130_fd_sc_hd__a21oi_1": ["A1", "A2", "B1"]}, KIT_CELLS)
    mission = mission_with('[[profile]]\nname = "p"\n'
                           '[profile.probability.sky130_fd_sc_hd__nokit_1]\nA = 0.5\n')
    with pytest.raises(MissionError, match="names sky130_fd_sc_hd__nokit_1, which is not a cell"):
        mission.check_cells({"sky130_fd_sc_hd__a21oi_1": ["A1", "A2", "B1"]}, KIT_CELLS)


def test_profile_checked_once_against_the_run():
    # the example of the committed mission's own comment, in a run that holds a21oi_1 and in
    # one that does not; a second profile names inv_1
    mission = mission_with('[[profile]]\nname = "p"\n'
                           '[profile.probability.sky130_fd_sc_hd__a21oi_1]\nB1 = 0.2\n'
                           '[[profile]]\nname = "q"\n'
                           '[profile.probability.sky130_fd_sc_hd__inv_1]\nA = 0.9\n')
    both = {"sky130_fd_sc_hd__a21oi_1": ["A1", "A2", "B1"], "sky130_fd_sc_hd__inv_1": ["A"]}
    mission.check_cells(both, KIT_CELLS)
    mission.check_cells({"sky130_fd_sc_hd__inv_1": ["A"]}, KIT_CELLS)
    mission.check_cells({"sky130_fd_sc_hd__a21oi_1": ["A1", "A2", "B1"]}, KIT_CELLS)


def test_garbled_and_missing():
    with pytest.raises(MissionError, match="mission_garbled.toml"):
        load_mission(CORNERS, CASES / "mission_garbled.toml")
    with pytest.raises(MissionError, match="not found"):
        load_mission(CORNERS, CASES / "no_such_mission.toml")
    with pytest.raises(MissionError, match="no 'profile'"):
        mission_with("")
    with pytest.raises(MissionError, match="unknown key colour"):
        mission_with('colour = 1\n[[profile]]\nname = "p"\n')
    with pytest.raises(MissionError, match="given twice"):
        mission_with('[[profile]]\nname = "p"\n[[profile]]\nname = "p"\n')


def test_supplies_per_corner():
    head = HEAD.replace("ss_n40C_1v28 = 1.28\n", "")
    with pytest.raises(MissionError, match="no supply for ss_n40C_1v28"):
        mission_with('[[profile]]\nname = "p"\n', head)
    head = HEAD + "nokit_corner = 1.0\n"
    with pytest.raises(MissionError, match="unknown key nokit_corner"):
        mission_with('[[profile]]\nname = "p"\n', head)
    head = HEAD.replace("1.28", "0")
    with pytest.raises(MissionError, match="not above 0"):
        mission_with('[[profile]]\nname = "p"\n', head)


def test_stress_supply_within_the_kit_corners():
    # 1.95 V is the highest supply of the kit's corners (ff_100C_1v95, ff_n40C_1v95)
    assert mission_with('[[profile]]\nname = "p"\n',
                        HEAD.replace("1.8\n", "1.95\n")).stress_vdd["tt_025C_1v80"] == 1.95
    for value in ("1.951", "5.0"):
        with pytest.raises(MissionError) as error:
            mission_with('[[profile]]\nname = "p"\n', HEAD.replace("1.8\n", f"{value}\n"))
        assert str(error.value) == (
            f"case.toml: stress_vdd.tt_025C_1v80 is {float(value):g} V, above 1.95 V, the highest "
            "supply of the kit's corners of sky130_fd_sc_hd (ff_100C_1v95); the library ships no "
            "corner beyond it")


def test_highest_supply_either_order():
    names = ["ss_n40C_1v28", "ff_n40C_1v95_ccsnoise", "ff_n40C_1v76", "ff_100C_1v95"]
    for order in (names, names[::-1]):
        assert highest_supply(order) == (1.95, "ff_100C_1v95")
    assert highest_supply(["tt_025C_1v80", "ss_n40C_1v28"]) == (1.8, "tt_025C_1v80")
    assert highest_supply(["ss_n40C_1v28", "tt_025C_1v80"]) == (1.8, "tt_025C_1v80")
    with pytest.raises(MissionError, match="no corner of the kit spells its supply"):
        highest_supply(["ff_n40C_1v95_ccsnoise"])


def test_extrapolated_edges():
    assert not extrapolated(-40.0)
    assert extrapolated(-40.1)
    assert not extrapolated(125.0)
    assert extrapolated(125.1)


def test_supplies_of_other_kit_corners_serve_other_lists():
    # the committed mission with a list of the tt corner alone
    mission = load_mission(["tt_025C_1v80"], MISSION)
    assert mission.stress_vdd == {"tt_025C_1v80": 1.8}


# MECHANISMS

@pytest.mark.parametrize("line, message", [
    ("mechanisms = []", "mechanisms is empty"),
    ('mechanisms = ["nbti", "xbti"]', "unknown mechanism 'xbti'"),
    ('mechanisms = ["nbti", "nbti"]', "mechanism nbti named twice"),
    ('mechanisms = "nbti"', "mechanisms is 'nbti', not a list of names"),
    ("mechanisms = [1]", "not a list of names"),
    ('mechanisms = ["nbti"]\npbti = "default"', "pbti names a parameter set, but pbti is not among"),
    ('mechanisms = ["nbti", "pbti"]', "pbti is None, not the name of a set in config/pbti"),
    ("", "no 'mechanisms'"),
])
def test_mechanism_list_refused(line, message):
    head = HEAD.replace('mechanisms = ["nbti"]', line)
    with pytest.raises(MissionError, match=message):
        mission_with('[[profile]]\nname = "p"\n', head)


def test_mechanisms_in_order():
    head = HEAD.replace('mechanisms = ["nbti"]', 'mechanisms = ["pbti", "nbti"]\npbti = "other"')
    mission = mission_with('[[profile]]\nname = "p"\n', head)
    assert mission.mechanisms == ["pbti", "nbti"]
    assert mission.sets == {"nbti": "default", "pbti": "other"}
    assert mission.stressed_kinds() == ["nmos", "pmos"]
    assert mission.names() == "PBTI and NBTI"
    head = HEAD.replace('mechanisms = ["nbti"]', 'mechanisms = ["nbti", "pbti", "hci"]\npbti = "a"\nhci = "b"')
    assert mission_with('[[profile]]\nname = "p"\n', head).names() == "NBTI, PBTI and HCI"


# HCI STRESS EDGE AGAINST THE CLOCK

def mission_clocked(clock, slew):
    head = HEAD.replace("[stress_vdd]", f"clock_mhz = {clock}\n[hci_edge]\nslew_ns = {slew}\n"
                                        "[stress_vdd]")
    return mission_with('[[profile]]\nname = "p"\n', head)


@pytest.mark.parametrize("clock, slew", [(10.0, 59.99), (5999.0, 0.1), (10.0, 0.1)])
def test_stress_edge_inside_a_cycle(clock, slew):
    # 59.99 ns over 0.6 is a 99.98 ns ramp in the 100 ns cycle of 10 MHz; at 5999 MHz the
    # 0.1 ns edge ramps in 166.67 ps of a 166.69 ps cycle
    mission = mission_clocked(clock, slew)
    assert mission.edge["slew_ns"] == slew
    assert mission.period_s == pytest.approx(1e-6 / clock, rel=1e-12)


@pytest.mark.parametrize("clock, slew, message", [
    (10.0, 60.0, "case.toml: hci_edge.slew_ns 60 ns ramps fully in 100 ns, which does not fit "
                 "in the 100 ns cycle of clock_mhz = 10"),
    (10.0, 1e4, "hci_edge.slew_ns 10000 ns ramps fully in 1.667e+04 ns"),
    (6001.0, 0.1, "0.1667 ns, which does not fit in the 0.1666 ns cycle of clock_mhz = 6001"),
    (1e6, 0.1, "cycle of clock_mhz = 1e+06"),
    ('"fast"', 0.1, "case.toml: clock_mhz is 'fast', not a number"),
    (10.0, '"slow"', "case.toml: hci_edge.slew_ns is 'slow', not a number"),
    (0, 0.1, "case.toml: clock_mhz is 0, not above 0"),
])
def test_stress_edge_past_a_cycle_refused(clock, slew, message):
    with pytest.raises(MissionError) as error:
        mission_clocked(clock, slew)
    assert message in str(error.value)


def test_committed_mission_period():
    assert load_mission(CORNERS, MISSION).period_s == pytest.approx(100e-9, rel=1e-12)
