"""Command line of the sizing tool."""

import argparse
import sys
import time

from . import sizing
from .delay import ModelError
from .devices import TableError
from .sizing_file import DEFAULT, SizingError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="avelo-vernier")
    commands = parser.add_subparsers(dest="command", required=True)
    size = commands.add_parser("size", help="size the converter core and write the sizing file")
    size.add_argument("--spec", help="specification file (default: the built-in specification)")
    size.add_argument("--base", default=str(DEFAULT), help="sizing file that gives the devices not searched")
    size.add_argument("--out", default=str(DEFAULT), help="sizing file to write")
    size.add_argument("--table", help="table of predicted figures (default: beside the sizing file)")
    size.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args(argv)

    table = args.table or str(args.out).removesuffix(".toml") + ".predicted.md"
    start = time.monotonic()
    try:
        sizes, predictions, verdicts, met = sizing.size(args.base, args.out, table, args.spec, args.jobs)
    except (SizingError, sizing.SpecError, ModelError, TableError) as error:
        print(f"avelo-vernier size: {error}", file=sys.stderr)
        return 2
    seconds = time.monotonic() - start
    if not met:
        for verdict in verdicts:
            if not verdict["met"]:
                print(f"avelo-vernier size: row not met, best figure {sizing.describe(verdict)}", file=sys.stderr)
        print(f"avelo-vernier size: {args.out} left untouched ({seconds:.0f} s)", file=sys.stderr)
        return 1
    print(f"avelo-vernier size: wrote {args.out} and {table} ({seconds:.0f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
