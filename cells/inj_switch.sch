v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {inj_switch  NMOS injection switch across a ring stage} -400 -420 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=p}
C {devices/iopin.sym} -400 -280 0 0 {name=p2 lab=n}
C {devices/ipin.sym} -400 -260 0 0 {name=p3 lab=g}
C {devices/iopin.sym} -400 -240 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1
W=2.5
L=0.15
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l5 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 20 30 0 1 {name=l6 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} -20 0 0 0 {name=l7 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 20 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {lvt W=2.5: low threshold keeps drive near mid-supply for retard; beta 0.40 to 0.48 over corners at 800 MHz} 70 -10 0 0 0.2 0.2 {}
