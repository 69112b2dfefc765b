* tundra-rx supply rejection

.include lib/fixture.spice
.include ../netlist/tundra_rx.spice

* The two receivers below share nothing but ground, so one ac run gives both.

* supply and reference, photodiode cathode on the supply
vsupply source 0 dc {vdd} ac 1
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

* supply and reference, photodiode cathode on a quiet bias
vsupply_quiet source_quiet 0 dc {vdd} ac 1
rsupply_quiet source_quiet vdd_quiet 1
xreference_quiet vdd_quiet iref_quiet reference
vcathode cathode 0 {vdd}

* dark photodiode and package
ipd_quiet cathode junction_quiet 0
xpd_quiet cathode anode_quiet junction_quiet photodiode
xpackage_quiet anode_quiet in_quiet 0 package

* receiver in normal mode, next stage as load
xrx_quiet in_quiet out_quiet iref_quiet code code code code test_en cmp_strobe above_hi_quiet above_lo_quiet vdd_quiet 0 tundra_rx
cload_quiet out_quiet 0 0.2p

.control
set num_threads=1
save v(out) v(out_quiet)
ac dec 40 1meg 1g

* supply-to-output gain, 1 V of ac on each supply
let gain_supply = vdb(out)
let gain_quiet = vdb(out_quiet)
wrdata psrr_response.dat gain_supply gain_quiet

* read the gain at four frequencies
* Each meas prints its own figure, and prints nothing when it fails.
meas ac gain_db_1meg_pd_supply find gain_supply at=1meg
meas ac gain_db_10meg_pd_supply find gain_supply at=10meg
meas ac gain_db_100meg_pd_supply find gain_supply at=100meg
meas ac gain_db_300meg_pd_supply find gain_supply at=300meg
meas ac gain_db_1meg_pd_quiet find gain_quiet at=1meg
meas ac gain_db_10meg_pd_quiet find gain_quiet at=10meg
meas ac gain_db_100meg_pd_quiet find gain_quiet at=100meg
meas ac gain_db_300meg_pd_quiet find gain_quiet at=300meg
.endc
.end
