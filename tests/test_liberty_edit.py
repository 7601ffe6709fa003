from pathlib import Path

import pytest

from ucal.cli import main
from ucal.errors import UcalError
from ucal.liberty import edit, edit_file, parse, parse_file, write

SMALL = Path(__file__).parent / "cases" / "liberty" / "small.lib"
NAND = "cell(NAND2xp5_UCAL)"


@pytest.fixture
def small():
    return parse_file(SMALL)


def names(group):
    return [getattr(item, "name", None) or item.kind for item in group.items]


def test_set_replaces_in_place(small):
    pin = small.find("cell", "NAND2xp5_UCAL").find("pin", "Y")
    before = names(pin)
    edit(small, f"{NAND}/pin(Y)/max_capacitance", "12.5")
    assert pin.get("max_capacitance") == "12.5"
    assert names(pin) == before
    assert "      max_capacitance : 12.5;\n" in write(small)


def test_set_keeps_the_quotes_of_the_attribute_it_replaces(small):
    edit(small, f"{NAND}/drive_class", "strong")
    assert '    drive_class : "strong";\n' in write(small)


def test_set_adds_at_the_end_of_the_group(small):
    pin = small.find("cell", "NAND2xp5_UCAL").find("pin", "A")
    edit(small, f"{NAND}/pin(A)/fall_capacitance", "0.47")
    assert names(pin)[-1] == "fall_capacitance"
    assert pin.get("fall_capacitance") == "0.47"
    assert "      fall_capacitance : 0.47;\n" in write(small)


def test_set_in_a_group_without_a_name_and_in_the_library(small):
    edit(small, f"{NAND}/pin(Y)/timing()/timing_type", "combinational_rise")
    edit(small, "nom_voltage", "0.77")
    timing = small.find("cell", "NAND2xp5_UCAL").find("pin", "Y").groups("timing")[0]
    assert timing.get("timing_type") == "combinational_rise"
    assert small.get("nom_voltage") == "0.77"


def test_a_value_that_is_not_a_word_is_quoted(small):
    edit(small, "cell(DFFHQNx1_UCAL)/pin(QN)/power_down_function", "!VDD + VSS")
    edit(small, f"{NAND}/pin(A)/direction", "in put")
    text = write(small)
    assert '      power_down_function : "!VDD + VSS";\n' in text
    assert '      direction : "in put";\n' in text
    assert parse(text) == small


def test_a_value_that_cannot_be_quoted_fails(small):
    with pytest.raises(UcalError, match=r"""path cell\(NAND2xp5_UCAL\)/drive_class: 'a "b"' cannot be written inside quotes"""):
        edit(small, f"{NAND}/drive_class", 'a "b"')


def test_delete(small):
    pin = small.find("cell", "NAND2xp5_UCAL").find("pin", "A")
    edit(small, f"{NAND}/pin(A)/related_power_pin", delete=True)
    assert pin.attribute("related_power_pin") is None
    assert names(pin) == ["direction", "capacitance"]


def test_delete_of_a_missing_attribute_fails(small):
    with pytest.raises(UcalError) as caught:
        edit(small, f"{NAND}/pin(B)/related_power_pin", delete=True)
    assert str(caught.value) == f"path {NAND}/pin(B)/related_power_pin: pin (B) has no attribute related_power_pin"


def test_a_path_to_no_group_fails(small):
    with pytest.raises(UcalError) as caught:
        edit(small, f"{NAND}/pin(Z)/capacitance", "1")
    assert str(caught.value) == f"path {NAND}/pin(Z)/capacitance: no group pin(Z) in cell (NAND2xp5_UCAL)"


def test_a_path_to_two_groups_fails(small):
    with pytest.raises(UcalError) as caught:
        edit(small, f"{NAND}/leakage_power()/value", "1")
    assert str(caught.value) == f"path {NAND}/leakage_power()/value: 2 groups leakage_power() in cell (NAND2xp5_UCAL)"


def test_a_complex_attribute_is_not_set(small):
    with pytest.raises(UcalError, match="capacitive_load_unit is a complex attribute"):
        edit(small, "capacitive_load_unit", "1")


def test_the_command_sets_and_deletes(tmp_path):
    out = tmp_path / "edited.lib"
    code = main(["lib", "edit", str(SMALL), "-o", str(out), "--set", f"{NAND}/pin(Y)/max_capacitance=12.5",
                 "--set", f"{NAND}/area=0.1", "--delete", f"{NAND}/pin(A)/related_power_pin"])
    assert code == 0
    cell = parse_file(out).find("cell", "NAND2xp5_UCAL")
    assert cell.find("pin", "Y").get("max_capacitance") == "12.5"
    assert cell.get("area") == "0.1"
    assert cell.find("pin", "A").attribute("related_power_pin") is None


@pytest.mark.parametrize("arguments, shown", [
    ([], "nothing to edit"),
    (["--set", f"{NAND}/pin(Z)/capacitance=1"], f"path {NAND}/pin(Z)/capacitance: no group pin(Z)"),
    (["--delete", f"{NAND}/pin(B)/related_power_pin"], "has no attribute related_power_pin"),
    (["--set", f"{NAND}/area"], f"--set {NAND}/area is not PATH=VALUE"),
])
def test_the_command_fails_in_one_line(tmp_path, capsys, arguments, shown):
    out = tmp_path / "edited.lib"
    assert main(["lib", "edit", str(SMALL), "-o", str(out), *arguments]) == 1
    err = capsys.readouterr().err
    assert err.count("\n") == 1 and err.startswith(f"ucal: {SMALL}: ") and shown in err, err
    assert not out.exists()


def test_edit_file_writes_nothing_on_an_error(tmp_path):
    out = tmp_path / "edited.lib"
    with pytest.raises(UcalError):
        edit_file(SMALL, out, [f"{NAND}/area=0.1"], [f"{NAND}/pin(B)/related_power_pin"])
    assert not out.exists()
