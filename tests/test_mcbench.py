import dataclasses
import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from tetra_sizer import kit, mcbench, opbench, sizing, spec as specs, spice

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "spec" / "r2r_opamp.toml"
TT = mcbench.Condition("tt", 27.0, 3.3, 10e-12)
WHERE = "seed 1, tt 3.3 V"
IQ = 350e-6
IB = 45e-6


# TABLES AS NGSPICE WRITES THEM

def wrdata(header, rows):
    return "\n".join([" ".join(header), *(" ".join(f"{value:.8e}" for value in row) for row in rows)]) + "\n"


def dc_text(condition=TT, changes=None):
    """A DC sweep on the SWEEP_STEP grid with fixed figures, changed at the steps given as {vcm: {column: value}}."""
    changes = changes or {}
    rows = []
    for index in range(round(condition.vdd / mcbench.SWEEP_STEP) + 1):
        vcm = round(index * mcbench.SWEEP_STEP, 6)
        values = {"iq": IQ, "iss": IQ, "out_v": condition.vdd / 2, "rn_v": condition.vdd / 2,
                  "rp_v": condition.vdd / 2, "switch": 20e-6, "sink": 26e-6, "tail": 5e-6, "ib": IB}
        values.update(changes.get(vcm, {}))
        rows.append([vcm, *(values[name] for name in mcbench.DC_COLUMNS)])
    return wrdata(["v-sweep", *mcbench.DC_COLUMNS], rows)


def tran_text(out=None, start=None):
    """A transient on a 2 ns grid to STOP, out(time) in V, the time-zero point changed by start."""
    time = np.linspace(0, mcbench.STOP, round(mcbench.STOP / 2e-9) + 1)
    out = out or (lambda t: np.where(t < mcbench.STEP_AT, mcbench.STEP_FROM, mcbench.STEP_TO))
    rows = []
    for index, moment in enumerate(time):
        values = {"iq": IQ, "iss": IQ, "out_v": float(out(moment)), "rn_v": 1.65, "rp_v": 1.65}
        if index == 0:
            values.update(start or {})
        rows.append([moment, *(values[name] for name in mcbench.TRAN_COLUMNS)])
    return wrdata(["time", *mcbench.TRAN_COLUMNS], rows)


def sample(dc=None, tran=None, condition=TT, seed=1):
    return mcbench.figures(mcbench.read_table(dc or dc_text(condition), mcbench.DC_COLUMNS, "dc"),
                           mcbench.read_table(tran or tran_text(), mcbench.TRAN_COLUMNS, "tran"),
                           condition, seed, "case")


def test_a_quiet_sample_reads_back():
    found = sample()
    assert found.share == pytest.approx(20 / 26)
    assert found.ratio == pytest.approx(5 / 45)
    assert found.iq == pytest.approx(IQ)
    assert found.pp == pytest.approx(0, abs=1e-12)
    assert not found.fails


def test_the_common_modes_hold_vdd():
    assert mcbench.common_modes(2.5) == [0.25 * index for index in range(11)]
    steps = mcbench.common_modes(3.3)
    assert len(steps) == 15 and steps[-2:] == [3.25, 3.3]


@pytest.mark.parametrize("text, message", [
    (dc_text().replace(" sink ", " sinks "), "no column sink"),
    (dc_text().replace("\n0.00000000e+00 ", "\n", 1), "9 values for 10 columns"),
    (dc_text().replace("2.60000000e-05", "2.6e-05x", 1), "unparsed line"),
    (dc_text().replace("2.60000000e-05", "nan", 1), "not a number"),
    ("", "empty"),
    (" ".join(["v-sweep", *mcbench.DC_COLUMNS]) + "\n", "no rows"),
])
def test_a_garbled_table_fails(text, message):
    with pytest.raises(mcbench.McError, match=message):
        mcbench.read_table(text, mcbench.DC_COLUMNS, "dc")


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(mcbench.McError, match="wrote no table"):
        mcbench._read(tmp_path / "dc_tt_3v3.txt", mcbench.DC_COLUMNS)


def test_a_sweep_without_a_step_fails():
    text = "".join(line + "\n" for line in dc_text().splitlines() if not line.startswith("1.25000000e+00"))
    with pytest.raises(mcbench.McError, match="0 rows at the common mode 1.25 V"):
        sample(dc=text)


# SETTLING

@pytest.mark.parametrize("pp, settled", [(mcbench.SETTLE_PP * 0.99, True), (mcbench.SETTLE_PP * 1.01, False)])
def test_the_settle_limit(pp, settled):
    assert mcbench.settles(pp, 2.0, 2.0 + pp) == settled


@pytest.mark.parametrize("low, high, settled", [
    (2.0 - 0.0199, 2.0 - 0.0199, True), (2.0 - 0.0201, 2.0 - 0.0201, False),
    (2.0 + 0.0199, 2.0 + 0.0199, True), (2.0 + 0.0201, 2.0 + 0.0201, False),
])
def test_the_window_about_the_step(low, high, settled):
    assert mcbench.settles(0.0, low, high) == settled


@pytest.mark.parametrize("amplitude, settled", [(0.99e-3, True), (1.01e-3, False)])
def test_a_ring_over_the_window_is_measured(amplitude, settled):
    # A 50 MHz ring of amplitude A over the last microsecond is 2 A peak to peak
    ring = sample(tran=tran_text(lambda t: mcbench.STEP_TO + amplitude * np.sin(2 * np.pi * 50e6 * t + 0.3)))
    assert ring.pp == pytest.approx(2 * amplitude, rel=0.01)
    assert ring.settled == settled


def test_the_ring_before_the_window_is_left_out():
    early = mcbench.STOP - mcbench.WINDOW
    ring = sample(tran=tran_text(lambda t: mcbench.STEP_TO + (0.1 if t < early - 5e-9 else 0.0)))
    assert ring.pp == 0 and ring.settled


def test_peak_to_peak_and_mean_by_hand():
    time, values = np.array([0.0, 1.0, 2.0, 3.0]), np.array([0.0, 4.0, 1.0, 3.0])
    # From 0.5 the window starts at 2.0 (interpolated), then 4, 1 and 3
    assert mcbench.peak_to_peak(time, values, 0.5, 3.0) == (3.0, 1.0, 4.0)
    # (3 + 2.5 + 2) / 2.5 from the trapezoids of 0.5 to 1, 1 to 2 and 2 to 3
    assert mcbench.mean(time, values, 0.5, 3.0) == pytest.approx((0.5 * 3.0 + 2.5 + 2.0) / 2.5)


@pytest.mark.parametrize("start, stop", [(2.0, 1.0), (-0.5, 2.0), (0.5, 3.5)])
def test_a_window_off_the_run_fails(start, stop):
    with pytest.raises(mcbench.McError, match="window"):
        mcbench.peak_to_peak(np.array([0.0, 1.0, 3.0]), np.array([0.0, 1.0, 2.0]), start, stop)


# WORST PICKS

@pytest.mark.parametrize("values, expected", [([0.9, 0.95, 0.1], (0.95, "b")), ([0.95, 0.9, 0.1], (0.95, "a"))])
def test_the_largest_in_either_order(values, expected):
    assert mcbench.largest(values, ["a", "b", "c"]) == expected


@pytest.mark.parametrize("first, second", [(1.0, 2.0), (2.0, 1.0)])
def test_the_worst_step_in_either_order(first, second):
    high, higher = {"switch": 24e-6, "tail": 30e-6, "iq": 400e-6, "iss": 400e-6}, \
                   {"switch": 25e-6, "tail": 40e-6, "iq": 500e-6, "iss": 500e-6}
    found = sample(dc=dc_text(changes={first: high, second: higher}))
    assert (found.share, found.share_at) == (pytest.approx(25 / 26), second)
    assert (found.tail, found.ib, found.tail_at) == (pytest.approx(40e-6), pytest.approx(IB), second)
    assert (found.iq, found.iq_at) == (pytest.approx(500e-6), second)


def test_the_tail_is_judged_against_ib_at_its_own_step():
    # The larger MC5 sits at a step where IB is larger still
    found = sample(dc=dc_text(changes={1.0: {"tail": 30e-6, "ib": 29e-6}, 2.0: {"tail": 40e-6, "ib": 80e-6}}))
    assert (found.tail, found.ib, found.tail_at) == (pytest.approx(30e-6), pytest.approx(29e-6), 1.0)
    assert found.runaway


@pytest.mark.parametrize("order", [(5, 9), (9, 5)])
def test_the_condition_table_takes_the_worst_sample_in_either_order(order):
    samples = [dataclasses.replace(sample(seed=seed), share=0.5 + seed / 100, tail=seed * 1e-6) for seed in order]
    row = mcbench.table_lines(samples)[2]
    assert row == "| tt | 3.3 V | 2 | 0.590 (seed 9) | 0.200 (seed 9) | 2 | none |"


# TAIL GATE

@pytest.mark.parametrize("factor, runaway", [(0.999, False), (1.001, True)])
def test_the_tail_gate(factor, runaway):
    assert mcbench.tail_held(factor * IB, IB) != runaway
    found = sample(dc=dc_text(changes={2.0: {"tail": factor * IB}}))
    assert found.runaway == runaway
    assert found.fails == runaway
    assert found.reached == (2.0 if runaway else None)


def test_the_runaway_is_reached_at_its_lowest_step():
    found = sample(dc=dc_text(changes={1.5: {"tail": 46e-6}, 1.75: {"tail": 44e-6}, 2.5: {"tail": 300e-6}}))
    assert (found.reached, found.tail_at) == (1.5, 2.5)


# OPERATING POINTS

@pytest.mark.parametrize("share, fails", [(0.0049, False), (0.0051, True), (-0.0049, False), (-0.0051, True)])
def test_the_kcl_check(share, fails):
    nodes = {"out": 1.65}
    if fails:
        with pytest.raises(mcbench.McError, match="false operating point"):
            mcbench.check_point(IQ, IQ * (1 + share), nodes, 3.3, WHERE)
    else:
        mcbench.check_point(IQ, IQ * (1 + share), nodes, 3.3, WHERE)


@pytest.mark.parametrize("value, fails", [(-0.049, False), (-0.051, True), (3.349, False), (3.351, True),
                                          (1e15, True)])
def test_the_rails_check(value, fails):
    nodes = {"out": 1.65, "x1.xcomp.rn": value}
    if fails:
        with pytest.raises(mcbench.McError, match=r"v\(x1.xcomp.rn\) is .* outside the rails of 3.3 V"):
            mcbench.check_point(IQ, IQ, nodes, 3.3, WHERE)
    else:
        mcbench.check_point(IQ, IQ, nodes, 3.3, WHERE)


def test_a_false_step_names_the_sample_corner_supply_and_step():
    text = dc_text(mcbench.Condition("ss_cold", -40.0, 2.5, 10e-12), {1.5: {"iss": IQ * 1.01}})
    with pytest.raises(mcbench.McError, match=r"^seed 8, ss_cold 2.5 V, step 1.5 V: the block takes"):
        sample(dc=text, condition=mcbench.Condition("ss_cold", -40.0, 2.5, 10e-12), seed=8)


def test_a_false_start_of_the_transient_fails():
    with pytest.raises(mcbench.McError, match=r"^seed 1, tt 3.3 V, the transient's start at 1.95 V: v\(x1.xcomp.rp\)"):
        sample(tran=tran_text(start={"rp_v": 1e15}))


# LISTED MISS

ROW_TEXT = f"{mcbench.ROW}      the constant-gm loop runs away under mismatch; not repaired yet\n"


@pytest.mark.parametrize("text, expected", [
    ("# BENCHES\n" + ROW_TEXT, True),
    ("# BENCHES\ntetra:bench:mc_40   not built\n", False),
    (ROW_TEXT.replace(mcbench.ROW, mcbench.ROW + "_old"), False),
])
def test_the_listed_row(tmp_path, text, expected):
    path = tmp_path / "pending"
    path.write_text(text)
    assert mcbench.listed(path) == expected


@pytest.mark.parametrize("text, message", [(None, "No such file"), (mcbench.ROW + "\n", "states no reason")])
def test_a_missing_or_garbled_pending_list_fails(tmp_path, text, message):
    path = tmp_path / "pending"
    if text is not None:
        path.write_text(text)
    with pytest.raises(mcbench.McError, match=message):
        mcbench.listed(path)


def _failing():
    quiet = sample(seed=1)
    runaway = dataclasses.replace(quiet, seed=8, tail=2 * IB, reached=1.5, tail_at=2.5)
    ringing = dataclasses.replace(quiet, seed=24, pp=0.8, low=1.5, high=2.3)
    return [quiet, runaway, ringing]


@pytest.mark.parametrize("row_listed, status", [(True, 0), (False, 1)])
def test_a_failure_passes_only_while_its_row_is_listed(row_listed, status):
    lines, found = mcbench.verdict(_failing(), row_listed)
    assert found == status
    assert "2 of 3 samples and conditions fail (1 run away, 1 do not settle) at tt 3.3 V (2)" in lines[0]
    assert ("listed under tetra:mc:constant_gm_runaway" in lines[0]) == row_listed


@pytest.mark.parametrize("row_listed, status", [(True, 1), (False, 0)])
def test_nothing_failing_passes_only_once_the_row_has_left(row_listed, status):
    lines, found = mcbench.verdict([sample()], row_listed)
    assert found == status
    assert any("must leave signoff/pending" in line for line in lines) == row_listed


def test_each_failing_sample_is_named_by_seed():
    lines = mcbench.failing_lines(_failing())
    assert lines == ["tt 3.3 V, seed 8: runaway, MC5 reaches IB at 1.5 V and is 90.0 uA against IB 45.00 uA "
                     "(2.00 x) at 2.5 V",
                     "tt 3.3 V, seed 24: does not settle, 800.00 mV pp, 1.5000 to 2.3000 V"]


# THE RUNNER

@pytest.fixture
def runner(monkeypatch, tmp_path):
    """mcbench.main with the runs replaced by the samples given, or by an error, and the switch share's
    spread by the two given figures (measured, predicted)."""
    def run(found, pending_text=ROW_TEXT, spreads=(0.01, 0.01)):
        def stand_in(jobs, workers=None):
            if isinstance(found, Exception):
                raise found
            return found, [1.0] * len(jobs)
        monkeypatch.setattr(mcbench, "jobs_of", lambda spec, netlist, out: [SimpleNamespace(process="tt", seed=1)])
        monkeypatch.setattr(mcbench, "run", stand_in)
        monkeypatch.setattr(mcbench, "spread", lambda samples, corner, vdd: spreads[0])
        monkeypatch.setattr(mcbench, "predicted_spread", lambda spec, study, corner, vdd: spreads[1])
        pending = tmp_path / "pending"
        if pending_text is not None:
            pending.write_text(pending_text)
        return mcbench.main(["--spec", str(SPEC), "--pending", str(pending), "--out", str(tmp_path)])
    return run


def test_the_runner_lists_the_failures_and_writes_the_summary(runner, tmp_path, capsys):
    assert runner(_failing()) == 0
    out = capsys.readouterr().out
    assert "mc: tt 3.3 V, seed 8: runaway" in out
    assert "| tt | 3.3 V | 3 | 0.769 (seed 1) | 2.000 (seed 8) | 2 | 8, 24 |" in out
    summary = (tmp_path / "summary.md").read_text()
    assert summary.startswith("Written by tetra_sizer.mcbench")
    assert "| tt | 3.3 V | 3 |" in summary and "- tt 3.3 V, seed 24: does not settle" in summary
    assert len((tmp_path / "samples.csv").read_text().splitlines()) == 4


def test_the_runner_fails_without_the_row(runner):
    assert runner(_failing(), pending_text="# none\n") == 1


@pytest.mark.parametrize("spreads, status", [((0.01, 0.0149), 0), ((0.01, 0.0151), 1)])
def test_the_runner_holds_the_predicted_spread(runner, capsys, spreads, status):
    assert runner([sample()], pending_text="# none\n", spreads=spreads) == status
    assert "mc: switch share at ss_cold 2.5 V spreads 1.00% over the samples" in capsys.readouterr().out


@pytest.mark.parametrize("error", [mcbench.McError("seed 8, ss_cold 2.5 V, step 1.5 V: a false operating point"),
                                   spice.SpiceError("mc.sp: the mc deck was still running after its time-out")])
def test_the_runner_fails_on_a_bench_error_even_while_listed(runner, capsys, error):
    assert runner(error) == 1
    assert capsys.readouterr().err == f"mc: {error}\n"


def test_the_runner_fails_without_a_pending_list(runner, capsys):
    assert runner([sample()], pending_text=None) == 1
    assert "No such file" in capsys.readouterr().err


def test_the_runner_fails_without_a_netlist(tmp_path, capsys):
    pending = tmp_path / "pending"
    pending.write_text(ROW_TEXT)
    assert mcbench.main(["--netlist", str(tmp_path / "absent.spice"), "--pending", str(pending),
                         "--out", str(tmp_path / "mc")]) == 1
    assert "no such netlist" in capsys.readouterr().err


def test_every_corner_and_supply_is_a_condition_of_its_process():
    found = mcbench.conditions(specs.load(SPEC))
    assert {process: [condition.label for condition in chosen] for process, chosen in found.items()} == {
        "tt": ["tt 3.3 V", "tt 2.5 V", "tt_cold 3.3 V", "tt_cold 2.5 V", "tt_hot 3.3 V", "tt_hot 2.5 V"],
        "ss": ["ss_cold 3.3 V", "ss_cold 2.5 V", "ss_hot 3.3 V", "ss_hot 2.5 V"],
        "ff": ["ff_cold 3.3 V", "ff_cold 2.5 V", "ff_hot 3.3 V", "ff_hot 2.5 V"]}
    assert mcbench.seeds() == list(range(mcbench.BASE_SEED, mcbench.BASE_SEED + 40))


# RUNS OF THE DRAWN BLOCK IN NGSPICE

def _tools():
    missing = [tool for tool in ("xschem", "ngspice") if shutil.which(tool) is None]
    if missing:
        pytest.fail(f"the mismatch bench needs {', '.join(missing)}")
    netlist = ROOT / "build" / "netlist" / "r2r_opamp.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; make netlist builds it")
    return netlist


def _job(folder, process, chosen, seed, mismatch=True):
    netlist = _tools()
    job = next(job for job in mcbench.jobs_of(specs.load(SPEC), netlist, folder, [seed], mismatch=mismatch)
               if job.process == process)
    return dataclasses.replace(job, conditions=tuple(chosen), folder=Path(folder) / f"{process}_{seed}")


HOT = mcbench.Condition("tt_hot", 125.0, 2.5, 10e-12)
CHECKS = {"check_pp": "pp out_v", "check_low": "min out_v", "check_high": "max out_v", "check_iq": "avg iq",
          "check_step_pp": "pp out_v"}
STEP_WINDOW = (mcbench.STEP_AT - 0.1e-6, mcbench.STEP_AT + 0.9e-6)  # holds the input step


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    """The bench on the nominal tt models, tt 3.3 V and then tt_hot 2.5 V, so the second condition is
    reached by option temp and alter, with ngspice's own measures of its transient."""
    folder = tmp_path_factory.mktemp("mc")
    job = _job(folder, "tt", [TT, HOT], mcbench.BASE_SEED, mismatch=False)
    start, stop = mcbench.STOP - mcbench.WINDOW, mcbench.STOP
    lines = mcbench.deck(job).splitlines()
    at = lines.index(f"wrdata tran_{HOT.tag}.txt {' '.join(mcbench.TRAN_COLUMNS)}")
    measures = []
    for name, what in CHECKS.items():
        low, high = STEP_WINDOW if name == "check_step_pp" else (start, stop)
        measures += [f"meas tran {name} {what} from={low:g} to={high:g}", f"print {name} >> {spice.RESULTS}"]
    text = "\n".join(lines[:at] + measures + lines[at:]) + "\n"
    measured = spice.run(text, job.folder, expect=CHECKS, name="mc")
    dc = mcbench._read(job.folder / f"dc_{HOT.tag}.txt", mcbench.DC_COLUMNS)
    tran = mcbench._read(job.folder / f"tran_{HOT.tag}.txt", mcbench.TRAN_COLUMNS)
    return mcbench.figures(dc, tran, HOT, job.seed, "tt_hot"), tran, measured


def test_the_share_and_tail_match_the_op_bench(nominal, tmp_path):
    found, _, _ = nominal
    built = ROOT / "build" / "benches" / "r2r_op.spice"
    if not built.is_file():
        result = subprocess.run(["make", "--no-print-directory", "benches"], cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            pytest.fail(f"make benches failed: {(result.stdout + result.stderr)[-300:]}")
    body = built.read_text()
    corner = next(corner for corner in specs.load(SPEC).corners if corner.name == HOT.corner)
    design = sizing.design(ROOT / "design" / "r2r_opamp" / "sizing.toml")
    job = (body, kit.find(), corner, HOT.vdd, design, opbench.devices(body), mcbench.common_modes(HOT.vdd),
           tmp_path / "op")
    steps = {step.vcm: step for step in opbench._run(job)[2]}

    def share(step):
        return step.current[mcbench.SWITCH] / step.current[mcbench.SINK]

    assert found.share == pytest.approx(share(steps[found.share_at]), rel=0.005)
    assert found.tail == pytest.approx(steps[found.tail_at].current[mcbench.TAIL], rel=0.005)
    assert found.ib == pytest.approx(steps[found.tail_at].current[mcbench.IB_SOURCE], rel=0.005)
    assert found.iq == pytest.approx(steps[found.iq_at].iq, rel=0.005)
    assert max(steps.values(), key=share).vcm == found.share_at
    assert max(steps.values(), key=lambda step: step.iq).vcm == found.iq_at


def test_the_transient_figures_match_the_measures_of_ngspice(nominal):
    found, tran, measured = nominal
    assert found.pp == pytest.approx(measured["check_pp"], rel=0.01, abs=1e-7)
    # print gives seven digits, 1 uV at the output, well inside the pp of the settled run
    assert found.low == pytest.approx(measured["check_low"], abs=1e-6)
    assert found.high == pytest.approx(measured["check_high"], abs=1e-6)
    assert found.iq_tran == pytest.approx(measured["check_iq"], rel=0.001)
    # Over a window that holds the 50 mV step the output moves by the step and its overshoot
    step_pp, _, _ = mcbench.peak_to_peak(tran["scale"], tran["out_v"], *STEP_WINDOW)
    assert 0.045 < step_pp < 0.1
    assert step_pp == pytest.approx(measured["check_step_pp"], rel=0.005)
    assert found.settled


@pytest.fixture(scope="module")
def draws(tmp_path_factory):
    """Two decks of the first sample and one of the second, on the mismatch models at tt 3.3 V."""
    folder = tmp_path_factory.mktemp("draws")
    first, second = mcbench.BASE_SEED, mcbench.BASE_SEED + 1
    jobs = [_job(folder / name, "tt", [TT], seed) for name, seed in
            (("a", first), ("b", first), ("c", second))]
    samples, _ = mcbench.run(jobs, workers=2)
    return samples


def test_the_servo_and_the_buffer_see_one_chip(draws):
    # The offset of the servo at the 2.00 V step and of the buffer settled at 2.00 V differ by the
    # gain error of 0.35 V of output, tens of uV, while two samples differ by millivolts
    first, _, second = draws
    for found in (first, second):
        assert found.buffer_offset == pytest.approx(found.servo_offset, abs=0.1e-3)
    assert abs(first.servo_offset - second.servo_offset) > 0.5e-3


def test_a_seed_draws_the_same_chip_again(draws):
    first, again, second = draws
    assert dataclasses.asdict(again) == dataclasses.asdict(first)
    assert second.share != first.share


# SPREAD OF THE SWITCH SHARE AGAINST THE EQUATIONS

def _shared(shares, condition=TT):
    from dataclasses import replace
    return [replace(sample(condition=condition), share=share, seed=number + 1) for number, share in enumerate(shares)]


def test_the_spread_is_the_relative_deviation_of_the_shares():
    # 0.88 and 0.92: a standard deviation of 0.02 sqrt(2) about a mean of 0.90
    assert mcbench.spread(_shared([0.88, 0.92]), "tt", 3.3) == pytest.approx(0.02 * 2 ** 0.5 / 0.90)


def test_samples_that_do_not_spread_fail_the_comparison():
    assert mcbench.spread(_shared([0.9, 0.9]), "tt", 3.3) == 0
    assert mcbench.spread_verdict(0.0, 0.02, "tt", 3.3)[1] == 1


def test_a_spread_without_samples_at_the_condition_fails():
    with pytest.raises(mcbench.McError, match="1 samples at tt 3.3 V"):
        mcbench.spread(_shared([0.9]), "tt", 3.3)
    with pytest.raises(mcbench.McError, match="0 samples at ss_cold 2.5 V"):
        mcbench.spread(_shared([0.88, 0.92]), "ss_cold", 2.5)


@pytest.mark.parametrize("predicted, status", [(0.0149, 0), (0.0151, 1), (0.0067, 0), (0.0066, 1)])
def test_the_predicted_spread_just_past_a_factor_of_one_and_a_half_either_way(predicted, status):
    line, found = mcbench.spread_verdict(0.01, predicted, "ss_cold", 2.5)
    assert found == status
    assert line.startswith("mc: switch share at ss_cold 2.5 V spreads 1.00% over the samples")
