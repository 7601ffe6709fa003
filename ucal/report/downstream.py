"""The report of the downstream check: slack and hold lost by view, the derate bound, and the misses."""

from ..build import downstream_record_path
from ..downstream.run import TIMED
from ..errors import UcalError
from ..records import garbled, is_number, is_text, is_texts, read_json
from .numbers import figure

FIELDS = {"commit": lambda value: value is None or is_text(value), "yosys": is_text, "sta": is_text, "seconds": is_number,
          "subset": is_texts, "left_out": lambda value: isinstance(value, dict), "scaled_cells": is_texts, "no_derate": is_texts,
          "inverter": is_text, "load_ff": is_number, "floor_ps": is_number, "designs": lambda value: isinstance(value, list) and value,
          "rows": lambda value: isinstance(value, list)}
DESIGN_FIELDS = {"name": is_text, "top": is_text, "slew_ps": is_number, "cells": lambda value: isinstance(value, dict),
                 "mapped": lambda value: isinstance(value, dict), "worst": lambda value: isinstance(value, dict) and "fresh" in value,
                 "not_timed": lambda value: isinstance(value, dict), "bounds": lambda value: isinstance(value, list) and value,
                 "lows": lambda value: isinstance(value, list)}


def read(build, label) -> dict:
    path = downstream_record_path(build, label)
    record = read_json(path, "ucal downstream writes it")
    wrong = garbled(record, FIELDS) if isinstance(record, dict) else "the record"
    if wrong is None:
        wrong = next((f"{design.get('name', '?')}: {name}" for design in record["designs"]
                      for name in [garbled(design, DESIGN_FIELDS) if isinstance(design, dict) else "the design"] if name), None)
    if wrong:
        raise UcalError(f"{path}: {wrong} is missing or garbled")
    return record


def report(build, label, command) -> str:
    record = read(build, label)
    lines = [f"# Downstream timing at {label}", ""]

    # how it was run
    lines += [f"Yosys with ABC mapped each design of tests/cases/downstream onto the common subset of the fresh, aged and state "
              f"views, and OpenSTA timed that one netlist on every view. Every input arrives at 0 ps with the case's slew, and "
              f"every output drives {figure(record['load_ff'])} fF, four inputs of {record['inverter']} as the fresh library "
              f"gives them. Slack lost is the view's latest arrival minus fresh, and hold lost is fresh's earliest arrival "
              f"minus the view's, over every output. Both are OpenSTA's on these views and carry the views' path error, which "
              f"misses the 10% bound today: STA's arrival on short paths is later than the circuit's, so a hold check on "
              f"them is optimistic (`ucal:unbuilt:path-replay` on the pending list).", ""]
    lines += [f"Made by `{command}` from the record of `ucal downstream` at commit {record['commit'] or 'unknown'}, "
              f"with {record['yosys']} and OpenSTA {record['sta']}, in {figure(record['seconds'])} s.", ""]

    # subset
    left_out = ", ".join(f"{cell} (not in {', '.join(views)})" for cell, views in record["left_out"].items()) or "none"
    lines += ["## Common subset", "", f"Cells: {', '.join(record['subset'])}.", "", f"Left out: {left_out}.", "",
              f"Cells of the subset with no derate in the SDC: {', '.join(record['no_derate']) or 'none'}.", ""]

    # slack and hold lost
    lines += ["## Slack and hold lost", "", "| Design | View | Latest arrival (ps) | Slack lost (ps) | Earliest arrival (ps) | Hold lost (ps) |",
              "|---|---|---:|---:|---:|---:|"]
    for design in record["designs"]:
        fresh = design["worst"]["fresh"]
        for view, name in TIMED.items():
            if view in design["not_timed"]:
                lines.append(f"| {design['name']} | {name} | not timed, lacks {', '.join(design['not_timed'][view])} | | | |")
                continue
            found = design["worst"].get(view)
            if found is None:
                raise UcalError(f"the record of {design['name']} has no timing on the {view} view")
            lines.append(f"| {design['name']} | {name} | {figure(found['max_ps'])} at {found['max_endpoint']} | "
                         f"{figure(found['max_ps'] - fresh['max_ps'])} | {figure(found['min_ps'])} at {found['min_endpoint']} | "
                         f"{figure(fresh['min_ps'] - found['min_ps'])} |")
    lines.append("")

    # derate bound
    lines += ["## Derate bound", "", "The late-derated fresh arrival must be at least the aged one and the early-derated arrival "
              "at most the aged one, at every output and edge. The looseness is how far the derated arrival lies beyond the "
              "aged one, as a share of it.", "",
              "| Design | Bounds | Broken | Late looseness | Early looseness |", "|---|---:|---:|---|---|"]
    for design in record["designs"]:
        bounds = design["bounds"]
        broken = sum(not bound["held"] for bound in bounds)
        lines.append(f"| {design['name']} | {len(bounds)} | {broken} | {_spread(bounds, 'late')} | {_spread(bounds, 'early')} |")
    lines.append("")

    # mapping
    lines += ["## Mapping", "", "| Design | Input slew (ps) | Cells | Netlists on the merged libraries |", "|---|---:|---|---|"]
    for design in record["designs"]:
        cells = ", ".join(f"{count} {cell}" for cell, count in design["cells"].items())
        mapped = ", ".join(f"{library} {state}" for library, state in design["mapped"].items())
        lines.append(f"| {design['name']} | {figure(design['slew_ps'])} | {cells} | {mapped} |")
    lines.append("")

    # misses
    lines += ["## Misses", "", f"Each stands on the pending list. A path stage at or under the {figure(record['floor_ps'])} ps floor "
              f"is listed because OpenSTA multiplies a delay by its factor, so an early factor below 1 moves a negative delay later.", ""]
    lines += [f"- `{key}` {reason}" for key, reason in record["rows"]] or ["None."]
    return "\n".join(lines) + "\n"


def _spread(bounds, side) -> str:
    """The least and greatest margin of one side, in percent."""
    margins = [bound["margin"] for bound in bounds if bound["side"] == side]
    if not margins or not all(is_number(margin) for margin in margins):
        return "no figure (an aged arrival of 0 ps)" if margins else "none"
    return f"{100 * min(margins):+.1f}% to {100 * max(margins):+.1f}%"
