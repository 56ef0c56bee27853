"""Command line: python -m rislay build|config|bench|check|time-units."""

import argparse
import sys
import time
from pathlib import Path

from . import generate, sweep
from .device import probe
from .magic import MagicError
from .tech import SizeError

SWEEP = "cells/sweep.toml"
CONFIG = "signoff/primitives.toml"
BENCH = "benches/pair.sp"


def build(args):
    cells = sweep.load(args.sweep)
    chosen = cells if not args.cells else [sweep.by_name(args.sweep, name) for name in args.cells]
    for cell in chosen:
        start = time.monotonic()
        cell.build(args.out)
        print(f"built {cell.name} in {time.monotonic() - start:.2f} s")


def write_if_changed(path, text, check):
    path = Path(path)
    old = path.read_text() if path.is_file() else None
    if check:
        if old != text:
            raise SizeError(f"{path} is out of date with the sweep: run python -m rislay config bench")
        print(f"{path} is up to date")
        return
    if old != text:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        print(f"wrote {path}")


def config(args):
    write_if_changed(args.config, generate.config_text(sweep.load(args.sweep)), args.check)


def bench(args):
    write_if_changed(args.bench, generate.bench_text(sweep.load(args.sweep)), args.check)


def check(args):
    cells = sweep.load(args.sweep)
    print(f"{args.sweep}: {len(cells)} cells, every size legal")


def time_units(args):
    """Time the bare generator call of every unit of the sweep, one Magic run each."""
    cells = sweep.load(args.sweep)
    total = 0.0
    for cell in cells:
        folder = Path(args.out) / cell.name
        start = time.monotonic()
        for index in range(len(cell.row)):
            probe(cell.unit, folder / f"unit{index}")
        spent = time.monotonic() - start
        total += spent
        print(f"{cell.name}: {len(cell.row)} bare unit runs in {spent:.2f} s")
    print(f"bare unit runs in all: {total:.2f} s")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rislay")
    parser.add_argument("--sweep", default=SWEEP)
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("build", help="build cells of the sweep")
    command.add_argument("cells", nargs="*")
    command.add_argument("--out", default="build/cells")
    command.set_defaults(func=build)

    command = commands.add_parser("config", help="write the signoff configuration")
    command.add_argument("--config", default=CONFIG)
    command.add_argument("--check", action="store_true")
    command.set_defaults(func=config)

    command = commands.add_parser("bench", help="write the pair bench")
    command.add_argument("--bench", default=BENCH)
    command.add_argument("--check", action="store_true")
    command.set_defaults(func=bench)

    command = commands.add_parser("check", help="size check of every sweep entry")
    command.set_defaults(func=check)

    command = commands.add_parser("time-units", help="time the bare generator calls")
    command.add_argument("--out", default="build/timing")
    command.set_defaults(func=time_units)

    args = parser.parse_args(argv)
    try:
        args.func(args)
    except (SizeError, MagicError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
