* voltage differencing gain amplifier with its floating capacitor
.subckt vdga p n cap w wf vcm glead gp gn iba ibb ibbx ibc ibcx vdd vss

* cell A drives the inner node z
xa p n z iba vdd vss ag_cell

xccva z w wf vcm gp gn ibb ibbx ibc ibcx vdd vss ccva

* lead: p device in triode between z and the top plate, n-well on vcm, so its conductance
* tracks gmC through the gate level from lead_bias
xlead c0 lg z vcm sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=240 nf=16 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* gate feed: 40 um of channel in triode as two L = 20 devices in series (the models stop at
* L = 20), a high impedance from glead so the lead's gate rides on z
xfeed1 lg vdd fmid vss sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xfeed2 fmid vdd glead vss sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* 4 pF floating capacitor as four units (the generator stops at 30 um a side), top plate (c0)
* on the lead, metal 3 bottom plate on the pin, which the source drives
xcap0 c0 cap sky130_fd_pr__cap_mim_m3_1 W=22.36 L=22.36
xcap1 c0 cap sky130_fd_pr__cap_mim_m3_1 W=22.36 L=22.36
xcap2 c0 cap sky130_fd_pr__cap_mim_m3_1 W=22.36 L=22.36
xcap3 c0 cap sky130_fd_pr__cap_mim_m3_1 W=22.36 L=22.36
.ends vdga
