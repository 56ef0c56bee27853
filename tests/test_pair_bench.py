import pytest

from conftest import ROOT, parse_figures, run_schematic_bench
from rislay import sweep
from rislay.primitives.pair import Pair


def pairs():
    return [cell for cell in sweep.load(ROOT / "cells" / "sweep.toml") if isinstance(cell, Pair)]


def run_bench(folder, plants=(), drop=None):
    return run_schematic_bench(folder, "pair.sp", "offset_uv", plants=plants, drop=drop)


def parse(output):
    return parse_figures(output, "offset_uv")


def plant(tag, side, volts):
    """Series source in one gate: the drive of that half is moved by volts."""
    sign = "0.5" if side == "a" else "-0.5"
    old = f"eg{side}_{tag} g{side}_{tag} cm vd 0 {sign}"
    new = (f"eg{side}_{tag} g{side}_{tag}_plant cm vd 0 {sign}\n"
           f"vplant_{tag} g{side}_{tag} g{side}_{tag}_plant {volts}")
    return old, new


def test_planted_offsets_are_recovered(tmp_path):
    # 37 uV on gate A of the first pair, 23 uV on gate B of a pfet pair
    cells = [cell.name for cell in pairs()]
    pfet = next(index for index, name in enumerate(cells) if name.startswith("pair_p"))
    result, offsets = run_bench(tmp_path, plants=[plant("p0", "a", "37e-6"),
                                                  plant(f"p{pfet}", "b", "23e-6")])
    assert result.returncode == 0, result.stdout[-2000:]
    assert set(offsets) == set(cells)
    assert offsets[cells[0]] == pytest.approx(37, rel=0.01)
    assert offsets[cells[pfet]] == pytest.approx(23, rel=0.01)
    for index, name in enumerate(cells):
        if index not in (0, pfet):
            assert offsets[name] < 1


def test_schematic_offset_is_below_one_microvolt(tmp_path):
    result, offsets = run_bench(tmp_path)
    assert result.returncode == 0
    assert len(offsets) == len(pairs())
    assert max(offsets.values()) < 1


def test_missing_cell_prints_no_figure(tmp_path):
    first = pairs()[0].name
    result, offsets = run_bench(tmp_path, drop=first)
    assert first not in offsets
    assert result.returncode != 0 or not offsets


def test_garbled_figure_is_refused():
    with pytest.raises(ValueError, match="unparsed"):
        parse("cell pair_n_min\noffset_uv = \n")


def test_ten_nanovolts_are_resolved(tmp_path):
    # a match this good must print as a small figure in uV, never as zero or noise
    result, offsets = run_bench(tmp_path, plants=[plant("p0", "a", "1e-8")])
    assert result.returncode == 0, result.stdout[-2000:]
    first = sweep.load(ROOT / "cells" / "sweep.toml")[0].name
    assert offsets[first] == pytest.approx(0.01, rel=0.02)
