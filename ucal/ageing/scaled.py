"""The scaled view: fresh files times their ratio tables, for the cells whose fit passed the unseen-point gate."""

from __future__ import annotations

import dataclasses
import json
import math
import re
import shutil
from pathlib import Path

from ..char.views import View
from ..checks.library import Miss, read
from ..errors import UcalError
from ..files import Unwritable, hold, make_folder, remove
from ..liberty.arcs import TABLE_KINDS, arc_text, arcs, only_cell
from ..liberty.scale import scale_file
from ..liberty.table import Table, templates
from ..checks.pending import excuses
from . import fit as fitting
from .run import RUNS, beside, digest, leakage_path, misses_path, ratio_path, unseen_path

POINT_FIELDS = ("slew_ps", "load_ff", "fresh_ps", "aged_ps", "scaled_ps", "library_ps")
# The files that a record is tied to by their SHA-256 in it (field NAME_sha256): what each is, and how the fit used it
TIES = {"fresh": ("fresh file", "fitted from"), "stress": ("stress file", "fitted under"),
        "ratio": ("ratio file", "written with"), "leakage": ("leakage ratio record", "written with")}


# unseen records

@dataclasses.dataclass
class Unseen:
    path: Path
    cell: str
    corner: str
    stress: str
    slews: list
    loads: list
    points: list  # fitting.Point
    runs: dict
    sha256: dict  # {tie: SHA-256}

    @property
    def worst(self) -> fitting.Point:
        return fitting.worst(self.points)

    @property
    def passed(self) -> bool:
        return self.worst.passed


def read_unseen(path, cell) -> Unseen:
    """The unseen-point record of a cell; anything missing or garbled raises with the file's name."""
    path = Path(path)
    try:
        data = json.loads(path.read_text(encoding="utf-8"))
    except OSError as error:
        raise UcalError(f"{path}: no unseen-point record ({error.strerror}); run ucal fit first") from None
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise UcalError(f"{path}: not a JSON record ({error})") from None
    if not isinstance(data, dict) or data.get("cell") != cell:
        raise UcalError(f"{path}: not the unseen-point record of {cell}")
    if not isinstance(data.get("corner"), str) or data.get("unit") != "ps":
        raise UcalError(f"{path}: needs a corner and unit ps")
    slews, loads = data.get("slews_ps"), data.get("loads_ff")
    if not _numbers(slews) or not _numbers(loads):
        raise UcalError(f"{path}: slews_ps and loads_ff must be lists of numbers")
    entries = data.get("points")
    if not isinstance(entries, list) or not entries:
        raise UcalError(f"{path}: no unseen points")
    points = [_point(entry, path, number) for number, entry in enumerate(entries, 1)]
    runs = data.get("runs")
    if not isinstance(runs, dict) or sorted(runs) != sorted(RUNS) or not all(is_count(runs[name]) for name in RUNS) or not runs["direct"]:
        raise UcalError(f"{path}: runs must count {', '.join(RUNS)}, direct above zero")
    if data.get("gate") != {"share": fitting.GATE_SHARE, "floor_ps": fitting.GATE_FLOOR_PS}:
        raise UcalError(f"{path}: a gate other than {fitting.GATE_SHARE:.0%} or {fitting.GATE_FLOOR_PS:g} ps")
    if not isinstance(data.get("stress"), str) or data.get("passed") not in (True, False):
        raise UcalError(f"{path}: needs its stress and its verdict")
    if data["passed"] is not all(point.passed for point in points):
        raise UcalError(f"{path}: passed is {json.dumps(data['passed'])}, and its points say {json.dumps(not data['passed'])}")
    hashes = {tie: data.get(f"{tie}_sha256") for tie in TIES}
    for tie, value in hashes.items():
        if not isinstance(value, str) or not re.fullmatch(r"[0-9a-f]{64}", value):
            what, how = TIES[tie]
            raise UcalError(f"{path}: needs {tie}_sha256, the SHA-256 of the {what} it was {how}; run ucal fit again")
    return Unseen(path, cell, data["corner"], data["stress"], slews, loads, points, runs, hashes)


def is_number(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def is_count(value) -> bool:
    return isinstance(value, int) and not isinstance(value, bool) and value >= 0


def _numbers(values) -> bool:
    return isinstance(values, list) and bool(values) and all(is_number(value) for value in values)


def _point(entry, path, number) -> fitting.Point:
    if not isinstance(entry, dict):
        raise UcalError(f"{path}: point {number} is not an object")
    bad = [name for name in POINT_FIELDS if not is_number(entry.get(name))]
    texts = [name for name in ("arc", "table", "at") if not isinstance(entry.get(name), str)]
    if bad or texts or entry["at"] not in ("grid", "midpoint") or entry["table"] not in TABLE_KINDS:
        raise UcalError(f"{path}: point {number} lacks or garbles {', '.join(bad + texts) or 'its table or place'}")
    return fitting.Point(entry["arc"], entry["table"], entry["at"], *(float(entry[name]) for name in POINT_FIELDS))


def judged(unseen: Unseen):
    """(passed, worst point): the gate recomputed from each point's values."""
    worst = unseen.worst
    return worst.passed, worst


# the gate on written files

def check_unseen(path, folder, fresh_folder, corner, stress_file) -> list[Miss]:
    """A scaled per-cell file must have an unseen-point record that covers every table of every arc on the whole
    unseen set, with every point within the gate. A record whose files are not those there now raises."""
    path = Path(path)
    cell, _, label = path.name.removesuffix(".lib").partition(".")
    record = Path(folder) / f"{cell}.{label}.unseen.json"
    library, misses = read(path)
    if library is None:
        return misses
    try:
        unseen = read_unseen(record, cell)
        timings = arcs(only_cell(library, cell))
    except UcalError as error:
        return [Miss(str(path), "unseen", str(error), "an unseen-point record of the cell", cell=cell)]
    current(unseen, Path(fresh_folder) / f"{cell}.{corner}.lib", stress_file, record)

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
                misses.append(Miss(str(path), "unseen", worst.text(), "every unseen point within 5% or 2 ps", **place))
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


# the scaled view

@dataclasses.dataclass
class Written:
    cell: str
    passed: bool
    reason: str = ""  # why a cell is left out

    @property
    def row(self):
        return None if self.passed else self.reason


def scale_view(release, corner_name, stress, build, cells=None) -> list[Written]:
    """Write the scaled file of every cell whose fit passed, with its aged leakage record beside it, and remove the
    files of every other cell, so that none of an earlier run survives. Nothing is removed until every record is
    read and found tied to the files there now."""
    build = Path(build)
    view, fresh = View("scaled", corner_name, stress), View("fresh", corner_name)
    entries = [release.cell(name) for name in cells] if cells else release.cells
    with hold(build):
        found = decide(release, corner_name, stress, build, cells)

        # files of an earlier run
        folder = make_folder(view.folder(build))
        targets = {entry.name: (view.library(build, entry.name), view.leakage_record(build, entry.name)) for entry in entries}
        stale = [path for path in [*folder.glob(f"*.{view.label}.lib"), *folder.glob(f"*.{view.label}.leakage.json")]
                 if not cells and path not in {target for pair in targets.values() for target in pair}]
        for path in [*stale, *(target for pair in targets.values() for target in pair)]:
            remove(path)

        # scaled files
        for item in found:
            if item.passed:
                library, record = targets[item.cell]
                scale_file(fresh.library(build, item.cell), ratio_path(build, view, item.cell), library, view.library_name(item.cell))
                _copy(leakage_path(build, view, item.cell), record)
    return found


def decide(release, corner_name, stress, build, cells=None) -> list[Written]:
    """Whether each cell goes into the scaled view, from the fit's misses and records, each of which must be tied to
    the files there now."""
    view, fresh = View("scaled", corner_name, stress), View("fresh", corner_name)
    entries = [release.cell(name) for name in cells] if cells else release.cells
    left_out = fit_misses(misses_path(build, view))
    found = []
    for entry in entries:
        name = entry.name
        if name in left_out:
            found.append(Written(name, False, f"left out of the scaled view because its fit did not run: {left_out[name]}"))
            continue
        record = unseen_path(build, view, name)
        unseen = read_unseen(record, name)
        current(unseen, fresh.library(build, name), stress.path, record)
        passed, worst = judged(unseen)
        found.append(Written(name, True) if passed else Written(name, False, f"left out of the scaled view: {worst.text()}"))
    return found


def current(unseen, fresh_file, stress_file, record):
    """A record is stale when the fresh file or stress file it was fitted from, or the ratio file or leakage ratio
    record written with it, is not the one there now; the first such file is named."""
    files = {"fresh": fresh_file, "stress": stress_file, "ratio": beside(record, "ratio"), "leakage": beside(record, "leakage")}
    for tie, path in files.items():
        if digest(path) != unseen.sha256[tie]:
            what, how = TIES[tie]
            raise UcalError(f"{path}: not the {what} that {record} was {how}; run ucal fit again")


def fit_misses(path) -> dict:
    """{cell: first reason} of the cells that the fit left out, from its misses file, which must be there."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise UcalError(f"{path}: no record of the fit's misses ({error.strerror}); run ucal fit first") from None
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        cell, colon, reason = line.partition(": ")
        if not colon or not cell or not reason:
            raise UcalError(f"{path}:{number}: not a line of CELL: REASON")
        found.setdefault(cell, reason)
    return found


def _copy(source, target):
    try:
        shutil.copyfile(source, target)
    except OSError as error:
        raise Unwritable(f"{target}: cannot copy {source} ({error.strerror or error})") from None


def rows(written: list[Written], view, pending_rows, pending) -> list[tuple[str, bool]]:
    """Each line to print and whether it fails: a cell left out must stand on the list under the row of the
    configuration that judges the view, with exactly its reason, and such a row for a cell that is written is stale."""
    lines = []
    for item in written:
        key = view.present_key(item.cell)
        row = next((row for row in pending_rows if excuses(row.key, item.cell, view)), None)
        if item.passed:
            if row is not None:
                lines.append((f"{pending}:{row.line}: {key} stands on the list but {item.cell} is in the scaled view", True))
            continue
        if row is None:
            lines.append((f"not on {pending}: {key} {item.reason}", True))
        elif row.reason != item.reason:
            lines.append((f"{pending}:{row.line}: {key} stands with another reason: {row.reason}; the build shows: {item.reason}", True))
        else:
            lines.append((f"{pending}:{row.line}: {key} {item.reason}", False))
    return lines
