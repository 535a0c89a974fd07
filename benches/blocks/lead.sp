lead: R, R gmC against 27 C, top-plate admittance and servo current of the triode lead, 10 MHz and Q = 1 codes (schematic)
.include benches/codes.inc
.include benches/supply.inc
.param f0_code = {f0_10mhz} q_code = {q1}
.param zshift = 0
.param zdc = {vdd / 2 + zshift}
.param vtop_ac = 0

xbank iref f0_code0 f0_code1 f0_code2 f0_code3 qh0 qh1 qh2 qh3 ql0 ql1 ql2 ql3
+ iba1 iba2 ih1 il1 ih2 il2 ihx1 ilx1 ihx2 ilx2 ibuf vup gn gp vdn ilb_out vdd 0 mirror_bank
vilb ilb_out ilb 0
vservo vdd_servo vdd 0
xlead_bias ilb lt0 lt1 lt2 lt3 gls gls vdd_servo 0 lead_bias

* one lead with z and the top plate held, 5 mV apart at DC; the second lead's shift is a copy
vshift vdd_shift vdd 0
xdut z top gls vdd_shift 0 lead
vz z 0 dc {zdc} ac 1
vtop top 0 dc {zdc - 5m} ac {vtop_ac}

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
set num_threads=1
save i(vtop) i(vz) i(vout) i(vservo) i(vshift) i(vilb) v(gls) v(xdut.gate) v(xlead_bias.drop) v(xlead_bias.kref)
+ v(top) v(xlead_bias.top) v(xlead_bias.vin) v(xlead_bias.mid) v(xlead_bias.rgate)
op
let r_ohm = 5e-3 / abs(i(vtop))
let servo_ua = -1e6 * (i(vservo) + 2 * i(vshift))
let gls_v = v(gls)
let gate_v = v(xdut.gate)
let servo_error_mv = 1e3 * (v(xlead_bias.drop) - v(xlead_bias.kref))
print r_ohm > figures.txt
print servo_ua >> figures.txt
print gls_v >> figures.txt
print gate_v >> figures.txt
print servo_error_mv >> figures.txt
set r_mid = "$&r_ohm"
let mid_offset_mv = 1e3 * (v(xlead_bias.mid) - v(top))
let replica_gm_us = 1e6 * (v(xlead_bias.top) - v(xlead_bias.drop)) / (64 * r_ohm) / (v(xlead_bias.top) - v(xlead_bias.vin))
set replica_gm = "$&replica_gm_us"
print mid_offset_mv >> figures.txt

* R over z's DC level, the shift following the top plate
alterparam zshift = 0.06
reset
op
let r_up = 5e-3 / abs(i(vtop))
set r_up = "$&r_up"
alterparam zshift = -0.06
reset
op
let r_down = 5e-3 / abs(i(vtop))
let r_z_high_pct = 100 * ($r_up / $r_mid - 1)
let r_z_low_pct = 100 * (r_down / $r_mid - 1)
print r_z_high_pct >> figures.txt
print r_z_low_pct >> figures.txt

* gmC of a base unit, then R gmC at the corner
alterparam zshift = 0
reset
ac lin 1 100k 100k
let gm_ms = real(i(vout)) * 1e3
let r_gmc = $r_mid * gm_ms / 1e3
print gm_ms >> figures.txt
print r_gmc >> figures.txt
let replica_gm_ratio = 8e-3 * $replica_gm / gm_ms
print replica_gm_ratio >> figures.txt
set r_gmc = "$&r_gmc"

* z and the top plate driven together at 10 MHz: the channel carries nothing, and what is
* left is the load that the top plate and the sense put on z
alterparam vtop_ac = 1
reset
ac lin 1 10meg 10meg
let top_g_us = -1e6 * real(i(vz) + i(vtop))
let top_c_ff = -1e15 * imag(i(vz) + i(vtop)) / (2 * pi * 1e7)
print top_g_us >> figures.txt
print top_c_ff >> figures.txt

* the same process, passives and trim code at 27 C and 3.3 V, where the trim is set; the
* temperature is set after the reset, which restores the deck's .temp
alterparam vtop_ac = 0
alterparam vdd = 3.3
alterparam vlogic = 1.8
reset
option temp = 27
op
let r_27 = 5e-3 / abs(i(vtop))
set r_27 = "$&r_27"
ac lin 1 100k 100k
let r_gmc_27 = $r_27 * real(i(vout))
let r_gmc_track_pct = 100 * ($r_gmc / r_gmc_27 - 1)
print r_gmc_27 >> figures.txt
print r_gmc_track_pct >> figures.txt
.endc
.end
