"""Common-centroid differential pair with dummies."""

from dataclasses import dataclass
from pathlib import Path

from .. import magic
from ..device import Unit, probe
from ..netlist import Mos, subckt
from ..tech import RULES, SizeError, check_keys, check_name, to_grid
from .ring import GuardRing

PORTS = ("DA", "DB", "GA", "GB", "S", "B", "DUM")
PATTERNS = ("ABBA",)

# spacings of the routing, in grid steps
UNIT_GAP = to_grid("0.5", "gap")          # diffusion to diffusion between units
JOINER_WIDTH = to_grid("0.23", "joiner")
JOINER_SPACE = to_grid("0.14", "joiner")
STUB_WIDTH = to_grid("0.3", "stub")
GATE_STUB_WIDTH = to_grid("0.32", "stub")
TRACK_WIDTH = to_grid("0.5", "track")
SOURCE_WIDTH = to_grid("1.0", "track")
TRACK_SPACE = to_grid("0.4", "track")
ROW_CLEARANCE = to_grid("0.4", "clearance")
TRACK_MARGIN = to_grid("0.3", "margin")
TAP_HEIGHT = to_grid("0.41", "tap")
NWELL_MARGIN = to_grid("0.4", "nwell")
RING_CLEARANCE = to_grid("0.4", "ring")


def sequence(units):
    """Order of the halves along the row, without dummies."""
    return "ABBA" * (units // 2)


@dataclass
class Pair:
    name: str
    device: str
    w: str
    l: str
    nf: int = 1
    units: int = 2
    dummies: int = 1
    pattern: str = "ABBA"
    ring: bool = False

    parasitics = "rc"

    def __post_init__(self):
        self.unit = Unit.from_um(self.device, self.w, self.l, self.nf)
        if self.pattern not in PATTERNS:
            raise SizeError(f"pattern = {self.pattern!r} is not one of {', '.join(PATTERNS)}")
        if not isinstance(self.units, int) or isinstance(self.units, bool) or self.units < 2:
            raise SizeError(f"units = {self.units!r} per half: a common centroid needs at least 2")
        if self.units % 2:
            raise SizeError(f"units = {self.units} per half is odd: the {self.pattern} "
                            "common centroid needs an even count")
        if not isinstance(self.dummies, int) or isinstance(self.dummies, bool) or self.dummies < 1:
            raise SizeError(f"dummies = {self.dummies!r} per row end: at least 1 is needed")
        check_name(self.name)
        if not isinstance(self.ring, bool):
            raise SizeError(f"ring = {self.ring!r} must be true or false")

    @classmethod
    def from_entry(cls, entry):
        required = ("name", "device", "w", "l")
        check_keys("pair", entry, required + ("nf", "units", "dummies", "pattern", "ring"), required)
        return cls(**entry)

    @property
    def ports(self):
        return PORTS

    @property
    def ring_kind(self):
        return "ptap" if self.unit.kind.polarity == "n" else "nwell"

    @property
    def row(self):
        ends = "D" * self.dummies
        return ends + sequence(self.units) + ends

    # layout

    def plan(self, geometry):
        """Every shape of the cell as (layer, box), every label, and the guard ring with the
        lower left of its inner area, in grid steps."""
        unit = geometry
        shapes = []
        labels = []
        diff_width = unit.diff[2] - unit.diff[0]
        pitch = diff_width + UNIT_GAP
        needs_joiner = bool(unit.bottom_pads)
        left_pad = (JOINER_WIDTH + 2 * JOINER_SPACE) if needs_joiner else 0
        origin_x = left_pad - unit.diff[0] + UNIT_GAP
        origin_y = 0

        gate_stubs = []     # (net, x) at the top of each unit
        strip_stubs = []    # (net, x) at each contact strip
        pad_top = max(box[3] for box in unit.top_pads)
        pad_bottom = min(box[1] for box in unit.top_pads)
        via = RULES["via1_size"]
        bar_top = max(pad_top, pad_bottom + via)
        placements = []
        for index, half in enumerate(self.row):
            x = origin_x + index * pitch
            placements.append((f"u{index}_{half}", x, origin_y))
            gate_net = {"A": "GA", "B": "GB", "D": "DUM"}[half]
            drain_net = {"A": "DA", "B": "DB", "D": "DUM"}[half]
            source_net = "S" if half != "D" else "DUM"

            # gate bars joining the unit's gate contacts
            centre = x + (unit.diff[0] + unit.diff[2]) // 2
            left = min(box[0] for box in unit.top_pads) + x
            right = max(box[2] for box in unit.top_pads) + x
            left = min(left, centre - via // 2 - RULES["via1_m1_end"])
            right = max(right, centre + via // 2 + RULES["via1_m1_end"])
            joiner_left = x + unit.diff[0] - JOINER_SPACE - JOINER_WIDTH
            if needs_joiner:
                left = joiner_left
            shapes.append(("metal1", (left, pad_bottom, right, bar_top)))
            shapes.append(("via1", (centre - via // 2, pad_bottom, centre + via // 2, pad_bottom + via)))
            if needs_joiner:
                low = min(box[1] for box in unit.bottom_pads)
                high = max(box[3] for box in unit.bottom_pads)
                bottom_right = max(box[2] for box in unit.bottom_pads) + x
                shapes.append(("metal1", (joiner_left, min(low, high - via), bottom_right, high)))
                shapes.append(("metal1", (joiner_left, min(low, high - via), joiner_left + JOINER_WIDTH, bar_top)))
            gate_stubs.append((gate_net, centre, pad_bottom))

            # contact strips: even ones are sources, odd ones drains
            for number, strip in enumerate(unit.strips):
                net = source_net if number % 2 == 0 else drain_net
                middle = x + (strip[0] + strip[2]) // 2
                # the generator's strip is narrower than via1 at its ends, so widen it
                shapes.append(("metal1", (middle - via // 2, strip[1], middle + via // 2, strip[3])))
                shapes.append(("via1", (middle - via // 2, strip[1] + RULES["via1_m1_end"],
                                        middle + via // 2, strip[3] - RULES["via1_m1_end"])))
                strip_stubs.append((net, middle, strip[3]))

        row_left = origin_x + unit.diff[0] - left_pad
        row_right = origin_x + (len(self.row) - 1) * pitch + unit.diff[2]
        row_top = bar_top
        row_bottom = min([box[1] for box in unit.bottom_pads] + [unit.diff[1]])

        # horizontal tracks on metal3, nearest the row first
        below = [("DA", TRACK_WIDTH), ("DB", TRACK_WIDTH), ("S", SOURCE_WIDTH), ("DUM", TRACK_WIDTH)]
        above = [("GA", TRACK_WIDTH), ("GB", TRACK_WIDTH), ("DUM", TRACK_WIDTH)]
        tracks = {}
        y = row_bottom - ROW_CLEARANCE
        for net, width in below:
            tracks[("below", net)] = (y - width, y)
            y -= width + TRACK_SPACE
        lowest = y + TRACK_SPACE
        y = row_top + ROW_CLEARANCE
        for net, width in above:
            tracks[("above", net)] = (y, y + width)
            y += width + TRACK_SPACE
        highest = y - TRACK_SPACE

        matched = [x for net, x, _ in strip_stubs + gate_stubs if net != "DUM"]
        dummy = [x for net, x, _ in strip_stubs + gate_stubs if net == "DUM"]
        half_stub = STUB_WIDTH // 2
        inner = (min(matched) - half_stub - TRACK_MARGIN, max(matched) + half_stub + TRACK_MARGIN)
        outer_left = min(dummy + [inner[0]]) - half_stub - TRACK_MARGIN
        outer_right = max(dummy + [inner[1]]) + half_stub + TRACK_MARGIN
        join_left = (min(outer_left, row_left) - TRACK_MARGIN - TRACK_WIDTH, min(outer_left, row_left) - TRACK_MARGIN)
        join_right = (max(outer_right, row_right) + TRACK_MARGIN, max(outer_right, row_right) + TRACK_MARGIN + TRACK_WIDTH)

        for (side, net), (y1, y2) in tracks.items():
            if net == "DUM":
                shapes.append(("metal3", (join_left[0], y1, join_right[1], y2)))
            else:
                shapes.append(("metal3", (inner[0], y1, inner[1], y2)))
                labels.append((net, "metal3", ((inner[0] + inner[1]) // 2, (y1 + y2) // 2)))
        for x1, x2 in (join_left, join_right):
            shapes.append(("metal3", (x1, tracks[("below", "DUM")][0], x2, tracks[("above", "DUM")][1])))
        dum_track = tracks[("above", "DUM")]
        labels.append(("DUM", "metal3", ((join_left[0] + join_right[1]) // 2, (dum_track[0] + dum_track[1]) // 2)))

        # stubs on metal2, with via2 at the track of their own net
        via2 = RULES["via2_size"]
        for net, x, start in strip_stubs:
            y1, y2 = tracks[("below", net)]
            shapes.append(("metal2", (x - half_stub, y1, x + half_stub, start)))
            middle = (y1 + y2) // 2
            shapes.append(("via2", (x - via2 // 2, middle - via2 // 2, x + via2 // 2, middle + via2 // 2)))
        half_gate = GATE_STUB_WIDTH // 2
        for net, x, start in gate_stubs:
            y1, y2 = tracks[("above", net)]
            shapes.append(("metal2", (x - half_gate, start, x + half_gate, y2)))
            middle = (y1 + y2) // 2
            shapes.append(("via2", (x - via2 // 2, middle - via2 // 2, x + via2 // 2, middle + via2 // 2)))

        # the guard ring is the body tap, around everything drawn so far
        if self.ring:
            boxes = [box for _, box in shapes]
            boxes += [(x, y, x + unit.width, y + unit.height) for _, x, y in placements]
            x1 = min(box[0] for box in boxes) - RING_CLEARANCE
            y1 = min(box[1] for box in boxes) - RING_CLEARANCE
            x2 = max(box[2] for box in boxes) + RING_CLEARANCE
            y2 = max(box[3] for box in boxes) + RING_CLEARANCE
            ring = GuardRing.around(f"{self.name}_ring", self.ring_kind, x2 - x1, y2 - y1)
            labels.append(("B", "metal1", ring.label_point(x1, y1, side="top")))
            return placements, shapes, labels, (ring, x1, y1)

        # body tap along the top
        tap_x1, tap_x2 = join_left[0], join_right[1]
        tap_y1 = highest + ROW_CLEARANCE
        tap_y2 = tap_y1 + TAP_HEIGHT
        inset = to_grid("0.12", "tap")
        contact = "psc" if self.unit.kind.polarity == "n" else "nsc"
        diffusion = "psd" if self.unit.kind.polarity == "n" else "nsd"
        shapes.append((diffusion, (tap_x1, tap_y1, tap_x2, tap_y2)))
        shapes.append((contact, (tap_x1 + inset, tap_y1 + inset, tap_x2 - inset, tap_y2 - inset)))
        shapes.append(("locali", (tap_x1 + to_grid("0.04", "tap"), tap_y1 + inset,
                                  tap_x2 - to_grid("0.04", "tap"), tap_y2 - inset)))
        shapes.append(("mcon", (tap_x1 + to_grid("0.2", "tap"), tap_y1 + inset,
                                tap_x2 - to_grid("0.2", "tap"), tap_y2 - inset)))
        shapes.append(("metal1", (tap_x1 + to_grid("0.14", "tap"), tap_y1 + to_grid("0.09", "tap"),
                                  tap_x2 - to_grid("0.14", "tap"), tap_y2 - to_grid("0.09", "tap"))))
        labels.append(("B", "metal1", ((tap_x1 + tap_x2) // 2, (tap_y1 + tap_y2) // 2)))

        if self.unit.kind.polarity == "p":
            shapes.insert(0, ("nwell", (tap_x1 - NWELL_MARGIN, row_bottom - NWELL_MARGIN,
                                        tap_x2 + NWELL_MARGIN, tap_y2 + NWELL_MARGIN)))
        return placements, shapes, labels, None

    def script(self, geometry):
        placements, shapes, labels, ring = self.plan(geometry)
        tcl = magic.Tcl(self.name)
        for instance, x, y in placements:
            for line in self.unit.gencell(instance, x, y):
                tcl.add(line)
        if ring:
            cell, x, y = ring
            cell.draw(tcl, x, y)
        for layer, box in shapes:
            tcl.paint(layer, *box)
        half = to_grid("0.1", "label")
        for number, (text, layer, (x, y)) in enumerate(labels, start=1):
            tcl.label(text, layer, x - half, y - half, x + half, y + half, port=number)
        return tcl.text()

    def bare(self):
        """The same units from the generator alone, spread along a row, for timing."""
        tcl = magic.Tcl(f"bare_{self.name}")
        pitch = self.unit.w * self.nf + 4000
        for index in range(len(self.row)):
            for line in self.unit.gencell(f"u{index}", index * pitch, 0):
                tcl.add(line)
        return tcl.text()

    # netlist

    def devices(self):
        model = self.unit.kind.model
        found = []
        for index, half in enumerate(self.row):
            gate, drain, source = {"A": ("GA", "DA", "S"), "B": ("GB", "DB", "S"),
                                   "D": ("DUM", "DUM", "DUM")}[half]
            for finger in range(self.nf):
                found.append(Mos(f"{half}{index}_{finger}", drain, gate, source, "B", model,
                                 self.unit.w, self.unit.l))
        return found

    def netlist(self):
        ring = f", in a {self.ring_kind} guard ring" if self.ring else ""
        header = [f"{self.name}: {self.device} pair, w {self.w} l {self.l} nf {self.nf}, "
                  f"{self.units} units per half, row {self.row}{ring}",
                  "generated by rislay.primitives.pair from cells/sweep.toml"]
        return subckt(self.name, self.ports, self.devices(), header)

    def build(self, out_root):
        """Write NAME.tcl, NAME.gds and NAME.spice in out_root/NAME."""
        run_dir = Path(out_root) / self.name
        geometry = probe(self.unit, run_dir / "probe")
        text = self.script(geometry)
        magic.run(text, run_dir, name=self.name, expect=[f"{self.name}.gds"])
        (run_dir / f"{self.name}.spice").write_text(self.netlist())
        return run_dir / f"{self.name}.gds"
