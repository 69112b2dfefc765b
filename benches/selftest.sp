* tundra-rx self-test of the whole circuit with its sequencer

.include lib/fixture.spice
.include ../netlist/tundra_rx.spice
.csparam logic_high={vdd}

* supply ramp and reference
vsupply source 0 pwl(0 0 100n {vdd})
rsupply source vdd 1
xreference vdd iref reference

* dark photodiode and package
ipd vdd junction 0
xpd vdd anode junction photodiode
xpackage anode in 0 package

* tester clock, reset and strobe
* Reset is held until the supply has settled, so that test_en stays low
* through the ramp.
vclk clk_source 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rclk clk_source clk_pad 50
cclk clk_pad 0 0.5p
vreset reset_source 0 pwl(0 0 200n 0 200.1n {vdd})
rreset reset_source reset_pad 50
creset reset_pad 0 0.5p
vstrobe strobe_source 0 pwl(0 0 300n 0 300.1n {vdd} 400n {vdd} 400.1n 0)
rstrobe strobe_source strobe_pad 50
cstrobe strobe_pad 0 0.5p

* sequencer
* The wrapper takes one input vector and one output vector, listed from the
* most significant bit down.
atester [reset_pad strobe_pad clk_pad] [rst_n strobe clk] logic_in
aabove [above_hi above_lo] [above_hi_d above_lo_d] logic_in
aseq [rst_n strobe above_hi_d above_lo_d clk] [pass_d done_d cmp_strobe_d test_en_d code3_d code2_d code1_d code0_d] sequencer
adrive [cmp_strobe_d test_en_d code3_d code2_d code1_d code0_d] [cmp_strobe test_en code3 code2 code1 code0] logic_out
aflags [pass_d done_d] [pass_out done_out] logic_out
.model sequencer d_cosim simulation="$ROOT/build/cosim/selftest_cosim.so" delay=100p
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* receiver under the sequencer, next stage and logic inputs as loads
xrx in out iref code3 code2 code1 code0 test_en cmp_strobe above_hi above_lo vdd 0 tundra_rx
cload out 0 0.2p
cabove_hi above_hi 0 5f
cabove_lo above_lo 0 5f

* KLU solver, for speed (compared with the default one in the README, Run
* times)
.option klu

.control
set num_threads=1
save v(xrx.vc) v(xrx.vc_hi) v(xrx.vc_lo) v(cmp_strobe) v(strobe_pad) v(done_out) v(pass_out)
tran 100p 1.45u 0 1n

* find the strobe and the end of the test
* Each figure starts invalid, because a failed meas keeps an old value.
let threshold = const.logic_high / 2
let t_strobe = -1
let t_done = -1
meas tran t_strobe when v(strobe_pad)=$&threshold rise=1
meas tran t_done when v(done_out)=$&threshold rise=1

* report the flag only after done has risen
if t_strobe > 0 and t_done > t_strobe
  let done_ns = (t_done - t_strobe) * 1e9
  let t_read = t_done + 2n
  let pass_v = -1
  meas tran pass_v find v(pass_out) at=$&t_read
  if pass_v >= 0
    let pass_flag = pass_v gt threshold
    echo "pass = $&pass_flag"
    echo "done_ns = $&done_ns"
  end
end

* read each comparator's input at its decision
* The strobe kicks vc once the latch has decided, so the difference is taken
* exactly at the rising edge of cmp_strobe.
let hi_difference = v(xrx.vc) - v(xrx.vc_hi)
let lo_difference = v(xrx.vc) - v(xrx.vc_lo)
let edge = 0
foreach code 0 7 8 15
  let edge = edge + 1
  let t_decision = -1
  meas tran t_decision when v(cmp_strobe)=$&threshold rise=$&edge
  if t_decision > 0
    let hi_decision_v = 100
    let lo_decision_v = 100
    meas tran hi_decision_v find hi_difference at=$&t_decision
    meas tran lo_decision_v find lo_difference at=$&t_decision
    if abs(hi_decision_v) < 10 and abs(lo_decision_v) < 10
      let hi_mv = hi_decision_v * 1e3
      let lo_mv = lo_decision_v * 1e3
      echo "hi_margin_mv_$code = $&hi_mv"
      echo "lo_margin_mv_$code = $&lo_mv"
    end
  end
end
.endc
.end
