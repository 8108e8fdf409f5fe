v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pdref  replica-delayed 50% duty phase detector reference} -200 -360 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPR1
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
T {weak inverter: with Ctrep sets the replica delay} 40 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=refclk}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=MNR1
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
T {weak inverter: with Ctrep sets the replica delay} 460 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=refclk}
C {devices/lab_pin.sym} 440 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 0 0 0 {name=Ctrep model=cap_mim_m3_1 W=5.7 L=5.7 MF=1 spiceprefix=X}
T {replica delay trim: about 7 ps per fF at tt} 880 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 840 -30 0 1 {name=l9 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 840 30 0 1 {name=l10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 0 {name=MPR2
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
T {squares the slow replica edge} 1300 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l12 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l13 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=MNR2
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
T {squares the slow replica edge} 1720 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l15 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l16 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=MPR3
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
T {L=1 pull-down: set_b lags set, clears the ramp on every set edge} 40 160 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 190 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 220 0 0 {name=l20 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 20 250 0 1 {name=l21 sig_type=std_logic lab=set_b}
C {devices/lab_pin.sym} 20 220 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 220 0 0 {name=MNR3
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
T {L=1 pull-down: set_b lags set, clears the ramp on every set edge} 460 160 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 190 0 1 {name=l23 sig_type=std_logic lab=set_b}
C {devices/lab_pin.sym} 400 220 0 0 {name=l24 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 440 250 0 1 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 220 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 220 0 0 {name=MNL1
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
T {reset-dominant set-reset gate} 880 160 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 190 0 1 {name=l27 sig_type=std_logic lab=state_b}
C {devices/lab_pin.sym} 820 220 0 0 {name=l28 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 860 250 0 1 {name=l29 sig_type=std_logic lab=lm}
C {devices/lab_pin.sym} 860 220 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 220 0 0 {name=MNL2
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
T {reset-dominant set-reset gate} 1300 160 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 190 0 1 {name=l31 sig_type=std_logic lab=state_b}
C {devices/lab_pin.sym} 1240 220 0 0 {name=l32 sig_type=std_logic lab=state}
C {devices/lab_pin.sym} 1280 250 0 1 {name=l33 sig_type=std_logic lab=lm}
C {devices/lab_pin.sym} 1280 220 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 220 0 0 {name=MNL3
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
T {reset-dominant set-reset gate} 1720 160 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1700 190 0 1 {name=l35 sig_type=std_logic lab=lm}
C {devices/lab_pin.sym} 1660 220 0 0 {name=l36 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 1700 250 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 220 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=MPL1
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
T {reset-dominant set-reset gate} 40 380 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 410 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 440 0 0 {name=l40 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 20 470 0 1 {name=l41 sig_type=std_logic lab=state_b}
C {devices/lab_pin.sym} 20 440 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 420 440 0 0 {name=MPL2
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
T {reset-dominant set-reset gate} 460 380 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 410 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 440 0 0 {name=l44 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 440 470 0 1 {name=l45 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 440 440 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 840 440 0 0 {name=MPL3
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
T {reset-dominant set-reset gate} 880 380 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 410 0 1 {name=l47 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 820 440 0 0 {name=l48 sig_type=std_logic lab=state}
C {devices/lab_pin.sym} 860 470 0 1 {name=l49 sig_type=std_logic lab=state_b}
C {devices/lab_pin.sym} 860 440 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1260 440 0 0 {name=MPQ
W=1.6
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
T {latch feedback, drives the pdref_b inverter} 1300 380 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 410 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1240 440 0 0 {name=l52 sig_type=std_logic lab=state_b}
C {devices/lab_pin.sym} 1280 470 0 1 {name=l53 sig_type=std_logic lab=state}
C {devices/lab_pin.sym} 1280 440 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1680 440 0 0 {name=MNQ
W=1.3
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
T {latch feedback, drives the pdref_b inverter} 1720 380 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1700 410 0 1 {name=l55 sig_type=std_logic lab=state}
C {devices/lab_pin.sym} 1660 440 0 0 {name=l56 sig_type=std_logic lab=state_b}
C {devices/lab_pin.sym} 1700 470 0 1 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 440 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=MNT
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
T {pass gate: matches one inverter delay, pdref to pdref_b skew} 40 600 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 630 0 1 {name=l59 sig_type=std_logic lab=state_d}
C {devices/lab_pin.sym} -20 660 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 690 0 1 {name=l61 sig_type=std_logic lab=state_b}
C {devices/lab_pin.sym} 20 660 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 420 660 0 0 {name=MPT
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
T {pass gate: matches one inverter delay, pdref to pdref_b skew} 460 600 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 630 0 1 {name=l63 sig_type=std_logic lab=state_b}
C {devices/lab_pin.sym} 400 660 0 0 {name=l64 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 690 0 1 {name=l65 sig_type=std_logic lab=state_d}
C {devices/lab_pin.sym} 440 660 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 840 660 0 0 {name=MPO1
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
T {W=3/2: equal edges into a Gilbert gate and Ravg} 880 600 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 630 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 660 0 0 {name=l68 sig_type=std_logic lab=state_d}
C {devices/lab_pin.sym} 860 690 0 1 {name=l69 sig_type=std_logic lab=pdref}
C {devices/lab_pin.sym} 860 660 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1260 660 0 0 {name=MNO1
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
T {W=3/2: equal edges into a Gilbert gate and Ravg} 1300 600 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 630 0 1 {name=l71 sig_type=std_logic lab=pdref}
C {devices/lab_pin.sym} 1240 660 0 0 {name=l72 sig_type=std_logic lab=state_d}
C {devices/lab_pin.sym} 1280 690 0 1 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 660 0 1 {name=l74 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1680 660 0 0 {name=MPO2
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
T {W=3/2: equal edges into a Gilbert gate and Ravg} 1720 600 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1700 630 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1660 660 0 0 {name=l76 sig_type=std_logic lab=state}
C {devices/lab_pin.sym} 1700 690 0 1 {name=l77 sig_type=std_logic lab=pdref_b}
C {devices/lab_pin.sym} 1700 660 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=MNO2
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
T {W=3/2: equal edges into a Gilbert gate and Ravg} 40 820 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 850 0 1 {name=l79 sig_type=std_logic lab=pdref_b}
C {devices/lab_pin.sym} -20 880 0 0 {name=l80 sig_type=std_logic lab=state}
C {devices/lab_pin.sym} 20 910 0 1 {name=l81 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 880 0 1 {name=l82 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 420 880 0 0 {name=MPS
W=19
L=2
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
T {L=2 like the OTA mirror: vservo sits near the mirror voltage} 460 820 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 850 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 880 0 0 {name=l84 sig_type=std_logic lab=vservo}
C {devices/lab_pin.sym} 440 910 0 1 {name=l85 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 440 880 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 880 0 0 {name=Cramp model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {about 100 fF ramp: about 20 uA at 100 MHz} 880 820 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 840 850 0 1 {name=l87 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 840 910 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 880 0 0 {name=MND1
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
T {W=2: clears the ramp while pdref and set are low} 1300 820 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 850 0 1 {name=l89 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 1240 880 0 0 {name=l90 sig_type=std_logic lab=state_b}
C {devices/lab_pin.sym} 1280 910 0 1 {name=l91 sig_type=std_logic lab=rm}
C {devices/lab_pin.sym} 1280 880 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 880 0 0 {name=MND3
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
T {W=2: clears the ramp while pdref and set are low} 1720 820 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1700 850 0 1 {name=l93 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 1660 880 0 0 {name=l94 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 1700 910 0 1 {name=l95 sig_type=std_logic lab=rm}
C {devices/lab_pin.sym} 1700 880 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MND2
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
T {W=2: clears the ramp while pdref and set are low} 40 1040 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l97 sig_type=std_logic lab=rm}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l98 sig_type=std_logic lab=set_b}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 420 1100 0 0 {name=MPK
W=2
L=0.5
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
T {L=0.5: more gain, sharper reset from the slow ramp} 460 1040 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 1070 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 1100 0 0 {name=l102 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 440 1130 0 1 {name=l103 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 440 1100 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 1100 0 0 {name=MNK
W=1
L=0.5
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
T {L=0.5: more gain, sharper reset from the slow ramp} 880 1040 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 1070 0 1 {name=l105 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 820 1100 0 0 {name=l106 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 860 1130 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 1100 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1260 1100 0 0 {name=Ravgp
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
T {about 100 kohm with Cavg: 50 ns average} 1300 1040 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1260 1070 0 1 {name=l109 sig_type=std_logic lab=pdref}
C {devices/lab_pin.sym} 1260 1130 0 1 {name=l110 sig_type=std_logic lab=avgp}
C {devices/lab_pin.sym} 1240 1100 0 0 {name=l111 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 1100 0 0 {name=Cavgp model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
T {about 0.5 pF: averaging pole above the servo crossover} 1720 1040 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1680 1070 0 1 {name=l112 sig_type=std_logic lab=avgp}
C {devices/lab_pin.sym} 1680 1130 0 1 {name=l113 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 1320 0 0 {name=Ravgn
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
T {about 100 kohm with Cavg: 50 ns average} 40 1260 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 0 1290 0 1 {name=l114 sig_type=std_logic lab=pdref_b}
C {devices/lab_pin.sym} 0 1350 0 1 {name=l115 sig_type=std_logic lab=avgn}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 1320 0 0 {name=Cavgn model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
T {about 0.5 pF: averaging pole above the servo crossover} 460 1260 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 1290 0 1 {name=l117 sig_type=std_logic lab=avgn}
C {devices/lab_pin.sym} 420 1350 0 1 {name=l118 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 1320 0 0 {name=MNA1
W=2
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
T {L=2: low offset, about 1 uA each} 880 1260 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 1290 0 1 {name=l119 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 820 1320 0 0 {name=l120 sig_type=std_logic lab=avgn}
C {devices/lab_pin.sym} 860 1350 0 1 {name=l121 sig_type=std_logic lab=srcn}
C {devices/lab_pin.sym} 860 1320 0 1 {name=l122 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1320 0 0 {name=MNA2
W=2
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
T {L=2: low offset, about 1 uA each} 1300 1260 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 1290 0 1 {name=l123 sig_type=std_logic lab=vservo}
C {devices/lab_pin.sym} 1240 1320 0 0 {name=l124 sig_type=std_logic lab=avgp}
C {devices/lab_pin.sym} 1280 1350 0 1 {name=l125 sig_type=std_logic lab=srcp}
C {devices/lab_pin.sym} 1280 1320 0 1 {name=l126 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1680 1320 0 0 {name=Rdegn
W=0.35
L=110
model=res_high_po
spiceprefix=X
mult=1}
T {about 110 kohm degeneration: lowers the servo gain} 1720 1260 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1680 1290 0 1 {name=l127 sig_type=std_logic lab=srcn}
C {devices/lab_pin.sym} 1680 1350 0 1 {name=l128 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1660 1320 0 0 {name=l129 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 1540 0 0 {name=Rdegp
W=0.35
L=110
model=res_high_po
spiceprefix=X
mult=1}
T {about 110 kohm degeneration: lowers the servo gain} 40 1480 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 0 1510 0 1 {name=l130 sig_type=std_logic lab=srcp}
C {devices/lab_pin.sym} 0 1570 0 1 {name=l131 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 1540 0 0 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 420 1540 0 0 {name=Rtail
W=0.35
L=150
model=res_high_po
spiceprefix=X
mult=1}
T {about 150 kohm tail: about 2 uA from its own resistor} 460 1480 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 1510 0 1 {name=l133 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 420 1570 0 1 {name=l134 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 1540 0 0 {name=l135 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 840 1540 0 0 {name=MPA1
W=1
L=2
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
T {L=2 mirror} 880 1480 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 1510 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 1540 0 0 {name=l137 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 860 1570 0 1 {name=l138 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 860 1540 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1540 0 0 {name=MPA2
W=1
L=2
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
T {L=2 mirror} 1300 1480 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 1510 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1240 1540 0 0 {name=l141 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 1280 1570 0 1 {name=l142 sig_type=std_logic lab=vservo}
C {devices/lab_pin.sym} 1280 1540 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 1540 0 0 {name=Cservo model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
T {about 4 pF integrator: servo settles in about 1.5 us} 1720 1480 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1680 1510 0 1 {name=l144 sig_type=std_logic lab=vservo}
C {devices/lab_pin.sym} 1680 1570 0 1 {name=l145 sig_type=std_logic lab=vss}
C {devices/iopin.sym} -400 -280 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -260 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -240 0 0 {name=p3 lab=refclk}
C {devices/opin.sym} -400 -220 0 0 {name=p4 lab=pdref}
C {devices/opin.sym} -400 -200 0 0 {name=p5 lab=pdref_b}
