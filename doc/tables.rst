Device tables
=============

kaygap sizes the bandgap from tables that it extracts from sky130_fd_pr by batch
ngspice, through the same combined model library that signoff simulates. The
command ``kaygap tables`` (or ``python -m kaygap tables``) writes them to
build/tables, and ``make tables`` runs it whenever the package changes. Every
run is one ngspice thread in a folder of its own under build/tables/runs, with
a fixed seed that is set both as ``rndseed`` and as ``.option seed``, because
only the option fixes the draws that the kit's AGAUSS makes while the netlist
is read. Decks run in parallel up to ``--jobs`` (default the core count).

A deck fails the stage when ngspice exits non-zero, when a line of its log
reports an error, a failed measure, an unknown name, a missing vector or an
analysis that ran out of iterations or time steps, or when an output file is
missing. The message names the run folder. Every raw file is checked against
the grid that was asked for before it is stored.

Runs and sizes
--------------

.. list-table::
   :header-rows: 1

   * - Table
     - File
     - ngspice runs
     - Points
   * - MOS gm/ID
     - mos/DEVICE.npz
     - 20 (4 types × 5 corners)
     - 561 735 per quantity and type
   * - MOS drain noise
     - in mos/DEVICE.npz
     - in the same runs
     - 102 060 per quantity and type
   * - PNP
     - pnp.npz
     - 5 (one per corner)
     - 10 710 per quantity, 945 noise points
   * - res_xhigh_po
     - res_xhigh_po.npz
     - 3 (one per sheet corner)
     - 1 224 segment readings
   * - mismatch
     - mismatch.npz
     - 1
     - 2 200 instances

The full extraction is 29 ngspice runs. On this machine ``kaygap tables --jobs
8`` took 30 s of wall time and 3.1 CPU minutes, and the same extraction held to
two cores (``taskset -c 0,1``, ``--jobs 2``) took 97 s.

MOS tables
----------

Each of nfet_01v8, nfet_01v8_lvt, pfet_01v8 and pfet_01v8_lvt is tabulated at a
drawn width of 10 µm (one finger) over the axes below. A p device is tabulated
with every voltage as a magnitude (VSG, VSD, VBS), and its current, threshold
and capacitances are magnitudes too, so a lookup reads the same for both
polarities.

.. list-table::
   :header-rows: 1

   * - Axis
     - Values
   * - process corner
     - tt, ss, ff, sf, fs (res and cap typical)
   * - temperature
     - -40, 27, 125 °C
   * - L
     - 0.15, 0.25, 0.5, 1, 2, 4, 6, 10, 20 µm (pfet_01v8_lvt from 0.35 µm,
       with 0.7 µm in place of 0.25 µm)
   * - VSB
     - 0, 0.2, 0.4 V
   * - VDS
     - 0 to 1.8 V in 0.1 V steps
   * - VGS
     - 0 to 1.8 V in 25 mV steps

The quantities are ID, gm, gds, gmb, Cgg, Cgs, Cgd and Vth, read from the
BSIM4 operating point of each transistor during a nested DC sweep. ID is the
channel current, so it leaves out the drain junction and its gmin, which
ngspice adds to the terminal current and which is about 0.5 % of a 0.2 nA
subthreshold current. ngspice gives Cgs and Cgd as the transcapacitances
-dQg/dVs and -dQg/dVd, and the table stores their negatives.

The drain noise current densities (A²/Hz) at 1 kHz and 10 kHz come from .noise
on a coarser grid: VGS from 0.05 to 1.8 V in 50 mV steps, VDS of 0.1, 0.3, 0.6,
0.9, 1.2, 1.5 and 1.8 V, and every length, VSB, temperature and corner. The
thermal part is the generator ``id`` of the device and the flicker part the
generator ``1overf``. The drain is held by a voltage source whose current is
sensed by a unit-gain CCVS, so every device's noise reaches the output at its
own value, and one noise run serves all 27 transistors of a deck.

The widths of the block (4, 10 and 20 µm) lie in other bins of the kit's
models than the tabulated 10 µm, so a current density read from the table is
only an estimate for them. At L = 20 µm, VSG = 0.827 V and VSD = 1.1 V the
table gives gm/ID = 5.96 /V for pfet_01v8_lvt, against 5.73 /V of the 4 µm
mirror unit in the hand calculation.

The weak-inversion peak of gm/ID gives a slope factor n between 1.18 and 1.57
for every type and length at 27 °C and tt.

PNP table
---------

The table of pnp_05v5_W3p40L3p40 holds VEB, IC, IB and beta of diode-connected
units (base and collector at ground) for 1, 8 and 24 units in parallel as
repeated instances, at emitter currents from 10 nA to 100 µA (5 points a
decade, the total of the group), from -40 to 125 °C in 5 K steps, and at each
process corner, whose files also carry the PNP's beta. The emitter noise
voltage at 1 kHz and 10 kHz, total and flicker part, is tabulated at -40, 27
and 125 °C.

At tt, 27 °C and 2 µA one unit gives VEB = 0.6977 V, dVEB/dT = -1.857 mV/K
and beta = 14.4. VEB of one unit minus VEB of 24 units at the same total
current is 1.24 % above Vt ln 24, because the card's base leakage current
(ise, ne = 1.64) is a larger part of the 83 nA of each of the 24 units. The
emitter noise is 96.1 nV/√Hz at 1 kHz (95.5 nV/√Hz flicker) and 32.0 nV/√Hz
at 10 kHz, against a shot noise of 10.4 nV/√Hz, so the flicker corner lies
near 80 kHz.

Lookups interpolate linearly in log(current) and in temperature, with beta,
the currents and the noise interpolated as logarithms.

Resistor table
--------------

Segments of res_xhigh_po of width 0.69, 1.41 and 2.85 µm, each at lengths of
7, 14, 28 and 56 µm and fed by 1 µA, are swept from -40 to 125 °C at res
typical, low and high. At each width, temperature and sheet corner the fit
R = 2 Rhead + ρ (L - 0.0592 µm) over length separates the heads from the body,
with the length reduction read from the card. The fit residual is below 2.3e-7
of the resistance.

The table carries two views of the body.

.. list-table::
   :header-rows: 1

   * - View
     - Body
   * - simulated
     - as ngspice simulates the combined library, with no tempco
   * - card
     - the fitted body at the card's tnom of 25 °C times 1 + tc1 (T - 25) +
       tc2 (T - 25)², with tc1 = -1.47e-3 - 5e-7 rs and tc2 = 2.7e-6 evaluated
       from the resbody card at the rs of each sheet corner

A 2.85 µm by 28 µm unit reads as follows (kΩ).

.. list-table::
   :header-rows: 1

   * - Sheet
     - simulated -40 / 27 / 125 °C
     - card -40 / 27 / 125 °C
   * - typical (rs 2000)
     - 20.088 / 20.090 / 20.075
     - 23.527 / 19.992 / 15.674
   * - low (rs 1700)
     - 17.077 / 17.079 / 17.065
     - 19.834 / 17.000 / 13.580
   * - high (rs 2300)
     - 23.099 / 23.101 / 23.084
     - 27.278 / 22.981 / 17.679

Each head of a 2.85 µm segment is 44.72 Ω at 27 °C and res typical, and the
body 715.8 Ω/µm. ngspice's .noise treats the body as noiseless, so the table
gives its thermal noise as 4kT/R of the fitted body, computed and not
simulated.

Mismatch coefficients
---------------------

The coefficients come from one run at tt and 30 °C (the tref of the PNP card)
with the kit's mismatch switched on, seed 7, and 200 instances of every item.
A MOS coefficient is the σ of Vth read from each instance's operating point,
times the square root of W L. The body of a resistor is read between its inner
nodes, apart from the heads, whose share of a whole segment's variance is
0.05 %. σ(IS)/IS of one PNP unit comes from the spread of IC at a common VEB
of 0.7 V. Every σ from 200 samples carries a sampling error of 5.0 %, and 3.5 %
where the two geometries are pooled. The two geometries agree when they differ
by less than their combined sampling error. Where they do not, the table keeps
the coefficient per geometry.

.. list-table::
   :header-rows: 1

   * - Item
     - Hand geometry
     - Other geometry
     - Table
     - Kit figure of the hand calculation
   * - nfet_01v8 (mV·µm)
     - 3.51 (W10 L2)
     - 4.36 (W2 L1)
     - per geometry
     - 3.36
   * - nfet_01v8_lvt (mV·µm)
     - 5.26 (W20 L6)
     - 5.30 (W2 L1)
     - 5.28
     - 5.46
   * - pfet_01v8 (mV·µm)
     - 6.02 (W0.5 L20)
     - 6.08 (W2 L1)
     - 6.05
     - 5.86
   * - pfet_01v8_lvt (mV·µm)
     - 10.32 (W4 L20)
     - 10.62 (W2 L1)
     - 10.47
     - 10.89
   * - res_xhigh_po body (%·µm)
     - 4.50 (2.85 × 28)
     - 4.52 (1.41 × 10)
     - 4.51
     - 4.64
   * - pnp_05v5_W3p40L3p40 σ(IS)/IS
     - 0.228 %
     -
     - 0.228 %
     - 0.22 %

The kit scales the threshold mismatch of nfet_01v8 with factors of W and L, so
its two geometries differ by more than their sampling error. The table also
keeps the mismatch of one resistor head and σ(IE)/IE of one PNP at a common
VEB (0.282 %), which holds the spread of the base current as well as that of IS
and is the figure that σ(ΔVEB)/(Vt √2) of a pair at equal emitter currents
reproduces.

ngspice draws a mismatch parameter of the kit afresh at every place that the
card uses it, so the two heads of one resistor take separate draws, and the
PNP's is and xti, and its bf, ise and vaf, do too.

Lookup
------

``kaygap.lookup.load_mos(device)`` reads a MOS table once, and
``MosTable.lookup(out, length, vds, vsb, temp, corner, vgs=… or gm_id=…)``
interpolates in log(L) and linearly in VGS, VDS, VSB and temperature, with the
corner taken as a label. A lookup by gm/ID solves VGS on the falling side of
the gm/ID curve above its peak. The outputs are the stored quantities, the
ratios gm/ID, ID/W, gm/gds, fT and Cgg/W, and the noise densities. A point
outside the table raises an error rather than being extrapolated.
``kaygap.pnp.load`` and ``kaygap.resistor.load`` serve the PNP and resistor
tables in the same manner.
