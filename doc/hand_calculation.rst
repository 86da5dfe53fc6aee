Hand calculation of the bandgap
===============================

The schematic ``cells/bandgap.spice`` is a Banba current-mode bandgap with
N = 24, sized from the equations below at tt, 27 °C and 1.8 V. Mirror outputs M1 and M2 feed
nodes A and B. Node A is the emitter of Q1 and drains to ground through R2a.
Node B drives the emitter of Q2 (24 units) through R3 and drains to ground
through R2b. The error amplifier holds A and B equal, and M3 copies the branch
current into R4 = R4a + R4b, whose tap is ``vref``.

Every number below names the equation or the deck that made it. The decks are
in ``design/runs/`` and ``make hand`` runs them (see `Runs`_). Figures that
come from the scratch sizing runs and were not remade are marked "scratch run,
not kept".

Core equations
--------------

With K = R2/R3, Vt = kT/q and an amplifier offset Voff = VA − VB held by the
loop, the core obeys

.. math::

   I_q = \frac{V_t \ln N}{R_3}                                       \qquad (1)

   V_A = V_{EB1}(I_q)                                                 \qquad (2)

   I = I_q + \frac{V_A}{R_2}                                          \qquad (3)

   V_{top} = R_4 I = \frac{R_4}{R_2}\left(V_{EB1} + K V_t \ln N\right),
   \qquad V_{ref} = k V_{top}, \quad k = \frac{R_{4b}}{R_4}           \qquad (4)

   \frac{dV_{top}}{dV_{off}} = -R_4 F \left(\frac{F}{R_3} + \frac{1}{R_2}\right),
   \qquad F = 1 + \frac{r_e}{R_2}, \quad r_e = \frac{V_t}{I_q}        \qquad (5)

Equation (5) includes the Voff/R2 unbalance of the R2 currents, which flows
through the emitter resistance re. At the tap the sensitivity is k times (5).

At 27 °C, Vt is 25.865 mV and Vt ln 24 is 82.20 mV. The PNP pair gives
ΔVEB = 83.21 mV between one unit and 24 units at 2 µA each (``devices.sp``),
1.2 % above Vt ln 24, as an emission coefficient of 1.012 would give. The
calculation below uses the measured ΔVEB where the current matters and
states where Vt ln N alone is used.

The supply current and the mismatch follow from the device ratios:

.. math::

   I_{dd} = 3I + I_{M4} + I_{tail} + I_{su},\quad I_{M4} = \tfrac{4}{8} I,
   \quad I_{tail} = \tfrac{3}{2} I_{M4},\quad I_{su} = \tfrac{4.5}{20} I_{M4}  \qquad (6)

   \sigma_{V_{off}} = \sqrt{\sigma_{pair}^2 + \sigma_{load}^2},\quad
   \sigma_{pair} = \frac{\sqrt2 A_n}{\sqrt{WL_{pair}}},\quad
   \sigma_{load} = \frac{\sqrt2 A_p}{\sqrt{WL_{load}}}
   \frac{(g_m/I_D)_p}{(g_m/I_D)_n}                                    \qquad (7)

   \sigma\left(\frac{\Delta I}{I}\right) = (g_m/I_D)_p
   \frac{\sqrt2 A_p}{\sqrt{WL_{branch}}}                              \qquad (8)

Here A is the threshold σ of one device times the square root of its area,
5.46 mV·µm for nfet_01v8_lvt and 10.89 mV·µm for pfet_01v8_lvt, and WL is the
total gate area of one side.

Chosen values
-------------

.. list-table::
   :header-rows: 1
   :widths: 26 30 44

   * - Item
     - Value
     - Source
   * - PNP ratio N
     - 24 (``cells/pnp_array.spice``)
     - eq. (5), the offset gain falls as 1/ln N (ln 24 is 1.53 times ln 8)
   * - resistor unit
     - res_xhigh_po_2p85, L = 28 µm, 20.090 kΩ
     - ``devices.sp``, at 2 µA
   * - R3
     - 2 units, 40.18 kΩ
     - eq. (1) with Iq near 2 µA gives 41.1 kΩ, and 2 units is the nearest
       whole count
   * - R2a, R2b
     - 12 units + 19.5 µm trim, 255.09 kΩ each
     - trim segment of 14.006 kΩ (``devices.sp``), length set between the
       optima of the two resistor views (``bandgap_trim.sp``,
       ``bandgap_card.sp``), see `Resistor temperature coefficient`_
   * - K = R2/R3
     - 6.349
     - ratio of the two rows above
   * - R4a, R4b
     - 2 and 5 units, R4 = 140.63 kΩ, k = 5/7
     - eq. (4) puts the top of R4 at 0.676 V, inside the range of VEB1 over
       temperature, 0.509 to 0.818 V at 2 µA (``devices.sp``)
   * - mirror unit
     - pfet_01v8_lvt W4 L20 at 0.6 µA
     - VSG 0.829 V at tt, 27 °C and 1.020 V at sf, −40 °C (``devices.sp``)
   * - M1, M2, M3
     - 8 units each
     - eq. (3) gives I = 4.810 µA, or 0.601 µA a unit
   * - M4
     - 4 units, 2.40 µA
     - eq. (6)
   * - amplifier load
     - 3 + 3 mirror units
     - half the tail of eq. (6) gives 0.6 µA a unit, the density of the
       mirrors, so the amplifier output rests at the mirror gate voltage
   * - input pair
     - 6 × nfet_01v8_lvt W20 L6 each side, body at the common source, 720 µm²
       a side
     - 0.3 µA a unit, VGS 0.381 V, gm/ID 24.7 /V (``devices.sp``)
   * - tail
     - 3 × nfet_01v8 W10 L2 from a 2-unit diode fed by M4
     - eq. (6) gives 3.61 µA, with VGS of 0.559 V at 1.2 µA a unit
       (``devices.sp``)
   * - compensation
     - 6 × pfet_01v8_lvt W20 L20 gate capacitors from vg to vdd
     - 16.3 pF at the operating point (``bandgap_loop.sp``)
   * - start-up
     - comparator of va against ve2, see `Start-up`_
     - sized in the scratch runs, currents from ``bandgap_op.sp``

Device figures
--------------

The single-device runs (``devices.sp`` at each corner) give the values that
the hand calculation reads. The mirror unit is at 0.6 µA with its drain at
1.0 V, the pair unit at 0.3 µA and 0.5 V, and Q1 and the 24 units of Q2 at
2 µA each.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temp (°C)
     - VSG (V)
     - gm/ID p (/V)
     - VGS pair (V)
     - gm/ID pair (/V)
     - VEB1 (V)
     - ΔVEB (mV)
   * - tt
     - −40 / 27 / 125
     - 0.902 / 0.829 / 0.715
     - 6.76 / 5.73 / 4.81
     - 0.436 / 0.381 / 0.308
     - 28.1 / 24.7 / 20.3
     - 0.8182 / 0.6977 / 0.5088
     - 64.59 / 83.21 / 110.54
   * - ss
     - −40 / 27 / 125
     - 0.974 / 0.900 / 0.785
     - 6.98 / 5.88 / 4.93
     - 0.455 / 0.400 / 0.327
     - 28.1 / 24.7 / 20.2
     - 0.8186 / 0.6981 / 0.5091
     - 64.61 / 83.22 / 110.55
   * - ff
     - −40 / 27 / 125
     - 0.833 / 0.760 / 0.646
     - 6.48 / 5.53 / 4.66
     - 0.417 / 0.362 / 0.288
     - 28.1 / 24.7 / 20.3
     - 0.8178 / 0.6974 / 0.5085
     - 64.59 / 83.20 / 110.52
   * - sf
     - −40 / 27 / 125
     - 1.020 / 0.946 / 0.829
     - 7.14 / 6.01 / 5.03
     - 0.409 / 0.355 / 0.281
     - 28.1 / 24.7 / 20.3
     - 0.8159 / 0.6958 / 0.5072
     - 64.55 / 83.16 / 110.48
   * - fs
     - −40 / 27 / 125
     - 0.788 / 0.716 / 0.602
     - 6.22 / 5.34 / 4.52
     - 0.463 / 0.408 / 0.335
     - 28.1 / 24.7 / 20.2
     - 0.8191 / 0.6985 / 0.5094
     - 64.62 / 83.23 / 110.56

The resistor unit reads 20.088, 20.090 and 20.075 kΩ at −40, 27 and 125 °C.
The body of res_xhigh_po is a behavioural element in ngspice, and the tc1 of
its model card does not take effect, so only the heads move with temperature
(see `Resistor temperature coefficient`_). Iq therefore rises as T alone,
from 1.61 to 2.75 µA over the range (``core_ideal.sp``), while the branch
current of (3) stays between 4.79 and 4.81 µA (``core_ideal.sp``) and the
supply current between 20.70 and 20.78 µA at −40, 27 and 125 °C
(``bandgap_op.sp``).

Trim of R2
----------

The trim length sets K. It was chosen from box tempco sweeps over −40 to
125 °C in 5 K steps at tt. The ideal-amplifier core (``core_ideal.sp``) holds
A and B equal with a gain of 1e5 and ideal 1 µA/V mirrors, so it shows the
curvature floor of the core alone. The closed loop (``bandgap_trim.sp``) adds
the drain-voltage difference of the mirrors and the amplifier's systematic
offset. The closed loop is also run with the resistor tempco of the model
card (``bandgap_card.sp``), which ngspice otherwise drops.

.. list-table::
   :header-rows: 1

   * - Trim (µm)
     - K
     - Ideal core (ppm/°C)
     - Ideal core, top of R4 at 27 °C (V)
     - Closed loop, ngspice (ppm/°C)
     - Closed loop, card tempco (ppm/°C)
   * - 12
     - 6.22
     - 45.4
     - 0.6846
     -
     - 10.7
   * - 16
     - 6.29
     - 33.4
     - 0.6801
     - 45.1
     - 20.9
   * - 19.5
     - 6.35
     - 24.3
     - 0.6763
     - 34.5
     - 33.7
   * - 20
     - 6.36
     - 23.1
     - 0.6757
     -
     -
   * - 22
     - 6.39
     - 19.0
     - 0.6736
     - 27.7
     - 43.5
   * - 24
     - 6.43
     - 23.0
     - 0.6715
     - 22.8
     -
   * - 26
     - 6.46
     -
     -
     - 18.3
     -
   * - 26.5
     - 6.47
     - 28.7
     - 0.6689
     - 17.9
     - 61.0
   * - 28
     - 6.50
     - 32.4
     - 0.6673
     - 20.9
     -
   * - 30
     - 6.54
     -
     -
     - 25.2
     -
   * - 32
     - 6.57
     - 43.5
     - 0.6632
     -
     -

K is R2/R3 of the ideal core at 27 °C. For 26 and 30 µm, which only the closed
loop ran, the driver scales it from the segment resistances of ``devices.sp``
(0.716 kΩ per µm of trim). The ideal core has its optimum near 22 µm. The
closed loop as ngspice simulates the kit has its optimum near 26.5 µm, about
4 µm or 1 % in K higher, and with the card's resistor tempco near 12 µm. Near
the optima of the ideal core and of the ngspice view, 2 µm of trim (0.5 % in
K) moves the tempco by about 4 ppm/°C. The committed length is 19.5 µm, where
a micrometre of trim moves the tempco by about 3 ppm/°C in the ngspice view
and 4 ppm/°C in the card view, in opposite directions.

Resistor temperature coefficient
--------------------------------

The res_xhigh_po model is a subcircuit of two heads and a body. The body
resistance depends on the voltage across it and on the substrate voltage, so
ngspice turns it into a behavioural source, and the temperature
coefficients of its model card are lost. The card gives
tc1 = −1.47e-3 − 5e-7 rs, which is −2.47e-3 at the tt sheet resistance of
2000 Ω, and tc2 = 2.7e-6, with tnom = 25 °C. The heads are plain resistors
and keep their own coefficients, which is why the unit moves by less than
0.1 % over the range (`Device figures`_). By the card, the body would be
17 % higher at −40 °C and 22 % lower at 125 °C than at 25 °C.

``bandgap_card.sp`` runs the closed loop at tt in the card's view. The driver
swaps every res_xhigh_po_2p85 of a copy of res_array for a subcircuit of the
deck whose body is a plain resistor of the card's body value, with the card's
tc1 and tc2 in a ``.model`` with tnom = 25 °C. The heads stay as in the kit,
and the voltage coefficients and the parasitic capacitors are left out.

All strings share the coefficients, so K and R4/R2 hold over temperature and
the resistor tempco enters through Iq alone. A body that falls with
temperature makes Iq grow faster than T, and VEB1 falls less steeply by

.. math::

   \Delta V_{EB1}(T) = n V_t \ln\frac{R(27\,^\circ\mathrm{C})}{R(T)}  \qquad (9)

With n = 1.012 from ΔVEB, (9) gives −3.3 mV at −40 °C and +8.5 mV at
125 °C, or 0.071 mV/K over the range. The PTAT term of (4) rises by
n (k/q) ln 24 = 0.277 mV/K per unit of K, so the card's tempco calls for
0.26 less K. At 0.716 kΩ per µm against R3 = 40.17 kΩ, that is 14.5 µm less
trim, which moves the optimum from 26.5 µm to 12 µm as the two sweeps show.

Neither optimum suits both views. At 26.5 µm the card view gives 61.0 ppm/°C,
and at 16 µm the ngspice view already gives 45.1 ppm/°C. The trim is set at
19.5 µm, close to where the two views give the same tempco at tt, so that
both stay under the 50 ppm/°C limit of ``signoff/bandgap.limits.toml``. At
the seven corners of that file, 19.5 µm gives 32.3 to 36.7 ppm/°C with the
kit as ngspice simulates it (temp bench) and 31.0 to 36.9 ppm/°C in the card
view (card_temp bench), both from ``signoff run signoff/bandgap.toml`` on the
schematic with the benches of this revision. The card bench
(``benches/card.py``) rewrites every res_xhigh_po body of the netlist that
signoff hands it as a plain resistor with the card's tc1 and tc2, as
``bandgap_card.sp`` does, and the rows tempco_card, supply_current_card and
noise_card of ``signoff/bandgap.toml`` hold the card view to the limits of the
tempco, supply_current and noise rows. signoff's own tempco row sees the
flat body only, which stands in ``signoff/pending`` as kaygap:res_tempco.

Hand figures against the runs
-----------------------------

Inputs of the hand column come from ``devices.sp`` at tt, 27 °C. The run
column is the ideal core (``core_ideal.sp``, trim 19.5 µm) for the resistor
values and Iq, and the closed loop (``bandgap_op.sp``, ``bandgap_offset.sp``)
for the rest.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Equation
     - Hand
     - Run
     - Deck
   * - R3
     - 2 units
     - 40.18 kΩ
     - 40.17 kΩ
     - ``core_ideal.sp``
   * - R2
     - 12 units + trim
     - 255.09 kΩ
     - 255.04 kΩ
     - ``core_ideal.sp``
   * - K
     - R2/R3
     - 6.349
     - 6.350
     - ``core_ideal.sp``
   * - Iq
     - eq. (1) with Vt ln 24
     - 2.046 µA
     - 2.070 µA
     - ``core_ideal.sp``
   * - Iq
     - eq. (1) with ΔVEB = 83.21 mV
     - 2.071 µA
     - 2.070 µA
     - ``core_ideal.sp``
   * - VA
     - eq. (2), VEB1(2 µA) + Vt ln(Iq/2 µA)
     - 0.6986 V
     - 0.6987 V
     - ``bandgap_op.sp``
   * - branch current
     - eq. (3)
     - 4.810 µA
     - 4.810 µA (M1)
     - ``bandgap_op.sp``
   * - top of R4
     - eq. (4)
     - 0.6764 V
     - 0.6765 V
     - ``bandgap_op.sp``
   * - vref
     - eq. (4), k = 5/7
     - 0.4832 V
     - 0.4832 V
     - ``bandgap_op.sp``
   * - M4
     - eq. (6)
     - 2.405 µA
     - 2.408 µA
     - ``bandgap_op.sp``
   * - tail
     - eq. (6)
     - 3.607 µA
     - 3.485 µA
     - ``bandgap_op.sp``
   * - supply current
     - eq. (6)
     - 20.98 µA
     - 20.78 µA
     - ``bandgap_op.sp``
   * - dVtop/dVoff
     - eq. (5), re = 12.49 kΩ, F = 1.049
     - −4.43 V/V
     - −4.42 V/V
     - ``bandgap_offset.sp``
   * - dVref/dVoff
     - k times (5)
     - −3.16 V/V
     - −3.16 V/V
     - ``bandgap_offset.sp``
   * - σ(Voff)
     - eq. (7), listed A
     - 0.369 mV
     - 0.315 mV
     - ``bandgap_mc.sp``
   * - σ(ΔI/I), M2 against M1
     - eq. (8), listed A
     - 0.349 %
     - 0.242 %
     - ``mismatch_units.sp``

Iq from Vt ln 24 alone is 1.2 % low, because ΔVEB is 1.2 % above Vt ln 24. The
tail carries 3.4 % less than its ratio because its drain sits at 0.320 V
(``bandgap_op.sp``) against 0.558 V on the diode. The start-up comparator tail,
a W4.5 device mirrored from W10 units, draws 0.458 µA against 0.541 µA by
ratio. Together they account for the 1.0 % difference in the supply current.
The ideal core gives −4.44 V/V for (5) at the top of R4 (``core_ideal.sp``).
Relative to vref the offset gain is −6.54 per volt at the tap and at the top
of R4 alike.

Offset and mismatch
-------------------

By (7) with the listed coefficients, the pair contributes 0.288 mV and the
load 0.230 mV (0.994 mV of load threshold scaled by 5.73/24.7), so σ(Voff) is
0.369 mV. The loop holds VA − VB at the offset, and 40 mismatch samples of the
closed loop give σ(VA − VB) = 0.315 mV (``bandgap_mc.sp``, tt_mm, seeds 1 to
40). With 40 samples a σ has a standard error of about 11 %.

The unit run (``mismatch_units.sp``, the same seeds) places 24 mirror units
and 12 pair units at their bias in the block. The relative σ of one unit's
current is 0.520 % for the mirror unit and 1.248 % for the pair unit, which
gives coefficients of 8.12 mV·µm for pfet_01v8_lvt at W4 L20 and
5.53 mV·µm for nfet_01v8_lvt at W20 L6, when the current spread is divided by
gm/ID. The nfet value agrees with the listed 5.46. The threshold itself, read
from the operating point of 200 instances by ``kaygap tables``, gave 10.32
mV·µm for pfet_01v8_lvt at W4 L20 in the draw of that revision (5 % sampling
error), so the mirror unit's current spreads 21 % less than gm/ID times its
threshold spread. The tables now also hold the σ of VGS of diode-connected
units at a fixed drain current, 8.90 mV·µm for pfet_01v8_lvt at W4 L20 and
0.6 µA, within twice the combined sampling error of the unit run's 8.12. The
difference to the threshold comes from the mobility term of the card's bin
(Device tables, section Mismatch coefficients). With the coefficients of the unit run, (7) gives 0.338 mV
(7 % above the block's 0.315 mV) and (8) gives 0.260 % for two branches of
8 units (7 % above the 0.242 % of the same run). M3 against M1 shows 0.244 %.

The offset reaches vref as 0.315 mV × 3.16 / 0.483 V = 0.21 %. The whole
spread of the 40 samples is σ/mean = 0.49 % (3σ = 1.47 %) about a mean of
0.4838 V (``bandgap_mc.sp``). The remaining terms (resistor ratios, PNP IS,
mirrors) are not part of the hand calculation.

Loop stability
--------------

The loop is broken at the amplifier output. The amplifier output (the drains
of the pair side and of its load, ``vgx``) is split from the gate net of the
mirrors and capacitors (``vg``), and the loop gain is taken by Tian's method
(``bandgap_loop.sp``). At tt, 27 °C and 1.8 V the loop gain is 42.9 dB at
10 Hz and 41.3 dB at 1 kHz, crosses unity at 197 kHz, and has 63.0° of phase
margin.

The node impedances follow from re = 12.49 kΩ. Node A sees R2a in parallel
with re, 11.9 kΩ, and node B sees R2b in parallel with R3 + re, 43.6 kΩ, so
a current into B moves B more than the same current into A moves A. This
makes the path through B the negative one, and vb drives the diode side of
the amplifier load. A change of vg moves VB − VA by gm(M) (ZB − ZA), with
gm(M) = 27.5 µS for 8 units (``bandgap_loop.sp``), which is 0.87 V/V. The
amplifier has gm = 24.7 /V × 1.74 µA = 43.1 µS a side, and vg carries 16.3 pF
of compensation and 12.3 pF of mirror gates (``bandgap_loop.sp``). The
crossing is therefore near 43.1 µS × 0.87 / (2π × 28.5 pF) = 210 kHz,
6 % above the run. The phase margin and the DC loop gain were not computed by
hand.

The pair's gate capacitance loads node B. In the committed block it is
3.13 pF a side (4.3 fF/µm² in weak inversion, ``bandgap_loop.sp``), which
puts a pole near 1.2 MHz against 43.6 kΩ. A first attempt used 10 ×
nfet_01v8_lvt W20 L10 a side (2000 µm²), a 6 µA tail and no capacitor on vg,
and crossed at 522 kHz with a margin of −15.6° (scratch run, not kept). The
scratch notes give about 17 pF for that pair and a node-B pole near 210 kHz.
At the capacitance density of the committed pair it would carry about 8.7 pF
and a pole near 420 kHz, still below the crossing. The pair was cut to
6 × W20 L6, the tail to 3.6 µA by ratio, and the six gate capacitors were
added to vg, which brings the crossing to 197 kHz and the pair's share of the
node-B pole above 1 MHz. The margins at other corners, 57.5° at ss, 1.62 V and
−40 °C, and 55.5° at sf, −40 °C with res and cap high as the worst seen, are
from scratch runs, not kept.

Start-up
--------

The core has a second operating point with no current, where neither PNP
conducts and VA = VB. The start-up circuit releases only once Q1 conducts. A
comparator senses va against ve2 with one nfet_01v8_lvt W4 L2 on va against
three on ve2, a tail of nfet_01v8 W4.5 L2 from vbn, and a pfet_01v8_lvt
W1 L2 mirror load. Its output su is pulled up by a stack of four pfet_01v8
W0.5 L20 whose gates sit at vbn, which is strong while vbn is at 0 V. While su
is high, nfet_01v8 W0.5 L20 pulls vg toward vss and turns the mirrors on.

The comparator trips where the single device carries as much as the three,
at va − ve2 = n Vt ln 3. At 27 °C that is 28.4 mV times the slope factor n,
or 40 to 45 mV for n of 1.4 to 1.6. In the dead band no current flows in R3,
so va − ve2 is 0 V. In normal operation va − ve2 is ΔVEB, 64.6, 83.2 and
110.5 mV at −40, 27 and 125 °C (``devices.sp``), and the release point, which
also scales with T, stays near half of it. In operation su sits at 0.275 V,
the kick device carries 11 pA, the pull-up stack 21 nA and the comparator tail
0.458 µA (``bandgap_op.sp``). The kick device is long (W0.5 L20) so that it
sinks only a few µA, which keeps the start-up from driving the core to a large
current. A pfet_01v8 W0.42 L20 gives a fatal BSIM parameter at ss, and W0.5 is
clean at every corner (scratch run, not kept). The start-up transient itself
is not part of the hand calculation.

Figures outside the hand calculation
------------------------------------

The hand calculation covers the operating point, the currents, the offset
gain and the offset and mirror mismatch above. The following come from runs
only:

* box tempco of the ideal core and of the closed loop in both resistor views,
  and the trim optima (``core_ideal.sp``, ``bandgap_trim.sp``,
  ``bandgap_card.sp``, 34.5 ppm/°C at tt for the committed 19.5 µm in
  ``bandgap_op.sp``)
* the phase margin and DC loop gain (``bandgap_loop.sp``)
* the spread of vref beyond its offset term (``bandgap_mc.sp``)
* PSRR at 1 kHz and line sensitivity (99 dB and 0.012 mV/V at tt, 27 °C, and
  69 to 70 dB and 0.34 to 0.42 mV/V at 125 °C, scratch runs, not kept)
* noise and start-up transients, which belong to the project benches

Runs
----

``make hand`` runs ``design/runs/hand.py``. Each deck runs in its own folder
under ``build/hand/``, one ngspice thread a run and two runs at a time, and
the driver prints the tables above and writes ``build/hand/results.json``.
The whole set takes 70 to 100 s on two cores.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Deck
     - Contents
   * - ``devices.sp``
     - mirror, pair and tail units, Q1 and Q2 at 2 µA, the resistor unit and
       the trim segment at −40, 27 and 125 °C, run at tt, ss, ff, sf and fs
   * - ``core_ideal.sp``
     - pnp_array and res_array with an amplifier of gain 1e5 and three
       1 µA/V mirror outputs, the R2 trim from 12 to 32 µm, and the offset
       gain at the committed trim from a ±1 mV source in series with the
       amplifier input
   * - ``bandgap_op.sp``
     - operating point and a −40 to 125 °C sweep of the block
   * - ``bandgap_trim.sp``
     - temperature sweeps of the block with the R2 trim at 16 to 30 µm
   * - ``bandgap_card.sp``
     - temperature sweeps of the block with the card's tempco on the
       res_xhigh_po body, R2 trim at 12 to 26.5 µm
   * - ``bandgap_offset.sp``
     - the block with a ±1 mV source in series with the pair input at node A
   * - ``bandgap_loop.sp``
     - loop gain by Tian's method with the amplifier output split from vg
   * - ``bandgap_mc.sp``
     - 40 mismatch samples of the block (tt_mm, seeds 1 to 40)
   * - ``mismatch_units.sp``
     - 40 mismatch samples of three mirror branches and two pair halves

The driver writes the variant netlists into the run folder: two copies of
``res_array`` with the trim length as a parameter (the second with the
card-tempco resistor in every segment), and copies of ``bandgap`` with the
pair gate at node A or the amplifier output brought out as ports. The
committed cells are not changed.

The trim is taken from ``trim_length`` in ``design/bandgap_hand.json``. The
driver sets the ``trim`` parameter of every deck to it, adds it to every trim
sweep, and stops if the trim segments of ``cells/res_array.spice`` have
another length. The trim segment of ``devices.sp`` and the ideal-core figures
of `Hand figures against the runs`_ are taken at that trim.

Every closed-loop deck sets ``.option noopiter gminsteps=0``. Gmin stepping
can land on points where the res_xhigh_po body resistance turns negative above
about 195 V per segment. In the scratch survey of 45 points (five corners,
three supplies, three temperatures) the default options failed at 3 points
and source stepping alone at none (scratch run, not kept). The ideal core has
the same hazard and also rests at zero current, so ``core_ideal.sp`` feeds
node A until Q1 conducts, solves with reltol = 1e-6, and reaches every point
by stepping the amplifier gain from 1e3 to 1e5 in the inner loop of a DC
sweep. The driver rejects a trim whose R4 (top of R4 over the mirror current)
varies by more than 0.5 % over temperature, and a closed-loop vref outside
0.40 to 0.55 V. The card-tempco deck has plain resistors without the hazard,
but keeps the options of the other closed-loop decks, so the two views differ
in the resistors alone.

The project benches go further. In signoff's runs a .dc sweep can step onto
such points, and over the locked corners source stepping alone fails at about
one point in 200, can land on them, and stops up to 0.5 mV short at −40 °C and
1.62 V. The temperature and line benches therefore power every point up afresh
after ``reset`` (a 50 µs ``optran`` transient), hold it for 20 µs and read it
at the end of the hold. Their posts refuse a point whose vref spans more than
1 µV over the last 10 µs. Every other bench keeps source stepping. The noise,
PSRR and loop benches run no operating point of their own before the analysis
and read the one that the analysis solved (``keepopinfo``). Every post refuses
a point outside the rails and a vref more than 5 % from ``vref_design``, the
temperature post with a figure that fails its row.
