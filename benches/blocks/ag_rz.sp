ag_cell output resistance at out with both inputs at vcm, and cell A's ag_cell_a at 110 uA (schematic)

vdd vdd 0 {vdd}
xdut inp inn out ib vdd 0 ag_cell

vinp inps 0 dc {vdd/2}
vinn inns 0 dc {vdd/2}
rinp inps inp 50
rinn inns inn 50
vmid mid 0 dc {vdd/2}
vout out mid dc 0 ac 1

iib 0 ib dc 15u
rib ib 0 10meg

* ag_cell_a at the top f0 code's current
xcella inp inn outa iba vdd 0 ag_cell_a
vshift outa mid dc 0 ac 1
iiba 0 iba dc 110u
riba iba 0 10meg

.control
save i(vout) i(vshift)

* r_z from the in-phase current at 1 kHz
ac lin 1 1k 1k
let rz_15u_kohm = -1 / real(i(vout)) / 1e3
print rz_15u_kohm >> figures.txt
alter iib dc = 80u
ac lin 1 1k 1k
let rz_80u_kohm = -1 / real(i(vout)) / 1e3
print rz_80u_kohm >> figures.txt

* both cells at 110 uA with the output at vcm - 0.15 V, vcm and vcm + 0.15 V
alter iib dc = 110u
alter vout dc = -0.15
alter vshift dc = -0.15
ac lin 1 1k 1k
let rz_110u_lo_kohm = -1 / real(i(vout)) / 1e3
let rz_a_110u_lo_kohm = -1 / real(i(vshift)) / 1e3
print rz_110u_lo_kohm rz_a_110u_lo_kohm >> figures.txt
alter vout dc = 0
alter vshift dc = 0
ac lin 1 1k 1k
let rz_110u_mid_kohm = -1 / real(i(vout)) / 1e3
let rz_a_110u_mid_kohm = -1 / real(i(vshift)) / 1e3
print rz_110u_mid_kohm rz_a_110u_mid_kohm >> figures.txt
alter vout dc = 0.15
alter vshift dc = 0.15
ac lin 1 1k 1k
let rz_110u_hi_kohm = -1 / real(i(vout)) / 1e3
let rz_a_110u_hi_kohm = -1 / real(i(vshift)) / 1e3
print rz_110u_hi_kohm rz_a_110u_hi_kohm >> figures.txt

* output capacitance at vcm, which adds to z
alter vout dc = 0
alter vshift dc = 0
ac lin 1 1meg 1meg
let cz_110u_ff = -imag(i(vout)) / (2 * pi * 1e6) * 1e15
let cz_a_110u_ff = -imag(i(vshift)) / (2 * pi * 1e6) * 1e15
let cz_a_added_ff = cz_a_110u_ff - cz_110u_ff
print cz_110u_ff cz_a_110u_ff cz_a_added_ff >> figures.txt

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
