"""The scaled view: fresh files times their ratio tables, for the cells whose fit passed the unseen-point gate."""

from __future__ import annotations

import dataclasses
import json
import re
import shutil
from pathlib import Path

from ..build import fit_beside, fit_misses_path, fit_path, leakage_name, leakage_path, library_name, library_path, read_misses, view_folder
from ..char.views import View
from ..checks.pending import excuses, standing
from ..errors import UcalError
from ..files import Unwritable, hold, make_folder, remove
from ..liberty.arcs import TABLE_KINDS
from ..liberty.scale import scale_file
from ..records import is_count, is_number
from . import fit as fitting
from .run import RUNS, digest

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
    points: list[fitting.Point]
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
    # JSON record of the cell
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

    # grid and points
    slews, loads = data.get("slews_ps"), data.get("loads_ff")
    if not _numbers(slews) or not _numbers(loads):
        raise UcalError(f"{path}: slews_ps and loads_ff must be lists of numbers")
    entries = data.get("points")
    if not isinstance(entries, list) or not entries:
        raise UcalError(f"{path}: no unseen points")
    points = [_point(entry, path, number) for number, entry in enumerate(entries, 1)]

    # runs, gate and verdict
    runs = data.get("runs")
    if not isinstance(runs, dict) or sorted(runs) != sorted(RUNS) or not all(is_count(runs[name]) for name in RUNS) or not runs["direct"]:
        raise UcalError(f"{path}: runs must count {', '.join(RUNS)}, direct above zero")
    if data.get("gate") != fitting.GATE:
        raise UcalError(f"{path}: a gate other than {fitting.GATE_SHARE:.0%} or {fitting.GATE_FLOOR_PS:g} ps")
    if not isinstance(data.get("stress"), str) or data.get("passed") not in (True, False):
        raise UcalError(f"{path}: needs its stress and its verdict")
    if data["passed"] is not all(point.passed for point in points):
        raise UcalError(f"{path}: passed is {json.dumps(data['passed'])}, and its points say {json.dumps(not data['passed'])}")

    # tied files
    hashes = {tie: data.get(f"{tie}_sha256") for tie in TIES}
    for tie, value in hashes.items():
        if not isinstance(value, str) or not re.fullmatch(r"[0-9a-f]{64}", value):
            what, how = TIES[tie]
            raise UcalError(f"{path}: needs {tie}_sha256, the SHA-256 of the {what} it was {how}; run ucal fit again")
    return Unseen(path, cell, data["corner"], data["stress"], slews, loads, points, runs, hashes)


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


# the scaled view

@dataclasses.dataclass
class Written:
    cell: str
    passed: bool
    reason: str = ""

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
        folder = make_folder(view_folder(build, view))
        targets = {entry.name: (library_path(build, view, entry.name), leakage_path(build, view, entry.name)) for entry in entries}
        stale = [path for path in [*folder.glob(library_name(view.label)), *folder.glob(leakage_name(view.label))]
                 if not cells and path not in {target for pair in targets.values() for target in pair}]
        for path in [*stale, *(target for pair in targets.values() for target in pair)]:
            remove(path)

        # scaled files
        for item in found:
            if item.passed:
                library, record = targets[item.cell]
                scale_file(library_path(build, fresh, item.cell), fit_path(build, view, item.cell, "ratio"), library, view.library_name(item.cell))
                _copy(fit_path(build, view, item.cell, "leakage"), record)
    return found


def decide(release, corner_name, stress, build, cells=None) -> list[Written]:
    """Whether each cell goes into the scaled view, from the fit's misses and records, each of which must be tied to
    the files there now."""
    view, fresh = View("scaled", corner_name, stress), View("fresh", corner_name)
    entries = [release.cell(name) for name in cells] if cells else release.cells
    left_out = fit_misses(fit_misses_path(build, view))
    found = []
    for entry in entries:
        name = entry.name
        if name in left_out:
            found.append(Written(name, False, f"left out of the scaled view because its fit did not run: {left_out[name]}"))
            continue
        record = fit_path(build, view, name, "unseen")
        unseen = read_unseen(record, name)
        current(unseen, library_path(build, fresh, name), stress.path, record)
        passed, worst = judged(unseen)
        found.append(Written(name, True) if passed else Written(name, False, f"left out of the scaled view: {worst.text()}"))
    return found


def current(unseen, fresh_file, stress_file, record):
    """A record is stale when the fresh file or stress file it was fitted from, or the ratio file or leakage ratio
    record written with it, is not the one there now; the first such file is named."""
    files = {"fresh": fresh_file, "stress": stress_file, "ratio": fit_beside(record, "ratio"), "leakage": fit_beside(record, "leakage")}
    for tie, path in files.items():
        if digest(path) != unseen.sha256[tie]:
            what, how = TIES[tie]
            raise UcalError(f"{path}: not the {what} that {record} was {how}; run ucal fit again")


def fit_misses(path) -> dict:
    """{cell: first reason} of the cells that the fit left out, from its misses file, which must be there."""
    found = {}
    for cell, reason in read_misses(path, "ucal fit"):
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
        lines.append(standing(pending, row, key, item.reason))
    return lines
