import sys
import tempfile
from pathlib import Path

from tetra_sizer import kit, spice, tables

WIDTHS = (5.0, 7.5, 10.0, 14.0, 20.0)  # um, nf = 1
POINTS = {
    "nfet_g5v0d10v5": dict(l=1.0, vgs=1.0, vds=1.65, vsb=0.0),
    "pfet_g5v0d10v5": dict(l=2.0, vgs=1.2, vds=1.65, vsb=0.8),
}
NAMES = ("id", "gm", "gds")


def deck(found):
    lines = ["width scaling of the device tables", found.lib_line("tt"), ".temp 27", ".option wnflag=1"]
    names = []
    for device, point in POINTS.items():
        tag = tables.tag(device)
        lines += tables.bias_lines(device, point["vgs"], point["vds"], point["vsb"])
        for index, width in enumerate(WIDTHS):
            lines.append(f"x{tag}{index} d{tag} g{tag} 0 b{tag} {kit.DEVICES[device]} w={width:g} l={point['l']:g} nf=1")
    lines += [".control", "op"]
    for device in POINTS:
        tag = tables.tag(device)
        for index in range(len(WIDTHS)):
            for name in NAMES:
                vector = f"{tag}{index}_{name}"
                lines += [f"let {vector} = @m.x{tag}{index}.m{kit.DEVICES[device]}[{name}]",
                          f"print {vector} >> {spice.RESULTS}"]
                names.append(vector)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def main():
    found = kit.find()
    text, names = deck(found)
    with tempfile.TemporaryDirectory(prefix="width_scaling.") as folder:
        values = spice.run(text, Path(folder) / "run", expect=names, name="devices")

    reference = WIDTHS.index(tables.W_UM)
    print("device W_um " + " ".join(f"{name}_per_w_vs_10um_pct" for name in NAMES))
    for device in POINTS:
        tag = tables.tag(device)
        for index, width in enumerate(WIDTHS):
            ratios = []
            for name in NAMES:
                per_width = values[f"{tag}{index}_{name}"] / width
                base = values[f"{tag}{reference}_{name}"] / tables.W_UM
                ratios.append(f"{100 * (per_width / base - 1):+.1f}")
            print(f"{device} {width:g} " + " ".join(ratios))
    return 0


if __name__ == "__main__":
    sys.exit(main())
