v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pulsegen  injection pulse on each rising refclk edge} -200 -360 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPD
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
T {strong enough that Rwidth sets the delay} 40 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=refclk}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=early}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=MND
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
T {strong enough that Rwidth sets the delay} 460 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 sig_type=std_logic lab=early}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=refclk}
C {devices/lab_pin.sym} 440 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 0 0 0 {name=Rwidth
W=0.35
L=10
model=res_high_po
spiceprefix=X
mult=1}
T {about 10 kohm: with Cwidth sets the pulse width over corners} 880 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 840 -30 0 1 {name=l9 sig_type=std_logic lab=early}
C {devices/lab_pin.sym} 840 30 0 1 {name=l10 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 820 0 0 0 {name=l11 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 0 0 0 {name=Cwidth model=cap_mim_m3_1 W=1.98 L=1.98 MF=1 spiceprefix=X}
T {about 10 fF: 250 ps pulse at tt; the longer short adds retard and lowers beta} 1300 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1260 -30 0 1 {name=l12 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 1260 30 0 1 {name=l13 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MNA
W=1.5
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
T {three-input NAND: refclk, late copy, inj_en} 40 160 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 190 0 1 {name=l14 sig_type=std_logic lab=pulse_b}
C {devices/lab_pin.sym} -20 220 0 0 {name=l15 sig_type=std_logic lab=refclk}
C {devices/lab_pin.sym} 20 250 0 1 {name=l16 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 20 220 0 1 {name=l17 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 220 0 0 {name=MNB
W=1.5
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
T {three-input NAND: refclk, late copy, inj_en} 460 160 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 190 0 1 {name=l18 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 400 220 0 0 {name=l19 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 440 250 0 1 {name=l20 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 440 220 0 1 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 220 0 0 {name=MNC
W=1.5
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
T {three-input NAND: refclk, late copy, inj_en} 880 160 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 190 0 1 {name=l22 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 820 220 0 0 {name=l23 sig_type=std_logic lab=inj_en}
C {devices/lab_pin.sym} 860 250 0 1 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 220 0 1 {name=l25 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1260 220 0 0 {name=MPA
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
T {three-input NAND: refclk, late copy, inj_en} 1300 160 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 190 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1240 220 0 0 {name=l27 sig_type=std_logic lab=refclk}
C {devices/lab_pin.sym} 1280 250 0 1 {name=l28 sig_type=std_logic lab=pulse_b}
C {devices/lab_pin.sym} 1280 220 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=MPB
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
T {three-input NAND: refclk, late copy, inj_en} 40 380 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 410 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 440 0 0 {name=l31 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 20 470 0 1 {name=l32 sig_type=std_logic lab=pulse_b}
C {devices/lab_pin.sym} 20 440 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 420 440 0 0 {name=MPC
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
T {three-input NAND: refclk, late copy, inj_en} 460 380 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 410 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 440 0 0 {name=l35 sig_type=std_logic lab=inj_en}
C {devices/lab_pin.sym} 440 470 0 1 {name=l36 sig_type=std_logic lab=pulse_b}
C {devices/lab_pin.sym} 440 440 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 840 440 0 0 {name=MPO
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
T {W=3/1.5: 50 ps edges into a W=2.5 switch gate} 880 380 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 410 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 440 0 0 {name=l39 sig_type=std_logic lab=pulse_b}
C {devices/lab_pin.sym} 860 470 0 1 {name=l40 sig_type=std_logic lab=inj}
C {devices/lab_pin.sym} 860 440 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1260 440 0 0 {name=MNO
W=1.5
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
T {W=3/1.5: 50 ps edges into a W=2.5 switch gate} 1300 380 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 410 0 1 {name=l42 sig_type=std_logic lab=inj}
C {devices/lab_pin.sym} 1240 440 0 0 {name=l43 sig_type=std_logic lab=pulse_b}
C {devices/lab_pin.sym} 1280 470 0 1 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 440 0 1 {name=l45 sig_type=std_logic lab=vss}
C {devices/iopin.sym} -400 -280 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -260 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -240 0 0 {name=p3 lab=refclk}
C {devices/ipin.sym} -400 -220 0 0 {name=p4 lab=inj_en}
C {devices/opin.sym} -400 -200 0 0 {name=p5 lab=inj}
