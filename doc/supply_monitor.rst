Supply monitor
==============

The supply monitor is a stretch block beside the bandgap and is not built yet. This page holds the rules that its design must meet, so that they are in place before the first schematic.

Operation
---------

A res_xhigh_po divider of vdd is compared with vref by a comparator. A switch across one divider unit sets the hysteresis. The output is asserted while vdd is below 90 % of 1.8 V on a rising supply and is released after a delay. On a falling supply it is asserted again at least 100 mV lower. The delay counter is an XSPICE digital model in the testbench only, so no ideal element becomes part of the signed-off cell.

Reference valid
---------------

The comparator is only right once vref has settled. Until then vref is low, the divider looks high against it, and the comparator reports a good supply. On a supply that ramps to 1.55 V in 1 µs and stays there, vref can take up to 20 µs to settle, while the delay that the delay row allows can run out in 10 µs. The monitor would then release below its trip point.

The bandgap must therefore give the monitor a reference-valid signal. The start-up comparator of the bandgap already decides whether the core has left its dead band (node su is high until va sits above ve2 by about n Vt ln 3), so the valid signal is taken from it. The monitor holds its output asserted and its counter reset while the signal is low.

Testbenches
-----------

.. list-table::
   :header-rows: 1

   * - Bench
     - Stimulus
     - Requirement
   * - trip
     - vdd ramped slowly up and down between 1.4 and 1.9 V
     - rising trip within 90 % of 1.8 V ± 2 %, hysteresis at least 100 mV
   * - delay
     - vdd stepped above the trip
     - release at least 10 µs after the trip
   * - early
     - vdd ramped from 0 to 1.55 V in 1 µs and held for 100 µs
     - the output is never released

The early bench is a binding case of the project, kept on signoff/pending until the monitor is built.
