"""Quiescent supply current of r2r_opamp by a plain ngspice op, apart from the supply bench.

The deck is written here, not by xschem: the block's schematic netlist (build/netlist/r2r_opamp.spice,
from make netlist) as a unity-gain buffer, inp at VDD/2, 10 pF on out, and 5 uA into ibias from an
ideal source out of the same supply. A 0 V source in series with the block's vdd pin measures the
block alone, so the figures are

    iq_ua        the supply's whole current, as the bench's iq_ua should be
    block_ua     the current into the block's vdd pin only
    devices_ua   the sum of |id| of every transistor with its drain or source on vdd

iq_ua - block_ua is the bias reference (5 uA), and devices_ua checks block_ua by a second road (KCL
against the devices' own currents). It also prints the largest branches. ngspice runs with signoff's
ngbehavior=hsa and reaches the operating point by source stepping rather than gmin stepping.

    python3 benches/probes/supply_current.py [CORNER ...]     default: tt
"""

import re
import sys
import tempfile
from pathlib import Path

from tetra_sizer import corners, kit, spice

ROOT = Path(__file__).resolve().parents[2]
NETLIST = ROOT / "build" / "netlist" / "r2r_opamp.spice"
BLOCK = "r2r_opamp"
VDD = 3.3
IBIAS = 5e-6
CLOAD = 10e-12
# As signoff's .spiceinit sets it: at tt the block draws 1 uA less with it than without
INIT = ("set ngbehavior=hsa",)
INNER = {"sky130_fd_pr__nfet_g5v0d10v5": "msky130_fd_pr__nfet_g5v0d10v5",
         "sky130_fd_pr__pfet_g5v0d10v5": "msky130_fd_pr__pfet_g5v0d10v5"}


def subcircuits(text):
    """name -> (ports, [(instance, nodes, model)]) of every .subckt, continuation lines joined."""
    text = re.sub(r"'[^']*'", "''", re.sub(r"\n\+", " ", text))
    found, inside = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower()
            found[inside] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif words[0].lower().startswith(".ends"):
            inside = None
        elif inside and words[0][0] in "xX":
            plain = [word for word in words[1:] if "=" not in word]
            found[inside][1].append((words[0].lower(), [node.lower() for node in plain[:-1]], plain[-1].lower()))
    return found


def supply_devices(parts, name, nets, path=""):
    """Device paths for @m...[id] of every transistor whose drain or source is on the net vdd."""
    ports, elements = parts[name]
    local = dict(zip(ports, nets))
    for instance, nodes, model in elements:
        outer = [local.get(node, f"{path}{instance}.{node}") for node in nodes]
        if model in INNER:
            if "vdd" in (outer[0], outer[2]):
                yield f"{path}{instance}.{INNER[model]}"
        elif model in parts:
            yield from supply_devices(parts, model, outer, f"{path}{instance}.")


def deck(corner, netlist=NETLIST):
    parts = subcircuits(Path(netlist).read_text())
    # The block is instantiated as xop; its vdd pin is on the net vdd_pin behind the ammeter
    ports = parts[BLOCK][0]
    top = {"inp": "inp", "inn": "out", "ibias": "ibias", "vdd": "vdd", "vss": "0", "out": "out"}
    devices = list(supply_devices(parts, BLOCK, [top[port] for port in ports], "xop."))
    pins = {"inp": "inp", "inn": "out", "ibias": "ibias", "vdd": "vdd_pin", "vss": "0", "out": "out"}
    lines = [
        f"r2r_opamp supply-current probe, corner {corner.name}",
        kit.find().lib_line(corner.process),
        f".temp {corner.temp:g}",
        # Source stepping, where the bench's op takes ngspice's default gmin stepping: another road
        # to the same point, and one on which the kit's xhigh_po body raises no singular matrix
        ".option gminsteps=0",
        f".include {Path(netlist).resolve()}",
        f"vsup vdd 0 {VDD:g}",
        "vpin vdd vdd_pin 0",
        f"iref vdd ibias {IBIAS:g}",
        f"vin inp 0 {VDD / 2:g}",
        f"cl out 0 {CLOAD:g}",
        f"xop {' '.join(pins[port] for port in ports)} {BLOCK}",
        ".control",
        "op",
        "let iq_ua = -i(vsup) * 1e6",
        "let block_ua = i(vpin) * 1e6",
        "let vout_v = v(out)",
        "let devices_ua = 0",
    ]
    names = []
    for index, device in enumerate(devices):
        names.append(f"d{index}_ua")
        lines.append(f"let d{index}_ua = abs(@m.{device}[id]) * 1e6")
        lines.append(f"let devices_ua = devices_ua + d{index}_ua")
    for name in ("iq_ua", "block_ua", "devices_ua", "vout_v", *names):
        lines.append(f"print {name} >> {spice.RESULTS}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", dict(zip(names, devices))


def simulate(corner, folder, netlist=NETLIST):
    """The figures of the module's docstring, and {device path: uA} of the supply's transistors."""
    if not Path(netlist).is_file():
        raise spice.SpiceError(f"{netlist} is missing; make netlist builds it")
    text, devices = deck(corner, netlist)
    values = spice.run(text, folder, expect=("iq_ua", "block_ua", "devices_ua", "vout_v"), init=INIT, name="supply_current")
    return values, {path: values[name] for name, path in devices.items()}


def main(argv):
    names = argv or ["tt"]
    chosen = corners.select(corners.load(ROOT / "spec" / "corners.toml"), names)
    folder = Path(tempfile.mkdtemp(prefix="supply_current_"))
    print(f"run folders under {folder}")
    print("| corner | iq (uA) | block pin (uA) | iq - block (uA) | sum of device currents (uA) | out (V) |")
    print("|---|---|---|---|---|---|")
    branches = {}
    for corner in chosen:
        values, branches[corner.name] = simulate(corner, folder / corner.name)
        print(f"| {corner.name} | {values['iq_ua']:.2f} | {values['block_ua']:.2f} | "
              f"{values['iq_ua'] - values['block_ua']:.3f} | {values['devices_ua']:.2f} | {values['vout_v']:.4f} |")
    for name, currents in branches.items():
        print(f"\n{name}: transistors on vdd, largest first")
        for path, current in sorted(currents.items(), key=lambda pair: -pair[1]):
            print(f"  {path:60s} {current:8.2f} uA")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
