"""Reader of ngspice's ASCII raw files (set filetype=ascii, then write)."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class RawError(Exception):
    pass


@dataclass
class Plot:
    name: str  # Plotname line, such as AC Analysis
    complex: bool
    vectors: dict  # lower-case vector name -> array over the points

    def __getitem__(self, name):
        try:
            return self.vectors[name.lower()]
        except KeyError:
            raise RawError(f"{self.name}: no vector {name}") from None

    def __contains__(self, name):
        return name.lower() in self.vectors


def _number(word, label, complex_values):
    try:
        if complex_values:
            real, imaginary = word.split(",")
            value = complex(float(real), float(imaginary))
        else:
            value = float(word)
    except ValueError:
        raise RawError(f"{label}: unparsed value {word!r}") from None
    if not (math.isfinite(value.real) and math.isfinite(value.imag)):
        raise RawError(f"{label}: value {word!r} is not finite")
    return value


def parse_all(text, label="raw file"):
    """Every plot of an ASCII raw file written with set appendwrite, in file order.

    Each plot starts at its 'Title:' line; text before the first one is an error."""
    lines = text.splitlines()
    starts = [number for number, line in enumerate(lines) if line.startswith("Title:")]
    if not starts:
        raise RawError(f"{label}: no plot (no 'Title:' line)")
    if any(line.strip() for line in lines[:starts[0]]):
        raise RawError(f"{label}: text before the first 'Title:' line")
    bounds = starts + [len(lines)]
    return [_plot(lines[begin:end], f"{label}, plot {number + 1}", begin)
            for number, (begin, end) in enumerate(zip(bounds, bounds[1:]))]


def parse(text, label="raw file"):
    """The one plot of an ASCII raw file; a missing header line, value or point is an error."""
    return _plot(text.splitlines(), label, 0)


def _plot(lines, label, first):
    """One plot from its lines; first is the number of lines before them in the file."""
    header = {}
    index = 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, colon, value = lines[index].partition(":")
        if not colon:
            raise RawError(f"{label}:{first + index + 1}: unparsed header line {lines[index]!r}")
        header[key.strip()] = value.strip()
        index += 1
    for key in ("Plotname", "Flags", "No. Variables", "No. Points"):
        if key not in header:
            raise RawError(f"{label}: no header line '{key}:'")
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
    except ValueError:
        raise RawError(f"{label}: unparsed variable or point count") from None
    if count < 1 or points < 1:
        raise RawError(f"{label}: {count} variables and {points} points")
    complex_values = "complex" in header["Flags"].split()

    names = []
    for number in range(count):
        line_number = index + 1 + number
        words = lines[line_number].split() if line_number < len(lines) else []
        if len(words) < 3 or words[0] != str(number):
            raise RawError(f"{label}:{first + line_number + 1}: variable {number} is missing")
        names.append(words[1].lower())
    index += 1 + count
    if index >= len(lines) or lines[index].strip() != "Values:":
        raise RawError(f"{label}: no 'Values:' line after the variables")
    if len(set(names)) != len(names):
        raise RawError(f"{label}: a variable is named twice")

    words = " ".join(lines[index + 1:]).split()
    if len(words) != points * (count + 1):
        raise RawError(f"{label}: {len(words)} words of values for {points} points of {count} variables")
    values = np.empty((points, count), dtype=complex if complex_values else float)
    for point in range(points):
        row = words[point * (count + 1):(point + 1) * (count + 1)]
        if row[0] != str(point):
            raise RawError(f"{label}: point {point} is missing")
        values[point] = [_number(word, label, complex_values) for word in row[1:]]
    return Plot(name=header["Plotname"], complex=complex_values,
                vectors={name: values[:, column] for column, name in enumerate(names)})


def _text(path):
    path = Path(path)
    try:
        return path.read_text()
    except OSError as error:
        raise RawError(f"{path}: cannot read ({error.strerror or error})") from None


def read(path):
    return parse(_text(path), label=str(path))


def read_all(path):
    return parse_all(_text(path), label=str(path))
