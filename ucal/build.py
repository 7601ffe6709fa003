"""Every path under the build folder: per-cell files, merged libraries, netlists, ratios, derates, runs, downstream
checks and reports."""

from pathlib import Path

from .errors import UcalError
from .files import read_written

LEAKAGE_ENDING = ".leakage.json"
# fit outputs by file ending
FIT_ENDINGS = {"ratio": ".ratio.lib", "unseen": ".unseen.json", "leakage": LEAKAGE_ENDING}


# run folders and cache

def runs_folder(build) -> Path:
    return Path(build) / "run"


def cache_folder(build) -> Path:
    return Path(build) / "cache"


# files of each view

def view_folder(build, view) -> Path:
    return Path(build) / "lib" / view.name


def library_name(label, cell="*") -> str:
    """A per-cell Liberty file's name, or with no cell the pattern of every one at label."""
    return f"{cell}.{label}.lib"


def library_path(build, view, cell) -> Path:
    return view_folder(build, view) / library_name(view.label, cell)


def leakage_name(label, cell="*") -> str:
    return f"{cell}.{label}{LEAKAGE_ENDING}"


def leakage_path(build, view, cell) -> Path:
    return view_folder(build, view) / leakage_name(view.label, cell)


def leakage_beside(library) -> Path:
    """The leakage record beside a per-cell Liberty file, CELL.LABEL.leakage.json beside CELL.LABEL.lib."""
    library = Path(library)
    return library.with_name(library.name.removesuffix(".lib") + LEAKAGE_ENDING)


def merged_path(build, view) -> Path:
    return Path(build) / "lib" / f"{view.merged_name}.lib"


def netlists_folder(build, view) -> Path:
    return Path(build) / "netlists" / view.signoff_corner


def record_name(label) -> str:
    return f"run.{label}.json"


def misses_name(label) -> str:
    return f"misses.{label}.txt"


def view_record_path(build, view) -> Path:
    """The record of the view's last run: its counts, its cells and those it left out."""
    return view_folder(build, view) / record_name(view.label)


def view_misses_path(build, view) -> Path:
    return view_folder(build, view) / misses_name(view.label)


# the fit

def ratios_folder(build) -> Path:
    return Path(build) / "ratios"


def fit_name(label, kind, cell="*") -> str:
    """The name of a ratio file, unseen-point record or leakage ratio record, or with no cell their pattern."""
    return f"{cell}.{label}{FIT_ENDINGS[kind]}"


def fit_path(build, view, cell, kind) -> Path:
    return ratios_folder(build) / fit_name(view.label, kind, cell)


def fit_beside(record, kind) -> Path:
    """The ratio file or leakage ratio record that the fit wrote with an unseen-point record."""
    record = Path(record)
    return record.with_name(record.name.removesuffix(FIT_ENDINGS["unseen"]) + FIT_ENDINGS[kind])


def fit_netlists_folder(build, corner_name) -> Path:
    return ratios_folder(build) / "netlists" / corner_name


def fit_record_path(build, view) -> Path:
    return ratios_folder(build) / record_name(view.label)


def fit_misses_path(build, view) -> Path:
    return ratios_folder(build) / misses_name(view.label)


# derates, signoff and reports

def derate_paths(build, label) -> tuple[Path, Path]:
    folder = Path(build) / "sdc"
    return folder / f"derate_{label}.sdc", folder / f"derate_{label}.json"


def signoff_report_path(build, configuration) -> Path:
    return Path(build) / "signoff" / configuration / "report.json"


def kit_reference_path(build, corner) -> Path:
    """The errors against the kit's tables that signoff's fresh run writes."""
    return Path(build) / "signoff" / "fresh" / "models" / f"reference.{corner}.csv"


def reports_folder(build) -> Path:
    return Path(build) / "reports"


def sweep_folder(build) -> Path:
    return Path(build) / "sweep"


def sweep_record_path(build) -> Path:
    return sweep_folder(build) / "record.json"


# downstream mapping and timing

def downstream_folder(build) -> Path:
    return Path(build) / "downstream"


def downstream_library_path(build, name) -> Path:
    """A library that a view is mapped and timed with, by its merged name: the common subset of a simulated view, or
    the merged scaled files."""
    return downstream_folder(build) / "lib" / f"{name}.lib"


def downstream_sdc_path(build, label) -> Path:
    """The derate SDC cut to the cells of the common subset."""
    return downstream_folder(build) / "lib" / f"derate_{label}.sdc"


def downstream_run_folder(build, design, run) -> Path:
    """One Yosys or OpenSTA run of a design, with its script, log and netlist."""
    return downstream_folder(build) / design / run


def downstream_record_path(build, label) -> Path:
    return downstream_folder(build) / record_name(label)


# misses file of a run

def misses_text(reasons) -> str:
    """One line for each reason a cell was left out, CELL: REASON, from (cell, reason) pairs."""
    return "".join(f"{cell}: {reason}\n" for cell, reason in reasons)


def read_misses(path, writer) -> list[tuple[str, str]]:
    """The (cell, reason) pairs of a misses file, which must be there and whole."""
    path = Path(path)
    found = []
    for number, line in enumerate(read_written(path, writer).splitlines(), 1):
        cell, colon, reason = line.partition(": ")
        if not colon or not cell or " " in cell or not reason.strip():
            raise UcalError(f"{path} line {number}: not a cell and its reason")
        found.append((cell, reason))
    return found
