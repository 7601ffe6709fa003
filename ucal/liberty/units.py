"""The units of a library header, as numbers."""

from __future__ import annotations

import re

from ucal.errors import UcalError
from ucal.liberty.model import Group

EXPONENTS = {"f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "": 0, "k": 3}
PICO, FEMTO = -12, -15


def unit(text: str | None, base: str, where: str, exponent: int = 0) -> float:
    """A unit such as 1ps or 1nW, counted in 10**exponent of its base (SI by default)."""
    found = re.fullmatch(r"\s*([\d.eE+-]+)\s*([fpnumk]?)" + base + r"\s*", text or "")
    if not found:
        raise UcalError(f"{where}: cannot read the unit {text!r}")
    return float(found[1]) * 10.0 ** (EXPONENTS[found[2]] - exponent)


def load_unit(library: Group, where: str, exponent: int = 0) -> float:
    """capacitive_load_unit (1,ff), counted in 10**exponent farad."""
    found = library.attributes("capacitive_load_unit")
    if not found or len(found[0].values) != 2:
        raise UcalError(f"{where}: capacitive_load_unit is missing")
    count, farads = (value.text for value in found[0].values)
    prefix = re.fullmatch(r"\s*([fpnum]?)f\s*", farads, re.IGNORECASE)
    if not prefix:
        raise UcalError(f"{where}: cannot read the unit {count + farads!r}")
    return unit(count + prefix[1].lower() + "F", "F", where, exponent)


def table_units(library: Group) -> tuple[float, float]:
    """Picoseconds in one time unit and femtofarads in one load unit, the units of a delay table."""
    where = f"library {library.name}"
    try:
        return unit(library.get("time_unit"), "s", where, PICO), load_unit(library, where, FEMTO)
    except UcalError:
        raise UcalError(f"library {library.name} has no time_unit or capacitive_load_unit that we read") from None
