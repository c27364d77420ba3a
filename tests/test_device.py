import pathlib

import numpy as np
import pytest

from tetra_sizer import device, tables
from tetra_sizer.lookup import Lookup, OutsideTable

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "tables" / "tt_nfet_excerpt.csv"


@pytest.fixture(scope="module")
def table():
    return Lookup(tables.read_table(CASE))


def _row(table, l, vgs, vds, vsb):
    data = table.table.data
    chosen = data[np.isclose(data["l"], l) & np.isclose(data["vgs"], vgs) & np.isclose(data["vds"], vds)
                  & np.isclose(data["vsb"], vsb)]
    assert len(chosen) == 1
    return chosen.iloc[0]


def test_grid_points_are_the_table_values(table):
    l, vds, vsb = table.l[0], table.vds[-1], table.vsb[0]
    curves = device.Curves(table, l)
    vgs = table.vgs[len(table.vgs) // 2]
    row = _row(table, l, vgs, vds, vsb)
    width = float(table.table.meta["w_um"])
    found = curves.at(["id", "gm", "vdsat"], vgs, vds, vsb)
    assert found["id"] == pytest.approx(row["id"] / width, rel=1e-6)
    assert found["gm"] == pytest.approx(row["gm"] / width, rel=1e-6)
    assert found["vdsat"] == pytest.approx(row["vdsat"], abs=1e-9)


def test_vgs_at_inverts_at(table):
    curves = device.Curves(table, table.l[0])
    vds = table.vds[-1]
    vgs = np.array([0.6, 0.9, 1.4])
    density = curves.at(["id"], vgs, vds, 0.0)["id"]
    assert curves.vgs_at(density, vds, 0.0) == pytest.approx(vgs, abs=2e-3)


def test_current_falls_linearly_below_the_first_vds(table):
    curves = device.Curves(table, table.l[0])
    first = table.vds[0]
    full = curves.at(["id"], 1.5, first, 0.0)["id"]
    half = curves.at(["id"], 1.5, first / 2, 0.0)["id"]
    assert half == pytest.approx(full / 2, rel=1e-9)
    assert curves.at(["id"], 1.5, 0.0, 0.0)["id"] == 0


@pytest.mark.parametrize("vgs, vds, vsb", [(3.4, 1.0, 0.0), (1.0, -0.01, 0.0), (1.0, 1.0, -0.1),
                                           (np.nan, 1.0, 0.0), (1.0, 1.0, 9.0)])
def test_outside_the_table_fails(table, vgs, vds, vsb):
    curves = device.Curves(table, table.l[0])
    with pytest.raises(OutsideTable):
        curves.at(["id"], vgs, vds, vsb)


def test_a_density_above_the_sweep_fails(table):
    curves = device.Curves(table, table.l[0])
    with pytest.raises(OutsideTable):
        curves.vgs_at(1.0, 1.0, 0.0)


def test_bisect_finds_a_falling_root_in_either_half():
    roots = device.bisect(lambda x: np.array([0.3, 0.8]) - x, np.zeros(2), np.ones(2))
    assert roots == pytest.approx([0.3, 0.8], abs=1e-5)
