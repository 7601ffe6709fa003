"""Units, thresholds and conditions of a library header, in SI units and fractions of the supply."""

import dataclasses

from ..errors import UcalError
from ..liberty.arcs import EDGES
from ..liberty.model import THRESHOLDS
from ..liberty.units import load_unit, unit


def _field(name):
    """The Thresholds field of a threshold attribute (slew_lower_threshold_pct_rise is lower_rise)."""
    return name.removeprefix("slew_").replace("_threshold_pct", "")


@dataclasses.dataclass(frozen=True)
class Thresholds:
    """Fractions of the swing; derate is slew_derate_from_library."""

    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    lower_rise: float
    upper_rise: float
    lower_fall: float
    upper_fall: float
    derate: float

    def ramp(self, slew, edge):
        """The time of a straight input ramp over the whole swing whose measured slew is slew."""
        lower, upper = (self.lower_rise, self.upper_rise) if edge == "rise" else (self.lower_fall, self.upper_fall)
        return slew * self.derate / (upper - lower)

    def input(self, edge):
        return self.input_rise if edge == "rise" else self.input_fall

    def output(self, edge):
        return self.output_rise if edge == "rise" else self.output_fall

    def slew_points(self, edge):
        """The two fractions of the swing that an edge of this direction crosses first and last when its slew is measured."""
        return (self.lower_rise, self.upper_rise) if edge == "rise" else (self.upper_fall, self.lower_fall)


@dataclasses.dataclass(frozen=True)
class Header:
    vdd: float
    temperature: float
    time: float
    capacitance: float
    leakage_power: float
    thresholds: Thresholds


def read(library, where="header"):
    """The Header of a library group (ours or the kit's header)."""
    def number(name):
        value = library.number(name)
        if value is None:
            raise UcalError(f"{where}: {name} is missing or not a number")
        return value

    capacitance = load_unit(library, where)
    fractions = {}
    for name in THRESHOLDS:
        value = number(name)
        if not 0 < value < 100:
            raise UcalError(f"{where}: {name} is {value}, outside 0 to 100")
        fractions[_field(name)] = value / 100
    for edge in EDGES:
        if fractions[f"lower_{edge}"] >= fractions[f"upper_{edge}"]:
            raise UcalError(f"{where}: slew_lower_threshold_pct_{edge} is not below slew_upper_threshold_pct_{edge}")
    derate = number("slew_derate_from_library")
    if derate <= 0:
        raise UcalError(f"{where}: slew_derate_from_library must be positive")
    return Header(
        vdd=number("nom_voltage"),
        temperature=number("nom_temperature"),
        time=unit(library.get("time_unit"), "s", where),
        capacitance=capacitance,
        leakage_power=unit(library.get("leakage_power_unit"), "W", where),
        thresholds=Thresholds(**fractions, derate=derate),
    )
