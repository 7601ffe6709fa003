"""How a PMOS threshold shift moves a delay, run on the fresh flow's decks."""

from pathlib import Path

import pytest

from ucal import config
from ucal.ageing.stress import load
from ucal.char import decks, logic, run
from ucal.char.views import View
from ucal.spice.pool import Pool

ROOT = Path(__file__).resolve().parents[1]
CELL = "AOI22xp5_ASAP7_75t_R"


@pytest.fixture(scope="module")
def delays(tmp_path_factory):
    """A1 of AOI22xp5 with A2=1, B1=B2=0, at 320 ps and 0.36 fF: fresh, and in the aged view of the committed stress
    file, whose netlist is made as ucal char makes it."""
    folder = tmp_path_factory.mktemp("ageing")
    release = config.load(ROOT / "cells" / "release.toml")
    stress = load(ROOT / "stress" / "eol.toml", lambda cell: run.kit_cell(release.kit, cell))
    corner = release.corners["tt"]
    cells = {name: run.prepare(release, release.cell(CELL), corner, View(name, "tt", stress if name != "fresh" else None), folder)
             for name in ("fresh", "aged")}
    arc = logic.Arc("A1", "Y", (("A2", 1), ("B2", 0), ("B1", 0)), "negative_unate")
    jobs = {name: decks.delay_job(cell.setup, arc, 320e-12, 0.36e-15) for name, cell in cells.items()}
    results = Pool(folder / "run", folder / "cache", osdi=release.kit.osdi_files()).run(list(jobs.values()))
    assert not any(result.error for result in results)
    return {name: decks.delay_values(cells[name].setup, arc, result.values) for name, result in zip(jobs, results)}


def test_a_pmos_shift_slows_the_rising_output(delays):
    """Y rises through the PMOS, about 1.5 times slower aged; a shift on the NMOS would leave it nearly unchanged."""
    fresh, aged = delays["fresh"]["cell_rise"] * 1e12, delays["aged"]["cell_rise"] * 1e12
    assert aged > 1.3 * fresh, f"AOI22xp5 A1 to Y rising: aged {aged:.2f} ps is {aged / fresh:.3f} times fresh {fresh:.2f} ps, wanted above 1.3 times"


def test_a_pmos_shift_speeds_up_the_falling_output(delays):
    """Design review R11 and C2: the weaker pull-up fights the pull-down for less time,
    so an aged falling output is faster, and a late-only derate leaves hold paths optimistic."""
    ratio = delays["aged"]["cell_fall"] / delays["fresh"]["cell_fall"]
    assert 0.80 < ratio < 0.95
