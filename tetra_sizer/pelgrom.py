import math
import shutil
import tomllib
from pathlib import Path

import numpy as np

from tetra_sizer import kit as kits
from tetra_sizer import spice, tables
from tetra_sizer.corners import Corner
from tetra_sizer.emit import write_atomic

DEFAULT_OUT = tables.DEFAULT_OUT / "pelgrom.toml"

CORNER = Corner(name="tt", process="tt", temp=27.0)
SEED = 7
SAMPLES = 100  # pairs per device and size
CURRENT = 5e-6  # A into each diode
NF = 1

# Size name -> (W, L) in um; both widths stay in the kit's 7 to 15 um bin
SIZES = {
    "w10_l1": (10.0, 1.0),
    "w10_l4": (10.0, 4.0),
}

# Relative standard error of a sample sigma from a normal population
SIGMA_ERROR = 1 / math.sqrt(2 * (SAMPLES - 1))


class PelgromError(Exception):
    pass


# DECK

def result_names(device, size):
    return [f"dvgs_{tables.tag(device)}_{size}_{pair:03d}" for pair in range(SAMPLES)]


def deck(kit, subcircuits=None):
    """Diode pairs of both devices at both sizes in one deck; returns the text and the result names."""
    subcircuits = subcircuits or kits.DEVICES
    lines = [
        f"tetra-sizer pelgrom pairs, corner {CORNER.name}",
        kit.lib_line(CORNER.process, mismatch=True),
        f".temp {CORNER.temp:g}",
        ".option wnflag=1",
        # ngspice 45 seeds again from its process id after reading .spiceinit, so a
        # 'set rndseed' there does not fix the draws. The option seeds just before the
        # parameters of the deck are evaluated.
        f".option seed={SEED}",
    ]

    names = []
    for device, subcircuit in subcircuits.items():
        nfet = tables.POLARITY[device] > 0
        for size, (width, length) in SIZES.items():
            lines += ["", f"* {device.upper()} W/L = {width:g}/{length:g}"]
            for name in result_names(device, size):
                for side in ("a", "b"):
                    node = f"{name}_{side}"
                    # The pfet diode sits below its grounded source, so its current is drawn out of the node
                    source = f"i{node} 0 {node}" if nfet else f"i{node} {node} 0"
                    lines.append(f"{source} {CURRENT:g}")
                    lines.append(f"x{node} {node} {node} 0 0 {subcircuit} w={width:g} l={length:g} nf={NF}")
            names += result_names(device, size)

    lines += ["", ".control", "set noaskquit", "set numdgt=7", "op"]
    for name in names:
        lines.append(f"let {name} = v({name}_a) - v({name}_b)")
        lines.append(f"print {name} >> {spice.RESULTS}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


# FIGURES

def pair_avt(sigma, area):
    return sigma * math.sqrt(area)


def fit_avt(sigmas, areas):
    """AVT of sigma = AVT / sqrt(area) through the origin, by least squares."""
    x = 1 / np.sqrt(np.asarray(areas, dtype=float))
    y = np.asarray(sigmas, dtype=float)
    return float(np.dot(x, y) / np.dot(x, x))


def figures(values, subcircuits=None):
    """Sigma and AVT per device and size from the results of the deck (in V)."""
    subcircuits = subcircuits or kits.DEVICES
    result = {}
    for device in subcircuits:
        sizes = {}
        for size, (width, length) in SIZES.items():
            differences = np.array([values[name] for name in result_names(device, size)]) * 1e3
            sigma = float(np.std(differences, ddof=1))
            sizes[size] = {"w_um": width, "l_um": length, "sigma_mv": sigma,
                           "avt_mv_um": pair_avt(sigma, width * length)}
        fitted = fit_avt([entry["sigma_mv"] for entry in sizes.values()],
                         [width * length for width, length in SIZES.values()])
        result[device] = {"avt_mv_um": fitted, **sizes}
    return result


# FILE

def _number(value):
    return f"{value:.4f}"


def toml_text(kit_name, device_figures, subcircuits=None):
    subcircuits = subcircuits or kits.DEVICES
    lines = [
        f"# written by tetra_sizer.pelgrom: kit {kit_name}, corner {CORNER.name} "
        f"(process {CORNER.process}, {CORNER.temp:g} C), seed {SEED}, {SAMPLES} samples, {CURRENT * 1e6:g} uA",
        f'kit = "{kit_name}"',
        f'corner = "{CORNER.name}"',
        f'process = "{CORNER.process}"',
        f"temp = {CORNER.temp:.1f}",
        f"seed = {SEED}",
        f"samples = {SAMPLES}",
        f"current_ua = {CURRENT * 1e6:.1f}",
        f"sigma_relative_error = {SIGMA_ERROR:.4f}  # 1/sqrt(2(N-1)) for N = {SAMPLES} samples",
    ]
    for device, entry in device_figures.items():
        lines += ["", f"[{device}]", f'device = "{subcircuits[device]}"',
                  f"avt_mv_um = {_number(entry['avt_mv_um'])}  # fitted over both sizes"]
        for size in SIZES:
            sized = entry[size]
            lines += ["", f"[{device}.{size}]"]
            lines += [f"w_um = {sized['w_um']:.1f}", f"l_um = {sized['l_um']:.1f}",
                      f"sigma_mv = {_number(sized['sigma_mv'])}",
                      f"avt_mv_um = {_number(sized['avt_mv_um'])}"]
    return "\n".join(lines) + "\n"


def _positive(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise PelgromError(f"{where} is not a number")
    if not math.isfinite(value) or value <= 0:
        raise PelgromError(f"{where} is {value}, not a positive number")
    return float(value)


def parse(text, label="pelgrom.toml", devices=None):
    """The figures of a file written by run, checked for every key and a positive value in each."""
    devices = devices or kits.DEVICES
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise PelgromError(f"{label}: garbled ({error})") from None

    for key in ("kit", "corner", "process"):
        if not isinstance(data.get(key), str):
            raise PelgromError(f"{label}: no {key}")
    if "temp" not in data:
        raise PelgromError(f"{label}: no temp")

    # The run's own kit and corner, with the temperature as written
    expected = {"kit": kits.KIT, "corner": CORNER.name, "process": CORNER.process,
                "temp": float(f"{CORNER.temp:.1f}")}
    for key, wanted in expected.items():
        if isinstance(data[key], bool) or data[key] != wanted:
            raise PelgromError(f"{label}: {key} is {data[key]!r}, expected {wanted!r}")
    for key in ("seed", "samples", "current_ua", "sigma_relative_error"):
        if key not in data:
            raise PelgromError(f"{label}: no {key}")
        _positive(data[key], f"{label}: {key}")

    for device in devices:
        entry = data.get(device)
        if not isinstance(entry, dict):
            raise PelgromError(f"{label}: no [{device}]")
        if entry.get("device") != devices[device]:
            raise PelgromError(f"{label}: [{device}] device is {entry.get('device')!r}, expected {devices[device]!r}")
        if "avt_mv_um" not in entry:
            raise PelgromError(f"{label}: [{device}] has no avt_mv_um")
        _positive(entry["avt_mv_um"], f"{label}: [{device}] avt_mv_um")
        for size in SIZES:
            sized = entry.get(size)
            if not isinstance(sized, dict):
                raise PelgromError(f"{label}: no [{device}.{size}]")
            for key in ("w_um", "l_um", "sigma_mv", "avt_mv_um"):
                if key not in sized:
                    raise PelgromError(f"{label}: [{device}.{size}] has no {key}")
                _positive(sized[key], f"{label}: [{device}.{size}] {key}")
    return data


def read(path=DEFAULT_OUT, devices=None):
    path = Path(path)
    try:
        content = path.read_text()
    except OSError as error:
        raise PelgromError(f"{path}: cannot read ({error.strerror or error})") from None
    return parse(content, str(path), devices)


# RUN

def run(kit, out_path=DEFAULT_OUT, run_folder=None, subcircuits=None):
    """Simulate the pairs and write out_path; on failure no file is left at out_path."""
    out_path = Path(out_path)
    run_folder = Path(run_folder) if run_folder else out_path.parent / "run" / "pelgrom"
    out_path.unlink(missing_ok=True)
    shutil.rmtree(run_folder, ignore_errors=True)

    try:
        deck_text, names = deck(kit, subcircuits)
        values = spice.run(deck_text, run_folder, expect=names, name="pelgrom")
    except (spice.SpiceError, kits.KitError) as error:
        raise PelgromError(f"pelgrom: {error}") from None

    # Checked before writing so that a run without mismatch leaves no file
    content = toml_text(kit.name, figures(values, subcircuits), subcircuits)
    data = parse(content, str(out_path), subcircuits)
    write_atomic(out_path, content)
    return data
