"""Small hand-drawn resistor arrays for the proof tests, written to GDS with klayout.db.

A row is a string of segments (A to D, or D for a dummy when it stands at a row end),
read left to right. Each resistor snakes through its segments in row order, from P at
the bottom of its first segment, joined end to end by metal 2 tracks above and below the
row. Every segment end reaches its track by a metal 1 stub and one via1. Lengths are in
nm (dbu 1 nm).
"""

import klayout.db as db

from rislay.tech import LAYERS

W = 350
L = 2000
HEAD = 600
PITCH = 1400
CUT = 170
STUB = 170
TRACK = 300
TRACK_SPACE = 300
CLEAR = 1000       # from the tallest head to the first track


def roles(row):
    """Letters of a row, the dummies at both ends as None and any other D as resistor D."""
    inner = row.strip("D")
    left = row.index(inner[0]) if inner else len(row)
    return [None if index < left or index >= left + len(inner) else letter
            for index, letter in enumerate(row)]


def draw_resistor(path, row="DABBAD", wiring=None, w=W, shift=None, lift=None, grow=None,
                  widths=None, marker="urpm", labels=None, extra_cuts=None, reverse=(),
                  open_link=(), body_contact=(), loose=(), ports_on=None, split_dummies=False):
    """Write a resistor array; shift and lift move segment i by dx and dy, grow lengthens
    its body by dy and widths gives it another W. wiring gives the letters that the wires
    follow where they differ from the row. reverse runs a resistor right to left, open_link
    leaves out its first joint, body_contact puts a licon on segment i, loose leaves the
    top end of dummy i unwired, ports_on = {port: net} wires a port to another port's
    track or labels it there, and split_dummies leaves the two DUM tracks apart, each
    labelled DUM."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    layer = {name: layout.layer(*LAYERS[name]) for name in LAYERS}
    shift = shift or {}
    lift = lift or {}
    grow = grow or {}
    widths = widths or {}
    extra_cuts = extra_cuts or {}
    ports_on = ports_on or {}

    def box(name, x1, y1, x2, y2):
        top.shapes(layer[name]).insert(db.Box(x1, y1, x2, y2))

    letters = roles(wiring or row)
    columns = []
    for index in range(len(row)):
        x = index * PITCH + shift.get(index, 0)
        width = widths.get(index, w)
        base = lift.get(index, 0)
        length = L + grow.get(index, 0)
        columns.append((x, width, base, base + length))
        box("poly", x, base - HEAD, x + width, base + length + HEAD)
        box("poly_res", x, base, x + width, base + length)
        for y in (base - HEAD, base + length):
            middle = x + width // 2
            box("licon", middle - CUT // 2, y + 200, middle + CUT // 2, y + 200 + CUT)
            box("li", x, y, x + width, y + HEAD)
            box("mcon", middle - CUT // 2, y + 200, middle + CUT // 2, y + 200 + CUT)
            box("met1", middle - STUB // 2 - 40, y + 100, middle + STUB // 2 + 40, y + HEAD - 100)
        if index in body_contact:
            middle = x + width // 2
            middle_y = base + length // 2
            box("licon", middle - CUT // 2, middle_y, middle + CUT // 2, middle_y + CUT)
    left = -PITCH
    right = len(row) * PITCH + PITCH
    tallest = max(top for _, _, _, top in columns)
    if marker:
        box(marker, left, -HEAD - 200, right, tallest + HEAD + 200)

    # wires: (net, side, segments), each on a track of its own
    wires = []
    for letter in sorted(set(letters) - {None}):
        chain = [index for index, found in enumerate(letters) if found == letter]
        if letter in reverse:
            chain.reverse()
        side = "bottom"
        wires.append((f"P{letter}", side, [chain[0]]))
        for number, (before, after) in enumerate(zip(chain, chain[1:])):
            side = "top" if side == "bottom" else "bottom"
            if not (letter in open_link and number == 0):
                wires.append((None, side, [before, after]))
        wires.append((f"N{letter}", "top" if side == "bottom" else "bottom", [chain[-1]]))
    dummies = [index for index, found in enumerate(letters) if found is None]
    if dummies:
        wires.append(("DUM", "bottom", dummies))
        wires.append(("DUM", "top", [index for index in dummies if index not in loose]))
    wires = [(ports_on.get(net, net), side, ends) for net, side, ends in wires]

    lowest = min(bottom for _, _, bottom, _ in columns)
    levels = {"top": tallest + HEAD + CLEAR, "bottom": lowest - HEAD - CLEAR}
    tracks = {}
    for net, side, ends in wires:
        if not ends:
            continue
        key = (net, side) if net else (len(tracks), side)
        if key not in tracks:
            y = levels[side]
            levels[side] += (TRACK + TRACK_SPACE) * (1 if side == "top" else -1)
            y1, y2 = (y, y + TRACK) if side == "top" else (y - TRACK, y)
            tracks[key] = (y1, y2, set())
        tracks[key][2].update(ends)

    for (net, side), (y1, y2, ends) in tracks.items():
        xs = [columns[index][0] + columns[index][1] // 2 for index in ends]
        start, stop = min(xs) - STUB, max(xs) + STUB
        if isinstance(net, str):
            stop = right
        if net == "DUM":
            start = left
        box("met2", start, y1, stop, y2)
        for index, x in zip(ends, xs):
            _, _, bottom, top_y = columns[index]
            if side == "top":
                box("met1", x - STUB // 2, top_y + 100, x + STUB // 2, y2)
            else:
                box("met1", x - STUB // 2, y1, x + STUB // 2, bottom - 100)
            box("via1", x - 75, y1 + 75, x + 75, y1 + 225)

    # both DUM tracks joined at the left
    if ("DUM", "top") in tracks and ("DUM", "bottom") in tracks and not split_dummies:
        low = tracks[("DUM", "bottom")]
        high = tracks[("DUM", "top")]
        box("met1", left, low[0], left + TRACK, high[1])
        for y1, _, _ in (low, high):
            box("via1", left + 75, y1 + 75, left + 225, y1 + 225)

    # spare cuts: licon and mcon in the first segment's lower head, via1 and via2 on its
    # P track, halfway to the next column
    for letter, names in extra_cuts.items():
        first = letters.index(letter)
        x, width, bottom, _ = columns[first]
        middle = x + width // 2
        y1, y2, _ = tracks[(f"P{letter}", "bottom")]
        for number, name in enumerate(names):
            if name in ("licon", "mcon"):
                box(name, middle - CUT // 2, bottom - HEAD + 10, middle + CUT // 2, bottom - HEAD + 10 + CUT)
            else:
                spare = x + PITCH // 2 + 400 * number
                box(name, spare - 75, y1 + 75, spare + 75, y1 + 225)
                box("met1" if name == "via1" else "met3", spare - 130, y1 + 20, spare + 130, y1 + 280)

    text = layer["met2_label"]
    for (net, side), (y1, y2, _) in tracks.items():
        if net == "DUM" and side == "top" and not split_dummies:
            continue
        if isinstance(net, str) and (labels is None or net in labels):
            top.shapes(text).insert(db.Text(net, db.Trans(db.Point(right - 200, (y1 + y2) // 2))))
    for port, target in ports_on.items():
        y1, y2, _ = next(track for (net, _), track in tracks.items() if net == target)
        top.shapes(text).insert(db.Text(port, db.Trans(db.Point(right - 600, (y1 + y2) // 2))))

    # substrate tap under the row
    tap_y = min(y1 for y1, _, _ in tracks.values()) - 800
    box("tap", left, tap_y - 400, right, tap_y)
    box("licon", left + 200, tap_y - 285, left + 370, tap_y - 115)
    box("li", left + 100, tap_y - 350, right - 100, tap_y - 50)
    box("mcon", left + 200, tap_y - 285, left + 370, tap_y - 115)
    box("met1", left + 100, tap_y - 350, right - 100, tap_y - 50)
    if labels is None or "B" in labels:
        top.shapes(layer["met1_label"]).insert(db.Text("B", db.Trans(db.Point(left + 300, tap_y - 200))))

    layout.write(str(path))
    return path
