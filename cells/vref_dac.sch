v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vref_dac  8-bit R-2R centring DAC over the control window} 0 -260 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M1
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
T {complement, minimum size} 250 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=cb0}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 620 0 0 0 {name=M2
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
T {complement, minimum size} 670 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 640 -30 0 1 {name=l5 sig_type=std_logic lab=cb0}
C {devices/lab_pin.sym} 600 0 0 0 {name=l6 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 640 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=M3
W=3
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
T {leg switch, on resistance near the NMOS} 1090 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l10 sig_type=std_logic lab=cb0}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l11 sig_type=std_logic lab=leg0}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1460 0 0 0 {name=M4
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
T {leg switch, about 0.5% of 2R} 1510 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1480 -30 0 1 {name=l13 sig_type=std_logic lab=leg0}
C {devices/lab_pin.sym} 1440 0 0 0 {name=l14 sig_type=std_logic lab=cb0}
C {devices/lab_pin.sym} 1480 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1880 0 0 0 {name=M5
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
T {complement, minimum size} 1930 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1900 -30 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1860 0 0 0 {name=l18 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 1900 30 0 1 {name=l19 sig_type=std_logic lab=cb1}
C {devices/lab_pin.sym} 1900 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 0 0 0 {name=M6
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
T {complement, minimum size} 2350 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2320 -30 0 1 {name=l21 sig_type=std_logic lab=cb1}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l22 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 2320 30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 0 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=M7
W=3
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
T {leg switch, on resistance near the NMOS} 250 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 170 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 200 0 0 {name=l26 sig_type=std_logic lab=cb1}
C {devices/lab_pin.sym} 220 230 0 1 {name=l27 sig_type=std_logic lab=leg1}
C {devices/lab_pin.sym} 220 200 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 620 200 0 0 {name=M8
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
T {leg switch, about 0.5% of 2R} 670 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 640 170 0 1 {name=l29 sig_type=std_logic lab=leg1}
C {devices/lab_pin.sym} 600 200 0 0 {name=l30 sig_type=std_logic lab=cb1}
C {devices/lab_pin.sym} 640 230 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 200 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 200 0 0 {name=M9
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
T {complement, minimum size} 1090 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1060 170 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l34 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l35 sig_type=std_logic lab=cb2}
C {devices/lab_pin.sym} 1060 200 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1460 200 0 0 {name=M10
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
T {complement, minimum size} 1510 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1480 170 0 1 {name=l37 sig_type=std_logic lab=cb2}
C {devices/lab_pin.sym} 1440 200 0 0 {name=l38 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} 1480 230 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 200 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1880 200 0 0 {name=M11
W=3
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
T {leg switch, on resistance near the NMOS} 1930 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1900 170 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1860 200 0 0 {name=l42 sig_type=std_logic lab=cb2}
C {devices/lab_pin.sym} 1900 230 0 1 {name=l43 sig_type=std_logic lab=leg2}
C {devices/lab_pin.sym} 1900 200 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 200 0 0 {name=M12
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
T {leg switch, about 0.5% of 2R} 2350 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2320 170 0 1 {name=l45 sig_type=std_logic lab=leg2}
C {devices/lab_pin.sym} 2280 200 0 0 {name=l46 sig_type=std_logic lab=cb2}
C {devices/lab_pin.sym} 2320 230 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 200 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=M13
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
T {complement, minimum size} 250 440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 370 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 400 0 0 {name=l50 sig_type=std_logic lab=code3}
C {devices/lab_pin.sym} 220 430 0 1 {name=l51 sig_type=std_logic lab=cb3}
C {devices/lab_pin.sym} 220 400 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 620 400 0 0 {name=M14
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
T {complement, minimum size} 670 440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 640 370 0 1 {name=l53 sig_type=std_logic lab=cb3}
C {devices/lab_pin.sym} 600 400 0 0 {name=l54 sig_type=std_logic lab=code3}
C {devices/lab_pin.sym} 640 430 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 400 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 400 0 0 {name=M15
W=3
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
T {leg switch, on resistance near the NMOS} 1090 440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1060 370 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l58 sig_type=std_logic lab=cb3}
C {devices/lab_pin.sym} 1060 430 0 1 {name=l59 sig_type=std_logic lab=leg3}
C {devices/lab_pin.sym} 1060 400 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1460 400 0 0 {name=M16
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
T {leg switch, about 0.5% of 2R} 1510 440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1480 370 0 1 {name=l61 sig_type=std_logic lab=leg3}
C {devices/lab_pin.sym} 1440 400 0 0 {name=l62 sig_type=std_logic lab=cb3}
C {devices/lab_pin.sym} 1480 430 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 400 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1880 400 0 0 {name=M17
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
T {complement, minimum size} 1930 440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1900 370 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1860 400 0 0 {name=l66 sig_type=std_logic lab=code4}
C {devices/lab_pin.sym} 1900 430 0 1 {name=l67 sig_type=std_logic lab=cb4}
C {devices/lab_pin.sym} 1900 400 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 400 0 0 {name=M18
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
T {complement, minimum size} 2350 440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2320 370 0 1 {name=l69 sig_type=std_logic lab=cb4}
C {devices/lab_pin.sym} 2280 400 0 0 {name=l70 sig_type=std_logic lab=code4}
C {devices/lab_pin.sym} 2320 430 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 400 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=M19
W=3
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
T {leg switch, on resistance near the NMOS} 250 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 570 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 600 0 0 {name=l74 sig_type=std_logic lab=cb4}
C {devices/lab_pin.sym} 220 630 0 1 {name=l75 sig_type=std_logic lab=leg4}
C {devices/lab_pin.sym} 220 600 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 620 600 0 0 {name=M20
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
T {leg switch, about 0.5% of 2R} 670 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 640 570 0 1 {name=l77 sig_type=std_logic lab=leg4}
C {devices/lab_pin.sym} 600 600 0 0 {name=l78 sig_type=std_logic lab=cb4}
C {devices/lab_pin.sym} 640 630 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 600 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 600 0 0 {name=M21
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
T {complement, minimum size} 1090 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1060 570 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l82 sig_type=std_logic lab=code5}
C {devices/lab_pin.sym} 1060 630 0 1 {name=l83 sig_type=std_logic lab=cb5}
C {devices/lab_pin.sym} 1060 600 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1460 600 0 0 {name=M22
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
T {complement, minimum size} 1510 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1480 570 0 1 {name=l85 sig_type=std_logic lab=cb5}
C {devices/lab_pin.sym} 1440 600 0 0 {name=l86 sig_type=std_logic lab=code5}
C {devices/lab_pin.sym} 1480 630 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 600 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1880 600 0 0 {name=M23
W=3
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
T {leg switch, on resistance near the NMOS} 1930 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1900 570 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1860 600 0 0 {name=l90 sig_type=std_logic lab=cb5}
C {devices/lab_pin.sym} 1900 630 0 1 {name=l91 sig_type=std_logic lab=leg5}
C {devices/lab_pin.sym} 1900 600 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 600 0 0 {name=M24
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
T {leg switch, about 0.5% of 2R} 2350 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2320 570 0 1 {name=l93 sig_type=std_logic lab=leg5}
C {devices/lab_pin.sym} 2280 600 0 0 {name=l94 sig_type=std_logic lab=cb5}
C {devices/lab_pin.sym} 2320 630 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 600 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=M25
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
T {always on: matches the leg switches} 250 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 770 0 1 {name=l97 sig_type=std_logic lab=end}
C {devices/lab_pin.sym} 180 800 0 0 {name=l98 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 830 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 800 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 620 800 0 0 {name=R1
W=0.69
L=314.37
model=res_high_po
spiceprefix=X
mult=1}
T {2R termination, below the fine legs} 670 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 770 0 1 {name=l101 sig_type=std_logic lab=fnode0}
C {devices/lab_pin.sym} 620 830 0 1 {name=l102 sig_type=std_logic lab=end}
C {devices/lab_pin.sym} 600 800 0 0 {name=l103 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1040 800 0 0 {name=R2
W=0.69
L=314.37
model=res_high_po
spiceprefix=X
mult=1}
T {2R leg, 150 kohm less the switch} 1090 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1040 770 0 1 {name=l104 sig_type=std_logic lab=node0}
C {devices/lab_pin.sym} 1040 830 0 1 {name=l105 sig_type=std_logic lab=leg0}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l106 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1460 800 0 0 {name=R3
W=0.69
L=314.37
model=res_high_po
spiceprefix=X
mult=1}
T {2R leg, 150 kohm less the switch} 1510 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1460 770 0 1 {name=l107 sig_type=std_logic lab=node1}
C {devices/lab_pin.sym} 1460 830 0 1 {name=l108 sig_type=std_logic lab=leg1}
C {devices/lab_pin.sym} 1440 800 0 0 {name=l109 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1880 800 0 0 {name=R4
W=0.69
L=314.37
model=res_high_po
spiceprefix=X
mult=1}
T {2R leg, 150 kohm less the switch} 1930 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1880 770 0 1 {name=l110 sig_type=std_logic lab=node2}
C {devices/lab_pin.sym} 1880 830 0 1 {name=l111 sig_type=std_logic lab=leg2}
C {devices/lab_pin.sym} 1860 800 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2300 800 0 0 {name=R5
W=0.69
L=314.37
model=res_high_po
spiceprefix=X
mult=1}
T {2R leg, 150 kohm less the switch} 2350 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2300 770 0 1 {name=l113 sig_type=std_logic lab=node3}
C {devices/lab_pin.sym} 2300 830 0 1 {name=l114 sig_type=std_logic lab=leg3}
C {devices/lab_pin.sym} 2280 800 0 0 {name=l115 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 1000 0 0 {name=R6
W=0.69
L=314.37
model=res_high_po
spiceprefix=X
mult=1}
T {2R leg, 150 kohm less the switch} 250 1040 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 200 970 0 1 {name=l116 sig_type=std_logic lab=node4}
C {devices/lab_pin.sym} 200 1030 0 1 {name=l117 sig_type=std_logic lab=leg4}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l118 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 620 1000 0 0 {name=R7
W=0.69
L=314.37
model=res_high_po
spiceprefix=X
mult=1}
T {2R leg, 150 kohm less the switch} 670 1040 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 970 0 1 {name=l119 sig_type=std_logic lab=node5}
C {devices/lab_pin.sym} 620 1030 0 1 {name=l120 sig_type=std_logic lab=leg5}
C {devices/lab_pin.sym} 600 1000 0 0 {name=l121 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1040 1000 0 0 {name=R8
W=0.69
L=157.88
model=res_high_po
spiceprefix=X
mult=1}
T {R, 75 kohm} 1090 1040 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1040 970 0 1 {name=l122 sig_type=std_logic lab=node1}
C {devices/lab_pin.sym} 1040 1030 0 1 {name=l123 sig_type=std_logic lab=node0}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1460 1000 0 0 {name=R9
W=0.69
L=157.88
model=res_high_po
spiceprefix=X
mult=1}
T {R, 75 kohm} 1510 1040 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1460 970 0 1 {name=l125 sig_type=std_logic lab=node2}
C {devices/lab_pin.sym} 1460 1030 0 1 {name=l126 sig_type=std_logic lab=node1}
C {devices/lab_pin.sym} 1440 1000 0 0 {name=l127 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1880 1000 0 0 {name=R10
W=0.69
L=157.88
model=res_high_po
spiceprefix=X
mult=1}
T {R, 75 kohm} 1930 1040 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1880 970 0 1 {name=l128 sig_type=std_logic lab=node3}
C {devices/lab_pin.sym} 1880 1030 0 1 {name=l129 sig_type=std_logic lab=node2}
C {devices/lab_pin.sym} 1860 1000 0 0 {name=l130 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2300 1000 0 0 {name=R11
W=0.69
L=157.88
model=res_high_po
spiceprefix=X
mult=1}
T {R, 75 kohm} 2350 1040 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2300 970 0 1 {name=l131 sig_type=std_logic lab=node4}
C {devices/lab_pin.sym} 2300 1030 0 1 {name=l132 sig_type=std_logic lab=node3}
C {devices/lab_pin.sym} 2280 1000 0 0 {name=l133 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 1200 0 0 {name=R12
W=0.69
L=157.88
model=res_high_po
spiceprefix=X
mult=1}
T {R, 75 kohm} 250 1240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 200 1170 0 1 {name=l134 sig_type=std_logic lab=node5}
C {devices/lab_pin.sym} 200 1230 0 1 {name=l135 sig_type=std_logic lab=node4}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l136 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 620 1200 0 0 {name=R13
W=0.69
L=157.88
model=res_high_po
spiceprefix=X
mult=1}
T {with the ladder R: 0.395 of the output conductance, span vhi - vlo} 670 1240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l137 sig_type=std_logic lab=node5}
C {devices/lab_pin.sym} 620 1230 0 1 {name=l138 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 600 1200 0 0 {name=l139 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1040 1200 0 0 {name=R14
W=0.69
L=700.0
model=res_high_po
spiceprefix=X
mult=1}
T {334 kohm: with the amplifier arm to its common mode, code 0 at vlo} 1090 1240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1040 1170 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1040 1230 0 1 {name=l141 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l142 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1460 1200 0 0 {name=R15
W=0.69
L=452.0
model=res_high_po
spiceprefix=X
mult=1}
T {214 kohm: code 252 at vhi with the amplifier load, 253 to 255 go on above it} 1510 1240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1460 1170 0 1 {name=l143 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1460 1230 0 1 {name=l144 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1440 1200 0 0 {name=l145 sig_type=std_logic lab=vss}
T {fine0 and fine1: the ladder carried on by two legs below code0. Every 6-bit tap stays where it was and the source resistance stays R, so the output network and the settling are unchanged.} 200 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1400 0 0 {name=M26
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
T {complement, minimum size} 250 1440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 1370 0 1 {name=l146 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l147 sig_type=std_logic lab=fine0}
C {devices/lab_pin.sym} 220 1430 0 1 {name=l148 sig_type=std_logic lab=fineb0}
C {devices/lab_pin.sym} 220 1400 0 1 {name=l149 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 620 1400 0 0 {name=M27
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
T {complement, minimum size} 670 1440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 640 1370 0 1 {name=l150 sig_type=std_logic lab=fineb0}
C {devices/lab_pin.sym} 600 1400 0 0 {name=l151 sig_type=std_logic lab=fine0}
C {devices/lab_pin.sym} 640 1430 0 1 {name=l152 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 1400 0 1 {name=l153 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1400 0 0 {name=M28
W=3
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
T {leg switch, as the coarse legs} 1090 1440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1060 1370 0 1 {name=l154 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 1400 0 0 {name=l155 sig_type=std_logic lab=fineb0}
C {devices/lab_pin.sym} 1060 1430 0 1 {name=l156 sig_type=std_logic lab=fleg0}
C {devices/lab_pin.sym} 1060 1400 0 1 {name=l157 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1400 0 0 {name=M29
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
T {leg switch, as the coarse legs} 1510 1440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1480 1370 0 1 {name=l158 sig_type=std_logic lab=fleg0}
C {devices/lab_pin.sym} 1440 1400 0 0 {name=l159 sig_type=std_logic lab=fineb0}
C {devices/lab_pin.sym} 1480 1430 0 1 {name=l160 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 1400 0 1 {name=l161 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1880 1400 0 0 {name=M30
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
T {complement, minimum size} 1930 1440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1900 1370 0 1 {name=l162 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1860 1400 0 0 {name=l163 sig_type=std_logic lab=fine1}
C {devices/lab_pin.sym} 1900 1430 0 1 {name=l164 sig_type=std_logic lab=fineb1}
C {devices/lab_pin.sym} 1900 1400 0 1 {name=l165 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1400 0 0 {name=M31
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
T {complement, minimum size} 2350 1440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2320 1370 0 1 {name=l166 sig_type=std_logic lab=fineb1}
C {devices/lab_pin.sym} 2280 1400 0 0 {name=l167 sig_type=std_logic lab=fine1}
C {devices/lab_pin.sym} 2320 1430 0 1 {name=l168 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 1400 0 1 {name=l169 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 1600 0 0 {name=M32
W=3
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
T {leg switch, as the coarse legs} 250 1640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 1570 0 1 {name=l170 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 1600 0 0 {name=l171 sig_type=std_logic lab=fineb1}
C {devices/lab_pin.sym} 220 1630 0 1 {name=l172 sig_type=std_logic lab=fleg1}
C {devices/lab_pin.sym} 220 1600 0 1 {name=l173 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 620 1600 0 0 {name=M33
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
T {leg switch, as the coarse legs} 670 1640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 640 1570 0 1 {name=l174 sig_type=std_logic lab=fleg1}
C {devices/lab_pin.sym} 600 1600 0 0 {name=l175 sig_type=std_logic lab=fineb1}
C {devices/lab_pin.sym} 640 1630 0 1 {name=l176 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 1600 0 1 {name=l177 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1040 1600 0 0 {name=R16
W=0.69
L=314.37
model=res_high_po
spiceprefix=X
mult=1}
T {2R leg, 150 kohm less the switch} 1090 1640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1040 1570 0 1 {name=l178 sig_type=std_logic lab=fnode0}
C {devices/lab_pin.sym} 1040 1630 0 1 {name=l179 sig_type=std_logic lab=fleg0}
C {devices/lab_pin.sym} 1020 1600 0 0 {name=l180 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1460 1600 0 0 {name=R17
W=0.69
L=314.37
model=res_high_po
spiceprefix=X
mult=1}
T {2R leg, 150 kohm less the switch} 1510 1640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1460 1570 0 1 {name=l181 sig_type=std_logic lab=fnode1}
C {devices/lab_pin.sym} 1460 1630 0 1 {name=l182 sig_type=std_logic lab=fleg1}
C {devices/lab_pin.sym} 1440 1600 0 0 {name=l183 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1880 1600 0 0 {name=R18
W=0.69
L=157.88
model=res_high_po
spiceprefix=X
mult=1}
T {R, 75 kohm} 1930 1640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1880 1570 0 1 {name=l184 sig_type=std_logic lab=fnode1}
C {devices/lab_pin.sym} 1880 1630 0 1 {name=l185 sig_type=std_logic lab=fnode0}
C {devices/lab_pin.sym} 1860 1600 0 0 {name=l186 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2300 1600 0 0 {name=R19
W=0.69
L=157.88
model=res_high_po
spiceprefix=X
mult=1}
T {R, 75 kohm} 2350 1640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2300 1570 0 1 {name=l187 sig_type=std_logic lab=node0}
C {devices/lab_pin.sym} 2300 1630 0 1 {name=l188 sig_type=std_logic lab=fnode1}
C {devices/lab_pin.sym} 2280 1600 0 0 {name=l189 sig_type=std_logic lab=vss}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -180 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -160 0 0 {name=p3 lab=fine0}
C {devices/ipin.sym} -200 -140 0 0 {name=p4 lab=fine1}
C {devices/ipin.sym} -200 -120 0 0 {name=p5 lab=code0}
C {devices/ipin.sym} -200 -100 0 0 {name=p6 lab=code1}
C {devices/ipin.sym} -200 -80 0 0 {name=p7 lab=code2}
C {devices/ipin.sym} -200 -60 0 0 {name=p8 lab=code3}
C {devices/ipin.sym} -200 -40 0 0 {name=p9 lab=code4}
C {devices/ipin.sym} -200 -20 0 0 {name=p10 lab=code5}
C {devices/opin.sym} -200 0 0 0 {name=p11 lab=vref}
