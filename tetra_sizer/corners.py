import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from tetra_sizer.kit import PROCESSES

DEFAULT_PATH = Path("spec/corners.toml")


class CornerError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float  # degrees C


def load(path=DEFAULT_PATH):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise CornerError(f"{path}: cannot read ({error.strerror or error})") from None
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: {error}") from None

    entries = data.get("corner")
    if not isinstance(entries, list) or not entries:
        raise CornerError(f"{path}: no [[corner]] entries")

    corners = []
    for number, entry in enumerate(entries, start=1):
        where = f"{path}: corner {number}"
        unknown = set(entry) - {"name", "process", "temp"}
        if unknown:
            raise CornerError(f"{where} has unknown keys {', '.join(sorted(unknown))}")
        name, process, temp = entry.get("name"), entry.get("process"), entry.get("temp")
        if not isinstance(name, str) or not name.isidentifier():
            raise CornerError(f"{where} needs a name made of letters, digits and '_'")
        if process not in PROCESSES:
            raise CornerError(f"{where} ({name}) has process {process!r}, not one of {', '.join(PROCESSES)}")
        if isinstance(temp, bool) or not isinstance(temp, (int, float)) or not math.isfinite(temp):
            raise CornerError(f"{where} ({name}) needs a temperature in degrees C")
        corners.append(Corner(name=name, process=process, temp=float(temp)))

    names = [corner.name for corner in corners]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise CornerError(f"{path}: corner {', '.join(repeated)} given twice")
    return corners


def select(corners, names):
    """The corners named, in the order given; an unknown name is an error."""
    by_name = {corner.name: corner for corner in corners}
    unknown = [name for name in names if name not in by_name]
    if unknown:
        raise CornerError(f"no corner {', '.join(unknown)} (have {', '.join(by_name)})")
    return [by_name[name] for name in names]
