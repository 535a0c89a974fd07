v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tracking lead of one integrator} -200 -520 0 0 0.3 0.3 {}
T {its gate is fed from lead_bias through the feed and is never decoupled,} -200 -490 0 0 0.2 0.2 {}
T {so the channel capacitance bootstraps it to z} -200 -470 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -400 0 0 {name=p1 lab=z}
C {devices/iopin.sym} -300 -370 0 0 {name=p2 lab=top}
C {devices/iopin.sym} -300 -340 0 0 {name=p3 lab=glead}
C {devices/iopin.sym} -300 -310 0 0 {name=p4 lab=vcm}
C {devices/iopin.sym} -300 -280 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 -250 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -200 0 0 {name=MP1
W=216
L=0.5
nf=16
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
C {devices/lab_pin.sym} 20 -170 0 1 {name=l1 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l3 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 sig_type=std_logic lab=top}
T {triode lead, about 330 ohm at tt, sized on the extracted filter} 60 -210 0 0 0.2 0.2 {}
T {n-well on the top plate, so the body follows z and only i r reaches it} 60 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 100 0 0 {name=MN1
W=0.42
L=20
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
C {devices/lab_pin.sym} 20 70 0 1 {name=l101 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} -20 100 0 0 {name=l102 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 130 0 1 {name=l103 sig_type=std_logic lab=feed1}
C {devices/lab_pin.sym} 20 100 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 220 0 0 {name=MN2
W=0.42
L=20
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
C {devices/lab_pin.sym} 20 190 0 1 {name=l105 sig_type=std_logic lab=feed1}
C {devices/lab_pin.sym} -20 220 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 250 0 1 {name=l107 sig_type=std_logic lab=feed2}
C {devices/lab_pin.sym} 20 220 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 340 0 0 {name=MN3
W=0.42
L=20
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
C {devices/lab_pin.sym} 20 310 0 1 {name=l109 sig_type=std_logic lab=feed2}
C {devices/lab_pin.sym} -20 340 0 0 {name=l110 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 370 0 1 {name=l111 sig_type=std_logic lab=feed3}
C {devices/lab_pin.sym} 20 340 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 460 0 0 {name=MN4
W=0.42
L=20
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
C {devices/lab_pin.sym} 20 430 0 1 {name=l113 sig_type=std_logic lab=feed3}
C {devices/lab_pin.sym} -20 460 0 0 {name=l114 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 490 0 1 {name=l115 sig_type=std_logic lab=feed4}
C {devices/lab_pin.sym} 20 460 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 580 0 0 {name=MN5
W=0.42
L=20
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
C {devices/lab_pin.sym} 20 550 0 1 {name=l117 sig_type=std_logic lab=feed4}
C {devices/lab_pin.sym} -20 580 0 0 {name=l118 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 610 0 1 {name=l119 sig_type=std_logic lab=glead}
C {devices/lab_pin.sym} 20 580 0 1 {name=l120 sig_type=std_logic lab=vss}
T {feed, five 0.42/20 devices in triode with their gates on vdd, about 1 megohm,} 60 90 0 0 0.2 0.2 {}
T {puts the bootstrap corner near 1 mhz; the model ends at l = 20} 60 110 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 -200 0 0 {name=C1
m=1
value=50f
lvs_ignore=open}
C {devices/lab_pin.sym} 300 -230 0 1 {name=l200 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 300 -170 0 1 {name=l201 sig_type=std_logic lab=vss}
T {junction of the triode lead's n-well to the substrate, about 400 um2, left out of lvs} 330 -210 0 0 0.2 0.2 {}
