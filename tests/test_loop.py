import importlib.util
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from tetra_sizer import loop, rawfile

ROOT = Path(__file__).resolve().parents[1]
MAKE_CASE = ROOT / "tests" / "cases" / "loop" / "make_case.py"
VCMS, COARSE = [0.0, 1.65, 3.3], [True, False, True]
FREQ = 10 ** np.arange(-1, 9.05, 0.1)


def two_pole(gain, gbw, pole, freq=FREQ):
    s = 2j * math.pi * freq
    return gain / ((1 + s / (2 * math.pi * gbw / gain)) * (1 + s / (2 * math.pi * pole)))


def hand_figures(gain, gbw, pole):
    """UGF from |T| = 1 with the first pole far below, PM from both poles' phase."""
    ugf = math.sqrt((-pole ** 2 + math.sqrt(pole ** 4 + 4 * gbw ** 2 * pole ** 2)) / 2)
    pm = 180 - math.degrees(math.atan(ugf * gain / gbw)) - math.degrees(math.atan(ugf / pole))
    return 20 * math.log10(gain), ugf, pm


@pytest.fixture(scope="module")
def case(tmp_path_factory):
    """The three-step run that tests/cases/loop/make_case.py types out."""
    spec = importlib.util.spec_from_file_location("make_case", MAKE_CASE)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    folder = tmp_path_factory.mktemp("loop_case")
    module.write(folder)
    return folder


def case_copy(case, tmp_path, edit=None, name=loop.OP_FILE):
    folder = tmp_path / "run"
    shutil.copytree(case, folder)
    if edit:
        path = folder / name
        path.write_text(edit(path.read_text()))
    return folder


def step(vcm, ugf, pm, coarse=True):
    return loop.Step(vcm=vcm, coarse=coarse, gain_db=100.0, ugf_mhz=ugf, pm_deg=pm, gbw_mhz=ugf)


# FIGURES OF ONE STEP

@pytest.mark.parametrize("gain, gbw, pole", [(2e5, 20e6, 40e6), (1e5, 14e6, 15e6), (3e5, 9e6, 60e6)])
def test_figures_match_the_hand_calculation_of_a_two_pole_loop(gain, gbw, pole):
    gain_db, ugf, pm, measured_gbw = loop.figures(FREQ, two_pole(gain, gbw, pole))
    hand_gain, hand_ugf, hand_pm = hand_figures(gain, gbw, pole)
    assert gain_db == pytest.approx(hand_gain, abs=0.01)
    assert ugf == pytest.approx(hand_ugf, rel=0.01)
    assert pm == pytest.approx(hand_pm, abs=0.5)
    assert measured_gbw == pytest.approx(gbw / math.sqrt(1 + (gbw / 10 / pole) ** 2), rel=0.01)


def test_the_least_margin_over_several_crossings_is_taken():
    # A resonance above the UGF lifts |T| over unity again, with less margin there
    s = 2j * math.pi * FREQ
    resonance = 1 / (1 + 2 * 0.005 * s / (2 * math.pi * 200e6) + (s / (2 * math.pi * 200e6)) ** 2)
    _, ugf, pm, _ = loop.figures(FREQ, two_pole(1e5, 10e6, 100e6) * resonance)
    _, first_ugf, first_pm = hand_figures(1e5, 10e6, 100e6)
    assert ugf == pytest.approx(first_ugf, rel=0.01)
    assert pm < first_pm - 30


def test_a_loop_of_the_wrong_sense_fails():
    with pytest.raises(loop.LoopError, match="negative feedback"):
        loop.figures(FREQ, -two_pole(1e5, 10e6, 50e6))


@pytest.mark.parametrize("degrees, fails", [(4.9, False), (5.1, True), (-5.1, True)])
def test_the_phase_at_the_first_point_just_past_its_limit(degrees, fails):
    values = two_pole(1e5, 10e6, 50e6) * np.exp(1j * math.radians(degrees))
    if fails:
        with pytest.raises(loop.LoopError, match="not the loop's DC gain"):
            loop.figures(FREQ, values)
    else:
        loop.figures(FREQ, values)


def test_a_loop_without_gain_or_without_a_crossing_fails():
    with pytest.raises(loop.LoopError, match="no loop gain above unity"):
        loop.figures(FREQ, two_pole(0.9, 10e6, 50e6))
    with pytest.raises(loop.LoopError, match="does not fall to unity"):
        loop.figures(FREQ[:40], two_pole(1e5, 10e6, 50e6, FREQ[:40]))


@pytest.mark.parametrize("edit", [
    lambda freq, values: (freq, np.where(np.arange(len(values)) == 30, np.nan, values)),
    lambda freq, values: (freq[::-1], values),
    lambda freq, values: (freq, values[:-1]),
    lambda freq, values: (freq, values * (np.arange(len(values)) != 50)),
])
def test_garbled_values_fail(edit):
    freq, values = edit(FREQ, two_pole(1e5, 10e6, 50e6))
    with pytest.raises(loop.LoopError):
        loop.figures(freq, values)


# STEPS OF ONE RUN

def test_the_case_file_gives_each_step_its_figures(case):
    steps = loop.read_run(case, 3.3, VCMS, COARSE)
    assert [step.vcm for step in steps] == VCMS
    for found, (gain, gbw, pole) in zip(steps, [(2e5, 20e6, 40e6), (3e5, 9e6, 60e6), (1e5, 14e6, 15e6)]):
        hand_gain, hand_ugf, hand_pm = hand_figures(gain, gbw, pole)
        assert found.gain_db == pytest.approx(hand_gain, abs=0.01)
        assert found.ugf_mhz == pytest.approx(hand_ugf / 1e6, rel=0.01)
        assert found.pm_deg == pytest.approx(hand_pm, abs=0.5)


def test_the_report_prints_every_step_and_the_spread_once(case):
    lines = loop.report(loop.read_run(case, 3.3, VCMS, COARSE))
    assert sum(line.startswith("pm_deg = ") for line in lines) == 3
    assert sum(line.startswith("gbw_spread_pct = ") for line in lines) == 1
    assert "least ugf_mhz 8.900 MHz at vcm 1.6500 V" in lines
    assert "least pm_deg 53.231 deg at vcm 3.3000 V" in lines


@pytest.mark.parametrize("order", [1, -1])
def test_the_least_ugf_and_pm_are_found_in_either_order(order):
    steps = [step(0.5, ugf=9.0, pm=60.0), step(1.0, ugf=12.0, pm=48.0), step(1.5, ugf=10.0, pm=55.0)][::order]
    lines = loop.report(steps)
    assert "least ugf_mhz 9.000 MHz at vcm 0.5000 V" in lines
    assert "least pm_deg 48.000 deg at vcm 1.0000 V" in lines


@pytest.mark.parametrize("order", [1, -1])
def test_the_spread_takes_the_greatest_distance_on_either_side(order):
    steps = [step(0.0, 10.0, 60.0), step(1.0, 14.0, 60.0), step(2.0, 12.0, 60.0), step(1.5, 40.0, 60.0, False)]
    assert loop.gbw_spread_pct(steps[::order]) == pytest.approx(2 / 12 * 100)


def test_a_spread_needs_two_coarse_steps():
    with pytest.raises(loop.LoopError, match="1 VDD/20 steps"):
        loop.gbw_spread_pct([step(0.0, 10.0, 60.0), step(1.0, 14.0, 60.0, False)])


@pytest.mark.parametrize("old, new, fails", [
    ("\t8.000000000000001e-05\n", "\t8.039000000000000e-05\n", False),  # 0.49% of iq
    ("\t8.000000000000001e-05\n", "\t8.041000000000000e-05\n", True),  # 0.51% of iq
    ("\t9.000000000000000e-01\n", "\t3.349000000000000e+00\n", False),
    ("\t9.000000000000000e-01\n", "\t3.351000000000000e+00\n", True),
    ("\t9.000000000000000e-01\n", "\t-5.100000000000000e-02\n", True),
    ("\t1.650000000000000e+00\n\t1.650000000000000e+00\n\t3.3",
     "\t1.650000000000000e+00\n\t1.659000000000000e+00\n\t3.3", False),
    ("\t1.650000000000000e+00\n\t1.650000000000000e+00\n\t3.3",
     "\t1.650000000000000e+00\n\t1.661000000000000e+00\n\t3.3", True),
])
def test_an_operating_point_just_past_each_limit(case, tmp_path, old, new, fails):
    folder = case_copy(case, tmp_path, lambda text: text.replace(old, new, 1))
    if fails:
        with pytest.raises(loop.LoopError):
            loop.read_run(folder, 3.3, VCMS, COARSE)
    else:
        loop.read_run(folder, 3.3, VCMS, COARSE)


def test_a_step_off_the_list_fails(case):
    with pytest.raises(loop.LoopError, match="against the step 1.7 V"):
        loop.read_run(case, 3.3, [0.0, 1.7, 3.3], COARSE)


def test_the_case_is_not_the_bench_list(case):
    with pytest.raises(loop.LoopError, match="3 operating points and 3 AC plots for 111 steps"):
        loop.read_run(case, 3.3)


@pytest.mark.parametrize("name, edit", [
    (loop.OP_FILE, lambda text: text[:len(text) // 2]),
    (loop.AC_FILE, lambda text: text.replace("e+00,", "e+0x,", 1)),
    (loop.AC_FILE, lambda text: text.replace("v(fb)", "v(fbx)")),
])
def test_a_garbled_result_fails(case, tmp_path, name, edit):
    folder = case_copy(case, tmp_path, edit, name)
    with pytest.raises((loop.LoopError, rawfile.RawError)):
        loop.read_run(folder, 3.3, VCMS, COARSE)


def test_the_post_command_fails_on_a_missing_result(case, tmp_path, capsys):
    folder = case_copy(case, tmp_path)
    (folder / loop.AC_FILE).unlink()
    assert loop.main(["post", "--folder", str(folder), "--vdd", "3.3"]) == 1
    assert "cannot read" in capsys.readouterr().err
    assert loop.main(["post", "--folder", str(folder), "--vdd", "x"]) == 1


# RAW FILES

def test_every_plot_of_an_appended_raw_file_is_read(case):
    plots = rawfile.read_all(case / loop.AC_FILE)
    assert [plot.name for plot in plots] == ["AC Analysis"] * 3
    assert len(plots[0]["frequency"]) == len(FREQ)
    with pytest.raises(rawfile.RawError):
        rawfile.read(case / loop.AC_FILE)


def test_text_before_the_first_plot_fails(case):
    with pytest.raises(rawfile.RawError, match="before the first"):
        rawfile.parse_all("garbage\n" + (case / loop.OP_FILE).read_text())


def test_steps_with_other_sweeps_fail(case, tmp_path):
    first = " 0\t1.000000000000000e-01,0.000000000000000e+00\n"

    def shift_second(text):
        at = text.index(first, text.index(first) + 1)
        return text[:at] + " 0\t1.100000000000000e-01,0.000000000000000e+00\n" + text[at + len(first):]

    folder = case_copy(case, tmp_path, shift_second, loop.AC_FILE)
    with pytest.raises(loop.LoopError, match="AC sweep differs"):
        loop.read_run(folder, 3.3, VCMS, COARSE)
