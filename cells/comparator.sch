v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} -700 0 0 0 {name=MD1N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {drives the delay resistor} -660 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -680 -30 0 0 {name=l1 lab=clkn}
C {devices/lab_pin.sym} -720 0 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} -680 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} -680 0 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -700 -200 0 0 {name=MD1P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {drives the delay resistor} -660 -160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -680 -230 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} -720 -200 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} -680 -170 0 0 {name=l7 lab=clkn}
C {devices/lab_pin.sym} -680 -200 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -300 0 0 0 {name=MD2N L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {long L limits crowbar current on the slow RC edge} -260 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -280 -30 0 0 {name=l9 lab=clkd_slow}
C {devices/lab_pin.sym} -320 0 0 0 {name=l10 lab=clkn_rc}
C {devices/lab_pin.sym} -280 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} -280 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -300 -200 0 0 {name=MD2P L=1 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {long L limits crowbar current on the slow RC edge} -260 -160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -280 -230 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} -320 -200 0 0 {name=l14 lab=clkn_rc}
C {devices/lab_pin.sym} -280 -170 0 0 {name=l15 lab=clkd_slow}
C {devices/lab_pin.sym} -280 -200 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -100 0 0 0 {name=MD3N L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {drives the latch tail} -60 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -80 -30 0 0 {name=l17 lab=clkbd}
C {devices/lab_pin.sym} -120 0 0 0 {name=l18 lab=clkd_slow}
C {devices/lab_pin.sym} -80 30 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} -80 0 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -100 -200 0 0 {name=MD3P L=0.35 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {drives the latch tail, L 0.35 um against idle leakage at ff_125C_1v98} -60 -160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -80 -230 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} -120 -200 0 0 {name=l22 lab=clkd_slow}
C {devices/lab_pin.sym} -80 -170 0 0 {name=l23 lab=clkbd}
C {devices/lab_pin.sym} -80 -200 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=MD4N L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {drives the precharge gates} 140 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l25 lab=clkd}
C {devices/lab_pin.sym} 80 0 0 0 {name=l26 lab=clkbd}
C {devices/lab_pin.sym} 120 30 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 120 0 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 -200 0 0 {name=MD4P L=0.35 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {drives the precharge gates, L 0.35 um against idle leakage at ff_125C_1v98} 140 -160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 -230 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l30 lab=clkbd}
C {devices/lab_pin.sym} 120 -170 0 0 {name=l31 lab=clkd}
C {devices/lab_pin.sym} 120 -200 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MTAIL1 L=0.3 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {limits the integration current so the pair runs at low overdrive for gain} 440 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 170 0 0 {name=l33 lab=tail}
C {devices/lab_pin.sym} 380 200 0 0 {name=l34 lab=clk}
C {devices/lab_pin.sym} 420 230 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 420 200 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M1 L=1 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {16 um2 each for 1.2 mV of pair sigma, W/L 16 keeps gm/I} 340 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l37 lab=fn}
C {devices/lab_pin.sym} 280 0 0 0 {name=l38 lab=inp}
C {devices/lab_pin.sym} 320 30 0 0 {name=l39 lab=tail}
C {devices/lab_pin.sym} 320 0 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M2 L=1 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {16 um2 each for 1.2 mV of pair sigma, W/L 16 keeps gm/I} 540 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l41 lab=fp}
C {devices/lab_pin.sym} 480 0 0 0 {name=l42 lab=inn}
C {devices/lab_pin.sym} 520 30 0 0 {name=l43 lab=tail}
C {devices/lab_pin.sym} 520 0 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=MPRE1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {precharge, and pair load until the release} 340 -360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -430 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l46 lab=clkd}
C {devices/lab_pin.sym} 320 -370 0 0 {name=l47 lab=fn}
C {devices/lab_pin.sym} 320 -400 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 -400 0 0 {name=MPRE2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {precharge, and pair load until the release} 540 -360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 -430 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l50 lab=clkd}
C {devices/lab_pin.sym} 520 -370 0 0 {name=l51 lab=fp}
C {devices/lab_pin.sym} 520 -400 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 -400 0 0 {name=MTAIL2 L=0.3 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {L 0.3 cuts idle leakage at ff_125C} 940 -360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -430 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l54 lab=clkbd}
C {devices/lab_pin.sym} 920 -370 0 0 {name=l55 lab=t2}
C {devices/lab_pin.sym} 920 -400 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MLP1 L=0.5 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2 um2 because latch PMOS offset is divided by only 5 at the input} 840 -160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l57 lab=t2}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l58 lab=outn}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l59 lab=outp}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=MLP2 L=0.5 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2 um2 because latch PMOS offset is divided by only 5 at the input} 1040 -160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 -230 0 0 {name=l61 lab=t2}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l62 lab=outp}
C {devices/lab_pin.sym} 1020 -170 0 0 {name=l63 lab=outn}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MLN1 L=0.3 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {0.3 um2 for matching} 840 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l65 lab=outp}
C {devices/lab_pin.sym} 780 0 0 0 {name=l66 lab=outn}
C {devices/lab_pin.sym} 820 30 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MLN2 L=0.3 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {0.3 um2 for matching} 1040 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l69 lab=outn}
C {devices/lab_pin.sym} 980 0 0 0 {name=l70 lab=outp}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MR1 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1 um2, offset divided by the preamp gain of 5} 840 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 170 0 0 {name=l73 lab=outp}
C {devices/lab_pin.sym} 780 200 0 0 {name=l74 lab=fn}
C {devices/lab_pin.sym} 820 230 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 820 200 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MR2 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1 um2, offset divided by the preamp gain of 5} 1040 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l77 lab=outn}
C {devices/lab_pin.sym} 980 200 0 0 {name=l78 lab=fp}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -400 0 0 {name=MS1PA L=0.35 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {series PMOS of the NOR gate, L 0.35 um against idle leakage at ff_125C_1v98} 1440 -360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 -430 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l82 lab=outn}
C {devices/lab_pin.sym} 1420 -370 0 0 {name=l83 lab=s1}
C {devices/lab_pin.sym} 1420 -400 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=MS1PB L=0.35 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {series PMOS of the NOR gate, L 0.35 um against idle leakage at ff_125C_1v98} 1440 -160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 -230 0 0 {name=l85 lab=s1}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l86 lab=qb}
C {devices/lab_pin.sym} 1420 -170 0 0 {name=l87 lab=qa}
C {devices/lab_pin.sym} 1420 -200 0 0 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MS1NA L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum NMOS} 1440 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l89 lab=qa}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l90 lab=outn}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=MS1NB L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum NMOS} 1440 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l93 lab=qa}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l94 lab=qb}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -400 0 0 {name=MS2PA L=0.35 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {series PMOS of the NOR gate, L 0.35 um against idle leakage at ff_125C_1v98} 1740 -360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1720 -430 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 1680 -400 0 0 {name=l98 lab=outp}
C {devices/lab_pin.sym} 1720 -370 0 0 {name=l99 lab=s2}
C {devices/lab_pin.sym} 1720 -400 0 0 {name=l100 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -200 0 0 {name=MS2PB L=0.35 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {series PMOS of the NOR gate, L 0.35 um against idle leakage at ff_125C_1v98} 1740 -160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1720 -230 0 0 {name=l101 lab=s2}
C {devices/lab_pin.sym} 1680 -200 0 0 {name=l102 lab=qa}
C {devices/lab_pin.sym} 1720 -170 0 0 {name=l103 lab=qb}
C {devices/lab_pin.sym} 1720 -200 0 0 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=MS2NA L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum NMOS} 1740 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1720 -30 0 0 {name=l105 lab=qb}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l106 lab=outp}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 200 0 0 {name=MS2NB L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum NMOS} 1740 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1720 170 0 0 {name=l109 lab=qb}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l110 lab=qa}
C {devices/lab_pin.sym} 1720 230 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1720 200 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -200 0 0 {name=MOP L=0.35 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {full-swing output for a logic input, L 0.35 um against idle leakage at ff_125C_1v98} 2040 -160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 -230 0 0 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l114 lab=qb}
C {devices/lab_pin.sym} 2020 -170 0 0 {name=l115 lab=q}
C {devices/lab_pin.sym} 2020 -200 0 0 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MON L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {full-swing output for a logic input} 2040 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l117 lab=q}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l118 lab=qb}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -500 300 0 0 {name=RDELAY W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
T {37 kOhm with CDELAY releases the latch 8 to 12 ns after clk} -460 320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -500 270 0 0 {name=l121 lab=clkn}
C {devices/lab_pin.sym} -500 330 0 0 {name=l122 lab=clkn_rc}
C {devices/lab_pin.sym} -520 300 0 0 {name=l123 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 300 0 0 {name=CDELAY W=8.5 L=8.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {150 fF} -260 320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -300 270 0 0 {name=l124 lab=clkn_rc}
C {devices/lab_pin.sym} -300 330 0 0 {name=l125 lab=vss}
T {release delay} -700 -500 0 0 0.3 0.3 {}
T {integrating preamplifier} 300 -500 0 0 0.3 0.3 {}
T {regenerative latch} 800 -500 0 0 0.3 0.3 {}
T {set-reset latch} 1400 -500 0 0 0.3 0.3 {}
T {output inverter} 2000 -500 0 0 0.3 0.3 {}
T {The precharge and the latch tail are released about 8 ns after clk rises, so the kick of the pair's channel} -700 450 0 0 0.25 0.25 {}
T {has died away on both inputs before integration starts. Unequal source impedances on inp and inn} -700 480 0 0 0.25 0.25 {}
T {would otherwise turn this common-mode kick into about 20 mV of offset.} -700 510 0 0 0.25 0.25 {}
C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -300 -360 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -300 -320 0 0 {name=p3 lab=clk}
C {devices/opin.sym} -300 -280 0 0 {name=p4 lab=q}
C {devices/iopin.sym} -300 -240 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 -200 0 0 {name=p6 lab=vss}
