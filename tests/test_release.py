import pytest

from egad.flow import Corner
from egad.timing.release import (ReleaseError, arc_errors, bin_labels, histogram, judge,
                                 read_reference)

TT = Corner("tt_025C_1v80", "tt", 1.8, 25.0)
SS = Corner("ss_n40C_1v28", "ss", 1.28, -40.0, held_back="kit median over the bound")
INPUTS = {"build/candidates/fresh/tt_025C_1v80/egad.lib": "aa",
          "build/candidates/fresh/ss_n40C_1v28/egad.lib": "bb"}


def reference_item(corner, median, bound=10.0):
    return {"name": f"{corner}/extracted", "status": "pass" if median <= bound else "fail",
            "text": f"{median:.4f} % (at most {bound:g}), the median of 2704 entries"}


def report(tt=4.4, ss=15.9):
    return {
        "inputs": dict(INPUTS),
        "figures": {"kit_median_error_tt_025C_1v80_extracted_pct": tt,
                    "kit_median_error_ss_n40C_1v28_extracted_pct": ss},
        "checks": {
            "reference": {"status": "fail" if max(tt, ss) > 10 else "pass",
                          "items": [reference_item("tt_025C_1v80", tt),
                                    reference_item("ss_n40C_1v28", ss)]},
            "arcs": {"status": "pass", "items": [
                {"name": "sky130_fd_sc_hd__a21oi_1/tt_025C_1v80/delay/A1-Y/rise", "status": "pass",
                 "table_ps": 30.0, "ngspice_ps": [30.0, 30.0]},
                {"name": "sky130_fd_sc_hd__a21oi_1/ss_n40C_1v28/delay/A1-Y/fall", "status": "pass",
                 "table_ps": 101.0, "ngspice_ps": [100.0, 100.5]},
                {"name": "sky130_fd_sc_hd__a21oi_1/ss_n40C_1v28/delay/A1-Y/fall/between",
                 "status": "pass", "table_ps": 49.0, "ngspice_ps": [50.0, 50.0]},
                {"name": "sky130_fd_sc_hd__a21oi_1/ss_n40C_1v28/slew/A1-Y/fall", "status": "pass",
                 "table_ps": 80.0, "ngspice_ps": [79.0, 81.0]}]},
        },
    }


# ACCEPTANCE OF THE CANDIDATES RUN

def test_held_back_miss_accepted():
    result = judge(report(), 1, [TT, SS], INPUTS)
    assert result.accepted, result.problems
    assert result.medians == {"tt_025C_1v80": 4.4, "ss_n40C_1v28": 15.9}


def test_held_back_median_either_side_of_bound():
    # just over: the corner stays held back; just under: it must come back
    assert judge(report(ss=10.01), 1, [TT, SS], INPUTS).accepted
    result = judge(report(ss=9.99), 0, [TT, SS], INPUTS)
    assert not result.accepted
    assert any("ss_n40C_1v28 now meets its bound" in p for p in result.problems)


def test_released_corner_median_either_side_of_bound():
    assert judge(report(tt=9.99), 1, [TT, SS], INPUTS).accepted
    result = judge(report(tt=10.01), 1, [TT, SS], INPUTS)
    assert not result.accepted
    assert any("reference:tt_025C_1v80/extracted" in p for p in result.problems)


def test_arcs_miss_on_held_back_corner_fails():
    data = report()
    data["checks"]["arcs"]["items"][1]["status"] = "fail"
    result = judge(data, 1, [TT, SS], INPUTS)
    assert any("arcs:sky130_fd_sc_hd__a21oi_1/ss_n40C_1v28/delay/A1-Y/fall" in p
               for p in result.problems)


@pytest.mark.parametrize("code", [2, -9, 3])
def test_other_exit_codes_fail(code):
    assert any(f"exited with {code}" in p for p in judge(report(), code, [TT, SS], INPUTS).problems)


def test_exit_code_must_fit_the_items():
    assert any("exited with 0 although" in p for p in judge(report(), 0, [TT, SS], INPUTS).problems)
    data = report(ss=15.9)
    data["checks"]["reference"]["items"][1]["status"] = "pass"
    problems = judge(data, 1, [TT, SS], INPUTS).problems
    assert any("exited with 1 and no item failed" in p for p in problems)


def test_missing_report_corner_or_check():
    assert "signoff wrote no readable report.json" in judge(None, 1, [TT, SS], INPUTS).problems
    data = report()
    del data["checks"]["reference"]["items"][1]
    assert any("0 items for ss_n40C_1v28" in p for p in judge(data, 0, [TT, SS], INPUTS).problems)
    data = report()
    del data["checks"]["arcs"]
    assert any("no items of check arcs" in p for p in judge(data, 1, [TT, SS], INPUTS).problems)


def test_stale_inputs_fail():
    data = report()
    data["inputs"]["build/candidates/fresh/ss_n40C_1v28/egad.lib"] = "cc"
    problems = judge(data, 1, [TT, SS], INPUTS).problems
    assert any("not made from the candidate build/candidates/fresh/ss_n40C_1v28" in p for p in problems)


def test_crashed_check_fails():
    data = report()
    data["checks"]["arcs"]["status"] = "fail"
    assert any("check arcs failed with no failing item" in p
               for p in judge(data, 1, [TT, SS], INPUTS).problems)
    data = report()
    data["checks"]["arcs"]["items"][3]["status"] = "error"
    assert any("has status 'error'" in p for p in judge(data, 1, [TT, SS], INPUTS).problems)


def aged_report():
    data = report()
    del data["checks"]["reference"]
    data["figures"] = {}
    return data


def test_aged_candidates():
    assert judge(aged_report(), 0, [TT, SS], INPUTS, checks=("arcs",)).accepted
    data = aged_report()
    data["checks"]["arcs"]["items"][1]["status"] = "fail"
    assert not judge(data, 1, [TT, SS], INPUTS, checks=("arcs",)).accepted
    data = aged_report()
    del data["checks"]["arcs"]["items"][0]
    problems = judge(data, 0, [TT, SS], INPUTS, checks=("arcs",)).problems
    assert problems == ["arcs check has no item at tt_025C_1v80"]


# FIGURES

def test_histogram_bins():
    # edges at -30 -20 -10 -5 0 5 10 20 30; an edge value falls in the bin above it
    errors = [-45.0, -30.0, -29.9, -5.0, -0.1, 0.0, 4.99, 5.0, 30.0, 99.0]
    assert histogram(errors) == [1, 2, 0, 0, 2, 2, 1, 0, 0, 2]
    assert len(bin_labels()) == 10 and bin_labels()[0] == "< -30"


def test_worst_arc_error_hand_figure():
    # 101 ps against 100 to 100.5 ps: 0.5 ps from the nearest run, 0.4975 %;
    # 49 ps against 50 ps between points: 1 ps, 2 %; 80 ps inside 79 to 81: 0
    worst = arc_errors(report(), "ss_n40C_1v28")
    assert worst[("delay", "on")][:2] == (pytest.approx(0.5 / 100.5 * 100), pytest.approx(0.5))
    assert worst[("delay", "between")][:2] == (pytest.approx(2.0), pytest.approx(1.0))
    assert worst[("slew", "on")][:2] == (0.0, 0.0)


def test_reference_table(tmp_path):
    path = tmp_path / "reference.csv"
    path.write_text("cell,arc,timing_type,table,index,own_ps,kit_ps\n"
                    "c,A-Y,combinational,cell_rise,0 0,90,100\n"
                    "c,A-Y,combinational,cell_fall,6 6,110,100\n")
    rows = read_reference(path)
    assert [round(r["error"], 6) for r in rows] == [-10.0, 10.0]
    assert (rows[1]["i"], rows[1]["j"]) == (6, 6)
    path.write_text(path.read_text().replace("110,100", "11o,100"))
    with pytest.raises(ReleaseError, match="reference.csv:3"):
        read_reference(path)
    path.write_text("cell,arc,table\n")
    with pytest.raises(ReleaseError, match="columns"):
        read_reference(path)
    with pytest.raises(ReleaseError, match="not found"):
        read_reference(tmp_path / "none.csv")


# CONFIGURATIONS OF A CELL LIST OF ONE'S OWN

def test_committed_list_uses_committed_configurations():
    from egad import flow
    from egad.timing import release

    chosen = release.configurations(flow.load_config(), flow.ROOT / "build")
    assert not chosen.generated
    assert chosen.candidates == "signoff/candidates.toml"
    assert chosen.out(flow.ROOT / "build", chosen.candidates) == (
        flow.ROOT / "build" / "signoff" / "candidates")


def test_generated_configuration_follows_the_list(tmp_path):
    import subprocess
    import tomllib

    from egad import flow
    from egad.ageing.mission import load_mission
    from egad.timing import release

    config = flow.load_config(flow.ROOT / "tests" / "cases" / "own" / "cells.toml")
    build = flow.ROOT / "build" / "own"
    chosen = release.configurations(config, build)
    assert chosen.generated and chosen.candidates_aged == "build/own/signoff/config/candidates_aged.toml"
    libs = {"tt_025C_1v80": build / "candidates" / "aged" / "tt_025C_1v80" / "egad.lib"}
    mission = load_mission(["tt_025C_1v80"], config.mission)
    text = release.generated_text(release.RELEASE_AGED, config, build, libs, mission)
    data = tomllib.loads(text)
    assert data["name"] == "user_egad_aged"
    assert chosen.out(build, chosen.release_aged) == build / "signoff" / "user_egad_aged"
    assert [corner["name"] for corner in data["corner"]] == ["tt_025C_1v80"]
    assert data["corner"][0]["lib"] == ["build/own/candidates/aged/tt_025C_1v80/egad.lib"]
    assert data["corner"][0]["unlike_kit"] == (
        "aged by NBTI, PBTI and HCI for the mission profile in tests/cases/own/mission.toml")
    assert data["library"]["cells"] == config.cells
    assert data["library"]["netlist"] == "build/own/aged/{corner}/{cell}.sp"
    assert "fault" not in data and "rebuilt" not in data
    path = tmp_path / "user.toml"
    path.write_text(text)
    check = subprocess.run(["signoff", "validate", str(path)], capture_output=True, text=True)
    assert check.returncode == 0, check.stdout + check.stderr


def test_release_hint_names_the_out_folders():
    # the commands as the README gives them for tests/cases/own in build/own
    from egad import flow
    from egad.timing import release

    config = flow.load_config(flow.ROOT / "tests" / "cases" / "own" / "cells.toml")
    build = flow.ROOT / "build" / "own"
    text = release.judge_hint(release.configurations(config, build), build)
    assert ("`signoff run build/own/signoff/config/egad.toml --out build/own/signoff/user_egad`"
            in text)
    assert ("`signoff run build/own/signoff/config/egad_aged.toml --out "
            "build/own/signoff/user_egad_aged`" in text)
    readme = (flow.ROOT / "README.md").read_text()
    for command in text.split("`")[1::2]:
        assert command in readme


def test_committed_aged_reasons_name_the_mechanisms():
    import tomllib

    from egad import flow
    from egad.ageing.mission import load_mission
    from egad.timing import release

    mission = load_mission([corner.name for corner in flow.load_config().corners])
    wanted = release.aged_reason(mission, "config/mission.toml")
    for name in ("candidates_aged", "egad_aged"):
        data = tomllib.loads((flow.ROOT / "signoff" / f"{name}.toml").read_text())
        assert [corner["unlike_kit"] for corner in data["corner"]] == [wanted] * 2
