"""The gate netlist that Yosys writes with write_verilog -noattr, read line by line."""

import collections
import dataclasses
import re
from pathlib import Path

from ..errors import UcalError
from ..files import read_utf8

NAME = r"(?:\\\S+|[A-Za-z_][\w$]*)"
NET = rf"(?:{NAME}(?:\[\d+\])?|\d+'[bh][0-9a-fA-FxXzZ]+)"

# lines of the netlist
HEADER = re.compile(r"/\*.*\*/")
MODULE = re.compile(rf"module ({NAME})\((.*)\);")
DECLARATION = re.compile(rf"(input|output|inout|wire) (?:\[(\d+):(\d+)\] )?({NAME});")
INSTANCE = re.compile(rf"({NAME}) ({NAME}) \(")
PIN = re.compile(rf"\.({NAME})\(({NET})\),?")
ASSIGN = re.compile(rf"assign ({NET}) = ({NET});")


@dataclasses.dataclass(frozen=True)
class Instance:
    cell: str
    name: str
    pins: tuple  # (pin, net) in the netlist's order


@dataclasses.dataclass
class Netlist:
    path: Path
    top: str
    ports: dict  # name: (direction, width)
    instances: list
    assigns: list  # (net, driver)

    def counts(self) -> dict:
        """Instances by cell, most used first."""
        return dict(collections.Counter(instance.cell for instance in self.instances).most_common())

    def shape(self):
        """What two netlists must share to be the same circuit: ports, instances and assigns, in any order."""
        return (tuple(sorted(self.ports.items())), tuple(sorted((item.cell, item.name, item.pins) for item in self.instances)),
                tuple(sorted(self.assigns)))


def read(path) -> Netlist:
    """The netlist of one module; a line of any other shape fails with its number."""
    path = Path(path)
    try:
        lines = read_utf8(path).splitlines()
    except UcalError as error:
        raise UcalError(f"{path}: {error}") from None
    top, ports, instances, assigns, ended = None, {}, [], [], False
    current = None

    for number, line in enumerate(lines, 1):
        text = line.strip()
        where = f"{path} line {number}"
        if not text or (top is None and HEADER.fullmatch(text)):
            continue
        if ended:
            raise UcalError(f"{where}: text after endmodule (one module per netlist)")

        # module and ports
        if top is None:
            found = MODULE.fullmatch(text)
            if not found:
                raise UcalError(f"{where}: expected the module line, found {text!r}")
            top = found[1]
            continue

        # pins of the open instance
        if current is not None:
            if text == ");":
                instances.append(Instance(current[0], current[1], tuple(current[2])))
                current = None
                continue
            found = PIN.fullmatch(text)
            if not found:
                raise UcalError(f"{where}: expected a pin connection of {current[1]}, found {text!r}")
            current[2].append((found[1], found[2]))
            continue

        # declarations, instances, assigns
        if found := DECLARATION.fullmatch(text):
            if found[1] != "wire":
                width = abs(int(found[2]) - int(found[3])) + 1 if found[2] else 1
                ports[found[4]] = (found[1], width)
        elif found := INSTANCE.fullmatch(text):
            current = (found[1], found[2], [])
        elif found := ASSIGN.fullmatch(text):
            assigns.append((found[1], found[2]))
        elif text == "endmodule":
            ended = True
        else:
            raise UcalError(f"{where}: not a line of a gate netlist: {text!r}")

    # whole module
    if top is None or not ended or current is not None:
        raise UcalError(f"{path}: the netlist ends before its endmodule")
    return Netlist(path, top, ports, instances, assigns)


def unknown(netlist: Netlist, cells) -> list[str]:
    """The netlist's cells that are not among cells, each once."""
    return sorted({instance.cell for instance in netlist.instances} - set(cells))
