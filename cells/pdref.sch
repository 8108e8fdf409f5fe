v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pdref  replica-delayed 50% duty phase detector reference} -200 -360 0 0 0.4 0.4 {}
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
T {L=1 pull-down: set_b lags refclk, clears the ramp on every rising edge} 40 160 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 190 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 220 0 0 {name=l20 sig_type=std_logic lab=refclk}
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
T {L=1 pull-down: set_b lags refclk, clears the ramp on every rising edge} 460 160 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 190 0 1 {name=l23 sig_type=std_logic lab=set_b}
C {devices/lab_pin.sym} 400 220 0 0 {name=l24 sig_type=std_logic lab=refclk}
C {devices/lab_pin.sym} 440 250 0 1 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 220 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 220 0 0 {name=MNL1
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
model=nfet_01v8
spiceprefix=X
}
T {W=3 in series with MNL3: pulsegen MND (W=1) with the latch load on early} 880 160 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 190 0 1 {name=l27 sig_type=std_logic lab=early}
C {devices/lab_pin.sym} 820 220 0 0 {name=l28 sig_type=std_logic lab=refclk}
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
T {reset-dominant set-reset gate, W as MNL1} 1300 160 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 190 0 1 {name=l31 sig_type=std_logic lab=early}
C {devices/lab_pin.sym} 1240 220 0 0 {name=l32 sig_type=std_logic lab=state}
C {devices/lab_pin.sym} 1280 250 0 1 {name=l33 sig_type=std_logic lab=lm}
C {devices/lab_pin.sym} 1280 220 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 220 0 0 {name=MNL3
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
model=nfet_01v8
spiceprefix=X
}
T {W=3 in series with MNL1} 1720 160 0 0 0.15 0.15 {}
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
C {devices/lab_pin.sym} 20 470 0 1 {name=l41 sig_type=std_logic lab=early}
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
C {devices/lab_pin.sym} 400 440 0 0 {name=l44 sig_type=std_logic lab=refclk}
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
C {devices/lab_pin.sym} 860 470 0 1 {name=l49 sig_type=std_logic lab=early}
C {devices/lab_pin.sym} 860 440 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1260 440 0 0 {name=MPQ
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
T {small feedback inverter: light load on early} 1300 380 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 410 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1240 440 0 0 {name=l52 sig_type=std_logic lab=early}
C {devices/lab_pin.sym} 1280 470 0 1 {name=l53 sig_type=std_logic lab=state}
C {devices/lab_pin.sym} 1280 440 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1680 440 0 0 {name=MNQ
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
T {small feedback inverter: light load on early} 1720 380 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1700 410 0 1 {name=l55 sig_type=std_logic lab=state}
C {devices/lab_pin.sym} 1660 440 0 0 {name=l56 sig_type=std_logic lab=early}
C {devices/lab_pin.sym} 1700 470 0 1 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 440 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 420 880 0 0 {name=MPS
W=40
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
T {W/L=40/1: vservo well above the pair's tail} 460 820 0 0 0.15 0.15 {}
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
T {W=2: clears the ramp while pdref and refclk are low} 1300 820 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 850 0 1 {name=l89 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 1240 880 0 0 {name=l90 sig_type=std_logic lab=early}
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
T {W=2: clears the ramp while pdref and refclk are low} 1720 820 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1700 850 0 1 {name=l93 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 1660 880 0 0 {name=l94 sig_type=std_logic lab=refclk}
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
T {W=2: clears the ramp while pdref and refclk are low} 40 1040 0 0 0.15 0.15 {}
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
T {W/L=16/2: 0.84 mV pair offset (1 sigma)} 880 1260 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 1290 0 1 {name=l119 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 820 1320 0 0 {name=l120 sig_type=std_logic lab=avgn}
C {devices/lab_pin.sym} 860 1350 0 1 {name=l121 sig_type=std_logic lab=srcn}
C {devices/lab_pin.sym} 860 1320 0 1 {name=l122 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1320 0 0 {name=MNA2
W=18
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
T {W=18 against 16: 4 mV of offset (0.11% of duty) at tt, proportional to temperature, cancels the output pair's duty error} 1300 1260 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 1290 0 1 {name=l123 sig_type=std_logic lab=vservo}
C {devices/lab_pin.sym} 1240 1320 0 0 {name=l124 sig_type=std_logic lab=avgp}
C {devices/lab_pin.sym} 1280 1350 0 1 {name=l125 sig_type=std_logic lab=srcp}
C {devices/lab_pin.sym} 1280 1320 0 1 {name=l126 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 420 1540 0 0 {name=Rtail
W=0.35
L=300
model=res_high_po
spiceprefix=X
mult=1}
T {about 300 kohm tail: about 1 uA} 460 1480 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 1510 0 1 {name=l133 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 420 1570 0 1 {name=l134 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 1540 0 0 {name=l135 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 840 1540 0 0 {name=MPA1
W=16
L=4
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
T {W/L=16/4: 1.04 mV pair offset (1 sigma), weak inversion like the pair} 880 1480 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 1510 0 1 {name=l136 sig_type=std_logic lab=mirn}
C {devices/lab_pin.sym} 820 1540 0 0 {name=l137 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 860 1570 0 1 {name=l138 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 860 1540 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1540 0 0 {name=MPA2
W=16
L=4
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
T {W/L=16/4: 1.04 mV pair offset (1 sigma), weak inversion like the pair} 1300 1480 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 1510 0 1 {name=l140 sig_type=std_logic lab=mirp}
C {devices/lab_pin.sym} 1240 1540 0 0 {name=l141 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 1280 1570 0 1 {name=l142 sig_type=std_logic lab=vservo}
C {devices/lab_pin.sym} 1280 1540 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 1540 0 0 {name=Cservo model=cap_mim_m3_1 W=64 L=64 MF=1 spiceprefix=X}
T {about 8 pF integrator: crossover well below the averaging pole} 1720 1480 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1680 1510 0 1 {name=l144 sig_type=std_logic lab=vservo}
C {devices/lab_pin.sym} 1680 1570 0 1 {name=l145 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 1800 0 0 {name=RGW1
W=0.35
L=10
model=res_high_po
spiceprefix=X
mult=1}
T {pulsegen Rwidth copy} 880 1740 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 840 1770 0 1 {name=l208 sig_type=std_logic lab=early}
C {devices/lab_pin.sym} 840 1830 0 1 {name=l209 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 820 1800 0 0 {name=l210 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1260 1800 0 0 {name=RGW2
W=0.35
L=10
model=res_high_po
spiceprefix=X
mult=1}
T {Rwidth copy in parallel with RGW1: half the RC moves the edge toward the pulse centre} 1300 1740 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1260 1770 0 1 {name=l211 sig_type=std_logic lab=early}
C {devices/lab_pin.sym} 1260 1830 0 1 {name=l212 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 1240 1800 0 0 {name=l213 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 1800 0 0 {name=CGW model=cap_mim_m3_1 W=1.98 L=1.98 MF=1 spiceprefix=X}
T {Cwidth copy} 1720 1740 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1680 1770 0 1 {name=l214 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 1680 1830 0 1 {name=l215 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2020 0 0 {name=MNGA
W=1.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {pulsegen MNA copy, held on as refclk is at the pulse end} 40 1960 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1990 0 1 {name=l216 sig_type=std_logic lab=pulse_b}
C {devices/lab_pin.sym} -20 2020 0 0 {name=l217 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2050 0 1 {name=l218 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 20 2020 0 1 {name=l219 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 2020 0 0 {name=MNGB
W=1.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {pulsegen MNB copy, late input} 460 1960 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 1990 0 1 {name=l220 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 400 2020 0 0 {name=l221 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 440 2050 0 1 {name=l222 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 440 2020 0 1 {name=l223 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 2020 0 0 {name=MNGC
W=1.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {pulsegen MNC copy, inj_en held high} 880 1960 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 1990 0 1 {name=l224 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 820 2020 0 0 {name=l225 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 2050 0 1 {name=l226 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 2020 0 1 {name=l227 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1260 2020 0 0 {name=MPGA
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
T {pulsegen MPA copy, held off} 1300 1960 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 1990 0 1 {name=l228 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1240 2020 0 0 {name=l229 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 2050 0 1 {name=l230 sig_type=std_logic lab=pulse_b}
C {devices/lab_pin.sym} 1280 2020 0 1 {name=l231 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1680 2020 0 0 {name=MPGB
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
T {pulsegen MPB copy} 1720 1960 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1700 1990 0 1 {name=l232 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1660 2020 0 0 {name=l233 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 1700 2050 0 1 {name=l234 sig_type=std_logic lab=pulse_b}
C {devices/lab_pin.sym} 1700 2020 0 1 {name=l235 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 2240 0 0 {name=MPGC
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
T {pulsegen MPC copy, held off} 40 2180 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 2210 0 1 {name=l236 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 2240 0 0 {name=l237 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2270 0 1 {name=l238 sig_type=std_logic lab=pulse_b}
C {devices/lab_pin.sym} 20 2240 0 1 {name=l239 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 420 2240 0 0 {name=MPGO
W=3
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
T {pulsegen MPO copy} 460 2180 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 2210 0 1 {name=l240 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 2240 0 0 {name=l241 sig_type=std_logic lab=pulse_b}
C {devices/lab_pin.sym} 440 2270 0 1 {name=l242 sig_type=std_logic lab=inj_copy}
C {devices/lab_pin.sym} 440 2240 0 1 {name=l243 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 2240 0 0 {name=MNGO
W=1.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {pulsegen MNO copy} 880 2180 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 2210 0 1 {name=l244 sig_type=std_logic lab=inj_copy}
C {devices/lab_pin.sym} 820 2240 0 0 {name=l245 sig_type=std_logic lab=pulse_b}
C {devices/lab_pin.sym} 860 2270 0 1 {name=l246 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 2240 0 1 {name=l247 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 2240 0 0 {name=MNGS
W=2.5
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
T {inj_switch M1 copy: gate load; drain and source at vdd, no channel below vdd/2 as in the ring} 1300 2180 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 2210 0 1 {name=l248 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1240 2240 0 0 {name=l249 sig_type=std_logic lab=inj_copy}
C {devices/lab_pin.sym} 1280 2270 0 1 {name=l250 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 2240 0 1 {name=l251 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2460 0 0 {name=MNB1
W=0.6
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {outbuf M1 copy} 40 2400 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l252 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} -20 2460 0 0 {name=l253 sig_type=std_logic lab=pulse_b}
C {devices/lab_pin.sym} 20 2490 0 1 {name=l254 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 2460 0 1 {name=l255 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 420 2460 0 0 {name=MPB2
W=1.2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
T {outbuf M2 copy} 460 2400 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 2430 0 1 {name=l256 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 2460 0 0 {name=l257 sig_type=std_logic lab=pulse_b}
C {devices/lab_pin.sym} 440 2490 0 1 {name=l258 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 440 2460 0 1 {name=l259 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 2460 0 0 {name=MNB3
W=0.6
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {outbuf M3 copy} 880 2400 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 2430 0 1 {name=l260 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 820 2460 0 0 {name=l261 sig_type=std_logic lab=inj_copy}
C {devices/lab_pin.sym} 860 2490 0 1 {name=l262 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 2460 0 1 {name=l263 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1260 2460 0 0 {name=MPB4
W=1.2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
T {outbuf M4 copy} 1300 2400 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 2430 0 1 {name=l264 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1240 2460 0 0 {name=l265 sig_type=std_logic lab=inj_copy}
C {devices/lab_pin.sym} 1280 2490 0 1 {name=l266 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1280 2460 0 1 {name=l267 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2460 0 0 {name=MNB5
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {outbuf M5 copy} 1720 2400 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1700 2430 0 1 {name=l268 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 1660 2460 0 0 {name=l269 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1700 2490 0 1 {name=l270 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 2460 0 1 {name=l271 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2680 0 0 {name=MPB6
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
T {outbuf M6 copy} 40 2620 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 2650 0 1 {name=l272 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 2680 0 0 {name=l273 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 20 2710 0 1 {name=l274 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 20 2680 0 1 {name=l275 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 2680 0 0 {name=MNB7
W=2.2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {outbuf M7 copy} 460 2620 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 2650 0 1 {name=l276 sig_type=std_logic lab=clk_copy}
C {devices/lab_pin.sym} 400 2680 0 0 {name=l277 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 440 2710 0 1 {name=l278 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 2680 0 1 {name=l279 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 840 2680 0 0 {name=MPB8
W=5
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
T {outbuf M8 copy} 880 2620 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 2650 0 1 {name=l280 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 2680 0 0 {name=l281 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 860 2710 0 1 {name=l282 sig_type=std_logic lab=clk_copy}
C {devices/lab_pin.sym} 860 2680 0 1 {name=l283 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2680 0 0 {name=MNPAD
W=6.5
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {clk0 pad load as a gate capacitor, free of the MIM corner; W=6.5 makes pdref 29 ps later than the path so the FTL null meets the stable zero of the injection (17.5 ps per um at tt)} 1300 2620 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 2650 0 1 {name=l284 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1240 2680 0 0 {name=l285 sig_type=std_logic lab=clk_copy}
C {devices/lab_pin.sym} 1280 2710 0 1 {name=l286 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 2680 0 1 {name=l287 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1680 2680 0 0 {name=MPPAD
W=6.5
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
T {gate capacitor, high while clk_copy is low, W as MNPAD} 1720 2620 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1700 2650 0 1 {name=l288 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1660 2680 0 0 {name=l289 sig_type=std_logic lab=clk_copy}
C {devices/lab_pin.sym} 1700 2710 0 1 {name=l290 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1700 2680 0 1 {name=l291 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 2900 0 0 {name=MP7S1
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
T {stage 1: resets qb while the clock is low, clock load of tspc_div2 M2} 40 2840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 2870 0 1 {name=l1s0 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 2900 0 0 {name=l1s1 sig_type=std_logic lab=clk_copy}
C {devices/lab_pin.sym} 20 2930 0 1 {name=l1s2 sig_type=std_logic lab=qb1}
C {devices/lab_pin.sym} 20 2900 0 1 {name=l1s3 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 2900 0 0 {name=MN8S1
W=0.8
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {stage 1: tspc_div2 M8 copy} 460 2840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 2870 0 1 {name=l1s4 sig_type=std_logic lab=qb1}
C {devices/lab_pin.sym} 400 2900 0 0 {name=l1s5 sig_type=std_logic lab=clk_copy}
C {devices/lab_pin.sym} 440 2930 0 1 {name=l1s6 sig_type=std_logic lab=stack1}
C {devices/lab_pin.sym} 440 2900 0 1 {name=l1s7 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 2900 0 0 {name=MN9S1
W=0.8
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {stage 1: tspc_div2 M9 copy, gate high as n2 is at the rising clock} 880 2840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 2870 0 1 {name=l1s8 sig_type=std_logic lab=stack1}
C {devices/lab_pin.sym} 820 2900 0 0 {name=l1s9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 2930 0 1 {name=l1sA sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 2900 0 1 {name=l1sB sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1260 2900 0 0 {name=MP10S1
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
T {stage 1: tspc_div2 M10 copy} 1300 2840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 2870 0 1 {name=l1sC sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1240 2900 0 0 {name=l1sD sig_type=std_logic lab=qb1}
C {devices/lab_pin.sym} 1280 2930 0 1 {name=l1sE sig_type=std_logic lab=div2_copy}
C {devices/lab_pin.sym} 1280 2900 0 1 {name=l1sF sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2900 0 0 {name=MN11S1
W=0.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {stage 1: tspc_div2 M11 copy} 1720 2840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1700 2870 0 1 {name=l1sG sig_type=std_logic lab=div2_copy}
C {devices/lab_pin.sym} 1660 2900 0 0 {name=l1sH sig_type=std_logic lab=qb1}
C {devices/lab_pin.sym} 1700 2930 0 1 {name=l1sI sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 2900 0 1 {name=l1sJ sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 3120 0 0 {name=MP4S1
W=0.6
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
T {stage 1: clock load, tspc_div2 M4} 40 3060 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 3090 0 1 {name=l1sK sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 3120 0 0 {name=l1sL sig_type=std_logic lab=clk_copy}
C {devices/lab_pin.sym} 20 3150 0 1 {name=l1sM sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 3120 0 1 {name=l1sN sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 3120 0 0 {name=MN6S1
W=0.8
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {stage 1: clock load, tspc_div2 M6} 460 3060 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 3090 0 1 {name=l1sO sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 3120 0 0 {name=l1sP sig_type=std_logic lab=clk_copy}
C {devices/lab_pin.sym} 440 3150 0 1 {name=l1sQ sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 3120 0 1 {name=l1sR sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 840 3120 0 0 {name=MP1S1
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
T {stage 1: qb load, tspc_div2 M1} 880 3060 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 3090 0 1 {name=l1sS sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 3120 0 0 {name=l1sT sig_type=std_logic lab=qb1}
C {devices/lab_pin.sym} 860 3150 0 1 {name=l1sU sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 3120 0 1 {name=l1sV sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1260 3120 0 0 {name=MN3S1
W=0.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {stage 1: qb load, tspc_div2 M3} 1300 3060 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 3090 0 1 {name=l1sW sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1240 3120 0 0 {name=l1sX sig_type=std_logic lab=qb1}
C {devices/lab_pin.sym} 1280 3150 0 1 {name=l1sY sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 3120 0 1 {name=l1sZ sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 3340 0 0 {name=MP7S2
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
T {stage 2: resets qb while the clock is low, clock load of tspc_div2 M2} 40 3280 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 3310 0 1 {name=l2s0 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 3340 0 0 {name=l2s1 sig_type=std_logic lab=div2_copy}
C {devices/lab_pin.sym} 20 3370 0 1 {name=l2s2 sig_type=std_logic lab=qb2}
C {devices/lab_pin.sym} 20 3340 0 1 {name=l2s3 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 3340 0 0 {name=MN8S2
W=0.8
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {stage 2: tspc_div2 M8 copy} 460 3280 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 3310 0 1 {name=l2s4 sig_type=std_logic lab=qb2}
C {devices/lab_pin.sym} 400 3340 0 0 {name=l2s5 sig_type=std_logic lab=div2_copy}
C {devices/lab_pin.sym} 440 3370 0 1 {name=l2s6 sig_type=std_logic lab=stack2}
C {devices/lab_pin.sym} 440 3340 0 1 {name=l2s7 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 3340 0 0 {name=MN9S2
W=0.8
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {stage 2: tspc_div2 M9 copy, gate high as n2 is at the rising clock} 880 3280 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 3310 0 1 {name=l2s8 sig_type=std_logic lab=stack2}
C {devices/lab_pin.sym} 820 3340 0 0 {name=l2s9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 3370 0 1 {name=l2sA sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 3340 0 1 {name=l2sB sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1260 3340 0 0 {name=MP10S2
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
T {stage 2: tspc_div2 M10 copy} 1300 3280 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 3310 0 1 {name=l2sC sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1240 3340 0 0 {name=l2sD sig_type=std_logic lab=qb2}
C {devices/lab_pin.sym} 1280 3370 0 1 {name=l2sE sig_type=std_logic lab=div4_copy}
C {devices/lab_pin.sym} 1280 3340 0 1 {name=l2sF sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1680 3340 0 0 {name=MN11S2
W=0.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {stage 2: tspc_div2 M11 copy} 1720 3280 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1700 3310 0 1 {name=l2sG sig_type=std_logic lab=div4_copy}
C {devices/lab_pin.sym} 1660 3340 0 0 {name=l2sH sig_type=std_logic lab=qb2}
C {devices/lab_pin.sym} 1700 3370 0 1 {name=l2sI sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 3340 0 1 {name=l2sJ sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 3560 0 0 {name=MP4S2
W=0.6
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
T {stage 2: clock load, tspc_div2 M4} 40 3500 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 3530 0 1 {name=l2sK sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 3560 0 0 {name=l2sL sig_type=std_logic lab=div2_copy}
C {devices/lab_pin.sym} 20 3590 0 1 {name=l2sM sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 3560 0 1 {name=l2sN sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 3560 0 0 {name=MN6S2
W=0.8
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {stage 2: clock load, tspc_div2 M6} 460 3500 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 3530 0 1 {name=l2sO sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 3560 0 0 {name=l2sP sig_type=std_logic lab=div2_copy}
C {devices/lab_pin.sym} 440 3590 0 1 {name=l2sQ sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 3560 0 1 {name=l2sR sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 840 3560 0 0 {name=MP1S2
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
T {stage 2: qb load, tspc_div2 M1} 880 3500 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 3530 0 1 {name=l2sS sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 3560 0 0 {name=l2sT sig_type=std_logic lab=qb2}
C {devices/lab_pin.sym} 860 3590 0 1 {name=l2sU sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 3560 0 1 {name=l2sV sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1260 3560 0 0 {name=MN3S2
W=0.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {stage 2: qb load, tspc_div2 M3} 1300 3500 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 3530 0 1 {name=l2sW sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1240 3560 0 0 {name=l2sX sig_type=std_logic lab=qb2}
C {devices/lab_pin.sym} 1280 3590 0 1 {name=l2sY sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 3560 0 1 {name=l2sZ sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 3780 0 0 {name=MPX1
W=0.84
L=0.15
nf=1
mult=2
ad=0 as=0 pd=0 ps=0
model=pfet_01v8_hvt
spiceprefix=X
}
T {clkinv_1 copy, as on div8} 40 3720 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 3750 0 1 {name=l400 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 3780 0 0 {name=l401 sig_type=std_logic lab=div4_copy}
C {devices/lab_pin.sym} 20 3810 0 1 {name=l402 sig_type=std_logic lab=split}
C {devices/lab_pin.sym} 20 3780 0 1 {name=l403 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 3780 0 0 {name=MNX1
W=0.42
L=0.15
nf=1
mult=1
ad=0 as=0 pd=0 ps=0
model=nfet_01v8
spiceprefix=X
}
T {clkinv_1 copy} 460 3720 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 3750 0 1 {name=l404 sig_type=std_logic lab=split}
C {devices/lab_pin.sym} 400 3780 0 0 {name=l405 sig_type=std_logic lab=div4_copy}
C {devices/lab_pin.sym} 440 3810 0 1 {name=l406 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 3780 0 1 {name=l407 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 840 3780 0 0 {name=MPX2
W=1
L=0.15
nf=1
mult=3
ad=0 as=0 pd=0 ps=0
model=pfet_01v8_hvt
spiceprefix=X
}
T {clkinv_2 copy, as on div8} 880 3720 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 3750 0 1 {name=l408 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 3780 0 0 {name=l409 sig_type=std_logic lab=split}
C {devices/lab_pin.sym} 860 3810 0 1 {name=l410 sig_type=std_logic lab=pdref}
C {devices/lab_pin.sym} 860 3780 0 1 {name=l411 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1260 3780 0 0 {name=MNX2
W=0.42
L=0.15
nf=1
mult=2
ad=0 as=0 pd=0 ps=0
model=nfet_01v8
spiceprefix=X
}
T {clkinv_2 copy} 1300 3720 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 3750 0 1 {name=l412 sig_type=std_logic lab=pdref}
C {devices/lab_pin.sym} 1240 3780 0 0 {name=l413 sig_type=std_logic lab=split}
C {devices/lab_pin.sym} 1280 3810 0 1 {name=l414 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 3780 0 1 {name=l415 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1680 3780 0 0 {name=MPX3
W=1
L=0.25
nf=1
mult=2
ad=0 as=0 pd=0 ps=0
model=pfet_01v8_hvt
spiceprefix=X
}
T {clkinvlp_2 copy, as on div8_b} 1720 3720 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1700 3750 0 1 {name=l416 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1660 3780 0 0 {name=l417 sig_type=std_logic lab=div4_copy}
C {devices/lab_pin.sym} 1700 3810 0 1 {name=l418 sig_type=std_logic lab=pdref_b}
C {devices/lab_pin.sym} 1700 3780 0 1 {name=l419 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 4000 0 0 {name=MNX3
W=0.55
L=0.15
nf=1
mult=1
ad=0 as=0 pd=0 ps=0
model=nfet_01v8
spiceprefix=X
}
T {clkinvlp_2 copy, stacked pull-down} 40 3940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 3970 0 1 {name=l420 sig_type=std_logic lab=pdref_b}
C {devices/lab_pin.sym} -20 4000 0 0 {name=l421 sig_type=std_logic lab=div4_copy}
C {devices/lab_pin.sym} 20 4030 0 1 {name=l422 sig_type=std_logic lab=lpstack}
C {devices/lab_pin.sym} 20 4000 0 1 {name=l423 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 4000 0 0 {name=MNX4
W=0.55
L=0.15
nf=1
mult=1
ad=0 as=0 pd=0 ps=0
model=nfet_01v8
spiceprefix=X
}
T {clkinvlp_2 copy, stacked pull-down} 460 3940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 3970 0 1 {name=l424 sig_type=std_logic lab=lpstack}
C {devices/lab_pin.sym} 400 4000 0 0 {name=l425 sig_type=std_logic lab=div4_copy}
C {devices/lab_pin.sym} 440 4030 0 1 {name=l426 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 4000 0 1 {name=l427 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 4000 0 0 {name=MNGP
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {gilbert M1 copy: pdref sees the two gates that div8 drives} 880 3940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 3970 0 1 {name=l428 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 4000 0 0 {name=l429 sig_type=std_logic lab=pdref}
C {devices/lab_pin.sym} 860 4030 0 1 {name=l430 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 4000 0 1 {name=l431 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 4000 0 0 {name=MNGN
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {gilbert M2 copy: pdref_b sees the two gates that div8_b drives} 1300 3940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 3970 0 1 {name=l432 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1240 4000 0 0 {name=l433 sig_type=std_logic lab=pdref_b}
C {devices/lab_pin.sym} 1280 4030 0 1 {name=l434 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 4000 0 1 {name=l435 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2100 1320 0 0 {name=Rdegn
W=0.35
L=200
model=res_high_po
spiceprefix=X
mult=1}
T {about 200 kohm: with Rmir sets the servo gain} 2140 1260 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2100 1290 0 1 {name=l500 sig_type=std_logic lab=srcn}
C {devices/lab_pin.sym} 2100 1350 0 1 {name=l501 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2080 1320 0 0 {name=l502 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2520 1320 0 0 {name=Rdegp
W=0.35
L=200
model=res_high_po
spiceprefix=X
mult=1}
T {about 200 kohm: with Rmir sets the servo gain} 2560 1260 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2520 1290 0 1 {name=l510 sig_type=std_logic lab=srcp}
C {devices/lab_pin.sym} 2520 1350 0 1 {name=l511 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2500 1320 0 0 {name=l512 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2940 1320 0 0 {name=Rmirn
W=0.35
L=200
model=res_high_po
spiceprefix=X
mult=1}
T {about 200 kohm: mirror offset referred at unit gain} 2980 1260 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2940 1290 0 1 {name=l520 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2940 1350 0 1 {name=l521 sig_type=std_logic lab=mirn}
C {devices/lab_pin.sym} 2920 1320 0 0 {name=l522 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3360 1320 0 0 {name=Rmirp
W=0.35
L=200
model=res_high_po
spiceprefix=X
mult=1}
T {about 200 kohm: mirror offset referred at unit gain} 3400 1260 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3360 1290 0 1 {name=l530 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3360 1350 0 1 {name=l531 sig_type=std_logic lab=mirp}
C {devices/lab_pin.sym} 3340 1320 0 0 {name=l532 sig_type=std_logic lab=vss}
C {devices/iopin.sym} -400 -280 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -260 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -240 0 0 {name=p3 lab=refclk}
C {devices/opin.sym} -400 -220 0 0 {name=p4 lab=pdref}
C {devices/opin.sym} -400 -200 0 0 {name=p5 lab=pdref_b}
