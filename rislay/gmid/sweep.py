"""ngspice DC and noise sweeps of one unit device type at one corner, written as a table."""

import argparse
import math
import os
import pickle
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

# device: polarity, unit finger width in um, lengths in um (from the minimum)
DEVICES = {
    "nfet_01v8": (1, 2.0, (0.15, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0, 16.0, 20.0)),
    "nfet_01v8_lvt": (1, 5.0, (0.15, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0)),
    "pfet_01v8": (-1, 2.0, (0.15, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0, 16.0)),
    "pfet_01v8_lvt": (-1, 5.0, (0.35, 0.5, 1.0, 2.0, 4.0, 8.0)),
}

# table corner: process library, temperature in C
CORNERS = {
    "tt": ("tt", 27),
    "sf_cold": ("sf", -20),
    "ss_cold": ("ss", -20),
    "ff_hot": ("ff", 85),
    "fs_hot": ("fs", 85),
}

# grid, magnitudes for both polarities
VGS = np.round(np.arange(0, 81) * 0.025, 4)
VDS = np.round(np.arange(0, 41) * 0.05, 4)
VSB = np.round(np.arange(0, 6) * 0.2, 4)
NOISE_VGS = np.round(np.arange(0, 41) * 0.05, 4)
NOISE_VDS = np.array([0.1, 0.2, 0.3, 0.5, 0.8, 1.2, 2.0])
NOISE_VSB = np.array([0.0, 0.4, 0.8])
NOISE_FREQUENCIES = (200.0, 10e3)

# the CMFB resistor of the OTA, as drawn in the sweep's res_xhigh_cmfb: segments of
# res_xhigh_po, 0.35 um wide, in series, read at every corner with the devices
CMFB_RESISTOR = ("sky130_fd_pr__res_xhigh_po_0p35", 13.6, 8)

# quantities read at every DC point: table key, BSIM4 instance parameter
QUANTITIES = [("GM", "gm"), ("GDS", "gds"), ("GMB", "gmbs"), ("VDSAT", "vdsat"), ("VT", "vth"),
              ("CGG", "cgg"), ("CDD", "cdd")]

# floor of a current or conductance before its logarithm
TINY = 1e-30

# BSIM4's checks of the kit's own model cards, printed at every analysis for some bins;
# every other warning stops the sweep
KIT_CARD_WARNINGS = re.compile(r"Warning: (A2 = \S+ is larger than 1\. A2 is set to 1 and A1 is set to 0\."
                               r"|(Eta0|Pdibl1|Pdibl2) = \S+ is negative\.)")


class SweepError(RuntimeError):
    """A sweep that could not run or printed what cannot be read."""


def model(device):
    return f"sky130_fd_pr__{device}"


def instance(device, index):
    return f"m.xm{index}.m{model(device)}"


def library():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    path = root / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise SweepError(f"no sky130A model library at {path}")
    return path


def deck(device, corner):
    """The ngspice deck of one device type at one corner: one unit device of every length
    between the same gate, drain and body sources, each drain through its own 0 V source."""
    if device not in DEVICES:
        raise SweepError(f"unknown device {device!r}")
    if corner not in CORNERS:
        raise SweepError(f"unknown corner {corner!r}")
    polarity, width, lengths = DEVICES[device]
    process, temp = CORNERS[corner]
    sign = polarity

    lines = [f"* gm/ID sweep of {device}, W {width} um, at {process} {temp} C",
             f".lib {library()} {process}",
             f".temp {temp}",
             "vg g 0 0 ac 1",
             "vd d 0 0",
             "vb b 0 0"]
    outputs = []
    for index, length in enumerate(lengths):
        below = f"n{index}" if index else "0"
        lines += [f"vd{index} d d{index} 0",
                  f"xm{index} d{index} g 0 b {model(device)} W={width} L={length} nf=1",
                  f"h{index} n{index + 1} {below} vd{index} 1"]
        outputs.append(index)

    model_name, segment, count = CMFB_RESISTOR
    lines.append("vr r0 0 0.1")
    for index in range(count):
        end = f"r{index + 1}" if index + 1 < count else "0"
        lines.append(f"xr{index} r{index} {end} 0 {model_name} L={segment}")

    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option gmin=1e-15",
               "op", "let resistor = -0.1 / i(vr)", "echo cmfb_resistor = $&resistor", "destroy all"]
    vectors = []
    for index in outputs:
        vectors.append(f"i(vd{index})")
        vectors += [f"@{instance(device, index)}[{name}]" for _, name in QUANTITIES]
    # noise first, because the save list of the DC sweeps would hide its device vectors
    noise_vectors = []
    for index in outputs:
        noise_vectors += [f"onoise.{instance(device, index)}.id", f"onoise.{instance(device, index)}.1overf"]
    low, high = NOISE_FREQUENCIES
    first = True
    for vsb in NOISE_VSB:
        control.append(f"alter vb dc = {-sign * vsb:g}")
        for vds in NOISE_VDS:
            control.append(f"alter vd dc = {sign * vds:g}")
            for vgs in NOISE_VGS:
                control += [f"alter vg dc = {sign * vgs:g}",
                            f"noise v(n{len(lengths)}) vg lin 2 {low:g} {high:g} 1",
                            "setplot noise1",
                            "wrdata noise.txt " + " ".join(noise_vectors),
                            "destroy all"]
                if first:
                    control.append("set appendwrite")
                    first = False
    control.append("save " + " ".join(vectors))
    for position, vsb in enumerate(VSB):
        control += [f"alter vb dc = {-sign * vsb:g}",
                    f"dc vg 0 {sign * VGS[-1]:g} {sign * 0.025:g} vd 0 {sign * VDS[-1]:g} {sign * 0.05:g}",
                    f"wrdata dc{position}.txt " + " ".join(vectors),
                    "destroy all"]
    control += ["echo sweep done", ".endc", ".end", ""]
    return "\n".join(lines + control)


def read_columns(path, names):
    """{name: column} from a wrdata file written with wr_singlescale and wr_vecnames; a
    file appended to several times repeats its header, which must not change."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise SweepError(f"{path}: not written")
    if not lines:
        raise SweepError(f"{path}: empty")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise SweepError(f"{path}: no column {missing[0]}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if fields == header:
            continue
        if len(fields) != len(header):
            raise SweepError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise SweepError(f"{path}:{number}: unparsed line {line.strip()[:60]!r}")
    if not rows:
        raise SweepError(f"{path}: no data rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SweepError(f"{path}: a value that is not a finite number")
    return {name: data[:, header.index(name)] for name in names}, data[:, 0]


def assemble(device, corner, folder):
    """The DC and noise tables of one run folder, as dictionaries in pygmid's layout:
    arrays indexed [L, VGS, VDS, VSB], magnitudes for both polarities."""
    polarity, width, lengths = DEVICES[device]
    process, temp = CORNERS[corner]
    folder = Path(folder)
    shape = (len(lengths), len(VGS), len(VDS), len(VSB))
    dc = {key: np.zeros(shape) for key in ["ID"] + [key for key, _ in QUANTITIES]}
    for position in range(len(VSB)):
        names = []
        for index in range(len(lengths)):
            names += [f"i(vd{index})"] + [f"@{instance(device, index)}[{name}]" for _, name in QUANTITIES]
        columns, scale = read_columns(folder / f"dc{position}.txt", names)
        expected = np.tile(polarity * VGS, len(VDS))
        if scale.shape != expected.shape or not np.allclose(scale, expected, atol=1e-9):
            raise SweepError(f"{folder}/dc{position}.txt: the gate sweep is not the table's grid")
        for index in range(len(lengths)):
            current = columns[f"i(vd{index})"].reshape(len(VDS), len(VGS)).T
            dc["ID"][index, :, :, position] = polarity * current
            for key, name in QUANTITIES:
                value = columns[f"@{instance(device, index)}[{name}]"].reshape(len(VDS), len(VGS)).T
                if key in ("VDSAT", "VT"):
                    value = np.abs(value)
                dc[key][index, :, :, position] = value

    shape = (len(lengths), len(NOISE_VGS), len(NOISE_VDS), len(NOISE_VSB))
    names = []
    for index in range(len(lengths)):
        names += [f"onoise.{instance(device, index)}.id", f"onoise.{instance(device, index)}.1overf"]
    columns, frequency = read_columns(folder / "noise.txt", names)
    points = len(NOISE_VSB) * len(NOISE_VDS) * len(NOISE_VGS)
    if frequency.shape != (2 * points,) or not np.allclose(frequency, np.tile(NOISE_FREQUENCIES, points)):
        raise SweepError(f"{folder}/noise.txt: {frequency.size} rows, expected {2 * points}")
    noise = {"STH": np.zeros(shape), "SFL": np.zeros(shape), "EF": np.zeros(shape)}
    low, high = NOISE_FREQUENCIES
    for index in range(len(lengths)):
        thermal = columns[f"onoise.{instance(device, index)}.id"].reshape(
            len(NOISE_VSB), len(NOISE_VDS), len(NOISE_VGS), 2)[..., 0] ** 2
        flicker = columns[f"onoise.{instance(device, index)}.1overf"].reshape(
            len(NOISE_VSB), len(NOISE_VDS), len(NOISE_VGS), 2) ** 2
        # a power law through the two frequencies: S(f) = SFL / f**EF
        with np.errstate(divide="ignore", invalid="ignore"):
            exponent = np.log(flicker[..., 0] / flicker[..., 1]) / math.log(high / low)
        exponent = np.nan_to_num(exponent, nan=1.0, posinf=1.0, neginf=1.0)
        noise["STH"][index] = thermal.transpose(2, 1, 0)
        noise["SFL"][index] = (flicker[..., 0] * low ** exponent).transpose(2, 1, 0)
        noise["EF"][index] = exponent.transpose(2, 1, 0)

    # gm at the noise points, from the DC table on the same grid
    pick = (np.searchsorted(VGS, NOISE_VGS), np.searchsorted(VDS, NOISE_VDS), np.searchsorted(VSB, NOISE_VSB))
    for axis, values, grid in zip(pick, (NOISE_VGS, NOISE_VDS, NOISE_VSB), (VGS, VDS, VSB)):
        if not np.allclose(grid[axis], values):
            raise SweepError("the noise grid is not part of the DC grid")
    noise["GM"] = dc["GM"][:, pick[0]][:, :, pick[1]][:, :, :, pick[2]]
    noise["ID"] = dc["ID"][:, pick[0]][:, :, pick[1]][:, :, :, pick[2]]

    # logarithms, which pygmid interpolates almost exactly where the currents are exponential
    with np.errstate(divide="ignore"):
        dc["LID"] = np.log(np.maximum(dc["ID"], TINY))
        dc["LGM"] = np.log(np.maximum(dc["GM"], TINY))
        noise["SVF"] = noise["SFL"] / np.maximum(noise["GM"], TINY) ** 2

    common = {"DEVICE": device, "CORNER": corner, "PROCESS": process, "TEMP": temp + 273.15,
              "W": width, "NFING": 1, "INFO": f"rislay gm/ID table of {device} at {process}, {temp} C",
              "L": np.array(lengths)}
    dc.update(common, VGS=VGS.copy(), VDS=VDS.copy(), VSB=VSB.copy())
    noise.update(common, VGS=NOISE_VGS.copy(), VDS=NOISE_VDS.copy(), VSB=NOISE_VSB.copy())
    return dc, noise


def complaints(output):
    """The error and warning lines of an ngspice log, less the kit's model-card checks, and
    the kinds of those checks that were seen."""
    errors = []
    notes = set()
    for line in output.splitlines():
        text = line.strip()
        found = re.search(r"(error|warning)", text, re.IGNORECASE)
        if not found:
            continue
        card = KIT_CARD_WARNINGS.fullmatch(text[found.start():])
        if card:
            notes.add(re.sub(r"= \S+", "= ...", card.group(0)))
        else:
            errors.append(text)
    return errors, sorted(notes)


def build(device, corner, folder, timeout=900):
    """Run the sweep of one device at one corner in folder, and write dc.pkl and noise.pkl."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in list(folder.glob("*.txt")) + list(folder.glob("*.pkl")):
        old.unlink()
    (folder / "run.sp").write_text(deck(device, corner))
    start = time.monotonic()
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=timeout)
    except FileNotFoundError:
        raise SweepError("ngspice is not on PATH")
    except subprocess.TimeoutExpired:
        raise SweepError(f"{folder}: ngspice ran past {timeout} s")
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "sweep done" not in result.stdout:
        raise SweepError(f"{folder}: ngspice failed (exit {result.returncode}), see run.log")
    errors, notes = complaints(result.stdout + result.stderr)
    if errors:
        raise SweepError(f"{folder}: ngspice said {errors[0]!r}")
    dc, noise = assemble(device, corner, folder)
    dc["NOTES"] = noise["NOTES"] = notes
    found = re.findall(r"^cmfb_resistor = (\S+)$", result.stdout, re.MULTILINE)
    if len(found) != 1:
        raise SweepError(f"{folder}: no CMFB resistor value in the log")
    try:
        dc["R_CMFB"] = noise["R_CMFB"] = float(found[0])
    except ValueError:
        raise SweepError(f"{folder}: unparsed CMFB resistor value {found[0]!r}")
    for name, table in (("dc", dc), ("noise", noise)):
        with open(folder / f"{name}.pkl", "wb") as handle:
            pickle.dump(table, handle)
    for old in folder.glob("*.txt"):
        old.unlink()
    return time.monotonic() - start


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rislay.gmid.sweep")
    parser.add_argument("table", help="DEVICE_CORNER, such as nfet_01v8_sf_cold")
    parser.add_argument("--out", help="run folder (default build/gmid/TABLE)")
    args = parser.parse_args(argv)
    try:
        device, corner = split(args.table)
        folder = Path(args.out or f"build/gmid/{args.table}")
        seconds = build(device, corner, folder)
    except SweepError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"gm/ID table {device} at {corner} in {seconds:.1f} s: {folder}")
    return 0


def split(table):
    """(device, corner) of a table name DEVICE_CORNER."""
    for corner in CORNERS:
        device = table.removesuffix(f"_{corner}")
        if device != table and device in DEVICES:
            return device, corner
    raise SweepError(f"{table!r} is not DEVICE_CORNER of a device in {sorted(DEVICES)} "
                     f"and a corner in {sorted(CORNERS)}")


def names():
    return [f"{device}_{corner}" for device in DEVICES for corner in CORNERS]


if __name__ == "__main__":
    sys.exit(main())
