"""Liberty text from groups."""

from __future__ import annotations

import functools
import gzip
import re
from pathlib import Path

from ucal.errors import UcalError
from ucal.files import replace
from ucal.liberty.model import Attribute, Group, Value
from ucal.liberty.parser import parse_file, word_pattern
from ucal.liberty.table import require_fit

INDENT = "  "
LINE_LIMIT = 100
STRING_BODY = re.compile(r'(?:[^"\\\n]|\\[\s\S])*')


@functools.cache
def _word():
    return re.compile(word_pattern())


def _name(text: str, what: str) -> str:
    if not isinstance(text, str) or not _word().fullmatch(text):
        raise UcalError(f"{what} {text!r} is not a Liberty name")
    return text


def _value(value: Value, where: str) -> str:
    if value.quoted:
        if not STRING_BODY.fullmatch(value.text):
            raise UcalError(f"{where}: {value.text!r} cannot be written inside quotes")
        return f'"{value.text}"'
    if not _word().fullmatch(value.text):
        raise UcalError(f"{where}: {value.text!r} must be quoted")
    return value.text


def _attribute(attribute: Attribute, depth: int, lines: list[str]) -> None:
    pad = INDENT * depth
    name = _name(attribute.name, "attribute")
    texts = [_value(v, name) for v in attribute.values]

    if not attribute.complex:
        if len(texts) != 1:
            raise UcalError(f"simple attribute {name} has {len(texts)} values, expected 1")
        lines.append(f"{pad}{name} : {texts[0]};")
        return

    one_line = f"{pad}{name} ({', '.join(texts)});"
    spread = len(texts) > 1 and (name == "values" or len(one_line) > LINE_LIMIT)
    if not spread:
        lines.append(one_line)
        return

    # one value a line
    lines.append(f"{pad}{name} ( \\")
    inner = pad + INDENT
    for text in texts[:-1]:
        lines.append(f"{inner}{text}, \\")
    lines.append(f"{inner}{texts[-1]} \\")
    lines.append(f"{pad});")


def _group(group: Group, depth: int, lines: list[str]) -> None:
    pad = INDENT * depth
    kind = _name(group.kind, "group")
    names = ", ".join(_value(v, kind) for v in group.names)
    lines.append(f"{pad}{kind} ({names}) {{")
    for item in group.items:
        if isinstance(item, Group):
            _group(item, depth + 1, lines)
        elif isinstance(item, Attribute):
            _attribute(item, depth + 1, lines)
        else:
            raise UcalError(f"group {kind} holds a {type(item).__name__}")
    lines.append(f"{pad}}}")


def write(group: Group) -> str:
    lines: list[str] = []
    _group(group, 0, lines)
    return "\n".join(lines) + "\n"


def write_file(group: Group, path, banner: str | None = None) -> None:
    """Write a .lib file, gzipped when the name ends in .gz, with banner as a comment on top.

    The text goes to a new file in the same folder that is renamed into place, so a full
    disk or a kill never leaves a part of a file.
    """
    path = Path(path)
    text = write(group)
    if banner:
        if "*/" in banner:
            raise UcalError(f"{path}: a banner cannot hold '*/'")
        text = f"/* {banner} */\n" + text
    if path.name.endswith(".gz"):
        replace(path, lambda stream: _gzip(stream, path, text), binary=True)
    else:
        replace(path, lambda stream: stream.write(text))


def _gzip(stream, path: Path, text: str) -> None:
    # The header carries the final name and no time, so the same text gives the same bytes.
    with gzip.GzipFile(path.name, "wb", fileobj=stream, mtime=0) as packed:
        packed.write(text.encode("utf-8"))


def fmt_file(path, out) -> Group:
    """Read a Liberty file and write it back in the house layout."""
    library = require_fit(parse_file(path), path)
    write_file(library, out)
    return library
