* receiver under PRBS7 light, shared by the eyewide, settlewide and startwide
* benches
* Each deck sets supply_from (the supply's value at time zero, ramped to vdd
* in 200 ns), ipeak and idle (the light's peak and its level before the
* pattern, as a share of the peak) and start (the pattern's start).

* leaf cells from their schematics
* A configuration that supplies a cell drops its copy here, so a drawn block's
* own configuration simulates the other cells as they are.
.include ../../build/netlist/tia_core.spice
.include ../../build/netlist/tia_replica.spice
.include ../../build/netlist/bias_tree.spice
.include ../../build/netlist/test_dac.spice
.include ../../build/netlist/comparator.spice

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

* KLU solver for the three decks, for speed (compared with the default one
* in the README, Run times)
.option klu
