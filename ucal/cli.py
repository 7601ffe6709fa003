"""The ucal command."""

import argparse
import itertools
import json
import math
import sys
import time
from pathlib import Path

from . import config
from .build import cache_folder, fit_misses_path, fit_record_path, library_path, merged_path, view_folder, view_record_path
from .errors import UcalError


def _stress(release, path):
    """The stress file at path, with its cells and devices checked against the kit; None without a path."""
    from .char.run import kit_cell
    from .ageing.stress import load

    return load(path, lambda cell: kit_cell(release.kit, cell)) if path else None


def _char(args):
    from .char.run import Progress, characterise
    from .char.views import SIMULATED, View
    from .files import hold, write_text
    from .records import run_fields

    release = config.load(args.release)
    if args.corner not in release.corners:
        raise UcalError(f"no corner {args.corner} in {args.release} (it has {', '.join(release.corners)})")
    stress = _stress(release, args.stress)
    view = View(args.view, args.corner, stress)
    if args.view not in SIMULATED:
        raise UcalError(f"the {args.view} view is not characterised: ucal fit and ucal scaled make it from the fresh view")
    with hold(args.build):
        record = view_record_path(args.build, view)
        started, progress = time.monotonic(), Progress("char")
        left_out = characterise(release, args.view, args.corner, args.build, workers=args.workers, cells=args.cells or None, progress=progress,
                                stress=stress)
        seconds = time.monotonic() - started
        progress.finish()
        fields = run_fields(view, args.workers, seconds, progress, args.cells or [cell.name for cell in release.cells], sorted(left_out))
        write_text(record, json.dumps(fields, indent=1) + "\n")
    print(f"characterised {args.view} at {view.signoff_corner} on {args.workers} workers in {seconds:.0f} s: "
          f"{progress.jobs} runs, {progress.cached} from the cache, {len(left_out)} cells left out")
    return _left_out(sorted(left_out), args.pending, view)


def _left_out(cells, pending, view):
    """Exit 0 when every cell left out of the view stands on the pending list; print which do."""
    from .checks.pending import excuses, read

    if not cells:
        return 0
    rows = read(pending)
    unlisted = []
    for cell in cells:
        keys = [row.key for row in rows if excuses(row.key, cell, view)]
        if not keys:
            unlisted.append(cell)
        shown = f"stands on {pending} as {', '.join(keys)}" if keys else f"is not on {pending}"
        print(f"{cell} is left out and {shown}", file=sys.stderr)
    if unlisted:
        raise UcalError(f"{len(unlisted)} of {len(cells)} cells left out are not on {pending}: {', '.join(unlisted)}")
    return 0


def _sweep(args):
    from .char.run import Progress
    from .char.sweep import record, sweep

    release = config.load(args.release)
    progress = Progress("sweep")
    result = sweep(release, args.corner, args.build, workers=args.workers, names=args.cells or None, pending=args.pending, progress=progress)
    progress.finish()
    for outcome in result.outcomes:
        print(outcome.line)
    record(result, args.build)
    counts = {kind: sum(outcome.outcome == kind for outcome in result.outcomes) for kind in ("passed", "refused", "failed")}
    print(f"swept {len(result.outcomes)} cells at {result.corner} on {result.workers} workers in {result.seconds:.0f} s: "
          f"{counts['passed']} passed, {counts['refused']} refused, {counts['failed']} failed; "
          f"{result.runs} runs, {result.cached} from the cache")
    if result.unlisted:
        print(f"ucal: {len(result.unlisted)} failed cells do not stand on {args.pending}: {', '.join(result.unlisted)}", file=sys.stderr)
        return 1
    return 0


def _derive(args):
    from .ageing.derive import derive
    from .char.run import Progress
    from .files import write_text
    from .ageing.stress import MAX_SHIFT_V, text

    # name and shifts
    release = config.load(args.release)
    output = Path(args.output)
    if args.check:
        committed = _stress(release, output)
        args.name, args.pmos, args.nmos = committed.name, committed.shift_v["p"], committed.shift_v["n"]
    elif None in (args.name, args.pmos, args.nmos):
        raise UcalError("ucal stress derive needs --name, --pmos and --nmos, or --check with the file to compare")
    for polarity, volts in (("pmos", args.pmos), ("nmos", args.nmos)):
        if not math.isfinite(volts) or not 0 <= volts < MAX_SHIFT_V:
            raise UcalError(f"--{polarity} {volts:g}: a shift is a number of volts from 0 up to {MAX_SHIFT_V:g}")

    # derive, then write or compare
    command = f"ucal stress derive --name {args.name} --pmos {args.pmos:g} --nmos {args.nmos:g} -o {args.output}"
    progress = Progress("stress")
    stress = derive(release, args.corner, args.build, args.name, {"p": args.pmos, "n": args.nmos}, cells=args.cells or None,
                    workers=args.workers, progress=progress, path=output)
    written = text(stress, command)
    if not args.check:
        write_text(output, written)
        _stress(release, output)
        print(f"wrote {output}: {len(stress.cells)} cells, {sum(len(cell.devices) for cell in stress.cells.values())} devices stressed")
        return 0
    try:
        committed = output.read_text()
    except OSError as error:
        raise UcalError(f"{output}: {error.strerror}") from None
    if committed != written:
        pairs = itertools.zip_longest(committed.splitlines(), written.splitlines())
        line = next((number for number, (mine, theirs) in enumerate(pairs, 1) if mine != theirs), len(written.splitlines()))
        raise UcalError(f"{output} line {line} differs from what `{command}` writes now; run it to renew the file")
    print(f"{output} is what `{command}` writes now")
    return 0


def _scaled_view(args):
    """(release, stress, the scaled View) of a command on the scaled view at a corner of the release."""
    from .char.views import View

    release = config.load(args.release)
    if args.corner not in release.corners:
        raise UcalError(f"no corner {args.corner} in {args.release} (it has {', '.join(release.corners)})")
    stress = _stress(release, args.stress)
    return release, stress, View("scaled", args.corner, stress)


def _fit(args):
    from .ageing.run import fit
    from .char.run import Progress
    from .files import write_text
    from .records import run_fields

    release, stress, view = _scaled_view(args)
    started, progress = time.monotonic(), Progress("fit")
    outcomes = fit(release, args.corner, stress, args.build, workers=args.workers, cells=args.cells or None, progress=progress)
    seconds = time.monotonic() - started
    progress.finish()
    for name, outcome in outcomes.items():
        if outcome.passed is None:
            print(f"{name}: not fitted: {outcome.reasons[0]}" + f" (and {len(outcome.reasons) - 1} more)" * (len(outcome.reasons) > 1))
        else:
            print(f"{name}: {'passed' if outcome.passed else 'missed'}, worst unseen point {outcome.worst.text()}")
    fields = run_fields(view, args.workers, seconds, progress, list(outcomes),
                        sorted(name for name, outcome in outcomes.items() if not outcome.passed),
                        passed=sorted(name for name, outcome in outcomes.items() if outcome.passed))
    write_text(fit_record_path(args.build, view), json.dumps(fields, indent=1) + "\n")
    print(f"fitted the ratios of {len(outcomes)} cells under stress {stress.name} on {args.workers} workers in {seconds:.0f} s: "
          f"{progress.jobs} runs, {progress.cached} from the cache; {len(fields['passed'])} cells pass the unseen-point gate")
    if all(outcome.passed is None for outcome in outcomes.values()):
        raise UcalError(f"no cell was fitted under stress {stress.name}; the reasons are in {fit_misses_path(args.build, view)}")
    return 0


def _scaled(args):
    from .ageing.scaled import rows, scale_view
    from .checks.pending import read

    release, stress, view = _scaled_view(args)
    written = scale_view(release, args.corner, stress, args.build, cells=args.cells or None)
    failed = _rows(rows(written, view, read(args.pending), args.pending))
    kept = [item.cell for item in written if item.passed]
    print(f"wrote the scaled view of {len(kept)} of {len(written)} cells into {view_folder(args.build, view)}; "
          f"{len(written) - len(kept)} left out, {failed} lines against {args.pending} that fail")
    return 1 if failed else 0


def _rows(lines):
    """Print the lines against the pending list; the number that fail."""
    for line, _ in lines:
        print(line)
    return sum(fails for _, fails in lines)


def _netlists(args):
    """Every corner of a signoff configuration has a netlist for every cell, where its netlist pattern says."""
    from .kit import fill

    path = Path(args.config)
    data = config.read_toml(path)
    library = data.get("library", {})
    pattern, cells = library.get("netlist"), library.get("cells")
    corners = [corner.get("name") for corner in data.get("corner", [])]
    if not isinstance(pattern, str) or not isinstance(cells, list) or not cells or not corners or not all(isinstance(name, str) for name in corners):
        raise UcalError(f"{path}: needs [library] netlist and cells, and named [[corner]] entries")
    expected = [Path(fill(pattern, {"corner": corner, "cell": cell})) for corner in corners for cell in cells]
    missing = [netlist for netlist in expected if not netlist.is_file()]
    if missing:
        raise UcalError(f"{path}: {len(missing)} netlists are missing, first {missing[0]}")
    print(f"{path}: {len(corners) * len(cells)} netlists present ({len(corners)} corners, {len(cells)} cells)")
    return 0


def _fmt(args):
    from .liberty.writer import fmt_file

    if args.check:
        return _fmt_check(args.files)
    if args.output and len(args.files) > 1:
        raise UcalError("lib fmt -o takes one file")
    for file in args.files:
        fmt_file(file, args.output or file)
    return 0


def _fmt_check(files):
    from .checks.library import count_groups, round_trip_file
    from .liberty.table import require_fit

    failed = 0
    for file in files:
        started = time.monotonic()
        library, misses = round_trip_file(file)
        if not misses:
            try:
                require_fit(library, file)
            except UcalError as error:
                misses = [error]
        seconds = time.monotonic() - started
        if misses:
            failed += 1
            print(misses[0])
            continue
        cells = len(library.groups("cell"))
        print(f"{file}: {count_groups(library)} groups, {cells} cell{'s' * (cells != 1)}, "
              f"the same after writing and reading back ({seconds:.1f} s)")
    return 1 if failed else 0


def _check(args):
    from .checks.ageing import compare
    from .checks.unseen import check_unseen
    from .checks.library import Headers, check_file
    from .checks.pending import read

    if args.unseen and not (args.fresh and args.stress):
        raise UcalError("--unseen needs --fresh and --stress, because each record is tied to the fresh file and stress file it was fitted from")
    headers = Headers(config.load(args.release), args.corner)
    rows = read(args.pending) if args.fresh else []
    misses, comparisons = [], []
    for file in args.files:
        found = check_file(file, headers)
        if args.unseen:
            found += check_unseen(file, args.unseen, args.fresh, args.corner, args.stress)
        if args.fresh:
            comparisons.append(compare(file, args.fresh, args.corner))
            # The checked file's own read miss is in both lists, so it is shown once.
            shown = {str(miss) for miss in found}
            found += [miss for miss in comparisons[-1].misses if str(miss) not in shown]
        for miss in found:
            print(miss)
        misses += found
    count = len(args.files)
    print(f"checked {count} file{'s' * (count != 1)} at {args.corner}: {len(misses)} misses")
    if not args.fresh:
        return 1 if misses else 0
    return 1 if _ageing(comparisons, rows, args) or misses else 0


def _ageing(comparisons, rows, args):
    """Print the ageing rows against the pending list; the number of lines that fail."""
    from .checks.ageing import judge

    failed = _rows(judge(comparisons, rows, args.pending))
    found = sum(len(comparison.findings) for comparison in comparisons)
    print(f"compared {len(comparisons)} file{'s' * (len(comparisons) != 1)} with {args.fresh}: {found} ageing rows, "
          f"{failed} lines against {args.pending} that fail")
    return failed


def _merge(args):
    from .liberty.merge import merge_files

    merge_files(args.files, args.output, args.name)
    return 0


def _merge_view(args):
    """Merge the per-cell files of a view, taking its cells from the release. A cell without a file must stand on the
    pending list as left out of the view; merging never takes a file of a cell that the release does not list."""
    from .char.views import View
    from .files import hold
    from .liberty.merge import merge_files
    from .checks.pending import excuses, read

    release = config.load(args.release)
    if args.corner not in release.corners:
        raise UcalError(f"no corner {args.corner} in {args.release} (it has {', '.join(release.corners)})")
    view = View(args.view, args.corner, _stress(release, args.stress))
    with hold(args.build):
        files = {cell.name: library_path(args.build, view, cell.name) for cell in release.cells}
        missing = [cell for cell, path in files.items() if not path.is_file()]
        if missing:
            rows = read(args.pending)
            for cell in missing:
                keys = [row.key for row in rows if excuses(row.key, cell, view)]
                if not keys:
                    raise UcalError(f"{files[cell]}: no such file, and {cell} does not stand on {args.pending} as left out of the {view.name} view")
                print(f"{cell} is left out and stands on {args.pending} as {', '.join(keys)}", file=sys.stderr)
        # Sorted by file name, as the merged libraries have always been written.
        merged = sorted(str(path) for cell, path in files.items() if cell not in missing)
        if not merged:
            raise UcalError(f"{view_folder(args.build, view)}: no cell of the release to merge at {view.signoff_corner}")
        output = merged_path(args.build, view)
        merge_files(merged, output, view.merged_name)
    print(f"merged {len(merged)} of {len(files)} cells of the {view.name} view into {output}")
    return 0


def _subset(args):
    from .liberty.subset import subset_file

    subset_file(args.file, args.output, args.cells)
    return 0


def _scale(args):
    from .liberty.scale import scale_file

    scale_file(args.file, args.ratio, args.output, args.name)
    return 0


def _edit(args):
    from .liberty.edit import edit_file

    edit_file(args.file, args.output, args.set, args.delete)
    return 0


def _report(args):
    from .build import sweep_record_path
    from .char.views import STRESSED, VIEWS
    from .files import write_text
    from .report.fresh import summary
    from .report.sweep import report

    if args.view not in (*VIEWS, "sweep", "downstream"):
        raise UcalError(f"no view {args.view}; ucal report takes {', '.join(VIEWS)}, sweep or downstream")
    if args.view != "sweep" and not args.corner:
        raise UcalError(f"ucal report {args.view} needs a corner")
    if args.view == "scaled":
        return _scaled_report(args)
    if args.figures:
        raise UcalError(f"ucal report {args.view} draws no figures (--figures)")
    if args.view in STRESSED:
        text = _stressed_report(args)
    elif args.view == "downstream":
        text = _downstream_report(args)
    elif args.stress:
        raise UcalError(f"ucal report {args.view} takes no stress file")
    elif args.view == "sweep":
        text = report(sweep_record_path(args.build), args.corner)
    else:
        text = summary(args.corner, args.build)
    if args.output:
        write_text(args.output, text)
    else:
        print(text, end="")
    return 0


def _downstream_report(args):
    """The downstream check's record of a build, as a report."""
    from .report.downstream import report

    if not args.stress:
        raise UcalError("ucal report downstream needs the stress file of its views (--stress)")
    _, _, view = _scaled_view(args)
    command = f"ucal report downstream {args.corner} --stress {args.stress}" + f" -o {args.output}" * bool(args.output)
    return report(args.build, view.label, command)


def _stressed_report(args):
    """The aged and state views against fresh, in one report."""
    from .report.aged import report

    if not args.stress:
        raise UcalError(f"ucal report {args.view} needs the stress file of its views (--stress)")
    release = config.load(args.release)
    if args.corner not in release.corners:
        raise UcalError(f"no corner {args.corner} in {args.release} (it has {', '.join(release.corners)})")
    command = f"ucal report {args.view} {args.corner} --stress {args.stress}" + f" -o {args.output}" * bool(args.output)
    return report(release, args.corner, _stress(release, args.stress), args.build, args.pending, args.deck, command)


def _scaled_report(args):
    """The scaled view's fit at unseen points and its derates, the fresh view against the kit, and the misses of every
    view. With -o, the misses are printed too."""
    from .files import write_text
    from .report.scaled import report

    if not args.stress:
        raise UcalError("ucal report scaled needs the stress file of its view (--stress)")
    release = config.load(args.release)
    if args.corner not in release.corners:
        raise UcalError(f"no corner {args.corner} in {args.release} (it has {', '.join(release.corners)})")
    command = f"ucal report scaled {args.corner} --stress {args.stress}" + f" -o {args.output}" * bool(args.output)
    text, misses = report(release, args.corner, _stress(release, args.stress), args.build, args.figures, command)
    if not args.output:
        print(text, end="")
        return 0
    write_text(args.output, text)
    for line in misses or ["no cell was left out of any view"]:
        print(line)
    return 0


def _pending(args):
    from .checks.pending import check

    if not args.renew:
        if args.stress:
            raise UcalError("--stress goes with --renew")
        check(args.file)
        return 0
    return _renew(args)


def _renew(args):
    """Renew the rows that the build decides, and print what changed."""
    from .files import hold
    from .checks.pending import decided, read, renew

    if not args.stress:
        raise UcalError("ucal pending --renew needs the stress file of the build (--stress)")
    release, stress, _ = _scaled_view(args)
    read(args.file)
    with hold(args.build):
        families = decided(release, args.corner, stress, args.build)
    found = renew(args.file, families)
    for line in found.lines:
        print(line)
    count = sum(len(family.rows) for family in families)
    if found:
        print(f"renewed {args.file}: {len(found.added)} rows added, {len(found.removed)} removed and {len(found.renewed)} renewed in place; "
              f"the build decides {count} rows")
    else:
        print(f"{args.file} holds the {count} rows that the build decides; nothing added, removed or renewed")
    return 0


def _derate(args):
    from .ageing.derate import FLOOR_PS, derate
    from .ageing.scaled import rows
    from .files import hold
    from .checks.pending import read

    release, stress, view = _scaled_view(args)
    cells = [release.cell(name).name for name in args.cells] or [cell.name for cell in release.cells]
    listed = read(args.pending)
    with hold(args.build):
        result = derate(release, args.corner, stress, args.build, cells)
    failed = _rows(rows(result.written, view, listed, args.pending))
    for found in result.derates:
        print(f"{found.cell} {found.edge}: late {found.late_factor} ({found.late}), early {found.early_factor} ({found.early}), "
              f"{found.points} points")
    unscaled = sum(not item.passed for item in result.written)
    print(f"wrote {result.sdc} and {result.record}: {len(result.derates)} classes of {len(cells) - unscaled} cells, "
          f"{unscaled} cells left out of the scaled view, {len(result.left_out)} points left out at or under {FLOOR_PS:g} ps")
    return 1 if failed else 0


def _downstream(args):
    """Map and time the designs, then hold the check's rows against the pending list, or renew them there."""
    from .checks.pending import Family, held, read, renew
    from .downstream import cases
    from .downstream.run import PREFIX, check, from_build
    from .files import hold

    release, stress, view = _scaled_view(args)
    designs = cases.load_all(args.cases, release.slews_ps)
    rows = read(args.pending)
    with hold(args.build):
        record = check(designs, from_build(release, args.corner, stress, args.build), args.build)
    stem = f"{PREFIX}{view.label}/".lower()
    family = Family(lambda key: key.lower().startswith(stem), [tuple(row) for row in record["rows"]])

    # renew the family, or hold it against the list
    if args.renew:
        changed = renew(args.pending, [family])
        for line in changed.lines:
            print(line)
        print(f"{args.pending}: {len(family.rows)} downstream rows; {len(changed.added)} added, {len(changed.removed)} removed, "
              f"{len(changed.renewed)} renewed")
        return 0
    failed = _rows(held(args.pending, rows, family))
    print(f"checked {len(designs)} designs downstream at {view.label} in {record['seconds']:g} s: {len(family.rows)} rows, "
          f"{failed} lines against {args.pending} that fail")
    return 1 if failed else 0


def _simulating(command, pending, cells):
    """The options of a command that runs ngspice on a build folder."""
    command.add_argument("--release", default="cells/release.toml")
    command.add_argument("--corner", default="tt")
    command.add_argument("--build", default="build")
    command.add_argument("--workers", type=int, default=2)
    command.add_argument("--pending", default="signoff/pending", help=pending)
    command.add_argument("cells", nargs="*", help=cells)
    return command


def parser():
    from .decks import SECOND_DECK

    top = argparse.ArgumentParser(prog="ucal", description="Liberty views of ASAP7 cells from ngspice")
    commands = top.add_subparsers(dest="command", required=True)

    # characterise a view
    char = _simulating(commands.add_parser("char", help="characterise a view at a corner"),
                       "the list on which a cell left out may stand", "only these cells of the release")
    char.add_argument("--view", default="fresh", help="fresh, aged (the shift on every PMOS) or state (on the devices the stress file lists)")
    char.add_argument("--stress", help="the stress file of the aged and state views")
    char.set_defaults(run=_char)

    # stress files
    stress = commands.add_parser("stress", help="stress files").add_subparsers(dest="action", required=True)
    derive = stress.add_parser("derive", help="write a stress file from a DC operating point of each fresh netlist, every input held low")
    derive.add_argument("--release", default="cells/release.toml")
    derive.add_argument("--corner", default="tt")
    derive.add_argument("--build", default="build")
    derive.add_argument("--workers", type=int, default=2)
    derive.add_argument("cells", nargs="*", help="only these cells of the release")
    derive.add_argument("--name", help="the stress's name, which goes into every corner and file name it makes")
    derive.add_argument("--pmos", type=float, help="threshold shift of a PMOS in volts")
    derive.add_argument("--nmos", type=float, help="threshold shift of an NMOS in volts")
    derive.add_argument("-o", "--output", required=True)
    derive.add_argument("--check", action="store_true", help="write nothing, and fail unless the file is what it would write from the file's own name and shifts")
    derive.set_defaults(run=_derive)

    # kit sweep
    sweep = _simulating(commands.add_parser("sweep", help="truth table and leakage of every kit cell, in .op runs; pass, refused or failed a cell"),
                        "failed cells that stand here by name do not fail the sweep", "only these kit cells")
    sweep.set_defaults(run=_sweep)

    # ratio fit and scaled view
    fit = commands.add_parser("fit", help="fit the aged-minus-fresh difference of every table on a training sub-grid, write the ratio "
                                          "tables, and judge the fit at every unseen point")
    for option, default in (("--release", "cells/release.toml"), ("--corner", "tt"), ("--build", "build")):
        fit.add_argument(option, default=default)
    fit.add_argument("--workers", type=int, default=2)
    fit.add_argument("cells", nargs="*", help="only these cells of the release")
    fit.add_argument("--stress", required=True, help="the stress file whose aged view the ratios model")
    fit.set_defaults(run=_fit)

    scaled = commands.add_parser("scaled", help="write the scaled view from the fresh view and the ratio tables, for the cells whose fit passed")
    scaled.add_argument("--release", default="cells/release.toml")
    scaled.add_argument("--corner", default="tt")
    scaled.add_argument("--build", default="build")
    scaled.add_argument("--stress", required=True)
    scaled.add_argument("--pending", default="signoff/pending", help="the list on which each cell left out must stand")
    scaled.add_argument("cells", nargs="*", help="only these cells of the release")
    scaled.set_defaults(run=_scaled)

    # merged view libraries
    merged = commands.add_parser("merge", help="merge the per-cell files of a view into one library, taking the cells from the release")
    merged.add_argument("--view", default="fresh")
    merged.add_argument("--stress", help="the stress file of the aged and state views")
    merged.add_argument("--release", default="cells/release.toml")
    merged.add_argument("--corner", default="tt")
    merged.add_argument("--build", default="build")
    merged.add_argument("--pending", default="signoff/pending", help="the list on which each cell without a file must stand")
    merged.set_defaults(run=_merge_view)

    # Liberty file tools
    lib = commands.add_parser("lib", help="Liberty files").add_subparsers(dest="action", required=True)
    fmt = lib.add_parser("fmt", help="parse and write a file again")
    fmt.add_argument("files", nargs="+")
    fmt.add_argument("-o", "--output")
    fmt.add_argument("--check", action="store_true", help="write nothing, and fail unless each file reads back the same after writing")
    fmt.set_defaults(run=_fmt)
    merge = lib.add_parser("merge", help="join per-cell libraries into one")
    merge.add_argument("files", nargs="+")
    merge.add_argument("-o", "--output", required=True)
    merge.add_argument("--name", required=True)
    merge.set_defaults(run=_merge)
    subset = lib.add_parser("subset", help="keep the header and the named cells")
    subset.add_argument("file")
    subset.add_argument("cells", nargs="+")
    subset.add_argument("-o", "--output", required=True)
    subset.set_defaults(run=_subset)
    scale = lib.add_parser("scale", help="multiply every delay, slew and leakage by its ratio in a ratio library on the same index")
    scale.add_argument("file")
    scale.add_argument("ratio")
    scale.add_argument("-o", "--output", required=True)
    scale.add_argument("--name", required=True, help="the scaled library's name")
    scale.set_defaults(run=_scale)
    edit = lib.add_parser("edit", help="set or delete simple attributes by group path, such as cell(X)/pin(Y)/max_capacitance")
    edit.add_argument("file")
    edit.add_argument("-o", "--output", required=True)
    edit.add_argument("--set", action="append", default=[], metavar="PATH=VALUE", help="replace the attribute, or add it at the end of its group")
    edit.add_argument("--delete", action="append", default=[], metavar="PATH")
    edit.set_defaults(run=_edit)

    # report commands
    report = commands.add_parser("report", help="the short report of a view's characterisation and signoff run, or of the kit sweep")
    report.add_argument("view", help="a view, sweep for the last kit sweep, or downstream for the last downstream check; aged and state both "
                                     "give the report of the two stressed views, and scaled that of the scaled view with the misses of every view")
    report.add_argument("corner", nargs="?")
    report.add_argument("--build", default="build")
    report.add_argument("-o", "--output")
    report.add_argument("--stress", help="the stress file of the aged, state and scaled views")
    report.add_argument("--figures", help="the folder of the scaled report's histograms (default BUILD/reports)")
    report.add_argument("--release", default="cells/release.toml", help="the release, for the aged and state report")
    report.add_argument("--pending", default="signoff/pending", help="the list whose ageing misses the aged and state report counts")
    report.add_argument("--deck", default=str(SECOND_DECK), help="the deck of the second simulation, written apart from the templates (default %(default)s)")
    report.set_defaults(run=_report)

    # checks of written files
    check = commands.add_parser("check", help="check written Liberty files: round trip, shipped header, size, table shape, and monotone ageing with --fresh")
    check.add_argument("--release", default="cells/release.toml")
    check.add_argument("--corner", default="tt")
    check.add_argument("--fresh", help="the fresh view's folder; compare each file and its leakage record with the fresh ones of its cell")
    check.add_argument("--pending", default="signoff/pending", help="the list on which each ageing row must stand, with --fresh")
    check.add_argument("--unseen", help="the folder of the ratio fit's records; each scaled file must pass the unseen-point gate on all of its tables")
    check.add_argument("--stress", help="the stress file that the records of --unseen were fitted under")
    check.add_argument("files", nargs="+")
    check.set_defaults(run=_check)

    # netlists for signoff
    netlists = commands.add_parser("netlists", help="fail unless every corner of a signoff configuration has every cell's netlist")
    netlists.add_argument("config")
    netlists.set_defaults(run=_netlists)

    # pending list
    pending = commands.add_parser("pending", help="print the list of open items; fail if an accuracy gate stands on it")
    pending.add_argument("file", nargs="?", default="signoff/pending")
    pending.add_argument("--renew", action="store_true", help="renew the ageing rows and the rows of cells left out from the build, and keep every other row")
    pending.add_argument("--stress", help="the stress file of the build's aged, state and scaled views, with --renew")
    for option, default in (("--release", "cells/release.toml"), ("--corner", "tt"), ("--build", "build")):
        pending.add_argument(option, default=default)
    pending.set_defaults(run=_pending)

    # derate SDC
    derate = commands.add_parser("derate", help="write the SDC of cell delay derates of a stress from the fresh view and its ratio tables")
    derate.add_argument("--stress", required=True, help="the stress file that the fit's records must be tied to")
    derate.add_argument("--corner", default="tt")
    derate.add_argument("--build", default="build")
    derate.add_argument("--release", default="cells/release.toml")
    derate.add_argument("--pending", default="signoff/pending", help="the list on which each cell left out of the scaled view must stand")
    derate.add_argument("cells", nargs="*", help="only these cells of the release")
    derate.set_defaults(run=_derate)

    # downstream mapping and timing
    downstream = commands.add_parser("downstream", help="map each design onto the common subset and every library written, time the "
                                                        "one netlist on every view, and hold the misses against the pending list")
    downstream.add_argument("cases", nargs="+", help="design case files (TOML naming the Verilog, top module and input slew)")
    downstream.add_argument("--stress", required=True, help="the stress file of the aged, state and scaled views")
    for option, default in (("--release", "cells/release.toml"), ("--corner", "tt"), ("--build", "build"), ("--pending", "signoff/pending")):
        downstream.add_argument(option, default=default)
    downstream.add_argument("--renew", action="store_true", help="write the check's rows into the pending list instead of holding them against it")
    downstream.set_defaults(run=_downstream)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        return args.run(args)
    except UcalError as error:
        print(f"ucal: {error}", file=sys.stderr)
        return 1
    except KeyboardInterrupt:
        build = getattr(args, "build", None)
        kept = f"; ngspice runs stopped, and those finished stay in {cache_folder(build)}" if build else ""
        print(f"ucal: interrupted{kept}", file=sys.stderr)
        return 130
    except OSError as error:
        where = f"{error.filename}: " if error.filename else ""
        print(f"ucal: {where}{error.strerror or error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
