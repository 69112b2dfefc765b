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

* input hold, open until the dark input voltage is known
vhold hold 0 dc 0
rhold in hold 1e12

* receiver with code and mode sources
vtest test_en 0 0
vstrobe cmp_strobe 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
xrx in out iref code3 code2 code1 code0 test_en cmp_strobe above_hi above_lo vdd 0 tundra_rx
cload out 0 0.2p

.control
set num_threads=1

* find the dark input voltage
op
let vin_dark = v(in)
echo "vin_dark = $&vin_dark"

* hold the input there and read the baseline current
alter vhold dc = $&vin_dark
alter rhold = 1m
op
let current = i(vhold)
set baseline = $&current

* step every code in test mode
* The held input keeps the amplifier at its dark point, so any change of the
* current into the hold is the DAC's own output.
alter vtest dc = $&vdd
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level3 = floor($code / 8) * vdd
  let level2 = (floor($code / 4) - 2 * floor($code / 8)) * vdd
  let level1 = (floor($code / 2) - 2 * floor($code / 4)) * vdd
  let level0 = ($code - 2 * floor($code / 2)) * vdd
  alter vcode3 dc = $&level3
  alter vcode2 dc = $&level2
  alter vcode1 dc = $&level1
  alter vcode0 dc = $&level0
  op
  let dac_ua = (i(vhold) - $baseline) * 1e6
  echo "dac_ua_$code = $&dac_ua"
end
.endc
.end
