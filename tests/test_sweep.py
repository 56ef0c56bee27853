import subprocess
import sys
import tomllib

import pytest

from conftest import CASES, ROOT
from rislay import generate, sweep
from rislay.primitives.pair import Pair
from rislay.primitives.resistor import L_MIN, Resistor
from rislay.primitives.ring import GuardRing
from rislay.primitives.shield import ShieldedRoute
from rislay.tech import SizeError, to_grid


def test_every_sweep_entry_passes_the_size_check():
    entries = tomllib.loads((ROOT / "cells" / "sweep.toml").read_text())["pair"]
    assert len(entries) >= 6
    for entry in entries:
        Pair.from_entry(entry)


def test_sweep_spans_what_the_plan_asks():
    pairs = [cell for cell in sweep.load(ROOT / "cells" / "sweep.toml") if isinstance(cell, Pair)]
    assert {cell.device for cell in pairs} >= {"nfet_01v8", "pfet_01v8_lvt"}
    assert any(cell.units == 2 and cell.unit.w == cell.unit.kind.w_min
               and cell.unit.l == cell.unit.kind.l_min for cell in pairs)
    assert max(cell.unit.w * cell.nf * cell.units for cell in pairs) >= to_grid("100", "w")
    assert len({cell.w for cell in pairs}) >= 3 and len({cell.l for cell in pairs}) >= 3


def test_one_unit_per_half_is_refused():
    with pytest.raises(SizeError, match="units = 1"):
        sweep.load(CASES / "one_unit_per_half.toml")


def test_six_units_in_two_rows_are_refused():
    with pytest.raises(SizeError, match="units = 6 per half is no multiple of 4: the ABBA/BAAB"):
        sweep.load(CASES / "grid_six_units.toml")


@pytest.mark.parametrize("case, words", [
    ("duplicate_name.toml", "appears twice"),
    ("garbled.toml", "garbled.toml"),
    ("no_such_sweep.toml", "no such sweep file"),
])
def test_bad_sweep_files_fail(case, words):
    with pytest.raises(SizeError, match=words):
        sweep.load(CASES / case)


def test_bad_sweep_fails_on_the_command_line():
    result = subprocess.run([sys.executable, "-m", "rislay", "--sweep",
                             str(CASES / "one_unit_per_half.toml"), "check"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "units = 1" in result.stderr


def test_generated_files_follow_the_sweep():
    cells = sweep.load(ROOT / "cells" / "sweep.toml")
    assert (ROOT / "signoff" / "primitives.toml").read_text() == generate.config_text(cells)
    for path, text in generate.bench_texts(cells).items():
        assert (ROOT / path).read_text() == text


def test_configuration_lists_every_cell_with_its_parasitics():
    cells = sweep.load(ROOT / "cells" / "sweep.toml")
    configuration = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    assert configuration["library"]["cells"] == [cell.name for cell in cells]
    parasitics = {entry["name"]: entry["parasitics"] for entry in configuration["cell"]}
    for cell in cells:
        assert parasitics[cell.name] == ("c" if isinstance(cell, (GuardRing, ShieldedRoute)) else "rc")


def test_bench_drives_pairs_only():
    cells = sweep.load(ROOT / "cells" / "sweep.toml")
    deck = (ROOT / "benches" / "pair.sp").read_text()
    for cell in cells:
        assert (f"echo cell {cell.name}\n" in deck) == isinstance(cell, Pair)


def test_route_bench_drives_routes_only():
    cells = sweep.load(ROOT / "cells" / "sweep.toml")
    deck = (ROOT / "benches" / "route.sp").read_text()
    for cell in cells:
        assert (f"echo cell {cell.name}\n" in deck) == isinstance(cell, ShieldedRoute)


@pytest.mark.parametrize("kind, cls", [("ring", GuardRing), ("resistor", Resistor)])
def test_names_of_one_kind(kind, cls):
    cells = [cell.name for cell in sweep.load(ROOT / "cells" / "sweep.toml") if isinstance(cell, cls)]
    result = subprocess.run([sys.executable, "-m", "rislay", "names", "--kind", kind],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0
    assert cells and result.stdout.split() == cells


def test_stale_generated_file_fails_the_check(tmp_path):
    stale = tmp_path / "primitives.toml"
    stale.write_text((ROOT / "signoff" / "primitives.toml").read_text().replace("pair_n_min", "pair_n_old"))
    result = subprocess.run([sys.executable, "-m", "rislay", "config", "--check", "--config", str(stale)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "out of date" in result.stderr


def test_unknown_cell_name_fails_the_build(tmp_path):
    result = subprocess.run([sys.executable, "-m", "rislay", "build", "pair_nokit", "--out", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "no cell named 'pair_nokit'" in result.stderr
    assert not any(tmp_path.iterdir())


def test_sweep_holds_two_row_pairs():
    grids = [cell for cell in sweep.load(ROOT / "cells" / "sweep.toml")
             if isinstance(cell, Pair) and cell.pattern == "ABBA/BAAB"]
    assert any(cell.device == "nfet_01v8" and cell.units == 4 and cell.unit.w == cell.unit.kind.w_min
               and cell.unit.l == cell.unit.kind.l_min for cell in grids)
    # gate area of one half in grid steps squared; 200 um2 is 200 * 200 * 200
    assert any(cell.device == "pfet_01v8_lvt" and cell.unit.w * cell.unit.l * cell.nf * cell.units
               >= 200 * 200 * 200 for cell in grids)
    assert any(cell.ring for cell in grids)


def test_sweep_holds_the_resistor_arrays():
    cells = [cell for cell in sweep.load(ROOT / "cells" / "sweep.toml") if isinstance(cell, Resistor)]
    assert any(cell.poly == "res_xhigh_po" and cell.w == "0.35" and cell.segment.l == L_MIN
               and cell.segments == 1 and cell.resistors == 1 for cell in cells)
    assert any(cell.poly == "res_xhigh_po" and cell.w == "0.35" and cell.l == "17.5"
               and cell.segments == 8 and cell.resistors == 2 for cell in cells)
    assert any(cell.poly == "res_high_po" and cell.resistors >= 2 for cell in cells)
    assert any(cell.resistors == 4 for cell in cells)
