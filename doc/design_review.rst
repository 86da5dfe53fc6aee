Design review
=============

The findings below are those of the Design review of the architecture that held, and the cases of the second reading of the plan (S1 and S2). Each row gives the case that failed, its severity, the fix and the test or run that covers it. Where the covering test is not built yet, the row says so and the item stands on signoff/pending. The schematic sizing that answers them is in the hand calculation.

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
     - noise bench at every corner and temperature (signoff row noise). The noise comparison of kaygap and the unit test of the noise sum are not built yet (kaygap:predict, kaygap:compare).
   * - R2
     - Spread from Iq = (Vt ln N + Voff)/R3 alone missed the Voff/R2 unbalance, so the offset gain was 11 V/V rather than 6.7, and 3σ came to 2.3 to 5.6 %.
     - blocks spread row
     - dVref/dVoff = -R4 F (F/R3 + 1/R2). The input pair is 720 µm² a side and the mirrors 640 µm² a branch.
     - mc bench, 40 samples (signoff row spread). The spread, offset and offset-gain comparisons of kaygap are not built yet.
   * - R3
     - K taken from dVEB/dT at a constant 2 µA gave 72 to 91 ppm/°C, because Iq rises 2.6 times over temperature.
     - blocks tempco row
     - K is set along Iq(T). R2 is 12 units and a 19.5 µm trim segment. ngspice drops the body tempco of res_xhigh_po, so its optimum (26.5 µm) differs from the one with the model card's tc1 (near 12 µm), and the trim sits between them.
     - temp bench at every corner (signoff row tempco). The zero-TC ratio test of kaygap is not built yet.
   * - R4
     - drop_voff moved the predicted σ by only 4 to 42 %, inside a ±35 % bound, and compare read predictions that the patch did not rebuild.
     - blocks the faults
     - σ(VA - VB) is compared too, 200 samples, and the fault rebuilds with kaygap predict.
     - not built yet (kaygap:faults).
   * - R5
     - Phase margin at -40 °C with res high was 25 to 36° with two node poles near 500 kHz.
     - blocks phase-margin row
     - The node impedances are 12 and 45 kΩ. A first schematic with a 2000 µm² input pair still crossed at 522 kHz with -16° because the pair's gate capacitance put node B's pole near 210 kHz. The pair was cut to 720 µm², the tail to 3.6 µA, and six pfet_01v8_lvt gate capacitors were added from vg to vdd.
     - loop bench (Tian's method at the amplifier output) at every corner and temperature (signoff row phase_margin), tests/test_loop_bench.py against a two-pole loop of known margin.
   * - R6
     - With an offset of the wrong sign the core rests in its dead band at -40 °C (1.59 µA a branch in an ideal-amplifier run).
     - blocks start-up and spread rows
     - The start-up compares va with ve2 and kicks vg low until va sits above ve2 by n Vt ln 3, so it releases only once the PNPs conduct. DC benches carry no .nodeset.
     - startup bench at every corner and temperature, 20 mismatch samples at ss and -40 °C with res low and high (rows starts and starts_mismatch), tests/test_startup_sim.py.
   * - R7
     - compare was to read extracted results before any existed.
     - blocks sign-off
     - compare --schematic makes its own runs; compare --extracted runs after sign-off.
     - not built yet (kaygap:compare).
   * - R8
     - Line and PSRR bounds passed a prediction off by 2, and phase margin had no bound.
     - degrades the checks
     - Bounds are those of signoff/prediction.bounds.toml.
     - the compare tests just past each bound are not built yet (kaygap:compare).
   * - R9
     - The tail of an NMOS pair keeps only 0.13 V at ss, 125 °C with the body at vss.
     - degrades margin
     - The pair's body is tied to its common source (vt). The p-well over deep n-well is drawn with the whole block.
     - schematic body connection in cells/bandgap.spice. The headroom figures of kaygap and the crossing run are not built yet (kaygap:predict, kaygap:crossings).
   * - R10
     - The kit's mult= on pnp_05v5 and res_xhigh_po only scales mismatch.
     - blocks tempco if used
     - Every repeated device is a repeated instance.
     - tests/test_pnp_array.py and tests/test_res_array.py. The netlist writer's test is not built yet.
   * - R11
     - One pnp_05v5_W3p40L3p40 at 2 µA shows 32 nV/√Hz at 10 kHz, three times its shot noise, which the budget left out.
     - degrades noise margin
     - Budget updated. kaygap carries PNP flicker from its tables.
     - noise bench (row noise). The PNP table test is not built yet (kaygap:tables).
   * - R12
     - The res_xhigh_po body is a noiseless B element in ngspice, so .noise misses the resistors' thermal noise.
     - blocks an honest noise row
     - The noise bench restores the body noise of every string with a noise-only injector.
     - noise bench, tests/test_body_noise.py on a lone resistor against 4kTR.
   * - R13
     - At sf and -40 °C the PNP's beta halves and its flicker noise rises 1.5 times, so noise reached 300 to 346 nV/√Hz.
     - blocks noise row
     - vref is the tap of R4 at k = 5/7 (R4a 2 units, R4b 5 units).
     - noise bench at sf and -40 °C (row noise). Corner pruning is not built yet (kaygap:corners).
   * - R14
     - A PNP table against current and temperature alone cannot see the beta change of R13.
     - blocks the pruning check
     - PNP tables are taken against process corner too.
     - not built yet (kaygap:tables, kaygap:corners).
   * - R15
     - A slope of Vref against VA - VB fitted over 200 samples carries a 12 to 18 % standard error.
     - blocks the faults
     - The offset gain is checked by a 1 mV source in series with the amplifier input, without mismatch.
     - not built yet (kaygap:compare).
   * - R16
     - A current into node B reaches Vref with 1.38 R4, not 0.38 R4, and R3 has 0.36 % mismatch, not 0.15 %.
     - degrades margin
     - Budget rows corrected before any test is written against them.
     - the hand calculation. The unit tests of the noise sum and the sensitivities are not built yet.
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

Declined: a native 3.3 V NMOS input pair for headroom, because the specification sizes the block for the 1.8 V devices.
