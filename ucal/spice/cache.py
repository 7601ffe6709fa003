"""Content-addressed store of measured values, one JSON file per ngspice deck."""

from __future__ import annotations

import hashlib
import json
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from ucal.errors import UcalError
from ucal.files import make_folder, write_text

_INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+(.*?)\s*$", re.IGNORECASE)

# Bump when the key material changes shape.
_KEY_FORMAT = b"ucal.spice.key.1"


def _target(rest: str, where: str) -> tuple[str, str | None]:
    """File and optional library section of an include directive."""
    if rest[:1] in ("'", '"'):
        end = rest.find(rest[0], 1)
        if end < 0:
            raise UcalError(f"{where}: unterminated quote in include of {rest}")
        name, tail = rest[1:end], rest[end + 1:].split()
    else:
        words = rest.split()
        name, tail = words[0], words[1:]
    return name, (tail[0] if tail else None)


def expand(text: str, folder: Path, source: str = "deck", _stack: tuple[Path, ...] = ()) -> str:
    """Deck text with every .include, .inc and .lib file put in place, recursively.

    Relative names resolve against the folder of the file that holds the directive.
    The file names themselves are left out, so moving an include does not change a key.
    """
    out = []
    for number, line in enumerate(text.splitlines(), 1):
        match = _INCLUDE.match(line)
        if not match:
            out.append(line)
            continue
        where = f"{source} line {number}"
        name, section = _target(match.group(2), where)

        # a one-word .lib opens a section inside a library file
        if match.group(1).lower() == "lib" and section is None:
            out.append(line)
            continue

        path = Path(name)
        if not path.is_absolute():
            path = Path(folder) / path
        path = path.resolve()
        if path in _stack:
            raise UcalError(f"{where}: {path} includes itself")
        try:
            content = path.read_bytes().decode("utf-8", errors="surrogateescape")
        except OSError as error:
            raise UcalError(f"{where}: cannot read include file {path} ({error.strerror})") from None

        out.append(f"*<include {section or ''}>")
        out.append(expand(content, path.parent, str(path), _stack + (path,)))
        out.append("*</include>")
    return "\n".join(out)


def job_key(deck: str, folder: Path, osdi: list[bytes], spiceinit: str, version: str) -> str:
    """SHA-256 over the expanded deck, the OSDI binaries, the .spiceinit and the ngspice version."""
    digest = hashlib.sha256()
    parts = [_KEY_FORMAT, expand(deck, folder).encode("utf-8", errors="surrogateescape")]
    parts += list(osdi)
    parts += [spiceinit.encode(), version.encode()]
    for part in parts:
        digest.update(len(part).to_bytes(8, "big"))
        digest.update(part)
    return digest.hexdigest()


@dataclass(frozen=True)
class Entry:
    """What a cached run gave: its measured values, or the reason it failed and the measures it was judged on."""

    values: dict[str, float] | None = None
    failure: str | None = None
    judged: tuple[str, ...] = ()
    no_operating_point: bool = False
    ceiling_s: int | None = None  # the CPU ceiling that stopped the run, if one did


def _digest(body: dict) -> str:
    text = json.dumps(body, sort_keys=True, separators=(",", ":"), allow_nan=False)
    return hashlib.sha256(text.encode()).hexdigest()


def _entry(data: bytes, key: str) -> Entry:
    """The entry in a file's bytes; anything garbled, or a digest that its body no longer gives, raises ValueError."""
    body = json.loads(data.decode("utf-8"))
    if not isinstance(body, dict):
        raise ValueError
    digest = body.pop("digest", None)
    if body.get("key") != key or digest != _digest(body):
        raise ValueError

    # a failed run
    if "failed" in body:
        reason, judged, stuck, ceiling = body["failed"], body.get("judged"), body.get("no_operating_point"), body.get("ceiling_s")
        if not isinstance(reason, str) or not reason or not isinstance(judged, list) or not all(isinstance(name, str) for name in judged):
            raise ValueError
        if not isinstance(stuck, bool) or not (ceiling is None or isinstance(ceiling, int) and not isinstance(ceiling, bool)):
            raise ValueError
        return Entry(failure=reason, judged=tuple(judged), no_operating_point=stuck, ceiling_s=ceiling)

    # measured values
    values = body["values"]
    if not isinstance(values, dict):
        raise ValueError
    for value in values.values():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError
    return Entry(values={name: float(value) for name, value in values.items()})


class Cache:
    def __init__(self, folder: Path):
        self.folder = Path(folder)

    def path(self, key: str) -> Path:
        return self.folder / key[:2] / f"{key}.json"

    def check(self) -> None:
        """Make the folder, and fail on anything in an entry's place that is not a file, before a run removes anything."""
        make_folder(self.folder)
        probe = self.folder / f".probe.{os.getpid()}"
        try:
            write_text(probe, "")
            probe.unlink()
        except (OSError, UcalError):
            raise UcalError(f"{self.folder}: cannot write in the cache") from None
        try:
            for shard in self.folder.iterdir():
                if not shard.is_dir():
                    continue
                for path in shard.iterdir():
                    if path.suffix == ".json" and not path.is_file():
                        raise UcalError(f"{path}: a cache entry that is not a file; remove it or give another --build")
        except OSError as error:
            raise UcalError(f"{error.filename or self.folder}: cannot read the cache ({error.strerror or error})") from None

    def load(self, key: str) -> Entry | None:
        """The stored entry, or None when there is no usable one.

        An entry that can't be parsed, or whose digest its values no longer give, is removed, so the job
        runs again. Anything else in its place (a folder, a file we may not read) is an error that names it.
        """
        path = self.path(key)
        try:
            data = path.read_bytes()
        except FileNotFoundError:
            return None
        except OSError as error:
            raise UcalError(f"{path}: cannot read the cache entry ({error.strerror or error})") from None

        try:
            return _entry(data, key)
        except (ValueError, KeyError, TypeError):
            self._drop(path)
            return None

    def _drop(self, path: Path) -> None:
        try:
            path.unlink(missing_ok=True)
        except OSError as error:
            raise UcalError(f"{path}: cannot remove the unreadable cache entry ({error.strerror or error})") from None

    def store(self, key: str, job: str, values: dict[str, float]) -> Path:
        return self._write(key, {"key": key, "job": job, "values": values})

    def store_failure(self, key: str, job: str, reason: str, measures: list[str], no_operating_point: bool = False,
                      ceiling_s: int | None = None) -> Path:
        """A run that the deck itself failed, or that the CPU ceiling stopped, so that a rerun reports it without
        running it."""
        body = {"key": key, "job": job, "failed": reason, "judged": list(measures), "no_operating_point": no_operating_point,
                "ceiling_s": ceiling_s}
        return self._write(key, body)

    def _write(self, key: str, body: dict) -> Path:
        """Write the entry with its digest under a temporary name and rename it into place."""
        path = self.path(key)
        text = json.dumps({**body, "digest": _digest(body)}, indent=1, allow_nan=False)
        make_folder(path.parent)
        return write_text(path, text + "\n", sync=True)
