* test input: the tail and reference devices of every unit, found by their nets
.subckt vdga p n cap w wf vcm gls gp gn iba ibb ibbx ibc ibcx vdd vss
X0 xa_xr xa_vpb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=4
X1 xa_spa__w_1_2t3 xa_vpb__a_4t1 vdd__label9xt1 vdd__label9xt2 sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X2 vdd__label9xt7 xa_vpb__a_4t9 xa_spa__w_1_2t8 vdd__label9xt8 sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X3 xa_spb xa_vpb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=4
X4 iba iba vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=4
X5 xa_sna iba vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=4
X6 xa_snb iba vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=4
X7 xa_vpb iba vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=4
X8 xccva_xb_xr xccva_xb_vpb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=4
X9 xccva_xb_spa xccva_xb_vpb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=4
X10 xccva_xb_spb xccva_xb_vpb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=4
X11 ibb ibb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=4
X12 xccva_xb_sna ibb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=4
X13 xccva_xb_snb ibb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=4
X14 xccva_xb_vpb ibb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=4
X15 xccva_xbx_xr xccva_xbx_vpb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=4
X16 xccva_xbx_spa xccva_xbx_vpb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=4
X17 xccva_xbx_spb xccva_xbx_vpb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=4
X18 ibbx ibbx vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=4
X19 xccva_xbx_sna ibbx vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=4
X20 xccva_xbx_snb ibbx vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=4
X21 xccva_xbx_vpb ibbx vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=4
X22 xccva_xc_xr xccva_xc_vpb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=4
X23 xccva_xc_spa xccva_xc_vpb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=4
X24 xccva_xc_spb xccva_xc_vpb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=4
X25 ibc ibc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=4
X26 xccva_xc_sna ibc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=4
X27 xccva_xc_snb ibc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=4
X28 xccva_xc_vpb ibc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=4
X29 xccva_xcx_xr xccva_xcx_vpb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=4
X30 xccva_xcx_spa xccva_xcx_vpb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=4
X31 xccva_xcx_spb xccva_xcx_vpb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=4
X32 ibcx ibcx vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=4
X33 xccva_xcx_sna ibcx vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=4
X34 xccva_xcx_snb ibcx vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=4
X35 xccva_xcx_vpb ibcx vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=4
X36 xa_dp1 xa_snb xa_spa vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=2
X37 vdd vdd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=2
Cw0 xa_spa vss 3.6e-14
Rw1 xa_spa xa_spa__w_1_2t3 0.5
.ends vdga
