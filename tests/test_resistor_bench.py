import re

import pytest

from conftest import ROOT, run_schematic_bench
from rislay import sweep
from rislay.primitives.resistor import Resistor

LIMIT_PCT = 0.1


def arrays():
    return [cell for cell in sweep.load(ROOT / "cells" / "sweep.toml") if isinstance(cell, Resistor)]


def parse(output):
    """{cell: ([ratio errors], {letter: ohms})} from the bench's printout."""
    found = {}
    cell = None
    for line in output.splitlines():
        if line.startswith("cell "):
            cell = line.split()[1]
            found[cell] = ([], {})
        elif line.startswith(("ratio_error_pct", "value ")):
            ratio = re.fullmatch(r"ratio_error_pct = (\S+)", line.strip())
            value = re.fullmatch(r"value ([A-D]) (\S+)", line.strip())
            if cell is None or not (ratio or value):
                raise ValueError(f"unparsed line {line!r}")
            if ratio:
                found[cell][0].append(float(ratio.group(1)))
            else:
                found[cell][1][value.group(1)] = float(value.group(2))
    return found


def run_bench(folder, cell_plants=()):
    result, _ = run_schematic_bench(folder, "resistor.sp", None, cell_plants=cell_plants)
    assert result.returncode == 0, result.stdout[-2000:]
    return parse(result.stdout)


def longer(letter, number, l_new):
    """One segment of one resistor of the CMFB array drawn longer in its netlist."""
    nodes = {"A": ("PA", "A_1"), "B": ("PB", "B_1")}[letter]
    old = f" {nodes[0]} {nodes[1]} B sky130_fd_pr__res_xhigh_po_0p35 L=13.6"
    return [(old, old.replace("L=13.6", f"L={l_new}"))]


def test_every_pair_of_every_array_is_printed(tmp_path):
    found = run_bench(tmp_path)
    assert set(found) == {cell.name for cell in arrays()}
    for cell in arrays():
        errors, values = found[cell.name]
        assert len(errors) == cell.resistors * (cell.resistors - 1) // 2, cell.name
        assert set(values) == set(cell.letters), cell.name
        assert max(errors, default=0) < 1e-6, cell.name


def test_cmfb_resistor_against_the_kit_model_by_hand(tmp_path):
    # The kit's continuous res_xhigh_po model at tt: 2000 ohm a square over the effective
    # length l - 0.0592 um and width w - 0.056 - 0.0672 (0.69 - w) um, and a head of
    # 188.2 / (weff + 1.41) ohm at each end; body tc1 -1.47e-3 and head tc1 -4.3e-4 from
    # 25 C. Eight segments of 13.6 um at 0.35 um, 27 C:
    weff = 0.35 - 0.056 - 0.0672 * (0.69 - 0.35)
    body = 2000 * (13.6 - 0.0592) / weff * (1 - 1.47e-3 * 2)
    heads = 2 * 188.2 / (weff + 1.41) * (1 - 4.3e-4 * 2)
    expected = 8 * (body + heads)
    found = run_bench(tmp_path)
    measured = found["res_xhigh_cmfb"][1]["A"]
    print(f"res_xhigh_cmfb: {measured:.0f} ohm measured, {expected:.0f} ohm by hand")
    assert measured == pytest.approx(expected, rel=0.01)
    assert found["res_xhigh_cmfb"][1]["B"] == measured


@pytest.mark.parametrize("letter", ["A", "B"])
def test_longer_segment_just_past_the_limit_fails(letter, tmp_path):
    # 0.11 um more on one of eight 13.6 um segments is 0.11 / 13.54 / 8 = 0.1016 %
    errors = run_bench(tmp_path, longer(letter, 0, "13.71"))["res_xhigh_cmfb"][0]
    assert errors == [pytest.approx(0.1016, rel=0.02)]
    assert errors[0] > LIMIT_PCT


@pytest.mark.parametrize("letter", ["A", "B"])
def test_longer_segment_just_inside_the_limit_passes(letter, tmp_path):
    errors = run_bench(tmp_path, longer(letter, 0, "13.7"))["res_xhigh_cmfb"][0]
    assert errors == [pytest.approx(0.0923, rel=0.02)]
    assert errors[0] < LIMIT_PCT


def test_missing_array_prints_no_figure(tmp_path):
    result, _ = run_schematic_bench(tmp_path, "resistor.sp", None, drop="res_xhigh_cmfb")
    assert result.returncode != 0 or "res_xhigh_cmfb" not in parse(result.stdout)


def test_garbled_lines_are_refused():
    with pytest.raises(ValueError, match="unparsed"):
        parse("cell res_xhigh_cmfb\nratio_error_pct = \n")
    with pytest.raises(ValueError, match="unparsed"):
        parse("ratio_error_pct = 0.01\n")
