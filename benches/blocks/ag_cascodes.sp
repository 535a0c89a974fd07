ag_cascodes: cell A's cascodes in the filter at the top f0 and Q = 2 codes, and ag_cell_a alone at 110 uA
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/biquad.spice
.include @ROOT@/benches/codes.inc
.include @ROOT@/benches/supply.inc
.include @ROOT@/benches/drive_ac.inc
.param drive1 = 0 drive2 = 1 drive3 = 0
.param f0_code = {f0_top} q_code = {q2}

cadc out 0 1p
xdut in1 in2 in3 out vcm iref f0_code0 f0_code1 f0_code2 f0_code3 qh0 qh1 qh2 qh3 ql0 ql1 ql2 ql3 lt0 lt1 lt2 lt3 vdd 0 biquad

* ag_cell_a alone at the top code's current, inputs at mid-rail, output held at mid-rail plus vshift
vcella ina 0 {vdd / 2}
vmida mida 0 {vdd / 2}
vshift outa mida dc 0
iiba 0 iba 110u
xcella ina ina outa iba vdd 0 ag_cell_a
