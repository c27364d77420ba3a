"""Loop figures of r2r_opamp from the loop bench, one operating point and one AC plot a step."""

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tetra_sizer import rawfile
from tetra_sizer.opbench import currents_part
from tetra_sizer.topologies import r2r

OP_FILE = "loop_op.raw"
AC_FILE = "loop_ac.raw"
TABLE_FILE = "loop_steps.csv"

STEP_MATCH = 1e-6  # V, a step's v(cm) against the list
RAIL_MARGIN = 0.05  # V, no node of a true operating point lies further outside the rails
OUT_HELD = 0.01  # V, the output's distance from VDD/2
DC_PHASE = 5.0  # deg, the loop gain's phase at the first point


class LoopError(Exception):
    pass


@dataclass
class Step:
    vcm: float
    coarse: bool
    gain_db: float
    ugf_mhz: float
    pm_deg: float
    gbw_mhz: float  # f |T| a decade below the UGF


# ONE STEP

def check_operating_point(plot, vdd, vcm, label):
    """A false operating point shows as currents that do not add up, a node outside the
    rails or an output that the loop does not hold."""
    held = float(plot["v(cm)"][0])
    if abs(held - vcm) > STEP_MATCH:
        raise LoopError(f"{label}: v(cm) is {held:.6g} V against the step {vcm:.6g} V")

    iq, iss = -float(plot["i(vvdd)"][0]), float(plot["i(vvss)"][0])
    if currents_part(iq, iss):
        raise LoopError(f"{label}: the block takes {iq * 1e6:.3f} uA from vdd and ibias "
                        f"but returns {iss * 1e6:.3f} uA to vss")

    for name, values in plot.vectors.items():
        if name.startswith("v(") and not -RAIL_MARGIN <= values[0] <= vdd + RAIL_MARGIN:
            raise LoopError(f"{label}: {name} is {values[0]:.6g} V, outside the rails of {vdd:g} V")

    out = float(plot["v(out)"][0])
    if abs(out - vdd / 2) > OUT_HELD:
        raise LoopError(f"{label}: v(out) is {out:.6g} V, not held at {vdd / 2:g} V")


def figures(freq, loop_gain, label="loop gain"):
    """(gain_db, ugf_hz, pm_deg, gbw_hz) of T over rising frequencies. The UGF is the first
    unity crossing, the PM the least 180 deg + phase over all crossings, and the GBW is
    f |T| a decade below the UGF."""
    freq = np.asarray(freq, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if len(freq) < 2 or len(freq) != len(loop_gain):
        raise LoopError(f"{label}: {len(freq)} frequencies for {len(loop_gain)} values")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(loop_gain))):
        raise LoopError(f"{label}: a value is not a number")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise LoopError(f"{label}: the frequencies do not rise from above 0 Hz")
    magnitude = np.abs(loop_gain)
    if np.any(magnitude == 0):
        raise LoopError(f"{label}: the loop gain is zero at a point")

    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if abs(phase[0]) > DC_PHASE:
        raise LoopError(f"{label}: phase {phase[0]:.1f} deg at {freq[0]:g} Hz, so the first point is not "
                        f"the loop's DC gain with negative feedback")
    if magnitude[0] <= 1:
        raise LoopError(f"{label}: no loop gain above unity at {freq[0]:g} Hz")

    log_f, log_m = np.log(freq), np.log(magnitude)
    crossings = []
    for index in np.flatnonzero(np.sign(log_m[:-1]) != np.sign(log_m[1:])):
        share = log_m[index] / (log_m[index] - log_m[index + 1])
        crossing_f = math.exp(log_f[index] + share * (log_f[index + 1] - log_f[index]))
        crossing_phase = phase[index] + share * (phase[index + 1] - phase[index])
        crossings.append((crossing_f, 180.0 + crossing_phase))
    if not crossings:
        raise LoopError(f"{label}: the loop gain does not fall to unity by {freq[-1]:g} Hz")

    ugf = crossings[0][0]
    pm = float(min(margin for _, margin in crossings))
    below = ugf / 10
    if below < freq[0]:
        raise LoopError(f"{label}: a decade below the UGF of {ugf:g} Hz lies outside the sweep")
    gbw = below * math.exp(np.interp(math.log(below), log_f, log_m))
    return 20 * math.log10(magnitude[0]), ugf, pm, gbw


def gbw_spread_pct(steps):
    """Greatest distance of the GBW from its mean over the VDD/20 steps, in percent."""
    gbw = np.array([step.gbw_mhz for step in steps if step.coarse])
    if len(gbw) < 2:
        raise LoopError(f"{len(gbw)} VDD/20 steps for the GBW spread")
    return float(np.max(np.abs(gbw - gbw.mean())) / gbw.mean() * 100)


# ONE RUN

def read_steps(folder, vdd, vcms):
    """(freq, [T per step]) of a run of the loop bench's decks, every operating point checked."""
    folder = Path(folder)
    op_plots = rawfile.read_all(folder / OP_FILE)
    ac_plots = rawfile.read_all(folder / AC_FILE)
    if len(op_plots) != len(vcms) or len(ac_plots) != len(vcms):
        raise LoopError(f"{folder}: {len(op_plots)} operating points and {len(ac_plots)} AC plots "
                        f"for {len(vcms)} steps at {vdd:g} V")

    freq, gains = None, []
    for op_plot, ac_plot, vcm in zip(op_plots, ac_plots, vcms):
        label = f"{folder.name} at vcm {vcm:g} V"
        if op_plot.name != "Operating Point" or ac_plot.name != "AC Analysis":
            raise LoopError(f"{label}: plots {op_plot.name!r} and {ac_plot.name!r} out of order")
        check_operating_point(op_plot, vdd, vcm, label)
        if freq is not None and not np.array_equal(freq, ac_plot["frequency"].real):
            raise LoopError(f"{label}: the AC sweep differs from the first step's")
        freq = ac_plot["frequency"].real
        gains.append(-ac_plot["v(out)"] / ac_plot["v(fb)"])
    return freq, gains


def read_run(folder, vdd, vcms=None, coarse=None):
    """Every step of one run. The steps must be the loop bench's list for vdd unless vcms and
    coarse are given (small test cases)."""
    if vcms is None:
        vcms, coarse = r2r.steps(vdd)
    freq, gains = read_steps(folder, vdd, vcms)
    result = []
    for loop_gain, vcm, is_coarse in zip(gains, vcms, coarse):
        gain_db, ugf, pm, gbw = figures(freq, loop_gain, f"{Path(folder).name} at vcm {vcm:g} V")
        result.append(Step(vcm=float(vcm), coarse=bool(is_coarse), gain_db=gain_db, ugf_mhz=ugf / 1e6,
                           pm_deg=pm, gbw_mhz=gbw / 1e6))
    return result


def report(steps):
    """Lines for signoff: every step's figures, the GBW spread once, and the least of each
    figure with its step in words."""
    lines = []
    for step in steps:
        lines += [f"gain_db = {step.gain_db:.3f}", f"ugf_mhz = {step.ugf_mhz:.4f}", f"pm_deg = {step.pm_deg:.3f}"]
    lines.append(f"gbw_spread_pct = {gbw_spread_pct(steps):.3f}")
    for key, unit in (("gain_db", "dB"), ("ugf_mhz", "MHz"), ("pm_deg", "deg")):
        least = min(steps, key=lambda step: getattr(step, key))
        lines.append(f"least {key} {getattr(least, key):.3f} {unit} at vcm {least.vcm:.4f} V")
    return lines


def table(steps):
    lines = ["vcm_v,coarse,gain_db,ugf_mhz,pm_deg,gbw_mhz"]
    lines += [f"{step.vcm:.4f},{int(step.coarse)},{step.gain_db:.3f},{step.ugf_mhz:.4f},{step.pm_deg:.3f},"
              f"{step.gbw_mhz:.4f}" for step in steps]
    return "\n".join(lines) + "\n"


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tetra_sizer.loop",
                                     description="Loop figures of one loop-bench run, for signoff's post.")
    parser.add_argument("command", choices=["post"])
    parser.add_argument("--folder", help="the run's folder (default $SIGNOFF_DIR)")
    parser.add_argument("--vdd", help="the run's supply in V (default $SIGNOFF_VDD)")
    arguments = parser.parse_args(argv)

    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    vdd = arguments.vdd if arguments.vdd is not None else os.environ.get("SIGNOFF_VDD")
    try:
        if not folder or vdd is None:
            raise LoopError("no run folder or supply: give --folder and --vdd, or set SIGNOFF_DIR and SIGNOFF_VDD")
        try:
            vdd = float(vdd)
        except ValueError:
            raise LoopError(f"supply {vdd!r} is not a number") from None
        result = read_run(folder, vdd)
        lines = report(result)
        Path(folder, TABLE_FILE).write_text(table(result))
    except (LoopError, rawfile.RawError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
