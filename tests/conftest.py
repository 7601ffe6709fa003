from pathlib import Path

import pytest

from ucal import files


class Breaking:
    """A stream that takes half of the first write and then fails with the given error."""

    def __init__(self, stream, error):
        self.stream, self.error = stream, error

    def write(self, data):
        self.stream.write(data[:len(data) // 2])
        raise self.error

    def __getattr__(self, name):
        return getattr(self.stream, name)

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.stream.close()


@pytest.fixture
def break_writes(monkeypatch):
    """break_writes(error, part): every file that ucal.files opens, whose name holds part, breaks part way with error."""
    real = open

    def apply(error, part=""):
        def opening(path, *args, **kwargs):
            stream = real(path, *args, **kwargs)
            return Breaking(stream, error) if part in Path(path).name else stream

        monkeypatch.setattr(files, "open", opening, raising=False)

    return apply
