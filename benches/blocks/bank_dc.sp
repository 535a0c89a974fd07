mirror_bank dc currents, overhead and compliance (block bench, schematic)

.param f0b0=0 f0b1=0 f0b2=0 f0b3=0
.param qhb0=0 qhb1=0 qhb2=0 qhb3=1
.param qlb0=0 qlb1=0 qlb2=0 qlb3=0

vdd vdd 0 {vdd}

* bench current with its source resistance
iiref vdd irefs 20u
riref vdd irefs 10meg
vmiref irefs iref 0
vmvdd vdd vdd_dut 0

* code lines, 1 kohm drivers
vf0 f0s0 0 {vlogic*f0b0}
vf1 f0s1 0 {vlogic*f0b1}
vf2 f0s2 0 {vlogic*f0b2}
vf3 f0s3 0 {vlogic*f0b3}
vh0 qhs0 0 {vlogic*qhb0}
vh1 qhs1 0 {vlogic*qhb1}
vh2 qhs2 0 {vlogic*qhb2}
vh3 qhs3 0 {vlogic*qhb3}
vl0 qls0 0 {vlogic*qlb0}
vl1 qls1 0 {vlogic*qlb1}
vl2 qls2 0 {vlogic*qlb2}
vl3 qls3 0 {vlogic*qlb3}
rf0 f0s0 f0c0 1k
rf1 f0s1 f0c1 1k
rf2 f0s2 f0c2 1k
rf3 f0s3 f0c3 1k
rh0 qhs0 qhc0 1k
rh1 qhs1 qhc1 1k
rh2 qhs2 qhc2 1k
rh3 qhs3 qhc3 1k
rl0 qls0 qlc0 1k
rl1 qls1 qlc1 1k
rl2 qls2 qlc2 1k
rl3 qls3 qlc3 1k

xdut iref f0c0 f0c1 f0c2 f0c3 qhc0 qhc1 qhc2 qhc3 qlc0 qlc1 qlc2 qlc3
+ iba1 iba2 ih1 il1 ih2 il2 ihx1 ilx1 ihx2 ilx2 ibuf iup ign igp isink ilb vdd_dut 0 mirror_bank

* lead bias line held near its level in the filter, clamp lines into clamp_bias as in the
* filter, vcm from mid-rail through 1 kOhm
vlilb ilb 0 0.6
vmup iup lup 0
vmgn ign lgn 0
vmgp igp lgp 0
vmsink isink lsink 0
vmid mid 0 {vdd / 2}
rmid mid vcm 1k
xclamp vcm lup lsink lgp lgn vdd 0 clamp_bias

* a w clamp on the clamp lines with w held at vcm, for its rest current
vw w vcm 0
xwclamp w lgp lgn vdd 0 w_clamp

* output current sense
vmba1 iba1 lba1 0
vmba2 iba2 lba2 0
vmh1 ih1 lh1 0
vml1 il1 ll1 0
vmh2 ih2 lh2 0
vml2 il2 ll2 0
vmhx1 ihx1 lhx1 0
vmlx1 ilx1 llx1 0
vmhx2 ihx2 lhx2 0
vmlx2 ilx2 llx2 0
vmbuf ibuf lbuf 0

* ib inputs of the cells, diode loads at 80 uA density
xlba1 lba1 lba1 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
xlba2 lba2 lba2 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
xlh1 lh1 lh1 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
xll1 ll1 ll1 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
xlh2 lh2 lh2 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
xll2 ll2 ll2 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
xlhx1 lhx1 lhx1 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
xllx1 llx1 llx1 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
xlhx2 lhx2 lhx2 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
xllx2 llx2 llx2 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
xlbuf lbuf lbuf 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* second bank at the top codes, every output held by one swept source
iiref2 vdd irefs2 20u
riref2 vdd irefs2 10meg
vlogic2 ltop 0 {vlogic}
rt0 ltop t0 1k
rt1 ltop t1 1k
rt2 ltop t2 1k
rt3 ltop t3 1k
rt4 ltop t4 1k
rt5 ltop t5 1k
rt6 ltop t6 1k
rt7 ltop t7 1k
rt8 ltop t8 1k
rt9 ltop t9 1k
rt10 ltop t10 1k
rt11 ltop t11 1k
xsw irefs2 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11
+ sba1 sba2 sh1 sl1 sh2 sl2 shx1 slx1 shx2 slx2 sbuf sup sgn sgp ssink slb vdd 0 mirror_bank
vslb slb 0 0.6
xclamp2 vcm sup ssink sgp sgn vdd 0 clamp_bias
vout vo 0 1.0
vsba1 sba1 vo 0
vsba2 sba2 vo 0
vsh1 sh1 vo 0
vsl1 sl1 vo 0
vsh2 sh2 vo 0
vsl2 sl2 vo 0
vshx1 shx1 vo 0
vslx1 slx1 vo 0
vshx2 shx2 vo 0
vslx2 slx2 vo 0
vsbuf sbuf vo 0

.control
save i(vmba1) i(vmba2) i(vmh1) i(vml1) i(vmh2) i(vml2) i(vmhx1) i(vmlx1) i(vmhx2) i(vmlx2) i(vmbuf) i(vmvdd) i(vmiref)
+ i(vmup) i(vmgn) i(vmgp) i(vmsink)
+ i(vsba1) i(vsba2) i(vsh1) i(vsl1) i(vsh2) i(vsl2) i(vshx1) i(vslx1) i(vshx2) i(vslx2) i(vsbuf)

* f0 code 0, qh 8, ql 0
op
let iba1_code0_ua = i(vmba1)*1e6
let iba2_code0_ua = i(vmba2)*1e6
print iba1_code0_ua iba2_code0_ua >> figures.txt

* f0 code 15
alterparam f0b0=1
alterparam f0b1=1
alterparam f0b2=1
alterparam f0b3=1
reset
op
let iba1_code15_ua = i(vmba1)*1e6
let iba2_code15_ua = i(vmba2)*1e6
let ih1_ua = i(vmh1)*1e6
let il1_ua = i(vml1)*1e6
let ih2_ua = i(vmh2)*1e6
let il2_ua = i(vml2)*1e6
let ihx1_ua = i(vmhx1)*1e6
let ihx2_ua = i(vmhx2)*1e6
let ilx1_ua = i(vmlx1)*1e6
let ilx2_ua = i(vmlx2)*1e6
let ibuf_ua = i(vmbuf)*1e6
let hl1_ratio = i(vmh1)/i(vml1)
let hl2_ratio = i(vmh2)/i(vml2)
print iba1_code15_ua iba2_code15_ua ih1_ua il1_ua ih2_ua il2_ua >> figures.txt
print ihx1_ua ihx2_ua ilx1_ua ilx2_ua ibuf_ua hl1_ratio hl2_ratio >> figures.txt
let iup_ua = i(vmup)*1e6
let ign_ua = i(vmgn)*1e6
let igp_ua = -i(vmgp)*1e6
let isink_ua = -i(vmsink)*1e6
print iup_ua ign_ua igp_ua isink_ua >> figures.txt
let gp_v = v(lgp)
let gn_v = v(lgn)
print gp_v gn_v >> figures.txt

* rest current of each w clamp device, w at vcm
let clamp_p_rest_ua = abs(@m.xwclamp.xmp1.msky130_fd_pr__pfet_g5v0d10v5[id]) * 1e6
let clamp_n_rest_ua = abs(@m.xwclamp.xmn1.msky130_fd_pr__nfet_g5v0d10v5[id]) * 1e6
print clamp_p_rest_ua clamp_n_rest_ua >> figures.txt

* top codes: qh 15, ql 15
alterparam qhb0=1
alterparam qhb1=1
alterparam qhb2=1
alterparam qlb0=1
alterparam qlb1=1
alterparam qlb2=1
alterparam qlb3=1
reset
op
let iout = i(vmba1)+i(vmba2)+i(vmh1)+i(vml1)+i(vmh2)+i(vml2)+i(vmhx1)+i(vmlx1)+i(vmhx2)+i(vmlx2)+i(vmbuf)+i(vmup)+i(vmgn)
let overhead_ma = (i(vmvdd)+i(vmiref)-iout)*1e3
let ihx1_top_ua = i(vmhx1)*1e6
let ilx1_top_ua = i(vmlx1)*1e6
print overhead_ma ihx1_top_ua ilx1_top_ua >> figures.txt

* vds - vdsat of every cascode with every unit on, and of the two clamp-line units that have none
let least = 1e3
foreach device mnrefc mnmc mncoisink mncba1u mncba1b0 mncba1b1 mncba1b2 mncba1b3 mncba2u mncba2b0 mncba2b1 mncba2b2 mncba2b3 mnchx1b0 mnchx1b1 mnchx1b2 mnchx1b3 mnchx2b0 mnchx2b1 mnchx2b2 mnchx2b3 mnclx1b0 mnclx1b1 mnclx1b2 mnclx1b3 mnclx2b0 mnclx2b1 mnclx2b2 mnclx2b3
  let margin = 1e3 * (abs(@m.xdut.x{$device}.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.x{$device}.msky130_fd_pr__nfet_g5v0d10v5[vdsat]))
  echo "margin_{$device}_mv = $&margin" >> figures.txt
  if margin < least
    let least = margin
  end
end
foreach device mpmc mpocih1 mpocil1 mpocih2 mpocil2 mpocibuf mpociup mpocilb mpfcba1 mpfcba2 mpfchx1 mpfchx2 mpfclx1 mpfclx2 mpocba1 mpocba2 mpochx1 mpochx2 mpoclx1 mpoclx2
  let margin = 1e3 * (abs(@m.xdut.x{$device}.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.x{$device}.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))
  echo "margin_{$device}_mv = $&margin" >> figures.txt
  if margin < least
    let least = margin
  end
end
let cascode_margin_min_mv = least
print cascode_margin_min_mv >> figures.txt
let margin_mnigp_mv = 1e3 * (abs(@m.xdut.xmnigp.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xmnigp.msky130_fd_pr__nfet_g5v0d10v5[vdsat]))
let margin_mpoign_mv = 1e3 * (abs(@m.xdut.xmpoign.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xmpoign.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))
print margin_mnigp_mv margin_mpoign_mv >> figures.txt

* compliance of every output at the top codes, against nominal
dc vout 0.6 1.5 0.01
let worst = 0
foreach line vsba1 vsba2
  let err = vecmax(abs(i($line)/110u-1))*100
  if err > worst
    let worst = err
  end
end
foreach line vsh1 vsl1 vsh2 vsl2
  let err = vecmax(abs(i($line)/80u-1))*100
  if err > worst
    let worst = err
  end
end
foreach line vshx1 vslx1 vshx2 vslx2
  let err = vecmax(abs(i($line)/150u-1))*100
  if err > worst
    let worst = err
  end
end
let err = vecmax(abs(i(vsbuf)/20u-1))*100
if err > worst
  let worst = err
end
let compliance_err_pct = worst
print compliance_err_pct >> figures.txt

dc vout 0.6 1.4 0.01
let worst = 0
foreach line vsba1 vsba2
  let err = vecmax(abs(i($line)/110u-1))*100
  if err > worst
    let worst = err
  end
end
foreach line vsh1 vsl1 vsh2 vsl2
  let err = vecmax(abs(i($line)/80u-1))*100
  if err > worst
    let worst = err
  end
end
foreach line vshx1 vslx1 vshx2 vslx2
  let err = vecmax(abs(i($line)/150u-1))*100
  if err > worst
    let worst = err
  end
end
let err = vecmax(abs(i(vsbuf)/20u-1))*100
if err > worst
  let worst = err
end
let compliance_err_1v4_pct = worst
print compliance_err_1v4_pct >> figures.txt
.endc
.end
