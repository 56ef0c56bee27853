"""Hand-drawn shielded routes for the proof tests, written straight to GDS (dbu 1 nm).

The route runs on metal 3 over a metal 2 plate: signal 300 nm wide, shield wires 330 nm
wide at 300 nm from it, one 200 nm via2 cut on each shield wire every 2000 nm.
"""

import klayout.db as db

from rislay.tech import LAYERS

WIDTH = 300
SPACE = 300
SHIELD = 330
PITCH = 2000
LENGTH = 20000
CUT = 200

INNER = WIDTH // 2 + SPACE                 # 450
OUTER = INNER + SHIELD                     # 780
CENTRE = INNER + SHIELD // 2               # 615

STRAIGHT = [[0, 0], [LENGTH, 0]]
BEND = [[0, 0], [10000, 0], [10000, 8000]]

# shield wire centre lines of the bend, as numbers: the left one is inside the turn
BEND_LINES = {"left": [(0, CENTRE), (10000 - CENTRE, CENTRE), (10000 - CENTRE, 8000)],
              "right": [(0, -CENTRE), (10000 + CENTRE, -CENTRE), (10000 + CENTRE, 8000)]}


# an S (left, then right) and a U with a right turn at its end (left, left, right)
TWO_BENDS = [[0, 0], [8000, 0], [8000, 6000], [16000, 6000]]
THREE_BENDS = [[0, 0], [8000, 0], [8000, 6000], [2000, 6000], [2000, 12000]]

# Boxes of both by hand, a leg each, as signal, left shield wire, right shield wire and
# plate. An inner strip stops where it meets the next leg's and an outer one runs on to
# the corner.
BENT = {
    "two_bends": {
        "met3": [(0, -150, 8150, 150), (7850, -150, 8150, 6150), (7850, 5850, 16000, 6150),
                 (0, 450, 7550, 780), (7220, 450, 7550, 6780), (7220, 6450, 16000, 6780),
                 (0, -780, 8780, -450), (8450, -780, 8780, 5550), (8450, 5220, 16000, 5550)],
        "met2": [(0, -780, 8780, 780), (7220, -780, 8780, 6780), (7220, 5220, 16000, 6780)],
        "lines": {"left": [(0, 615), (7385, 615), (7385, 6615), (16000, 6615)],
                  "right": [(0, -615), (8615, -615), (8615, 5385), (16000, 5385)]},
    },
    "three_bends": {
        "met3": [(0, -150, 8150, 150), (7850, -150, 8150, 6150), (1850, 5850, 8150, 6150),
                 (1850, 5850, 2150, 12000),
                 (0, 450, 7550, 780), (7220, 450, 7550, 5550), (1220, 5220, 7550, 5550),
                 (1220, 5220, 1550, 12000),
                 (0, -780, 8780, -450), (8450, -780, 8780, 6780), (2450, 6450, 8780, 6780),
                 (2450, 6450, 2780, 12000)],
        "met2": [(0, -780, 8780, 780), (7220, -780, 8780, 6780), (1220, 5220, 8780, 6780),
                 (1220, 5220, 2780, 12000)],
        "lines": {"left": [(0, 615), (7385, 615), (7385, 5385), (1385, 5385), (1385, 12000)],
                  "right": [(0, -615), (8615, -615), (8615, 6615), (2615, 6615), (2615, 12000)]},
    },
}
PATHS = {"straight": STRAIGHT, "bend": BEND, "two_bends": TWO_BENDS, "three_bends": THREE_BENDS}


def entry(shape="straight"):
    """The sweep entry that each drawing answers, lengths in um as the sweep gives them."""
    return {"layer": 3, "width": "0.3", "space": "0.3", "shield_width": "0.33", "pitch": "2",
            "path": [[str(x / 1000), str(y / 1000)] for x, y in PATHS[shape]]}


def walk(line, distance):
    for (x0, y0), (x1, y1) in zip(line, line[1:]):
        length = abs(x1 - x0) + abs(y1 - y0)
        if distance <= length:
            return (x0 + (x1 - x0) * distance // length, y0 + (y1 - y0) * distance // length)
        distance -= length
    raise ValueError("past the end")


def draw(path, shape="straight", signal_gap=None, width=WIDTH, missing=(), shift=None, plate_gap=None,
         plate_top=OUTER, short=False, labels=("SIG", "SHIELD"), sig_label_x=50, plate_hole=None,
         metal=()):
    """Write a route; missing lists (side, number) stitches to leave out, shift moves some.

    plate_hole is a box taken out of the plate of a bent shape, and metal lists metal 3 boxes
    to add to any shape.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    layer = {name: layout.layer(*LAYERS[name]) for name in ("met2", "via2", "met3", "met3_label")}
    shift = shift or {}

    def box(name, x1, y1, x2, y2):
        top.shapes(layer[name]).insert(db.Box(x1, y1, x2, y2))

    half = width // 2
    if shape in BENT:
        for shape_box in BENT[shape]["met3"]:
            box("met3", *shape_box)
        plate = db.Region()
        for shape_box in BENT[shape]["met2"]:
            plate.insert(db.Box(*shape_box))
        if plate_hole:
            plate -= db.Region(db.Box(*plate_hole))
        top.shapes(layer["met2"]).insert(plate)
        lines = BENT[shape]["lines"]
    elif shape == "bend":
        box("met3", 0, -half, 10000 + half, half)
        box("met3", 10000 - half, -half, 10000 + half, 8000)
        box("met3", 0, INNER, 10000 - INNER, OUTER)
        box("met3", 10000 - OUTER, INNER, 10000 - INNER, 8000)
        box("met3", 0, -OUTER, 10000 + OUTER, -INNER)
        box("met3", 10000 + INNER, -OUTER, 10000 + OUTER, 8000)
        box("met2", 0, -OUTER, 10000 + OUTER, plate_top)
        box("met2", 10000 - OUTER, -OUTER, 10000 + OUTER, 8000)
        lines = BEND_LINES
    else:
        signal = db.Region(db.Box(0, -half, LENGTH, half))
        if signal_gap:
            signal -= db.Region(db.Box(signal_gap[0], -half, signal_gap[1], half))
        top.shapes(layer["met3"]).insert(signal)
        box("met3", 0, INNER, LENGTH, OUTER)
        box("met3", 0, -OUTER, LENGTH, -INNER)
        plate = db.Region(db.Box(0, -OUTER, LENGTH, plate_top))
        if plate_gap:
            plate -= db.Region(db.Box(plate_gap[0], -OUTER, plate_gap[1], OUTER))
        top.shapes(layer["met2"]).insert(plate)
        lines = {"left": [(0, CENTRE), (LENGTH, CENTRE)], "right": [(0, -CENTRE), (LENGTH, -CENTRE)]}

    # stitches from 1000 nm in, a pitch apart, while a cut fits 50 nm inside the far end
    for side, line in lines.items():
        length = sum(abs(x1 - x0) + abs(y1 - y0) for (x0, y0), (x1, y1) in zip(line, line[1:]))
        for number, distance in enumerate(range(1000, length - CUT // 2 - 49, PITCH)):
            if (side, number) in missing:
                continue
            x, y = walk(line, distance)
            x += shift.get((side, number), 0)
            box("via2", x - CUT // 2, y - CUT // 2, x + CUT // 2, y + CUT // 2)

    if short:
        box("met3", 5000, half, 5300, INNER)
    for metal_box in metal:
        box("met3", *metal_box)
    text = {"SIG": (sig_label_x, 0), "SHIELD": (50, CENTRE)}
    for name in labels:
        top.shapes(layer["met3_label"]).insert(db.Text(name, db.Trans(db.Point(*text[name]))))
    layout.write(str(path))
    return path
