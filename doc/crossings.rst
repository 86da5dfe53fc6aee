Crossings
=========

The locked corners of signoff/bandgap.limits.toml hold the supply at 1.8 V
and move the temperature alone, so the block is also run where the ranges of
the specification cross at their ends. At ss, −40 °C and 1.62 V the tail and
output headroom and the start-up are tightest. At ff, 125 °C the leakage and
the supply current are highest, at 1.62 V with the least headroom and at
1.98 V with the highest drain voltages. Each crossing is run with res and
cap low and with res and cap high.

Runs
----

At each crossing every bench of signoff/bandgap.toml but the mc bench is run
on the schematic of build/cells/, as benches/sweep.py writes its decks for
the full sweep (`kaygap <kaygap.rst>`_, Full sweep). The supply, noise, psrr,
loop, card and startup benches run at the crossing's temperature and supply.
The line bench runs at the crossing's temperature over 1.62 to 1.98 V, and
the temp and card_temp benches at its supply over −40 to 125 °C, so a line or
tempco value is shared by the crossings that differ only in the axis it spans.
The startup bench is the only one that the full sweep does not run.

``make crossings`` prints the table from the runs of build/sweep/, running
those that are missing. The figures below were printed by ``python3
benches/sweep.py crossings --out build/crossings --jobs 2`` under ``taskset -c
0,1`` at commit 7bc91d0, in fresh runs: 52 ngspice runs in 240 s of wall time
and 7.6 CPU minutes, none failed. They equal the values of tests/cases/sweep.csv
at the same points.

Results
-------

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - Crossing
     - ss, res low, −40 °C, 1.62 V
     - ss, res high, −40 °C, 1.62 V
     - ff, res low, 125 °C, 1.62 V
     - ff, res high, 125 °C, 1.62 V
     - ff, res low, 125 °C, 1.98 V
     - ff, res high, 125 °C, 1.98 V
     - Row
   * - supply current (µA)
     - 23.47
     - 17.37
     - 23.49
     - 17.39
     - 23.50
     - 17.39
     - max 40
   * - noise at 10 kHz (nV/√Hz)
     - 156.9
     - 184.6
     - 195.1
     - 227.7
     - 195.7
     - 228.3
     - max 300
   * - PSRR at 1 kHz (dB)
     - 63.85
     - 64.87
     - 61.67
     - 63.83
     - 74.67
     - 75.72
     - min 40
   * - phase margin (°)
     - 58.43
     - 55.64
     - 69.26
     - 67.95
     - 69.29
     - 67.98
     - min 45
   * - supply current, card (µA)
     - 20.15
     - 14.66
     - 29.69
     - 22.87
     - 29.71
     - 22.87
     - max 40
   * - noise, card (nV/√Hz)
     - 169.5
     - 201.6
     - 174.0
     - 198.5
     - 174.7
     - 199.2
     - max 300
   * - starts
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - min 1
   * - start-up time (µs)
     - 15.66
     - 16.64
     - 10.26
     - 9.55
     - 6.34
     - 7.69
     - max 20 (stretch)
   * - line (mV/V)
     - 0.289
     - 0.253
     - 0.398
     - 0.326
     - 0.398
     - 0.326
     - max 5
   * - tempco (ppm/°C)
     - 34.44
     - 37.06
     - 33.13
     - 35.35
     - 30.82
     - 33.42
     - max 50
   * - tempco, card (ppm/°C)
     - 27.88
     - 30.85
     - 30.15
     - 33.72
     - 33.58
     - 36.73
     - max 50

The block works at every crossing and meets every row there, so the design
was not changed and no crossing stands on signoff/pending. The start-up time
is longest at ss, −40 °C and 1.62 V with res high (16.64 µs of the stretch
row's 20). The spread row is not run at the crossings, because its mc bench
samples mismatch at tt alone.
