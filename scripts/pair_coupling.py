import argparse
import math
import re
import sys
from collections import defaultdict

from verdict import Unreadable, finish

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"^([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([afpnum]?)$")
SKIPPED = ("*", ".", "+", "X", "M", "R")

# Magic's note after the capacitor of a node that no label reaches
FLOATING = ["$", "**FLOATING"]


def parse_args(argv):
    parser = argparse.ArgumentParser(description="Coupling symmetry of the two drain nets of a pair cell.")
    parser.add_argument("netlist", help="flat ext2spice netlist with coupling capacitors")
    parser.add_argument("--pair", nargs=2, required=True, metavar=("NETA", "NETB"))
    parser.add_argument("--swap", nargs=2, action="append", default=[], metavar=("NETA", "NETB"),
                        help="nets that trade places between the two sides, such as the gates")
    parser.add_argument("--limit", type=float, default=0.15,
                        help="largest difference, a fraction of the larger value, above 0 and below 1")
    parser.add_argument("--floor", type=float, default=0.5, help="fF at or below which a difference is ignored")
    args = parser.parse_args(argv)
    if args.pair[0] == args.pair[1]:
        parser.error("the two pair nets must differ")
    if not (math.isfinite(args.limit) and 0 < args.limit < 1):
        parser.error(f"--limit must be a fraction above 0 and below 1, not {args.limit}")
    if not (math.isfinite(args.floor) and args.floor >= 0):
        parser.error(f"--floor must be a finite number of fF, 0 or more, not {args.floor}")
    return args


# NETLIST

def farads(text, where):
    match = VALUE.match(text.lower())
    if not match:
        raise Unreadable(f"{where}: value {text!r} is not a capacitance")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def couplings(path):
    try:
        with open(path, encoding="utf-8") as stream:
            lines = stream.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise Unreadable(f"cannot read {path}: {error}")

    table = defaultdict(float)
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith(SKIPPED):
            continue
        where = f"{path}:{number}"
        if not words[0].upper().startswith("C"):
            raise Unreadable(f"{where}: unparsed line {line.strip()!r}")
        if words[4:] == FLOATING:
            words = words[:4]
        if len(words) != 4:
            raise Unreadable(f"{where}: a capacitor needs two nets and a value")
        _, first, second, value = words
        if first != second:
            table[frozenset((first, second))] += farads(value, where)
    if not table:
        raise Unreadable(f"{path} holds no capacitor")
    return table


# CHECK

def check(args):
    table = couplings(args.netlist)
    net_a, net_b = args.pair
    mirror = {net_a: net_b, net_b: net_a}
    for first, second in args.swap:
        mirror[first] = second
        mirror[second] = first

    neighbours = {net for key in table for net in key if net_a in key or net_b in key} - {net_a, net_b}
    for net in (net_a, net_b):
        if not any(net in key for key in table):
            raise Unreadable(f"no capacitor on net {net}")
    if not neighbours:
        raise Unreadable(f"no third net couples to {net_a} or {net_b}, so nothing was compared")

    results = []
    failures = []
    worst = 0.0
    for net in sorted(neighbours):
        other = mirror.get(net, net)
        value_a = table.get(frozenset((net_a, net)), 0.0) * 1e15
        value_b = table.get(frozenset((net_b, other)), 0.0) * 1e15
        larger = max(value_a, value_b)
        difference = abs(value_a - value_b)
        share = difference / larger if larger else 0.0
        # Magic names a net without a label by its position, such as m3_400_600#.
        results.append((re.sub(r"\W", "_", f"{net_a}_{net}_ff"), value_a))
        results.append((re.sub(r"\W", "_", f"{net_b}_{other}_ff"), value_b))
        if difference > args.floor:
            worst = max(worst, share)
            if share > args.limit:
                failures.append(f"{net_a}-{net} {value_a:.2f} fF against {net_b}-{other} {value_b:.2f} fF")

    totals = [sum(value for key, value in table.items() if net in key) * 1e15 for net in (net_a, net_b)]
    results.append((f"{net_a}_total_ff", totals[0]))
    results.append((f"{net_b}_total_ff", totals[1]))
    results.append(("worst_share_above_floor", worst))
    return [(label, f"{value:.4f}") for label, value in results], failures


def main(argv=None):
    return finish("pair_coupling", check, parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
