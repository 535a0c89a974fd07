* voltage differencing gain amplifier with its floating capacitor
.subckt vdga p n cap w wf vcm gp gn iba ibb ibbx ibc ibcx vdd vss

* cell A drives the inner node z
xa p n z iba vdd vss ag_cell

xccva z w wf vcm gp gn ibb ibbx ibc ibcx vdd vss ccva

* 4 pF floating capacitor, top plate (c0) on z, so the metal 3 bottom plate and its
* substrate parasitic hang on the low-impedance side of R
xcap z bottom sky130_fd_pr__cap_mim_m3_1 W=44.7 L=44.7

* lead resistor, cancels the w-node lag (R = C_w / (gmC C))
xlead bottom cap vss sky130_fd_pr__res_high_po W=5.73 L=4.5

* wire loads: bottom plate to substrate (2000 um2 of metal 3), z routing
cbottom bottom vss 40f
cz z vss 10f
.ends vdga
