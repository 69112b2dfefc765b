* tia_core bandwidth with its bias tree

.include lib/fixture.spice
.include ../build/netlist/bias_tree.spice

* supply and reference
vsupply source 0 {vdd}
rsupply source vdd 1
xreference vdd iref reference

* photodiode and package
ipd vdd junction dc 0 ac 1
xpd vdd anode junction photodiode
xpackage anode in 0 package lchip=27n

* bias tree in normal mode
* The test-mode outputs are off in normal mode. Tie them to the supply so
* that each keeps a DC path.
vtest test_en 0 0
xbias iref vbp vbc vbn vbls vdd vdd vdd test_en vdd 0 bias_tree

* core and next stage
* The gain loop's input sink is held off, as it is in the dark.
xcore in out vc vbp vbc vbn vbls 0 vdd 0 tia_core
cload out 0 0.2p

.control
set num_threads=1
save v(out)
ac dec 40 1meg 5g

* report each figure only once it is found
let zt_dc = -1
let zt_max = -1
let f3db = -1
let zt = vdb(out)
meas ac zt_dc find zt at=1meg
meas ac zt_max max zt
let level = zt_dc - 3
meas ac f3db when zt=level fall=1
let bw = f3db / 1e6
let peaking = zt_max - zt_dc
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
