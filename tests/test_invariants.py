import math

import pytest

from tetra_sizer import invariants
from tetra_sizer.invariants import InvariantError
from tetra_sizer.topologies.r2r import NFET, PFET, Group

TT = ("tt", 3.3)
COLD = ("ss_cold", 2.5)


# HEADROOM

def test_headroom_just_past_the_limit_on_each_side():
    assert invariants.headroom([("mirror_n", ("tt", 3.3, 0.0), 0.1001)]) == []
    failures = invariants.headroom([("mirror_n", ("tt", 3.3, 0.0), 0.0999)])
    assert len(failures) == 1
    assert "mirror_n at tt, 3.3 V, common mode 0.000 V" in failures[0]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_headroom_lists_the_worst_first_in_either_order(order):
    points = [("sink_ib_n", ("ss_cold", 2.5, None), 0.05), ("cascode_p", ("ff_hot", 3.3, 3.3), -0.02)]
    failures = invariants.headroom([points[index] for index in order])
    assert failures[0].startswith("cascode_p at ff_hot, 3.3 V")
    assert failures[1].startswith("sink_ib_n at ss_cold, 2.5 V:")


@pytest.mark.parametrize("value", [math.nan, None, "0.2", math.inf])
def test_headroom_garbled_value_fails(value):
    with pytest.raises(InvariantError):
        invariants.headroom([("mirror_n", ("tt", 3.3, None), value)])


def test_headroom_without_points_fails():
    with pytest.raises(InvariantError):
        invariants.headroom([])


# IB AND THE TAILS

def test_ib_over_tail_just_past_the_limit_on_each_side():
    assert invariants.ib_over_tail(30e-6, [("tail_p", TT, 29.99e-6)]) == []
    failures = invariants.ib_over_tail(30e-6, [("tail_p", TT, 30.01e-6)])
    assert failures and failures[0].startswith("tail_p at tt, 3.3 V")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_ib_over_tail_worst_first(order):
    tails = [("tail_n", TT, 31e-6), ("tail_p", COLD, 35e-6)]
    failures = invariants.ib_over_tail(30e-6, [tails[index] for index in order])
    assert [line.split()[0] for line in failures] == ["tail_p", "tail_n"]


@pytest.mark.parametrize("ib, tails", [(0.0, [("tail_n", TT, 1e-6)]), (math.nan, [("tail_n", TT, 1e-6)]),
                                       (30e-6, []), (30e-6, [("tail_n", TT, None)])])
def test_ib_over_tail_garbled_fails(ib, tails):
    with pytest.raises(InvariantError):
        invariants.ib_over_tail(ib, tails)


# MONTICELLI LOOPS

def _loops(stack_units=2, float_units=1, stack_l=0.5, out_w=10.0):
    groups = {}
    for side, device, width in (("n", NFET, 10.0), ("p", PFET, 30.0)):
        groups[f"stack_{side}"] = Group(f"stack_{side}", device, width, stack_l, stack_units, count=2)
        groups[f"float_{side}"] = Group(f"float_{side}", device, width, 0.5, float_units, count=2)
        groups[f"out_{side}"] = Group(f"out_{side}", device, out_w if side == "n" else width, 0.5, 8)
    return groups


def test_monticelli_holds_for_two_units_over_one():
    assert invariants.monticelli_2x(_loops()) == []


@pytest.mark.parametrize("stack_units", [1, 3, 4])
def test_monticelli_fails_off_twice(stack_units):
    failures = invariants.monticelli_2x(_loops(stack_units=stack_units))
    assert any("stack_n" in line and "not twice" in line for line in failures)


def test_monticelli_fails_a_loop_of_mixed_lengths():
    failures = invariants.monticelli_2x(_loops(stack_l=1.0))
    assert any(line.startswith("stack_n: unit 10/1") for line in failures)


@pytest.mark.parametrize("side, name", [("n", "stack_n"), ("p", "out_p")])
def test_monticelli_fails_a_unit_of_other_fingers(side, name):
    groups = _loops()
    old = groups[name]
    groups[name] = Group(old.name, old.device, old.w, old.l, old.units, nf=2, count=old.count)
    failures = invariants.monticelli_2x(groups)
    assert len(failures) == 1 and failures[0].startswith(f"{name}: unit") and "nf 2" in failures[0]


def test_monticelli_fails_an_output_unit_of_another_width():
    assert any(line.startswith("out_n") for line in invariants.monticelli_2x(_loops(out_w=12.0)))


def test_monticelli_missing_group_fails():
    groups = _loops()
    del groups["float_p"]
    with pytest.raises(InvariantError):
        invariants.monticelli_2x(groups)


# OUTPUT PAIR AT n IB

def test_output_n_ib_just_past_the_limit_on_each_side():
    # n IB = 4 x 20 uA = 80 uA, so 25% is 20 uA either way
    inside = [("out_n", TT, 99.9e-6), ("out_p", TT, 60.1e-6)]
    assert invariants.output_n_ib(20e-6, 4, inside) == []
    above = invariants.output_n_ib(20e-6, 4, [("out_n", TT, 100.1e-6)])
    below = invariants.output_n_ib(20e-6, 4, [("out_p", TT, 59.9e-6)])
    assert "+25%" in above[0] and "-25%" in below[0]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_output_n_ib_worst_first(order):
    currents = [("out_n", TT, 120e-6), ("out_p", COLD, 30e-6)]  # +50% and -62.5%
    failures = invariants.output_n_ib(20e-6, 4, [currents[index] for index in order])
    assert failures[0].startswith("out_p at ss_cold, 2.5 V") and failures[1].startswith("out_n at tt")


@pytest.mark.parametrize("n, currents", [(0, [("out_n", TT, 80e-6)]), (2.5, [("out_n", TT, 80e-6)]),
                                         (4, []), (4, [("out_n", TT, math.nan)])])
def test_output_n_ib_garbled_fails(n, currents):
    with pytest.raises(InvariantError):
        invariants.output_n_ib(20e-6, n, currents)


# Wp/Wn FROM gm

def test_wp_wn_just_past_the_limit_on_each_side():
    assert invariants.wp_wn_from_gm(1e-3, 1.0199e-3, TT) == []
    assert invariants.wp_wn_from_gm(1e-3, 0.9801e-3, TT) == []
    assert invariants.wp_wn_from_gm(1e-3, 1.0201e-3, TT)
    assert invariants.wp_wn_from_gm(1e-3, 0.9799e-3, TT)


@pytest.mark.parametrize("gm_n, gm_p", [(0.0, 1e-3), (1e-3, None), (math.nan, 1e-3)])
def test_wp_wn_garbled_fails(gm_n, gm_p):
    with pytest.raises(InvariantError):
        invariants.wp_wn_from_gm(gm_n, gm_p, TT)


# NULLING RESISTOR

def test_rz_just_past_the_limit_on_each_side():
    # 2/gm at 1 mS is 2 kOhm
    assert invariants.rz_over_2_gm(2001.0, [("out_n", TT, 1e-3)]) == []
    assert invariants.rz_over_2_gm(1999.0, [("out_n", TT, 1e-3)])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_rz_lists_the_smallest_gm_first(order):
    gms = [("out_n", ("tt_hot", 3.3), 0.5e-3), ("out_p", ("ss_hot", 2.5), 0.4e-3)]
    failures = invariants.rz_over_2_gm(3000.0, [gms[index] for index in order])
    assert failures[0].startswith("out_p at ss_hot, 2.5 V") and failures[1].startswith("out_n at tt_hot")


@pytest.mark.parametrize("rz, gms", [(0.0, [("out_n", TT, 1e-3)]), (3e3, []), (3e3, [("out_n", TT, -1e-3)]),
                                     (3e3, [("out_n", ("tt", "3.3"), 1e-3)])])
def test_rz_garbled_fails(rz, gms):
    with pytest.raises(InvariantError):
        invariants.rz_over_2_gm(rz, gms)
