"""The common subset of the directly simulated views, the derate SDC cut to it, and the output load."""

import re
from pathlib import Path

from ..errors import UcalError
from ..files import make_folder, read_written, write_text
from ..liberty.model import Group
from ..liberty.parser import parse_file
from ..liberty.subset import subset
from ..liberty.table import require_fit
from ..liberty.units import FEMTO, load_unit
from ..liberty.writer import write_file

# The SDC lines that ucal derate writes; the cut keeps those of the subset's cells.
DERATE_LINE = re.compile(r"set_timing_derate -cell_delay -(late|early) -(rise|fall) (\S+) \[get_lib_cells \*/(\S+)\]")
# OpenSTA's output load is this many inputs of the support inverter.
FANOUT = 4


def read_library(path) -> Group:
    return require_fit(parse_file(path), path)


def cell_names(library: Group) -> list[str]:
    return [cell.name for cell in library.groups("cell")]


def common(release_cells: list[str], present: dict) -> tuple[list[str], dict]:
    """The release's cells present in every view of {view: cells}, and {cell: views that lack it} for the rest."""
    kept, left_out = [], {}
    for cell in release_cells:
        lacking = [view for view, cells in present.items() if cell not in cells]
        if lacking:
            left_out[cell] = lacking
        else:
            kept.append(cell)
    return kept, left_out


def need_support(cells: list[str], left_out: dict, support: list[str], views) -> None:
    """A support cell outside the common subset stops the check, because ABC cannot map without it."""
    missing = [cell for cell in support if cell not in cells]
    if missing:
        lacking = ", ".join(f"{cell} (not in {', '.join(left_out.get(cell, ['the release']))})" for cell in missing)
        raise UcalError(f"the common subset of the {', '.join(views)} views lacks the support cell {lacking}, without which "
                        f"ABC fails (ABC failed with status B)")


def write_subset(library: Group, cells: list[str], out) -> Path:
    """The library with the header and exactly the named cells, as ucal lib subset writes it."""
    make_folder(Path(out).parent)
    write_file(subset(library, cells), out)
    return Path(out)


# derate SDC

def read_derates(sdc) -> list[tuple[str, str]]:
    """(line, cell) of each derate; a line that is not a comment or a derate of ucal derate's shape fails with its number."""
    sdc = Path(sdc)
    found = []
    for number, line in enumerate(read_written(sdc, "ucal derate").splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        derate = DERATE_LINE.fullmatch(line.strip())
        if not derate:
            raise UcalError(f"{sdc} line {number}: not a derate line of ucal derate: {line.strip()!r}")
        found.append((line.strip(), derate[4]))
    return found


def write_cut(derates, source, cells: list[str], out) -> list[str]:
    """Write the derates of the given cells alone; the cells that have none."""
    kept = [line for line, cell in derates if cell in cells]
    header = f"# Cut by ucal downstream from {source} to the {len(cells)} cells of the common subset. Do not edit."
    make_folder(Path(out).parent)
    write_text(out, "\n".join([header, "", *kept]) + "\n")
    derated = {cell for _, cell in derates}
    return [cell for cell in cells if cell not in derated]


# output load

def output_load(library: Group, where, support: list[str]) -> tuple[str, float]:
    """The support inverter and FANOUT times the capacitance of its input in fF, read from the library."""
    for name in support:
        cell = library.find("cell", name)
        if cell is None:
            continue
        inputs = [pin for pin in cell.groups("pin") if pin.get("direction") == "input"]
        outputs = [pin for pin in cell.groups("pin") if pin.get("direction") == "output"]
        if len(inputs) != 1 or len(outputs) != 1 or _plain(outputs[0].get("function")) != f"!{inputs[0].name}":
            continue
        capacitance = inputs[0].number("capacitance")
        if capacitance is None or capacitance <= 0:
            raise UcalError(f"{where}: cell {name}, pin {inputs[0].name}: no positive capacitance")
        return name, FANOUT * capacitance * load_unit(library, str(where), FEMTO)
    raise UcalError(f"{where}: no support cell ({', '.join(support)}) is an inverter, and the output load is "
                    f"{FANOUT} inverter inputs")


def _plain(function) -> str:
    return re.sub(r"[()\s]", "", function or "")
