"""The JSON records that runs leave in the build, and the checks of the values read back from them."""

import json
import math
import subprocess
from pathlib import Path

from .errors import UcalError


# reading and value checks

def read_json(path, what):
    try:
        return json.loads(Path(path).read_text())
    except OSError as error:
        raise UcalError(f"{path}: {error.strerror} ({what})") from None
    except json.JSONDecodeError as error:
        raise UcalError(f"{path}: not JSON ({what}): {error}") from None


def is_text(value) -> bool:
    return isinstance(value, str)


def is_texts(value) -> bool:
    return isinstance(value, list) and all(isinstance(each, str) for each in value)


def is_number(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def is_count(value) -> bool:
    return isinstance(value, int) and not isinstance(value, bool) and value >= 0


def garbled(data, fields):
    """The first of fields that is missing from a record or fails its check, or None."""
    return next((name for name, fits in fields.items() if not fits(data.get(name))), None)


# char and fit run record

RUN_FIELDS = {"commit": is_text, "workers": is_count, "seconds": is_number, "runs": is_count, "cached": is_count, "cells": is_texts,
              "left_out": is_texts}


def run_fields(view, workers, seconds, progress, cells, left_out, **more) -> dict:
    """What a characterisation or fit records of its run, in the order the record holds it."""
    stress = view.stress.name if view.stress else None
    return {"view": view.name, "corner": view.corner, "stress": stress, "signoff_corner": view.signoff_corner, "commit": commit(),
            "workers": workers, "seconds": round(seconds, 1), "runs": progress.jobs, "cached": progress.cached,
            "failed": progress.failed, "cells": cells, **more, "left_out": left_out}


def commit():
    """The checkout's commit, marked dirty when files differ from it; None outside a git checkout."""
    try:
        return subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return None
