v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -400 20 0 0 {name=p2 lab=out}
C {devices/opin.sym} -400 40 0 0 {name=p3 lab=vgl}
C {devices/ipin.sym} -400 60 0 0 {name=p4 lab=vbp}
C {devices/ipin.sym} -400 80 0 0 {name=p5 lab=vbn}
C {devices/iopin.sym} -400 100 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 120 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MSET L=0.35 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=ob}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {10 uA, 4/10 of the load diode} 60 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 360 0 0 0 {name=RS0 W=1.41 L=8.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 -30 0 0 {name=l5 lab=rs1}
C {devices/lab_pin.sym} 360 30 0 0 {name=l6 lab=ob}
C {devices/lab_pin.sym} 340 0 0 0 {name=l7 lab=vss}
T {14 copies of RF, 10 uA across them is 140 uA across RF} 420 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 0 0 0 {name=RS1 W=1.41 L=8.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l8 lab=rs2}
C {devices/lab_pin.sym} 720 30 0 0 {name=l9 lab=rs1}
C {devices/lab_pin.sym} 700 0 0 0 {name=l10 lab=vss}
T {copy of RF} 780 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1080 0 0 0 {name=RS2 W=1.41 L=8.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 -30 0 0 {name=l11 lab=rs3}
C {devices/lab_pin.sym} 1080 30 0 0 {name=l12 lab=rs2}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l13 lab=vss}
T {copy of RF} 1140 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 160 0 0 {name=RS3 W=1.41 L=8.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 130 0 0 {name=l14 lab=rs4}
C {devices/lab_pin.sym} 0 190 0 0 {name=l15 lab=rs3}
C {devices/lab_pin.sym} -20 160 0 0 {name=l16 lab=vss}
T {copy of RF} 60 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 360 160 0 0 {name=RS4 W=1.41 L=8.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 130 0 0 {name=l17 lab=rs5}
C {devices/lab_pin.sym} 360 190 0 0 {name=l18 lab=rs4}
C {devices/lab_pin.sym} 340 160 0 0 {name=l19 lab=vss}
T {copy of RF} 420 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 160 0 0 {name=RS5 W=1.41 L=8.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 130 0 0 {name=l20 lab=rs6}
C {devices/lab_pin.sym} 720 190 0 0 {name=l21 lab=rs5}
C {devices/lab_pin.sym} 700 160 0 0 {name=l22 lab=vss}
T {copy of RF} 780 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1080 160 0 0 {name=RS6 W=1.41 L=8.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 130 0 0 {name=l23 lab=rs7}
C {devices/lab_pin.sym} 1080 190 0 0 {name=l24 lab=rs6}
C {devices/lab_pin.sym} 1060 160 0 0 {name=l25 lab=vss}
T {copy of RF} 1140 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 320 0 0 {name=RS7 W=1.41 L=8.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 290 0 0 {name=l26 lab=rs8}
C {devices/lab_pin.sym} 0 350 0 0 {name=l27 lab=rs7}
C {devices/lab_pin.sym} -20 320 0 0 {name=l28 lab=vss}
T {copy of RF} 60 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 360 320 0 0 {name=RS8 W=1.41 L=8.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 290 0 0 {name=l29 lab=rs9}
C {devices/lab_pin.sym} 360 350 0 0 {name=l30 lab=rs8}
C {devices/lab_pin.sym} 340 320 0 0 {name=l31 lab=vss}
T {copy of RF} 420 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 320 0 0 {name=RS9 W=1.41 L=8.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 290 0 0 {name=l32 lab=rs10}
C {devices/lab_pin.sym} 720 350 0 0 {name=l33 lab=rs9}
C {devices/lab_pin.sym} 700 320 0 0 {name=l34 lab=vss}
T {copy of RF} 780 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1080 320 0 0 {name=RS10 W=1.41 L=8.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 290 0 0 {name=l35 lab=rs11}
C {devices/lab_pin.sym} 1080 350 0 0 {name=l36 lab=rs10}
C {devices/lab_pin.sym} 1060 320 0 0 {name=l37 lab=vss}
T {copy of RF} 1140 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 480 0 0 {name=RS11 W=1.41 L=8.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 450 0 0 {name=l38 lab=rs12}
C {devices/lab_pin.sym} 0 510 0 0 {name=l39 lab=rs11}
C {devices/lab_pin.sym} -20 480 0 0 {name=l40 lab=vss}
T {copy of RF} 60 515 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 360 480 0 0 {name=RS12 W=1.41 L=8.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 450 0 0 {name=l41 lab=rs13}
C {devices/lab_pin.sym} 360 510 0 0 {name=l42 lab=rs12}
C {devices/lab_pin.sym} 340 480 0 0 {name=l43 lab=vss}
T {copy of RF} 420 515 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 480 0 0 {name=RS13 W=1.41 L=8.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 450 0 0 {name=l44 lab=out}
C {devices/lab_pin.sym} 720 510 0 0 {name=l45 lab=rs13}
C {devices/lab_pin.sym} 700 480 0 0 {name=l46 lab=vss}
T {copy of RF} 780 515 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 480 0 0 {name=MRS L=0.35 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1100 450 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1060 480 0 0 {name=l48 lab=vbp}
C {devices/lab_pin.sym} 1100 510 0 0 {name=l49 lab=rref}
C {devices/lab_pin.sym} 1100 480 0 0 {name=l50 lab=vdd}
T {40 uA into the dark-level copy, four units of 10 uA} 1140 515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=MREF L=0.15 W=7.2 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 610 0 0 {name=l51 lab=rref}
C {devices/lab_pin.sym} -20 640 0 0 {name=l52 lab=rref}
C {devices/lab_pin.sym} 20 670 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 20 640 0 0 {name=l54 lab=vss}
T {4/133 of M1: a third above its density, so the copy sits near the dark input, whose drain is lower; four fingers, since its offset enters the sensed error directly} 60 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 360 640 0 0 {name=RA[3:0] W=0.35 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 610 0 0 {name=l55 lab=ia,ra[2:0]}
C {devices/lab_pin.sym} 360 670 0 0 {name=l56 lab=ra[2:0],in}
C {devices/lab_pin.sym} 340 640 0 0 {name=l57 lab=vss}
T {55 kOhm, averages the input; four bars in series, as drawn} 420 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 640 0 0 {name=RB[7:0] W=0.35 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 610 0 0 {name=l58 lab=ib,rb[6:0]}
C {devices/lab_pin.sym} 720 670 0 0 {name=l59 lab=rb[6:0],ob}
C {devices/lab_pin.sym} 700 640 0 0 {name=l60 lab=vss}
T {110 kOhm, averages the threshold; eight bars in series, as drawn} 780 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1080 640 0 0 {name=RR[7:0] W=0.35 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 610 0 0 {name=l61 lab=ib,rr[6:0]}
C {devices/lab_pin.sym} 1080 670 0 0 {name=l62 lab=rr[6:0],rref}
C {devices/lab_pin.sym} 1060 640 0 0 {name=l63 lab=vss}
T {adds the input's rise above its dark level, for a fast start; eight bars in series, as drawn} 1140 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=CA W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 770 0 0 {name=l64 lab=ia}
C {devices/lab_pin.sym} 0 830 0 0 {name=l65 lab=vss}
T {1 pF, 55 ns} 60 835 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 800 0 0 {name=CB W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 360 770 0 0 {name=l66 lab=ib}
C {devices/lab_pin.sym} 360 830 0 0 {name=l67 lab=vss}
T {1 pF, 55 ns} 420 835 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 800 0 0 {name=MFA L=0.5 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 770 0 0 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 700 800 0 0 {name=l69 lab=ib}
C {devices/lab_pin.sym} 740 830 0 0 {name=l70 lab=fa}
C {devices/lab_pin.sym} 740 800 0 0 {name=l71 lab=vss}
T {wide follower, puts the pair's gates near 0.25 V with room under its sink} 780 835 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 800 0 0 {name=MFB L=0.5 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1100 770 0 0 {name=l72 lab=vdd}
C {devices/lab_pin.sym} 1060 800 0 0 {name=l73 lab=ia}
C {devices/lab_pin.sym} 1100 830 0 0 {name=l74 lab=fb}
C {devices/lab_pin.sym} 1100 800 0 0 {name=l75 lab=vss}
T {wide follower, puts the pair's gates near 0.25 V with room under its sink} 1140 835 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=MSA L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 930 0 0 {name=l76 lab=fa}
C {devices/lab_pin.sym} -20 960 0 0 {name=l77 lab=vbn}
C {devices/lab_pin.sym} 20 990 0 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 20 960 0 0 {name=l79 lab=vss}
T {2 uA, long for matching, since its offset enters the error directly} 60 995 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 960 0 0 {name=MSB L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 930 0 0 {name=l80 lab=fb}
C {devices/lab_pin.sym} 340 960 0 0 {name=l81 lab=vbn}
C {devices/lab_pin.sym} 380 990 0 0 {name=l82 lab=vss}
C {devices/lab_pin.sym} 380 960 0 0 {name=l83 lab=vss}
T {2 uA, long for matching, since its offset enters the error directly} 420 995 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 960 0 0 {name=MA L=2 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 930 0 0 {name=l84 lab=sa}
C {devices/lab_pin.sym} 700 960 0 0 {name=l85 lab=fa}
C {devices/lab_pin.sym} 740 990 0 0 {name=l86 lab=o1}
C {devices/lab_pin.sym} 740 960 0 0 {name=l87 lab=sa}
T {own n-well, long for gain} 780 995 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 960 0 0 {name=MB L=2 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1100 930 0 0 {name=l88 lab=sb}
C {devices/lab_pin.sym} 1060 960 0 0 {name=l89 lab=fb}
C {devices/lab_pin.sym} 1100 990 0 0 {name=l90 lab=da}
C {devices/lab_pin.sym} 1100 960 0 0 {name=l91 lab=sb}
T {own n-well, long for gain} 1140 995 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1120 0 0 {name=RSD[3:0] W=0.35 L=12.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1090 0 0 {name=l92 lab=sb,rsd[2:0]}
C {devices/lab_pin.sym} 0 1150 0 0 {name=l93 lab=rsd[2:0],sa}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l94 lab=vss}
T {45 kOhm keeps the pair linear over 0.3 V of error; four bars in series, as drawn} 60 1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1120 0 0 {name=MTA L=1.4 W=20 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 1090 0 0 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 340 1120 0 0 {name=l96 lab=vbp}
C {devices/lab_pin.sym} 380 1150 0 0 {name=l97 lab=sa}
C {devices/lab_pin.sym} 380 1120 0 0 {name=l98 lab=vdd}
T {4 uA sets the slew on CI; 28 um2 to match, since its mismatch times RSD is an input offset} 420 1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1120 0 0 {name=MTB L=1.4 W=20 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 1090 0 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 700 1120 0 0 {name=l100 lab=vbp}
C {devices/lab_pin.sym} 740 1150 0 0 {name=l101 lab=sb}
C {devices/lab_pin.sym} 740 1120 0 0 {name=l102 lab=vdd}
T {4 uA sets the slew on CI; 28 um2 to match, since its mismatch times RSD is an input offset} 780 1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1120 0 0 {name=MLA L=8 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1100 1090 0 0 {name=l103 lab=da}
C {devices/lab_pin.sym} 1060 1120 0 0 {name=l104 lab=da}
C {devices/lab_pin.sym} 1100 1150 0 0 {name=l105 lab=vss}
C {devices/lab_pin.sym} 1100 1120 0 0 {name=l106 lab=vss}
T {long, in strong inversion: its mismatch current over 1/RSD is an input offset} 1140 1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1280 0 0 {name=MLB L=8 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1250 0 0 {name=l107 lab=o1}
C {devices/lab_pin.sym} -20 1280 0 0 {name=l108 lab=da}
C {devices/lab_pin.sym} 20 1310 0 0 {name=l109 lab=vss}
C {devices/lab_pin.sym} 20 1280 0 0 {name=l110 lab=vss}
T {long, in strong inversion: its mismatch current over 1/RSD is an input offset} 60 1315 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 1280 0 0 {name=CI[8:0] W=27 L=27 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 360 1250 0 0 {name=l111 lab=o1}
C {devices/lab_pin.sym} 360 1310 0 0 {name=l112 lab=vss}
T {13 pF integrator, tau near 0.2 us at 2 mA; nine units, since the kit's MIM generator draws at most 30 um a side} 420 1315 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1280 0 0 {name=MKS L=8 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 1250 0 0 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 700 1280 0 0 {name=l114 lab=vbp}
C {devices/lab_pin.sym} 740 1310 0 0 {name=l115 lab=ks}
C {devices/lab_pin.sym} 740 1280 0 0 {name=l116 lab=vdd}
T {long pair, tens of nA} 780 1315 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1280 0 0 {name=MKR L=8 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1100 1250 0 0 {name=l117 lab=ks}
C {devices/lab_pin.sym} 1060 1280 0 0 {name=l118 lab=vbp}
C {devices/lab_pin.sym} 1100 1310 0 0 {name=l119 lab=kr}
C {devices/lab_pin.sym} 1100 1280 0 0 {name=l120 lab=vdd}
T {long pair, tens of nA} 1140 1315 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1440 0 0 {name=MFR L=1 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1410 0 0 {name=l121 lab=kr}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l122 lab=kr}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l123 lab=kq}
C {devices/lab_pin.sym} 20 1440 0 0 {name=l124 lab=vss}
T {five times MFL, sets the floor below the drive threshold} 60 1475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1440 0 0 {name=MGR L=0.5 W=40 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 1410 0 0 {name=l125 lab=kq}
C {devices/lab_pin.sym} 340 1440 0 0 {name=l126 lab=kq}
C {devices/lab_pin.sym} 380 1470 0 0 {name=l127 lab=kd}
C {devices/lab_pin.sym} 380 1440 0 0 {name=l128 lab=vss}
T {copy of MGN} 420 1475 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 1440 0 0 {name=RKR W=0.35 L=4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 1410 0 0 {name=l129 lab=vss}
C {devices/lab_pin.sym} 720 1470 0 0 {name=l130 lab=kd}
C {devices/lab_pin.sym} 700 1440 0 0 {name=l131 lab=vss}
T {copy of RD} 780 1475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1440 0 0 {name=MFL L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1100 1410 0 0 {name=l132 lab=vdd}
C {devices/lab_pin.sym} 1060 1440 0 0 {name=l133 lab=kr}
C {devices/lab_pin.sym} 1100 1470 0 0 {name=l134 lab=o1}
C {devices/lab_pin.sym} 1100 1440 0 0 {name=l135 lab=vss}
T {holds o1 just under the drive threshold in the dark, so the start has no dead band} 1140 1475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MGN L=0.5 W=40 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l136 lab=gd}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l137 lab=o1}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l138 lab=gs}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l139 lab=vss}
T {drive, 60 uA for 2 mA of sink} 60 1635 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 360 1600 0 0 {name=RD W=0.35 L=4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 1570 0 0 {name=l140 lab=vss}
C {devices/lab_pin.sym} 360 1630 0 0 {name=l141 lab=gs}
C {devices/lab_pin.sym} 340 1600 0 0 {name=l142 lab=vss}
T {3.6 kOhm, linearises the drive} 420 1635 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1600 0 0 {name=MPD L=0.5 W=32 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 1570 0 0 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 700 1600 0 0 {name=l144 lab=gd}
C {devices/lab_pin.sym} 740 1630 0 0 {name=l145 lab=gd}
C {devices/lab_pin.sym} 740 1600 0 0 {name=l146 lab=vdd}
T {wide, keeps MGN saturated at 1.62 V} 780 1635 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1600 0 0 {name=MPO L=0.5 W=32 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1100 1570 0 0 {name=l147 lab=vdd}
C {devices/lab_pin.sym} 1060 1600 0 0 {name=l148 lab=gd}
C {devices/lab_pin.sym} 1100 1630 0 0 {name=l149 lab=vgl}
C {devices/lab_pin.sym} 1100 1600 0 0 {name=l150 lab=vdd}
T {wide, keeps MGN saturated at 1.62 V} 1140 1635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1760 0 0 {name=MD L=0.5 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1730 0 0 {name=l151 lab=vgl}
C {devices/lab_pin.sym} -20 1760 0 0 {name=l152 lab=vgl}
C {devices/lab_pin.sym} 20 1790 0 0 {name=l153 lab=vss}
C {devices/lab_pin.sym} 20 1760 0 0 {name=l154 lab=vss}
T {one of the input sink's 32 fingers} 60 1795 0 0 0.2 0.2 {}
