import os
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SIZING = (ROOT / "design" / "r2r_opamp" / "sizing.toml").read_text()
CELLS = ("r2r_pair_n", "r2r_pair_p")


@pytest.fixture
def project(tmp_path):
    if not os.environ.get("PDK_ROOT") or shutil.which("magic") is None:
        pytest.fail("the layout build needs magic and PDK_ROOT")
    for name in ("Makefile", "pyproject.toml"):
        shutil.copy2(ROOT / name, tmp_path / name)
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    (tmp_path / "design" / "r2r_opamp").mkdir(parents=True)

    # A stale layout from an earlier sizing must not survive a failed build.
    (tmp_path / "build" / "gds").mkdir(parents=True)
    for cell in CELLS:
        (tmp_path / "build" / "gds" / f"{cell}.gds").write_bytes(b"stale")
    return tmp_path


def build(project, sizing_text):
    (project / "design" / "r2r_opamp" / "sizing.toml").write_text(sizing_text)
    return subprocess.run(["make", "--no-print-directory", "-C", str(project), "layout", f"VENV={ROOT / '.venv'}"],
                          capture_output=True, text=True)


def leftovers(project):
    return sorted(path.name for path in (project / "build" / "gds").iterdir())


def test_good_sizing_draws(project):
    result = build(project, SIZING)
    assert result.returncode == 0, result.stdout + result.stderr
    assert leftovers(project) == ["r2r_pair_n.gds", "r2r_pair_p.gds"]
    assert (project / "build" / "gds" / "r2r_pair_n.gds").read_bytes() != b"stale"

    # Hand figure: A units sit in columns 1 4 5 8 (ABBA) and 2 3 6 7 (BAAB),
    # a mean of 4.5 columns at a pitch of L + 0.58 + 1.0 = 3.58 um.
    check = subprocess.run([os.environ["PYTHON_EXE"], str(ROOT / "scripts" / "check_layout.py"),
                            str(project / "build" / "gds" / "r2r_pair_n.gds"), "--cell", "r2r_pair_n",
                            "--pair", "inp", "inn", "--ring", "p:vss"], capture_output=True, text=True)
    assert check.returncode == 0, check.stdout + check.stderr
    values = dict(line.split(" = ") for line in check.stdout.splitlines()[:-1])
    assert values["gates_a"] == "8"
    assert float(values["centroid_a_x_um"]) == pytest.approx(4.5 * 3.58, abs=0.005)
    assert float(values["centroid_b_x_um"]) == pytest.approx(4.5 * 3.58, abs=0.005)


@pytest.mark.parametrize("old, new, message", [
    ("units = 8", "units = 6", "[pair_n]: units = 6 is not a positive multiple of 4"),
    ("units = 12", "units = 14", "[pair_p]: units = 14 is not a positive multiple of 4"),
    ("w = 10.0\nl = 2.0\nnf = 1\nunits = 8", "w = 120.0\nl = 2.0\nnf = 1\nunits = 8",
     "[pair_n]: w = 120.0 um is outside 4 to 100 um"),
    ("l = 2.0\nnf = 1\nunits = 12", "l = 0.35\nnf = 1\nunits = 12", "[pair_p]: l = 0.35 um is outside 0.5 to 20 um"),
    ("nf = 1\nunits = 8", "nf = 2\nunits = 8", "[pair_n]: nf = 2 can't be drawn"),
    ("w = 10.0\nl = 2.0\nnf = 1\nunits = 8", "w = 10.002\nl = 2.0\nnf = 1\nunits = 8", "[pair_n]: w = 10.002 um is off the 5 nm grid"),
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
