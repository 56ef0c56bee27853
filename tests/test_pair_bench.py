import re
import subprocess

import pytest

from conftest import ROOT, kit_root, need
from rislay import sweep
from rislay.primitives.pair import Pair


def pairs():
    return [cell for cell in sweep.load(ROOT / "cells" / "sweep.toml") if isinstance(cell, Pair)]


def run_bench(folder, plants=(), drop=None):
    """The pair bench in plain ngspice on the generated schematic netlists, tt, 1.8 V, 27 C."""
    need("ngspice")
    cells = sweep.load(ROOT / "cells" / "sweep.toml")
    netlists = "".join(cell.netlist() for cell in cells if cell.name != drop)
    (folder / "cells.spice").write_text(netlists)
    deck = (ROOT / "benches" / "pair.sp").read_text()
    for old, new in plants:
        assert old in deck
        deck = deck.replace(old, new)
    library = kit_root() / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    header = f".lib {library} tt\n.param vdd=1.8\n.temp 27\n.include cells.spice\n"
    title, body = deck.split("\n", 1)
    (folder / "run.sp").write_text(f"{title}\n{header}{body}")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=600)
    return result, parse(result.stdout)


def parse(output):
    found = {}
    cell = None
    for line in output.splitlines():
        if line.startswith("cell "):
            cell = line.split()[1]
        elif line.startswith("offset_uv"):
            match = re.fullmatch(r"offset_uv = (\S+)", line.strip())
            if not match or cell is None:
                raise ValueError(f"unparsed line {line!r}")
            found[cell] = float(match.group(1))
            cell = None
    return found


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
