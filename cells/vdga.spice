* voltage differencing gain amplifier with its floating capacitor and tracking lead
.subckt vdga p n cap w wf vcm gls gp gn iba ibb ibbx ibc ibcx vdd vss

* cell A drives the inner node z
xa p n z iba vdd vss ag_cell_a

xccva z w wf vcm gp gn ibb ibbx ibc ibcx vdd vss ccva

* triode lead from z to the top plate, its gate one servo-set shift below the top plate
xlead z top gls vdd vss lead

* 4 pF floating capacitor as four 1 pF units (the generator stops at 30 um a side), top plate
* (c0) on the triode lead and the metal 3 bottom plate on the driven pin
xcap1 top cap sky130_fd_pr__cap_mim_m3_1 W=22.36 L=22.36
xcap2 top cap sky130_fd_pr__cap_mim_m3_1 W=22.36 L=22.36
xcap3 top cap sky130_fd_pr__cap_mim_m3_1 W=22.36 L=22.36
xcap4 top cap sky130_fd_pr__cap_mim_m3_1 W=22.36 L=22.36

.ends vdga
