"""Start-up of r2r_opamp in ngspice: ibias stepped from zero to 5 uA at every corner and supply."""

import argparse
import csv
import math
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from tetra_sizer import corners, kit, netlister, spice, tables

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "startup.sch"
SYMBOL = ROOT / "xschem" / "r2r_opamp.sym"
CORNERS = ROOT / "spec" / "corners.toml"
SUPPLIES = (3.3, 2.5)

BLOCK = "r2r_opamp"
PORTS = ("inp", "inn", "ibias", "vdd", "vss", "out")
INSTANCE = "x1 inp out ibias vdd 0 out r2r_opamp"  # unity-gain buffer, vss on ground

# LIMITS
OFF_LIMIT = 1e-6  # A, supply current with ibias at zero
SETTLE = 0.02  # end-of-transient range against the operating point, relative
FLOOR = 0.10  # least end-of-transient current of a loop device, relative to its operating point
ZERO = 0.1e-6  # A, an operating-point current of a loop device at or under this is the zero state
BALANCE = 0.01  # |I(MN) - I(MP)| at the operating point, relative to the larger

# QUANTITIES
# Key in the deck's names -> name in messages
SETTLED = {"idd": "I(vdd)", "mn": "I(MN)", "mp": "I(MP)", "mc5": "I(MC5)", "mc10": "I(MC10)"}
LOOP = {"mc4": "I(MC4)", "mc5": "I(MC5)", "mc1": "I(MC1)"}
OFF = {"off_op_idd": "dc op", "off_tran_idd": "start of the transient"}
CURRENTS = ("idd", "mn", "mp", "mc5", "mc10", "mc4", "mc1")
NAMES = (*OFF, *(f"op_{key}" for key in CURRENTS), "op_out",
         *(f"end_{end}_{key}" for key in (*CURRENTS, "out") for end in ("max", "min")))


class StartupError(Exception):
    pass


@dataclass(frozen=True)
class Condition:
    corner: corners.Corner
    vdd: float

    @property
    def label(self):
        return f"{self.corner.name} {self.vdd:g} V"

    @property
    def folder(self):
        return f"{self.corner.name}_{self.vdd:g}".replace(".", "v")


@dataclass
class Outcome:
    condition: Condition
    values: dict = field(default_factory=dict)
    failures: list = field(default_factory=list)
    seconds: float = 0.0


def _micro(value):
    return f"{value * 1e6:.4g} uA"


# JUDGING

def off_current(values):
    """The greater supply current with ibias at zero, of the dc op and the start of the transient."""
    return max(abs(values[name]) for name in OFF)


def deviation(values, key):
    """Greater distance of the end-of-transient range from the operating point, relative to it."""
    op = values[f"op_{key}"]
    far = max(abs(values[f"end_max_{key}"] - op), abs(values[f"end_min_{key}"] - op))
    return far / abs(op) if op else float("inf")


def judge(values, label):
    """Failures of one run, each naming the quantity and the condition; an empty list is a pass."""
    missing = [name for name in NAMES if name not in values]
    if missing:
        return [f"{label}: no {name} in the results" for name in missing]
    garbled = [name for name in NAMES
               if isinstance(values[name], bool) or not isinstance(values[name], (int, float))
               or not math.isfinite(values[name])]
    if garbled:
        return [f"{label}: {name} is {values[name]!r}, not a number" for name in garbled]

    failures = []
    for name, where in OFF.items():
        if abs(values[name]) >= OFF_LIMIT:
            failures.append(f"{label}: supply current with ibias at zero is {_micro(abs(values[name]))} "
                            f"({where}), limit {_micro(OFF_LIMIT)}")

    # Besides MN and MP, out carries only gates and capacitors at DC. Unequal currents mean
    # that ngspice converged outside the models' range, as with the xhigh_po strip at a
    # negative resistance.
    mn, mp = values["op_mn"], values["op_mp"]
    if not max(mn, mp) > 0:
        failures.append(f"{label}: operating point at ibias = 5 uA has no current in MN and MP")
    elif abs(mn - mp) > BALANCE * max(mn, mp):
        failures.append(f"{label}: operating point at ibias = 5 uA has I(MN) {_micro(mn)} against I(MP) "
                        f"{_micro(mp)}, more than {BALANCE:.0%} apart, so it is no DC state of the buffer")

    for key, quantity in SETTLED.items():
        if deviation(values, key) > SETTLE:
            failures.append(f"{label}: {quantity} over the end of the transient runs "
                            f"{_micro(values[f'end_min_{key}'])} to {_micro(values[f'end_max_{key}'])}, "
                            f"more than {SETTLE:.0%} from the operating point {_micro(values[f'op_{key}'])}")

    for key, quantity in LOOP.items():
        op, least = values[f"op_{key}"], values[f"end_min_{key}"]
        if op <= ZERO:
            failures.append(f"{label}: {quantity} at the operating point is {_micro(op)}, the constant-gm "
                            f"loop at zero current (floor {_micro(ZERO)})")
        elif least <= FLOOR * op:
            failures.append(f"{label}: {quantity} falls to {_micro(least)} at the end of the transient, "
                            f"not over {FLOOR:.0%} of its operating point {_micro(op)}")
    return failures


def summary(outcome):
    """One line for the condition."""
    head = f"startup: {outcome.condition.label}:"
    timing = f"{outcome.seconds:.1f} s"
    if outcome.failures:
        prefix = f"{outcome.condition.label}: "
        return f"{head} FAIL ({timing}): " + "; ".join(failure.removeprefix(prefix) for failure in outcome.failures)
    values = outcome.values
    settled = ", ".join(f"{quantity} {_micro(values[f'op_{key}'])}" for key, quantity in SETTLED.items())
    worst = max(deviation(values, key) for key in SETTLED)
    return (f"{head} pass ({timing}), off {off_current(values) * 1e9:.3g} nA, {settled}, "
            f"end within {worst:.2%}")


# DECKS

def check_netlist(path):
    """The block's netlist must define r2r_opamp with the ports the bench wires."""
    path = Path(path)
    if not path.is_file():
        raise StartupError(f"{path}: no such netlist; make netlist builds it")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == BLOCK:
            if tuple(words[2:]) != PORTS:
                raise StartupError(f"{path}: .subckt {BLOCK} has ports {' '.join(words[2:])}, "
                                   f"the bench wires {' '.join(PORTS)}")
            return path
    raise StartupError(f"{path}: no .subckt {BLOCK}")


def netlist_bench(folder, bench=BENCH, symbol=SYMBOL, instance=INSTANCE):
    """The testbench as a plain ngspice deck, by xschem run in folder with the block's symbol beside it.
    The deck must hold the block's instance line as given."""
    work = Path(folder).resolve() / "xschem"
    work.mkdir(parents=True, exist_ok=True)
    for source in (bench, symbol):
        if not Path(source).is_file():
            raise StartupError(f"{source}: missing")
        shutil.copy(source, work / Path(source).name)
    # A bench that is not wired as a buffer is named as such, even where xschem also failed on it
    try:
        path, failure = netlister.netlist(work / Path(bench).name, Path(folder), subcircuit=False), None
    except netlister.NetlistError as error:
        if error.path is None:
            raise StartupError(str(error)) from None
        path, failure = error.path, str(error)
    text = path.read_text()
    if instance not in text.splitlines():
        raise StartupError(f"{path}: no line '{instance}', so the block is not wired as a buffer")
    if failure:
        raise StartupError(failure)
    return text


def deck(bench_text, kit_found, condition, netlist):
    """The bench behind its title, the corner's models, the supply and the block's netlist. ngspice keeps
    the first definition of a subcircuit, so the block's netlist wins over the bench's empty one."""
    return "\n".join([
        f"r2r_opamp start-up, {condition.label}",
        kit_found.lib_line(condition.corner.process),
        f".temp {condition.corner.temp:g}",
        f".param vdd={condition.vdd:g}",
        f".include {Path(netlist).resolve()}",
        bench_text,
    ])


# RUNS

def run_condition(bench_text, kit_found, condition, netlist, out):
    folder = Path(out) / condition.folder
    if folder.exists():
        shutil.rmtree(folder)
    outcome = Outcome(condition)
    start = time.monotonic()
    try:
        outcome.values = spice.run(deck(bench_text, kit_found, condition, netlist), folder, expect=NAMES,
                                   name="startup")
    except spice.SpiceError as error:
        outcome.failures = [f"{condition.label}: {error}"]
    else:
        outcome.failures = judge(outcome.values, condition.label)
    outcome.seconds = time.monotonic() - start
    return outcome


def run_all(conditions, netlist, out, jobs, kit_found):
    out = Path(out)
    check_netlist(netlist)
    bench_folder = out / "bench"
    if bench_folder.exists():
        shutil.rmtree(bench_folder)
    bench_text = netlist_bench(bench_folder)
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, len(conditions)))) as pool:
        return list(pool.map(lambda condition: run_condition(bench_text, kit_found, condition, netlist, out),
                             conditions))


def write_table(outcomes, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "vdd", "verdict", "seconds", *NAMES])
        for outcome in outcomes:
            writer.writerow([outcome.condition.corner.name, f"{outcome.condition.vdd:g}",
                             "fail" if outcome.failures else "pass", f"{outcome.seconds:.1f}",
                             *(f"{outcome.values[name]:.7g}" if name in outcome.values else "" for name in NAMES)])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default="build/netlist/r2r_opamp.spice")
    parser.add_argument("--out", default="build/startup")
    parser.add_argument("--jobs", type=int, default=0, help="parallel runs (default: nproc)")
    parser.add_argument("--corners", nargs="+", metavar="CORNER", help="these corners alone")
    parser.add_argument("--supplies", nargs="+", type=float, default=list(SUPPLIES), metavar="VDD")
    arguments = parser.parse_args(argv)

    try:
        check_netlist(arguments.netlist)
        kit_found = kit.find()
        listed = corners.load(CORNERS)
        chosen = corners.select(listed, arguments.corners) if arguments.corners else listed
        conditions = [Condition(corner, vdd) for corner in chosen for vdd in arguments.supplies]
        outcomes = run_all(conditions, arguments.netlist, arguments.out, arguments.jobs or tables.workers(),
                           kit_found)
    except (StartupError, kit.KitError, corners.CornerError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1

    for outcome in outcomes:
        print(summary(outcome))
    table = Path(arguments.out) / "startup.csv"
    write_table(outcomes, table)
    failed = sum(1 for outcome in outcomes if outcome.failures)
    print(f"startup: {len(outcomes) - failed} of {len(outcomes)} conditions pass; figures in {table}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
