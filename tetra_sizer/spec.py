import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from tetra_sizer.kit import PROCESSES

DEFAULT_PATH = Path("spec/r2r_opamp.toml")
TOPOLOGIES = ("r2r",)

DESIGN_KEYS = {
    "ibias_ua": (0.1, 100.0),
    "offset_target_mv": (0.01, 100.0),
    "output_current_margin": (0.0, 0.25),  # the plan's invariant allows 25%
    "pair_balance": (0.0, 1.0),
    "switch_share_max": (0.5, 1.0),
    "switch_sigmas": (3.0, 10.0),  # the sink's margin over the switch current in sigmas, at least 3
    "headroom_target_mv": (100.0, 500.0),  # the search's target, at or above the invariant's 100 mV
    "pm_margin_deg": (0.0, 45.0),  # searched above the phase margin rows
}
SEARCH_KEYS = {"trials": (1, 100000), "seed": (0, 2**32 - 1)}


class SpecError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    cload: float


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str
    vdd: float | None  # None: the corner's own supply
    corners: tuple | None  # None: every corner
    stretch: bool
    statistic: str | None

    def passes(self, value):
        if value is None or not math.isfinite(value):
            return False
        if self.minimum is not None and value < self.minimum:
            return False
        if self.maximum is not None and value > self.maximum:
            return False
        return True

    def shortfall(self, value):
        """How far value misses the limit, as a share of the limit; 0 when it passes."""
        if value is None or not math.isfinite(value):
            return math.inf
        if self.minimum is not None and value < self.minimum:
            return (self.minimum - value) / max(abs(self.minimum), 1e-12)
        if self.maximum is not None and value > self.maximum:
            return (value - self.maximum) / max(abs(self.maximum), 1e-12)
        return 0.0

    @property
    def limit_text(self):
        if self.minimum is not None:
            return f">= {self.minimum:g} {self.unit}"
        return f"<= {self.maximum:g} {self.unit}"


@dataclass(frozen=True)
class Spec:
    path: Path
    topology: str
    limits: Path
    tables: Path
    design: dict
    trials: int
    seed: int
    corners: tuple
    rows: tuple

    @property
    def supplies(self):
        values = {corner.vdd for corner in self.corners}
        values |= {row.vdd for row in self.rows if row.vdd is not None}
        return tuple(sorted(values, reverse=True))

    def conditions(self, row):
        """(corner, vdd) pairs at which a row is judged."""
        chosen = [corner for corner in self.corners if row.corners is None or corner.name in row.corners]
        return [(corner, row.vdd if row.vdd is not None else corner.vdd) for corner in chosen]


def _read(path, what):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text(encoding="utf-8"))
    except OSError as error:
        raise SpecError(f"{path}: cannot read the {what} ({error.strerror or error})") from None
    except UnicodeDecodeError:
        raise SpecError(f"{path}: the {what} is not UTF-8 text") from None
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: the {what} is not valid TOML ({error})") from None


def _number(where, table, key, low=None, high=None, integer=False):
    if key not in table:
        raise SpecError(f"{where} lacks '{key}'")
    value = table[key]
    kinds = (int,) if integer else (int, float)
    if isinstance(value, bool) or not isinstance(value, kinds) or not math.isfinite(value):
        raise SpecError(f"{where} '{key}' must be {'an integer' if integer else 'a number'}, not {value!r}")
    if (low is not None and value < low) or (high is not None and value > high):
        raise SpecError(f"{where} '{key}' = {value!r} is outside {low:g} to {high:g}")
    return value


def _keys(where, table, allowed):
    if not isinstance(table, dict):
        raise SpecError(f"{where} must be a table")
    unknown = sorted(set(table) - set(allowed))
    if unknown:
        raise SpecError(f"{where} has unknown keys {', '.join(unknown)}")


def load_limits(path):
    data = _read(path, "limits file")
    where = str(path)
    corners = []
    for number, entry in enumerate(data.get("corner") or [], start=1):
        label = f"{where}: corner {number}"
        _keys(label, entry, ("name", "process", "vdd", "temp", "params"))
        name = entry.get("name")
        if not isinstance(name, str) or not name:
            raise SpecError(f"{label} has no name")
        if entry.get("process") not in PROCESSES:
            raise SpecError(f"{label} ({name}) has process {entry.get('process')!r}")
        params = entry.get("params") or {}
        corners.append(Corner(name=name, process=entry["process"], temp=float(_number(label, entry, "temp")),
                              vdd=float(_number(label, entry, "vdd", 0.5, 10.0)),
                              cload=float(_number(f"{label} params", params, "cload", 1e-15, 1e-6))))
    if not corners:
        raise SpecError(f"{where}: no [[corner]] entries")

    rows = []
    names = {corner.name for corner in corners}
    for number, entry in enumerate(data.get("spec") or [], start=1):
        label = f"{where}: spec {number}"
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str):
            raise SpecError(f"{label} has no name")
        label = f"{where}: spec {entry['name']}"
        if not isinstance(entry.get("figure"), str) or "." not in entry["figure"]:
            raise SpecError(f"{label} has no figure of the form bench.name")
        if ("min" in entry) == ("max" in entry):
            raise SpecError(f"{label} needs exactly one of min and max")
        minimum = float(_number(label, entry, "min")) if "min" in entry else None
        maximum = float(_number(label, entry, "max")) if "max" in entry else None
        at = entry.get("at") or {}
        if set(at) - {"vdd"}:
            raise SpecError(f"{label} 'at' sets {', '.join(sorted(set(at) - {'vdd'}))}, which the tool can't")
        vdd = float(_number(f"{label} at", at, "vdd", 0.5, 10.0)) if "vdd" in at else None
        chosen = entry.get("corners")
        if chosen is not None:
            unknown = [name for name in chosen if name not in names]
            if unknown:
                raise SpecError(f"{label} names unknown corners {', '.join(unknown)}")
            chosen = tuple(chosen)
        rows.append(Row(name=entry["name"], figure=entry["figure"], minimum=minimum, maximum=maximum,
                        unit=str(entry.get("unit", "")), vdd=vdd, corners=chosen,
                        stretch=bool(entry.get("stretch", False)), statistic=entry.get("statistic")))
    if not rows:
        raise SpecError(f"{where}: no [[spec]] rows")
    return tuple(corners), tuple(rows)


def load(path=DEFAULT_PATH, root=None):
    """The spec file and the limits file it names; paths inside are taken from root (default: the
    current folder)."""
    path = Path(path)
    data = _read(path, "spec file")
    where = str(path)
    _keys(where, data, ("topology", "limits", "tables", "design", "search"))
    for key in ("topology", "limits", "tables"):
        if not isinstance(data.get(key), str):
            raise SpecError(f"{where} lacks '{key}'")
    if data["topology"] not in TOPOLOGIES:
        raise SpecError(f"{where}: topology {data['topology']!r} is not one of {', '.join(TOPOLOGIES)}")

    design = data.get("design")
    _keys(f"{where} [design]", design, DESIGN_KEYS)
    values = {key: float(_number(f"{where} [design]", design, key, *bounds)) for key, bounds in DESIGN_KEYS.items()}
    search = data.get("search")
    _keys(f"{where} [search]", search, SEARCH_KEYS)
    counts = {key: int(_number(f"{where} [search]", search, key, *bounds, integer=True))
              for key, bounds in SEARCH_KEYS.items()}

    base = Path(root) if root is not None else Path(".")
    limits = base / data["limits"]
    corners, rows = load_limits(limits)
    return Spec(path=path, topology=data["topology"], limits=limits, tables=base / data["tables"], design=values,
                trials=counts["trials"], seed=counts["seed"], corners=corners, rows=rows)
