import ctypes
import math
import re
import signal
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from concurrent.futures.process import BrokenProcessPool
from dataclasses import dataclass
from multiprocessing import get_context
from pathlib import Path

import numpy as np
import optuna
import pandas as pd
from optuna.study import StudyDirection
from optuna.trial import TrialState
from tqdm import tqdm

from tetra_sizer import pelgrom, tables
from tetra_sizer.lookup import OutsideTable
from tetra_sizer.topologies import r2r

INFEASIBLE_COST = 1e4
UNSIZED = 1e3  # violation of a choice that can't be sized
BATCH = 16  # trials asked and told together, whatever the number of workers
PROGRESS_EVERY = 500  # trials between plain progress lines
STORAGE_FOLDER = Path("build/search")
PR_SET_PDEATHSIG = 1  # prctl option of Linux


class SearchError(Exception):
    pass


def avt(root):
    """AVT in mV um of each table device, from the mismatch run next to the tables."""
    path = Path(root) / "pelgrom.toml"
    figures = pelgrom.read(path)
    return {device: float(figures[device]["avt_mv_um"]) for device in r2r.TABLE.values()}


class Evaluation:
    """Sizes and assesses choices of the design variables at every corner and supply."""

    def __init__(self, spec):
        self.spec = spec
        self.root = str(spec.tables)
        self.avt = avt(spec.tables)

    def __call__(self, choice):
        """Assessment of one choice; a choice that can't be sized raises DesignError or OutsideTable."""
        sizing = r2r.size(choice, self.root, self.spec.design["ibias_ua"] * 1e-6)
        outputs = r2r.evaluate(sizing, self.root, self.avt, self.spec.corners, self.spec.supplies)
        return r2r.assess(sizing, self.spec, outputs)


def _distributions():
    space = {}
    for name, (kind, *arguments) in r2r.SPACE.items():
        if kind == "choice":
            space[name] = optuna.distributions.CategoricalDistribution(list(arguments[0]))
        elif kind == "int":
            space[name] = optuna.distributions.IntDistribution(arguments[0], arguments[1], step=arguments[2])
        else:
            space[name] = optuna.distributions.FloatDistribution(arguments[0], arguments[1], step=arguments[2])
    return space


DISTRIBUTIONS = _distributions()


def _suggest(trial):
    choice = {}
    for name, distribution in DISTRIBUTIONS.items():
        if isinstance(distribution, optuna.distributions.CategoricalDistribution):
            choice[name] = trial.suggest_categorical(name, list(distribution.choices))
        elif isinstance(distribution, optuna.distributions.IntDistribution):
            choice[name] = trial.suggest_int(name, distribution.low, distribution.high, step=distribution.step)
        else:
            choice[name] = trial.suggest_float(name, distribution.low, distribution.high, step=distribution.step)
    return choice


# STORAGE AND STUDY

def default_storage(spec):
    return STORAGE_FOLDER / f"{Path(spec.path).stem}.journal"


def default_study(spec):
    return Path(spec.path).stem


def _storage_errors():
    errors = (OSError, ValueError, KeyError, ImportError, optuna.exceptions.StorageInternalError)
    try:
        from sqlalchemy.exc import SQLAlchemyError
    except ImportError:
        return errors
    return errors + (SQLAlchemyError,)


def _storage_failure(where, error):
    lines = str(error).strip().splitlines()
    return SearchError(f"{where}: cannot use the study storage ({type(error).__name__}: {lines[0] if lines else ''})")


def _cut_after(path, chunk=1 << 16):
    """Bytes of whole lines in a file whose last line has no newline, else None. Reads only the tail."""
    with open(path, "rb") as stream:
        end = stream.seek(0, 2)
        if not end:
            return None
        stream.seek(end - 1)
        if stream.read(1) == b"\n":
            return None
        start = end
        while start > 0:
            start = max(0, start - chunk)
            stream.seek(start)
            found = stream.read(end - start).rfind(b"\n")
            if found >= 0:
                return start + found + 1
            end = start
        return 0


def open_storage(where):
    """optuna storage of a database URL (postgresql://, sqlite:///, ...) or of a journal file path."""
    where = str(where)
    try:
        if "://" in where:
            # get_storage puts optuna's cache of finished trials in front of the database, as create_study
            # does for a URL, so each sample does not read the whole study again
            return optuna.storages.get_storage(where)
        path = Path(where)
        path.parent.mkdir(parents=True, exist_ok=True)
        # optuna skips a last line cut by a crash and then writes onto it, which spoils the file
        whole = _cut_after(path) if path.is_file() else None
        if whole is not None:
            raise SearchError(f"{where}: the journal's last line is cut after byte {whole}; "
                              f"remove what follows that byte, or the file, to go on")
    except _storage_errors() as error:
        raise _storage_failure(where, error) from None
    try:
        storage = optuna.storages.JournalStorage(optuna.storages.journal.JournalFileBackend(where))
        storage.get_all_studies()
    except Exception as error:  # optuna asserts on an operation it does not know
        raise _storage_failure(where, error) from None
    return storage


def code_digest():
    """sha256 of the package's Python sources, so that a study is not resumed on other equations."""
    package = Path(__file__).resolve().parent
    return tables.files_digest([(path.relative_to(package).as_posix(), path)
                                for path in sorted(package.rglob("*.py"))])


def start_record(spec, seed, tables_digest, batch):
    """What a study is started with, kept in its user attrs so that a resume can be held to it."""
    spec_digest = tables.files_digest([("spec", spec.path), ("limits", spec.limits)])
    return {"seed": int(seed), "batch": int(batch), "spec_digest": spec_digest, "tables_digest": tables_digest,
            "code_digest": code_digest()}


def _differences(stored, record):
    names = {"seed": "seed", "batch": "batch size", "spec_digest": "spec and limits files",
             "tables_digest": "tables", "code_digest": "sources of tetra_sizer"}
    found = []
    for key, value in record.items():
        if stored.get(key) != value:
            shown = [str(item)[:12] if item is not None else "nothing" for item in (stored.get(key), value)]
            found.append(f"{names[key]} ({shown[0]}, here {shown[1]})")
    return found


def open_study(storage, where, name, record):
    """(study, whether this process created it). A study started with another record fails."""
    try:
        try:
            study = optuna.create_study(storage=storage, study_name=name, direction="minimize")
            created = True
        except optuna.exceptions.DuplicatedStudyError:
            study = optuna.load_study(study_name=name, storage=storage)
            created = False
        if study.directions != [StudyDirection.MINIMIZE]:
            raise SearchError(f"{where}: study {name} is not a search of tetra-sizer (it does not minimise one cost)")

        # A process that loads the study before its creator has recorded the start writes the same record
        stored = study.user_attrs
        if any(key not in stored for key in record):
            for key, value in record.items():
                if key not in stored:
                    study.set_user_attr(key, value)
            stored = study.user_attrs
    except _storage_errors() as error:
        raise _storage_failure(where, error) from None
    differ = _differences(stored, record)
    if differ:
        raise SearchError(f"{where}: study {name} was started with other {' and '.join(differ)}; "
                          f"name a new study with --study or --storage")
    return study, created


# SAMPLING

def trial_seed(seed, number):
    return int(np.random.SeedSequence([int(seed), int(number)]).generate_state(1)[0])


class _Given(optuna.samplers.BaseSampler):
    """Hands a trial the design variables that a pool worker sampled for it."""

    def __init__(self, choice):
        self.choice = choice

    def infer_relative_search_space(self, study, trial):
        return dict(DISTRIBUTIONS)

    def sample_relative(self, study, trial, search_space):
        return dict(self.choice)

    def sample_independent(self, study, trial, param_name, param_distribution):
        return self.choice[param_name]


def sample(history, trial, seed, startup):
    """Design variables of a trial by TPE on the finished trials of the history study.

    The sampler is seeded from the seed and the trial number and leaves running trials out (no
    constant liar), so what a trial gets depends on the history alone and not on the process."""
    sampler = optuna.samplers.TPESampler(seed=trial_seed(seed, trial.number), multivariate=True,
                                         n_startup_trials=startup, constant_liar=False)
    choice = sampler.sample_relative(history, trial, dict(DISTRIBUTIONS))
    for name, distribution in DISTRIBUTIONS.items():
        if name not in choice:
            choice[name] = sampler.sample_independent(history, trial, name, distribution)
    return {name: choice[name] for name in DISTRIBUTIONS}


class History:
    """The finished trials of a stored study numbered under a cutoff, copied in number order into a
    study in memory, which grows as the cutoff rises."""

    def __init__(self, storage, name):
        self.storage = storage
        self.name = name
        self._reset()

    def _reset(self):
        self.memory = optuna.storages.InMemoryStorage()
        optuna.create_study(storage=self.memory, study_name=self.name, direction="minimize")
        self.cutoff = None
        self.copied = set()

    def at(self, cutoff, number):
        """(study of the finished trials numbered under cutoff, the stored trial NUMBER)."""
        if self.cutoff is not None and cutoff < self.cutoff:
            self._reset()
        self.cutoff = cutoff
        stored = optuna.load_study(study_name=self.name, storage=self.storage, sampler=optuna.samplers.RandomSampler())
        trials = stored.get_trials(deepcopy=False)
        trial = next((trial for trial in trials if trial.number == number), None)
        if trial is None:
            raise SearchError(f"study {self.name} holds no trial {number}")
        new = [trial for trial in trials if trial.state == TrialState.COMPLETE and trial.number < cutoff
               and trial.number not in self.copied]

        # A fresh Study object each time, because optuna caches the trials it has read in the one it is given
        history = optuna.load_study(study_name=self.name, storage=self.memory, sampler=optuna.samplers.RandomSampler())
        history.add_trials(sorted(new, key=lambda trial: trial.number))
        self.copied.update(trial.number for trial in new)
        return history, trial


def startup_trials(spec):
    # From the spec's count, not --trials, so a search stopped early and resumed is the same search
    return min(40, max(1, spec.trials // 4))


def score(evaluate, choice):
    """(cost, violation, reason) of a choice; a choice that can't be sized gets the UNSIZED violation."""
    try:
        found = evaluate(choice)
    except (r2r.DesignError, OutsideTable) as error:
        return INFEASIBLE_COST * (1 + UNSIZED), UNSIZED, str(error)
    if found.feasible:
        return found.cost, 0.0, ""
    return found.cost + INFEASIBLE_COST * (1 + found.violation), found.violation, ""


# POOL WORKERS
_worker = {}


def _end_with_parent():
    """Ask Linux to end this worker when the main process dies, so a killed search leaves none."""
    try:
        libc = ctypes.CDLL(None, use_errno=True)
        libc.prctl(PR_SET_PDEATHSIG, signal.SIGTERM)
    except (OSError, AttributeError):
        pass


def _start_worker(spec, where, name, seed, startup):
    _end_with_parent()
    # Ctrl-C reaches the whole process group; the main process alone decides when to stop
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    _worker.update(seed=seed, startup=startup)

    # A failure here would only break the pool, so it is kept and raised by the first trial instead
    try:
        _worker.update(evaluate=Evaluation(spec), history=History(open_storage(where), name), failure=None)
    except Exception as error:
        _worker["failure"] = error


def _run_trial(number, cutoff, choice):
    if _worker["failure"] is not None:
        raise _worker["failure"]
    if choice is None:
        history, trial = _worker["history"].at(cutoff, number)
        choice = sample(history, trial, _worker["seed"], _worker["startup"])
    return (choice, *score(_worker["evaluate"], choice))


# PROGRESS

def _duration(seconds):
    seconds = int(round(seconds))
    if seconds < 60:
        return f"{seconds} s"
    if seconds < 3600:
        return f"{seconds // 60} min {seconds % 60} s"
    return f"{seconds // 3600} h {seconds // 60 % 60} min"


class _Bar:
    def __init__(self, done, target):
        self.bar = tqdm(total=target, initial=done, file=sys.stderr, unit="trial", dynamic_ncols=True)
        self.done = done

    def update(self, done, feasible, best):
        self.bar.set_postfix_str(f"{feasible} feasible, best cost {best:.1f}" if best is not None
                                 else f"{feasible} feasible", refresh=False)
        self.bar.update(done - self.done)
        self.done = done

    def close(self):
        self.bar.close()


class _Lines:
    def __init__(self, done, target, every=PROGRESS_EVERY):
        self.start = time.perf_counter()
        self.first = done
        self.target = target
        self.every = every
        self.shown = done // every

    def update(self, done, feasible, best):
        if done // self.every <= self.shown:
            return
        self.shown = done // self.every
        elapsed = time.perf_counter() - self.start
        left = elapsed / (done - self.first) * max(0, self.target - done) if done > self.first else 0
        found = f"best cost {best:.1f}" if best is not None else "no feasible trial yet"
        print(f"search: {done:,} of {self.target:,} trials, {_duration(elapsed)} elapsed, about {_duration(left)} "
              f"left, {feasible} feasible, {found}", file=sys.stderr, flush=True)

    def close(self):
        pass


def _progress(done, target):
    return _Bar(done, target) if sys.stderr.isatty() else _Lines(done, target)


class _Interrupt:
    """Ctrl-C asks the search to stop once the batches in the pool are told."""

    def __enter__(self):
        self.requested = False
        self.previous = signal.signal(signal.SIGINT, self._request)
        return self

    def _request(self, number, frame):
        self.requested = True

    def __exit__(self, *exception):
        signal.signal(signal.SIGINT, self.previous)


# SEARCH

@dataclass
class Outcome:
    study: optuna.Study
    target: int
    finished: int  # finished trials in the study at the end
    told: int  # trials this process ran
    seconds: float
    stopped: bool  # by Ctrl-C
    left_running: int  # running trials in the study at the start, not counted


def finished_trials(study):
    return study.get_trials(deepcopy=False, states=(TrialState.COMPLETE,))


def _standing(trials):
    feasible = [trial for trial in trials if trial.user_attrs.get("violation") == 0]
    best = min((trial.value for trial in feasible), default=None)
    return len(feasible), best


def whole_batches(trials, batch=BATCH):
    return -(-trials // batch) * batch


def _counted(study, stale):
    """Finished trials, and running ones that this or another live process asked for."""
    trials = study.get_trials(deepcopy=False, states=(TrialState.COMPLETE, TrialState.RUNNING))
    return sum(trial.state == TrialState.COMPLETE or trial.number not in stale for trial in trials)


def _stored(where, action):
    """action on the storage, its failure given as one line naming the storage."""
    try:
        return action()
    except _storage_errors() as error:
        raise _storage_failure(where, error) from None


def _tell(study, asked, results):
    for trial, (choice, cost, violation, reason) in zip(asked, results):
        study.sampler = _Given(choice)
        _suggest(trial)
        trial.set_user_attr("violation", violation)
        trial.set_constraint("violation", violation)
        if reason:
            trial.set_user_attr("reason", reason)
        study.tell(trial, cost)


def run(spec, storage, study_name, tables_digest, trials=None, seed=None, jobs=1, batch=BATCH):
    """TPE over the design variables in batches of trials asked, sampled and evaluated by a pool of
    jobs workers, and told in trial order, until the stored study holds at least the count of
    finished trials. Ctrl-C stops it once the batches in the pool are told.

    Two batches are in the pool at a time, so that it works while the older one is told. A trial
    learns from the trials numbered before the batch ahead of its own, a rule of trial numbers
    alone, so the trials do not depend on timing, on the number of workers or on a resume."""
    trials = spec.trials if trials is None else trials
    seed = spec.seed if seed is None else seed
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    where = str(storage)
    study, created = open_study(open_storage(where), where, study_name,
                                start_record(spec, seed, tables_digest, batch))

    finished = finished_trials(study)
    stale = {trial.number for trial in study.get_trials(deepcopy=False, states=(TrialState.RUNNING,))}
    if stale:
        plural = "s" if len(stale) != 1 else ""
        print(f"search: not counting {len(stale)} running trial{plural} of study {study_name}, left by a stopped "
              f"process or running in another", flush=True)
    shown = _progress(len(finished), whole_batches(trials, batch))
    shown.update(len(finished), *_standing(finished))

    start = time.perf_counter()
    told = 0
    first = created
    flight = []  # (asked trials, futures) of each batch in the pool, oldest first
    context = get_context("fork")
    arguments = (spec, where, study_name, seed, startup_trials(spec))
    with _Interrupt() as interrupt, ProcessPoolExecutor(max_workers=jobs, mp_context=context,
                                                        initializer=_start_worker, initargs=arguments) as pool:
        try:
            while True:
                if not interrupt.requested and _counted(study, stale) < trials:
                    asked = _stored(where, lambda: [study.ask() for _ in range(batch)])
                    given = {}
                    if first:
                        # The creator of the study puts the plan's starting point first
                        given[asked[0].number] = dict(r2r.START)
                        first = False
                    cutoff = asked[0].number - batch
                    flight.append((asked, [pool.submit(_run_trial, trial.number, cutoff, given.get(trial.number))
                                           for trial in asked]))
                    if len(flight) < 2:
                        continue
                if not flight:
                    break

                asked, futures = flight.pop(0)
                try:
                    results = [future.result() for future in futures]
                except BaseException:
                    for pending, _ in [(asked, futures), *flight]:
                        for trial in pending:
                            study.tell(trial, state=TrialState.FAIL, skip_if_finished=True)
                    raise
                _stored(where, lambda: _tell(study, asked, results))
                told += len(asked)
                finished = finished_trials(study)
                shown.update(len(finished), *_standing(finished))
        except BrokenProcessPool:
            raise SearchError("a worker process of the search ended without a result") from None
        finally:
            shown.close()

    return Outcome(study=study, target=whole_batches(trials, batch), finished=len(finished), told=told,
                   seconds=time.perf_counter() - start, stopped=interrupt.requested and len(finished) < trials,
                   left_running=len(stale))


def best_trials(study, rejected=()):
    """(feasible trial of least cost that is not rejected or None, trial of least violation and then
    cost or None), each the lowest number on a tie."""
    trials = sorted(finished_trials(study), key=lambda trial: trial.number)
    feasible = [trial for trial in trials if trial.user_attrs.get("violation") == 0 and trial.number not in rejected]
    best = min(feasible, key=lambda trial: trial.value, default=None)
    sized = [trial for trial in trials if trial.user_attrs.get("violation", UNSIZED) < UNSIZED]
    closest = min(sized, key=lambda trial: (trial.user_attrs["violation"], trial.value), default=None)
    return best, closest


def assess(spec, trial):
    """The assessment of a stored trial, evaluated again in this process."""
    return Evaluation(spec)(dict(trial.params))


# TEXT RECORD

def trials_frame(study):
    """One row a finished trial: its number, the design variables, the cost, the violation and why it failed."""
    rows = []
    for trial in sorted(finished_trials(study), key=lambda trial: trial.number):
        row = {"trial": trial.number, "cost": trial.value, "violation": trial.user_attrs.get("violation")}
        row.update(trial.params)
        row["reason"] = trial.user_attrs.get("reason", "")
        rows.append(row)
    return pd.DataFrame(rows)


def write_study(study, path, spec, trials, seed):
    from tetra_sizer.emit import write_atomic

    frame = trials_frame(study)
    header = (f"# generated by tetra-sizer size from {spec.path}: optuna TPE, seed {seed}, {trials} trials\n")
    write_atomic(path, header + frame.to_csv(index=False, float_format="%.6g", lineterminator="\n"))
    return Path(path)


HEADER = re.compile(r"^# generated by .*: optuna TPE, seed (\d+), (\d+) trials$")


def recorded_cost(path, trial):
    """The cost that a saved study gives a trial."""
    frame = pd.read_csv(path, comment="#")
    row = frame[frame["trial"] == trial]
    if len(row) != 1:
        raise SearchError(f"{path}: no single row of trial {trial}")
    return float(row["cost"].iloc[0])


# Beside the study: the feasible trials that ngspice turned down after the search, each with its cost
# (six digits, as study.csv gives it) and its reason
REJECTED = "rejected.toml"
REJECTED_COST = 1e-5


def rejected_trials(path, feasible):
    """{trial: reason} of the rejected trials; none without the file. feasible gives the cost of each
    feasible trial of the study. A trial that is not a feasible one, a cost that is not the study's
    (the file of another study), a trial listed twice and an entry without a reason fail."""
    path = Path(path)
    if not path.exists():
        return {}
    try:
        entries = tomllib.loads(path.read_text(encoding="utf-8")).get("rejected", [])
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise SearchError(f"{path}: cannot read the rejected trials ({error})") from None
    found = {}
    for number, entry in enumerate(entries if isinstance(entries, list) else [None], start=1):
        entry = entry if isinstance(entry, dict) else {}
        trial, cost, reason = entry.get("trial"), entry.get("cost"), entry.get("reason")
        if (isinstance(trial, bool) or not isinstance(trial, int) or isinstance(cost, bool)
                or not isinstance(cost, (int, float)) or not isinstance(reason, str) or not reason.strip()):
            raise SearchError(f"{path}: entry {number} needs a trial number, its cost and a reason")
        if trial not in feasible:
            raise SearchError(f"{path}: trial {trial} is not a feasible trial of the study")
        if not math.isclose(cost, feasible[trial], rel_tol=REJECTED_COST):
            raise SearchError(f"{path}: trial {trial} is listed at cost {cost:g} and the study gives it "
                              f"{feasible[trial]:.6g}, so the list belongs to another study")
        if trial in found:
            raise SearchError(f"{path}: trial {trial} is listed twice")
        found[trial] = reason
    return found


def best_choice(path):
    """(trial, design variables, seed, trials) of the feasible trial of least cost in a saved study,
    leaving out the trials that ngspice rejected."""
    path = Path(path)
    try:
        header = HEADER.match(path.read_text(encoding="utf-8").split("\n", 1)[0])
        frame = pd.read_csv(path, comment="#")
    except (OSError, UnicodeDecodeError, ValueError, pd.errors.ParserError, pd.errors.EmptyDataError) as error:
        raise SearchError(f"{path}: cannot read the study ({str(error).splitlines()[0]})") from None
    if header is None:
        raise SearchError(f"{path}: the first line does not give the seed and trial count of the study")
    missing = [name for name in ["trial", "cost", "violation", *r2r.SPACE] if name not in frame.columns]
    if missing:
        raise SearchError(f"{path}: the study lacks the columns {', '.join(missing)}")

    # Rows start on line 3, below the header and the column names
    numbers = frame[["trial", "cost", "violation"]].apply(pd.to_numeric, errors="coerce")
    for index, row in numbers.iterrows():
        if row.isna().any() or row["trial"] != int(row["trial"]):
            raise SearchError(f"{path}: line {index + 3} has no trial number, cost or violation that is a number")
    repeated = numbers["trial"][numbers["trial"].duplicated()]
    if not repeated.empty:
        raise SearchError(f"{path}: trial {int(repeated.iloc[0])} is listed twice")
    if len(frame) != int(header.group(2)):
        raise SearchError(f"{path}: the first line gives {int(header.group(2))} trials and {len(frame)} are listed")

    # A trial that misses carries INFEASIBLE_COST (1 + violation) in its cost, so a row that does not
    # has been edited; %.6g keeps six digits
    missing = numbers[(numbers["violation"] > 0)
                      & (numbers["cost"] < INFEASIBLE_COST * (1 + numbers["violation"]) * (1 - 1e-5))]
    if not missing.empty:
        index = missing.index[0]
        raise SearchError(f"{path}: line {index + 3} gives trial {int(numbers.loc[index, 'trial'])} a violation "
                          f"and a cost under {INFEASIBLE_COST:g} (1 + violation), which no search writes")

    feasible = numbers[numbers["violation"] == 0]
    rejected = rejected_trials(path.with_name(REJECTED), dict(zip(feasible["trial"].astype(int), feasible["cost"])))
    feasible = feasible[~feasible["trial"].astype(int).isin(rejected)]
    if feasible.empty:
        raise SearchError(f"{path}: the study holds no feasible trial that ngspice did not reject")
    index = feasible.sort_values(["cost", "trial"], kind="stable").index[0]
    row = frame.loc[index]
    trial = int(numbers.loc[index, "trial"])
    choice = {}
    for name in r2r.SPACE:
        value = row[name]
        try:
            value = float(value)
        except (TypeError, ValueError):
            raise SearchError(f"{path}: trial {trial} has {name} = {value!r}, not a number") from None
        if math.isnan(value):
            raise SearchError(f"{path}: trial {trial} has no value of {name}")
        if r2r.whole_number(name):
            if value != int(value):
                raise SearchError(f"{path}: trial {trial} has {name} = {value:g}, not a whole number")
            value = int(value)
        choice[name] = value
    try:
        r2r.check_choice(choice)
    except r2r.DesignError as error:
        raise SearchError(f"{path}: trial {trial}: {error}") from None
    return trial, choice, int(header.group(1)), int(header.group(2))
