Crossings
=========

The locked corners pair slow transistors with the low supply and high
resistors and capacitors, and fast transistors with the high supply and low
resistors and capacitors. The specification's ranges (supply 1.62 to 1.98 V,
-40 to 125 C) also allow the crossings below. Before the corners count as
closed, the shortest bench of each block is run once at every crossing,
outside CI and without mismatch.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_n40C_1v98
     - ss
     - 1.98 V
     - -40 C
     - high
   * - ss_125C_1v98
     - ss
     - 1.98 V
     - 125 C
     - high
   * - ff_n40C_1v62
     - ff
     - 1.62 V
     - -40 C
     - low
   * - ff_125C_1v62
     - ff
     - 1.62 V
     - 125 C
     - low
   * - ss_n40C_1v62_rclow
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ss_125C_1v62_rclow
     - ss
     - 1.62 V
     - 125 C
     - low
   * - ff_n40C_1v98_rchigh
     - ff
     - 1.98 V
     - -40 C
     - high
   * - ff_125C_1v98_rchigh
     - ff
     - 1.98 V
     - 125 C
     - high

Running the crossings
---------------------

You run the crossings with ``make crossings``. It netlists the cells, builds
the sequencer's d_cosim library and runs the benches ac, loop, noise, dc, op,
dac and selftest at every crossing through
``signoff sim scripts/crossings.toml BENCH --corner CROSSING --samples 0``,
two simulations at a time. The whole run takes about 5 minutes.

The configuration scripts/crossings.toml holds the crossings as corners and
the same cells, layout and benches as the signoff configuration, but no rows,
so CI never runs it. The core is simulated from its extracted layout, except
in the op bench, which reads the core's devices by their schematic names. The script judges each figure itself against every row of the
specification that reads it. Rows held to the typical corner alone are left
out, because a crossing is never typical. The op bench's load_margin_mv,
worst_margin_mv and a0 are shown to help you find the cause of a miss, and no
row reads them.

A miss is marked in the table and listed at the end of the output, and does
not change the exit status. The run exits with an error when a simulation
fails, or when a figure is missing or cannot be read. You will find the log
and a copy of the run folder of every bench in build/crossings/runs/, and
every figure of the table in build/crossings/figures.json.

Results
-------

Every figure comes from the extracted core and the other cells' schematics,
in the run named in the table's title (the op bench's from the schematic). Misses are shown in bold.

.. include:: crossings_table.rst

Misses
------

The table above has no miss. The figures closest to their limits are the
bandwidth at ff_125C_1v62 (378 MHz, where the low supply leaves A0 at 8.0),
the transimpedance at ss_n40C_1v62_rclow (64.24 dBohm) and at
ff_125C_1v98_rchigh (67.81 dBohm), and the peaking at ss_n40C_1v98 (0.96 dB).
The first run of the crossings, on the schematic before the bias tree was
mended, missed two rows at one crossing.

ss_n40C_1v62_rclow
~~~~~~~~~~~~~~~~~~

In that first run the transimpedance was 63.68 dBohm against the 64 dBohm
minimum, and the bandwidth 290 MHz against the 350 MHz minimum (schematic, no
mismatch). This crossing differs from the locked corner ss_n40C_1v62 only in
its low resistors and capacitors, which lower both Rf and the load resistor at
the cascode node. The op bench's forward gain a0 fell from 10.5 at
ss_n40C_1v62 to 6.2, and the loop bench's crossover from 225 MHz to 178 MHz.
The cause was the bias tree: the level-shift mirror was in triode (vbls at
95 mV, 671 uA of level-shift current instead of 941 uA), so the cascode node
rose to 1469 mV and left the PMOS load 1.2 mV above V_dsat.

The bias tree was mended as the design notes describe (Bias mirrors without
room at ss_n40C_1v62), and Rf was lengthened from 8.13 um to 8.3 um to centre
the transimpedance spread between this crossing and ss_125C_1v62. The crossing
is now a corner of the signoff configuration, where the rows zt_rclow and
bandwidth_rclow hold it to the transimpedance and bandwidth limits with five
mismatch samples in every CI run.
