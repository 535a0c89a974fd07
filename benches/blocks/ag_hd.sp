ag_cell second and third harmonic of the output current, 50 mV peak differential at 1 MHz (schematic)

vdd vdd 0 {vdd}
xdut inp inn out ib vdd 0 ag_cell

* antiphase halves of a 50 mV peak differential tone through 50 ohm
vinp inps 0 dc {vdd/2} sin({vdd/2} 25m 1meg 0 0 0)
vinn inns 0 dc {vdd/2} sin({vdd/2} 25m 1meg 0 0 180)
rinp inps inp 50
rinn inns inn 50
vout out 0 dc {vdd/2}

iib 0 ib dc 15u
rib ib 0 10meg

.control
save i(vout)
tran 0.5n 6u 2u 0.5n
linearize i(vout)

* harmonics from a DFT over exactly four periods; the last sample repeats the first and is dropped
let npts = length(time) - 1
let t = time[0, npts - 1]
let y = i(vout)[0, npts - 1]
let w = 2 * pi * 1e6
let h1 = sqrt(mean(y * cos(w * t))^2 + mean(y * sin(w * t))^2)
let h2 = sqrt(mean(y * cos(2 * w * t))^2 + mean(y * sin(2 * w * t))^2)
let h3 = sqrt(mean(y * cos(3 * w * t))^2 + mean(y * sin(3 * w * t))^2)
let hd2_pct = 100 * h2 / h1
let hd3_pct = 100 * h3 / h1
let gm_tone_ms = 2 * h1 / 0.05 * 1e3
print hd2_pct hd3_pct gm_tone_ms >> figures.txt
fourier 1meg i(vout)
.endc
.end
