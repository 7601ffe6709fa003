"""Design case files: the Verilog of a design, its top module and the input slew it is timed at."""

import dataclasses
import re
from pathlib import Path

from ..config import read_toml, table_fields
from ..errors import UcalError

KEYS = {"top": str, "verilog": list, "slew_ps": (int, float)}


@dataclasses.dataclass(frozen=True)
class Design:
    name: str  # the case file's stem
    path: Path
    top: str
    verilog: tuple  # absolute paths
    slew_ps: float


def load(path, slews_ps) -> Design:
    """One case file; its slew must be one of the release's grid slews."""
    path = Path(path)
    if not re.fullmatch(r"[\w.-]+", path.stem):
        raise UcalError(f"{path}: a case's name goes into run folders and pending keys, so it takes letters, digits, '_', '.' and '-' alone")
    data = table_fields(read_toml(path), KEYS, str(path))

    # sources and slew
    sources = []
    for name in data["verilog"]:
        source = (path.parent / name).resolve() if isinstance(name, str) else None
        if source is None or not source.is_file():
            raise UcalError(f"{path}: verilog {name!r} is not a file beside the case")
        sources.append(source)
    if not sources:
        raise UcalError(f"{path}: verilog names no file")
    if float(data["slew_ps"]) not in slews_ps:
        raise UcalError(f"{path}: slew_ps = {data['slew_ps']} is not a slew of the grid ({', '.join(f'{s:g}' for s in slews_ps)})")
    return Design(path.stem, path, data["top"], tuple(sources), float(data["slew_ps"]))


def load_all(paths, slews_ps) -> list[Design]:
    designs = [load(path, slews_ps) for path in paths]
    names = [design.name for design in designs]
    if not designs:
        raise UcalError("no design case file given")
    if len(set(names)) != len(names):
        raise UcalError(f"two case files share the name {next(n for n in names if names.count(n) > 1)}")
    return designs
