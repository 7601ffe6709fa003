"""Invariants of a written Liberty file: round trip, shipped header, size and table shape."""

from __future__ import annotations

import dataclasses
from pathlib import Path

from .errors import UcalError
from .kit import shipped_header
from .liberty.model import NUMBER, Attribute, Group, Value
from .liberty.parser import LibertySyntaxError, parse, parse_file
from .liberty.table import templates
from .liberty.writer import write

SIZE_LIMIT = 50_000  # bytes of one per-cell file


@dataclasses.dataclass
class Miss:
    file: str
    rule: str
    found: str
    wanted: str
    cell: str | None = None
    arc: str | None = None
    table: str | None = None
    index: str | None = None

    def __str__(self):
        where = [self.file]
        if self.cell:
            where.append(f"cell {self.cell}")
        if self.arc:
            where.append(f"arc {self.arc}")
        if self.table:
            where.append(self.table)
        if self.index:
            where.append(self.index)
        return f"{', '.join(where)}: {self.rule}: found {self.found}, wanted {self.wanted}"


def _shown(values: list[Value]) -> str:
    return ", ".join(f'"{v.text}"' if v.quoted else v.text for v in values)


def _label(group: Group) -> str:
    return f"{group.kind} ({_shown(group.names)})"


# size

def check_size(path) -> list[Miss]:
    path = Path(path)
    try:
        size = path.stat().st_size
    except OSError as error:
        return [Miss(str(path), "size", f"no file ({error.strerror})", f"under {SIZE_LIMIT} bytes")]
    if size >= SIZE_LIMIT:
        return [Miss(str(path), "size", f"{size} bytes", f"under {SIZE_LIMIT} bytes")]
    return []


# round trip

def difference(first: Group, second: Group) -> tuple[str, str, str] | None:
    """Where two groups first differ, with what each holds there, or None when they are equal."""
    if first.kind != second.kind or first.names != second.names:
        return "top group", _label(first), _label(second)
    return _items(first, second, _label(first))


def _items(first: Group, second: Group, where: str) -> tuple[str, str, str] | None:
    for number, (mine, theirs) in enumerate(zip(first.items, second.items)):
        place = f"{where} / item {number + 1}"
        if isinstance(mine, Group) and isinstance(theirs, Group):
            if mine.kind != theirs.kind or mine.names != theirs.names:
                return place, _label(mine), _label(theirs)
            found = _items(mine, theirs, f"{where} / {_label(mine)}")
            if found:
                return found
        elif mine != theirs:
            return place, _item(mine), _item(theirs)
    if len(first.items) != len(second.items):
        return where, f"{len(first.items)} items", f"{len(second.items)} items"
    return None


def _item(item: Attribute | Group) -> str:
    if isinstance(item, Group):
        return _label(item)
    if item.complex:
        return f"{item.name} ({_shown(item.values)})"
    return f"{item.name} : {_shown(item.values)}"


def check_round_trip(library: Group, source: str) -> list[Miss]:
    """Parse, write, parse again gives the same groups, attributes and values."""
    try:
        again = parse(write(library), source=f"{source} as written")
    except UcalError as error:
        return [Miss(source, "round trip", f"an error on writing or reading back ({error})", "the same library")]
    found = difference(library, again)
    if found is None:
        return []
    where, read, written = found
    return [Miss(source, "round trip", f"{written} after writing", read, index=where)]


# header

def _keys(attributes: list[Attribute]) -> list[list]:
    return [[value.key for value in attribute.values] for attribute in attributes]


def _listed(attributes: list[Attribute]) -> str:
    return "; ".join(_shown(a.values) for a in attributes) if attributes else "missing"


def check_header(library: Group, shipped: Group, source: str, shipped_source: str) -> list[Miss]:
    """Every attribute and group of the shipped header is in the library and equal by value."""
    misses = []

    def miss(name, found, wanted):
        misses.append(Miss(source, "header", found, f"{wanted} as in {shipped_source}", index=name))

    names = []
    for item in shipped.items:
        if isinstance(item, Attribute) and item.name not in names:
            names.append(item.name)
    for name in names:
        wanted = shipped.attributes(name)
        if name == "voltage_map":
            # Keyed by supply, so that an extra supply of ours is no miss
            for entry in wanted:
                supply = entry.value
                found = [a for a in library.attributes(name) if a.value == supply]
                if _keys(found) != _keys([entry]):
                    miss(f"voltage_map ({supply})", _listed(found), _listed([entry]))
            continue
        found = library.attributes(name)
        if _keys(found) != _keys(wanted):
            miss(name, _listed(found), _listed(wanted))

    for group in shipped.groups():
        label = _label(group)
        found = [g for g in library.groups(group.kind) if g.names == group.names]
        if len(found) != 1:
            miss(label, f"{len(found)} such groups", "one")
            continue
        mine = found[0]
        inner = []
        for item in group.items + mine.items:
            if isinstance(item, Attribute) and item.name not in inner:
                inner.append(item.name)
        for name in inner:
            if _keys(mine.attributes(name)) != _keys(group.attributes(name)):
                miss(f"{label} {name}", _listed(mine.attributes(name)), _listed(group.attributes(name)))
        if mine.groups() != group.groups():
            miss(label, f"{len(mine.groups())} groups inside", f"the {len(group.groups())} shipped")
    return misses


class Headers:
    """Shipped headers of a corner, found from the release as characterisation finds them."""

    def __init__(self, release, corner: str):
        if corner not in release.corners:
            raise UcalError(f"no corner {corner} in the release (it has {', '.join(release.corners)})")
        self.release = release
        self.corner = release.corners[corner]
        self.read: dict[Path, Group] = {}

    def of(self, cell: str) -> tuple[Path, Group]:
        path = self.release.kit.path(self.corner.header, cell)
        if path not in self.read:
            self.read[path] = shipped_header(path)
        return path, self.read[path]


def check_headers(library: Group, source: str, headers: Headers) -> list[Miss]:
    """The header against the shipped header of each cell's flavour, each shipped file once."""
    cells = library.groups("cell")
    if not cells:
        return [Miss(source, "header", "no cell", "a cell whose flavour names the shipped header")]
    misses, seen = [], set()
    for cell in cells:
        try:
            path, shipped = headers.of(cell.name)
        except UcalError as error:
            misses.append(Miss(source, "header", f"no shipped header ({error})", "the shipped header", cell=cell.name))
            continue
        if path not in seen:
            seen.add(path)
            misses += check_header(library, shipped, source, path.name)
    return misses


# table shape

def _numbers(value: Value, where: str) -> int:
    """How many numbers one quoted list holds; anything else in it raises."""
    text = value.text.replace("\\\r\n", " ").replace("\\\n", " ")
    parts = [part.strip() for part in text.split(",")]
    bad = [part for part in parts if not NUMBER.fullmatch(part)]
    if bad:
        raise UcalError(f"{where} holds '{bad[0]}', not a number")
    return len(parts)


def _length(attribute: Attribute, where: str) -> int:
    if not attribute.values:
        raise UcalError(f"{where}: {attribute.name} is empty")
    return sum(_numbers(value, f"{where}: {attribute.name}") for value in attribute.values)


def _arc(pin: Group | None, timing: Group) -> str:
    related = timing.get("related_pin") or "?"
    arc = f"{related} to {pin.name}" if pin is not None else related
    when = timing.get("when")
    return f'{arc} when "{when}"' if when else arc


def _is_table(group: Group, known: dict[str, Group], arc: str | None) -> bool:
    if group.attribute("values") is not None or group.attribute("index_1") is not None:
        return True
    if not group.name:
        return False
    # A named group without groups inside an arc is a table, even when its template is missing.
    return group.name in known or group.name == "scalar" or (arc is not None and not group.groups())


def check_tables(library: Group, source: str) -> list[Miss]:
    """Every table's values fit its index, its own or its template's, and index_1 and index_2 differ in length."""
    try:
        known = templates(library)
    except UcalError as error:
        return [Miss(source, "shape", f"unreadable templates ({error})", "named templates, each name once")]
    misses = []

    def visit(group, cell, pin, arc):
        for inner in group.groups():
            if inner.kind == "pin":
                visit(inner, cell, inner, arc)
                continue
            if inner.attribute("related_pin") is not None:
                visit(inner, cell, pin, _arc(pin, inner))
                continue
            if _is_table(inner, known, arc):
                for rule, found, wanted in _table(inner, known):
                    misses.append(Miss(source, rule, found, wanted, cell=cell, arc=arc, table=_label(inner)))
            visit(inner, cell, pin, arc)

    for cell in library.groups("cell"):
        visit(cell, cell.name, None, None)
    return misses


def _table(table: Group, known: dict[str, Group]) -> list[tuple[str, str, str]]:
    """Rule, found and wanted of each miss of one table."""
    template = known.get(table.name) if table.name else None
    misses = []
    if table.name and template is None and table.name != "scalar":
        misses.append(("shape", f"template '{table.name}' missing from the library", "a template of that name"))

    # axes and values
    try:
        axes = _axes(table, template)
        values = table.attribute("values")
        rows = [_numbers(value, "values") for value in values.values] if values is not None else []
    except UcalError as error:
        return misses + [("shape", str(error), "index and values lists of numbers")]

    # The scalar template holds no index and exactly one value.
    if not axes and table.name == "scalar":
        if rows != [1]:
            misses.append(("shape", _shape(rows), "1 value (template scalar)"))
        return misses
    if not axes:
        return misses or [("shape", "no index_1 in the table or its template", "an index for the values")]

    lengths = [length for length, _ in axes]
    owners = [owner for _, owner in axes]
    origin = owners[0] if len(set(owners)) == 1 else " and ".join(owners)
    if len(axes) == 1:
        if rows != lengths:
            misses.append(("shape", _shape(rows, columns=False), f"{lengths[0]} values (index_1 of {origin})"))
        return misses
    rows_wanted, columns_wanted = lengths
    if rows_wanted == columns_wanted:
        misses.append(("non-square", f"{rows_wanted} x {columns_wanted} (index_1 and index_2 of {origin})",
                       "index_1 and index_2 of unequal length"))
    if rows != [columns_wanted] * rows_wanted:
        misses.append(("shape", _shape(rows), f"{rows_wanted} x {columns_wanted} (index_1 and index_2 of {origin})"))
    return misses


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
        axes.append((_length(attribute, owner), owner))
    if len(axes) == 3:
        raise UcalError("index_3 makes a three-dimensional table, which Ucal neither writes nor checks")
    return axes


def _shape(rows: list[int], columns: bool = True) -> str:
    if not rows:
        return "no values"
    if len(rows) == 1 and not columns:
        return f"{rows[0]} value{'s' * (rows[0] != 1)}"
    if len(set(rows)) == 1:
        return f"{len(rows)} x {rows[0]}"
    return f"{len(rows)} rows of {', '.join(str(row) for row in rows)} values"


# files

def read(path) -> tuple[Group | None, list[Miss]]:
    """The library in a file, or the miss that says why it cannot be read."""
    try:
        return parse_file(path), []
    except LibertySyntaxError as error:
        return None, [Miss(str(path), "read", error.reason, "Liberty text", index=f"line {error.line}, column {error.column}")]
    except UcalError as error:
        return None, [Miss(str(path), "read", str(error), "a readable Liberty file")]


def check_file(path, headers: Headers) -> list[Miss]:
    source = str(path)
    misses = check_size(path)
    if misses and not Path(path).exists():
        return read(path)[1]
    library, unread = read(path)
    if library is None:
        return misses + unread
    misses += check_round_trip(library, source)
    misses += check_headers(library, source, headers)
    misses += check_tables(library, source)
    return misses


def round_trip_file(path) -> tuple[Group | None, list[Miss]]:
    """Read a file, write it to memory and read it back; the library and any miss."""
    library, misses = read(path)
    if library is None:
        return None, misses
    return library, check_round_trip(library, str(path))


def count_groups(group: Group) -> int:
    return 1 + sum(count_groups(inner) for inner in group.groups())
