"""Guard rings drawn by the kit's sky130::guard_ring procedure."""

from dataclasses import dataclass

from .. import magic
from ..netlist import subckt
from ..tech import SIZE_GRID_NM, SIZE_STEPS, SizeError, check_keys, check_name, to_grid, um

PORTS = ("B",)


@dataclass(frozen=True)
class RingKind:
    name: str
    diffusion: str
    contact: str
    well: str
    about: str


KINDS = {
    "ptap": RingKind("ptap", "psd", "psc", "psub", "p-tap ring"),
    "nwell": RingKind("nwell", "nsd", "nsc", "nwell", "n-well ring with n-tap"),
}

# ring cross-section about its centre line, in grid steps, from the kit's ruleset
CONTACT_HALF = to_grid("0.085", "ring")     # licon and mcon rows, tap and li
METAL_HALF = to_grid("0.115", "ring")       # mcon row plus 0.03 of metal 1 each side
WELL_HALF = to_grid("0.265", "ring")        # tap plus the 0.18 well surround
MCON_SPACE = to_grid("0.19", "ring")

# Found by building rings of falling size and running signoff's DRC on them. Rings pass
# DRC down to 0.38 um (at 0.36 um the metal 1 hole is below m1.7, and at 0.34 um the licon
# rows of adjacent sides break licon.2), but under 0.5 um the side rows have no
# room for an mcon cut, so the ring would be joined to metal 1 on two sides only.
SMALLEST_INNER = {
    "ptap": to_grid("0.5", "ring"),
    "nwell": to_grid("0.5", "ring"),
}

LABEL_HALF = to_grid("0.05", "label")


def kind_of(name):
    try:
        return KINDS[name]
    except (KeyError, TypeError):
        raise SizeError(f"kind = {name!r} is unknown (known: {', '.join(sorted(KINDS))})")


def inner_steps(value, name, kind):
    steps = to_grid(value, name)
    if steps % SIZE_STEPS:
        raise SizeError(f"{name} = {value} um is off the {SIZE_GRID_NM} nm grid of the kit's "
                        "generators: the procedure draws the ring about its centre")
    smallest = SMALLEST_INNER[kind.name]
    if steps < smallest:
        raise SizeError(f"{name} = {value} um is below the smallest inner {name} "
                        f"{um(smallest)} um of a {kind.name} ring")
    return steps


@dataclass
class GuardRing:
    name: str
    kind: str
    width: str
    height: str

    # Magic's resistance extraction can fail on a cell without MOS, so rings are
    # extracted with capacitance only.
    parasitics = "c"

    def __post_init__(self):
        self.ring = kind_of(self.kind)
        check_name(self.name)
        self.inner_width = inner_steps(self.width, "width", self.ring)
        self.inner_height = inner_steps(self.height, "height", self.ring)

    @classmethod
    def from_entry(cls, entry):
        fields = ("name", "kind", "width", "height")
        check_keys("ring", entry, fields, fields)
        return cls(**entry)

    @classmethod
    def around(cls, name, kind, width, height):
        """The smallest legal ring whose inner area holds width by height grid steps."""
        smallest = SMALLEST_INNER[kind_of(kind).name]
        width = max(width + -width % SIZE_STEPS, smallest)
        height = max(height + -height % SIZE_STEPS, smallest)
        return cls(name, kind, um(width), um(height))

    @classmethod
    def enclosing(cls, name, kind, boxes, clearance, labels):
        """The smallest ring clear of every box by clearance, labelled B on its top side, with
        the lower left of its inner area."""
        x1 = min(box[0] for box in boxes) - clearance
        y1 = min(box[1] for box in boxes) - clearance
        x2 = max(box[2] for box in boxes) + clearance
        y2 = max(box[3] for box in boxes) + clearance
        ring = cls.around(name, kind, x2 - x1, y2 - y1)
        labels.append(("B", "metal1", ring.label_point(x1, y1, side="top")))
        return ring, x1, y1

    @property
    def ports(self):
        return PORTS

    # geometry, with the inner area's lower left at (x, y)

    def centre_line(self):
        return self.inner_width + 2 * METAL_HALF, self.inner_height + 2 * METAL_HALF

    def loop(self, layer, x=0, y=0):
        """Outer and inner box of one layer's loop."""
        half = {"tap": CONTACT_HALF, "li": CONTACT_HALF, "met1": METAL_HALF}[layer]
        left = x - METAL_HALF
        bottom = y - METAL_HALF
        right = x + self.inner_width + METAL_HALF
        top = y + self.inner_height + METAL_HALF
        outer = (left - half, bottom - half, right + half, top + half)
        inner = (left + half, bottom + half, right - half, top - half)
        return outer, inner

    def metal(self, x=0, y=0):
        """The mcon rows and the metal 1 loop over the li, as (layer, box)."""
        left = x - METAL_HALF
        bottom = y - METAL_HALF
        right = x + self.inner_width + METAL_HALF
        top = y + self.inner_height + METAL_HALF
        shapes = []

        # mcon rows, the side rows kept a cut spacing from the others
        for row_y in (bottom, top):
            shapes.append(("mcon", (left + CONTACT_HALF, row_y - CONTACT_HALF,
                                    right - CONTACT_HALF, row_y + CONTACT_HALF)))
        end = CONTACT_HALF + MCON_SPACE
        for row_x in (left, right):
            shapes.append(("mcon", (row_x - CONTACT_HALF, bottom + end,
                                    row_x + CONTACT_HALF, top - end)))

        # metal 1 bars, overlapping at the corners
        for row_y in (bottom, top):
            shapes.append(("metal1", (left - METAL_HALF, row_y - METAL_HALF,
                                      right + METAL_HALF, row_y + METAL_HALF)))
        for row_x in (left, right):
            shapes.append(("metal1", (row_x - METAL_HALF, bottom - METAL_HALF,
                                      row_x + METAL_HALF, top + METAL_HALF)))
        return shapes

    def well(self, x=0, y=0):
        """The n-well box of an nwell ring, or None."""
        if self.ring.name != "nwell":
            return None
        margin = METAL_HALF + WELL_HALF
        return (x - margin, y - margin, x + self.inner_width + margin, y + self.inner_height + margin)

    def label_point(self, x=0, y=0, side="bottom"):
        """Middle of one side of the metal 1 loop."""
        middle = x + self.inner_width // 2
        if side == "top":
            return middle, y + self.inner_height + METAL_HALF
        return middle, y - METAL_HALF

    # layout

    def draw(self, tcl, x=0, y=0):
        """Tcl that draws the ring into the cell that tcl builds."""
        width, height = self.centre_line()
        centre_x = x + self.inner_width // 2
        centre_y = y + self.inner_height // 2
        kind = self.ring
        options = (f"plus_diff_type {kind.diffusion} plus_contact_type {kind.contact} "
                   f"sub_type {kind.well} full_metal 1 viagb 0 viagt 0 viagl 0 viagr 0")
        tcl.box(centre_x, centre_y, centre_x, centre_y)
        tcl.add(f"sky130::guard_ring {um(width)} {um(height)} "
                f"[dict merge $sky130::ruleset {{{options}}}]")
        # The procedure leaves a fixed bounding box of the ring's centre line on the
        # cell, which would clip the cell's boundary, so it is taken off again.
        tcl.add("property FIXED_BBOX {}")

        # The procedure's own via rows (viagb and the like) meet at the corners, where
        # their first mcon cuts break mcon.2 and the metal 1 necks below m1.1 at every
        # size, so the mcon rows and the metal 1 loop are painted here instead.
        for layer, box in self.metal(x, y):
            tcl.paint(layer, *box)

    def script(self):
        tcl = magic.Tcl(self.name)
        self.draw(tcl)
        x, y = self.label_point()
        tcl.label("B", "metal1", x - LABEL_HALF, y - LABEL_HALF, x + LABEL_HALF, y + LABEL_HALF, port=1)
        return tcl.text()

    def bare(self):
        tcl = magic.Tcl(f"bare_{self.name}")
        self.draw(tcl)
        return tcl.text()

    # netlist

    def netlist(self):
        header = [f"{self.name}: {self.ring.about}, inner {self.width} x {self.height} um",
                  "generated by rislay.primitives.ring from cells/sweep.toml"]
        return subckt(self.name, self.ports, [], header)

    def build(self, out_root):
        """Write NAME.tcl, NAME.gds and NAME.spice in out_root/NAME."""
        return magic.build(self.script(), self.netlist(), out_root, self.name)
