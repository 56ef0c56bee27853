"""Every CACE figure of ota_fc against the plain ngspice bench at the point CACE ran it;
`make crosscheck` after `make cace`."""

import argparse
import csv
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "design" / "ota_fc"))

from check import CheckError, figures  # noqa: E402

RUNS = ROOT / "build" / "cace" / "runs"
CACE_NETLIST = ROOT / "build" / "cace" / "netlist" / "schematic" / "ota_fc.spice"
NETLIST = ROOT / "build" / "xschem" / "ota_fc_sim.spice"
OUT = ROOT / "build" / "crosscheck"
REPORT = OUT / "crosscheck.md"

# ratios within 2%, logarithmic figures within 0.5 dB or 2 degrees
TOLERANCE = {"ratio": 0.02, "dB": 0.5, "degrees": 2.0}


@dataclass(frozen=True)
class Pair:
    parameter: str
    result: str
    scale: float  # from CACE's SI value to the bench's unit
    bench: str
    figure: str
    kind: str
    unit: str


PAIRS = [
    Pair("open_loop", "gain_db", 1, "ac", "gain_db", "dB", "dB"),
    Pair("open_loop", "gbw", 1e-6, "ac", "gbw_mhz", "ratio", "MHz"),
    Pair("loop_gain", "pm_dm", 1, "loop", "pm_dm_deg", "degrees", "deg"),
    Pair("loop_gain", "pm_cm", 1, "loop", "pm_cm_deg", "degrees", "deg"),
    Pair("noise", "vn", 1e6, "noise", "vn_in_uvrms", "ratio", "uVrms"),
    Pair("supply_current", "idd", 1e6, "supply", "idd_ua", "ratio", "uA"),
    Pair("swing", "swing", 1, "mc", "swing_vpp", "ratio", "Vpp"),
    Pair("rejection", "cmrr", 1, "rejection", "cmrr_db", "dB", "dB"),
    Pair("rejection", "psrr", 1, "rejection", "psrr_db", "dB", "dB"),
    Pair("distortion", "thd", 100, "thd", "thd_pct", "ratio", "%"),
]


class CrosscheckError(RuntimeError):
    """A CACE result or a bench run that cannot be read."""


def agree(kind, first, second):
    """True when two figures agree within the kind's tolerance, whichever comes first. A
    ratio is taken against the smaller magnitude, and figures of opposite sign or zero
    never agree as ratios."""
    if kind not in TOLERANCE:
        raise CrosscheckError(f"no tolerance for {kind!r}")
    if not (math.isfinite(first) and math.isfinite(second)):
        return False
    if kind == "ratio":
        if first * second <= 0:
            return False
        return abs(first - second) <= TOLERANCE[kind] * min(abs(first), abs(second))
    return abs(first - second) <= TOLERANCE[kind]


def difference(kind, first, second):
    """The difference as the tolerance counts it: a fraction for ratios, else the unit's."""
    if kind == "ratio":
        smaller = min(abs(first), abs(second))
        return abs(first - second) / smaller if smaller else math.inf
    return abs(first - second)


def run_folder(runs=RUNS):
    """The one CACE run under runs; make cace empties the folder first."""
    found = sorted(path for path in Path(runs).glob("RUN_*") if path.is_dir())
    if len(found) != 1:
        raise CrosscheckError(f"{runs}: {len(found)} CACE runs, expected exactly one")
    return found[0]


def read_result(run, parameter, result):
    """CACE's value of one result of one parameter, from its simulation summary."""
    path = run / "parameters" / parameter / "simulation_summary.csv"
    if not path.is_file():
        raise CrosscheckError(f"{path}: no simulation summary; did CACE run {parameter}?")
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if len(rows) != 2:
        raise CrosscheckError(f"{path}: {len(rows) - 1} runs, expected one")
    header, values = rows
    if result not in header or len(values) != len(header):
        raise CrosscheckError(f"{path}: no column {result!r} in {header}")
    text = values[header.index(result)]
    try:
        value = float(text)
    except ValueError:
        raise CrosscheckError(f"{path}: unparsed {result} {text!r}")
    if not math.isfinite(value):
        raise CrosscheckError(f"{path}: {result} is {text}")
    return value


def read_conditions(run, parameter):
    """{condition: value} of the parameter's one simulation."""
    path = run / "parameters" / parameter / "run_0" / "conditions.yaml"
    try:
        conditions = yaml.safe_load(path.read_text())
    except (OSError, yaml.YAMLError) as error:
        raise CrosscheckError(f"{path}: {error}")
    if not isinstance(conditions, dict):
        raise CrosscheckError(f"{path}: no conditions")
    for key in ("corner", "temperature", "vdd"):
        if key not in conditions:
            raise CrosscheckError(f"{path}: no {key}")
    return conditions


def same_netlist(first, second):
    """True when two xschem netlists hold the same lines, apart from comments."""
    def lines(path):
        return [line for line in Path(path).read_text().splitlines() if not line.startswith("**")]
    return lines(first) == lines(second)


def deck(bench, conditions, kit):
    """The bench at CACE's conditions: the kit's library section, the temperature, the
    supply and, for a mismatch sample, its seed."""
    library = Path(kit) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    title, body = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n", 1)
    header = [f".lib {library} {conditions['corner']}", f".temp {conditions['temperature']}",
              f".param vdd={conditions['vdd']}"]
    if "seed" in conditions:
        header.append(f".option seed={conditions['seed']}")
    header.append(".include ota_fc.spice")
    return "\n".join([title] + header + [body])


def simulate(bench, conditions, kit, out, netlist):
    folder = Path(out) / bench
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ota_fc.spice").write_text(Path(netlist).read_text())
    (folder / "run.sp").write_text(deck(bench, conditions, kit))

    # the kit's start-up file, as CACE and signoff use it: its ngbehavior=hsa draws other
    # mismatch samples than ngspice's default mode for the same seed
    spinit = Path(kit) / "sky130A" / "libs.tech" / "ngspice" / "spinit"
    if not spinit.is_file():
        raise CrosscheckError(f"no {spinit}")
    (folder / ".spiceinit").write_text(spinit.read_text())
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=900)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise CrosscheckError(f"{bench}: ngspice did not run: {error}")
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise CrosscheckError(f"{bench}: ngspice exited {result.returncode}, see {folder / 'run.log'}")
    return result.stdout


def compare(pairs, cace, bench):
    """Table rows (pair, CACE figure, bench figure, difference, agrees) for every pair;
    cace and bench map (parameter, result) and (bench, figure) to values."""
    rows = []
    for pair in pairs:
        if (pair.parameter, pair.result) not in cace:
            raise CrosscheckError(f"no CACE result {pair.parameter}.{pair.result}")
        if (pair.bench, pair.figure) not in bench:
            raise CrosscheckError(f"no bench figure {pair.bench}.{pair.figure}")
        first = cace[(pair.parameter, pair.result)] * pair.scale
        second = bench[(pair.bench, pair.figure)]
        rows.append((pair, first, second, difference(pair.kind, first, second), agree(pair.kind, first, second)))
    return rows


def report(rows, run, conditions):
    lines = ["| CACE result | CACE | Bench figure | ngspice | Difference | Tolerance | At | Agrees |",
             "|---|---|---|---|---|---|---|---|"]
    for pair, first, second, gap, agrees in rows:
        shown = f"{100 * gap:.3g}%" if pair.kind == "ratio" else f"{gap:.3g} {pair.unit}"
        tolerance = (f"{100 * TOLERANCE['ratio']:g}%" if pair.kind == "ratio"
                     else f"{TOLERANCE[pair.kind]:g} {pair.unit}")
        point = conditions[pair.parameter]
        at = f"{point['corner']}, {point['temperature']} C, {point['vdd']} V"
        if "seed" in point:
            at += f", seed {point['seed']}"
        lines.append(f"| {pair.parameter}.{pair.result} | {first:.5g} {pair.unit} | {pair.bench}.{pair.figure} | "
                     f"{second:.5g} {pair.unit} | {shown} | {tolerance} | {at} | {'yes' if agrees else 'no'} |")
    return f"CACE run {run.name} against plain ngspice runs of benches/\n\n" + "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="scripts/crosscheck.py")
    parser.add_argument("--runs", default=str(RUNS))
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("-j", "--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)
    kit = os.environ.get("PDK_ROOT", "/opt/pdk")

    try:
        run = run_folder(args.runs)
        if not NETLIST.is_file() or not CACE_NETLIST.is_file():
            raise CrosscheckError(f"need {NETLIST.relative_to(ROOT)} and {CACE_NETLIST.relative_to(ROOT)}")
        if not same_netlist(NETLIST, CACE_NETLIST):
            raise CrosscheckError(f"CACE simulated another netlist than {NETLIST.relative_to(ROOT)}")
        cace = {(pair.parameter, pair.result): read_result(run, pair.parameter, pair.result) for pair in PAIRS}
        conditions = {pair.parameter: read_conditions(run, pair.parameter) for pair in PAIRS}
        benches = {}
        for pair in PAIRS:
            point = {key: conditions[pair.parameter][key] for key in ("corner", "temperature", "vdd", "seed")
                     if key in conditions[pair.parameter]}
            if benches.setdefault(pair.bench, point) != point:
                raise CrosscheckError(f"{pair.bench}: CACE ran its figures at two points")
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            logs = dict(zip(benches, pool.map(lambda item: simulate(item[0], item[1], kit, args.out, NETLIST),
                                              benches.items())))
        bench = {}
        for pair in PAIRS:
            bench[(pair.bench, pair.figure)] = figures(logs[pair.bench], [pair.figure])[pair.figure]
        rows = compare(PAIRS, cace, bench)
    except (CrosscheckError, CheckError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    text = report(rows, run, conditions)
    Path(args.out).mkdir(parents=True, exist_ok=True)
    (Path(args.out) / REPORT.name).write_text(text)
    print(text)
    misses = [row for row in rows if not row[4]]
    for pair, first, second, _, _ in misses:
        print(f"miss: {pair.parameter}.{pair.result} {first:.5g} against {pair.bench}.{pair.figure} {second:.5g}",
              file=sys.stderr)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
