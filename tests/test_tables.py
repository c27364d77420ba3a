import math
import pathlib
import tomllib

import numpy as np
import pytest

from tetra_sizer import corners, kit, lookup, spice, tables

ROOT = pathlib.Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "tables"
GRID_ROWS = len(tables.L_UM) * len(tables.VGS) * len(tables.VDS) * len(tables.VSB)
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def built(corner, device):
    path = tables.table_path(BUILT, corner, device)
    if not path.is_file():
        pytest.fail(f"{path} is missing; make tables builds it")
    return tables.read_table(path)


def row(table, **point):
    data = table.data
    keep = np.ones(len(data), dtype=bool)
    for column, value in point.items():
        keep &= np.isclose(data[column].to_numpy(), value, atol=1e-9)
    assert keep.sum() == 1, point
    return data[keep].iloc[0]


# CORNERS

def test_corners_match_limits_file():
    limits = tomllib.loads((ROOT / "signoff" / "r2r_opamp.limits.toml").read_text())["corner"]
    ours = corners.load(ROOT / "spec" / "corners.toml")
    assert [(corner.name, corner.process, corner.temp) for corner in ours] == \
        [(corner["name"], corner["process"], float(corner["temp"])) for corner in limits]


@pytest.mark.parametrize("text, message", [
    ("", "no \\[\\[corner\\]\\] entries"),
    ('[[corner]]\nname = "a"\nprocess = "xx"\ntemp = 27\n', "process 'xx'"),
    ('[[corner]]\nname = "a"\nprocess = "tt"\n', "needs a temperature"),
    ('[[corner]]\nname = "a"\nprocess = "tt"\ntemp = 27\nvdd = 3.3\n', "unknown keys vdd"),
    ('[[corner]]\nname = "a"\nprocess = "tt"\ntemp = 27\n' * 2, "corner a given twice"),
    ("[[corner]\n", "corners.toml"),
])
def test_bad_corner_file_fails(tmp_path, text, message):
    path = tmp_path / "corners.toml"
    path.write_text(text)
    with pytest.raises(corners.CornerError, match=message):
        corners.load(path)


def test_unknown_corner_name_fails():
    with pytest.raises(corners.CornerError, match="no corner tt_warm"):
        corners.select(corners.load(ROOT / "spec" / "corners.toml"), ["tt", "tt_warm"])


# DECK

def test_deck_holds_the_grid():
    corner = corners.Corner("ss_cold", "ss", -40.0)
    text, sweeps = tables.deck(kit.Kit("sky130A", pathlib.Path("/kit"), pathlib.Path("/kit/sky130.lib.spice")), corner)
    lines = text.splitlines()
    assert lines[1] == ".lib /kit/sky130.lib.spice ss"
    assert ".temp -40" in lines
    assert ".option wnflag=1" in lines
    assert sweeps == 2 * len(tables.VDS) * len(tables.VSB) == 168
    assert sum(line.startswith("dc vgn 0 3.3 0.025") for line in lines) == 84
    assert sum(line.startswith("dc vgp 0 -3.3 -0.025") for line in lines) == 84
    for device, prefix in (("nfet", "xn"), ("pfet", "xp")):
        instances = [line.split() for line in lines if line.startswith(prefix) and f"__{device}_g5v0d10v5 " in line]
        assert [words[7] for words in instances] == [f"l={length:g}" for length in tables.L_UM]
        assert {words[6] for words in instances} == {"w=10"}
    assert "alter vbn dc = -2.4" in lines and "alter vbp dc = 2.4" in lines


# BUILT TABLES

@pytest.mark.parametrize("corner", [corner.name for corner in corners.load(ROOT / "spec" / "corners.toml")])
def test_every_corner_built(corner):
    for device, subcircuit in kit.DEVICES.items():
        table = built(corner, device)
        assert len(table.data) == GRID_ROWS
        assert table.meta["corner"] == corner
        assert table.meta["device"] == subcircuit
        assert list(np.unique(table.data["vsb"])) == list(tables.VSB)
        # At -40 C and VGS = 0 the currents reach 1e-20 A and gm rounds to 0
        conducting = table.data[table.data["id_w"] >= lookup.FLOOR_ID_W]
        assert len(conducting) > GRID_ROWS / 2
        assert (conducting[["id", "gm", "gds", "cgg", "vdsat"]] > 0).all().all()


# Second simulation: kit devices of W = 14 um, in the same model bin as the table's 10 um
DIRECT_POINTS = {
    "nfet_g5v0d10v5": dict(l=1.0, vgs=1.0, vds=1.65, vsb=0.0),
    "pfet_g5v0d10v5": dict(l=2.0, vgs=1.2, vds=1.65, vsb=0.8),
}
DIRECT_WIDTH = 14.0


@pytest.fixture(scope="module")
def direct(tmp_path_factory):
    found = kit.find()
    lines = ["direct operating points", found.lib_line("tt"), ".temp 27", ".option wnflag=1"]
    names = []
    for device, point in DIRECT_POINTS.items():
        tag = tables.tag(device)
        lines += tables.bias_lines(device, point["vgs"], point["vds"], point["vsb"])
        lines.append(f"x{tag} d{tag} g{tag} 0 b{tag} {kit.DEVICES[device]} w={DIRECT_WIDTH:g} l={point['l']:g} nf=1")
    lines += [".control", "op"]
    for device in DIRECT_POINTS:
        tag = tables.tag(device)
        for name in ("id", "gm", "gds", "gmbs", "vth", "vdsat"):
            lines += [f"let {tag}_{name} = @m.x{tag}.m{kit.DEVICES[device]}[{name}]", f"print {tag}_{name} >> results.txt"]
            names.append(f"{tag}_{name}")
    lines += [".endc", ".end"]
    return spice.run("\n".join(lines) + "\n", tmp_path_factory.mktemp("direct") / "run", expect=names,
                     name="devices")


@pytest.mark.parametrize("device, name", [
    ("nfet_g5v0d10v5", "id"),
    ("nfet_g5v0d10v5", "gm"),
    pytest.param("nfet_g5v0d10v5", "gds", marks=pytest.mark.xfail(
        strict=True, reason="listed miss: the kit's nfet gds per width is 19% lower at 14 um than at 10 um")),
    ("pfet_g5v0d10v5", "id"),
    ("pfet_g5v0d10v5", "gm"),
    ("pfet_g5v0d10v5", "gds"),
    ("nfet_g5v0d10v5", "gmbs"),
    ("pfet_g5v0d10v5", "gmbs"),
    ("nfet_g5v0d10v5", "vth"),
    ("pfet_g5v0d10v5", "vth"),
    ("nfet_g5v0d10v5", "vdsat"),
    ("pfet_g5v0d10v5", "vdsat"),
])
def test_table_against_direct_operating_point(direct, device, name):
    table = built("tt", device)
    expected = row(table, **DIRECT_POINTS[device])[name]
    tag = tables.tag(device)
    if name in ("vth", "vdsat"):
        # Held to 10 mV, a tenth of the headroom margin (the nfet VDSAT is 6 mV higher at 14 um)
        assert direct[f"{tag}_{name}"] == pytest.approx(expected, abs=0.010)
    else:
        assert direct[f"{tag}_{name}"] == pytest.approx(expected * DIRECT_WIDTH / tables.W_UM, rel=0.02)


def test_gate_capacitance_against_ac_current(tmp_path):
    # The gate current of an AC drive at 1 MHz holds the overlap capacitances too
    found = kit.find()
    deck = "\n".join([
        "gate capacitance", found.lib_line("tt"), ".temp 27", ".option wnflag=1",
        "vg g 0 1.0 ac 1", "vd d 0 1.65",
        f"xn d g 0 0 {kit.DEVICES['nfet_g5v0d10v5']} w=10 l=1 nf=1",
        ".control", "ac lin 1 1e6 1e6", "let cgg = -imag(i(vg)) / (2 * pi * 1e6)",
        "print cgg >> results.txt", ".endc", ".end", ""])
    measured = spice.run(deck, tmp_path / "run", expect=["cgg"], name="devices")["cgg"]
    table = built("tt", "nfet_g5v0d10v5")
    assert row(table, l=1.0, vgs=1.0, vds=1.65, vsb=0.0)["cgg"] == pytest.approx(measured, rel=0.02)


def test_ft_by_hand():
    # From the saved values at tt, L = 1 um, VGS = 1.0 V, VDS = 1.65 V, VSB = 0:
    # gm = 240.36 uS, cgg = 19.33 fF plus overlaps of 3.20 and 2.96 fF = 25.49 fF,
    # fT = 240.36e-6 / (2 pi 25.49e-15) = 1.5007 GHz.
    point = row(built("tt", "nfet_g5v0d10v5"), l=1.0, vgs=1.0, vds=1.65, vsb=0.0)
    assert point["gm"] == pytest.approx(240.36e-6, rel=0.005)
    assert point["cgg"] == pytest.approx(25.49e-15, rel=0.005)
    assert point["ft"] == pytest.approx(1.5007e9, rel=0.005)
    assert point["gm_id"] == pytest.approx(point["gm"] / point["id"], rel=1e-6)


def test_weak_inversion_gm_id():
    table = built("tt", "nfet_g5v0d10v5")
    below, point, above = (row(table, l=1.0, vgs=vgs, vds=1.65, vsb=0.0) for vgs in (0.475, 0.5, 0.525))
    thermal = BOLTZMANN * (27 + 273.15) / CHARGE

    # Slope factor from the table's own currents: gm/ID = 1/(n UT) in weak inversion
    slope_factor = 0.05 / (thermal * math.log(above["id"] / below["id"]))
    assert point["gm_id"] == pytest.approx(1 / (slope_factor * thermal), rel=0.03)

    # Body-effect factor n = 1 + gmbs/gm bounds it from above, and the hand figure is
    # 1 + 0.460 = 1.460, so gm/ID = 17.66 sits at 0.667 of 1/(n UT) = 26.48 /V
    body_factor = 1 + point["gmbs"] / point["gm"]
    assert body_factor == pytest.approx(1.460, abs=0.005)
    assert 0.5 < point["gm_id"] * body_factor * thermal < 1.0


# FAILURES

def test_wrong_device_name_leaves_no_table(tmp_path):
    stale = tmp_path / "tt" / "nfet_g5v0d10v5.csv"
    stale.parent.mkdir()
    stale.write_text("stale\n")
    subcircuits = dict(kit.DEVICES, nfet_g5v0d10v5="sky130_fd_pr__nfet_nosuch")
    with pytest.raises(tables.TableError, match="corner tt: .*unknown subckt"):
        tables.build_corner(kit.find(), corners.Corner("tt", "tt", 27.0), tmp_path, subcircuits)
    assert sorted(path.name for path in tmp_path.iterdir()) == ["run"]


def test_failed_corner_named_and_others_written(tmp_path, monkeypatch):
    def fake(kit_, corner, out, subcircuits=None):
        if corner.name == "ss_hot":
            raise tables.TableError(f"corner {corner.name}: no convergence")
        (pathlib.Path(out) / corner.name).mkdir(parents=True)

    monkeypatch.setattr(tables, "build_corner", fake)
    chosen = [corners.Corner("tt", "tt", 27.0), corners.Corner("ss_hot", "ss", 125.0), corners.Corner("ff_cold", "ff", -40.0)]
    for order in (chosen, chosen[::-1]):
        out = tmp_path / f"out{len(list(tmp_path.iterdir()))}"
        with pytest.raises(tables.TableError, match="^corner ss_hot: no convergence$"):
            tables.build(None, order, out, jobs=2, progress=lambda line: None)
        assert sorted(path.name for path in out.iterdir()) == ["ff_cold", "tt"]


def test_short_sweep_file_fails(tmp_path):
    header = tables._saved_vectors("nfet_g5v0d10v5", kit.DEVICES["nfet_g5v0d10v5"])
    rows = np.ones((len(tables.VGS) - 1, len(header) + 1))
    path = tmp_path / tables.sweep_file("nfet_g5v0d10v5", 0, 0)
    with open(path, "w") as stream:
        stream.write(" ".join(["v-sweep"] + header) + "\n")
        np.savetxt(stream, rows)
    with pytest.raises(tables.TableError, match="132 rows"):
        tables.device_frame(tmp_path, "nfet_g5v0d10v5", kit.DEVICES["nfet_g5v0d10v5"])


EXCERPT = ROOT / "tests" / "cases" / "tables" / "tt_nfet_excerpt.csv"


def garbled(tmp_path, edit):
    lines = EXCERPT.read_text().splitlines(keepends=True)
    path = tmp_path / "table.csv"
    path.write_text("".join(edit(lines)))
    return path


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[:-7], "do not make a whole grid"),
    (lambda lines: lines[:-1] + [lines[-1][:40] + "\n"], "garbled|not finite|whole grid"),
    (lambda lines: lines[:20] + [lines[20].replace("e-", "x-", 1)] + lines[21:], "garbled"),
    (lambda lines: lines[:20] + [lines[20].replace(",", ",nan,", 1).replace(",", "", 1)] + lines[21:], "garbled|not finite"),
    (lambda lines: [line for line in lines if not line.startswith("# kit")], "header has no kit"),
    (lambda lines: [line.replace("gm_gds", "gm_over_gds") for line in lines], "columns are not"),
    (lambda lines: lines + [lines[-1]], "whole grid"),
    (lambda lines: ["# kit sky130A\n"] + lines, "unparsed header line"),
    (lambda lines: [], "garbled|header has no"),
])
def test_garbled_table_fails(tmp_path, edit, message):
    with pytest.raises(tables.TableError, match=message):
        tables.read_table(garbled(tmp_path, edit))


def test_missing_table_fails(tmp_path):
    with pytest.raises(tables.TableError, match="cannot read"):
        tables.read_table(tmp_path / "nothing.csv")


def test_the_drain_current_holds_impact_ionisation_at_ff(tmp_path):
    """At ff a PMOS of L = 2 um at 2.5 V VSD carries several percent of impact-ionisation
    current, which BSIM4's id leaves out and the drain takes; the table holds the drain's current."""
    device, point = "pfet_g5v0d10v5", dict(l=2.0, vgs=1.2, vds=2.5, vsb=0.0)
    found = kit.find()
    lines = ["drain current at ff", found.lib_line("ff"), ".temp -40", ".option wnflag=1",
             *tables.bias_lines(device, point["vgs"], point["vds"], point["vsb"]),
             f"xp dp gp 0 bp {kit.DEVICES[device]} w={tables.W_UM:g} l={point['l']:g} nf=1",
             ".control", "op", "let drain = -i(vdp)", f"let inner = @m.xp.m{kit.DEVICES[device]}[id]",
             "print drain >> results.txt", "print inner >> results.txt", ".endc", ".end"]
    simulated = spice.run("\n".join(lines) + "\n", tmp_path / "run", expect=["drain", "inner"], name="devices")
    expected = row(built("ff_cold", device), **point)["id"]
    assert abs(simulated["drain"]) == pytest.approx(expected, rel=0.002)
    assert abs(simulated["inner"]) < 0.98 * expected
