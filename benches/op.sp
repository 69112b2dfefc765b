* tundra-rx operating point and headroom

.include lib/fixture.spice
.include ../netlist/tundra_rx.spice

* supply and reference
vsupply source 0 {vdd}
rsupply source vdd 1
xreference vdd iref reference

* dc photocurrent and package
ipd vdd junction 0
xpd vdd anode junction photodiode
xpackage anode in 0 package

* receiver with mode and code sources
vtest test_en 0 0
vstrobe cmp_strobe 0 0
vcode code 0 0
xrx in out iref code code code code test_en cmp_strobe above_hi above_lo vdd 0 tundra_rx
cload out 0 0.2p
.csparam supply = {vdd}

.control
set num_threads=1

* solve the dark point in normal mode
* Old op plots are destroyed before each op, so that v(in) is found only when
* that operating point converged.
setplot const
let vin_dark = -1
let vout_dark = -1
op
let const.vin_dark = v(in)
let const.vout_dark = v(out)

* report the core and bias tree margins
* A PMOS margin is V_sd - |V_dsat|, since the model reports both as positive.
if const.vin_dark gt 0
  let vin_mv = v(in) * 1e3
  let vout_mv = v(out) * 1e3
  let vc_mv = v(xrx.vc) * 1e3
  let supply_ma = -i(vsupply) * 1e3
  let load_margin_mv = (@m.xrx.xcore.xmp.msky130_fd_pr__pfet_01v8[vds] - @m.xrx.xcore.xmp.msky130_fd_pr__pfet_01v8[vdsat]) * 1e3
  let sink_margin_mv = (@m.xrx.xcore.xmn.msky130_fd_pr__nfet_01v8[vds] - @m.xrx.xcore.xmn.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
  let cascode_margin_mv = (@m.xrx.xcore.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xrx.xcore.xm2.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
  let input_margin_mv = (@m.xrx.xcore.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xrx.xcore.xm1.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
  let mlsb_margin_mv = (@m.xrx.xbias.xmlsb.msky130_fd_pr__pfet_01v8[vds] - @m.xrx.xbias.xmlsb.msky130_fd_pr__pfet_01v8[vdsat]) * 1e3
  let mn1c_margin_mv = (@m.xrx.xbias.xmn1c.msky130_fd_pr__nfet_01v8[vds] - @m.xrx.xbias.xmn1c.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
  let mn2c_margin_mv = (@m.xrx.xbias.xmn2c.msky130_fd_pr__nfet_01v8[vds] - @m.xrx.xbias.xmn2c.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
  let mn3c_margin_mv = (@m.xrx.xbias.xmn3c.msky130_fd_pr__nfet_01v8[vds] - @m.xrx.xbias.xmn3c.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
  let master_ua = @m.xrx.xbias.xmr.msky130_fd_pr__nfet_01v8[id] * 1e6
  let copy1_ua = @m.xrx.xbias.xmn1.msky130_fd_pr__nfet_01v8[id] * 1e6
  let copy2_ua = @m.xrx.xbias.xmn2.msky130_fd_pr__nfet_01v8[id] * 1e6
  let copy3_ua = @m.xrx.xbias.xmn3.msky130_fd_pr__nfet_01v8[id] * 1e6
  let copy_error_pct = 100 * max(abs(copy1_ua - master_ua), max(abs(copy2_ua - master_ua), abs(copy3_ua - master_ua))) / master_ua
  let worst_margin_mv = min(load_margin_mv, min(sink_margin_mv, cascode_margin_mv))
  let worst_margin_mv = min(worst_margin_mv, min(input_margin_mv, mlsb_margin_mv))
  let worst_margin_mv = min(worst_margin_mv, min(mn1c_margin_mv, min(mn2c_margin_mv, mn3c_margin_mv)))
  let vbls_mv = v(xrx.vbls) * 1e3
  let ls_ua = @m.xrx.xcore.xmls.msky130_fd_pr__pfet_01v8[id] * 1e6
  echo "vin_mv = $&vin_mv"
  echo "vout_mv = $&vout_mv"
  echo "vc_mv = $&vc_mv"
  echo "supply_ma = $&supply_ma"
  echo "load_margin_mv = $&load_margin_mv"
  echo "sink_margin_mv = $&sink_margin_mv"
  echo "cascode_margin_mv = $&cascode_margin_mv"
  echo "input_margin_mv = $&input_margin_mv"
  echo "mlsb_margin_mv = $&mlsb_margin_mv"
  echo "mn1c_margin_mv = $&mn1c_margin_mv"
  echo "mn2c_margin_mv = $&mn2c_margin_mv"
  echo "mn3c_margin_mv = $&mn3c_margin_mv"
  echo "worst_margin_mv = $&worst_margin_mv"
  echo "copy_error_pct = $&copy_error_pct"
  echo "vbls_mv = $&vbls_mv"
  echo "level_shift_ua = $&ls_ua"
end

* add 1 uA of photocurrent for the forward gain
* The output stage's own resistance carries the current through Rf here, so
* this gain reads below the loop bench's probe at the gate of M1.
setplot const
destroy all
let vin_lit = -1
let vout_lit = -1
alter ipd dc = 1u
op
let const.vin_lit = v(in)
let const.vout_lit = v(out)
alter ipd dc = 0
let step = const.vin_lit - const.vin_dark
if const.vin_lit gt 0 and const.vin_dark gt 0 and abs(step) gt 1e-6
  let a0 = -(const.vout_lit - const.vout_dark) / step
  echo "a0 = $&a0"
end

* switch the DAC on at code 15
setplot const
destroy all
let vin_test = -1
alter vtest dc = $&supply
alter vcode dc = $&supply
op
let const.vin_test = v(in)
if const.vin_test gt 0
  let switch_margin_mv = (@m.xrx.xdac.xmsw.msky130_fd_pr__nfet_01v8[vds] - @m.xrx.xdac.xmsw.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
  let switch_vds_mv = @m.xrx.xdac.xmsw.msky130_fd_pr__nfet_01v8[vds] * 1e3
  echo "switch_margin_mv = $&switch_margin_mv"
  echo "switch_vds_mv = $&switch_vds_mv"
end
.endc
.end
