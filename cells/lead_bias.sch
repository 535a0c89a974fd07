v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gate bias of the leads} -200 -520 0 0 0.3 0.3 {}
T {a replica at vcm sets vsg for 20 ua, so each lead's r follows the cells' gm;} -200 -490 0 0 0.2 0.2 {}
T {the replica's current enters and leaves vcm in equal parts} -200 -470 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -400 0 0 {name=p1 lab=ilb}
C {devices/iopin.sym} -300 -370 0 0 {name=p2 lab=vcm}
C {devices/iopin.sym} -300 -340 0 0 {name=p3 lab=glead}
C {devices/iopin.sym} -300 -310 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 -280 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=MN1
W=320
L=8
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 0 1 {name=l1 sig_type=std_logic lab=ilb}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=ilb}
C {devices/lab_pin.sym} 20 230 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l4 sig_type=std_logic lab=vss}
T {n diode at 20 ua from the bank} 60 190 0 0 0.2 0.2 {}
T {wide with l 8, so the sink below holds 97 % at 0.23 v} 60 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 200 0 0 {name=MN2
W=320
L=8
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 320 170 0 1 {name=l5 sig_type=std_logic lab=glead}
C {devices/lab_pin.sym} 280 200 0 0 {name=l6 sig_type=std_logic lab=ilb}
C {devices/lab_pin.sym} 320 230 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 200 0 1 {name=l8 sig_type=std_logic lab=vss}
T {sink of the replica, uncascoded,} 360 190 0 0 0.2 0.2 {}
T {its drain sits 0.23 v above vss at ss cold} 360 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -60 0 0 {name=MP2a
W=48
L=0.5
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -90 0 1 {name=l301 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 880 -60 0 0 {name=l302 sig_type=std_logic lab=glead}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l303 sig_type=std_logic lab=stack1}
C {devices/lab_pin.sym} 920 -60 0 1 {name=l304 sig_type=std_logic lab=vcm}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 40 0 0 {name=MP2b
W=48
L=0.5
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 920 10 0 1 {name=l305 sig_type=std_logic lab=stack1}
C {devices/lab_pin.sym} 880 40 0 0 {name=l306 sig_type=std_logic lab=glead}
C {devices/lab_pin.sym} 920 70 0 1 {name=l307 sig_type=std_logic lab=stack2}
C {devices/lab_pin.sym} 920 40 0 1 {name=l308 sig_type=std_logic lab=stack1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 140 0 0 {name=MP2c
W=48
L=0.5
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 920 110 0 1 {name=l309 sig_type=std_logic lab=stack2}
C {devices/lab_pin.sym} 880 140 0 0 {name=l310 sig_type=std_logic lab=glead}
C {devices/lab_pin.sym} 920 170 0 1 {name=l311 sig_type=std_logic lab=stack3}
C {devices/lab_pin.sym} 920 140 0 1 {name=l312 sig_type=std_logic lab=stack2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 240 0 0 {name=MP2d
W=48
L=0.5
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 920 210 0 1 {name=l313 sig_type=std_logic lab=stack3}
C {devices/lab_pin.sym} 880 240 0 0 {name=l314 sig_type=std_logic lab=glead}
C {devices/lab_pin.sym} 920 270 0 1 {name=l315 sig_type=std_logic lab=glead}
C {devices/lab_pin.sym} 920 240 0 1 {name=l316 sig_type=std_logic lab=stack3}
T {replica: four 48/0.5 devices in series, each with its n-well on its own source, act as one} 960 -70 0 0 0.2 0.2 {}
T {12/0.5 device at 20 ua with 16 times its area, since its mismatch moves both leads} 960 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 200 0 0 {name=MN3
W=320
L=8
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 620 170 0 1 {name=l13 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 580 200 0 0 {name=l14 sig_type=std_logic lab=ilb}
C {devices/lab_pin.sym} 620 230 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 200 0 1 {name=l16 sig_type=std_logic lab=vss}
T {copy of the diode into the p diode} 660 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -200 0 0 {name=MP1
W=10
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l17 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l18 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {p diode at 20 ua} 660 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -200 0 0 {name=MP3
W=10
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l21 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l22 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {push, returns the replica's 20 ua into vcm} 360 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -200 0 0 {name=MC1
W=20
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l26 sig_type=std_logic lab=glead}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {decoupling, inverted p mos cap of about 1 pf,} 60 -210 0 0 0.2 0.2 {}
T {keeps each lead's feed from the other's} 60 -190 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 -300 0 0 {name=C2
m=1
value=20f
lvs_ignore=open}
C {devices/lab_pin.sym} 1200 -330 0 1 {name=l500 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1200 -270 0 1 {name=l501 sig_type=std_logic lab=vss}
T {n-wells of the replica stack, about 150 um2 each at 0.12 ff/um2, left out of lvs} 1230 -310 0 0 0.2 0.2 {}
C {devices/capa.sym} 1350 -300 0 0 {name=C3
m=1
value=20f
lvs_ignore=open}
C {devices/lab_pin.sym} 1350 -330 0 1 {name=l502 sig_type=std_logic lab=stack1}
C {devices/lab_pin.sym} 1350 -270 0 1 {name=l503 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1500 -300 0 0 {name=C4
m=1
value=20f
lvs_ignore=open}
C {devices/lab_pin.sym} 1500 -330 0 1 {name=l504 sig_type=std_logic lab=stack2}
C {devices/lab_pin.sym} 1500 -270 0 1 {name=l505 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1650 -300 0 0 {name=C5
m=1
value=20f
lvs_ignore=open}
C {devices/lab_pin.sym} 1650 -330 0 1 {name=l506 sig_type=std_logic lab=stack3}
C {devices/lab_pin.sym} 1650 -270 0 1 {name=l507 sig_type=std_logic lab=vss}
