tundra-rx datasheet
===================

tundra-rx is a 66 dBohm optical receiver front end in SKY130 for a
plastic-optical-fibre link in a car's body or infotainment network. It takes
the photocurrent of a 1.5 pF photodiode through a package chip inductor and a
bond wire, and drives a 0.2 pF limiting stage with at least 350 MHz of
bandwidth at every corner. The amplifier is a shunt-feedback cascode stage
with a res_high_po feedback resistor and a source follower inside the loop.
Series inductive peaking at the input widens the bandwidth. A 4-bit test DAC,
two replicas of the amplifier at its own scale, a window comparator pair and a
SystemVerilog sequencer let a tester check the part without light. A gain
loop keeps the receiver monotonic and decodable up to 2 mA of photocurrent.

::

    iref ─► bias_tree ─► vbp vbc vbn vbls ───────────┬──────────────────────┐
               │ idac        │ ihi, ilo               ▼                      ▼
               │             └───────────────► tia_replica x2 ──────► vc_hi, vc_lo
    PD 1.5p ─ 50R ─ L_chip ─ L_bond ─ pad ─ in ─► tia_core ─► out ─► 0.2 pF
                                             ▲ ▲      └─ vc ─► comparator x2 ─► above_hi, above_lo
                              gain_loop ─ vgl┘ └── senses in and out
    code[3:0], test_en ─► test_dac ──────────┘
    clk 50 MHz, rst_n, strobe ─► selftest_seq ─► code, test_en, cmp_strobe, pass, done

Normal operation
----------------

The photodiode's cathode goes to VDD and its anode, through the package, to
``in``. Photocurrent flows into ``in`` and through Rf, so the output falls from
its dark level (0.73 V at tt_027C_1v80) by the transimpedance times the
photocurrent. The output stays within 1.31% of full scale of its best
straight line up to 100 uA (ff_125C_1v98 sample 4, every block extracted,
clean-clone CI run of commit 93c70dc). Above about 140 uA of average
photocurrent the gain loop takes the excess out of ``in`` through a sink, so
the output's average stays near its level at 140 uA. Once the gain loop has
settled, the photodiode keeps its reverse bias under steady light up to 2 mA.
Under 2 mA-peak data each '1' brings the input within 0.3 V of the supply at
ss_125C_1v62, and while the gain loop settles the input rises above the
supply, so the photodiode is forward-biased (scratch runs of the settlewide
deck with ``in`` recorded, ss_125C_1v62 without mismatch, every block
extracted). See Wide-range operation below.

Keep ``test_en`` and ``code`` low in normal operation. The DAC, the replicas,
the injection currents and the comparators then draw 0.62 uA at most.

Ports
-----

.. list-table:: tundra_rx (hand-written SPICE, netlist/tundra_rx.spice)
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Function
   * - in
     - input
     - photocurrent input, through the package from the photodiode's anode
   * - out
     - output
     - receiver output, falling with light, for a 0.2 pF next stage
   * - iref
     - input
     - 25 uA reference current into the pin, from a cascoded source
   * - code3 to code0
     - input
     - test DAC code, most significant bit first
   * - test_en
     - input
     - test mode, asserted high
   * - cmp_strobe
     - input
     - clock of both window comparators, rising edge
   * - above_hi, above_lo
     - output
     - comparator decisions, held between strobes
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V

.. list-table:: selftest_seq (SystemVerilog, rtl/selftest_seq.sv)
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - 50 MHz clock
   * - rst_n
     - input
     - asynchronous reset, asserted low
   * - strobe
     - input
     - tester strobe, synchronised in two flip-flops
   * - above_hi, above_lo
     - input
     - from the receiver's comparators
   * - code[3:0], test_en, cmp_strobe
     - output
     - to the receiver
   * - done
     - output
     - high after the last code, until the next strobe or reset
   * - pass
     - output
     - high with done when all four decisions matched

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Quantity
     - Range
     - Figures taken at
   * - Supply
     - 1.62 to 1.98 V
     - 1.62, 1.80 and 1.98 V
   * - Temperature
     - -40 to 125 C
     - -40, 27 and 125 C
   * - Process
     - sky130A tt, ss, ff
     - five corners (tt_027C_1v80, ss_n40C_1v62, ss_125C_1v62, ff_n40C_1v98,
       ff_125C_1v98) and ss_n40C_1v62 with low resistors and capacitors
   * - Reference current
     - 25 uA, at least 100 MOhm of output resistance
     - 25 uA, 100 MOhm
   * - Photodiode
     - 1.5 pF with 50 Ohm in series
     - the same
   * - Load at out
     - 0.2 pF
     - 0.2 pF
   * - Clock
     - 50 MHz
     - 50 MHz with 100 ps edges

Input network
-------------

The figures below assume a chip inductor of 27 nH with a Q of 30 at
300 MHz, a bond wire of 1.5 nH and about 150 fF of pad capacitance at ``in``.
The input therefore sees 28.5 nH in series with the photodiode. Use a chip
inductor between 22 and 27 nH. Larger values peak by more, and 47 nH exceeds
the 1.5 dB limit at ff_n40C_1v98.

.. list-table:: Inductor sweep of the whole receiver, every block extracted, clean-clone CI run of commit c5d0ae5
   :header-rows: 1

   * - L_chip
     - tt bandwidth
     - tt peaking
     - ff_n40C_1v98 peaking
     - ss_125C_1v62 bandwidth
   * - 22 nH
     - 503 MHz
     - 0.57 dB
     - 0.64 dB
     - 381 MHz
   * - 27 nH
     - 505 MHz
     - 0.69 dB
     - 0.83 dB
     - 383 MHz
   * - 33 nH
     - 506 MHz
     - 0.85 dB
     - 1.07 dB
     - 386 MHz
   * - 39 nH
     - 507 MHz
     - 1.01 dB
     - 1.31 dB
     - 387 MHz
   * - 47 nH
     - 506 MHz
     - 1.22 dB
     - 1.63 dB
     - 389 MHz

The tt figures are from the run without mismatch. The ff_n40C_1v98 and
ss_125C_1v62 figures are the worst of its 5 mismatch samples.

.. image:: plots/inductor_sweep.png
   :alt: transimpedance against frequency at tt for 22 to 47 nH

Wide-range operation
--------------------

The gain loop compares the voltage across Rf with the drop of 10 uA across
14 copies of Rf, which sets its threshold at 140 uA whatever the corner, and
adds the input's rise above a copy of its dark level. It integrates the error
on a 13 pF capacitor and drives the sink at ``in`` through a mirror, so the
average photocurrent leaves before Rf and never crosses the level-shift
resistor. When hot, the sink already conducts below the threshold, enough to
set most of the dc transfer's departure from its best straight line. With 5
mismatch samples the dc transfer from 0 to 100 uA stays within 1.31% of full
scale of that line (ff_125C_1v98 sample 4, every block extracted, CI run of
commit 93c70dc). A 1 mA, 10 ns pulse carries too little charge to move the
loop much: its integrator moves by 18.6 mV at most (recovery bench, same
run).

A DC photocurrent above the threshold gives a flat output. Under NRZ light
above the threshold the loop holds the average, and both levels clip, so the
output swings between the stage's floor and its top. The eye is judged
against that swing.

.. list-table:: Wide-range figures, every block extracted, clean-clone CI run of 2026-12-24 on commit 93c70dc
   :header-rows: 1
   :widths: 40 18 22 20

   * - Figure
     - Limit
     - Value
     - Corner
   * - Largest rise of the output, dc sweep 0 to 2 mA, 5 samples
     - at most 5 mV
     - 0 mV
     - every corner
   * - Least reverse bias of the photodiode, dc sweep 0 to 2 mA, 5 samples
     - at least 0.3 V
     - 0.817 V
     - ss_n40C_1v62
   * - Eye at 200 uA peak
     - at least 50%
     - 85.2%
     - ss_125C_1v62
   * - Eye at 1 mA peak
     - at least 50%
     - 13.8%, missed (74.9% or more elsewhere)
     - ss_125C_1v62
   * - Eye at 2 mA peak
     - at least 50%
     - 74.8%
     - ss_125C_1v62
   * - Settling from dark under 2 mA-peak PRBS7 light
     - at most 3 us
     - 2.53 us (1.73 us at best)
     - ss_125C_1v62
   * - Settling from a supply ramp under 2 mA-peak PRBS7 light
     - at most 3 us
     - 2.60 us
     - ss_125C_1v62
   * - Receiver power in the dark and under 2 mA, photocurrent excluded
     - 
     - 7.77 to 8.40 and 8.00 to 8.49 mW
     - tt_027C_1v80, 5 samples
   * - Current of the test path in normal mode
     - at most 1 uA
     - 0.62 uA
     - ff_125C_1v98

.. image:: plots/overload_transfer.png
   :alt: output and input against dc photocurrent to 2 mA at the five corners

.. image:: plots/eye_2m.png
   :alt: transistor eye at 500 Mb/s and 2 mA peak at tt

The loop settles with a time constant that grows as the light falls, because
the sink follows its drive in square law. The gainloop bench opens the loop at
the sink's gate under dc light (``make wide-figures`` in the same CI run):

.. list-table:: Gain loop, every block extracted, every corner without mismatch, make wide-figures in the CI run of commit 93c70dc
   :header-rows: 1

   * - Light
     - Time constant
     - Phase margin
   * - 150 uA
     - 2.4 to 31.7 us
     - 86 to 146 deg
   * - 500 uA
     - 0.25 to 0.41 us
     - 69 to 76 deg
   * - 2 mA
     - 0.18 to 0.40 us
     - 68 to 76 deg

At 150 uA, just above the threshold, the sink has barely begun to conduct, so
the loop is slow there. The settling from dark under 2 mA-peak PRBS7 light
stays within 2.53 us because the integrator slews across that region. Steady
light of 2 mA stepped onto the dark receiver settles more slowly, and misses
3 us at ss_125C_1v62 (scratch run of the settlewide deck with a 1 ns step of
steady light, without mismatch, every block extracted). At the end of the
start-up record under 2 mA-peak PRBS7 light (3.3 us) the eye reads 67.1% at
ss_125C_1v62 and 74.5% at ss_n40C_1v62 against 74.8% and 78.1% for the eye
from the operating point (every block extracted, CI run of commit 93c70dc),
because the levels still creep after the swing has settled.


Note that the photodiode's junction sees about 0.1 V less reverse bias than
the figure above at 2 mA, because of its 50 Ohm and the inductor's
resistance. At 1 mA peak and ss_125C_1v62 the eye opens by only 13.8% (see Known
limits).

Supply rejection
----------------

Supply ripple reaches the output mostly through the photodiode. With its
cathode on the receiver's supply, the ripple drives the photodiode's 1.5 pF
straight into ``in``, and above about 50 MHz it is amplified. Bias the
cathode from a filtered supply, through an RC filter whose corner lies well
below the ripple's frequency. That gains 15.4 dB at 100 MHz at tt_027C_1v80. The psrr bench gives the supply-to-output
gain without mismatch:

.. list-table:: Supply-to-output gain, every block extracted, make wide-figures in the CI run of commit 93c70dc
   :header-rows: 1

   * - Frequency
     - Cathode on the supply, tt / worst corner
     - Cathode on a quiet bias, tt / worst corner
   * - 1 MHz
     - -24.5 / -23.5 dB
     - -24.8 / -23.7 dB
   * - 10 MHz
     - -15.3 / -14.3 dB
     - -23.6 / -21.9 dB
   * - 100 MHz
     - +4.4 / +5.6 dB
     - -11.0 / -8.3 dB
   * - 300 MHz
     - +14.5 / +14.6 dB
     - -0.7 / +0.8 dB


Results
-------

Every figure below comes from one run, the ``signoff run signoff/tundra.toml`` inside
``.ci/run`` on a clean clone (2026-12-24, commit 93c70dc), with 5 mismatch
samples at each corner and 30 for the DAC. The worst value over the five
corners is given with its corner. At slow transistors with low resistors and
capacitors the same run gives 64.06 dBohm at least and 394.2 MHz at least
(5 samples). The transistor rows simulate every
analog block from its extracted layout, with the routing between blocks
estimated.
The flow rows time the routed sequencer with its extracted parasitics.

.. list-table::
   :header-rows: 1
   :widths: 30 15 17 16 9 13

   * - Figure
     - Limit
     - Value
     - Corner
     - Bench
     - Source
   * - Transimpedance at DC, typical
     - 65.5 to 66.5 dBohm
     - 66.19 dBohm
     - tt_027C_1v80
     - ac
     - extracted layout
   * - Transimpedance at DC, every corner
     - 64 to 68 dBohm
     - 64.55 to 67.76 dBohm
     - ff_n40C_1v98 to ss_125C_1v62
     - ac
     - extracted layout
   * - Bandwidth at -3 dB
     - at least 350 MHz
     - 383.4 MHz at least
     - ss_125C_1v62
     - ac
     - extracted layout
   * - Peaking
     - at most 1.5 dB
     - 0.83 dB at most. Slow transistors at -40 C and 1.98 V, outside the
       five corners, peak more than this.
     - ff_n40C_1v98
     - ac
     - extracted layout
   * - Phase margin, core loop
     - at least 50 deg
     - 67.8 deg at least
     - tt_027C_1v80
     - loop
     - extracted layout
   * - Phase margin, replica loops
     - at least 50 deg
     - 61.7 deg at least
     - ss_n40C_1v62
     - loop
     - extracted layout
   * - Input noise, output noise to 350 MHz over ZT
     - at most 200 nA rms
     - 125.5 nA rms at most
     - ff_125C_1v98
     - noise
     - extracted layout
   * - DC transfer from its best straight line, 0 to 100 uA
     - at most 2% of full scale
     - 1.31% at most
     - ff_125C_1v98
     - dc
     - extracted layout
   * - Test DAC code error, untrimmed, 30 samples
     - at most 5%
     - 3.82% at most
     - ff_n40C_1v98
     - dac
     - extracted layout
   * - Power in normal operation
     - at most 12 mW
     - 7.90 mW
     - tt_027C_1v80
     - power
     - extracted layout
   * - Self-test with the sequencer in d_cosim
     - pass
     - pass in all 26 runs
     - every corner
     - selftest
     - extracted layout
   * - Start-up, error after a 200 ns supply ramp
     - at most 5 mV
     - 0.77 mV at most
     - ff_125C_1v98
     - power
     - extracted layout
   * - Recovery after a 1 mA pulse (stretch)
     - at most 5 ns
     - 4.8 to 7.5 ns, missed
     - ss_125C_1v62 worst
     - recovery
     - extracted layout
   * - Model bandwidth against the transistors
     - at most 10%
     - 0.96% at most
     - ss_n40C_1v62_rclow
     - model
     - model
   * - Eye at 500 Mb/s, PRBS7, 10 uApp, with noise (stretch)
     - at least 70%
     - 88.60% at least
     - ff_125C_1v98
     - model
     - model
   * - Sequencer bench, failed checks
     - 0
     - 0 of 60
     - typical model
     - logic
     - model
   * - Outputs unknown after reset
     - 0
     - 0
     - Icarus
     - logic
     - RTL
   * - Routing and DRC violations of the sequencer
     - 0
     - 0
     - sky130hd
     - flow
     - extracted layout
   * - Setup slack at 50 MHz with a 5% derate, slow / fast
     - at least 0 ns
     - 13.26 / 15.15 ns
     - ss_n40C_1v60 / ff_n40C_1v95
     - flow
     - extracted layout
   * - Hold slack with a 5% derate, slow / fast
     - at least 0 ns
     - 0.556 / 0.165 ns
     - ss_n40C_1v60 / ff_n40C_1v95
     - flow
     - extracted layout

Main curves
-----------

Every curve is drawn by scripts/datasheet_plots.py (``make datasheet-plots``)
from the run folders of the last ``signoff run signoff/tundra.toml``. The
transistor curves come from every analog block extracted, one curve a
corner. Each curve is the nominal run where the
signoff run has one and the first mismatch sample elsewhere, as its legend
says. The eye comes from the real-number model.

.. image:: plots/transimpedance.png
   :alt: transimpedance against frequency at the five corners

.. image:: plots/dc_transfer.png
   :alt: DC transfer at the five corners, and the compression to 1 mA with the model's fit

.. image:: plots/input_noise.png
   :alt: input noise density at the five corners

.. image:: plots/eye.png
   :alt: eye of the model at 500 Mb/s

Self-test
---------

The unit current of the test DAC is a quarter of iref (6.25 uA), so one code
moves the output by about 12.5 mV. The high replica sits where the core sits at
code 3.5 and the low replica where it sits at code 11.5, at every corner,
supply and loop gain, because each is a copy of the core's amplifier fed
3.5 or 11.5 times a copy of the unit current. The two replicas draw about
4.3 mA each while ``test_en`` is high, so allow for about 8.6 mA more supply
current during a self-test (13.0 mA in all against 4.4 mA, operating point of
the window bench at tt_027C_1v80 with every block extracted).

To test the part, hold ``in`` dark and give ``strobe`` a rising edge that
stays high for at least two clock cycles. The sequencer then raises
``test_en``, steps the codes below, fires one ``cmp_strobe`` at each, two
clock cycles (40 ns) wide, and raises ``done`` 54 clock cycles after the
first clock edge that sees the strobe (about 1.08 us). ``pass`` rises with ``done`` only if all four decisions
matched. A strobe during a test is ignored. ``rst_n`` clears every flip-flop
at once, so release it while ``strobe`` is low.

.. list-table::
   :header-rows: 1

   * - Step
     - Code
     - Cycles from the code to its strobe
     - Expected above_hi, above_lo
   * - 1
     - 0
     - 16 (wake-up and settling)
     - 1, 1
   * - 2
     - 7
     - 8
     - 0, 1
   * - 3
     - 8
     - 8
     - 0, 1
   * - 4
     - 15
     - 8
     - 0, 0

Every decision has 3.5 units of margin against replica mismatch, comparator
offset and DAC error. The test therefore catches the faults below, and misses
those that move the output by less than 3.5 units at every code. The
sequencer bench (``logic`` in signoff/tundra.toml) runs each case on the
real-number model.

.. list-table:: Coverage of the self-test
   :header-rows: 1

   * - Fault
     - Result
   * - dead signal path (no transimpedance)
     - caught
   * - transimpedance 30% low against the replicas
     - caught at code 15
   * - transimpedance 30% high
     - not caught (code 8 crosses the low window only at 44% high)
   * - dead DAC bit 2 or bit 3
     - caught
   * - dead DAC bit 0 or bit 1
     - not caught (a shift of 1 or 2 units never crosses a window), covered at
       design time by the dac bench alone
   * - either comparator stuck
     - caught

Real-number model
-----------------

model/tundra_rx_model.sv is a SystemVerilog model with real numbers that
runs at a fixed time step of 1 ps in Verilator. It carries the DC
transimpedance, a peaked pole pair, soft compression and input-referred noise
from a seeded generator, and in test mode the DAC, the replicas' window and
the comparators. Its ports follow tundra_rx, with ``i_in`` (the photocurrent,
in amperes) in place of ``in`` and ``v_out`` (volts) in place of ``out``.

The output is v_out = v_dark - H(s) [v_swing c(zt i / v_swing) + zt i_n],
where c(x) = x / (1 + |x|^n)^(1/n) is the soft compression with knee
sharpness n, H(s) = 1 / (1 + s / (Q w0) + s^2 / w0^2) is the pole pair, and
the noise current i_n has the density i_n^2 = S_white + S_f2 f^2.

The model bench (``model`` in signoff/tundra.toml) simulates the receiver's
blocks at the corner of the run through ngspice (ac, noise and dc), fits the
parameters, writes them to model_parameters.txt in its run folder and runs
the model. Pass them to the model as plusargs of the same name
(``+f0_hz=4.497e8``). Without plusargs the model takes the fit at
tt_027C_1v80 below.

.. list-table:: Parameters fitted at tt_027C_1v80, extracted core
   :header-rows: 1

   * - Parameter
     - Value
     - Fitted to
   * - zt_ohm
     - 2040.8 Ohm
     - ac response at 1 MHz
   * - f0_hz, q
     - 449.7 MHz, 0.830
     - ac response up to 1.2 times the -3 dB frequency, within 0.06 dB
   * - v_dark
     - 0.7302 V
     - dc transfer in the dark
   * - v_swing, knee
     - 0.438 V, 54
     - dc transfer up to the output's floor, within 2.3 mV
   * - noise_white, noise_f2
     - 1.69e-23 A^2/Hz, 3.33e-40 A^2/Hz^3
     - input noise density from 10 to 700 MHz, within 8.6%

The model leaves out the package resonance near 1.5 GHz, the flicker noise
below 10 MHz, the rise of the output past its floor when the clamp conducts,
and every corner but the one fitted. Long records, such as the eye below, use
the model.

Layout
------

.. image:: tia_core_layout.png
   :alt: tia_core layout

.. image:: tia_replica_layout.png
   :alt: tia_replica layout

.. image:: comparator_layout.png
   :alt: comparator layout

.. image:: bias_tree_layout.png
   :alt: bias_tree layout

.. image:: test_dac_layout.png
   :alt: test_dac layout

.. image:: gain_loop_layout.png
   :alt: gain_loop layout

Every analog block is drawn in Magic with the PDK's device generators, one
script a block in layout/. Each is clean in DRC, matches its schematic in LVS,
and is simulated from its extracted capacitance in every bench, so every
transistor figure of this datasheet comes from extracted layout. The routing
between blocks is still an estimate (netlist/wire_loads.spice).

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Area
   * - tia_core
     - 103.45 um by 26.55 um
     - 2,740 um2
   * - tia_replica (two)
     - 208.77 um by 37.89 um
     - 7,910 um2
   * - comparator (two)
     - 182.74 um by 48.24 um
     - 8,805 um2
   * - bias_tree
     - 307.62 um by 102.72 um
     - 31,599 um2
   * - test_dac
     - 158.03 um by 282.37 um
     - 44,614 um2
   * - gain_loop
     - 166.00 um by 177.04 um
     - 29,380 um2

In the core, M1 sits beside Rf with a short input node, R_L and Rf share their
width and orientation, and the follower and the clamp each sit in their own
deep n-well. The replica is the core's amplifier, drawn by the same
procedure, with its test-mode switches beside it. Matched
devices are common-centroid with dummies: the comparator's pairs as mirror
halves placed ABBA, the bias tree's mirror copies interdigitated, the DAC's
unit and reference cells in one array inside a ring of dummies, and the gain
loop's pairs ABBA. The bias tree, DAC and gain loop are routed one metal 3
track a net and are larger than their devices need.

The sequencer goes through the PDK's stock OpenROAD flow on sky130hd
(``make flow``, about 70 s). It synthesises to 158 cells, of which 21 are
flip-flops, with 1245 um2 of cells on a die of 4297 um2. It is routed with no
DRC or antenna violation, and is timed one corner at a time at 50 MHz with the
flow's own extracted parasitics and a 5% derate on every cell and net delay.
The slow corner is the ss_n40C_1v60 library, which is slower than ss_100C_1v60
at that supply, and the fast corner is ff_n40C_1v95.
The worst setup path is the reset's recovery check, because rst_n carries a
4 ns input budget, and the worst hold path is the strobe synchroniser's
second flip-flop at the fast corner.

Known limits
------------

The recovery after a 1 mA input pulse is a stretch row of the specification
and is not met. The output returns within 12.5 mV of its dark level
4.8 ns after the pulse at the best corner and 7.5 ns at ss_125C_1v62
(extracted layout, CI run of commit 93c70dc), and misses 5 ns at four of the
six corners where it runs. The input peaks at 1.27 V at tt_027C_1v80 during
the pulse, and the gain loop's integrator moves by 12.7 mV at ss_125C_1v62.

The self-test cannot see DAC bits 0 and 1, nor a transimpedance that is too
high by less than 44% (see Self-test). The model is fitted at one corner per
run, and its noise is an estimate from .noise, since ngspice's devices are
silent in a transient.

The wide-range mode has one open row. The eye at 1 mA peak closes at
ss_125C_1v62 (13.8%), where both levels clip and the input cannot return
within a bit, with every block drawn; it opens by 74.9% or more at the four
other corners (CI run of commit 93c70dc). The gain
loop's time constant is 2.4 to 31.7 us at 150 uA, just above its threshold,
and 0.18 us at 2 mA at ff_n40C_1v98, outside the 0.2 to 0.6 us that the
plan asks (tundra-rx architecture, "Wide-range mode: the gain loop").
The design notes record the attempts, and the project's pending list holds
the row.
