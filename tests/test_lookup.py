import pathlib

import numpy as np
import pandas as pd
import pytest

from tetra_sizer import tables
from tetra_sizer.lookup import FLOOR_ID_W, Lookup, OutsideTable

ROOT = pathlib.Path(__file__).resolve().parents[1]
EXCERPT = ROOT / "tests" / "cases" / "tables" / "tt_nfet_excerpt.csv"


@pytest.fixture(scope="module")
def nfet():
    return Lookup(tables.read_table(EXCERPT))


def excerpt_row(table, **point):
    data = table.data
    keep = np.ones(len(data), dtype=bool)
    for column, value in point.items():
        keep &= np.isclose(data[column].to_numpy(), value)
    return data[keep].iloc[0]


# GRID POINTS

def test_grid_point_returns_the_table(nfet):
    point = excerpt_row(nfet.table, l=1.01, vgs=1.0, vds=1.65, vsb=0.0)
    at = dict(l=1.01, gm_id=point["gm_id"], vds=1.65, vsb=0.0)
    assert nfet("VGS", **at) == pytest.approx(1.0, abs=1e-6)
    assert nfet("ID_W", **at) == pytest.approx(point["id_w"], rel=1e-6)
    assert nfet("GM_GDS", **at) == pytest.approx(point["gm_gds"], rel=1e-6)
    assert nfet("FT", **at) == pytest.approx(point["ft"], rel=1e-6)
    assert nfet("CGG_W", **at) == pytest.approx(point["cgg"] / 10, rel=1e-6)
    assert nfet("VDSAT", id_w=point["id_w"], l=1.01, vds=1.65, vsb=0.0) == pytest.approx(point["vdsat"], rel=1e-6)


def test_defaults_are_mid_supply_and_no_body_bias(nfet):
    # The excerpt holds VDS of 0.8 and 1.65 V, and 0.8 V is the nearer to half of 1.65 V
    assert nfet("VGS", 1.01, gm_id=10) == nfet("VGS", 1.01, gm_id=10, vds=0.8, vsb=0.0)


def test_width_for_current(nfet):
    density = nfet("ID_W", 2.0, gm_id=12, vsb=2.0)
    assert nfet.width(5e-6, 12, 2.0, vsb=2.0) == pytest.approx(5e-6 / density)
    with pytest.raises(ValueError):
        nfet.width(0.0, 12, 2.0)


def test_body_bias_of_the_top_steps(nfet):
    # The NMOS tail sits near 2 V at the top common-mode steps, so VSB = 2.0 V is looked up
    # on the grid, and body effect raises VGS at the same gm/ID by several hundred mV.
    low, high = nfet("VGS", 2.0, gm_id=10, vsb=0.0), nfet("VGS", 2.0, gm_id=10, vsb=2.0)
    assert high - low > 0.3
    middle = nfet("VGS", 2.0, gm_id=10, vsb=1.0)
    assert low < middle < high
    assert nfet("VGS", 2.0, gm_id=10, vsb=2.2) > high


@pytest.mark.parametrize("vsb, share", [(2.1, 0.25), (2.3, 0.75)])
def test_vsb_between_grid_values_by_hand(nfet, vsb, share):
    # Away from the midpoint the two VSB curves weigh differently, VGS linearly and gm/gds in log
    at = dict(l=1.5, id_w=1e-6, vds=1.2)
    low, high = (nfet("VGS", vsb=grid, **at) for grid in (2.0, 2.4))
    assert high - low > 0.05
    assert nfet("VGS", vsb=vsb, **at) == pytest.approx((1 - share) * low + share * high, abs=1e-9)
    low, high = (nfet("GM_GDS", vsb=grid, **at) for grid in (2.0, 2.4))
    assert nfet("GM_GDS", vsb=vsb, **at) == pytest.approx(low ** (1 - share) * high ** share, rel=1e-9)


def test_interpolation_between_lengths(nfet):
    short, long = nfet("ID_W", 1.01, gm_id=10), nfet("ID_W", 2.0, gm_id=10)
    middle = nfet("ID_W", 1.42, gm_id=10)
    assert long < middle < short


# EDGES

@pytest.mark.parametrize("point", [
    dict(l=1.01), dict(l=2.0), dict(l=1.5, vds=0.8), dict(l=1.5, vds=1.65),
    dict(l=1.5, vsb=0.0), dict(l=1.5, vsb=2.4),
])
def test_just_inside(nfet, point):
    assert nfet("ID_W", gm_id=10, **point) > 0


@pytest.mark.parametrize("point, message", [
    (dict(l=1.009), "L = 1.009 um is outside the table \\(1.01 to 2 um\\)"),
    (dict(l=2.001), "L = 2.001 um is outside"),
    (dict(l=1.5, vds=0.799), "VDS = 0.799 V is outside"),
    (dict(l=1.5, vds=1.651), "VDS = 1.651 V is outside"),
    (dict(l=1.5, vsb=-0.001), "VSB = -0.001 V is outside"),
    (dict(l=1.5, vsb=2.401), "VSB = 2.401 V is outside"),
    (dict(l=-1.0), "L = -1 um is outside"),
    (dict(l=float("nan")), "not a number"),
])
def test_just_outside(nfet, point, message):
    with pytest.raises(OutsideTable, match=message):
        nfet("ID_W", gm_id=10, **point)


def test_gm_id_edges(nfet):
    low, high = nfet.gm_id_range(1.01)
    assert nfet("VGS", 1.01, gm_id=high - 0.01) < nfet("VGS", 1.01, gm_id=low + 0.01)
    for outside in (high + 0.01, low - 0.01):
        with pytest.raises(OutsideTable, match="gm/ID = .* is outside the table"):
            nfet("VGS", 1.01, gm_id=outside)


def test_density_edges(nfet):
    data = nfet.table.data
    curve = data[(data["l"] == 1.01) & (data["vds"] == 1.65) & (data["vsb"] == 0.0)]
    top = curve["id_w"].max()
    assert nfet("VGS", 1.01, id_w=top * 0.999, vds=1.65) < 2.0
    with pytest.raises(OutsideTable, match="ID/W = .* is outside the table"):
        nfet("VGS", 1.01, id_w=top * 1.01, vds=1.65)


def test_bad_requests(nfet):
    with pytest.raises(KeyError, match="no quantity GM_OVER_ID"):
        nfet("GM_OVER_ID", 1.0, gm_id=10)
    with pytest.raises(ValueError, match="exactly one"):
        nfet("VGS", 1.0, gm_id=10, id_w=1e-6)
    with pytest.raises(ValueError, match="exactly one"):
        nfet("VGS", 1.0)


def test_garbled_excerpt_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    lines = EXCERPT.read_text().splitlines(keepends=True)
    (tmp_path / "tt" / "nfet_g5v0d10v5.csv").write_text("".join(lines[:len(lines) // 2]))
    with pytest.raises(tables.TableError, match="whole grid"):
        Lookup.load(tmp_path, "tt", "nfet_g5v0d10v5")


# LEAST AND GREATEST OVER THE CURVES AROUND A POINT

THERMAL = 0.025865


def synthetic(slope_factors, lowest_vgs=0.3):
    """A table of two lengths whose weak-inversion gm/ID is 1/(n UT), n given per length."""
    vgs = np.round(np.arange(lowest_vgs, 2.001, 0.025), 4)
    frames = []
    for length, slope_factor in zip((1.0, 2.0), slope_factors):
        # EKV drain current, with its exact derivative
        argument = (vgs - 0.8) / (2 * slope_factor * THERMAL)
        log_term = np.log1p(np.exp(argument))
        current = 1e-2 / length * log_term ** 2
        gm = 1e-2 / length * 2 * log_term / (1 + np.exp(-argument)) / (2 * slope_factor * THERMAL)
        count = len(vgs)
        frame = pd.DataFrame({
            "l": length, "vgs": vgs, "vds": 1.65, "vsb": 0.0, "id": current, "gm": gm, "gds": gm / 100,
            "gmbs": gm * 0.4, "cgg": np.full(count, 1e-14), "cgs": np.full(count, 7e-15),
            "cgd": np.full(count, 2e-15), "vth": np.full(count, 0.8), "vdsat": np.full(count, 0.1)})
        frame["gm_id"] = frame["gm"] / frame["id"]
        frame["gm_gds"] = 100.0
        frame["ft"] = frame["gm"] / (2 * np.pi * frame["cgg"])
        frame["id_w"] = frame["id"] / 10
        frames.append(frame[list(tables.COLUMNS)])
    meta = {"kit": "sky130A", "corner": "tt", "device": "synthetic", "w_um": 10, "nf": 1}
    return tables.Table(path=pathlib.Path("synthetic"), meta=meta, data=pd.concat(frames, ignore_index=True))


def tops_and_ends(lookup):
    data = lookup.table.data
    curves = [data[data["l"] == length]["gm_id"] for length in (1.0, 2.0)]
    return [curve.max() for curve in curves], [curve.iloc[-1] for curve in curves]


@pytest.mark.parametrize("slope_factors", [(1.3, 1.5), (1.5, 1.3)])
def test_greatest_gm_id_follows_the_peaks(slope_factors):
    lookup = Lookup(synthetic(slope_factors))
    peaks = [1 / (factor * THERMAL) for factor in slope_factors]
    tops, _ = tops_and_ends(lookup)
    assert lookup.gm_id_range(1.0)[1] == pytest.approx(peaks[0], rel=0.02)
    assert lookup.gm_id_range(2.0)[1] == pytest.approx(peaks[1], rel=0.02)

    # Between the lengths the highest gm/ID is the peaks' interpolation in log L
    share = np.log(1.5) / np.log(2.0)
    high = lookup.gm_id_range(1.5)[1]
    assert high == pytest.approx(tops[0] + share * (tops[1] - tops[0]), rel=1e-9)
    assert lookup("VGS", 1.5, gm_id=high - 0.01) > 0
    with pytest.raises(OutsideTable):
        lookup("VGS", 1.5, gm_id=high + 0.01)


@pytest.mark.parametrize("slope_factors", [(1.3, 1.5), (1.5, 1.3)])
def test_least_gm_id_is_the_greatest_scaled_end(slope_factors):
    lookup = Lookup(synthetic(slope_factors))
    tops, ends = tops_and_ends(lookup)
    high = lookup.gm_id_range(1.5)[1]
    scaled = [end * high / top for end, top in zip(ends, tops)]
    low, _ = lookup.gm_id_range(1.5)
    assert low == pytest.approx(max(scaled), rel=1e-9)
    assert lookup("VGS", 1.5, gm_id=low + 0.01) > 0
    with pytest.raises(OutsideTable):
        lookup("VGS", 1.5, gm_id=min(scaled) + (max(scaled) - min(scaled)) / 2)


def test_inversion_level_is_kept_between_lengths():
    # With slope factors of 1.3 and 1.5 the EKV curves of both lengths reach a gm/ID
    # at the same share of their peak at the same inversion level, so the density
    # between them is the interpolation of two curves at one inversion level.
    lookup = Lookup(synthetic((1.3, 1.5)))
    tops, _ = tops_and_ends(lookup)
    high = lookup.gm_id_range(1.5)[1]
    share = 0.8
    at_short = lookup("ID_W", 1.0, gm_id=share * tops[0])
    at_long = lookup("ID_W", 2.0, gm_id=share * tops[1])
    middle = lookup("ID_W", 1.5, gm_id=share * high)
    assert min(at_short, at_long) < middle < max(at_short, at_long)


def test_curves_end_at_the_density_floor():
    # From 0 V the EKV gm/ID rises on toward 1/(n UT) while the density falls to 1e-14 A/um
    lookup = Lookup(synthetic((1.3, 1.5), lowest_vgs=0.0))
    data = lookup.table.data
    curve = data[data["l"] == 1.0]
    assert (curve["gm_id"].diff().dropna() < 0).all()
    kept = curve[curve["id_w"] >= FLOOR_ID_W]
    below = curve[curve["id_w"] < FLOOR_ID_W]
    assert len(kept) > 10 and len(below) > 10

    assert lookup.gm_id_range(1.0)[1] == pytest.approx(kept["gm_id"].max(), rel=1e-12)
    assert lookup("VGS", 1.0, id_w=kept["id_w"].min()) == pytest.approx(kept["vgs"].min(), abs=1e-9)
    with pytest.raises(OutsideTable, match="ID/W = .* is outside the table"):
        lookup("VGS", 1.0, id_w=below["id_w"].max())
    with pytest.raises(OutsideTable, match="gm/ID = .* is outside the table"):
        lookup("VGS", 1.0, gm_id=below["gm_id"].min())


def test_model_bins_keep_apart():
    table = synthetic((1.3, 1.5))
    table.meta["l_bins"] = "1, 2"
    lookup = Lookup(table)
    with pytest.raises(OutsideTable, match="L = 1.5 um lies between two model bins"):
        lookup("ID_W", 1.5, gm_id=10)
    assert lookup("ID_W", 2.0, gm_id=10) > 0


@pytest.mark.parametrize("text", ["1 3, 2", "1", "2, 1", "1 x, 2"])
def test_bad_model_bins(text):
    table = synthetic((1.3, 1.5))
    table.meta["l_bins"] = text
    with pytest.raises(OutsideTable, match="l_bins"):
        Lookup(table)
