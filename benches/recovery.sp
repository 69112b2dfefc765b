* tundra-rx overload recovery

.include lib/fixture.spice
.include ../netlist/tundra_rx.spice

* supply ramp and reference
vsupply source 0 pwl(0 0 100n {vdd})
rsupply source vdd 1
xreference vdd iref reference

* 1 mA, 10 ns photocurrent pulse with 100 ps edges
ipd vdd junction pwl(0 0 300n 0 300.1n 1m 310.1n 1m 310.2n 0)
xpd vdd anode junction photodiode
xpackage anode in 0 package

* receiver in normal mode, next stage as load
vtest test_en 0 0
vstrobe cmp_strobe 0 0
vcode code 0 0
xrx in out iref code code code code test_en cmp_strobe above_hi above_lo vdd 0 tundra_rx
cload out 0 0.2p

.control
set num_threads=1
save v(in) v(out) v(xrx.xgain.o1)
tran 20p 360n 0 50p

* dark level just before the pulse
meas tran dark avg v(out) from=290n to=299n

* peak input during the overload
meas tran in_peak max v(in) from=300n to=330n
meas tran in_dark avg v(in) from=290n to=299n
meas tran out_min min v(out) from=300n to=330n
meas tran in_end find v(in) at=310n
meas tran out_end find v(out) at=310n
let in_rise = in_peak - in_dark

* settling after the pulse's falling edge
* The output is recovered once it stays within one self-test unit (12.5 mV,
* ZT times 6.25 uA) of its dark level, so the last crossing of that band counts.
let pulse_end = 310.15e-9
let error = abs(v(out) - dark)
let t_ns = -1
let t50_ns = -1
let last = length(time) - 1
if error[last] < 12.5m
  let k = last
  while k > 0
    if error[k] > 12.5m
      break
    end
    let k = k - 1
  end
  let t_ns = (time[k + 1] - pulse_end) * 1e9
end
if error[last] < 50m
  let k = last
  while k > 0
    if error[k] > 50m
      break
    end
    let k = k - 1
  end
  let t50_ns = (time[k + 1] - pulse_end) * 1e9
end

* check that the gain loop holds still
* The pulse carries 10 pC, about 10 uA over a microsecond, far below the
* loop's threshold, so its integrator must not move.
let loop_before = -1
let loop_peak = -1
meas tran loop_before find v(xrx.xgain.o1) at=299n
meas tran loop_peak max v(xrx.xgain.o1) from=300n to=360n
if loop_before gt 0 and loop_peak gt 0
  let loop_move_mv = 1e3 * (loop_peak - loop_before)
  echo "loop_move_mv = $&loop_move_mv"
end

* print only valid figures
echo "dark_v = $&dark"
echo "in_peak_v = $&in_peak"
echo "in_rise_v = $&in_rise"
if t50_ns > 0
  echo "t50_ns = $&t50_ns"
end
if t_ns > 0
  echo "t_ns = $&t_ns"
end
.endc
.end
