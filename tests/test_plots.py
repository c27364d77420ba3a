import math

import numpy as np
import pandas as pd
import pytest

from tetra_sizer import kit as kits
from tetra_sizer import plots, tables

LENGTHS = (0.5, 1.0, 4.0)
VGS = np.round(np.arange(0.0, 3.3001, 0.1), 4)
THERMAL = 0.0259  # V
SLOPE = 1.3
VTH = 0.8  # V


def synthetic_frame():
    """One EKV-like curve per L at VDS = 1.65 V and VSB = 0, with W = 10 um."""
    frames = []
    for length in LENGTHS:
        specific = 2 * SLOPE * 200e-6 * (10 / length) * THERMAL ** 2
        x = (VGS - VTH) / (2 * SLOPE * THERMAL)
        soft = np.log1p(np.exp(x))
        current = specific * soft ** 2
        gm = specific * soft / (1 + np.exp(-x)) / (SLOPE * THERMAL)
        cgg = 1.5e-15 * 10 * length
        frame = pd.DataFrame({
            "l": length, "vgs": VGS, "vds": 1.65, "vsb": 0.0,
            "id": current, "gm": gm, "gds": current / 20, "gmbs": 0.2 * gm,
            "cgg": cgg, "cgs": 0.7 * cgg, "cgd": 0.1 * cgg, "vth": VTH, "vdsat": 0.1 + 0.5 * VGS,
        })
        frame["gm_id"] = frame["gm"] / frame["id"]
        frame["gm_gds"] = frame["gm"] / frame["gds"]
        frame["ft"] = frame["gm"] / (2 * math.pi * frame["cgg"])
        frame["id_w"] = frame["id"] / 10
        frames.append(frame)
    return pd.concat(frames, ignore_index=True)[list(tables.COLUMNS)]


def write_tables(root, devices=tuple(kits.DEVICES)):
    (root / "tt").mkdir(parents=True, exist_ok=True)
    for device in devices:
        meta = {"kit": "sky130A", "corner": "tt", "process": "tt", "temp": "27", "device": kits.DEVICES[device],
                "w_um": "10", "nf": 1}
        tables.write_table(tables.table_path(root, "tt", device), synthetic_frame(), meta)


def fake_gnuplot(folder, body):
    folder.mkdir()
    program = folder / "gnuplot"
    program.write_text(f"#!/bin/sh\n{body}\n")
    program.chmod(0o755)
    return folder


def test_png_written(tmp_path):
    write_tables(tmp_path / "tables")
    png = tmp_path / "out" / "tt_gm_id.png"
    assert plots.plot_tt(tmp_path / "tables", png) == png
    assert png.read_bytes().startswith(b"\x89PNG\r\n\x1a\n")

    work = tmp_path / "out" / "plots"
    script = (work / plots.SCRIPT).read_text()
    assert "set terminal png size 1200,900" in script
    assert 'lengths = "0.5 1 4"' in script
    for device in kits.DEVICES:
        rows = np.loadtxt(work / f"{device}.dat")
        assert rows[:, 0].min() > plots.ID_W_MIN
        assert f"{kits.DEVICES[device]}, tt (27 C)" in script


def test_missing_table(tmp_path):
    write_tables(tmp_path, devices=("nfet_g5v0d10v5",))
    png = tmp_path / "tt_gm_id.png"
    png.write_bytes(b"old picture")
    with pytest.raises(plots.PlotError, match="pfet_g5v0d10v5.csv"):
        plots.plot_tt(tmp_path, png)
    assert not png.exists()


def test_table_of_another_corner(tmp_path):
    write_tables(tmp_path)
    path = tables.table_path(tmp_path, "tt", "pfet_g5v0d10v5")
    path.write_text(path.read_text().replace("# temp = 27\n", "# temp = 125\n"))
    with pytest.raises(plots.PlotError, match=f"^{path}: header temp is 125, expected 27"):
        plots.plot_tt(tmp_path, tmp_path / "tt_gm_id.png")


def test_missing_gnuplot(tmp_path, monkeypatch):
    write_tables(tmp_path)
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(plots.PlotError, match="gnuplot is not on PATH"):
        plots.plot_tt(tmp_path, tmp_path / "tt_gm_id.png")


@pytest.mark.parametrize("body, message", [
    ("echo 'line 3: bad plot' >&2\nexit 3", r"exit status 3 \(line 3: bad plot\)"),
    ("exit 0", "gnuplot wrote no"),
    (": > tt_gm_id.png", "is empty"),
    ("echo text > tt_gm_id.png", "is not a PNG"),
])
def test_gnuplot_failure(tmp_path, monkeypatch, body, message):
    write_tables(tmp_path)
    monkeypatch.setenv("PATH", str(fake_gnuplot(tmp_path / "bin", body)))
    png = tmp_path / "tt_gm_id.png"
    with pytest.raises(plots.PlotError, match=message):
        plots.plot_tt(tmp_path, png)
    assert not png.exists()
