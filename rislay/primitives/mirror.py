"""Cascode current mirror: a mirror row and a cascode row above it, in one common-centroid order."""

from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

from .. import magic
from ..device import Unit, probe
from ..netlist import Mos, subckt
from ..tech import RULES, SizeError, check_keys, check_name, to_grid
from .pair import (GATE_STUB_WIDTH, JOINER_SPACE, JOINER_WIDTH, NWELL_MARGIN, RING_CLEARANCE,
                   ROW_CLEARANCE, SOURCE_WIDTH, STUB_WIDTH, TAP_HEIGHT, TRACK_MARGIN, TRACK_SPACE,
                   TRACK_WIDTH, UNIT_GAP, tap_strip)
from .ring import GuardRing

PORTS = ("DA", "DB", "XA", "XB", "G", "GC", "S", "B", "DUM")
DEVICES = ("nfet_01v8", "pfet_01v8")

# The XA and XB tracks are reached from both rows. Each row lands its via2 in its own
# half of the track, so stubs of the two rows never end side by side on metal 2. A stub
# that ends there runs 0.06 um past its via2 for the metal 2 overlap of via2.4a.
SHARED_WIDTH = to_grid("1.2", "track")
VIA2_MARGIN = (TRACK_WIDTH - RULES["via2_size"]) // 2
STUB_END = to_grid("0.06", "stub")

# nets of each row's units: gate, even contact strips, odd contact strips
NETS = {
    "mirror": {"A": ("G", "S", "XA"), "B": ("G", "S", "XB"), "D": ("DUM", "DUM", "DUM")},
    "cascode": {"A": ("GC", "XA", "DA"), "B": ("GC", "XB", "DB"), "D": ("DUM", "DUM", "DUM")},
}


def whole(value, name, least):
    if not isinstance(value, int) or isinstance(value, bool) or value < least:
        raise SizeError(f"{name} = {value!r} must be a whole number, at least {least}")
    return value


def sequence(units, ratio):
    """Palindrome of units A and ratio * units B units, each spread evenly along the row."""
    counts = {"A": units, "B": units * ratio}
    if counts["A"] % 2 and counts["B"] % 2:
        raise SizeError(f"units = {units} and ratio = {ratio} give {counts['A']} A and "
                        f"{counts['B']} B units, two odd counts that no palindrome row can hold")
    total = counts["A"] + counts["B"]
    fewer = "A" if counts["A"] <= counts["B"] else "B"
    more = "B" if fewer == "A" else "A"
    row = [more] * total
    spread = counts[fewer]
    for number in range(spread):
        # the ideal place of each unit of the fewer branch, halves rounded away from the centre
        place = Fraction((2 * number + 1) * total - spread, 2 * spread)
        lower = place.numerator // place.denominator
        if place - lower == Fraction(1, 2):
            index = lower if 2 * place < total - 1 else lower + 1
        else:
            index = round(place)
        row[index] = fewer
    text = "".join(row)
    if text != text[::-1] or text.count("A") != counts["A"]:
        raise SizeError(f"units = {units} and ratio = {ratio}: the spread row {text} is no palindrome")
    return text


def flipped(box, height):
    return (box[0], height - box[3], box[2], height - box[1])


def unit_routing(geometry, side):
    """Gate bar, strip metal and via1 of one unit placed at the origin, with the stub anchors.

    The shapes are worked out as for a unit with its gate contacts on top, as in the pair,
    and flipped about the unit's middle when its gate contacts are at the bottom.
    """
    height = geometry.height
    turn = (lambda box: flipped(box, height)) if side == "bottom" else (lambda box: box)
    top_pads = [turn(box) for box in (geometry.top_pads if side == "top" else geometry.bottom_pads)]
    bottom_pads = [turn(box) for box in (geometry.bottom_pads if side == "top" else geometry.top_pads)]
    strips = [turn(box) for box in geometry.strips]
    diff = turn(geometry.diff)
    if not top_pads:
        raise SizeError(f"the generator drew no gate contact on the {side} of the unit")
    via = RULES["via1_size"]
    shapes = []

    # gate bar joining the unit's gate contacts, and a joiner to the far side's contacts
    pad_top = max(box[3] for box in top_pads)
    pad_bottom = min(box[1] for box in top_pads)
    bar_top = max(pad_top, pad_bottom + via)
    centre = (diff[0] + diff[2]) // 2
    left = min(min(box[0] for box in top_pads), centre - via // 2 - RULES["via1_m1_end"])
    right = max(max(box[2] for box in top_pads), centre + via // 2 + RULES["via1_m1_end"])
    joiner_left = diff[0] - JOINER_SPACE - JOINER_WIDTH
    if bottom_pads:
        left = joiner_left
    shapes.append(("metal1", (left, pad_bottom, right, bar_top)))
    shapes.append(("via1", (centre - via // 2, pad_bottom, centre + via // 2, pad_bottom + via)))
    if bottom_pads:
        low = min(box[1] for box in bottom_pads)
        high = max(box[3] for box in bottom_pads)
        bottom_right = max(box[2] for box in bottom_pads)
        shapes.append(("metal1", (joiner_left, min(low, high - via), bottom_right, high)))
        shapes.append(("metal1", (joiner_left, min(low, high - via), joiner_left + JOINER_WIDTH, bar_top)))

    # contact strips widened to via1 over their length
    strip_anchors = []
    for strip in strips:
        middle = (strip[0] + strip[2]) // 2
        shapes.append(("metal1", (middle - via // 2, strip[1], middle + via // 2, strip[3])))
        shapes.append(("via1", (middle - via // 2, strip[1] + RULES["via1_m1_end"],
                                middle + via // 2, strip[3] - RULES["via1_m1_end"])))
        strip_anchors.append((middle, strip[3]))

    shapes = [(layer, turn(box)) for layer, box in shapes]
    if side == "bottom":
        return shapes, (centre, height - pad_bottom), [(x, height - y) for x, y in strip_anchors]
    return shapes, (centre, pad_bottom), strip_anchors


@dataclass
class CascodeMirror:
    name: str
    device: str
    w: str
    l: str
    nf: int = 1
    cascode_l: str = None
    units: int = 2
    ratio: int = 1
    dummies: int = 1
    ring: bool = False

    parasitics = "rc"

    def __post_init__(self):
        check_name(self.name)
        if self.device not in DEVICES:
            raise SizeError(f"device = {self.device!r} is not taken by the mirror "
                            f"(it takes {' and '.join(DEVICES)})")
        if self.cascode_l is None:
            self.cascode_l = self.l
        # the mirror row has its gate contacts at the bottom, the cascode row on top
        self.mirror_unit = Unit.from_um(self.device, self.w, self.l, self.nf, gate_side="bottom")
        self.cascode_unit = Unit.from_um(self.device, self.w, self.cascode_l, self.nf,
                                         l_name="cascode_l")
        whole(self.units, "units", 1)
        whole(self.ratio, "ratio", 1)
        whole(self.dummies, "dummies", 1)
        if not isinstance(self.ring, bool):
            raise SizeError(f"ring = {self.ring!r} must be true or false")
        self.order = sequence(self.units, self.ratio)

    @classmethod
    def from_entry(cls, entry):
        required = ("name", "device", "w", "l")
        check_keys("mirror", entry, required + ("nf", "cascode_l", "units", "ratio", "dummies", "ring"),
                   required)
        return cls(**entry)

    @property
    def ports(self):
        return PORTS

    @property
    def polarity(self):
        return self.mirror_unit.kind.polarity

    @property
    def ring_kind(self):
        return "ptap" if self.polarity == "n" else "nwell"

    @property
    def row(self):
        ends = "D" * self.dummies
        return ends + self.order + ends

    # layout

    def plan(self, mirror_geometry, cascode_geometry):
        """Every unit placement, shape and label of the cell, and the guard ring with the lower
        left of its inner area, in grid steps."""
        geometries = {"mirror": mirror_geometry, "cascode": cascode_geometry}
        units = {"mirror": self.mirror_unit, "cascode": self.cascode_unit}
        routing = {row: unit_routing(geometries[row], units[row].gate_side) for row in geometries}
        shapes = []
        labels = []

        # both rows on one pitch, every cascode unit centred over its mirror unit
        widths = {row: geometry.diff[2] - geometry.diff[0] for row, geometry in geometries.items()}
        pitch = max(widths.values()) + UNIT_GAP
        twice_centre = {row: geometry.diff[0] + geometry.diff[2] for row, geometry in geometries.items()}
        shift = twice_centre["mirror"] - twice_centre["cascode"]
        if shift % 2:
            raise SizeError(f"{self.name}: the cascode unit cannot be centred over the mirror unit "
                            "on the 5 nm grid")
        left_pad = JOINER_WIDTH + 2 * JOINER_SPACE
        first = left_pad + UNIT_GAP + (pitch - UNIT_GAP - widths["mirror"]) // 2 - mirror_geometry.diff[0]
        offsets = {"mirror": first, "cascode": first + shift // 2}

        # rows: the extent of each unit's shapes, from its placement point
        def extent(row):
            geometry = geometries[row]
            boxes = [box for _, box in routing[row][0]] + [(0, 0, geometry.width, geometry.height)]
            return min(box[1] for box in boxes), max(box[3] for box in boxes)

        below = [("G", TRACK_WIDTH), ("DUM", TRACK_WIDTH)]
        between = [("DUM", TRACK_WIDTH), ("S", SOURCE_WIDTH), ("XA", SHARED_WIDTH),
                   ("XB", SHARED_WIDTH), ("DA", TRACK_WIDTH), ("DB", TRACK_WIDTH),
                   ("DUM", TRACK_WIDTH)]
        above = [("GC", TRACK_WIDTH), ("DUM", TRACK_WIDTH)]

        # the mirror row's lowest shape sits at y = 0
        mirror_low, mirror_high = extent("mirror")
        cascode_low, cascode_high = extent("cascode")
        origins = {"mirror": -mirror_low}
        tracks = {}
        y = -ROW_CLEARANCE
        for number, (net, width) in enumerate(below):
            tracks[("below", number)] = (net, y - width, y)
            y -= width + TRACK_SPACE
        y = origins["mirror"] + mirror_high + ROW_CLEARANCE
        for number, (net, width) in enumerate(between):
            tracks[("between", number)] = (net, y, y + width)
            y += width + TRACK_SPACE
        origins["cascode"] = y - TRACK_SPACE + ROW_CLEARANCE - cascode_low
        y = origins["cascode"] + cascode_high + ROW_CLEARANCE
        for number, (net, width) in enumerate(above):
            tracks[("above", number)] = (net, y, y + width)
            y += width + TRACK_SPACE

        def track_of(channel, net, row):
            found = [(y1, y2) for (name, _), (track_net, y1, y2) in tracks.items()
                     if name == channel and track_net == net]
            # each row's dummies have the DUM track between the rows nearest to them
            return found[0] if row == "mirror" else found[-1]

        # units, their own routing, and the stubs that leave them
        placements = []
        unit_boxes = []
        stubs = []          # (net, x, y where it leaves the unit, channel, width, row)
        for row in ("mirror", "cascode"):
            unit_shapes, gate_anchor, strip_anchors = routing[row]
            gate_channel = "below" if row == "mirror" else "above"
            for index, half in enumerate(self.row):
                x = offsets[row] + index * pitch
                y = origins[row]
                placements.append((f"{row[0]}{index}_{half}", units[row], x, y))
                unit_boxes.append((x, y, x + geometries[row].width, y + geometries[row].height))
                shapes += [(layer, (box[0] + x, box[1] + y, box[2] + x, box[3] + y))
                           for layer, box in unit_shapes]
                gate_net, even_net, odd_net = NETS[row][half]
                stubs.append((gate_net, x + gate_anchor[0], y + gate_anchor[1], gate_channel,
                              GATE_STUB_WIDTH, row))
                for number, (strip_x, strip_y) in enumerate(strip_anchors):
                    net = even_net if number % 2 == 0 else odd_net
                    stubs.append((net, x + strip_x, y + strip_y, "between", STUB_WIDTH, row))

        # track extents: matched nets over the matched units, DUM joined round the rows
        half_stub = STUB_WIDTH // 2
        matched = [x for net, x, *_ in stubs if net != "DUM"]
        dummy = [x for net, x, *_ in stubs if net == "DUM"]
        inner = (min(matched) - half_stub - TRACK_MARGIN, max(matched) + half_stub + TRACK_MARGIN)
        outer_left = min(dummy + [inner[0]]) - half_stub - TRACK_MARGIN
        outer_right = max(dummy + [inner[1]]) + half_stub + TRACK_MARGIN
        row_left = min(box[0] for box in unit_boxes + [box for _, box in shapes])
        row_right = max(box[2] for box in unit_boxes + [box for _, box in shapes])
        join_left = (min(outer_left, row_left) - TRACK_MARGIN - TRACK_WIDTH,
                     min(outer_left, row_left) - TRACK_MARGIN)
        join_right = (max(outer_right, row_right) + TRACK_MARGIN,
                      max(outer_right, row_right) + TRACK_MARGIN + TRACK_WIDTH)

        for (channel, number), (net, y1, y2) in tracks.items():
            if net == "DUM":
                shapes.append(("metal3", (join_left[0], y1, join_right[1], y2)))
            else:
                shapes.append(("metal3", (inner[0], y1, inner[1], y2)))
                labels.append((net, "metal3", ((inner[0] + inner[1]) // 2, (y1 + y2) // 2)))
        dummy_tracks = [(y1, y2) for net, y1, y2 in tracks.values() if net == "DUM"]
        lowest = min(y1 for y1, _ in dummy_tracks)
        highest = max(y2 for _, y2 in dummy_tracks)
        for x1, x2 in (join_left, join_right):
            shapes.append(("metal3", (x1, lowest, x2, highest)))
        top_dummy = tracks[("above", len(above) - 1)]
        labels.append(("DUM", "metal3", ((join_left[0] + join_right[1]) // 2,
                                         (top_dummy[1] + top_dummy[2]) // 2)))

        # stubs on metal2 from the row to their track, with via2 there
        via2 = RULES["via2_size"]
        for net, x, start, channel, width, row in stubs:
            y1, y2 = track_of(channel, net, row)
            upward = y1 >= start
            if net in ("XA", "XB"):
                if upward:
                    cut = y1 + VIA2_MARGIN
                    low, high = start, cut + via2 + STUB_END
                else:
                    cut = y2 - VIA2_MARGIN - via2
                    low, high = cut - STUB_END, start
            else:
                cut = (y1 + y2) // 2 - via2 // 2
                low, high = (start, y2) if upward else (y1, start)
            shapes.append(("metal2", (x - width // 2, low, x + width // 2, high)))
            shapes.append(("via2", (x - via2 // 2, cut, x + via2 // 2, cut + via2)))

        # the guard ring is the body tap, around everything drawn so far
        if self.ring:
            boxes = [box for _, box in shapes] + unit_boxes
            ring = GuardRing.enclosing(f"{self.name}_ring", self.ring_kind, boxes, RING_CLEARANCE, labels)
            return placements, shapes, labels, ring

        # Body taps along the top and the bottom, joined by metal 1 at both ends. One tap
        # would leave the far row more than the 15 um of LU.2 and LU.3 from it.
        tap_x1, tap_x2 = join_left[0], join_right[1]
        taps = [(highest + ROW_CLEARANCE, highest + ROW_CLEARANCE + TAP_HEIGHT),
                (lowest - ROW_CLEARANCE - TAP_HEIGHT, lowest - ROW_CLEARANCE)]
        metal_inset = to_grid("0.09", "tap")
        for tap_y1, _ in taps:
            shapes += tap_strip(self.polarity, tap_x1, tap_x2, tap_y1)
        metal_bottom = taps[1][0] + metal_inset
        metal_top = taps[0][1] - metal_inset
        for x1 in (tap_x1 + to_grid("0.14", "tap"), tap_x2 - to_grid("0.14", "tap") - TRACK_WIDTH):
            shapes.append(("metal1", (x1, metal_bottom, x1 + TRACK_WIDTH, metal_top)))
        labels.append(("B", "metal1", ((tap_x1 + tap_x2) // 2, (taps[0][0] + taps[0][1]) // 2)))

        if self.polarity == "p":
            shapes.insert(0, ("nwell", (tap_x1 - NWELL_MARGIN, taps[1][0] - NWELL_MARGIN,
                                        tap_x2 + NWELL_MARGIN, taps[0][1] + NWELL_MARGIN)))
        return placements, shapes, labels, None

    def script(self, mirror_geometry, cascode_geometry):
        placements, shapes, labels, ring = self.plan(mirror_geometry, cascode_geometry)
        tcl = magic.Tcl(self.name)
        for instance, unit, x, y in placements:
            for line in unit.gencell(instance, x, y):
                tcl.add(line)
        return tcl.finish(shapes, labels, ring)

    def bare(self):
        """The same units from the generator alone, in two spread rows, for timing."""
        tcl = magic.Tcl(f"bare_{self.name}")
        pitch = max(self.mirror_unit.l, self.cascode_unit.l) * self.nf + 4000
        height = self.mirror_unit.w + 4000
        for row, unit in enumerate((self.mirror_unit, self.cascode_unit)):
            for index in range(len(self.row)):
                for line in unit.gencell(f"u{row}_{index}", index * pitch, row * height):
                    tcl.add(line)
        return tcl.text()

    # netlist

    def devices(self):
        model = self.mirror_unit.kind.model
        found = []
        for row, unit in (("mirror", self.mirror_unit), ("cascode", self.cascode_unit)):
            for index, half in enumerate(self.row):
                gate, source, drain = NETS[row][half]
                for finger in range(self.nf):
                    found.append(Mos(f"{row[0].upper()}{half}{index}_{finger}", drain, gate, source,
                                     "B", model, unit.w, unit.l))
        return found

    def netlist(self):
        ring = f", in a {self.ring_kind} guard ring" if self.ring else ""
        header = [f"{self.name}: {self.device} cascode mirror, w {self.w} l {self.l} "
                  f"cascode_l {self.cascode_l} nf {self.nf}, {self.units} A and "
                  f"{self.units * self.ratio} B units, rows {self.row}{ring}",
                  "generated by rislay.primitives.mirror from cells/sweep.toml"]
        return subckt(self.name, self.ports, self.devices(), header)

    def build(self, out_root):
        """Write NAME.tcl, NAME.gds and NAME.spice in out_root/NAME."""
        run_dir = Path(out_root) / self.name
        mirror_geometry = probe(self.mirror_unit, run_dir / "probe")
        cascode_geometry = probe(self.cascode_unit, run_dir / "probe")
        return magic.build(self.script(mirror_geometry, cascode_geometry), self.netlist(),
                           out_root, self.name)
