"""Merging several Liberty libraries into one."""

from __future__ import annotations

import copy
import re

from ucal.errors import UcalError
from ucal.liberty.model import Attribute, Group, Value
from ucal.liberty.parser import parse_file
from ucal.liberty.table import TEMPLATE_KINDS
from ucal.liberty.writer import write_file

UNITS = (
    "time_unit",
    "voltage_unit",
    "current_unit",
    "pulling_resistance_unit",
    "leakage_power_unit",
    "capacitive_load_unit",
)
THRESHOLDS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)
QUANTITY = re.compile(r"\s*([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)\s*(.*?)\s*")


class MergeError(UcalError):
    pass


def _key(value: Value):
    """Compare "1ps" with "1.0ps" and 1 with 1.0 by value."""
    match = QUANTITY.fullmatch(value.text)
    if match:
        return (float(match.group(1)), match.group(2))
    return (None, value.text.strip())


def _shown(attributes: list[Attribute]) -> str:
    if not attributes:
        return "missing"
    return ", ".join(v.text for a in attributes for v in a.values)


def _check_header(first: Group, other: Group, first_source: str, other_source: str) -> None:
    for name in UNITS + THRESHOLDS:
        mine, theirs = first.attributes(name), other.attributes(name)
        keys_mine = [[_key(v) for v in a.values] for a in mine]
        keys_theirs = [[_key(v) for v in a.values] for a in theirs]
        if keys_mine != keys_theirs:
            raise MergeError(
                f"{name} differs: {_shown(mine)} in {first_source}, "
                f"{_shown(theirs)} in {other_source}"
            )


def _template_key(group: Group) -> dict:
    """Template content with index numbers compared by value."""
    content = {}
    for number, item in enumerate(group.items):
        if isinstance(item, Attribute) and item.name.startswith("index_"):
            parts = [part for value in item.values for part in value.text.split(",")]
            content[item.name] = [_key(Value(part)) for part in parts]
        elif isinstance(item, Attribute):
            content[item.name] = [_key(v) for v in item.values]
        else:
            content[number] = item
    return content


def merge(libraries: list[Group], name: str, sources: list[str] | None = None) -> Group:
    """One library with the first header, every template once and every cell."""
    if not libraries:
        raise MergeError("nothing to merge")
    if sources is None:
        sources = [f"library {lib.name}" for lib in libraries]
    if len(sources) != len(libraries):
        raise MergeError(f"{len(libraries)} libraries but {len(sources)} sources")
    for library, source in zip(libraries, sources):
        if library.kind != "library":
            raise MergeError(f"{source}: top group is '{library.kind}', not 'library'")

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

    # header of the first library, with the new templates after its own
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
