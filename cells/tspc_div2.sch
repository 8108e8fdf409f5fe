v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tspc_div2  true single-phase clock divide-by-2} 0 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -240 0 0 {name=M1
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
T {W=1: with M2 charges n1 within half a 1.1 GHz cycle at ss} 60 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -120 0 0 {name=M2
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
T {W=1: clocked PMOS next to n1, so a1 cannot share charge into n1 while clk is high} 60 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M3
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
T {W=0.5: discharges n1, which carries one gate} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -240 0 0 {name=M4
W=0.6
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
T {W=0.6: precharges n2 while clk is low, small for a light clock load} 760 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -120 0 0 {name=M5
W=0.8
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
T {W=0.8: evaluate stack, pulls n2 down early in the clk high phase} 760 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M6
W=0.8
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
T {W=0.8: evaluate foot, same as M5} 760 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -240 0 0 {name=M7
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
T {W=1: pulls qb up when n2 falls} 1460 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -120 0 0 {name=M8
W=0.8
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
T {W=0.8: clocked NMOS next to qb, isolates qb from c3 while clk is low} 1460 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M9
W=0.8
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
T {W=0.8: series pair with M8 discharges qb} 1460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -120 0 0 {name=M10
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
T {W=1: output inverter, drives the next clock input (3.4 fF)} 2160 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M11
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
T {W=0.5: output inverter, half the PMOS width} 2160 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l1 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} -20 -240 0 0 {name=l2 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -240 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l5 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l6 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l7 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l9 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 20 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -210 0 1 {name=l13 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 680 -240 0 0 {name=l14 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 720 -270 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 -240 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 -150 0 1 {name=l17 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 680 -120 0 0 {name=l18 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 720 -90 0 1 {name=l19 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 720 -120 0 1 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l21 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 680 0 0 0 {name=l22 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 720 30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 0 0 1 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 -210 0 1 {name=l25 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1380 -240 0 0 {name=l26 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1420 -270 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 -240 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 -150 0 1 {name=l29 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1380 -120 0 0 {name=l30 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1420 -90 0 1 {name=l31 sig_type=std_logic lab=c3}
C {devices/lab_pin.sym} 1420 -120 0 1 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l33 sig_type=std_logic lab=c3}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l34 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 -90 0 1 {name=l37 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2080 -120 0 0 {name=l38 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2120 -150 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 -120 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l41 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l42 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l44 sig_type=std_logic lab=vss}
C {devices/iopin.sym} -300 -180 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -160 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -140 0 0 {name=p3 lab=clk}
C {devices/opin.sym} -300 -120 0 0 {name=p4 lab=q}
