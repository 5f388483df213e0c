* three fingers of one device, drain and source alternating, a dummy and a cap
.subckt pair a b g vdd vss
X0 a g b vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=1
X1 b g a vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.9 pd=20.58 as=1.45 ps=10.29 w=10 l=1
X2 a g b vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.29 as=1.45k ps=10.29 w=10 l=1
X3 vdd vdd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=2 pd=8 as=2 ps=8 w=4 l=1
X4 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
C0 a vss 1.5f
.ends pair
