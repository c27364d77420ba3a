import math
from pathlib import Path

import pytest

from tetra_sizer import confirm, spec as specs

ROOT = Path(__file__).resolve().parents[1]


def point(gbw=20.0, pole=30.0, damping=1.0):
    return confirm.Point(name="mid-supply step", vcm=1.65, cload=10e-12, gbw_predicted=20.0, p2_predicted=30.0,
                         p3_predicted=40.0, gbw_simulated=gbw, pole=pole, damping=damping, sensitivity=-0.5)


# AGREEMENT

@pytest.mark.parametrize("share, fails", [(0.14, False), (0.16, True), (-0.14, False), (-0.16, True)])
@pytest.mark.parametrize("figure", ["GBW", "p2"])
def test_each_figure_just_inside_and_past_the_limit_on_each_side(figure, share, fails):
    found = point(gbw=20.0 * (1 + share)) if figure == "GBW" else point(pole=30.0 * (1 + share))
    misses = confirm.agreement([found])
    assert bool(misses) == fails
    if fails:
        assert misses[0].startswith(f"{figure} at mid-supply step")


def test_a_factor_of_two_fails_both_ways():
    assert len(confirm.agreement([point(gbw=40.0, pole=15.0)])) == 2


@pytest.mark.parametrize("share, fails", [(0.14, False), (0.16, True), (-0.14, False), (-0.16, True)])
def test_a_pair_is_held_to_the_product_of_p2_and_p3(share, fails):
    # The roots of a pair multiply to p2 p3, so p2 off by a share moves |p| by its square root
    found = point(pole=math.sqrt(30.0 * 40.0 * (1 + share)), damping=0.7)
    assert found.p2_simulated == pytest.approx(30.0 * (1 + share))
    assert bool(confirm.agreement([found])) == fails


def pole(mhz, sensitivity=-0.5, damping=0.7):
    return confirm.poles.OutputPole(hz=mhz * 1e6, damping=damping, sensitivity=sensitivity)


@pytest.fixture
def orders(monkeypatch):
    """Candidates by fit order, in place of the fits."""
    found = {}
    monkeypatch.setattr(confirm.poles, "fit", lambda freq, response, order: order)
    monkeypatch.setattr(confirm.poles, "candidates", lambda nominal, loaded, *rest: found[nominal])
    return found


def test_a_pole_that_one_fit_order_alone_finds_is_left_out(orders):
    orders.update({20: [pole(36.3), pole(81.8, -0.9, 1.0)], 24: [pole(36.0)], 28: [pole(37.0), pole(12.3, -0.6)],
                   32: [pole(36.4)]})
    assert confirm.output_pole(None, None, None).hz == 36.3e6
    orders[28] = [pole(37.1), pole(12.3, -0.6)]  # 2.2% from the first order's
    with pytest.raises(confirm.ConfirmError, match="no pole that moves with the load is found by every"):
        confirm.output_pole(None, None, None)
    orders[28] = [pole(36.3, damping=1.0)]  # a real pole where the others find a pair
    with pytest.raises(confirm.ConfirmError):
        confirm.output_pole(None, None, None)


@pytest.mark.parametrize("order", [1, -1])
def test_the_pole_that_falls_most_is_taken_in_either_order(orders, order):
    both = [pole(36.3, -0.5), pole(120.0, -0.8, 1.0)][::order]
    orders.update({20: both, 24: both, 28: both, 32: both})
    assert confirm.output_pole(None, None, None).hz == 120.0e6


def test_a_missing_figure_fails():
    assert confirm.agreement([point(gbw=float("nan"))])


# REPORT

REPORT = "# r2r_opamp sizing report\n\n## Design\n\ntext\n\n## Equations\n\nmore\n"


def test_the_section_goes_before_the_equations_and_replaces_an_older_one(tmp_path):
    path = tmp_path / "report.md"
    path.write_text(REPORT)
    first = confirm.section([point()], "note.", "make check-prediction")
    confirm.write_section(path, first)
    text = path.read_text()
    assert text.index(confirm.SECTION) < text.index("## Equations")
    assert "Simulated by make check-prediction" in text
    confirm.write_section(path, confirm.section([point(gbw=21.0)], "note.", "make check-prediction"))
    text = path.read_text()
    assert text.count(confirm.SECTION) == 1
    assert "21.00 MHz" in text and "## Equations\n\nmore" in text
    assert confirm.without_section(text) == REPORT


def test_a_report_without_equations_fails(tmp_path):
    path = tmp_path / "report.md"
    path.write_text("# r2r_opamp sizing report\n")
    with pytest.raises(confirm.ConfirmError, match="no section"):
        confirm.write_section(path, "## Prediction against ngspice\n")
    with pytest.raises(confirm.ConfirmError, match="cannot read"):
        confirm.write_section(tmp_path / "none.md", "x")


# INPUTS

def test_a_sizing_of_another_trial_fails(tmp_path):
    sizing = tmp_path / "sizing.toml"
    text = (ROOT / "design" / "r2r_opamp" / "sizing.toml").read_text()
    sizing.write_text(text.replace("trial = ", "trial = 1", 1))
    spec = specs.load(ROOT / "spec" / "r2r_opamp.toml")
    with pytest.raises(confirm.ConfirmError, match="but the study's best is trial"):
        confirm.predicted(spec, sizing, ROOT / "design" / "r2r_opamp" / "study.csv")


def test_a_deck_that_is_not_the_loop_bench_fails(tmp_path):
    deck = tmp_path / "deck.spice"
    deck.write_text("title\nv1 a 0 1\n.control\nop\n.endc\n")
    with pytest.raises(confirm.ConfirmError, match="not the loop bench"):
        confirm.bench_body(deck)
    with pytest.raises(confirm.ConfirmError, match="cannot read"):
        confirm.bench_body(tmp_path / "none.spice")


def test_the_decks_keep_the_bench_and_replace_its_control():
    body = "loop\nvprobe fb out dc 0 ac 1\nxdut cm inn ibias vdd vss out r2r_opamp\n.control\nop\n.endc\n.end\n"
    probe = confirm.probe_deck(body, ["title"], [1.65, 3.3])
    assert probe.count("alter vcm dc = ") == 2 and "ac dec 40 1 3e+09" in probe and "\nop\n.endc" not in probe
    pz = confirm.pz_deck(body, ["title"], 1.65)
    assert "vprobe" not in pz and "lservo out fb 1e9" in pz and "pz inject 0 out 0 vol pz" in pz


# POLE-ZERO OUTPUT

def test_a_failed_pole_zero_analysis_is_named():
    assert "gave up" in confirm.pz_failure("Warning: Pole-zero iteration limit reached; giving up after 201 trials\n")
    repeated = "".join(f"pole({number}) = -1.33382e-05,{'' if number % 2 else '-'}1.000000e+08\n"
                       for number in range(1, 7))
    assert "3 times" in confirm.pz_failure(repeated)
    assert "could not be read" in confirm.pz_failure("no poles here\n")


@pytest.mark.parametrize("low, failed", [(4, False), (5, True)])
def test_poles_crowding_under_a_kilohertz_just_past_their_count(low, failed):
    # Distinct poles, low of them under 1 kHz (6283 rad/s) and two above
    values = [-100.0 * (number + 1) for number in range(low)] + [-1.2e6, -3.4e7]
    text = "".join(f"pole({number}) = {value:.6e},0.000000e+00\n" for number, value in enumerate(values, start=1))
    found = confirm.pz_failure(text)
    assert (found is not None) == failed
    if failed:
        assert found.startswith(f"it printed {low} poles under 1000 Hz")


def test_a_usable_pole_zero_result_is_not_a_failure():
    assert confirm.pz_failure((ROOT / "tests" / "fixtures" / "pz" / "rc_ladder.out").read_text()) is None
