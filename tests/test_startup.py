import math
import os
import shutil
from pathlib import Path

import pytest

from tetra_sizer import cli, corners, kit, netlister, startup

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "design" / "r2r_opamp" / "sizing.toml"
LABEL = "tt 3.3 V"
TT = corners.Corner(name="tt", process="tt", temp=27.0)

# Operating point of the drawn block at tt, 3.3 V, in A
OP = {"idd": 378.8e-6, "mn": 119.3e-6, "mp": 119.3e-6, "mc5": 2.936e-6, "mc10": 26.64e-6, "mc4": 20.11e-6,
      "mc1": 7.636e-6}


def passing():
    """A settled run: every end range 0.5% either side of the operating point."""
    values = {"off_op_idd": 2.4e-9, "off_tran_idd": 3.3e-9, "op_out": 1.65, "end_max_out": 1.6501,
              "end_min_out": 1.6499}
    for key, current in OP.items():
        values[f"op_{key}"] = current
        values[f"end_max_{key}"] = current * 1.005
        values[f"end_min_{key}"] = current * 0.995
    return values


def changed(**changes):
    values = passing()
    values.update(changes)
    return values


def mentioning(failures, *words):
    return [failure for failure in failures if all(word in failure for word in words)]


# JUDGING

def test_a_settled_run_passes():
    assert startup.judge(passing(), LABEL) == []


def test_every_printed_name_is_judged_or_shown():
    assert len(startup.NAMES) == len(set(startup.NAMES)) == 26
    assert set(passing()) == set(startup.NAMES)


@pytest.mark.parametrize("name", list(startup.OFF))
@pytest.mark.parametrize("current, fails", [(0.99e-6, False), (1.01e-6, True), (-1.01e-6, True)])
def test_off_current_limit(name, current, fails):
    failures = startup.judge(changed(**{name: current}), LABEL)
    found = mentioning(failures, LABEL, "supply current with ibias at zero", startup.OFF[name])
    assert bool(found) == fails
    assert len(failures) == len(found)


@pytest.mark.parametrize("key", list(startup.SETTLED))
@pytest.mark.parametrize("end, factor, fails", [
    ("max", 1.019, False), ("max", 1.021, True), ("min", 0.981, False), ("min", 0.979, True),
])
def test_settle_tolerance(key, end, factor, fails):
    failures = startup.judge(changed(**{f"end_{end}_{key}": OP[key] * factor}), LABEL)
    assert bool(mentioning(failures, LABEL, startup.SETTLED[key], "from the operating point")) == fails
    assert len(failures) == int(fails)


@pytest.mark.parametrize("key", list(startup.LOOP))
@pytest.mark.parametrize("factor, fails", [(0.101, False), (0.099, True)])
def test_loop_floor_at_the_end(key, factor, fails):
    failures = startup.judge(changed(**{f"end_min_{key}": OP[key] * factor}), LABEL)
    assert bool(mentioning(failures, LABEL, startup.LOOP[key], "falls to")) == fails


@pytest.mark.parametrize("key", list(startup.LOOP))
@pytest.mark.parametrize("current, fails", [(0.11e-6, False), (0.09e-6, True), (0.0, True)])
def test_loop_at_zero_current_in_the_operating_point(key, current, fails):
    failures = startup.judge(changed(**{f"op_{key}": current, f"end_max_{key}": current,
                                        f"end_min_{key}": current}), LABEL)
    assert bool(mentioning(failures, LABEL, startup.LOOP[key], "zero current")) == fails
    assert not mentioning(failures, "falls to")


@pytest.mark.parametrize("high", ["mn", "mp"])
@pytest.mark.parametrize("ratio, fails", [(1.0099, False), (1.0102, True)])
def test_operating_point_balance_either_way(high, ratio, fails):
    current = OP[high] * ratio
    values = changed(**{f"op_{high}": current, f"end_max_{high}": current, f"end_min_{high}": current})
    failures = startup.judge(values, LABEL)
    assert bool(mentioning(failures, LABEL, "I(MN)", "I(MP)", "no DC state")) == fails


@pytest.mark.parametrize("key", list(startup.SETTLED))
def test_a_quantity_at_zero_current_is_not_settled(key):
    # The PMOS tail MC10 is judged only here, as it is no loop device
    failures = startup.judge(changed(**{f"op_{key}": 0.0, f"end_max_{key}": 0.0, f"end_min_{key}": 0.0}), LABEL)
    assert mentioning(failures, LABEL, startup.SETTLED[key], "from the operating point 0 uA")


def test_operating_point_without_output_current_fails():
    values = changed(op_mn=0.0, op_mp=0.0)
    assert mentioning(startup.judge(values, LABEL), LABEL, "no current in MN and MP")


@pytest.mark.parametrize("name", startup.NAMES)
def test_missing_value_fails(name):
    values = passing()
    del values[name]
    assert startup.judge(values, LABEL) == [f"{LABEL}: no {name} in the results"]


@pytest.mark.parametrize("word", [math.nan, math.inf, "1.0", None, True])
def test_garbled_value_fails(word):
    failures = startup.judge(changed(op_mn=word), LABEL)
    assert failures == [f"{LABEL}: op_mn is {word!r}, not a number"]


@pytest.mark.parametrize("first, second", [(3e-9, 5e-9), (5e-9, 3e-9)])
def test_off_current_is_the_greater_of_both(first, second):
    assert startup.off_current(changed(off_op_idd=first, off_tran_idd=second)) == 5e-9


@pytest.mark.parametrize("high, low", [(1.01, 0.97), (1.03, 0.99)])
def test_deviation_is_the_farther_end(high, low):
    values = changed(end_max_mn=OP["mn"] * high, end_min_mn=OP["mn"] * low)
    assert startup.deviation(values, "mn") == pytest.approx(0.03)
    assert mentioning(startup.judge(values, LABEL), "I(MN)", "from the operating point")


@pytest.mark.parametrize("wide, narrow", [("mn", "mp"), ("mp", "mn")])
def test_pass_line_gives_the_worst_quantity(wide, narrow):
    values = changed(**{f"end_max_{wide}": OP[wide] * 1.015, f"end_max_{narrow}": OP[narrow] * 1.004,
                        f"end_min_{narrow}": OP[narrow] * 0.996})
    line = startup.summary(startup.Outcome(startup.Condition(TT, 3.3), values, [], 6.2))
    assert line.startswith(f"startup: {LABEL}: pass (6.2 s), off 3.3 nA, ")
    assert line.endswith("end within 1.50%")


def test_fail_line_names_each_failure_once():
    values = changed(off_op_idd=2e-6, end_max_mn=OP["mn"] * 1.5)
    outcome = startup.Outcome(startup.Condition(TT, 3.3), values, startup.judge(values, LABEL), 6.2)
    line = startup.summary(outcome)
    assert line.startswith(f"startup: {LABEL}: FAIL (6.2 s): supply current with ibias at zero is 2 uA")
    assert "; I(MN) over the end of the transient" in line
    assert line.count(LABEL) == 1


# DECKS

def test_deck_puts_the_corner_ahead_of_the_bench(tmp_path):
    found = kit.Kit(name="sky130A", root=tmp_path, library=tmp_path / "sky130.lib.spice")
    corner = corners.Corner(name="ss_cold", process="ss", temp=-40.0)
    text = startup.deck("** bench\nx1 inp out ibias vdd 0 out r2r_opamp\n.end\n", found,
                        startup.Condition(corner, 2.5), tmp_path / "block.spice")
    assert text.splitlines()[:5] == [
        "r2r_opamp start-up, ss_cold 2.5 V", f".lib {tmp_path / 'sky130.lib.spice'} ss", ".temp -40",
        ".param vdd=2.5", f".include {(tmp_path / 'block.spice').resolve()}"]


@pytest.mark.parametrize("text, message", [
    (None, "no such netlist"),
    ("* empty\n", "no .subckt r2r_opamp"),
    (".subckt r2r_opamp inn inp ibias vdd vss out\n.ends\n", "has ports inn inp ibias vdd vss out"),
    (".subckt r2r_opamp inp inn ibias vdd vss\n.ends\n", "has ports inp inn ibias vdd vss,"),
])
def test_wrong_block_netlist_fails(tmp_path, text, message):
    path = tmp_path / "r2r_opamp.spice"
    if text is not None:
        path.write_text(text)
    with pytest.raises(startup.StartupError, match=message):
        startup.check_netlist(path)


def test_block_netlist_with_the_bench_ports_passes(tmp_path):
    path = tmp_path / "r2r_opamp.spice"
    path.write_text("** block\n.subckt r2r_opamp inp inn ibias vdd vss out\n.ends\n")
    assert startup.check_netlist(path) == path


# RUNS WITHOUT NGSPICE
# A stand-in for ngspice on PATH writes the results that the test gives it and exits
# with the status given, so the handling of what a run leaves behind is tested alone.

@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text('#!/bin/sh\ncat "$STARTUP_RESULTS" > results.txt\nexit "$STARTUP_STATUS"\n')
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ.get('PATH', '')}")

    def run(text, status=0):
        given = tmp_path / "given.txt"
        given.write_text(text)
        monkeypatch.setenv("STARTUP_RESULTS", str(given))
        monkeypatch.setenv("STARTUP_STATUS", str(status))
        found = kit.Kit(name="sky130A", root=tmp_path, library=tmp_path / "sky130.lib.spice")
        return startup.run_condition("** bench\n.end\n", found, startup.Condition(TT, 3.3),
                                     tmp_path / "block.spice", tmp_path / "out")
    return run


def _results(values):
    return "".join(f"{name} = {value:.7e}\n" for name, value in values.items())


def test_stand_in_run_of_a_settled_result_passes(stand_in):
    outcome = stand_in(_results(passing()))
    assert outcome.failures == []
    assert outcome.values == pytest.approx(passing(), rel=1e-6)


@pytest.mark.parametrize("text, message", [
    (_results(passing()) + "op_mn = 1.0e-04 2.0e-04\n", "unparsed line"),
    (_results(passing()).replace("op_mp = ", "op_mp = failed"), "op_mp is not a number"),
    (_results(passing()).replace("end_min_mc4 = ", "end_min_mc4 = nan #"), "unparsed line"),
    (_results({name: value for name, value in passing().items() if name != "end_max_idd"}),
     "missing end_max_idd"),
    ("", "missing off_op_idd"),
])
def test_garbled_or_short_results_file_fails(stand_in, text, message):
    outcome = stand_in(text)
    assert len(outcome.failures) == 1
    assert outcome.failures[0].startswith(f"{LABEL}: ")
    assert message in outcome.failures[0]


def test_crashed_run_fails(stand_in):
    outcome = stand_in(_results(passing()), status=3)
    assert len(outcome.failures) == 1
    assert "exit status 3" in outcome.failures[0]


def test_runner_without_a_netlist_fails(tmp_path, capsys):
    assert startup.main(["--netlist", str(tmp_path / "absent.spice"), "--out", str(tmp_path / "out")]) == 1
    assert "no such netlist" in capsys.readouterr().err


@pytest.fixture
def runner(tmp_path, monkeypatch):
    """startup.main with every run replaced by the given values."""
    netlist = tmp_path / "block.spice"
    netlist.write_text(f".subckt r2r_opamp {' '.join(startup.PORTS)}\n.ends\n")
    ran = []

    def run(values):
        def run_all(conditions, *_):
            ran.extend((condition.corner.name, condition.vdd) for condition in conditions)
            return [startup.Outcome(condition, values, startup.judge(values, condition.label))
                    for condition in conditions]
        monkeypatch.setattr(startup, "run_all", run_all)
        return startup.main(["--netlist", str(netlist), "--out", str(tmp_path)])
    return run, ran


def test_the_runner_covers_every_corner_and_both_supplies(runner):
    run, ran = runner
    assert run(passing()) == 0
    names = [corner.name for corner in corners.load(startup.CORNERS)]
    assert sorted(ran) == sorted((name, vdd) for name in names for vdd in (3.3, 2.5))
    assert len(ran) == 14


def test_the_runner_exits_1_on_a_failure(runner, capsys):
    run, _ = runner
    assert run(changed(op_mc10=0.0, end_max_mc10=0.0, end_min_mc10=0.0)) == 1
    assert "0 of 14 conditions pass" in capsys.readouterr().out


# RUN OF THE DRAWN BLOCK AT TT, 3.3 V

def _tools():
    missing = [tool for tool in ("xschem", "ngspice") if shutil.which(tool) is None]
    if not os.environ.get("PDK_ROOT"):
        missing.append("PDK_ROOT")
    if missing:
        pytest.fail(f"the start-up run needs {', '.join(missing)}")


@pytest.fixture(scope="module")
def block(tmp_path_factory):
    """The block's netlist as make netlist builds it: annotated copies of the cells, netlisted from inside their folder."""
    _tools()
    folder = tmp_path_factory.mktemp("block")
    work = folder / "xschem"
    work.mkdir()
    for source in [*(ROOT / "xschem").glob("*.sch"), *(ROOT / "xschem").glob("*.sym")]:
        shutil.copy(source, work / source.name)
    pairs = sorted(str(path) for path in work.glob("r2r_pair_*.sch"))
    others = sorted(str(path) for path in work.glob("*.sch") if str(path) not in pairs and path.stem != "r2r_opamp")
    assert cli.main(["annotate", "--pairs", "--sizing", str(SIZING), *pairs]) == 0
    assert cli.main(["annotate", "--sizing", str(SIZING), *others]) == 0

    try:
        path = netlister.netlist(work / "r2r_opamp.sch", folder)
    except netlister.NetlistError as error:
        pytest.fail(str(error))
    return startup.check_netlist(path)


@pytest.fixture(scope="module")
def tt_run(block, tmp_path_factory):
    folder = tmp_path_factory.mktemp("startup")
    bench = startup.netlist_bench(folder / "bench")
    return startup.run_condition(bench, kit.find(), startup.Condition(TT, 3.3), block, folder)


def test_bench_not_wired_as_a_buffer_fails(tmp_path):
    _tools()
    bench = tmp_path / "startup.sch"
    text = startup.BENCH.read_text()
    wired = "{name=l2 sig_type=std_logic lab=out}"
    assert wired in text
    bench.write_text(text.replace(wired, "{name=l2 sig_type=std_logic lab=inn}"))
    with pytest.raises(startup.StartupError, match="not wired as a buffer"):
        startup.netlist_bench(tmp_path / "bench", bench=bench)


def test_bench_netlists_into_a_relative_folder(tmp_path, monkeypatch):
    _tools()
    monkeypatch.chdir(tmp_path)
    text = startup.netlist_bench(Path("out") / "bench")
    assert startup.INSTANCE in text.splitlines()
    assert (tmp_path / "out" / "bench" / "startup.spice").is_file()


def test_tt_run_is_complete_with_the_off_current_held(tt_run):
    assert set(startup.NAMES) <= set(tt_run.values), tt_run.failures
    assert startup.off_current(tt_run.values) < startup.OFF_LIMIT
    assert tt_run.values["op_out"] == pytest.approx(1.65, abs=0.01)
    assert not mentioning(tt_run.failures, "ibias at zero")
    assert not mentioning(tt_run.failures, "no DC state")
    assert not mentioning(tt_run.failures, "zero current")
    assert not mentioning(tt_run.failures, "falls to")


def test_tt_run_starts_up(tt_run):
    others = [failure for failure in tt_run.failures if "from the operating point" not in failure]
    if others:
        pytest.fail("; ".join(others))
    assert tt_run.failures == []
