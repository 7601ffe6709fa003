from pathlib import Path

import pytest

from conftest import edited
from ucal.cli import main
from ucal.errors import UcalError
from ucal.liberty import MergeError, merge, merge_files, parse, parse_file, subset, subset_file

CASES = Path(__file__).parent / "cases" / "liberty"
SMALL = CASES / "small.lib"
OTHER = CASES / "other.lib"


def parsed(path, old, new):
    return parse(edited(path, old, new), source=f"edited {path.name}")


def test_good_files_merge(tmp_path):
    out = tmp_path / "merged.lib"
    merged = merge_files([SMALL, OTHER], out, "ucal_merged")
    assert parse_file(out) == merged
    assert merged.name == "ucal_merged"
    assert [c.name for c in merged.groups("cell")] == ["NAND2xp5_UCAL", "DFFHQNx1_UCAL", "INVxp33_UCAL"]
    # delay_3x2 is in both (index "0.5, 8" against "0.5, 8.0") and is kept once
    assert [t.name for t in merged.groups("lu_table_template")] == ["delay_3x2", "slew_3"]
    assert [t.name for t in merged.groups("power_lut_template")] == ["power_3x2"]
    # header of the first file
    assert merged.get("nom_voltage") == "0.7"
    assert merged.get("slew_derate_from_library") == "1.000"


def test_duplicate_cell():
    with pytest.raises(MergeError, match="cell INVxp33_UCAL is in both .*other.lib and edited other.lib"):
        merge(
            [parse_file(OTHER), parsed(OTHER, "ucal_other", "ucal_third")],
            "x",
            sources=[str(OTHER), "edited other.lib"],
        )


@pytest.mark.parametrize("swap", [False, True])
def test_differing_threshold_either_order(swap):
    libraries = [parse_file(SMALL), parsed(OTHER, "output_threshold_pct_rise : 50", "output_threshold_pct_rise : 40")]
    sources = ["small.lib", "other.lib"]
    if swap:
        libraries.reverse()
        sources.reverse()
    with pytest.raises(MergeError, match="output_threshold_pct_rise differs") as caught:
        merge(libraries, "x", sources=sources)
    assert "small.lib" in str(caught.value) and "other.lib" in str(caught.value)


def test_differing_unit():
    with pytest.raises(MergeError, match='time_unit differs: 1ps in small.lib, 1ns in other.lib'):
        merge(
            [parse_file(SMALL), parsed(OTHER, 'time_unit : "1ps"', 'time_unit : "1ns"')],
            "x",
            sources=["small.lib", "other.lib"],
        )
    with pytest.raises(MergeError, match="capacitive_load_unit differs"):
        merge([parse_file(SMALL), parsed(OTHER, "(1.0, ff)", "(1, pf)")], "x")


@pytest.mark.parametrize("swap", [False, True])
def test_missing_threshold(swap):
    libraries = [parse_file(SMALL), parsed(OTHER, "slew_derate_from_library : 1;", "")]
    if swap:
        libraries.reverse()
    with pytest.raises(MergeError, match="slew_derate_from_library differs: .*missing"):
        merge(libraries, "x")


def test_template_clash():
    clash = parsed(OTHER, 'index_2 ("0.5, 8.0")', 'index_2 ("0.5, 9")')
    with pytest.raises(MergeError, match="lu_table_template delay_3x2 differs between"):
        merge([parse_file(SMALL), clash], "x")


def test_subset_keeps_header_and_order(tmp_path):
    library = parse_file(SMALL)
    picked = subset(library, ["DFFHQNx1_UCAL", "NAND2xp5_UCAL"])
    assert [c.name for c in picked.groups("cell")] == ["DFFHQNx1_UCAL", "NAND2xp5_UCAL"]
    assert picked.name == "ucal_small"
    assert picked.get("time_unit") == "1ps"
    assert picked.find("lu_table_template", "delay_3x2") is not None

    out = tmp_path / "one.lib"
    subset_file(SMALL, out, ["NAND2xp5_UCAL"])
    assert [c.name for c in parse_file(out).groups("cell")] == ["NAND2xp5_UCAL"]


def test_subset_unknown_cell():
    with pytest.raises(UcalError, match="no cell NOR9xp1_UCAL"):
        subset(parse_file(SMALL), ["NAND2xp5_UCAL", "NOR9xp1_UCAL"])


# An edit of other.lib, what then differs, and its value in small.lib and in the edit
CONDITIONS = {
    "nom_voltage": (("nom_voltage : 0.70;", "nom_voltage : 0.77;"), "nom_voltage", "0.7", "0.77"),
    "nom_voltage by a little": (("nom_voltage : 0.70;", "nom_voltage : 0.70001;"), "nom_voltage", "0.7", "0.70001"),
    "nom_temperature": (("nom_temperature : 25.0;", "nom_temperature : 0;"), "nom_temperature", "25", "0"),
    "nom_process": (("nom_process : 1.0;", "nom_process : 1.1;"), "nom_process", "1", "1.1"),
    "supply": (("voltage_map (VDD, 0.70);", "voltage_map (VDD, 0.77);"), "voltage_map (VDD)", "0.7", "0.77"),
    "missing supply": (("  voltage_map (VSS, 0.0);\n", ""), "voltage_map (VSS)", "0", "missing"),
    "default conditions": (("default_operating_conditions : PVT_0P7V_25C;", "default_operating_conditions : PVT_0P77V_0C;"),
                           "default_operating_conditions", "PVT_0P7V_25C", "PVT_0P77V_0C"),
    "conditions name": (("operating_conditions (PVT_0P7V_25C)", "operating_conditions (PVT_0P77V_0C)"),
                        "operating_conditions", "PVT_0P7V_25C", "PVT_0P77V_0C"),
    "conditions temperature": (("    temperature : 25;", "    temperature : 0;"),
                               "operating_conditions (PVT_0P7V_25C) temperature", "25", "0"),
    "conditions voltage missing": (("    voltage : 0.70;\n", ""), "operating_conditions (PVT_0P7V_25C) voltage", "0.7", "missing"),
}


@pytest.mark.parametrize("swap", [False, True])
@pytest.mark.parametrize("case", CONDITIONS)
def test_differing_condition_either_order(case, swap):
    (old, new), name, small_value, other_value = CONDITIONS[case]
    libraries = [parse_file(SMALL), parsed(OTHER, old, new)]
    sources = ["small.lib", "other.lib"]
    values = [small_value, other_value]
    if swap:
        for listed in (libraries, sources, values):
            listed.reverse()
    with pytest.raises(MergeError) as caught:
        merge(libraries, "x", sources=sources)
    assert str(caught.value) == f"{name} differs: {values[0]} in {sources[0]}, {values[1]} in {sources[1]}"


@pytest.mark.parametrize("swap", [False, True])
def test_missing_operating_conditions(swap):
    text = OTHER.read_text()
    start = text.index("  operating_conditions (")
    end = text.index("  }\n", start) + len("  }\n")
    libraries = [parse_file(SMALL), parse(text[:start] + text[end:])]
    sources = ["small.lib", "other.lib"]
    if swap:
        libraries.reverse()
        sources.reverse()
    with pytest.raises(MergeError) as caught:
        merge(libraries, "x", sources=sources)
    shown = {"small.lib": "PVT_0P7V_25C", "other.lib": "missing"}
    assert str(caught.value) == f"operating_conditions differs: {shown[sources[0]]} in {sources[0]}, {shown[sources[1]]} in {sources[1]}"


def test_library_at_another_voltage_and_temperature(tmp_path, capsys):
    # The whole header of a 0.77 V, 0 C library
    text = OTHER.read_text()
    for old, new in (("0.70", "0.77"), ("25.0", "0"), ("temperature : 25;", "temperature : 0;"), ("PVT_0P7V_25C", "PVT_0P77V_0C")):
        text = text.replace(old, new)
    cold = tmp_path / "cold.lib"
    cold.write_text(text)
    out = tmp_path / "merged.lib"
    assert main(["lib", "merge", "-o", str(out), "--name", "x", str(SMALL), str(cold)]) == 1
    message = capsys.readouterr().err
    assert message == f"ucal: nom_temperature differs: 25 in {SMALL}, 0 in {cold}\n"
    assert not out.exists()


def test_conditions_that_agree_by_value_merge():
    # other.lib writes 0.70, 25.0 and 1.0, lists VSS before VDD and orders the operating conditions otherwise
    small, other = parse_file(SMALL), parse_file(OTHER)
    assert small.get("nom_voltage") == "0.7" and other.get("nom_voltage") == "0.70"
    assert [entry.value for entry in other.attributes("voltage_map")] == ["VSS", "VDD"]
    merged = merge([other, small], "x", sources=["other.lib", "small.lib"])
    assert merged.get("nom_voltage") == "0.70"
    assert merged.find("operating_conditions", "PVT_0P7V_25C") is not None
