model vdga: both drawn VDGAs apart, biased as in the filter, for the admittances of z and w
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/codes.inc
.include @ROOT@/benches/supply.inc
.include @ROOT@/benches/model/bias.inc
.param f0_code = {f0_10mhz} q_code = {q1}

* one VDGA with its inputs joined to the filter's DC levels through 1 MH and driven through
* 1 F, so the loop is closed at DC and open from 100 kHz up (6e11 Ohm against 2e-6 Ohm)
.subckt model_vdga pdc pac ndc nac cap w wf vcm gls gp gn iba ibb ibbx ibc ibcx vdd vss
lp pdc p 1e6
cp pac p 1
ln ndc n 1e6
cn nac n 1
xvdga p n cap w wf vcm gls gp gn iba ibb ibbx ibc ibcx vdd vss vdga
.ends model_vdga

* each VDGA on its filter currents and DC levels (p1 at vcm, p2 on w1, n1 and n2 on w2),
* the capacitor pin on vss, each input on its own AC source
vp1 ap1 vcm dc 0 ac 0
vn1 an1 vcm dc 0 ac 0
vp2 ap2 vcm dc 0 ac 0
vn2 an2 vcm dc 0 ac 0
xv1 vcm ap1 w2 an1 0 w1 wf1 vcm gls gp gn iba1 ih1 ihx1 il1 ilx1 vdd 0 model_vdga
xv2 w1 ap2 w2 an2 0 w2 wf2 vcm gls gp gn iba2 il2 ilx2 ih2 ihx2 vdd 0 model_vdga

* links, buffer, vcm's decoupling and wire loads of the filter's top level, in the filter's
* order, so that a mismatch sample draws the same devices as the filter's sample of that seed
rlink1 w1 wf1 sky130_fd_pr__res_generic_m1 w=1 l=1
rlink2 w2 wf2 sky130_fd_pr__res_generic_m1 w=1 l=1
rlink3 gls glsr sky130_fd_pr__res_generic_m1 w=1 l=1
xbuffer w2 out ibuf vdd 0 sf_buffer
xcvcm vcm 0 sky130_fd_pr__cap_mim_m3_1 W=122 L=122
cwire_w1 w1 0 20f
cwire_w2 w2 0 30f
cadc out 0 1p

* injection points, 1 A each when switched on
iz1 0 xv1.xvdga.z dc 0 ac 0
iw1 0 w1 dc 0 ac 0
iz2 0 xv2.xvdga.z dc 0 ac 0
iw2 0 w2 dc 0 ac 0
