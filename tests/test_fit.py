"""The ratio fit: training points, the fitted difference, ratio tables and the unseen-point gate."""

import json
from pathlib import Path

import numpy as np
import pytest

from ucal import cli
from ucal.ageing import fit as fitting
from ucal.ageing import run
from ucal.ageing.run import Plan, by_cell, fit_table, read_fresh
from ucal.errors import UcalError
from ucal.liberty.table import Table

CASES = Path(__file__).parent / "cases" / "ageing"
SLEWS = [5, 10, 20, 40, 80, 160, 320]
LOADS = [0.36 * 2**step for step in range(8)]


# training points

def test_the_release_grid_trains_4_of_7_slews_and_5_of_8_loads():
    assert fitting.trained(SLEWS) == [0, 2, 4, 6]
    assert fitting.trained(LOADS) == [0, 2, 4, 6, 7]
    assert len(fitting.unseen(SLEWS, LOADS)) == 36
    assert len(fitting.midpoints(SLEWS)) * len(fitting.midpoints(LOADS)) == 42


def test_training_follows_the_values_after_refinement():
    """A 240 ps slew added by refinement: the training points are recomputed by value, 320 ps stays trained."""
    refined = sorted(SLEWS + [240])
    assert [refined[at] for at in fitting.trained(refined)] == [5, 20, 80, 240, 320]
    shuffled = [320, 5, 80, 10, 160, 20, 40]
    assert sorted(shuffled[at] for at in fitting.trained(shuffled)) == [5, 20, 80, 320]


@pytest.mark.parametrize("slews, loads", [(SLEWS, LOADS), (sorted(SLEWS + [240]), LOADS), (SLEWS, LOADS + [LOADS[-1] * 2])])
def test_training_and_evaluation_points_are_disjoint_and_both_ends_are_trained(slews, loads):
    rows, columns = fitting.trained(slews), fitting.trained(loads)
    assert {0, len(slews) - 1} <= set(rows) and {0, len(loads) - 1} <= set(columns)
    training = {(slews[row], loads[column]) for row in rows for column in columns}
    grid = {(slews[row], loads[column]) for row, column in fitting.unseen(slews, loads)}
    middle = {(slew, load) for slew in fitting.midpoints(slews) for load in fitting.midpoints(loads)}
    assert not training & grid and not training & middle and not grid & middle
    assert len(training) + len(grid) == len(slews) * len(loads)


def test_an_axis_of_one_point_cannot_be_trained():
    with pytest.raises(UcalError, match="cannot be trained"):
        fitting.trained([5])


# the fitted difference

def corners_differ():
    """A 3 x 3 training grid whose four corners all differ, with unequal intervals."""
    return fitting.Fit.train([10, 20, 40], [1, 2, 4], [[1.0, 2.0, 7.0], [3.0, 5.0, 6.0], [4.0, 9.0, 13.0]])


def test_the_fit_is_exact_at_its_training_points():
    fit = corners_differ()
    assert fit.at(10, 1) == 1.0 and fit.at(40, 4) == 13.0 and fit.at(20, 2) == 5.0


def test_the_fit_off_the_grid_in_both_axes():
    # slew 15 is halfway from 10 to 20, load 1.5 halfway from 1 to 2: the mean of 1, 2, 3 and 5
    assert corners_differ().at(15, 1.5) == pytest.approx(2.75, abs=1e-12)
    # a quarter of the way in slew, three quarters in load: 0.75 * (0.25 * 1 + 0.75 * 2) + 0.25 * (0.25 * 3 + 0.75 * 5)
    assert corners_differ().at(12.5, 1.75) == pytest.approx(0.75 * 1.75 + 0.25 * 4.5, abs=1e-12)


def test_the_fit_in_the_last_interval_of_both_axes():
    # slew 30 is halfway from 20 to 40, load 3 halfway from 2 to 4: the mean of 5, 6, 9 and 13
    assert corners_differ().at(30, 3) == pytest.approx(8.25, abs=1e-12)
    # slew 35 (three quarters), load 2.5 (a quarter): 0.25 * (0.75 * 5 + 0.25 * 6) + 0.75 * (0.75 * 9 + 0.25 * 13)
    assert corners_differ().at(35, 2.5) == pytest.approx(0.25 * 5.25 + 0.75 * 10.0, abs=1e-12)


@pytest.mark.parametrize("slew, load", [(9.99, 2), (40.01, 2), (20, 0.99), (20, 4.01)])
def test_the_fit_never_extrapolates(slew, load):
    with pytest.raises(UcalError, match="trained from"):
        corners_differ().at(slew, load)


def test_the_ratio_is_fresh_plus_the_fitted_difference_over_fresh():
    fit = fitting.Fit.train([1, 3], [1, 3], [[-8.0, -4.0], [-2.0, 2.0]])
    fresh = Table([1, 2, 3], [1, 3], [[0.5, 10.0], [20.0, 30.0], [-4.0, 40.0]])
    ratios = fitting.ratios(fresh, fit, "case")
    # at 1, 1: (0.5 - 8) / 0.5; at 2, 3: (30 + (-4 + 2) / 2) / 30; at 3, 1: (-4 - 2) / -4
    assert ratios[0, 0] == pytest.approx(-15.0)
    assert ratios[1, 1] == pytest.approx(29.0 / 30.0)
    assert ratios[2, 0] == pytest.approx(1.5)


def test_a_fresh_entry_of_zero_has_no_ratio():
    fit = fitting.Fit.train([1, 3], [1, 3], [[1.0, 1.0], [1.0, 1.0]])
    with pytest.raises(UcalError, match="at 3 ps and 1 fF is zero"):
        fitting.ratios(Table([1, 3], [1, 3], [[1.0, 2.0], [0.0, 3.0]]), fit, "case")


# the gate

def point(aged, scaled, arc="A to Y"):
    return fitting.Point(arc, "cell_rise", "grid", 10, 1, aged, aged, scaled, scaled)


@pytest.mark.parametrize("aged, error, passed", [
    (100.0, 5.0, True), (100.0, 5.001, False),  # 5% above 40 ps
    (10.0, 2.0, True), (10.0, 2.001, False),  # 2 ps below 40 ps
    (40.0, 2.0, True), (40.0, 2.0005, False),  # where the two meet
    (-7.5, 2.0, True), (-7.5, 2.001, False),  # a negative delay takes the floor
])
def test_the_gate_is_5_percent_or_2_ps_whichever_is_larger(aged, error, passed):
    assert point(aged, aged + error).passed is passed
    assert point(aged, aged - error).passed is passed


def test_the_worst_point_is_picked_on_unequal_errors_in_both_orders():
    small, large = point(100.0, 101.0, "small"), point(10.0, 11.5, "large")  # 0.2 and 0.75 of their limits
    assert fitting.worst([small, large]).arc == "large"
    assert fitting.worst([large, small]).arc == "large"


def test_no_point_is_an_error():
    with pytest.raises(UcalError, match="no unseen point"):
        fitting.worst([])


@pytest.mark.parametrize("at", [0, 1])
def test_a_point_that_is_not_a_number_is_an_error_wherever_it_stands(at):
    found = [point(100.0, 101.0), point(100.0, 101.0)]
    found[at] = point(100.0, float("nan"))
    with pytest.raises(UcalError, match="not a number"):
        fitting.worst(found)


def test_a_midpoint_is_judged_on_the_table_lookup_too():
    """The fit is 1 ps off and the scaled table's lookup 2.5 ps off a 10 ps aged run: the lookup decides."""
    middle = fitting.Point("A to Y", "cell_rise", "midpoint", 15, 1.5, 8.0, 10.0, 11.0, 12.5)
    assert middle.error_ps == 2.5 and not middle.passed
    assert "12.5 ps from the table" in middle.text()


def test_the_runs_of_two_cells_with_the_same_arc_are_kept_apart():
    """INVx1 and BUFx8 both have the arc A to Y; a run of one must never stand for the other."""
    class Setup:
        def __init__(self, cell):
            self.cell = cell

    class Cell:
        def __init__(self, cell):
            self.setup = Setup(cell)

    key = ("Y", "A", ())
    points = [(Cell("INVx1_ASAP7_75t_R"), None, 20e-12, 1e-15), (Cell("BUFx8_ASAP7_75t_SL"), None, 20e-12, 1e-15)]
    values = by_cell(points, [("unseen", key)] * 2, [{"cell_rise": 1e-12}, {"cell_rise": 2e-12}])
    assert values["INVx1_ASAP7_75t_R"]["unseen", key, 20.0, 1.0] == {"cell_rise": 1e-12}
    assert values["BUFx8_ASAP7_75t_SL"]["unseen", key, 20.0, 1.0] == {"cell_rise": 2e-12}


# one table fitted from a case file, checked at one midpoint against a hand calculation

def test_one_midpoint_against_a_hand_calculation():
    """The case's cell_rise is 3 x 4 (slews 10, 20, 40 ps; loads 1, 2, 4, 8 fF). Training: slews 10 and 40, loads 1,
    4 and 8. Aged runs are made up as fresh plus 0.1 ps per ps of slew and 0.5 ps per fF at the training points, and
    the midpoint's own runs are 30 ps fresh and 36 ps aged."""
    fresh = read_fresh(CASES / "fresh_3x4.lib", "INVx1_ASAP7_75t_R")
    key = next(iter(fresh.arcs))
    _, table = fresh.table(key, "cell_rise")
    slews, loads = [10.0, 20.0, 40.0], [1.0, 2.0, 4.0, 8.0]
    assert list(table.index_1) == slews and list(table.index_2) == loads

    values = {}
    for row in (0, 2):
        for column in (0, 2, 3):
            slew, load = slews[row], loads[column]
            values["training", key, slew, load] = {"cell_rise": (table.values[row, column] + 0.1 * slew + 0.5 * load) * 1e-12}
    for row, column in fitting.unseen(slews, loads):
        values["unseen", key, slews[row], loads[column]] = {"cell_rise": 50e-12}
    for slew in fitting.midpoints(slews):
        for load in fitting.midpoints(loads):
            values["midpoint_fresh", key, slew, load] = {"cell_rise": 30e-12}
            values["midpoint_aged", key, slew, load] = {"cell_rise": 36e-12}
    ratios, points = fit_table(fresh, key, "cell_rise", table, Plan(key, None, [], [], []), values)

    # at 15 ps and 1.5 fF the trained difference is linear, so the fit gives 0.1 * 15 + 0.5 * 1.5 = 2.25 ps
    found = next(found for found in points if found.at == "midpoint" and (found.slew_ps, found.load_ff) == (15.0, 1.5))
    assert found.scaled_ps == pytest.approx(30 + 2.25)
    # the scaled table there is the mean of its four corners, fresh 15.1, 17.2, 18.3 and 20.5 plus the fit's 2.25 ps
    assert found.library_ps == pytest.approx((15.1 + 17.2 + 18.3 + 20.5) / 4 + 2.25)
    # the larger miss of the two, against the aged run's 36 ps, is the table's: 36 - 20.025
    assert found.error_ps == pytest.approx(15.975)
    assert not found.passed
    # at the trained 40 ps, 8 fF the ratio is (41.4 + 4 + 4) / 41.4
    assert ratios[2, 3] == pytest.approx(49.4 / 41.4)
    assert sum(found.at == "grid" for found in points) == 12 - 6
    assert sum(found.at == "midpoint" for found in points) == 2 * 3
    assert np.isfinite(ratios).all()


# the command's exit

ROOT = Path(__file__).resolve().parents[1]


def fit_command(tmp_path, *cells):
    return cli.main(["fit", "--stress", str(ROOT / "stress" / "eol.toml"), "--build", str(tmp_path / "build"), "--workers", "1", *cells])


def test_a_fit_that_fits_no_cell_fails(tmp_path, capsys):
    """Design review S9: the one cell has no fresh file, so no cell is fitted, and the fit fails after writing its records."""
    assert fit_command(tmp_path, "INVx1_ASAP7_75t_R") == 1
    misses = tmp_path / "build" / "ratios" / "misses.tt_eol.txt"
    assert capsys.readouterr().err.splitlines()[-1] == f"ucal: no cell was fitted under stress eol; the reasons are in {misses}"
    assert misses.read_text().startswith("INVx1_ASAP7_75t_R: ")
    assert json.loads((tmp_path / "build" / "ratios" / "run.tt_eol.json").read_text())["left_out"] == ["INVx1_ASAP7_75t_R"]


@pytest.mark.parametrize("fitted", [["INVx1_ASAP7_75t_R"], ["NAND2xp5_ASAP7_75t_R"], []])
def test_a_fit_fails_only_when_no_cell_is_fitted(tmp_path, capsys, monkeypatch, fitted):
    """A cell that missed the gate is fitted; one whose fit did not run is not, and it must stand on the list at ucal
    scaled. The runs are made up."""
    cells = ["INVx1_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R"]

    def made_up(release, corner, stress, build, workers=2, cells=None, progress=None):
        (Path(build) / "ratios").mkdir(parents=True)
        missed = point(10.0, 12.5)
        return {cell: run.Outcome(cell, False, missed) if cell in fitted else run.Outcome(cell, None, reasons=["ngspice stopped"])
                for cell in cells}

    monkeypatch.setattr(run, "fit", made_up)
    assert fit_command(tmp_path, *cells) == (0 if fitted else 1)
    assert ("ucal: no cell was fitted under stress eol" in capsys.readouterr().err) is not fitted


def test_a_fit_that_cannot_start_removes_nothing(tmp_path, capsys):
    """A missing model file stops the fit before the ratio files and records of the earlier fit are removed."""
    folder = tmp_path / "build" / "ratios"
    folder.mkdir(parents=True)
    earlier = [folder / name for name in ("INVx1_ASAP7_75t_R.tt_eol.ratio.lib", "INVx1_ASAP7_75t_R.tt_eol.unseen.json",
                                           "run.tt_eol.json", "misses.tt_eol.txt")]
    for path in earlier:
        path.write_text("an earlier fit\n")
    release = tmp_path / "release.toml"
    release.write_text((ROOT / "cells" / "release.toml").read_text().replace("7nm_TT.pm", "missing.pm"))
    assert fit_command(tmp_path, "--release", str(release), "INVx1_ASAP7_75t_R") == 1
    err = capsys.readouterr().err
    assert err.count("\n") == 1 and err.startswith("ucal: ") and "missing.pm" in err
    assert all(path.read_text() == "an earlier fit\n" for path in earlier)
