"""Small hand-drawn pair and mirror layouts for the proof tests, written to GDS with klayout.db.

A row is a string of units (A, B or D for a dummy), one finger each, read left to
right, and rows are separated by "/", the upper row first. Nets reach metal 1 tracks
through li stripes: sources and drains below each row, gates above, the tracks of the
upper row labelled with their net. The tracks of one net in different rows are joined
by a metal 2 column on the right. Lengths are in nm (dbu 1 nm).
"""

import klayout.db as db

from rislay.tech import LAYERS

W = 420
L = 150
SD = 300           # source or drain diffusion on each side of a gate
STRIPE = 170
TRACK = 300
TRACK_SPACE = 400

BELOW = ("S", "DA", "DB", "DUM")
ABOVE = ("GA", "GB", "DUM")
NETS = {"A": ("GA", "DA"), "B": ("GB", "DB"), "D": ("DUM", "DUM")}
ROW_PITCH = 6400
COLUMN_PITCH = 800


def draw(path, row="DABBAD", shift=None, widths=None, ring=None, ring_gap=None, metal_gap=None,
         labels=None, polarity="n", length=L, extra_cuts=None, lift=None):
    """Write a pair layout; shift moves unit i by dx and lift by dy, widths gives unit i
    another W. Units are numbered along the rows, the upper row first."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    layer = {name: layout.layer(*LAYERS[name]) for name in LAYERS}
    shift = shift or {}
    lift = lift or {}
    widths = widths or {}

    def box(name, x1, y1, x2, y2):
        top.shapes(layer[name]).insert(db.Box(x1, y1, x2, y2))

    pitch = 2 * SD + length + 600
    lines = row.split("/")
    track_y = {}
    y = -TRACK_SPACE
    for net in BELOW:
        track_y[("below", net)] = (y - TRACK, y)
        y -= TRACK + TRACK_SPACE
    y = W + 600
    for net in ABOVE:
        track_y[("above", net)] = (y, y + TRACK)
        y += TRACK + TRACK_SPACE
    stubs = []

    index = 0
    for number, line in enumerate(lines):
        base = -number * ROW_PITCH
        for column, half in enumerate(line):
            x = column * pitch + shift.get(index, 0)
            y = base + lift.get(index, 0)
            width = widths.get(index, W)
            gate_net, drain_net = NETS[half]
            source_net = "S" if half != "D" else "DUM"
            box("diff", x, y, x + 2 * SD + length, y + width)
            box("poly", x + SD, y - 130, x + SD + length, y + W + 400)
            box("licon", x + SD + length // 2 - 85, y + W + 200, x + SD + length // 2 + 85, y + W + 370)
            stubs.append(("above", gate_net, x + SD + length // 2, y + W + 180, base))
            for net, middle in ((source_net, x + SD // 2), (drain_net, x + SD + length + SD // 2)):
                box("licon", middle - 85, y + 60, middle + 85, y + 230)
                stubs.append(("below", net, middle, y + 250, base))
            index += 1

    for side, net, middle, start, base in stubs:
        y1, y2 = (base + value for value in track_y[(side, net)])
        if side == "below":
            box("li", middle - STRIPE // 2, y1, middle + STRIPE // 2, start)
        else:
            box("li", middle - STRIPE // 2, start, middle + STRIPE // 2, y2)
        box("mcon", middle - 85, y1 + 65, middle + 85, y1 + 235)

    left = -1000
    right = max(len(line) for line in lines) * pitch + 1000
    joined = ("S", "DA", "DB", "GA", "GB", "DUM") if len(lines) > 1 else ()
    reach = right + COLUMN_PITCH * len(joined)
    for number in range(len(lines)):
        base = -number * ROW_PITCH
        for (side, net), (y1, y2) in track_y.items():
            start = left if net == "DUM" else left + TRACK + TRACK_SPACE
            box("met1", start, base + y1, reach, base + y2)
    text_layer = layer["met1_label"]
    for (side, net), (y1, y2) in track_y.items():
        if side == "above" and net == "DUM":
            continue
        if labels is None or net in labels:
            top.shapes(text_layer).insert(db.Text(net, db.Trans(db.Point(right - 200, (y1 + y2) // 2))))

    # one metal 2 column for each net, with a via1 on its track in every row
    for order, net in enumerate(joined):
        side = "above" if net.startswith("G") else "below"
        y1, y2 = track_y[(side, net)]
        x = right + COLUMN_PITCH * order + COLUMN_PITCH // 2
        box("met2", x - 150, y1 - (len(lines) - 1) * ROW_PITCH, x + 150, y2)
        for number in range(len(lines)):
            base = -number * ROW_PITCH
            box("via1", x - 75, base + y1 + 75, x + 75, base + y1 + 225)
    # spare via1 cuts on a track, with metal 2 over them
    for net, count in (extra_cuts or {}).items():
        side = "above" if net.startswith("G") else "below"
        y1, y2 = track_y[(side, net)]
        for number in range(count):
            x = right - 1000 - 400 * number
            box("via1", x - 75, y1 + 75, x + 75, y1 + 225)
            box("met2", x - 130, y1 + 20, x + 130, y1 + 280)

    # both DUM tracks of a row are one net: join them at the left
    for number in range(len(lines)):
        base = -number * ROW_PITCH
        box("met1", left, base + track_y[("below", "DUM")][0], left + TRACK, base + track_y[("above", "DUM")][1])

    body_y = track_y[("above", "DUM")][1] + 600
    body_tap(box, top, text_layer, left, right, body_y, labels)

    lowest = track_y[("below", "DUM")][0] - (len(lines) - 1) * ROW_PITCH
    if polarity == "p":
        box("nwell", left - 2000, lowest - 2000, reach + 2000, body_y + 2000)
        for number, line in enumerate(lines):
            base = -number * ROW_PITCH
            box("lvtn", 0, base - 500, len(line) * pitch, base + W + 500)

    if ring is not None:
        inner = (left - 1500, lowest - 1500, reach + 1500, body_y + 1500)
        draw_ring(top, layer, inner, ring_gap, metal_gap)
        # the loop joins the body tap's metal at its left end
        box("met1", inner[0] - 10, body_y + 50, left + 110, body_y + 350)
        if polarity == "p":
            box("nwell", inner[0] - 2000, inner[1] - 2000, inner[2] + 2000, inner[3] + 2000)

    layout.write(str(path))
    return path


def draw_ring(top, layer, inner, gap_side=None, metal_gap_side=None, width=300):
    """A closed loop of tap with metal 1 over it; a gap side leaves a 5 nm cut."""
    x1, y1, x2, y2 = inner
    sides = {
        "left": (x1 - width, y1 - width, x1, y2 + width),
        "right": (x2, y1 - width, x2 + width, y2 + width),
        "bottom": (x1 - width, y1 - width, x2 + width, y1),
        "top": (x1 - width, y2, x2 + width, y2 + width),
    }
    for name in ("tap", "met1"):
        region = db.Region()
        for box in sides.values():
            region.insert(db.Box(*box))
        cut_side = gap_side if name == "tap" else (metal_gap_side or gap_side)
        if cut_side is not None:
            bx1, by1, bx2, by2 = sides[cut_side]
            if cut_side in ("left", "right"):
                middle = (by1 + by2) // 2
                region -= db.Region(db.Box(bx1 - 10, middle, bx2 + 10, middle + 5))
            else:
                middle = (bx1 + bx2) // 2
                region -= db.Region(db.Box(middle, by1 - 10, middle + 5, by2 + 10))
        top.shapes(layer[name]).insert(region)
    # one contact stack ties the loop to the body tap's metal
    cx, cy = x1 - width // 2, (y1 + y2) // 2
    for name in ("licon", "mcon"):
        top.shapes(layer[name]).insert(db.Box(cx - 85, cy - 85, cx + 85, cy + 85))
    top.shapes(layer["li"]).insert(db.Box(cx - 120, cy - 120, cx + 120, cy + 120))


# cascode mirrors

MIRROR_NETS = {
    "mirror": {"A": ("G", "S", "XA"), "B": ("G", "S", "XB"), "D": ("DUM", "DUM", "DUM")},
    "cascode": {"A": ("GC", "XA", "DA"), "B": ("GC", "XB", "DB"), "D": ("DUM", "DUM", "DUM")},
}
MIRROR_BELOW = ("G", "DUM")
MIRROR_BETWEEN = ("DUM", "S", "XA", "XB", "DA", "DB", "DUM")
MIRROR_ABOVE = ("GC", "DUM")


def body_tap(box, top, text_layer, left, right, body_y, labels):
    """A tap strip labelled B, contacted at its left end, from body_y up."""
    box("tap", left, body_y, right, body_y + 400)
    box("licon", left + 200, body_y + 115, left + 370, body_y + 285)
    box("li", left + 100, body_y + 50, right - 100, body_y + 350)
    box("mcon", left + 200, body_y + 115, left + 370, body_y + 285)
    box("met1", left + 100, body_y + 50, right - 100, body_y + 350)
    if labels is None or "B" in labels:
        top.shapes(text_layer).insert(db.Text("B", db.Trans(db.Point(left + 300, body_y + 200))))


def draw_mirror(path, row="DABBAD", cascode_row=None, shift=None, cascode_shift=None,
                cascode_grow=None, labels=None, polarity="n", extra_cuts=None, ring=None):
    """Write a cascode mirror layout of one finger a unit, the cascode row above the mirror row.

    Each unit has its source on the left and its drain on the right. The mirror row's li
    stripes go up to the tracks between the rows and its gates down; the cascode row's
    stripes come down to the same tracks and its gates go up. shift and cascode_shift move
    unit i of a row by dx; cascode_grow lengthens cascode gate i by [left, right].
    """
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    layer = {name: layout.layer(*LAYERS[name]) for name in LAYERS}
    rows = {"mirror": row, "cascode": cascode_row or row}
    shifts = {"mirror": shift or {}, "cascode": cascode_shift or {}}
    cascode_grow = cascode_grow or {}

    def box(name, x1, y1, x2, y2):
        top.shapes(layer[name]).insert(db.Box(x1, y1, x2, y2))

    pitch = 2 * SD + L + 600
    tracks = []
    y = -600
    for net in MIRROR_BELOW:
        tracks.append(("below", net, y - TRACK, y))
        y -= TRACK + TRACK_SPACE
    y = W + 600
    for net in MIRROR_BETWEEN:
        tracks.append(("between", net, y, y + TRACK))
        y += TRACK + TRACK_SPACE
    cascode_y = y + 200
    y = cascode_y + W + 600
    for net in MIRROR_ABOVE:
        tracks.append(("above", net, y, y + TRACK))
        y += TRACK + TRACK_SPACE

    def track(side, net, row_name):
        found = [(y1, y2) for name, track_net, y1, y2 in tracks if name == side and track_net == net]
        return found[0] if row_name == "mirror" else found[-1]

    for row_name, base in (("mirror", 0), ("cascode", cascode_y)):
        for index, half in enumerate(rows[row_name]):
            x = index * pitch + shifts[row_name].get(index, 0)
            gate_net, source_net, drain_net = MIRROR_NETS[row_name][half]
            box("diff", x, base, x + 2 * SD + L, base + W)
            grow = cascode_grow.get(index, (0, 0)) if row_name == "cascode" else (0, 0)
            gate_left, gate_right = x + SD - grow[0], x + SD + L + grow[1]
            middle = x + SD + L // 2
            if row_name == "mirror":
                box("poly", gate_left, base - 400, gate_right, base + W + 130)
                box("licon", middle - 85, base - 370, middle + 85, base - 200)
                y1, y2 = track("below", gate_net, row_name)
                box("li", middle - STRIPE // 2, y1, middle + STRIPE // 2, base - 180)
                box("mcon", middle - 85, y1 + 65, middle + 85, y1 + 235)
            else:
                box("poly", gate_left, base - 130, gate_right, base + W + 400)
                box("licon", middle - 85, base + W + 200, middle + 85, base + W + 370)
                y1, y2 = track("above", gate_net, row_name)
                box("li", middle - STRIPE // 2, base + W + 180, middle + STRIPE // 2, y2)
                box("mcon", middle - 85, y1 + 65, middle + 85, y1 + 235)
            for net, centre in ((source_net, x + SD // 2), (drain_net, x + SD + L + SD // 2)):
                box("licon", centre - 85, base + 60, centre + 85, base + 230)
                y1, y2 = track("between", net, row_name)
                if row_name == "mirror":
                    box("li", centre - STRIPE // 2, base + 40, centre + STRIPE // 2, y2)
                else:
                    box("li", centre - STRIPE // 2, y1, centre + STRIPE // 2, base + 250)
                box("mcon", centre - 85, y1 + 65, centre + 85, y1 + 235)

    # every track on metal 1, the DUM tracks joined at the left
    length = max(len(text) for text in rows.values())
    left = -1000
    right = length * pitch + 1000
    for side, net, y1, y2 in tracks:
        start = left if net == "DUM" else left + TRACK + TRACK_SPACE
        box("met1", start, y1, right, y2)
    dummies = [(y1, y2) for _, net, y1, y2 in tracks if net == "DUM"]
    box("met1", left, min(y1 for y1, _ in dummies), left + TRACK, max(y2 for _, y2 in dummies))
    text_layer = layer["met1_label"]
    named = set()
    for side, net, y1, y2 in tracks:
        if net in named or (labels is not None and net not in labels):
            continue
        named.add(net)
        top.shapes(text_layer).insert(db.Text(net, db.Trans(db.Point(right - 200, (y1 + y2) // 2))))

    # spare via1 cuts on a track, with metal 2 over them
    for net, count in (extra_cuts or {}).items():
        y1, y2 = next((y1, y2) for _, track_net, y1, y2 in tracks if track_net == net)
        for number in range(count):
            x = right - 1000 - 400 * number
            box("via1", x - 75, y1 + 75, x + 75, y1 + 225)
            box("met2", x - 130, y1 + 20, x + 130, y1 + 280)

    body_y = max(y2 for _, _, _, y2 in tracks) + 600
    body_tap(box, top, text_layer, left, right, body_y, labels)

    lowest = min(y1 for _, _, y1, _ in tracks)
    if polarity == "p":
        box("nwell", left - 2000, lowest - 2000, right + 2000, body_y + 2000)

    if ring is not None:
        inner = (left - 1500, lowest - 1500, right + 1500, body_y + 1500)
        draw_ring(top, layer, inner)
        box("met1", inner[0] - 10, body_y + 50, left + 110, body_y + 350)
        if polarity == "p":
            box("nwell", inner[0] - 2000, inner[1] - 2000, inner[2] + 2000, inner[3] + 2000)

    layout.write(str(path))
    return path
