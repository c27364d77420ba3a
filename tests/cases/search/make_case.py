"""Types out the case of the array evaluation: a fixed list of trials of the committed study
and their figures from the evaluation of an earlier commit.

    python tests/cases/search/make_case.py --commit COMMIT [--keep-trials]

writes trials.csv (the design variables) and figures.json beside this file, and --keep-trials
leaves trials.csv as it is. The figures are
made by the tetra_sizer package of COMMIT, taken out with git archive and run in a process
of its own on the tables in build/tables.
"""
import argparse
import json
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import pandas as pd

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
STUDY = ROOT / "design" / "r2r_opamp" / "study.csv"
SPEC = ROOT / "spec" / "r2r_opamp.toml"

# The starting point, the replayed trial and two cheaper ones that ngspice rejected, feasible and
# infeasible trials, trials that can't be sized (a class-AB loop without a crossing, a width off the
# tables, a cascode bias diode under its least width) and trials with conditions off the tables
TRIALS = [0, 6553, 7293, 7246, 3902, 4083, 4142, 234, 241, 1130, 1224, 179, 44, 208, 340, 467]

ARRAYS = ["gain_db", "ugf_mhz", "pm_deg", "gbw_mhz", "p2_mhz", "zero_mhz", "gm", "gm_n", "gm_p", "i_n", "i_p",
          "i_switch", "i_float", "v_sn", "v_sp", "v_x", "i_q_ua", "offset_mv", "c1", "cc", "r_sum"]


def read(path):
    """{trial: figures} of a case file, each condition's figures by name."""
    data = json.loads(Path(path).read_text())
    names = data["names"]
    for found in data["trials"].values():
        for key, values in found.get("conditions", {}).items():
            if isinstance(values, list):
                found["conditions"][key] = dict(zip(names, values, strict=True))
    return data["trials"]


def choices(path):
    """{trial: design variables} of the trials of a case file."""
    from tetra_sizer.topologies import r2r

    frame = pd.read_csv(path)
    found = {}
    for _, row in frame.iterrows():
        # Spelled out here, because this runs under the package of the earlier commit too
        choice = {}
        for name, (kind, *arguments) in r2r.SPACE.items():
            integer = kind == "int" or (kind == "choice" and all(isinstance(item, int) for item in arguments[0]))
            choice[name] = int(row[name]) if integer else float(row[name])
        found[int(row["trial"])] = choice
    return found


def evaluation(spec):
    """The Evaluation of whichever tetra_sizer is imported: one process, no worker pool."""
    from tetra_sizer import search

    try:
        return search.Evaluation(spec)
    except TypeError:
        return search.Evaluation(spec, jobs=1)


def _number(value):
    value = float(value)
    return None if math.isnan(value) else float(f"{value:.7g}")


def figures(evaluate, choice):
    """The figures of one trial, every condition, as plain numbers."""
    from tetra_sizer.lookup import OutsideTable
    from tetra_sizer.topologies import r2r

    try:
        found = evaluate(choice)
    except (r2r.DesignError, OutsideTable) as error:
        return {"unsized": str(error)}
    conditions = {}
    for (corner, vdd), out in sorted(found.outputs.items()):
        key = f"{corner} {vdd:g}"
        if "error" in out:
            conditions[key] = {"error": out["error"]}
            continue
        values = {name: _number(FIGURE(out)) for name, (FIGURE, _) in r2r.FIGURES.items()}
        for name in ARRAYS:
            array = out[name]
            values[f"{name} least"] = _number(min(array))
            values[f"{name} mid"] = _number(array[out["mid"]])
        for name, margin in out["headroom"].items():
            values[f"headroom {name}"] = _number(min(list(margin) if hasattr(margin, "__len__") else [margin]))
        values["v_sw"] = _number(out["v_sw"])
        values["mid"] = int(out["mid"])
        conditions[key] = values
    return {"cost": _number(found.cost), "violation": _number(found.violation), "conditions": conditions}


def _evaluate_here(trials_path, out_path):
    import tetra_sizer
    from tetra_sizer import spec as specs

    if os.environ.get("PYTHONPATH") and not tetra_sizer.__file__.startswith(os.environ["PYTHONPATH"]):
        raise SystemExit(f"make_case: imported {tetra_sizer.__file__}, not the package of the commit")

    spec = specs.load(SPEC, root=ROOT)
    evaluate = evaluation(spec)
    result = {str(trial): figures(evaluate, choice) for trial, choice in choices(trials_path).items()}
    Path(out_path).write_text(json.dumps(result, indent=0, sort_keys=True) + "\n")


def package(commit, folder):
    """The tetra_sizer package of a commit, unpacked under folder."""
    archive = subprocess.run(["git", "-C", str(ROOT), "archive", commit, "tetra_sizer"], capture_output=True,
                             check=True).stdout
    subprocess.run(["tar", "-x", "-C", str(folder)], input=archive, check=True)
    return Path(folder)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--commit", required=True)
    parser.add_argument("--evaluate", nargs=2, metavar=("TRIALS", "OUT"), help=argparse.SUPPRESS)
    parser.add_argument("--keep-trials", action="store_true",
                        help="keep trials.csv, for a study whose trial numbers no longer name the list's cases")
    arguments = parser.parse_args()
    if arguments.evaluate:
        _evaluate_here(*arguments.evaluate)
        return

    if not arguments.keep_trials:
        study = pd.read_csv(STUDY, comment="#")
        picked = study.set_index("trial").loc[TRIALS].reset_index()
        from tetra_sizer.topologies import r2r
        picked[["trial", *r2r.SPACE]].to_csv(HERE / "trials.csv", index=False)

    with tempfile.TemporaryDirectory() as folder:
        package(arguments.commit, folder)
        out = Path(folder) / "figures.json"
        environment = dict(os.environ, PYTHONPATH=folder, OMP_NUM_THREADS="1")
        subprocess.run([sys.executable, __file__, "--commit", arguments.commit, "--evaluate",
                        str(HERE / "trials.csv"), str(out)], env=environment, check=True, cwd=ROOT)
        data = json.loads(out.read_text())
    data = {"generator": f"tests/cases/search/make_case.py with the evaluation of commit {arguments.commit}",
            "trials": data}
    # One line a trial, each condition's figures as a list in the order of "names"
    names = sorted({name for found in data["trials"].values() for values in found.get("conditions", {}).values()
                    for name in values if name != "error"})
    lines = [json.dumps({"generator": data["generator"], "names": names})[:-1] + ', "trials": {']
    for trial, found in data["trials"].items():
        for key, values in found.get("conditions", {}).items():
            if "error" not in values:
                found["conditions"][key] = [values.get(name) for name in names]
        lines.append(f"{json.dumps(trial)}: {json.dumps(found, sort_keys=True)},")
    lines[-1] = lines[-1][:-1]
    (HERE / "figures.json").write_text("\n".join(lines) + "\n}}\n")
    print(f"{HERE / 'figures.json'}: written")


if __name__ == "__main__":
    main()
