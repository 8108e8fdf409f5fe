v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias  beta-multiplier bias, ring and tail references, window ladder} 0 -260 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=R1
W=1.41
L=432.3
model=res_high_po
spiceprefix=X
mult=1}
T {11 of 36 units: vhi = 25/36 vdd} 250 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 200 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 30 0 1 {name=l2 sig_type=std_logic lab=vhi}
C {devices/lab_pin.sym} 180 0 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 620 0 0 0 {name=R2
W=1.41
L=550.5
model=res_high_po
spiceprefix=X
mult=1}
T {14 of 36 units: 0.70 V window at 1.8 V} 670 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l4 sig_type=std_logic lab=vhi}
C {devices/lab_pin.sym} 620 30 0 1 {name=l5 sig_type=std_logic lab=vlo}
C {devices/lab_pin.sym} 600 0 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1040 0 0 0 {name=R3
W=1.41
L=432.3
model=res_high_po
spiceprefix=X
mult=1}
T {11 of 36 units: vlo = V_lad = 11/36 vdd, 5.5 uA ladder} 1090 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1040 -30 0 1 {name=l7 sig_type=std_logic lab=vlo}
C {devices/lab_pin.sym} 1040 30 0 1 {name=l8 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1460 0 0 0 {name=M1
W=10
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
T {W=10: foot under 2 mV, ladder and R_t off when disabled} 1510 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1480 -30 0 1 {name=l10 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 1440 0 0 0 {name=l11 sig_type=std_logic lab=bias_en}
C {devices/lab_pin.sym} 1480 30 0 1 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 0 0 1 {name=l13 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1880 0 0 0 {name=M2
W=2
L=1
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {eight units at 10 uA each: stiff nbias for the ring tails} 1930 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1900 -30 0 1 {name=l14 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1860 0 0 0 {name=l15 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1900 30 0 1 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1900 0 0 1 {name=l17 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 0 0 0 {name=M3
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
T {mult=4: beta ratio of four} 2350 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2320 -30 0 1 {name=l18 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l19 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 2320 30 0 1 {name=l20 sig_type=std_logic lab=degen}
C {devices/lab_pin.sym} 2320 0 0 1 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 200 0 0 {name=R4
W=1.41
L=41.6
model=res_high_po
spiceprefix=X
mult=1}
T {sets 10 uA with the ratio of four} 250 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 200 170 0 1 {name=l22 sig_type=std_logic lab=degen}
C {devices/lab_pin.sym} 200 230 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 200 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 200 0 0 {name=M4
W=4
L=1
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
T {lvt W=4 L=1: pbias near 1.05 V} 670 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 640 170 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 200 0 0 {name=l26 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 640 230 0 1 {name=l27 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 640 200 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 200 0 0 {name=M5
W=4
L=1
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {eight copies of M4 feed the eight nbias units} 1090 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1060 170 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l30 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l31 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1060 200 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1460 200 0 0 {name=M6
W=0.42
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
T {start-up fed from bias_en, off once nbias is up} 1510 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1480 170 0 1 {name=l33 sig_type=std_logic lab=bias_en}
C {devices/lab_pin.sym} 1440 200 0 0 {name=l34 sig_type=std_logic lab=vhi}
C {devices/lab_pin.sym} 1480 230 0 1 {name=l35 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1480 200 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1880 200 0 0 {name=M7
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
T {pulls nbias to vss when disabled} 1930 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1900 170 0 1 {name=l37 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1860 200 0 0 {name=l38 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 1900 230 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1900 200 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 200 0 0 {name=M8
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
T {pulls ntail to vss when disabled} 2350 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2320 170 0 1 {name=l41 sig_type=std_logic lab=ntail}
C {devices/lab_pin.sym} 2280 200 0 0 {name=l42 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 2320 230 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 200 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=M9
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
T {turns the pass devices off when disabled} 250 440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 370 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 400 0 0 {name=l46 sig_type=std_logic lab=bias_en}
C {devices/lab_pin.sym} 220 430 0 1 {name=l47 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 220 400 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 620 400 0 0 {name=R5
W=0.35
L=168
model=res_high_po
spiceprefix=X
mult=1}
T {amplifier tail, about 5 uA} 670 440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 370 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 430 0 1 {name=l50 sig_type=std_logic lab=source}
C {devices/lab_pin.sym} 600 400 0 0 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 400 0 0 {name=M10
W=8
L=0.5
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
T {lvt input: works at 0.55 V common mode} 1090 440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1060 370 0 1 {name=l52 sig_type=std_logic lab=source}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l53 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1060 430 0 1 {name=l54 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 1060 400 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 400 0 0 {name=M11
W=8
L=0.5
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
T {matches M10} 1510 440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1480 370 0 1 {name=l56 sig_type=std_logic lab=source}
C {devices/lab_pin.sym} 1440 400 0 0 {name=l57 sig_type=std_logic lab=vlo}
C {devices/lab_pin.sym} 1480 430 0 1 {name=l58 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 1480 400 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1880 400 0 0 {name=M12
W=2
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
T {amplifier load} 1930 440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1900 370 0 1 {name=l60 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 1860 400 0 0 {name=l61 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 1900 430 0 1 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1900 400 0 1 {name=l63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 400 0 0 {name=M13
W=2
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
T {matches M12} 2350 440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2320 370 0 1 {name=l64 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 2280 400 0 0 {name=l65 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 2320 430 0 1 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 400 0 1 {name=l67 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=M14
W=4
L=1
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
T {pass device: gate near the load level} 250 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 570 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 600 0 0 {name=l69 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 220 630 0 1 {name=l70 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 220 600 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 620 600 0 0 {name=M15
W=4
L=1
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
T {copies I_t into the unit device} 670 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 640 570 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 600 0 0 {name=l73 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 640 630 0 1 {name=l74 sig_type=std_logic lab=ntail}
C {devices/lab_pin.sym} 640 600 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 600 0 0 {name=M16
W=2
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
T {unit device: defines ntail at I_t} 1090 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1060 570 0 1 {name=l76 sig_type=std_logic lab=ntail}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l77 sig_type=std_logic lab=ntail}
C {devices/lab_pin.sym} 1060 630 0 1 {name=l78 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 600 0 1 {name=l79 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1460 600 0 0 {name=R6
W=1.41
L=237.2
model=res_high_po
spiceprefix=X
mult=1}
T {R_t: W=1.41 like the Gilbert loads, 55 kohm} 1510 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1460 570 0 1 {name=l80 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1460 630 0 1 {name=l81 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 1440 600 0 0 {name=l82 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 600 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
T {loop compensation at the pass gates} 1930 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1880 570 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1880 630 0 1 {name=l84 sig_type=std_logic lab=drive}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 600 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {kick: the falling foot pulls pbias down at enable} 2350 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2300 570 0 1 {name=l85 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 2300 630 0 1 {name=l86 sig_type=std_logic lab=foot}
T {ring tail reference: Vgs over R, self-biased, with one multiplier copy} 200 740 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=M17
W=4
L=1
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {W=20 in five: weak inversion, so Vgs falls with temperature} 250 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 770 0 1 {name=l87 sig_type=std_logic lab=vt_drain}
C {devices/lab_pin.sym} 180 800 0 0 {name=l88 sig_type=std_logic lab=vt_gate}
C {devices/lab_pin.sym} 220 830 0 1 {name=l89 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 800 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 800 0 0 {name=M18
W=4
L=1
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
T {lvt follower: keeps vt_drain low enough for M20 at ss and cold} 670 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 640 770 0 1 {name=l91 sig_type=std_logic lab=pring}
C {devices/lab_pin.sym} 600 800 0 0 {name=l92 sig_type=std_logic lab=vt_drain}
C {devices/lab_pin.sym} 640 830 0 1 {name=l93 sig_type=std_logic lab=vt_gate}
C {devices/lab_pin.sym} 640 800 0 1 {name=l94 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1040 800 0 0 {name=R7
W=1.41
L=265
model=res_high_po
spiceprefix=X
mult=1}
T {Vgs of M17 over 61 kohm sets the reference current} 1090 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1040 770 0 1 {name=l95 sig_type=std_logic lab=vt_gate}
C {devices/lab_pin.sym} 1040 830 0 1 {name=l96 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l97 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 800 0 0 {name=M19
W=8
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
T {L=2: copies move less with vdd} 1510 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1480 770 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1440 800 0 0 {name=l99 sig_type=std_logic lab=pring}
C {devices/lab_pin.sym} 1480 830 0 1 {name=l100 sig_type=std_logic lab=pring}
C {devices/lab_pin.sym} 1480 800 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 800 0 0 {name=M20
W=8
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
T {matches M19, feeds M17} 1930 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1900 770 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1860 800 0 0 {name=l103 sig_type=std_logic lab=pring}
C {devices/lab_pin.sym} 1900 830 0 1 {name=l104 sig_type=std_logic lab=vt_drain}
C {devices/lab_pin.sym} 1900 800 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 800 0 0 {name=M21
W=8
L=2
nf=1
mult=7
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {seven copies of the Vgs current into nring} 2350 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2320 770 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2280 800 0 0 {name=l107 sig_type=std_logic lab=pring}
C {devices/lab_pin.sym} 2320 830 0 1 {name=l108 sig_type=std_logic lab=nring}
C {devices/lab_pin.sym} 2320 800 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1000 0 0 {name=M22
W=4
L=1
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
T {one copy of M4: an eighth of nring from the multiplier} 250 1040 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 970 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l111 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 220 1030 0 1 {name=l112 sig_type=std_logic lab=nring}
C {devices/lab_pin.sym} 220 1000 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 620 1000 0 0 {name=M23
W=2
L=1
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {eight units, as nbias: stiff nring for the ring tails} 670 1040 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 640 970 0 1 {name=l114 sig_type=std_logic lab=nring}
C {devices/lab_pin.sym} 600 1000 0 0 {name=l115 sig_type=std_logic lab=nring}
C {devices/lab_pin.sym} 640 1030 0 1 {name=l116 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 1000 0 1 {name=l117 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1000 0 0 {name=M24
W=4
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
T {start-up into R7: on while vt_gate is low, off once R7 carries its current} 1090 1040 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1060 970 0 1 {name=l118 sig_type=std_logic lab=pring}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l119 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1060 1030 0 1 {name=l120 sig_type=std_logic lab=vt_gate}
C {devices/lab_pin.sym} 1060 1000 0 1 {name=l121 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1000 0 0 {name=M25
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
T {turns M19 to M21 off when disabled} 1510 1040 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1480 970 0 1 {name=l122 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1440 1000 0 0 {name=l123 sig_type=std_logic lab=bias_en}
C {devices/lab_pin.sym} 1480 1030 0 1 {name=l124 sig_type=std_logic lab=pring}
C {devices/lab_pin.sym} 1480 1000 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1000 0 0 {name=M26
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
T {pulls nring to vss when disabled} 1930 1040 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1900 970 0 1 {name=l126 sig_type=std_logic lab=nring}
C {devices/lab_pin.sym} 1860 1000 0 0 {name=l127 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 1900 1030 0 1 {name=l128 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1900 1000 0 1 {name=l129 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1000 0 0 {name=M27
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
T {holds M18 off when disabled, or it leaks through R7} 2350 1040 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2320 970 0 1 {name=l130 sig_type=std_logic lab=vt_drain}
C {devices/lab_pin.sym} 2280 1000 0 0 {name=l131 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 2320 1030 0 1 {name=l132 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 1000 0 1 {name=l133 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1200 0 0 {name=C3 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
T {kick from the falling foot: enable took 476 ns at slow_cold without it} 250 1240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 200 1170 0 1 {name=l200 sig_type=std_logic lab=pring}
C {devices/lab_pin.sym} 200 1230 0 1 {name=l201 sig_type=std_logic lab=foot}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -180 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -160 0 0 {name=p3 lab=bias_en}
C {devices/opin.sym} -200 -140 0 0 {name=p4 lab=nbias}
C {devices/opin.sym} -200 -120 0 0 {name=p5 lab=ntail}
C {devices/opin.sym} -200 -100 0 0 {name=p6 lab=vlo}
C {devices/opin.sym} -200 -80 0 0 {name=p7 lab=vhi}
C {devices/opin.sym} -200 -60 0 0 {name=p8 lab=nring}
