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
