import math

import numpy as np
from scipy.interpolate import PchipInterpolator

from tetra_sizer import corners, tables

# Below this density the kit's currents are too small to differentiate cleanly,
# and gm/ID picks up noise above its weak-inversion plateau.
FLOOR_ID_W = 1e-10  # A/um

# Quantity -> (expression on the table columns, interpolated on a log scale)
QUANTITIES = {
    "ID_W": (lambda c: c["id_w"], True),  # A/um
    "GM_ID": (lambda c: c["gm_id"], False),  # 1/V
    "GM_GDS": (lambda c: c["gm_gds"], True),
    "FT": (lambda c: c["ft"], True),  # Hz
    "VGS": (lambda c: c["vgs"], False),  # V
    "VTH": (lambda c: c["vth"], False),  # V
    "VDSAT": (lambda c: c["vdsat"], False),  # V
    "CGG_W": (lambda c: c["cgg"] / c["w"], True),  # F/um, nearly as L
    "CGS_W": (lambda c: c["cgs"] / c["w"], True),  # F/um, nearly as L
    "CGD_W": (lambda c: c["cgd"] / c["w"], True),  # F/um, nearly as L
    "GMBS_GM": (lambda c: c["gmbs"] / c["gm"], False),
}
TOLERANCE = 1e-9


class OutsideTable(Exception):
    pass


def _bracket(axis, value, name, unit):
    """[(index, weight)] of the grid points around value; off the grid is an error."""
    if not math.isfinite(value):
        raise OutsideTable(f"{name} = {value} is not a number")
    if value < axis[0] - TOLERANCE or value > axis[-1] + TOLERANCE:
        raise OutsideTable(f"{name} = {value:g} {unit} is outside the table ({axis[0]:g} to {axis[-1]:g} {unit})")
    index = int(np.searchsorted(axis, value - TOLERANCE))
    index = min(index, len(axis) - 1)
    if abs(axis[index] - value) <= TOLERANCE:
        return [(index, 1.0)]
    lower = index - 1
    weight = (value - axis[lower]) / (axis[index] - axis[lower])
    return [(lower, 1.0 - weight), (index, weight)]


def _bins(text, lengths, label):
    """Lists of L indices, one a model bin, from a header like "0.5 0.6, 0.61 0.8"."""
    if text is None:
        return [list(range(len(lengths)))]
    bins = []
    try:
        for group in text.split(","):
            bins.append([int(np.flatnonzero(np.isclose(lengths, float(word), atol=TOLERANCE))[0])
                         for word in group.split()])
    except (ValueError, IndexError):
        raise OutsideTable(f"{label}: l_bins {text!r} does not match the L values of the table") from None
    if [index for group in bins for index in group] != list(range(len(lengths))):
        raise OutsideTable(f"{label}: l_bins {text!r} does not hold every L once, in order")
    return bins


class Lookup:
    """gm/ID lookup on one device table of one corner."""

    def __init__(self, table):
        self.table = table
        self.device = table.meta["device"]
        self.corner = table.meta["corner"]
        data = table.data
        self.l = np.unique(data["l"].to_numpy())
        self.vsb = np.unique(data["vsb"].to_numpy())
        self.vds = np.unique(data["vds"].to_numpy())
        self.vgs = np.unique(data["vgs"].to_numpy())
        shape = (len(self.l), len(self.vsb), len(self.vds), len(self.vgs))
        self._columns = {name: data[name].to_numpy().reshape(shape) for name in tables.COLUMNS}
        self._columns["w"] = np.full(shape, float(table.meta["w_um"]))
        self._log_l = np.log(self.l)
        self._bins = _bins(table.meta.get("l_bins"), self.l, table.path)

        # Each curve keeps the stretch of VGS on which gm/ID falls strictly and
        # the density is above the floor, searched from the top of the sweep.
        self._start = np.zeros(shape[:3], dtype=int)
        for index in np.ndindex(shape[:3]):
            gm_id = self._columns["gm_id"][index]
            id_w = self._columns["id_w"][index]
            start = len(gm_id) - 1
            while start > 0 and gm_id[start - 1] > gm_id[start] and id_w[start - 1] >= FLOOR_ID_W:
                start -= 1
            self._start[index] = start

    @classmethod
    def load(cls, root, corner, device, corner_file=corners.DEFAULT_PATH):
        """The table of device at a corner, given as a Corner or by its name in corner_file.
        A header of another kit, corner, process, temperature or device is an error."""
        if isinstance(corner, str):
            corner = corners.select(corners.load(corner_file), [corner])[0]
        table = tables.read_table(tables.table_path(root, corner.name, device))
        tables.check_header(table, corner, device)
        return cls(table)

    def _defaults(self, vds, vsb):
        if vds is None:
            vds = float(self.vds[np.argmin(abs(self.vds - self.vds[-1] / 2))])
        if vsb is None:
            vsb = float(self.vsb[0])
        return vds, vsb

    def _bin_of(self, l):
        """The L index at a grid value, else the L indices of the model bin that holds l.
        A gap between bins is an error."""
        around = _bracket(self.l, l, "L", "um")
        if len(around) == 1:
            return [around[0][0]]
        for group in self._bins:
            if self.l[group[0]] - TOLERANCE <= l <= self.l[group[-1]] + TOLERANCE:
                return group
        raise OutsideTable(f"L = {l:g} um lies between two model bins of the table")

    def _where(self, index):
        l_index, vsb_index, vds_index = index
        return f"L = {self.l[l_index]:g} um, VDS = {self.vds[vds_index]:g} V, VSB = {self.vsb[vsb_index]:g} V"

    def _curve_vgs(self, index, gm_id=None, id_w=None):
        """VGS at which one grid curve reaches the gm/ID or the density asked for."""
        start = self._start[index]
        vgs = self.vgs[start:]
        if gm_id is not None:
            values = self._columns["gm_id"][index][start:]
            low, high = values[-1], values[0]
            if not low - TOLERANCE <= gm_id <= high + TOLERANCE:
                raise OutsideTable(f"{self.device} at {self.corner}: gm/ID = {gm_id:g} /V is outside the table "
                                   f"({low:.3g} to {high:.3g} /V) at {self._where(index)}")
            return float(np.interp(gm_id, values[::-1], vgs[::-1]))

        values = self._columns["id_w"][index][start:]
        low, high = values[0], values[-1]
        if not low * (1 - 1e-6) <= id_w <= high * (1 + 1e-6):
            raise OutsideTable(f"{self.device} at {self.corner}: ID/W = {id_w:.3g} A/um is outside the table "
                               f"({low:.3g} to {high:.3g} A/um) at {self._where(index)}")
        return float(np.interp(math.log(id_w), np.log(values), vgs))

    def _curve_value(self, quantity, index, vgs):
        expression, logarithmic = QUANTITIES[quantity]
        columns = {name: column[index] for name, column in self._columns.items()}
        values = np.asarray(expression(columns), dtype=float)
        if logarithmic:
            if np.any(values[self._start[index]:] <= 0):
                raise OutsideTable(f"{self.device} at {self.corner}: {quantity} is not positive at {self._where(index)}")
            return math.log(np.interp(vgs, self.vgs, values))
        return float(np.interp(vgs, self.vgs, values))

    def _points(self, l, vds, vsb):
        """[(index, weight)] of the curves the point is interpolated from: every L of its
        model bin, the VDS window and the two VSB around it with their weights."""
        vds, vsb = self._defaults(vds, vsb)
        return [((l_index, vsb_index, vds_index), vsb_weight)
                for vsb_index, vsb_weight in _bracket(self.vsb, vsb, "VSB", "V")
                for l_index in self._bin_of(l)
                for vds_index in self._vds_window(vds)]

    def _vds_window(self, vds):
        """The VDS curve at a grid value, else two grid values on each side where there are."""
        around = _bracket(self.vds, vds, "VDS", "V")
        if len(around) == 1:
            return [around[0][0]]
        lower, upper = around[0][0], around[1][0]
        return list(range(max(0, lower - 1), min(len(self.vds), upper + 2)))

    def _range(self, points, l, vds):
        """Highest gm/ID of each curve, then the least and greatest gm/ID at the point."""
        tops = [float(self._columns["gm_id"][index][self._start[index]]) for index, _ in points]
        top = self._combine(points, tops, l, self._defaults(vds, None)[0])
        low = max(float(self._columns["gm_id"][index][-1]) * top / curve_top
                  for (index, _), curve_top in zip(points, tops))
        return tops, low, top

    def _combine(self, points, values, l, vds):
        """Monotone cubic in VDS over the window, where gds bends near saturation, then
        in log L inside the model bin, then linear in VSB."""
        window = self._vds_window(vds)
        count = len(window)
        by_vsb = {}
        for start in range(0, len(points), count):
            (l_index, vsb_index, _), weight = points[start]
            along_vds = values[start:start + count]
            at_vds = float(PchipInterpolator(self.vds[window], along_vds)(vds)) if count > 1 else along_vds[0]
            by_vsb.setdefault((vsb_index, weight), []).append((self._log_l[l_index], at_vds))
        total = 0.0
        for (_, weight), along_l in by_vsb.items():
            if len(along_l) == 1:
                total += weight * along_l[0][1]
                continue
            log_l, at_l = zip(*along_l)
            total += weight * float(PchipInterpolator(log_l, at_l)(math.log(l)))
        return total

    def __call__(self, quantity, l, gm_id=None, id_w=None, vds=None, vsb=None):
        """quantity at (L, VDS, VSB) and either gm/ID or the density ID/W; off the table is an error.

        A gm/ID is asked of each surrounding grid curve as the same share of that
        curve's highest gm/ID. The highest gm/ID stands for 1/(n UT), so this keeps
        the inversion level, where a fixed gm/ID near the weak-inversion plateau would
        land at very different densities on curves whose slope factor n differs.
        """
        if quantity not in QUANTITIES:
            raise KeyError(f"no quantity {quantity} (have {', '.join(QUANTITIES)})")
        if (gm_id is None) == (id_w is None):
            raise ValueError("give exactly one of gm_id and id_w")
        points = self._points(l, vds, vsb)

        if gm_id is not None:
            tops, low, top = self._range(points, l, vds)
            if not math.isfinite(gm_id) or not low - TOLERANCE <= gm_id <= top + TOLERANCE:
                vds, vsb = self._defaults(vds, vsb)
                raise OutsideTable(f"{self.device} at {self.corner}: gm/ID = {gm_id:g} /V is outside the table "
                                   f"({low:.3g} to {top:.3g} /V) at L = {l:g} um, VDS = {vds:g} V, VSB = {vsb:g} V")
            asked = [min(max(gm_id * curve_top / top, self._columns["gm_id"][index][-1]), curve_top)
                     for (index, _), curve_top in zip(points, tops)]
        else:
            asked = [None] * len(points)

        values = [self._curve_value(quantity, index, self._curve_vgs(index, gm_id=curve_gm_id, id_w=id_w))
                  for (index, _), curve_gm_id in zip(points, asked)]
        total = self._combine(points, values, l, self._defaults(vds, vsb)[0])
        return math.exp(total) if QUANTITIES[quantity][1] else total

    def width(self, current, gm_id, l, vds=None, vsb=None):
        """Width in um that carries current (A) at gm_id."""
        if not current > 0:
            raise ValueError(f"current must be positive, not {current!r}")
        return current / self("ID_W", l, gm_id=gm_id, vds=vds, vsb=vsb)

    def gm_id_range(self, l, vds=None, vsb=None):
        """(least, greatest) gm/ID that the lookup answers at the point.

        The greatest is the interpolated highest gm/ID of the surrounding curves, and
        the least the largest of their lowest gm/ID scaled to it in the same way.
        """
        _, low, top = self._range(self._points(l, vds, vsb), l, vds)
        return low, top
