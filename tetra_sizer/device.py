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
        self._alone = None

    def _stack(self):
        """These curves as a stack of one corner, which does the interpolation."""
        if self._alone is None:
            self._alone = Stack([self])
        return self._alone

    def _check(self, axis, values, name, unit, low=None):
        low = axis[0] if low is None else low
        least, greatest = values.min(), values.max()
        if not (least >= low - TOLERANCE and greatest <= axis[-1] + TOLERANCE):
            if not (np.isfinite(least) and np.isfinite(greatest)):
                raise OutsideTable(f"{self.device} at {self.corner}: {name} is not a number")
            worst = least if low - least > greatest - axis[-1] else greatest
            raise OutsideTable(f"{self.device} at {self.corner}: {name} = {worst:.4g} {unit} is outside the table "
                               f"({low:g} to {axis[-1]:g} {unit}) at L = {self.l:g} um")

    def at(self, names, vgs, vds, vsb):
        """{name: array} per um of width at the points; VDS may go down to 0 V, and a point off
        the table is an error."""
        vgs, vds, vsb = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (vgs, vds, vsb)))
        self._check(self.vsb, vsb, "VSB", "V")
        self._check(self.vds, vds, "VDS", "V", low=0.0)
        self._check(self.vgs, vgs, "VGS", "V")
        return self._stack().held(names, vgs, vds, vsb, 0)

    def vgs_at(self, id_w, vds, vsb):
        """VGS that carries the density id_w (A/um) at the points."""
        return self._stack().vgs_at(id_w, vds, vsb, 0)


def _outside(message, where, shape):
    """OutsideTable that also gives the point it was raised at: its flat index in an array of shape."""
    error = OutsideTable(message)
    error.point = (where, shape)
    return error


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
        nvsb, nvds, nvgs = self._shape
        self._vds_steps = np.diff(self.vds)
        nid = self._inverse_shape[2]
        self._inverse_offsets = np.array([(a * nvds + b) * nid + c for a in (0, 1) for b in (0, 1) for c in (0, 1)])
        self._offsets = np.array([(a * nvds + b) * nvgs + c for a in (0, 1) for b in (0, 1) for c in (0, 1)])
        self._steps = {}
        for name, axis in (("vgs", self.vgs), ("vsb", self.vsb), ("log_id", LOG_ID_W)):
            steps = np.diff(axis)
            if len(steps) and np.allclose(steps, steps[0], rtol=1e-6, atol=1e-9):
                self._steps[name] = float(steps[0])

    def held(self, names, vgs, vds, vsb, corner):
        """As at, with each voltage first held to the table's range (VDS down to 0 V); only a
        value that is not a number is an error."""
        vgs, vds, vsb = (np.asarray(value, dtype=float) for value in (vgs, vds, vsb))
        shape = np.broadcast_shapes(vgs.shape, vds.shape, vsb.shape, np.shape(corner))
        if np.isnan(vgs.sum() + vds.sum() + vsb.sum()):
            for value in (vgs, vds, vsb):
                if np.isnan(value).any():
                    where = int(np.flatnonzero(np.isnan(np.broadcast_to(value, shape)).ravel())[0])
                    corner_of = np.broadcast_to(corner, shape).ravel()[where]
                    raise _outside(f"{self.device} at {self.corners[corner_of]}: a voltage is not a number",
                                   where, shape)
        sizes = self._shape
        vds = np.minimum(np.maximum(vds, 0.0), self.vds[-1])
        lower_sb, weight_sb = self._uniform(self.vsb, self._steps.get("vsb"), vsb)
        lower_gs, weight_gs = self._uniform(self.vgs, self._steps.get("vgs"), vgs)
        vds_held = np.maximum(vds, self.vds[0])
        lower_ds = np.minimum(np.searchsorted(self.vds, vds_held, side="right"), len(self.vds) - 1) - 1
        weight_ds = (vds_held - self.vds[lower_ds]) / self._vds_steps[lower_ds]
        base = ((corner * sizes[0] + lower_sb) * sizes[1] + lower_ds) * sizes[2] + lower_gs
        index = np.broadcast_to(base, shape)[None] + self._offsets.reshape((8,) + (1,) * len(shape))
        triode = vds < self.vds[0]
        result = {}
        for name in names:
            # Linear in VGS, then VDS, then VSB
            values = self._flat[name][index]
            along_gs = values[0::2] + weight_gs * (values[1::2] - values[0::2])
            along_ds = along_gs[0::2] + weight_ds * (along_gs[1::2] - along_gs[0::2])
            total = along_ds[0] + weight_sb * (along_ds[1] - along_ds[0])
            value = np.exp(total) if name in LOG_COLUMNS else total
            if name in TRIODE_QUANTITIES and triode.any():
                value = np.where(triode, value * vds / self.vds[0], value)
            result[name] = np.broadcast_to(value, shape) if value.shape != shape else value
        return result

    @staticmethod
    def _uniform(axis, step, values):
        """Lower grid index and weight on an axis of equal steps, the values held to its ends."""
        held = np.minimum(np.maximum(values, axis[0]), axis[-1])
        if step is None:
            upper = np.maximum(np.minimum(np.searchsorted(axis, held, side="right"), len(axis) - 1), 1)
            lower = upper - 1
            return lower, (held - axis[lower]) / (axis[upper] - axis[lower])
        place = (held - axis[0]) / step
        lower = np.minimum(place.astype(np.intp), len(axis) - 2)
        return lower, place - lower

    def vgs_at(self, id_w, vds, vsb, corner):
        """VGS that carries the density id_w (A/um) at the points, each at the corner of its index."""
        id_w, vds, vsb = (np.asarray(value, dtype=float) for value in (id_w, vds, vsb))
        shape = np.broadcast_shapes(id_w.shape, vds.shape, vsb.shape, np.shape(corner))
        corner = np.asarray(corner)

        def name_of(bad):
            where = int(np.flatnonzero(np.broadcast_to(bad, shape).ravel())[0])
            return self.corners[np.broadcast_to(corner, shape).ravel()[where]], where

        def outside(bad, text):
            name, where = name_of(bad)
            return _outside(f"{self.device} at {name}: {text}", where, shape)

        if not np.all(id_w > 0):
            raise outside(~(id_w > 0), "a density is not positive")
        # Below 0.1 V the current was taken as falling linearly with VDS
        log_id = np.log10(id_w * np.where(vds < self.vds[0], self.vds[0] / np.maximum(vds, 1e-6), 1.0))
        vds = np.maximum(vds, self.vds[0])
        for axis, values, label, unit in ((self.vsb, vsb, "VSB", "V"), (self.vds, vds, "VDS", "V"),
                                          (LOG_ID_W, log_id, "log10 ID/W", "")):
            least, greatest = values.min(), values.max()
            if least >= axis[0] - TOLERANCE and greatest <= axis[-1] + TOLERANCE:
                continue
            if not (np.isfinite(least) and np.isfinite(greatest)):
                raise outside(~np.isfinite(values), f"{label} is not a number")
            worst = least if axis[0] - least > greatest - axis[-1] else greatest
            raise outside(values == worst, f"{label} = {worst:.4g} {unit} is outside the table "
                                           f"({axis[0]:g} to {axis[-1]:g} {unit}) at L = {self.l:g} um")
        sizes = self._inverse_shape
        lower_sb, weight_sb = self._uniform(self.vsb, self._steps.get("vsb"), vsb)
        lower_id, weight_id = self._uniform(LOG_ID_W, self._steps.get("log_id"), log_id)
        vds = np.minimum(vds, self.vds[-1])
        lower_ds = np.minimum(np.searchsorted(self.vds, vds, side="right"), len(self.vds) - 1) - 1
        weight_ds = (vds - self.vds[lower_ds]) / self._vds_steps[lower_ds]
        base = ((corner * sizes[0] + lower_sb) * sizes[1] + lower_ds) * sizes[2] + lower_id
        index = np.broadcast_to(base, shape)[None] + self._inverse_offsets.reshape((8,) + (1,) * len(shape))
        values = self._inverse_flat[index]
        along_id = values[0::2] + weight_id * (values[1::2] - values[0::2])
        along_ds = along_id[0::2] + weight_ds * (along_id[1::2] - along_id[0::2])
        total = along_ds[0] + weight_sb * (along_ds[1] - along_ds[0])
        if not np.all(np.isfinite(total)):
            where = name_of(~np.isfinite(total))[1]
            raise outside(~np.isfinite(total), f"a density of {np.broadcast_to(id_w, shape).ravel()[where]:.3g} A/um "
                                               f"is above the top of the sweep at L = {self.l:g} um")
        return np.broadcast_to(total, shape) if total.shape != shape else total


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


def bisect(residual, low, high, steps=20, halvings=8, secants=4):
    """Root of a residual that falls as its argument rises, elementwise between low and high.
    Where it keeps one sign, the end it stays on is returned, moved inwards by 2**-(steps + 1)
    of the range.

    The bracket is halved a few times and then closed by false position with the Illinois
    rule, which takes 13 calls of the residual where halving alone would take 20. On a smooth
    residual it lands within a few microvolts, but where the slope changes at the root it can
    miss by far more than 2**-steps of the range: by 1.6 mV over 0 to 3.3 V where the slope
    changes tenfold. On the tables' residuals of 240 trials it came within 7.75 uV of 20 halvings
    (design review, T10)."""
    low, high = np.broadcast_arrays(np.asarray(low, dtype=float), np.asarray(high, dtype=float))
    start, end = low.copy(), high.copy()
    low, high = low.copy(), high.copy()
    r_low = np.full(low.shape, np.nan)
    r_high = np.full(low.shape, np.nan)
    for _ in range(halvings):
        middle = 0.5 * (low + high)
        value = residual(middle)
        above = value > 0
        low = np.where(above, middle, low)
        r_low = np.where(above, value, r_low)
        high = np.where(above, high, middle)
        r_high = np.where(above, r_high, value)

    # An end that never moved gets its residual now
    unknown = np.isnan(r_low)
    value = residual(np.where(unknown, low, high))
    r_low = np.where(unknown, value, r_low)
    r_high = np.where(unknown, r_high, value)
    bracketed = (r_low > 0) & ~(r_high > 0)
    inward = (end - start) * 2.0 ** -(steps + 1)
    outside = np.where(r_high > 0, end - inward, start + inward)

    root = 0.5 * (low + high)
    side = np.zeros(low.shape, dtype=int)
    for _ in range(secants):
        span = r_low - r_high
        guess = np.where(bracketed & (span > 0), low + r_low / np.where(span > 0, span, 1.0) * (high - low), root)
        guess = np.where(bracketed, np.clip(guess, low, high), 0.5 * (low + high))
        value = residual(guess)
        above = value > 0
        r_high = np.where(above & (side == 1), 0.5 * r_high, r_high)
        r_low = np.where(~above & (side == -1), 0.5 * r_low, r_low)
        low = np.where(above, guess, low)
        r_low = np.where(above, value, r_low)
        high = np.where(above, high, guess)
        r_high = np.where(above, r_high, value)
        side = np.where(above, 1, -1)
        root = guess
    return np.where(bracketed, root, outside)
