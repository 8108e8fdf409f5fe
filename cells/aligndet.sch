v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {aligndet  spacing comparator for the injection's alignment} -400 -460 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -340 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -320 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -300 0 0 {name=p3 lab=clk0}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=clk90}
C {devices/ipin.sym} -400 -260 0 0 {name=p5 lab=clk180}
C {devices/ipin.sym} -400 -240 0 0 {name=p6 lab=clk270}
C {devices/ipin.sym} -400 -220 0 0 {name=p7 lab=cappulse}
C {devices/ipin.sym} -400 -200 0 0 {name=p8 lab=chop}
C {devices/ipin.sym} -400 -180 0 0 {name=p9 lab=nbias}
C {devices/opin.sym} -400 -160 0 0 {name=p10 lab=late}
T {clock inputs: one clkinv_1 on each of the four clocks, so every phase sees the same load} 0 -120 0 0 0.2 0.2 {}
C {sky130_stdcells/clkinv_1.sym} 0 0 0 0 {name=xin0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {clk0 in} -40 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -40 0 0 0 {name=l1 sig_type=std_logic lab=clk0}
C {devices/lab_pin.sym} 40 0 0 1 {name=l2 sig_type=std_logic lab=clk0_b}
C {sky130_stdcells/clkinv_1.sym} 400 0 0 0 {name=xin90 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {clk90 in} 360 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 360 0 0 0 {name=l3 sig_type=std_logic lab=clk90}
C {devices/lab_pin.sym} 440 0 0 1 {name=l4 sig_type=std_logic lab=clk90_b}
C {sky130_stdcells/clkinv_1.sym} 800 0 0 0 {name=xin180 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {clk180 times the precharge of sum} 760 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 760 0 0 0 {name=l5 sig_type=std_logic lab=clk180}
C {devices/lab_pin.sym} 840 0 0 1 {name=l6 sig_type=std_logic lab=clk180_b}
C {sky130_stdcells/clkinv_1.sym} 1200 0 0 0 {name=xin270 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {clk270 in} 1160 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l7 sig_type=std_logic lab=clk270}
C {devices/lab_pin.sym} 1240 0 0 1 {name=l8 sig_type=std_logic lab=clk270_b}
C {sky130_stdcells/inv_1.sym} 1600 0 0 0 {name=xwin0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {window end, apart from the flop clock so its edge stays sharp} 1560 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1560 0 0 0 {name=l9 sig_type=std_logic lab=clk0_b}
C {devices/lab_pin.sym} 1640 0 0 1 {name=l10 sig_type=std_logic lab=clk0_w}
C {sky130_stdcells/clkinv_2.sym} 2000 0 0 0 {name=xck0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {clock of the ten flops of the clk0 chain} 1960 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1960 0 0 0 {name=l11 sig_type=std_logic lab=clk0_b}
C {devices/lab_pin.sym} 2040 0 0 1 {name=l12 sig_type=std_logic lab=ck0}
C {sky130_stdcells/clkinv_1.sym} 2400 0 0 0 {name=xck90 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {clock of q1} 2360 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2360 0 0 0 {name=l13 sig_type=std_logic lab=clk90_b}
C {devices/lab_pin.sym} 2440 0 0 1 {name=l14 sig_type=std_logic lab=ck90}
T {arming: cappulse sets, the first flop clears} 0 180 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 0 300 0 0 {name=xarms VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {set by cappulse} -40 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -60 280 0 0 {name=l15 sig_type=std_logic lab=cappulse}
C {devices/lab_pin.sym} -60 320 0 0 {name=l16 sig_type=std_logic lab=arm}
C {devices/lab_pin.sym} 60 300 0 1 {name=l17 sig_type=std_logic lab=arm_b}
C {sky130_stdcells/nor2_1.sym} 400 300 0 0 {name=xarmr VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {cleared by q1} 360 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 340 280 0 0 {name=l18 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 340 320 0 0 {name=l19 sig_type=std_logic lab=arm_b}
C {devices/lab_pin.sym} 460 300 0 1 {name=l20 sig_type=std_logic lab=arm}
C {sky130_stdcells/dfxtp_1.sym} 800 300 0 0 {name=xq1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {on clk90, about half a period away from the latch's set at every corner} 710 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 710 290 0 0 {name=l21 sig_type=std_logic lab=ck90}
C {devices/lab_pin.sym} 710 310 0 0 {name=l22 sig_type=std_logic lab=arm}
C {devices/lab_pin.sym} 890 290 0 1 {name=l23 sig_type=std_logic lab=q1}
T {token chain on clk0: qN is high through ring period N after the arming pulse's period} 0 480 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 0 600 0 0 {name=xq2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {takes q1 three quarters of a period after it changes} -90 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -90 590 0 0 {name=l24 sig_type=std_logic lab=ck0}
C {devices/lab_pin.sym} -90 610 0 0 {name=l25 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 90 590 0 1 {name=l26 sig_type=std_logic lab=q2}
C {sky130_stdcells/dfxtp_1.sym} 400 600 0 0 {name=xq3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {its rising edge clocks the chop flop} 360 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 310 590 0 0 {name=l27 sig_type=std_logic lab=ck0}
C {devices/lab_pin.sym} 310 610 0 0 {name=l28 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 490 590 0 1 {name=l29 sig_type=std_logic lab=q3}
C {sky130_stdcells/dfxtp_1.sym} 800 600 0 0 {name=xq4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 710 590 0 0 {name=l30 sig_type=std_logic lab=ck0}
C {devices/lab_pin.sym} 710 610 0 0 {name=l31 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 890 590 0 1 {name=l32 sig_type=std_logic lab=q4}
C {sky130_stdcells/dfxtp_1.sym} 1200 600 0 0 {name=xq5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {undisturbed window, 5 periods after the pulse and a period after the reset} 1110 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1110 590 0 0 {name=l33 sig_type=std_logic lab=ck0}
C {devices/lab_pin.sym} 1110 610 0 0 {name=l34 sig_type=std_logic lab=q4}
C {devices/lab_pin.sym} 1290 590 0 1 {name=l35 sig_type=std_logic lab=q5}
C {sky130_stdcells/dfxtp_1.sym} 1600 600 0 0 {name=xq6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {q6 also starts the precharge of sum before the second window} 1560 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1510 590 0 0 {name=l36 sig_type=std_logic lab=ck0}
C {devices/lab_pin.sym} 1510 610 0 0 {name=l37 sig_type=std_logic lab=q5}
C {devices/lab_pin.sym} 1690 590 0 1 {name=l38 sig_type=std_logic lab=q6}
C {sky130_stdcells/dfxtp_1.sym} 2000 600 0 0 {name=xq7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {spare period between the windows} 1960 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1910 590 0 0 {name=l39 sig_type=std_logic lab=ck0}
C {devices/lab_pin.sym} 1910 610 0 0 {name=l40 sig_type=std_logic lab=q6}
C {devices/lab_pin.sym} 2090 590 0 1 {name=l41 sig_type=std_logic lab=q7}
C {sky130_stdcells/dfxtp_1.sym} 2400 600 0 0 {name=xq8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {window across the next reference cycle's pulse} 2310 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2310 590 0 0 {name=l42 sig_type=std_logic lab=ck0}
C {devices/lab_pin.sym} 2310 610 0 0 {name=l43 sig_type=std_logic lab=q7}
C {devices/lab_pin.sym} 2490 590 0 1 {name=l44 sig_type=std_logic lab=q8}
C {sky130_stdcells/dfxtp_1.sym} 0 900 0 0 {name=xq9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {a period of spare: the select switch opens while q9 is high, not during the decision} -90 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -90 890 0 0 {name=l45 sig_type=std_logic lab=ck0}
C {devices/lab_pin.sym} -90 910 0 0 {name=l46 sig_type=std_logic lab=q8}
C {devices/lab_pin.sym} 90 890 0 1 {name=l47 sig_type=std_logic lab=q9}
C {sky130_stdcells/dfxtp_1.sym} 400 900 0 0 {name=xq10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {decide} 310 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 310 890 0 0 {name=l48 sig_type=std_logic lab=ck0}
C {devices/lab_pin.sym} 310 910 0 0 {name=l49 sig_type=std_logic lab=q9}
C {devices/lab_pin.sym} 490 890 0 1 {name=l50 sig_type=std_logic lab=q10}
C {sky130_stdcells/dfxtp_1.sym} 800 900 0 0 {name=xq11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {reset, released a period before the next reading's first select} 710 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 710 890 0 0 {name=l51 sig_type=std_logic lab=ck0}
C {devices/lab_pin.sym} 710 910 0 0 {name=l52 sig_type=std_logic lab=q10}
C {devices/lab_pin.sym} 890 890 0 1 {name=l53 sig_type=std_logic lab=q11}
C {sky130_stdcells/dfxtp_1.sym} 1200 900 0 0 {name=xchop VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {chop is taken at the start of each reading, while no select is high} 1110 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1110 890 0 0 {name=l54 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 1110 910 0 0 {name=l55 sig_type=std_logic lab=chop}
C {devices/lab_pin.sym} 1290 890 0 1 {name=l56 sig_type=std_logic lab=chop_r}
T {selects and window} 0 1080 0 0 0.2 0.2 {}
C {sky130_stdcells/mux2i_1.sym} 0 1200 0 0 {name=xsela VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {chop low: cap A takes the window across the pulse} -40 1280 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -40 1180 0 0 {name=l57 sig_type=std_logic lab=q8}
C {devices/lab_pin.sym} -40 1220 0 0 {name=l58 sig_type=std_logic lab=q5}
C {devices/lab_pin.sym} -40 1260 0 0 {name=l59 sig_type=std_logic lab=chop_r}
C {devices/lab_pin.sym} 40 1200 0 1 {name=l60 sig_type=std_logic lab=sela_b}
C {sky130_stdcells/mux2i_1.sym} 400 1200 0 0 {name=xselb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {same as xsela for cap B} 360 1240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 360 1180 0 0 {name=l61 sig_type=std_logic lab=q5}
C {devices/lab_pin.sym} 360 1220 0 0 {name=l62 sig_type=std_logic lab=q8}
C {devices/lab_pin.sym} 360 1260 0 0 {name=l63 sig_type=std_logic lab=chop_r}
C {devices/lab_pin.sym} 440 1200 0 1 {name=l64 sig_type=std_logic lab=selb_b}
C {sky130_stdcells/nor2_1.sym} 800 1200 0 0 {name=xany VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {a window is wanted in this period} 760 1240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 740 1180 0 0 {name=l65 sig_type=std_logic lab=q5}
C {devices/lab_pin.sym} 740 1220 0 0 {name=l66 sig_type=std_logic lab=q8}
C {devices/lab_pin.sym} 860 1200 0 1 {name=l67 sig_type=std_logic lab=any_b}
C {sky130_stdcells/nor2_1.sym} 2800 1200 0 0 {name=xq36 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {sum is precharged in periods 3 and 6, two periods before each select} 2740 1260 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2740 1180 0 0 {name=l68 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 2740 1220 0 0 {name=l69 sig_type=std_logic lab=q6}
C {devices/lab_pin.sym} 2860 1200 0 1 {name=l179 sig_type=std_logic lab=q36_b}
C {sky130_stdcells/nor2_1.sym} 3200 1200 0 0 {name=xpre VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {only while clk180 is high: both edges come from clk180, far from every select edge} 3140 1260 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3140 1180 0 0 {name=l180 sig_type=std_logic lab=clk180_b}
C {devices/lab_pin.sym} 3140 1220 0 0 {name=l181 sig_type=std_logic lab=q36_b}
C {devices/lab_pin.sym} 3260 1200 0 1 {name=l182 sig_type=std_logic lab=pre}
C {sky130_stdcells/inv_1.sym} 3600 1200 0 0 {name=xpreb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {gate of Mpsum} 3560 1240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3560 1200 0 0 {name=l183 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} 3640 1200 0 1 {name=l184 sig_type=std_logic lab=pre_b}
C {sky130_stdcells/nor3_1.sym} 1600 1200 0 0 {name=xwin VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {high from clk270 rising to clk0 rising in a selected period} 1540 1260 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1540 1160 0 0 {name=l70 sig_type=std_logic lab=clk270_b}
C {devices/lab_pin.sym} 1540 1200 0 0 {name=l71 sig_type=std_logic lab=clk0_w}
C {devices/lab_pin.sym} 1540 1240 0 0 {name=l72 sig_type=std_logic lab=any_b}
C {devices/lab_pin.sym} 1660 1200 0 1 {name=l73 sig_type=std_logic lab=win}
C {sky130_stdcells/inv_1.sym} 2000 1200 0 0 {name=xwinb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {gate of Mwin; win itself drives the dump} 1960 1240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1960 1200 0 0 {name=l74 sig_type=std_logic lab=win}
C {devices/lab_pin.sym} 2040 1200 0 1 {name=l75 sig_type=std_logic lab=win_b}
C {sky130_stdcells/inv_1.sym} 2400 1200 0 0 {name=xrst VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {gate of the reset switches} 2360 1240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2360 1200 0 0 {name=l76 sig_type=std_logic lab=q11}
C {devices/lab_pin.sym} 2440 1200 0 1 {name=l77 sig_type=std_logic lab=rst_b}
T {current sink and its bias filter} 0 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1500 0 0 {name=Rfilt
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
T {about 40 kohm: with Cfilt about 19 ns, so a kick of the pulse on nbias reaches both windows alike} 40 1440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 0 1470 0 1 {name=l78 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 0 1530 0 1 {name=l79 sig_type=std_logic lab=nbf}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1500 0 0 {name=Cfilt W=8 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {gate capacitor: nbias, 0.78 to 0.83 V, holds it above threshold, where it reads 0.46 to 0.48 pF at tt, ss, ff and slow_cold} 450 1540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 1470 0 1 {name=l81 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l82 sig_type=std_logic lab=nbf}
C {devices/lab_pin.sym} 420 1530 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 1500 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1500 0 0 {name=Msink W=2 L=1 nf=1 mult=12 model=nfet_01v8 spiceprefix=X}
T {twelve bias units, 120 uA: about 1 mV a ps at tt on a cap with its switches and the wide input pair, as the first cell had at 40 uA} 850 1540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 1470 0 1 {name=l85 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l86 sig_type=std_logic lab=nbf}
C {devices/lab_pin.sym} 820 1530 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 1500 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1500 0 0 {name=Mdump W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {dump: the sink never stops, so it starts every window settled; W = 1 because the nor3_1 drives its gate, and at W = 3 the window was a runt at slow_cold} 1250 1540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 1470 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l90 sig_type=std_logic lab=win}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=l91 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1220 1500 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1500 0 0 {name=Mwin W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {the only switch that times a window, shared by both; minimum length for a sharp edge, W = 3 for 120 uA} 1650 1540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 1470 0 1 {name=l93 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l94 sig_type=std_logic lab=win_b}
C {devices/lab_pin.sym} 1620 1530 0 1 {name=l95 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1620 1500 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1500 0 0 {name=Mpsum W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {sum back at vdd between windows, so both caps start alike; minimum size, since half a period restores the few fF of sum} 2050 1540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2020 1470 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l98 sig_type=std_logic lab=pre_b}
C {devices/lab_pin.sym} 2020 1530 0 1 {name=l99 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 2020 1500 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {hold caps: A and B, steered by static selects} 0 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=Msela W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {on a period before the window and off after it, so its size sets only its drop; its mismatch is chopped} 50 1840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l101 sig_type=std_logic lab=capa}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l102 sig_type=std_logic lab=sela_b}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l103 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 1800 0 0 {name=Mselb W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {same as Msela} 450 1840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 1770 0 1 {name=l105 sig_type=std_logic lab=capb}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l106 sig_type=std_logic lab=selb_b}
C {devices/lab_pin.sym} 420 1830 0 1 {name=l107 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 420 1800 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1800 0 0 {name=Ca model=cap_mim_m3_1 W=3.2 L=3.2 MF=1 spiceprefix=X}
T {about 20 fF: kT/C is 0.45 mV, about 0.45 ps a reading} 840 1760 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 800 1770 0 1 {name=l109 sig_type=std_logic lab=capa}
C {devices/lab_pin.sym} 800 1830 0 1 {name=l110 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1800 0 0 {name=Cb model=cap_mim_m3_1 W=3.2 L=3.2 MF=1 spiceprefix=X}
T {same as Ca} 1240 1760 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1200 1770 0 1 {name=l111 sig_type=std_logic lab=capb}
C {devices/lab_pin.sym} 1200 1830 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1800 0 0 {name=Mrsta W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {reset to vdd through q11; W = 2 so that q11's one period restores the cap with the pair's gate on it, which a minimum switch left 20 to 40 mV short} 1650 1840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 1770 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 1800 0 0 {name=l114 sig_type=std_logic lab=rst_b}
C {devices/lab_pin.sym} 1620 1830 0 1 {name=l115 sig_type=std_logic lab=capa}
C {devices/lab_pin.sym} 1620 1800 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1800 0 0 {name=Mrstb W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {same as Mrsta} 2050 1840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2020 1770 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 1800 0 0 {name=l118 sig_type=std_logic lab=rst_b}
C {devices/lab_pin.sym} 2020 1830 0 1 {name=l119 sig_type=std_logic lab=capb}
C {devices/lab_pin.sym} 2020 1800 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {comparator: StrongARM latch on capa and capb, fired by q10} 0 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=Mtail W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {tail: no current between decisions; W = 8 for the wide pair's gain before the latch engages} 50 2140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 2070 0 1 {name=l121 sig_type=std_logic lab=tailc}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l122 sig_type=std_logic lab=q10}
C {devices/lab_pin.sym} 20 2130 0 1 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 2100 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 2100 0 0 {name=Mtpre W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {holds the pair off while the caps move, so its gate load on one cap does not depend on the other; W = 2 for the wide pair's sources} 450 2140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 2070 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 2100 0 0 {name=l126 sig_type=std_logic lab=q10}
C {devices/lab_pin.sym} 420 2130 0 1 {name=l127 sig_type=std_logic lab=tailc}
C {devices/lab_pin.sym} 420 2100 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 2100 0 0 {name=Mina W=24 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {12 um2 for matching, about 1.5 mV sigma for the pair against 8.8 at W = 2, L = 0.3; the sink is three times the first cell's for its gate load} 850 2140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 2070 0 1 {name=l129 sig_type=std_logic lab=xl}
C {devices/lab_pin.sym} 780 2100 0 0 {name=l130 sig_type=std_logic lab=capa}
C {devices/lab_pin.sym} 820 2130 0 1 {name=l131 sig_type=std_logic lab=tailc}
C {devices/lab_pin.sym} 820 2100 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2100 0 0 {name=Minb W=24 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {same as Mina} 1250 2140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 2070 0 1 {name=l133 sig_type=std_logic lab=xr}
C {devices/lab_pin.sym} 1180 2100 0 0 {name=l134 sig_type=std_logic lab=capb}
C {devices/lab_pin.sym} 1220 2130 0 1 {name=l135 sig_type=std_logic lab=tailc}
C {devices/lab_pin.sym} 1220 2100 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2100 0 0 {name=Mnl W=4 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {cross-coupled NMOS; 1.2 um2 for matching, their offset reaching the input divided by the pair's gain; L = 0.5 was too slow} 1650 2140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 2070 0 1 {name=l137 sig_type=std_logic lab=outl}
C {devices/lab_pin.sym} 1580 2100 0 0 {name=l138 sig_type=std_logic lab=outr}
C {devices/lab_pin.sym} 1620 2130 0 1 {name=l139 sig_type=std_logic lab=xl}
C {devices/lab_pin.sym} 1620 2100 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2100 0 0 {name=Mnr W=4 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {same as Mnl} 2050 2140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2020 2070 0 1 {name=l141 sig_type=std_logic lab=outr}
C {devices/lab_pin.sym} 1980 2100 0 0 {name=l142 sig_type=std_logic lab=outl}
C {devices/lab_pin.sym} 2020 2130 0 1 {name=l143 sig_type=std_logic lab=xr}
C {devices/lab_pin.sym} 2020 2100 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=Mpl W=1 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {cross-coupled PMOS; L = 0.3 for matching, and they act last, so their offset counts least} 50 2440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l146 sig_type=std_logic lab=outr}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l147 sig_type=std_logic lab=outl}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l148 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 2400 0 0 {name=Mpr W=1 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {same as Mpl} 450 2440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 2370 0 1 {name=l149 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 2400 0 0 {name=l150 sig_type=std_logic lab=outl}
C {devices/lab_pin.sym} 420 2430 0 1 {name=l151 sig_type=std_logic lab=outr}
C {devices/lab_pin.sym} 420 2400 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 2400 0 0 {name=Mrl W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {reset of outl while q10 is low; W = 1 for the larger latch} 850 2440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 2370 0 1 {name=l153 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 2400 0 0 {name=l154 sig_type=std_logic lab=q10}
C {devices/lab_pin.sym} 820 2430 0 1 {name=l155 sig_type=std_logic lab=outl}
C {devices/lab_pin.sym} 820 2400 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2400 0 0 {name=Mrr W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {same as Mrl} 1250 2440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 2370 0 1 {name=l157 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 2400 0 0 {name=l158 sig_type=std_logic lab=q10}
C {devices/lab_pin.sym} 1220 2430 0 1 {name=l159 sig_type=std_logic lab=outr}
C {devices/lab_pin.sym} 1220 2400 0 1 {name=l160 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2400 0 0 {name=Mrxl W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {resets xl too, so no decision is left in the input pair; W = 2 for the wide pair's drains} 1650 2440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 2370 0 1 {name=l161 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 2400 0 0 {name=l162 sig_type=std_logic lab=q10}
C {devices/lab_pin.sym} 1620 2430 0 1 {name=l163 sig_type=std_logic lab=xl}
C {devices/lab_pin.sym} 1620 2400 0 1 {name=l164 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2400 0 0 {name=Mrxr W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {same as Mrxl} 2050 2440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2020 2370 0 1 {name=l165 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 2400 0 0 {name=l166 sig_type=std_logic lab=q10}
C {devices/lab_pin.sym} 2020 2430 0 1 {name=l167 sig_type=std_logic lab=xr}
C {devices/lab_pin.sym} 2020 2400 0 1 {name=l168 sig_type=std_logic lab=vdd}
T {output: equal loads on outl and outr, then a NOR set-reset latch that holds late} 0 2580 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 2700 0 0 {name=xbufl VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {a latch gate on outr alone loaded it by the latch's own state and held the last decision} -40 2740 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -40 2700 0 0 {name=l169 sig_type=std_logic lab=outl}
C {devices/lab_pin.sym} 40 2700 0 1 {name=l170 sig_type=std_logic lab=outl_b}
C {sky130_stdcells/inv_1.sym} 400 2700 0 0 {name=xbufr VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {same as xbufl} 360 2740 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 360 2700 0 0 {name=l171 sig_type=std_logic lab=outr}
C {devices/lab_pin.sym} 440 2700 0 1 {name=l172 sig_type=std_logic lab=outr_b}
C {sky130_stdcells/nor2_1.sym} 800 2700 0 0 {name=xsetu VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {outl low clears late} 740 2760 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 740 2680 0 0 {name=l173 sig_type=std_logic lab=outl_b}
C {devices/lab_pin.sym} 740 2720 0 0 {name=l174 sig_type=std_logic lab=late_b}
C {devices/lab_pin.sym} 860 2700 0 1 {name=l175 sig_type=std_logic lab=late}
C {sky130_stdcells/nor2_1.sym} 1200 2700 0 0 {name=xsetd VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {outr low sets late: cap A below cap B} 1160 2740 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1140 2680 0 0 {name=l176 sig_type=std_logic lab=outr_b}
C {devices/lab_pin.sym} 1140 2720 0 0 {name=l177 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 1260 2700 0 1 {name=l178 sig_type=std_logic lab=late_b}
