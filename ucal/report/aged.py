"""The report of the aged and state views against fresh, from the build and one second simulation."""

import dataclasses
import datetime
import statistics
from pathlib import Path

import numpy as np

from ..ageing.derate import FLOOR_PS
from ..build import cache_folder, leakage_path, library_path, merged_path, netlists_folder, runs_folder, signoff_report_path, view_record_path
from ..char import header as headers
from ..char.decks import SETTLED
from ..char.views import STRESSED, View
from ..checks.ageing import read_record
from ..checks.pending import read as read_pending
from ..decks import SECOND_DECK
from ..errors import UcalError
from ..files import hold
from ..liberty.arcs import EDGES, TABLE_KINDS, TABLES, output_edges, state
from ..liberty.model import Group
from ..liberty.parser import parse_file
from ..liberty.table import Table, templates
from ..records import RUN_FIELDS, garbled, read_json
from ..spice.pool import Job, Pool
from .numbers import figure

SIGNOFF = "aged"
MISSES = "ucal:miss:ageing/"


@dataclasses.dataclass(frozen=True)
class Point:
    """The grid point that the hand-written deck simulates, with the table kind of each of its delays."""

    cell: str
    pin: str
    when: str
    slew: float
    load: float
    delays: tuple  # (measure, table kind, edges in words)
    rails: tuple  # (measure, level as a fraction of the supply)


SECOND = Point("AOI22xp5_ASAP7_75t_R", "A1", "A2 & !B1 & !B2", 320e-12, 0.36e-15,
               (("delay_y_fall", "cell_fall", "A1 rising, Y falling"), ("delay_y_rise", "cell_rise", "A1 falling, Y rising")),
               (("y_high", 1.0), ("y_low", 0.0)))


# aged over fresh ratios

@dataclasses.dataclass(frozen=True)
class Ratios:
    median: float
    largest: float
    smallest: float
    counted: int
    left_out: int


def ratios(pairs, what, floor=FLOOR_PS * 1e-12):
    """The aged/fresh ratios of (fresh, aged) pairs in seconds, counting only pairs where both exceed the floor.
    A class with no pair left is an error, never a ratio of 1."""
    pairs = list(pairs)
    counted = [aged / fresh for fresh, aged in pairs if fresh > floor and aged > floor]
    if not counted:
        raise UcalError(f"{what}: none of {len(pairs)} points has fresh and aged above {floor * 1e12:g} ps")
    return Ratios(statistics.median(counted), max(counted), min(counted), len(counted), len(pairs) - len(counted))


# libraries and their arcs

@dataclasses.dataclass(frozen=True)
class Arc:
    output: str
    pin: str
    when: str
    sense: str
    tables: dict  # table kind -> Table, in the library's units

    @property
    def label(self):
        return f"{self.pin} to {self.output}" + f" when {self.when}" * bool(self.when)


@dataclasses.dataclass
class Library:
    path: Path
    cell: str
    header: headers.Header
    body: Group
    arcs: dict  # (output, pin, levels of when) -> Arc


def read_library(path, cell):
    """The cell's arcs and header in a per-cell library."""
    path = Path(path)
    if not path.is_file():
        raise UcalError(f"{path}: no such Liberty file, so {cell} cannot be compared")
    library = parse_file(path)
    head = headers.read(library, str(path))
    body = library.find("cell", cell)
    if body is None:
        raise UcalError(f"{path}: no cell {cell}")
    known = templates(library)
    arcs = {}
    for output in body.groups("pin"):
        if output.get("direction") != "output":
            continue
        for timing in output.groups("timing"):
            arc = _arc(path, cell, output.name, timing, known)
            arcs[arc.output, arc.pin, state(arc.when)] = arc
    if not arcs:
        raise UcalError(f"{path}: {cell} has no timing arc")
    return Library(path, cell, head, body, arcs)


def _arc(path, cell, output, timing, known):
    arc = Arc(output, timing.get("related_pin"), timing.get("when") or "", timing.get("timing_sense"), {})
    for kind in TABLE_KINDS:
        found = timing.groups(kind)
        if len(found) != 1:
            raise UcalError(f"{path}: {cell} {arc.label} has {len(found)} {kind} tables, not one")
        try:
            arc.tables[kind] = Table.from_group(found[0], known)
        except UcalError as error:
            raise UcalError(f"{path}: {cell} {arc.label}: {error}") from None
    return arc


def table_kinds(arc, edge, where):
    """The (delay, slew) table kinds that an edge of the related pin moves: a rising input gives cell_fall on a
    negative-unate arc, and a non-unate arc gives both output edges."""
    return [TABLES[output] for output in output_edges(arc.sense, edge, f"{where}: {arc.label}")]


def matched(fresh, aged):
    """Each arc of the fresh library with the same arc of the aged one. Both must hold the same arcs, senses and grids."""
    pairs = []
    for key, arc in fresh.arcs.items():
        other = aged.arcs.get(key)
        if other is None:
            raise UcalError(f"{aged.path}: no arc {arc.label}, which {fresh.path} has")
        if other.sense != arc.sense:
            raise UcalError(f"{aged.path}: {arc.label} is {other.sense}, and {arc.sense} in {fresh.path}")
        for kind in TABLE_KINDS:
            first, second = arc.tables[kind], other.tables[kind]
            if first.values.shape != second.values.shape or not (np.allclose(first.index_1, second.index_1, rtol=1e-9)
                                                                 and np.allclose(first.index_2, second.index_2, rtol=1e-9)):
                raise UcalError(f"{aged.path}: the grid of {arc.label} {kind} is not that of {fresh.path}")
        pairs.append((arc, other))
    if extra := sorted(arc.label for key, arc in aged.arcs.items() if key not in fresh.arcs):
        raise UcalError(f"{aged.path}: {extra[0]} is not in {fresh.path}")
    return pairs


def class_pairs(fresh, aged, arcs, edge, quantity):
    """(fresh, aged) seconds at every point of every arc of one input edge; quantity 0 is the delay and 1 the slew."""
    pairs = []
    for arc, other in arcs:
        for kinds in table_kinds(arc, edge, fresh.path):
            kind = kinds[quantity]
            pairs += zip((arc.tables[kind].values * fresh.header.time).ravel(), (other.tables[kind].values * aged.header.time).ravel())
    return pairs


def compare(fresh, aged):
    """{input edge: (delay Ratios, slew Ratios)} of one cell."""
    arcs = matched(fresh, aged)
    found = {}
    for edge in EDGES:
        where = f"{aged.path}: {aged.cell} with its inputs {'rising' if edge == 'rise' else 'falling'}"
        found[edge] = tuple(ratios(class_pairs(fresh, aged, arcs, edge, quantity), f"{where}, {what}")
                            for quantity, what in enumerate(("delay", "slew")))
    return found


# cell and state leakage

@dataclasses.dataclass(frozen=True)
class Leakage:
    fresh_w: float
    aged_w: float
    state_ratio: float
    state: str

    @property
    def ratio(self):
        return self.aged_w / self.fresh_w


def cell_leakage(library):
    value = library.body.number("cell_leakage_power")
    if value is None:
        raise UcalError(f"{library.path}: {library.cell} has no cell_leakage_power")
    if value <= 0:
        raise UcalError(f"{library.path}: {library.cell} has cell_leakage_power {value:g}, not above zero")
    return value * library.header.leakage_power


def state_leakage(path, cell):
    """{levels of the state: (when, watts)} of a leakage record, each the supply and the high inputs on its own ground."""
    data = read_json(path, "written by ucal char")
    try:
        found = read_record(data, cell)
        missing = [when for levels, when in found.whens.items() if found.chosen[levels] not in found.states[levels]]
        if missing:
            raise UcalError(f'state "{missing[0]}" takes its value from a ground that it does not hold')
    except UcalError as error:
        raise UcalError(f"{path}: {error}") from None
    return {levels: (found.whens[levels], grounds[found.chosen[levels]]["supply"] + grounds[found.chosen[levels]]["pins"])
            for levels, grounds in found.states.items()}


def leakage(fresh, aged, fresh_record, aged_record):
    """The cell's leakage fresh and aged, and the state whose aged/fresh ratio is largest."""
    before, after = state_leakage(fresh_record, fresh.cell), state_leakage(aged_record, aged.cell)
    unmatched = [(aged_record, when) for key, (when, _) in before.items() if key not in after]
    unmatched += [(fresh_record, when) for key, (when, _) in after.items() if key not in before]
    if unmatched:
        raise UcalError(f"{unmatched[0][0]}: no state {unmatched[0][1]}")
    changes = []
    for key, (when, watts) in before.items():
        if watts <= 0:
            raise UcalError(f"{fresh_record}: the leakage of {when} is {watts:g} W, not above zero")
        changes.append((after[key][1] / watts, when))
    ratio, state = max(changes)
    return Leakage(cell_leakage(fresh), cell_leakage(aged), ratio, state)


# records and verdict

def run_record(build, view, cells):
    """The view's characterisation record, which must name its commit and cover every cell of the release."""
    path = view_record_path(build, view)
    record = read_json(path, "written by ucal char")
    if not isinstance(record, dict):
        raise UcalError(f"{path}: not a characterisation record")
    if (name := garbled(record, RUN_FIELDS)) is not None or not record["commit"]:
        raise UcalError(f"{path} has no {name or 'commit'}, or one of another kind")
    stress = view.stress.name if view.stress else None
    if record.get("stress") != stress:
        raise UcalError(f"{path} is a run under stress {record.get('stress')}, not {stress}")
    if missing := [cell for cell in cells if cell not in record["cells"]]:
        raise UcalError(f"{path}: the last characterisation ran {len(record['cells'])} cells and not {', '.join(missing)}: run the whole view")
    return record


def verdict(build, judged):
    """Signoff's version and verdict on the aged configuration, which must be newer than every library it judges."""
    path = signoff_report_path(build, SIGNOFF)
    report = read_json(path, f"written by signoff run signoff/{SIGNOFF}.toml")
    found = report.get("verdict") if isinstance(report, dict) else None
    if not found:
        raise UcalError(f"{path}: the signoff report has no verdict")
    for library in judged:
        if not Path(library).is_file():
            raise UcalError(f"{library}: no such Liberty file, which signoff/{SIGNOFF}.toml judges")
    if newer := [Path(library).name for library in judged if Path(library).stat().st_mtime > path.stat().st_mtime]:
        raise UcalError(f"{path} is older than {', '.join(newer[:3])}" + f" and {len(newer) - 3} more" * (len(newer) > 3)
                        + ": run signoff again before the report")
    return report.get("version", "?"), found.get("status", found) if isinstance(found, dict) else found


def ageing_misses(pending, corners):
    """{corner: {cell: rows}} of the ageing misses that stand on the pending list, with each cell as its rows spell it."""
    counts = {corner: {} for corner in corners}
    lower = {corner.lower(): corner for corner in corners}
    for row in read_pending(pending):
        if not row.key.lower().startswith(MISSES):
            continue
        corner, _, rest = row.key[len(MISSES):].partition("/")
        cell = rest.partition("/")[0]
        if corner.lower() in lower:
            found = counts[lower[corner.lower()]]
            found[cell] = found.get(cell, 0) + 1
    return counts


# second simulation

def hand_deck(path, models, netlist):
    """The hand-written deck with the model card and the cell's netlist put in."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise UcalError(f"{path}: {error.strerror}") from None
    for placeholder, value in (("@MODELS@", models), ("@NETLIST@", netlist)):
        if placeholder not in text:
            raise UcalError(f"{path} has no {placeholder}")
        text = text.replace(placeholder, str(value))
    return text


def second_job(path, models, netlist, name):
    measures = [measure for measure, _, _ in SECOND.delays] + [measure for measure, _ in SECOND.rails]
    return Job(name, hand_deck(path, models, netlist), measures)


def second_values(job, result, vdd):
    """{measure: seconds} of the hand-written deck's run, whose output must have reached each rail."""
    if result.error:
        raise UcalError(result.error)
    for measure, level in SECOND.rails:
        volts = result.values[measure]
        if abs(volts - level * vdd) > SETTLED * vdd:
            raise UcalError(f"{job.name}: the output stood at {volts:.4g} V, not at the {level * vdd:g} V rail ({measure})")
    return {measure: result.values[measure] for measure, _, _ in SECOND.delays}


def grid_value(library, arc, kind):
    """The table's entry in seconds at the second simulation's slew and load, which must be a point of the grid."""
    table = arc.tables[kind]
    slew, load = SECOND.slew / library.header.time, SECOND.load / library.header.capacitance
    row, column = (np.flatnonzero(np.isclose(index, value, rtol=1e-6, atol=0)) for index, value in ((table.index_1, slew), (table.index_2, load)))
    if not row.size or not column.size:
        raise UcalError(f"{library.path}: {slew:g} by {load:g} is not a point of the grid of {arc.label} {kind}")
    return table.values[row[0], column[0]] * library.header.time


def second(release, corner, view, build, deck, library):
    """(arc, [(edges, library seconds, deck seconds)]) of the hand-written deck run once on the view's netlist."""
    arcs = [arc for arc in library.arcs.values() if arc.pin == SECOND.pin and state(arc.when) == state(SECOND.when)]
    if not arcs:
        raise UcalError(f"{library.path}: no arc {SECOND.pin} when {SECOND.when}, which the second simulation runs")
    netlist = netlists_folder(build, view) / f"{SECOND.cell}.sp"
    if not netlist.is_file():
        raise UcalError(f"{netlist}: no such netlist, which the second simulation runs")
    job = second_job(deck, release.kit.path(release.corners[corner].models), netlist.resolve(), f"{SECOND.cell}.{view.tag}.second")
    with hold(build):
        [result] = Pool(runs_folder(build) / "report", cache_folder(build), workers=1, osdi=release.kit.osdi_files()).run([job])
    values = second_values(job, result, library.header.vdd)
    return arcs[0], [(edges, grid_value(library, arcs[0], kind), values[measure]) for measure, kind, edges in SECOND.delays]


# report text

def ratio_cells(found):
    return [f"{found.median:.3f}", f"{found.largest:.3f}", f"{found.smallest:.3f}", f"{found.counted} ({found.left_out})"]


def report(release, corner, stress, build="build", pending="signoff/pending", deck=SECOND_DECK, command=None):
    """The report's text, in Markdown."""
    build = Path(build)
    names = [cell.name for cell in release.cells]
    fresh = View("fresh", corner)
    views = [View(name, corner, stress) for name in STRESSED]
    records = {view.name: run_record(build, view, names) for view in (fresh, *views)}
    compared = {view.name: [cell for cell in names if cell not in {*records["fresh"]["left_out"], *records[view.name]["left_out"]}]
                for view in views}

    # libraries and verdict
    fresh_libraries = {cell: read_library(library_path(build, fresh, cell), cell) for cell in names if cell not in records["fresh"]["left_out"]}
    libraries = {view.name: {cell: read_library(library_path(build, view, cell), cell) for cell in compared[view.name]} for view in views}
    judged = [merged_path(build, view) for view in views]
    judged += [library.path for view in views for library in libraries[view.name].values()]
    version, status = verdict(build, judged)

    # ratios, leakage and misses
    timing = [(view, {cell: compare(fresh_libraries[cell], library) for cell, library in libraries[view.name].items()}) for view in views]
    power = [(view, {cell: leakage(fresh_libraries[cell], library, leakage_path(build, fresh, cell), leakage_path(build, view, cell))
                     for cell, library in libraries[view.name].items()}) for view in views]
    misses = ageing_misses(pending, [view.signoff_corner for view in views])

    # second simulation
    aged = views[0]
    if SECOND.cell not in libraries[aged.name]:
        raise UcalError(f"{SECOND.cell} is left out of the {aged.name} view, so the second simulation has nothing to compare")
    arc, checked = second(release, corner, aged, build, deck, libraries[aged.name][SECOND.cell])

    # report lines
    command = command or f"ucal report {aged.name} {corner} --stress {stress.path}"
    commits = ", ".join(f"{name} {record['commit']}" for name, record in records.items())
    lines = [
        f"# Aged and state characterisation at {corner} under stress {stress.name}",
        "",
        f"Generated by `{command}` on {datetime.date.today().isoformat()} from the characterisation records of commits {commits}, "
        f"after `signoff run signoff/{SIGNOFF}.toml` (signoff {version}, verdict {status}).",
    ]
    lines += timing_text(timing) + leakage_text(power) + runs_text(records) + misses_text(misses, names, pending)
    lines += second_text(checked, arc, deck, netlists_folder(build, aged) / f"{SECOND.cell}.sp", aged.name)
    return "\n".join(lines) + "\n"


def timing_text(timing):
    lines = ["", "Each ratio is the stressed value over the fresh one at one grid point of one arc. The arcs of a cell are "
             "classed by the edge of their related pin, so a rising input gives cell_rise on a positive-unate arc and cell_fall "
             f"on a negative-unate one. A ratio counts only where the fresh and the stressed value both exceed {FLOOR_PS:g} ps, "
             "and the points left out are given in brackets beside the points counted."]
    for view, cells in timing:
        lines += ["", f"## {view.name.capitalize()} view ({view.signoff_corner}) against fresh", "",
                  "| Cell | Input | Delay median | Delay largest | Delay smallest | Delay points | Slew median | Slew largest | Slew smallest | Slew points |",
                  "|---|---|---|---|---|---|---|---|---|---|"]
        for cell, found in cells.items():
            for edge, (delay, slew) in found.items():
                lines.append(f"| {cell} | {'rising' if edge == 'rise' else 'falling'} | " + " | ".join(ratio_cells(delay) + ratio_cells(slew)) + " |")
    return lines


def leakage_text(power):
    lines = ["", "## Leakage", "",
             "cell_leakage_power is the mean over the states. The state ratio is that of the supply and the high inputs "
             "in one state, from the leakage records beside the libraries.", "",
             "| View | Cell | Fresh (pW) | Stressed (pW) | Ratio | Largest state ratio | State |", "|---|---|---|---|---|---|---|"]
    for view, cells in power:
        for cell, found in cells.items():
            lines.append(f"| {view.name} | {cell} | {figure(found.fresh_w * 1e12, keep_zeros=True)} | {figure(found.aged_w * 1e12, keep_zeros=True)} | {found.ratio:.4f} | "
                         f"{found.state_ratio:.4f} | {found.state} |")
    return lines


def runs_text(records):
    lines = ["", "## Runs", "", "| View | Commit | Time | ngspice runs | From the cache | Workers | Cells left out |", "|---|---|---|---|---|---|---|"]
    for name, record in records.items():
        lines.append(f"| {name} | {record['commit']} | {record['seconds']:.0f} s | {record['runs']} | {record['cached']} | {record['workers']} | "
                     f"{', '.join(record['left_out']) or 'none'} |")
    return lines


def misses_text(misses, names, pending):
    corners = list(misses)
    lines = ["", "## Ageing misses on the pending list", "", f"Rows of `{MISSES}CORNER/CELL/...` on {pending}, counted by cell.", "",
             "| Cell | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    others = {cell for found in misses.values() for cell in found if cell.lower() not in {name.lower() for name in names}}
    for cell in [*names, *sorted(others)]:
        counted = [sum(count for written, count in misses[corner].items() if written.lower() == cell.lower()) for corner in corners]
        lines.append(f"| {cell} | " + " | ".join(map(str, counted)) + " |")
    lines.append("| all | " + " | ".join(str(sum(misses[corner].values())) for corner in corners) + " |")
    return lines


def second_text(checked, arc, deck, netlist, view):
    lines = ["", "## Second simulation", "",
             f"The hand-written deck {deck} runs {SECOND.cell} {arc.label} at {SECOND.slew * 1e12:g} ps and {SECOND.load * 1e15:g} fF "
             f"on {netlist}, and its delays are set beside the {view} library's.", "",
             "| Edges | Library (ps) | Hand-written deck (ps) | Difference |", "|---|---|---|---|"]
    for edges, table, simulated in checked:
        lines.append(f"| {edges} | {figure(table * 1e12, keep_zeros=True)} | {figure(simulated * 1e12, keep_zeros=True)} | {100 * (table / simulated - 1):+.2f}% |")
    return lines
