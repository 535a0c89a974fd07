vdga_phase: excess phase of one VDGA as an integrator at the top f0 code and the Q = 1 code
.include benches/codes.inc
.include benches/supply.inc
.include build/lvs/ag_cell.spice
.include build/lvs/lead_bias.spice
.param f0_code = {f0_top} q_code = {q1}

xdut p n cap w wf vcm gls gp gn iba ibb ibbx ibc ibcx vdd 0 vdga

* w returns to cell C's inverting input on the metal link of the filter
rlink w wf sky130_fd_pr__res_generic_m1 w=1 l=1

* the unused capacitor pin is tied to vss, vcm decoupled as on chip
vcap cap 0 0
cvcm vcm 0 30p

* p driven around mid-rail; n follows w below 20 Hz, which closes the DC loop that the
* filter closes through w2, and is an AC ground at f0
vp p mid dc 0 ac 1
rfb w n 10meg
cfb n 0 1n

* top f0 code (IBA = 16 IU) and the Q = 1 code: base units of B and C on, extra units off
iiba 0 iba dc 100u
riba iba 0 10meg
iibb 0 ibb dc 80u
ribb ibb 0 10meg
iibc 0 ibc dc 80u
ribc ibc 0 10meg
ribbx ibbx 0 10meg
ribcx ibcx 0 10meg

* clamp gates set to open the clamp 0.3 V outside the window, so it stays off here
vgp gp 0 {vdd / 2 + 0.3 - 0.95}
vgn gn 0 {vdd / 2 - 0.3 + 0.8}

* the servo line from lead_bias with the bank's 20 uA, at the typical lead trim code
xlead_bias ilb lt0 lt1 lt2 lt3 gls gls vdd 0 lead_bias
iilb 0 ilb dc 20u
rilb ilb 0 10meg

* load: cell A of the next VDGA on w
xload w mid zload ibload vdd 0 ag_cell
vzload zload mid 0
iibl 0 ibload dc 100u
ribl ibload 0 10meg

.control
save v(w) v(p)
ac lin 1 33meg 33meg
let excess_phase_deg = real(180 / pi * ph(v(w) / v(p)) + 90)
print excess_phase_deg
.endc
.end
