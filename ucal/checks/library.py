"""Invariants of a written Liberty file: round trip, shipped header, size and table shape."""

from __future__ import annotations

import dataclasses
from pathlib import Path

from ..errors import UcalError
from ..kit import shipped_header
from ..liberty.model import Attribute, Group, Value
from ..liberty.parser import LibertySyntaxError, parse, parse_file
from ..liberty.table import missing_template, shape, tables, templates
from ..liberty.writer import write

SIZE_LIMIT_BYTES = 50_000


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


# file size

def check_size(path) -> list[Miss]:
    path = Path(path)
    try:
        size = path.stat().st_size
    except OSError as error:
        return [Miss(str(path), "size", f"no file ({error.strerror})", f"under {SIZE_LIMIT_BYTES} bytes")]
    if size >= SIZE_LIMIT_BYTES:
        return [Miss(str(path), "size", f"{size} bytes", f"under {SIZE_LIMIT_BYTES} bytes")]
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


# shipped header

def _keys(attributes: list[Attribute]) -> list[list]:
    return [[value.key for value in attribute.values] for attribute in attributes]


def _listed(attributes: list[Attribute]) -> str:
    return "; ".join(_shown(a.values) for a in attributes) if attributes else "missing"


def check_header(library: Group, shipped: Group, source: str, shipped_source: str) -> list[Miss]:
    """Every attribute and group of the shipped header is in the library and equal by value."""
    misses = []

    def miss(name, found, wanted):
        misses.append(Miss(source, "header", found, f"{wanted} as in {shipped_source}", index=name))

    # attributes, each name once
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

    # groups, each by name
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

def _arc(pin: Group | None, timing: Group) -> str:
    related = timing.get("related_pin") or "?"
    arc = f"{related} to {pin.name}" if pin is not None else related
    when = timing.get("when")
    return f'{arc} when "{when}"' if when else arc


def _where(path: list[Group]) -> str | None:
    """The arc a table lies in, named by the pin above its timing group."""
    pin = arc = None
    for group in path[:-1]:
        if group.kind == "pin":
            pin = group
        elif group.attribute("related_pin") is not None:
            arc = _arc(pin, group)
    return arc


def check_tables(library: Group, source: str) -> list[Miss]:
    """Every table's values fit its index, its own or its template's, and index_1 and index_2 differ in length."""
    try:
        known = templates(library)
    except UcalError as error:
        return [Miss(source, "shape", f"unreadable templates ({error})", "named templates, each name once")]
    misses = []
    for path in tables(library, known):
        table = path[-1]
        for rule, found, wanted in _table(table, known):
            misses.append(Miss(source, rule, found, wanted, cell=path[0].name, arc=_where(path), table=_label(table)))
    return misses


def _table(table: Group, known: dict[str, Group]) -> list[tuple[str, str, str]]:
    """Rule, found and wanted of each miss of one table."""
    template = known.get(table.name) if table.name else None
    misses = []
    missing = missing_template(table, template)
    if missing:
        misses.append(("shape", missing, "a template of that name"))
    try:
        found = shape(table, template)
    except UcalError as error:
        return misses + [("shape", str(error), "index and values lists of numbers")]
    if not found.axes and misses:
        return misses

    # Our own rule alone, since the kit's tables are square
    lengths = found.lengths
    if len(lengths) == 2 and lengths[0] == lengths[1]:
        misses.append(("non-square", f"{lengths[0]} x {lengths[1]} (index_1 and index_2 of {found.origin})",
                       "index_1 and index_2 of unequal length"))
    misfit = found.misfit()
    if misfit:
        misses.append(("shape", *misfit))
    return misses


# whole files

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
