import json
import shutil
from pathlib import Path

import pytest

from ucal.checks.ageing import compare, ground
from ucal.checks.pending import FAMILIES
from ucal.cli import main
from ucal.errors import UcalError
from ucal.liberty.arcs import state, state_key

CASES = Path(__file__).parent / "cases" / "ageing"
CHECK = Path(__file__).parent / "cases" / "check"
CELL = "NAND2xp5_ASAP7_75t_R"
KEY = f"ucal:miss:ageing/tt_aged_eol/{CELL}"
DELAY = f"{KEY}/A_to_Y/B-1/cell_fall"
LOW = f"{KEY}/leakage/A-0.B-0/low"


@pytest.fixture
def build(tmp_path):
    """A copy of the case to edit: aged/, fresh/ and the pending list."""
    shutil.copytree(CASES, tmp_path / "ageing")
    return tmp_path / "ageing"


def aged(build):
    return build / "aged" / f"{CELL}.tt_eol.lib"


def record(build, view):
    return build / view / (f"{CELL}.tt_eol.leakage.json" if view == "aged" else f"{CELL}.tt.leakage.json")


def edit(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, old
    path.write_text(text.replace(old, new))


def figures(build, view, when, name, **changes):
    """Change the figures of one state on one ground in a record."""
    path = record(build, view)
    data = json.loads(path.read_text())
    (entry,) = [entry for entry in data["states"] if entry["when"] == when]
    entry["grounds"][name].update(changes)
    path.write_text(json.dumps(data))


def both(build, view, when, **changes):
    """Change the figures of one state on both grounds of a record, which then agree."""
    for name in ("vss", "vdd"):
        figures(build, view, when, name, **changes)


def run(build):
    return compare(aged(build), build / "fresh", "tt")


def rows(build, prefix=KEY):
    comparison = run(build)
    assert comparison.misses == []
    return {finding.key: finding.reason for finding in comparison.findings if finding.key.startswith(prefix)}


def only_miss(build):
    """The one miss of a comparison, on one line naming its file."""
    comparison = run(build)
    (miss,) = comparison.misses
    assert "\n" not in str(miss)
    assert str(miss).startswith(miss.file)
    return miss


# hand calculation

def test_case_by_hand(build):
    # cell_fall of A to Y when B, aged against fresh: the 5 ps row is above (9.5, 11.5, 15.5 against 9, 11, 15), and
    # the 10 ps row has 9.25 < 10 and 11.75 < 12, so 2 of 6 entries, the worst 0.75 ps at 10 ps and 0.36 fF.
    # Leakage when !A & !B: vss has the least spreads (0.1 + 0.2 fW against 0.4 + 0.3 fW on vdd), and its low-input
    # part rises 5.519 - 4.908 = 0.611 pW against 0.1 + 0.2 fW of low-input spreads.
    assert rows(build, "") == {
        DELAY: "cell_fall of A to Y when B: 2 of 6 entries below fresh, worst at 10 ps and 0.36 fF: 9.25 ps aged, 10 ps fresh",
        LOW: "low-input leakage when !A & !B on vss: 5.519 pW aged, 4.908 pW fresh, 0.611 pW above, past the tolerance of 0.0003 pW",
    }
    comparison = run(build)
    assert comparison.corner == "tt_aged_eol" and comparison.cell == CELL
    assert all(FAMILIES.fullmatch(finding.key) for finding in comparison.findings)


# delay and transition

def test_entry_just_below_fresh_is_listed_and_an_equal_one_is_not(build):
    # B to Y cell_fall starts at 10 in both views
    assert f"{KEY}/B_to_Y/any/cell_fall" not in rows(build)
    edit(aged(build), '"10, 12.25, 16.25"', '"9.999, 12.25, 16.25"')
    assert rows(build)[f"{KEY}/B_to_Y/any/cell_fall"] == (
        "cell_fall of B to Y: 1 of 6 entries below fresh, worst at 5 ps and 0.36 fF: 9.999 ps aged, 10 ps fresh")


@pytest.mark.parametrize("values, worst", [
    ('"9.5, 11.25, 16.25"', "worst at 5 ps and 0.72 fF: 11.25 ps aged, 12 ps fresh"),
    ('"9.25, 11.5, 16.25"', "worst at 5 ps and 0.36 fF: 9.25 ps aged, 10 ps fresh"),
    ('"10, 12.25, 15.5"', "worst at 5 ps and 1.44 fF: 15.5 ps aged, 16 ps fresh"),
])
def test_worst_entry_is_the_largest_drop(build, values, worst):
    edit(aged(build), '"10, 12.25, 16.25"', values)
    reason = rows(build)[f"{KEY}/B_to_Y/any/cell_fall"]
    assert reason.endswith(worst)


def test_tie_takes_the_first_entry_in_row_major_order(build):
    # 0.5 ps below at (5 ps, 0.72 fF) and at (10 ps, 0.36 fF), and 0.25 ps at (10 ps, 0.72 fF)
    edit(aged(build), '"10, 12.25, 16.25"', '"10, 11.5, 16.25"')
    edit(aged(build), '"11.25, 13.25, 17.25"', '"10.5, 12.75, 17.25"')
    assert rows(build)[f"{KEY}/B_to_Y/any/cell_fall"] == (
        "cell_fall of B to Y: 3 of 6 entries below fresh, worst at 5 ps and 0.72 fF: 11.5 ps aged, 12 ps fresh")


def test_every_table_kind_is_compared(build):
    edit(aged(build), '"9, 12, 18", \\\n            "10, 13, 19"', '"9, 12, 18", \\\n            "10, 11.5, 19"')
    assert rows(build)[f"{KEY}/A_to_Y/B-1/rise_transition"] == (
        "rise_transition of A to Y when B: 1 of 6 entries below fresh, worst at 10 ps and 0.72 fF: 11.5 ps aged, 12 ps fresh")


def test_index_and_values_are_shown_in_ps_and_ff(build):
    # The same tables in ns and pF give the same text
    for view in (aged(build), build / "fresh" / f"{CELL}.tt.lib"):
        edit(view, 'time_unit : "1ps";', 'time_unit : "1ns";')
        edit(view, "capacitive_load_unit (1, ff);", "capacitive_load_unit (1, pf);")
    assert rows(build)[DELAY].endswith("worst at 10000 ps and 360 fF: 9250 ps aged, 10000 ps fresh")


# leakage

TOLERANCES = {"channel": 0.8e-15, "low": 0.3e-15, "pins": 0.3e-15}


def leakage_case(build):
    """State A & B with a low-input part, the same on both grounds, and spreads that make vss the ground of both views."""
    fresh = dict(supply=30e-12, low=2e-12, pins=1e-13, spread=2e-16, low_spread=1e-16, pins_spread=1e-16)
    both(build, "fresh", "A & B", **fresh)
    both(build, "aged", "A & B", **{**fresh, "spread": 3e-16, "low_spread": 2e-16, "pins_spread": 2e-16})
    for view in ("fresh", "aged"):
        figures(build, view, "A & B", "vdd", spread=5e-16)
    return fresh


@pytest.mark.parametrize("part", TOLERANCES)
@pytest.mark.parametrize("margin, listed", [(1e-17, True), (-1e-17, False)])
def test_leakage_part_past_its_tolerance(build, part, margin, listed):
    fresh = leakage_case(build)
    rise = TOLERANCES[part] + margin
    if part == "channel":
        both(build, "aged", "A & B", supply=fresh["supply"] + rise)
    else:
        both(build, "aged", "A & B", **{part: fresh[part] + rise})
    found = rows(build, f"{KEY}/leakage/A-1.B-1")
    assert list(found) == ([f"{KEY}/leakage/A-1.B-1/{part}"] if listed else [])


@pytest.mark.parametrize("view", ["aged", "fresh"])
@pytest.mark.parametrize("margin, listed", [(1e-17, True), (-1e-17, False)])
def test_the_grounds_difference_of_either_view_adds_to_the_tolerance(build, view, margin, listed):
    """The other ground's solve of the state lies 0.05 pW from the chosen one, in the aged or the fresh view."""
    fresh = leakage_case(build)
    apart = 5e-14
    rise = TOLERANCES["low"] + apart + margin
    both(build, "aged", "A & B", low=fresh["low"] + rise)
    moved = fresh["low"] + rise + apart if view == "aged" else fresh["low"] - apart
    figures(build, view, "A & B", "vdd", low=moved)
    found = rows(build, f"{KEY}/leakage/A-1.B-1")
    assert list(found) == ([f"{KEY}/leakage/A-1.B-1/low"] if listed else [])


def test_leakage_reason_of_the_channel(build):
    fresh = leakage_case(build)
    both(build, "aged", "A & B", supply=fresh["supply"] + 1e-12)
    assert rows(build, f"{KEY}/leakage/A-1.B-1") == {f"{KEY}/leakage/A-1.B-1/channel": (
        "channel leakage when A & B on vss: 29 pW aged, 28 pW fresh, 1 pW above, past the tolerance of 0.0008 pW")}


@pytest.mark.parametrize("spreads, chosen", [
    # aged vss, aged vdd, fresh vss, fresh vdd
    ((1e-16, 5e-16, 2e-16, 2e-16), "vss"),
    ((5e-16, 1e-16, 2e-16, 2e-16), "vdd"),
    # each view alone prefers another ground, and the sum decides
    ((1e-16, 5e-16, 6e-16, 1e-16), "vdd"),
    ((5e-16, 1e-16, 1e-16, 6e-16), "vss"),
])
def test_ground_with_the_least_sum_of_spreads(build, spreads, chosen):
    aged_vss, aged_vdd, fresh_vss, fresh_vdd = spreads
    figures(build, "aged", "A & B", "vss", spread=aged_vss, low=1.0e-12)
    figures(build, "aged", "A & B", "vdd", spread=aged_vdd, low=1.01e-12)
    figures(build, "fresh", "A & B", "vss", spread=fresh_vss)
    figures(build, "fresh", "A & B", "vdd", spread=fresh_vdd)
    (reason,) = rows(build, f"{KEY}/leakage/A-1.B-1").values()
    above = {"vss": "1 pW above", "vdd": "1.01 pW above"}[chosen]
    assert f"on {chosen}:" in reason and above in reason


def test_ground_solved_in_one_view_only_is_not_taken():
    aged = {"vss": {"spread": 5e-16}, "vdd": {"spread": 0.0}}
    fresh = {"vss": {"spread": 5e-16}}
    assert ground(aged, fresh) == "vss"
    assert ground({"vdd": {"spread": 1e-16}, "vss": {"spread": 1e-16}}, {"vdd": {"spread": 1e-16}, "vss": {"spread": 1e-16}}) == "vdd"
    assert ground({"vdd": {"spread": 0.0}}, {"vss": {"spread": 0.0}}) is None


def test_no_common_ground_fails(build):
    path = record(build, "aged")
    data = json.loads(path.read_text())
    del data["states"][3]["grounds"]["vss"]
    path.write_text(json.dumps(data))
    path = record(build, "fresh")
    data = json.loads(path.read_text())
    del data["states"][3]["grounds"]["vdd"]
    path.write_text(json.dumps(data))
    miss = only_miss(build)
    assert miss.file == str(record(build, "aged"))
    assert miss.found == "grounds solved aged on vdd, fresh on vss" and miss.index == "leakage when A & B"


def test_states_match_whatever_the_order_of_their_inputs(build):
    edit(record(build, "fresh"), '"when": "!A & !B"', '"when": "!B & !A"')
    assert LOW in rows(build)
    assert state("(!B & A)") == (("A", 1), ("B", 0)) and state_key(state("")) == "any"
    with pytest.raises(UcalError, match="not a product"):
        state("A | B")
    with pytest.raises(UcalError, match="both high and low"):
        state("A & !A")


# inputs that cannot be compared

def test_missing_liberty_files(build):
    aged(build).unlink()
    miss = only_miss(build)
    assert miss.rule == "read" and "no such Liberty file" in miss.found

    shutil.copy(CASES / "aged" / aged(build).name, aged(build))
    (build / "fresh" / f"{CELL}.tt.lib").unlink()
    miss = only_miss(build)
    assert miss.file == str(build / "fresh" / f"{CELL}.tt.lib") and miss.rule == "read"


@pytest.mark.parametrize("view", ["aged", "fresh"])
def test_missing_record(build, view):
    record(build, view).unlink()
    miss = only_miss(build)
    assert miss.file == str(record(build, view)) and miss.found.startswith("no file")


def test_record_cut_short(build):
    path = record(build, "fresh")
    path.write_text(path.read_text()[:-40])
    miss = only_miss(build)
    assert miss.file == str(path) and miss.found.startswith("not JSON (")


@pytest.mark.parametrize("old, new, found", [
    ('"unit": "W"', '"unit": "pW"', "unit 'pW', not W"),
    ('"low": 0.0, "spread": 2e-16', '"low": "none", "spread": 2e-16', 'low is "none", not a number'),
    ('"low": 0.0, "spread": 2e-16', '"low": NaN, "spread": 2e-16', "low is NaN, not a number"),
    ('"low_spread": 2e-16', '"low_spread": -2e-16', "low_spread is negative"),
    ('"when": "A & B"', '"when": "A | B"', 'when "A | B" is not a product'),
    ('"when": "A & B"', '"when": "!A & !B"', 'state "!A & !B" twice'),
    ('"cell": "NAND2xp5_ASAP7_75t_R"', '"cell": "NAND2xp33_ASAP7_75t_R"', "the record of cell 'NAND2xp33_ASAP7_75t_R'"),
])
def test_garbled_record(build, old, new, found):
    path = record(build, "fresh")
    edit(path, old, new)
    miss = only_miss(build)
    assert miss.file == str(path) and found in miss.found


@pytest.mark.parametrize("view", ["aged", "fresh"])
def test_missing_state(build, view):
    path = record(build, view)
    data = json.loads(path.read_text())
    del data["states"][1]
    path.write_text(json.dumps(data))
    miss = only_miss(build)
    assert miss.index == "leakage when !A & B"
    assert miss.found == ("no such state" if view == "aged" else "a state that the fresh record lacks")


def test_differing_index(build):
    table = 'cell_fall (delay_2x3) {\n          values ( \\\n            "10, 12.25, 16.25"'
    edit(aged(build), table, table.replace("{\n", '{\n          index_1 ("5, 20");\n'))
    miss = only_miss(build)
    assert (miss.arc, miss.table) == ("B to Y", "cell_fall")
    assert miss.found == "index_1 (5, 20), the fresh view (5, 10)"

    # a template that differs fails every table of it
    edit(build / "fresh" / f"{CELL}.tt.lib", 'index_2 ("0.36, 0.72, 1.44");', 'index_2 ("0.36, 0.72, 1.5");')
    misses = run(build).misses
    assert len(misses) == 8 and all("index" in miss.found for miss in misses)


def test_arc_or_table_in_one_view_only(build):
    edit(aged(build), '        when : "B";\n', "")
    misses = run(build).misses
    assert sorted((miss.arc, miss.found) for miss in misses) == [
        ("A to Y", "an arc that the fresh view lacks"), ("A to Y when B", "no such arc")]

    shutil.copy(CASES / "aged" / aged(build).name, aged(build))
    text = aged(build).read_text()
    start = text.rindex("        fall_transition")
    aged(build).write_text(text[:start] + text[text.index("}\n", start) + 2:])
    miss = only_miss(build)
    assert (miss.arc, miss.table, miss.found) == ("B to Y", "fall_transition", "0 and 1 tables in the aged and the fresh view")


def test_file_of_another_cell(build):
    edit(aged(build), f"cell ({CELL})", "cell (NAND2xp33_ASAP7_75t_R)")
    miss = only_miss(build)
    assert "not the one cell NAND2xp5_ASAP7_75t_R" in miss.found


# the command and the pending list

@pytest.fixture
def command(build, monkeypatch, capsys):
    monkeypatch.setenv("UCAL_CHECK_CASES", str(CHECK))

    def check(*files, pending=None):
        code = main(["check", "--release", str(CHECK / "release.toml"), "--fresh", str(build / "fresh"),
                     "--pending", str(pending or build / "pending"), *(map(str, files or [aged(build)]))])
        out, err = capsys.readouterr()
        return code, out, err
    return check


def test_rows_that_stand_on_the_list_pass(build, command):
    code, out, _ = command()
    assert code == 0
    lines = out.splitlines()
    assert f"{build / 'pending'}:3: {DELAY} cell_fall of A to Y when B: 2 of 6 entries" in out
    assert lines[-1] == f"compared 1 file with {build / 'fresh'}: 2 ageing rows, 0 lines against {build / 'pending'} that fail"
    # the state view's row is of a corner not checked
    assert "tt_state_eol" not in out


def test_row_with_a_changed_value_fails(build, command):
    edit(aged(build), '"9.25, 11.75, 16.5"', '"9.3, 11.75, 16.5"')
    code, out, _ = command()
    assert code == 1
    assert (f"{build / 'pending'}:3: {DELAY} stands with another reason: cell_fall of A to Y when B: 2 of 6 entries below "
            "fresh, worst at 10 ps and 0.36 fF: 9.25 ps aged, 10 ps fresh; the build shows: cell_fall of A to Y when B: "
            "2 of 6 entries below fresh, worst at 10 ps and 0.36 fF: 9.3 ps aged, 10 ps fresh") in out.splitlines()


def test_row_not_on_the_list_fails(build, command):
    edit(build / "pending", "ucal:miss:ageing/tt_aged_eol/NAND2xp5_ASAP7_75t_R/leakage", "ucal:miss:ageing/tt_aged_eol/NAND2xp5_ASAP7_75t_R/Leakage")
    code, out, _ = command()
    assert code == 1
    assert f"not on {build / 'pending'}: {LOW} low-input leakage when !A & !B on vss" in out
    assert f"{build / 'pending'}:4: {LOW.replace('leakage', 'Leakage', 1)} stands on the list but the build no longer shows it" in out


def test_stale_row_fails(build, command):
    edit(aged(build), '"9.25, 11.75, 16.5"', '"10, 12, 16.5"')
    code, out, _ = command()
    assert code == 1
    assert f"{build / 'pending'}:3: {DELAY} stands on the list but the build no longer shows it" in out.splitlines()
    assert "2 lines" not in out and "1 ageing rows, 1 lines" in out


def test_rows_of_a_cell_that_cannot_be_compared_are_not_called_stale(build, command):
    record(build, "aged").unlink()
    code, out, _ = command()
    assert code == 1
    assert "no longer shows" not in out
    assert f"{record(build, 'aged')}, cell {CELL}: ageing: found no file" in out


def test_each_view_is_held_to_the_rows_of_its_own_corner(build, command):
    # A state view whose B to Y cell_fall starts 0.5 ps below fresh, as the list's tt_state_eol row has it
    state = build / "state"
    shutil.copytree(build / "aged", state)
    edit(state / aged(build).name, '"10, 12.25, 16.25"', '"9.5, 12.25, 16.25"')
    edit(state / record(build, "aged").name, '"corner": "tt_aged_eol"', '"corner": "tt_state_eol"')
    code, out, _ = command(aged(build), state / aged(build).name)
    assert code == 1
    lines = out.splitlines()
    assert f"{build / 'pending'}:5: ucal:miss:ageing/tt_state_eol/{CELL}/B_to_Y/any/cell_fall cell_fall of B to Y: 1 of 6" in out
    assert [line for line in lines if line.startswith("not on")] == [
        f"not on {build / 'pending'}: ucal:miss:ageing/tt_state_eol/{CELL}/A_to_Y/B-1/cell_fall cell_fall of A to Y when B: "
        "2 of 6 entries below fresh, worst at 10 ps and 0.36 fF: 9.25 ps aged, 10 ps fresh",
        f"not on {build / 'pending'}: ucal:miss:ageing/tt_state_eol/{CELL}/leakage/A-0.B-0/low low-input leakage when !A & !B on vss: "
        "5.519 pW aged, 4.908 pW fresh, 0.611 pW above, past the tolerance of 0.0003 pW",
    ]
    assert lines[-1].endswith("5 ageing rows, 2 lines against " + f"{build / 'pending'} that fail")


def test_without_fresh_the_check_is_unchanged(build, monkeypatch, capsys):
    monkeypatch.setenv("UCAL_CHECK_CASES", str(CHECK))
    assert main(["check", "--release", str(CHECK / "release.toml"), str(aged(build))]) == 0
    assert capsys.readouterr().out == "checked 1 file at tt: 0 misses\n"


def test_unreadable_file_is_shown_once_and_fails(build, command):
    aged(build).write_text("library (x) {")
    code, out, _ = command()
    assert code == 1
    assert out.count(f"{aged(build)}, line") == 1


def test_missing_pending_list_is_one_line(build, command):
    code, out, err = command(pending=build / "absent")
    assert code == 1 and err == f"ucal: {build / 'absent'}: No such file or directory\n"
