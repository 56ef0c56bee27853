#!/usr/bin/env python3
"""Lays out ota_fc from design/ota_fc/sizes.toml and the library's primitives alone.

The blocks stand in tiers about a vertical axis: the sinks at the bottom, then the
cascodes, the CMFB sense pairs and their resistors, the input pair in an n-well of its
own, the tops and the sources at the top. Every port of a block that another block or
the cell needs rises on metal 4 into the band above its tier and runs on metal 3 to a
metal 4 bus line of its net in the channel at the left. The NMOS tiers sit in a p-tap
ring and the PMOS tiers in an n-well ring, both tied to their supply, and VDD and VSS run
round the cell on metal 1 and metal 2. INP and INN come in from the right edge on
shielded routes.
"""

import argparse
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from rislay import magic  # noqa: E402
from rislay.place import Placed, read_cell  # noqa: E402
from rislay.primitives.array import Array  # noqa: E402
from rislay.primitives.pair import Pair  # noqa: E402
from rislay.primitives.resistor import Resistor  # noqa: E402
from rislay.primitives.ring import GuardRing  # noqa: E402
from rislay.primitives.shield import ShieldedRoute  # noqa: E402
from rislay.route import PAD, PITCH, WIRE, horizontal, square, vertical, via_stack  # noqa: E402
from rislay.tech import SizeError, to_grid, um  # noqa: E402

SIZES = ROOT / "design" / "ota_fc" / "sizes.toml"
BUILD = ROOT / "build" / "layout"
NAME = "ota_fc"
PORTS = ("VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "SENSEP", "SENSEN", "VCM", "IREF")

TIER_GAP = to_grid("2", "gap")          # block to the first stub of its band, and last stub to the band's top
TIER_SPACE = to_grid("4", "gap")        # a band's top to the next tier
ROUTE_ROOM = to_grid("10", "route")     # the input routes' height above the input pair
TIER_RINGS = False
BLOCK_GAP = to_grid("4", "gap")         # blocks side by side in a tier
RING_MARGIN = to_grid("1.5", "ring")    # a tier ring's opening past its blocks and bands
CHANNEL_GAP = to_grid("3", "channel")   # tier rings to the first bus line
SUPPLY_WIDTH = to_grid("2", "supply")
SUPPLY_GAP = to_grid("2", "supply")

# the input routes: metal 4 over a metal 3 plate, shield wires on VSS
ROUTE = {"layer": 4, "width": "0.4", "space": "0.3", "shield_width": "0.4", "pitch": "2"}


# Metal 1 and metal 2 of a supply ring are stitched in short patches, because a via1
# array along the whole ring gave Magic's resistance extraction tens of thousands of
# resistors and made every bench run several times slower.
STITCH = to_grid("2", "stitch")
STITCH_PITCH = to_grid("40", "stitch")


def stitches(bar):
    """via1 patches along a supply bar, one at each end and one every STITCH_PITCH."""
    x1, y1, x2, y2 = bar
    along_x = x2 - x1 >= y2 - y1
    low, high = (x1, x2) if along_x else (y1, y2)
    starts = list(range(low, high - STITCH, STITCH_PITCH)) + [high - STITCH]
    if along_x:
        return [("via1", (start, y1, start + STITCH, y2)) for start in starts]
    return [("via1", (x1, start, x2, start + STITCH)) for start in starts]


def load(path=SIZES):
    return tomllib.loads(Path(path).read_text())


def blocks(sizes):
    """Every block as (primitive, {port: net of the OTA}), tier by tier from the bottom. A
    port on None is the body, tied through the substrate or the supply's n-well."""
    devices = {device["name"]: device for device in sizes["device"]}
    resistors = {resistor["name"]: resistor for resistor in sizes["resistor"]}
    relative = str(SIZES.relative_to(ROOT))

    def array(name, branches, **extra):
        cell = Array.from_entry({"name": name, "sizes": relative, "branches": branches, **extra})
        nets = {port: port for port in cell.ports}
        rail = "VSS" if cell.polarity == "n" else "VDD"
        nets.update({"B": body.get(name), "DUM": rail})
        return cell, nets

    # Each PMOS array's n-well ring and the sinks' p-tap ring are tied to their supply on
    # their own; the other NMOS bodies reach VSS through the substrate.
    body = {"ota_fc_sinks": "VSS", "ota_fc_tops": "VDD", "ota_fc_sources": "VDD"}

    def pair(name, first, second, **extra):
        a, b = devices[first], devices[second]
        model = a["model"].removeprefix("sky130_fd_pr__")
        cell = Pair(name=name, device=model, w=str(a["w"]), l=str(a["l"]), nf=a["nf"], units=a["count"], **extra)
        nets = {"DA": a["d"], "DB": b["d"], "GA": a["g"], "GB": b["g"]}
        if cell.split:
            nets.update({"SA": a["s"], "SB": b["s"]})
        else:
            nets["S"] = a["s"]
        body = a["b"]
        nets.update({"B": body if body == a["s"] else None, "DUM": body})
        return cell, nets

    first, second = resistors["RCMFB1"], resistors["RCMFB2"]
    resistor = Resistor(name="ota_fc_rcmfb", poly=first["model"].split("__")[1].rsplit("_", 1)[0],
                        w=str(first["w"]), l=str(first["l"]), segments=first["segments"], resistors=2)
    resistor_nets = {"PA": first["ends"][0], "NA": first["ends"][1], "PB": second["ends"][0],
                     "NB": second["ends"][1], "B": None, "DUM": "VSS"}
    return [
        [array("ota_fc_sinks", ["MSINKP", "MSINKN", "MREF", "MHT1A", "MHT1B", "MHT2A", "MHT2B", "MBPN",
                                "MBCN", "MVCN"], unmatched=["MVCN"], rows=5)],
        [pair("ota_fc_sense1", "MS1A", "MS1B", sources="split"),
         array("ota_fc_cascodes", ["MCASP", "MCASN", "MREFC", "MBPK", "MBCK", "MSU"], unmatched=["MSU"]),
         (resistor, resistor_nets),
         pair("ota_fc_sense2", "MS2A", "MS2B", sources="split")],
        [pair("ota_fc_input", "MINP", "MINN", pattern="ABBA/BAAB", ring=True)],
        [array("ota_fc_tops", ["MTOPP", "MTOPN", "MDIO", "MDIOO"], cascodes=["MTCP", "MTCN"])],
        [array("ota_fc_sources", ["MTAIL", "MFIX", "MFIXO", "MBNP", "MBPD", "MVCP"], rows=8)],
    ]


def bussed(tiers):
    """Nets that join two or more blocks, or a block to a port of the cell."""
    count = {}
    for tier in tiers:
        for _, nets in tier:
            for net in set(net for net in nets.values() if net):
                count[net] = count.get(net, 0) + 1
    return {net for net, number in count.items() if number > 1 or net in PORTS} - {"INP", "INN"}


class Plan:
    """Placement and wiring of the cell, in grid steps."""

    def __init__(self, tiers, cells):
        self.shapes = []
        self.labels = []
        self.rings = []
        self.placed = []
        self.nets = bussed(tiers)
        self.stubs = []          # (net, x where the riser ends, y)
        self.cells = cells
        self.tiers = tiers

    def place(self):
        """Tiers from the bottom, each centred on the axis, with its band of stubs above."""
        y = 0
        self.tier_spans = []
        for tier in self.tiers:
            cells = [self.cells[block.name] for block, _ in tier]
            width = sum(cell.width for cell in cells) + BLOCK_GAP * (len(cells) - 1)
            x = -width // 2
            bottom = y
            placed = []
            for (block, nets), cell in zip(tier, cells):
                placed.append(Placed(cell, x, y, nets))
                x += cell.width + BLOCK_GAP
            top = max(item.box[3] for item in placed)
            risers = [riser for item in placed for riser in self.risers(item)]
            band = top + TIER_GAP
            for number, (net, x, start, layer) in enumerate(risers):
                stub_y = band + number * PITCH
                self.rise(net, x, start, layer, stub_y)
            band_top = band + max(len(risers) - 1, 0) * PITCH + TIER_GAP
            if any(block.name == "ota_fc_input" for block, _ in tier):
                band_top = max(band_top, top + ROUTE_ROOM)
            self.placed += placed
            self.tier_spans.append((bottom, top, band_top, placed))
            y = band_top + TIER_SPACE

    def risers(self, item):
        """(net, x, y, layer) where each bussed port of a placed block is reached."""
        found = []
        used = []
        for port, net in item.nets.items():
            if net not in self.nets:
                continue
            access = item.port(port)
            if access.layer == 4:
                x = (access.box[0] + access.box[2]) // 2
                found.append((net, x, access.box[3], 4))
                used.append(x)
        for port, net in item.nets.items():
            if net not in self.nets:
                continue
            access = item.port(port)
            if access.layer == 4:
                continue
            if access.rectangle and access.layer in (2, 3):
                y = (access.box[1] + access.box[3]) // 2
                x = access.box[0] + PAD
                while any(abs(x - other) < PITCH for other in used):
                    x += PITCH
                if x > access.box[2] - PAD:
                    raise SizeError(f"{item.cell.name}: no room on the {port} wire for a riser")
            else:
                # a ring or tap on metal 1: up from the label past the block's top
                x, y = access.point
                if any(abs(x - other) < PITCH for other in used):
                    raise SizeError(f"{item.cell.name}: the {port} label sits under another riser")
                top = item.box[3] + TIER_GAP // 2
                self.shapes.append(vertical(1, x, y, top))
                y = top
            used.append(x)
            found.append((net, x, y, access.layer))
        return found

    def rise(self, net, x, start, layer, stub_y):
        if layer < 4:
            self.shapes += via_stack(x, start, layer, 4)
        self.shapes.append(vertical(4, x, start, stub_y))
        self.shapes += via_stack(x, stub_y, 3, 4)
        self.stubs.append((net, x, stub_y))

    def rings_and_bus(self):
        """The tier rings, the bus channel at the left and the supply rings round it all."""
        lowest = self.tier_spans[0]
        nmos = [span for span in self.tier_spans[:2]]
        pmos = [span for span in self.tier_spans[3:]]
        ring_boxes = []
        for kind, spans, net in (("ptap", nmos, "VSS"), ("nwell", pmos, "VDD")) if TIER_RINGS else ():
            boxes = [item.box for span in spans for item in span[3]]
            x1 = min(box[0] for box in boxes) - RING_MARGIN
            x2 = max(box[2] for box in boxes) + RING_MARGIN
            y1 = spans[0][0] - RING_MARGIN
            y2 = spans[-1][2] + RING_MARGIN
            ring = GuardRing.around(f"{NAME}_{kind}", kind, x2 - x1, y2 - y1)
            self.rings.append((ring, x1, y1))
            ring_boxes.append((x1, y1, x1 + ring.inner_width, y1 + ring.inner_height, net, ring))
        del lowest

        # bus lines at the left of everything
        left = min([box[0] for box in ring_boxes] + [item.box[0] for item in self.placed]) - CHANNEL_GAP
        nets = sorted(self.nets)
        self.bus = {net: left - number * PITCH for number, net in enumerate(nets)}

        # each tier ring tied to its supply at its left side, in a slot below its first band
        for x1, y1, x2, y2, net, ring in ring_boxes:
            side = x1 - to_grid("0.115", "ring")
            y = y1 + to_grid("1", "slot")
            self.shapes.append(("metal1", square(side, y, PAD)))
            self.shapes += via_stack(side, y, 1, 3)
            self.stubs.append((net, side, y))

        for net, x, y in self.stubs:
            self.shapes.append(horizontal(3, y, self.bus[net], x))
            self.shapes += via_stack(self.bus[net], y, 3, 4)
        self.bottom = min([y for _, _, y in self.stubs] + [item.box[1] for item in self.placed]) - to_grid("4", "bus")
        self.top = max(span[2] for span in self.tier_spans) + to_grid("4", "bus")
        for net, x in self.bus.items():
            ys = [y for name, _, y in self.stubs if name == net]
            low, high = min(ys), max(ys)
            if net == "VSS":
                low = self.bottom
            if net == "VDD":
                high = self.top
            if net in PORTS and net not in ("VDD", "VSS"):
                low = self.bottom
            self.shapes.append(vertical(4, x, low, high))
            if net in PORTS and net not in ("VDD", "VSS"):
                self.labels.append((net, "metal4", (x, low)))

    def supplies(self, right):
        """VDD and VSS as met1 and met2 rings, VSS outside, each tied to its bus line."""
        left = min(self.bus.values()) - WIRE - SUPPLY_GAP
        rings = {}
        for number, net in enumerate(("VDD", "VSS")):
            offset = number * (SUPPLY_WIDTH + SUPPLY_GAP)
            outer = (left - offset - SUPPLY_WIDTH, self.bottom - offset - SUPPLY_WIDTH,
                     right + offset + SUPPLY_WIDTH, self.top + offset + SUPPLY_WIDTH)
            inner = (outer[0] + SUPPLY_WIDTH, outer[1] + SUPPLY_WIDTH, outer[2] - SUPPLY_WIDTH,
                     outer[3] - SUPPLY_WIDTH)
            bars = [(outer[0], outer[1], outer[2], inner[1]), (outer[0], inner[3], outer[2], outer[3]),
                    (outer[0], inner[1], inner[0], inner[3]), (inner[2], inner[1], outer[2], inner[3])]
            for bar in bars:
                self.shapes.append(("metal1", bar))
                self.shapes.append(("metal2", bar))
                self.shapes += stitches(bar)
            rings[net] = (outer, inner)
            self.labels.append((net, "metal2", ((outer[0] + outer[2]) // 2, (outer[1] + inner[1]) // 2)))
        self.outline = rings["VSS"][0]

        # the VSS bus down to the bottom of its ring, the VDD bus up to the top of its ring
        vss_y = (rings["VSS"][0][1] + rings["VSS"][1][1]) // 2
        vdd_y = (rings["VDD"][0][3] + rings["VDD"][1][3]) // 2
        self.shapes.append(vertical(4, self.bus["VSS"], vss_y, self.bottom))
        self.shapes += via_stack(self.bus["VSS"], vss_y, 2, 4)
        self.shapes.append(vertical(4, self.bus["VDD"], self.top, vdd_y))
        self.shapes += via_stack(self.bus["VDD"], vdd_y, 2, 4)
        return rings

    def inputs(self, rings):
        """INP and INN on shielded routes from the right edge down to their risers."""
        item = next(item for item in self.placed if item.cell.name == "ota_fc_input")
        edge = self.outline[2]
        vss = rings["VSS"]
        top = item.box[3]
        routes = []
        for number, (port, net) in enumerate((("GB", "INN"), ("GA", "INP"))):
            access = item.port(port)
            x = access.box[2] - PAD - number * 4 * PITCH
            y = (access.box[1] + access.box[3]) // 2
            self.shapes += via_stack(x, y, 3, 4)
            start = top + TIER_GAP
            # the unshielded riser as wide as the route's signal, so the shield wires keep
            # their space where the two meet
            self.shapes.append(vertical(4, x, y, start, width=to_grid(ROUTE["width"], "width")))
            height = start + to_grid("3", "route") + number * 4 * PITCH
            route = ShieldedRoute(f"{NAME}_{net.lower()}", path=[[um(edge), um(height)], [um(x), um(height)],
                                                               [um(x), um(start)]], **ROUTE)
            routes.append(route)
            stack = route.stack
            for box in route.plate():
                self.shapes.append((stack.plate, box))
            for box in route.signal() + [box for wire in route.shields() for box in wire]:
                self.shapes.append((stack.metal, box))
            half = stack.contact // 2
            for offset in route.shield_offsets():
                for sx, sy in route.stitches(offset):
                    self.shapes.append((stack.via, (sx - half, sy - half, sx + half, sy + half)))
            # the shield's plate down to VSS where the route starts over its ring
            ring_x = (vss[0][2] + vss[1][2]) // 2
            self.shapes += via_stack(ring_x, height, 2, 3)
            self.labels.append((net, "metal4", (edge - to_grid("0.3", "label"), height)))
        return routes


def build(out=BUILD, sizes_path=SIZES):
    out = Path(out)
    tiers = blocks(load(sizes_path))
    cells = {}
    for tier in tiers:
        for block, _ in tier:
            gds = block.build(out / "blocks")
            cells[block.name] = read_cell(gds)

    plan = Plan(tiers, cells)
    plan.place()
    plan.rings_and_bus()
    right = max(item.box[2] for item in plan.placed) + to_grid("12", "right")
    rings = plan.supplies(right)
    plan.inputs(rings)

    tcl = magic.Tcl(NAME)
    for item in plan.placed:
        gds = Path(item.cell.gds).resolve()
        tcl.add(f"gds read {gds}")
    tcl.add(f"load {NAME} -force")
    for item in plan.placed:
        # the cell's origin at its place, whatever Magic takes for its outline
        tcl.box(item.dx, item.dy, item.dx, item.dy)
        tcl.add(f"getcell {item.cell.name} child 0 0")
    for ring, x, y in plan.rings:
        ring.draw(tcl, x, y)
    for layer, box in plan.shapes:
        tcl.paint(layer, *box)
    half = to_grid("0.1", "label")
    ordered = sorted(plan.labels, key=lambda label: PORTS.index(label[0]))
    for number, (text, layer, (x, y)) in enumerate(ordered, start=1):
        tcl.label(text, layer, x - half, y - half, x + half, y + half, port=number)
    text = tcl.text()
    magic.run(text, out, name=NAME, expect=[f"{NAME}.gds"])
    return out / f"{NAME}.gds", plan


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=str(BUILD))
    args = parser.parse_args(argv)
    gds, plan = build(args.out)
    x1, y1, x2, y2 = plan.outline
    print(f"wrote {gds}: {um(x2 - x1)} x {um(y2 - y1)} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
