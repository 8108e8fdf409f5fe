* ------------------------------------------------------------------------------
* raiclk_settling.spice  the core of the settling run: behavioural ring and
*                        dividers around the transistor loop
* ------------------------------------------------------------------------------
* The ports, instance names and inner node names of raiclk_core, so that a
* loop deck and its presets serve both. The reference path, pulse generator,
* bias, DAC, window comparator, Gilbert cell, amplifier and filter are the
* transistor cells of the core with its wire loads. osc_model stands for the
* ring, its output buffers, the divider and its dummies. The alignment
* detector and the capture flops, which act on no node of the loop while the
* codes are held, are left out, and their outputs are tied low.
*
* What the left-out ring put on the loop's nets is kept: the four vctrl
* devices with their degeneration and the four tail mirrors with their
* resistors load vctrl and nring, their drains held at a tail level of
* 0.45 V, and an injection switch between two 30 fF nodes loads inj, as in
* the reference run, whose nodes here are held near the rails through 20k so
* that the operating point has a path to them.

.subckt raiclk_settling vdd vss ref_in
+ band0 band1 band2 band3 band4 band5 code0 code1 code2 code3 code4 code5
+ bias_en ftl_hold inj_en clk0 clk90 clk180 clk270 div4 refclk
+ ctrl_lo ctrl_hi ctrl_up vctrl amp_out pdref div8 div2 pol3
+ tap_div8 tap_div4 tap_div2 tap_pol3 fine0 fine1 chop align_chop align_late
+ fnom=800e6 fring=800e6 vring=0.9 kvco=170e6 kvdd=50e6 vddring=1.8
+ width=200e-12 tdiv=300e-12 kdiv=0 tob=100e-12

* reference path, and the capture pulse generator that also loads refclk
xrefbuf   vdd vss ref_in refclk                          refbuf
xpulse    vdd vss refclk inj_en inj                      pulsegen
xpdref    vdd vss refclk pdref pdref_b                   pdref
xcappulse vdd vss refclk vdd cappulse                    pulsegen
xcapgate  vss vss cappulse vss                           inj_switch

* bias and centring
xbias     vdd vss bias_en nbias ntail vlo vhi nring      bias
xdac      vdd vss fine0 fine1 code0 code1 code2 code3 code4 code5 vref  vref_dac
xwin      vdd vss vctrl vlo vhi vref nbias ctrl_lo ctrl_hi ctrl_up chop  wincomp

* behavioural ring and dividers
xosc      vdd vss vctrl inj s2p s2n clk0 clk90 clk180 clk270 div4 div8 div8_b
+         div2 pol3 phi  osc_model fnom={fnom} fring={fring} vring={vring}
+         kvco={kvco} kvdd={kvdd} vddring={vddring} width={width} tdiv={tdiv}
+         kdiv={kdiv} tob={tob}

* the ring's load on vctrl, nring and inj
vtail     tail vss 0.45
xmctl1    tail vctrl deg1 vss sky130_fd_pr__nfet_01v8 l=1 w=10 nf=1
+         ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029
xmctl2    tail vctrl deg2 vss sky130_fd_pr__nfet_01v8 l=1 w=10 nf=1
+         ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029
xmctl3    tail vctrl deg3 vss sky130_fd_pr__nfet_01v8 l=1 w=10 nf=1
+         ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029
xmctl4    tail vctrl deg4 vss sky130_fd_pr__nfet_01v8 l=1 w=10 nf=1
+         ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029
xrdeg1    vss deg1 vss sky130_fd_pr__res_high_po w=1.41 l=25
xrdeg2    vss deg2 vss sky130_fd_pr__res_high_po w=1.41 l=25
xrdeg3    vss deg3 vss sky130_fd_pr__res_high_po w=1.41 l=25
xrdeg4    vss deg4 vss sky130_fd_pr__res_high_po w=1.41 l=25
xmtail1   tail local1 vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=1
+         ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xmtail2   tail local2 vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=1
+         ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xmtail3   tail local3 vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=1
+         ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xmtail4   tail local4 vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=1
+         ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xrloc1    local1 nring vss sky130_fd_pr__res_high_po w=0.35 l=1.2
xrloc2    local2 nring vss sky130_fd_pr__res_high_po w=0.35 l=1.2
xrloc3    local3 nring vss sky130_fd_pr__res_high_po w=0.35 l=1.2
xrloc4    local4 nring vss sky130_fd_pr__res_high_po w=0.35 l=1.2
xinjload  s1p s1n inj vss                                inj_switch
cs1p      s1p vss 30f
cs1n      s1n vss 30f
rs1p      s1p vdd 20k
rs1n      s1n vss 20k

* outputs of the left-out cells, tied low
rtap8     tap_div8 vss 1meg
rtap4     tap_div4 vss 1meg
rtap2     tap_div2 vss 1meg
rtap3     tap_pol3 vss 1meg
rlate     align_late vss 1meg

* wire loads of the core
cw_refclk  refclk  vss 6f
cw_inj     inj     vss 3f
cw_pdref   pdref   vss 4f
cw_pdrefb  pdref_b vss 4f
cw_div8    div8    vss 4f
cw_div8b   div8_b  vss 4f
cw_pdp     pd_p    vss 3f
cw_pdn     pd_n    vss 3f
cw_vctrl   vctrl   vss 10f
cw_vref    vref    vss 5f
cw_nbias   nbias   vss 10f
cw_nring   nring   vss 10f
cw_ntail   ntail   vss 3f
cw_cappulse cappulse vss 3f

* detector, amplifier and filter
xgilbert  vdd vss pdref pdref_b div8 div8_b ntail pd_p pd_n  gilbert
xamp      vdd vss pd_p pd_n vref ftl_hold nbias amp_out  loopamp
xfilt     vdd vss amp_out vctrl ftl_hold                 loopfilt
.ends raiclk_settling
