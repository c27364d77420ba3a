import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from tetra_sizer import annotate, corners, emit, lookup, pelgrom, plots, sizing, spice, summary, tables
from tetra_sizer import kit as kits
from tetra_sizer import report, search
from tetra_sizer import spec as specs
from tetra_sizer.topologies import r2r

GENERATOR = "tetra-sizer size"
# Share of the cost by which a replay may differ from study.csv: above its six digits and the
# solves' resolution (the evaluation in arrays moved the committed best trial by 1.2e-5), and
# below an edit of the supply current by half a microampere
REPLAY_TOLERANCE = 1e-4


def _params(arguments):
    out = emit.write_params(arguments.sizing, arguments.out, arguments.range)
    sources = arguments.sizing + (f" and {arguments.range}" if arguments.range else "")
    print(f"{out}: written from {sources}")
    return 0


def _entry_map(words):
    """SCHEMATIC=FILE pairs: the schematic's entry takes the sizes of the file's entry."""
    mapping = {}
    for word in words:
        schematic, equals, source = word.partition("=")
        if not equals or not schematic or not source:
            raise sizing.SizingError(f"--entry wants SCHEMATIC=FILE, not {word!r}")
        mapping[schematic] = source
    return mapping


def _annotate(arguments):
    if arguments.range:
        pairs = sizing.load(arguments.sizing, entries=sizing.RANGE_ENTRIES)
    elif arguments.pairs:
        pairs = sizing.load(arguments.sizing)
    else:
        pairs = sizing.load_groups(arguments.sizing)
    for schematic, source in _entry_map(arguments.entry).items():
        if source not in pairs:
            raise sizing.SizingError(f"{arguments.sizing}: no entry [{source}] for --entry {schematic}={source}")
        pairs[schematic] = pairs[source]
    results = [annotate.annotate_file(path, pairs) for path in arguments.schematics]

    if arguments.check:
        status = 0
        for result in results:
            if result.changes:
                listed = ", ".join(str(change) for change in result.changes)
                print(f"{result.path}: differs from {arguments.sizing} ({listed})", file=sys.stderr)
                status = 1
            else:
                print(f"{result.path}: matches {arguments.sizing}")
        return status

    for result in results:
        if result.changes:
            annotate.write(result)
            listed = ", ".join(str(change) for change in result.changes)
            print(f"{result.path}: updated ({listed})")
        else:
            print(f"{result.path}: unchanged")
    return 0


def _tables(arguments):
    kit = kits.find()
    listed = corners.load(arguments.corners)
    chosen = corners.select(listed, arguments.only) if arguments.only else listed
    out = Path(arguments.out)
    jobs = arguments.jobs or tables.workers()
    print(f"tables: {len(chosen)} corners on {min(jobs, len(chosen))} workers into {out}")

    # The mismatch run goes alongside the corners, because it needs one model load of its own
    failed = None
    with ThreadPoolExecutor(max_workers=1) as side:
        mismatch = side.submit(pelgrom.run, kit, out / "pelgrom.toml")
        try:
            tables.build(kit, chosen, out, jobs=jobs)
        except tables.TableError as error:
            failed = error
        figures = mismatch.result()
    print(f"{out / 'pelgrom.toml'}: written")

    # The summary and the plot use what was built, even after a failed corner
    fitted = {device: figures[device]["avt_mv_um"] for device in kits.DEVICES}
    built = [corner for corner in chosen
             if all(tables.table_path(out, corner.name, device).is_file() for device in kits.DEVICES)]
    if built:
        found = summary.rows(out, built)
        print(summary.plain(found))
        print(f"{summary.write(out, found, pelgrom=fitted)}: written")
    typical = [corner for corner in built if corner.name == plots.CORNER]
    if typical:
        print(f"{plots.plot_tt(out, out / 'tt_gm_id.png', corner=typical[0])}: written")

    if failed:
        raise failed
    return 0


def _check_tables(spec):
    for corner in spec.corners:
        for device in kits.DEVICES:
            path = tables.table_path(spec.tables, corner.name, device)
            if not path.is_file():
                raise tables.TableError(f"{path}: no table of {device} at {corner.name} (run make tables)")
    path = spec.tables / "pelgrom.toml"
    if not path.is_file():
        raise pelgrom.PelgromError(f"{path}: no mismatch figures (run make tables)")


def _write_outputs(found, spec, out, source, provenance):
    out = Path(out)
    generator = f"{GENERATOR} from {spec.path}"
    # Both texts first, so a failure leaves the previous pair of files
    sizing_text = emit.sizing_text(found.sizing, source, generator)
    report_text = report.render(found, spec, GENERATOR, provenance)
    emit.write_atomic(out / "sizing.toml", sizing_text)
    emit.write_atomic(out / "report.md", report_text)
    print(f"{out / 'sizing.toml'}: written")
    print(f"{out / 'report.md'}: written")


def _provenance(trial, trials, seed):
    return f"trial {trial} of {trials}, optuna TPE with seed {seed}"


def _same_tables(sizing_path, digest, spec):
    """A replay must run on the tables of the study, which the sizing written with it records."""
    recorded = sizing.source(sizing_path).get("tables_digest")
    if recorded is None:
        raise sizing.SizingError(f"{sizing_path}: [source] records no tables_digest, so a replay can't show "
                                 f"that it runs on the tables of the study")
    if recorded != digest:
        raise tables.TableError(f"{spec.tables}: the tables differ from those of the study (digest {digest[:16]}, "
                                f"{sizing_path} records {recorded[:16]}); run make size to search on these tables")


def _size(arguments):
    spec = specs.load(arguments.spec)
    _check_tables(spec)
    digest = tables.digest(spec.tables, [corner.name for corner in spec.corners])
    out = Path(arguments.out)
    study_path = out / "study.csv"
    source = {"spec": str(spec.path), "limits": str(spec.limits), "tables": str(spec.tables),
              "tables_digest": digest, "study": str(study_path)}

    if arguments.replay:
        _same_tables(out / "sizing.toml", digest, spec)
        trial, choice, seed, trials = search.best_choice(study_path)
        found = search.Evaluation(spec)(choice)
        if not found.feasible:
            print(f"tetra-sizer: trial {trial} of {study_path} no longer meets the spec:", file=sys.stderr)
            for line in report.failing(found):
                print(f"  {line}", file=sys.stderr)
            return 1
        # An edited row or other equations show in the cost
        recorded = search.recorded_cost(study_path, trial)
        if not math.isclose(found.cost, recorded, rel_tol=REPLAY_TOLERANCE):
            raise search.SearchError(f"{study_path}: trial {trial} records cost {recorded:.6g}, and evaluated again it "
                                     f"gives {found.cost:.6g}; the study was edited or made by other equations")
        source.update({"trial": trial, "seed": seed, "trials": trials})
        _write_outputs(found, spec, out, source, _provenance(trial, trials, seed))
        return 0

    trials = spec.trials if arguments.trials is None else arguments.trials
    seed = spec.seed if arguments.seed is None else arguments.seed
    jobs = arguments.jobs or tables.workers()
    storage = arguments.storage or str(search.default_storage(spec))
    name = arguments.study or search.default_study(spec)
    whole = search.whole_batches(trials)
    rounded = f" ({trials:,} rounded up to whole batches of {search.BATCH})" if whole != trials else ""
    print(f"search: optuna TPE, seed {seed}, {whole:,} trials{rounded}, {jobs} workers, study {name} in {storage}")
    outcome = search.run(spec, storage, name, digest, trials=trials, seed=seed, jobs=jobs)
    if outcome.stopped:
        print(f"search: stopped at {outcome.finished:,} of {whole:,} trials, all stored in {storage}; "
              f"run the same command again to resume", file=sys.stderr)
        return 130
    if outcome.told:
        print(f"search: {outcome.told:,} trials in {outcome.seconds:.1f} s, "
              f"{outcome.told / outcome.seconds:.2f} trials per second; the study holds {outcome.finished:,}")
    else:
        print(f"search: the study already holds {outcome.finished:,} trials")

    costs = {trial.number: trial.value for trial in search.finished_trials(outcome.study)
             if trial.user_attrs.get("violation") == 0}
    rejected = search.rejected_trials(out / search.REJECTED, costs)
    best, closest = search.best_trials(outcome.study, rejected)
    if best is None and rejected:
        print(f"tetra-sizer: {out / search.REJECTED} rejects every feasible trial of the study; the previous "
              f"sizing is left as it was", file=sys.stderr)
        return 1
    if best is None:
        print(f"tetra-sizer: no sizing meets {spec.path}; the previous sizing is left as it was", file=sys.stderr)
        if closest is None:
            print("  no trial could be sized", file=sys.stderr)
        else:
            print(f"  closest trial {closest.number} (violation {closest.user_attrs['violation']:.3f}) misses:",
                  file=sys.stderr)
            for line in report.failing(search.assess(spec, closest)):
                print(f"  {line}", file=sys.stderr)
        return 1

    found = search.assess(spec, best)
    if not found.feasible or not math.isclose(found.cost, best.value, rel_tol=1e-9):
        raise search.SearchError(f"{storage}: trial {best.number} of study {name} gives cost {found.cost:.6g} "
                                 f"and violation {found.violation:.3g} when evaluated again, not the stored "
                                 f"{best.value:.6g} and 0")
    print(f"{search.write_study(outcome.study, study_path, spec, outcome.finished, seed)}: written")
    source.update({"trial": best.number, "seed": seed, "trials": outcome.finished})
    _write_outputs(found, spec, out, source, _provenance(best.number, outcome.finished, seed))
    return 0


def _count(least):
    def parse(text):
        try:
            value = int(text)
        except ValueError:
            raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
        if value < least:
            raise argparse.ArgumentTypeError(f"{value} is under {least}")
        return value
    return parse


class _Parser(argparse.ArgumentParser):
    # One line and status 1 for a usage error, like every other user error
    def error(self, message):
        print(f"{self.prog}: {message}", file=sys.stderr)
        sys.exit(1)


def build_parser():
    parser = _Parser(prog="tetra-sizer")
    commands = parser.add_subparsers(dest="command", required=True)

    params = commands.add_parser("params", help="write the layout parameter file")
    params.add_argument("--sizing", default=str(sizing.DEFAULT_PATH))
    params.add_argument("--out", default=str(emit.DEFAULT_OUT))
    params.add_argument("--range", help="range corners of the pair generator, drawn as cells of their own")
    params.set_defaults(run=_params)

    sized = commands.add_parser("annotate", help="write the sizing into xschem schematics")
    sized.add_argument("--sizing", default=str(sizing.DEFAULT_PATH))
    sized.add_argument("--check", action="store_true", help="report a difference and fail instead of writing")
    sized.add_argument("--range", action="store_true", help="the sizing file holds the range corners")
    sized.add_argument("--pairs", action="store_true", help="the sizing file holds the input pairs only")
    sized.add_argument("--entry", action="append", default=[], metavar="SCHEMATIC=FILE",
                       help="size the schematic's entry SCHEMATIC from the file's entry FILE")
    sized.add_argument("schematics", nargs="+", metavar="SCH")
    sized.set_defaults(run=_annotate)

    characterise = commands.add_parser("tables", help="characterise both devices at every corner")
    characterise.add_argument("--corners", default=str(corners.DEFAULT_PATH))
    characterise.add_argument("--out", default=str(tables.DEFAULT_OUT))
    characterise.add_argument("--jobs", type=int, default=0, help="parallel corners (default: nproc)")
    characterise.add_argument("--only", nargs="+", metavar="CORNER", help="build these corners alone")
    characterise.set_defaults(run=_tables)

    sizer = commands.add_parser("size", help="search a sizing that meets the spec file and write it")
    sizer.add_argument("--spec", default=str(specs.DEFAULT_PATH))
    sizer.add_argument("--out", default="design/r2r_opamp")
    sizer.add_argument("--trials", type=_count(1),
                       help="finished trials the study must hold, in whole batches (default: the spec file's)")
    sizer.add_argument("--seed", type=_count(0), help="seed of a new study (default: the spec file's)")
    sizer.add_argument("--jobs", type=_count(0), default=0, help="worker processes (default: nproc)")
    sizer.add_argument("--storage", help="optuna storage URL or journal file "
                                         "(default: build/search/SPEC.journal, after the spec file's name)")
    sizer.add_argument("--study", help="study name in the storage (default: the spec file's name)")
    sizer.add_argument("--replay", action="store_true", help="evaluate the best trial of the saved study again")
    sizer.set_defaults(run=_size)

    return parser


def main(argv=None):
    arguments = build_parser().parse_args(argv)
    try:
        return arguments.run(arguments)
    except (sizing.SizingError, annotate.AnnotateError, kits.KitError, corners.CornerError, spice.SpiceError,
            tables.TableError, lookup.OutsideTable, pelgrom.PelgromError, plots.PlotError, specs.SpecError,
            search.SearchError, r2r.DesignError) as error:
        print(f"tetra-sizer: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        where = f"{error.filename}: " if error.filename else ""
        print(f"tetra-sizer: {where}{error.strerror or error}", file=sys.stderr)
        return 1
    except KeyboardInterrupt:
        print("tetra-sizer: interrupted", file=sys.stderr)
        return 130


if __name__ == "__main__":
    sys.exit(main())
