Design notes
============

Each note records a design failure met while building the receiver, with its
cause and its fix. Figures come from the schematic benches through
``signoff sim`` at the corner named, without mismatch unless a sample count is
given.

Peaking of 2.4 dB at typical
----------------------------

The first core had a 1.68 kOhm load resistor at the cascode node. The ac bench
gave 2.43 dB of peaking at tt_027C_1v80 with the 27 nH inductor, and still
2.25 dB with 22 nH, so the inductor was not the cause. The loop bench gave a
loop gain of 19 with 58.6 degrees of phase margin. The load resistor, not the
PMOS load, set the resistance at the cascode node, so A0 was simply too high
for the input pole that the 1.5 pF photodiode makes with Rf.

The load resistor was shortened to 4 um (about 1.1 kOhm). At tt_027C_1v80 the
loop gain is now 15.9 with 73.8 degrees of phase margin, and the peaking is
0.51 dB at 587 MHz. The transimpedance stayed at 66.06 dBohm without a change
to Rf.

Overload clamp that did not clamp
---------------------------------

The first clamp was a 6 um nfet across Rf, diode-connected from the input to
the output with its body on ground. In the recovery bench (1 mA for 10 ns) the
input rose to 1.56 V at tt_027C_1v80 and the output needed 7.3 ns to return
within 12.5 mV of its dark level. With the output at its floor near 0.5 V, the
body effect raised the clamp's threshold, and 6 um carried little of the 1 mA.

The clamp now sits in its own p-well with its body on the output, and is 32 um
wide in eight fingers. The input rises to 1.33 V and the output recovers in
5.1 ns at tt_027C_1v80. A wider clamp recovers faster, but its capacitance
across Rf costs bandwidth: 60 um gave 4.6 ns and cut the bandwidth at
ss_n40C_1v62 from 398 MHz to 308 MHz. The output floor during overload is set
by the level-shift resistor, which carries the level-shift current and the
1 mA together, so the input cannot come down to its normal level through a
clamp to the output.
