"""Types out the schematics and symbols of the r2r_opamp cells that are plain lists of devices."""

import argparse
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent

# Pin offsets of the kit's symbols, from their B records, in the order the cells list their nets
PINS = {
    "nmos": ((20, -30), (-20, 0), (20, 30), (20, 0)),  # d g s b
    "pmos": ((20, 30), (-20, 0), (20, -30), (20, 0)),  # d g s b
    "cap": ((0, -30), (0, 30)),  # c0 c1
    "res": ((0, -30), (0, 30), (-20, 0)),  # P M B
}
# Pin offsets of xschem's source and capacitor symbols
SOURCE_PINS = {"p": (0, -30), "m": (0, 30), "cp": (-40, -20), "cm": (-40, 20)}
SYMBOLS = {"nmos": "sky130_fd_pr/nfet_g5v0d10v5.sym", "pmos": "sky130_fd_pr/pfet_g5v0d10v5.sym",
           "cap": "sky130_fd_pr/cap_mim_m3_1.sym", "res": "sky130_fd_pr/res_xhigh_po_0p69.sym"}
MOS_MODELS = {"nmos": "nfet_g5v0d10v5", "pmos": "pfet_g5v0d10v5"}
PORT_SYMBOLS = {"in": "devices/ipin.sym", "out": "devices/opin.sym", "inout": "devices/iopin.sym"}

# CELLS
# Each device: name, kind, sizing group, drain, gate, source, bulk
CELLS = {
    "r2r_class_ab": {
        "about": "Monticelli floating class-AB output stage. The PMOS stack diodes and M6 sit in wells "
                 "on their own sources. W, L, nf and mult are written by tetra-sizer annotate.",
        "ports": [("vdd", "inout"), ("vss", "inout"), ("gp", "inout"), ("gn", "inout"), ("out", "out"),
                  ("pbias_ib", "in"), ("nbias_ib", "in")],
        "devices": [
            ("M1", "nmos", "stack_n", "ns1", "ns1", "vss", "vss"),
            ("M2", "nmos", "stack_n", "ns2", "ns2", "ns1", "vss"),
            ("M5", "nmos", "float_n", "gp", "ns2", "gn", "vss"),
            ("MN", "nmos", "out_n", "out", "gn", "vss", "vss"),
            ("M3", "pmos", "stack_p", "ps1", "ps1", "vdd", "vdd"),
            ("M4", "pmos", "stack_p", "ps2", "ps2", "ps1", "ps1"),
            ("M6", "pmos", "float_p", "gn", "ps2", "gp", "gp"),
            ("MP", "pmos", "out_p", "out", "gp", "vdd", "vdd"),
            ("M7", "pmos", "source_p", "ns2", "pbias_ib", "vdd", "vdd"),
            ("M8", "nmos", "sink_ib_n", "ps2", "nbias_ib", "vss", "vss"),
        ],
    },
    "r2r_bias": {
        "about": "Bias input. ibias sinks into MB1, whose half copies feed the PMOS reference diodes of the "
                 "sources and of the PMOS tail with the loop's Iref source. Sinks and sources of Iref feed the cascode bias diodes, and one "
                 "of Iref the reference diode of the summing sources. W, L, nf and mult are written by "
                 "tetra-sizer annotate.",
        "ports": [("vdd", "inout"), ("vss", "inout"), ("ibias", "in"), ("pb_source", "out"), ("pb_tail", "out"),
                  ("pcas", "out"), ("ncas", "out"), ("nsource", "out")],
        "devices": [
            ("MB1", "nmos", "bias_in_n", "ibias", "ibias", "vss", "vss"),
            ("MB2", "nmos", "bias_copy_n", "pb_source", "ibias", "vss", "vss"),
            ("MB3", "nmos", "bias_copy_n", "pb_tail", "ibias", "vss", "vss"),
            ("MB4", "pmos", "ref_source_p", "pb_source", "pb_source", "vdd", "vdd"),
            ("MB5", "pmos", "ref_tail_p", "pb_tail", "pb_tail", "vdd", "vdd"),
            ("MB6", "nmos", "bias_cascode_n", "pcas", "ibias", "vss", "vss"),
            ("MB7", "pmos", "bias_p", "pcas", "pcas", "vdd", "vdd"),
            ("MB8", "pmos", "source_cascode_p", "ncas", "pb_source", "vdd", "vdd"),
            ("MB9", "nmos", "bias_n", "ncas", "ncas", "vss", "vss"),
            ("MB10", "pmos", "source_iref_p", "nsource", "pb_source", "vdd", "vdd"),
            ("MB11", "nmos", "mirror_ref_n", "nsource", "nsource", "vss", "vss"),
        ],
    },
    "r2r_constant_gm": {
        "about": "Square-root constant-gm control. MC2 to MC5 form the translinear loop, MC5 is the NMOS tail "
                 "and MC6 the 4 Iref sink. The switch MC11 shares the PMOS tail's well and takes its current "
                 "above VDD - VSG(MC12) - Iref R1. The loop's Iref source MC1 and the PMOS tail MC10 share one "
                 "gate, so the tail against the sink follows one reference. W, L, nf and mult are written by "
                 "tetra-sizer annotate.",
        "ports": [("vdd", "inout"), ("vss", "inout"), ("ibias", "in"), ("pb_tail", "in"),
                  ("sn", "out"), ("sp", "out"), ("copy", "out")],
        "devices": [
            ("MC1", "pmos", "loop_iref_p", "top", "pb_tail", "vdd", "vdd"),
            ("MC2", "nmos", "control_n", "mid", "mid", "vss", "vss"),
            ("MC3", "nmos", "control_n", "top", "top", "mid", "vss"),
            ("MC4", "nmos", "control_n", "drain", "top", "x", "vss"),
            ("MC5", "nmos", "control_n", "sn", "x", "vss", "vss"),
            ("MC6", "nmos", "sink_n", "x", "mid", "vss", "vss"),
            ("MC7", "pmos", "copy_p", "drain", "drain", "vdd", "vdd"),
            ("MC8", "pmos", "copy_p", "copy", "drain", "vdd", "vdd"),
            ("MC9", "nmos", "copy_diode_n", "copy", "copy", "vss", "vss"),
            ("MC10", "pmos", "tail_p", "sp", "pb_tail", "vdd", "vdd"),
            ("MC11", "pmos", "switch_p", "x", "sw", "sp", "sp"),
            ("MC12", "pmos", "switch_ref_p", "ref", "ref", "vdd", "vdd"),
            ("R1", "res", "res_shift", "ref", "sw", "vss"),
            ("MC13", "nmos", "bias_iref_n", "sw", "ibias", "vss", "vss"),
        ],
    },
    "r2r_summing": {
        "about": "Low-voltage cascode summing circuit. The PMOS mirror on top takes its input on side 1, "
                 "where both cascodes MS3 and MS5 end on the mirror gate. Below are the summing current sources "
                 "and the half copies of the switch-current device. W, L, nf and mult are written by "
                 "tetra-sizer annotate.",
        "ports": [("vdd", "inout"), ("vss", "inout"), ("pcas", "in"), ("ncas", "in"), ("nsource", "in"),
                  ("copy", "in"), ("top1", "inout"), ("top2", "inout"), ("bottom1", "inout"),
                  ("bottom2", "inout"), ("gp", "out"), ("gn", "out")],
        "devices": [
            ("MS1", "pmos", "mirror_p", "top1", "mirror", "vdd", "vdd"),
            ("MS2", "pmos", "mirror_p", "top2", "mirror", "vdd", "vdd"),
            ("MS3", "pmos", "cascode_p", "mirror", "pcas", "top1", "vdd"),
            ("MS4", "pmos", "cascode_p", "gp", "pcas", "top2", "vdd"),
            ("MS5", "nmos", "cascode_n", "mirror", "ncas", "bottom1", "vss"),
            ("MS6", "nmos", "cascode_n", "gn", "ncas", "bottom2", "vss"),
            ("MS7", "nmos", "mirror_n", "bottom1", "nsource", "vss", "vss"),
            ("MS8", "nmos", "mirror_n", "bottom2", "nsource", "vss", "vss"),
            ("MS9", "nmos", "copy_n", "bottom1", "copy", "vss", "vss"),
            ("MS10", "nmos", "copy_n", "bottom2", "copy", "vss", "vss"),
        ],
    },
    "r2r_compensation": {
        "about": "Miller compensation, out to the gate of Mn and out to the gate of Mp, each Rz from the "
                 "output in series with Cc/2 to the gate. W, L and MF are written by tetra-sizer annotate.",
        "ports": [("out", "inout"), ("gn", "inout"), ("gp", "inout"), ("vss", "inout")],
        "devices": [
            ("R1", "res", "res_z", "out", "rn", "vss"),
            ("C1", "cap", "cap_c", "rn", "gn"),
            ("R2", "res", "res_z", "out", "rp", "vss"),
            ("C2", "cap", "cap_c", "rp", "gp"),
        ],
    },
}

# The block: instances of the cells, each with its pins' nets. The inp device of each pair
# drives side 2, which carries the class-AB stage, so the output follows inp.
TOP = {
    "r2r_opamp": {
        "about": "r2r_opamp: rail-to-rail input pairs with square-root constant-gm control, a low-voltage "
                 "cascode summing circuit, a Monticelli floating class-AB output stage and RC Miller "
                 "compensation to both output gates. Sized from design/r2r_opamp/sizing.toml.",
        "ports": [("vdd", "inout"), ("vss", "inout"), ("inp", "in"), ("inn", "in"), ("ibias", "in"),
                  ("out", "out")],
        "instances": [
            ("xpn", "r2r_pair_n", {"inp": "inp", "inn": "inn", "dinp": "top2", "dinn": "top1", "tail": "sn",
                                   "vss": "vss"}),
            ("xpp", "r2r_pair_p", {"inp": "inp", "inn": "inn", "dinp": "bottom2", "dinn": "bottom1", "tail": "sp",
                                   "well": "sp", "vss": "vss"}),
            ("xbias", "r2r_bias", {"vdd": "vdd", "vss": "vss", "ibias": "ibias", "pb_source": "pb_source",
                                   "pb_tail": "pb_tail", "pcas": "pcas", "ncas": "ncas", "nsource": "nsource"}),
            ("xgm", "r2r_constant_gm", {"vdd": "vdd", "vss": "vss", "ibias": "ibias", "pb_tail": "pb_tail",
                                        "sn": "sn", "sp": "sp", "copy": "copy"}),
            ("xsum", "r2r_summing", {"vdd": "vdd", "vss": "vss", "pcas": "pcas", "ncas": "ncas",
                                     "nsource": "nsource", "copy": "copy", "top1": "top1",
                                     "top2": "top2", "bottom1": "bottom1", "bottom2": "bottom2", "gp": "gp",
                                     "gn": "gn"}),
            ("xab", "r2r_class_ab", {"vdd": "vdd", "vss": "vss", "gp": "gp", "gn": "gn", "out": "out",
                                     "pbias_ib": "pb_source", "nbias_ib": "ibias"}),
            ("xcomp", "r2r_compensation", {"out": "out", "gn": "gn", "gp": "gp", "vss": "vss"}),
        ],
    },
}

# Testbenches of the block, netlisted into ngspice decks. Values in braces are parameters
# that the bench runner or signoff sets (vdd, vcm, ibias, cload). The operating-point bench
# holds the output at mid-supply through a unity-gain level shift in the feedback path, so
# inn sits at vcm + (out - VDD/2) while the common mode vcm is stepped. Its vss current is
# measured, so that a false operating point shows as currents that do not add up.
TESTBENCHES = {
    "r2r_op": {
        "about": "Operating point of r2r_opamp with the output held at mid-supply and the input common mode "
                 "at vcm. The runner (tetra_sizer/opbench.py) steps vcm with alter.",
        "instances": [
            ("x1", "r2r_opamp.sym", "", {"inp": "cm", "inn": "inn", "ibias": "ibias", "vdd": "vdd", "vss": "vss",
                                         "out": "out"}),
            ("vvdd", "devices/vsource.sym", "value=\\{vdd\\}", {"p": "vdd", "m": "0"}),
            ("vvss", "devices/vsource.sym", "value=0", {"p": "vss", "m": "0"}),
            ("vcm", "devices/vsource.sym", "value=\\{vcm\\}", {"p": "cm", "m": "0"}),
            ("vmid", "devices/vsource.sym", "value=\\{vdd/2\\}", {"p": "mid", "m": "0"}),
            ("ibias", "devices/isource.sym", "value=\\{ibias\\}", {"p": "vdd", "m": "ibias"}),
            ("eshift", "devices/vcvs.sym", "value=1", {"p": "inn", "m": "cm", "cp": "out", "cm": "mid"}),
            ("cload", "devices/capa.sym", "value=\\{cload\\}", {"p": "out", "m": "0"}),
        ],
    },
    # Quiescent current for signoff: the buffer at mid-supply with no resistive load, and
    # ibias from vdd, so the current of vvdd holds the bias reference. Source stepping, since
    # gmin stepping from the unbiased state left the nulling strips at a negative resistance
    # and the block in a false state at ss -40 C and 3.3 V (design review, B8).
    "supply": {
        "about": "Supply bench of r2r_opamp: unity-gain buffer, inp at VDD/2, inn tied to out, \\{cload\\} "
                 "on out and no resistive load. ibias = 5uA from an ideal source out of vdd, so i(vvdd) holds "
                 "the bias reference. Prints iq_ua and vout_v.",
        "instances": [
            ("xdut", "r2r_opamp.sym", "", {"inp": "inp", "inn": "out", "ibias": "ibias", "vdd": "vdd",
                                           "vss": "0", "out": "out"}),
            ("vvdd", "devices/vsource.sym", "value=\\{vdd\\}", {"p": "vdd", "m": "0"}),
            ("vinp", "devices/vsource.sym", "value=\\{vdd/2\\}", {"p": "inp", "m": "0"}),
            ("ibias", "devices/isource.sym", "value=5u", {"p": "vdd", "m": "ibias"}),
            ("cload", "devices/capa.sym", "value=\\{cload\\}", {"p": "out", "m": "0"}),
            ("control", "devices/code_shown.sym",
             'only_toplevel=true\nvalue=".option gminsteps=0\n.control\nop\nlet iq_ua = -i(vvdd) * 1e6\n'
             'let vout_v = v(out)\nprint iq_ua\nprint vout_v\n.endc"', {}),
        ],
    },
    # Loop gain at every common-mode step for signoff, read by tetra_sizer/loop.py as its post
    # script. vprobe injects in series between the output and the level shift's input, which
    # draws no current, so T = -v(out)/v(fb) is the whole loop gain.
    "loop": {
        "about": "Loop bench of r2r_opamp: the output held at mid-supply through a unity-gain level shift, "
                 "a voltage probe between out and the shift, and the input common mode stepped with alter. "
                 "Writes loop_op.raw and loop_ac.raw, one plot a step.",
        "instances": [
            ("xdut", "r2r_opamp.sym", "", {"inp": "cm", "inn": "inn", "ibias": "ibias", "vdd": "vdd",
                                           "vss": "vss", "out": "out"}),
            ("vvdd", "devices/vsource.sym", "value=\\{vdd\\}", {"p": "vdd", "m": "0"}),
            ("vvss", "devices/vsource.sym", "value=0", {"p": "vss", "m": "0"}),
            ("vcm", "devices/vsource.sym", "value=\\{vdd/2\\}", {"p": "cm", "m": "0"}),
            ("vmid", "devices/vsource.sym", "value=\\{vdd/2\\}", {"p": "mid", "m": "0"}),
            ("ibias", "devices/isource.sym", "value=5u", {"p": "vdd", "m": "ibias"}),
            ("vprobe", "devices/vsource.sym", "value=\"dc 0 ac 1\"", {"p": "fb", "m": "out"}),
            ("eshift", "devices/vcvs.sym", "value=1", {"p": "inn", "m": "cm", "cp": "fb", "cm": "mid"}),
            ("cload", "devices/capa.sym", "value=\\{cload\\}", {"p": "out", "m": "0"}),
            ("control", "devices/code_shown.sym",
             'only_toplevel=true\nvalue="'
             '* Common-mode steps in rising order: VDD/20 steps merged with 25 mV steps from 0.4 V to VDD - 0.6 V\n'
             '.csparam vdd_v=\\{vdd\\}\n'
             '.option gminsteps=0\n'
             '.control\n'
             'set filetype=ascii\n'
             'set appendwrite\n'
             'let coarse_k = 0\n'
             'let fine_k = 0\n'
             'let fine_end = floor((vdd_v - 1.0) / 0.025 + 0.5)\n'
             'while (coarse_k le 20) or (fine_k le fine_end)\n'
             '  setplot const\n'
             '  let coarse_v = vdd_v * coarse_k / 20\n'
             '  let fine_v = 0.4 + 0.025 * fine_k\n'
             '  let take_coarse = 0\n'
             '  let take_fine = 0\n'
             '  if coarse_k gt 20\n'
             '    let take_fine = 1\n'
             '  else\n'
             '    if fine_k gt fine_end\n'
             '      let take_coarse = 1\n'
             '    else\n'
             '      if abs(coarse_v - fine_v) lt 1e-6\n'
             '        let take_coarse = 1\n'
             '        let take_fine = 1\n'
             '      else\n'
             '        if coarse_v lt fine_v\n'
             '          let take_coarse = 1\n'
             '        else\n'
             '          let take_fine = 1\n'
             '        end\n'
             '      end\n'
             '    end\n'
             '  end\n'
             '  if take_coarse\n'
             '    let step_v = coarse_v\n'
             '  else\n'
             '    let step_v = fine_v\n'
             '  end\n'
             '  let coarse_k = coarse_k + take_coarse\n'
             '  let fine_k = fine_k + take_fine\n'
             '  * Each step starts afresh. Where source stepping fails, ngspice keeps a point whose vdd and\n'
             '  * vss currents part by several percent, and dynamic gmin stepping is tried once (R13)\n'
             '  reset\n'
             '  alter vcm dc = $&step_v\n'
             '  op\n'
             '  if abs(vvdd#branch + vvss#branch) gt 0.005 * abs(vvdd#branch)\n'
             '    option gminsteps=1\n'
             '    op\n'
             '    option gminsteps=0\n'
             '  end\n'
             '  write loop_op.raw\n'
             '  ac dec 10 0.1 1e9\n'
             '  write loop_ac.raw v(out) v(fb)\n'
             '  destroy all\n'
             'end\n'
             '.endc"', {}),
        ],
    },
    # Mismatch bench, run by tetra_sizer/mcbench.py. Every instance of the block draws its own
    # mismatch, so the servo and the buffer share one instance: eshift holds inn at
    # out + (inp - mid), the servo of r2r_op, and the runner sets its gain to zero for the
    # transient, which leaves inn on out.
    "buffer": {
        "about": "Mismatch bench of r2r_opamp. With eshift at gain 1 the output is held at mid-supply and "
                 "vstep sets the input common mode; at gain 0 the block is a unity buffer driven through "
                 "1 kOhm by the step of vstep from \\{vfrom\\} to \\{vto\\} at \\{tstep\\}. "
                 "ibias = \\{ibias\\} from an ideal source out of vdd, \\{cload\\} on out. The runner "
                 "(tetra_sizer/mcbench.py) sets the corner, supply and gain with option and alter.",
        "instances": [
            ("x1", "r2r_opamp.sym", "", {"inp": "inp", "inn": "inn", "ibias": "ibias", "vdd": "vdd", "vss": "vss",
                                         "out": "out"}),
            ("vvdd", "devices/vsource.sym", "value=\\{vdd\\}", {"p": "vdd", "m": "0"}),
            ("vvss", "devices/vsource.sym", "value=0", {"p": "vss", "m": "0"}),
            ("vstep", "devices/vsource.sym",
             'value="dc \\{vfrom\\} pwl(0 \\{vfrom\\} \\{tstep\\} \\{vfrom\\} \\{tstep+trise\\} \\{vto\\})"',
             {"p": "src", "m": "0"}),
            ("rin", "devices/res.sym", "value=1k", {"p": "src", "m": "inp"}),
            ("vmid", "devices/vsource.sym", "value=\\{vdd/2\\}", {"p": "mid", "m": "0"}),
            ("ibias", "devices/isource.sym", "value=\\{ibias\\}", {"p": "vdd", "m": "ibias"}),
            ("eshift", "devices/vcvs.sym", "value=1", {"p": "inn", "m": "out", "cp": "inp", "cm": "mid"}),
            ("cload", "devices/capa.sym", "value=\\{cload\\}", {"p": "out", "m": "0"}),
        ],
    },
}


def _attributes(name, kind, group):
    if kind == "cap":
        return [f"name={name}", "model=cap_mim_m3_1", "W=1 L=1 MF=1", "spiceprefix=X", f"sizing={group}"]
    if kind == "res":
        return [f"name={name}", "L=1", "model=res_xhigh_po_0p69", "spiceprefix=X", "mult=1", f"sizing={group}"]
    return [f"name={name}", "W=1", "L=1", "nf=1", "mult=1",
            "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"",
            "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"",
            "as=\"'int((nf+2)/2) * W/nf * 0.29'\"",
            "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"",
            "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"",
            "sa=0 sb=0 sd=0",
            f"model={MOS_MODELS[kind]}",
            "spiceprefix=X",
            f"sizing={group}"]


def _device(name, kind, group, nets, x, y, labels):
    if len(nets) != len(PINS[kind]):
        raise ValueError(f"{name}: {len(nets)} nets for the {len(PINS[kind])} pins of a {kind}")
    attributes = _attributes(name, kind, group)
    lines = [f"C {{{SYMBOLS[kind]}}} {x} {y} 0 0 {{{attributes[0]}", *attributes[1:], "}"]
    for (dx, dy), net in zip(PINS[kind], nets):
        flip = 1 if dx < 0 else 0
        lines.append(f"C {{devices/lab_pin.sym}} {x + dx} {y + dy} 0 {flip} "
                     f"{{name=l{next(labels)} sig_type=std_logic lab={net}}}")
    return lines


def schematic(name, cell):
    labels = iter(range(1, 1000))
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"T {{{cell['about']}\nTyped out by xschem/cells.py.}} 0 -700 0 0 0.3 0.3 {{}}"]
    for index, (port, direction) in enumerate(cell["ports"]):
        lines.append(f"C {{{PORT_SYMBOLS[direction]}}} 40 {-600 + 30 * index} 0 0 "
                     f"{{name=p{index + 1} lab={port}}}")
    for index, (device, kind, group, *nets) in enumerate(cell["devices"]):
        x = 300 + 200 * (index % 4)
        y = -500 + 160 * (index // 4)
        lines += _device(device, kind, group, nets, x, y, labels)
    return "\n".join(lines) + "\n"


def pins(text):
    """Pin name -> (x, y) of a symbol, from the centres of its B 5 records."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 7 and words[:2] == ["B", "5"] and "name=" in line:
            x1, y1, x2, y2 = (float(value) for value in words[2:6])
            pin = line.split("name=", 1)[1].split()[0].rstrip("}")
            found[pin] = ((x1 + x2) / 2, (y1 + y2) / 2)
    return found


def _number(value):
    return f"{value:g}"


def top_schematic(name, cell, symbols):
    """The block as instances of the cells' symbols, every pin labelled with its net."""
    labels = iter(range(1, 1000))
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"T {{{cell['about']}\nTyped out by xschem/cells.py.}} 0 -700 0 0 0.3 0.3 {{}}"]
    for index, (port, direction) in enumerate(cell["ports"]):
        lines.append(f"C {{{PORT_SYMBOLS[direction]}}} 40 {-600 + 30 * index} 0 0 "
                     f"{{name=p{index + 1} lab={port}}}")
    for index, (instance, symbol_name, nets) in enumerate(cell["instances"]):
        x = 400 + 400 * (index % 3)
        y = -400 + 300 * (index // 3)
        found = pins(symbols[symbol_name])
        if set(found) != set(nets):
            raise ValueError(f"{instance}: pins {sorted(found)} of {symbol_name} against nets {sorted(nets)}")
        lines.append(f"C {{{symbol_name}.sym}} {x} {y} 0 0 {{name={instance}}}")
        for pin, (dx, dy) in found.items():
            flip = 1 if dx < 0 else 0
            lines.append(f"C {{devices/lab_pin.sym}} {_number(x + dx)} {_number(y + dy)} 0 {flip} "
                         f"{{name=l{next(labels)} sig_type=std_logic lab={nets[pin]}}}")
    return "\n".join(lines) + "\n"


def testbench(name, bench, symbols):
    """A testbench: instances of the block and of xschem's sources, every pin labelled."""
    labels = iter(range(1, 1000))
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"T {{{bench['about']}\nTyped out by xschem/cells.py.}} 0 -700 0 0 0.3 0.3 {{}}"]
    for index, (instance, symbol_name, attributes, nets) in enumerate(bench["instances"]):
        x = 200 + 300 * index
        y = -300
        found = SOURCE_PINS if symbol_name.startswith("devices/") else pins(symbols[symbol_name[:-4]])
        found = {pin: found[pin] for pin in nets}
        text = f"name={instance} {attributes}".strip()
        lines.append(f"C {{{symbol_name}}} {x} {y} 0 0 {{{text}}}")
        for pin, (dx, dy) in found.items():
            flip = 1 if dx < 0 else 0
            lines.append(f"C {{devices/lab_pin.sym}} {_number(x + dx)} {_number(y + dy)} 0 {flip} "
                         f"{{name=l{next(labels)} sig_type=std_logic lab={nets[pin]}}}")
    return "\n".join(lines) + "\n"


def symbol(name, cell):
    ports = cell["ports"]
    left = [port for port in ports if port[1] == "in"] + [port for port in ports if port[1] == "inout"]
    right = [port for port in ports if port[1] == "out"]
    height = 20 * max(len(left), len(right)) + 20
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
             "V {}", "S {}", "E {}",
             f"L 4 -60 -20 60 -20 {{}}", f"L 4 60 -20 60 {height} {{}}",
             f"L 4 60 {height} -60 {height} {{}}", f"L 4 -60 {height} -60 -20 {{}}"]
    for column, side, sign in ((left, -1, -1), (right, 1, 1)):
        for index, (port, direction) in enumerate(column):
            y = 20 * index
            x = 80 * sign
            lines.append(f"L 4 {60 * sign} {y} {x} {y} {{}}")
            lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={port} dir={direction}}}")
            lines.append(f"T {{{port}}} {55 * sign} {y - 6} 0 {1 if sign > 0 else 0} 0.2 0.2 {{}}")
    lines.append("T {@symname} -55 -50 0 0 0.3 0.3 {}")
    lines.append("T {@name} -55 -35 0 0 0.25 0.25 {}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(HERE))
    parser.add_argument("--benches", default=str(HERE.parent / "benches"))
    parser.add_argument("--sizing", default=str(HERE.parent / "design" / "r2r_opamp" / "sizing.toml"))
    parser.add_argument("--check", action="store_true", help="fail if a committed file differs")
    arguments = parser.parse_args(argv)

    # The device values come from the sizing, as tetra-sizer annotate writes them
    from tetra_sizer import annotate, sizing
    groups = sizing.load_groups(arguments.sizing)

    texts = {}
    for name, cell in CELLS.items():
        drawn = annotate.annotate_text(schematic(name, cell), groups, label=name).text
        texts[name] = (drawn, symbol(name, cell))
    symbols = {name: text for name, (_, text) in texts.items()}
    for name in ("r2r_pair_n", "r2r_pair_p"):
        symbols[name] = (HERE / f"{name}.sym").read_text()
    for name, cell in TOP.items():
        texts[name] = (top_schematic(name, cell, symbols), symbol(name, cell))

    for name, cell in TOP.items():
        symbols[name] = texts[name][1]
    benches = {name: testbench(name, bench, symbols) for name, bench in TESTBENCHES.items()}

    status = 0
    outputs = [(Path(arguments.out) / f"{name}{suffix}", text) for name, (drawn, drawn_symbol) in texts.items()
               for suffix, text in ((".sch", drawn), (".sym", drawn_symbol))]
    outputs += [(Path(arguments.benches) / f"{name}.sch", text) for name, text in benches.items()]
    for path, text in outputs:
        if arguments.check:
            if not path.is_file() or path.read_text() != text:
                print(f"{path}: differs from xschem/cells.py", file=sys.stderr)
                status = 1
        else:
            path.write_text(text)
            print(f"{path}: written")
    return status


if __name__ == "__main__":
    sys.exit(main())
