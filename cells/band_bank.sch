v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {band_bank  Six-bit binary MIM band bank for one stage} -400 -420 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -280 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -260 0 0 {name=p3 lab=p}
C {devices/iopin.sym} -400 -240 0 0 {name=p4 lab=n}
C {devices/ipin.sym} -400 -220 0 0 {name=p5 lab=b0}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=b1}
C {devices/ipin.sym} -400 -180 0 0 {name=p7 lab=b2}
C {devices/ipin.sym} -400 -160 0 0 {name=p8 lab=b3}
C {devices/ipin.sym} -400 -140 0 0 {name=p9 lab=b4}
C {devices/ipin.sym} -400 -120 0 0 {name=p10 lab=b5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -300 0 0 {name=Cpf model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -330 0 1 {name=l1 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 0 -270 0 1 {name=l2 sig_type=std_logic lab=vss}
T {2 um: fixed floor, top step near 3%} 40 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=Cp0 model=cap_mim_m3_1 W=1.265 L=1.265 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l3 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 0 30 0 1 {name=l4 sig_type=std_logic lab=xp0}
T {1.265 um: one unit plus the off-switch junction loss} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=M1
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
C {devices/lab_pin.sym} 20 220 0 1 {name=l5 sig_type=std_logic lab=xp0}
C {devices/lab_pin.sym} 20 280 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 250 0 0 {name=l7 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 20 250 0 1 {name=l8 sig_type=std_logic lab=vss}
T {W=0.42: on resistance scales with the weight} 70 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=M2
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
C {devices/lab_pin.sym} 20 470 0 1 {name=l9 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 20 530 0 1 {name=l10 sig_type=std_logic lab=xp0}
C {devices/lab_pin.sym} -20 500 0 0 {name=l11 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 20 500 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {keeper: holds an off plate at its node} 70 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=Cp1 model=cap_mim_m3_1 W=1.15 L=1.15 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l13 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 300 30 0 1 {name=l14 sig_type=std_logic lab=xp1}
T {1.15 um, MF=2: binary weight; units 32% larger so band 63 reaches 500 MHz at ff, 125 C with nring} 340 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 250 0 0 {name=M3
W=0.5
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
C {devices/lab_pin.sym} 320 220 0 1 {name=l15 sig_type=std_logic lab=xp1}
C {devices/lab_pin.sym} 320 280 0 1 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 250 0 0 {name=l17 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 320 250 0 1 {name=l18 sig_type=std_logic lab=vss}
T {W=0.5} 370 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=M4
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
C {devices/lab_pin.sym} 320 470 0 1 {name=l19 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 320 530 0 1 {name=l20 sig_type=std_logic lab=xp1}
C {devices/lab_pin.sym} 280 500 0 0 {name=l21 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 320 500 0 1 {name=l22 sig_type=std_logic lab=vdd}
T {keeper} 370 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=Cp2 model=cap_mim_m3_1 W=1.15 L=1.15 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l23 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 600 30 0 1 {name=l24 sig_type=std_logic lab=xp2}
T {MF=4} 640 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=M5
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
C {devices/lab_pin.sym} 620 220 0 1 {name=l25 sig_type=std_logic lab=xp2}
C {devices/lab_pin.sym} 620 280 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 250 0 0 {name=l27 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 620 250 0 1 {name=l28 sig_type=std_logic lab=vss}
T {W=1} 670 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 500 0 0 {name=M6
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
C {devices/lab_pin.sym} 620 470 0 1 {name=l29 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 620 530 0 1 {name=l30 sig_type=std_logic lab=xp2}
C {devices/lab_pin.sym} 580 500 0 0 {name=l31 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 620 500 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {keeper} 670 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=Cp3 model=cap_mim_m3_1 W=1.15 L=1.15 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l33 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 900 30 0 1 {name=l34 sig_type=std_logic lab=xp3}
T {MF=8} 940 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 250 0 0 {name=M7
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
C {devices/lab_pin.sym} 920 220 0 1 {name=l35 sig_type=std_logic lab=xp3}
C {devices/lab_pin.sym} 920 280 0 1 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 250 0 0 {name=l37 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 920 250 0 1 {name=l38 sig_type=std_logic lab=vss}
T {W=2} 970 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 500 0 0 {name=M8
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
C {devices/lab_pin.sym} 920 470 0 1 {name=l39 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 920 530 0 1 {name=l40 sig_type=std_logic lab=xp3}
C {devices/lab_pin.sym} 880 500 0 0 {name=l41 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 920 500 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {keeper} 970 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=Cp4 model=cap_mim_m3_1 W=1.15 L=1.15 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l43 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l44 sig_type=std_logic lab=xp4}
T {MF=16} 1240 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 250 0 0 {name=M9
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 220 0 1 {name=l45 sig_type=std_logic lab=xp4}
C {devices/lab_pin.sym} 1220 280 0 1 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l47 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l48 sig_type=std_logic lab=vss}
T {W=4} 1270 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 500 0 0 {name=M10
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
C {devices/lab_pin.sym} 1220 470 0 1 {name=l49 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l50 sig_type=std_logic lab=xp4}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l51 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {keeper} 1270 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=Cp5 model=cap_mim_m3_1 W=1.15 L=1.15 MF=32 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -30 0 1 {name=l53 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 1500 30 0 1 {name=l54 sig_type=std_logic lab=xp5}
T {MF=32} 1540 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 250 0 0 {name=M11
W=8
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
C {devices/lab_pin.sym} 1520 220 0 1 {name=l55 sig_type=std_logic lab=xp5}
C {devices/lab_pin.sym} 1520 280 0 1 {name=l56 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 250 0 0 {name=l57 sig_type=std_logic lab=b5}
C {devices/lab_pin.sym} 1520 250 0 1 {name=l58 sig_type=std_logic lab=vss}
T {W=8} 1570 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 500 0 0 {name=M12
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
C {devices/lab_pin.sym} 1520 470 0 1 {name=l59 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 1520 530 0 1 {name=l60 sig_type=std_logic lab=xp5}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l61 sig_type=std_logic lab=b5}
C {devices/lab_pin.sym} 1520 500 0 1 {name=l62 sig_type=std_logic lab=vdd}
T {keeper} 1570 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -300 0 0 {name=Cnf model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -330 0 1 {name=l63 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 1800 -270 0 1 {name=l64 sig_type=std_logic lab=vss}
T {2 um: fixed floor, top step near 3%} 1840 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=Cn0 model=cap_mim_m3_1 W=1.265 L=1.265 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -30 0 1 {name=l65 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 1800 30 0 1 {name=l66 sig_type=std_logic lab=xn0}
T {1.265 um: one unit plus the off-switch junction loss} 1840 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 250 0 0 {name=M13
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
C {devices/lab_pin.sym} 1820 220 0 1 {name=l67 sig_type=std_logic lab=xn0}
C {devices/lab_pin.sym} 1820 280 0 1 {name=l68 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 250 0 0 {name=l69 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 1820 250 0 1 {name=l70 sig_type=std_logic lab=vss}
T {W=0.42: on resistance scales with the weight} 1870 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 500 0 0 {name=M14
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
C {devices/lab_pin.sym} 1820 470 0 1 {name=l71 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 1820 530 0 1 {name=l72 sig_type=std_logic lab=xn0}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l73 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 1820 500 0 1 {name=l74 sig_type=std_logic lab=vdd}
T {keeper: holds an off plate at its node} 1870 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 0 0 0 {name=Cn1 model=cap_mim_m3_1 W=1.15 L=1.15 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -30 0 1 {name=l75 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 2100 30 0 1 {name=l76 sig_type=std_logic lab=xn1}
T {1.15 um, MF=2: binary weight; units 32% larger so band 63 reaches 500 MHz at ff, 125 C with nring} 2140 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 250 0 0 {name=M15
W=0.5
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
C {devices/lab_pin.sym} 2120 220 0 1 {name=l77 sig_type=std_logic lab=xn1}
C {devices/lab_pin.sym} 2120 280 0 1 {name=l78 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2080 250 0 0 {name=l79 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 2120 250 0 1 {name=l80 sig_type=std_logic lab=vss}
T {W=0.5} 2170 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 500 0 0 {name=M16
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
C {devices/lab_pin.sym} 2120 470 0 1 {name=l81 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 2120 530 0 1 {name=l82 sig_type=std_logic lab=xn1}
C {devices/lab_pin.sym} 2080 500 0 0 {name=l83 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 2120 500 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {keeper} 2170 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 0 0 0 {name=Cn2 model=cap_mim_m3_1 W=1.15 L=1.15 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -30 0 1 {name=l85 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 2400 30 0 1 {name=l86 sig_type=std_logic lab=xn2}
T {MF=4} 2440 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 250 0 0 {name=M17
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
C {devices/lab_pin.sym} 2420 220 0 1 {name=l87 sig_type=std_logic lab=xn2}
C {devices/lab_pin.sym} 2420 280 0 1 {name=l88 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2380 250 0 0 {name=l89 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 2420 250 0 1 {name=l90 sig_type=std_logic lab=vss}
T {W=1} 2470 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 500 0 0 {name=M18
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
C {devices/lab_pin.sym} 2420 470 0 1 {name=l91 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 2420 530 0 1 {name=l92 sig_type=std_logic lab=xn2}
C {devices/lab_pin.sym} 2380 500 0 0 {name=l93 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 2420 500 0 1 {name=l94 sig_type=std_logic lab=vdd}
T {keeper} 2470 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 0 0 0 {name=Cn3 model=cap_mim_m3_1 W=1.15 L=1.15 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 2700 -30 0 1 {name=l95 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 2700 30 0 1 {name=l96 sig_type=std_logic lab=xn3}
T {MF=8} 2740 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 250 0 0 {name=M19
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
C {devices/lab_pin.sym} 2720 220 0 1 {name=l97 sig_type=std_logic lab=xn3}
C {devices/lab_pin.sym} 2720 280 0 1 {name=l98 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2680 250 0 0 {name=l99 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 2720 250 0 1 {name=l100 sig_type=std_logic lab=vss}
T {W=2} 2770 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 500 0 0 {name=M20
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
C {devices/lab_pin.sym} 2720 470 0 1 {name=l101 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 2720 530 0 1 {name=l102 sig_type=std_logic lab=xn3}
C {devices/lab_pin.sym} 2680 500 0 0 {name=l103 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 2720 500 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {keeper} 2770 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 0 0 0 {name=Cn4 model=cap_mim_m3_1 W=1.15 L=1.15 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 3000 -30 0 1 {name=l105 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 3000 30 0 1 {name=l106 sig_type=std_logic lab=xn4}
T {MF=16} 3040 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 250 0 0 {name=M21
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 220 0 1 {name=l107 sig_type=std_logic lab=xn4}
C {devices/lab_pin.sym} 3020 280 0 1 {name=l108 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2980 250 0 0 {name=l109 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 3020 250 0 1 {name=l110 sig_type=std_logic lab=vss}
T {W=4} 3070 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 500 0 0 {name=M22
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
C {devices/lab_pin.sym} 3020 470 0 1 {name=l111 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 3020 530 0 1 {name=l112 sig_type=std_logic lab=xn4}
C {devices/lab_pin.sym} 2980 500 0 0 {name=l113 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 3020 500 0 1 {name=l114 sig_type=std_logic lab=vdd}
T {keeper} 3070 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 0 0 0 {name=Cn5 model=cap_mim_m3_1 W=1.15 L=1.15 MF=32 spiceprefix=X}
C {devices/lab_pin.sym} 3300 -30 0 1 {name=l115 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 3300 30 0 1 {name=l116 sig_type=std_logic lab=xn5}
T {MF=32} 3340 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 250 0 0 {name=M23
W=8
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
C {devices/lab_pin.sym} 3320 220 0 1 {name=l117 sig_type=std_logic lab=xn5}
C {devices/lab_pin.sym} 3320 280 0 1 {name=l118 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3280 250 0 0 {name=l119 sig_type=std_logic lab=b5}
C {devices/lab_pin.sym} 3320 250 0 1 {name=l120 sig_type=std_logic lab=vss}
T {W=8} 3370 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 500 0 0 {name=M24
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
C {devices/lab_pin.sym} 3320 470 0 1 {name=l121 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 3320 530 0 1 {name=l122 sig_type=std_logic lab=xn5}
C {devices/lab_pin.sym} 3280 500 0 0 {name=l123 sig_type=std_logic lab=b5}
C {devices/lab_pin.sym} 3320 500 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {keeper} 3370 490 0 0 0.2 0.2 {}
