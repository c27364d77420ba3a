# tetra-sizer

tetra-sizer sizes amplifiers built from the SKY130 thick-oxide devices (`nfet_g5v0d10v5`, `pfet_g5v0d10v5`) and carries the sizing into xschem schematics, Magic layouts and ngspice benches. Its first block is `r2r_opamp`, a rail-to-rail op-amp for 3.3 V front ends that must also meet its rows on a 2.5 V rail. A two-stage Miller op-amp follows.

So far the device tables of both devices, the sizing tool, the input-pair cells of `r2r_opamp` and the whole block as a schematic are built. `make size` writes `design/r2r_opamp/sizing.toml`, from which the pair cells are drawn and every schematic is annotated.

## Set-up

On a machine with the EDA tools and the sky130A kit:

```
make design
make test
```

The Makefile needs two variables. `PDK_ROOT` names the folder that holds `sky130A`, and `PYTHON_EXE` a python3 with the `klayout` module. Each defaults to the machine's own (`/opt/pdk` and `/opt/eda/bin/python3`) where that exists, and a target that needs one stops with a line naming it when it is missing.

`make design` installs the Python environment in `.venv` on first use and builds the device tables if there are none or if `spec/corners.toml` or the table generator is newer than them. It then replays the committed study (`design/r2r_opamp/study.csv`) into the sizing and its report, annotates the schematics, builds the cells and the testbenches, and runs the operating-point bench, the prediction check and the start-up bench on them. `make size` runs the search itself in place of the replay, and then annotates the schematics and builds the cells from the new sizing. With the tables built, `make size` took 6 min 5 s on 8 cores and 21 min 29 s on 2 cores of this machine (the whole target, from fresh clones of commits 641fbfc and 3839737), and both wrote the same study. `make cells` clears the earlier netlists and layouts, and builds them again (`build/netlist/`, `build/gds/`) from the sizing file, so a sizing that is rejected leaves no views behind. `make test` builds the cells, the testbenches and the device tables, runs the layout checks, the block's operating-point bench, the prediction check, the start-up bench, the mismatch bench and pytest, and then runs `signoff run signoff/r2r_opamp.toml` whole. pytest reads the tables that `make tables` wrote, and a missing table fails its tests. `.ci/run` does the same on a fresh clone, installing what it needs.

Every Python package the project imports (numpy, scipy, optuna, pandas, jinja2, tqdm, pytest) comes from PyPI, so none has a stand-in.

## Tools

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, the specification rows and the planted faults |
| xschem | netlists of the schematics, the LVS reference |
| Magic | layout generators in `layout/`, and the flat extraction read by `scripts/pair_coupling.py` |
| KLayout Python (`$PYTHON_EXE`) | `scripts/check_layout.py`, the guard-ring and centroid check |
| ngspice | device tables, benches and probes |
| gnuplot | the plot of the device tables |

The last line of `signoff run` is its verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list `signoff/pending`, which names every figure not yet met and every row, cell and fault not yet built. CI prints that list.

## Make targets

| target | does |
|---|---|
| `design` | `replay`, `annotate`, `cells`, `benches`, `check-op`, `check-prediction` and `startup` on the committed study |
| `size` | searches the sizing of `spec/r2r_opamp.toml`, or resumes the stored search, and writes `design/r2r_opamp/`, then `annotate` and `cells` |
| `replay` | evaluates the best trial of the saved study again and writes the sizing and the report from it, and fails when the tables' digest differs from the one the sizing file records |
| `venv` | installs the package and its dependencies into `.venv` |
| `tables` | characterises both devices at every corner into `build/tables/` |
| `params` | writes the layout parameter file `build/r2r_opamp/params.tcl` from the sizing file and the range corners |
| `annotate` | writes the sizing into the committed schematics in `xschem/` |
| `netlist` | netlists annotated copies of the schematics into `build/netlist/`, the range cells and the block included |
| `benches` | netlists the testbenches of `benches/` into plain ngspice decks in `build/benches/` |
| `check-op` | the block's operating point at every common-mode step, corner and supply, against the invariants |
| `check-prediction` | the tool's GBW and output pole against ngspice at tt and 3.3 V, written into the sizing report |
| `startup` | the block's start-up from ibias = 0 at every corner and supply |
| `mc` | 40 fixed-seed mismatch samples of the block at every corner and supply: the constant-gm loop over the common mode and the unity buffer's settling |
| `layout` | draws every cell into `build/gds/`, or leaves none when the sizing can't be drawn |
| `check-layout` | runs `scripts/check_layout.py` and, on a flat Magic extraction, `scripts/pair_coupling.py` on every built cell |
| `test` | `cells`, `benches`, `tables`, `check-layout`, `check-op`, `check-prediction`, `startup`, `mc`, pytest and `signoff run`, with the time of each |
| `lock` | copies the locked specification files from `../shared/lock` (developer checkouts only) |

## Device tables

`make tables` (`tetra-sizer tables`) characterises `nfet_g5v0d10v5` and `pfet_g5v0d10v5` at the corners of `spec/corners.toml`, which are the seven corners of the limits file under the same names. For each corner one ngspice process loads `libs.tech/combined/sky130.lib.spice` once. It holds one device of W = 10 um and nf = 1 for every L, and sweeps VGS by `dc` at every VDS and VSB. The corners run in parallel, as many at once as `nproc` gives, each in its own folder under `build/tables/run/`. The Pelgrom run goes alongside them.

| axis | grid |
|---|---|
| L | 0.5, 0.6, 0.61, 0.8, 0.81, 1, 1.01, 1.5, 2, 2.01, 3, 4, 4.01, 6, 8 um |
| VGS | 0 to 3.3 V in 25 mV steps |
| VDS | 0.1 to 0.6 V in 0.1 V steps, 0.8, 1, 1.2, 1.65, 2.5, 3.3 V |
| VSB | 0 to 2.4 V in 0.4 V steps |

| file | contents |
|---|---|
| `build/tables/CORNER/DEVICE.csv` | one row per grid point: `id gm gds gmbs cgg cgs cgd vth vdsat` and the derived `gm_id gm_gds ft id_w`, under `# key = value` header lines (kit, corner, process, temperature, device, width), which every reader compares with the corner of `spec/corners.toml` it loads the table for |
| `build/tables/pelgrom.toml` | sigma of the VGS difference of 100 diode pairs at 5 uA, at W/L = 10/1 and 10/4 um, tt 27 C, and the pair AVT fitted over both sizes |
| `build/tables/summary.md` | VGS at 1 uA/um, the highest gm/ID, and gm/gds and fT at gm/ID = 10, at L = 1 um, VDS = 1.65 V and VSB = 0 |
| `build/tables/tt_gm_id.png` | gm/ID against ID/W and fT against gm/ID of both devices at tt |

The kit's models are binned in L over (0.5, 0.6], (0.6, 0.8], (0.8, 1], (1, 2], (2, 4] and (4, 8] um, and the device jumps at each bin edge. The grid holds both ends of every bin (0.61 um is the first L of the second bin on the 10 nm drawing grid), and the table header lists the bins. The VDS grid is dense below 1.2 V, where cascode and mirror devices sit a little above VDSAT and gds changes fastest.

The pfet columns are magnitudes (VSG, VSD, VBS, the drain current and VTH). The operating-point capacitances of BSIM4 leave out the overlap capacitances, which are a quarter of the gate capacitance at L = 1 um, so `cgg`, `cgs` and `cgd` have them added and fT is gm / (2 pi cgg). Model bins are picked by W/nf (`.option wnflag=1`), as in the kit's testbenches. A corner that fails leaves no table of its own, and the build stops with its name. Every deck run by `tetra_sizer.spice` gets `.option num_threads=1` after its title, because ngspice otherwise runs BSIM4 on two OpenMP threads whatever OMP_NUM_THREADS says, and two such runs on two cores slow each other about fortyfold. Each run also has a time-out set by the kind of its deck in `spice.TIMEOUTS`, eight to ten times the longest run of that kind measured with every core busy, so that it catches only a hang. A time-out kills ngspice and fails the run, naming the deck.

The mismatch seed is set by `.option seed=7` in the deck. A `set rndseed` in `.spiceinit` does not fix the draws in ngspice 45, which seeds again after reading that file.

`tetra_sizer.lookup` interpolates a table in the way of the gm/ID starter kit:

```
from tetra_sizer.lookup import Lookup
nfet = Lookup.load("build/tables", "ss_cold", "nfet_g5v0d10v5")
nfet("ID_W", l=2.0, gm_id=12, vsb=2.0)   # A/um
nfet.width(5e-6, 12, 2.0, vsb=2.0)       # um for 5 uA
```

The quantities are `ID_W`, `GM_ID`, `GM_GDS`, `FT`, `VGS`, `VTH`, `VDSAT`, `CGG_W`, `CGS_W`, `CGD_W` and `GMBS_GM`, at a gm/ID or at a density ID/W. VDS defaults to the grid value nearest half the highest VDS and VSB to 0. Each VGS curve is used where its gm/ID falls strictly with VGS and the density is at least 1e-10 A/um. A point on a grid line is read from its own curve. Between grid lines each surrounding curve is asked for the same share of its own highest gm/ID, which stands for 1/(n UT), so the curves are compared at one inversion level. A fixed gm/ID near the weak-inversion plateau would land at very different densities on curves whose slope factor differs. The results are then joined by a monotone cubic in VDS over two grid values on each side, by a monotone cubic in log L over the points of the model bin, and linearly in VSB. A point off the grid in L, VDS or VSB, an L between two model bins, or a gm/ID or density that one of the surrounding curves does not reach, is an error.

`tests/test_lookup_accuracy.py` holds the lookup to direct sweeps of the device at 15 points between grid lines at tt (pair, mirror and plateau points, VSB up to 2.2 V). ID/W and gm/gds are within 5% and the gate capacitance within 1%, but for one listed miss below.

### Figures of the last build

From `make tables` on this machine (nproc 8), at L = 1 um, VDS = 1.65 V and VSB = 0:

| corner | device | VGS at 1 uA/um | highest gm/ID | gm/gds at gm/ID = 10 | fT at gm/ID = 10 |
|---|---|---|---|---|---|
| tt | nfet | 0.907 V | 18.7 /V | 327 | 1.29 GHz |
| tt | pfet | 1.198 V | 21.9 /V | 161 | 0.72 GHz |
| ss_cold | nfet | 1.007 V | 24.0 /V | 355 | 1.98 GHz |
| ss_cold | pfet | 1.345 V | 27.9 /V | 170 | 0.92 GHz |

The Pelgrom run gave a pair AVT of 12.16 mV um (nfet) and 17.44 mV um (pfet). The kit's mismatch parameters (sw_mm_vth0 of 8.2 and 12.0 mV um a device, times sqrt(2) for a pair) give 11.60 and 16.97 mV um, and `tests/test_pelgrom.py` holds the run to them within 15%. Each sigma of 100 samples carries a relative standard error of about 7%.

### Width

The tables hold one width, and ID, gm and gds are taken to scale with W. `benches/probes/width_scaling.py` compares kit devices of other widths with the 10 um device at one point each (nfet L = 1 um, VGS = 1.0 V, VDS = 1.65 V, VSB = 0; pfet L = 2 um, VSG = 1.2 V, VSD = 1.65 V, VBS = 0.8 V, tt 27 C). It printed the change per width below:

| device | W | ID/W | gm/W | gds/W |
|---|---|---|---|---|
| nfet | 5 um | -5.2% | -7.6% | -45.2% |
| nfet | 7.5 um | -0.9% | -1.8% | +19.8% |
| nfet | 14 um | +0.7% | +1.4% | -18.6% |
| nfet | 20 um | +2.0% | +2.7% | -21.2% |
| pfet | 5 um | +18.6% | +16.6% | +14.9% |
| pfet | 7.5 um | +1.3% | +1.1% | +1.0% |
| pfet | 14 um | -1.1% | -1.0% | -0.9% |
| pfet | 20 um | -1.9% | -1.7% | -1.5% |

The gds of the nfet does not scale with W, even inside the 7 to 15 um model bin of the table's width, and below 7 um both devices leave that bin. A device drawn as units of 10 um matches the table. Any other unit width needs a table of its own before the sizing can trust gm/gds there.

### Listed misses

- The nfet gds of a 14 um device is 18.6% below the table's, against 2% in `tests/test_tables.py` (`test_table_against_direct_operating_point`, a strict expected failure). The id and gm of both devices and the pfet gds are within 2%.
- Within about 0.2 /V of the nfet's highest gm/ID, at L = 0.7 um and VDS = 2 V, the lookup's ID/W misses the direct sweep by tens of percent (`tests/test_lookup_accuracy.py`, a strict expected failure). The two bin ends (0.61 and 0.8 um) part there, because the nfet's gm/ID curve has a dip and a second rise just below its plateau.

## Sizing

`make size` (`tetra-sizer size`) sizes `r2r_opamp` from `spec/r2r_opamp.toml`. The spec file holds the design inputs (ibias, the offset design target of 1.69 mV, the search's trial count and seed) and names the locked limits file, from which every row, corner and the load are read. The equations of `tetra_sizer/topologies/r2r.py` are evaluated on the device tables at all seven corners, on both supplies and at every step of the loop bench's common-mode list (VDD/20 steps and 25 mV steps from 0.4 V to VDD - 0.6 V).

### The circuit of the equations

| group | devices |
|---|---|
| `pair_n`, `pair_p` | the input pairs, drawn by the pair generator; the PMOS pair's well on its tail |
| `switch_p`, `switch_ref_p` | a PMOS current switch of twice a pair side on the PMOS tail, and its reference diode |
| `tail_p`, `loop_iref_p` | the PMOS tail at `tail_ratio` of 4 Iref, and the loop's Iref source on the same gate and at the same current density |
| `control_n`, `sink_n` | the square-root loop of four devices (two Iref diodes, the device that carries 4 Iref less the switch current, and the NMOS tail) and its 4 Iref sink |
| `source_iref_p` | the Iref source of the summing sources' reference diode |
| `mirror_p`, `cascode_p`, `bias_p` | the PMOS low-voltage cascode mirror on top, with its input on side 1, and its cascode bias diode |
| `mirror_n`, `cascode_n`, `bias_n` | the cascoded NMOS current sources below, and their cascode bias diode |
| `copy_p`, `copy_diode_n`, `copy_n` | a copy of the loop's switch-current device, half of which sinks at each NMOS source |
| `stack_n`, `float_n`, `out_n` | the NMOS class-AB loop: diodes of 2 units, floating M5 of 1 unit, Mn of 2n units, one unit at one L |
| `stack_p`, `float_p`, `out_p` | the same for the PMOS loop, each diode and M6 in a well on its own source |
| `source_p`, `sink_ib_n` | the IB source of the NMOS stack and the IB sink of the PMOS stack |
| `bias_in_n`, `bias_iref_n` | the ibias diode at the IB sink's current density and its copies at ibias and at Iref |
| `ref_source_p`, `ref_tail_p`, `mirror_ref_n` | reference diodes of the PMOS sources, of the PMOS tail and of the summing sources |
| `[shift]` | the res_xhigh_po strip below the switch reference diode, v_extra across it at Iref |

The copy at the sources gives back what the PMOS pair takes from them, so the floating pair carries IB over the whole common mode, and the output pair idles at n IB. The NMOS tail runs away once the switch current reaches the sink, so the PMOS tail is held under 0.90 of the sink, and that margin must be at least 4.5 sigmas of their mismatch. The tail and the loop's Iref source share one reference diode, so only the tail against the Iref source and the sink against the stack's lower diode mismatch. Each sigma comes from the pair AVT of the tables at each device's gm/ID and gate area. On side 1 both summing cascodes end on the mirror's gate.

The loop gain is solved from the nodal equations of the two output gates and the output, with the Miller branch to each gate, the floating pair between the gates, the folding-node poles, the input mirror's pole and the drain-gate transcapacitance of the pairs and of the mirror (design review, B1). Every current source and reference diode is taken at its own VDS, the feeds of the cascode bias diodes too. Rz and the switch's shift resistor follow the kit's temperature coefficients of res_xhigh_po, which ngspice drops (design review, B2).

### Search

optuna's TPE sampler, with the spec file's seed and trial count and never a time-out, chooses Iref, IB, n, Cc, Rz, the unit width of the NMOS loop, one L for each class-AB loop, the units, width and L of each pair, the gm/ID and L of the mirrors, cascodes, control loop, tails and bias sources, and the margin above VDSAT at which the cascode bias holds the mirrors. The PMOS loop's unit follows from gm matching in the tables. Pair sizes are chosen only inside the pair generator's range. The plan's starting point is the first trial.

A trial is feasible when every binding row of the limits file is met at every corner and supply at which signoff judges it (the offset row at the 1.69 mV design target and the phase margin rows 3 degrees above their limits), every invariant of `tetra_sizer/invariants.py` holds but one (the headroom at 105 mV, above the invariant's 100 mV, for the tables' error against ngspice), and the switch current stays under 0.90 of the sink by 4.5 sigmas of their mismatch or more. The output pair's current against n IB is the exception. It can't be held within 25% at every corner and supply together with the IB sink's headroom at 2.5 V and ss -40 C (design review, M5), so the search weighs its miss in the cost instead of rejecting the trial, and the report gives it. The balance of the pairs is weighed in the same way: the NMOS pair alone at the VDD step should be within 10% of the PMOS pair alone at the 0 V step at tt, but its body bias differs by 0.8 V between the supplies (design review, R11). The search minimises the supply current at tt and 3.3 V plus the area estimate over 200 um2 a uA, with 100 uA for each limit by which a stretch row misses, 300 uA for each 10% of pair imbalance past the balance limit and 1000 uA for each 25% by which the output pair's current misses. A trial that misses weighs its misses, each as a share of its limit, so the search can tell which of two failing trials comes nearer.

### The stored study

The search is kept in an optuna study, by default the journal file `build/search/r2r_opamp.journal` and the study `r2r_opamp`, both named after the spec file. The study records the seed, the batch size and the sha256 digests of the spec and limits files, of the device tables and of the package's Python sources that it was started with. A run on a study started with other values stops with a line naming the storage and what differs, and we then remove the journal or name a new study.

| option of `tetra-sizer size` | default | use |
|---|---|---|
| `--trials N` | the spec file's count, 8,000 | finished trials the study must hold, rounded up to whole batches of 16 |
| `--seed N` | the spec file's seed | seed of a new study |
| `--jobs N` | nproc | worker processes |
| `--storage` | `build/search/SPEC.journal` | a journal file or an optuna database URL |
| `--study` | the spec file's name | the study's name in the storage |
| `--replay` | | evaluates the best trial of `study.csv` again instead of searching |

A count under 1, a negative seed or a negative number of workers stops the command with one line and status 1.

Trials are asked in batches of 16, sampled and evaluated by a pool of worker processes, and told in trial order. Two batches are in the pool at a time, so that it keeps working while the main process records the older one. The TPE sampler of each trial is seeded from the seed and the trial number, and it learns from the finished trials numbered before the batch ahead of its own. This rule depends on trial numbers alone, so the trials do not depend on the number of workers or on timing. A trial is random while fewer than 40 trials are behind it, which makes the first 64 random, and the 40 comes from the spec file's trial count and not from `--trials`. The sampling runs in the workers because its time grows with the study, to 0.25 s a trial with 8,000 trials stored (measured on this machine), and in the main process it would hold up the pool.

A journal whose last line was cut, by a crash or a full disk, stops the command with a line giving the byte after which it is cut, and nothing is written to it until that part line is removed. Running the same command again continues the study until it holds `--trials` finished trials. A search stopped and resumed holds the same trials as one run through, unless a process was killed in the middle of a batch. Ctrl-C stops the search once the batches in the pool are told, prints the count stored and exits with status 130. Trials left running by a killed process are not counted, and a line gives their number. Progress is shown as a bar on stderr, or as a line every 500 trials when stderr is not a terminal.

Several processes, on one machine or on several, can work on one study at the same time, each running `tetra-sizer size --storage URL --study NAME` with its own batch loop. The order of the trials then depends on timing, so such a search can't be repeated exactly. A process stops asking for trials once the study holds the count with the trials still running in it. Trials that another process had running when this one started can't be told from those of a killed process and are not counted, so the study can end past the count by less than one batch plus two batches (32 trials) for every further process. Across machines the study goes into optuna's RDB storage on a database server, for example `--storage postgresql://user@host/db --study r2r_opamp`. The database's driver is the user's to install, because the project itself only uses the journal file.

At the end `tetra-sizer size` writes into `design/r2r_opamp/` from the stored study:

| file | contents |
|---|---|
| `sizing.toml` | every group's W, L, nf, units and count, the currents, Cc and Rz, and the spec, limits, tables (with the sha256 digest of their files) and trial it came from |
| `report.md` | every predicted figure per corner and supply, each marked computed with its equation |
| `study.csv` | every finished trial of the stored study with its design variables, cost and violation, for `make replay` |
| `rejected.toml` | feasible trials of the study that ngspice turned down after the search, each with its cost and the line of the check that failed; `make size` and `make replay` leave them out, and fail when a cost is not the study's |

`make replay` evaluates the best feasible trial of `study.csv` that `rejected.toml` does not name again and fails when its cost differs from the recorded one by more than 1e-4 of it, when a trial with a violation carries a cost that no search writes, or when the first line's count differs from the rows.

### Figures of the last search

From `make size` on this machine (seed 20261225, 8,000 trials, 7 worker processes, 8 min 7 s for the whole target while other runs shared the cores), replayed as trial 6553 and written in `design/r2r_opamp/report.md`. All figures below are computed on the tables. 268 of the 8,000 trials were feasible, the first of them trial 3842. The seven cheapest feasible trials were each written as the sizing in a copy of this checkout and run through `make check-op` and `make check-prediction`, and the loop bench of `signoff run` was run on the netlists of two of them. ngspice turned down the six cheapest (7293, 7246, 7151, 6584, 7939 and 7613), and `design/r2r_opamp/rejected.toml` gives the line that failed for each. `make size` and `make replay` leave the trials of that file out and take trial 6553, the seventh cheapest, which passed all three.

| figure | worst over the corners and supplies | limit |
|---|---|---|
| DC gain | 85.0 dB (3.3 V), 83.3 dB (2.5 V), ff_hot | 75 dB, 70 dB |
| UGF | 5.42 MHz (3.3 V, tt_hot), 5.22 MHz (2.5 V, ff_hot) | 5 MHz |
| PM | 75.5 deg (3.3 V), 73.1 deg (2.5 V), ss_hot | 55 deg, 50 deg |
| rail gap into 10 kOhm | 10.1 mV (3.3 V), 11.7 mV (2.5 V), ss_hot | 150 mV |
| supply current | 424.4 uA, ff_hot | 500 uA |
| offset sigma at tt, 2.5 V | 1.60 mV | 1.69 mV design target, 2 mV row |
| switch current over the sink | 0.881, ss_cold, 2.5 V | 0.90 |
| the sink's margin over the switch current | 5.40 sigmas, ss_cold, 2.5 V | 4.5 sigmas |
| GBW spread over the VDD/20 steps | 19.3%, ff_hot, 3.3 V | 15% (stretch, missed) |
| slew | 4.65 V/us, ss_cold, 3.3 V | 3 V/us (stretch) |
| area estimate | 139,000 um2 | 60,000 um2 (stretch, missed) |
| output pair against n IB | +49%, ff_hot, 3.3 V | 25% (invariant, missed, design review M5) |

The sizing runs Iref at 8.5 uA, IB at 39.1 uA and n at 2, with Cc of 2.2 pF and Rz of 16.5 kOhm. The PMOS tail is 0.87 of 4 Iref, and the square-root loop and its sink run at L = 2 um. The pairs alone come within 3% of each other (122.0 uS for the NMOS pair at the VDD step and 125.4 uS for the PMOS pair at 0 V, tt and 3.3 V), and the NMOS tail carries 3.1 uA at mid-supply. The pair balance is weighed in the cost, not required (design review, R11).

### Class-AB cell

`xschem/r2r_class_ab.sch` is the class-AB output stage as a schematic of its own, typed out with its symbol by `xschem/cells.py` and annotated from the sizing. Its IB source and sink take their gates from ports, `pbias_ib` and `nbias_ib`, which the block ties to the bias cell's `pb_source` and to `ibias`. `benches/probes/class_ab_current.py` netlists it and holds it in ngspice with IB into `gp` and out of `gn` (as the summing circuit feeds it) and the output at mid-supply, with its IB source and sink mirrored from diodes of their own size. On an earlier sizing (trial 6413) one run of that probe put the equations within 8.8% of ngspice at all seven corners on both supplies, the worst at ss_cold and 2.5 V (64.9 against 71.2 uA). ngspice put the cell alone at -22% to +42% of n IB. `tests/test_class_ab.py` repeats the comparison at tt, ss_cold and ff_hot within 12%.

### Compensation cell

`xschem/r2r_compensation.sch` holds the two Miller branches, each Rz from the output (`res_xhigh_po_0p69`) in series with Cc/2 to an output gate (`cap_mim_m3_1`). The sizing file's `[compensation]` entry gives a square capacitor and a strip length from the kit figures that `benches/probes/passives.py` measured at tt: 2.0001 fF/um2 and 0.1500 fF/um of perimeter for the capacitor, 3155.6 ohm/um for the strip. `tests/test_passives.py` holds the committed pair to ngspice within 0.5%.

### What the equations leave out

- The tables hold devices of 10 um. Units between 7 and 15 um keep ID and gm within 2.7%, but the nfet's gds moves by up to 20% (design review, T1). The cascode bias diodes run at Iref and take the shortest L that makes them 5 um wide or more. A trial whose diode would be narrower than 4.5 um at L = 8 um is not sized, because the narrow-width shift of VT is not in the tables (16 mV at 3 um and 3 mV at 4.5 um in ngspice at tt, design review B14).
- Junction capacitances are not in the tables, so the gate, folding and output nodes hold gate, overlap and transcapacitances and the load only. The transcapacitance is taken as 0.4 Cgs of a saturated device, and no other non-quasi-static effect is modelled.
- The gates of the floating devices are taken as AC grounds. In an ngspice AC run of the earlier sizing (trial 2852) they moved by at most 2% of the output gates up to 5 MHz.
- The input's common mode reaches the PMOS tail's node, the switch and the NMOS tail, which the loop gain leaves out. With the junctions, it is why ngspice puts the phase margin of the last sizing 16 to 34 degrees under the equations (design review, B11 to B13).
- PSRR is estimated from the output conductance of Mp alone, and the mismatch yield is not predicted. The estimate leaves out the supply's path through the input stage, and the schematic misses the stretch row at every corner on both supplies with the input at mid-supply. The report gives the estimate as not judged.
- The spread of res_xhigh_po between its process corners is not in the specification's corners, and the equations take its nominal sheet.

`make size` then annotates the schematics and builds the cells from the new sizing. A spec that no trial meets makes it print the rows and invariants that the closest trial misses, at which corners and supplies and by how much, and exit with status 1. The sizing, report and study of the previous run are left as they were.

## The block

`xschem/r2r_opamp.sch` is the whole op-amp, drawn from the two pair cells and five cells of its own. `xschem/cells.py` types out each of these cells with its symbol, the block and the testbenches, and `make annotate` writes the sizing file's W, L, nf and mult into every device (`tests/test_annotate.py` holds each committed schematic to the committed sizing). Only kit devices are drawn, and no subcircuit of ours carries m=.

| pin | use |
|---|---|
| `vdd`, `vss` | 2.5 V to 3.3 V; vss is ground and substrate |
| `inp`, `inn` | inputs, 0 V to VDD |
| `out` | output, 10 pF and 1 kOhm or more to mid-supply |
| `ibias` | 5 uA sunk into an NMOS diode to vss; with ibias at zero every branch is off |

| cell | ports | contents |
|---|---|---|
| `r2r_bias` | vdd vss ibias pb_source pb_tail pcas ncas nsource | the ibias diode at the IB sink's current density, its copies into the PMOS reference diodes of the sources and of the PMOS tail with the loop's Iref source, and the Iref sinks and sources of the cascode bias diodes and of the summing sources' reference diode |
| `r2r_constant_gm` | vdd vss ibias pb_tail sn sp copy | the square-root loop with its Iref source and 4 Iref sink, the PMOS tail, the current switch in the tail's well with its reference diode and shift resistor, and the copy of the switch-current device |
| `r2r_summing` | vdd vss pcas ncas nsource copy top1 top2 bottom1 bottom2 gp gn | the PMOS low-voltage cascode mirror with its input on side 1, the NMOS cascodes, the summing current sources and the half copies |
| `r2r_class_ab` | vdd vss gp gn out pbias_ib nbias_ib | the Monticelli output stage |
| `r2r_compensation` | out gn gp vss | the two Miller branches |

The inp device of each pair drives side 2, which carries the class-AB stage, so the output follows inp. The block is in the signoff configuration with its schematic netlist and no layout, so signoff judges each row on the schematic as ROW/schematic and keeps ROW itself pending.

### Benches

| bench | run by | set-up | prints |
|---|---|---|---|
| `benches/r2r_op.sch` | `make check-op` | the buffer with the output held at mid-supply by a unity level shift in the feedback path (inn = vcm + out - VDD/2) | the current and VDS - VDSAT of every device, the supply currents and six nets, over one DC sweep of vcm from 0 V to VDD in 5 mV steps |
| `benches/supply.sch` | signoff (`make benches` netlists it) | the buffer at mid-supply, 10 pF, no resistive load, ibias from vdd | `iq_ua`, the vdd current with the bias reference |
| `benches/loop.sch` | signoff, with `tetra_sizer/loop.py` as its post script | the buffer with the output held at mid-supply as in `r2r_op.sch`, and a 1 V AC source in series between the output and the level shift's input, which draws no current, so T = -v(out)/v(fb); vcm stepped through the loop bench's list with alter in one run | `gain_db`, `ugf_mhz` and `pm_deg` at every step, `gbw_spread_pct` over the VDD/20 steps, and the least of each with its step |
| `benches/startup.sch` | `make startup` | the buffer at mid-supply with ibias stepped from 0 to 5 uA after 1 us, 8 us with 1 ns steps | the supply current with ibias at zero, and the operating point and the last 2 us of the loop and output currents |
| `benches/buffer.sch` | `make mc` | one instance of the block, held at mid-supply by the level shift of `r2r_op.sch` at gain 1 or a unity buffer at gain 0, inp driven through 1 kOhm from a source stepped from 1.95 V to 2.00 V, 10 pF and ibias from vdd | a table of the DC sweep (supply currents, out, the nulling nodes, MC5, MC6, MC11 and the IB source M7) and one of the transient (supply currents, out and the nulling nodes) at every condition |

`make check-op` (`tetra_sizer/opbench.py`) runs every corner and both supplies in their own folders and reads back each step of the loop bench's list (VDD/20 steps and 25 mV steps from 0.4 V to VDD - 0.6 V). A step whose vdd and vss currents differ by more than 0.5% is a false operating point and fails the run. It holds the steps to two invariants of `tetra_sizer/invariants.py`, each failure naming the device, step, corner and supply:

- VDS - VDSAT of 100 mV on every device that the mode intends to be saturated: a pair and the current switch while they carry more than 2% of 4 Iref, the NMOS tail where its pair carries 95% of its current at VDD or more, the PMOS tail where its pair carries 95% of its current at 0 V or the switch 95% of its current at VDD, and every other MOS device of the block at every step. The equations of the search use the same rule.
- The output pair's current within 25% of n IB.

An invariant that fails may pass only as a listed miss, a row `tetra:invariant:NAME` in `signoff/pending` whose reason bounds it in words that the target reads, for example `check-op: fails only at ff_hot 3.3 V and tt_hot 3.3 V, at worst +39.0%`. The figure is signed in % of n IB for the output pair and in mV of VDS - VDSAT for headroom. A failure at a corner and supply that the row does not name, one of the other sign, one worse than the row's figure, a row without the bound, and a row under which nothing fails make the target fail. A named condition that no longer fails is printed, so that the row can be narrowed.

The loop bench's post script fails the run when the steps are not exactly the loop bench's list, when a step's vdd and vss currents differ by more than 0.5%, a node lies more than 50 mV outside the rails, the output sits more than 10 mV from VDD/2, or the loop gain's phase at 0.1 Hz is more than 5 degrees from zero. The UGF is the first unity crossing of |T| and the PM the least of 180 degrees plus the phase over every crossing. `tests/test_loop_bench.py` runs the bench at tt and 3.3 V at the mid-supply and VDD steps against the block open-loop with a DC servo, whose figures ngspice's meas lines take.

`make check-prediction` (`tetra_sizer/confirm.py`) compares the tool's GBW and p2 for the committed sizing with ngspice at tt, 3.3 V, mid-supply and the VDD step, and fails past 15% on either, tighter than the plan's 25% so that a p2 without the gate-node capacitance shows (it reads 23% off on the committed sizing). GBW is f |T| a decade below the UGF of the loop bench's gain. It runs at cload and at twice cload. ngspice's .pz fails on the block (design review, P1), so the output pole is the pole that falls most with the load in fits of 20 to 32 poles to the loop gain at the load and at 1.1 times it, and every fit order must find it within 2%. There p2 and the nulling pole p3 have met as a complex pair, so the simulated p2 is the pair's |p|^2 over the predicted p3 (design review, L1). The result goes into `design/r2r_opamp/report.md`, section Prediction against ngspice, with the predicted and simulated UGF and PM beside it.

`make startup` (`tetra_sizer/startup.py`) passes when the vdd current with ibias at zero is under 1 uA, the supply, Mn, Mp and both tail currents over the last 2 us lie within 2% of the operating point at 5 uA, the loop's devices MC1, MC4 and MC5 carry more than 0.1 uA at the operating point and more than 10% of it at the end, and Mn and Mp carry the same current within 1% at the operating point.

`make mc` (`tetra_sizer/mcbench.py`) runs 40 samples of the kit's mismatch models at every corner and supply of the limits file, sample k with `.option seed=1+k` and the `_mm` section of the combined library. Every instance of the block draws its own mismatch, so a deck holds one instance, one sample and one process, 120 decks in all. Loading the models takes about 5 s, so a deck reaches the other temperatures of its process with `option temp` and both supplies with `alter`, which keep the draw. At each condition the deck runs `benches/buffer.sch` twice:

- a DC sweep with the output held at mid-supply, read at common-mode steps of 0.25 V from 0 V to VDD, VDD included
- a transient of 2 us with the level shift's gain at zero, so the block is a unity buffer, and the input source stepped from 1.95 V to 2.00 V at 0.2 us

A sample passes a condition when MC5 stays under IB (the current of the class-AB stage's IB source M7) at every step and the buffer settles. It has settled when its output moves by less than 2 mV peak to peak over the last 1 us and stays within 20 mV of 2.00 V. Every step and the start of the transient must be a true operating point, with vdd and vss currents within 0.5% and out and the nulling nodes rn and rp within 50 mV of the rails, and a step that is not stops the run with one line naming the seed, corner, supply and step. A runaway or a buffer that does not settle passes only while `signoff/pending` holds the row `tetra:mc:constant_gm_runaway`, and a run under which nothing fails while the row stands fails too, so the row must go. The figures of every sample and condition are printed and written to `build/mc/samples.csv`, and the table of the conditions below to `build/mc/summary.md`.

`tests/test_mcbench.py` holds the switch share, MC5, IB and the supply current of the DC sweep to `tetra_sizer/opbench.py` within 0.5% at tt_hot and 2.5 V on the nominal models, a condition that the deck reaches by `option temp` and `alter` after tt and 3.3 V. It holds the transient's peak-to-peak, output range and mean supply current to ngspice's `meas` on the same run. It runs seeds 1 and 2 at tt and 3.3 V, and in each the servo's offset at the 2.00 V step and the settled buffer's agree within 0.1 mV, while the two seeds differ by more than 0.5 mV, so the DC sweep and the transient see one chip. A seed run again in a deck of its own gives the same figures.

### Figures of the block

The figures below come from `make check-op`, `make startup`, `make check-prediction` and `signoff run signoff/r2r_opamp.toml` on the committed sizing (trial 6553), on this machine.

| corner | I(Mn) over the steps at 3.3 V (uA) | at 2.5 V (uA) | iq at 3.3 V, signoff (uA) | start-up, off current at 3.3 V (nA) |
|---|---|---|---|---|
| tt | 96.5 to 97.8 | 73.6 to 74.6 | 392.2 | 5.0 |
| tt_cold | 89.5 to 90.9 | 64.3 to 65.4 | 370.9 | 4.0 |
| tt_hot | 105.6 to 106.9 | 84.7 to 85.8 | 416.0 | 53.5 |
| ss_cold | 85.1 to 86.5 | 60.0 to 61.1 | 359.1 | 3.8 |
| ss_hot | 100.1 to 101.4 | 80.8 to 81.9 | 405.2 | 47.9 |
| ff_cold | 95.1 to 96.4 | 68.3 to 69.3 | 384.8 | 4.3 |
| ff_hot | 112.4 to 113.8 | 89.3 to 90.3 | 427.0 | 63.2 |

- Every device that its mode means to be saturated keeps 100 mV above VDSAT at every step, corner and supply.
- The output pair runs within 25% of n IB = 78.2 uA at ten of the fourteen conditions. On 3.3 V it runs at +25.0% (tt), +30% (ss_hot), +37% (tt_hot) and +46% (ff_hot), which `signoff/pending` lists (design review, M5).
- The switch takes up to 0.876 of the sink in ngspice (ss_cold, 2.5 V) against 0.881 in the equations, and `make check-op` fails past 0.90 at any step.
- All fourteen start-up runs reach the operating point within 0.61% at the end of the transient, and the supply current with ibias at zero stays at 64 nA or less.
- signoff judges iq_3v3 on the schematic at 359.1 to 427.0 uA against the 500 uA row, within 1% of the equations (424.4 uA at ff_hot).
- Gain, UGF and PM are met at every step, corner and supply. The least phase margin is 67.7 degrees on 3.3 V and 65.2 degrees on 2.5 V (ss_hot), where the equations give 75.5 and 73.1 degrees.
- The loop bench holds the output at mid-supply while vcm moves, which is not the unity buffer's own loop away from mid-supply. A Tian probe of the buffer on an earlier sizing (trial 6413) put the PM 3.4 degrees under the bench's at the 2.8 V step and 2.0 degrees over at 0.5 V (tt, 3.3 V), and the buffer run with its output 150 mV from each rail is not built (design review, L3).
- gbw_spread reads 8.0 to 16.8% on 3.3 V against the stretch row's 15%, and 28.4% at its worst on 2.5 V.
- `make check-prediction` puts the GBW at 8.85 MHz (mid-supply) and 8.90 MHz (VDD step) against 8.97 and 8.57 MHz predicted, and p2 at 34.0 MHz against 35.5 MHz at 10 pF (a pair with p3 at 41.8 MHz, damping 0.59). The tool's PM at the same points is 82.0 and 85.5 degrees against 72.5 and 69.1 degrees simulated.

The least loop figures over the steps, each with its step, from the loop bench in `signoff run signoff/r2r_opamp.toml` on the schematic:

| corner | gain, 3.3 V (dB) | UGF, 3.3 V (MHz) | PM, 3.3 V (deg) | gain, 2.5 V (dB) | UGF, 2.5 V (MHz) | PM, 2.5 V (deg) | gbw_spread, 3.3 V (%) |
|---|---|---|---|---|---|---|---|
| tt | 90.1 at 0.000 V | 7.51 at 1.850 V | 70.3 at 3.300 V | 90.0 at 0.000 V | 6.99 at 1.050 V | 65.9 at 2.500 V | 11.6 |
| tt_cold | 91.8 at 0.000 V | 9.70 at 1.725 V | 74.0 at 1.550 V | 91.9 at 0.450 V | 8.29 at 0.925 V | 68.4 at 0.850 V | 8.4 |
| tt_hot | 86.2 at 0.000 V | 5.76 at 2.025 V | 68.5 at 1.900 V | 85.8 at 0.000 V | 5.46 at 1.200 V | 66.1 at 1.100 V | 16.2 |
| ss_cold | 91.1 at 0.500 V | 9.57 at 1.675 V | 72.7 at 1.525 V | 90.4 at 0.825 V | 7.16 at 0.850 V | 65.8 at 0.850 V | 9.6 |
| ss_hot | 87.0 at 0.000 V | 5.71 at 1.950 V | 67.7 at 1.875 V | 86.4 at 1.175 V | 5.41 at 1.150 V | 65.2 at 1.075 V | 16.3 |
| ff_cold | 92.1 at 0.000 V | 9.84 at 1.775 V | 75.2 at 0.990 V | 92.3 at 0.375 V | 8.80 at 0.975 V | 70.3 at 0.900 V | 8.0 |
| ff_hot | 84.9 at 0.000 V | 5.79 at 2.050 V | 69.4 at 1.950 V | 84.4 at 0.000 V | 5.51 at 1.250 V | 66.9 at 1.150 V | 16.8 |

The mismatch figures, from `make mc` on the committed sizing (trial 6553), seeds 1 to 40:

| corner | supply | samples | largest share | largest MC5 / IB | settled | failing seeds |
|---|---|---|---|---|---|---|
| tt | 3.3 V | 40 | 0.880 (seed 15) | 0.355 (seed 8) | 40 | none |
| tt | 2.5 V | 40 | 0.901 (seed 15) | 0.384 (seed 8) | 40 | none |
| tt_cold | 3.3 V | 40 | 0.891 (seed 15) | 0.371 (seed 8) | 40 | none |
| tt_cold | 2.5 V | 40 | 0.917 (seed 15) | 0.413 (seed 8) | 40 | none |
| tt_hot | 3.3 V | 40 | 0.867 (seed 15) | 0.335 (seed 8) | 40 | none |
| tt_hot | 2.5 V | 40 | 0.884 (seed 15) | 0.357 (seed 8) | 40 | none |
| ss_cold | 3.3 V | 40 | 0.892 (seed 15) | 0.373 (seed 8) | 40 | none |
| ss_cold | 2.5 V | 40 | 0.922 (seed 15) | 0.423 (seed 8) | 40 | none |
| ss_hot | 3.3 V | 40 | 0.869 (seed 15) | 0.337 (seed 8) | 40 | none |
| ss_hot | 2.5 V | 40 | 0.886 (seed 15) | 0.360 (seed 8) | 40 | none |
| ff_cold | 3.3 V | 40 | 0.889 (seed 15) | 0.368 (seed 8) | 40 | none |
| ff_cold | 2.5 V | 40 | 0.914 (seed 15) | 0.406 (seed 8) | 40 | none |
| ff_hot | 3.3 V | 40 | 0.866 (seed 15) | 0.333 (seed 8) | 40 | none |
| ff_hot | 2.5 V | 40 | 0.883 (seed 15) | 0.354 (seed 8) | 40 | none |

- No sample runs away. MC5 stays at 0.42 of IB or less (15.5 uA at most against IB of 35.3 uA or more at ss_cold and 2.5 V), and the switch takes at most 0.922 of the sink (seed 15, ss_cold, 2.5 V), against 0.876 on the nominal models (`make check-op`).
- Every buffer settles, within 0.016 mV peak to peak over the last 1 us, with its output from 1.9944 V to 2.0041 V.
- The switch share spreads by 2.21% (one sigma over the 40 samples) at ss_cold and 2.5 V, where the equations predict 2.50%. The run fails when the two part by more than a factor of 1.5.
- Over every sample and condition the servo's offset at 2.00 V and the buffer's agree within 0.051 mV, while the buffers' offsets spread from -4.1 to +5.6 mV.
- `make mc` took 2 min 38 s on 8 cores of this machine, and 7 min 48 s to 8 min 41 s on 2 cores in four runs of `.ci/run` (commits 2b11ee3 and d36176a, each pinned to two cores while the others ran). Loading the models takes about 5 s of the 7 to 12 s of a deck, which over the 120 decks is about 5 minutes of a run on 2 cores.

## Input-pair cells

| cell | ports | devices |
|---|---|---|
| `r2r_pair_n` | `inp inn dinp dinn tail vss` | two sides of `units` NMOS devices, p+ guard ring on `vss` |
| `r2r_pair_p` | `inp inn dinp dinn tail well vss` | two sides of `units` PMOS devices in an n-well on `well`, n+ ring on `well` inside a p+ ring on `vss` |

Each side is drawn as single-finger units in two rows, ABBA over BAAB, so both sides share one centroid. Each row ends in a dummy at both sides, tied to the pair's rail. The unit pitch is taken from the box of the unit that the kit's generator draws. A tap strip on the ring's net runs between the two rows, and the rings run the same distance below the lower row and above the upper one, so every row lies between two taps.

The upper row is the lower one turned by 180 degrees, with its gate contacts below the units, so both rows turn their gate buses towards the tap strip. The metal3 spines stand on both sides of the array: `dinp`, `inp` and `tail` on the left, `tail`, `inn` and `dinn` on the right, and every metal2 bus runs the whole width. The cell therefore maps onto itself under a half turn with the two sides exchanged, and each drain and each gate sees the same coupling as its partner. `make check-layout` runs `scripts/pair_coupling.py` on the drains and on the gates of every cell, and it fails a cell where a coupling differs from its partner's by more than 15% and 0.5 fF. In the built cells each pair of couplings agrees to 0.1 aF.

`scripts/check_layout.py` reads each built cell back from its GDS in KLayout and fails it where one of these does not hold:

- the rings close around every gate in li and metal1, with no stretch of ring tap longer than 2.0 um without licon and no stretch of ring li longer than 2.0 um without mcon (the built cells leave at most 1.10 um, at a corner)
- a tap strip of the ring's type and net lies between the two rows, covers the whole diffusion width of both rows, dummies included, and has licon along it
- each side has exactly the sizing's unit count of gates (`--units`, which `make check-layout` reads from `build/r2r_opamp/params.tcl`), both sides share one centroid, and a dummy stands one pitch outside the outermost gates at both ends of both rows
- no two labelled nets of the cell are one net

Magic's latch-up rules see a missing tap strip only in `r2r_pair_n` and the two largest cells, and a ring side without mcon in none, so the strip and the mcon are checked here (design review, K4). `scripts/pair_coupling.py` reads a capacitor to a floating shape, which Magic marks `$ **FLOATING`, like any other.

### Accepted sizes

| parameter | range | reason |
|---|---|---|
| `w` | 4 um to 24.39 um (nfet), 24.15 um (pfet), in 10 nm steps | four buses cross each unit; every diffusion within 14.5 um of a tap |
| `l` | 0.5 to 8 um, in 10 nm steps | the kit's shortest gate; the longest L of the device tables |
| `units` | 4 to 32, a multiple of 4 | ABBA over BAAB |
| `nf` | 1 | single-finger units |

The kit's generator draws a unit about its centre, so W and L must halve onto the 5 nm grid. At an odd number of 5 nm steps it rounds the unit, which then stops the draw (W) or loses source and drain contacts and fails LVS (L).

The largest width comes from the geometry. The tap centre lines lie 1.715 um from the unit box on the ring's side and 2.615 um on the strip's side, past the gate buses, which is W + 0.57 um tall for the nfet and W + 0.81 um for the pfet. The diffusion point farthest from both taps lies half that pitch away, less half the 0.29 um tap, and is kept 0.5 um inside the 15 um of Magic's LU.2 and LU.3. This is the plain distance rule. A one-off build of the nfet pair at W = 32 um, not committed, passed Magic's own LU checks, which therefore let through more than the bound allows. A sizing outside the range stops the build with a message naming the entry.

The four corners of the range are built as cells of their own from `layout/pair_range.toml` and go through `make check-layout` and `signoff run` with the design's cells. Their schematics are the design cells' schematics, annotated from the corner's entry.

| cell | W | L | units |
|---|---|---|---|
| `r2r_pair_n_min`, `r2r_pair_p_min` | 4 um | 0.5 um | 4 |
| `r2r_pair_n_max` | 24.39 um | 8 um | 32 |
| `r2r_pair_p_max` | 24.15 um | 8 um | 32 |
