import klayout.db as db
import pytest

from conftest import assert_refused, labels, need, read, region
from rislay import sweep
from rislay.primitives.shield import STACKS, ShieldedRoute
from rislay.tech import SizeError, to_grid

STRAIGHT = [["0", "0"], ["20", "0"]]


def route(**changes):
    sizes = dict(name="route_case", layer=3, width="0.3", space="0.3", shield_width="0.33",
                 pitch="2", path=STRAIGHT)
    sizes.update(changes)
    return ShieldedRoute(**sizes)


def wide(**changes):
    """Wide wires, so that the path length meets the stitch rule before the area rule."""
    return route(**{"width": "1", "shield_width": "1", **changes})


# refused sizes, each just past its limit

@pytest.mark.parametrize("changes, words", [
    (dict(layer=5), ["layer = 5", "unknown"]),
    (dict(layer=1), ["layer = 1", "unknown"]),
    (dict(layer="3"), ["layer = '3'", "unknown"]),
    (dict(layer=True), ["layer = True", "unknown"]),
    (dict(width="0.29"), ["width = 0.29", "minimum width 0.3", "met3.1"]),
    (dict(layer=4, width="0.29"), ["width = 0.29", "metal4", "met4.1"]),
    (dict(layer=2, width="0.13"), ["width = 0.13", "metal2", "met2.1"]),
    (dict(width="0.305"), ["width = 0.305", "10 nm grid"]),
    (dict(width="0.3025"), ["width = 0.3025", "5 nm grid"]),
    (dict(space="0.295"), ["space = 0.295", "minimum spacing 0.3", "met3.2"]),
    (dict(layer=2, width="0.14", space="0.135", shield_width="0.26", pitch="0.64"),
     ["space = 0.135", "met2.2"]),
    (dict(space="0.3025"), ["space = 0.3025", "5 nm grid"]),
    (dict(shield_width="0.32"), ["shield_width = 0.32", "below 0.33", "via2", "met3.4"]),
    (dict(layer=4, shield_width="0.32"), ["shield_width = 0.32", "below 0.33", "via3", "met4.3"]),
    (dict(layer=2, width="0.14", space="0.14", shield_width="0.25", pitch="0.64"),
     ["shield_width = 0.25", "below 0.26", "via1"]),
    (dict(shield_width="0.335"), ["shield_width = 0.335", "10 nm grid"]),
    (dict(width="3.01", space="0.395"), ["space = 0.395", "0.4", "met3.3d", "width"]),
    (dict(shield_width="3.01", space="0.395"), ["space = 0.395", "met3.3d", "shield_width"]),
    (dict(layer=4, width="3.01", space="0.395"), ["space = 0.395", "met4.5b"]),
    (dict(pitch="0.795"), ["pitch = 0.795", "below 0.8", "via2.2"]),
    (dict(layer=4, pitch="0.795"), ["pitch = 0.795", "below 0.8", "via3.2"]),
    (dict(layer=2, width="0.14", space="0.14", shield_width="0.26", pitch="0.635"),
     ["pitch = 0.635", "below 0.64"]),
    (dict(pitch="2.0025"), ["pitch = 2.0025", "5 nm grid"]),
    (dict(path=[["0", "0"], ["0.795", "0"]]), ["too short", "signal", "0.2385", "met3.6"]),
    (dict(layer=4, path=[["0", "0"], ["0.795", "0"]]), ["too short", "met4.4a"]),
    (dict(path=[["0", "0"], ["20", "0"], ["20", "0.775"]]), ["leg 2", "0.775", "0.78", "inner shield"]),
    (dict(path=[["0", "0"], ["0", "-0.775"], ["20", "-0.775"]]), ["leg 1", "0.775"]),
    (dict(path=[["0", "0"], ["10", "10"]]), ["path", "at an angle"]),
    (dict(path=[["1", "2"], ["1", "2"]]), ["path", "repeats a point"]),
    (dict(path=[["0", "0"], ["10", "0"], ["20", "0"]]), ["path", "right angle at (10, 0)"]),
    (dict(path=[["0", "0"], ["10", "0"], ["5", "0"]]), ["path", "right angle at (10, 0)"]),
    (dict(path=[["0", "0"], ["10", "0"], ["10", "10"], ["10", "20"]]), ["path", "right angle at (10, 10)"]),
    (dict(path=[["0", "0"], ["10", "0"], ["10", "10"], ["10", "4"]]), ["path", "right angle at (10, 10)"]),
    (dict(path=[["0", "0"], ["10", "0"], ["10", "10"], ["10", "10"]]), ["path", "repeats a point"]),
    (dict(path=[["0", "0"], ["10", "0"], ["10", "10"], ["15", "15"]]), ["path", "at an angle"]),
    (dict(path=[["0", "0"]]), ["path", "two or more points"]),
    # a leg between two corners needs the route's width, 1.56 um, and an end leg half of it
    (dict(path=[["0", "0"], ["10", "0"], ["10", "1.555"], ["20", "1.555"]]),
     ["leg 2 of 1.555", "1.56 um", "between two corners"]),
    (dict(path=[["0", "0"], ["10", "0"], ["10", "1.555"], ["0", "1.555"]]), ["leg 2 of 1.555", "1.56 um"]),
    (dict(path=[["0", "0"], ["10", "0"], ["10", "10"], ["20", "10"], ["20", "11.555"], ["30", "11.555"]]),
     ["leg 4 of 1.555"]),
    (dict(path=[["0", "0"], ["0.775", "0"], ["0.775", "10"], ["10", "10"]]), ["leg 1 of 0.775", "0.78 um"]),
    (dict(path=[["0", "0"], ["10", "0"], ["10", "10"], ["10.775", "10"]]), ["leg 3 of 0.775", "0.78 um"]),
    # a U-turn needs the route's width and the metal 3 spacing between its legs, 1.86 um
    (dict(path=[["0", "0"], ["10", "0"], ["10", "1.855"], ["0", "1.855"]]),
     ["legs 1 and 3", "0.295 um", "0.3 um", "met3.2", "touch itself"]),
    (dict(path=[["0", "0"], ["0", "10"], ["1.855", "10"], ["1.855", "0"]]), ["legs 1 and 3", "0.295 um"]),
    (dict(layer=2, width="0.14", space="0.14", shield_width="0.26", pitch="0.64",
          path=[["0", "0"], ["6", "0"], ["6", "1.075"], ["0", "1.075"]]), ["legs 1 and 3", "met2.2"]),
    # a plate wider than 3 um needs the wide spacing of its metal
    (dict(layer=4, width="1", shield_width="1",
          path=[["0", "0"], ["10", "0"], ["10", "3.995"], ["0", "3.995"]]),
     ["legs 1 and 3", "0.395 um", "0.4 um", "met3.3d"]),
    # a spiral that comes round onto its first leg
    (dict(path=[["0", "0"], ["10", "0"], ["10", "10"], ["0", "10"], ["0", "1.855"], ["8", "1.855"]]),
     ["legs 1 and 4", "0.295 um"]),
    # a path that crosses itself
    (dict(path=[["0", "0"], ["10", "0"], ["10", "10"], ["5", "10"], ["5", "-5"]]), ["legs 1 and 4", "0 um"]),
    (dict(path=[["0", "0", "0"], ["10", "0"]]), ["path point", "[x, y]"]),
    (dict(path=[["0", "0"], ["10.0025", "0"]]), ["path", "5 nm grid"]),
    (dict(path="east"), ["path = 'east'"]),
    (dict(name="route case"), ["name = 'route case'"]),
])
def test_refused(changes, words, tmp_path):
    assert_refused(lambda: route(**changes), words, tmp_path / "out")


@pytest.mark.parametrize("layer, length, margin", [(3, "0.365", "0.37"), (4, "0.375", "0.38"),
                                                   (2, "0.315", "0.32")])
def test_path_too_short_for_one_stitch(layer, length, margin, tmp_path):
    words = ["too short for one", f"needs {margin} um"]
    assert_refused(lambda: wide(layer=layer, path=[["0", "0"], [length, "0"]]), words, tmp_path / "out")


# the same limits, just inside

@pytest.mark.parametrize("changes", [
    dict(width="0.3"),
    dict(width="0.31"),
    dict(space="0.3"),
    dict(shield_width="0.33"),
    dict(width="3", space="0.3"),
    dict(width="3.01", space="0.4"),
    dict(shield_width="3.01", space="0.4"),
    dict(pitch="0.8"),
    dict(path=[["0", "0"], ["0.8", "0"]]),
    dict(path=[["0", "0"], ["20", "0"], ["20", "0.78"]]),
    dict(path=[["0", "0"], ["0", "-0.78"], ["20", "-0.78"]]),
    dict(layer=4, shield_width="0.33", pitch="0.8"),
    dict(layer=2, width="0.14", space="0.14", shield_width="0.26", pitch="0.64"),
    dict(layer=2, width="0.14", space="0.14", shield_width="0.26", pitch="0.64",
         path=[["0", "0"], ["0.485", "0"]]),
    dict(path=[["0", "0"], ["10", "0"], ["10", "1.56"], ["20", "1.56"]]),
    dict(path=[["0", "0"], ["10", "0"], ["10", "1.86"], ["0", "1.86"]]),
    dict(path=[["0", "0"], ["0.78", "0"], ["0.78", "10"], ["10", "10"]]),
    dict(path=[["0", "0"], ["10", "0"], ["10", "1.56"], ["11.56", "1.56"], ["11.56", "10"]]),
    dict(path=[["0", "0"], ["10", "0"], ["10", "10"], ["0", "10"], ["0", "1.86"], ["8", "1.86"]]),
    dict(layer=2, width="0.14", space="0.14", shield_width="0.26", pitch="0.64",
         path=[["0", "0"], ["6", "0"], ["6", "1.08"], ["0", "1.08"]]),
    dict(layer=4, width="1", shield_width="1", path=[["0", "0"], ["10", "0"], ["10", "4"], ["0", "4"]]),
])
def test_just_inside_builds(changes, tmp_path):
    need("magic")
    cell = route(**changes)
    gds = cell.build(tmp_path)
    assert gds.is_file() and gds.stat().st_size > 0
    assert (tmp_path / cell.name / f"{cell.name}.spice").is_file()


@pytest.mark.parametrize("layer, length", [(3, "0.37"), (4, "0.38"), (2, "0.32")])
def test_shortest_path_holds_one_stitch_per_wire(layer, length):
    cell = wide(layer=layer, path=[["0", "0"], [length, "0"]])
    for offset in cell.shield_offsets():
        assert len(cell.stitches(offset)) == 1


def test_layer_2_area_just_past():
    with pytest.raises(SizeError, match="metal2 minimum area 0.0676"):
        route(layer=2, width="0.14", space="0.14", shield_width="0.26", pitch="0.64",
              path=[["0", "0"], ["0.48", "0"]])


def test_rules_follow_the_kit():
    # smallest shield wire: the via contact with its metal all round
    assert [STACKS[layer].smallest_shield for layer in (2, 3, 4)] == \
        [to_grid(value, "rule") for value in ("0.26", "0.33", "0.33")]


# stitches

def test_stitches_are_a_pitch_apart_and_centred():
    cell = route(path=[["0", "0"], ["10", "0"]], pitch="3")
    for offset in cell.shield_offsets():
        xs = [x for x, _ in cell.stitches(offset)]
        assert {y for _, y in cell.stitches(offset)} == {offset}
        assert [b - a for a, b in zip(xs, xs[1:])] == [to_grid("3", "pitch")] * 3
        # 10 um holds four stitches, the 0.37 um left over split at the two ends
        assert xs[0] == to_grid("0.5", "x") and to_grid("10", "x") - xs[-1] == to_grid("0.5", "x")


def test_stitches_turn_the_corner_of_a_bend():
    cell = route(path=[["0", "0"], ["10", "0"], ["10", "10"]], pitch="1")
    inner, outer = cell.shield_offsets()
    assert len(cell.stitches(inner)) < len(cell.stitches(outer))
    for offset in (inner, outer):
        points = cell.stitches(offset)
        assert any(y == offset for _, y in points)
        assert any(x == to_grid("10", "x") - offset for x, _ in points)


def along(line, point):
    """Distance along a polyline to a point on it."""
    travelled = 0
    for (x0, y0), (x1, y1) in zip(line, line[1:]):
        if min(x0, x1) <= point[0] <= max(x0, x1) and min(y0, y1) <= point[1] <= max(y0, y1):
            return travelled + abs(point[0] - x0) + abs(point[1] - y0)
        travelled += abs(x1 - x0) + abs(y1 - y0)
    raise AssertionError(f"{point} is off the line")


@pytest.mark.parametrize("path, corners", [
    ([["0", "0"], ["8", "0"], ["8", "6"], ["16", "6"]], [(8, 0), (8, 6)]),
    ([["0", "0"], ["8", "0"], ["8", "6"], ["2", "6"], ["2", "12"]], [(8, 0), (8, 6), (2, 6)]),
])
def test_stitches_go_round_every_corner(path, corners):
    cell = route(path=path, pitch="1.5")
    pitch = to_grid("1.5", "pitch")
    for offset in cell.shield_offsets():
        line = cell.route.line(offset)
        # the centre line turns where the path does, an offset in from each corner
        assert len(line) == len(corners) + 2
        for (x, y), point in zip(corners, line[1:-1]):
            assert abs(point[0] - to_grid(x, "x")) == abs(offset) == abs(point[1] - to_grid(y, "y"))
        positions = [along(line, point) for point in cell.stitches(offset)]
        assert [after - before for before, after in zip(positions, positions[1:])] == \
            [pitch] * (len(positions) - 1)
        assert positions[0] < pitch and cell.route.length(offset) - positions[-1] < pitch
        # every leg holds a stitch, and no two stitches come closer than two contacts
        for start, end in zip(line, line[1:]):
            assert any(along(line, start) <= place <= along(line, end) for place in positions)
        points = cell.stitches(offset)
        for first, second in zip(points, points[1:]):
            assert max(abs(first[0] - second[0]), abs(first[1] - second[1])) >= pitch // 2


def test_turns_follow_the_path():
    cell = route(path=[["0", "0"], ["8", "0"], ["8", "6"], ["2", "6"], ["2", "12"]])
    assert cell.route.turns == (1, 1, -1)
    left, right = cell.shield_offsets()
    # the left wire runs inside the first two corners and outside the third
    assert cell.route.legs_at(left) == [to_grid(length, "leg") for length in ("7.385", "4.77", "6", "6.615")]
    assert cell.route.legs_at(right) == [to_grid(length, "leg") for length in ("8.615", "7.23", "6", "5.385")]


# built routes

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    need("magic")
    cell = route(path=[["0", "0"], ["12", "0"], ["12", "8"]], pitch="1.5")
    return cell, *read(cell.build(tmp_path_factory.mktemp("route")))


def test_ports_labelled_on_the_signal_metal(built):
    cell, layout, top = built
    found = labels(layout, top, "met3_label")
    assert sorted(text for text, _, _ in found) == ["SHIELD", "SIG"]
    metal = region(layout, top, "met3")
    for text, x, y in found:
        assert metal.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))).count() == 1, text


def test_three_wires_and_one_plate(built):
    cell, layout, top = built
    assert region(layout, top, "met3").count() == 3
    assert region(layout, top, "met2").count() == 1
    cuts = region(layout, top, "via2").count()
    assert cuts == sum(len(cell.stitches(offset)) for offset in cell.shield_offsets())
    assert region(layout, top, "met4").is_empty() and region(layout, top, "met1").is_empty()


def test_netlist_has_two_ports_and_no_device():
    lines = route().netlist().splitlines()
    body = [line for line in lines if not line.startswith("*")]
    assert body == [".subckt route_case SIG SHIELD", ".ends route_case"]


def test_sweep_holds_the_planned_routes():
    routes = [cell for cell in sweep.load("cells/sweep.toml") if isinstance(cell, ShieldedRoute)]
    on_metal3 = [cell for cell in routes if cell.layer == 3]
    assert {len(cell.route.turns) for cell in on_metal3} >= {0, 1, 2, 3}
    assert any(cell.route.length() >= to_grid("100", "length") for cell in on_metal3)
    assert any(cell.layer == 4 for cell in routes)
    assert {turn for cell in routes for turn in cell.route.turns} == {1, -1}
    assert any(set(cell.route.turns) == {1, -1} for cell in on_metal3 if len(cell.route.turns) == 3)


def test_sweep_entry_needs_every_key():
    entry = dict(name="route_case", layer=3, width="0.3", space="0.3", shield_width="0.33",
                 pitch="2", path=STRAIGHT)
    assert ShieldedRoute.from_entry(entry).name == "route_case"
    with pytest.raises(SizeError, match="pitch is missing"):
        ShieldedRoute.from_entry({key: value for key, value in entry.items() if key != "pitch"})
    with pytest.raises(SizeError, match="unknown key 'shield'"):
        ShieldedRoute.from_entry({**entry, "shield": "0.4"})
