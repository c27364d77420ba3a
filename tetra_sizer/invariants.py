"""Design invariants of r2r_opamp. Each returns the failures as lines that name the
device and the condition, worst first, and raises InvariantError on an input it
can't judge."""

import math

import numpy as np

HEADROOM = 0.1  # V
OUTPUT_MARGIN = 0.25  # output pair current against n IB
GM_MATCH = 0.02  # gm of Mp against gm of Mn at the design corner
RZ_FACTOR = 2.0  # Rz above 2/gm of the output device


PAIR_ON = 0.02  # share of 4 Iref above which a pair or the current switch conducts
BAND_SHARE = 0.95  # share of a pair's rail current past which its tail is out of the hand-over band

# Devices whose intended region depends on the common mode; every other device is meant
# to be saturated at every step
STEERED = ("pair_n", "pair_p", "switch_p", "tail_n", "tail_p")


class InvariantError(Exception):
    pass


class Failure(str):
    """A failure line that keeps its device, condition and figure, so that a listed miss can bound it."""

    def __new__(cls, text, device, condition, figure, unit):
        line = super().__new__(cls, text)
        line.device, line.condition, line.figure, line.unit = device, tuple(condition), figure, unit
        return line


def _value(what, value, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise InvariantError(f"{what}: {value!r} is not a number")
    if positive and value <= 0:
        raise InvariantError(f"{what}: {value!r} is not positive")
    return float(value)


def _where(condition):
    corner, vdd, *step = condition
    if not isinstance(corner, str) or not corner:
        raise InvariantError(f"condition {condition!r} has no corner name")
    text = f"{corner}, {_value(f'supply of {corner}', vdd, positive=True):g} V"
    if step and step[0] is not None:
        text += f", common mode {_value(f'common mode at {corner}', step[0]):.3f} V"
    return text


def _sorted(failures):
    return [text for _, text in sorted(failures, key=lambda item: item[0])]


def intended_saturated(role, i_n, i_p, i_switch, floor):
    """Whether the mode at each common-mode step means a device to be saturated.

    i_n, i_p and i_switch are the currents of the NMOS pair, the PMOS pair and the
    switch over the steps from 0 V to VDD, so the rail values are their last, first and
    last entries. A pair and the switch are meant to be saturated while they carry more
    than floor. The tails may leave saturation in the hand-over band, and a tail is out of
    it where its pair carries at least BAND_SHARE of its current at its own rail, the PMOS
    tail also where the switch carries BAND_SHARE of its current at VDD."""
    i_n, i_p, i_switch = (np.atleast_1d(np.asarray(value, dtype=float)) for value in (i_n, i_p, i_switch))
    if not (i_n.shape == i_p.shape == i_switch.shape) or i_n.size < 2:
        raise InvariantError("intended_saturated: the pair and switch currents need the same two or more steps")
    if not np.all(np.isfinite(np.concatenate([i_n, i_p, i_switch]))):
        raise InvariantError("intended_saturated: a current is not a number")
    if role == "pair_n":
        return i_n > floor
    if role == "pair_p":
        return i_p > floor
    if role == "switch_p":
        return i_switch > floor
    if role == "tail_n":
        return i_n >= BAND_SHARE * i_n[-1]
    if role == "tail_p":
        return (i_p >= BAND_SHARE * i_p[0]) | (i_switch >= BAND_SHARE * i_switch[-1])
    return np.ones(i_n.shape, dtype=bool)


def headroom(points, limit=HEADROOM):
    """points: (device, (corner, vdd, vcm or None), VDS - VDSAT in V) of every device meant to be saturated."""
    points = list(points)
    if not points:
        raise InvariantError("headroom: no operating points")
    failures = []
    for device, condition, margin in points:
        where = _where(condition)
        value = _value(f"headroom of {device}", margin)
        if value < limit:
            text = f"{device} at {where}: VDS - VDSAT = {value * 1e3:.0f} mV, under {limit * 1e3:.0f} mV"
            failures.append((value, Failure(text, device, condition, value * 1e3, "mV")))
    return _sorted(failures)


def ib_over_tail(ib, tails):
    """tails: (device, (corner, vdd), largest tail current in A over the common-mode steps)."""
    ib = _value("IB", ib, positive=True)
    tails = list(tails)
    if not tails:
        raise InvariantError("ib_over_tail: no tail currents")
    failures = []
    for device, condition, current in tails:
        where = _where(condition)
        value = _value(f"tail current of {device}", current)
        if value > ib:
            failures.append((-value, f"{device} at {where}: tail reaches {value * 1e6:.2f} uA, "
                                     f"above IB = {ib * 1e6:.2f} uA"))
    return _sorted(failures)


def monticelli_2x(groups):
    """The stacked diodes of each class-AB loop are twice its floating devices, in one unit at one L."""
    failures = []
    for side in ("n", "p"):
        try:
            stack, floating, output = groups[f"stack_{side}"], groups[f"float_{side}"], groups[f"out_{side}"]
        except KeyError as error:
            raise InvariantError(f"monticelli_2x: no group {error.args[0]}") from None
        for group in (stack, floating, output):
            for key in ("w", "l"):
                _value(f"{group.name} {key}", getattr(group, key), positive=True)
        unit = (floating.w, floating.l, floating.nf)
        for group in (stack, output):
            if (group.w, group.l, group.nf) != unit:
                failures.append(f"{group.name}: unit {group.w:g}/{group.l:g} um, nf {group.nf} differs from "
                                f"{floating.name} {floating.w:g}/{floating.l:g} um, nf {floating.nf}")
        if stack.units != 2 * floating.units:
            failures.append(f"{stack.name}: {stack.units} units, not twice the {floating.units} of {floating.name}")
    return failures


def output_n_ib(ib, n, currents, margin=OUTPUT_MARGIN):
    """currents: (device, condition, current in A) of Mn and Mp."""
    ib = _value("IB", ib, positive=True)
    if isinstance(n, bool) or not isinstance(n, int) or n < 1:
        raise InvariantError(f"output_n_ib: n = {n!r} is not a whole number of at least 1")
    currents = list(currents)
    if not currents:
        raise InvariantError("output_n_ib: no output currents")
    target = n * ib
    failures = []
    for device, condition, current in currents:
        where = _where(condition)
        value = _value(f"current of {device}", current)
        error = value / target - 1
        if abs(error) > margin:
            text = f"{device} at {where}: {value * 1e6:.1f} uA is {error * 100:+.0f}% from n IB = {target * 1e6:.1f} uA"
            failures.append((-abs(error), Failure(text, device, condition, error * 100, "%")))
    return _sorted(failures)


def wp_wn_from_gm(gm_n, gm_p, condition, tolerance=GM_MATCH):
    """gm of Mp and Mn at their common quiescent current, from the tables, at the design corner."""
    where = _where(condition)
    gm_n = _value("gm of Mn", gm_n, positive=True)
    gm_p = _value("gm of Mp", gm_p, positive=True)
    error = gm_p / gm_n - 1
    if abs(error) > tolerance:
        return [f"out_p at {where}: gm {gm_p * 1e6:.1f} uS is {error * 100:+.1f}% from "
                f"gm of out_n {gm_n * 1e6:.1f} uS"]
    return []


def rz_over_2_gm(rz, gms, factor=RZ_FACTOR):
    """gms: (device, condition, gm in S) of each output device; each branch's Rz must exceed 2/gm."""
    rz = _value("Rz", rz, positive=True)
    gms = list(gms)
    if not gms:
        raise InvariantError("rz_over_2_gm: no output gm")
    failures = []
    for device, condition, gm in gms:
        where = _where(condition)
        value = _value(f"gm of {device}", gm, positive=True)
        needed = factor / value
        if rz <= needed:
            failures.append((rz - needed, f"{device} at {where}: Rz = {rz / 1e3:.2f} kOhm is not above "
                                          f"{factor:g}/gm = {needed / 1e3:.2f} kOhm"))
    return _sorted(failures)
