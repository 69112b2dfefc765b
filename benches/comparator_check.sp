* comparator decision check
.include /tmp/run_comparator/comparator.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vsup=1.8 vcm=1.2

* supply with ramp
vsupply vdd_source 0 pwl(0 0 50n {vsup})
rsupply vdd_source vdd 1
vground vss 0 0

* strobe
vstrobe clk_source 0 pulse(0 {vsup} 200n 100p 100p 20n 200n)
rstrobe clk_source clk 100

* inputs through the source impedance of vc
* The first decision at -40 mV sets q to 0, so every later decision flips q and shows its delay.
vpos inp_source 0 pwl(0 {vcm-0.04} 300n {vcm-0.04} 301n {vcm+0.005} 500n {vcm+0.005} 501n {vcm-0.005}
+ 700n {vcm-0.005} 701n {vcm+0.04})
rpos inp_source inp 10k
cpos inp 0 50f
vneg inn_source 0 {vcm}
rneg inn_source inn 10k
cneg inn 0 50f

* device under test and logic load
xcomparator inp inn clk q vdd vss comparator
cload q 0 5f

.control
set num_threads=1
save v(clk) v(q) v(inp) v(inn) v(vdd) i(vsupply)
tran 20p 1000n

* read the supply for the logic threshold
let failures = 0
let vtop = -1
meas tran vtop find v(vdd) at=190n
if vtop lt 1
  echo "error: supply did not come up"
  let failures = failures + 1
end
let half = vtop/2

* check each decision
let expected = vector(4)*0
let expected[1] = 1
let expected[3] = 1
let decision = 0
foreach name prime plus5mv minus5mv plus40mv
  let t_strobe = 200n + 200n*decision
  let t_read = t_strobe + 40n
  let q_expected = expected[decision]
  let q_level = -1
  meas tran q_level find v(q) at=$&t_read
  if q_level lt 0
    echo "q_$name = none"
    let failures = failures + 1
  else
    let q_logic = q_level gt half
    echo "q_$name = $&q_logic"
    if q_logic ne q_expected
      echo "error: q_$name differs from the expected $&q_expected"
      let failures = failures + 1
    end
  end

  let v_pos = -1
  let v_neg = -1
  meas tran v_pos find v(inp) at=$&t_strobe
  meas tran v_neg find v(inn) at=$&t_strobe
  let difference_mv = (v_pos - v_neg)*1000
  echo "input_difference_$name = $&difference_mv mV"

  let t_delay = -1
  let t_window = t_strobe - 1n
  meas tran t_delay trig v(clk) val=$&half td=$&t_window rise=1 targ v(q) val=$&half td=$&t_window cross=1
  if t_delay gt 0 and t_delay lt 40n
    let delay_ns = t_delay*1e9
    echo "delay_$name = $&delay_ns ns"
  else
    echo "delay_$name = none"
    if decision gt 0
      let failures = failures + 1
    end
  end
  let decision = decision + 1
end

* measure kickback on inp around the last decision
let v_before = -1
let v_low = -1
let v_high = -1
let v_settled = -1
meas tran v_before find v(inp) at=799n
meas tran v_low min v(inp) from=800n to=850n
meas tran v_high max v(inp) from=800n to=850n
meas tran v_settled find v(inp) at=990n
if v_before lt 0 or v_low lt 0 or v_high lt 0 or v_settled lt 0
  echo "error: kickback not measured"
  let failures = failures + 1
else
  let kick_down_mv = (v_before - v_low)*1000
  let kick_up_mv = (v_high - v_before)*1000
  let residual_uv = abs(v_settled - v_before)*1e6
  echo "kickback_down = $&kick_down_mv mV"
  echo "kickback_up = $&kick_up_mv mV"
  echo "kickback_residual = $&residual_uv uV"
  if residual_uv gt 100
    echo "error: kickback has not died away before the next decision"
    let failures = failures + 1
  end
end

* read supply current with clk low and high
let idle = 1
let active = 1
meas tran idle avg i(vsupply) from=900n to=990n
meas tran active avg i(vsupply) from=800n to=820n
if idle gt 0 or active gt 0
  echo "error: supply current not measured"
  let failures = failures + 1
else
  let idle_na = -idle*1e9
  let active_ua = -active*1e6
  echo "idle_current = $&idle_na nA"
  echo "strobe_high_current = $&active_ua uA"
end

echo "failures = $&failures"
quit
.endc
.end
