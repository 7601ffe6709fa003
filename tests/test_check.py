from pathlib import Path

import pytest

from ucal import config
from ucal.checks.library import (
    Headers,
    check_file,
    check_header,
    check_headers,
    check_round_trip,
    check_size,
    check_tables,
    difference,
)
from conftest import edited
from ucal.cli import main
from ucal.errors import UcalError
from ucal.kit import shipped_header
from ucal.liberty import Group, Value, parse, parse_file
from ucal.liberty.parser import DEPTH_LIMIT

CASES = Path(__file__).parent / "cases" / "check"
CLEAN = CASES / "clean.lib"


@pytest.fixture
def headers(monkeypatch):
    monkeypatch.setenv("UCAL_CHECK_CASES", str(CASES))
    return Headers(config.load(CASES / "release.toml"), "tt")


def edited_file(tmp_path, old, new, name="edited.lib"):
    path = tmp_path / name
    path.write_text(edited(CLEAN, old, new))
    return path


def test_clean_file_passes(headers):
    assert check_file(CLEAN, headers) == []


def padded(tmp_path, size):
    # A comment before the library brings the file to exactly size bytes
    text = CLEAN.read_text()
    filler = size - len(text.encode()) - len("/*  */\n")
    path = tmp_path / f"padded_{size}.lib"
    path.write_text(f"/* {'x' * filler} */\n{text}")
    assert path.stat().st_size == size
    return path


def test_size_limit(tmp_path, headers):
    assert check_file(padded(tmp_path, 49_999), headers) == []
    misses = check_file(padded(tmp_path, 50_000), headers)
    assert [(m.rule, m.found) for m in misses] == [("size", "50000 bytes")]
    assert "under 50000 bytes" in str(misses[0])


def test_threshold_that_differs_names_both_values(tmp_path, headers):
    path = edited_file(tmp_path, "input_threshold_pct_rise : 50;", "input_threshold_pct_rise : 40;")
    misses = check_file(path, headers)
    assert [(m.rule, m.index, m.found) for m in misses] == [("header", "input_threshold_pct_rise", "40")]
    assert misses[0].wanted == "50 as in shipped_RVT.lib"
    assert "found 40, wanted 50" in str(misses[0])


def test_header_values_compare_by_value(headers):
    # The stand-in writes 1.0, 0.70 and "1ps" where the clean file has 1, 0.7 and "1ps"
    _, shipped = headers.of("INVx1_ASAP7_75t_R")
    assert shipped.get("slew_derate_from_library") == "1.0"
    assert parse_file(CLEAN).get("slew_derate_from_library") == "1"
    assert check_header(parse_file(CLEAN), shipped, "clean.lib", "stand-in") == []


def test_missing_header_attribute(tmp_path, headers):
    path = edited_file(tmp_path, "  slew_derate_from_library : 1;\n", "")
    misses = check_file(path, headers)
    assert [(m.rule, m.index, m.found, m.wanted) for m in misses] == [
        ("header", "slew_derate_from_library", "missing", "1.0 as in shipped_RVT.lib")
    ]


def test_missing_supply_and_changed_operating_conditions(tmp_path, headers):
    path = edited_file(tmp_path, "  voltage_map (VSS, 0);\n", "")
    assert [m.index for m in check_file(path, headers)] == ["voltage_map (VSS)"]
    path = edited_file(tmp_path, "    temperature : 25;\n", "    temperature : 0;\n")
    misses = check_file(path, headers)
    assert [(m.index, m.found) for m in misses] == [("operating_conditions (typical_0p7v) temperature", "0")]


def test_header_of_an_unknown_flavour_or_missing_file(tmp_path, headers):
    path = edited_file(tmp_path, "INVx1_ASAP7_75t_R", "INVx1_ASAP7_75t_Q")
    (miss,) = check_file(path, headers)
    assert miss.rule == "header" and "flavour Q" in miss.found
    # L is a flavour of the release, but there is no shipped_LVT.lib
    path = edited_file(tmp_path, "INVx1_ASAP7_75t_R", "INVx1_ASAP7_75t_L")
    (miss,) = check_file(path, headers)
    assert miss.rule == "header" and "shipped_LVT.lib" in miss.found


def test_library_without_cells_fails_the_header(headers):
    library = parse_file(CLEAN)
    library.remove(lambda item: isinstance(item, Group) and item.kind == "cell")
    (miss,) = check_headers(library, "no cells", headers)
    assert miss.found == "no cell"


def test_square_tables_are_named():
    misses = check_tables(parse_file(CASES / "square.lib"), "square.lib")
    assert [(m.cell, m.arc, m.table, m.found) for m in misses] == [
        ("INVx1_ASAP7_75t_R", "A to Y", "cell_rise (delay_7x7)", "7 x 7 (index_1 and index_2 of template delay_7x7)"),
        ("INVx1_ASAP7_75t_R", "A to Y", "cell_fall (delay_3x2)", "3 x 3 (index_1 and index_2 of template delay_3x2 and table)"),
    ]
    # rise_transition (8 x 7) and fall_transition (7 x 8) pass


def test_square_table_with_a_when():
    text = (CASES / "square.lib").read_text().replace('related_pin : "A";', 'related_pin : "A";\n        when : "B";')
    misses = check_tables(parse(text), "square.lib")
    assert {m.arc for m in misses} == {'A to Y when "B"'}


def test_table_with_a_missing_or_garbled_template():
    library = parse(CLEAN.read_text().replace("cell_fall (delay_3x2)", "cell_fall (delay_9x9)"))
    (miss,) = check_tables(library, "clean.lib")
    assert miss.table == "cell_fall (delay_9x9)" and "missing" in miss.found
    library = parse(CLEAN.read_text().replace('index_2 ("0.5, 1")', 'index_2 ("0.5, one")'))
    misses = check_tables(library, "clean.lib")
    assert len(misses) == 4 and "'one', not a number" in misses[0].found


# table shape

RISE = """        cell_rise (delay_3x2) {
          values ( \\
            "4.5, 7.25", \\
            "5.5, 8.5", \\
            "7.75, 11" \\
          );
        }
"""
SLEW_3 = """  lu_table_template (slew_3) {
    variable_1 : input_net_transition;
    index_1 ("5, 10, 20");
  }
"""


def with_rise(table, template=""):
    """The clean library with its cell_rise table replaced, and a template added after delay_3x2."""
    text = CLEAN.read_text()
    assert RISE in text
    text = text.replace(RISE, table).replace("  cell (", template + "  cell (", 1)
    return parse(text, "edited.lib")


def shapes(library):
    return [(m.rule, m.found, m.wanted) for m in check_tables(library, "edited.lib")]


TWO_BY_THREE = "3 x 2 (index_1 and index_2 of template delay_3x2)"


def test_clean_tables_have_no_miss():
    assert check_tables(parse_file(CLEAN), "clean.lib") == []
    assert shapes(with_rise(RISE)) == []


@pytest.mark.parametrize("values, found", [
    ('"4.5, 7.25", "5.5, 8.5"', "2 x 2"),
    ('"4.5, 7.25", "5.5, 8.5", "7.75, 11", "9, 12"', "4 x 2"),
    ('"4.5, 7.25", "5.5", "7.75, 11"', "3 rows of 2, 1, 2 values"),
    ('"4.5, 7.25", "5.5, 8.5, 9", "7.75, 11"', "3 rows of 2, 3, 2 values"),
    ('"4.5, 7.25, 5.5, 8.5, 7.75, 11"', "1 x 6"),
])
def test_values_that_do_not_fit_the_index(values, found):
    assert shapes(with_rise(f"        cell_rise (delay_3x2) {{ values ({values}); }}\n")) == [("shape", found, TWO_BY_THREE)]


@pytest.mark.parametrize("values", ['"4.5, 7.25", "5.5, ", "7.75, 11"', '"4.5, 7.25", "5.5, -", "7.75, 11"', '""'])
def test_values_that_are_not_numbers(values):
    (miss,) = shapes(with_rise(f"        cell_rise (delay_3x2) {{ values ({values}); }}\n"))
    assert miss[0] == "shape" and "not a number" in miss[1]


def test_shape_miss_names_file_cell_arc_table_and_both_shapes():
    library = with_rise('        cell_rise (delay_3x2) { values ("4.5, 7.25", "5.5, 8.5"); }\n')
    (miss,) = check_tables(library, "edited.lib")
    assert str(miss) == (
        "edited.lib, cell INVx1_ASAP7_75t_R, arc A to Y, cell_rise (delay_3x2): "
        f"shape: found 2 x 2, wanted {TWO_BY_THREE}"
    )


@pytest.mark.parametrize("values, found", [
    ('"4, 5"', "2 values"),
    ('"4, 5, 7.5, 8"', "4 values"),
    ('"4", "5", "7.5"', "3 x 1"),
])
def test_one_dimensional_table_of_the_wrong_length(values, found):
    assert shapes(with_rise('        cell_rise (slew_3) { values ("4, 5, 7.5"); }\n', SLEW_3)) == []
    library = with_rise(f"        cell_rise (slew_3) {{ values ({values}); }}\n", SLEW_3)
    assert shapes(library) == [("shape", found, "3 values (index_1 of template slew_3)")]


def test_own_index_is_held_before_the_template():
    four = '        cell_rise (delay_3x2) { index_1 ("5, 10, 20, 40"); values ("1, 2", "3, 4", "5, 6", "7, 8"); }\n'
    assert shapes(with_rise(four)) == []
    three = four.replace(', "7, 8"', "")
    assert shapes(with_rise(three)) == [("shape", "3 x 2", "4 x 2 (index_1 and index_2 of table and template delay_3x2)")]
    one = '        cell_rise (slew_3) { index_1 ("5, 10"); values ("4, 5, 7.5"); }\n'
    assert shapes(with_rise(one, SLEW_3)) == [("shape", "3 values", "2 values (index_1 of table)")]


def test_table_whose_template_is_missing():
    (miss,) = shapes(with_rise('        cell_rise (delay_9x9) { values ("4.5, 7.25", "5.5, 8.5", "7.75, 11"); }\n'))
    assert miss == ("shape", "template 'delay_9x9' missing from the library", "a template of that name")

    (miss,) = shapes(with_rise("        cell_rise (delay_9x9) { }\n"))
    assert miss == ("shape", "template 'delay_9x9' missing from the library", "a template of that name")

    # an own index still has its shape checked
    own = '        cell_rise (delay_9x9) { index_1 ("5, 10"); index_2 ("1, 2, 3"); values ("1, 2, 3"); }\n'
    assert [m[1] for m in shapes(with_rise(own))] == ["template 'delay_9x9' missing from the library", "1 x 3"]


def test_two_templates_of_one_name_fail():
    twice = SLEW_3.replace("slew_3", "delay_3x2")
    (miss,) = shapes(with_rise(RISE, twice))
    assert miss[0] == "shape" and "two different templates named delay_3x2" in miss[1]


def test_scalar_table_holds_one_value():
    assert shapes(with_rise('        cell_rise (scalar) { values ("4.5"); }\n')) == []
    assert shapes(with_rise('        cell_rise (scalar) { values ("4.5, 5"); }\n')) == [("shape", "1 x 2", "1 value (template scalar)")]


def test_table_without_values_or_a_whole_index():
    assert shapes(with_rise("        cell_rise (delay_3x2) { }\n")) == [("shape", "no values", TWO_BY_THREE)]
    (miss,) = shapes(with_rise('        cell_rise () { index_2 ("1, 2"); values ("1, 2"); }\n'))
    assert miss[:2] == ("shape", "table has index_2 but no index_1")
    (miss,) = shapes(with_rise('        cell_rise () { index_1 (); values ("1, 2"); }\n'))
    assert miss[:2] == ("shape", "table: index_1 is empty")
    (miss,) = shapes(with_rise('        cell_rise () { values ("1, 2"); }\n'))
    assert miss[:2] == ("shape", "no index_1 in the table or its template")
    (miss,) = shapes(with_rise('        cell_rise (slew_3) { index_2 ("1, 2"); index_3 ("1, 2"); values ("1, 2"); }\n', SLEW_3))
    assert miss[0] == "shape" and "three-dimensional" in miss[1]


def test_command_fails_on_a_table_one_row_short(tmp_path, headers, capsys):
    path = edited_file(tmp_path, '"5.5, 8.5", \\\n            "7.75, 11" \\\n', '"5.5, 8.5" \\\n')
    assert main(["check", "--release", str(CASES / "release.toml"), str(path)]) == 1
    out = capsys.readouterr().out
    assert f"{path}, cell INVx1_ASAP7_75t_R, arc A to Y, cell_rise (delay_3x2): shape: found 2 x 2, wanted {TWO_BY_THREE}" in out
    assert "1 file at tt: 1 misses" in out


def test_file_that_fails_to_parse_names_the_line(headers):
    (miss,) = check_file(CASES / "garbled.lib", headers)
    assert miss.rule == "read"
    assert miss.index == "line 39, column 19"
    assert "unexpected '0.6'" in miss.found


def test_missing_file_is_a_miss(tmp_path, headers):
    (miss,) = check_file(tmp_path / "absent.lib", headers)
    assert miss.rule == "read" and "no such Liberty file" in miss.found
    assert check_size(tmp_path / "absent.lib")[0].found.startswith("no file")


def test_round_trip_names_the_first_difference():
    library = parse_file(CLEAN)
    assert check_round_trip(library, "clean.lib") == []
    other = parse_file(CLEAN)
    other.find("cell", "INVx1_ASAP7_75t_R").find("pin", "A").set("capacitance", Value("0.60"))
    place, mine, theirs = difference(library, other)
    assert place == "library (ucal_check_clean) / cell (INVx1_ASAP7_75t_R) / pin (A) / item 2"
    assert (mine, theirs) == ("capacitance : 0.6", "capacitance : 0.60")

    # A value that cannot be written unquoted does not read back
    other.find("cell", "INVx1_ASAP7_75t_R").set("function", Value("A & B"))
    (miss,) = check_round_trip(other, "edited")
    assert miss.rule == "round trip" and "must be quoted" in miss.found


def test_release_without_the_corner(headers):
    with pytest.raises(UcalError, match="no corner ff"):
        Headers(headers.release, "ff")


def test_header_stand_in_is_read_like_the_kit(headers):
    path, shipped = headers.of("INVx1_ASAP7_75t_R")
    assert path == CASES / "shipped_RVT.lib"
    assert shipped == shipped_header(path)
    assert shipped.groups("cell") == []


def test_command(tmp_path, headers, capsys):
    release = str(CASES / "release.toml")
    assert main(["check", "--release", release, str(CLEAN)]) == 0
    assert "1 file at tt: 0 misses" in capsys.readouterr().out

    bad = edited_file(tmp_path, "nom_voltage : 0.7;", "nom_voltage : 0.63;")
    assert main(["check", "--release", release, str(CLEAN), str(bad), str(tmp_path / "absent.lib")]) == 1
    out = capsys.readouterr().out
    assert "nom_voltage: header: found 0.63, wanted 0.70 as in shipped_RVT.lib" in out
    assert "absent.lib: read:" in out
    assert "3 files at tt: 2 misses" in out


def test_fmt_check_command(capsys):
    before = CLEAN.read_text()
    assert main(["lib", "fmt", "--check", str(CLEAN), str(CASES / "square.lib")]) == 0
    out = capsys.readouterr().out.splitlines()
    assert len(out) == 2
    assert out[0].startswith(f"{CLEAN}: 11 groups, 1 cell, the same after writing and reading back")
    assert main(["lib", "fmt", "--check", str(CLEAN), str(CASES / "garbled.lib")]) == 1
    assert "garbled.lib, line 39, column 19: read:" in capsys.readouterr().out
    assert CLEAN.read_text() == before


# nesting depth

def nested(tmp_path, depth):
    """The clean file with groups nested inside its cell down to depth, the library counted, each on a line of its own."""
    cell = "  cell (INVx1_ASAP7_75t_R) {\n"
    # short lines, to keep 3000 groups under the size limit
    inside = "g () {\n" * (depth - 2) + "}\n" * (depth - 2)
    return edited_file(tmp_path, cell, cell + inside, name=f"nested_{depth}.lib")


def test_groups_nested_to_the_depth_limit_pass(tmp_path, headers):
    assert check_file(nested(tmp_path, DEPTH_LIMIT), headers) == []


@pytest.mark.parametrize("depth", [DEPTH_LIMIT + 1, 3000])
def test_groups_nested_past_the_depth_limit_are_a_read_miss(tmp_path, headers, capsys, depth):
    path = nested(tmp_path, depth)
    # the cell is the second group, and the group past the limit opens that many lines below it
    line = CLEAN.read_text().splitlines().index("  cell (INVx1_ASAP7_75t_R) {") + 1 + (DEPTH_LIMIT + 1 - 2)
    assert main(["check", "--release", str(CASES / "release.toml"), str(path)]) == 1
    assert capsys.readouterr().out.splitlines() == [
        f"{path}, line {line}, column 6: read: found groups nested {DEPTH_LIMIT + 1} deep, past the limit of "
        f"{DEPTH_LIMIT}, wanted Liberty text",
        "checked 1 file at tt: 1 misses",
    ]
