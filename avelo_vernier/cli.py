"""Command line of the sizing tool."""

import argparse
import sys
import time

from . import mismatch, race, sizing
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
    racing = commands.add_parser("race", help="race model of the sizing: linearity of one chip, crossing spread")
    racing.add_argument("--sizing", default=str(DEFAULT), help="sizing file (default: the committed one)")
    racing.add_argument("--interval", type=float, default=5.0, help="interval of the crossing spread, in ns")
    racing.add_argument("--shots", type=int, default=1000)
    racing.add_argument("--seed", type=int, default=1)
    racing.add_argument("--mismatch-s", type=float, help="per-stage mismatch of the slow ring in ps "
                        "(default: the tool's whole-cell sigma of one edge)")
    racing.add_argument("--mismatch-f", type=float, help="per-stage mismatch of the fast ring in ps "
                        "(default: the tool's whole-cell sigma of one edge)")
    racing.add_argument("--jitter-launch", type=float, default=0.0, help="START and STOP launch jitter in ps")
    racing.add_argument("--jitter-stage", type=float, default=0.0, help="jitter of every stage in ps")
    racing.add_argument("--png", default=str(race.PNG), help="plot to write")
    racing.add_argument("--spec", help="specification file whose lap bits set the code count "
                        "(default: the built-in specification)")
    spread = commands.add_parser("mismatch", help="mismatch budget of the cells, device by device")
    spread.add_argument("--sizing", default=str(DEFAULT), help="sizing file (default: the committed one)")
    spread.add_argument("--jobs", type=int, default=1, help="processes for the differences (default 1)")
    args = parser.parse_args(argv)
    if args.command == "mismatch":
        return mismatch.main(["--sizing", args.sizing, "--jobs", str(args.jobs)])
    if args.command == "race":
        return race_command(args)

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
                print(f"avelo-vernier size: row not met: {sizing.describe_miss(verdict)}", file=sys.stderr)
        print(f"avelo-vernier size: {args.out} left untouched ({seconds:.0f} s)", file=sys.stderr)
        return 1
    print(f"avelo-vernier size: wrote {args.out} and {table} ({seconds:.0f} s)")
    return 0


def race_command(args):
    picoseconds = {name: None if value is None else value * 1e-12 for name, value in
                   (("mismatch_slow", args.mismatch_s), ("mismatch_fast", args.mismatch_f),
                    ("jitter_launch", args.jitter_launch), ("jitter_stage", args.jitter_stage))}
    try:
        lap_bits = sizing.load_spec(args.spec)["converter"]["lap_bits"]
        rings = race.sizing_rings(args.sizing)
        result = race.study(rings, args.interval * 1e-9, args.shots, args.seed, lap_bits=lap_bits, **picoseconds)
    except (SizingError, sizing.SpecError, ModelError, TableError, race.RaceError) as error:
        print(f"avelo-vernier race: {error}", file=sys.stderr)
        return 2
    print(f"avelo-vernier race: {args.sizing}")
    for line in race.summary(result):
        print(line)
    print(f"wrote {race.plot(result, args.png)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
