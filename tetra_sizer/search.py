import math
import re
import time
from concurrent.futures import ProcessPoolExecutor
from multiprocessing import get_context
from pathlib import Path

import optuna
import pandas as pd

from tetra_sizer import pelgrom
from tetra_sizer.lookup import OutsideTable
from tetra_sizer.topologies import r2r

INFEASIBLE_COST = 1e4
UNSIZED = 1e3  # violation of a choice that can't be sized
PROGRESS_EVERY = 50


class SearchError(Exception):
    pass


def avt(root):
    """AVT in mV um of each table device, from the mismatch run next to the tables."""
    path = Path(root) / "pelgrom.toml"
    figures = pelgrom.read(path)
    return {device: float(figures[device]["avt_mv_um"]) for device in r2r.TABLE.values()}


class Evaluation:
    """Sizes and assesses choices of the design variables at every corner and supply."""

    def __init__(self, spec, jobs=1):
        self.spec = spec
        self.root = str(spec.tables)
        self.avt = avt(spec.tables)
        self.jobs = max(1, min(jobs, len(spec.corners)))
        self.pool = None
        if self.jobs > 1:
            self.pool = ProcessPoolExecutor(max_workers=self.jobs, mp_context=get_context("fork"))

    def close(self):
        if self.pool is not None:
            self.pool.shutdown()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()

    def __call__(self, choice):
        """Assessment of one choice; a choice that can't be sized raises DesignError or OutsideTable."""
        sizing = r2r.size(choice, self.root, self.spec.design["ibias_ua"] * 1e-6)
        supplies = self.spec.supplies
        arguments = [(sizing, self.root, self.avt, corner.name, supplies, corner.cload, corner.temp)
                     for corner in self.spec.corners]
        if self.pool is None:
            found = [r2r.evaluate_corner(*item) for item in arguments]
        else:
            found = list(self.pool.map(r2r.evaluate_corner, *zip(*arguments)))
        outputs = {(corner, vdd): figures for corner, by_supply in found for vdd, figures in by_supply.items()}
        return r2r.assess(sizing, self.spec, outputs)


def _suggest(trial):
    choice = {}
    for name, (kind, *arguments) in r2r.SPACE.items():
        if kind == "choice":
            choice[name] = trial.suggest_categorical(name, list(arguments[0]))
        elif kind == "int":
            choice[name] = trial.suggest_int(name, arguments[0], arguments[1], step=arguments[2])
        else:
            choice[name] = trial.suggest_float(name, arguments[0], arguments[1], step=arguments[2])
    return choice


def run(spec, trials=None, seed=None, jobs=1, progress=print):
    """optuna TPE over the design variables with a fixed seed and count of trials.

    Returns (study, best assessment or None, least-violating assessment, seconds)."""
    trials = spec.trials if trials is None else trials
    seed = spec.seed if seed is None else seed
    optuna.logging.set_verbosity(optuna.logging.WARNING)

    sampler = optuna.samplers.TPESampler(seed=seed, multivariate=True,
                                         n_startup_trials=min(40, max(1, trials // 4)))
    study = optuna.create_study(direction="minimize", sampler=sampler)
    study.enqueue_trial(dict(r2r.START))
    state = {"best": None, "closest": None, "feasible": 0}
    start = time.perf_counter()

    with Evaluation(spec, jobs=jobs) as evaluate:
        def objective(trial):
            choice = _suggest(trial)
            try:
                found = evaluate(choice)
            except (r2r.DesignError, OutsideTable) as error:
                trial.set_user_attr("violation", UNSIZED)
                trial.set_constraint("violation", UNSIZED)
                trial.set_user_attr("reason", str(error))
                return INFEASIBLE_COST * (1 + UNSIZED)
            trial.set_user_attr("violation", found.violation)
            trial.set_constraint("violation", found.violation)
            if found.feasible:
                state["feasible"] += 1
                if state["best"] is None or found.cost < state["best"].cost:
                    state["best"] = found
            if state["closest"] is None or (found.violation, found.cost) < (state["closest"].violation,
                                                                            state["closest"].cost):
                state["closest"] = found
            cost = found.cost + INFEASIBLE_COST * (1 + found.violation) if not found.feasible else found.cost
            return cost

        def report(study, trial):
            done = trial.number + 1
            if done % PROGRESS_EVERY == 0 or done == trials:
                best = state["best"]
                closest = state["closest"]
                text = f"best cost {best.cost:.1f}" if best else (
                    f"no feasible trial, least violation {closest.violation:.3f}" if closest else "no trial sized")
                progress(f"search: trial {done}/{trials}, {state['feasible']} feasible, {text}")

        study.optimize(objective, n_trials=trials, callbacks=[report])

    seconds = time.perf_counter() - start
    return study, state["best"], state["closest"], seconds


def trials_frame(study):
    """One row a trial: its number, the design variables, the cost, the violation and why it failed."""
    rows = []
    for trial in study.trials:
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


def best_choice(path):
    """(trial, design variables, seed, trials) of the feasible trial of least cost in a saved study."""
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
    feasible = frame[frame["violation"] == 0]
    if feasible.empty:
        raise SearchError(f"{path}: the study holds no feasible trial")
    row = feasible.sort_values(["cost", "trial"], kind="stable").iloc[0]
    choice = {}
    for name, (kind, *arguments) in r2r.SPACE.items():
        value = row[name]
        if isinstance(value, float) and math.isnan(value):
            raise SearchError(f"{path}: trial {int(row['trial'])} has no value of {name}")
        if kind == "int" or (kind == "choice" and all(isinstance(option, int) for option in arguments[0])):
            value = int(value)
        else:
            value = float(value)
        choice[name] = value
    return int(row["trial"]), choice, int(header.group(1)), int(header.group(2))
