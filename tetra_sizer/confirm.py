"""The tool's predicted GBW and output pole of r2r_opamp against ngspice, at tt and 3.3 V."""

import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tetra_sizer import kit, loop, poles, rawfile, search, spec as specs, spice
from tetra_sizer.opbench import KCL_SHARE
from tetra_sizer.topologies import r2r

CORNER = "tt"
VDD = 3.3
# On |ngspice / predicted - 1|, tighter than the plan's 25%. Where p2 and the nulling pole meet in a
# pair, p2 is read as |p|^2 / p3, and on trial 6553 a p2 without the gate-node capacitance read only
# 23% off at 10 pF, against 4% for the full model.
AGREEMENT = 0.15
LOAD_RATIO = 1.1  # the output pole is the one that moves with the load
LOADS = (1.0, 2.0)  # times the corner's cload
POINTS_PER_DECADE = 40
SWEEP = (1.0, 3e9)  # Hz
FIT_ORDERS = (20, 24, 28, 32)
FIT_SPREAD = 0.02  # the output pole's largest relative difference between the fit orders
PROBE = "vprobe fb out dc 0 ac 1"
SERVO = "lservo out fb 1e9\ncservo fb inject 1\nvinject inject 0 dc 0 ac 1"
# A search that failed has also spread hundreds of poles under 1 kHz (trial 7293, VDD step)
PZ_LOW_HZ = 1e3
PZ_LOW_MAX = 4
CONTROL = re.compile(r"(?ms)^\.control$.*?^\.endc$")
SECTION = "## Prediction against ngspice"
_SECTION_TEXT = re.compile(rf"(?ms)^{re.escape(SECTION)}\n.*?(?=^## |\Z)")


class ConfirmError(Exception):
    pass


@dataclass
class Point:
    name: str  # mid-supply or the VDD step
    vcm: float
    cload: float  # F
    gbw_predicted: float  # MHz
    p2_predicted: float
    p3_predicted: float  # the nulling pole, 1 / (2 pi Rz/2 C1)
    gbw_simulated: float
    pole: float  # |p| of the fitted output pole, MHz
    damping: float
    sensitivity: float
    ugf: tuple = (math.nan, math.nan)  # (predicted, simulated) MHz, reported only
    pm: tuple = (math.nan, math.nan)  # deg, reported only

    @property
    def pair(self):
        return self.damping < 1

    @property
    def p2_simulated(self):
        """p2 itself, or, where p2 and the nulling pole have met as a complex pair, the product of
        the pair's roots |p|^2 over the predicted p3."""
        return self.pole ** 2 / self.p3_predicted if self.pair else self.pole


# PREDICTION

def predicted(spec, sizing_path, study_path, loads=LOADS):
    """(corner, {(load, vcm): figures}) of the study's best trial, which must be the sizing's."""
    trial, choice, _, _ = search.best_choice(study_path)
    try:
        sized_trial = tomllib.loads(Path(sizing_path).read_text())["source"]["trial"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise ConfirmError(f"{sizing_path}: no [source] trial ({error})") from None
    if sized_trial != trial:
        raise ConfirmError(f"{sizing_path} is trial {sized_trial}, but the study's best is trial {trial}")
    corner = next((item for item in spec.corners if item.name == CORNER), None)
    if corner is None:
        raise ConfirmError(f"{spec.path}: no corner {CORNER}")
    sizing = r2r.size(choice, str(spec.tables), spec.design["ibias_ua"] * 1e-6)
    evaluator = r2r.Evaluator(sizing, str(spec.tables), search.avt(spec.tables))
    keys = ("gbw_mhz", "p2_mhz", "p3_mhz", "ugf_mhz", "pm_deg")
    table = {}
    for load in loads:
        figures = evaluator.run(r2r.Condition(CORNER, VDD, corner.cload * load, corner.temp))
        for index, vcm in enumerate(figures["vcm"]):
            table[load, round(float(vcm), 4)] = {key: float(figures[key][index]) for key in keys}
    return corner, table


# DECKS

def bench_body(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ConfirmError(f"{path}: cannot read ({error.strerror}); make benches builds it") from None
    if PROBE not in text or len(CONTROL.findall(text)) != 1:
        raise ConfirmError(f"{path}: not the loop bench (no probe '{PROBE}' or not one control block)")
    return text


def header(title, kit_line, corner, cload, netlist):
    return [title, kit_line, f".temp {corner.temp:g}", f".param vdd={VDD:g}", f".param cload={cload:.6g}",
            f".include {netlist}"]


def probe_deck(body, head, vcms, points=POINTS_PER_DECADE, sweep=SWEEP):
    """The loop bench at the given steps, by default with the dense AC sweep of the pole fit."""
    control = [".control", "set filetype=ascii", "set appendwrite"]
    # Each step from an operating point of its own, with the loop bench's second try (design review, R13)
    for vcm in vcms:
        control += ["reset", f"alter vcm dc = {vcm:g}", "op",
                    f"if abs(vvdd#branch + vvss#branch) gt {KCL_SHARE:g} * abs(vvdd#branch)",
                    "option gminsteps=1", "op", "option gminsteps=0", "end", f"write {loop.OP_FILE}",
                    f"ac dec {points} {sweep[0]:g} {sweep[1]:g}",
                    f"write {loop.AC_FILE} v(out) v(fb)", "destroy all"]
    control.append(".endc")
    return "\n".join(head + [CONTROL.sub(lambda _: "\n".join(control), body)]) + "\n"


def pz_deck(body, head, vcm):
    """The block open-loop, held by a DC servo, with ngspice's pole-zero analysis."""
    control = [".control", f"alter vcm dc = {vcm:g}", "op", "pz inject 0 out 0 vol pz", "print all", ".endc"]
    return "\n".join(head + [CONTROL.sub(lambda _: "\n".join(control), body.replace(PROBE, SERVO))]) + "\n"


# MEASUREMENT

def pz_failure(log):
    """Why ngspice's pole-zero result can't be used, or None. Besides its own message, a failed
    search has been seen to print one pole 83 to 145 times."""
    if poles.pz_gave_up(log):
        return "it gave up ('Pole-zero iteration limit reached')"
    try:
        found, _ = poles.parse_pz(log)
    except poles.PoleError as error:
        return f"its output could not be read ({error})"
    values, counts = np.unique(np.round(found, 6), return_counts=True)
    if counts.max() >= 3:
        return f"it printed the pole {values[np.argmax(counts)]:.6g} rad/s {counts.max()} times"
    low = int(np.sum(np.abs(found) < 2 * math.pi * PZ_LOW_HZ))
    if low > PZ_LOW_MAX:
        return (f"it printed {low} poles under {PZ_LOW_HZ:g} Hz, where the servo and the block's dominant "
                f"pole give {PZ_LOW_MAX} or fewer")
    return None


def output_pole(freq, nominal, loaded, orders=FIT_ORDERS, least=-0.25, label="loop gain"):
    """The pole that falls most with the load among those that every fit order finds, within
    FIT_SPREAD and of the same kind (real or a pair). A fit adds pole-zero doublets of its own,
    which differ from order to order and can seem to move with the load."""
    found = [poles.candidates(poles.fit(freq, nominal, order), poles.fit(freq, loaded, order), freq, nominal,
                              LOAD_RATIO) for order in orders]

    def alike(first, second):
        return abs(first.hz / second.hz - 1) <= FIT_SPREAD and (first.damping < 1) == (second.damping < 1)

    kept = [pole for pole in found[0] if pole.sensitivity <= least
            and all(any(alike(pole, other) for other in others) for others in found[1:])]
    if not kept:
        moving = ", ".join(f"{order}: " + (" ".join(f"{pole.hz / 1e6:.2f}" for pole in poles_found
                                                    if pole.sensitivity <= least) or "none")
                           for order, poles_found in zip(orders, found))
        raise ConfirmError(f"{label}: no pole that moves with the load is found by every fit order "
                           f"(MHz by order, {moving})")
    return min(kept, key=lambda pole: pole.sensitivity)


def agreement(points, limit=AGREEMENT):
    """Lines naming every figure outside the limit; empty when all agree."""
    misses = []
    for point in points:
        for figure, simulated, prediction in (("GBW", point.gbw_simulated, point.gbw_predicted),
                                              ("p2", point.p2_simulated, point.p2_predicted)):
            if not (math.isfinite(simulated) and math.isfinite(prediction)) or prediction <= 0:
                misses.append(f"{figure} at {point.name}, {point.cload * 1e12:g} pF: no figure "
                              f"({simulated} against {prediction})")
            elif abs(simulated / prediction - 1) > limit:
                misses.append(f"{figure} at {point.name}, {point.cload * 1e12:g} pF: ngspice {simulated:.2f} MHz "
                              f"against {prediction:.2f} MHz "
                              f"predicted, {(simulated / prediction - 1) * 100:+.1f}% (limit {limit * 100:.0f}%)")
    return misses


# REPORT

def section(points, pz_note, run):
    orders = ", ".join(str(order) for order in FIT_ORDERS)
    lines = [SECTION, "",
             f"Simulated by {run} at {CORNER} and {VDD:g} V, the output at mid-supply, with the load at "
             f"{' and '.join(f'{load:g}' for load in LOADS)} times cload. GBW is f |T| a decade below the unity "
             f"crossing of the loop bench's loop gain. The output pole is the significant pole that falls most "
             f"with the load in fits of {orders} poles to the loop gain at {POINTS_PER_DECADE} points a decade "
             f"from {SWEEP[0]:g} Hz to {SWEEP[1]:g} Hz, with the load also at {LOAD_RATIO:g} times its value, "
             f"and every order must find it within {FIT_SPREAD * 100:g}%. {pz_note}", "",
             "Where the fit finds p2 and the nulling pole p3 met in a complex pair (damping under 1), "
             "the simulated p2 is the pair's |p|^2 over the predicted p3, because the two roots of a pair "
             "multiply to |p|^2 as p2 and p3 do in the tool's model. A real output pole is p2 itself. The limit is "
             f"{AGREEMENT * 100:.0f}% on GBW and p2. UGF and PM are given for comparison, and are not judged here.",
             "",
             "| step | load | GBW predicted | GBW simulated | p2 predicted | p3 predicted | output pole, damping | "
             "p2 simulated | UGF predicted, simulated | PM predicted, simulated | agree |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for point in points:
        agree = "yes" if not agreement([point]) else "**no**"
        lines.append(f"| {point.name}, {point.vcm:.3f} V | {point.cload * 1e12:g} pF | {point.gbw_predicted:.2f} MHz | "
                     f"{point.gbw_simulated:.2f} MHz | {point.p2_predicted:.2f} MHz | {point.p3_predicted:.2f} MHz | "
                     f"{point.pole:.2f} MHz, {point.damping:.2f} | {point.p2_simulated:.2f} MHz | "
                     f"{point.ugf[0]:.2f}, {point.ugf[1]:.2f} MHz | {point.pm[0]:.1f}, {point.pm[1]:.1f} deg | {agree} |")
    return "\n".join(lines) + "\n"


def without_section(report):
    """The report as tetra-sizer size writes it, before make check-prediction adds its section."""
    return _SECTION_TEXT.sub("", report, count=1)


def write_section(report_path, text):
    """Puts the section in place of an older one, or before the equations."""
    path = Path(report_path)
    try:
        report = path.read_text()
    except OSError as error:
        raise ConfirmError(f"{path}: cannot read ({error.strerror})") from None
    if _SECTION_TEXT.search(report):
        report = _SECTION_TEXT.sub(lambda _: text + "\n", report, count=1)
    elif "\n## Equations\n" in report:
        report = report.replace("\n## Equations\n", "\n" + text + "\n## Equations\n", 1)
    else:
        raise ConfirmError(f"{path}: no section '## Equations' to put the simulated figures before")
    path.write_text(report)


# COMMAND

def confirm(arguments):
    spec = specs.load(arguments.spec)
    corner, table = predicted(spec, arguments.sizing, arguments.study)
    vcms = {"mid-supply step": round(VDD / 2, 4), "VDD step": round(VDD, 4)}
    missing = [vcm for vcm in vcms.values() if (LOADS[0], vcm) not in table]
    if missing:
        raise ConfirmError(f"the tool's steps hold no {missing}")

    kit_line = kit.find().lib_line(corner.process)
    body = bench_body(arguments.bench)
    out = Path(arguments.out)
    gains = {}
    for load in LOADS:
        for ratio in (1.0, LOAD_RATIO):
            cload = corner.cload * load * ratio
            head = header(f"r2r_opamp loop gain for the prediction check, cload {cload:.4g}", kit_line, corner,
                          cload, Path(arguments.netlist).resolve())
            folder = out / f"probe_{cload * 1e12:g}p"
            spice.run(probe_deck(body, head, list(vcms.values())), folder, init=("set ngbehavior=hsa",),
                      name="probe")
            freq, gains[load, ratio] = loop.read_steps(folder, VDD, list(vcms.values()))

    # ngspice's pole-zero analysis fails on this block, so the fit stands in where it does
    failures = []
    for name, vcm in vcms.items():
        head = header(f"r2r_opamp pole-zero analysis at vcm {vcm:g}", kit_line, corner, corner.cload,
                      Path(arguments.netlist).resolve())
        folder = out / f"pz_{vcm:g}"
        spice.run(pz_deck(body, head, vcm), folder, init=("set ngbehavior=hsa",), name="pz")
        failure = pz_failure((folder / spice.LOG).read_text(errors="replace"))
        if failure is None:
            raise ConfirmError(f"{folder}: ngspice's pole-zero analysis gave a result, which this check "
                               f"does not read yet")
        failures.append(f"at the {name} {failure}")
    pz_note = (f"ngspice's pole-zero analysis (.pz) of the block open-loop, held by a DC servo, failed "
               f"({'; '.join(failures)}), so the fit stands in for it.")

    points = []
    for load in LOADS:
        for number, (name, vcm) in enumerate(vcms.items()):
            label = f"{name} loop gain at {load:g} cload"
            nominal = gains[load, 1.0][number]
            _, ugf, pm, gbw = loop.figures(freq, nominal, label)
            pole = output_pole(freq, nominal, gains[load, LOAD_RATIO][number], label=label)
            tool = table[load, vcm]
            points.append(Point(name=name, vcm=vcm, cload=corner.cload * load, gbw_predicted=tool["gbw_mhz"],
                                p2_predicted=tool["p2_mhz"], p3_predicted=tool["p3_mhz"], gbw_simulated=gbw / 1e6,
                                pole=pole.hz / 1e6, damping=pole.damping, sensitivity=pole.sensitivity,
                                ugf=(tool["ugf_mhz"], ugf / 1e6), pm=(tool["pm_deg"], pm)))
    return points, pz_note


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tetra_sizer.confirm",
                                     description="GBW and p2 of the sizing against ngspice at tt and 3.3 V.")
    parser.add_argument("--spec", default="spec/r2r_opamp.toml")
    parser.add_argument("--sizing", default="design/r2r_opamp/sizing.toml")
    parser.add_argument("--study", default="design/r2r_opamp/study.csv")
    parser.add_argument("--bench", default="build/benches/loop.spice")
    parser.add_argument("--netlist", default="build/netlist/r2r_opamp.spice")
    parser.add_argument("--out", default="build/confirm")
    parser.add_argument("--report", help="the sizing report to write the simulated figures into")
    parser.add_argument("--run", default="make check-prediction", help="the run named in the report")
    arguments = parser.parse_args(argv)
    try:
        points, pz_note = confirm(arguments)
    except (ConfirmError, loop.LoopError, poles.PoleError, rawfile.RawError, spice.SpiceError,
            search.SearchError, specs.SpecError) as error:
        print(f"check-prediction: {error}", file=sys.stderr)
        return 1

    text = section(points, pz_note, arguments.run)
    print(text, end="")
    misses = agreement(points)
    if arguments.report:
        try:
            write_section(arguments.report, text)
        except ConfirmError as error:
            print(f"check-prediction: {error}", file=sys.stderr)
            return 1
    for line in misses:
        print(f"check-prediction: {line}", file=sys.stderr)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
