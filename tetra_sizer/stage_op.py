"""Operating point of the class-AB cell alone in ngspice, against the equations' output currents."""

from pathlib import Path

import numpy as np

from tetra_sizer import netlister, spice
from tetra_sizer.topologies import r2r

SUPPLIES = (3.3, 2.5)
SCHEMATIC = Path(__file__).resolve().parents[1] / "xschem" / "r2r_class_ab.sch"


def netlist(folder, schematic=SCHEMATIC):
    """The cell's netlist by xschem into folder."""
    try:
        return netlister.netlist(schematic, folder)
    except netlister.NetlistError as error:
        raise spice.SpiceError(str(error)) from None


def _device_line(name, drain, gate, source, bulk, group):
    subcircuit = {r2r.NFET: "sky130_fd_pr__nfet_g5v0d10v5", r2r.PFET: "sky130_fd_pr__pfet_g5v0d10v5"}[group.device]
    return (f"X{name} {drain} {gate} {source} {bulk} {subcircuit} L={group.l:g} W={group.w:g} nf={group.nf} "
            f"m={group.units}")


def deck(kit, corner, sizing, netlist):
    """The cell with IB into gp and out of gn, as the summing circuit feeds it, and its output
    held at mid-supply. The bias gates come from diodes of the cell's own source and sink at IB."""
    g = sizing.groups
    lines = [
        f"tetra-sizer class-AB operating point, corner {corner.name}",
        kit.lib_line(corner.process),
        f".temp {corner.temp:g}",
        ".option wnflag=1",
        f".include {Path(netlist).resolve()}",
        f"vvdd vdd 0 {SUPPLIES[0]:g}",
        _device_line("dp", "pbias_ib", "pbias_ib", "vdd", "vdd", g["source_p"]),
        f"idp pbias_ib 0 {sizing.ib:.6g}",
        _device_line("dn", "nbias_ib", "nbias_ib", "0", "0", g["sink_ib_n"]),
        f"idn vdd nbias_ib {sizing.ib:.6g}",
        f"igp vdd gp {sizing.ib:.6g}",
        # The amplifier's loop holds the output at mid-supply by steering the summing
        # currents, which with no load leaves Mn and Mp at the same current
        f"bgn gn 0 i = {sizing.ib:.6g} - 1e-4 * (v(out) - v(vdd) / 2)",
        "x1 pbias_ib nbias_ib vdd 0 gp gn out r2r_class_ab",
        ".control",
        "set noaskquit",
        "set numdgt=7",
    ]
    names = []
    for index, vdd in enumerate(SUPPLIES):
        tag = f"{vdd:g}".replace(".", "v")
        if index:
            lines.append(f"alter vvdd dc={vdd:g}")
        lines.append("op")
        for key, device in (("mn", "xmn.msky130_fd_pr__nfet_g5v0d10v5"), ("mp", "xmp.msky130_fd_pr__pfet_g5v0d10v5")):
            name = f"i_{key}_{tag}"
            lines.append(f"let {name} = abs(@m.x1.{device}[id])")
            lines.append(f"print {name} >> {spice.RESULTS}")
            names.append(name)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def simulate(kit, corner, sizing, netlist, folder):
    """{vdd: (I(Mn), I(Mp))} in A from ngspice."""
    text, names = deck(kit, corner, sizing, netlist)
    values = spice.run(text, folder, expect=names, name="class_ab")
    return {vdd: (values[f"i_mn_{vdd:g}".replace(".", "v")], values[f"i_mp_{vdd:g}".replace(".", "v")])
            for vdd in SUPPLIES}


def predicted(sizing, root, corner, vdd, avt=None):
    """Current in A of the output pair that the equations settle to, with IB in the floating pair."""
    evaluator = r2r.Evaluator(sizing, root, avt or {})
    found = evaluator.class_ab(r2r.Condition(corner, vdd, 0.0), [sizing.ib])
    return float(found["i_q"][0])
