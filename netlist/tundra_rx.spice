* tundra-rx top level

.include wire_loads.spice

.subckt tundra_rx in out iref code3 code2 code1 code0 test_en cmp_strobe above_hi above_lo vdd vss

* signal path
xcore in out vc vbp vbc vbn vbls vgl vdd vss tia_core

* wide-range gain loop
xgain in out vgl vbp vbn vdd vss gain_loop

* self-test thresholds
xreplica_hi ihi vc_hi vbp vbc vbn vbls vgl test_en vdd vss tia_replica
xreplica_lo ilo vc_lo vbp vbc vbn vbls vgl test_en vdd vss tia_replica
xcomparator_hi vc vc_hi cmp_strobe above_hi vdd vss comparator
xcomparator_lo vc vc_lo cmp_strobe above_lo vdd vss comparator

* bias and test current
xbias iref vbp vbc vbn vbls idac ihi ilo test_en vdd vss bias_tree
xdac idac code3 code2 code1 code0 test_en in vdd vss test_dac

* estimated routing
xwires vc vc_hi vc_lo vbp vbc vbn vbls vgl vss wire_loads

.ends tundra_rx
