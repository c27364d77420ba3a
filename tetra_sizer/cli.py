import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from tetra_sizer import annotate, corners, emit, lookup, pelgrom, plots, sizing, spice, summary, tables
from tetra_sizer import kit as kits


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
    else:
        pairs = sizing.load(arguments.sizing)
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
    if any(corner.name == plots.CORNER for corner in built):
        print(f"{plots.plot_tt(out, out / 'tt_gm_id.png')}: written")

    if failed:
        raise failed
    return 0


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

    return parser


def main(argv=None):
    arguments = build_parser().parse_args(argv)
    try:
        return arguments.run(arguments)
    except (sizing.SizingError, annotate.AnnotateError, kits.KitError, corners.CornerError, spice.SpiceError,
            tables.TableError, lookup.OutsideTable, pelgrom.PelgromError, plots.PlotError) as error:
        print(f"tetra-sizer: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        where = f"{error.filename}: " if error.filename else ""
        print(f"tetra-sizer: {where}{error.strerror or error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
