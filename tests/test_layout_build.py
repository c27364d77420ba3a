import os
import pathlib
import shutil
import subprocess
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SIZING = (ROOT / "tests" / "cases" / "sizing_pairs.toml").read_text()
RANGE = tomllib.loads((ROOT / "layout" / "pair_range.toml").read_text())
DESIGN_CELLS = ("r2r_pair_n", "r2r_pair_p")
CELLS = DESIGN_CELLS + ("r2r_pair_n_min", "r2r_pair_n_max", "r2r_pair_p_min", "r2r_pair_p_max")
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"


@pytest.fixture
def project(tmp_path):
    if not os.environ.get("PDK_ROOT") or shutil.which("magic") is None:
        pytest.fail("the layout build needs magic and PDK_ROOT")
    for name in ("Makefile", "pyproject.toml"):
        shutil.copy2(ROOT / name, tmp_path / name)
    for folder in ("layout", "xschem", "scripts"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    (tmp_path / "design" / "r2r_opamp").mkdir(parents=True)

    # A stale layout from an earlier sizing must not survive a failed build.
    (tmp_path / "build" / "gds").mkdir(parents=True)
    for cell in CELLS:
        (tmp_path / "build" / "gds" / f"{cell}.gds").write_bytes(b"stale")
    return tmp_path


def build(project, sizing_text, target="layout"):
    (project / "design" / "r2r_opamp" / "sizing.toml").write_text(sizing_text)
    return subprocess.run(["make", "--no-print-directory", "-C", str(project), target, f"VENV={ROOT / '.venv'}"],
                          capture_output=True, text=True)


def leftovers(project):
    return sorted(path.name for path in (project / "build" / "gds").iterdir())


def test_good_sizing_draws(project):
    result = build(project, SIZING)
    assert result.returncode == 0, result.stdout + result.stderr
    assert leftovers(project) == sorted(f"{cell}.gds" for cell in CELLS)
    assert (project / "build" / "gds" / "r2r_pair_n.gds").read_bytes() != b"stale"

    # Hand figure: A units sit in columns 1 4 5 8 (ABBA) and 2 3 6 7 (BAAB),
    # a mean of 4.5 columns at a pitch of L + 0.58 + 1.0 = 3.58 um.
    check = subprocess.run([os.environ["PYTHON_EXE"], str(ROOT / "scripts" / "check_layout.py"),
                            str(project / "build" / "gds" / "r2r_pair_n.gds"), "--cell", "r2r_pair_n",
                            "--pair", "inp", "inn", "--units", "8", "--ring", "p:vss"], capture_output=True, text=True)
    assert check.returncode == 0, check.stdout + check.stderr
    values = dict(line.split(" = ") for line in check.stdout.splitlines()[:-1])
    assert values["gates_a"] == "8"
    assert float(values["centroid_a_x_um"]) == pytest.approx(4.5 * 3.58, abs=0.005)
    assert float(values["centroid_b_x_um"]) == pytest.approx(4.5 * 3.58, abs=0.005)


@pytest.mark.parametrize("old, new, message", [
    ("units = 8", "units = 6", "[pair_n]: units = 6 is not a positive multiple of 4"),
    ("units = 12", "units = 14", "[pair_p]: units = 14 is not a positive multiple of 4"),
    ("w = 10.0\nl = 2.0\nnf = 1\nunits = 8", "w = 120.0\nl = 2.0\nnf = 1\nunits = 8",
     "[pair_n]: w = 120.0 um is outside 4.0 to 24.39 um"),
    ("l = 2.0\nnf = 1\nunits = 12", "l = 0.35\nnf = 1\nunits = 12", "[pair_p]: l = 0.35 um is outside 0.5 to 8.0 um"),
    ("nf = 1\nunits = 8", "nf = 2\nunits = 8", "[pair_n]: nf = 2 can't be drawn"),
    ("w = 10.0\nl = 2.0\nnf = 1\nunits = 8", "w = 10.002\nl = 2.0\nnf = 1\nunits = 8", "[pair_n]: w = 10.002 um is off the 10 nm grid"),
])
def test_undrawable_value(project, old, new, message):
    assert old in SIZING
    result = build(project, SIZING.replace(old, new, 1))
    assert result.returncode != 0
    assert message in result.stdout + result.stderr
    assert leftovers(project) == []


def test_missing_entry(project):
    text = SIZING.split("[pair_p]")[0]
    result = build(project, text)
    assert result.returncode != 0
    assert "entry [pair_p] is missing" in result.stdout + result.stderr
    assert leftovers(project) == []


# A REJECTED SIZING LEAVES NOTHING

def test_rejected_sizing_clears_earlier_views(project):
    # The cells target netlists every cell of the block, so it takes the whole committed sizing
    full = (ROOT / "design" / "r2r_opamp" / "sizing.toml").read_text()
    good = build(project, full, target="cells")
    assert good.returncode == 0, good.stdout + good.stderr
    assert (project / "build" / "r2r_opamp" / "params.tcl").is_file()

    head, pair_n = full.split("[pair_n]\n", 1)
    units = next(line for line in pair_n.splitlines() if line.startswith("units = "))
    broken = build(project, head + "[pair_n]\n" + pair_n.replace(units + "\n", "", 1), target="cells")
    assert broken.returncode != 0
    assert "[pair_n] lacks 'units'" in broken.stdout + broken.stderr
    for folder in ("gds", "netlist", "r2r_opamp"):
        assert not (project / "build" / folder).exists() or not any((project / "build" / folder).iterdir())


# GENERATOR BOUNDS

def pair_check(*words):
    tclsh = shutil.which("tclsh")
    if tclsh is None:
        pytest.fail("tclsh is not on PATH")
    result = subprocess.run([tclsh, str(ROOT / "tests" / "cases" / "pair_check.tcl"), str(ROOT), *map(str, words)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    limits = {line.split()[1]: float(line.split()[2]) for line in lines if line.startswith("w_max ")}
    return limits, [line for line in lines if not line.startswith("w_max ")]


W_MAX = pair_check()[0]


@pytest.mark.parametrize("device, key, inside, outside, message", [
    (NFET, "w", 4.0, 3.995, "w = 3.995 um is outside"),
    (NFET, "w", 4.0, 3.99, "w = 3.99 um is outside"),
    (NFET, "w", W_MAX[NFET], round(W_MAX[NFET] + 0.01, 3), "um is outside 4.0 to"),
    (PFET, "w", 4.0, 3.99, "w = 3.99 um is outside"),
    (PFET, "w", W_MAX[PFET], round(W_MAX[PFET] + 0.01, 3), "um is outside 4.0 to"),
    (NFET, "l", 0.5, 0.495, "l = 0.495 um is outside 0.5 to 8.0 um"),
    (NFET, "l", 0.5, 0.49, "l = 0.49 um is outside 0.5 to 8.0 um"),
    (NFET, "l", 8.0, 8.01, "l = 8.01 um is outside 0.5 to 8.0 um"),
    (PFET, "l", 0.5, 0.49, "l = 0.49 um is outside"),
    (PFET, "l", 8.0, 8.01, "l = 8.01 um is outside"),
    (NFET, "w", 10.01, 10.005, "w = 10.005 um is off the 10 nm grid"),
    (PFET, "w", 7.34, 7.335, "w = 7.335 um is off the 10 nm grid"),
    (NFET, "l", 0.51, 0.505, "l = 0.505 um is off the 10 nm grid"),
    (PFET, "l", 3.34, 3.335, "l = 3.335 um is off the 10 nm grid"),
    (NFET, "units", 4, 0, "units = 0 is not a positive multiple of 4"),
    (NFET, "units", 32, 36, "units = 36 is more than 32"),
    (PFET, "units", 32, 36, "units = 36 is more than 32"),
])
def test_both_sides_of_each_bound(device, key, inside, outside, message):
    _, errors = pair_check("device", device, key, inside)
    assert errors == ["ok"]
    _, errors = pair_check("device", device, key, outside)
    assert any(message in error for error in errors), errors


def test_widest_unit_keeps_every_diffusion_within_latch_up_reach():
    # Hand figure: tap centre lines sit 1.715 um from the unit box on the ring side and 2.615 um
    # on the strip side. The box is W + 0.57 um tall (nfet) and W + 0.81 um (pfet). The diffusion point
    # farthest from both lies half that pitch away, less half the 0.29 um tap, and
    # must stay 0.5 um inside the 15 um of Magic's LU.2 and LU.3.
    for device, extra in ((NFET, 0.57), (PFET, 0.81)):
        farthest = (W_MAX[device] + extra + 1.715 + 2.615) / 2 - 0.145
        assert 14.49 < farthest <= 14.5


@pytest.mark.parametrize("entry", sorted(RANGE))
def test_range_corners_are_the_edges(entry):
    values = RANGE[entry]
    _, errors = pair_check(*(word for key in ("device", "w", "l", "units") for word in (key, values[key])))
    assert errors == ["ok"]
    if entry.endswith("_max"):
        assert (values["w"], values["l"], values["units"]) == (W_MAX[values["device"]], 8.0, 32)
    else:
        assert (values["w"], values["l"], values["units"]) == (4.0, 0.5, 4)


# COUPLING AT SMALL SIZES
# Sizes at which an earlier generator gave the drains unequal coupling to vss
# (4.79 against 5.82 fF at W = 10 um, L = 0.5 um and 4 units; 4.12 against 5.00 fF
# at W = 6 um and L = 1 um).

@pytest.mark.parametrize("w, l, units", [(10.0, 0.5, 4), (6.0, 1.0, 8)])
def test_small_sizes_couple_equally(project, w, l, units):
    text = SIZING
    for old in ("w = 10.0\nl = 2.0\nnf = 1\nunits = 8", "w = 10.0\nl = 2.0\nnf = 1\nunits = 12"):
        text = text.replace(old, f"w = {w}\nl = {l}\nnf = 1\nunits = {units}", 1)
    result = build(project, text)
    assert result.returncode == 0, result.stdout + result.stderr

    magic = ["magic", "-dnull", "-noconsole", "-rcfile", f"{os.environ['PDK_ROOT']}/sky130A/libs.tech/magic/sky130A.magicrc"]
    for cell in DESIGN_CELLS:
        extract = subprocess.run(magic + [str(project / "layout" / "extract_coupling.tcl")], cwd=project,
                                 env=dict(os.environ, CELL=cell), stdin=subprocess.DEVNULL,
                                 capture_output=True, text=True)
        assert extract.returncode == 0, extract.stdout[-2000:]
        for pair, swap in ((("dinp", "dinn"), ("inp", "inn")), (("inp", "inn"), ("dinp", "dinn"))):
            check = subprocess.run([str(ROOT / ".venv" / "bin" / "python"), str(ROOT / "scripts" / "pair_coupling.py"),
                                    str(project / "build" / "ext" / f"{cell}.cap.spice"), "--pair", *pair,
                                    "--swap", *swap], capture_output=True, text=True)
            assert check.returncode == 0, check.stdout
            values = dict(line.split(" = ") for line in check.stdout.splitlines()[:-1])
            assert float(values[f"{pair[0]}_vss_ff"]) == pytest.approx(float(values[f"{pair[1]}_vss_ff"]), rel=0.02)
