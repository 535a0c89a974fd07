v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {follower in its own isolated p-well, body on out} 360 -380 0 0 0.3 0.3 {}
T {w 90 (10 fingers) holds vov under 0.15 v at 440 ua} 360 -350 0 0 0.25 0.25 {}
T {and is the widest gate that stays under 30 ff at in} 360 -325 0 0 0.25 0.25 {}
T {l 0.5 for the most gm and the least thermal noise} 360 -300 0 0 0.25 0.25 {}
T {23 diode fingers for 440 ua} 360 -150 0 0 0.25 0.25 {}
T {l 4 sets vdsat near 0.26 v at ss cold with low flicker} 360 -125 0 0 0.25 0.25 {}
T {longer l raised the distortion at ss} 360 -100 0 0 0.25 0.25 {}
T {one finger of the sink} 140 -30 0 0 0.25 0.25 {}
T {accumulation cap, about 10 pf} -300 -30 0 0 0.25 0.25 {}
T {shunts the diode noise to below 11 uv at out} -300 -5 0 0 0.25 0.25 {}
T {and settles in about 0.1 us} -300 20 0 0 0.25 0.25 {}
N 320 -270 320 -200 {lab=out}
N 320 -200 320 -130 {lab=out}
N 120 -130 120 -160 {lab=ib}
N 120 -160 60 -160 {lab=ib}
N 60 -160 60 -100 {lab=ib}
N 60 -100 80 -100 {lab=ib}
C {devices/ipin.sym} -280 -420 0 0 {name=p1 lab=in}
C {devices/opin.sym} -200 -420 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -280 -380 0 0 {name=p3 lab=ib}
C {devices/iopin.sym} -280 -340 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -280 -300 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -300 0 0 {name=M1
W=90
L=0.5
nf=10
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
C {devices/lab_pin.sym} 320 -330 0 1 {name=p6 lab=vdd}
C {devices/lab_pin.sym} 280 -300 0 0 {name=p7 lab=in}
C {devices/lab_pin.sym} 320 -300 0 1 {name=p8 lab=out}
C {devices/lab_pin.sym} 320 -200 0 1 {name=p9 lab=out}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -100 0 0 {name=M2
W=230
L=4
nf=23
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
C {devices/lab_pin.sym} 280 -100 0 0 {name=p10 lab=ib}
C {devices/lab_pin.sym} 320 -100 0 1 {name=p11 lab=vss}
C {devices/lab_pin.sym} 320 -70 0 1 {name=p12 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 -100 0 0 {name=M3
W=10
L=4
nf=1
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
C {devices/lab_pin.sym} 120 -160 0 1 {name=p13 lab=ib}
C {devices/lab_pin.sym} 120 -100 0 1 {name=p14 lab=vss}
C {devices/lab_pin.sym} 120 -70 0 1 {name=p15 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -120 -100 0 0 {name=M4
W=370
L=10
nf=10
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
C {devices/lab_pin.sym} -140 -100 0 0 {name=p16 lab=ib}
C {devices/lab_pin.sym} -100 -130 0 1 {name=p17 lab=vss}
C {devices/lab_pin.sym} -100 -100 0 1 {name=p18 lab=vss}
C {devices/lab_pin.sym} -100 -70 0 1 {name=p19 lab=vss}
C {devices/capa.sym} 600 -300 0 0 {name=C1
m=1
value=100f
lvs_ignore=open}
C {devices/lab_pin.sym} 600 -330 0 1 {name=l500 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 600 -270 0 1 {name=l501 sig_type=std_logic lab=vdd}
T {junction of the follower's isolated p-well to its deep n-well, about 300 um2, left out of lvs} 630 -310 0 0 0.2 0.2 {}
