v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {overload clamp of a w node} -200 -260 0 0 0.3 0.3 {}
T {off inside vcm +- 0.3 v, returns the current that cell c lacks beyond it} -200 -230 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -160 0 0 {name=p1 lab=w}
C {devices/iopin.sym} -300 -130 0 0 {name=p2 lab=gp}
C {devices/iopin.sym} -300 -100 0 0 {name=p3 lab=gn}
C {devices/iopin.sym} -300 -70 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 -40 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -100 0 0 {name=MP1
W=20
L=0.5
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
C {devices/lab_pin.sym} 20 -130 0 1 {name=l1 sig_type=std_logic lab=w}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l4 sig_type=std_logic lab=w}
T {5 times its replica, 50 ua at 0.3 v above vcm} 60 -110 0 0 0.2 0.2 {}
T {l 0.5 and w 20 keep about 30 ff on w} 60 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 100 0 0 {name=MN1
W=20
L=0.5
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
C {devices/lab_pin.sym} 20 70 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 20 130 0 1 {name=l7 sig_type=std_logic lab=w}
C {devices/lab_pin.sym} 20 100 0 1 {name=l8 sig_type=std_logic lab=vss}
T {substrate p-well, body on vss} 60 90 0 0 0.2 0.2 {}
T {5 times its replica, 50 ua at 0.3 v below vcm} 60 110 0 0 0.2 0.2 {}
