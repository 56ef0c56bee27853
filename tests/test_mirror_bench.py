import pytest

from conftest import ROOT, parse_figures, printed, run_schematic_bench
from rislay import sweep
from rislay.mirror_bench import input_current
from rislay.primitives.mirror import CascodeMirror


def mirrors():
    return [cell for cell in sweep.load(ROOT / "cells" / "sweep.toml") if isinstance(cell, CascodeMirror)]


def run_bench(folder, plants=(), extra=(), drop=None):
    return run_schematic_bench(folder, "mirror.sp", "copy_error_pct", plants=plants, extra=extra, drop=drop)


def parse(output):
    return parse_figures(output, "copy_error_pct")


def raise_output(tag, volts):
    """Hold DB volts above DA instead of at it."""
    old = f"edb_{tag} dbx_{tag} 0 da_{tag} 0 1"
    new = f"edb_{tag} dbx_{tag} dbp_{tag} da_{tag} 0 1\nvplant_{tag} dbp_{tag} 0 {volts}"
    return old, new


def test_schematic_copy_error_is_negligible(tmp_path):
    result, errors = run_bench(tmp_path)
    assert result.returncode == 0, result.stdout[-2000:]
    assert set(errors) == {cell.name for cell in mirrors()}
    assert max(errors.values()) < 1e-6


def test_raised_output_against_output_conductance(tmp_path):
    # The 1:2 nfet mirror with DB 50 mV above DA. By hand, branch B's output resistance is
    # that of its cascode fingers (gm, gmbs and gds in parallel) over its mirror fingers:
    # r = 1/g4 + 1/g2 + (gm4 + gmb4) / (g4 g2), and the copy error is 50 mV / r over 2 I(A).
    cells = mirrors()
    index, mirror = next((index, cell) for index, cell in enumerate(cells)
                         if cell.ratio == 2 and cell.units == 2 and cell.polarity == "n")
    tag = f"m{index}"
    model = mirror.mirror_unit.kind.model
    fingers = {row: [device.name.lower() for device in mirror.devices()
                     if device.name.startswith(f"{row}B")] for row in "MC"}
    assert len(fingers["M"]) == len(fingers["C"]) == mirror.units * mirror.ratio * mirror.nf

    def parameter(finger, name):
        return f"@m.x{tag}.x{finger}.m{model}[{name}]"

    names = [parameter(finger, name) for finger in fingers["M"] for name in ("gds",)]
    names += [parameter(finger, name) for finger in fingers["C"] for name in ("gm", "gmbs", "gds")]
    extra = [f"print {name}" for name in names] + [f"print i(voutb_{tag}) i(vina_{tag})"]
    result, errors = run_bench(tmp_path, plants=[raise_output(tag, "0.05")], extra=extra)
    assert result.returncode == 0, result.stdout[-2000:]
    found = printed(result.stdout, names)

    g2 = sum(found[parameter(finger, "gds")] for finger in fingers["M"])
    g4 = sum(found[parameter(finger, "gds")] for finger in fingers["C"])
    gm4 = sum(found[parameter(finger, "gm")] + found[parameter(finger, "gmbs")] for finger in fingers["C"])
    resistance = 1 / g4 + 1 / g2 + gm4 / (g4 * g2)
    hand = 100 * 0.05 / resistance / (mirror.ratio * float(input_current(mirror)))
    print(f"{mirror.name}: copy error {errors[mirror.name]:.4g} % measured, {hand:.4g} % by hand")
    assert errors[mirror.name] == pytest.approx(hand, rel=0.2)
    assert errors[mirror.name] > 1e-4

    # a higher drain draws more current: the sense of the error
    currents = printed(result.stdout, [f"i(voutb_{tag})", f"i(vina_{tag})"])
    assert currents[f"i(voutb_{tag})"] > mirror.ratio * currents[f"i(vina_{tag})"]


def test_missing_cell_prints_no_figure(tmp_path):
    first = mirrors()[0].name
    result, errors = run_bench(tmp_path, drop=first)
    assert first not in errors
    assert result.returncode != 0 or not errors


def test_garbled_figure_is_refused():
    with pytest.raises(ValueError, match="unparsed"):
        parse("cell mirror_n_min\ncopy_error_pct = \n")


def test_bench_drives_mirrors_only():
    deck = (ROOT / "benches" / "mirror.sp").read_text()
    for cell in sweep.load(ROOT / "cells" / "sweep.toml"):
        assert (f"echo cell {cell.name}\n" in deck) == isinstance(cell, CascodeMirror)
