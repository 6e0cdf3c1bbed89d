import numpy as np
import pytest

from egad.timing.derate_table import (DerateError, delay_tables, derate_row, derate_rows,
                                      proof_holds, proof_point, qualifies, table_shift_ps)
from egad.timing.liberty import TABLES, CellModel, PinModel, TimingModel, write_library

from test_liberty import HEADER

SLEWS = [0.01, 0.05, 1.0]
LOADS = [0.001, 0.01]


def table(values):
    return (np.array(SLEWS), np.array(LOADS), np.array(values, dtype=float))


# POINTS THAT TAKE A RATIO

def test_floor_edges():
    # max(2 ps, 10 % of the slew): 2 ps at 0.01 ns, 5 ps at 0.05 ns
    assert qualifies(0.002, 0.01) and not qualifies(0.001999, 0.01)
    assert qualifies(0.005001, 0.05) and not qualifies(0.004999, 0.05)
    assert not qualifies(-0.010, 0.05)


def test_row_counts_ratios_and_signs():
    fresh = table([[0.030, 0.0019], [0.004, 0.060], [-0.020, 0.150]])
    aged = table([[0.033, 0.0021], [-0.001, 0.063], [-0.025, 0.140]])
    row = derate_row(("c", "A", "Y", "", "rise"), fresh, aged)
    assert row.shift_ps.round(6).tolist() == [[3.0, 0.2], [-5.0, 3.0], [-5.0, -10.0]]
    # left out: 1.9 ps, 4 ps under 5 ps at 0.05 ns, -20 ps, all under the floors
    assert row.left_out == 3
    assert sorted(row.ratios().round(6).tolist()) == [0.933333, 1.05, 1.1]
    assert row.sign_changes == 1
    assert row.centre == pytest.approx(1.05)  # middle entry (1, 1)


def test_row_refuses_other_grids():
    fresh = table([[1.0, 2.0], [3.0, 4.0], [5.0, 6.0]])
    aged = (np.array([0.01, 0.06, 1.0]), np.array(LOADS), fresh[2])
    with pytest.raises(DerateError, match="different grids"):
        derate_row(("c", "A", "Y", "", "rise"), fresh, aged)


# LIBRARIES READ BACK

def written(path, scale):
    timings = [TimingModel("A", "negative_unate", tables={
        name: (SLEWS, LOADS, [[scale * (0.02 + k * 0.01 + s + 5 * c) for c in LOADS] for s in SLEWS])
        for k, name in enumerate(TABLES)})]
    cell = CellModel("demo_inv_1", 1.0, pins=[PinModel("A", "input", capacitance=0.002),
                                               PinModel("Y", "output", function="!A",
                                                        timings=timings)])
    write_library(path, "egad_demo", HEADER, [cell])
    return path


def test_rows_from_written_libraries(tmp_path):
    fresh = delay_tables(written(tmp_path / "fresh.lib", 1.0))
    aged = delay_tables(written(tmp_path / "aged.lib", 1.1))
    assert sorted(fresh) == [("demo_inv_1", "A", "Y", "", "fall"), ("demo_inv_1", "A", "Y", "", "rise")]
    rows = derate_rows(fresh, aged)
    for row in rows:
        assert np.allclose(row.ratios(), 1.1)
        assert row.left_out == 0 and row.sign_changes == 0


def test_broken_libraries(tmp_path):
    with pytest.raises(DerateError, match="not found"):
        delay_tables(tmp_path / "none.lib")
    path = written(tmp_path / "cut.lib", 1.0)
    path.write_text(path.read_text()[:-200])
    with pytest.raises(DerateError, match="does not parse"):
        delay_tables(path)
    fresh = delay_tables(written(tmp_path / "fresh.lib", 1.0))
    with pytest.raises(DerateError, match="differ in timing groups"):
        derate_rows(fresh, {})


# DERATE PROOF

def test_proof_bound_edges():
    assert proof_holds(11.99, 10.0) and proof_holds(8.01, 10.0)
    assert not proof_holds(12.01, 10.0) and not proof_holds(7.99, 10.0)
    assert proof_holds(-11.99, -10.0) and not proof_holds(-12.01, -10.0)
    assert not proof_holds(10.0, -10.0) and not proof_holds(-10.0, 10.0)
    assert not proof_holds(0.0, 0.0)


def test_table_shift_off_grid():
    # every corner differs; at slew 0.525 ns (halfway 0.05 to 1.0, the last interval) and
    # load 0.0055 pF (halfway): fresh 0.25 * (10 + 20 + 30 + 45) ps = 26.25 ps,
    # aged 0.25 * (11 + 22 + 33 + 50) ps = 29 ps, so the shift is 2.75 ps
    fresh = table([[0.001, 0.002], [0.010, 0.020], [0.030, 0.045]])
    aged = table([[0.001, 0.002], [0.011, 0.022], [0.033, 0.050]])
    assert table_shift_ps(fresh, aged, 0.525, 0.0055) == pytest.approx(2.75)


def test_proof_point_choice():
    fresh = table([[0.010, 0.020], [0.010, 0.020], [0.010, 0.020]])
    aged = table([[0.012, 0.022], [0.010, 0.020], [0.006, 0.020]])
    # rise starts at the fastest slew and largest load: (0.03, 0.0055) shifts by 1 ps
    assert proof_point(fresh, aged, "rise") == (pytest.approx(0.03), pytest.approx(0.0055))
    # fall starts at the slowest slew: (0.525, 0.0055) shifts by -1 ps
    assert proof_point(fresh, aged, "fall") == (pytest.approx(0.525), pytest.approx(0.0055))
    with pytest.raises(DerateError, match="no point off the grid"):
        proof_point(fresh, fresh, "rise")


# PER-MECHANISM STUDY

def study(nbti, pbti, both):
    from egad.timing.derate_stage import StudyResult

    return StudyResult("tt", "fall", 0.1, 0.001, 50.0, {"nbti": nbti, "pbti": pbti, "all": both})


def test_study_bound_edges():
    from egad.timing.derate_stage import STUDY_FLOOR_PS, STUDY_SHARE

    assert (STUDY_SHARE, STUDY_FLOOR_PS) == (0.20, 0.5)
    # 20 % of |10| + |5| = 3 ps, either side of the sum of 15 ps
    assert study(10.0, 5.0, 17.99).holds and study(10.0, 5.0, 12.01).holds
    assert not study(10.0, 5.0, 18.01).holds and not study(10.0, 5.0, 11.99).holds
    # a sum through zero: NBTI speeds the fall arc, PBTI slows it; the bound is of magnitudes
    assert study(-4.0, 4.0, 1.59).holds and not study(-4.0, 4.0, 1.61).holds
    # small shifts take the floor
    assert study(0.5, 0.5, 1.49).holds and not study(0.5, 0.5, 1.51).holds
    assert study(5.0, 10.0, 15.0).summed_ps == 15.0 and study(-4.0, 4.0, 0.0).bound_ps == 1.6


# REPORT

def test_report_names_the_build_it_read(tmp_path):
    # an own list in a build folder of its own: the report names that folder's files
    from egad import flow
    from egad.timing.derate_stage import DerateRun, derate_report

    build = flow.ROOT / "build" / "heldout"
    text = derate_report(DerateRun(), [], {}, build)
    assert "`build/heldout/manifest.json`" in text and "`build/heldout/derates/CORNER.csv`" in text
    assert "`build/derates" not in text


def test_each_corner_names_its_own_file(tmp_path):
    # two corners with tables of their own; each line names its corner's file and row count
    from egad import flow
    from egad.timing.derate_stage import DerateRun, write_tables

    corners = [flow.Corner("tt_025C_1v80", "tt", 1.8, 25.0),
               flow.Corner("ss_n40C_1v28", "ss", 1.28, -40.0)]
    manifest = {"written": []}
    for corner, scale in zip(corners, (1.0, 3.0)):
        for variant, aged in (("fresh", 1.0), ("aged", 1.1)):
            path = written(tmp_path / f"{variant}_{corner.name}.lib", scale * aged)
            manifest["written"].append({"corner": corner.name, "variant": variant,
                                        "library": str(path)})
    result = DerateRun()
    tables, labels = write_tables(manifest, corners, tmp_path / "build", result)
    assert result.lines == [f"{corner.name} (released): 2 rows in "
                            f"{tmp_path / 'build' / 'derates' / corner.name}.csv"
                            for corner in corners]
    assert labels == {corner.name: "released" for corner in corners}
    fresh_tt, fresh_ss = tables["tt_025C_1v80"][0], tables["ss_n40C_1v28"][0]
    key = ("demo_inv_1", "A", "Y", "", "rise")
    assert np.allclose(fresh_ss[key][2], 3.0 * fresh_tt[key][2])
    for corner in corners:
        assert (tmp_path / "build" / "derates" / f"{corner.name}.csv").is_file()
