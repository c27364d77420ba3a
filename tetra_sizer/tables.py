import hashlib
import math
import multiprocessing
import os
import shutil
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas as pd

from tetra_sizer import kit as kits
from tetra_sizer import spice

DEFAULT_OUT = Path("build/tables")

# GRID
# The kit's model bins in L run over (0.5, 0.6], (0.6, 0.8], (0.8, 1], (1, 2], (2, 4] and
# (4, 8], with a jump in the device at each edge. Both ends of every bin are in the grid,
# so any L on the 10 nm drawing grid is interpolated between curves of its own bin.
L_BINS = ((0.5, 0.6), (0.61, 0.8), (0.81, 1.0), (1.01, 1.5, 2.0), (2.01, 3.0, 4.0), (4.01, 6.0, 8.0))
L_UM = tuple(length for group in L_BINS for length in group)
VGS_STEP = 0.025
VGS_MAX = 3.3
VGS = tuple(round(VGS_STEP * step, 4) for step in range(round(VGS_MAX / VGS_STEP) + 1))
# Dense below 1.2 V, where cascodes and mirrors sit a little above VDSAT and gds
# changes fastest
VDS = (0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.2, 1.65, 2.5, 3.3)
VSB = (0.0, 0.4, 0.8, 1.2, 1.6, 2.0, 2.4)
W_UM = 10.0
NF = 1

# Operating-point values saved from the kit's inner BSIM4 device
SAVED = ("id", "isub", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cgso", "cgdo", "cgbo", "vth", "vdsat")
AXES = ("l", "vgs", "vds", "vsb")
VALUES = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "vth", "vdsat")
DERIVED = ("gm_id", "gm_gds", "ft", "id_w")
COLUMNS = AXES + VALUES + DERIVED

# Table name -> sign of the swept voltages; a pfet is swept with its source at 0 V
POLARITY = {"nfet_g5v0d10v5": 1, "pfet_g5v0d10v5": -1}


def tag(device):
    """Node and instance letter of a device in the decks: n or p."""
    return "n" if POLARITY[device] > 0 else "p"


class TableError(Exception):
    pass


@dataclass(frozen=True)
class Table:
    path: Path
    meta: dict
    data: pd.DataFrame


# DECK

def _inner(instance, subcircuit):
    return f"m.{instance}.m{subcircuit}"


def _instances(device):
    return [f"x{tag(device)}{index}" for index in range(len(L_UM))]


def _saved_vectors(device, subcircuit):
    return [f"@{_inner(instance, subcircuit)}[{name}]" for instance in _instances(device) for name in SAVED]


def bias_lines(device, vgs=0.0, vds=0.0, vsb=0.0):
    """Gate, drain and bulk sources of the device's nodes (gn, dn, bn or gp, dp, bp),
    the source at 0 V, from magnitudes."""
    sign = POLARITY[device]
    letter = tag(device)
    volts = [value + 0.0 for value in (sign * vgs, sign * vds, -sign * vsb)]  # no "-0" in the deck
    return [f"vg{letter} g{letter} 0 {volts[0]:g}", f"vd{letter} d{letter} 0 {volts[1]:g}",
            f"vb{letter} b{letter} 0 {volts[2]:g}"]


def sweep_file(device, vds_index, vsb_index):
    return f"{device}_d{vds_index}_b{vsb_index}.txt"


def deck(kit, corner, subcircuits=None):
    """One deck for both devices at one corner: every L side by side, VGS swept by dc."""
    subcircuits = subcircuits or kits.DEVICES
    lines = [
        f"tetra-sizer device tables, corner {corner.name}",
        kit.lib_line(corner.process),
        f".temp {corner.temp:g}",
        # Model bins picked by W/nf, as in the kit's testbenches and our benches
        ".option wnflag=1",
    ]

    for device, subcircuit in subcircuits.items():
        letter = tag(device)
        lines += ["", f"* {device.upper()}", *bias_lines(device)]
        for instance, length in zip(_instances(device), L_UM):
            lines.append(f"{instance} d{letter} g{letter} 0 b{letter} {subcircuit} w={W_UM:g} l={length:g} nf={NF}")

    lines += ["", ".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
    saved = [vector for device, subcircuit in subcircuits.items() for vector in _saved_vectors(device, subcircuit)]
    lines.append("save " + " ".join(saved))

    sweeps = 0
    for device, subcircuit in subcircuits.items():
        sign = POLARITY[device]
        letter = tag(device)
        vectors = " ".join(_saved_vectors(device, subcircuit))
        for vsb_index, vsb in enumerate(VSB):
            lines.append(f"alter vb{letter} dc = {-sign * vsb:g}")
            for vds_index, vds in enumerate(VDS):
                lines.append(f"alter vd{letter} dc = {sign * vds:g}")
                lines.append(f"dc vg{letter} 0 {sign * VGS_MAX:g} {sign * VGS_STEP:g}")
                lines.append(f"wrdata {sweep_file(device, vds_index, vsb_index)} {vectors}")
                lines.append("destroy all")
                sweeps += 1
    lines += [f'echo "sweeps = {sweeps}" >> {spice.RESULTS}', ".endc", ".end"]
    return "\n".join(lines) + "\n", sweeps


# SWEEP FILES TO TABLES

def _read_sweep(path, header):
    try:
        with open(path) as stream:
            names = stream.readline().split()
            rows = np.loadtxt(stream, ndmin=2)
    except OSError:
        raise TableError(f"{path}: missing") from None
    except ValueError as error:
        raise TableError(f"{path}: unparsed line ({error})") from None

    if names != ["v-sweep"] + header:
        raise TableError(f"{path}: unexpected columns")
    if rows.shape != (len(VGS), len(header) + 1):
        raise TableError(f"{path}: {rows.shape[0]} rows of {rows.shape[1]} columns, expected "
                         f"{len(VGS)} of {len(header) + 1}")
    if not np.all(np.isfinite(rows)):
        raise TableError(f"{path}: a value is not finite")
    return rows


def device_frame(folder, device, subcircuit):
    """The table of one device from the sweep files of one corner run."""
    sign = POLARITY[device]
    header = _saved_vectors(device, subcircuit)
    blocks = []
    for vsb_index, vsb in enumerate(VSB):
        for vds_index, vds in enumerate(VDS):
            rows = _read_sweep(Path(folder) / sweep_file(device, vds_index, vsb_index), header)
            vgs = sign * rows[:, 0]
            if not np.allclose(vgs, VGS, atol=1e-6):
                raise TableError(f"{folder}: the VGS sweep of {device} is not the grid")
            for index, length in enumerate(L_UM):
                raw = dict(zip(SAVED, rows[:, 1 + index * len(SAVED):1 + (index + 1) * len(SAVED)].T))
                blocks.append(_derive(raw, length, vds, vsb))

    frame = pd.concat(blocks, ignore_index=True)
    frame = frame.sort_values(["l", "vsb", "vds", "vgs"], kind="stable").reset_index(drop=True)
    return frame[list(COLUMNS)]


def _derive(raw, length, vds, vsb):
    # The op values cgg, cgs and cgd of BSIM4 leave out the overlap capacitances,
    # which are a quarter of the gate capacitance at short L, so they are added here.
    cgg = raw["cgg"] + raw["cgso"] + raw["cgdo"] + raw["cgbo"]
    cgs = -raw["cgs"] + raw["cgso"]
    cgd = -raw["cgd"] + raw["cgdo"]
    count = len(raw["id"])
    frame = pd.DataFrame({
        "l": np.full(count, length),
        "vgs": np.array(VGS),
        "vds": np.full(count, vds),
        "vsb": np.full(count, vsb),
        # The drain carries the impact-ionisation current too. At ff it adds about 5% to a PMOS
        # source of L = 2 um at 1.9 V VSD, which BSIM4's id leaves out.
        "id": raw["id"] + raw["isub"],
        "gm": raw["gm"],
        "gds": raw["gds"],
        "gmbs": raw["gmbs"],
        "cgg": cgg,
        "cgs": cgs,
        "cgd": cgd,
        "vth": raw["vth"],
        "vdsat": raw["vdsat"],
    })
    frame["gm_id"] = frame["gm"] / frame["id"]
    frame["gm_gds"] = frame["gm"] / frame["gds"]
    frame["ft"] = frame["gm"] / (2 * math.pi * frame["cgg"])
    frame["id_w"] = frame["id"] / W_UM
    return frame


# CSV

def _meta_lines(meta):
    return "".join(f"# {key} = {value}\n" for key, value in meta.items())


def write_table(path, frame, meta):
    path = Path(path)
    with open(path, "w") as stream:
        stream.write(_meta_lines(meta))
        frame.to_csv(stream, index=False, float_format="%.7e")


def read_table(path):
    """A table written by write_table, checked for a whole grid of finite numbers."""
    path = Path(path)
    meta = {}
    try:
        with open(path) as stream:
            for line in stream:
                if not line.startswith("#"):
                    break
                key, _, value = line[1:].partition("=")
                if not _:
                    raise TableError(f"{path}: unparsed header line {line.strip()!r}")
                meta[key.strip()] = value.strip()
            data = pd.read_csv(path, comment="#", dtype=float)
    except OSError as error:
        raise TableError(f"{path}: cannot read ({error.strerror or error})") from None
    except (ValueError, pd.errors.ParserError, pd.errors.EmptyDataError) as error:
        raise TableError(f"{path}: garbled ({str(error).splitlines()[0]})") from None

    if tuple(data.columns) != COLUMNS:
        raise TableError(f"{path}: columns are not {', '.join(COLUMNS)}")
    for key in ("kit", "corner", "device", "w_um", "nf"):
        if key not in meta:
            raise TableError(f"{path}: header has no {key}")
    values = data.to_numpy()
    if not np.all(np.isfinite(values)):
        raise TableError(f"{path}: a value is not finite")

    axes = [np.unique(data[name].to_numpy()) for name in AXES]
    expected = math.prod(len(axis) for axis in axes)
    if len(data) != expected or data.duplicated(list(AXES)).any():
        raise TableError(f"{path}: {len(data)} rows do not make a whole grid of "
                         f"{' x '.join(str(len(axis)) for axis in axes)}")
    data = data.sort_values(["l", "vsb", "vds", "vgs"], kind="stable").reset_index(drop=True)
    return Table(path=path, meta=meta, data=data)


def table_path(root, corner_name, device):
    return Path(root) / corner_name / f"{device}.csv"


# HEADER AGAINST THE CORNER

def check_header(table, corner, device, kit_name=kits.KIT):
    """Fails naming the file and the field where the header differs from the kit, corner,
    process, temperature or device that the table is loaded for."""
    subcircuit = kits.DEVICES.get(device)
    if subcircuit is None:
        raise TableError(f"{table.path}: no device {device} in the kit (have {', '.join(kits.DEVICES)})")
    expected = {"kit": kit_name, "corner": corner.name, "process": corner.process,
                "temp": f"{corner.temp:g}", "device": subcircuit}
    for field, wanted in expected.items():
        found = table.meta.get(field)
        if found is None:
            raise TableError(f"{table.path}: header has no {field}")
        if field == "temp":
            # Against the temperature as the writer rounds it
            try:
                same = float(found) == float(wanted)
            except ValueError:
                raise TableError(f"{table.path}: the header's temp {found!r} is not a number") from None
        else:
            same = found == wanted
        if not same:
            raise TableError(f"{table.path}: header {field} is {found}, expected {wanted} for {device} at corner "
                             f"{corner.name}")


# DIGEST

MISMATCH_FILE = "pelgrom.toml"  # written beside the corners by tetra_sizer.pelgrom
CHUNK = 1 << 20


def files_digest(named):
    """sha256 over (name, path) pairs in the order given, each file's name and size ahead of its bytes."""
    total = hashlib.sha256()
    for name, path in named:
        with open(path, "rb") as stream:
            size = os.fstat(stream.fileno()).st_size
            total.update(f"{name}\n{size}\n".encode())
            for chunk in iter(lambda: stream.read(CHUNK), b""):
                total.update(chunk)
    return total.hexdigest()


def digest(root, corner_names, devices=tuple(kits.DEVICES)):
    """sha256 over the tables of the corners, by corner name and then device name, and the
    mismatch figures last."""
    root = Path(root)
    paths = [table_path(root, name, device) for name in sorted(corner_names) for device in sorted(devices)]
    paths.append(root / MISMATCH_FILE)
    try:
        return files_digest([(path.relative_to(root).as_posix(), path) for path in paths])
    except OSError as error:
        raise TableError(f"{error.filename}: cannot read ({error.strerror or error})") from None


# ONE CORNER

def build_corner(kit, corner, out=DEFAULT_OUT, subcircuits=None):
    """Simulate one corner and write its tables; on failure no table of the corner is left."""
    subcircuits = subcircuits or kits.DEVICES
    out = Path(out)
    final = out / corner.name
    staging = out / f".{corner.name}.partial"
    run_folder = out / "run" / corner.name
    for folder in (final, staging, run_folder):
        shutil.rmtree(folder, ignore_errors=True)

    try:
        text, sweeps = deck(kit, corner, subcircuits)
        results = spice.run(text, run_folder, expect=["sweeps"], name="tables")
        if results["sweeps"] != sweeps:
            raise TableError(f"{sweeps} sweeps in the deck, {results['sweeps']:g} done")

        staging.mkdir(parents=True)
        for device, subcircuit in subcircuits.items():
            frame = device_frame(run_folder, device, subcircuit)
            meta = {
                "kit": kit.name, "corner": corner.name, "process": corner.process, "temp": f"{corner.temp:g}",
                "device": subcircuit, "w_um": f"{W_UM:g}", "nf": NF, "wnflag": 1,
                "l_bins": ", ".join(" ".join(f"{length:g}" for length in group) for group in L_BINS),
                "signs": "nfet as simulated; pfet vgs, vds, vsb, id and vth as magnitudes",
                "generator": "tetra_sizer.tables",
            }
            write_table(staging / f"{device}.csv", frame, meta)
        staging.rename(final)

        # The sweep files hold the table twice over, so only the deck and the log stay
        for sweep in run_folder.glob("*_d*_b*.txt"):
            sweep.unlink()
    except (spice.SpiceError, TableError, kits.KitError) as error:
        shutil.rmtree(staging, ignore_errors=True)
        raise TableError(f"corner {corner.name}: {error}") from None
    return final


def workers():
    """Cores this process may use, as nproc counts them."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def _build_one(kit, corner, out, subcircuits):
    try:
        build_corner(kit, corner, out, subcircuits)
        return None
    except TableError as error:
        return str(error)


def build(kit, corners, out=DEFAULT_OUT, jobs=None, subcircuits=None, progress=print):
    """Every corner in parallel worker processes; raises naming every corner that failed."""
    jobs = max(1, min(jobs or workers(), len(corners)))
    failures = []

    # Worker processes, because reading the sweeps and writing the CSV holds the GIL
    # about as long as ngspice runs
    with ProcessPoolExecutor(max_workers=jobs, mp_context=multiprocessing.get_context("fork")) as pool:
        running = {pool.submit(_build_one, kit, corner, out, subcircuits): corner for corner in corners}
        for done in as_completed(running):
            failure = done.result()
            if failure:
                failures.append(failure)
                progress(f"tables: {failure}")
            else:
                progress(f"tables: {running[done].name} written")
    if failures:
        raise TableError("; ".join(sorted(failures)))
