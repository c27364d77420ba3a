import math
from dataclasses import dataclass

# Kit figures at tt, from benches/probes/passives.py
MIM_AREA = 2.0001e-15  # F/um2 of cap_mim_m3_1
MIM_PERIMETER = 0.1500e-15  # F/um
XHIGH_PER_UM = 3155.6  # ohm per um of res_xhigh_po_0p69
XHIGH_OFFSET = -37.1  # ohm at zero length
GRID = 0.01  # um

CAP_DEVICE = "sky130_fd_pr__cap_mim_m3_1"
RES_DEVICE = "sky130_fd_pr__res_xhigh_po_0p69"


class PassiveError(Exception):
    pass


@dataclass(frozen=True)
class Capacitor:
    name: str
    device: str
    w: float  # um
    l: float  # um


@dataclass(frozen=True)
class Resistor:
    name: str
    device: str
    l: float  # um


def capacitance(w, l):
    return MIM_AREA * w * l + MIM_PERIMETER * 2 * (w + l)


def resistance(l):
    return XHIGH_OFFSET + XHIGH_PER_UM * l


def square_for(capacitance_f):
    """Side in um of the square MIM capacitor of this capacitance, on the drawing grid."""
    if not capacitance_f > 0:
        raise PassiveError(f"a capacitance of {capacitance_f!r} F can't be drawn")
    # MIM_AREA s^2 + 4 MIM_PERIMETER s - C = 0
    side = (-4 * MIM_PERIMETER + math.sqrt(16 * MIM_PERIMETER ** 2 + 4 * MIM_AREA * capacitance_f)) / (2 * MIM_AREA)
    return round(round(side / GRID) * GRID, 2)


def length_for(resistance_ohm):
    """Length in um of the 0.69 um xhigh_po strip of this resistance, on the drawing grid."""
    if not resistance_ohm > XHIGH_OFFSET + XHIGH_PER_UM * 0.5:
        raise PassiveError(f"a resistance of {resistance_ohm!r} ohm is under the shortest strip")
    return round(round((resistance_ohm - XHIGH_OFFSET) / XHIGH_PER_UM / GRID) * GRID, 2)


def shift(v_extra, iref):
    """The resistor of the switch reference: v_extra across it at Iref."""
    return Resistor("res_shift", RES_DEVICE, length_for(v_extra / iref))


def compensation(cc, rz):
    """Each branch's capacitor of Cc/2 and resistor of Rz."""
    side = square_for(cc / 2)
    return Capacitor("cap_c", CAP_DEVICE, side, side), Resistor("res_z", RES_DEVICE, length_for(rz))
