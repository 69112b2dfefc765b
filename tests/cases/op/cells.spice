* cells for the finger finder tests
* tia_core, extracted with fingers in both orientations
.subckt tia_core in out vc vbp vbc vbn vbls vgl vdd vss
X0 vdd vbp vc vdd sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
X1 vss in nc vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X2 out in in out sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
X3 vc vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.35
X4 vdd vc fs fs sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X5 fs vbn vss vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5
X6 vss vbn fs vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5
X7 nc vbc vc vss sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
X8 vc vbc nc vdd sky130_fd_pr__pfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
X9 vc vbc nc vss sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=1.24 ps=8.62 w=4 l=0.15
X10 vdd vbls out vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.35
X11 out vbls vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=0.35
X12 out vbls vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.35
X13 out in vss sky130_fd_pr__res_high_po_1p41 l=8.3
X15 in vgl vss vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.58 as=0.435 ps=3.58 w=3 l=0.5
X14 vc vdd vss sky130_fd_pr__res_high_po_1p41 l=4
Cw0 in vss 1.82097e-14
Cw1 nc vc 5.61808e-15
.ends tia_core

* tia_replica, not read
.subckt tia_replica iin vc vbp vbc vbn vbls test_en vdd vss
XM1 nc iin vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=30 nf=6
.ends tia_replica

* bias_tree, as netlisted from the schematic
.subckt bias_tree iref vbp vbc vbn vbls idac ihi ilo test_en vdd vss
XMR nr iref vss vss sky130_fd_pr__nfet_01v8 L=2 W=12 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMRC iref iref nr vss sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMN1 n1c iref vss vss sky130_fd_pr__nfet_01v8 L=2 W=12 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMN2 n2c iref vss vss sky130_fd_pr__nfet_01v8 L=2 W=12 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMN3 n3c iref vss vss sky130_fd_pr__nfet_01v8 L=2 W=12 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMLSB vbls vbls vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMHD[1] pinj pinj vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 mult=1 m=1
XMHD[0] pinj pinj vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 mult=1 m=1
XRC cd vbc vss sky130_fd_pr__res_high_po W=1.41 L=51 mult=1 m=1
XCBP vdd vbp sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
XMN1C pm iref n1c vss sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMN2C vbls iref n2c vss sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMN3C vbp iref n3c vss sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends

* test_dac, switch only
.subckt test_dac idac code[3] code[2] code[1] code[0] test_en iout vdd vss
XMSW dac_out test_en iout iout sky130_fd_pr__nfet_01v8 l=0.15 w=36 nf=8
XCC idac vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1 m=1
.ends test_dac
