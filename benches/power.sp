* tundra-rx supply power in normal operation

.include lib/fixture.spice
.include ../netlist/tundra_rx.spice

* supply ramp and reference
vsupply source 0 pwl(0 0 200n {vdd})
rsupply source vdd 1
xreference vdd iref reference

* dark photodiode and package
ipd vdd junction 0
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
tran 1n 2u 0 1n

* average over the last 200 ns, after every bias line has settled
let total_mw = -1
meas tran supply_avg avg i(vsupply) from=1.8u to=2u
let total_mw = -supply_avg * vdd * 1e3
meas tran vout_end avg v(out) from=1.8u to=2u
if total_mw > 0
  echo "total_mw = $&total_mw"
end
.endc
.end
