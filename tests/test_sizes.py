import pytest

from conftest import assert_refused
from rislay.primitives.pair import Pair
from rislay.tech import SizeError, to_grid, um


def pair(**changes):
    sizes = dict(name="pair_case", device="nfet_01v8", w="0.42", l="0.15", nf=1, units=2)
    sizes.update(changes)
    return Pair(**sizes)


@pytest.mark.parametrize("changes, words", [
    (dict(w="0.423"), ["w = 0.423", "grid"]),
    (dict(l="0.152"), ["l = 0.152", "grid"]),
    (dict(w="0.425"), ["w = 0.425", "10 nm grid", "0.43"]),
    (dict(l="0.155"), ["l = 0.155", "10 nm grid", "0.16"]),
    (dict(w="5.01", nf=20), ["w = 5.01", "nf = 20", "100.2 um", "above 100 um"]),
    (dict(w="100.01"), ["w = 100.01", "nf = 1", "above 100 um"]),
    (dict(w="0.415"), ["w = 0.415", "minimum 0.42"]),
    (dict(l="0.145"), ["l = 0.145", "minimum 0.15"]),
    (dict(device="pfet_01v8_lvt", l="0.345"), ["l = 0.345", "minimum 0.35", "pfet_01v8_lvt"]),
    (dict(device="nfet_01v8_lvt", w="0.41"), ["w = 0.41", "minimum 0.42", "nfet_01v8_lvt"]),
    (dict(device="nfet_01v8_lvt", l="0.14"), ["l = 0.14", "minimum 0.15", "nfet_01v8_lvt"]),
    (dict(device="nfet_01v8_lvt", l="20.01"), ["l = 20.01", "models", "nfet_01v8_lvt"]),
    (dict(sources="joined"), ["sources = 'joined'", "shared, split"]),
    (dict(l="20.005"), ["l = 20.005", "models"]),
    (dict(units=3), ["units = 3", "odd"]),
    (dict(units=1), ["units = 1", "at least 2"]),
    (dict(units=2, pattern="ABBA/BAAB"), ["units = 2", "ABBA/BAAB", "multiple of 4"]),
    (dict(units=6, pattern="ABBA/BAAB"), ["units = 6", "ABBA/BAAB", "multiple of 4"]),
    (dict(units=3, pattern="ABBA/BAAB"), ["units = 3", "ABBA/BAAB", "odd"]),
    (dict(pattern="ABAB"), ["pattern = 'ABAB'", "ABBA/BAAB"]),
    (dict(device="nokit"), ["device = 'nokit'", "unknown"]),
    (dict(nf=0), ["nf = 0"]),
    (dict(w="wide"), ["w = 'wide'", "not a number"]),
])
def test_refused(changes, words, tmp_path):
    assert_refused(lambda: pair(**changes), words, tmp_path / "out")


@pytest.mark.parametrize("changes", [
    dict(w="0.43"),
    dict(l="0.16"),
    dict(w="5", nf=20),
    dict(device="pfet_01v8_lvt", l="0.35"),
    dict(device="nfet_01v8_lvt", w="0.42", l="0.15"),
    dict(device="nfet_01v8_lvt", l="20"),
    dict(sources="split"),
    dict(units=2),
    dict(units=4, pattern="ABBA/BAAB"),
    dict(l="20"),
])
def test_just_inside_builds(changes, tmp_path):
    cell = pair(**changes)
    gds = cell.build(tmp_path)
    assert gds.is_file() and gds.stat().st_size > 0
    assert (tmp_path / cell.name / f"{cell.name}.spice").is_file()


def test_grid_is_exact():
    assert to_grid("0.42", "w") == 84
    assert to_grid(1, "w") == 200
    assert um(84) == "0.42"
    assert um(200) == "1"
    assert um(1) == "0.005"
    with pytest.raises(SizeError):
        to_grid("0.4201", "w")
    with pytest.raises(SizeError):
        to_grid("nan", "w")
