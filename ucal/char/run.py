"""Characterisation of a view: netlists, truth tables, arcs, then every table in one pool."""

import dataclasses
import sys
from pathlib import Path

from ..errors import UcalError
from ..kit import read_lef, shipped_header
from ..spice import netlist as netlists
from ..spice.pool import Pool
from . import decks, header as headers, logic
from .library import cell_group, library_group, write_library

SETTLE_ATTEMPTS = 3
SUPPLIES = ("VDD", "VSS")


@dataclasses.dataclass
class Cell:
    entry: object
    setup: decks.Setup
    area: float
    slews: list
    loads: list
    max_capacitance: float
    header: object  # the shipped header's Group, which the written library copies
    table: list = dataclasses.field(default_factory=list)
    function: str = ""
    arcs: list = dataclasses.field(default_factory=list)
    tables: dict = dataclasses.field(default_factory=dict)  # (arc, kind) -> {(slew, load): seconds}
    capacitance: dict = dataclasses.field(default_factory=dict)  # pin -> {rise_capacitance: [farads of each state], ...}
    leakage: list = dataclasses.field(default_factory=list)  # [decks.Leakage], one a state
    misses: list = dataclasses.field(default_factory=list)
    refused: str | None = None  # why the cell is not characterised, for its kind


def prepare(release, entry, corner, view, build):
    """The cell's netlist for this view and what its decks share."""
    kit = release.kit
    source = kit.netlist_of(entry.name)
    subcircuits = netlists.read_kit(source)
    netlist = build / "netlists" / corner.name / f"{entry.name}.sp"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text(f"* {entry.name} from {source.name}, {view} view\n" + netlists.extract(subcircuits, entry.name))
    ports = netlists.ports(subcircuits, entry.name)
    macro = read_lef(kit.path(kit.lef, entry.name), entry.name)
    signals = [port for port in ports if port.upper() not in SUPPLIES]
    if sorted(signals) != sorted(macro.directions):
        raise UcalError(f"{entry.name}: the netlist's ports {signals} are not the LEF's pins {sorted(macro.directions)}")
    outputs = [pin for pin in signals if macro.directions[pin] == "output"]
    inputs = [pin for pin in signals if macro.directions[pin] == "input"]
    if len(outputs) != 1 or len(inputs) + 1 != len(signals):
        raise UcalError(f"{entry.name}: Ucal characterises cells with one output and only inputs besides it")
    shipped = shipped_header(kit.path(corner.header, entry.name))
    head = headers.read(shipped, corner.header)
    setup = decks.Setup(entry.name, view, netlist.resolve(), kit.path(corner.models).resolve(), ports, inputs, outputs[0], head.vdd, head.temperature,
                        head.thresholds, entry.first_load_ff * 1e-15)
    loads = [load * 1e-15 for load in release.loads_ff(entry)]
    return Cell(entry, setup, macro.area, [slew * 1e-12 for slew in release.slews_of(entry)], loads,
                release.max_capacitance_ff(entry) * 1e-15, shipped)


@dataclasses.dataclass
class Tally:
    """Counts of the pool's runs, for the report of the characterisation."""

    jobs: int = 0
    cached: int = 0
    failed: int = 0

    def __call__(self, done, total, result):
        self.jobs += 1
        self.cached += result.cached
        self.failed += result.error is not None


def truth_tables(cells, pool, progress=None):
    """The truth table of each cell, or why it is refused: no input, or an output that holds state."""
    runnable = []
    for cell in cells:
        if cell.setup.inputs:
            runnable.append(cell)
        else:
            cell.refused = f"{cell.setup.cell} has no input"
    jobs = [job for cell in runnable for job in (decks.truth_job(cell.setup), decks.storage_job(cell.setup))]
    results = pool.run(jobs, progress)
    for cell, truth, storage in zip(runnable, results[0::2], results[1::2]):
        if truth.error or storage.error:
            cell.misses += [f"{what}: {result.error}" for what, result in (("truth table", truth), ("storage check", storage)) if result.error]
            continue
        cell.table, misses = decks.truth_values(cell.setup, truth.values)
        held, unsettled = decks.storage_values(cell.setup, cell.table, storage.values)
        if held:
            cell.refused = held
            continue
        cell.misses += [f"truth table: {miss}; see {truth.deck_path}" for miss in misses]
        cell.misses += [f"storage check: {miss}; see {storage.deck_path}" for miss in unsettled]
        if cell.misses:
            continue
        try:
            cell.function = logic.function(cell.setup.inputs, cell.table, cell.setup.output)
            cell.arcs = logic.arcs(cell.setup.inputs, cell.table, cell.setup.output)
        except UcalError as error:
            cell.misses.append(f"truth table: {error}")


def leakages(cells, pool, progress=None):
    """Each state's leakage from the supply and from the inputs, for cells with a truth table."""
    jobs = [decks.leakage_job(cell.setup, [vector for vector, _ in cell.table]) for cell in cells]
    for cell, result in zip(cells, pool.run(jobs, progress)):
        if result.error:
            cell.misses.append(f"leakage: {result.error}")
            continue
        cell.leakage, misses = decks.leakage_values(cell.setup, cell.table, result.values)
        cell.misses += [f"leakage: {miss}; see {result.deck_path}" for miss in misses]


def _measure(cells, pool, progress):
    """Every delay, slew, capacitance and leakage figure of the cells, rerunning points whose output had not settled."""
    leakages(cells, pool, progress)
    pending = []
    for cell in cells:
        for arc in cell.arcs:
            pending += [(cell, arc, slew, load) for slew in cell.slews for load in cell.loads]
    for attempt in range(SETTLE_ATTEMPTS):
        jobs = [decks.delay_job(cell.setup, arc, slew, load, attempt) for cell, arc, slew, load in pending]
        if attempt == 0:
            jobs += [decks.capacitance_job(cell.setup, arc, cell.slews[0], cell.loads[0]) for cell in cells for arc in cell.arcs]
        results = pool.run(jobs, progress)
        unsettled = []
        for (cell, arc, slew, load), result in zip(pending, results):
            if result.error:
                cell.misses.append(f"{arc.pin} to {arc.output} when {arc.when}: {result.error}")
                continue
            found = decks.delay_values(cell.setup, arc, result.values)
            if isinstance(found, str):
                if attempt + 1 == SETTLE_ATTEMPTS:
                    cell.misses.append(f"{arc.pin} when {arc.when} at {slew * 1e12:g} ps, {load * 1e15:g} fF: {found}; see {result.deck_path}")
                unsettled.append((cell, arc, slew, load))
                continue
            for kind, value in found.items():
                cell.tables.setdefault((arc, kind), {})[slew, load] = value
        if attempt == 0:
            _capacitances(cells, results[len(pending):])
        pending = unsettled
        if not pending:
            break


def _capacitances(cells, results):
    results = iter(results)
    for cell in cells:
        for arc in cell.arcs:
            result = next(results)
            if result.error:
                cell.misses.append(f"capacitance of {arc.pin} when {arc.when}: {result.error}")
                continue
            found = decks.capacitance_values(cell.setup, arc, result.values)
            if isinstance(found, str):
                cell.misses.append(f"capacitance of {arc.pin} when {arc.when}: {found}; see {result.deck_path}")
                continue
            for kind, farads in found.items():
                cell.capacitance.setdefault(arc.pin, {}).setdefault(kind, []).append(farads)


def characterise(release, view, corner_name, build, pool_root=None, workers=2, cells=None, out=None, progress=None):
    """Write one Liberty file a cell for the view and corner. Returns {cell: [misses]} of the cells left out."""
    build = Path(build)
    release.kit.check()
    if corner_name not in release.corners:
        raise UcalError(f"no corner {corner_name} in the release (it has {', '.join(release.corners)})")
    if view != "fresh":
        raise UcalError(f"view {view} is not built yet; fresh is")
    corner = release.corners[corner_name]
    entries = [release.cell(name) for name in cells] if cells else release.cells
    prepared, left_out = [], {}
    for entry in entries:
        try:
            prepared.append(prepare(release, entry, corner, view, build))
        except UcalError as error:
            left_out[entry.name] = [str(error)]
    pool = Pool(Path(pool_root or build / "run"), build / "cache", workers=workers, osdi=release.kit.osdi_files())
    truth_tables(prepared, pool, progress)
    good = [cell for cell in prepared if not cell.misses and not cell.refused]
    _measure(good, pool, progress)
    out = Path(out or build / "lib" / view)
    out.mkdir(parents=True, exist_ok=True)
    for cell in prepared:
        target = out / f"{cell.entry.name}.{corner.name}.lib"
        if cell.refused or cell.misses:
            left_out[cell.entry.name] = [cell.refused] if cell.refused else cell.misses
            target.unlink(missing_ok=True)
            continue
        library = library_group(f"ucal_{view}_{corner.name}_{cell.entry.name}", cell.header)
        cell_group(library, cell)
        write_library(library, target)
    misses = out / f"misses.{corner.name}.txt"
    misses.write_text("".join(f"{name}: {reason}\n" for name, reasons in sorted(left_out.items()) for reason in reasons))
    for name, reasons in sorted(left_out.items()):
        print(f"left out {name} ({view}, {corner.name}): {reasons[0]}" + f" (and {len(reasons) - 1} more)" * (len(reasons) > 1), file=sys.stderr)
    return left_out
