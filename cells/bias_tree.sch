v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=iref}
C {devices/opin.sym} -400 20 0 0 {name=p2 lab=vbp}
C {devices/opin.sym} -400 40 0 0 {name=p3 lab=vbc}
C {devices/opin.sym} -400 60 0 0 {name=p4 lab=vbn}
C {devices/opin.sym} -400 80 0 0 {name=p5 lab=vbls}
C {devices/opin.sym} -400 100 0 0 {name=p6 lab=idac}
C {devices/opin.sym} -400 120 0 0 {name=p7 lab=ihi}
C {devices/opin.sym} -400 140 0 0 {name=p8 lab=ilo}
C {devices/ipin.sym} -400 160 0 0 {name=p9 lab=test_en}
C {devices/iopin.sym} -400 180 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -400 200 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MR L=4 W=24 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=nr}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {master, W L = 96 um2 for matching of idac and pinj} 60 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=MRC L=2 W=48 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 -30 0 0 {name=l5 lab=iref}
C {devices/lab_pin.sym} 340 0 0 0 {name=l6 lab=iref}
C {devices/lab_pin.sym} 380 30 0 0 {name=l7 lab=nr}
C {devices/lab_pin.sym} 380 0 0 0 {name=l8 lab=vss}
T {self-cascode, 96 um2 because its mismatch sets the lower device's V_ds, every cascoded output repeats this pair} 420 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MN1 L=4 W=24 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l9 lab=n1c}
C {devices/lab_pin.sym} 700 0 0 0 {name=l10 lab=iref}
C {devices/lab_pin.sym} 740 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 740 0 0 0 {name=l12 lab=vss}
T {copy of the master, feeds the pmos master} 780 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=MN2 L=4 W=24 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l13 lab=n2c}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l14 lab=iref}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l16 lab=vss}
T {copy of the master, feeds the level-shift diode} 1140 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MN3 L=4 W=24 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 130 0 0 {name=l17 lab=n3c}
C {devices/lab_pin.sym} -20 160 0 0 {name=l18 lab=iref}
C {devices/lab_pin.sym} 20 190 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 20 160 0 0 {name=l20 lab=vss}
T {copy of the master, feeds the load diode} 60 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 160 0 0 {name=MPM L=1 W=16 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 130 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 340 160 0 0 {name=l22 lab=pm}
C {devices/lab_pin.sym} 380 190 0 0 {name=l23 lab=pm}
C {devices/lab_pin.sym} 380 160 0 0 {name=l24 lab=vdd}
T {pmos master, 25 uA, 1.6 uA/um for room at ss_n40C_1v62} 420 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 160 0 0 {name=PBC L=1 W=28 nf=14 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 130 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 700 160 0 0 {name=l26 lab=pm}
C {devices/lab_pin.sym} 740 190 0 0 {name=l27 lab=vbc}
C {devices/lab_pin.sym} 740 160 0 0 {name=l28 lab=vdd}
T {7/4 of the master, 44 uA for vbc} 780 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 160 0 0 {name=PBN L=1 W=16 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1100 130 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1060 160 0 0 {name=l30 lab=pm}
C {devices/lab_pin.sym} 1100 190 0 0 {name=l31 lab=vbn}
C {devices/lab_pin.sym} 1100 160 0 0 {name=l32 lab=vdd}
T {25 uA, one 128th of the follower sink} 1140 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=MPB L=0.35 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 290 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} -20 320 0 0 {name=l34 lab=vbp}
C {devices/lab_pin.sym} 20 350 0 0 {name=l35 lab=vbp}
C {devices/lab_pin.sym} 20 320 0 0 {name=l36 lab=vdd}
T {2 of the load's 56 fingers, 0.7 mA in the core} 60 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 320 0 0 {name=MLSB L=0.35 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 290 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 340 320 0 0 {name=l38 lab=vbls}
C {devices/lab_pin.sym} 380 350 0 0 {name=l39 lab=vbls}
C {devices/lab_pin.sym} 380 320 0 0 {name=l40 lab=vdd}
T {1/40 of the level-shift source, 6 uA/um so vbls keeps 0.3 V at ss_n40C_1v62} 420 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 320 0 0 {name=MNB L=0.5 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 290 0 0 {name=l41 lab=vbn}
C {devices/lab_pin.sym} 700 320 0 0 {name=l42 lab=vbn}
C {devices/lab_pin.sym} 740 350 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 740 320 0 0 {name=l44 lab=vss}
T {one finger of the sink's 128} 780 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1080 320 0 0 {name=RC W=1.41 L=51 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 290 0 0 {name=l45 lab=vbc}
C {devices/lab_pin.sym} 1080 350 0 0 {name=l46 lab=cd}
C {devices/lab_pin.sym} 1060 320 0 0 {name=l47 lab=vss}
T {12 kOhm puts nc 0.3 V above vss} 1140 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MC L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 450 0 0 {name=l48 lab=cd}
C {devices/lab_pin.sym} -20 480 0 0 {name=l49 lab=cd}
C {devices/lab_pin.sym} 20 510 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 20 480 0 0 {name=l51 lab=vss}
T {M2's finger and density} 60 515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 480 0 0 {name=MN4 L=4 W=24 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 450 0 0 {name=l52 lab=n4}
C {devices/lab_pin.sym} 340 480 0 0 {name=l53 lab=iref}
C {devices/lab_pin.sym} 380 510 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 380 480 0 0 {name=l55 lab=vss}
T {idac copy, matched to MR} 420 515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 480 0 0 {name=MN4C L=2 W=48 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 450 0 0 {name=l56 lab=idac}
C {devices/lab_pin.sym} 700 480 0 0 {name=l57 lab=vcnt}
C {devices/lab_pin.sym} 740 510 0 0 {name=l58 lab=n4}
C {devices/lab_pin.sym} 740 480 0 0 {name=l59 lab=vss}
T {cascode, off outside test mode} 780 515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 480 0 0 {name=MN5 L=4 W=24 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1100 450 0 0 {name=l60 lab=n5}
C {devices/lab_pin.sym} 1060 480 0 0 {name=l61 lab=iref}
C {devices/lab_pin.sym} 1100 510 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 1100 480 0 0 {name=l63 lab=vss}
T {feeds the injection diode} 1140 515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=MN5C L=2 W=48 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 610 0 0 {name=l64 lab=pinj}
C {devices/lab_pin.sym} -20 640 0 0 {name=l65 lab=vcnt}
C {devices/lab_pin.sym} 20 670 0 0 {name=l66 lab=n5}
C {devices/lab_pin.sym} 20 640 0 0 {name=l67 lab=vss}
T {cascode, off outside test mode} 60 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 640 0 0 {name=MHD L=2 W=128 nf=64 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 610 0 0 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 340 640 0 0 {name=l69 lab=pinj}
C {devices/lab_pin.sym} 380 670 0 0 {name=l70 lab=pinj}
C {devices/lab_pin.sym} 380 640 0 0 {name=l71 lab=vdd}
T {64 units of u_I/16} 420 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 640 0 0 {name=MHI L=2 W=112 nf=56 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 610 0 0 {name=l72 lab=vdd}
C {devices/lab_pin.sym} 700 640 0 0 {name=l73 lab=pinj}
C {devices/lab_pin.sym} 740 670 0 0 {name=l74 lab=ihi}
C {devices/lab_pin.sym} 740 640 0 0 {name=l75 lab=vdd}
T {56 units, 3.5 u_I for the replica at the core's scale} 780 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 640 0 0 {name=MLO L=2 W=368 nf=184 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1100 610 0 0 {name=l76 lab=vdd}
C {devices/lab_pin.sym} 1060 640 0 0 {name=l77 lab=pinj}
C {devices/lab_pin.sym} 1100 670 0 0 {name=l78 lab=ilo}
C {devices/lab_pin.sym} 1100 640 0 0 {name=l79 lab=vdd}
T {184 units, 11.5 u_I} 1140 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MIP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 770 0 0 {name=l80 lab=vdd}
C {devices/lab_pin.sym} -20 800 0 0 {name=l81 lab=test_en}
C {devices/lab_pin.sym} 20 830 0 0 {name=l82 lab=test_en_b}
C {devices/lab_pin.sym} 20 800 0 0 {name=l83 lab=vdd}
T {inverter} 60 835 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 800 0 0 {name=MIN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 770 0 0 {name=l84 lab=test_en_b}
C {devices/lab_pin.sym} 340 800 0 0 {name=l85 lab=test_en}
C {devices/lab_pin.sym} 380 830 0 0 {name=l86 lab=vss}
C {devices/lab_pin.sym} 380 800 0 0 {name=l87 lab=vss}
T {inverter} 420 835 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 800 0 0 {name=MTN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 770 0 0 {name=l88 lab=iref}
C {devices/lab_pin.sym} 700 800 0 0 {name=l89 lab=test_en}
C {devices/lab_pin.sym} 740 830 0 0 {name=l90 lab=vcnt}
C {devices/lab_pin.sym} 740 800 0 0 {name=l91 lab=vss}
T {transmission gate} 780 835 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 800 0 0 {name=MTP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1100 770 0 0 {name=l92 lab=iref}
C {devices/lab_pin.sym} 1060 800 0 0 {name=l93 lab=test_en_b}
C {devices/lab_pin.sym} 1100 830 0 0 {name=l94 lab=vcnt}
C {devices/lab_pin.sym} 1100 800 0 0 {name=l95 lab=vdd}
T {transmission gate} 1140 835 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=MTD L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 930 0 0 {name=l96 lab=vcnt}
C {devices/lab_pin.sym} -20 960 0 0 {name=l97 lab=test_en_b}
C {devices/lab_pin.sym} 20 990 0 0 {name=l98 lab=vss}
C {devices/lab_pin.sym} 20 960 0 0 {name=l99 lab=vss}
T {holds the cascodes off} 60 995 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 960 0 0 {name=MPU L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 930 0 0 {name=l100 lab=vdd}
C {devices/lab_pin.sym} 340 960 0 0 {name=l101 lab=test_en}
C {devices/lab_pin.sym} 380 990 0 0 {name=l102 lab=pinj}
C {devices/lab_pin.sym} 380 960 0 0 {name=l103 lab=vdd}
T {holds the injection sources off} 420 995 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 960 0 0 {name=CBP W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 720 930 0 0 {name=l104 lab=vdd}
C {devices/lab_pin.sym} 720 990 0 0 {name=l105 lab=vbp}
T {0.8 pF} 780 995 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 960 0 0 {name=CBLS W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1080 930 0 0 {name=l106 lab=vdd}
C {devices/lab_pin.sym} 1080 990 0 0 {name=l107 lab=vbls}
T {0.8 pF} 1140 995 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1120 0 0 {name=CBN W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1090 0 0 {name=l108 lab=vbn}
C {devices/lab_pin.sym} 0 1150 0 0 {name=l109 lab=vss}
T {0.8 pF} 60 1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 1120 0 0 {name=CBC W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 360 1090 0 0 {name=l110 lab=vbc}
C {devices/lab_pin.sym} 360 1150 0 0 {name=l111 lab=vss}
T {0.8 pF} 420 1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -200 0 0 {name=MN1C L=2 W=48 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 -230 0 0 {name=lc11 lab=pm}
C {devices/lab_pin.sym} 700 -200 0 0 {name=lc12 lab=iref}
C {devices/lab_pin.sym} 740 -170 0 0 {name=lc13 lab=n1c}
C {devices/lab_pin.sym} 740 -200 0 0 {name=lc14 lab=vss}
T {cascode like MRC, 25 uA at every corner} 780 -165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -200 0 0 {name=MN2C L=2 W=48 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1100 -230 0 0 {name=lc21 lab=vbls}
C {devices/lab_pin.sym} 1060 -200 0 0 {name=lc22 lab=iref}
C {devices/lab_pin.sym} 1100 -170 0 0 {name=lc23 lab=n2c}
C {devices/lab_pin.sym} 1100 -200 0 0 {name=lc24 lab=vss}
T {cascode like MRC, needs 0.2 V at vbls} 1140 -165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MN3C L=2 W=48 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -230 0 0 {name=lc31 lab=vbp}
C {devices/lab_pin.sym} -20 -200 0 0 {name=lc32 lab=iref}
C {devices/lab_pin.sym} 20 -170 0 0 {name=lc33 lab=n3c}
C {devices/lab_pin.sym} 20 -200 0 0 {name=lc34 lab=vss}
T {cascode like MRC} 60 -165 0 0 0.2 0.2 {}
