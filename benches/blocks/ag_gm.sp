ag_cell gm against IB, input and output capacitance, supply current (schematic)

vdd vdd 0 {vdd}
xdut inp inn out ib vdd 0 ag_cell

* inputs at vcm through 50 ohm, output held at vcm
vinp inps 0 dc {vdd/2} ac 0.5
vinn inns 0 dc {vdd/2} ac 0.5 180
rinp inps inp 50
rinn inns inn 50
vout out 0 dc {vdd/2} ac 0

* bias current into ib, mirror output impedance alongside
iib 0 ib dc 80u
rib ib 0 10meg

.control
save i(vout) i(vinp) i(vinn) i(vdd)

* gm from the differential response at 100 kHz
alter iib dc = 5u
ac lin 1 100k 100k
let gm_5u_ms = real(i(vout)) * 1e3
print gm_5u_ms >> figures.txt
alter iib dc = 10u
ac lin 1 100k 100k
let gm_10u_ms = real(i(vout)) * 1e3
print gm_10u_ms >> figures.txt
alter iib dc = 15u
ac lin 1 100k 100k
let gm_15u_ms = real(i(vout)) * 1e3
print gm_15u_ms >> figures.txt
alter iib dc = 20u
ac lin 1 100k 100k
let gm_20u_ms = real(i(vout)) * 1e3
print gm_20u_ms >> figures.txt
alter iib dc = 40u
ac lin 1 100k 100k
let gm_40u_ms = real(i(vout)) * 1e3
print gm_40u_ms >> figures.txt
alter iib dc = 80u
ac lin 1 100k 100k
let gm_80u_ms = real(i(vout)) * 1e3
print gm_80u_ms >> figures.txt

* capacitance of each input with the other at AC ground, then of out
alter vinn ac = 0
alter vinp ac = 1
ac lin 1 1meg 1meg
let cin_inp_ff = -imag(i(vinp)) / (2 * pi * 1e6) * 1e15
print cin_inp_ff >> figures.txt
alter vinp ac = 0
alter vinn ac = 1
alter @vinn[acphase] = 0
ac lin 1 1meg 1meg
let cin_inn_ff = -imag(i(vinn)) / (2 * pi * 1e6) * 1e15
print cin_inn_ff >> figures.txt
alter vinn ac = 0
alter vout ac = 1
ac lin 1 1meg 1meg
let cout_ff = -imag(i(vout)) / (2 * pi * 1e6) * 1e15
print cout_ff >> figures.txt

* supply current besides IB
op
let idd_80u_ma = -i(vdd) * 1e3
print idd_80u_ma >> figures.txt
.endc
.end
