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
            │             └───────────────► tia_replica x2 (1/8) ─► vc_hi, vc_lo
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
crosses the level-shift resistor, the dc transfer stays monotonic and the
photodiode keeps its bias up to 2 mA. It senses the voltage across Rf against
the drop of 10 uA across 14 copies of Rf, plus the input's rise above a copy
of its dark level, and integrates the error on 13 pF.

## Results

Every figure below comes from `signoff run signoff/tundra.toml` inside
`.ci/run` on a clean clone (the run of 2026-12-23 on commit e4dfa6f, 5
mismatch samples at each corner and 30 for the DAC). That commit's eyewide
post voided the eyes together with the settling, which no longer settles, so
its eye figures below are the post's own output read from the same run's
folders. The post now keeps the eyes (this commit), which no full CI run has
yet checked. The core (tia_core) is simulated from its drawn layout with its
extracted wiring capacitance, and the other cells from their schematics.

| Row | Limit | Worst | Where | Bench | Source | Status |
|---|---|---|---|---|---|---|
| Transimpedance, typical | 65.5 to 66.5 dBohm | 66.19 | tt_027C_1v80 | ac | extracted core | met |
| Transimpedance, every corner | 64 to 68 dBohm | 67.70 (least 64.70) | ss_125C_1v62 sample 1 (ff_n40C_1v98 sample 5) | ac | extracted core | met |
| Bandwidth | at least 350 MHz | 377.2 | ss_125C_1v62 sample 2 | ac | extracted core | met |
| Peaking | at most 1.5 dB | 0.45 | ff_n40C_1v98 sample 1 | ac | extracted core | met |
| Phase margin, core | at least 50 deg | 66.3 | ff_n40C_1v98 sample 1 | loop | extracted core | met |
| Phase margin, replicas | at least 50 deg | 64.5 | ff_n40C_1v98 sample 2 | loop | schematic | met |
| Input noise to 350 MHz | at most 200 nA rms | 118.1 | ff_125C_1v98 sample 5 | noise | extracted core | met |
| DC transfer, 0 to 100 uA | at most 2% of full scale | 1.05 | ff_125C_1v98 sample 3 | dc | extracted core | met |
| Test DAC code error | at most 5% | 4.08 | ff_n40C_1v98 sample 30 | dac | extracted core | met |
| Power | at most 12 mW at tt | 7.84 | tt_027C_1v80 | power | extracted core | met |
| Self-test, typical | pass | pass | tt_027C_1v80 | selftest | extracted core | met |
| Self-test, every corner | pass | pass in all 25 runs | every corner | selftest | extracted core | met |
| Recovery after 1 mA (stretch) | at most 5 ns | 7.18 | ss_125C_1v62 | recovery | extracted core | missed, printed |
| Model bandwidth against the transistors | at most 10% | 0.70 | tt_027C_1v80 | model | model fitted to the extracted core | met |
| Eye at 500 Mb/s, PRBS7, 10 uApp (stretch) | at least 70% | 88.69 | ff_125C_1v98 | model | model | met |
| Sequencer bench, failed checks | 0 | 0 of 56 | typical model | logic | model and RTL | met |
| Sequencer bench, checks | at least 4 | 56 | typical model | logic | model and RTL | met |
| Outputs unknown after reset | 0 | 0 | Icarus | logic | RTL | met |
| Routing and DRC violations | 0 | 0 | sky130hd | flow | routed sequencer | met |
| Derate | at least 5% | 5% | sky130hd | flow | routed sequencer | met |
| Setup slack, slow / fast | at least 0 ns | 13.40 / 15.12 | ss_n40C_1v60 / ff_n40C_1v95 | flow | routed sequencer | met |
| Hold slack, slow / fast | at least 0 ns | 0.559 / 0.157 | ss_n40C_1v60 / ff_n40C_1v95 | flow | routed sequencer | met |

signoff/tia_core.toml ended in SIGNOFF PASS, lock included. The tundra run
ended in SIGNOFF FAIL: the eye rows had no value because the post failed on
the settling, which this commit mends, and bandwidth_rclow, eye_1m,
gain_settle and startup_light missed and stand in signoff/pending. Its four
faults were caught (429 s).
The model bench and its rows run at every corner, since their rows name no
corner, and the model is fitted to the transistors of each corner in turn.

The project adds three rows of its own to the configuration. The crossing of
slow transistors with low resistors and capacitors once missed the
transimpedance and bandwidth rows, so it stays a corner with both rows, and the
power bench shows the start-up at every corner.

| Own row | Limit | Worst | Where | Bench | Source | Status |
|---|---|---|---|---|---|---|
| Transimpedance, ss_n40C_1v62_rclow | 64 to 68 dBohm | 64.07 | ss_n40C_1v62_rclow sample 5 | ac | extracted core | met |
| Bandwidth, ss_n40C_1v62_rclow | at least 350 MHz | 341.8 | ss_n40C_1v62_rclow sample 2 | ac | extracted core | missed, pending |
| Start-up, every corner | at most 5 mV from the operating point | 0.09 | ff_125C_1v98 | power | extracted core | met |
| Rise of the dc transfer to 2 mA, 5 samples | at most 5 mV | 0 | every corner | dcwide | extracted core | met |
| Photodiode bias to 2 mA, 5 samples | at least 0.3 V | 0.82 | ss_n40C_1v62 sample 2 | dcwide | extracted core | met |
| Eye at 200 uA peak | at least 50% | 87.7 | ss_125C_1v62 | eyewide | extracted core | met |
| Eye at 1 mA peak | at least 50% | -0.7 | ss_125C_1v62 | eyewide | extracted core | missed, pending |
| Eye at 2 mA peak | at least 50% | 62.8 | ff_n40C_1v98 | eyewide | extracted core | met |
| Settling under 2 mA from dark | at most 3 us | not settled within 3.4 us | every corner | eyewide | extracted core | missed, pending (2.41 us before the offset repair) |
| Start-up under 2 mA of light | at most 3 us | not settled within 3 us | every corner | eyewide | extracted core | missed, pending (2.36 us before the offset repair) |
| Test path current in normal mode | at most 1 uA | 0.59 | ff_125C_1v98 | idle | extracted core | met |

After the offset repair, the clean-clone run of commit e4dfa6f found the
2 mA swing still moving at the end of the eyewide bench's 3.4 us record at
every corner, and its eyes then read 87.7% at least at 200 uA, 62.8% at
least at 2 mA, and -0.7% at 1 mA at ss_125C_1v62 (60.3% at least elsewhere).
That run's post voided the eyes with the settling, so the post now leaves out
only the settling figure of a record that never settles. The gain loop's time constant (gainloop bench, before
the repair, every corner without mismatch) is 1.2 to 1.8 us at 150 uA,
0.21 to 0.34 us at 500 uA and 0.15 to 0.34 us at 2 mA, with 70 to 92 degrees
of phase margin; 150 uA lies just above the threshold, where the loop gain is
low. After the repair the same bench at tt_027C_1v80 (`signoff sim`, extracted
core) gives 2.20, 0.38 and 0.28 us, a slower loop, which is why the settling
rows now miss.

The drawn core passes its own configuration (`signoff run
signoff/tia_core.toml`, SIGNOFF PASS in the same CI run): zero DRC errors, an
LVS match of its 11 devices and 10 ports, and at least 387.6 MHz in the core
bench (ss_125C_1v62 sample 3, `signoff run signoff/tia_core.toml` on the
layout worktree before the merge).

At tt_027C_1v80 without mismatch the receiver gives 66.19 dBohm, 502 MHz,
0.28 dB of peaking and a phase margin of 72.8 degrees (extracted core,
`signoff sim` of the ac and loop benches). The operating-point check
(`make headroom`) now reads the extracted core, finding one finger of each
device by its terminal nets, and fails when a device or value is missing. On
the schematic before the merge it gave the PMOS load 86 mV above V_dsat at
ss_n40C_1v62, the least margin, against 118 mV before the level shift was
shortened. The crossings (`make crossings`, outside CI) were not rerun with
the gain loop, so doc/crossings.rst records the design before it.

Anything not met or not built stands in
[signoff/pending](signoff/pending), which CI prints: the rows eye_1m,
bandwidth_rclow, gain_settle and startup_light, the analog blocks not yet
drawn, and a comment on the recovery stretch row.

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
| tt_027C_1v80 | 512.7 MHz | 515.0 MHz | 0.46% | 90.3% | 97.4 / 106.1 nA |
| ss_n40C_1v62 | 432.1 MHz | 429.7 MHz | 0.56% | 92.1% | 85.3 / 91.4 nA |
| ss_125C_1v62 | 398.7 MHz | 398.5 MHz | 0.06% | 89.6% | 110.9 / 118.3 nA |
| ff_n40C_1v98 | 623.6 MHz | 620.9 MHz | 0.44% | 89.4% | 90.0 / 99.4 nA |
| ff_125C_1v98 | 461.0 MHz | 463.8 MHz | 0.60% | 88.9% | 116.7 / 127.7 nA |
| ss_n40C_1v62_rclow | 433.2 MHz | 428.3 MHz | 1.14% | 91.4% | 90.6 / 98.1 nA |

The figures above come from the same signoff run, one run a corner without
mismatch. The transistor figures are from the extracted core, and the noise
is integrated from 1 to 350 MHz. The model's noise stays 6 to 11% above the
transistors', because its f^2 term, fitted from 10 to 700 MHz, overshoots at
the top of the band.

## Planted faults

Each fault is a patch that signoff applies to a copy, and each is caught in
CI.

| Fault | Configuration | Fails | Figure under the fault |
|---|---|---|---|
| Rf at half its length in schematic and layout | tundra | zt_typical | 61.17 dBohm at tt_027C_1v80 |
| R_L at half its length in schematic and layout | tundra | bandwidth | 309.2 MHz at ss_125C_1v62 sample 1, 9 of 25 runs below 350 MHz |
| the sequencer judges only three of the four decisions | tundra | logic_bench | 2 failed checks (gain 30% low, above_lo stuck at 1) |
| the follower without its deep n-well | tia_core | lvs | LVS mismatch |
| the gain loop's mirror diode with four fingers | tundra | overload_rise | the sink runs out of range near 0.5 mA and the output folds back (170 mV of rise at tt_027C_1v80) |

The R_L fault halves the loop gain, and the model follows it. `make
fault-model` runs the model bench on a copy with the fault at tt_027C_1v80,
where the transistors give 445.5 MHz and the model 444.1 MHz, against
512.7 MHz and 515.0 MHz for the clean design (the run of 2026-12-22 on this
commit's sources).

## Peaking inductor

The chip inductor is 27 nH, with a bond wire of 1.5 nH and an input pad of
about 150 fF. The ac bench sweeps the standard values at every corner and
prints them as `bw_mhz_lNN` and `peaking_db_lNN`. The figures below are from
`signoff sim signoff/tundra.toml ac` at each corner without mismatch
(extracted core), and the phase margin from the loop bench run the same way
with the inductor changed in a scratch copy of the bench models.

| L_chip | tt bandwidth | tt peaking | ff_n40C_1v98 bandwidth | ff_n40C_1v98 peaking | ss_125C_1v62 bandwidth | phase margin, tt / ff_n40C_1v98 |
|---|---|---|---|---|---|---|
| 22 nH | 498 MHz | 0.18 dB | 617 MHz | 0.19 dB | 380 MHz | 72.3 / 76.5 deg |
| 27 nH | 502 MHz | 0.28 dB | 621 MHz | 0.35 dB | 382 MHz | 72.8 / 67.5 deg |
| 33 nH | 505 MHz | 0.41 dB | 623 MHz | 0.56 dB | 386 MHz | 73.3 / 56.8 deg |
| 39 nH | 507 MHz | 0.56 dB | 622 MHz | 0.79 dB | 388 MHz | 65.4 / 51.8 deg |
| 47 nH | 508 MHz | 0.76 dB | 616 MHz | 1.10 dB | 392 MHz | 55.0 / 48.5 deg |

Above 22 nH the inductor resonates with the pad and gate capacitance near
1.5 GHz, where the loop gain rises back through unity. That second crossing
sets the phase margin at ff_n40C_1v98, so 47 nH misses the 50 degree limit
there and 39 nH keeps under 2 degrees. 27 nH keeps 17 degrees of margin, and
33 nH would add only 4 MHz at ss_125C_1v62, the corner that binds the
bandwidth row.

## Drawn core

![tia_core layout](doc/tia_core_layout.png)

layout/tia_core.tcl draws tia_core with the PDK's device generators in Magic
(`make layout`, about a second), and `make layout-picture` draws the picture
above. The cell is 103.45 um by 26.55 um (2739.5 um2). The follower sink MN runs
along the bottom. The middle row holds the follower MF in its own deep n-well,
M1 beside Rf with a short metal 1 bridge from M1's gates to Rf, the clamp in
its own deep n-well beside Rf, and RLS. The top row holds the load MP, RL, the
cascode M2 and the level-shift source MLS. RL and Rf are both 1.41 um wide and
upright. Every port is labelled on metal in the top cell.

The gain loop's input sink MB (32 fingers of 3 um) sits in the middle row to
the right of the clamp, and RLS at the top right. Only capacitance is
extracted: 714 fF of wiring in all, of which 46 fF is on in, 37 fF on out,
82 fF on vc and 24 fF on vgl. The core bench loses 43 MHz at tt against
the schematic (525 against 568 MHz), mostly on vc. The top level's estimated
wire loads now hold only the top-level routes (vc to the comparators, the
replicas' vc and the bias lines).

## Sequencer

rtl/selftest_seq.sv is the self-test sequencer. The logic bench
(benches/logic.py) runs a self-checking testbench around the sequencer and
the model in Verilator (benches/logic/selftest_bench.sv), with a good part, a
dead signal path, a gain 30% low, a dead DAC bit 2, each comparator stuck, a
strobe repeated during a test and a reset in the middle of one. It also runs a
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
| `make stimuli` | writes the PRBS7 light of the eyewide bench into build/stimuli/ |
| `make layout` | draws the core into build/layout/tia_core.gds |
| `make layout-picture` | draws doc/tia_core_layout.png from the layout |
| `make crossings` | runs the benches at the eight crossings, outside CI, and writes doc/crossings_table.rst |
| `signoff sim signoff/tundra.toml BENCH --corner CORNER` | one bench at one corner, while you work |

CI runs `.ci/run`, which installs its packages and calls `make test`.

## Run times

The clean-clone `.ci/run` runs take far longer than the 30 minutes aimed
at. On commit 3d35f2a the spec check of signoff/tundra.toml took 2221 s and
its four faults 1846 s on 8 cores, while other simulations shared the
machine. On commit e4dfa6f, with dcwide in 50 uA steps, the spec check took
2158 s and the faults 429 s, and the whole `.ci/run` about 46 minutes up to
the failed signoff step. The eyewide bench (three eyes and two runs of 3 to 3.4 us of
PRBS7 light on the extracted core) is the longest single run, about 7 to
9 minutes a corner, and the gain-loop fault took 29 minutes because dcwide
converges slowly once the loop runs out of range. dcwide now steps 50 uA
instead of 10 uA to cut that. The per-bench table of the earlier release is
no longer true and is left out until a run measures it again.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics: tia_core, tia_replica, bias_tree, test_dac, comparator, gain_loop |
| netlist/ | the top level tundra_rx and its estimated wire loads |
| layout/ | the Magic script that draws tia_core |
| scripts/ | the d_cosim build, the layout picture, the crossings run and the datasheet plots |
| rtl/ | the self-test sequencer and its d_cosim wrapper |
| model/ | the real-number model, its bench for Verilator and its parameter fit |
| flow/ | the sequencer's OpenROAD flow configuration, constraints and script |
| benches/ | ngspice benches, the model and logic command benches, the sequencer's testbenches, the bench models and the measurement code |
| signoff/ | the receiver's and the drawn core's configurations, the locked limits and the pending list |
| tests/ | tests of the measurement code, the model fit and the flow script, test cases and planted faults |
| doc/ | datasheet and its plots, design review table, design notes, crossings record and layout picture |
