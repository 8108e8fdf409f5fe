v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gilbert  Gilbert-cell phase detector with null offset} 0 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RLP
W=1.41
L=81.0
model=res_high_po
spiceprefix=X
mult=6
}
T {6 strips of L=81: 3.35 kohm, 0.08% sigma, I_t x R_L = 0.47 V} 60 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=RLN
W=1.41
L=81.0
model=res_high_po
spiceprefix=X
mult=6
}
T {matched to RLP} 960 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 30 0 1 {name=l5 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 880 0 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=C1 model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
T {28x28: 1.6 pF across the loads, ripple pole at 15 MHz} 1860 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1800 -30 0 1 {name=l7 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1800 30 0 1 {name=l8 sig_type=std_logic lab=outn}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=M1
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
T {W=2: hard switch on the full CMOS swing} 60 210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 190 0 1 {name=l9 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -20 220 0 0 {name=l10 sig_type=std_logic lab=div8}
C {devices/lab_pin.sym} 20 250 0 1 {name=l11 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 20 220 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 220 0 0 {name=M2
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
T {matched to M1} 960 210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 190 0 1 {name=l13 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 880 220 0 0 {name=l14 sig_type=std_logic lab=div8_b}
C {devices/lab_pin.sym} 920 250 0 1 {name=l15 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 920 220 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 220 0 0 {name=M3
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
T {matched to M1} 1860 210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 190 0 1 {name=l17 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1780 220 0 0 {name=l18 sig_type=std_logic lab=div8_b}
C {devices/lab_pin.sym} 1820 250 0 1 {name=l19 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1820 220 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2700 220 0 0 {name=M4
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
T {matched to M1} 2760 210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2720 190 0 1 {name=l21 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2680 220 0 0 {name=l22 sig_type=std_logic lab=div8}
C {devices/lab_pin.sym} 2720 250 0 1 {name=l23 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 2720 220 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=M5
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
T {W=2: less node charge on a and b, W=4 steered 12 ps later} 60 430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 410 0 1 {name=l25 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} -20 440 0 0 {name=l26 sig_type=std_logic lab=pdref}
C {devices/lab_pin.sym} 20 470 0 1 {name=l27 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 440 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 440 0 0 {name=M6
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
T {matched to M5} 960 430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 410 0 1 {name=l29 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 880 440 0 0 {name=l30 sig_type=std_logic lab=pdref_b}
C {devices/lab_pin.sym} 920 470 0 1 {name=l31 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 920 440 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=M7
W=5.3
L=4
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {16 tail units of 5.3/4 at 10 uA each, matched to M8} 60 650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 630 0 1 {name=l33 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 660 0 0 {name=l34 sig_type=std_logic lab=ntail}
C {devices/lab_pin.sym} 20 690 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 660 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 660 0 0 {name=M8
W=5.3
L=4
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
T {one tail unit sinks I_t/16 from outp, 0.6% sigma at 5.3/4} 960 650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 630 0 1 {name=l37 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 880 660 0 0 {name=l38 sig_type=std_logic lab=ntail}
C {devices/lab_pin.sym} 920 690 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 660 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 660 0 0 {name=M9
W=0.42
L=2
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
T {W/L=0.42/2: holds the M8 drain near the tail voltage, so the 1:16 ratio holds} 1860 650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l41 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1780 660 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 690 0 1 {name=l43 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 1820 660 0 1 {name=l44 sig_type=std_logic lab=vss}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -180 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -160 0 0 {name=p3 lab=pdref}
C {devices/ipin.sym} -300 -140 0 0 {name=p4 lab=pdref_b}
C {devices/ipin.sym} -300 -120 0 0 {name=p5 lab=div8}
C {devices/ipin.sym} -300 -100 0 0 {name=p6 lab=div8_b}
C {devices/ipin.sym} -300 -80 0 0 {name=p7 lab=ntail}
C {devices/opin.sym} -300 -60 0 0 {name=p8 lab=outp}
C {devices/opin.sym} -300 -40 0 0 {name=p9 lab=outn}
