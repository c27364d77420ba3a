"""MIM area and perimeter densities and xhigh_po resistance per um of the kit at tt, for tetra_sizer/passives.py."""

import sys
import tempfile

from tetra_sizer import kit, spice


def main():
    deck = "\n".join([
        "tetra-sizer passives of the compensation, tt 27 C",
        kit.find().lib_line("tt"),
        # Two capacitors of equal area and unequal perimeter, two strips of unequal length
        "v1 a 0 dc 0 ac 1",
        "xc1 a 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mf=1",
        "v2 b 0 dc 0 ac 1",
        "xc2 b 0 sky130_fd_pr__cap_mim_m3_1 w=40 l=10 mf=1",
        "v3 c 0 dc 1",
        "xr1 c 0 0 sky130_fd_pr__res_xhigh_po_0p69 l=10 mult=1",
        "v4 d 0 dc 1",
        "xr2 d 0 0 sky130_fd_pr__res_xhigh_po_0p69 l=20 mult=1",
        ".control",
        "op",
        "let r_l10 = -1/i(v3)",
        "let r_l20 = -1/i(v4)",
        f"print r_l10 >> {spice.RESULTS}",
        f"print r_l20 >> {spice.RESULTS}",
        "ac lin 1 1meg 1meg",
        "let c_20x20 = imag(-i(v1))/(2*pi*1e6)",
        "let c_40x10 = imag(-i(v2))/(2*pi*1e6)",
        f"print c_20x20 >> {spice.RESULTS}",
        f"print c_40x10 >> {spice.RESULTS}",
        ".endc",
        ".end",
    ]) + "\n"
    names = ["r_l10", "r_l20", "c_20x20", "c_40x10"]
    values = spice.run(deck, tempfile.mkdtemp(prefix="passives_"), expect=names, name="passives")
    perimeter = (values["c_40x10"] - values["c_20x20"]) / (100 - 80)
    area = (values["c_20x20"] - perimeter * 80) / 400
    per_um = (values["r_l20"] - values["r_l10"]) / 10
    print(f"cap_mim_m3_1: {area * 1e15:.4f} fF/um2 and {perimeter * 1e15:.4f} fF/um of perimeter")
    print(f"res_xhigh_po_0p69: {per_um:.1f} ohm/um, {values['r_l10'] - 10 * per_um:.1f} ohm at zero length")
    return 0


if __name__ == "__main__":
    sys.exit(main())
