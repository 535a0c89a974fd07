ag_phase: the Arbel-Goldminz cell's own phase at f0, the cell A and cell B parts of the loop-phase budget (schematic)

vdd vdd 0 {vdd}
xdut inp inn out ib vdd 0 ag_cell

* inputs at vcm through 50 ohm, output held at vcm, so only the cell's inner nodes add phase
vinp inps 0 dc {vdd/2} ac 0.5
vinn inns 0 dc {vdd/2} ac 0.5 180
rinp inps inp 50
rinn inns inn 50
vout out 0 dc {vdd/2} ac 0

iib 0 ib dc 27.5u
rib ib 0 10meg

* cell A's own ag_cell_a beside it, on its own sources
xcella inpa inna outa iba vdd 0 ag_cell_a
vinpa inpsa 0 dc {vdd/2} ac 0.5
vinna innsa 0 dc {vdd/2} ac 0.5 180
rinpa inpsa inpa 50
rinna innsa inna 50
vouta outa 0 dc {vdd/2} ac 0
iiba 0 iba dc 27.5u
riba iba 0 10meg

.control
save i(vout) i(vouta)

* cell A at the 10 MHz code (4 IU) and the top code (16 IU), at their own f0
ac lin 1 10meg 10meg
let phase_a_10mhz_deg = 180 / pi * ph(i(vout))
let phase_cell_a_10mhz_deg = 180 / pi * ph(i(vouta))
print phase_a_10mhz_deg phase_cell_a_10mhz_deg > figures.txt
alter iib dc = 110u
alter iiba dc = 110u
ac lin 1 30meg 30meg
let phase_a_top_deg = 180 / pi * ph(i(vout))
let phase_cell_a_top_deg = 180 / pi * ph(i(vouta))
print phase_a_top_deg phase_cell_a_top_deg >> figures.txt

* gm at the top code's current
ac lin 1 100k 100k
let gm_110u_ms = real(i(vout)) * 1e3
let gm_cell_a_110u_ms = real(i(vouta)) * 1e3
print gm_110u_ms gm_cell_a_110u_ms >> figures.txt

* a unit of cell B or C at the Q = 1 current, at both codes' f0
alter iib dc = 80u
ac lin 1 10meg 10meg
let phase_b_10mhz_deg = 180 / pi * ph(i(vout))
print phase_b_10mhz_deg >> figures.txt
ac lin 1 30meg 30meg
let phase_b_top_deg = 180 / pi * ph(i(vout))
print phase_b_top_deg >> figures.txt
.endc
.end
