import math

import numpy as np

from tetra_sizer import tables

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
    "CGG_W": (lambda c: c["cgg"] / c["w"], False),  # F/um
    "CGS_W": (lambda c: c["cgs"] / c["w"], False),  # F/um
    "CGD_W": (lambda c: c["cgd"] / c["w"], False),  # F/um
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
    def load(cls, root, corner, device):
        return cls(tables.read_table(tables.table_path(root, corner, device)))

    def _defaults(self, vds, vsb):
        if vds is None:
            vds = float(self.vds[np.argmin(abs(self.vds - self.vds[-1] / 2))])
        if vsb is None:
            vsb = float(self.vsb[0])
        return vds, vsb

    def _bracket_l(self, l):
        # Interpolated on log L, because ID/W at a given gm/ID goes nearly as 1/L
        _bracket(self.l, l, "L", "um")
        return _bracket(self._log_l, math.log(l), "L", "um")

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

    def __call__(self, quantity, l, gm_id=None, id_w=None, vds=None, vsb=None):
        """quantity at (L, VDS, VSB) and either gm/ID or the density ID/W; off the table is an error."""
        if quantity not in QUANTITIES:
            raise KeyError(f"no quantity {quantity} (have {', '.join(QUANTITIES)})")
        if (gm_id is None) == (id_w is None):
            raise ValueError("give exactly one of gm_id and id_w")
        vds, vsb = self._defaults(vds, vsb)
        l_points = self._bracket_l(l)
        vsb_points = _bracket(self.vsb, vsb, "VSB", "V")
        vds_points = _bracket(self.vds, vds, "VDS", "V")

        total = 0.0
        for l_index, l_weight in l_points:
            for vsb_index, vsb_weight in vsb_points:
                for vds_index, vds_weight in vds_points:
                    index = (l_index, vsb_index, vds_index)
                    vgs = self._curve_vgs(index, gm_id=gm_id, id_w=id_w)
                    total += l_weight * vsb_weight * vds_weight * self._curve_value(quantity, index, vgs)
        return math.exp(total) if QUANTITIES[quantity][1] else total

    def width(self, current, gm_id, l, vds=None, vsb=None):
        """Width in um that carries current (A) at gm_id."""
        if not current > 0:
            raise ValueError(f"current must be positive, not {current!r}")
        return current / self("ID_W", l, gm_id=gm_id, vds=vds, vsb=vsb)

    def gm_id_range(self, l, vds=None, vsb=None):
        """(least, greatest) gm/ID that every grid curve around the point reaches."""
        vds, vsb = self._defaults(vds, vsb)
        low, high = -math.inf, math.inf
        for l_index, _ in self._bracket_l(l):
            for vsb_index, _ in _bracket(self.vsb, vsb, "VSB", "V"):
                for vds_index, _ in _bracket(self.vds, vds, "VDS", "V"):
                    values = self._columns["gm_id"][(l_index, vsb_index, vds_index)]
                    start = self._start[(l_index, vsb_index, vds_index)]
                    low = max(low, values[-1])
                    high = min(high, values[start])
        return low, high
