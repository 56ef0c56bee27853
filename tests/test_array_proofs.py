from fractions import Fraction

import pytest

from conftest import need
from rislay import proofs
from rislay.primitives.array import Array

SMALL = {"name": "array_case", "device": "nfet_01v8", "w": "0.42", "l": "0.15",
         "branches": [{"name": "A", "units": 2}, {"name": "B", "units": 3, "gate": "GB"},
                      {"name": "C", "units": 1, "diode": True, "gate": "GC", "source": "SC",
                       "matched": False}]}
CASCODE = {"name": "array_case", "device": "pfet_01v8", "w": "0.42", "l": "0.15", "cascode_l": "0.3",
           "rows": 2, "branches": [{"name": "A", "units": 2}, {"name": "B", "units": 4}],
           "cascodes": [{"name": "CA", "units": 1, "source": "DA"}, {"name": "CB", "units": 3, "source": "DB"}]}


def built(tmp_path, entry, rows=None, shapes=None):
    """Build an array in tmp_path, with its drawn rows or shapes changed, and prove it."""
    need("magic")
    array = Array.from_entry(entry)
    if rows is not None:
        array.rows_with_dummies = lambda: rows
    if shapes is not None:
        plan = array.plan

        def changed(*args):
            placements, drawn, labels, ring = plan(*args)
            return placements, shapes(drawn), labels, ring
        array.plan = changed
    gds = array.build(tmp_path)
    return proofs.prove_array("array_case", entry, proofs.extract(gds))


def failed(results):
    return sorted({result.proof for result in results if not result.passed})


def test_small_array_passes_every_proof(tmp_path):
    results = built(tmp_path, SMALL)
    assert failed(results) == [], [result.line() for result in results]
    names = [result.proof for result in results]
    assert names.count("centroid") == 3
    assert {"labels", "nets", "device", "fingers", "rows", "size", "dummies", "vias", "ring"} <= set(names)
    unmatched = next(result for result in results if result.detail.startswith("C,"))
    assert "exempt" in unmatched.detail


def test_cascode_rows_pass_and_are_proved_apart(tmp_path):
    results = built(tmp_path, CASCODE)
    assert failed(results) == [], [result.line() for result in results]
    assert sum(result.proof == "size" for result in results) == 2
    assert any("CB, 3 units, an odd count" in result.detail for result in results)


# a swap of two units of different branches fails both, in either order

@pytest.mark.parametrize("row", [
    ["DUM", "A", "B", "C", "B", "A", "B", "DUM"],
    ["DUM", "B", "A", "C", "B", "B", "A", "DUM"],
])
def test_swapped_units_fail_the_centroid(row, tmp_path):
    results = built(tmp_path, SMALL, rows=[("main", row)])
    lines = [result.line() for result in results if result.proof == "centroid"]
    assert failed(results) == ["centroid"], lines
    assert any(line.startswith("FAIL centroid") and " A, 2 units" in line for line in lines)


# the odd branch's bound, computed here apart from the proof

@pytest.mark.parametrize("row", [
    ["DUM", "C", "A", "B", "B", "A", "B", "DUM"],   # B at -1/2, 1/2, 5/2 pitches: 1/2 off
    ["DUM", "B", "A", "C", "B", "A", "B", "DUM"],   # B at -5/2, 1/2, 5/2: 1/6 off
    ["DUM", "C", "A", "B", "A", "B", "B", "DUM"],   # A off as well
    ["DUM", "A", "C", "B", "B", "B", "A", "DUM"],   # B at 1/6 ... 3/2: 1/2 off
    ["DUM", "A", "C", "A", "B", "B", "B", "DUM"],   # B 3/2 off
])
def test_odd_branch_held_to_half_a_pitch(row, tmp_path):
    results = built(tmp_path, SMALL, rows=[("main", row)])
    inner = row[1:-1]
    places = {name: [Fraction(2 * index - (len(inner) - 1), 2) for index, found in enumerate(inner)
                     if found == name] for name in "AB"}
    wanted_a = sum(places["A"]) == 0
    wanted_b = abs(sum(places["B"]) / 3) <= Fraction(1, 2)
    verdict = {name: next(result.passed for result in results if result.proof == "centroid"
                          and result.detail.startswith(f"{name},")) for name in "AB"}
    assert verdict == {"A": wanted_a, "B": wanted_b}, [result.line() for result in results]


def test_missing_dummy_fails(tmp_path):
    row = ["A", "B", "C", "B", "A", "B", "DUM"]
    results = built(tmp_path, SMALL, rows=[("main", row)])
    assert "dummies" in failed(results)


def test_dummy_inside_a_row_fails(tmp_path):
    row = ["DUM", "A", "B", "C", "DUM", "B", "A", "B", "DUM"]
    results = built(tmp_path, SMALL, rows=[("main", row)])
    assert "dummies" in failed(results)


def test_missing_unit_fails_the_fingers(tmp_path):
    row = ["DUM", "A", "B", "C", "A", "B", "DUM"]
    results = built(tmp_path, SMALL, rows=[("main", row)])
    assert "fingers" in failed(results)


def test_a_lost_via2_fails_the_vias(tmp_path):
    # below the row the tracks are, from the lowest, DUM, SC, S, GC, DB and DA
    def drop_one(shapes):
        cuts = [index for index, (layer, _) in enumerate(shapes) if layer == "via2"]
        heights = sorted({shapes[index][1][1] for index in cuts})
        first = next(index for index in cuts if shapes[index][1][1] == heights[5])
        return shapes[:first] + shapes[first + 1:]
    results = built(tmp_path, SMALL, shapes=drop_one)
    lines = [result.line() for result in results if result.proof == "vias"]
    assert "vias" in failed(results), lines
    assert "A 1 and 1" not in lines[0]


def test_missing_label_fails(tmp_path):
    need("magic")
    array = Array.from_entry(SMALL)
    plan = array.plan

    def unlabelled(*args):
        placements, shapes, labels, ring = plan(*args)
        return placements, shapes, [label for label in labels if label[0] != "GB"], ring
    array.plan = unlabelled
    gds = array.build(tmp_path)
    with pytest.raises(proofs.ProofError, match="label GB is missing"):
        proofs.prove_array("array_case", SMALL, proofs.extract(gds))


def test_unusable_entry_fails(tmp_path):
    gds = Array.from_entry(SMALL).build(tmp_path)
    broken = {**SMALL, "rows": 0}
    entries = {"array_case": ("array", broken)}
    with pytest.raises(proofs.ProofError, match="sweep entry unusable"):
        proofs.prove("array_case", entries, tmp_path)
    assert gds.is_file()
