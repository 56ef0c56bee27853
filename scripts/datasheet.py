"""Writes doc/ota_fc_datasheet.md from the CACE run in build/cace/runs and the values of
the last `make ota-signoff`; `make datasheet` makes both first."""

import argparse
import csv
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from crosscheck import PAIRS, RUNS, CrosscheckError, read_conditions, read_result, run_folder  # noqa: E402

LIMITS = ROOT / "signoff" / "ota.limits.toml"
CONFIG = ROOT / "signoff" / "ota.toml"
VALUES = ROOT / "build" / "signoff" / "ota" / "spec" / "values.csv"
DOC = ROOT / "doc" / "ota_fc_datasheet.md"

# The Monte Carlo row's figure is the share of passing samples; CACE runs the nominal
# sample, and its figure for the row is that sample's swing.
STAND_IN = {"mc.pass": "mc.swing_vpp"}


def typical_pair(row):
    """The crosscheck pair whose bench figure is the row's, or None where CACE has none."""
    wanted = STAND_IN.get(row["figure"], row["figure"])
    return next((pair for pair in PAIRS if f"{pair.bench}.{pair.figure}" == wanted), None)


class DatasheetError(RuntimeError):
    """An input that the datasheet cannot be written from."""


def load_rows(paths=(LIMITS, CONFIG)):
    """The specification's rows, then the project's own rows of its configuration."""
    rows = []
    for path in paths:
        try:
            found = tomllib.loads(Path(path).read_text()).get("spec", [])
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DatasheetError(f"{path}: {error}")
        for row in found:
            if "name" not in row or ("min" in row) == ("max" in row):
                raise DatasheetError(f"{path}: a row needs a name and one of min and max: {row}")
        rows += found
    if not rows:
        raise DatasheetError(f"no rows in {', '.join(str(path) for path in paths)}")
    return rows


def load_values(path=VALUES):
    """{row: [(where, value, unit)]} from signoff's values.csv."""
    found = {}
    try:
        with Path(path).open(newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
                raise DatasheetError(f"{path}: no row, where, value and unit columns")
            for line in reader:
                try:
                    value = float(line["value"])
                except (TypeError, ValueError):
                    raise DatasheetError(f"{path}: unparsed value {line['value']!r} of {line['row']}")
                if not math.isfinite(value):
                    raise DatasheetError(f"{path}: {line['row']} at {line['where']} is {line['value']}")
                found.setdefault(line["row"], []).append((line["where"], value, line["unit"]))
    except OSError as error:
        raise DatasheetError(f"{path}: {error}; run make ota-signoff")
    if not found:
        raise DatasheetError(f"{path}: no values")
    return found


def worst(row, values):
    """(where, value) furthest toward the row's limit; the first of equal ones."""
    if not values:
        raise DatasheetError(f"row {row['name']}: no values")
    pick = max if "max" in row else min
    best = pick(value for _, value, _ in values)
    return next((where, value) for where, value, _ in values if value == best)


def meets(row, value):
    return value <= row["max"] if "max" in row else value >= row["min"]


def limit_text(row):
    unit = row.get("unit", "")
    return (f"at most {row['max']:g} {unit}" if "max" in row else f"at least {row['min']:g} {unit}").rstrip()


def figure(value):
    return f"{value:.4g}"


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True).stdout.strip() or "unknown"
    changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True).stdout.strip()
    return head + (" with uncommitted changes" if changes else "")


def place(where):
    """'fs, 85 C, 1.6 V' from signoff's 'fs temp=85 vdd=1.6', a row's other parameters after
    it ('ramp 10u' from 'ramp=10u'), and what follows them."""
    match = re.fullmatch(r"(\S+)((?: (?!temp=|vdd=)\w+=\S+)*) temp=(\S+) vdd=([^ ,]+)(.*)", where)
    if not match:
        return where
    corner, extra, temp, vdd, rest = match.groups()
    parameters = "".join(f", {name} {value}" for name, value in re.findall(r" (\w+)=(\S+)", extra))
    return f"{corner}, {temp} C, {vdd} V{parameters}{rest}"


def point(conditions):
    text = f"{conditions['corner']}, {conditions['temperature']} C, {conditions['vdd']} V"
    return text + (f", seed {conditions['seed']}" if "seed" in conditions else "")


def specification_table(rows, values, run):
    lines = ["| Row | Limit | Typical (CACE) | At | Worst (signoff) | At | Range | Status |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        name, unit = row["name"], row.get("unit", "")
        pair = typical_pair(row)
        if pair:
            typical = f"{figure(read_result(run, pair.parameter, pair.result) * pair.scale)} {unit}".rstrip()
            typical_at = point(read_conditions(run, pair.parameter))
            if row["figure"] in STAND_IN:
                typical = f"swing {typical} Vpp, nominal sample"
        else:
            typical, typical_at = "not measured", ""
        found = values.get(name, [])
        if not found:
            if not row.get("stretch"):
                raise DatasheetError(f"row {name}: no value in signoff's values")
            lines.append(f"| {name} | {limit_text(row)} | {typical} | {typical_at} | not measured | | | "
                         f"open (stretch) |")
            continue
        where, value = worst(row, found)
        numbers = [number for _, number, _ in found]
        status = "met on the schematic" if all(meets(row, number) for number in numbers) else "missed"
        if row.get("stretch"):
            status += " (stretch)"
        spread = (f"{figure(min(numbers))} to {figure(max(numbers))}, {len(numbers)} points" if len(numbers) > 1
                  else "one point")
        lines.append(f"| {name} | {limit_text(row)} | {typical} | {typical_at} | "
                     f"{figure(value)} {unit}".rstrip() + f" | {place(where)} | {spread} | {status} |")
    return "\n".join(lines)


def write(rows, values, run, revision):
    return TEMPLATE.format(run=run.name, commit=revision, table=specification_table(rows, values, run))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="scripts/datasheet.py")
    parser.add_argument("--runs", default=str(RUNS))
    parser.add_argument("--values", default=str(VALUES))
    parser.add_argument("--doc", default=str(DOC))
    args = parser.parse_args(argv)
    try:
        text = write(load_rows(), load_values(args.values), run_folder(args.runs), commit())
    except (DatasheetError, CrosscheckError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(args.doc).write_text(text)
    print(f"wrote {args.doc}")
    return 0


TEMPLATE = """\
Generated by scripts/datasheet.py from CACE run {run} and the values of `make ota-signoff`, both made by `make datasheet` at commit {commit}; edit the script, not this file.

# ota_fc datasheet

The fully differential folded-cascode OTA with continuous-time CMFB, 2 pF on each output,
on its xschem schematic (the simulation netlist, with junction areas and perimeters).
Every figure below was made by `make datasheet` at commit {commit}. The typical column is
CACE's measurement with the testbenches of `cace/templates/` (run {run}); the worst
column and the range are signoff's, over every corner, supply and temperature of the row
(`make ota-signoff`, its `spec/values.csv`). `make crosscheck` holds each CACE figure
to the plain ngspice bench at the same point.

{table}

The Monte Carlo row's typical entry is the differential swing of the nominal sample at
1.6 V, with the swing defined as in the row. The rejection rows' typical entries are one
mismatch sample, drawn with seed 7 at tt. The area row waits for the layout.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | inout | supply, 1.6 to 1.98 V |
| VSS | inout | ground |
| INP, INN | in | differential input |
| OUTP, OUTN | out | differential output |
| SENSEP, SENSEN | in | CMFB sense, tied to OUTP and OUTN |
| VCM | in | output common-mode reference, VDD/2 |
| IREF | in | 0.5 uA reference current into the pin |
"""


if __name__ == "__main__":
    sys.exit(main())
