* tundra-rx dc transfer to 2 mA

.include lib/fixture.spice
.include ../netlist/tundra_rx.spice

* supply and reference
vsupply source 0 {vdd}
rsupply source vdd 1
xreference vdd iref reference

* photodiode and package
ipd vdd junction 0
xpd vdd anode junction photodiode
xpackage anode in 0 package

* receiver in normal mode, next stage as load
vtest test_en 0 0
vstrobe cmp_strobe 0 0
vcode code 0 0
xrx in out iref code code code code test_en cmp_strobe above_hi above_lo vdd 0 tundra_rx
cload out 0 0.2p

* KLU solver, for speed (compared with the default one in the README, Run
* times)
.option klu

.control
set num_threads=1
save v(vdd) v(in) v(out) i(vsupply)

* sweep the photocurrent to 2 mA
* A dc sweep holds the gain loop's capacitor open, so every point is the
* loop's steady state.
dc ipd 0 2m 50u
wrdata dcwide_transfer.dat v(out) v(in)

* check that the sweep reached 2 mA
let points = length(v(out))
let last_ua = 1e6 * "i-sweep"[points - 1]
if points ne 41 or abs(last_ua - 2000) gt 0.01
  echo "Error: the sweep stopped at $&last_ua uA after $&points points"
  quit 1
end

* find the largest rise above the lowest output so far
* The lowest level is taken over smaller photocurrents only, so a transfer
* that never rises gives 0.
let lowest = v(out)[0]
let rise_mv = 0
let k = 1
while k lt points
  let rise_mv = max(rise_mv, 1e3 * (v(out)[k] - lowest))
  let lowest = min(lowest, v(out)[k])
  let k = k + 1
end

* find the least reverse bias of the photodiode
let pd_bias_v = vecmin(v(vdd) - v(in))

* print the figures
* Each meas prints its own figure, and prints nothing when it fails.
echo "rise_mv = $&rise_mv"
echo "pd_bias_v = $&pd_bias_v"
meas dc out_v_100u find v(out) at=100u
meas dc out_v_200u find v(out) at=200u
meas dc out_v_500u find v(out) at=500u
meas dc out_v_1m find v(out) at=1m
* The sweep's last point is 2 mA, checked above; a meas at its very end
* falls out of the interval by rounding, so it is read by index.
let out_v_2m = v(out)[points - 1]
echo "out_v_2m = $&out_v_2m"

* report the receiver's power without the photocurrent's own
* The photocurrent enters from the supply node, so it is taken out of the
* supply current before the product.
let receiver_mw = -1e3 * v(vdd) * (i(vsupply) + "i-sweep")
let power_dark_mw = receiver_mw[0]
let power_2m_mw = receiver_mw[points - 1]
echo "power_dark_mw = $&power_dark_mw"
echo "power_2m_mw = $&power_2m_mw"
.endc
.end
