"""A library's delay, slew and leakage scaled by the ratios of a ratio library on the same index."""

from __future__ import annotations

import copy
import math
import re

import numpy as np

from ucal.errors import UcalError
from ucal.liberty.arcs import TABLE_KINDS, state
from ucal.liberty.model import Attribute, Group, Value, number_text
from ucal.liberty.parser import parse_file, word_pattern
from ucal.liberty.table import Table, require_fit, templates
from ucal.liberty.writer import write_file

# The fit marks its ratio files with this library attribute, so that no other library is taken for ratios
RATIO_MARK = "ucal_ratio_library"


def _product(values: np.ndarray, ratios: np.ndarray) -> np.ndarray:
    return values * ratios


class _Place:
    """Where a scale error is, from the two files down to the table."""

    def __init__(self, library: str, ratio: str, *parts: str):
        self.library, self.ratio, self.parts = library, ratio, parts

    def at(self, *parts: str) -> _Place:
        return _Place(self.library, self.ratio, *self.parts, *parts)

    def error(self, reason: str) -> UcalError:
        where = ", ".join((f"{self.library} by {self.ratio}", *self.parts))
        return UcalError(f"{where}: {reason}")


# matching keys

def _literals(when: str | None, place: _Place) -> tuple:
    """The input state of a when, in any order of its literals."""
    try:
        return state(when)
    except UcalError as error:
        raise place.error(str(error)) from None


def _arc(pin: Group, timing: Group) -> str:
    when = timing.get("when")
    return f"{timing.get('related_pin') or ''} to {pin.name}" + (f" when {when}" if when else "")


def _arcs(cell: Group, place: _Place, side: str) -> dict:
    """Timing groups of a cell by (pin, related pin, when literals), with the arc's name."""
    found = {}
    for pin in cell.groups("pin"):
        for timing in pin.groups("timing"):
            arc = f"arc {_arc(pin, timing)}"
            related = " ".join((timing.get("related_pin") or "").split())
            key = (pin.name, related, _literals(timing.get("when"), place.at(arc)))
            if key in found:
                raise place.at(arc).error(f"the {side} has two timing groups for this arc")
            found[key] = (arc, timing)
    return found


def _states(cell: Group, place: _Place, side: str) -> dict:
    """leakage_power groups of a cell by their when literals, with the state's name."""
    found = {}
    for group in cell.groups("leakage_power"):
        when = group.get("when")
        state = f"leakage_power when {when}" if when else "leakage_power"
        key = _literals(when, place.at(state))
        if key in found:
            raise place.at(state).error(f"the {side} has two leakage_power groups for this state")
        found[key] = (state, group)
    return found


def _unmatched(mine: dict, theirs: dict, place: _Place, reason: str) -> None:
    for key, (name, _) in mine.items():
        if key not in theirs:
            raise place.at(name).error(reason)


# scaled values

def _number(group: Group, name: str, place: _Place, side: str) -> float:
    try:
        x = group.number(name)
    except UcalError:
        raise place.error(f"{name} in the {side} is '{group.get(name)}', not a number") from None
    if x is None:
        raise place.error(f"the {side} has no {name}")
    if not math.isfinite(x):
        raise place.error(f"{name} in the {side} is {x}, not finite")
    return x


def _scale_number(group: Group, ratio_group: Group, name: str, place: _Place) -> None:
    value = _number(group, name, place, "library")
    ratio = _number(ratio_group, name, place, "ratio file")
    product = value * ratio
    if not math.isfinite(product):
        raise place.error(f"{name} {value:g} times the ratio {ratio:g} is not finite")
    group.set(name, Value.measured(product))


def _table(group: Group, shapes: dict, place: _Place, side: str) -> Table:
    try:
        return Table.from_group(group, shapes)
    except UcalError as error:
        raise place.error(f"in the {side}, {error}") from None


def _same_index(table: Table, ratio: Table, place: _Place) -> None:
    for axis in ("index_1", "index_2"):
        mine, theirs = getattr(table, axis), getattr(ratio, axis)
        if mine is None and theirs is None:
            continue
        if mine is None or theirs is None or not np.array_equal(mine, theirs):
            shown = [", ".join(f"{x:g}" for x in index) if index is not None else "none" for index in (mine, theirs)]
            raise place.error(f"{axis} differs, {shown[0]} in the library and {shown[1]} in the ratio file")


def _point(table: Table, at: tuple) -> str:
    indexes = (table.index_1, table.index_2)
    return ", ".join(f"{index[i]:g}" for index, i in zip(indexes, at))


def _scale_table(group: Group, ratio_group: Group, shapes: dict, ratio_shapes: dict, place: _Place) -> None:
    table = _table(group, shapes, place, "library")
    ratio = _table(ratio_group, ratio_shapes, place, "ratio file")
    _same_index(table, ratio, place)

    with np.errstate(over="ignore", invalid="ignore"):
        product = _product(table.values, ratio.values)
    if not np.all(np.isfinite(product)):
        at = tuple(int(i) for i in np.argwhere(~np.isfinite(product))[0])
        raise place.error(f"the product at ({_point(table, at)}) is not finite")

    rows = [product] if product.ndim == 1 else list(product)
    group.set_complex("values", [", ".join(number_text(x) for x in row) for row in rows], quoted=True)


def _scale_timing(timing: Group, ratio_timing: Group, shapes: dict, ratio_shapes: dict, place: _Place) -> None:
    for kind in TABLE_KINDS:
        tables = [group.groups(kind) for group in (timing, ratio_timing)]
        for side, listed in zip(("library", "ratio file"), tables):
            if len(listed) > 1:
                raise place.at(kind).error(f"the {side} has {len(listed)} of this table")
        if tables[0] and not tables[1]:
            raise place.at(kind).error("the ratio file has no ratio table for it")
        if tables[1] and not tables[0]:
            raise place.at(kind).error("the library has no table for this ratio table")
        if tables[0]:
            _scale_table(tables[0][0], tables[1][0], shapes, ratio_shapes, place.at(kind))


def _scale_cell(cell: Group, ratio_cell: Group, shapes: dict, ratio_shapes: dict, place: _Place) -> None:
    for group in (cell, ratio_cell):
        if group.groups("bus") or group.groups("bundle"):
            raise place.error("buses and bundles are not scaled")

    # timing arcs
    arcs = _arcs(cell, place, "library")
    ratio_arcs = _arcs(ratio_cell, place, "ratio file")
    _unmatched(arcs, ratio_arcs, place, "the ratio file has no timing group for this arc")
    _unmatched(ratio_arcs, arcs, place, "the library has no timing group for this arc")
    for key, (arc, timing) in arcs.items():
        _scale_timing(timing, ratio_arcs[key][1], shapes, ratio_shapes, place.at(arc))

    # leakage states
    states = _states(cell, place, "library")
    ratio_states = _states(ratio_cell, place, "ratio file")
    _unmatched(states, ratio_states, place, "the ratio file has no leakage_power group for this state")
    _unmatched(ratio_states, states, place, "the library has no leakage_power group for this state")
    for key, (state, group) in states.items():
        _scale_number(group, ratio_states[key][1], "value", place.at(state))

    # whole cell
    present = [group.attribute("cell_leakage_power") is not None for group in (cell, ratio_cell)]
    if present[0] != present[1]:
        side = "ratio file" if present[0] else "library"
        raise place.at("cell_leakage_power").error(f"the {side} has none")
    if present[0]:
        _scale_number(cell, ratio_cell, "cell_leakage_power", place.at("cell_leakage_power"))


def scale(library: Group, ratios: Group, name: str, sources: tuple[str, str] | None = None) -> Group:
    """A copy of library named name, with every delay, slew and leakage multiplied by its ratio."""
    if not re.fullmatch(word_pattern(), name or ""):
        raise UcalError(f"{name!r} is not a Liberty name for the scaled library")
    place = _Place(*(sources or (f"library {library.name}", f"library {ratios.name}")))
    if ratios.get(RATIO_MARK) != "true":
        raise UcalError(f"{place.ratio}: not a ratio library, which ucal fit marks with {RATIO_MARK} : true")
    scaled = copy.deepcopy(library)
    scaled.names = [Value(name)]
    shapes, ratio_shapes = (_templates(group, place, side) for group, side in ((scaled, "library"), (ratios, "ratio file")))

    # cells, each by name
    cells, ratio_cells = _cells(scaled, place, "library"), _cells(ratios, place, "ratio file")
    _unmatched(cells, ratio_cells, place, "the ratio file has no cell of this name")
    _unmatched(ratio_cells, cells, place, "the library has no cell of this name")
    for key, (cell_name, cell) in cells.items():
        _scale_cell(cell, ratio_cells[key][1], shapes, ratio_shapes, place.at(cell_name))
    return scaled


def _templates(library: Group, place: _Place, side: str) -> dict:
    try:
        return templates(library)
    except UcalError as error:
        raise place.error(f"in the {side}, {error}") from None


def _cells(library: Group, place: _Place, side: str) -> dict:
    found = {}
    for cell in library.groups("cell"):
        if cell.name in found:
            raise place.at(f"cell {cell.name}").error(f"the {side} has two cells of this name")
        found[cell.name] = (f"cell {cell.name}", cell)
    return found


def mark_ratios(library: Group) -> Group:
    """Mark a library as one of ratio tables. Liberty takes a user attribute once a define names its group and type."""
    library.items[:0] = [
        Attribute("define", [RATIO_MARK, "library", "boolean"], complex=True),
        Attribute(RATIO_MARK, ["true"]),
    ]
    return library


def scale_file(path, ratio_path, out, name: str) -> Group:
    library, ratios = require_fit(parse_file(path), path), require_fit(parse_file(ratio_path), ratio_path)
    scaled = scale(library, ratios, name, sources=(str(path), str(ratio_path)))
    write_file(scaled, out, f"Written by ucal lib scale from {path} times {ratio_path}. Do not edit.")
    return scaled
