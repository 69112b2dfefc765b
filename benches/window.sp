* tundra-rx self-test window thresholds

.include lib/fixture.spice
.include ../netlist/tundra_rx.spice

* other cells as schematics, dropped where the configuration supplies them
.include ../build/netlist/tia_core.spice
.include ../build/netlist/gain_loop.spice
.include ../build/netlist/bias_tree.spice
.include ../build/netlist/test_dac.spice
.include ../build/netlist/comparator.spice

* supply and reference
vsupply source 0 {vdd}
rsupply source vdd 1
xreference vdd iref reference

* photodiode and package, bench current through the photocurrent source
ipd vdd junction 0
xpd vdd anode junction photodiode
xpackage anode in 0 package

* receiver in test mode at code 0, next stage as load
vtest test_en 0 {vdd}
vstrobe cmp_strobe 0 0
vcode code 0 0
xrx in out iref code code code code test_en cmp_strobe above_hi above_lo vdd 0 tundra_rx
cload out 0 0.2p

.control
set num_threads=1
save v(xrx.vc) v(xrx.vc_hi) v(xrx.vc_lo)

* sweep the bench current through both thresholds
* Most points fall back on gmin stepping, because Newton stalls on the
* test-mode inverters and pass gates, whose nfets sit at V_ds = 0 (a lone
* inverter of the kit's 1 um nfet does so at ff_n40C_1v98). The transfer is
* straight to 0.5 mV, so the post script interpolates 4 uA steps to within
* 0.0001 unit of a 2 uA sweep.
dc ipd 0 100u 4u
wrdata window.dat v(xrx.vc) v(xrx.vc_hi) v(xrx.vc_lo)
.endc
.end
