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
   * - ``kaygap tables``
     - the combined model library of the kit
     - build/tables/
   * - ``kaygap netlist --sizing FILE``
     - a sizing file
     - build/cells/bandgap.spice
   * - ``kaygap predict --sizing FILE``
     - a sizing file, build/tables/, signoff/bandgap.toml and the limits it
       includes
     - build/sizing/predictions.json and a table on the terminal

``make netlist`` and ``make predict`` run the last two on the sizing file that
the Makefile's ``SIZING`` names, design/bandgap_hand.json by default.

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
       whether they hold the trim segment
   * - mos
     - one entry per group: device, unit w and l (µm), count, the drain,
       gate, source and body nets, ``series`` for a stack, the section of the
       schematic it is written under and a description
   * - cells
     - the instances of pnp_array and res_array with their nets in port
       order
   * - nets, vref_design
     - the names of the block's nets and the designed vref

The group names (m1, m2, m3, m4, mla, mlb, mia, mib, mt, mb, mc, ms, msa,
mse, msd, mso, mst, mk) are those of the topology in cells/bandgap.spice, and
the core equations below refer to them.

Netlist
-------

``kaygap netlist`` writes the bandgap subcircuit with every unit as an
instance of its own, named ``xGROUP_INDEX``, and never writes ``m=`` or
``mult=``. A series group is a stack whose inner nets are ``GROUP1`` up to
``GROUPn-1``. The first line of the file names the sizing file it was written
from. The arrays keep their hand-drawn schematics in cells/. signoff reads the
written schematic. A test holds it equal to the hand schematic
cells/bandgap.spice instance for instance (nets, model, w and l, order and
names aside).

A sizing file is refused, with the file and the key named, when it is missing
or not JSON, gives a key twice, lacks a key, gives a count that is not a
positive integer, a size that is not a positive finite number, a device
outside sky130_fd_pr, a net with whitespace, a group name that is not a
lower-case identifier, or a stack of fewer than two units.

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
along VDS, whose slope at each grid point is the secant across its two
neighbours, so that gds/ID changes smoothly between the steps of the grid (25 mV
up to 0.3 V, 0.1 V above). It is interpolated linearly in temperature between
−40, 27 and 125 °C.

The supply current is

.. math::

   I_{DD} = I_1 + I_2 + I_3 + I_4 + I_{tail} + I_{st}

where Ist is the start-up comparator's tail mst at vbn. Half of Ist flows in
the three units mse on ve2, which sit in saturation, and their VGS sets the
tail's drain voltage vsc. The pull-up stack (about 21 nA) and the kick
device are left out.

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

Until ``kaygap compare`` runs its own simulations at every corner, the unit
tests hold one point of each predicted figure against a bench of signoff or a
closed-loop run of the hand calculation, each with its bound and with the
tolerance the test writes beside it.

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

Noise, PSRR and phase margin are not predicted yet, so their bounds hold
nothing. The offset terms of σ(VA − VB) are also held apart against
equation (7) of the hand calculation with the tables' own coefficients, within
5 %, because each of them alone can move σ(VA − VB) by less than the bound.

Predictions against the schematic
---------------------------------

The predictions below were made by ``kaygap predict`` at commit 1d39d21 on the
tables of ``kaygap tables --sizing design/bandgap_hand.json`` of the same
code, and the schematic figures by ``signoff run signoff/bandgap.toml`` in the
same run of .ci/run on a clean clone. The later commits change no prediction
and no bench. The schematic figures are those of
build/signoff/bandgap/spec/values.csv, and the swing of vref is read from the
temp.txt that each temp and card_temp run leaves. Every figure lies inside its
bound of signoff/prediction.bounds.toml.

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
     - 34.17
     - 34.47
     - 0.991
     - 33.96
     - 33.68
     - 1.008
   * - ss_rhigh
     - 36.40
     - 36.69
     - 0.992
     - 34.17
     - 33.94
     - 1.007
   * - ss_rlow
     - 33.25
     - 33.75
     - 0.985
     - 31.05
     - 30.96
     - 1.003
   * - ff_rhigh
     - 34.67
     - 34.91
     - 0.993
     - 37.29
     - 36.92
     - 1.010
   * - ff_rlow
     - 31.59
     - 32.28
     - 0.979
     - 33.53
     - 33.52
     - 1.000
   * - sf
     - 32.77
     - 33.07
     - 0.991
     - 35.91
     - 35.78
     - 1.004
   * - fs
     - 34.96
     - 35.14
     - 0.995
     - 33.24
     - 32.94
     - 1.009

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
     - +2.708
     - +2.686
     - 1.008
   * - ss_rhigh
     - -2.403
     - -2.439
     - 0.986
     - +2.726
     - +2.708
     - 1.007
   * - ss_rlow
     - -2.040
     - -2.095
     - 0.974
     - +2.474
     - +2.466
     - 1.003
   * - ff_rhigh
     - -2.164
     - -2.198
     - 0.985
     - +2.973
     - +2.943
     - 1.010
   * - ff_rlow
     - -1.827
     - -1.887
     - 0.968
     - +2.672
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
     - -2.174
     - -2.220
     - 0.980
     - +2.652
     - +2.628
     - 1.009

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
     - 24.36 / 24.36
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
ss_rlow, −40 °C.

.. list-table::
   :header-rows: 1

   * - Corner
     - −40 °C (mV/V)
     - 27 °C (mV/V)
     - 125 °C (mV/V)
   * - tt
     - 0.280 / 0.279
     - 0.009 / 0.009
     - 0.380 / 0.385
   * - ss_rhigh
     - 0.239 / 0.232
     - 0.012 / 0.013
     - 0.335 / 0.339
   * - ss_rlow
     - 0.269 / 0.266
     - 0.012 / 0.012
     - 0.408 / 0.412
   * - ff_rhigh
     - 0.288 / 0.282
     - 0.011 / 0.011
     - 0.366 / 0.380
   * - ff_rlow
     - 0.344 / 0.341
     - 0.017 / 0.016
     - 0.451 / 0.460
   * - sf
     - 0.204 / 0.200
     - 0.014 / 0.017
     - 0.342 / 0.351
   * - fs
     - 0.341 / 0.338
     - 0.015 / 0.014
     - 0.443 / 0.446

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

What the predictions leave out
------------------------------

* noise, PSRR and phase margin, which need the small-signal model;
* a comparison at every corner, and at points off the locked corners, which
  are the work of ``kaygap compare`` and of the corners stage;
* the voltage coefficient of the res_xhigh_po body, since the resistor table
  is taken at 1 µA a segment;
* the kick device, the start-up pull-up stack and every gate leakage;
* the temperature dependence of the MOS tables between −40, 27 and 125 °C,
  which is linear;
* the sampling error of the mismatch coefficients, 3.5 to 5 % for 200
  instances.
