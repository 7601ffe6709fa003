import dataclasses
import re
from pathlib import Path

import pytest

from ucal import config
from ucal.errors import UcalError
from ucal.spice.netlist import devices, extract, ports, read_kit
from ucal.spice.pool import Job, Pool

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "spice"
RELEASE = config.load(ROOT / "cells" / "release.toml")

CELLS = {
    "AOI22xp5_ASAP7_75t_R": (["VSS", "VDD", "A1", "A2", "B2", "B1", "Y"], 8, "rvt"),
    "XNOR2xp5_ASAP7_75t_L": (["VSS", "VDD", "A", "B", "Y"], 10, "lvt"),
    "BUFx8_ASAP7_75t_SL": (["VSS", "VDD", "A", "Y"], 20, "slvt"),
}


def kit(cell):
    return read_kit(RELEASE.kit.netlist_of(cell))


def written(cell, path, shifts=None):
    """The cell's extracted netlist in a file of its own, as a deck includes it."""
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* {cell}\n\n{extract(kit(cell), cell, shifts)}")
    return path


@pytest.mark.parametrize("cell", CELLS)
def test_ports_and_devices(cell):
    expected_ports, count, flavour = CELLS[cell]
    assert ports(kit(cell), cell) == expected_ports

    found = devices(kit(cell), cell)
    assert len(found) == count
    assert sum(device.polarity == "n" for device in found) == count // 2
    for device in found:
        assert device.model == f"{'p' if device.polarity == 'p' else 'n'}mos_{flavour}"
        assert device.bulk == ("VDD" if device.polarity == "p" else "VSS")
        assert device.nfin >= 1


@pytest.mark.parametrize("cell", CELLS)
def test_extract_is_ready_for_ngspice(cell):
    text = extract(kit(cell), cell)
    lines = text.splitlines()
    assert "$" not in text
    assert not re.search(r"\bw=", text, re.IGNORECASE)
    assert not [line for line in lines if line and line[0] in "mM*+"]

    # transistors renamed, one for one
    renamed = [line.split()[0] for line in lines if line.startswith("N")]
    assert renamed == ["N" + device.name[1:] for device in devices(kit(cell), cell)]

    # every called subcircuit defined ahead of the call
    defined = []
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            defined.append(words[1])
        elif words and words[0][0] in "xX":
            assert words[-1] in defined
    assert defined[-1] == cell
    assert all(name.startswith("PM_") for name in defined[:-1])
    assert len(defined) > 1


@pytest.mark.parametrize("cell", CELLS)
def test_release_pattern_names_the_flavour_netlist(cell):
    flavour = cell.rsplit("_", 1)[-1]
    path = RELEASE.kit.netlist_of(cell)
    assert path.name == f"asap7sc7p5t_28_{flavour}.sp"
    assert cell in read_kit(path)


def test_read_kit_folds_continuations_and_caches():
    path = RELEASE.kit.netlist_of("AOI22xp5_ASAP7_75t_R")
    subcircuits = read_kit(path)
    assert read_kit(path) is subcircuits
    cell = subcircuits["AOI22xp5_ASAP7_75t_R"]
    assert cell[0].split()[:2] == [".subckt", "AOI22xp5_ASAP7_75t_R"]
    assert cell[-1].lower().startswith(".ends")
    assert not [line for line in cell if line.startswith("+")]
    assert any(line.startswith("M1 ") and "$Y=0.027" in line for line in cell)


def test_threshold_shift_on_one_device():
    cell = "AOI22xp5_ASAP7_75t_R"
    text = extract(kit(cell), cell, {"M4": 0.05})
    shifted = [line for line in text.splitlines() if "delvtrand" in line]
    assert len(shifted) == 1
    assert shifted[0].startswith("N4 ")
    assert shifted[0].endswith(" delvtrand=-0.05")


def test_threshold_shifts_keep_their_own_values():
    cell = "AOI22xp5_ASAP7_75t_R"
    text = extract(kit(cell), cell, {"M0": 0.02, "M7": 0.03})
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("N")}
    assert lines["N0"].endswith("delvtrand=-0.02")
    assert lines["N7"].endswith("delvtrand=-0.03")
    assert sum("delvtrand" in line for line in lines.values()) == 2


@pytest.mark.parametrize("shift", [float("nan"), float("inf"), "0.05", None])
def test_threshold_shift_must_be_a_number(shift):
    with pytest.raises(UcalError, match="M4"):
        extract(kit("AOI22xp5_ASAP7_75t_R"), "AOI22xp5_ASAP7_75t_R", {"M4": shift})


def test_unknown_device_in_shifts():
    with pytest.raises(UcalError, match="M8"):
        extract(kit("AOI22xp5_ASAP7_75t_R"), "AOI22xp5_ASAP7_75t_R", {"M4": 0.05, "M8": 0.05})


def test_unknown_cell():
    subcircuits = kit("AOI22xp5_ASAP7_75t_R")
    for call in (extract, ports, devices):
        with pytest.raises(UcalError, match="nokit_ASAP7_75t_R"):
            call(subcircuits, "nokit_ASAP7_75t_R")


def test_missing_kit_file_names_its_path(tmp_path):
    with pytest.raises(UcalError, match="flavour nokit"):
        RELEASE.kit.netlist_of("INVx1_ASAP7_75t_nokit")
    kit = dataclasses.replace(RELEASE.kit, flavours={**RELEASE.kit.flavours, "nokit": "NOKIT"})
    with pytest.raises(UcalError, match="asap7sc7p5t_28_nokit.sp"):
        kit.netlist_of("INVx1_ASAP7_75t_nokit")
    with pytest.raises(UcalError, match="nokit"):
        read_kit(tmp_path / "nokit.sp")


@pytest.mark.parametrize("name", ["open_subckt.sp", "leading_plus.sp"])
def test_garbled_kit_file(name):
    with pytest.raises(UcalError, match=name):
        read_kit(CASES / name)


def test_odd_devices():
    subcircuits = read_kit(CASES / "odd_devices.sp")
    with pytest.raises(UcalError, match="M0.*nfin"):
        devices(subcircuits, "NOFIN_ASAP7_75t_R")
    with pytest.raises(UcalError, match="weird_rvt"):
        devices(subcircuits, "ODDMODEL_ASAP7_75t_R")
    with pytest.raises(UcalError, match="PM_NOCALLEE%A"):
        extract(subcircuits, "NOCALLEE_ASAP7_75t_R")

    # spaces around '=' and layout fields on continuation lines
    [device] = devices(subcircuits, "SPACED_ASAP7_75t_R")
    assert (device.polarity, device.nfin) == ("p", 2)
    assert extract(subcircuits, "SPACED_ASAP7_75t_R").splitlines()[1] == "N1 Y A VDD VDD pmos_rvt L=2e-08 nfin=2"


@pytest.fixture(scope="module")
def aoi22_pool(tmp_path_factory):
    root = tmp_path_factory.mktemp("aoi22")
    cell = written("AOI22xp5_ASAP7_75t_R", root / "cell" / "aoi22.sp")
    pool = Pool(root / "run", root / "cache", osdi=RELEASE.kit.osdi_files())
    return pool, cell


@pytest.mark.parametrize("inputs, level", [
    ({"A1": 0, "A2": 0, "B1": 0, "B2": 0}, "high"),
    ({"A1": 0.7, "A2": 0.7, "B1": 0, "B2": 0}, "low"),
    ({"A1": 0, "A2": 0, "B1": 0.7, "B2": 0.7}, "low"),
    ({"A1": 0.7, "A2": 0, "B1": 0, "B2": 0.7}, "high"),
])
def test_aoi22_operating_point(aoi22_pool, inputs, level):
    pool, cell = aoi22_pool
    name = "aoi22." + "".join(str(int(volts > 0)) for volts in inputs.values())

    [result] = pool.run([aoi22_job(cell, name, inputs)])
    assert result.error is None
    if level == "high":
        assert result.values["v(y)"] == pytest.approx(0.7, abs=0.01)
    else:
        assert result.values["v(y)"] == pytest.approx(0.0, abs=0.01)


def aoi22_job(cell, name, inputs):
    deck = (CASES / "aoi22_op.sp").read_text()
    deck = deck.replace("@MODELS@", str(RELEASE.kit.path(RELEASE.corners["tt"].models)))
    deck = deck.replace("@CELL@", str(cell))
    for pin, volts in inputs.items():
        deck = deck.replace(f"@{pin}@", str(volts))
    return Job(name, deck, ["v(y)"])


def test_threshold_shift_in_ngspice(aoi22_pool, tmp_path):
    pool, fresh = aoi22_pool
    cell = "AOI22xp5_ASAP7_75t_R"
    nmos = [device.name for device in devices(kit(cell), cell) if device.polarity == "n"]
    pmos = [device.name for device in devices(kit(cell), cell) if device.polarity == "p"]
    slow_n = written(cell, tmp_path / "slow_n.sp", {name: 0.05 for name in nmos})
    slow_p = written(cell, tmp_path / "slow_p.sp", {name: 0.05 for name in pmos})

    # A1 and A2 at mid-rail, so both networks conduct and Y follows their strength
    inputs = {"A1": 0.35, "A2": 0.35, "B1": 0, "B2": 0}
    results = pool.run([aoi22_job(path, f"aoi22.mid.{index}", inputs)
                        for index, path in enumerate([fresh, slow_n, slow_p])])
    assert [result.error for result in results] == [None] * 3
    level = [result.values["v(y)"] for result in results]

    # a raised nmos threshold pulls Y up, a raised pmos threshold pulls it down
    assert level[1] > level[0] + 0.01
    assert level[2] < level[0] - 0.01
