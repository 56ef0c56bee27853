"""Matched poly resistors: equal segments in one row, in a mirrored common-centroid order."""

import json
from dataclasses import dataclass
from pathlib import Path

from .. import magic
from ..device import ProbeShapes, probe_alone
from ..netlist import Res, subckt
from ..tech import (RULES, SIZE_GRID_NM, SIZE_STEPS, SizeError, check_keys, check_name,
                    to_grid, um)
from .pair import tap_strip

POLYS = ("res_xhigh_po", "res_high_po")
LETTERS = "ABCD"

# the kit's fixed-width subcircuits, one for each model width
WIDTHS = {to_grid(text, "w"): text.replace(".", "p")
          for text in ("0.35", "0.69", "1.41", "2.85", "5.73")}

# The generators take l down to 0.5 um, but they draw Magic's resistor layer 0.08 um short
# at each end, and Magic's P+ poly.1a width rule (0.35 um) fails on it below l = 0.51 um.
L_MIN = to_grid("0.51", "l")

# spacings of the routing, in grid steps
SEGMENT_GAP = to_grid("0.48", "gap")      # poly to poly, as the generator spaces its own arrays
JOIN_WIDTH = to_grid("0.3", "join")
STUB_WIDTH = to_grid("0.32", "stub")      # via1 with 0.085 of metal 1 on both sides
TRACK_WIDTH = to_grid("0.3", "track")
TRACK_SPACE = to_grid("0.2", "track")
TRACK_MARGIN = to_grid("0.3", "margin")
ROW_CLEARANCE = to_grid("0.4", "clearance")
STRIP_WIDTH = to_grid("0.3", "strip")
STRIP_OVERLAP = to_grid("0.1", "strip")
TAP_CLEARANCE = to_grid("0.8", "tap")     # poly to tap, past the implants of both
TAP_HEIGHT = to_grid("0.41", "tap")


@dataclass(frozen=True)
class Segment:
    """One generator call: a poly resistor of width w and length l (grid steps)."""

    poly: str
    w: int
    l: int

    @property
    def model(self):
        return f"sky130_fd_pr__{self.poly}_{WIDTHS[self.w]}"

    @property
    def key(self):
        return f"{self.poly}_w{self.w}_l{self.l}"

    def gencell(self, instance, x, y):
        """Tcl that places the segment with its bounding box's lower left at (x, y)."""
        return [
            f"box values {um(x)}um {um(y)}um {um(x)}um {um(y)}um",
            f"magic::gencell sky130::{self.model} {instance} "
            f"w {um(self.w)} l {um(self.l)} m 1 nx 1 guard 0",
        ]


@dataclass
class SegmentGeometry:
    """Where the generator put a segment's shapes, in grid steps from its lower left."""

    width: int
    height: int
    poly: tuple
    body: tuple
    top_pad: tuple
    bottom_pad: tuple

    def to_json(self):
        return json.dumps(self.__dict__)

    @classmethod
    def from_json(cls, text):
        return cls(**{key: tuple(value) if isinstance(value, list) else value
                      for key, value in json.loads(text).items()})


def probe(segment, run_dir):
    """Draw the segment alone, read its GDS back and return its geometry."""
    geometry = probe_alone(segment, run_dir, SegmentGeometry, read_geometry)

    # checked on every call, so a cached geometry is held to the request too
    check_body(geometry, segment)
    return geometry


def check_body(geometry, segment):
    """The drawn body must have exactly the requested W and L."""
    left, bottom, right, top = geometry.body
    if (right - left, top - bottom) != (segment.w, segment.l):
        raise SizeError(f"segment {segment.key}: the generator drew a body of W {um(right - left)} um "
                        f"and L {um(top - bottom)} um for the requested W {um(segment.w)} um "
                        f"and L {um(segment.l)} um")


def read_geometry(gds_path, segment):
    """Shapes of a segment placed at the origin, the lower left of Magic's box."""
    shapes = ProbeShapes(gds_path, f"segment {segment.key}")
    region, boxes = shapes.region, shapes.boxes
    polys = boxes(region("poly"))
    bodies = boxes(region("poly") & region("poly_res"))
    if len(polys) != 1 or len(bodies) != 1:
        raise SizeError(f"segment {segment.key}: expected one poly and one body, "
                        f"found {len(polys)} and {len(bodies)}")
    body = bodies[0]
    pads = boxes(region("met1"))
    middle = body[1] + body[3]
    bottom_pads = [box for box in pads if box[1] + box[3] < middle]
    top_pads = [box for box in pads if box[1] + box[3] > middle]
    if len(bottom_pads) != 1 or len(top_pads) != 1:
        raise SizeError(f"segment {segment.key}: expected one metal 1 pad at each end, "
                        f"found {len(bottom_pads)} and {len(top_pads)}")
    drawn = boxes(region("poly") + region("li") + region("met1"))
    if min(box[0] for box in drawn) < 0 or min(box[1] for box in drawn) < 0:
        raise SizeError(f"segment {segment.key}: drawn shapes lie left of or below the placement point")
    return SegmentGeometry(
        width=max(box[2] for box in drawn), height=max(box[3] for box in drawn),
        poly=polys[0], body=body, top_pad=top_pads[0], bottom_pad=bottom_pads[0])


def whole(value):
    return isinstance(value, int) and not isinstance(value, bool)


@dataclass
class Resistor:
    name: str
    poly: str
    w: str
    l: str
    segments: int = 1
    resistors: int = 1
    dummies: int = 1

    # Magic's resistance extraction, which can fail on a cell without MOS, runs on every
    # resistor cell of the sweep, so the wiring keeps its resistance.
    parasitics = "rc"

    def __post_init__(self):
        check_name(self.name)
        if self.poly not in POLYS:
            raise SizeError(f"poly = {self.poly!r} is unknown (known: {', '.join(sorted(POLYS))})")
        w = to_grid(self.w, "w")
        if w not in WIDTHS:
            known = ", ".join(um(width) for width in WIDTHS)
            raise SizeError(f"w = {self.w} um has no model of {self.poly}, whose models are "
                            f"{known} um wide")
        l = to_grid(self.l, "l")
        if l < L_MIN:
            raise SizeError(f"l = {self.l} um is below the minimum {um(L_MIN)} um of {self.poly}: "
                            "under it Magic's P+ poly.1a width rule fails on the drawn body")
        if l % SIZE_STEPS:
            raise SizeError(f"l = {self.l} um is off the {SIZE_GRID_NM} nm grid of the kit's "
                            f"generators, which would draw it as {um(l + 1)} um")
        if not whole(self.resistors) or not 1 <= self.resistors <= len(LETTERS):
            raise SizeError(f"resistors = {self.resistors!r} must be a whole number from 1 to {len(LETTERS)}")
        if not whole(self.segments) or self.segments < 1:
            raise SizeError(f"segments = {self.segments!r} per resistor must be a whole number, at least 1")
        if self.resistors > 1 and self.segments % 2:
            raise SizeError(f"segments = {self.segments} per resistor is odd: the mirrored "
                            f"{self.group} order of {self.resistors} resistors needs an even count")
        if not whole(self.dummies) or self.dummies < 1:
            raise SizeError(f"dummies = {self.dummies!r} per row end: at least 1 is needed")
        self.segment = Segment(self.poly, w, l)

    @classmethod
    def from_entry(cls, entry):
        required = ("name", "poly", "w", "l")
        check_keys("resistor", entry, required + ("segments", "resistors", "dummies"), required)
        return cls(**entry)

    @property
    def letters(self):
        return LETTERS[:self.resistors]

    @property
    def group(self):
        return self.letters + self.letters[::-1]

    @property
    def ports(self):
        return tuple(f"{end}{letter}" for letter in self.letters for end in "PN") + ("B", "DUM")

    @property
    def matched(self):
        """Letters of the matched segments from left to right, without the dummies."""
        if self.resistors == 1:
            return "A" * self.segments
        return self.group * (self.segments // 2)

    @property
    def row(self):
        """Segments from left to right, dummies as D (which resistor D shares)."""
        ends = "D" * self.dummies
        return ends + self.matched + ends

    def series(self):
        """Each matched segment as (row index, letter, first net, second net, number in its
        resistor), the nets in the order from P to N. Every resistor starts at the bottom of its
        first segment, so an even-numbered segment has its first net at the bottom."""
        found = []
        counts = {letter: 0 for letter in self.letters}
        for place, letter in enumerate(self.matched):
            number = counts[letter]
            counts[letter] += 1
            nodes = [f"P{letter}"] + [f"{letter}_{join}" for join in range(1, self.segments)] + [f"N{letter}"]
            found.append((self.dummies + place, letter, nodes[number], nodes[number + 1], number))
        return found

    # layout

    def plan(self, geometry):
        """Every segment as (instance, x, y), every shape as (layer, box) and every label, in
        grid steps, the row's lower edge at y 0."""
        pitch = geometry.poly[2] - geometry.poly[0] + SEGMENT_GAP
        row = self.row
        placements = [(f"r{index}", index * pitch, 0) for index in range(len(row))]
        shapes = []
        labels = []

        def centre(index):
            return index * pitch + (geometry.poly[0] + geometry.poly[2]) // 2

        def pad(index, side):
            box = geometry.top_pad if side == "top" else geometry.bottom_pad
            return (box[0] + index * pitch, box[1], box[2] + index * pitch, box[3])

        def bar(index, side, x1, x2):
            box = pad(index, side)
            y1, y2 = (box[3] - JOIN_WIDTH, box[3]) if side == "top" else (box[1], box[1] + JOIN_WIDTH)
            return ("metal1", (x1, y1, x2, y2))

        series = self.series()
        row_top = geometry.height
        ends = {}           # net: [(row index, side)]
        for index, letter, first, second, number in series:
            lower, upper = (first, second) if number % 2 == 0 else (second, first)
            ends.setdefault(lower, []).append((index, "bottom"))
            ends.setdefault(upper, []).append((index, "top"))

        # series joins and ports
        if self.resistors == 1:
            highest = row_top
            lowest = 0
            for net, places in ends.items():
                if len(places) == 2:
                    (left, side), (right, _) = sorted(places)
                    shapes.append(bar(left, side, pad(left, side)[0], pad(right, side)[2]))
                else:
                    [(index, side)] = places
                    box = pad(index, side)
                    labels.append((net, "metal1", ((box[0] + box[2]) // 2, (box[1] + box[3]) // 2)))
        else:
            # Every join and port has a metal 2 track of its own over the whole row, and every
            # segment end a metal 1 stub through the whole stack of its side, so each resistor
            # gets the same metal and the same via1 count whatever its place in the row.
            rounds = range(self.segments - 1)
            above = [f"{letter}_{join + 1}" for join in rounds if join % 2 == 0 for letter in self.letters]
            below = [f"{letter}_{join + 1}" for join in rounds if join % 2 for letter in self.letters]
            below += [f"{end}{letter}" for letter in self.letters for end in "PN"]
            tracks = {}
            y = row_top + ROW_CLEARANCE
            for net in above:
                tracks[net] = (y, y + TRACK_WIDTH)
                y += TRACK_WIDTH + TRACK_SPACE
            highest = y - TRACK_SPACE
            y = -ROW_CLEARANCE
            for net in below:
                tracks[net] = (y - TRACK_WIDTH, y)
                y -= TRACK_WIDTH + TRACK_SPACE
            lowest = y + TRACK_SPACE

            matched = [centre(index) for index, *_ in series]
            half = STUB_WIDTH // 2
            span = (min(matched) - half - TRACK_MARGIN, max(matched) + half + TRACK_MARGIN)
            via = RULES["via1_size"]
            for net, (y1, y2) in tracks.items():
                shapes.append(("metal2", (span[0], y1, span[1], y2)))
                middle = (y1 + y2) // 2
                for index, side in ends[net]:
                    x = centre(index)
                    shapes.append(("via1", (x - via // 2, middle - via // 2, x + via // 2, middle + via // 2)))
                if net[0] in "PN":
                    labels.append((net, "metal2", ((span[0] + span[1]) // 2, middle)))
            for index, *_ in series:
                x = centre(index)
                top, bottom = pad(index, "top"), pad(index, "bottom")
                shapes.append(("metal1", (x - half, top[1], x + half, highest)))
                shapes.append(("metal1", (x - half, lowest, x + half, bottom[3])))

        # dummies: each end group tied by bars at both ends and a strip up its outer side
        dummy_low = highest + TRACK_SPACE if self.resistors > 1 else row_top + ROW_CLEARANCE
        dummy_track = (dummy_low, dummy_low + TRACK_WIDTH)
        count = self.dummies
        groups = ((range(count), "left"), (range(len(row) - count, len(row)), "right"))
        strips = []
        for members, side in groups:
            inner = members[-1] if side == "left" else members[0]
            outer = members[0] if side == "left" else members[-1]
            bottom = pad(outer, "bottom")
            if side == "left":
                strip = (bottom[0] - STRIP_WIDTH, bottom[0] + STRIP_OVERLAP)
                reach = (strip[0], pad(inner, "bottom")[2])
            else:
                strip = (bottom[2] - STRIP_OVERLAP, bottom[2] + STRIP_WIDTH)
                reach = (pad(inner, "bottom")[0], strip[1])
            shapes.append(bar(outer, "bottom", *reach))
            shapes.append(bar(outer, "top", *reach))
            shapes.append(("metal1", (strip[0], bottom[1], strip[1], dummy_track[1])))
            strips.append(strip)
            x = (strip[0] + strip[1]) // 2
            via = RULES["via1_size"]
            middle = (dummy_track[0] + dummy_track[1]) // 2
            shapes.append(("via1", (x - via // 2, middle - via // 2, x + via // 2, middle + via // 2)))
        left, right = strips[0][0], strips[1][1]
        shapes.append(("metal2", (left, dummy_track[0], right, dummy_track[1])))
        labels.append(("DUM", "metal2", ((left + right) // 2, (dummy_track[0] + dummy_track[1]) // 2)))

        # substrate tap under the row
        tap_top = min(lowest - ROW_CLEARANCE, geometry.poly[1] - TAP_CLEARANCE)
        tap_bottom = tap_top - TAP_HEIGHT
        shapes += tap_strip("n", left, right, tap_bottom)
        labels.append(("B", "metal1", ((left + right) // 2, (tap_bottom + tap_top) // 2)))

        # ports numbered in the order of the subcircuit
        labels.sort(key=lambda label: self.ports.index(label[0]))
        return placements, shapes, labels

    def script(self, geometry):
        placements, shapes, labels = self.plan(geometry)
        tcl = magic.Tcl(self.name)
        for instance, x, y in placements:
            for line in self.segment.gencell(instance, x, y):
                tcl.add(line)
        return tcl.finish(shapes, labels)

    def bare(self):
        """The same segments from the generator alone, spread along a row, for timing."""
        tcl = magic.Tcl(f"bare_{self.name}")
        pitch = self.segment.w + 4000
        for index in range(len(self.row)):
            for line in self.segment.gencell(f"r{index}", index * pitch, 0):
                tcl.add(line)
        return tcl.text()

    # netlist

    def devices(self):
        model = self.segment.model
        found = {index: Res(f"{letter}{index}", first, second, "B", model, self.segment.l)
                 for index, letter, first, second, _ in self.series()}
        for index in range(len(self.row)):
            if index not in found:
                found[index] = Res(f"DUM{index}", "DUM", "DUM", "B", model, self.segment.l)
        return [found[index] for index in sorted(found)]

    def netlist(self):
        header = [f"{self.name}: {self.poly} w {self.w} l {self.l}, {self.resistors} resistors "
                  f"of {self.segments} segments, row {self.row}",
                  "generated by rislay.primitives.resistor from cells/sweep.toml"]
        return subckt(self.name, self.ports, self.devices(), header)

    def build(self, out_root):
        """Write NAME.tcl, NAME.gds and NAME.spice in out_root/NAME."""
        run_dir = Path(out_root) / self.name
        geometry = probe(self.segment, run_dir / "probe")
        return magic.build(self.script(geometry), self.netlist(), out_root, self.name)
