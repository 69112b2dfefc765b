* tundra-rx test DAC accuracy

.include lib/fixture.spice
.include ../netlist/tundra_rx.spice

* supply and reference
vsupply source 0 {vdd}
rsupply source vdd 1
xreference vdd iref reference

* dark photodiode and package
ipd vdd junction 0
xpd vdd anode junction photodiode
xpackage anode in 0 package

* receiver in test mode with code sources
vtest test_en 0 {vdd}
vstrobe cmp_strobe 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
xrx in out iref code3 code2 code1 code0 test_en cmp_strobe above_hi above_lo vdd 0 tundra_rx
cload out 0 0.2p
.csparam supply = {vdd}

* KLU solver, for speed (compared with the default one in the README, Run
* times)
.option klu

.control
set num_threads=1

* step every code and read the current leaving the input switch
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
  let dac_ua = @m.xrx.xdac.xmsw.msky130_fd_pr__nfet_01v8[id] * 1e6
  if const.vin gt 0
    echo "dac_ua_$code = $&dac_ua"
  end
end

* report the code 15 stack
* Bit 0's unit source and cascode stand for every unit, since ngspice can't
* probe the arrayed instances of the other bits by name. The unit source is the
* lower half of a self-cascode, so its margin sits near zero by design. The
* switch is meant to be in triode, so its drop is printed beside its margin.
if const.vin gt 0
  let vin_mv = v(in) * 1e3
  let iref_v = v(iref)
  let unit_margin_mv = (@m.xrx.xdac.xms0.msky130_fd_pr__pfet_01v8[vds] - @m.xrx.xdac.xms0.msky130_fd_pr__pfet_01v8[vdsat]) * 1e3
  let cascode_margin_mv = (@m.xrx.xdac.xmc0.msky130_fd_pr__pfet_01v8[vds] - @m.xrx.xdac.xmc0.msky130_fd_pr__pfet_01v8[vdsat]) * 1e3
  let steer0_margin_mv = (@m.xrx.xdac.xmo0.msky130_fd_pr__pfet_01v8[vds] - @m.xrx.xdac.xmo0.msky130_fd_pr__pfet_01v8[vdsat]) * 1e3
  let steer3_margin_mv = (@m.xrx.xdac.xmo3.msky130_fd_pr__pfet_01v8[vds] - @m.xrx.xdac.xmo3.msky130_fd_pr__pfet_01v8[vdsat]) * 1e3
  let switch_margin_mv = (@m.xrx.xdac.xmsw.msky130_fd_pr__nfet_01v8[vds] - @m.xrx.xdac.xmsw.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
  let switch_vds_mv = @m.xrx.xdac.xmsw.msky130_fd_pr__nfet_01v8[vds] * 1e3
  echo "vin15_mv = $&vin_mv"
  echo "iref_v = $&iref_v"
  echo "unit_margin_mv = $&unit_margin_mv"
  echo "cascode_margin_mv = $&cascode_margin_mv"
  echo "steer0_margin_mv = $&steer0_margin_mv"
  echo "steer3_margin_mv = $&steer3_margin_mv"
  echo "switch_margin_mv = $&switch_margin_mv"
  echo "switch_vds_mv = $&switch_vds_mv"
end
.endc
.end
