v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {loopamp  FTL amplifier with DC feedback and hold} 0 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MS1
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
model=pfet_01v8
spiceprefix=X
}
T {W=2: a few kohm in series with R1, opens inp in hold} 60 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ftl_hold}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MS2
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
model=pfet_01v8
spiceprefix=X
}
T {always on, matches MS1 in the inn path} 960 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l5 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 880 0 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 30 0 1 {name=l7 sig_type=std_logic lab=im}
C {devices/lab_pin.sym} 920 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MS3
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
model=pfet_01v8
spiceprefix=X
}
T {ties RA1 to inn in hold. Same size as MS2 so both R1 ends sit equal} 1860 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l9 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l10 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l11 sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2700 0 0 0 {name=MI1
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
T {minimum inverter} 2760 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l14 sig_type=std_logic lab=ftl_hold}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l15 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2700 220 0 0 {name=MI2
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
T {minimum inverter} 2760 210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2720 190 0 1 {name=l17 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 2680 220 0 0 {name=l18 sig_type=std_logic lab=ftl_hold}
C {devices/lab_pin.sym} 2720 250 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2720 220 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 220 0 0 {name=RA1
W=1.41
L=436.2
model=res_high_po
spiceprefix=X
mult=1
}
T {L=436.2: R1 = 100 kohm, loads the Gilbert outputs by 3%} 60 210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 190 0 1 {name=l21 sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} 0 250 0 1 {name=l22 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} -20 220 0 0 {name=l23 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 220 0 0 {name=RA2
W=1.41
L=1264.0
model=res_high_po
spiceprefix=X
mult=1
}
T {L=1264: R2 = 289 kohm, A = 2.8 from the Gilbert outputs} 960 210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 190 0 1 {name=l24 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 900 250 0 1 {name=l25 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 880 220 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 440 0 0 {name=RB1
W=1.41
L=436.2
model=res_high_po
spiceprefix=X
mult=1
}
T {matched to RA1} 60 430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 410 0 1 {name=l27 sig_type=std_logic lab=im}
C {devices/lab_pin.sym} 0 470 0 1 {name=l28 sig_type=std_logic lab=vm}
C {devices/lab_pin.sym} -20 440 0 0 {name=l29 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 440 0 0 {name=RB2
W=1.41
L=1264.0
model=res_high_po
spiceprefix=X
mult=1
}
T {matched to RA2} 960 430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 410 0 1 {name=l30 sig_type=std_logic lab=vm}
C {devices/lab_pin.sym} 900 470 0 1 {name=l31 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 880 440 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=M1
W=16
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
T {W/L=16/2: 32 um2, 3.4 mV (3 sigma) at the Gilbert output} 60 870 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 850 0 1 {name=l33 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} -20 880 0 0 {name=l34 sig_type=std_logic lab=vm}
C {devices/lab_pin.sym} 20 910 0 1 {name=l35 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 880 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 880 0 0 {name=M2
W=16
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
T {matched to M1} 960 870 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 850 0 1 {name=l37 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 880 880 0 0 {name=l38 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 920 910 0 1 {name=l39 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 920 880 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 660 0 0 {name=M3
W=16
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {lvt 16/2: holds d1 and o1 near 1.2 V, 16 times the old area for matching} 60 650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 630 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 660 0 0 {name=l42 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 20 690 0 1 {name=l43 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 20 660 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 660 0 0 {name=M4
W=16
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {matched to M3} 960 650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 630 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 660 0 0 {name=l46 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 920 690 0 1 {name=l47 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 920 660 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=M5
W=2
L=1
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {4 nbias units, 40 uA tail} 60 1090 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l49 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l50 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 660 0 0 {name=M6
W=16
L=2
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {5 x M3: 100 uA with no systematic offset, sources the precharge} 1860 650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 660 0 0 {name=l54 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 1820 690 0 1 {name=l55 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1820 660 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1100 0 0 {name=M7
W=2
L=1
nf=1
mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {10 nbias units, 100 uA: damps the 20 pF in hold and sinks the precharge from vdd} 1860 1090 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 1070 0 1 {name=l57 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1780 1100 0 0 {name=l58 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1820 1130 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 1100 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 660 0 0 {name=CC model=cap_mim_m3_1 W=18 L=18 MF=1 spiceprefix=X}
T {18x18: 0.66 pF Miller capacitor} 2760 650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2700 630 0 1 {name=l61 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 2700 690 0 1 {name=l62 sig_type=std_logic lab=cz}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 1100 0 0 {name=CF model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
T {6x6: 77 fF across RB2 cancels the input gates on vm, 9 MHz closed loop} 2760 1090 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2700 1070 0 1 {name=l70 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2700 1130 0 1 {name=l71 sig_type=std_logic lab=vm}
C {sky130_fd_pr/res_high_po.sym} 2700 880 0 0 {name=RZ
W=1.41
L=5.5
model=res_high_po
spiceprefix=X
mult=1
}
T {L=5.5: about 1/gm of M6, moves the Miller zero out} 2760 870 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2700 850 0 1 {name=l63 sig_type=std_logic lab=cz}
C {devices/lab_pin.sym} 2700 910 0 1 {name=l64 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2680 880 0 0 {name=l65 sig_type=std_logic lab=vss}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -180 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -160 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -300 -140 0 0 {name=p4 lab=inn}
C {devices/ipin.sym} -300 -120 0 0 {name=p5 lab=vref}
C {devices/ipin.sym} -300 -100 0 0 {name=p6 lab=ftl_hold}
C {devices/ipin.sym} -300 -80 0 0 {name=p7 lab=nbias}
C {devices/opin.sym} -300 -60 0 0 {name=p8 lab=out}
