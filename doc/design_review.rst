Design review of r2r_opamp
==========================

r2r_opamp is a rail-to-rail op-amp on the SKY130 thick-oxide devices, with complementary input pairs under square-root constant-gm control, cascode summing mirrors and a Monticelli class-AB output stage with RC Miller compensation. It runs from 3.3 V and must still meet its rows on a 2.5 V rail.

The input pairs are the first cells with a layout. The generators of r2r_pair_n and r2r_pair_p draw each pair as two rows of unit devices inside guard rings, with a dummy at each row end. The drain, gate and tail buses cross each row on metal2 and meet metal3 spines beside the array. The unit size and count come from the sizing file.

Findings
--------

Every finding gives the case that fails, its severity, the fix now in the design and the test or run that covers it. A test still to come is named by its row key in the pending list of signoff. We collected the findings as follows:

- R1 to R10 are the findings of Design review of the plan, one section each.
- S1 and S2 are cases 1 and 2 of Cases from a second review of the plan. The probes in Probes of the loop bench showed both to hold for the plan.
- C1 to C5 came from a review of the later changes (the wider step window, the step-time limit and the input-pair cells).
- T1 to T3 were found while the device tables were built.
- K1 to K3 were found on the built input-pair cells and are listed in Design review of the plan, section Later findings.
- F1 to F6 came from one fresh review of the device tables and of the reworked pair cells, with probes against direct ngspice sweeps and size changes run through DRC and LVS.
- M1 to M4 came from one fresh review of the circuit that the sizing equations assume, with ngspice operating points of the square-root loop and of the class-AB stage, and a nodal model of the output stage. M6 to M10 came from a second fresh review of the summing circuit and control loop as changed for M1 and M3, with ngspice operating points of the loop and of side 1.
- M5 was found by the search and by two smaller searches over the class-AB loops alone. M11 was found by the first ngspice operating point of the drawn class-AB cell.
- P1 was found by the first run of ``make check-prediction``.
- R17 is a finding of Design review of the plan, section Findings on the block at transistor level, first shown on the committed sizing by ``make mc``. G1 to G5 came from one fresh review of the change for R17, with a full search, mismatch runs at all fourteen conditions, supply ramps and sags at ss -40 C and sweeps of the tables' devices at ff.
- T4 to T6 and K4 came from a review of the project's own checks on the commit that closed the block at transistor level, and are listed in Design review of the plan, section Findings on the block at transistor level. Each case was run on a copy that carried the fault.
- T7 is the same review's finding on the search. T8 to T15 came from one fresh review of the stored search and the evaluation in arrays, which ran 240 trials of the committed study through the evaluation of the commit before and the new one, and stopped, killed, cut and edited small searches of 16 to 64 trials.
- L1 to L7 came from one fresh review of the loop bench and the prediction check, with ngspice runs of the bench at 40 points a decade, a Tian probe of the unity buffer at three steps, load sweeps of 5 to 40 pF through the pole fit and fits of 12 to 32 poles.
- B1 to B9 came from one fresh review of the whole block as first drawn (the bias cell, the v_extra resistor, the top and the headroom rule), with ngspice DC sweeps at every corner and supply, AC loop gains, transients and operating points from several starting guesses, and from the first runs of the operating-point and start-up benches. B10 came from the ngspice AC loop gain of the gate nodes that followed B1. B11 to B17 came from a second fresh review of the block as changed for B1 to B10, with ngspice loop gains, step transients and DC sweeps of the new sizing at tt, ss -40 C and ff 125 C on both supplies.
- E1 came from ngspice AC runs of the unity buffer with 1 V AC on vdd at every corner and supply, on trial 6553.

.. list-table::
   :header-rows: 1
   :widths: 5 25 15 30 25

   * - id
     - case
     - severity
     - fix
     - covering test or run
   * - R1
     - Class-AB loop stacks at L = 0.5 um against output devices at 1 um idle the output pair near 5 uA instead of 80 uA.
     - blocks pm and ugf rows
     - Every device of one loop is 2, 1 or n copies of one unit at one L.
     - The sizing draws every loop as 2, 1 or 2n units of one device at one L, held by the monticelli_2x invariant (``tests/test_invariants.py``). The search predicts the current of the output pair from the loops on the tables at every step, corner and supply, and weighs a miss past 25% of n x IB in its cost (M5, ``design/r2r_opamp/report.md``). ngspice operating points of Mn and Mp at every step, corner and supply (``make check-op``).
   * - R2
     - The output pole is predicted without the gate-node capacitance C1, about twice too high, and the confirmation bench with open Miller branches measures another pole.
     - breaks the 25% prediction, then pm rows
     - p2 with C1 from the tables, the Rz C1 pole in the PM equation, and p2 measured by .pz on the compensated amplifier.
     - p2 with C1 against a hand calculation from the lookup at tt, 3.3 V and mid-supply, within 10% and 15% or more under gm,out / (2 pi C2) (``tests/test_r2r.py``). Predicted GBW and p2 against ngspice within 25% at tt, 3.3 V, mid-supply and the VDD step (``make check-prediction`` in CI, its limits in ``tests/test_confirm.py``, and the gm_ratio_inverted fault in ``signoff run``). ngspice's .pz fails on the block (P1), so p2 comes from a pole fit of the loop gain, which ``tests/test_poles.py`` holds to .pz on a linear Miller circuit.
   * - R3
     - At 2.5 uA a device the pairs sit in weak inversion, so Gm nearly doubles when one tail takes 20 uA and PM falls to about 37 degrees at the rail steps.
     - blocks pm rows at the rail steps, degrades gbw_spread
     - Every figure is evaluated at every loop-bench step in each input-stage mode, UGF at the lowest Gm and PM at the highest, and the search trades inversion level against the 2.5 V overlap.
     - The search judges gain, UGF and PM at every step of the loop bench's list in each mode, the least value over the steps at every corner and supply (``tests/test_r2r.py`` holds the step list, ``design/r2r_opamp/report.md`` the figures per step at tt). Loop bench at every corner on both supplies in ``signoff run`` (``benches/loop.sch``, read by ``tetra_sizer/loop.py``; ``tests/test_loop.py``, and ``tests/test_loop_bench.py`` against an open-loop run). PM misses at the rail steps and gbw_spread misses, both listed in ``signoff/pending``.
   * - R4
     - A summing mirror at L = 1 um and gm/ID of 10 adds about 7 mV of input-referred offset.
     - blocks offset_sigma_2v5
     - Mirror terms are weighted by gm,mirror / Gm, and the mirrors run at gm/ID of 5 or less and L of 4 to 8 um with their pole in the PM equation.
     - The predicted sigma against a hand Pelgrom sum with the mirror terms weighted by gm,mirror / Gm (``tests/test_r2r.py``). Predicted sigma against ``make mc500`` (to come, tetra:bench:mc_500).
   * - R5
     - A design at 1.9 mV sigma reads above 2 mV in about 30% of 40-sample sets.
     - blocks offset_sigma_2v5
     - The design target is a predicted sigma of 1.69 mV or less. The 2 mV limit is unchanged.
     - The search holds the predicted sigma to the spec file's ``offset_target_mv`` of 1.69 mV, and the report states both limits. ``make mc500`` at 1.69 mV or less, and the 40-sample offset row in CI (to come, tetra:bench:mc_500 and tetra:bench:offset).
   * - R6
     - In the two-instance offset bench each instance draws its own mismatch, and the open-loop copy rails in about 89% of samples.
     - blocks offset_sigma_2v5
     - Mismatch runs hold one instance in unity feedback and read vos_mv = v(out) - v(inp). The two-instance set-up serves nominal checks only.
     - ``make mc500`` with no lost sample (to come, tetra:bench:offset and tetra:bench:mc_500).
   * - R7
     - A cascode bias at a quarter of the mirror W/L leaves the mirror devices 9 to 71 mV into triode.
     - breaks the headroom invariant
     - The bias device is sized from the tables for VDS = VDSAT + 150 mV with body effect, about a tenth of the mirror W/L.
     - The bias diode is sized from the tables in the tool, and the headroom invariant of the tool covers every summing device at every step, corner and supply in each trial (``tests/test_invariants.py``). The same invariant on the schematic's operating point at every step, corner and supply (``make check-op``).
   * - R8
     - At 2.5 V and ss -40 C both input tails could starve over a band of about 210 mV with a single loop-bench step in it.
     - risk to ugf_2v5 and gain_2v5 in the hand-over band
     - The tool models the band with triode tails and the loop bench adds 25 mV steps there. The NMOS pair moves to nfet_05v0_nvt only if no g5v0d10v5 sizing holds UGF and gain.
     - Hand-over probe at the starting sizes, both pairs above half gm from 1.00 V to 1.21 V (exists, Probes of the loop bench, section Hand-over band). The tool solves both tails with their drain voltage at every step, so a tail in triode delivers less, and it names the band's steps in the report. Loop bench at ss_cold and 2.5 V, ugf_mhz and gain_db at every step (``signoff run``, both met on the schematic).
   * - R9
     - The upper PMOS stack diode in the vdd well leaves the IB sink 61 mV at 2.5 V and ss -40 C.
     - blocks the 2.5 V rows at ss -40 C
     - That diode and the floating PMOS sit in n-wells tied to their own sources, which leaves 310 mV.
     - The tool's headroom invariant on the IB sink at every corner and supply, with both PMOS stack diodes at VSB = 0 (``tetra_sizer/topologies/r2r.py``, the invariant's tests in ``tests/test_invariants.py``). On the schematic at every step, corner and supply (``make check-op``).
   * - R10
     - The 2-core CI budget rests on an assumed time per loop step that no run has measured.
     - CI over 60 minutes
     - The first loop-bench run on the extracted netlist measures the time of one step. Bench cost is cut first, never a row or a corner.
     - Wall time of each CI step and nproc printed by ``.ci/run`` (exists). One loop-bench step takes 0.22 s on the schematic (a tt run at 3.3 V on one thread: 24.8 s for 111 steps against 0.6 s for one). Time per step on the extracted netlist (to come with the block's layout, tetra:cell:r2r_opamp).
   * - R11
     - At tt and 10 uA a side the NMOS pair of 8 units of 10/2 um gives 195 uS at VSB = 2.1 V, and the PMOS pair of 12 units 149 uS, and 32 PMOS units still only 175 uS.
     - blocks gbw_spread, tightens pm at the top steps
     - The tool solves each pair at its own body bias at every step and weighs, in the search's cost, any miss of the NMOS pair alone at the VDD step against the PMOS pair alone at the 0 V step past the spec file's ``pair_balance`` (10%) at tt on both supplies, with the NMOS length, width and units as levers as well as the PMOS ones. It is weighed, not required, because the NMOS pair's body bias at the VDD step is 0.8 V higher on 3.3 V than on 2.5 V, and the best trial of a search that required it still missed by 17% on one supply.
     - Both sides of the balance limit, and a table whose NMOS curves are moved one VSB step up raising the NMOS pair's gm at the VDD step (``tests/test_r2r.py``).
   * - R17
     - Under mismatch at ss -40 C and 2.5 V the switch took the whole sink in 5 of 40 samples, so MC5 ran away.
     - serious
     - MC1 on the tail's reference diode, and the switch held 4.5 sigmas under the sink.
     - ``make mc``, ``make check-op``.
   * - S1
     - At ff 125 C the NMOS half-gm point falls at 0.78 V, below the fine steps that start at 0.8 V, and the PMOS band runs 0.19 V past their end at VDD - 0.9 V. Gaps of 165 mV (3.3 V) and 125 mV (2.5 V) are left across both bands, where a UGF or PM dip passes unseen.
     - UGF or PM limit broken between steps while every row passes
     - Fine steps of 25 mV from 0.4 V to VDD - 0.6 V at every corner and supply, in both the loop bench and the search.
     - Hand-over probe at ff 125 C, tt 27 C and ss -40 C on both supplies (exists, Probes of the loop bench, section Hand-over band). Step list of the search (``tests/test_r2r.py``), and the loop bench's post script, which fails a run whose steps differ from it (``tetra_sizer/loop.py``, every run of ``signoff run``).
   * - S2
     - The budget counts about 1,400 loop steps, but the benches make 4,022 with the plan's window and 5,623 with the S1 window, faults included. At 2 s a step the loop steps alone take 67 to 94 minutes on 2 cores.
     - CI over 60 minutes
     - The limit per step on the extracted netlist is 0.75 s (0.53 s with 10 minutes kept for the other runs), met with one model load per run and few AC points.
     - Step count and single-load timing probe (exists, Probes of the loop bench, sections Loop-bench step count and Cost of one step). Loop bench with one model load per run and 10 AC points a decade, 0.22 s a step on the schematic. Time per step on the extracted netlist held to the limit (to come with the block's layout, tetra:cell:r2r_opamp).
   * - C1
     - One AC sweep of the extracted pair cells alone took 148 ms at 10 points a decade and 500 to 560 ms at 100, against 1 to 7 ms for the schematic. A Middlebrook step needs two sweeps and the whole block has more units, so 0.53 s a step may not hold.
     - CI over 60 minutes
     - The loop bench uses 10 AC points a decade over a shortened range, set from this measurement.
     - Single-step probe on the extracted pair netlists. It was run once from a temporary folder and was not committed, so it can't be repeated from the repository. Time per step on the extracted block (to come with the block's layout, tetra:cell:r2r_opamp).
   * - C2
     - Every supply setting, mismatch sample and fault of the loop bench is an ngspice run of its own with a model load of about 6.2 s. About 150 runs take 7.8 minutes on 2 cores, most of the 10 minutes kept for other work.
     - CI over 60 minutes
     - The budget is counted as runs times the load plus steps times the step time.
     - Step and run count of the loop bench: 14 runs and 1,267 steps in ``signoff run``.
   * - C3
     - With 20 uA in the NMOS tail the tail node rises to 1.84 to 2.03 V at VCM = 3.3 V, past the table's highest VSB of 1.6 V, at the steps where PM is taken.
     - wrong figures at the top steps
     - The VSB grid reaches 2.4 V and a lookup outside the table is an error.
     - Lookup at VSB = 2.0 V and 2.4 V on a committed table excerpt, and just past 2.4 V as an error (exists, ``tests/test_lookup.py``).
   * - C4
     - Both rows had the same bus order, so dinp coupled 14.8 fF to the tail against 8.5 fF for dinn in r2r_pair_n (21.0 against 13.0 fF in r2r_pair_p). That limits CMRR at high frequency.
     - minor
     - The upper row swaps the drain buses and the gate buses, and the metal3 spines run dinp, inp, tail, inn, dinn. The tail couplings are now 10.84 and 11.10 fF (n) and 16.16 and 16.43 fF (p), equal to the figures of the signoff extraction.
     - ``scripts/pair_coupling.py`` in ``make check-layout`` on both cells, with its tests (exists).
   * - C5
     - Most of the 111 steps at 3.3 V lie in the fine window, so a plain mean over all steps pulls gbw_spread towards mid-range.
     - minor
     - gbw_spread is taken over the VDD/20 steps only.
     - gbw_spread over the VDD/20 steps only (``tetra_sizer/loop.py``, ``tests/test_loop.py``), printed by the loop bench in ``signoff run``.
   * - T1
     - The tables hold devices of W = 10 um. The nfet gds per width of the kit is 18.6% lower at 14 um and 19.8% higher at 7.5 um, inside the same model bin, and 45% lower at 5 um. ID and gm stay within 2.7% from 7.5 to 20 um, and the pfet within 2% inside the bin.
     - wrong gm/gds, so wrong DC gain, for any unit width other than 10 um
     - None in the tables. The sizing draws every device as units of the table's width, or characterises the unit widths it uses.
     - Second simulation at 14 um with the nfet gds a listed miss (exists, ``tests/test_tables.py``). Width probe (exists, ``benches/probes/width_scaling.py``). Unit widths of the sizing (to come, tetra:tool:sizing).
   * - T2
     - A ``set rndseed`` in ``.spiceinit`` leaves the mismatch draws of ngspice 45 random, because ngspice seeds again after reading that file. Two runs of the Pelgrom deck seeded that way gave different sigmas (run once while the tables were built, not committed).
     - fixed-seed mismatch runs that are not repeatable
     - The seed is set by ``.option seed`` in the deck itself.
     - Two Pelgrom runs giving the same results file byte for byte (exists, ``tests/test_pelgrom.py``). The offset and mc benches (to come, tetra:bench:offset and tetra:bench:mc_40).
   * - T3
     - ngspice 45 runs BSIM4 on two OpenMP threads unless the deck sets ``.option num_threads``, and it ignores OMP_NUM_THREADS. Two table runs sharing two cores spun against each other and took 254 s each instead of 6 s, which put ``make tables`` far past its 3-minute budget on 2 cores.
     - CI over 60 minutes on 2 cores
     - ``tetra_sizer.spice`` puts ``.option num_threads=1`` after the title line of every deck it runs. The bench decks that signoff runs must carry the same line.
     - Written deck checked (exists, ``tests/test_spice.py``). The 2-core CI run of this change. The loop bench's deck in every run of ``signoff run``.
   * - K1
     - r2r_pair_n with the 76 licon and 72 mcon of its right ring side removed, and its li and metal1 cut there, passes ``scripts/check_layout.py``, which reads only the tap diffusion. DRC and LVS pass as well, because Magic's LU.2 is met by the contacted sides within 15 um.
     - ring not checked as drawn
     - ``scripts/check_layout.py`` checks that the li and the metal1 of the ring net close around every gate, and that no stretch of ring tap longer than 2.0 um lacks licon. The kit's ring has a licon every 0.34 um, and the built cells' longest stretch is 0.84 to 1.10 um, at a corner.
     - Synthetic layouts with one ring side uncontacted and its li and metal1 cut, with li or metal1 cut alone, and with licon gaps of 1.995, 2.000 and 2.005 um (``tests/test_check_layout.py``). The same cut made in copies of the built cells fails, in a run not committed.
   * - K2
     - r2r_pair_n with all four dummy columns removed passes ``scripts/check_layout.py``, DRC and LVS, because LVS drops shorted dummies.
     - matching rule not checked
     - ``scripts/check_layout.py`` finds a gate on the rail net one pitch outside the outermost active gates at both ends of both rows.
     - Synthetic layouts with no dummies, with the dummies of one row end missing, and with a dummy moved out by L less 5 nm and by L (``tests/test_check_layout.py``). The four dummy columns deleted from copies of the built cells fail, in a run not committed.
   * - K3
     - At L = 2 um with 8 and 12 units the generator accepted W from 4 to 100 um, but from W = 12 um both cells fail Magic's LU.2 and LU.3 (diffusion more than 15 um from a tap). At W = 10 um, L = 0.5 um and 4 units the drain couplings to vss differ by 21% (4.79 against 5.82 fF), past the 15% limit of ``scripts/pair_coupling.py``.
     - a sizing from the search can't be signed off, and the drain coupling is unequal at small sizes
     - The pair generator draws a tap strip between the two rows, so each row lies between two taps, and derives the largest unit width from the 15 um latch-up distance less 0.5 um (24.39 um for the nfet, 24.15 um for the pfet). L runs from 0.5 to 8 um, the range of the device tables, and the unit count from 4 to 32. The spines are mirrored on both sides of the array, with dinp and dinn outermost at equal distance from the ring, every bus runs the whole width, and the upper row is the lower one turned by 180 degrees (F6). The four corners of this range (W = 4 um, L = 0.5 um, 4 units, and the largest W at L = 8 um with 32 units, for each device) are built as cells of their own.
     - The corner cells in the signoff configuration (DRC, LVS and extraction pass) and in ``make check-layout``, where every drain couples to vss within 0.01 fF of the other (4.79 fF at the nfet's small corner). Both sides of each generator bound, and the two sizes above rebuilt and extracted, in ``tests/test_layout_build.py``.
   * - F1
     - A unit width of an odd number of 5 nm steps passed the generator's check and then stopped the draw (W = 4.005 um nfet, 7.335 um pfet), because the kit's generator draws the unit about its centre and rounds it.
     - a sizing inside the accepted range can't be built
     - W and L are accepted on a 10 nm grid only.
     - Both sides of the grid rule for W and L of both devices (``tests/test_layout_build.py``).
   * - F2
     - An L of an odd number of 5 nm steps drew and passed DRC and the layout check, but the kit drew L = 0.56 um for 0.555 um and 6 of 16 units lost a source or drain contact, so LVS failed.
     - a sizing inside the accepted range can't be signed off
     - As F1.
     - As F1.
   * - F3
     - Between the VDS grid points the lookup's gm/gds read 8 to 26% low (nfet L = 4 um, VDS = 0.5 V, gm/ID = 5: -25.7%), where mirrors, cascodes and pairs sit.
     - predicted gain and summing-node resistance low, unseen by the 25% check
     - The VDS grid is dense from 0.1 to 1.2 V, and the lookup joins VDS curves by a monotone cubic over two grid values on each side.
     - Direct sweeps at VDS = 0.7, 0.9 and 1.4 V within 5% (``tests/test_lookup_accuracy.py``).
   * - F4
     - Near the weak-inversion plateau and between grid L, ID/W read 16 to 34% low (pfet L = 1.2 um, gm/ID = 21.6: -33.7%). The grid L values were the upper ends of the kit's L bins, so an L between them mixed two bins, and a fixed gm/ID near the plateau meant different inversion levels on the two curves.
     - pair widths 20 to 50% too wide
     - The grid holds both ends of every L bin, and the lookup interpolates only inside a bin, at one inversion level (the same share of each curve's highest gm/ID), by a monotone cubic in log L.
     - Direct sweeps at L = 0.7, 1.2, 2.5 and 3.5 um within 5%, with one listed miss within 0.2 /V of the nfet's plateau at L = 0.7 um and VDS = 2 V (``tests/test_lookup_accuracy.py``).
   * - F5
     - The gate capacitances per width were interpolated linearly against log L and read 5.0 to 5.6% high at L = 3 and 6 um.
     - C1, p2 and fT slightly high
     - They are interpolated on a log scale, as they go nearly as L.
     - Direct sweeps at L = 3.5 and 7 um within 1% (``tests/test_lookup_accuracy.py``).
   * - F6
     - The gates coupled unequally while the drains matched (committed r2r_pair_p: inp to vss 2.08 fF against inn to vss 0.43 fF), because the space above the two rows differed, and only the drains were checked.
     - tail and substrate disturbances reach the inputs unequally at high frequency
     - The upper row is the lower one turned by 180 degrees, gate buses towards the tap strip, so the cell maps onto itself with A and B exchanged. Both couplings are checked.
     - ``scripts/pair_coupling.py`` on the drains and on the gates of every cell in ``make check-layout``, each pair of couplings equal to 0.1 aF in the built cells.
   * - M1
     - In the square-root loop the NMOS tail runs away once the switch current reaches the 4 Iref sink. An ngspice operating point of the loop at tt and 3.3 V gave an NMOS tail of 21 uA at a switch current of 20.0 uA, 214 uA at 20.2 uA and 587 uA at 20.4 uA, while the model, which held the loop device at a floor current, gave a finite tail. At the starting sizes the switch reached 0.97 to 0.98 of the sink, inside about 3 sigma of the mismatch between the PMOS tail and the sink.
     - mc_yield_2v5, and the ib_over_tail invariant
     - The PMOS tail is sized at ``tail_ratio`` (0.6 to 0.95) of 4 Iref, and every trial must keep the switch current under 0.90 of the sink at every step, corner and supply (``switch_share_max``).
     - Both sides of the switch-share limit (``tests/test_r2r.py``). A Monte Carlo run of the loop at the VDD step (to come, tetra:bench:mc_40).
   * - M2
     - At the VDD step the NMOS tail reaches only (2 sqrt(Iref) - sqrt(4 Iref - Isw))^2, about half of 4 Iref at the starting sizes (9.8 uA, ngspice 10.0 uA), so the NMOS pair alone gives 95 to 101 uS against 154 uS for the PMOS pair alone, and gbw_spread reads 31 to 33%.
     - gbw_spread, and PM at the top steps
     - The pair balance is taken with the tail current that the loop delivers at the VDD step, so the search sizes the NMOS pair for it.
     - As R11.
   * - M3
     - With both summing mirrors taking their input on side 1 through a floating current source, the source had -196 mV to work with at ss -40 C and 2.5 V (mirrors at gm/ID of 5), and a copy of the floating pair on the class-AB stacks carried 0.02 uA instead of 30 uA.
     - every 2.5 V row
     - The NMOS side below is a pair of cascoded current sources at IB, not a mirror. Side 1 carries a copy of the floating pair as a level shifter under the PMOS mirror's input. A half copy of the loop's switch-current device sinks at each source, which gives back what the PMOS pair takes, so the floating pair keeps IB less half the PMOS tail's error at every step. The cascode headroom on side 1 is part of the invariant.
     - The floating pair's current within 5% of IB over the steps at tt and 3.3 V (``tests/test_r2r.py``). The schematic's operating point at every step, corner and supply (``make check-op``). A second fresh review of this change gave M6 to M10.
   * - M4
     - The nulling pole was taken as 1/(2 pi Rz C1), while the two branches in parallel act as Rz/2 in series with Cc, and Cgd of Mn and Mp was counted in both C1 and Cc. Against a nodal model the predicted PM was 7 to 15 degrees low.
     - search spends Cc and current, PM predicted about 10 degrees low
     - The pole is 1/(2 pi (Rz/2) C1), and C1 takes Cgg less Cgd of the output devices.
     - p2 against the hand calculation with C1 from Cgg less Cgd (``tests/test_r2r.py``). PM against ngspice: the loop bench in ``signoff run``, with the pm rows pending.
   * - M5
     - The output pair's current stays within 25% of n x IB at every corner and supply only with long loops, while the IB sink under the PMOS stack keeps 100 mV of headroom at ss -40 C and 2.5 V only with short or very wide ones. The plan's own probe of loops at L = 0.5 um gave 79 to 137 uA for 80 uA. With the equations as they stood before M11, the least miss found over the class-AB loops alone with the headroom met was 27.4% (NMOS loop at 1 um, PMOS loop at 0.8 um), and 22% with one L for both loops and 93 mV of headroom. With the mended equations the sizing of ``make size`` misses by 48% at ff_hot and 3.3 V, and ngspice puts the drawn cell alone at -21% to +42%.
     - the output_n_ib invariant, and with it R1
     - None in the circuit yet. The search weighs the miss in its cost, keeps every other invariant and row as a constraint, and the report states the predicted current at every corner and supply. tetra:invariant:output_n_ib stays pending with the predicted figure until the schematic's operating point decides it.
     - The search of ``make size`` and its report (``design/r2r_opamp/report.md``). The operating-point bench of the schematic (``make check-op``).
   * - M6
     - The Iref source that feeds the square-root loop's stack of two NMOS diodes had 89 mV at ss -40 C and 2.5 V (stack top 2.41 V in ngspice), and the 4 Iref sink fell to 16.6 to 17.2 uA, so the switch reached 0.92 to 0.95 of it.
     - switch_share, mc_yield_2v5
     - The Iref source is a group of its own, and its headroom is part of the invariant at every corner and supply.
     - The headroom invariant's tests (``tests/test_invariants.py``). The operating-point bench of the schematic (``make check-op``).
   * - M7
     - The diode of the switch-current copy had the width of each half-copy sink, so each sink took the whole copy, and the floating pair would carry 40 uA at the 0 V step and 31.5 uA at VDD for IB = 30 uA.
     - output_n_ib
     - The diode is a group of its own (``copy_diode_n``) of twice a sink's units.
     - The floating pair's current within 5% of IB over the steps (``tests/test_r2r.py``), with the sizes read back from the written sizing (``tests/test_sizing_file.py``).
   * - M8
     - The PMOS half of the side-1 level shifter carried 1.5 to 13 nA in ngspice, because its VSG is twice the stack's less the mirror's. The NMOS half carried the whole floating current at twice its density, and the side-1 bottom cascode went into triode at ss 125 C, 2.5 V.
     - the headroom invariant on the 2.5 V rows
     - Side 1 carries an NMOS shifter of two floating units and no PMOS.
     - The side-1 cascode in the headroom invariant at every step, corner and supply (``tetra_sizer/topologies/r2r.py``).
   * - M9
     - The DC gain left out the gds of the half-copy sink at the bottom folding node, 1.67 uS against 4.78 uS of the source at tt and 3.3 V, so the gain read up to 1.9 dB high.
     - gain_3v3, gain_2v5 predicted high
     - The sink's gds is added at the bottom folding node.
     - The gain rows in the search, and the loop bench in ``signoff run`` (met on the schematic).
   * - M10
     - The loop's third device now has the copy's PMOS diode on its drain, with 28 mV above VDSAT at ss -40 C and 2.5 V, while the solve took its VDS as VDD - V(X).
     - minor
     - The solve takes the diode's VSG off the drain, and the device is part of the headroom invariant.
     - As M6.
   * - M11
     - The equations took the class-AB stacks at exactly IB and M5 and M6 at half the floating current each, with the output pair at the geometric mean of what each loop set. The drawn cell at the sizing of that time (trial 2955) settled in ngspice at 36 to 232 uA against a prediction of 76 to 130 uA (a factor of 2.1 high at ss -40 C and 2.5 V): its IB source and sink at L = 0.5 um gave 11 and 20% more than IB at their own VDS, and the floating current split unequally so that Mn and Mp carried the same current.
     - output_n_ib, iq_3v3, and p2 and PM through gm,out
     - The stacks carry what the IB source and sink give at their own VDS, mirrored from diodes of their own size at IB, and the equations find the split of the floating current at which Mn and Mp carry the same current. The summing current sources are taken at their design VDS in the same way. The search was run again on the mended equations.
     - The output pair's current of the drawn cell in ngspice against the equations within 12% at tt, ss_cold and ff_hot on both supplies (``tests/test_class_ab.py``), and at all seven corners by ``benches/probes/class_ab_current.py``.
   * - B1
     - The buffer oscillated. The equations took the loop gain as a product of first-order factors, which holds only while the nulling zero sits near p2. At trial 2852 (Rz = 59 kOhm) the zero fell at 1.1 MHz, a decade under the crossover, so the loop gain stayed near Gm Rz/2 up to 10 MHz: ngspice gave a unity gain at 25.1 MHz with -42 degrees at tt, 3.3 V (the equations 12.3 MHz and 81 degrees), and the start-up transient swung the output from 1.1 to 2.5 V at all 14 conditions.
     - serious
     - The loop gain is solved from the nodal equations of the two output gates and the output, with each Miller branch, the floating pair between the gates, the folding-node poles, the mirror pole and the drain-gate transcapacitance of the pairs and the mirror (B10). The phase margin rows are searched 3 degrees above their limits. The search was run again.
     - The start-up bench at every corner and supply (``make startup``). The loop gain against ngspice (the loop bench in ``signoff run``, and ``make check-prediction``).
   * - B2
     - ngspice drops the temperature coefficients of res_xhigh_po (the kit writes its body as a behavioural resistor with tc1 = -1.47e-3 and tc2 = 2.7e-6): the shift resistor read 46.7 kOhm at -40, 27 and 125 C. In silicon v_extra and Rz fall by 12% at 125 C and rise by 11% at -40 C, A sweep at ff 125 C and 3.3 V with the shift resistor scaled to 0.784 of its value left the PMOS tail 77 mV above VDSAT at the top steps, and 35 to 38 mV at 0.667 (the low end of a 15% spread besides).
     - serious
     - The equations scale v_extra and Rz by the kit's coefficients at each corner's temperature. The process spread of the resistor is not in the specification's corners and is not covered.
     - The search's headroom invariant at every corner with the scaled resistors (``design/r2r_opamp/report.md``). No ngspice run can show it while ngspice drops the coefficients.
   * - B3
     - The Iref source of the square-root stack sat at 0.22 V VSD at ss -40 C and 2.5 V and gave 7.20 uA (-4%), so the switch reached 0.907 of the real 4 Iref sink, over the 0.90 limit, while the equations gave 0.872. The copies into the bias cell missed by up to 5.5%.
     - serious
     - The equations take the stack's Iref source and the summing sources' reference at their own VSD, mirrored from diodes of their density, as M11 does for IB.
     - The search's switch_share check at every corner and supply, with the sink at the VDS of node x. ``make check-op`` holds the schematic's share to 0.90: on trial 6553 it reaches 0.876 at ss -40 C and 2.5 V against 0.881 in the equations. ``make mc`` runs the loop under mismatch (R17).
   * - B4
     - The PMOS cascode bias diode of 1 x 1 um sat 49 mV under the tables' VSG in ngspice at tt, so the summing mirror held 59 to 91 mV above VDSAT against 150 mV designed.
     - serious
     - The bias diodes take the shortest L that makes them 3 um wide or more (a 4 x 4 um diode came within 6 mV), and the mirror's margin above VDSAT is a search variable.
     - The headroom invariant on the schematic (``make check-op``).
   * - B5
     - The IB sink under the PMOS stack held 98 mV at ss -40 C and 2.5 V against 101 mV predicted.
     - minor
     - The search holds every headroom at 105 mV, above the invariant's 100 mV.
     - As B4.
   * - B6
     - The side-1 level shifter held 5 mV above VDSAT at ss -40 C and 2.5 V. In strong inversion its VDS - VDSAT is about V(mirror) - V(stack) + VT whatever its size, so a grid of its gm/ID and L found at most 50 mV.
     - minor (its cascode kept 565 mV and the offset moved by 0.05 mV)
     - The shifter is gone: the side-1 NMOS cascode ends on the mirror's gate, as the PMOS one does. The cascodes' output resistance keeps the drain difference between the sides out of the offset.
     - As B4, for the side-1 cascode. The offset bench (to come, tetra:bench:offset).
   * - B7
     - The headroom rule that exempted a tail wherever both pairs conducted more than 2% of 4 Iref failed the NMOS tail at ss -40 C, 2.5 V and 1.0 to 1.1 V, where it carried 81 to 94% of its rail current in the intended band. The equations' own rule took the tails' intent from their saturation, so the NMOS tail could never fail.
     - minor
     - One rule in ``invariants.intended_saturated`` for the equations and the bench: a tail is out of the band where its pair carries 95% of its rail current or more, the PMOS tail also where the switch carries 95% of its current at VDD.
     - ``tests/test_opbench.py`` (the band share at 94.9 and 95.1%, the PMOS tail under the switch).
   * - B8
     - From a poor starting guess ngspice returned an operating point with 4.49 mA from vdd and 0.22 mA into vss at ss -40 C and 2.5 V, and a plain ``op`` at ss -40 C and 3.3 V settled with the nulling strip at a negative resistance.
     - minor
     - The operating-point bench sweeps the common mode in one DC sweep from the solution at 0 V and fails any step whose vdd and vss currents differ by more than 0.5%. The start-up bench uses source stepping and fails an operating point with unequal currents in Mn and Mp.
     - ``tests/test_opbench.py`` (currents that do not add up) and ``tests/test_startup.py``.
   * - B9
     - Checked and found sound: inp is the non-inverting input, the wells on the PMOS tail, no second stable state from seven starting guesses at four conditions, 1.1 to 44 nA from vdd with ibias at zero, and the output pair at +19.5% of n IB at tt, 3.3 V as predicted.
     - none
     - None.
     - ``make startup`` (the current with ibias at zero).
   * - B10
     - With the nodal equations of B1 the loop gain's magnitude matched ngspice within 1% up to 10 MHz, but its phase at 5 MHz read 17 degrees early (Rz = 15 kOhm on trial 2852). The mirror node lagged 48 degrees at 5 MHz with only 10% less magnitude, which no pole explains: the PMOS pair and the mirror at L = 8 um carry a drain-gate transcapacitance (4/15 W L Cox in saturation) that puts a zero in the right half-plane near their transit frequency.
     - serious (the search would have taken a design with 10 to 15 degrees less margin than it saw)
     - The pairs' and the mirror's transconductance carry a transcapacitance of 0.4 Cgs from the tables. The equations then gave 97.6, 73.3 and -49.5 degrees at Rz = 15, 5 and 59 kOhm against ngspice's 95.6, 73 and -42.
     - As B1.
   * - B11
     - The sizing of ``make size`` (trial 6413) fails both phase-margin rows in ngspice. The loop gain at tt, ss -40 C and ff 125 C on both supplies, at the 0 V, mid-supply and VDD steps, gave 27.6 to 48.1 degrees against 55.9 to 66.5 in the equations (worst at ss -40 C, 2.5 V and the VDD step), while the UGF agreed (14.58 against 14.73 MHz at tt, 3.3 V, mid-supply). A 50 mV step overshot by 17.5% at tt, 3.3 V and by 26% at ss -40 C, 2.5 V near VDD. The buffer does not oscillate: every start-up run settles.
     - serious
     - None yet. The equations are to be mended at the causes of B12 and B13 and the search run again, with the loop bench of the next issue judging the rows. The pm rows stay pending with these figures.
     - ``make startup`` (it settles at all 14 conditions). The loop bench in ``signoff run`` and ``make check-prediction``.
   * - B12
     - A common-mode path is missing from the equations: the input moves the PMOS pair's source node sp, which reaches the switch, node x, the NMOS tail and the copy sinks, and the mirror's lag turns that current into a differential error. Holding x at AC ground in ngspice raised the margin at the VDD step from 41.0 to 56.5 degrees (tt, 3.3 V) and from 27.6 to 49.5 degrees (ss -40 C, 2.5 V).
     - serious
     - None yet: sp and x are to join the nodal solve of the loop gain.
     - As B11.
   * - B13
     - The tables hold no junction capacitance. With the drain and source areas and perimeters set to zero, ngspice's margin rose from 47.4 to 53.8 degrees at tt, 3.3 V and mid-supply. With B12 and B13 both removed, 6 to 10 degrees of the gap are still not explained.
     - serious (part of B11)
     - None yet: junctions of the kit per um of drain and source on the folding, mirror, gate and sp nodes.
     - As B11.
   * - B14
     - The NMOS cascode bias diode can't reach 3 um at any length of the tables and falls back to 1.5 um at L = 8 um. Its VGS sat 32 to 47 mV above the tables, so the side-2 NMOS cascode held 123.5 mV against 156 mV predicted (ff 125 C, 3.3 V, VDD step).
     - minor (above 100 mV)
     - The cascode bias diodes run at Iref, and a trial that needs one narrower than 4.5 um at L = 8 um is not sized (an NMOS diode of 4.5 um sat 3 mV above the tables at tt). The equations take each diode's feed at its own VDS, and the tables take the drain's impact-ionisation current, which adds about 5% at ff.
     - ``make check-op``. ``tests/test_r2r.py`` holds the equations' cascode gates to the drawn bias cell within 10 mV at tt and ff 125 C on 3.3 V, and ``tests/test_tables.py`` the tables' drain current to ngspice's at ff.
   * - B15
     - The tail rule of B7 judges a tail only where its own pair carries 95% of its rail current, so a tail in triode all through the middle of the common mode at 3.3 V would go unjudged. Neither sizing has one: the NMOS tail leaves saturation only at turn-on, at 12% of its rail current or less.
     - minor
     - None yet: the band could be set from the common mode (VGS,n + VDSAT,tail + 100 mV for the NMOS tail, the mirror image for the PMOS tail).
     - None yet.
   * - B16
     - The bias cell's copies run at other VDS than their diodes. MB2 and MB3 read 1.5% high and push the summing sources' reference to +5.1% and the stack's Iref to +3.0% at ff 125 C, 3.3 V, and the stack's Iref to -4.4% at ss -40 C, 2.5 V.
     - minor
     - None yet for the summing sources' reference: MB2 and MB3 at their own VDS in the current solve. The stack's Iref now shares the PMOS tail's reference (R17), so MB3 moves the tail and the sink alike.
     - ``make check-op`` holds the switch share to 0.90 (B3).
   * - B17
     - Checked and found sound: the transcapacitance of B10 is within 0.38 to 0.43 of Cgs in ngspice on both pairs and the mirror; removing the shifter moved the systematic offset by 0.055 mV or less and left MS5 and MS3 over 520 mV; nothing meant to be saturated was in triode at ss -40 C, 2.5 V or ff 125 C, 3.3 V (least 103.6 mV on the IB sink).
     - none
     - None.
     - ``make check-op``.
   * - G1
     - ``make size`` wrote trial 7293, which ``rejected.toml`` names, because only the replay read the file.
     - serious
     - The search and the replay both leave the rejected trials out, and a list that rejects every feasible trial fails.
     - ``tests/test_study.py``: a stored study of two trials with none, the first and both rejected.
   * - G2
     - ``rejected.toml`` named trials by number only, so after another search it would hide another design without a word.
     - minor
     - Each entry gives the trial's cost as ``study.csv`` does, and a cost that is not the study's fails.
     - ``tests/test_study.py``: costs 1e-4 either side of the study's.
   * - G3
     - The tables add isub to id but not its slope to gds: at ff and 2.5 V VDS on a pfet of L = 2 um the table's gds is 0.12 uS against 0.38 uS from the drain current (-40 C) and 0.31 against 1.64 uS (125 C).
     - minor (DC gain 85.0 dB predicted against 84.9 dB in ngspice at ff 125 C)
     - None yet: gds as the slope of the drain current.
     - None yet.
   * - G4
     - With the input and output at VDD, ss -40 C, MC5 passes IB below a supply of about 2.34 V (1.2 mA at 2.32 V) and on a ramp from 0 V until 2.41 V (2.44 V for seed 15). Above 2.5 V every case settled.
     - minor (the supplies are 2.5 V and 3.3 V)
     - None yet: a least supply in the specification, or the equations at VDD less a margin.
     - None yet (``make mc`` runs at 2.5 V and 3.3 V only).
   * - G5
     - The listed miss of output_n_ib widened from +39% at two conditions to +46% at four, and trial 7939 was turned down at +48% against the row's own figure of the time.
     - minor
     - None: the pending row bounds the new figure, and the search weighs the miss in its cost (M5).
     - ``make check-op``.
   * - P1
     - ngspice's .pz on the block open-loop, held by a DC servo, either gives up ("Pole-zero iteration limit reached") or prints one pole at -1.3e-5 +/- j1e8 rad/s 83 to 145 times, at tt, 3.3 V, mid-supply and the VDD step. The plan's p2 by .pz can't be had from this ngspice.
     - breaks the 25% prediction check as planned
     - p2 comes from fits of the loop gain at each load and at 1.1 times it, as the pole that falls most with the load (L1, L5). make check-prediction runs the .pz first and names its failure in the report, and it fails if a .pz ever gives a usable result, which it can't read yet.
     - ``tests/test_poles.py`` (the fit against .pz on a linear Miller circuit, within 1% and 0.02 in sensitivity) and ``tests/test_confirm.py`` (both forms of failure). ``make check-prediction``: a complex pair of p2 and p3 at 36.4 MHz with damping 0.72 at 10 pF.
   * - L1
     - The fit finds p2 and the nulling pole p3 met in one complex pair, whose |p| is near sqrt(p2 p3). At 10 pF it lay 13% from the predicted p2 only because p3 (39.3 MHz) sits near p2 (32.3 MHz). At 20 pF the pair was at 25.6 MHz against 16.6 MHz predicted, +55%.
     - false pass of the 25% p2 check
     - A pair is held to the product of its roots: the simulated p2 is |p|^2 over the predicted p3. The check runs at cload and 2 cload.
     - ``make check-prediction``: p2 within 1% to 4% at both loads and steps. ``tests/test_confirm.py`` (a pair just inside and past 25% on each side).
   * - L2
     - The gm_ratio_inverted fault breaks GBW as well, so its catch does not show that the p2 half of the check can fail. p2 as gm,out / (2 pi CL) alone lay 36% high.
     - the p2 comparison unguarded
     - A second fault, p2_without_gate_capacitance, changes p2 alone.
     - Both faults in ``signoff run``.
   * - L3
     - The loop bench holds the output at mid-supply while the inputs follow vcm, which is not the buffer's loop at other steps. A Tian probe of the unity buffer gave a PM 3.4 degrees under the bench at 2.8 V and 2.0 degrees over at 0.5 V. The plan's buffer run with the output 150 mV from each rail is not built.
     - pm rows up to 3.4 degrees optimistic away from mid-supply
     - None yet: the buffer run with the output near each rail, and a Tian-probed buffer in the second simulation.
     - None yet. The locked pending list takes no new rows, so this miss stands here and in the README.
   * - L4
     - The prediction check showed agreement while the tool's PM was 16.6 degrees over ngspice (64.0 against 47.4 degrees at mid-supply).
     - the PM error hidden in the report
     - The section of the report gives the predicted and simulated UGF and PM beside GBW and p2.
     - ``make check-prediction``.
   * - L5
     - At the VDD step a 12-pole fit took a real pole at 4.95 MHz for the output pole, and at 20 pF a 16-pole fit one at 10.9 MHz. Fits add pole-zero doublets that differ between orders and between the two loads.
     - the p2 check depends on the pick
     - The output pole must be found by the fits of 20, 24, 28 and 32 poles within 2%, and a match that moves faster than the load itself is left out.
     - ``tests/test_confirm.py`` (a pole of one order alone, 2.2% apart, a real pole against a pair, and the greatest move in either order).
   * - L6
     - The report called the simulated figure the pole that moves with the load, without saying that it is the |p| of a complex pair set against a real predicted p2. The plan still names .pz for p2.
     - documents only
     - The report says how the pair is compared. The plan is not the project's to change, so P1 states the change.
     - ``make check-prediction`` writes the section.
   * - L7
     - The figures depend on ngbehavior=hsa: without it the bench gave 113.77 dB and 47.83 degrees at mid-supply against 114.14 dB and 47.44 degrees, and signoff agrees with hsa. signoff's deck defines five cells twice, and ngspice keeps the first copy.
     - minor, a copied deck run without hsa gives other numbers
     - The second simulation of the loop bench and ``make check-prediction`` run with ngbehavior=hsa, as signoff's runs do.
     - ``tests/test_loop_bench.py`` and ``make check-prediction`` run with hsa.
   * - T4
     - With the output device Mn at half width in the operating-point deck (``mult=2 m=2`` on XMN), ``make check-op`` exited 0 and printed output_n_ib failing 700 times as a listed miss, worst -47% at ss_cold and 2.5 V, where the committed block fails 444 times, worst +39% at ff_hot and 3.3 V. The row in ``signoff/pending`` was read by its key alone.
     - a regression of the block hides behind a listed miss
     - The row's reason states the conditions where the invariant may fail and its worst figure, signed, in words that ``make check-op`` reads (``check-op: fails only at ff_hot 3.3 V and tt_hot 3.3 V, at worst +39.0%``). A failure at another corner or supply, of the other sign, or past the figure fails the target, and so do a row without the bound and a bound that can't be read.
     - ``tests/test_opbench.py``: one condition more, +38% and +40% and both negative figures against +39.0%, a headroom bound 1 mV either side, garbled bounds, and the Mn half-width deck run by the real bench at ss_cold and 2.5 V, which fails, beside the committed deck at ff_hot and 3.3 V, which stays inside its row.
   * - T5
     - A tt nfet table copied into the ff_hot folder sized without error, and ``tetra-sizer size --replay`` wrote ff_hot figures from tt devices (iq 420.9 against 427.4 uA). ``[source]`` had a key for the tables' digest that nothing wrote, and ``need-tables`` built the tables only when none existed.
     - figures of one corner reported for another
     - Every reader of a table (the lookup, the plot, the mismatch file) compares its header's kit, corner, process, temperature and device with the corner of ``spec/corners.toml`` it loads the table for, and fails naming the file and the field. The table writer gained the process in the mismatch file. ``make size`` records the sha256 of the 14 tables and the mismatch file in ``tables_digest``, and ``size --replay`` fails when the tables on disk differ from it. ``need-tables`` builds the tables again when ``spec/corners.toml``, ``tables.py`` or ``pelgrom.py`` is newer.
     - ``tests/test_table_corner.py``: the tt table in the ff_hot folder, one case for each header field (the wrong kit as nokit), missing and garbled headers, the digest against a changed byte and two swapped files, and a replay on a changed table, without a digest and with the tt table linked into ff_hot. The replay of the committed study with its digest (``tests/test_search.py``).
   * - T6
     - A deck whose control block loops never returned. ``make check-op``, ``make startup``, ``make tables``, the mismatch run and pytest all run ngspice through ``tetra_sizer.spice``, which had no time-out.
     - a hung run stops CI without naming the deck
     - ``spice.run`` takes the deck's kind, and every kind has a time-out in ``spice.TIMEOUTS`` of eight to ten times its longest run measured here with every core busy (4.1 s for an op run, 14.3 s for start-up, 26.9 s for a table corner, 37.6 s for the mismatch run). An unknown kind is an error. ngspice runs in a process group of its own, and a time-out or an interrupt kills the group and raises an error naming the deck file, its kind and the time-out.
     - ``tests/test_spice.py``: a looping deck at a 1.5 s time-out, a stand-in ngspice whose child hangs, an interrupt, an unknown kind, and a scan that every call names a kind of the table. The same file now fails a run on a non-zero exit with a clean log, a missing results file, and "singular matrix" and "Timestep too small" in the log.
   * - T7
     - ``make size`` reran all 8,000 trials in memory, 65 min on 8 cores and about 2 h 20 min on 2 cores, with a line every 50 trials and no time. Ctrl-C lost every trial with a 40-line traceback, ``--trials 0`` ran the spec's 8,000 and ``--trials -3`` printed a negative rate. About 70% of a trial was the table lookup, 154 bisections of 20 steps, and the sampler's time grew with the history.
     - every redesign waits an hour on the search
     - One trial evaluates every corner, supply and common-mode step in one set of arrays over table curves stacked by corner, and a condition that leaves the tables is taken out by the point that raised the error. ``benches/search_speed.py`` gave 7.6 times the trials per second of the commit before on one core at commit 9a4e5f5 (1.00 against 7.62 on the 14 listed trials), and 7.1 times at db2ee47 with a CI run on two other cores (1.06 against 7.46), short of the 10 times aimed at. The study is kept in optuna's journal file under ``build/search/``, in batches of 16 sampled and evaluated by a pool of workers and told in trial order, so a seed gives the same trials on any number of cores and after Ctrl-C and a resume. Progress is a tqdm bar, Ctrl-C ends with one line, and a count under 1 fails with one line. ``make size`` took 6 min 5 s on 8 cores and 21 min 29 s on 2 cores, and both wrote the same study.
     - ``tests/test_evaluation.py``: every figure of 14 listed trials (``tests/cases/search/``) within 0.5% of the commit before, conditions in either order, the solves. ``tests/test_study.py``: a search stopped by its count and by SIGINT and resumed, 1 and 3 workers, two processes on one journal, the argument checks.
   * - T8
     - A journal whose last line was cut (a crash or a full disk while writing) opened, because optuna skips the part line, and the next run wrote onto it and left a file that every later run refused. Binary junk or an operation optuna does not know ended in a traceback.
     - a stored search of hours lost to one cut line
     - A journal that does not end in a newline fails with one line giving the byte after which it is cut, before anything is written to it. Any failure to read the journal is one line naming it.
     - ``tests/test_study.py``: the 16-trial journal less its last 30 bytes, left unchanged by the failed run, and the same journal with an operation 42 appended.
   * - T9
     - ``make replay`` wrote a sizing from an edited ``study.csv`` without error: another trial's cost set lowest, the best trial's design variables changed, its violation set to 0.5 (the next trial was taken), and the header's trial count changed.
     - a sizing that no search produced, recorded as the search's
     - The replay compares the cost it evaluates with the row's, within 1e-4 of it (the evaluation in arrays moved the committed best trial by 1.2e-5). A row with a violation and a cost under 1e4 (1 + violation), which no search writes, and a header count other than the rows' fail the read. An edit that moves the cost by less than 1e-4 still replays, for example Rz 1 kOhm higher (4e-6).
     - ``tests/test_study.py``: the best trial's cost set to 3000, its Wn moved by 0.5 um, its violation set to 0.5, and the count set to 9000, each one line naming the file.
   * - T10
     - The new solve (8 halvings, then 4 steps of false position with the Illinois rule) claimed 2^-20 of the range. On synthetic residuals it missed by 155 uV where the slope changes 3 times at the root and by 1.6 mV where it changes 10 times. On the tables' residuals it came within 7.75 uV of 20 halvings at all 9.8 million points of 240 trials.
     - a solve less exact than its comment says
     - The comment gives the measured accuracy. No figure moved by more than 0.5% against the commit before, the largest on 240 trials being 8.2e-4 of the 10k rail gap (0.8 uV) and 8e-5 of the UGF.
     - ``tests/test_evaluation.py``: the 14 listed trials, an exponential root within 2 uV, roots at either end of the range and residuals of one sign.
   * - T11
     - After ``kill -9`` of the search, its workers stayed asleep with parent 1.
     - processes left behind on a shared machine
     - Each worker asks Linux (``PR_SET_PDEATHSIG``) to end it with the main process.
     - ``tests/test_study.py``: a search killed after one batch, whose workers must end.
   * - T12
     - A search killed in its first batch and resumed never evaluated the starting point, and one killed later held 28 of 76 trials of the search run through. Its running trials stay RUNNING in the journal.
     - a killed search is not the search run through
     - None. The README says that only a search stopped by Ctrl-C or by its count resumes to the same trials. Giving the starting point again after a kill would put it twice into a study that two processes start together.
     - ``tests/test_study.py``: the running trials of a stopped process are named and not counted.
   * - T13
     - The class-AB crossing is sought on every third share and refined between, which assumes that Mn falls and Mp rises along the shares. Of 296,075 rows of 240 trials none broke it, but a row that did could leave the refined bracket inverted.
     - a wrong quiescent current, in a case not yet seen
     - A row whose currents do not fall across the five coarse shares is a sizing that can't be drawn (``DesignError``), and the refinement keeps its bracket ordered.
     - None, since no sizing of the study gives such a row.
   * - T14
     - A study resumed after a change to the equations mixed trials of both, and only the final check of the best trial could see it.
     - a search that ranks trials by two sets of equations
     - The study records the sha256 of the package's Python sources, and a resume on other sources fails with one line naming the storage.
     - ``tests/test_study.py``: a study started by other sources.
   * - T15
     - A journal with the study's start record removed was taken, and the running process wrote its own record in its place.
     - a check of the resume that can be edited away
     - None. A process that loads the study just after another created it must be able to write the record, and the journal file is the user's own.
     - None.
   * - K4
     - With the tap strip between the rows removed, ``scripts/check_layout.py`` passed all six cells, and Magic's LU.2 and LU.3 saw it only in r2r_pair_n, r2r_pair_n_max and r2r_pair_p_max. With every mcon of one ring side removed, li and metal1 kept, it passed everywhere and Magic saw nothing. inp shorted to dinn passed, because shorts were looked for among the pair, rail and ring nets only, and four A gates moved to dinn with the centroid kept passed, because the gate counts of the sides were not compared. ``scripts/pair_coupling.py`` failed Magic's ``$ **FLOATING`` comment after a capacitor line as unreadable.
     - the generator's latch-up rule and the ring's contacts unchecked, a short or a wrong count in a cell unseen
     - ``scripts/check_layout.py`` checks the strip (the ring's type and net, between the rows, over both rows' diffusion, licon along it), the longest ring stretch without mcon (2.0 um, the built cells leave 1.07 um at most), shorts between every two labelled nets, and each side's gate count against the sizing's units, which ``make check-layout`` passes from the layout parameter file. ``scripts/pair_coupling.py`` reads the floating comment.
     - ``tests/test_check_layout.py``: synthetic cells for each case, and the six built cells with each fault made in a copy of their GDS (``tests/cases/cell_faults.py``), which all fail. ``tests/test_pair_coupling.py``: an extraction with a floating metal3 box and garbled comments.
   * - E1
     - The report read the PSRR estimate as met; the buffer at mid-supply misses 70 dB everywhere, and at tt, 3.3 V the supply moves the pairs' split.
     - minor (stretch row)
     - The report marks it not judged (estimate).
     - ``tests/test_search.py``; tetra:bench:psrr_cmrr_noise.

The review that found M6 to M10 also compared the class-AB quiescent current of the tables' model with ngspice operating points of the stage alone, with ideal IB sources, at tt, ss -40 C and ff 125 C on both supplies. The model was within 4% in every case, and about 3.5% under ngspice. At L = 0.5 um and 3.3 V the output pair idled 54% above n x IB in both, so the loops run at longer L. It also found no pole of the folding nodes or of the floating pair below 1 GHz that the PM equation misses.

Tying the PMOS well and the dummies of r2r_pair_p to the tail was found sound in the review of the later changes. The tail is an AC ground for the differential signal, so the 216 fF from well to vss enters no pole of the loop, and the dummies carry no current.
