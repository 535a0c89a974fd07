lp: LP DC gain from in1 to out at the 10 MHz and Q = 1 codes, and a DC sweep of in1 over vcm +- 20 mV
.include benches/fixture.inc
.include benches/supply.inc
.include benches/drive_ac.inc
.param drive1 = 1 drive2 = 0 drive3 = 0
.param pick = 0
.param f0_code = {f0_10mhz} q_code = {pick ? q2 : q1}

.control
save v(out) v(xdut.w2) v(vcm) v(xdut.xv1.z) v(xdut.xv2.z) @m.xdut.xbuffer.xm2.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
op
* buffer sink margin at out's lowest, 150 mV below its DC level
let sink_margin_mv = 1000 * (v(out) - 0.15 - @m.xdut.xbuffer.xm2.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
print sink_margin_mv >> figures.txt
ac lin 1 1k 1k
let dc_gain_db = db(v(out))
let core_gain_db = db(v(xdut.w2))
let buffer_gain_db = db(v(out) / v(xdut.w2))
print dc_gain_db core_gain_db buffer_gain_db >> figures.txt

dc vin1 -0.02 0.02 0.005
let sweep_gain_q1_db = db((v(out)[8] - v(out)[0]) / 0.04)
print sweep_gain_q1_db >> figures.txt
alterparam pick = 1
reset
dc vin1 -0.02 0.02 0.005
let sweep_gain_q2_db = db((v(out)[8] - v(out)[0]) / 0.04)
let z2_excursion_q2_mv = 1000 * vecmax(abs(v(xdut.xv2.z) - v(vcm)))
print sweep_gain_q2_db z2_excursion_q2_mv >> figures.txt
.endc
.end
