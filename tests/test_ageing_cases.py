"""Cases from the design reviews that rest on how a PMOS threshold shift moves a delay, run on the fresh flow's decks."""

import dataclasses
from pathlib import Path

import pytest

from ucal import config
from ucal.char import decks, logic, run
from ucal.spice import netlist
from ucal.spice.pool import Pool

ROOT = Path(__file__).resolve().parents[1]
CELL = "AOI22xp5_ASAP7_75t_R"


@pytest.fixture(scope="module")
def delays(tmp_path_factory):
    """A1 of AOI22xp5 with A2=1, B1=B2=0, at 320 ps and 0.36 fF: fresh, and with 50 mV on every PMOS."""
    folder = tmp_path_factory.mktemp("ageing")
    release = config.load(ROOT / "cells" / "release.toml")
    cell = run.prepare(release, release.cell(CELL), release.corners["tt"], "fresh", folder)
    subcircuits = netlist.read_kit(release.kit.netlist_of(CELL))
    shifts = {device.name: 0.050 for device in netlist.devices(subcircuits, CELL) if device.polarity == "p"}
    aged = folder / "aged.sp"
    aged.write_text(netlist.extract(subcircuits, CELL, shifts))
    setups = {"fresh": cell.setup, "aged": dataclasses.replace(cell.setup, view="aged", netlist=aged.resolve())}
    arc = logic.Arc("A1", "Y", (("A2", 1), ("B2", 0), ("B1", 0)), "negative_unate")
    jobs = {view: decks.delay_job(setup, arc, 320e-12, 0.36e-15) for view, setup in setups.items()}
    results = Pool(folder / "run", folder / "cache", osdi=release.kit.osdi_files()).run(list(jobs.values()))
    assert not any(result.error for result in results)
    return {view: decks.delay_values(setups[view], arc, result.values) for view, result in zip(jobs, results)}


def test_a_pmos_shift_slows_the_rising_output(delays):
    assert delays["aged"]["cell_rise"] > 1.3 * delays["fresh"]["cell_rise"]


def test_a_pmos_shift_speeds_up_the_falling_output(delays):
    """Design review R11 and second review case 2: the weaker pull-up fights the pull-down for less time,
    so an aged falling output is faster, and a late-only derate leaves hold paths optimistic."""
    ratio = delays["aged"]["cell_fall"] / delays["fresh"]["cell_fall"]
    assert 0.80 < ratio < 0.95
