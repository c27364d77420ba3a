from pathlib import Path

from tetra_sizer import kit as kits
from tetra_sizer.emit import write_atomic
from tetra_sizer.lookup import Lookup

# Reference point of the summary: W/L = 10 at 10 uA, as the plan quotes VGS
REFERENCE_L = 1.0  # um
REFERENCE_ID_W = 1e-6  # A/um
REFERENCE_GM_ID = 10.0  # 1/V
REFERENCE_VDS = 1.65  # V
REFERENCE_VSB = 0.0  # V

HEADER = ("corner", "device", "VGS at 1 uA/um (V)", "peak gm/ID (1/V)", "gm/gds at gm/ID 10", "fT at gm/ID 10 (GHz)")


def rows(root, corners):
    """One row a corner and device, at L = 1 um, VDS = 1.65 V and VSB = 0 V."""
    found = []
    for corner in corners:
        for device in kits.DEVICES:
            lookup = Lookup.load(root, corner, device)
            point = dict(l=REFERENCE_L, vds=REFERENCE_VDS, vsb=REFERENCE_VSB)
            found.append((
                corner.name,
                device,
                f"{lookup('VGS', id_w=REFERENCE_ID_W, **point):.3f}",
                f"{lookup.gm_id_range(REFERENCE_L, REFERENCE_VDS, REFERENCE_VSB)[1]:.1f}",
                f"{lookup('GM_GDS', gm_id=REFERENCE_GM_ID, **point):.0f}",
                f"{lookup('FT', gm_id=REFERENCE_GM_ID, **point) / 1e9:.2f}",
            ))
    return found


def markdown(found, pelgrom=None):
    lines = [
        "# Device tables",
        "",
        f"Written by `tetra-sizer tables` from the tables in this folder. Every figure is read at L = {REFERENCE_L:g} um, "
        f"VDS = {REFERENCE_VDS:g} V and VSB = {REFERENCE_VSB:g} V, and the pfet figures are magnitudes.",
        "",
        "| " + " | ".join(HEADER) + " |",
        "|" + "---|" * len(HEADER),
    ]
    lines += ["| " + " | ".join(row) + " |" for row in found]
    if pelgrom:
        lines += ["", "Pelgrom coefficient of a pair, fitted over both sizes of the mismatch run at tt:", ""]
        lines += [f"- {device}: {avt:.2f} mV um" for device, avt in pelgrom.items()]
    return "\n".join(lines) + "\n"


def write(root, found, pelgrom=None):
    """summary.md in root from the rows of rows()."""
    path = Path(root) / "summary.md"
    write_atomic(path, markdown(found, pelgrom))
    return path


def plain(found):
    """The rows for a terminal."""
    widths = [max(len(str(row[column])) for row in [HEADER, *found]) for column in range(len(HEADER))]
    return "\n".join("  ".join(str(value).ljust(width) for value, width in zip(row, widths)).rstrip()
                     for row in [HEADER, *found])
