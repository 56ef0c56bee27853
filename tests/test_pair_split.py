import subprocess

import pytest

from conftest import CASES, ROOT, kit_root, need, parse_figures
from rislay import proofs, sweep
from rislay.device import Geometry
from rislay.primitives.pair import PORTS, SOURCE_WIDTH, SPLIT_PORTS, TRACK_SPACE, Pair
from test_pair_layout import labels


def split(**changes):
    sizes = dict(name="pair_split", device="nfet_01v8_lvt", w="1", l="0.5", nf=2, units=2,
                 sources="split")
    sizes.update(changes)
    return Pair(**sizes)


def test_shared_source_stays_the_default():
    cell = Pair("pair_plain", "nfet_01v8_lvt", "1", "0.5")
    assert cell.sources == "shared"
    assert cell.ports == PORTS


def test_netlist_gives_each_half_its_own_source():
    cell = split(units=4, nf=3)
    assert cell.ports == SPLIT_PORTS
    assert cell.netlist().splitlines()[2] == ".subckt pair_split DA DB GA GB SA SB B DUM"
    fingers = [line.split() for line in cell.netlist().splitlines() if line.startswith("X")]
    sources = {(line[0][1], line[3]) for line in fingers}
    assert sources == {("A", "SA"), ("B", "SB"), ("D", "DUM")}
    assert sum(1 for line in fingers if line[3] == "SA") == sum(1 for line in fingers if line[3] == "SB") == 12


@pytest.mark.parametrize("changes, rows", [
    (dict(), ["DABBAD"]),
    (dict(units=4, pattern="ABBA/BAAB"), ["DABBAD", "DBAABD"]),
    (dict(device="pfet_01v8_lvt", units=4, pattern="ABBA/BAAB", ring=True), ["DABBAD", "DBAABD"]),
])
def test_split_build_passes_the_proofs(changes, rows, tmp_path):
    cell = split(**changes)
    gds = cell.build(tmp_path)
    assert set(labels(gds)) == set(SPLIT_PORTS)
    entry = {key: getattr(cell, key) for key in ("device", "w", "l", "nf", "units", "dummies",
                                                  "pattern", "ring", "sources")}
    results = proofs.prove_pair(cell.name, entry, proofs.extract(gds))
    failed = [result.line() for result in results if not result.passed]
    assert not failed
    assert f"rows {' '.join(rows)}" in next(result.detail for result in results if result.proof == "order")
    assert any(result.proof == "vias" and result.detail.startswith("SA and SB") for result in results)


def test_split_proof_fails_when_read_as_shared(tmp_path):
    cell = split()
    extraction = proofs.extract(cell.build(tmp_path))
    proofs.classify(extraction.gates, split=False)
    assert {gate.role for gate in extraction.gates} == {"D", "?"}


def test_grid_rows_mirror_about_the_gap_between_the_source_tracks():
    cell = split(device="nfet_01v8", w="0.42", l="0.15", nf=1, units=4, pattern="ABBA/BAAB")
    unit = Geometry.from_json((CASES / "units" / f"{cell.unit.key}.json").read_text())
    _, shapes, found, _ = cell.plan(unit)
    centre = next(y for text, _, (_, y) in found if text == "SB")
    axis = 2 * (centre - SOURCE_WIDTH // 2) - TRACK_SPACE
    inside = [(layer, box) for layer, box in shapes if layer in ("metal1", "via1", "metal2", "via2")]
    mirrored = {(layer, (box[0], axis - box[3], box[2], axis - box[1])) for layer, box in inside}
    assert mirrored == set(inside)


def test_cmfb_pair_source_follows_the_low_output(tmp_path):
    # At OUT = 0.55 V (1 Vpp at 1.6 V) the design review puts SA of a W/L 50/0.5 sense
    # half at 0.198 V at tt, 27 C, with 0.5 uA half tails and 0.8 Mohm between the sources.
    need("ngspice")
    cell = next(cell for cell in sweep.load(ROOT / "cells" / "sweep.toml") if cell.name == "pair_nlvt_cmfb")
    (tmp_path / "cells.spice").write_text(cell.netlist())
    library = kit_root() / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    (tmp_path / "run.sp").write_text(f"""* CMFB sense pair at the low end of the swing
.lib {library} tt
.temp 27
.include cells.spice
vdd vdd 0 1.6
vga ga 0 0.55
vgb gb 0 0.8
x1 vdd vdd ga gb sa sb 0 0 {cell.name}
r1 sa sb 0.8e6
ia sa 0 0.5u
ib sb 0 0.5u
.control
set num_threads=1
op
echo source_a = $&v(sa)
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:]
    source_a = parse_figures("cell pair_nlvt_cmfb\n" + result.stdout, "source_a")[cell.name]
    print(f"pair_nlvt_cmfb: SA {source_a:.4f} V at OUT = 0.55 V, 0.198 V in the design review")
    assert source_a == pytest.approx(0.198, abs=0.005)
