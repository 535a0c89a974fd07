q2: the filter in BP at the Q = 2 code, in2 through 20 Ohm, with its lead trim and in1's DC level
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/biquad.spice
.include @ROOT@/benches/codes.inc
.include @ROOT@/benches/supply.inc
.include @ROOT@/benches/drive_ac.inc
.param drive1 = 0 drive2 = 1 drive3 = 0
.param f0_code = {f0_top} q_code = {q2}
.param lead_trim = @TRIM@
.param in1_offset = 0

cadc out 0 1p
xdut in1 in2 in3 out vcm iref f0_code0 f0_code1 f0_code2 f0_code3 qh0 qh1 qh2 qh3 ql0 ql1 ql2 ql3 lt0 lt1 lt2 lt3 vdd 0 biquad
