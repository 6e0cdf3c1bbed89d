from pathlib import Path

import pytest

from egad.kit.library import scan_kit_models
from egad.kit.netlist import parse_netlist, read_netlist, subckt_text
from egad.logic import sequential
from egad.logic.arcs import compare_with_kit, sequential_arcs
from egad.logic.function import check_cell, parse_function, rails_of, vector_of
from egad.logic.kitcheck import (AGREE, DISAGREE, REFUSED, check_kit, check_kit_cell,
                                 run_kit_function)
from egad.logic.sequential import FF, LATCH, explore, holds_state, recognise_cell
from egad.logic.switchlevel import Level, RefusedCell, SwitchLevelError, analyse

CASES = Path(__file__).parent / "cases"
PREFIX = "sky130_fd_sc_hd__"


@pytest.fixture(scope="module")
def models(kit_models):
    return kit_models


@pytest.fixture(scope="module")
def loops():
    netlist = read_netlist(CASES / "sequential_loops.sp")
    netlist.subckts.update(read_netlist(CASES / "function_latch.sp").subckts)
    return netlist


def recognised(kit, name):
    return recognise_cell(analyse(kit.cell(PREFIX + name)))


def same_function(ours: str, theirs: str, variables: list) -> bool:
    left, right = parse_function(ours), parse_function(theirs)
    return all(left(vector_of(variables, index)) == right(vector_of(variables, index))
               for index in range(1 << len(variables)))


# HAND MODELS
# Each row is read from the kit's netlist: the clock or enable path, the transmission gates
# that open on each level, and the devices that clear or preset the stored node.

HAND = {
    # CLK inverts to a_27_47# and again to a_193_47#; the master gate X4/X17 opens at CLK=0,
    # the slave gate X3/X13 at CLK=1, so Q takes D at the rising edge
    "dfxtp_1": dict(kind=FF, clock="CLK", active=1, data=["D"], next_state="D",
                    clear=None, preset=None, outputs={"Q": "IQ"}),
    # as dfxtp_1, with RESET_B low pulling both the master and the slave to the value that
    # gives Q = 0 whatever the clock
    "dfrtp_1": dict(kind=FF, clock="CLK", active=1, data=["D"], next_state="D",
                    clear=("RESET_B", 0), preset=None, outputs={"Q": "IQ"}),
    # the input gate follows D while GATE is high, the feedback holds while it is low
    "dlxtp_1": dict(kind=LATCH, clock="GATE", active=1, data=["D"], next_state="D",
                    clear=None, preset=None, outputs={"Q": "IQ"}),
    # GATE_N drives the gates the other way round, so the latch is open while it is low
    "dlxtn_1": dict(kind=LATCH, clock="GATE_N", active=0, data=["D"], next_state="D",
                    clear=None, preset=None, outputs={"Q": "IQ"}),
    # the clock inverter is the other way round, so the slave opens at the falling edge
    "dfrtn_1": dict(kind=FF, clock="CLK_N", active=0, data=["D"], next_state="D",
                    clear=("RESET_B", 0), preset=None, outputs={"Q": "IQ"}),
    # a mux in front of the master takes D while DE is high and the fed-back Q otherwise
    "edfxtp_1": dict(kind=FF, clock="CLK", active=1, data=["D", "DE"],
                     next_state="(D&DE) | (IQ&!DE)", clear=None, preset=None,
                     outputs={"Q": "IQ"}),
}


@pytest.mark.parametrize("name", sorted(HAND))
def test_recognised_model_by_hand(kit, name):
    hand = HAND[name]
    model = recognised(kit, name)
    assert (model.kind, model.clock, model.active) == (hand["kind"], hand["clock"], hand["active"])
    assert model.data == hand["data"]
    assert same_function(model.next_state, hand["next_state"], hand["data"] + ["IQ"])
    assert (model.clear, model.preset) == (hand["clear"], hand["preset"])
    assert model.output_functions == hand["outputs"]
    assert (model.clear_preset_var1, model.clear_preset_var2) == (None, None)


def test_clear_and_preset_both_asserted(kit):
    # dfbbn_1 with RESET_B and SET_B both low: Q high, Q_N low, as the kit's H and L say
    model = recognised(kit, "dfbbn_1")
    assert (model.clock, model.active) == ("CLK_N", 0)
    assert (model.clear, model.preset) == (("RESET_B", 0), ("SET_B", 0))
    assert (model.clear_preset_var1, model.clear_preset_var2) == ("H", "L")
    assert model.output_functions == {"Q": "IQ", "Q_N": "IQ_N"}


def test_stored_value_follows_q_in_either_port_order(kit):
    text = subckt_text(kit.cell(PREFIX + "dfxbp_1"))
    assert " Q Q_N\n" in text
    swapped = parse_netlist(text.replace(" Q Q_N\n", " Q_N Q\n", 1)).cell(PREFIX + "dfxbp_1")
    for cell in (kit.cell(PREFIX + "dfxbp_1"), swapped):
        model = recognise_cell(analyse(cell))
        assert model.output_functions == {"Q": "IQ", "Q_N": "IQ_N"}
        assert same_function(model.next_state, "D", ["D", "IQ"])


# AGAINST THE KIT'S GROUPS

def kit_check(kit, models, name, state=None):
    entry = models["cells"][PREFIX + name]
    shipped = {pin: data["function"] for pin, data in entry["pins"].items() if data["function"]}
    return check_cell(kit.cell(PREFIX + name), shipped,
                      entry["state"] if state is None else state, entry["pg_pins"],
                      pins=entry["pins"])


@pytest.mark.parametrize("name", sorted(HAND))
def test_recognised_models_agree_with_kit_groups(kit, models, name):
    check = kit_check(kit, models, name)
    assert check.agrees, [(o.output, o.discovered, o.shipped, o.error, o.mismatches)
                          for o in check.outputs]
    assert check.model is not None and check.kind == HAND[name]["kind"]


def test_pass_gate_cells_agree(kit, models):
    for name in ("xor3_1", "xnor3_1"):
        check = kit_check(kit, models, name)
        assert check.agrees and check.model is None and check.table is not None, name


def test_kit_group_disagreement_is_found(kit, models):
    entry = models["cells"][PREFIX + "dfxtp_1"]
    inverted = {**entry["state"], "attributes": {**entry["state"]["attributes"],
                                                 "clocked_on": "!CLK"}}
    check = kit_check(kit, models, "dfxtp_1", inverted)
    assert not check.agrees and not check.refused
    clock = next(row for row in check.outputs if row.output == "clocked_on")
    assert len(clock.mismatches) == 8  # every vector with IQ_N = !IQ
    # the kit giving a latch where the transistors make an ff
    latch = {"kind": "latch", "names": ["IQ", "IQ_N"],
             "attributes": {"enable": "CLK", "data_in": "D"}}
    assert not kit_check(kit, models, "dfxtp_1", latch).agrees


def test_garbled_kit_ff_group_fails(kit, models):
    for attributes in ({"clocked_on": "CLK", "next_state": "D &"},
                       {"clocked_on": "CLK"},
                       {"clocked_on": "CLK", "next_state": "E"}):
        state = {"kind": "ff", "names": ["IQ", "IQ_N"], "attributes": attributes}
        check = kit_check(kit, models, "dfxtp_1", state)
        assert not check.agrees and not check.refused, attributes
    one_name = {"kind": "ff", "names": ["IQ"], "attributes": {"clocked_on": "CLK",
                                                               "next_state": "D"}}
    assert not kit_check(kit, models, "dfxtp_1", one_name).agrees


def test_combinational_cell_against_a_kit_state_group(kit, models):
    state = models["cells"][PREFIX + "dfxtp_1"]["state"]
    check = check_cell(kit.cell(PREFIX + "inv_1"), {"Y": "!A"}, state)
    assert not check.agrees and "hold no state" in check.outputs[0].error


# RAILS

def test_second_supply_refused_with_its_pin(kit, models):
    for name, pin in (("lpflow_clkinvkapwr_1", "KAPWR"),
                      ("lpflow_lsbuf_lh_hl_isowell_tap_1", "VPWRIN")):
        check = kit_check(kit, models, name)
        assert check.refused and f"second supply, pin {pin}" in check.error, check.error
    # two primary_power pins: the one the outputs do not relate to is the extra rail
    check = kit_check(kit, models, "lpflow_lsbuf_lh_isowell_tap_1")
    assert "second supply, pin LOWLVPWR (primary_power, beside VPWR of the outputs)" in check.error
    with pytest.raises(RefusedCell, match="no primary_power"):
        rails_of("cell", {"VGND": "primary_ground"})
    rails = rails_of("cell", {"VDD": "primary_power", "VSS": "primary_ground", "VB": "nwell"})
    assert (rails.power, rails.ground, rails.bodies) == ("VDD", "VSS", ("VB", "VNB"))


def test_extra_rail_named_in_either_order():
    def pins(rail):
        return {"A": {"direction": "input", "related_power_pin": "VA"},
                "Y": {"direction": "output", "related_power_pin": rail}}
    pg_pins = {"VA": "primary_power", "VY": "primary_power", "VGND": "primary_ground"}
    for rail, extra in (("VY", "VA"), ("VA", "VY")):
        with pytest.raises(RefusedCell, match=f"pin {extra} \\(primary_power, beside {rail} "):
            rails_of("cell", pg_pins, pins(rail))
    # outputs on both rails, or no pins given: both named
    both = {**pins("VY"), "Z": {"direction": "output", "related_power_pin": "VA"}}
    for given in (both, None):
        with pytest.raises(RefusedCell, match=r"pin VA and VY \(each primary_power\)"):
            rails_of("cell", pg_pins, given)


# REFUSED LOOPS AND LIMITS

def test_ring_refused(loops):
    check = check_cell(loops.cell("ring_three"), {"Y": "0"})
    assert check.refused and "ring_three: state graph fits neither" in check.error


def test_running_ring_fails_at_the_pass_limit(loops):
    check = check_cell(loops.cell("ring_enable"), {"Y": "0"})
    assert not check.refused and not check.agrees
    assert "ring_enable: no settled state after 200 passes at EN=1" in check.error
    assert "nets still moving Y, n1, n2, s1" in check.error


def test_pass_limit_by_count(loops):
    # the SR latch settles both inputs low in three passes
    cell = loops.cell("latch_sr")
    explore(analyse(cell, pass_limit=3))
    with pytest.raises(SwitchLevelError, match=r"latch_sr: no settled state after 2 passes at "
                       r"S_N=0 R_N=0, nets still moving Q, a_q"):
        explore(analyse(cell, pass_limit=2))


def test_node_limit_by_count(kit):
    graph = analyse(kit.cell(PREFIX + "dfxtp_1"))
    count = len(explore(graph).vectors)
    assert len(explore(graph, node_limit=count).vectors) == count
    with pytest.raises(RefusedCell, match=f"more than {count - 1} settled states"):
        explore(graph, node_limit=count - 1)


def test_refusal_names_six_states_and_counts_the_rest():
    with pytest.raises(RefusedCell) as error:
        sequential._refuse("cell", "why", [f"state {n}" for n in range(8)])
    assert "state 5" in str(error.value) and "state 6" not in str(error.value)
    assert "and 2 more" in str(error.value)
    with pytest.raises(RefusedCell) as error:
        sequential._refuse("cell", "why", [f"state {n}" for n in range(6)])
    assert "state 5" in str(error.value) and "more" not in str(error.value)
    # states that read alike are named once
    with pytest.raises(RefusedCell) as error:
        sequential._refuse("cell", "why", [f"state {n // 2}" for n in range(14)])
    assert str(error.value) == ("cell: state graph fits neither an ff nor a latch (why): state 0; "
                                "state 1; state 2; state 3; state 4; state 5 and 1 more; cell "
                                "refused")


def test_latch_without_clock_refused(loops):
    # set and reset force Q, but no input writes a value, so neither form fits
    for name in ("latch_sr", "latch_keeper"):
        check = check_cell(loops.cell(name), {"Q": "IQ", "QB": "IQ_N"})
        assert check.refused and "fits neither an ff nor a latch" in check.error


# SWITCH LEVEL WITH STATE

def test_latch_holds_what_it_was_given(kit):
    graph = analyse(kit.cell(PREFIX + "dlxtp_1"))
    state = graph.settle({"D": 1, "GATE": 1})
    state = graph.change(state, {"D": 1, "GATE": 1}, "GATE", 0)
    state = graph.change(state, {"D": 1, "GATE": 0}, "D", 0)
    assert graph.levels(state)["Q"] == Level.S1
    state = graph.change(state, {"D": 0, "GATE": 0}, "GATE", 1)
    assert graph.levels(state)["Q"] == Level.S0


def test_flip_flop_starts_unknown(kit):
    graph = analyse(kit.cell(PREFIX + "dfxtp_1"))
    levels = graph.evaluate({"CLK": 0, "D": 1})
    assert levels["Q"] == Level.X
    assert holds_state(kit.cell(PREFIX + "dfxtp_1"))
    assert not holds_state(kit.cell(PREFIX + "xor3_1"))


def test_floating_storage_node_keeps_its_charge():
    # strength_float's n1 keeps the 0 its pull-down left after A falls
    netlist = read_netlist(CASES / "function_strength.sp")
    graph = analyse(netlist.cell("strength_float"))
    state = graph.change(graph.settle({"A": 1}), {"A": 1}, "A", 0)
    levels = graph.levels(state)
    assert (levels["n1"], levels["Y"]) == (Level.C0, Level.S1)


# KIT COVERAGE

def test_kit_coverage(kit, models):
    results = check_kit(kit, models)
    assert len(results) == 416
    disagree = [result.reason for result in results if result.verdict == DISAGREE]
    assert not disagree
    counts = {}
    for result in results:
        counts[result.kind, result.verdict] = counts.get((result.kind, result.verdict), 0) + 1
    assert counts[("ff", AGREE)] == 45 and counts[("latch", AGREE)] == 18
    assert counts[("other", REFUSED)] == 6
    refused = {result.cell: result.reason for result in results if result.verdict == REFUSED}
    assert sum("second supply" in reason for reason in refused.values()) == 18
    assert sorted(cell for cell, reason in refused.items() if "integrated clock gate" in reason) \
        == [PREFIX + name for name in ("dlclkp_1", "dlclkp_2", "dlclkp_4", "sdlclkp_1",
                                       "sdlclkp_2", "sdlclkp_4")]


def test_sequential_arcs_of_every_kit_flip_flop_and_latch(kit, models):
    checked, differences = 0, []
    for name, entry in models["cells"].items():
        if entry["state"] is None or entry["state"]["kind"] not in (FF, LATCH):
            continue
        graph = analyse(kit.cell(name), rails_of(name, entry["pg_pins"]))
        differences += compare_with_kit(sequential_arcs(recognise_cell(graph)), entry["timing"], name)
        checked += 1
    assert (checked, differences) == (63, [])


def test_clock_gate_refused_by_name(kit, models):
    name = PREFIX + "dlclkp_1"
    result = check_kit_cell(kit.cell(name), name, models["cells"][name])
    assert result.verdict == REFUSED and result.reason == (
        f"{name}: an integrated clock gate (clock_gating_integrated_cell \"latch_posedge\" in the "
        "kit's Liberty), which this release does not support; cell refused")
    # a statetable without the mark is refused as such
    unmarked = {**models["cells"][name], "clock_gating": None}
    result = check_kit_cell(kit.cell(name), name, unmarked)
    assert result.verdict == REFUSED and "modelled by a statetable" in result.reason


def test_kit_coverage_fails_on_a_planted_disagreement(kit, tmp_path):
    planted = scan_kit_models(CASES / "kit_function_planted.lib")
    report = tmp_path / "kit_function.md"
    problems = []
    assert run_kit_function(kit, planted, report, problems=problems) == 1
    assert problems == [PREFIX + "nand2_1 Y disagrees with the kit in 2 vectors"]
    text = report.read_text()
    assert f"| {PREFIX}nand2_1 | combinational | disagree |" in text
    assert f"| {PREFIX}dfxtp_1 | ff | agree |" in text
    assert f"| {PREFIX}inv_1 | combinational | agree |" in text


# THREE-STATE OUTPUTS

def test_three_state_against_the_kit(kit, models):
    name = PREFIX + "einvp_1"
    entry = models["cells"][name]
    assert entry["pins"]["Z"]["three_state"] == "(TE')"
    check = check_cell(kit.cell(name), {"Z": "(!A)"}, None, entry["pg_pins"], {"Z": "(!TE)"})
    assert check.agrees and check.kind == "three-state"
    # released on the wrong level of TE: every vector's Z disagrees
    wrong = check_cell(kit.cell(name), {"Z": "(!A)"}, None, entry["pg_pins"], {"Z": "(TE)"})
    hold = next(row for row in wrong.outputs if row.output == "Z three_state")
    assert not wrong.agrees and len(hold.mismatches) == 4
    # the driven value of the other sense
    wrong = check_cell(kit.cell(name), {"Z": "(A)"}, None, entry["pg_pins"], {"Z": "(!TE)"})
    driven = next(row for row in wrong.outputs if row.output == "Z")
    assert [vector for vector, _, _ in driven.mismatches] == [{"A": 0, "TE": 1}, {"A": 1, "TE": 1}]
    # no three_state in the kit for an output that floats
    bare = check_cell(kit.cell(name), {"Z": "(!A)"}, None, entry["pg_pins"])
    assert not bare.agrees and "output not strong 0 or 1" in bare.error


# CHARGE SHARING

def shared(graph, first: int, second: int) -> dict:
    """Write first onto s and m, close both, write second onto s alone, then join them."""
    vector = {"D": first, "W": 1, "EN": 1}
    state = graph.settle(vector)
    for pin, value in (("W", 0), ("EN", 0), ("D", second), ("W", 1), ("W", 0), ("EN", 1)):
        state = graph.change(state, vector, pin, value)
        vector[pin] = value
    return graph.levels(state)


@pytest.mark.parametrize("first, second", [(0, 1), (1, 0)])
def test_storage_node_wins_a_share_with_a_stack_node(first, second):
    netlist = read_netlist(CASES / "charge_share.sp")
    levels = shared(analyse(netlist.cell("share_small")), first, second)
    # s holds !second, m held !first before the share
    stored = Level.C1 if second == 0 else Level.C0
    assert (levels["s"], levels["m"]) == (stored, stored)
    levels = shared(analyse(netlist.cell("share_large")), first, second)
    assert (levels["s"], levels["m"], levels["Y"], levels["Z"]) == ("Z", "Z", "X", "X")
