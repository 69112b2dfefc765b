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

## Results

Every figure below comes from the schematic netlists, simulated by
`signoff run signoff/tundra.toml` inside `.ci/run` on a clean clone (the run
of 2026-12-22 on this commit's sources, 5 mismatch samples at each corner and 30 for the DAC). The worst
value over all corners and samples is given with the place where it fell. No
layout exists yet, so no figure comes from an extracted netlist.

| Row | Limit | Worst | Where | Bench | Source | Status |
|---|---|---|---|---|---|---|
| Transimpedance, typical | 65.5 to 66.5 dBohm | 66.06 | tt_027C_1v80 | ac | schematic | met |
| Transimpedance, every corner | 64 to 68 dBohm | 67.61 (least 64.52) | ss_125C_1v62 sample 3 (ff_n40C_1v98) | ac | schematic | met |
| Bandwidth | at least 350 MHz | 360.8 | ss_n40C_1v62 sample 3 | ac | schematic | met |
| Peaking | at most 1.5 dB | 0.58 | ff_n40C_1v98 sample 5 | ac | schematic | met |
| Phase margin, core | at least 50 deg | 50.1 | ff_n40C_1v98 sample 5 | loop | schematic | met |
| Phase margin, replicas | at least 50 deg | 64.3 | ff_n40C_1v98 sample 5 | loop | schematic | met |
| Input noise to 350 MHz | at most 200 nA rms | 125.8 | ff_125C_1v98 sample 2 | noise | schematic | met |
| DC transfer, 0 to 100 uA | at most 2% of full scale | 0.32 | ss_n40C_1v62 sample 3 | dc | schematic | met |
| Test DAC code error | at most 5% | 4.29 | ff_n40C_1v98 sample 27 | dac | schematic | met |
| Power | at most 12 mW at tt | 8.40 | tt_027C_1v80 | power | schematic | met |
| Self-test, typical | pass | pass | tt_027C_1v80 | selftest | schematic | met |
| Self-test, every corner | pass | pass in all 25 runs | every corner | selftest | schematic | met |
| Recovery after 1 mA (stretch) | at most 5 ns | 6.63 | ss_125C_1v62 | recovery | schematic | missed, printed |
| Model bandwidth | at most 10% | none | | model | model | not built |
| Eye at 500 Mb/s (stretch) | at least 70% | none | | model | model | not built |
| Sequencer bench, reset test, flow | as locked | none | | logic, flow | | not built |

At tt_027C_1v80 without mismatch the receiver gives 66.06 dBohm, 586 MHz,
0.50 dB of peaking, 103 nA rms of input noise, 0.07% nonlinearity, 8.40 mW
and a recovery of 5.1 ns. The self-test there decides with at least 51 mV
between the core's and a replica's cascode node. The operating-point report
(`make headroom`) prints the margin of each stacked device at every corner.

Everything that is not met or not built yet stands in
[signoff/pending](signoff/pending), which CI prints.

## Peaking inductor

The chip inductor is 27 nH, with a bond wire of 1.5 nH and an input pad of
about 150 fF. The ac bench sweeps the standard values at every corner and
prints them as `bw_mhz_lNN` and `peaking_db_lNN`. The figures below are from
`signoff sim signoff/tundra.toml ac` at each corner without mismatch (schematic),
and the phase margin from the loop bench run the same way with the inductor
changed in a scratch copy of the bench models.

| L_chip | tt bandwidth | tt peaking | ff_n40C_1v98 bandwidth | ff_n40C_1v98 peaking | ss_n40C_1v62 bandwidth | phase margin, tt / ff_n40C_1v98 |
|---|---|---|---|---|---|---|
| 22 nH | 584 MHz | 0.35 dB | 693 MHz | 0.33 dB | 380 MHz | 73.2 / 59.1 deg |
| 27 nH | 586 MHz | 0.50 dB | 693 MHz | 0.54 dB | 387 MHz | 67.9 / 50.6 deg |
| 33 nH | 585 MHz | 0.69 dB | 688 MHz | 0.80 dB | 394 MHz | 51.5 / 45.7 deg |
| 39 nH | 583 MHz | 0.89 dB | 679 MHz | 1.08 dB | 401 MHz | 45.6 / 43.2 deg |
| 47 nH | 577 MHz | 1.15 dB | 663 MHz | 1.44 dB | 409 MHz | 41.3 / 41.6 deg |

Above 22 nH the inductor resonates with the pad and gate capacitance near
1.5 GHz, where the loop gain rises back through unity. That second crossing
sets the phase margin, so 33 nH and more miss the 50 degree limit at
ff_n40C_1v98. 27 nH
keeps 7 MHz more bandwidth than 22 nH at ss_n40C_1v62, the corner that binds
the bandwidth row.

## Using the project

You need the tools that the project runs: `signoff` (the sign-off command of
this machine), ngspice 45, xschem, Verilator, the sky130A PDK under
`PDK_ROOT`, Python 3 with NumPy, make and a C++ compiler. Only a run whose last
line is SIGNOFF PASS is signed off. While rows stand in signoff/pending, the
run ends in SIGNOFF OPEN.

| Command | What it does |
|---|---|
| `make` | netlists the cells, builds the sequencer's d_cosim library, runs every bench at tt_027C_1v80 through `signoff sim` and prints the results table |
| `make test` | what CI runs: the build, the tests of the measurement code and the co-simulation cases, `signoff run` on each configuration in signoff/, the operating-point report at every corner, and the pending list |
| `make headroom` | the operating-point report at every corner |
| `signoff sim signoff/tundra.toml BENCH --corner CORNER` | one bench at one corner, while you work |

CI runs `.ci/run`, which installs its packages and calls `make test`.

## Run times

The times below are wall-clock times of one ngspice run (single thread) in the
signoff run of `.ci/run` on a clean clone of this commit's sources, on an
8-core machine.

| Bench | Runs | Mean | Longest | Total |
|---|---|---|---|---|
| ac (with the inductor sweep) | 26 | 3.0 s | 4.5 s | 78 s |
| loop | 25 | 7.3 s | 12.2 s | 182 s |
| noise | 25 | 1.2 s | 2.0 s | 30 s |
| dc | 25 | 7.2 s | 21.0 s | 180 s |
| dac | 150 | 5.5 s | 12.3 s | 820 s |
| power | 1 | 3.0 s | 3.0 s | 3 s |
| selftest | 26 | 20.0 s | 21.7 s | 519 s |
| recovery | 5 | 14.1 s | 16.1 s | 70 s |

The spec check of that run took 241 s on 8 cores, and the whole of `.ci/run`
on a clean clone took 264 s.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics: tia_core, tia_replica, bias_tree, test_dac, comparator |
| netlist/ | the top level tundra_rx and its estimated wire loads |
| rtl/ | the self-test sequencer and its d_cosim wrapper |
| benches/ | ngspice benches, the bench models and the measurement code |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | tests of the measurement code, co-simulation cases and planted faults |
| doc/ | design review table and design notes |
