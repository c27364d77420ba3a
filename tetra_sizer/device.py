import math
from functools import lru_cache

import numpy as np
from scipy.interpolate import PchipInterpolator

from tetra_sizer.lookup import TOLERANCE, Lookup, OutsideTable

# Per-um quantities kept for the operating-point solver; the first group is
# positive and is interpolated on a log scale
LOG_COLUMNS = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd")
LINEAR_COLUMNS = ("vth", "vdsat")

# Inverse grid of the density, log10 of A/um
LOG_ID_W = np.arange(-13.0, -2.5 + 1e-9, 0.02)

# Below the first VDS of the tables a device is in deep triode, where the current
# and gm rise about linearly from zero. A straight line to the 0.1 V curve gives
# less current than the device has, since ID is concave in VDS.
TRIODE_QUANTITIES = ("id", "gm")


class Curves:
    """One device of one corner at one L: the table columns over (VSB, VDS, VGS)
    per um of width, for many operating points at a time.

    Lengths between grid values are interpolated in log L inside the model bin at
    fixed VGS. Points between grid lines are interpolated linearly, on a log scale
    for currents, conductances and capacitances.
    """

    def __init__(self, lookup, l):
        self.device = lookup.device
        self.corner = lookup.corner
        self.l = float(l)
        self.vsb = lookup.vsb
        self.vds = lookup.vds
        self.vgs = lookup.vgs
        width = float(lookup.table.meta["w_um"])

        indices = lookup._bin_of(self.l)
        self.columns = {}
        for name in LOG_COLUMNS + LINEAR_COLUMNS:
            values = lookup._columns[name][indices]
            if name in LOG_COLUMNS:
                values = np.log(np.maximum(np.abs(values) / width, 1e-30))
            if len(indices) > 1:
                values = PchipInterpolator(lookup._log_l[indices], values, axis=0)(math.log(self.l))
            else:
                values = values[0]
            self.columns[name] = values

        # VGS of each grid curve at the densities of LOG_ID_W; NaN above the top of the sweep
        log_id = self.columns["id"] / math.log(10)
        self.inverse = np.empty(log_id.shape[:2] + (len(LOG_ID_W),))
        for index in np.ndindex(log_id.shape[:2]):
            curve = np.maximum.accumulate(log_id[index])
            self.inverse[index] = np.interp(LOG_ID_W, curve, self.vgs, left=self.vgs[0], right=np.nan)

        # Flat copies for gathering the eight grid points around each point at once
        self._shape = self.columns["id"].shape
        self._flat = {name: values.ravel() for name, values in self.columns.items()}
        self._inverse_flat = self.inverse.ravel()
        self._steps = {}
        for axis in (self.vgs, self.vsb, LOG_ID_W):
            steps = np.diff(axis)
            if np.allclose(steps, steps[0], rtol=1e-6, atol=1e-9):
                self._steps[id(axis)] = float(steps[0])

    def _locate(self, axis, values, name, unit, low=None):
        low = axis[0] if low is None else low
        least, greatest = values.min(), values.max()
        if not (least >= low - TOLERANCE and greatest <= axis[-1] + TOLERANCE):
            if not (np.isfinite(least) and np.isfinite(greatest)):
                raise OutsideTable(f"{self.device} at {self.corner}: {name} is not a number")
            worst = least if low - least > greatest - axis[-1] else greatest
            raise OutsideTable(f"{self.device} at {self.corner}: {name} = {worst:.4g} {unit} is outside the table "
                               f"({low:g} to {axis[-1]:g} {unit}) at L = {self.l:g} um")
        clipped = np.minimum(np.maximum(values, axis[0]), axis[-1])
        step = self._steps.get(id(axis))
        if step is not None:
            upper = np.minimum((clipped - axis[0]) / step, len(axis) - 1.5).astype(int) + 1
        else:
            upper = np.minimum(np.searchsorted(axis, clipped, side="right"), len(axis) - 1)
            upper = np.maximum(upper, 1)
        lower = upper - 1
        weight = (clipped - axis[lower]) / (axis[upper] - axis[lower])
        return lower, upper, weight

    @staticmethod
    def _corners(sizes, first, second, third):
        """Flat indices (8, N) and weights (8, N) of the grid points around each point."""
        (a0, a1, aw), (b0, b1, bw), (c0, c1, cw) = first, second, third
        index = np.empty((8,) + a0.shape, dtype=np.intp)
        weight = np.empty((8,) + a0.shape)
        k = 0
        for a, wa in ((a0, 1 - aw), (a1, aw)):
            for b, wb in ((b0, 1 - bw), (b1, bw)):
                for c, wc in ((c0, 1 - cw), (c1, cw)):
                    index[k] = (a * sizes[1] + b) * sizes[2] + c
                    weight[k] = wa * wb * wc
                    k += 1
        return index, weight

    def at(self, names, vgs, vds, vsb):
        """{name: array} per um of width at the points; VDS may go down to 0 V."""
        vgs, vds, vsb = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (vgs, vds, vsb)))
        index, weight = self._corners(self._shape, self._locate(self.vsb, vsb, "VSB", "V"),
                                      self._locate(self.vds, vds, "VDS", "V", low=0.0),
                                      self._locate(self.vgs, vgs, "VGS", "V"))
        triode = vds < self.vds[0]
        result = {}
        for name in names:
            total = (self._flat[name][index] * weight).sum(axis=0)
            value = np.exp(total) if name in LOG_COLUMNS else total
            if name in TRIODE_QUANTITIES and triode.any():
                value = np.where(triode, value * vds / self.vds[0], value)
            result[name] = value
        return result

    def vgs_at(self, id_w, vds, vsb):
        """VGS that carries the density id_w (A/um) at the points."""
        id_w, vds, vsb = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (id_w, vds, vsb)))
        if np.any(~(id_w > 0)):
            raise OutsideTable(f"{self.device} at {self.corner}: a density is not positive")
        # Below 0.1 V the current was taken as falling linearly with VDS
        scale = np.where(vds < self.vds[0], self.vds[0] / np.maximum(vds, 1e-6), 1.0)
        log_id = np.log10(id_w * scale)
        index, weight = self._corners(self.inverse.shape, self._locate(self.vsb, vsb, "VSB", "V"),
                                      self._locate(self.vds, np.maximum(vds, self.vds[0]), "VDS", "V"),
                                      self._locate(LOG_ID_W, log_id, "log10 ID/W", ""))
        total = (self._inverse_flat[index] * weight).sum(axis=0)
        if np.any(~np.isfinite(total)):
            raise OutsideTable(f"{self.device} at {self.corner}: a density of {np.max(id_w):.3g} A/um is above "
                               f"the top of the sweep at L = {self.l:g} um")
        return total


class Stack:
    """Curves of one device at one L over several corners, for points that each carry the
    index of their corner. Gives the same values as the Curves of each corner."""

    def __init__(self, curves):
        first = curves[0]
        for other in curves[1:]:
            if not all(np.array_equal(getattr(other, axis), getattr(first, axis)) for axis in ("vgs", "vds", "vsb")):
                raise OutsideTable(f"{first.device}: the tables of {first.corner} and {other.corner} have other grids")
        self.device = first.device
        self.l = first.l
        self.corners = [item.corner for item in curves]
        self.vsb, self.vds, self.vgs = first.vsb, first.vds, first.vgs
        self._shape = first._shape
        self._inverse_shape = first.inverse.shape
        self._flat = {name: np.concatenate([item._flat[name] for item in curves]) for name in first._flat}
        self._inverse_flat = np.concatenate([item._inverse_flat for item in curves])
        self._steps = {}
        for name, axis in (("vgs", self.vgs), ("vsb", self.vsb), ("log_id", LOG_ID_W)):
            steps = np.diff(axis)
            if len(steps) and np.allclose(steps, steps[0], rtol=1e-6, atol=1e-9):
                self._steps[name] = float(steps[0])

    def _locate(self, axis, values, name, unit, corner, key, low=None):
        low = axis[0] if low is None else low
        least, greatest = values.min(), values.max()
        if not (least >= low - TOLERANCE and greatest <= axis[-1] + TOLERANCE):
            if not (np.isfinite(least) and np.isfinite(greatest)):
                where = int(np.flatnonzero(~np.isfinite(values.ravel()))[0])
                raise OutsideTable(f"{self.device} at {self.corners[corner.ravel()[where]]}: {name} is not a number")
            worst = least if low - least > greatest - axis[-1] else greatest
            where = int(np.argmin(values) if worst == least else np.argmax(values))
            raise OutsideTable(f"{self.device} at {self.corners[corner.ravel()[where]]}: {name} = {worst:.4g} {unit} "
                               f"is outside the table ({low:g} to {axis[-1]:g} {unit}) at L = {self.l:g} um")
        clipped = np.minimum(np.maximum(values, axis[0]), axis[-1])
        step = self._steps.get(key)
        if step is not None:
            upper = np.minimum((clipped - axis[0]) / step, len(axis) - 1.5).astype(int) + 1
        else:
            upper = np.minimum(np.searchsorted(axis, clipped, side="right"), len(axis) - 1)
            upper = np.maximum(upper, 1)
        lower = upper - 1
        weight = (clipped - axis[lower]) / (axis[upper] - axis[lower])
        return lower, upper, weight

    @staticmethod
    def _corners(sizes, corner, first, second, third):
        index, weight = Curves._corners(sizes, first, second, third)
        return index + corner * (sizes[0] * sizes[1] * sizes[2]), weight

    def at(self, names, vgs, vds, vsb, corner):
        """{name: array} per um of width at the points, each at the corner of its index."""
        vgs, vds, vsb, corner = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (vgs, vds, vsb)),
                                                    np.asarray(corner))
        index, weight = self._corners(self._shape, corner,
                                      self._locate(self.vsb, vsb, "VSB", "V", corner, "vsb"),
                                      self._locate(self.vds, vds, "VDS", "V", corner, "vds", low=0.0),
                                      self._locate(self.vgs, vgs, "VGS", "V", corner, "vgs"))
        triode = vds < self.vds[0]
        result = {}
        for name in names:
            total = (self._flat[name][index] * weight).sum(axis=0)
            value = np.exp(total) if name in LOG_COLUMNS else total
            if name in TRIODE_QUANTITIES and triode.any():
                value = np.where(triode, value * vds / self.vds[0], value)
            result[name] = value
        return result

    def vgs_at(self, id_w, vds, vsb, corner):
        """VGS that carries the density id_w (A/um) at the points, each at the corner of its index."""
        id_w, vds, vsb, corner = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (id_w, vds, vsb)),
                                                     np.asarray(corner))
        if np.any(~(id_w > 0)):
            where = int(np.flatnonzero(~(id_w.ravel() > 0))[0])
            raise OutsideTable(f"{self.device} at {self.corners[corner.ravel()[where]]}: a density is not positive")
        scale = np.where(vds < self.vds[0], self.vds[0] / np.maximum(vds, 1e-6), 1.0)
        log_id = np.log10(id_w * scale)
        index, weight = self._corners(self._inverse_shape, corner,
                                      self._locate(self.vsb, vsb, "VSB", "V", corner, "vsb"),
                                      self._locate(self.vds, np.maximum(vds, self.vds[0]), "VDS", "V", corner, "vds"),
                                      self._locate(LOG_ID_W, log_id, "log10 ID/W", "", corner, "log_id"))
        total = (self._inverse_flat[index] * weight).sum(axis=0)
        if np.any(~np.isfinite(total)):
            where = int(np.flatnonzero(~np.isfinite(total.ravel()))[0])
            raise OutsideTable(f"{self.device} at {self.corners[corner.ravel()[where]]}: a density of "
                               f"{id_w.ravel()[where]:.3g} A/um is above the top of the sweep at L = {self.l:g} um")
        return total


@lru_cache(maxsize=None)
def _lookup(root, corner, device):
    return Lookup.load(root, corner, device)


@lru_cache(maxsize=4096)
def curves(root, corner, device, l):
    """Curves of a table under root, kept for the run since the search asks for few lengths."""
    return Curves(_lookup(root, corner, device), l)


@lru_cache(maxsize=1024)
def stack(root, corners, device, l):
    """Curves of a table under root at each of the corners (a tuple of names), stacked."""
    return Stack([curves(root, corner, device, l) for corner in corners])


def lookup(root, corner, device):
    return _lookup(str(root), corner, device)


def bisect(residual, low, high, steps=20):
    """Root of a residual that falls as its argument rises, elementwise between low and high.
    Where it keeps one sign the nearer end is returned."""
    low, high = np.broadcast_arrays(np.asarray(low, dtype=float), np.asarray(high, dtype=float))
    low, high = low.copy(), high.copy()
    for _ in range(steps):
        middle = 0.5 * (low + high)
        above = residual(middle) > 0
        low = np.where(above, middle, low)
        high = np.where(above, high, middle)
    return 0.5 * (low + high)
