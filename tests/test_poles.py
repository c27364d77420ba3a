import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from tetra_sizer import poles, rawfile, spice

CASES = Path(__file__).parent / "cases" / "pz"
FIXTURES = Path(__file__).parent / "fixtures" / "pz"

# 40 points a decade, 1 Hz to 3 GHz
FREQ = np.logspace(0, math.log10(3e9), round(40 * math.log10(3e9)) + 1)

RATIO = 1.1


def response(freq, pair=36e6, damping=0.7, real=300e6, zero=1e9, dominant=60):
    s = 2j * np.pi * freq
    w1, w2, w3, wz = (2 * np.pi * f for f in (dominant, pair, real, zero))
    return 1e5 * (1 - s / wz) / ((1 + s / w1) * (1 + 2 * damping * s / w2 + (s / w2) ** 2) * (1 + s / w3))


def nearest(found, pole):
    return found[np.argmin(np.abs(found - pole))]


def pair_pole(hz, damping=0.7):
    return 2 * math.pi * hz * complex(-damping, math.sqrt(1 - damping**2))


def hand_fit(pair_move=0.0, real_move=0.0, pair_first=True, ratio=1.0):
    """Dominant pole, a pair near 36 MHz and a real pole at 300 MHz, each moved by ratio**move."""
    pair = pair_pole(36e6) * ratio**pair_move
    real = -2 * math.pi * 300e6 * ratio**real_move
    candidates = [([pair, pair.conjugate()], [-2e7 + 2e7j, -2e7 - 2e7j]), ([real], [-1e6])]
    if not pair_first:
        candidates.reverse()

    found, residues = [-2 * math.pi * 60], [1e5 * 2 * math.pi * 60]
    for pole_list, residue_list in candidates:
        found += pole_list
        residues += residue_list
    return poles.Fit(np.array(found, dtype=complex), np.array(residues, dtype=complex), 0.0, 0.0)


# FITTING

def test_fit_recovers_known_poles():
    result = poles.fit(FREQ, response(FREQ))
    assert result.error < 1e-6
    for pole in (-2 * math.pi * 60, pair_pole(36e6)):
        assert abs(nearest(result.poles, pole) - pole) < 0.01 * abs(pole)


@pytest.mark.parametrize("freq, values, message", [
    (FREQ, np.where(FREQ == FREQ[100], np.nan, response(FREQ)), "response is not finite at"),
    (FREQ[::-1], response(FREQ[::-1]), "does not increase"),
    (FREQ[:40], response(FREQ[:40]), "fewer than the 41 needed"),
    (FREQ, response(FREQ)[:-1], "380 frequencies but 379"),
], ids=["nan", "decreasing", "few", "lengths"])
def test_fit_rejects_garbled_input(freq, values, message):
    with pytest.raises(poles.PoleError, match=message):
        poles.fit(freq, values)


def test_fit_short_of_poles_fails():
    with pytest.raises(poles.PoleError, match="fit of 3 poles misses by 0.5"):
        poles.fit(FREQ, response(FREQ), count=3)


# OUTPUT POLE

def test_output_pole_is_the_pair_that_moves():
    nominal, loaded = response(FREQ, pair=36.4e6), response(FREQ, pair=34.6e6)
    found = poles.output_pole(poles.fit(FREQ, nominal), poles.fit(FREQ, loaded), FREQ, nominal, RATIO)
    assert found.hz == pytest.approx(36.4e6, rel=0.01)
    assert found.damping == pytest.approx(0.7, rel=0.01)
    assert found.sensitivity == pytest.approx(math.log(34.6 / 36.4) / math.log(RATIO), abs=0.05)


@pytest.mark.parametrize("pair_first", [True, False])
@pytest.mark.parametrize("pair_move, real_move", [(-0.5, -0.3), (-0.3, -0.5)])
def test_output_pole_is_the_greatest_move(pair_first, pair_move, real_move):
    nominal = hand_fit(pair_first=pair_first)
    loaded = hand_fit(pair_move, real_move, pair_first, RATIO)
    found = poles.output_pole(nominal, loaded, FREQ, nominal.response(FREQ), RATIO)
    expected_hz = 36e6 if pair_move < real_move else 300e6
    assert found.hz == pytest.approx(expected_hz)
    assert found.sensitivity == pytest.approx(min(pair_move, real_move))


def test_no_pole_moves():
    nominal = hand_fit()
    with pytest.raises(poles.PoleError, match="no pole moves with the load"):
        poles.output_pole(nominal, nominal, FREQ, nominal.response(FREQ), RATIO)


@pytest.mark.parametrize("move, passes", [(-0.24, False), (-0.26, True)])
def test_output_pole_limit(move, passes):
    nominal, loaded = hand_fit(), hand_fit(pair_move=move, ratio=RATIO)
    arguments = (nominal, loaded, FREQ, nominal.response(FREQ), RATIO)
    if passes:
        assert poles.output_pole(*arguments, least=-0.25).sensitivity == pytest.approx(move)
    else:
        with pytest.raises(poles.PoleError, match="-0.240, above -0.25"):
            poles.output_pole(*arguments, least=-0.25)


# NGSPICE POLE-ZERO OUTPUT
# rc_ladder.out is the log of ngspice run in batch on tests/cases/pz/rc_ladder.spice

def test_parse_rc_ladder():
    found, zeros = poles.parse_pz((FIXTURES / "rc_ladder.out").read_text())

    # 1/H = a s^2 + b s + 1 for r1 1k, c1 1n, r2 10k, c2 100p
    r1, c1, r2, c2 = 1e3, 1e-9, 10e3, 100e-12
    a, b = r1 * c1 * r2 * c2, r1 * c1 + r2 * c2 + r1 * c2
    root = math.sqrt(b * b - 4 * a)
    expected = np.array([(-b - root) / (2 * a), (-b + root) / (2 * a)])

    assert zeros.size == 0
    assert np.allclose(found, expected, rtol=1e-3, atol=0)


@pytest.mark.parametrize("text, message", [
    ("Note: No compatibility mode selected!\nzero(1) = 0.000000e+00,1.000000e+04\n", "no pole"),
    ("pole(1) = -1.37016e+06,0.000000e+00\npole(2) = garbage\n", "unparsed line 'pole\\(2\\) = garbage'"),
    ("pole(1) = nan,0.000000e+00\n", "pole\\(1\\) is not finite"),
])
def test_parse_rejects(text, message):
    with pytest.raises(poles.PoleError, match=message):
        poles.parse_pz(text)


def test_gave_up():
    assert poles.pz_gave_up("Warning: Pole-zero iteration limit reached; giving up after 201 trials\n")
    assert not poles.pz_gave_up((FIXTURES / "rc_ladder.out").read_text())


# AGAINST NGSPICE'S POLE-ZERO ANALYSIS

MILLER = CASES / "miller_linear.spice"
MILLER_LOAD = 10e-12
MILLER_LOAD_LINE = ".param cl=10p"


def miller_run(folder, load):
    """(freq, v(out), poles by pz) of the linear Miller op-amp with load farads on its output."""
    text = MILLER.read_text()
    assert MILLER_LOAD_LINE in text
    spice.run(text.replace(MILLER_LOAD_LINE, f".param cl={load:g}"), folder, name="miller")
    log = (folder / spice.LOG).read_text()
    assert not poles.pz_gave_up(log)
    plot = rawfile.read(folder / "ac.raw")
    return plot["frequency"].real, plot["v(out)"], poles.parse_pz(log)[0]


def test_output_pole_against_pz(tmp_path):
    """Second simulation: p2 of the fit against ngspice's own poles of a linear Miller op-amp."""
    if shutil.which("ngspice") is None:
        pytest.fail("the pole-zero comparison needs ngspice")
    freq, nominal, pz_nominal = miller_run(tmp_path / "nominal", MILLER_LOAD)
    _, loaded, pz_loaded = miller_run(tmp_path / "loaded", RATIO * MILLER_LOAD)
    found = poles.output_pole(poles.fit(freq, nominal), poles.fit(freq, loaded), freq, nominal, RATIO)

    moves = []
    for pole in pz_nominal[pz_nominal.imag >= 0]:
        sensitivity = math.log(abs(nearest(pz_loaded, pole)) / abs(pole)) / math.log(RATIO)
        moves.append((sensitivity, abs(pole) / (2 * math.pi)))
    sensitivity, hz = min(moves)

    assert found.hz == pytest.approx(hz, rel=0.01)
    assert found.sensitivity == pytest.approx(sensitivity, abs=0.02)
