"""Arcs of a Liberty cell: their tables, input states and the output edges that each input edge moves."""

from __future__ import annotations

import re

import numpy as np

from ucal.errors import UcalError
from ucal.liberty.model import Group
from ucal.liberty.table import Table

EDGES = ("rise", "fall")

# table kinds by output edge
TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}
TABLE_KINDS = tuple(kind for edge in EDGES for kind in TABLES[edge])
DELAY_KINDS = tuple(TABLES[edge][0] for edge in EDGES)
TRANSITION_KINDS = tuple(TABLES[edge][1] for edge in EDGES)
DELAYS_THEN_TRANSITIONS = (*DELAY_KINDS, *TRANSITION_KINDS)

# output edges by sense
OUTPUT_EDGES = {
    "positive_unate": {"rise": ("rise",), "fall": ("fall",)},
    "negative_unate": {"rise": ("fall",), "fall": ("rise",)},
    "non_unate": {"rise": EDGES, "fall": EDGES},
}

AXES = {"input_net_transition": "slew", "total_output_net_capacitance": "load"}
LITERAL = re.compile(r"\s*(!?)\s*([A-Za-z_]\w*)\s*")


# input states

def state(when: str | None) -> tuple[tuple[str, int], ...]:
    """The input levels of a when, sorted by pin. A when that is not a product of literals of plain pin names (a bus
    bit is refused), or that holds a pin both high and low, raises."""
    text = (when or "").strip()
    if text.startswith("(") and text.endswith(")"):
        text = text[1:-1].strip()
    if text in ("", "1"):
        return ()
    levels: dict[str, int] = {}
    for part in text.split("&"):
        found = LITERAL.fullmatch(part)
        if not found:
            raise UcalError(f'when "{when}" is not a product of inputs and their negations')
        pin, level = found[2], 0 if found[1] else 1
        if levels.setdefault(pin, level) != level:
            raise UcalError(f'when "{when}" holds {pin} both high and low')
    return tuple(sorted(levels.items()))


def state_key(levels) -> str:
    return ".".join(f"{pin}-{level}" for pin, level in levels) or "any"


def state_text(levels) -> str:
    return " & ".join(pin if level else f"!{pin}" for pin, level in levels)


def when_text(levels) -> str:
    return f" when {state_text(levels)}" if levels else ""


# arcs of a cell

def only_cell(library: Group, name: str) -> Group:
    """The one cell of a per-cell library, which must be the named one."""
    cells = library.groups("cell")
    if [cell.name for cell in cells] != [name]:
        found = ", ".join(cell.name or "?" for cell in cells) or "no cell"
        raise UcalError(f"{found} in library {library.name}, not the one cell {name}")
    return cells[0]


def arcs(cell: Group) -> dict[tuple, Group]:
    """Timing groups by output pin, related pin and input state."""
    found = {}
    for pin in cell.groups("pin"):
        for timing in pin.groups("timing"):
            arc = (pin.name, timing.get("related_pin") or "?", state(timing.get("when")))
            if arc in found:
                raise UcalError(f"two timing groups of {arc_text(arc)}")
            found[arc] = timing
    return found


def arc_text(arc: tuple) -> str:
    output, related, levels = arc
    return f"{related} to {output}{when_text(levels)}"


def output_edges(sense: str, edge: str, where: str) -> tuple[str, ...]:
    """The output edges that an input edge moves through an arc of this timing_sense."""
    if sense not in OUTPUT_EDGES:
        raise UcalError(f"{where} has timing_sense {sense}, not one of {', '.join(OUTPUT_EDGES)}")
    return OUTPUT_EDGES[sense][edge]


def input_edges(sense: str, kind: str) -> tuple[str, ...]:
    """The input edges whose arcs a delay or slew table of this kind times, by timing_sense."""
    output = next(edge for edge in EDGES if kind in TABLES[edge])
    return tuple(edge for edge in EDGES if output in OUTPUT_EDGES[sense][edge])


# tables over slew and load

def slew_load_table(group: Group, known: dict[str, Group]) -> tuple[tuple, Table]:
    """The axes' variables and the table; a table that is not over slew and load raises."""
    template = known.get(group.name) if group.name else None
    variables = tuple(template.get(f"variable_{number}") if template else None for number in (1, 2))
    table = Table.from_group(group, known)
    if table.index_2 is None or sorted(AXES.get(variable, "?") for variable in variables) != ["load", "slew"]:
        raise UcalError(f"{group.kind} ({group.name or ''}) is not a table over {' and '.join(AXES)}")
    return variables, table


def same_index(aged: tuple, fresh: tuple) -> tuple[str, str]:
    """Slew or load for each axis, when both views index their tables alike."""
    (aged_variables, aged_table), (fresh_variables, fresh_table) = aged, fresh
    if aged_variables != fresh_variables:
        raise UcalError(f"variables {', '.join(aged_variables)}, the fresh view {', '.join(fresh_variables)}")
    for axis in ("index_1", "index_2"):
        mine, theirs = getattr(aged_table, axis), getattr(fresh_table, axis)
        if mine.shape != theirs.shape or not np.array_equal(mine, theirs):
            raise UcalError(f"{axis} ({_listed(mine)}), the fresh view ({_listed(theirs)})")
    return tuple(AXES[variable] for variable in aged_variables)


def _listed(index) -> str:
    return ", ".join(f"{x:g}" for x in index)

