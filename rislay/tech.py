"""sky130 grid, layers and the few rules that placement needs.

Every coordinate in the library is an integer number of 5 nm grid steps.
"""

from dataclasses import dataclass
from decimal import Decimal, InvalidOperation

GRID_NM = 5
STEPS_PER_UM = 1000 // GRID_NM

# The kit's generators draw each device about its centre, so half of an odd 5 nm step
# falls off Magic's grid and the drawn W or L grows by 5 nm. Device sizes are therefore
# kept to 10 nm, while coordinates stay on the 5 nm grid.
SIZE_GRID_NM = 10
SIZE_STEPS = SIZE_GRID_NM // GRID_NM


class SizeError(ValueError):
    """A requested size that the library refuses before Magic runs."""


def to_grid(value, name):
    """Exact number of grid steps in a length given in um."""
    try:
        micrometres = Decimal(str(value))
    except InvalidOperation:
        raise SizeError(f"{name} = {value!r} is not a number")
    if not micrometres.is_finite():
        raise SizeError(f"{name} = {value!r} is not a number")
    steps = micrometres * STEPS_PER_UM
    if steps != steps.to_integral_value():
        raise SizeError(f"{name} = {value} um is off the {GRID_NM} nm grid")
    return int(steps)


def um(steps):
    """Grid steps as an exact decimal string in um, as Magic reads it."""
    text = format(Decimal(steps) / STEPS_PER_UM, "f")
    if "." in text:
        text = text.rstrip("0").rstrip(".")
    return text or "0"


@dataclass(frozen=True)
class DeviceKind:
    name: str
    model: str
    polarity: str
    w_min: int
    l_min: int
    l_max: int


# l_max is where the kit's models end (nfet_01v8 has none above L = 20 um). In the
# continuous models that signoff simulates, nfet_01v8_lvt of W 0.42 um runs at L = 20.01 um
# and stops at 20.5 um in ngspice 45 at tt, although the older libs.tech/ngspice models
# go on to 100 um.
DEVICES = {
    "nfet_01v8": DeviceKind("nfet_01v8", "sky130_fd_pr__nfet_01v8", "n",
                            to_grid("0.42", "w"), to_grid("0.15", "l"), to_grid("20", "l")),
    "nfet_01v8_lvt": DeviceKind("nfet_01v8_lvt", "sky130_fd_pr__nfet_01v8_lvt", "n",
                                to_grid("0.42", "w"), to_grid("0.15", "l"), to_grid("20", "l")),
    "pfet_01v8": DeviceKind("pfet_01v8", "sky130_fd_pr__pfet_01v8", "p",
                            to_grid("0.42", "w"), to_grid("0.15", "l"), to_grid("20", "l")),
    "pfet_01v8_lvt": DeviceKind("pfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt", "p",
                                to_grid("0.42", "w"), to_grid("0.35", "l"), to_grid("20", "l")),
}


# Gate width of one generator call (W times nf). The binned 1.8 V models of
# libs.tech/ngspice have no bin above W = 100 um: in ngspice 45 at tt, W 100 runs on all
# four 1.8 V devices and W 100.001 stops with "could not find a valid modelname", and
# nf 20 does not move that edge. The continuous models of libs.tech/combined go on to
# W = 1010 um.
INSTANCE_WIDTH_MAX = to_grid("100", "width")


def check_name(name):
    if not isinstance(name, str) or not name.replace("_", "").isalnum():
        raise SizeError(f"name = {name!r} must be letters, digits and underscores")


def check_keys(kind, entry, known, required):
    """Refuse a sweep entry with an unknown key or without a required one."""
    unknown = set(entry) - set(known)
    if unknown:
        raise SizeError(f"{kind} {entry.get('name')!r}: unknown key {sorted(unknown)[0]!r}")
    for key in required:
        if key not in entry:
            raise SizeError(f"{kind} {entry.get('name')!r}: {key} is missing")


def device(name):
    try:
        return DEVICES[name]
    except (KeyError, TypeError):
        known = ", ".join(sorted(DEVICES))
        raise SizeError(f"device = {name!r} is unknown (known: {known})")


# GDS layers as Magic writes them for sky130
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "poly_res": (66, 13),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "lvtn": (125, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "urpm": (79, 20),
    "rpm": (86, 20),
    "li_label": (67, 5),
    "met1_label": (68, 5),
    "met2_label": (69, 5),
    "met3_label": (70, 5),
    "met4_label": (71, 5),
}


# rules used by placement, in grid steps
def _r(text):
    return to_grid(text, "rule")


RULES = {
    "met1_width": _r("0.14"),
    "met1_space": _r("0.14"),
    "met2_space": _r("0.14"),
    "met3_width": _r("0.3"),
    "met3_space": _r("0.3"),
    "via1_size": _r("0.26"),        # Magic's via1 contact: cut and both enclosures
    "via1_m1_end": _r("0.03"),      # metal1 past via1 along a strip
    "via2_size": _r("0.28"),
    "diff_space": _r("0.27"),
    "nwell_enclosure": _r("0.18"),
    "tap_size": _r("0.17"),
}
