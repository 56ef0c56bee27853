import contextlib
import dataclasses
import re
import subprocess

import pytest

from conftest import ROOT, kit_root, need, parse_figures, printed, run_schematic_bench
from rislay import array_bench, generate, sweep
from rislay.array_bench import unit_current
from rislay.primitives.array import Array

DECK = ROOT / "benches" / "array.sp"


def arrays():
    # Load from the root, because the OTA's arrays name their sizes file relative to it and
    # the parameters below are read at collection.
    with contextlib.chdir(ROOT):
        return [cell for cell in sweep.load(ROOT / "cells" / "sweep.toml") if isinstance(cell, Array)]


def array(name):
    return next(cell for cell in arrays() if cell.name == name)


def run_bench(folder, plants=(), extra=(), drop=None, cell_plants=()):
    folder.mkdir(parents=True, exist_ok=True)
    return run_schematic_bench(folder, "array.sp", "copy_error_pct", plants=plants, extra=extra,
                               drop=drop, cell_plants=cell_plants)


def parse(output):
    return parse_figures(output, "copy_error_pct")


def section(output, cell):
    """The lines that the deck echoes for one cell."""
    return output.split(f"cell {cell}\n", 1)[1].split("\ncell ", 1)[0]


def branch_errors(output, cell):
    return {name: float(value) for name, value in
            re.findall(r"^branch (\S+) error_pct (\S+)$", section(output, cell), re.MULTILINE)}


def not_compared(output, cell):
    return re.findall(r"^branch (\S+) not compared\b", section(output, cell), re.MULTILINE)


def tags(cell):
    """{row kind: instance tag} of one array in the deck."""
    pattern = rf"^\* {re.escape(cell.name)}, (main|cascode) row: [^\n]*\nx(\S+) "
    return dict(re.findall(pattern, DECK.read_text(), re.MULTILINE))


def branch_of(device):
    return device.name.rsplit("_", 3)[0]


def unit_devices(cell, branch):
    """The device lines of one branch, a list for each unit."""
    units = {}
    for device in cell.devices():
        name, row, index, _ = device.name.rsplit("_", 3)
        if name == branch:
            units.setdefault((row, index), []).append(device)
    return list(units.values())


def rewired(cell, change):
    """A netlist plant for one array: every device line becomes change(device), or goes for None."""
    old = cell.netlist()
    new = old
    for device in cell.devices():
        changed = change(device)
        new = new.replace(f"\n{device.line()}\n", "\n" if changed is None else f"\n{changed.line()}\n")
    assert new != old
    return old, new


def run_own_deck(folder, cells):
    """The deck that array_bench writes for some arrays of our own, run as the sweep's deck is."""
    need("ngspice")
    (folder / "cells.spice").write_text("".join(cell.netlist() for cell in cells))
    title, body = array_bench.bench_text(cells).split("\n", 1)
    library = kit_root() / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    header = f".lib {library} tt\n.param vdd=1.8\n.temp 27\n.include cells.spice\n"
    (folder / "run.sp").write_text(f"{title}\n{header}{body}")
    return subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=600)


# the designed arrays

@pytest.fixture(scope="module")
def schematic_run(tmp_path_factory):
    with contextlib.chdir(ROOT):
        return run_bench(tmp_path_factory.mktemp("designed"))


CASCODE_LEAKAGE = ("the held cascode row still leaks about 1 pA a unit from its sources to the body, "
                   "and the MTCP sources on XP add it to the reference current, so MDIO and MDIOO, "
                   "whose drains carry no cascode, read about 5e-5 %")


@pytest.mark.parametrize("name", [
    pytest.param(cell.name, marks=pytest.mark.xfail(strict=True, reason=CASCODE_LEAKAGE))
    if cell.name == "array_ota_tops" else cell.name
    for cell in arrays()])
def test_schematic_copy_error_is_negligible(schematic_run, name):
    result, errors = schematic_run
    assert result.returncode == 0, result.stdout[-2000:]
    assert errors[name] < 1e-6


def test_every_array_prints_a_figure(schematic_run):
    result, errors = schematic_run
    assert result.returncode == 0, result.stdout[-2000:]
    assert set(errors) == {cell.name for cell in arrays()}


def test_tops_diodes_read_the_cascode_leakage(tmp_path):
    # Every main unit leaks the same, so only the cascode sources on the reference drain
    # stay in the figure of a branch whose own drain has no cascode on it.
    cell = array("array_ota_tops")
    tag = tags(cell)["main"]
    reference = cell.main[0]
    cascodes = {branch["name"] for branch in cell.cascode}
    sources = [f"@m.x{tag}.x{device.name.lower()}.m{device.model}[ibs]" for device in cell.devices()
               if device.source == reference["drain"] and branch_of(device) in cascodes]
    assert sources
    result, _ = run_bench(tmp_path, extra=[f"print {name}" for name in sources + [f"i(vin_{tag})"]])
    assert result.returncode == 0, result.stdout[-2000:]
    found = printed(result.stdout, sources + [f"i(vin_{tag})"])
    hand = 100 * sum(abs(found[name]) for name in sources) / abs(found[f"i(vin_{tag})"])

    bare = [branch["name"] for branch in cell.main[1:]
            if branch["drain"] not in {cascode["source"] for cascode in cell.cascode}]
    assert bare
    errors = branch_errors(result.stdout, cell.name)
    for name in bare:
        print(f"{name}: {errors[name]:.5g} % read, {hand:.5g} % of cascode leakage by hand")
        assert errors[name] == pytest.approx(hand, rel=1e-2)


def test_reference_carries_its_design_current(tmp_path):
    expected = {}
    for cell in arrays():
        for kind, tag in tags(cell).items():
            reference = (cell.main if kind == "main" else cell.cascode)[0]
            fingers = [f"@m.x{tag}.x{device.name.lower()}.m{device.model}[id]"
                       for device in cell.devices() if branch_of(device) == reference["name"]]
            assert len(fingers) == reference["units"] * cell.nf
            expected[(cell.name, kind)] = fingers, reference["units"] * float(unit_current(cell, kind))
    names = [name for fingers, _ in expected.values() for name in fingers]
    result, _ = run_bench(tmp_path, extra=[f"print {name}" for name in names])
    assert result.returncode == 0, result.stdout[-2000:]
    found = printed(result.stdout, names)
    for (name, kind), (fingers, design) in expected.items():
        measured = sum(abs(found[finger]) for finger in fingers)
        print(f"{name}, {kind} row: {measured:.6e} A in the reference, {design:.6e} A by design")
        assert measured == pytest.approx(design, rel=1e-4), (name, kind)


# planted faults in copies of the netlists

@pytest.mark.parametrize("name, branch", [("array_ota_sources", "MFIX"), ("array_ota_tops", "MTCN")])
def test_one_unit_removed_reads_its_hand_value(tmp_path, name, branch):
    cell = array(name)
    units = cell.by_name[branch]["units"]
    assert len(unit_devices(cell, branch)) == units
    dropped = unit_devices(cell, branch)[0]
    result, errors = run_bench(tmp_path, cell_plants=[rewired(
        cell, lambda device: None if device in dropped else device)])
    assert result.returncode == 0, result.stdout[-2000:]

    hand = 100 / units
    print(f"{name} {branch}, {units - 1} of {units} units: {errors[name]:.6g} % read, "
          f"{hand:.6g} % by hand")
    assert errors[name] == pytest.approx(hand, rel=1e-3)
    assert branch_errors(result.stdout, name)[branch] == pytest.approx(hand, rel=1e-3)


@pytest.mark.parametrize("first, second", [("MSINKN", "MREF"), ("MSINKP", "MREF")])
def test_swapped_drains_read_the_ratio_error(tmp_path, first, second):
    cell = array("array_ota_sinks")
    designed = {branch["name"]: branch["units"] for branch in cell.main}
    assert designed[first] != designed[second]
    drains = {first: cell.by_name[second]["drain"], second: cell.by_name[first]["drain"]}

    def swap(device):
        if branch_of(device) not in drains:
            return device
        return dataclasses.replace(device, drain=drains[branch_of(device)])

    result, errors = run_bench(tmp_path, cell_plants=[rewired(cell, swap)])
    assert result.returncode == 0, result.stdout[-2000:]

    # Every branch is read against the reference's current per designed unit, so a swap
    # that moves the reference scales every count by the reference's own change.
    measured = dict(designed, **{first: designed[second], second: designed[first]})
    reference = cell.main[0]["name"]
    scale = measured[reference] / designed[reference]
    held = {net for branch in cell.main for net in (branch["drain"], branch["gate"])}
    hand = max(100 * abs(measured[branch["name"]] / designed[branch["name"]] / scale - 1)
               for branch in cell.main[1:] if branch["source"] not in held)
    print(f"{cell.name}, {first} and {second} swapped: {errors[cell.name]:.6g} % read, "
          f"{hand:.6g} % by hand")
    assert errors[cell.name] == pytest.approx(hand, rel=1e-3)


def test_branch_on_a_held_source_is_not_compared(tmp_path):
    cell = array("array_ota_cascodes")
    startup = cell.by_name["MSU"]
    assert startup["source"] in {branch["gate"] for branch in cell.main if branch is not startup}
    result, errors = run_bench(tmp_path / "designed")
    assert result.returncode == 0, result.stdout[-2000:]
    assert "MSU" in not_compared(result.stdout, cell.name)
    assert "MSU" not in branch_errors(result.stdout, cell.name)

    result, removed = run_bench(tmp_path / "removed", cell_plants=[rewired(
        cell, lambda device: None if branch_of(device) == "MSU" else device)])
    assert result.returncode == 0, result.stdout[-2000:]
    print(f"{cell.name}: {errors[cell.name]:.4g} % with MSU, {removed[cell.name]:.4g} % without")
    assert removed[cell.name] == pytest.approx(errors[cell.name], abs=1e-9)


# a broken run must never read as a pass

def test_missing_cell_prints_no_figure(tmp_path):
    result, errors = run_bench(tmp_path, drop="array_ota_tops")
    assert "array_ota_tops" not in errors
    assert result.returncode != 0 or not errors


def test_garbled_figure_is_refused():
    with pytest.raises(ValueError, match="unparsed"):
        parse("cell array_ota_tops\ncopy_error_pct = \n")
    with pytest.raises(ValueError, match="unparsed"):
        parse("copy_error_pct = 1e-10\n")


def test_failed_operating_point_prints_no_figure(tmp_path):
    # Two sources in parallel on vdd, so the op cannot be solved. The optran line skips the
    # gmin and source stepping and cuts the transient op short, which would otherwise take
    # about 3 minutes on this deck.
    clash = ("vsupply vdd 0 {vdd}", "vsupply vdd 0 {vdd}\nvclash vdd 0 0")
    quick = ("set num_threads=1", "set num_threads=1\noptran 0 0 0 1n 2n 0")
    result, _ = run_schematic_bench(tmp_path, "array.sp", None, plants=[clash, quick])
    assert result.returncode != 0
    try:
        errors = parse(result.stdout)
    except ValueError:
        errors = {}
    assert not errors, errors


@pytest.mark.parametrize("drain", ["FG", "IA", "A0M_FEED", "G_A0M_F"])
def test_net_names_do_not_clash_with_the_deck(tmp_path, drain):
    branches = [{"name": "A", "units": 2}, {"name": "B", "units": 2, "drain": drain}]
    cell = Array.from_entry({"name": "array_clash", "device": "nfet_01v8", "w": "1", "l": "1",
                             "branches": branches})
    result = run_own_deck(tmp_path, [cell])
    assert result.returncode == 0, result.stdout[-2000:]
    assert parse(result.stdout)[cell.name] < 1e-6


# the deck

def test_deck_is_generated():
    with contextlib.chdir(ROOT):
        texts = generate.bench_texts(sweep.load(ROOT / "cells" / "sweep.toml"))
    assert texts["benches/array.sp"] == DECK.read_text()


def test_bench_drives_arrays_only():
    deck = DECK.read_text()
    with contextlib.chdir(ROOT):
        cells = sweep.load(ROOT / "cells" / "sweep.toml")
    for cell in cells:
        assert (f"echo cell {cell.name}\n" in deck) == isinstance(cell, Array)
