import klayout.db as db
import pytest

from conftest import CASES, assert_refused, labels, need, nm, read, region
from rislay import sweep
from rislay.primitives.ring import SMALLEST_INNER, GuardRing
from rislay.tech import LAYERS, SizeError, um


def ring(**changes):
    sizes = dict(name="ring_case", kind="ptap", width="0.5", height="0.5")
    sizes.update(changes)
    return GuardRing(**sizes)


# refused sizes

@pytest.mark.parametrize("changes, words", [
    (dict(kind="dnwell"), ["kind = 'dnwell'", "unknown"]),
    (dict(width="0.49"), ["width = 0.49", "smallest inner width 0.5", "ptap"]),
    (dict(height="0.49"), ["height = 0.49", "smallest inner height 0.5"]),
    (dict(kind="nwell", width="0.49"), ["width = 0.49", "smallest", "nwell"]),
    (dict(kind="nwell", height="0.49"), ["height = 0.49", "smallest", "nwell"]),
    (dict(width="-2"), ["width = -2", "smallest"]),
    (dict(width="2.495"), ["width = 2.495", "10 nm grid"]),
    (dict(height="2.002"), ["height = 2.002", "off the 5 nm grid"]),
    (dict(width="wide"), ["width = 'wide'", "not a number"]),
    (dict(height="1um"), ["height = '1um'", "not a number"]),
])
def test_refused(changes, words, tmp_path):
    assert_refused(lambda: ring(**changes), words, tmp_path / "out")


def test_sweep_entry_below_the_smallest_is_refused():
    with pytest.raises(SizeError, match="width = 0.4 um is below"):
        sweep.load(CASES / "ring_too_narrow.toml")


@pytest.mark.parametrize("kind", ["ptap", "nwell"])
def test_smallest_ring_builds(kind, tmp_path):
    need("magic")
    cell = ring(kind=kind, width=um(SMALLEST_INNER[kind]), height=um(SMALLEST_INNER[kind]))
    gds = cell.build(tmp_path)
    assert gds.is_file() and gds.stat().st_size > 0
    assert (tmp_path / cell.name / f"{cell.name}.spice").is_file()


def test_smallest_ring_is_the_smallest_sweep_entry():
    rings = [cell for cell in sweep.load("cells/sweep.toml") if isinstance(cell, GuardRing)]
    for kind, smallest in SMALLEST_INNER.items():
        own = [cell for cell in rings if cell.kind == kind]
        assert min(cell.inner_width for cell in own) == smallest
        assert min(cell.inner_height for cell in own) == smallest


# built rings

@pytest.fixture(scope="module", params=["ptap", "nwell"])
def built(request, tmp_path_factory):
    need("magic")
    cell = GuardRing(f"ring_{request.param}", request.param, "2.4", "1.3")
    gds = cell.build(tmp_path_factory.mktemp("ring"))
    layout, top = read(gds)
    return cell, layout, top


@pytest.mark.parametrize("layer", ["tap", "li", "met1"])
def test_one_closed_loop(built, layer):
    cell, layout, top = built
    shapes = region(layout, top, layer)
    assert shapes.count() == 1
    polygon = next(shapes.each())
    assert polygon.holes() == 1
    outer, inner = cell.loop(layer)
    hole = list(polygon.each_point_hole(0))
    assert len(list(polygon.each_point_hull())) == 4 and len(hole) == 4
    assert polygon.bbox() == nm(outer)
    assert db.Polygon(hole).bbox() == nm(inner)


def test_contacts_on_every_side(built):
    cell, layout, top = built
    outer, inner = (nm(box) for box in cell.loop("tap"))
    sides = {
        "left": db.Box(outer.left, inner.bottom, inner.left, inner.top),
        "right": db.Box(inner.right, inner.bottom, outer.right, inner.top),
        "bottom": db.Box(inner.left, outer.bottom, inner.right, inner.bottom),
        "top": db.Box(inner.left, inner.top, inner.right, outer.top),
    }
    for name in ("licon", "mcon"):
        cuts = region(layout, top, name)
        for side, box in sides.items():
            assert (cuts & db.Region(box)).count() >= 1, f"no {name} on the {side} side"


def test_one_net_named_by_its_label(built):
    # stands in for LVS, which signoff refuses on a cell without devices
    cell, layout, top = built
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name in ("tap", "licon", "li", "mcon", "met1"):
        layers[name] = extractor.make_layer(layout.find_layer(*LAYERS[name]), name)
    text = extractor.make_text_layer(layout.find_layer(*LAYERS["met1_label"]), "text")
    for lower, upper in [("tap", "licon"), ("licon", "li"), ("li", "mcon"), ("mcon", "met1")]:
        extractor.connect(layers[lower])
        extractor.connect(layers[lower], layers[upper])
    extractor.connect(layers["met1"], text)
    extractor.extract_netlist()
    circuit = extractor.netlist().circuit_by_name(top.name)
    nets = list(circuit.each_net())
    assert [net.name for net in nets] == ["B"]


def test_port_label_on_metal1(built):
    cell, layout, top = built
    found = labels(layout, top, "met1_label")
    assert [text for text, _, _ in found] == ["B"]
    _, x, y = found[0]
    assert region(layout, top, "met1").interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))).count() == 1


def test_well_and_implant_follow_the_kind(built):
    cell, layout, top = built
    tap = region(layout, top, "tap")
    well = region(layout, top, "nwell")
    implant = "psdm" if cell.kind == "ptap" else "nsdm"
    other = "nsdm" if cell.kind == "ptap" else "psdm"
    assert (tap - region(layout, top, implant)).is_empty()
    assert region(layout, top, other).is_empty()
    if cell.kind == "ptap":
        assert well.is_empty()
    else:
        assert (tap - well).is_empty()
        inner = nm(cell.loop("met1")[1])
        assert (db.Region(inner) - well).is_empty()
        assert well.bbox() == nm(cell.well())


def test_netlist_has_one_port_and_no_device():
    lines = ring(kind="nwell").netlist().splitlines()
    body = [line for line in lines if not line.startswith("*")]
    assert body == [".subckt ring_case B", ".ends ring_case"]
