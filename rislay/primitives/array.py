"""Matched array: branches of one unit spread about a common centre, in rows with dummies,
an optional cascode row above, in a guard ring.

Units sit in point-symmetric pairs about the array's centre, so a branch with an even
count has its centroid exactly there. A branch with an odd count keeps one lone unit,
placed as near the centre as its count needs: the branch's centroid is then off the
centre by the lone unit's offset over the count, held to half a pitch on each axis.
Every net gets a metal 4 column at the left, to which its metal 3 tracks in every row
are joined.
"""

from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

from .. import array_request, magic
from ..device import Unit, probe
from ..netlist import Mos, subckt
from ..tech import RULES, SizeError, to_grid
from .mirror import unit_routing
from .pair import (RING_CLEARANCE, ROW_CLEARANCE, SOURCE_WIDTH, STUB_WIDTH, GATE_STUB_WIDTH,
                   TAP_HEIGHT, TRACK_MARGIN, TRACK_SPACE, TRACK_WIDTH, UNIT_GAP, tap_strip)
from .ring import GuardRing

DEVICES = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt")
DUMMY = "DUM"

COLUMN_WIDTH = to_grid("0.5", "column")
COLUMN_SPACE = to_grid("0.4", "column")
VIA3 = to_grid("0.32", "via3")              # Magic's via3 contact: cut and both enclosures
TAP_CLEARANCE = to_grid("0.4", "tap")
RING_OVERLAP = to_grid("0.1", "ring")

# Taps between the rows are short islands on one metal 1 bar. A tap along the whole row
# gave Magic's resistance extraction about 100,000 resistors on the body of the L 8 pfet
# sources, and every island stays far inside the 15 um of LU.2 and LU.3 from each unit.
ISLAND_LENGTH = to_grid("1", "tap")
ISLAND_PITCH = to_grid("10", "tap")


def tap_islands(polarity, left, right, y):
    """Tap islands from left to right on one metal 1 bar, the lower edge at y."""
    shapes = []
    starts = list(range(left, right - ISLAND_LENGTH, ISLAND_PITCH)) + [right - ISLAND_LENGTH]
    for start in starts:
        shapes += [(layer, box) for layer, box in tap_strip(polarity, start, start + ISLAND_LENGTH, y)
                   if layer != "metal1"]
    inset = to_grid("0.09", "tap")
    shapes.append(("metal1", (left + to_grid("0.14", "tap"), y + inset,
                              right - to_grid("0.14", "tap"), y + TAP_HEIGHT - inset)))
    return shapes


def row_lengths(total, rows):
    """Units in each row, bottom first, as even as can be and the same in rows that mirror."""
    if rows % 2 == 0 and total % 2:
        raise SizeError(f"rows = {rows} with {total} units: an odd count of units cannot sit in "
                        "point-symmetric pairs on an even number of rows")
    base, extra = divmod(total, rows)
    lengths = [base] * rows
    if extra % 2:
        lengths[rows // 2] += 1
        extra -= 1
    # the remaining units go to mirrored pairs of rows, nearest the centre first
    for number in range(extra // 2):
        upper = (rows + 1) // 2 + number if rows % 2 else rows // 2 + number
        lower = rows - 1 - upper
        lengths[upper] += 1
        lengths[lower] += 1
    if min(lengths) < 1:
        raise SizeError(f"rows = {rows} is more than the {total} units can fill")
    return lengths


def spread(counts, slots):
    """Branch names over a sequence of slots, each branch's slots spread evenly along it."""
    marks = []
    for order, (name, count) in enumerate(counts):
        for number in range(count):
            marks.append((Fraction(2 * number + 1, 2 * count), order, name))
    marks.sort()
    if len(marks) != slots:
        raise ValueError("slot count differs from the branch counts")
    return [name for _, _, name in marks]


def arrange(branches, rows):
    """Rows of branch names, bottom first, without dummies.

    branches is a list of (name, units, matched). Positions are kept in half pitches from
    the centre: x2 = 2 * index - (length - 1) along a row, y2 = 2 * row - (rows - 1).
    """
    total = sum(units for _, units, _ in branches)
    lengths = row_lengths(total, rows)
    positions = [(2 * index - (length - 1), 2 * row - (rows - 1))
                 for row, length in enumerate(lengths) for index in range(length)]
    taken = {}

    # lone units of odd branches: the fewest units first, on the places nearest the centre
    lone = [(not matched, units, order, name)
            for order, (name, units, matched) in enumerate(branches) if units % 2]
    lone.sort()
    near = [position for position in positions
            if position == (0, 0) or (position[1], position[0]) > (0, 0)]
    near.sort(key=lambda p: (max(abs(p[0]), abs(p[1])), abs(p[1]), abs(p[0]), -p[1], -p[0]))
    queue = list(lone)
    for position in near:
        if not queue:
            break
        if position == (0, 0):
            taken[position] = queue.pop(0)[3]
            continue
        if len(queue) < 2:
            continue
        first, second = queue.pop(0), queue.pop(0)
        taken[position] = first[3]
        taken[(-position[0], -position[1])] = second[3]
    if queue:
        raise SizeError(f"branch {queue[0][3]}: no place is left for its lone unit")

    # the other units in mirrored pairs, spread over the upper half row by row
    upper = [position for position in positions
             if (position[1], position[0]) > (0, 0) and position not in taken]
    upper.sort(key=lambda p: (-p[1], p[0]))
    counts = [(name, units // 2) for name, units, _ in branches if units // 2]
    for position, name in zip(upper, spread(counts, len(upper))):
        taken[position] = name
        taken[(-position[0], -position[1])] = name

    grid = []
    for row, length in enumerate(lengths):
        y2 = 2 * row - (rows - 1)
        grid.append([taken[(2 * index - (length - 1), y2)] for index in range(length)])
    return grid


def offsets(grid, name):
    """Twice the centroid offset of a branch from the centre, in pitches, along x and y."""
    rows = len(grid)
    places = [(2 * index - (len(row) - 1), 2 * number - (rows - 1))
              for number, row in enumerate(grid) for index, found in enumerate(row) if found == name]
    return (Fraction(sum(x for x, _ in places), len(places)),
            Fraction(sum(y for _, y in places), len(places)))


def check_centroids(grid, branches, what):
    """Refuse a matched branch whose centroid is off the centre: at all for an even count,
    by more than half a pitch on either axis for an odd one."""
    for name, units, matched in branches:
        if not matched:
            continue
        dx, dy = offsets(grid, name)
        if units % 2 == 0 and (dx or dy):
            raise SizeError(f"{what} branch {name}: {units} units leave its centroid off the centre")
        if abs(dx) > 1 or abs(dy) > 1:
            raise SizeError(f"{what} branch {name}: its {units} units leave the centroid "
                            f"{float(dx) / 2:g} and {float(dy) / 2:g} pitches off the centre, "
                            "more than half a pitch; mark it unmatched or give it more rows")


@dataclass
class Array:
    name: str
    device: str
    w: str
    l: str
    branches: list
    nf: int = 1
    rows: int = 1
    dummies: int = 1
    cascode_l: str = None

    parasitics = "rc"

    def __post_init__(self):
        if self.device not in DEVICES:
            raise SizeError(f"device = {self.device!r} is not taken by the array "
                            f"(it takes {', '.join(DEVICES)})")
        self.unit = Unit.from_um(self.device, self.w, self.l, self.nf)
        self.main = [branch for branch in self.branches if branch["row"] == "main"]
        self.cascode = [branch for branch in self.branches if branch["row"] == "cascode"]
        self.cascode_unit = (Unit.from_um(self.device, self.w, self.cascode_l, self.nf, l_name="cascode_l")
                             if self.cascode else None)
        self.grid = arrange([(b["name"], b["units"], b["matched"]) for b in self.main], self.rows)
        check_centroids(self.grid, [(b["name"], b["units"], b["matched"]) for b in self.main], "main row")
        self.cascode_grid = []
        if self.cascode:
            self.cascode_grid = arrange([(b["name"], b["units"], b["matched"]) for b in self.cascode], 1)
            check_centroids(self.cascode_grid, [(b["name"], b["units"], b["matched"])
                                                for b in self.cascode], "cascode row")

    @classmethod
    def from_entry(cls, entry):
        request = array_request.read(entry)
        return cls(**request)

    @property
    def ports(self):
        return array_request.ports(self.__dict__)

    @property
    def polarity(self):
        return self.unit.kind.polarity

    @property
    def ring_kind(self):
        return "ptap" if self.polarity == "n" else "nwell"

    @property
    def by_name(self):
        return {branch["name"]: branch for branch in self.branches}

    def rows_with_dummies(self):
        """Every row as (kind, names), bottom first, dummies at both ends."""
        ends = [DUMMY] * self.dummies
        found = [("main", ends + row + ends) for row in self.grid]
        found += [("cascode", ends + row + ends) for row in self.cascode_grid]
        return found

    def channels(self, kind):
        """The tracks below and above a row of one kind, nearest the row first, as
        (net, width, role): a drain track for each branch, then the sources and DUM below,
        the gates and DUM above."""
        branches = self.main if kind == "main" else self.cascode
        below = [(branch["drain"], TRACK_WIDTH, ("drain", branch["name"])) for branch in branches]
        below += [(net, SOURCE_WIDTH, ("source", net))
                  for net in dict.fromkeys(branch["source"] for branch in branches)]
        below.append((DUMMY, TRACK_WIDTH, ("dummy", DUMMY)))
        above = [(net, TRACK_WIDTH, ("gate", net))
                 for net in dict.fromkeys(branch["gate"] for branch in branches)]
        above.append((DUMMY, TRACK_WIDTH, ("dummy", DUMMY)))
        return below, above

    # layout

    def plan(self, geometry, cascode_geometry=None):
        """Placements, shapes and labels of the cell, and the guard ring with the lower left
        of its inner area, in grid steps."""
        geometries = {"main": geometry, "cascode": cascode_geometry}
        units = {"main": self.unit, "cascode": self.cascode_unit}
        kinds = ["main"] + (["cascode"] if self.cascode else [])
        routing = {kind: unit_routing(geometries[kind], "top") for kind in kinds}
        widths = {kind: geometries[kind].diff[2] - geometries[kind].diff[0] for kind in kinds}
        pitch = max(widths.values()) + UNIT_GAP
        pitch += pitch % 2
        twice_centres = {kind: geometries[kind].diff[0] + geometries[kind].diff[2] for kind in kinds}
        if len({value % 2 for value in twice_centres.values()}) != 1:
            raise SizeError(f"{self.name}: the cascode unit cannot be centred over the unit "
                            "on the 5 nm grid")

        def extent(kind):
            boxes = [box for _, box in routing[kind][0]]
            boxes.append((0, 0, geometries[kind].width, geometries[kind].height))
            return min(box[1] for box in boxes), max(box[3] for box in boxes)

        rows = self.rows_with_dummies()
        longest = max(len(names) for _, names in rows)
        parity = twice_centres["main"] % 2
        # twice the x of the array's axis, so that every unit lands on the grid
        axis = longest * pitch + parity

        placements = []
        shapes = []
        labels = []
        stubs = []           # (net, x, y where it leaves the unit, track box)
        tracks = []          # (net, y1, y2)
        taps = []            # lower edges of the tap strips between rows
        unit_boxes = []
        y = 0
        for number, (kind, names) in enumerate(rows):
            if number:
                taps.append(y + TAP_CLEARANCE)
                y += 2 * TAP_CLEARANCE + TAP_HEIGHT
            below, above = self.channels(kind)
            low, high = extent(kind)

            # tracks below, the farthest lowest
            found = {}
            for net, width, role in reversed(below):
                found[role] = (y, y + width)
                tracks.append((net, y, y + width))
                y += width + TRACK_SPACE
            origin = y - TRACK_SPACE + ROW_CLEARANCE - low
            y = origin + high + ROW_CLEARANCE
            for net, width, role in above:
                found[("above", role)] = (y, y + width)
                tracks.append((net, y, y + width))
                y += width + TRACK_SPACE
            y -= TRACK_SPACE

            unit_shapes, gate_anchor, strip_anchors = routing[kind]
            size = geometries[kind]
            length = len(names)
            for index, name in enumerate(names):
                twice_centre = axis + (2 * index - (length - 1)) * pitch
                x = (twice_centre - twice_centres[kind]) // 2
                placements.append((f"{kind[0]}{number}_{index}_{name}", units[kind], x, origin))
                unit_boxes.append((x, origin, x + size.width, origin + size.height))
                shapes += [(layer, (box[0] + x, box[1] + origin, box[2] + x, box[3] + origin))
                           for layer, box in unit_shapes]
                if name == DUMMY:
                    gate = (DUMMY, found[("above", ("dummy", DUMMY))])
                    source = drain = (DUMMY, found[("dummy", DUMMY)])
                else:
                    branch = self.by_name[name]
                    gate = (branch["gate"], found[("above", ("gate", branch["gate"]))])
                    source = (branch["source"], found[("source", branch["source"])])
                    drain = (branch["drain"], found[("drain", name)])
                stubs.append((gate[0], x + gate_anchor[0], origin + gate_anchor[1], gate[1],
                              GATE_STUB_WIDTH))
                for strip, (strip_x, strip_y) in enumerate(strip_anchors):
                    net, track = source if strip % 2 == 0 else drain
                    stubs.append((net, x + strip_x, origin + strip_y, track, STUB_WIDTH))

        # stubs on metal 2 to their tracks, with via2 at the track
        via2 = RULES["via2_size"]
        for net, x, start, (y1, y2), width in stubs:
            low, high = (y1, start) if y1 < start else (start, y2)
            shapes.append(("metal2", (x - width // 2, low, x + width // 2, high)))
            middle = (y1 + y2) // 2
            shapes.append(("via2", (x - via2 // 2, middle - via2 // 2, x + via2 // 2, middle + via2 // 2)))

        # a metal 4 column for every net at the left, joined to its tracks by via3
        row_left = min(box[0] for box in unit_boxes + [box for _, box in shapes])
        row_right = max(box[2] for box in unit_boxes + [box for _, box in shapes])
        right = max(x for _, x, *_ in stubs) + STUB_WIDTH // 2 + TRACK_MARGIN
        right = max(right, row_right)
        nets = list(dict.fromkeys(net for net, *_ in tracks))
        columns = {}
        x = row_left - TRACK_MARGIN
        for net in nets:
            columns[net] = (x - COLUMN_WIDTH, x)
            x -= COLUMN_WIDTH + COLUMN_SPACE
        left = x + COLUMN_SPACE - TRACK_MARGIN
        for net, y1, y2 in tracks:
            column = columns[net]
            shapes.append(("metal3", (column[0], y1, right, y2)))
            middle_x = (column[0] + column[1]) // 2
            middle_y = (y1 + y2) // 2
            shapes.append(("via3", (middle_x - VIA3 // 2, middle_y - VIA3 // 2,
                                    middle_x + VIA3 // 2, middle_y + VIA3 // 2)))
        for net in nets:
            spans = [(y1, y2) for name, y1, y2 in tracks if name == net]
            x1, x2 = columns[net]
            shapes.append(("metal4", (x1, min(y1 for y1, _ in spans), x2, max(y2 for _, y2 in spans))))

        # one label a net on its lowest track
        ports = self.ports
        for net in ports:
            if net == "B":
                continue
            y1, y2 = min((y1, y2) for name, y1, y2 in tracks if name == net)
            labels.append((net, "metal3", ((columns[net][1] + row_left) // 2, (y1 + y2) // 2)))

        # body taps between the rows, joined to the ring on metal 1
        for tap_y in taps:
            shapes += tap_islands(self.polarity, left, right, tap_y)
        boxes = [box for _, box in shapes] + unit_boxes
        ring, inner_x, inner_y = GuardRing.enclosing(f"{self.name}_ring", self.ring_kind, boxes,
                                                     RING_CLEARANCE, labels)
        metal_inset = to_grid("0.09", "tap")
        for tap_y in taps:
            y1, y2 = tap_y + metal_inset, tap_y + TAP_HEIGHT - metal_inset
            shapes.append(("metal1", (inner_x - RING_OVERLAP, y1, left + to_grid("0.14", "tap"), y2)))
            shapes.append(("metal1", (right - to_grid("0.14", "tap"), y1,
                                      inner_x + ring.inner_width + RING_OVERLAP, y2)))
        labels.sort(key=lambda label: ports.index(label[0]))
        return placements, shapes, labels, (ring, inner_x, inner_y)

    def script(self, geometry, cascode_geometry=None):
        placements, shapes, labels, ring = self.plan(geometry, cascode_geometry)
        tcl = magic.Tcl(self.name)

        # The kit's generator draws each unit once; the other units of that size are
        # placed as instances of the same cell, which takes Magic a tenth of the time.
        made = {}
        for instance, unit, x, y in placements:
            if unit.key in made:
                tcl.box(x, y, x, y)
                tcl.add(f"getcell ${made[unit.key]} child ll")
                continue
            for line in unit.gencell(instance, x, y):
                tcl.add(line)
            made[unit.key] = f"unit_cell{len(made)}"
            tcl.add(f"select cell {instance}")
            tcl.add(f"set {made[unit.key]} [instance list celldef {instance}]")
            tcl.add("select clear")
        return tcl.finish(shapes, labels, ring)

    def bare(self):
        """The same units from the generator alone, spread in rows, for timing."""
        tcl = magic.Tcl(f"bare_{self.name}")
        for number, (kind, names) in enumerate(self.rows_with_dummies()):
            unit = self.unit if kind == "main" else self.cascode_unit
            pitch = unit.l * self.nf + 4000
            for index in range(len(names)):
                for line in unit.gencell(f"u{number}_{index}", index * pitch, number * (unit.w + 4000)):
                    tcl.add(line)
        return tcl.text()

    # netlist

    def devices(self):
        model = self.unit.kind.model
        found = []
        by_name = self.by_name
        for number, (kind, names) in enumerate(self.rows_with_dummies()):
            unit = self.unit if kind == "main" else self.cascode_unit
            for index, name in enumerate(names):
                if name == DUMMY:
                    drain = gate = source = DUMMY
                else:
                    branch = by_name[name]
                    drain, gate, source = branch["drain"], branch["gate"], branch["source"]
                for finger in range(self.nf):
                    found.append(Mos(f"{name}_{number}_{index}_{finger}", drain, gate, source, "B",
                                     model, unit.w, unit.l))
        return found

    def netlist(self):
        branches = ", ".join(f"{branch['name']} {branch['units']}" for branch in self.branches)
        cascode = f" cascode_l {self.cascode_l}" if self.cascode else ""
        rows = " / ".join(" ".join(names) for _, names in self.rows_with_dummies())
        header = [f"{self.name}: {self.device} array, w {self.w} l {self.l}{cascode} nf {self.nf}, "
                  f"branches {branches}, in a {self.ring_kind} guard ring",
                  f"rows from the bottom: {rows}",
                  "generated by rislay.primitives.array from cells/sweep.toml"]
        return subckt(self.name, self.ports, self.devices(), header)

    def build(self, out_root):
        """Write NAME.tcl, NAME.gds and NAME.spice in out_root/NAME."""
        run_dir = Path(out_root) / self.name
        geometry = probe(self.unit, run_dir / "probe")
        cascode_geometry = probe(self.cascode_unit, run_dir / "probe") if self.cascode else None
        return magic.build(self.script(geometry, cascode_geometry), self.netlist(), out_root, self.name)
