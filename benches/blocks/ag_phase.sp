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

.control
save i(vout)

* cell A at the 10 MHz code (4 IU) and the top code (16 IU), at their own f0
ac lin 1 10meg 10meg
let phase_a_10mhz_deg = 180 / pi * ph(i(vout))
print phase_a_10mhz_deg > figures.txt
alter iib dc = 110u
ac lin 1 30meg 30meg
let phase_a_top_deg = 180 / pi * ph(i(vout))
print phase_a_top_deg >> figures.txt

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
