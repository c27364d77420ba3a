import ast
import os
import pathlib
import re
import shutil
import signal
import subprocess

import pytest

from tetra_sizer import spice

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "spice"

DIVIDER = """divider
v1 top 0 1
r1 top mid 1k
r2 mid 0 1k
.control
op
let vmid = v(mid)
print vmid >> results.txt
{extra}
.endc
.end
"""


def deck(extra=""):
    return DIVIDER.format(extra=extra)


# PARSING

def test_parse_results():
    assert spice.parse_results("a = 1.5e-3\n\nb_c = -2\n") == {"a": 1.5e-3, "b_c": -2.0}


@pytest.mark.parametrize("text, message", [
    ("a = 1\nsome words\n", "unparsed line"),
    ("a = nan\n", "a is nan"),
    ("a = inf\n", "a is inf"),
    ("a = failed\n", "a is not a number"),
    ("a = 1\na = 2\n", "a given twice"),
    ("a = 1 2\n", "unparsed line"),
])
def test_parse_rejects(text, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.parse_results(text)


# RUNS

def test_run_reads_results(tmp_path):
    assert spice.run(deck(), tmp_path / "run", expect=["vmid"], name="plain") == {"vmid": pytest.approx(0.5)}
    assert (tmp_path / "run" / ".spiceinit").read_text().startswith("set ng_nomodcheck")


def test_one_thread_after_the_title(tmp_path):
    spice.run(deck(), tmp_path / "run", expect=["vmid"], name="plain")
    lines = (tmp_path / "run" / "plain.sp").read_text().splitlines()
    assert lines[:3] == ["divider", ".option num_threads=1", "v1 top 0 1"]


def test_missing_measure_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="missing vtop"):
        spice.run(deck(), tmp_path / "run", expect=["vmid", "vtop"], name="plain")


def test_error_in_control_block_fails(tmp_path):
    # ngspice exits 0 here, so the log is what tells
    with pytest.raises(spice.SpiceError, match="(?i)error"):
        spice.run(deck("let broken = 1/0\nprint broken >> results.txt"), tmp_path / "run", expect=["vmid"],
                  name="plain")


def test_failed_measure_fails(tmp_path):
    extra = "tran 1u 10u\nmeas tran never when v(mid)=2 rise=1\nprint never >> results.txt"
    with pytest.raises(spice.SpiceError):
        spice.run(deck(extra), tmp_path / "run", expect=["vmid", "never"], name="plain")


def test_unknown_subcircuit_fails(tmp_path):
    text = deck().replace("r2 mid 0 1k", "x2 mid 0 nosuch_subcircuit")
    with pytest.raises(spice.SpiceError, match="unknown subckt"):
        spice.run(text, tmp_path / "run", expect=["vmid"], name="plain")


def test_used_folder_refused(tmp_path):
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "old.txt").write_text("left over\n")
    with pytest.raises(spice.SpiceError, match="not empty"):
        spice.run(deck(), tmp_path / "run", name="plain")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="ngspice is not on PATH"):
        spice.run(deck(), tmp_path / "run", name="plain")


def test_no_results_file_fails_when_names_are_expected(tmp_path):
    without_print = deck().replace("print vmid >> results.txt\n", "")
    assert spice.run(without_print, tmp_path / "quiet", name="plain") == {}
    with pytest.raises(spice.SpiceError, match="the deck wrote no results.txt"):
        spice.run(without_print, tmp_path / "run", expect=["vmid"], name="plain")


# LOG AND EXIT STATUS
# Each deck below runs to the end, exits 0 and prints its result, so the log line
# named by the test is the only thing that can fail it.

@pytest.mark.parametrize("case, expect, message", [
    ("floating_node.sp", "vmid", "singular matrix"),
    ("timestep_too_small.sp", "vout", "Timestep too small"),
])
def test_warning_in_the_log_fails(tmp_path, case, expect, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.run((CASES / case).read_text(), tmp_path / "run", expect=[expect], name="plain")
    assert (tmp_path / "run" / spice.RESULTS).read_text().startswith(f"{expect} = ")
    found = spice.errors_in((tmp_path / "run" / spice.LOG).read_text())
    assert found and all(message in line for line in found)


def fake_ngspice(tmp_path, monkeypatch, case):
    folder = tmp_path / "bin"
    folder.mkdir()
    shutil.copy(CASES / case, folder / "ngspice")
    (folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def test_non_zero_exit_with_a_clean_log_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "ngspice_exit_1.sh")
    with pytest.raises(spice.SpiceError, match="exit status 1"):
        spice.run(deck(), tmp_path / "run", expect=["vmid"], name="plain")
    assert spice.parse_results((tmp_path / "run" / spice.RESULTS).read_text()) == {"vmid": 0.5}
    assert spice.errors_in((tmp_path / "run" / spice.LOG).read_text()) == []


# TIME-OUTS

LOOP = "let count = 0\nwhile 1\nlet count = count + 1\nend"


def running_in(folder):
    """Process ids whose working folder is folder."""
    found = []
    for entry in pathlib.Path("/proc").iterdir():
        if entry.name.isdigit():
            try:
                if pathlib.Path(os.readlink(entry / "cwd")) == folder:
                    found.append(int(entry.name))
            except OSError:
                continue
    return found


@pytest.fixture
def no_process_left():
    """Asserts on the folders given that nothing is left running there, and kills what is."""
    folders = []
    yield folders.append
    left = {folder: running_in(folder.resolve()) for folder in folders}
    for pids in left.values():
        for pid in pids:
            os.kill(pid, signal.SIGKILL)
    assert left == {folder: [] for folder in folders}


def test_looping_deck_times_out(tmp_path, no_process_left):
    folder = tmp_path / "run"
    no_process_left(folder)
    message = f"{folder / 'plain.sp'}: the plain deck was still running after its time-out of 1.5 s"
    with pytest.raises(spice.SpiceError, match=f"^{re.escape(message)}"):
        spice.run(deck(LOOP), folder, expect=["vmid"], name="plain", timeout=1.5)


def test_time_out_comes_from_the_table(tmp_path, monkeypatch, no_process_left):
    monkeypatch.setitem(spice.TIMEOUTS, "plain", 1)
    no_process_left(tmp_path / "run")
    with pytest.raises(spice.SpiceError, match="time-out of 1 s"):
        spice.run(deck(LOOP), tmp_path / "run", expect=["vmid"], name="plain")


def test_time_out_kills_what_ngspice_started(tmp_path, monkeypatch, no_process_left):
    # The stand-in leaves a child behind that only a kill of the process group reaches
    fake_ngspice(tmp_path, monkeypatch, "ngspice_child_hangs.sh")
    no_process_left(tmp_path / "run")
    with pytest.raises(spice.SpiceError, match="time-out of 1 s"):
        spice.run(deck(), tmp_path / "run", name="plain", timeout=1)


class InterruptedPopen(subprocess.Popen):
    def wait(self, timeout=None):
        if timeout is not None:
            raise KeyboardInterrupt
        return super().wait()


def test_interrupt_kills_ngspice(tmp_path, monkeypatch, no_process_left):
    monkeypatch.setattr(subprocess, "Popen", InterruptedPopen)
    no_process_left(tmp_path / "run")
    with pytest.raises(KeyboardInterrupt):
        spice.run(deck(LOOP), tmp_path / "run", expect=["vmid"], name="plain")


def test_unknown_deck_kind_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="deck kind 'nokind' has no time-out"):
        spice.run(deck(), tmp_path / "run", name="nokind")
    assert not (tmp_path / "run").exists()


def kinds_named(path):
    """Deck kinds passed to spice.run in one Python file, None for a call without a literal name."""
    kinds = []
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Attribute) and node.func.attr == "run" \
                and isinstance(node.func.value, ast.Name) and node.func.value.id == "spice":
            given = [keyword.value for keyword in node.keywords if keyword.arg == "name"]
            literal = given and isinstance(given[0], ast.Constant) and isinstance(given[0].value, str)
            kinds.append((f"{path.relative_to(ROOT)}:{node.lineno}", given[0].value if literal else None))
    return kinds


def test_every_call_names_a_kind_of_the_table():
    folders = [ROOT / name for name in ("tetra_sizer", "tests", "benches", "scripts")]
    assert all(folder.is_dir() for folder in folders)
    calls = [call for folder in folders for path in sorted(folder.rglob("*.py")) for call in kinds_named(path)]

    # nokind is the one call that must fail, in test_unknown_deck_kind_fails
    calls = [(where, kind) for where, kind in calls if kind != "nokind"]
    assert [where for where, kind in calls if kind not in spice.TIMEOUTS] == []
    assert set(spice.TIMEOUTS) == {kind for _, kind in calls}
