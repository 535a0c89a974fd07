ccva_w: w-node conductance, capacitance and pole of both CCVAs with their loads, schematic, top f0 code
.include cells/ccva.spice
.include benches/codes.inc
.include benches/supply.inc
.param pick = 0
.param f0_code = {f0_top} q_code = {pick ? q2 : q1}
.param inject1 = 1 inject2 = 0

xbank iref f0_code0 f0_code1 f0_code2 f0_code3 qh0 qh1 qh2 qh3 ql0 ql1 ql2 ql3
+ iba1 iba2 ih1 il1 ih2 il2 ihx1 ilx1 ihx2 ilx2 ibuf vup gn gp vdn ilb vdd 0 mirror_bank
xclamp_bias vcm vup vdn gp gn vdd 0 clamp_bias
xcvcm vcm 0 sky130_fd_pr__cap_mim_m3_1 W=100 L=100

* both CCVAs as wired in biquad, z held at mid-rail
vhold hold 0 {vdd / 2}
xccva1 hold w1 w1 vcm gp gn ih1 ihx1 il1 ilx1 vdd 0 ccva
xccva2 hold w2 w2 vcm gp gn il2 ilx2 ih2 ihx2 vdd 0 ccva

* loads: w1 drives cell A2's p input, w2 the n inputs of both cells A and the buffer
xa1 hold w2 za1 iba1 vdd 0 ag_cell
xa2 w1 w2 za2 iba2 vdd 0 ag_cell
vza1 za1 hold 0
vza2 za2 hold 0
xbuffer w2 out ibuf vdd 0 sf_buffer
cadc out 0 1p
cwire_w1 w1 0 20f
cwire_w2 w2 0 30f

iinject1 0 w1 dc 0 ac {inject1}
iinject2 0 w2 dc 0 ac {inject2}

.control
set wr_singlescale
set wr_vecnames
ac dec 40 1meg 10g
wrdata w1_q1.txt v(w1)
alterparam inject1 = 0
alterparam inject2 = 1
reset
ac dec 40 1meg 10g
wrdata w2_q1.txt v(w2)
alterparam pick = 1
reset
ac dec 40 1meg 10g
wrdata w2_q2.txt v(w2)
alterparam inject1 = 1
alterparam inject2 = 0
reset
ac dec 40 1meg 10g
wrdata w1_q2.txt v(w1)
.endc
.end
