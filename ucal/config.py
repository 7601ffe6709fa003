"""The release configuration: kit, corners, grid and cells."""

import dataclasses
import math
import tomllib
from pathlib import Path

from .errors import UcalError
from .kit import Kit, fill

# An axis of a cell's grid needs two points, because the ratio fit trains both ends. It takes nine at most, because
# the largest cell was held under SIZE_LIMIT_BYTES on the largest grid that refinement may reach (8 x 9).
MIN_POINTS = 2
MAX_POINTS = 9

# keys and kinds by table
TOP = {"kit": dict, "corner": dict, "grid": dict, "cell": list}
KIT = {"name": str, "netlist": str, "osdi": str, "lef": str, "flavours": dict}
CORNER = {"models": str, "header": str}
GRID = {"slews_ps": list, "loads": int, "max_capacitance_step": int}
CELL = {"name": str, "first_load_ff": (int, float), "support": bool, "extra_slews_ps": list, "extra_loads_ff": list}
CELL_DEFAULTS = {"support": False, "extra_slews_ps": [], "extra_loads_ff": []}
KINDS = {str: "string", int: "integer", (int, float): "number", bool: "boolean (true or false)", list: "list", dict: "table"}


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
    value = table[key]

    # a bool is an int to Python, and a quoted "no" would read as true
    if isinstance(value, bool) != (kind is bool) or not isinstance(value, kind):
        raise UcalError(f"{where}: {key} = {value!r} is not a {KINDS[kind]}")
    return value


def table_fields(table, kinds, where, defaults=None):
    """{key: value} of a table, each value of its kind. A key that the table does not take is an error, so that a
    misspelt key is never dropped."""
    defaults = defaults or {}
    if unknown := [key for key in table if key not in kinds]:
        raise UcalError(f"{where}: unknown key {unknown[0]}; the keys are {', '.join(kinds)}")
    return {key: defaults[key] if key in defaults and key not in table else _need(table, key, kind, where) for key, kind in kinds.items()}


def _axis(where, key, count):
    if not MIN_POINTS <= count <= MAX_POINTS:
        points = f"{count} point" + "s" * (count != 1)
        raise UcalError(f"{where}: {key} makes an axis of {points}; an axis takes {MIN_POINTS} to {MAX_POINTS}")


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
    where = str(path)
    top = table_fields(read_toml(path), TOP, where)

    # kit and corners
    kit = Kit(**table_fields(top["kit"], KIT, f"{where} [kit]"))
    for flavour in kit.flavours:
        _need(kit.flavours, flavour, str, f"{where} [kit] flavours")
    corners = {}
    for name in top["corner"]:
        entry = _need(top["corner"], name, dict, f"{where} [corner]")
        corners[name] = Corner(name, **table_fields(entry, CORNER, f"{where} [corner.{name}]"))

    # grid axes
    grid = table_fields(top["grid"], GRID, f"{where} [grid]")
    slews, loads, step = grid["slews_ps"], grid["loads"], grid["max_capacitance_step"]
    if not all(_positive(slew) for slew in slews) or sorted(set(slews)) != slews:
        raise UcalError(f"{where} [grid]: slews_ps must rise strictly and be positive")
    for key, count in (("slews_ps", len(slews)), ("loads", loads)):
        _axis(f"{where} [grid]", key, count)
    if not 1 <= step < loads:
        raise UcalError(f"{where} [grid]: max_capacitance_step must lie below the last of {loads} loads")
    release = Release(kit, corners, [float(slew) for slew in slews], loads, step, [])

    # cells with their axes
    for at, entry in enumerate(top["cell"], 1):
        place = f"{where} [[cell]] {at}"
        if not isinstance(entry, dict):
            raise UcalError(f"{place}: {entry!r} is not a table")
        place += f" ({_need(entry, 'name', str, place)})"
        fields = table_fields(entry, CELL, place, CELL_DEFAULTS)
        if not _positive(fields["first_load_ff"]):
            raise UcalError(f"{place}: first_load_ff = {fields['first_load_ff']!r} is not a finite positive number")
        for key in ("extra_slews_ps", "extra_loads_ff"):
            if not all(_positive(value) for value in fields[key]):
                raise UcalError(f"{place}: {key} is a list of positive numbers")
            fields[key] = tuple(float(value) for value in fields[key])
        cell = CellEntry(**fields | {"first_load_ff": float(fields["first_load_ff"])})
        kit.flavour(cell.name)
        _axis(place, "extra_slews_ps", len(release.slews_of(cell)))
        _axis(place, "extra_loads_ff", len(release.loads_ff(cell)))
        release.cells.append(cell)

    # whole release
    cells = release.cells
    if len({cell.name for cell in cells}) != len(cells):
        raise UcalError(f"{where}: a cell is listed twice")
    _patterns(release, where)
    for cell in cells:
        if len(release.slews_of(cell)) == len(release.loads_ff(cell)):
            raise UcalError(f"{where}: {cell.name} has {len(release.loads_ff(cell))} slews and loads; the axes must differ in length, so that no table is square")
    return release
