* tundra-rx test path idle current

.include lib/fixture.spice
.include ../netlist/wire_loads.spice

* receiver with ammeters on the test path
* The ammeters sit between blocks, where the IP's own top level may hold no
* ideal source, so the bench builds its own copy of tundra_rx. Its instances,
* their order and their nets follow netlist/tundra_rx.spice exactly, apart
* from the ammeters, and a unit test compares the two, so edit both together.
.subckt tundra_rx_idle in out iref code3 code2 code1 code0 test_en cmp_strobe above_hi above_lo vdd vss

* signal path
xcore in out vc vbp vbc vbn vbls vgl vdd vss tia_core

* wide-range gain loop
xgain in out vgl vbp vbn vdd vss gain_loop

* self-test thresholds
xreplica_hi ihi vc_hi vbp vbc vbn vbls vgl test_en vdd_replica_hi vss tia_replica
xreplica_lo ilo vc_lo vbp vbc vbn vbls vgl test_en vdd_replica_lo vss tia_replica
xcomparator_hi vc vc_hi cmp_strobe above_hi vdd_comparator_hi vss comparator
xcomparator_lo vc vc_lo cmp_strobe above_lo vdd_comparator_lo vss comparator

* bias and test current
xbias iref vbp vbc vbn vbls idac_bias ihi_bias ilo_bias test_en vdd vss bias_tree
xdac idac code3 code2 code1 code0 test_en in vdd_dac vss test_dac

* estimated routing
xwires vc vc_hi vc_lo vbp vbc vbn vbls vgl vss wire_loads

* ammeters
vammeter_replica_hi vdd vdd_replica_hi 0
vammeter_replica_lo vdd vdd_replica_lo 0
vammeter_comparator_hi vdd vdd_comparator_hi 0
vammeter_comparator_lo vdd vdd_comparator_lo 0
vammeter_dac vdd vdd_dac 0
vammeter_idac idac_bias idac 0
vammeter_ihi ihi_bias ihi 0
vammeter_ilo ilo_bias ilo 0

.ends tundra_rx_idle

* supply ramp and reference
vsupply source 0 dc {vdd} pwl(0 0 200n {vdd})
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
xrx in out iref code code code code test_en cmp_strobe above_hi above_lo vdd 0 tundra_rx_idle
cload out 0 0.2p

.control
set num_threads=1
save v.xrx.vammeter_replica_hi#branch v.xrx.vammeter_replica_lo#branch
save v.xrx.vammeter_comparator_hi#branch v.xrx.vammeter_comparator_lo#branch
save v.xrx.vammeter_dac#branch v.xrx.vammeter_idac#branch
save v.xrx.vammeter_ihi#branch v.xrx.vammeter_ilo#branch

* count the parts in the const plot
setplot const
let parts_found = 0
let late_sum_ua = 0
let early_sum_ua = 0

* ramp the supply from zero with test_en low
tran 1n 1u 0 1n

* average each current over the last 100 ns, then take its magnitude
* The trapezoidal method rings by 0.15 uA from step to step on the supply's
* capacitors at the ss corners, which a magnitude taken first would rectify.
* Each average starts invalid, because a failed meas keeps its old value.
foreach part replica_hi replica_lo comparator_hi comparator_lo dac idac ihi ilo
  let current_ua = i(v.xrx.vammeter_$part) * 1e6
  let {$part}_late = 1e9
  let {$part}_early = 1e9
  meas tran {$part}_late avg current_ua from=0.9u to=1u
  meas tran {$part}_early avg current_ua from=0.8u to=0.9u
  let late_ua = abs({$part}_late)
  let early_ua = abs({$part}_early)
  if late_ua lt 1e9 and early_ua lt 1e9
    echo "{$part}_ua = $&late_ua"
    let const.parts_found = const.parts_found + 1
    let const.late_sum_ua = const.late_sum_ua + late_ua
    let const.early_sum_ua = const.early_sum_ua + early_ua
  end
end

* report the sum once every part was measured and the sum has settled
* A sum still moving by 0.05 uA in 100 ns, a twentieth of the limit, is no
* idle current yet.
if const.parts_found eq 8
  let test_path_drift_ua = abs(const.late_sum_ua - const.early_sum_ua)
  echo "test_path_drift_ua = $&test_path_drift_ua"
  if test_path_drift_ua lt 0.05
    let test_path_ua = const.late_sum_ua
    echo "test_path_ua = $&test_path_ua"
  end
end
.endc
.end
