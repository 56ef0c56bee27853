import os
import shutil
from pathlib import Path

import klayout.db as db
import pytest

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
