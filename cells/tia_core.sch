v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {devices/opin.sym} -400 20 0 0 {name=p2 lab=out}
C {devices/opin.sym} -400 40 0 0 {name=p3 lab=vc}
C {devices/ipin.sym} -400 60 0 0 {name=p4 lab=vbp}
C {devices/ipin.sym} -400 80 0 0 {name=p5 lab=vbc}
C {devices/ipin.sym} -400 100 0 0 {name=p6 lab=vbn}
C {devices/ipin.sym} -400 120 0 0 {name=p7 lab=vbls}
C {devices/ipin.sym} -400 130 0 0 {name=p10 lab=vgl}
C {devices/iopin.sym} -400 140 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -400 160 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=240 nf=48 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=nc}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {48 x 5 um, 5 uA/um at tt keeps V_gs low} 60 35 0 0 0.2 0.2 {}
T {every device is one instance a finger, as the layout extracts, because the kit scales each instance's corner shift with its size} -400 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=M2 L=0.15 W=64 nf=16 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 -30 0 0 {name=l5 lab=vc}
C {devices/lab_pin.sym} 340 0 0 0 {name=l6 lab=vbc}
C {devices/lab_pin.sym} 380 30 0 0 {name=l7 lab=nc}
C {devices/lab_pin.sym} 380 0 0 0 {name=l8 lab=vss}
T {cascode, 4 um fingers keep the nc node small} 420 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=MP L=0.35 W=280 nf=56 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 700 0 0 0 {name=l10 lab=vbp}
C {devices/lab_pin.sym} 740 30 0 0 {name=l11 lab=vc}
C {devices/lab_pin.sym} 740 0 0 0 {name=l12 lab=vdd}
T {load, 0.74 mA at tt, 0.1 V above V_dsat at ss_n40C_1v62} 780 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1080 0 0 0 {name=RL W=1.41 L=4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1080 30 0 0 {name=l14 lab=vc}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l15 lab=vss}
T {1.1 kOhm sets A0 near 13 and damps the input, same material as RF} 1140 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MF L=0.15 W=320 nf=64 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 130 0 0 {name=l16 lab=vdd}
C {devices/lab_pin.sym} -20 160 0 0 {name=l17 lab=vc}
C {devices/lab_pin.sym} 20 190 0 0 {name=l18 lab=fs}
C {devices/lab_pin.sym} 20 160 0 0 {name=l19 lab=fs}
T {follower in its own p-well, wide for a low V_gs} 60 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 160 0 0 {name=MN L=0.5 W=640 nf=128 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 130 0 0 {name=l20 lab=fs}
C {devices/lab_pin.sym} 340 160 0 0 {name=l21 lab=vbn}
C {devices/lab_pin.sym} 380 190 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 380 160 0 0 {name=l23 lab=vss}
T {3.0 mA sink at tt, takes 1 mA of overload with the level shift} 420 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 160 0 0 {name=MLS L=0.35 W=160 nf=40 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 130 0 0 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 700 160 0 0 {name=l25 lab=vbls}
C {devices/lab_pin.sym} 740 190 0 0 {name=l26 lab=out}
C {devices/lab_pin.sym} 740 160 0 0 {name=l27 lab=vdd}
T {0.98 mA level-shift current at tt, 40 times its diode} 780 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1080 160 0 0 {name=RLS W=5.73 L=1.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 130 0 0 {name=l28 lab=out}
C {devices/lab_pin.sym} 1080 190 0 0 {name=l29 lab=fs}
C {devices/lab_pin.sym} 1060 160 0 0 {name=l30 lab=vss}
T {0.17 V of level shift at tt; longer lifts A0 and the bandwidth, shorter leaves the follower more room above full scale at ss_125C_1v62} 1140 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 320 0 0 {name=RF W=1.41 L=8.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 290 0 0 {name=l31 lab=in}
C {devices/lab_pin.sym} 0 350 0 0 {name=l32 lab=out}
C {devices/lab_pin.sym} -20 320 0 0 {name=l33 lab=vss}
T {2.2 kOhm, 66.2 dBOhm at tt centres the ZT spread over the corners} 60 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 320 0 0 {name=MCL L=0.15 W=32 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 290 0 0 {name=l34 lab=in}
C {devices/lab_pin.sym} 340 320 0 0 {name=l35 lab=in}
C {devices/lab_pin.sym} 380 350 0 0 {name=l36 lab=out}
C {devices/lab_pin.sym} 380 320 0 0 {name=l37 lab=out}
T {overload clamp, own p-well on out; off to 100 uA, 1 mA near 0.6 V} 420 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 320 0 0 {name=MB L=0.5 W=96 nf=32 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 290 0 0 {name=l38 lab=in}
C {devices/lab_pin.sym} 700 320 0 0 {name=l39 lab=vgl}
C {devices/lab_pin.sym} 740 350 0 0 {name=l40 lab=vss}
C {devices/lab_pin.sym} 740 320 0 0 {name=l41 lab=vss}
T {input sink of the gain loop, 32 fingers of its mirror diode, off in the dark} 780 355 0 0 0.2 0.2 {}
