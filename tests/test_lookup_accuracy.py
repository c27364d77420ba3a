import pathlib

import numpy as np
import pytest

from tetra_sizer import kit, spice, tables
from tetra_sizer.lookup import Lookup

ROOT = pathlib.Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "tables"
STEP = 0.005  # V, VGS step of the direct sweeps

# Points between the grid lines, where the sizing will ask: device, L, VDS, VSB, gm/ID,
# the quantity and its tolerance. The pair and mirror points sit between VDS or L grid
# values, and the plateau points within 1 /V of the highest gm/ID.
CASES = [
    ("nfet_g5v0d10v5", 4.0, 0.7, 0.0, 5.0, "GM_GDS", 0.05),
    ("nfet_g5v0d10v5", 1.0, 0.9, 0.0, 10.0, "GM_GDS", 0.05),
    ("nfet_g5v0d10v5", 2.0, 1.4, 2.0, 10.0, "GM_GDS", 0.05),
    ("pfet_g5v0d10v5", 1.2, 0.7, 0.0, 10.0, "GM_GDS", 0.05),
    ("pfet_g5v0d10v5", 1.2, 1.65, 0.0, 20.0, "ID_W", 0.05),
    ("pfet_g5v0d10v5", 1.2, 1.65, 0.0, 21.0, "ID_W", 0.05),
    ("pfet_g5v0d10v5", 3.5, 1.65, 0.0, 20.0, "ID_W", 0.05),
    ("nfet_g5v0d10v5", 0.7, 1.65, 0.0, 17.0, "ID_W", 0.05),
    ("nfet_g5v0d10v5", 3.5, 1.65, 0.0, 10.0, "CGG_W", 0.01),
    ("pfet_g5v0d10v5", 7.0, 1.65, 0.0, 10.0, "CGG_W", 0.01),
    ("nfet_g5v0d10v5", 5.0, 0.7, 0.0, 4.0, "GM_GDS", 0.05),
    ("pfet_g5v0d10v5", 5.0, 0.7, 0.0, 4.0, "GM_GDS", 0.05),
    ("nfet_g5v0d10v5", 2.5, 0.9, 2.2, 5.0, "GM_GDS", 0.05),
    ("nfet_g5v0d10v5", 2.5, 0.9, 2.2, 5.0, "ID_W", 0.05),
    ("nfet_g5v0d10v5", 0.7, 2.0, 0.0, 18.0, "ID_W", 0.05),
    # A quarter of a VSB step from each end, where the two VSB curves weigh differently
    ("nfet_g5v0d10v5", 2.5, 0.9, 0.1, 10.0, "VGS", 0.01),
    ("pfet_g5v0d10v5", 2.0, 1.65, 0.3, 12.0, "VGS", 0.01),
]
# Within 0.2 /V of the nfet's highest gm/ID at short L and high VDS the curves of
# the two bin ends part, and the lookup misses by tens of percent.
MISSES = {("nfet_g5v0d10v5", 0.7, 2.0, 0.0, 18.0, "ID_W")}


@pytest.fixture(scope="module")
def direct(tmp_path_factory):
    """Direct sweeps of W = 10 um devices at the exact L, VDS and VSB of every case."""
    found = kit.find()
    lines = ["lookup accuracy", found.lib_line("tt"), ".temp 27", ".option wnflag=1"]
    for number, (device, length, vds, vsb, *_) in enumerate(CASES):
        sign = tables.POLARITY[device]
        tag = tables.tag(device)
        lines += [f"vd{number} d{number} 0 {sign * vds:g}", f"vb{number} b{number} 0 {-sign * vsb + 0.0:g}",
                  f"x{number} d{number} g{tag} 0 b{number} {kit.DEVICES[device]} w={tables.W_UM:g} l={length:g} nf=1"]
    lines += ["vgn gn 0 0", "vgp gp 0 0", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
    for tag, sign in (("n", 1), ("p", -1)):
        numbers = [number for number, case in enumerate(CASES) if tables.POLARITY[case[0]] == sign]
        vectors = [f"@m.x{number}.m{kit.DEVICES[CASES[number][0]]}[{name}]" for number in numbers
                   for name in ("id", "gm", "gds", "cgg", "cgso", "cgdo", "cgbo")]
        lines += ["save " + " ".join(vectors), f"dc vg{tag} 0 {sign * 3.3:g} {sign * STEP:g}",
                  f"wrdata sweep_{tag}.txt " + " ".join(vectors), "destroy all"]
    lines += [f'echo "done = 1" >> {spice.RESULTS}', ".endc", ".end"]
    folder = tmp_path_factory.mktemp("accuracy") / "run"
    spice.run("\n".join(lines) + "\n", folder, expect=["done"], name="devices")

    curves = {}
    for tag, sign in (("n", 1), ("p", -1)):
        numbers = [number for number, case in enumerate(CASES) if tables.POLARITY[case[0]] == sign]
        data = np.loadtxt(folder / f"sweep_{tag}.txt", skiprows=1)
        for index, number in enumerate(numbers):
            block = data[:, 1 + 7 * index:1 + 7 * (index + 1)]
            curves[number] = dict(vgs=sign * data[:, 0], id=block[:, 0], gm=block[:, 1], gds=block[:, 2],
                                  cgg=block[:, 3:].sum(axis=1))
    return curves


def truth(curve, gm_id, quantity):
    """The quantity where the falling branch of the direct sweep crosses gm_id."""
    ratio = curve["gm"] / curve["id"]
    top = int(np.argmax(np.where(curve["id"] / tables.W_UM > 1e-10, ratio, 0)))
    branch = slice(top, None)
    vgs = np.interp(gm_id, ratio[branch][::-1], curve["vgs"][branch][::-1])
    values = {"ID_W": curve["id"] / tables.W_UM, "GM_GDS": curve["gm"] / curve["gds"],
              "CGG_W": curve["cgg"] / tables.W_UM, "VGS": curve["vgs"]}[quantity]
    return float(np.interp(vgs, curve["vgs"], values))


@pytest.mark.parametrize("number", [pytest.param(number, marks=pytest.mark.xfail(
    strict=True, reason="listed miss: nfet ID/W near its highest gm/ID at L = 0.7 um and VDS = 2 V"))
    if case[:6] in MISSES else number for number, case in enumerate(CASES)], ids=[f"{case[0][:4]}-L{case[1]:g}-VDS{case[2]:g}-"
                                                           f"VSB{case[3]:g}-gmid{case[4]:g}-{case[5]}"
                                                           for case in CASES])
def test_lookup_between_grid_points(direct, number):
    device, length, vds, vsb, gm_id, quantity, tolerance = CASES[number]
    path = tables.table_path(BUILT, "tt", device)
    if not path.is_file():
        pytest.fail(f"{path} is missing; make tables builds it")
    lookup = Lookup(tables.read_table(path))
    expected = truth(direct[number], gm_id, quantity)
    assert lookup(quantity, length, gm_id=gm_id, vds=vds, vsb=vsb) == pytest.approx(expected, rel=tolerance)
