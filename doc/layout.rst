Layout
======

The block is laid out in Magic from the sizing file that the flow built,
build/sizing/bandgap.json, one Tcl generator per cell under layout/, run in
batch by layout/magic.sh. Every device is drawn by the kit's own generator
(``magic::gencell``), one device per unit of the sizing, and no device carries
a multiplier. Each generator writes the cell's GDS, its LEF abstract and its
Magic views under build/, and the LEF is committed under lef/, where signoff's
rebuilt check compares it with a fresh one. The top cell bandgap,
layout/bandgap.tcl, places the six cells below and routes them (`Floorplan`_).

The sizes below are those of the sizing that ``kaygap size design/bandgap.toml``
keeps (N = 48), as the lef check of ``signoff run signoff/bandgap.toml`` printed
them at commit ae77b85, and the areas are the figures of its lvs check.

.. list-table::
   :header-rows: 1

   * - Cell
     - Generator
     - Contents
     - Size (µm)
     - Area (µm²)
   * - pnp_array
     - layout/pnp_array.tcl
     - Q1 at the centre of a 9 x 9 array, the 48 units of Q2 around it, a
       ring of shorted dummies
     - 58.22 x 58.22
     - 3389.6
   * - res_array
     - layout/res_array.tcl
     - the unit and trim segments of R2a, R2b, R3, R4a and R4b, each string
       mirrored about the middle slot, dummies at both ends
     - 136.32 x 50.76
     - 6919.6
   * - mirror
     - layout/mirror.tcl
     - M1 to M4 and the amplifier load, common centroid
     - 79.67 x 78.71
     - 6270.8
   * - ota
     - layout/ota.tcl
     - the input pair in its own p-well over deep n-well, the tail and its
       bias diode
     - 74.01 x 75.00
     - 5550.4
   * - startup
     - layout/startup.tcl
     - the start-up comparator, its pull-up stack and the kick device
     - 29.38 x 27.78
     - 816.2
   * - ccomp
     - layout/ccomp.tcl
     - the gate capacitors of the compensation
     - 67.73 x 68.83
     - 4661.9
   * - bandgap
     - layout/bandgap.tcl
     - the six cells above, placed and routed (size and area from the signoff
       run of commit 5f41caf)
     - 164.93 x 209.45
     - 34544.6

The MOS groups reach their cell through the key ``cell`` of each group in the
sizing file, and ``kaygap netlist`` writes one schematic per cell
(build/cells/CELL.spice) from the same groups, which LVS compares with the
extracted layout. A generator refuses, naming the group and its count, a
sizing whose counts it cannot place with a common centroid, and a group that
the sizing puts in another cell. Every cell has vdd and vss ports, and every
port is labelled on metal in the order of its schematic.

Top cell
--------

The top cell bandgap is drawn by ``layout/bandgap.tcl``. It places the six
subcells from their views in build/mag, reads each bounding box and pin shape
from the subcell's LEF in build/lef, and draws only the routing between them.
No device is drawn in the top cell. Every subcell keeps its own guard rings,
and the top adds no ring of its own. The generator stops with an error naming
the subcell and the missing file when a subcell's .mag or LEF is not there, so
every subcell must be built first (the Makefile makes build/gds/bandgap.gds
depend on the six subcell GDS files).

Floorplan
---------

The subcells stand in three rows with a routing channel between the middle
and top rows. mirror and ota are turned upside down, so that the mirror's
metal3 straps and the amplifier's va and vb risers end on the channel, and so
is startup, whose va and vg trunks then end on the channel too. A column
5.1 µm wide on the left carries va, vb and vtop from the resistor ports up to
the channel and vss down to the rails.

Positions are the lower left corners of the subcell boxes, in µm from the lower
left corner of the block, for the sizing of build/sizing/bandgap.json.

.. list-table::
   :header-rows: 1

   * - Subcell
     - Instance
     - Orientation
     - x
     - y
     - Width
     - Height
   * - res_array
     - xres
     - as drawn
     - 5.10
     - 0
     - 136.32
     - 50.76
   * - ccomp
     - xccomp
     - as drawn
     - 5.10
     - 52.36
     - 67.73
     - 68.83
   * - pnp_array
     - xpnp
     - as drawn
     - 73.83
     - 62.97
     - 58.22
     - 58.22
   * - startup
     - xstartup
     - upside down
     - 135.55
     - 93.41
     - 29.38
     - 27.78
   * - mirror
     - xmirror
     - upside down
     - 5.10
     - 130.74
     - 79.67
     - 78.71
   * - ota
     - xota
     - upside down
     - 87.77
     - 130.74
     - 74.01
     - 75.00

The middle row is top-aligned on the channel at y = 121.19 µm. The gap of
3.5 µm between pnp_array and startup keeps the deep n-well of startup, 0.5 µm
inside its edge, 4.5 µm from the PNP base wells (nwell.7). The gap of 3 µm
between mirror and ota carries vg from the amplifier's left edge down to the
channel.

The block is 164.93 µm by 209.45 µm, 34545 µm². The subcells take 27600 µm²
of it. The channel, the left column and the ve2 gap take about 2800 µm², and
the rest is the space left beside startup and above pnp_array and ota.

Routing
-------

The channel holds nine metal2 tracks. Signals reach them on metal3 with via2
on the track, and power as the table gives. Signal tracks are 0.5 µm wide at a pitch of
0.8 µm, and vss and vdd are 1.2 µm wide.

.. list-table::
   :header-rows: 1

   * - Track
     - Height over the middle row (µm)
     - Joins
   * - vss
     - 1.0
     - rings of ccomp, pnp_array and startup (metal2 down to via1), mirror ring, left column, vss port
   * - va
     - 2.2
     - resistor port, mirror strap, amplifier riser, pnp_array e1, startup trunk
   * - vb
     - 3.0
     - resistor port, mirror strap, amplifier riser
   * - vss
     - 3.8
     - shield above vb, mirror ring, left column
   * - vg
     - 4.6
     - mirror strap, amplifier edge, ccomp spine, startup trunk
   * - vbn
     - 5.4
     - mirror strap, amplifier (straight across the cell at its riser, where it has no metal3), startup trunk
   * - vtop
     - 6.2
     - resistor port, mirror strap
   * - vd
     - 7.0
     - mirror strap, amplifier right edge
   * - vdd
     - 8.45
     - n-tap rings of mirror and ota (metal2 up to via1), ccomp and startup (metal3), vdd port

va and vb run side by side between the two vss tracks, so each has one signal
neighbour (the other input) and one vss neighbour at the same spacing. Both
tracks span the same length, from the left column to the amplifier's vb riser,
which is the furthest landing of either. The mirror straps of va and vb are
5.25 µm apart, and the amplifier risers stand at mirrored places on its left
and right.

The left column holds five metal3 wires. From the block's left edge they are
vss (1.0 µm wide, centred at x = 0.8 µm), va (1.85 µm), vb (2.65 µm), a second
vss wire (0.5 µm wide, 3.45 µm) and vtop (4.25 µm), and the signal wires are
0.5 µm wide. The second vss wire keeps vtop off vb. Each input is 0.3 µm from
its vss neighbour and 0.3 µm from the other input, so va and vb see the same
neighbours in the column as in the channel. Both vss wires run from the bottom
ring of res_array up to the upper vss track of the channel. The resistor ports
reach the column on metal2, passing under the metal3 wires between their own
wire and res_array.

ve2 runs on its own metal2 track 0.8 µm above res_array. pnp_array's e2 comes
down to it on metal2 from the middle of the array, the resistor port joins it
on metal3 at the right end of res_array, and startup's trunk drops to it on
metal3.

Rails
-----

vss is tied at three heights: the channel tracks, a metal1 rail over the top
edges of mirror and ota, and a metal1 rail between res_array and the middle
row that covers the top ring of res_array and the lower rings of ccomp and
pnp_array. Both vss wires of the left column join the lower rail, the
bottom ring of res_array and both vss tracks of the channel. vdd is the top
track of the channel, which every n-well ring reaches.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Index
     - Port
     - Layer
     - Place
   * - 1
     - vdd
     - metal2
     - left end of the vdd track
   * - 2
     - vss
     - metal2
     - left end of the lower vss track
   * - 3
     - vref
     - metal2
     - left edge, on the resistor port extended

Mirror
------

The mirror cell holds the PMOS mirror outputs M1, M2, M3 and M4 and the
amplifier load halves mla and mlb. It is drawn by ``layout/mirror.tcl`` from
the sizing file. Every unit is one pfet_01v8_lvt finger from the kit's device
generator, with the w and l of its group (w = 4 µm, l = 20 µm in both
build/sizing/bandgap.json and design/bandgap_hand.json). The units are turned
by 90°, so the gate length runs vertically, and they stand in three rows at a
pitch of w + 1.25 µm. The generator stops if the six groups do not share one
device, w and l.

Rows
~~~~

The two mirror rows are equal and lie 24.51 µm above and below the middle
row. Each mirror row holds half of M1, M2 and M3 in an ABCCBA pattern that is
mirrored about the vertical axis. The middle row holds the load pair about the
axis and M4 at both ends. Both odd load counts cannot be mirrored, because
only one unit can sit on the axis, so the first three units of each load go
as mla mlb mlb X mla mla mlb. X is an odd unit of M4 or, as now, a dummy.
Every row has a dummy at each end. The rows for M1 to M3 = 8, M4 = 4 and
mla = mlb = 3:

.. list-table::
   :header-rows: 1

   * - Row
     - y (µm)
     - Slots, left to right
   * - top
     - 24.51
     - D m1 m2 m3 m3 m2 m1 m1 m2 m3 m3 m2 m1 D
   * - middle
     - 0
     - D m4 m4 mla mlb mlb D mla mla mlb m4 m4 D
   * - bottom
     - −24.51
     - D m1 m2 m3 m3 m2 m1 m1 m2 m3 m3 m2 m1 D

The unit centres, in µm from the centre of the array, and the centroid of each
group are:

.. list-table::
   :header-rows: 1

   * - Group
     - Units
     - x of the units in each row it takes
     - Centroid (x, y)
   * - m1
     - 8
     - ±2.625, ±28.875 at y = ±24.51
     - (0, 0)
   * - m2
     - 8
     - ±7.875, ±23.625 at y = ±24.51
     - (0, 0)
   * - m3
     - 8
     - ±13.125, ±18.375 at y = ±24.51
     - (0, 0)
   * - m4
     - 4
     - ±21.0, ±26.25 at y = 0
     - (0, 0)
   * - mla
     - 3
     - −15.75, 5.25, 10.5 at y = 0
     - (0, 0)
   * - mlb
     - 3
     - −10.5, −5.25, 15.75 at y = 0
     - (0, 0)

All six groups share the centroid at the centre of the array.

The generator refuses a sizing whose counts cannot keep that centroid, and
names the group and its count:

* M1, M2 or M3 with an odd count, since the two mirror rows take half each.
* More than one of M1, M2 and M3 with an odd count a row, since only one can
  take the centre slot of the mirror rows.
* Two odd load counts of which one is below 3.
* An odd M4 when an odd load already takes the centre slot of the middle row.

Dummies, wells and rings
~~~~~~~~~~~~~~~~~~~~~~~~

A dummy is the same unit as its row, with gate, source and drain tied on
metal1 to the vdd bar of its row. Dummies stand at both ends of every row and
on the axis of the middle row when the loads leave it empty (7 in all for the
present counts). LVS drops them as shorted devices.

One n-well covers the array. An n-tap ring on vdd surrounds it 1 µm from the
nearest diffusion, and a p-substrate tap ring on vss surrounds the n-well
1.2 µm outside its edge. Both are drawn by the kit's ``sky130::guard_ring``
with metal1 on all four sides and mcon on the top and bottom sides only. The
substrate ring is drawn first, because the kit's ring fills its inside with
its substrate type, and the n-well is painted over it. An n-tap strip under
the vdd bar of each row keeps every unit end within 15 µm of a well tap
(LU.3).

Routing
~~~~~~~

Each unit has its source on top and its drain below. The sources of each row
join a metal1 bar that runs to the n-well ring. Each drain drops on metal1 to
its net's metal2 track in the channel below its row. The gates are tapped on
the left gate strip to a metal2 bus across the row, one bus for each gate net
of the row. One vertical metal3 strap for each signal net joins its tracks
and buses through via2 and runs to the top edge of the cell.

Ports
~~~~~

Every port is labelled in the top cell, in the order of the subcell's
schematic.

.. list-table::
   :header-rows: 1

   * - Index
     - Port
     - Layer
     - Place
   * - 1
     - vdd
     - metal1
     - n-well ring, top side
   * - 2
     - vss
     - metal1
     - substrate ring, top side
   * - 3 to 8
     - vg, va, vb, vtop, vd, vbn
     - metal3
     - strap ends on the top edge

Size
~~~~

For the present sizing the cell is 79.67 µm by 78.71 µm (6271 µm²).

OTA
---

layout/ota.tcl draws the error amplifier's input pair, tail and bias diode
from the ``mos`` groups mia, mib, mt and mb of the sizing file. Every unit is
one device of the kit's generator (``nf 1``, no guard ring of its own), and
every unit of the cell has the same orientation, with its drain on the left.

The input pair (nfet_01v8_lvt) stands in two rows on a vt tap strip, inside
its own p-well over deep n-well. The first row runs ABBA repeated over the
row, with A = mia and B = mib, and the second row is the first with A and B
swapped, so each row holds half of each side and both sides share one
centroid in x and y. The generator stops when mia or mib has an odd count, or
when their counts differ, naming the group and the count. The tail mt and the
bias diode mb (nfet_01v8) share one row below the pair, outside the deep
n-well, with the units of each spread evenly over the row.

Placement
~~~~~~~~~

The positions are the diffusion centres in µm, from the middle of the vt
strip between the pair rows, for the hand sizing (mia 6, mib 6, mt 3, mb 2;
w = 20 µm, l = 6 µm for the pair and w = 10 µm, l = 2 µm for mt and mb).
The pitch is 7.58 µm in the pair rows and 3.58 µm in the tail row.

.. list-table:: Input pair
   :header-rows: 1

   * - y
     - -26.53
     - -18.95
     - -11.37
     - -3.79
     - 3.79
     - 11.37
     - 18.95
     - 26.53
   * - 12.80
     - dummy
     - mia_1
     - mib_1
     - mib_2
     - mia_2
     - mia_3
     - mib_3
     - dummy
   * - -12.80
     - dummy
     - mib_4
     - mia_4
     - mia_5
     - mib_5
     - mib_6
     - mia_6
     - dummy

.. list-table:: Tail and bias
   :header-rows: 1

   * - y
     - -10.74
     - -7.16
     - -3.58
     - 0
     - 3.58
     - 7.16
     - 10.74
   * - -37.835
     - dummy
     - mt_1
     - mb_1
     - mt_2
     - mb_2
     - mt_3
     - dummy

.. list-table:: Centroids
   :header-rows: 1

   * - Group
     - Units
     - Centroid (x, y) in µm
   * - mia
     - 6
     - (0, 0)
   * - mib
     - 6
     - (0, 0)
   * - mt
     - 3
     - (0, -37.835)
   * - mb
     - 2
     - (0, -37.835)

Wiring
~~~~~~

Sources reach the vt strip on metal1. Drains and gates rise on metal1 to
horizontal metal2 tracks, drains between the strip and the devices and gates
beyond the gate contacts. The two rows swap their inner and outer tracks, so
each of va, vb, vg and vd has as many units on a near track as on a far one.
The tracks leave on metal3 risers, va and vg on the left and vb and vd on the
right at mirrored positions. In the extracted netlist the wiring capacitance
of va to vt is 28.48 fF and of vb to vt 28.47 fF, and va to vg and vb to vd
are both 11.41 fF, while vg and vd differ by 1.4 % to vt (22.16 and
22.47 fF). vt runs on metal3 from the tail's drain track to the middle of the
vt strip. The junction of the isolated p-well and the deep n-well adds
430 fF from vt to vdd, which the extracted netlist carries.

Dummies and rings
~~~~~~~~~~~~~~~~~

Each pair row ends in a dummy of the pair's size at both ends, with gate,
drain and source tied to vt, the p-well of the pair, so it is off and its
terminals are shorted. The tail row has a dummy of the tail's size at both
ends, with every terminal at vss. LVS drops both kinds as shorted devices.

.. list-table::
   :header-rows: 1

   * - Ring
     - Net
     - Rule
   * - p-tap ring around the pair, and the strip between the rows
     - vt
     - inside the deep n-well; every n-diffusion of the pair lies within
       13.1 µm of a p-tap (LU.2.1 allows 15 µm)
   * - n-tap ring over the deep n-well edge
     - vdd
     - n-well 1.97 µm wide, reaching 1.285 µm inside and 0.685 µm outside the
       deep n-well edge (1.03 µm and 0.4 µm required); its tap is 2.0 µm
       from the vt ring's tap, which leaves 0.93 µm from the n-well to the
       vt p-tap
   * - p-tap ring around the tail row
     - vss
     - tap 1.5 µm from the n-well; its lower side is the source strip of mt and mb

Magic writes every part of a deep n-well that holds no pwell as NWELL, so
the generator paints pwell inside the n-well ring. Magic then extracts that
p-well as one node with the vt taps, and LVS sees the pair's body at vt.

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Index
     - Port
     - Layer
     - Place
   * - 1
     - vdd
     - metal1
     - top side of the n-tap ring
   * - 2
     - vss
     - metal1
     - lower side of the tail's p-tap ring
   * - 3
     - vg
     - metal3
     - outer left riser
   * - 4
     - va
     - metal3
     - inner left riser
   * - 5
     - vb
     - metal3
     - inner right riser
   * - 6
     - vd
     - metal3
     - outer right riser
   * - 7
     - vbn
     - metal3
     - riser right of the tail row

Area
~~~~

For the hand sizing the cell is 74.01 µm by 74.995 µm, 5550.4 µm².

Start-up
--------

The start-up cell is drawn by layout/startup.tcl from the MOS groups ms, msa, mse, msd, mso, mst and mk of the sizing file. Every unit is a device of the kit's generator, named after its group and index (ms_1, mse_3). The cell is built in three regions, from bottom to top:

- the substrate row, with mk at the left and mst at the right, in a p-tap ring on vss;
- the input row of msa and mse in a p-well of its own over deep n-well, in a p-tap ring on vsc;
- the pfets, with the series stack ms at the left and the loads msd and mso in a column at its right.

One n-well covers the deep n-well and the pfets. It has a hole for the p-well of the input row, and an n-tap ring on vdd runs round the whole n-well. Nets are joined on metal1 inside each region, run horizontally on metal2, and pass between regions on vertical metal3 trunks.

For the hand sizing the cell is 29.38 um wide and 27.78 um high, 816.2 um2.

Input row
~~~~~~~~~

msa and mse are one row of units at a pitch of 3.0 um. The generator tries every order of the msa and mse units with up to two dummies, keeps the first whose msa and mse centroids coincide with the fewest dummies and msa nearest the middle, and closes the row with one more dummy at each end. For one msa and three mse units that is D E E A D D E D. The positions are measured from the vertical centre line of the cell.

======== ====== =========
Slot     Unit   x (um)
======== ====== =========
0        dummy  -10.5
1        mse_1  -7.5
2        mse_2  -4.5
3        msa_1  -1.5
4        dummy  1.5
5        dummy  4.5
6        mse_3  7.5
7        dummy  10.5
======== ====== =========

Both centroids are at x = -1.5 um, and every unit of the row lies on one line, so a linear gradient in either direction gives msa and mse the same mean. Every active unit has a unit on both sides. The dummies have drain, gate, source and body on vsc, and LVS drops them as shorted devices.

Pull-up stack
~~~~~~~~~~~~~

The units of ms are stacked at a pitch of 1.8 um, ms_1 at the bottom. ms_1 takes vdd on its right contact, ms_N gives su on its free contact, and the links between neighbours run down the left and right edges in turn. The gates are one metal1 comb on vbn. msd is placed beside ms_2 and mso beside the last unit, with their gates joined on metal1.

=========== ========== ===========
Unit        x (um)     y (um)
=========== ========== ===========
ms_1        -3.19      20.395
ms_2        -3.19      22.195
ms_3        -3.19      23.995
ms_4        -3.19      25.795
msd_1       9.4        22.195
mso_1       9.4        25.795
mk_1        -3.3       3.89
mst_1       11.1       3.89
=========== ========== ===========

The y values are measured from the bottom edge of the cell, and the input row lies at y = 14.37 um.

Wells and rings
~~~~~~~~~~~~~~~

The n-well extends 0.5 um beyond the deep n-well on every side, and the hole of the p-well lies at least 1.1 um inside the deep n-well, against the 0.4 um and 1.03 um of nwell.5a and nwell.6. Because the n-well is one piece round the deep n-well, no separate n-well lies within the 4.5 um of nwell.7. Magic extracts the p-well in the hole as a node of its own, apart from the substrate, and the vsc ring ties it to the sources of msa and mse, so LVS sees their body on vsc.

===== === =============================================================
Ring  Net Placement
===== === =============================================================
p-tap vsc round the input row, centre line 0.6 um outside its diffusion
n-tap vdd round the whole n-well, centre line 0.3 um inside its edge
p-tap vss round mk and mst, centre line 0.8 um from the diffusion of mk
===== === =============================================================

The rings are drawn by sky130::guard_ring with contacts on all four sides, and with mcon and a 0.6 um metal1 strip on the top and bottom sides only. The kit's ring fills its inside with its own well, so the hole of the p-well is cut after the n-tap ring is drawn.

Ports
~~~~~

===== ===== ====== ======
Port  Index Metal  Edge
===== ===== ====== ======
vdd   1     metal1 top
vss   2     metal1 bottom
vg    3     metal3 bottom
va    4     metal3 bottom
ve2   5     metal3 top
vbn   6     metal3 top
===== ===== ====== ======

The generator refuses a sizing that lacks one of the seven groups, an ms that is not a series stack or has fewer than three units, more than one unit of msd, mso, mst or mk, msa and mse of different devices or sizes, more than ten input units, or a device narrower or shorter than 0.5 um.

Compensation
------------

The cell ccomp holds the compensation capacitor, the units of the mos group
mc of the sizing file, drawn by ``layout/ccomp.tcl``. Each unit is one
pfet_01v8_lvt of the group's w and l, with nf = 1 and no multiplier, drawn by
the kit's generator without a guard ring of its own. The gate is vg, and drain,
source and body are vdd, so every unit is a gate capacitor from vg to vdd.

.. list-table::
   :header-rows: 1
   :widths: 15 15 20 50

   * - Port
     - Index
     - Use
     - Drawn on
   * - vdd
     - 1
     - power
     - metal1, the top side of the n-tap ring
   * - vss
     - 2
     - ground
     - metal1, the bottom side of the p-tap ring
   * - vg
     - 3
     - signal
     - metal2, the spine left of the array

Placement
~~~~~~~~~

The units form an array of ceil(√count) columns and as many rows as the count
needs. They are placed row by row from the bottom left, so a count that does
not fill the array leaves its gaps at the right end of the top row. The
routing of a gap is drawn as for a unit, except for the metal1 that would only
reach its contacts. A count of zero and a sizing without the group mc are
refused with an error, and no GDS is written.

The column pitch is l + 1.6 µm and the row pitch w + 1.3 µm. For w = l = 20 µm
the unit centres lie at these positions, from the lower left corner of the
cell (µm). The hand sizing has 6 units in rows 0 and 1. The flow's sizing has
8 units with one gap.

.. list-table::
   :header-rows: 1
   :stub-columns: 1
   :widths: 22 26 26 26

   * - Row (y)
     - x = 12.265
     - x = 33.865
     - x = 55.465
   * - 2 (55.715)
     - mc_7
     - mc_8
     - gap
   * - 1 (34.415)
     - mc_4
     - mc_5
     - mc_6
   * - 0 (13.115)
     - mc_1
     - mc_2
     - mc_3

Routing
~~~~~~~

vdd runs on vertical metal1 bars, one on every column boundary, joined to the
source and drain contacts on either side. vg joins the gate contacts of the
units above and below each row boundary in a metal1 plate, which a via1 row
takes to a horizontal metal2 strip. The strips meet on a metal2 spine over
the rings on the left.

Guard rings
~~~~~~~~~~~

Both rings are drawn by ``sky130::guard_ring``, with contacts to metal1 on
their top and bottom sides only, because the kit's ring puts side contacts
closer to the corner rows than mcon spacing allows.

- The centre lines of the n-tap ring run under the outer vdd bars, 0.8 µm
  outside the gate edge of the outer columns, and 1.0 µm beyond the centre of
  the outer vg strips. The kit fills the inside of the ring with n-well.
- A 0.17 µm n-tap stripe with contacts runs under every inner vdd bar. The
  ring alone leaves the middle of a 20 µm unit more than 15 µm from a tap
  (LU.3).
- The centre lines of the p-tap ring lie 1.2 µm outside those of the n-tap
  ring. The p-tap ring is tied to vss.

Area
~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 20 25 25

   * - Sizing
     - Units
     - Size (µm)
     - Area (µm²)
   * - design/bandgap_hand.json
     - 6 (2 × 3)
     - 67.73 × 47.53
     - 3219.2
   * - build/sizing/bandgap.json
     - 8 (3 × 3)
     - 67.73 × 68.83
     - 4661.9
