"""Picking cells out of a Liberty library."""

from __future__ import annotations

import copy

from ucal.errors import UcalError
from ucal.liberty.model import Group
from ucal.liberty.parser import parse_file
from ucal.liberty.table import require_fit
from ucal.liberty.writer import write_file


def subset(library: Group, cells: list[str]) -> Group:
    """The header and templates with exactly the named cells, in that order."""
    if not cells:
        raise UcalError(f"no cells named for a subset of library {library.name}")
    repeated = sorted({c for c in cells if cells.count(c) > 1})
    if repeated:
        raise UcalError(f"cells named more than once: {', '.join(repeated)}")

    present = {cell.name: cell for cell in library.groups("cell")}
    missing = [c for c in cells if c not in present]
    if missing:
        raise UcalError(f"library {library.name} has no cell {', '.join(missing)}")

    header = [i for i in library.items if not (isinstance(i, Group) and i.kind == "cell")]
    items = header + [present[c] for c in cells]
    return Group(library.kind, list(library.names), copy.deepcopy(items))


def subset_file(path, out, cells: list[str]) -> Group:
    library = require_fit(parse_file(path), path)
    try:
        picked = subset(library, cells)
    except UcalError as error:
        raise UcalError(f"{path}: {error}") from None
    write_file(picked, out)
    return picked
