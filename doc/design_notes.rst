Design notes
============

Each note records a design failure met while building the receiver, with its
cause and its fix. Figures come from the schematic benches through
``signoff sim`` at the corner named, without mismatch unless a sample count is
given, and from extracted layout only where a note says so.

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

Second loop crossing with a large inductor
------------------------------------------

Once the loop bench judged every unity crossing instead of the first, the
core's phase margin at ff_n40C_1v98 fell from 79 to 50.6 degrees. The chip
inductor resonates with the pad and the gate capacitance near 1.5 GHz, where
the gate node's impedance peaks, and the loop gain rises back through unity
there. With 33 nH the margin is 45.7 degrees at ff_n40C_1v98 and 51.5 degrees
at tt_027C_1v80. The inductor stays at 27 nH, which holds 50.1 degrees in the
worst mismatch sample of the signoff run. 22 nH would give 59 degrees but
costs 7 MHz at ss_n40C_1v62, where the bandwidth row has only 3% to spare in
its worst sample. Both margins depended on the headroom of the PMOS load at
ss_n40C_1v62, which the bias tree's repair below restored. With the drawn
core, whose extracted wiring on vc damps the resonance, the worst margin in
the signoff run is 61.5 degrees at ff_n40C_1v98, and 33 nH would give 52.5
degrees there (extracted core, no mismatch).

Test DAC reference copy
-----------------------

The DAC's code 0 first read -0.44 uA at tt_027C_1v80 (7% of a unit). The
bench took its baseline in normal mode, so the core's own shift when test mode
turned on was read as DAC current through Rf at the held input. The bench now
reads each code at the input switch's drain with test mode on throughout, and
code 0 reads 5 pA.

The remaining systematic error (1.4% at tt_027C_1v80, 2.5% at ff_n40C_1v98)
came from the bias tree's copy of the reference for the DAC. Its master runs
in deep triode as the lower half of a self-cascode, so the copy follows the
voltage at its cascode's source, and the DAC's follower held idac 0.34 V above
the iref pin. The follower MF now sits in its own p-well with its body on its
source, which brings idac close to the iref pin. The systematic error is 0.65%
at tt_027C_1v80 and the worst of 30 samples is 4.29% at ff_n40C_1v98.

The input switch was 18 um wide and saturated at ss_n40C_1v62 with 107 mV
across it. At 36 um it drops 28 mV there, which costs about 2 MHz of bandwidth
at tt_027C_1v80 through its junctions on the input node.

Power bench printed no figure
-----------------------------

The power bench printed no total_mw, because ``vdd`` in an ngspice control
block names the node's waveform, not the supply parameter, so the result was a
vector and failed its validity test. The supply now comes from a ``.csparam``,
and the figure is printed only when every bias line and the power have settled
between the last two 100 ns windows (8.40 mW at tt_027C_1v80).

Bias mirrors without room at ss_n40C_1v62
-----------------------------------------

The operating-point report showed three faults of the bias tree. The NMOS
copies of the reference (MN1 to MN3) copied a self-cascoded master without its
cascode, so they carried 42 to 44 uA instead of 25 uA, and their current moved
with their drain voltage. The level-shift diode ran at 21 uA/um and needed
1.51 V of V_sg at ss_n40C_1v62, so vbls sat at 95 mV, MN2 was 78 mV inside
triode, and the level-shift current fell from 941 uA (tt) to 671 uA. The
smaller level shift then raised the cascode node, and the PMOS load kept only
42 mV above V_dsat.

Each copy now has its own cascode, as the master does, and carries 25 uA
within 3% at every corner. The PMOS diodes were resized for 25 uA. The
level-shift diode is 4 um at L = 0.35 um and the core's source is 160 um in
40 fingers, 6 uA/um in both, so vbls stays at 0.32 V at ss_n40C_1v62 and the
level-shift current holds between 922 and 1031 uA over the five corners. The
load now keeps 118 mV at ss_n40C_1v62. Without mismatch, the bandwidth at
ss_n40C_1v62 rose from 387 to 477 MHz, and the worst corner is ss_125C_1v62
at 440 MHz. The core's phase margin at ff_n40C_1v98 rose from 50.1 to 51.9
degrees, and the recovery at tt_027C_1v80 went from 5.1 to 5.4 ns, since the
wider source adds capacitance at the output. The same fault had made the
crossing of slow transistors with low resistors and capacitors miss both the
transimpedance (63.68 dBohm) and the bandwidth (290 MHz) rows. After the
repair it gives 64.09 dBohm and 473 MHz there, and Rf was lengthened from
8.13 to 8.3 um to centre the transimpedance between that crossing and
ss_125C_1v62 (see the crossings record).

Bandwidth lost to the drawn core
--------------------------------

The first clean layout of tia_core gave 512 MHz in the core bench at
tt_027C_1v80, against 568 MHz for the schematic. The extraction put 82 fF of
wiring on vc, against 32 fF on in and 36 fF on out, because the cascode node
joins the drains of M2 and MP, RL and the follower's gate across the width of
the cell. A run with vc's wiring capacitance taken out of the extracted netlist
gave 560 MHz, so vc carries most of the loss. Metal 1 on the drain and source
strips of MP, M2, MLS and MCL now covers only the half under each strip's own
strap, which lowers the overlap with the other net's strap. The core bench
then gave 525 MHz at tt_027C_1v80 and at least 402 MHz at ss_125C_1v62 over
5 mismatch samples (extracted layout).

Benches that lost their devices to the extraction
-------------------------------------------------

Once tia_core was simulated from its layout, two checks stopped working. The
op bench ended in "no such device" errors, because it reads the core's
devices by their schematic names (xmp, xmn and so on), and the extracted
netlist has one device a finger under new names. The operating-point check,
``make sim`` and the crossings now run the op bench with ``--schematic``, and
its margins are schematic figures. The Rf half-length fault, which patched
only the schematic, no longer moved any figure, because the benches simulated
the unchanged layout. The fault now shortens Rf in both the schematic and the
layout script, so that LVS still matches and the typical transimpedance row
fails (61.17 dBohm).

Model noise fit that lost its white part
----------------------------------------

The first fit of the input noise density gave a white part of zero and missed
the transistors' density by 95%. It solved for the white part and the f^2
part in hertz and amperes, so the two columns of the least-squares problem
were about 40 orders of magnitude apart, and the solver dropped the smaller
one. The fit now works in units of the first point's density and of 1 GHz.
At tt_027C_1v80 (extracted core) it gives 4.11 pA/rtHz of white noise and
follows the density within 8.6% from 10 to 700 MHz.

Compression that a hyperbolic tangent could not follow
------------------------------------------------------

The DC transfer of the extracted core at tt_027C_1v80 stays within 0.2% of a
straight line up to about 200 uA and then stops at a floor of 0.30 V, 0.44 V
below its dark level, where the overload clamp takes over and the output
rises again. A tanh compression fitted to the points up to the floor missed
them by up to 11 mV, because its knee is far softer than the circuit's. The
model then compressed with x / (1 + |x|^n)^(1/n), whose knee sharpness n was
fitted together with the swing, and met tt_027C_1v80 within 2.3 mV.

The first signoff run with the model bench at every corner showed that this
was not enough at ss_n40C_1v62 with low resistors and capacitors. There the
transfer steepens by 4% between 0 and 200 uA before it compresses, which no
compression can follow, and the fit ran to the edge of its swing range and
missed by 14.9 mV. A second-order term of the transfer is now fitted first,
on the points below 60% of the swing, and the knee after it. The fit then
stays within 1.4 to 3.2 mV of the transistors at the five corners and within
6.2 mV at that crossing (extracted core, the run folders of the same signoff
run refitted), and it now fails, rather than return a value at the edge of
its range, when the transfer shows no compression. The rise past the floor is
left out of the model.

Noise analysis with no data
---------------------------

The model bench's first deck saved only v(out) before its runs, and ngspice
then ran no noise analysis at all ("no data saved for Noise analysis"), while
the ac and dc runs went on. The noise analysis now runs first, before the save
list is set.

Level shift that ate the range at ss_125C_1v62
----------------------------------------------

The first trial of the wide-range mode, with an ideal integrator driving the
input sink in a scratch deck on the schematic, opened the 200 uA eye by only
13% at ss_125C_1v62. Its average of 100 uA stays below the loop's threshold,
so every 1 saturates the stage, and at that corner the stage saturated near
150 uA. The floor is set by the follower's sink, which needs about 0.1 V, plus
the drop of the level-shift current and the photocurrent across R_LS.

R_LS was shortened from 2.3 um to 1.7 um (about 150 Ohm). The follower then
reaches its floor near 165 uA at ss_125C_1v62, and the same deck opened the
200 uA eye by 87%. The dark cascode node rises by 33 mV at ss_n40C_1v62, which
leaves the PMOS load 86 mV above V_dsat there (the op bench on the
schematic), against the budget of 50 mV.

Gain loop that took 4 us to start
---------------------------------

The first gain loop integrated the error of the Rf voltage with a degenerated
pair into a grounded capacitor, and drove the input sink through a pfet and a
mirror. A dc step to 2 mA at tt_027C_1v80 needed 3.6 us to settle, and 2 mA of
PRBS7 light still had not settled after 3 us. Two things added up. The drive
conducted only once the integrator had crossed a dead band of 0.5 to 0.7 V,
its threshold, at the integrator's slew rate. And the error it integrated was
capped, because the stage clips while the loop is still open, so the Rf
voltage reads at most 0.6 to 0.9 V however strong the light.

A two-stage Miller integrator gave a sharp threshold but wound up in the dark
and lost another microsecond, and a comparator that pushed the integrator
while the error exceeded 0.27 V overshot behind the averaging filter and
pulled the input down to 0.19 V. Both were dropped. The integrator is now one
stage into a grounded capacitor, its output is held in the dark just under
the drive's threshold by a follower from a replica of the drive (MFL from MGR
and MFR), and the sensed error adds the input's rise above a copy of its dark
level to the Rf term, so that a clipped stage still reads as more light. The
2 mA PRBS7 light now settles in 1.7 us at tt_027C_1v80 and 2.4 us at
ss_125C_1v62 (eyewide bench, extracted core).

Sense amplifier that failed in overload
---------------------------------------

An NMOS pair fed straight from the input and the threshold node stopped
working when the input rose to 1.7 V under light with the loop still open at
ss_n40C_1v62. The pair's sources rose above its mirror diode's drain, so the
integrator moved at a tenth of its rate. Source followers now move both
inputs down by a threshold voltage into a PMOS pair, whose input range then
covers the whole overload.

Soft threshold at 125 C
-----------------------

With a 2 um wide NMOS mirror, the integrator's lowest output was 0.2 to 0.3 V
at 125 C, about where the drive starts to conduct at the hot corners. At
100 uA of dc light the sink then took 4 uA at ss_125C_1v62, so the dc transfer
moved by 3.5% below the threshold. The mirror is now 10 um wide at L = 2 um,
and the pair is 2 um long for gain. The transfer from 0 to 100 uA then stays
within 0.3% of the one without the loop at ss_125C_1v62 and within 0.1% at
tt_027C_1v80 (dc sweep, scratch decks on the schematic).

Eye at 1 mA closed at ss_125C_1v62
----------------------------------

At 1 mA peak the average is 500 uA, so the loop removes 360 uA and the Rf
current swings from -360 uA in a 0 to +640 uA in a 1. Both ends clip. At
ss_125C_1v62 Rf is 18% high and the regulated output sits only about 60 mV
above the stage's floor, so every 1 drives the input up by 0.4 V and every 0
pulls it down by 0.3 V, and long runs leave the input too far away to return
within a bit. Each attempt below was run on the schematic at ss_125C_1v62 with
the 1 mA eye deck of the scratch study, and the last one is the eyewide bench
on the extracted core.

1. An ideal integrator with a fixed 0.29 V threshold (no tracking of Rf)
   opened the eye by 37%, and 46% with a knee limiter, an nfet from the input
   to the follower's source held on a fixed 0.6 V gate. The transistor loop,
   whose threshold follows Rf, sits lower and gave -17%.
2. The knee limiter with the transistor loop gave -10%. It conducts too softly
   to take the 1s, and 1 uA at 100 uA of dc light already.
3. Doubling the weight of the input's rise in the sensed error, which moves
   the regulated level up, gave -8%, and a slower integrator (14 pF) -7.5%.
4. The design as it then stood gave -4.8% on the extracted core (eyewide
   bench), and the eye opened by 63% or more at 1 mA at the four other
   corners, and by 67% or more at 2 mA everywhere, where the stronger light
   slews the input back faster.

The later repairs of the gain loop (its offset, its start and the dark-level
copy) and R_LS at 1.8 um moved the loop's threshold up, so the stage
compresses further before the loop acts: the clean-clone run of commit
eee3f1e gives -17.0% at ss_125C_1v62, 53.0% or more at the four other
corners, and 56.8% or more at 2 mA. A real fix needs either a lower regulated level at ss_125C_1v62, which
the dc row forbids because the threshold must stay above 110 uA, or gain
reduction that shrinks the swing of a 1, as the plan's section on the gain
loop describes with its damping cost. The row stands in the pending list.

Recovery after 1 mA
-------------------

The stretch row on recovery after a 1 mA, 10 ns pulse was 7.9 ns at
ss_125C_1v62 before this work. The input then sits 0.7 V above its level and
slews back through Rf and the clamp. Four attempts were run with the recovery
deck on the schematic at ss_125C_1v62:

1. R_LS shortened to 1.7 um, as built: 7.43 ns became 6.78 ns, with the
   input's peak down from 1.42 V to 1.32 V.
2. A knee limiter from the input to the follower's source, 40 um on a fixed
   gate of 0.60 or 0.65 V: 6.58 and 6.28 ns.
3. The cascode bias lowered by 0.2 V (RC 28 um instead of 51 um), for more
   room under the cascode node: 6.58 ns.
4. The clamp widened from 32 um to 48 um: 6.48 ns.

None reaches 5 ns. Each moves the input's excursion by a few percent, because
during the pulse the output sits at the stage's floor and the excess
photocurrent still charges the input node. The gain loop does not move on the
pulse, whose 10 pC averages to 10 uA over 1 us. The row stays printed with its
figure from the signoff run.

Gain loop that acted below full scale with mismatch
---------------------------------------------------

The first clean-clone signoff run with the gain loop missed the linearity row
at ff_125C_1v98: 17.3% of full scale in sample 3, with 11 of 25 runs over the
2% limit, while every nominal run met it. In the failing samples the loop's
sink already took tens of microamperes at 100 uA. The sense amplifier's
offset was the cause. Its input followers ran from sinks of 0.42 um by
0.5 um near the triode edge, with outputs near 0.13 V, so a few millivolts of
mismatch in the sinks moved the followers by tens of millivolts. The tails of
the degenerated pair were 0.7 um2, and their mismatch current across the
45 kOhm degeneration is an input offset of its own. The margin at 100 uA is
only about 25 mV of error, because the copy of the input's dark level sits a
little below the input.

The followers are now 20 um wide, so their outputs sit near 0.25 V, their
sinks are 2 um by 2 um and the tails 8 um by 1.4 um. The dc bench with
5 samples then gives at most 1.05% at ff_125C_1v98, 0.08% at tt_027C_1v80,
0.12% at ss_125C_1v62 and 0.21% at ss_n40C_1v62 (signoff sim on the
extracted core). A copy of the dark level at twice the density, which moves
the threshold up by about 25 mV, left the linearity below 0.13% everywhere
and was dropped with the next finding.

The repair costs the start. With the longer tails the eyewide bench at
ss_125C_1v62 no longer settles within its 3.4 us record, and the swing still
grows at 3.15 us, where it had settled in 2.4 us before. With the old tails
and the new followers the linearity failed again (10.4% at ff_125C_1v98), so
the long tails stayed, and the next note gives the faster start.

The same run missed its own row bandwidth_rclow in 2 of 5 samples (336 MHz
at worst) at slow transistors with low resistors and capacitors. The input
sink adds drain and gate capacitance to the input, and the shorter level
shift lowers the loop gain at ss_n40C_1v62 (A0 from 12.6 to 11.9 on the
schematic). Three attempts, on that crossing:

- The sink at half its size (48 um by 0.15 um): 412.1 to 415.8 MHz without
  mismatch on the schematic, and 419.5 MHz with no sink at all. The sink
  costs under 2%, while the worst sample missed by 2.4%, so it is not the
  cause.
- R_LS back at 2.0 um: 383.3 MHz at worst in 5 samples (signoff sim,
  extracted core), but at ss_125C_1v62 the 2 mA eye fell to 52.1% and the
  200 uA eye to 75.7%.
- R_LS at 1.8 um: 361.4 MHz at worst in 5 samples, with the 2 mA eye at
  63.2% and the 200 uA eye at 85.3% at ss_125C_1v62. This one is kept, with
  the replica's segments and the drawn core following it (DRC and LVS clean,
  signoff run of tia_core).

Gain loop that started too slowly after the offset repair
---------------------------------------------------------

After the offset repair the integrator slewed at 0.24 V/us: its 8 um by 1.4 um
tails gave 1.6 uA each into 13 pF, and o1 had to climb about 0.6 V from its
dark floor to its level under 2 mA. The 2 mA swing therefore still moved at
the end of the 3.4 us record at every corner.

The amplifier's offset and its slew are tied. Its transconductance is about
1/RSD, fixed by the loop's time constant on CI. A current mismatch dI/I in the
tails or the mirror is an input offset of about (dI/I) times I times RSD, and
the slew is I/CI. More current at the same degeneration speeds the start and
grows the offset by the same factor, less only what the larger devices gain
in matching. The sensed error is the average of the Rf term and the input's
rise, so 1 mV of offset moves the threshold by about 1 uA, and the threshold
sat only 13 uA above full scale at tt_027C_1v80. Four attempts, each run with
signoff sim on the extracted core and the gain loop from its schematic:

- Tails 40 um by 1.4 um (8 uA): the 2 mA swing settled in 1.79 us at
  ss_125C_1v62, but the linearity row read 5.62% at ff_125C_1v98 in
  sample 3 of 5.
- Tails 20 um by 1.4 um (4 uA): 2.92% in the same sample.
- The same tails and a dark-level copy at twice the input's density, which
  lifts the threshold to about 145 uA: 0.055% at worst, but at ss_125C_1v62
  the stage compresses further before the loop acts, the 2 mA eye fell to
  55.7%, the settling took 2.71 us, and the start under light did not settle
  within its record.
- The same tails, the mirror in strong inversion (4 um by 8 um, against
  10 um by 2 um, whose mismatch had been the largest term) and the copy at
  1.5 times the density: 0.87% at worst at ff_125C_1v98 with 5 samples, and
  at ss_125C_1v62 settling in 2.58 us, start-up under light in 2.52 us, the
  2 mA eye 65.4% and the 200 uA eye 88.8%. The clean-clone run of this
  design (with R_LS at 1.8 um, see the note before) met every row but eye_1m,
  which read 49.7% at ss_n40C_1v62 besides its miss at ss_125C_1v62.
- The copy at 1.33 times the density (1.8 um against 2.4 um): 1.23% at worst
  at ff_125C_1v98, and the 1 mA eye 53.0% at ss_n40C_1v62. At 1.25 times
  (2.0 um) the linearity read 1.67% and that eye 56.1%.

The copy at 1.33 times is kept, as the balance between the linearity row and
the 1 mA eye at ss_n40C_1v62. The figures at every corner come from the
signoff run in the README.

Replicas that drew current in normal mode
-----------------------------------------

With test_en low each replica drew about 117 uA: its load and cascode were
off, so R_L pulled the cascode node to the supply and the follower drove
R_LS and Rf into the grounded input. A pfet switch (200 um by 0.35 um) now
opens the follower's drain outside test mode. At 0.15 um it leaked 4.5 uA at
ff_125C_1v98, and the 0.15 um pass gates of the bias lines 50 nA each, so
both are 0.35 um long. The idle bench then still read 3.3 uA at
ff_125C_1v98, from the comparators' latch and output pfets (0.78 uA each) and
the DAC's steering pfets with dac_out parked at the supply (1.75 uA). Those
are 0.35 um long now, and the test path draws 0.59 uA there. Making every
0.15 um pfet of the comparator 0.35 um long, the clock inverters and
precharge devices included, failed the self-test at ss_n40C_1v62, so the
clock path keeps its short devices.

Window thresholds low at ff_n40C_1v98
-------------------------------------

Both thresholds sat near 2.88 and 10.88 units at ff_n40C_1v98 instead of 3.5
and 11.5, measured with the new window bench. The injection currents were
right (3.507 and 11.523 units), the DAC switch leaked 6 pA, and the bias
switches carried no dc current. The cause was the replica's netlist: the kit
scales each instance's corner shift of the threshold with its total width
and area, and the drawn core is extracted one instance a finger with a
diffusion resistance of 0.14/W, while the replica had multi-finger instances
with 0.29/W. With one instance a finger and 0.14/W the thresholds moved to
3.49 and 11.51 units. With the gain loop's sink at the core's input and the
shorter R_LS they sit between 3.28 and 3.43 and between 11.08 and 11.59 units
at the five corners without mismatch (make wide-figures). Mismatch of the
1/8-scale replica, mostly its level-shift source, still spreads them by about
0.35 unit sigma, which the drawn replica's locked row will judge.

Comparator misses at 10 mV
--------------------------

With an input pair of 3 um2 a device, the comparator bench made one or two
wrong decisions at 10 mV of input difference in 30 samples at every corner but
ff_n40C_1v98 (schematic). The pair's mismatch was the largest term. Each
device of the pair is now 16 um2 (16 um by 1 um, four fingers), which keeps
W/L and so the pair's gm/I, and the bench makes no wrong decision in 30
samples at any corner. The receiver's self-test still passes at
ff_n40C_1v98 in 5 samples, with a least margin of 31.5 mV, and the bandwidth
at ss_125C_1v62 reads 380.2 MHz (schematic, no mismatch), since the pair's
gate is off while the strobe is low.

Offset of the first drawn comparator
------------------------------------

The first comparator layout put the devices of each pair next to each other
with every gate column on its right, and ran the nets of both sides on
neighbouring tracks of unequal length. The extracted comparator made 21 wrong
decisions in 150 samples, all with the positive input 10 mV high. An offset
search without mismatch found 6.0 mV (tt_027C_1v80) and 6.8 mV
(ss_n40C_1v62) at a common mode of 1.45 V, against 0.04 mV for the schematic.
Removing the wiring capacitance of fn and fp from the extracted netlist took
it to -1.6 mV, and removing that of outp and outn to 3.3 mV, so both pairs of
nodes were unbalanced (fn 23.7 fF against fp 24.4 fF, with 2.2 and 1.2 fF to
clkd). Each pair is now drawn as two halves that are mirror images of each
other, placed ABBA about a centre dummy, with a dummy beside every gate
column and vss shields between the tracks of different pairs, whose two
tracks run the same length. The offset is then -0.6 mV (tt_027C_1v80) and
0.4 mV (ss_n40C_1v62), and the drawn comparator makes no wrong decision in 30
samples at any corner (signoff run of the comparator configuration).

Window thresholds of the drawn replica
--------------------------------------

The replica's own configuration simulates the drawn replica with every other
block from its schematic. There the core was one instance of 48 fingers with a
diffusion resistance of 0.29/W, while the drawn core extracts one instance a
finger with 0.14/W, and the kit scales each instance's corner shift with its
size. Without mismatch the thresholds then sat about 0.55 unit off (4.04 and
12.06 units at ff_n40C_1v98, 3.15 and 10.95 at ss_n40C_1v62), and 17 of 25
samples missed the 0.5 unit row, the worst by 1.10 unit at ss_n40C_1v62.
Three attempts are recorded:

1. MLS of the replica at 10 fingers of 4 um by 0.7 um, four times its area at
   the same W/L, against its mismatch. The long device carried much less
   current than its W/L predicts against the bias tree's 0.35 um diode, and
   the high threshold fell below zero at tt_027C_1v80. Reverted.
2. MLS at 15 fingers of 4 um by 0.7 um, sized for the current at tt. The
   thresholds moved to 3.68 and 11.55 units at tt_027C_1v80 but to 5.27 and
   12.96 at ss_n40C_1v62, and 5 samples at tt still spread by 0.33 and 0.38
   unit sigma. Reverted.
3. The core's schematic written one instance a finger with 0.14/W, as the
   layout extracts. Without mismatch the thresholds are then 3.37 and 11.38
   units at ff_n40C_1v98 (error 0.13) and 3.28 and 11.07 at ss_n40C_1v62
   (error 0.43), as with the drawn core. Kept.

The remaining spread of about 0.35 to 0.44 unit sigma between samples left
the row out of reach at 1/8 scale (0.73 unit at worst, 7 of 25 runs outside,
clean-clone run of 3c29bea). The replica is now drawn at the core's own
scale, as the next note describes.

Replica at the core's own scale
-------------------------------

The replica is now the core's amplifier at full size, drawn by the same
procedure (layout/amplifier.tcl), so its devices, fingers and wiring
capacitance are the core's (vc 82.3 fF against 81.6 fF, nc 63.1 against 63.0
fF in the replica's extraction). The injection currents are 3.5 and 11.5
units of 6.25 uA, eight times their old value, and each replica draws about
4.3 mA in test mode only. Without mismatch (``signoff sim``, replica from its
schematic, every other block drawn, ideal injection currents) the thresholds
still sat 0.12 unit low at every corner, and up to 0.18 unit high at
125 C. Each cause was found by removing it in a scratch copy of the window
deck:

1. The gain loop drives 10 uA from its threshold string into the core's out,
   which lowers the core's vc by about 1.5 mV against the replica's (0.12
   unit). A copy of that source (MSET, 4 um by 0.35 um on vbp) now feeds each
   replica's out.
2. At 125 C the gain loop's input sink MB already conducts at 22 to 72 uA of
   input, which raised the thresholds by 0.07 and 0.18 unit at ff_125C_1v98.
   Each replica now has its own MB on vgl, so both inputs lose the same
   current.
3. The follower-drain switch MSF (1600 um by 0.35 um) lowers MF's drain by a
   few tens of millivolts and moves the thresholds by 0.02 unit. It stays.

With these, the thresholds sit within 0.02 unit of 3.5 and 11.5 at every
corner with ideal injection.

Two more failures came from the larger devices:

- The 1/8-scale replica switched each bias line through a transmission gate.
  At full size MN's gate is 2.8 pF, and at ss_n40C_1v62 the gate cannot pass
  vbn (about 0.8 V) quickly, since its nfet has 0.08 V of overdrive and its
  pfet none. The replica's sink was still starved 300 ns after test_en rose,
  and the code 7 margin of the self-test fell from 64.5 to 18.9 mV
  (schematic, no mismatch). MN's gate now stays on vbn, and a drain switch
  (MSN, 400 um by 0.15 um, about 30 mV at ss_n40C_1v62) opens the sink
  outside test mode. The margins are then 59.9 mV or more at codes 0, 7, 8
  and 15 at ss_n40C_1v62.
- Without the photodiode at its input the full-size replica's loop had 37 to
  52 degrees of phase margin. CIN (a 30 um by 30 um MIM, 1.8 pF) on iin gives
  it the core's dominant pole, and 62.5 degrees or more at every corner
  (loop bench, no mismatch).

The injection mirror's pfet outputs are eight times wider (MHI 112 um and MLO
368 um, each finger 2 um by 2 um as the diode's). At ss_n40C_1v62 both
currents are still 1.5 to 1.8% low, which puts the low threshold 0.17 unit
low without mismatch. The cause is the nfet copy of iref that feeds the
pfet diode: it sits near triode (0.08 V across it), and its cascode has about
0.5 V less across it than the reference's, so the copy's V_ds is 2 mV lower.
A cascoded pfet mirror was tried, with equal V_sd on every output within
2 mV, and left the error unchanged, so it was not kept. A longer cascode for
the copy shifts its threshold against the reference's and moved the currents
10% high.

The replicas' sinks keep their gates on vbn in normal mode too, so vbn
carries 5.6 pF more gate capacitance and is held far better at high
frequency than by its 0.8 pF MIM alone. The bandwidth at ss_125C_1v62 rose
from 376.1 to 391.6 MHz (``signoff sim``, no mismatch, the replicas' vbn
isolated by 10 MOhm in a scratch copy of the top level for the first
figure), and the bandwidth row's worst from 373.6 to 383.4 MHz in CI.

With mismatch the window's thresholds spread by 0.25 to 0.28 unit sigma
(high) and 0.20 to 0.21 (low) over the five corners, 5 samples each, against
0.35 to 0.44 at 1/8 scale. In the clean-clone run of 93c70dc the row reads
0.47 unit at worst (ss_n40C_1v62 sample 1), met, with little margin. The
spread is now set by the core and the replica alike. By the kit's mismatch
parameters the largest single term is R_LS's contact head (6.3%/sqrt(w) on
about 60 ohm, with 1 mA across R_LS), and a scratch run with an ideal R_LS in
both amplifiers (12 samples at ss_n40C_1v62, ideal injection) cut the spread
from about 0.20 to 0.15 to 0.18 unit sigma. M1, MF, MLS and Rf make up the
rest. A wider R_LS and Rf in the core would cut it further.

At ff_n40C_1v98 with mismatch, the window bench's dc sweep now needs true
gmin stepping at most points, and signoff notes that one operating point
converged only through ngspice's transient fallback. The thresholds there
spread like those of the other corners, but the cause was not looked into.

Start-up record too short for its row
-------------------------------------

With the comparators drawn, start-up under 2 mA of light at ss_125C_1v62 gave
no figure. The swing settled at 2.76 us, and the start-up bench's 3.0 us
record could not show it holding for one pattern (254 ns) after that, so a
settling time between 2.75 and 3 us could never be read. The record is now
3.3 us long.

DAC error with the bias tree drawn
----------------------------------

With the bias tree drawn, the DAC's worst code error read 5.18% at
ff_n40C_1v98 in 30 samples (bias tree configuration), and 5.55% with every
block drawn, against the 5% row. The worst samples were gain errors of about
4.8% at every code, so the reference copy for the DAC was at fault, not the
DAC's units. The copies of iref (MR, MN1 to MN5) went from 24 um2 to 96 um2 at
the same W/L, which left 4.92% and 5.55%. Each copy is the lower half of a
self-cascode in triode, so its current follows its V_ds, which the upper
device's threshold sets. The upper devices (MRC, MN1C to MN5C) went from
6 um2 to 96 um2 at the same W/L, and the worst of 30 samples at
ff_n40C_1v98 fell to 2.24% (DAC configuration, bias tree schematic).

Comparator strobe shorter than the drawn comparator's release
-------------------------------------------------------------

With every block drawn, the self-test failed in all 5 samples at
ss_n40C_1v62 (clean-clone run of 6c3bbaa), although every comparator input
had the right sign with at least 50 mV to spare. The comparator's
preamplifier runs only while cmp_strobe is high, and its latch is released
by an RC delay so that the kick of the input pair dies away first. The
sequencer held cmp_strobe high for one clock cycle (20 ns). The delay from
cmp_strobe to the release (clkd) read 15.0 ns on the schematic and 21.1 ns
extracted at ss_n40C_1v62, 13.3 ns extracted at tt_027C_1v80 and 9.7 ns at
ff_n40C_1v98 (comparator configuration, no mismatch), so at the slow cold
corner the latch opened after the preamplifier had stopped. The delay spreads
by 2.2 times over the corners, so no RC value both leaves the 8 ns that the
kick needs at the fast corner and fits into 20 ns at the slow one. The
sequencer now holds cmp_strobe for two cycles (40 ns), and done rises 54
cycles after the strobe instead of 50. The self-test then passes in all 5
samples at ss_n40C_1v62 with every block drawn (``signoff sim``), with the
decisions' input margins unchanged.

Linearity with the drawn gain loop
----------------------------------

With every block drawn, the dc transfer missed the 2% linearity row at
ff_125C_1v98 sample 3 with 2.53% (clean-clone run of 6c3bbaa). Its slope fell
from 1824 to 1252 ohm between 0 and 100 uA: the gain loop's sink conducted
well below its 140 uA threshold. The loop's error amplifier is linear over
about 0.3 V of error, and the error is only about 30 mV at 100 uA, so the
amplifier's pull on the integrator has already fallen to about a quarter of
its dark value there, the floor clamp lets the integrator rise, and the sink
conducts. An offset of the sensed error moves that knee. In sample 3 the
dark-level copy MREF (one finger of 1.8 by 0.15 um) sat 23 mV below the
input's dark level, against -10 to +15 mV in the other samples. MREF is now
four fingers at the same current density (40 uA, with four units of MRS),
which halves its mismatch. In 24 schematic samples at ff_125C_1v98 the worst
linearity went from 2.71% to 1.68%, and with every block drawn the 5 samples
of the row read at most 0.58% (``signoff sim``). The knee itself is still
soft: the worst of the 24 schematic samples is 0.32 points under the limit.

The 1 mA eye at ss_n40C_1v62 with every block drawn
---------------------------------------------------

With only the core drawn, the dark-level copy at 1.33 times the input's
density opened the 1 mA eye to 53.0% at ss_n40C_1v62 (see the note on the
copy's density). With every block drawn it opens by only 45.3% there, and
-17.9% at ss_125C_1v62 as before (clean-clone run of db4c821); the run of
6c3bbaa, before the copy became four fingers, already had two corners under
50%. The cause at ss_n40C_1v62 was not looked into. The row stays in the
pending list with both figures.
With the parallel fingers merged (clean-clone run of 3c29bea) it reads 46.2%
at ss_n40C_1v62 and -17.4% at ss_125C_1v62.

With the replicas at full size (clean-clone run of 93c70dc) it reads 74.9%
at ss_n40C_1v62 and 13.8% at ss_125C_1v62, and the 2 mA eye 74.8% at worst
against 55.5%. Each replica now carries a copy of the input sink MB with
its gate on vgl, which adds about 0.8 pF to the gain loop's drive. With
those two gates moved to vss in a scratch copy of the top level, the 1 mA
eye at ss_n40C_1v62 fell back to 53.2% (``signoff sim``, no mismatch), so
most of the gain comes from the filtering of vgl within a pattern, which
the wide-range mode's second design can use. The row stays in the pending
list for ss_125C_1v62.

Simulation time with every block drawn
--------------------------------------

With every block drawn the clean-clone CI of db4c821 took 9693 s, against
1452 s with only the core drawn. Cause: Magic's extraction writes one
transistor line for each drawn finger, 1,169 fingers for the whole receiver,
and ngspice evaluates every
line as its own BSIM4 instance at every Newton iteration. The iterations also
stay many: under the HSPICE compatibility that signoff sets, a dcwide run
started gmin stepping at 39 of its 41 points and took 28,182 iterations (466
without that compatibility, where it printed other figures), and a DAC run
took 5,477 iterations for its 16 operating points.
Tried and dropped: a larger itl1 (300) saved 35% of one DAC run at
tt_027C_1v80, but over seven runs of the merged and block configurations at
three corners only 8% (89.7 against 97.5 s), and it was slower in three of
them; a
larger itl2 (1000) or a finer dc sweep (10 uA) made dcwide slower (90,162 and
137,367 iterations against 28,182); the DAC's codes stepped in one transient
were no faster and not settled to 0.05 uA.

Fix: ``make extracted`` runs ``signoff extract`` on the six layouts and
scripts/merge_fingers.py puts the fingers of each transistor (same model,
gate, body, length and finger width, source and drain on the same two nets)
on one line with nf fingers, the summed width and the summed junction areas
and perimeters. The wiring capacitance stays as extracted. Every
configuration names these netlists as the blocks' extraction, and signoff
run checks each against its schematic and against Magic's capacitance (pex
and lvs pass on tia_core's configuration). The whole receiver is then 225
transistor lines. The kit's model takes the bin from w/nf, the drain
resistance from nf/w and the mismatch from the whole gate area, so a merged
transistor has the spread of the average of its fingers; the draws are in
another order, so each sample's figures move within the spread.

Checked with ``signoff sim`` at tt_027C_1v80 without mismatch, finger by
finger against merged: transimpedance 66.187 dBohm in both, bandwidth 486.84
against 486.21 MHz, peaking 0.646 against 0.664 dB, DAC error 0.352% in both,
nonlinearity 0.0765 against 0.0764%, input noise 103.2 against 103.6 nA,
power 7.898 mW in both, and recovery 6.725 against 6.775 ns. At idle a dcwide
run took 47 s (``signoff sim``) against 147 s for the ngspice run alone
finger by finger; a settling run at ss_125C_1v62 148 s against about 10
minutes, and a self-test run at ss_n40C_1v62 56 s against about 4 minutes.

The block configurations ran the other blocks' schematics as arrays of
one-finger instances (838 instance lines for the whole receiver, 395 of them
in tia_core), so after the merge they still took 35 minutes of the
clean-clone CI of 82bce42 (3460 s in all; the receiver's spec check took 981
s). Every schematic array whose instances join the same four nets is now one
transistor with nf fingers and the summed width: in tia_core, tia_replica,
bias_tree, test_dac and gain_loop (MRS and MREF). The DAC's multiplexer
arrays, whose instances reach different nets, stay arrays. The schematics
now hold 328 instance lines. The xschem symbol gives an nf device shared
junctions, as the layout has them, so the schematic's junction capacitance
falls: at tt_027C_1v80 without mismatch (``signoff sim --schematic``) the
bandwidth went from 513.8 to 538.0 MHz and the input noise from 104.85 to
102.45 nA, with the transimpedance at 66.191 dBohm in both. Every block
still matches its layout in netgen (signoff run --only lvs), and the fault
patches apply unchanged. Two samples of the bias tree's DAC row at
ff_n40C_1v98 took 13 s in ``signoff sim`` (about 34 s a run before), and the
gain loop's settling at ss_125C_1v62 78 s (about 450 s).
