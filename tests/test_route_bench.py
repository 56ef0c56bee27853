import math
import re
import subprocess

import pytest

from conftest import ROOT, kit_root, need
from rislay import magic, sweep
from rislay.primitives.shield import ShieldedRoute
from rislay.tech import to_grid

TECH = ("sky130A", "libs.tech", "magic", "sky130A.tech")

# Capacitance tables of the kit's Magic tech file (aF/um2 and aF/um), metal 3 over metal 2
AREA_M3_M2 = 86.19          # defaultoverlap allm3 metal3 allm2 metal2
FRINGE_M3_M2 = 69.85        # defaultsideoverlap allm3 metal3 allm2 metal2
SIDEWALL_M3 = 74.0          # defaultsidewall allm3 metal3, over the spacing plus 0.40 um
SIDEWALL_OFFSET = 0.40
PERIMETER_M3 = 40.99        # defaultperimeter allm3 metal3, to substrate
GAP_M3_M2 = 2.7861 - (2.0061 + 0.36)    # metal 3 bottom above metal 2 top, from its heights


def routes():
    return [cell for cell in sweep.load(ROOT / "cells" / "sweep.toml") if isinstance(cell, ShieldedRoute)]


def extract(cell, out):
    """Capacitance-only netlist of a built route, by Magic, with the substrate on ground."""
    gds = cell.build(out)
    script = (f"drc off\ngds read {gds.name}\nload {cell.name}\nselect top cell\n"
              "extract do local\nextract no resistance\nextract all\n"
              "ext2spice lvs\next2spice cthresh 0\next2spice -o extracted.spice\nquit -noprompt\n")
    (gds.parent / "extract.tcl").write_text(script)
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magic.magicrc()),
                             "extract.tcl"], cwd=gds.parent, capture_output=True, text=True, timeout=300)
    netlist = gds.parent / "extracted.spice"
    assert result.returncode == 0 and netlist.is_file(), result.stdout[-2000:]
    # Magic leaves the substrate as node VSUBS; the bench counts what ends there as
    # unshielded only when it reaches ground, as signoff's extraction does
    text, count = re.subn(r"\bVSUBS\b", "0", netlist.read_text())
    assert count, "no capacitance to substrate in the extracted netlist"
    return text


def capacitances(netlist):
    """{frozenset of two nodes: aF} from an extracted netlist."""
    found = {}
    for line in netlist.splitlines():
        if line.startswith("C"):
            _, first, second, value = line.split()[:4]
            match = re.fullmatch(r"([0-9.eE+-]+)f", value)
            assert match, line
            key = frozenset((first, second))
            found[key] = found.get(key, 0) + float(match.group(1)) * 1e3
    return found


def run_bench(folder, netlists):
    need("ngspice")
    deck = (ROOT / "benches" / "route.sp").read_text()
    title, body = deck.split("\n", 1)
    header = ".param vdd=1.8\n.temp 27\n" + "".join(netlists.values())
    (folder / "run.sp").write_text(f"{title}\n{header}{body}")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=300)
    return result, parse(result.stdout, list(netlists))


def parse(output, cells):
    """shield_fraction of every cell; a garbled, orphaned or missing figure fails."""
    found = {}
    cell = None
    for line in output.splitlines():
        if line.startswith("cell "):
            if cell is not None:
                raise ValueError(f"cell {cell} printed no shield_fraction")
            cell = line.split()[1]
        elif line.startswith("shield_fraction"):
            match = re.fullmatch(r"shield_fraction = (\S+)", line.strip())
            if not match or cell is None:
                raise ValueError(f"unparsed line {line!r}")
            value = float(match.group(1))
            if not math.isfinite(value):
                raise ValueError(f"unparsed line {line!r}")
            found[cell] = value
            cell = None
    missing = [name for name in cells if name not in found]
    if missing:
        raise ValueError(f"no shield_fraction for {missing[0]}")
    return found


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    need("magic")
    out = tmp_path_factory.mktemp("routes")
    return {cell.name: extract(cell, out) for cell in routes()}


def test_every_route_meets_the_row(extracted, tmp_path):
    result, fractions = run_bench(tmp_path, extracted)
    assert result.returncode == 0, result.stdout[-2000:]
    assert set(fractions) == {cell.name for cell in routes()}
    assert min(fractions.values()) >= 0.90


def test_fraction_is_the_share_of_capacitance(extracted, tmp_path):
    _, fractions = run_bench(tmp_path, extracted)
    for name, netlist in extracted.items():
        caps = capacitances(netlist)
        to_shield = caps[frozenset(("SIG", "SHIELD"))]
        to_ground = caps.get(frozenset(("SIG", "0")), 0)
        assert fractions[name] == pytest.approx(to_shield / (to_shield + to_ground), rel=1e-5), name


def hand(cell):
    """SIG to SHIELD and SIG to substrate of a straight metal 3 route, in aF, by hand."""
    width, space = float(cell.width), float(cell.space)
    length = cell.route.length() / to_grid("1", "um")
    # Each edge couples sideways to its shield wire and fringes down onto the plate in
    # the gap. The fringe that reaches the plate before the shield wire is the share of
    # a quarter plane that the gap spans, seen from the gap height above the plate.
    side = SIDEWALL_M3 / (space + SIDEWALL_OFFSET)
    fringe = FRINGE_M3_M2 * 2 / math.pi * math.atan(space / GAP_M3_M2)
    to_shield = length * (AREA_M3_M2 * width + 2 * side + 2 * fringe)
    # only the two open ends see the substrate
    to_substrate = 2 * width * PERIMETER_M3
    return to_shield, to_substrate


def test_tables_are_the_kit_s(tmp_path):
    text = " ".join((kit_root().joinpath(*TECH)).read_text().split())
    for line in (f"defaultoverlap allm3 metal3 allm2 metal2 {AREA_M3_M2}",
                 f"defaultsideoverlap allm3 metal3 allm2 metal2 {FRINGE_M3_M2}",
                 f"defaultsidewall allm3 metal3 {SIDEWALL_M3} {SIDEWALL_OFFSET:.2f}",
                 f"defaultperimeter allm3 metal3 {PERIMETER_M3}",
                 "height allm2 2.0061 0.36", "height allm3 2.7861 0.845"):
        assert line in text, line


def test_straight_route_against_hand_calculation(extracted, tmp_path):
    # route_m3_straight: 0.3 um at 0.3 um over 20 um gives 5849 aF by hand, 5595 aF
    # extracted, and 24.6 aF to substrate both ways
    cell = next(cell for cell in routes() if cell.name == "route_m3_straight")
    to_shield, to_substrate = hand(cell)
    caps = capacitances(extracted[cell.name])
    assert caps[frozenset(("SIG", "SHIELD"))] == pytest.approx(to_shield, rel=0.3)
    assert caps[frozenset(("SIG", "0"))] == pytest.approx(to_substrate, rel=0.3)

    _, fractions = run_bench(tmp_path, extracted)
    by_hand = to_shield / (to_shield + to_substrate)
    assert fractions[cell.name] == pytest.approx(by_hand, abs=0.01)
    assert 1 - fractions[cell.name] == pytest.approx(1 - by_hand, rel=0.3)


def test_route_without_plate_reads_clearly_lower(extracted, tmp_path, monkeypatch):
    # The copy keeps a plate strip under each shield wire, joined across the start of
    # the route, so both wires stay stitched to SHIELD and only the plate under the
    # signal and the gaps is gone.
    cell = next(cell for cell in routes() if cell.name == "route_m3_straight")
    assert cell.route.points[0] == (0, 0) and not cell.route.turns

    def plate(self):
        outer = self.w // 2 + self.s + self.sw
        return [box for wire in self.shields() for box in wire] + [(0, -outer, to_grid("0.3", "bar"), outer)]

    monkeypatch.setattr(ShieldedRoute, "plate", plate)
    copy = extract(cell, tmp_path / "copy")
    _, plated = run_bench(tmp_path, extracted)
    _, bare = run_bench(tmp_path, {**extracted, cell.name: copy})
    print(f"{cell.name}: shield_fraction {plated[cell.name]:.4f} with the plate, "
          f"{bare[cell.name]:.4f} without")
    assert bare[cell.name] < plated[cell.name] - 0.02
    assert 1 - bare[cell.name] > 4 * (1 - plated[cell.name])


def test_missing_route_fails(extracted, tmp_path):
    first = routes()[0].name
    netlists = {name: text for name, text in extracted.items() if name != first}
    with pytest.raises(ValueError, match="no shield_fraction"):
        run_bench(tmp_path, {first: "", **netlists})


@pytest.mark.parametrize("output, words", [
    ("cell route_a\nshield_fraction = \n", "unparsed"),
    ("cell route_a\nshield_fraction = nan\n", "unparsed"),
    ("cell route_a\nshield_fraction = 0.99x\n", "could not convert|unparsed"),
    ("shield_fraction = 0.99\n", "unparsed"),
    ("cell route_a\ncell route_b\nshield_fraction = 0.99\n", "route_a printed no"),
    ("cell route_b\nshield_fraction = 0.99\n", "no shield_fraction for route_a"),
])
def test_garbled_output_is_refused(output, words):
    with pytest.raises(ValueError, match=words):
        parse(output, ["route_a", "route_b"])
