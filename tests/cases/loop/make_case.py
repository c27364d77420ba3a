"""Types out loop_op.raw and loop_ac.raw into a folder: three loop-bench steps of a two-pole loop gain."""

import math
import sys
from pathlib import Path

import numpy as np

VDD = 3.3
KINDS = {"f": "frequency", "v": "voltage", "i": "current"}
TITLE = "Title: loop-bench case typed out by tests/cases/loop/make_case.py"

# vcm, DC gain, GBW in Hz, second pole in Hz
STEPS = [
    (0.0, 2.0e5, 20e6, 40e6),
    (1.65, 3.0e5, 9e6, 60e6),
    (3.3, 1.0e5, 14e6, 15e6),
]


def loop_gain(freq, gain, gbw, pole):
    s = 2j * math.pi * freq
    first = 2 * math.pi * gbw / gain
    return gain / ((1 + s / first) * (1 + s / (2 * math.pi * pole)))


def plot(name, flags, names, rows, value):
    lines = [TITLE, "Date: none", f"Plotname: {name}", f"Flags: {flags}", f"No. Variables: {len(names)}",
             f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{vector}\t{KINDS[vector[0]]}"
              for index, vector in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(rows):
        lines.append(f" {point}\t{value(row[0])}")
        lines += [f"\t{value(item)}" for item in row[1:]]
        lines.append("")
    return "\n".join(lines) + "\n"


def write(folder):
    freq = 10 ** np.arange(-1, 9.05, 0.1)
    real = lambda value: f"{value:.15e}"
    cplx = lambda value: f"{complex(value).real:.15e},{complex(value).imag:.15e}"
    op_text, ac_text = "", ""
    for vcm, gain, gbw, pole in STEPS:
        names = ["v(cm)", "v(fb)", "v(out)", "v(vdd)", "v(xdut.gn)", "i(vvdd)", "i(vvss)"]
        op_text += plot("Operating Point", "real", names, [[vcm, VDD / 2, VDD / 2, VDD, 0.9, -8e-5, 8e-5]], real)
        gain_values = loop_gain(freq, gain, gbw, pole)
        fb = 1 / (1 + gain_values)
        rows = [[f, -t * b, b] for f, t, b in zip(freq, gain_values, fb)]
        ac_text += plot("AC Analysis", "complex", ["frequency", "v(out)", "v(fb)"], rows, cplx)
    Path(folder, "loop_op.raw").write_text(op_text)
    Path(folder, "loop_ac.raw").write_text(ac_text)


if __name__ == "__main__":
    write(sys.argv[1])
