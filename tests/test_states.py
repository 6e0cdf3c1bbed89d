from pathlib import Path

import pytest

from egad.ageing import hci
from egad.ageing.mission import MISSION, Mission, MissionError, Profile, load_mission
from egad.ageing.states import (SCAN, StateError, cell_states, leak_levels, next_one,
                                scan_enables, sequential_tables, stored_probability)
from egad.ageing.stress import LEAKED_SOURCE, cell_alphas, sequential_map, state_alphas
from egad.kit.library import ScanEnable
from egad.kit.netlist import parse_netlist
from egad.logic.sequential import FF, SequentialModel
from egad.logic.switchlevel import Level

CASES = Path(__file__).parent / "cases"
CORNERS = ["tt_025C_1v80", "ss_n40C_1v28"]
HD = "sky130_fd_sc_hd__"
DFXTP, DFRTP, DLXTP, EDFXTP = (HD + name for name in ("dfxtp_1", "dfrtp_1", "dlxtp_1", "edfxtp_1"))
SDFXTP, SDFRTP = HD + "sdfxtp_1", HD + "sdfrtp_1"


@pytest.fixture(scope="module")
def dfxtp(kit):
    return cell_states(kit.cell(DFXTP))


def profile_of(cell: str, **given) -> Profile:
    return Profile("case", {cell: given} if given else {})


# STATES

def test_dfxtp_1_states_and_their_sequences(dfxtp):
    assert [state.text() for state in dfxtp.states] == [
        f"CLK={clk} D={d} IQ={iq}" for clk in (0, 1) for d in (0, 1) for iq in (0, 1)]
    state = dfxtp.states[dfxtp.index({"CLK": 0, "D": 1}, 0)]
    # IQ = 0 is clocked in with D = 0, then D rises with the clock low
    assert state.start == (("CLK", 0), ("D", 0))
    assert state.steps == (("CLK", 1), ("CLK", 0), ("D", 1))
    assert state.outputs == (("Q", 0),)
    # the clock's rising edge from there stores D = 1
    after = dfxtp.states[dfxtp.moves[(dfxtp.index({"CLK": 0, "D": 1}, 0), "CLK")]]
    assert after.text() == "CLK=1 D=1 IQ=1"


def test_strong_nets_of_each_hold(dfxtp):
    state = dfxtp.states[dfxtp.index({"CLK": 0, "D": 1}, 0)]
    # the start and each of the three steps
    assert len(state.strong) == len(state.steps) + 1 == 4
    # the rails and the inputs are driven in every hold, Q in the written state
    assert all({"VPWR", "VGND", "CLK", "D"} <= set(nets) for nets in state.strong)
    assert "Q" in state.strong[-1]
    # the start holds no stored value yet, so the output is not driven
    assert "Q" not in state.strong[0]


def test_a_clear_leaves_one_stored_value(kit):
    table = cell_states(kit.cell(DFRTP))
    assert len(table.states) == 12
    assert {state.iq for state in table.states if state.bits["RESET_B"] == 0} == {0}


# STATIONARY PROBABILITY

def test_stored_value_of_a_data_flip_flop(dfxtp):
    for p in (0.5, 0.2, 0.9):
        assert stored_probability(dfxtp.model, {"CLK": 0.5, "D": p}) == pytest.approx(p)


@pytest.mark.parametrize("d, de", [(0.2, 0.7), (0.7, 0.2)])
def test_stored_value_that_depends_on_iq(kit, d, de):
    # edfxtp_1: next = (D&DE) | (IQ&!DE); P(next = 1 | IQ = 0) = d de,
    # P(next = 1 | IQ = 1) = d de + 1 - de, so pi = d de / (de - d de + d de) = d
    table = cell_states(kit.cell(EDFXTP))
    assert set(table.model.data) == {"D", "DE"}
    probability = {"CLK": 0.5, "D": d, "DE": de}
    assert next_one(table.model, probability, 0) == pytest.approx(d * de)
    assert next_one(table.model, probability, 1) == pytest.approx(d * de + 1.0 - de)
    assert stored_probability(table.model, probability) == pytest.approx(d)


def test_stored_value_with_a_clear_given_a_probability(kit):
    # cleared a tenth of the cycles: pi = 0.9 p / (1 - 0.9 p + 0.9 p) = 0.9 p
    table = cell_states(kit.cell(DFRTP))
    probability = table.probabilities(profile_of(DFRTP, D=0.2, RESET_B=0.9), 0.5)
    assert probability == {"CLK": 0.5, "D": 0.2, "RESET_B": 0.9}
    assert stored_probability(table.model, probability) == pytest.approx(0.18)
    # inactive unless given
    assert table.probabilities(profile_of(DFRTP, D=0.2), 0.5)["RESET_B"] == 1.0


def test_stored_value_that_never_changes_is_refused():
    model = SequentialModel("case", FF, ["CLK", "D"], ["Q"], "CLK", 1, ["D"], "IQ")
    with pytest.raises(StateError, match="never changes"):
        stored_probability(model, {"CLK": 0.5, "D": 0.3})
    model.next_state = "(D&E)"
    with pytest.raises(StateError, match="names E, not a data input"):
        stored_probability(model, {"CLK": 0.5, "D": 0.3})
    model.next_state = "D"
    with pytest.raises(StateError, match="no probability for D"):
        next_one(model, {"CLK": 0.5}, 0)


def test_state_probabilities_sum_to_one(kit):
    table = cell_states(kit.cell(DLXTP))
    shares = table.state_probabilities(table.probabilities(profile_of(DLXTP, D=0.2), 0.5))
    assert sum(shares) == pytest.approx(1.0)
    # an open latch holds D: P(D=1 GATE=1 IQ=1) = 0.2 x 0.5, and IQ = 0 is no state there
    assert shares[table.index({"D": 1, "GATE": 1}, 1)] == pytest.approx(0.1)


# HAND FIGURES OF ALPHA

HAND = {
    # master: X6 (PMOS, gate the master node M), stressed where M = 0: D = 1 with the clock
    # low (M = !D), IQ = 1 with it high (M holds !IQ): (1 - duty) p + duty pi
    ("pmos", "X6"): lambda p, pi: 0.5 * p + 0.5 * pi,
    # master keeper X15 (NMOS, gate the buffered clock): on with the clock high, its lower
    # end at 0 through X14 where IQ = 1: duty pi
    ("nmos", "X15"): lambda p, pi: 0.5 * pi,
    # slave keeper X0 (PMOS, gate the buffered clock): on with the clock low, its upper end
    # at 1 through X22 where IQ = 1: (1 - duty) pi
    ("pmos", "X0"): lambda p, pi: 0.5 * pi,
    # slave keeper X12 (NMOS, gate the inverted clock): on with the clock low, its lower end
    # at 0 through X8 where IQ = 0: (1 - duty) (1 - pi)
    ("nmos", "X12"): lambda p, pi: 0.5 * (1.0 - pi),
}


@pytest.mark.parametrize("p", [0.5, 0.2])
def test_dfxtp_1_alpha_by_hand(kit, dfxtp, p):
    probability = dfxtp.probabilities(profile_of(DFXTP, D=p), 0.5)
    pi = p                                  # next_state = D
    assert dfxtp.stored(probability) == pytest.approx(pi, abs=1e-12)
    for (kind, device), figure in HAND.items():
        smap = sequential_map(kit.cell(DFXTP), kind, dfxtp)
        alpha = state_alphas(smap, dfxtp.state_probabilities(probability))[device]
        assert alpha == pytest.approx(figure(p, pi), abs=1e-12), (kind, device)


# LEAKAGE LEVELS

ISLAND = """
.subckt island A B C M VGND VPWR
XN1 n1 A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 n1 A M VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 n1 B n2 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN4 n2 A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 n3 C VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN5 n3 A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
"""


def island_levels(m: Level) -> dict:
    # n1 and n2 join through XN3 and leak through off NMOS to ground and to M; n3 leaks
    # through an off PMOS to VPWR and an off NMOS to ground
    return {"A": Level.S0, "B": Level.S1, "C": Level.S1, "M": m, "VGND": Level.S0,
            "VPWR": Level.S1, "n1": Level.Z, "n2": Level.Z, "n3": Level.Z}


@pytest.mark.parametrize("m", [Level.S0, Level.W0])
def test_an_island_whose_leakage_agrees_settles(m):
    cell = parse_netlist(ISLAND).cell("island")
    assert leak_levels(island_levels(m), cell) == {"n1": 0, "n2": 0}


@pytest.mark.parametrize("m", [Level.S1, Level.W1, Level.Z])
def test_an_island_whose_leakage_disagrees_floats(m):
    cell = parse_netlist(ISLAND).cell("island")
    assert leak_levels(island_levels(m), cell) == {}


def test_a_reset_island_leaks_to_ground(kit):
    # dfrtp_1 in reset with the clock low: X27's channel ends float between two off NMOS,
    # and ngspice puts its Vgs at VDD
    table = cell_states(kit.cell(DFRTP))
    smap = sequential_map(kit.cell(DFRTP), "nmos", table)
    index = table.index({"CLK": 0, "D": 1, "RESET_B": 0}, 0)
    assert smap.states[index]["X27"].status == LEAKED_SOURCE
    assert smap.states[index]["X27"].stressed


# MISSION

def sequential_mission(profile: str) -> Mission:
    from egad.ageing.mission import parse_mission

    return parse_mission(MISSION.read_text().split("[[profile]]")[0] + profile, "case.toml",
                         CORNERS)


def test_committed_clock_duty():
    assert load_mission(CORNERS, MISSION).clock_duty == 0.5


@pytest.mark.parametrize("text", [
    f'[profile.probability.{DFXTP}]\nCLK = 0.4\n',
    f'[profile.activity.{DFXTP}]\nCLK = 0.5\n',
])
def test_a_clock_pin_takes_the_duty_and_no_activity(kit, dfxtp, text):
    mission = sequential_mission(f'[[profile]]\nname = "p"\n{text}')
    with pytest.raises(MissionError, match="clock pin CLK"):
        mission.check_cells({DFXTP: ["CLK", "D"]}, kit.subckts, {DFXTP: dfxtp})


def test_a_clock_pin_given_the_duty_passes(kit, dfxtp):
    mission = sequential_mission(f'[[profile]]\nname = "p"\n[profile.probability.{DFXTP}]\n'
                                 'CLK = 0.5\n')
    mission.check_cells({DFXTP: ["CLK", "D"]}, kit.subckts, {DFXTP: dfxtp})


def test_data_activity_just_past_its_limit(kit, dfxtp):
    def mission(value: str):
        return sequential_mission(f'[[profile]]\nname = "p"\n[profile.probability.{DFXTP}]\n'
                                  f'D = 0.2\n[profile.activity.{DFXTP}]\nD = {value}\n')

    mission("0.4").check_cells({DFXTP: ["CLK", "D"]}, kit.subckts, {DFXTP: dfxtp})
    with pytest.raises(MissionError, match="D an activity of 0.4001"):
        mission("0.4001").check_cells({DFXTP: ["CLK", "D"]}, kit.subckts, {DFXTP: dfxtp})


def test_a_clock_given_an_activity_gets_its_own_rule(kit, dfxtp):
    # 2 toggles per cycle is past the data inputs' bound too, which must not be the one named
    mission = sequential_mission(f'[[profile]]\nname = "p"\n[profile.activity.{DFXTP}]\n'
                                 'CLK = 2\n')
    with pytest.raises(MissionError) as error:
        mission.check_cells({DFXTP: ["CLK", "D"]}, kit.subckts, {DFXTP: dfxtp})
    assert str(error.value) == (f"case.toml: profile p gives {DFXTP} clock pin CLK an activity of "
                                "2 toggles per cycle; a clock or enable toggles twice a cycle "
                                "and takes no activity")


def test_an_inactive_clear_cannot_toggle(kit):
    table = cell_states(kit.cell(DFRTP))
    mission = sequential_mission(f'[[profile]]\nname = "p"\n[profile.activity.{DFRTP}]\n'
                                 'RESET_B = 0.001\n')
    with pytest.raises(MissionError, match="RESET_B an activity of 0.001 toggles per cycle, "
                                           "above 2 min"):
        mission.check_cells({DFRTP: ["CLK", "D", "RESET_B"]}, kit.subckts, {DFRTP: table})


@pytest.mark.parametrize("duty", ["0", "1", "1.2", '"half"'])
def test_a_garbled_clock_duty_is_refused(duty):
    with pytest.raises(MissionError, match="clock_duty"):
        sequential_mission(f'clock_duty = {duty}\n[[profile]]\nname = "p"\n')


# HCI EDGE COUNTS

def test_edge_counts_by_hand(kit, dfxtp):
    profile = profile_of(DFXTP, D=0.2)
    clock_hz, lifetime = 10e6, 3.15576e8
    edges = hci.state_edges(dfxtp)
    assert len(edges) == 16

    def count(edge):
        return hci.state_edge_count(edge, dfxtp, profile, 0.5, clock_hz, lifetime)

    # the clock rises once a cycle: from D = 1 and IQ = 0 with p(D) 0.2 and pi 0.2
    clock = hci.Edge("CLK", "rise", (("D", 1),), 0)
    assert edges[clock][1].text() == "CLK=1 D=1 IQ=1"
    assert count(clock) == pytest.approx(clock_hz * lifetime * 0.2 * 0.8)
    # D rises at 2 p (1 - p) = 0.32 toggles a cycle, half of them up, with the clock low
    data = hci.Edge("D", "rise", (("CLK", 0),), 1)
    assert count(data) == pytest.approx(clock_hz * 0.32 / 2 * lifetime * 0.5 * 0.2)
    # the clock edges of one direction add to one a cycle
    rises = [edge for edge in edges if edge.pin == "CLK" and edge.edge == "rise"]
    assert sum(count(edge) for edge in rises) == pytest.approx(clock_hz * lifetime)


def test_an_open_latch_holds_its_data(kit):
    table = cell_states(kit.cell(DLXTP))
    profile = profile_of(DLXTP, D=0.2)
    edge = hci.Edge("D", "rise", (("GATE", 1),), 0)
    count = hci.state_edge_count(edge, table, profile, 0.5, 10e6, 1.0)
    # IQ = 0 follows from D = 0 with the latch open, so only the gate's level weighs
    assert count == pytest.approx(10e6 * 0.32 / 2 * 0.5)


# SCAN ENABLES

@pytest.fixture(scope="module")
def scan_tables(kit, kit_models):
    return sequential_tables(kit, [SDFXTP, SDFRTP], kit_models["cells"])


def test_a_scan_enable_sits_at_its_inactive_level(scan_tables):
    table = scan_tables[SDFXTP]
    assert table.scan == ScanEnable(
        "SCE", 0, 'nextstate_type "scan_enable" and test_cell signal_type "test_scan_enable"')
    assert [table.role(pin) for pin in ("SCE", "SCD")] == [SCAN, "data"]
    mission = load_mission(CORNERS, MISSION)
    assert table.probabilities(mission.profiles[0], 0.5) == {
        "CLK": 0.5, "D": 0.5, "SCD": 0.5, "SCE": 0.0}
    assert table.probabilities(profile_of(SDFXTP, SCE=0.3), 0.5)["SCE"] == 0.3


def test_scan_enables_of_a_cell_list(kit, kit_models):
    inverter = HD + "inv_1"
    found = scan_enables(kit, [inverter, DFXTP, SDFXTP], kit_models["cells"])
    assert list(found) == [SDFXTP] and found[SDFXTP].pin == "SCE"
    # a cell that holds no state has no scan enable to look up
    assert scan_enables(kit, [inverter], None) == {}


def test_an_active_low_scan_enable_sits_at_1(kit):
    table = cell_states(kit.cell(SDFXTP), scan=ScanEnable("SCE", 1, "made up"))
    assert table.probabilities(profile_of(SDFXTP), 0.5)["SCE"] == 1.0


def test_a_scan_flip_flop_needs_the_kit_marks(kit, kit_models):
    with pytest.raises(StateError, match=f"{SDFXTP}: no model from the kit's Liberty"):
        sequential_tables(kit, [SDFXTP], None)
    with pytest.raises(StateError, match=f"{SDFXTP}: no model from the kit's Liberty"):
        sequential_tables(kit, [SDFXTP], {DFXTP: kit_models["cells"][DFXTP]})
    with pytest.raises(StateError, match="marks CLK as the scan enable, but the transistors make "
                                         "it no data input"):
        cell_states(kit.cell(SDFXTP), scan=ScanEnable("CLK", 0, "made up"))


def test_an_inactive_scan_enable_cannot_toggle(kit, scan_tables):
    def mission(value: str):
        return sequential_mission(f'[[profile]]\nname = "p"\n[profile.activity.{SDFXTP}]\n'
                                  f'SCE = {value}\n')

    pins = {SDFXTP: ["CLK", "D", "SCD", "SCE"]}
    mission("0").check_cells(pins, kit.subckts, {SDFXTP: scan_tables[SDFXTP]})
    with pytest.raises(MissionError, match=r"SCE an activity of 1e-09 toggles per cycle, above "
                                           r"2 min\(p, 1 - p\) = 0 for p = 0, the inactive level "
                                           "at which the scan enable SCE sits"):
        mission("1e-9").check_cells(pins, kit.subckts, {SDFXTP: scan_tables[SDFXTP]})


# The scan mux of sdfxtp_1 and sdfrtp_1 from the kit netlist: the mux node M = !(SCE ? SCD : D)
# is pulled up through a PMOS gated by SCE in series with one gated by D, and through one gated
# by SCD in series with one gated by !SCE (an inverter of SCE); it is pulled down through an
# NMOS gated by !SCE in series with one gated by D, and through one gated by SCE in series with
# one gated by SCD. With SCE held at 0, !SCE is 1 for the whole mission.
SCAN_MUX = {
    SDFXTP: {
        # SCE inverter, pull-up and pull-down: gate SCE = 0 on VPWR, always stressed
        ("pmos", "X8"): lambda d, scd: 1.0,
        ("nmos", "X14"): lambda d, scd: 0.0,
        # D branch: its head (gate SCE) and foot (gate !SCE) sit on the rails and stay on
        ("pmos", "X4"): lambda d, scd: 1.0,
        ("nmos", "X27"): lambda d, scd: 1.0,
        # D devices: their far end is held at the rail by the head or foot, so D alone decides
        ("pmos", "X13"): lambda d, scd: 1.0 - d,
        ("nmos", "X12"): lambda d, scd: d,
        # SCD branch: the series devices gated by !SCE (PMOS) and SCE (NMOS) are off
        ("pmos", "X23"): lambda d, scd: 0.0,
        ("nmos", "X15"): lambda d, scd: 0.0,
        # SCD devices sit on the rails, so the scan input still stresses them
        ("pmos", "X10"): lambda d, scd: 1.0 - scd,
        ("nmos", "X26"): lambda d, scd: scd,
    },
    # the same mux in sdfrtp_1: X23 and X32 invert SCE, X20 and X3 head and foot the D branch,
    # X4 and X16 are gated by D, X17 and X18 are the SCD branch's series devices, X15 and X33
    # are gated by SCD
    SDFRTP: {
        ("pmos", "X23"): lambda d, scd: 1.0,
        ("nmos", "X32"): lambda d, scd: 0.0,
        ("pmos", "X20"): lambda d, scd: 1.0,
        ("nmos", "X3"): lambda d, scd: 1.0,
        ("pmos", "X4"): lambda d, scd: 1.0 - d,
        ("nmos", "X16"): lambda d, scd: d,
        ("pmos", "X17"): lambda d, scd: 0.0,
        ("nmos", "X18"): lambda d, scd: 0.0,
        ("pmos", "X15"): lambda d, scd: 1.0 - scd,
        ("nmos", "X33"): lambda d, scd: scd,
    },
}


@pytest.mark.parametrize("cell", [SDFXTP, SDFRTP])
@pytest.mark.parametrize("d, scd", [(0.5, 0.5), (0.2, 0.7)])
def test_scan_mux_alpha_by_hand(kit, scan_tables, cell, d, scd):
    table = scan_tables[cell]
    probability = table.probabilities(profile_of(cell, D=d, SCD=scd), 0.5)
    for (kind, device), figure in SCAN_MUX[cell].items():
        smap = sequential_map(kit.cell(cell), kind, table)
        alpha = state_alphas(smap, table.state_probabilities(probability))[device]
        assert alpha == pytest.approx(figure(d, scd), abs=1e-12), (kind, device)


def test_scan_mux_alpha_with_the_scan_enable_given(kit, scan_tables):
    # SCE = 1 for 0.3 of the lifetime: the inverter and the D branch's head and foot follow it
    table = scan_tables[SDFXTP]
    mission = sequential_mission(f'[[profile]]\nname = "scan"\n[profile.probability.{SDFXTP}]\n'
                                 'SCE = 0.3\n')
    figures = {("pmos", "X8"): 0.7, ("nmos", "X14"): 0.3, ("pmos", "X4"): 0.7,
               ("nmos", "X27"): 0.7}
    for (kind, device), figure in figures.items():
        _, worst = cell_alphas(sequential_map(kit.cell(SDFXTP), kind, table), mission)
        assert worst[device] == (pytest.approx(figure, abs=1e-12), "scan")
