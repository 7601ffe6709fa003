"""The worst arrivals of a design, the derate bound at every endpoint, and the path stages under the floor."""

import dataclasses

from ..ageing.derate import FLOOR_PS
from ..report.numbers import figure
from .timing import DELAYS, EDGE_MARKS, endpoints, worst

EDGES = tuple(EDGE_MARKS.values())
# the side of the derate bound by path delay
SIDES = {"max": "late", "min": "early"}


@dataclasses.dataclass(frozen=True)
class Worst:
    """A view's latest max arrival and earliest min arrival over every endpoint of a design."""

    max_ps: float
    max_endpoint: str
    min_ps: float
    min_endpoint: str


def worst_of(paths: dict) -> Worst:
    """On a tie the first endpoint of the report is kept."""
    names = endpoints(paths)
    late = [worst(paths, name, "max") for name in names]
    early = [worst(paths, name, "min") for name in names]
    latest = max(late, key=lambda path: path.arrival_ps)
    earliest = min(early, key=lambda path: path.arrival_ps)
    return Worst(latest.arrival_ps, latest.endpoint, earliest.arrival_ps, earliest.endpoint)


# derate bound

@dataclasses.dataclass(frozen=True)
class Bound:
    """The derated fresh arrival against the aged one at one endpoint, edge and side."""

    endpoint: str
    edge: str
    side: str  # late or early
    derated_ps: float
    aged_ps: float

    @property
    def held(self) -> bool:
        """Late-derated at least aged, early-derated at most aged."""
        return self.derated_ps >= self.aged_ps if self.side == "late" else self.derated_ps <= self.aged_ps

    @property
    def margin(self) -> float | None:
        """How far the bound lies beyond aged, as a fraction of aged, negative where it breaks; None at an aged arrival of 0."""
        gap = self.derated_ps - self.aged_ps if self.side == "late" else self.aged_ps - self.derated_ps
        return gap / abs(self.aged_ps) if self.aged_ps else None

    def key(self) -> str:
        return f"{self.endpoint}/{self.side}-{self.edge}"

    def reason(self) -> str:
        order = "earlier" if self.side == "late" else "later"
        return (f"{self.side}-derated fresh arrival {figure(self.derated_ps)} ps at {self.endpoint} {self.edge} is {order} than "
                f"the aged {figure(self.aged_ps)} ps")


def bounds(derated: dict, aged: dict) -> list[Bound]:
    """The bound at every endpoint of the aged run, both edges and both sides, in the report's order."""
    found = []
    for name in endpoints(aged):
        for delay in DELAYS:
            for edge in EDGES:
                found.append(Bound(name, edge, SIDES[delay], derated[(name, delay, edge)].arrival_ps,
                                   aged[(name, delay, edge)].arrival_ps))
    return found


# stages under the floor

@dataclasses.dataclass
class Low:
    """A stage arc of worst paths whose fresh or aged delay is at or under the floor, where an early factor below 1
    moves a negative delay later and the derates do not hold."""

    instance: str
    arc: str  # pin-edge.output-edge
    delay: str  # max or min
    text: str
    paths: list  # (view, endpoint, edge at the endpoint) of each worst path through it
    delays_ps: dict  # view: delay

    def key(self) -> str:
        return f"{self.instance}/{self.arc}/{self.delay}"

    def reason(self) -> str:
        ends = list(dict.fromkeys((endpoint, edge) for _, endpoint, edge in self.paths))
        endpoint, edge = ends[0]
        more = f" (and {len(ends) - 1} more)" * (len(ends) > 1)
        values = ", ".join(f"{figure(self.delays_ps[name])} ps {name}" if name in self.delays_ps else f"not on a {name} path"
                           for name in ("fresh", "aged"))
        return (f"{self.text} on the {self.delay} {edge} path to {endpoint}{more}: {values}, at or under the {FLOOR_PS:g} ps "
                f"floor, where the derates do not hold")


def under_floor(runs: dict) -> list[Low]:
    """Stage arcs of the worst paths of {view: paths} (fresh and aged) whose delay in either is at or under FLOOR_PS, in
    the order first found."""
    found: dict = {}
    for view, paths in runs.items():
        for (endpoint, delay, edge), path in paths.items():
            for stage in path.stages:
                key = (stage.instance, f"{stage.pin}-{stage.edge}.{stage.output}-{stage.output_edge}", delay)
                low = found.setdefault(key, Low(*key, stage.text(), [], {}))
                low.paths.append((view, endpoint, edge))
                low.delays_ps.setdefault(view, stage.delay_ps)
    return [low for low in found.values() if any(value <= FLOOR_PS for value in low.delays_ps.values())]
