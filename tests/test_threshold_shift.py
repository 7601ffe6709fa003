"""The threshold shift that the netlist code places, measured on one PMOS and one NMOS of the kit card."""

import statistics
from pathlib import Path

import pytest

from ucal import config
from ucal.ageing import threshold
from ucal.ageing.stress import load
from ucal.char import header
from ucal.errors import UcalError
from ucal.kit import shipped_header
from ucal.spice.pool import Pool

ROOT = Path(__file__).resolve().parents[1]
STRESS = ROOT / "tests" / "cases" / "stress" / "pmos_50mV.toml"
SHIFT = 0.050
NAMES = {"p": "PMOS", "n": "NMOS"}


def no_cell(cell):
    raise UcalError(f"{cell} is not a cell of this case")


@pytest.fixture(scope="module")
def release():
    return config.load(ROOT / "cells" / "release.toml")


def probe(release, polarity):
    """The device at the tt corner, with the supply and temperature of the shipped RVT header."""
    corner = release.corners["tt"]
    head = header.read(shipped_header(release.kit.path(corner.header, flavour="R")))
    return threshold.Probe(polarity, release.kit.path(corner.models), head.vdd, head.temperature)


@pytest.fixture(scope="module")
def measured(release, tmp_path_factory):
    """Each polarity with 50 mV placed directly, and in the aged view of a stress file with 50 mV on the PMOS only."""
    folder = tmp_path_factory.mktemp("threshold")
    stress = load(STRESS, no_cell)
    cases = {}
    for polarity in NAMES:
        device = probe(release, polarity)
        cases[f"{polarity}.direct"] = (device, {each.name: SHIFT for each in device.devices()})
        cases[f"{polarity}.aged"] = (device, stress.shifts("aged", device.cell, device.devices()))
    pool = Pool(folder / "run", folder / "cache", workers=2, osdi=release.kit.osdi_files())
    return threshold.measure(pool, cases)


# measured in ngspice

@pytest.mark.parametrize("polarity", NAMES)
def test_a_shift_placed_directly_moves_the_gate_voltage_by_50_mv(measured, polarity):
    shift = measured[f"{polarity}.direct"]
    assert shift.within(SHIFT), shift.text(NAMES[polarity], SHIFT)


@pytest.mark.parametrize("polarity, wanted", [("p", SHIFT), ("n", 0.0)])
def test_the_aged_view_moves_the_pmos_and_leaves_the_nmos(measured, polarity, wanted):
    """An unshifted device measures exactly as fresh at every offset, so it has no spread of its own. Both
    polarities are judged with the tolerance of their direct 50 mV shift."""
    shift, reference = measured[f"{polarity}.aged"], measured[f"{polarity}.direct"]
    assert shift.within(wanted, reference), shift.text(NAMES[polarity], wanted, reference)


# judging

SPREAD = (1, -1, 2, -2, 3, -3, 1, -1)  # steps about the centre, in units of scale


def made(shifts, fresh=0.25):
    return threshold.Shift(tuple(fresh for _ in shifts), tuple(fresh + shift for shift in shifts))


def noisy(centre, scale=1e-5):
    return made([centre + scale * step for step in SPREAD])


@pytest.mark.parametrize("side", [1, -1])
def test_a_shift_just_inside_the_tolerance_passes_and_just_past_it_fails(side):
    tolerance = noisy(SHIFT).tolerance
    assert noisy(SHIFT + side * 0.99 * tolerance).within(SHIFT)
    assert not noisy(SHIFT + side * 1.01 * tolerance).within(SHIFT)


@pytest.mark.parametrize("side", [1, -1])
def test_a_shift_without_spread_is_judged_by_its_reference(side):
    reference = noisy(SHIFT)
    assert made([side * 0.99 * reference.tolerance] * 8).within(0.0, reference)
    assert not made([side * 1.01 * reference.tolerance] * 8).within(0.0, reference)


def test_a_zero_spread_is_undecided():
    with pytest.raises(UcalError, match="undecided: the 8 step offsets measured the same shift 50.0000 mV"):
        made([SHIFT] * 8).within(SHIFT)


def test_a_spread_under_a_microvolt_counts_as_zero():
    unit = threshold.ZERO_SPREAD_V / statistics.stdev(SPREAD)
    assert noisy(SHIFT, 1.01 * unit).within(SHIFT)
    with pytest.raises(UcalError, match="undecided"):
        noisy(SHIFT, 0.99 * unit).within(SHIFT)


def test_a_tolerance_just_past_its_cap_is_undecided():
    unit = threshold.MAX_TOLERANCE_V / (threshold.SIGMAS * statistics.stdev(SPREAD))
    assert noisy(SHIFT, 0.99 * unit).within(SHIFT)
    with pytest.raises(UcalError, match="too noisy"):
        noisy(SHIFT, 1.01 * unit).within(SHIFT)


def test_a_tolerance_as_large_as_the_shift_is_undecided():
    """A shift of 0.5 mV, so that the tolerance reaches it below the cap."""
    small = 0.0005
    unit = small / (threshold.SIGMAS * statistics.stdev(SPREAD))
    assert noisy(small, 0.99 * unit).within(small)
    with pytest.raises(UcalError, match="cannot tell a shift from none"):
        noisy(small, 1.01 * unit).within(small)


def test_the_message_gives_the_shift_the_noise_and_the_tolerance_in_mv():
    assert noisy(-SHIFT).text("PMOS", SHIFT) == ("PMOS shift measured -50.000 mV, wanted 50 mV within 0.1035 mV "
                                                 "(5 times the noise 0.0207 mV of 8 step offsets)")


# measures

LOG = "".join(f"vgate_{offset}             =  2.31{offset}000e-01\n" for offset in threshold.OFFSETS)


def stand_in(release, folder, log):
    """The pool result of a PMOS run whose ngspice is a script that prints log."""
    (folder / "canned.log").write_text(log)
    ngspice = folder / "ngspice"
    ngspice.write_text(f'#!/bin/sh\n[ "$1" = -v ] && echo "ngspice stand-in" && exit 0\ncat "{folder / "canned.log"}"\n')
    ngspice.chmod(0o755)
    [result] = Pool(folder / "run", folder / "cache", ngspice=str(ngspice)).run([probe(release, "p").job("fresh")])
    return result


def test_a_whole_log_gives_every_gate_voltage(release, tmp_path):
    found = threshold.gate_voltages(stand_in(release, tmp_path, LOG))
    assert found == pytest.approx([0.231 + 0.0001 * offset for offset in threshold.OFFSETS], abs=1e-12)


@pytest.mark.parametrize("log, words", [
    (LOG.replace("vgate_3 ", "vgate_x "), "measure vgate_3 missing"),
    (LOG.replace("2.313000e-01", "2.31300O-01"), "measure vgate_3 is 2.31300O-01, not a finite number"),
    (LOG.replace("vgate_3             =  2.313000e-01", "Error: measure  vgate_3  when(WHEN) : out of interval\n"
                 " meas dc vgate_3 when current=3.000000e-07 failed!"), "measure vgate_3 failed"),
])
def test_a_missing_garbled_or_failed_measure_fails_in_one_line(release, tmp_path, log, words):
    with pytest.raises(UcalError, match=words) as error:
        threshold.gate_voltages(stand_in(release, tmp_path, log))
    assert "\n" not in str(error.value)


# inputs

def test_a_polarity_other_than_p_or_n_fails():
    with pytest.raises(UcalError, match="polarity 'x' is not p or n"):
        threshold.Probe("x", Path("models.pm"), 0.7, 25.0)


def test_no_case_may_be_named_fresh(release):
    with pytest.raises(UcalError, match="no case may take it"):
        threshold.measure(None, {"fresh": (probe(release, "p"), {})})
