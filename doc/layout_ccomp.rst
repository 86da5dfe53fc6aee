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
