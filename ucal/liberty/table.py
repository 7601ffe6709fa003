"""NLDM lookup tables and their templates."""

from __future__ import annotations

import dataclasses
import math
from pathlib import Path
from typing import Iterator

import numpy as np

from ucal.errors import UcalError
from ucal.liberty.model import NUMBER, Attribute, Group, Value, exact_text, number_text

TEMPLATE_KINDS = ("lu_table_template", "power_lut_template")


def _index(values, what: str) -> np.ndarray:
    try:
        index = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise UcalError(f"{what} is not a list of numbers") from error
    if index.ndim != 1 or index.size == 0:
        raise UcalError(f"{what} must be a non-empty list of numbers")
    if not np.all(np.isfinite(index)):
        raise UcalError(f"{what} holds a value that is not finite")
    steps = np.diff(index)
    if np.any(steps <= 0):
        at = int(np.argmax(steps <= 0))
        raise UcalError(
            f"{what} is not strictly increasing ({index[at]:g} then {index[at + 1]:g})"
        )
    return index


def _blend(index: np.ndarray, x: float) -> tuple[list[int], list[float]]:
    """Grid points and weights along one axis, using the edge interval off the grid."""
    if not math.isfinite(x):
        raise UcalError(f"table lookup at {x}")
    if index.size == 1:
        return [0], [1.0]
    lower = int(np.searchsorted(index, x, side="right")) - 1
    lower = min(max(lower, 0), index.size - 2)
    t = (x - index[lower]) / (index[lower + 1] - index[lower])
    return [lower, lower + 1], [1 - t, t]


class Table:
    def __init__(self, index_1, index_2, values):
        self.index_1 = _index(index_1, "index_1")
        self.index_2 = None if index_2 is None else _index(index_2, "index_2")
        try:
            self.values = np.asarray(values, dtype=float)
        except (TypeError, ValueError) as error:
            raise UcalError("table values are not numbers") from error

        if self.index_2 is None:
            shape = (self.index_1.size,)
        else:
            shape = (self.index_1.size, self.index_2.size)
        if self.values.shape != shape:
            raise UcalError(
                f"table values have shape {self.values.shape}, the index needs {shape}"
            )
        if not np.all(np.isfinite(self.values)):
            raise UcalError("table values hold a value that is not finite")

    def at(self, x1: float, x2: float | None = None) -> float:
        """Bilinear lookup, extrapolated linearly from the edge interval off the grid."""
        points_1, weights_1 = _blend(self.index_1, x1)
        if self.index_2 is None:
            if x2 is not None:
                raise UcalError("one-dimensional table looked up with two values")
            return float(sum(w * self.values[p] for p, w in zip(points_1, weights_1)))

        if x2 is None:
            raise UcalError("two-dimensional table looked up with one value")
        points_2, weights_2 = _blend(self.index_2, x2)
        total = 0.0
        for p1, w1 in zip(points_1, weights_1):
            for p2, w2 in zip(points_2, weights_2):
                total += w1 * w2 * self.values[p1, p2]
        return float(total)

    @classmethod
    def from_group(cls, group: Group, templates: dict[str, Group]) -> Table:
        """Table of a cell_rise, rise_transition, rise_power ... group."""
        label = f"{group.kind} ({group.name or ''})"
        template = templates.get(group.name) if group.name else None

        def axis(name):
            attribute = group.attribute(name)
            if attribute is None and template is not None:
                attribute = template.attribute(name)
            return None if attribute is None else _numbers(attribute, label)

        # index of the table or template
        if axis("index_3") is not None:
            raise UcalError(f"{label}: three-dimensional tables are not supported")
        index_1 = axis("index_1")
        index_2 = axis("index_2")
        if index_1 is None:
            if template is None:
                raise UcalError(f"{label}: template '{group.name}' is not in the library")
            raise UcalError(f"{label}: no index_1 in the table or its template")

        # values by row
        rows = _rows(group, label)
        if index_2 is None:
            if len(rows) != 1:
                raise UcalError(f"{label}: a one-dimensional table holds one row, not {len(rows)}")
            values = rows[0]
        else:
            values = rows
            widths = {len(row) for row in rows}
            if len(widths) > 1:
                raise UcalError(f"{label}: rows of unequal length {sorted(widths)}")
        try:
            return cls(index_1, index_2, values)
        except UcalError as error:
            raise UcalError(f"{label}: {error}") from None

    def to_group(self, kind: str, template: str, digits: int = 5) -> Group:
        """A table group holding only values; the template carries the index."""
        if self.index_2 is None:
            rows = [self.values]
        else:
            rows = list(self.values)
        text = [", ".join(number_text(v, digits) for v in row) for row in rows]
        values = Attribute("values", [Value(t, quoted=True) for t in text], complex=True)
        return Group(kind, [Value(template)], [values])


def _numbers(attribute: Attribute, label: str) -> list[float]:
    rows = _split(attribute, label)
    if len(rows) != 1:
        raise UcalError(f"{label}: {attribute.name} must be one list of numbers")
    return rows[0]


def _rows(group: Group, label: str) -> list[list[float]]:
    attribute = group.attribute("values")
    if attribute is None:
        raise UcalError(f"{label}: no values")
    return _split(attribute, label)


def _split(attribute: Attribute, label: str) -> list[list[float]]:
    if not attribute.values:
        raise UcalError(f"{label}: {attribute.name} is empty")
    return [_list(value, f"{label}: {attribute.name}") for value in attribute.values]


def _list(value: Value, where: str) -> list[float]:
    """The numbers of one quoted list; anything else in it raises."""
    text = value.text.replace("\\\r\n", " ").replace("\\\n", " ")
    numbers = []
    for part in text.split(","):
        part = part.strip()
        if not NUMBER.fullmatch(part):
            raise UcalError(f"{where} holds '{part}', not a number")
        numbers.append(float(part))
    return numbers


# values against the index

@dataclasses.dataclass
class Shape:
    """How many numbers each row of a table's values holds, and the length and owner of each index."""

    name: str | None
    rows: list[int]
    axes: list[tuple[int, str]]

    @property
    def lengths(self) -> list[int]:
        return [length for length, _ in self.axes]

    @property
    def origin(self) -> str:
        owners = [owner for _, owner in self.axes]
        return owners[0] if len(set(owners)) == 1 else " and ".join(owners)

    def misfit(self) -> tuple[str, str] | None:
        """What the values hold and what the index wants, when they differ."""
        lengths = self.lengths

        # The scalar template holds no index and exactly one value.
        if not lengths and self.name == "scalar":
            return None if self.rows == [1] else (_shown(self.rows), "1 value (template scalar)")
        if not lengths:
            return "no index_1 in the table or its template", "an index for the values"

        if len(lengths) == 1:
            if self.rows == lengths:
                return None
            return _shown(self.rows, columns=False), f"{lengths[0]} values (index_1 of {self.origin})"
        rows, columns = lengths
        if self.rows == [columns] * rows:
            return None
        return _shown(self.rows), f"{rows} x {columns} (index_1 and index_2 of {self.origin})"


def shape(table: Group, template: Group | None) -> Shape:
    """The shape of a table group's values and index, the table's own index before its template's."""
    axes = _axes(table, template)
    values = table.attribute("values")
    rows = [len(_list(value, "values")) for value in values.values] if values is not None else []
    return Shape(table.name, rows, axes)


def missing_template(table: Group, template: Group | None) -> str | None:
    if table.name and template is None and table.name != "scalar":
        return f"template '{table.name}' missing from the library"
    return None


def _axes(table: Group, template: Group | None) -> list[tuple[int, str]]:
    """Length and owner of each index, the table's own before its template's."""
    axes = []
    for number, axis in enumerate(("index_1", "index_2", "index_3"), 1):
        attribute, owner = table.attribute(axis), "table"
        if attribute is None and template is not None:
            attribute, owner = template.attribute(axis), f"template {table.name}"
        if attribute is None:
            continue
        if len(axes) != number - 1:
            raise UcalError(f"{owner} has {axis} but no index_{number - 1}")
        axes.append((sum(len(row) for row in _split(attribute, owner)), owner))
    if len(axes) == 3:
        raise UcalError("index_3 makes a three-dimensional table, which Ucal neither writes nor checks")
    return axes


def _shown(rows: list[int], columns: bool = True) -> str:
    if not rows:
        return "no values"
    if len(rows) == 1 and not columns:
        return f"{rows[0]} value{'s' * (rows[0] != 1)}"
    if len(set(rows)) == 1:
        return f"{len(rows)} x {rows[0]}"
    return f"{len(rows)} rows of {', '.join(str(row) for row in rows)} values"


# the tables of a library

def tables(library: Group, known: dict[str, Group]) -> Iterator[list[Group]]:
    """Every table in the library's cells, as the groups from its cell down to it."""
    for cell in library.groups("cell"):
        yield from _tables([cell], known, False)


def _tables(above: list[Group], known: dict[str, Group], in_arc: bool) -> Iterator[list[Group]]:
    for inner in above[-1].groups():
        path = [*above, inner]
        if inner.kind == "pin":
            yield from _tables(path, known, in_arc)
            continue
        if inner.attribute("related_pin") is not None:
            yield from _tables(path, known, True)
            continue
        if _is_table(inner, known, in_arc):
            yield path
        yield from _tables(path, known, in_arc)


def _is_table(group: Group, known: dict[str, Group], in_arc: bool) -> bool:
    if group.attribute("values") is not None or group.attribute("index_1") is not None:
        return True
    if not group.name:
        return False
    # A named group without groups inside an arc is a table, even when its template is missing.
    return group.name in known or group.name == "scalar" or (in_arc and not group.groups())


def place(path: list[Group]) -> str:
    """A group path that a reader can follow, such as cell (X) / pin (Y) / timing (related_pin A) / cell_rise (T)."""
    steps = []
    for group in path:
        names = ", ".join(value.text for value in group.names)
        related = group.get("related_pin")
        if not names and related is not None:
            when = group.get("when")
            names = f"related_pin {related}" + (f", when {when}" if when else "")
        steps.append(f"{group.kind} ({names})")
    return " / ".join(steps)


def require_fit(library: Group, source: str | Path) -> Group:
    """The library, once every table's values fit its index; the first table that does not raises."""
    try:
        known = templates(library)
    except UcalError as error:
        raise UcalError(f"{source}: {error}") from None
    for path in tables(library, known):
        table = path[-1]
        reason = _misfit(table, known.get(table.name) if table.name else None)
        if reason:
            raise UcalError(f"{source}: {place(path)}: {reason}")
    return library


def _misfit(table: Group, template: Group | None) -> str | None:
    missing = missing_template(table, template)
    if missing:
        return missing
    try:
        found = shape(table, template)
    except UcalError as error:
        return str(error)
    misfit = found.misfit()
    return f"found {misfit[0]}, wanted {misfit[1]}" if misfit else None


def template_group(
    name: str,
    variable_1: str,
    index_1,
    variable_2: str | None = None,
    index_2=None,
    kind: str = "lu_table_template",
) -> Group:
    """An lu_table_template (or power_lut_template) with its index written exactly."""
    if kind not in TEMPLATE_KINDS:
        raise UcalError(f"'{kind}' is not a table template kind")
    if (variable_2 is None) != (index_2 is None):
        raise UcalError(f"template {name}: variable_2 and index_2 go together")
    axes = [(variable_1, _index(index_1, f"template {name} index_1"))]
    if index_2 is not None:
        axes.append((variable_2, _index(index_2, f"template {name} index_2")))

    group = Group(kind, [Value(name)])
    for number, (variable, _) in enumerate(axes, 1):
        group.set(f"variable_{number}", variable)
    for number, (_, index) in enumerate(axes, 1):
        text = ", ".join(exact_text(x) for x in index)
        group.set_complex(f"index_{number}", [text], quoted=True)
    return group


def templates(library: Group) -> dict[str, Group]:
    """Table templates of a library by name."""
    found: dict[str, Group] = {}
    for kind in TEMPLATE_KINDS:
        for group in library.groups(kind):
            if group.name is None:
                raise UcalError(f"{kind} without a name in library {library.name}")
            known = found.get(group.name)
            if known is not None and known.items != group.items:
                raise UcalError(
                    f"library {library.name} has two different templates named {group.name}"
                )
            found.setdefault(group.name, group)
    return found
