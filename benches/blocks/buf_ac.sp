sf_buffer gain, bandwidth, headroom, input capacitance, supply and noise, schematic
vdd vdd 0 {vdd}
vsig src 0 dc {vdd/2} ac 1
rsrc src in 1.2k
xdut in out ib vdd 0 sf_buffer
cload out 0 1p
iib 0 feed 20u
rib feed 0 10meg
vib feed ib 0

.control
* output noise, source resistor included
* noise runs ahead of the save list, which would drop its integrated totals
noise v(out) vsig dec 40 1e5 1e8
let noise_uvrms = onoise_total * 1e6
echo "noise_uvrms = $&noise_uvrms" >> figures.txt

save v(in) v(out) v(src) i(vdd) i(vib) @m.xdut.xm2.msky130_fd_pr__nfet_g5v0d10v5[vdsat]

* operating point
op
let out_dc_v = v(out)
echo "out_dc_v = $&out_dc_v" >> figures.txt
* sink margin at the lowest output, 150 mV under its dc level
let sink_margin_mv = 1000 * (v(out) - 0.15 - @m.xdut.xm2.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
echo "sink_margin_mv = $&sink_margin_mv" >> figures.txt
let supply_ma = 1000 * (i(vib) - i(vdd))
echo "supply_ma = $&supply_ma" >> figures.txt

* gain and bandwidth
ac dec 40 1e3 1e10
let gain = db(v(out) / v(in))
let gain_db = gain[0]
echo "gain_db = $&gain_db" >> figures.txt
* the response falls once, so the points above -3 dB are the leading ones
let path = db(v(out) / v(src)) - db(v(out)[0] / v(src)[0])
let above = path gt -3
let first_below = mean(above) * length(above)
let last_above = first_below - 1
let logf = log10(frequency)
let bw_mhz = 10 ^ (logf[last_above] + (logf[first_below] - logf[last_above]) * (path[last_above] + 3) / (path[last_above] - path[first_below])) / 1e6
echo "bw_mhz = $&bw_mhz" >> figures.txt

* input capacitance at 10 MHz
ac lin 1 10e6 10e6
let iin = (v(src) - v(in)) / 1.2e3
let cin_ff = 1e15 * imag(iin / v(in)) / (2 * pi * frequency)
echo "cin_ff = $&cin_ff" >> figures.txt
.endc
.end
