* tundra-rx comparator decisions at 10 mV

.include ../build/netlist/comparator.spice

* supply, inputs and strobe
vsupply vdd 0 {vdd}
vinp inp 0 1.005
vinn inn 0 0.995
vclk clk 0 pulse(0 {vdd} 20n 0.2n 0.2n 60n 200n)
xcomparator inp inn clk q vdd 0 comparator
cload q 0 5f
.csparam supply = {vdd}

.control
set num_threads=1
save v(q) v(clk)

* strobe once for each common mode and sign
* The latch keeps its last decision while clk is low, so each case starts from
* the opposite decision of an 80 mV difference and must flip or hold on its own.
setplot const
let wrong = 0
let runs = 0
foreach cm 1.0 1.45
  foreach sign 1 -1
    let high = $cm + $sign * 0.005
    let low = $cm - $sign * 0.005
    let preset_high = $cm - $sign * 0.04
    let preset_low = $cm + $sign * 0.04
    alter vinp pwl = [ 0 $&preset_high 100n $&preset_high 100.1n $&high ]
    alter vinn pwl = [ 0 $&preset_low 100n $&preset_low 100.1n $&low ]
    alter vclk pulse = [ 0 $&supply 20n 0.2n 0.2n 60n 200n ]
    tran 0.05n 300n
    let q_preset = -1
    let q_decided = -1
    meas tran q_preset find v(q) at=75n
    meas tran q_decided find v(q) at=275n
    let expected = (1 + $sign) / 2
    let preset_expected = 1 - expected
    let decided = q_decided / const.supply
    let preset = q_preset / const.supply
    if q_preset lt -0.5 or q_decided lt -0.5
      echo "comparator: no output at cm $cm sign $sign"
      quit 1
    end
    if abs(preset - preset_expected) gt 0.2
      echo "comparator: the 40 mV preset did not decide at cm $cm sign $sign (q/vdd = $&preset)"
      quit 1
    end
    let const.runs = const.runs + 1
    if abs(decided - expected) gt 0.2
      let const.wrong = const.wrong + 1
      echo "wrong decision at cm $cm sign $sign (q/vdd = $&decided)"
    end
    destroy tran1
  end
end
setplot const
if runs eq 4
  echo "wrong_decisions = $&wrong"
end
.endc
.end
