model filter: the whole filter at the 10 MHz code, BP at the Q = 1 and Q = 2 codes, LP noise
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/biquad.spice
.include @ROOT@/benches/codes.inc
.include @ROOT@/benches/supply.inc
.include @ROOT@/benches/drive_ac.inc
.param drive1 = 0 drive2 = 1 drive3 = 0
.param f0_code = {f0_10mhz} q_code = {q1}

cadc out 0 1p
xdut in1 in2 in3 out vcm iref f0_code0 f0_code1 f0_code2 f0_code3 qh0 qh1 qh2 qh3 ql0 ql1 ql2 ql3 lt0 lt1 lt2 lt3 vdd 0 biquad
