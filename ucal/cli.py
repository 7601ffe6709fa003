"""The ucal command."""

import argparse
import json
import sys
import time
from pathlib import Path

from . import config
from .errors import UcalError


def _char(args):
    from .char.run import Progress, characterise
    from .files import hold, remove, write_text
    from .report import commit

    release = config.load(args.release)
    with hold(args.build):
        record = Path(args.build, "lib", args.view, f"run.{args.corner}.json")
        remove(record)
        started, progress = time.monotonic(), Progress("char")
        left_out = characterise(release, args.view, args.corner, args.build, workers=args.workers, cells=args.cells or None, progress=progress)
        seconds = time.monotonic() - started
        progress.finish()
        fields = {"view": args.view, "corner": args.corner, "commit": commit(), "workers": args.workers, "seconds": round(seconds, 1),
                  "runs": progress.jobs, "cached": progress.cached, "failed": progress.failed,
                  "cells": args.cells or [cell.name for cell in release.cells], "left_out": sorted(left_out)}
        write_text(record, json.dumps(fields, indent=1) + "\n")
    print(f"characterised {args.view} at {args.corner} on {args.workers} workers in {seconds:.0f} s: "
          f"{progress.jobs} runs, {progress.cached} from the cache, {len(left_out)} cells left out")
    return _left_out(sorted(left_out), args.pending, args.corner)


def _left_out(cells, pending, corner):
    """Exit 0 when every cell left out stands on the pending list; print which do."""
    from .pending import excuses, read

    if not cells:
        return 0
    rows = read(pending)
    unlisted = []
    for cell in cells:
        keys = [row.key for row in rows if excuses(row.key, cell, corner)]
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
    from .check import count_groups, round_trip_file

    failed = 0
    for file in files:
        started = time.monotonic()
        library, misses = round_trip_file(file)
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
    from .ageing import compare
    from .check import Headers, check_file
    from .pending import read

    headers = Headers(config.load(args.release), args.corner)
    rows = read(args.pending) if args.fresh else []
    misses, comparisons = [], []
    for file in args.files:
        found = check_file(file, headers)
        if args.fresh:
            comparisons.append(compare(file, args.fresh, args.corner))
            # The checked file's own read miss is in both lists, so it is shown once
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
    from .ageing import judge

    lines = judge(comparisons, rows, args.pending)
    for line, _ in lines:
        print(line)
    failed = sum(fails for _, fails in lines)
    found = sum(len(comparison.findings) for comparison in comparisons)
    print(f"compared {len(comparisons)} file{'s' * (len(comparisons) != 1)} with {args.fresh}: {found} ageing rows, "
          f"{failed} lines against {args.pending} that fail")
    return failed


def _merge(args):
    from .liberty.merge import merge_files

    merge_files(args.files, args.output, args.name)
    return 0


def _subset(args):
    from .liberty.subset import subset_file

    subset_file(args.file, args.output, args.cells)
    return 0


def _report(args):
    from .char.sweep import RECORD, report
    from .files import write_text
    from .report import summary

    if args.view == "sweep":
        text = report(Path(args.build) / RECORD, args.corner)
    elif not args.corner:
        raise UcalError(f"ucal report {args.view} needs a corner")
    else:
        text = summary(args.view, args.corner, args.build)
    if args.output:
        write_text(args.output, text)
    else:
        print(text, end="")
    return 0


def _pending(args):
    from .pending import check

    check(args.file)
    return 0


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
    top = argparse.ArgumentParser(prog="ucal", description="Liberty views of ASAP7 cells from ngspice")
    commands = top.add_subparsers(dest="command", required=True)

    char = _simulating(commands.add_parser("char", help="characterise a view at a corner"),
                       "the list on which a cell left out may stand", "only these cells of the release")
    char.add_argument("--view", default="fresh")
    char.set_defaults(run=_char)

    sweep = _simulating(commands.add_parser("sweep", help="truth table and leakage of every kit cell, in .op runs; pass, refused or failed a cell"),
                        "failed cells that stand here by name do not fail the sweep", "only these kit cells")
    sweep.set_defaults(run=_sweep)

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

    report = commands.add_parser("report", help="the short report of a view's characterisation and signoff run, or of the kit sweep")
    report.add_argument("view", help="a view, or sweep for the last kit sweep")
    report.add_argument("corner", nargs="?")
    report.add_argument("--build", default="build")
    report.add_argument("-o", "--output")
    report.set_defaults(run=_report)

    check = commands.add_parser("check", help="check written Liberty files: round trip, shipped header, size, table shape, and monotone ageing with --fresh")
    check.add_argument("--release", default="cells/release.toml")
    check.add_argument("--corner", default="tt")
    check.add_argument("--fresh", help="the fresh view's folder; compare each file and its leakage record with the fresh ones of its cell")
    check.add_argument("--pending", default="signoff/pending", help="the list on which each ageing row must stand, with --fresh")
    check.add_argument("files", nargs="+")
    check.set_defaults(run=_check)

    pending = commands.add_parser("pending", help="print the list of open items; fail if an accuracy gate stands on it")
    pending.add_argument("file", nargs="?", default="signoff/pending")
    pending.set_defaults(run=_pending)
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
        kept = f"; ngspice runs stopped, and those finished stay in {Path(build) / 'cache'}" if build else ""
        print(f"ucal: interrupted{kept}", file=sys.stderr)
        return 130
    except OSError as error:
        where = f"{error.filename}: " if error.filename else ""
        print(f"ucal: {where}{error.strerror or error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
