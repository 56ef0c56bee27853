"""Layout proofs: matched gates and resistor segments, centroids, dummies, via counts, guard rings
and shielded routes.

The proofs read a cell's GDS, its top-level labels and the requested sizes in
cells/sweep.toml. They never read the generated netlist or the generator's objects,
because those move together with the layout when the generator is wrong.
"""

import argparse
import sys
from itertools import combinations
import tomllib
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

from . import array_request
from .tech import (GRID_NM, LAYERS, SIZE_GRID_NM, SIZE_STEPS, SizeError, device as device_kind,
                   to_grid)

SWEEP = "cells/sweep.toml"
BUILD = "build/cells"

PAIR_DEFAULTS = {"nf": 1, "units": 2, "dummies": 1, "pattern": "ABBA", "ring": False}
PATTERN_ROWS = {"ABBA": ("ABBA",), "ABBA/BAAB": ("ABBA", "BAAB")}
MIRROR_DEFAULTS = {"nf": 1, "units": 2, "ratio": 1, "dummies": 1, "ring": False}
MIRROR_PORTS = ("DA", "DB", "XA", "XB", "G", "GC", "S", "B", "DUM")
LABEL_LAYERS = ("li_label", "met1_label", "met2_label", "met3_label")
MATCHED_NETS = (("DA", "DB"), ("GA", "GB"), ("SA", "SB"))
CUT_LAYERS = ("via1", "via2")

# signal metal of a route: (plate, via, signal) layers
ROUTE_LAYERS = {2: ("met1", "via1", "met2"), 3: ("met2", "via2", "met3"), 4: ("met3", "via3", "met4")}
ROUTE_PORTS = ("SIG", "SHIELD")


class ProofError(RuntimeError):
    """A proof that cannot run: no GDS, an unreadable one, a missing label or sweep entry."""


@dataclass
class Result:
    cell: str
    proof: str
    passed: bool
    detail: str

    def line(self):
        return f"{'PASS' if self.passed else 'FAIL'} {self.proof:<9} {self.cell}: {self.detail}"


@dataclass
class Gate:
    """One finger: its polygon in database units and the nets of its terminals."""

    polygon: object
    gate: str
    diffusions: frozenset
    polarity: str
    low_vt: bool
    size: tuple = None
    role: str = ""

    @property
    def box(self):
        return self.polygon.bbox()


@dataclass
class Extraction:
    name: str
    dbu_nm: Fraction
    labels: dict
    nets: dict
    gates: list
    cuts: dict
    region: dict = field(repr=False)
    l2n: object = field(repr=False)


# reading the GDS

def read_layout(gds_path):
    import klayout.db as db

    path = Path(gds_path)
    if not path.is_file():
        raise ProofError(f"{path}: no GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ProofError(f"{path}: unreadable GDS ({str(error).splitlines()[0]})")
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise ProofError(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def flat_netlister(gds_path, label_layers, layers):
    """The cell flattened for klayout's netlister, its top-level labels and its layers."""
    import klayout.db as db

    layout, top = read_layout(gds_path)
    dbu_nm = Fraction(str(layout.dbu)) * 1000
    labels = read_labels(layout, top, label_layers)

    layout.flatten(top.cell_index(), -1, True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    region = {name: l2n.make_layer(layout.layer(*LAYERS[name]), name) for name in layers}
    return layout, top, dbu_nm, labels, l2n, region


def label_nets(gds_path, l2n, region, labels):
    """The net under each label: {cluster id: texts} and {text: [nets]}."""
    names = {}
    nets = {}
    for text, places in labels.items():
        for layer, point in places:
            net = l2n.probe_net(region[layer], point)
            if net is None:
                raise ProofError(f"{gds_path}: label {text} on {layer} sits on no {layer} shape")
            names.setdefault(net.cluster_id, set()).add(text)
            nets.setdefault(text, []).append(net)
    return names, nets


def extract(gds_path):
    """Gates with their nets, top-level labels and via cuts of one cell."""
    import klayout.db as db

    layout, top, dbu_nm, labels, l2n, region = flat_netlister(
        gds_path, LABEL_LAYERS, ("nwell", "diff", "tap", "poly", "licon", "li", "mcon",
                                 "met1", "via1", "met2", "via2", "met3", "via3", "met4", "lvtn"))
    pdiff = region["diff"] & region["nwell"]
    ndiff = region["diff"] - region["nwell"]
    for polarity, diff in (("p", pdiff), ("n", ndiff)):
        gate = diff & region["poly"]
        source_drain = diff - region["poly"]
        l2n.register(gate, f"gate_{polarity}")
        l2n.register(source_drain, f"sd_{polarity}")
        region[f"gate_{polarity}"] = gate
        region[f"sd_{polarity}"] = source_drain
        extractor = db.DeviceExtractorMOS3Transistor(f"MOS_{polarity}")
        l2n.extract_devices(extractor, {"SD": source_drain, "G": gate, "P": region["poly"]})

    stack = ["licon", "li", "mcon", "met1", "via1", "met2", "via2", "met3", "via3", "met4"]
    for name in ["poly", "tap", "sd_p", "sd_n"] + stack:
        l2n.connect(region[name])
    for lower in ("poly", "tap", "sd_p", "sd_n"):
        l2n.connect(region[lower], region["licon"])
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(region[lower], region[upper])
    l2n.extract_netlist()

    names, found = label_nets(gds_path, l2n, region, labels)
    nets = {text: places[0] for text, places in found.items()}

    def net_name(net):
        found = names.get(net.cluster_id, set())
        return "+".join(sorted(found)) if found else f"unlabelled{net.cluster_id}"

    circuit = l2n.netlist().circuit_by_name(top.name)
    gates = []
    for device in circuit.each_device() if circuit else []:
        polarity = device.device_class().name[-1]
        centre = device.trans.disp
        point = db.Point(round(centre.x / layout.dbu), round(centre.y / layout.dbu))
        probe = db.Region(db.Box(point, point).enlarged(1, 1))
        found = list(region[f"gate_{polarity}"].interacting(probe).each())
        if len(found) != 1:
            raise ProofError(f"{gds_path}: the gate at {centre} is not one polygon")
        polygon = found[0]
        low_vt = not (db.Region(polygon) & region["lvtn"]).is_empty()
        terminals = [net_name(device.net_for_terminal(terminal)) for terminal in range(3)]
        gates.append(Gate(polygon, terminals[1], frozenset((terminals[0], terminals[2])), polarity,
                          low_vt, finger_size(polygon, region[f"sd_{polarity}"])))

    cuts = {text: {name: count_cuts(l2n, net, region[name]) for name in CUT_LAYERS}
            for text, net in nets.items()}
    return Extraction(top.name, dbu_nm, labels, nets, gates, cuts, region, l2n)


def read_labels(layout, top, names):
    """Texts of the top cell on the given label layers, as {text: [(metal, point)]}."""
    labels = {}
    for name in names:
        index = layout.find_layer(*LAYERS[name])
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels.setdefault(shape.text.string, []).append((name.replace("_label", ""), shape.text.trans.disp))
    return labels


def count_cuts(l2n, net, layer):
    return l2n.polygons_of_net(net, l2n.layer_of(layer), True).merged().count()


# exact geometry

def centroid(polygons):
    """Area-weighted centroid of polygons, exact, in database units."""
    total_area = Fraction(0)
    moment_x = Fraction(0)
    moment_y = Fraction(0)
    for polygon in polygons:
        points = [(point.x, point.y) for point in polygon.each_point_hull()]
        area = Fraction(0)
        cx = Fraction(0)
        cy = Fraction(0)
        for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
            cross = x0 * y1 - x1 * y0
            area += cross
            cx += (x0 + x1) * cross
            cy += (y0 + y1) * cross
        # shoelace sums are twice the area and six times the moments
        area /= 2
        if area == 0:
            continue
        moment_x += cx / 6
        moment_y += cy / 6
        total_area += area
    if total_area == 0:
        raise ProofError("no gate area to weigh")
    return moment_x / total_area, moment_y / total_area


def finger_size(polygon, source_drain):
    """W and L of a rectangular finger in database units, or None for any other shape."""
    import klayout.db as db

    box = polygon.bbox()
    if polygon.num_points_hull() != 4 or polygon.holes():
        return None
    # W is the edge that the source and drain diffusions touch
    left_edge = db.Region(db.Box(box.left - 1, box.bottom, box.left, box.top))
    if not (source_drain & left_edge).is_empty():
        return box.height(), box.width()
    return box.width(), box.height()


def shape_key(polygon):
    """A polygon moved to its own lower left, for exact comparison of fingers."""
    box = polygon.bbox()
    return tuple(sorted((point.x - box.left, point.y - box.bottom) for point in polygon.each_point_hull()))


def nm(value, dbu_nm):
    number = Fraction(value) * dbu_nm
    return str(number.numerator) if number.denominator == 1 else f"{float(number):.3f}"


# sweep entries

def load_sweep(path):
    path = Path(path)
    if not path.is_file():
        raise ProofError(f"{path}: no sweep file")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ProofError(f"{path}: {error}")
    entries = {}
    for kind, items in data.items():
        if not isinstance(items, list):
            raise ProofError(f"{path}: {kind} must be a list of [[{kind}]] tables")
        for item in items:
            if "name" not in item:
                raise ProofError(f"{path}: a [[{kind}]] entry has no name")
            entries[item["name"]] = (kind, item)
    return entries


def steps_to_dbu(steps, dbu_nm, what):
    value = Fraction(steps * GRID_NM) / dbu_nm
    if value.denominator != 1:
        raise ProofError(f"{what} is not a whole number of database units")
    return int(value)


# checks shared by the pair and the mirror

def labels_result(name, needed, extraction):
    missing = [label for label in needed if label not in extraction.labels]
    if missing:
        raise ProofError(f"{name}: label {missing[0]} is missing from the top cell")
    return Result(name, "labels", True, f"{len(needed)} port labels found")


def net_and_device_results(name, device, gates, groups):
    """Every finger in a known role, and of the requested device."""
    kind = device_kind(device)
    low_vt = device.endswith("_lvt")
    unknown = [gate for gate in gates if gate.role == "?"]
    wrong_kind = [gate for gate in gates if gate.polarity != kind.polarity or gate.low_vt != low_vt]
    if unknown:
        gate = unknown[0]
        nets = Result(name, "nets", False,
                      f"{len(unknown)} fingers on no matched or dummy net, first at {gate.box} "
                      f"with gate {gate.gate} and diffusions {'/'.join(sorted(gate.diffusions))}")
    else:
        nets = Result(name, "nets", True, f"{len(gates)} fingers, each on the nets of {groups}")
    if wrong_kind:
        kinds = Result(name, "device", False, f"{len(wrong_kind)} fingers are not {device}")
    else:
        kinds = Result(name, "device", True, f"every finger is {device}")
    return [nets, kinds]


def size_detail(fingers, w, l, dbu_nm, what):
    """Whether every finger is exactly W by L and all have one shape, and what was found."""
    off_size = [gate for gate in fingers if gate.size != (w, l)]
    shapes = {shape_key(gate.polygon) for gate in fingers}
    wanted = f"W {nm(w, dbu_nm)} L {nm(l, dbu_nm)} nm"
    if off_size:
        gate = off_size[0]
        size = gate.size or ("not", "a rectangle")
        return False, (f"{len(off_size)} fingers differ from {wanted}, first {gate.role} at "
                       f"x {nm(gate.box.left, dbu_nm)} is W {size[0]} L {size[1]} (database units)")
    if len(shapes) != 1:
        return False, f"{what} fingers have {len(shapes)} different shapes"
    return True, f"every {what} finger is {wanted}, one shape"


def centroid_detail(group_a, group_b, dbu_nm, words=("A", "B")):
    if not group_a or not group_b:
        return False, f"{words[0]} or {words[1]} has no fingers"
    centre_a = centroid(gate.polygon for gate in group_a)
    centre_b = centroid(gate.polygon for gate in group_b)
    where = ", ".join(nm(value, dbu_nm) for value in centre_a)
    if centre_a == centre_b:
        return True, f"{words[0]} and {words[1]} both at ({where}) nm"
    other = ", ".join(nm(value, dbu_nm) for value in centre_b)
    return False, f"{words[0]} at ({where}) nm, {words[1]} at ({other}) nm"


def rows_of(gates):
    """Gates grouped into rows by overlapping vertical extent, the highest row first, each
    sorted left to right."""
    rows = []
    for gate in sorted(gates, key=lambda gate: (gate.box.bottom, gate.box.left)):
        for row in rows:
            if gate.box.bottom < row["top"] and gate.box.top > row["bottom"]:
                row["gates"].append(gate)
                row["top"] = max(row["top"], gate.box.top)
                row["bottom"] = min(row["bottom"], gate.box.bottom)
                break
        else:
            rows.append({"gates": [gate], "top": gate.box.top, "bottom": gate.box.bottom})
    rows.sort(key=lambda row: row["top"], reverse=True)
    return [sorted(row["gates"], key=lambda gate: gate.box.left) for row in rows]


def read_row(row, nf, letters):
    """A row as one letter a unit of nf fingers; '?' for a unit of mixed or foreign roles."""
    units = [row[start:start + nf] for start in range(0, len(row), nf)]
    read = ""
    for unit in units:
        roles = {gate.role for gate in unit}
        read += letters.get(unit[0].role, "?") if len(roles) == 1 and len(unit) == nf else "?"
    return read


# the proofs of a pair

def classify(gates, split):
    source_a, source_b = ("SA", "SB") if split else ("S", "S")
    roles = {("GA", frozenset((source_a, "DA"))): "A",
             ("GB", frozenset((source_b, "DB"))): "B",
             ("DUM", frozenset(("DUM",))): "D"}
    for gate in gates:
        gate.role = roles.get((gate.gate, gate.diffusions), "?")


def prove_pair(name, entry, extraction):
    entry = {**PAIR_DEFAULTS, **entry}
    results = []

    def report(proof, passed, detail):
        results.append(Result(name, proof, passed, detail))

    split = entry.get("sources", "shared") == "split"
    needed = ["DA", "DB", "GA", "GB", "B", "DUM"] + (["SA", "SB"] if split else ["S"])
    results.append(labels_result(name, needed, extraction))

    gates = extraction.gates
    classify(gates, split)
    results += net_and_device_results(name, entry["device"], gates, "A, of B or of the dummies")

    halves = {role: [gate for gate in gates if gate.role == role] for role in "AB"}
    expected = entry["units"] * entry["nf"]
    counts = {role: len(found) for role, found in halves.items()}
    report("fingers", counts["A"] == counts["B"] == expected,
           f"A {counts['A']}, B {counts['B']}, requested {expected}")

    w = steps_to_dbu(to_grid(entry["w"], "w"), extraction.dbu_nm, "w")
    l = steps_to_dbu(to_grid(entry["l"], "l"), extraction.dbu_nm, "l")
    report("size", *size_detail(halves["A"] + halves["B"], w, l, extraction.dbu_nm, "A and B"))
    report("centroid", *centroid_detail(halves["A"], halves["B"], extraction.dbu_nm))

    ends = "D" * entry["dummies"]
    patterns = PATTERN_ROWS[entry["pattern"]]
    repeats = entry["units"] // (2 * len(patterns))
    wanted = [ends + pattern * repeats + ends for pattern in patterns]
    read = [read_row(row, entry["nf"], {"A": "A", "B": "B", "D": "D"}) for row in rows_of(gates)]
    dummies_ok = all(row.startswith(ends) and row.endswith(ends) for row in read)
    report("dummies", dummies_ok and bool(read),
           f"rows {' '.join(read)}, dummy units wanted at each end: {entry['dummies']}")
    report("order", read == wanted, f"rows {' '.join(read)}, requested {' '.join(wanted)}")

    for net_a, net_b in MATCHED_NETS:
        if net_a not in extraction.cuts:
            continue
        cuts_a = extraction.cuts[net_a]
        cuts_b = extraction.cuts.get(net_b, {})
        same = cuts_a == cuts_b
        detail = ", ".join(f"{layer} {cuts_a[layer]} and {cuts_b.get(layer, 0)}" for layer in CUT_LAYERS)
        report("vias", same, f"{net_a} and {net_b}: {detail}")

    return results + ring_if_asked(name, entry, extraction, gates)


# the proofs of a cascode mirror

def mirror_order(units, ratio):
    """The requested row without dummies: a palindrome of units A and ratio * units B units.

    The fewer branch (A on a tie) takes the whole places nearest to (k + 1/2) * n / m - 1/2
    for k < m, a place halfway between two going to the one farther from the row's centre.
    """
    counts = {"A": units, "B": units * ratio}
    if counts["A"] % 2 and counts["B"] % 2:
        raise ProofError(f"units = {units} and ratio = {ratio}: no palindrome holds two odd counts")
    total = counts["A"] + counts["B"]
    fewer, more = ("A", "B") if counts["A"] <= counts["B"] else ("B", "A")
    spread = counts[fewer]
    places = set()
    for number in range(spread):
        # place times 2 * spread, in whole numbers
        twice = (2 * number + 1) * total - spread
        lower, rest = divmod(twice, 2 * spread)
        if 2 * rest > 2 * spread or (2 * rest == 2 * spread and twice > spread * (total - 1)):
            lower += 1
        places.add(lower)
    return "".join(fewer if index in places else more for index in range(total))


def classify_mirror(gates):
    roles = {("G", frozenset(("S", "XA"))): "MA",
             ("G", frozenset(("S", "XB"))): "MB",
             ("GC", frozenset(("XA", "DA"))): "CA",
             ("GC", frozenset(("XB", "DB"))): "CB",
             ("DUM", frozenset(("DUM",))): "D"}
    for gate in gates:
        gate.role = roles.get((gate.gate, gate.diffusions), "?")


def prove_mirror(name, entry, extraction):
    entry = {**MIRROR_DEFAULTS, "cascode_l": entry.get("l"), **entry}
    results = []
    dbu_nm = extraction.dbu_nm

    def report(proof, passed, detail):
        results.append(Result(name, proof, passed, detail))

    results.append(labels_result(name, MIRROR_PORTS, extraction))
    gates = extraction.gates
    classify_mirror(gates)
    results += net_and_device_results(name, entry["device"], gates,
                                      "a mirror A or B, a cascode A or B or a dummy device")

    groups = {role: [gate for gate in gates if gate.role == role] for role in ("MA", "MB", "CA", "CB")}
    counts = {role: len(found) for role, found in groups.items()}
    wanted_a = entry["units"] * entry["nf"]
    wanted_b = entry["ratio"] * wanted_a
    report("fingers", counts["MA"] == counts["CA"] == wanted_a and counts["MB"] == counts["CB"] == wanted_b,
           f"mirror A {counts['MA']} B {counts['MB']}, cascode A {counts['CA']} B {counts['CB']}, "
           f"requested A {wanted_a} B {wanted_b}")

    w = steps_to_dbu(to_grid(entry["w"], "w"), dbu_nm, "w")
    for row, length in (("mirror", entry["l"]), ("cascode", entry["cascode_l"])):
        l = steps_to_dbu(to_grid(length, "l"), dbu_nm, "l")
        fingers = groups[f"{row[0].upper()}A"] + groups[f"{row[0].upper()}B"]
        passed, detail = size_detail(fingers, w, l, dbu_nm, f"{row} A and B")
        report("size", passed and bool(fingers), detail)
        report("centroid", *centroid_detail(groups[f"{row[0].upper()}A"], groups[f"{row[0].upper()}B"],
                                             dbu_nm, (f"{row} A", f"{row} B")))

    # the lower row is the mirror, the upper one the cascode
    ends = "D" * entry["dummies"]
    wanted = ends + mirror_order(entry["units"], entry["ratio"]) + ends
    letters = ({"MA": "A", "MB": "B", "D": "D"}, {"CA": "A", "CB": "B", "D": "D"})
    rows = rows_of(gates)[::-1]
    read = [read_row(row, entry["nf"], letters[min(number, 1)]) for number, row in enumerate(rows)]
    dummies_ok = all(row.startswith(ends) and row.endswith(ends) for row in read)
    report("dummies", dummies_ok and bool(read),
           f"rows {' '.join(read)}, dummy units wanted at each end: {entry['dummies']}")
    report("order", read == [wanted, wanted],
           f"rows {' '.join(read)} from the bottom, requested {wanted} for the mirror and the cascode")

    # every cascode unit straight above its mirror unit
    middles = [[unit[0].box.left + unit[-1].box.right
                for unit in (row[start:start + entry["nf"]] for start in range(0, len(row), entry["nf"]))]
               for row in rows]
    if len(middles) == 2 and middles[0] == middles[1]:
        report("stack", True, f"{len(middles[0])} cascode units each centred over its mirror unit")
    elif len(middles) != 2 or len(middles[0]) != len(middles[1]):
        report("stack", False, f"rows of {' and '.join(str(len(row)) for row in middles)} units, "
               "two rows of equal length wanted")
    else:
        index = next(number for number, (low, high) in enumerate(zip(*middles)) if low != high)
        offset = Fraction(middles[1][index] - middles[0][index], 2)
        report("stack", False, f"cascode unit {index} sits {nm(offset, dbu_nm)} nm off the middle of "
               "its mirror unit")

    # B has ratio times the units of A, so the counts are compared per unit
    units_a = entry["units"]
    units_b = entry["units"] * entry["ratio"]
    for net_a, net_b in (("DA", "DB"), ("XA", "XB")):
        cuts_a = extraction.cuts[net_a]
        cuts_b = extraction.cuts[net_b]
        same = all(Fraction(cuts_a[layer], units_a) == Fraction(cuts_b[layer], units_b)
                   for layer in CUT_LAYERS)
        detail = ", ".join(f"{layer} {cuts_a[layer]} and {cuts_b[layer]}" for layer in CUT_LAYERS)
        report("vias", same, f"{net_a} and {net_b}, {units_a} and {units_b} units: {detail}")

    return results + ring_if_asked(name, entry, extraction, gates)


# the proofs of a matched array

def classify_array(gates, branches):
    roles = {(branch["gate"], frozenset((branch["source"], branch["drain"]))): branch["name"]
             for branch in branches}
    roles[("DUM", frozenset(("DUM",)))] = "D"
    for gate in gates:
        gate.role = roles.get((gate.gate, gate.diffusions), "?")


def units_of(row, nf):
    """A row's fingers in units of nf, each with its role, '?' for a mixed unit."""
    found = []
    for start in range(0, len(row), nf):
        unit = row[start:start + nf]
        roles = {gate.role for gate in unit}
        found.append((roles.pop() if len(roles) == 1 and len(unit) == nf else "?", unit))
    return found


def unit_centre(unit):
    """Twice the middle of a unit, in database units, from its outer gate edges."""
    return (unit[0].box.left + unit[-1].box.right, unit[0].box.bottom + unit[0].box.top)


def pitches(rows, nf):
    """The unit pitch along the rows and the pitch of the rows, twice, or None where a row
    holds one unit or the block one row."""
    along = set()
    for row in rows:
        centres = [unit_centre(unit)[0] for _, unit in units_of(row, nf)]
        along |= {after - before for before, after in zip(centres, centres[1:])}
    heights = [unit_centre(row[:1])[1] for row in rows]
    across = {above - below for below, above in zip(heights[::-1], heights[::-1][1:])}
    return along, across


def array_centroid(name, branch, gates, centre, pitch, row_pitch, dbu_nm):
    """The centroid proof of one branch, as (passed, detail)."""
    found = [gate for gate in gates if gate.role == branch["name"]]
    if not found:
        return False, f"{branch['name']} has no fingers"
    x, y = centroid(gate.polygon for gate in found)
    dx, dy = x - centre[0], y - centre[1]
    offset = f"({nm(dx, dbu_nm)}, {nm(dy, dbu_nm)}) nm"
    units = branch["units"]
    if not branch["matched"]:
        return True, f"{branch['name']}, {units} units, unmatched, so exempt: offset {offset}"
    if dx == 0 and dy == 0:
        return True, f"{branch['name']}, {units} units, on the centre"
    if units % 2 == 0:
        return False, f"{branch['name']}, {units} units, an even count, is off the centre by {offset}"
    half_x = Fraction(pitch, 2)
    half_y = Fraction(row_pitch, 2) if row_pitch is not None else Fraction(0)
    within = abs(dx) <= half_x and abs(dy) <= half_y
    limit = f"half pitches {nm(half_x, dbu_nm)} and {nm(half_y, dbu_nm)} nm"
    return within, (f"{branch['name']}, {units} units, an odd count, is off the centre by {offset}, "
                    f"{'within' if within else 'beyond'} the {limit}")


def prove_array(name, entry, extraction):
    request = array_request.read(entry)
    results = []
    dbu_nm = extraction.dbu_nm

    def report(proof, passed, detail):
        results.append(Result(name, proof, passed, detail))

    branches = request["branches"]
    results.append(labels_result(name, array_request.ports(request), extraction))
    gates = extraction.gates
    classify_array(gates, branches)
    results += net_and_device_results(name, request["device"], gates, "a branch or of the dummies")

    # fingers of every branch
    nf = request["nf"]
    counts = {branch["name"]: sum(gate.role == branch["name"] for gate in gates) for branch in branches}
    wrong = [branch for branch in branches if counts[branch["name"]] != branch["units"] * nf]
    listing = ", ".join(f"{branch['name']} {counts[branch['name']]}" for branch in branches)
    if wrong:
        report("fingers", False, f"{listing}; {wrong[0]['name']} needs {wrong[0]['units'] * nf}")
    else:
        report("fingers", True, f"{listing}, as requested")

    # rows: the cascode row is the highest
    cascode = [branch for branch in branches if branch["row"] == "cascode"]
    rows = rows_of(gates)
    wanted_rows = request["rows"] + (1 if cascode else 0)
    if len(rows) != wanted_rows:
        report("rows", False, f"{len(rows)} rows of fingers, {wanted_rows} requested")
        return results + ring_if_asked(name, {"ring": True, **request}, extraction, gates)
    row_groups = {"main": rows[len(rows) - request["rows"]:], "cascode": rows[:1] if cascode else []}
    groups = {kind: [gate for row in found for gate in row] for kind, found in row_groups.items()}
    report("rows", True, f"{wanted_rows} rows of fingers"
           + (", the highest the cascode row" if cascode else ""))

    # sizes
    w = steps_to_dbu(to_grid(request["w"], "w"), dbu_nm, "w")
    for kind, length in (("main", request["l"]), ("cascode", request["cascode_l"])):
        fingers = [gate for gate in groups[kind] if gate.role not in ("D", "?")]
        if kind == "cascode" and not cascode:
            continue
        l = steps_to_dbu(to_grid(length, "l"), dbu_nm, "l")
        passed, detail = size_detail(fingers, w, l, dbu_nm, f"{kind} row")
        report("size", passed and bool(fingers), detail)

    # dummies at both ends of every row
    ends = request["dummies"]
    read = [[role for role, _ in units_of(row, nf)] for row in rows]
    bad = [number for number, roles in enumerate(read)
           if roles[:ends] != ["D"] * ends or roles[-ends:] != ["D"] * ends or len(roles) <= 2 * ends]
    inner = sum(roles[ends:-ends].count("D") for roles in read)
    report("dummies", not bad and not inner,
           f"{len(rows)} rows, {ends} dummy units wanted at each end"
           + (f", row {bad[0]} from the top has not" if bad else "")
           + (f", {inner} dummy units inside the rows" if inner else ""))

    # centroids, each row group about its own centre
    for kind in ("main", "cascode"):
        members = [branch for branch in branches if branch["row"] == kind]
        if not members:
            continue
        kind_rows = row_groups[kind]
        everything = groups[kind]
        left = min(gate.box.left for gate in everything)
        right = max(gate.box.right for gate in everything)
        bottom = min(gate.box.bottom for gate in everything)
        top = max(gate.box.top for gate in everything)
        centre = (Fraction(left + right, 2), Fraction(bottom + top, 2))
        along, across = pitches(kind_rows, nf)
        if len(along) > 1 or len(across) > 1:
            report("centroid", False, f"{kind} units sit at uneven pitches (twice: "
                   f"{sorted(along)} along, {sorted(across)} across, database units)")
            continue
        pitch = Fraction(along.pop(), 2) if along else Fraction(0)
        row_pitch = Fraction(across.pop(), 2) if across else None
        for branch in members:
            report("centroid", *array_centroid(name, branch, everything, centre, pitch, row_pitch, dbu_nm))

    # drains of their own, compared unit for unit
    shared = {branch["gate"] for branch in branches} | {branch["source"] for branch in branches}
    own = [branch for branch in branches if branch["drain"] not in shared]
    per_unit = {branch["name"]: tuple(Fraction(extraction.cuts[branch["drain"]][layer], branch["units"])
                                      for layer in CUT_LAYERS) for branch in own}
    detail = ", ".join(f"{branch['name']} " + " and ".join(f"{nm(value, 1)}" for value in per_unit[branch["name"]])
                       for branch in own)
    if len(own) < 2:
        report("vias", False, f"fewer than two branches have drains of their own to compare ({detail or 'none'})")
    else:
        report("vias", len(set(per_unit.values())) == 1,
               f"via1 and via2 cuts a unit on the drains of their own: {detail}")

    return results + ring_if_asked(name, {"ring": True, "device": request["device"]}, extraction, gates)


# the proof of a ring

def ring_if_asked(name, entry, extraction, gates):
    """The ring proof of a pair or mirror drawn with ring = true, on its body net B."""
    if not entry["ring"]:
        return []
    return prove_ring(name, extraction, enclosed=gates, ring_net="B",
                      nwell=device_kind(entry["device"]).polarity == "p")


def prove_ring(name, extraction, enclosed, ring_net, nwell, inner=None):
    import klayout.db as db

    results = []
    tap = extraction.region["tap"].merged()
    loops = [polygon for polygon in tap.each() if polygon.holes() > 0]
    if len(loops) != 1 or loops[0].holes() != 1:
        holes = [polygon.holes() for polygon in loops]
        return [Result(name, "ring", False,
                       f"tap forms {len(loops)} closed loops with holes {holes}, one loop with one hole wanted")]
    loop = loops[0]
    loop_region = db.Region(loop)
    hole = db.Region(db.Polygon(list(loop.each_point_hole(0))))

    metal = (extraction.region["met1"] & loop_region).merged()
    metal_loops = [polygon for polygon in metal.each() if polygon.holes() == 1]
    inside = sum(1 for gate in enclosed if (db.Region(gate.polygon) - hole).is_empty())
    problems = []
    if len(metal_loops) != 1:
        problems.append(f"metal 1 over the tap forms {len(metal_loops)} closed loops")
    if inside != len(enclosed):
        problems.append(f"{len(enclosed) - inside} of {len(enclosed)} fingers lie outside the ring")
    if nwell and not (loop_region - extraction.region["nwell"]).is_empty():
        problems.append("part of the n-tap loop lies outside the n-well")
    if inner is not None:
        # the requested size is the clear opening inside the metal 1 loop
        openings = [db.Polygon(list(polygon.each_point_hole(0))).bbox()
                    for polygon in extraction.region["met1"].merged().each()
                    if polygon.holes() == 1 and polygon.bbox().contains(hole.bbox().center())]
        sizes = [(box.width(), box.height()) for box in openings]
        if sizes != [tuple(inner)]:
            problems.append(f"metal 1 openings {sizes} differ from the requested "
                            f"{inner[0]} x {inner[1]} database units")
    # a point just inside the left side of the loop
    net = extraction.l2n.probe_net(extraction.region["tap"],
                                   db.Point(loop.bbox().left + 1, loop.bbox().center().y))
    labelled = extraction.nets.get(ring_net)
    if labelled is None:
        raise ProofError(f"{name}: label {ring_net} is missing from the top cell")
    if net is None or net.cluster_id != labelled.cluster_id:
        problems.append(f"the ring is not on net {ring_net}")
    if problems:
        results.append(Result(name, "ring", False, "; ".join(problems)))
    else:
        results.append(Result(name, "ring", True,
                              f"one closed loop of tap and of metal 1 on {ring_net}, "
                              f"{len(enclosed)} fingers inside"))
    return results


def prove_ring_cell(name, entry, extraction, port):
    if port not in extraction.labels:
        raise ProofError(f"{name}: label {port} is missing from the top cell")
    results = [Result(name, "labels", True, f"port label {port} found")]
    inner = (steps_to_dbu(to_grid(entry["width"], "width"), extraction.dbu_nm, "width"),
             steps_to_dbu(to_grid(entry["height"], "height"), extraction.dbu_nm, "height"))
    return results + prove_ring(name, extraction, enclosed=extraction.gates, ring_net=port,
                                nwell=entry["kind"] == "nwell", inner=inner)


# the proofs of a shielded route

@dataclass
class RouteExtraction:
    dbu_nm: Fraction
    labels: dict
    nets: dict
    region: dict = field(repr=False)
    l2n: object = field(repr=False)

    def shapes(self, port, layer):
        """Merged shapes of a labelled net on one layer."""
        return self.l2n.polygons_of_net(self.nets[port], self.l2n.layer_of(self.region[layer]), True).merged()


def extract_route(gds_path, layer):
    """The route's plate, stitches and signal metal, joined into nets named by its labels."""
    if layer not in ROUTE_LAYERS:
        raise ProofError(f"{gds_path}: layer {layer!r} is no route metal")
    metal = ROUTE_LAYERS[layer][2]
    layout, top, dbu_nm, labels, l2n, region = flat_netlister(
        gds_path, (f"{metal}_label",), ROUTE_LAYERS[layer])
    plate, via, metal = ROUTE_LAYERS[layer]
    for name in (plate, via, metal):
        l2n.connect(region[name])
    l2n.connect(region[plate], region[via])
    l2n.connect(region[via], region[metal])
    l2n.extract_netlist()

    nets = {}
    for port in ROUTE_PORTS:
        if port not in labels:
            raise ProofError(f"{gds_path}: label {port} is missing from the top cell on {metal}")
        _, point = labels[port][0]
        net = l2n.probe_net(region[metal], point)
        if net is None:
            raise ProofError(f"{gds_path}: label {port} on {metal} sits on no {metal} shape")
        nets[port] = net
    return RouteExtraction(dbu_nm, labels, nets, region, l2n)


def route_request(entry, dbu_nm):
    """Widths in database units and the path as points, from a sweep entry."""
    def length(key):
        return steps_to_dbu(to_grid(entry[key], key), dbu_nm, key)

    path = entry["path"]
    if (not isinstance(path, list) or len(path) < 2
            or any(not isinstance(point, list) or len(point) != 2 for point in path)):
        raise SizeError(f"path = {path!r} is not two or more [x, y] points")
    points = [tuple(steps_to_dbu(to_grid(value, "path"), dbu_nm, "path") for value in point)
              for point in path]
    # the centre lines below need every leg along x or y and a right angle at every corner
    legs = list(zip(points, points[1:]))
    if any(start == end or (start[0] != end[0] and start[1] != end[1]) for start, end in legs):
        raise SizeError(f"path = {path!r} repeats a point or has a leg at an angle")
    along_x = [start[1] == end[1] for start, end in legs]
    if any(before == after for before, after in zip(along_x, along_x[1:])):
        raise SizeError(f"path = {path!r} runs on or doubles back at a corner")
    return {"width": length("width"), "space": length("space"), "shield": length("shield_width"),
            "pitch": length("pitch"), "points": points}


def band(points, width):
    """The strip of a given width centred on the path, square at the corners, flush at the ends."""
    import klayout.db as db

    return db.Region(db.Path([db.Point(*point) for point in points], width).polygon())


def centre_line(points, offset):
    """Points of the line at an offset to the left of the path."""
    legs = []
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        length = abs(x1 - x0) + abs(y1 - y0)
        legs.append(((x1 - x0) // length, (y1 - y0) // length))
    normals = [(-dy, dx) for dx, dy in legs]
    line = [(points[0][0] + offset * normals[0][0], points[0][1] + offset * normals[0][1])]
    for corner, before, after in zip(points[1:-1], normals, normals[1:]):
        # offset lines of two perpendicular legs meet at the sum of both offsets
        line.append((corner[0] + offset * (before[0] + after[0]), corner[1] + offset * (before[1] + after[1])))
    line.append((points[-1][0] + offset * normals[-1][0], points[-1][1] + offset * normals[-1][1]))
    return line


def arc_position(line, point):
    """Distance along the line to a point on it, or None when the point is off the line."""
    travelled = 0
    for (x0, y0), (x1, y1) in zip(line, line[1:]):
        inside_x = min(x0, x1) <= point[0] <= max(x0, x1)
        inside_y = min(y0, y1) <= point[1] <= max(y0, y1)
        if inside_x and inside_y and (x0 == x1 == point[0] or y0 == y1 == point[1]):
            return travelled + abs(point[0] - x0) + abs(point[1] - y0)
        travelled += abs(x1 - x0) + abs(y1 - y0)
    return None


def prove_route(name, entry, extraction):
    import klayout.db as db

    results = []

    def report(proof, passed, detail):
        results.append(Result(name, proof, passed, detail))

    def area(shapes):
        return nm(Fraction(shapes.area()) * extraction.dbu_nm ** 2, 1) + " nm2"

    plate, via, metal = ROUTE_LAYERS[entry["layer"]]
    request = route_request(entry, extraction.dbu_nm)
    width, space, shield = request["width"], request["space"], request["shield"]
    points = request["points"]
    signal = band(points, width)
    inner = band(points, width + 2 * space)
    outer = band(points, width + 2 * space + 2 * shield)
    wires = list((outer - inner).each())
    dbu = extraction.dbu_nm

    # the SIG label sits on the signal, within one signal width of an end of the path
    _, where = extraction.labels["SIG"][0]
    point = db.Point(where.x, where.y)
    ends = [db.Point(*points[0]), db.Point(*points[-1])]
    near = min(point.distance(end) for end in ends)
    at_end = signal.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count() == 1 and near <= width
    report("labels", at_end, f"SIG and SHIELD labelled on {metal}, SIG {nm(round(near), dbu)} nm from "
           f"an end of the path")

    # SIG is exactly the requested strip, and on no other layer
    sig_metal = extraction.shapes("SIG", metal)
    stray = extraction.shapes("SIG", plate) + extraction.shapes("SIG", via)
    difference = sig_metal ^ signal
    if difference.is_empty() and stray.is_empty():
        length = sum(abs(x1 - x0) + abs(y1 - y0) for (x0, y0), (x1, y1) in zip(points, points[1:]))
        report("signal", True, f"SIG is one net on {metal}, {nm(width, dbu)} nm wide along the "
               f"{nm(length, dbu)} nm path")
    else:
        missing = signal - sig_metal
        extra = sig_metal - signal
        details = []
        if not missing.is_empty():
            box = missing.bbox()
            details.append(f"{area(missing)} of the requested signal is not on SIG, first at "
                           f"({nm(box.left, dbu)}, {nm(box.bottom, dbu)}) nm")
        if not extra.is_empty():
            details.append(f"{area(extra)} of {metal} on SIG lies outside the requested signal")
        if not stray.is_empty():
            details.append(f"SIG reaches {plate} or {via}")
        report("signal", False, "; ".join(details))

    shorted = extraction.nets["SIG"].cluster_id == extraction.nets["SHIELD"].cluster_id
    report("isolation", not shorted, "SIG and SHIELD are one net" if shorted else "SIG and SHIELD never touch")

    # every other shape of the route's layers is on SHIELD, shield wires where requested;
    # a broken piece of the signal is the signal proof's to report
    everything = {layer: extraction.region[layer].merged() for layer in (plate, via, metal)}
    on_shield = {layer: extraction.shapes("SHIELD", layer) for layer in (plate, via, metal)}
    others = {layer: everything[layer] - on_shield[layer] for layer in (plate, via)}
    others[metal] = everything[metal] - on_shield[metal] - sig_metal - signal
    loose = [f"{area(shapes)} of {layer}" for layer, shapes in others.items() if not shapes.is_empty()]
    absent = [wire for wire in wires if not (db.Region(wire) - on_shield[metal]).is_empty()]
    problems = []
    if loose:
        problems.append(f"{', '.join(loose)} on neither SIG nor SHIELD")
    if absent:
        problems.append(f"{len(absent)} of {len(wires)} shield wires not wholly on SHIELD")
    report("shield", not problems, "; ".join(problems) if problems else
           f"SHIELD is one net: {len(wires)} shield wires on {metal} and the {plate} plate")

    # no metal of the signal layer in either gap, on any net
    intruding = everything[metal] & (inner - signal)
    if intruding.is_empty():
        report("gap", True, f"both gaps are clear of {metal}, {nm(space, dbu)} nm wide along the path")
    else:
        box = intruding.bbox()
        report("gap", False, f"{area(intruding)} of {metal} lies in the gaps, first at "
               f"({nm(box.left, dbu)}, {nm(box.bottom, dbu)}) nm")

    # the plate lies under the signal and both shield wires along the whole path
    gap = outer - on_shield[plate]
    if gap.is_empty():
        report("plate", True, f"{plate} on SHIELD covers the signal and shield wires, "
               f"{nm(width + 2 * space + 2 * shield, dbu)} nm wide")
    else:
        box = gap.bbox()
        report("plate", False, f"{area(gap)} under the route has no {plate} on SHIELD, first at "
               f"({nm(box.left, dbu)}, {nm(box.bottom, dbu)}) nm")

    # stitches on each shield wire's centre line, exactly a pitch apart
    pitch = request["pitch"]
    offset = Fraction(width, 2) + space + Fraction(shield, 2)
    lines = [centre_line(points, offset), centre_line(points, -offset)]
    positions = [[] for _ in lines]
    stray_cuts = 0
    for cut in everything[via].each():
        box = cut.bbox()
        centre = (Fraction(box.left + box.right, 2), Fraction(box.bottom + box.top, 2))
        found = [arc_position(line, centre) for line in lines]
        if found[0] is not None:
            positions[0].append(found[0])
        elif found[1] is not None:
            positions[1].append(found[1])
        else:
            stray_cuts += 1
    problems = []
    if stray_cuts:
        problems.append(f"{stray_cuts} {via} cuts lie off both shield wires' centre lines")
    counts = []
    for side, line, found in zip(("left", "right"), lines, positions):
        length = sum(abs(x1 - x0) + abs(y1 - y0) for (x0, y0), (x1, y1) in zip(line, line[1:]))
        found.sort()
        counts.append(str(len(found)))
        if not found:
            problems.append(f"the {side} shield wire has no stitch")
            continue
        gaps = [after - before for before, after in zip(found, found[1:])]
        wrong = [gap for gap in gaps if gap != pitch]
        if wrong:
            problems.append(f"{side} stitches {nm(wrong[0], dbu)} nm apart where the pitch is {nm(pitch, dbu)} nm")
        for end, stretch in (("start", found[0]), ("end", length - found[-1])):
            if stretch >= pitch:
                problems.append(f"{side} shield wire has no stitch within a pitch of its {end} "
                                f"({nm(stretch, dbu)} nm)")
    report("stitches", not problems, "; ".join(problems) if problems else
           f"{' and '.join(counts)} {via} stitches on the left and right shield wires, "
           f"{nm(pitch, dbu)} nm apart")
    return results


# the proofs of a resistor array

RESISTOR_DEFAULTS = {"segments": 1, "resistors": 1, "dummies": 1}
RESISTOR_KEYS = {"name", "poly", "w", "l", "segments", "resistors", "dummies"}
# implant marker over the body of each poly type
RESISTOR_MARKERS = {"res_xhigh_po": "urpm", "res_high_po": "rpm"}
RESISTOR_WIDTHS = ("0.35", "0.69", "1.41", "2.85", "5.73")
RESISTOR_CUTS = ("licon", "mcon", "via1", "via2")
RESISTOR_STACK = ("licon", "li", "mcon", "met1", "via1", "met2", "via2", "met3")
DUMMY = "dummy"


@dataclass
class Segment:
    """One resistor body: poly under the poly resistor marker, and the nets at its two ends."""

    polygon: object
    ends: tuple
    marker: str
    size: tuple
    upright: bool
    tapped: bool
    role: str = ""

    @property
    def box(self):
        return self.polygon.bbox()


@dataclass
class ResistorExtraction:
    name: str
    dbu_nm: Fraction
    labels: dict
    nets: dict
    names: dict
    segments: list
    region: dict = field(repr=False)
    l2n: object = field(repr=False)

    def net_name(self, net):
        if net is None:
            return "nothing"
        found = self.names.get(net, set())
        return "+".join(sorted(found)) if found else f"unlabelled{net}"

    def cuts(self, net, layer):
        found = self.l2n.netlist().circuit_by_name(self.name).net_by_cluster_id(net)
        return count_cuts(self.l2n, found, self.region[layer])


def resistor_request(entry):
    """Sizes in grid steps, counts and the requested row of a resistor entry."""
    unknown = set(entry) - RESISTOR_KEYS
    if unknown:
        raise SizeError(f"unknown key {sorted(unknown)[0]!r}")
    entry = {**RESISTOR_DEFAULTS, **entry}
    if entry["poly"] not in RESISTOR_MARKERS:
        raise SizeError(f"poly = {entry['poly']!r} is neither {' nor '.join(RESISTOR_MARKERS)}")
    widths = {to_grid(width, "w"): width for width in RESISTOR_WIDTHS}
    w = to_grid(entry["w"], "w")
    if w not in widths:
        raise SizeError(f"w = {entry['w']} um is none of the model widths {', '.join(RESISTOR_WIDTHS)}")
    l = to_grid(entry["l"], "l")
    if l % SIZE_STEPS or l < to_grid("0.5", "l"):
        raise SizeError(f"l = {entry['l']} um is off the {SIZE_GRID_NM} nm grid or below 0.5 um")
    counts = {}
    for key, least, most in (("segments", 1, None), ("resistors", 1, 4), ("dummies", 1, None)):
        value = entry[key]
        if not isinstance(value, int) or isinstance(value, bool) or value < least or (most and value > most):
            raise SizeError(f"{key} = {value!r} is out of range")
        counts[key] = value
    letters = "ABCD"[:counts["resistors"]]
    ends = "D" * counts["dummies"]
    if len(letters) == 1:
        row = ends + "A" * counts["segments"] + ends
    elif counts["segments"] % 2:
        raise SizeError(f"segments = {counts['segments']} is odd, and {len(letters)} resistors "
                        "need an even count for their mirrored groups")
    else:
        row = ends + (letters + letters[::-1]) * (counts["segments"] // 2) + ends
    return {"poly": entry["poly"], "w": w, "l": l, **counts, "letters": letters, "row": row}


def resistor_ports(letters):
    return [f"{end}{letter}" for letter in letters for end in "PN"] + ["B", "DUM"]


def extract_resistor(gds_path):
    """Resistor segments with the nets of both ends, and the top-level labels, of one cell."""
    import klayout.db as db

    layout, top, dbu_nm, labels, l2n, region = flat_netlister(
        gds_path, LABEL_LAYERS, ("poly", "poly_res", "urpm", "rpm", "tap") + RESISTOR_STACK)
    body = (region["poly"] & region["poly_res"]).merged()
    heads = region["poly"] - body
    l2n.register(heads, "heads")
    region["heads"] = heads
    for name in ("heads", "tap") + RESISTOR_STACK:
        l2n.connect(region[name])
    for lower in ("heads", "tap"):
        l2n.connect(region[lower], region["licon"])
    for lower, upper in zip(RESISTOR_STACK, RESISTOR_STACK[1:]):
        l2n.connect(region[lower], region[upper])
    l2n.extract_netlist()

    names, found = label_nets(gds_path, l2n, region, labels)
    nets = {text: {net.cluster_id for net in places} for text, places in found.items()}

    def end_net(strip):
        """The net of the poly head that touches the body along a strip two units deep."""
        touching = heads & db.Region(strip)
        if touching.is_empty():
            return None
        point = touching.bbox().center()
        net = l2n.probe_net(heads, point)
        return net.cluster_id if net else None

    segments = []
    for polygon in body.each():
        box = polygon.bbox()
        rectangle = polygon.num_points_hull() == 4 and not polygon.holes()
        sides = {"bottom": db.Box(box.left, box.bottom - 2, box.right, box.bottom),
                 "top": db.Box(box.left, box.top, box.right, box.top + 2),
                 "left": db.Box(box.left - 2, box.bottom, box.left, box.top),
                 "right": db.Box(box.right, box.bottom, box.right + 2, box.top)}
        found = {side: end_net(strip) for side, strip in sides.items()}
        touched = {side for side, net in found.items() if net is not None}
        if touched <= {"bottom", "top"}:
            ends, upright, size = (found["bottom"], found["top"]), True, (box.width(), box.height())
        else:
            ends, upright, size = (found["left"], found["right"]), False, (box.height(), box.width())
        if not rectangle:
            size = None
        covered = db.Region(polygon)
        marker = "+".join(name for name in ("urpm", "rpm")
                          if not (covered & region[name]).is_empty()) or "none"
        if marker in RESISTOR_MARKERS.values() and not (covered - region[marker]).is_empty():
            marker = f"part {marker}"
        tapped = not (covered & region["licon"]).is_empty()
        segments.append(Segment(polygon, ends, marker, size, upright, tapped))
    segments.sort(key=lambda segment: (segment.box.left, segment.box.bottom))
    return ResistorExtraction(top.name, dbu_nm, labels, nets, names, segments, region, l2n)


def walk_chain(letter, start, stop, ends_by_net, extraction):
    """Segments of one resistor from its P net to its N net, and what broke the chain."""
    chain = []
    here = start
    previous = None
    while True:
        touching = [(segment, side) for segment, side in ends_by_net.get(here, []) if segment is not previous]
        where = extraction.net_name(here)
        if not touching:
            return chain, f"{letter}: open at {where} after {len(chain)} segments"
        if len(touching) > 1:
            return chain, f"{letter}: {len(touching)} segments meet at {where} after {len(chain)} segments"
        segment, side = touching[0]
        if segment.role:
            return chain, f"{letter}: reaches a segment of {segment.role} after {len(chain)} segments"
        segment.role = letter
        chain.append(segment)
        here = segment.ends[1 - side]
        previous = segment
        if here is None:
            return chain, f"{letter}: segment {len(chain)} has one end on nothing"
        if here == stop:
            others = len(ends_by_net[stop]) - 1
            return chain, (f"{letter}: {others} more segments meet N{letter}" if others else None)
        if here in extraction.names:
            return chain, f"{letter}: reaches {extraction.net_name(here)} after {len(chain)} segments"


def prove_resistor(name, entry, extraction):
    request = resistor_request(entry)
    dbu_nm = extraction.dbu_nm
    results = []

    def report(proof, passed, detail):
        results.append(Result(name, proof, passed, detail))

    def at(segment):
        return f"x {nm(segment.box.left, dbu_nm)} nm"

    # labels: every port, each on one net of its own
    letters = request["letters"]
    ports = resistor_ports(letters)
    missing = [port for port in ports if port not in extraction.labels]
    if missing:
        raise ProofError(f"{name}: label {missing[0]} is missing from the top cell")
    problems = []
    foreign = sorted(set(resistor_ports("ABCD")) - set(ports) & set(extraction.labels))
    if foreign:
        problems.append(f"{', '.join(foreign)} labelled in an array of {len(letters)} resistors")
    split = [port for port in ports if len(extraction.nets[port]) > 1]
    if split:
        problems.append(f"{split[0]} is labelled on {len(extraction.nets[split[0]])} separate nets")
    net_of = {port: min(extraction.nets[port]) for port in ports}
    shorted = [f"{first} and {second}" for first, second in combinations(ports, 2)
               if net_of[first] == net_of[second]]
    if shorted:
        problems.append(f"{', '.join(shorted)} are one net")
    report("labels", not problems,
           "; ".join(problems) or f"{len(ports)} port labels, each on a net of its own")

    # device: the requested poly type under every segment
    segments = extraction.segments
    marker = RESISTOR_MARKERS[request["poly"]]
    wrong = [segment for segment in segments if segment.marker != marker]
    if not segments:
        report("device", False, "no poly under the poly resistor marker")
    elif wrong:
        report("device", False, f"{len(wrong)} of {len(segments)} segments are not {request['poly']} "
               f"(first at {at(wrong[0])} under {wrong[0].marker})")
    else:
        report("device", True, f"every segment is {request['poly']} ({marker} over the body)")

    # chain: each resistor one series chain from P to N, left to right
    dummy_net = net_of["DUM"]
    ends_by_net = {}
    for segment in segments:
        segment.role = ""
        if segment.ends[0] == segment.ends[1] == dummy_net:
            segment.role = DUMMY
            continue
        for side, net in enumerate(segment.ends):
            if net is not None:
                ends_by_net.setdefault(net, []).append((segment, side))
    problems = []
    chains = {}
    for letter in letters:
        chain, broken = walk_chain(letter, net_of[f"P{letter}"], net_of[f"N{letter}"], ends_by_net,
                                   extraction)
        chains[letter] = chain
        if broken:
            problems.append(broken)
        backwards = [(before, after) for before, after in zip(chain, chain[1:])
                     if after.box.left <= before.box.left]
        if backwards:
            before, after = backwards[0]
            problems.append(f"{letter}: runs from {at(before)} back to {at(after)}")
    stray = [segment for segment in segments if not segment.role]
    if stray:
        problems.append(f"{len(stray)} segments on no chain and not dummies, first at {at(stray[0])} "
                        f"between {' and '.join(extraction.net_name(net) for net in stray[0].ends)}")
    tapped = [segment for segment in segments if segment.tapped]
    if tapped:
        problems.append(f"{len(tapped)} segments have a contact on the body, first at {at(tapped[0])}")
    lengths = ", ".join(f"{letter} {len(chain)}" for letter, chain in chains.items())
    report("chain", not problems, "; ".join(problems) or
           f"each resistor one chain from P to N, left to right, of segments {lengths}")

    # segments: the requested count in every resistor
    counts = {letter: len(chain) for letter, chain in chains.items()}
    report("segments", all(count == request["segments"] for count in counts.values()),
           f"{lengths}, requested {request['segments']} each")

    # size: every segment, dummies too, exactly W by L
    w = steps_to_dbu(request["w"], dbu_nm, "w")
    l = steps_to_dbu(request["l"], dbu_nm, "l")
    wanted = f"W {nm(w, dbu_nm)} L {nm(l, dbu_nm)} nm"
    off_size = [segment for segment in segments if segment.size != (w, l) or not segment.upright]
    shapes = {shape_key(segment.polygon) for segment in segments}
    if not segments:
        report("size", False, "no segments")
    elif off_size:
        segment = off_size[0]
        size = segment.size or ("not", "a rectangle")
        lying = "" if segment.upright else ", lying on its side"
        role = {DUMMY: "dummy", "": "stray segment"}.get(segment.role, segment.role)
        report("size", False, f"{len(off_size)} segments differ from {wanted} upright, first "
               f"{role} at {at(segment)} is W {size[0]} L {size[1]} (database units){lying}")
    elif len(shapes) != 1:
        report("size", False, f"segments have {len(shapes)} different shapes")
    else:
        report("size", True, f"all {len(segments)} segments are {wanted}, upright, one shape")

    # centroid: every resistor's body centred on A's
    empty = [letter for letter in letters if not chains[letter]]
    if empty:
        report("centroid", False, f"{', '.join(empty)} has no segments")
    elif len(letters) == 1:
        report("centroid", True, "one resistor, no other centroid to match")
    else:
        centres = {letter: centroid(segment.polygon for segment in chains[letter]) for letter in letters}
        places = {letter: ", ".join(nm(value, dbu_nm) for value in centre)
                  for letter, centre in centres.items()}
        if len(set(centres.values())) == 1:
            report("centroid", True, f"{', '.join(letters)} at ({places['A']}) nm, all equal")
        else:
            report("centroid", False,
                   ", ".join(f"{letter} at ({place})" for letter, place in places.items()) + " nm")

    # dummies and order, read from the row left to right
    # a dummy reads D like a segment of resistor D, so the ends are judged by role
    rows = rows_of(segments)
    read = ["".join({DUMMY: "D", "": "?"}.get(segment.role, segment.role) for segment in row) for row in rows]
    count = request["dummies"]
    row = rows[0] if len(rows) == 1 else []
    dummies_ok = (bool(row) and len(row) >= 2 * count
                  and all(segment.role == DUMMY for segment in row[:count] + row[len(row) - count:]))
    report("dummies", dummies_ok, f"rows {' '.join(read) or 'none'}, dummies wanted at each end: "
           f"{request['dummies']}, both ends on DUM")
    report("order", read == [request["row"]], f"rows {' '.join(read) or 'none'}, requested {request['row']}")

    # vias: the same cuts on the nets of every resistor
    found = {}
    for letter, chain in chains.items():
        chain_nets = {net for segment in chain for net in segment.ends if net is not None}
        found[letter] = tuple(sum(extraction.cuts(net, layer) for net in chain_nets)
                              for layer in RESISTOR_CUTS)
    detail = "; ".join(f"{letter} " + ", ".join(f"{layer} {number}"
                                                for layer, number in zip(RESISTOR_CUTS, cuts))
                       for letter, cuts in found.items())
    if len(letters) == 1:
        report("vias", True, f"one resistor, no other to match: {detail}")
    else:
        report("vias", len(set(found.values())) == 1, detail)
    return results


# command line

def prove(name, entries, build):
    if name not in entries:
        raise ProofError(f"{name}: no entry in the sweep")
    kind, entry = entries[name]
    gds = Path(build) / name / f"{name}.gds"
    if kind == "route":
        try:
            extraction = extract_route(gds, entry.get("layer"))
            return prove_route(name, entry, extraction)
        except (SizeError, KeyError) as error:
            raise ProofError(f"{name}: sweep entry unusable ({error})")
    if kind == "resistor":
        try:
            resistor_request(entry)
        except (SizeError, KeyError, TypeError) as error:
            raise ProofError(f"{name}: sweep entry unusable ({error})")
        return prove_resistor(name, entry, extract_resistor(gds))
    extraction = extract(gds)
    try:
        if kind == "pair":
            return prove_pair(name, entry, extraction)
        if kind == "ring":
            return prove_ring_cell(name, entry, extraction, port=RING_PORT)
        if kind == "mirror":
            return prove_mirror(name, entry, extraction)
        if kind == "array":
            return prove_array(name, entry, extraction)
    except (SizeError, KeyError, TypeError) as error:
        raise ProofError(f"{name}: sweep entry unusable ({error})")
    raise ProofError(f"{name}: no proofs for cells of kind {kind}")


RING_PORT = "B"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rislay.proofs")
    parser.add_argument("cells", nargs="*", help="cells to prove (default: every sweep entry)")
    parser.add_argument("--sweep", default=SWEEP)
    parser.add_argument("--build", default=BUILD)
    args = parser.parse_args(argv)

    failed = 0
    try:
        entries = load_sweep(args.sweep)
    except ProofError as error:
        print(f"ERROR {error}")
        return 1
    names = args.cells or list(entries)
    counts = {}
    for name in names:
        try:
            results = prove(name, entries, args.build)
        except ProofError as error:
            print(f"ERROR {name}: {error}")
            failed += 1
            continue
        for result in results:
            print(result.line())
        counts[name] = len(results)
        failed += sum(1 for result in results if not result.passed)
    proved = sum(counts.values())
    print(f"proofs: {len(names)} cells, {proved} proofs run, {failed} failed or could not run")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
