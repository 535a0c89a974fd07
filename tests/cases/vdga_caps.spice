* a drawn VDGA cut down to its capacitor and two wiring capacitances
.subckt vdga p n cap w wf vcm glead gp gn iba ibb ibbx ibc ibcx vdd vss
X41 top cap sky130_fd_pr__cap_mim_m3_1 l=22.36 w=22.36
X42 top cap sky130_fd_pr__cap_mim_m3_1 l=22.36 w=22.36
Cw0 cap top 1.8464e-13
Cw1 top vss 3.47e-14
X48 top gate z top sky130_fd_pr__pfet_g5v0d10v5 w=216 l=0.5 nf=16
.ends vdga
