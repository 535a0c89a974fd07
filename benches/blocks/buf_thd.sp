sf_buffer distortion, 50 mV peak at 10 MHz through 1.2 kOhm into 1 pF, schematic
vdd vdd 0 {vdd}
vsig src 0 dc {vdd/2} sin({vdd/2} 0.05 10e6)
rsrc src in 1.2k
xdut in out ib vdd 0 sf_buffer
cload out 0 1p
iib 0 ib 20u
rib ib 0 10meg
.options reltol=1e-5 abstol=1e-13 vntol=1e-8

.control
save v(out)
tran 0.05n 1.3u 0.3u 0.05n

* ten periods on a uniform grid, last point dropped
linearize v(out)
let samples = length(time) - 1
let t = time[0, samples - 1]
let x = v(out)[0, samples - 1]
let x = x - mean(x)

* harmonics by direct projection
let w = 2 * pi * 10e6
let h1 = sqrt(mean(x * cos(w * t)) ^ 2 + mean(x * sin(w * t)) ^ 2)
let h2 = sqrt(mean(x * cos(2 * w * t)) ^ 2 + mean(x * sin(2 * w * t)) ^ 2)
let h3 = sqrt(mean(x * cos(3 * w * t)) ^ 2 + mean(x * sin(3 * w * t)) ^ 2)
let h4 = sqrt(mean(x * cos(4 * w * t)) ^ 2 + mean(x * sin(4 * w * t)) ^ 2)
let h5 = sqrt(mean(x * cos(5 * w * t)) ^ 2 + mean(x * sin(5 * w * t)) ^ 2)
let thd_pct = 100 * sqrt(h2 ^ 2 + h3 ^ 2 + h4 ^ 2 + h5 ^ 2) / h1
echo "thd_pct = $&thd_pct" >> figures.txt
.endc
.end
