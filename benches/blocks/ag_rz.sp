ag_cell output resistance at out with both inputs at vcm (schematic)

vdd vdd 0 {vdd}
xdut inp inn out ib vdd 0 ag_cell

vinp inps 0 dc {vdd/2}
vinn inns 0 dc {vdd/2}
rinp inps inp 50
rinn inns inn 50
vout out 0 dc {vdd/2} ac 1

iib 0 ib dc 15u
rib ib 0 10meg

.control
save i(vout)

* r_z from the in-phase current at 1 kHz
ac lin 1 1k 1k
let rz_15u_kohm = -1 / real(i(vout)) / 1e3
print rz_15u_kohm >> figures.txt
alter iib dc = 80u
ac lin 1 1k 1k
let rz_80u_kohm = -1 / real(i(vout)) / 1e3
print rz_80u_kohm >> figures.txt

* switched-off unit
alter iib dc = 0
ac lin 1 1k 1k
let rz_off_mohm = -1 / real(i(vout)) / 1e6
print rz_off_mohm >> figures.txt
op
let iout_off_na = abs(i(vout)) * 1e9
print iout_off_na >> figures.txt
.endc
.end
