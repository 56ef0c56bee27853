"""Shielded route: a signal wire between grounded shield wires, over a plate one metal down."""

from dataclasses import dataclass

from .. import magic
from ..netlist import subckt
from ..tech import (GRID_NM, SIZE_GRID_NM, SIZE_STEPS, STEPS_PER_UM, SizeError, check_keys,
                    check_name, to_grid, um)

PORTS = ("SIG", "SHIELD")
FIELDS = ("name", "layer", "width", "space", "shield_width", "pitch", "path")

LABEL_HALF = to_grid("0.05", "label")


def _r(text):
    return to_grid(text, "rule")


@dataclass(frozen=True)
class Stack:
    """The signal metal, the plate metal below it and the via between, with their rules."""

    layer: int
    metal: str
    plate: str
    via: str
    width: int
    width_rule: str
    space: int
    space_rule: str
    wide_space: int
    wide_rule: str
    area: int               # square grid steps
    area_rule: str
    contact: int            # Magic's via contact: cut and both enclosures
    contact_space: int
    contact_rule: str
    surround: int           # signal metal past the contact on every side
    surround_rule: str
    end_surround: int       # metal past the contact along the wire, signal or plate
    end_rule: str

    @property
    def smallest_shield(self):
        return max(self.width, self.contact + 2 * self.surround)

    @property
    def smallest_pitch(self):
        # Two stitches either side of a bend may sit half a pitch from it each, so the
        # pitch holds two contacts and two spacings.
        return 2 * (self.contact + self.contact_space)

    @property
    def end_margin(self):
        """Wire end to the centre of the nearest stitch, at least."""
        return self.contact // 2 + self.end_surround


# Rules from the kit's Magic tech file and its KLayout deck. A metal wider than 3 um
# needs the wide spacing to any other shape on its layer.
STACKS = {
    2: Stack(2, "metal2", "metal1", "via1",
             _r("0.14"), "met2.1", _r("0.14"), "met2.2", _r("0.28"), "met2.3ab",
             round(0.0676 * STEPS_PER_UM ** 2), "met2.6",
             _r("0.26"), _r("0.06"), "via.2", 0, "met2.4", _r("0.03"), "met2.5 and via.5a"),
    3: Stack(3, "metal3", "metal2", "via2",
             _r("0.3"), "met3.1", _r("0.3"), "met3.2", _r("0.4"), "met3.3d",
             round(0.24 * STEPS_PER_UM ** 2), "met3.6",
             _r("0.28"), _r("0.12"), "via2.2", _r("0.025"), "met3.4", _r("0.045"), "via2.5"),
    4: Stack(4, "metal4", "metal3", "via3",
             _r("0.3"), "met4.1", _r("0.3"), "met4.2", _r("0.4"), "met4.5b",
             round(0.24 * STEPS_PER_UM ** 2), "met4.4a",
             _r("0.32"), _r("0.08"), "via3.2", _r("0.005"), "met4.3", _r("0.03"), "via3.5"),
}
WIDE = to_grid("3", "rule")

# metal 1 carries no route, but lies under a metal 2 one as its plate
METAL1_SPACING = (_r("0.14"), "met1.2", _r("0.28"), "met1.3ab")


def spacing(layer, wide):
    """A metal's spacing and its rule, next to a shape wider than 3 um or not."""
    if layer == 1:
        space, rule, wide_space, wide_rule = METAL1_SPACING
    else:
        stack = STACKS[layer]
        space, rule, wide_space, wide_rule = stack.space, stack.space_rule, stack.wide_space, stack.wide_rule
    return (wide_space, wide_rule) if wide else (space, rule)


def stack_of(layer):
    if isinstance(layer, bool) or layer not in STACKS:
        known = ", ".join(str(number) for number in STACKS)
        raise SizeError(f"layer = {layer!r} is unknown: the signal metal must be one of {known}")
    return STACKS[layer]


def centred(value, name):
    """A width drawn about the path, so half of it must stay on the 5 nm grid."""
    steps = to_grid(value, name)
    if steps % SIZE_STEPS:
        raise SizeError(f"{name} = {value} um is off the {SIZE_GRID_NM} nm grid: it is drawn "
                        f"about the path, so half of it would fall off the {GRID_NM} nm grid")
    return steps


def read_path(path):
    """Points in grid steps: two or more, each leg along x or y, a right-angle bend at every inner point."""
    if not isinstance(path, (list, tuple)) or len(path) < 2:
        raise SizeError(f"path = {path!r} must be two or more points, with a right-angle bend at "
                        "every point between the ends")
    points = []
    for point in path:
        if not isinstance(point, (list, tuple)) or len(point) != 2:
            raise SizeError(f"path point {point!r} must be [x, y] in um")
        points.append(tuple(to_grid(value, "path") for value in point))
    directions = []
    for start, end in zip(points, points[1:]):
        dx, dy = end[0] - start[0], end[1] - start[1]
        if (dx == 0) == (dy == 0):
            what = "repeats a point" if dx == 0 else "runs at an angle"
            raise SizeError(f"path from {point_um(start)} to {point_um(end)} {what}: every leg "
                            "must run along x or along y")
        directions.append(((dx > 0) - (dx < 0), (dy > 0) - (dy < 0)))
    for corner, before, after in zip(points[1:], directions, directions[1:]):
        if cross(before, after) == 0:
            raise SizeError(f"path does not bend at a right angle at {point_um(corner)}: every point "
                            "between the ends must turn the path left or right")
    return tuple(points)


def point_um(point):
    return f"({um(point[0])}, {um(point[1])})"


def cross(first, second):
    return first[0] * second[1] - first[1] * second[0]


class Route:
    """A rectilinear path with strips drawn at offsets to its left (positive) or right."""

    def __init__(self, points):
        self.points = points
        self.legs = []
        for start, end in zip(points, points[1:]):
            length = abs(end[0] - start[0]) + abs(end[1] - start[1])
            direction = ((end[0] - start[0]) // length, (end[1] - start[1]) // length)
            self.legs.append((start, direction, length))
        # a turn at each corner, 1 to the left and -1 to the right
        self.turns = tuple(cross(before[1], after[1]) for before, after in zip(self.legs, self.legs[1:]))

    def ends(self, index):
        """Turns at the start and the end of a leg, 0 at an end of the path."""
        before = self.turns[index - 1] if index > 0 else 0
        after = self.turns[index] if index < len(self.turns) else 0
        return before, after

    @staticmethod
    def at(start, direction, along, offset):
        normal = (-direction[1], direction[0])
        return (start[0] + along * direction[0] + offset * normal[0],
                start[1] + along * direction[1] + offset * normal[1])

    def strip(self, low, high):
        """Boxes of the strip between two offsets, a box a leg, square at corners and flush at the ends."""
        boxes = []
        for index, (start, direction, length) in enumerate(self.legs):
            before, after = self.ends(index)
            # at a corner each offset line ends where it meets the next leg's
            begin = min(before * low, before * high)
            end = length + max(-after * low, -after * high)
            corners = [self.at(start, direction, along, offset)
                       for along in (begin, end) for offset in (low, high)]
            xs = [x for x, _ in corners]
            ys = [y for _, y in corners]
            boxes.append((min(xs), min(ys), max(xs), max(ys)))
        return boxes

    def line(self, offset):
        """The polyline at one offset, as its points."""
        points = [self.at(*self.legs[0][:2], 0, offset)]
        for (start, direction, length), turn in zip(self.legs, self.turns):
            points.append(self.at(start, direction, length - turn * offset, offset))
        start, direction, length = self.legs[-1]
        points.append(self.at(start, direction, length, offset))
        return points

    def length(self, offset=0):
        return sum(self.legs_at(offset))

    def legs_at(self, offset):
        return [length - sum(self.ends(index)) * offset
                for index, (_, _, length) in enumerate(self.legs)]


def subtract(box, cutters):
    """What is left of a box once every cutter is taken out of it, as boxes."""
    pieces = [box]
    for left, bottom, right, top in cutters:
        kept = []
        for x1, y1, x2, y2 in pieces:
            if left >= x2 or right <= x1 or bottom >= y2 or top <= y1:
                kept.append((x1, y1, x2, y2))
                continue
            if y1 < bottom:
                kept.append((x1, y1, x2, bottom))
            if top < y2:
                kept.append((x1, top, x2, y2))
            low, high = max(y1, bottom), min(y2, top)
            if x1 < left:
                kept.append((x1, low, left, high))
            if right < x2:
                kept.append((right, low, x2, high))
        pieces = kept
    return pieces


def gap(first, second):
    """Closest approach of two boxes, as the larger of the gaps in x and y.

    Corner to corner this is shorter than the deck's euclidean measure, so it never passes
    a pair that DRC would fail.
    """
    gap_x = max(first[0] - second[2], second[0] - first[2], 0)
    gap_y = max(first[1] - second[3], second[1] - first[3], 0)
    return max(gap_x, gap_y)


def point_along(points, distance):
    """The point at a distance along a polyline."""
    for start, end in zip(points, points[1:]):
        length = abs(end[0] - start[0]) + abs(end[1] - start[1])
        if distance <= length:
            step = ((end[0] - start[0]) // length, (end[1] - start[1]) // length)
            return start[0] + distance * step[0], start[1] + distance * step[1]
        distance -= length
    raise ValueError("distance past the end of the line")


@dataclass
class ShieldedRoute:
    name: str
    layer: int
    width: str
    space: str
    shield_width: str
    pitch: str
    path: list

    # Magic's resistance extraction can fail on a cell without MOS
    parasitics = "c"

    def __post_init__(self):
        check_name(self.name)
        self.stack = stack = stack_of(self.layer)
        self.w = centred(self.width, "width")
        self.s = to_grid(self.space, "space")
        self.sw = centred(self.shield_width, "shield_width")
        self.pitch_steps = to_grid(self.pitch, "pitch")
        self.route = Route(read_path(self.path))
        metal = f"metal{stack.layer}"

        if self.w < stack.width:
            raise SizeError(f"width = {self.width} um is below the {metal} minimum width "
                            f"{um(stack.width)} um ({stack.width_rule})")
        if self.sw < stack.smallest_shield:
            raise SizeError(f"shield_width = {self.shield_width} um is below {um(stack.smallest_shield)} um, "
                            f"the {stack.via} contact of {um(stack.contact)} um with "
                            f"{um(stack.surround)} um of {metal} round it ({stack.surround_rule})")
        if self.s < stack.space:
            raise SizeError(f"space = {self.space} um is below the {metal} minimum spacing "
                            f"{um(stack.space)} um ({stack.space_rule})")
        if max(self.w, self.sw) > WIDE and self.s < stack.wide_space:
            wide = "width" if self.w > WIDE else "shield_width"
            raise SizeError(f"space = {self.space} um is below {um(stack.wide_space)} um, the {metal} "
                            f"spacing next to metal wider than {um(WIDE)} um ({stack.wide_rule}), "
                            f"which {wide} is")
        if self.pitch_steps < stack.smallest_pitch:
            raise SizeError(f"pitch = {self.pitch} um is below {um(stack.smallest_pitch)} um: two "
                            f"{stack.via} stitches either side of a bend need two contacts and two "
                            f"spacings ({stack.contact_rule})")
        self.check_length()

    def check_length(self):
        stack = self.stack
        metal = f"metal{stack.layer}"
        half = self.half_width()
        for number, (_, _, length) in enumerate(self.route.legs, start=1):
            corners = sum(turn != 0 for turn in self.route.ends(number - 1))
            if corners == 1 and length < half:
                raise SizeError(f"path leg {number} of {um(length)} um is shorter than "
                                f"{um(half)} um, half the route's width: the inner shield wire "
                                "would reach past the end of the path")
            if corners == 2 and length < 2 * half:
                raise SizeError(f"path leg {number} of {um(length)} um is shorter than "
                                f"{um(2 * half)} um, the route's width, between two corners: the "
                                "inner shield wire of one corner would reach past the other")
        self.check_clear()
        shortest = min(self.route.length(offset) for offset in self.shield_offsets())
        if shortest < 2 * stack.end_margin:
            raise SizeError(f"path is too short for one {stack.via} stitch: a shield wire of "
                            f"{um(shortest)} um needs {um(2 * stack.end_margin)} um ({stack.end_rule})")
        wires = [("signal", self.w, self.route.length())]
        wires += [("shield wire", self.sw, self.route.length(offset)) for offset in self.shield_offsets()]
        for what, width, length in wires:
            if width * length < stack.area:
                area = width * length / STEPS_PER_UM ** 2
                raise SizeError(f"path is too short: the {what} of {area:g} um2 is below the {metal} "
                                f"minimum area {stack.area / STEPS_PER_UM ** 2:g} um2 ({stack.area_rule})")

    def check_clear(self):
        """Refuse a path whose route would run into itself, as in a tight U-turn or a spiral."""
        half = self.half_width()
        bands = self.route.strip(-half, half)
        clearance, rule = max(self.clearances(), key=lambda found: found[0])
        pairs = [(first, second) for first in range(len(bands)) for second in range(first + 2, len(bands))]
        for first, second in pairs:
            # Take out what the legs between cover, corners included, so that two legs
            # that leave a short leg on opposite sides (an S) are not held to its width.
            between = bands[first + 1:second]
            gaps = [gap(one, other) for one in subtract(bands[first], between)
                    for other in subtract(bands[second], between)]
            if gaps and min(gaps) < clearance:
                raise SizeError(f"path legs {first + 1} and {second + 1} come within {um(min(gaps))} um "
                                f"of each other, below the {um(clearance)} um spacing ({rule}): the "
                                "route would touch itself")

    def clearances(self):
        """Spacing that two legs of the route need, on the signal metal and on the plate."""
        half = self.half_width()
        return [spacing(self.layer, max(self.w, self.sw) > WIDE), spacing(self.layer - 1, 2 * half > WIDE)]

    @classmethod
    def from_entry(cls, entry):
        check_keys("route", entry, FIELDS, FIELDS)
        return cls(**entry)

    @property
    def ports(self):
        return PORTS

    # geometry, in grid steps

    def half_width(self):
        """Path to the outer edge of a shield wire, and of the plate."""
        return self.w // 2 + self.s + self.sw

    def shield_offsets(self):
        """Centre lines of the two shield wires, left then right of the path."""
        centre = self.w // 2 + self.s + self.sw // 2
        return centre, -centre

    def signal(self):
        return self.route.strip(-(self.w // 2), self.w // 2)

    def shields(self):
        inner = self.w // 2 + self.s
        return [self.route.strip(inner, inner + self.sw), self.route.strip(-inner - self.sw, -inner)]

    def plate(self):
        outer = self.half_width()
        return self.route.strip(-outer, outer)

    def stitches(self, offset):
        """Stitch centres along one shield wire, a pitch apart and centred on the wire."""
        line = self.route.line(offset)
        length = self.route.length(offset)
        usable = length - 2 * self.stack.end_margin
        count = usable // self.pitch_steps + 1
        first = self.stack.end_margin + (usable - (count - 1) * self.pitch_steps) // 2
        return [point_along(line, first + number * self.pitch_steps) for number in range(count)]

    # layout

    def script(self):
        stack = self.stack
        tcl = magic.Tcl(self.name)
        for box in self.plate():
            tcl.paint(stack.plate, *box)
        for box in self.signal() + [box for wire in self.shields() for box in wire]:
            tcl.paint(stack.metal, *box)
        half = stack.contact // 2
        for offset in self.shield_offsets():
            for x, y in self.stitches(offset):
                tcl.paint(stack.via, x - half, y - half, x + half, y + half)

        # both labels a label's width in from the start of the path
        start, direction, _ = self.route.legs[0]
        for number, (text, offset) in enumerate((("SIG", 0), ("SHIELD", self.shield_offsets()[0])), start=1):
            x, y = Route.at(start, direction, LABEL_HALF, offset)
            tcl.label(text, stack.metal, x - LABEL_HALF, y - LABEL_HALF, x + LABEL_HALF, y + LABEL_HALF,
                      port=number)
        return tcl.text()

    # netlist

    def netlist(self):
        points = " ".join(point_um(point) for point in self.route.points)
        header = [f"{self.name}: signal on metal{self.layer} over a metal{self.layer - 1} plate, "
                  f"width {self.width} space {self.space} shield {self.shield_width} pitch {self.pitch} um, "
                  f"path {points}",
                  "generated by rislay.primitives.shield from cells/sweep.toml"]
        return subckt(self.name, self.ports, [], header)

    def build(self, out_root):
        """Write NAME.tcl, NAME.gds and NAME.spice in out_root/NAME."""
        return magic.build(self.script(), self.netlist(), out_root, self.name)
