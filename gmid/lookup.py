"""Read the gm/ID tables in the manner of lookup and lookupVGS.

After Jespers, "Systematic Design of Analog CMOS Circuits with Lookup
Tables", section 1.2. Lengths are in um, ID/W in A/um, gm/Cgg in rad/s.
A point is given by L, VGS, VDS and VSB (for the pmos table VSG, VSD and VBS,
which may be passed under either name). VDS defaults to 1.65 V, half the
3.3 V supply, and VSB to 0. Instead of VGS, one of GM_ID, ID_W or GM_CGG may
drive the lookup, and VGS is then solved for on the same interpolated curve.

Cells whose ID/W lies below the table's current floor are off. They never set
a quantity's interpolation scale, and a point below the floor is refused.
"""

import zipfile
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

TABLE_DIR = Path(__file__).resolve().parent.parent / "build" / "gmid"
BUILD_COMMAND = "python3 -m gmid.sweep --out build/gmid"

AXES = ("L", "VGS", "VDS", "VSB")
RAW = ("ID", "GM", "GDS", "CGG")
RATIOS = ("ID_W", "GM_ID", "GM_GDS", "GM_CGG")
DRIVERS = ("GM_ID", "ID_W", "GM_CGG")
DEFAULTS = {"VDS": 1.65, "VSB": 0.0}
PMOS_NAMES = {"VSG": "VGS", "VSD": "VDS", "VBS": "VSB"}

# relative slack on axis limits, so that values printed from the axes
# themselves are never refused
EDGE = 1e-9

# near the weak-inversion peak gm/ID hardly moves while ID/W moves by decades,
# so a GM_ID-driven lookup is refused where the relative change of ID/W is
# more than this many times that of gm/ID (2 + 1/q in the EKV model, which
# allows up to about 93% of the peak)
GM_ID_SENSITIVITY = 15.0


class TableError(RuntimeError):
    """A table is missing or unreadable."""


class RangeError(ValueError):
    """A requested point lies outside the table."""


class Table:
    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise TableError(f"no gm/ID table at {self.path}; build the tables with "
                             f"'{BUILD_COMMAND}'")
        try:
            with np.load(self.path, allow_pickle=False) as data:
                contents = {name: data[name] for name in data.files}
        except (OSError, ValueError, EOFError, zipfile.BadZipFile, KeyError) as error:
            raise TableError(f"gm/ID table {self.path} is unreadable ({error}); rebuild it "
                             f"with '{BUILD_COMMAND}'") from None
        self._check(contents)
        self.device = str(contents["device"])
        self.width = float(contents["W"])
        self.floor = float(contents.get("ID_W_FLOOR", 0.0))
        self.axes = {axis: np.asarray(contents[axis], dtype=float) for axis in AXES}
        self.data = {name: np.asarray(contents[name], dtype=float)
                     for name in RAW + RATIOS}
        self._on = np.maximum.accumulate(self.data["ID_W"] >= self.floor, axis=1)
        if np.any(self._on.sum(axis=1) < 2):
            raise TableError(f"gm/ID table {self.path}: a VGS column lies almost wholly "
                             "below the current floor")
        self.log_length = np.log(self.axes["L"])
        self._prepared = {}

    def _check(self, contents):
        needed = ("device", "W") + AXES + RAW + RATIOS
        missing = [name for name in needed if name not in contents]
        if missing:
            raise TableError(f"gm/ID table {self.path} lacks {', '.join(missing)}; rebuild it "
                             f"with '{BUILD_COMMAND}'")
        shape = tuple(len(contents[axis]) for axis in AXES)
        for axis in AXES:
            values = np.asarray(contents[axis], dtype=float)
            if values.ndim != 1 or len(values) < 2 or not np.all(np.diff(values) > 0):
                raise TableError(f"gm/ID table {self.path}: axis {axis} is not increasing")
        for name in RAW + RATIOS:
            values = np.asarray(contents[name])
            if values.shape != shape:
                raise TableError(f"gm/ID table {self.path}: {name} has shape {values.shape}, "
                                 f"expected {shape}")
            if not np.all(np.isfinite(values)):
                raise TableError(f"gm/ID table {self.path}: {name} holds values that are "
                                 "not finite")

    def check_range(self, axis, value):
        values = self.axes[axis]
        low, high = values[0], values[-1]
        slack = EDGE * max(abs(low), abs(high), 1.0)
        if not low - slack <= value <= high + slack:
            raise RangeError(f"{axis}={value:g} is outside the {self.device} table's range "
                             f"{low:g} to {high:g}")
        return min(max(value, low), high)

    def scaled(self, name):
        """Stored values on their interpolation scale, with the off cells refilled.

        A quantity that is positive wherever the device is on is interpolated
        as its logarithm. The off cells of every VGS column are replaced by the
        straight continuation of its two lowest on cells, because the model's
        values there (gm below zero at strong back bias) would otherwise leak
        into the interpolation of neighbouring on cells.
        """
        if name not in self._prepared:
            values = self.data[name]
            logarithmic = bool(np.all(values[self._on] > 0))
            if logarithmic:
                values = np.log(np.where(self._on, values, 1.0))
            vgs = self.axes["VGS"]
            first = np.expand_dims(np.argmax(self._on, axis=1), 1)
            lowest = np.take_along_axis(values, first, axis=1)
            second = np.take_along_axis(values, first + 1, axis=1)
            slope = (second - lowest) / (vgs[first + 1] - vgs[first])
            below = lowest + slope * (vgs[None, :, None, None] - vgs[first])
            self._prepared[name] = (np.where(self._on, values, below), logarithmic)
        return self._prepared[name]

    def curve(self, name, length, vds, vsb):
        """One quantity against VGS at one (L, VDS, VSB)."""
        return Curve(self, name, length, vds, vsb)

    def column(self, name, length, vds, vsb):
        """Values of one quantity at the VGS axis points, at one (L, VDS, VSB)."""
        return self.curve(name, length, vds, vsb).nodes()


class Curve:
    """A quantity interpolated along VGS on its table's scale."""

    def __init__(self, table, name, length, vds, vsb):
        values, self.logarithmic = table.scaled(name)
        values = _local_pchip(values, table.axes["VDS"], vds, axis=2)
        values = _local_pchip(values, table.axes["VSB"], vsb, axis=2)
        # log L keeps the 1/L trends close to straight lines
        values = _local_pchip(values, table.log_length, np.log(length), axis=0)
        self.vgs = table.axes["VGS"]
        self.values = values
        self.spline = PchipInterpolator(self.vgs, values)

    def scale(self, value):
        return np.log(value) if self.logarithmic else value

    def unscale(self, value):
        return np.exp(value) if self.logarithmic else value

    def nodes(self):
        return self.unscale(self.values)

    def __call__(self, vgs):
        return float(self.unscale(self.spline(vgs)))

    def log_slope(self, vgs):
        """d ln(value) / dVGS."""
        slope = float(self.spline(vgs, 1))
        return slope if self.logarithmic else slope / float(self.spline(vgs))

    def solve(self, target, low, high):
        """VGS in [low, high] at which the curve equals target, given a bracket."""
        goal = self.scale(target)
        return brentq(lambda vgs: float(self.spline(vgs)) - goal, low, high,
                      xtol=1e-12, rtol=1e-14)


def _local_pchip(values, axis_values, x, axis):
    """Monotone cubic along one axis, from the four points around x.

    A pchip slope depends only on the neighbouring intervals, so the local
    window gives the same curve as the whole axis at a fraction of the cost.
    """
    upper = int(np.clip(np.searchsorted(axis_values, x), 1, len(axis_values) - 1))
    window = np.arange(max(upper - 2, 0), min(upper + 2, len(axis_values)))
    local = np.take(values, window, axis=axis)
    if len(window) == 2:
        weight = (x - axis_values[window[0]]) / (axis_values[window[1]] - axis_values[window[0]])
        first, second = np.moveaxis(local, axis, 0)
        return first * (1 - weight) + second * weight
    return PchipInterpolator(axis_values[window], local, axis=axis)(x)


_CACHE = {}


def load(table):
    """Accept a Table, 'nmos' or 'pmos', or the path of a table file."""
    if isinstance(table, Table):
        return table
    path = Path(table)
    if path.suffix != ".npz":
        path = TABLE_DIR / f"{table}.npz"
    key = path.resolve()
    if key not in _CACHE:
        _CACHE[key] = Table(path)
    return _CACHE[key]


def _arguments(table, axes):
    given = {}
    for name, value in axes.items():
        if name in PMOS_NAMES:
            if table.device != "sg13_hv_pmos":
                raise TypeError(f"{name} applies to the pmos table only")
            name = PMOS_NAMES[name]
        if name in given:
            raise TypeError(f"{name} is given twice")
        if name not in AXES + DRIVERS:
            raise TypeError(f"unknown argument {name}")
        given[name] = value
    if "L" not in given:
        raise TypeError("L must be given")
    drivers = [name for name in DRIVERS if name in given]
    if ("VGS" in given) + len(drivers) != 1:
        raise TypeError("give exactly one of VGS, GM_ID, ID_W, GM_CGG")
    for name, value in DEFAULTS.items():
        given.setdefault(name, value)
    return given, (drivers[0] if drivers else "VGS")


def _floor_vgs(table, length, vds, vsb):
    """Lowest VGS at which the device is on."""
    vgs = table.axes["VGS"]
    density = table.curve("ID_W", length, vds, vsb)
    nodes = density.nodes()
    if table.floor <= 0 or nodes[0] >= table.floor:
        return float(vgs[0])
    upper = int(np.argmax(nodes >= table.floor))
    return density.solve(table.floor, vgs[upper - 1], vgs[upper])


def _branch(curve, driver, start):
    """VGS and driver values over the monotonic part of the driver's curve,
    and the driver's value at the floor.

    The curve is sampled at the floor VGS and at the axis points above it.
    Between axis points the monotone spline stays within its end values, so
    the extremes found here are those of the interpolated curve.
    """
    above = curve.vgs > start
    vgs = np.concatenate(([start], curve.vgs[above]))
    values = np.concatenate(([curve(start)], curve.nodes()[above]))
    if driver == "GM_ID":
        # walk down from the top of the axis to the peak, so that a ripple of
        # the interpolation on the flat top cannot cut the branch short
        first = len(vgs) - 1
        while first > 0 and values[first - 1] > values[first]:
            first -= 1
        stop = len(vgs)
    else:
        first = 0
        stop = 1
        while stop < len(vgs) and values[stop] > values[stop - 1]:
            stop += 1
    return vgs[first:stop], values[first:stop], values[0]


def _solve_vgs(table, driver, target, length, vds, vsb):
    start = _floor_vgs(table, length, vds, vsb)
    curve = table.curve(driver, length, vds, vsb)
    vgs, values, lowest = _branch(curve, driver, start)
    where = f"the {table.device} table at L={length:g}, VDS={vds:g}, VSB={vsb:g}"
    low, high = float(np.min(values)), float(np.max(values))
    if len(vgs) < 2 or not low <= target <= high:
        raise RangeError(f"{driver}={target:g} is outside the range {low:g} to {high:g} "
                         f"that {where} reaches")
    if driver == "GM_ID" and vgs[0] > start and target >= lowest:
        raise RangeError(f"GM_ID={target:g} is reached both below and above the "
                         f"weak-inversion peak of {high:g} in {where}")
    order = -1.0 if driver == "GM_ID" else 1.0
    index = int(np.clip(np.searchsorted(order * values, order * target), 1, len(vgs) - 1))
    solution = curve.solve(target, vgs[index - 1], vgs[index])
    if driver == "GM_ID":
        sensitivity = target / abs(curve.log_slope(solution))
        if sensitivity > GM_ID_SENSITIVITY:
            raise RangeError(f"GM_ID={target:g} is too close to the weak-inversion peak of "
                             f"{high:g} in {where}, where ID/W is ill-defined")
    return solution


def _point(table, out, driver, point):
    length = table.check_range("L", point["L"])
    vds = table.check_range("VDS", point["VDS"])
    vsb = table.check_range("VSB", point["VSB"])
    if driver == "VGS":
        vgs = table.check_range("VGS", point["VGS"])
        start = _floor_vgs(table, length, vds, vsb)
        if vgs < start - EDGE:
            raise RangeError(f"VGS={vgs:g} is below {start:.4g}, where ID/W falls under the "
                             f"{table.device} table's floor of {table.floor:g} A/um "
                             f"at L={length:g}, VDS={vds:g}, VSB={vsb:g}")
    else:
        vgs = _solve_vgs(table, driver, point[driver], length, vds, vsb)
    if out == "VGS":
        return vgs
    return table.curve(out, length, vds, vsb)(vgs)


def _evaluate(table, out, axes):
    table = load(table)
    given, driver = _arguments(table, axes)
    names = list(given)
    arrays = np.broadcast_arrays(*[np.asarray(given[name], dtype=float) for name in names])
    result = np.empty(arrays[0].shape)
    for index in np.ndindex(result.shape):
        point = {name: float(array[index]) for name, array in zip(names, arrays)}
        result[index] = _point(table, out, driver, point)
    return float(result) if result.ndim == 0 else result


def lookup(table, out, **axes):
    """Value of out ('ID_W', 'GM_ID', 'GM_GDS', 'GM_CGG', 'ID', 'GM', 'GDS',
    'CGG') at the given point, for example lookup('nmos', 'ID_W', GM_ID=15, L=1)."""
    if out not in RAW + RATIOS:
        raise KeyError(f"unknown table quantity {out}")
    return _evaluate(table, out, axes)


def lookup_vgs(table, **axes):
    """VGS (VSG for pmos) at which the driver takes its value, for example
    lookup_vgs('nmos', GM_ID=15, L=1, VDS=0.8, VSB=0)."""
    if "VGS" in axes or "VSG" in axes:
        raise TypeError("lookup_vgs takes GM_ID, ID_W or GM_CGG, not VGS")
    return _evaluate(table, "VGS", axes)
