v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {loopfilt  lag-lead loop filter with precharge} 0 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1
W=1.41
L=2108
model=res_high_po
spiceprefix=X
mult=1
}
T {L=2108: 481 kohm series arm, folded in layout} 60 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=R2
W=1.41
L=80
model=res_high_po
spiceprefix=X
mult=1
}
T {L=80: 18.6 kohm, F(inf)/F(0) = 0.037 holds B_L under 1.4 MHz at K_VCO 195 MHz/V} 960 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l4 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 900 30 0 1 {name=l5 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 880 0 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=C1 model=cap_mim_m3_1 W=24.85 L=24.85 MF=16 spiceprefix=X}
T {16 x 24.85x24.85: 20 pF, R2 C = 0.37 us} 1860 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1800 -30 0 1 {name=l7 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1800 30 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 0 0 0 {name=C3 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
T {14x14: 0.4 pF, pole with R2 near 17 MHz holds the injection kicks off vctrl} 2760 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2700 -30 0 1 {name=l33 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 2700 30 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MN1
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
T {W=1: vctrl carries only parasitic capacitance} 60 210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 190 0 1 {name=l9 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} -20 220 0 0 {name=l10 sig_type=std_logic lab=ftl_hold}
C {devices/lab_pin.sym} 20 250 0 1 {name=l11 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 20 220 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 220 0 0 {name=MP1
W=1
L=0.35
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
T {lvt: conducts at the top of the window} 960 210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 190 0 1 {name=l13 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 880 220 0 0 {name=l14 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 920 250 0 1 {name=l15 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 920 220 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 220 0 0 {name=MN2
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
T {W=4: with MP2 under 1.5 kohm, the 20 pF settles in 0.25 us} 1860 210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 190 0 1 {name=l17 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 1780 220 0 0 {name=l18 sig_type=std_logic lab=ftl_hold}
C {devices/lab_pin.sym} 1820 250 0 1 {name=l19 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1820 220 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 220 0 0 {name=MP2
W=8
L=0.35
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
T {lvt W=8: carries the precharge where MN2 is weak} 2760 210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2720 190 0 1 {name=l21 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 2680 220 0 0 {name=l22 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 2720 250 0 1 {name=l23 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 2720 220 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=MI1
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
T {minimum inverter} 60 430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 410 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 440 0 0 {name=l26 sig_type=std_logic lab=ftl_hold}
C {devices/lab_pin.sym} 20 470 0 1 {name=l27 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 20 440 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 440 0 0 {name=MI2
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
T {minimum inverter} 960 430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 410 0 1 {name=l29 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 880 440 0 0 {name=l30 sig_type=std_logic lab=ftl_hold}
C {devices/lab_pin.sym} 920 470 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 440 0 1 {name=l32 sig_type=std_logic lab=vss}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -180 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -160 0 0 {name=p3 lab=in}
C {devices/opin.sym} -300 -140 0 0 {name=p4 lab=vctrl}
C {devices/ipin.sym} -300 -120 0 0 {name=p5 lab=ftl_hold}
