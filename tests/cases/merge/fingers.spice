* demo, extracted by Magic
.subckt demo a b g vdd vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.4 ps=2.5 w=2 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.6 ps=3.5 w=2 l=0.15
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.4 ps=2.5 w=2 l=0.5
X3 a g b vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.4 ps=2.5 w=1 l=0.15
X4 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.58 as=1.5k ps=2.78348k w=10 l=5
X5 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=10 l=5
X6 a b sky130_fd_pr__res_high_po_1p41 l=51
X7 a g b
+ vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.4 ps=2.5 w=2 l=0.15
C0 a vss 1.5f
.ends demo
