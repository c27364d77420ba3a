import os
import shutil
import subprocess
from pathlib import Path

import numpy as np

from tetra_sizer import corners, tables
from tetra_sizer import kit as kits

DEFAULT_PNG = tables.DEFAULT_OUT / "tt_gm_id.png"

CORNER = "tt"
VDS = 1.65  # V, magnitude for the pfet
VSB = 0.0  # V
ID_W_MIN = 1e-12  # A/um, lowest current density plotted
FT_MIN_GHZ = 1e-4  # bottom of the fT axis
SIZE = (1200, 900)  # pixels

PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"
SCRIPT = "tt_gm_id.gp"
LOG = "gnuplot.log"


class PlotError(Exception):
    pass


# DATA FILES

def curves(table):
    """L -> rows of (ID/W, gm/ID, fT in GHz) at VDS and VSB, above ID_W_MIN."""
    data = table.data
    chosen = data[np.isclose(data["vds"], VDS) & np.isclose(data["vsb"], VSB) & (data["id_w"] > ID_W_MIN)]
    if chosen.empty:
        raise PlotError(f"{table.path}: no point at VDS = {VDS:g} V and VSB = {VSB:g} V above {ID_W_MIN:g} A/um")

    result = {}
    for length in sorted(data["l"].unique()):
        rows = chosen[chosen["l"] == length].sort_values("vgs")
        if rows.empty:
            raise PlotError(f"{table.path}: no point at L = {length:g} um above {ID_W_MIN:g} A/um")
        result[float(length)] = np.column_stack([rows["id_w"], rows["gm_id"], rows["ft"] / 1e9])
    return result


def write_data(path, device_curves):
    """One block per L, two blank lines apart, for gnuplot's index."""
    blocks = []
    for length, rows in device_curves.items():
        lines = [f"# L = {length:g} um", "# id_w_a_um gm_id_1_v ft_ghz"]
        lines += [" ".join(f"{value:.6e}" for value in row) for row in rows]
        blocks.append("\n".join(lines))
    Path(path).write_text("\n\n\n".join(blocks) + "\n")


# SCRIPT

def title(device, table):
    if tables.POLARITY[device] > 0:
        bias = f"VDS = {VDS:g} V, VSB = {VSB:g} V"
    else:
        bias = f"VSD = {VDS:g} V, VBS = {VSB:g} V"
    corner = table.meta["corner"]
    if "temp" in table.meta:
        corner += f" ({table.meta['temp']} C)"
    return f"{table.meta['device']}, {corner}, {bias}"


def _panels(titles, columns):
    """One panel a device, one curve a length, from the data columns given."""
    lines = []
    for device, text in titles.items():
        lines += [
            f'set title "{text}"',
            f'plot for [i=1:words(lengths)] "{device}.dat" index i-1 using {columns} with lines linewidth 2 '
            f'title sprintf("L = %s um", word(lengths, i))',
        ]
    return lines


def script(png_name, titles, lengths):
    words = " ".join(f"{length:g}" for length in lengths)
    lines = [
        f"set terminal png size {SIZE[0]},{SIZE[1]} noenhanced",
        f'set output "{png_name}"',
        f'lengths = "{words}"',
        "set grid",
        "set multiplot layout 2,2",
        "",
        "# GM/ID AGAINST ID/W",
        "set logscale x",
        'set format x "%.0e"',
        'set xlabel "ID/W (A/um)"',
        'set ylabel "gm/ID (1/V)"',
        "set key left bottom",
    ]
    lines += _panels(titles, "1:2")

    lines += [
        "",
        "# FT AGAINST GM/ID",
        "unset logscale x",
        'set format x "%g"',
        "set logscale y",
        'set format y "%g"',
        f"set yrange [{FT_MIN_GHZ:g}:*]",
        'set xlabel "gm/ID (1/V)"',
        'set ylabel "fT (GHz)"',
    ]
    lines += _panels(titles, "2:3")

    lines += ["", "unset multiplot", "set output"]
    return "\n".join(lines) + "\n"


# PLOT

def plot_tt(tables_root=tables.DEFAULT_OUT, png_path=DEFAULT_PNG, work_folder=None, corner=None,
            corner_file=corners.DEFAULT_PATH):
    """gm/ID against ID/W and fT against gm/ID of both devices at corner tt, as one PNG.
    The corner is the tt of corner_file unless given."""
    png_path = Path(png_path)
    work_folder = Path(work_folder) if work_folder else png_path.parent / "plots"
    png_path.unlink(missing_ok=True)
    shutil.rmtree(work_folder, ignore_errors=True)
    try:
        corner = corner or corners.select(corners.load(corner_file), [CORNER])[0]
    except corners.CornerError as error:
        raise PlotError(str(error)) from None

    gnuplot = shutil.which("gnuplot")
    if gnuplot is None:
        raise PlotError("gnuplot is not on PATH")

    device_curves = {}
    titles = {}
    for device in kits.DEVICES:
        try:
            table = tables.read_table(tables.table_path(tables_root, CORNER, device))
            tables.check_header(table, corner, device)
        except tables.TableError as error:
            raise PlotError(str(error)) from None
        device_curves[device] = curves(table)
        titles[device] = title(device, table)

    lengths = list(next(iter(device_curves.values())))
    if any(list(found) != lengths for found in device_curves.values()):
        raise PlotError(f"{tables_root}: the tables of corner {CORNER} have different L values")

    work_folder.mkdir(parents=True)
    for device, found in device_curves.items():
        write_data(work_folder / f"{device}.dat", found)
    (work_folder / SCRIPT).write_text(script(png_path.name, titles, lengths))

    with open(work_folder / LOG, "w") as log:
        completed = subprocess.run([gnuplot, SCRIPT], cwd=work_folder, stdin=subprocess.DEVNULL,
                                   stdout=log, stderr=subprocess.STDOUT)
    if completed.returncode != 0:
        lines = (work_folder / LOG).read_text(errors="replace").strip().splitlines()
        cause = lines[-1].strip() if lines else "no message"
        raise PlotError(f"gnuplot exit status {completed.returncode} ({cause}), see {work_folder / LOG}")

    # gnuplot writes in the work folder and the PNG is moved only when whole
    drawn = work_folder / png_path.name
    if not drawn.is_file():
        raise PlotError(f"gnuplot wrote no {drawn}")
    with open(drawn, "rb") as stream:
        head = stream.read(len(PNG_SIGNATURE))
    if not head:
        raise PlotError(f"{drawn} is empty")
    if head != PNG_SIGNATURE:
        raise PlotError(f"{drawn} is not a PNG")
    png_path.parent.mkdir(parents=True, exist_ok=True)
    os.replace(drawn, png_path)
    return png_path
