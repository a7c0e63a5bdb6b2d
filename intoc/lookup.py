"""Reading the gm/ID tables and interpolating them."""

import math
import os
import zipfile
import zlib
from pathlib import Path

import numpy as np

FORMAT = 1

QUANTITIES = {
    "vgs": ("V", "gate-source voltage"),
    "id_w": ("A/um", "drain current over the drawn width"),
    "gm_id": ("1/V", "gm/ID"),
    "gm_gds": ("", "intrinsic gain gm/gds"),
    "gmbs_gm": ("", "body transconductance over gm"),
    "cgg_w": ("F/um", "gate capacitance over width"),
    "cgd_w": ("F/um", "gate-drain capacitance over width"),
    "cdd_w": ("F/um", "drain capacitance over width"),
    "ft": ("Hz", "transit frequency gm/(2 pi cgg)"),
    "vth": ("V", "threshold voltage"),
    "sid_1k_w": ("A^2/Hz/um", "drain current noise at 1 kHz over width"),
    "sid_1meg_w": ("A^2/Hz/um", "drain current noise at 1 MHz over width"),
}
NOISE = ("sid_1k_w", "sid_1meg_w")
COLUMNS = tuple(name for name in QUANTITIES if name != "vgs")
LINEAR = ("vgs", "vth", "gmbs_gm", "cgd_w")
GRID = ("lengths", "temperatures", "drain_voltages", "gate_voltages", "noise_gate_voltages")
MATCH = 1e-9


class GmidError(ValueError):
    pass


def folder():
    """Where the tables are: $INTOC_GMID, or build/gmid under the current directory."""
    setting = os.environ.get("INTOC_GMID")
    return Path(setting) if setting else Path.cwd() / "build" / "gmid"


def tables_folder(where=None):
    return Path(where) if where else folder()


def table_path(device, corner, where=None):
    return tables_folder(where) / f"{device}_{corner}.npz"



def load(device, corner, folder=None):
    """The table of a device at a corner, as `intoc gmid` wrote it."""
    path = table_path(device, corner, folder)
    if not path.is_file():
        raise GmidError(f"no gm/ID table {path}: build it with `intoc gmid` (make gmid)")
    try:
        with np.load(path, allow_pickle=False) as content:
            arrays = {name: content[name] for name in content.files}
    except (OSError, ValueError, EOFError, KeyError, zipfile.BadZipFile, zlib.error) as error:
        raise GmidError(f"{path} is not a readable gm/ID table ({error}); rebuild it with `intoc gmid`") from None
    table = Table(arrays, str(path))
    if (table.device, table.corner) != (device, corner):
        raise GmidError(f"{path} holds {table.device} at {table.corner}, not {device} at {corner}; "
                        "rebuild it with `intoc gmid`")
    return table


class Table:
    """One device at one corner: every column on the grid of length, temperature, VDS and VGS.

    Along VGS a row is held as a function of u = ln(ID/W · L). VGS(u) is a cubic Hermite
    with the exact slope 1/(gm/ID), ln(ID/W) is u − ln L, and every other column is a cubic
    Hermite in u (logarithmic where the column is positive). Between grid lengths the rows
    are blended at equal u, linear in ln L, and between grid VDS linear in VDS.
    """

    def __init__(self, arrays, name="table"):
        self.name = name
        missing = [key for key in (*GRID, *COLUMNS, "format", "device", "corner", "model", "kit")
                   if key not in arrays]
        if missing:
            raise GmidError(f"{name} lacks {', '.join(missing)}; rebuild it with `intoc gmid`")
        if int(arrays["format"]) != FORMAT:
            raise GmidError(f"{name} is format {int(arrays['format'])}, not {FORMAT}; rebuild it with `intoc gmid`")
        self.arrays = dict(arrays)
        self.device, self.corner = str(arrays["device"]), str(arrays["corner"])
        self.model, self.kit = str(arrays["model"]), str(arrays["kit"])
        self.lengths = np.asarray(arrays["lengths"], dtype=float)
        self.temperatures = np.asarray(arrays["temperatures"], dtype=float)
        self.drain_voltages = np.asarray(arrays["drain_voltages"], dtype=float)
        self.gate_voltages = np.asarray(arrays["gate_voltages"], dtype=float)
        self.noise_gate_voltages = np.asarray(arrays["noise_gate_voltages"], dtype=float)
        for key in GRID:
            grid = np.asarray(arrays[key], dtype=float)
            if grid.ndim != 1 or grid.size < 1 or not np.all(np.isfinite(grid)) or np.any(np.diff(grid) <= 0):
                raise GmidError(f"{name}: the grid {key} is not a rising list of numbers")
        shape = (len(self.lengths), len(self.temperatures), len(self.drain_voltages))
        self.noise_index = np.searchsorted(self.gate_voltages, self.noise_gate_voltages)
        if (np.any(self.noise_index >= len(self.gate_voltages))
                or not np.allclose(self.gate_voltages[np.minimum(self.noise_index, len(self.gate_voltages) - 1)],
                                   self.noise_gate_voltages, atol=1e-9)
                or self.noise_gate_voltages[0] != self.gate_voltages[0]
                or self.noise_gate_voltages[-1] != self.gate_voltages[-1]):
            raise GmidError(f"{name}: the noise gate voltages are not points of the gate sweep, end to end")
        for key in COLUMNS:
            grid = self.noise_gate_voltages if key in NOISE else self.gate_voltages
            values = np.asarray(arrays[key], dtype=float)
            if values.shape != shape + (len(grid),):
                raise GmidError(f"{name}: {key} has the shape {values.shape}, not {shape + (len(grid),)}")
            if not np.all(np.isfinite(values)):
                raise GmidError(f"{name}: {key} holds NaN or infinite values")
            if key not in LINEAR and np.any(values <= 0):
                raise GmidError(f"{name}: {key} holds values at or below zero")
        levels = np.log(np.asarray(arrays["id_w"]) * self.lengths[:, None, None, None])
        if np.any(np.diff(levels, axis=-1) <= 0):
            raise GmidError(f"{name}: ID does not rise with VGS on every row")
        self._rows = {}
        self._ranges = {}

    # public lookups

    def at_vgs(self, quantity, vgs, length, vds=0.6, temp=27):
        """A quantity at a gate voltage."""
        self._check_quantity(quantity)
        blend = self._blend(length, vds, temp)
        low, high = _domain(blend)
        bottom, top = _value(blend, "vgs", low), _value(blend, "vgs", high)
        if not bottom - MATCH <= vgs <= top + MATCH:
            raise GmidError(f"VGS {vgs:g} V is outside the {bottom:.4g} to {top:.4g} V that the "
                            f"{self.device} table at {self.corner} holds at {place(length, vds, temp)}")
        vgs = min(max(vgs, bottom), top)
        level = _solve(lambda u: _value(blend, "vgs", u), vgs, low, high)
        return _value(blend, quantity, level)

    def lookup(self, quantity, gm_id, length, vds=0.6, temp=27):
        """A quantity where gm/ID equals gm_id, on the strong-inversion side of the gm/ID peak.

        Where gm/ID has a bump on that side (the pfet in moderate inversion), the crossing
        at the highest VGS is taken.
        """
        self._check_quantity(quantity)
        blend = self._blend(length, vds, temp)
        least, greatest, samples, values = self._range(blend, length, vds, temp)
        if not least <= gm_id <= greatest:
            raise GmidError(f"gm/ID {gm_id:g} /V is outside the {least:.5g} to {greatest:.5g} /V that the "
                            f"{self.device} table at {self.corner} holds at {place(length, vds, temp)}")
        above = int(np.flatnonzero(values >= gm_id)[-1])
        if above == len(samples) - 1:
            level = samples[-1]
        else:
            level = _solve(lambda u: -_value(blend, "gm_id", u), -gm_id, samples[above], samples[above + 1])
        return _value(blend, quantity, level)

    def range(self, length, vds=0.6, temp=27):
        """The least and the greatest gm/ID on the strong-inversion side at a length, VDS and temperature."""
        least, greatest, _, _ = self._range(self._blend(length, vds, temp), length, vds, temp)
        return least, greatest

    # internals

    def _check_quantity(self, quantity):
        if quantity not in QUANTITIES:
            raise GmidError(f"unknown quantity {quantity}: the tables hold {', '.join(QUANTITIES)}")

    def _range(self, blend, length, vds, temp):
        """The least and greatest gm/ID, and gm/ID sampled at every knot from the peak up."""
        key = tuple((weight, row.key) for weight, row in blend)
        if key not in self._ranges:
            low, high = _domain(blend)
            samples = np.concatenate([[low, high]] + [row.knots for _, row in blend])
            samples = np.unique(samples[(samples >= low) & (samples <= high)])
            values = _value(blend, "gm_id", samples)
            index = int(np.argmax(values))
            peak = _peak(lambda u: _value(blend, "gm_id", u), samples[max(index - 1, 0)],
                         samples[min(index + 1, len(samples) - 1)], samples[index])
            samples = np.unique(np.concatenate([[peak], samples[samples > peak]]))
            values = _value(blend, "gm_id", samples)
            least, greatest = float(values[-1]), float(values[0])
            if not least < greatest:
                raise GmidError(f"the {self.device} table at {self.corner} has no strong-inversion side "
                                f"at {place(length, vds, temp)}")
            self._ranges[key] = (least, greatest, samples, values)
        return self._ranges[key]

    def _blend(self, length, vds, temp):
        """The grid rows and their weights that make up a length, VDS and temperature."""
        length_weights = _weights(np.log(self.lengths), math.log(length) if length > 0 else -math.inf,
                                  f"L {length:g} um", f"{self.lengths[0]:g} to {self.lengths[-1]:g} um")
        drain_weights = _weights(self.drain_voltages, vds, f"VDS {vds:g} V",
                                 f"{self.drain_voltages[0]:g} to {self.drain_voltages[-1]:g} V")
        matches = np.flatnonzero(np.abs(self.temperatures - temp) <= MATCH)
        if len(matches) != 1:
            raise GmidError(f"{temp:g} C is not a temperature of the tables: they hold "
                            + ", ".join(f"{value:g}" for value in self.temperatures) + " C")
        temperature = int(matches[0])
        return [(length_weight * drain_weight, self._row(length_index, temperature, drain_index))
                for length_index, length_weight in length_weights
                for drain_index, drain_weight in drain_weights]

    def _row(self, length_index, temperature_index, drain_index):
        key = (length_index, temperature_index, drain_index)
        if key not in self._rows:
            self._rows[key] = _Row(self, key)
        return self._rows[key]


class _Row:
    """One grid row as cubic Hermite pieces in u = ln(ID/W · L)."""

    def __init__(self, table, key):
        self.key = key
        length = table.lengths[key[0]]
        column = {name: np.asarray(table.arrays[name][key], dtype=float) for name in COLUMNS}
        self.knots = np.log(column["id_w"] * length)
        noise_knots = self.knots[table.noise_index]
        self.pieces = {
            "vgs": (self.knots, table.gate_voltages, 1 / column["gm_id"], False),
            "id_w": (self.knots, self.knots - math.log(length), np.ones_like(self.knots), True),
        }
        for name in COLUMNS:
            if name == "id_w":
                continue
            knots = noise_knots if name in NOISE else self.knots
            logarithmic = name not in LINEAR
            values = np.log(column[name]) if logarithmic else column[name]
            self.pieces[name] = (knots, values, np.gradient(values, knots, edge_order=2), logarithmic)

    def value(self, name, u):
        knots, values, slopes, _ = self.pieces[name]
        return _hermite(u, knots, values, slopes)


def _hermite(x, knots, values, slopes):
    x = np.asarray(x, dtype=float)
    index = np.clip(np.searchsorted(knots, x, side="right") - 1, 0, len(knots) - 2)
    step = knots[index + 1] - knots[index]
    t = (x - knots[index]) / step
    return ((1 + 2 * t) * (1 - t) ** 2 * values[index] + t * (1 - t) ** 2 * step * slopes[index]
            + t * t * (3 - 2 * t) * values[index + 1] + t * t * (t - 1) * step * slopes[index + 1])


def _value(blend, name, u):
    total = sum(weight * row.value(name, u) for weight, row in blend)
    logarithmic = blend[0][1].pieces[name][3]
    result = np.exp(total) if logarithmic else total
    return float(result) if np.ndim(result) == 0 else result


def _domain(blend):
    return max(row.knots[0] for _, row in blend), min(row.knots[-1] for _, row in blend)


def _weights(grid, value, name, span):
    """Grid indices and weights of a value, linear between neighbours; outside the grid raises."""
    if not (grid[0] - MATCH <= value <= grid[-1] + MATCH):
        raise GmidError(f"{name} is outside the {span} of the tables")
    nearest = int(np.argmin(np.abs(grid - value)))
    if abs(grid[nearest] - value) <= MATCH:
        return [(nearest, 1.0)]
    upper = int(np.searchsorted(grid, value))
    fraction = (value - grid[upper - 1]) / (grid[upper] - grid[upper - 1])
    return [(upper - 1, 1 - fraction), (upper, fraction)]


def _solve(function, target, low, high):
    """The u in [low, high] where a rising function reaches target (Illinois regula falsi)."""
    f_low, f_high = function(low) - target, function(high) - target
    if f_low >= 0:
        return low
    if f_high <= 0:
        return high
    side = 0
    for _ in range(200):
        middle = (low * f_high - high * f_low) / (f_high - f_low)
        if not low < middle < high:
            middle = 0.5 * (low + high)
        f_middle = function(middle) - target
        if f_middle == 0 or high - low <= 1e-14 * max(1.0, abs(middle)):
            return middle
        if f_middle < 0:
            low, f_low = middle, f_middle
            if side == -1:
                f_high /= 2
            side = -1
        else:
            high, f_high = middle, f_middle
            if side == 1:
                f_low /= 2
            side = 1
    return 0.5 * (low + high)


def _peak(function, low, high, start):
    """The u of the largest value of a function on [low, high], by golden section from a sampled start."""
    ratio = (math.sqrt(5) - 1) / 2
    best, best_value = start, function(start)
    a, b = low, high
    c, d = b - ratio * (b - a), a + ratio * (b - a)
    f_c, f_d = function(c), function(d)
    for _ in range(80):
        if f_c >= f_d:
            b, d, f_d = d, c, f_c
            c = b - ratio * (b - a)
            f_c = function(c)
        else:
            a, c, f_c = c, d, f_d
            d = a + ratio * (b - a)
            f_d = function(d)
        if b - a <= 1e-13:
            break
    for candidate, value in ((c, f_c), (d, f_d)):
        if value > best_value:
            best, best_value = candidate, value
    return best


def place(length, vds, temp):
    return f"L = {length:g} um, VDS = {vds:g} V, {temp:g} C"

