"""Files written whole or not at all, and the lock on a build folder."""

from __future__ import annotations

import contextlib
import fcntl
import itertools
import os
from pathlib import Path

from ucal.errors import UcalError

LOCK_NAME = "ucal.lock"

_serial = itertools.count()
_held: dict[Path, int] = {}
_locks: dict[Path, int] = {}


class Unwritable(UcalError):
    """A file that could not be written. It stops the run, because the next file would fail the same way."""


def replace(path, write, binary: bool = False, sync: bool = False) -> Path:
    """Call write(stream) on a new file beside path, then rename it to path.

    A kill or a full disk leaves the old file or none, never a part of one, and the
    new file is removed on any error.
    """
    path = Path(path)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.{next(_serial)}.tmp")
    try:
        with open(temporary, "xb" if binary else "x", encoding=None if binary else "utf-8") as stream:
            write(stream)
            stream.flush()
            if sync:
                os.fsync(stream.fileno())
        os.replace(temporary, path)
    except OSError as error:
        temporary.unlink(missing_ok=True)
        raise Unwritable(f"{path}: cannot write ({error.strerror or error})") from None
    except BaseException:
        temporary.unlink(missing_ok=True)
        raise
    return path


def write_text(path, text: str, sync: bool = False) -> Path:
    return replace(path, lambda stream: stream.write(text), sync=sync)


def remove(path) -> None:
    """Remove a file of an earlier run, if it is there. A folder in its place is an error."""
    try:
        Path(path).unlink(missing_ok=True)
    except OSError as error:
        raise Unwritable(f"{path}: cannot remove the file of an earlier run ({error.strerror or error})") from None


def readable(path) -> Path:
    """The path of an input file that can be opened and read; anything else is an error that names it."""
    try:
        with open(path, "rb") as stream:
            stream.read(1)
    except OSError as error:
        raise UcalError(f"{path}: cannot read ({error.strerror or error})") from None
    return Path(path)


def read_utf8(path) -> str:
    """The text of a file; a missing or unreadable file, or one that is not UTF-8, raises with the reason alone."""
    try:
        return Path(path).read_text(encoding="utf-8")
    except OSError as error:
        raise UcalError(f"no file ({error.strerror})") from None
    except UnicodeDecodeError:
        raise UcalError("not UTF-8 text") from None


def read_written(path, writer) -> str:
    """The text of a file that another command writes; a missing or unreadable one is an error naming the file and
    that command."""
    try:
        return read_utf8(path)
    except UcalError as error:
        raise UcalError(f"{path}: {error}, which {writer} writes") from None


def make_folder(path) -> Path:
    path = Path(path)
    try:
        path.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise Unwritable(f"{path}: cannot make the folder ({error.strerror or error})") from None
    return path


@contextlib.contextmanager
def hold(build):
    """Hold the build folder for this process, or fail at once if another process holds it.

    The lock is an flock on a file in the folder, so the kernel drops it when the process
    ends however it ends, and a killed run never leaves it behind. A process that already
    holds the folder may take it again.
    """
    # held already by this process
    folder = make_folder(build).resolve()
    if folder in _held:
        _held[folder] += 1
        try:
            yield folder
        finally:
            _held[folder] -= 1
        return

    # flock on the lock file
    lock = folder / LOCK_NAME
    try:
        handle = os.open(lock, os.O_RDWR | os.O_CREAT, 0o666)
    except OSError as error:
        raise Unwritable(f"{lock}: cannot open the lock of the build folder ({error.strerror or error})") from None
    try:
        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        os.close(handle)
        raise UcalError(f"{folder}: another ucal run is using this build folder; wait for it to end or give another --build") from None
    except OSError as error:
        os.close(handle)
        raise Unwritable(f"{lock}: cannot lock the build folder ({error.strerror or error})") from None

    _held[folder], _locks[folder] = 1, handle
    try:
        yield folder
    finally:
        del _held[folder], _locks[folder]
        os.close(handle)


def lock_descriptors() -> tuple[int, ...]:
    """The open locks of the build folders this process holds. Programs that a run starts inherit them, so a run
    killed with its ngspice runs still going keeps its folder until they end too."""
    return tuple(_locks.values())
