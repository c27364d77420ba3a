import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from tetra_sizer import invariants, kit, opbench, sizing, spec as specs, spice, tables
from tetra_sizer.device import curves
from tetra_sizer.topologies import r2r

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DESIGN = {"ibias_ua": 5.0, "iref_ua": 7.5, "ib_ua": 33.0, "n": 3}
FLOOR = invariants.PAIR_ON * 4 * 7.5e-6


@pytest.fixture(scope="module")
def found():
    return opbench.devices((CASES / "opbench_block.spice").read_text())


# NETLIST

def test_every_mos_device_is_found_with_its_path(found):
    paths = [device.path for device in found]
    assert paths == ["x1.xpn.xm1", "x1.xpn.xm2", "x1.xpp.xm3", "x1.xpp.xm4", "x1.xgm.xmc5", "x1.xgm.xmc6",
                     "x1.xgm.xmc10", "x1.xgm.xmc11", "x1.xab.xmn", "x1.xab.xmp"]
    assert {device.path: device.kind for device in found}["x1.xab.xmp"] == "p"
    assert found[0].probe("id") == "@m.x1.xpn.xm1.msky130_fd_pr__nfet_g5v0d10v5[id]"
    assert found[0].cell == "r2r_pair_n"


def test_a_missing_subcircuit_fails():
    text = (CASES / "opbench_block.spice").read_text().replace(".subckt r2r_class_ab", ".subckt r2r_other")
    with pytest.raises(opbench.OpBenchError, match="no subcircuit r2r_class_ab"):
        opbench.devices(text)


def test_a_missing_output_device_fails():
    text = (CASES / "opbench_block.spice").read_text().replace("XMP out", "XMQ out")
    with pytest.raises(opbench.OpBenchError, match="x1.xab.xmp"):
        opbench.devices(text)


# TABLE

def table(found, rows):
    """An op table as ngspice writes it: rows of (vcm, {path: (id, margin)}) with every other value fixed."""
    header = ["v-sweep", "out_v", "iq", "iss"] + [f"node_{node}" for node in opbench.NODES]
    header += [f"{device.vector}_{key}" for device in found for key in ("id", "margin")]
    lines = [" ".join(header)]
    for vcm, values in rows:
        words = [vcm, 1.65, 300e-6, 300e-6] + [1.0] * len(opbench.NODES)
        for device in found:
            idle = 99e-6 if device.path in opbench.OUTPUT.values() else 10e-6
            current, margin = values.get(device.path, (idle, 0.5))
            words += [current, margin]
        lines.append(" ".join(f"{word:.8e}" for word in words))
    return "\n".join(lines) + "\n"


def rails(found, middle=None, low=None, high=None):
    """Three steps (0 V, mid, VDD) of a block whose pairs hand over as the circuit does."""
    low = low or {}
    middle = middle or {}
    high = high or {}
    zero = {"x1.xpn.xm1": (1e-12, -1.0), "x1.xpn.xm2": (1e-12, -1.0), "x1.xpp.xm3": (14e-6, 0.6),
            "x1.xpp.xm4": (14e-6, 0.6), "x1.xgm.xmc11": (0.0, 0.5), "x1.xgm.xmc5": (0.1e-6, -0.2),
            "x1.xgm.xmc6": (30e-6, 0.5)}
    mid = {"x1.xpn.xm1": (1.5e-6, 1.0), "x1.xpn.xm2": (1.5e-6, 1.0), "x1.xpp.xm3": (8e-6, 0.6),
           "x1.xpp.xm4": (8e-6, 0.6), "x1.xgm.xmc11": (10e-6, 0.5), "x1.xgm.xmc5": (3e-6, 0.05),
           "x1.xgm.xmc10": (26e-6, 0.05), "x1.xgm.xmc6": (30e-6, 0.5)}
    top = {"x1.xpn.xm1": (5.5e-6, 1.0), "x1.xpn.xm2": (5.5e-6, 1.0), "x1.xpp.xm3": (1e-12, -1.0),
           "x1.xpp.xm4": (1e-12, -1.0), "x1.xgm.xmc11": (26e-6, 0.5), "x1.xgm.xmc5": (11e-6, 0.5),
           "x1.xgm.xmc6": (30e-6, 0.5)}
    return [(0.0, {**zero, **low}), (1.65, {**mid, **middle}), (3.3, {**top, **high})]


def test_the_table_reads_back(found):
    steps = opbench.read(table(found, rails(found)), found, [0.0, 1.65, 3.3])
    assert [step.vcm for step in steps] == [0.0, 1.65, 3.3]
    assert steps[1].current["x1.xgm.xmc5"] == pytest.approx(3e-6)
    assert steps[2].margin["x1.xab.xmn"] == pytest.approx(0.5)
    assert steps[0].node["gp"] == pytest.approx(1.0)


def test_a_missing_column_fails(found):
    text = table(found, rails(found)).replace("x1_xab_xmp_margin", "x1_xab_xmp_other")
    with pytest.raises(opbench.OpBenchError, match="no column x1_xab_xmp_margin"):
        opbench.read(text, found, [0.0])


def test_a_garbled_value_fails(found):
    lines = table(found, rails(found)).splitlines()
    lines[2] = lines[2].replace("1.65000000e+00", "1.65e+0x", 1)
    with pytest.raises(opbench.OpBenchError, match="unparsed line"):
        opbench.read("\n".join(lines), found, [0.0, 1.65, 3.3])


def test_a_short_row_fails(found):
    lines = table(found, rails(found)).splitlines()
    lines[2] = lines[2].rsplit(" ", 1)[0]
    with pytest.raises(opbench.OpBenchError, match="values for"):
        opbench.read("\n".join(lines), found, [0.0, 1.65, 3.3])


def test_a_step_with_no_row_fails(found):
    with pytest.raises(opbench.OpBenchError, match="0 rows at the common mode 2 V"):
        opbench.read(table(found, rails(found)), found, [0.0, 2.0])


@pytest.mark.parametrize("word", ["nan", "-nan", "inf"])
def test_a_value_that_is_not_a_number_fails(found, word):
    lines = table(found, rails(found)).splitlines()
    words = lines[2].split()
    words[-1] = word
    lines[2] = " ".join(words)
    with pytest.raises(opbench.OpBenchError, match="not a number"):
        opbench.read("\n".join(lines), found, [0.0, 1.65, 3.3])


def test_two_rows_at_one_step_fail(found):
    lines = table(found, rails(found)).splitlines()
    with pytest.raises(opbench.OpBenchError, match="2 rows at the common mode 1.65 V"):
        opbench.read("\n".join([*lines, lines[2]]), found, [0.0, 1.65, 3.3])


def test_an_empty_table_fails(found):
    with pytest.raises(opbench.OpBenchError, match="empty"):
        opbench.read("", found, [0.0])


def test_currents_that_do_not_add_up_fail(found):
    text = table(found, rails(found)).replace("3.00000000e-04 3.00000000e-04", "3.00000000e-04 2.98000000e-04", 1)
    with pytest.raises(opbench.OpBenchError, match="false operating point"):
        opbench.read(text, found, [0.0, 1.65, 3.3])


# INTENT AND INVARIANTS ON BENCH OUTPUT

def failures(found, rows):
    steps = opbench.read(table(found, rows), found, [row[0] for row in rows])
    points, currents = opbench.judge(steps, found, {}, DESIGN, "tt", 3.3)
    return invariants.headroom(points), invariants.output_n_ib(33e-6, 3, currents)


def test_devices_out_of_their_mode_are_not_judged(found):
    # Off pairs, both tails in the band and the switch when off all sit under 100 mV here
    headroom, _ = failures(found, rails(found))
    assert headroom == []


def test_the_nmos_tail_is_judged_past_the_band(found):
    # At 96% of its rail current the NMOS tail is out of the band and must be saturated
    rows = rails(found, middle={"x1.xpn.xm1": (5.28e-6, 1.0), "x1.xpn.xm2": (5.28e-6, 1.0)})
    headroom, _ = failures(found, rows)
    assert headroom == ["xgm.xmc5 at tt, 3.3 V, common mode 1.650 V: VDS - VDSAT = 50 mV, under 100 mV"]
    # At 94% it is in the band
    rows = rails(found, middle={"x1.xpn.xm1": (5.17e-6, 1.0), "x1.xpn.xm2": (5.17e-6, 1.0)})
    assert failures(found, rows)[0] == []


def test_headroom_just_past_its_limit(found):
    assert failures(found, rails(found, high={"x1.xab.xmn": (99e-6, 0.1001)}))[0] == []
    headroom, _ = failures(found, rails(found, high={"x1.xab.xmn": (99e-6, 0.0999)}))
    assert headroom == ["xab.xmn at tt, 3.3 V, common mode 3.300 V: VDS - VDSAT = 100 mV, under 100 mV"]


@pytest.mark.parametrize("first, second", [(0.02, 0.08), (0.08, 0.02)])
def test_the_worst_headroom_leads_in_either_order(found, first, second):
    rows = rails(found, low={"x1.xab.xmn": (99e-6, first)}, high={"x1.xab.xmp": (99e-6, second)})
    headroom, _ = failures(found, rows)
    assert len(headroom) == 2
    assert "= 20 mV" in headroom[0]


def test_output_current_just_past_25_percent(found):
    inside = {"x1.xab.xmn": (99e-6 * 1.2499, 0.5), "x1.xab.xmp": (99e-6 * 0.7501, 0.5)}
    assert failures(found, rails(found, middle=inside))[1] == []
    outside = {"x1.xab.xmn": (99e-6 * 1.2501, 0.5)}
    _, current = failures(found, rails(found, middle=outside))
    assert current == ["out_n at tt, 3.3 V, common mode 1.650 V: 123.8 uA is +25% from n IB = 99.0 uA"]
    under = {"x1.xab.xmp": (99e-6 * 0.7499, 0.5)}
    assert failures(found, rails(found, middle=under))[1][0].startswith("out_p at tt, 3.3 V, common mode 1.650 V")


@pytest.mark.parametrize("high, low", [(140e-6, 60e-6), (60e-6, 140e-6)])
def test_the_worst_output_current_leads_in_either_order(found, high, low):
    rows = rails(found, low={"x1.xab.xmn": (high, 0.5)}, high={"x1.xab.xmn": (low, 0.5)})
    _, current = failures(found, rows)
    assert "140.0 uA is +41%" in current[0]


def test_the_summary_gives_the_largest_switch_share(found):
    rows = rails(found, middle={"x1.xgm.xmc6": (30e-6, 0.5)}, high={"x1.xgm.xmc6": (28e-6, 0.5)})
    steps = opbench.read(table(found, rows), found, [0.0, 1.65, 3.3])
    # 26 uA of the switch into a 28 uA sink at VDD, against 10 into 30 at mid-supply
    assert opbench.summary({("tt", 3.3): steps})[0].endswith("switch up to 0.929 of the sink")


@pytest.mark.parametrize("sink, failed", [(26e-6 / 0.8999, False), (26e-6 / 0.9001, True)])
def test_the_switch_share_just_past_its_limit_on_each_side(found, sink, failed):
    rows = rails(found, middle={"x1.xgm.xmc6": (30e-6, 0.5)}, high={"x1.xgm.xmc6": (sink, 0.5)})
    steps = opbench.read(table(found, rows), found, [0.0, 1.65, 3.3])
    failures = opbench.switch_share({("tt", 3.3): steps}, 0.90)
    assert bool(failures) is failed
    if failed:
        assert failures[0] == "switch at tt, 3.3 V, common mode 3.300 V: 0.900 of the sink, over 0.9"


@pytest.mark.parametrize("first, second", [("tt", "ss_cold"), ("ss_cold", "tt")])
def test_the_largest_switch_share_leads_in_either_order(found, first, second):
    runs = {}
    for name, sink in ((first, 27e-6), (second, 26.5e-6)):
        rows = rails(found, middle={"x1.xgm.xmc6": (30e-6, 0.5)}, high={"x1.xgm.xmc6": (sink, 0.5)})
        runs[(name, 3.3)] = opbench.read(table(found, rows), found, [0.0, 1.65, 3.3])
    failures = opbench.switch_share(runs, 0.90)
    assert [failure.condition[0] for failure in failures] == [second, first]
    assert failures[0].figure == pytest.approx(26 / 26.5)


def test_one_step_is_not_enough(found):
    steps = opbench.read(table(found, rails(found)[:1]), found, [0.0])
    with pytest.raises(opbench.OpBenchError, match="two or more"):
        opbench.judge(steps, found, {}, DESIGN, "tt", 3.3)


@pytest.mark.parametrize("share, judged", [(0.949, False), (0.951, True)])
def test_tail_intent_at_the_band_share(share, judged):
    i_n = np.array([0.0, share * 10e-6, 10e-6])
    i_p = np.array([20e-6, 5e-6, 0.0])
    i_switch = np.array([0.0, 10e-6, 20e-6])
    assert bool(invariants.intended_saturated("tail_n", i_n, i_p, i_switch, FLOOR)[1]) is judged


@pytest.mark.parametrize("role, step, i_n, i_p, i_switch", [
    ("tail_n", 1, [0.0, 5.3, 6.0, 5.5], [6.0, 2.0, 1.0, 0.0], [0.0, 1.0, 2.0, 3.0]),
    ("tail_p", 2, [0.0, 1.0, 2.0, 3.0], [5.5, 6.0, 5.3, 0.0], [0.0, 0.5, 1.0, 6.0]),
    ("tail_p", 1, [0.0, 1.0, 2.0, 3.0], [6.0, 2.0, 1.0, 0.0], [0.0, 5.3, 6.0, 5.5]),
])
def test_the_band_is_taken_from_the_rail_current_not_the_peak(role, step, i_n, i_p, i_switch):
    # A pair or switch that peaks inside the sweep above its rail value; 5.3 is past 95% of
    # the rail value 5.5, and under 95% of the peak 6.0
    intent = invariants.intended_saturated(role, np.array(i_n) * 1e-6, np.array(i_p) * 1e-6,
                                           np.array(i_switch) * 1e-6, FLOOR)
    assert bool(intent[step]) is True


def test_the_pmos_tail_is_judged_while_it_feeds_the_switch():
    i_n = np.array([0.0, 5e-6, 10e-6])
    i_p = np.array([20e-6, 10e-6, 0.0])
    i_switch = np.array([0.0, 10e-6, 20e-6])
    assert list(invariants.intended_saturated("tail_p", i_n, i_p, i_switch, FLOOR)) == [True, False, True]


@pytest.mark.parametrize("current, judged", [(FLOOR * 0.99, False), (FLOOR * 1.01, True)])
def test_a_pair_is_judged_once_it_conducts(current, judged):
    i_n = np.array([current, 5e-6, 10e-6])
    i_p = np.array([20e-6, 10e-6, 0.0])
    assert bool(invariants.intended_saturated("pair_n", i_n, i_p, i_p, FLOOR)[0]) is judged


def test_garbled_currents_fail_the_intent():
    with pytest.raises(invariants.InvariantError, match="not a number"):
        invariants.intended_saturated("tail_n", [0.0, math.nan], [1.0, 0.0], [0.0, 1.0], FLOOR)
    with pytest.raises(invariants.InvariantError, match="same two or more steps"):
        invariants.intended_saturated("tail_n", [0.0, 1.0], [1.0], [0.0, 1.0], FLOOR)


# LISTED MISSES

SPEC_CONDITIONS = [(corner, vdd) for corner in ("tt", "ss_cold", "ff_hot", "tt_hot") for vdd in (3.3, 2.5)]
ROW = "check-op: fails only at ff_hot 3.3 V and tt_hot 3.3 V, at worst +39.0%"


def output(current, corner="ff_hot", vdd=3.3):
    """output_n_ib failures of out_n at one condition, against n IB = 91 uA."""
    return invariants.output_n_ib(6.5e-6 * 1.75 * 4, 2, [("out_n", (corner, vdd, 0.0), current)])


def listed(text=ROW, name="output_n_ib"):
    return {name: opbench.bound(name, f"words of a reason; {text}", SPEC_CONDITIONS)}


def test_a_miss_inside_its_row_passes():
    failures = {"headroom": [], "output_n_ib": output(91e-6 * 1.389) + output(91e-6 * 1.30, "tt_hot")}
    lines, status = opbench.verdict(failures, listed())
    assert status == 0
    assert "inside its row" in lines[1]


def test_a_miss_at_one_condition_more_fails():
    failures = {"output_n_ib": output(91e-6 * 1.30) + output(91e-6 * 1.30, "tt_hot", 2.5)}
    lines, status = opbench.verdict(failures, listed())
    assert status == 1
    assert "1 of them outside" in lines[0] and "tt_hot, 2.5 V" in lines[0]


@pytest.mark.parametrize("error, status", [(0.38, 0), (0.40, 1), (-0.38, 1), (-0.40, 1), (-0.26, 1)])
def test_a_figure_past_the_listed_one_on_each_side_fails(error, status):
    _, found = opbench.verdict({"output_n_ib": output(91e-6 * (1 + error))}, listed())
    assert found == status


@pytest.mark.parametrize("worst, status", [("-39.0%", 0), ("-37.0%", 1), ("+39.0%", 1)])
def test_a_negative_bound_holds_only_negative_figures(worst, status):
    row = listed(f"check-op: fails only at ss_cold 2.5 V, at worst {worst}")
    _, found = opbench.verdict({"output_n_ib": output(91e-6 * 0.62, "ss_cold", 2.5)}, row)
    assert found == status


@pytest.mark.parametrize("margin, status", [(0.061, 0), (0.059, 1)])
def test_a_headroom_bound_in_millivolts(margin, status):
    points = [("xab.xm8", ("ss_cold", 2.5, 1.0), margin)]
    row = listed("check-op: fails only at ss_cold 2.5 V, at worst 60 mV", name="headroom")
    _, found = opbench.verdict({"headroom": invariants.headroom(points)}, row)
    assert found == status


def test_the_worst_outside_the_row_leads_in_either_order():
    for order in ((0, 1), (1, 0)):
        given = [("out_n", ("tt", 3.3, 0.0), 91e-6 * 0.50), ("out_n", ("tt", 2.5, 0.0), 91e-6 * 0.70)]
        failures = invariants.output_n_ib(6.5e-6 * 1.75 * 4, 2, [given[index] for index in order])
        lines, _ = opbench.verdict({"output_n_ib": failures}, listed())
        assert "worst outside: out_n at tt, 3.3 V" in lines[0]


def test_a_row_without_a_bound_holds_no_failure():
    row = {"output_n_ib": opbench.bound("output_n_ib", "not met at 125 C", SPEC_CONDITIONS)}
    lines, status = opbench.verdict({"output_n_ib": output(91e-6 * 1.30)}, row)
    assert status == 1 and "states no" in lines[0]


@pytest.mark.parametrize("text, message", [
    ("check-op: fails only at ff_hot 3.3 V, at worst 39.0%", "no sign"),
    ("check-op: fails only at ff_hot 3.3 V, at worst +39.0 mV", "a bound in mV"),
    ("check-op: fails only at nocorner 3.3 V, at worst +39.0%", "no corner and supply"),
    ("check-op: fails only at ff_hot 5 V, at worst +39.0%", "no corner and supply"),
    ("check-op: fails only at ff_hot at 3.3 V, at worst +39.0%", "unparsed condition"),
    ("check-op: fails at ff_hot 3.3 V", "unparsed bound"),
    ("check-op: fails only at ff_hot 3.3 V, at worst +39.0%%", "unparsed bound"),
])
def test_a_garbled_bound_fails(text, message):
    with pytest.raises(opbench.OpBenchError, match=message):
        listed(text)


@pytest.mark.parametrize("failures, rows, status", [
    ({"headroom": [], "output_n_ib": []}, set(), 0),
    ({"headroom": [], "output_n_ib": "over"}, {"output_n_ib"}, 0),
    ({"headroom": [], "output_n_ib": "over"}, set(), 1),
    ({"headroom": "over", "output_n_ib": []}, {"output_n_ib"}, 1),
    ({"headroom": [], "output_n_ib": []}, {"headroom"}, 1),
])
def test_a_miss_passes_only_while_listed(failures, rows, status):
    given = {name: output(91e-6 * 1.30) if value == "over" else value for name, value in failures.items()}
    if given["headroom"] == "over":
        given["headroom"] = invariants.headroom([("xab.xm8", ("ff_hot", 3.3, 1.0), 0.05)])
    lines, found = opbench.verdict(given, {name: listed()["output_n_ib"] for name in rows})
    assert found == status
    if status and not any(given.values()):
        assert any("must leave signoff/pending" in line for line in lines)


def test_pending_rows_of_invariants_are_read(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# x tetra:invariant:output_n_ib\n"
                    "tetra:invariant:headroom     a reason of words\n"
                    f"tetra:invariant:output_n_ib  fails at 125 C; {ROW}\n"
                    "r2r_opamp:spec:gain_3v3*   the same as tetra:invariant:monticelli_2x\n")
    rows = opbench.pending_invariants(path, SPEC_CONDITIONS)
    assert sorted(rows) == ["headroom", "output_n_ib"]
    assert rows["headroom"] is None
    assert rows["output_n_ib"].conditions == {("ff_hot", 3.3), ("tt_hot", 3.3)}
    assert rows["output_n_ib"].worst == 39.0


# THE RUNNER, WITH A STAND-IN FOR EACH RUN

@pytest.fixture
def runner(monkeypatch, tmp_path):
    """opbench.main on the cut-down netlist, each run replaced by a table of the given rows."""
    from concurrent.futures import ThreadPoolExecutor
    ran = []

    def run(rows, pending_text="# no rows\n"):
        def one(job):
            body, _, corner, vdd, _, found, vcms, folder = job
            ran.append((corner.name, vdd))
            if rows is None:
                raise spice.SpiceError(f"{folder}/ngspice.log: singular matrix")
            return corner.name, vdd, opbench.read(table(found, rows(found)), found, [0.0, 1.65, 3.3])
        monkeypatch.setattr(opbench, "_run", one)
        monkeypatch.setattr(opbench, "ProcessPoolExecutor", ThreadPoolExecutor)
        # The stand-in tables carry the output currents of DESIGN, not of the committed sizing
        monkeypatch.setattr(opbench.sizings, "design", lambda path: dict(DESIGN))
        pending = tmp_path / "pending"
        if pending_text is not None:
            pending.write_text(pending_text)
        return opbench.main(["--netlist", str(CASES / "opbench_block.spice"), "--pending", str(pending),
                             "--out", str(tmp_path / "op")])
    return run, ran


def test_the_runner_covers_every_corner_and_supply(runner):
    run, ran = runner
    assert run(rails) == 0
    spec = specs.load(ROOT / "spec" / "r2r_opamp.toml")
    assert sorted(ran) == sorted((corner.name, vdd) for corner in spec.corners for vdd in spec.supplies)
    assert len(ran) == 14


def test_the_runner_exits_1_on_a_miss(runner, capsys):
    run, _ = runner
    assert run(lambda found: rails(found, middle={"x1.xab.xmn": (150e-6, 0.5)})) == 1
    assert "not listed in signoff/pending" in capsys.readouterr().out


@pytest.mark.parametrize("pending_text, message", [
    (None, "No such file"),
    ("tetra:invariant:output_n_ib  fails; check-op: fails only at ff_hot, at worst +39.0%\n", "unparsed condition"),
])
def test_the_runner_exits_1_on_a_missing_or_garbled_pending_list(runner, capsys, pending_text, message):
    run, _ = runner
    assert run(rails, pending_text) == 1
    assert message in capsys.readouterr().err


def test_the_runner_exits_1_on_a_failed_run(runner, capsys):
    run, _ = runner
    assert run(None) == 1
    assert "singular matrix" in capsys.readouterr().err


# THE DRAWN BLOCK IN NGSPICE

@pytest.fixture(scope="module")
def block(tmp_path_factory):
    """The operating-point bench of the committed block at tt and 3.3 V, mid-supply and the rails."""
    for tool in ("xschem", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"the operating-point bench needs {tool}")
    folder = tmp_path_factory.mktemp("op")
    built = ROOT / "build" / "benches" / "r2r_op.spice"
    if not built.is_file():
        result = subprocess.run(["make", "--no-print-directory", "benches"], cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            pytest.fail(f"make benches failed: {(result.stdout + result.stderr)[-300:]}")
    body = built.read_text()
    devices = opbench.devices(body)
    spec = specs.load(ROOT / "spec" / "r2r_opamp.toml")
    corner = next(corner for corner in spec.corners if corner.name == "tt")
    design = sizing.design(ROOT / "design" / "r2r_opamp" / "sizing.toml")
    vcms = [0.0, 1.65, 3.3]
    _, _, steps = opbench._run((body, kit.find(), corner, 3.3, design, devices, vcms, folder / "tt"))
    return devices, steps, design


def test_the_output_pair_runs_near_n_ib(block):
    _, steps, design = block
    # n IB from the sizing: 2 x (1.15 x 4 x 8.5 uA) = 78.2 uA
    target = 2 * 1.15 * 4 * 8.5e-6
    assert design["n"] * design["ib_ua"] * 1e-6 == pytest.approx(target)
    mid = steps[1]
    current = mid.current[opbench.OUTPUT["out_n"]]
    # Within a factor well under 2, and apart from the floating device at IB/2 and the stack at IB
    assert 0.7 * target < current < 1.45 * target
    assert mid.current[opbench.OUTPUT["out_p"]] == pytest.approx(current, rel=0.01)
    assert mid.current["x1.xab.xm5"] < 0.5 * target


def test_one_headroom_against_the_node_voltages(block):
    # The summing source MS7 has its drain on bottom1 and its source on vss; VDSAT comes
    # from the tables at its printed current and VDS
    devices, steps, _ = block
    mid = steps[1]
    groups = sizing.load_groups(ROOT / "design" / "r2r_opamp" / "sizing.toml")
    source = groups["mirror_n"]
    curve = curves(str(ROOT / "build" / "tables"), "tt", "nfet_g5v0d10v5", source.l)
    vds = mid.node["bottom1"]
    density = mid.current["x1.xsum.xms7"] / (source.w * source.units)
    vgs = float(curve.vgs_at(density, vds, 0.0))
    vdsat = float(curve.at(["vdsat"], vgs, vds, 0.0)["vdsat"])
    assert mid.margin["x1.xsum.xms7"] == pytest.approx(vds - vdsat, abs=0.025)
    # The cascode above it sees a VDS of its own, well apart
    assert abs(mid.margin["x1.xsum.xms5"] - mid.margin["x1.xsum.xms7"]) > 0.1


def _condition_run(body, name, vdd, folder):
    spec = specs.load(ROOT / "spec" / "r2r_opamp.toml")
    corner = next(corner for corner in spec.corners if corner.name == name)
    design = sizing.design(ROOT / "design" / "r2r_opamp" / "sizing.toml")
    devices = opbench.devices(body)
    _, _, steps = opbench._run((body, kit.find(), corner, vdd, design, devices, r2r.steps(vdd)[0], folder))
    failures = opbench.check(devices, {(name, vdd): steps}, {}, design, spec.design["switch_share_max"])
    conditions = [(corner.name, supply) for corner in spec.corners for supply in spec.supplies]
    return opbench.verdict(failures, opbench.pending_invariants(ROOT / "signoff" / "pending", conditions))


def test_the_committed_block_stays_inside_its_row_at_ff_hot(block, tmp_path):
    lines, status = _condition_run((ROOT / "build" / "benches" / "r2r_op.spice").read_text(), "ff_hot", 3.3,
                                   tmp_path / "ff_hot")
    assert status == 0, lines
    assert any("output_n_ib fails" in line and "inside its row" in line for line in lines)


def test_the_output_device_at_half_width_fails(block, tmp_path):
    body = (ROOT / "build" / "benches" / "r2r_op.spice").read_text()
    start = body.index("\nXMN out")
    where = body.index("mult=4 m=4", start)
    assert body.count("\n", start, where) == 2
    half = body[:where] + "mult=2 m=2" + body[where + len("mult=4 m=4"):]
    lines, status = _condition_run(half, "ss_cold", 2.5, tmp_path / "ss_cold")
    assert status == 1
    assert "outside its row" in lines[1] and "ss_cold, 2.5 V" in lines[1] and "-48%" in lines[1]
