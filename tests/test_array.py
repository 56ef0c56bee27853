import tomllib
from fractions import Fraction

import pytest

from conftest import CASES, ROOT, assert_refused
from rislay import array_request, sweep
from rislay.device import Geometry
from rislay.primitives.array import Array, arrange, offsets, row_lengths
from rislay.tech import SizeError

SIZES = ROOT / "design" / "ota_fc" / "sizes.toml"
REFUSED = tomllib.loads((CASES / "array_refused.toml").read_text())["case"]


def entry(**changes):
    sizes = {"name": "array_case", "device": "nfet_01v8", "w": "0.42", "l": "0.15",
             "branches": [{"name": "A", "units": 2}, {"name": "B", "units": 4}]}
    sizes.update(changes)
    return sizes


def geometry(key):
    return Geometry.from_json((CASES / "units" / f"{key}.json").read_text())


# refused sizes

@pytest.mark.parametrize("case", REFUSED, ids=[case["name"] for case in REFUSED])
def test_refused(case, tmp_path):
    changes = {key: value for key, value in case.items() if key not in ("name", "words")}
    assert_refused(lambda: Array.from_entry(entry(**changes)), case["words"], tmp_path / "out")


def test_sizes_file_missing(tmp_path):
    with pytest.raises(SizeError, match="no sizes file"):
        Array.from_entry({"name": "array_case", "sizes": str(tmp_path / "nothing.toml"),
                          "branches": ["MTAIL"]})


def test_sizes_file_garbled(tmp_path):
    garbled = tmp_path / "sizes.toml"
    garbled.write_text("[[device]\nname = ")
    with pytest.raises(SizeError, match="sizes.toml"):
        Array.from_entry({"name": "array_case", "sizes": str(garbled), "branches": ["MTAIL"]})


@pytest.mark.parametrize("branches, words", [
    (["MTAIL", "MNONE"], "'MNONE' is no device"),
    (["MTAIL", "MSINKP"], "not of one unit"),
    (["MTOPP", "MTCP"], "not of one unit"),
    ([], "must be a list"),
])
def test_sizes_branches_refused(branches, words):
    with pytest.raises(SizeError, match=words):
        Array.from_entry({"name": "array_case", "sizes": str(SIZES), "branches": branches})


def test_sizes_mixed_bodies(tmp_path):
    text = SIZES.read_text().replace('name = "MFIX"\nrole = "fixed source"\nmodel = "sky130_fd_pr__pfet_01v8"\nw = 2\nl = 8\nnf = 1\ncount = 28\nd = "CMFB"\ng = "VBP"\ns = "VDD"\nb = "VDD"',
                                     'name = "MFIX"\nrole = "fixed source"\nmodel = "sky130_fd_pr__pfet_01v8"\nw = 2\nl = 8\nnf = 1\ncount = 28\nd = "CMFB"\ng = "VBP"\ns = "VDD"\nb = "TAIL"')
    assert text != SIZES.read_text()
    changed = tmp_path / "sizes.toml"
    changed.write_text(text)
    with pytest.raises(SizeError, match="bodies"):
        Array.from_entry({"name": "array_case", "sizes": str(changed), "branches": ["MTAIL", "MFIX"]})


def test_sizes_unmatched_must_be_a_branch():
    with pytest.raises(SizeError, match="'MVCN' is no branch"):
        Array.from_entry({"name": "array_case", "sizes": str(SIZES), "branches": ["MTAIL"],
                          "unmatched": ["MVCN"]})


def test_sizes_entry_may_not_give_the_unit():
    with pytest.raises(SizeError, match="w comes from the sizes file"):
        Array.from_entry({"name": "array_case", "sizes": str(SIZES), "branches": ["MTAIL"], "w": "2"})


# the centroid bound, just inside and just past

def test_odd_branches_up_to_half_a_pitch_are_taken():
    # four branches of three in one row of twelve: lone units at 0.5 and 1.5 pitches from
    # the centre, the outer two exactly half a pitch off
    branches = [{"name": name, "units": 3, "drain": f"D{name}"} for name in "ABCD"]
    array = Array.from_entry(entry(branches=branches))
    worst = max(abs(value) for branch in branches for value in offsets(array.grid, branch["name"]))
    assert worst == 1


def test_odd_branch_past_half_a_pitch_is_refused(tmp_path):
    # a fifth branch of three finds no place within half a pitch
    branches = [{"name": name, "units": 3} for name in "ABCDE"]
    assert_refused(lambda: Array.from_entry(entry(branches=branches)),
                   ["branch", "more than half a pitch"], tmp_path / "out")


def test_unmatched_branch_may_sit_anywhere():
    # in a row of fifteen only three lone units fit within half a pitch
    branches = [{"name": name, "units": 3} for name in "ABC"]
    branches += [{"name": name, "units": 3, "matched": False} for name in "DE"]
    array = Array.from_entry(entry(branches=branches))
    assert min(max(abs(value) for value in offsets(array.grid, name)) for name in "DE") > 1


def test_a_second_row_takes_what_one_row_refuses():
    branches = [{"name": name, "units": 3} for name in "ABCDE"]
    Array.from_entry(entry(branches=branches, rows=3))


# placement

@pytest.mark.parametrize("total, rows, lengths", [
    (6, 1, [6]), (12, 2, [6, 6]), (10, 3, [3, 4, 3]), (11, 3, [4, 3, 4]), (64, 5, [13, 13, 12, 13, 13]),
    (13, 5, [2, 3, 3, 3, 2]), (64, 6, [10, 11, 11, 11, 11, 10]),
])
def test_row_lengths_mirror(total, rows, lengths):
    assert row_lengths(total, rows) == lengths


@pytest.mark.parametrize("branches, rows", [
    ([("A", 2, True), ("B", 4, True)], 1),
    ([("A", 3, True), ("B", 3, True), ("C", 1, False)], 1),
    ([("A", 176, True), ("B", 28, True), ("C", 28, True), ("D", 22, True), ("E", 16, True), ("F", 2, True)], 8),
    ([("A", 21, True), ("B", 21, True)] + [(f"C{n}", 3, True) for n in range(7)] + [("V", 1, False)], 5),
    ([("A", 5, True), ("B", 7, True), ("C", 1, False)], 3),
])
def test_every_unit_placed_and_even_branches_centred(branches, rows):
    grid = arrange(branches, rows)
    flat = [name for row in grid for name in row]
    for name, units, matched in branches:
        assert flat.count(name) == units
        dx, dy = offsets(grid, name)
        if units % 2 == 0:
            assert dx == dy == 0, name
        elif matched:
            assert abs(dx) <= 1 and abs(dy) <= 1, name
    # point symmetry: each place and its mirror hold one branch, but for lone units
    lone = sum(units % 2 for _, units, _ in branches)
    unlike = sum(grid[row][index] != grid[len(grid) - 1 - row][len(grid[row]) - 1 - index]
                 for row in range(len(grid)) for index in range(len(grid[row])))
    assert unlike <= lone


def test_the_ota_sinks_worst_offset():
    array = Array.from_entry({"name": "array_case", "sizes": str(SIZES), "rows": 5,
                              "branches": ["MSINKP", "MSINKN", "MREF", "MHT1A", "MHT1B", "MHT2A",
                                           "MHT2B", "MBPN", "MBCN", "MVCN"], "unmatched": ["MVCN"]})
    worst = max(abs(value) / 2 for branch in array.main if branch["matched"]
                for value in offsets(array.grid, branch["name"]))
    assert worst == Fraction(1, 3)


# the OTA's arrays, from its sizes

def test_ota_arrays_hold_every_device_of_their_unit():
    sizes = {device["name"]: device for device in tomllib.loads(SIZES.read_text())["device"]}
    arrays = [cell for cell in sweep.load(ROOT / "cells" / "sweep.toml")
              if isinstance(cell, Array) and cell.name.startswith("array_ota_")]
    assert len(arrays) == 4
    placed = {}
    for array in arrays:
        for branch in array.branches:
            device = sizes[branch["name"]]
            placed[branch["name"]] = array.name
            assert branch["units"] == device["count"]
            assert (branch["drain"], branch["gate"], branch["source"]) == (device["d"], device["g"], device["s"])
            assert branch["diode"] == (device["d"] == device["g"])
            unit = array.unit if branch["row"] == "main" else array.cascode_unit
            assert unit.kind.model == device["model"]
    # every device but the input pair and the CMFB sense pairs sits in an array
    others = {name for name, device in sizes.items() if device["role"] not in ("input",)
              and not device["role"].startswith("CMFB sense")}
    assert others == set(placed)


# the plan, from cached unit geometry

def test_plan_labels_every_port_on_a_track_and_centres_the_rows():
    array = Array.from_entry(entry(w="1", l="0.5", nf=2, rows=2,
                                   branches=[{"name": "A", "units": 2, "diode": True},
                                             {"name": "B", "units": 6, "source": "SB"}]))
    placements, shapes, labels, ring = array.plan(geometry("nfet_01v8_w200_l100_nf2"))
    assert [label[0] for label in labels] == list(array.ports)
    tracks = [box for layer, box in shapes if layer == "metal3"]
    for net, layer, (x, y) in labels:
        if net == "B":
            continue
        assert layer == "metal3"
        assert any(x1 <= x <= x2 and y1 <= y <= y2 for x1, y1, x2, y2 in tracks), net
    width = geometry("nfet_01v8_w200_l100_nf2").width
    by_row = {}
    for _, _, x, y in placements:
        by_row.setdefault(y, []).append(2 * x + width)
    middles = {min(row) + max(row) for row in by_row.values()}
    assert len(middles) == 1
    stubs = [box for layer, box in shapes if layer == "metal2"]
    assert sum(layer == "via2" for layer, _ in shapes) == len(stubs) == len(placements) * 4


def test_netlist_devices_and_ports():
    array = Array.from_entry(entry(branches=[{"name": "A", "units": 2}, {"name": "B", "units": 3, "gate": "GB"},
                                             {"name": "C", "units": 1, "diode": True, "gate": "GC",
                                              "matched": False}]))
    text = array.netlist()
    assert ".subckt array_case DA DB GC G GB S B DUM" in text
    lines = [line for line in text.splitlines() if line.startswith("X")]
    assert len(lines) == 6 + 2
    assert sum(" GC GC S B " in line for line in lines) == 1
    assert sum(line.startswith("XDUM") and " DUM DUM DUM B " in line for line in lines) == 2


def test_request_ports_order():
    request = array_request.read(entry(cascode_l="0.5", cascodes=[{"name": "CA", "units": 2, "source": "DA"},
                                                                   {"name": "CB", "units": 4, "source": "DB"}]))
    assert array_request.ports(request) == ("DA", "DB", "G", "S", "DCA", "DCB", "GC", "B", "DUM")
