import os
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CHECK = ROOT / "scripts" / "check_layout.py"
LAYOUTS = ROOT / "tests" / "cases" / "pair_layouts.py"
RESULT_LINE = re.compile(r"^\w+ = -?\d+(\.\d+)?$")
FAIL = "check_layout: FAIL: "

NMOS = ("p:vss",)
PMOS = ("n:well", "p:vss")


@pytest.fixture(scope="module")
def python_exe():
    exe = os.environ.get("PYTHON_EXE")
    if not exe:
        pytest.fail("PYTHON_EXE is not set; it must name a python3 with klayout (/opt/eda/bin/python3 here)")
    try:
        probe = subprocess.run([exe, "-c", "import klayout.db"], capture_output=True, text=True)
    except OSError as error:
        pytest.fail(f"PYTHON_EXE={exe} cannot be run: {error}")
    if probe.returncode != 0:
        pytest.fail(f"PYTHON_EXE={exe} has no klayout: {probe.stderr.strip()}")
    return exe


@pytest.fixture(scope="module")
def layouts(python_exe, tmp_path_factory):
    folder = tmp_path_factory.mktemp("pair_layouts")
    subprocess.run([python_exe, str(LAYOUTS), str(folder)], check=True)
    return folder


def run_check(python_exe, gds, pair=("inp", "inn"), rings=NMOS, cell="pair", rail=None):
    command = [python_exe, str(CHECK), str(gds), "--cell", cell, "--pair", *pair]
    for ring in rings:
        command += ["--ring", ring]
    if rail:
        command += ["--rail", rail]
    result = subprocess.run(command, capture_output=True, text=True)
    lines = result.stdout.splitlines()
    assert lines, result.stderr
    *body, last = lines
    for line in body:
        assert RESULT_LINE.match(line), f"unparsed line {line!r}"
    assert last.startswith("check_layout: "), last
    assert (last == "check_layout: PASS") == (result.returncode == 0), result.stdout
    values = dict(line.split(" = ") for line in body)
    return result.returncode, values, last


def failures_of(last):
    assert last.startswith(FAIL), last
    return last[len(FAIL):].split("; ")


# PASS AND FAIL CASES

def case(name, gds, messages, rings=NMOS, rail=None):
    """A layout with every failure it must report, one message part per failure; no messages for a pass."""
    return pytest.param(gds, rings, rail, messages, id=name)


CASES = [
    case("nmos_clean", "nmos_clean", []),
    case("pmos_clean", "pmos_clean", [], PMOS),
    case("nmos_strip", "nmos_strip", []),
    case("pmos_strip", "pmos_strip", [], PMOS),
    case("pmos_rings_swapped", "pmos_clean", ["ring p:vss does not lie inside ring n:well"], ("p:vss", "n:well"),
         rail="well"),
    case("pmos_inner_missing", "pmos_no_inner",
         ["ring n:well has no n+ tap on net well", "ring n:well does not lie inside ring p:vss"], PMOS),
    case("ring_gap_one_step", "ring_gap", ["ring p:vss is not closed around the gates of inp and inn"]),
    case("ring_misses_one_gate", "ring_misses_gate", ["ring p:vss is not closed around the gates of inp and inn"]),
    case("ring_wrong_type", "ring_wrong_type", ["ring p:vss has no p+ tap on net vss"]),
    case("ring_wrong_net", "ring_wrong_net", ["ring p:vss has no p+ tap on net vss"], rail="tail"),

    case("side_bare", "side_bare",
         ["li1 of ring p:vss does not close around 8 of 8 gates",
          "met1 of ring p:vss does not close around 8 of 8 gates",
          "ring p:vss has 19.770 um of tap without licon, over the limit of 2.0 um"]),
    case("li_cut", "li_cut", ["li1 of ring p:vss does not close around 8 of 8 gates"]),
    case("met1_cut", "met1_cut", ["met1 of ring p:vss does not close around 8 of 8 gates"]),
    case("strip_li_cut", "strip_li_cut", ["li1 of ring p:vss does not close around 4 of 8 gates"]),
    case("pmos_inner_cut", "pmos_inner_cut",
         ["li1 of ring n:well does not close around 8 of 8 gates",
          "met1 of ring n:well does not close around 8 of 8 gates"], PMOS),
    case("licon_gap_under", "licon_gap_under", []),
    case("licon_gap_limit", "licon_gap_limit", []),
    case("licon_gap_over", "licon_gap_over", ["ring p:vss has 2.005 um of tap without licon"]),
    case("licon_gap_corner", "licon_gap_corner", ["ring p:vss has 3.000 um of tap without licon"]),

    case("no_dummies", "no_dummies",
         ["no dummy gate on vss one pitch left of row 1", "no dummy gate on vss one pitch right of row 1",
          "no dummy gate on vss one pitch left of row 2", "no dummy gate on vss one pitch right of row 2"]),
    case("one_dummy", "one_dummy",
         ["no dummy gate on vss one pitch right of row 1", "no dummy gate on vss one pitch left of row 2",
          "no dummy gate on vss one pitch right of row 2"]),
    case("dummy_missing", "dummy_missing", ["no dummy gate on vss one pitch right of row 1"]),
    case("dummy_out_under", "dummy_out_under", []),
    case("dummy_out_over", "dummy_out_over", ["no dummy gate on vss one pitch right of row 1"]),
    case("single_gate_rows", "single_gate_rows",
         ["inp and inn differ by 8.0000 um in y", "row 1 has a single gate of inp and inn, so it has no pitch",
          "row 2 has a single gate of inp and inn, so it has no pitch"]),

    case("b_moved", "b_moved", ["inp and inn differ by 1.0000 um in x"]),
    case("a_moved", "a_moved", ["inp and inn differ by 1.0000 um in x"]),
    case("shift_one_step", "shift_one_step", []),
    case("shift_two_steps", "shift_two_steps", ["differ by 0.0100 um in x"]),
    case("shift_two_steps_y", "shift_two_steps_y", ["differ by 0.0100 um in y"]),
    case("b_shift_x_under", "b_shift_x_under", []),
    case("b_shift_x_over", "b_shift_x_over", ["differ by 0.0060 um in x"]),
    case("b_shift_y_under", "b_shift_y_under", []),
    case("b_shift_y_over", "b_shift_y_over", ["differ by 0.0060 um in y"]),
    case("a_shift_y_under", "a_shift_y_under", []),
    case("a_shift_y_over", "a_shift_y_over", ["differ by 0.0060 um in y"]),

    case("metal1_bridge", "bridge", ["inp and inn are one net"]),
]


@pytest.mark.parametrize("gds, rings, rail, messages", CASES)
def test_verdict(python_exe, layouts, gds, rings, rail, messages):
    returncode, _, last = run_check(python_exe, layouts / f"{gds}.gds", rings=rings, rail=rail)
    if not messages:
        assert returncode == 0, last
        return
    assert returncode == 1, last
    failures = failures_of(last)
    assert len(failures) == len(messages), last
    for message in messages:
        assert sum(message in failure for failure in failures) == 1, f"{message!r} not reported once in {last!r}"


def test_clean_values(python_exe, layouts):
    _, values, _ = run_check(python_exe, layouts / "pmos_clean.gds", rings=PMOS)
    assert values["gates_a"] == "4"
    assert values["gates_b"] == "4"
    assert values["centroid_dx_um"] == "0.0000"
    assert values["centroid_dy_um"] == "0.0000"
    assert values["rows"] == "2"
    assert values["dummies"] == "4"
    for ring in ("ring_n_well", "ring_p_vss"):
        assert values[f"{ring}_closed"] == "1"
        assert values[f"{ring}_li1_closed"] == "1"
        assert values[f"{ring}_met1_closed"] == "1"
        assert values[f"{ring}_licon_gap_um"] == "0.170"
    assert values["ring_n_well_inside_p_vss"] == "1"


def test_fault_values(python_exe, layouts):
    _, values, _ = run_check(python_exe, layouts / "side_bare.gds")
    assert values["ring_p_vss_closed"] == "1"
    assert values["ring_p_vss_li1_closed"] == "0"
    assert values["ring_p_vss_met1_closed"] == "0"
    _, values, _ = run_check(python_exe, layouts / "one_dummy.gds")
    assert values["dummies"] == "1"


def test_dummies_excluded(python_exe, layouts):
    # The four dummy gates are tied to vss, so they show up there and not in the pair. The rail
    # has to name another net then, because vss is a pair net.
    _, values, _ = run_check(python_exe, layouts / "nmos_clean.gds", pair=("inp", "vss"), rail="inn")
    assert values["gates_b"] == "4"


@pytest.mark.parametrize("gds, expected", [("licon_gap_under", "1.995"), ("licon_gap_limit", "2.000"),
                                           ("licon_gaps_bottom_wider", "1.900"),
                                           ("licon_gaps_top_wider", "1.900"), ("licon_gap_corner", "3.000"),
                                           ("double_ring_inner_wider", "1.900"),
                                           ("double_ring_outer_wider", "1.900")])
def test_licon_gap(python_exe, layouts, gds, expected):
    _, values, _ = run_check(python_exe, layouts / f"{gds}.gds")
    assert values["ring_p_vss_licon_gap_um"] == expected


@pytest.mark.parametrize("gds, axis, expected", [
    ("shift_one_step", "dx", "-0.0050"), ("shift_two_steps", "dx", "-0.0100"),
    ("a_moved", "dx", "-1.0000"), ("b_moved", "dx", "1.0000"),
    ("b_shift_x_over", "dx", "0.0060"), ("b_shift_y_over", "dy", "0.0060"), ("a_shift_y_over", "dy", "-0.0060"),
])
def test_offset_sign(python_exe, layouts, gds, axis, expected):
    _, values, _ = run_check(python_exe, layouts / f"{gds}.gds")
    assert values[f"centroid_{axis}_um"] == expected


def test_rail_option(python_exe, layouts):
    # The PMOS dummies are tied to well, so none is found on vss.
    returncode, values, last = run_check(python_exe, layouts / "pmos_clean.gds", rings=PMOS, rail="vss")
    assert returncode == 1, last
    assert values["dummies"] == "0"
    assert len(failures_of(last)) == 4
    assert all(failure.startswith("no dummy gate on vss") for failure in failures_of(last))


# UNREADABLE INPUT

UNREADABLE = [
    ("missing_file", "absent", ("inp", "inn"), NMOS, "pair", None, "no GDS file"),
    ("truncated", "truncated", ("inp", "inn"), NMOS, "pair", None, "cannot read"),
    ("noise", "noise", ("inp", "inn"), NMOS, "pair", None, "cannot read"),
    ("empty", "empty", ("inp", "inn"), NMOS, "pair", None, "cannot read"),
    ("missing_cell", "nmos_clean", ("inp", "inn"), NMOS, "r2r_pair_n", None, "no cell r2r_pair_n"),
    ("pair_label_missing", "label_missing", ("inp", "inn"), NMOS, "pair", None, "no label for net inn"),
    ("ring_label_missing", "nmos_clean", ("inp", "inn"), ["p:vdd"], "pair", None, "no label for net vdd"),
    ("rail_label_missing", "nmos_clean", ("inp", "inn"), NMOS, "pair", "vdd", "no label for net vdd"),
    ("no_gates", "pmos_clean", ("inp", "vss"), ["n:well"], "pair", None, "no gates on net vss"),
]


@pytest.mark.parametrize("gds, pair, rings, cell, rail, message", [case[1:] for case in UNREADABLE],
                         ids=[case[0] for case in UNREADABLE])
def test_unreadable(python_exe, layouts, gds, pair, rings, cell, rail, message):
    returncode, _, last = run_check(python_exe, layouts / f"{gds}.gds", pair, rings, cell, rail)
    assert returncode == 2, last
    assert last.startswith(FAIL)
    assert message in last


@pytest.mark.parametrize("extra", [["--ring", "x:vss"], ["--ring", "p:vss", "--rail", "inn"]],
                         ids=["bad_ring", "rail_is_pair_net"])
def test_bad_argument(python_exe, layouts, extra):
    command = [python_exe, str(CHECK), str(layouts / "nmos_clean.gds"), "--cell", "pair",
               "--pair", "inp", "inn", *extra]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 2
    assert "PASS" not in result.stdout
