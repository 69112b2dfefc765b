* tundra-rx start-up under 2 mA of light

.include lib/fixture.spice
.include ../netlist/tundra_rx.spice
.include ../build/stimuli/prbs7_light.spice
.param supply_from=0 ipeak=2m idle=0 start=0
.include lib/wide_light.spice

.control
set num_threads=1
save v(out) i(vlight) v(source)

* start up with the light on from time zero, in 200 ps steps as in the
* settlewide bench
* The record runs one pattern past 3 us, so that a settling time up to the
* row's limit can be seen to hold.
tran 100p 3.3u 0 200p
wrdata startup.dat v(out) i(vlight) v(source)
.endc
.end
