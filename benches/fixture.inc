* the filter with its code lines and the ADC's sampling capacitor
.include cells/ccva.spice
.include cells/vdga.spice
.include cells/biquad.spice
.include benches/codes.inc

cadc out 0 1p

xdut in1 in2 in3 out vcm iref f0_code0 f0_code1 f0_code2 f0_code3 qh0 qh1 qh2 qh3 ql0 ql1 ql2 ql3 lt0 lt1 lt2 lt3 vdd 0 biquad
