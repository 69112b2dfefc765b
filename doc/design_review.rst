Design review
=============

The plan was read against the specification by reviewers who had no part in
it, working concrete cases at the worst corner. Each fault they could show is
listed here with its fix and the test or run that covers it. Findings 11 to 17
come from a second reading of the first netlists and waveforms, case O1
from a third reading of the plan on overload, and findings 18 to 28 from a
review of the finished receiver and of the plan for its wide-range mode.
Findings 29 to 38 come from a review of the receiver with every block drawn
and of the wide-range mode's second design, and findings 39 to 43 from a
reading of the plan for power-down. A finding whose test belongs to later
work is marked pending, and its row or part stands in signoff/pending.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - 1
     - The DC stack has no room at ss_n40C_1v62: the cascode node needs 1.55
       to 1.65 V with a follower whose body is on ground, and the follower's
       sink is squeezed at full scale at ss_125C_1v62.
     - serious
     - The follower sits in its own p-well with its body on its source, and a
       level-shift resistor carries a PMOS current from the output down to the
       follower source.
     - The op bench prints the margins of the load, sink, cascode and input
       device, and the linearity row runs at every corner.
   * - 2
     - A0 rested on the PMOS load's output resistance, which changes several
       times over corners and supply, so the response's Q followed it.
     - serious
     - A res_high_po load resistor at the cascode node sets A0, in the same
       material as Rf.
     - The loop bench prints a0 and the phase margin at every corner, and the
       peaking and phase_margin rows run at every corner.
   * - 3
     - The bandwidth at ss_125C_1v62 falls below 350 MHz for a design aimed
       only at the limit.
     - serious
     - Typical is designed near 590 MHz with a stage gain-bandwidth above
       11 GHz, and the inductor is chosen from a sweep.
     - The bandwidth row at every corner, and the inductor sweep that the ac
       bench prints at every corner (bw_mhz_lNN and peaking_db_lNN).
   * - 4
     - A threshold replica of M1 alone moves differently from the core, so
       the window fails at ff_125C_1v98 and ss_n40C_1v62.
     - serious
     - Two 1/8 replicas of the whole core, each closed through its own Rf and
       fed 3.5 or 11.5 units of current.
     - The selftest rows at every corner with 5 samples, and the
       replica_phase_margin row.
   * - 5
     - Comparator inputs at 0.3 to 0.75 V leave an NMOS pair below threshold
       and a PMOS pair off.
     - serious
     - The comparators judge the cascode nodes (1.0 to 1.45 V) through an
       NMOS-input preamplifier.
     - The selftest bench prints each comparator's input difference at each
       decision.
   * - 6
     - A 1 MOhm bench reference loses 2 to 6% of iref at the iref pin.
     - serious
     - The bench reference has 100 MOhm of output resistance.
     - The dac_accuracy row.
   * - 7
     - The DAC's idac copy and a PMOS input switch have no room at
       ss_n40C_1v62, and a 1% unit sigma leaves no room in 5%.
     - serious
     - Cascoded reference and idac copy, an nfet input switch in its own
       p-well, unit sources of 50 um2.
     - The dac_accuracy row with 30 samples, and the code-15 margins that the
       dac bench prints.
   * - 8
     - The four-code self-test cannot see bit 0 or bit 1.
     - moderate
     - The claim is narrowed to the signal path, gain errors above about 25%,
       bits 2 and 3 and both comparators. Bits 0 and 1 are covered by the dac
       bench.
     - The sequencer bench around the model (logic_bench row) runs a dead
       bit 2, which clears pass, and a dead bit 0, which passes and is recorded
       as outside the test's coverage.
   * - 9
     - A transient DAC bench would take 31 minutes of CI.
     - moderate
     - The dac bench is DC, one operating point a code.
     - CI's run time, recorded in the README.
   * - 10
     - The noise budget's split was wrong, though its total held.
     - moderate
     - Budget corrected.
     - The noise row at every corner.

First landing review
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - 11
     - The test DAC collapses at ss_n40C_1v62 (code 15 gives 55.9 uA)
       because the switch and PMOS stack run out of room.
     - serious
     - The input switch is 36 um wide, and the DAC's follower sits in its
       own p-well with its body on its source, so the stack keeps its room
       into 0.78 V at ss_n40C_1v62.
     - The dac_accuracy row at every corner with 30 samples, the code-15
       margins that the dac bench prints, and the selftest row at
       ss_n40C_1v62.
   * - 12
     - Peaking rises with supply to 3.3 dB because the loop gain followed the
       PMOS load's V_sd.
     - serious
     - The load resistor now dominates the cascode node (see the design
       notes). At the crossings the peaking is at most 1.1 dB (ss, -40 C,
       1.98 V).
     - The peaking row at every corner, and the crossings run (`make
       crossings`, recorded in the crossings document).
   * - 13
     - The overload clamp did not clamp: the input reached 1.72 V at 1 mA.
     - serious
     - A 32 um clamp in its own p-well with its body on the output (see the
       design notes and case O1).
     - The recovery bench at every corner, printing in_peak_v, and the
       linearity row.
   * - 14
     - The level-shift mirror has no room at ss_n40C_1v62.
     - moderate
     - The level-shift diode runs at 6 uA/um (W = 4 um, L = 0.35 um, 25 uA)
       and the core's source at the same density (160 um, 0.98 mA at tt), so
       vbls keeps 0.32 V at ss_n40C_1v62. Every NMOS copy of the master is
       cascoded as the master is, so each carries 25 uA instead of 42 to
       44 uA.
     - The operating-point check (`make headroom`, in CI) fails below 50 mV
       above V_dsat for the load, sink, cascode, input device, level-shift
       diode and the copies' cascodes, and prints the copies' error against
       the master.
   * - 15
     - A whole-receiver transient stalled when test_en rose with the supply.
     - moderate
     - The selftest bench holds reset low, and so test_en, while the supply
       ramps.
     - The selftest and power benches start from a supply ramp; run times
       are in the README.
   * - 16
     - The comparator's strobe kicks vc after its decision.
     - moderate
     - None needed while the kick falls after the decision.
     - The selftest bench prints each comparator's input difference exactly
       at the strobe's rising edge.
   * - 17
     - Two check decks named machine paths and an ideal sink.
     - moderate
     - Removed. The configuration's own dac and selftest benches replace
       them.
     - The dac and selftest benches.

Overload review
---------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - O1
     - With no clamp, a 1 mA, 10 ns pulse drives the input to about 2 V, and
       Rf alone discharges 2.6 pF afterwards, so recovery takes more than
       5 ns and sustained overload pushes M1's gate beyond the supply.
     - serious
     - A clamp across Rf, off to 100 uA at every corner and conducting at
       1 mA, placed before layout. The follower's sink carries about 3 mA at
       tt, more than 1 mA plus the level-shift current.
     - The recovery bench at every corner (t_ns, in_peak_v) and the
       linearity row at every corner. Recovery stays a listed miss where it
       exceeds 5 ns.

Wide-range review
-----------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - 18
     - Above full scale the output folds back, crosses its dark level between
       1.45 and 1.8 mA, and the input climbs above the supply at 2 mA.
     - serious
     - The gain loop removes the average photocurrent at the input above
       140 uA, so the level-shift resistor carries none of it.
     - The dcwide bench at every corner with 5 samples (overload_rise,
       overload_pd_bias), the eyewide bench at 200 uA, 1 mA and 2 mA
       (eye_200u, eye_1m, eye_2m), and the settlewide and startwide benches
       (gain_settle, startup_light).
   * - 19
     - Each replica draws about 117 uA in normal mode.
     - moderate
     - The follower's drain goes through a pfet switch that is off outside
       test mode, and the bias pass gates are 0.35 um long. The DAC's steering
       pfets and the comparator's latch pfets are 0.35 um long too, against
       leakage at ff_125C_1v98.
     - The idle bench at every corner (idle_test_path).
   * - 20
     - The operating-point bench could not run on the drawn core, so the
       margins came from the schematic alone.
     - moderate
     - The op bench finds one finger of each core device in the extracted
       netlist by its terminal nets and reads its operating point.
     - make headroom at every corner on the extracted core, which fails when a
       device, a value or the operating point is missing.
   * - 21
     - The datasheet claimed that the clamp holds the input near its level,
       and left out the fold-back.
     - moderate
     - The datasheet's overload section is rewritten from the dcwide and
       eyewide benches, with the dc transfer to 2 mA and the 2 mA eye.
     - The dcwide and eyewide benches named in the datasheet.
   * - 22
     - Supply ripple reaches the output through the photodiode's cathode.
     - moderate
     - Both cases are stated in the datasheet with the advice to bias the
       cathode from a filtered supply.
     - The psrr bench at every corner.
   * - 23
     - At ff_n40C_1v98 both window thresholds sit about 0.7 unit low.
     - moderate
     - The cause was the replica's schematic, not its scaling: the kit shifts
       each instance's threshold by its total width and area, and the drawn
       core is extracted one finger an instance with a diffusion resistance
       of 0.14/W, while the replica had multi-finger instances with 0.29/W.
       The replica now has one instance a finger with the core's diffusion
       resistance. The thresholds sit within 0.43 unit without mismatch at
       every corner, but mismatch of the 1/8-scale replica (about 0.35 unit
       sigma) still moves them up to 0.76 unit in 5 samples.
     - The window bench at every corner (make wide-figures), and the drawn
       replica's locked row once the replica is drawn.
   * - 24
     - Recovery after 1 mA is set by the input's excursion and takes 7.9 ns
       at ss_125C_1v62.
     - serious (stretch row)
     - Four attempts, recorded in the design notes, each moved the figure by
       a few percent. The row stays printed and gates nothing.
     - The recovery row at every corner, with in_peak_v and loop_move_mv.
   * - 25
     - A loop that senses the output's average reads fold-back as less light,
       so it never engages or locks off under light at start-up.
     - serious
     - The loop senses the voltage across Rf against a threshold from 14
       copies of Rf, plus the input's rise above a copy of its dark level,
       both of which rise with light while the stage clips.
     - The startup_light and gain_settle rows at every corner.
   * - 26
     - A bigger follower sink cannot carry the photocurrent past R_LS.
     - serious
     - The average leaves through an input sink before Rf. Only the swing
       crosses R_LS, which is also shortened from 2.3 um to 1.8 um.
     - The dcwide bench.
   * - 27
     - A fixed time constant spreads 5 to 8 times between onset and 2 mA.
     - serious
     - The sink follows the integrator in square law, so the loop gain still
       grows with light, and the capacitor is sized for 0.2 us at 2 mA. The
       time constant is 0.22 to 0.37 us at 500 uA and 0.16 to 0.37 us at
       2 mA, and 2.2 to 9.1 us at 150 uA, just above the threshold, where it
       is not met, nor at 2 mA at ff_n40C_1v98. The integrator's tails carry
       4 uA each, so it slews across the slow region, and the 2 mA light
       settles within 2.54 us from dark and 2.51 us from a supply ramp at
       every corner (clean-clone run of commit eee3f1e).
     - The gainloop bench at every corner (tau_us and pm_deg at 150 uA,
       500 uA and 2 mA) and the gain_settle row.
   * - 28
     - Cutting A0 costs a 3 to 6 mA shunt, a dark replica about 0.75 mW, and
       the photocurrent's own power was left out.
     - serious
     - No gain reduction is used. The gain loop draws about 38 uA in the dark,
       and the dcwide bench reports the power in the dark and at 2 mA without
       the photocurrent.
     - The power row and the dcwide bench (power_dark_mw, power_2m_mw).

Drawn receiver review
---------------------

Findings 29 to 37 concern the wide-range mode's second design, and findings
39 to 43 the power-down mode. Neither is built yet, so each of those findings
is pending, with its rows to come.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - 38
     - Four times the replica's area still misses the window's 0.5 unit row.
       One run judges 50 thresholds on fixed seeds, and the 1/8-scale
       replica spread them by 0.35 to 0.44 unit sigma with a systematic error
       up to 0.43 unit.
     - serious
     - The replica is the core's amplifier at full size, drawn by the core's
       own procedure, with a copy of the gain loop's input sink and of its
       10 uA sense current, and its sink's gate always on vbn behind a drain
       switch. The systematic error is within 0.02 unit at every corner with
       ideal injection, and the injection mirror leaves 0.17 unit at
       ss_n40C_1v62. The design notes give each cause.
     - replica_drawn_threshold in signoff/tia_replica.toml, 5 samples at
       every corner.

