v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=iin}
C {devices/opin.sym} -400 20 0 0 {name=p2 lab=vc}
C {devices/ipin.sym} -400 40 0 0 {name=p3 lab=vbp}
C {devices/ipin.sym} -400 60 0 0 {name=p4 lab=vbc}
C {devices/ipin.sym} -400 80 0 0 {name=p5 lab=vbn}
C {devices/ipin.sym} -400 100 0 0 {name=p6 lab=vbls}
C {devices/ipin.sym} -400 120 0 0 {name=p7 lab=vgl}
C {devices/ipin.sym} -400 140 0 0 {name=p8 lab=test_en}
C {devices/iopin.sym} -400 160 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -400 180 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=240 nf=48 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=nc}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=iin}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {the core's input device} 60 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=M2 L=0.15 W=64 nf=16 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 -30 0 0 {name=l5 lab=vc}
C {devices/lab_pin.sym} 340 0 0 0 {name=l6 lab=vbcr}
C {devices/lab_pin.sym} 380 30 0 0 {name=l7 lab=nc}
C {devices/lab_pin.sym} 380 0 0 0 {name=l8 lab=vss}
T {the core's cascode} 420 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=MP L=0.35 W=280 nf=56 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l9 lab=vc}
C {devices/lab_pin.sym} 700 0 0 0 {name=l10 lab=vbpr}
C {devices/lab_pin.sym} 740 30 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 740 0 0 0 {name=l12 lab=vdd}
T {the core's load} 780 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=MF L=0.15 W=320 nf=64 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l13 lab=fd}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l14 lab=vc}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l15 lab=fs}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l16 lab=fs}
T {the core's follower, own p-well} 1140 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MN L=0.5 W=640 nf=128 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 130 0 0 {name=l17 lab=fn}
C {devices/lab_pin.sym} -20 160 0 0 {name=l18 lab=vbn}
C {devices/lab_pin.sym} 20 190 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 20 160 0 0 {name=l20 lab=vss}
T {the core's sink, its gate always on vbn, since switching 2.8 pF onto vbn starved the core's sink for 100 ns} 60 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 160 0 0 {name=MLS L=0.35 W=160 nf=40 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 130 0 0 {name=l21 lab=out}
C {devices/lab_pin.sym} 340 160 0 0 {name=l22 lab=vblsr}
C {devices/lab_pin.sym} 380 190 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 380 160 0 0 {name=l24 lab=vdd}
T {the core's level-shift source} 420 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 160 0 0 {name=MCL L=0.15 W=32 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 130 0 0 {name=l25 lab=iin}
C {devices/lab_pin.sym} 700 160 0 0 {name=l26 lab=iin}
C {devices/lab_pin.sym} 740 190 0 0 {name=l27 lab=out}
C {devices/lab_pin.sym} 740 160 0 0 {name=l28 lab=out}
T {the core's clamp, own p-well} 780 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 160 0 0 {name=MB L=0.5 W=96 nf=32 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1100 130 0 0 {name=l29 lab=iin}
C {devices/lab_pin.sym} 1060 160 0 0 {name=l30 lab=vgl}
C {devices/lab_pin.sym} 1100 190 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1100 160 0 0 {name=l32 lab=vss}
T {the core's input sink on vgl, so the gain loop's onset takes the same current from both inputs} 1140 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=MSET L=0.35 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 290 0 0 {name=l33 lab=out}
C {devices/lab_pin.sym} -20 320 0 0 {name=l34 lab=vbpr}
C {devices/lab_pin.sym} 20 350 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 20 320 0 0 {name=l36 lab=vdd}
T {the gain loop's 10 uA sense current into the core's out, which lowers the core's vc by 0.12 unit without this copy} 60 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 320 0 0 {name=MSN L=0.15 W=400 nf=80 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 290 0 0 {name=l37 lab=fs}
C {devices/lab_pin.sym} 340 320 0 0 {name=l38 lab=test_en}
C {devices/lab_pin.sym} 380 350 0 0 {name=l39 lab=fn}
C {devices/lab_pin.sym} 380 320 0 0 {name=l40 lab=vss}
T {opens the sink outside test mode, 30 mV at ss_n40C_1v62} 420 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 320 0 0 {name=MSF L=0.35 W=1600 nf=320 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 290 0 0 {name=l41 lab=fd}
C {devices/lab_pin.sym} 700 320 0 0 {name=l42 lab=test_en_b}
C {devices/lab_pin.sym} 740 350 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 740 320 0 0 {name=l44 lab=vdd}
T {opens the follower outside test mode, 0.02 unit of threshold shift, 0.35 um long against leakage} 780 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 320 0 0 {name=MIP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1100 290 0 0 {name=l45 lab=test_en_b}
C {devices/lab_pin.sym} 1060 320 0 0 {name=l46 lab=test_en}
C {devices/lab_pin.sym} 1100 350 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1100 320 0 0 {name=l48 lab=vdd}
T {inverter} 1140 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MIN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 450 0 0 {name=l49 lab=test_en_b}
C {devices/lab_pin.sym} -20 480 0 0 {name=l50 lab=test_en}
C {devices/lab_pin.sym} 20 510 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 20 480 0 0 {name=l52 lab=vss}
T {inverter} 60 515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 480 0 0 {name=MTN_vbp L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 450 0 0 {name=l53 lab=vbp}
C {devices/lab_pin.sym} 340 480 0 0 {name=l54 lab=test_en}
C {devices/lab_pin.sym} 380 510 0 0 {name=l55 lab=vbpr}
C {devices/lab_pin.sym} 380 480 0 0 {name=l56 lab=vss}
T {passes vbp in test mode} 420 515 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 480 0 0 {name=MTP_vbp L=0.35 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 450 0 0 {name=l57 lab=vbpr}
C {devices/lab_pin.sym} 700 480 0 0 {name=l58 lab=test_en_b}
C {devices/lab_pin.sym} 740 510 0 0 {name=l59 lab=vbp}
C {devices/lab_pin.sym} 740 480 0 0 {name=l60 lab=vdd}
T {0.35 um long, since 0.15 um leaks 50 nA from the supply at ff_125C_1v98} 780 515 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 480 0 0 {name=MOFF_vbp L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1100 450 0 0 {name=l61 lab=vbpr}
C {devices/lab_pin.sym} 1060 480 0 0 {name=l62 lab=test_en}
C {devices/lab_pin.sym} 1100 510 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1100 480 0 0 {name=l64 lab=vdd}
T {holds the load off} 1140 515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=MTN_vbls L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 610 0 0 {name=l65 lab=vbls}
C {devices/lab_pin.sym} -20 640 0 0 {name=l66 lab=test_en}
C {devices/lab_pin.sym} 20 670 0 0 {name=l67 lab=vblsr}
C {devices/lab_pin.sym} 20 640 0 0 {name=l68 lab=vss}
T {passes vbls in test mode} 60 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 640 0 0 {name=MTP_vbls L=0.35 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 610 0 0 {name=l69 lab=vblsr}
C {devices/lab_pin.sym} 340 640 0 0 {name=l70 lab=test_en_b}
C {devices/lab_pin.sym} 380 670 0 0 {name=l71 lab=vbls}
C {devices/lab_pin.sym} 380 640 0 0 {name=l72 lab=vdd}
T {0.35 um long, as MTP_vbp} 420 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 640 0 0 {name=MOFF_vbls L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 610 0 0 {name=l73 lab=vblsr}
C {devices/lab_pin.sym} 700 640 0 0 {name=l74 lab=test_en}
C {devices/lab_pin.sym} 740 670 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 740 640 0 0 {name=l76 lab=vdd}
T {holds the level shift off} 780 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 640 0 0 {name=MTN_vbc L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1100 610 0 0 {name=l77 lab=vbc}
C {devices/lab_pin.sym} 1060 640 0 0 {name=l78 lab=test_en}
C {devices/lab_pin.sym} 1100 670 0 0 {name=l79 lab=vbcr}
C {devices/lab_pin.sym} 1100 640 0 0 {name=l80 lab=vss}
T {passes vbc in test mode} 1140 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MTP_vbc L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 770 0 0 {name=l81 lab=vbcr}
C {devices/lab_pin.sym} -20 800 0 0 {name=l82 lab=test_en_b}
C {devices/lab_pin.sym} 20 830 0 0 {name=l83 lab=vbc}
C {devices/lab_pin.sym} 20 800 0 0 {name=l84 lab=vdd}
T {passes vbc in test mode} 60 835 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 800 0 0 {name=MOFF_vbc L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 770 0 0 {name=l85 lab=vbcr}
C {devices/lab_pin.sym} 340 800 0 0 {name=l86 lab=test_en_b}
C {devices/lab_pin.sym} 380 830 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 380 800 0 0 {name=l88 lab=vss}
T {holds the cascode off} 420 835 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 800 0 0 {name=MOFF_iin L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 770 0 0 {name=l89 lab=iin}
C {devices/lab_pin.sym} 700 800 0 0 {name=l90 lab=test_en_b}
C {devices/lab_pin.sym} 740 830 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 740 800 0 0 {name=l92 lab=vss}
T {grounds the input while disabled} 780 835 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1080 800 0 0 {name=RL W=1.41 L=4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 770 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 1080 830 0 0 {name=l94 lab=vc}
C {devices/lab_pin.sym} 1060 800 0 0 {name=l95 lab=vss}
T {the core's RL} 1140 835 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 960 0 0 {name=RLS W=5.73 L=1.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 930 0 0 {name=l96 lab=out}
C {devices/lab_pin.sym} 0 990 0 0 {name=l97 lab=fs}
C {devices/lab_pin.sym} -20 960 0 0 {name=l98 lab=vss}
T {the core's RLS} 60 995 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 360 960 0 0 {name=RF W=1.41 L=8.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 930 0 0 {name=l99 lab=iin}
C {devices/lab_pin.sym} 360 990 0 0 {name=l100 lab=out}
C {devices/lab_pin.sym} 340 960 0 0 {name=l101 lab=vss}
T {the core's RF} 420 995 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 960 0 0 {name=CIN W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 720 930 0 0 {name=l102 lab=iin}
C {devices/lab_pin.sym} 720 990 0 0 {name=l103 lab=vss}
T {stands in for the photodiode, so the loop has the core's dominant pole} 780 995 0 0 0.2 0.2 {}
T {The amplifier is the core at its own scale and drawn like it, so the kit's size-dependent corner shifts and the wiring match. The 1/8-scale replica spread the thresholds by 0.35 to 0.44 unit sigma.} -400 1160 0 0 0.2 0.2 {}
