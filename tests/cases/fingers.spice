* two fingers of one device, the second with drain and source swapped, a third device apart
.subckt unit a b g vss
X0 a g b vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.0 pd=4 as=2.0 ps=8 w=3 l=0.5
X1 b g a vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.5 pd=2 as=0.25
+ ps=1 w=3 l=0.5
X2 a g b vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.0 pd=4 as=1.0 ps=4 w=3 l=1
C0 a vss 1.5f
.ends
