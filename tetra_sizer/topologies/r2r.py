"""Equations of r2r_opamp on the device tables.

The circuit behind the equations:

- Input pairs. The PMOS pair sits in a well on its tail. A PMOS current switch,
  twice one side of the pair, shares that tail and takes its current once the
  common mode rises past Vsw = VDD - VSG(ref) - v_extra, where the reference
  diode is a quarter of the switch at Iref and v_extra is the drop of Iref across a
  res_xhigh_po strip below it. The PMOS tail gives tail_ratio of 4 Iref.
- Square-root control. Two stacked NMOS diodes at Iref set Vtop. A third device
  with its gate at Vtop carries 4 Iref less the switch current (a 4 Iref sink at
  its source takes the switch current too), and the fourth device, with its gate
  on that source, is the NMOS tail. So sqrt(In) + sqrt(Ip) = 2 sqrt(Iref) in
  strong inversion, and In Ip = Iref^2 in weak inversion. All four are one unit.
- Summing. A PMOS low-voltage cascode mirror on top takes the NMOS pair's drains,
  with its input on side 1. Below, cascoded NMOS current sources take the PMOS
  pair's drains. A PMOS diode copies the loop's third device, and half of that
  copy sinks at each source, which gives back what the PMOS pair takes, so the
  class-AB floating pair on side 2 keeps IB over the common mode. On side 1 the
  NMOS cascode's drain joins the mirror's input.
- Class AB. Stacked diodes of two units at IB, floating M5 and M6 of one unit at
  IB/2 each, Mn and Mp of 2n units, so the output pair idles at n IB. The PMOS
  stack diodes and M6 sit in wells on their own sources.
- Compensation. Two branches of Cc/2 in series with Rz, out to each output gate.
- Bias. ibias sinks into an NMOS diode to vss; every other current is mirrored from it
  through reference diodes at the current density of the devices they bias.
"""

import math
from dataclasses import dataclass, field, replace

import numpy as np

from tetra_sizer import device as devices
from tetra_sizer import invariants
from tetra_sizer.invariants import HEADROOM
from tetra_sizer.lookup import OutsideTable

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
TABLE = {NFET: "nfet_g5v0d10v5", PFET: "pfet_g5v0d10v5"}

FLOAT_MIN_VDS = 0.1  # V kept across a floating device at the class-AB limit
SWING_LOAD = 10e3  # ohm to mid-supply, the swing rows' load
SWING_MARGIN = 0.15  # V, the rows' rail gap
BOTTOM_PLATE = 0.015  # share of Cc from the MIM bottom plate (metal3) to substrate

# The cascode bias diode runs at a small W/L, so it takes the first of these
# lengths that gives it a width of at least BIAS_W_MIN. The tables hold 10 um
# devices. A PMOS diode of 1/1 um sat 49 mV under the tables' VSG in ngspice at tt
# and left the summing mirror 60 mV short, while one of 4/4 um came within 6 mV.
# At L = 8 um and tt an NMOS diode sat 35, 22, 16 and 3 mV above one of 10 um at
# the same density at widths of 1.5, 2.27, 3 and 4.5 um, so no narrower one is drawn.
BIAS_LENGTHS = (0.5, 1.0, 2.0, 4.0, 8.0)
BIAS_W_MIN = 5.0
BIAS_W_FLOOR = 4.5  # the longest L is taken down to this width, and a trial that needs less is not sized

# res_xhigh_po body coefficients of the kit, about its 25 C. ngspice drops them for the
# kit's behavioural body resistor, so the equations apply them to Rz and to the switch shift.
XHIGH_TC1 = -1.47e-3
XHIGH_TC2 = 2.7e-6
XHIGH_TNOM = 25.0
PASSIVES_TEMP = 27.0  # C at which benches/probes/passives.py measured the strips

# Unit widths: near the 10 um of the tables, one model bin
UNIT_TARGET = 10.0
UNIT_MAX = 15.0
GRID = 0.01

FREQUENCIES = np.logspace(3, 10, 281)
LOOP_ROWS = 96  # rows of the loop-gain solve at a time, to keep its arrays in cache
SPARSE = 8  # stride of the sweep that bounds the full one
TRANSCAP = 0.4  # drain-gate transcapacitance over Cgs of a saturated device, (4/15) / (2/3)

# Shares of the floating current in M5, over which the output pair's balance is sought
SPLIT_GRID = np.linspace(0.02, 0.98, 13)


class DesignError(Exception):
    pass


# SIZES

@dataclass(frozen=True)
class Group:
    name: str
    device: str
    w: float  # um, one unit
    l: float  # um
    units: int  # units in each device of the group
    nf: int = 1
    count: int = 1  # devices of the group in the block
    role: str = ""

    @property
    def width(self):
        """um of one device."""
        return self.w * self.units


@dataclass(frozen=True)
class Sizing:
    groups: dict
    iref: float  # A
    ib: float  # A
    n: int
    cc: float  # F, both branches
    rz: float  # ohm, each branch
    v_extra: float  # V
    i_cascode: float  # A in each cascode bias diode
    i_source: float  # A in each summing current source
    ibias: float  # A
    tail_ratio: float = 1.0  # PMOS tail over 4 Iref
    fold: dict = field(default_factory=dict)  # side -> design VDS of the summing devices, V
    choice: dict = field(default_factory=dict)

    def __getitem__(self, name):
        return self.groups[name]


def snap(value):
    return round(round(value / GRID) * GRID, 2)


def split(width):
    """(unit width, units) near 10 um a unit, at most 15 um."""
    if width <= UNIT_MAX:
        return snap(max(width, 0.42)), 1
    units = max(1, round(width / UNIT_TARGET))
    while width / units > UNIT_MAX:
        units += 1
    return snap(width / units), units


def _group(name, device, width, l, count, role):
    w, units = split(width)
    return Group(name, device, w, float(l), units, count=count, role=role)


# Search variables: name -> (kind, arguments)
SPACE = {
    "iref_ua": ("float", 2.0, 10.0, 0.25),
    "ib_ratio": ("float", 1.1, 3.0, 0.05),  # IB over the largest tail, 4 Iref
    "n": ("int", 2, 8, 1),
    "cc_pf": ("float", 0.5, 8.0, 0.05),
    "rz_kohm": ("float", 1.0, 60.0, 0.25),
    "wn_um": ("float", 2.0, 120.0, 0.5),  # unit of the NMOS class-AB loop
    "l_out_n": ("choice", (0.5, 0.6, 0.8, 1.0, 1.5)),  # one L for every device of the NMOS loop
    "l_out_p": ("choice", (0.5, 0.6, 0.8, 1.0, 1.5)),  # and one for the PMOS loop
    "pair_n_units": ("choice", (4, 8, 12, 16, 20, 24, 28, 32)),
    "pair_n_w": ("float", 7.0, 14.5, 0.5),
    "pair_n_l": ("choice", (0.5, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0)),
    "pair_p_units": ("choice", (4, 8, 12, 16, 20, 24, 28, 32)),
    "pair_p_w": ("float", 7.0, 14.5, 0.5),
    "pair_p_l": ("choice", (0.5, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0)),
    "mirror_p_gm_id": ("float", 2.5, 8.0, 0.25),
    "mirror_p_l": ("choice", (2.0, 3.0, 4.0, 6.0, 8.0)),
    "mirror_n_gm_id": ("float", 2.5, 8.0, 0.25),
    "mirror_n_l": ("choice", (2.0, 3.0, 4.0, 6.0, 8.0)),
    "cascode_p_gm_id": ("float", 6.0, 16.0, 0.5),
    "cascode_p_l": ("choice", (0.5, 1.0, 2.0)),
    "cascode_n_gm_id": ("float", 6.0, 16.0, 0.5),
    "cascode_n_l": ("choice", (0.5, 1.0, 2.0)),
    "control_gm_id": ("float", 6.0, 16.0, 0.5),
    "control_l": ("choice", (0.5, 1.0, 2.0, 4.0)),
    "tail_p_gm_id": ("float", 6.0, 14.0, 0.5),
    "tail_p_l": ("choice", (0.5, 1.0, 2.0, 4.0)),
    "v_extra": ("float", 0.15, 0.6, 0.01),
    "tail_ratio": ("float", 0.6, 0.95, 0.01),  # PMOS tail over the 4 Iref sink, so the switch stays under it
    "source_gm_id": ("float", 8.0, 18.0, 0.5),  # IB source and sink of the class-AB stacks
    "source_l": ("choice", (0.5, 1.0, 2.0, 4.0)),
    "cascode_margin": ("float", 0.15, 0.4, 0.01),  # V above VDSAT at which the cascode bias holds the mirrors
}

# The plan's starting point, the first trial of every search
START = {
    "iref_ua": 5.0, "ib_ratio": 1.5, "n": 4, "cc_pf": 2.0, "rz_kohm": 4.0, "wn_um": 10.0, "l_out_n": 0.5,
    "l_out_p": 0.5,
    "pair_n_units": 8, "pair_n_w": 10.0, "pair_n_l": 2.0,
    "pair_p_units": 12, "pair_p_w": 10.0, "pair_p_l": 2.0,
    "mirror_p_gm_id": 5.0, "mirror_p_l": 4.0, "mirror_n_gm_id": 5.0, "mirror_n_l": 4.0,
    "cascode_p_gm_id": 10.0, "cascode_p_l": 1.0, "cascode_n_gm_id": 10.0, "cascode_n_l": 1.0,
    "control_gm_id": 10.0, "control_l": 2.0, "tail_p_gm_id": 10.0, "tail_p_l": 2.0, "v_extra": 0.3,
    "source_gm_id": 10.0, "source_l": 2.0, "tail_ratio": 0.85, "cascode_margin": 0.15,
}


def whole_number(name):
    """Whether a design variable takes whole numbers only."""
    kind, *arguments = SPACE[name]
    return kind == "int" or (kind == "choice" and all(isinstance(option, int) for option in arguments[0]))


def check_choice(choice):
    missing = [name for name in SPACE if name not in choice]
    unknown = [name for name in choice if name not in SPACE]
    if missing or unknown:
        raise DesignError(f"design variables: missing {missing or 'none'}, unknown {unknown or 'none'}")
    for name, (kind, *arguments) in SPACE.items():
        value = choice[name]
        if kind == "choice":
            if value not in arguments[0]:
                raise DesignError(f"design variable {name} = {value!r} is not one of {arguments[0]}")
        elif isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DesignError(f"design variable {name} = {value!r} is not a number")
        elif not arguments[0] - 1e-9 <= value <= arguments[1] + 1e-9:
            raise DesignError(f"design variable {name} = {value!r} is outside {arguments[0]} to {arguments[1]}")


def size(choice, root, ibias, corner="tt", vdd=3.3):
    """Device sizes from the design variables, on the tables of the design corner."""
    check_choice(choice)
    iref = choice["iref_ua"] * 1e-6
    ib = choice["ib_ratio"] * 4 * iref
    n = int(choice["n"])
    # Each summing current source, besides its half copy of the switch-current device. With the
    # PMOS tail at tail_ratio of 4 Iref the copy runs (1 - tail_ratio) 2 Iref above the PMOS
    # pair's half, which the source gives up so the floating pair keeps IB.
    i_source = ib - (1 - float(choice["tail_ratio"])) * 2 * iref
    i_cascode = iref

    def table(device):
        return devices.lookup(root, corner, TABLE[device])

    def curve(device, l):
        return devices.curves(str(root), corner, TABLE[device], float(l))

    def by_gm_id(name, device, current, key, vds, vsb=0.0, count=1, role=""):
        l = choice[f"{key}_l"]
        width = table(device).width(current, choice[f"{key}_gm_id"], l, vds=vds, vsb=vsb)
        return _group(name, device, width, l, count, role)

    groups = {}
    for name, device in (("pair_n", NFET), ("pair_p", PFET)):
        groups[name] = Group(name, device, float(choice[f"{name}_w"]), float(choice[f"{name}_l"]),
                             int(choice[f"{name}_units"]), count=2, role="input pair, each side")
    pair_p = groups["pair_p"]
    groups["switch_p"] = Group("switch_p", PFET, pair_p.w, pair_p.l, 2 * pair_p.units, role="current switch")
    groups["switch_ref_p"] = Group("switch_ref_p", PFET, pair_p.w, pair_p.l, max(1, pair_p.units // 2),
                                   role="switch reference diode at Iref")
    tail_ratio = float(choice["tail_ratio"])
    groups["tail_p"] = by_gm_id("tail_p", PFET, tail_ratio * 4 * iref, "tail_p", vds=0.5,
                                role="PMOS tail, under the 4 Iref sink")
    control = by_gm_id("control_n", NFET, iref, "control", vds=0.8, count=4,
                       role="square-root loop: two diodes, the switch-current device and the NMOS tail")
    groups["control_n"] = control
    groups["sink_n"] = replace(control, name="sink_n", units=4 * control.units, count=1, role="4 Iref sink")
    groups["copy_p"] = by_gm_id("copy_p", PFET, 4 * iref, "tail_p", vds=0.5, count=2,
                                role="diode on the switch-current device and its copy")
    copy = by_gm_id("copy_n", NFET, 2 * iref, "mirror_n", vds=0.4, count=2,
                    role="half-copy sink at each summing source")
    groups["copy_n"] = copy
    groups["copy_diode_n"] = replace(copy, name="copy_diode_n", units=2 * copy.units, count=1,
                                     role="diode of the copy, twice a half-copy sink")
    groups["source_iref_p"] = by_gm_id("source_iref_p", PFET, iref, "source", vds=0.3, count=1,
                                       role="Iref source of the summing sources' reference diode")
    # The loop's Iref source shares the PMOS tail's reference diode and density, so the tail
    # against the 4 Iref sink depends on one chain only
    tail = groups["tail_p"]
    groups["loop_iref_p"] = _group("loop_iref_p", PFET, tail.width / (4 * tail_ratio), tail.l, 1,
                                   "Iref source of the square-root loop's diode stack, on the PMOS tail's reference")

    targets = {}
    for side, device, i_mirror, role in (("p", PFET, ib, "summing mirror, input on side 1"),
                                         ("n", NFET, i_source, "summing current source")):
        mirror = by_gm_id(f"mirror_{side}", device, i_mirror, f"mirror_{side}", vds=0.4, count=2, role=role)
        cascode = by_gm_id(f"cascode_{side}", device, ib, f"cascode_{side}", vds=0.8, vsb=0.3, count=2,
                           role="summing cascode")
        groups[mirror.name] = mirror
        groups[cascode.name] = cascode

        # Cascode bias diode: VGS of the cascode plus VDSAT + 150 mV of the mirror
        mirror_curve = curve(device, mirror.l)
        vgs_mirror = mirror_curve.vgs_at(i_mirror / mirror.width, 0.4, 0.0)
        target = float(mirror_curve.at(["vdsat"], vgs_mirror, 0.4, 0.0)["vdsat"]) + float(choice["cascode_margin"])
        targets[side] = target
        cascode_curve = curve(device, cascode.l)
        vgs_cascode = float(cascode_curve.vgs_at(ib / cascode.width, 0.8, target))
        bias_vgs = target + vgs_cascode
        for l in BIAS_LENGTHS:
            if l < cascode.l:
                continue
            density = float(curve(device, l).at(["id"], bias_vgs, bias_vgs, 0.0)["id"])
            if i_cascode / density >= BIAS_W_MIN:
                break
        if i_cascode / density < BIAS_W_FLOOR:
            raise DesignError(f"bias_{side}: the cascode bias diode needs {i_cascode / density:.3g} um at "
                              f"L = {l:g} um, under {BIAS_W_FLOOR:g} um")
        groups[f"bias_{side}"] = _group(f"bias_{side}", device, i_cascode / density, l, 1, "cascode bias diode")

    # Class-AB loops: one unit each, Wp from gm matching at the quiescent current
    wn = float(choice["wn_um"])
    l_out = float(choice["l_out_n"])
    l_out_p = float(choice["l_out_p"])
    # A wide unit is drawn as fingers, each on the drawing grid and inside the tables' model bin
    fingers_n = math.ceil(wn / UNIT_MAX)
    wn = snap(round(wn / fingers_n / GRID) * GRID * fingers_n)
    for name, units, count, role in (("stack_n", 2, 2, "stacked diode"), ("float_n", 1, 2, "floating device"),
                                     ("out_n", 2 * n, 1, "output device")):
        groups[name] = Group(name, NFET, wn, l_out, units, nf=fingers_n, count=count, role=role)
    out_curve = curve(NFET, l_out)
    density = ib / 2 / wn
    vgs = out_curve.vgs_at(density, vdd / 2, 0.0)
    gm_n = float(out_curve.at(["gm"], vgs, vdd / 2, 0.0)["gm"]) * 2 * n * wn
    gm_id = gm_n / (n * ib)
    wp = snap(table(PFET).width(ib / 2, gm_id, l_out_p, vds=vdd / 2, vsb=0.0))
    fingers = math.ceil(wp / UNIT_MAX)
    if not 0.42 <= wp <= UNIT_MAX * 24:
        raise DesignError(f"PMOS loop unit of {wp:g} um for gm matching is outside 0.42 to {UNIT_MAX * 24:g} um")
    wp = snap(round(wp / fingers / GRID) * GRID * fingers)
    for name, units, count, role in (("stack_p", 2, 2, "stacked diode"), ("float_p", 1, 2, "floating device"),
                                     ("out_p", 2 * n, 1, "output device")):
        groups[name] = Group(name, PFET, wp, l_out_p, units, nf=fingers, count=count, role=role)


    for name, device, count, role in (("source_p", PFET, 1, "IB source of the NMOS stack"),
                                      ("sink_ib_n", NFET, 1, "IB sink of the PMOS stack")):
        groups[name] = by_gm_id(name, device, ib, "source", vds=0.3, count=count, role=role)

    # Bias input. ibias sinks into an NMOS diode at the IB sink's current density, so the IB sink
    # takes its gate straight from the pin. Half copies of that diode feed PMOS diodes at the
    # density of the PMOS sources and of the PMOS tail, and sinks of the same density feed the
    # switch reference and the PMOS cascode bias diode at Iref. Each PMOS source and each mirror
    # runs at the density of its own reference diode, so a ratio of widths sets its current. The
    # references run at half of ibias to keep the supply current under its row, and the cascode
    # bias diodes at Iref to keep them wide enough for the tables.
    sink = groups["sink_ib_n"]
    groups["bias_in_n"] = _group("bias_in_n", NFET, sink.width * ibias / ib, sink.l, 1, "ibias diode")
    groups["bias_copy_n"] = _group("bias_copy_n", NFET, sink.width * ibias / 2 / ib, sink.l, 2,
                                   "copies at ibias/2 into the PMOS reference diodes")
    groups["bias_iref_n"] = _group("bias_iref_n", NFET, sink.width * iref / ib, sink.l, 1,
                                   "Iref sink of the switch reference")
    groups["bias_cascode_n"] = _group("bias_cascode_n", NFET, sink.width * i_cascode / ib, sink.l, 1,
                                      "sink of the PMOS cascode bias diode")
    source = groups["source_iref_p"]
    groups["source_cascode_p"] = _group("source_cascode_p", PFET, source.width * i_cascode / iref, source.l, 1,
                                        "source of the NMOS cascode bias diode")
    groups["ref_source_p"] = _group("ref_source_p", PFET, source.width * ibias / 2 / iref, source.l, 1,
                                    "reference diode of the PMOS sources, at ibias/2")
    groups["ref_tail_p"] = _group("ref_tail_p", PFET, tail.width * ibias / 2 / (tail_ratio * 4 * iref), tail.l, 1,
                                  "reference diode of the PMOS tail and of the loop's Iref source, at ibias/2")
    mirror = groups["mirror_n"]
    groups["mirror_ref_n"] = _group("mirror_ref_n", NFET, mirror.width * iref / i_source, mirror.l, 1,
                                    "reference diode of the summing current sources, at Iref")

    return Sizing(groups=groups, iref=iref, ib=ib, n=n, cc=choice["cc_pf"] * 1e-12,
                  rz=choice["rz_kohm"] * 1e3, v_extra=float(choice["v_extra"]), i_cascode=i_cascode,
                  i_source=i_source, ibias=ibias, tail_ratio=tail_ratio, fold=targets, choice=dict(choice))


# COMMON-MODE STEPS

def steps(vdd):
    """(common-mode voltages, coarse flags): VDD/20 steps, then 25 mV steps from 0.4 V to VDD - 0.6 V."""
    coarse = [round(vdd * k / 20, 4) for k in range(21)]
    fine = [round(0.4 + 0.025 * k, 4) for k in range(int(round((vdd - 1.0) / 0.025)) + 1)]
    values = sorted(set(coarse) | set(fine))
    return np.array(values), np.array([value in coarse for value in values])


# OPERATING POINT AND FIGURES

@dataclass
class Condition:
    corner: str
    vdd: float
    cload: float
    temp: float = PASSIVES_TEMP  # C, for the resistors' temperature coefficients


def resistor_scale(temp):
    """res_xhigh_po at temp against its value where the strips were measured."""
    def body(value):
        delta = value - XHIGH_TNOM
        return 1 + XHIGH_TC1 * delta + XHIGH_TC2 * delta ** 2
    return body(temp) / body(PASSIVES_TEMP)


class Evaluator:
    """Figures of one sizing at several corners and supplies. Every common-mode step of every
    condition is one point of the same arrays, so each solve and each table lookup runs once."""

    def __init__(self, sizing, root, avt):
        self.sizing = sizing
        self.root = str(root)
        self.avt = avt  # table name -> mV um

    def bind(self, corners):
        """Table curves of every group at the corners, stacked in the order given."""
        self.corners = list(dict.fromkeys(corners))
        names = tuple(self.corners)
        self.c = {name: devices.stack(self.root, names, TABLE[group.device], group.l)
                  for name, group in self.sizing.groups.items()}

    def _place(self, conditions, counts):
        """Point arrays of the conditions, each repeated over its count of points."""
        self.bind([condition.corner for condition in conditions])
        index = {name: number for number, name in enumerate(self.corners)}
        repeat = lambda values, kind=float: np.repeat(np.array(values, dtype=kind), counts)
        self.k = repeat([index[condition.corner] for condition in conditions], int)
        self.vdd = repeat([condition.vdd for condition in conditions])
        self.temp = repeat([condition.temp for condition in conditions])
        self.cload = repeat([condition.cload for condition in conditions])
        # One point a condition, for what is the same at every step
        self.counts = counts
        self.point_condition = np.repeat(np.arange(len(conditions)), counts)
        self.kc = np.array([index[condition.corner] for condition in conditions], dtype=int)
        self.vddc = np.array([condition.vdd for condition in conditions], dtype=float)
        self.tempc = np.array([condition.temp for condition in conditions], dtype=float)

    def expand(self, values):
        """Values of each condition repeated over its points."""
        return np.repeat(values, self.counts)

    def run(self, condition):
        return self.run_all([condition])[0]

    def class_ab(self, condition, i_float):
        """Both class-AB loops at one condition for each floating current of i_float."""
        i_float = np.asarray(i_float, dtype=float)
        self._place([condition], [len(i_float)])
        return self._class_ab(i_float)

    def run_all(self, conditions):
        """Figures at each condition, in the order given."""
        s = self.sizing
        g = s.groups
        found = [steps(condition.vdd) for condition in conditions]
        counts = [len(vcm) for vcm, _ in found]
        self._place(conditions, counts)
        vcm = np.concatenate([vcm for vcm, _ in found])
        coarse = np.concatenate([flags for _, flags in found])
        vdd = self.vdd
        headroom = {}  # device -> VDS - VDSAT at every point
        at, current, diode = self.at, self.current, self.diode

        # PMOS tail bias and square-root loop reference. The tail's reference diode runs at the
        # tail's density, and the loop's Iref source on the same gate gives what it does at its
        # own VSD into the stack.
        kc, vddc, expand = self.kc, self.vddc, self.expand
        r_scale = resistor_scale(self.temp)
        vsg_tail = diode("tail_p", s.tail_ratio * 4 * s.iref, corner=kc)
        i_stack = s.iref
        for _ in range(4):
            vgs_a = diode("control_n", i_stack, corner=kc)
            v_top = vgs_a + diode("control_n", i_stack, vsb=vgs_a, corner=kc)
            i_stack = current("loop_iref_p", vsg_tail, vddc - v_top, corner=kc)
        headroom["loop_iref_p"] = expand(
            (vddc - v_top) - at("loop_iref_p", ["vdsat"], vsg_tail, vddc - v_top, corner=kc)["vdsat"])
        stack_gm_id = at("control_n", ["gm"], vgs_a, vgs_a, corner=kc)["gm"] * g["control_n"].width / i_stack
        source_gm_id = at("loop_iref_p", ["gm"], vsg_tail, vddc - v_top, corner=kc)["gm"] * g["loop_iref_p"].width / i_stack
        vsg_tail, vgs_a, v_top, i_stack = expand(vsg_tail), expand(vgs_a), expand(v_top), expand(i_stack)
        switch_density = 4 * s.iref / g["switch_p"].width
        vsg_ref = np.full_like(vddc, 1.2)
        for _ in range(4):
            try:
                vsg_ref = self.c["switch_p"].vgs_at(switch_density, vsg_ref, 0.0, kc)
            except OutsideTable as error:
                raise self._condition(error, kc) from None
        v_sw = vdd - expand(vsg_ref) - s.v_extra * r_scale

        # The pairs see the summing devices at their design VDS; the headroom uses the solved ones
        fold_top = vdd - s.fold["p"]
        fold_bottom = s.fold["n"]

        # PMOS side: tail, pair and switch share the well and source node
        def p_residual(v_sp):
            tail = current("tail_p", vsg_tail, vdd - v_sp)
            pair = 2 * current("pair_p", v_sp - vcm, v_sp - fold_bottom)
            switch = current("switch_p", v_sp - v_sw, v_sp - v_top / 2)
            return tail - pair - switch

        v_sp = devices.bisect(p_residual, np.minimum(vcm, v_sw), vdd)
        i_tail_p = current("tail_p", vsg_tail, vdd - v_sp)
        ip = 2 * current("pair_p", v_sp - vcm, v_sp - fold_bottom)
        isw = np.maximum(i_tail_p - ip, 0.0)

        # Square-root loop: the third device carries the 4 Iref sink less the switch current.
        # A switch current at the sink's leaves it nothing, and the NMOS tail runs away;
        # the floor only keeps the solve finite, the switch_share check rejects the case.
        # The sink mirrors the stack's lower diode at the VDS of node x, found on a second pass.
        i_sink = 4 * i_stack
        for _ in range(2):
            seen = np.maximum(i_sink - isw, 0.01 * s.iref)

            # Its drain sits under the PMOS diode that copies its current
            v_copy = vdd - diode("copy_p", seen)

            def loop_residual(v_x):
                return current("control_n", v_top - v_x, v_copy - v_x, v_x) - seen

            v_x = devices.bisect(loop_residual, np.zeros_like(vcm), v_top)
            i_sink = current("sink_n", vgs_a, v_x)
        seen = np.maximum(i_sink - isw, 0.01 * s.iref)
        switch_share = isw / i_sink
        third = at("control_n", ["vdsat"], v_top - v_x, v_copy - v_x, v_x)["vdsat"]
        headroom["control_n"] = (v_copy - v_x) - third

        # NMOS side: the tail is the loop's fourth device
        def n_residual(vgs_n):
            v_sn = np.maximum(vcm - vgs_n, 0.0)
            return current("control_n", v_x, v_sn) - 2 * current("pair_n", vgs_n, fold_top - v_sn, v_sn)

        vgs_n = devices.bisect(n_residual, np.zeros_like(vcm), np.maximum(vcm, 1e-3))
        v_sn = np.maximum(vcm - vgs_n, 0.0)
        if np.any(v_sn > 2.4 + 1e-6):
            where = int(np.argmax(v_sn))
            error = OutsideTable(f"NMOS pair source at {v_sn[where]:.3f} V is above the tables' VSB of 2.4 V "
                                 f"at {self.corners[self.k[where]]}, {vdd[where]:g} V")
            error.condition = int(self.point_condition[where])
            raise error
        i_n = current("control_n", v_x, v_sn)

        # Class-AB floating pair: the summing current source and half the copy of the switch-current
        # device, less half the PMOS pair's current, which leaves IB less half the tail's error. The
        # source mirrors its reference diode, which an Iref source feeds at its own VSD, and runs
        # at its design VDS, not at the diode's.
        i_reference = s.iref
        vsg_reference = diode("source_iref_p", s.iref, corner=kc)
        for _ in range(3):
            v_reference = diode("mirror_ref_n", i_reference, corner=kc)
            i_reference = current("source_iref_p", vsg_reference, vddc - v_reference, corner=kc)
        headroom["source_iref_p"] = expand(
            (vddc - v_reference) - at("source_iref_p", ["vdsat"], vsg_reference, vddc - v_reference,
                                      corner=kc)["vdsat"])
        i_source = expand(current("mirror_n", diode("mirror_ref_n", i_reference, corner=kc), s.fold["n"], corner=kc))
        i_float = i_source + seen / 2 - ip / 2
        if np.any(i_float <= 0):
            where = int(np.flatnonzero(i_float <= 0)[0])
            raise DesignError(f"the PMOS pair takes the whole summing current at {self.corners[self.k[where]]}, "
                              f"{vdd[where]:g} V")
        ab = self._class_ab(i_float)
        headroom.update(ab.pop("headroom"))

        # Summing circuit at each step
        summing = self._summing(i_float + i_n / 2, i_float, ab)
        headroom.update(summing.pop("headroom"))

        # Modes for the report; the headroom takes its intent from the pair and switch currents
        pn = at("pair_n", ["gm", "gds", "vdsat", "cgd", "cgs"], vgs_n, summing["fold_top"] - v_sn, v_sn)
        pp = at("pair_p", ["gm", "gds", "vdsat", "cgd", "cgs"], v_sp - vcm, v_sp - summing["fold_bottom"])
        gm_n = pn["gm"] * g["pair_n"].width
        gm_p = pp["gm"] * g["pair_p"].width
        gm = gm_n + gm_p
        tn = at("control_n", ["vdsat"], v_x, v_sn)
        tp = at("tail_p", ["vdsat", "gm"], vsg_tail, vdd - v_sp)

        # Mismatch of the PMOS tail against the sink, a share of the switch current: the tail
        # and the loop's Iref source on one gate, the sink and the stack's lower diode on another.
        # AVT is that of a pair, so each device alone takes AVT / sqrt(2 W L).
        def sigma_vt(name):
            group = g[name]
            return self.avt[TABLE[group.device]] * 1e-3 / math.sqrt(2 * group.width * group.l)

        sink_gm_id = at("sink_n", ["gm"], vgs_a, v_x)["gm"] * g["sink_n"].width / i_sink
        switch_sigma = np.sqrt((tp["gm"] * g["tail_p"].width / i_tail_p * sigma_vt("tail_p")) ** 2
                               + expand(source_gm_id * sigma_vt("loop_iref_p")) ** 2
                               + expand(stack_gm_id * sigma_vt("control_n")) ** 2
                               + (sink_gm_id * sigma_vt("sink_n")) ** 2)
        floor = invariants.PAIR_ON * 4 * s.iref
        on_n = i_n > floor
        on_p = ip > floor
        tail_n_sat = v_sn - tn["vdsat"] >= HEADROOM
        tail_p_sat = (vdd - v_sp) - tp["vdsat"] >= HEADROOM
        mode = np.where(on_n & on_p & tail_n_sat & tail_p_sat, "both",
                        np.where(on_n & ~on_p & tail_n_sat, "nmos",
                                 np.where(on_p & ~on_n & tail_p_sat, "pmos", "hand-over")))

        # Each condition's steps run from 0 V to its VDD, and the rails are the ends of each
        bounds = np.cumsum([0] + counts)
        parts = [slice(start, end) for start, end in zip(bounds[:-1], bounds[1:])]

        def intended(role, margin):
            meant = np.concatenate([invariants.intended_saturated(role, i_n[part], ip[part], isw[part], floor)
                                    for part in parts])
            return np.where(meant, margin, np.inf)

        headroom["pair_n"] = intended("pair_n", (summing["fold_top"] - v_sn) - pn["vdsat"])
        headroom["pair_p"] = intended("pair_p", (v_sp - summing["fold_bottom"]) - pp["vdsat"])
        headroom["tail_n"] = intended("tail_n", v_sn - tn["vdsat"])
        headroom["tail_p"] = intended("tail_p", (vdd - v_sp) - tp["vdsat"])
        headroom["sink_n"] = v_x - at("sink_n", ["vdsat"], vgs_a, v_x)["vdsat"]

        # Small signal: the Miller pair with two nulling branches and the input mirror's doublet
        r_top = self._cascode_r(summing["top"], pn["gds"] * g["pair_n"].width)
        copy_vgs = self.vgs_of("copy_n", seen / 2, summing["fold_bottom"])
        copy = at("copy_n", ["gm", "gds", "cgd"], copy_vgs, summing["fold_bottom"])
        summing["gm_copy_n"] = copy["gm"] * g["copy_n"].width
        r_bottom = self._cascode_r(summing["bottom"], pp["gds"] * g["pair_p"].width + copy["gds"] * g["copy_n"].width)
        r_sum = r_top * r_bottom / (r_top + r_bottom)
        gm_out, gds_out = ab["gm_out"], ab["gds_out"]
        gain = gm * r_sum * gm_out / gds_out
        cc = s.cc + ab["cgd_out"]
        c1 = ab["c_gn"] + ab["c_gp"] + summing["c_drains"] + BOTTOM_PLATE * s.cc
        c2 = self.cload
        gbw = gm / (2 * math.pi * cc)
        p2 = gm_out * cc / (2 * math.pi * (c1 * c2 + cc * (c1 + c2)))
        rz = s.rz * r_scale
        zero_r = rz / 2 - 1 / gm_out  # both branches in parallel: Rz/2 in series with Cc
        p3 = 1 / (2 * math.pi * (rz / 2) * c1)
        p_top = summing["pole_top"]

        # Folding nodes: each pair's signal reaches the gates through a cascode, whose source
        # carries the cascode's Cgs and the Cgd of the pair and summing devices. Junctions are
        # left out, since the tables hold none.
        c_fold_top = summing["top"]["c_fold"] + pn["cgd"] * g["pair_n"].width
        c_fold_bottom = (summing["bottom"]["c_fold"] + pp["cgd"] * g["pair_p"].width
                         + copy["cgd"] * g["copy_n"].width)
        p_fold_top = summing["top"]["gm_c"] / (2 * math.pi * c_fold_top)
        p_fold_bottom = summing["bottom"]["gm_c"] / (2 * math.pi * c_fold_bottom)

        # Loop gain of the buffer from the nodal equations of the two gate nodes and the output.
        # The NMOS pair's signal and the mirrored half of the PMOS pair's reach gp, the direct
        # half of the PMOS pair's reaches gn, and the floating pair couples the two gates. With
        # one lumped gate node and products of first-order factors the equations put the unity
        # gain at 12 MHz and 81 degrees where ngspice gave 25 MHz and -42 degrees (design review, B1).
        ones = np.ones_like(gm)
        rows = {
            "gm_n": gm_n * ones, "gm_p": gm_p * ones,
            "rhp_n": TRANSCAP * pn["cgs"] * g["pair_n"].width * ones,
            "rhp_p": TRANSCAP * pp["cgs"] * g["pair_p"].width * ones,
            "mirror_zero": summing["top"]["cdg_m"] / summing["gm_mirror_p"] * ones,
            "p_top": p_top * ones, "p_fold_top": p_fold_top * ones, "p_fold_bottom": p_fold_bottom * ones,
            "rz": rz * ones, "cgd_p": ab["cgd_p"] * ones, "cgd_n": ab["cgd_n"] * ones,
            "g_gp": 1 / r_top + ab["gm_6"] + ab["gds_5"] + ab["gds_6"],
            "c_gp": ab["c_gp"] + summing["top"]["c_drain"] + BOTTOM_PLATE * s.cc / 2,
            "g_gn": 1 / r_bottom + ab["gm_5"] + ab["gds_5"] + ab["gds_6"],
            "c_gn": ab["c_gn"] + summing["bottom"]["c_drain"] + BOTTOM_PLATE * s.cc / 2,
            "a01": -ab["gm_5"] - ab["gds_5"] - ab["gds_6"], "a10": -ab["gm_6"] - ab["gds_5"] - ab["gds_6"],
            "gm_out_p": ab["gm_out_p"] * ones, "gm_out_n": ab["gm_out_n"] * ones, "gds_out": gds_out * ones,
            "c2": c2 * ones,
        }
        ugf = np.empty_like(gm)
        pm = np.empty_like(gm)
        for start in range(0, len(gm), LOOP_ROWS):
            part = slice(start, start + LOOP_ROWS)
            block = {name: values[part, None] for name, values in rows.items()}
            # Every eighth frequency first, to find how far the full sweep must go: a step below
            # unity there is below unity on the full sweep too, so the first fall comes no later
            sparse = np.abs(self._loop_gain(s.cc, block, FREQUENCIES[::SPARSE])) < 1
            reach = len(FREQUENCIES)
            if sparse.any(axis=1).all():
                reach = min(reach, int(np.argmax(sparse, axis=1).max()) * SPARSE + 1)
            loop = self._loop_gain(s.cc, block, FREQUENCIES[:reach])
            phase = np.degrees(np.unwrap(np.angle(loop), axis=1))
            ugf[part], pm[part] = self._crossing(np.abs(loop), phase)

        points = {
            "vcm": vcm, "coarse": coarse, "mode": mode, "gm_n": gm_n, "gm_p": gm_p, "gm": gm, "i_n": i_n,
            "i_p": ip, "i_switch": isw, "i_sink": i_sink, "switch_share": switch_share,
            "switch_sigma": switch_sigma, "i_float": i_float, "i_seen": seen, "v_sn": v_sn, "v_sp": v_sp, "v_x": v_x,
            "v_sw": v_sw, "gain_db": 20 * np.log10(gain), "gbw_mhz": gbw / 1e6, "ugf_mhz": ugf / 1e6, "pm_deg": pm,
            "p2_mhz": p2 / 1e6, "p3_mhz": p3 / 1e6 * np.ones_like(gm),
            "zero_mhz": np.where(zero_r > 0, 1, -1) / (2 * math.pi * cc * np.maximum(abs(zero_r), 1e-3)) / 1e6,
            "pole_top_mhz": p_top / 1e6, "fold_top_mhz": p_fold_top / 1e6, "fold_bottom_mhz": p_fold_bottom / 1e6,
            "c1": c1, "c2": c2, "cc": cc, "r_sum": r_sum,
            "i_mn_ua": ab["i_mn"] * 1e6, "i_mp_ua": ab["i_mp"] * 1e6, "i_q_ua": ab["i_q"] * 1e6,
            "gm_out_n": ab["gm_out_n"], "gm_out_p": ab["gm_out_p"], "gm_out": gm_out,
        }
        terms = self._offset_terms(summing, gm_n, gm_p)
        offset_terms = {name: np.sqrt(value) / gm * 1e3 for name, value in terms.items()}
        offset = np.sqrt(sum(terms.values())) / gm * 1e3

        # Per condition: slew over the square wave of VDD/2 +/- 1 V, supply current, spread and PSRR
        mids = np.array([start + int(np.argmin(np.abs(vcm[start:end] - condition.vdd / 2)))
                         for condition, start, end in zip(conditions, bounds[:-1], bounds[1:])])
        swings = self._swing(summing, mids)
        slew = (i_n + ip) / cc
        results = []
        for number, (condition, start, end) in enumerate(zip(conditions, bounds[:-1], bounds[1:])):
            part = slice(start, end)
            mid = int(mids[number]) - start
            out = {name: values[part] for name, values in points.items()}
            out["v_sw"] = float(v_sw[start])
            out["c2"] = float(c2[start])
            out["offset_terms"] = {name: values[part] for name, values in offset_terms.items()}
            out["offset_mv"] = offset[part]
            window = np.abs(out["vcm"] - condition.vdd / 2) <= 1.0 + 1e-9
            out["slew_vus"] = float(np.min(slew[part][window]) / 1e6)
            out["mid"] = mid
            at_mid = start + mid
            out["branches_ua"] = self._supply(ab, i_n, i_float, i_tail_p, seen, at_mid)
            out["iq_ua"] = sum(out["branches_ua"].values())
            spread = gbw[part][coarse[part]]
            out["gbw_spread_pct"] = float(np.max(np.abs(spread - spread.mean())) / spread.mean() * 100)
            out["headroom"] = {name: (float(values[start]) if name in PER_CONDITION else values[part])
                               for name, values in headroom.items()}
            out["swing"] = {gap: float(values[number]) for gap, values in swings.items()}
            out["psrr_dc_db"] = float(20 * np.log10(gain[at_mid] * gds_out[at_mid] / ab["gds_p"][at_mid]))
            results.append(out)
        return results

    # TABLE ACCESS

    def _corner_of(self, shape, corner):
        corner = self.k if corner is None else corner
        return corner.reshape(corner.shape + (1,) * max(len(shape) - corner.ndim, 0))

    def _condition(self, error, corner):
        """The error, marked with the index of the condition of the point that raised it."""
        if getattr(error, "point", None) is not None:
            where, shape = error.point
            row = np.unravel_index(where, shape)[0] if shape else 0
            error.condition = int(row if corner is not None else self.point_condition[row])
        return error

    def at(self, name, names, vgs, vds, vsb=0.0, corner=None):
        """Per-um values at the points, with the voltages held to the table's range."""
        shape = np.broadcast_shapes(np.shape(vgs), np.shape(vds), np.shape(vsb))
        try:
            return self.c[name].held(names, vgs, vds, vsb, self._corner_of(shape, corner))
        except OutsideTable as error:
            raise self._condition(error, corner) from None

    def current(self, name, vgs, vds, vsb=0.0, corner=None):
        return self.at(name, ["id"], vgs, vds, vsb, corner)["id"] * self.sizing.groups[name].width

    def vgs_of(self, name, i, vds, vsb=0.0, corner=None):
        shape = np.broadcast_shapes(np.shape(i), np.shape(vds), np.shape(vsb))
        try:
            return self.c[name].vgs_at(i / self.sizing.groups[name].width, np.clip(vds, 0, 3.3),
                                       np.clip(vsb, 0, 2.4), self._corner_of(shape, corner))
        except OutsideTable as error:
            raise self._condition(error, corner) from None

    def diode(self, name, i, vsb=0.0, corner=None):
        value = np.ones_like(self.k if corner is None else corner, dtype=float)
        for _ in range(4):
            value = self.vgs_of(name, i, value, vsb, corner)
        return value

    # CLASS AB

    def _class_ab(self, i_float):
        """Both loops at every point, with the floating current split between M5 and M6 so that
        Mn and Mp carry the same current, as they do with no load and the output held."""
        s = self.sizing
        g = s.groups
        vdd = self.vdd
        at, current, diode = self.at, self.current, self.diode

        # The IB source and sink mirror a diode of their own size at IB, so at their own VDS
        # they give IB plus their channel-length modulation, and the stacks carry that
        kc, vddc, expand = self.kc, self.vddc, self.expand
        vsg_source = diode("source_p", s.ib, corner=kc)
        vgs_sink = diode("sink_ib_n", s.ib, corner=kc)
        i_stack_n, i_stack_p = s.ib, s.ib
        for _ in range(4):
            vgs_1 = diode("stack_n", i_stack_n, corner=kc)
            v_stack_n = vgs_1 + diode("stack_n", i_stack_n, vsb=vgs_1, corner=kc)
            v_stack_p = vddc - 2 * diode("stack_p", i_stack_p, corner=kc)  # R9: each PMOS diode in a well on its own source
            i_stack_n = current("source_p", vsg_source, vddc - v_stack_n, corner=kc)
            i_stack_p = current("sink_ib_n", vgs_sink, v_stack_p, corner=kc)
        sink = at("sink_ib_n", ["vdsat"], vgs_sink, v_stack_p, corner=kc)["vdsat"]
        source = at("source_p", ["vdsat"], vsg_source, vddc - v_stack_n, corner=kc)["vdsat"]
        margin_sink, margin_source = expand(v_stack_p - sink), expand((vddc - v_stack_n) - source)
        v_stack_n, v_stack_p, i_stacks = expand(v_stack_n), expand(v_stack_p), expand(i_stack_n + i_stack_p)

        # Gate voltages and output currents at given M5 shares of the floating current
        rail = vdd[:, None]

        def solve(share):
            floating = i_float[:, None] * np.ones_like(share)
            shape = np.broadcast_shapes(floating.shape, share.shape)
            stack_n = np.broadcast_to(v_stack_n[:, None], shape)
            v_gn = np.broadcast_to(0.3 * rail, shape)
            v_gp = np.broadcast_to(0.7 * rail, shape)
            for _ in range(2):
                vds_float = np.maximum(v_gp - v_gn, 0.0)
                v_gn = devices.bisect(
                    lambda v: current("float_n", stack_n - v, vds_float, v) - floating * share, 0.0, stack_n)
                vsg_p = devices.bisect(
                    lambda v: current("float_p", (rail - v) - v_stack_p[:, None], vds_float) - floating * (1 - share),
                    0.0, rail - v_stack_p[:, None])
                v_gp = rail - vsg_p
            i_mn = current("out_n", v_gn, rail / 2)
            i_mp = current("out_p", rail - v_gp, rail / 2)
            return {"v_gn": v_gn, "v_gp": v_gp, "i_mn": i_mn, "i_mp": i_mp,
                    "difference": np.log(i_mn) - np.log(i_mp)}

        # Mn falls and Mp rises as M5 takes more, so they cross once along the grid of shares. It is
        # found on every third share first, then on the two shares between the pair around it.
        last = len(SPLIT_GRID) - 1
        first = np.arange(0, last + 1, 3)
        middle = int(np.flatnonzero(first == last // 2)[0])
        coarse = solve(SPLIT_GRID[None, first])
        crossed = (coarse["difference"][:, 0] > 0) & (coarse["difference"][:, -1] < 0)
        # The search between the third shares needs the one crossing that the circuit gives
        crossed &= np.all(np.diff(coarse["difference"], axis=1) < 0, axis=1)
        if np.any(~crossed):
            where = int(np.flatnonzero(~crossed)[0])
            raise DesignError(f"Mn and Mp can't carry the same current at {self.corners[self.k[where]]}, "
                              f"{vdd[where]:g} V")
        rows = np.arange(len(i_float))
        index = np.clip(np.argmax(coarse["difference"] < 0, axis=1), 1, len(first) - 1)
        low, high = first[index - 1], first[index]
        below = {name: values[rows, index - 1] for name, values in coarse.items()}
        above = {name: values[rows, index] for name, values in coarse.items()}
        probes = np.stack([low + 1, low + 2], axis=1)
        fine = solve(SPLIT_GRID[probes])
        for column in range(probes.shape[1]):
            negative = (fine["difference"][:, column] < 0) & (probes[:, column] < high)
            positive = ~(fine["difference"][:, column] < 0) & (probes[:, column] > low) & (probes[:, column] < high)
            high = np.where(negative, probes[:, column], high)
            low = np.where(positive, probes[:, column], low)
            above = {name: np.where(negative, fine[name][:, column], values) for name, values in above.items()}
            below = {name: np.where(positive, fine[name][:, column], values) for name, values in below.items()}
        # Each loop on its own, with M5 and M6 at half the floating current, for the report
        i_mn, i_mp = coarse["i_mn"][:, middle], coarse["i_mp"][:, middle]

        before, after = below["difference"], above["difference"]
        weight = np.clip(before / np.where(before - after == 0, 1, before - after), 0, 1)

        def pick(name, transform=lambda values: values):
            return transform(below[name]) + weight * (transform(above[name]) - transform(below[name]))

        i_q = np.exp(pick("i_mn", np.log))
        v_gn, v_gp = pick("v_gn"), pick("v_gp")

        # Small signal at the common quiescent current that the output node settles to
        names = ["gm", "gds", "cgg", "cgd", "vdsat"]
        on = {key: value * (1 if key == "vdsat" else g["out_n"].width) for key, value in
              at("out_n", names, self.vgs_of("out_n", i_q, vdd / 2), vdd / 2).items()}
        op = {key: value * (1 if key == "vdsat" else g["out_p"].width) for key, value in
              at("out_p", names, self.vgs_of("out_p", i_q, vdd / 2), vdd / 2).items()}
        fn = at("float_n", ["cgs", "cgd", "vdsat", "gm", "gmbs", "gds"], v_stack_n - v_gn, v_gp - v_gn, v_gn)
        fp = at("float_p", ["cgs", "cgd", "vdsat", "gm", "gds"], v_gp - v_stack_p, v_gp - v_gn)
        w5, w6 = g["float_n"].width, g["float_p"].width

        return {
            "i_mn": i_mn, "i_mp": i_mp, "i_q": i_q, "v_gn": v_gn, "v_gp": v_gp, "i_stacks": i_stacks,
            "v_stack_n": v_stack_n, "v_stack_p": v_stack_p,
            "gm_out": on["gm"] + op["gm"], "gm_out_n": on["gm"], "gm_out_p": op["gm"],
            "gds_out": on["gds"] + op["gds"], "gds_p": op["gds"], "cgd_out": on["cgd"] + op["cgd"],
            # Each gate node on its own: Cgg of its output device less the Cgd in the Miller
            # network, and the floating devices' capacitances to their gates, which sit on the stacks
            "c_gn": (on["cgg"] - on["cgd"]) + fn["cgs"] * w5 + fp["cgd"] * w6,
            "c_gp": (op["cgg"] - op["cgd"]) + fn["cgd"] * w5 + fp["cgs"] * w6,
            "cgd_n": on["cgd"], "cgd_p": op["cgd"],
            "gm_5": (fn["gm"] + fn["gmbs"]) * w5, "gds_5": fn["gds"] * w5, "gm_6": fp["gm"] * w6,
            "gds_6": fp["gds"] * w6,
            "headroom": {
                "float_n": (v_gp - v_gn) - fn["vdsat"],
                "float_p": (v_gp - v_gn) - fp["vdsat"],
                "sink_ib_n": margin_sink,
                "source_p": margin_source,
                "out_n": vdd / 2 - on["vdsat"],
                "out_p": vdd / 2 - op["vdsat"],
            },
        }

    # SUMMING CIRCUIT

    def _summing(self, i_top, i_float, ab):
        """The PMOS mirror on top at i_top a device, the NMOS current sources below with i_float
        in their cascodes, side 1 of each ending on the mirror's gate."""
        s = self.sizing
        g = s.groups
        vdd = self.vdd
        at = self.at
        result = {"headroom": {}, "c_drains": 0.0}
        biases = {}
        for side, cascode_current, gate in (("p", i_top, vdd - ab["v_gp"]), ("n", i_float, ab["v_gn"])):
            mirror, cascode = g[f"mirror_{side}"], g[f"cascode_{side}"]
            v_bias = self.expand(self._cascode_bias(side))
            biases[side] = v_bias

            # Summing device VDS from the cascode's VGS, with the cascode's source as its body bias
            def residual(vds_mirror):
                return self.current(cascode.name, v_bias - vds_mirror, gate - vds_mirror, vds_mirror) - cascode_current

            vds_m = devices.bisect(residual, np.zeros_like(cascode_current), v_bias)
            device_current = i_top if side == "p" else np.full_like(i_top, s.i_source)
            vgs_m = self.vgs_of(mirror.name, device_current, vds_m)
            m = at(mirror.name, ["gm", "gds", "vdsat", "cgg", "cgd", "cgs"], vgs_m, vds_m)
            k = at(cascode.name, ["gm", "gds", "gmbs", "vdsat", "cgd", "cgs"], v_bias - vds_m, gate - vds_m, vds_m)
            key = "top" if side == "p" else "bottom"
            result[key] = {"gm_c": (k["gm"] + k["gmbs"]) * cascode.width, "gds_c": k["gds"] * cascode.width,
                           "gds_m": m["gds"] * mirror.width, "vdsat_c": k["vdsat"], "vds_m": vds_m,
                           "vgs_m": vgs_m, "c_fold": k["cgs"] * cascode.width + m["cgd"] * mirror.width,
                           "cdg_m": TRANSCAP * m["cgs"] * mirror.width}
            result[f"gm_{mirror.name}"] = m["gm"] * mirror.width
            result["c_drains"] = result["c_drains"] + k["cgd"] * cascode.width
            result[key]["c_drain"] = k["cgd"] * cascode.width
            result["headroom"][mirror.name] = vds_m - m["vdsat"]
            result["headroom"][cascode.name] = (gate - vds_m) - k["vdsat"]
            if side == "p":
                result["fold_top"] = vdd - vds_m
                # Mirror input: both gates and the input cascode's drain
                result["pole_top"] = result[f"gm_{mirror.name}"] / (
                    2 * math.pi * (2 * m["cgg"] * mirror.width + k["cgd"] * cascode.width))
                v_input = vdd - vgs_m
                top = result["top"]
            else:
                result["fold_bottom"] = vds_m
                bottom = result["bottom"]

        # Side 1: both cascodes end on the mirror's gate
        k1 = at("cascode_p", ["vdsat"], biases["p"] - top["vds_m"],
                top["vgs_m"] - top["vds_m"], top["vds_m"])
        result["headroom"]["cascode_p"] = np.minimum(result["headroom"]["cascode_p"],
                                                     (top["vgs_m"] - top["vds_m"]) - k1["vdsat"])

        v_bias_n = biases["n"]
        k1 = at("cascode_n", ["vdsat"], v_bias_n - bottom["vds_m"], v_input - bottom["vds_m"], bottom["vds_m"])
        result["headroom"]["cascode_n"] = np.minimum(result["headroom"]["cascode_n"],
                                                     (v_input - bottom["vds_m"]) - k1["vdsat"])
        return result

    def _cascode_bias(self, side):
        """Gate voltage of each side's cascodes, from its bias diode at what the diode's feed gives at its
        own VDS: a PMOS source on pb_source for the NMOS side, an NMOS sink on ibias for the PMOS side."""
        s = self.sizing
        kc, vddc = self.kc, self.vddc
        feed, gate = {"n": ("source_cascode_p", self.diode("source_iref_p", s.iref, corner=kc)),
                      "p": ("bias_cascode_n", self.diode("bias_in_n", s.ibias, corner=kc))}[side]
        current = np.full_like(vddc, s.i_cascode)
        for _ in range(3):
            v_bias = self.diode(f"bias_{side}", current, corner=kc)
            current = self.current(feed, gate, vddc - v_bias, corner=kc)
        return self.diode(f"bias_{side}", current, corner=kc)

    @staticmethod
    def _loop_gain(cc, r, frequencies):
        """Loop gain of the buffer at the frequencies for a block of rows, each value a column."""
        jw = 2j * math.pi * frequencies[None, :]
        jf = jw / (2 * math.pi)
        # A long device's drain follows its gate through the channel charge as well as through gm
        # (a transcapacitance of 4/15 W L Cox in saturation, TRANSCAP of Cgs), a zero in the right
        # half-plane near its transit frequency. The PMOS pair and the mirror at L = 8 um put it
        # near the crossover, which cost 10 to 15 degrees against ngspice without it.
        pair_n = r["gm_n"] - jw * r["rhp_n"]
        pair_p = r["gm_p"] - jw * r["rhp_p"]
        mirror = (1 - jw * r["mirror_zero"]) / (1 + jf / r["p_top"])
        top = 1 / (1 + jf / r["p_fold_top"])
        bottom = 1 / (1 + jf / r["p_fold_bottom"])
        into_gp = -(pair_n * (1 + mirror) / 2 * top + pair_p * mirror / 2 * bottom)
        into_gn = -pair_p / 2 * bottom
        half = cc / 2
        branch = jw * half / (1 + jw * half * r["rz"])
        y_p = branch + jw * r["cgd_p"]
        y_n = branch + jw * r["cgd_n"]
        a00 = r["g_gp"] + jw * r["c_gp"] + y_p
        a01 = r["a01"]
        a10 = r["a10"]
        a11 = r["g_gn"] + jw * r["c_gn"] + y_n
        a20 = r["gm_out_p"] - y_p
        a21 = r["gm_out_n"] - y_n
        a22 = r["gds_out"] + jw * r["c2"] + y_p + y_n
        # The output node's voltage by Cramer's rule, with no current injected there
        minor = a10 * a21 - a11 * a20
        determinant = a00 * (a11 * a22 + y_n * a21) - a01 * (a10 * a22 + y_n * a20) - y_p * minor
        return (into_gp * minor - into_gn * (a00 * a21 - a01 * a20)) / determinant

    @staticmethod
    def _cascode_r(branch, gds_pair):
        r_source = 1 / (branch["gds_m"] + gds_pair)
        return r_source + 1 / branch["gds_c"] + branch["gm_c"] / branch["gds_c"] * r_source

    @staticmethod
    def _crossing(magnitude, phase):
        """Frequency and phase margin at the first fall of the magnitude below 1, NaN where the
        magnitude starts below 1 or never falls, on the first frequencies of FREQUENCIES."""
        log_f = np.log10(FREQUENCIES[:magnitude.shape[1]])
        below = magnitude < 1
        first = np.argmax(below, axis=1)
        found = below.any(axis=1) & (first > 0)
        k = np.where(found, first, 1)
        rows = np.arange(magnitude.shape[0])
        with np.errstate(divide="ignore", invalid="ignore"):
            a, b = np.log10(magnitude[rows, k - 1]), np.log10(magnitude[rows, k])
            t = a / (a - b)
        ugf = np.where(found, 10 ** (log_f[k - 1] + t * (log_f[k] - log_f[k - 1])), np.nan)
        pm = np.where(found, 180 + phase[rows, k - 1] + t * (phase[rows, k] - phase[rows, k - 1]), np.nan)
        return ugf, pm

    # OFFSET, SUPPLY, SWING

    def _offset_terms(self, summing, gm_n, gm_p):
        """Squared current errors at the summing node, A^2, by device pair.

        A mismatch of the floating devices moves the class-AB current, which both sides
        carry alike, so it gives no offset. The cascodes are
        left out, since their source degeneration divides their error by their gain."""
        g = self.sizing.groups

        def sigma(name):
            group = g[name]
            return self.avt[TABLE[group.device]] * 1e-3 / math.sqrt(group.width * group.l)

        return {
            "pair_n": (gm_n * sigma("pair_n")) ** 2,
            "pair_p": (gm_p * sigma("pair_p")) ** 2,
            "mirror_p": (summing["gm_mirror_p"] * sigma("mirror_p")) ** 2,
            "mirror_n": (summing["gm_mirror_n"] * sigma("mirror_n")) ** 2,
            "copy_n": (summing["gm_copy_n"] * sigma("copy_n")) ** 2,
        }

    def _supply(self, ab, i_n, i_float, i_tail_p, seen, mid):
        s = self.sizing
        branches = {
            "ibias": s.ibias,  # into the bias pin
            "PMOS reference diodes": s.ibias,  # two at ibias/2
            "control stack": s.iref,
            "switch reference": s.iref,
            "switch-current device": seen[mid],
            "switch-current copy": seen[mid],
            "PMOS tail": i_tail_p[mid],
            # The top mirror feeds the NMOS pair and both summing sides; the PMOS pair's
            # current reaches the sources below from the PMOS tail
            "summing mirror": 2 * i_float[mid] + i_n[mid],
            "summing source reference": s.iref,
            "class-AB stacks": ab["i_stacks"][mid],
            "cascode bias": 2 * s.i_cascode,
            "output pair": ab["i_q"][mid],
        }
        return {name: float(value) * 1e6 for name, value in branches.items()}

    def _swing(self, summing, mids):
        """Rail gaps in mV at the points mids: the output device's VDS at the load current with its
        gate at the class-AB limit."""
        vdd = self.vdd[mids]
        corner = self.k[mids]
        load = (vdd / 2 - SWING_MARGIN) / SWING_LOAD
        gaps = {}
        for name, key, gap in (("out_n", "top", "low"), ("out_p", "bottom", "high")):
            branch = summing[key]
            vgs = vdd - branch["vds_m"][mids] - branch["vdsat_c"][mids] - FLOAT_MIN_VDS

            def residual(vds):
                return load - self.current(name, vgs, vds, corner=corner)

            gaps[gap] = devices.bisect(residual, np.zeros_like(vdd), vdd / 2) * 1e3
        return gaps


# Headroom of devices whose voltages are the same at every step of a condition
PER_CONDITION = {"loop_iref_p", "source_iref_p", "sink_ib_n", "source_p"}


# FIGURES OF THE SPECIFICATION'S ROWS

def _least(values):
    values = np.asarray(values, dtype=float)
    return float(np.min(values)) if np.all(np.isfinite(values)) else math.nan


# Row figure -> (value at one corner and supply, equation in the report)
FIGURES = {
    "loop.gain_db": (lambda o: _least(o["gain_db"]),
                     "least over the steps of Gm Rsum (gm,n + gm,p) (ro,n || ro,p)"),
    "loop.ugf_mhz": (lambda o: _least(o["ugf_mhz"]),
                     "least over the steps of the unity crossing of the loop gain, solved on the nodes of both "
                     "output gates and the output"),
    "loop.pm_deg": (lambda o: _least(o["pm_deg"]), "least over the steps of 180 deg plus the phase at the crossing"),
    "loop.gbw_spread_pct": (lambda o: o["gbw_spread_pct"],
                            "largest deviation of Gm / (2 pi Cc) from its mean over the VDD/20 steps"),
    "swing.rail_gap_low_mv": (lambda o: o["swing"]["low"],
                              "VDS of Mn carrying (VDD/2 - 150 mV)/10 kOhm with its gate at the class-AB limit"),
    "swing.rail_gap_high_mv": (lambda o: o["swing"]["high"],
                               "VSD of Mp carrying (VDD/2 - 150 mV)/10 kOhm with its gate at the class-AB limit"),
    "supply.iq_ua": (lambda o: o["iq_ua"], "sum of the branch currents at mid-supply, ibias included"),
    "offset.vos_mv": (lambda o: float(o["offset_mv"][o["mid"]]),
                      "Pelgrom terms of both pairs and of both mirrors weighted by gm,mirror / Gm, at mid-supply"),
    "slew.sr_vus": (lambda o: o["slew_vus"], "least tail current over VDD/2 +/- 1 V, divided by Cc"),
    "psrr.psrr_dc_db": (lambda o: o["psrr_dc_db"],
                        "DC gain times (gds,n + gds,p) / gds,p, the output conductance of Mp alone (an estimate)"),
}
AREA_FIGURE = "r2r_opamp.area_um2"
AREA_EQUATION = "1.5 (4 x gate area + 1.2 Cc / 2 fF/um2 + the Rz strips), an estimate before layout"
NOT_PREDICTED = {"mc.yield_pass": "a share of mismatch samples, which the equations do not model"}
# Row figures whose equation is an estimate that leaves out a path the schematic has. The report
# gives the figure but does not judge it against the limit; the search still weighs its miss as a
# stretch row's. The PSRR estimate leaves out the supply's path through the input stage.
NOT_JUDGED = frozenset({"psrr.psrr_dc_db"})
MIM_DENSITY = 2e-15  # F/um2 of cap_mim_m3_1
XHIGH_SHEET = 2000.0  # ohm/sq of res_xhigh_po
RZ_WIDTH = 0.69  # um


def area(sizing):
    gates = sum(group.w * group.l * group.units * group.count for group in sizing.groups.values())
    capacitor = 1.2 * sizing.cc / MIM_DENSITY
    resistor = 2 * (sizing.rz / XHIGH_SHEET * RZ_WIDTH) * RZ_WIDTH * 3
    return 1.5 * (4 * gates + capacitor + resistor)


def evaluate(sizing, root, avt, corners, supplies):
    """{(corner name, vdd): figures} at every corner and supply, all in one set of arrays.

    A condition off the tables is an error of that condition alone. The pass names the condition
    of the point that left the tables, which is run on its own for its message and taken out,
    and the rest run again. A DesignError at any condition means the sizing can't be drawn."""
    conditions = [Condition(corner.name, vdd, corner.cload, corner.temp) for corner in corners for vdd in supplies]
    keys = [(condition.corner, condition.vdd) for condition in conditions]
    outputs = {}
    remaining = list(range(len(conditions)))
    while remaining:
        try:
            found = Evaluator(sizing, root, avt).run_all([conditions[number] for number in remaining])
        except OutsideTable as error:
            number = getattr(error, "condition", None)
            failing = remaining[number] if number is not None else remaining[0]
            try:
                outputs[keys[failing]] = Evaluator(sizing, root, avt).run(conditions[failing])
            except OutsideTable as own:
                outputs[keys[failing]] = {"error": str(own)}
            remaining.remove(failing)
            continue
        outputs.update({keys[number]: figures for number, figures in zip(remaining, found)})
        break
    return {key: outputs[key] for key in keys}


@dataclass
class Check:
    """One constraint of the search: a row at a condition, an invariant or a design target."""
    name: str
    where: str
    value: float
    limit: str
    shortfall: float  # 0 when met
    binding: bool = True


@dataclass
class Assessment:
    sizing: Sizing
    outputs: dict  # (corner, vdd) -> figures
    checks: list
    rows: list  # (row, [(corner, vdd, value)], worst value, passes)
    cost: float
    violation: float
    invariants: dict  # name -> failure lines

    @property
    def feasible(self):
        return self.violation == 0


def _design_target(spec, row):
    """Rows searched at a design target inside the specification's limit: the offset, and the
    phase margin, which the equations read 10 to 15 degrees above ngspice's loop gain."""
    if row.figure == "offset.vos_mv" and row.maximum is not None:
        return min(row.maximum, spec.design["offset_target_mv"])
    if row.figure == "loop.pm_deg" and row.minimum is not None:
        return row.minimum + spec.design["pm_margin_deg"]
    return None


def assess(sizing, spec, outputs):
    checks = []
    rows = []
    errors = {key: value["error"] for key, value in outputs.items() if "error" in value}
    for (corner, vdd), message in sorted(errors.items()):
        checks.append(Check("tables", f"{corner}, {vdd:g} V", math.nan, "inside the tables", 1.0))

    for row in spec.rows:
        if row.figure in NOT_PREDICTED:
            rows.append((row, [], None, None))
            continue
        values = []
        for corner, vdd in spec.conditions(row):
            if row.figure == AREA_FIGURE:
                value = area(sizing)
            elif row.figure in FIGURES:
                found = outputs.get((corner.name, vdd))
                if found is None:
                    raise DesignError(f"no figures at {corner.name}, {vdd:g} V for row {row.name}")
                value = math.nan if "error" in found else float(FIGURES[row.figure][0](found))
            else:
                raise DesignError(f"row {row.name}: the equations have no figure {row.figure}")
            values.append((corner.name, vdd, value))
            if row.figure == AREA_FIGURE:
                break
        worst = _worst(row, [value for _, _, value in values])
        rows.append((row, values, worst, row.passes(worst)))

        target = _design_target(spec, row)
        for corner_name, vdd, value in values:
            if target is not None and row.minimum is not None:
                shortfall = (target - value) / target if math.isfinite(value) and value < target else 0.0
                shortfall = shortfall if math.isfinite(value) else 1.0
                limit = f">= {target:g} {row.unit} (design target)"
            elif target is not None:
                shortfall = (value - target) / target if math.isfinite(value) and value > target else 0.0
                shortfall = shortfall if math.isfinite(value) else 1.0
                limit = f"<= {target:g} {row.unit} (design target)"
            else:
                shortfall = row.shortfall(value)
                limit = row.limit_text
            checks.append(Check(row.name, f"{corner_name}, {vdd:g} V", value, limit, shortfall,
                                binding=not row.stretch))

    good = {key: value for key, value in outputs.items() if "error" not in value}
    failures = {}
    if good:
        failures = _invariants(sizing, spec, good)
    grades = _grades(sizing, spec, good) if good else {}
    for name, lines in failures.items():
        # One check an invariant, graded by how far its worst case misses, to lead the search
        checks.append(Check(name, lines[0], grades.get(name, 1.0), "invariant", max(grades.get(name, 1.0), 1e-3),
                            binding=name not in SOFT_INVARIANTS))
    _design_checks(sizing, spec, good, checks)

    violation = 0.0
    worst_by_name = {}
    for check in checks:
        if check.binding and check.shortfall > 0:
            worst_by_name[check.name] = max(worst_by_name.get(check.name, 0.0), min(check.shortfall, GRADE_MAX))
    violation = float(sum(worst_by_name.values()))
    return Assessment(sizing=sizing, outputs=outputs, checks=checks, rows=rows, cost=_cost(sizing, spec, checks, good),
                      violation=violation, invariants=failures)


def _worst(row, values):
    if not values or any(not math.isfinite(value) for value in values):
        return math.nan
    return min(values) if row.minimum is not None else max(values)


def _invariants(sizing, spec, outputs):
    g = sizing.groups
    points, tails, currents, gms = [], [], [], []
    for (corner, vdd), found in sorted(outputs.items()):
        for device, margin in found["headroom"].items():
            values = np.atleast_1d(margin)
            if values.size == 1:
                points.append((device, (corner, vdd, None), float(values[0])))
            else:
                finite = np.isfinite(values)
                if finite.any():
                    index = int(np.argmin(np.where(finite, values, np.inf)))
                    points.append((device, (corner, vdd, float(found["vcm"][index])), float(values[index])))
        tails.append(("tail_n", (corner, vdd), float(np.max(found["i_n"]))))
        tails.append(("tail_p", (corner, vdd), float(np.max(found["i_p"] + found["i_switch"]))))
        # With no load both output devices carry the current that the output node settles to
        target = sizing.n * sizing.ib
        values = found["i_q_ua"] * 1e-6
        index = int(np.argmax(np.abs(values / target - 1)))
        currents.append(("out_n and out_p", (corner, vdd, float(found["vcm"][index])), float(values[index])))
        for device, key in (("out_n", "gm_out_n"), ("out_p", "gm_out_p")):
            index = int(np.argmin(found[key]))
            gms.append((device, (corner, vdd, float(found["vcm"][index])), float(found[key][index])))

    design = outputs.get(("tt", max(spec.supplies)))
    failures = {
        "headroom": invariants.headroom(points, limit=spec.design["headroom_target_mv"] * 1e-3),
        "ib_over_tail": invariants.ib_over_tail(sizing.ib, tails),
        "monticelli_2x": invariants.monticelli_2x(g),
        "output_n_ib": invariants.output_n_ib(sizing.ib, sizing.n, currents,
                                              margin=spec.design["output_current_margin"]),
        "rz_over_2_gm": invariants.rz_over_2_gm(sizing.rz, gms),
    }
    if design is not None:
        mid = design["mid"]
        failures["wp_wn_from_gm"] = invariants.wp_wn_from_gm(float(design["gm_out_n"][mid]),
                                                             float(design["gm_out_p"][mid]),
                                                             ("tt", max(spec.supplies), float(design["vcm"][mid])))
    return {name: lines for name, lines in failures.items() if lines}


# Invariants that the search weighs in its cost instead of rejecting a trial, with the
# weight in uA per limit missed. The output pair's current against n IB at every corner
# and supply can't be held within 25% together with the IB sink's headroom at 2.5 V and
# ss -40 C (design review, row M5), so the search keeps it as small as it can and the
# report and pending list carry the figure. The NMOS pair alone at the VDD step sits at a
# body bias about 0.8 V higher on 3.3 V than on 2.5 V, so one pair size can't match the
# PMOS pair within 10% on both supplies, and the pair balance is weighed in the same way.
SOFT_INVARIANTS = {"output_n_ib": 1000.0, "pair_balance": 300.0}
STRETCH_WEIGHT = 100.0  # uA per limit missed by a stretch row

# Misses are graded past their limit too, up to this many limits, so the search sees
# which of two failing trials comes nearer
GRADE_MAX = 10.0


def _grades(sizing, spec, outputs):
    """Worst miss of each invariant as a share of its limit, 0 where met."""
    headroom, tails, output, rz, match = 0.0, 0.0, 0.0, 0.0, 0.0
    margin = spec.design["output_current_margin"]
    target = spec.design["headroom_target_mv"] * 1e-3
    for (corner, vdd), found in outputs.items():
        for value in found["headroom"].values():
            least = float(np.min(np.where(np.isfinite(value), value, np.inf)))
            headroom = max(headroom, (target - least) / target)
        tail = max(float(np.max(found["i_n"])), float(np.max(found["i_p"] + found["i_switch"])))
        tails = max(tails, (tail - sizing.ib) / sizing.ib)
        error = float(np.max(np.abs(found["i_q_ua"] * 1e-6 / (sizing.n * sizing.ib) - 1)))
        output = max(output, (error - margin) / margin)
        for key in ("gm_out_n", "gm_out_p"):
            needed = 2 / float(np.min(found[key]))
            rz = max(rz, (needed - sizing.rz) / needed)
    design = outputs.get(("tt", max(spec.supplies)))
    if design is not None:
        mid = design["mid"]
        match = abs(design["gm_out_p"][mid] / design["gm_out_n"][mid] - 1) / 0.02 - 1
    grades = {"headroom": headroom, "ib_over_tail": tails, "output_n_ib": output, "rz_over_2_gm": rz,
              "wp_wn_from_gm": match, "monticelli_2x": 1.0}
    return {name: float(min(max(value, 0.0), GRADE_MAX)) for name, value in grades.items()}


def _design_checks(sizing, spec, outputs, checks):
    balance = spec.design["pair_balance"]
    for (corner, vdd), found in sorted(outputs.items()):
        index = int(np.argmax(found["switch_share"]))
        share = float(found["switch_share"][index])
        limit = spec.design["switch_share_max"]
        checks.append(Check("switch_share", f"{corner}, {vdd:g} V", share, f"<= {limit:g}",
                            max(0.0, share - limit) / limit))
        # The sink's margin over the switch current, in sigmas of their mismatch; none is needed
        # where the switch never conducts
        sigmas = (1 - share) / (share * float(found["switch_sigma"][index])) if share > 0 else math.inf
        least = spec.design["switch_sigmas"]
        checks.append(Check("switch_sigmas", f"{corner}, {vdd:g} V", sigmas, f">= {least:g}",
                            max(0.0, least - sigmas) / least))
        if corner != "tt":
            continue
        # Each pair alone: the NMOS pair at the VDD step, the PMOS pair at the 0 V step
        ratio = float(found["gm_n"][-1] / found["gm_p"][0])
        checks.append(Check("pair_balance", f"{corner}, {vdd:g} V", ratio, f"1 +/- {balance:g}",
                            max(0.0, abs(ratio - 1) - balance) / balance, binding=False))


def _cost(sizing, spec, checks, outputs):
    design = outputs.get(("tt", max(spec.supplies)))
    iq = design["iq_ua"] if design else 1e3
    worst = {}
    for check in checks:
        if not check.binding and check.shortfall > 0:
            worst[check.name] = max(worst.get(check.name, 0.0), min(check.shortfall, GRADE_MAX))
    penalty = sum(SOFT_INVARIANTS.get(name, STRETCH_WEIGHT) * value for name, value in worst.items())
    return float(iq + area(sizing) / 200 + penalty)
