# Probes of the loop bench

These probes look at the r2r_opamp input pairs at the starting sizes (NMOS 8 units and PMOS 12 units of W = 10 um, L = 2 um a side) before the loop bench exists. They answer two questions about that bench: where its fine common-mode steps must lie, and how long one step may take on 2 cores.

Every deck loads `libs.tech/combined/sky130.lib.spice` from `$PDK_ROOT` once, runs ngspice 45 in batch with `OMP_NUM_THREADS=1`, and gets a run folder of its own under `/tmp`. The numbers below were taken on a machine with `nproc` = 8, one ngspice process at a time unless stated.

## Hand-over band

`handover_band.sp` sweeps the common mode of both pairs from 0 V to VDD in 5 mV steps and reads the gm of one side of each pair through the kit's inner device (`@m.xmn1.msky130_fd_pr__nfet_g5v0d10v5[gm]`). The tails are fixed mirrors of W/L = 8/2 at 20 uA, the current one pair carries at a rail. The pair drains are held 0.4 V from the opposite rail, and the PMOS well is tied to its tail as the sizing file states. The band edges are the common-mode voltages at which a pair reaches 10, 50 and 90% of its full gm.

```
bash benches/probes/handover_band.sh
```

| corner | VDD | NMOS 10% | NMOS 50% | PMOS 50% | PMOS 10% |
|---|---|---|---|---|---|
| ff 125 C | 3.3 V | 0.537 V | 0.782 V | VDD - 0.948 V | VDD - 0.706 V |
| ff 125 C | 2.5 V | 0.535 V | 0.775 V | VDD - 0.946 V | VDD - 0.709 V |
| tt 27 C | 3.3 V | 0.717 V | 0.910 V | VDD - 1.138 V | VDD - 0.935 V |
| tt 27 C | 2.5 V | 0.716 V | 0.904 V | VDD - 1.136 V | VDD - 0.938 V |
| ss -40 C | 3.3 V | 0.848 V | 1.004 V | VDD - 1.304 V | VDD - 1.112 V |
| ss -40 C | 2.5 V | 0.846 V | 0.999 V | VDD - 1.289 V | VDD - 1.112 V |

The script also lays the loop-bench steps (VDD/20 coarse steps plus 25 mV fine steps, each counted once) over each band, and prints the widest gap between neighbouring steps that falls across the band from 10 to 90% of gm.

| corner | VDD | half-gm points in 0.8 V to VDD - 0.9 V | widest gap, NMOS / PMOS | half-gm points in 0.4 V to VDD - 0.6 V | widest gap, NMOS / PMOS |
|---|---|---|---|---|---|
| ff 125 C | 3.3 V | PMOS only | 165 / 165 mV | both | 25 / 25 mV |
| ff 125 C | 2.5 V | PMOS only | 125 / 125 mV | both | 25 / 25 mV |
| tt 27 C | 3.3 V | both | 140 / 25 mV | both | 25 / 25 mV |
| tt 27 C | 2.5 V | both | 125 / 25 mV | both | 25 / 25 mV |
| ss -40 C | 3.3 V | both | 25 / 25 mV | both | 25 / 25 mV |
| ss -40 C | 2.5 V | both | 25 / 25 mV | both | 25 / 25 mV |

With the plan's window the fine steps suit ss -40 C only. At ff 125 C the NMOS half-gm point lies below 0.8 V, and the PMOS band runs 0.19 V past VDD - 0.9 V. The NMOS band of tt 27 C also starts below the first fine step, with a gap of 140 mV (3.3 V) or 125 mV (2.5 V). With the window of 0.4 V to VDD - 0.6 V every band is stepped at 25 mV at all three corners and both supplies.

Two variants show how far the band moves with the set-up:

```
WELL=vdd bash benches/probes/handover_band.sh
ITAIL=5u bash benches/probes/handover_band.sh
```

- With the PMOS well on vdd, the PMOS points move 0.02 to 0.05 V towards mid-supply and the NMOS points do not change.
- With 5 uA tails (the mid-common-mode value) every band moves towards the rails. At ff 125 C the NMOS half-gm point is at 0.64 V and the PMOS one at VDD - 0.80 V, and the 10% edges are at 0.434 V and VDD - 0.621 V. The wider window still holds them, with 34 mV and 21 mV to spare. At tt 27 C and 2.5 V the NMOS half-gm point (0.797 V) already lies below 0.8 V.

At ss -40 C and 2.5 V both pairs are above half their full gm from 1.00 V to 1.21 V, so the band is an overlap, as the plan found. Its probe placed the half-gm points at 0.9 V and VDD - 1.25 V with a different set-up (one side of each pair at W/L = 40 and 60).

## Loop-bench step count

`loop_steps.sh` counts the steps of the loop bench for both fine windows. It takes 7 corners at both supplies, the mc bench at 40 samples on 2.5 V, the two faults that must fail a PM row (mn_half_width and rz_shorted_layout, each simulating its row at 7 corners on 3.3 V), and 2 steps for the prediction check that gm_ratio_inverted must fail. The faults input_device_open and poly_spacing_cut fail LVS and DRC and run no loop step.

```
bash benches/probes/loop_steps.sh
```

| | 0.8 V to VDD - 0.9 V | 0.4 V to VDD - 0.6 V |
|---|---|---|
| steps at 3.3 V | 84 | 111 |
| steps at 2.5 V | 48 | 70 |
| 7 corners, both supplies | 924 | 1,267 |
| mc, 40 samples at 2.5 V | 1,920 | 2,800 |
| faults | 1,178 | 1,556 |
| total | 4,022 | 5,623 |
| minutes at 2 s a step on 2 cores | 67.0 | 93.7 |
| limit per step, whole 35 min of sign-off | 1.04 s | 0.75 s |
| limit per step, 10 min kept for other runs | 0.75 s | 0.53 s |

The budget table of the plan counts about 1,400 steps, so the 2 s per step that it allows cannot hold. With the wider window a step on the extracted netlist may take 0.75 s if the loop steps get the whole sign-off budget, or 0.53 s if 10 minutes are kept for DRC, LVS, extraction and the other benches. The 10 minutes are an allowance, not a measured figure. If both PM faults are written against the 2.5 V row instead (`PM_FAULT_VDD=2.5`), the totals are 3,518 and 5,049 and the limits with 10 minutes kept are 0.85 s and 0.59 s.

## Cost of one step

`ac_step_time.sp` builds a small circuit from both pairs (resistor loads and a summing node with 10 pF) and runs one AC analysis per common-mode step. The loop in its control block moves the common mode with `alter`, so all steps share one model load. The script runs the deck with no step, with 21 steps and with 201 steps in one process, and then once per step for the same 21 steps. Each is repeated 3 times and the median is given.

```
bash benches/probes/ac_step_time.sh
```

| run | wall time |
|---|---|
| model load alone | 6.19 s |
| 21 steps, one process | 6.03 s |
| 201 steps, one process, 10 points a decade | 6.42 s, about 1.1 ms a step |
| 201 steps, one process, 100 points a decade | 7.67 s, about 7.3 ms a step |
| 21 steps, one process a step | 127.3 s, 6.06 s a step |

The model load costs about 6 s, so a loop bench that starts ngspice for every step spends 8 times the 0.75 s limit on loading alone. On this small circuit the AC solutions are lost in the spread of the load time (5.9 to 6.5 s), and one process for all 21 steps runs 21 times faster than one process a step. The loop bench must therefore step the common mode inside one run, which signoff allows because a run keeps its sample across `alterparam` and `reset`.

## What was run and what was not

- Run: the three scripts above, with the commands given, and the two variants of the hand-over probe. One-off checks, run once outside these scripts and not committed, showed that `m=8` on the kit subcircuit gives 8 times the drain current and gm of one device, and that `mult` alone does not.
- Not run: the corners tt_cold, tt_hot, ss_hot and ff_cold. The tails were held fixed, so the constant-gm control and its triode tails are not in these numbers.
- Not run: any loop bench, because none exists yet. The step times above are for a small circuit of the pairs, not for the extracted netlist of the block, and were taken on 8 cores with one thread per run, not on a 2-core CI machine.
- These decks leave ngspice at its default of two OpenMP threads for BSIM4, which OMP_NUM_THREADS does not change (row T3 of the design review). Their figures were taken one process at a time and were not taken again with `.option num_threads=1`.
- The fault count assumes that a fault written against a spec row simulates that row alone at every corner, as signoff states.
