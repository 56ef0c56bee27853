#!/usr/bin/env python3
"""Sizes the folded-cascode OTA from the gm/ID tables in build/gmid, checks its headroom
and output common mode at the corners, prints its current and noise budgets, and writes
design/ota_fc/sizes.toml."""

import argparse
import difflib
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from rislay.gmid.sweep import CMFB_RESISTOR
from rislay.gmid.table import BOLTZMANN, Device, TableError, band_power

HERE = Path(__file__).resolve().parent
SIZES = HERE / "sizes.toml"

MARGIN = 0.050            # V above VDSsat, every headroom row
CM_LIMIT = 0.050          # V, output common mode from VCM
SWING_LOW, SWING_HIGH = 0.3, 1.3    # V, output range at 1.6 V
MAX_INSTANCE_WIDTH = 100.0          # um of gate in one instance
LOAD = 2e-12              # F on each output
BAND = (200.0, 10e3)      # Hz
INPUT_CAP, FEEDBACK_CAP = 20e-12, 0.2e-12   # the 40 dB closed loop of the noise row
SINK_BIAS_COPY = 0.10     # share of the sink current, review row 8
# the CMFB resistor at the signed-off res corners, over its value in the tables: ss has res
# high and ff res low (doc/crossings.md), and the tables' libraries hold res nominal
RES_CORNER = {"ss_cold": 920.8 / 800.8, "ff_hot": 680.7 / 800.8}
ELECTRON = 1.602176634e-19

# the primitive that will draw each role, and the multiple its device count must be: the
# 2-D common centroid puts a quarter of each half in each quadrant, the 1-D split pair
# needs an even count; the rest are branches of an Array, which takes any count
DRAWN_BY = {"input": ("Pair ABBA/BAAB", 4),
            "CMFB sense, output side": ("Pair ABBA, split sources", 2),
            "CMFB sense, VCM side": ("Pair ABBA, split sources", 2)}
ARRAY = ("Array", 1)

# corner of the tables, supply
HEADROOM_CORNERS = {"cold": [("sf_cold", 1.6), ("ss_cold", 1.6)],
                    "hot": [("ff_hot", 1.98), ("fs_hot", 1.98)]}
ALL_CORNERS = ["tt", "sf_cold", "ss_cold", "ff_hot", "fs_hot"]
SUPPLIES = [1.6, 1.8, 1.98]

# design targets at tt, 1.8 V, 27 C
TARGETS = {
    "iref": 0.5e-6,
    "input_current": 2.75e-6,      # each input device
    "top_current": 0.75e-6,        # each top source
    "half_tail_current": 0.5e-6,   # each CMFB half tail
    "diode_ratio": 6,              # top source over CMFB diode, in units
    # device, L (um), and gm/ID (S/A) or ("id_w", nA/um) in weak inversion
    "input": ("pfet_01v8_lvt", 1.0, ("id_w", 10.0)),
    "sink": ("nfet_01v8", 20.0, ("id_w", 83.0)),
    "cascode": ("nfet_01v8", 1.0, ("id_w", 125.0)),
    "source": ("pfet_01v8", 8.0, ("id_w", 15.6)),   # tail, fixed sources, bias sources
    "top": ("pfet_01v8", 0.5, ("id_w", 31.0)),      # top sources and the CMFB diodes
    "top_cascode": ("pfet_01v8", 1.0, 17.5),
    "sense": ("nfet_01v8_lvt", 0.5, ("id_w", 3.33)),
    "startup": ("nfet_01v8", 1.0),  # one unit of the nfet cascode array
    "sink_vds": 0.23,              # sink VDS at tt, which sets the VCN diode's length search
    "top_vsd": 0.17,               # top source VSD at tt, set by VCP
    "vcn_length": 20.0,            # VCN diode
    "vcn_current": 0.7e-6,        # VCN diode
    "vcp_length": 8.0,             # VCP diode
}


class SizingError(RuntimeError):
    """A size or a margin that the design does not meet."""


# devices and their instances

@dataclass
class Part:
    name: str
    role: str
    model: str
    length: float
    fingers: int
    drain: str
    gate: str
    source: str
    body: str
    width: float = 0.0
    current: float = 0.0

    def instances(self):
        """(nf, count): every finger is an instance of its own, the tables' unit device.
        The kit's models bin a multi-finger instance otherwise than a lone finger of the
        same width (doc/ota_fc.md), so nf stays 1."""
        if self.width > MAX_INSTANCE_WIDTH:
            raise SizingError(f"{self.name}: a finger of {self.width} um is wider than one instance may be")
        return 1, self.fingers


@dataclass
class Design:
    parts: dict = field(default_factory=dict)
    targets: dict = field(default_factory=dict)

    def add(self, part):
        self.parts[part.name] = part
        return part

    def __getitem__(self, name):
        return self.parts[name]


def drawable(count, multiple):
    """The nearest count that the drawing primitive takes, halfway cases rounded up."""
    if count < 1 or multiple < 1:
        raise SizingError(f"no drawable count near {count} in multiples of {multiple}")
    return max(multiple, multiple * math.floor(count / multiple + 0.5))


def tables(device, root):
    return {corner: Device(device, corner, root) for corner in ALL_CORNERS}


def fingers_for(table, length, target, current, vds, vsb=0.0):
    """Whole fingers of the table's unit device that carry current at the target: a gm/ID
    (S/A), or a current density in nA/um given as ("id_w", value) for weak inversion,
    where gm/ID hardly moves with the size."""
    if isinstance(target, tuple):
        kind, value = target
        if kind != "id_w":
            raise SizingError(f"unknown target {target!r}")
        per_finger = value * 1e-9 * table.width
    else:
        vgs = table.vgs_for_gm_id(target, length, vds, vsb)
        per_finger = table.current(length, vgs, vds, vsb)
    return max(1, round(current / per_finger))


def size(targets=TARGETS, root="build/gmid"):
    """Every device of the OTA, sized at tt, 1.8 V, 27 C."""
    models = {name: tables(name, root) for name in ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt")}
    design = Design(targets=dict(targets))
    design.models = models
    vdd = 1.8
    vcm = vdd / 2
    ratio = targets["diode_ratio"]
    unit_p = targets["top_current"] / ratio          # current of one source unit
    unit_n = targets["half_tail_current"]            # current of one sink unit

    def tt(role):
        device, length, gm_id = targets[role]
        return models[device]["tt"], device, length, gm_id

    # sink family on VBN: one unit carries unit_n
    table, device, length, gm_id = tt("sink")
    per_unit = fingers_for(table, length, gm_id, unit_n, targets["sink_vds"])
    sink_units = round((targets["input_current"] + targets["top_current"]) / unit_n)
    for side in "PN":
        design.add(Part(f"MSINK{side}", "sink", device, length, sink_units * per_unit,
                        f"F{side}", "IREF", "VSS", "VSS"))
    design.add(Part("MREF", "reference sink", device, length, per_unit, "RF", "IREF", "VSS", "VSS"))
    for pair in "12":
        for side in "AB":
            design.add(Part(f"MHT{pair}{side}", "CMFB half tail", device, length, per_unit,
                            f"S{pair}{side}", "IREF", "VSS", "VSS"))
    for name in ("MBP", "MBC"):
        design.add(Part(f"{name}N", "bias sink", device, length, per_unit, f"{name}X", "IREF", "VSS", "VSS"))

    # cascode family on VCN: one unit carries unit_n
    table, device, length, gm_id = tt("cascode")
    per_unit = fingers_for(table, length, gm_id, unit_n, 0.6, targets["sink_vds"])
    top_units = round(targets["top_current"] / unit_n)
    for side, out in (("P", "OUTN"), ("N", "OUTP")):
        design.add(Part(f"MCAS{side}", "cascode", device, length, top_units * per_unit,
                        out, "VCN", f"F{side}", "VSS"))
    design.add(Part("MREFC", "reference cascode", device, length, per_unit, "IREF", "VCN", "RF", "VSS"))
    for name, drain in (("MBP", "VBP"), ("MBC", "VCP")):
        design.add(Part(f"{name}K", "bias cascode", device, length, per_unit, drain, "VCN", f"{name}X", "VSS"))

    # source family on VBP: one unit carries unit_p
    table, device, length, gm_id = tt("source")
    per_unit = fingers_for(table, length, gm_id, unit_p, 0.4)
    if per_unit < 4:
        raise SizingError(f"the source family has {per_unit} fingers per unit; the fixed sources need at "
                          "least 4 to be balanced finely")
    tail_units = round(2 * targets["input_current"] / unit_p)
    bias_units = round(unit_n / unit_p)
    fixed_units = round((2 * unit_n - unit_p) / unit_p)
    design.add(Part("MTAIL", "tail", device, length, tail_units * per_unit, "TAIL", "VBP", "VDD", "VDD"))
    design.add(Part("MBPD", "VBP diode", device, length, bias_units * per_unit, "VBP", "VBP", "VDD", "VDD"))
    feed = round(targets["vcn_current"] / unit_p * per_unit)
    design.add(Part("MBNP", "VCN feed", device, length, feed, "VCN", "VBP", "VDD", "VDD"))
    design.add(Part("MFIX", "fixed source", device, length, fixed_units * per_unit, "CMFB", "VBP", "VDD", "VDD"))
    design.add(Part("MFIXO", "fixed source, output side", device, length, fixed_units * per_unit,
                    "CMO", "VBP", "VDD", "VDD"))

    # top family on CMFB: one unit carries unit_p
    table, device, length, gm_id = tt("top")
    per_unit = fingers_for(table, length, gm_id, unit_p, 0.2)
    for side in "PN":
        design.add(Part(f"MTOP{side}", "top source", device, length, ratio * per_unit,
                        f"X{side}", "CMFB", "VDD", "VDD"))
    design.add(Part("MDIO", "CMFB diode", device, length, per_unit, "CMFB", "CMFB", "VDD", "VDD"))
    design.add(Part("MDIOO", "CMFB diode, output side", device, length, per_unit, "CMO", "CMO", "VDD", "VDD"))

    # top cascodes on VCP
    table, device, length, gm_id = tt("top_cascode")
    fingers = fingers_for(table, length, gm_id, targets["top_current"], 0.5, targets["top_vsd"])
    for side, out in (("P", "OUTN"), ("N", "OUTP")):
        design.add(Part(f"MTC{side}", "top cascode", device, length, fingers, out, "VCP", f"X{side}", "VDD"))

    # input pair, its n-well on its source
    table, device, length, gm_id = tt("input")
    fingers = drawable(fingers_for(table, length, gm_id, targets["input_current"], 0.6), DRAWN_BY["input"][1])
    design.add(Part("MINP", "input", device, length, fingers, "FP", "INP", "TAIL", "TAIL"))
    design.add(Part("MINN", "input", device, length, fingers, "FN", "INN", "TAIL", "TAIL"))

    # CMFB sensing pairs: A senses an output, B sees VCM
    table, device, length, gm_id = tt("sense")
    fingers = drawable(fingers_for(table, length, gm_id, unit_n, 0.4, 0.4), DRAWN_BY["CMFB sense, VCM side"][1])
    for pair, sense in (("1", "SENSEP"), ("2", "SENSEN")):
        design.add(Part(f"MS{pair}A", "CMFB sense, output side", device, length, fingers, "CMO", sense,
                        f"S{pair}A", "VSS"))
        design.add(Part(f"MS{pair}B", "CMFB sense, VCM side", device, length, fingers, "CMFB", "VCM",
                        f"S{pair}B", "VSS"))

    # bias diodes: VCN from the sink VDS target, VCP from the top VSD target
    nfet, pfet = models["nfet_01v8"]["tt"], models["pfet_01v8"]["tt"]
    cascode, top_cascode = design["MCASP"], design["MTCP"]
    vgs_cascode = nfet.vgs_for_current(targets["top_current"] / cascode.fingers, cascode.length,
                                       vcm - targets["sink_vds"], targets["sink_vds"])
    vcn = targets["sink_vds"] + vgs_cascode
    length = targets["vcn_length"]
    per_finger = nfet.current(length, vcn, vcn, 0.0)
    feed = targets["vcn_current"]
    design.add(Part("MVCN", "VCN diode", "nfet_01v8", length, max(1, round(feed / per_finger)),
                    "VCN", "VCN", "VSS", "VSS"))
    vsg_cascode = pfet.vgs_for_current(targets["top_current"] / top_cascode.fingers, top_cascode.length,
                                       vdd - targets["top_vsd"] - vcm, targets["top_vsd"])
    vsg = targets["top_vsd"] + vsg_cascode
    length = targets["vcp_length"]
    per_finger = pfet.current(length, vsg, vsg, 0.0)
    design.add(Part("MVCP", "VCP diode", "pfet_01v8", length, max(1, round(unit_n / per_finger)),
                    "VCP", "VCP", "VDD", "VDD"))

    # start-up: on only while the IREF pin stands above VCN by a threshold, which happens
    # only while MREFC cannot carry IREF (VCN low, the bias dead); it then lifts VCN
    device, length = targets["startup"]
    design.add(Part("MSU", "start-up", device, length, 1, "VDD", "IREF", "VCN", "VSS"))

    for part in design.parts.values():
        part.width = models[part.model]["tt"].width
    design.targets["vcn"], design.targets["vcp"] = vcn, vdd - vsg
    balance(design)
    return design


def balance(design):
    """Fingers of the fixed sources and of the tops, so that at tt, 1.8 V the diode's
    current, copied into the tops, is what the tops must carry. The half tails' and the
    tops' own copy errors are systematic and the ratio multiplies them, and one finger of
    either alone is too coarse a step. The tops get no more fingers than the target ratio
    gives: each one more raises the CM loop's unity-gain frequency and takes current from
    the diode, whose pole then falls (doc/ota_fc.md, the margin for the layout)."""

    def error(top, fixed):
        design["MTOPP"].fingers = design["MTOPN"].fingers = top
        design["MFIX"].fingers = design["MFIXO"].fingers = fixed
        return operate(design, "tt", 1.8).figures["top_error"]

    best = None
    top_nominal, fixed_nominal = design["MTOPP"].fingers, design["MFIX"].fingers
    for top in range(max(2, top_nominal - 2), top_nominal + 1):
        try:
            first, second = error(top, fixed_nominal), error(top, fixed_nominal + 1)
        except SizingError:
            continue
        if first == second:
            continue
        guess = fixed_nominal - first / (second - first)
        for fixed in {math.floor(guess), math.ceil(guess)}:
            if not 1 <= fixed <= 3 * fixed_nominal:
                continue
            try:
                found = abs(error(top, fixed))
            except SizingError:
                continue
            if best is None or found < best[0]:
                best = (found, top, fixed)
    if best is None:
        raise SizingError("no fixed source and top size balance the CMFB at tt, 1.8 V")
    _, top, fixed = best
    design["MTOPP"].fingers = design["MTOPN"].fingers = top
    design["MFIX"].fingers = design["MFIXO"].fingers = fixed


# operating point

@dataclass
class Point:
    corner: str
    vdd: float
    nodes: dict
    currents: dict
    margins: dict     # part name: (node, VDS less VDSsat), magnitudes
    figures: dict


def unit_current(design, part, corner, vgs, vds, vsb=0.0):
    return design.models[part.model][corner].current(part.length, vgs, vds, vsb) * part.fingers


def vgs_at(design, part, corner, current, vds, vsb=0.0):
    return design.models[part.model][corner].vgs_for_current(current / part.fingers, part.length, vds, vsb)


def info(design, part, corner, vgs, vds, vsb=0.0):
    found = design.models[part.model][corner].point(part.length, vgs, vds, vsb)
    scaled = dict(found)
    for key in ("id", "gm", "gds", "gmb", "cgg", "cdd"):
        scaled[key] = found[key] * part.fingers
    return scaled


def diode(design, part, corner, current):
    """VGS of a diode-connected part carrying current."""
    vgs = 0.6
    for _ in range(40):
        vgs = vgs_at(design, part, corner, current, vgs)
    return vgs


def operate(design, corner, vdd, out=None, cm_offset=0.0):
    """The operating point at one corner and supply, outputs at VCM + cm_offset (or at out
    for the half-tail row), found by fixed-point iteration on the node voltages."""
    parts = design.parts
    vcm = vdd / 2
    iref = design.targets["iref"]
    sink_vds, top_vsd = design.targets["sink_vds"], design.targets["top_vsd"]
    v = {"VBN": 0.6, "RF": sink_vds, "VCN": sink_vds + 0.6, "VBP": vdd - 1.0, "VCP": vdd - top_vsd - 1.0,
         "MBPX": sink_vds, "MBCX": sink_vds, "F": sink_vds, "X": vdd - top_vsd, "TAIL": vcm + 0.4,
         "S": vcm - 0.4, "CMFB": vdd - 1.0}
    i = {}
    output = vcm + cm_offset
    for _ in range(200):
        previous = dict(v)
        v["VBN"] = vgs_at(design, parts["MREF"], corner, iref, v["RF"])
        v["RF"] = v["VCN"] - vgs_at(design, parts["MREFC"], corner, iref, v["VBN"] - v["RF"], v["RF"])
        for name, drain in (("MBP", "VBP"), ("MBC", "VCP")):
            i[name] = unit_current(design, parts[f"{name}N"], corner, v["VBN"], v[f"{name}X"])
            v[f"{name}X"] = v["VCN"] - vgs_at(design, parts[f"{name}K"], corner, i[name], v[drain] - v[f"{name}X"],
                                              v[f"{name}X"])
        v["VBP"] = vdd - diode(design, parts["MBPD"], corner, i["MBP"])
        v["VCP"] = vdd - diode(design, parts["MVCP"], corner, i["MBC"])
        vsg_bias = vdd - v["VBP"]
        i["MBNP"] = unit_current(design, parts["MBNP"], corner, vsg_bias, vdd - v["VCN"])
        v["VCN"] = diode(design, parts["MVCN"], corner, i["MBNP"])

        i["tail"] = unit_current(design, parts["MTAIL"], corner, vsg_bias, vdd - v["TAIL"])
        i["input"] = i["tail"] / 2
        v["TAIL"] = vcm + vgs_at(design, parts["MINP"], corner, i["input"], v["TAIL"] - v["F"])
        i["sink"] = unit_current(design, parts["MSINKP"], corner, v["VBN"], v["F"])
        i["top"] = i["sink"] - i["input"]
        if i["top"] <= 0:
            raise SizingError(f"{corner} {vdd} V: the sinks carry less than the input devices")
        v["F"] = v["VCN"] - vgs_at(design, parts["MCASP"], corner, i["top"], output - v["F"], v["F"])
        v["X"] = v["VCP"] + vgs_at(design, parts["MTCP"], corner, i["top"], v["X"] - output, vdd - v["X"])
        v["CMFB"] = vdd - vgs_at(design, parts["MTOPP"], corner, i["top"], vdd - v["X"])
        i["half"] = unit_current(design, parts["MHT1B"], corner, v["VBN"], v["S"])
        v["S"] = vcm - vgs_at(design, parts["MS1B"], corner, i["half"], v["CMFB"] - v["S"], v["S"])
        for key in v:
            v[key] = min(max(0.5 * (v[key] + previous[key]), 0.0), vdd)
        if max(abs(v[key] - previous[key]) for key in v) < 1e-7:
            break
    else:
        raise SizingError(f"{corner} {vdd} V: the operating point did not settle")

    # what the CMFB delivers with the outputs at VCM, against what the tops must carry
    i["fixed"] = unit_current(design, parts["MFIX"], corner, vdd - v["VBP"], vdd - v["CMFB"])
    i["diode"] = 2 * i["half"] - i["fixed"]
    if i["diode"] <= 0:
        raise SizingError(f"{corner} {vdd} V: the fixed source takes all of the sense current")
    vsg_delivered = diode(design, parts["MDIO"], corner, i["diode"])
    i["top_delivered"] = unit_current(design, parts["MTOPP"], corner, vsg_delivered, vdd - v["X"])
    top = info(design, parts["MTOPP"], corner, vdd - v["CMFB"], vdd - v["X"])
    dio = info(design, parts["MDIO"], corner, vsg_delivered, vsg_delivered)
    sense = info(design, parts["MS1B"], corner, vcm - v["S"], v["CMFB"] - v["S"], v["S"])
    resistance = float(design.models["nfet_01v8_lvt"][corner].dc["R_CMFB"])

    figures = {"gm_sense": sense["gm"], "gmb_sense": sense["gmb"], "resistance": resistance,
               "gm_top": top["gm"], "gm_diode": dio["gm"], "top_error": i["top"] - i["top_delivered"],
               "vsg_delivered": vsg_delivered}
    point = Point(corner, vdd, v, i, {}, figures)
    point.margins = margins(design, point, out)
    i["startup"] = startup_idle(design, point)
    return point


def degenerated_gm(gm, gmb, resistance):
    """Transconductance from one gate of a split-source pair to the other half's drain,
    each half on its own ideal tail, the sources joined by resistance."""
    return gm / (2 + (gm + gmb) * resistance)


def cm_loop_gain(point, resistance=None):
    """Top current per volt of output common mode (A/V): both sensing pairs feed the diode,
    whose current is copied into each top by gm_top / gm_diode."""
    figures = point.figures
    resistance = figures["resistance"] if resistance is None else resistance
    return 2 * degenerated_gm(figures["gm_sense"], figures["gmb_sense"], resistance) * \
        figures["gm_top"] / figures["gm_diode"]


def diode_pole(design, point):
    """(Hz, F): the pole of the CMFB diode's node, its gm over the gates of both tops and of
    the diode and the drains on the node."""
    v = point.nodes
    corner, vdd = point.corner, point.vdd
    vsg = vdd - v["CMFB"]
    top = info(design, design["MTOPP"], corner, vsg, vdd - v["X"])
    diode_device = info(design, design["MDIO"], corner, vsg, vsg)
    fixed = info(design, design["MFIX"], corner, vdd - v["VBP"], vsg)
    sense = info(design, design["MS1B"], corner, vdd / 2 - v["S"], v["CMFB"] - v["S"], v["S"])
    capacitance = 2 * top["cgg"] + diode_device["cgg"] + diode_device["cdd"] + fixed["cdd"] + 2 * sense["cdd"]
    return diode_device["gm"] / (2 * math.pi * capacitance), capacitance


def cm_error(design, point):
    """Output common mode from VCM (V) at the worst systematic top-current error: the
    corner's own error (which holds the fixed source's and the half tails' copy errors,
    multiplied by the diode-to-top ratio) and the 10% sink-bias copy, in the same sense,
    with the resistor at the corner's res setting."""
    figures = point.figures
    error = abs(figures["top_error"]) + SINK_BIAS_COPY * point.currents["sink"]
    return error / cm_loop_gain(point, figures["resistance"] * RES_CORNER.get(point.corner, 1.0))


def split_pair(design, point, out):
    """Source of the output-side half (V) and its tail's gate, with its gate at out and the
    other gate at VCM, solved large-signal with the resistor current between the halves."""
    parts = design.parts
    corner, vdd = point.corner, point.vdd
    vcm = vdd / 2
    vbn = point.nodes["VBN"]
    drain = vdd - point.figures["vsg_delivered"]
    resistance = point.figures["resistance"]
    through = 0.0
    source_a = source_b = point.nodes["S"]
    for _ in range(400):
        tail_a = unit_current(design, parts["MHT1A"], corner, vbn, source_a)
        tail_b = unit_current(design, parts["MHT1B"], corner, vbn, source_b)
        current_a, current_b = tail_a - through, tail_b + through
        if current_a <= 0:
            raise SizingError(f"{corner} {vdd} V: the output-side sense device is off at OUT {out:.3f} V")
        source_a = out - vgs_at(design, parts["MS1A"], corner, current_a, drain - source_a, source_a)
        source_b = vcm - vgs_at(design, parts["MS1B"], corner, current_b, drain - source_b, source_b)
        new = (source_b - source_a) / resistance
        if abs(new - through) < 1e-14:
            return source_a
        through = 0.7 * through + 0.3 * new
    raise SizingError(f"{corner} {vdd} V: the split pair did not settle at OUT {out:.3f} V")


def vds_margin(design, name, corner, vgs, vds, vsb=0.0):
    part = design.parts[name]
    saturation = design.models[part.model][corner].look("VDSAT", part.length, vgs, vds, vsb)
    return vds - saturation


def margins(design, point, out=None):
    """(node, VDS less VDSsat) of every device at the point, magnitudes for pfet."""
    v, i = point.nodes, point.currents
    corner, vdd = point.corner, point.vdd
    vcm = vdd / 2
    output = vcm
    vsg_bias = vdd - v["VBP"]
    rows = {
        "MSINKP": ("F", vds_margin(design, "MSINKP", corner, v["VBN"], v["F"])),
        "MCASP": ("OUT", vds_margin(design, "MCASP", corner, v["VCN"] - v["F"], output - v["F"], v["F"])),
        "MTOPP": ("X", vds_margin(design, "MTOPP", corner, vdd - v["CMFB"], vdd - v["X"])),
        "MTCP": ("OUT", vds_margin(design, "MTCP", corner, v["X"] - v["VCP"], v["X"] - output, vdd - v["X"])),
        "MTAIL": ("TAIL", vds_margin(design, "MTAIL", corner, vsg_bias, vdd - v["TAIL"])),
        "MINP": ("F", vds_margin(design, "MINP", corner, v["TAIL"] - vcm, v["TAIL"] - v["F"])),
        "MHT1B": ("S", vds_margin(design, "MHT1B", corner, v["VBN"], v["S"])),
        "MS1B": ("CMFB", vds_margin(design, "MS1B", corner, vcm - v["S"], v["CMFB"] - v["S"], v["S"])),
        "MS1A": ("CMO", vds_margin(design, "MS1A", corner, vcm - v["S"], vdd - point.figures["vsg_delivered"]
                                   - v["S"], v["S"])),
        "MFIX": ("CMFB", vds_margin(design, "MFIX", corner, vsg_bias, vdd - v["CMFB"])),
        "MDIO": ("CMFB", vds_margin(design, "MDIO", corner, vdd - v["CMFB"], vdd - v["CMFB"])),
        "MREF": ("RF", vds_margin(design, "MREF", corner, v["VBN"], v["RF"])),
    }
    return rows


# the rows

@dataclass
class Row:
    """One headroom figure: what it is, where, and its margin (V) against its limit."""
    row: str
    device: str
    node: str
    corner: str
    vdd: float
    margin: float


def headroom_rows(design, points):
    """Every headroom row of the architecture at its corners."""
    rows = []
    for corner, vdd in HEADROOM_CORNERS["cold"]:
        point = points[(corner, vdd)]
        for name in ("MTAIL",):
            node, value = point.margins[name]
            rows.append(Row("tail", name, node, corner, vdd, value - MARGIN))
        for name in ("MS1B", "MS1A", "MHT1B", "MDIO", "MFIX"):
            node, value = point.margins[name]
            rows.append(Row("CMFB at VCM", name, node, corner, vdd, value - MARGIN))
    for corner, vdd in HEADROOM_CORNERS["hot"]:
        point = points[(corner, vdd)]
        for name in ("MINP", "MSINKP"):
            node, value = point.margins[name]
            rows.append(Row("input pair and sinks", name, node, corner, vdd, value - MARGIN))

    # half tails at OUT = VCM - 0.25 V less the CM error of the budget, tt, 1.6 V
    point = points[("tt", 1.6)]
    out = point.vdd / 2 - 0.25 - CM_LIMIT
    source = split_pair(design, point, out)
    saturation = design.models["nfet_01v8"]["tt"].look("VDSAT", design["MHT1A"].length, point.nodes["VBN"],
                                                       source, 0.0)
    rows.append(Row(f"half tail at OUT {out:.2f} V", "MHT1A", "S1A", "tt", 1.6, source - saturation - MARGIN))

    # output range at every corner, 1.6 V
    for corner in ALL_CORNERS:
        point = points[(corner, 1.6)]
        v = point.nodes
        cascode = info(design, design["MCASP"], corner, v["VCN"] - v["F"], 0.8 - v["F"], v["F"])
        top_cascode = info(design, design["MTCP"], corner, v["X"] - v["VCP"], v["X"] - 0.8, 1.6 - v["X"])
        low = v["F"] + cascode["vdsat"]
        high = v["X"] - top_cascode["vdsat"]
        rows.append(Row("output range, low end", "MCASP", "OUT", corner, 1.6, SWING_LOW - low))
        rows.append(Row("output range, high end", "MTCP", "OUT", corner, 1.6, high - SWING_HIGH))
    return rows


def worst(rows):
    """The row of least margin; the first of equal ones."""
    if not rows:
        raise SizingError("no headroom rows")
    return min(rows, key=lambda row: row.margin)


def check_headroom(rows):
    """Raise on every row below its limit, naming device, node, corner and margin."""
    short = [row for row in rows if row.margin < 0]
    if short:
        raise SizingError("; ".join(
            f"{row.row}: {row.device} at {row.node}, {row.corner} {row.vdd} V, "
            f"{(row.margin + (MARGIN if 'range' not in row.row else 0)) * 1e3:.1f} mV, "
            f"{-row.margin * 1e3:.1f} mV short" for row in short))


def check_cm(errors):
    """Raise when the output CM leaves VCM by more than CM_LIMIT at any (corner, vdd)."""
    if not errors:
        raise SizingError("no CM error figures")
    over = {key: value for key, value in errors.items() if abs(value) > CM_LIMIT}
    if over:
        raise SizingError("; ".join(f"output CM {value * 1e3:.1f} mV from VCM at {corner} {vdd} V, "
                                    f"limit {CM_LIMIT * 1e3:.0f} mV"
                                    for (corner, vdd), value in sorted(over.items())))


# budgets

def startup_idle(design, point):
    """Drain current (A) of the start-up device in the live state, where its gate (the IREF
    pin, at VBN) sits below its source VCN."""
    part = design["MSU"]
    v = point.nodes
    if v["VCN"] <= v["VBN"]:
        raise SizingError(f"{point.corner} {point.vdd} V: the start-up device's gate is "
                          f"{(v['VBN'] - v['VCN']) * 1e3:.0f} mV above its source in the live state")
    return idle_current(design.models[part.model][point.corner], part.length, v["VBN"] - v["VCN"],
                        point.vdd - v["VCN"], v["VCN"]) * part.fingers


def idle_current(table, length, vgs, vds, vsb):
    """A unit's current (A) at a VGS below the tables, which start at 0 V. Near 0 V the
    tables read the junction's leakage, not the channel, so the current is taken three
    decades above that floor, where the channel in weak inversion carries it, and carried
    down at the gm/ID found there."""
    floor = table.current(length, 0.0, vds, vsb)
    for step in range(1, 41):
        anchor = step * 0.025
        found = table.point(length, anchor, vds, vsb)
        if found["id"] >= 1000 * floor:
            return found["id"] * math.exp((vgs - anchor) * found["gm_id"])
    raise SizingError(f"{table.device} at {table.corner}: no channel current three decades above the "
                      f"leakage below VGS 1 V")


def current_budget(design, point):
    i = point.currents
    rows = [("Input tail", i["tail"]),
            ("Top sources, two branches", 2 * i["top"]),
            ("CMFB sensing pairs, four half tails", 4 * i["half"]),
            ("Bias generation", i["MBP"] + i["MBC"] + i["MBNP"]),
            ("Start-up, idle", i["startup"]),
            ("Reference into IREF", design.targets["iref"])]
    return rows, sum(value for _, value in rows)


def noise_budget(design, point):
    """Input-referred noise power (V^2) of each device from 200 Hz to 10 kHz, both halves;
    cascodes are left out, because their source sees the sink's output resistance."""
    v = point.nodes
    corner, vdd = point.corner, point.vdd
    vcm = vdd / 2
    low, high = BAND
    pair = info(design, design["MINP"], corner, v["TAIL"] - vcm, v["TAIL"] - v["F"])
    gm = pair["gm"]
    bias = {
        "MINP": (v["TAIL"] - vcm, v["TAIL"] - v["F"], 0.0),
        "MSINKP": (v["VBN"], v["F"], 0.0),
        "MTOPP": (vdd - v["CMFB"], vdd - v["X"], 0.0),
    }
    names = {"MINP": "Input pair, both devices", "MSINKP": "Folding sinks, both",
             "MTOPP": "Top sources, both"}
    rows = []
    for name, (vgs, vds, vsb) in bias.items():
        part = design[name]
        table = design.models[part.model][corner]
        thermal, flicker, exponent = table.noise_at(part.length, vgs, vds, vsb, part.fingers)
        power = 2 * band_power(thermal, flicker, exponent, low, high) / gm ** 2
        rows.append((names[name], power, 2 * thermal * (high - low) / gm ** 2))
    attenuation = (INPUT_CAP + FEEDBACK_CAP + pair["cgg"]) / INPUT_CAP
    return rows, attenuation, gm, pair["cgg"]


def total_noise(rows, attenuation):
    return math.sqrt(sum(power for _, power, _ in rows)) * attenuation


def nef(noise, current, kelvin):
    thermal_voltage = BOLTZMANN * kelvin / ELECTRON
    bandwidth = BAND[1] - BAND[0]
    return noise * math.sqrt(2 * current / (math.pi * thermal_voltage * 4 * BOLTZMANN * kelvin * bandwidth))


# sizes.toml

def microamps(current):
    """A current in uA to 0.1 nA, or to four figures below that (the start-up's leakage)."""
    return f"{current * 1e6:.4f}" if current >= 1e-10 else f"{current * 1e6:.3e}"


# operating points written with the sizes: the starts of the inner nets in benches/mc.sp
# and benches/rejection.sp
OP_POINTS = [("tt", 1.6), ("tt", 1.8)]


def node_voltages(point):
    """Every node of the script's operating point (V), CMO included."""
    nodes = dict(point.nodes)
    nodes["CMO"] = point.vdd - point.figures["vsg_delivered"]
    return nodes


def sizes_text(design, points, total, noise):
    point = points[("tt", 1.8)]
    lines = ["# Generated by design/ota_fc/size.py from the gm/ID tables of build/gmid; edit the script, not this file.",
             "# w is the width of one finger (um), nf the fingers of one instance, count the instances.",
             "",
             "[summary]",
             f"supply_current_ua = {total * 1e6:.3f}",
             f"noise_uvrms = {noise * 1e6:.3f}",
             f"gbw_mhz = {point.figures['gbw'] / 1e6:.3f}",
             ""]
    for corner, vdd in OP_POINTS:
        nodes = node_voltages(points[(corner, vdd)])
        lines += ["[[op]]", f'corner = "{corner}"', f"vdd = {vdd}",
                  "nodes = {" + ", ".join(f"{name} = {value:.4f}" for name, value in nodes.items()) + "}", ""]
    for part in design.parts.values():
        nf, count = part.instances()
        lines += ["[[device]]",
                  f'name = "{part.name}"',
                  f'role = "{part.role}"',
                  f'model = "sky130_fd_pr__{part.model}"',
                  f"w = {part.width:g}",
                  f"l = {part.length:g}",
                  f"nf = {nf}",
                  f"count = {count}",
                  f'd = "{part.drain}"',
                  f'g = "{part.gate}"',
                  f's = "{part.source}"',
                  f'b = "{part.body}"',
                  f"current_ua = {microamps(part.current)}",
                  ""]
    model, segment, segments = CMFB_RESISTOR
    for pair in "12":
        lines += ["[[resistor]]",
                  f'name = "RCMFB{pair}"',
                  'role = "CMFB degeneration"',
                  f'model = "{model}"',
                  "w = 0.35",
                  f"l = {segment:g}",
                  f"segments = {segments}",
                  f'ends = ["S{pair}A", "S{pair}B"]',
                  'b = "VSS"',
                  f"ohms = {point.figures['resistance']:.0f}",
                  ""]
    return "\n".join(lines)


def part_currents(design, point):
    i = point.currents
    currents = {"MSINKP": i["sink"], "MSINKN": i["sink"], "MREF": design.targets["iref"],
                "MREFC": design.targets["iref"], "MCASP": i["top"], "MCASN": i["top"],
                "MTOPP": i["top"], "MTOPN": i["top"], "MTCP": i["top"], "MTCN": i["top"],
                "MTAIL": i["tail"], "MINP": i["input"], "MINN": i["input"],
                "MBPN": i["MBP"], "MBPK": i["MBP"], "MBCN": i["MBC"], "MBCK": i["MBC"],
                "MBPD": i["MBP"], "MBNP": i["MBNP"], "MVCN": i["MBNP"], "MVCP": i["MBC"],
                "MFIX": i["fixed"], "MFIXO": i["fixed"], "MDIO": i["diode"], "MDIOO": i["diode"],
                "MSU": i["startup"]}
    for pair in "12":
        for side in "AB":
            currents[f"MHT{pair}{side}"] = i["half"]
            currents[f"MS{pair}{side}"] = i["half"]
    for name, part in design.parts.items():
        if name not in currents:
            raise SizingError(f"no current for {name}")
        part.current = currents[name]


# report

def analyse(design):
    """Operating points at every corner and supply, the rows and the budgets."""
    points = {(corner, vdd): operate(design, corner, vdd) for corner in ALL_CORNERS for vdd in SUPPLIES}
    rows = headroom_rows(design, points)
    errors = {key: cm_error(design, point) for key, point in points.items()}
    nominal = points[("tt", 1.8)]
    pair = info(design, design["MINP"], "tt", nominal.nodes["TAIL"] - 0.9, nominal.nodes["TAIL"] - nominal.nodes["F"])
    nominal.figures["gbw"] = pair["gm"] / (2 * math.pi * LOAD)
    part_currents(design, nominal)
    return points, rows, errors


def report(design, points, rows, errors, out=sys.stdout):
    nominal = points[("tt", 1.8)]
    budget, total = current_budget(design, nominal)
    print("Devices (tt, 1.8 V, 27 C)", file=out)
    for part in design.parts.values():
        nf, count = part.instances()
        print(f"  {part.name:7} {part.role:28} {part.model:14} W {part.width:g} x {part.fingers:3} fingers "
              f"({count} x nf {nf}) L {part.length:g}  {part.current * 1e6:7.3f} uA", file=out)
    print("Nodes (tt, 1.8 V, 27 C): " + ", ".join(f"{key} {value:.3f}" for key, value in nominal.nodes.items()),
          file=out)
    print("Current budget (tt, 1.8 V, 27 C)", file=out)
    for name, value in budget:
        print(f"  {name:38} {value * 1e6:6.2f} uA", file=out)
    print(f"  {'Total':38} {total * 1e6:6.2f} uA", file=out)
    idle = {key: point.currents["startup"] for key, point in points.items()}
    most = max(idle, key=idle.get)
    print(f"Start-up idle current: {nominal.currents['startup']:.2e} A at tt, 1.8 V; most "
          f"{idle[most]:.2e} A at {most[0]} {most[1]} V", file=out)

    noises = {}
    for key, point in points.items():
        noise_rows, attenuation, gm, cgg = noise_budget(design, point)
        noises[key] = (total_noise(noise_rows, attenuation), noise_rows, attenuation, gm, cgg)
    noise, noise_rows, attenuation, gm, cgg = noises[("tt", 1.8)]
    print("Noise budget, input-referred, 200 Hz to 10 kHz (tt, 1.8 V, 27 C)", file=out)
    for name, power, thermal in sorted(noise_rows, key=lambda row: -row[1]):
        print(f"  {name:38} {math.sqrt(power) * 1e6:5.2f} uVrms (thermal {math.sqrt(thermal) * 1e6:4.2f})",
              file=out)
    print(f"  {'Input attenuation':38} x {attenuation:.4f} (Cgg {cgg * 1e15:.0f} fF on 20 pF)", file=out)
    print(f"  {'Total':38} {noise * 1e6:5.2f} uVrms", file=out)
    worst_key = max(noises, key=lambda key: noises[key][0])
    print(f"  worst over the corners: {noises[worst_key][0] * 1e6:.2f} uVrms at {worst_key[0]} {worst_key[1]} V",
          file=out)
    print(f"NEF {nef(noise, total, 300.15):.2f} (tt, 1.8 V, 27 C, {total * 1e6:.2f} uA)", file=out)
    print(f"GBW {nominal.figures['gbw'] / 1e6:.2f} MHz (gm {gm * 1e6:.1f} uS into 2 pF)", file=out)
    loop = cm_loop_gain(nominal)
    unity = loop / (2 * math.pi * LOAD)
    pole, capacitance = diode_pole(design, nominal)
    print(f"CM loop: {loop * 1e6:.2f} uA/V, unity gain near {unity / 1e6:.2f} MHz, "
          f"diode ratio gm_top/gm_diode {nominal.figures['gm_top'] / nominal.figures['gm_diode']:.2f}", file=out)
    print(f"  CMFB node: {capacitance * 1e15:.0f} fF, pole near {pole / 1e6:.2f} MHz, phase margin about "
          f"{90 - math.degrees(math.atan(unity / pole)):.0f} degrees from these two poles alone", file=out)

    print("Output CM from VCM at the worst systematic top-current error", file=out)
    for (corner, vdd), value in sorted(errors.items(), key=lambda item: -abs(item[1]))[:5]:
        print(f"  {corner:8} {vdd} V  {value * 1e3:5.1f} mV", file=out)
    print("Headroom rows (margin over the limit)", file=out)
    for row in sorted(rows, key=lambda row: row.margin):
        print(f"  {row.row:28} {row.device:7} {row.node:5} {row.corner:8} {row.vdd} V  {row.margin * 1e3:6.1f} mV",
              file=out)
    least = worst(rows)
    print(f"Worst headroom: {least.row}, {least.device} at {least.node}, {least.corner} {least.vdd} V, "
          f"{least.margin * 1e3:.1f} mV over its limit", file=out)
    return total, noise


def main(argv=None):
    parser = argparse.ArgumentParser(prog="design/ota_fc/size.py")
    parser.add_argument("--tables", default="build/gmid")
    parser.add_argument("--out", default=str(SIZES))
    parser.add_argument("--check", action="store_true", help="fail when the written file would differ")
    args = parser.parse_args(argv)
    try:
        design = size(TARGETS, args.tables)
        points, rows, errors = analyse(design)
        total, noise = report(design, points, rows, errors)
        check_headroom(rows)
        check_cm(errors)
        text = sizes_text(design, points, total, noise)
    except (SizingError, TableError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    path = Path(args.out)
    if args.check:
        old = path.read_text() if path.is_file() else ""
        if old != text:
            sys.stderr.writelines(difflib.unified_diff(old.splitlines(True), text.splitlines(True),
                                                       str(path), "regenerated"))
            print(f"error: {path} differs from what size.py writes", file=sys.stderr)
            return 1
        print(f"{path} is up to date")
        return 0
    path.write_text(text)
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
