"""Monotone ageing: an aged or state view against the fresh view of its cell, as rows of the pending list."""

from __future__ import annotations

import dataclasses
import json
import math
from pathlib import Path

from ..build import leakage_beside, library_name
from ..char.decks import LEAKAGE_FIGURES
from ..errors import UcalError
from ..files import read_utf8
from ..liberty.arcs import DELAYS_THEN_TRANSITIONS, arc_text, arcs, only_cell, same_index, slew_load_table, state, state_key, when_text
from ..liberty.table import Table, templates
from ..liberty.units import table_units
from ..report.numbers import figure
from .library import Miss, read
from .pending import FAMILIES, standing

PREFIX = "ucal:miss:ageing/"
PART_NAMES = {"channel": "channel", "low": "low-input", "pins": "high-input"}


@dataclasses.dataclass(frozen=True)
class Finding:
    """One row for the pending list: an invariant that the build misses."""

    corner: str
    cell: str
    key: str
    reason: str

    def __str__(self):
        return f"{self.key} {self.reason}"


@dataclasses.dataclass
class Comparison:
    """What one file gave against the fresh view. Any miss means the comparison did not run in full."""

    file: str
    cell: str
    corner: str | None = None
    findings: list[Finding] = dataclasses.field(default_factory=list)
    misses: list[Miss] = dataclasses.field(default_factory=list)


def _finding(comparison: Comparison, place: str, reason: str, file: str) -> None:
    key = f"{PREFIX}{comparison.corner}/{comparison.cell}/{place}"
    if not FAMILIES.fullmatch(key):
        comparison.misses.append(Miss(file, "ageing", f"the key {key}", "a key of the pending list", cell=comparison.cell))
        return
    comparison.findings.append(Finding(comparison.corner, comparison.cell, key, reason))


# one file

def compare(path, fresh_folder, corner: str) -> Comparison:
    """Compare an aged or state per-cell file, and its leakage record, with the fresh ones of its cell at corner."""
    path = Path(path)
    cell = path.name.split(".")[0]
    fresh = Path(fresh_folder) / library_name(corner, cell)
    comparison = Comparison(str(path), cell)

    # The signoff corner of the rows comes from the record, so without it there is nothing to key them by.
    try:
        aged_record = record(leakage_beside(path), cell)
    except UcalError as error:
        comparison.misses.append(_unread(leakage_beside(path), error, cell))
        return comparison
    comparison.corner = aged_record.corner

    _compare_tables(comparison, path, fresh)

    # leakage against fresh
    try:
        fresh_record = record(leakage_beside(fresh), cell)
    except UcalError as error:
        comparison.misses.append(_unread(leakage_beside(fresh), error, cell))
        return comparison
    if fresh_record.corner != corner:
        comparison.misses.append(Miss(str(leakage_beside(fresh)), "ageing", f"corner {fresh_record.corner}", f"corner {corner}", cell=cell))
        return comparison
    compare_leakage(comparison, aged_record, fresh_record, str(leakage_beside(path)))
    return comparison


def _unread(path, error, cell) -> Miss:
    return Miss(str(path), "ageing", str(error), "a leakage record of the cell", cell=cell)


# delay and transition

def _compare_tables(comparison: Comparison, path: Path, fresh: Path) -> None:
    source = str(path)
    misses = comparison.misses

    # both libraries
    libraries = []
    for file in (path, fresh):
        library, unread = read(file)
        misses += unread
        libraries.append(library)
    if None in libraries:
        return
    try:
        aged_cell, fresh_cell = (only_cell(library, comparison.cell) for library in libraries)
        units = [table_units(library) for library in libraries]
        if units[0] != units[1]:
            raise UcalError(f"units of {figure(units[0][0])} ps and {figure(units[0][1])} fF against the fresh view's "
                            f"{figure(units[1][0])} ps and {figure(units[1][1])} fF")
        known = [templates(library) for library in libraries]
        aged_arcs = arcs(aged_cell)
        fresh_arcs = arcs(fresh_cell)
    except UcalError as error:
        misses.append(Miss(source, "ageing", str(error), f"tables comparable with {fresh}", cell=comparison.cell))
        return
    time, load = units[0]

    # arcs of one view only
    for arc in [arc for arc in aged_arcs if arc not in fresh_arcs]:
        misses.append(Miss(source, "ageing", "an arc that the fresh view lacks", f"the arcs of {fresh}", cell=comparison.cell, arc=arc_text(arc)))
    for arc in [arc for arc in fresh_arcs if arc not in aged_arcs]:
        misses.append(Miss(source, "ageing", "no such arc", f"every arc of {fresh}", cell=comparison.cell, arc=arc_text(arc)))

    # tables of each arc
    for arc, fresh_timing in fresh_arcs.items():
        if arc not in aged_arcs:
            continue
        for kind in DELAYS_THEN_TRANSITIONS:
            place = dict(cell=comparison.cell, arc=arc_text(arc), table=kind)
            groups = [timing.groups(kind) for timing in (aged_arcs[arc], fresh_timing)]
            if groups == [[], []]:
                continue
            if [len(found) for found in groups] != [1, 1]:
                counts = " and ".join(str(len(found)) for found in groups)
                misses.append(Miss(source, "ageing", f"{counts} tables in the aged and the fresh view", "one in each", **place))
                continue
            try:
                aged_table, fresh_table = (slew_load_table(found[0], table_templates) for found, table_templates in zip(groups, known))
                axes = same_index(aged_table, fresh_table)
            except UcalError as error:
                misses.append(Miss(source, "ageing", str(error), f"the index of {fresh}", **place))
                continue
            _compare_table(comparison, arc, kind, aged_table[1], fresh_table[1], axes, time, load, source)


def _compare_table(comparison, arc, kind, aged: Table, fresh: Table, axes, time, load, source) -> None:
    below, worst = 0, None
    for row in range(fresh.values.shape[0]):
        for column in range(fresh.values.shape[1]):
            if aged.values[row, column] < fresh.values[row, column]:
                below += 1
                gap = fresh.values[row, column] - aged.values[row, column]
                if worst is None or gap > worst[0]:
                    worst = (gap, row, column)
    if not below:
        return

    _, row, column = worst
    at = dict(zip(axes, (aged.index_1[row], aged.index_2[column])))
    output, related, levels = arc
    reason = (f"{kind} of {related} to {output}{when_text(levels)}: {below} of {fresh.values.size} entries below fresh, "
              f"worst at {figure(at['slew'] * time)} ps and {figure(at['load'] * load)} fF: "
              f"{figure(aged.values[row, column] * time)} ps aged, {figure(fresh.values[row, column] * time)} ps fresh")
    _finding(comparison, f"{related}_to_{output}/{state_key(levels)}/{kind}", reason, source)


# leakage records and parts

@dataclasses.dataclass
class Record:
    corner: str
    states: dict[tuple, dict[str, dict[str, float]]]
    whens: dict[tuple, str] = dataclasses.field(default_factory=dict)  # each state's when as written
    chosen: dict[tuple, str] = dataclasses.field(default_factory=dict)  # the ground of each state's Liberty value


def record(path, cell: str) -> Record:
    """The leakage record of a cell in one view; anything missing or garbled raises."""
    text = read_utf8(path)
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise UcalError(f"not JSON ({error.msg} at line {error.lineno}, column {error.colno})") from None
    return read_record(data, cell)


def read_record(data, cell: str) -> Record:
    """The record in a file's JSON data; anything missing or garbled raises."""
    if not isinstance(data, dict):
        raise UcalError("not a JSON object")
    if data.get("cell") != cell:
        raise UcalError(f"the record of cell {data.get('cell')!r}")
    if data.get("unit") != "W":
        raise UcalError(f"unit {data.get('unit')!r}, not W")
    corner = data.get("corner")
    if not isinstance(corner, str) or not corner:
        raise UcalError("no corner")
    entries = data.get("states")
    if not isinstance(entries, list) or not entries:
        raise UcalError("no states")

    states, whens, chosen = {}, {}, {}
    for number, entry in enumerate(entries, 1):
        if not isinstance(entry, dict) or not isinstance(entry.get("when"), str):
            raise UcalError(f"state {number} without a when")
        levels = state(entry["when"])
        if levels in states:
            raise UcalError(f'state "{entry["when"]}" twice')
        grounds = entry.get("grounds")
        if not isinstance(grounds, dict):
            raise UcalError(f'state "{entry["when"]}" without grounds')
        states[levels] = {name: _figures(figures, f'state "{entry["when"]}" on {name}') for name, figures in grounds.items()}
        whens[levels], chosen[levels] = entry["when"], entry.get("ground")
    return Record(corner, states, whens, chosen)


def _figures(figures, where: str) -> dict[str, float]:
    if not isinstance(figures, dict):
        raise UcalError(f"{where} holds no figures")
    found = {}
    for name in LEAKAGE_FIGURES:
        value = figures.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise UcalError(f"{where}: {name} is {json.dumps(value)}, not a number")
        if name.endswith("spread") and value < 0:
            raise UcalError(f"{where}: {name} is negative")
        found[name] = float(value)
    return found


def ground(aged: dict, fresh: dict) -> str | None:
    """The ground solved in both views whose supply spreads add up least; on a tie the first by name."""
    common = sorted(aged.keys() & fresh.keys())
    if not common:
        return None
    return min(common, key=lambda name: (aged[name]["spread"] + fresh[name]["spread"], name))


def _split(figures: dict[str, float]) -> dict[str, tuple[float, float]]:
    """Each part's power and spread on one ground. The record holds no spread of the channel part, so we bound it by
    the sum of the supply's and the low inputs' spreads, which holds whatever the passes did."""
    return {
        "channel": (figures["supply"] - figures["low"], figures["spread"] + figures["low_spread"]),
        "low": (figures["low"], figures["low_spread"]),
        "pins": (figures["pins"], figures["pins_spread"]),
    }


def parts(grounds: dict[str, dict], chosen: str) -> dict[str, tuple[float, float]]:
    """Each part's power on the chosen ground, and how finely one view reads it: the spread of its passes there, and
    how far the other ground's solve of the same state lies from it. The two grounds solve a state apart, so their
    difference is a repeated run."""
    mine = _split(grounds[chosen])
    others = [_split(figures) for name, figures in grounds.items() if name != chosen]
    return {part: (power, spread + max((abs(other[part][0] - power) for other in others), default=0.0))
            for part, (power, spread) in mine.items()}


def compare_leakage(comparison: Comparison, aged: Record, fresh: Record, source: str) -> None:
    cell = comparison.cell

    # states of one record only
    for levels in [levels for levels in aged.states if levels not in fresh.states]:
        comparison.misses.append(Miss(source, "ageing", "a state that the fresh record lacks", "the states of the fresh record",
                                      cell=cell, index=f"leakage{when_text(levels)}"))
    for levels in [levels for levels in fresh.states if levels not in aged.states]:
        comparison.misses.append(Miss(source, "ageing", "no such state", "every state of the fresh record",
                                      cell=cell, index=f"leakage{when_text(levels)}"))

    # parts of each state
    for levels, fresh_grounds in fresh.states.items():
        if levels not in aged.states:
            continue
        aged_grounds = aged.states[levels]
        chosen = ground(aged_grounds, fresh_grounds)
        if chosen is None:
            solved = f"aged on {', '.join(sorted(aged_grounds)) or 'none'}, fresh on {', '.join(sorted(fresh_grounds)) or 'none'}"
            comparison.misses.append(Miss(source, "ageing", f"grounds solved {solved}", "a ground solved in both views",
                                          cell=cell, index=f"leakage{when_text(levels)}"))
            continue
        aged_parts, fresh_parts = parts(aged_grounds, chosen), parts(fresh_grounds, chosen)
        for part, words in PART_NAMES.items():
            (aged_power, aged_spread), (fresh_power, fresh_spread) = aged_parts[part], fresh_parts[part]
            rise, tolerance = aged_power - fresh_power, aged_spread + fresh_spread
            if rise <= tolerance:
                continue
            reason = (f"{words} leakage{when_text(levels)} on {chosen}: {figure(aged_power * 1e12)} pW aged, "
                      f"{figure(fresh_power * 1e12)} pW fresh, {figure(rise * 1e12)} pW above, "
                      f"past the tolerance of {figure(tolerance * 1e12)} pW")
            _finding(comparison, f"leakage/{state_key(levels)}/{part}", reason, source)


# the pending list

def judge(comparisons: list[Comparison], rows, pending) -> list[tuple[str, bool]]:
    """Each line to print and whether it fails: the rows found, each on the list with exactly its reason or not, then
    the list's rows of the corners compared that the build no longer shows. The rows of a cell whose comparison did
    not run in full are not held stale, because that comparison fails already."""
    lines = []

    # rows found, each once
    found: dict[str, Finding] = {}
    for comparison in comparisons:
        for finding in comparison.findings:
            known = found.setdefault(finding.key, finding)
            if known.reason != finding.reason:
                lines.append((f"{finding.key} is found twice with different reasons: {known.reason}; {finding.reason}", True))

    # found rows against the list
    listed = {row.key: row for row in rows if row.key.lower().startswith(PREFIX)}
    lines += [standing(pending, listed.get(key), key, finding.reason) for key, finding in found.items()]

    # A cell whose record was unread has no corner, so its rows are left alone at every corner.
    corners = {comparison.corner.lower() for comparison in comparisons if comparison.corner}
    unfinished = {((comparison.corner or "").lower(), comparison.cell.lower()) for comparison in comparisons if comparison.misses}
    for key, row in listed.items():
        corner, _, rest = key[len(PREFIX):].lower().partition("/")
        cell = rest.partition("/")[0]
        if key in found or corner not in corners or {(corner, cell), ("", cell)} & unfinished:
            continue
        lines.append((f"{pending}:{row.line}: {key} stands on the list but the build no longer shows it", True))
    return lines
