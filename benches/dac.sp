* tundra-rx test DAC accuracy

.include lib/fixture.spice
.include ../netlist/wire_loads.spice

* leaf cells as schematics
* signoff drops the copy of every cell that it supplies, so the same deck runs
* with the whole receiver supplied or with one drawn block.
.include ../build/netlist/tia_core.spice
.include ../build/netlist/gain_loop.spice
.include ../build/netlist/tia_replica.spice
.include ../build/netlist/comparator.spice
.include ../build/netlist/bias_tree.spice
.include ../build/netlist/test_dac.spice

* supply and reference
vsupply source 0 {vdd}
rsupply source vdd 1
xreference vdd iref reference

* dark photodiode and package
ipd vdd junction 0
xpd vdd anode junction photodiode
xpackage anode in 0 package

* test mode and code sources
vtest test_en 0 {vdd}
vstrobe cmp_strobe 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0

* receiver, with its blocks placed as in the top level
* The DAC's output reaches in through a zero-volt source, so its current is
* read without device probes, which a drawn block renumbers. The loop stays
* closed, so each code is read at the input voltage that the receiver sets.
* These lines must follow every change to the top level.
xcore in out vc vbp vbc vbn vbls vgl vdd 0 tia_core
xgain in out vgl vbp vbn vdd 0 gain_loop
xreplica_hi ihi vc_hi vbp vbc vbn vbls vgl test_en vdd 0 tia_replica
xreplica_lo ilo vc_lo vbp vbc vbn vbls vgl test_en vdd 0 tia_replica
xcomparator_hi vc vc_hi cmp_strobe above_hi vdd 0 comparator
xcomparator_lo vc vc_lo cmp_strobe above_lo vdd 0 comparator
xbias iref vbp vbc vbn vbls idac ihi ilo test_en vdd 0 bias_tree
xdac idac code3 code2 code1 code0 test_en iout vdd 0 test_dac
vsense iout in 0
xwires vc vc_hi vc_lo vbp vbc vbn vbls vgl 0 wire_loads
cload out 0 0.2p
.csparam supply = {vdd}

* KLU solver, for speed (compared with the default one in the README, Run
* times)
.option klu

.control
set num_threads=1

* step every code and read the current into in
* The loop stays closed, so each code sees the input voltage that it sets
* itself. Old op plots are destroyed first, so that v(in) is found only when
* this code's operating point converged.
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  setplot const
  destroy all
  let level3 = floor($code / 8) * supply
  let level2 = (floor($code / 4) - 2 * floor($code / 8)) * supply
  let level1 = (floor($code / 2) - 2 * floor($code / 4)) * supply
  let level0 = ($code - 2 * floor($code / 2)) * supply
  alter vcode3 dc = $&level3
  alter vcode2 dc = $&level2
  alter vcode1 dc = $&level1
  alter vcode0 dc = $&level0
  let vin = -1
  op
  let const.vin = v(in)
  let dac_ua = i(vsense) * 1e6
  if const.vin gt 0
    echo "dac_ua_$code = $&dac_ua"
  end
end

* report the code 15 stack
* Only node voltages are read, since a drawn block has no device names to
* probe. Bit 0's unit stands for every unit. The switch is meant to be in
* triode, so only its drop is printed.
if const.vin gt 0
  let vin_mv = v(in) * 1e3
  let iref_v = v(iref)
  let unit_vsd_mv = (v(vdd) - v(xdac.x0)) * 1e3
  let cascode_vsd_mv = (v(xdac.x0) - v(xdac.y0)) * 1e3
  let steer0_vsd_mv = (v(xdac.y0) - v(xdac.dac_out)) * 1e3
  let steer3_vsd_mv = (v(xdac.y3) - v(xdac.dac_out)) * 1e3
  let switch_vds_mv = (v(xdac.dac_out) - v(in)) * 1e3
  echo "vin15_mv = $&vin_mv"
  echo "iref_v = $&iref_v"
  echo "unit_vsd_mv = $&unit_vsd_mv"
  echo "cascode_vsd_mv = $&cascode_vsd_mv"
  echo "steer0_vsd_mv = $&steer0_vsd_mv"
  echo "steer3_vsd_mv = $&steer3_vsd_mv"
  echo "switch_vds_mv = $&switch_vds_mv"
end
.endc
.end
