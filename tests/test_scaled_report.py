"""The scaled report on a small build made for these tests, of two cells, one of which misses the unseen-point gate."""

import json
import os
import re
import shutil
import statistics
from pathlib import Path

import pytest

from ucal import config
from ucal.ageing import fit as fitting
from ucal.ageing.fit import Point
from ucal.ageing.run import digest
from ucal.ageing.scaled import Unseen
from ucal.ageing.stress import load
from ucal.char import run
from ucal.cli import main
from ucal.errors import UcalError
from ucal.report import scaled as scaled_report

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "scaled_report"
CSV = ROOT / "tests" / "fixtures" / "signoff" / "reference.tt.csv"
CELLS = ("INVx1_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R")
PNG = b"\x89PNG\r\n\x1a\n"


@pytest.fixture(scope="module")
def release():
    return config.load(CASES / "release.toml")


@pytest.fixture(scope="module")
def stress(release):
    return load(ROOT / "stress" / "eol.toml", lambda cell: run.kit_cell(release.kit, cell))


@pytest.fixture
def build(tmp_path):
    """The case build with signoff's reference file newer than the fresh per-cell files, of which only the times and
    hashes are read, as are the hashes of the ratio files and leakage ratio records. Each record is given the hashes of
    its fresh file, of the committed stress file, and of its ratio file and leakage ratio record."""
    build = tmp_path / "build"
    shutil.copytree(CASES / "build", build)
    for cell in CELLS:
        library = build / "lib" / "fresh" / f"{cell}.tt.lib"
        library.write_text(f"library (ucal_fresh_tt_{cell}) {{\n}}\n")
        os.utime(library, (1_000_000_000, 1_000_000_000))
        ratio, leakage = (build / "ratios" / f"{cell}.tt_eol.{ending}" for ending in ("ratio.lib", "leakage.json"))
        ratio.write_text(f"library (ucal_ratio_tt_eol_{cell}) {{\n}}\n")
        leakage.write_text("{}\n")
        edit(unseen(build, cell), lambda data: data.update(fresh_sha256=digest(library), stress_sha256=digest(ROOT / "stress" / "eol.toml"),
                                                           ratio_sha256=digest(ratio), leakage_sha256=digest(leakage)))
    reference = build / "signoff" / "fresh" / "models" / "reference.tt.csv"
    reference.parent.mkdir(parents=True)
    shutil.copy(CSV, reference)
    os.utime(reference, (1_100_000_000, 1_100_000_000))
    return build


def make_report(build, release, stress):
    return scaled_report.report(release, "tt", stress, build, build / "reports", "ucal report scaled tt")


def edit(path, change):
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))


def unseen(build, cell):
    return build / "ratios" / f"{cell}.tt_eol.unseen.json"


# worst point and gate

def point(error, aged=20.0, table="cell_rise"):
    return Point("A to Y", table, "grid", 10, 0.72, 9.0, aged, aged + error, aged + error)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_worst_point_is_picked_in_either_order(order):
    """1.9 ps against a 2 ps limit is worse than 3 ps against 5 ps."""
    points = [point(1.9), point(3.0, aged=100.0, table="cell_fall")]
    chosen = [points[index] for index in order]
    assert fitting.worst(chosen) is points[0]
    assert Unseen(Path("record.json"), CELLS[0], "tt_scaled_eol", "eol", [], [], chosen, {}, {}).worst is points[0]


@pytest.mark.parametrize("scaled, passed", [(105.0, True), (105.01, False)])
def test_a_point_just_past_its_limit_misses(build, scaled, passed):
    """The cell_fall point of INVx1 is aged 100 ps, so its limit is 5 ps."""
    path = unseen(build, CELLS[0])

    def change(data):
        data["points"][1].update(scaled_ps=scaled, library_ps=scaled, error_ps=round(scaled - 100.0, 4))
        data["passed"] = passed

    edit(path, change)
    fit = scaled_report.read_fit(path, CELLS[0], "tt", "eol")
    assert fit.passed is passed
    assert fit.worst.table == "cell_fall"
    if not passed:
        assert fit.worst.text() == "A to Y cell_fall at 160 ps, 11.52 fF (grid): scaled 105 ps, aged 100 ps, error 5.01 ps past the limit 5 ps"


@pytest.mark.parametrize("library, passed", [(168.0, True), (168.01, False)])
def test_a_midpoint_whose_table_lookup_misses_is_a_miss(build, release, stress, library, passed):
    """The fall_transition midpoint of INVx1 is aged 160 ps, so its limit is 8 ps. The fit is 2 ps off there, and the
    scaled table's lookup is moved to just within and just past the limit."""
    path = unseen(build, CELLS[0])

    def change(data):
        data["points"][2].update(library_ps=library, error_ps=round(library - 160.0, 4))
        data["passed"] = passed

    edit(path, change)
    text, misses = make_report(build, release, stress)
    row = f"| {CELLS[0]} | A to Y | fall_transition | midpoint | 240 | 69.12 | 160.0 | 158.0 | 168.0 | {'8.000' if passed else '8.010'} | 8.000 |"
    assert f"{row} {'yes' if passed else 'no'} |" in text
    scaled_misses = [line for line in misses if "scaled view" in line]
    if passed:
        assert [line.split(" is left out")[0] for line in scaled_misses] == [CELLS[1]]
    else:
        assert scaled_misses[0] == (f"{CELLS[0]} is left out of the scaled view (tt_scaled_eol): A to Y fall_transition at 240 ps, 69.12 fF "
                                    "(midpoint): scaled 158 ps, 168 ps from the table, aged 160 ps, error 8.01 ps past the limit 8 ps")


def test_a_record_whose_verdict_disagrees_with_its_points_fails(build):
    path = unseen(build, CELLS[1])
    edit(path, lambda data: data.update(passed=True))
    with pytest.raises(UcalError, match=re.escape(f"{path}: passed is true, and its points say false")):
        scaled_report.read_fit(path, CELLS[1], "tt", "eol")


# fresh view against the kit

def test_the_kit_error_median_of_the_slice_worked_out_by_hand(build):
    """cell_fall: INVx1 at +0.31%, +0.63% and +0.40%, and MAJIxp5 against negative kit delays at (-4.2859 + 7.86569) / 7.86569
    = +45.5% and (0.41862 + 3.47928) / 3.47928 = +112.0%, so the median is INVx1's 3 4 entry. cell_rise: INVx1 at -1.96%,
    -0.64% and -0.93%, so the median is its 5 6 entry."""
    errors = scaled_report.kit_errors(build / "signoff" / "fresh" / "models" / "reference.tt.csv", build / "lib" / "fresh", "tt")
    found = {each.kind: each for each in scaled_report.kit_figures(errors)}
    assert found["cell_fall"].entries == 5
    assert found["cell_fall"].median == pytest.approx(100 * (53.992 - 53.655) / 53.655)
    assert found["cell_fall"].largest.percent == pytest.approx(100 * (0.41862 + 3.47928) / 3.47928)
    assert found["cell_rise"].median == pytest.approx(100 * (241.47 - 243.749) / 243.749)
    hand = statistics.median([100 * (6.9083 / 6.80847 - 1), 100 * (82.224 / 80.3796 - 1), 100 * (324.3 / 316.945 - 1)])
    assert found["fall_transition"].median == pytest.approx(hand)
    assert found["fall_transition"].median_size == pytest.approx(hand)


def test_a_reference_older_than_a_fresh_library_fails(build, release, stress):
    os.utime(build / "lib" / "fresh" / f"{CELLS[1]}.tt.lib", (1_200_000_000, 1_200_000_000))
    with pytest.raises(UcalError, match=f"reference.tt.csv is older than {CELLS[1]}.tt.lib: run signoff again before the report"):
        make_report(build, release, stress)


def test_a_missing_reference_fails(build, release, stress):
    reference = build / "signoff" / "fresh" / "models" / "reference.tt.csv"
    reference.unlink()
    with pytest.raises(UcalError, match=re.escape(f"{reference}: No such file or directory (written by signoff run signoff/fresh.toml)")):
        make_report(build, release, stress)


@pytest.mark.parametrize("line, message", [
    ("INVx1_ASAP7_75t_R,A-Y,combinational,cell_rise,1 1,12.1", "line 16: 6 columns, not 7"),
    ("INVx1_ASAP7_75t_R,A-Y,combinational,cell_rise,1 1,12.1,ps", "line 16: kit_ps 'ps' is not a number"),
    ("INVx1_ASAP7_75t_R,A-Y,combinational,cell_rise,1 1,nan,12.0", "line 16: own_ps is nan"),
    ("INVx1_ASAP7_75t_R,A-Y,combinational,cell_rise,1 1,0.1,0", "line 16: the kit's value is 0 ps"),
    ("INVx1_ASAP7_75t_R,A-Y,combinational,rise_power,1 1,12.1,12.0", "line 16: table 'rise_power' is not one of"),
    ("", "line 16: 0 columns, not 7"),
])
def test_a_garbled_reference_line_fails(build, line, message):
    reference = build / "signoff" / "fresh" / "models" / "reference.tt.csv"
    reference.write_text(reference.read_text() + line + "\n")
    with pytest.raises(UcalError, match=re.escape(f"{reference} {message}")):
        scaled_report.kit_errors(reference, build / "lib" / "fresh", "tt")


@pytest.mark.parametrize("text, message", [
    ("cell,arc,timing_type,table,index,own_ps,kit_ps\n", ": no rows"),
    ("cell,arc,table,index,own_ps,kit_ps\n", " line 1: not the columns cell,arc,timing_type,table,index,own_ps,kit_ps"),
    ("", " line 1: not the columns"),
])
def test_a_reference_without_rows_or_columns_fails(build, text, message):
    reference = build / "signoff" / "fresh" / "models" / "reference.tt.csv"
    reference.write_text(text)
    with pytest.raises(UcalError, match=re.escape(f"{reference}{message}")):
        scaled_report.kit_errors(reference, build / "lib" / "fresh", "tt")


# whole report

def test_the_report_of_a_small_build(build, release, stress):
    text, misses = make_report(build, release, stress)
    assert "from the fit run of commit 4444444, with the fresh, aged and state views of commits 1111111, 2222222 and 3333333." in text
    assert "| cells in the scaled view | 1 of 2 |" in text
    assert "| worst unseen point, error over limit | 1.005, NAND2xp5_ASAP7_75t_R A to Y when B cell_fall at 320 ps, 0.72 fF |" in text
    assert "| training cost against the direct aged view | 72 of 189 ngspice runs (38.1%) |" in text
    assert "| INVx1_ASAP7_75t_R | A to Y | cell_fall | grid | 160 | 11.52 | 100.0 | 103.0 | 103.0 | 3.000 | 5.000 | yes |" in text
    assert "| NAND2xp5_ASAP7_75t_R | A to Y when B | cell_fall | grid | 320 | 0.72 | 40.00 | 42.01 | 42.01 | 2.010 | 2.000 | no |" in text
    assert "| cell_fall | 5 | +0.63% | 0.63% | +112.03% (0.4186 ps against -3.479 ps) | MAJIxp5_ASAP7_75t_SL B-Y@!C&A index 6 1 |" in text
    assert "| NAND2xp5_ASAP7_75t_R | fall | 1.5140 | 1.1490 | 112 | A to Y when B cell_rise at 320 ps, 0.36 fF | B to Y when A cell_rise at 5 ps, 46.08 fF |" in text
    assert "1 point was left out of the derates (1 in NAND2xp5_ASAP7_75t_R)" in text
    assert "| state | tt_state_eol | INVx1_ASAP7_75t_R | truth table: Y stands at 0.351 V for A |" in text
    assert f"| {build / 'reports' / 'unseen_error.tt_eol.png'} |" in text
    assert misses == [
        "INVx1_ASAP7_75t_R is left out of the state view (tt_state_eol): truth table: Y stands at 0.351 V for A; see build/run/state/INVx1_ASAP7_75t_R.truth.sp",
        "NAND2xp5_ASAP7_75t_R is left out of the scaled view (tt_scaled_eol): A to Y when B cell_fall at 320 ps, 0.72 fF (grid): "
        "scaled 42.01 ps, aged 40 ps, error 2.01 ps past the limit 2 ps",
    ]


def test_a_record_fitted_from_another_fresh_file_fails(build, release, stress):
    """A fresh view characterised again after the fit leaves its ratios stale, and the report must not show them."""
    library = build / "lib" / "fresh" / f"{CELLS[0]}.tt.lib"
    library.write_text(library.read_text() + "\n")
    os.utime(library, (1_000_000_000, 1_000_000_000))
    with pytest.raises(UcalError, match=f"{re.escape(str(library))}: not the fresh file that .* was fitted from"):
        make_report(build, release, stress)


def test_the_histograms_are_png_and_the_same_on_a_second_run(build, release, stress):
    make_report(build, release, stress)
    written = {name: (build / "reports" / name).read_bytes() for name in ("kit_error.tt.png", "unseen_error.tt_eol.png")}
    assert all(data.startswith(PNG) for data in written.values())
    make_report(build, release, stress)
    assert {name: (build / "reports" / name).read_bytes() for name in written} == written


@pytest.mark.parametrize("path, change, message", [
    ("ratios/INVx1_ASAP7_75t_R.tt_eol.unseen.json", lambda data: data.update(points=[]), ": no unseen points"),
    ("ratios/INVx1_ASAP7_75t_R.tt_eol.unseen.json", lambda data: data["points"][2].pop("aged_ps"), ": point 3 lacks or garbles aged_ps"),
    ("ratios/INVx1_ASAP7_75t_R.tt_eol.unseen.json", lambda data: data["gate"].update(share=0.1), ": a gate other than 5% or 2 ps"),
    ("ratios/INVx1_ASAP7_75t_R.tt_eol.unseen.json", lambda data: data["runs"].pop("truth"),
     ": runs must count training, leakage, truth, unseen, midpoint_aged, midpoint_fresh, direct, direct above zero"),
    ("ratios/INVx1_ASAP7_75t_R.tt_eol.unseen.json", lambda data: data.pop("stress_sha256"),
     ": needs stress_sha256, the SHA-256 of the stress file it was fitted under"),
    ("ratios/INVx1_ASAP7_75t_R.tt_eol.unseen.json", lambda data: data.update(stress="bol"), ": stress 'bol', not eol"),
    ("sdc/derate_tt_eol.json", lambda data: data.pop("classes"), ": no classes"),
    ("sdc/derate_tt_eol.json", lambda data: data["classes"].pop(3), ": no class of NAND2xp5_ASAP7_75t_R with its inputs falling"),
    ("sdc/derate_tt_eol.json", lambda data: data["classes"][0].pop("early"), ": class 1 (INVx1_ASAP7_75t_R rise): early is None, not a factor"),
    ("ratios/run.tt_eol.json", lambda data: data.pop("commit"), " has no commit"),
    ("ratios/run.tt_eol.json", lambda data: data["cells"].pop(), ": the last fit ran 1 cells and not NAND2xp5_ASAP7_75t_R"),
])
def test_a_garbled_input_fails(build, release, stress, path, change, message):
    edit(build / path, change)
    with pytest.raises(UcalError, match=re.escape(f"{build / path}{message}")):
        make_report(build, release, stress)


@pytest.mark.parametrize("path, message", [
    ("ratios/run.tt_eol.json", "No such file or directory (written by ucal fit)"),
    ("ratios/NAND2xp5_ASAP7_75t_R.tt_eol.unseen.json", "no unseen-point record (No such file or directory); run ucal fit first"),
    ("sdc/derate_tt_eol.json", "No such file or directory (written by ucal derate)"),
    ("lib/state/run.tt_eol.json", "No such file or directory (written by ucal char)"),
    ("lib/aged/misses.tt_eol.txt", "no file (No such file or directory), which ucal char writes"),
])
def test_a_missing_input_fails(build, release, stress, path, message):
    (build / path).unlink()
    with pytest.raises(UcalError, match=re.escape(f"{build / path}: {message}")):
        make_report(build, release, stress)


def test_a_record_that_is_not_json_fails(build, release, stress):
    path = unseen(build, CELLS[1])
    path.write_text(path.read_text()[:-3])
    with pytest.raises(UcalError, match=re.escape(f"{path}: not a JSON record (")):
        make_report(build, release, stress)


def test_a_record_of_a_cell_outside_the_fit_fails(build, release, stress):
    stale = unseen(build, "BUFx8_ASAP7_75t_SL")
    shutil.copy(unseen(build, CELLS[0]), stale)
    with pytest.raises(UcalError, match=re.escape(f"{stale}: a record of a cell outside the last fit")):
        make_report(build, release, stress)


@pytest.mark.parametrize("text, message", [
    ("", "INVx1_ASAP7_75t_R is not listed, and left out in run.tt_eol.json"),
    ("INVx1_ASAP7_75t_R: truth table\nNAND2xp5_ASAP7_75t_R: leakage\n", "NAND2xp5_ASAP7_75t_R is listed, and not left out in run.tt_eol.json"),
    ("INVx1_ASAP7_75t_R truth table\n", "line 1: not a cell and its reason"),
])
def test_a_misses_list_that_disagrees_with_its_run_record_fails(build, release, stress, text, message):
    path = build / "lib" / "state" / "misses.tt_eol.txt"
    path.write_text(text)
    with pytest.raises(UcalError, match=re.escape(f"{path}{':' * (not message.startswith('line'))} {message}")):
        make_report(build, release, stress)


# command

def arguments(build, *extra):
    return ["report", "scaled", "tt", "--stress", str(ROOT / "stress" / "eol.toml"), "--build", str(build),
            "--release", str(CASES / "release.toml"), *extra]


def test_the_command_writes_the_report_and_prints_the_misses(build, tmp_path, capsys):
    out = tmp_path / "scaled_tt.md"
    assert main(arguments(build, "-o", str(out), "--figures", str(tmp_path / "figures"))) == 0
    assert out.read_text().startswith("# Scaled view at tt under stress eol\n\nGenerated by `ucal report scaled tt --stress ")
    assert (tmp_path / "figures" / "kit_error.tt.png").read_bytes().startswith(PNG)
    printed = capsys.readouterr().out.splitlines()
    assert [line.split(" is left out")[0] for line in printed] == list(CELLS)


def test_the_command_fails_in_one_line(build, capsys):
    (build / "signoff" / "fresh" / "models" / "reference.tt.csv").unlink()
    assert main(arguments(build)) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and error.startswith("ucal: ") and "reference.tt.csv: No such file or directory" in error
    assert main(arguments(build)[:3] + arguments(build)[5:]) == 1
    assert capsys.readouterr().err == "ucal: ucal report scaled needs the stress file of its view (--stress)\n"


def test_another_view_draws_no_figures(capsys):
    assert main(["report", "fresh", "tt", "--figures", "build/reports"]) == 1
    assert capsys.readouterr().err == "ucal: ucal report fresh draws no figures (--figures)\n"
