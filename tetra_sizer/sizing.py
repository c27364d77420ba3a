import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from tetra_sizer import passives

DEFAULT_PATH = Path("design/r2r_opamp/sizing.toml")

PAIR_DEVICES = {
    "pair_n": "sky130_fd_pr__nfet_g5v0d10v5",
    "pair_p": "sky130_fd_pr__pfet_g5v0d10v5",
}
WELL_NETS = ("tail", "vdd")

# Corners of the sizes that the pair generator draws, built as cells of their own
RANGE_PATH = Path("layout/pair_range.toml")
RANGE_ENTRIES = {
    "pair_n_min": PAIR_DEVICES["pair_n"],
    "pair_n_max": PAIR_DEVICES["pair_n"],
    "pair_p_min": PAIR_DEVICES["pair_p"],
    "pair_p_max": PAIR_DEVICES["pair_p"],
}
SOURCE_KEYS = ("spec", "tables")
SOURCE_EXTRA = ("limits", "study", "trial", "seed", "trials", "tables_digest")
DIGEST = re.compile(r"[0-9a-f]{64}")  # sha256 in hex, as tables.digest writes it
# Sections of a generated sizing that the pair cells do not read
DESIGN_SECTION = "design"
DEVICE_SECTION = "devices"
COMPENSATION_SECTION = "compensation"
COMPENSATION_KEYS = ("cap_device", "cap_w", "cap_l", "res_device", "res_l")
SHIFT_SECTION = "shift"
SHIFT_KEYS = ("res_device", "res_l")
GROUP_KEYS = ("count", "role")


class SizingError(Exception):
    pass


@dataclass(frozen=True)
class Pair:
    name: str
    device: str
    w: float  # um, width of one device
    l: float  # um
    nf: int
    units: int  # devices on each side of the pair
    well: str | None = None  # pfet entries only


# FIELD CHECKS

def _number(where, entry, key):
    value = entry[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizingError(f"{where} '{key}' must be a number, not {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise SizingError(f"{where} '{key}' must be positive, not {value!r}")
    return float(value)


def _count(where, entry, key):
    value = entry[key]
    if isinstance(value, bool) or not isinstance(value, int):
        raise SizingError(f"{where} '{key}' must be an integer, not {value!r}")
    if value < 1:
        raise SizingError(f"{where} '{key}' must be at least 1, not {value!r}")
    return value


def _keys(where, entry, required, optional=()):
    for key in required:
        if key not in entry:
            raise SizingError(f"{where} lacks '{key}'")
    for key in entry:
        if key not in required and key not in optional:
            raise SizingError(f"{where} has unknown key '{key}'")


def _needs_well(device):
    return "__pfet_" in device


def _pair(label, name, entry, expected, group=False):
    where = f"{label}: [{name}]"
    if not isinstance(entry, dict):
        raise SizingError(f"{label}: entry '{name}' must be a table, not {entry!r}")

    required = ["device", "w", "l", "nf", "units"]
    if _needs_well(expected) and not group:
        required.append("well")
    _keys(where, entry, required, GROUP_KEYS if group else ())

    device = entry["device"]
    allowed = expected if isinstance(expected, tuple) else (expected,)
    if device not in allowed:
        raise SizingError(f"{where} 'device' must be {' or '.join(allowed)}, not {device!r}")

    well = entry.get("well")
    if well is not None and well not in WELL_NETS:
        raise SizingError(f"{where} 'well' must be \"tail\" or \"vdd\", not {well!r}")

    return Pair(
        name=name,
        device=device,
        w=_number(where, entry, "w"),
        l=_number(where, entry, "l"),
        nf=_count(where, entry, "nf"),
        units=_count(where, entry, "units"),
        well=well,
    )


def _source(label, entry):
    where = f"{label}: [source]"
    if not isinstance(entry, dict):
        raise SizingError(f"{label}: entry 'source' must be a table, not {entry!r}")
    _keys(where, entry, SOURCE_KEYS, SOURCE_EXTRA)
    for key, value in entry.items():
        if key in ("trial", "seed", "trials"):
            if isinstance(value, bool) or not isinstance(value, int):
                raise SizingError(f"{where} '{key}' must be an integer, not {value!r}")
        elif not isinstance(value, str):
            raise SizingError(f"{where} '{key}' must be a string, not {value!r}")
        elif key == "tables_digest" and not DIGEST.fullmatch(value):
            raise SizingError(f"{where} 'tables_digest' must be 64 hex digits, not {value!r}")


# LOADING

def parse(text, label="sizing.toml", entries=PAIR_DEVICES):
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{label}: not valid TOML ({error})") from None

    for name, value in data.items():
        if name in entries:
            continue
        if name == "source":
            _source(label, value)
        elif name in (DESIGN_SECTION, DEVICE_SECTION, COMPENSATION_SECTION, SHIFT_SECTION) and entries is PAIR_DEVICES:
            if not isinstance(value, dict):
                raise SizingError(f"{label}: entry '{name}' must be a table, not {value!r}")
        elif isinstance(value, dict):
            raise SizingError(f"{label}: unknown entry [{name}]")
        else:
            raise SizingError(f"{label}: unknown top-level key '{name}'")

    pairs = {}
    for name, device in entries.items():
        if name not in data:
            raise SizingError(f"{label}: entry [{name}] is missing")
        pairs[name] = _pair(label, name, data[name], device)
    return pairs


def _read(path):
    try:
        return path.read_text(encoding="utf-8")
    except OSError as error:
        raise SizingError(f"{path}: cannot read ({error.strerror or error})") from None
    except UnicodeDecodeError:
        raise SizingError(f"{path}: not UTF-8 text") from None


def load(path=DEFAULT_PATH, entries=PAIR_DEVICES):
    path = Path(path)
    return parse(_read(path), label=str(path), entries=entries)


def source(path=DEFAULT_PATH):
    """The [source] table of a sizing file, after the whole file is checked."""
    path = Path(path)
    text = _read(path)
    parse(text, label=str(path))
    entry = tomllib.loads(text).get("source")
    if entry is None:
        raise SizingError(f"{path}: no [source]")
    return entry


def parse_groups(text, label="sizing.toml"):
    """Every device group of a generated sizing: the pairs and the [devices] entries."""
    groups = dict(parse(text, label))
    data = tomllib.loads(text)
    devices = data.get(DEVICE_SECTION)
    if devices is None:
        raise SizingError(f"{label}: no [{DEVICE_SECTION}] entries")
    for name, entry in devices.items():
        if name in groups:
            raise SizingError(f"{label}: [{DEVICE_SECTION}.{name}] repeats a pair entry")
        groups[name] = _pair(label, f"{DEVICE_SECTION}.{name}", entry, tuple(PAIR_DEVICES.values()), group=True)
    groups.update(_compensation(label, data.get(COMPENSATION_SECTION)))
    groups["res_shift"] = _shift(label, data.get(SHIFT_SECTION))
    return groups


def _shift(label, entry):
    where = f"{label}: [{SHIFT_SECTION}]"
    if not isinstance(entry, dict):
        raise SizingError(f"{where} is missing")
    _keys(where, entry, SHIFT_KEYS)
    if entry["res_device"] != passives.RES_DEVICE:
        raise SizingError(f"{where} 'res_device' must be {passives.RES_DEVICE}, not {entry['res_device']!r}")
    return passives.Resistor("res_shift", entry["res_device"], _number(where, entry, "res_l"))


def _compensation(label, entry):
    where = f"{label}: [{COMPENSATION_SECTION}]"
    if not isinstance(entry, dict):
        raise SizingError(f"{where} is missing")
    _keys(where, entry, COMPENSATION_KEYS)
    for key, expected in (("cap_device", passives.CAP_DEVICE), ("res_device", passives.RES_DEVICE)):
        if entry[key] != expected:
            raise SizingError(f"{where} '{key}' must be {expected}, not {entry[key]!r}")
    return {
        "cap_c": passives.Capacitor("cap_c", entry["cap_device"], _number(where, entry, "cap_w"),
                                    _number(where, entry, "cap_l")),
        "res_z": passives.Resistor("res_z", entry["res_device"], _number(where, entry, "res_l")),
    }


def load_groups(path=DEFAULT_PATH):
    path = Path(path)
    return parse_groups(_read(path), label=str(path))


DESIGN_KEYS = ("ibias_ua", "iref_ua", "ib_ua", "n", "cc_pf", "rz_kohm", "v_extra_v", "i_cascode_ua")


def design(path=DEFAULT_PATH):
    """The [design] figures of a generated sizing: currents in uA, n, Cc, Rz and v_extra."""
    path = Path(path)
    text = _read(path)
    parse(text, label=str(path))
    entry = tomllib.loads(text).get(DESIGN_SECTION)
    where = f"{path}: [{DESIGN_SECTION}]"
    if not isinstance(entry, dict):
        raise SizingError(f"{where} is missing")
    _keys(where, entry, DESIGN_KEYS)
    values = {key: _number(where, entry, key) for key in DESIGN_KEYS if key != "n"}
    values["n"] = _count(where, entry, "n")
    return values
