import pytest

from conftest import assert_refused, labels, need, read, region
from rislay import proofs, sweep
from rislay.primitives.mirror import PORTS, CascodeMirror
from rislay.tech import SizeError, to_grid


def mirror(**changes):
    sizes = dict(name="mirror_case", device="nfet_01v8", w="0.42", l="0.15", units=2)
    sizes.update(changes)
    return CascodeMirror(**sizes)


# refused sizes

@pytest.mark.parametrize("changes, words", [
    (dict(device="pfet_01v8_lvt"), ["device = 'pfet_01v8_lvt'", "mirror", "nfet_01v8 and pfet_01v8"]),
    (dict(device="nokit"), ["device = 'nokit'", "mirror"]),
    (dict(ratio=0), ["ratio = 0", "at least 1"]),
    (dict(ratio=1.5), ["ratio = 1.5", "whole number"]),
    (dict(ratio=True), ["ratio = True", "whole number"]),
    (dict(ratio="2"), ["ratio = '2'", "whole number"]),
    (dict(units=0), ["units = 0", "at least 1"]),
    (dict(units=1, ratio=1), ["units = 1", "ratio = 1", "1 A and 1 B", "palindrome"]),
    (dict(units=3, ratio=1), ["units = 3", "ratio = 1", "palindrome"]),
    (dict(units=1, ratio=3), ["units = 1", "ratio = 3", "1 A and 3 B", "palindrome"]),
    (dict(cascode_l="0.155"), ["cascode_l = 0.155", "10 nm grid", "0.16"]),
    (dict(cascode_l="0.152"), ["cascode_l = 0.152", "5 nm grid"]),
    (dict(cascode_l="20.01"), ["cascode_l = 20.01", "above 20 um", "models"]),
    (dict(cascode_l="0.14"), ["cascode_l = 0.14", "minimum 0.15"]),
    (dict(cascode_l="long"), ["cascode_l = 'long'", "not a number"]),
    (dict(l="20.01"), ["l = 20.01", "models"]),
    (dict(w="5.01", nf=20), ["w = 5.01", "nf = 20", "above 100 um"]),
    (dict(dummies=0), ["dummies = 0", "at least 1"]),
    (dict(ring="yes"), ["ring = 'yes'"]),
    (dict(name="mirror case"), ["name = 'mirror case'"]),
])
def test_refused(changes, words, tmp_path):
    assert_refused(lambda: mirror(**changes), words, tmp_path / "out")


@pytest.mark.parametrize("changes", [
    dict(device="pfet_01v8"),
    dict(ratio=1),
    dict(units=1, ratio=2),
    dict(units=2, ratio=3),
    dict(cascode_l="0.16"),
    dict(cascode_l="20"),
])
def test_just_inside_builds(changes, tmp_path):
    need("magic")
    cell = mirror(**changes)
    gds = cell.build(tmp_path)
    assert gds.is_file() and gds.stat().st_size > 0
    assert (tmp_path / cell.name / f"{cell.name}.spice").is_file()


def test_unknown_sweep_key_is_refused():
    with pytest.raises(SizeError, match="unknown key 'pattern'"):
        CascodeMirror.from_entry(dict(name="mirror_case", device="nfet_01v8", w="1", l="1",
                                      pattern="ABBA"))


def test_cascode_length_defaults_to_the_mirror_length():
    cell = mirror(l="0.5")
    assert cell.cascode_l == "0.5"
    assert cell.cascode_unit.l == cell.mirror_unit.l == to_grid("0.5", "l")


# netlist

def test_netlist_holds_both_rows_and_the_dummies():
    cell = mirror(w="1", l="2", cascode_l="0.5", nf=3, units=2, ratio=2, dummies=2)
    assert cell.row == "DD" + "BABBAB" + "DD"
    lines = cell.netlist().splitlines()
    assert ".subckt mirror_case DA DB XA XB G GC S B DUM" in lines
    devices = [line.split() for line in lines if line.startswith("X")]
    assert len(devices) == 2 * 10 * 3
    terminals = [tuple(device[1:5]) for device in devices]
    assert terminals.count(("XA", "G", "S", "B")) == 2 * 3
    assert terminals.count(("XB", "G", "S", "B")) == 4 * 3
    assert terminals.count(("DA", "GC", "XA", "B")) == 2 * 3
    assert terminals.count(("DB", "GC", "XB", "B")) == 4 * 3
    assert terminals.count(("DUM", "DUM", "DUM", "B")) == 2 * 4 * 3
    mirror_lengths = {device[7] for device in devices if device[2] == "G"}
    cascode_lengths = {device[7] for device in devices if device[2] == "GC"}
    assert mirror_lengths == {"L=2"} and cascode_lengths == {"L=0.5"}


# built layouts

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """A 1:2 mirror of each device with a shorter cascode, and an nfet one in a ring."""
    need("magic")
    out = tmp_path_factory.mktemp("mirrors")
    cells = [mirror(name="mirror_n", w="1", l="0.5", cascode_l="0.15", nf=2, units=1, ratio=2),
             mirror(name="mirror_p", device="pfet_01v8", w="1", l="0.5", cascode_l="0.15", nf=2,
                    units=1, ratio=2),
             mirror(name="mirror_n_ring", ring=True)]
    return {cell.name: (cell, cell.build(out)) for cell in cells}


def test_every_port_is_labelled_on_metal(built):
    for cell, gds in built.values():
        layout, top = read(gds)
        found = {text for name in ("met1_label", "met2_label", "met3_label")
                 for text, _, _ in labels(layout, top, name)}
        assert found == set(PORTS), cell.name


def test_cascode_units_sit_exactly_above_the_mirror_units(built):
    for cell, gds in built.values():
        gates = proofs.extract(gds).gates
        rows = proofs.rows_of(gates)[::-1]  # mirror row first
        assert len(rows) == 2, cell.name
        centres = []
        for row in rows:
            units = [row[start:start + cell.nf] for start in range(0, len(row), cell.nf)]
            centres.append([unit[0].box.left + unit[-1].box.right for unit in units])
        assert centres[0] == centres[1], cell.name
        assert rows[0][0].box.width() == to_grid(cell.l, "l") * 5


def test_well_and_taps_follow_the_device(built):
    for cell, gds in built.values():
        layout, top = read(gds)
        well = region(layout, top, "nwell")
        tap = region(layout, top, "tap")
        body, other = ("psdm", "nsdm") if cell.polarity == "n" else ("nsdm", "psdm")
        if cell.polarity == "n":
            assert well.is_empty(), cell.name
        else:
            assert (region(layout, top, "diff") - well).is_empty(), cell.name
            assert (tap - well).is_empty(), cell.name
        assert (tap - region(layout, top, body)).is_empty(), cell.name
        assert (tap & region(layout, top, other)).is_empty(), cell.name
        # a tap strip above and below the rows, or one closed ring
        assert tap.count() == (1 if cell.ring else 2), cell.name


def test_built_mirrors_pass_their_proofs(built):
    for cell, gds in built.values():
        entry = dict(device=cell.device, w=cell.w, l=cell.l, cascode_l=cell.cascode_l, nf=cell.nf,
                     units=cell.units, ratio=cell.ratio, ring=cell.ring)
        results = proofs.prove_mirror(cell.name, entry, proofs.extract(gds))
        assert all(result.passed for result in results), [result.line() for result in results]


# the sweep

def mirrors():
    return [cell for cell in sweep.load("cells/sweep.toml") if isinstance(cell, CascodeMirror)]


def test_sweep_spans_what_the_mirror_needs():
    cells = mirrors()
    assert 8 <= len(cells) <= 11
    for device in ("nfet_01v8", "pfet_01v8"):
        of_device = [cell for cell in cells if cell.device == device]
        assert any(len(cell.order) == 3 and cell.mirror_unit.w == cell.mirror_unit.kind.w_min
                   and cell.mirror_unit.l == cell.mirror_unit.kind.l_min for cell in of_device)
        assert {1, 2} <= {cell.ratio for cell in of_device}
        assert any(cell.ring for cell in of_device)
    assert any(cell.mirror_unit.l == to_grid("20", "l") for cell in cells)
    assert any(cell.cascode_l != cell.l for cell in cells)
