import copy
from pathlib import Path

import pytest

from conftest import edited, one_line
from ucal.ageing.run import ratio_library, read_fresh
from ucal.cli import main
from ucal.errors import UcalError
from ucal.liberty import Group, parse, parse_file, scale, scale_file, write_file
from ucal.liberty.scale import RATIO_MARK

CASES = Path(__file__).parent / "cases" / "liberty"
FRESH = CASES / "scale_fresh.lib"
RATIO = CASES / "scale_ratio.lib"
AOI = "AOI21xp5_CASE"
INV = "INVx1_CASE"
PLACE = "fresh.lib by ratio.lib"


def without(path, first_line, after=0):
    """The text of path without the group that opens on first_line (the after-th one found)."""
    text = path.read_text()
    start = -1
    for _ in range(after + 1):
        start = text.index(first_line, start + 1)
    indent = first_line[:len(first_line) - len(first_line.lstrip())]
    end = text.index(f"\n{indent}}}\n", start) + len(indent) + 3
    return text[:start] + text[end:]


def scaled(fresh=None, ratio=None):
    library = parse(fresh or FRESH.read_text(), "fresh.lib")
    ratios = parse(ratio or RATIO.read_text(), "ratio.lib")
    return scale(library, ratios, "ucal_case_scaled", sources=("fresh.lib", "ratio.lib"))


def fails(message, fresh=None, ratio=None):
    with pytest.raises(UcalError) as caught:
        scaled(fresh, ratio)
    assert str(caught.value) == message


def timing(library, cell, related):
    pin = library.find("cell", cell).find("pin", "Y")
    (found,) = [group for group in pin.groups("timing") if group.get("related_pin") == related]
    return found


def entry(library, cell, related, kind, row, column):
    (table,) = timing(library, cell, related).groups(kind)
    return table.attribute("values").values[row].text.split(", ")[column]


# products

@pytest.mark.parametrize("cell, related, kind, row, column, product", [
    # 32.328 x 0.9504 = 30.7245312
    (AOI, "A1", "cell_rise", 1, 2, "30.725"),
    # 124.02 x 1.3005 = 161.28801, the ratio table on its own index
    (AOI, "B", "rise_transition", 2, 3, "161.29"),
    # 17.312 x 1.1573 = 20.0351776, the library's table on its own index
    (AOI, "A2", "cell_fall", 0, 1, "20.035"),
    # 52.468 x 1.5142 = 79.4470456
    (INV, "A", "fall_transition", 2, 0, "79.447"),
])
def test_one_entry_of_each_table_kind(cell, related, kind, row, column, product):
    assert entry(scaled(), cell, related, kind, row, column) == product


def test_leakage_state_and_cell_leakage():
    cell = scaled().find("cell", AOI)
    values = {group.get("when"): group.get("value") for group in cell.groups("leakage_power")}
    # 40.11 x 1.137 = 45.60507
    assert values["A1 & A2 & !B"] == "45.605"
    # 26.02 x 1.0741 = 27.948082
    assert cell.get("cell_leakage_power") == "27.948"


def test_negative_ratio_on_a_near_zero_delay():
    assert entry(parse_file(FRESH), INV, "A", "cell_fall", 0, 0) == "0.0054"
    assert entry(parse_file(RATIO), INV, "A", "cell_fall", 0, 0) == "-2"
    assert entry(scaled(), INV, "A", "cell_fall", 0, 0) == "-0.0108"


def test_everything_but_the_products_is_kept():
    fresh = parse_file(FRESH)
    before = copy.deepcopy(fresh)
    result = scale(fresh, parse_file(RATIO), "ucal_case_scaled")
    assert fresh == before
    assert result.name == "ucal_case_scaled"

    # blank every product in both, and the rest must be equal
    def blank(group):
        for item in group.items:
            if isinstance(item, Group):
                blank(item)
            elif item.name in ("values", "cell_leakage_power") or (item.name == "value" and group.kind == "leakage_power"):
                item.values = []

    for library in (fresh, result):
        library.names = []
        blank(library)
    assert result == fresh


def test_own_index_equal_to_the_template_is_taken():
    text = RATIO.read_text()
    assert 'index_1 ("5.0, 20, 80.0");' in text and 'index_2 ("0.360, 1.44, 5.76, 23.040");' in text
    # 15.138 x 1.2664 = 19.1707632
    assert entry(scaled(), AOI, "B", "rise_transition", 0, 0) == "19.171"


# when

@pytest.mark.parametrize("when", ["!B & A2", "(A2&!B)", " A2 &  ! B ", "A2 & !B"])
def test_when_in_any_order_matches(when):
    ratio = edited(RATIO, 'when : "!B & A2";', f'when : "{when}";')
    assert entry(scaled(ratio=ratio), AOI, "A1", "cell_rise", 1, 2) == "30.725"


def test_when_with_another_literal_does_not_match():
    ratio = edited(RATIO, 'when : "!B & A2";', 'when : "B & A2";')
    fails(f"{PLACE}, cell {AOI}, arc A1 to Y when A2 & !B: the ratio file has no timing group for this arc", ratio=ratio)


def test_when_that_is_not_a_product_fails():
    ratio = edited(RATIO, 'when : "!B & A2";', 'when : "!B | A2";')
    fails(f'{PLACE}, cell {AOI}, arc A1 to Y when !B | A2: when "!B | A2" is not a product of inputs and their negations',
          ratio=ratio)


@pytest.mark.parametrize("when, reason", [("!B & A2[0]", 'when "!B & A2[0]" is not a product of inputs and their negations'),
                                          ("!B & A2 & B", 'when "!B & A2 & B" holds B both high and low')])
def test_a_bus_bit_or_a_pin_held_both_ways_in_a_when_fails(when, reason):
    ratio = edited(RATIO, 'when : "!B & A2";', f'when : "{when}";')
    fails(f"{PLACE}, cell {AOI}, arc A1 to Y when {when}: {reason}", ratio=ratio)


# index

@pytest.mark.parametrize("old, new, shown", [
    ('index_1 ("5.0, 20, 80.0");', 'index_1 ("5.0, 20, 160");', "index_1 differs, 5, 20, 80 in the library and 5, 20, 160 in the ratio file"),
    ('index_2 ("0.360, 1.44, 5.76, 23.040");', 'index_2 ("0.360, 1.44, 5.76, 46.08");',
     "index_2 differs, 0.36, 1.44, 5.76, 23.04 in the library and 0.36, 1.44, 5.76, 46.08 in the ratio file"),
])
def test_a_differing_index_fails(old, new, shown):
    fails(f"{PLACE}, cell {AOI}, arc B to Y when !A1 & !A2, rise_transition: {shown}", ratio=edited(RATIO, old, new))


def test_a_differing_index_of_the_library_table_fails():
    fresh = edited(FRESH, 'index_1 ("5, 20, 80");\n          index_2', 'index_1 ("5, 10, 80");\n          index_2')
    fails(f"{PLACE}, cell {AOI}, arc A2 to Y when A1 & !B, cell_fall: "
          "index_1 differs, 5, 10, 80 in the library and 5, 20, 80 in the ratio file", fresh=fresh)


def test_a_differing_template_fails_at_its_first_table():
    ratio = edited(RATIO, 'index_2 ("0.36, 1.44, 5.76, 23.04");', 'index_2 ("0.36, 1.44, 5.76, 23.05");')
    fails(f"{PLACE}, cell {AOI}, arc A1 to Y when A2 & !B, cell_rise: "
          "index_2 differs, 0.36, 1.44, 5.76, 23.04 in the library and 0.36, 1.44, 5.76, 23.05 in the ratio file", ratio=ratio)


# unmatched either way

def test_a_missing_ratio_table_fails():
    ratio = without(RATIO, "        fall_transition (delay_3x4) {", after=1)
    fails(f"{PLACE}, cell {AOI}, arc A2 to Y when A1 & !B, fall_transition: the ratio file has no ratio table for it", ratio=ratio)


def test_a_ratio_table_without_its_table_fails():
    fresh = without(FRESH, "        rise_transition (delay_3x4) {")
    fails(f"{PLACE}, cell {AOI}, arc A1 to Y when A2 & !B, rise_transition: the library has no table for this ratio table", fresh=fresh)


def test_a_missing_ratio_arc_fails():
    ratio = without(RATIO, '      timing () {\n        related_pin : "B";')
    fails(f"{PLACE}, cell {AOI}, arc B to Y when !A1 & !A2: the ratio file has no timing group for this arc", ratio=ratio)


def test_an_extra_ratio_arc_fails():
    fresh = without(FRESH, '      timing () {\n        related_pin : "A2";')
    fails(f"{PLACE}, cell {AOI}, arc A2 to Y when A1 & !B: the library has no timing group for this arc", fresh=fresh)


def test_a_missing_leakage_state_fails():
    ratio = without(RATIO, "    leakage_power () {", after=1)
    fails(f"{PLACE}, cell {AOI}, leakage_power when A1 & A2 & !B: the ratio file has no leakage_power group for this state", ratio=ratio)


def test_an_extra_leakage_state_fails():
    fresh = without(FRESH, "    leakage_power () {", after=4)
    fails(f"{PLACE}, cell {INV}, leakage_power when A: the library has no leakage_power group for this state", fresh=fresh)


def test_a_missing_cell_leakage_ratio_fails():
    ratio = edited(RATIO, "    cell_leakage_power : 1.0507;\n", "")
    fails(f"{PLACE}, cell {INV}, cell_leakage_power: the ratio file has none", ratio=ratio)


def test_a_missing_cell_fails():
    ratio = without(RATIO, f"  cell ({INV}) {{")
    fails(f"{PLACE}, cell {INV}: the ratio file has no cell of this name", ratio=ratio)


def test_an_extra_ratio_cell_fails():
    fresh = without(FRESH, f"  cell ({AOI}) {{")
    fails(f"{PLACE}, cell {AOI}: the library has no cell of this name", fresh=fresh)


# numbers that are not finite

def test_a_ratio_that_is_not_finite_fails():
    ratio = edited(RATIO, "cell_leakage_power : 1.0741;", "cell_leakage_power : 1e999;")
    fails(f"{PLACE}, cell {AOI}, cell_leakage_power: cell_leakage_power in the ratio file is inf, not finite", ratio=ratio)


def test_a_ratio_that_is_not_a_number_fails():
    ratio = edited(RATIO, "value : 1.137;", "value : nan;")
    fails(f"{PLACE}, cell {AOI}, leakage_power when A1 & A2 & !B: value in the ratio file is 'nan', not a number", ratio=ratio)


def test_a_ratio_table_entry_that_is_not_finite_fails():
    ratio = edited(RATIO, '"-2, ', '"1e999, ')
    fails(f"{PLACE}, cell {INV}, arc A to Y, cell_fall: in the ratio file, "
          "cell_fall (delay_3x4): table values hold a value that is not finite", ratio=ratio)


def test_a_product_that_is_not_finite_fails():
    # 23.512 x 1e308 is past the largest float
    ratio = edited(RATIO, '"-2, 1.4551, ', '"-2, 1e308, ')
    fails(f"{PLACE}, cell {INV}, arc A to Y, cell_fall: the product at (5, 1.44) is not finite", ratio=ratio)


# files and the command

def test_the_scaled_file_reads_back_the_same(tmp_path, capsys):
    out = tmp_path / "scaled.lib"
    assert main(["lib", "scale", str(FRESH), str(RATIO), "-o", str(out), "--name", "ucal_case_scaled"]) == 0
    assert parse_file(out) == scale(parse_file(FRESH), parse_file(RATIO), "ucal_case_scaled")
    assert main(["lib", "fmt", "--check", str(out)]) == 0
    assert "the same after writing and reading back" in capsys.readouterr().out


def test_the_scaled_file_does_not_carry_the_ratio_mark(tmp_path, capsys):
    """The mark stays in the ratio file, so a scaled file is neither changed by it nor taken for a ratio file."""
    out = tmp_path / "scaled.lib"
    assert main(["lib", "scale", str(FRESH), str(RATIO), "-o", str(out), "--name", "ucal_case_scaled"]) == 0
    assert RATIO_MARK in RATIO.read_text() and RATIO_MARK not in out.read_text()
    assert main(["lib", "scale", str(FRESH), str(out), "-o", str(tmp_path / "twice.lib"), "--name", "x"]) == 1
    assert "not a ratio library" in capsys.readouterr().err


def test_a_garbled_ratio_file_ends_in_one_line(tmp_path, capsys):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(RATIO.read_text().replace("value : 1.137;", "value : 1.137 }", 1))
    out = tmp_path / "scaled.lib"
    code = main(["lib", "scale", str(FRESH), str(garbled), "-o", str(out), "--name", "x"])
    one_line(capsys, code, garbled)
    assert not out.exists()


def test_a_missing_ratio_file_ends_in_one_line(tmp_path, capsys):
    missing = tmp_path / "none.lib"
    out = tmp_path / "scaled.lib"
    code = main(["lib", "scale", str(FRESH), str(missing), "-o", str(out), "--name", "x"])
    assert one_line(capsys, code) == f"ucal: {missing}: no such Liberty file\n"
    assert not out.exists()


def test_an_error_names_both_files(tmp_path, capsys):
    ratio = tmp_path / "ratio.lib"
    ratio.write_text(edited(RATIO, 'index_1 ("5.0, 20, 80.0");', 'index_1 ("5.0, 20, 160");'))
    out = tmp_path / "scaled.lib"
    code = main(["lib", "scale", str(FRESH), str(ratio), "-o", str(out), "--name", "x"])
    one_line(capsys, code, f"{FRESH} by {ratio}", AOI, "arc B to Y when !A1 & !A2", "rise_transition", "index_1")
    assert not out.exists()


def test_a_name_that_is_not_a_liberty_name_fails():
    with pytest.raises(UcalError, match="'two words' is not a Liberty name"):
        scale_file(FRESH, RATIO, "/nonexistent/never.lib", "two words")


# ratio files of the fit alone

MARK = "  define (ucal_ratio_library, library, boolean);\n  ucal_ratio_library : true;\n"
UNMARKED = f"not a ratio library, which ucal fit marks with {RATIO_MARK} : true"


def test_the_fresh_library_given_as_its_own_ratio_file_is_refused(tmp_path, capsys):
    out = tmp_path / "scaled.lib"
    code = main(["lib", "scale", str(FRESH), str(FRESH), "-o", str(out), "--name", "x"])
    assert one_line(capsys, code) == f"ucal: {FRESH}: {UNMARKED}\n"
    assert not out.exists()


@pytest.mark.parametrize("mark", ["", "  ucal_ratio_library : false;\n", "  define (ucal_ratio_library, library, boolean);\n"])
def test_a_ratio_file_without_its_mark_is_refused(mark):
    fails(f"ratio.lib: {UNMARKED}", ratio=edited(RATIO, MARK, mark))


def test_ratios_of_zero_and_below_zero_are_scaled():
    ratio = edited(RATIO, "0.9504", "0")
    ratio = ratio.replace('"1.5142, ', '"-1.05, ', 1).replace("value : 1.137;", "value : 0;", 1)
    result = scaled(ratio=ratio)
    assert entry(result, AOI, "A1", "cell_rise", 1, 2) == "0"
    # 52.468 x -1.05 = -55.0914
    assert entry(result, INV, "A", "fall_transition", 2, 0) == "-55.091"
    values = {group.get("when"): group.get("value") for group in result.find("cell", AOI).groups("leakage_power")}
    assert values["A1 & A2 & !B"] == "0"


@pytest.mark.parametrize("old, new, shown", [
    ('"-2, ', '"nan, ', "values holds 'nan', not a number"),
    ('"-2, ', '"inf, ', "values holds 'inf', not a number"),
    ('"-2, ', '"-inf, ', "values holds '-inf', not a number"),
    ('"-2, ', '"1e999, ', "table values hold a value that is not finite"),
    ("value : 1.137;", "value : nan;", "value in the ratio file is 'nan', not a number"),
    ("cell_leakage_power : 1.0741;", "cell_leakage_power : -1e999;", "cell_leakage_power in the ratio file is -inf, not finite"),
])
def test_a_ratio_that_is_not_finite_ends_in_one_line(tmp_path, capsys, old, new, shown):
    ratio, out = tmp_path / "ratio.lib", tmp_path / "scaled.lib"
    ratio.write_text(edited(RATIO, old, new))
    code = main(["lib", "scale", str(FRESH), str(ratio), "-o", str(out), "--name", "x"])
    one_line(capsys, code, ratio, shown)
    assert not out.exists()


def test_a_ratio_table_short_of_its_index_is_refused(tmp_path, capsys):
    ratio, out = tmp_path / "ratio.lib", tmp_path / "scaled.lib"
    ratio.write_text(edited(RATIO, '"-2, 1.4551, ', '"1.4551, '))
    code = main(["lib", "scale", str(FRESH), str(ratio), "-o", str(out), "--name", "x"])
    assert one_line(capsys, code) == (
        f"ucal: {ratio}: cell ({INV}) / pin (Y) / timing (related_pin A) / cell_fall (delay_3x4): "
        "found 3 rows of 3, 4, 4 values, wanted 3 x 4 (index_1 and index_2 of template delay_3x4)\n"
    )
    assert not out.exists()


def test_the_fit_marks_its_ratio_library_and_changes_nothing_else_of_the_header(tmp_path):
    sample = Path(__file__).resolve().parents[1] / "reports" / "samples" / "INVx1_ASAP7_75t_R.tt.lib"
    fresh = read_fresh(sample, "INVx1_ASAP7_75t_R")
    aged = {levels: watts * 1.1 for levels, (_, watts) in fresh.leakage().items()}
    library = ratio_library(fresh, "ucal_ratio_case", Group("cell", ["INVx1_ASAP7_75t_R"]), Group("pin", ["Y"]), aged)
    path = tmp_path / "ratio.lib"
    write_file(library, path)
    assert path.read_text().startswith("library (ucal_ratio_case) {\n" + MARK)
    assert parse_file(path).get(RATIO_MARK) == "true"

    header = [item for item in fresh.library.items if not (isinstance(item, Group) and item.kind == "cell")]
    assert library.items[2:-1] == header
