import klayout.db as db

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
