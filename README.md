# tundra-rx

tundra-rx is a 66 dBohm optical receiver front end in SKY130 for a
plastic-optical-fibre link in a car. It takes the photocurrent of a 1.5 pF
photodiode through a package chip inductor and a bond wire, and converts it to
a voltage for the next limiting stage with at least 350 MHz of bandwidth. The
amplifier is a shunt-feedback cascode stage with a res_high_po feedback
resistor and a source follower inside the loop. A 4-bit test DAC, two scaled
replicas of the amplifier, a window comparator pair and a SystemVerilog
sequencer let a tester check the part without light.

```
 iref ─► bias_tree ─► vbp vbc vbn vbls ───────────┬──────────────────────┐
            │ idac        │ ihi, ilo               ▼                      ▼
            │             └───────────────► tia_replica x2 ──────► vc_hi, vc_lo
 PD 1.5p ─ 50R ─ L_chip ─ L_bond ─ pad ─ in ─► tia_core ─► out ─► 0.2 pF
                                          ▲        └─ vc ─► comparator x2 ─► above_hi, above_lo
 code[3:0], test_en ─► test_dac ──────────┘
 clk 50 MHz, rst_n, strobe ─► selftest_seq ─► code, test_en, cmp_strobe, pass, done
```

In normal operation the photocurrent flows into `in` and through Rf, so the
output falls from its dark level by the transimpedance times the
photocurrent. On a tester strobe the sequencer raises `test_en`, steps the DAC
through codes 0, 7, 8 and 15, fires one comparator strobe at each code and
sets `pass` when all four decisions match, then raises `done`.

Above about 140 uA of average photocurrent a gain loop (cells/gain_loop.sch)
takes the excess out of `in` through a sink in the core, so the average never
crosses the level-shift resistor and the dc transfer stays monotonic. Once
the loop has settled, the photodiode keeps its bias under steady light up to
2 mA. The loop senses the voltage across Rf against the drop of 10 uA across
14 copies of Rf, plus the input's rise above a copy of its dark level, and
integrates the error on 13 pF.

## Results

Every figure below comes from `signoff run signoff/tundra.toml` inside
`.ci/run` on a clean clone (the run of 2026-12-24 on commit 93c70dc, 5
mismatch samples at each corner and 30 for the DAC), read from its run
folders. Every analog block (tia_core, tia_replica, comparator, bias_tree,
test_dac, gain_loop) is simulated from its drawn layout with its extracted
wiring capacitance, with the parallel fingers of each transistor on one line
(see Drawn blocks); only the routing between blocks is estimated
(netlist/wire_loads.spice). The spec check ended OPEN with 32 of 33 rows
met: only the project's own row eye_1m misses, at ss_125C_1v62, and it
stands in signoff/pending. The whole `.ci/run` passed. The clean-clone run of
commit c5d0ae5, with the same circuits, gave the same figures and verdicts.

| Row | Limit | Worst | Where | Bench | Source | Status |
|---|---|---|---|---|---|---|
| Transimpedance, typical | 65.5 to 66.5 dBohm | 66.19 | tt_027C_1v80 | ac | extracted layout | met |
| Transimpedance, every corner | 64 to 68 dBohm | 67.76 (least 64.55) | ss_125C_1v62 sample 1 (ff_n40C_1v98 sample 3) | ac | extracted layout | met |
| Bandwidth | at least 350 MHz | 383.4 | ss_125C_1v62 sample 1 | ac | extracted layout | met |
| Peaking | at most 1.5 dB | 0.83 (slow transistors at -40 C and 1.98 V, outside the five corners, peak more than this) | ff_n40C_1v98 sample 3 | ac | extracted layout | met |
| Phase margin, core | at least 50 deg | 67.8 | tt_027C_1v80 sample 3 | loop | extracted layout | met |
| Phase margin, replicas | at least 50 deg | 61.7 | ss_n40C_1v62 sample 3 | loop | extracted layout | met |
| Input noise to 350 MHz | at most 200 nA rms | 125.5 | ff_125C_1v98 sample 3 | noise | extracted layout | met |
| DC transfer, 0 to 100 uA | at most 2% of full scale | 1.31 | ff_125C_1v98 sample 4 | dc | extracted layout | met |
| Test DAC code error | at most 5% | 3.82 | ff_n40C_1v98 sample 12 | dac | extracted layout | met |
| Power | at most 12 mW at tt | 7.90 | tt_027C_1v80 | power | extracted layout | met |
| Self-test, typical | pass | pass | tt_027C_1v80 | selftest | extracted layout | met |
| Self-test, every corner | pass | pass in all 25 runs | every corner | selftest | extracted layout | met |
| Recovery after 1 mA (stretch) | at most 5 ns | 7.48 | ss_125C_1v62 | recovery | extracted layout | missed, printed |
| Model bandwidth against the transistors | at most 10% | 0.96 | ss_n40C_1v62_rclow | model | model fitted to the extracted layout | met |
| Eye at 500 Mb/s, PRBS7, 10 uApp (stretch) | at least 70% | 88.60 | ff_125C_1v98 | model | model | met |
| Sequencer bench, failed checks | 0 | 0 of 60 | typical model | logic | model and RTL | met |
| Sequencer bench, checks | at least 4 | 60 | typical model | logic | model and RTL | met |
| Outputs unknown after reset | 0 | 0 | Icarus | logic | RTL | met |
| Routing and DRC violations | 0 | 0 | sky130hd | flow | routed sequencer | met |
| Derate | at least 5% | 5% | sky130hd | flow | routed sequencer | met |
| Setup slack, slow / fast | at least 0 ns | 13.26 / 15.15 | ss_n40C_1v60 / ff_n40C_1v95 | flow | routed sequencer | met |
| Hold slack, slow / fast | at least 0 ns | 0.556 / 0.165 | ss_n40C_1v60 / ff_n40C_1v95 | flow | routed sequencer | met |

In the same run signoff/tundra.toml ended in SIGNOFF OPEN (lock and faults
passed, spec open on eye_1m), and its four faults were caught (144 s); the
table of planted faults below gives their figures.
The model bench and its rows run at every corner, since their rows name no
corner, and the model is fitted to the transistors of each corner in turn.

The project adds rows of its own to the configuration. The crossing of
slow transistors with low resistors and capacitors once missed the
transimpedance and bandwidth rows, so it stays a corner with both rows; the
power bench shows the start-up at every corner; and the wide-range rows hold
the gain loop at every corner.

| Own row | Limit | Worst | Where | Bench | Source | Status |
|---|---|---|---|---|---|---|
| Transimpedance, ss_n40C_1v62_rclow | 64 to 68 dBohm | 64.06 | ss_n40C_1v62_rclow sample 3 | ac | extracted layout | met |
| Bandwidth, ss_n40C_1v62_rclow | at least 350 MHz | 394.2 | ss_n40C_1v62_rclow sample 1 | ac | extracted layout | met |
| Start-up, every corner | at most 5 mV from the operating point | 0.77 | ff_125C_1v98 | power | extracted layout | met |
| Rise of the dc transfer to 2 mA, 5 samples | at most 5 mV | 0 in all 25 runs | every corner | dcwide | extracted layout | met |
| Photodiode bias, dc sweep to 2 mA, 5 samples | at least 0.3 V | 0.817 | ss_n40C_1v62 sample 1 | dcwide | extracted layout | met |
| Eye at 200 uA peak | at least 50% | 85.2 | ss_125C_1v62 | eyewide | extracted layout | met |
| Eye at 1 mA peak | at least 50% | 13.8 (74.9 or more at the other four corners) | ss_125C_1v62 | eyewide | extracted layout | missed at one corner, pending |
| Eye at 2 mA peak | at least 50% | 74.8 | ss_125C_1v62 | eyewide | extracted layout | met |
| Settling from dark under 2 mA-peak PRBS7 light | at most 3 us | 2.53 | ss_125C_1v62 | settlewide | extracted layout | met |
| Start-up under 2 mA-peak PRBS7 light | at most 3 us | 2.60 | ss_125C_1v62 | startwide | extracted layout | met |
| Test path current in normal mode | at most 1 uA | 0.62 | ff_125C_1v98 | idle | extracted layout | met |

The gain loop's time constant (gainloop bench in `make wide-figures`, same CI
run, every corner without mismatch, every block extracted) is 0.25 to
0.41 us at 500 uA and 0.18 to 0.40 us at 2 mA, with 68 to 76 degrees of
phase margin. At 150 uA, just above the threshold, the sink has barely begun
to conduct and the time constant is 2.4 to 31.7 us, outside the 0.2 to 0.6 us
that the plan asks at every gain (tundra-rx architecture, "Wide-range mode:
the gain loop"), as is 0.18 us at 2 mA at ff_n40C_1v98. The 2 mA-peak PRBS7
light still settles within 2.53 us from dark, because the integrator slews
across that region. Steady light of 2 mA stepped onto the dark receiver
settles more slowly, and misses 3 us at ss_125C_1v62 (scratch run of the
settlewide deck, without mismatch, every block extracted).

Each drawn block passes DRC and LVS in its own configuration, and all six
end in SIGNOFF PASS in the same CI run (see Drawn blocks).

The operating-point check (`make headroom`, in the same CI run) reads the
extracted core, finding one finger of each device by its terminal nets, and
fails when a device or value is missing. Its least margin is the PMOS load's,
94.7 mV above V_dsat at ss_n40C_1v62, against the stack budget of 50 mV.
The crossings (`make crossings`, outside CI) were not rerun with the gain
loop, so doc/crossings.rst records the design before it.

Anything not met or not built stands in
[signoff/pending](signoff/pending), which CI prints: the row eye_1m, the
macro tundra_rx that is not drawn yet, and a comment on the recovery
stretch row.

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), is the user guide to
the IP, with its ports, operating conditions, main curves, the self-test's
coverage and the model's parameters.

## Real-number model

model/tundra_rx_model.sv models the receiver in SystemVerilog with real
numbers at a fixed 1 ps step in Verilator. It carries the DC transimpedance,
a peaked pole pair, a second-order term and soft compression of the DC
transfer, input-referred noise from a seeded generator, and the test DAC,
the replicas' window and the comparators. The model bench (benches/model.py,
a command bench) runs the ac, noise and dc analyses of the receiver at the
corner of the run through ngspice, fits the parameters (model/fit.py), and
runs the model for its bandwidth, its eye and its noise.

| Corner | Transistor bandwidth | Model bandwidth | Error | Eye | Input noise, transistors / model |
|---|---|---|---|---|---|
| tt_027C_1v80 | 504.6 MHz | 508.5 MHz | 0.78% | 89.9% | 103.3 / 110.4 nA |
| ss_n40C_1v62 | 419.7 MHz | 418.1 MHz | 0.38% | 91.7% | 88.6 / 92.8 nA |
| ss_125C_1v62 | 391.6 MHz | 391.8 MHz | 0.05% | 88.8% | 118.8 / 124.0 nA |
| ff_n40C_1v98 | 619.5 MHz | 619.3 MHz | 0.03% | 89.2% | 92.8 / 100.8 nA |
| ff_125C_1v98 | 469.0 MHz | 471.6 MHz | 0.56% | 88.6% | 123.2 / 132.8 nA |
| ss_n40C_1v62_rclow | 421.8 MHz | 417.7 MHz | 0.96% | 91.3% | 92.1 / 97.5 nA |

The figures above come from the same signoff run, one run a corner without
mismatch. The transistor figures are from every block extracted, and the
noise is integrated from 1 to 350 MHz. The model's noise stays 4 to 8% above the
transistors', because its f^2 term, fitted from 10 to 700 MHz, overshoots at
the top of the band.

## Planted faults

Each fault is a patch that signoff applies to a copy, and each is caught in
CI.

| Fault | Configuration | Fails | Figure under the fault |
|---|---|---|---|
| Rf at half its length in the schematics and the shared amplifier layout | tundra | zt_typical | 61.16 dBohm at tt_027C_1v80 |
| R_L at half its length in the schematics and the shared amplifier layout | tundra | bandwidth | 318.5 MHz at ss_125C_1v62 sample 1, 9 of 25 runs below 350 MHz |
| the sequencer judges only three of the four decisions | tundra | logic_bench | 2 failed checks (gain 30% low, above_lo stuck at 1) |
| the follower without its deep n-well | tia_core | lvs | LVS mismatch |
| the gain loop's mirror diode with four fingers | tundra | overload_rise | the sink runs out of range and the output folds back: 85.7 to 294.4 mV of rise, all 25 runs over 5 mV |

The R_L fault halves the loop gain, and the model follows it. `make
fault-model` runs the model bench on a copy with the fault at tt_027C_1v80,
where the transistors give 445.5 MHz and the model 444.1 MHz, against
512.7 MHz and 515.0 MHz for the clean design (the run of 2026-12-22, on
the sources before the gain loop).

## Peaking inductor

The chip inductor is 27 nH, with a bond wire of 1.5 nH and an input pad of
about 150 fF. The ac bench sweeps the standard values at every corner and
prints them as `bw_mhz_lNN` and `peaking_db_lNN`. The table below is the
whole receiver's, every block extracted, from the clean-clone CI run of
commit c5d0ae5: tt without mismatch, and the worst of the 5 mismatch samples
at ff_n40C_1v98 and ss_125C_1v62.

| L_chip | tt bandwidth | tt peaking | ff_n40C_1v98 bandwidth | ff_n40C_1v98 peaking | ss_125C_1v62 bandwidth |
|---|---|---|---|---|---|
| 22 nH | 503 MHz | 0.57 dB | 610 MHz | 0.64 dB | 381 MHz |
| 27 nH | 505 MHz | 0.69 dB | 613 MHz | 0.83 dB | 383 MHz |
| 33 nH | 506 MHz | 0.85 dB | 613 MHz | 1.07 dB | 386 MHz |
| 39 nH | 507 MHz | 1.01 dB | 611 MHz | 1.31 dB | 387 MHz |
| 47 nH | 506 MHz | 1.22 dB | 606 MHz | 1.63 dB | 389 MHz |

Use a chip inductor between 22 and 27 nH. A 47 nH inductor exceeds the 1.5 dB
peaking limit at ff_n40C_1v98, and 33 nH would add only 2 MHz at ss_125C_1v62,
the corner that binds the bandwidth row.

## Drawn blocks

Every analog leaf is drawn by its own Magic Tcl script in layout/ with the
PDK's device generators, sourcing the shared drawing procedures in
layout/draw.tcl (rect, pin, via pads, rows of devices with their rails, the
metal 3 tracks of a channel). The core and the replica draw their amplifier
with one procedure, in layout/amplifier.tcl. `make layout` draws them all, one Magic run
each, and `make layout-picture` draws doc/CELL_layout.png for each. Every
block passes DRC (KLayout and Magic) and matches its schematic in netgen, and
only capacitance is extracted. `make extracted` takes Magic's extraction of
each block from `signoff extract` (build/extracted, one line a finger) and
scripts/merge_fingers.py puts the parallel fingers of each transistor on one
line with nf fingers (build/merged); the wiring capacitance stays as
extracted. Every configuration names these netlists as the blocks'
extraction, and signoff run checks each against its schematic and Magic's
capacitance. signoff/tundra.toml simulates every block from its extraction
in every bench, and each block has a configuration of its own with one row
on that block alone. The design notes (Simulation time with every block
drawn) compare the figures finger by finger and merged.

| Block | Size | Area | Own configuration and row | Worst in the clean-clone run of 93c70dc |
|---|---|---|---|---|
| tia_core | 103.45 um by 26.55 um | 2,740 um2 | tia_core: core_bandwidth, at least 350 MHz | 391.4 MHz, ss_125C_1v62 sample 3, met |
| tia_replica | 208.77 um by 37.89 um | 7,910 um2 | tia_replica: replica_drawn_threshold, at most 0.5 unit | 0.47 units, ss_n40C_1v62 sample 1, met |
| comparator | 182.74 um by 48.24 um | 8,805 um2 | comparator: comparator_drawn_decisions, none | 0 in every sample, met |
| bias_tree | 307.62 um by 102.72 um | 31,599 um2 | bias_tree: bias_drawn_dac_accuracy, at most 5% | 2.94%, ff_n40C_1v98 sample 28, met |
| test_dac | 158.03 um by 282.37 um | 44,614 um2 | test_dac: dac_drawn_accuracy, at most 5% | 2.37%, ff_n40C_1v98 sample 22, met |
| gain_loop | 166.00 um by 177.04 um | 29,380 um2 | gain_loop: gain_loop_drawn_settle (the project's own), at most 3 us | 2.51 us, ss_125C_1v62, met |

The core is drawn as before: the follower sink MN along the bottom, the
follower MF and the clamp each in its own deep n-well, M1 beside Rf with a
short bridge from M1's gates to Rf, and the load, RL, the cascode and the
level-shift source above. The replica is the same amplifier at the same
scale, drawn by the same procedure, with MSF (the follower's drain switch)
across the top, MSN (the sink's drain switch) beside the sink, and the
test-mode switches and CIN at the right. In the comparator each pair (input pair, latch pairs,
precharge and reset devices) is drawn as two halves that are mirror images of
each other, placed ABBA about a centre dummy, with a dummy beside every gate
column and vss shields between the tracks of different pairs. The bias
tree's copies of iref and their self-cascode devices are interdigitated
between dummies, the pmos mirror's 15 units are interleaved, the injection
mirror's 304 fingers are interleaved common-centroid over four rows, and the four MIM
capacitors sit in a line beside the rows. The DAC's 15 unit cells and 4
reference cells form one common-centroid array inside a ring of dummies. The
gain loop's six transistor pairs are ABBA, RB and RR share one resistor array,
and the capacitors sit beside the device rows.

The layouts are sparse: every terminal rises to its own metal 3 track in a
channel above its row, so the bias tree, the DAC and the gain loop are larger
than their devices need.

![tia_core layout](doc/tia_core_layout.png)
![tia_replica layout](doc/tia_replica_layout.png)
![comparator layout](doc/comparator_layout.png)
![bias_tree layout](doc/bias_tree_layout.png)
![test_dac layout](doc/test_dac_layout.png)
![gain_loop layout](doc/gain_loop_layout.png)

## Sequencer

rtl/selftest_seq.sv is the self-test sequencer. The logic bench
(benches/logic.py) runs a self-checking testbench around the sequencer and
the model in Verilator (benches/logic/selftest_bench.sv), with a good part, a
dead signal path, a gain 30% low, a dead DAC bit 2, each comparator stuck, a
strobe repeated during a test and a reset in the middle of one, and checks
that every comparator strobe is two clock cycles (40 ns) wide, since the drawn
comparator releases its latch up to 21.1 ns after the strobe. It also runs a
dead DAC bit 0 and a gain 30% high, which the window cannot see, and checks
that pass then stays high as the analysis predicts. A reset test in Icarus
(benches/logic/reset_test.sv) counts outputs that are unknown during and after
reset.

flow/run_flow.py takes the sequencer through the PDK's stock
OpenROAD-flow-scripts on sky130hd at 50 MHz, and then times the routed design
with OpenSTA at the slow (ss_n40C_1v60) and fast (ff_n40C_1v95) libraries, one
at a time, with the flow's extracted parasitics and a 5% derate. It
synthesises to 158 cells with 21 flip-flops on a die of 4297 um2.

## Using the project

You need the tools that the project runs: `signoff` (the sign-off command of
this machine), ngspice 45, xschem, Verilator, Icarus Verilog, the sky130A PDK
under `PDK_ROOT`, Magic, OpenROAD-flow-scripts under `FLOW_HOME` (with
OpenROAD, OpenSTA and Yosys), Python 3 with NumPy, matplotlib and Pillow,
make and a C++ compiler. Only a run whose last
line is SIGNOFF PASS is signed off. While rows stand in signoff/pending, the
run ends in SIGNOFF OPEN.

| Command | What it does |
|---|---|
| `make` | netlists the cells, builds the sequencer's d_cosim library, the model's and the logic bench's binaries, runs every bench at tt_027C_1v80 through `signoff sim` and prints the results table |
| `make test` | what CI runs: the build and the layout, the tests of the measurement code, the model fit, the flow's reports and the co-simulation cases, `signoff run` on each configuration in signoff/, the datasheet plots, the operating-point check at every corner, and the pending list |
| `make model` | builds the model bench's binary (build/model/obj/model_bench) |
| `make logic` | builds the sequencer bench's binary (build/logic/obj/selftest_bench) |
| `make flow` | runs the sequencer's OpenROAD flow and prints its slack and violations (about 70 s) |
| `make fault-model` | runs the model bench on a copy with the R_L fault |
| `make datasheet-plots` | draws doc/plots/ from the last `signoff run signoff/tundra.toml` |
| `make headroom` | the operating-point report of the extracted core at every corner, which fails below 50 mV above V_dsat or when a device or value is missing |
| `make wide-figures` | prints the supply rejection, the gain loop's loop gain and the window's thresholds at every corner |
| `make stimuli` | writes the PRBS7 light of the eyewide, settlewide and startwide benches into build/stimuli/ |
| `make layout` | draws every drawn block into build/layout/CELL.gds |
| `make extracted` | extracts every drawn block with `signoff extract` and merges the parallel fingers of each transistor into build/merged/CELL.spice, the netlists that the benches simulate |
| `make layout-picture` | draws doc/CELL_layout.png for each drawn block |
| `make crossings` | runs the benches at the eight crossings, outside CI, and writes doc/crossings_table.rst |
| `signoff sim signoff/tundra.toml BENCH --corner CORNER` | one bench at one corner, while you work |

CI runs `.ci/run`, which installs its packages and calls `make test`.

## Run times

The clean-clone `.ci/run` of commit 93c70dc (8 cores, nothing else on the
machine) took 1208 s (20 minutes). The receiver's configuration runs beside
the six block configurations, which run one after another: the block
configurations took 269 s (bias_tree), 190 s (comparator), 91 s
(gain_loop), 228 s (test_dac), 6 s and 26 s for its fault (tia_core) and
79 s (tia_replica) for their spec checks, and the receiver's spec check took
978 s and its four faults 144 s. The same design before the replica at full
scale (commit 3c29bea) took 2549 s on a machine shared with other runs, and
a clean clone of c7bab61, with the same design, took 1323 s on a quiet one,
so the time depends on the machine's load more than on the replica.

Two changes brought the whole run down from 9693 s (clean-clone run of
db4c821): each drawn block is simulated with the parallel fingers of each
transistor on one line (1,169 finger lines of the whole receiver become 225;
3460 s in the clean-clone run of 82bce42, with the receiver's spec check at
981 s against 5606 s), and the schematics draw each parallel array as one
transistor with nf fingers, which the block configurations simulate (838
instance lines become 328). The design notes (Simulation time with every
block drawn) give the cause, the checks of the figures and what was tried and
dropped. What is left is mostly operating points: the DAC benches solve each
of 16 codes from the start, 150 runs in each of three configurations, and
the dcwide bench's 41 points a run: under signoff's ngspice set-up (HSPICE
compatibility) a finger-by-finger dcwide run started gmin stepping at 39 of
its 41 points and took 28,182 iterations, against 466 without that
compatibility. The figures of the earlier runs follow.

The clean-clone `.ci/run` of commit eee3f1e, with only the core drawn, took
1452 s: the spec check of signoff/tundra.toml 1106 s, its four faults 277 s,
and the build, the tests and signoff/tia_core.toml the rest. The headroom
check and the wide-range figures run beside signoff run (`make test`).
Summed over that spec check's runs (read from the run folders' file times),
the DAC's 150 runs took the most time (1459 s), then the selftest (1113 s)
and dcwide (1089 s) benches; the longest single runs were the settlewide
bench's 3.4 us of 2 mA light (156 s) and the model's at each corner (150 s,
its dc sweep needs gmin stepping once the gain loop acts).
Three changes brought the whole run down from about 46 minutes (commit
e4dfa6f): the eyes, the settling and the start-up run as three benches that
share the cores instead of one deck of nine minutes a corner at the end of
the run; the long decks use the KLU solver; and the model's dc sweep takes
10 uA steps. KLU was compared with the default solver once, at tt_027C_1v80
on one run each: dcwide took 39 s against 63 s with the same figures but
the power at 2 mA (8.272 against 8.284 mW), the DAC and self-test decks
printed the same figures in 13 s against 15 s and 57 s against 77 s, and a
settling run of the schematic core gave the same swing in 3.9 against
4.7 minutes. The eye runs were not compared. The gain-loop fault reruns dcwide's 25 runs and takes most of
the faults' time.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics: tia_core, tia_replica, bias_tree, test_dac, comparator, gain_loop |
| netlist/ | the top level tundra_rx and its estimated wire loads |
| layout/ | one Magic script a drawn block, the shared drawing procedures and the amplifier that the core and the replica share |
| scripts/ | the d_cosim build, the layout picture, the crossings run and the datasheet plots |
| rtl/ | the self-test sequencer and its d_cosim wrapper |
| model/ | the real-number model, its bench for Verilator and its parameter fit |
| flow/ | the sequencer's OpenROAD flow configuration, constraints and script |
| benches/ | ngspice benches, the model and logic command benches, the sequencer's testbenches, the bench models and the measurement code |
| signoff/ | the receiver's and each drawn block's configurations, the locked limits and the pending list |
| tests/ | tests of the measurement code, the model fit and the flow script, test cases and planted faults |
| doc/ | datasheet and its plots, design review table, design notes, crossings record and layout picture |
