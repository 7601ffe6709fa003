"""The release configuration: kit, corners, grid and cells."""

import dataclasses
import math
import tomllib
from pathlib import Path

from .errors import UcalError
from .kit import Kit, fill


@dataclasses.dataclass
class Corner:
    name: str
    models: str
    header: str


@dataclasses.dataclass
class CellEntry:
    name: str
    first_load_ff: float
    support: bool = False
    extra_slews_ps: tuple = ()
    extra_loads_ff: tuple = ()


@dataclasses.dataclass
class Release:
    kit: Kit
    corners: dict
    slews_ps: list
    loads: int
    max_capacitance_step: int
    cells: list

    def slews_of(self, cell):
        """The release's slews with the points that refinement added for this cell."""
        return sorted({*self.slews_ps, *cell.extra_slews_ps})

    def loads_ff(self, cell):
        return sorted({*(cell.first_load_ff * 2**step for step in range(self.loads)), *cell.extra_loads_ff})

    def max_capacitance_ff(self, cell):
        return cell.first_load_ff * 2 ** (self.max_capacitance_step - 1)

    def cell(self, name):
        for cell in self.cells:
            if cell.name == name:
                return cell
        raise UcalError(f"{name} is not a cell of the release")


def _need(table, key, kind, where):
    if key not in table:
        raise UcalError(f"{where}: {key} is missing")
    if not isinstance(table[key], kind) or isinstance(table[key], bool):
        names = " or ".join(each.__name__ for each in (kind if isinstance(kind, tuple) else (kind,)))
        raise UcalError(f"{where}: {key} = {table[key]!r} is not a {names}")
    return table[key]


def _positive(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value > 0


def _patterns(release, where):
    """Fill every path pattern of the kit and the corners, so that a name they do not know fails here, before any run."""
    kit = release.kit
    patterns = [("[kit] osdi", kit.osdi, kit.names())]
    patterns += [(f"[corner.{name}] models", corner.models, kit.names()) for name, corner in release.corners.items()]
    for cell in release.cells:
        names = kit.names(cell.name)
        patterns += [("[kit] netlist", kit.netlist, names), ("[kit] lef", kit.lef, names)]
        patterns += [(f"[corner.{name}] header", corner.header, names) for name, corner in release.corners.items()]
    for place, pattern, names in patterns:
        try:
            fill(pattern, names)
        except UcalError as error:
            raise UcalError(f"{where} {place}: {error}") from None


def read_toml(path):
    """A TOML file's tables; an unreadable or garbled file is an error that names it."""
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except OSError as error:
        raise UcalError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise UcalError(f"{path}: not UTF-8 text") from None
    except tomllib.TOMLDecodeError as error:
        raise UcalError(f"{path}: {error}") from None


def load(path):
    path = Path(path)
    data = read_toml(path)
    where = str(path)
    kit_table = _need(data, "kit", dict, where)
    kit = Kit(*(_need(kit_table, key, kind, f"{where} [kit]") for key, kind in
                (("name", str), ("netlist", str), ("osdi", str), ("lef", str), ("flavours", dict))))
    corners = {}
    for name, entry in _need(data, "corner", dict, where).items():
        corners[name] = Corner(name, _need(entry, "models", str, f"{where} [corner.{name}]"), _need(entry, "header", str, f"{where} [corner.{name}]"))
    grid = _need(data, "grid", dict, where)
    slews = _need(grid, "slews_ps", list, f"{where} [grid]")
    loads = _need(grid, "loads", int, f"{where} [grid]")
    step = _need(grid, "max_capacitance_step", int, f"{where} [grid]")
    if not all(_positive(slew) for slew in slews) or sorted(set(slews)) != slews:
        raise UcalError(f"{where} [grid]: slews_ps must rise strictly and be positive")
    if not 1 <= step < loads:
        raise UcalError(f"{where} [grid]: max_capacitance_step must lie below the last of {loads} loads")
    cells = []
    for at, entry in enumerate(_need(data, "cell", list, where)):
        place = f"{where} cell {at + 1}"
        name = _need(entry, "name", str, place)
        first = _need(entry, "first_load_ff", (int, float), f"{place} ({name})")
        if not _positive(first):
            raise UcalError(f"{place} ({name}): first_load_ff = {first!r} is not a finite positive number")
        extras = []
        for key in ("extra_slews_ps", "extra_loads_ff"):
            values = entry.get(key, [])
            if not isinstance(values, list) or not all(_positive(value) for value in values):
                raise UcalError(f"{place} ({name}): {key} is a list of positive numbers")
            extras.append(tuple(float(value) for value in values))
        cells.append(CellEntry(name, float(first), bool(entry.get("support", False)), *extras))
        kit.flavour(name)
    if len({cell.name for cell in cells}) != len(cells):
        raise UcalError(f"{where}: a cell is listed twice")
    release = Release(kit, corners, [float(slew) for slew in slews], loads, step, cells)
    _patterns(release, where)
    for cell in cells:
        if len(release.slews_of(cell)) == len(release.loads_ff(cell)):
            raise UcalError(f"{where}: {cell.name} has {len(release.loads_ff(cell))} slews and loads; the axes must differ in length, so that no table is square")
    return release
