import pytest

from conftest import ROOT, parse_figures, run_schematic_bench
from rislay import sweep
from rislay.primitives.pair import Pair


def pairs():
    return [cell for cell in sweep.load(ROOT / "cells" / "sweep.toml") if isinstance(cell, Pair)]


def run_bench(folder, plants=(), drop=None, extra=()):
    return run_schematic_bench(folder, "pair.sp", "offset_uv", plants=plants, drop=drop, extra=extra)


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


def split_tag(name):
    cells = [cell.name for cell in pairs()]
    return f"p{cells.index(name)}"


def test_split_pair_offset_from_a_tail_step_is_r_times_half_the_step(tmp_path):
    # Equal drain currents need (ita - itb) / 2 through the 0.8 Mohm bench resistor, so 50 pA
    # more in tail A moves SA by 0.8 Mohm * 25 pA = 20 uV. The inputs must then move by that
    # much again times (gmb + gds) / gm, because the body and the drain stay where they are.
    tag = split_tag("pair_nlvt_cmfb")
    device = f"@m.x{tag}.xa1_0.msky130_fd_pr__nfet_01v8_lvt"
    extra = ["op", f"let ratio = ({device}[gmbs] + {device}[gds]) / {device}[gm]",
             "echo body_ratio = $&ratio"]
    old = f"ita_{tag} sa_{tag} 0 2.5000e-5"
    result, offsets = run_bench(tmp_path, plants=[(old, f"ita_{tag} sa_{tag} 0 2.500005e-5")],
                                extra=extra)
    assert result.returncode == 0, result.stdout[-2000:]
    ratio = float(result.stdout.split("body_ratio = ")[1].split()[0])
    assert 0.05 < ratio < 0.4
    expected = 0.8e6 * 25e-12 * 1e6 * (1 + ratio)
    print(f"pair_nlvt_cmfb: offset {offsets['pair_nlvt_cmfb']:.4f} uV measured, {expected:.4f} uV by hand")
    assert offsets["pair_nlvt_cmfb"] == pytest.approx(expected, rel=0.01)


def test_planted_offset_on_a_split_pair_is_recovered(tmp_path):
    tag = split_tag("pair_n_min_split")
    result, offsets = run_bench(tmp_path, plants=[plant(tag, "b", "17e-6")])
    assert result.returncode == 0, result.stdout[-2000:]
    assert offsets["pair_n_min_split"] == pytest.approx(17, rel=0.01)
    assert offsets["pair_nlvt_cmfb"] < 1
