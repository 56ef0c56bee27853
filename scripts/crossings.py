"""Run the primitive benches at the crossings of the specification's ranges and write
doc/crossings.md. Outside CI: `make crossings`."""

import argparse
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from math import comb
from pathlib import Path

from rislay import sweep

CONFIG = "signoff/crossings.toml"
SWEEP = "cells/sweep.toml"
OUT = "build/crossings"
DOC = "doc/crossings.md"

# crossing, the corner of the study configuration, supply, temperature
CROSSINGS = [
    ("slow transistors, low passives, cold", "ss_passives_low", 1.6, -20),
    ("fast transistors, high passives, hot, low supply", "ff_passives_high", 1.6, 85),
    ("slow n, fast p, cold", "sf", 1.6, -20),
    ("slow, cold", "ss", 1.6, -20),
    ("fast, hot, low supply", "ff", 1.6, 85),
    ("fast n, slow p, hot, low supply", "fs", 1.6, 85),
    ("typical, for reference", "tt", 1.8, 27),
]

# bench, figure, limit and its sense, from signoff/primitives.limits.toml
FIGURES = {
    "pair": ("offset_uv", "pair_offset"),
    "mirror": ("copy_error_pct", "mirror_copy_error"),
    "resistor": ("ratio_error_pct", "resistor_ratio"),
    "route": ("shield_fraction", "route_shielding"),
}


class StudyError(RuntimeError):
    """A run that failed or printed what the study cannot read."""


def cell_lines(text, start, pattern, what):
    """(cell, groups) for every line that begins with start, after a 'cell NAME' line and
    matching pattern; groups are the pattern's groups, the last ones numbers."""
    found = []
    cell = None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("cell "):
            cell = line.split(maxsplit=1)[1]
        elif line.startswith(start):
            match = re.fullmatch(pattern, line)
            if not match or cell is None:
                raise StudyError(f"unparsed line {line!r}")
            found.append((cell, match.groups(), line))
    if not found:
        raise StudyError(f"no {what} in the log")
    return found


def number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise StudyError(f"unparsed line {line!r}")
    if value != value:
        raise StudyError(f"not a number in {line!r}")
    return value


def parse_log(text, figure):
    """{cell: [values]} from one bench log: 'cell NAME' followed by one or more lines
    'FIGURE = number'. A resistor array prints one for every pair of its resistors, and a
    single resistor prints none."""
    found = {}
    for cell, (value,), line in cell_lines(text, figure, rf"{figure} = (\S+)", f"{figure} figure"):
        found.setdefault(cell, []).append(number(value, line))
    return found


def expected(cells, bench):
    """{cell: how many figure lines the bench prints for it}: one for every pair of
    resistors of an array, one for every other cell of the bench's kind."""
    counts = {}
    for cell in cells:
        if isinstance(cell, sweep.KINDS[bench]):
            count = comb(cell.resistors, 2) if bench == "resistor" else 1
            if count:
                counts[cell.name] = count
    if not counts:
        raise StudyError(f"the sweep has no cell for the {bench} bench")
    return counts


def check_counts(values, counts, bench):
    """Every expected cell printed exactly its count of figures, and no other cell did."""
    printed = {cell: len(found) for cell, found in values.items()}
    if printed != counts:
        wrong = sorted(set(printed) | set(counts), key=str)
        detail = ", ".join(f"{cell} {printed.get(cell, 0)} of {counts.get(cell, 0)}" for cell in wrong
                           if printed.get(cell, 0) != counts.get(cell, 0))
        raise StudyError(f"{bench}: figures printed against expected: {detail}")


def parse_values(text):
    """{cell: {resistor letter: ohms}} from the resistor bench's 'value X ohms' lines."""
    found = {}
    for cell, (letter, value), line in cell_lines(text, "value", r"value ([A-D]) (\S+)", "resistor value"):
        if letter in found.setdefault(cell, {}):
            raise StudyError(f"second value of resistor {letter} of {cell}")
        found[cell][letter] = number(value, line)
    return found


def parse_headroom(text):
    """{cell: (mirror VDS, cascode VDS)} from the mirror bench's headroom lines."""
    found = {}
    for cell, groups, line in cell_lines(text, "headroom", r"headroom vds_mirror (\S+) vds_cascode (\S+)",
                                         "headroom line"):
        if cell in found:
            raise StudyError(f"second headroom line of {cell}")
        found[cell] = tuple(number(group, line) for group in groups)
    return found


def least(values, position):
    """The (cell, volts) with the least value at position of each cell's tuple."""
    if not values:
        raise StudyError("no headroom values")
    return min(sorted(values.items()), key=lambda item: item[1][position])


def limits(path="signoff/primitives.limits.toml"):
    rows = {row["name"]: row for row in tomllib.loads(Path(path).read_text())["spec"]}
    return rows


def meets(row, value):
    if "max" in row and value > row["max"]:
        return False
    if "min" in row and value < row["min"]:
        return False
    return True


def flat(values):
    """(cell, value) for every value of every cell, in order of cell."""
    return [(cell, value) for cell in sorted(values) for value in values[cell]]


def worst(row, values):
    """The (cell, value) furthest on the failing side of the row's limit."""
    items = flat(values)
    if not items:
        raise StudyError(f"row {row['name']}: no values")
    if "max" in row:
        return max(items, key=lambda item: item[1])
    return min(items, key=lambda item: item[1])


def run(bench, corner, vdd, temp, out, counts):
    """One signoff sim run in a folder of its own; the command, the figures, and the
    headroom of a mirror run or the values of a resistor run."""
    folder = Path(out) / f"{bench}_{corner}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--at", f"vdd={vdd}",
               "--at", f"temp={temp}", "-j", "1", "--out", str(folder)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise StudyError(f"{' '.join(command)} failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    logs = sorted(folder.glob(f"spec/{bench}/*/run.log"))
    if len(logs) != 1:
        raise StudyError(f"{folder}: expected one run log, found {len(logs)}")
    text = logs[0].read_text()
    figures = parse_log(text, FIGURES[bench][0])
    check_counts(figures, counts, bench)
    extra = {"mirror": parse_headroom, "resistor": parse_values}.get(bench, lambda text: None)(text)
    return " ".join(command), figures, extra


def headroom_table(headrooms):
    lines = ["| Corner | Supply | Temperature | Least mirror VDS | Cell | Least cascode VDS | Cell |",
             "|---|---|---|---|---|---|---|"]
    for (corner, vdd, temp), values in headrooms:
        mirror_cell, mirror = least(values, 0)
        cascode_cell, cascode = least(values, 1)
        lines.append(f"| {corner} | {vdd} V | {temp} C | {mirror[0]:.3f} V | {mirror_cell} | "
                     f"{cascode[1]:.3f} V | {cascode_cell} |")
    return "\n".join(lines)


def table(results, rows):
    lines = ["| Crossing | Corner | Supply | Temperature | Bench | Worst cell | Worst | Limit | Status |",
             "|---|---|---|---|---|---|---|---|---|"]
    for (name, corner, vdd, temp), bench, values in results:
        row = rows[FIGURES[bench][1]]
        cell, value = worst(row, values)
        limit = f"at most {row['max']}" if "max" in row else f"at least {row['min']}"
        status = "met" if all(meets(row, figure) for _, figure in flat(values)) else "missed"
        shown = f"{value:.4g} {row.get('unit', '')}".rstrip()
        lines.append(f"| {name} | {corner} | {vdd} V | {temp} C | {bench} | {cell} | "
                     f"{shown} | {limit} | {status} |")
    return "\n".join(lines)


def value_table(values):
    """One row a crossing, one column a resistor array, with the value of resistor A."""
    cells = sorted({cell for _, found in values for cell in found})
    lines = ["| Corner | Supply | Temperature | " + " | ".join(cells) + " |",
             "|---|---|---|" + "---|" * len(cells)]
    for (corner, vdd, temp), found in values:
        figures = []
        for cell in cells:
            if "A" not in found.get(cell, {}):
                raise StudyError(f"{corner}: no value of resistor A of {cell}")
            figures.append(ohms(found[cell]["A"]))
        lines.append(f"| {corner} | {vdd} V | {temp} C | " + " | ".join(figures) + " |")
    return "\n".join(lines)


def ohms(value):
    if value >= 1e6:
        return f"{value / 1e6:.4g} Mohm"
    if value >= 1e3:
        return f"{value / 1e3:.4g} kohm"
    return f"{value:.4g} ohm"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="scripts/crossings.py")
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--doc", default=DOC)
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1,
                        help="signoff sim runs at once, each single-threaded in its own folder")
    args = parser.parse_args(argv)

    rows = limits()
    try:
        cells = sweep.load(SWEEP)
        counts = {bench: expected(cells, bench) for bench in FIGURES}
    except (sweep.SizeError, StudyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    jobs = [(crossing, bench) for crossing in CROSSINGS for bench in FIGURES]
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        futures = [pool.submit(run, bench, crossing[1], crossing[2], crossing[3], args.out, counts[bench])
                   for crossing, bench in jobs]
        try:
            outcomes = [future.result() for future in futures]
        except StudyError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
    seconds = time.monotonic() - start

    results = []
    commands = []
    headrooms = []
    values = []
    for (crossing, bench), (command, figures, extra) in zip(jobs, outcomes):
        _, corner, vdd, temp = crossing
        commands.append(command)
        results.append((crossing, bench, figures))
        if bench == "mirror":
            headrooms.append(((corner, vdd, temp), extra))
        elif bench == "resistor":
            values.append(((corner, vdd, temp), extra))

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True).stdout.strip() or "unknown"
    changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                             capture_output=True, text=True).stdout.strip()
    if changes:
        commit += " with uncommitted changes"
    try:
        text = TEMPLATE.format(table=table(results, rows), headroom=headroom_table(headrooms),
                               values=value_table(values), commit=commit, runs=len(jobs),
                               jobs=args.jobs, seconds=f"{seconds:.0f}",
                               commands="\n".join(f"    {command}" for command in commands))
    except StudyError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(args.doc).write_text(text)
    print(f"wrote {args.doc}")
    return 0


TEMPLATE = """\
# Crossings of the primitive benches

This file is generated by `scripts/crossings.py` (`make crossings`); edit the script, not
the table.

The signed-off corners let res and cap follow the transistor corner (ss with high, ff with
low). The pair and mirror rows hold at 1.6, 1.8 and 1.98 V and at -20, 27 and 85 C, the
resistor row at 1.8 V over the same temperatures, and the route row at tt, 1.8 V, 27 C
only. Here every bench runs at each crossing below. The passives set against the
transistors come first (slow transistors with low res and cap, fast transistors with
high), then the cold and hot ends at the lowest supply for each skewed corner, and tt at
1.8 V, 27 C for reference. The resistor and route benches thus also run at 1.6 V and at
corners that their rows do not name.

The pair and the mirror hold no resistor or capacitor device, so the passive corners move
only models that they do not contain. The route's capacitances come from Magic's
extraction, one netlist for every corner, so its figure is the same at every crossing.
Only the resistor arrays see the passive corners.

{table}

The resistor row judges ratios only. The value of resistor A of each array at each
crossing is:

{values}

A mirror copies exactly with equal drains even when its devices leave saturation, so the
copy error alone cannot show a mirror that stops working. The mirror bench also prints
the drain-source voltage of the input branch's mirror and cascode devices (magnitudes,
for pfet too), and the least of each over all mirrors is:

{headroom}

The worst cell is the one furthest toward the limit at that crossing. The runs are
`signoff sim` on the extracted netlists with the study configuration
`signoff/crossings.toml`, which adds the two passive corners to the signed-off ones, at
commit {commit}. The {runs} runs took {seconds} s, {jobs} at a time:

{commands}
"""


if __name__ == "__main__":
    sys.exit(main())
