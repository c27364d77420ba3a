import os
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CHECK = ROOT / "scripts" / "check_layout.py"
LAYOUTS = ROOT / "tests" / "cases" / "pair_layouts.py"
RESULT_LINE = re.compile(r"^\w+ = -?\d+(\.\d+)?$")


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


def run_check(python_exe, gds, pair=("inp", "inn"), rings=("p:vss",), cell="pair"):
    command = [python_exe, str(CHECK), str(gds), "--cell", cell, "--pair", *pair]
    for ring in rings:
        command += ["--ring", ring]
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


# PASS AND FAIL CASES

CASES = [
    ("nmos_clean", "nmos_clean", ("inp", "inn"), ["p:vss"], 0, "PASS"),
    ("pmos_clean", "pmos_clean", ("inp", "inn"), ["n:well", "p:vss"], 0, "PASS"),
    ("pmos_rings_swapped", "pmos_clean", ("inp", "inn"), ["p:vss", "n:well"], 1,
     "ring p:vss does not lie inside ring n:well"),
    ("pmos_inner_missing", "pmos_no_inner", ("inp", "inn"), ["n:well", "p:vss"], 1,
     "ring n:well has no n+ tap on net well"),
    ("ring_gap_one_step", "ring_gap", ("inp", "inn"), ["p:vss"], 1, "ring p:vss is not closed"),
    ("ring_wrong_type", "ring_wrong_type", ("inp", "inn"), ["p:vss"], 1, "ring p:vss has no p+ tap on net vss"),
    ("ring_wrong_net", "ring_wrong_net", ("inp", "inn"), ["p:vss"], 1, "ring p:vss has no p+ tap on net vss"),
    ("b_moved", "b_moved", ("inp", "inn"), ["p:vss"], 1, "inp and inn differ by 1.0000 um in x"),
    ("a_moved", "a_moved", ("inp", "inn"), ["p:vss"], 1, "inp and inn differ by 1.0000 um in x"),
    ("shift_one_step", "shift_one_step", ("inp", "inn"), ["p:vss"], 0, "PASS"),
    ("shift_two_steps", "shift_two_steps", ("inp", "inn"), ["p:vss"], 1, "differ by 0.0100 um in x"),
    ("shift_two_steps_y", "shift_two_steps_y", ("inp", "inn"), ["p:vss"], 1, "differ by 0.0100 um in y"),
]


@pytest.mark.parametrize("gds, pair, rings, code, message", [case[1:] for case in CASES],
                         ids=[case[0] for case in CASES])
def test_verdict(python_exe, layouts, gds, pair, rings, code, message):
    returncode, _, last = run_check(python_exe, layouts / f"{gds}.gds", pair, rings)
    assert returncode == code, last
    assert message in last


def test_clean_values(python_exe, layouts):
    _, values, _ = run_check(python_exe, layouts / "pmos_clean.gds", rings=["n:well", "p:vss"])
    assert values["gates_a"] == "4"
    assert values["gates_b"] == "4"
    assert values["centroid_dx_um"] == "0.0000"
    assert values["centroid_dy_um"] == "0.0000"
    assert values["ring_n_well_closed"] == "1"
    assert values["ring_p_vss_closed"] == "1"
    assert values["ring_n_well_inside_p_vss"] == "1"


def test_dummies_excluded(python_exe, layouts):
    # The four dummy gates are tied to vss, so they show up there and not in the pair.
    _, values, _ = run_check(python_exe, layouts / "nmos_clean.gds", pair=("inp", "vss"))
    assert values["gates_b"] == "4"


@pytest.mark.parametrize("gds, expected", [("shift_one_step", "-0.0050"), ("shift_two_steps", "-0.0100"),
                                           ("a_moved", "-1.0000"), ("b_moved", "1.0000")])
def test_offset_sign(python_exe, layouts, gds, expected):
    _, values, _ = run_check(python_exe, layouts / f"{gds}.gds")
    assert values["centroid_dx_um"] == expected


# UNREADABLE INPUT

UNREADABLE = [
    ("missing_file", "absent", ("inp", "inn"), ["p:vss"], "pair", "no GDS file"),
    ("truncated", "truncated", ("inp", "inn"), ["p:vss"], "pair", "cannot read"),
    ("noise", "noise", ("inp", "inn"), ["p:vss"], "pair", "cannot read"),
    ("empty", "empty", ("inp", "inn"), ["p:vss"], "pair", "cannot read"),
    ("missing_cell", "nmos_clean", ("inp", "inn"), ["p:vss"], "r2r_pair_n", "no cell r2r_pair_n"),
    ("pair_label_missing", "label_missing", ("inp", "inn"), ["p:vss"], "pair", "no label for net inn"),
    ("ring_label_missing", "nmos_clean", ("inp", "inn"), ["p:vdd"], "pair", "no label for net vdd"),
    ("no_gates", "pmos_clean", ("inp", "vss"), ["n:well"], "pair", "no gates on net vss"),
]


@pytest.mark.parametrize("gds, pair, rings, cell, message", [case[1:] for case in UNREADABLE],
                         ids=[case[0] for case in UNREADABLE])
def test_unreadable(python_exe, layouts, gds, pair, rings, cell, message):
    returncode, _, last = run_check(python_exe, layouts / f"{gds}.gds", pair, rings, cell)
    assert returncode == 2, last
    assert last.startswith("check_layout: FAIL: ")
    assert message in last


def test_bad_ring_argument(python_exe, layouts):
    command = [python_exe, str(CHECK), str(layouts / "nmos_clean.gds"), "--cell", "pair",
               "--pair", "inp", "inn", "--ring", "x:vss"]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 2
    assert "PASS" not in result.stdout
