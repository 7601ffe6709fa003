"""The short report of a characterisation and its signoff run."""

import dataclasses
import datetime
import re

from ..build import library_name, signoff_report_path, view_folder, view_record_path
from ..char.views import SIGNOFF, View
from ..errors import UcalError
from ..records import RUN_FIELDS, garbled, is_number, is_text, read_json


@dataclasses.dataclass(frozen=True)
class ArcError:
    item: str
    table_ps: float
    ngspice_ps: float

    @property
    def percent(self):
        return 100 * (self.table_ps / self.ngspice_ps - 1)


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


def check_status(report, check):
    """The status that signoff's report gives a check, which must be there."""
    found = report.get("checks", {}).get(check) if isinstance(report.get("checks"), dict) else None
    if not isinstance(found, dict) or not is_text(found.get("status")):
        raise UcalError(f"the signoff report has no status of its {check} check")
    return found["status"]


def reference_gate(report, name):
    """The bound of a kit median figure (kit_median_error_tt_plain_pct), as signoff's reference check states it."""
    corner_kind = name.removeprefix("kit_median_error_").removesuffix("_pct")
    corner, _, kind = corner_kind.rpartition("_")
    try:
        items = report["checks"]["reference"]["items"]
        text = next(item["text"] for item in items if isinstance(item, dict) and item.get("name") == f"{corner}/{kind}")
    except (KeyError, TypeError, StopIteration):
        raise UcalError(f"the signoff report's reference check has no item {corner}/{kind}") from None
    found = re.search(r"\(at most ([\d.]+)\)", text) if is_text(text) else None
    if not found:
        raise UcalError(f"the signoff report's reference item {corner}/{kind} states no bound")
    return found[1]


def summary(corner, build="build"):
    """The fresh view's report, in Markdown, from the build's characterisation record and signoff's report."""
    view = View("fresh", corner)
    recorded, signed = view_record_path(build, view), signoff_report_path(build, SIGNOFF[view.name])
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
        gates = {name: reference_gate(report, name) for name in medians}
        arcs = check_status(report, "arcs")
    except UcalError as error:
        raise UcalError(f"{signed}: {error}") from None

    # the characterisation record
    if not isinstance(record, dict):
        raise UcalError(f"{recorded}: not a record of ucal char")
    if not record.get("commit"):
        raise UcalError(f"{recorded}: the characterisation record names no commit, so the report could not name its run")
    if name := garbled(record, RUN_FIELDS):
        raise UcalError(f"{recorded}: {name} is missing or garbled")

    # Liberty files of the view
    folder = view_folder(build, view)
    files = sorted(folder.glob(library_name(view.label)))
    if not files:
        raise UcalError(f"no Liberty file in {folder}")
    if missing := sorted({path.name.split(".")[0] for path in files} - set(record["cells"])):
        raise UcalError(f"{recorded}: the last characterisation ran {len(record['cells'])} cells and not {', '.join(missing)}: run the whole view")
    if newer := [path.name for path in files if path.stat().st_mtime > signed.stat().st_mtime]:
        raise UcalError(f"{signed} is older than {', '.join(newer)}: run signoff again before the report")

    # report table
    lines = [
        f"# Fresh characterisation at {corner}",
        "",
        f"Generated by `ucal report fresh {corner}` on {datetime.date.today().isoformat()} from the build of commit "
        f"{record['commit']}, after `ucal char` and `signoff run signoff/{SIGNOFF[view.name]}.toml` "
        f"(signoff {report.get('version', '?')}, verdict {verdict.get('status', verdict) if isinstance(verdict, dict) else verdict}).",
        "",
        "| Figure | Value |",
        "|---|---|",
    ]
    for name, value in sorted(medians.items()):
        lines.append(f"| {name} (signoff check reference, gate {gates[name]}%) | {value:.2f}% |")
    lines.append(f"| worst delay or slew against signoff's ngspice (signoff check arcs, {arcs}) | {worst.percent:+.2f}% ({worst.table_ps:.4g} ps against {worst.ngspice_ps:.4g} ps), {worst.item} |")
    cold = ", starting from an empty cache" if record["cached"] == 0 else f", {record['cached']} of them from the cache"
    lines.append(f"| characterisation time on {record['workers']} workers | {record['seconds']:.0f} s for {record['runs']} ngspice runs{cold} |")
    lines.append(f"| cells left out | {', '.join(record['left_out']) or 'none'} |")
    lines += ["", "| Liberty file | Bytes |", "|---|---|"]
    lines += [f"| {path.name} | {path.stat().st_size} |" for path in files]
    return "\n".join(lines) + "\n"
