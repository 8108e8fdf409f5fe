v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {aligndet  pulse-gated first-edge alignment detector} -400 -420 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -280 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -260 0 0 {name=p3 lab=s2p}
C {devices/ipin.sym} -400 -240 0 0 {name=p4 lab=s2n}
C {devices/ipin.sym} -400 -220 0 0 {name=p5 lab=strobe}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=sample_a}
C {devices/ipin.sym} -400 -180 0 0 {name=p7 lab=sample_b}
C {devices/ipin.sym} -400 -160 0 0 {name=p8 lab=decide}
C {devices/opin.sym} -400 -140 0 0 {name=p9 lab=align_up}
T {sampling gates: pair A on hap/han, pair B on hbp/hbn} 0 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNAP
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
T {minimum: under 1 fF on the ring node while off} 50 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=s2p}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ta}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=hap}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=MPAP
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
model=pfet_01v8
spiceprefix=X
}
T {PMOS half: the node sits up to 0.5 V above mid-supply at the instant} 470 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 sig_type=std_logic lab=s2p}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=ta_b}
C {devices/lab_pin.sym} 440 30 0 1 {name=l7 sig_type=std_logic lab=hap}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=MNAN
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
T {same as MNAP, so s2n sees the load of s2p} 890 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l9 sig_type=std_logic lab=s2n}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=ta}
C {devices/lab_pin.sym} 860 30 0 1 {name=l11 sig_type=std_logic lab=han}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 0 {name=MPAN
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
model=pfet_01v8
spiceprefix=X
}
T {same as MPAP} 1310 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l13 sig_type=std_logic lab=s2n}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=ta_b}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l15 sig_type=std_logic lab=han}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=MNBP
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
T {pair B equal to pair A, so the chop swaps like for like} 1730 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l17 sig_type=std_logic lab=s2p}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l18 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l19 sig_type=std_logic lab=hbp}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MPBP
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
model=pfet_01v8
spiceprefix=X
}
T {same as MPAP} 2150 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l21 sig_type=std_logic lab=s2p}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l22 sig_type=std_logic lab=tb_b}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l23 sig_type=std_logic lab=hbp}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2520 0 0 0 {name=MNBN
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
T {same as MNAP} 2570 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2540 -30 0 1 {name=l25 sig_type=std_logic lab=s2n}
C {devices/lab_pin.sym} 2500 0 0 0 {name=l26 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 2540 30 0 1 {name=l27 sig_type=std_logic lab=hbn}
C {devices/lab_pin.sym} 2540 0 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2940 0 0 0 {name=MPBN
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
model=pfet_01v8
spiceprefix=X
}
T {same as MPAP} 2990 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2960 -30 0 1 {name=l29 sig_type=std_logic lab=s2n}
C {devices/lab_pin.sym} 2920 0 0 0 {name=l30 sig_type=std_logic lab=tb_b}
C {devices/lab_pin.sym} 2960 30 0 1 {name=l31 sig_type=std_logic lab=hbn}
C {devices/lab_pin.sym} 2960 0 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {hold capacitors} 0 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=CAP model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
T {smallest MIM, 2 fF: with the comparator gate about 4 fF, 15 ps through the switch} 40 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 0 270 0 1 {name=l33 sig_type=std_logic lab=hap}
C {devices/lab_pin.sym} 0 330 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 300 0 0 {name=CAN model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
T {same as CAP} 880 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 840 270 0 1 {name=l35 sig_type=std_logic lab=han}
C {devices/lab_pin.sym} 840 330 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 300 0 0 {name=CBP model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
T {same as CAP} 1720 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1680 270 0 1 {name=l37 sig_type=std_logic lab=hbp}
C {devices/lab_pin.sym} 1680 330 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 300 0 0 {name=CBN model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
T {same as CAP} 2560 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2520 270 0 1 {name=l39 sig_type=std_logic lab=hbn}
C {devices/lab_pin.sym} 2520 330 0 1 {name=l40 sig_type=std_logic lab=vss}
T {track window: strobe AND sample_x; the strobe's falling edge is the sampling instant} 0 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MGA1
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
model=nfet_01v8
spiceprefix=X
}
T {NAND2, sample_a side: static during the strobe} 50 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 570 0 1 {name=l41 sig_type=std_logic lab=ta_b}
C {devices/lab_pin.sym} -20 600 0 0 {name=l42 sig_type=std_logic lab=sample_a}
C {devices/lab_pin.sym} 20 630 0 1 {name=l43 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 20 600 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 600 0 0 {name=MGA2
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
model=nfet_01v8
spiceprefix=X
}
T {NAND2, strobe side: one small gate load on the strobe} 470 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 570 0 1 {name=l45 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 400 600 0 0 {name=l46 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 440 630 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 600 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 840 600 0 0 {name=MGA3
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
T {NAND2 pull-up, sample_a} 890 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 570 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 600 0 0 {name=l50 sig_type=std_logic lab=sample_a}
C {devices/lab_pin.sym} 860 630 0 1 {name=l51 sig_type=std_logic lab=ta_b}
C {devices/lab_pin.sym} 860 600 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1260 600 0 0 {name=MGA4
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
T {strobe pull-up: opens the PMOS switches on the strobe's fall} 1310 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 570 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1240 600 0 0 {name=l54 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 1280 630 0 1 {name=l55 sig_type=std_logic lab=ta_b}
C {devices/lab_pin.sym} 1280 600 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1680 600 0 0 {name=MGA5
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
T {inverter to the NMOS switch gates, two minimum gates of load} 1730 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1700 570 0 1 {name=l57 sig_type=std_logic lab=ta}
C {devices/lab_pin.sym} 1660 600 0 0 {name=l58 sig_type=std_logic lab=ta_b}
C {devices/lab_pin.sym} 1700 630 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 600 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 600 0 0 {name=MGA6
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
T {inverter pull-up, twice the NMOS} 2150 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2120 570 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l62 sig_type=std_logic lab=ta_b}
C {devices/lab_pin.sym} 2120 630 0 1 {name=l63 sig_type=std_logic lab=ta}
C {devices/lab_pin.sym} 2120 600 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MGB1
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
model=nfet_01v8
spiceprefix=X
}
T {pair B gate, same as MGA1} 50 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 870 0 1 {name=l65 sig_type=std_logic lab=tb_b}
C {devices/lab_pin.sym} -20 900 0 0 {name=l66 sig_type=std_logic lab=sample_b}
C {devices/lab_pin.sym} 20 930 0 1 {name=l67 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 20 900 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 900 0 0 {name=MGB2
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
model=nfet_01v8
spiceprefix=X
}
T {same as MGA2} 470 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 870 0 1 {name=l69 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 400 900 0 0 {name=l70 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 440 930 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 900 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 840 900 0 0 {name=MGB3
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
T {same as MGA3} 890 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 870 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 900 0 0 {name=l74 sig_type=std_logic lab=sample_b}
C {devices/lab_pin.sym} 860 930 0 1 {name=l75 sig_type=std_logic lab=tb_b}
C {devices/lab_pin.sym} 860 900 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1260 900 0 0 {name=MGB4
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
T {same as MGA4} 1310 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 870 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1240 900 0 0 {name=l78 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 1280 930 0 1 {name=l79 sig_type=std_logic lab=tb_b}
C {devices/lab_pin.sym} 1280 900 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1680 900 0 0 {name=MGB5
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
T {same as MGA5} 1730 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1700 870 0 1 {name=l81 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 1660 900 0 0 {name=l82 sig_type=std_logic lab=tb_b}
C {devices/lab_pin.sym} 1700 930 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 900 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 900 0 0 {name=MGB6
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
T {same as MGA6} 2150 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2120 870 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2080 900 0 0 {name=l86 sig_type=std_logic lab=tb_b}
C {devices/lab_pin.sym} 2120 930 0 1 {name=l87 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 2120 900 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {comparator: four-input StrongARM latch on the held pairs, fired by decide} 0 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MT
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
T {tail: no current between decisions} 50 1240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l89 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l90 sig_type=std_logic lab=decide}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 1200 0 0 {name=MI1
W=1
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
T {W=1: a 12 mV a ps input needs no gain, its offset is chopped} 470 1240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 1170 0 1 {name=l93 sig_type=std_logic lab=xl}
C {devices/lab_pin.sym} 400 1200 0 0 {name=l94 sig_type=std_logic lab=hap}
C {devices/lab_pin.sym} 440 1230 0 1 {name=l95 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 440 1200 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 1200 0 0 {name=MI2
W=1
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
T {hbn beside hap: the left side sums pair A minus pair B} 890 1240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 1170 0 1 {name=l97 sig_type=std_logic lab=xl}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l98 sig_type=std_logic lab=hbn}
C {devices/lab_pin.sym} 860 1230 0 1 {name=l99 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 860 1200 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1200 0 0 {name=MI3
W=1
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
T {same as MI1} 1310 1240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 1170 0 1 {name=l101 sig_type=std_logic lab=xr}
C {devices/lab_pin.sym} 1240 1200 0 0 {name=l102 sig_type=std_logic lab=han}
C {devices/lab_pin.sym} 1280 1230 0 1 {name=l103 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1280 1200 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1200 0 0 {name=MI4
W=1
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
T {same as MI1} 1730 1240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1700 1170 0 1 {name=l105 sig_type=std_logic lab=xr}
C {devices/lab_pin.sym} 1660 1200 0 0 {name=l106 sig_type=std_logic lab=hbp}
C {devices/lab_pin.sym} 1700 1230 0 1 {name=l107 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1700 1200 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1200 0 0 {name=MNL
W=1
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
T {cross-coupled NMOS of the latch} 2150 1240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2120 1170 0 1 {name=l109 sig_type=std_logic lab=outl}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l110 sig_type=std_logic lab=outr}
C {devices/lab_pin.sym} 2120 1230 0 1 {name=l111 sig_type=std_logic lab=xl}
C {devices/lab_pin.sym} 2120 1200 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2520 1200 0 0 {name=MNR
W=1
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
T {same as MNL} 2570 1240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2540 1170 0 1 {name=l113 sig_type=std_logic lab=outr}
C {devices/lab_pin.sym} 2500 1200 0 0 {name=l114 sig_type=std_logic lab=outl}
C {devices/lab_pin.sym} 2540 1230 0 1 {name=l115 sig_type=std_logic lab=xr}
C {devices/lab_pin.sym} 2540 1200 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MPL
W=1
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
T {cross-coupled PMOS of the latch} 50 1540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l118 sig_type=std_logic lab=outr}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l119 sig_type=std_logic lab=outl}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 420 1500 0 0 {name=MPR
W=1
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
T {same as MPL} 470 1540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 1470 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 1500 0 0 {name=l122 sig_type=std_logic lab=outl}
C {devices/lab_pin.sym} 440 1530 0 1 {name=l123 sig_type=std_logic lab=outr}
C {devices/lab_pin.sym} 440 1500 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 840 1500 0 0 {name=MRL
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
model=pfet_01v8
spiceprefix=X
}
T {reset of outl while decide is low} 890 1540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 1470 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 1500 0 0 {name=l126 sig_type=std_logic lab=decide}
C {devices/lab_pin.sym} 860 1530 0 1 {name=l127 sig_type=std_logic lab=outl}
C {devices/lab_pin.sym} 860 1500 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1500 0 0 {name=MRR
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
model=pfet_01v8
spiceprefix=X
}
T {same as MRL} 1310 1540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 1470 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1240 1500 0 0 {name=l130 sig_type=std_logic lab=decide}
C {devices/lab_pin.sym} 1280 1530 0 1 {name=l131 sig_type=std_logic lab=outr}
C {devices/lab_pin.sym} 1280 1500 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1500 0 0 {name=MRXL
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
model=pfet_01v8
spiceprefix=X
}
T {resets xl too, so no decision is left in the input pair} 1730 1540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1700 1470 0 1 {name=l133 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1660 1500 0 0 {name=l134 sig_type=std_logic lab=decide}
C {devices/lab_pin.sym} 1700 1530 0 1 {name=l135 sig_type=std_logic lab=xl}
C {devices/lab_pin.sym} 1700 1500 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1500 0 0 {name=MRXR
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
model=pfet_01v8
spiceprefix=X
}
T {same as MRXL} 2150 1540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2120 1470 0 1 {name=l137 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2080 1500 0 0 {name=l138 sig_type=std_logic lab=decide}
C {devices/lab_pin.sym} 2120 1530 0 1 {name=l139 sig_type=std_logic lab=xr}
C {devices/lab_pin.sym} 2120 1500 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {output: NAND set-reset latch holds the decision while the comparator resets} 0 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MSU1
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
model=nfet_01v8
spiceprefix=X
}
T {outr low sets align_up} 50 1840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l141 sig_type=std_logic lab=align_up}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l142 sig_type=std_logic lab=outr}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l143 sig_type=std_logic lab=nu}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 1800 0 0 {name=MSU2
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
model=nfet_01v8
spiceprefix=X
}
T {NAND2 series device} 470 1840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 1770 0 1 {name=l145 sig_type=std_logic lab=nu}
C {devices/lab_pin.sym} 400 1800 0 0 {name=l146 sig_type=std_logic lab=align_dn}
C {devices/lab_pin.sym} 440 1830 0 1 {name=l147 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 1800 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 840 1800 0 0 {name=MSU3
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
model=pfet_01v8
spiceprefix=X
}
T {NAND2 pull-up} 890 1840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 1770 0 1 {name=l149 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 1800 0 0 {name=l150 sig_type=std_logic lab=outr}
C {devices/lab_pin.sym} 860 1830 0 1 {name=l151 sig_type=std_logic lab=align_up}
C {devices/lab_pin.sym} 860 1800 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1800 0 0 {name=MSU4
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
model=pfet_01v8
spiceprefix=X
}
T {NAND2 pull-up} 1310 1840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 1770 0 1 {name=l153 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1240 1800 0 0 {name=l154 sig_type=std_logic lab=align_dn}
C {devices/lab_pin.sym} 1280 1830 0 1 {name=l155 sig_type=std_logic lab=align_up}
C {devices/lab_pin.sym} 1280 1800 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=MSD1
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
model=nfet_01v8
spiceprefix=X
}
T {outl low sets align_dn, the other half of the latch} 50 2140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 2070 0 1 {name=l157 sig_type=std_logic lab=align_dn}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l158 sig_type=std_logic lab=outl}
C {devices/lab_pin.sym} 20 2130 0 1 {name=l159 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 20 2100 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 2100 0 0 {name=MSD2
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
model=nfet_01v8
spiceprefix=X
}
T {NAND2 series device} 470 2140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 2070 0 1 {name=l161 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 400 2100 0 0 {name=l162 sig_type=std_logic lab=align_up}
C {devices/lab_pin.sym} 440 2130 0 1 {name=l163 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 2100 0 1 {name=l164 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 840 2100 0 0 {name=MSD3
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
model=pfet_01v8
spiceprefix=X
}
T {NAND2 pull-up} 890 2140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 2070 0 1 {name=l165 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 2100 0 0 {name=l166 sig_type=std_logic lab=outl}
C {devices/lab_pin.sym} 860 2130 0 1 {name=l167 sig_type=std_logic lab=align_dn}
C {devices/lab_pin.sym} 860 2100 0 1 {name=l168 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1260 2100 0 0 {name=MSD4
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
model=pfet_01v8
spiceprefix=X
}
T {NAND2 pull-up} 1310 2140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 2070 0 1 {name=l169 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1240 2100 0 0 {name=l170 sig_type=std_logic lab=align_up}
C {devices/lab_pin.sym} 1280 2130 0 1 {name=l171 sig_type=std_logic lab=align_dn}
C {devices/lab_pin.sym} 1280 2100 0 1 {name=l172 sig_type=std_logic lab=vdd}
