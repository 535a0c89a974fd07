v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gate bias of the w clamps} -200 -360 0 0 0.3 0.3 {}
T {10 ua through each 30k sets vup and vdn 0.3 v from vcm, each replica carries 10 ua} -200 -330 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -260 0 0 {name=p1 lab=vcm}
C {devices/iopin.sym} -300 -230 0 0 {name=p2 lab=vup}
C {devices/iopin.sym} -300 -200 0 0 {name=p3 lab=vdn}
C {devices/iopin.sym} -300 -170 0 0 {name=p4 lab=gp}
C {devices/iopin.sym} -300 -140 0 0 {name=p5 lab=gn}
C {devices/iopin.sym} -300 -110 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 -80 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -200 0 0 {name=R1
W=1
L=91
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -230 0 1 {name=l1 sig_type=std_logic lab=vup}
C {devices/lab_pin.sym} 0 -170 0 1 {name=l2 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l3 sig_type=std_logic lab=vss}
T {about 30k, 0.3 v at 10 ua} 40 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -60 0 0 {name=R2
W=1
L=91
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -90 0 1 {name=l4 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l5 sig_type=std_logic lab=vdn}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l6 sig_type=std_logic lab=vss}
T {matched to r1, 0.3 v at 10 ua} 40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 80 0 0 {name=MP1
W=4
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
C {devices/lab_pin.sym} 20 50 0 1 {name=l7 sig_type=std_logic lab=vup}
C {devices/lab_pin.sym} -20 80 0 0 {name=l8 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 20 110 0 1 {name=l9 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 20 80 0 1 {name=l10 sig_type=std_logic lab=vdd}
T {replica of the p clamp, a fifth of its width, body on vdd as the clamp's} 60 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 220 0 0 {name=MN1
W=4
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
C {devices/lab_pin.sym} 20 190 0 1 {name=l11 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} -20 220 0 0 {name=l12 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 20 250 0 1 {name=l13 sig_type=std_logic lab=vdn}
C {devices/lab_pin.sym} 20 220 0 1 {name=l14 sig_type=std_logic lab=vss}
T {replica of the n clamp, a fifth of its width, body on vss as the clamp's} 60 210 0 0 0.2 0.2 {}
