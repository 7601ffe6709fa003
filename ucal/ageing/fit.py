"""The aged-minus-fresh difference of one table, fitted on a training sub-grid, and the unseen-point gate."""

from __future__ import annotations

import dataclasses
import math
from typing import Literal

import numpy as np

from ..errors import UcalError
from ..liberty.table import Table

GATE_SHARE = 0.05
GATE_FLOOR_PS = 2.0
# gate in record form
GATE = {"share": GATE_SHARE, "floor_ps": GATE_FLOOR_PS}


def trained(index) -> list[int]:
    """Positions of the training points on one axis, by value: both ends and every other interior point."""
    count = len(index)
    if count < 2:
        raise UcalError(f"an axis of {count} point cannot be trained at both ends")
    order = sorted(range(count), key=lambda at: index[at])
    interior = order[1:-1]
    return sorted([order[0], *interior[1::2], order[-1]])


def midpoints(index) -> list[float]:
    """The middle of every interval of an axis, the last included."""
    values = sorted(float(x) for x in index)
    return [(low + high) / 2 for low, high in zip(values, values[1:])]


def unseen(index_1, index_2) -> list[tuple[int, int]]:
    """Grid positions that the fit does not train on."""
    rows, columns = set(trained(index_1)), set(trained(index_2))
    return [(row, column) for row in range(len(index_1)) for column in range(len(index_2))
            if row not in rows or column not in columns]


@dataclasses.dataclass
class Fit:
    """The difference (aged - fresh) at the training points, interpolated bilinearly between them."""

    table: Table

    @classmethod
    def train(cls, slews, loads, difference) -> Fit:
        """slews and loads are the training points; difference[i][j] is aged - fresh at slews[i], loads[j]."""
        return cls(Table(slews, loads, difference))

    def at(self, slew: float, load: float) -> float:
        low = (self.table.index_1[0], self.table.index_2[0])
        high = (self.table.index_1[-1], self.table.index_2[-1])
        if not (low[0] <= slew <= high[0] and low[1] <= load <= high[1]):
            raise UcalError(f"the fit is trained from {low[0]:g} to {high[0]:g} and {low[1]:g} to {high[1]:g}, "
                            f"not at {slew:g}, {load:g}")
        return self.table.at(slew, load)


def ratios(fresh: Table, fit: Fit, where: str) -> np.ndarray:
    """(fresh + fitted difference) / fresh at every point of the fresh grid. A fresh entry of zero has no ratio."""
    values = np.empty_like(fresh.values)
    for row, slew in enumerate(fresh.index_1):
        for column, load in enumerate(fresh.index_2):
            base = fresh.values[row, column]
            if base == 0:
                raise UcalError(f"{where}: the fresh entry at {slew:g} ps and {load:g} fF is zero, so it has no ratio")
            values[row, column] = (base + fit.at(slew, load)) / base
    return values


def limit(aged_ps: float) -> float:
    """The gate at one point: 5% of the aged value or 2 ps, whichever is larger."""
    return max(GATE_SHARE * abs(aged_ps), GATE_FLOOR_PS)


@dataclasses.dataclass(frozen=True)
class Point:
    """One unseen point of one table, in picoseconds."""

    arc: str
    table: str
    at: Literal["grid", "midpoint"]
    slew_ps: float
    load_ff: float
    fresh_ps: float
    aged_ps: float
    scaled_ps: float
    library_ps: float

    @property
    def error_ps(self) -> float:
        """The larger miss of the fit and of the scaled table's lookup, which differ only between grid points."""
        return max(abs(self.scaled_ps - self.aged_ps), abs(self.library_ps - self.aged_ps))

    @property
    def limit_ps(self) -> float:
        return limit(self.aged_ps)

    @property
    def signed(self) -> float:
        """The larger miss over its limit, with its sign (scaled above aged is positive)."""
        value = max((self.scaled_ps, self.library_ps), key=lambda value: abs(value - self.aged_ps))
        return (value - self.aged_ps) / self.limit_ps

    @property
    def share(self) -> float:
        """The error over its limit; above 1 the point misses."""
        return self.error_ps / self.limit_ps

    @property
    def passed(self) -> bool:
        return self.error_ps <= self.limit_ps

    def text(self) -> str:
        lookup = f", {self.library_ps:.4g} ps from the table" if self.at == "midpoint" else ""
        return (f"{self.arc} {self.table} at {self.slew_ps:g} ps, {self.load_ff:g} fF ({self.at}): "
                f"scaled {self.scaled_ps:.4g} ps{lookup}, aged {self.aged_ps:.4g} ps, error {self.error_ps:.3g} ps "
                f"{'within' if self.passed else 'past'} the limit {self.limit_ps:.3g} ps")


def worst(points) -> Point:
    """The point with the largest error against its limit; on a tie the first. No point, or one that is not a number,
    is an error."""
    points = list(points)
    if not points:
        raise UcalError("no unseen point to judge")
    for point in points:
        if not math.isfinite(point.share):
            raise UcalError(f"{point.arc} {point.table} at {point.slew_ps:g} ps, {point.load_ff:g} fF: an unseen point is not a number")
    found = points[0]
    for point in points[1:]:
        if point.share > found.share:
            found = point
    return found
