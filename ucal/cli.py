"""The ucal command."""

import argparse
import sys
import time

from . import config
from .errors import UcalError


def _char(args):
    from .char.run import characterise

    release = config.load(args.release)
    started = time.monotonic()
    left_out = characterise(release, args.view, args.corner, args.build, workers=args.workers, cells=args.cells or None)
    print(f"characterised {args.view} at {args.corner} on {args.workers} workers in {time.monotonic() - started:.0f} s; "
          f"{len(left_out)} cells left out")
    return 0


def _fmt(args):
    from .liberty.merge import fmt_file

    fmt_file(args.file, args.output or args.file)
    return 0


def _merge(args):
    from .liberty.merge import merge_files

    merge_files(args.files, args.output, args.name)
    return 0


def _subset(args):
    from .liberty.subset import subset_file

    subset_file(args.file, args.output, args.cells)
    return 0


def _pending(args):
    from .pending import check

    check(args.file)
    return 0


def parser():
    top = argparse.ArgumentParser(prog="ucal", description="Liberty views of ASAP7 cells from ngspice")
    commands = top.add_subparsers(dest="command", required=True)

    char = commands.add_parser("char", help="characterise a view at a corner")
    char.add_argument("--release", default="cells/release.toml")
    char.add_argument("--view", default="fresh")
    char.add_argument("--corner", default="tt")
    char.add_argument("--build", default="build")
    char.add_argument("--workers", type=int, default=2)
    char.add_argument("cells", nargs="*", help="only these cells of the release")
    char.set_defaults(run=_char)

    lib = commands.add_parser("lib", help="Liberty files").add_subparsers(dest="action", required=True)
    fmt = lib.add_parser("fmt", help="parse and write a file again")
    fmt.add_argument("file")
    fmt.add_argument("-o", "--output")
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


if __name__ == "__main__":
    sys.exit(main())
