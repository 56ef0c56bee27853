"""Run the primitive benches and the OTA's ac and op benches at the crossings of the
specification's ranges and write doc/crossings.md. Outside CI: `make crossings`."""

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

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "design" / "ota_fc"))

import check  # noqa: E402

CONFIG = "signoff/crossings.toml"
OTA_CONFIG = "signoff/ota_crossings.toml"
OTA_LIMITS = "signoff/ota.limits.toml"
SIZES = "design/ota_fc/sizes.toml"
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

# the OTA's figures and their rows in signoff/ota.limits.toml; op has no row
AC_FIGURES = {"gain_db": "dc_gain", "gbw_mhz": "gbw"}
OTA_BENCHES = ("ac", "op")

# at DC no device of a cell fed from one supply sees more than that supply across it;
# 0.1 V leaves room for solver tolerance
RAIL_SLACK = 0.1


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


def split_pairs(cells):
    """Names of the pairs with a source for each half."""
    names = [cell.name for cell in cells if isinstance(cell, sweep.KINDS["pair"]) and cell.split]
    if not names:
        raise StudyError("the sweep has no pair with split sources")
    return names


def only(values, names):
    """The values of the named cells; every one of them must be there."""
    missing = [name for name in names if name not in values]
    if missing:
        raise StudyError(f"no figures of {', '.join(missing)}")
    return {name: values[name] for name in names}


def sized_devices(path=SIZES):
    names = [device["name"] for device in tomllib.loads(Path(path).read_text()).get("device", [])]
    if not names:
        raise StudyError(f"{path} names no device")
    return names


def parse_ac(text):
    """{figure: value} of the ac bench's gain and GBW, each printed exactly once."""
    try:
        return check.figures(text, AC_FIGURES)
    except check.CheckError as error:
        raise StudyError(f"ac log: {error}") from None


def parse_op(text, devices):
    """({device: (VDS - VDSsat, current uA)}, supply uA) of the op bench, which must show
    every device of the sizes and no other."""
    try:
        margins, supply = check.parse_op(text)
    except check.CheckError as error:
        raise StudyError(str(error)) from None
    if set(margins) != set(devices):
        missing = sorted(set(devices) - set(margins))
        extra = sorted(set(margins) - set(devices))
        raise StudyError(f"op log: missing {missing or 'none'}, not in the sizes {extra or 'none'}")
    return margins, supply


def beyond_rails(text, vdd):
    """(device, |VDS|) of every device whose drain-source voltage exceeds the supply,
    greatest first. Any such device means ngspice settled on a false solution."""
    try:
        shown = check.parse_show(text, ("id", "vds", "vdsat"))
    except check.CheckError as error:
        raise StudyError(f"op log: {error}") from None
    found = [(name, abs(values["vds"])) for name, (_, values) in sorted(shown.items())
             if abs(values["vds"]) > vdd + RAIL_SLACK]
    return sorted(found, key=lambda item: -item[1])


def dc_path(text):
    """How ngspice reached the operating point: Newton alone, or the last stepping
    method that completed."""
    path = "Newton"
    for line in text.splitlines():
        match = re.fullmatch(r"Note: (\w+(?: gmin)?) stepping completed", line.strip())
        if match:
            path = f"{match.group(1).lower()} stepping"
    return path


def least_margin(margins):
    """(device, (margin, current)) of the device closest to leaving saturation."""
    try:
        return check.least(margins)
    except check.CheckError as error:
        raise StudyError(str(error)) from None


def verdict(output, returncode, bench):
    """The rows that signoff sim reports missed. A run that printed no figures for its
    bench, or failed with no row missed, has voided."""
    printed = [line for line in output.splitlines() if line.startswith(f"{bench} ")]
    if len(printed) != 1:
        raise StudyError(f"{bench}: {len(printed)} result lines from signoff sim")
    figures = printed[0].split(": ", 1)
    if len(figures) != 2 or not re.match(r"\w+=\S", figures[1]):
        raise StudyError(f"voided: {printed[0]}")
    missed = set(re.findall(r"^row (\w+), missed", output, re.MULTILINE))
    if returncode != 0 and not missed:
        raise StudyError(f"{bench}: signoff sim failed (exit {returncode}) with no row missed")
    return missed


def run(config, bench, corner, vdd, temp, out):
    """One signoff sim run in a folder of its own; the command and the run log. A run that
    voided stops the study; a missed row is the study's to report."""
    folder = Path(out) / f"{bench}_{corner}"
    command = ["signoff", "sim", config, bench, "--corner", corner, "--at", f"vdd={vdd}",
               "--at", f"temp={temp}", "-j", "1", "--out", str(folder)]
    result = subprocess.run(command, capture_output=True, text=True)
    shown = " ".join(command)
    try:
        verdict(result.stdout, result.returncode, bench)
    except StudyError as error:
        raise StudyError(f"{shown}: {error}\n{result.stdout[-2000:]}{result.stderr[-2000:]}") from None
    logs = sorted(folder.glob(f"spec/{bench}/*/run.log"))
    if len(logs) != 1:
        raise StudyError(f"{folder}: expected one run log, found {len(logs)}")
    return shown, logs[0].read_text()


def primitive(bench, crossing, out, counts):
    """The figures of one primitive bench at one crossing, with the headroom of a mirror
    run or the values of a resistor run."""
    _, corner, vdd, temp = crossing
    command, text = run(CONFIG, bench, corner, vdd, temp, out)
    figures = parse_log(text, FIGURES[bench][0])
    check_counts(figures, counts, bench)
    extra = {"mirror": parse_headroom, "resistor": parse_values}.get(bench, lambda text: None)(text)
    return command, figures, extra


def ota(bench, crossing, out, devices):
    """The gain and GBW of an ac run, or of an op run the margins, the supply current, the
    devices beyond the rails and the way ngspice found the operating point."""
    _, corner, vdd, temp = crossing
    command, text = run(OTA_CONFIG, bench, corner, vdd, temp, out)
    if bench == "ac":
        found = parse_ac(text)
    else:
        margins, supply = parse_op(text, devices)
        found = margins, supply, beyond_rails(text, vdd), dc_path(text)
    return command, found, None


def headroom_table(headrooms):
    lines = ["| Corner | Supply | Temperature | Least mirror VDS | Cell | Least cascode VDS | Cell |",
             "|---|---|---|---|---|---|---|"]
    for (corner, vdd, temp), values in headrooms:
        mirror_cell, mirror = least(values, 0)
        cascode_cell, cascode = least(values, 1)
        lines.append(f"| {corner} | {vdd} V | {temp} C | {mirror[0]:.3f} V | {mirror_cell} | "
                     f"{cascode[1]:.3f} V | {cascode_cell} |")
    return "\n".join(lines)


def limit(row):
    return f"at most {row['max']}" if "max" in row else f"at least {row['min']}"


def table(results, rows):
    """One line for every (crossing, what, row name, {cell: values})."""
    lines = ["| Crossing | Corner | Supply | Temperature | Cells | Worst cell | Worst | Limit | Status |",
             "|---|---|---|---|---|---|---|---|---|"]
    for (name, corner, vdd, temp), what, row_name, values in results:
        row = rows[row_name]
        cell, value = worst(row, values)
        status = "met" if all(meets(row, figure) for _, figure in flat(values)) else "missed"
        shown = f"{value:.4g} {row.get('unit', '')}".rstrip()
        lines.append(f"| {name} | {corner} | {vdd} V | {temp} C | {what} | {cell} | "
                     f"{shown} | {limit(row)} | {status} |")
    return "\n".join(lines)


def ota_status(rows, figures, margin, device):
    """'met', or what was missed: a row, or a device below its VDSsat."""
    missed = [row for figure, row in AC_FIGURES.items() if not meets(rows[row], figures[figure])]
    if margin < 0:
        missed.append(f"{device} below VDSsat")
    return "met" if not missed else "missed: " + ", ".join(missed)


def ota_table(results, rows):
    """One line a crossing from its ac figures and its op margins, supply current, false
    solution if any and the way ngspice found the operating point."""
    gain_row, gbw_row = (rows[AC_FIGURES[figure]] for figure in ("gain_db", "gbw_mhz"))
    lines = [f"| Crossing | Corner | Supply | Temperature | Gain ({limit(gain_row)} dB) | "
             f"GBW ({limit(gbw_row)} MHz) | Least VDS - VDSsat | Device | Supply current | "
             f"Op point found by | Status |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for (name, corner, vdd, temp), figures, (margins, supply, beyond, path) in results:
        if beyond:
            device, vds = beyond[0]
            margin_shown, device_shown = "none", "none"
            status = f"void: false operating point, {device} at {vds:.3g} V across drain and source"
        else:
            device, (margin, _) = least_margin(margins)
            margin_shown, device_shown = f"{margin * 1e3:.1f} mV", device
            status = ota_status(rows, figures, margin, device)
        lines.append(f"| {name} | {corner} | {vdd} V | {temp} C | {figures['gain_db']:.1f} dB | "
                     f"{figures['gbw_mhz']:.3g} MHz | {margin_shown} | {device_shown} | "
                     f"{supply:.2f} uA | {path} | {status} |")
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
    parser.add_argument("-j", "--jobs", type=int, default=len(os.sched_getaffinity(0)),
                        help="signoff sim runs at once, each single-threaded in its own folder "
                             "(default: the cores this process may use)")
    args = parser.parse_args(argv)

    rows = limits()
    ota_rows = limits(OTA_LIMITS)
    try:
        cells = sweep.load(SWEEP)
        counts = {bench: expected(cells, bench) for bench in FIGURES}
        split = split_pairs(cells)
        devices = sized_devices()
    except (sweep.SizeError, StudyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # every bench at every crossing, side by side
    jobs = [(crossing, bench) for crossing in CROSSINGS for bench in (*FIGURES, *OTA_BENCHES)]
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        futures = [pool.submit(primitive, bench, crossing, args.out, counts[bench]) if bench in FIGURES
                   else pool.submit(ota, bench, crossing, args.out, devices)
                   for crossing, bench in jobs]
        outcomes = []
        errors = []
        for (crossing, bench), future in zip(jobs, futures):
            try:
                outcomes.append(future.result())
            except StudyError as error:
                errors.append(f"{bench} at {crossing[1]}: {error}")
    seconds = time.monotonic() - start
    if errors:
        print("error: " + "\n\nerror: ".join(errors), file=sys.stderr)
        return 1

    # the tables
    results = []
    commands = []
    headrooms = []
    values = []
    ac = {}
    op = {}
    for (crossing, bench), (command, figures, extra) in zip(jobs, outcomes):
        _, corner, vdd, temp = crossing
        commands.append(command)
        if bench == "ac":
            ac[crossing] = figures
            continue
        if bench == "op":
            op[crossing] = figures
            continue
        try:
            row = FIGURES[bench][1]
            results.append((crossing, bench, row, figures))
            if bench == "pair":
                results.append((crossing, "pair, split sources", row, only(figures, split)))
        except StudyError as error:
            print(f"error: {bench} at {corner}: {error}", file=sys.stderr)
            return 1
        if bench == "mirror":
            headrooms.append(((corner, vdd, temp), extra))
        elif bench == "resistor":
            values.append(((corner, vdd, temp), extra))
    amplifier = [(crossing, ac[crossing], op[crossing]) for crossing in CROSSINGS]

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True).stdout.strip() or "unknown"
    changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                             capture_output=True, text=True).stdout.strip()
    if changes:
        commit += " with uncommitted changes"
    try:
        text = TEMPLATE.format(table=table(results, rows), headroom=headroom_table(headrooms),
                               values=value_table(values), ota=ota_table(amplifier, ota_rows),
                               split=", ".join(f"`{name}`" for name in split), commit=commit,
                               runs=len(jobs), jobs=args.jobs, seconds=f"{seconds:.0f}",
                               commands="\n".join(f"    {command}" for command in commands))
    except StudyError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(args.doc).write_text(text)
    print(f"wrote {args.doc}")

    # a false operating point is written down, but the study fails
    false = [(crossing[1], op[crossing][2][0]) for crossing in CROSSINGS if op[crossing][2]]
    for corner, (device, vds) in false:
        print(f"error: op at {corner}: false operating point, {device} at {vds:.3g} V across "
              f"drain and source", file=sys.stderr)
    return 1 if false else 0


TEMPLATE = """\
# Crossings of the specification's ranges

This file is generated by `scripts/crossings.py` (`make crossings`); edit the script, not
the tables.

The signed-off corners let res and cap follow the transistor corner (ss with high, ff with
low). Here the primitive benches and the OTA's `ac` and `op` benches run at seven
crossings. The passives set against the transistors come first (slow transistors with
low res and cap, fast transistors with high), then the cold and hot ends at the lowest
supply for each skewed corner, and tt at 1.8 V, 27 C for reference. The study
configurations `signoff/crossings.toml` (primitives) and `signoff/ota_crossings.toml`
(OTA) include the signed-off ones and add the two passive corners. signoff maps
`res = "low"` to the kit's `parameters_res_low.spice` and `cap = "low"` to
`parameters_cap_low.spice`, with `rescap/res_low__cap_low.spice` and its linear twin, and
likewise for high. A corner that names neither gets the typical files.

## Primitives

The pair and mirror rows hold at 1.6, 1.8 and 1.98 V and at -20, 27 and 85 C, the
resistor row at 1.8 V over the same temperatures, and the route row at tt, 1.8 V, 27 C
only. The resistor and route benches thus also run here at 1.6 V and at corners that
their rows do not name. The pairs with split sources are part of the pair bench and get
a line of their own, because the OTA's common-mode feedback uses them:
{split}.

The pair and the mirror hold no resistor or capacitor device, so the passive corners move
only models that they do not contain. The split pairs' 0.8 Mohm source resistor is a
bench element, not a kit device, so it does not follow the passive corner either. The
route's capacitances come from Magic's extraction, one netlist for every corner, so its
figure is the same at every crossing. Only the resistor arrays see the passive corners.

{table}

The worst cell is the one furthest toward the limit at that crossing. The resistor row
judges ratios only. The value of resistor A of each array at each crossing is:

{values}

A mirror copies exactly with equal drains even when its devices leave saturation, so the
copy error alone cannot show a mirror that stops working. The mirror bench also prints
the drain-source voltage of the input branch's mirror and cascode devices (magnitudes,
for pfet too), and the least of each over all mirrors is:

{headroom}

## OTA

The OTA runs on its xschem simulation netlist, with the junction areas and perimeters of
every device, as in its sign-off. Its `dc_gain` and `gbw` rows hold
at every combination of 1.6, 1.8 and 1.98 V with -20, 27 and 85 C at each signed-off
corner, so the new points for these two rows are the two passive corners. The CMFB
resistors are xhigh-poly devices of the kit, so unlike the primitives the OTA sees the
resistor corner move there (it holds no kit capacitor).

The op bench is judged by no row. It gives the least margin VDS - VDSsat (VSD - VSDsat
for p devices) over every device of `design/ota_fc/sizes.toml`, and the current into
VDD, which includes the 0.5 uA reference because the bench's IREF source hangs from
VDD. The supply row (12 uA) is stated at tt, 1.8 V only, so the current is given here
for information. The status names each missed row and any device below its VDSsat.

{ota}

The op bench is not in `signoff/ota.toml`, so the study configuration lists it. It
starts Newton from the outputs at VCM, as the ac bench does, and the last column but one
says how ngspice then reached the operating point. Before it had that start, the run at
fs, 1.6 V, 85 C settled on a false point with the CMFB resistor strings hundreds of volts
outside the rails. A device with more than the supply plus 0.1 V across drain and source
means such a false solution, which no circuit fed from one supply can reach at DC. Such a
crossing is void, its margin is not given, and the study fails after writing this file.

A run that printed no figures, or failed without a missed row, has voided and stops the
study. The study reads each row's status from the figures themselves.

## Runs

The {runs} runs were made at commit {commit} and took {seconds} s, {jobs} at a time,
each `signoff sim` single-threaded in a folder of its own. The primitives run on the
extracted netlists and the OTA on its schematic:

{commands}
"""


if __name__ == "__main__":
    sys.exit(main())
