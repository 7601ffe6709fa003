"""Deck text for each measurement, filled in from the templates in ucal/decks."""

import dataclasses
import random
from importlib import resources
from pathlib import Path

from ..errors import UcalError
from ..files import make_folder, write_text
from ..liberty.arcs import EDGES, OUTPUT_EDGES
from ..spice import netlist as netlists
from ..spice.pool import Job
from .header import Thresholds
from .logic import level, term, vectors

# The simulator options that signoff re-simulates with, so that both sides see the same numerics.
OPTIONS = "klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"
# Operating points. The default gmin of 1 pS to ground at every node leaks 0.7 pA from each node at the rail away
# from ground, which made the two grounds of a leakage run disagree by up to 8% (AOI321xp33).
OPERATING_POINT = "klu pivrel=0.1 gmin=1e-18"
# Leakage also needs a current tolerance below ngspice's 1 pA, or a node between two off transistors stops wherever
# its currents balance to 1 pA (OA332x1_ASAP7_75t_L settled in two states nearly 80% apart). The model's rounding at
# the rail away from ground is about 0.1 pA, and at 3e-14 Newton took far longer on the same cells.
LEAKAGE = f"{OPERATING_POINT} abstol=1e-13"
FLOOR_OHMS = 1.0

# transient windows
FIRST_EDGE = 20e-12
SETTLE_BASE = 50e-12
SETTLE_PER_LOAD_STEP = 20e-12  # per first load of the cell's grid
# The output's edge takes a small part of the window at a large slew, and a coarser step puts its 50% crossing early.
# The method note gives how far halving this step moves each delay and slew.
STEPS_PER_WINDOW = 400
SETTLED = 0.02  # of the supply, at the end of each window

# storage check
STARTS = ((0, 0), (1, 1), (0, 1), (1, 0))  # levels the even and the odd internal nets are pulled to
CHECKED = 16  # vectors run from every starting state; a cell with more vectors gets a fixed sample
RELEASE_STEPS = 40
PULL_DECADES = 12

# leakage runs
PASSES = 8
RESOLUTION = 1e-3  # of the supply's part, the least change of a state that ageing was found to make
GROUNDS = ("vss", "vdd")
FIGURES = ("supply", "spread", "pins", "pins_spread", "low", "low_spread", "out", "passes")

# leakage record per ground
LEAKAGE_FIGURES = ("supply", "pins", "low", "spread", "pins_spread", "low_spread")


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
    first_load_farads: float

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
    rise, fall = (setup.thresholds.ramp(slew, edge) for edge in EDGES)
    window = max(rise, fall) + settle
    times = {"rise_start": FIRST_EDGE, "rise_end": FIRST_EDGE + rise, "fall_start": FIRST_EDGE + window}
    times |= {"fall_end": times["fall_start"] + fall, "last": times["fall_start"] + window, "stop": times["fall_start"] + 1.01 * window}
    return times, window


def settle_time(setup, load, attempt):
    """Time allowed for the output to settle after an edge; it doubles with each attempt."""
    return (SETTLE_BASE + SETTLE_PER_LOAD_STEP * load / setup.first_load_farads) * 2**attempt


def output_edges(arc):
    """The output's edge after the input rises, and after it falls; an arc of one input state is unate."""
    return tuple(OUTPUT_EDGES[arc.sense][edge][0] for edge in EDGES)


def unsettled(setup, arc, values):
    """Why a run does not count, when the output missed its rail by more than SETTLED of the supply at the end of a window."""
    for key, edge in zip(("settled_rise", "settled_fall"), output_edges(arc)):
        rail = setup.vdd if edge == "rise" else 0.0
        if abs(values[key] - rail) > SETTLED * setup.vdd:
            return f"the output stood at {values[key]:.4g} V, not at the {rail:g} V rail, at the end of its window ({key})"
    return None


def _transient(setup, arc, slew, load, settle, initial=None):
    """The fields that the delay and capacitance decks share. An initial .ic line (start_line) follows the held inputs."""
    times, window = _edges(setup, slew, settle)
    fields = setup.common | {name: seconds(value) for name, value in times.items()}
    held = setup.held(arc.held) + (f"\n\n* internal nets from the netlist with raised resistors\n{initial}" if initial else "")
    fields |= {"pin": arc.pin, "pin_node": node(arc.pin), "when": arc.when, "held": held,
               "slew_ps": f"{slew * 1e12:g}", "load_ff": f"{load * 1e15:g}", "load": f"{load:.6e}",
               "step": seconds(window / 1000), "max_step": seconds(window / STEPS_PER_WINDOW)}
    return fields, times


def delay_job(setup, arc, slew, load, attempt=0, initial=None):
    """One grid point of an arc: the input rises, then falls. The output moves the other way for a negative arc."""
    thresholds, vdd = setup.thresholds, setup.vdd
    fields, _ = _transient(setup, arc, slew, load, settle_time(setup, load, attempt), initial)
    after_rise, after_fall = output_edges(arc)
    fields |= {
        "in_rise": f"{thresholds.input('rise') * vdd:.6g}", "in_fall": f"{thresholds.input('fall') * vdd:.6g}",
        "edge_after_rise": after_rise, "edge_after_fall": after_fall,
        "out_after_rise": f"{thresholds.output(after_rise) * vdd:.6g}", "out_after_fall": f"{thresholds.output(after_fall) * vdd:.6g}",
    }
    for name, edge in (("after_rise", after_rise), ("after_fall", after_fall)):
        start, end = thresholds.slew_points(edge)
        fields[f"slew_{name}_from"], fields[f"slew_{name}_to"] = f"{start * vdd:.6g}", f"{end * vdd:.6g}"
    name = f"{setup.stem}.delay.{arc.label}.{slew * 1e12:g}ps.{load * 1e15:g}fF" + f".try{attempt}" * bool(attempt) + ".started" * bool(initial)
    measures = ["delay_rise", "slew_rise", "settled_rise", "delay_fall", "slew_fall", "settled_fall"]
    return Job(name, template("delay").format(**fields), measures, group=setup.stem)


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


def capacitance_job(setup, arc, slew, load, initial=None):
    """Charge into the input over a rising and a falling swing, the other inputs held at the arc's state."""
    fields, times = _transient(setup, arc, slew, load, settle_time(setup, load, 0), initial)
    fields |= {"before_rise": seconds(FIRST_EDGE / 2), "before_fall": seconds(times["fall_start"] - FIRST_EDGE / 2)}
    name = f"{setup.stem}.capacitance.{arc.label}" + ".started" * bool(initial)
    return Job(name, template("capacitance").format(**fields), ["charge_rise", "charge_fall", "settled_rise", "settled_fall"], group=setup.stem)


def capacitance_values(setup, arc, values):
    """{rise_capacitance, fall_capacitance} in farads. The source delivers charge on the rise, so i(vin) integrates negative."""
    if reason := unsettled(setup, arc, values):
        return reason
    if values["charge_rise"] >= 0 or values["charge_fall"] <= 0:
        return f"the charge into {arc.pin} has the wrong sign: {values['charge_rise']:.4g} C rising, {values['charge_fall']:.4g} C falling"
    return {"rise_capacitance": -values["charge_rise"] / setup.vdd, "fall_capacitance": values["charge_fall"] / setup.vdd}


def _start_nodes(setup):
    """Every node on the cell's internal nets, as the decks name it."""
    out = node(setup.output)
    return [f"xdut.{name}" if name != out else name for members in internal_nets(setup, operating_point_netlist(setup)) for name in members]


def start_job(setup, arc):
    """The internal nets of an arc's transient decks before the input moves, solved on the netlist with raised
    resistors, as a start for a transient deck whose own operating point failed."""
    nodes = _start_nodes(setup)
    prints = [line for at, name in enumerate(nodes) for line in (f"let start{at} = v({name})", f"print start{at}")]
    fields = setup.common | {"netlist": operating_point_netlist(setup), "options": OPERATING_POINT, "pin": arc.pin,
                             "pin_node": node(arc.pin), "when": arc.when, "held": setup.held(arc.held), "prints": "\n".join(prints)}
    return Job(f"{setup.stem}.start.{arc.label}", template("start").format(**fields), [f"start{at}" for at in range(len(nodes))], group=setup.stem)


def start_line(setup, values):
    """The .ic line that holds each internal net at its start while a transient deck solves its operating point. The
    kit's micro-ohm resistors defeat Newton, gmin and source stepping on some netlists (BUFx4_ASAP7_75t_L aged), and
    from these voltages Newton converges at once; the nets are released for the transient."""
    return ".ic " + " ".join(f"v({name})={values[f'start{at}']:.6g}" for at, name in enumerate(_start_nodes(setup)))


def operating_point_netlist(setup):
    """The cell's netlist for the .op and dc decks, written beside the other with every resistor under FLOOR_OHMS
    raised to it. The kit's micro-ohm resistors round the currents through them to tens of picoamperes, so Newton
    stalls and leakage drowns, while at DC the raised resistors drop under a nanovolt."""
    source = Path(setup.netlist)
    target = source.parent / "operating_point" / source.name
    lines = []
    for number, line in enumerate(source.read_text().splitlines(), 1):
        words = line.split()
        if words and words[0][0] in "rR":
            if len(words) != 4:
                raise UcalError(f"{source} line {number}: a resistor needs two nodes and a value: {line.strip()}")
            try:
                ohms = float(words[3])
            except ValueError:
                raise UcalError(f"{source} line {number}: cannot read the resistance {words[3]}") from None
            if ohms < FLOOR_OHMS:
                line = " ".join(words[:3] + [f"{FLOOR_OHMS:g}"])
        lines.append(line)
    make_folder(target.parent)
    text = f"* resistors under {FLOOR_OHMS:g} ohm raised to it, for operating points\n" + "\n".join(lines) + "\n"
    if not target.exists() or target.read_text() != text:
        write_text(target, text)
    return target


def internal_nets(setup, path):
    """The cell's nets that neither an input nor a supply is on, each as the transistor drains, gates and sources on
    it, with the output port on the output's net. The layout's resistors join nodes into a net."""
    lines = netlists.read_kit(path).get(setup.cell)
    if lines is None:
        raise UcalError(f"{path} has no subcircuit {setup.cell}")
    ports = {port.lower() for port in setup.ports}
    fixed = ports - {node(setup.output)}
    owner = {}

    def root(name):
        while owner.setdefault(name, name) != name:
            name = owner[name]
        return name

    # terminals and joined nodes
    terminals = []
    for words in (line.lower().split() for line in lines[1:]):
        if not words or words[0].startswith((".", "*")):
            continue
        if words[0][0] == "n":
            if len(words) < 5:
                raise UcalError(f"{path}: transistor {words[0]} of {setup.cell} has fewer than four terminals")
            terminals += words[1:4]
        elif words[0][0] == "x":
            joined = [word for word in words[1:-1] if "=" not in word and word != "vss"]
            for name in joined[1:]:
                owner[root(name)] = root(joined[0])

    # nets off the fixed ports
    nets = {}
    for name in terminals + [node(setup.output)]:
        if name not in fixed:
            nets.setdefault(root(name), [])
            if name not in nets[root(name)]:
                nets[root(name)].append(name)
    found = [members for key, members in nets.items() if not any(root(port) == key for port in fixed)]
    if not found:
        raise UcalError(f"{path}: {setup.cell} has no internal net")
    return found


def checked_vectors(count):
    """Indices of the vectors that are also run from every starting state: all of them, or a fixed sample of CHECKED."""
    if count <= CHECKED:
        return list(range(count))
    return sorted(random.Random(0).sample(range(count), CHECKED))


def _inputs(setup):
    return "\n".join(f"v{node(pin)} {node(pin)} 0 0" for pin in setup.inputs)


def _alter(setup, vector, ground=0.0):
    return [f"alter v{node(pin)} {ground + setup.vdd * bit:g}" for pin, bit in vector.items()]


def _results(names, count):
    """Control lines that make the results plot's vectors, and those that print each of their entries as a measure."""
    made = [f"let {name} = vector({count})" for name in names]
    printed = [line for name in names for at in range(count) for line in (f"let {name}_{at} = {name}[{at}]", f"print {name}_{at}")]
    return made, printed, [f"{name}_{at}" for name in names for at in range(count)]


def truth_job(setup):
    """One operating point a vector, each solved on its own."""
    everything = vectors(setup.inputs)
    made, prints, measures = _results(["out"], len(everything))
    runs = []
    for at, vector in enumerate(everything):
        runs += [*_alter(setup, vector, -setup.vdd), "op", f"let unknown1.out[{at}] = v({node(setup.output)}) - v(vss)", "destroy"]
    fields = setup.common | {"netlist": operating_point_netlist(setup), "options": OPERATING_POINT, "count": len(everything),
                             "inputs": _inputs(setup), "runs": "\n".join(made + runs), "prints": "\n".join(prints)}
    return Job(f"{setup.stem}.truth", template("truth").format(**fields), measures, group=setup.stem)


def storage_job(setup):
    """Checked vectors, each pulled to every starting state and released by a dc sweep. A starting state puts every
    other internal net at one level and the rest at the other. A cell that holds state settles at the level its start
    implies, while a combinational cell settles at its one solution from any start."""
    netlist = operating_point_netlist(setup)
    out = node(setup.output)

    # pulls on the internal nets
    pulls = []
    for net, members in enumerate(internal_nets(setup, netlist)):
        for name in members:
            target = f"xdut.{name}" if name != out else name
            pulls.append(f"bpull{len(pulls)} {target} 0 i = (1 - v(release)) * pow(10, -{PULL_DECADES} * v(release)) "
                         f"* (v({target}) - v({('even', 'odd')[net % 2]}))")

    # releases from every start
    everything = vectors(setup.inputs)
    checked = checked_vectors(len(everything))
    names = [f"{kind}{start}" for start in range(len(STARTS)) for kind in ("level", "points")]
    made, prints, measures = _results(names, len(checked))
    runs = []
    for index, at in enumerate(checked):
        runs += _alter(setup, everything[at], -setup.vdd)
        for start, (even, odd) in enumerate(STARTS):
            runs += [f"alter veven {setup.vdd * (even - 1):g}", f"alter vodd {setup.vdd * (odd - 1):g}", f"dc vrelease 0 1 {1 / RELEASE_STEPS:g}",
                     f"let unknown1.level{start}[{index}] = v({out})[length(v({out})) - 1] + {setup.vdd:g}",
                     f"let unknown1.points{start}[{index}] = length(v({out}))", "destroy"]
    fields = setup.common | {"netlist": netlist, "options": OPERATING_POINT, "count": len(checked), "starts": len(STARTS),
                             "inputs": _inputs(setup), "pulls": "\n".join(pulls), "runs": "\n".join(made + runs), "prints": "\n".join(prints)}
    return Job(f"{setup.stem}.storage", template("storage").format(**fields), measures, group=setup.stem)


def truth_values(setup, values):
    """(table, misses): the truth table, and each output that stood between the rails."""
    table, misses = [], []
    for at, vector in enumerate(vectors(setup.inputs)):
        found = level(values[f"out_{at}"], setup.vdd)
        if found is None:
            misses.append(f"{setup.output} stands at {values[f'out_{at}']:.3g} V for {term(setup.inputs, vector)}")
        table.append((vector, {setup.output: found}))
    return table, misses


def storage_values(setup, table, values):
    """(held, misses): why the cell holds state, or None, and the releases that did not end at a level."""
    held, misses = None, []
    for index, at in enumerate(checked_vectors(len(table))):
        vector, outputs = table[at]
        state = term(setup.inputs, vector)
        levels = {outputs[setup.output]}
        for start in range(len(STARTS)):
            points, volts = values[f"points{start}_{index}"], values[f"level{start}_{index}"]
            if points != RELEASE_STEPS + 1:
                misses.append(f"the release from starting state {start} stopped after {points:g} points for {state}")
                continue
            levels.add(level(volts, setup.vdd))
            if level(volts, setup.vdd) is None:
                misses.append(f"{setup.output} stands at {volts:.3g} V for {state} from starting state {start}")
        if held is None and {0, 1} <= levels:
            held = f"{setup.output} settles at 0 and at 1 for {state} from different starting states"
    return held, misses


@dataclasses.dataclass(frozen=True)
class Leakage:
    """One state's leakage in watts on one ground: from the supply, from the inputs held high, and the spread of its
    Newton passes. low is the part of the supply's power that leaves through the inputs held low (gate tunnelling),
    and grounds holds the figures of every ground that solved the state, this one among them."""

    vector: dict
    supply: float
    pins: float
    spread: float
    ground: str = "vss"
    low: float = 0.0
    pins_spread: float = 0.0
    low_spread: float = 0.0
    grounds: dict = dataclasses.field(default_factory=dict, compare=False)

    @property
    def total(self):
        return self.supply + self.pins

    def figures(self):
        return {kind: getattr(self, kind) for kind in LEAKAGE_FIGURES}


def leakage_job(setup, states):
    """Every state's leakage, solved twice from scratch: with ground at VSS, reading the supply as the current back
    through VSS less that into the inputs, and with ground at VDD, reading the supply at VDD. A source at 0 V is read
    to the last bit, while one at the supply's level is read only to the rounding of the nodes near it. Each solve is a
    dc sweep of PASSES points on a source that no element sees, so it gets PASSES - 1 Newton passes more."""
    vdd = setup.vdd
    names = [f"{kind}_{ground}" for ground in GROUNDS for kind in FIGURES]
    made, prints, measures = _results(names, len(states))

    # supply current on each ground
    base = {"vss": 0.0, "vdd": -vdd}
    supply = {"vdd": "-i(vvdd)", "vss": " + ".join(["i(vvss)"] + [f"i(v{node(pin)})" for pin in setup.inputs])}

    # two solves a state
    runs = []
    for at, vector in enumerate(states):
        high = " + ".join(f"i(v{node(pin)})" for pin, bit in vector.items() if bit)
        low = " + ".join(f"i(v{node(pin)})" for pin, bit in vector.items() if not bit)
        runs += _alter(setup, vector)
        for ground in GROUNDS:
            runs += [f"alter vbase {base[ground]:g}", f"dc vpass 1 {PASSES} 1", f"let supply = {vdd:g} * ({supply[ground]})",
                     f"let pins = -{vdd:g} * ({high})" if high else "let pins = 0 * v(pass)",
                     f"let low = {vdd:g} * ({low})" if low else "let low = 0 * v(pass)"]
            figures = {"supply": "mean(supply)", "spread": "vecmax(supply) - vecmin(supply)", "pins": "mean(pins)",
                       "pins_spread": "vecmax(pins) - vecmin(pins)", "low": "mean(low)", "low_spread": "vecmax(low) - vecmin(low)",
                       "out": f"mean(v({node(setup.output)}) - v(vss))", "passes": "length(supply)"}
            runs += [f"let unknown1.{kind}_{ground}[{at}] = {value}" for kind, value in figures.items()] + ["destroy"]
    inputs = "\n".join(f"v{node(pin)} {node(pin)} base 0" for pin in setup.inputs)
    fields = setup.common | {"netlist": operating_point_netlist(setup), "options": LEAKAGE, "count": len(states),
                             "inputs": inputs, "runs": "\n".join(made + runs), "prints": "\n".join(prints)}
    return Job(f"{setup.stem}.leakage", template("leakage").format(**fields), measures, parts_judged=True, group=setup.stem)


def leakage_values(setup, table, values):
    """(leakages, misses). A state takes the ground whose passes spread least, and where both grounds solved they must agree."""
    found, misses = [], []
    for at, (vector, outputs) in enumerate(table):
        state = term(setup.inputs, vector)

        # solves on each ground
        runs, reasons = {}, []
        for ground in GROUNDS:
            if values[f"passes_{ground}_{at}"] != PASSES:
                reasons.append(f"{values[f'passes_{ground}_{at}']:g} of {PASSES} Newton passes ran with ground at {ground.upper()}")
                continue
            volts = values[f"out_{ground}_{at}"]
            if level(volts, setup.vdd) != outputs[setup.output]:
                reasons.append(f"{setup.output} stood at {volts:.3g} V with ground at {ground.upper()}, not at its truth-table level")
                continue
            figures = {kind: values[f"{kind}_{ground}_{at}"] for kind in LEAKAGE_FIGURES}
            runs[ground] = Leakage(vector, ground=ground, grounds=runs, **figures)
        if not runs:
            misses.append(f"no operating point when {state}: {'; '.join(reasons)}")
            continue

        # quietest ground, checked
        best = min(runs.values(), key=lambda run: run.spread)
        if best.supply <= 0 or best.total <= 0:
            misses.append(f"the supply gives {best.supply:.4g} W and the inputs {best.pins:.4g} W when {state}")
            continue
        if best.spread > RESOLUTION * best.supply:
            misses.append(f"the supply's passes spread over {best.spread:.3g} W, more than {RESOLUTION:g} of {best.supply:.4g} W, when {state}")
            continue
        if len(runs) == len(GROUNDS) and abs(runs["vss"].total - runs["vdd"].total) > runs["vss"].spread + runs["vdd"].spread + RESOLUTION * best.supply:
            misses.append(f"the two grounds give {runs['vss'].total:.5g} W and {runs['vdd'].total:.5g} W when {state}")
            continue
        found.append(best)
    return found, misses
