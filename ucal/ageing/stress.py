"""Stress files: the threshold shift per polarity, and for each cell its held state and the devices that carry it."""

import dataclasses
import math
import re
import tomllib
from pathlib import Path

from ..errors import UcalError

POLARITIES = {"p": "pmos", "n": "nmos"}
# A shift this large is above every fresh threshold of the kit's devices (about 0.23 V to 0.25 V at 300 nA), so it is
# taken for a value in millivolts and refused.
MAX_SHIFT_V = 0.5
NAME = re.compile(r"[A-Za-z0-9_]+")
HELD = re.compile(r"([A-Za-z_]\w*)=([01])")
KEY_LINE = r"^\s*"
NAME_LINE = r"^\s*name\b"
CELL_LINE = r"^\s*\[?\s*cell\b"
QUOTED = '"{}"'


@dataclasses.dataclass(frozen=True)
class Stressed:
    """One cell of a stress file."""

    held: dict  # input pin -> 0 or 1
    devices: tuple  # the kit's transistor names, such as M4


@dataclasses.dataclass(frozen=True)
class Stress:
    name: str
    shift_v: dict  # by polarity, p and n
    cells: dict[str, Stressed]
    path: Path

    def shifts(self, view, cell, devices):
        """{device: volts} for a view of a cell. The aged view shifts every device by its polarity's shift (uniform
        stress), the state view only the devices that the file lists for the cell, and the fresh view none."""
        polarity = {device.name: device.polarity for device in devices}
        if view == "fresh":
            return {}
        if view == "aged":
            return {name: self.shift_v[kind] for name, kind in polarity.items() if self.shift_v[kind]}
        if view == "state":
            if cell not in self.cells:
                raise UcalError(f"{self.path}: no held state for {cell}, so its state view cannot be built")
            unknown = [name for name in self.cells[cell].devices if name not in polarity]
            if unknown:
                raise UcalError(f"{self.path}: {cell} has no transistor {', '.join(unknown)}")
            return {name: self.shift_v[polarity[name]] for name in self.cells[cell].devices if self.shift_v[polarity[name]]}
        raise UcalError(f"view {view} takes no stress")


def held_text(inputs, held):
    return " ".join(f"{pin}={held[pin]}" for pin in inputs)


# reading a stress file

def _line(text, pattern, start=1, end=None):
    """The first line number at or after start, and before end, whose text matches pattern."""
    lines = text.splitlines()
    for number in range(start, (end or len(lines)) + 1):
        if number <= len(lines) and re.search(pattern, lines[number - 1]):
            return number
    return start


def _at(where, text, pattern, start=1, end=None):
    return f"{where}:{_line(text, pattern, start, end)}"


def _section(text, cell):
    """First and last line of a cell's table in the file's text."""
    start = _line(text, rf"^\s*\[\s*cell\s*\.\s*\"?{re.escape(cell)}\"?\s*\]")
    lines = text.splitlines()
    end = next((number for number in range(start + 1, len(lines) + 1) if lines[number - 1].lstrip().startswith("[")), len(lines) + 1)
    return start, end - 1


def _shifts(data, where, text):
    table = data.get("shift_v")
    at = _at(where, text, r"^\s*shift_v")
    if not isinstance(table, dict):
        raise UcalError(f"{where}: shift_v is missing; it gives the threshold shift of each polarity in volts, such as {{ pmos = 0.050, nmos = 0.0 }}")
    unknown = sorted(set(table) - set(POLARITIES.values()))
    if unknown:
        raise UcalError(f"{at}: shift_v has {', '.join(unknown)}; it takes pmos and nmos")
    shift = {}
    for kind, name in POLARITIES.items():
        if name not in table:
            raise UcalError(f"{at}: shift_v has no {name} shift")
        volts = table[name]
        if isinstance(volts, bool) or not isinstance(volts, (int, float)) or not math.isfinite(volts):
            raise UcalError(f"{at}: the {name} shift {volts!r} is not a number of volts")
        if volts < 0:
            raise UcalError(f"{at}: the {name} shift {volts:g} V is negative; a shift raises the threshold's magnitude")
        if volts >= MAX_SHIFT_V:
            raise UcalError(f"{at}: the {name} shift {volts:g} V is not below {MAX_SHIFT_V:g} V; shifts are given in volts")
        shift[kind] = float(volts)
    return shift


def _held(text, inputs, cell, where):
    if not isinstance(text, str):
        raise UcalError(f"{where}: held of {cell} is {text!r}, not a string such as \"A=0 B=1\"")
    held = {}
    for word in text.split():
        found = HELD.fullmatch(word)
        if not found:
            raise UcalError(f"{where}: held of {cell} has '{word}', not PIN=0 or PIN=1")
        if found[1] in held:
            raise UcalError(f"{where}: held of {cell} sets {found[1]} twice")
        held[found[1]] = int(found[2])
    if inputs is not None and sorted(held) != sorted(inputs):
        raise UcalError(f"{where}: held of {cell} sets {', '.join(sorted(held)) or 'no pin'}, while its inputs are {', '.join(inputs)}")
    return held


def load(path, cells_of):
    """The stress file at path. cells_of(cell) gives (inputs, transistor names) of a kit cell, and raises for a cell the
    kit does not have. Every error names the file and line."""
    # TOML of the file
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise UcalError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise UcalError(f"{path}: not UTF-8 text") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise UcalError(f"{path}: {error}") from None
    where = str(path)

    # name and shift
    unknown = sorted(set(data) - {"name", "shift_v", "cell"})
    if unknown:
        at = _at(where, text, CELL_LINE.replace("cell", re.escape(unknown[0])))
        raise UcalError(f"{at}: unknown key {unknown[0]}")
    name = data.get("name")
    if not isinstance(name, str) or not NAME.fullmatch(name):
        raise UcalError(f"{_at(where, text, NAME_LINE)}: name is {name!r}; it goes into corner and file names, so it takes letters, digits and _")
    shift = _shifts(data, where, text)

    # cells and their devices
    table = data.get("cell", {})
    if not isinstance(table, dict):
        raise UcalError(f"{_at(where, text, CELL_LINE)}: cell must be a table of cells")
    cells = {}
    for cell, entry in table.items():
        start, end = _section(text, cell)
        try:
            inputs, transistors = cells_of(cell)
        except UcalError as error:
            raise UcalError(f"{where}:{start}: unknown cell {cell} ({error})") from None
        if not isinstance(entry, dict):
            raise UcalError(f"{where}:{start}: cell {cell} must be a table with held and devices")
        extra = sorted(set(entry) - {"held", "devices"})
        if extra:
            raise UcalError(f"{_at(where, text, KEY_LINE + re.escape(extra[0]), start, end)}: cell {cell} has unknown key {extra[0]}")
        for key in ("held", "devices"):
            if key not in entry:
                raise UcalError(f"{where}:{start}: cell {cell} has no {key}")
        held = _held(entry["held"], inputs, cell, _at(where, text, KEY_LINE + "held", start, end))
        devices = entry["devices"]
        at = _at(where, text, KEY_LINE + "devices", start, end)
        if not isinstance(devices, list) or not all(isinstance(device, str) for device in devices):
            raise UcalError(f"{at}: devices of {cell} must be a list of transistor names")
        for device in devices:
            if device not in transistors:
                at = _at(where, text, QUOTED.format(re.escape(device)), start, end)
                raise UcalError(f"{at}: {cell} has no transistor {device}")
        if len(set(devices)) != len(devices):
            raise UcalError(f"{at}: devices of {cell} names a transistor twice")
        cells[cell] = Stressed(held, tuple(devices))
    return Stress(name, shift, cells, path)


# writing a stress file

def text(stress, command):
    """The stress file, as ucal stress derive writes it."""
    lines = [f"# Written by `{command}` from a DC operating point of each fresh netlist at its held state.",
             "# Each listed PMOS has its source (the higher channel terminal) more than VDD/2 above its gate, and each NMOS its",
             "# gate more than VDD/2 above its source (the lower terminal). Do not edit by hand.",
             f'name = "{stress.name}"',
             f"shift_v = {{ pmos = {stress.shift_v['p']:g}, nmos = {stress.shift_v['n']:g} }}"]
    for cell, entry in stress.cells.items():
        devices = ", ".join(f'"{device}"' for device in entry.devices)
        lines += ["", f"[cell.{cell}]", f'held = "{held_text(list(entry.held), entry.held)}"', f"devices = [{devices}]"]
    return "\n".join(lines) + "\n"
