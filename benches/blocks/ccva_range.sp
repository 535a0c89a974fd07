ccva_range: output range at w of VDGA1's CCVA at the Q = 1 code, z swept about vcm, schematic
.include cells/ccva.spice
.include benches/codes.inc
.include benches/supply.inc
.param f0_code = {f0_10mhz} q_code = {q1}

xbank iref f0_code0 f0_code1 f0_code2 f0_code3 qh0 qh1 qh2 qh3 ql0 ql1 ql2 ql3
+ iba1 iba2 ih1 il1 ih2 il2 ihx1 ilx1 ihx2 ilx2 ibuf vup gn gp vdn ilb vdd 0 mirror_bank
xclamp_bias vcm vup vdn gp gn vdd 0 clamp_bias
xcvcm vcm 0 sky130_fd_pr__cap_mim_m3_1 W=100 L=100

* VDGA1's CCVA with z driven, w loaded by cell A2's p input as in the filter
vzmid zmid 0 {vdd / 2}
vz z zmid dc 0
xccva1 z w1 w1 vcm gp gn ih1 ihx1 il1 ilx1 vdd 0 ccva
xa2 w1 hold za2 iba2 vdd 0 ag_cell
vhold hold 0 {vdd / 2}
vza2 za2 hold 0
cwire_w1 w1 0 20f

* bank loads on the lines this bench leaves unused
rload_iba1 iba1 0 10k
rload_ih2 ih2 0 10k
rload_il2 il2 0 10k
rload_ihx2 ihx2 0 10k
rload_ilx2 ilx2 0 10k
rload_ibuf ibuf 0 10k
rload_ilb ilb 0 10k

.control
set wr_singlescale
set wr_vecnames
save v(z) v(w1) v(vcm)
dc vz -0.5 0.5 2m
wrdata range.txt v(z) v(w1) v(vcm)
.endc
.end
