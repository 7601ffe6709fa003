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


def one_line(capsys, code, *names, status=1):
    """The command ended with status and one line on standard error that names each of names, with no traceback."""
    err = capsys.readouterr().err
    assert code == status, err
    assert err.count("\n") == 1 and err.startswith("ucal: ") and "Traceback" not in err, err
    for name in names:
        assert str(name) in err, err
    return err


def edited(path, old, new) -> str:
    """The text of a file with old, which must be in it, replaced once by new."""
    text = Path(path).read_text()
    assert old in text, old
    return text.replace(old, new, 1)
