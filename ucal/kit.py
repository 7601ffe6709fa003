"""Where the kit's files lie, and what Ucal reads from them."""

import dataclasses
import gzip
import os
import re
from pathlib import Path

from .errors import UcalError
from .liberty.model import HEADER, HEADER_COMPLEX, HEADER_GROUPS, Group
from .liberty.parser import parse


def fill(pattern, names):
    """The pattern with its {names} filled in; a name it does not know is an error that names the pattern."""
    try:
        return pattern.format(**names)
    except (KeyError, IndexError, ValueError, AttributeError) as error:
        known = ", ".join(f"{{{name}}}" for name in names)
        found = f"{{{error.args[0]}}} is not one of {known}" if isinstance(error, KeyError) else str(error)
        raise UcalError(f"the path pattern {pattern} cannot be filled in: {found}") from None


def expand(pattern, **names):
    """A configured path with its {names} and $VARIABLES filled in. An unset variable is an error."""
    text = fill(pattern, names)
    for variable in re.findall(r"\$(\w+)", text):
        if variable not in os.environ:
            raise UcalError(f"{pattern}: the environment variable {variable} is not set")
    return Path(os.path.expandvars(text))


@dataclasses.dataclass
class Kit:
    name: str
    netlist: str
    osdi: str
    lef: str
    flavours: dict

    def check(self):
        root = expand("$PDK_ROOT/{kit}", kit=self.name)
        if not root.is_dir():
            raise UcalError(f"kit {self.name} is not installed: there is no folder {root}")
        return self

    def flavour(self, cell):
        flavour = cell.rsplit("_", 1)[-1]
        if flavour not in self.flavours:
            raise UcalError(f"{cell}: the flavour {flavour} is not one of the kit's ({', '.join(self.flavours)})")
        return flavour

    def names(self, cell=None, flavour=None):
        """What a path pattern may name: {kit}, and for a cell or a flavour its {flavour} and {vt}."""
        names = {"kit": self.name}
        flavour = self.flavour(cell) if cell else flavour
        if flavour:
            names |= {"flavour": flavour, "vt": self.flavours[flavour]}
        return names

    def path(self, pattern, cell=None, flavour=None):
        path = expand(pattern, **self.names(cell, flavour))
        if not path.is_file():
            raise UcalError(f"kit {self.name}: missing file {path}")
        return path

    def netlist_of(self, cell):
        return self.path(self.netlist, cell)

    def netlist_of_flavour(self, flavour):
        return self.path(self.netlist, flavour=flavour)

    def osdi_files(self):
        return [self.path(self.osdi)]


def header_text(path):
    """The library group of a shipped Liberty file up to its first cell, closed."""
    opener = gzip.open if str(path).endswith(".gz") else open
    lines = []
    try:
        with opener(path, "rt", errors="replace") as stream:
            for line in stream:
                if re.match(r"\s*cell\s*\(", line):
                    break
                lines.append(line)
            else:
                raise UcalError(f"{path}: no cell group after the header")
    except OSError as error:
        raise UcalError(f"{path}: {error.strerror or error}") from None
    return "".join(lines) + "}\n"


def shipped_header(path):
    """The header attributes and groups that Ucal takes from a shipped library, as a Group without cells.

    No table, waveform or function is read from the shipped file.
    """
    shipped = parse(header_text(path), str(path))
    header = Group("library", [], [])
    for item in shipped.items:
        wanted = item.name in HEADER or item.name in HEADER_COMPLEX if not isinstance(item, Group) else item.kind in HEADER_GROUPS
        if wanted:
            header.items.append(item)
    missing = [name for name in HEADER if not header.attributes(name)]
    if missing:
        raise UcalError(f"{path}: the header has no {', '.join(missing)}")
    return header


@dataclasses.dataclass
class Macro:
    name: str
    width: float
    height: float
    directions: dict

    @property
    def area(self):
        return self.width * self.height


def read_lef(path, cell):
    """The cell's size and its signal pins' directions from a LEF file."""
    text = Path(path).read_text(errors="replace")
    found = re.search(rf"^MACRO\s+{re.escape(cell)}\s*$(.*?)^END\s+{re.escape(cell)}\s*$", text, re.S | re.M)
    if not found:
        raise UcalError(f"{path}: no MACRO {cell}")
    body = found[1]
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", body, re.M)
    if not size:
        raise UcalError(f"{path}: MACRO {cell} has no SIZE")
    directions = {}
    for pin, block in re.findall(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", body, re.S | re.M):
        use = re.search(r"^\s*USE\s+(\w+)", block, re.M)
        direction = re.search(r"^\s*DIRECTION\s+(\w+)", block, re.M)
        if use and use[1].upper() in ("POWER", "GROUND"):
            continue
        if not direction:
            raise UcalError(f"{path}: pin {pin} of {cell} has no DIRECTION")
        directions[pin] = direction[1].lower()
    return Macro(cell, float(size[1]), float(size[2]), directions)
