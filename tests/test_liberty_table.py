import re
from pathlib import Path

import pytest
from test_messages import one_line

from ucal.checks.library import check_tables
from ucal.cli import main
from ucal.errors import UcalError
from ucal.liberty import Group, Table, Value, parse, parse_file, template_group, templates, write
from ucal.liberty.table import require_fit

INDEX_1 = [5, 10, 20, 40, 80, 160, 320]
INDEX_2 = [0.5, 1, 2, 4, 8, 16, 32, 64]


def surface(x1, x2):
    return x1 * x2 + x1**2 + 3 * x2


@pytest.fixture
def table():
    return Table(INDEX_1, INDEX_2, [[surface(a, b) for b in INDEX_2] for a in INDEX_1])


def test_grid_points_are_exact(table):
    for a in INDEX_1:
        for b in INDEX_2:
            assert table.at(a, b) == surface(a, b)


def test_bilinear_in_last_intervals(table):
    # Corners of the cell [160, 320] x [32, 64], from the surface formula
    v11, v21 = 30816, 112736  # (160, 32), (320, 32)
    v12, v22 = 36032, 123072  # (160, 64), (320, 64)
    t = (200 - 160) / 160
    u = (40 - 32) / 32
    expected = (1 - t) * (1 - u) * v11 + t * (1 - u) * v21 + (1 - t) * u * v12 + t * u * v22
    assert expected == 52920
    assert table.at(200, 40) == pytest.approx(52920, rel=1e-12)
    # the surface is not a plane, so a lookup that skipped a term would miss
    assert surface(200, 40) == 48120


def test_extrapolation_beyond_both_ends(table):
    # x1 = 400 runs on along [160, 320], x2 = 3 lies half way in [2, 4]
    low = 25926 + 1.5 * (103046 - 25926)  # x2 = 2
    high = 26252 + 1.5 * (103692 - 26252)  # x2 = 4
    assert table.at(400, 3) == pytest.approx((low + high) / 2, rel=1e-12)
    assert table.at(400, 3) == pytest.approx(142009, rel=1e-12)
    # below the grid the first interval is used
    assert table.at(2.5, 0.5) == pytest.approx(29 - 0.5 * (106.5 - 29), rel=1e-12)


def test_one_dimensional():
    line = Table([1, 2, 4], None, [10, 20, 60])
    assert line.at(3) == 40
    assert line.at(5) == 80
    with pytest.raises(UcalError):
        line.at(3, 1)
    with pytest.raises(UcalError):
        Table(INDEX_1, INDEX_2, [[0] * 8] * 7).at(10)


def test_bad_index_or_shape():
    with pytest.raises(UcalError, match="strictly increasing"):
        Table([1, 2, 2], None, [1, 2, 3])
    with pytest.raises(UcalError, match="strictly increasing"):
        Table([1, 3, 2], None, [1, 2, 3])
    with pytest.raises(UcalError, match="strictly increasing"):
        Table([1, 2], [5, 4], [[1, 2], [3, 4]])
    with pytest.raises(UcalError, match="shape"):
        Table([1, 2], [4, 5], [[1, 2], [3, 4], [5, 6]])
    with pytest.raises(UcalError, match="shape"):
        Table([1, 2], [4, 5, 6], [[1, 2], [3, 4]])
    with pytest.raises(UcalError, match="not finite"):
        Table([1, 2], None, [1, float("nan")])
    with pytest.raises(UcalError, match="non-empty"):
        Table([], None, [])


def test_single_point_axis():
    column = Table([1, 2], [7], [[10], [30]])
    assert column.at(1.5, 100) == 20


LIBRARY = """library (tables) {
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 20");
    index_2 ("1, 2, 4");
  }
  cell (T) {
    pin (Y) {
      timing () {
        cell_rise (delay_2x3) {
          values ("1, 2, 4", "3, 5, 9");
        }
        cell_fall (delay_2x3) {
          index_2 ("1, 3, 5");
          values ("1, 2, 4", "3, 5, 9");
        }
        rise_transition (delay_2x3) {
          values ("1, 2, 4", "3, 5");
        }
        fall_transition (delay_9x9) {
          values ("1");
        }
        rise_constraint (delay_2x3) {
          values ("1, 2, x", "3, 5, 9");
        }
      }
    }
  }
}
"""


@pytest.fixture
def timing():
    library = parse(LIBRARY)
    return library.find("cell", "T").find("pin", "Y").groups("timing")[0], templates(library)


def test_from_group_uses_template_and_own_index(timing):
    group, known = timing
    rise = Table.from_group(group.groups("cell_rise")[0], known)
    assert rise.at(15, 3) == pytest.approx((3 + 7) / 2)
    fall = Table.from_group(group.groups("cell_fall")[0], known)
    assert fall.at(10, 3) == 2


@pytest.mark.parametrize(
    "kind, message",
    [
        ("rise_transition", "unequal length"),
        ("fall_transition", "'delay_9x9' is not in the library"),
        ("rise_constraint", "'x', not a number"),
    ],
)
def test_from_group_faults(timing, kind, message):
    group, known = timing
    with pytest.raises(UcalError, match=message):
        Table.from_group(group.groups(kind)[0], known)


def test_to_group_and_back():
    template = template_group(
        "delay_3x2", "input_net_transition", [5, 10.5, 20], "total_output_net_capacitance", [0.72, 1.44]
    )
    assert template.attribute("index_1").values == [Value("5, 10.5, 20", quoted=True)]
    table = Table([5, 10.5, 20], [0.72, 1.44], [[1.234567, 2], [3, 4], [5, 6e-7]])

    group = table.to_group("cell_rise", "delay_3x2")
    assert [v.text for v in group.attribute("values").values] == ["1.2346, 2", "3, 4", "5, 6e-07"]
    assert group.attribute("index_1") is None

    library = parse(write(Group("library", ["t"], [template, Group("cell", ["C"], [group])])))
    again = Table.from_group(library.find("cell", "C").groups()[0], templates(library))
    assert again.at(20, 1.44) == pytest.approx(6e-7)
    assert again.at(10.5, 0.72) == 3


def test_template_needs_matching_variable_and_index():
    with pytest.raises(UcalError):
        template_group("t", "input_net_transition", [1, 2], "total_output_net_capacitance", None)


# values against the index, in every command that reads a library

ROOT = Path(__file__).resolve().parents[1]
SAMPLES = ROOT / "reports" / "samples"
INVERTER = "INVx1_ASAP7_75t_R"


def sample_row(number):
    """One row of the inverter sample's first cell_rise table, as make samples last wrote it."""
    text = (SAMPLES / f"{INVERTER}.tt.lib").read_text()
    table = text[text.index("cell_rise (delay_7x8_0p72ff)"):]
    return re.findall(r'"([^"]*)"', table[:table.index(");")])[number]


ROW = sample_row(1)
PLACE = f"cell ({INVERTER}) / pin (Y) / timing (related_pin A) / cell_rise (delay_7x8_0p72ff)"
SHORT = "found 7 rows of 8, 7, 8, 8, 8, 8, 8 values, wanted 7 x 8 (index_1 and index_2 of template delay_7x8_0p72ff)"


def sample_with_row(tmp_path, row):
    """The inverter's sample file with the second row of its first cell_rise replaced."""
    text = (SAMPLES / f"{INVERTER}.tt.lib").read_text()
    assert text.count(ROW) == 1
    path = tmp_path / "edited.lib"
    path.write_text(text.replace(ROW, row))
    return path


def short_row(tmp_path):
    """A row of 7 values against the 8 loads of index_2."""
    return sample_with_row(tmp_path, ROW.rsplit(", ", 1)[0])


COMMANDS = {
    "fmt": lambda file, out: ["lib", "fmt", str(file), "-o", str(out)],
    "fmt in place": lambda file, out: ["lib", "fmt", str(file)],
    "merge": lambda file, out: ["lib", "merge", "-o", str(out), "--name", "x", str(SAMPLES / "NAND2xp5_ASAP7_75t_R.tt.lib"), str(file)],
    "subset": lambda file, out: ["lib", "subset", str(file), INVERTER, "-o", str(out)],
    "edit": lambda file, out: ["lib", "edit", str(file), "-o", str(out), "--set", f"cell({INVERTER})/area=1"],
    "scale": lambda file, out: ["lib", "scale", str(file), str(ROOT / "tests" / "cases" / "liberty" / "scale_ratio.lib"),
                                "-o", str(out), "--name", "x"],
}


@pytest.mark.parametrize("command", COMMANDS)
def test_every_command_refuses_a_row_short_of_its_index(tmp_path, capsys, command):
    short, out = short_row(tmp_path), tmp_path / "out.lib"
    before = short.read_text()
    code = main(COMMANDS[command](short, out))
    assert one_line(capsys, code) == f"ucal: {short}: {PLACE}: {SHORT}\n"
    assert not out.exists() and short.read_text() == before


@pytest.mark.parametrize("row, found", [
    (ROW.rsplit(", ", 1)[0], "7 rows of 8, 7, 8, 8, 8, 8, 8 values"),
    (f"{ROW}, 400", "7 rows of 8, 9, 8, 8, 8, 8, 8 values"),
])
def test_fmt_check_names_a_row_short_or_long(tmp_path, capsys, row, found):
    edited = sample_with_row(tmp_path, row)
    assert main(["lib", "fmt", "--check", str(SAMPLES / f"{INVERTER}.tt.lib"), str(edited)]) == 1
    out = capsys.readouterr().out.splitlines()
    assert len(out) == 2 and "the same after writing and reading back" in out[0]
    assert out[1] == f"{edited}: {PLACE}: found {found}, wanted 7 x 8 (index_1 and index_2 of template delay_7x8_0p72ff)"


def test_a_table_that_fits_passes_and_one_that_does_not_is_named():
    library = parse(LIBRARY, "tables.lib")
    with pytest.raises(UcalError) as caught:
        require_fit(library, "tables.lib")
    assert str(caught.value) == (
        "tables.lib: cell (T) / pin (Y) / timing () / rise_transition (delay_2x3): "
        "found 2 rows of 3, 2 values, wanted 2 x 3 (index_1 and index_2 of template delay_2x3)"
    )
    timing = library.find("cell", "T").find("pin", "Y").groups("timing")[0]
    timing.remove(lambda item: isinstance(item, Group) and item.kind in ("rise_transition", "fall_transition", "rise_constraint"))
    assert require_fit(library, "tables.lib") is library


@pytest.mark.parametrize("table, reason", [
    ('fall_transition (delay_9x9) { values ("1"); }', "template 'delay_9x9' missing from the library"),
    ('rise_constraint (delay_2x3) { values ("1, 2, x", "3, 5, 9"); }', "values holds 'x', not a number"),
    ('rise_power (delay_2x3) { index_3 ("1"); values ("1, 2, 4", "3, 5, 9"); }', "three-dimensional"),
])
def test_a_table_whose_index_cannot_be_read_is_refused(table, reason):
    short = '        rise_transition (delay_2x3) {\n          values ("1, 2, 4", "3, 5");\n        }\n'
    assert short in LIBRARY
    text = LIBRARY.replace(short, table + "\n")
    timing = "tables.lib: cell (T) / pin (Y) / timing () / "
    with pytest.raises(UcalError, match=re.escape(timing) + ".*" + re.escape(reason)):
        require_fit(parse(text), "tables.lib")


def test_square_tables_pass_every_command_but_check():
    square = Path(__file__).parent / "cases" / "check" / "square.lib"
    library = parse_file(square)
    assert require_fit(library, str(square)) is library
    assert {miss.rule for miss in check_tables(library, str(square))} == {"non-square"}
