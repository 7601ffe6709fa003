"""Merging several Liberty libraries into one."""

from __future__ import annotations

import copy

from ucal.errors import UcalError
from ucal.liberty.model import HEADER, HEADER_COMPLEX, HEADER_GROUPS, Attribute, Group, Value
from ucal.liberty.parser import parse_file
from ucal.liberty.table import TEMPLATE_KINDS, require_fit
from ucal.liberty.writer import write_file


class MergeError(UcalError):
    pass


def _keys(attributes: list[Attribute], skip: int = 0) -> list[list]:
    return [[value.key for value in attribute.values[skip:]] for attribute in attributes]


def _shown(attributes: list[Attribute], skip: int = 0) -> str:
    if not attributes:
        return "missing"
    return ", ".join(value.text for attribute in attributes for value in attribute.values[skip:])


def _compare(name: str, mine: list[Attribute], theirs: list[Attribute], sources: tuple[str, str], skip: int = 0) -> None:
    if _keys(mine, skip) != _keys(theirs, skip):
        first, other = sources
        raise MergeError(f"{name} differs: {_shown(mine, skip)} in {first}, {_shown(theirs, skip)} in {other}")


def _check_header(first: Group, other: Group, first_source: str, other_source: str) -> None:
    """Every header attribute, supply and operating condition agrees by value, a missing one included."""
    sources = (first_source, other_source)
    for name in dict.fromkeys(HEADER + HEADER_COMPLEX):
        if name != "voltage_map":
            _compare(name, first.attributes(name), other.attributes(name), sources)

    # supplies, in any order
    def entries(library, supply):
        return [entry for entry in library.attributes("voltage_map") if (entry.value or "") == supply]

    supplies = {entry.value or "" for library in (first, other) for entry in library.attributes("voltage_map")}
    for supply in sorted(supplies):
        _compare(f"voltage_map ({supply})", entries(first, supply), entries(other, supply), sources, skip=1)

    for kind in HEADER_GROUPS:
        _check_groups(kind, first.groups(kind), other.groups(kind), sources)


def _check_groups(kind: str, mine: list[Group], theirs: list[Group], sources: tuple[str, str]) -> None:
    names = [sorted(group.name or "" for group in groups) for groups in (mine, theirs)]
    if names[0] != names[1]:
        shown = [", ".join(listed) if listed else "missing" for listed in names]
        raise MergeError(f"{kind} differs: {shown[0]} in {sources[0]}, {shown[1]} in {sources[1]}")

    def by_name(group):
        return group.name or ""

    for group, match in zip(sorted(mine, key=by_name), sorted(theirs, key=by_name)):
        label = f"{kind} ({group.name or ''})"
        inner = [item.name for item in group.items + match.items if isinstance(item, Attribute)]
        for name in dict.fromkeys(inner):
            _compare(f"{label} {name}", group.attributes(name), match.attributes(name), sources)
        if group.groups() != match.groups():
            raise MergeError(f"{label} differs in the groups inside it between {sources[0]} and {sources[1]}")


def _template_key(group: Group) -> dict:
    """Template content with index numbers compared by value."""
    content = {}
    for number, item in enumerate(group.items):
        if isinstance(item, Attribute) and item.name.startswith("index_"):
            parts = [part for value in item.values for part in value.text.split(",")]
            content[item.name] = [Value(part).key for part in parts]
        elif isinstance(item, Attribute):
            content[item.name] = [v.key for v in item.values]
        else:
            content[number] = item
    return content


def merge(libraries: list[Group], name: str, sources: list[str] | None = None) -> Group:
    """One library with the first header, every template once and every cell."""
    # libraries and their headers
    if not libraries:
        raise MergeError("nothing to merge")
    if sources is None:
        sources = [f"library {lib.name}" for lib in libraries]
    if len(sources) != len(libraries):
        raise MergeError(f"{len(libraries)} libraries but {len(sources)} sources")
    for library, source in zip(libraries, sources):
        if library.kind != "library":
            raise MergeError(f"{source}: top group is '{library.kind}', not 'library'")
        require_fit(library, source)

    first = libraries[0]
    for library, source in zip(libraries[1:], sources[1:]):
        _check_header(first, library, sources[0], source)

    # templates, each name once
    seen: dict[tuple[str, str], tuple[Group, str]] = {}
    extra: list[Group] = []
    for library, source in zip(libraries, sources):
        for group in library.groups():
            if group.kind not in TEMPLATE_KINDS:
                continue
            key = (group.kind, group.name)
            if key not in seen:
                seen[key] = (group, source)
                if library is not first:
                    extra.append(group)
                continue
            known, known_source = seen[key]
            if _template_key(known) != _template_key(group):
                raise MergeError(
                    f"{group.kind} {group.name} differs between {known_source} and {source}"
                )

    # cells, each name once
    owners: dict[str, str] = {}
    cells: list[Group] = []
    for library, source in zip(libraries, sources):
        for cell in library.groups("cell"):
            if cell.name in owners:
                raise MergeError(
                    f"cell {cell.name} is in both {owners[cell.name]} and {source}"
                )
            owners[cell.name] = source
            cells.append(cell)

    # first header with new templates
    header = [i for i in first.items if not (isinstance(i, Group) and i.kind == "cell")]
    last = max(
        (n for n, i in enumerate(header) if isinstance(i, Group) and i.kind in TEMPLATE_KINDS),
        default=len(header) - 1,
    )
    items = header[: last + 1] + extra + header[last + 1 :] + cells
    return Group("library", [Value(name)], copy.deepcopy(items))


def merge_files(paths, out, name: str) -> Group:
    paths = [str(p) for p in paths]
    merged = merge([parse_file(p) for p in paths], name, sources=paths)
    write_file(merged, out)
    return merged
