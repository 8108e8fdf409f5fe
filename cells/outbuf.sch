v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {outbuf  ring node pair to CMOS clock} 0 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
W=0.6
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {W=0.6: input inverter, keeps the ring load near 2.3 fF} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -120 0 0 {name=M2
W=1.2
L=0.15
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
T {W=1.2: twice the NMOS, threshold near vdd/2} 60 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=M3
W=0.6
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {W=0.6: same as M1 so that inn loads the ring like inp} 60 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 120 0 0 {name=M4
W=1.2
L=0.15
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
T {W=1.2: same as M2} 60 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 240 0 0 {name=M5
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {W=0.42: weak feed of inn into xa, centres the edge on the crossing} 760 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 120 0 0 {name=M6
W=0.84
L=0.15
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
T {W=0.84: weak feed, pairs with M5} 760 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M7
W=2.2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {W=2.2: drives 50 fF and a divider clock input} 760 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -120 0 0 {name=M8
W=5
L=0.15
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
T {W=5: sized against M7 for 50% output duty} 760 -130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l5 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l6 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 210 0 1 {name=l9 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} -20 240 0 0 {name=l10 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 20 270 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 240 0 1 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 150 0 1 {name=l13 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} -20 120 0 0 {name=l14 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 20 90 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 120 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 210 0 1 {name=l17 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 680 240 0 0 {name=l18 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 720 270 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 240 0 1 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 150 0 1 {name=l21 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 680 120 0 0 {name=l22 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 720 90 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 120 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l25 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 680 0 0 0 {name=l26 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 720 30 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 0 0 1 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -90 0 1 {name=l29 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 680 -120 0 0 {name=l30 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 720 -150 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 -120 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {devices/iopin.sym} -300 -180 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -160 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -140 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -300 -120 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -300 -100 0 0 {name=p5 lab=out}
