v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring_supply  Regulated ring supply referred to nbias} -400 -620 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -540 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -520 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -500 0 0 {name=p3 lab=nbias}
C {devices/opin.sym} -400 -480 0 0 {name=p4 lab=vring}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
W=2
L=1
nf=1
mult=12
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {12 nbias units, 120 uA tail} 70 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M2
W=12
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 420 30 0 1 {name=l6 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 380 0 0 0 {name=l7 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {lvt keeps the tail saturated at a 0.8 V input} 470 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=M3
W=12
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 820 30 0 1 {name=l10 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 780 0 0 0 {name=l11 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {matches M2, nbias is the reference} 870 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M4
W=24
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l14 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l15 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {W=24 keeps the pair out of triode at 60 uA} 70 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=M5
W=24
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l18 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l19 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {matches M4} 470 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=M6
W=10
L=0.15
nf=1
mult=60
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l22 sig_type=std_logic lab=vring}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l23 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {600 um still regulates with 0.11 V of headroom at ss, 1.71 V, -40 C} 870 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M7
W=10
L=4
nf=1
mult=30
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l27 sig_type=std_logic lab=vring}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l28 sig_type=std_logic lab=vss}
T {about 10 pF of gate capacitance carries the edge currents} 1270 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 -300 0 0 {name=R1
W=0.35
L=16.6
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1200 -330 0 1 {name=l29 sig_type=std_logic lab=vring}
C {devices/lab_pin.sym} 1200 -270 0 1 {name=l30 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l31 sig_type=std_logic lab=vss}
T {with R2 sets vring near 1.94 nbias} 1260 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 -300 0 0 {name=R2
W=0.35
L=18
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1600 -330 0 1 {name=l32 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1600 -270 0 1 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l34 sig_type=std_logic lab=vss}
T {about 30 kohm in all} 1660 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -30 0 1 {name=l35 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1600 30 0 1 {name=l36 sig_type=std_logic lab=vring}
T {0.51 pF Miller capacitor, damps the loop with the ring load at ff, bottom plate on vring} 1640 -10 0 0 0.2 0.2 {}
