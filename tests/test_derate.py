import json
import re
import shutil
from decimal import ROUND_CEILING, ROUND_FLOOR, Decimal
from pathlib import Path

import pytest

from conftest import one_line
from ucal import cli
from ucal.ageing import derate
from ucal.ageing.run import digest, record_text
from ucal.liberty.parser import parse_file
from ucal.liberty.writer import write

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "derate"
CELL = "MIXED2xp5_ASAP7_75t_R"
OTHER = "MIXED3xp5_ASAP7_75t_R"
FRESH = Path("lib") / "fresh" / f"{CELL}.tt.lib"
RATIO = Path("ratios") / f"{CELL}.tt_eol.ratio.lib"
SDC = Path("sdc") / "derate_tt_eol.sdc"
RECORD = Path("sdc") / "derate_tt_eol.json"


def files(folder, cell=CELL):
    """The files that the cell's unseen-point record is tied to, by tie."""
    return {"fresh": folder / "lib" / "fresh" / f"{cell}.tt.lib", "stress": folder.parent / "eol.toml",
            "ratio": folder / "ratios" / f"{cell}.tt_eol.ratio.lib", "leakage": folder / "ratios" / f"{cell}.tt_eol.leakage.json"}


def unseen(folder, cell=CELL):
    return folder / "ratios" / f"{cell}.tt_eol.unseen.json"


def refit(folder, cell=CELL, error=0.5):
    """Write the cell's unseen-point record again, as ucal fit would from the files as they are now, with its one point
    error ps off the aged run; past 2 ps the cell misses the gate."""
    path = unseen(folder, cell)
    data = json.loads(path.read_text()) | {"cell": cell, "passed": error <= 2.0}
    data["points"][0] |= {"scaled_ps": data["points"][0]["aged_ps"] + error, "library_ps": data["points"][0]["aged_ps"] + error}
    data |= {f"{tie}_sha256": digest(file) for tie, file in files(folder, cell).items()}
    path.write_text(record_text(data))


def build(tmp_path, fresh=(), ratio=()):
    """A copy of the case's build folder and stress file, with each (old, new) number of fresh and ratio replaced where
    it stands alone, and an empty pending list."""
    folder = tmp_path / "build"
    shutil.copytree(CASE / "build", folder)
    shutil.copy(CASE / "eol.toml", tmp_path / "eol.toml")
    (tmp_path / "pending").write_text("# no rows\n")
    for file, edits in ((FRESH, fresh), (RATIO, ratio)):
        path = folder / file
        text = path.read_text()
        for old, new in edits:
            pattern = rf"(?<![\d.]){re.escape(old)}(?![\d.])"
            assert len(re.findall(pattern, text)) == 1, old
            text = re.sub(pattern, new, text)
        path.write_text(text)
    return folder


def release(tmp_path, names=(CELL,)):
    text = (ROOT / "cells" / "release.toml").read_text()
    text = text[:text.index("[[cell]]")] + "".join(f'[[cell]]\nname = "{name}"\nfirst_load_ff = 0.36\n\n' for name in names)
    path = tmp_path / "release.toml"
    path.write_text(text)
    return path


def run(tmp_path, folder, *cells, fitted=True, names=(CELL,)):
    """ucal derate on the folder; with fitted, each cell's record is first tied to its files as they are."""
    for name in names if fitted else ():
        refit(folder, name)
    return cli.main(["derate", "--stress", str(folder.parent / "eol.toml"), "--corner", "tt", "--build", str(folder),
                     "--release", str(release(tmp_path, names)), "--pending", str(folder.parent / "pending"), *cells])


def derived(tmp_path, folder, capsys):
    code = run(tmp_path, folder)
    assert code == 0, capsys.readouterr().err
    return json.loads((folder / RECORD).read_text())


def edit(path, change):
    """Parse a case file, let change(cell group) edit it, and write it back."""
    library = parse_file(path)
    change(library.find("cell", CELL))
    path.write_text(write(library))


def timings(cell):
    return cell.find("pin", "Y").groups("timing")


def rescale(cell, factor):
    """Every table of the cell's arcs times factor."""
    for timing in timings(cell):
        for table in timing.groups():
            rows = [[float(x) * factor for x in value.text.split(",")] for value in table.attribute("values").values]
            table.set_complex("values", [", ".join(f"{x:g}" for x in row) for row in rows], quoted=True)


def point(ratio, fresh=10.0, arc="A to Y", table="cell_rise"):
    return derate.Point(CELL, arc, table, 5.0, 0.36, fresh, ratio, derate.EDGES)


def classes(record):
    return {found["edge"]: found for found in record["classes"]}


# picker

@pytest.mark.parametrize("ratios", [(1.2, 0.9, 1.5), (1.5, 0.9, 1.2), (0.9, 1.5, 1.2)])
def test_the_picker_follows_the_largest_and_smallest_ratio_in_any_order(ratios):
    points = [point(ratio, arc=f"arc {ratio}") for ratio in ratios]
    late, early = derate.pick(points)
    assert (late.ratio, late.arc) == (1.5, "arc 1.5")
    assert (early.ratio, early.arc) == (0.9, "arc 0.9")


def test_the_picker_keeps_the_first_of_equal_ratios():
    points = [point(1.1, arc="first"), point(1.1, arc="second")]
    assert [found.arc for found in derate.pick(points)] == ["first", "first"]


def test_the_late_point_moves_with_its_ratio_in_the_file(tmp_path, capsys):
    rise = classes(derived(tmp_path, build(tmp_path), capsys))["rise"]
    assert rise["late_at"] == {"arc": "A to Y when B", "table": "cell_fall", "slew_ps": 20, "load_ff": 1.44}

    # swap 1.35 with the 1.2 two loads lighter
    moved = tmp_path / "moved"
    moved.mkdir()
    folder = build(moved)
    path = folder / RATIO
    path.write_text(path.read_text().replace('"1.2, 1.2, 1.35, 1.2"', '"1.35, 1.2, 1.2, 1.2"'))
    rise = classes(derived(moved, folder, capsys))["rise"]
    assert rise["late"] == 1.35
    assert rise["late_at"] == {"arc": "A to Y when B", "table": "cell_fall", "slew_ps": 20, "load_ff": 0.36}


# the 2 ps floor

def test_a_point_at_the_floor_is_left_out():
    assert not point(1.0, fresh=2.0).counted
    assert not point(0.2, fresh=10.0).counted


@pytest.mark.parametrize("side, old, new, kept", [
    ("fresh", "3.125", "1.999", False),
    ("fresh", "3.125", "2.001", True),
    ("aged", "1.0123", "0.63968", False),  # 3.125 ps x 0.63968 = 1.999 ps
    ("aged", "1.0123", "0.64032", True),  # 2.001 ps
])
def test_a_point_just_under_the_floor_is_left_out_and_just_over_it_kept(tmp_path, capsys, side, old, new, kept):
    edits = {"fresh": [(old, new)]} if side == "fresh" else {"ratio": [(old, new)]}
    record = derived(tmp_path, build(tmp_path, **edits), capsys)
    place = {"arc": "A to Y when B", "table": "cell_rise", "slew_ps": 5, "load_ff": 0.36}
    left_out = [{key: entry[key] for key in place} for entry in record["left_out"]]
    fall = classes(record)["fall"]

    assert (place in left_out) != kept
    assert fall["points"] == 47 - (not kept)
    if side == "aged" and kept:
        assert (fall["early"], fall["early_at"]) == (0.64032, place)
    sdc = (tmp_path / "build" / SDC).read_text()
    assert ("A to Y when B, cell_rise, 5 ps, 0.36 fF" in sdc) != kept


def test_an_empty_class_is_an_error_and_writes_nothing(tmp_path, capsys):
    folder = build(tmp_path)
    (folder / "sdc").mkdir()
    for stale in (SDC, RECORD):
        (folder / stale).write_text("stale\n")

    # every table of the rising inputs' class at a tenth, so that no aged delay is above 2 ps
    rising = {("A", "!B"): "cell_rise", ("A", "B"): "cell_fall", ("B", None): ("cell_rise", "cell_fall")}

    def tenth(cell):
        for timing in timings(cell):
            kinds = rising[timing.get("related_pin"), timing.get("when")]
            for table in timing.groups():
                if table.kind in kinds:
                    table.set_complex("values", ["0.01, 0.01, 0.01, 0.01"] * 3, quoted=True)

    edit(folder / RATIO, tenth)
    err = one_line(capsys, run(tmp_path, folder), CELL, "rise edge", "2 ps")
    assert "fall edge" not in err
    assert not (folder / SDC).exists() and not (folder / RECORD).exists()


# classes

def test_hand_computed_factors_of_both_classes(tmp_path, capsys):
    folder = build(tmp_path)
    record = derived(tmp_path, folder, capsys)
    rise, fall = classes(record)["rise"], classes(record)["fall"]

    # rising inputs: A when !B cell_rise, A when B cell_fall, B both; 2 of their 48 points are at or under 2 ps
    assert (rise["late"], rise["early"], rise["points"]) == (1.35, 0.95, 46)
    assert rise["early_at"] == {"arc": "B to Y", "table": "cell_fall", "slew_ps": 5, "load_ff": 0.72}
    assert (fall["late"], fall["early"], fall["points"]) == (1.3, 0.92, 47)
    assert fall["late_at"] == {"arc": "B to Y", "table": "cell_rise", "slew_ps": 80, "load_ff": 2.88}
    assert fall["early_at"] == {"arc": "A to Y when !B", "table": "cell_fall", "slew_ps": 80, "load_ff": 0.36}

    assert record["left_out"] == [
        {"cell": CELL, "arc": "A to Y when !B", "table": "cell_rise", "slew_ps": 5, "load_ff": 0.36, "fresh_ps": 2.5, "aged_ps": 1.25},
        {"cell": CELL, "arc": "B to Y", "table": "cell_fall", "slew_ps": 5, "load_ff": 0.36, "fresh_ps": 1.5, "aged_ps": 2.85},
    ]
    lines = (folder / SDC).read_text().splitlines()
    assert lines[0].startswith("# Written by ucal derate from ")
    assert [line for line in lines if line.startswith("set_")] == [
        f"set_timing_derate -cell_delay -late -rise 1.3500 [get_lib_cells */{CELL}]",
        f"set_timing_derate -cell_delay -early -rise 0.9500 [get_lib_cells */{CELL}]",
        f"set_timing_derate -cell_delay -late -fall 1.3000 [get_lib_cells */{CELL}]",
        f"set_timing_derate -cell_delay -early -fall 0.9200 [get_lib_cells */{CELL}]",
    ]
    assert f"# {CELL}, B to Y, cell_fall, 5 ps, 0.36 fF: fresh 1.5 ps, aged 2.85 ps" in lines


def test_both_tables_of_a_non_unate_arc_go_to_both_classes(tmp_path, capsys):
    record = derived(tmp_path, build(tmp_path, ratio=[("1.3", "1.4"), ("0.95", "0.9")]), capsys)
    for found in record["classes"]:
        assert (found["late"], found["late_at"]["arc"], found["late_at"]["table"]) == (1.4, "B to Y", "cell_rise")
        assert (found["early"], found["early_at"]["arc"], found["early_at"]["table"]) == (0.9, "B to Y", "cell_fall")


def test_a_late_factor_below_one_is_written_as_measured(tmp_path, capsys):
    folder = build(tmp_path)
    edit(folder / RATIO, lambda cell: rescale(cell, 0.5))
    rise = classes(derived(tmp_path, folder, capsys))["rise"]
    assert rise["late"] == 0.675
    assert f"-late -rise 0.6750 [get_lib_cells */{CELL}]" in (folder / SDC).read_text()


def test_a_time_unit_of_1ns_gives_the_same_factors(tmp_path, capsys):
    ps = tmp_path / "ps"
    ps.mkdir()
    expected = derived(ps, build(ps), capsys)
    folder = build(tmp_path)

    # both files on the slew index in ns, and the fresh tables' values too
    for file in (FRESH, RATIO):
        library = parse_file(folder / file)
        library.set("time_unit", "1ns", quoted=True)
        library.find("lu_table_template", "delay_3x4_0p36ff").set_complex("index_1", ["0.005, 0.02, 0.08"], quoted=True)
        if file == FRESH:
            rescale(library.find("cell", CELL), 0.001)
        (folder / file).write_text(write(library))
    assert derived(tmp_path, folder, capsys)["classes"] == expected["classes"]
    assert json.loads((folder / RECORD).read_text())["left_out"] == expected["left_out"]


# rounding

@pytest.mark.parametrize("ratio, late, early", [
    (1.23456, "1.2346", "1.2345"),
    (0.98761, "0.9877", "0.9876"),
    (1.1, "1.1000", "1.1000"),
    (1.35, "1.3500", "1.3500"),
])
def test_factors_are_rounded_outward(ratio, late, early):
    assert str(derate.outward(ratio, ROUND_CEILING)) == late
    assert str(derate.outward(ratio, ROUND_FLOOR)) == early


def test_the_sdc_rounds_late_up_and_early_down(tmp_path, capsys):
    folder = build(tmp_path, ratio=[("1.35", "1.350012"), ("0.95", "0.949987")])
    rise = classes(derived(tmp_path, folder, capsys))["rise"]
    assert (rise["late"], rise["early"]) == (1.350012, 0.949987)
    sdc = (folder / SDC).read_text()
    assert f"-late -rise 1.3501 [get_lib_cells */{CELL}]" in sdc
    assert f"-early -rise 0.9499 [get_lib_cells */{CELL}]" in sdc
    assert Decimal("1.3501") >= Decimal(str(rise["late"])) and Decimal("0.9499") <= Decimal(str(rise["early"]))


# inputs that fail

def test_an_arc_missing_from_the_ratio_file_is_one_line(tmp_path, capsys):
    folder = build(tmp_path)
    edit(folder / RATIO, lambda cell: cell.find("pin", "Y").remove(lambda item: getattr(item, "kind", "") == "timing"
                                                                    and item.get("related_pin") == "B"))
    one_line(capsys, run(tmp_path, folder), folder / RATIO, CELL, "B to Y")
    assert not (folder / SDC).exists()


def test_an_arc_only_in_the_ratio_file_is_one_line(tmp_path, capsys):
    folder = build(tmp_path)
    edit(folder / FRESH, lambda cell: cell.find("pin", "Y").remove(lambda item: getattr(item, "kind", "") == "timing"
                                                                    and item.get("when") == "B"))
    one_line(capsys, run(tmp_path, folder), folder / RATIO, CELL, "A to Y when B")


def test_a_garbled_ratio_file_is_one_line(tmp_path, capsys):
    folder = build(tmp_path)
    text = (folder / RATIO).read_text()
    (folder / RATIO).write_text(text[:len(text) // 2])
    one_line(capsys, run(tmp_path, folder), folder / RATIO)
    assert not (folder / SDC).exists()


def test_a_ratio_table_on_another_index_is_one_line(tmp_path, capsys):
    folder = build(tmp_path)
    path = folder / RATIO
    path.write_text(path.read_text().replace('index_2 ("0.36, 0.72, 1.44, 2.88")', 'index_2 ("0.36, 0.72, 1.44, 2.9")'))
    one_line(capsys, run(tmp_path, folder), path, CELL, "index_2")


@pytest.mark.parametrize("missing", [FRESH, RATIO])
def test_a_missing_file_is_one_line_naming_its_path(tmp_path, capsys, missing):
    folder = build(tmp_path)
    refit(folder)
    (folder / missing).unlink()
    one_line(capsys, run(tmp_path, folder, fitted=False), folder / missing)
    assert not (folder / SDC).exists() and not (folder / RECORD).exists()


def test_a_cell_outside_the_release_is_one_line(tmp_path, capsys):
    one_line(capsys, run(tmp_path, build(tmp_path), "INVx1_ASAP7_75t_R"), "INVx1_ASAP7_75t_R")


def test_the_command_prints_a_line_a_class_and_a_summary(tmp_path, capsys):
    folder = build(tmp_path)
    assert run(tmp_path, folder, CELL) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith(f"{CELL} rise: late 1.3500 (A to Y when B, cell_fall, 20 ps, 1.44 fF), early 0.9500")
    assert lines[1].startswith(f"{CELL} fall: late 1.3000")
    assert lines[2] == f"wrote {folder / SDC} and {folder / RECORD}: 2 classes of 1 cells, 0 cells left out of the scaled view, 2 points left out at or under 2 ps"
    assert len(lines) == 3


# cells left out of the scaled view

def with_other(tmp_path, error):
    """The case build with a second cell, a copy of the first under another name, whose one unseen point is error ps
    off."""
    folder = build(tmp_path)
    for path in [*files(folder).values(), unseen(folder)]:
        if path.name.startswith(CELL):
            path.with_name(path.name.replace(CELL, OTHER)).write_text(path.read_text().replace(CELL, OTHER))
    refit(folder, OTHER, error)
    return folder


def missed(error):
    return f"left out of the scaled view: B to Y cell_rise at 20 ps, 0.72 fF (grid): scaled {12.5 + error:.4g} ps, aged 12.5 ps, " \
           f"error {error:.3g} ps past the limit 2 ps"


def test_a_cell_left_out_of_the_scaled_view_must_stand_on_the_list(tmp_path, capsys):
    """Design review S4: its ratios missed the unseen-point gate, so they must not reach STA, and it must stand on the
    list as the scaled view's row, exactly as ucal scaled prints it."""
    folder = with_other(tmp_path, 2.001)
    key = f"aged:liberty:{OTHER}/tt_scaled_eol/present"
    code = cli.main(["derate", "--stress", str(tmp_path / "eol.toml"), "--build", str(folder), "--release", str(release(tmp_path, (CELL, OTHER))),
                     "--pending", str(tmp_path / "pending")])
    out = capsys.readouterr().out
    assert code == 1
    assert f"not on {tmp_path / 'pending'}: {key} {missed(2.001)}" in out.splitlines()
    text = (folder / SDC).read_text()
    assert f"*/{OTHER}]" not in text and f"# {OTHER}: {missed(2.001)}" in text and f"*/{CELL}]" in text

    (tmp_path / "pending").write_text(f"# one row\n{key} {missed(2.001)}\n")
    assert run(tmp_path, folder, fitted=False, names=(CELL, OTHER)) == 0
    assert f"{tmp_path / 'pending'}:2: {key} {missed(2.001)}" in capsys.readouterr().out.splitlines()


def test_a_cell_just_within_the_gate_gets_its_derate(tmp_path, capsys):
    folder = with_other(tmp_path, 2.0)
    assert run(tmp_path, folder, fitted=False, names=(CELL, OTHER)) == 0
    assert f"-late -rise 1.3500 [get_lib_cells */{OTHER}]" in (folder / SDC).read_text()


@pytest.mark.parametrize("name", ["bogus", "fresh"])
def test_a_row_under_another_configuration_s_name_excuses_nothing(tmp_path, capsys, name):
    folder = with_other(tmp_path, 3.0)
    (tmp_path / "pending").write_text(f"{name}:liberty:{OTHER}/tt_scaled_eol/present {missed(3.0)}\n")
    assert run(tmp_path, folder, fitted=False, names=(CELL, OTHER)) == 1
    assert f"not on {tmp_path / 'pending'}: aged:liberty:{OTHER}/tt_scaled_eol/present {missed(3.0)}" in capsys.readouterr().out


def test_a_cell_whose_fit_did_not_run_must_stand_on_the_list(tmp_path, capsys):
    folder = with_other(tmp_path, 0.5)
    (folder / "ratios" / "misses.tt_eol.txt").write_text(f"{OTHER}: truth table: ngspice stopped\n")
    reason = "left out of the scaled view because its fit did not run: truth table: ngspice stopped"
    assert run(tmp_path, folder, fitted=False, names=(CELL, OTHER)) == 1
    assert f"not on {tmp_path / 'pending'}: aged:liberty:{OTHER}/tt_scaled_eol/present {reason}" in capsys.readouterr().out


def test_no_cell_to_derate_is_an_error_and_writes_nothing(tmp_path, capsys):
    """Design review S4: the one cell is left out and stands on the list, and an SDC of no class is not written."""
    folder = build(tmp_path)
    (folder / "sdc").mkdir()
    (folder / SDC).write_text("stale\n")
    refit(folder, CELL, 3.0)
    (tmp_path / "pending").write_text(f"aged:liberty:{CELL}/tt_scaled_eol/present {missed(3.0)}\n")
    one_line(capsys, run(tmp_path, folder, fitted=False), folder / SDC, "no cell to derate")
    assert not (folder / SDC).exists() and not (folder / RECORD).exists()


# files changed after the fit

# Design review S3: a ratio at a training point raised to 2.5, a fresh delay moved, the PMOS shift moved to 0.06 V
EDITS = {
    "ratio": (RATIO, "1.0123", "2.5"),
    "fresh": (FRESH, "3.125", "3.2"),
    "stress": (Path("..") / "eol.toml", "pmos = 0.05", "pmos = 0.06"),
}


@pytest.mark.parametrize("tie", EDITS)
def test_a_file_changed_after_the_fit_is_refused_and_the_earlier_sdc_kept(tmp_path, capsys, tie):
    folder = build(tmp_path)
    refit(folder)
    assert run(tmp_path, folder, fitted=False) == 0, capsys.readouterr().err
    capsys.readouterr()
    earlier = (folder / SDC).read_text()
    file, old, new = EDITS[tie]
    path = (folder / file).resolve()
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))
    err = one_line(capsys, run(tmp_path, folder, fitted=False), path, "run ucal fit again")
    assert err.startswith(f"ucal: {path}: not the ")
    assert (folder / SDC).read_text() == earlier


def test_the_case_record_is_tied_to_the_committed_case_files(tmp_path, capsys):
    assert run(tmp_path, build(tmp_path), fitted=False) == 0
