"""The unseen-point gate on a written scaled file: its record covers every table on the whole unseen set, within the gate."""

from __future__ import annotations

import math
from pathlib import Path

from ..ageing import fit as fitting
from ..ageing.scaled import current, read_unseen
from ..build import fit_name, library_name
from ..errors import UcalError
from ..liberty.arcs import TABLE_KINDS, arc_text, arcs, only_cell
from ..liberty.table import Table, templates
from .library import Miss, read


def check_unseen(path, folder, fresh_folder, corner, stress_file) -> list[Miss]:
    """A scaled per-cell file must have an unseen-point record that covers every table of every arc on the whole
    unseen set, with every point within the gate. A record whose files are not those there now raises."""
    # the file and its record
    path = Path(path)
    cell, _, label = path.name.removesuffix(".lib").partition(".")
    record = Path(folder) / fit_name(label, "unseen", cell)
    library, misses = read(path)
    if library is None:
        return misses
    try:
        unseen = read_unseen(record, cell)
        timings = arcs(only_cell(library, cell))
    except UcalError as error:
        return [Miss(str(path), "unseen", str(error), "an unseen-point record of the cell", cell=cell)]
    current(unseen, Path(fresh_folder) / library_name(corner, cell), stress_file, record)

    # every table against the record
    known = templates(library)
    for key, timing in timings.items():
        for kind in TABLE_KINDS:
            if not timing.groups(kind):
                continue
            place = dict(cell=cell, arc=arc_text(key), table=kind)
            found = [point for point in unseen.points if point.arc == arc_text(key) and point.table == kind]
            try:
                table = Table.from_group(timing.groups(kind)[0], known)
            except UcalError as error:
                misses.append(Miss(str(path), "unseen", str(error), "a table over slew and load", **place))
                continue
            wanted = expected(table.index_1, table.index_2)
            have = sorted((point.at, point.slew_ps, point.load_ff) for point in found)
            if not _same_points(have, wanted):
                misses.append(Miss(str(path), "unseen", f"{len(have)} points in {record}", f"the {len(wanted)} unseen points of its grid", **place))
                continue
            if (wrong := _unlike_file(table, found)) is not None:
                misses.append(Miss(str(path), "unseen", f"{wrong.scaled_ps:.5g} ps in {record} at {wrong.slew_ps:g} ps, {wrong.load_ff:g} fF",
                                   f"the file's own value there, {table.at(wrong.slew_ps, wrong.load_ff):.5g} ps", **place))
                continue
            worst = fitting.worst(found)
            if not worst.passed:
                misses.append(Miss(str(path), "unseen", worst.text(), f"every unseen point within {fitting.GATE_SHARE:.0%} or {fitting.GATE_FLOOR_PS:g} ps", **place))
    return misses


def expected(slews, loads) -> list[tuple]:
    """(place, slew, load) of every unseen point of a grid, sorted."""
    grid = [("grid", float(slews[row]), float(loads[column])) for row, column in fitting.unseen(slews, loads)]
    middle = [("midpoint", slew, load) for slew in fitting.midpoints(slews) for load in fitting.midpoints(loads)]
    return sorted(grid + middle)


def _same_points(have, wanted) -> bool:
    """The same places and points, to the six digits that a record keeps."""
    return len(have) == len(wanted) and all(
        mine[0] == theirs[0] and math.isclose(mine[1], theirs[1], rel_tol=1e-5) and math.isclose(mine[2], theirs[2], rel_tol=1e-5)
        for mine, theirs in zip(have, wanted))


def _unlike_file(table, points):
    """The first unseen grid point whose scaled value in the record is not the file's entry there, to the five
    significant digits that the file keeps; None when all agree. The scaled file is in picoseconds."""
    for point in points:
        if point.at == "grid" and not math.isclose(table.at(point.slew_ps, point.load_ff), point.scaled_ps, rel_tol=1e-4, abs_tol=1e-4):
            return point
    return None
