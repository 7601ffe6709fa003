"""Cell netlists from the ASAP7 kit, rewritten for ngspice with BSIM-CMG through OSDI."""

from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

from ucal.errors import UcalError

_EQUALS = re.compile(r"\s*=\s*")

_kits: dict[tuple[str, int, int], dict[str, list[str]]] = {}


@dataclass(frozen=True)
class Device:
    name: str
    polarity: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    nfin: int


def read_kit(path: Path) -> dict[str, list[str]]:
    """Subcircuits of a kit .sp file by name, each as its lines with continuations folded in.

    The result is shared between callers, so it must not be modified.
    """
    path = Path(path).resolve()
    try:
        stat = path.stat()
    except OSError as error:
        raise UcalError(f"cannot read kit netlist {path}: {error.strerror}") from None
    tag = (str(path), stat.st_mtime_ns, stat.st_size)
    if tag not in _kits:
        _kits[tag] = _parse_kit(path)
    return _kits[tag]


def _parse_kit(path: Path) -> dict[str, list[str]]:
    with open(path, encoding="utf-8", errors="replace") as handle:
        raw = handle.read().splitlines()

    # fold continuations
    lines: list[str] = []
    for text in raw:
        if text.startswith("+"):
            if not lines:
                raise UcalError(f"{path}: continuation line before any statement")
            lines[-1] += " " + text[1:].strip()
        else:
            lines.append(text.rstrip())

    # group by subcircuit
    subcircuits: dict[str, list[str]] = {}
    current: list[str] | None = None
    for number, text in enumerate(lines, 1):
        words = text.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if current is not None:
                raise UcalError(f"{path}: nested .subckt {words[1:2]}")
            if len(words) < 2:
                raise UcalError(f"{path}: .subckt without a name")
            current = [text]
            subcircuits[words[1]] = current
        elif keyword == ".ends":
            if current is None:
                raise UcalError(f"{path}: .ends outside a subcircuit")
            current.append(text)
            current = None
        elif current is not None:
            current.append(text)
    if current is not None:
        raise UcalError(f"{path}: subcircuit {current[0].split()[1]} has no .ends")
    return subcircuits


def _lines(subcircuits, name: str) -> list[str]:
    try:
        return subcircuits[name]
    except KeyError:
        raise UcalError(f"subcircuit {name} is not in the kit netlist") from None


def _statements(lines: list[str]) -> list[list[str]]:
    """Words of each element line, without comments or `$` layout fields."""
    result = []
    for text in lines:
        text = _EQUALS.sub("=", text.strip())
        if not text or text.startswith("*"):
            continue
        words = [word for word in text.split() if not word.startswith("$")]
        if words:
            result.append(words)
    return result


def _called(words: list[str]) -> str:
    """Subcircuit named by an X instance (the last word that is not a parameter)."""
    names = [word for word in words[1:] if "=" not in word]
    if len(names) < 2:
        raise UcalError(f"instance {words[0]} names no subcircuit")
    return names[-1]


def _mosfets(subcircuits, cell: str) -> dict[str, list[str]]:
    return {words[0]: words for words in _statements(_lines(subcircuits, cell))
            if words[0][0] in "mM"}


def ports(subcircuits, cell: str) -> list[str]:
    header = _lines(subcircuits, cell)[0].split()
    return [word for word in header[2:] if "=" not in word]


def devices(subcircuits, cell: str) -> list[Device]:
    result = []
    for name, words in _mosfets(subcircuits, cell).items():
        if len(words) < 6:
            raise UcalError(f"{cell}: transistor {name} has fewer than four terminals and a model")
        drain, gate, source, bulk, model = words[1:6]
        if model.lower().startswith("pmos"):
            polarity = "p"
        elif model.lower().startswith("nmos"):
            polarity = "n"
        else:
            raise UcalError(f"{cell}: transistor {name} has model {model} of unknown polarity")
        fins = [word.split("=", 1)[1] for word in words[6:] if word.lower().startswith("nfin=")]
        if len(fins) != 1:
            raise UcalError(f"{cell}: transistor {name} has no single nfin= parameter")
        try:
            nfin = float(fins[0])
        except ValueError:
            raise UcalError(f"{cell}: transistor {name} has nfin={fins[0]}") from None
        if nfin != int(nfin) or nfin < 1:
            raise UcalError(f"{cell}: transistor {name} has nfin={fins[0]}")
        result.append(Device(name, polarity, model, drain, gate, source, bulk, int(nfin)))
    return result


class InstanceOffset:
    """A threshold shift as BSIM-CMG's instance offset: delvtrand=-SHIFT on the device's own line.

    DELVTRAND enters the gate drive, so a negative value raises the threshold magnitude of either polarity.
    Another way of shifting (a source in series with the gate) would return more than one line here.
    """

    name = "delvtrand"

    def lines(self, words: list[str], shift: float) -> list[str]:
        return [" ".join(words + [f"delvtrand={-shift:.12g}"])]


INSTANCE_OFFSET = InstanceOffset()


def extract(subcircuits, cell: str, shifts: dict[str, float] | None = None, method=INSTANCE_OFFSET) -> str:
    """The cell's parasitic subcircuits and then the cell itself, in ngspice syntax.

    Transistors become OSDI instances (M4 -> N4) without W=, because BSIM-CMG sizes
    a device by nfin. A device named in shifts gets its threshold magnitude raised by
    SHIFT volts, for either polarity, by the method given. A shift of zero leaves the line as it is.
    """
    # shifts by device
    shifts = dict(shifts or {})
    mosfets = _mosfets(subcircuits, cell)
    unknown = sorted(set(shifts) - set(mosfets))
    if unknown:
        raise UcalError(f"{cell} has no transistor {', '.join(unknown)}")
    for name, shift in shifts.items():
        if isinstance(shift, bool) or not isinstance(shift, (int, float)) or not math.isfinite(shift):
            raise UcalError(f"{cell}: threshold shift of {name} is {shift!r}, not a finite number of volts")

    # callees before callers
    order: list[str] = []
    visiting: list[str] = []

    def visit(name: str) -> None:
        if name in order:
            return
        if name in visiting:
            raise UcalError(f"subcircuit {name} calls itself through {' -> '.join(visiting)}")
        visiting.append(name)
        for words in _statements(_lines(subcircuits, name)):
            if words[0][0] in "xX":
                visit(_called(words))
        visiting.pop()
        order.append(name)

    visit(cell)

    # subcircuits in ngspice syntax
    blocks = []
    for name in order:
        out = []
        for words in _statements(_lines(subcircuits, name)):
            if words[0][0] in "mM":
                device = words[0]
                words = ["N" + device[1:]] + [word for word in words[1:] if not word.lower().startswith("w=")]
                if shifts.get(device):
                    out += method.lines(words, shifts[device])
                    continue
            out.append(" ".join(words))
        blocks.append("\n".join(out))
    return "\n\n".join(blocks) + "\n"

