# tetra-sizer

tetra-sizer sizes amplifiers built from the SKY130 thick-oxide devices (`nfet_g5v0d10v5`, `pfet_g5v0d10v5`) and carries the sizing into xschem schematics, Magic layouts and ngspice benches. Its first block is `r2r_opamp`, a rail-to-rail op-amp for 3.3 V front ends that must also meet its rows on a 2.5 V rail. A two-stage Miller op-amp follows.

So far the input-pair cells of `r2r_opamp` are built. Their sizes stand in `design/r2r_opamp/sizing.toml`, which is hand-written from the plan's starting point until the sizing tool writes it.

## Set-up

On a machine with the EDA tools and the sky130A kit in `$PDK_ROOT`:

```
make cells
make test
```

`make cells` installs the Python environment in `.venv` on first use, then builds the netlists (`build/netlist/`) and layouts (`build/gds/`) from the sizing file. `make test` builds them again from source, runs the layout check and pytest, and then runs `signoff run signoff/r2r_opamp.toml` whole. `.ci/run` does the same on a fresh clone, installing what it needs.

Every Python package the project imports (numpy, scipy, optuna, pandas, jinja2, pytest) comes from PyPI, so none has a stand-in.

## Tools

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, the specification rows and the planted faults |
| xschem | netlists of the schematics, the LVS reference |
| Magic | layout generators in `layout/`, and the flat extraction read by `scripts/pair_coupling.py` |
| KLayout Python (`$PYTHON_EXE`) | `scripts/check_layout.py`, the guard-ring and centroid check |
| ngspice | benches and probes |

The last line of `signoff run` is its verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list `signoff/pending`, which names every figure not yet met and every row, cell and fault not yet built. CI prints that list.

## Make targets

| target | does |
|---|---|
| `venv` | installs the package and its dependencies into `.venv` |
| `params` | writes the layout parameter file `build/r2r_opamp/params.tcl` from the sizing file |
| `annotate` | writes the sizing into the committed schematics in `xschem/` |
| `netlist` | netlists annotated copies of the schematics into `build/netlist/` |
| `layout` | draws every cell into `build/gds/`, or leaves none when the sizing can't be drawn |
| `check-layout` | runs `scripts/check_layout.py` and, on a flat Magic extraction, `scripts/pair_coupling.py` on the built cells |
| `test` | `cells`, `check-layout`, pytest and `signoff run`, with the time of each |
| `lock` | copies the locked specification files from `../shared/lock` (developer checkouts only) |

## Input-pair cells

| cell | ports | devices |
|---|---|---|
| `r2r_pair_n` | `inp inn dinp dinn tail vss` | two sides of `units` NMOS devices, p+ guard ring on `vss` |
| `r2r_pair_p` | `inp inn dinp dinn tail well vss` | two sides of `units` PMOS devices in an n-well on `well`, n+ ring on `well` inside a p+ ring on `vss` |

Each side is drawn as single-finger units in two rows, ABBA over BAAB, so both sides share one centroid. Each row ends in a dummy at both sides, tied to the pair's rail. The upper row swaps the drain buses and the gate buses of the lower one, so both drains see the same coupling. `scripts/pair_coupling.py` fails a cell where a drain's coupling to any net differs from the other drain's by more than 15% and 0.5 fF. The unit count must be a multiple of 4, the unit width 4 to 100 um (the kit's bins) and the length 0.5 to 20 um. A sizing the generator can't draw stops the build with a message naming the entry.
