import errno
import json
import math
import os
from pathlib import Path

import pytest

from conftest import one_line
from ucal import cli, config, files
from ucal.char import run
from ucal.errors import UcalError
from ucal.spice.pool import Pool

ROOT = Path(__file__).resolve().parents[1]
INVERTER = "INVx1_ASAP7_75t_R"
FULL = os.strerror(errno.ENOSPC)


@pytest.fixture(autouse=True)
def quiet(monkeypatch):
    # no progress lines, so that standard error holds the error alone
    monkeypatch.setattr(run.Progress, "interval_s", math.inf)


def release_file(tmp_path, old=None, new=None):
    """The release on a small grid with the inverter alone, with one text replaced."""
    text = (ROOT / "cells" / "release.toml").read_text()
    text = text[:text.index("[[cell]]")] + f'[[cell]]\nname = "{INVERTER}"\nfirst_load_ff = 0.72\n'
    text = text.replace("slews_ps = [5, 10, 20, 40, 80, 160, 320]", "slews_ps = [5, 40]")
    text = text.replace("loads = 8", "loads = 3").replace("max_capacitance_step = 7", "max_capacitance_step = 2")
    if old is not None:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "release.toml"
    path.write_text(text)
    return path


def char(tmp_path, release=None):
    return cli.main(["char", "--release", str(release or release_file(tmp_path)), "--build", str(tmp_path / "build"),
                     "--pending", str(ROOT / "signoff" / "pending")])


# Ctrl-C

def test_ctrl_c_ends_in_one_line_and_exit_130(tmp_path, capsys, monkeypatch):
    def interrupted(self, jobs, progress=None):
        raise KeyboardInterrupt

    monkeypatch.setattr(Pool, "run", interrupted)
    code = char(tmp_path)
    assert code == 130
    assert "interrupted" in one_line(capsys, code, tmp_path / "build" / "cache", status=130)


# a build folder we may not write

@pytest.mark.parametrize("made", [True, False])
def test_a_read_only_build_folder_ends_in_one_line(tmp_path, capsys, monkeypatch, made):
    build = tmp_path / "build"
    if made:
        build.mkdir()
    real_open, real_mkdir = os.open, os.mkdir

    def read_only(path, *args, **kwargs):
        if Path(path).is_relative_to(tmp_path):
            raise OSError(errno.EROFS, os.strerror(errno.EROFS), str(path))

    monkeypatch.setattr(os, "open", lambda path, *args, **kwargs: read_only(path) or real_open(path, *args, **kwargs))
    monkeypatch.setattr(os, "mkdir", lambda path, *args, **kwargs: read_only(path) or real_mkdir(path, *args, **kwargs))
    err = one_line(capsys, char(tmp_path, ROOT / "cells" / "release.toml"), build)
    assert "Read-only file system" in err


# a full build folder

@pytest.mark.parametrize("part, name", [(".truth.sp.", f"{INVERTER}.fresh.truth.sp"), (".json.", ".json"), (".tt.lib.", f"{INVERTER}.tt.lib")])
def test_a_full_build_folder_ends_in_one_line(tmp_path, capsys, break_writes, part, name):
    break_writes(OSError(errno.ENOSPC, FULL), part)
    err = one_line(capsys, char(tmp_path), tmp_path / "build", f"{name}: cannot write ({FULL})")
    written = [path for path in (tmp_path / "build").rglob("*") if path.is_file() and part in path.name]
    assert written == [], err
    assert not (tmp_path / "build" / "lib" / "fresh" / f"{INVERTER}.tt.lib").exists()


def test_a_full_build_folder_at_the_netlist_ends_in_one_line(tmp_path, capsys, break_writes):
    break_writes(OSError(errno.ENOSPC, FULL), f"{INVERTER}.sp")
    one_line(capsys, char(tmp_path), INVERTER, tmp_path / "build" / "netlists", FULL)


# what stands in place of a file

def test_a_folder_in_place_of_a_cache_entry_is_named_and_kept(tmp_path, capsys):
    assert char(tmp_path) == 0
    entries = [path for path in (tmp_path / "build" / "cache").rglob("*.json") if json.loads(path.read_text())["job"].endswith(".truth")]
    assert len(entries) == 1
    entries[0].unlink()
    entries[0].mkdir()
    (entries[0] / "kept").write_text("not ours\n")
    capsys.readouterr()

    one_line(capsys, char(tmp_path), entries[0], "cache entry")
    assert (entries[0] / "kept").read_text() == "not ours\n"


def test_a_folder_in_place_of_a_written_file_is_named_and_kept(tmp_path, capsys):
    target = tmp_path / "build" / "lib" / "fresh" / f"{INVERTER}.tt.lib"
    (target / "inside").mkdir(parents=True)
    one_line(capsys, char(tmp_path), target)
    assert (target / "inside").is_dir()


# the release file

@pytest.mark.parametrize("old, new, shown", [
    ("asap7sc7p5t_28_{flavour}.sp", "asap7sc7p5t_28_{flavor}.sp", "{flavor} is not one of {kit}, {flavour}, {vt}"),
    ("models/osdi/bsimcmg.osdi", "models/{vt}/bsimcmg.osdi", "{vt} is not one of {kit}"),
    ("7nm_TT.pm", "7nm_{}.pm", "Replacement index 0"),
    ("_{vt}_TT_nldm", "_{vt_TT_nldm", "expected '}'"),
])
def test_a_bad_name_in_a_path_pattern_ends_in_one_line(tmp_path, capsys, old, new, shown):
    release = release_file(tmp_path, old, new)
    pattern = next(line for line in release.read_text().splitlines() if new in line).split('"')[1]
    one_line(capsys, char(tmp_path, release), release, pattern, shown)
    assert not (tmp_path / "build").exists()


@pytest.mark.parametrize("value", ["nan", "inf", "-inf", "0", "0.0", "-0.72"])
def test_a_first_load_that_is_not_a_finite_positive_number_ends_in_one_line(tmp_path, capsys, value):
    """Issue 6, case 9."""
    release = release_file(tmp_path, "first_load_ff = 0.72", f"first_load_ff = {value}")
    one_line(capsys, char(tmp_path, release), release, INVERTER, "first_load_ff")
    check = cli.main(["check", "--release", str(release), str(ROOT / "reports" / "samples" / f"{INVERTER}.tt.lib")])
    one_line(capsys, check, release, INVERTER, "first_load_ff")


@pytest.mark.parametrize("value", ["5e-324", "1e300"])
def test_a_first_load_just_inside_the_limits_is_taken(tmp_path, value):
    release = config.load(release_file(tmp_path, "first_load_ff = 0.72", f"first_load_ff = {value}"))
    assert release.cell(INVERTER).first_load_ff == float(value)


@pytest.mark.parametrize("key, value", [("slews_ps", "[5, nan]"), ("slews_ps", "[5, inf]")])
def test_a_slew_that_is_not_finite_fails(tmp_path, key, value):
    with pytest.raises(UcalError, match="slews_ps must rise strictly and be positive"):
        config.load(release_file(tmp_path, "slews_ps = [5, 40]", f"{key} = {value}"))


@pytest.mark.parametrize("value", ["[nan]", "[inf]"])
def test_an_extra_load_that_is_not_finite_fails(tmp_path, value):
    with pytest.raises(UcalError, match="extra_loads_ff is a list of positive numbers"):
        config.load(release_file(tmp_path, "first_load_ff = 0.72", f"first_load_ff = 0.72\nextra_loads_ff = {value}"))


# keys and kinds of the release file

@pytest.mark.parametrize("old, new, names", [
    ("first_load_ff = 0.72", "first_load_ff = 0.72\nextra_slew_ps = [20]",
     [f"[[cell]] 1 ({INVERTER}): unknown key extra_slew_ps", "the keys are name, first_load_ff, support, extra_slews_ps, extra_loads_ff"]),
    ('name = "asap7"', 'name = "asap7"\nnetlists = "x"', ["[kit]: unknown key netlists", "the keys are name, netlist, osdi, lef, flavours"]),
    ("loads = 3", "loads = 3\nload = 4", ["[grid]: unknown key load", "the keys are slews_ps, loads, max_capacitance_step"]),
    ('7nm_TT.pm"', '7nm_TT.pm"\nmodel = "x"', ["[corner.tt]: unknown key model", "the keys are models, header"]),
    ("[kit]", "cells = []\n[kit]", [".toml: unknown key cells", "the keys are kit, corner, grid, cell"]),
])
def test_an_unknown_key_names_its_table_and_the_known_keys(tmp_path, capsys, old, new, names):
    """A misspelt key dropped the point it gave."""
    release = release_file(tmp_path, old, new)
    one_line(capsys, char(tmp_path, release), release, *names)


@pytest.mark.parametrize("old, new, key", [
    ("first_load_ff = 0.72", 'first_load_ff = 0.72\nsupport = "no"', "support"),
    ("first_load_ff = 0.72", "first_load_ff = 0.72\nsupport = 0", "support"),
    ('R = "RVT"', "R = 7", "R"),
    ("first_load_ff = 0.72", 'first_load_ff = 0.72\nextra_loads_ff = "5"', "extra_loads_ff"),
])
def test_a_value_of_the_wrong_kind_ends_in_one_line(tmp_path, capsys, old, new, key):
    """Support = "no" read as true."""
    release = release_file(tmp_path, old, new)
    one_line(capsys, char(tmp_path, release), release, f"{key} = ", "is not a")


@pytest.mark.parametrize("old, new, key", [
    ("first_load_ff = 0.72", "first_load_ff = true", "first_load_ff"),
    ("loads = 3", "loads = true", "loads"),
    ('name = "asap7"', "name = true", "name"),
])
def test_a_boolean_where_a_number_or_a_string_is_wanted_is_refused(tmp_path, old, new, key):
    release = release_file(tmp_path, old, new)
    with pytest.raises(UcalError, match=f"{key} = True is not a"):
        config.load(release)


def test_a_corner_or_a_cell_that_is_not_a_table_ends_in_one_line(tmp_path, capsys):
    release = release_file(tmp_path, "[corner.tt]", "[corner]\nff = 3\n[corner.tt]")
    one_line(capsys, char(tmp_path, release), release, "[corner]: ff = 3 is not a table")
    text = release_file(tmp_path).read_text()
    release.write_text("cell = [3]\n" + text[:text.index("[[cell]]")])
    one_line(capsys, char(tmp_path, release), release, "[[cell]] 1: 3 is not a table")


# size of the grid

def test_an_empty_slew_axis_ends_in_one_line_and_keeps_the_last_record(tmp_path, capsys):
    """Slews_ps = [] ended in an IndexError and removed run.tt.json."""
    record = tmp_path / "build" / "lib" / "fresh" / "run.tt.json"
    record.parent.mkdir(parents=True)
    record.write_text("{}\n")
    release = release_file(tmp_path, "slews_ps = [5, 40]", "slews_ps = []")
    one_line(capsys, char(tmp_path, release), release, "[grid]", "slews_ps", "0 points")
    assert record.read_text() == "{}\n"


def test_two_thousand_loads_end_in_one_line(tmp_path, capsys):
    """Loads = 2000 ended in an OverflowError."""
    release = release_file(tmp_path, "loads = 3", "loads = 2000")
    one_line(capsys, char(tmp_path, release), release, "[grid]", "loads", "2000 points")


DOUBLING = [5 * 2**step for step in range(10)]


def sized(tmp_path, slews, loads, extra_slews=(), extra_loads=()):
    """The release file on the given axes, with max_capacitance at the first load."""
    path = release_file(tmp_path, "slews_ps = [5, 40]\nloads = 3\nmax_capacitance_step = 2",
                        f"slews_ps = {slews}\nloads = {loads}\nmax_capacitance_step = 1")
    path.write_text(path.read_text() + f"extra_slews_ps = {list(extra_slews)}\nextra_loads_ff = {list(extra_loads)}\n")
    return path


@pytest.mark.parametrize("axes, slews, loads", [
    ((DOUBLING[:2], 3), 2, 3),
    ((DOUBLING[:9], 3), 9, 3),
    ((DOUBLING[:3], 2), 3, 2),
    ((DOUBLING[:3], 9), 3, 9),
    ((DOUBLING[:2], 3, DOUBLING[2:9]), 9, 3),
    ((DOUBLING[:2], 3, [], [0.1, 0.2, 0.3, 0.4, 0.5, 0.6]), 2, 9),
])
def test_an_axis_of_two_or_nine_points_is_taken(tmp_path, axes, slews, loads):
    release = config.load(sized(tmp_path, *axes))
    assert (len(release.slews_of(release.cells[0])), len(release.loads_ff(release.cells[0]))) == (slews, loads)


@pytest.mark.parametrize("axes, shown", [
    ((DOUBLING[:1], 3), "[grid]: slews_ps makes an axis of 1 point;"),
    ((DOUBLING[:10], 3), "[grid]: slews_ps makes an axis of 10 points;"),
    ((DOUBLING[:3], 1), "[grid]: loads makes an axis of 1 point;"),
    ((DOUBLING[:3], 10), "[grid]: loads makes an axis of 10 points;"),
    ((DOUBLING[:2], 3, DOUBLING[2:10]), f"({INVERTER}): extra_slews_ps makes an axis of 10 points;"),
    ((DOUBLING[:2], 3, [], [0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7]), f"({INVERTER}): extra_loads_ff makes an axis of 10 points;"),
])
def test_an_axis_of_one_or_ten_points_is_refused(tmp_path, axes, shown):
    path = sized(tmp_path, *axes)
    with pytest.raises(UcalError) as error:
        config.load(path)
    assert str(error.value).startswith(str(path)) and str(error.value).endswith(f"{shown} an axis takes 2 to 9")


# records that the reports read

RECORD = {"commit": "abc", "workers": 2, "seconds": 1.5, "runs": 1, "cached": 0, "cells": [INVERTER], "left_out": []}
SIGNED = {"verdict": "PASS", "figures": {"kit_median_error_tt_plain_pct": 2.5},
          "checks": {"arcs": {"status": "pass", "items": [{"name": "a", "table_ps": 10.0, "ngspice_ps": [10.1, 10.2]}]},
                     "reference": {"status": "pass", "items": [{"name": "tt/plain", "text": "2.5 % (at most 25), the median of 9 entries"}]}}}


def report_fresh(tmp_path, record=RECORD, signed=SIGNED):
    """ucal report fresh tt on a build of one Liberty file, its record and a newer signoff report."""
    folder, signoff = tmp_path / "lib" / "fresh", tmp_path / "signoff" / "fresh"
    folder.mkdir(parents=True, exist_ok=True)
    signoff.mkdir(parents=True, exist_ok=True)
    (folder / f"{INVERTER}.tt.lib").write_text("library (x) {\n}\n")
    os.utime(folder / f"{INVERTER}.tt.lib", (1_000_000, 1_000_000))
    (folder / "run.tt.json").write_text(json.dumps(record))
    (signoff / "report.json").write_text(json.dumps(signed))
    return cli.main(["report", "fresh", "tt", "--build", str(tmp_path), "-o", str(tmp_path / "fresh_tt.md")])


def test_the_records_of_a_fresh_report_are_taken(tmp_path):
    assert report_fresh(tmp_path) == 0
    text = (tmp_path / "fresh_tt.md").read_text()
    assert "| kit_median_error_tt_plain_pct (signoff check reference, gate 25%) | 2.50% |" in text
    assert "| worst delay or slew against signoff's ngspice (signoff check arcs, pass) | -1.96% (10 ps against 10.2 ps), a |" in text


def test_the_gate_of_the_kit_median_is_read_from_signoff_report(tmp_path):
    reference = {"status": "pass", "items": [{"name": "tt/plain", "text": "2.5 % (at most 10), the median of 9 entries"}]}
    assert report_fresh(tmp_path, signed=SIGNED | {"checks": SIGNED["checks"] | {"reference": reference}}) == 0
    assert "(signoff check reference, gate 10%) | 2.50% |" in (tmp_path / "fresh_tt.md").read_text()


@pytest.mark.parametrize("record, shown", [
    ([], "not a record of ucal char"),
    (3, "not a record of ucal char"),
    ("abc", "not a record of ucal char"),
    (RECORD | {"seconds": "1.5"}, "seconds is missing or garbled"),
    (RECORD | {"cells": 1}, "cells is missing or garbled"),
    (RECORD | {"left_out": 1}, "left_out is missing or garbled"),
    (RECORD | {"cached": "0"}, "cached is missing or garbled"),
    (RECORD | {"workers": True}, "workers is missing or garbled"),
])
def test_a_run_record_of_the_wrong_kind_ends_in_one_line(tmp_path, capsys, record, shown):
    """A record that was valid JSON of the wrong type ended in an AttributeError."""
    one_line(capsys, report_fresh(tmp_path, record=record), tmp_path / "lib" / "fresh" / "run.tt.json", shown)


ARC = SIGNED["checks"]["arcs"]["items"][0]


@pytest.mark.parametrize("signed, shown", [
    ([], "not a report of signoff run"),
    (SIGNED | {"figures": []}, "figures are not an object"),
    (SIGNED | {"figures": {"kit_median_error_tt_plain_pct": "2.5"}}, "kit_median_error_tt_plain_pct is not a number"),
    (SIGNED | {"figures": {"kit_median_error_tt_plain_pct": {"recorded": True}}}, "kit_median_error_tt_plain_pct is not a number"),
    (SIGNED | {"checks": {"arcs": {"items": 3}}}, "not a list of named items"),
    (SIGNED | {"checks": {"arcs": {"items": [3]}}}, "not a list of named items"),
    (SIGNED | {"checks": {"arcs": {"items": [ARC | {"name": None}]}}}, "not a list of named items"),
    (SIGNED | {"checks": {"arcs": {"items": [ARC | {"table_ps": "10"}]}}}, "no table value for a"),
    (SIGNED | {"checks": {"arcs": {"items": [ARC | {"table_ps": math.inf}]}}}, "no table value for a"),
    (SIGNED | {"checks": {"arcs": {"items": [ARC | {"ngspice_ps": 10.1}]}}}, "no ngspice value for a"),
    (SIGNED | {"checks": {"arcs": SIGNED["checks"]["arcs"]}}, "reference check has no item tt/plain"),
    (SIGNED | {"checks": SIGNED["checks"] | {"reference": {"items": [{"name": "tt/plain", "text": "2.5 %"}]}}}, "item tt/plain states no bound"),
    (SIGNED | {"checks": SIGNED["checks"] | {"arcs": {"items": [ARC]}}}, "no status of its arcs check"),
])
def test_a_signoff_report_of_the_wrong_kind_ends_in_one_line(tmp_path, capsys, signed, shown):
    one_line(capsys, report_fresh(tmp_path, signed=signed), tmp_path / "signoff" / "fresh" / "report.json", shown)


def test_an_unknown_view_is_named_with_the_known_ones(tmp_path, capsys):
    """Ucal report nosuch tt named a missing run.tt.json."""
    err = one_line(capsys, cli.main(["report", "nosuch", "tt", "--build", str(tmp_path)]), "no view nosuch", "fresh, aged, state, scaled, sweep or downstream")
    assert "run.tt.json" not in err


@pytest.mark.parametrize("change, shown", [
    (lambda record: record.update(seconds="17"), "seconds is garbled"),
    (lambda record: record.update(cached="0"), "cached is garbled"),
    (lambda record: record.update(corner=["tt"]), "corner is garbled"),
    (lambda record: record.update(commit=395769), "commit is garbled"),
    (lambda record: record["cells"][1].update(reason=1), "cell 2 has a garbled reason"),
    (lambda record: record["cells"][1].update(flavour=["R"]), "cell 2 has a garbled flavour"),
    (lambda record: record["cells"][1].update(pending="no"), "cell 2 has a garbled pending"),
])
def test_a_sweep_record_of_the_wrong_kind_ends_in_one_line(tmp_path, capsys, change, shown):
    record = json.loads((ROOT / "tests" / "cases" / "sweep" / "record.json").read_text())
    change(record)
    (tmp_path / "sweep").mkdir()
    (tmp_path / "sweep" / "record.json").write_text(json.dumps(record))
    one_line(capsys, cli.main(["report", "sweep", "--build", str(tmp_path)]), tmp_path / "sweep" / "record.json", shown)
