"""In-memory Liberty groups, attributes and values."""

from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from typing import Callable, Union

from ucal.errors import UcalError

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
QUANTITY = re.compile(rf"\s*({NUMBER.pattern})\s*(\S*)\s*")

# shipped header, shared on merge
UNITS = ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit", "capacitive_load_unit")
THRESHOLDS = tuple(f"{kind}_threshold_pct_{edge}" for kind in ("input", "output", "slew_lower", "slew_upper") for edge in ("rise", "fall"))
NOMINAL = ("nom_process", "nom_temperature", "nom_voltage")
HEADER = ("delay_model", *UNITS, *THRESHOLDS, "slew_derate_from_library", *NOMINAL, "default_operating_conditions")
HEADER_COMPLEX = ("capacitive_load_unit", "voltage_map")
HEADER_GROUPS = ("operating_conditions",)


def number_text(x: float, digits: int = 5) -> str:
    """Format a measured number with `digits` significant digits."""
    x = float(x)
    if not math.isfinite(x):
        raise UcalError(f"cannot write {x} as a Liberty number")
    # Adding zero turns -0.0 into 0.0, so a tiny negative never prints as "-0"
    return format(x + 0.0, f".{digits}g")


def exact_text(x: float) -> str:
    """Shortest text that reads back as exactly the same float."""
    x = float(x)
    if not math.isfinite(x):
        raise UcalError(f"cannot write {x} as a Liberty number")
    text = repr(x + 0.0)
    return text[:-2] if text.endswith(".0") else text


@dataclass
class Value:
    text: str
    quoted: bool = False

    @property
    def number(self) -> float | None:
        if NUMBER.fullmatch(self.text):
            return float(self.text)
        return None

    @property
    def key(self) -> tuple[float | None, str]:
        """What two values are compared by, so that "1ps" equals "1.0ps" and 1 equals 1.0."""
        found = QUANTITY.fullmatch(self.text)
        if found:
            return float(found[1]), found[2]
        return None, self.text.strip()

    @classmethod
    def measured(cls, x: float) -> Value:
        return cls(number_text(x))

    def __str__(self) -> str:
        return self.text


def as_value(value: Union[Value, str, int, float], quoted: bool = False) -> Value:
    """Turn text or a number into a Value (floats get five significant digits)."""
    if isinstance(value, Value):
        return value
    if isinstance(value, str):
        return Value(value, quoted)
    if isinstance(value, bool):
        raise UcalError(f"a Liberty value cannot be the boolean {value}")
    if isinstance(value, int):
        return Value(str(value), quoted)
    try:
        return Value(number_text(value), quoted)
    except (TypeError, ValueError) as error:
        raise UcalError(f"a Liberty value cannot be {value!r}") from error


@dataclass
class Attribute:
    name: str
    values: list[Value]
    complex: bool = False

    def __post_init__(self):
        self.values = [as_value(v) for v in self.values]

    @property
    def value(self) -> str | None:
        return self.values[0].text if self.values else None


@dataclass
class Group:
    kind: str
    names: list[Value] = field(default_factory=list)
    items: list[Union[Attribute, Group]] = field(default_factory=list)

    def __post_init__(self):
        self.names = [as_value(n) for n in self.names]

    @property
    def name(self) -> str | None:
        return self.names[0].text if self.names else None

    # attributes by name

    def attributes(self, name: str) -> list[Attribute]:
        return [i for i in self.items if isinstance(i, Attribute) and i.name == name]

    def attribute(self, name: str) -> Attribute | None:
        for item in self.items:
            if isinstance(item, Attribute) and item.name == name:
                return item
        return None

    def get(self, attr: str) -> str | None:
        found = self.attribute(attr)
        return found.value if found else None

    def number(self, attr: str) -> float | None:
        """The attribute's number, None when absent; a non-number raises."""
        found = self.attribute(attr)
        if found is None or not found.values:
            return None
        x = found.values[0].number
        if x is None:
            raise UcalError(
                f"{self.kind} {self.name or ''}: {attr} is "
                f"'{found.values[0].text}', not a number"
            )
        return x

    def set(self, attr: str, value, quoted: bool = False) -> Attribute:
        new = Attribute(attr, [as_value(value, quoted)], complex=False)
        return self._replace(new)

    def set_complex(self, attr: str, values, quoted: bool = False) -> Attribute:
        new = Attribute(attr, [as_value(v, quoted) for v in values], complex=True)
        return self._replace(new)

    def _replace(self, new: Attribute) -> Attribute:
        # Replace the first attribute of that name in place and drop the rest
        kept = []
        placed = False
        for item in self.items:
            if isinstance(item, Attribute) and item.name == new.name:
                if not placed:
                    kept.append(new)
                    placed = True
                continue
            kept.append(item)
        if not placed:
            kept.append(new)
        self.items = kept
        return new

    # groups inside

    def add(self, item):
        if not isinstance(item, (Attribute, Group)):
            raise UcalError(f"cannot add {type(item).__name__} to a Liberty group")
        self.items.append(item)
        return item

    def groups(self, kind: str | None = None) -> list[Group]:
        return [
            i for i in self.items
            if isinstance(i, Group) and (kind is None or i.kind == kind)
        ]

    def find(self, kind: str, name: str) -> Group | None:
        for item in self.items:
            if isinstance(item, Group) and item.kind == kind and item.name == name:
                return item
        return None

    def remove(self, predicate: Callable[[Union[Attribute, Group]], bool]) -> list:
        """Drop the items for which predicate is true and return them."""
        kept, removed = [], []
        for item in self.items:
            (removed if predicate(item) else kept).append(item)
        self.items = kept
        return removed
