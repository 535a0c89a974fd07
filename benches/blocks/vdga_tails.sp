vdga_tails: tail and reference currents of every Arbel-Goldminz unit of the drawn VDGA, each unit on
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/supply.inc

xdut p n cap w wf vcm gls gp gn iba ibb ibbx ibc ibcx vdd 0 vdga
rlink w wf sky130_fd_pr__res_generic_m1 w=1 l=1
vcap cap 0 0
cvcm vcm 0 30p
vp p mid 0
rfb w n 10meg
cfb n 0 1n
vgls gls 0 1.0

* cell A at the top f0 code, every unit of B and C at the 80 uA of a bound Q code
iiba 0 iba 110u
iibb 0 ibb 80u
iibbx 0 ibbx 80u
iibc 0 ibc 80u
iibcx 0 ibcx 80u

* clamps off
vgp gp 0 {vdd / 2 + 0.3 - 0.95}
vgn gn 0 {vdd / 2 - 0.3 + 0.8}
