"""The kit sweep: truth table and leakage of every cell in the kit's netlists, in .op runs only."""

import dataclasses
import datetime
import json
import re
import time
from pathlib import Path

from ..build import sweep_folder, sweep_record_path
from ..checks.pending import excuses, read as read_pending
from ..config import CellEntry
from ..errors import Refused, UcalError
from ..files import hold, make_folder, remove, write_text
from ..records import commit
from ..spice import netlist as netlists
from . import run

OUTCOMES = ("passed", "refused", "failed")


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
    pool = run.ready(kit, corner, [name for _, name in cells], build, workers, sweep_folder(build) / "run")
    remove(sweep_record_path(build))

    # refusal by pins
    folder = sweep_folder(build) / "netlists" / corner.name
    judged, prepared = {}, []
    for flavour, name in cells:
        try:
            # no load grid, since the sweep runs .op decks only
            prepared.append(run.operating_point(kit, CellEntry(name, None), corner, "fresh", folder))
        except Refused as error:
            judged[name] = ("refused", _reason(name, error))
        except UcalError as error:
            judged[name] = ("failed", _reason(name, error))

    # truth tables, then leakage
    run.truth_tables(prepared, pool, progress)
    run.leakages([cell for cell in prepared if not cell.refused and not cell.misses], pool, progress)
    judged |= {cell.entry.name: _judged(cell) for cell in prepared}

    # outcome of each cell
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
    path = sweep_record_path(build)
    make_folder(path.parent)
    return write_text(path, json.dumps(data, indent=1) + "\n")
