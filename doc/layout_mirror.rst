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
