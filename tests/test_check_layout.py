import os
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CHECK = ROOT / "scripts" / "check_layout.py"
LAYOUTS = ROOT / "tests" / "cases" / "pair_layouts.py"
CELL_FAULTS = ROOT / "tests" / "cases" / "cell_faults.py"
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


def run_check(python_exe, gds, pair=("inp", "inn"), rings=NMOS, cell="pair", rail=None, units=4):
    command = [python_exe, str(CHECK), str(gds), "--cell", cell, "--pair", *pair, "--units", str(units)]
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

def case(name, gds, messages, rings=NMOS, rail=None, units=4):
    """A layout with every failure it must report, one message part per failure; no messages for a pass."""
    return pytest.param(gds, rings, rail, units, messages, id=name)


CASES = [
    case("nmos_clean", "nmos_clean", []),
    case("pmos_clean", "pmos_clean", [], PMOS),
    case("pmos_rings_swapped", "pmos_clean",
         ["ring p:vss does not lie inside ring n:well", "no p+ tap strip on vss between rows 1 and 2"],
         ("p:vss", "n:well"), rail="well"),
    case("pmos_inner_missing", "pmos_no_inner",
         ["ring n:well has no n+ tap on net well", "ring n:well does not lie inside ring p:vss",
          "no n+ tap strip on well between rows 1 and 2"], PMOS),
    case("ring_gap_one_step", "ring_gap", ["ring p:vss is not closed around the gates of inp and inn"]),
    case("ring_misses_one_gate", "ring_misses_gate", ["ring p:vss is not closed around the gates of inp and inn"]),
    case("ring_wrong_type", "ring_wrong_type",
         ["ring p:vss has no p+ tap on net vss", "no p+ tap strip on vss between rows 1 and 2"]),
    case("ring_wrong_net", "ring_wrong_net",
         ["ring p:vss has no p+ tap on net vss", "no p+ tap strip on vss between rows 1 and 2"], rail="tail"),

    case("side_bare", "side_bare",
         ["li1 of ring p:vss does not close around 8 of 8 gates",
          "met1 of ring p:vss does not close around 8 of 8 gates",
          "ring p:vss has 19.770 um of tap without licon, most of it on its right side, over the limit of 2.0 um",
          "ring p:vss has 19.770 um of li1 without mcon, most of it on its right side, over the limit of 2.0 um"]),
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

    case("mcon_bare_bottom", "mcon_bare_bottom", ["30.770 um of li1 without mcon, most of it on its bottom side"]),
    case("mcon_bare_right", "mcon_bare_right", ["19.770 um of li1 without mcon, most of it on its right side"]),
    case("mcon_bare_top", "mcon_bare_top", ["30.770 um of li1 without mcon, most of it on its top side"]),
    case("mcon_bare_left", "mcon_bare_left", ["19.770 um of li1 without mcon, most of it on its left side"]),
    case("pmos_inner_mcon_bare", "pmos_inner_mcon_bare",
         ["ring n:well has 19.770 um of li1 without mcon, most of it on its left side"], PMOS),
    case("pmos_outer_mcon_bare", "pmos_outer_mcon_bare",
         ["ring p:vss has 34.970 um of li1 without mcon, most of it on its top side"], PMOS),
    case("mcon_gap_under", "mcon_gap_under", []),
    case("mcon_gap_limit", "mcon_gap_limit", []),
    case("mcon_gap_over", "mcon_gap_over", ["ring p:vss has 2.005 um of li1 without mcon"]),
    case("mcon_corner_bottom", "mcon_corner_bottom", ["2.500 um of li1 without mcon, most of it on its bottom side"]),
    case("mcon_corner_right", "mcon_corner_right", ["2.500 um of li1 without mcon, most of it on its right side"]),

    case("nmos_no_strip", "nmos_no_strip", ["no p+ tap strip on vss between rows 1 and 2"]),
    case("pmos_no_strip", "pmos_no_strip", ["no n+ tap strip on well between rows 1 and 2"], PMOS),
    case("one_row", "one_row", ["the gates of inp and inn lie in one row"], units=2),
    case("strip_left_limit", "strip_left_limit", []),
    case("strip_left_over", "strip_left_over",
         ["the tap strip between rows 1 and 2 leaves 0.005 um of the rows' 23.000 um uncovered"]),
    case("strip_right_limit", "strip_right_limit", []),
    case("strip_right_over", "strip_right_over", ["leaves 0.005 um of the rows' 23.000 um uncovered"]),
    case("strip_split", "strip_split", ["leaves 0.500 um of the rows' 23.000 um uncovered"]),
    case("strip_low_limit", "strip_low_limit", []),
    case("strip_low_over", "strip_low_over", ["no p+ tap strip on vss between rows 1 and 2"]),
    case("strip_high_limit", "strip_high_limit", []),
    case("strip_high_over", "strip_high_over", ["no p+ tap strip on vss between rows 1 and 2"]),
    case("strip_licon_gap_under", "strip_licon_gap_under", []),
    case("strip_licon_gap_limit", "strip_licon_gap_limit", []),
    case("strip_licon_gap_over", "strip_licon_gap_over",
         ["the tap strip between rows 1 and 2 has 2.005 um of tap without licon, over the limit of 2.0 um"]),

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
          "row 2 has a single gate of inp and inn, so it has no pitch"], units=1),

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

    case("clean_8", "clean_8", [], units=8),
    case("a_gates_on_dinn", "a_gates_on_dinn", ["inp has 4 gates, where the sizing has 8 a side"], units=8),
    case("b_gates_on_dinp", "b_gates_on_dinp", ["inn has 4 gates, where the sizing has 8 a side"], units=8),
    case("units_under", "nmos_clean", ["inp has 4 gates, where the sizing has 3 a side",
                                       "inn has 4 gates, where the sizing has 3 a side"], units=3),
    case("units_over", "nmos_clean", ["inp has 4 gates, where the sizing has 5 a side",
                                      "inn has 4 gates, where the sizing has 5 a side"], units=5),

    # Both labels sit on one net, so each side counts the gates of both.
    case("strap_bridge", "bridge", ["inp and inn are one net", "inp has 8 gates", "inn has 8 gates"]),
    case("dinn_apart", "dinn_apart", []),
    case("inp_dinn_short", "inp_dinn_short", ["inp and dinn are one net"]),
    case("dinp_dinn_short", "dinp_dinn_short", ["dinn and dinp are one net"]),
]


@pytest.mark.parametrize("gds, rings, rail, units, messages", CASES)
def test_verdict(python_exe, layouts, gds, rings, rail, units, messages):
    returncode, _, last = run_check(python_exe, layouts / f"{gds}.gds", rings=rings, rail=rail, units=units)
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
    assert values["strip_1_2_uncovered_um"] == "0.000"
    for ring in ("ring_n_well", "ring_p_vss"):
        assert values[f"{ring}_closed"] == "1"
        assert values[f"{ring}_li1_closed"] == "1"
        assert values[f"{ring}_met1_closed"] == "1"
        assert values[f"{ring}_licon_gap_um"] == "0.170"
        assert values[f"{ring}_mcon_gap_um"] == "0.170"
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


MCON = "ring_p_vss_mcon_gap_um"
LICON = "strip_1_2_licon_gap_um"


@pytest.mark.parametrize("gds, figure, expected", [
    ("mcon_gap_under", MCON, "1.995"), ("mcon_gap_limit", MCON, "2.000"),
    ("mcon_gaps_bottom_wider", MCON, "1.900"), ("mcon_gaps_top_wider", MCON, "1.900"),
    ("double_ring_mcon_inner_wider", MCON, "1.900"), ("double_ring_mcon_outer_wider", MCON, "1.900"),
    ("strip_licon_gap_under", LICON, "1.995"), ("strip_licon_gap_limit", LICON, "2.000"),
    ("strip_licon_gaps_left_wider", LICON, "1.900"), ("strip_licon_gaps_right_wider", LICON, "1.900"),
])
def test_contact_gap(python_exe, layouts, gds, figure, expected):
    returncode, values, last = run_check(python_exe, layouts / f"{gds}.gds")
    assert returncode == 0, last
    assert values[figure] == expected


@pytest.mark.parametrize("gds, expected", [("nmos_no_strip", "23.000"), ("strip_left_over", "0.005"),
                                           ("strip_right_over", "0.005"), ("strip_split", "0.500"),
                                           ("strip_left_limit", "0.000"), ("strip_right_limit", "0.000")])
def test_strip_uncovered(python_exe, layouts, gds, expected):
    _, values, _ = run_check(python_exe, layouts / f"{gds}.gds")
    assert values["strip_1_2_uncovered_um"] == expected


@pytest.mark.parametrize("gds, counts", [("a_gates_on_dinn", ("4", "8")), ("b_gates_on_dinp", ("8", "4"))])
def test_moved_gates_keep_the_centroid(python_exe, layouts, gds, counts):
    _, values, _ = run_check(python_exe, layouts / f"{gds}.gds", units=8)
    assert (values["gates_a"], values["gates_b"]) == counts
    assert values["centroid_dx_um"] == values["centroid_dy_um"] == "0.0000"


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


@pytest.mark.parametrize("extra", [["--units", "4", "--ring", "x:vss"],
                                   ["--units", "4", "--ring", "p:vss", "--rail", "inn"],
                                   ["--ring", "p:vss"],
                                   ["--units", "0", "--ring", "p:vss"],
                                   ["--units", "-4", "--ring", "p:vss"],
                                   ["--units", "4.0", "--ring", "p:vss"],
                                   ["--units", "four", "--ring", "p:vss"]],
                         ids=["bad_ring", "rail_is_pair_net", "no_units", "zero_units", "negative_units",
                              "units_not_whole", "units_garbled"])
def test_bad_argument(python_exe, layouts, extra):
    command = [python_exe, str(CHECK), str(layouts / "nmos_clean.gds"), "--cell", "pair",
               "--pair", "inp", "inn", *extra]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 2
    assert "PASS" not in result.stdout


# FAULTS IN THE BUILT CELLS
# The six cells are drawn from the committed sizing, and each fault is made in a copy of
# the GDS by tests/cases/cell_faults.py.

BUILT = {"r2r_pair_n": NMOS, "r2r_pair_p": PMOS, "r2r_pair_n_min": NMOS, "r2r_pair_n_max": NMOS,
         "r2r_pair_p_min": PMOS, "r2r_pair_p_max": PMOS}
SIDES = ("bottom", "right", "top", "left")


@pytest.fixture(scope="module")
def built(python_exe, tmp_path_factory):
    if not os.environ.get("PDK_ROOT") or shutil.which("magic") is None:
        pytest.fail("the built cells need magic and PDK_ROOT")
    project = tmp_path_factory.mktemp("built")
    for name in ("Makefile", "pyproject.toml"):
        shutil.copy2(ROOT / name, project / name)
    shutil.copytree(ROOT / "layout", project / "layout")
    (project / "design" / "r2r_opamp").mkdir(parents=True)
    shutil.copy2(ROOT / "design" / "r2r_opamp" / "sizing.toml", project / "design" / "r2r_opamp" / "sizing.toml")
    result = subprocess.run(["make", "--no-print-directory", "-C", str(project), "layout", f"VENV={ROOT / '.venv'}"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    params = (project / "build" / "r2r_opamp" / "params.tcl").read_text()
    cells = {}
    for cell in BUILT:
        match = re.search(rf"^set {cell[len('r2r_'):]} {{.* units (\d+)", params, re.MULTILINE)
        assert match, f"params.tcl has no units for {cell}"
        gds = project / "build" / "gds" / f"{cell}.gds"
        subprocess.run([python_exe, str(CELL_FAULTS), str(gds), cell, str(project / "faults" / cell)], check=True)
        cells[cell] = (gds, int(match.group(1)))
    return project / "faults", cells


def built_faults():
    faults = []
    for cell, rings in BUILT.items():
        faults.append((cell, "no_strip"))
        faults += [(cell, f"ring{index}_{side}_no_mcon") for index in range(len(rings)) for side in SIDES]
        faults += [(cell, "inp_dinn_short"), (cell, "inp_gates_on_dinn"), (cell, "inn_gates_on_dinp")]
    return faults


def test_built_cells_pass(python_exe, built):
    for cell, (gds, units) in built[1].items():
        returncode, _, last = run_check(python_exe, gds, rings=BUILT[cell], cell=cell, units=units)
        assert returncode == 0, f"{cell}: {last}"


@pytest.mark.parametrize("cell, fault", built_faults(), ids=[f"{cell}-{fault}" for cell, fault in built_faults()])
def test_built_cell_fault(python_exe, built, cell, fault):
    folder, cells = built
    rings = BUILT[cell]
    units = cells[cell][1]
    returncode, values, last = run_check(python_exe, folder / cell / f"{fault}.gds", rings=rings, cell=cell,
                                         units=units)
    if fault == "no_strip":
        kind, net = rings[0].split(":")
        expected = f"no {kind}+ tap strip on {net} between rows 1 and 2"
    elif fault.endswith("_no_mcon"):
        ring, side = fault.split("_")[:2]
        expected = f"ring {rings[int(ring[-1])]} has "
        assert f" um of li1 without mcon, most of it on its {side} side" in last
    elif fault == "inp_dinn_short":
        expected = "inp and dinn are one net"
    else:
        net = fault.split("_")[0]
        if units == 4:
            # All four gates of the net go, and the cell can't be read as a pair.
            assert returncode == 2, last
            assert f"no gates on net {net}" in last
            return
        expected = f"{net} has {units - 4} gates, where the sizing has {units} a side"
        assert values["centroid_dx_um"] == values["centroid_dy_um"] == "0.0000"
    assert returncode == 1, last
    assert len(failures_of(last)) == 1, last
    assert failures_of(last)[0].startswith(expected), last
