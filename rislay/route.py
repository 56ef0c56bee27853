"""Wires and via stacks between the ports of placed cells, as (layer, box) in grid steps."""

from .tech import to_grid

METALS = {1: "metal1", 2: "metal2", 3: "metal3", 4: "metal4"}
VIAS = {1: "via1", 2: "via2", 3: "via3"}

# Magic's contacts, cut and both enclosures, and a pad around each that meets the metals'
# minimum areas (0.0676 um2 on metal 2, 0.24 um2 on metal 3)
CONTACT = {1: to_grid("0.26", "via"), 2: to_grid("0.28", "via"), 3: to_grid("0.32", "via")}
PAD = to_grid("0.5", "pad")
WIRE = to_grid("0.5", "wire")
PITCH = to_grid("1", "pitch")


def square(x, y, size):
    return (x - size // 2, y - size // 2, x - size // 2 + size, y - size // 2 + size)


def via_stack(x, y, low, high):
    """Contacts from metal low up to metal high at (x, y), with a pad on every metal between."""
    shapes = []
    for level in range(low, high):
        shapes.append((VIAS[level], square(x, y, CONTACT[level])))
        if level + 1 < high:
            shapes.append((METALS[level + 1], square(x, y, PAD)))
    return shapes


def vertical(layer, x, y1, y2, width=WIRE):
    low, high = min(y1, y2), max(y1, y2)
    return (METALS[layer], (x - width // 2, low - width // 2, x - width // 2 + width, high - width // 2 + width))


def horizontal(layer, y, x1, x2, width=WIRE):
    low, high = min(x1, x2), max(x1, x2)
    return (METALS[layer], (low - width // 2, y - width // 2, high - width // 2 + width, y - width // 2 + width))
