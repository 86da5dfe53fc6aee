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
