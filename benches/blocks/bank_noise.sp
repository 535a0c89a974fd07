mirror_bank device noise terms with every switch on (block bench, schematic)

vdd vdd 0 {vdd}

* bench current with its source resistance
iiref vdd irefs dc 20u ac 1
riref vdd irefs 10meg
vmiref irefs iref 0
vmvdd vdd vdd_dut 0

* code lines, 1 kohm drivers
vf0 f0s0 0 {vlogic}
vf1 f0s1 0 {vlogic}
vf2 f0s2 0 {vlogic}
vf3 f0s3 0 {vlogic}
vh0 qhs0 0 {vlogic}
vh1 qhs1 0 {vlogic}
vh2 qhs2 0 {vlogic}
vh3 qhs3 0 {vlogic}
vl0 qls0 0 {vlogic}
vl1 qls1 0 {vlogic}
vl2 qls2 0 {vlogic}
vl3 qls3 0 {vlogic}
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
vlilb ilb 0 0.6

* clamp lines into clamp_bias, as in the filter
vmid mid 0 {vdd / 2}
rmid mid vcm 1k
xclamp vcm iup isink igp ign vdd 0 clamp_bias
vlgn ign 0 {vdd / 2 + 0.6}
vlgp igp 0 {vdd / 2 - 0.8}
vlsink isink 0 {vdd / 2 - 0.3}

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

.control
* bank devices, as named in the schematic netlist
* a name missing from the netlist stops the run, so the list must follow the schematic
set devices0 = ( xmnrefc.msky130_fd_pr__nfet_g5v0d10v5 xmnref.msky130_fd_pr__nfet_g5v0d10v5 xmsref.msky130_fd_pr__nfet_g5v0d10v5 xmnb1.msky130_fd_pr__nfet_g5v0d10v5 xmnb2.msky130_fd_pr__nfet_g5v0d10v5 xmpb.msky130_fd_pr__pfet_g5v0d10v5 )
set devices1 = ( xmpb2.msky130_fd_pr__pfet_g5v0d10v5 xmnc1.msky130_fd_pr__nfet_g5v0d10v5 xmnc2.msky130_fd_pr__nfet_g5v0d10v5 xmpc1.msky130_fd_pr__pfet_g5v0d10v5 xmpc2.msky130_fd_pr__pfet_g5v0d10v5 xmnmc.msky130_fd_pr__nfet_g5v0d10v5 )
set devices2 = ( xmnm.msky130_fd_pr__nfet_g5v0d10v5 xmsm.msky130_fd_pr__nfet_g5v0d10v5 xmpm.msky130_fd_pr__pfet_g5v0d10v5 xmpmc.msky130_fd_pr__pfet_g5v0d10v5 xmpoih1.msky130_fd_pr__pfet_g5v0d10v5 xmpocih1.msky130_fd_pr__pfet_g5v0d10v5 )
set devices3 = ( xmpoil1.msky130_fd_pr__pfet_g5v0d10v5 xmpocil1.msky130_fd_pr__pfet_g5v0d10v5 xmpoih2.msky130_fd_pr__pfet_g5v0d10v5 xmpocih2.msky130_fd_pr__pfet_g5v0d10v5 xmpoil2.msky130_fd_pr__pfet_g5v0d10v5 xmpocil2.msky130_fd_pr__pfet_g5v0d10v5 )
set devices4 = ( xmpoibuf.msky130_fd_pr__pfet_g5v0d10v5 xmpocibuf.msky130_fd_pr__pfet_g5v0d10v5 xmncba1u.msky130_fd_pr__nfet_g5v0d10v5 xmnba1u.msky130_fd_pr__nfet_g5v0d10v5 xmsba1u.msky130_fd_pr__nfet_g5v0d10v5 xmncba1b0.msky130_fd_pr__nfet_g5v0d10v5 )
set devices5 = ( xmnba1b0.msky130_fd_pr__nfet_g5v0d10v5 xmsba1b0.msky130_fd_pr__nfet_g5v0d10v5 xmncba1b1.msky130_fd_pr__nfet_g5v0d10v5 xmnba1b1.msky130_fd_pr__nfet_g5v0d10v5 xmsba1b1.msky130_fd_pr__nfet_g5v0d10v5 xmncba1b2.msky130_fd_pr__nfet_g5v0d10v5 )
set devices6 = ( xmnba1b2.msky130_fd_pr__nfet_g5v0d10v5 xmsba1b2.msky130_fd_pr__nfet_g5v0d10v5 xmncba1b3.msky130_fd_pr__nfet_g5v0d10v5 xmnba1b3.msky130_fd_pr__nfet_g5v0d10v5 xmsba1b3.msky130_fd_pr__nfet_g5v0d10v5 xmpfba1.msky130_fd_pr__pfet_g5v0d10v5 )
set devices7 = ( xmpfcba1.msky130_fd_pr__pfet_g5v0d10v5 xmpoba1.msky130_fd_pr__pfet_g5v0d10v5 xmpocba1.msky130_fd_pr__pfet_g5v0d10v5 xmncba2u.msky130_fd_pr__nfet_g5v0d10v5 xmnba2u.msky130_fd_pr__nfet_g5v0d10v5 xmsba2u.msky130_fd_pr__nfet_g5v0d10v5 )
set devices8 = ( xmncba2b0.msky130_fd_pr__nfet_g5v0d10v5 xmnba2b0.msky130_fd_pr__nfet_g5v0d10v5 xmsba2b0.msky130_fd_pr__nfet_g5v0d10v5 xmncba2b1.msky130_fd_pr__nfet_g5v0d10v5 xmnba2b1.msky130_fd_pr__nfet_g5v0d10v5 xmsba2b1.msky130_fd_pr__nfet_g5v0d10v5 )
set devices9 = ( xmncba2b2.msky130_fd_pr__nfet_g5v0d10v5 xmnba2b2.msky130_fd_pr__nfet_g5v0d10v5 xmsba2b2.msky130_fd_pr__nfet_g5v0d10v5 xmncba2b3.msky130_fd_pr__nfet_g5v0d10v5 xmnba2b3.msky130_fd_pr__nfet_g5v0d10v5 xmsba2b3.msky130_fd_pr__nfet_g5v0d10v5 )
set devices10 = ( xmpfba2.msky130_fd_pr__pfet_g5v0d10v5 xmpfcba2.msky130_fd_pr__pfet_g5v0d10v5 xmpoba2.msky130_fd_pr__pfet_g5v0d10v5 xmpocba2.msky130_fd_pr__pfet_g5v0d10v5 xmnchx1b0.msky130_fd_pr__nfet_g5v0d10v5 xmnhx1b0.msky130_fd_pr__nfet_g5v0d10v5 )
set devices11 = ( xmshx1b0.msky130_fd_pr__nfet_g5v0d10v5 xmnchx1b1.msky130_fd_pr__nfet_g5v0d10v5 xmnhx1b1.msky130_fd_pr__nfet_g5v0d10v5 xmshx1b1.msky130_fd_pr__nfet_g5v0d10v5 xmnchx1b2.msky130_fd_pr__nfet_g5v0d10v5 xmnhx1b2.msky130_fd_pr__nfet_g5v0d10v5 )
set devices12 = ( xmshx1b2.msky130_fd_pr__nfet_g5v0d10v5 xmnchx1b3.msky130_fd_pr__nfet_g5v0d10v5 xmnhx1b3.msky130_fd_pr__nfet_g5v0d10v5 xmshx1b3.msky130_fd_pr__nfet_g5v0d10v5 xmpfhx1.msky130_fd_pr__pfet_g5v0d10v5 xmpfchx1.msky130_fd_pr__pfet_g5v0d10v5 )
set devices13 = ( xmpohx1.msky130_fd_pr__pfet_g5v0d10v5 xmpochx1.msky130_fd_pr__pfet_g5v0d10v5 xmnchx2b0.msky130_fd_pr__nfet_g5v0d10v5 xmnhx2b0.msky130_fd_pr__nfet_g5v0d10v5 xmshx2b0.msky130_fd_pr__nfet_g5v0d10v5 xmnchx2b1.msky130_fd_pr__nfet_g5v0d10v5 )
set devices14 = ( xmnhx2b1.msky130_fd_pr__nfet_g5v0d10v5 xmshx2b1.msky130_fd_pr__nfet_g5v0d10v5 xmnchx2b2.msky130_fd_pr__nfet_g5v0d10v5 xmnhx2b2.msky130_fd_pr__nfet_g5v0d10v5 xmshx2b2.msky130_fd_pr__nfet_g5v0d10v5 xmnchx2b3.msky130_fd_pr__nfet_g5v0d10v5 )
set devices15 = ( xmnhx2b3.msky130_fd_pr__nfet_g5v0d10v5 xmshx2b3.msky130_fd_pr__nfet_g5v0d10v5 xmpfhx2.msky130_fd_pr__pfet_g5v0d10v5 xmpfchx2.msky130_fd_pr__pfet_g5v0d10v5 xmpohx2.msky130_fd_pr__pfet_g5v0d10v5 xmpochx2.msky130_fd_pr__pfet_g5v0d10v5 )
set devices16 = ( xmnclx1b0.msky130_fd_pr__nfet_g5v0d10v5 xmnlx1b0.msky130_fd_pr__nfet_g5v0d10v5 xmslx1b0.msky130_fd_pr__nfet_g5v0d10v5 xmnclx1b1.msky130_fd_pr__nfet_g5v0d10v5 xmnlx1b1.msky130_fd_pr__nfet_g5v0d10v5 xmslx1b1.msky130_fd_pr__nfet_g5v0d10v5 )
set devices17 = ( xmnclx1b2.msky130_fd_pr__nfet_g5v0d10v5 xmnlx1b2.msky130_fd_pr__nfet_g5v0d10v5 xmslx1b2.msky130_fd_pr__nfet_g5v0d10v5 xmnclx1b3.msky130_fd_pr__nfet_g5v0d10v5 xmnlx1b3.msky130_fd_pr__nfet_g5v0d10v5 xmslx1b3.msky130_fd_pr__nfet_g5v0d10v5 )
set devices18 = ( xmpflx1.msky130_fd_pr__pfet_g5v0d10v5 xmpfclx1.msky130_fd_pr__pfet_g5v0d10v5 xmpolx1.msky130_fd_pr__pfet_g5v0d10v5 xmpoclx1.msky130_fd_pr__pfet_g5v0d10v5 xmnclx2b0.msky130_fd_pr__nfet_g5v0d10v5 xmnlx2b0.msky130_fd_pr__nfet_g5v0d10v5 )
set devices19 = ( xmslx2b0.msky130_fd_pr__nfet_g5v0d10v5 xmnclx2b1.msky130_fd_pr__nfet_g5v0d10v5 xmnlx2b1.msky130_fd_pr__nfet_g5v0d10v5 xmslx2b1.msky130_fd_pr__nfet_g5v0d10v5 xmnclx2b2.msky130_fd_pr__nfet_g5v0d10v5 xmnlx2b2.msky130_fd_pr__nfet_g5v0d10v5 )
set devices20 = ( xmslx2b2.msky130_fd_pr__nfet_g5v0d10v5 xmnclx2b3.msky130_fd_pr__nfet_g5v0d10v5 xmnlx2b3.msky130_fd_pr__nfet_g5v0d10v5 xmslx2b3.msky130_fd_pr__nfet_g5v0d10v5 xmpflx2.msky130_fd_pr__pfet_g5v0d10v5 xmpfclx2.msky130_fd_pr__pfet_g5v0d10v5 )
set devices21 = ( xmpolx2.msky130_fd_pr__pfet_g5v0d10v5 xmpoclx2.msky130_fd_pr__pfet_g5v0d10v5 )
* branches of the clamp and lead bias
set devices22 = ( xmpoiup.msky130_fd_pr__pfet_g5v0d10v5 xmpociup.msky130_fd_pr__pfet_g5v0d10v5 xmpoign.msky130_fd_pr__pfet_g5v0d10v5 xmpoilb.msky130_fd_pr__pfet_g5v0d10v5 xmpocilb.msky130_fd_pr__pfet_g5v0d10v5 )
set devices23 = ( xmnigp.msky130_fd_pr__nfet_g5v0d10v5 xmsigp.msky130_fd_pr__nfet_g5v0d10v5 xmncoisink.msky130_fd_pr__nfet_g5v0d10v5 xmnisink.msky130_fd_pr__nfet_g5v0d10v5 xmsisink.msky130_fd_pr__nfet_g5v0d10v5 )

* each output in turn, every switch on
set least = 1
set bad = 0
foreach out lba1 lba2 lh1 ll1 lh2 ll2 lhx1 llx1 lhx2 llx2 lbuf
  noise v($out) iiref dec 5 1e3 1e8 1
  let least = $least
  let bad = $bad
  foreach dev $devices0 $devices1 $devices2 $devices3 $devices4 $devices5 $devices6 $devices7 $devices8 $devices9 $devices10 $devices11 $devices12 $devices13 $devices14 $devices15 $devices16 $devices17 $devices18 $devices19 $devices20 $devices21 $devices22 $devices23
    let term = inoise_total.m.xdut.$dev
    let thermal = inoise_total.m.xdut.{$dev}.id
    if term >= 0 and thermal >= 0
      if term < least
        let least = term
      end
    else
      let bad = bad + 1
    end
  end
  set least = "$&least"
  set bad = "$&bad"
  destroy all
end
let noise_term_min = $least
let noise_bad_terms = $bad
print noise_term_min noise_bad_terms >> figures.txt
.endc
.end
