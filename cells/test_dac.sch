v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=idac}
C {devices/ipin.sym} -400 20 0 0 {name=p2 lab=code[3:0]}
C {devices/ipin.sym} -400 40 0 0 {name=p3 lab=test_en}
C {devices/iopin.sym} -400 60 0 0 {name=p4 lab=iout}
C {devices/iopin.sym} -400 80 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 100 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MSR L=5 W=40 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=xr}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vbp}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {W L = 50 um2 for a unit sigma near 0.5%, W/L = 2 keeps V_sd near 0.2 V} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MCR L=0.5 W=80 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 170 0 0 {name=l5 lab=xr}
C {devices/lab_pin.sym} 20 230 0 0 {name=l6 lab=idac}
C {devices/lab_pin.sym} -20 200 0 0 {name=l7 lab=vbp}
C {devices/lab_pin.sym} 20 200 0 0 {name=l8 lab=vdd}
T {Self-cascode on vbp, short L so its V_sg sits about 0.2 V below the source device} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MF L=0.15 W=120 nf=12 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 370 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 20 430 0 0 {name=l10 lab=vbp}
C {devices/lab_pin.sym} -20 400 0 0 {name=l11 lab=idac}
C {devices/lab_pin.sym} 20 400 0 0 {name=l12 lab=vbp}
T {Follower lifts idac above vbp for the bias-tree sink. Own p-well with body on source, wide and short for weak inversion, so idac sits near the iref pin and the idac copy's cascode sees its master's drain voltage. Code errors at tt fell from 1.4% to 0.7% (dac bench, schematic)} 60 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MFS L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 570 0 0 {name=l13 lab=vbp}
C {devices/lab_pin.sym} 20 630 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} -20 600 0 0 {name=l15 lab=test_en}
C {devices/lab_pin.sym} 20 600 0 0 {name=l16 lab=vss}
T {Long L limits the follower current, off when test_en is low} 60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MPU L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 770 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 20 830 0 0 {name=l18 lab=vbp}
C {devices/lab_pin.sym} -20 800 0 0 {name=l19 lab=test_en}
C {devices/lab_pin.sym} 20 800 0 0 {name=l20 lab=vdd}
T {Parks vbp at vdd so every unit is off outside test mode} 60 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1000 0 0 {name=CC model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 970 0 0 {name=l21 lab=idac}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l22 lab=vss}
T {Dominant pole at idac, the vbp gates form the second pole} 60 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPT L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 420 30 0 0 {name=l24 lab=test_enb}
C {devices/lab_pin.sym} 380 0 0 0 {name=l25 lab=test_en}
C {devices/lab_pin.sym} 420 0 0 0 {name=l26 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MNT L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 170 0 0 {name=l27 lab=test_enb}
C {devices/lab_pin.sym} 420 230 0 0 {name=l28 lab=vss}
C {devices/lab_pin.sym} 380 200 0 0 {name=l29 lab=test_en}
C {devices/lab_pin.sym} 420 200 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MK1 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 370 0 0 {name=l31 lab=kick}
C {devices/lab_pin.sym} 420 430 0 0 {name=l32 lab=vss}
C {devices/lab_pin.sym} 380 400 0 0 {name=l33 lab=idac}
C {devices/lab_pin.sym} 420 400 0 0 {name=l34 lab=vss}
T {Senses a starved idac node, holds kick low once idac is above about 0.5 V} 460 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MK2 L=4 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 570 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 420 630 0 0 {name=l36 lab=kick}
C {devices/lab_pin.sym} 380 600 0 0 {name=l37 lab=test_enb}
C {devices/lab_pin.sym} 420 600 0 0 {name=l38 lab=vdd}
T {Weak load, MK1 must win with idac at 0.8 V} 460 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MK4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 770 0 0 {name=l39 lab=kick}
C {devices/lab_pin.sym} 420 830 0 0 {name=l40 lab=vss}
C {devices/lab_pin.sym} 380 800 0 0 {name=l41 lab=test_enb}
C {devices/lab_pin.sym} 420 800 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MZ L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l43 lab=idac}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l44 lab=vss}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l45 lab=test_enb}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l46 lab=vss}
T {Parks idac low when idle so the slew assist fires when test_en rises} 460 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=MK3 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 970 0 0 {name=l47 lab=vbp}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l48 lab=vss}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l49 lab=kick}
C {devices/lab_pin.sym} 420 1000 0 0 {name=l50 lab=vss}
T {Pulls vbp down from vdd after test_en rises, because the follower sink alone needs microseconds} 460 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MS0 L=5 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 820 30 0 0 {name=l52 lab=x0}
C {devices/lab_pin.sym} 780 0 0 0 {name=l53 lab=vbp}
C {devices/lab_pin.sym} 820 0 0 0 {name=l54 lab=vdd}
T {1 unit source for bit 0} 860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MC0 L=0.5 W=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 170 0 0 {name=l55 lab=x0}
C {devices/lab_pin.sym} 820 230 0 0 {name=l56 lab=y0}
C {devices/lab_pin.sym} 780 200 0 0 {name=l57 lab=vbp}
C {devices/lab_pin.sym} 820 200 0 0 {name=l58 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MO0 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 370 0 0 {name=l59 lab=y0}
C {devices/lab_pin.sym} 820 430 0 0 {name=l60 lab=dac_out}
C {devices/lab_pin.sym} 780 400 0 0 {name=l61 lab=codeb[0]}
C {devices/lab_pin.sym} 820 400 0 0 {name=l62 lab=vdd}
T {W = 2 um passes 6.25 uA with the cascode still saturated at ss_n40C_1v62. Body on vdd so the idle pull-up never forward biases a drain. L 0.35 um keeps idle leakage under 0.1 uA at ff_125C_1v98. L 0.35 um keeps idle leakage under 0.1 uA at ff_125C_1v98. L 0.35 um keeps idle leakage under 0.1 uA at ff_125C_1v98. L 0.35 um keeps idle leakage under 0.1 uA at ff_125C_1v98} 860 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MD0 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 570 0 0 {name=l63 lab=y0}
C {devices/lab_pin.sym} 820 630 0 0 {name=l64 lab=vss}
C {devices/lab_pin.sym} 780 600 0 0 {name=l65 lab=codebuf[0]}
C {devices/lab_pin.sym} 820 600 0 0 {name=l66 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MS1 L=5 W=20 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l68 lab=x1}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l69 lab=vbp}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l70 lab=vdd}
T {2 unit sources for bit 1} 1660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 200 0 0 {name=MC1 L=0.5 W=40 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l71 lab=x1}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l72 lab=y1}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l73 lab=vbp}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l74 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 400 0 0 {name=MO1 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 370 0 0 {name=l75 lab=y1}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l76 lab=dac_out}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l77 lab=codeb[1]}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l78 lab=vdd}
T {W = 4 um passes 12.5 uA with the cascode still saturated at ss_n40C_1v62. Body on vdd so the idle pull-up never forward biases a drain. L 0.35 um keeps idle leakage under 0.1 uA at ff_125C_1v98. L 0.35 um keeps idle leakage under 0.1 uA at ff_125C_1v98. L 0.35 um keeps idle leakage under 0.1 uA at ff_125C_1v98. L 0.35 um keeps idle leakage under 0.1 uA at ff_125C_1v98} 1660 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=MD1 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l79 lab=y1}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l80 lab=vss}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l81 lab=codebuf[1]}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l82 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MS2 L=5 W=40 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l84 lab=x2}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l85 lab=vbp}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l86 lab=vdd}
T {4 unit sources for bit 2} 2460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 200 0 0 {name=MC2 L=0.5 W=80 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 170 0 0 {name=l87 lab=x2}
C {devices/lab_pin.sym} 2420 230 0 0 {name=l88 lab=y2}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l89 lab=vbp}
C {devices/lab_pin.sym} 2420 200 0 0 {name=l90 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 400 0 0 {name=MO2 L=0.35 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 370 0 0 {name=l91 lab=y2}
C {devices/lab_pin.sym} 2420 430 0 0 {name=l92 lab=dac_out}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l93 lab=codeb[2]}
C {devices/lab_pin.sym} 2420 400 0 0 {name=l94 lab=vdd}
T {W = 8 um passes 25 uA with the cascode still saturated at ss_n40C_1v62. Body on vdd so the idle pull-up never forward biases a drain. L 0.35 um keeps idle leakage under 0.1 uA at ff_125C_1v98. L 0.35 um keeps idle leakage under 0.1 uA at ff_125C_1v98. L 0.35 um keeps idle leakage under 0.1 uA at ff_125C_1v98. L 0.35 um keeps idle leakage under 0.1 uA at ff_125C_1v98} 2460 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 600 0 0 {name=MD2 L=0.35 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 570 0 0 {name=l95 lab=y2}
C {devices/lab_pin.sym} 2420 630 0 0 {name=l96 lab=vss}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l97 lab=codebuf[2]}
C {devices/lab_pin.sym} 2420 600 0 0 {name=l98 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3200 0 0 0 {name=MS3 L=5 W=80 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3220 -30 0 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 3220 30 0 0 {name=l100 lab=x3}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l101 lab=vbp}
C {devices/lab_pin.sym} 3220 0 0 0 {name=l102 lab=vdd}
T {8 unit sources for bit 3} 3260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 200 0 0 {name=MC3 L=0.5 W=160 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3220 170 0 0 {name=l103 lab=x3}
C {devices/lab_pin.sym} 3220 230 0 0 {name=l104 lab=y3}
C {devices/lab_pin.sym} 3180 200 0 0 {name=l105 lab=vbp}
C {devices/lab_pin.sym} 3220 200 0 0 {name=l106 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3200 400 0 0 {name=MO3 L=0.35 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3220 370 0 0 {name=l107 lab=y3}
C {devices/lab_pin.sym} 3220 430 0 0 {name=l108 lab=dac_out}
C {devices/lab_pin.sym} 3180 400 0 0 {name=l109 lab=codeb[3]}
C {devices/lab_pin.sym} 3220 400 0 0 {name=l110 lab=vdd}
T {W = 16 um passes 50 uA with the cascode still saturated at ss_n40C_1v62. Body on vdd so the idle pull-up never forward biases a drain. L 0.35 um keeps idle leakage under 0.1 uA at ff_125C_1v98. L 0.35 um keeps idle leakage under 0.1 uA at ff_125C_1v98. L 0.35 um keeps idle leakage under 0.1 uA at ff_125C_1v98. L 0.35 um keeps idle leakage under 0.1 uA at ff_125C_1v98} 3260 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 600 0 0 {name=MD3 L=0.35 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3220 570 0 0 {name=l111 lab=y3}
C {devices/lab_pin.sym} 3220 630 0 0 {name=l112 lab=vss}
C {devices/lab_pin.sym} 3180 600 0 0 {name=l113 lab=codebuf[3]}
C {devices/lab_pin.sym} 3220 600 0 0 {name=l114 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4000 0 0 0 {name=MPA[3:0] L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4020 -30 0 0 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 4020 30 0 0 {name=l116 lab=codeb[3:0]}
C {devices/lab_pin.sym} 3980 0 0 0 {name=l117 lab=code[3:0]}
C {devices/lab_pin.sym} 4020 0 0 0 {name=l118 lab=vdd}
T {Local inverters for the steering gates} 4060 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 200 0 0 {name=MNA[3:0] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4020 170 0 0 {name=l119 lab=codeb[3:0]}
C {devices/lab_pin.sym} 4020 230 0 0 {name=l120 lab=vss}
C {devices/lab_pin.sym} 3980 200 0 0 {name=l121 lab=code[3:0]}
C {devices/lab_pin.sym} 4020 200 0 0 {name=l122 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4000 400 0 0 {name=MPB[3:0] L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4020 370 0 0 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 4020 430 0 0 {name=l124 lab=codebuf[3:0]}
C {devices/lab_pin.sym} 3980 400 0 0 {name=l125 lab=codeb[3:0]}
C {devices/lab_pin.sym} 4020 400 0 0 {name=l126 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4000 600 0 0 {name=MNB[3:0] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4020 570 0 0 {name=l127 lab=codebuf[3:0]}
C {devices/lab_pin.sym} 4020 630 0 0 {name=l128 lab=vss}
C {devices/lab_pin.sym} 3980 600 0 0 {name=l129 lab=codeb[3:0]}
C {devices/lab_pin.sym} 4020 600 0 0 {name=l130 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4800 0 0 0 {name=MSW L=0.15 W=36 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4820 -30 0 0 {name=l131 lab=dac_out}
C {devices/lab_pin.sym} 4820 30 0 0 {name=l132 lab=iout}
C {devices/lab_pin.sym} 4780 0 0 0 {name=l133 lab=test_en}
C {devices/lab_pin.sym} 4820 0 0 0 {name=l134 lab=iout}
T {Isolated p-well, body on source. V_gs is only 0.82 V at ss_n40C_1v62, so W = 36 um keeps the drop at code 15 near 28 mV there (dac bench, schematic), where 18 um saturated with 107 mV} 4860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 200 0 0 {name=MPO L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4820 170 0 0 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 4820 230 0 0 {name=l136 lab=dac_out}
C {devices/lab_pin.sym} 4780 200 0 0 {name=l137 lab=test_en}
C {devices/lab_pin.sym} 4820 200 0 0 {name=l138 lab=vdd}
T {Holds dac_out at vdd when idle so the switch drain junction stays reverse biased. Long L limits its leakage in test mode} 4860 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5200 0 0 0 {name=MSD L=5 W=230 nf=23 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5220 -30 0 0 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 5220 30 0 0 {name=l140 lab=vdd}
C {devices/lab_pin.sym} 5180 0 0 0 {name=l141 lab=vdd}
C {devices/lab_pin.sym} 5220 0 0 0 {name=l142 lab=vdd}
T {Dummy unit sources of the array's ring and its one inner spare, every terminal on vdd as drawn} 5260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5200 200 0 0 {name=MCD L=0.5 W=460 nf=23 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5220 170 0 0 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 5220 230 0 0 {name=l144 lab=vdd}
C {devices/lab_pin.sym} 5180 200 0 0 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 5220 200 0 0 {name=l146 lab=vdd}
T {Dummy cascodes beside the dummy unit sources, every terminal on vdd as drawn} 5260 180 0 0 0.2 0.2 {}
