"""Deck text for each measurement, filled in from the templates in ucal/decks."""

import dataclasses
from importlib import resources
from pathlib import Path

from ..spice.pool import Job
from .header import Thresholds
from .logic import term

# The simulator options that signoff re-simulates with, so that both sides see the same numerics.
OPTIONS = "klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"
# Leakage of tens of picoamperes needs a current tolerance far below ngspice's default of 1 pA.
OPERATING_POINT = "abstol=1e-15"
FIRST_EDGE = 20e-12
SETTLE_BASE = 50e-12
SETTLE_PER_LOAD_STEP = 20e-12  # per first load of the cell's grid, whose size follows its drive
STEPS_PER_WINDOW = 50
SETTLED = 0.02  # of the supply, at the end of each window


def template(name):
    return resources.files("ucal.decks").joinpath(f"{name}.sp").read_text()


def seconds(value):
    return f"{value:.6e}"


def node(port):
    return port.lower()


@dataclasses.dataclass
class Setup:
    """One cell at one corner in one view: what every deck of it shares."""

    cell: str
    view: str
    netlist: Path
    models: Path
    ports: list
    inputs: list
    output: str
    vdd: float
    temperature: float
    thresholds: Thresholds
    first_load: float  # farads

    @property
    def stem(self):
        return f"{self.cell}.{self.view}"

    @property
    def common(self):
        return {"cell": self.cell, "models": self.models, "netlist": self.netlist, "temp": f"{self.temperature:g}",
                "vdd": f"{self.vdd:g}", "options": OPTIONS, "ports": " ".join(node(port) for port in self.ports),
                "out_node": node(self.output)}

    def held(self, levels, suffix=""):
        return "\n".join(f"v{node(pin)}{suffix} {node(pin)}{suffix} 0 {self.vdd * level:g}" for pin, level in levels.items())


def _edges(setup, slew, settle):
    """Times of the rising then falling input ramp, each followed by time to settle."""
    rise, fall = (setup.thresholds.ramp(slew, edge) for edge in ("rise", "fall"))
    window = max(rise, fall) + settle
    times = {"rise_start": FIRST_EDGE, "rise_end": FIRST_EDGE + rise, "fall_start": FIRST_EDGE + window}
    times |= {"fall_end": times["fall_start"] + fall, "last": times["fall_start"] + window, "stop": times["fall_start"] + 1.01 * window}
    return times, window


def settle_time(setup, load, attempt):
    """Time allowed for the output to settle after an edge; it doubles with each attempt."""
    return (SETTLE_BASE + SETTLE_PER_LOAD_STEP * load / setup.first_load) * 2**attempt


def output_edges(arc):
    """The output's edge after the input rises, and after it falls."""
    return ("rise", "fall") if arc.sense == "positive_unate" else ("fall", "rise")


def unsettled(setup, arc, values):
    """Why a run does not count, when the output missed its rail by more than SETTLED of the supply at the end of a window."""
    for key, edge in zip(("settled_rise", "settled_fall"), output_edges(arc)):
        rail = setup.vdd if edge == "rise" else 0.0
        if abs(values[key] - rail) > SETTLED * setup.vdd:
            return f"the output stood at {values[key]:.4g} V, not at the {rail:g} V rail, at the end of its window ({key})"
    return None


def _transient(setup, arc, slew, load, settle):
    """The fields that the delay and capacitance decks share."""
    times, window = _edges(setup, slew, settle)
    fields = setup.common | {name: seconds(value) for name, value in times.items()}
    fields |= {"pin": arc.pin, "pin_node": node(arc.pin), "when": arc.when, "held": setup.held(arc.held),
               "slew_ps": f"{slew * 1e12:g}", "load_ff": f"{load * 1e15:g}", "load": f"{load:.6e}",
               "step": seconds(window / 1000), "max_step": seconds(window / STEPS_PER_WINDOW)}
    return fields, times


def delay_job(setup, arc, slew, load, attempt=0):
    """One grid point of an arc: the input rises, then falls. The output moves the other way for a negative arc."""
    thresholds, vdd = setup.thresholds, setup.vdd
    fields, _ = _transient(setup, arc, slew, load, settle_time(setup, load, attempt))
    after_rise, after_fall = output_edges(arc)
    fields |= {
        "in_rise": f"{thresholds.input('rise') * vdd:.6g}", "in_fall": f"{thresholds.input('fall') * vdd:.6g}",
        "edge_after_rise": after_rise, "edge_after_fall": after_fall,
        "out_after_rise": f"{thresholds.output(after_rise) * vdd:.6g}", "out_after_fall": f"{thresholds.output(after_fall) * vdd:.6g}",
    }
    for name, edge in (("after_rise", after_rise), ("after_fall", after_fall)):
        start, end = thresholds.slew_points(edge)
        fields[f"slew_{name}_from"], fields[f"slew_{name}_to"] = f"{start * vdd:.6g}", f"{end * vdd:.6g}"
    name = f"{setup.stem}.delay.{arc.label}.{slew * 1e12:g}ps.{load * 1e15:g}fF" + f".try{attempt}" * bool(attempt)
    measures = ["delay_rise", "slew_rise", "settled_rise", "delay_fall", "slew_fall", "settled_fall"]
    return Job(name, template("delay").format(**fields), measures)


def delay_values(setup, arc, values):
    """{table kind: seconds} of one grid point, or the text of why the run does not count."""
    if reason := unsettled(setup, arc, values):
        return reason
    after_rise, after_fall = output_edges(arc)
    derate = setup.thresholds.derate
    return {
        f"cell_{after_rise}": values["delay_rise"], f"{after_rise}_transition": values["slew_rise"] / derate,
        f"cell_{after_fall}": values["delay_fall"], f"{after_fall}_transition": values["slew_fall"] / derate,
    }


def capacitance_job(setup, arc, slew, load):
    """Charge into the input over a rising and a falling swing, the other inputs held at the arc's state."""
    fields, times = _transient(setup, arc, slew, load, settle_time(setup, load, 0))
    fields |= {"before_rise": seconds(FIRST_EDGE / 2), "before_fall": seconds(times["fall_start"] - FIRST_EDGE / 2)}
    name = f"{setup.stem}.capacitance.{arc.label}"
    return Job(name, template("capacitance").format(**fields), ["charge_rise", "charge_fall", "settled_rise", "settled_fall"])


def capacitance_values(setup, arc, values):
    """{rise_capacitance, fall_capacitance} in farads. The source delivers charge on the rise, so i(vin) integrates negative."""
    if reason := unsettled(setup, arc, values):
        return reason
    if values["charge_rise"] >= 0 or values["charge_fall"] <= 0:
        return f"the charge into {arc.pin} has the wrong sign: {values['charge_rise']:.4g} C rising, {values['charge_fall']:.4g} C falling"
    return {"rise_capacitance": -values["charge_rise"] / setup.vdd, "fall_capacitance": values["charge_fall"] / setup.vdd}


def _instances(setup, vectors, own_supply):
    """One instance of the cell a vector, each with its own input sources and, for leakage, its own supply."""
    lines, prints, measures = [], [], []
    for at, levels in vectors:
        supply = f"vdd_{at}" if own_supply else "vdd"
        if own_supply:
            lines.append(f"vvdd_{at} vdd_{at} 0 {setup.vdd:g}")
        lines += [f"v{node(pin)}_{at} {node(pin)}_{at} 0 {setup.vdd * level:g}" for pin, level in levels.items()]
        nodes = [supply if port.upper() == "VDD" else "vss" if port.upper() == "VSS" else f"{node(port)}_{at}" for port in setup.ports]
        lines.append(f"x{at} {' '.join(nodes)} {setup.cell}")
        prints += [f"let out_{at} = v({node(setup.output)}_{at})", f"print out_{at}"]
        measures.append(f"out_{at}")
        if own_supply:
            prints += [f"let leak_{at} = -i(vvdd_{at}) * {setup.vdd:g}", f"print leak_{at}"]
            measures.append(f"leak_{at}")
    return "\n".join(lines), "\n".join(prints), measures


def truth_job(setup, vectors):
    """Every vector in one operating point, since only the output's level is read."""
    instances, prints, measures = _instances(setup, list(enumerate(vectors)), own_supply=False)
    fields = setup.common | {"count": len(vectors), "instances": instances, "prints": prints}
    return Job(f"{setup.stem}.truth", template("truth").format(**fields), measures)


def leakage_job(setup, at, vector):
    """The supply's power in one vector. Each vector runs alone, because the tight current tolerance that leakage
    needs keeps ngspice from converging on sixteen instances at once."""
    instances, prints, measures = _instances(setup, [(at, vector)], own_supply=True)
    fields = setup.common | {"when": term(setup.inputs, vector), "instances": instances, "prints": prints, "options": OPERATING_POINT}
    return Job(f"{setup.stem}.leakage.{at}", template("leakage").format(**fields), measures)
