* bank, clamp and lead bias, joined as in the filter
xbank iref f0_code0 f0_code1 f0_code2 f0_code3 qh0 qh1 qh2 qh3 ql0 ql1 ql2 ql3
+ iba1 iba2 ih1 il1 ih2 il2 ihx1 ilx1 ihx2 ilx2 ibuf vup gn gp vdn ilb vdd 0 mirror_bank
xclamp_bias vcm vup vdn gp gn vdd 0 clamp_bias
xlead_bias ilb lt0 lt1 lt2 lt3 gls glsr vdd 0 lead_bias
