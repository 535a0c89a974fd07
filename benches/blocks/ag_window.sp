ag_cell tail currents over the input common-mode window vcm +- 0.15 V, stack headroom (schematic)

vdd vdd 0 {vdd}
xdut inp inn out ib vdd 0 ag_cell

* both inputs on one common-mode source through 50 ohm, output held at vcm
vcmin cms 0 dc {vdd/2}
rinp cms inp 50
rinn cms inn 50
vout out 0 dc {vdd/2}

iib 0 ib dc 80u
rib ib 0 10meg

* cell A's ag_cell_a at the top f0 code's current on the same common-mode source
xcella inpa inna outa iba vdd 0 ag_cell_a
rinpa cms inpa 50
rinna cms inna 50
vouta outa 0 dc {vdd/2}
iiba 0 iba dc 110u
riba iba 0 10meg

.control
save @m.xdut.xmn8.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xmn9.msky130_fd_pr__nfet_g5v0d10v5[id]
save @m.xdut.xmp8.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xmp9.msky130_fd_pr__pfet_g5v0d10v5[id]
save v(cms) v(inp) v(xdut.spa) v(xdut.sna)
save @m.xcella.xmn8.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xcella.xmn9.msky130_fd_pr__nfet_g5v0d10v5[id]
save @m.xcella.xmp8.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xcella.xmp9.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xdut.xmp1.msky130_fd_pr__pfet_g5v0d10v5[vth] @m.xdut.xmn1.msky130_fd_pr__nfet_g5v0d10v5[vth]
save @m.xdut.xmp8.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xmn8.msky130_fd_pr__nfet_g5v0d10v5[vdsat]

* headroom at vcm and 80 uA
op
let vov_p = v(xdut.spa) - v(inp) - @m.xdut.xmp1.msky130_fd_pr__pfet_g5v0d10v5[vth]
let vdsat_p = @m.xdut.xmp8.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
let vov_n = v(inp) - v(xdut.sna) - @m.xdut.xmn1.msky130_fd_pr__nfet_g5v0d10v5[vth]
let vdsat_n = @m.xdut.xmn8.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let headroom_p_v = vov_p + vdsat_p
let headroom_stack_v = vov_n + vdsat_n + vov_p + vdsat_p
print headroom_p_v headroom_stack_v >> figures.txt
let vlo = v(cms) - 0.15
let vhi = v(cms) + 0.15
set lo = "$&vlo"
set hi = "$&vhi"

* each doublet tail against its nominal IB over the window
foreach current 80u 110u 150u
  alter iib dc = $current
  dc vcmin $lo $hi 0.01
  let t1 = vecmin(abs(@m.xdut.xmn8.msky130_fd_pr__nfet_g5v0d10v5[id]))
  let t2 = vecmin(abs(@m.xdut.xmn9.msky130_fd_pr__nfet_g5v0d10v5[id]))
  let t3 = vecmin(abs(@m.xdut.xmp8.msky130_fd_pr__pfet_g5v0d10v5[id]))
  let t4 = vecmin(abs(@m.xdut.xmp9.msky130_fd_pr__pfet_g5v0d10v5[id]))
  let t12 = (t1 + t2 - abs(t1 - t2)) / 2
  let t34 = (t3 + t4 - abs(t3 - t4)) / 2
  let tmin = (t12 + t34 - abs(t12 - t34)) / 2
  let nominal = $current
  let pct = 100 * tmin / nominal
  echo "tail_min_pct_$current = $&pct" >> figures.txt
end

* the same for ag_cell_a at 110 uA, from the last sweep
let t1 = vecmin(abs(@m.xcella.xmn8.msky130_fd_pr__nfet_g5v0d10v5[id]))
let t2 = vecmin(abs(@m.xcella.xmn9.msky130_fd_pr__nfet_g5v0d10v5[id]))
let t3 = vecmin(abs(@m.xcella.xmp8.msky130_fd_pr__pfet_g5v0d10v5[id]))
let t4 = vecmin(abs(@m.xcella.xmp9.msky130_fd_pr__pfet_g5v0d10v5[id]))
let t12 = (t1 + t2 - abs(t1 - t2)) / 2
let t34 = (t3 + t4 - abs(t3 - t4)) / 2
let tmin = (t12 + t34 - abs(t12 - t34)) / 2
let tail_min_pct_cell_a_110u = 100 * tmin / 110u
print tail_min_pct_cell_a_110u >> figures.txt
.endc
.end
