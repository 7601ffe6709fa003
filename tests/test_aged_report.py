"""The aged report's figures on a hand-made build, and the hand-written deck against the product's delay deck."""

import dataclasses
import json
import os
import re
import shutil
from pathlib import Path

import pytest

from ucal import config
from ucal.ageing.stress import load
from ucal.char import decks, logic, run
from ucal.char.views import View
from ucal.cli import main
from ucal.errors import UcalError
from ucal.report import aged as aged_report
from ucal.report.aged import SECOND, Ratios, ratios
from ucal.report.numbers import figure
from ucal.spice.pool import Job, Pool, Result

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "aged_report"
DECK = ROOT / "ucal" / "decks" / "aoi22_aged_a1.sp"
CELL = "AOI22xp5_ASAP7_75t_R"
PS = 1e-12


# ratio picker

@pytest.mark.parametrize("pairs", [[(10, 12), (10, 8), (10, 11)], [(10, 11), (10, 8), (10, 12)]])
def test_the_ratios_are_picked_in_either_order(pairs):
    found = ratios([(fresh * PS, aged * PS) for fresh, aged in pairs], "class")
    assert (found.median, found.largest, found.smallest) == pytest.approx((1.1, 1.2, 0.8))
    assert (found.counted, found.left_out) == (3, 0)


def test_a_point_at_or_under_two_picoseconds_is_left_out():
    pairs = [(1.999 * PS, 10 * PS), (10 * PS, 1.999 * PS), (2 * PS, 10 * PS), (2.001 * PS, 4.002 * PS), (10 * PS, 15 * PS)]
    found = ratios(pairs, "class")
    assert (found.counted, found.left_out) == (2, 3)
    assert (found.smallest, found.largest) == pytest.approx((1.5, 2.0))


@pytest.mark.parametrize("pairs", [[], [(1 * PS, 1 * PS), (1.5 * PS, 3 * PS)]])
def test_an_empty_class_is_an_error(pairs):
    with pytest.raises(UcalError, match="AOI22 rising, delay: none of"):
        ratios(pairs, "AOI22 rising, delay")


@pytest.mark.parametrize("value, padded, text", [(32290.4, "32290", "32290"), (64.994, "64.99", "64.99"), (19, "19.00", "19"),
                                                 (0.0123456, "0.01235", "0.01235"), (-3.14159, "-3.142", "-3.142"),
                                                 (1234567, "1235000", "1235000"), (12.5, "12.50", "12.5"), (-0.0, "0", "0")])
def test_figures_keep_four_digits_without_an_exponent(value, padded, text):
    assert figure(value, keep_zeros=True) == padded
    assert figure(value) == text


# hand-made build

@pytest.fixture
def small_build(tmp_path):
    build = tmp_path / "build"
    shutil.copytree(CASES / "build", build)
    for view in ("aged", "state"):
        shutil.copy(build / "lib" / view / f"{CELL}.tt_eol.lib", build / "lib" / f"ucal_{view}_tt_eol.lib")
    signed = build / "signoff" / "aged" / "report.json"
    os.utime(signed, (2_000_000_000, 2_000_000_000))
    return build


def libraries(build, view="aged"):
    return (aged_report.read_library(build / "lib" / "fresh" / f"{CELL}.tt.lib", CELL),
            aged_report.read_library(build / "lib" / view / f"{CELL}.tt_eol.lib", CELL))


def test_the_ratios_of_a_small_library_worked_out_by_hand(small_build):
    """A1 rising gives cell_fall on the negative-unate arc: 30, 40, 20, 50, 60 ps fresh against 27, 38, 19, 45, 66 ps aged,
    with 1.9 ps fresh left out, are ratios 0.9, 0.95, 0.95, 0.9 and 1.1."""
    found = aged_report.compare(*libraries(small_build))
    assert found["rise"][0] == Ratios(pytest.approx(0.95), pytest.approx(1.1), pytest.approx(0.9), 5, 1)
    assert found["rise"][1] == Ratios(pytest.approx(1.05), pytest.approx(1.1), pytest.approx(1.0), 6, 0)
    assert found["fall"][0] == Ratios(pytest.approx(1.35), pytest.approx(1.5), pytest.approx(1.2), 6, 0)
    assert found["fall"][1] == Ratios(pytest.approx(1.5), pytest.approx(1.5), pytest.approx(1.5), 6, 0)


def test_the_leakage_of_a_small_library_worked_out_by_hand(small_build):
    """50 pW fresh and 40 pW aged; the states are 42 and 58 pW fresh, 32 and 59 pW aged, each on its own chosen ground."""
    fresh, aged = libraries(small_build)
    found = aged_report.leakage(fresh, aged, small_build / "lib" / "fresh" / f"{CELL}.tt.leakage.json",
                                small_build / "lib" / "aged" / f"{CELL}.tt_eol.leakage.json")
    assert (found.fresh_w, found.aged_w, found.ratio) == pytest.approx((50e-12, 40e-12, 0.8))
    assert found.state_ratio == pytest.approx(59 / 58)
    assert found.state == "!A1 & !A2 & !B2 & !B1"


def test_a_missing_arc_fails(small_build):
    path = small_build / "lib" / "aged" / f"{CELL}.tt_eol.lib"
    path.write_text(path.read_text().replace('related_pin : "A1"', 'related_pin : "A2"'))
    with pytest.raises(UcalError, match=f"{path}: no arc A1 to Y when A2 & !B2 & !B1"):
        aged_report.compare(*libraries(small_build))


def test_an_arc_only_the_aged_library_has_fails(small_build):
    path = small_build / "lib" / "aged" / f"{CELL}.tt_eol.lib"
    text = path.read_text()
    start, end = text.index("      timing () {"), text.index("    }\n  }\n}")
    path.write_text(text[:end] + text[start:end].replace('when : "A2 & !B2 & !B1"', 'when : "A2 & !B2 & B1"') + text[end:])
    with pytest.raises(UcalError, match=f"{path}: A1 to Y when A2 & !B2 & B1 is not in "):
        aged_report.compare(*libraries(small_build))


def test_a_table_on_another_grid_fails(small_build):
    path = small_build / "lib" / "aged" / f"{CELL}.tt_eol.lib"
    path.write_text(path.read_text().replace('index_2 ("0.36, 0.72, 1.44")', 'index_2 ("0.36, 0.72, 1.4")'))
    with pytest.raises(UcalError, match="the grid of A1 to Y when A2 & !B2 & !B1 cell_rise is not that of"):
        aged_report.compare(*libraries(small_build))


def test_a_state_missing_from_a_record_fails(small_build):
    record = small_build / "lib" / "aged" / f"{CELL}.tt_eol.leakage.json"
    record.write_text(record.read_text().replace("!A2 & !A1 & !B1 & !B2", "A2 & !A1 & !B1 & !B2"))
    with pytest.raises(UcalError, match=f"{record}: no state !A1 & !A2 & !B2 & !B1"):
        aged_report.leakage(*libraries(small_build), small_build / "lib" / "fresh" / f"{CELL}.tt.leakage.json", record)


def test_the_ageing_misses_are_counted_by_cell_and_corner():
    found = aged_report.ageing_misses(CASES / "pending", ["tt_aged_eol", "tt_state_eol"])
    assert found == {"tt_aged_eol": {CELL: 2}, "tt_state_eol": {CELL: 1, "INVx1_ASAP7_75t_R": 1}}


def test_an_unreadable_pending_list_fails(tmp_path):
    with pytest.raises(UcalError, match=f"{tmp_path / 'pending'}"):
        aged_report.ageing_misses(tmp_path / "pending", ["tt_aged_eol"])


# hand-written deck against the product

@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    """A1 of AOI22xp5 at 320 ps and 0.36 fF, fresh and aged, from the product's delay deck and from the hand-written
    deck on the same netlists, which run.prepare writes as ucal char does."""
    folder = tmp_path_factory.mktemp("second")
    release = config.load(ROOT / "cells" / "release.toml")
    stress = load(ROOT / "stress" / "eol.toml", lambda cell: run.kit_cell(release.kit, cell))
    corner = release.corners["tt"]
    models = release.kit.path(corner.models)
    arc = logic.Arc("A1", "Y", (("A2", 1), ("B2", 0), ("B1", 0)), "negative_unate")
    setups = {name: run.prepare(release, release.cell(CELL), corner, View(name, "tt", stress if name == "aged" else None), folder / "build").setup
              for name in ("fresh", "aged")}
    jobs = [decks.delay_job(setup, arc, SECOND.slew, SECOND.load) for setup in setups.values()]
    jobs += [aged_report.second_job(DECK, models, setup.netlist, f"hand.{name}") for name, setup in setups.items()]
    results = Pool(folder / "run", folder / "cache", osdi=release.kit.osdi_files()).run(jobs)
    assert not [result.error for result in results if result.error]
    product = {name: decks.delay_values(setup, arc, result.values) for (name, setup), result in zip(setups.items(), results)}
    hand = {name: aged_report.second_values(job, result, setup.vdd)
            for (name, setup), job, result in zip(setups.items(), jobs[2:], results[2:])}
    return {"folder": folder, "release": release, "stress": stress, "product": product, "hand": hand}


@pytest.mark.parametrize("view", ["fresh", "aged"])
def test_the_hand_written_deck_agrees_with_the_product(simulated, view):
    """Within 1% on each edge; the two edges differ by a factor near 2 aged, so a swapped edge fails."""
    for measure, kind, edges in SECOND.delays:
        hand, product = simulated["hand"][view][measure], simulated["product"][view][kind]
        assert abs(hand / product - 1) < 0.01, f"{view} {edges}: the hand-written deck gives {hand / PS:.3f} ps, the product {product / PS:.3f} ps"


def test_a_deck_without_its_placeholder_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(DECK.read_text().replace("@NETLIST@", "cell.sp"))
    with pytest.raises(UcalError, match=f"{deck} has no @NETLIST@"):
        aged_report.hand_deck(deck, "models.pm", "cell.sp")
    with pytest.raises(UcalError, match=f"{tmp_path / 'none.sp'}"):
        aged_report.hand_deck(tmp_path / "none.sp", "models.pm", "cell.sp")


@pytest.mark.parametrize("y_high, y_low, error", [(0.6861, 0.0139, None), (0.6859, 0.0, "not at the 0.7 V rail"), (0.7, 0.0141, "not at the 0 V rail")])
def test_a_deck_whose_output_misses_a_rail_fails(y_high, y_low, error):
    job = Job("hand", "* title\n.end\n", ["delay_y_fall"])
    values = {"delay_y_fall": 34e-12, "delay_y_rise": 64e-12, "y_high": y_high, "y_low": y_low}
    if error is None:
        assert aged_report.second_values(job, Result(job, values, None, False, None, None), 0.7)["delay_y_rise"] == 64e-12
        return
    with pytest.raises(UcalError, match=error):
        aged_report.second_values(job, Result(job, values, None, False, None, None), 0.7)


def test_a_failed_run_of_the_deck_fails():
    job = Job("hand", "* title\n.end\n", ["delay_y_fall"])
    with pytest.raises(UcalError, match="measure delay_y_fall failed"):
        aged_report.second_values(job, Result(job, None, "hand failed: measure delay_y_fall failed", False, None, None), 0.7)


def test_a_point_off_the_grid_fails(small_build, monkeypatch):
    _, aged = libraries(small_build)
    [arc] = aged.arcs.values()
    assert aged_report.grid_value(aged, arc, "cell_rise") == pytest.approx(30 * PS)
    monkeypatch.setattr(aged_report, "SECOND", dataclasses.replace(SECOND, load=0.5e-15))
    with pytest.raises(UcalError, match="320 by 0.5 is not a point of the grid"):
        aged_report.grid_value(aged, arc, "cell_rise")


# whole report

@pytest.fixture
def report_build(small_build, simulated):
    folder = small_build / "netlists" / "tt_aged_eol"
    folder.mkdir(parents=True)
    shutil.copy(simulated["folder"] / "build" / "netlists" / "tt_aged_eol" / f"{CELL}.sp", folder)
    return small_build


def make_report(build, simulated):
    return aged_report.report(config.load(CASES / "release.toml"), "tt", simulated["stress"], build, CASES / "pending", DECK, "ucal report aged tt")


def test_the_report_of_a_small_build(report_build, simulated):
    text = make_report(report_build, simulated)
    assert "commits fresh 1111111, aged 2222222, state 3333333, after `signoff run signoff/aged.toml` (signoff 1.6c, verdict PASS)" in text
    assert f"| {CELL} | rising | 0.950 | 1.100 | 0.900 | 5 (1) | 1.050 | 1.100 | 1.000 | 6 (0) |" in text
    assert f"| {CELL} | falling | 1.350 | 1.500 | 1.200 | 6 (0) | 1.500 | 1.500 | 1.500 | 6 (0) |" in text
    assert f"| state | {CELL} | 50.00 | 40.00 | 0.8000 | 1.0172 | !A1 & !A2 & !B2 & !B1 |" in text
    assert "| aged | 2222222 | 58 s | 672 | 12 | 2 | none |" in text
    assert f"| {CELL} | 2 | 1 |\n| INVx1_ASAP7_75t_R | 0 | 1 |\n| all | 2 | 2 |" in text
    hand = simulated["hand"]["aged"]
    for edges, measure, table in (("A1 rising, Y falling", "delay_y_fall", 19), ("A1 falling, Y rising", "delay_y_rise", 30)):
        simulated = hand[measure] / PS
        assert f"| {edges} | {table}.00 | {figure(simulated, keep_zeros=True)} | {100 * (table / simulated - 1):+.2f}% |" in text


def test_the_report_command_writes_its_file(report_build, tmp_path, capsys):
    out = tmp_path / "aged_tt.md"
    arguments = ["report", "aged", "tt", "--stress", str(ROOT / "stress" / "eol.toml"), "--build", str(report_build), "--release", str(CASES / "release.toml"),
                 "--pending", str(CASES / "pending"), "--deck", str(DECK), "-o", str(out)]
    assert main(arguments) == 0
    assert out.read_text().startswith("# Aged and state characterisation at tt under stress eol\n\nGenerated by `ucal report aged tt --stress ")
    assert main(arguments[:3] + arguments[5:]) == 1
    assert capsys.readouterr().err == "ucal: ucal report aged needs the stress file of its views (--stress)\n"


def test_the_fresh_report_takes_no_stress_file(capsys):
    assert main(["report", "fresh", "tt", "--stress", "stress/eol.toml"]) == 1
    assert capsys.readouterr().err == "ucal: ucal report fresh takes no stress file\n"


@pytest.mark.parametrize("missing, message", [
    ("lib/state/run.tt_eol.json", "run.tt_eol.json: No such file or directory (written by ucal char)"),
    ("lib/aged/AOI22xp5_ASAP7_75t_R.tt_eol.lib", "AOI22xp5_ASAP7_75t_R.tt_eol.lib: no such Liberty file, so AOI22xp5_ASAP7_75t_R cannot be compared"),
    ("lib/fresh/AOI22xp5_ASAP7_75t_R.tt.leakage.json", "AOI22xp5_ASAP7_75t_R.tt.leakage.json: No such file or directory"),
    ("lib/ucal_state_tt_eol.lib", "ucal_state_tt_eol.lib: no such Liberty file, which signoff/aged.toml judges"),
    ("signoff/aged/report.json", "report.json: No such file or directory (written by signoff run signoff/aged.toml)"),
    ("netlists/tt_aged_eol/AOI22xp5_ASAP7_75t_R.sp", "AOI22xp5_ASAP7_75t_R.sp: no such netlist, which the second simulation runs"),
])
def test_a_missing_file_fails(report_build, simulated, missing, message):
    (report_build / missing).unlink()
    with pytest.raises(UcalError, match=re.escape(message)):
        make_report(report_build, simulated)


def test_a_signoff_report_older_than_a_library_fails(report_build, simulated):
    os.utime(report_build / "signoff" / "aged" / "report.json", (1_000_000, 1_000_000))
    with pytest.raises(UcalError, match="report.json is older than ucal_aged_tt_eol.lib, ucal_state_tt_eol.lib, AOI22xp5_ASAP7_75t_R.tt_eol.lib and 1 more: run signoff again"):
        make_report(report_build, simulated)


def test_a_record_of_part_of_the_release_fails(report_build, simulated):
    record = report_build / "lib" / "aged" / "run.tt_eol.json"
    record.write_text(record.read_text().replace(f'"{CELL}"', '"INVx1_ASAP7_75t_R"'))
    with pytest.raises(UcalError, match=f"the last characterisation ran 1 cells and not {CELL}: run the whole view"):
        make_report(report_build, simulated)


@pytest.mark.parametrize("field, value", [("cells", 5), ("seconds", "soon"), ("left_out", [1]), ("commit", ""), ("runs", -1)])
def test_a_record_with_a_field_of_another_kind_fails(report_build, simulated, field, value):
    record = report_build / "lib" / "aged" / "run.tt_eol.json"
    data = json.loads(record.read_text())
    data[field] = value
    record.write_text(json.dumps(data))
    with pytest.raises(UcalError, match=re.escape(f"{record} has no {field}, or one of another kind")):
        make_report(report_build, simulated)
