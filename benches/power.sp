* tundra-rx supply power in normal operation

.include lib/fixture.spice
.include ../netlist/tundra_rx.spice

* supply ramp and reference
vsupply source 0 dc {vdd} pwl(0 0 200n {vdd})
.csparam supply = {vdd}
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

.save v(vdd) i(vsupply) v(xrx.vbp) v(xrx.vbc) v(xrx.vbn) v(xrx.vbls) v(xrx.vc) v(out)

.control
set num_threads=1

* solve the operating point at full supply
* The pwl source holds its final value at t = 0 only in the transient, so
* the operating point is taken with the supply pinned to vdd.
setplot const
let op_found = 0
let op_node = vector(6)
alter vsupply dc = $&supply
op
let const.op_found = 1
let const.op_node[0] = v(xrx.vbp)
let const.op_node[1] = v(xrx.vbc)
let const.op_node[2] = v(xrx.vbn)
let const.op_node[3] = v(xrx.vbls)
let const.op_node[4] = v(xrx.vc)
let const.op_node[5] = v(out)

* ramp the supply from zero
tran 1n 1u 0 1n

* average two windows at the end
* The bench reference hangs on the same supply, so its 25 uA is counted.
let power_mw = -v(vdd) * i(vsupply) * 1e3
let early_mw = -1
let late_mw = -1
let vbp_early = -1
let vbp_late = -1
let vbc_early = -1
let vbc_late = -1
let vbn_early = -1
let vbn_late = -1
let vbls_early = -1
let vbls_late = -1
meas tran early_mw avg power_mw from=0.8u to=0.9u
meas tran late_mw avg power_mw from=0.9u to=1u
meas tran vbp_early avg v(xrx.vbp) from=0.8u to=0.9u
meas tran vbp_late avg v(xrx.vbp) from=0.9u to=1u
meas tran vbc_early avg v(xrx.vbc) from=0.8u to=0.9u
meas tran vbc_late avg v(xrx.vbc) from=0.9u to=1u
meas tran vbn_early avg v(xrx.vbn) from=0.8u to=0.9u
meas tran vbn_late avg v(xrx.vbn) from=0.9u to=1u
meas tran vbls_early avg v(xrx.vbls) from=0.8u to=0.9u
meas tran vbls_late avg v(xrx.vbls) from=0.9u to=1u

* report only once every bias line has settled
let measured = early_mw gt 0 and late_mw gt 0 and vbp_late gt 0 and vbc_late gt 0 and vbn_late gt 0 and vbls_late gt 0
let measured = measured and vbp_early gt 0 and vbc_early gt 0 and vbn_early gt 0 and vbls_early gt 0
if measured
  let drift_mv = 1e3 * max(abs(vbp_late - vbp_early), abs(vbc_late - vbc_early))
  let drift_mv = max(drift_mv, 1e3 * max(abs(vbn_late - vbn_early), abs(vbls_late - vbls_early)))
  let power_drift_pct = 100 * abs(late_mw / early_mw - 1)
  echo "bias_drift_mv = $&drift_mv"
  echo "power_drift_pct = $&power_drift_pct"
  if drift_mv lt 1 and power_drift_pct lt 0.1
    let total_mw = late_mw
    echo "total_mw = $&total_mw"
  end
end

* compare the ramped state with the operating point
* A second state of the bias tree or the core would leave a node away from
* the operating point after the ramp.
let vc_late = -1
let out_late = -1
meas tran vc_late avg v(xrx.vc) from=0.9u to=1u
meas tran out_late avg v(out) from=0.9u to=1u
if measured and const.op_found gt 0 and vc_late gt 0 and out_late gt 0
  let late_node = vector(6)
  let late_node[0] = vbp_late
  let late_node[1] = vbc_late
  let late_node[2] = vbn_late
  let late_node[3] = vbls_late
  let late_node[4] = vc_late
  let late_node[5] = out_late
  let startup_error_mv = 1e3 * vecmax(abs(late_node - const.op_node))
  echo "startup_error_mv = $&startup_error_mv"
end
.endc
.end
