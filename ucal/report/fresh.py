"""The short report of a characterisation and its signoff run."""

import dataclasses
import datetime
import json
import subprocess
from pathlib import Path

from ..ageing.scaled import is_count, is_number
from ..errors import UcalError


@dataclasses.dataclass(frozen=True)
class ArcError:
    item: str
    table_ps: float
    ngspice_ps: float

    @property
    def percent(self):
        return 100 * (self.table_ps / self.ngspice_ps - 1)


def read_json(path, what):
    try:
        return json.loads(Path(path).read_text())
    except OSError as error:
        raise UcalError(f"{path}: {error.strerror} ({what})") from None
    except json.JSONDecodeError as error:
        raise UcalError(f"{path}: not JSON ({what}): {error}") from None


def is_text(value):
    return isinstance(value, str)


def is_texts(value):
    return isinstance(value, list) and all(isinstance(each, str) for each in value)


# fields of the record that ucal char writes, and the check of each value
RECORD_FIELDS = {"commit": is_text, "workers": is_count, "seconds": is_number, "runs": is_count, "cached": is_count, "cells": is_texts,
                 "left_out": is_texts}


def garbled(data, fields):
    """The first of fields that is missing from a record or fails its check, or None."""
    return next((name for name, fits in fields.items() if not fits(data.get(name))), None)


def worst_arc(report):
    """The delay or slew whose table entry lies furthest, in percent, from any ngspice value that signoff gives for it."""
    try:
        items = report["checks"]["arcs"]["items"]
    except (KeyError, TypeError):
        raise UcalError("the signoff report has no arcs check") from None
    if not isinstance(items, list) or not all(isinstance(item, dict) and is_text(item.get("name")) for item in items):
        raise UcalError("the signoff report's arcs check is not a list of named items")
    found = []
    for item in items:
        if "table_ps" not in item:
            continue
        values = item.get("ngspice_ps")
        if not is_number(item["table_ps"]):
            raise UcalError(f"the signoff report gives no table value for {item['name']}")
        if not isinstance(values, list) or not values or not all(is_number(value) and value > 0 for value in values):
            raise UcalError(f"the signoff report gives no ngspice value for {item['name']}")
        found += [ArcError(item["name"], item["table_ps"], value) for value in values]
    if not found:
        raise UcalError("the signoff report compares no delay or slew")
    return max(found, key=lambda error: abs(error.percent))


def kit_median(report):
    """{name: percent} of the kit median errors but the constraints' one."""
    figures = report.get("figures", {})
    if not isinstance(figures, dict):
        raise UcalError("the signoff report's figures are not an object")
    found = {name: value for name, value in figures.items() if name.startswith("kit_median_error_") and not name.endswith("_constraints_pct")}
    if not found:
        raise UcalError("the signoff report has no kit median error")
    found = {name: value.get("value") if isinstance(value, dict) else value for name, value in found.items()}
    if wrong := [name for name, value in found.items() if not is_number(value)]:
        raise UcalError(f"the signoff report's {wrong[0]} is not a number")
    return found


def commit():
    """The checkout's commit, marked dirty when files differ from it; None outside a git checkout."""
    try:
        return subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return None


def summary(view, corner, build="build", signoff_name=None):
    """The report's text, in Markdown, from the build's characterisation record and signoff's report."""
    build = Path(build)
    recorded = build / "lib" / view / f"run.{corner}.json"
    signed = build / "signoff" / (signoff_name or view) / "report.json"
    record = read_json(recorded, "written by ucal char")
    report = read_json(signed, "written by signoff run")

    # signoff's report
    if not isinstance(report, dict):
        raise UcalError(f"{signed}: not a report of signoff run")
    verdict = report.get("verdict")
    if not verdict:
        raise UcalError(f"{signed}: the signoff report has no verdict")
    try:
        worst, medians = worst_arc(report), kit_median(report)
    except UcalError as error:
        raise UcalError(f"{signed}: {error}") from None

    # the characterisation record
    if not isinstance(record, dict):
        raise UcalError(f"{recorded}: not a record of ucal char")
    if not record.get("commit"):
        raise UcalError(f"{recorded}: the characterisation record names no commit, so the report could not name its run")
    if name := garbled(record, RECORD_FIELDS):
        raise UcalError(f"{recorded}: {name} is missing or garbled")

    files = sorted((build / "lib" / view).glob(f"*.{corner}.lib"))
    if not files:
        raise UcalError(f"no Liberty file in {build / 'lib' / view}")
    if missing := sorted({path.name.split(".")[0] for path in files} - set(record["cells"])):
        raise UcalError(f"{recorded}: the last characterisation ran {len(record['cells'])} cells and not {', '.join(missing)}: run the whole view")
    if newer := [path.name for path in files if path.stat().st_mtime > signed.stat().st_mtime]:
        raise UcalError(f"{signed} is older than {', '.join(newer)}: run signoff again before the report")
    lines = [
        f"# Fresh characterisation at {corner}" if view == "fresh" else f"# {view.capitalize()} characterisation at {corner}",
        "",
        f"Generated by `ucal report {view} {corner}` on {datetime.date.today().isoformat()} from the build of commit "
        f"{record['commit']}, after `ucal char` and `signoff run signoff/{signoff_name or view}.toml` "
        f"(signoff {report.get('version', '?')}, verdict {verdict.get('status', verdict) if isinstance(verdict, dict) else verdict}).",
        "",
        "| Figure | Value |",
        "|---|---|",
    ]
    for name, value in sorted(medians.items()):
        lines.append(f"| {name} (signoff check reference, gate 25%) | {value:.2f}% |")
    lines.append(f"| worst delay or slew against signoff's ngspice (gate 5% or 2 ps) | {worst.percent:+.2f}% ({worst.table_ps:.4g} ps against {worst.ngspice_ps:.4g} ps), {worst.item} |")
    cold = ", starting from an empty cache" if record["cached"] == 0 else f", {record['cached']} of them from the cache"
    lines.append(f"| characterisation time on {record['workers']} workers | {record['seconds']:.0f} s for {record['runs']} ngspice runs{cold} |")
    lines.append(f"| cells left out | {', '.join(record['left_out']) or 'none'} |")
    lines += ["", "| Liberty file | Bytes |", "|---|---|"]
    lines += [f"| {path.name} | {path.stat().st_size} |" for path in files]
    return "\n".join(lines) + "\n"
