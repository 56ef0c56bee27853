import sys
import tomllib

import pytest

from conftest import ROOT, need
from rislay.place import Placed, read_cell
from rislay.primitives.array import Array
from rislay.route import CONTACT, PAD, via_stack
from rislay.tech import SizeError, to_grid

sys.path.insert(0, str(ROOT / "design" / "ota_fc"))
import layout  # noqa: E402

SMALL = {"name": "array_case", "device": "nfet_01v8", "w": "0.42", "l": "0.15",
         "branches": [{"name": "A", "units": 2}, {"name": "B", "units": 2, "gate": "GB"}]}


# reading a built cell's ports

@pytest.fixture(scope="module")
def small(tmp_path_factory):
    need("magic")
    return read_cell(Array.from_entry(SMALL).build(tmp_path_factory.mktemp("cell")))


def test_array_ports_are_its_columns(small):
    assert set(small.ports) == {"DA", "DB", "G", "GB", "S", "B", "DUM"}
    for name in ("DA", "DB", "G", "GB", "S", "DUM"):
        port = small.ports[name]
        assert port.layer == 4
        assert port.box[2] - port.box[0] == to_grid("0.5", "column")
    columns = sorted(small.ports[name].box[0] for name in ("DA", "DB", "G", "GB", "S", "DUM"))
    assert len(set(columns)) == 6


def test_ring_port_is_its_top_side(small):
    ring = small.ports["B"]
    assert ring.layer == 1 and ring.rectangle
    assert ring.box[0] <= ring.point[0] <= ring.box[2]
    assert ring.box[3] <= small.bbox[3]
    assert small.bbox[3] - ring.box[3] < to_grid("0.5", "edge")


def test_placed_port_moves_with_the_cell(small):
    placed = Placed(small, 1000, -400, {})
    moved = placed.port("DA")
    original = small.ports["DA"]
    assert placed.box[:2] == (1000, -400)
    assert moved.box[0] - original.box[0] == 1000 - small.bbox[0]
    assert moved.box[1] - original.box[1] == -400 - small.bbox[1]


def test_missing_gds_is_refused(tmp_path):
    with pytest.raises(SizeError, match="no GDS"):
        read_cell(tmp_path / "none.gds")


def test_off_grid_cell_is_refused(tmp_path):
    import klayout.db as db

    gds = tmp_path / "off.gds"
    cell = db.Layout()
    cell.dbu = 0.001
    top = cell.create_cell("off")
    top.shapes(cell.layer(68, 20)).insert(db.Box(0, 0, 1002, 500))
    cell.write(str(gds))
    with pytest.raises(SizeError, match="off the 5 nm grid"):
        read_cell(gds)


# via stacks

def test_via_stack_from_metal_1_to_metal_4():
    shapes = via_stack(0, 0, 1, 4)
    assert [layer for layer, _ in shapes] == ["via1", "metal2", "via2", "metal3", "via3"]
    for layer, box in shapes:
        size = PAD if layer.startswith("metal") else CONTACT[int(layer[-1])]
        assert (box[2] - box[0], box[3] - box[1]) == (size, size)
        assert box[0] + box[2] == 0 and box[1] + box[3] == 0


def test_one_level_has_no_pad():
    assert [layer for layer, _ in via_stack(5, 5, 3, 4)] == ["via3"]


# the OTA's blocks against its sizes

@pytest.fixture(scope="module")
def tiers():
    return layout.blocks(layout.load())


def test_every_device_is_in_one_block_on_its_own_nets(tiers):
    sizes = tomllib.loads(layout.SIZES.read_text())
    found = {}
    for tier in tiers:
        for block, nets in tier:
            if isinstance(block, Array):
                for branch in block.branches:
                    found[branch["name"]] = {nets.get(branch[key], branch[key]) for key in ("drain", "gate", "source")}
            elif hasattr(block, "split"):
                sources = ("SA", "SB") if block.split else ("S", "S")
                found.setdefault(block.name, []).append(
                    [{nets["DA"], nets["GA"], nets[sources[0]]}, {nets["DB"], nets["GB"], nets[sources[1]]}])
    for device in sizes["device"]:
        terminals = {device["d"], device["g"], device["s"]}
        if device["name"] in found:
            assert found[device["name"]] == terminals, device["name"]
        else:
            halves = [half for pairs in found.values() if isinstance(pairs, list) for pair in pairs for half in pair]
            assert terminals in halves, device["name"]


def test_bussed_nets_join_two_blocks_or_a_port(tiers):
    nets = layout.bussed(tiers)
    assert "XP" not in nets and "XN" not in nets
    assert {"VDD", "VSS", "OUTP", "OUTN", "IREF", "FP", "FN", "TAIL", "VCN", "VBP", "VCP"} <= nets
    assert not {"INP", "INN"} & nets
