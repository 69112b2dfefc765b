* test_dac code accuracy check
.include /tmp/run_test_dac/net/test_dac.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vsup=1.8 vin=0.7

* Mismatch runs select tt_mm (or ss_mm, ff_mm) and add .param mc_mm_switch=1. The seed fixes the draw.
.options seed=1

* supply and controls
vdd vdd 0 {vsup}
vte test_en 0 {vsup}
vc3 code3 0 0
vc2 code2 0 0
vc1 code1 0 0
vc0 code0 0 0

* reference sink and input clamp
* The ideal sink stands for the cascoded NMOS sink of the bias tree and is found in this deck only.
iref idac 0 25u
viout iout 0 {vin}

xdac idac code3 code2 code1 code0 test_en iout vdd 0 test_dac

.control
set num_threads=1
let unit = 6.25u
let errmax = 0
let code = 0

* read the supply once
op
let supply_now = v(vdd)
set supply = $&supply_now

* run one operating point per code
while code < 16
  let b3 = floor(code / 8)
  let b2 = floor(code / 4) - 2 * b3
  let b1 = floor(code / 2) - 2 * floor(code / 4)
  let b0 = code - 2 * floor(code / 2)
  alter vc3 dc = 0
  alter vc2 dc = 0
  alter vc1 dc = 0
  alter vc0 dc = 0
  if b3 > 0.5
    alter vc3 dc = $supply
  end
  if b2 > 0.5
    alter vc2 dc = $supply
  end
  if b1 > 0.5
    alter vc1 dc = $supply
  end
  if b0 > 0.5
    alter vc0 dc = $supply
  end
  op
  let current = i(viout)
  if code = 0
    let err = abs(current) / unit
  else
    let err = abs(current - code * unit) / (code * unit)
  end
  if err > errmax
    let errmax = err
  end
  let iua = current * 1e6
  let epct = err * 100
  echo code $&code iout_ua = $&iua err_pct_code = $&epct
  if code = 15
    let vidac = v(idac)
    let vbp = v(xdac.vbp)
    let vsd_source = v(vdd) - v(xdac.x3)
    let vsd_cascode = v(xdac.x3) - v(xdac.y3)
    let vds_switch = v(xdac.dac_out) - v(iout)
  end
  let code = code + 1
end

* report figures
let err_pct = errmax * 100
echo idac_v = $&vidac vbp = $&vbp
echo margins at code 15: vsd_source = $&vsd_source vsd_cascode = $&vsd_cascode vds_switch = $&vds_switch
echo err_pct = $&err_pct
.endc
.end
