"""Lookup in the gm/ID tables of build/gmid: pygmid interpolates, and every request is held
inside the table's grid first, because pygmid itself would extrapolate."""

import math
import pickle
from pathlib import Path

import numpy as np
from pygmid import Lookup

from .sweep import CORNERS, DEVICES

BOLTZMANN = 1.380649e-23
AXES = ("L", "VGS", "VDS", "VSB")
DC_KEYS = ("ID", "GM", "GDS", "GMB", "VDSAT", "VT", "CGG", "CDD", "LID", "LGM")
NOISE_KEYS = ("STH", "SFL", "EF", "GM", "SVF")
TABLES = "build/gmid"


class TableError(RuntimeError):
    """A table that is missing or unreadable, or a request outside it."""


def load(path, keys):
    """The table dictionary in path, held to its axes and keys."""
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            data = pickle.load(handle)
    except FileNotFoundError:
        raise TableError(f"{path}: no table; run make gmid")
    except (pickle.UnpicklingError, EOFError, AttributeError, ValueError, IndexError) as error:
        raise TableError(f"{path}: unreadable table ({error.__class__.__name__})")
    if not isinstance(data, dict):
        raise TableError(f"{path}: not a table")
    for axis in AXES:
        values = np.asarray(data.get(axis, []), dtype=float)
        if values.ndim != 1 or values.size < 2 or not np.all(np.diff(values) > 0):
            raise TableError(f"{path}: axis {axis} is missing or not increasing")
    shape = tuple(len(data[axis]) for axis in AXES)
    for key in keys:
        array = data.get(key)
        if not isinstance(array, np.ndarray) or array.shape != shape:
            raise TableError(f"{path}: {key} is missing or not of shape {shape}")
        if not np.all(np.isfinite(array)):
            raise TableError(f"{path}: {key} holds a value that is not a finite number")
    for key in ("DEVICE", "CORNER", "W", "TEMP"):
        if key not in data:
            raise TableError(f"{path}: no {key}")
    return data


class Device:
    """One device type at one corner: its unit device (one finger of the table's width) at
    any L of the table and any VGS, VDS and VSB inside it, as magnitudes."""

    def __init__(self, device, corner, root=TABLES):
        if device not in DEVICES or corner not in CORNERS:
            raise TableError(f"no table is made for {device} at {corner}")
        folder = Path(root) / f"{device}_{corner}"
        self.dc = load(folder / "dc.pkl", DC_KEYS)
        self.noise = load(folder / "noise.pkl", NOISE_KEYS)
        for table in (self.dc, self.noise):
            if table["DEVICE"] != device or table["CORNER"] != corner:
                raise TableError(f"{folder}: holds {table['DEVICE']} at {table['CORNER']}")
        self.device = device
        self.corner = corner
        self.width = float(self.dc["W"])
        self.kelvin = float(self.dc["TEMP"])
        self.lengths = [float(length) for length in self.dc["L"]]
        self._dc = Lookup(str(folder / "dc.pkl"))
        self._noise = Lookup(str(folder / "noise.pkl"))

    def __repr__(self):
        return f"Device({self.device!r}, {self.corner!r})"

    def inside(self, table, length, vgs, vds, vsb):
        """Refuse a point off the table's lengths or outside its voltages."""
        if not any(math.isclose(length, known, abs_tol=1e-9) for known in table["L"]):
            raise TableError(f"{self.device} at {self.corner}: L {length} um is not one of the table's "
                             f"lengths {[float(value) for value in table['L']]}")
        for name, value in (("VGS", vgs), ("VDS", vds), ("VSB", vsb)):
            low, high = float(table[name][0]), float(table[name][-1])
            if not (low - 1e-12 <= value <= high + 1e-12) or math.isnan(value):
                raise TableError(f"{self.device} at {self.corner}: {name} {value:.4g} V is outside the "
                                 f"table ({low:g} to {high:g} V)")

    def look(self, key, length, vgs, vds, vsb):
        """One quantity of the unit device, by pygmid's interpolation inside the grid."""
        self.inside(self.dc, length, vgs, vds, vsb)
        value = self._dc.look_up(key, L=length, VGS=vgs, VDS=vds, VSB=vsb)
        value = float(np.asarray(value))
        if not math.isfinite(value):
            raise TableError(f"{self.device}: {key} is not a number at L {length} VGS {vgs} VDS {vds} VSB {vsb}")
        return value

    def current(self, length, vgs, vds, vsb):
        return math.exp(self.look("LID", length, vgs, vds, vsb))

    def point(self, length, vgs, vds, vsb):
        """Every small-signal figure of the unit device at one bias."""
        found = {key.lower(): self.look(key, length, vgs, vds, vsb)
                 for key in ("GDS", "GMB", "VDSAT", "VT", "CGG", "CDD")}
        found["id"] = self.current(length, vgs, vds, vsb)
        found["gm"] = math.exp(self.look("LGM", length, vgs, vds, vsb))
        found["gm_id"] = found["gm"] / found["id"]
        found["id_w"] = found["id"] / self.width
        found.update(length=length, vgs=vgs, vds=vds, vsb=vsb)
        return found

    def solve(self, target, figure, length, vds, vsb, rising=True):
        """The VGS at which figure(VGS) reaches target, by bisection over the table's VGS;
        figure must rise with VGS (rising) or fall with it."""
        low, high = float(self.dc["VGS"][0]), float(self.dc["VGS"][-1])
        at_low, at_high = figure(low), figure(high)
        if not (min(at_low, at_high) <= target <= max(at_low, at_high)):
            raise TableError(f"{self.device} at {self.corner}: {target:.4g} is outside what the table "
                             f"reaches at L {length} VDS {vds:.3f} VSB {vsb:.3f} "
                             f"({at_low:.4g} to {at_high:.4g})")
        for _ in range(60):
            middle = (low + high) / 2
            if (figure(middle) < target) == rising:
                low = middle
            else:
                high = middle
        return (low + high) / 2

    def along(self, key, length, vds, vsb):
        """(VGS grid, key at every VGS of the grid), in one pygmid lookup."""
        self.inside(self.dc, length, float(self.dc["VGS"][0]), vds, vsb)
        grid = np.asarray(self.dc["VGS"], dtype=float)
        values = np.asarray(self._dc.look_up(key, L=length, VGS=grid, VDS=vds, VSB=vsb), dtype=float)
        if values.shape != grid.shape or not np.all(np.isfinite(values)):
            raise TableError(f"{self.device}: {key} is not a number along VGS at L {length}")
        return grid, values

    def vgs_for_current(self, current, length, vds, vsb):
        """VGS at which the unit device carries current (A), interpolated in log(ID) along
        the table's VGS; a current the table does not reach raises."""
        if not current > 0:
            raise TableError(f"{self.device}: no VGS for a current of {current!r} A")
        grid, values = self.along("LID", length, vds, vsb)
        target = math.log(current)
        above = np.nonzero(values >= target)[0]
        if not above.size or above[0] == 0:
            raise TableError(f"{self.device} at {self.corner}: {current:.4g} A is outside what the table "
                             f"reaches at L {length} VDS {vds:.3f} VSB {vsb:.3f} "
                             f"({math.exp(values[0]):.3g} to {math.exp(values[-1]):.3g} A)")
        after = int(above[0])
        before = after - 1
        share = (target - values[before]) / (values[after] - values[before])
        return float(grid[before] + share * (grid[after] - grid[before]))

    def vgs_for_gm_id(self, gm_id, length, vds, vsb):
        """VGS on the strong side of the gm/ID peak at which gm/ID is the target."""
        grid, log_gm = self.along("LGM", length, vds, vsb)
        _, log_id = self.along("LID", length, vds, vsb)
        ratios = np.exp(log_gm - log_id)
        peak = int(np.argmax(ratios))
        if gm_id > ratios[peak]:
            raise TableError(f"{self.device} at {self.corner}: gm/ID {gm_id:g} is above the table's "
                             f"peak {ratios[peak]:.3g} at L {length}")
        below = np.nonzero(ratios[peak:] <= gm_id)[0]
        if not below.size:
            raise TableError(f"{self.device} at {self.corner}: gm/ID {gm_id:g} is below what the table "
                             f"reaches at L {length}")
        after = peak + int(below[0])
        before = after - 1
        share = (ratios[before] - gm_id) / (ratios[before] - ratios[after])
        return float(grid[before] + share * (grid[after] - grid[before]))

    def noise_at(self, length, vgs, vds, vsb, units):
        """Drain current noise of units of this table's unit device in parallel, all at one
        bias: the thermal density (A^2/Hz), and sfl and ef of the flicker power law
        sfl / f**ef (A^2/Hz). Thermal noise and flicker noise per gm^2 are interpolated,
        because both move slowly with the bias."""
        self.inside(self.noise, length, vgs, vds, vsb)
        gm = units * math.exp(self.look("LGM", length, vgs, vds, vsb))
        figures = []
        for key in ("STH_GM", "SVF", "EF"):
            value = float(np.asarray(self._noise.look_up(key, L=length, VGS=vgs, VDS=vds, VSB=vsb)))
            if not math.isfinite(value):
                raise TableError(f"{self.device}: {key} is not a number at L {length} VGS {vgs:.3f}")
            figures.append(value)
        thermal_per_gm, svf, exponent = figures
        return thermal_per_gm * gm, svf * gm * gm / units, exponent


def band_power(thermal, flicker_at_1hz, exponent, low, high):
    """Integral of thermal + flicker_at_1hz / f**exponent from low to high (Hz)."""
    if abs(exponent - 1) < 1e-6:
        flicker = flicker_at_1hz * math.log(high / low)
    else:
        flicker = flicker_at_1hz * (high ** (1 - exponent) - low ** (1 - exponent)) / (1 - exponent)
    return thermal * (high - low) + flicker
