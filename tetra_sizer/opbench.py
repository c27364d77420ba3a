"""Operating point of r2r_opamp at every common-mode step, corner and supply, held to the invariants."""

import argparse
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tetra_sizer import annotate, invariants, sizing as sizings, spec as specs, spice, tables
from tetra_sizer import kit as kits
from tetra_sizer.topologies import r2r

MOS = {"sky130_fd_pr__nfet_g5v0d10v5": "n", "sky130_fd_pr__pfet_g5v0d10v5": "p"}
PASSIVES = ("sky130_fd_pr__res_xhigh_po_0p69", "sky130_fd_pr__cap_mim_m3_1")
DUT = "x1"

# Devices whose intent follows the common mode, by their place in the block
ROLES = {
    "x1.xpn.xm1": "pair_n", "x1.xpn.xm2": "pair_n",
    "x1.xpp.xm3": "pair_p", "x1.xpp.xm4": "pair_p",
    "x1.xgm.xmc11": "switch_p", "x1.xgm.xmc5": "tail_n", "x1.xgm.xmc10": "tail_p",
}
OUTPUT = {"out_n": "x1.xab.xmn", "out_p": "x1.xab.xmp"}
NODES = ("gp", "gn", "top1", "bottom1", "sn", "sp")  # block nets written beside the devices
SWITCH, SINK = "x1.xgm.xmc11", "x1.xgm.xmc6"
TABLE = "op.txt"
KCL_SHARE = 0.005  # vdd and vss currents agree within this share and KCL_FLOOR
KCL_FLOOR = 1e-9  # A
SWEEP_STEP = 0.005  # V; every common-mode step of r2r.steps lies on this grid


class OpBenchError(Exception):
    pass


def currents_part(iq, iss):
    """Whether the current from vdd and ibias and the current into vss part, the mark of a false
    operating point."""
    return abs(iq - iss) > KCL_SHARE * abs(iq) + KCL_FLOOR


@dataclass(frozen=True)
class Device:
    path: str  # instance path from the testbench, lower case
    kind: str  # n or p
    cell: str  # subcircuit that holds it
    name: str  # instance name in that subcircuit

    @property
    def vector(self):
        return self.path.replace(".", "_")

    def probe(self, key):
        subcircuit = next(name for name, kind in MOS.items() if kind == self.kind)
        return f"@m.{self.path}.m{subcircuit}[{key}]"


# NETLIST

def _logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def _target(words):
    """Subcircuit of an instance line: the word before its first parameter, else the last word."""
    for index, word in enumerate(words):
        if "=" in word:
            return words[index - 1].lower()
    return words[-1].lower()


def devices(text):
    """Every MOS device below the testbench's instances, with its path for probes."""
    subcircuits, top, current = {}, [], None
    for line in _logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = subcircuits.setdefault(words[1].lower(), [])
        elif head == ".ends":
            current = None
        elif head.startswith("x"):
            (top if current is None else current).append((head, _target(words)))

    found = []

    def expand(prefix, cell, instances):
        for name, target in instances:
            path = f"{prefix}.{name}" if prefix else name
            if target in MOS:
                found.append(Device(path, MOS[target], cell, name))
            elif target in subcircuits:
                expand(path, target, subcircuits[target])
            elif target not in PASSIVES:
                raise OpBenchError(f"{path}: the netlist has no subcircuit {target}")

    expand("", "", top)
    if not any(device.path.startswith(f"{DUT}.") for device in found):
        raise OpBenchError(f"the netlist has no MOS device under {DUT}")
    missing = [path for path in [*ROLES, *OUTPUT.values(), SINK] if path not in {device.path for device in found}]
    if missing:
        raise OpBenchError(f"the netlist lacks {', '.join(missing)}")
    return found


def groups_of(schematics):
    """(cell, instance) -> sizing group, from the sizing attributes of the cells' schematics."""
    groups = {}
    for path in schematics:
        text = annotate.read_schematic(path)
        for start, end in annotate._instances(text, str(path)):
            found = {key: annotate._bare(value) for key, value, *_ in annotate._attributes(text, start, end)}
            if "sizing" in found and "name" in found:
                groups[(Path(path).stem, f"x{found['name'].lower()}")] = found["sizing"]
    return groups


# DECK

def deck(body, kit, corner, vdd, design, found):
    """One ngspice run: a DC sweep of the common mode from 0 V to VDD, with the current and
    VDS - VDSAT of every device written as one table. Each sweep point starts from the last
    one, which converges where a fresh operating point at each step did not (the nulling
    resistors' inner nodes)."""
    points = round(vdd / SWEEP_STEP)
    lines = [
        f"r2r_opamp operating point, {corner.name}, {vdd:g} V",
        kit.lib_line(corner.process),
        f".temp {corner.temp:g}",
        ".option wnflag=1",
        # Source stepping: gmin stepping from the unbiased state can leave the nulling strips
        # at a negative resistance (design review, B8)
        ".option gminsteps=0",
        f".param vdd={vdd:g} vcm={vdd / 2:g} ibias={design['ibias_ua'] * 1e-6:.6g} cload={corner.cload:.6g}",
    ]
    lines += [line for line in body.splitlines() if line.strip().lower() != ".end"]
    lines += [".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames",
              "save all " + " ".join(device.probe(key) for device in found for key in ("id", "vds", "vdsat")),
              f"dc vcm 0 {points * SWEEP_STEP:.6g} {SWEEP_STEP:g}",
              "let out_v = v(out)", "let iq = -i(vvdd)", "let iss = i(vvss)"]
    lines += [f"let node_{node} = v({DUT}.{node})" for node in NODES]
    columns = ["out_v", "iq", "iss"] + [f"node_{node}" for node in NODES]
    for device in found:
        lines.append(f"let {device.vector}_id = abs({device.probe('id')})")
        lines.append(f"let {device.vector}_margin = abs({device.probe('vds')}) - abs({device.probe('vdsat')})")
        columns += [f"{device.vector}_id", f"{device.vector}_margin"]
    lines += [f"wrdata {TABLE} {' '.join(columns)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# READING

@dataclass
class Step:
    vcm: float
    out: float
    iq: float  # A from vdd, ibias included
    current: dict  # device path -> A
    margin: dict  # device path -> VDS - VDSAT in V
    node: dict  # net of the block -> V


def read(text, found, vcms, label="op table"):
    """The steps of one run from its table; a missing column, row or number fails."""
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if not rows:
        raise OpBenchError(f"{label}: empty")
    header = rows[0]
    columns = {name: index for index, name in enumerate(header)}
    wanted = ["out_v", "iq", "iss"] + [f"node_{node}" for node in NODES]
    wanted += [f"{device.vector}_{key}" for device in found for key in ("id", "margin")]
    missing = [name for name in wanted if name not in columns]
    if missing:
        raise OpBenchError(f"{label}: no column {', '.join(missing[:3])}")
    table = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise OpBenchError(f"{label}:{number}: {len(row)} values for {len(header)} columns")
        try:
            values = [float(word) for word in row]
        except ValueError:
            raise OpBenchError(f"{label}:{number}: unparsed line {' '.join(row)[:60]!r}") from None
        if not all(np.isfinite(values)):
            raise OpBenchError(f"{label}:{number}: a value is not a number")
        table.append(values)
    table = np.array(table)

    steps = []
    for vcm in vcms:
        hits = np.flatnonzero(np.abs(table[:, 0] - vcm) < SWEEP_STEP / 10)
        if len(hits) != 1:
            raise OpBenchError(f"{label}: {len(hits)} rows at the common mode {vcm:g} V")
        row = table[hits[0]]
        iq, iss = row[columns["iq"]], row[columns["iss"]]
        if currents_part(iq, iss):
            raise OpBenchError(f"{label}: at {vcm:g} V the block takes {iq * 1e6:.3f} uA from vdd and ibias "
                               f"but gives {iss * 1e6:.3f} uA to vss, a false operating point")
        steps.append(Step(vcm=float(vcm), out=row[columns["out_v"]], iq=row[columns["iq"]],
                          current={device.path: row[columns[f"{device.vector}_id"]] for device in found},
                          margin={device.path: row[columns[f"{device.vector}_margin"]] for device in found},
                          node={node: row[columns[f"node_{node}"]] for node in NODES}))
    return steps


def label(device, groups):
    group = groups.get((device.cell, device.name))
    inner = device.path.removeprefix(f"{DUT}.")
    return f"{inner} ({group})" if group else inner


def judge(steps, found, groups, design, corner, vdd):
    """Headroom points and output currents of one corner and supply, for the invariants."""
    if len(steps) < 2:
        raise OpBenchError(f"{corner}, {vdd:g} V: {len(steps)} steps, the rails need two or more")
    steps = sorted(steps, key=lambda step: step.vcm)
    floor = invariants.PAIR_ON * 4 * design["iref_ua"] * 1e-6

    def total(role):
        return np.array([sum(step.current[path] for path, kind in ROLES.items() if kind == role) for step in steps])

    i_n, i_p, i_switch = total("pair_n"), total("pair_p"), total("switch_p")
    intent = {role: invariants.intended_saturated(role, i_n, i_p, i_switch, floor) for role in invariants.STEERED}
    points, currents = [], []
    for index, step in enumerate(steps):
        where = (corner, vdd, step.vcm)
        for device in found:
            role = ROLES.get(device.path)
            if role is None or intent[role][index]:
                points.append((label(device, groups), where, step.margin[device.path]))
        for name, path in OUTPUT.items():
            currents.append((name, where, step.current[path]))
    return points, currents


# RUNS

def _run(job):
    body, kit, corner, vdd, design, found, vcms, folder = job
    spice.run(deck(body, kit, corner, vdd, design, found), folder, name="op")
    path = Path(folder) / TABLE
    if not path.is_file():
        raise OpBenchError(f"{path}: ngspice wrote no table")
    return corner.name, vdd, read(path.read_text(), found, vcms, label=str(path))


def run(netlist, spec, design, out, jobs=None):
    """{(corner, vdd): steps} over every corner and supply of the spec, one folder a run."""
    kit = kits.find()
    body = Path(netlist).read_text()
    found = devices(body)
    conditions = [(corner, vdd) for corner in spec.corners for vdd in spec.supplies]
    batch = [(body, kit, corner, vdd, design, found, r2r.steps(vdd)[0], Path(out) / f"{corner.name}_{vdd:g}")
             for corner, vdd in conditions]
    with ProcessPoolExecutor(max_workers=jobs or tables.workers()) as pool:
        results = list(pool.map(_run, batch))
    return found, {(name, vdd): steps for name, vdd, steps in results}


def largest_share(steps):
    """(share, step) of the step whose switch current is the largest share of the sink."""
    step = max(steps, key=lambda step: step.current[SWITCH] / step.current[SINK])
    return step.current[SWITCH] / step.current[SINK], step


def switch_share(results, limit):
    """Failure lines of the runs whose switch current passes limit of the sink at some step, largest first."""
    failures = []
    for (corner, vdd), steps in sorted(results.items()):
        share, step = largest_share(steps)
        if share > limit:
            where = invariants._where((corner, vdd, step.vcm))
            failures.append(invariants.Failure(f"switch at {where}: {share:.3f} of the sink, over {limit:g}",
                                               "switch_p", (corner, vdd, step.vcm), share, "share"))
    return sorted(failures, key=lambda failure: -failure.figure)


def check(found, results, groups, design, share_max):
    """Failure lines of both invariants and of the switch share over every run."""
    points, currents = [], []
    for (corner, vdd), steps in sorted(results.items()):
        more_points, more_currents = judge(steps, found, groups, design, corner, vdd)
        points += more_points
        currents += more_currents
    return {
        "headroom": invariants.headroom(points),
        "output_n_ib": invariants.output_n_ib(design["ib_ua"] * 1e-6, design["n"], currents,
                                              margin=invariants.OUTPUT_MARGIN),
        "switch_share": switch_share(results, share_max),
    }


# LISTED MISSES

@dataclass(frozen=True)
class Listed:
    """The bound of a miss in signoff/pending: the conditions where it may fail and its worst figure."""
    conditions: frozenset  # (corner, vdd)
    worst: float  # in unit
    unit: str
    text: str

    def holds(self, failure):
        corner, vdd = failure.condition[:2]
        if (corner, round(vdd, 3)) not in self.conditions or failure.unit != self.unit:
            return False
        if self.unit == "%":
            return failure.figure * self.worst > 0 and abs(failure.figure) <= abs(self.worst)
        return failure.figure >= self.worst


ROW = "tetra:invariant:"
BOUND = re.compile(r"check-op: fails only at (?P<conditions>.+?), at worst (?P<worst>[+-]?\d+(?:\.\d+)?) ?"
                   r"(?P<unit>%|mV)(?![\w%])")
UNITS = {"headroom": "mV", "output_n_ib": "%"}  # figure of each invariant's failures


def bound(name, reason, conditions, label="signoff/pending"):
    """The Listed bound that a row's reason states as "check-op: fails only at tt_hot 3.3 V and ff_hot
    3.3 V, at worst +39.0%"; None where the reason states none. conditions: the (corner, vdd) of the spec."""
    if "check-op:" not in reason:
        return None
    match = BOUND.search(reason)
    if not match:
        raise OpBenchError(f"{label}: {ROW}{name}: unparsed bound, write 'check-op: fails only at CORNER VDD V "
                           f"and ..., at worst FIGURE'")
    unit = match["unit"]
    if UNITS.get(name) != unit:
        raise OpBenchError(f"{label}: {ROW}{name}: a bound in {unit}, where check-op judges "
                           f"{UNITS.get(name, 'nothing')} for it")
    if unit == "%" and match["worst"][0] not in "+-":
        raise OpBenchError(f"{label}: {ROW}{name}: the worst figure {match['worst']}% has no sign")
    known = {(corner, round(vdd, 3)) for corner, vdd in conditions}
    where = set()
    for part in re.split(r",\s*|\s+and\s+", match["conditions"].strip()):
        words = part.split()
        try:
            condition = (words[0], round(float(words[1]), 3))
            if len(words) != 3 or words[2] != "V":
                raise ValueError
        except (IndexError, ValueError):
            raise OpBenchError(f"{label}: {ROW}{name}: unparsed condition {part!r}") from None
        if condition not in known:
            raise OpBenchError(f"{label}: {ROW}{name}: {part} is no corner and supply of the spec")
        where.add(condition)
    return Listed(frozenset(where), float(match["worst"]), unit, match[0])


def pending_invariants(path, conditions):
    """{invariant: Listed or None} of the rows tetra:invariant:NAME of signoff/pending."""
    rows = {}
    for line in Path(path).read_text().splitlines():
        words = line.split(maxsplit=1)
        if words and words[0].startswith(ROW):
            name = words[0].removeprefix(ROW)
            rows[name] = bound(name, words[1] if len(words) > 1 else "", conditions, label=str(path))
    return rows


def verdict(failures, listed):
    """(lines, exit status): a failure passes only inside the bound of its row in signoff/pending, and a
    listed invariant that no longer fails must leave the list."""
    lines, status = [], 0
    for name, found in failures.items():
        if not found:
            lines.append(f"op: {name} met at every step, corner and supply")
            if name in listed:
                lines.append(f"op: {name} is met, so its row {ROW}{name} must leave signoff/pending")
                status = 1
            continue
        if name not in listed:
            lines.append(f"op: {name} fails {len(found)} times (not listed in signoff/pending), worst: {found[0]}")
            lines += [f"op:     {line}" for line in found[1:10]]
            status = 1
            continue
        row = listed[name]
        if row is None:
            lines.append(f"op: {name} fails {len(found)} times, and its row in signoff/pending states no "
                         f"'check-op: fails only at ..., at worst ...', worst: {found[0]}")
            status = 1
            continue
        outside = [failure for failure in found if not row.holds(failure)]
        if outside:
            lines.append(f"op: {name} fails {len(found)} times, {len(outside)} of them outside its row in "
                         f"signoff/pending ({row.text}), worst outside: {outside[0]}")
            lines += [f"op:     {line}" for line in outside[1:10]]
            status = 1
            continue
        lines.append(f"op: {name} fails {len(found)} times, inside its row in signoff/pending ({row.text}), "
                     f"worst: {found[0]}")
        quiet = sorted(row.conditions - {(failure.condition[0], round(failure.condition[1], 3)) for failure in found})
        if quiet:
            lines.append(f"op: {name} no longer fails at {', '.join(f'{corner} {vdd:g} V' for corner, vdd in quiet)}, "
                         f"so its row can be narrowed")
    return lines, status


def summary(results):
    """Lines of the output currents and supply current at mid-supply, one a run."""
    lines = []
    for (corner, vdd), steps in sorted(results.items()):
        mid = min(steps, key=lambda step: abs(step.vcm - vdd / 2))
        low = min(step.current[OUTPUT["out_n"]] for step in steps)
        high = max(step.current[OUTPUT["out_n"]] for step in steps)
        share, _ = largest_share(steps)
        lines.append(f"op: {corner} {vdd:g} V: I(Mn) {low * 1e6:.1f} to {high * 1e6:.1f} uA over {len(steps)} "
                     f"steps, {mid.current[OUTPUT['out_n']] * 1e6:.1f} uA and iq {mid.iq * 1e6:.1f} uA at "
                     f"mid-supply, out {mid.out:.3f} V, switch up to {share:.3f} of the sink")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default="build/benches/r2r_op.spice")
    parser.add_argument("--spec", default=str(specs.DEFAULT_PATH))
    parser.add_argument("--sizing", default=str(sizings.DEFAULT_PATH))
    parser.add_argument("--schematics", default="xschem")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--out", default="build/op")
    parser.add_argument("--jobs", type=int, default=None)
    arguments = parser.parse_args(argv)

    try:
        spec = specs.load(arguments.spec)
        design = sizings.design(arguments.sizing)
        groups = groups_of(sorted(Path(arguments.schematics).glob("r2r_*.sch")))
        found, results = run(arguments.netlist, spec, design, arguments.out, arguments.jobs)
        failures = check(found, results, groups, design, spec.design["switch_share_max"])
        listed = pending_invariants(arguments.pending, [(corner.name, vdd) for corner in spec.corners
                                                        for vdd in spec.supplies])
    except (OpBenchError, spice.SpiceError, invariants.InvariantError, specs.SpecError, sizings.SizingError,
            kits.KitError, annotate.AnnotateError, OSError) as error:
        print(f"op: {error}", file=sys.stderr)
        return 1

    for line in summary(results):
        print(line)
    lines, status = verdict(failures, listed)
    for line in lines:
        print(line)
    return status


if __name__ == "__main__":
    sys.exit(main())
