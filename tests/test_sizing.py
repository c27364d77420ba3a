import pytest

from tetra_sizer import emit, sizing

GOOD = """
[pair_n]
device = "sky130_fd_pr__nfet_g5v0d10v5"
w = 10.0
l = 2.0
nf = 1
units = 8

[pair_p]
device = "sky130_fd_pr__pfet_g5v0d10v5"
w = 10.0
l = 2.0
nf = 1
units = 12
well = "tail"
"""


def edited(old, new):
    assert old in GOOD
    return GOOD.replace(old, new, 1)


def test_good_file():
    pairs = sizing.parse(GOOD)
    assert pairs["pair_n"].units == 8
    assert pairs["pair_p"].units == 12
    assert pairs["pair_p"].well == "tail"
    assert pairs["pair_n"].well is None


def test_source_table():
    pairs = sizing.parse('[source]\nspec = "plan"\ntables = "none"\n' + GOOD)
    assert set(pairs) == {"pair_n", "pair_p"}


def test_committed_file_loads():
    pairs = sizing.load()
    assert set(pairs) == {"pair_n", "pair_p"}


@pytest.mark.parametrize("text, message", [
    (GOOD.split("[pair_p]")[0], "entry [pair_p] is missing"),
    ("[pair_p]" + GOOD.split("[pair_p]")[1], "entry [pair_n] is missing"),
    (edited("units = 8\n", ""), "[pair_n] lacks 'units'"),
    (edited('well = "tail"\n', ""), "[pair_p] lacks 'well'"),
    (edited("nf = 1\n", "nf = 1\nfingers = 2\n"), "[pair_n] has unknown key 'fingers'"),
    (edited("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5"), "[pair_n] 'device' must be"),
    (edited("w = 10.0", "w = -10.0"), "[pair_n] 'w' must be positive"),
    (edited("w = 10.0", "w = 0"), "[pair_n] 'w' must be positive"),
    (edited("l = 2.0", 'l = "2u"'), "[pair_n] 'l' must be a number"),
    (edited("l = 2.0", "l = true"), "[pair_n] 'l' must be a number"),
    (edited("l = 2.0", "l = nan"), "[pair_n] 'l' must be positive"),
    (edited("units = 8", "units = 8.0"), "[pair_n] 'units' must be an integer"),
    (edited("units = 8", "units = 0"), "[pair_n] 'units' must be at least 1"),
    (edited('well = "tail"', 'well = "vss"'), "[pair_p] 'well' must be"),
    ("[pair_n\nw = 1", "not valid TOML"),
    ("pair_n = 3\n[pair_p]" + GOOD.split("[pair_p]")[1], "entry 'pair_n' must be a table, not 3"),
    (GOOD + "\n[pair_x]\nw = 10.0\n", "unknown entry [pair_x]"),
    ("version = 2\n" + GOOD, "unknown top-level key 'version'"),
    ('source = "plan"\n' + GOOD, "entry 'source' must be a table"),
    (GOOD + '\n[source]\nspec = "plan"\n', "[source] lacks 'tables'"),
    (GOOD + '\n[source]\nspec = "plan"\ntables = 3\n', "[source] 'tables' must be a string"),
    (GOOD + '\n[source]\nspec = "plan"\ntables = "none"\ndate = "today"\n', "[source] has unknown key 'date'"),
])
def test_bad_file(text, message):
    with pytest.raises(sizing.SizingError) as error:
        sizing.parse(text, label="case.toml")
    assert message in str(error.value)
    assert str(error.value).startswith("case.toml")


# OTHER ENTRY NAMES

RANGE = {
    "pair_n_min": "sky130_fd_pr__nfet_g5v0d10v5",
    "pair_n_max": "sky130_fd_pr__nfet_g5v0d10v5",
    "pair_p_min": "sky130_fd_pr__pfet_g5v0d10v5",
    "pair_p_max": "sky130_fd_pr__pfet_g5v0d10v5",
}
RANGE_GOOD = """
[pair_n_min]
device = "sky130_fd_pr__nfet_g5v0d10v5"
w = 5.0
l = 0.5
nf = 1
units = 4

[pair_n_max]
device = "sky130_fd_pr__nfet_g5v0d10v5"
w = 10.0
l = 2.0
nf = 1
units = 16

[pair_p_min]
device = "sky130_fd_pr__pfet_g5v0d10v5"
w = 5.0
l = 0.5
nf = 1
units = 4
well = "vdd"

[pair_p_max]
device = "sky130_fd_pr__pfet_g5v0d10v5"
w = 10.0
l = 2.0
nf = 1
units = 24
well = "tail"
"""


def range_edited(name, old, new):
    head, tail = RANGE_GOOD.split(f"[{name}]")
    assert old in tail
    return head + f"[{name}]" + tail.replace(old, new, 1)


def test_other_entries():
    pairs = sizing.parse(RANGE_GOOD, entries=RANGE)
    assert list(pairs) == list(RANGE)
    assert [pair.device for pair in pairs.values()] == list(RANGE.values())
    assert [pair.units for pair in pairs.values()] == [4, 16, 4, 24]
    assert pairs["pair_p_min"].well == "vdd"
    assert pairs["pair_p_max"].well == "tail"
    assert pairs["pair_n_min"].well is None
    assert pairs["pair_n_max"].well is None


def test_well_follows_device():
    entries = {"lower": RANGE["pair_p_min"], "upper": RANGE["pair_n_min"]}
    text = """
[lower]
device = "sky130_fd_pr__pfet_g5v0d10v5"
w = 5.0
l = 0.5
nf = 1
units = 4
well = "vdd"

[upper]
device = "sky130_fd_pr__nfet_g5v0d10v5"
w = 5.0
l = 0.5
nf = 1
units = 4
"""
    pairs = sizing.parse(text, entries=entries)
    assert pairs["lower"].well == "vdd"
    assert pairs["upper"].well is None
    with pytest.raises(sizing.SizingError, match=r"\[lower\] lacks 'well'"):
        sizing.parse(text.replace('well = "vdd"\n', ""), entries=entries)


@pytest.mark.parametrize("text, message", [
    (RANGE_GOOD.split("[pair_p_max]")[0], "entry [pair_p_max] is missing"),
    (range_edited("pair_p_min", 'well = "vdd"\n', ""), "[pair_p_min] lacks 'well'"),
    (range_edited("pair_n_max", "nf = 1\n", 'nf = 1\nwell = "tail"\n'), "[pair_n_max] has unknown key 'well'"),
    (range_edited("pair_n_max", "nfet", "pfet"), "[pair_n_max] 'device' must be sky130_fd_pr__nfet_g5v0d10v5"),
    (range_edited("pair_p_max", 'well = "tail"', 'well = "vss"'), "[pair_p_max] 'well' must be"),
    (range_edited("pair_p_min", "units = 4", "units = 0"), "[pair_p_min] 'units' must be at least 1"),
    (RANGE_GOOD + GOOD, "unknown entry [pair_n]"),
])
def test_other_entries_bad(text, message):
    with pytest.raises(sizing.SizingError) as error:
        sizing.parse(text, label="range.toml", entries=RANGE)
    assert message in str(error.value)
    assert str(error.value).startswith("range.toml")


def test_missing_file(tmp_path):
    with pytest.raises(sizing.SizingError, match="cannot read"):
        sizing.load(tmp_path / "absent.toml")


def test_binary_file(tmp_path):
    path = tmp_path / "sizing.toml"
    path.write_bytes(b"\xff\xfe\x00garbage")
    with pytest.raises(sizing.SizingError, match="not UTF-8"):
        sizing.load(path)


# PARAMETER FILE

def test_params_text():
    text = emit.params_tcl(sizing.parse(GOOD), "case.toml")
    lines = text.splitlines()
    assert lines[0] == "# generated by tetra_sizer.emit from case.toml"
    assert lines[1] == "set pair_n {device sky130_fd_pr__nfet_g5v0d10v5 w 10.0 l 2.0 nf 1 units 8}"
    assert lines[2] == "set pair_p {device sky130_fd_pr__pfet_g5v0d10v5 w 10.0 l 2.0 nf 1 units 12 well tail}"


def test_bad_sizing_keeps_old_params(tmp_path):
    source = tmp_path / "sizing.toml"
    out = tmp_path / "params.tcl"
    out.write_text("previous\n")
    source.write_text(edited("units = 12", "units = -1"))
    with pytest.raises(sizing.SizingError, match=r"\[pair_p\] 'units'"):
        emit.write_params(source, out)
    assert out.read_text() == "previous\n"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["params.tcl", "sizing.toml"]
