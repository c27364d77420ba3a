"""Poles of a sampled open-loop response by vector fitting, and ngspice pole-zero results."""

import math
import re
from dataclasses import dataclass, replace

import numpy as np

LARGEST_ERROR = 1e-2

# Fix the weight function's constant at this size when the relaxed solve makes it
# smaller, as Gustavsen does: near zero it sends its zeros, the new poles, off to infinity.
SMALLEST_CONSTANT = 1e-8

# ngspice prints this warning on stderr, goes on with the roots found so far (none at
# all for a notch) and exits 0, so look for it in a log that holds stderr.
GAVE_UP = "Pole-zero iteration limit reached; giving up"

ROOT_LINE = re.compile(r"(pole|zero)\((\d+)\)\s*=\s*([^,\s]+)\s*,\s*([^,\s]+)")


class PoleError(Exception):
    pass


@dataclass(frozen=True)
class Fit:
    poles: np.ndarray  # rad/s, each complex pair side by side
    residues: np.ndarray
    constant: float
    error: float  # weighted relative rms

    def response(self, freq):
        s = 2j * np.pi * np.asarray(freq, dtype=float)
        return (self.residues / (s[:, None] - self.poles)).sum(axis=1) + self.constant


@dataclass(frozen=True)
class OutputPole:
    hz: float
    damping: float
    sensitivity: float  # d ln|p| / d ln C


# SAMPLES

def _samples(freq, response, fewest):
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    if freq.ndim != 1 or response.shape != freq.shape:
        raise PoleError(f"{freq.size} frequencies but {response.size} response values")
    if freq.size < fewest:
        raise PoleError(f"{freq.size} points, fewer than the {fewest} needed")

    bad = np.flatnonzero(~np.isfinite(freq))
    if bad.size:
        raise PoleError(f"frequency at point {bad[0]} is not finite ({freq[bad[0]]})")
    bad = np.flatnonzero(~np.isfinite(response))
    if bad.size:
        raise PoleError(f"response is not finite at {freq[bad[0]]:.6g} Hz ({response[bad[0]]})")
    if freq[0] <= 0:
        raise PoleError(f"frequency {freq[0]} Hz is not positive")
    bad = np.flatnonzero(np.diff(freq) <= 0)
    if bad.size:
        raise PoleError(f"frequency does not increase after {freq[bad[0]]:.6g} Hz")
    bad = np.flatnonzero(response == 0)
    if bad.size:
        raise PoleError(f"response is zero at {freq[bad[0]]:.6g} Hz")
    return freq, response


# VECTOR FITTING
# Pole sets hold one entry for each real pole or pair, the upper pole of a pair.

def _starting_poles(freq, count):
    low, high = 2 * np.pi * freq[0], 2 * np.pi * freq[-1]
    imaginary = np.logspace(math.log10(low), math.log10(high), count // 2)
    poles = list(-imaginary / 100 + 1j * imaginary)
    if count % 2:
        poles.append(complex(-math.sqrt(low * high), 0))
    return np.array(poles)


def _basis(s, poles):
    columns = []
    for pole in poles:
        if pole.imag == 0:
            columns.append(1 / (s - pole))
        else:
            upper, lower = 1 / (s - pole), 1 / (s - pole.conjugate())
            columns += [upper + lower, 1j * (upper - lower)]
    return np.column_stack(columns)


def _solve(rows, target):
    rows = np.vstack([rows.real, rows.imag]) if np.iscomplexobj(rows) else rows
    target = np.concatenate([target.real, target.imag]) if np.iscomplexobj(target) else target

    # Column scaling
    norms = np.linalg.norm(rows, axis=0)
    norms[norms == 0] = 1
    solution = np.linalg.lstsq(rows / norms, target, rcond=None)[0]
    return solution / norms


def _weight_zeros(poles, coefficients, constant):
    size = len(coefficients)
    state = np.zeros((size, size))
    entry = np.zeros(size)
    i = 0
    for pole in poles:
        if pole.imag == 0:
            state[i, i] = pole.real
            entry[i] = 1
            i += 1
        else:
            state[i:i + 2, i:i + 2] = [[pole.real, pole.imag], [-pole.imag, pole.real]]
            entry[i] = 2
            i += 2
    zeros = np.linalg.eigvals(state - np.outer(entry, coefficients) / constant)

    # Flip unstable poles
    zeros = -np.abs(zeros.real) + 1j * zeros.imag

    kept = zeros[zeros.imag >= 0]
    return kept[np.argsort(np.abs(kept))]


def _relocate(s, response, weight, poles):
    basis = _basis(s, poles)
    size = basis.shape[1]
    ones = np.ones((len(s), 1))
    scaled = (weight * response)[:, None]
    rows = np.hstack([weight[:, None] * basis, weight[:, None] * ones, -scaled * basis, -scaled])

    # Relaxation row: the weight function's real part sums to the sample count
    scale = np.linalg.norm(weight * response) / len(s)
    relaxation = np.concatenate([np.zeros(size + 1), scale * basis.sum(axis=0).real, [scale * len(s)]])
    real_rows = np.vstack([rows.real, rows.imag, relaxation])
    target = np.zeros(len(real_rows))
    target[-1] = scale * len(s)
    solution = _solve(real_rows, target)
    coefficients, constant = solution[size + 1:2 * size + 1], solution[-1]

    if abs(constant) < SMALLEST_CONSTANT:
        constant = math.copysign(SMALLEST_CONSTANT, constant)
        solution = _solve(rows[:, :-1], scaled[:, 0] * constant)
        coefficients = solution[size + 1:]

    return _weight_zeros(poles, coefficients, constant)


def _residues(s, response, weight, poles):
    basis = _basis(s, poles)
    rows = weight[:, None] * np.hstack([basis, np.ones((len(s), 1))])
    solution = _solve(rows, weight * response)

    full_poles, residues = [], []
    i = 0
    for pole in poles:
        if pole.imag == 0:
            full_poles.append(pole)
            residues.append(complex(solution[i]))
            i += 1
        else:
            residue = complex(solution[i], solution[i + 1])
            full_poles += [pole, pole.conjugate()]
            residues += [residue, residue.conjugate()]
            i += 2
    return np.array(full_poles), np.array(residues), float(solution[-1])


def fit(freq, response, count=20, iterations=40):
    """Relaxed vector fit (Gustavsen 2006) of H(j 2 pi f) with count poles, relative weights."""
    if count < 1 or iterations < 1:
        raise PoleError(f"count {count} and iterations {iterations} must be at least 1")
    freq, response = _samples(freq, response, 2 * count + 1)
    s = 2j * np.pi * freq
    weight = 1 / np.abs(response)

    poles = _starting_poles(freq, count)
    for _ in range(iterations):
        poles = _relocate(s, response, weight, poles)

    result = Fit(*_residues(s, response, weight, poles), error=0.0)
    error = float(np.sqrt(np.mean(np.abs(weight * (result.response(freq) - response)) ** 2)))
    if not error <= LARGEST_ERROR:
        raise PoleError(f"fit of {count} poles misses by {error:.3g} relative rms, above {LARGEST_ERROR}")
    return replace(result, error=error)


# SIGNIFICANCE

def significant(fit, freq, response, share=0.1):
    """Poles with |r| / (|Re p| |H(j|p|)|) above share, the upper one of each pair."""
    freq, response = _samples(freq, response, 2)
    upper = fit.poles.imag >= 0
    poles, residues = fit.poles[upper], fit.residues[upper]

    at = np.clip(np.abs(poles) / (2 * np.pi), freq[0], freq[-1])
    magnitude = np.exp(np.interp(np.log(at), np.log(freq), np.log(np.abs(response))))
    # A pole on the imaginary axis counts as significant; output_pole drops those outside the band
    measure = np.full(len(poles), np.inf)
    damped = poles.real != 0
    measure[damped] = np.abs(residues[damped]) / (np.abs(poles.real[damped]) * magnitude[damped])
    return poles[measure > share]


# OUTPUT POLE

def output_pole(fit_nominal, fit_loaded, freq, response_nominal, load_ratio, least=-0.25, steepest=-1.2):
    """p2: the significant pole whose magnitude falls most as the load capacitance grows."""
    found = candidates(fit_nominal, fit_loaded, freq, response_nominal, load_ratio, steepest)
    best = min(found, key=lambda pole: pole.sensitivity)
    if not best.sensitivity <= least:
        raise PoleError(f"no pole moves with the load: the most, at {best.hz:.4g} Hz, "
                        f"has d ln|p| / d ln C = {best.sensitivity:.3f}, above {least}")
    return best


def candidates(fit_nominal, fit_loaded, freq, response_nominal, load_ratio, steepest=-1.2):
    """Every significant in-band pole of the nominal fit with its move against the load.

    No pole of the circuit falls faster than 1/C with one of its capacitors, so a match that
    moves more than steepest is two different poles of the two fits, and is left out."""
    if not load_ratio > 0 or load_ratio == 1:
        raise PoleError(f"load ratio {load_ratio} must be positive and not 1")
    freq, response_nominal = _samples(freq, response_nominal, 2)
    band = 2 * np.pi * freq[0], 2 * np.pi * freq[-1]

    # Leave out poles beyond the sampled band. The data do not fix them, and with a
    # little noise the fit puts one far out to cancel the constant term, where it
    # passes as significant and moves a hundredfold between the two fits.
    nominal = significant(fit_nominal, freq, response_nominal)
    loaded = significant(fit_loaded, freq, fit_loaded.response(freq))
    nominal = nominal[(np.abs(nominal) >= band[0]) & (np.abs(nominal) <= band[1])]
    loaded = loaded[(np.abs(loaded) >= band[0]) & (np.abs(loaded) <= band[1])]
    if not nominal.size or not loaded.size:
        which = "nominal" if not nominal.size else "loaded"
        raise PoleError(f"no significant pole within the band in the {which} fit")

    found = []
    for pole in nominal:
        distance = np.hypot(np.log(np.abs(loaded) / abs(pole)), np.angle(loaded) - np.angle(pole))
        match = loaded[np.argmin(distance)]
        sensitivity = math.log(abs(match) / abs(pole)) / math.log(load_ratio)
        if sensitivity >= steepest:
            found.append(OutputPole(float(abs(pole) / (2 * math.pi)), float(-pole.real / abs(pole)),
                                    float(sensitivity)))
    if not found:
        raise PoleError(f"every significant pole moves faster than C^{steepest} with the load")
    return found


# NGSPICE POLE-ZERO OUTPUT
# In ngspice-45, `print all` after `pz` prints lines such as
# `pole(1) = -1.37016e+06,0.000000e+00`, real and imaginary parts in rad/s. Only lines
# that start `pole(` or `zero(` once stripped are read, and each of them must parse.

def parse_pz(text):
    """(poles, zeros) in rad/s from ngspice's printed pole-zero results."""
    found = {"pole": {}, "zero": {}}
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line.startswith(("pole(", "zero(")):
            continue
        match = ROOT_LINE.fullmatch(line)
        if not match:
            raise PoleError(f"line {number}: unparsed line {line!r}")
        kind, index, real, imaginary = match.groups()
        try:
            value = complex(float(real), float(imaginary))
        except ValueError:
            raise PoleError(f"line {number}: unparsed line {line!r}") from None
        name = f"{kind}({index})"
        if not (math.isfinite(value.real) and math.isfinite(value.imag)):
            raise PoleError(f"line {number}: {name} is not finite ({real},{imaginary})")
        if int(index) in found[kind]:
            raise PoleError(f"line {number}: {name} given twice")
        found[kind][int(index)] = value

    if not found["pole"]:
        raise PoleError("no pole in the pole-zero output")
    for kind, values in found.items():
        if sorted(values) != list(range(1, len(values) + 1)):
            raise PoleError(f"{kind}s numbered {sorted(values)}, not 1 to {len(values)}")
    return tuple(np.array([values[i] for i in sorted(values)], dtype=complex) for values in found.values())


def pz_gave_up(text):
    return GAVE_UP in text
