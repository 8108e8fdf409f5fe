v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring_stage  Pseudo-differential current-starved ring delay cell} -400 -420 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -280 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -260 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 -240 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -400 -220 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -400 -200 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} -400 -180 0 0 {name=p7 lab=vctrl}
C {devices/ipin.sym} -400 -160 0 0 {name=p8 lab=nbias}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M1
W=12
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
C {devices/lab_pin.sym} 20 -230 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l2 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l3 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {W=12: fast unstarved rise, sets the top band} 70 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=M2
W=12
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
C {devices/lab_pin.sym} 420 -230 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l6 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l7 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {matches M1} 470 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M3
W=6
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l9 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 20 30 0 1 {name=l10 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 0 0 0 {name=l11 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {W=6: switch only, the tail sets the fall} 70 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M4
W=6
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
C {devices/lab_pin.sym} 420 -30 0 1 {name=l13 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 420 30 0 1 {name=l14 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 380 0 0 0 {name=l15 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 420 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {matches M3} 470 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=M5
W=4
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
C {devices/lab_pin.sym} 820 -230 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l18 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l19 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {W=4: one third of M1, holds the pair complementary} 870 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=M6
W=4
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
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l22 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l23 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {matches M5} 1270 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M7
W=2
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
C {devices/lab_pin.sym} 820 -30 0 1 {name=l25 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 820 30 0 1 {name=l26 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 780 0 0 0 {name=l27 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 820 0 0 1 {name=l28 sig_type=std_logic lab=vss}
T {W=2: one third of M3, with M5 no common-mode latch} 870 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M8
W=2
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
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l29 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l30 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l31 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l32 sig_type=std_logic lab=vss}
T {matches M7} 1270 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=M9
W=2
L=0.5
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
C {devices/lab_pin.sym} 20 220 0 1 {name=l33 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 280 0 1 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 250 0 0 {name=l35 sig_type=std_logic lab=nlocal}
C {devices/lab_pin.sym} 20 250 0 1 {name=l36 sig_type=std_logic lab=vss}
T {30 x W=2 L=0.5: about 360 uA, lowest band at ff under 460 MHz} 70 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 250 0 0 {name=M10
W=10
L=1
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
C {devices/lab_pin.sym} 420 220 0 1 {name=l37 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 420 280 0 1 {name=l38 sig_type=std_logic lab=vdeg}
C {devices/lab_pin.sym} 380 250 0 0 {name=l39 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 420 250 0 1 {name=l40 sig_type=std_logic lab=vss}
T {W=10 L=1: strong enough that R2 sets most of its gain} 470 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 250 0 0 {name=R1
W=0.35
L=1.2
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 800 220 0 1 {name=l41 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 800 280 0 1 {name=l42 sig_type=std_logic lab=nlocal}
C {devices/lab_pin.sym} 780 250 0 0 {name=l43 sig_type=std_logic lab=vss}
T {L=1.2: about 1 kohm, with the tail gates the bias settles in 2.5 ns} 860 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 250 0 0 {name=R2
W=1.41
L=25
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1200 220 0 1 {name=l44 sig_type=std_logic lab=vdeg}
C {devices/lab_pin.sym} 1200 280 0 1 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l46 sig_type=std_logic lab=vss}
T {L=25: about 5.7 kohm, K_VCO spread 1.4 over corners instead of 3} 1260 240 0 0 0.2 0.2 {}
