model cells: every Arbel-Goldminz cell of the filter and the buffer on the bank's own currents
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/codes.inc
.include @ROOT@/benches/supply.inc
.include @ROOT@/benches/model/bias.inc
rlink3 gls glsr sky130_fd_pr__res_generic_m1 w=1 l=1
.param f0_code = {f0_10mhz} q_code = {q1}

xcvcm vcm 0 sky130_fd_pr__cap_mim_m3_1 W=122 L=122

* inputs at vcm with a differential drive, each output held at vcm and sensed
vdp dp vcm dc 0 ac 0.5
vdn dn vcm dc 0 ac 0.5 180

xa1 dp dn oa1 iba1 vdd 0 ag_cell
xa2 dp dn oa2 iba2 vdd 0 ag_cell
xh1 dp dn oh1 ih1 vdd 0 ag_cell
xh1x dp dn oh1 ihx1 vdd 0 ag_cell
xl1 dp dn ol1 il1 vdd 0 ag_cell
xl1x dp dn ol1 ilx1 vdd 0 ag_cell
xh2 dp dn oh2 ih2 vdd 0 ag_cell
xh2x dp dn oh2 ihx2 vdd 0 ag_cell
xl2 dp dn ol2 il2 vdd 0 ag_cell
xl2x dp dn ol2 ilx2 vdd 0 ag_cell
va1 oa1 vcm 0
va2 oa2 vcm 0
vh1 oh1 vcm 0
vl1 ol1 vcm 0
vh2 oh2 vcm 0
vl2 ol2 vcm 0

* output current noise as a voltage, 1 V per A
ha1 na1 0 va1 1
hh1 nh1 0 vh1 1
hl1 nl1 0 vl1 1

* buffer at its filter bias, input at vcm through the source's drive
vbuf bin vcm dc 0 ac 0
xbuffer bin out ibuf vdd 0 sf_buffer
cadc out 0 1p
