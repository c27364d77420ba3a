import math
import pathlib
import sys

import numpy as np
import pytest

from tetra_sizer import device, kit, tables
from tetra_sizer import spec as specs
from tetra_sizer.lookup import OutsideTable
from tetra_sizer.topologies import r2r

ROOT = pathlib.Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "tables"
CASE = ROOT / "tests" / "cases" / "search"
sys.path.insert(0, str(CASE))
sys.path.insert(0, str(CASE.parent))
from choice import SIZED  # noqa: E402
import make_case  # noqa: E402

NFET = "nfet_g5v0d10v5"
TOLERANCE = 0.005  # of each figure of the commit before


@pytest.fixture(scope="module")
def spec():
    for corner in specs.load(make_case.SPEC, root=ROOT).corners:
        for name in kit.DEVICES:
            if not tables.table_path(BUILT, corner.name, name).is_file():
                pytest.fail(f"{tables.table_path(BUILT, corner.name, name)} is missing; make tables builds it")
    return specs.load(make_case.SPEC, root=ROOT)


def _floor(name):
    """Absolute slack of a figure beside the 0.5%: a few times the solves' resolution."""
    if name.startswith(("c1", "cc")):
        return 1e-18  # F
    if name.startswith("i_switch"):
        return 1e-8  # A, a difference of two tail currents of about 20 uA
    if name.startswith(("gm", "i_n", "i_p", "i_float")):
        return 1e-12  # A or S
    return 1e-4  # V, mV, uA, MHz, dB, deg


# ARRAYS AGAINST THE COMMIT BEFORE

def test_every_figure_of_the_listed_trials_is_within_half_a_percent_of_the_commit_before(spec):
    before = make_case.read(CASE / "figures.json")
    evaluate = make_case.evaluation(spec)
    misses, compared = [], 0
    for trial, choice in make_case.choices(CASE / "trials.csv").items():
        old, new = before[str(trial)], make_case.figures(evaluate, choice)
        if "unsized" in old or "unsized" in new:
            assert new.get("unsized") == old.get("unsized"), trial
            continue
        assert new["violation"] == pytest.approx(old["violation"], rel=TOLERANCE, abs=1e-6), trial
        assert new["cost"] == pytest.approx(old["cost"], rel=TOLERANCE), trial
        assert new["conditions"].keys() == old["conditions"].keys()
        for condition, values in old["conditions"].items():
            found = new["conditions"][condition]
            if "error" in values or "error" in found:
                assert found.get("error") == values.get("error"), (trial, condition)
                continue
            for name, value in values.items():
                compared += 1
                if value is None or found[name] is None:
                    if value != found[name]:
                        misses.append((trial, condition, name, value, found[name]))
                elif abs(found[name] - value) > TOLERANCE * abs(value) + _floor(name):
                    misses.append((trial, condition, name, value, found[name]))
    assert compared > 10000
    assert not misses, misses[:10]


def test_the_list_holds_unsized_trials_and_conditions_off_the_tables():
    before = make_case.read(CASE / "figures.json")
    unsized = [found["unsized"] for found in before.values() if "unsized" in found]
    errors = [key for found in before.values() for key, values in found.get("conditions", {}).items()
              if "error" in values]
    assert any("Mn and Mp" in text for text in unsized) and any("um for gm matching" in text for text in unsized)
    assert 1 <= len(errors) < 14


def test_a_garbled_case_file_fails(tmp_path):
    path = tmp_path / "figures.json"
    path.write_text((CASE / "figures.json").read_text().replace('"names"', '"nombres"', 1))
    with pytest.raises(KeyError):
        make_case.read(path)


# CONDITIONS IN ONE PASS

@pytest.fixture(scope="module")
def sizing():
    return r2r.size(SIZED, str(BUILT), 5e-6)


def _same(first, second):
    for name in ("gain_db", "ugf_mhz", "pm_deg", "gm", "i_q_ua", "offset_mv"):
        assert np.array_equal(first[name], second[name], equal_nan=True), name
    for name in ("slew_vus", "iq_ua", "gbw_spread_pct", "psrr_dc_db", "mid", "v_sw"):
        assert first[name] == second[name], name
    assert first["swing"] == second["swing"]
    assert first["branches_ua"] == second["branches_ua"]
    for name, value in first["headroom"].items():
        assert np.array_equal(np.atleast_1d(value), np.atleast_1d(second["headroom"][name])), name


def test_each_condition_of_a_pass_reads_as_it_does_alone_in_either_order(sizing):
    evaluator = r2r.Evaluator(sizing, str(BUILT), {"nfet_g5v0d10v5": 5.0, "pfet_g5v0d10v5": 5.0})
    tt = r2r.Condition("tt", 3.3, 10e-12, 27.0)
    cold = r2r.Condition("ss_cold", 2.5, 10e-12, -40.0)
    alone = [evaluator.run(tt), evaluator.run(cold)]
    forward = evaluator.run_all([tt, cold])
    backward = evaluator.run_all([cold, tt])
    # The two conditions differ, so a figure taken over the wrong steps shows
    assert alone[0]["slew_vus"] != alone[1]["slew_vus"] and alone[0]["iq_ua"] != alone[1]["iq_ua"]
    assert len(alone[0]["vcm"]) != len(alone[1]["vcm"])
    for found, expected in ((forward[0], alone[0]), (forward[1], alone[1]), (backward[0], alone[1]),
                            (backward[1], alone[0])):
        _same(found, expected)


def test_a_condition_off_the_tables_is_an_error_of_that_condition_alone(spec, sizing, monkeypatch):
    corners = spec.corners
    run_all = r2r.Evaluator.run_all

    def failing(self, conditions):
        if any(condition.corner == "ss_hot" and condition.vdd == 2.5 for condition in conditions):
            if len(conditions) == 1:
                raise OutsideTable("ss_hot, 2.5 V leaves the tables")
            error = OutsideTable("somewhere in the pass")
            error.condition = next(number for number, condition in enumerate(conditions)
                                   if condition.corner == "ss_hot" and condition.vdd == 2.5)
            raise error
        return run_all(self, conditions)

    monkeypatch.setattr(r2r.Evaluator, "run_all", failing)
    found = r2r.evaluate(sizing, str(BUILT), {"nfet_g5v0d10v5": 5.0, "pfet_g5v0d10v5": 5.0}, corners, [2.5, 3.3])
    assert list(found) == [(corner.name, vdd) for corner in corners for vdd in (2.5, 3.3)]
    assert found[("ss_hot", 2.5)] == {"error": "ss_hot, 2.5 V leaves the tables"}
    assert all("error" not in value for key, value in found.items() if key != ("ss_hot", 2.5))


def test_the_first_fall_below_unity_is_taken_in_each_row():
    magnitude = np.array([[3.0, 2.0, 0.5, 0.2, 2.0, 0.5] + [0.1] * 275,
                          [3.0, 2.0, 1.5, 1.2, 0.8, 0.5] + [0.1] * 275,
                          [0.5] * 281,
                          [3.0] * 281])
    phase = np.tile(-np.linspace(90, 200, 281), (4, 1))
    ugf, pm = r2r.Evaluator._crossing(magnitude, phase)
    log_f = np.log10(r2r.FREQUENCIES)
    t = math.log10(2.0) / (math.log10(2.0) - math.log10(0.5))
    assert ugf[0] == pytest.approx(10 ** (log_f[1] + t * (log_f[2] - log_f[1])))
    t = math.log10(1.2) / (math.log10(1.2) - math.log10(0.8))
    assert ugf[1] == pytest.approx(10 ** (log_f[3] + t * (log_f[4] - log_f[3])))
    assert pm[1] == pytest.approx(180 + phase[1, 3] + t * (phase[1, 4] - phase[1, 3]))
    assert math.isnan(ugf[2]) and math.isnan(pm[2]) and math.isnan(ugf[3]) and math.isnan(pm[3])


# STACKED CURVES

@pytest.mark.parametrize("order", [("tt", "ss_cold"), ("ss_cold", "tt")])
def test_stacked_curves_give_each_corner_its_own_values(order):
    stack = device.stack(str(BUILT), order, NFET, 2.0)
    random = np.random.default_rng(7)
    vgs, vds, vsb = random.uniform(1.2, 2.5, 50), random.uniform(0.02, 3.0, 50), random.uniform(0.0, 2.2, 50)
    corner = np.arange(50) % 2
    found = stack.held(["id", "gm", "vdsat"], vgs, vds, vsb, corner)
    for index, name in enumerate(order):
        own = device.curves(str(BUILT), name, NFET, 2.0).at(["id", "gm", "vdsat"], vgs, vds, vsb)
        for quantity in ("id", "gm", "vdsat"):
            assert found[quantity][corner == index] == pytest.approx(own[quantity][corner == index], rel=1e-12)
        # Saturated points only, since a density in triode may lie above the sweep
        mine = (corner == index) & (vds > 0.5)
        density = own["id"][mine]
        inverse = stack.vgs_at(density, vds[mine], vsb[mine], np.full(mine.sum(), index))
        expected = device.curves(str(BUILT), name, NFET, 2.0).vgs_at(density, vds[mine], vsb[mine])
        assert mine.sum() > 10
        assert inverse == pytest.approx(expected, rel=1e-12)


def test_a_voltage_that_is_not_a_number_names_its_corner_and_point():
    stack = device.stack(str(BUILT), ("tt", "ss_cold"), NFET, 2.0)
    vgs = np.array([1.0, 1.0, np.nan])
    with pytest.raises(OutsideTable, match="at ss_cold: a voltage is not a number") as raised:
        stack.held(["id"], vgs, 1.0, 0.0, np.array([0, 0, 1]))
    assert raised.value.point == (2, (3,))


def test_a_density_above_the_sweep_names_its_corner():
    stack = device.stack(str(BUILT), ("tt", "ss_cold"), NFET, 2.0)
    with pytest.raises(OutsideTable, match="at tt: log10 ID/W") as raised:
        stack.vgs_at(np.array([1e-6, 1.0]), 1.0, 0.0, np.array([1, 0]))
    assert raised.value.point == (1, (2,))


# SOLVES

def test_halving_then_false_position_finds_an_exponential_root_closely():
    target = np.array([1e-9, 1e-7, 1e-5])
    roots = device.bisect(lambda v: target - 1e-12 * np.exp(v / 0.035), np.zeros(3), np.full(3, 3.3))
    assert roots == pytest.approx(0.035 * np.log(target / 1e-12), abs=2e-6)


@pytest.mark.parametrize("low, high", [(0.0, 1.0), (-2.0, 0.5)])
def test_a_residual_of_one_sign_gives_the_end_it_stays_on(low, high):
    steps = 20
    inward = (high - low) * 2.0 ** -(steps + 1)
    above = device.bisect(lambda v: np.full_like(v, 1.0), np.array([low]), np.array([high]), steps=steps)
    below = device.bisect(lambda v: np.full_like(v, -1.0), np.array([low]), np.array([high]), steps=steps)
    assert above[0] == pytest.approx(high - inward, abs=1e-15)
    assert below[0] == pytest.approx(low + inward, abs=1e-15)


def test_a_root_just_inside_either_end_is_found():
    span = 3.3
    near = np.array([span * 1e-4, span * (1 - 1e-4)])
    roots = device.bisect(lambda v: near - v, np.zeros(2), np.full(2, span))
    assert roots == pytest.approx(near, abs=1e-9)
