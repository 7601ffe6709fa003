import gzip
from pathlib import Path

import pytest
from test_messages import one_line

from ucal.cli import main
from ucal.errors import UcalError
from ucal.liberty import (
    Attribute,
    Group,
    LibertySyntaxError,
    Value,
    fmt_file,
    parse,
    parse_file,
    write,
    write_file,
)
from ucal.liberty.parser import DEPTH_LIMIT

CASES = Path(__file__).parent / "cases" / "liberty"


@pytest.fixture
def small():
    return parse_file(CASES / "small.lib")


def test_round_trip(small):
    text = write(small)
    assert parse(text) == small
    assert write(parse(text)) == text
    assert text.endswith("}\n")


def test_other_case_round_trips():
    library = parse_file(CASES / "other.lib")
    assert parse(write(library)) == library


def test_numbers_keep_their_text(small):
    cell = small.find("cell", "NAND2xp5_UCAL")
    leakage = cell.groups("leakage_power")[0]
    assert leakage.get("value") == "16.6529"
    assert leakage.number("value") == 16.6529
    assert small.get("slew_derate_from_library") == "1.000"
    assert small.get("default_max_transition") == "1e-3"

    text = write(small)
    assert "value : 16.6529;" in text
    assert "slew_derate_from_library : 1.000;" in text
    assert "default_max_transition : 1e-3;" in text


def test_structure(small):
    assert small.name == "ucal_small"
    assert small.attribute("capacitive_load_unit") == Attribute(
        "capacitive_load_unit", [Value("1"), Value("ff")], complex=True
    )
    assert small.attribute("define").values == [Value("drive_class"), Value("cell"), Value("string")]
    # written without ';' at the end of its line
    assert small.get("slew_upper_threshold_pct_rise") == "90"

    cell = small.find("cell", "NAND2xp5_UCAL")
    assert [p.name for p in cell.groups("pg_pin")] == ["VDD", "VSS"]
    assert [p.name for p in cell.groups("pin")] == ["A", "B", "Y"]
    timing = cell.find("pin", "Y").groups("timing")[0]
    assert timing.names == []
    assert timing.attribute("related_pin").values == [Value("A", quoted=True)]
    assert timing.get("timing_sense") == "negative_unate"
    assert timing.get("when") == "B"
    rise = timing.find("cell_rise", "delay_3x2")
    assert [v.text for v in rise.attribute("values").values] == ["7.1, 12.34", "9.000, 15.5", "17.25, 26"]

    flop = small.find("cell", "DFFHQNx1_UCAL").groups("ff")[0]
    assert flop.names == [Value("IQN"), Value("IQNN")]
    assert flop.get("next_state") == "!D"


def test_writer_layout(small):
    text = write(small)
    assert "\n  capacitive_load_unit (1, ff);\n" in text
    assert '\n        related_pin : "A";\n' in text
    assert "\n      timing () {\n" in text
    assert (
        '          values ( \\\n'
        '            "6.5, 11", \\\n'
        '            "8.25, 14", \\\n'
        '            "15, 24.125" \\\n'
        '          );\n'
    ) in text


def test_writer_refuses_text_that_would_not_read_back():
    library = Group("library", ["x"])
    library.set("function", "A & B")
    with pytest.raises(UcalError, match="must be quoted"):
        write(library)
    library.set("function", "A & B", quoted=True)
    assert parse(write(library)).get("function") == "A & B"


def test_model_helpers():
    group = Group("pin", ["A"])
    group.set("direction", "input")
    group.set("capacitance", 0.123456)
    group.set("direction", "output")
    assert [i.name for i in group.items] == ["direction", "capacitance"]
    assert group.get("direction") == "output"
    assert group.get("capacitance") == "0.12346"
    assert group.number("missing") is None
    with pytest.raises(UcalError, match="not a number"):
        group.number("direction")

    timing = group.add(Group("timing"))
    assert group.groups("timing") == [timing]
    assert group.remove(lambda item: isinstance(item, Group)) == [timing]
    assert group.groups() == []

    assert Value.measured(16.65294) == Value("16.653")
    assert Value.measured(-1e-9) == Value("-1e-09")
    assert Value("1ps").number is None
    assert Value("inf").number is None
    with pytest.raises(UcalError):
        Value.measured(float("nan"))


def test_gzip_and_fmt(small, tmp_path):
    packed = tmp_path / "small.lib.gz"
    write_file(small, packed)
    with gzip.open(packed, "rt") as handle:
        assert handle.read().startswith("library (ucal_small) {")
    assert parse_file(packed) == small

    out = tmp_path / "formatted.lib"
    fmt_file(CASES / "small.lib", out)
    assert parse_file(out) == small


GARBLED = {
    # pin (Y) lost its '}', so the library's own '}' is missing at the end
    "missing brace": (
        "library (x) {\n"
        "  cell (A) {\n"
        "    pin (Y) {\n"
        "      direction : output;\n"
        "  }\n"
        "}\n",
        6,
        "end of file",
    ),
    "missing semicolon before group": (
        "library (x) {\n"
        "  nom_voltage : 0.7;\n"
        "  voltage_map (VDD, 0.7) operating_conditions (typ) {\n"
        "    voltage : 0.7;\n"
        "  }\n"
        "}\n",
        3,
        "unexpected 'operating_conditions', expected ';'",
    ),
    "unterminated string": (
        "library (x) {\n"
        "  cell (A) {\n"
        "    pin (Y) {\n"
        '      function : "!(A;\n'
        "    }\n"
        "  }\n"
        "}\n",
        4,
        "unterminated string",
    ),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_input_names_the_line(case):
    text, line, reason = GARBLED[case]
    with pytest.raises(LibertySyntaxError) as caught:
        parse(text, source="garbled.lib")
    assert caught.value.line == line
    assert f"garbled.lib:{line}:" in str(caught.value)
    assert reason in str(caught.value)


def test_semicolon_missing_on_one_line():
    text = "library (x) {\n  nom_voltage : 0.7 operating_conditions (typ) {\n  }\n}\n"
    with pytest.raises(LibertySyntaxError, match=r"<string>:2:21: unexpected 'operating_conditions'"):
        parse(text)


def test_top_group_must_be_a_library():
    with pytest.raises(LibertySyntaxError, match="<string>:1:1: top group is 'cell'"):
        parse("cell (x) {\n}\n")


def test_missing_file_names_the_path(tmp_path):
    path = tmp_path / "absent.lib"
    with pytest.raises(UcalError, match="absent.lib"):
        parse_file(path)


def test_forty_kilobytes_read_back(small):
    library = Group("library", ["speed"])
    cell = small.find("cell", "NAND2xp5_UCAL")
    while len(write(library)) < 40_000:
        copy = parse(write(Group("library", ["c"], [cell]))).groups("cell")[0]
        copy.names = [Value(f"CELL{len(library.items)}")]
        library.add(copy)
    assert parse(write(library)) == library


# nesting depth

def nested(tmp_path, depth, cell="DEEP"):
    """A library whose deepest group is depth groups down, the library counted. Each group opens on a line of its
    own, so the group past the limit opens on the line of that number."""
    lines = ["library (ucal_deep) {", f"  cell ({cell}) {{", *(f"group_{level} () {{" for level in range(3, depth + 1))]
    path = tmp_path / f"{cell}_{depth}.lib"
    path.write_text("\n".join(lines) + "\n  area : 1;\n" + "}\n" * depth)
    return path


def test_groups_nested_to_the_limit_are_read_written_and_merged(tmp_path, capsys):
    path, out = nested(tmp_path, DEPTH_LIMIT), tmp_path / "out.lib"
    assert main(["lib", "fmt", str(path), "-o", str(out)]) == 0
    assert parse_file(out) == parse_file(path)
    assert main(["lib", "fmt", "--check", str(path)]) == 0
    assert f"{path}: {DEPTH_LIMIT} groups, 1 cell, the same" in capsys.readouterr().out

    other = nested(tmp_path, DEPTH_LIMIT, "OTHER")
    assert main(["lib", "merge", "-o", str(out), "--name", "x", str(path), str(other)]) == 0
    assert [cell.name for cell in parse_file(out).groups("cell")] == ["DEEP", "OTHER"]
    assert main(["lib", "edit", str(out), "-o", str(out), "--set", "cell(DEEP)/area=2"]) == 0
    assert main(["lib", "subset", str(out), "DEEP", "-o", str(out)]) == 0
    assert parse_file(out).find("cell", "DEEP").get("area") == "2"


COMMANDS = {
    "fmt": lambda file, out: ["lib", "fmt", str(file), "-o", str(out)],
    "merge": lambda file, out: ["lib", "merge", "-o", str(out), "--name", "x", str(CASES / "small.lib"), str(file)],
    "subset": lambda file, out: ["lib", "subset", str(file), "DEEP", "-o", str(out)],
    "edit": lambda file, out: ["lib", "edit", str(file), "-o", str(out), "--set", "cell(DEEP)/area=2"],
    "scale": lambda file, out: ["lib", "scale", str(file), str(CASES / "scale_ratio.lib"), "-o", str(out), "--name", "x"],
    "scale by": lambda file, out: ["lib", "scale", str(CASES / "scale_fresh.lib"), str(file), "-o", str(out), "--name", "x"],
}


@pytest.mark.parametrize("command", COMMANDS)
@pytest.mark.parametrize("depth", [DEPTH_LIMIT + 1, 3000])
def test_groups_nested_past_the_limit_end_in_one_line(tmp_path, capsys, command, depth):
    path, out = nested(tmp_path, depth), tmp_path / "out.lib"
    code = main(COMMANDS[command](path, out))
    reason = f"groups nested {DEPTH_LIMIT + 1} deep, past the limit of {DEPTH_LIMIT}"
    assert one_line(capsys, code) == f"ucal: {path}:{DEPTH_LIMIT + 1}:13: {reason}\n"
    assert not out.exists()


@pytest.mark.parametrize("depth", [DEPTH_LIMIT + 1, 3000])
def test_fmt_check_names_the_line_past_the_depth_limit(tmp_path, capsys, depth):
    path = nested(tmp_path, depth)
    assert main(["lib", "fmt", "--check", str(path)]) == 1
    assert capsys.readouterr().out == (f"{path}, line {DEPTH_LIMIT + 1}, column 13: read: found groups nested "
                                       f"{DEPTH_LIMIT + 1} deep, past the limit of {DEPTH_LIMIT}, wanted Liberty text\n")
