"""The list of unmet figures and unbuilt parts, signoff/pending, as CI reads it."""

import codecs
import dataclasses
import re
from pathlib import Path

from .errors import UcalError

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
    text = _text(path, data)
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


def excuses(key, cell, corner=None):
    """Whether a row excuses a cell that a run left out. For ucal char at a corner that is signoff's own row for the
    cell, NAME:liberty:CELL/CORNER/present, and for the kit sweep (no corner) it is ucal:miss:sweep/CELL. A row about
    anything else of the cell, such as an ageing miss, excuses nothing."""
    if corner is None:
        return key.lower() == f"ucal:miss:sweep/{cell}".lower()
    return re.fullmatch(rf"[\w*-]+:liberty:{re.escape(cell)}/{re.escape(corner)}/present", key, re.IGNORECASE) is not None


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
