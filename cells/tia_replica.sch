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
C {devices/ipin.sym} -400 120 0 0 {name=p7 lab=test_en}
C {devices/iopin.sym} -400 140 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -400 160 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=30 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=nc}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=iin}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {6 of the core's 48 fingers, one instance a finger as drawn} 60 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=M2 L=0.15 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 -30 0 0 {name=l5 lab=vc}
C {devices/lab_pin.sym} 340 0 0 0 {name=l6 lab=vbcr}
C {devices/lab_pin.sym} 380 30 0 0 {name=l7 lab=nc}
C {devices/lab_pin.sym} 380 0 0 0 {name=l8 lab=vss}
T {2 of 16 fingers, one instance a finger} 420 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=MP L=0.35 W=35 nf=7 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 700 0 0 0 {name=l10 lab=vbpr}
C {devices/lab_pin.sym} 740 30 0 0 {name=l11 lab=vc}
C {devices/lab_pin.sym} 740 0 0 0 {name=l12 lab=vdd}
T {7 of 56 fingers, one instance a finger} 780 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=MF L=0.15 W=40 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l13 lab=fd}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l14 lab=vc}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l15 lab=fs}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l16 lab=fs}
T {8 of 64 fingers, own p-well, one instance a finger} 1140 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MN L=0.5 W=80 nf=16 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 130 0 0 {name=l17 lab=fs}
C {devices/lab_pin.sym} -20 160 0 0 {name=l18 lab=vbnr}
C {devices/lab_pin.sym} 20 190 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 20 160 0 0 {name=l20 lab=vss}
T {16 of 128 fingers, one instance a finger} 60 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 160 0 0 {name=MLS L=0.35 W=20 nf=5 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 130 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 340 160 0 0 {name=l22 lab=vblsr}
C {devices/lab_pin.sym} 380 190 0 0 {name=l23 lab=out}
C {devices/lab_pin.sym} 380 160 0 0 {name=l24 lab=vdd}
T {5 of the core's 40 fingers, one instance a finger} 420 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 160 0 0 {name=RL0 W=1.41 L=4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 130 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 720 190 0 0 {name=l26 lab=rl_1}
C {devices/lab_pin.sym} 700 160 0 0 {name=l27 lab=vss}
T {8 core RL units in series} 780 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1080 160 0 0 {name=RL1 W=1.41 L=4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 130 0 0 {name=l28 lab=rl_1}
C {devices/lab_pin.sym} 1080 190 0 0 {name=l29 lab=rl_2}
C {devices/lab_pin.sym} 1060 160 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 320 0 0 {name=RL2 W=1.41 L=4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 290 0 0 {name=l31 lab=rl_2}
C {devices/lab_pin.sym} 0 350 0 0 {name=l32 lab=rl_3}
C {devices/lab_pin.sym} -20 320 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 360 320 0 0 {name=RL3 W=1.41 L=4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 290 0 0 {name=l34 lab=rl_3}
C {devices/lab_pin.sym} 360 350 0 0 {name=l35 lab=rl_4}
C {devices/lab_pin.sym} 340 320 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 320 0 0 {name=RL4 W=1.41 L=4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 290 0 0 {name=l37 lab=rl_4}
C {devices/lab_pin.sym} 720 350 0 0 {name=l38 lab=rl_5}
C {devices/lab_pin.sym} 700 320 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1080 320 0 0 {name=RL5 W=1.41 L=4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 290 0 0 {name=l40 lab=rl_5}
C {devices/lab_pin.sym} 1080 350 0 0 {name=l41 lab=rl_6}
C {devices/lab_pin.sym} 1060 320 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 480 0 0 {name=RL6 W=1.41 L=4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 450 0 0 {name=l43 lab=rl_6}
C {devices/lab_pin.sym} 0 510 0 0 {name=l44 lab=rl_7}
C {devices/lab_pin.sym} -20 480 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 360 480 0 0 {name=RL7 W=1.41 L=4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 450 0 0 {name=l46 lab=rl_7}
C {devices/lab_pin.sym} 360 510 0 0 {name=l47 lab=vc}
C {devices/lab_pin.sym} 340 480 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 480 0 0 {name=RLS0 W=5.73 L=1.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 450 0 0 {name=l49 lab=out}
C {devices/lab_pin.sym} 720 510 0 0 {name=l50 lab=rls_1}
C {devices/lab_pin.sym} 700 480 0 0 {name=l51 lab=vss}
T {8 core RLS units in series} 780 515 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1080 480 0 0 {name=RLS1 W=5.73 L=1.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 450 0 0 {name=l52 lab=rls_1}
C {devices/lab_pin.sym} 1080 510 0 0 {name=l53 lab=rls_2}
C {devices/lab_pin.sym} 1060 480 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 640 0 0 {name=RLS2 W=5.73 L=1.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 610 0 0 {name=l55 lab=rls_2}
C {devices/lab_pin.sym} 0 670 0 0 {name=l56 lab=rls_3}
C {devices/lab_pin.sym} -20 640 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 360 640 0 0 {name=RLS3 W=5.73 L=1.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 610 0 0 {name=l58 lab=rls_3}
C {devices/lab_pin.sym} 360 670 0 0 {name=l59 lab=rls_4}
C {devices/lab_pin.sym} 340 640 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 640 0 0 {name=RLS4 W=5.73 L=1.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 610 0 0 {name=l61 lab=rls_4}
C {devices/lab_pin.sym} 720 670 0 0 {name=l62 lab=rls_5}
C {devices/lab_pin.sym} 700 640 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1080 640 0 0 {name=RLS5 W=5.73 L=1.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 610 0 0 {name=l64 lab=rls_5}
C {devices/lab_pin.sym} 1080 670 0 0 {name=l65 lab=rls_6}
C {devices/lab_pin.sym} 1060 640 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 800 0 0 {name=RLS6 W=5.73 L=1.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 770 0 0 {name=l67 lab=rls_6}
C {devices/lab_pin.sym} 0 830 0 0 {name=l68 lab=rls_7}
C {devices/lab_pin.sym} -20 800 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 360 800 0 0 {name=RLS7 W=5.73 L=1.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 770 0 0 {name=l70 lab=rls_7}
C {devices/lab_pin.sym} 360 830 0 0 {name=l71 lab=fs}
C {devices/lab_pin.sym} 340 800 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 800 0 0 {name=RF0 W=1.41 L=8.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 770 0 0 {name=l73 lab=iin}
C {devices/lab_pin.sym} 720 830 0 0 {name=l74 lab=rf_1}
C {devices/lab_pin.sym} 700 800 0 0 {name=l75 lab=vss}
T {8 core RF units in series} 780 835 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1080 800 0 0 {name=RF1 W=1.41 L=8.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 770 0 0 {name=l76 lab=rf_1}
C {devices/lab_pin.sym} 1080 830 0 0 {name=l77 lab=rf_2}
C {devices/lab_pin.sym} 1060 800 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 960 0 0 {name=RF2 W=1.41 L=8.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 930 0 0 {name=l79 lab=rf_2}
C {devices/lab_pin.sym} 0 990 0 0 {name=l80 lab=rf_3}
C {devices/lab_pin.sym} -20 960 0 0 {name=l81 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 360 960 0 0 {name=RF3 W=1.41 L=8.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 930 0 0 {name=l82 lab=rf_3}
C {devices/lab_pin.sym} 360 990 0 0 {name=l83 lab=rf_4}
C {devices/lab_pin.sym} 340 960 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 960 0 0 {name=RF4 W=1.41 L=8.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 930 0 0 {name=l85 lab=rf_4}
C {devices/lab_pin.sym} 720 990 0 0 {name=l86 lab=rf_5}
C {devices/lab_pin.sym} 700 960 0 0 {name=l87 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1080 960 0 0 {name=RF5 W=1.41 L=8.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 930 0 0 {name=l88 lab=rf_5}
C {devices/lab_pin.sym} 1080 990 0 0 {name=l89 lab=rf_6}
C {devices/lab_pin.sym} 1060 960 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 1120 0 0 {name=RF6 W=1.41 L=8.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1090 0 0 {name=l91 lab=rf_6}
C {devices/lab_pin.sym} 0 1150 0 0 {name=l92 lab=rf_7}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l93 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 360 1120 0 0 {name=RF7 W=1.41 L=8.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 1090 0 0 {name=l94 lab=rf_7}
C {devices/lab_pin.sym} 360 1150 0 0 {name=l95 lab=out}
C {devices/lab_pin.sym} 340 1120 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1120 0 0 {name=CC W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 720 1090 0 0 {name=l97 lab=vc}
C {devices/lab_pin.sym} 720 1150 0 0 {name=l98 lab=vss}
T {1.8 pF dominant pole, the replica has no photodiode at its input} 780 1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 1120 0 0 {name=CF W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1080 1090 0 0 {name=l99 lab=out}
C {devices/lab_pin.sym} 1080 1150 0 0 {name=l100 lab=iin}
T {50 fF lead across RF cancels the input pole} 1140 1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1280 0 0 {name=MIP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1250 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} -20 1280 0 0 {name=l102 lab=test_en}
C {devices/lab_pin.sym} 20 1310 0 0 {name=l103 lab=test_en_b}
C {devices/lab_pin.sym} 20 1280 0 0 {name=l104 lab=vdd}
T {inverter} 60 1315 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1280 0 0 {name=MIN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 1250 0 0 {name=l105 lab=test_en_b}
C {devices/lab_pin.sym} 340 1280 0 0 {name=l106 lab=test_en}
C {devices/lab_pin.sym} 380 1310 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 380 1280 0 0 {name=l108 lab=vss}
T {inverter} 420 1315 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1280 0 0 {name=MTN_vbp L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 1250 0 0 {name=l109 lab=vbp}
C {devices/lab_pin.sym} 700 1280 0 0 {name=l110 lab=test_en}
C {devices/lab_pin.sym} 740 1310 0 0 {name=l111 lab=vbpr}
C {devices/lab_pin.sym} 740 1280 0 0 {name=l112 lab=vss}
T {passes vbp in test mode} 780 1315 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1280 0 0 {name=MTP_vbp L=0.35 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1100 1250 0 0 {name=l113 lab=vbp}
C {devices/lab_pin.sym} 1060 1280 0 0 {name=l114 lab=test_en_b}
C {devices/lab_pin.sym} 1100 1310 0 0 {name=l115 lab=vbpr}
C {devices/lab_pin.sym} 1100 1280 0 0 {name=l116 lab=vdd}
T {0.35 um long, since 0.15 um leaks 50 nA from the supply at ff_125C_1v98} 1140 1315 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1440 0 0 {name=MOFF_vbp L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1410 0 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l118 lab=test_en}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l119 lab=vbpr}
C {devices/lab_pin.sym} 20 1440 0 0 {name=l120 lab=vdd}
T {holds the device off} 60 1475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1440 0 0 {name=MTN_vbls L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 1410 0 0 {name=l121 lab=vbls}
C {devices/lab_pin.sym} 340 1440 0 0 {name=l122 lab=test_en}
C {devices/lab_pin.sym} 380 1470 0 0 {name=l123 lab=vblsr}
C {devices/lab_pin.sym} 380 1440 0 0 {name=l124 lab=vss}
T {passes vbls in test mode} 420 1475 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1440 0 0 {name=MTP_vbls L=0.35 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 1410 0 0 {name=l125 lab=vbls}
C {devices/lab_pin.sym} 700 1440 0 0 {name=l126 lab=test_en_b}
C {devices/lab_pin.sym} 740 1470 0 0 {name=l127 lab=vblsr}
C {devices/lab_pin.sym} 740 1440 0 0 {name=l128 lab=vdd}
T {0.35 um long, as MTP_vbp} 780 1475 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1440 0 0 {name=MOFF_vbls L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1100 1410 0 0 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 1060 1440 0 0 {name=l130 lab=test_en}
C {devices/lab_pin.sym} 1100 1470 0 0 {name=l131 lab=vblsr}
C {devices/lab_pin.sym} 1100 1440 0 0 {name=l132 lab=vdd}
T {holds the device off} 1140 1475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MTN_vbn L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l133 lab=vbn}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l134 lab=test_en}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l135 lab=vbnr}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l136 lab=vss}
T {passes vbn in test mode} 60 1635 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1600 0 0 {name=MTP_vbn L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 1570 0 0 {name=l137 lab=vbn}
C {devices/lab_pin.sym} 340 1600 0 0 {name=l138 lab=test_en_b}
C {devices/lab_pin.sym} 380 1630 0 0 {name=l139 lab=vbnr}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l140 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 1600 0 0 {name=MOFF_vbn L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 1570 0 0 {name=l141 lab=vbnr}
C {devices/lab_pin.sym} 700 1600 0 0 {name=l142 lab=test_en_b}
C {devices/lab_pin.sym} 740 1630 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 740 1600 0 0 {name=l144 lab=vss}
T {holds the device off} 780 1635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1600 0 0 {name=MTN_vbc L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1100 1570 0 0 {name=l145 lab=vbc}
C {devices/lab_pin.sym} 1060 1600 0 0 {name=l146 lab=test_en}
C {devices/lab_pin.sym} 1100 1630 0 0 {name=l147 lab=vbcr}
C {devices/lab_pin.sym} 1100 1600 0 0 {name=l148 lab=vss}
T {passes vbc in test mode} 1140 1635 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1760 0 0 {name=MTP_vbc L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1730 0 0 {name=l149 lab=vbc}
C {devices/lab_pin.sym} -20 1760 0 0 {name=l150 lab=test_en_b}
C {devices/lab_pin.sym} 20 1790 0 0 {name=l151 lab=vbcr}
C {devices/lab_pin.sym} 20 1760 0 0 {name=l152 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 360 1760 0 0 {name=MOFF_vbc L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 1730 0 0 {name=l153 lab=vbcr}
C {devices/lab_pin.sym} 340 1760 0 0 {name=l154 lab=test_en_b}
C {devices/lab_pin.sym} 380 1790 0 0 {name=l155 lab=vss}
C {devices/lab_pin.sym} 380 1760 0 0 {name=l156 lab=vss}
T {holds the device off} 420 1795 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1760 0 0 {name=MOFF_iin L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 1730 0 0 {name=l157 lab=iin}
C {devices/lab_pin.sym} 700 1760 0 0 {name=l158 lab=test_en_b}
C {devices/lab_pin.sym} 740 1790 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 740 1760 0 0 {name=l160 lab=vss}
T {grounds the input loop while disabled} 780 1795 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1760 0 0 {name=MCL L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1100 1730 0 0 {name=l161 lab=iin}
C {devices/lab_pin.sym} 1060 1760 0 0 {name=l162 lab=iin}
C {devices/lab_pin.sym} 1100 1790 0 0 {name=l163 lab=out}
C {devices/lab_pin.sym} 1100 1760 0 0 {name=l164 lab=out}
T {1 of the core clamp's 8 fingers} 1140 1795 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1920 0 0 {name=MSF L=0.35 W=200 nf=40 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1890 0 0 {name=l165 lab=vdd}
C {devices/lab_pin.sym} -20 1920 0 0 {name=l166 lab=test_en_b}
C {devices/lab_pin.sym} 20 1950 0 0 {name=l167 lab=fd}
C {devices/lab_pin.sym} 20 1920 0 0 {name=l168 lab=vdd}
T {cuts the follower off outside test mode, 50 Ohm at ss_n40C_1v62 moves the window 0.02 unit, 0.35 um long so it leaks below 1 nA at ff_125C_1v98} 60 1955 0 0 0.2 0.2 {}
T {The kit scales an instance's corner V_th shift by its total W and W L, and the drawn core extracts as one instance a finger with the kit's default nrd and nrs of 0.14/W. The amplifier's devices are written the same way, or the window sits up to 0.6 unit low at ff_n40C_1v98.} -400 2080 0 0 0.2 0.2 {}
