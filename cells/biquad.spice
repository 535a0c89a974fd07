* VDGA biquad: LP from in1, BP from in2, HP from in3
.subckt biquad in1 in2 in3 out vcm iref f0_code0 f0_code1 f0_code2 f0_code3
+ qh0 qh1 qh2 qh3 ql0 ql1 ql2 ql3 lt0 lt1 lt2 lt3 vdd vss

xbank iref f0_code0 f0_code1 f0_code2 f0_code3 qh0 qh1 qh2 qh3 ql0 ql1 ql2 ql3
+ iba1 iba2 ih1 il1 ih2 il2 ihx1 ilx1 ihx2 ilx2 ibuf vup gn gp vdn ilb vdd vss mirror_bank
xclamp_bias vcm vup vdn gp gn vdd vss clamp_bias
xlead_bias ilb lt0 lt1 lt2 lt3 gls glsr vdd vss lead_bias

* VDGA1 takes the H cell as B (beta1 = Q), VDGA2 the L cell as B (beta2 = 1/Q)
xv1 in1 w2 in2 w1 wf1 vcm gls gp gn iba1 ih1 ihx1 il1 ilx1 vdd vss vdga
xv2 w1 w2 in3 w2 wf2 vcm gls gp gn iba2 il2 ilx2 ih2 ihx2 vdd vss vdga

* cell C's feedback leaves each VDGA on wf and returns on a metal link, the point where
* ccva_loop breaks the loop
rlink1 w1 wf1 sky130_fd_pr__res_generic_m1 w=1 l=1
rlink2 w2 wf2 sky130_fd_pr__res_generic_m1 w=1 l=1

* the servo's own sink line leaves lead_bias on glsr and returns on a metal link, the point where
* servo_loop breaks its loop; the leads' sinks hang on gls, the driven side
rlink3 gls glsr sky130_fd_pr__res_generic_m1 w=1 l=1

xbuffer w2 out ibuf vdd vss sf_buffer

* vcm decoupling, keeps vcm an AC ground against the 1k from the bench
xcvcm vcm vss sky130_fd_pr__cap_mim_m3_1 W=122 L=122
* estimated routing of w1 and w2 between the VDGAs and the buffer, outside the drawn block
cwire_w1 w1 vss 20f
cwire_w2 w2 vss 30f
.ends biquad
