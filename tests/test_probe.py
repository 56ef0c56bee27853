import json

import pytest

from conftest import need
from rislay.device import Unit, probe
from rislay.tech import SizeError, to_grid


def test_probe_measures_the_requested_gate(tmp_path):
    need("magic")
    unit = Unit.from_um("nfet_01v8", "1", "0.5", 2)
    geometry = probe(unit, tmp_path)
    assert len(geometry.gates) == 2
    for left, bottom, right, top in geometry.gates:
        assert (top - bottom, right - left) == (unit.w, unit.l)


@pytest.mark.parametrize("w, l, words", [
    ("0.425", "0.15", ["W 0.43 um", "requested W 0.425 um"]),
    ("1", "0.155", ["L 0.16 um", "requested W 1 um and L 0.155 um"]),
])
def test_probe_refuses_a_rounded_gate(w, l, words, tmp_path):
    need("magic")
    # built directly, past the 10 nm check, so that the generator rounds it
    unit = Unit("nfet_01v8", to_grid(w, "w"), to_grid(l, "l"), 1)
    for attempt in ("drawn", "cached"):
        with pytest.raises(SizeError) as refused:
            probe(unit, tmp_path)
        for word in words:
            assert word in str(refused.value), attempt
        assert (tmp_path / f"{unit.key}.json").is_file()


def test_cached_geometry_is_checked(tmp_path):
    need("magic")
    unit = Unit.from_um("nfet_01v8", "0.42", "0.15", 1)
    probe(unit, tmp_path)
    cache = tmp_path / f"{unit.key}.json"
    data = json.loads(cache.read_text())
    left, bottom, right, top = data["gates"][0]
    data["gates"][0] = [left, bottom, right, top + 1]
    cache.write_text(json.dumps(data))
    with pytest.raises(SizeError, match=r"W 0.425 um and L 0.15 um for the requested W 0.42 um"):
        probe(unit, tmp_path)
