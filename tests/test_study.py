import os
import pathlib
import signal
import subprocess
import sys
import time

import optuna
import pytest

from tetra_sizer import cli, kit, search, tables
from tetra_sizer import spec as specs
from tetra_sizer.topologies import r2r

ROOT = pathlib.Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "tables"
LIMITS = ROOT / "signoff" / "r2r_opamp.limits.toml"
SPEC = ROOT / "spec" / "r2r_opamp.toml"
DESIGN = ROOT / "design" / "r2r_opamp"
HANG = 600  # seconds, only to catch a hung run
UNREACHABLE_GAIN = ('figure = "loop.gain_db"\nmin = 75', 'figure = "loop.gain_db"\nmin = 300')


def _spec_copy(folder, limits_text=None, trials=16):
    """The design's spec with its own trial count, so TPE takes over from random sampling after trials / 4."""
    folder.mkdir(parents=True, exist_ok=True)
    limits = folder / "limits.toml"
    limits.write_text(limits_text if limits_text is not None else LIMITS.read_text())
    text = SPEC.read_text()
    for old, new in (('limits = "signoff/r2r_opamp.limits.toml"', f'limits = "{limits}"'),
                     ('tables = "build/tables"', f'tables = "{BUILT}"'),
                     ("trials = 8000", f"trials = {trials}")):
        assert old in text
        text = text.replace(old, new)
    path = folder / "spec.toml"
    path.write_text(text)
    return path


def _frame(study):
    return search.trials_frame(study)


def _states(study):
    return sorted(trial.state.name for trial in study.get_trials(deepcopy=False))


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    for corner in specs.load(SPEC, root=ROOT).corners:
        for device in kit.DEVICES:
            if not tables.table_path(BUILT, corner.name, device).is_file():
                pytest.fail(f"{tables.table_path(BUILT, corner.name, device)} is missing; make tables builds it")
    return tmp_path_factory.mktemp("study")


@pytest.fixture(scope="module")
def small(folder):
    return specs.load(_spec_copy(folder / "small"))


@pytest.fixture(scope="module")
def digest(small):
    return tables.digest(small.tables, [corner.name for corner in small.corners])


@pytest.fixture(scope="module")
def through(small, digest, folder):
    """Sixteen trials in four batches of four, run through in one go on one worker. The last two
    batches learn from the first and the first two, past the four random trials."""
    outcome = search.run(small, folder / "through.journal", "study", digest, trials=16, jobs=1, batch=4)
    assert outcome.finished == 16 and search.startup_trials(small) == 4
    return _frame(outcome.study)


# RESUME AND WORKERS

def test_a_search_stopped_by_its_count_and_resumed_is_the_search_run_through(small, digest, through, tmp_path):
    journal = tmp_path / "study.journal"
    first = search.run(small, journal, "study", digest, trials=6, jobs=2, batch=4)
    assert (first.finished, first.told, first.stopped) == (8, 8, False)
    second = search.run(small, journal, "study", digest, trials=16, jobs=2, batch=4)
    assert (second.finished, second.told) == (16, 8)
    assert _frame(second.study).equals(through)


def test_the_trials_do_not_depend_on_the_number_of_workers(small, digest, through, tmp_path):
    outcome = search.run(small, tmp_path / "study.journal", "study", digest, trials=16, jobs=3, batch=4)
    assert _frame(outcome.study).equals(through)
    assert through.loc[0, list(r2r.START)].to_dict() == r2r.START


def test_a_database_url_holds_the_same_study(small, digest, through, tmp_path):
    url = f"sqlite:///{tmp_path / 'study.db'}"
    outcome = search.run(small, url, "study", digest, trials=4, jobs=2, batch=4)
    assert _frame(outcome.study).equals(through.head(4))


def _random_study(storage=None, count=8):
    study = optuna.create_study(storage=storage, study_name="study", sampler=optuna.samplers.RandomSampler(seed=5))
    for _ in range(count):
        trial = study.ask()
        choice = search._suggest(trial)
        study.tell(trial, choice["iref_ua"] * choice["cc_pf"])
    return study


def test_tpe_sees_the_finished_trials_and_not_the_running_ones():
    study = _random_study()
    number = study.ask().number
    trial = study.trials[number]

    chosen = search.sample(study, trial, 1, startup=4)
    assert search.sample(study, trial, 1, startup=4) == chosen
    assert search.sample(study, trial, 1, startup=9) != chosen  # still random at 8 finished trials
    assert search.sample(study, trial, 2, startup=4) != chosen

    study.sampler = search._Given(search.sample(study, trial, 1, startup=9))
    search._suggest(study.ask())
    assert search.sample(study, trial, 1, startup=4) == chosen


def test_the_history_holds_the_finished_trials_under_the_cutoff_in_order(tmp_path):
    storage = search.open_storage(tmp_path / "study.journal")
    stored = _random_study(storage, count=10)
    running = stored.ask()
    stored.tell(stored.ask(), state=optuna.trial.TrialState.FAIL)
    history = search.History(storage, "study")

    def held(cutoff):
        study, trial = history.at(cutoff, running.number)
        assert trial.number == 10 and trial.state == optuna.trial.TrialState.RUNNING
        return [trial.params for trial in study.trials]

    params = [trial.params for trial in stored.trials]
    assert held(6) == params[:6]
    assert held(8) == params[:8]
    assert held(12) == params[:10]  # neither the running trial nor the failed one
    assert held(3) == params[:3]
    with pytest.raises(search.SearchError, match="study study holds no trial 99"):
        history.at(12, 99)


def test_running_trials_of_a_stopped_process_are_named_and_not_counted(small, digest, tmp_path, capsys):
    journal = tmp_path / "study.journal"
    record = search.start_record(small, small.seed, digest, 4)
    study, created = search.open_study(search.open_storage(journal), str(journal), "study", record)
    study.ask()
    assert created

    outcome = search.run(small, journal, "study", digest, trials=4, jobs=2, batch=4)
    assert "search: not counting 1 running trial of study study, left by a stopped process" in capsys.readouterr().out
    assert (outcome.finished, outcome.left_running) == (4, 1)
    assert _frame(outcome.study)["trial"].tolist() == [1, 2, 3, 4]


def _size_command(spec, out, journal, trials, jobs):
    return [sys.executable, "-m", "tetra_sizer.cli", "size", "--spec", str(spec), "--out", str(out),
            "--storage", str(journal), "--trials", str(trials), "--jobs", str(jobs)]


def _finished(journal):
    try:
        study = optuna.load_study(study_name="spec", storage=search.open_storage(journal))
    except KeyError:
        return 0
    return len(search.finished_trials(study))


def _wait_for_a_batch(process, journal):
    deadline = time.monotonic() + HANG
    while not journal.exists() or _finished(journal) < search.BATCH:
        assert process.poll() is None, process.communicate()
        assert time.monotonic() < deadline, "the search holds no batch yet, it hangs"
        time.sleep(0.2)


def test_ctrl_c_stops_after_the_batch_in_hand_and_the_search_resumes(small, digest, tmp_path):
    journal = tmp_path / "study.journal"
    process = subprocess.Popen(_size_command(small.path, tmp_path / "design", journal, 400, 4), cwd=ROOT,
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, start_new_session=True)
    try:
        _wait_for_a_batch(process, journal)
        os.killpg(process.pid, signal.SIGINT)  # as Ctrl-C does, to the main process and its workers
        out, error = process.communicate(timeout=HANG)
    finally:
        if process.poll() is None:
            process.kill()
            process.communicate()

    stored = optuna.load_study(study_name="spec", storage=search.open_storage(journal))
    count = len(search.finished_trials(stored))
    assert process.returncode == 130
    assert error.splitlines() == [f"search: stopped at {count:,} of 400 trials, all stored in {journal}; "
                                  f"run the same command again to resume"]
    assert "Traceback" not in out + error
    assert count % search.BATCH == 0 and search.BATCH <= count < 400
    assert _states(stored) == ["COMPLETE"] * count

    resumed = search.run(small, journal, "spec", digest, trials=count + search.BATCH, jobs=4)
    once = search.run(small, tmp_path / "once.journal", "spec", digest, trials=count + search.BATCH, jobs=4)
    assert resumed.told == search.BATCH
    assert _frame(resumed.study).equals(_frame(once.study))


def test_two_workers_share_one_study(tmp_path):
    spec = _spec_copy(tmp_path / "spec", LIMITS.read_text().replace(*UNREACHABLE_GAIN))
    journal = tmp_path / "study.journal"
    processes = [subprocess.Popen(_size_command(spec, tmp_path / f"design{index}", journal, 32, 2), cwd=ROOT,
                                  stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True) for index in range(2)]
    outputs = []
    try:
        for process in processes:
            outputs.append(process.communicate(timeout=HANG))
    finally:
        for process in processes:
            if process.poll() is None:
                process.kill()
                process.communicate()

    for process, (out, error) in zip(processes, outputs):
        assert process.returncode == 1 and "no sizing meets" in error and "Traceback" not in out + error
    study = optuna.load_study(study_name="spec", storage=search.open_storage(journal))
    trials = study.get_trials(deepcopy=False)
    numbers = [trial.number for trial in trials]
    assert sorted(numbers) == list(range(len(trials)))
    assert _states(study) == ["COMPLETE"] * len(trials)
    assert 32 <= len(trials) < 32 + 3 * search.BATCH  # under two batches past the count for the second worker
    assert sum(trial.params == r2r.START for trial in trials) == 1


# ARGUMENTS AND THE STORED START

@pytest.mark.parametrize("words, option", [
    (["--trials", "0"], "--trials"),
    (["--trials", "-3"], "--trials"),
    (["--trials", "many"], "--trials"),
    (["--seed", "-1"], "--seed"),
    (["--jobs", "-1"], "--jobs"),
])
def test_a_count_under_its_least_fails_on_one_line(tmp_path, monkeypatch, capsys, words, option):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(SystemExit) as stop:
        cli.main(["size", *words])
    out, error = capsys.readouterr()
    assert stop.value.code == 1
    assert out == "" and len(error.splitlines()) == 1 and f"argument {option}" in error
    assert list(tmp_path.iterdir()) == []


def test_the_least_counts_are_taken():
    arguments = cli.build_parser().parse_args(["size", "--trials", "1", "--seed", "0", "--jobs", "0"])
    assert (arguments.trials, arguments.seed, arguments.jobs) == (1, 0, 0)


def test_a_study_started_with_another_seed_or_spec_fails_naming_the_storage(small, digest, tmp_path, capsys):
    journal = tmp_path / "study.journal"
    record = search.start_record(small, 3, digest, search.BATCH)
    search.open_study(search.open_storage(journal), str(journal), "spec", record)
    study, created = search.open_study(search.open_storage(journal), str(journal), "spec", record)
    assert not created

    status = cli.main(["size", "--spec", str(small.path), "--out", str(tmp_path / "design"),
                       "--storage", str(journal), "--seed", "4"])
    error = capsys.readouterr().err
    assert status == 1 and len(error.splitlines()) == 1
    assert str(journal) in error and "started with other seed (3, here 4)" in error

    other = _spec_copy(tmp_path / "other", LIMITS.read_text().replace(*UNREACHABLE_GAIN))
    status = cli.main(["size", "--spec", str(other), "--out", str(tmp_path / "design"),
                       "--storage", str(journal), "--seed", "3"])
    error = capsys.readouterr().err
    assert status == 1 and len(error.splitlines()) == 1
    assert str(journal) in error and "started with other spec and limits files" in error and "seed" not in error

    moved = dict(record, tables_digest="0" * 64)
    with pytest.raises(search.SearchError, match=f"{journal}: study spec was started with other tables"):
        search.open_study(search.open_storage(journal), str(journal), "spec", moved)
    assert not (tmp_path / "design").exists()


@pytest.mark.parametrize("text", ["not json\n", '{"op_code": 0}\n'])
def test_a_garbled_journal_fails_naming_it(small, tmp_path, capsys, text):
    journal = tmp_path / "study.journal"
    journal.write_text(text)
    status = cli.main(["size", "--spec", str(small.path), "--out", str(tmp_path / "design"),
                       "--storage", str(journal)])
    error = capsys.readouterr().err
    assert status == 1 and len(error.splitlines()) == 1
    assert f"{journal}: cannot use the study storage" in error


def test_a_storage_url_without_its_driver_fails_naming_it(small, tmp_path, capsys):
    url = "nodriver://user@host/db"
    status = cli.main(["size", "--spec", str(small.path), "--out", str(tmp_path / "design"), "--storage", url])
    error = capsys.readouterr().err
    assert status == 1 and len(error.splitlines()) == 1 and f"{url}: cannot use the study storage" in error


@pytest.mark.parametrize("rejected, written", [([], 0), ([0], 1), ([0, 1], None)])
def test_the_search_leaves_out_the_rejected_trials(small, digest, tmp_path, capsys, rejected, written):
    _, choice, _, _ = search.best_choice(DESIGN / "study.csv")
    found = search.Evaluation(small)(choice)
    record = search.start_record(small, small.seed, digest, search.BATCH)
    journal = tmp_path / "study.journal"
    study, _ = search.open_study(search.open_storage(journal), str(journal), "spec", record)
    for _ in range(2):
        study.add_trial(optuna.trial.create_trial(params=choice, distributions=search.DISTRIBUTIONS, value=found.cost,
                                                  user_attrs={"violation": 0.0}))
    out = tmp_path / "design"
    out.mkdir()
    (out / search.REJECTED).write_text("".join(f'[[rejected]]\ntrial = {number}\ncost = {found.cost:.6g}\n'
                                               f'reason = "make check-op"\n' for number in rejected))
    status = cli.main(["size", "--spec", str(small.path), "--out", str(out), "--storage", str(journal),
                       "--trials", "2"])
    error = capsys.readouterr().err
    if written is None:
        assert status == 1 and "rejects every feasible trial" in error
        assert not (out / "sizing.toml").exists()
    else:
        assert status == 0, error
        assert f"trial = {written}\n" in (out / "sizing.toml").read_text()


def test_a_stored_best_trial_that_evaluates_otherwise_fails(small, digest, tmp_path, capsys):
    _, choice, _, _ = search.best_choice(DESIGN / "study.csv")
    found = search.Evaluation(small)(choice)
    assert found.feasible
    record = search.start_record(small, small.seed, digest, search.BATCH)
    other = {**choice, "wn_um": choice["wn_um"] + 0.5}  # feasible, at another cost
    cases = [(choice, found.cost * (1 + 0.5e-9), 0), (choice, found.cost * (1 + 2e-9), 1), (other, found.cost, 1)]
    for index, (params, cost, expected) in enumerate(cases):
        journal = tmp_path / f"{index}.journal"
        study, _ = search.open_study(search.open_storage(journal), str(journal), "spec", record)
        study.add_trial(optuna.trial.create_trial(params=params, distributions=search.DISTRIBUTIONS, value=cost,
                                                  user_attrs={"violation": 0.0}))
        status = cli.main(["size", "--spec", str(small.path), "--out", str(tmp_path / f"design{index}"),
                           "--storage", str(journal), "--trials", "1"])
        error = capsys.readouterr().err
        assert status == expected, error
        if expected:
            assert len(error.splitlines()) == 1 and f"{journal}: trial 0 of study spec gives cost" in error
            assert not (tmp_path / f"design{index}").exists()
        else:
            assert (tmp_path / f"design{index}" / "study.csv").read_text().startswith("# generated by tetra-sizer")


# PICKING TRIALS

def _stored(rows):
    """An in-memory study of finished trials, each (cost, violation)."""
    study = optuna.create_study()
    for cost, violation in rows:
        study.add_trial(optuna.trial.create_trial(params=dict(r2r.START), distributions=search.DISTRIBUTIONS,
                                                  value=cost, user_attrs={"violation": violation}))
    return study


@pytest.mark.parametrize("rows, best, closest", [
    ([(5.0, 0), (3.0, 0), (9.0, 2.0)], 1, 1),
    ([(3.0, 0), (5.0, 0), (9.0, 2.0)], 0, 0),
    ([(3.0, 0), (3.0, 0)], 0, 0),
    ([(9.0, 2.0), (8.0, 1.0), (20.0, search.UNSIZED)], None, 1),
    ([(8.0, 1.0), (9.0, 2.0)], None, 0),
    ([(9.0, 1.0), (8.0, 1.0)], None, 1),
    ([(20.0, search.UNSIZED)], None, None),
])
def test_the_best_and_the_closest_trial(rows, best, closest):
    found = search.best_trials(_stored(rows))
    assert [trial.number if trial else None for trial in found] == [best, closest]


# THE TEXT RECORD

def _record(rows):
    names = ["trial", "cost", "violation", *r2r.SPACE]
    lines = [f"# generated by the test: optuna TPE, seed 1, {len(rows)} trials", ",".join(names)]
    for row in rows:
        values = {**r2r.START, **row}
        lines.append(",".join(str(values[name]) for name in names))
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("rows, trial", [
    ([{"trial": 0, "cost": 5, "violation": 0}, {"trial": 1, "cost": 3, "violation": 0}], 1),
    ([{"trial": 0, "cost": 3, "violation": 0}, {"trial": 1, "cost": 5, "violation": 0}], 0),
    ([{"trial": 1, "cost": 3, "violation": 0}, {"trial": 0, "cost": 3, "violation": 0}], 0),
    ([{"trial": 0, "cost": 15001, "violation": 0.5}, {"trial": 1, "cost": 3, "violation": 0}], 1),
    ([{"trial": 0, "cost": 20000, "violation": 1}, {"trial": 1, "cost": 3, "violation": 0}], 1),  # at the least cost
])
def test_the_replay_takes_the_feasible_trial_of_least_cost(tmp_path, rows, trial):
    path = tmp_path / "study.csv"
    path.write_text(_record(rows))
    assert search.best_choice(path)[:2] == (trial, r2r.START)


THREE = [{"trial": 0, "cost": 5, "violation": 0}, {"trial": 1, "cost": 3, "violation": 0},
         {"trial": 2, "cost": 20000, "violation": 1}]


@pytest.mark.parametrize("rejected, trial", [([], 1), ([1], 0), ([0], 1), ([1, 0], None)])
def test_the_replay_leaves_out_the_trials_that_ngspice_rejected(tmp_path, rejected, trial):
    path = tmp_path / "study.csv"
    path.write_text(_record(THREE))
    if rejected:
        costs = {row["trial"]: row["cost"] for row in THREE}
        (tmp_path / search.REJECTED).write_text("".join(f'[[rejected]]\ntrial = {number}\ncost = {costs[number]}\n'
                                                        f'reason = "make check-op"\n' for number in rejected))
    if trial is None:
        with pytest.raises(search.SearchError, match="no feasible trial that ngspice did not reject"):
            search.best_choice(path)
    else:
        assert search.best_choice(path)[0] == trial


@pytest.mark.parametrize("text, message", [
    ('[[rejected]]\ntrial = 1\ncost = 3\n', "entry 1 needs a trial number, its cost and a reason"),
    ('[[rejected]]\ntrial = 1\ncost = 3\nreason = " "\n', "entry 1 needs a trial number, its cost and a reason"),
    ('[[rejected]]\ntrial = 1\nreason = "make check-op"\n', "entry 1 needs a trial number, its cost"),
    ('[[rejected]]\ntrial = "1"\ncost = 3\nreason = "make check-op"\n', "entry 1 needs a trial number"),
    ('[[rejected]]\ntrial = 2\ncost = 20000\nreason = "make check-op"\n', "trial 2 is not a feasible trial"),
    ('[[rejected]]\ntrial = 7\ncost = 3\nreason = "make check-op"\n', "trial 7 is not a feasible trial"),
    ('[[rejected]]\ntrial = 1\ncost = 3.0001\nreason = "make check-op"\n', "the list belongs to another study"),
    ('[[rejected]]\ntrial = 1\ncost = 2.9999\nreason = "make check-op"\n', "the list belongs to another study"),
    ('[[rejected]]\ntrial = 1\ncost = 3\nreason = "a"\n[[rejected]]\ntrial = 1\ncost = 3\nreason = "b"\n',
     "trial 1 is listed twice"),
    ('rejected = [1, 0\n', "cannot read the rejected trials"),
])
def test_a_garbled_list_of_rejected_trials_fails(tmp_path, text, message):
    path = tmp_path / "study.csv"
    path.write_text(_record(THREE))
    (tmp_path / search.REJECTED).write_text(text)
    with pytest.raises(search.SearchError, match=message):
        search.best_choice(path)


@pytest.mark.parametrize("rows, message", [
    ([{"trial": 0, "cost": "cheap", "violation": 0}], "line 3 has no trial number, cost or violation"),
    ([{"trial": 0, "cost": 3, "violation": 0}, {"trial": 0.5, "cost": 3, "violation": 0}], "line 4 has no trial"),
    ([{"trial": 0, "cost": 3, "violation": 0}, {"trial": 0, "cost": 4, "violation": 0}], "trial 0 is listed twice"),
    ([{"trial": 0, "cost": 3, "violation": 0, "l_out_n": 0.7}], "trial 0: design variable l_out_n = 0.7"),
    ([{"trial": 0, "cost": 3, "violation": 0, "n": 4.5}], "trial 0 has n = 4.5, not a whole number"),
    ([{"trial": 0, "cost": 3, "violation": 0, "cc_pf": "wide"}], "trial 0 has cc_pf = 'wide', not a number"),
    ([{"trial": 0, "cost": 3, "violation": 0, "cc_pf": ""}], "trial 0 has no value of cc_pf"),
    ([{"trial": 0, "cost": 20003, "violation": 1}], "holds no feasible trial"),
    ([{"trial": 0, "cost": 19999, "violation": 1}, {"trial": 1, "cost": 3, "violation": 0}],
     "line 3 gives trial 0 a violation and a cost under"),
])
def test_a_garbled_study_fails_naming_it(tmp_path, rows, message):
    path = tmp_path / "study.csv"
    path.write_text(_record(rows))
    with pytest.raises(search.SearchError, match=f"^{path}: .*{message}"):
        search.best_choice(path)


@pytest.mark.parametrize("content", [None, b"", b"\xff\xfe\x00garbage", b"trial,cost\n1,2,3,4\n"])
def test_a_missing_or_garbled_study_fails_the_replay(tmp_path, monkeypatch, capsys, content):
    out = tmp_path / "design"
    out.mkdir()
    (out / "sizing.toml").write_text((DESIGN / "sizing.toml").read_text())
    if content is not None:
        (out / "study.csv").write_bytes(content)
    monkeypatch.chdir(ROOT)
    status = cli.main(["size", "--replay", "--out", str(out)])
    error = capsys.readouterr().err
    assert status == 1 and len(error.splitlines()) == 1
    assert f"{out / 'study.csv'}: " in error


# PROGRESS

def test_a_plain_progress_line_every_500_trials(capsys):
    lines = search._Lines(0, 1000)
    lines.update(499, 0, None)
    assert capsys.readouterr().err == ""
    lines.update(500, 2, 431.25)
    lines.update(999, 3, 430.0)
    shown = capsys.readouterr().err.splitlines()
    assert len(shown) == 1
    assert shown[0].startswith("search: 500 of 1,000 trials, ") and shown[0].endswith(", 2 feasible, best cost 431.2")
    lines.update(1000, 3, None)
    assert capsys.readouterr().err.endswith("left, 3 feasible, no feasible trial yet\n")


# A STORAGE OR RECORD THAT WAS CUT OR EDITED

def test_a_journal_whose_last_line_is_cut_fails_before_it_is_written_to(through, folder, tmp_path, small, capsys):
    whole = (folder / "through.journal").read_bytes()
    journal = tmp_path / "cut.journal"
    journal.write_bytes(whole[:-30])
    kept = whole[:-30].rfind(b"\n") + 1
    status = cli.main(["size", "--spec", str(small.path), "--out", str(tmp_path / "design"), "--storage", str(journal)])
    error = capsys.readouterr().err
    assert status == 1 and len(error.splitlines()) == 1
    assert f"{journal}: the journal's last line is cut after byte {kept}" in error
    assert journal.read_bytes() == whole[:-30]


@pytest.mark.parametrize("data, whole", [
    (b"", None), (b"a\n", None), (b"abc", 0), (b"a\nbc", 2),
    (b"x" * 20 + b"\n" + b"y" * 30, 21),  # the newline several chunks of 7 bytes before the end
    (b"z" * 50, 0),
])
@pytest.mark.parametrize("chunk", [7, 1 << 16])
def test_the_cut_is_found_from_the_tail(tmp_path, data, whole, chunk):
    path = tmp_path / "study.journal"
    path.write_bytes(data)
    assert search._cut_after(path, chunk=chunk) == whole


def test_a_journal_with_an_operation_optuna_does_not_know_fails_naming_it(through, folder, tmp_path):
    journal = tmp_path / "unknown.journal"
    journal.write_bytes((folder / "through.journal").read_bytes() + b'{"op_code": 42}\n')
    with pytest.raises(search.SearchError, match=f"^{journal}: cannot use the study storage"):
        search.open_storage(journal)


def test_a_study_started_by_other_sources_fails_naming_the_storage(small, digest, tmp_path, monkeypatch):
    journal = tmp_path / "study.journal"
    search.open_study(search.open_storage(journal), str(journal), "spec",
                      search.start_record(small, 3, digest, search.BATCH))
    monkeypatch.setattr(search, "code_digest", lambda: "0" * 64)
    with pytest.raises(search.SearchError, match="started with other sources of tetra_sizer"):
        search.open_study(search.open_storage(journal), str(journal), "spec",
                          search.start_record(small, 3, digest, search.BATCH))


def _replay(tmp_path, monkeypatch, capsys, edit):
    out = tmp_path / "design"
    out.mkdir()
    (out / "sizing.toml").write_text((DESIGN / "sizing.toml").read_text())
    (out / search.REJECTED).write_text((DESIGN / search.REJECTED).read_text())
    text = (DESIGN / "study.csv").read_text()
    edited = edit(text)
    assert edited != text
    (out / "study.csv").write_text(edited)
    monkeypatch.chdir(ROOT)
    status = cli.main(["size", "--replay", "--out", str(out)])
    return status, capsys.readouterr().err, out


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("\n6553,2208.84,0,", "\n6553,2000,0,", 1),
     "trial 6553 records cost 2000, and evaluated again it gives 2208.84"),
    (lambda text: text.replace("\n6553,2208.84,0,8.5,1.15,2,2.2,16.5,24.5,", "\n6553,2208.84,0,8.5,1.15,2,2.2,16.5,25,", 1),
     "trial 6553 records cost 2208.84, and evaluated again it gives 2222.62"),
    (lambda text: text.replace("\n6553,2208.84,0,", "\n6553,2208.84,0.5,", 1),
     "gives trial 6553 a violation and a cost under"),
    (lambda text: text.replace("seed 20261225, 8000 trials", "seed 20261225, 9000 trials", 1),
     "the first line gives 9000 trials and 8000 are listed"),
])
def test_an_edited_study_fails_the_replay(tmp_path, monkeypatch, capsys, edit, message):
    status, error, out = _replay(tmp_path, monkeypatch, capsys, edit)
    assert status == 1 and len(error.splitlines()) == 1
    assert f"{out / 'study.csv'}: " in error and message in error
    assert not (out / "report.md").exists()


def test_the_workers_end_with_a_killed_search(small, tmp_path):
    journal = tmp_path / "study.journal"
    process = subprocess.Popen(_size_command(small.path, tmp_path / "design", journal, 400, 2), cwd=ROOT,
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, start_new_session=True)
    workers = []
    try:
        _wait_for_a_batch(process, journal)
        children = pathlib.Path(f"/proc/{process.pid}/task/{process.pid}/children").read_text().split()
        workers = [int(pid) for pid in children]
        assert len(workers) >= 2
        process.kill()
        process.communicate(timeout=HANG)
        deadline = time.monotonic() + HANG
        while any(pathlib.Path(f"/proc/{pid}").exists() for pid in workers):
            assert time.monotonic() < deadline, "a worker outlived the killed search"
            time.sleep(0.2)
    finally:
        if process.poll() is None:
            process.kill()
            process.communicate()
        for pid in workers:
            if pathlib.Path(f"/proc/{pid}").exists():
                os.kill(pid, signal.SIGKILL)


@pytest.mark.parametrize("count", [1, 3])
def test_a_count_one_off_the_rows_fails(tmp_path, count):
    path = tmp_path / "study.csv"
    text = _record([{"trial": 0, "cost": 3, "violation": 0}, {"trial": 1, "cost": 5, "violation": 0}])
    path.write_text(text.replace("seed 1, 2 trials", f"seed 1, {count} trials", 1))
    with pytest.raises(search.SearchError, match=f"the first line gives {count} trials and 2 are listed"):
        search.best_choice(path)


# The replay evaluates trial 6553 at 2208.84; its row may be off by 1e-4 of that (0.22) either way
@pytest.mark.parametrize("cost, passes", [("2209.08", False), ("2208.59", False), ("2209.04", True),
                                          ("2208.64", True)])
def test_the_replay_holds_the_recorded_cost_within_its_tolerance(tmp_path, monkeypatch, capsys, cost, passes):
    status, error, out = _replay(tmp_path, monkeypatch, capsys,
                                 lambda text: text.replace("\n6553,2208.84,0,", f"\n6553,{cost},0,", 1))
    if passes:
        assert status == 0 and (out / "report.md").exists(), error
    else:
        assert status == 1 and f"trial 6553 records cost {cost}, and evaluated again it gives 2208.84" in error
