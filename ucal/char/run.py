"""Characterisation of a view: netlists, truth tables, arcs, then every table in one pool."""

import dataclasses
import functools
import json
import sys
import time
from pathlib import Path

from ..build import cache_folder, leakage_name, library_name, misses_name, misses_text, netlists_folder, record_name, runs_folder, view_folder
from ..errors import Refused, UcalError
from ..files import Unwritable, hold, make_folder, readable, remove, write_text
from ..kit import read_lef, shipped_header
from ..liberty.model import Group
from ..spice import netlist as netlists
from ..spice.pool import Pool
from . import decks, header as headers, logic
from .library import cell_group, library_group, write_library
from .logic import term
from .views import SIMULATED, View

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
    header: Group
    table: list = dataclasses.field(default_factory=list)
    function: str = ""
    arcs: list = dataclasses.field(default_factory=list)
    tables: dict = dataclasses.field(default_factory=dict)  # (arc, kind) -> {(slew, load): seconds}
    capacitance: dict = dataclasses.field(default_factory=dict)  # pin -> {rise_capacitance: [farads of each state], ...}
    leakage: list[decks.Leakage] = dataclasses.field(default_factory=list)
    misses: list = dataclasses.field(default_factory=list)
    refused: str | None = None  # why Ucal does not characterise a cell of this kind, such as a sequential one


def signal_pins(cell, ports, directions):
    """The inputs and the one output of a cell, from its netlist's ports and its LEF pins' directions.

    A cell of a kind that Ucal does not characterise is refused: no signal pin (decap, tap), a pin that is
    neither input nor output, no input (tie) or more than one output.
    """
    signals = [port for port in ports if port.upper() not in SUPPLIES]
    if sorted(signals) != sorted(directions):
        raise UcalError(f"{cell}: the netlist's ports {signals} are not the LEF's pins {sorted(directions)}")
    inputs = [pin for pin in signals if directions[pin] == "input"]
    outputs = [pin for pin in signals if directions[pin] == "output"]
    others = [f"{pin} {directions[pin]}" for pin in signals if pin not in inputs + outputs]

    if not signals:
        raise Refused(f"{cell}: refused, it has no signal pin")
    if others:
        raise Refused(f"{cell}: refused, it has a pin that is neither input nor output ({', '.join(others)})")
    if not inputs:
        raise Refused(f"{cell}: refused, it has no input (outputs {', '.join(outputs)})")
    if len(outputs) > 1:
        raise Refused(f"{cell}: refused, it has more than one output ({', '.join(outputs)})")
    return inputs, outputs[0]


def kit_cell(kit, cell):
    """(inputs, transistor names) of a kit cell, for reading a stress file. A cell the kit lacks is an error."""
    subcircuits = netlists.read_kit(kit.netlist_of(cell))
    if cell not in subcircuits:
        raise UcalError(f"{kit.netlist_of(cell)} has no subcircuit {cell}")
    macro = read_lef(kit.path(kit.lef, cell), cell)
    inputs, _ = signal_pins(cell, netlists.ports(subcircuits, cell), macro.directions)
    return inputs, [device.name for device in netlists.devices(subcircuits, cell)]


def _netlist_text(entry, source, subcircuits, view):
    shifts = view.shifts(entry.name, netlists.devices(subcircuits, entry.name))
    title = f"* {entry.name} from {source.name}, {view.name} view"
    # The title leaves the stressed view's name out, so a state view that shifts the same devices as the aged view
    # hits the aged view's cached runs.
    if view.stress:
        shifted = " ".join(f"{name}+{volts * 1e3:g}mV" for name, volts in shifts.items()) or "no device"
        title = f"* {entry.name} from {source.name}, stress {view.stress.name} ({view.stress.path.name}): {shifted}"
    return title + "\n" + netlists.extract(subcircuits, entry.name, shifts)


def operating_point(kit, entry, corner, view, folder):
    """The cell's netlist in folder and what its .op decks share, with no grid. A cell is refused by its pins before
    anything is written. view is a View, or the name of an unstressed one."""
    view = view if isinstance(view, View) else View(view, corner.name)
    source = kit.netlist_of(entry.name)
    subcircuits = netlists.read_kit(source)
    ports = netlists.ports(subcircuits, entry.name)
    macro = read_lef(kit.path(kit.lef, entry.name), entry.name)
    inputs, output = signal_pins(entry.name, ports, macro.directions)

    netlist = make_folder(folder) / f"{entry.name}.sp"
    write_text(netlist, _netlist_text(entry, source, subcircuits, view))

    shipped = shipped_header(kit.path(corner.header, entry.name))
    head = headers.read(shipped, corner.header)
    setup = decks.Setup(entry.name, view.tag, netlist.resolve(), kit.path(corner.models).resolve(), ports, inputs, output, head.vdd, head.temperature,
                        head.thresholds, None)
    return Cell(entry, setup, macro.area, [], [], None, shipped)


def prepare(release, entry, corner, view, build, folder=None):
    """The cell's netlist for this view, written where signoff reads it (or in folder), and what its decks share, on
    the release's grid."""
    view = view if isinstance(view, View) else View(view, corner.name)
    cell = operating_point(release.kit, entry, corner, view, folder or netlists_folder(build, view))
    cell.setup.first_load_farads = entry.first_load_ff * 1e-15
    cell.slews = [slew * 1e-12 for slew in release.slews_of(entry)]
    cell.loads = [load * 1e-15 for load in release.loads_ff(entry)]
    cell.max_capacitance = release.max_capacitance_ff(entry) * 1e-15
    return cell


class Progress:
    """Counts of the pool's runs, shown on standard error at most once a second, with the cell of the last run."""

    interval_s = 1.0

    def __init__(self, label="ucal", stream=None, clock=time.monotonic):
        self.label, self.stream, self.clock = label, stream, clock
        self.jobs = self.cached = self.failed = 0
        self.done = self.total = self.step_cached = self.step_failed = 0
        self.cell = None
        self.shown = clock()

    def __call__(self, done, total, result):
        if done == 1:
            self.step_cached = self.step_failed = 0
        self.done, self.total, self.cell = done, total, result.job.name.split(".")[0]
        self.jobs += 1
        self.cached += result.cached
        self.step_cached += result.cached
        self.failed += result.error is not None
        self.step_failed += result.error is not None
        if result.error is not None:
            self._print(f"{result.error}; {result.where()}")

        now = self.clock()
        if now - self.shown >= self.interval_s:
            self.shown = now
            self._print(f"{self.done} of {self.total} runs, {self.step_cached} from the cache, {self.step_failed} failed; last {self.cell}")

    def finish(self):
        self._print(f"{self.jobs} runs in all, {self.cached} from the cache, {self.failed} failed")

    def _print(self, text):
        print(f"{self.label}: {text}", file=self.stream or sys.stderr, flush=True)


def truth_tables(cells, pool, progress=None):
    """The truth table of each cell, or why it is refused: an output that holds state."""
    jobs = [job for cell in cells for job in (decks.truth_job(cell.setup), decks.storage_job(cell.setup))]
    results = pool.run(jobs, progress)
    for cell, truth, storage in zip(cells, results[0::2], results[1::2]):
        if truth.error or storage.error:
            cell.misses += [f"{what}: {result.error}" for what, result in (("truth table", truth), ("storage check", storage)) if result.error]
            continue
        cell.table, misses = decks.truth_values(cell.setup, truth.values)
        held, unsettled = decks.storage_values(cell.setup, cell.table, storage.values)
        if held:
            cell.refused = f"{cell.setup.cell}: refused, it holds state ({held})"
            continue
        cell.misses += [f"truth table: {miss} (run {truth.job.name})" for miss in misses]
        cell.misses += [f"storage check: {miss} (run {storage.job.name})" for miss in unsettled]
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
        cell.misses += [f"leakage: {miss} (run {result.job.name})" for miss in misses]


def _measure(cells, pool, progress):
    """Every delay, slew, capacitance and leakage figure of the cells."""
    leakages(cells, pool, progress)
    points = [(cell, arc, cell.slews[0], cell.loads[0]) for cell in cells for arc in cell.arcs]
    _capacitances(cells, ran(points, _capacitance_job, pool, progress))
    points = [(cell, arc, slew, load) for cell in cells for arc in cell.arcs for slew in cell.slews for load in cell.loads]
    for (cell, arc, slew, load), found in zip(points, delays(points, pool, progress)):
        for kind, value in (found or {}).items():
            cell.tables.setdefault((arc, kind), {})[slew, load] = value


def delays(points, pool, progress=None):
    """{table kind: seconds} of each (cell, arc, slew, load) point, in order, or None for a point that failed or never
    settled, which adds a miss to its cell. A point whose output had not settled is run again with a longer window,
    up to SETTLE_ATTEMPTS times."""
    found, pending, starts = [None] * len(points), list(range(len(points))), {}
    for attempt in range(SETTLE_ATTEMPTS):
        job = functools.partial(_delay_job, attempt=attempt)
        unsettled = []
        for at, result in zip(pending, ran([points[at] for at in pending], job, pool, progress, starts)):
            cell, arc, slew, load = points[at]
            if result.error:
                cell.misses.append(f"{arc.pin} to {arc.output} when {arc.when}: {result.error}")
                continue
            values = decks.delay_values(cell.setup, arc, result.values)
            if isinstance(values, str):
                if attempt + 1 == SETTLE_ATTEMPTS:
                    cell.misses.append(f"{arc.pin} when {arc.when} at {slew * 1e12:g} ps, {load * 1e15:g} fF: {values} (run {result.job.name})")
                unsettled.append(at)
                continue
            found[at] = values
        pending = unsettled
        if not pending:
            break
    return found


def _delay_job(cell, arc, slew, load, attempt=0, initial=None):
    return decks.delay_job(cell.setup, arc, slew, load, attempt, initial)


def _capacitance_job(cell, arc, slew, load, initial=None):
    return decks.capacitance_job(cell.setup, arc, slew, load, initial)


def ran(points, job, pool, progress=None, starts=None):
    """The results of job(cell, arc, slew, load) at each point. A deck whose operating point failed runs again from the
    start of its arc, which one .op run an arc finds on the netlist with raised resistors (starts keeps them by cell
    and arc). A start that fails adds a miss, and the first failure stands."""
    results = pool.run([job(*point) for point in points], progress)
    failed = [at for at, result in enumerate(results) if result.no_operating_point]
    if not failed:
        return results

    # starts of unsolved arcs
    starts = {} if starts is None else starts
    arcs = {_arc_key(points[at]): points[at][:2] for at in failed}
    new = [(key, cell, arc) for key, (cell, arc) in arcs.items() if key not in starts]
    for (key, cell, arc), result in zip(new, pool.run([decks.start_job(cell.setup, arc) for _, cell, arc in new], progress)):
        if result.error:
            cell.misses.append(f"start of {arc.pin} when {arc.when}: {result.error}")
            starts[key] = None
        else:
            starts[key] = decks.start_line(cell.setup, result.values)

    # failed decks from their starts
    again = [at for at in failed if starts[_arc_key(points[at])]]
    for at, result in zip(again, pool.run([job(*points[at], initial=starts[_arc_key(points[at])]) for at in again], progress)):
        results[at] = result
    return results


def _arc_key(point):
    """A point's cell, view and arc, by which its start is kept."""
    cell, arc = point[:2]
    return cell.setup.stem, arc.label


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
                cell.misses.append(f"capacitance of {arc.pin} when {arc.when}: {found} (run {result.job.name})")
                continue
            for kind, farads in found.items():
                cell.capacitance.setdefault(arc.pin, {}).setdefault(kind, []).append(farads)


def leakage_record(view, cell):
    """Each state's leakage parts on every ground that solved it, beside the Liberty file, for the ageing checks."""
    states = [{"when": term(cell.setup.inputs, state.vector), "ground": state.ground,
               "grounds": {ground: found.figures() for ground, found in state.grounds.items()}} for state in cell.leakage]
    fields = {"cell": cell.setup.cell, "view": view.name, "corner": view.signoff_corner, "unit": "W", "states": states}
    return json.dumps(fields, indent=1) + "\n"


def ready(kit, corner, cells, build, workers, root=None):
    """The pool of a run, once every input it shares is found: the kit's files of each cell's flavour, the corner's
    models and the OSDI file, each there and readable, the worker count, the run folders and the cache. A command
    calls this before it removes the files of an earlier run, so that a run that cannot start loses nothing."""
    kit.check()
    shared = [kit.path(corner.models), *kit.osdi_files()]
    for cell in cells:
        shared += [kit.netlist_of(cell), kit.path(kit.lef, cell), kit.path(corner.header, cell)]
    for path in dict.fromkeys(shared):
        readable(path)
    pool = Pool(Path(root or runs_folder(build)), cache_folder(build), workers=workers, osdi=kit.osdi_files())
    pool.prepare()
    return pool


def in_kit(kit, cells):
    """Every cell of a release is in the kit's netlist and LEF. A name the kit does not know is an error of the
    release, found before a run removes anything, and never a cell left out."""
    for cell in cells:
        if cell not in netlists.read_kit(kit.netlist_of(cell)):
            raise UcalError(f"{cell}: no subcircuit of that name in {kit.netlist_of(cell)}; the release names a cell the kit lacks")
        read_lef(kit.path(kit.lef, cell), cell)


def characterise(release, view, corner_name, build, pool_root=None, workers=2, cells=None, out=None, progress=None, stress=None):
    """Write one Liberty file a cell for the view and corner, with its leakage record beside it. Returns {cell: [misses]}
    of the cells left out.

    The build folder is held for the whole run. Once every shared input is found, the old files of every cell of the
    run and the run's record are removed before the first netlist is read, so a cell left out, or a run cut short,
    keeps no file of an earlier run.
    """
    build = Path(build)
    if view not in SIMULATED:
        raise UcalError(f"the {view} view is not characterised: ucal fit and ucal scaled make it from the fresh view")
    if corner_name not in release.corners:
        raise UcalError(f"no corner {corner_name} in the release (it has {', '.join(release.corners)})")
    view = View(view, corner_name, stress)
    corner = release.corners[corner_name]
    entries = [release.cell(name) for name in cells] if cells else release.cells

    with hold(build):
        pool = ready(release.kit, corner, [entry.name for entry in entries], build, workers, pool_root)
        in_kit(release.kit, [entry.name for entry in entries])

        # files of an earlier run
        out = make_folder(out or view_folder(build, view))
        targets = {entry.name: out / library_name(view.label, entry.name) for entry in entries}
        records = {entry.name: out / leakage_name(view.label, entry.name) for entry in entries}
        misses = out / misses_name(view.label)
        # A run of the whole release also removes the files of cells that it no longer lists, since merge takes
        # every per-cell file of the folder.
        kept = {*targets.values(), *records.values()}
        dropped = [] if cells else [path for pattern in (library_name(view.label), leakage_name(view.label))
                                    for path in out.glob(pattern) if path not in kept]
        # Signoff simulates whatever netlist it finds for a cell, so the netlists of dropped cells go too.
        listed = {f"{entry.name}.sp" for entry in entries}
        folder = netlists_folder(build, view)
        dropped += [] if cells else [path for path in [*folder.glob("*.sp"), *folder.glob("operating_point/*.sp")] if path.name not in listed]
        for path in [*targets.values(), *records.values(), misses, out / record_name(view.label), *dropped]:
            remove(path)

        # netlists of the view
        prepared, left_out, refused = [], {}, set()
        for entry in entries:
            try:
                prepared.append(prepare(release, entry, corner, view, build))
            except OSError as error:
                raise Unwritable(f"{entry.name}: {error.filename or build / 'netlists'}: {error.strerror or error}") from None
            except Unwritable:
                raise
            except UcalError as error:
                left_out[entry.name] = [str(error)]
                if isinstance(error, Refused):
                    refused.add(entry.name)

        # truth tables and measurements
        truth_tables(prepared, pool, progress)
        good = [cell for cell in prepared if not cell.misses and not cell.refused]
        _measure(good, pool, progress)

        # per-cell libraries
        for cell in prepared:
            if cell.refused:
                left_out[cell.entry.name] = [cell.refused]
                refused.add(cell.entry.name)
                continue
            if cell.misses:
                left_out[cell.entry.name] = cell.misses
                continue
            try:
                library = library_group(view.library_name(cell.entry.name), cell.header)
                cell_group(library, cell)
                write_library(library, targets[cell.entry.name])
                write_text(records[cell.entry.name], leakage_record(view, cell))
            except Unwritable:
                raise
            except UcalError as error:
                left_out[cell.entry.name] = [str(error)]

        write_text(misses, misses_text((name, reason) for name, reasons in sorted(left_out.items()) for reason in reasons))

    # cells left out
    for name, reasons in sorted(left_out.items()):
        verb = "refused" if name in refused else "left out"
        print(f"{verb} {name} ({view.name}, {view.signoff_corner}): {reasons[0]}" + f" (and {len(reasons) - 1} more)" * (len(reasons) > 1), file=sys.stderr)
    return left_out
