v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wincomp  window and centring comparators on vctrl} 0 -260 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MB1
W=1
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
T {half unit: 5 uA for the PMOS mirror} 250 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=pmirror}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 0 0 0 {name=MB2
W=8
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
T {PMOS reference for tails and pull-ups} 670 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 640 -30 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 0 0 0 {name=l6 sig_type=std_logic lab=pmirror}
C {devices/lab_pin.sym} 640 30 0 1 {name=l7 sig_type=std_logic lab=pmirror}
C {devices/lab_pin.sym} 640 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 0 0 0 {name=ML1
W=8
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
T {5 uA tail from the local PMOS reference} 1090 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l10 sig_type=std_logic lab=pmirror}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l11 sig_type=std_logic lab=sL}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 0 0 0 {name=ML2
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
T {lvt input: saturated at 0.55 V common mode} 1510 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1480 -30 0 1 {name=l13 sig_type=std_logic lab=sL}
C {devices/lab_pin.sym} 1440 0 0 0 {name=l14 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 1480 30 0 1 {name=l15 sig_type=std_logic lab=dL}
C {devices/lab_pin.sym} 1480 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 0 0 0 {name=ML3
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
T {matches the other input} 1930 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1900 -30 0 1 {name=l17 sig_type=std_logic lab=sL}
C {devices/lab_pin.sym} 1860 0 0 0 {name=l18 sig_type=std_logic lab=vlo}
C {devices/lab_pin.sym} 1900 30 0 1 {name=l19 sig_type=std_logic lab=oL}
C {devices/lab_pin.sym} 1900 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 0 0 0 {name=ML4
W=1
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
T {load, 2.5 uA} 2350 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2320 -30 0 1 {name=l21 sig_type=std_logic lab=dL}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l22 sig_type=std_logic lab=dL}
C {devices/lab_pin.sym} 2320 30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 0 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=ML5
W=1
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
T {matches the load diode} 250 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 170 0 1 {name=l25 sig_type=std_logic lab=oL}
C {devices/lab_pin.sym} 180 200 0 0 {name=l26 sig_type=std_logic lab=dL}
C {devices/lab_pin.sym} 220 230 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 200 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 620 200 0 0 {name=ML6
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
T {twice the load at twice its current: no systematic offset} 670 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 640 170 0 1 {name=l29 sig_type=std_logic lab=ctrl_lo}
C {devices/lab_pin.sym} 600 200 0 0 {name=l30 sig_type=std_logic lab=oL}
C {devices/lab_pin.sym} 640 230 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 200 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 200 0 0 {name=ML7
W=8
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
T {5 uA output pull-up} 1090 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1060 170 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l34 sig_type=std_logic lab=pmirror}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l35 sig_type=std_logic lab=ctrl_lo}
C {devices/lab_pin.sym} 1060 200 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1460 200 0 0 {name=ML8
W=0.42
L=3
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
T {L=3: under 1 uA, about 20 mV of hysteresis} 1510 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1480 170 0 1 {name=l37 sig_type=std_logic lab=hL}
C {devices/lab_pin.sym} 1440 200 0 0 {name=l38 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1480 230 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 200 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1880 200 0 0 {name=ML9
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
T {adds the hysteresis current while the output is high} 1930 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1900 170 0 1 {name=l41 sig_type=std_logic lab=oL}
C {devices/lab_pin.sym} 1860 200 0 0 {name=l42 sig_type=std_logic lab=ctrl_lo}
C {devices/lab_pin.sym} 1900 230 0 1 {name=l43 sig_type=std_logic lab=hL}
C {devices/lab_pin.sym} 1900 200 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 200 0 0 {name=MU1
W=8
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
T {5 uA tail from the local PMOS reference} 2350 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2320 170 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2280 200 0 0 {name=l46 sig_type=std_logic lab=pmirror}
C {devices/lab_pin.sym} 2320 230 0 1 {name=l47 sig_type=std_logic lab=sU}
C {devices/lab_pin.sym} 2320 200 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 400 0 0 {name=MU2
W=16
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
T {lvt W=16 L=0.35: low Vsg keeps the tail saturated at 1.25 V} 250 440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 370 0 1 {name=l49 sig_type=std_logic lab=sU}
C {devices/lab_pin.sym} 180 400 0 0 {name=l50 sig_type=std_logic lab=ref_in}
C {devices/lab_pin.sym} 220 430 0 1 {name=l51 sig_type=std_logic lab=dU}
C {devices/lab_pin.sym} 220 400 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 400 0 0 {name=MU3
W=16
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
T {matches the other input} 670 440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 640 370 0 1 {name=l53 sig_type=std_logic lab=sU}
C {devices/lab_pin.sym} 600 400 0 0 {name=l54 sig_type=std_logic lab=ctrl_in}
C {devices/lab_pin.sym} 640 430 0 1 {name=l55 sig_type=std_logic lab=oU}
C {devices/lab_pin.sym} 640 400 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 400 0 0 {name=MU4
W=1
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
T {load, 2.5 uA} 1090 440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1060 370 0 1 {name=l57 sig_type=std_logic lab=dU}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l58 sig_type=std_logic lab=dU}
C {devices/lab_pin.sym} 1060 430 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 400 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1460 400 0 0 {name=MU5
W=1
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
T {matches the load diode} 1510 440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1480 370 0 1 {name=l61 sig_type=std_logic lab=oU}
C {devices/lab_pin.sym} 1440 400 0 0 {name=l62 sig_type=std_logic lab=dU}
C {devices/lab_pin.sym} 1480 430 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 400 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1880 400 0 0 {name=MU6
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
T {twice the load at twice its current: no systematic offset} 1930 440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1900 370 0 1 {name=l65 sig_type=std_logic lab=ctrl_up}
C {devices/lab_pin.sym} 1860 400 0 0 {name=l66 sig_type=std_logic lab=oU}
C {devices/lab_pin.sym} 1900 430 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1900 400 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 400 0 0 {name=MU7
W=8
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
T {5 uA output pull-up} 2350 440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2320 370 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2280 400 0 0 {name=l70 sig_type=std_logic lab=pmirror}
C {devices/lab_pin.sym} 2320 430 0 1 {name=l71 sig_type=std_logic lab=ctrl_up}
C {devices/lab_pin.sym} 2320 400 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MH1
W=1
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
T {5 uA tail} 250 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 570 0 1 {name=l73 sig_type=std_logic lab=shi}
C {devices/lab_pin.sym} 180 600 0 0 {name=l74 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 220 630 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 600 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 620 600 0 0 {name=MH2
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
T {NMOS input: common mode at 1.25 V} 670 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 640 570 0 1 {name=l77 sig_type=std_logic lab=dhi}
C {devices/lab_pin.sym} 600 600 0 0 {name=l78 sig_type=std_logic lab=vhi}
C {devices/lab_pin.sym} 640 630 0 1 {name=l79 sig_type=std_logic lab=shi}
C {devices/lab_pin.sym} 640 600 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 600 0 0 {name=MH3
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
T {matches the other input} 1090 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1060 570 0 1 {name=l81 sig_type=std_logic lab=ohi}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l82 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 1060 630 0 1 {name=l83 sig_type=std_logic lab=shi}
C {devices/lab_pin.sym} 1060 600 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 600 0 0 {name=MH4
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
T {lvt load: keeps the inputs saturated} 1510 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1480 570 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1440 600 0 0 {name=l86 sig_type=std_logic lab=dhi}
C {devices/lab_pin.sym} 1480 630 0 1 {name=l87 sig_type=std_logic lab=dhi}
C {devices/lab_pin.sym} 1480 600 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 600 0 0 {name=MH5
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
T {matches the load diode} 1930 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1900 570 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1860 600 0 0 {name=l90 sig_type=std_logic lab=dhi}
C {devices/lab_pin.sym} 1900 630 0 1 {name=l91 sig_type=std_logic lab=ohi}
C {devices/lab_pin.sym} 1900 600 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 600 0 0 {name=MH6
W=8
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
T {twice the load at twice its current} 2350 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2320 570 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2280 600 0 0 {name=l94 sig_type=std_logic lab=ohi}
C {devices/lab_pin.sym} 2320 630 0 1 {name=l95 sig_type=std_logic lab=ctrl_hi}
C {devices/lab_pin.sym} 2320 600 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=MH7
W=1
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
T {5 uA output pull-down} 250 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 770 0 1 {name=l97 sig_type=std_logic lab=ctrl_hi}
C {devices/lab_pin.sym} 180 800 0 0 {name=l98 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 220 830 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 800 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 620 800 0 0 {name=MH8
W=0.42
L=3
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
T {L=3: under 1 uA, about 20 mV of hysteresis} 670 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 640 770 0 1 {name=l101 sig_type=std_logic lab=hhi}
C {devices/lab_pin.sym} 600 800 0 0 {name=l102 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 640 830 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 800 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 800 0 0 {name=MH9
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
T {adds the hysteresis current while the output is high} 1090 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1060 770 0 1 {name=l105 sig_type=std_logic lab=ohi}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l106 sig_type=std_logic lab=ctrl_hi}
C {devices/lab_pin.sym} 1060 830 0 1 {name=l107 sig_type=std_logic lab=hhi}
C {devices/lab_pin.sym} 1060 800 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=MC1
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
T {chop_b for the switch gates, one gate delay of overlap} 250 1040 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 970 0 1 {name=l109 sig_type=std_logic lab=chop_b}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l110 sig_type=std_logic lab=chop}
C {devices/lab_pin.sym} 220 1030 0 1 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 1000 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 620 1000 0 0 {name=MC2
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
T {inverter pull-up} 670 1040 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 640 970 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 1000 0 0 {name=l114 sig_type=std_logic lab=chop}
C {devices/lab_pin.sym} 640 1030 0 1 {name=l115 sig_type=std_logic lab=chop_b}
C {devices/lab_pin.sym} 640 1000 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1000 0 0 {name=MS1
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
T {minimum switch: every chop edge kicks vctrl} 1090 1040 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1060 970 0 1 {name=l117 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l118 sig_type=std_logic lab=chop_b}
C {devices/lab_pin.sym} 1060 1030 0 1 {name=l119 sig_type=std_logic lab=ctrl_in}
C {devices/lab_pin.sym} 1060 1000 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1000 0 0 {name=MS2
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
T {PMOS half passes the top of the window} 1510 1040 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1480 970 0 1 {name=l121 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 1440 1000 0 0 {name=l122 sig_type=std_logic lab=chop}
C {devices/lab_pin.sym} 1480 1030 0 1 {name=l123 sig_type=std_logic lab=ctrl_in}
C {devices/lab_pin.sym} 1480 1000 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1000 0 0 {name=MS3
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
T {matches the vctrl switch} 1930 1040 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1900 970 0 1 {name=l125 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1860 1000 0 0 {name=l126 sig_type=std_logic lab=chop_b}
C {devices/lab_pin.sym} 1900 1030 0 1 {name=l127 sig_type=std_logic lab=ref_in}
C {devices/lab_pin.sym} 1900 1000 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1000 0 0 {name=MS4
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
T {matches the vctrl switch} 2350 1040 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2320 970 0 1 {name=l129 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 2280 1000 0 0 {name=l130 sig_type=std_logic lab=chop}
C {devices/lab_pin.sym} 2320 1030 0 1 {name=l131 sig_type=std_logic lab=ref_in}
C {devices/lab_pin.sym} 2320 1000 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=MS5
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
T {crossed path: vctrl to the vref input while chop is high} 250 1240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 1170 0 1 {name=l133 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l134 sig_type=std_logic lab=chop}
C {devices/lab_pin.sym} 220 1230 0 1 {name=l135 sig_type=std_logic lab=ref_in}
C {devices/lab_pin.sym} 220 1200 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 620 1200 0 0 {name=MS6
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
T {matches the vctrl switch} 670 1240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 640 1170 0 1 {name=l137 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 600 1200 0 0 {name=l138 sig_type=std_logic lab=chop_b}
C {devices/lab_pin.sym} 640 1230 0 1 {name=l139 sig_type=std_logic lab=ref_in}
C {devices/lab_pin.sym} 640 1200 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1200 0 0 {name=MS7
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
T {crossed path: vref to the vctrl input while chop is high} 1090 1240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1060 1170 0 1 {name=l141 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l142 sig_type=std_logic lab=chop}
C {devices/lab_pin.sym} 1060 1230 0 1 {name=l143 sig_type=std_logic lab=ctrl_in}
C {devices/lab_pin.sym} 1060 1200 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1200 0 0 {name=MS8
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
T {matches the vctrl switch} 1510 1240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1480 1170 0 1 {name=l145 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1440 1200 0 0 {name=l146 sig_type=std_logic lab=chop_b}
C {devices/lab_pin.sym} 1480 1230 0 1 {name=l147 sig_type=std_logic lab=ctrl_in}
C {devices/lab_pin.sym} 1480 1200 0 1 {name=l148 sig_type=std_logic lab=vdd}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -180 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -160 0 0 {name=p3 lab=vctrl}
C {devices/ipin.sym} -200 -140 0 0 {name=p4 lab=vlo}
C {devices/ipin.sym} -200 -120 0 0 {name=p5 lab=vhi}
C {devices/ipin.sym} -200 -100 0 0 {name=p6 lab=vref}
C {devices/ipin.sym} -200 -80 0 0 {name=p7 lab=nbias}
C {devices/opin.sym} -200 -60 0 0 {name=p8 lab=ctrl_lo}
C {devices/opin.sym} -200 -40 0 0 {name=p9 lab=ctrl_hi}
C {devices/opin.sym} -200 -20 0 0 {name=p10 lab=ctrl_up}
C {devices/ipin.sym} -200 0 0 0 {name=p11 lab=chop}
