* tundra-rx eye and settling up to 2 mA

.include lib/fixture.spice
.include ../netlist/tundra_rx.spice
.include ../build/stimuli/prbs7_light.spice
.param supply_from={vdd} ipeak=200u idle=0.5 start=10n

* supply, flat or ramped from zero, and reference
vsupply source 0 pwl(0 {supply_from} 200n {vdd})
rsupply source vdd 1
xreference vdd iref reference

* PRBS7 photocurrent through an ammeter, photodiode and package
xlight vdd light prbs7_light ipeak={ipeak} idle={idle} start={start}
vlight light junction 0
xpd vdd anode junction photodiode
xpackage anode in 0 package

* receiver in normal mode, next stage as load
vtest test_en 0 0
vstrobe cmp_strobe 0 0
vcode code 0 0
xrx in out iref code code code code test_en cmp_strobe above_hi above_lo vdd 0 tundra_rx
cload out 0 0.2p

.control
set num_threads=1
save v(out) i(vlight) v(source)

* eye at each peak from the operating point under half the peak
* The pattern starts at 10 ns, and two patterns and the three bits of the
* phase search follow.
foreach peak 200u 1m 2m
  alterparam ipeak = $peak
  reset
  tran 100p 524n 0 100p
  wrdata eye_{$peak}.dat v(out) i(vlight) v(source)
end

* settle from dark after a supply ramp
* The long runs take 200 ps steps, which moved the eye by 0.2% at
* tt_027C_1v80 against 100 ps.
* The light starts 200 ns after the ramp, and 3 us of light leave one
* pattern after 2.7 us to show that the swing holds.
alterparam supply_from = 0
alterparam idle = 0
alterparam start = 0.4u
alterparam ipeak = 2m
reset
tran 100p 3.4u 0 200p
wrdata settle.dat v(out) i(vlight) v(source)

* start up with the light on from time zero
alterparam start = 0
reset
tran 100p 3.0u 0 200p
wrdata startup.dat v(out) i(vlight) v(source)
.endc
.end
