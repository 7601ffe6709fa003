import dataclasses
import json
import math
from pathlib import Path

import pytest

from conftest import one_line
from ucal import cli, config
from ucal.ageing import derive
from ucal.ageing.stress import Stress, Stressed, load, text
from ucal.build import library_path, netlists_folder
from ucal.char import run
from ucal.char.views import View
from ucal.errors import UcalError
from ucal.spice import netlist

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "stress"
AOI22 = "AOI22xp5_ASAP7_75t_R"
INVERTER = "INVx1_ASAP7_75t_R"


@pytest.fixture(scope="module")
def release():
    return config.load(ROOT / "cells" / "release.toml")


@pytest.fixture(autouse=True)
def quiet(monkeypatch):
    monkeypatch.setattr(run.Progress, "interval_s", math.inf)


def read(release, path):
    return load(path, lambda cell: run.kit_cell(release.kit, cell))


def devices(release, cell):
    return netlist.devices(netlist.read_kit(release.kit.netlist_of(cell)), cell)


# reading

def test_a_good_file_reads_with_its_shifts_held_states_and_devices(release):
    stress = read(release, CASES / "good.toml")
    assert stress.name == "case_40mV"
    assert stress.shift_v == {"p": 0.040, "n": 0.010}
    assert stress.cells[AOI22] == Stressed({"A1": 0, "A2": 1, "B2": 0, "B1": 0}, ("M4", "M5", "M1"))


@pytest.mark.parametrize("case, where, words", [
    ("unknown_cell", ":9:", ["unknown cell NOCELL_ASAP7_75t_R"]),
    ("unknown_device", ":11:", ["INVx1_ASAP7_75t_R has no transistor M9"]),
    ("negative_shift", ":3:", ["pmos shift -0.04 V is negative"]),
    ("millivolt_shift", ":3:", ["pmos shift 40 V is not below 0.5 V"]),
    ("missing_shift", ":3:", ["no nmos shift"]),
    ("no_shift", "", ["shift_v is missing"]),
    ("garbled", "line 10", ["garbled.toml"]),
    ("garbled_held", ":10:", ["'A:0'"]),
    ("wrong_pins", ":6:", ["A1, A2, B2", "A1, A2, B2, B1"]),
    ("unknown_key", ":11:", ["unknown key hold"]),
])
def test_a_faulty_stress_file_fails_with_its_file_and_line(release, case, where, words):
    with pytest.raises(UcalError) as error:
        read(release, CASES / f"{case}.toml")
    message = str(error.value)
    assert message.startswith(str(CASES / f"{case}.toml")) and where in message and "\n" not in message, message
    for word in words:
        assert word in message, message


def test_a_missing_stress_file_fails_with_its_path(release, tmp_path):
    with pytest.raises(UcalError, match="nothing.toml"):
        read(release, tmp_path / "nothing.toml")


def test_the_written_file_reads_back_the_same(release, tmp_path):
    stress = read(release, CASES / "good.toml")
    path = tmp_path / "again.toml"
    path.write_text(text(stress, "ucal stress derive --name case_40mV --pmos 0.04 --nmos 0.01 -o again.toml"))
    again = read(release, path)
    assert (again.name, again.shift_v, again.cells) == (stress.name, stress.shift_v, stress.cells)
    assert path.read_text().startswith("# Written by `ucal stress derive --name case_40mV")


# shifts of each view

def test_the_aged_view_shifts_every_device_by_its_polarity_and_the_state_view_only_those_listed(release):
    stress = read(release, CASES / "good.toml")
    found = devices(release, AOI22)
    polarity = {device.name: device.polarity for device in found}
    aged = stress.shifts("aged", AOI22, found)
    assert aged == {name: 0.040 if kind == "p" else 0.010 for name, kind in polarity.items()}
    assert stress.shifts("state", AOI22, found) == {"M4": 0.040, "M5": 0.040, "M1": 0.010}
    assert stress.shifts("fresh", AOI22, found) == {}


def test_a_zero_shift_leaves_the_device_unshifted(release):
    stress = dataclasses.replace(read(release, CASES / "good.toml"), shift_v={"p": 0.050, "n": 0.0})
    shifted = stress.shifts("aged", AOI22, devices(release, AOI22))
    assert sorted(shifted) == ["M4", "M5", "M6", "M7"]


def test_the_state_view_of_a_cell_the_file_lacks_is_an_error(release):
    stress = read(release, CASES / "good.toml")
    with pytest.raises(UcalError, match="no held state for XNOR2xp5_ASAP7_75t_L"):
        stress.shifts("state", "XNOR2xp5_ASAP7_75t_L", devices(release, "XNOR2xp5_ASAP7_75t_L"))


# names

def test_the_stress_name_goes_into_every_corner_folder_and_library_name():
    stress = Stress("eol", {"p": 0.05, "n": 0.0}, {}, Path("stress/eol.toml"))
    aged = View("aged", "tt", stress)
    assert aged.signoff_corner == "tt_aged_eol"
    assert netlists_folder("build", aged) == Path("build/netlists/tt_aged_eol")
    assert library_path("build", aged, AOI22) == Path(f"build/lib/aged/{AOI22}.tt_eol.lib")
    assert aged.library_name(AOI22) == f"ucal_aged_tt_eol_{AOI22}"
    assert aged.merged_name == "ucal_aged_tt_eol"
    assert View("state", "tt", stress).signoff_corner == "tt_state_eol"
    assert library_path("build", View("fresh", "tt"), AOI22) == Path(f"build/lib/fresh/{AOI22}.tt.lib")
    other = View("aged", "tt", dataclasses.replace(stress, name="10y"))
    assert netlists_folder("build", other) != netlists_folder("build", aged)
    assert library_path("build", other, AOI22) != library_path("build", aged, AOI22)


@pytest.mark.parametrize("name, stress, words", [("aged", None, "needs a stress file"), ("fresh", "x", "takes no stress"),
                                                  ("scaled", None, "needs a stress file"), ("worn", "x", "no view worn")])
def test_a_view_without_its_stress_or_of_an_unknown_name_is_refused(name, stress, words):
    with pytest.raises(UcalError, match=words):
        View(name, "tt", Stress("x", {}, {}, Path("x")) if stress else None)


def test_the_scaled_view_is_not_characterised(capsys):
    """It is made from the fresh view by ucal fit and ucal scaled, and its netlists are the aged view's."""
    root = Path(__file__).resolve().parents[1]
    code = cli.main(["char", "--view", "scaled", "--stress", str(root / "stress" / "eol.toml"), "--release", str(root / "cells" / "release.toml")])
    assert code == 1
    assert capsys.readouterr().err.strip() == "ucal: the scaled view is not characterised: ucal fit and ucal scaled make it from the fresh view"


# derivation

@pytest.fixture(scope="module")
def derived(release, tmp_path_factory):
    build = tmp_path_factory.mktemp("derive")
    return derive.derive(release, "tt", build, "case", {"p": 0.05, "n": 0.0},
                         cells=[AOI22, "XNOR2xp5_ASAP7_75t_L", "BUFx8_ASAP7_75t_SL"])


def pmos_of(release, cell, names):
    polarity = {device.name: device.polarity for device in devices(release, cell)}
    return sorted(name for name in names if polarity[name] == "p")


def test_every_input_low_stresses_every_pmos_of_aoi22(release, derived):
    entry = derived.cells[AOI22]
    assert entry.held == {"A1": 0, "A2": 0, "B2": 0, "B1": 0}
    assert sorted(entry.devices) == pmos_of(release, AOI22, [device.name for device in devices(release, AOI22)])


def test_every_input_low_leaves_the_pmos_of_an_inner_stage_off(release, derived):
    """XNOR2's inner inverter drives its PMOS's gate high, and BUFx8's first stage turns the output stage's PMOS off
    while its own PMOS and the output stage's NMOS are stressed."""
    xnor = pmos_of(release, "XNOR2xp5_ASAP7_75t_L", derived.cells["XNOR2xp5_ASAP7_75t_L"].devices)
    assert xnor == ["M5", "M6", "M7", "M8"]
    buffer = derived.cells["BUFx8_ASAP7_75t_SL"].devices
    assert pmos_of(release, "BUFx8_ASAP7_75t_SL", buffer) == ["M10", "M11"]
    assert len(buffer) == 10


def terminal_values(setup, device, nodes, drain, gate, source):
    volts = {name: 0.0 for name in nodes}
    for terminal, value in ((device.drain, drain), (device.source, source), (device.gate, gate)):
        volts[derive.node(setup, terminal)] = value
    return {f"node{at}": volts[name] for at, name in enumerate(nodes)}


@pytest.mark.parametrize("polarity, margin, stressed", [("p", 1e-6, True), ("p", -1e-6, False), ("n", 1e-6, True), ("n", -1e-6, False)])
def test_the_rule_takes_a_device_just_past_half_the_supply_and_not_one_just_short(release, tmp_path, polarity, margin, stressed):
    """The source is the higher channel terminal of a PMOS and the lower of an NMOS, so the drain and source are given
    in the order that makes the netlist's drain the source."""
    cell = run.operating_point(release.kit, release.cell(INVERTER), release.corners["tt"], "fresh", tmp_path)
    setup, found = cell.setup, devices(release, INVERTER)
    device = next(device for device in found if device.polarity == polarity)
    _, nodes = derive.stress_job(setup, [device], {"A": 0})
    half = setup.vdd / 2
    if polarity == "p":
        values = terminal_values(setup, device, nodes, drain=0.7, gate=0.7 - half - margin, source=0.6)
    else:
        values = terminal_values(setup, device, nodes, drain=0.0, gate=half + margin, source=0.1)
    assert derive.stressed(setup, [device], nodes, values) == ([device.name] if stressed else [])


# command line

def test_char_of_a_stressed_view_without_its_stress_file_fails_in_one_line(capsys, tmp_path):
    one_line(capsys, cli.main(["char", "--view", "aged", "--build", str(tmp_path)]), "--stress")


def test_char_with_a_faulty_stress_file_names_the_file(capsys, tmp_path):
    one_line(capsys, cli.main(["char", "--view", "aged", "--stress", str(CASES / "unknown_device.toml"), "--build", str(tmp_path)]),
             "unknown_device.toml:11")


@pytest.mark.parametrize("pmos", ["-0.05", "0.5", "nan"])
def test_derive_refuses_a_shift_below_zero_or_at_its_cap(capsys, tmp_path, pmos):
    code = cli.main(["stress", "derive", "--name", "x", "--pmos", pmos, "--nmos", "0", "-o", str(tmp_path / "x.toml"), "--build", str(tmp_path)])
    one_line(capsys, code, f"--pmos {float(pmos):g}")
    assert not (tmp_path / "x.toml").exists()


def test_every_release_cell_s_aged_netlist_shifts_exactly_its_pmos_and_the_state_view_the_listed_ones(release):
    """The L and SL cells' PMOS (pmos_lvt, pmos_slvt) are shifted as the R cells' are."""
    stress = read(release, ROOT / "stress" / "eol.toml")
    for entry in release.cells:
        found = devices(release, entry.name)
        pmos = {device.name for device in found if device.polarity == "p"}
        assert {device.model.split("_")[0] for device in found} == {"pmos", "nmos"}, entry.name
        text = netlist.extract(netlist.read_kit(release.kit.netlist_of(entry.name)), entry.name, stress.shifts("aged", entry.name, found))
        assert {"M" + line.split()[0][1:] for line in text.splitlines() if line.endswith("delvtrand=-0.05")} == pmos, entry.name
        listed = {name for name in stress.cells[entry.name].devices if name in pmos}
        assert set(stress.shifts("state", entry.name, found)) == listed, entry.name


def test_derive_check_fails_on_a_file_that_differs_and_names_its_line(capsys, tmp_path, release):
    path = tmp_path / "inverter.toml"
    args = ["stress", "derive", "--build", str(tmp_path / "build"), "-o", str(path), INVERTER]
    assert cli.main(args + ["--name", "eol", "--pmos", "0.05", "--nmos", "0"]) == 0
    assert cli.main(args + ["--check"]) == 0
    capsys.readouterr()
    path.write_text(path.read_text().replace('devices = ["M1"]', "devices = []"))
    one_line(capsys, cli.main(args + ["--check"]), str(path), "line 9")


# the aged view of one cell

def test_the_aged_view_writes_its_netlist_where_signoff_reads_it_with_the_shift_on_each_pmos(release, tmp_path):
    small = dataclasses.replace(release, slews_ps=[5.0, 40.0], loads=3, max_capacitance_step=2)
    stress = read(release, ROOT / "stress" / "eol.toml")
    assert run.characterise(small, "aged", "tt", tmp_path, cells=[INVERTER], stress=stress) == {}
    lines = (tmp_path / "netlists" / "tt_aged_eol" / f"{INVERTER}.sp").read_text().splitlines()
    assert lines[0].endswith(", stress eol (eol.toml): M1+50mV")
    shifted = [line.split()[0] for line in lines if line.endswith("delvtrand=-0.05")]
    assert shifted == ["N1"] and [device.polarity for device in devices(release, INVERTER) if device.name == "M1"] == ["p"]
    library = (tmp_path / "lib" / "aged" / f"{INVERTER}.tt_eol.lib").read_text()
    assert f"library (ucal_aged_tt_eol_{INVERTER})" in library
    record = json.loads((tmp_path / "lib" / "aged" / f"{INVERTER}.tt_eol.leakage.json").read_text())
    assert record["corner"] == "tt_aged_eol" and [state["when"] for state in record["states"]] == ["!A", "A"]


# netlists of a signoff configuration

def signoff_config(tmp_path, cells):
    path = tmp_path / "aged.toml"
    path.write_text(f'[[corner]]\nname = "tt_aged_eol"\n[[corner]]\nname = "tt_state_eol"\n[library]\ncells = {cells!r}\n'
                    f'netlist = "{tmp_path}/netlists/{{corner}}/{{cell}}.sp"\n'.replace("'", '"'))
    return path


def test_netlists_pass_when_every_corner_has_every_cell(capsys, tmp_path):
    for corner in ("tt_aged_eol", "tt_state_eol"):
        for cell in (AOI22, INVERTER):
            (tmp_path / "netlists" / corner).mkdir(parents=True, exist_ok=True)
            (tmp_path / "netlists" / corner / f"{cell}.sp").write_text("* netlist\n")
    assert cli.main(["netlists", str(signoff_config(tmp_path, [AOI22, INVERTER]))]) == 0
    assert "4 netlists present" in capsys.readouterr().out


def test_netlists_fail_on_one_missing_and_name_it(capsys, tmp_path):
    for corner in ("tt_aged_eol", "tt_state_eol"):
        (tmp_path / "netlists" / corner).mkdir(parents=True)
        (tmp_path / "netlists" / corner / f"{AOI22}.sp").write_text("* netlist\n")
    (tmp_path / "netlists" / "tt_aged_eol" / f"{INVERTER}.sp").write_text("* netlist\n")
    code = cli.main(["netlists", str(signoff_config(tmp_path, [AOI22, INVERTER]))])
    one_line(capsys, code, "1 netlists are missing", f"tt_state_eol/{INVERTER}.sp")


@pytest.mark.parametrize("text, words", [("[library\n", "aged.toml"), ("[library]\ncells = []\n", "needs [library] netlist"),
                                         ('[[corner]]\nname = "tt"\n[library]\ncells = ["X"]\nnetlist = "{view}/{cell}.sp"\n', "{view}")])
def test_netlists_fail_on_a_garbled_or_empty_configuration(capsys, tmp_path, text, words):
    path = tmp_path / "aged.toml"
    path.write_text(text)
    one_line(capsys, cli.main(["netlists", str(path)]), words)
