import argparse
import sys

from tetra_sizer import annotate, emit, sizing


def _params(arguments):
    out = emit.write_params(arguments.sizing, arguments.out)
    print(f"{out}: written from {arguments.sizing}")
    return 0


def _annotate(arguments):
    pairs = sizing.load(arguments.sizing)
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
    params.set_defaults(run=_params)

    sized = commands.add_parser("annotate", help="write the sizing into xschem schematics")
    sized.add_argument("--sizing", default=str(sizing.DEFAULT_PATH))
    sized.add_argument("--check", action="store_true", help="report a difference and fail instead of writing")
    sized.add_argument("schematics", nargs="+", metavar="SCH")
    sized.set_defaults(run=_annotate)

    return parser


def main(argv=None):
    arguments = build_parser().parse_args(argv)
    try:
        return arguments.run(arguments)
    except (sizing.SizingError, annotate.AnnotateError) as error:
        print(f"tetra-sizer: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        where = f"{error.filename}: " if error.filename else ""
        print(f"tetra-sizer: {where}{error.strerror or error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
