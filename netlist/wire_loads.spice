* estimated wire loads of the top level

* The drawn core carries its own in and out wiring. vc runs about 150 um to
* the comparators, the bias lines from the bias tree, and vgl about 100 um
* from the gain loop's mirror to the input sink. Values assume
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
