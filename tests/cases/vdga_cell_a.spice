* a drawn VDGA cut down to cell A's cascodes and cell B's, one of them with drain and source swapped
.subckt vdga p n cap w wf vcm glead gp gn iba ibb ibbx ibc ibcx vdd vss
X93 xa_dn2 xa_spa z vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.9 pd=21.16 as=1.45 ps=10.58 w=10 l=0.5 nf=2
X104 z xa_snb xa_dp2 vdd sky130_fd_pr__pfet_g5v0d10v5 ad=2.9 pd=20.58 as=5.8 ps=41.16 w=20 l=0.5 nf=2
X200 vdd xa_spa xa_dn1 vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=2.9 ps=21.16 w=10 l=0.5 nf=2
X237 xa_dp1 xa_snb vss vdd sky130_fd_pr__pfet_g5v0d10v5 ad=5.8 pd=41.16
+ as=2.9 ps=20.58 w=20 l=0.5 nf=2
X12 w xccva_xb_spa xccva_xb_dn2 vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.9 pd=21.16 as=1.45 ps=10.58 w=10 l=0.5 nf=2
X13 xa_dn2 n xa_snb xa_snb sky130_fd_pr__nfet_g5v0d10v5 ad=6.09 pd=46.06 as=5.22 ps=39.48 w=36 l=0.5 nf=12
Cw319 xa_dn2 xa_snb 5.48766e-15
.ends vdga
