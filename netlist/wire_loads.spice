* estimated wire loads of the top level

* Every analog block is drawn and carries its own wiring in its extraction.
* What stays here is the routing between blocks, which no layout holds yet:
* vc runs about 150 um from the core to the two comparators, vc_hi and vc_lo
* about 150 um from each replica to its comparator, the bias lines about 200 um
* from the bias tree to the core, the replicas and the gain loop, and vgl about
* 100 um from the gain loop's drive to the core's input sink. Values assume
* 0.1 fF/um on met2.
.subckt wire_loads vc vc_hi vc_lo vbp vbc vbn vbls vgl vss
cwire_vc vc vss 15f
cwire_vc_hi vc_hi vss 15f
cwire_vc_lo vc_lo vss 15f
cwire_vbp vbp vss 20f
cwire_vbc vbc vss 20f
cwire_vbn vbn vss 20f
cwire_vbls vbls vss 20f
cwire_vgl vgl vss 10f
.ends wire_loads
