"""Primitive cells placed in a block: their outlines and where each port can be reached."""

from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

from .tech import GRID_NM, LAYERS, SizeError

WIRE_LAYERS = ("met1", "via1", "met2", "via2", "met3", "via3", "met4")
LABEL_LAYERS = ("met1_label", "met2_label", "met3_label", "met4_label")


@dataclass
class Port:
    """Where a port of a placed cell can be reached, in grid steps of the cell: a metal 4
    column (layer 4 and its box), or the box of the wire under the label and the label's point."""

    name: str
    layer: int
    box: tuple
    point: tuple
    rectangle: bool


@dataclass
class Cell:
    """A built primitive cell: its name, GDS, outline and ports, in grid steps."""

    name: str
    gds: Path
    bbox: tuple
    ports: dict = field(default_factory=dict)

    @property
    def width(self):
        return self.bbox[2] - self.bbox[0]

    @property
    def height(self):
        return self.bbox[3] - self.bbox[1]


def steps(value, dbu_nm, what):
    exact = Fraction(value) * dbu_nm / GRID_NM
    if exact.denominator != 1:
        raise SizeError(f"{what}: {value} database units is off the {GRID_NM} nm grid")
    return int(exact)


def read_cell(gds):
    """The outline and ports of a built cell, read from its GDS."""
    import klayout.db as db

    gds = Path(gds)
    if not gds.is_file():
        raise SizeError(f"{gds}: no GDS")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    dbu_nm = Fraction(str(layout.dbu)) * 1000
    box = top.bbox()
    bbox = tuple(steps(value, dbu_nm, f"{gds} outline") for value in (box.left, box.bottom, box.right, box.top))

    labels = []
    for name in LABEL_LAYERS:
        index = layout.find_layer(*LAYERS[name])
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels.append((shape.text.string, name.split("_")[0], shape.text.trans.disp))

    layout.flatten(top.cell_index(), -1, True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    region = {name: l2n.make_layer(layout.layer(*LAYERS[name]), name) for name in WIRE_LAYERS}
    for name in WIRE_LAYERS:
        l2n.connect(region[name])
    for lower, upper in zip(WIRE_LAYERS, WIRE_LAYERS[1:]):
        l2n.connect(region[lower], region[upper])
    l2n.extract_netlist()

    cell = Cell(top.name, gds, bbox)
    for text, layer, point in labels:
        net = l2n.probe_net(region[layer], point)
        if net is None:
            raise SizeError(f"{gds}: label {text} on {layer} sits on no {layer} shape")
        columns = list(l2n.polygons_of_net(net, l2n.layer_of(region["met4"]), True).merged().each())
        if columns:
            polygon = max(columns, key=lambda found: found.bbox().top)
            number = 4
            found = polygon.bbox()
            straight = True
        else:
            # the straight piece of wire through the label, along x and along y
            wires = l2n.polygons_of_net(net, l2n.layer_of(region[layer]), True).merged()
            outline = wires.bbox()
            across = wires & db.Region(db.Box(outline.left, point.y - 1, outline.right, point.y + 1))
            along = wires & db.Region(db.Box(point.x - 1, outline.bottom, point.x + 1, outline.top))
            row = next(piece.bbox() for piece in across.merged().each() if piece.bbox().contains(point))
            column = next(piece.bbox() for piece in along.merged().each() if piece.bbox().contains(point))
            found = db.Box(row.left, column.bottom, row.right, column.top)
            straight = found.width() >= found.height()
            number = int(layer[-1])
        cell.ports[text] = Port(
            text, number,
            tuple(steps(value, dbu_nm, f"{gds} port {text}") for value in (found.left, found.bottom, found.right, found.top)),
            (steps(point.x, dbu_nm, f"{gds} label {text}"), steps(point.y, dbu_nm, f"{gds} label {text}")),
            straight)
    return cell


@dataclass
class Placed:
    """A cell placed with the lower left of its outline at (x, y)."""

    cell: Cell
    x: int
    y: int
    nets: dict

    @property
    def dx(self):
        return self.x - self.cell.bbox[0]

    @property
    def dy(self):
        return self.y - self.cell.bbox[1]

    @property
    def box(self):
        return (self.x, self.y, self.x + self.cell.width, self.y + self.cell.height)

    def port(self, name):
        """A port of the cell moved to its place."""
        found = self.cell.ports[name]
        box = (found.box[0] + self.dx, found.box[1] + self.dy, found.box[2] + self.dx, found.box[3] + self.dy)
        return Port(found.name, found.layer, box, (found.point[0] + self.dx, found.point[1] + self.dy),
                    found.rectangle)
