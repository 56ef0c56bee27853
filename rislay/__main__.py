"""Command line: python -m rislay build|config|bench|names|check|timing."""

import argparse
import shutil
import sys
import time
from pathlib import Path

from . import generate, magic, sweep
from .magic import MagicError
from .tech import SizeError

SWEEP = "cells/sweep.toml"
CONFIG = "signoff/primitives.toml"


def build(args):
    cells = sweep.load(args.sweep)
    if args.cells:
        known = {cell.name: cell for cell in cells}
        missing = [name for name in args.cells if name not in known]
        if missing:
            raise SizeError(f"{args.sweep}: no cell named {missing[0]!r}")
        cells = [known[name] for name in args.cells]
    for cell in cells:
        start = time.monotonic()
        cell.build(args.out)
        print(f"built {cell.name} in {time.monotonic() - start:.2f} s")


def write_if_changed(path, text, check):
    path = Path(path)
    old = path.read_text() if path.is_file() else None
    if check:
        if old != text:
            raise SizeError(f"{path} is out of date with the sweep: run python -m rislay config "
                            "and python -m rislay bench")
        print(f"{path} is up to date")
        return
    if old != text:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        print(f"wrote {path}")


def config(args):
    write_if_changed(args.config, generate.config_text(sweep.load(args.sweep)), args.check)


def bench(args):
    cells = sweep.load(args.sweep)
    for path, text in generate.bench_texts(cells).items():
        write_if_changed(Path(args.root) / path, text, args.check)


def kind_name(cell):
    return next(kind for kind, cls in sweep.KINDS.items() if isinstance(cell, cls))


def names(args):
    cells = sweep.load(args.sweep)
    if args.kind:
        cells = [cell for cell in cells if kind_name(cell) == args.kind]
    print(" ".join(cell.name for cell in cells))


def check(args):
    cells = sweep.load(args.sweep)
    counts = ", ".join(f"{sum(kind_name(cell) == kind for cell in cells)} {kind}"
                       for kind in sweep.KINDS)
    print(f"{args.sweep}: {len(cells)} cells ({counts}), every size legal")


# kinds that call no kit generator, so a bare build of them would time the same script
UNTIMED = ("route",)


def timing(args):
    """Sweep build against bare generator calls for the same cells, one Magic run per cell each."""
    cells = sweep.load(args.sweep)
    skipped = [cell for cell in cells if kind_name(cell) in UNTIMED]
    cells = [cell for cell in cells if kind_name(cell) not in UNTIMED]
    out = Path(args.out)
    if out.exists():
        shutil.rmtree(out)
    start = time.monotonic()
    for cell in cells:
        cell.build(out / "cells")
    built = time.monotonic() - start

    start = time.monotonic()
    for cell in cells:
        name = f"bare_{cell.name}"
        magic.run(cell.bare(), out / "bare" / cell.name, name=name, expect=[f"{name}.gds"])
    bare = time.monotonic() - start

    units = sum(len(row) for cell in cells if kind_name(cell) == "pair" for row in cell.rows)
    units += sum(2 * len(cell.row) for cell in cells if kind_name(cell) == "mirror")
    units += sum(len(names) for cell in cells if kind_name(cell) == "array"
                 for _, names in cell.rows_with_dummies())
    segments = sum(len(cell.row) for cell in cells if kind_name(cell) == "resistor")
    rings = sum(kind_name(cell) == "ring" for cell in cells)
    print(f"sweep build: {len(cells)} cells, {units} units, {segments} resistor segments and "
          f"{rings} rings in {built:.2f} s")
    print(f"bare generator calls: the same units, segments and rings in {bare:.2f} s")
    print(f"ratio: {built / bare:.2f}")
    if skipped:
        print(f"not timed: {len(skipped)} routes, which call no generator")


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

    command = commands.add_parser("bench", help="write the bench decks")
    command.add_argument("--root", default=".")
    command.add_argument("--check", action="store_true")
    command.set_defaults(func=bench)

    command = commands.add_parser("names", help="print the cell names of the sweep")
    command.add_argument("--kind", choices=sorted(sweep.KINDS))
    command.set_defaults(func=names)

    command = commands.add_parser("check", help="size check of every sweep entry")
    command.set_defaults(func=check)

    command = commands.add_parser("timing", help="sweep build against bare generator calls")
    command.add_argument("--out", default="build/timing")
    command.set_defaults(func=timing)

    args = parser.parse_args(argv)
    try:
        args.func(args)
    except (SizeError, MagicError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
