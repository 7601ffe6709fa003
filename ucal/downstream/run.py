"""The downstream check: the common subset, each design mapped onto it and onto every library Ucal writes, and the one
mapped netlist timed on every view."""

import dataclasses
import json
import time
from pathlib import Path

from ..build import (derate_paths, downstream_folder, downstream_library_path, downstream_record_path, downstream_run_folder,
                     downstream_sdc_path, library_path, merged_path)
from ..char.views import SIMULATED, View
from ..files import write_text
from ..liberty.merge import merge
from ..liberty.writer import write_file
from ..records import commit
from ..report.numbers import figure
from . import figures, subset, timing, tools
from .mapping import map_design

PREFIX = "ucal:miss:downstream/"
# fresh timed with the derate SDC
DERATED = "derated"
# what each timing run is called in messages and reports, in their order
TIMED = {"fresh": "fresh", "aged": "aged", "state": "state", "scaled": "scaled", DERATED: "fresh with the derate SDC"}


@dataclasses.dataclass
class Inputs:
    """The libraries and SDC of one build that the check reads."""

    label: str  # tt_eol
    cells: list  # the release's, in its order
    support: list
    merged: dict  # simulated view: its merged library
    scaled: list  # the scaled view's per-cell files
    scaled_name: str
    sdc: Path


def from_build(release, corner, stress, build) -> Inputs:
    """The merged fresh, aged and state libraries, the scaled files of the cells in the scaled view, and the derate SDC."""
    from ..ageing.scaled import decide

    views = {name: View(name, corner, None if name == "fresh" else stress) for name in SIMULATED}
    scaled = View("scaled", corner, stress)
    passed = [item.cell for item in decide(release, corner, stress, build) if item.passed]
    return Inputs(scaled.label, [cell.name for cell in release.cells], [cell.name for cell in release.cells if cell.support],
                  {name: merged_path(build, view) for name, view in views.items()}, [library_path(build, scaled, cell) for cell in passed],
                  scaled.merged_name, derate_paths(build, scaled.label)[0])


@dataclasses.dataclass
class Outcome:
    """One design's figures."""

    name: str
    top: str
    slew_ps: float
    cells: dict  # cell: count in the netlist mapped onto the common subset
    mapped: dict  # library: "same", "differs" or why it was not mapped
    worst: dict  # timed view: figures.Worst
    not_timed: dict  # view: cells of the netlist it lacks
    bounds: list
    lows: list


def check(designs, inputs: Inputs, build, say=print) -> dict:
    """Run the check and write its record; the record, whose rows must stand on the pending list. Every input is read
    before the outputs of an earlier run are removed, so a check that stops on a bad input loses nothing."""
    started = time.monotonic()

    # inputs, read whole
    merged = {view: subset.read_library(path) for view, path in inputs.merged.items()}
    scaled = [subset.read_library(path) for path in inputs.scaled]
    derates = subset.read_derates(inputs.sdc)
    cells, left_out = subset.common(inputs.cells, {view: subset.cell_names(library) for view, library in merged.items()})
    subset.need_support(cells, left_out, inputs.support, merged)
    versions = {name: tools.version(name) for name in ("yosys", "sta")}

    # subset libraries, scaled library and cut SDC
    tools.clear(downstream_folder(build))
    files = {view: subset.write_subset(library, cells, downstream_library_path(build, f"{Path(inputs.merged[view]).stem}.subset"))
             for view, library in merged.items()}
    scaled_file, scaled_cells = _scaled(scaled, inputs, build)
    sdc = downstream_sdc_path(build, inputs.label)
    underived = subset.write_cut(derates, inputs.sdc, cells, sdc)
    inverter, load_ff = subset.output_load(merged["fresh"], inputs.merged["fresh"], inputs.support)
    say(f"downstream: common subset of {', '.join(merged)}: {len(cells)} cells, {len(left_out)} left out")

    # libraries to map onto, and to time with
    libraries = {"fresh subset": (files["fresh"], cells),
                 **{view: (Path(path), subset.cell_names(merged[view])) for view, path in inputs.merged.items()},
                 "scaled": (scaled_file, scaled_cells)}
    missing_support = [cell for cell in inputs.support if cell not in scaled_cells]
    rows = []
    if missing_support:
        rows.append((f"{PREFIX}{inputs.label}/scaled/mapped", f"no design is mapped onto the scaled view, which lacks the support "
                                                             f"cell {', '.join(missing_support)}"))
    timed_with = {view: ([path], "") for view, path in files.items()}
    timed_with["scaled"] = ([scaled_file] if scaled_file else [], "")
    timed_with[DERATED] = ([files["fresh"]], str(sdc.resolve()))

    # designs
    outcomes = []
    for design in designs:
        outcomes.append(_design(design, build, libraries, missing_support, timed_with, load_ff, say))
        rows += _rows(inputs.label, outcomes[-1])

    record = {"corner_label": inputs.label, "commit": commit(), **versions, "seconds": round(time.monotonic() - started, 1),
              "subset": cells, "left_out": left_out, "scaled_cells": scaled_cells, "no_derate": underived, "inverter": inverter,
              "load_ff": load_ff, "floor_ps": figures.FLOOR_PS, "designs": [_record(outcome) for outcome in outcomes], "rows": rows}
    write_text(downstream_record_path(build, inputs.label), json.dumps(record, indent=1) + "\n")
    return record


def _scaled(libraries, inputs, build):
    """The scaled view's files merged into one library, and its cells; (None, []) when it has none."""
    if not libraries:
        return None, []
    path = downstream_library_path(build, inputs.scaled_name)
    write_file(merge(libraries, inputs.scaled_name, [str(source) for source in inputs.scaled]), path)
    return path, [cell.name for library in libraries for cell in library.groups("cell")]


def _design(design, build, libraries, missing_support, timed_with, load_ff, say) -> Outcome:
    def folder(name):
        return downstream_run_folder(build, design.name, name)

    # one netlist on the common subset, then every library for comparison
    netlist = map_design(design, *libraries["fresh subset"], folder("map-fresh-subset"))
    say(f"downstream: {design.name} mapped onto the fresh subset: {len(netlist.instances)} cells")
    mapped = {}
    for name, (path, cells) in libraries.items():
        if name == "fresh subset":
            continue
        if name == "scaled" and missing_support:
            mapped[name] = f"not mapped, the library lacks {', '.join(missing_support)}"
            continue
        other = map_design(design, path, cells, folder(f"map-{name}"))
        mapped[name] = "same" if other.shape() == netlist.shape() else "differs"

    # every view times the one netlist
    runs, not_timed = {}, {}
    scaled_cells = libraries["scaled"][1]
    for view, (files, sdc) in timed_with.items():
        lacking = sorted(set(netlist.counts()) - set(scaled_cells)) if view == "scaled" else []
        if lacking:
            not_timed[view] = lacking
            continue
        values = {"ucal_liberty": [str(Path(path).resolve()) for path in files], "ucal_netlist": str(netlist.path.resolve()),
                  "ucal_top": design.top, "ucal_slew_ps": figure(design.slew_ps), "ucal_load_ff": repr(load_ff), "ucal_sdc": sdc}
        run_folder = folder(f"time-{view}")
        runs[view] = timing.read(tools.run("sta", tools.TIME_TEMPLATE, values, run_folder), str(run_folder / tools.LOG))
        say(f"downstream: {design.name} timed on {TIMED[view]}: {len(runs[view])} paths")

    # figures against fresh
    worst = {view: figures.worst_of(paths) for view, paths in runs.items()}
    bounds = figures.bounds(runs[DERATED], runs["aged"])
    lows = figures.under_floor({view: runs[view] for view in ("fresh", "aged")})
    return Outcome(design.name, design.top, design.slew_ps, netlist.counts(), mapped, worst, not_timed, bounds, lows)


def _rows(label, outcome) -> list:
    """The design's rows of the pending list: views not timed, bounds broken and stages under the floor."""
    stem = f"{PREFIX}{label}/{outcome.name}"
    rows = [(f"{stem}/{view}/timed", f"not timed on the {view} view, which lacks {', '.join(cells)} of the netlist mapped onto "
                                     f"the common subset") for view, cells in outcome.not_timed.items()]
    rows += [(f"{stem}/{bound.key()}", bound.reason()) for bound in outcome.bounds if not bound.held]
    rows += [(f"{stem}/{low.key()}", low.reason()) for low in outcome.lows]
    return rows


def _record(outcome) -> dict:
    return {"name": outcome.name, "top": outcome.top, "slew_ps": outcome.slew_ps, "cells": outcome.cells, "mapped": outcome.mapped,
            "worst": {view: dataclasses.asdict(found) for view, found in outcome.worst.items()}, "not_timed": outcome.not_timed,
            "bounds": [dataclasses.asdict(bound) | {"held": bound.held, "margin": bound.margin} for bound in outcome.bounds],
            "lows": [{"key": low.key(), "text": low.text, "delays_ps": low.delays_ps, "paths": len(low.paths)} for low in outcome.lows]}
