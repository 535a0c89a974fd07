model vdga: both drawn VDGAs apart, biased as in the filter, for the admittances of z and w
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/codes.inc
.include @ROOT@/benches/supply.inc
.param f0_code = {f0_10mhz} q_code = {q1}

xbank iref f0_code0 f0_code1 f0_code2 f0_code3 qh0 qh1 qh2 qh3 ql0 ql1 ql2 ql3
+ iba1 iba2 ih1 il1 ih2 il2 ihx1 ilx1 ihx2 ilx2 ibuf vup gn gp vdn ilb vdd 0 mirror_bank
xclamp_bias vcm vup vdn gp gn vdd 0 clamp_bias
xlead_bias ilb vcm glead vdd 0 lead_bias
xcvcm vcm 0 sky130_fd_pr__cap_mim_m3_1 W=122 L=122

* each VDGA on its filter currents with p and n at vcm and the capacitor pin on vss, so the
* loop is open and each node's admittance can be read by injection
vp1 p1 vcm dc 0 ac 0
vn1 n1 vcm dc 0 ac 0
vp2 p2 vcm dc 0 ac 0
vn2 n2 vcm dc 0 ac 0
xv1 p1 n1 0 w1 wf1 vcm glead gp gn iba1 ih1 ihx1 il1 ilx1 vdd 0 vdga
xv2 p2 n2 0 w2 wf2 vcm glead gp gn iba2 il2 ilx2 ih2 ihx2 vdd 0 vdga

* links, buffer and wire loads of the filter's top level
rlink1 w1 wf1 sky130_fd_pr__res_generic_m1 w=1 l=1
rlink2 w2 wf2 sky130_fd_pr__res_generic_m1 w=1 l=1
xbuffer w2 out ibuf vdd 0 sf_buffer
cadc out 0 1p
cwire_w1 w1 0 20f
cwire_w2 w2 0 30f

* z has no DC path of its own with the loop open: a 1 MH choke holds it at mid-rail and
* is open from 100 kHz up (6e11 Ohm against r_z near 1 MOhm)
vzdc zdc 0 {vdd / 2}
lz1 xv1.z zdc 1e6
lz2 xv2.z zdc 1e6

* injection points, 1 A each when switched on
iz1 0 xv1.z dc 0 ac 0
iw1 0 w1 dc 0 ac 0
iz2 0 xv2.z dc 0 ac 0
iw2 0 w2 dc 0 ac 0
