lead: R, R gmC and replica current of the tracking lead, 10 MHz and Q = 1 codes (schematic)
.include benches/codes.inc
.include benches/supply.inc
.param f0_code = {f0_10mhz} q_code = {q1}
.param zshift = 0
.param zdc = {vdd / 2 + zshift}

xbank iref f0_code0 f0_code1 f0_code2 f0_code3 qh0 qh1 qh2 qh3 ql0 ql1 ql2 ql3
+ iba1 iba2 ih1 il1 ih2 il2 ihx1 ilx1 ihx2 ilx2 ibuf vup gn gp vdn ilb_out vdd 0 mirror_bank
vilb ilb_out ilb 0
xlead_bias ilb vcm glead_ref vdd 0 lead_bias
vcm vcm 0 {vdd / 2}

* the triode lead with z held at its DC level and the top plate dv away
xdut z top glead vcm vdd 0 lead

* the gate moves with z at DC as the bootstrap moves it at f0, so only the body term is left
vboot glead glead_ref {zshift}
vz z 0 {zdc}
vtop top 0 {zdc - 5m}

* an H or L cell's base unit at the bank's 80 uA gives gmC
xcell inp inn out ih1 vdd 0 ag_cell
vinp inp 0 dc {vdd / 2} ac 0.5
vinn inn 0 dc {vdd / 2} ac 0.5 180
vout out 0 dc {vdd / 2}

* bank loads on the lines this bench leaves unused
rload_iba1 iba1 0 10k
rload_iba2 iba2 0 10k
rload_il1 il1 0 10k
rload_ih2 ih2 0 10k
rload_il2 il2 0 10k

.control
save v(glead_ref) i(vtop) i(vout) i(vilb) @m.xlead_bias.xmn2.msky130_fd_pr__nfet_g5v0d10v5[id]
op
let replica_pct = 100 * @m.xlead_bias.xmn2.msky130_fd_pr__nfet_g5v0d10v5[id] / i(vilb)
let r_ohm = 5e-3 / abs(i(vtop))
let glead_v = v(glead_ref)
print replica_pct > figures.txt
print r_ohm >> figures.txt
print glead_v >> figures.txt
set r_mid = "$&r_ohm"

* conductance over z +- 70 mV, gate moved with z, n-well held on vcm
alterparam zshift = 0.07
reset
op
set r_up = "$&i(vtop)"
alterparam zshift = -0.07
reset
op
let g_change_pct = 100 * (abs(i(vtop)) / abs($r_up) - 1)
print g_change_pct >> figures.txt

alterparam zshift = 0
reset
ac lin 1 100k 100k
let gm_ms = real(i(vout)) * 1e3
let r_gmc = $r_mid * gm_ms / 1e3
print gm_ms >> figures.txt
print r_gmc >> figures.txt
.endc
.end
