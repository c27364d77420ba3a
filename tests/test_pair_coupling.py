import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "pair_coupling.py"
CASES = ROOT / "tests" / "cases" / "coupling"
FIXTURES = ROOT / "tests" / "fixtures" / "coupling"
BALANCED = (CASES / "balanced.spice").read_text()
FLOATING = (FIXTURES / "floating.spice").read_text()
FLOATING_LINE = "C20 m3_400_600# vss 0.46526f $ **FLOATING"
RESULT_LINE = re.compile(r"^\w+ = -?\d+\.\d{4}$")


def run(path, swap=True, extra=()):
    command = [sys.executable, str(SCRIPT), str(path), "--pair", "dinp", "dinn", *extra]
    if swap:
        command += ["--swap", "inp", "inn"]
    result = subprocess.run(command, capture_output=True, text=True)
    *body, last = result.stdout.splitlines()
    for line in body:
        assert RESULT_LINE.match(line), f"unparsed line {line!r}"
    assert (last == "pair_coupling: PASS") == (result.returncode == 0), result.stdout
    return result.returncode, dict(line.split(" = ") for line in body), last


def variant(tmp_path, old, new):
    assert old in BALANCED
    path = tmp_path / "case.spice"
    path.write_text(BALANCED.replace(old, new, 1))
    return path


def test_balanced():
    code, values, _ = run(CASES / "balanced.spice")
    assert code == 0
    assert values["dinp_total_ff"] == values["dinn_total_ff"] == "33.7000"
    assert values["worst_share_above_floor"] == "0.0000"


@pytest.mark.parametrize("old, new, code", [
    ("C1 dinn tail 10.0f", "C1 dinn tail 8.49f", 1),   # dinn low, just past 15%
    ("C0 dinp tail 10.0f", "C0 dinp tail 8.49f", 1),   # dinp low, just past 15%
    ("C1 dinn tail 10.0f", "C1 dinn tail 8.51f", 0),   # just inside
    ("C0 dinp tail 10.0f", "C0 dinp tail 8.51f", 0),
    ("C5 dinn inp 0.7f", "C5 dinn inp 0.21f", 0),      # 0.49 fF apart, under the floor
    ("C5 dinn inp 0.7f", "C5 dinn inp 0.19f", 1),      # 0.51 fF apart
    ("C4 dinp inn 0.7f", "C4 dinp inn 0.21f", 0),
    ("C4 dinp inn 0.7f", "C4 dinp inn 0.19f", 1),
    ("C9 tail vss 9.8f", "C9 tail vss 9.8f\nC10 dinp sub 0.49f", 0),  # dinn has none
    ("C9 tail vss 9.8f", "C9 tail vss 9.8f\nC10 dinp sub 0.51f", 1),
    ("C9 tail vss 9.8f", "C9 tail vss 9.8f\nC10 dinn sub 0.49f", 0),  # dinp has none
    ("C9 tail vss 9.8f", "C9 tail vss 9.8f\nC10 dinn sub 0.51f", 1),
    ("C4 dinp inn 0.7f", "C4 dinp inp 0.7f", 1),       # gate coupling on the wrong side
])
def test_limits(tmp_path, old, new, code):
    assert run(variant(tmp_path, old, new))[0] == code


def test_worst_share_both_orders(tmp_path):
    _, low_b, _ = run(variant(tmp_path, "C1 dinn tail 10.0f", "C1 dinn tail 9.0f"))
    _, low_a, _ = run(variant(tmp_path, "C0 dinp tail 10.0f", "C0 dinp tail 9.0f"))
    assert low_b["worst_share_above_floor"] == low_a["worst_share_above_floor"] == "0.1000"


@pytest.mark.parametrize("tail, vss", [
    ("8.8f", "9.4f"),   # larger share on tail, first in net order
    ("9.4f", "8.8f"),   # larger share on vss, last
])
def test_worst_of_two_nets(tmp_path, tail, vss):
    path = tmp_path / "case.spice"
    path.write_text(f"C0 dinp tail 10.0f\nC1 dinn tail {tail}\nC2 dinp vss 10.0f\nC3 dinn vss {vss}\nC4 dinp dinn 6.0f\n")
    code, values, _ = run(path)
    assert code == 0
    assert values["worst_share_above_floor"] == "0.1200"


def test_worst_share_skips_nets_under_the_floor(tmp_path):
    path = tmp_path / "case.spice"
    path.write_text("C0 dinp tail 10.0f\nC1 dinn tail 9.4f\nC2 dinp vss 1.0f\nC3 dinn vss 0.6f\n")
    code, values, _ = run(path)
    assert code == 0
    assert values["worst_share_above_floor"] == "0.0600"


@pytest.mark.parametrize("extra, code", [
    (("--limit", "0.16"), 0),
    (("--limit", "0.15"), 1),
    (("--floor", "1.52"), 0),
    (("--floor", "1.50"), 1),
])
def test_options_are_used(tmp_path, extra, code):
    path = variant(tmp_path, "C1 dinn tail 10.0f", "C1 dinn tail 8.49f")
    assert run(path, extra=extra)[0] == code


def test_swap_is_needed():
    code, _, last = run(CASES / "balanced.spice", swap=False)
    assert code == 1
    assert "dinp-inp 8.00 fF against dinn-inp 0.70 fF" in last


def test_units_by_hand():
    # 1.5 fF + 0.5e-15 F + 0.002 pF = 4.0 fF on each side
    code, values, _ = run(CASES / "units.spice")
    assert code == 0
    assert values["dinp_tail_ff"] == values["dinn_tail_ff"] == "4.0000"


def test_layout_before_the_swap_fails():
    code, _, last = run(CASES / "before_swap.spice")
    assert code == 1
    assert "dinp-tail 14.79 fF against dinn-tail 8.54 fF" in last


@pytest.mark.parametrize("old, new, message", [
    ("C7 dinn vss 9.0f", "C7 dinn vss 9.0x", "is not a capacitance"),
    ("C7 dinn vss 9.0f", "C7 dinn vss -9.0f", "is not a capacitance"),
    ("C7 dinn vss 9.0f", "C7 dinn 9.0f", "needs two nets and a value"),
    ("C9 tail vss 9.8f", "L9 tail vss 1n", "unparsed line"),
])
def test_garbled(tmp_path, old, new, message):
    code, _, last = run(variant(tmp_path, old, new))
    assert code == 2
    assert message in last


# FLOATING SHAPES
# floating.spice is Magic's extraction of r2r_pair_n_min with an unconnected metal3 box over
# the array. Magic marks the capacitor of that box to the substrate with "$ **FLOATING".

def floating_variant(tmp_path, old, new):
    assert old in FLOATING
    path = tmp_path / "case.spice"
    path.write_text(FLOATING.replace(old, new, 1))
    return path


@pytest.mark.parametrize("pair, swap", [(("dinp", "dinn"), ("inp", "inn")), (("inp", "inn"), ("dinp", "dinn"))])
def test_floating_shape_is_read(pair, swap):
    result = subprocess.run([sys.executable, str(SCRIPT), str(FIXTURES / "floating.spice"), "--pair", *pair,
                             "--swap", *swap], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout
    *body, last = result.stdout.splitlines()
    assert last == "pair_coupling: PASS"
    for line in body:
        assert RESULT_LINE.match(line), f"unparsed line {line!r}"
    values = dict(line.split(" = ") for line in body)
    assert f"{pair[0]}_m3_400_600__ff" in values


def test_floating_shape_counts(tmp_path):
    code, _, last = run(floating_variant(tmp_path, "C10 m3_400_600# dinp 0.01377f", "C10 m3_400_600# dinp 0.6f"))
    assert code == 1
    assert "dinp-m3_400_600# 0.60 fF against dinn-m3_400_600# 0.01 fF" in last


def test_floating_line_is_a_capacitor(tmp_path):
    code, _, last = run(floating_variant(tmp_path, FLOATING_LINE, "C20 m3_400_600# dinp 0.6f $ **FLOATING"))
    assert code == 1
    assert "dinp-m3_400_600# 0.61 fF against dinn-m3_400_600# 0.01 fF" in last


@pytest.mark.parametrize("new, message", [
    ("C20 m3_400_600# vss 0.46526f $", "needs two nets and a value"),
    ("C20 m3_400_600# vss 0.46526f $ **floating", "needs two nets and a value"),
    ("C20 m3_400_600# vss 0.46526f $ **FLOATING node", "needs two nets and a value"),
    ("C20 m3_400_600# vss 0.46526f **FLOATING", "needs two nets and a value"),
    ("C20 m3_400_600# vss $ **FLOATING", "needs two nets and a value"),
    ("$ **FLOATING", "unparsed line"),
])
def test_floating_garbled(tmp_path, new, message):
    code, _, last = run(floating_variant(tmp_path, FLOATING_LINE, new))
    assert code == 2
    assert message in last


def test_no_capacitor(tmp_path):
    path = tmp_path / "case.spice"
    path.write_text("".join(line + "\n" for line in BALANCED.splitlines() if not line.startswith("C")))
    code, _, last = run(path)
    assert code == 2
    assert "holds no capacitor" in last


@pytest.mark.parametrize("text", [
    "C0 dinp dinn 6.0f\n",
    "C0 dinp dinn 6.0f\nC1 tail vss 9.8f\n",
])
def test_no_neighbour(tmp_path, text):
    path = tmp_path / "case.spice"
    path.write_text(text)
    code, _, last = run(path)
    assert code == 2
    assert "no third net couples to dinp or dinn" in last


def test_net_missing(tmp_path):
    path = tmp_path / "case.spice"
    path.write_text("".join(line + "\n" for line in BALANCED.splitlines() if " dinn " not in line))
    code, _, last = run(path)
    assert code == 2
    assert "no capacitor on net dinn" in last


def test_missing_file(tmp_path):
    code, _, last = run(tmp_path / "absent.spice")
    assert code == 2
    assert "cannot read" in last


# OPTIONS

@pytest.mark.parametrize("option, value", [
    ("--limit", "nan"),
    ("--limit", "inf"),
    ("--limit", "0"),
    ("--limit", "1"),
    ("--limit", "-0.15"),
    ("--limit", "15"),
    ("--floor", "nan"),
    ("--floor", "inf"),
    ("--floor", "-0.5"),
])
def test_bad_option(option, value):
    command = [sys.executable, str(SCRIPT), str(CASES / "before_swap.spice"),
               "--pair", "dinp", "dinn", "--swap", "inp", "inn", option, value]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 2
    assert result.stdout == ""
    assert f"{option} must be" in result.stderr


@pytest.mark.parametrize("extra", [("--limit", "0.999"), ("--limit", "0.001"), ("--floor", "0")])
def test_edge_options_accepted(extra):
    code, _, _ = run(CASES / "balanced.spice", extra=extra)
    assert code == 0
