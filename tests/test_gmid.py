import math
import pickle
import re
import subprocess

import numpy as np
import pytest

from conftest import ROOT, kit_root, need
from rislay.gmid import sweep
from rislay.gmid.table import Device, TableError, band_power

TABLES = ROOT / "build" / "gmid"


@pytest.fixture(scope="module")
def lvt():
    return Device("pfet_01v8_lvt", "tt", TABLES)


# against ngspice

def direct_point(folder, device, width, length, vgs, vds, vsb):
    """gm and ID of one device by a plain ngspice operating point, magnitudes."""
    need("ngspice")
    polarity = sweep.DEVICES[device][0]
    library = kit_root() / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    name = f"m.xm1.msky130_fd_pr__{device}"
    deck = "\n".join([
        f"* one {device} at one point",
        f".lib {library} tt",
        ".temp 27",
        f"vg g 0 {polarity * vgs}",
        f"vd d 0 {polarity * vds}",
        f"vb b 0 {-polarity * vsb}",
        f"xm1 d g 0 b sky130_fd_pr__{device} W={width} L={length} nf=1",
        ".control", "op", f"echo id = $&@{name}[id]", f"echo gm = $&@{name}[gm]", ".endc", ".end", ""])
    (folder / "point.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "point.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=120)
    found = dict(re.findall(r"^(id|gm) = (\S+)$", result.stdout, re.MULTILINE))
    assert set(found) == {"id", "gm"}, result.stdout[-2000:]
    return abs(float(found["id"])), float(found["gm"])


def test_lookup_between_grid_points_matches_ngspice(lvt, tmp_path):
    # off the grid in VGS, VDS and VSB, at a length of the table
    length, vgs, vds, vsb = 1.0, 0.3125, 0.625, 0.1
    current, gm = direct_point(tmp_path, "pfet_01v8_lvt", lvt.width, length, vgs, vds, vsb)
    point = lvt.point(length, vgs, vds, vsb)
    print(f"pfet_01v8_lvt L 1 VSG {vgs} VSD {vds} VSB {vsb}: gm/ID {point['gm_id']:.4f} table, "
          f"{gm / current:.4f} ngspice; ID/W {point['id_w'] * 1e9:.4f} table, "
          f"{current / lvt.width * 1e9:.4f} nA/um ngspice")
    assert point["gm_id"] == pytest.approx(gm / current, rel=0.02)
    assert point["id_w"] == pytest.approx(current / lvt.width, rel=0.02)


def test_a_wrong_vsb_sense_would_show(lvt, tmp_path):
    # the same point with the body on the other side of the source is far off
    length, vgs, vds, vsb = 1.0, 0.3125, 0.625, 0.2
    current, _ = direct_point(tmp_path, "pfet_01v8_lvt", lvt.width, length, vgs, vds, 0.0)
    assert lvt.point(length, vgs, vds, vsb)["id"] < 0.9 * current


def test_nfet_lookup_on_the_grid_matches_ngspice(tmp_path):
    table = Device("nfet_01v8", "ss_cold", TABLES)
    point = table.point(20.0, 0.65, 0.25, 0.0)
    need("ngspice")
    library = kit_root() / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    deck = "\n".join([
        "* one nfet at ss, -20 C", f".lib {library} ss", ".temp -20", "vg g 0 0.65", "vd d 0 0.25",
        "xm1 d g 0 0 sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1", ".control", "op",
        "echo id = $&@m.xm1.msky130_fd_pr__nfet_01v8[id]", ".endc", ".end", ""])
    (tmp_path / "point.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "point.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    current = float(re.search(r"^id = (\S+)$", result.stdout, re.MULTILINE).group(1))
    assert point["id"] == pytest.approx(current, rel=1e-3)


# outside the grid

@pytest.mark.parametrize("length, vgs, vds, vsb, words", [
    (3.0, 0.3, 0.6, 0.0, "not one of the table's lengths"),
    (0.3, 0.3, 0.6, 0.0, "not one of the table's lengths"),
    (1.0, 2.025, 0.6, 0.0, "VGS 2.025"),
    (1.0, -0.01, 0.6, 0.0, "VGS -0.01"),
    (1.0, 0.3, 2.01, 0.0, "VDS 2.01"),
    (1.0, 0.3, 0.6, 1.001, "VSB 1.001"),
    (1.0, 0.3, 0.6, float("nan"), "VSB nan"),
])
def test_outside_the_table_raises(lvt, length, vgs, vds, vsb, words):
    with pytest.raises(TableError, match=re.escape(words)):
        lvt.point(length, vgs, vds, vsb)


def test_the_edges_are_inside(lvt):
    assert lvt.point(8.0, 2.0, 2.0, 1.0)["id"] > 0
    assert lvt.point(0.35, 0.0, 0.0, 0.0)["id"] >= 0


def test_a_current_beyond_the_table_raises(lvt):
    with pytest.raises(TableError, match="outside what the table reaches"):
        lvt.vgs_for_current(1e-3, 1.0, 0.6, 0.0)
    with pytest.raises(TableError, match="no VGS"):
        lvt.vgs_for_current(0.0, 1.0, 0.6, 0.0)


def test_gm_id_above_the_peak_raises(lvt):
    with pytest.raises(TableError, match="above the table's peak"):
        lvt.vgs_for_gm_id(40.0, 1.0, 0.6, 0.0)


def test_vgs_for_current_inverts_the_current(lvt):
    vgs = lvt.vgs_for_current(50e-9, 1.0, 0.6, 0.0)
    assert lvt.current(1.0, vgs, 0.6, 0.0) == pytest.approx(50e-9, rel=1e-3)


def test_noise_outside_its_grid_raises(lvt):
    with pytest.raises(TableError, match="VSB 0.9"):
        lvt.noise_at(1.0, 0.3, 0.6, 0.9, 1)


def test_flicker_of_parallel_units_referred_to_the_gate_falls_with_their_count(lvt):
    one = lvt.noise_at(1.0, 0.3, 0.6, 0.0, 1)
    ten = lvt.noise_at(1.0, 0.3, 0.6, 0.0, 10)
    assert ten[0] == pytest.approx(10 * one[0])
    assert ten[1] == pytest.approx(10 * one[1])
    assert ten[2] == pytest.approx(one[2])


def test_band_power_by_hand():
    assert band_power(1e-16, 0.0, 1.0, 200, 10e3) == pytest.approx(9.8e-13)
    assert band_power(0.0, 1e-12, 1.0, 200, 10e3) == pytest.approx(1e-12 * math.log(50))
    # 1/f**0.5 integrates to 2 (sqrt(high) - sqrt(low))
    assert band_power(0.0, 1e-12, 0.5, 200, 10e3) == pytest.approx(2e-12 * (100 - math.sqrt(200)))


# missing and garbled tables

def copy_table(tmp_path, change=None, raw=None):
    folder = tmp_path / "pfet_01v8_lvt_tt"
    folder.mkdir()
    for name in ("dc.pkl", "noise.pkl"):
        data = (TABLES / "pfet_01v8_lvt_tt" / name).read_bytes()
        if name == "dc.pkl" and raw is not None:
            data = raw(data)
        elif name == "dc.pkl" and change is not None:
            table = pickle.loads(data)
            change(table)
            data = pickle.dumps(table)
        (folder / name).write_bytes(data)
    return tmp_path


def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match="no table; run make gmid"):
        Device("pfet_01v8_lvt", "tt", tmp_path)


def test_truncated_table_fails(tmp_path):
    root = copy_table(tmp_path, raw=lambda data: data[: len(data) // 3])
    with pytest.raises(TableError, match="unreadable table"):
        Device("pfet_01v8_lvt", "tt", root)


def test_table_of_text_fails(tmp_path):
    root = copy_table(tmp_path, raw=lambda data: b"not a table\n")
    with pytest.raises(TableError, match="unreadable table"):
        Device("pfet_01v8_lvt", "tt", root)


@pytest.mark.parametrize("change, words", [
    (lambda table: table.pop("GM"), "GM is missing"),
    (lambda table: table.update(GDS=table["GDS"][:, :-1]), "GDS is missing or not of shape"),
    (lambda table: table["CGG"].__setitem__((0, 0, 0, 0), np.nan), "CGG holds a value that is not"),
    (lambda table: table.update(VDS=table["VDS"][::-1]), "axis VDS"),
    (lambda table: table.update(CORNER="ff_hot"), "holds pfet_01v8_lvt at ff_hot"),
    (lambda table: table.pop("TEMP"), "no TEMP"),
])
def test_garbled_table_fails(tmp_path, change, words):
    root = copy_table(tmp_path, change=change)
    with pytest.raises(TableError, match=re.escape(words)):
        Device("pfet_01v8_lvt", "tt", root)


def test_unknown_device_or_corner_fails():
    with pytest.raises(TableError, match="no table is made"):
        Device("nokit_fet", "tt", TABLES)
    with pytest.raises(TableError, match="no table is made"):
        Device("nfet_01v8", "nokit", TABLES)


# the sweep's own reading

def test_every_table_was_built_with_its_resistor():
    for name in sweep.names():
        device, corner = sweep.split(name)
        table = Device(device, corner, TABLES)
        assert 0.6e6 < table.dc["R_CMFB"] < 1.0e6


def test_table_names_split_at_the_corner():
    assert sweep.split("nfet_01v8_lvt_sf_cold") == ("nfet_01v8_lvt", "sf_cold")
    assert sweep.split("pfet_01v8_tt") == ("pfet_01v8", "tt")
    for name in ("nfet_01v8", "nfet_01v8_lvt_nokit", "nokit_tt"):
        with pytest.raises(sweep.SweepError):
            sweep.split(name)


def test_makefile_builds_every_table():
    text = (ROOT / "Makefile").read_text()
    devices = re.search(r"^GMID_DEVICES = (.*)$", text, re.MULTILINE).group(1).split()
    corners = re.search(r"^GMID_CORNERS = (.*)$", text, re.MULTILINE).group(1).split()
    assert devices == list(sweep.DEVICES)
    assert corners == list(sweep.CORNERS)


def test_kit_card_warnings_pass_and_others_fail():
    errors, notes = sweep.complaints("Reference value :  2.0e+02Warning: Eta0 = -0.0026 is negative.\n"
                                     "Warning: A2 = 1.14755 is larger than 1. A2 is set to 1 and A1 is set to 0.\n")
    assert errors == [] and len(notes) == 2
    for line in ("Warning: Eta0 = -1 is negative. and more", "Error: no such vector x",
                 "warning: singular matrix", "Warning: Vth0 = -1 is negative."):
        errors, _ = sweep.complaints(line)
        assert errors == [line]


def test_wrdata_reading(tmp_path):
    path = tmp_path / "dc0.txt"
    path.write_text(" v-sweep i(vd0) x\n 0 1 2\n 0.025 3 4\n")
    columns, scale = sweep.read_columns(path, ["i(vd0)", "x"])
    assert list(scale) == [0, 0.025] and list(columns["x"]) == [2, 4]


@pytest.mark.parametrize("text, words", [
    ("", "empty"),
    (" v-sweep i(vd0)\n", "no data rows"),
    (" v-sweep y\n 0 1\n", "no column"),
    (" v-sweep i(vd0)\n 0 1\n 0.1\n", "1 fields, expected 2"),
    (" v-sweep i(vd0)\n 0 1\n 0.1 x1\n", "unparsed line"),
    (" v-sweep i(vd0)\n 0 nan\n", "not a finite number"),
])
def test_garbled_wrdata_fails(tmp_path, text, words):
    path = tmp_path / "dc0.txt"
    path.write_text(text)
    with pytest.raises(sweep.SweepError, match=words):
        sweep.read_columns(path, ["i(vd0)"])


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(sweep.SweepError, match="not written"):
        sweep.read_columns(tmp_path / "dc0.txt", ["i(vd0)"])


# noise and VDSsat against ngspice

def direct_noise(folder, device, width, length, vgs, vds, vsb, frequencies):
    """Drain current noise density (A^2/Hz) of one device at each frequency, and its vdsat,
    by a plain ngspice noise analysis with the drain current read through a 1 ohm CCVS."""
    need("ngspice")
    polarity = sweep.DEVICES[device][0]
    library = kit_root() / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    lines = [f"* noise of one {device}", f".lib {library} tt", ".temp 27",
             f"vg g 0 {polarity * vgs} ac 1", f"vd d 0 {polarity * vds}", f"vb b 0 {-polarity * vsb}",
             "vsense d dx 0", f"xm1 dx g 0 b sky130_fd_pr__{device} W={width} L={length} nf=1",
             "hsense out 0 vsense 1", ".control", "op",
             f"echo vdsat = $&@m.xm1.msky130_fd_pr__{device}[vdsat]"]
    for frequency in frequencies:
        lines += [f"noise v(out) vg lin 1 {frequency} {frequency}", "setplot noise1",
                  "let density = onoise_spectrum", "print density", "destroy all"]
    lines += [".endc", ".end", ""]
    (folder / "noise.sp").write_text("\n".join(lines))
    result = subprocess.run(["ngspice", "-b", "noise.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=120)
    densities = [float(value) ** 2 for value in re.findall(r"^density = (\S+)$", result.stdout, re.MULTILINE)]
    vdsat = re.search(r"^vdsat = (\S+)$", result.stdout, re.MULTILINE)
    assert len(densities) == len(frequencies) and vdsat, result.stdout[-2000:]
    return densities, abs(float(vdsat.group(1)))


@pytest.mark.parametrize("device, length, vgs, vds", [("pfet_01v8_lvt", 1.0, 0.35, 0.8),
                                                      ("nfet_01v8", 20.0, 0.65, 0.3)])
def test_noise_and_vdsat_match_ngspice(tmp_path, device, length, vgs, vds):
    table = Device(device, "tt", TABLES)
    frequencies = (1e3, 1e8)
    (middle, high), vdsat = direct_noise(tmp_path, device, table.width, length, vgs, vds, 0.0, frequencies)
    thermal, flicker, exponent = table.noise_at(length, vgs, vds, 0.0, 1)
    print(f"{device} L {length} VGS {vgs}: thermal {thermal:.4g} table, {high:.4g} ngspice at 100 MHz; "
          f"at 1 kHz {thermal + flicker / 1e3 ** exponent:.4g} table, {middle:.4g} ngspice")
    assert thermal == pytest.approx(high, rel=0.02)
    # the power law through 200 Hz and 10 kHz, read at 1 kHz
    assert thermal + flicker / 1e3 ** exponent == pytest.approx(middle, rel=0.05)
    assert table.look("VDSAT", length, vgs, vds, 0.0) == pytest.approx(vdsat, rel=0.02)
