"""Liberty groups of a characterised cell, and the whole per-cell library around it."""

import copy

from ..checks.library import check_size
from ..errors import UcalError
from ..files import remove
from ..liberty.arcs import TABLE_KINDS
from ..liberty.model import Attribute, Group, Value
from ..liberty.table import Table, template_group
from ..liberty.writer import write_file
from . import header as headers
from .logic import term


def simple(name, value, quoted=False):
    return Attribute(name, [value if isinstance(value, Value) else Value(str(value), quoted)], False)


def measured(name, value):
    return Attribute(name, [Value.measured(value)], False)


def group(kind, *names):
    return Group(kind, [Value(name) for name in names], [])


def library_group(name, head):
    """A library named name with the shipped header's units, thresholds and conditions."""
    library = Group("library", [Value(name)], copy.deepcopy(head.items))
    return library


def largest(values, what):
    """The largest of a list of figures; an empty list is an error."""
    if not values:
        raise UcalError(f"no value of {what}")
    return max(values)


def template_name(cell):
    """Named by its shape and first load; a grid that refinement changed gets its own name from the points it adds."""
    first = f"{cell.loads[0] * 1e15:g}".replace(".", "p")
    name = f"delay_{len(cell.slews)}x{len(cell.loads)}_{first}ff"
    extra = [*cell.entry.extra_slews_ps, *cell.entry.extra_loads_ff]
    return name + "".join(f"_{value:g}".replace(".", "p") for value in extra)


def cell_group(library, cell):
    """Add the cell's group, and the template its tables use, to the library."""
    head = headers.read(library, library.name)
    setup = cell.setup

    # template of the grid
    name = template_name(cell)
    if library.find("lu_table_template", name) is None:
        library.add(template_group(name, "input_net_transition", [f"{slew / head.time:g}" for slew in cell.slews],
                                   "total_output_net_capacitance", [f"{load / head.capacitance:g}" for load in cell.loads]))

    # area and leakage
    body = library.add(group("cell", setup.cell))
    body.add(simple("area", f"{cell.area:.6g}"))
    watts = [state.total for state in cell.leakage]
    if not watts:
        raise UcalError(f"{setup.cell}: no leakage state")
    body.add(measured("cell_leakage_power", sum(watts) / len(watts) / head.leakage_power))

    # supply pins
    for pin, kind in (("VDD", "primary_power"), ("VSS", "primary_ground")):
        supply = body.add(group("pg_pin", pin))
        supply.add(simple("pg_type", kind))
        supply.add(simple("voltage_name", pin, quoted=True))

    # state leakage, supply and inputs
    for state in cell.leakage:
        entry = body.add(group("leakage_power"))
        entry.add(simple("when", term(setup.inputs, state.vector), quoted=True))
        entry.add(measured("value", state.total / head.leakage_power))
        entry.add(simple("related_pg_pin", "VDD"))

    # input pins
    for pin in setup.inputs:
        entry = body.add(group("pin", pin))
        entry.add(simple("direction", "input"))
        entry.add(simple("related_power_pin", "VDD"))
        entry.add(simple("related_ground_pin", "VSS"))
        rise = largest(cell.capacitance.get(pin, {}).get("rise_capacitance", []), f"rise_capacitance of {pin}")
        fall = largest(cell.capacitance.get(pin, {}).get("fall_capacitance", []), f"fall_capacitance of {pin}")
        entry.add(measured("capacitance", (rise + fall) / 2 / head.capacitance))
        entry.add(measured("rise_capacitance", rise / head.capacitance))
        entry.add(measured("fall_capacitance", fall / head.capacitance))

    # output pin and its arcs
    output = body.add(group("pin", setup.output))
    output.add(simple("direction", "output"))
    output.add(simple("function", cell.function, quoted=True))
    output.add(simple("related_power_pin", "VDD"))
    output.add(simple("related_ground_pin", "VSS"))
    output.add(measured("max_capacitance", cell.max_capacitance / head.capacitance))
    for arc in cell.arcs:
        timing = output.add(group("timing"))
        timing.add(simple("related_pin", arc.pin, quoted=True))
        timing.add(simple("timing_sense", arc.sense))
        timing.add(simple("timing_type", "combinational"))
        if arc.side:
            timing.add(simple("when", arc.when, quoted=True))
        for kind in TABLE_KINDS:
            points = cell.tables.get((arc, kind), {})
            missing = [(slew, load) for slew in cell.slews for load in cell.loads if (slew, load) not in points]
            if missing:
                raise UcalError(f"{setup.cell} {arc.pin} when {arc.when}: {kind} lacks {len(missing)} points")
            values = [[points[slew, load] / head.time for load in cell.loads] for slew in cell.slews]
            table = Table([slew / head.time for slew in cell.slews], [load / head.capacitance for load in cell.loads], values)
            timing.add(table.to_group(kind, name))
    return body


def write_library(library, path):
    """Write the per-cell library. A file over the size limit is removed again, so that no one reads it."""
    write_file(library, path, "Written by ucal char from ngspice runs of the kit's netlists. Do not edit.")
    if misses := check_size(path):
        remove(path)
        raise UcalError(f"{path} is over the limit: {misses[0]}")
