"""A plain operating point of the OTA in unity-gain feedback, with no nodeset, at tt, 27 C,
1.6 and 1.8 V and on 40 mismatch samples at 1.6 V, for the schematic as it is and as it was at an
earlier commit; writes doc/reports/op_probe.md. Outside CI: `make op-probe`."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/ota_probe.toml"
OUT = ROOT / "build" / "probe"
DOC = ROOT / "doc" / "reports" / "op_probe.md"
NETLIST = "build/xschem/ota_fc_sim.spice"
VDD = 1.6
NOMINAL = (1.6, 1.8)
SAMPLES = 40
FIGURES = ("out_cm_mv", "offset_mv", "vbp", "vcn", "iref_pin", "cmfb", "tail")
# a state counts as live within 50 mV of VCM, and as railed within 0.1 V of a rail
CM_LIMIT_MV = 50
RAIL = 0.1


class ProbeError(RuntimeError):
    """A run that could not be made or read."""


def export(commit, folder):
    """The simulation netlist of the schematic at commit, exported as `make netlist` does."""
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("ota_fc.sch", "ota_fc.sym"):
        shown = subprocess.run(["git", "show", f"{commit}:xschem/{name}"], cwd=ROOT, capture_output=True, text=True)
        if shown.returncode != 0:
            raise ProbeError(f"git show {commit}:xschem/{name}: {shown.stderr.strip()}")
        (folder / name).write_text(shown.stdout)
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, HOME=str(home))
    result = subprocess.run(["xschem", "--rcfile", str(ROOT / "xschem" / "xschemrc"), "-q", "-x", "--tcl",
                             "set top_is_subckt 1; set undo_type memory", "-n", "-s", "-o", str(folder),
                             "-N", "ota_fc_sim.spice", "ota_fc.sch"], cwd=folder, capture_output=True, text=True,
                            env=environment)
    netlist = folder / "ota_fc_sim.spice"
    if result.returncode != 0 or ".subckt ota_fc " not in (netlist.read_text() if netlist.is_file() else ""):
        raise ProbeError(f"xschem wrote no netlist of {commit}: {result.stdout[-500:]}{result.stderr[-500:]}")
    return netlist.relative_to(ROOT)


def run(netlist, out, samples, jobs, vdd=VDD):
    """signoff sim of the probe at tt and one supply; the run logs, one a sample."""
    if out.exists():
        shutil.rmtree(out)
    command = ["signoff", "sim", CONFIG, "op_probe", "--schematic", "--corner", "tt", "--at", f"vdd={vdd}",
               "-j", str(jobs), "--out", str(out.relative_to(ROOT)), "-D", f"netlist={netlist}"]
    if samples:
        command += ["--samples", str(samples)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    logs = sorted(out.glob("spec/op_probe/*/run.log"))
    if len(logs) != max(1, samples):
        raise ProbeError(f"{' '.join(command)}: {len(logs)} run logs\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return " ".join(command), logs


def path(text):
    """How ngspice reached the operating point, or why it did not."""
    if "out of range for ^" in text:
        return "void: resistor model overflow"
    if re.search(r"^Error", text, re.MULTILINE):
        return "void: " + re.search(r"^Error.*$", text, re.MULTILINE).group(0)
    if "Transient op finished successfully" in text:
        return "transient op"
    if "Source stepping completed" in text:
        return "source stepping"
    if re.search(r"gmin stepping completed", text):
        return "gmin stepping"
    return "Newton"


def figures(text):
    found = {}
    for name in FIGURES:
        values = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if len(values) != 1:
            raise ProbeError(f"{len(values)} lines of {name}")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise ProbeError(f"unparsed {name} = {values[0]}")
    return found


def state(found, vdd):
    """The state the operating point settled on."""
    half = 1000 * vdd / 2
    cm = found["out_cm_mv"]
    if abs(cm) <= CM_LIMIT_MV and found["vbp"] < vdd - RAIL:
        return "live"
    if cm >= half - 1000 * RAIL:
        return "outputs at VDD"
    if cm <= -half + 1000 * RAIL and found["vbp"] >= vdd - RAIL:
        return "dead bias, outputs at VSS"
    return "other"


def classify(log, vdd):
    text = log.read_text()
    how = path(text)
    if how.startswith("void"):
        return how, None, None
    found = figures(text)
    return how, state(found, vdd), found


def tally(results):
    counts = {}
    for how, where, _ in results:
        key = how if where is None else f"{where}, by {how}"
        counts[key] = counts.get(key, 0) + 1
    return ", ".join(f"{count} {key}" for key, count in sorted(counts.items(), key=lambda item: (-item[1], item[0])))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="scripts/op_probe.py")
    parser.add_argument("--before", default="1722261", help="the commit to compare with")
    parser.add_argument("--doc", default=str(DOC))
    parser.add_argument("-j", "--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    try:
        designs = [(f"before, at {args.before}", export(args.before, OUT / "before")),
                   (f"after, at {commit}", Path(NETLIST))]
        lines = []
        commands = []
        for label, netlist in designs:
            folder = "before" if label.startswith("before") else "after"
            for vdd, samples in [(vdd, 0) for vdd in NOMINAL] + [(VDD, SAMPLES)]:
                name = f"mc_{vdd}" if samples else f"nominal_{vdd}"
                command, logs = run(netlist, OUT / folder / name, samples, args.jobs, vdd)
                commands.append(command)
                results = [classify(log, vdd) for log in logs]
                what = f"{samples} mismatch samples" if samples else "nominal"
                lines.append(f"| {label} | {vdd} V | {what} | {tally(results)} |")
    except ProbeError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    text = TEMPLATE.format(table="\n".join(lines), commands="\n".join(f"    {command}" for command in commands),
                           vdd=VDD, samples=SAMPLES)
    Path(args.doc).parent.mkdir(parents=True, exist_ok=True)
    Path(args.doc).write_text(text)
    print(text)
    return 0


TEMPLATE = """\
# Plain operating point in unity-gain feedback

This file is generated by `scripts/op_probe.py` (`make op-probe`); edit the script, not
the table.

`benches/op_probe.sp` holds the OTA in unity-gain differential feedback with IREF from an
ideal 0.5 uA source and asks ngspice for an operating point with no nodeset, no `.ic` and
its default options, as a user's first deck would. It runs at tt, 27 C, on the nominal
design at 1.6 and 1.8 V and on {samples} mismatch samples at {vdd} V, for the schematic before and after the
start-up device. No row judges it. A run is void when ngspice stops, which with this
kit's `res_xhigh_po` model is the overflow "out of range for ^" that gmin stepping can
reach. A state is live when the output common mode is within 50 mV of VCM and VBP is
below VDD, and railed when the outputs sit within 0.1 V of a rail.

| Design | Supply | Runs | Outcome |
|---|---|---|---|
{table}

The runs were:

{commands}
"""


if __name__ == "__main__":
    sys.exit(main())
