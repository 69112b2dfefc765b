* tundra-rx settling under 2 mA from dark

.include lib/fixture.spice
.include ../netlist/tundra_rx.spice
.include ../build/stimuli/prbs7_light.spice
.param supply_from=0 ipeak=2m idle=0 start=0.4u
.include lib/wide_light.spice

.control
set num_threads=1
save v(out) i(vlight) v(source)

* settle from dark after a supply ramp
* The long runs take 200 ps steps, which moved the eye by 0.2% at
* tt_027C_1v80 against 100 ps.
* The light starts 200 ns after the ramp, and 3 us of light leave one
* pattern after 2.7 us to show that the swing holds.
tran 100p 3.4u 0 200p
wrdata settle.dat v(out) i(vlight) v(source)
.endc
.end
