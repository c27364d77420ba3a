"""Mismatch of r2r_opamp: the constant-gm loop and the unity buffer in fixed-seed samples at every corner and supply."""

import argparse
import csv
import math
import shutil
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tetra_sizer import kit as kits, opbench, pelgrom, search, spec as specs, spice, startup, tables
from tetra_sizer.lookup import OutsideTable
from tetra_sizer.loop import RAIL_MARGIN
from tetra_sizer.topologies import r2r

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "buffer.sch"
INSTANCE = "x1 inp inn ibias vdd vss out r2r_opamp"

# SAMPLES
SAMPLES = 40
BASE_SEED = 1  # sample k runs with .option seed=BASE_SEED + k

# DC
STEP = 0.25  # V, the common-mode grid; VDD is a step of its own where it lies off the grid
SWEEP_STEP = 0.05  # V, the DC sweep, on which every step and both supplies lie
SWITCH, SINK, TAIL, IB_SOURCE = "x1.xgm.xmc11", "x1.xgm.xmc6", "x1.xgm.xmc5", "x1.xab.xm7"
PROBES = {"switch": SWITCH, "sink": SINK, "tail": TAIL, "ib": IB_SOURCE}
NODES = {"out_v": "out", "rn_v": "x1.xcomp.rn", "rp_v": "x1.xcomp.rp"}  # held within the rails
DC_COLUMNS = ("iq", "iss", *NODES, *PROBES)
TRAN_COLUMNS = ("iq", "iss", *NODES)

# TRANSIENT
STEP_FROM, STEP_TO = 1.95, 2.00  # V, the source behind the 1 kOhm into inp
STEP_AT, STEP_RISE = 0.2e-6, 10e-9  # s
STOP = 2e-6  # s
# The runaway buffer oscillates at 50 to 60 MHz, and 2 ns keeps eight points or more in its
# period. The trapezoidal rule is kept, because gear's damping can hide a weak ring.
MAX_STEP = 2e-9  # s
WINDOW = 1e-6  # s, the end of the run that is judged
# A settled run moves by microvolts over the window and an oscillating one by hundreds of mV,
# so 2 mV (4% of the input step) lies far from both.
SETTLE_PP = 2e-3  # V
SETTLE_BAND = 0.02  # V about STEP_TO, ten times the 2 mV offset row

ROW = "tetra:mc:constant_gm_runaway"

# The equations' sigma of the tail against the sink is held to the samples' spread of the
# switch share at one condition. 40 samples give the spread within about 11%, so a factor of
# 1.5 either way catches a slip of 2.
SPREAD_AT = ("ss_cold", 2.5)
SPREAD_FACTOR = 1.5


class McError(Exception):
    pass


@dataclass(frozen=True)
class Condition:
    corner: str
    temp: float
    vdd: float
    cload: float

    @property
    def label(self):
        return f"{self.corner} {self.vdd:g} V"

    @property
    def tag(self):
        return f"{self.corner}_{self.vdd:g}".replace(".", "v")


def conditions(spec):
    """{process: [Condition]} over every corner and supply of the spec, in the spec's order."""
    found = {}
    for corner in spec.corners:
        for vdd in spec.supplies:
            found.setdefault(corner.process, []).append(Condition(corner.name, corner.temp, vdd, corner.cload))
    return found


def seeds(count=SAMPLES, base=BASE_SEED):
    return [base + sample for sample in range(count)]


def common_modes(vdd):
    """Steps of the input common mode from 0 V to VDD on the STEP grid, VDD included."""
    count = int(np.floor(vdd / STEP + 1e-9))
    values = [round(index * STEP, 9) for index in range(count + 1)]
    if vdd - values[-1] > 1e-9:
        values.append(vdd)
    return values


# DECK

@dataclass(frozen=True)
class Job:
    bench: str  # the bench's netlist text
    kit: kits.Kit
    netlist: Path  # the block's netlist
    process: str
    conditions: tuple
    seed: int
    ibias: float  # A
    probes: tuple  # (name, ngspice probe) of each device of PROBES
    folder: Path
    mismatch: bool = True


def probes(bench, netlist_text):
    """(name, probe) of the devices of PROBES, found in the block under the bench's instance."""
    found = {device.path: device for device in opbench.devices(netlist_text + "\n" + bench)}
    missing = [path for path in PROBES.values() if path not in found]
    if missing:
        raise McError(f"the block lacks {', '.join(missing)}")
    return tuple((name, found[path].probe("id")) for name, path in PROBES.items())


def deck(job):
    """One ngspice run: the model load with one mismatch draw, then at every condition the DC servo
    over the common mode and the buffer's transient. The temperature and supply change with
    option and alter inside the run, so every condition sees the same draw."""
    first = job.conditions[0]
    title = (f"r2r_opamp mismatch, {job.process} seed {job.seed}" if job.mismatch
             else f"r2r_opamp mismatch bench on the nominal models, {job.process}")
    lines = [
        title,
        job.kit.lib_line(job.process, mismatch=job.mismatch),
        f".option seed={job.seed}",
        f".temp {first.temp:g}",
        ".option wnflag=1",
        # Source stepping: gmin stepping from the unbiased state can leave the nulling strips
        # at a negative resistance (design review, B8)
        ".option gminsteps=0",
        f".param vdd={first.vdd:g} ibias={job.ibias:.6g} cload={first.cload:.6g}",
        f".param vfrom={STEP_FROM:g} vto={STEP_TO:g} tstep={STEP_AT:g} trise={STEP_RISE:g}",
        f".include {Path(job.netlist).resolve()}",
    ]
    lines += [line for line in job.bench.splitlines() if line.strip().lower() != ".end"]
    lines += [".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames",
              "save all " + " ".join(probe for _, probe in job.probes)]
    for condition in job.conditions:
        points = round(condition.vdd / SWEEP_STEP)
        lines += [
            f"* {condition.label.upper()}",
            f"option temp={condition.temp:g}",
            f"alter vvdd dc={condition.vdd:g}",
            f"alter vmid dc={condition.vdd / 2:g}",
            f"alter cload = {condition.cload:.6g}",
            "alter eshift gain=1",
            f"dc vstep 0 {points * SWEEP_STEP:.6g} {SWEEP_STEP:g}",
            *_measures(job.probes),
            f"wrdata dc_{condition.tag}.txt {' '.join(DC_COLUMNS)}",
            "destroy all",
            "alter eshift gain=0",
            f"tran {MAX_STEP:g} {STOP:g} 0 {MAX_STEP:g}",
            *_measures(()),
            f"wrdata tran_{condition.tag}.txt {' '.join(TRAN_COLUMNS)}",
            "destroy all",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _measures(probes_given):
    lines = ["let iq = -i(vvdd)", "let iss = i(vvss)"]
    lines += [f"let {name} = v({node})" for name, node in NODES.items()]
    lines += [f"let {name} = abs({probe})" for name, probe in probes_given]
    return lines


# READING

def read_table(text, names, label):
    """{name: values} of a wrdata table, with its scale under "scale"; a missing column, a short row or
    a value that is not a number fails."""
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if not rows:
        raise McError(f"{label}: empty")
    header = rows[0]
    missing = [name for name in names if name not in header[1:]]
    if missing:
        raise McError(f"{label}: no column {', '.join(missing)}")
    if len(rows) < 2:
        raise McError(f"{label}: no rows under the header")
    values = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise McError(f"{label}:{number}: {len(row)} values for {len(header)} columns")
        try:
            numbers = [float(word) for word in row]
        except ValueError:
            raise McError(f"{label}:{number}: unparsed line {' '.join(row)[:60]!r}") from None
        if not all(np.isfinite(numbers)):
            raise McError(f"{label}:{number}: a value is not a number")
        values.append(numbers)
    array = np.array(values)
    table = {name: array[:, header.index(name)] for name in names}
    table["scale"] = array[:, 0]
    return table


def _read(path, names):
    path = Path(path)
    if not path.is_file():
        raise McError(f"{path}: ngspice wrote no table")
    return read_table(path.read_text(), names, str(path))


# OPERATING POINTS

def check_point(iq, iss, nodes, vdd, where):
    """A false operating point shows as vdd and vss currents that differ, or a node outside the rails."""
    if opbench.currents_part(iq, iss):
        raise McError(f"{where}: the block takes {iq * 1e6:.3f} uA from vdd and ibias but gives "
                      f"{iss * 1e6:.3f} uA to vss, a false operating point")
    for node, value in nodes.items():
        if not -RAIL_MARGIN <= value <= vdd + RAIL_MARGIN:
            raise McError(f"{where}: v({node}) is {value:.6g} V, outside the rails of {vdd:g} V")


def _nodes(table, index):
    return {node: float(table[name][index]) for name, node in NODES.items()}


@dataclass(frozen=True)
class Step:
    vcm: float
    out: float
    iq: float  # A from vdd, ibias included
    switch: float  # A in MC11
    sink: float  # A in MC6
    tail: float  # A in MC5
    ib: float  # A in the IB source M7

    @property
    def share(self):
        return self.switch / self.sink

    @property
    def ratio(self):
        return self.tail / self.ib


def dc_steps(table, condition, seed, label):
    """The steps of one DC sweep, each held to an operating point."""
    steps = []
    for vcm in common_modes(condition.vdd):
        hits = np.flatnonzero(np.abs(table["scale"] - vcm) < SWEEP_STEP / 10)
        if len(hits) != 1:
            raise McError(f"{label}: {len(hits)} rows at the common mode {vcm:g} V")
        index = hits[0]
        check_point(table["iq"][index], table["iss"][index], _nodes(table, index), condition.vdd,
                    f"seed {seed}, {condition.label}, step {vcm:g} V")
        steps.append(Step(vcm=vcm, out=float(table["out_v"][index]), iq=float(table["iq"][index]),
                          **{name: float(table[name][index]) for name in PROBES}))
    return steps


# FIGURES

def largest(values, where):
    """(value, where) of the greatest value, the first one on a tie."""
    index = int(np.argmax(values))
    return float(values[index]), where[index]


def window(time, values, start, stop):
    """Times and values from start to stop, the ends interpolated."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise McError("the transient's time does not rise")
    if start < time[0] or stop > time[-1] * (1 + 1e-9) or stop <= start:
        raise McError(f"the window {start:g} s to {stop:g} s lies outside the run, {time[0]:g} s to {time[-1]:g} s")
    stop = min(stop, time[-1])
    inside = (time > start) & (time < stop)
    times = np.concatenate([[start], time[inside], [stop]])
    return times, np.interp(times, time, values)


def peak_to_peak(time, values, start, stop):
    """(peak-to-peak, least, greatest) of values from start to stop."""
    _, taken = window(time, values, start, stop)
    return float(taken.max() - taken.min()), float(taken.min()), float(taken.max())


def mean(time, values, start, stop):
    times, taken = window(time, values, start, stop)
    return float(np.trapezoid(taken, times) / (times[-1] - times[0]))


def tail_held(tail, ib):
    return tail < ib


def settles(pp, low, high):
    return pp < SETTLE_PP and STEP_TO - SETTLE_BAND <= low and high <= STEP_TO + SETTLE_BAND


@dataclass(frozen=True)
class Sample:
    seed: int
    condition: Condition
    share: float  # largest I(MC11)/I(MC6) over the steps
    share_at: float  # V
    tail: float  # A in MC5 at the step of the largest I(MC5)/IB
    ib: float  # A in M7 at that step
    tail_at: float  # V
    reached: float | None  # V, the lowest step at which MC5 reaches IB
    iq: float  # largest DC supply current, A
    iq_at: float  # V
    servo_offset: float  # V, mid-supply less the held output at the STEP_TO step
    pp: float  # V over the window
    low: float  # V
    high: float  # V
    iq_tran: float  # A, mean over the window
    buffer_offset: float  # V, STEP_TO less the mean output over the window

    @property
    def ratio(self):
        return self.tail / self.ib

    @property
    def runaway(self):
        return not tail_held(self.tail, self.ib)

    @property
    def settled(self):
        return settles(self.pp, self.low, self.high)

    @property
    def fails(self):
        return self.runaway or not self.settled


def figures(dc, tran, condition, seed, label):
    """The figures of one sample at one condition from its DC and transient tables."""
    steps = dc_steps(dc, condition, seed, label)
    vcms = [step.vcm for step in steps]
    share, share_at = largest([step.share for step in steps], vcms)
    _, worst = largest([step.ratio for step in steps], steps)
    iq, iq_at = largest([step.iq for step in steps], vcms)
    reached = next((step.vcm for step in steps if not tail_held(step.tail, step.ib)), None)
    held = next((step for step in steps if abs(step.vcm - STEP_TO) < 1e-9), None)
    if held is None:
        raise McError(f"{label}: no step at {STEP_TO:g} V")

    moments = tran["scale"]
    if abs(moments[0]) > 1e-15:
        raise McError(f"{label}: the transient starts at {moments[0]:g} s")
    check_point(tran["iq"][0], tran["iss"][0], _nodes(tran, 0), condition.vdd,
                f"seed {seed}, {condition.label}, the transient's start at {STEP_FROM:g} V")
    start = STOP - WINDOW
    try:
        pp, low, high = peak_to_peak(moments, tran["out_v"], start, STOP)
        iq_tran = mean(moments, tran["iq"], start, STOP)
        out = mean(moments, tran["out_v"], start, STOP)
    except McError as error:
        raise McError(f"{label}: {error}") from None
    return Sample(seed=seed, condition=condition, share=share, share_at=share_at, tail=worst.tail, ib=worst.ib,
                  tail_at=worst.vcm, reached=reached, iq=iq, iq_at=iq_at,
                  servo_offset=condition.vdd / 2 - held.out, pp=pp, low=low, high=high, iq_tran=iq_tran,
                  buffer_offset=STEP_TO - out)


# RUNS

def run_job(job):
    """(samples, seconds of the ngspice run) of one deck."""
    folder = Path(job.folder)
    if folder.exists():
        shutil.rmtree(folder)
    start = time.monotonic()
    spice.run(deck(job), folder, name="mc")
    seconds = time.monotonic() - start
    samples = []
    for condition in job.conditions:
        dc = _read(folder / f"dc_{condition.tag}.txt", DC_COLUMNS)
        tran = _read(folder / f"tran_{condition.tag}.txt", TRAN_COLUMNS)
        samples.append(figures(dc, tran, condition, job.seed, str(folder / condition.tag)))
    return samples, seconds


def bench_text(folder):
    try:
        return startup.netlist_bench(folder, bench=BENCH, instance=INSTANCE)
    except startup.StartupError as error:
        raise McError(str(error)) from None


def jobs_of(spec, netlist, out, seeds_given=None, mismatch=True):
    try:
        startup.check_netlist(netlist)
    except startup.StartupError as error:
        raise McError(str(error)) from None
    kit = kits.find()
    out = Path(out)
    bench = bench_text(out / "bench")
    found = probes(bench, Path(netlist).read_text())
    ibias = spec.design["ibias_ua"] * 1e-6
    for vdd in spec.supplies:
        if abs(vdd / SWEEP_STEP - round(vdd / SWEEP_STEP)) > 1e-6:
            raise McError(f"the supply {vdd:g} V lies off the {SWEEP_STEP:g} V grid of the DC sweep")
    return [Job(bench=bench, kit=kit, netlist=Path(netlist), process=process, conditions=tuple(chosen),
                seed=seed, ibias=ibias, probes=found, folder=out / f"{process}_{seed}", mismatch=mismatch)
            for process, chosen in conditions(spec).items() for seed in (seeds_given or seeds())]


def run(jobs, workers=None):
    """(samples of every job in the jobs' order, seconds of each deck). The first job that fails stops
    the run."""
    samples, seconds = [], []
    with ProcessPoolExecutor(max_workers=workers or tables.workers()) as pool:
        futures = [pool.submit(run_job, job) for job in jobs]
        try:
            for future in futures:
                found, taken = future.result()
                samples += found
                seconds.append(taken)
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    return samples, seconds


# LISTED MISS

def listed(path):
    """Whether signoff/pending holds the row of the runaway; a missing list or a row without its
    reason fails."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise McError(f"{path}: {error.strerror or error}") from None
    rows = [line.split(maxsplit=1) for line in text.splitlines()]
    rows = [words for words in rows if words and words[0] == ROW]
    if any(len(words) < 2 or not words[1].strip() for words in rows):
        raise McError(f"{path}: the row {ROW} states no reason")
    return bool(rows)


# REPORT

def describe(sample):
    parts = []
    if sample.runaway:
        parts.append(f"runaway, MC5 reaches IB at {sample.reached:g} V and is {sample.tail * 1e6:.1f} uA against "
                     f"IB {sample.ib * 1e6:.2f} uA ({sample.ratio:.2f} x) at {sample.tail_at:g} V")
    if not sample.settled:
        parts.append(f"does not settle, {sample.pp * 1e3:.2f} mV pp, {sample.low:.4f} to {sample.high:.4f} V")
    return f"seed {sample.seed}: " + "; ".join(parts)


def sample_line(sample):
    return (f"mc: {sample.condition.label} seed {sample.seed}: share {sample.share:.3f} at {sample.share_at:g} V, "
            f"MC5 {sample.tail * 1e6:.2f} uA against IB {sample.ib * 1e6:.2f} uA ({sample.ratio:.3f}) at "
            f"{sample.tail_at:g} V, DC supply up to {sample.iq * 1e6:.1f} uA; buffer {sample.pp * 1e3:.3f} mV pp, "
            f"supply {sample.iq_tran * 1e6:.1f} uA")


def by_condition(samples):
    grouped = {}
    for sample in samples:
        grouped.setdefault(sample.condition, []).append(sample)
    return grouped


def table_lines(samples):
    lines = ["| corner | supply | samples | largest share | largest MC5 / IB | settled | failing seeds |",
             "|---|---|---|---|---|---|---|"]
    for condition, group in by_condition(samples).items():
        share, share_seed = largest([sample.share for sample in group], [sample.seed for sample in group])
        ratio, ratio_seed = largest([sample.ratio for sample in group], [sample.seed for sample in group])
        settled = sum(sample.settled for sample in group)
        failing = ", ".join(str(sample.seed) for sample in group if sample.fails) or "none"
        lines.append(f"| {condition.corner} | {condition.vdd:g} V | {len(group)} | {share:.3f} (seed {share_seed}) "
                     f"| {ratio:.3f} (seed {ratio_seed}) | {settled} | {failing} |")
    return lines


def failing_lines(samples):
    lines = []
    for condition, group in by_condition(samples).items():
        lines += [f"{condition.label}, {describe(sample)}" for sample in group if sample.fails]
    return lines


def verdict(samples, row_listed):
    """(lines, exit status): a runaway or a buffer that does not settle passes only while its row is listed,
    and a listed row under which nothing fails must leave the list."""
    failing = [sample for sample in samples if sample.fails]
    if not failing:
        lines = [f"mc: every sample keeps MC5 under IB at every step and the buffer settles, "
                 f"{len(samples)} samples and conditions"]
        if row_listed:
            lines.append(f"mc: nothing fails, so the row {ROW} must leave signoff/pending")
            return lines, 1
        return lines, 0
    runaway = sum(sample.runaway for sample in failing)
    unsettled = sum(not sample.settled for sample in failing)
    where = ", ".join(f"{condition.label} ({len(group)})" for condition, group in by_condition(failing).items())
    head = (f"{len(failing)} of {len(samples)} samples and conditions fail ({runaway} run away, {unsettled} "
            f"do not settle) at {where}")
    if row_listed:
        return [f"mc: {head}, listed under {ROW} in signoff/pending"], 0
    return [f"mc: {head}, and signoff/pending does not list {ROW}"], 1


def spread(samples, corner, vdd):
    """Relative standard deviation of the largest switch share over the samples at one condition."""
    shares = [sample.share for sample in samples if sample.condition.corner == corner
              and abs(sample.condition.vdd - vdd) < 1e-9]
    if len(shares) < 2:
        raise McError(f"{len(shares)} samples at {corner} {vdd:g} V, the spread needs two or more")
    return float(np.std(shares, ddof=1) / np.mean(shares))


def predicted_spread(spec, study, corner, vdd):
    """The equations' sigma of the tail against the sink, at the step of the largest share, for the
    best trial of the study."""
    try:
        _, choice, _, _ = search.best_choice(study)
        found = search.Evaluation(spec)(choice)
    except (search.SearchError, tables.TableError, pelgrom.PelgromError, r2r.DesignError, OutsideTable,
            OSError) as error:
        raise McError(f"{study}: {error}") from None
    outputs = found.outputs.get((corner, vdd))
    if outputs is None:
        raise McError(f"the equations give no figures at {corner} {vdd:g} V")
    return float(outputs["switch_sigma"][int(np.argmax(outputs["switch_share"]))])


def spread_verdict(measured, predicted, corner, vdd):
    """(line, exit status) of the predicted sigma against the samples' spread."""
    ratio = predicted / measured if measured > 0 else math.inf
    line = (f"mc: switch share at {corner} {vdd:g} V spreads {measured * 100:.2f}% over the samples, "
            f"{predicted * 100:.2f}% predicted ({ratio:.2f} times)")
    if not 1 / SPREAD_FACTOR <= ratio <= SPREAD_FACTOR:
        return line + f", outside a factor of {SPREAD_FACTOR:g}", 1
    return line, 0


def write_samples(samples, path):
    names = ["seed", "corner", "vdd", "share", "share_at", "mc5_ua", "ib_ua", "mc5_ib", "mc5_at", "reaches_ib_at",
             "iq_ua", "iq_at", "servo_offset_mv", "pp_mv", "out_low", "out_high", "iq_tran_ua", "buffer_offset_mv",
             "runaway", "settled"]
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(names)
        for sample in samples:
            writer.writerow([sample.seed, sample.condition.corner, f"{sample.condition.vdd:g}", f"{sample.share:.5f}",
                             f"{sample.share_at:g}", f"{sample.tail * 1e6:.4f}", f"{sample.ib * 1e6:.4f}",
                             f"{sample.ratio:.5f}", f"{sample.tail_at:g}",
                             "" if sample.reached is None else f"{sample.reached:g}", f"{sample.iq * 1e6:.3f}",
                             f"{sample.iq_at:g}", f"{sample.servo_offset * 1e3:.4f}", f"{sample.pp * 1e3:.5f}",
                             f"{sample.low:.6f}", f"{sample.high:.6f}", f"{sample.iq_tran * 1e6:.3f}",
                             f"{sample.buffer_offset * 1e3:.4f}", int(sample.runaway), int(sample.settled)])


def write_summary(lines, failing, verdict_lines, netlist, count, path):
    text = [f"Written by tetra_sizer.mcbench from {netlist}, {count} samples with seeds {BASE_SEED} to "
            f"{BASE_SEED + count - 1}.", "", *lines, "", "Failing samples:", ""]
    text += [f"- {line}" for line in failing] or ["- none"]
    text += ["", *(line.removeprefix("mc: ") for line in verdict_lines)]
    Path(path).write_text("\n".join(text) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default="build/netlist/r2r_opamp.spice")
    parser.add_argument("--spec", default=str(specs.DEFAULT_PATH))
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--out", default="build/mc")
    parser.add_argument("--study", default="design/r2r_opamp/study.csv")
    parser.add_argument("--jobs", type=int, default=None)
    arguments = parser.parse_args(argv)

    try:
        row_listed = listed(arguments.pending)
        spec = specs.load(arguments.spec)
        jobs = jobs_of(spec, arguments.netlist, arguments.out)
        samples, seconds = run(jobs, arguments.jobs)
        measured = spread(samples, *SPREAD_AT)
        predicted = predicted_spread(spec, arguments.study, *SPREAD_AT)
    except (McError, spice.SpiceError, specs.SpecError, kits.KitError, opbench.OpBenchError, OSError) as error:
        print(f"mc: {error}", file=sys.stderr)
        return 1

    for group in by_condition(samples).values():
        for sample in group:
            print(sample_line(sample))
    lines, failing = table_lines(samples), failing_lines(samples)
    for line in lines:
        print(line)
    for line in failing:
        print(f"mc: {line}")
    verdict_lines, status = verdict(samples, row_listed)
    line, spread_status = spread_verdict(measured, predicted, *SPREAD_AT)
    verdict_lines.append(line)
    status = max(status, spread_status)
    for line in verdict_lines:
        print(line)
    out = Path(arguments.out)
    write_samples(samples, out / "samples.csv")
    write_summary(lines, failing, verdict_lines, arguments.netlist, SAMPLES, out / "summary.md")
    longest = int(np.argmax(seconds))
    print(f"mc: {len(jobs)} decks, the longest {seconds[longest]:.1f} s ({jobs[longest].process} seed "
          f"{jobs[longest].seed}); figures in {out / 'samples.csv'} and {out / 'summary.md'}")
    return status


if __name__ == "__main__":
    sys.exit(main())
