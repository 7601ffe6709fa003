"""The list of unmet figures and unbuilt parts, signoff/pending, as CI reads it."""

import codecs
import dataclasses
import re
from collections.abc import Callable
from pathlib import Path

from ..build import leakage_path, library_path, view_folder
from ..errors import UcalError
from ..files import write_text

# Keys that name an accuracy gate. A miss of one of these never stands on the list: the part is mended or left out.
# They match in any letter case, so that a key written in capitals cannot slip a gate past the check.
ACCURACY = (
    re.compile(r"[\w*-]+:(arcs|reference)(:.*)?", re.IGNORECASE),
    re.compile(r"ucal:gate:.+", re.IGNORECASE),
)
FAMILIES = re.compile(r"(ucal:(unbuilt|miss|gate|tool):[\w./*-]+|[\w*-]+:\w+(:\S+)?)")


@dataclasses.dataclass(frozen=True)
class Row:
    line: int
    key: str
    reason: str

    @property
    def accuracy(self):
        return any(pattern.fullmatch(self.key) for pattern in ACCURACY)


def read(path):
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise UcalError(f"{path}: {error.strerror}") from None
    return _rows(path, _text(path, data))


def standing(pending, row, key, reason) -> tuple[str, bool]:
    """The line to print for a row that the build shows, and whether it fails: it must stand on the list with exactly
    the reason the build gives."""
    if row is None:
        return f"not on {pending}: {key} {reason}", True
    if row.reason != reason:
        return f"{pending}:{row.line}: {key} stands with another reason: {row.reason}; the build shows: {reason}", True
    return f"{pending}:{row.line}: {key} {reason}", False


def _rows(path, text):
    rows, keys = [], set()
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        reason = reason.strip()
        if not FAMILIES.fullmatch(key):
            raise UcalError(f"{path}:{number}: {key!r} is not a key of the list (ucal:unbuilt:, ucal:miss:, ucal:gate:, ucal:tool: or a signoff key)")
        if len(reason.split()) < 3:
            raise UcalError(f"{path}:{number}: {key} needs its reason, in three words or more")
        if key.lower().startswith("ucal:tool:") and not reason.startswith("tool:"):
            raise UcalError(f"{path}:{number}: {key} is a row against signoff itself, so its reason starts with 'tool:'")
        if key.lower() in keys:
            raise UcalError(f"{path}:{number}: {key} stands twice")
        keys.add(key.lower())
        rows.append(Row(number, key, reason))
    return rows


def _text(path, data):
    """The list as UTF-8 text; a file in another encoding fails with the line of its first bad byte."""
    data = data.removeprefix(codecs.BOM_UTF8)
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        line = data[: error.start].count(b"\n") + 1
        raise UcalError(f"{path}:{line}: not UTF-8 text (byte 0x{data[error.start]:02x})") from None
    # UTF-16 text of ASCII characters decodes as UTF-8 with a NUL after every character.
    if "\0" in text:
        line = text[: text.index("\0")].count("\n") + 1
        raise UcalError(f"{path}:{line}: not UTF-8 text (a NUL byte)")
    return text


def excuses(key, cell, view=None):
    """Whether a row excuses a cell that a run left out. For a view that is the row of the signoff configuration that
    judges the view (View.present_key), and for the kit sweep (no view) it is ucal:miss:sweep/CELL. A row about
    anything else of the cell, or under another configuration's name, excuses nothing."""
    wanted = f"ucal:miss:sweep/{cell}" if view is None else view.present_key(cell)
    return key.lower() == wanted.lower()


def check(path):
    """Print the list; an accuracy gate on it is an error."""
    rows = read(path)
    for row in rows:
        print(f"{row.key}  {row.reason}")
    print(f"{len(rows)} rows in {path}")
    gates = [row for row in rows if row.accuracy]
    if gates:
        raise UcalError(f"{path}: accuracy gates stand on the list: " + ", ".join(f"{row.key} (line {row.line})" for row in gates))
    return rows


# rows that the build decides

@dataclasses.dataclass
class Family:
    """The rows of one kind that the build decides, in the build's order, and the test of the keys it owns."""

    owns: Callable[[str], bool]
    rows: list[tuple[str, str]]


@dataclasses.dataclass
class Renewal:
    """What a renew changed, each row as its line."""

    added: list = dataclasses.field(default_factory=list)
    removed: list = dataclasses.field(default_factory=list)
    renewed: list = dataclasses.field(default_factory=list)  # the new line, and what it was

    @property
    def lines(self):
        return ([f"removed: {line}" for line in self.removed] + [f"renewed: {line}" for line in self.renewed]
                + [f"added: {line}" for line in self.added])

    def __bool__(self):
        return bool(self.added or self.removed or self.renewed)


def held(pending, rows, family) -> list[tuple[str, bool]]:
    """Each line to print and whether it fails: each row of the family must stand on the list with exactly its reason,
    and a row of the list that the family owns but does not hold is stale."""
    listed = {row.key.lower(): row for row in rows if family.owns(row.key)}
    lines = [standing(pending, listed.get(key.lower()), key, reason) for key, reason in family.rows]
    keys = {key.lower() for key, _ in family.rows}
    lines += [(f"{pending}:{row.line}: {row.key} stands on the list but the build no longer shows it", True)
              for key, row in listed.items() if key not in keys]
    return lines


def renew(path, families) -> Renewal:
    """Rewrite the list so that each family holds exactly the build's rows. Every other row and comment stays where it
    is. A changed row is renewed on its own line, and a new one goes after the row before it in the build's order, or
    before the family's first row, or at the end when the family has none. The file is written whole, and only when
    something changed."""
    path = Path(path)
    rows = {row.line - 1: row for row in read(path)}
    lines = _text(path, path.read_bytes()).splitlines()
    held = [rows.get(at) for at in range(len(lines))]
    found = Renewal()

    for family in families:
        wanted = {key.lower(): (key, reason) for key, reason in family.rows}

        # stale and changed rows
        for at in range(len(lines) - 1, -1, -1):
            row = held[at]
            if row is None or not family.owns(row.key):
                continue
            if row.key.lower() not in wanted:
                found.removed.insert(0, lines.pop(at))
                held.pop(at)
            elif (row.key, row.reason) != wanted[row.key.lower()]:
                key, reason = wanted[row.key.lower()]
                found.renewed.insert(0, f"{key} {reason} (was: {row.key} {row.reason})")
                lines[at], held[at] = f"{key} {reason}", Row(row.line, key, reason)

        # new rows beside their family
        listed = [row.key.lower() if row else None for row in held]
        first = next((at for at, row in enumerate(held) if row and family.owns(row.key)), len(lines))
        place = None
        for key, reason in family.rows:
            if key.lower() in listed:
                place = listed.index(key.lower())
                continue
            place = first if place is None else place + 1
            lines.insert(place, f"{key} {reason}")
            held.insert(place, Row(0, key, reason))
            listed.insert(place, key.lower())
            found.added.append(f"{key} {reason}")

    if found:
        text = "\n".join(lines) + "\n"
        _rows(path, text)
        write_text(path, text)
    return found


def decided(release, corner, stress, build) -> list[Family]:
    """The rows that the build of a stress at a corner decides: the ageing misses of the aged, state and scaled files
    against fresh, as ucal check --fresh finds them, and the cells left out of each view under the row of the
    configuration that judges it. Every input must be there and read whole."""
    from ..report.aged import run_record
    from .ageing import PREFIX, compare
    from ..ageing.scaled import decide
    from ..char.views import View
    from ..report.scaled import view_misses

    names = [cell.name for cell in release.cells]
    fresh = View("fresh", corner)
    views = [fresh, *(View(name, corner, stress) for name in ("aged", "state", "scaled"))]

    # cells left out by view
    left_out = {}
    for view in views[:-1]:
        reasons = {}
        for miss in view_misses(build, view, run_record(build, view, names)):
            reasons.setdefault(miss.cell, []).append(miss.reason)
        left_out[view.name] = {cell: f"left out of the {view.name} view: {found[0]}" + f" (and {len(found) - 1} more)" * (len(found) > 1)
                               for cell, found in reasons.items()}
    left_out["scaled"] = {item.cell: item.reason for item in decide(release, corner, stress, build) if not item.passed}
    present = [(view.present_key(cell), left_out[view.name][cell]) for view in views for cell in names if cell in left_out[view.name]]
    keys = {view.present_key(cell).lower() for view in views for cell in names}

    # ageing rows of written files
    findings = {}
    for view in views[1:]:
        for cell in sorted(set(names) - set(left_out[view.name])):
            comparison = compare(library_path(build, view, cell), view_folder(build, fresh), corner)
            if comparison.misses:
                raise UcalError(str(comparison.misses[0]))
            if comparison.corner != view.signoff_corner:
                raise UcalError(f"{leakage_path(build, view, cell)}: corner {comparison.corner}, not {view.signoff_corner}")
            for finding in comparison.findings:
                if findings.setdefault(finding.key, finding).reason != finding.reason:
                    raise UcalError(f"{library_path(build, view, cell)}: {finding.key} is found twice with different reasons")
    corners = {view.signoff_corner.lower() for view in views[1:]}

    def ageing(key):
        key = key.lower()
        return key.startswith(PREFIX) and key[len(PREFIX):].partition("/")[0] in corners

    return [Family(ageing, [(key, finding.reason) for key, finding in findings.items()]),
            Family(lambda key: key.lower() in keys, present)]
