"""Trials per second per core of the sizing evaluation, against the evaluation of an earlier commit,
and the time a search worker takes to sample a trial with a long history.

    .venv/bin/python benches/search_speed.py [--before COMMIT] [--repeat N]

Both evaluations run on the trials of tests/cases/search/trials.csv, each in a process of its
own pinned to one core with one thread. Each process evaluates the list once to load its tables,
which is not timed, and then N times; the best of the N passes is taken. The earlier commit's
tetra_sizer package is taken out with git archive.
"""
import argparse
import os
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases" / "search"))
import make_case  # noqa: E402

TRIALS = ROOT / "tests" / "cases" / "search" / "trials.csv"
BEFORE = "c5e302f"  # the last commit that evaluated one corner and supply at a time
HISTORY = (1000, 4000, 8000)


def _time_here(repeat):
    from tetra_sizer import spec as specs

    os.sched_setaffinity(0, {min(os.sched_getaffinity(0))})
    spec = specs.load(make_case.SPEC, root=ROOT)
    evaluate = make_case.evaluation(spec)
    choices = list(make_case.choices(TRIALS).values())
    for choice in choices:
        make_case.figures(evaluate, choice)
    best = None
    for _ in range(repeat):
        start = time.perf_counter()
        for choice in choices:
            make_case.figures(evaluate, choice)
        seconds = time.perf_counter() - start
        best = seconds if best is None else min(best, seconds)
    print(f"{len(choices) / best:.4f}")


def _rate(python_path, repeat):
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    if python_path:
        environment["PYTHONPATH"] = str(python_path)
    done = subprocess.run([sys.executable, __file__, "--time", str(repeat)], env=environment, cwd=ROOT,
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise SystemExit(f"search_speed: the timed run failed\n{done.stderr}")
    return float(done.stdout.split()[-1])


def _sampler():
    """ms a trial for the sampling that a search worker does, with the committed study's first
    trials as its history."""
    import optuna
    import pandas as pd
    from optuna.trial import TrialState

    from tetra_sizer import search
    from tetra_sizer.topologies import r2r

    optuna.logging.set_verbosity(optuna.logging.WARNING)
    frame = pd.read_csv(ROOT / "design" / "r2r_opamp" / "study.csv", comment="#")
    found = {}
    for count in HISTORY:
        history = optuna.create_study(direction="minimize")
        for _, row in frame.head(count).iterrows():
            choice = {name: int(row[name]) if r2r.whole_number(name) else float(row[name]) for name in r2r.SPACE}
            history.add_trial(optuna.trial.create_trial(
                params=choice, distributions=search.DISTRIBUTIONS, value=float(row["cost"]),
                user_attrs={"violation": float(row["violation"])},
                system_attrs={"constraints": [float(row["violation"])]}))
        history.ask()
        trial = history.get_trials(deepcopy=False, states=(TrialState.RUNNING,))[-1]
        asks = 5
        start = time.perf_counter()
        for _ in range(asks):
            search.sample(history, trial, 20261225, 40)
        found[count] = (time.perf_counter() - start) / asks * 1e3
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--before", default=BEFORE, help="commit whose evaluation is the reference")
    parser.add_argument("--repeat", type=int, default=3, help="timed passes over the trials")
    parser.add_argument("--time", type=int, help=argparse.SUPPRESS)
    arguments = parser.parse_args()
    if arguments.time:
        _time_here(arguments.time)
        return
    if arguments.repeat < 1:
        raise SystemExit("search_speed: --repeat must be 1 or more")

    with tempfile.TemporaryDirectory() as folder:
        make_case.package(arguments.before, folder)
        before = _rate(folder, arguments.repeat)
    now = _rate(None, arguments.repeat)
    count = len(make_case.choices(TRIALS))
    print(f"search_speed: {count} trials of {TRIALS.relative_to(ROOT)}, best of {arguments.repeat} passes, one core")
    print(f"search_speed: evaluation of {arguments.before}: {before:.2f} trials per second")
    print(f"search_speed: evaluation of this checkout: {now:.2f} trials per second")
    print(f"search_speed: ratio {now / before:.1f}")
    os.sched_setaffinity(0, {min(os.sched_getaffinity(0))})
    for count, milliseconds in _sampler().items():
        print(f"search_speed: sampling {milliseconds:.0f} ms a trial in a worker with {count} trials behind it")


if __name__ == "__main__":
    main()
