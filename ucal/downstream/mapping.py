"""Yosys and ABC mapping of one design onto one library, from flow/map.tcl."""

from pathlib import Path

from ..errors import UcalError
from . import netlist, tools

NETLIST = "mapped.v"


def map_design(design, library, cells, folder) -> netlist.Netlist:
    """The design mapped onto the library of the given cells in its run folder. A Yosys error, or a cell of the netlist
    that the library lacks, fails the run."""
    library = Path(library).resolve()
    values = {"ucal_verilog": [str(source) for source in design.verilog], "ucal_top": design.top,
              "ucal_liberty": str(library), "ucal_netlist": NETLIST}
    tools.run("yosys", tools.MAP_TEMPLATE, values, folder)

    # cells against the library
    mapped = netlist.read(Path(folder) / NETLIST)
    if mapped.top != design.top:
        raise UcalError(f"{mapped.path}: module {mapped.top}, not the top {design.top} of {design.path}")
    unknown = netlist.unknown(mapped, cells)
    if unknown:
        raise UcalError(f"{mapped.path}: cells that {library} lacks: {', '.join(unknown)}")
    if not mapped.instances:
        raise UcalError(f"{mapped.path}: no cell was mapped from {design.path}")
    return mapped
