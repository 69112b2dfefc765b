* tundra-rx input-referred noise

.include lib/fixture.spice
.include ../netlist/tundra_rx.spice

* supply and reference
vsupply source 0 {vdd}
rsupply source vdd 1
xreference vdd iref reference

* photodiode and package
ipd vdd junction dc 0 ac 1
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

* dc transimpedance
let zt_dc = -1
ac lin 3 1meg 2meg
meas ac zt_dc find vm(out) at=1meg

* output noise, 1 kHz to 350 MHz, integrated by ngspice
noise v(out) ipd dec 20 1k 350meg 0
setplot noise1
wrdata noise_density.dat inoise_spectrum onoise_spectrum
setplot noise2
let in_rms_na = onoise_total / zt_dc * 1e9
let out_rms_uv = onoise_total * 1e6

* print only valid figures
if zt_dc > 0
  echo "out_rms_uv = $&out_rms_uv"
  echo "in_rms_na = $&in_rms_na"
end
.endc
.end
