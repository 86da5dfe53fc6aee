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
     - 827 820 per quantity and type
   * - MOS drain noise
     - in mos/DEVICE.npz
     - in the same runs
     - 102 060 per quantity and type
   * - MOS units of a sizing
     - units/DEVICE_wW_lL.npz
     - in the same runs
     - 30 660 per quantity and 3 780 noise points per unit
   * - PNP
     - pnp.npz
     - 15 (5 process × 3 sheet corners)
     - 32 130 per quantity, 2 835 noise points
   * - res_xhigh_po
     - res_xhigh_po.npz
     - 3 (one per sheet corner)
     - 1 224 segment readings
   * - mismatch
     - mismatch.npz
     - 1
     - 3 800 instances

The full extraction is 39 ngspice runs. On this machine ``kaygap tables --jobs
8 --sizing design/bandgap_hand.json`` took 46 s of wall time and 4.4 CPU
minutes at commit 5bbf378, with 30 drain steps up to 2 V and the capacitances
of the small-signal model, and 138 s with two cores (``taskset -c 2,3``,
``--jobs 2``). With 28 drain steps up to 1.8 V and eight quantities it took
40 s and 3.6 CPU minutes with 8 cores, and 106 s in a run of .ci/run at
commit 1d39d21 held to two cores. The grid of 19 points took 33.7 s
and 2.9 CPU minutes with 8 cores, and 97 s with two cores when the PNP table
had no sheet axis and the extraction held 29 runs. The PNP stage alone (``kaygap
tables --only pnp``) took 7.4 s for its 15 runs with 6 jobs on 6 cores at
commit ea7f07b, which added the 48-unit configuration, and 1.5 s with 8 jobs
before it, against 0.8 s for the 5 runs it had before the sheet axis.

The 9 units of design/bandgap_hand.json add 9 transistors to the 108 that the
MOS runs of one corner hold. ``kaygap tables --sizing design/bandgap_hand.json
--jobs 8`` took 33.7 s of wall time and 2.9 CPU minutes for the 39 runs,
against 38.3 s and 3.1 CPU minutes for ``kaygap tables --jobs 8`` before the
units were added. The MOS stage alone (``--only mos``, 8 jobs) took 27.0 s
before, and between 22.2 and 26.3 s in five later runs with and without the
units, so the units cost less than the spread between runs.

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
     - 0 to 0.3 V in 25 mV steps, 0.4 to 2.0 V in 0.1 V steps
   * - VGS
     - 0 to 1.8 V in 25 mV steps

The quantities are ID, gm, gds, gmb, Cgg, Cgs, Cgd, Cdg, Cdd, the overlaps
cgso and cgdo, the junctions capbd and capbs, and Vth, read from the BSIM4 operating point of each transistor during
a nested DC sweep, one sweep for each of the two drain steps. The drain steps
reach 2.0 V, because the output device of the start-up comparator sees up to
1.84 V at a supply of 1.98 V (ss, res low, 125 °C). The fine steps cover the triode edge, where the
input pair's output side sits at low supply (0.18 V at 1.62 V, sf, −40 °C). On
a grid of 0.1 V steps the spline of the operating point overshot the knee
between 0.1 and 0.2 V and gave a false offset of 0.18 mV (finding R23 of the
design review). ID is the
channel current, so it leaves out the drain junction and its gmin, which
ngspice adds to the terminal current and which is about 0.5 % of a 0.2 nA
subthreshold current. ngspice gives Cgs, Cgd and Cdg as the transcapacitances
dQg/dVs, dQg/dVd and dQd/dVg, and the table stores their negatives. These
are the intrinsic charges alone, and ngspice gives the overlaps and junctions
apart.
The drain of one 20/6 unit of the input pair at VGS 0.375 V and VDS 0.6 V has
an intrinsic Cgd of 0.2 fF, an overlap of 5.1 fF and a Cdg of 159 fF. A test
holds Cdd + capbd + cgdo and Cdg + cgdo against the drain admittance of a direct
ac run of that unit within 2 %.

The drain noise current densities (A²/Hz) at 1 kHz and 10 kHz come from .noise
on a coarser grid: VGS from 0.05 to 1.8 V in 50 mV steps, VDS of 0.1, 0.3, 0.6,
0.9, 1.2, 1.5, 1.8 and 2.0 V, and every length, VSB, temperature and corner. The
thermal part is the generator ``id`` of the device and the flicker part the
generator ``1overf``. The drain is held by a voltage source whose current is
sensed by a unit-gain CCVS, so every device's noise reaches the output at its
own value, and one noise run serves every transistor of a deck.

The kit's MOS models are binned in W, and the units that the block draws lie in
other bins than the tabulated 10 µm, so a current scaled by W/10 from the grid
is only an estimate for them. ``kaygap tables --sizing FILE`` therefore adds
one transistor for every distinct device, W and L of the sizing file's MOS
groups to the runs of that device, with its body at its source. It shares the
gate and drain sources of the grid and is read for the same quantities and
noise. Each unit is written to units/DEVICE_wW_lL.npz, with p in place of a
decimal point (units/pfet_01v8_lvt_w4_l20.npz, units/nfet_01v8_w4p5_l2.npz).
The file has the format of a grid table with the drawn width and the marker
unit_table in its description, a length axis that holds L alone and a VSB axis
that holds 0 alone, so a lookup at another length or VSB is refused.
``kaygap.lookup.load_unit(device, w, l)`` reads it. ``--sizing`` also takes a
design file of ``kaygap size``, whose units are those of its mirror, pair, tail,
compensation and start-up entries, and ``make tables`` builds the units of
DESIGN (design/bandgap.toml by default), which are those of the hand sizing.
The manifest records the file and its units, and a rebuild removes the tables
of units that the file no longer draws. A file that draws a device without a
grid table is refused before any run starts.

The 4 µm mirror unit of pfet_01v8_lvt at L = 20 µm, VSG = 0.906 V, tt and
-40 °C reads as follows. The single device is an operating point of one
transistor (terminal current, seed 1), and the tables are those that ``kaygap
tables --sizing design/bandgap_hand.json`` wrote. The W10 column is 0.4 times
the current of the grid at L = 20 µm and VSB = 0.

.. list-table::
   :header-rows: 1

   * - VSD (V)
     - single device (nA)
     - unit table (nA)
     - W10 table × 0.4 (nA)
   * - 0.81
     - 616.29
     - 617.28
     - 597.56
   * - 0.94
     - 617.31
     - 618.30
     - 598.47
   * - 1.17
     - 618.93
     - 619.92
     - 600.00
   * - 1.30
     - 619.80
     - 620.80
     - 600.84
   * - ID(1.30)/ID(1.17) - ID(0.94)/ID(0.81)
     - -2.494e-4
     - -2.455e-4
     - -1.326e-4

The unit table is 0.16 % high at every drain voltage because VGS is
interpolated linearly between the grid points of 0.9 and 0.925 V, where it
matches the single device. The W10 estimate is 3 % low and gives about half
the change of gds/ID between the drain voltages of M1 and M3, which sets the
line sensitivity of the bandgap. At L = 20 µm, VSG = 0.827 V, VSD = 1.1 V,
27 °C and tt the unit table gives gm/ID = 5.75 /V, and the W10 table 5.96 /V.

The weak-inversion peak of gm/ID gives a slope factor n between 1.18 and 1.57
for every type and length at 27 °C and tt.

PNP table
---------

The table of pnp_05v5_W3p40L3p40 holds VEB, IC, IB and beta of diode-connected
units (base and collector at ground) for 1, 8, 24 and 48 units in parallel as
repeated instances, and for every other candidate ratio of the design file or
the ratio of the sizing file that ``--sizing`` names, at emitter currents from 10 nA to 100 µA (5 points a
decade, the total of the group), from -40 to 125 °C in 5 K steps, at each
process corner and at each sheet corner (res and cap both typical, low or
high, the pairs that the combined library offers). The emitter noise voltage at
1 kHz and 10 kHz, total and flicker part, is tabulated at -40, 27 and 125 °C.
The arrays are ordered corner, sheet, units, current and temperature, as the
file's description records.

At tt, res typical, 27 °C and 2 µA one unit gives VEB = 0.6977 V, dVEB/dT =
-1.857 mV/K and beta = 14.4. VEB of one unit minus VEB of 24 units at the same
total current is 1.24 % above Vt ln 24, because the card's base leakage current
(ise, ne = 1.64) is a larger part of the 83 nA of each of the 24 units. The
emitter noise is 96.1 nV/√Hz at 1 kHz (95.5 nV/√Hz flicker) and 32.0 nV/√Hz
at 10 kHz, against a shot noise of 10.4 nV/√Hz, so the flicker corner lies
near 80 kHz.

The card sets is = 7.119e-18 dkispp5x / sw_func_rdp, and sw_func_rdp =
sw_rdp / 197 takes the p+ diffusion sheet resistance sw_rdp from the res
corner's parameter file (166, 197 and 228 Ω/sq at res low, typical and high).
IS therefore rises by 18.7 % at res low and falls by 13.6 % at res high, which
moves VEB by Vt ln of that factor. Because the shift is nearly proportional to
absolute temperature, it changes dVEB/dT and with it the bandgap's tempco, so
the table is taken per sheet corner. Beta and VAF scale with sw_nw_rs_mult,
which the process corner files set, so the process axis already carries them.
No PNP parameter depends on the cap corner.

One unit at 2 µA and tt reads as follows. The figures come from the table
that ``kaygap tables --only pnp`` wrote, through
``kaygap.pnp.load().lookup("veb", 2e-6, temp, "tt", 1, sheet)``, with dVEB/dT
taken between 22 and 32 °C.

.. list-table::
   :header-rows: 1

   * - Sheet
     - sw_rdp (Ω/sq)
     - VEB at 27 °C (V)
     - shift from typical at -40 / 27 / 125 °C (mV)
     - dVEB/dT at 27 °C (mV/K)
   * - typical
     - 197
     - 0.69774
     -
     - -1.857
   * - low
     - 166
     - 0.69329
     - -3.447 / -4.452 / -5.925
     - -1.872
   * - high
     - 228
     - 0.70154
     - +2.941 / +3.799 / +5.057
     - -1.844

The other four process corners give the same shifts within 3 µV, and the step
between one unit and 24 units moves by at most 0.026 mV from its value at res
typical. At 27 °C the shift is 0.5 % larger than Vt ln(197/166) or Vt
ln(228/197). The card's reverse Early voltage (var = 4.3 V) puts the base
charge 1/(1 - VEB/var) into IC, which enlarges the shift by about Vt/(var -
VEB), or 0.7 %, and the base leakage takes a little of that back. The ratio of
the shifts at -40 and 125 °C to that at 27 °C differs from the ratio of
absolute temperatures by 0.34 %. Beta of one unit goes from 14.4 to 14.5 at res
low and to 14.3 at res high, because the base leakage (ise) does not scale with
IS.

Lookups interpolate linearly in log(current) and in temperature, with beta,
the currents and the noise interpolated as logarithms. A lookup takes the
process corner, the unit count and the sheet corner as labels (tt, 1 and
typical unless given) and refuses one that the table does not hold. A file
whose description gives another order of axes, or whose corner or sheet labels
are not those of the kit, is refused on loading.

Resistor table
--------------

Segments of res_xhigh_po of width 0.69, 1.41 and 2.85 µm, each at lengths of
7, 14, 28, 56 and 84 µm and fed by 1 µA, are swept from -40 to 125 °C at res
typical, low and high. At each width, temperature and sheet corner the fit
R = 2 Rhead + ρ (L - 0.0592 µm) over length separates the heads from the body,
with the length reduction read from the card. The fit residual is below 4.3e-7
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
with the kit's mismatch switched on, seed 7, and 200 instances of every item
(``kaygap tables --only mismatch``). A MOS threshold coefficient is the σ of
Vth read from each instance's operating point at a common gate voltage, times
the square root of W L. The body of a resistor is read between its inner nodes,
apart from the heads, whose share of a whole segment's variance is 0.045 %.
σ(IS)/IS of one PNP unit comes from the spread of IC at a common VEB of 0.7 V.
Every σ from 200 samples carries a sampling error of 5.0 %, and 3.5 % where the
two geometries are pooled. The two geometries agree when they differ by less
than their combined sampling error. Where they do not, the table keeps the
coefficient per geometry.

The offset of a pair and the current mismatch of a mirror follow the drain
current, so the table also holds a ``_vgs`` item for every MOS type. It is σ
of VGS of one diode-connected unit fed by its own current source, times the
square root of W L. An n unit is fed from ground, and a p unit has source and
body at 1.8 V. The hand geometry runs at the bias of the hand design and the
other geometry at the same current per square (I L/W). The currents are kept
in the description of the file, and assembly refuses a run in which a diode
node does not lie strictly between 0 and 1.8 V, naming the instance.

.. list-table::
   :header-rows: 1

   * - Item
     - Hand geometry
     - Other geometry
     - Table
     - Hand calculation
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
   * - nfet_01v8_vgs (mV·µm)
     - 3.36 (W10 L2, 1.2 µA)
     - 3.49 (W2 L1, 0.48 µA)
     - 3.42
     -
   * - nfet_01v8_lvt_vgs (mV·µm)
     - 4.98 (W20 L6, 0.3 µA)
     - 5.71 (W2 L1, 0.18 µA)
     - per geometry
     - 5.53
   * - pfet_01v8_vgs (mV·µm)
     - 6.24 (W0.5 L20, 20 nA)
     - 5.07 (W2 L1, 1.6 µA)
     - per geometry
     -
   * - pfet_01v8_lvt_vgs (mV·µm)
     - 8.90 (W4 L20, 0.6 µA)
     - 8.47 (W2 L1, 6 µA)
     - 8.69
     - 8.12
   * - res_xhigh_po body (%·µm)
     - 4.85 (2.85 × 28)
     - 4.44 (1.41 × 10)
     - per geometry
     - 4.64
   * - pnp_05v5_W3p40L3p40 σ(IS)/IS
     - 0.228 %
     -
     - 0.228 %
     - 0.22 %

The last column gives the kit figures that the hand calculation lists, and for
the two ``_vgs`` items the current spread of its unit run divided by gm/ID
(Hand calculation of the bandgap, section Offset and
mismatch).

In the kit's model the drain current of a pfet_01v8_lvt moves by only about
0.75 of gm/ID times its threshold shift, so offset and mirror predictions must
take the ``_vgs`` items and not the threshold items. In the table
pfet_01v8_lvt_vgs is 0.86 of pfet_01v8_lvt at W4 L20 and 0.80 at W2 L1. The
two items come from different instances, so each ratio carries about 7 % of
sampling error. The cause was traced in two scratch runs (seed 7, not kept).
200 mismatch units of W4 L20 at 0.2, 0.6 and 2 µA moved VGS by 0.822, 0.750
and 0.686 of their Vth shift, with a correlation of 1.0000. A copy of the
card's W4 L20 bin with delvto stepped by 10 mV gave 0.821, 0.749 and 0.683,
and 1.007 to 1.012 once ua and ub of that bin were set to zero. The bin uses
mobmod 0 with a negative ua (−3.1e-9 m/V), and BSIM4 takes the field of that
mobility term from Vgsteff + 2 Vth. A larger threshold therefore raises the
mobility and takes back part of the current it removes. The ratio moves with
the inversion level, so a ``_vgs`` coefficient holds near the current per
square at which it was read.

The kit scales the threshold mismatch of nfet_01v8 with factors of W and L, so
its two geometries differ by more than their sampling error. The card of the
resistor body scales its mismatch with 1/√(w l) alone, so the 9 % between its
two geometries is taken as sampling error. It exceeds their combined error of
7 %, so the table keeps the body per geometry as well. The table also keeps
the mismatch of one resistor head and σ(IE)/IE of one PNP at a common VEB
(0.282 %), which holds the spread of the base current as well as that of IS
and is the figure that σ(ΔVEB)/(Vt √2) of a pair at equal emitter currents
reproduces.

ngspice draws a mismatch parameter of the kit afresh at every place that the
card uses it, so the two heads of one resistor take separate draws, and the
PNP's is and xti, and its bf, ise and vaf, do too. The draws follow the order
of the netlist, except that of the resistor body, which also comes after the
draws of MOS instances placed later in the netlist. The diode units are
therefore placed last, which keeps the samples of every other item apart from
the body. Adding them changed the body from 4.50 and 4.52 %·µm to the figures
above.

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
