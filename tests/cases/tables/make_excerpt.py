import argparse
from pathlib import Path

from tetra_sizer import tables

# L, VDS and VSB kept; both L lie in one model bin, and VSB reaches 2.0 V and 2.4 V
# for the top common-mode steps
KEEP = {"l": (1.01, 2.0), "vds": (0.8, 1.65), "vsb": (0.0, 2.0, 2.4)}
VGS_RANGE = (0.2, 2.0)
VGS_EVERY = 2  # every other point of the sweep, 50 mV apart


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("table", help="a table written by tetra-sizer tables")
    parser.add_argument("out")
    arguments = parser.parse_args()

    table = tables.read_table(arguments.table)
    data = table.data
    steps = (data["vgs"] / tables.VGS_STEP).round().astype(int)
    keep = data["vgs"].between(*VGS_RANGE) & (steps % VGS_EVERY == 0)
    for column, values in KEEP.items():
        keep &= data[column].isin(values)

    meta = dict(table.meta)
    meta["l_bins"] = " ".join(f"{length:g}" for length in KEEP["l"])
    meta["generator"] = (f".venv/bin/python tests/cases/tables/make_excerpt.py {Path(arguments.table).as_posix()} "
                         f"{Path(arguments.out).as_posix()}, after make tables")
    tables.write_table(arguments.out, data[keep], meta)


if __name__ == "__main__":
    main()
