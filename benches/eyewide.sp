* tundra-rx eyes up to 2 mA

.include lib/fixture.spice
.include ../netlist/tundra_rx.spice
.include ../build/stimuli/prbs7_light.spice
.param supply_from={vdd} ipeak=200u idle=0.5 start=10n
.include lib/wide_light.spice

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
.endc
.end
