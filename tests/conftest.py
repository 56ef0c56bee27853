import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from rislay import sweep
from rislay.tech import GRID_NM, LAYERS

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def need(tool):
    if shutil.which(tool) is None:
        pytest.fail(f"{tool} is not on PATH")


def kit_root():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    if not (root / "sky130A").is_dir():
        pytest.fail(f"no sky130A under {root}")
    return root


# reading GDS

def read(gds):
    layout = db.Layout()
    layout.read(str(gds))
    return layout, layout.top_cell()


def region(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def nm(box):
    """A box in grid steps as a box in the GDS database units of 1 nm."""
    return db.Box(*(value * GRID_NM for value in box))


def loops(shapes):
    """Polygons of a merged region that enclose a hole."""
    return [polygon for polygon in shapes.each() if polygon.holes()]


def labels(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return []
    return [(shape.text.string, shape.text.x, shape.text.y)
            for shape in top.shapes(index).each() if shape.is_text()]


def assert_refused(make, words, out):
    """Making and building a cell must raise SizeError naming every word, and write nothing."""
    from rislay.tech import SizeError

    with pytest.raises(SizeError) as refused:
        make().build(out)
    for word in words:
        assert word in str(refused.value)
    assert not out.exists()


# plain ngspice runs of a generated bench

def run_schematic_bench(folder, bench, figure, plants=(), extra=(), drop=None, cell_plants=()):
    """A bench of benches/ in plain ngspice on the generated schematic netlists, tt, 1.8 V,
    27 C, with text replacements in the deck and in the netlists and extra control lines;
    returns the run and {cell: value}, or None for a bench that parses its own figures."""
    need("ngspice")
    cells = sweep.load(ROOT / "cells" / "sweep.toml")
    netlists = "".join(cell.netlist() for cell in cells if cell.name != drop)
    for old, new in cell_plants:
        assert old in netlists
        netlists = netlists.replace(old, new, 1)
    (folder / "cells.spice").write_text(netlists)
    deck = (ROOT / "benches" / bench).read_text()
    for old, new in plants:
        assert old in deck
        deck = deck.replace(old, new)
    deck = deck.replace(".endc", "\n".join(list(extra) + [".endc"]))
    library = kit_root() / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    header = f".lib {library} tt\n.param vdd=1.8\n.temp 27\n.include cells.spice\n"
    title, body = deck.split("\n", 1)
    (folder / "run.sp").write_text(f"{title}\n{header}{body}")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=600)
    return result, parse_figures(result.stdout, figure) if figure else None


def parse_figures(output, figure):
    """{cell: value} from 'cell NAME' lines each followed by 'FIGURE = number'."""
    found = {}
    cell = None
    for line in output.splitlines():
        if line.startswith("cell "):
            cell = line.split()[1]
        elif line.startswith(figure):
            match = re.fullmatch(rf"{figure} = (\S+)", line.strip())
            if not match or cell is None:
                raise ValueError(f"unparsed line {line!r}")
            found[cell] = float(match.group(1))
            cell = None
    return found


def printed(output, names):
    """Numbers printed by 'print NAME' lines of the control script."""
    found = {}
    for name in names:
        match = re.search(rf"^{re.escape(name)} = (\S+)$", output, re.MULTILINE | re.IGNORECASE)
        if not match:
            raise ValueError(f"{name} was not printed")
        found[name] = float(match.group(1))
    return found


# the OTA's xschem export and plain ngspice runs of a bench on it

def export(folder, schematic=ROOT / "xschem" / "ota_fc.sch", simulation=False):
    """The xschem export of a copy of schematic named ota_fc.sch, as CI makes it: the LVS
    reference, or with simulation the netlist with junction geometry that the benches run."""
    need("xschem")
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True)
    shutil.copy(schematic, folder / "ota_fc.sch")
    shutil.copy(ROOT / "xschem" / "ota_fc.sym", folder / "ota_fc.sym")
    mode = "set top_is_subckt 1" if simulation else "set lvs_netlist 1"
    result = subprocess.run(
        ["xschem", "--rcfile", str(ROOT / "xschem" / "xschemrc"), "-q", "-x", "--tcl",
         f"{mode}; set undo_type memory", "-n", "-s", "-o", str(folder), "-N", "ota_fc.spice",
         str(folder / "ota_fc.sch")], cwd=folder, capture_output=True, text=True, timeout=300,
        env={"HOME": str(home), "PDK_ROOT": str(kit_root()), "PATH": "/usr/local/bin:/usr/bin:/bin"})
    netlist = folder / "ota_fc.spice"
    assert result.returncode == 0 and netlist.is_file(), result.stdout[-2000:] + result.stderr[-2000:]
    return netlist.read_text()


def without_inner_nets(text, netlist_text):
    """The deck for a netlist without the OTA's inner nets (a behavioural stand-in): the
    decks' .nodeset lines name those nets, KLU refuses a node that is not in the matrix
    ("KLU mode cannot create a new element"), and ngspice reads a nodeset whose value is an
    expression on such a node as a syntax error. So such a netlist runs without KLU and
    without the inner nets' nodesets; the OTA's own netlists keep both."""
    if re.search(r"\bvcn\b", netlist_text, re.IGNORECASE):
        return text
    text = text.replace(".option klu\n", "")
    return "".join(line for line in text.splitlines(keepends=True) if not line.startswith(".nodeset v(x1."))


def simulate(folder, netlist_text, deck, corner, temp, vdd, plants=()):
    """A deck (a name in benches/ or a path) in plain ngspice on a netlist of ota_fc at one
    corner of the kit's library, with text replacements; returns its log."""
    need("ngspice")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ota_fc.spice").write_text(netlist_text)
    text = (deck if isinstance(deck, Path) else ROOT / "benches" / deck).read_text()
    for old, new in plants:
        assert old in text
        text = text.replace(old, new)
    text = without_inner_nets(text, netlist_text)
    library = kit_root() / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    title, body = text.split("\n", 1)
    header = f".lib {library} {corner}\n.temp {temp}\n.param vdd={vdd}\n.include ota_fc.spice\n"
    (folder / "run.sp").write_text(f"{title}\n{header}{body}")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=600)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return result.stdout


def halved_diode(netlist):
    """A copy of the export with the CMFB diode MDIO at half its width."""
    diodes = [line for line in netlist.splitlines() if line.startswith("XMDIO[")]
    assert diodes
    halved = netlist
    for line in diodes:
        halved = halved.replace(line, line.replace(" W=2 ", " W=1 "))
    assert halved != netlist
    return halved


# the behavioural stand-in of the OTA

def bare(folder, netlist_text, deck, plants=(), vdd=1.8):
    """A deck on the behavioural stand-in, which needs no kit model, at 27 C."""
    need("ngspice")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ota_fc.spice").write_text(netlist_text)
    text = (ROOT / "benches" / deck).read_text()
    for old, new in plants:
        assert old in text
        text = text.replace(old, new)
    text = without_inner_nets(text, netlist_text)
    title, body = text.split("\n", 1)
    (folder / "run.sp").write_text(f"{title}\n.temp 27\n.param vdd={vdd}\n.include ota_fc.spice\n{body}")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return result.stdout


def stand_in(case="ota_fc_ideal.spice", **values):
    """A behavioural stand-in of tests/cases (the OTA's, by default) with some .param values set."""
    text = (CASES / case).read_text()
    for name, value in values.items():
        text, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", text, count=1)
        assert count == 1
    return text
