"""The report of the scaled view: its fit at unseen points, the derates, the fresh view against the kit, and every miss."""

import collections
import csv
import dataclasses
import datetime
import io
import math
import statistics
from pathlib import Path

from matplotlib import style
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from .aged import run_record
from ..build import (derate_paths, fit_name, fit_record_path, kit_reference_path, library_name, library_path, ratios_folder, read_misses,
                     record_name, reports_folder, view_folder, view_misses_path)
from ..ageing import fit as fitting
from ..ageing.derate import FLOOR_PS
from ..ageing.run import RUNS as PURPOSES
from ..ageing.scaled import current, read_unseen
from ..char.views import View
from ..errors import UcalError
from ..files import make_folder, replace
from ..liberty.arcs import DELAYS_THEN_TRANSITIONS, EDGES
from ..records import is_count, is_number, read_json
from .numbers import figure
from .sweep import plain

KINDS = DELAYS_THEN_TRANSITIONS
KIT_COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
TRAINING = ("training", "leakage", "truth")
PROVING = ("unseen", "midpoint_aged", "midpoint_fresh")
# The histograms keep a fixed range so that two runs can be set side by side. Values beyond it go into the end bins
# and are counted on the panel.
KIT_RANGE_PERCENT = 20.0
UNSEEN_RANGE_LIMITS = 2.0
SIZE = (10, 7)
DPI = 100


# fresh view against the kit

@dataclasses.dataclass(frozen=True)
class KitError:
    cell: str
    arc: str
    table: str
    index: str
    own: float
    kit: float

    @property
    def percent(self):
        # A kit delay can be negative (MAJIxp5 B falling near 320 ps), so we divide by its size to keep the sign of own - kit
        return 100 * (self.own - self.kit) / abs(self.kit)


def kit_errors(path, fresh_folder, corner):
    """Every table entry of signoff's reference file, which must be newer than every fresh per-cell file."""
    # file newer than the libraries
    path, fresh_folder = Path(path), Path(fresh_folder)
    libraries = sorted(fresh_folder.glob(library_name(corner)))
    if not libraries:
        raise UcalError(f"{fresh_folder}: no fresh per-cell file {library_name(corner)}, so {path} has nothing to stand for")
    try:
        text, written = path.read_text(encoding="utf-8"), path.stat().st_mtime
    except OSError as error:
        raise UcalError(f"{path}: {error.strerror} (written by signoff run signoff/fresh.toml)") from None
    except UnicodeDecodeError:
        raise UcalError(f"{path}: not UTF-8 text") from None
    if newer := [library.name for library in libraries if library.stat().st_mtime > written]:
        raise UcalError(f"{path} is older than {', '.join(newer[:3])}" + f" and {len(newer) - 3} more" * (len(newer) > 3)
                        + ": run signoff again before the report")

    # columns and rows
    lines = text.splitlines()
    if not lines or next(csv.reader(lines[:1])) != list(KIT_COLUMNS):
        raise UcalError(f"{path} line 1: not the columns {','.join(KIT_COLUMNS)}")
    found = [kit_row(path, line_number, line) for line_number, line in enumerate(lines[1:], 2)]
    if not found:
        raise UcalError(f"{path}: no rows")
    if missing := [kind for kind in KINDS if not any(error.table == kind for error in found)]:
        raise UcalError(f"{path}: no {missing[0]} row")
    return found


def kit_row(path, line_number, line):
    fields = next(csv.reader([line]), [])
    if len(fields) != len(KIT_COLUMNS):
        raise UcalError(f"{path} line {line_number}: {len(fields)} columns, not {len(KIT_COLUMNS)}")
    row = dict(zip(KIT_COLUMNS, fields))
    if row["table"] not in KINDS:
        raise UcalError(f"{path} line {line_number}: table {row['table']!r} is not one of {', '.join(KINDS)}")
    values = {}
    for name in ("own_ps", "kit_ps"):
        try:
            values[name] = float(row[name])
        except ValueError:
            raise UcalError(f"{path} line {line_number}: {name} {row[name]!r} is not a number") from None
        if not math.isfinite(values[name]):
            raise UcalError(f"{path} line {line_number}: {name} is {row[name]}")
    if values["kit_ps"] == 0:
        raise UcalError(f"{path} line {line_number}: the kit's value is 0 ps, so its error has no percent")
    return KitError(row["cell"], row["arc"], row["table"], row["index"], values["own_ps"], values["kit_ps"])


@dataclasses.dataclass(frozen=True)
class KitFigures:
    kind: str
    entries: int
    median: float
    median_size: float
    largest: KitError


def kit_figures(errors):
    """Per table kind: the median error, the median of its size, and the entry furthest from the kit."""
    found = []
    for kind in KINDS:
        chosen = [error for error in errors if error.table == kind]
        found.append(KitFigures(kind, len(chosen), statistics.median(error.percent for error in chosen),
                                statistics.median(abs(error.percent) for error in chosen), max(chosen, key=lambda error: abs(error.percent))))
    return found


# unseen points

def read_fit(path, cell, corner, stress):
    """A cell's unseen-point record, read as the scaled view reads it, and of the corner and stress reported on."""
    unseen = read_unseen(path, cell)
    wanted = {"corner": f"{corner}_scaled_{stress}", "stress": stress}
    for name, value in wanted.items():
        if getattr(unseen, name) != value:
            raise UcalError(f"{path}: {name} {getattr(unseen, name)!r}, not {value}")
    return unseen


def fit_record(path, cells):
    """The fit's run record, which must name its commit and every cell it was asked for."""
    record = read_json(path, "written by ucal fit")
    if not isinstance(record, dict):
        raise UcalError(f"{path}: not a run record")
    if not isinstance(record.get("commit"), str) or not record["commit"]:
        raise UcalError(f"{path} has no commit")
    if not is_number(record.get("seconds")):
        raise UcalError(f"{path} has no seconds")
    for name in ("runs", "cached"):
        value = record.get(name)
        if not (is_count(value) or isinstance(value, dict) and value and all(is_count(each) for each in value.values())):
            raise UcalError(f"{path}: {name} is {value!r}, not a count or counts by purpose")
    if not isinstance(record.get("cells"), list) or not all(isinstance(cell, str) for cell in record["cells"]):
        raise UcalError(f"{path} has no cells")
    if missing := [cell for cell in cells if cell not in record["cells"]]:
        raise UcalError(f"{path}: the last fit ran {len(record['cells'])} cells and not {', '.join(missing)}: run the whole fit")
    return record


def total(value):
    return sum(value.values()) if isinstance(value, dict) else value


def fits(folder, label, corner, stress, cells):
    """Every cell's unseen-point record. A record of a cell outside the fit is stale and fails."""
    folder = Path(folder)
    if stale := sorted(path for path in folder.glob(fit_name(label, "unseen")) if path.name.split(".")[0] not in cells):
        raise UcalError(f"{stale[0]}: a record of a cell outside the last fit, left from an earlier run")
    return [read_fit(folder / fit_name(label, "unseen", cell), cell, corner, stress) for cell in cells]


# derate record

@dataclasses.dataclass(frozen=True)
class Derate:
    cell: str
    edge: str
    late: float
    early: float
    points: int
    late_at: str
    early_at: str


def derates(path, corner, stress, cells):
    """(classes, points left out) of the derate record; every cell must have a class for each input edge."""
    data = read_json(path, "written by ucal derate")
    try:
        return _derates(data, corner, stress, cells)
    except UcalError as error:
        raise UcalError(f"{path}: {error}") from None


def _derates(data, corner, stress, cells):
    if not isinstance(data, dict):
        raise UcalError("not a JSON object")
    for name, value in (("corner", corner), ("stress", stress)):
        if data.get(name) != value:
            raise UcalError(f"{name} {data.get(name)!r}, not {value}")
    entries = data.get("classes")
    if not isinstance(entries, list) or not entries:
        raise UcalError("no classes")
    classes = [derate_class(entry, number) for number, entry in enumerate(entries, 1)]
    if missing := [(cell, edge) for cell in cells for edge in EDGES
                   if not any((found.cell, found.edge) == (cell, edge) for found in classes)]:
        raise UcalError(f"no class of {missing[0][0]} with its inputs {missing[0][1]}ing")
    left_out = data.get("left_out")
    if not isinstance(left_out, list) or not all(isinstance(entry, dict) and isinstance(entry.get("cell"), str) for entry in left_out):
        raise UcalError("no list of the points left out")
    return classes, left_out


def derate_class(entry, number):
    if not isinstance(entry, dict) or not isinstance(entry.get("cell"), str):
        raise UcalError(f"class {number} names no cell")
    if entry.get("edge") not in EDGES:
        raise UcalError(f"class {number} ({entry['cell']}): edge {entry.get('edge')!r} is neither rise nor fall")
    where = f"class {number} ({entry['cell']} {entry['edge']})"
    for name in ("late", "early"):
        if not is_number(entry.get(name)) or entry[name] <= 0:
            raise UcalError(f"{where}: {name} is {entry.get(name)!r}, not a factor")
    if not is_count(entry.get("points")) or not entry["points"]:
        raise UcalError(f"{where}: points is {entry.get('points')!r}, not a count")
    return Derate(entry["cell"], entry["edge"], entry["late"], entry["early"], entry["points"],
                  derate_place(entry.get("late_at"), f"{where} late_at"), derate_place(entry.get("early_at"), f"{where} early_at"))


def derate_place(place, where):
    if not isinstance(place, dict) or not all(isinstance(place.get(name), str) for name in ("arc", "table")) \
            or not all(is_number(place.get(name)) for name in ("slew_ps", "load_ff")):
        raise UcalError(f"{where} is not an arc, table, slew_ps and load_ff")
    return f"{place['arc']} {place['table']} at {place['slew_ps']:g} ps, {place['load_ff']:g} fF"


# misses of each view

@dataclasses.dataclass(frozen=True)
class Miss:
    view: str
    corner: str
    cell: str
    reason: str

    @property
    def line(self):
        return f"{self.cell} is left out of the {self.view} view ({self.corner}): {self.reason}"


def view_misses(build, view, record):
    """The cells that a characterisation left out, each with its reasons; the list must agree with its run record."""
    path = view_misses_path(build, view)
    found = [Miss(view.name, view.signoff_corner, cell, reason) for cell, reason in read_misses(path, "ucal char")]
    listed, left_out = {miss.cell for miss in found}, set(record["left_out"])
    if listed != left_out:
        odd = sorted(listed ^ left_out)[0]
        raise UcalError(f"{path}: {odd} is {'listed' if odd in listed else 'not listed'}, "
                        f"and {'not left out' if odd in listed else 'left out'} in {record_name(view.label)}")
    return found


# histogram figures

def save(drawing, path):
    """Write the PNG whole, with no software or time stamp, so that the same figures give the same bytes."""
    FigureCanvasAgg(drawing)
    buffer = io.BytesIO()
    drawing.savefig(buffer, format="png", dpi=DPI, metadata={"Software": None})
    return replace(path, lambda stream: stream.write(buffer.getvalue()), binary=True)


def histograms(path, title, label, series, bound, bins, unit="", noun="points", gate=None):
    """One panel a table kind; series is {kind: [(legend, values)]}, with values beyond +-bound counted into the end bins."""
    edges = [-bound + 2 * bound * step / bins for step in range(bins + 1)]
    with style.context("default"):
        drawn = Figure(figsize=SIZE)
        panels = drawn.subplots(2, 2)
        for panel, kind in zip(panels.flat, KINDS):
            groups = series[kind]
            values = [[min(max(value, -bound), bound) for value in found] for _, found in groups]
            legends = [legend for legend, _ in groups]
            panel.hist(values, bins=edges, stacked=True, label=legends)
            beyond = sum(abs(value) > bound for _, found in groups for value in found)
            entries = sum(len(found) for _, found in groups)
            panel.set_title(f"{kind} ({entries} {noun}" + f", {beyond} beyond ±{bound:g}{unit}" * bool(beyond) + ")", fontsize=10)
            panel.set_xlim(-bound, bound)
            panel.set_xlabel(label, fontsize=9)
            panel.set_ylabel(noun, fontsize=9)
            for line in gate or ():
                panel.axvline(line, color="black", linestyle="--", linewidth=0.8)
            if len(groups) > 1:
                panel.legend(fontsize=8)
        drawn.suptitle(title)
        drawn.tight_layout()
        return save(drawn, path)


def kit_histogram(path, errors, corner):
    series = {kind: [("entries", [error.percent for error in errors if error.table == kind])] for kind in KINDS}
    return histograms(path, f"Fresh view at {corner} against the kit's tables", "(own - kit) / |kit|, %", series, KIT_RANGE_PERCENT, 40,
                      unit="%", noun="entries")


def unseen_histogram(path, found, label):
    series = {kind: [(legend, [point.signed for fit in found for point in fit.points if point.table == kind and point.at == at])
                     for at, legend in (("grid", "untrained grid points"), ("midpoint", "midpoints"))] for kind in KINDS}
    return histograms(path, f"Scaled view at {label} against aged runs at unseen points",
                      "(scaled - aged) / limit at the larger miss, limit = max(5% of aged, 2 ps)", series, UNSEEN_RANGE_LIMITS, 40, gate=(-1, 1))


# report text

def report(release, corner, stress, build="build", figures=None, command=None):
    """(text in Markdown, miss lines) of the scaled view under the stress, from the build's records."""
    build = Path(build)
    figures = Path(figures) if figures is not None else reports_folder(build)
    scaled = View("scaled", corner, stress)
    label = scaled.label
    names = [cell.name for cell in release.cells]

    # view records and misses
    views = [View("fresh", corner), View("aged", corner, stress), View("state", corner, stress)]
    records = {view.name: run_record(build, view, names) for view in views}
    misses = [miss for view in views for miss in view_misses(build, view, records[view.name])]

    # fit and derates
    fitted = [cell for cell in names if cell not in records["fresh"]["left_out"]]
    fit = fit_record(fit_record_path(build, scaled), fitted)
    found = fits(ratios_folder(build), label, corner, stress.name, fit["cells"])
    for each in found:
        current(each, library_path(build, views[0], each.cell), stress.path, each.path)
    scaled_corner = scaled.signoff_corner
    misses += [Miss("scaled", scaled_corner, each.cell, each.worst.text()) for each in found if not each.passed]
    derate_path = derate_paths(build, label)[1]
    classes, left_out = derates(derate_path, corner, stress.name, fit["cells"])

    # fresh view against the kit
    reference = kit_reference_path(build, corner)
    errors = kit_errors(reference, view_folder(build, views[0]), corner)

    # histogram files
    make_folder(figures)
    drawn = [("fresh view against the kit's tables", kit_histogram(figures / f"kit_error.{corner}.png", errors, corner)),
             ("scaled view against aged runs at unseen points", unseen_histogram(figures / f"unseen_error.{label}.png", found, scaled_corner))]

    # summary table
    command = command or f"ucal report scaled {corner} --stress {stress.path}"
    directs = sum(each.runs["direct"] for each in found)
    trained = sum(each.runs[name] for each in found for name in TRAINING)
    overall = fitting.worst([each.worst for each in found])
    lines = [
        f"# Scaled view at {corner} under stress {stress.name}",
        "",
        f"Generated by `{command}` on {datetime.date.today().isoformat()} from the fit run of commit {fit['commit']}, "
        f"with the fresh, aged and state views of commits {records['fresh']['commit']}, {records['aged']['commit']} and {records['state']['commit']}.",
        "",
        "The scaled view is the fresh library multiplied by a ratio table on each arc, so the end-of-life library costs a "
        "fraction of a full characterisation. We fit the aged-minus-fresh difference of each arc and table on a training "
        "sub-grid (both ends of each axis and every other interior point) and interpolate it linearly in slew and load. "
        "The fit is then judged at every grid point it did not train on and at the midpoint of every interval, all simulated "
        f"directly on the aged netlist. A point passes when |scaled - aged| is at most {fitting.GATE_SHARE:.0%} of the aged value "
        f"or {fitting.GATE_FLOOR_PS:g} ps, whichever is larger, and a cell with any point past its limit is left out of the scaled view.",
        "",
        "| Figure | Value |",
        "|---|---|",
        f"| cells in the scaled view | {sum(each.passed for each in found)} of {len(found)} |",
        f"| worst unseen point, error over limit | {overall.share:.3f}, {cell_of(found, overall)} {overall.arc} {overall.table} at {overall.slew_ps:g} ps, {overall.load_ff:g} fF |",
        f"| training cost against the direct aged view | {trained} of {directs} ngspice runs ({trained / directs:.1%}) |",
        f"| derate points left out | {len(left_out)} |",
        f"| cells left out, counted in each view | {len({(miss.view, miss.cell) for miss in misses})} |",
    ]
    lines += figures_text(drawn) + kit_text(kit_figures(errors), reference) + unseen_text(found) + cost_text(found)
    lines += derate_text(classes, left_out, derate_path) + runs_text(fit, records, found) + misses_text(misses)
    return "\n".join(lines) + "\n", [miss.line for miss in misses]


def cell_of(found, point):
    return next(each.cell for each in found if point in each.points)


def figures_text(drawn):
    lines = ["", "## Figures", "", "The histograms are drawn in the build and are not committed.", "", "| Histogram | File |", "|---|---|"]
    return lines + [f"| {what} | {path} |" for what, path in drawn]


def kit_text(found, reference):
    lines = ["", "## Fresh view against the kit", "",
             f"The error of every table entry is (own - kit) / |kit|, from signoff's reference file {reference}. "
             "We divide by the size of the kit's value because a few kit delays are negative.", "",
             "| Table | Entries | Median error | Median absolute error | Largest absolute error | At |", "|---|---|---|---|---|---|"]
    for each in found:
        largest = each.largest
        lines.append(f"| {each.kind} | {each.entries} | {each.median:+.2f}% | {each.median_size:.2f}% | {largest.percent:+.2f}% "
                     f"({figure(largest.own, keep_zeros=True)} ps against {figure(largest.kit, keep_zeros=True)} ps) | {largest.cell} {largest.arc} index {largest.index} |")
    return lines


def unseen_text(found):
    lines = ["", "## Worst unseen point of each cell", "",
             "The worst point is the one with the largest error over its limit. At a midpoint the scaled value is the fresh run "
             "there plus the fitted difference, and the library value is the scaled table's bilinear lookup there. Both are "
             "judged, and the error is the larger of the two misses.", "",
             "| Cell | Arc | Table | At | Slew (ps) | Load (fF) | Aged (ps) | Scaled (ps) | Library (ps) | Error (ps) | Limit (ps) | Passed |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for each in found:
        point = each.worst
        lines.append(f"| {each.cell} | {point.arc} | {point.table} | {point.at} | {point.slew_ps:g} | {point.load_ff:g} | {figure(point.aged_ps, keep_zeros=True)} | "
                     f"{figure(point.scaled_ps, keep_zeros=True)} | {figure(point.library_ps, keep_zeros=True)} | {figure(point.error_ps, keep_zeros=True)} | {figure(point.limit_ps, keep_zeros=True)} | "
                     f"{'yes' if point.passed else 'no'} |")
    return lines


def cost_text(found):
    lines = ["", "## Training cost", "",
             "The scaled view needs the training runs, one leakage run of every state and the truth table on the aged netlist. "
             "The unseen and midpoint runs only judge the fit. Direct is the run count of a full aged characterisation of the cell.", "",
             "| Cell | Training | Leakage | Truth | Unseen grid | Midpoint aged | Midpoint fresh | Direct | Training share |",
             "|---|---|---|---|---|---|---|---|---|"]
    everything = {purpose: sum(each.runs[purpose] for each in found) for purpose in PURPOSES}
    for name, runs in [(each.cell, each.runs) for each in found] + [("all", everything)]:
        share = sum(runs[purpose] for purpose in TRAINING) / runs["direct"]
        lines.append(f"| {name} | " + " | ".join(str(runs[purpose]) for purpose in PURPOSES) + f" | {share:.1%} |")
    proving = sum(everything[purpose] for purpose in PROVING)
    lines += ["", f"Proving the fit takes {proving} runs more ({', '.join(PROVING)}), {proving / everything['direct']:.2f} times the direct view."]
    return lines


def derate_text(classes, left_out, path):
    lines = ["", "## Derates", "",
             f"Each class is a cell and the edge of its input. Late is the largest aged/fresh delay ratio of the class and early "
             f"the smallest, over the points where the fresh and the aged delay both exceed {FLOOR_PS:g} ps, from {path}. "
             "The table gives the ratios as measured, and the SDC rounds them outward to four decimals (late up, early down).", "",
             "| Cell | Input edge | Late | Early | Points | Late at | Early at |", "|---|---|---|---|---|---|---|"]
    lines += [f"| {each.cell} | {each.edge} | {each.late:.4f} | {each.early:.4f} | {each.points} | {each.late_at} | {each.early_at} |" for each in classes]
    tally = collections.Counter(entry["cell"] for entry in left_out)
    by_cell = ", ".join(f"{points} in {cell}" for cell, points in tally.items())
    counted = f"{len(left_out)} point was" if len(left_out) == 1 else f"{len(left_out)} points were"
    listed = f" ({by_cell}), and the SDC lists them in a comment block." if left_out else "."
    lines += ["", f"{counted} left out of the derates{listed}"]
    return lines


def runs_text(fit, records, found):
    failed = [each.cell for each in found if not each.passed]
    lines = ["", "## Runs", "", "| Run | Commit | Time | ngspice runs | From the cache | Cells left out |", "|---|---|---|---|---|---|",
             f"| fit | {fit['commit']} | {fit['seconds']:.0f} s | {total(fit['runs'])} | {total(fit['cached'])} | {', '.join(failed) or 'none'} |"]
    for name, record in records.items():
        lines.append(f"| {name} | {record['commit']} | {record['seconds']:.0f} s | {record['runs']} | {record['cached']} | "
                     f"{', '.join(record['left_out']) or 'none'} |")
    return lines


def misses_text(misses):
    lines = ["", "## Misses", ""]
    if not misses:
        return lines + ["No cell was left out of any view."]
    lines += ["Every cell left out of a view, with what was measured. A cell left out of the scaled view is given with its worst unseen point.",
              "", "| View | Corner | Cell | Measured |", "|---|---|---|---|"]
    return lines + [f"| {miss.view} | {miss.corner} | {miss.cell} | {plain(miss.reason)} |" for miss in misses]
