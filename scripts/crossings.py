"""Run the primitive benches at the crossings of the specification's ranges and write
doc/crossings.md. Outside CI: `make crossings`."""

import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

CONFIG = "signoff/crossings.toml"
OUT = "build/crossings"
DOC = "doc/crossings.md"

# crossing, the corner of the study configuration, supply, temperature
CROSSINGS = [
    ("slow n, fast p, cold", "sf", 1.6, -20),
    ("slow, cold", "ss", 1.6, -20),
    ("fast, hot, low supply", "ff", 1.6, 85),
    ("fast n, slow p, hot, low supply", "fs", 1.6, 85),
    ("slow transistors, low passives, cold", "ss_passives_low", 1.6, -20),
    ("fast transistors, high passives, hot, low supply", "ff_passives_high", 1.6, 85),
]

# bench, figure, limit and its sense, from signoff/primitives.limits.toml
FIGURES = {
    "pair": ("offset_uv", "pair_offset"),
    "mirror": ("copy_error_pct", "mirror_copy_error"),
}


class StudyError(RuntimeError):
    """A run that failed or printed what the study cannot read."""


def read_cells(text, start, pattern, what):
    """{cell: numbers} from the lines that begin with start, each after a 'cell NAME' line
    and matching pattern, whose groups are the numbers."""
    found = {}
    cell = None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("cell "):
            cell = line.split(maxsplit=1)[1]
        elif line.startswith(start):
            match = re.fullmatch(pattern, line)
            if not match or cell is None:
                raise StudyError(f"unparsed line {line!r}")
            try:
                found[cell] = tuple(float(group) for group in match.groups())
            except ValueError:
                raise StudyError(f"unparsed line {line!r}")
            cell = None
    if not found:
        raise StudyError(f"no {what} in the log")
    return found


def parse_log(text, figure):
    """{cell: value} from one bench log: 'cell NAME' followed by 'FIGURE = number'."""
    found = read_cells(text, figure, rf"{figure} = (\S+)", f"{figure} figure")
    return {cell: numbers[0] for cell, numbers in found.items()}


def parse_headroom(text):
    """{cell: (mirror VDS, cascode VDS)} from the mirror bench's headroom lines."""
    return read_cells(text, "headroom", r"headroom vds_mirror (\S+) vds_cascode (\S+)", "headroom line")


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


def worst(row, values):
    """The (cell, value) furthest on the failing side of the row's limit."""
    if not values:
        raise StudyError(f"row {row['name']}: no values")
    items = sorted(values.items())
    if "max" in row:
        return max(items, key=lambda item: item[1])
    return min(items, key=lambda item: item[1])


def run(bench, corner, vdd, temp, out):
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
    headroom = parse_headroom(text) if bench == "mirror" else None
    return " ".join(command), parse_log(text, FIGURES[bench][0]), headroom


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
        status = "met" if all(meets(row, v) for v in values.values()) else "missed"
        lines.append(f"| {name} | {corner} | {vdd} V | {temp} C | {bench} | {cell} | "
                     f"{value:.4g} {row.get('unit', '')} | {limit} | {status} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="scripts/crossings.py")
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--doc", default=DOC)
    args = parser.parse_args(argv)

    rows = limits()
    results = []
    commands = []
    headrooms = []
    try:
        for crossing in CROSSINGS:
            _, corner, vdd, temp = crossing
            for bench in FIGURES:
                command, values, headroom = run(bench, corner, vdd, temp, args.out)
                commands.append(command)
                results.append((crossing, bench, values))
                if headroom:
                    headrooms.append(((corner, vdd, temp), headroom))
    except StudyError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True).stdout.strip() or "unknown"
    text = TEMPLATE.format(table=table(results, rows), headroom=headroom_table(headrooms), commit=commit,
                           commands="\n".join(f"    {command}" for command in commands))
    Path(args.doc).write_text(text)
    print(f"wrote {args.doc}")
    return 0


TEMPLATE = """\
# Crossings of the primitive benches

This file is generated by `scripts/crossings.py` (`make crossings`); edit the script, not
the table.

The signed-off corners run every bench at 1.6, 1.8 and 1.98 V and at -20, 27 and 85 C,
with res and cap following the transistor corner (ss with high, ff with low). Here we
also set the passives against the transistors, and list the cold and hot ends at the
lowest supply for each skewed corner. The pair and the mirror hold no resistor or
capacitor device, so the passive corners move only the models of devices they do not
contain; their rows show that the figures do not change.

{table}

A mirror copies exactly with equal drains even when its devices leave saturation, so the
copy error alone cannot show a mirror that stops working. The mirror bench also prints
the drain-source voltage of the input branch's mirror and cascode devices (magnitudes,
for pfet too), and the least of each over all mirrors is:

{headroom}

The worst cell is the one furthest toward the limit at that crossing. The runs are
`signoff sim` on the extracted netlists with the study configuration
`signoff/crossings.toml`, which adds the two passive corners to the signed-off ones,
run at commit {commit} (uncommitted changes are not recorded):

{commands}
"""


if __name__ == "__main__":
    sys.exit(main())
