"""Unit transistors drawn by the kit's generators, and their measured geometry."""

import json
from dataclasses import dataclass
from pathlib import Path

from . import magic
from .tech import (INSTANCE_WIDTH_MAX, LAYERS, SIZE_GRID_NM, SIZE_STEPS, SizeError,
                   device as device_kind, to_grid, um)


@dataclass(frozen=True)
class Unit:
    """One generator call: nf fingers of width w and length l (grid steps)."""

    device: str
    w: int
    l: int
    nf: int
    gate_side: str = "top"

    @classmethod
    def from_um(cls, device, w, l, nf, gate_side="top", l_name="l"):
        kind = device_kind(device)
        w_steps = to_grid(w, "w")
        l_steps = to_grid(l, l_name)
        if w_steps < kind.w_min:
            raise SizeError(f"w = {w} um is below the minimum {um(kind.w_min)} um of {device}")
        if l_steps < kind.l_min:
            raise SizeError(f"{l_name} = {l} um is below the minimum {um(kind.l_min)} um of {device}")
        if l_steps > kind.l_max:
            raise SizeError(f"{l_name} = {l} um is above {um(kind.l_max)} um, where the models of "
                            f"{device} end")
        for name, value, steps in (("w", w, w_steps), (l_name, l, l_steps)):
            if steps % SIZE_STEPS:
                raise SizeError(f"{name} = {value} um is off the {SIZE_GRID_NM} nm grid of the kit's "
                                f"generators, which would draw it as {um(steps + 1)} um")
        if not isinstance(nf, int) or isinstance(nf, bool) or nf < 1:
            raise SizeError(f"nf = {nf!r} must be a whole number of fingers, at least 1")
        if w_steps * nf > INSTANCE_WIDTH_MAX:
            raise SizeError(f"w = {w} um with nf = {nf} is {um(w_steps * nf)} um of gate in one "
                            f"instance, above {um(INSTANCE_WIDTH_MAX)} um where the binned models "
                            f"of {device} end (ngspice: could not find a valid modelname)")
        if gate_side not in ("top", "bottom"):
            raise SizeError(f"gate_side = {gate_side!r} must be top or bottom")
        return cls(device, w_steps, l_steps, nf, gate_side)

    @property
    def kind(self):
        return device_kind(self.device)

    @property
    def key(self):
        key = f"{self.device}_w{self.w}_l{self.l}_nf{self.nf}"
        return key if self.gate_side == "top" else f"{key}_{self.gate_side}"

    def gencell(self, instance, x, y):
        """Tcl that places the unit with its bounding box's lower left at (x, y)."""
        return [
            f"box values {um(x)}um {um(y)}um {um(x)}um {um(y)}um",
            f"magic::gencell sky130::{self.kind.model} {instance} "
            f"w {um(self.w)} l {um(self.l)} nf {self.nf} m 1 guard 0 "
            f"topc {int(self.gate_side == 'top')} botc {int(self.gate_side == 'bottom')}",
        ]


@dataclass
class Geometry:
    """Where the generator put a unit's shapes, in grid steps from its lower left."""

    width: int
    height: int
    diff: tuple
    gates: list
    strips: list
    top_pads: list
    bottom_pads: list

    def to_json(self):
        return json.dumps(self.__dict__)

    @classmethod
    def from_json(cls, text):
        data = json.loads(text)
        data["diff"] = tuple(data["diff"])
        for key in ("gates", "strips", "top_pads", "bottom_pads"):
            data[key] = [tuple(item) for item in data[key]]
        return cls(**data)


def probe_alone(item, run_dir, geometry_class, read):
    """Draw one generator call alone, read its GDS back with read(gds, item), and keep the
    geometry as JSON under the item's key."""
    run_dir = Path(run_dir)
    cache = run_dir / f"{item.key}.json"
    if cache.is_file():
        return geometry_class.from_json(cache.read_text())
    top = f"probe_{item.key}"
    script = magic.Tcl(top)
    for line in item.gencell("unit", 0, 0):
        script.add(line)
    magic.run(script.text(), run_dir, name=top, expect=[f"{top}.gds"])
    geometry = read(run_dir / f"{top}.gds", item)
    cache.write_text(geometry.to_json())
    return geometry


class ProbeShapes:
    """Merged shapes of a probe's GDS as boxes in grid steps from its lower left."""

    def __init__(self, gds_path, what):
        import klayout.db as db

        self.db = db
        self.what = what
        self.layout = db.Layout()
        self.layout.read(str(gds_path))
        self.top = self.layout.top_cell()
        self.scale = self.layout.dbu * 1000 / 5

    def region(self, name):
        index = self.layout.find_layer(*LAYERS[name])
        if index is None:
            return self.db.Region()
        return self.db.Region(self.top.begin_shapes_rec(index)).merged()

    def steps(self, value):
        exact = value * self.scale
        if abs(exact - round(exact)) > 1e-6:
            raise SizeError(f"{self.what}: a shape edge at {value * self.layout.dbu:g} um is off "
                            "the 5 nm grid")
        return round(exact)

    def boxes(self, shapes):
        found = []
        for polygon in shapes.each():
            box = polygon.bbox()
            found.append(tuple(self.steps(value) for value in (box.left, box.bottom, box.right, box.top)))
        return sorted(found)


def probe(unit, run_dir):
    """Draw the unit alone, read its GDS back and return its Geometry."""
    geometry = probe_alone(unit, run_dir, Geometry, read_geometry)

    # checked on every call, so a cached geometry is held to the request too
    check_gates(geometry, unit)
    return geometry


def check_gates(geometry, unit):
    """Every drawn gate must have exactly the requested W and L."""
    if len(geometry.gates) != unit.nf:
        raise SizeError(f"unit {unit.key}: expected {unit.nf} gates, found {len(geometry.gates)}")
    for left, bottom, right, top in geometry.gates:
        drawn_w, drawn_l = top - bottom, right - left
        if (drawn_w, drawn_l) != (unit.w, unit.l):
            raise SizeError(f"unit {unit.key}: the generator drew a gate of W {um(drawn_w)} um "
                            f"and L {um(drawn_l)} um for the requested W {um(unit.w)} um "
                            f"and L {um(unit.l)} um")


def read_geometry(gds_path, unit):
    """Shapes of a unit placed at the origin, the lower left of Magic's box."""
    shapes = ProbeShapes(gds_path, f"unit {unit.key}")
    region, boxes = shapes.region, shapes.boxes
    diffs = boxes(region("diff"))
    if len(diffs) != 1:
        raise SizeError(f"unit {unit.key}: expected one diffusion, found {len(diffs)}")
    diff = diffs[0]
    metal = boxes(region("met1"))
    strips = [box for box in metal if box[1] >= diff[1] and box[3] <= diff[3]]
    top_pads = [box for box in metal if box[1] >= diff[3]]
    bottom_pads = [box for box in metal if box[3] <= diff[1]]
    gates = boxes(region("poly") & region("diff"))
    if len(strips) != unit.nf + 1:
        raise SizeError(f"unit {unit.key}: expected {unit.nf + 1} contact strips, found {len(strips)}")
    if len(gates) != unit.nf or len(top_pads) + len(bottom_pads) != unit.nf:
        raise SizeError(f"unit {unit.key}: expected {unit.nf} gates and gate contacts, "
                        f"found {len(gates)} and {len(top_pads) + len(bottom_pads)}")
    drawn = boxes(region("diff") + region("poly") + region("li") + region("met1") + region("nwell"))
    if min(box[0] for box in drawn) < 0 or min(box[1] for box in drawn) < 0:
        raise SizeError(f"unit {unit.key}: drawn shapes lie left of or below the placement point")
    return Geometry(
        width=max(box[2] for box in drawn), height=max(box[3] for box in drawn),
        diff=diff, gates=gates, strips=sorted(strips), top_pads=sorted(top_pads),
        bottom_pads=sorted(bottom_pads))
