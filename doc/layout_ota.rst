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
