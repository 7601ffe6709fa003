"""The kit sweep: truth table and leakage of every cell in the kit's netlists, in .op runs only."""

import dataclasses
import datetime
import json
import re
import time
from pathlib import Path

from ..config import CellEntry
from ..errors import Refused, UcalError
from ..files import hold, make_folder, remove, write_text
from ..records import commit, garbled, is_count, is_number, is_text, read_json
from ..checks.pending import excuses, read as read_pending
from ..spice import netlist as netlists
from . import run

OUTCOMES = ("passed", "refused", "failed")
RECORD = Path("sweep") / "record.json"


def _is_bool(value):
    return isinstance(value, bool)


# fields of the record and of each cell in it, and the check of each value
RECORD_FIELDS = {"corner": is_text, "commit": is_text, "date": is_text, "partial": _is_bool, "workers": is_count, "runs": is_count,
                 "cached": is_count, "seconds": is_number}
CELL_FIELDS = {"cell": is_text, "flavour": is_text, "reason": is_text, "pending": _is_bool}


@dataclasses.dataclass
class Outcome:
    cell: str
    flavour: str
    outcome: str  # one of OUTCOMES
    reason: str = ""
    pending: bool = False  # a failed cell that stands on the pending list

    @property
    def kind(self):
        """The reason without its detail, such as "it has no input" for "it has no input (outputs H)"."""
        return re.split(r" \(|: |, ", self.reason, maxsplit=1)[0]

    @property
    def line(self):
        if self.outcome == "passed":
            return f"{self.cell}: pass"
        listed = " (stands on the pending list)" * self.pending
        return f"{self.cell}: {self.outcome}{listed}, {self.reason}"


@dataclasses.dataclass
class Sweep:
    corner: str
    outcomes: list
    partial: bool
    workers: int
    runs: int
    cached: int
    seconds: float

    @property
    def unlisted(self):
        """Failed cells that do not stand on the pending list."""
        return [outcome.cell for outcome in self.outcomes if outcome.outcome == "failed" and not outcome.pending]


def kit_cells(kit, flavours=None):
    """{flavour: [cell, ...]} of every subcircuit in the kit's netlists but the PM_ parasitic ones, in netlist order."""
    found = {}
    for flavour in flavours or kit.flavours:
        subcircuits = netlists.read_kit(kit.netlist_of_flavour(flavour))
        found[flavour] = [name for name in subcircuits if not name.startswith("PM_")]
    return found


def chosen(kit, names):
    """[(flavour, cell)] of the named cells, or of every cell of the kit when none is named."""
    if not names:
        return [(flavour, cell) for flavour, cells in kit_cells(kit).items() for cell in cells]
    names = list(dict.fromkeys(names))
    flavours = {name: kit.flavour(name) for name in names}
    cells = kit_cells(kit, sorted(set(flavours.values())))
    unknown = [name for name in names if name not in cells[flavours[name]]]
    if unknown:
        raise UcalError(f"{', '.join(unknown)}: not a cell of the kit's netlists")
    return [(flavours[name], name) for name in names]


def _reason(cell, error):
    """The error's text without the cell's name and the word refused, which the sweep's line puts in front."""
    text = str(error)
    for prefix in (f"{cell}: refused, ", f"{cell}: "):
        if text.startswith(prefix):
            return text[len(prefix):]
    return text


def _failure(cell):
    more = f" (and {len(cell.misses) - 1} more)" * (len(cell.misses) > 1)
    return cell.misses[0] + more


def _judged(cell):
    """passed, refused or failed, with the reason, for a cell that went through both kinds of run."""
    if cell.refused:
        return "refused", _reason(cell.entry.name, cell.refused)
    if cell.misses:
        return "failed", _failure(cell)
    if len(cell.leakage) != len(cell.table) or not cell.table:
        return "failed", f"leakage of {len(cell.leakage)} of {len(cell.table)} vectors"
    return "passed", ""


def sweep(release, corner_name, build, workers=2, names=None, pending="signoff/pending", progress=None):
    """Run the truth table and the leakage of every kit cell, or of the named ones, and judge each cell."""
    started = time.monotonic()
    build, kit = Path(build), release.kit.check()
    if corner_name not in release.corners:
        raise UcalError(f"no corner {corner_name} in the release (it has {', '.join(release.corners)})")
    corner = release.corners[corner_name]
    rows = read_pending(pending)
    cells = chosen(kit, names)
    progress = progress or run.Progress("sweep")
    with hold(build):
        return _swept(kit, corner, build, cells, rows, workers, bool(names), progress, started)


def _swept(kit, corner, build, cells, rows, workers, partial, progress, started):
    # a sweep that stops leaves no record of the one before it
    pool = run.ready(kit, corner, [name for _, name in cells], build, workers, build / "sweep" / "run")
    remove(build / RECORD)

    # refusal by pins
    folder = build / "sweep" / "netlists" / corner.name
    judged, prepared = {}, []
    for flavour, name in cells:
        try:
            # no load grid, since the sweep runs .op decks only
            prepared.append(run.operating_point(kit, CellEntry(name, None), corner, "fresh", folder))
        except Refused as error:
            judged[name] = ("refused", _reason(name, error))
        except UcalError as error:
            judged[name] = ("failed", _reason(name, error))

    # truth tables, then leakage of the cells that stand
    run.truth_tables(prepared, pool, progress)
    run.leakages([cell for cell in prepared if not cell.refused and not cell.misses], pool, progress)
    judged |= {cell.entry.name: _judged(cell) for cell in prepared}

    outcomes = []
    for flavour, name in cells:
        outcome, reason = judged[name]
        listed = outcome == "failed" and any(excuses(row.key, name) for row in rows)
        outcomes.append(Outcome(name, flavour, outcome, reason, listed))
    return Sweep(corner.name, outcomes, partial, workers, progress.jobs, progress.cached, time.monotonic() - started)


def record(result, build):
    """The sweep's record, which the report is written from."""
    data = {
        "command": "ucal sweep", "corner": result.corner, "commit": commit(), "date": datetime.date.today().isoformat(),
        "partial": result.partial, "workers": result.workers, "runs": result.runs, "cached": result.cached,
        "seconds": round(result.seconds, 1), "cells": [dataclasses.asdict(outcome) for outcome in result.outcomes],
    }
    path = Path(build) / RECORD
    make_folder(path.parent)
    return write_text(path, json.dumps(data, indent=1) + "\n")


# report

def _read(path):
    data = read_json(path, "written by ucal sweep")
    try:
        outcomes = [Outcome(**cell) for cell in data["cells"]]
        figures = {key: data[key] for key in RECORD_FIELDS}
    except (KeyError, TypeError) as error:
        raise UcalError(f"{path}: not a record of ucal sweep ({error})") from None
    if wrong := [outcome.cell for outcome in outcomes if outcome.outcome not in OUTCOMES]:
        raise UcalError(f"{path}: {wrong[0]} has an outcome that is not one of {', '.join(OUTCOMES)}")
    if not outcomes:
        raise UcalError(f"{path}: the record holds no cell")
    if not figures["commit"]:
        raise UcalError(f"{path}: the record names no commit, so the report could not name its run")

    # kinds of the values
    if name := garbled(figures, RECORD_FIELDS):
        raise UcalError(f"{path}: {name} is garbled")
    for number, outcome in enumerate(outcomes, 1):
        if name := garbled(dataclasses.asdict(outcome), CELL_FIELDS):
            raise UcalError(f"{path}: cell {number} has a garbled {name}")

    if figures["partial"]:
        raise UcalError(f"{path}: the last sweep ran named cells only; run ucal sweep on the whole kit before the report")
    return outcomes, figures


def _plain(reason):
    """A reason without run-folder pointers or machine paths, for a committed report."""
    reason = re.sub(r"; see \S+( and \S+)?", "", reason)
    reason = re.sub(r"/\S*/([^/\s;,()]+)", r"\1", reason)
    return reason.replace("|", "\\|")


def _counts(outcomes, flavours):
    lines = ["| Flavour | Cells | Passed | Refused | Failed |", "|---|---|---|---|---|"]
    for flavour in [*flavours, None]:
        chosen = [outcome for outcome in outcomes if flavour in (None, outcome.flavour)]
        counts = [sum(outcome.outcome == kind for outcome in chosen) for kind in OUTCOMES]
        lines.append(f"| {flavour or 'all'} | {len(chosen)} | " + " | ".join(str(count) for count in counts) + " |")
    return lines


def _refusals(refused, flavours):
    lines = ["| Refused because | " + " | ".join(flavours) + " |", "|---" * (len(flavours) + 1) + "|"]
    for kind in sorted({outcome.kind for outcome in refused}):
        counts = [sum(outcome.kind == kind and outcome.flavour == flavour for outcome in refused) for flavour in flavours]
        lines.append(f"| {kind} | " + " | ".join(str(count) for count in counts) + " |")
    return lines


def report(path, corner=None):
    """The text of reports/kit_sweep.md, in Markdown, from the record of a whole sweep."""
    outcomes, figures = _read(path)
    if corner and corner != figures["corner"]:
        raise UcalError(f"{path}: the last sweep ran at {figures['corner']}, not at {corner}")
    flavours = list(dict.fromkeys(outcome.flavour for outcome in outcomes))
    refused = [outcome for outcome in outcomes if outcome.outcome == "refused"]
    failed = [outcome for outcome in outcomes if outcome.outcome == "failed"]

    lines = [
        f"# Kit sweep at {figures['corner']}",
        "",
        f"Generated by `ucal report sweep` on {datetime.date.today().isoformat()} from the record of `ucal sweep`, "
        f"run on {figures['date']} at commit {figures['commit']}.",
        "",
        f"The sweep runs the truth table and the leakage of each of the {len(outcomes)} cells in the kit's netlists, in `.op` runs only. "
        "A cell passes when every vector converges with its output at a rail. A cell is refused for its kind "
        "(sequential, no input, more than one output) and fails when one of its runs fails or its output stands between the rails.",
        "",
        *_counts(outcomes, flavours),
        "",
    ]
    if refused:
        lines += [*_refusals(refused, flavours), "", "## Refused cells", "", "| Cell | Reason |", "|---|---|"]
        lines += [f"| {outcome.cell} | {_plain(outcome.reason)} |" for outcome in refused]
    else:
        lines += ["## Refused cells", "", "No cell was refused."]
    lines += ["", "## Failed cells", ""]
    if failed:
        lines += ["| Cell | Reason | On signoff/pending |", "|---|---|---|"]
        lines += [f"| {outcome.cell} | {_plain(outcome.reason)} | {'yes' if outcome.pending else 'no'} |" for outcome in failed]
    else:
        lines.append("No cell failed.")
    cold = "starting from an empty cache" if figures["cached"] == 0 else f"{figures['cached']} of them from the cache"
    lines += ["", "## Run", "", "| Workers | ngspice runs | Time |", "|---|---|---|",
              f"| {figures['workers']} | {figures['runs']}, {cold} | {figures['seconds']:.0f} s |"]
    return "\n".join(lines) + "\n"
