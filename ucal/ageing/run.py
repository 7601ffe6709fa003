"""The ratio fit of a stress: aged runs at the training points and every unseen point, ratio tables and records."""

from __future__ import annotations

import copy
import dataclasses
import hashlib
import json
from pathlib import Path

from ..build import FIT_ENDINGS, fit_misses_path, fit_name, fit_netlists_folder, fit_path, fit_record_path, library_path, misses_text, ratios_folder
from ..char.header import read as read_header
from ..char.library import group, simple
from ..char.run import delays, in_kit, leakage_record, leakages, prepare, ready, truth_tables
from ..char.views import View
from ..checks.library import read
from ..errors import UcalError
from ..files import hold, make_folder, remove, write_text
from ..liberty.arcs import TABLE_KINDS, arc_text, arcs, only_cell, slew_load_table, state, state_text
from ..liberty.model import Attribute, Group, Value, number_text
from ..liberty.scale import mark_ratios
from ..liberty.table import Table, templates
from ..liberty.units import table_units
from ..liberty.writer import write_file
from . import fit as fitting

RATIO_DIGITS = 7
# Purposes of a cell's fit runs. Direct counts the runs that a direct aged view of the cell would take.
RUNS = ("training", "leakage", "truth", "unseen", "midpoint_aged", "midpoint_fresh", "direct")


# the fresh file

@dataclasses.dataclass
class Fresh:
    """A fresh per-cell file as the fit reads it: its library, cell, timing groups and units."""

    path: Path
    library: Group
    cell: Group
    arcs: dict  # (output, related pin, state) -> timing group
    time_ps: float
    load_ff: float
    leakage_w: float
    templates: dict

    def table(self, key, kind) -> tuple[str, Table]:
        """The template name and table of one kind of an arc, over slew and load in that order."""
        found = self.arcs[key].groups(kind)
        if len(found) != 1:
            raise UcalError(f"{self.path}: {arc_text(key)} has {len(found)} {kind} tables")
        variables, table = slew_load_table(found[0], self.templates)
        if variables != ("input_net_transition", "total_output_net_capacitance"):
            raise UcalError(f"{self.path}: {arc_text(key)} {kind} is indexed by {', '.join(variables)}, not slew then load")
        return found[0].name, table

    def leakage(self) -> dict:
        """{state: (when, watts)} of every leakage_power group."""
        found = {}
        for entry in self.cell.groups("leakage_power"):
            levels = state(entry.get("when"))
            value = entry.number("value")
            if value is None or levels in found:
                raise UcalError(f"{self.path}: leakage_power when {entry.get('when')} has no value or stands twice")
            found[levels] = (entry.get("when"), value * self.leakage_w)
        return found


def read_fresh(path, cell) -> Fresh:
    library, misses = read(path)
    if library is None:
        raise UcalError(str(misses[0]))
    try:
        body = only_cell(library, cell)
        time_ps, load_ff = table_units(library)
        leakage_w = read_header(library, str(path)).leakage_power
        return Fresh(Path(path), library, body, arcs(body), time_ps, load_ff, leakage_w, templates(library))
    except UcalError as error:
        raise UcalError(f"{path}: {error}") from None


def arc_key(arc) -> tuple:
    return arc.output, arc.pin, tuple(sorted(arc.side))


# one cell

@dataclasses.dataclass
class Plan:
    """The points of one arc: the training grid, the grid points left unseen, and the midpoints, in seconds and farads."""

    key: tuple
    arc: object
    training: list
    unseen: list
    midpoints: list


def plan(fresh: Fresh, key, arc) -> Plan:
    _, table = fresh.table(key, TABLE_KINDS[0])
    slews = [x * fresh.time_ps * 1e-12 for x in table.index_1]
    loads = [x * fresh.load_ff * 1e-15 for x in table.index_2]
    rows, columns = fitting.trained(slews), fitting.trained(loads)
    training = [(slews[row], loads[column]) for row in rows for column in columns]
    unseen = [(slews[row], loads[column]) for row, column in fitting.unseen(slews, loads)]
    middle = [(slew, load) for slew in fitting.midpoints(slews) for load in fitting.midpoints(loads)]
    return Plan(key, arc, training, unseen, middle)


def _ps(seconds):
    return seconds * 1e12


def _ff(farads):
    return farads * 1e15


def fit_cell(fresh: Fresh, plans, values) -> tuple[Group, Group, list]:
    """The ratio cell and the unseen points of one cell. values[(purpose, key, slew, load)] holds the runs' figures."""
    body = group("cell", fresh.cell.name)
    output = None
    points = []
    for key, arc_plan in plan_order(fresh, plans):
        timing = group("timing")
        for name in ("related_pin", "timing_sense", "timing_type", "when"):
            found = fresh.arcs[key].attribute(name)
            if found is not None:
                timing.add(copy.deepcopy(found))
        for kind in TABLE_KINDS:
            template, table = fresh.table(key, kind)
            ratios, found = fit_table(fresh, key, kind, table, arc_plan, values)
            points += found
            timing.add(Table(table.index_1, table.index_2, ratios).to_group(kind, template, RATIO_DIGITS))
        if output is None:
            output = group("pin", key[0])
        output.add(timing)
    return body, output, points


def plan_order(fresh, plans):
    """The plans in the fresh file's order of timing groups."""
    return [(key, plans[key]) for key in fresh.arcs]


def fit_table(fresh: Fresh, key, kind, table: Table, arc_plan: Plan, values):
    """Ratios of one table on the fresh grid, and its unseen points."""
    scale = fresh.time_ps
    fresh_ps = table.values * scale
    slews_ps = [x * fresh.time_ps for x in table.index_1]
    loads_ff = [x * fresh.load_ff for x in table.index_2]
    rows, columns = fitting.trained(slews_ps), fitting.trained(loads_ff)
    where = f"{fresh.path}: {arc_text(key)} {kind}"

    def aged(purpose, slew_ps, load_ff):
        return _ps(values[point_key(purpose, key, slew_ps, load_ff)][kind])

    # fit on the training points
    difference = [[aged("training", slews_ps[row], loads_ff[column]) - fresh_ps[row, column] for column in columns] for row in rows]
    fit = fitting.Fit.train([slews_ps[row] for row in rows], [loads_ff[column] for column in columns], difference)
    grid = Table(slews_ps, loads_ff, fresh_ps)
    ratios = fitting.ratios(grid, fit, where)
    library = Table(slews_ps, loads_ff, fresh_ps * ratios)

    # unseen points
    points = []
    for row, column in fitting.unseen(slews_ps, loads_ff):
        slew, load = slews_ps[row], loads_ff[column]
        scaled = fresh_ps[row, column] + fit.at(slew, load)
        points.append(fitting.Point(arc_text(key), kind, "grid", slew, load, fresh_ps[row, column], aged("unseen", slew, load), scaled,
                                    library.values[row, column]))
    for slew in fitting.midpoints(slews_ps):
        for load in fitting.midpoints(loads_ff):
            base = _ps(values[point_key("midpoint_fresh", key, slew, load)][kind])
            points.append(fitting.Point(arc_text(key), kind, "midpoint", slew, load, base, aged("midpoint_aged", slew, load),
                                        base + fit.at(slew, load), library.at(slew, load)))
    return ratios, points


def ratio_library(fresh: Fresh, name, body, output, aged_leakage):
    """The ratio file of one cell: the fresh header and templates, and a cell of ratios."""
    header = [item for item in fresh.library.items if not (isinstance(item, Group) and item.kind == "cell")]
    library = Group("library", [Value(name)], copy.deepcopy(header))
    states = fresh.leakage()
    if set(states) != set(aged_leakage):
        raise UcalError(f"{fresh.path}: the aged .op runs solved other states than the fresh file's leakage_power groups")
    ratios = {levels: aged_leakage[levels] / watts for levels, (_, watts) in states.items()}
    mean = sum(aged_leakage.values()) / len(aged_leakage)
    fresh_mean = fresh.cell.number("cell_leakage_power")
    if fresh_mean is None or fresh_mean <= 0 or any(watts <= 0 for _, watts in states.values()):
        raise UcalError(f"{fresh.path}: a leakage value is missing or not above zero")
    body.add(_ratio("cell_leakage_power", mean / (fresh_mean * fresh.leakage_w)))
    for levels, (when, _) in states.items():
        entry = body.add(group("leakage_power"))
        entry.add(simple("when", when, quoted=True))
        entry.add(_ratio("value", ratios[levels]))
    body.add(output)
    library.add(body)
    return mark_ratios(library)


def _ratio(name, value):
    return Attribute(name, [Value(number_text(value, RATIO_DIGITS))], False)


# the run

@dataclasses.dataclass
class Outcome:
    cell: str
    passed: bool | None = None  # None when the cell could not be fitted
    worst: object = None
    reasons: list = dataclasses.field(default_factory=list)
    runs: dict = dataclasses.field(default_factory=dict)


def fit(release, corner_name, stress, build, workers=2, cells=None, progress=None) -> dict:
    """Fit the ratio tables of every cell of the release under a stress, and judge them at their unseen points.
    Returns {cell: Outcome}. Once every shared input is found, old ratio files and records of the cells are removed
    before any run."""
    build = Path(build)
    view, fresh_view = View("scaled", corner_name, stress), View("fresh", corner_name)
    corner = release.corners[corner_name]
    entries = [release.cell(name) for name in cells] if cells else release.cells
    outcomes = {entry.name: Outcome(entry.name) for entry in entries}

    with hold(build):
        pool = ready(release.kit, corner, [entry.name for entry in entries], build, workers)
        in_kit(release.kit, [entry.name for entry in entries])

        # files of an earlier run
        folder = make_folder(ratios_folder(build))
        outputs = [fit_path(build, view, entry.name, kind) for entry in entries for kind in FIT_ENDINGS]
        if not cells:
            kept = set(outputs)
            outputs += [stale for kind in FIT_ENDINGS for stale in folder.glob(fit_name(view.label, kind)) if stale not in kept]
        for stale in [*outputs, fit_record_path(build, view), fit_misses_path(build, view)]:
            remove(stale)

        # fresh files and netlists
        prepared = []
        for entry in entries:
            try:
                fresh = read_fresh(library_path(build, fresh_view, entry.name), entry.name)
                aged_cell = prepare(release, entry, corner, view, build)
                fresh_cell = prepare(release, entry, corner, fresh_view, build, folder=fit_netlists_folder(build, corner_name))
            except UcalError as error:
                outcomes[entry.name].reasons.append(str(error))
                continue
            prepared.append((entry, fresh, aged_cell, fresh_cell))

        # aged arcs and leakage
        aged_cells = [aged for _, _, aged, _ in prepared]
        truth_tables(aged_cells, pool, progress)
        simulated = [item for item in prepared if not item[2].misses and not item[2].refused]
        leakages([aged for _, _, aged, _ in simulated], pool, progress)
        plans = {}
        for entry, fresh, aged_cell, _ in simulated:
            try:
                plans[entry.name] = _plans(fresh, aged_cell)
            except UcalError as error:
                aged_cell.misses.append(str(error))

        # delays at every point
        points, purposes = [], []
        for entry, fresh, aged_cell, fresh_cell in simulated:
            for arc_plan in plans.get(entry.name, {}).values():
                for purpose, cell, at in (("training", aged_cell, arc_plan.training), ("unseen", aged_cell, arc_plan.unseen),
                                          ("midpoint_aged", aged_cell, arc_plan.midpoints), ("midpoint_fresh", fresh_cell, arc_plan.midpoints)):
                    points += [(cell, arc_plan.arc, slew, load) for slew, load in at]
                    purposes += [(purpose, arc_plan.key)] * len(at)
        values = by_cell(points, purposes, delays(points, pool, progress))

        # ratio files and records
        for entry, fresh, aged_cell, fresh_cell in prepared:
            outcome = outcomes[entry.name]
            misses = [*aged_cell.misses, *fresh_cell.misses] + ([aged_cell.refused] if aged_cell.refused else [])
            if misses or entry.name not in plans:
                outcome.reasons += misses or ["no arcs were planned"]
                continue
            try:
                _write(build, view, entry, fresh, aged_cell, plans[entry.name], values.get(entry.name, {}), outcome)
            except KeyError:
                outcome.reasons.append("a point of the fit has no value")
            except UcalError as error:
                outcome.reasons.append(str(error))
        write_text(fit_misses_path(build, view), misses_text((cell, reason) for cell, outcome in outcomes.items() for reason in outcome.reasons))
    return outcomes


def by_cell(points, purposes, found) -> dict:
    """{cell: {(purpose, arc, slew ps, load ff): figures}} of the runs that gave figures. Cells are kept apart because
    two cells can have the same arc (A to Y of INVx1 and of BUFx8)."""
    values = {}
    for (cell, _, slew, load), (purpose, key), result in zip(points, purposes, found):
        if result is not None:
            values.setdefault(cell.setup.cell, {})[point_key(purpose, key, _ps(slew), _ff(load))] = result
    return values


def point_key(purpose, key, slew_ps, load_ff) -> tuple:
    """The key of a run's figures: its purpose, arc and point, rounded so that a point computed twice, in seconds or
    in picoseconds, finds the same entry."""
    return purpose, key, round(slew_ps, 9), round(load_ff, 9)


def _plans(fresh: Fresh, aged_cell) -> dict:
    """The plan of every arc, once the aged netlist's arcs are found to be the fresh file's."""
    mine = {arc_key(arc): arc for arc in aged_cell.arcs}
    theirs = set(fresh.arcs)
    if set(mine) != theirs:
        extra = sorted(arc_text(key) for key in set(mine) - theirs)
        lacking = sorted(arc_text(key) for key in theirs - set(mine))
        raise UcalError(f"the aged netlist's arcs are not the fresh file's: {'; '.join(extra + lacking)}")
    return {key: plan(fresh, key, mine[key]) for key in fresh.arcs}


def _write(build, view, entry, fresh, aged_cell, plans, values, outcome):
    # ratio file and leakage record
    body, output, points = fit_cell(fresh, plans, values)
    aged_leakage = {tuple(sorted(found.vector.items())): found.total for found in aged_cell.leakage}
    library = ratio_library(fresh, f"ucal_ratio_{view.label}_{entry.name}", body, output, aged_leakage)
    ratios, leakage = fit_path(build, view, entry.name, "ratio"), fit_path(build, view, entry.name, "leakage")
    write_file(library, ratios, f"Ratio tables of {entry.name} under stress {view.stress.name}, written by ucal fit from ngspice runs. Do not edit.")
    write_text(leakage, leakage_record(view, aged_cell))

    # run counts and verdict
    worst = fitting.worst(points)
    arc_count = len(plans)
    _, grid = fresh.table(next(iter(plans)), TABLE_KINDS[0])
    outcome.runs = {
        "training": sum(len(arc_plan.training) for arc_plan in plans.values()), "leakage": 1, "truth": 2,
        "unseen": sum(len(arc_plan.unseen) for arc_plan in plans.values()),
        "midpoint_aged": sum(len(arc_plan.midpoints) for arc_plan in plans.values()),
        "midpoint_fresh": sum(len(arc_plan.midpoints) for arc_plan in plans.values()),
        # a direct view: every grid point and one capacitance run an arc, the leakage run, truth table and storage check
        "direct": arc_count * grid.values.size + arc_count + 1 + 2,
    }
    outcome.passed, outcome.worst = all(point.passed for point in points), worst

    # unseen-point record
    keys = {arc_text(key): key for key in plans}
    record = {
        "cell": entry.name, "corner": view.signoff_corner, "stress": view.stress.name, "unit": "ps",
        "fresh_sha256": digest(fresh.path), "stress_sha256": digest(view.stress.path),
        "ratio_sha256": digest(ratios), "leakage_sha256": digest(leakage),
        "gate": fitting.GATE,
        "slews_ps": [_number(slew * fresh.time_ps) for slew in grid.index_1],
        "loads_ff": [_number(load * fresh.load_ff) for load in grid.index_2],
        "points": [_point(point, keys) for point in points],
        "passed": outcome.passed, "runs": outcome.runs,
    }
    slews, loads = record["slews_ps"], record["loads_ff"]
    record["trained"] = {"slews_ps": [slews[at] for at in fitting.trained(slews)], "loads_ff": [loads[at] for at in fitting.trained(loads)]}
    write_text(fit_path(build, view, entry.name, "unseen"), record_text(record))


def digest(path) -> str:
    """The SHA-256 of a file, which ties a record to the files it was fitted from and written with."""
    try:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()
    except OSError as error:
        raise UcalError(f"{path}: {error.strerror}") from None


def record_text(record) -> str:
    """The record as JSON with one point a line, so that a diff of two runs reads point by point."""
    points = ",\n".join(f"  {json.dumps(point)}" for point in record["points"])
    head = json.dumps({name: value for name, value in record.items() if name != "points"}, indent=1)
    return head[:-2] + f',\n "points": [\n{points}\n ]\n}}\n'


def _number(value):
    return float(f"{value:.6g}")


def _point(point, keys):
    output, related, levels = keys[point.arc]
    return {"arc": point.arc, "pin": output, "related_pin": related, "when": state_text(levels),
            "table": point.table, "at": point.at, "slew_ps": _number(point.slew_ps), "load_ff": _number(point.load_ff),
            "fresh_ps": _number(point.fresh_ps), "aged_ps": _number(point.aged_ps), "scaled_ps": _number(point.scaled_ps),
            "library_ps": _number(point.library_ps), "error_ps": _number(point.error_ps), "limit_ps": _number(point.limit_ps)}
