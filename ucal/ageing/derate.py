"""Cell delay derates of a stress for STA, one late and one early factor per cell and input edge."""

from __future__ import annotations

import dataclasses
import json
from decimal import ROUND_CEILING, ROUND_FLOOR, Decimal
from pathlib import Path

from ..build import derate_paths, fit_path, library_path
from ..char.views import View
from ..errors import UcalError
from ..files import make_folder, remove, write_text
from ..liberty.arcs import DELAY_KINDS, EDGES, OUTPUT_EDGES, arc_text, arcs, input_edges, only_cell, same_index, slew_load_table
from ..liberty.model import number_text
from ..liberty.parser import parse_file
from ..liberty.table import templates
from ..liberty.units import table_units
from ..report.numbers import figure
from .scaled import Written, decide

# Delays at or under the floor are left out, because the ratio of two delays near zero says nothing about a path.
FLOOR_PS = 2.0
PLACES = Decimal("0.0001")


@dataclasses.dataclass(frozen=True)
class Point:
    cell: str
    arc: str
    table: str
    slew_ps: float
    load_ff: float
    fresh_ps: float
    ratio: float
    edges: tuple = ()  # the input edges whose classes hold the point

    @property
    def aged_ps(self):
        return self.fresh_ps * self.ratio

    @property
    def counted(self):
        return self.fresh_ps > FLOOR_PS and self.aged_ps > FLOOR_PS

    def where(self):
        return {"arc": self.arc, "table": self.table, "slew_ps": _stored(self.slew_ps), "load_ff": _stored(self.load_ff)}

    def left_out(self):
        return {"cell": self.cell, **self.where(), "fresh_ps": _stored(self.fresh_ps), "aged_ps": _stored(self.aged_ps)}

    def __str__(self):
        return f"{self.arc}, {self.table}, {figure(self.slew_ps)} ps, {figure(self.load_ff)} fF"


@dataclasses.dataclass(frozen=True)
class Derate:
    cell: str
    edge: str
    late: Point
    early: Point
    points: int

    @property
    def late_factor(self):
        return outward(self.late.ratio, ROUND_CEILING)

    @property
    def early_factor(self):
        return outward(self.early.ratio, ROUND_FLOOR)

    def record(self):
        return {"cell": self.cell, "edge": self.edge, "late": self.late.ratio, "early": self.early.ratio, "points": self.points,
                "late_at": self.late.where(), "early_at": self.early.where()}


def _stored(x: float) -> float:
    """Five significant digits, as the Liberty files hold them."""
    return float(number_text(x, 5))


def outward(ratio: float, rounding) -> Decimal:
    """A factor to four decimals, from the ratio's shortest text so that 1.1 stays 1.1000 rounded either way."""
    return Decimal(repr(float(ratio))).quantize(PLACES, rounding=rounding)


# points of one cell

def points(fresh_file, ratio_file, cell) -> list[Point]:
    """Every delay grid point of the cell's arcs, with its ratio; anything unmatched or unread raises."""
    # read both files
    fresh_file, ratio_file = Path(fresh_file), Path(ratio_file)
    fresh, ratio = parse_file(fresh_file), parse_file(ratio_file)
    whole = f"cell {cell}"
    fresh_cell = _in(fresh_file, whole, lambda: only_cell(fresh, cell))
    ratio_cell = _in(ratio_file, whole, lambda: only_cell(ratio, cell))
    time, load = _in(fresh_file, whole, lambda: table_units(fresh))
    fresh_templates = _in(fresh_file, whole, lambda: templates(fresh))
    ratio_templates = _in(ratio_file, whole, lambda: templates(ratio))
    fresh_arcs = _in(fresh_file, whole, lambda: arcs(fresh_cell))
    ratio_arcs = _in(ratio_file, whole, lambda: arcs(ratio_cell))

    # arcs of one file only
    for arc in fresh_arcs:
        if arc not in ratio_arcs:
            raise UcalError(f"{ratio_file}: cell {cell} has no arc {arc_text(arc)}, which {fresh_file} has")
    for arc in ratio_arcs:
        if arc not in fresh_arcs:
            raise UcalError(f"{ratio_file}: cell {cell} has an arc {arc_text(arc)} that {fresh_file} lacks")

    # grid points of each arc
    found = []
    for arc, timing in fresh_arcs.items():
        name = arc_text(arc)
        senses = [group.get("timing_sense") for group in (timing, ratio_arcs[arc])]
        if senses[0] not in OUTPUT_EDGES:
            raise UcalError(f"{fresh_file}: cell {cell}, arc {name} has timing_sense {senses[0]}, not one of {', '.join(OUTPUT_EDGES)}")
        if senses[1] != senses[0]:
            raise UcalError(f"{ratio_file}: cell {cell}, arc {name} has timing_sense {senses[1]}, and {senses[0]} in {fresh_file}")
        for kind in DELAY_KINDS:
            place = f"cell {cell}, arc {name}, {kind}"
            groups = [group.groups(kind) for group in (timing, ratio_arcs[arc])]
            if len(groups[0]) != 1:
                raise UcalError(f"{fresh_file}: {place}: {len(groups[0])} tables, not one")
            if len(groups[1]) != 1:
                raise UcalError(f"{ratio_file}: {place}: {len(groups[1])} tables, not one")
            fresh_table = _in(fresh_file, place, lambda: slew_load_table(groups[0][0], fresh_templates))
            ratio_table = _in(ratio_file, place, lambda: slew_load_table(groups[1][0], ratio_templates))
            axes = _in(ratio_file, place, lambda: same_index(ratio_table, fresh_table))
            edges = input_edges(senses[0], kind)
            found += _grid(cell, name, kind, edges, fresh_table[1], ratio_table[1], axes, time, load)
    return found


def _in(path, place, read):
    """read(), with an error named by the file and the place in it."""
    try:
        return read()
    except UcalError as error:
        raise UcalError(f"{path}: {place}: {error}") from None


def _grid(cell, arc, kind, edges, fresh, ratio, axes, time, load) -> list[Point]:
    found = []
    for row in range(fresh.values.shape[0]):
        for column in range(fresh.values.shape[1]):
            at = dict(zip(axes, (fresh.index_1[row], fresh.index_2[column])))
            found.append(Point(cell, arc, kind, at["slew"] * time, at["load"] * load,
                               float(fresh.values[row, column]) * time, float(ratio.values[row, column]), edges))
    return found


# rise and fall classes

def pick(counted: list[Point]) -> tuple[Point, Point]:
    """The points of the largest and the smallest ratio; on a tie the first found."""
    late = early = counted[0]
    for point in counted[1:]:
        if point.ratio > late.ratio:
            late = point
        if point.ratio < early.ratio:
            early = point
    return late, early


def classes(cell, fresh_file, ratio_file) -> tuple[list[Derate], list[Point]]:
    """The cell's rise and fall derates and the points left out; a class with no point above the floor raises."""
    found = points(fresh_file, ratio_file, cell)
    derates = []
    for edge in EDGES:
        members = [point for point in found if edge in point.edges]
        counted = [point for point in members if point.counted]
        if not counted:
            raise UcalError(f"{ratio_file}: cell {cell}, {edge} edge: none of {len(members)} points has fresh and aged "
                            f"delay above {FLOOR_PS:g} ps")
        late, early = pick(counted)
        derates.append(Derate(cell, edge, late, early, len(counted)))
    return derates, [point for point in found if not point.counted]


# the SDC and its record

@dataclasses.dataclass
class Result:
    sdc: Path
    record: Path
    derates: list[Derate]
    left_out: list[Point]
    written: list[Written]


def derate(release, corner: str, stress, build, cells=None) -> Result:
    """Write the derate SDC and its record for the cells of the scaled view from their fresh and ratio files. The files
    of an earlier run are removed once the fit's records are found tied to the files there now, and nothing is written
    unless a cell is in the view and every such cell gives both classes. A cell left out of the scaled view, because
    its fit did not run or missed the unseen-point gate, gets no derate, and the SDC says why."""
    view, fresh = View("scaled", corner, stress), View("fresh", corner)
    sdc, record = derate_paths(build, view.label)
    written = decide(release, corner, stress, build, cells)
    remove(sdc)
    remove(record)
    unscaled = {item.cell: item.reason for item in written if not item.passed}
    cells = [item.cell for item in written if item.passed]
    if not cells:
        raise UcalError(f"{sdc}: no cell to derate, {len(unscaled)} left out of the scaled view, so no SDC is written")

    # classes of each cell
    derates, left_out = [], []
    for cell in cells:
        found, unused = classes(cell, library_path(build, fresh, cell), fit_path(build, view, cell, "ratio"))
        derates += found
        left_out += unused

    sources = f"{library_path(build, fresh, 'CELL')} and {fit_path(build, view, 'CELL', 'ratio')}"
    make_folder(sdc.parent)
    write_text(sdc, sdc_text(derates, left_out, sources, cells, unscaled))
    data = {"corner": corner, "stress": stress.name, "floor_ps": FLOOR_PS, "sdc": str(sdc), "unscaled": unscaled,
            "classes": [found.record() for found in derates], "left_out": [point.left_out() for point in left_out]}
    write_text(record, json.dumps(data, indent=1) + "\n")
    return Result(sdc, record, derates, left_out, written)


def sdc_text(derates, left_out, sources, cells, unscaled=None) -> str:
    unscaled = unscaled or {}
    lines = [f"# Written by ucal derate from {sources} of the cells {', '.join(cells)}. Do not edit.",
             "",
             "# factors rounded outward to 4 decimals, late up and early down, so rounding never tightens a bound"]
    for found in derates:
        if found.edge == EDGES[0]:
            lines += ["", f"# {found.cell}"]
        target = f"[get_lib_cells */{found.cell}]"
        lines.append(f"set_timing_derate -cell_delay -late -{found.edge} {found.late_factor} {target}")
        lines.append(f"set_timing_derate -cell_delay -early -{found.edge} {found.early_factor} {target}")

    # cells and points left out
    lines += ["", f"# cells left out of the scaled view, with no derate: {len(unscaled) or 'none'}"]
    lines += [f"# {cell}: {why}" for cell, why in unscaled.items()]
    lines += ["", f"# points left out, fresh or aged delay at or under {FLOOR_PS:g} ps: {len(left_out) or 'none'}"]
    for point in left_out:
        lines.append(f"# {point.cell}, {point}: fresh {figure(point.fresh_ps)} ps, aged {figure(point.aged_ps)} ps")
    return "\n".join(lines) + "\n"
