"""How reports, pending rows and the SDC's comments write a measured number."""

import math


def figure(value: float, keep_zeros: bool = False) -> str:
    """Four significant digits without an exponent, so that a rerun writes the same text. Trailing zeros are dropped
    unless keep_zeros, which the reports' tables use to line up their columns."""
    value = float(value) + 0.0
    places = 3 - math.floor(math.log10(abs(value))) if value else 0
    text = f"{round(value, places):.{max(places, 0)}f}"
    if keep_zeros or "." not in text:
        return text
    return text.rstrip("0").rstrip(".")
