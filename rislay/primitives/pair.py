"""Common-centroid differential pair with dummies."""

from dataclasses import dataclass
from pathlib import Path

from .. import magic
from ..device import Unit, probe
from ..netlist import Mos, subckt
from ..tech import RULES, SizeError, check_keys, check_name, to_grid
from .ring import GuardRing

PORTS = ("DA", "DB", "GA", "GB", "S", "B", "DUM")
SPLIT_PORTS = ("DA", "DB", "GA", "GB", "SA", "SB", "B", "DUM")
PATTERNS = ("ABBA", "ABBA/BAAB")
GRID = "ABBA/BAAB"
SOURCES = ("shared", "split")

# the lower row of the grid is the upper one with A and B exchanged
SWAP_HALVES = str.maketrans("AB", "BA")
SWAP_NETS = {"DA": "DB", "DB": "DA", "GA": "GB", "GB": "GA", "SA": "SB", "SB": "SA"}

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


def sequences(units, pattern):
    """Order of the halves along each row, upper row first, without dummies."""
    if pattern != GRID:
        return [sequence(units)]
    upper = sequence(units // 2)
    return [upper, upper.translate(SWAP_HALVES)]


@dataclass(frozen=True)
class Frame:
    """Where the units of a row go, in grid steps, the row's lower edge at y 0."""

    pitch: int
    origin_x: int
    left_pad: int
    needs_joiner: bool
    pad_bottom: int
    bar_top: int

    @classmethod
    def of(cls, unit):
        needs_joiner = bool(unit.bottom_pads)
        left_pad = (JOINER_WIDTH + 2 * JOINER_SPACE) if needs_joiner else 0
        pad_top = max(box[3] for box in unit.top_pads)
        pad_bottom = min(box[1] for box in unit.top_pads)
        return cls(pitch=unit.diff[2] - unit.diff[0] + UNIT_GAP,
                   origin_x=left_pad - unit.diff[0] + UNIT_GAP,
                   left_pad=left_pad, needs_joiner=needs_joiner, pad_bottom=pad_bottom,
                   bar_top=max(pad_top, pad_bottom + RULES["via1_size"]))

    def extent(self, unit, length):
        """Left, right, top and bottom of a row of length units."""
        left = self.origin_x + unit.diff[0] - self.left_pad
        right = self.origin_x + (length - 1) * self.pitch + unit.diff[2]
        bottom = min([box[1] for box in unit.bottom_pads] + [unit.diff[1]])
        return left, right, self.bar_top, bottom


def stack(below, above, row_bottom, row_top):
    """Horizontal tracks as {(side, net): (y1, y2)}, nearest the row first, and the top
    of the highest."""
    tracks = {}
    y = row_bottom - ROW_CLEARANCE
    for net, width in below:
        tracks[("below", net)] = (y - width, y)
        y -= width + TRACK_SPACE
    y = row_top + ROW_CLEARANCE
    for net, width in above:
        tracks[("above", net)] = (y, y + width)
        y += width + TRACK_SPACE
    return tracks, y - TRACK_SPACE


def mirrored(box, axis):
    """A box mirrored about the line y = axis / 2."""
    x1, y1, x2, y2 = box
    return x1, axis - y2, x2, axis - y1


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
    sources: str = "shared"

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
        if self.pattern == GRID and self.units % 4:
            raise SizeError(f"units = {self.units} per half is no multiple of 4: the {self.pattern} "
                            "common centroid puts half of each half's units in each of its two rows")
        if not isinstance(self.dummies, int) or isinstance(self.dummies, bool) or self.dummies < 1:
            raise SizeError(f"dummies = {self.dummies!r} per row end: at least 1 is needed")
        check_name(self.name)
        if not isinstance(self.ring, bool):
            raise SizeError(f"ring = {self.ring!r} must be true or false")
        if self.sources not in SOURCES:
            raise SizeError(f"sources = {self.sources!r} is not one of {', '.join(SOURCES)}")

    @classmethod
    def from_entry(cls, entry):
        required = ("name", "device", "w", "l")
        check_keys("pair", entry, required + ("nf", "units", "dummies", "pattern", "ring", "sources"),
                   required)
        return cls(**entry)

    @property
    def split(self):
        return self.sources == "split"

    @property
    def ports(self):
        return SPLIT_PORTS if self.split else PORTS

    @property
    def source_nets(self):
        """The source net of each half."""
        return ("SA", "SB") if self.split else ("S", "S")

    def source_tracks(self):
        return [(net, SOURCE_WIDTH) for net in dict.fromkeys(self.source_nets)]

    @property
    def ring_kind(self):
        return "ptap" if self.unit.kind.polarity == "n" else "nwell"

    @property
    def rows(self):
        """Units of each row from left to right, upper row first, dummies included."""
        ends = "D" * self.dummies
        return [ends + order + ends for order in sequences(self.units, self.pattern)]

    @property
    def row(self):
        return "/".join(self.rows)

    # layout

    def lay_row(self, unit, row, first, placements, shapes):
        """Units of one row with their gate bars and contact strips, the row's lower edge at
        y 0, numbered from first. Returns the gate and strip stubs as (net, x, y)."""
        frame = Frame.of(unit)
        pitch = frame.pitch
        needs_joiner = frame.needs_joiner
        origin_x = frame.origin_x
        origin_y = 0

        gate_stubs = []     # (net, x) at the top of each unit
        strip_stubs = []    # (net, x) at each contact strip
        pad_bottom = frame.pad_bottom
        via = RULES["via1_size"]
        bar_top = frame.bar_top
        for index, half in enumerate(row, start=first):
            x = origin_x + (index - first) * pitch
            placements.append((f"u{index}_{half}", x, origin_y))
            gate_net = {"A": "GA", "B": "GB", "D": "DUM"}[half]
            drain_net = {"A": "DA", "B": "DB", "D": "DUM"}[half]
            source_net = {"A": self.source_nets[0], "B": self.source_nets[1], "D": "DUM"}[half]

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
        return gate_stubs, strip_stubs

    def plan(self, geometry):
        """Every shape of the cell as (layer, box), every label, and the guard ring with the
        lower left of its inner area, in grid steps. Units are placed as (instance, x, y,
        flipped), a flipped unit being turned upside down in its own bounding box."""
        if self.pattern == GRID:
            return self.plan_grid(geometry)
        unit = geometry
        shapes = []
        labels = []
        placements = []
        gate_stubs, strip_stubs = self.lay_row(unit, self.rows[0], 0, placements, shapes)
        placements = [(instance, x, y, False) for instance, x, y in placements]
        row_left, row_right, row_top, row_bottom = Frame.of(unit).extent(unit, len(self.rows[0]))

        # horizontal tracks on metal3, nearest the row first
        below = [("DA", TRACK_WIDTH), ("DB", TRACK_WIDTH)] + self.source_tracks() + [("DUM", TRACK_WIDTH)]
        above = [("GA", TRACK_WIDTH), ("GB", TRACK_WIDTH), ("DUM", TRACK_WIDTH)]
        tracks, highest = stack(below, above, row_bottom, row_top)

        inner, outer_left, outer_right = spans(gate_stubs, strip_stubs)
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

        shapes += stubs(gate_stubs, strip_stubs, tracks)

        if self.ring:
            return placements, shapes, labels, self.ring_around(unit, placements, shapes, labels)

        # body tap along the top
        tap_x1, tap_x2 = join_left[0], join_right[1]
        tap_y1 = highest + ROW_CLEARANCE
        shapes += self.tap(tap_x1, tap_x2, tap_y1)
        labels.append(("B", "metal1", ((tap_x1 + tap_x2) // 2, (tap_y1 + tap_y1 + TAP_HEIGHT) // 2)))

        if self.unit.kind.polarity == "p":
            shapes.insert(0, ("nwell", (tap_x1 - NWELL_MARGIN, row_bottom - NWELL_MARGIN,
                                        tap_x2 + NWELL_MARGIN, tap_y1 + TAP_HEIGHT + NWELL_MARGIN)))
        return placements, shapes, labels, None

    def plan_grid(self, geometry):
        """The ABBA/BAAB pair: the upper row as in the one-row pair without its lower
        dummy track, and the lower row its mirror image about the shared source track,
        with A and B exchanged. The tracks of A join on the left, those of B on the right.
        Split sources give each row its own SA and SB tracks, mirrored about the gap
        between them, because the two rows' source strips meet at the same x."""
        unit = geometry
        frame = Frame.of(unit)
        shapes = []
        labels = []
        placements = []
        row_left, row_right, row_top, row_bottom = frame.extent(unit, len(self.rows[0]))

        below = [("DA", TRACK_WIDTH), ("DB", TRACK_WIDTH)] + self.source_tracks()
        above = [("GA", TRACK_WIDTH), ("GB", TRACK_WIDTH), ("DUM", TRACK_WIDTH)]
        tracks, highest = stack(below, above, row_bottom, row_top)
        if self.split:
            lowest = tracks[("below", "SB")][0]
            source = (lowest - TRACK_SPACE, lowest)
        else:
            source = tracks[("below", "S")]
        # twice the height of the mirror line, so that y mirrors to axis - y on the grid
        axis = source[0] + source[1]

        # both rows, the lower one drawn as the upper and then mirrored
        first = 0
        for number, row in enumerate(self.rows):
            row_shapes = []
            row_placements = []
            gate_stubs, strip_stubs = self.lay_row(unit, row, first, row_placements, row_shapes)
            first += len(row)
            names = SWAP_NETS if number else {}
            matched = [(names.get(net, net), x, start) for net, x, start in strip_stubs if net != "DUM"]
            gates = [(names.get(net, net), x, start) for net, x, start in gate_stubs]
            row_shapes += stubs(gates, matched, tracks)

            # dummy strips run to the source track, where the other row's meet them
            half_stub = STUB_WIDTH // 2
            for net, x, start in strip_stubs:
                if net == "DUM":
                    row_shapes.append(("metal2", (x - half_stub, source[0], x + half_stub, start)))
            if number:
                row_shapes = [(layer, mirrored(box, axis)) for layer, box in row_shapes]
                row_placements = [(instance, x, axis - unit.height, True)
                                  for instance, x, _ in row_placements]
            else:
                row_placements = [(instance, x, y, False) for instance, x, y in row_placements]
            shapes += row_shapes
            placements += row_placements

        # columns on metal3: A on the left, B on the right, the dummies outermost
        inner, outer_left, outer_right = spans(gate_stubs, strip_stubs)
        left_edge = min(outer_left, row_left) - TRACK_MARGIN
        right_edge = max(outer_right, row_right) + TRACK_MARGIN
        step = TRACK_WIDTH + TRACK_SPACE
        columns = []
        column_nets = (("DA", "DB"), ("GA", "GB"), ("DUM", "DUM"))
        if self.split:
            column_nets = (("SA", "SB"),) + column_nets
        for order, (left_net, right_net) in enumerate(column_nets):
            columns.append((left_net, (left_edge - order * step - TRACK_WIDTH, left_edge - order * step)))
            columns.append((right_net, (right_edge + order * step, right_edge + order * step + TRACK_WIDTH)))
        dummy_left, dummy_right = columns[-2][1], columns[-1][1]
        reach = {"S": inner, "DUM": (dummy_left[0], dummy_right[1])}
        for net, (x1, x2) in columns[:-2]:
            reach[net] = (x1, inner[1]) if net in ("DA", "GA", "SA") else (inner[0], x2)

        # tracks of both rows, each lower track the mirror of the upper one of the other half
        runs = []
        for (side, net), (y1, y2) in tracks.items():
            runs.append((net, y1, y2))
            if net != "S":
                runs.append((SWAP_NETS.get(net, net), axis - y2, axis - y1))
        for net, y1, y2 in runs:
            shapes.append(("metal3", (reach[net][0], y1, reach[net][1], y2)))
        for net, (x1, x2) in columns:
            y1 = min(y1 for name, y1, _ in runs if name == net)
            y2 = max(y2 for name, _, y2 in runs if name == net)
            shapes.append(("metal3", (x1, y1, x2, y2)))
        for (side, net), (y1, y2) in tracks.items():
            x1, x2 = inner if net != "DUM" else reach["DUM"]
            labels.append((net, "metal3", ((x1 + x2) // 2, (y1 + y2) // 2)))

        # dummy strips reach their columns on metal2, under the columns of A and B
        via2 = RULES["via2_size"]
        middle = axis // 2
        dummies = [x for net, x, _ in strip_stubs if net == "DUM"]
        jumpers = []
        if any(x < inner[0] for x in dummies):
            jumpers.append((dummy_left[0], max(x for x in dummies if x < inner[0]) + STUB_WIDTH // 2, dummy_left))
        if any(x > inner[1] for x in dummies):
            jumpers.append((min(x for x in dummies if x > inner[1]) - STUB_WIDTH // 2, dummy_right[1], dummy_right))
        for x1, x2, column in jumpers:
            shapes.append(("metal2", (x1, source[0], x2, source[1])))
            centre = (column[0] + column[1]) // 2
            shapes.append(("via2", (centre - via2 // 2, middle - via2 // 2, centre + via2 // 2, middle + via2 // 2)))

        if self.ring:
            return placements, shapes, labels, self.ring_around(unit, placements, shapes, labels)

        # body taps along the top and the bottom, joined on metal1 at both sides
        tap_x1, tap_x2 = dummy_left[0], dummy_right[1]
        tap_y1 = highest + ROW_CLEARANCE
        top = self.tap(tap_x1, tap_x2, tap_y1)
        shapes += top + [(layer, mirrored(box, axis)) for layer, box in top]
        metal = next(box for layer, box in top if layer == "metal1")
        for x1 in (metal[0], metal[2] - TRACK_WIDTH):
            shapes.append(("metal1", (x1, axis - metal[3], x1 + TRACK_WIDTH, metal[3])))
        labels.append(("B", "metal1", ((tap_x1 + tap_x2) // 2, (tap_y1 + tap_y1 + TAP_HEIGHT) // 2)))

        if self.unit.kind.polarity == "p":
            well_top = tap_y1 + TAP_HEIGHT + NWELL_MARGIN
            shapes.insert(0, ("nwell", (tap_x1 - NWELL_MARGIN, axis - well_top, tap_x2 + NWELL_MARGIN, well_top)))
        return placements, shapes, labels, None

    def tap(self, x1, x2, y1):
        return tap_strip(self.unit.kind.polarity, x1, x2, y1)

    def ring_around(self, unit, placements, shapes, labels):
        """The guard ring as body tap around everything drawn so far, labelled B."""
        boxes = [box for _, box in shapes]
        boxes += [(x, y, x + unit.width, y + unit.height) for _, x, y, _ in placements]
        return GuardRing.enclosing(f"{self.name}_ring", self.ring_kind, boxes, RING_CLEARANCE, labels)

    def script(self, geometry):
        placements, shapes, labels, ring = self.plan(geometry)
        tcl = magic.Tcl(self.name)
        for instance, x, y, flipped in placements:
            for line in self.unit.gencell(instance, x, y):
                tcl.add(line)
            if flipped:
                # Magic turns a selected cell upside down about the middle of its bounding
                # box, which is the unit's height as the probe measured it
                tcl.add(f"select cell {instance}")
                tcl.add("upsidedown")
                tcl.add("select clear")
        return tcl.finish(shapes, labels, ring)

    def bare(self):
        """The same units from the generator alone, spread along a row, for timing."""
        tcl = magic.Tcl(f"bare_{self.name}")
        pitch = self.unit.w * self.nf + 4000
        for index in range(sum(len(row) for row in self.rows)):
            for line in self.unit.gencell(f"u{index}", index * pitch, 0):
                tcl.add(line)
        return tcl.text()

    # netlist

    def devices(self):
        model = self.unit.kind.model
        found = []
        for index, half in enumerate("".join(self.rows)):
            source_a, source_b = self.source_nets
            gate, drain, source = {"A": ("GA", "DA", source_a), "B": ("GB", "DB", source_b),
                                   "D": ("DUM", "DUM", "DUM")}[half]
            for finger in range(self.nf):
                found.append(Mos(f"{half}{index}_{finger}", drain, gate, source, "B", model,
                                 self.unit.w, self.unit.l))
        return found

    def netlist(self):
        ring = f", in a {self.ring_kind} guard ring" if self.ring else ""
        sources = ", split sources" if self.split else ""
        header = [f"{self.name}: {self.device} pair, w {self.w} l {self.l} nf {self.nf}, "
                  f"{self.units} units per half, row {self.row}{sources}{ring}",
                  "generated by rislay.primitives.pair from cells/sweep.toml"]
        return subckt(self.name, self.ports, self.devices(), header)

    def build(self, out_root):
        """Write NAME.tcl, NAME.gds and NAME.spice in out_root/NAME."""
        run_dir = Path(out_root) / self.name
        geometry = probe(self.unit, run_dir / "probe")
        return magic.build(self.script(geometry), self.netlist(), out_root, self.name)


def spans(gate_stubs, strip_stubs):
    """The x span of the matched tracks, and the outer edges of the dummy stubs."""
    matched = [x for net, x, _ in strip_stubs + gate_stubs if net != "DUM"]
    dummy = [x for net, x, _ in strip_stubs + gate_stubs if net == "DUM"]
    half_stub = STUB_WIDTH // 2
    inner = (min(matched) - half_stub - TRACK_MARGIN, max(matched) + half_stub + TRACK_MARGIN)
    outer_left = min(dummy + [inner[0]]) - half_stub - TRACK_MARGIN
    outer_right = max(dummy + [inner[1]]) + half_stub + TRACK_MARGIN
    return inner, outer_left, outer_right


def stubs(gate_stubs, strip_stubs, tracks):
    """Metal2 stubs from the strips down and from the gate bars up to the track of their own
    net, with a via2 there."""
    shapes = []
    half_stub = STUB_WIDTH // 2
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
    return shapes


def tap_strip(polarity, x1, x2, y1):
    """A body tap strip from x1 to x2 with its lower edge at y1, as (layer, box)."""
    y2 = y1 + TAP_HEIGHT
    inset = to_grid("0.12", "tap")
    contact = "psc" if polarity == "n" else "nsc"
    diffusion = "psd" if polarity == "n" else "nsd"
    return [
        (diffusion, (x1, y1, x2, y2)),
        (contact, (x1 + inset, y1 + inset, x2 - inset, y2 - inset)),
        ("locali", (x1 + to_grid("0.04", "tap"), y1 + inset, x2 - to_grid("0.04", "tap"), y2 - inset)),
        ("mcon", (x1 + to_grid("0.2", "tap"), y1 + inset, x2 - to_grid("0.2", "tap"), y2 - inset)),
        ("metal1", (x1 + to_grid("0.14", "tap"), y1 + to_grid("0.09", "tap"),
                    x2 - to_grid("0.14", "tap"), y2 - to_grid("0.09", "tap"))),
    ]
