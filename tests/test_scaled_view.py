"""The scaled view: unseen-point records, the gate on written files, and the rows of cells left out."""

import json
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from conftest import one_line
from ucal import cli
from ucal.ageing import fit as fitting
from ucal.ageing.run import digest, record_text
from ucal.ageing.scaled import Written, judged, read_unseen, rows
from ucal.char.views import View
from ucal.checks.pending import Row
from ucal.checks.unseen import check_unseen
from ucal.errors import UcalError
from ucal.liberty.parser import parse_file
from ucal.liberty.scale import mark_ratios
from ucal.liberty.table import Table, templates
from ucal.liberty.writer import write

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "ageing"
CELL = "INVx1_ASAP7_75t_R"
FRESH = Path("lib") / "fresh" / f"{CELL}.tt.lib"
SCALED = Path("lib") / "scaled" / f"{CELL}.tt_eol.lib"
RATIO = Path("ratios") / f"{CELL}.tt_eol.ratio.lib"
LEAKAGE = Path("ratios") / f"{CELL}.tt_eol.leakage.json"
VIEW = View("scaled", "tt", SimpleNamespace(name="eol"))
SLEWS, LOADS = [10.0, 20.0, 40.0], [1.0, 2.0, 4.0, 8.0]
KINDS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def file_values():
    """{kind: Table} of the case file, which stands in for a scaled file."""
    library = parse_file(CASES / "fresh_3x4.lib")
    timing = library.groups("cell")[0].find("pin", "Y").groups("timing")[0]
    return {kind: Table.from_group(timing.groups(kind)[0], templates(library)) for kind in KINDS}


def points(error=0.5):
    """Every unseen point of the case's one arc. At a grid point the scaled value is the file's entry and the aged
    value lies error ps below it; at a midpoint both come from the table lookup."""
    found = []
    grid = [(SLEWS[row], LOADS[column]) for row, column in fitting.unseen(SLEWS, LOADS)]
    middle = [(slew, load) for slew in fitting.midpoints(SLEWS) for load in fitting.midpoints(LOADS)]
    for kind, table in file_values().items():
        for at, places in (("grid", grid), ("midpoint", middle)):
            for slew, load in places:
                scaled = table.at(slew, load)
                found.append({"arc": "A to Y", "pin": "Y", "related_pin": "A", "when": "", "table": kind, "at": at, "slew_ps": slew,
                              "load_ff": load, "fresh_ps": 20.0, "aged_ps": scaled - error, "scaled_ps": scaled, "library_ps": scaled,
                              "error_ps": error, "limit_ps": 2.0})
    return found


def record(found=None, **changes):
    fields = {"cell": CELL, "corner": "tt_scaled_eol", "stress": "eol", "unit": "ps", "fresh_sha256": "0" * 64, "stress_sha256": "1" * 64,
              "ratio_sha256": "2" * 64, "leakage_sha256": "3" * 64,
              "gate": {"share": 0.05, "floor_ps": 2.0}, "slews_ps": SLEWS, "loads_ff": LOADS,
              "trained": {"slews_ps": [10.0, 40.0], "loads_ff": [1.0, 4.0, 8.0]},
              "points": points() if found is None else found, "passed": True,
              "runs": {"training": 6, "leakage": 1, "truth": 2, "unseen": 6, "midpoint_aged": 6, "midpoint_fresh": 6, "direct": 16}}
    return fields | changes


def leakage(corner):
    """A leakage record of the case cell, the same in every view."""
    figures = {"pins": 0.0, "low": 0.0, "spread": 1e-16, "pins_spread": 0.0, "low_spread": 0.0}
    states = [{"when": when, "ground": "vss", "grounds": {"vss": figures | {"supply": supply}}} for when, supply in (("!A", 3.5e-11), ("A", 3.9e-11))]
    return json.dumps({"cell": CELL, "view": "scaled", "corner": corner, "unit": "W", "states": states}) + "\n"


@pytest.fixture
def scaled(tmp_path):
    """A fitted build of the case cell: the case file as its fresh file, as its ratio file (marked as one) and as the scaled file that
    ucal scaled would write, a leakage record beside each, no misses of the fit, and a copy of the committed stress
    file beside the build. write_record ties a record to these files as they are."""
    build = tmp_path / "build"
    for path, corner in ((FRESH, "tt"), (SCALED, "tt_scaled_eol"), (RATIO, "tt_scaled_eol")):
        (build / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / "fresh_3x4.lib", build / path)
        (build / path).with_name(path.name.replace(".ratio.lib", ".lib").replace(".lib", ".leakage.json")).write_text(leakage(corner))
    (build / RATIO).write_text(write(mark_ratios(parse_file(CASES / "fresh_3x4.lib"))))
    (build / "ratios" / "misses.tt_eol.txt").write_text("")
    shutil.copy(ROOT / "stress" / "eol.toml", tmp_path / "eol.toml")
    (tmp_path / "pending").write_text("# no rows\n")
    return build


def write_record(build, fields):
    path = build / "ratios" / f"{CELL}.tt_eol.unseen.json"
    if isinstance(fields, dict) and "points" in fields:
        files = {"fresh": build / FRESH, "stress": build.parent / "eol.toml", "ratio": build / RATIO, "leakage": build / LEAKAGE}
        path.write_text(record_text(fields | {f"{tie}_sha256": digest(file) for tie, file in files.items()}))
    else:
        path.write_text(json.dumps(fields))
    return path


def check(build):
    return check_unseen(build / SCALED, build / "ratios", build / "lib" / "fresh", "tt", build.parent / "eol.toml")


# records

def test_a_record_reads_back(scaled):
    unseen = read_unseen(write_record(scaled, record()), CELL)
    assert unseen.corner == "tt_scaled_eol" and len(unseen.points) == 4 * (6 + 6)


@pytest.mark.parametrize("fields, message", [
    ({"cell": "NAND2xp5_ASAP7_75t_R"}, "not the unseen-point record of"),
    ({"points": []}, "no unseen points"),
    ({"unit": "ns"}, "needs a corner and unit ps"),
    ({"slews_ps": "10, 20"}, "lists of numbers"),
    ({"runs": {"training": -1}}, "runs must count training"),
    ({"runs": record()["runs"] | {"direct": 0}}, "direct above zero"),
    ({"gate": {"share": 0.1, "floor_ps": 2.0}}, "a gate other than 5% or 2 ps"),
    ({"fresh_sha256": "abc"}, "SHA-256 of the fresh file"),
])
def test_a_garbled_record_fails(scaled, fields, message):
    path = scaled / "ratios" / "record.json"
    path.write_text(json.dumps(record() | fields))
    with pytest.raises(UcalError, match=message):
        read_unseen(path, CELL)


@pytest.mark.parametrize("field, value", [("aged_ps", None), ("aged_ps", "24"), ("at", "corner"), ("table", "rise_power"), ("scaled_ps", float("nan"))])
def test_a_garbled_point_fails(scaled, field, value):
    found = points()
    found[3][field] = value
    path = scaled / "ratios" / "record.json"
    path.write_text(json.dumps(record(found)))
    with pytest.raises(UcalError, match="point 4 lacks or garbles"):
        read_unseen(path, CELL)


def test_a_missing_or_unreadable_record_fails(scaled):
    with pytest.raises(UcalError, match="no unseen-point record"):
        read_unseen(scaled / "ratios" / "none.json", CELL)
    (scaled / "ratios" / "bad.json").write_text("{")
    with pytest.raises(UcalError, match="not a JSON record"):
        read_unseen(scaled / "ratios" / "bad.json", CELL)


def test_the_verdict_is_recomputed_from_the_points(scaled):
    """A record that says it passed, with one point 2.001 ps off against a 2 ps limit, misses."""
    found = points()
    found[5] |= {"aged_ps": found[5]["scaled_ps"] - 2.001}
    passed, worst = judged(read_unseen(write_record(scaled, record(found, passed=False)), CELL))
    assert not passed and worst.error_ps == pytest.approx(2.001)
    with pytest.raises(UcalError, match="passed is true, and its points say false"):
        read_unseen(write_record(scaled, record(found, passed=True)), CELL)


# the gate on a written file

def test_a_file_whose_every_unseen_point_passes(scaled):
    write_record(scaled, record(points(error=2.0)))
    assert check(scaled) == []


def test_a_point_just_past_the_gate_fails_the_file(scaled):
    found = points()
    found[-1] |= {"library_ps": found[-1]["aged_ps"] + 2.001}  # a midpoint, off by its table lookup alone
    write_record(scaled, record(found, passed=False))
    misses = check(scaled)
    assert len(misses) == 1 and "fall_transition" in str(misses[0]) and "past the limit 2 ps" in str(misses[0])


def test_a_record_whose_scaled_values_are_not_the_files_fails_it(scaled):
    """A scaled file written by other ratios than the record judged, such as an inverted one, is not the one judged."""
    found = points()
    found[0] |= {"scaled_ps": found[0]["scaled_ps"] * 1.001, "aged_ps": found[0]["scaled_ps"] * 1.001}
    write_record(scaled, record(found))
    misses = check(scaled)
    assert len(misses) == 1 and "the file's own value there" in str(misses[0])


def test_a_record_with_a_point_moved_off_the_grid_fails_the_file(scaled):
    found = points()
    found[0] |= {"load_ff": found[0]["load_ff"] * 1.01}
    write_record(scaled, record(found))
    misses = check(scaled)
    assert len(misses) == 1 and "the 12 unseen points of its grid" in str(misses[0])


def test_a_record_that_lacks_points_fails_the_file(scaled):
    write_record(scaled, record([point for point in points() if not (point["table"] == "cell_fall" and point["at"] == "midpoint")]))
    misses = check(scaled)
    assert [miss.table for miss in misses] == ["cell_fall"] and "6 points in" in str(misses[0])


def test_a_file_without_its_record_fails(scaled):
    misses = check(scaled)
    assert len(misses) == 1 and "no unseen-point record" in str(misses[0])


def checked(build, *options):
    return cli.main(["check", "--corner", "tt", "--unseen", str(build / "ratios"), "--fresh", str(build / "lib" / "fresh"),
                     "--pending", str(build.parent / "pending"), *options, str(build / SCALED)])


def test_ucal_check_fails_on_a_scaled_file_that_misses_the_gate(scaled, capsys):
    found = points()
    found[0] |= {"aged_ps": found[0]["scaled_ps"] - 3.0}
    write_record(scaled, record(found, passed=False))
    code = checked(scaled, "--stress", str(scaled.parent / "eol.toml"))
    assert code == 1 and "unseen" in capsys.readouterr().out


def test_ucal_check_unseen_needs_the_stress_file(scaled, capsys):
    write_record(scaled, record())
    assert checked(scaled) == 1
    assert capsys.readouterr().err == "ucal: --unseen needs --fresh and --stress, because each record is tied to the fresh file and stress file it was fitted from\n"


# files changed after the fit

# Design review S3: a ratio at a training point raised, the fresh file rewritten, the PMOS shift moved from 0.05 to 0.06 V
EDITS = {
    "ratio": (RATIO, '"15.1, 17.2, 21.4, 29.8"', '"2.5, 17.2, 21.4, 29.8"'),
    "fresh": (FRESH, '"15.1, 17.2, 21.4, 29.8"', '"15.2, 17.2, 21.4, 29.8"'),
    "stress": (Path("..") / "eol.toml", "pmos = 0.05", "pmos = 0.06"),
    "leakage": (LEAKAGE, '"supply": 3.9e-11', '"supply": 4.0e-11'),
}


def edit(build, tie):
    """Change one file of the fit after its record was written; the changed file's path."""
    path, old, new = EDITS[tie]
    path = (build / path).resolve()
    text = path.read_text()
    assert text.count(old) == 1, old
    path.write_text(text.replace(old, new))
    return path


def stale(capsys, code, path):
    err = one_line(capsys, code, "run ucal fit again")
    assert err.startswith(f"ucal: {path}: not the "), err
    return err


@pytest.mark.parametrize("tie", EDITS)
def test_a_file_changed_after_the_fit_is_refused_by_ucal_check_unseen(scaled, capsys, tie):
    write_record(scaled, record())
    assert checked(scaled, "--stress", str(scaled.parent / "eol.toml")) == 0, capsys.readouterr()
    capsys.readouterr()
    path = edit(scaled, tie)
    stale(capsys, checked(scaled, "--stress", str(scaled.parent / "eol.toml")), path)


def scale(build, *cells):
    return cli.main(["scaled", "--release", str(ROOT / "cells" / "release.toml"), "--corner", "tt", "--build", str(build),
                     "--stress", str(build.parent / "eol.toml"), "--pending", str(build.parent / "pending"), *cells])


@pytest.mark.parametrize("tie", EDITS)
def test_a_file_changed_after_the_fit_is_refused_by_ucal_scaled_before_it_removes_anything(scaled, capsys, tie):
    write_record(scaled, record())
    assert scale(scaled, CELL) == 0, capsys.readouterr()
    capsys.readouterr()
    written = (scaled / SCALED).read_text()
    path = edit(scaled, tie)
    stale(capsys, scale(scaled, CELL), path)
    assert (scaled / SCALED).read_text() == written


def test_a_record_without_the_hash_of_its_ratio_file_is_refused(scaled, capsys):
    """A record of an earlier ucal fit, which held no SHA-256 of the ratio file, cannot tie it."""
    path = write_record(scaled, record())
    data = json.loads(path.read_text())
    del data["ratio_sha256"]
    path.write_text(record_text(data))
    assert scale(scaled, CELL) == 1
    assert capsys.readouterr().err == (f"ucal: {path}: needs ratio_sha256, the SHA-256 of the ratio file it was written with; "
                                       "run ucal fit again\n")


# rows of cells left out

def test_a_cell_left_out_must_stand_on_the_list_with_its_reason():
    reason = "left out of the scaled view: A to Y cell_rise at 10 ps, 1 fF (grid): scaled 9 ps, aged 12 ps, error 3 ps past the limit 2 ps"
    key = f"aged:liberty:{CELL}/tt_scaled_eol/present"
    left_out = [Written(CELL, False, reason)]
    assert rows(left_out, VIEW, [Row(7, key, reason)], "pending") == [(f"pending:7: {key} {reason}", False)]
    assert rows(left_out, VIEW, [], "pending")[0][1] is True
    assert rows(left_out, VIEW, [Row(7, key, reason.replace("12 ps", "13 ps"))], "pending")[0][1] is True


@pytest.mark.parametrize("key", [f"bogus:liberty:{CELL}/tt_scaled_eol/present", f"fresh:liberty:{CELL}/tt_scaled_eol/present",
                                 f"aged:liberty:{CELL}/tt_aged_eol/present", f"*:liberty:{CELL}/tt_scaled_eol/present"])
def test_only_the_aged_configuration_s_row_excuses_a_cell_left_out_of_the_scaled_view(key):
    """Design review S10: the name part of the row must be that of signoff/aged.toml, which judges the scaled view."""
    reason = "left out of the scaled view because its fit did not run: no such file"
    assert rows([Written(CELL, False, reason)], VIEW, [Row(4, key, reason)], "pending") == [
        (f"not on pending: aged:liberty:{CELL}/tt_scaled_eol/present {reason}", True)]


def test_a_row_for_a_cell_in_the_scaled_view_is_stale():
    key = f"aged:liberty:{CELL}/tt_scaled_eol/present"
    lines = rows([Written(CELL, True)], VIEW, [Row(3, key, "left out of the scaled view: an old miss")], "pending")
    assert lines == [(f"pending:3: {key} stands on the list but {CELL} is in the scaled view", True)]
    assert rows([Written(CELL, True)], VIEW, [], "pending") == []


# a cell whose fit cannot finish

def test_a_failed_run_leaves_its_cell_out_of_the_fit_and_the_scaled_view(tmp_path, monkeypatch):
    """One training run of INVx1 fails: no ratio or record is written, no point gets a default, and the cell must
    stand on the list with the failed run as its reason. The truth table and leakage run in ngspice; the delays are
    made up, because only the failed one matters here."""
    from ucal import config
    from ucal.ageing import run as fitting_run
    from ucal.ageing.scaled import scale_view
    from ucal.char.run import kit_cell
    from ucal.ageing.stress import load

    root = Path(__file__).resolve().parents[1]
    release = config.load(root / "cells" / "release.toml")
    stress = load(root / "stress" / "eol.toml", lambda cell: kit_cell(release.kit, cell))
    build = tmp_path / "build"
    (build / "lib" / "fresh").mkdir(parents=True)
    shutil.copy(root / "reports" / "samples" / f"{CELL}.tt.lib", build / "lib" / "fresh")

    def delays(points, pool, progress=None):
        cell = points[0][0]
        cell.misses.append("A to Y when : ngspice stopped (made up for this test)")
        kinds = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
        return [None] + [{kind: 10e-12 for kind in kinds} for _ in points[1:]]

    monkeypatch.setattr(fitting_run, "delays", delays)
    outcomes = fitting_run.fit(release, "tt", stress, build, cells=[CELL])
    assert outcomes[CELL].passed is None and "ngspice stopped" in outcomes[CELL].reasons[0]
    assert not list((build / "ratios").glob("*.ratio.lib")) and not list((build / "ratios").glob("*.unseen.json"))

    written = scale_view(release, "tt", stress, build, cells=[CELL])
    assert [item.passed for item in written] == [False]
    assert written[0].reason.startswith("left out of the scaled view because its fit did not run: A to Y when : ngspice stopped")
    assert not (build / "lib" / "scaled" / f"{CELL}.tt_eol.lib").exists()
