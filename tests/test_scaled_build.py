"""The scaled view as make builds it, against direct aged runs whose transient step is proven small enough."""

from pathlib import Path

import pytest

from ucal import config
from ucal.ageing import fit as fitting
from ucal.ageing.run import arc_key, read_fresh
from ucal.ageing.stress import load as load_stress
from ucal.build import library_path
from ucal.char import decks, logic, run
from ucal.char.views import View
from ucal.spice.pool import Job, Pool

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
NAND2 = ("NAND2xp5_ASAP7_75t_R", logic.Arc("B", "Y", (("A", 1),), "negative_unate"))
INVERTER = ("INVx1_ASAP7_75t_R", logic.Arc("A", "Y", (), "negative_unate"))
TABLE = "cell_fall"
# The scaled report's worst midpoint (NAND2xp5 at 240 ps and 1.08 fF), and points off the midpoints between 160 and
# 320 ps, where the delay bends and the lookup misses more.
POINTS = ((NAND2, 240.0, 1.08), (NAND2, 220.0, 1.08), (NAND2, 240.0, 0.9), (INVERTER, 220.0, 1.8), (INVERTER, 240.0, 1.8))
NAMES = [f"{cell.split('_')[0]}-{slew:g}ps-{load:g}fF" for (cell, _), slew, load in POINTS]
HALVINGS = 4
SETTLED_PS = 0.01  # the most that the last halving of the step may move the delay


@pytest.fixture(scope="module")
def inputs():
    """The release and its stress file, read once for every point."""
    release = config.load(ROOT / "cells" / "release.toml")
    return release, load_stress(ROOT / "stress" / "eol.toml", lambda cell: run.kit_cell(release.kit, cell))


def halved(job, times) -> Job:
    """The deck with its maximum step halved the given number of times, and nothing else changed."""
    lines = job.deck.splitlines()
    found = [at for at, line in enumerate(lines) if line.startswith(".tran")]
    assert len(found) == 1 and len(lines[found[0]].split()) == 5, job.deck
    words = lines[found[0]].split()
    words[4] = f"{float(words[4]) / 2**times:.6e}"
    lines[found[0]] = " ".join(words)
    return Job(f"{job.name}.half{times}", "\n".join(lines) + "\n", job.measures, group=job.group)


@pytest.fixture(scope="module")
def runs(tmp_path_factory, inputs):
    """{(cell, slew ps, load fF): [cell_fall in ps at the decks' own step and at each halving]} on the aged netlist
    that ucal fit writes for the scaled view, each run from the deck that the decks build."""
    folder = tmp_path_factory.mktemp("scaled_build")
    release, stress = inputs
    aged = {cell: run.prepare(release, release.cell(cell), release.corners["tt"], View("scaled", "tt", stress), folder).setup
            for cell in {cell for (cell, _), _, _ in POINTS}}
    jobs = [halved(decks.delay_job(aged[cell], arc, slew * 1e-12, load * 1e-15), times)
            for (cell, arc), slew, load in POINTS for times in range(HALVINGS + 1)]
    results = Pool(folder / "run", folder / "cache", osdi=release.kit.osdi_files()).run(jobs)
    assert not any(result.error for result in results), [result.error for result in results if result.error]
    count = HALVINGS + 1
    found = {}
    for at, ((cell, arc), slew, load) in enumerate(POINTS):
        values = [decks.delay_values(aged[cell], arc, result.values) for result in results[at * count:(at + 1) * count]]
        assert not any(isinstance(value, str) for value in values), values
        found[cell, slew, load] = [value[TABLE] * 1e12 for value in values]
    return found


def scaled_lookup(stress, cell, arc, slew, load) -> float:
    """The bilinear lookup in ps of the scaled per-cell file that make wrote, at a slew in ps and a load in fF."""
    path = library_path(BUILD, View("scaled", "tt", stress), cell)
    assert path.is_file(), f"{path} is missing: make builds the scaled view before pytest runs"
    scaled = read_fresh(path, cell)
    _, table = scaled.table(arc_key(arc), TABLE)
    return table.at(slew / scaled.time_ps, load / scaled.load_ff) * scaled.time_ps


@pytest.mark.parametrize("point", POINTS, ids=NAMES)
def test_the_scaled_lookup_is_within_the_gate_of_a_settled_aged_run(inputs, runs, point):
    """The gate's 5% or 2 ps, against the aged run at the finest step, once the last halving moved it by under 0.01 ps."""
    (cell, arc), slew, load = point
    delays = runs[cell, slew, load]
    assert abs(delays[-1] - delays[-2]) < SETTLED_PS, f"not settled after {HALVINGS} halvings of the step: {delays}"
    aged, scaled = delays[-1], scaled_lookup(inputs[1], cell, arc, slew, load)
    limit = fitting.limit(aged)
    when = f" when {arc.when}" if arc.side else ""
    assert abs(scaled - aged) <= limit, (f"{cell} {arc.pin} to {arc.output}{when} {TABLE} at {slew:g} ps, {load:g} fF: "
                                         f"scaled {scaled:.4g} ps, aged {aged:.4g} ps, error {abs(scaled - aged):.3g} ps past the limit {limit:.4g} ps")


@pytest.mark.parametrize("point", POINTS, ids=NAMES)
def test_the_decks_own_step_is_settled_there(runs, point):
    """Halving the step that the decks choose moves the delay by under 0.01 ps, so the gate's own runs need no finer one."""
    (cell, _), slew, load = point
    delays = runs[cell, slew, load]
    assert abs(delays[1] - delays[0]) < SETTLED_PS, f"the decks' step gives {delays[0]:.4f} ps and its half {delays[1]:.4f} ps"
