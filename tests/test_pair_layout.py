import hashlib
import tomllib

import klayout.db as db

from conftest import CASES
from rislay import proofs, sweep
from rislay.device import Geometry
from rislay.primitives.pair import PORTS, Pair
from rislay.tech import LAYERS


def labels(gds):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    found = {}
    for name in ("met1_label", "met2_label", "met3_label"):
        index = layout.find_layer(*LAYERS[name])
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                found[shape.text.string] = name
    return found


def test_every_port_is_labelled_on_metal(tmp_path):
    for device in ("nfet_01v8", "pfet_01v8_lvt"):
        cell = Pair(f"pair_{device}", device, "1", "0.5", nf=2, units=2)
        found = labels(cell.build(tmp_path))
        assert set(found) == set(PORTS)


def test_netlist_holds_every_finger_and_the_dummies():
    cell = Pair("pair_count", "nfet_01v8", "1", "0.5", nf=3, units=4, dummies=2)
    lines = [line for line in cell.netlist().splitlines() if line.startswith("X")]
    assert len(lines) == (2 * 4 + 2 * 2) * 3
    dummies = [line for line in lines if line.split()[1:4] == ["DUM", "DUM", "DUM"]]
    assert len(dummies) == 2 * 2 * 3
    assert cell.row == "DD" + "ABBAABBA" + "DD"


# one-row layout held to its digests

def geometry(cell):
    return Geometry.from_json((CASES / "units" / f"{cell.unit.key}.json").read_text())


def test_one_row_scripts_are_unchanged():
    digests = tomllib.loads((CASES / "one_row_scripts.toml").read_text())
    cells = {cell.name: cell for cell in sweep.load("cells/sweep.toml") if isinstance(cell, Pair)}
    assert digests
    for name, digest in digests.items():
        cell = cells[name]
        assert cell.pattern == "ABBA", name
        assert hashlib.sha256(cell.script(geometry(cell)).encode()).hexdigest() == digest, name


# two rows

def grid(**changes):
    sizes = dict(name="pair_grid", device="nfet_01v8", w="0.42", l="0.15", units=4,
                 pattern="ABBA/BAAB")
    sizes.update(changes)
    return Pair(**sizes)


def test_grid_plan_puts_abba_over_baab():
    cell = grid(units=8, dummies=2)
    assert cell.rows == ["DDABBAABBADD", "DDBAABBAABDD"]
    unit = geometry(cell)
    placements = cell.plan(unit)[0]
    upper = [placement for placement in placements if not placement[3]]
    lower = [placement for placement in placements if placement[3]]
    assert "".join(name[-1] for name, _, _, _ in upper) == cell.rows[0]
    assert "".join(name[-1] for name, _, _, _ in lower) == cell.rows[1]
    assert [x for _, x, _, _ in upper] == [x for _, x, _, _ in lower]
    assert {y for _, _, y, _ in upper} == {0}
    assert max(y for _, _, y, _ in lower) + unit.height < 0


def test_grid_lower_row_mirrors_the_upper_with_halves_exchanged():
    cell = grid()
    unit = geometry(cell)
    _, shapes, found, _ = cell.plan(unit)
    axis = 2 * next(y for text, _, (_, y) in found if text == "S")
    inside = [(layer, box) for layer, box in shapes if layer in ("metal1", "via1", "metal2", "via2")]
    mirrored = {(layer, (box[0], axis - box[3], box[2], axis - box[1])) for layer, box in inside}
    assert mirrored == set(inside)


def test_grid_build_reads_abba_over_baab(tmp_path):
    cell = grid()
    extraction = proofs.extract(cell.build(tmp_path))
    proofs.classify(extraction.gates, split=False)
    read = ["".join(gate.role for gate in row) for row in proofs.rows_of(extraction.gates)]
    assert read == ["DABBAD", "DBAABD"]
    assert set(labels(tmp_path / cell.name / f"{cell.name}.gds")) == set(PORTS)


def test_grid_netlist_holds_both_rows():
    cell = grid(nf=2, units=8)
    lines = [line for line in cell.netlist().splitlines() if line.startswith("X")]
    assert len(lines) == 2 * (8 + 2) * 2
    assert len({line.split()[0] for line in lines}) == len(lines)
    dummies = [line for line in lines if line.split()[1:4] == ["DUM", "DUM", "DUM"]]
    assert len(dummies) == 2 * 2 * 2
    assert "row DABBAABBAD/DBAABBAABD" in cell.netlist()
