kaygap
======

kaygap sizes and predicts the current-mode bandgap of ``cells/`` from the
device tables of `Device tables <tables.rst>`_. Its stages run in order, and
each writes its result under build/.

.. list-table::
   :header-rows: 1

   * - Command
     - Reads
     - Writes
   * - ``kaygap tables --sizing design/bandgap.toml``
     - the combined model library of the kit, and the MOS units and PNP
       ratios that the design file can draw
     - build/tables/
   * - ``kaygap size design/bandgap.toml``
     - the design file, build/tables/, signoff/bandgap.toml and the limits it
       includes
     - build/sizing/bandgap.json, build/sizing/candidates.json and each
       candidate's sizing as build/sizing/bandgap_nN.json
   * - ``kaygap netlist --sizing FILE``
     - a sizing file
     - build/cells/bandgap.spice, pnp_array.spice, res_array.spice and the
       noise bench's body_noise.spice
   * - ``kaygap predict --sizing FILE``
     - a sizing file, build/tables/, signoff/bandgap.toml and the limits it
       includes
     - build/sizing/predictions.json and a table on the terminal
   * - ``kaygap corners --sizing FILE``
     - a sizing file, build/tables/, signoff/bandgap.toml and the limits it
       includes
     - build/sizing/corners.json and the kept points of each figure on the
       terminal

``make`` runs them in this order. ``make netlist``, ``make predict`` and the
layout generators read the sizing file that the Makefile's ``SIZING`` names,
build/sizing/bandgap.json by default, and the benches that signoff starts read
it through ``KAYGAP_SIZING``. The hand sizing design/bandgap_hand.json (N =
24) is the input of the unit tests, and the N = 24 candidate of ``kaygap size``
must reproduce its unit counts and R2, with R3 and the tap of R4 landed on
their targets by trim segments where the hand rounded them to whole units.

Sizing file
-----------

The sizing file holds every device of the block. The PNP array and the
resistor strings are drawn as the cells pnp_array and res_array, and every
MOS device is a group of identical units.

.. list-table::
   :header-rows: 1

   * - Key
     - Contents
   * - pnp
     - the PNP device, the ratio N (units of Q2) and the array's rows and
       columns
   * - resistor
     - the res_xhigh_po device, unit width, unit length and trim length, and
       the strings r2a, r2b, r3, r4a and r4b with their nets, unit count and
       trim: false for none, true for a segment of the shared trim length
       (the matched pair R2a and R2b), or a number, the length in µm of the
       string's own trim segment (R3 and R4b). A trimmed string may have no
       whole unit, and the trim segments come in pairs, because the array
       places them on either side of its middle slot
   * - mos
     - one entry per group: device, unit w and l (µm), count, the drain,
       gate, source and body nets, ``series`` for a stack, the section of the
       schematic it is written under and a description
   * - cells
     - the instances of pnp_array and res_array with their nets in port
       order
   * - nets, vref_design
     - the names of the block's nets and the designed vref
   * - targets
     - written by ``kaygap size``: the vref and the current of each PNP
       branch reached at tt and 27 °C, each beside its target, its signed
       error (the branch further from its target for the current) and its
       tolerance

The group names (m1, m2, m3, m4, mla, mlb, mia, mib, mt, mb, mc, ms, msa,
mse, msd, mso, mst, mk) are those of the topology in cells/bandgap.spice, and
the core equations below refer to them.

Netlist
-------

``kaygap netlist`` writes the bandgap subcircuit with every unit as an
instance of its own, named ``xGROUP_INDEX``, and never writes ``m=`` or
``mult=``. A series group is a stack whose inner nets are ``GROUP1`` up to
``GROUPn-1``. The first line of the file names the sizing file it was written
from. The PNP array is written as Q1 and the N units of Q2, without the
dummies of the outer ring, and each resistor string as a chain of unit segments
with the trim segment where the layout of res_array places it: the layout
mirrors every string about a middle slot that one odd string may take, and puts
the trim segments of a pair of strings on either side of it, so the first trim
of a pair follows the left half of its string and the second follows the middle
unit as well when its string is odd. signoff reads the three written
schematics. Tests hold them equal to the hand schematics in cells/ for the hand
sizing, the block instance for instance (nets, model, w and l, order and names
aside) and the arrays line for line.

A sizing file is refused, with the file and the key named, when it is missing
or not JSON, gives a key twice, lacks a key, gives a count that is not a
positive integer, a size that is not a positive finite number, a device
outside sky130_fd_pr, a net with whitespace, a group name that is not a
lower-case identifier, a stack of fewer than two units, a trim that is not
false, true or a positive length, a string of no unit without a trim, or an
odd count of trimmed strings.

Operating point
---------------

Each prediction starts from the operating point at one process corner,
resistor sheet corner and view, supply and temperature. It is solved by
fixed-point iteration, because VEB depends on the PNP currents and those
currents depend on VEB, the mirror gate voltage and the amplifier offset.
One step of the iteration takes, in this order:

.. math::

   V_A = V_{EB1}(I_{q1}), \qquad V_B = V_A - V_{off}

   I_{q2} \leftarrow \frac{V_B - V_{EB2}(I_{q2})}{R_3}, \qquad
   I_2 = I_{q2} + \frac{V_B}{R_{2b}}

   V_{SG}:\ I_{M2}(V_{SG}, V_{DD} - V_B) = I_2, \qquad
   I_1 = I_{M1}(V_{SG}, V_{DD} - V_A), \qquad I_{q1} = I_1 - \frac{V_A}{R_{2a}}

   I_3 = I_{M3}(V_{SG}, V_{DD} - V_{top}), \qquad V_{top} = I_3 (R_{4a} + R_{4b}),
   \qquad V_{ref} = I_3 R_{4b}

then the bias branch (M4 into the diode mb, which sets vbn), the tail mt at
vbn with its drain at vt, and the amplifier: the diode load mla at the pair
current Ib, the output load mlb at the mirror VSG as its drain-source voltage,
and the two sides of the pair at their currents and drain voltages (vg and
vd). The systematic offset of the amplifier is

.. math::

   V_{off} = V_{GS,a}(I_a, V_g - V_t) - V_{GS,b}(I_b, V_d - V_t),
   \qquad I_a + I_b = I_{tail}

and the common source is vt = VA − VGS,a. The pair's body is at vt, so its VSB
is 0. The iteration stops when no voltage moves by more than 0.1 nV and no
current by more than 1e-16 A, and fails after 200 steps. A PNP emitter current
that is not positive, a device that cannot carry its current and a tail
without drain voltage each fail with the point named.

The PNP table gives VEB against the emitter current of diode-connected units
with base and collector at vss, as in the block, so the base current and its
beta(T) are inside VEB. It is taken per process and sheet corner, because the
card scales IS with the sheet corner. Each resistor string is its unit count
times the unit segment plus the trim segment where it has one, each segment
two heads and a body from the resistor table, in the simulated view (the body
without tempco, as signoff's benches see it) or the card view (the card's tc1
and tc2 on the body). Every MOS group is its unit table times its count: the
current is interpolated in its logarithm along VGS and by a cubic Hermite spline
along VDS, whose slope at each grid point is the table's own gds, so that gds/ID
changes smoothly between the steps of the grid (25 mV up to 0.3 V, 0.1 V above)
and equals ngspice's on it. Slopes taken as secants across the neighbours put
the slope of vref against the supply at tt and 27 °C at −9.0e-6 V/V, where the
PSRR bench gives +6.7e-6 V/V (finding R27). It is interpolated linearly in temperature between
−40, 27 and 125 °C.

The supply current is

.. math::

   I_{DD} = I_1 + I_2 + I_3 + I_4 + I_{tail} + I_{st}

where Ist is the start-up comparator's tail mst at vbn. Half of Ist flows in
the three units mse on ve2, which sit in saturation, and their VGS sets the
tail's drain voltage vsc. The pull-up stack (about 21 nA) and the kick
device are left out.

Small-signal model
------------------

Noise, PSRR and the loop gain come from a linear model of the block at the
operating point above, solved by nodal analysis in NumPy at each frequency. Its
nodes are the nets of the sizing file: va, vb, ve2, vtop, vref, vg, vd, vt and
vbn from the operating point, and su, vsd, vsc and the inner nets ms1 to ms3 of
the start-up, with vdd driven and vss as ground.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Element
     - Model
   * - MOS group
     - gm = (gm/ID) ID from the unit table at the group's VGS and VDS, or the
       table's gm below the first drain step, where gm/ID is undefined. gds is
       the slope of the drain spline of the operating point. The intrinsic
       charges Cgg, Cgd, Cdg and Cdd with the body at the source, the overlaps
       cgso and cgdo, and the drain junction capbd. Thermal and flicker drain
       noise at 10 kHz, interpolated in their logarithm along VGS and VDS,
       which follows the exponential of weak inversion between the 50 mV steps
       of the noise grid
   * - PNP
     - re = dVEB/dIE of the PNP table at the emitter's current and unit count,
       to ground, and the table's emitter noise v (driven by an ideal current
       source) as a noise current v/re
   * - resistor string
     - its resistance at the operating point, the thermal noise of its heads
       as a current 4kT Rheads/R², and that of its body: 4kT/Rbody across the
       whole string in the simulated view, as the noise bench's injector puts
       it, and 4kT Rbody/R² in the card view, where the body is a plain
       resistor in series with its heads

Every group has its body at its source (the input pair in its own p-well), so
gmb is read but carries no signal. The three lower units of the start-up's
pull-up stack sit 44 to 168 mV above their body at tt and 27 °C and are taken
with the body at the source, since the unit tables hold VSB 0 alone. The noise
grid starts at a VDS of 0.1 V, and the triode units of that stack are read
there. The capacitances of the PNPs and of the resistors to the substrate are
left out.

The core's own solve gives the start-up comparator its tail alone. The model
solves the comparator and the pull-up stack at rest: the stack's current and
inner nets from its four units in series with their gates at vbn, and vsc and
su from the tail current and the balance at su, where msa sinks what mso (the
copy of the mse current through msd) and the stack feed in. At tt and 27 °C su
rests at 0.275 V and mk is off. The stack's gates load vbn with about 0.26 pF
from nets that follow the supply, and that path sets much of the supply's
reach into the tail at 1 kHz.

The noise at vref is the sum in power of every source at its own gain, each
gain the solution for a unit current of that source at 10 kHz. The sum without
the body sources compares with a .noise run that has no injectors. The PSRR is
−20 log10 \|v(vref)\| for 1 V on vdd at 1 kHz. The loop is broken at vg as
the loop bench breaks it: the amplifier's output devices (mlb and mia) move to
a net vg_amp, a 0 V probe joins vg to vg_amp, and two solves, one with 1 V in
the probe and one with 1 A into vg_amp, give the loop gain T by Tian's formula
of benches/loop.py, at 40 points a decade from 1 mHz to 10 GHz. The phase
margin is 180° plus the phase at the worst crossing of \|T\| = 1, both
interpolated in log f. A loop whose T is not positive at 1 mHz, or whose
\|T\| never crosses 1, is refused.

At tt and 27 °C a current into node B reaches the top of R4 with −1.373 R4 and
a current into node A with +0.379 R4, against −1.375 and +0.375 from
R4 ZB/(ZB − ZA) and R4 ZA/(ZB − ZA) with ZA = R2 ∥ re and ZB = R2 ∥ (R3 + re).

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Figure
     - Method
   * - vref
     - at −40, 27 and 125 °C and the corner's supply
   * - tempco
     - box method over −40 to 125 °C in 5 K steps (34 points, as the
       temperature bench), in the simulated and the card view
   * - vref swing
     - vref at 125 °C less vref at −40 °C in mV, signed, in both views. The
       box tempco of a curve and of its mirror image are equal, so the swing
       tells a falling vref from a rising one, as the simulated and the card
       view give
   * - zero-TC R2/R3
     - the ratio K = R2/R3 of least box tempco of the ideal core, with an
       ideal amplifier and ideal mirrors, from the solution of Iq = (VEB1 −
       VEB2)/R3 along Iq(T): VA = VEB1(Iq), Vtop = R4 (Iq + VA/(K R3)),
       scanned in steps of 0.0005
   * - supply current
     - IDD above at −40, 27 and 125 °C in both views
   * - line
     - largest minus smallest vref over 1.62 to 1.98 V in 0.04 V steps (10
       points, as the line bench), divided by 0.36 V
   * - headroom
     - VDS − 2/(gm/ID) of the tail, of the pair side that drives vg (the
       amplifier output), and the least of the mirror outputs M1, M2 and M3,
       at the corner's supply and at 1.62 V
   * - dVref/dVoff
     - a ±0.5 mV step of the pair's offset through the whole operating point,
       at the top of R4 and at the tap; equation (5) of `Hand calculation of
       the bandgap <hand_calculation.rst>`_ is its closed form
   * - σ(vref)/mean, σ(VA − VB)
     - every mismatch source below stepped by ±1σ through the whole
       operating point, the halves of the differences added in power
   * - noise
     - spot noise at vref at 10 kHz from the small-signal model, at −40, 27
       and 125 °C, with and without the resistor bodies in the simulated
       view, and with them in the card view. The printed table names the three
       largest sources at the worst corner
   * - PSRR
     - at 1 kHz from the small-signal model, at −40, 27 and 125 °C, and
       vref/vdd at 1 kHz signed, its real and imaginary parts in µV/V, because
       the rejection in dB hides the sign of a slope that passes through zero
       near 27 °C
   * - phase margin
     - of the loop broken at vg, with its crossing frequency and its gain at
       1 mHz, at −40, 27 and 125 °C
   * - node impedances
     - into va and into vb at 1 Hz with the loop open (vg held at its bias),
       at −40, 27 and 125 °C. At tt and 27 °C they are 12.07 and 43.68 kΩ,
       against 11.91 and 43.66 kΩ of R2 ∥ re and R2 ∥ (R3 + re)

The mismatch sources, each as one σ:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Source
     - σ
   * - pair
     - √2 A/√(WL) of one side, A the offset coefficient of nfet_01v8_lvt at a
       fixed drain current (``nfet_01v8_lvt_vgs``), added to VGS of the side
       on node A
   * - load
     - (gm/ID) √2 A/√(WL) of one side, A of ``pfet_01v8_lvt_vgs``, as a
       relative current of mlb
   * - M1, M2, M3, M4
     - (gm/ID) A/√(WL) of the group at its bias, each group on its own
   * - tail
     - (gm/ID) A √(1/(WL)mt + 1/(WL)mb), A of ``nfet_01v8_vgs``
   * - Q1, Q2
     - σ(IE)/IE of one unit at a common VEB, and that over √N for Q2
   * - each string
     - body (σ(R)/R √(wl) of the table) and two heads of every segment,
       added in power and divided by the string's resistance

The MOS coefficients are taken at the group's geometry where the mismatch
table has it. They are the σ of VGS at a fixed drain current, not of the
threshold, because the current of a pfet_01v8_lvt moves by only 0.75 to 0.86 of
gm/ID times its threshold shift in the kit's model (Device tables, section
Mismatch coefficients). The coefficient of a fixed-current row holds near its
own current per square, which for the hand geometries is the hand design's
bias.

The amplifier offset Voff enters twice. It moves VB against VA, which changes
the R3 current, and it unbalances the R2 currents, so a tool that drops it
predicts σ(VA − VB) = 0 and misses the offset term of σ(vref).

Limits
------

Each figure that a row of the specification bounds is judged at its worst
corner and temperature: the greatest value against a max, the least against a
min. The rows are read from signoff/bandgap.toml and the limits file it
includes. The spread is judged at 27 °C, where the mc row runs. The headroom
figures must stay above 0 V at the corner's supply and at 1.62 V. A miss is printed and written, and the command
still exits 0, because a prediction is not a sign-off.

Agreement bounds
----------------

The bounds within which a prediction must agree with ngspice are those of
signoff/prediction.bounds.toml, a copy of the locked file. ``kaygap.bounds``
reads them, and a prediction p agrees with a simulated figure s when
\|p − s\| is at most the larger of the relative share of \|s\| and the floor, or
at most the absolute width where the row gives one. A missing or garbled file,
a row without exactly one of relative and absolute, and a value that is not a
finite number are refused.

``kaygap compare`` (below) holds every bounded figure at every corner. Beside
it, the unit tests hold one point of each predicted figure against a bench of
signoff or a closed-loop run of the hand calculation, each with its bound and
with the tolerance the test writes beside it, and the committed sweep of
`Corner pruning`_ holds every point of the full corner set with the bounds
alone.

.. list-table::
   :header-rows: 1
   :widths: 18 18 64

   * - Figure
     - Bound
     - Held at
   * - vref
     - ±1.0 %
     - tt, 27 °C, against ``bandgap_op.sp``
   * - tempco
     - ±30 %, 3 ppm/°C
     - tt against the temp bench, ff_rhigh in the card view against the
       card_temp bench
   * - vref swing
     - ±30 %, 0.25 mV
     - tt in both views against the temp and card_temp benches, and the card
       view at sf with res and cap high and 1.62 V against a run of the card
       bench. The prediction of the other view must miss at both points
   * - supply current
     - ±10 %
     - tt at −40, 27 and 125 °C against the supply bench, and in the card
       view at −40 and 125 °C against the card bench
   * - line
     - ±40 %, 0.02 mV/V
     - tt at −40, 27 and 125 °C, and sf with res and cap low at −40 °C,
       against the line bench
   * - σ(vref)/mean, σ(VA − VB)
     - ±25 % each
     - tt, 27 °C, against the 40 samples of the mc bench and of
       ``bandgap_mc.sp``. The bound is written for 200 samples, so this
       comparison carries about 11 % standard error on the simulated side
   * - dVref/dVoff
     - ±10 %
     - tt, 27 °C, at the top of R4 and at the tap, against
       ``bandgap_offset.sp``
   * - noise
     - ±25 %
     - tt at −40, 27 and 125 °C against the noise bench, at −40 and 125 °C in
       the card view against the card bench, fs with res and cap high at
       1.98 V and 125 °C against a run of the noise bench, and the figure
       without the bodies at tt, 27 °C against a run of the noise bench
       without its injectors
   * - PSRR
     - ±3 dB
     - tt at −40, 27 and 125 °C against the PSRR bench, and fs with res and cap
       high at 1.98 V and 125 °C against a run of it. The signed supply gain
       at tt, 27 °C is held at 10 Hz and 1 kHz as well, because the slope of
       vref against the supply passes through zero there
   * - phase margin
     - ±10°
     - tt at −40, 27 and 125 °C against the loop bench, with the crossing
       within 3 % and the gain at 1 mHz within 0.5 dB, and fs with res and
       cap high at 1.98 V and 125 °C against a run of it

The offset terms of σ(VA − VB) are also held apart against
equation (7) of the hand calculation with the tables' own coefficients, within
5 %, because each of them alone can move σ(VA − VB) by less than the bound.

Corner pruning
--------------

``kaygap corners`` evaluates every figure that a row bounds over the full
corner set and keeps, for each figure, the points that set its worst value.
It uses the operating point and the small-signal model of ``kaygap predict``.
The full set is the five process corners tt, ss, ff, sf and fs, each with res
and cap together at their low, typical or high sheet corner, at −40, 27 and
125 °C and at 1.62, 1.8 and 1.98 V, 135 points. The sheet corner moves the PNP
and resistor tables. Ccomp is a MOS capacitor, which the cap corner does not
move. A figure that spans an axis has no point on that axis.

.. list-table::
   :header-rows: 1
   :widths: 30 22 48

   * - Figure
     - Points
     - Taken at
   * - supply current, noise at 10 kHz (both views), PSRR, phase margin
     - 135
     - every process, sheet, temperature and supply
   * - tempco (both views)
     - 45
     - every process, sheet and supply, over −40 to 125 °C
   * - line
     - 45
     - every process, sheet and temperature, over 1.62 to 1.98 V
   * - spread
     - 45
     - every process, sheet and supply, at 27 °C where the mc row runs

The margin of a value is its distance inside the row's limit: the limit less
the value for a max, the value less the limit for a min, and below zero for a
value that misses. With m\ :sub:`w` the least margin over the full set, a point
of margin m is kept when

.. math::

   m - m_w \le 0.10\,|m_w|

so with a noise worst of 250 nV/√Hz against a limit of 300, every point up to
245 nV/√Hz is kept, and with a worst that misses by 20, every point within 2
of it. A figure far inside its limit keeps many points, because its band is
wide: the line sensitivity, at most 0.44 mV/V against 5, keeps every point.

build/sizing/corners.json holds, for each figure, the row and its limit, the
worst value and its point, the counts of the full and the pruned set, the
kept points with their values and every value of the full set. The command
prints the same per figure, with the ratio of the full set to the pruned one.
``make corners`` runs it with ``--jobs`` set to the make's JOBS, one process
and sheet corner a worker, and ``make`` runs it before the benches.

Full sweep
~~~~~~~~~~

``make sweep`` runs the project's benches at every point of the full set,
outside CI, and writes tests/cases/sweep.csv from the runs. benches/sweep.py
writes each deck as signoff does: the combined library at the point's process
and sheet corner, the options of signoff/bandgap.toml with seed 1, one
ngspice thread, the written schematic of build/cells/ and the bench's own
post. The loop and card benches run as the commands that signoff starts,
with its environment. A bench that sweeps temperature (temp, card_temp) runs
at 27 °C and one that sweeps the supply (line) at 1.8 V. Each run is kept in
build/sweep/ with a result.json and is not run again, and a folder of runs of
another schematic is refused. The mc bench is not swept, so the spread has no
swept value.

sweep.csv gives one value a row (figure, process, res, temp, vdd, value),
where an empty temp or vdd is an axis that the figure spans, and ``failed``
marks a point at which the bench refused the block. Its first line names the
commit and the sha256 of the schematic without its comment lines. A missing or
garbled file, an unknown figure, a point outside the figure's set, a point given
twice or missing, and a value that is not a finite number are refused.

tests/test_corners.py holds the pruned set of build/sizing/corners.json
against the sweep: for each figure the worst swept value on the pruned points
must equal the worst swept value on the full set within 5 % of the row's
limit. A failed point is worse than any number, so a failed point outside the
pruned set is a miss. The test fails when the sweep was run on another
schematic. It also holds every prediction of the full set against its swept
value with the bounds of signoff/prediction.bounds.toml, the card-view figures
with the bound of their figure.

The sweep of tests/cases/sweep.csv was run by ``python3 benches/sweep.py run
--jobs 2`` under ``taskset -c 0,1`` at commit 5aa91a6, on the sizing that
``make`` builds from design/bandgap.toml. Its 810 runs took 1663 s of wall time
and 55 CPU minutes, and none failed. The temp bench took most of it, about 38 s
a run against 0.5 to 1.7 s for the point benches. At commit e9dc28f, which
has the same kaygap package, ``make corners JOBS=2`` under ``taskset -c 0,1``
took 82 s of wall time and 161 s of CPU time, and 100 s in the run of
.ci/run on a clean clone of commit 5269cc7 held to 2 cores.

.. list-table::
   :header-rows: 1
   :widths: 17 9 27 27 11 9

   * - Figure
     - Kept
     - Worst predicted
     - Worst swept, full set
     - Pruned set
     - Largest error
   * - tempco (ppm/°C)
     - 6 of 45
     - 36.68, ss, res high, 1.62 V
     - 37.06, ss, res high, 1.62 V
     - 37.06
     - 0.61
   * - tempco, card (ppm/°C)
     - 3 of 45
     - 37.53, sf, res high, 1.98 V
     - 37.31, sf, res high, 1.98 V
     - 37.31
     - 0.28
   * - supply current (µA)
     - 45 of 135
     - 23.58, ff, res low, 27 °C, 1.98 V
     - 23.59, ff, res low, 27 °C, 1.98 V
     - 23.59
     - 0.04
   * - supply current, card (µA)
     - 15 of 135
     - 29.69, ff, res low, 125 °C, 1.98 V
     - 29.71, ff, res low, 125 °C, 1.98 V
     - 29.71
     - 0.04
   * - line (mV/V)
     - 45 of 45
     - 0.437, fs, res low, 125 °C
     - 0.438, fs, res low, 125 °C
     - 0.438
     - 0.005
   * - noise (nV/√Hz)
     - 3 of 135
     - 248.2, sf, res high, 125 °C, 1.98 V
     - 248.3, sf, res high, 125 °C, 1.98 V
     - 248.3
     - 0.44
   * - noise, card (nV/√Hz)
     - 3 of 135
     - 242.9, sf, res high, −40 °C, 1.98 V
     - 243.1, sf, res high, −40 °C, 1.98 V
     - 243.1
     - 0.43
   * - PSRR (dB)
     - 8 of 135
     - 60.23, fs, res low, −40 °C, 1.62 V
     - 60.29, fs, res low, −40 °C, 1.62 V
     - 60.29
     - 1.35
   * - phase margin (°)
     - 3 of 135
     - 54.80, sf, res high, −40 °C, 1.62 V
     - 54.25, sf, res high, −40 °C, 1.62 V
     - 54.25
     - 0.57
   * - spread (σ/mean)
     - 6 of 45
     - 0.00523, sf, res high, 27 °C, 1.98 V
     - not swept
     - not swept
     - not swept

Every pruned set holds the swept worst point itself, so the pruned and the
full worst are equal for every swept figure, and no figure is a listed miss.
The largest error is that of a prediction against its swept value over the
whole set, and every one lies within its bound of
signoff/prediction.bounds.toml. The noise of the simulated view is worst at
125 °C, because its resistor bodies keep their value over temperature while
their thermal noise rises with it. The card view is worst at sf, res high,
−40 °C, where the bodies are at their highest value and the PNP's beta at its
lowest (finding R13).
The spread is a listed miss of both tests (xfail), because the mc bench is not
swept.

Sizing
------

``kaygap size`` sizes the block from design/bandgap.toml, which holds the
targets and the starting choices of the designer. The rows and corners are not
repeated there: the file names signoff/bandgap.toml, and the limits come from
the locked file that it includes.

.. list-table::
   :header-rows: 1

   * - Key
     - Contents
   * - kit, config
     - the kit whose library built the tables, and the signoff configuration
       whose corners and rows apply
   * - targets
     - vref at tt and 27 °C and the PNP branch current Iq at tt and 27 °C,
       each with the tolerance within which the sizing must land on it (the
       reasons stand beside them in the file), the supply-current budget and the phase-margin target at every corner and
       temperature, the least headroom, and the share of each row's limit that
       every figure must keep (margin)
   * - pnp
     - the PNP unit, the starting ratio N = 8 and the candidates 8, 24 and 48;
       N + 1 must be the square of an odd number, because Q1 sits at the
       centre of a square array inside a ring of dummies
   * - resistor
     - the res_xhigh_po device, unit width and length, the shortest trim
       segment and the trim step, and the dummies at each end of the array
   * - mirror, pair, tail
     - the unit of each role (device, w, l) and its gm/ID; the bias branch M4
       against M1, and the tail current against the branch current
   * - compensation
     - the gate-capacitor unit and the range of its count
   * - startup
     - the start-up groups as drawn (device, w, l, count)

Every candidate N is sized by the steps below, which follow the hand
calculation. Each step reads the tables at tt and 27 °C unless it says
otherwise.

#. R3 is ΔVEB/Iq, with ΔVEB the difference of VEB between one unit and N
   units at the target Iq, as whole units and a trim segment of its own
   between the shortest trim and one unit longer, its length rounded to the
   trim step. An R3 shorter than one unit and the shortest trim is its trim
   segment alone, and one shorter than the shortest trim misses
   ``resistor_range``.
#. The zero-TC ratio K of the ideal core is taken along Iq(T) in both
   resistor views (`Figures`_), and the first R2 is the mean of the two times
   R3, as an even count of whole units and a trim segment: R2a and R2b cannot
   both take the array's middle slot, so an odd count gives its last unit to
   the trim, which then lies up to two units above the shortest trim.
#. A first R4 puts its top at the middle of VEB1 between −40 and 125 °C of
   the ideal core, and its tap R4b gives the vref target at the ideal branch
   current, as in the last step below.
#. The current of one unit at its role's gm/ID is read from the unit table
   (the mirror at VSD = 1.8 V − VA, the pair at VDS = 0.6 V, the tail at
   0.3 V). M1 to M3 carry the branch current at that density, M4 is the bias
   share of M1, the diode mb and the tail mt carry M4's current and the tail
   share of the branch current at the tail's density, the load runs at the
   mirrors' density so that the amplifier rests at the mirror gate voltage,
   and the pair carries half the tail at its own density. A first sizing
   whose supply current at tt and 27 °C already exceeds the budget in either
   view misses at this step.
#. The trim is placed on the closed loop. The worst box tempco over the
   locked corners is computed in each view on a 15 °C grid from −40 to 125 °C.
   The simulated view's tempco falls as R2 grows and the card view's rises,
   so their difference is solved for by false position over one unit of trim,
   and a unit moves in or out of R2 when the balance lies outside it. The trim
   is rounded to its step, and R2/R3 must then lie within 0.2 % of the
   balance.
#. The counts are computed again from the closed-loop operating point, and
   the trim again, until the counts no longer move.
#. R4 is placed on the closed loop: R4b is vref/I3 at the output current
   I3 solved at tt and 27 °C, as whole units and a trim segment of its own,
   and R4a the whole count nearest to putting the top of R4 at the middle of
   VEB1, at least one unit. Only one string may have an odd count, so when R3
   is odd R4b gives its odd unit to its trim and R4a takes the nearest even
   count, at least two. The top moves the output mirror's drain and so I3,
   and the tap is placed again until it stays.
#. The compensation is the least count whose worst phase margin over every
   corner and temperature meets the target.
#. The designed vref is the predicted vref at tt and 27 °C, to 1 mV, and the
   vref and the current of each PNP branch at tt and 27 °C are written
   beside their targets under ``targets`` of the sizing.

Each candidate is then predicted at every corner by the same code as
``kaygap predict``. It misses when a row keeps less than the design's margin
of its limit, when the vref or the PNP branch current at tt and 27 °C lies
outside its tolerance of its target (``vref_target``, ``pnp_current_target``;
the current of the branch further from the target counts), when the supply
current, phase margin or least headroom misses its target, when the kick device of the start-up carries more than 1 % of the
branch current at rest at any corner and temperature (the start-up has not
released), or when the resistor array cannot be laid out, because the layout
mirrors every string about one middle slot that a single odd string may take.
Of the candidates that miss nothing, the smallest N is kept whose least margin
lies within one point of the greatest, since a larger array must buy margin.
When none meets, the command fails and names every candidate's misses, and no
build/sizing/bandgap.json is left behind.

An error inside one candidate is that candidate's miss, and the others are
sized and judged as usual. An error while sizing (a PNP ratio that the table
lacks, a core that does not settle, counts that do not settle) misses
``sizing``, and one while predicting the sized block misses ``prediction``.
Every candidate that reached a sizing has it written as
build/sizing/bandgap_nN.json, kept or not, so that a missed candidate can be
netlisted and simulated. A candidate stopped by its supply-current or
phase-margin target is written with the sizing it had reached, and its line
gives the vref and Iq of that sizing beside their targets. ``kaygap size``
prints the vref and Iq reached beside their targets for every candidate, kept
or not. The candidates are recorded in candidates.json whether or not one is
kept.

A design file is refused, with the file and the key named, when it is missing
or not TOML, lacks a key, gives a number that is not finite and positive (or a
margin or tolerance of 1 or more), a device outside sky130_fd_pr, a candidate ratio whose
N + 1 is not the square of an odd number or that is given twice, a starting ratio that is not a
candidate, a compensation range that is empty, or a start-up group that is
missing, unknown or a stack of fewer than two units. A kit that is not under
PDK_ROOT fails before any table is read. The candidates are sized in parallel,
one a worker (``--jobs``, default one worker per candidate).

The candidates below were sized and predicted by ``kaygap size
design/bandgap.toml`` with the code of commit 1f9c93e, on the tables of
``kaygap tables --sizing design/bandgap.toml`` of the same code. Each figure is
the worst over the locked corners and temperatures (the spread at 27 °C, as
3σ/mean), with its margin to the limit of its row as a share of the limit; vref
and Iq are those at tt and 27 °C, with their error against the targets of
0.48 V and 2 µA.

.. list-table::
   :header-rows: 1

   * - Figure
     - N = 8
     - N = 24
     - N = 48
   * - R3 (units + trim)
     - 1 + 10 µm
     - 1 + 30 µm
     - 2 + 14.5 µm
   * - R2 (units + trim)
     - 12 + 32.5 µm
     - 12 + 33 µm
     - 12 + 33 µm
   * - K = R2/R3
     - 9.6863
     - 6.3624
     - 5.2315
   * - R4a + R4b (units + trim)
     - 2 + 4 + 32.5 µm
     - 2 + 4 + 32.5 µm
     - 2 + 4 + 32 µm
   * - vref at tt, 27 °C (V)
     - 0.4804 (+0.08%)
     - 0.4806 (+0.12%)
     - 0.4794 (-0.13%)
   * - Iq at tt, 27 °C (µA)
     - 1.993 (-0.33%)
     - 1.999 (-0.06%)
     - 2.003 (+0.14%)
   * - branch current (µA)
     - 4.632
     - 4.634
     - 4.638
   * - M1 to M3, M4 (units)
     - 8, 4
     - 8, 4
     - 8, 4
   * - load, pair (units a side)
     - 3, 6
     - 3, 6
     - 3, 6
   * - tail, diode (units)
     - 3, 2
     - 3, 2
     - 3, 2
   * - compensation (units)
     - 1
     - 6
     - 8
   * - tempco (ppm/°C)
     - 36.36 (+27%)
     - 36.35 (+27%)
     - 35.43 (+29%)
   * - tempco card (ppm/°C)
     - 34.96 (+30%)
     - 37.01 (+26%)
     - 36.05 (+28%)
   * - supply current (µA)
     - 23.56 (+41%)
     - 23.57 (+41%)
     - 23.58 (+41%)
   * - supply current card (µA)
     - 29.69 (+26%)
     - 29.69 (+26%)
     - 29.69 (+26%)
   * - line (mV/V)
     - 0.4281 (+91%)
     - 0.4066 (+92%)
     - 0.3946 (+92%)
   * - 3σ spread (%)
     - 1.914 (+4%)
     - 1.636 (+18%)
     - 1.549 (+23%)
   * - noise (nV/√Hz)
     - 2144.4 (-615%)
     - 263.5 (+12%)
     - 231.2 (+23%)
   * - noise card (nV/√Hz)
     - 2501.8 (-734%)
     - 259.9 (+13%)
     - 225.8 (+25%)
   * - psrr (dB)
     - 2.71 (-93%)
     - 68.77 (+72%)
     - 69.14 (+73%)
   * - phase margin (°)
     - 55.64 (+24%)
     - 56.54 (+26%)
     - 56.38 (+25%)
   * - vref at 125 °C less −40 °C, simulated view (mV)
     - -2.45 to -1.86
     - -2.40 to -1.82
     - -2.32 to -1.75
   * - vref at 125 °C less −40 °C, card view (mV)
     - +2.32 to +2.77
     - +2.44 to +2.94
     - +2.36 to +2.85
   * - kick current at rest, worst (share of branch)
     - 4.2e-01
     - 1.6e-05
     - 7.9e-06
   * - misses
     - noise, noise_card, psrr, spread, startup_release
     - none
     - none

N = 48 is kept: N = 24 meets every row and budget with a least margin of
12.2 % on the noise row, and N = 48 keeps 22.5 %, on the spread row, more
than one point above it, so the larger array buys margin. Both land within
0.15 % of the vref target and 0.2 % of the Iq target. R3 now lands on ΔVEB/Iq
with a trim segment, which lowers the branch current of N = 24 from 4.81 to
4.63 µA and moves its noise margin from 13.3 % to 12.2 % (both against
``kaygap size`` at commit ddac349), and N = 48, whose R3 of three whole units
gave 1.675 µA at that commit and odd R2 and R3 strings that the array could
not draw, is now sized at 2.0 µA with every string even. The units of the
MOS groups of N = 24 equal those of the hand sizing of design/bandgap_hand.json.
At N = 8, VA − VE2 is ΔVEB, about 54 mV at 27 °C, and the start-up's
comparator, drawn for N = 24 with three units on ve2 against one on va, holds the kick device on at up to 42 % of the branch
current at rest; the loop gain falls, which is why its noise and PSRR miss by
far. The start-up is taken as drawn for every candidate, so N = 8 is judged
with a comparator that was not sized for it.

The block of design/bandgap.toml before and after: before is the sizing that
``kaygap size`` wrote at commit ddac349 (N = 24, R3 and the tap of R4 in whole
units), after is that of commit 1f9c93e (N = 48). The predictions are those of
``kaygap size`` at each commit, the worst over the locked corners as above,
with the vref and Iq of each sizing at tt and 27 °C solved by ``kaygap
predict``'s solver. The schematic figures are the worst that ``signoff run
signoff/bandgap.toml`` printed for the schematic of each sizing, run outside CI
on this machine (the after run the whole configuration, the before run
``--only spec``).

.. list-table::
   :header-rows: 1

   * - Figure
     - predicted, before
     - predicted, after
     - schematic, before
     - schematic, after
     - limit or target
   * - N, R3, R2, R4a + R4b
     - 24; 2 units; 12 + 19.5 µm; 2 + 5 units
     - 48; 2 + 14.5 µm; 12 + 33 µm; 2 + 4 + 32 µm
     - —
     - —
     - —
   * - vref at tt, 27 °C (V)
     - 0.4832 (+0.66 %)
     - 0.4794 (−0.13 %)
     - —
     - —
     - 0.48 ± 1 %
   * - Iq at tt, 27 °C (µA)
     - 2.070 (+3.5 %)
     - 2.003 (+0.14 %)
     - —
     - —
     - 2 ± 2 %
   * - tempco (ppm/°C)
     - 36.42
     - 35.43
     - 36.69
     - 35.85
     - max 50
   * - tempco card (ppm/°C)
     - 37.20
     - 36.05
     - 36.92
     - 35.83
     - max 50
   * - supply current (µA)
     - 24.45
     - 23.58
     - 24.46
     - 23.59
     - max 40
   * - supply current card (µA)
     - 30.80
     - 29.69
     - 30.81
     - 29.70
     - max 40
   * - line (mV/V)
     - 0.455
     - 0.395
     - 0.460
     - 0.398
     - max 5
   * - spread, σ/mean (%)
     - 0.544
     - 0.516
     - 0.489
     - 0.462
     - max 0.667
   * - noise (nV/√Hz)
     - 260.0
     - 231.2
     - 260.0
     - 231.2
     - max 300
   * - noise card (nV/√Hz)
     - 256.7
     - 225.8
     - 256.9
     - 226.0
     - max 300
   * - psrr (dB)
     - 67.89
     - 69.14
     - 67.92
     - 69.16
     - min 40
   * - phase margin (°)
     - 56.80
     - 56.38
     - 56.40
     - 55.84
     - min 45
   * - start-up time (µs)
     - —
     - —
     - 9.77
     - 10.59
     - max 20
   * - starts, starts with mismatch
     - —
     - —
     - 1, 1
     - 1, 1
     - min 1

The sizing before lands 3.5 % above the Iq target, outside the tolerance that
is now judged, because its R3 was two whole units. The schematic's spread is
σ/mean of the 40 samples of the mc row at tt, and the predicted one is that of
the model at 27 °C. Every row of the schematic of either sizing meets its
limit; the extracted rows were not run at those commits, because the block had no
layout yet.

Predictions against the schematic
---------------------------------

The predictions below were made by ``kaygap predict`` at commit 5bbf378 on the
tables of ``kaygap tables --sizing design/bandgap_hand.json`` of the same
code, and the schematic figures by ``signoff run signoff/bandgap.toml`` in the
same run of .ci/run on a clean clone. The later commits add the node
impedances and the signed vref/vdd at 1 kHz, and change no other prediction
and no bench (a run of .ci/run at f7dcfd3 gave the same figures). The schematic figures
are those of build/signoff/bandgap/spec/values.csv, the swing of vref is read
from the temp.txt that each temp and card_temp run leaves, and the crossing of
the loop from the log of each loop run. Every figure lies inside its bound of
signoff/prediction.bounds.toml.

Tempco, box method over −40 to 125 °C:

.. list-table::
   :header-rows: 1

   * - Corner
     - kaygap (ppm/°C)
     - temp bench (ppm/°C)
     - ratio
     - kaygap, card (ppm/°C)
     - card_temp bench (ppm/°C)
     - ratio
   * - tt
     - 34.16
     - 34.47
     - 0.991
     - 33.94
     - 33.68
     - 1.008
   * - ss_rhigh
     - 36.41
     - 36.69
     - 0.992
     - 34.17
     - 33.94
     - 1.007
   * - ss_rlow
     - 33.25
     - 33.75
     - 0.985
     - 31.04
     - 30.96
     - 1.003
   * - ff_rhigh
     - 34.65
     - 34.91
     - 0.992
     - 37.26
     - 36.92
     - 1.009
   * - ff_rlow
     - 31.63
     - 32.28
     - 0.980
     - 33.52
     - 33.52
     - 1.000
   * - sf
     - 32.78
     - 33.07
     - 0.991
     - 35.91
     - 35.78
     - 1.004
   * - fs
     - 34.89
     - 35.14
     - 0.993
     - 33.15
     - 32.94
     - 1.007

vref at 125 °C less vref at −40 °C. The simulated view falls and the card view
rises at every corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - kaygap (mV)
     - temp bench (mV)
     - ratio
     - kaygap, card (mV)
     - card_temp bench (mV)
     - ratio
   * - tt
     - -2.113
     - -2.163
     - 0.977
     - +2.706
     - +2.686
     - 1.008
   * - ss_rhigh
     - -2.404
     - -2.439
     - 0.986
     - +2.727
     - +2.708
     - 1.007
   * - ss_rlow
     - -2.040
     - -2.095
     - 0.974
     - +2.473
     - +2.466
     - 1.003
   * - ff_rhigh
     - -2.162
     - -2.198
     - 0.984
     - +2.971
     - +2.943
     - 1.009
   * - ff_rlow
     - -1.829
     - -1.887
     - 0.969
     - +2.671
     - +2.671
     - 1.000
   * - sf
     - -1.941
     - -1.991
     - 0.975
     - +2.858
     - +2.847
     - 1.004
   * - fs
     - -2.168
     - -2.220
     - 0.977
     - +2.645
     - +2.628
     - 1.007

Supply current, kaygap / supply or card bench. Over all 42 points of both
views the ratio lies between 0.999 and 1.000, so the 27 °C column is left out.

.. list-table::
   :header-rows: 1

   * - Corner
     - simulated, −40 °C (µA)
     - simulated, 125 °C (µA)
     - card, −40 °C (µA)
     - card, 125 °C (µA)
   * - tt
     - 20.71 / 20.72
     - 20.69 / 20.69
     - 17.64 / 17.64
     - 26.68 / 26.68
   * - ss_rhigh
     - 18.00 / 18.00
     - 17.97 / 17.98
     - 15.20 / 15.20
     - 23.64 / 23.65
   * - ss_rlow
     - 24.32 / 24.33
     - 24.27 / 24.28
     - 20.89 / 20.89
     - 30.69 / 30.70
   * - ff_rhigh
     - 18.04 / 18.05
     - 18.03 / 18.03
     - 15.24 / 15.24
     - 23.71 / 23.72
   * - ff_rlow
     - 24.38 / 24.39
     - 24.35 / 24.36
     - 20.94 / 20.94
     - 30.80 / 30.81
   * - sf
     - 20.72 / 20.72
     - 20.70 / 20.71
     - 17.65 / 17.65
     - 26.70 / 26.70
   * - fs
     - 20.68 / 20.68
     - 20.64 / 20.65
     - 17.61 / 17.61
     - 26.61 / 26.63

Line sensitivity, kaygap / line bench. At 27 °C every figure lies below the
floor of 0.02 mV/V of its bound. With the 0.1 V drain grid of the earlier
tables the ratio at sf was 0.874 at −40 °C and 0.653 at 27 °C, and 1.119 at
ss_rlow, −40 °C. Since the drain spline takes the table's gds as its slope
(finding R27), the 27 °C figures, each the spread of a curve that is flat
within a few µV over the supply range, lie 0.66 to 1.15 times the bench.

.. list-table::
   :header-rows: 1

   * - Corner
     - −40 °C (mV/V)
     - 27 °C (mV/V)
     - 125 °C (mV/V)
   * - tt
     - 0.281 / 0.279
     - 0.008 / 0.009
     - 0.382 / 0.385
   * - ss_rhigh
     - 0.235 / 0.232
     - 0.012 / 0.013
     - 0.337 / 0.339
   * - ss_rlow
     - 0.270 / 0.266
     - 0.011 / 0.012
     - 0.410 / 0.412
   * - ff_rhigh
     - 0.289 / 0.282
     - 0.011 / 0.011
     - 0.368 / 0.380
   * - ff_rlow
     - 0.346 / 0.341
     - 0.018 / 0.016
     - 0.455 / 0.460
   * - sf
     - 0.206 / 0.200
     - 0.011 / 0.017
     - 0.344 / 0.351
   * - fs
     - 0.341 / 0.338
     - 0.015 / 0.014
     - 0.444 / 0.446

Noise at 10 kHz, kaygap / noise bench, and in the card view / card bench. Over
the 21 points of each view the ratio lies between 0.998 and 1.001; the card
view's 27 °C column is left out. The three largest sources at the worst corner,
sf and 125 °C, are Q1's flicker noise (126.8 nV/√Hz), M2's thermal noise
(94.2) and that of the pair's side on node A (91.6). At tt and 27 °C the
sources of Q1 and Q2 flicker, M1, M2, M3 and the pair's thermal noise, and the
R3 and R2b bodies, lie within 0.3 % of the contributions that a .noise run of
the noise bench gives for the same devices.

.. list-table::
   :header-rows: 1

   * - Corner
     - −40 °C (nV/√Hz)
     - 27 °C (nV/√Hz)
     - 125 °C (nV/√Hz)
     - card, −40 °C (nV/√Hz)
     - card, 125 °C (nV/√Hz)
   * - tt
     - 196.6 / 196.5
     - 208.3 / 208.5
     - 232.9 / 232.9
     - 212.2 / 212.3
     - 205.5 / 205.8
   * - ss_rhigh
     - 203.8 / 203.9
     - 218.6 / 218.7
     - 246.9 / 247.1
     - 221.9 / 222.1
     - 215.1 / 215.2
   * - ss_rlow
     - 174.2 / 174.2
     - 186.7 / 186.9
     - 211.4 / 211.5
     - 187.6 / 187.8
     - 188.7 / 188.6
   * - ff_rhigh
     - 218.1 / 218.2
     - 229.3 / 229.4
     - 253.2 / 253.4
     - 236.3 / 236.3
     - 221.9 / 221.9
   * - ff_rlow
     - 188.3 / 188.4
     - 197.4 / 197.7
     - 218.1 / 218.1
     - 201.9 / 201.9
     - 195.5 / 195.4
   * - sf
     - 239.2 / 239.2
     - 244.4 / 244.5
     - 260.0 / 260.0
     - 256.7 / 256.9
     - 231.2 / 231.3
   * - fs
     - 177.3 / 177.3
     - 193.5 / 193.6
     - 222.3 / 222.3
     - 192.1 / 192.1
     - 196.0 / 196.1

PSRR at 1 kHz, kaygap / PSRR bench. The predictions lie between 1.16 dB below
and 1.07 dB above the bench. At 27 °C the slope of vref against the supply
passes through zero, so the rejection there reaches 94 to 111 dB and is set by
a few µV/V. The signed vref/vdd at 1 kHz lies within 3.4 µV/V of the bench in
its real part and within 0.4 µV/V in its imaginary part at every point; at fs
and 27 °C its real part is −0.53 µV/V against +0.64 µV/V of the bench.

.. list-table::
   :header-rows: 1

   * - Corner
     - −40 °C (dB)
     - 27 °C (dB)
     - 125 °C (dB)
   * - tt
     - 72.6 / 72.6
     - 102.6 / 102.0
     - 69.3 / 69.3
   * - ss_rhigh
     - 74.0 / 74.0
     - 96.9 / 96.4
     - 70.3 / 70.4
   * - ss_rlow
     - 72.8 / 72.8
     - 99.6 / 98.6
     - 68.8 / 68.8
   * - ff_rhigh
     - 72.5 / 72.5
     - 100.5 / 100.5
     - 69.4 / 69.5
   * - ff_rlow
     - 71.0 / 71.0
     - 107.4 / 108.6
     - 67.9 / 67.9
   * - sf
     - 74.3 / 74.4
     - 94.9 / 94.5
     - 70.1 / 70.1
   * - fs
     - 71.1 / 71.1
     - 111.1 / 111.2
     - 68.1 / 68.1

Phase margin, kaygap / loop bench, and the crossing at −40 °C. The margins lie
0.13 to 0.40° above the bench, the crossings within 0.2 % of it at every
corner and temperature, and the gain at 1 mHz within 0.05 dB.

.. list-table::
   :header-rows: 1

   * - Corner
     - −40 °C (°)
     - 27 °C (°)
     - 125 °C (°)
     - crossing, −40 °C (kHz)
   * - tt
     - 58.6 / 58.3
     - 63.3 / 63.0
     - 68.3 / 68.1
     - 259 / 259
   * - ss_rhigh
     - 56.8 / 56.4
     - 62.0 / 61.7
     - 67.4 / 67.2
     - 258 / 258
   * - ss_rlow
     - 59.3 / 59.0
     - 63.9 / 63.7
     - 68.7 / 68.6
     - 289 / 289
   * - ff_rhigh
     - 58.3 / 57.9
     - 62.9 / 62.6
     - 68.0 / 67.8
     - 232 / 231
   * - ff_rlow
     - 60.3 / 60.1
     - 64.5 / 64.4
     - 69.2 / 69.1
     - 265 / 265
   * - sf
     - 57.2 / 56.9
     - 62.4 / 62.1
     - 67.6 / 67.4
     - 284 / 284
   * - fs
     - 60.2 / 59.9
     - 64.4 / 64.1
     - 69.2 / 69.0
     - 230 / 230

At tt and 27 °C kaygap predicts σ(vref)/mean = 0.523 %, against 0.489 % from
the 40 samples of the mc bench (ratio 1.07, about 11 % standard error on the
bench figure), and σ(VA − VB) = 0.328 mV, against 0.315 mV from the 40
samples of ``bandgap_mc.sp`` (Hand calculation of the bandgap, section Offset
and mismatch). Of σ(VA − VB), the pair gives 0.262 mV and the load 0.196 mV,
against 0.262 and 0.190 mV from equation (7) of the hand calculation with the
coefficients and gm/ID of the tables. The offset gain is −4.420 V/V at the top
of R4 and −3.157 V/V at the tap, against −4.42 and −3.16 V/V from the ±1 mV
step of ``bandgap_offset.sp``. vref at tt and 27 °C is 0.48316 V, against
0.48323 V of ``bandgap_op.sp``.

Compare
-------

``kaygap compare --schematic`` holds the predictions of
build/sizing/predictions.json against ngspice runs of the written schematic
that it makes itself. It takes the corners from signoff/bandgap.toml and the
bounds from signoff/prediction.bounds.toml, and runs the project's benches as
signoff writes them: the corner's includes of the combined library, the solver
options of the ``[spice]`` table, ``.temp`` and ``.param vdd``, the files of
the block in the order of ``block_files()``, and then the body of the deck.
The post scripts of benches/ judge and read each run, and loop.py and card.py
are started with the header and netlist that signoff would hand them. Every
run is one ngspice thread in a folder of its own under build/compare, with a
fixed seed, and ``--jobs`` runs go at once (2 by default).

.. list-table::
   :header-rows: 1
   :widths: 22 22 34 22

   * - Figure
     - Prediction
     - Simulated by
     - Held at
   * - vref
     - vref
     - the operating point of the supply bench
     - tt, 27 °C
   * - tempco, vref swing
     - tempco, vref_swing
     - temp bench
     - every corner
   * - the same in the card view
     - tempco_card, vref_swing_card
     - card.py temp
     - every corner
   * - supply current
     - supply_current
     - supply bench
     - every corner at −40, 27 and 125 °C
   * - supply current, card view
     - supply_current_card
     - card.py supply
     - every corner at −40, 27 and 125 °C
   * - noise at 10 kHz
     - noise
     - noise bench with the injectors of build/cells/body_noise.spice
     - every corner at −40, 27 and 125 °C
   * - noise, card view
     - noise_card
     - card.py noise
     - every corner at −40, 27 and 125 °C
   * - line
     - line
     - line bench
     - every corner at −40, 27 and 125 °C
   * - PSRR at 1 kHz
     - psrr
     - PSRR bench
     - every corner at −40, 27 and 125 °C
   * - phase margin
     - phase_margin
     - loop.py
     - every corner at −40, 27 and 125 °C
   * - σ(vref)/mean, σ(VA − VB)
     - spread, offset
     - 200 mismatch samples
     - tt, 27 °C
   * - dVref/dVoff
     - offset_gain_tap
     - a 1 mV step of the offset source
     - every corner at −40, 27 and 125 °C

Noise is compared like for like. ngspice makes the kit's res_xhigh_po body a
noiseless B source in ``.noise``, and the noise bench restores the thermal
noise of each string's body with its injectors, which is the body noise that
kaygap predicts. The card view has plain bodies with their own noise and no
injectors.

The spread is drawn from ten decks (seeds 7001 to 7010), each holding 20
copies of the block on one supply with the kit's mismatch switched on. The kit
draws its mismatch parameters for each device instance, so every copy is a
sample of its own, which a test checks on 20 nfet units in one deck. The
copies are powered up by the 50 µs optran ramp and held for 20 µs, as
benches/mc.sp powers up its one copy, because a lone operating point misses
about one sample in 200 (finding R34). A copy whose vref ends outside the
rails, more than 5 % from the designed value, or spans more than 1 µV over the
last 10 µs of the hold fails its run. σ is taken with n − 1 over the 200
samples, so it carries about 5 % standard error.

The offset gain is measured on kaygap's own copy of the block, bandgap_offset,
in which a voltage source sits between node A and the gates of the mia units,
the input device on node A, so that those gates see VA − voff. One deck holds
two copies without mismatch, at voff = 0 and 1 mV, from one ``op``, and
dVref/dVoff is the difference of their vref over 1 mV. The loop moves VA − VB
by the step, and the run records that move beside the gain.

compare prints the prediction, the simulation, their ratio (simulation over
prediction), the bound and a verdict for every figure at every corner and
temperature, and then, for each figure, the entry that uses the largest share
of its bound. It exits non-zero on any miss, and on any run that gives no
figure: an ngspice error, a post script that refuses its run, or a missing
prediction or bound. A missed bound is never widened, and a miss stays on
signoff/pending with its figure.

Each run folder keeps result.json, with the figures and a digest of all that
they depend on: the corner header, the block's files, the injectors, the
sizing, the kit's library, kaygap/compare.py, and the decks and scripts of
benches/ that the run reads. A run whose digest is unchanged is not simulated
again, and is reported as reused; ``--fresh`` simulates every run. The
predictions are not part of the digest, since they are what is compared. That
is what keeps the drop_voff fault cheap: signoff runs the command on a clean
copy and on the patched one, and both copies carry build/compare from the
``make test`` that ran before.

``kaygap compare --extracted`` reads the figures that signoff run leaves in
build/signoff/bandgap/spec/values.csv and holds them against the predictions
with the same bounds: tempco, supply current and noise in both views, line,
PSRR and phase margin at every corner and temperature, and the spread of the mc
row from its 40 samples at tt, 27 °C. The bound of the spread is written for
200 samples, so that comparison carries about 11 % standard error. vref, the
swing, σ(VA − VB) and the offset gain have no row there, and are compared only
by ``--schematic``. A missing or unreadable file, a header other than
``row,where,value,unit,netlist``, a missing row, corner or temperature, and a
value that is not a finite number fail it. While the bandgap has no layout,
signoff's rows hold the schematic (netlist ``schematic``), so the command says
that the comparison is not yet meaningful and compares those rows.

``make test`` runs ``kaygap compare --schematic`` after the unit tests and
before signoff, and ``kaygap compare --extracted`` after signoff.

Results
~~~~~~~

In the run of .ci/run on a clean clone of commit a67f420 held to 2 cores,
``kaygap compare --schematic`` made its 171 runs in 610 s of wall time and
1216 s of ngspice and bench CPU time, and every one of its 199 figures agreed
with its prediction. A run of the same commit's code outside CI gave the same
table. The entry of each figure that uses the largest share of its bound:

.. list-table::
   :header-rows: 1

   * - Figure
     - Where
     - Prediction
     - Simulation
     - Ratio
     - Share of the bound
   * - vref
     - tt, 27 °C
     - 0.479356 V
     - 0.479416 V
     - 1.0001
     - 1 %
   * - tempco
     - ff_rlow
     - 31.01 ppm/°C
     - 31.50 ppm/°C
     - 1.0157
     - 5 %
   * - vref swing
     - ff_rlow
     - −1.752 mV
     - −1.806 mV
     - 1.0308
     - 10 %
   * - tempco, card view
     - fs
     - 32.19 ppm/°C
     - 31.91 ppm/°C
     - 0.9913
     - 3 %
   * - vref swing, card view
     - fs
     - 2.548 mV
     - 2.526 mV
     - 0.9912
     - 3 %
   * - supply current
     - fs, 125 °C
     - 19.886 µA
     - 19.908 µA
     - 1.0011
     - 1 %
   * - supply current, card view
     - fs, 125 °C
     - 25.632 µA
     - 25.655 µA
     - 1.0009
     - 1 %
   * - noise
     - ff_rlow, 27 °C
     - 176.5 nV/√Hz
     - 176.7 nV/√Hz
     - 1.0011
     - 0.4 %
   * - noise, card view
     - ss_rlow, −40 °C
     - 169.6 nV/√Hz
     - 169.8 nV/√Hz
     - 1.0014
     - 1 %
   * - line
     - ff_rlow, 27 °C
     - 0.0432 mV/V
     - 0.0414 mV/V
     - 0.9582
     - 9 %
   * - PSRR
     - ss_rlow, 27 °C
     - 94.84 dB
     - 95.89 dB
     - 1.0110
     - 35 %
   * - phase margin
     - ss_rhigh, −40 °C
     - 56.38°
     - 55.84°
     - 0.9904
     - 5 %
   * - σ(vref)/mean
     - tt, 27 °C
     - 0.4951 %
     - 0.5021 %
     - 1.0140
     - 6 %
   * - σ(VA − VB)
     - tt, 27 °C
     - 0.3297 mV
     - 0.3526 mV
     - 1.0692
     - 26 %
   * - dVref/dVoff
     - fs, 125 °C
     - −2.654
     - −2.623
     - 0.9884
     - 12 %

The offset gain at fs and 125 °C stands apart from the other 20 points, which
all lie between −2.648 and −2.656. The worst PSRR entries all sit at 27 °C,
where the slope of vref against the supply passes through zero.

Planted fault
~~~~~~~~~~~~~

The drop_voff fault of signoff/bandgap.toml applies tests/faults/drop_voff.patch
to a copy of the project, which leaves the pair and load terms, and with them
the amplifier offset Voff, out of the spread. Its build reruns ``kaygap
predict`` in the copy, so that the predictions follow the patch (finding R4),
and its command is ``kaygap compare --schematic``. The loop holds VA − VB at
the amplifier offset, so the patched predictions put σ(VA − VB) near zero and
the command must print ``MISS offset at tt, 27 C``.

In the run of .ci/run at commit a67f420, the patched predictions gave
σ(VA − VB) = 0.0162 mV at tt, 27 °C, against 0.3297 mV from the clean
predictions and 0.3526 mV from the 200 samples (ratio 21.7, 382 % of the
bound), and signoff's faults check reported drop_voff caught: the command
exited with 1 and printed the miss. σ(vref)/mean fell from 0.4951 % to
0.4605 %, which is still inside its bound of the simulated 0.5021 % (ratio
1.090), so the spread alone would not have caught the fault (finding R4). The
clean and the patched copy both took all 171 runs from build/compare.

What the predictions leave out
------------------------------

* the start-up rows and the area, which come from transients and a layout.
  A static check of the start-up comparator's trip does not decide the start:
  with msa at 3 units and mse at 1 the comparator can never kick, yet the
  start-up bench started at tt;
* the voltage coefficient of the res_xhigh_po body, since the resistor table
  is taken at 1 µA a segment;
* the kick device and the start-up pull-up stack in the operating point and
  the supply current (the small-signal model holds them), and every gate
  leakage;
* the temperature dependence of the MOS tables between −40, 27 and 125 °C,
  which is linear;
* the sampling error of the mismatch coefficients, 3.5 to 5 % for 200
  instances.
