import pytest

from tetra_sizer import spice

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
    assert spice.run(deck(), tmp_path / "run", expect=["vmid"]) == {"vmid": pytest.approx(0.5)}
    assert (tmp_path / "run" / ".spiceinit").read_text().startswith("set ng_nomodcheck")


def test_one_thread_after_the_title(tmp_path):
    spice.run(deck(), tmp_path / "run", expect=["vmid"])
    lines = (tmp_path / "run" / "deck.sp").read_text().splitlines()
    assert lines[:3] == ["divider", ".option num_threads=1", "v1 top 0 1"]


def test_missing_measure_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="missing vtop"):
        spice.run(deck(), tmp_path / "run", expect=["vmid", "vtop"])


def test_error_in_control_block_fails(tmp_path):
    # ngspice exits 0 here, so the log is what tells
    with pytest.raises(spice.SpiceError, match="(?i)error"):
        spice.run(deck("let broken = 1/0\nprint broken >> results.txt"), tmp_path / "run", expect=["vmid"])


def test_failed_measure_fails(tmp_path):
    extra = "tran 1u 10u\nmeas tran never when v(mid)=2 rise=1\nprint never >> results.txt"
    with pytest.raises(spice.SpiceError):
        spice.run(deck(extra), tmp_path / "run", expect=["vmid", "never"])


def test_unknown_subcircuit_fails(tmp_path):
    text = deck().replace("r2 mid 0 1k", "x2 mid 0 nosuch_subcircuit")
    with pytest.raises(spice.SpiceError, match="unknown subckt"):
        spice.run(text, tmp_path / "run", expect=["vmid"])


def test_used_folder_refused(tmp_path):
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "old.txt").write_text("left over\n")
    with pytest.raises(spice.SpiceError, match="not empty"):
        spice.run(deck(), tmp_path / "run")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="ngspice is not on PATH"):
        spice.run(deck(), tmp_path / "run")
