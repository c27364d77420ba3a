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
    parser.add_argument("--sizing", default=str(HERE.parent / "design" / "r2r_opamp" / "sizing.toml"))
    parser.add_argument("--check", action="store_true", help="fail if a committed file differs")
    arguments = parser.parse_args(argv)

    # The device values come from the sizing, as tetra-sizer annotate writes them
    from tetra_sizer import annotate, sizing
    groups = sizing.load_groups(arguments.sizing)

    status = 0
    for name, cell in CELLS.items():
        drawn = annotate.annotate_text(schematic(name, cell), groups, label=name).text
        for suffix, text in ((".sch", drawn), (".sym", symbol(name, cell))):
            path = Path(arguments.out) / f"{name}{suffix}"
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
