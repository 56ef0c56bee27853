import klayout.db as db
import pytest

from conftest import labels, loops, need, read, region
from rislay import sweep
from rislay.primitives.pair import PORTS, Pair
from rislay.tech import SizeError

DEVICES = {"n": "nfet_01v8", "p": "pfet_01v8_lvt"}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """A ring pair and a plain pair of each polarity, read back from GDS."""
    need("magic")
    out = tmp_path_factory.mktemp("pairs")
    found = {}
    for polarity, device in DEVICES.items():
        for ring in (True, False):
            cell = Pair(f"pair_{polarity}_{'ring' if ring else 'plain'}", device, "1", "0.5",
                        nf=2, units=2, ring=ring)
            found[polarity, ring] = (cell, *read(cell.build(out)))
    return found


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_ring_is_one_loop_of_tap_around_every_device(built, polarity):
    cell, layout, top = built[polarity, True]
    tap = region(layout, top, "tap")
    assert tap.count() == 1
    loop = next(tap.each())
    assert loop.holes() == 1
    hole = db.Region(db.Polygon(list(loop.each_point_hole(0))))
    assert (region(layout, top, "diff") - hole).is_empty()
    assert (region(layout, top, "poly") - hole).is_empty()


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_ring_metal_is_one_loop_labelled_body(built, polarity):
    cell, layout, top = built[polarity, True]
    metal = region(layout, top, "met1")
    rings = loops(metal)
    assert len(rings) == 1
    body = [(x, y) for text, x, y in labels(layout, top, "met1_label") if text == "B"]
    assert len(body) == 1
    x, y = body[0]
    assert db.Region(rings[0]).interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))).count() == 1
    hole = db.Region(db.Polygon(list(rings[0].each_point_hole(0))))
    assert (region(layout, top, "diff") - hole).is_empty()


def test_nwell_only_around_pfet_pairs(built):
    for (polarity, ring), (cell, layout, top) in built.items():
        well = region(layout, top, "nwell")
        if polarity == "n":
            assert well.is_empty(), cell.name
        else:
            assert (region(layout, top, "diff") - well).is_empty(), cell.name
            assert (region(layout, top, "tap") - well).is_empty(), cell.name


def test_ring_tap_polarity_matches_the_device(built):
    for (polarity, ring), (cell, layout, top) in built.items():
        tap = region(layout, top, "tap")
        body = "psdm" if polarity == "n" else "nsdm"
        other = "nsdm" if polarity == "n" else "psdm"
        assert not tap.is_empty(), cell.name
        assert (tap - region(layout, top, body)).is_empty(), cell.name
        assert (tap & region(layout, top, other)).is_empty(), cell.name


def test_ports_are_unchanged(built):
    for cell, layout, top in built.values():
        found = {text for name in ("met1_label", "met2_label", "met3_label")
                 for text, _, _ in labels(layout, top, name)}
        assert found == set(PORTS), cell.name


def test_ring_leaves_the_devices_alone():
    for device in DEVICES.values():
        plain = Pair("pair_case", device, "2", "1", nf=4, units=4)
        ringed = Pair("pair_case", device, "2", "1", nf=4, units=4, ring=True)
        assert ringed.devices() == plain.devices()
        assert ringed.ports == plain.ports


def test_sweep_holds_ring_pairs_of_both_polarities():
    pairs = [cell for cell in sweep.load("cells/sweep.toml") if isinstance(cell, Pair) and cell.ring]
    assert len(pairs) >= 3
    assert {cell.unit.kind.polarity for cell in pairs} == {"n", "p"}
    assert len({(cell.w, cell.l, cell.nf, cell.units) for cell in pairs}) >= 2


@pytest.mark.parametrize("value", ["yes", 1, None])
def test_ring_must_be_true_or_false(value):
    with pytest.raises(SizeError, match="ring = "):
        Pair("pair_case", "nfet_01v8", "1", "0.5", ring=value)


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_grid_pair_ring_encloses_both_rows(polarity, tmp_path):
    need("magic")
    cell = Pair(f"pair_grid_{polarity}", DEVICES[polarity], "1", "0.5", nf=2, units=4,
                pattern="ABBA/BAAB", ring=True)
    layout, top = read(cell.build(tmp_path))
    tap = region(layout, top, "tap")
    assert tap.count() == 1
    hole = db.Region(db.Polygon(list(next(tap.each()).each_point_hole(0))))
    assert (region(layout, top, "diff") - hole).is_empty()
    assert len(loops(region(layout, top, "met1"))) == 1


def test_grid_pair_taps_above_and_below_share_their_metal(tmp_path):
    need("magic")
    cell = Pair("pair_grid_taps", "nfet_01v8", "1", "0.5", nf=2, units=4, pattern="ABBA/BAAB")
    layout, top = read(cell.build(tmp_path))
    taps = list(region(layout, top, "tap").each())
    assert len(taps) == 2
    diff = region(layout, top, "diff").bbox()
    assert sorted(tap.bbox().bottom > diff.top for tap in taps) == [False, True]
    # both taps lie under one piece of metal 1
    metal = region(layout, top, "met1")
    pieces = [piece for piece in metal.each()
              if all(not (db.Region(piece) & db.Region(tap)).is_empty() for tap in taps)]
    assert len(pieces) == 1
