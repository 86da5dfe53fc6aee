Design review
=============

The findings below are those of the Design review of the architecture that held, the cases of the second reading of the plan (S1 and S2), and the cases found on the landed schematic and its benches (R17 to R20, U1 and U2), the cases found on the landed tables, predictions and main command (R21 to R25 and U3), those found while building the small-signal model (R26 and R27), those found while building kaygap size (R28 and R29), and those of the fourth review of the landed sizer and benches (R30 to R34). Each row gives the case that failed, its severity, the fix and the test or run that covers it. Where the covering test is not built yet, the row says so and the item stands on signoff/pending. The schematic sizing that answers them is in the hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Noise at 10 kHz with 150 kΩ level shifters in the emitter legs came to 750 to 1140 nV/√Hz, because a current into node A saw Rs + re.
     - blocks noise row
     - No level shifters. Iq is 2 µA and N is 24, and every loop resistor, mirror and PNP is budgeted at its own gain.
     - noise bench at every corner and temperature (signoff row noise). tests/test_smallsignal.py holds kaygap's noise sum at tt, 27 °C against the hand table of the budgets within 20 %, and its noise against the noise bench at tt and at fs with res high, 1.98 V and 125 °C. kaygap size predicts the noise of N = 8, 24 and 48 at every corner and records it with the reason for the ratio it keeps. ``kaygap compare --schematic`` holds the noise against the noise bench with its injectors at every corner and temperature.
   * - R2
     - Spread from Iq = (Vt ln N + Voff)/R3 alone missed the Voff/R2 unbalance, so the offset gain was 11 V/V rather than 6.7, and 3σ came to 2.3 to 5.6 %.
     - blocks spread row
     - dVref/dVoff = -R4 F (F/R3 + 1/R2). The input pair is 720 µm² a side and the mirrors 640 µm² a branch.
     - mc bench, 40 samples (signoff row spread). tests/test_predict.py holds kaygap's spread, σ(VA − VB) and offset gain against the mc bench, bandgap_mc.sp and bandgap_offset.sp at tt, 27 °C. kaygap size judges every candidate's spread against the row, and ``kaygap compare --schematic`` holds σ(vref)/mean and σ(VA − VB) against 200 samples at tt, 27 °C.
   * - R3
     - K taken from dVEB/dT at a constant 2 µA gave 72 to 91 ppm/°C, because Iq rises 2.6 times over temperature.
     - blocks tempco row
     - K is set along Iq(T). R2 is 12 units and a 19.5 µm trim segment. ngspice drops the body tempco of res_xhigh_po, so its optimum (26.5 µm) differs from the one with the model card's tc1 (near 12 µm), and the trim sits between them.
     - temp bench at every corner (signoff row tempco). tests/test_predict.py holds the zero-TC ratio of the ideal core against the ideal-amplifier run. kaygap size takes its first R2 from that ratio and places the trim where both views reach the same worst tempco over the locked corners; tests/test_size.py holds the trim between the two views' ideal optima, R2/R3 within 0.2 % of the balance, and the two worst tempcos within 2 ppm/°C.
   * - R4
     - drop_voff moved the predicted σ by only 4 to 42 %, inside a ±35 % bound, and compare read predictions that the patch did not rebuild.
     - blocks the faults
     - σ(VA - VB) is compared too, 200 samples, and the fault rebuilds with kaygap predict.
     - the drop_voff [[fault]] of signoff/bandgap.toml, whose build reruns ``kaygap predict`` on the patched copy and whose command ``kaygap compare --schematic`` must print the miss of σ(VA - VB); tests/test_compare.py::test_bound_edge holds every compared figure just inside and just past its bound.
   * - R5
     - Phase margin at -40 °C with res high was 25 to 36° with two node poles near 500 kHz.
     - blocks phase-margin row
     - The node impedances are 12 and 45 kΩ. A first schematic with a 2000 µm² input pair still crossed at 522 kHz with -16° because the pair's gate capacitance put node B's pole near 210 kHz. The pair was cut to 720 µm², the tail to 3.6 µA, and six pfet_01v8_lvt gate capacitors were added from vg to vdd.
     - loop bench (Tian's method at the amplifier output) at every corner and temperature (signoff row phase_margin), tests/test_loop_bench.py against a two-pole loop of known margin. tests/test_smallsignal.py holds kaygap's phase margin and crossing against the loop bench at tt and at fs with res high, 1.98 V and 125 °C.
   * - R6
     - With an offset of the wrong sign the core rests in its dead band at -40 °C (1.59 µA a branch in an ideal-amplifier run).
     - blocks start-up and spread rows
     - The start-up compares va with ve2 and kicks vg low until va sits above ve2 by n Vt ln 3, so it releases only once the PNPs conduct. DC benches carry no .nodeset.
     - startup bench at every corner and temperature, 20 mismatch samples at ss and -40 °C with res low and high (rows starts and starts_mismatch), tests/test_startup_sim.py.
   * - R7
     - compare was to read extracted results before any existed.
     - blocks sign-off
     - compare --schematic makes its own runs; compare --extracted runs after sign-off.
     - the order of ``make test`` (compare before signoff, compare --extracted after it), which .ci/run calls; tests/test_compare.py::test_missing_values_file, test_unreadable_values_file, test_missing_row, test_missing_corner, test_garbled_number and test_garbled_columns.
   * - R8
     - Line and PSRR bounds passed a prediction off by 2, and phase margin had no bound.
     - degrades the checks
     - Bounds are those of signoff/prediction.bounds.toml, read by kaygap/bounds.py.
     - tests/test_bounds.py (every bound just inside and just past, a factor of 2 and a wrong sign), and tests/test_compare.py::test_bound_edge and test_floor_edge (each figure of kaygap compare just inside and just past its bound, and the floors of tempco and line).
   * - R9
     - The tail of an NMOS pair keeps only 0.13 V at ss, 125 °C with the body at vss.
     - degrades margin
     - The pair's body is tied to its common source (vt). layout/ota.tcl draws the pair in its own p-well over deep n-well, tied to vt, inside an n-tap ring on vdd, and signoff's LVS of the ota cell sees the pair's body at vt.
     - schematic body connection in cells/bandgap.spice and cells/ota.spice; lvs of the ota cell in signoff/bandgap.toml; tests/test_ota_layout.py. kaygap predict reports tail, output and mirror headroom at every corner and at 1.62 V, and kaygap size holds each candidate's least headroom to the design's target. The crossing run is not built yet (kaygap:crossings).
   * - R10
     - The kit's mult= on pnp_05v5 and res_xhigh_po only scales mismatch.
     - blocks tempco if used
     - Every repeated device is a repeated instance.
     - tests/test_pnp_array.py, tests/test_res_array.py and tests/test_netlist.py (test_no_multipliers over the block and its subcells); the four subcell generators draw one device of the kit's generator per unit (tests/test_mirror_layout.py, test_ota_layout.py, test_startup_layout.py, test_ccomp_layout.py).
   * - R11
     - One pnp_05v5_W3p40L3p40 at 2 µA shows 32 nV/√Hz at 10 kHz, three times its shot noise, which the budget left out.
     - degrades noise margin
     - Budget updated. kaygap carries PNP flicker from its tables.
     - noise bench (row noise). kaygap's noise prediction carries the PNP flicker of the table and names Q1's flicker the largest source at sf, 125 °C. The PNP table test is not built yet (kaygap:tables).
   * - R12
     - The res_xhigh_po body is a noiseless B element in ngspice, so .noise misses the resistors' thermal noise.
     - blocks an honest noise row
     - The noise bench restores the body noise of every string with a noise-only injector.
     - noise bench, tests/test_body_noise.py on a lone resistor against 4kTR. kaygap predicts the noise with and without the bodies, and tests/test_smallsignal.py holds the figure without them against a run of the noise bench without its injectors.
   * - R13
     - At sf and -40 °C the PNP's beta halves and its flicker noise rises 1.5 times, so noise reached 300 to 346 nV/√Hz.
     - blocks noise row
     - vref is the tap of R4 at k = 5/7 (R4a 2 units, R4b 5 units).
     - noise bench at sf and -40 °C (row noise). kaygap size writes the tap from the vref target at the closed-loop output current, R4b with a trim segment of its own (R4a 2 units, R4b 4 units and 32 µm for the kept N = 48). kaygap corners keeps sf, res high, −40 °C for the card-view noise, whose worst it is (242.9 nV/√Hz predicted, 243.1 swept), and sf, res high, 125 °C for the simulated view, whose bodies keep their value over temperature (248.2 and 248.3); tests/test_corners.py holds both pruned sets against the full sweep of tests/cases/sweep.csv.
   * - R14
     - A PNP table against current and temperature alone cannot see the beta change of R13.
     - blocks the pruning check
     - PNP tables are taken against process corner too.
     - tests/test_corners.py holds the pruned noise sets and every noise prediction of the 135 points against the full ngspice sweep (tests/cases/sweep.csv), within 0.5 nV/√Hz at every point.
   * - R15
     - A slope of Vref against VA - VB fitted over 200 samples carries a 12 to 18 % standard error.
     - blocks the faults
     - The offset gain is checked by a 1 mV source in series with the amplifier input, without mismatch.
     - ``kaygap compare --schematic`` (offset_gain_tap at every corner and temperature); tests/test_compare.py::test_offset_copy_has_one_source_on_the_pair and test_bound_edge[offset_gain_tap].
   * - R16
     - A current into node B reaches Vref with 1.38 R4, not 0.38 R4, and R3 has 0.36 % mismatch, not 0.15 %.
     - degrades margin
     - Budget rows corrected before any test is written against them.
     - the hand calculation. tests/test_smallsignal.py holds kaygap's gains from a current into nodes B and A (-1.373 and +0.379 R4 at tt, 27 °C, against -1.375 and +0.375 from the closed form of the core) and its noise sum against the hand table.
   * - S1
     - A core stuck in its dead band gave started = 1, because vref was only compared with its own end value.
     - blocks start-up rows
     - started is 1 only when vref settles within 1 % and its end value lies within 5 % of the designed vref.
     - tests/test_startup_post.py (a flat vref at a third of the design value, and vref = 0), tests/test_startup_sim.py (the block without its kick device).
   * - S2
     - A supply held at 1.55 V is reported good while vref is still starting, because the divider looks high against a low vref.
     - blocks the supply monitor
     - The monitor takes a reference-valid signal from the bandgap's start-up comparator and stays asserted until it is high.
     - not built yet. The rule is in the supply monitor page, and the early bench stands on signoff/pending (kaygap:supmon).
   * - R17
     - The combined library's res_xhigh_po body is a behavioural element, and ngspice drops the tc1 and tc2 of its model card, so a 28 µm segment reads 20.088, 20.090 and 20.075 kΩ at −40, 27 and 125 °C in every signed-off bench. The noise injector carried the card's tempco on top of that flat body, so the noise bench mixed the two views.
     - blocks an honest tempco row
     - The card bench (benches/card.py) rewrites every res_xhigh_po body of the netlist it is given as a plain resistor with the card's tc1 and tc2, fails on any form it cannot rewrite, and runs the temp, supply and noise decks for the rows tempco_card, supply_current_card and noise_card of signoff/bandgap.toml. The injector of the signed-off noise bench is flat, like the body it stands for. signoff's own tempco row stays on signoff/pending as a 'tool:' row (kaygap:res_tempco).
     - rows tempco_card, supply_current_card and noise_card at every locked corner, tests/test_card_bench.py (every rewritten form, a segment against the card formula at −40, 27 and 125 °C and against the kit at 25 °C, the failing forms), tests/test_body_noise.py (the injector against 4kT/R of the flat body at 27 and 125 °C). kaygap size places the R2 trim where both views reach the same worst tempco (tests/test_size.py).
   * - R18
     - The loop bench ran op and then ac without a reset, and the ac re-solved onto a false point (an M1 unit at 902 µA against 0.52 µA), so the loop at ff_rhigh, −40 °C, 1.98 V and at fs, 27 °C, 1.98 V gave no margin. The noise bench had the same structure and read 439 nV/√Hz at fs with res and cap low, 125 °C, 1.98 V, against 210 at 1.99 V, while its rail check read the first op, which had converged.
     - wrong measurement
     - No bench runs an op before its ac or noise analysis. Every such analysis runs with keepopinfo, and the post reads the operating point that the analysis solved for itself. The loop bench resets the circuit before its second ac, and both ac runs must have linearised one point within 10 µV.
     - tests/test_analysis_points.py (the loop at both 1.98 V points, the noise at fs, res low, 125 °C against 1.99 V, PSRR at the same point), tests/test_design_guard.py (two ac runs on different points, in both orders).
   * - R19
     - With the kick device's gate tied to vss the block rests in its dead state (vref 0.011 to 1.64 mV), and the supply, mc, noise, PSRR, temp and line posts passed it, reporting lower current and noise and higher PSRR.
     - weakens every row
     - Every post refuses a vref more than 5 % from the designed value of the sizing file. The supply, mc, noise, PSRR, line and loop benches exit with an error. The temp post instead takes the designed value in as one more point of its box, which puts the figure above 280 ppm/°C, because signoff counts a post without a figure as an error and not as a failure, and the pnp_ratio_one fault must fail tempco.
     - tests/test_dead_core.py (the dead copy through every post, the loop and start-up benches), tests/test_design_guard.py (a vref just inside and just outside the band on both sides, a missing or garbled sizing file).
   * - R20
     - The temperature bench read each point at the end of a 100 µs power-up transient, 0 to +239 µV above separate operating points at tt (35.37 against 34.47 ppm/°C, and not monotonic near 0 °C), and the line bench left up to 0.2 mV/V. A lone source-stepping operating point is no cure. It failed at fs, 120 °C, landed outside the rails (vb at −1221 V at ff_rhigh, −40 °C, 1.86 V) and stopped 0.48 mV short at tt, −40 °C, 1.62 V.
     - degrades the tempco and line figures and their prediction bounds
     - Every point is powered up afresh after a reset, held for 20 µs and read at the end of the hold. The posts refuse a vref that spans more than 1 µV over the last 10 µs, and a point that cannot be held ends the run. The tt figures are now 34.47 ppm/°C and 0.009 mV/V at 27 °C.
     - tests/test_settled_sweeps.py (all 34 temperatures and the 10 supplies at tt against separate operating points within 10 µV, and the line at −40 °C against held points), tests/test_bench_posts.py (a span just inside and just outside 1 µV).
   * - U1
     - On a machine where python3 is the system interpreter, with an empty HOME, .ci/run stopped at once, because the system python3 refuses pip.
     - blocks CI on a new machine
     - The Makefile makes a venv in build/venv from requirements.txt and puts it first on PATH for every recipe, so the post scripts that signoff starts run in it too. .ci/run installs python3-venv where it is missing.
     - .ci/run, run with PATH=/usr/local/bin:/usr/bin:/bin and with the pyenv PATH, each with an empty HOME.
   * - U2
     - make ran the benches at tt and printed no figure, then failed, because its grep looked for a form of line that signoff sim does not print.
     - breaks the main command
     - benches/figures.py runs each bench of signoff/bandgap.toml through signoff sim at tt and prints every figure with its unit and the limit of its row. It fails when a bench does not run, prints no figure or prints a line it cannot read.
     - tests/test_figures.py, and .ci/run, which runs make before make test.
   * - R21
     - The box tempco is the same for a curve and its mirror image, and vref was held only to ±1 % (4.8 mV), more than its whole swing over temperature. At tt the simulated view falls by 2.16 mV from −40 to 125 °C and the card view rises by 2.69 mV, and swapping the two views inside the tempco prediction passed both tempco tests (34.04 against 34.47 ppm/°C at tt).
     - a swapped view or tempco sign goes unseen
     - kaygap predict gives vref at 125 °C less vref at −40 °C, signed, at every corner in both views (vref_swing, vref_swing_card), and the temp post prints the same figure as vref_swing beside tc_ppm, in the temp and card_temp benches alike.
     - tests/test_predict.py (the swing at tt against the temp and card_temp benches and at sf, res and cap high, 1.62 V against a run of the card bench, each with the vref_swing bound, and the prediction of the other view must miss), tests/test_bench_posts.py (a rising and a falling ramp of equal box tempco), tests/test_bench_decks.py and tests/test_card_bench.py (the printed swing of a divider against its hand value).
   * - R22
     - Voff is 16.8 % of the predicted vref variance at tt and 27 °C. Dropping the load's share of it gave σ(VA − VB) = 0.263 mV and dropping the √2 of the pair 0.271 mV, both inside the 25 % of the spread test. One assertion held the pair's vref term against a gain from the same solve.
     - half of Voff's gain is untested
     - The pair and load terms of σ(VA − VB) are held apart against eq. (7) of the hand calculation with the tables' own coefficients (0.262 and 0.190 mV), within 5 %. The pair's vref term is held against −3.16 V/V of eq. (5) times the pair's σ.
     - tests/test_predict.py (both terms, a halved or doubled load term and a pair term without its √2 must miss, the pair's vref term against the hand gain).
   * - R23
     - At sf with res and cap low and −40 °C the predicted line was 1.85 mV/V against 0.197 from the line bench. The predicted vref stepped by 0.6 mV between 1.62 and 1.66 V, all of it from a false systematic offset, because the pair's output-side device sat at 0.18 V of drain-source voltage between the table's points at 0.1 and 0.2 V, where the spline overshot the knee. Headroom was judged at 1.8 V only.
     - a prediction far outside its bound where no test looks
     - The MOS tables step the drain in 25 mV up to 0.3 V and in 0.1 V above. The spline along the drain takes its slopes on the uneven grid. The prediction there is now 0.204 mV/V. Tail, output and mirror headroom are also given and judged at 1.62 V (0.128 V least output headroom, sf, −40 °C).
     - tests/test_predict.py (the line at that point against a run of the line bench with its bound, the pair's current rising with its drain across the knee there, the output headroom at 1.62 V against 1.8 V). tests/test_corners.py holds every prediction of the full corner set against the committed sweep with the locked bounds; the line is within 0.005 mV/V at every point.
   * - R24
     - No code read signoff/prediction.bounds.toml while the tool's document said every figure lies inside its bounds, and the tests used tolerances of their own. The pending reason of drop_voff named a cause that no longer held, the sizing step had no pending row, and the least-mirror-headroom test would have caught a reversed pick only by 2 mV within a 20 mV tolerance.
     - degrades the checks
     - kaygap/bounds.py reads the locked bounds, and every test that holds a prediction against a bench or a hand run applies them beside its own tolerance. The pending reasons are true again, and kaygap:size stands until the sizing step lands.
     - tests/test_bounds.py, the comparisons of tests/test_predict.py, and a pick test of the mirror headroom with drains 0.3 V apart in three orders.
   * - R25
     - The main command ran the start-up bench at tt with its 40 mismatch samples, 444 s of about 14 minutes on 2 cores, although it prints the tt figures only.
     - degrades the main job
     - make runs each bench once at tt with no mismatch sample, except the mc bench, whose figure is a statistic of its samples.
     - tests/test_figures.py (which benches keep their samples), and the time of make that .ci/run prints.
   * - U3
     - A clean clone's .ci/run held to 2 cores took 53 minutes and 92.8 CPU minutes, close to the 60-minute limit before any extracted netlist is simulated. pytest ran on one core while the other idled, and the start-up bench, 61 runs with two ramps each, was the largest part of sign-off.
     - threatens the CI limit
     - The tests run on every core, a file to a worker. The start-up bench steps by at most 200 ns, which gave the same start-up in all 61 runs of sign-off and start-up times within 0.08 µs. The main command leaves the mismatch samples to sign-off (R25).
     - .ci/run, which prints the time of the main command, of the tests and of the whole run.
   * - R26
     - A first small-signal model with reciprocal gate capacitances put the phase margin at tt 4.8 to 7.2° above the loop bench, because the drain charge of a saturated device follows its gate (Cdg of a mirror unit 0.14 pF, its intrinsic Cgd below 0.1 fF). With Cdg, the PSRR at 27 °C still lay 4.4 to 18.5 dB from the bench at five corners. The tables held the intrinsic charges alone, without the overlaps (5.1 fF a pair unit) and the junctions, and the model left out the start-up, whose pull-up stack loads vbn with about 0.26 pF from nets that follow the supply.
     - degrades predictions
     - The MOS tables carry cdg, cdd, cgso, cgdo, capbd and capbs, and the model solves the start-up comparator and its stack at rest.
     - tests/test_tables_mos.py (the drain admittance of a pair unit against a direct ac run, within 2 %), tests/test_smallsignal.py (PSRR and loop against the benches, the signed supply gain at 1 kHz).
   * - R27
     - With every capacitance in place, the PSRR at 27 °C, where the slope of vref against the supply passes through zero, lay 4.0 to 16.8 dB from the bench at four corners. The drain splines took secant slopes, which put the supply slope at tt, 27 °C at -9.0e-6 V/V against +6.7e-6 V/V of the PSRR bench at 10 Hz.
     - degrades predictions
     - The drain spline takes the table's gds as its slope at each grid point. The supply slope at tt, 27 °C is then +5.8e-6 V/V, and every PSRR point of the locked corners lies within 1.2 dB of the bench.
     - tests/test_predict.py (the supply slope at tt, 27 °C within 2e-6 V/V), tests/test_smallsignal.py (the signed supply gain at 10 Hz and 1 kHz).
   * - R28
     - kaygap size at N = 8 sets R3 to one unit, so VA − VE2 is ΔVEB of 54 mV at 27 °C. The start-up comparator, drawn for N = 24 with three units on ve2 against one on va, does not release: its kick device carries 2.7 % of the branch current at rest at tt, 27 °C (1.7 % in an ngspice operating point) and up to 30 % at ff with res high, 125 °C, and the loop gain falls to 4 to 28 dB. The DC solve of the core leaves the kick device out, so only the small-signal figures showed it.
     - degrades the comparison of the ratios
     - Every candidate is judged on the kick current at rest at every corner and temperature, and misses above 1 % of the branch current. The start-up is taken as drawn for every ratio and is not resized, so N = 8 is judged with a comparator that was not sized for it. N = 8 also misses the card-view supply current (41.0 µA at ff with res low, 125 °C) and keeps only 9 % of the spread limit from the DC solve, which does not depend on the start-up.
     - tests/test_size.py (the N = 8 candidate misses startup_release, and the kick current of its schematic in an ngspice operating point lies between 0.5 and 1.0 times the prediction and above 1 %).
   * - R29
     - The resistor array is drawn with every string mirrored about one middle slot that a single odd string may take, and the generator stops on two odd strings. kaygap size at N = 48 gives R2a and R2b 15 units and R3 3 units.
     - blocks the layout of a sized block
     - A candidate with more than one odd string misses (res_array_layout). The netlist writer places each trim segment where the layout puts it, so the written res_array matches the layout for an odd string too.
     - tests/test_size.py (two odd strings miss), tests/test_netlist.py (the trim of an odd right-hand string follows the middle unit).
   * - R30
     - The noise bench held the body-noise injectors of the hand sizing (R2 12 units and the trim, R3 2 units, R4 2 and 5 units) while the flow built from kaygap size. A design with Iq of 1 µA sizes to R3 4 units, R2 26 units and 11 µm, R4 4 and 10 units, and the bench then read 330.5 nV/√Hz at tt, 27 °C against 306.7 with injectors matched to its strings and 306.4 from kaygap predict.
     - a wrong noise row for any moved sizing
     - kaygap netlist writes the injectors (build/cells/body_noise.spice) from the sizing that it writes the schematic from, and the noise bench includes them. No bench deck instantiates anything but the block.
     - tests/test_body_noise.py: the design of tests/cases/design_iq_1ua.toml sized by kaygap size, its noise bench at tt, 27 °C within 0.5 % of kaygap predict, and the same bench with the hand injectors of tests/faults/hand_injectors.patch, applied to a copy of the deck, outside 0.5 % (306.7 and 330.5 against 306.4 nV/√Hz in a run of the same steps at commit ff1fe30); the injectors of the hand and of the moved sizing against the strings of the sizing file and of res_array; no deck of benches/ instantiates a device of its own.
   * - R31
     - kaygap size reported success while missing its own targets. A vref target of 0.42 V gave 0.387 V, and a PNP current of 3.0 µA gave 4.15 µA, because R3 and the tap of R4 are whole units of about 20 kΩ and the designed vref is never compared with the target.
     - a wrong design point from a run that says it met everything
     - design/bandgap.toml gives targets.vref_tolerance (1 %) and targets.pnp_current_tolerance (2 %) with their reasons, and every candidate misses vref_target or pnp_current_target by name outside them; kaygap size prints the vref and Iq reached beside their targets for every candidate, a candidate stopped early included. R3 and R4b have trim segments of their own (trim as a length in the sizing file), R2 is kept even, R4 is placed on the closed-loop output current, and the netlist writer and res_array follow. The block of design/bandgap.toml now keeps N = 48 at vref 0.4794 V and Iq 2.003 µA.
     - tests/test_size_targets.py (vref and Iq just past and just inside each tolerance, both signs; the branch further from its target in both orders; the printed line by hand; split, trim, tap and the R2 fold by hand), tests/test_size_cases_vref.py and tests/test_size_cases_iq.py (the cases at vref 0.42, 0.52 and 0.60 V and at Iq 2.5, 3.0 and 4.0 µA land within their tolerances and miss only the rows listed; R3, R2 and R4 of each against ΔVEB/Iq, the zero-TC ratios and vref/I3; the written schematic of the 0.60 V sizing in an ngspice operating point against the predicted vref within the locked bound), tests/test_size.py (N = 48 kept with every string even; N = 24 against the hand sizing), tests/test_netlist.py (own trims written, garbled and unpaired trims refused).
   * - R32
     - A design whose candidates included a ratio that the PNP table lacks (35) made kaygap size exit without writing anything, the good N = 24 sizing included.
     - loses a sizing run
     - kaygap tables draws the PNP configuration of every candidate of the design file. An error inside one candidate is that candidate's miss (sizing or prediction), every candidate that reached a sizing is written as bandgap_nN.json beside candidates.json, and a run where none meets removes the kept sizing of an earlier run. The design file also refuses a ratio whose array has an even side (35 gives 6 x 6), which the PNP layout cannot centre on Q1.
     - tests/test_size.py (a ratio missing from the table misses sizing while N = 24 is kept and equals the sizing of design/bandgap.toml; a design whose every candidate fails exits 1 and names each; a design of 35 refused), tests/test_tables_pnp.py (the table's configurations follow a design and a sizing file, and the PNP decks draw every candidate).
   * - R33
     - kaygap/mos.py, the MOS table builder, imported kaygap/size.py to read the design file's unit list, so the lowest layer stood above the sizer, the predictor and the core.
     - tangles the layers
     - The design-file reader is kaygap/design.py, which imports only the sizing-file reader, and the table builders and the sizer import it.
     - tests/test_layers.py (no table module reaches size, predict, core or smallsignal through its imports, lazy ones included).
   * - R34
     - The mc bench solved each sample with a lone op by source stepping. With 200 samples from seed 25001 it missed 6 of 600 at ss_rhigh, sf and ff_rlow, with vb at −12101 V (sample 100 at ss_rhigh), vb at 2.76 and 2.79 V, vref at 1.118 V and two ngspice errors. A sizing with Iq at 4 µA missed sample 14 at tt in the same way (ve2 at −3.16e8 V). The locked seeds passed, so only a 200-sample run showed it. Gmin stepping is no cure, because it lands on false points as well (samples 120 at ss_rhigh and 129 at sf).
     - blocks a 200-sample comparison of the spread
     - Each sample is powered up by a 50 µs optran ramp and held for 20 µs, as every point of the temp and line benches, and the post refuses a vref that spans more than 1 µV over the last 10 µs. No .nodeset is placed on the core, so a core that does not start still fails on its designed value. With 200 samples from seed 31001 at each of the seven locked corners no sample fails (the lone op failed 3 of 1400), and every sample that the lone op solved is met within 1 µV. A run takes 1.1 s instead of 0.44 s.
     - tests/test_mc_bench.py (samples 100 at ss_rhigh, 107 at ff_rlow and 166 at sf of seed 25001 against the gmin-stepping point within 2 µV, the lone op on the same samples, a drift just inside and just outside 1 µV, a power-up or hold that fails, a missing or garbled file), tests/test_dead_core.py.

Declined: a native 3.3 V NMOS input pair for headroom, because the specification sizes the block for the 1.8 V devices.
