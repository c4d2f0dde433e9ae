import json
import math
import re
import zipfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..kit import CORNERS, DRAWN, TEMPERATURES

AXES = ("l", "vsb", "vds", "vgs")
QUANTITIES = ("id_w", "gm_w", "gds_w", "vth", "cgg_w", "cgd_w")
META = ("kit", "device", "model", "corner", "temperature", "width")

# currents below this are leakage noise and never looked up
FLOOR = 1e-13


class TableError(ValueError):
    pass


class OutOfGrid(TableError):
    pass


@dataclass
class Table:
    meta: dict
    axes: dict
    data: dict

    def __post_init__(self):
        check(self, "<table>")

    @property
    def name(self):
        meta = self.meta
        return f"{meta['device']} {meta['width']:g} um {meta['corner']} {meta['temperature']} C"

    def _inside(self, axis, value):
        grid = self.axes[axis]
        low, high = float(grid[0]), float(grid[-1])
        if not np.isfinite(value) or value < low - 1e-9 or value > high + 1e-9:
            raise OutOfGrid(f"{self.name}: {axis} = {value} lies outside the table's {low} to {high}")

    def _weights(self, axis, value, log=False):
        grid = np.log(self.axes[axis]) if log else self.axes[axis]
        value = np.log(value) if log else value
        i = int(np.clip(np.searchsorted(grid, value) - 1, 0, len(grid) - 2))
        t = (value - grid[i]) / (grid[i + 1] - grid[i])
        return i, float(np.clip(t, 0.0, 1.0))

    def _plane(self, quantity, l, vsb, vds):
        """Curve over vgs, interpolated in L (log), body and drain bias."""
        for axis, value in (("l", l), ("vsb", vsb), ("vds", vds)):
            self._inside(axis, value)
        i, ti = self._weights("l", l, log=True)
        j, tj = self._weights("vsb", vsb)
        k, tk = self._weights("vds", vds)
        values = self.data[quantity]
        log = quantity in ("id_w", "gm_w", "gds_w")
        curve = 0.0
        for a, wa in ((i, 1 - ti), (i + 1, ti)):
            for b, wb in ((j, 1 - tj), (j + 1, tj)):
                for c, wc in ((k, 1 - tk), (k + 1, tk)):
                    weight = wa * wb * wc
                    if weight == 0:
                        continue
                    part = values[a, b, c]
                    curve = curve + weight * (np.log(np.maximum(part, FLOOR * 1e-3)) if log else part)
        return np.exp(curve) if log else curve

    def at(self, quantity, l, vgs, vds, vsb=0.0):
        if quantity not in QUANTITIES:
            raise TableError(f"unknown quantity '{quantity}'")
        self._inside("vgs", vgs)
        curve = self._plane(quantity, l, vsb, vds)
        grid = self.axes["vgs"]
        if quantity in ("id_w", "gm_w", "gds_w"):
            return float(np.exp(np.interp(vgs, grid, np.log(curve))))
        return float(np.interp(vgs, grid, curve))

    def density(self, l, vgs, vds, vsb=0.0):
        return self.at("id_w", l, vgs, vds, vsb)

    def vgs_for(self, density, l, vds, vsb=0.0):
        """Gate voltage that gives density (A/um); refused outside the swept range."""
        if not np.isfinite(density) or density <= 0:
            raise TableError(f"{self.name}: current density must be positive, not {density}")
        curve = self._plane("id_w", l, vsb, vds)
        grid = self.axes["vgs"]
        usable = curve > FLOOR
        if not usable.any():
            raise OutOfGrid(f"{self.name}: no current above the floor at vds = {vds} V")
        start = int(np.argmax(usable))
        log_curve = np.log(curve[start:])
        if np.any(np.diff(log_curve) <= 0):
            raise TableError(f"{self.name}: current does not rise with vgs at l = {l}, vds = {vds}")
        target = np.log(density)
        if target < log_curve[0] or target > log_curve[-1]:
            raise OutOfGrid(f"{self.name}: {density:.3g} A/um lies outside the table's "
                            f"{curve[start]:.3g} to {curve[-1]:.3g} A/um at l = {l}, vds = {vds}")
        return float(np.interp(target, log_curve, grid[start:]))

    def gm_id(self, l, vgs, vds, vsb=0.0):
        return self.at("gm_w", l, vgs, vds, vsb) / self.density(l, vgs, vds, vsb)

    def width_for(self, current, l, vgs, vds, vsb=0.0):
        return current / self.density(l, vgs, vds, vsb)


def stacked(tables):
    """tables as a Stack, unless they are one already."""
    return tables if isinstance(tables, Stack) else Stack(tables)


class Stack:
    """Tables on one grid, looked up at arrays of points in one call.

    Point n is read from table which[n]; a new stack reads point n from table n. The figures
    equal those of Table.at and Table.vgs_for to the bit, as the sizing must not move with
    the way it is batched, so np.interp is spelt out here step by step.
    """

    def __init__(self, tables):
        self.tables = list(tables)
        if not self.tables:
            raise TableError("no tables to stack")
        first = self.tables[0]
        for made in self.tables[1:]:
            if any(not np.array_equal(made.axes[axis], first.axes[axis]) for axis in AXES):
                raise TableError(f"{made.name} is swept on another grid than {first.name}")
        self.axes = first.axes
        self.values = {}
        self.which = np.arange(len(self.tables))

    def __len__(self):
        return len(self.tables)

    def select(self, which):
        chosen = Stack.__new__(Stack)
        chosen.tables, chosen.axes, chosen.values = self.tables, self.axes, self.values
        chosen.which = np.asarray(which, dtype=int)
        return chosen

    def _stacked(self, quantity):
        # currents are kept as logarithms, taken once for every table instead of slice by slice
        if quantity not in self.values:
            values = np.stack([made.data[quantity] for made in self.tables])
            if quantity in ("id_w", "gm_w", "gds_w"):
                np.log(np.maximum(values, FLOOR * 1e-3, out=values), out=values)
            self.values[quantity] = values
        return self.values[quantity]

    def _points(self, *values):
        """The table of each point, and the figures as given; a figure shared by every point is worked on once."""
        values = [np.asarray(value, dtype=float) for value in values]
        shape = np.broadcast_shapes(self.which.shape, *(value.shape for value in values))
        return np.broadcast_to(self.which, shape), values

    def _refuse(self, error, which, flags, message, *values):
        """Raise error for the first flagged point, message formatted with that point's figures."""
        first = np.flatnonzero(np.broadcast_to(flags, which.shape))[0]
        figures = [np.broadcast_to(value, which.shape).flat[first] for value in values]
        raise error(f"{self.tables[which.flat[first]].name}: " + message.format(*figures))

    def _inside(self, which, axis, values):
        grid = self.axes[axis]
        low, high = float(grid[0]), float(grid[-1])
        inside = (values >= low - 1e-9) & (values <= high + 1e-9)
        if not inside.all():
            self._refuse(OutOfGrid, which, ~inside, f"{axis} = {{}} lies outside the table's {low} to {high}", values)

    def _weights(self, axis, values, log=False):
        grid = np.log(self.axes[axis]) if log else self.axes[axis]
        values = np.log(values) if log else values
        index = np.minimum(np.maximum(np.searchsorted(grid, values) - 1, 0), len(grid) - 2)
        share = (values - grid[index]) / (grid[index + 1] - grid[index])
        return index, np.minimum(np.maximum(share, 0.0), 1.0)

    def _plane(self, quantity, which, l, vsb, vds, columns):
        """Sum over the eight corners of L (log), body and drain bias, in Table._plane's order."""
        for axis, values in (("l", l), ("vsb", vsb), ("vds", vds)):
            self._inside(which, axis, values)
        i, ti = self._weights("l", l, log=True)
        j, tj = self._weights("vsb", vsb)
        k, tk = self._weights("vds", vds)
        values = self._stacked(quantity)
        _, lengths, bodies, drains, gates = values.shape

        base = ((which * lengths + i) * bodies + j) * drains + k
        curves = values.reshape(-1, gates)

        # the eight corners summed one by one in Table._plane's order
        total = 0.0
        for a, wa in ((0, 1 - ti), (1, ti)):
            for b, wb in ((0, 1 - tj), (1, tj)):
                for c, wc in ((0, 1 - tk), (1, tk)):
                    row = base + (a * bodies + b) * drains + c
                    part = curves[row] if columns is None else values.take(row[..., None] * gates + columns)
                    part *= np.asarray(wa * wb * wc)[..., None]
                    total = total + part
        return total

    def at(self, quantity, l, vgs, vds, vsb=0.0):
        if quantity not in QUANTITIES:
            raise TableError(f"unknown quantity '{quantity}'")
        which, (l, vgs, vds, vsb) = self._points(l, vgs, vds, vsb)
        self._inside(which, "vgs", vgs)
        grid = self.axes["vgs"]
        last = len(grid) - 1
        place = np.searchsorted(grid, vgs, side="right") - 1
        left = np.minimum(np.maximum(place, 0), last - 1)
        curve = self._plane(quantity, which, l, vsb, vds, left[..., None] + np.arange(2))
        log = quantity in ("id_w", "gm_w", "gds_w")

        # Table.at takes the log of the exponential that Table._plane returns; the round trip
        # moves the last bit, so it is kept
        if log:
            curve = np.log(np.exp(curve))
        lower, upper = curve[..., 0], curve[..., 1]
        slope = (upper - lower) / (grid[left + 1] - grid[left])
        value = slope * (vgs - grid[left]) + lower
        value = np.where(grid[left] == vgs, lower, value)
        value = np.where(place < 0, lower, value)
        value = np.where(place >= last, upper, value)
        return np.exp(value) if log else value

    def density(self, l, vgs, vds, vsb=0.0):
        return self.at("id_w", l, vgs, vds, vsb)

    def vgs_for(self, density, l, vds, vsb=0.0):
        which, (density, l, vds, vsb) = self._points(density, l, vds, vsb)
        refused = ~(density > 0) | ~np.isfinite(density)
        if refused.any():
            self._refuse(TableError, which, refused, "current density must be positive, not {}", density)
        curve = np.exp(self._plane("id_w", which, l, vsb, vds, None))
        grid = self.axes["vgs"]
        last = len(grid) - 1
        usable = curve > FLOOR
        empty = ~usable.any(axis=-1)
        if empty.any():
            self._refuse(OutOfGrid, which, empty, "no current above the floor at vds = {} V", vds)
        start = np.argmax(usable, axis=-1)
        log_curve = np.log(curve)
        counted = np.arange(last + 1) >= start[..., None]
        falling = ((np.diff(log_curve, axis=-1) <= 0) & counted[..., :-1]).any(axis=-1)
        if falling.any():
            self._refuse(TableError, which, falling, "current does not rise with vgs at l = {}, vds = {}", l, vds)
        target = np.log(density)
        bottom = np.take_along_axis(log_curve, start[..., None], -1)[..., 0]
        outside = (target < bottom) | (target > log_curve[..., -1])
        if outside.any():
            self._refuse(OutOfGrid, which, outside, "{:.3g} A/um lies outside the table's {:.3g} to {:.3g} A/um "
                         "at l = {}, vds = {}", density, np.exp(bottom), curve[..., -1], l, vds)

        # interpolate the rising part from start on, as np.interp would
        place = start + np.sum(counted & (log_curve <= target[..., None]), axis=-1) - 1
        left = np.minimum(place, last - 1)
        lower = np.take_along_axis(log_curve, left[..., None], -1)[..., 0]
        upper = np.take_along_axis(log_curve, left[..., None] + 1, -1)[..., 0]
        slope = (grid[left + 1] - grid[left]) / (upper - lower)
        value = slope * (target - lower) + grid[left]
        value = np.where(lower == target, grid[left], value)
        return np.where(place >= last, grid[last], value)


def check(made, source):
    missing = [key for key in META if key not in made.meta]
    if missing:
        raise TableError(f"{source}: metadata lacks '{missing[0]}'")
    width = made.meta["width"]
    if isinstance(width, bool) or not isinstance(width, (int, float)) or not math.isfinite(width) or width <= 0:
        raise TableError(f"{source}: width {width!r} is not a positive number of um")
    for axis in AXES:
        grid = made.axes.get(axis)
        if grid is None:
            raise TableError(f"{source}: axis '{axis}' missing")
        grid = np.asarray(grid, dtype=float)
        if grid.ndim != 1 or len(grid) < 2 or not np.all(np.diff(grid) > 0):
            raise TableError(f"{source}: axis '{axis}' is not a rising list of two or more points")
        made.axes[axis] = grid
    shape = tuple(len(made.axes[axis]) for axis in AXES)
    for quantity in QUANTITIES:
        values = made.data.get(quantity)
        if values is None:
            raise TableError(f"{source}: quantity '{quantity}' missing")
        values = np.asarray(values, dtype=float)
        if values.shape != shape:
            raise TableError(f"{source}: '{quantity}' has shape {values.shape}, the axes give {shape}")
        if not np.all(np.isfinite(values)):
            raise TableError(f"{source}: '{quantity}' holds values that are not finite")
        made.data[quantity] = values


def save(made, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    arrays = {f"axis_{axis}": made.axes[axis] for axis in AXES}
    arrays.update({quantity: made.data[quantity].astype(np.float32) for quantity in QUANTITIES})
    arrays["meta"] = np.array(json.dumps(made.meta, sort_keys=True))
    temporary = path.with_suffix(".part.npz")
    np.savez_compressed(temporary, **arrays)
    temporary.replace(path)


def load(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such table (run fcoc tables)")
    try:
        with np.load(path, allow_pickle=False) as stored:
            contents = {key: stored[key] for key in stored.files}
    except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
        raise TableError(f"{path}: not a readable table ({error})") from None
    if "meta" not in contents:
        raise TableError(f"{path}: metadata missing")
    try:
        meta = json.loads(str(contents["meta"]))
    except json.JSONDecodeError:
        raise TableError(f"{path}: metadata is not JSON") from None
    axes = {axis: contents.get(f"axis_{axis}") for axis in AXES}
    data = {quantity: contents.get(quantity) for quantity in QUANTITIES}
    made = Table.__new__(Table)
    made.meta, made.axes, made.data = meta, axes, data
    check(made, str(path))
    return made


def same_width(first, second):
    return math.isclose(first, second, rel_tol=0, abs_tol=1e-6)


def check_width(device, width):
    """The drawn width that matches width, or TableError when no table is swept there."""
    if device not in DRAWN:
        raise TableError(f"no tables are swept for {device}; the kinds are {', '.join(DRAWN)}")
    drawn = ", ".join(f"{value:g}" for value in DRAWN[device])
    try:
        width = float(width)
    except (TypeError, ValueError):
        raise TableError(f"{device} finger width '{width}' is not a number; the generators draw {drawn}") from None
    for value in DRAWN[device]:
        if same_width(width, value):
            return value
    raise TableError(f"no table is swept at w = {width:g} um for {device}; the generators draw {drawn}")


def parse_name(path, device):
    match = re.fullmatch(rf"{re.escape(device)}_w(\d+(?:\.\d+)?)_([a-z]+)_(-?\d+)\.npz", Path(path).name)
    if match is None:
        raise TableError(f"{path}: not named {device}_w{{width}}_{{corner}}_{{temperature}}.npz "
                         "(remove it and run fcoc tables)")
    return float(match[1]), match[2], int(match[3])


def load_all(folder, device, width, corners=None, temperatures=None):
    """Every table of a device at one drawn finger width; a corner or temperature without a table fails.

    A worst-case scan over an incomplete set would silently pick among the rest.
    """
    width = check_width(device, width)
    corners = CORNERS if corners is None else corners
    temperatures = TEMPERATURES if temperatures is None else temperatures
    everything = sorted(Path(folder).glob(f"{device}_*.npz"))
    if not everything:
        raise TableError(f"{folder}: no {device} tables (run fcoc tables)")

    # a stray table of an undrawn width means the folder is stale against the generators
    paths = []
    for path in everything:
        named_width, named_corner, named_temperature = parse_name(path, device)
        try:
            check_width(device, named_width)
        except TableError as error:
            raise TableError(f"{path}: {error} (remove it and run fcoc tables)") from None
        if same_width(named_width, width):
            paths.append((path, named_corner, named_temperature))
    if not paths:
        raise TableError(f"{folder}: no {device} tables at w = {width:g} um (run fcoc tables)")

    tables = []
    found = {}
    for path, named_corner, named_temperature in paths:
        made = load(path)
        if made.meta["device"] != device:
            raise TableError(f"{path}: holds {made.meta['device']}, not {device}")
        if not same_width(made.meta["width"], width):
            raise TableError(f"{path}: swept at w = {made.meta['width']:g} um, the name says {width:g} um")
        key = (made.meta["corner"], made.meta["temperature"])
        if key != (named_corner, named_temperature):
            raise TableError(f"{path}: holds {key[0]}, {key[1]} C, "
                             f"the name says {named_corner}, {named_temperature} C")
        if key in found:
            raise TableError(f"{path}: {device} at w = {width:g} um, {key[0]}, {key[1]} C also in {found[key]}")
        found[key] = path
        tables.append(made)

    wanted = {(corner, temperature) for corner in corners for temperature in temperatures}
    missing = sorted(wanted - set(found))
    if missing:
        names = ", ".join(f"{corner} {temperature} C" for corner, temperature in missing)
        raise TableError(f"{folder}: no {device} table at w = {width:g} um, {names} (run fcoc tables)")
    extra = sorted(set(found) - wanted)
    if extra:
        raise TableError(f"{found[extra[0]]}: {extra[0][0]}, {extra[0][1]} C is not in the sweep")
    return tables
