"""Quiescent current of the drawn class-AB cell in ngspice against the equations, every corner and supply."""

import sys
import tempfile
from pathlib import Path

from tetra_sizer import corners, kit, search, stage_op
from tetra_sizer.topologies import r2r

ROOT = Path(__file__).resolve().parents[2]
TABLES = ROOT / "build" / "tables"


def main():
    folder = Path(tempfile.mkdtemp(prefix="class_ab_"))
    netlist = stage_op.netlist(folder)
    trial, choice, _, _ = search.best_choice(ROOT / "design" / "r2r_opamp" / "study.csv")
    sizing = r2r.size(choice, str(TABLES), 5e-6)
    print(f"trial {trial}, n IB = {sizing.n * sizing.ib * 1e6:.1f} uA, run folders under {folder}")
    print("| corner | VDD (V) | ngspice (uA) | equations (uA) | equations / ngspice | ngspice against n IB |")
    print("|---|---|---|---|---|---|")
    for corner in corners.load(ROOT / "spec" / "corners.toml"):
        simulated = stage_op.simulate(kit.find(), corner, sizing, netlist, folder / corner.name)
        for vdd, (current, _) in simulated.items():
            predicted = stage_op.predicted(sizing, str(TABLES), corner.name, vdd)
            print(f"| {corner.name} | {vdd:g} | {current * 1e6:.1f} | {predicted * 1e6:.1f} | "
                  f"{predicted / current:.3f} | {current / (sizing.n * sizing.ib) - 1:+.0%} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
