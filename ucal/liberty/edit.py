"""Setting and deleting one simple attribute of a Liberty library by its group path."""

from __future__ import annotations

import re

from ucal.errors import UcalError
from ucal.liberty.model import Attribute, Group, Value
from ucal.liberty.parser import parse_file, word_pattern
from ucal.liberty.table import require_fit
from ucal.liberty.writer import STRING_BODY, write_file

STEP = re.compile(r"\s*([A-Za-z_]\w*)\s*\((.*)\)\s*")
NAME = re.compile(r"\s*([A-Za-z_]\w*)\s*")


def _names(text: str) -> list[str]:
    names = [part.strip().strip('"') for part in text.split(",")]
    return [] if names == [""] else names


def _target(library: Group, path: str) -> tuple[Group, str]:
    """The one group that path names, and the attribute's name at its end."""
    *steps, last = path.split("/")
    group = library
    for step in steps:
        found = STEP.fullmatch(step)
        if not found:
            raise UcalError(f"path {path}: '{step}' is not kind(name)")
        kind, names = found[1], _names(found[2])
        matches = [inner for inner in group.groups(kind) if [name.text for name in inner.names] == names]
        if len(matches) != 1:
            count = "no group" if not matches else f"{len(matches)} groups"
            raise UcalError(f"path {path}: {count} {step.strip()} in {group.kind} ({group.name or ''})")
        group = matches[0]

    attribute = NAME.fullmatch(last)
    if not attribute:
        raise UcalError(f"path {path}: '{last}' is not the name of an attribute")
    return group, attribute[1]


def _simple(group: Group, name: str, path: str) -> Attribute | None:
    found = [item for item in group.items if isinstance(item, Attribute) and item.name == name]
    if len(found) > 1:
        raise UcalError(f"path {path}: {group.kind} ({group.name or ''}) has {len(found)} attributes {name}")
    if found and found[0].complex:
        raise UcalError(f"path {path}: {name} is a complex attribute, not a simple one")
    return found[0] if found else None


def edit(library: Group, path: str, value: str | None = None, delete: bool = False) -> Group:
    """Set the simple attribute at path to value, or delete it; the library is changed in place."""
    if delete == (value is not None):
        raise UcalError(f"path {path}: give either a value or a delete")
    group, name = _target(library, path)
    known = _simple(group, name, path)

    if delete:
        if known is None:
            raise UcalError(f"path {path}: {group.kind} ({group.name or ''}) has no attribute {name}")
        group.remove(lambda item: item is known)
        return library

    # Keep the quotes of the attribute replaced, and quote any value that is not a Liberty word
    quoted = (known is not None and known.values[0].quoted) or not re.fullmatch(word_pattern(), value)
    if quoted and not STRING_BODY.fullmatch(value):
        raise UcalError(f"path {path}: {value!r} cannot be written inside quotes")
    group.set(name, Value(value, quoted))
    return library


def edit_file(file, out, sets: list[str], deletes: list[str]) -> Group:
    """Apply every PATH=VALUE of sets and then every PATH of deletes, and write the result to out."""
    if not sets and not deletes:
        raise UcalError(f"{file}: nothing to edit, give --set PATH=VALUE or --delete PATH")
    library = require_fit(parse_file(file), file)
    try:
        for pair in sets:
            path, equals, value = pair.partition("=")
            if not equals:
                raise UcalError(f"--set {pair} is not PATH=VALUE")
            edit(library, path.strip(), value.strip())
        for path in deletes:
            edit(library, path.strip(), delete=True)
    except UcalError as error:
        raise UcalError(f"{file}: {error}") from None
    write_file(library, out)
    return library
