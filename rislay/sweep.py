"""The size sweep of cells/sweep.toml."""

import tomllib
from pathlib import Path

from .primitives.array import Array
from .primitives.mirror import CascodeMirror
from .primitives.pair import Pair
from .primitives.resistor import Resistor
from .primitives.ring import GuardRing
from .primitives.shield import ShieldedRoute
from .tech import SizeError

KINDS = {"pair": Pair, "ring": GuardRing, "mirror": CascodeMirror, "route": ShieldedRoute,
         "resistor": Resistor, "array": Array}


def load(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SizeError(f"{path}: no such sweep file")
    except tomllib.TOMLDecodeError as error:
        raise SizeError(f"{path}: {error}")
    unknown = set(data) - set(KINDS)
    if unknown:
        raise SizeError(f"{path}: unknown cell kind {sorted(unknown)[0]!r}")
    cells = []
    for kind, entries in data.items():
        if not isinstance(entries, list):
            raise SizeError(f"{path}: {kind} must be a list of [[{kind}]] tables")
        for entry in entries:
            cells.append(KINDS[kind].from_entry(entry))
    names = [cell.name for cell in cells]
    for name in names:
        if names.count(name) > 1:
            raise SizeError(f"{path}: cell name {name!r} appears twice")
    if not cells:
        raise SizeError(f"{path}: no cells")
    return cells

