* tundra-rx transimpedance and bandwidth

.include lib/fixture.spice
.include ../netlist/tundra_rx.spice
.param lchip=27n

* supply and reference
vsupply source 0 {vdd}
rsupply source vdd 1
xreference vdd iref reference

* photodiode and package
ipd vdd junction dc 0 ac 1
xpd vdd anode junction photodiode
xpackage anode in 0 package lchip={lchip}

* receiver in normal mode, next stage as load
vtest test_en 0 0
vstrobe cmp_strobe 0 0
vcode code 0 0
xrx in out iref code code code code test_en cmp_strobe above_hi above_lo vdd 0 tundra_rx
cload out 0 0.2p

.control
set num_threads=1
save v(out)

* sweep the chip inductor, chosen value last
* Each result starts invalid, because a failed meas keeps an old value.
foreach nh 22 33 39 47 27
  let henry = $nh * 1e-9
  alterparam lchip = $&henry
  reset
  ac dec 40 1meg 5g
  let zt_dc = -1
  let zt_max = -1
  let f3db = -1
  let zt = vdb(out)
  meas ac zt_dc find zt at=1meg
  meas ac zt_max max zt
  let peaking = zt_max - zt_dc
  let level = zt_dc - 3
  meas ac f3db when zt=level fall=1
  let bw = f3db / 1e6
  wrdata ac_response_l{$nh}.dat v(out)
  if f3db > 0
    echo "bw_mhz_l$nh = $&bw"
  end
  if zt_max > 0
    echo "peaking_db_l$nh = $&peaking"
  end
end

* print the chosen inductor's figures
if zt_dc > 0
  echo "zt_dbohm = $&zt_dc"
end
if f3db > 0
  echo "bw_mhz = $&bw"
end
if zt_max > 0
  echo "peaking_db = $&peaking"
end
.endc
.end
