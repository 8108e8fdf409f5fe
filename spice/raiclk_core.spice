* ------------------------------------------------------------------------------
* raiclk_core.spice  analog core of the clock multiplier
* ------------------------------------------------------------------------------
* Outputs come from stages 2 and 4 of the ring, never from the injected stage 1.
* The buffers on stages 1 and 3 are dummies, and tspc_div2 dummies load clk90,
* clk180 and clk270 as the divider loads clk0. Wire loads are estimates for a
* compact floorplan and sit on the nets between blocks.

.subckt raiclk_core vdd vss ref_in
+ band0 band1 band2 band3 band4 band5 code0 code1 code2 code3 code4 code5
+ bias_en ftl_hold inj_en clk0 clk90 clk180 clk270 div4 refclk
+ ctrl_lo ctrl_hi ctrl_up vctrl amp_out pdref div8 div2 pol3
+ tap_div8 tap_div4 tap_div2 tap_pol3 fine0 fine1 chop align_chop align_late

* reference path
xrefbuf   vdd vss ref_in refclk                          refbuf
xpulse    vdd vss refclk inj_en inj                      pulsegen
xpdref    vdd vss refclk pdref pdref_b                   pdref

* bias and centring
xbias     vdd vss bias_en nbias ntail vlo vhi nring      bias
xdac      vdd vss fine0 fine1 code0 code1 code2 code3 code4 code5 vref  vref_dac
xwin      vdd vss vctrl vlo vhi vref nbias ctrl_lo ctrl_hi ctrl_up chop  wincomp

* ring and output buffers
xring     vdd vss vctrl nring inj band0 band1 band2 band3 band4 band5
+         s1p s1n s2p s2n s3p s3n s4p s4n                ring
xout0     vdd vss s2p s2n clk0                           outbuf
xout90    vdd vss s4p s4n clk90                          outbuf
xout180   vdd vss s2n s2p clk180                         outbuf
xout270   vdd vss s4n s4p clk270                         outbuf
xdummy1p  vdd vss s1p s1n dummy1p                        outbuf
xdummy1n  vdd vss s1n s1p dummy1n                        outbuf
xdummy3p  vdd vss s3p s3n pol3                           outbuf
xdummy3n  vdd vss s3n s3p dummy3n                        outbuf

* divider and its dummy clock loads
xdiv      vdd vss clk0 div4 div8 div8_b                  div8
xdummy90  vdd vss clk90 dummy90                          tspc_div2
xdummy180 vdd vss clk180 dummy180                        tspc_div2
xdummy270 vdd vss clk270 dummy270                        tspc_div2

* lock-point taps for the logic
* div2 comes from the dummy on clk90, whose edges fall a quarter ring period
* before the divider's, outside the half period between the pol3 edges in
* which the code is captured. The divider's own first stage carries no tap
* load (a buffer on it delayed div8 by 16 ps and moved the FTL null). pol3 is
* the stage-3 dummy buffer.
xtap2     dummy90  vss vss vdd vdd div2    sky130_fd_sc_hd__clkbuf_1

* lock-point code capture
* The taps are caught once a reference cycle between two pol3 edges, about
* 250 ps after the pulse centre at tt, where the last pol3 edge leads by the
* flops' setup and the next trails by their hold with about equal margins. A
* second pulse generator, always enabled and loaded by a copy of the switch
* gate, times the capture, so that the code keeps coming in TRACK while inj_en
* is low. The delay cell and buffers set the offset and follow the corner as
* the tap paths do.
xcappulse vdd vss refclk vdd cappulse                    pulsegen
xcapgate  vss vss cappulse vss                           inj_switch
xcapdly   cappulse vss vss vdd vdd capdly  sky130_fd_sc_hd__clkdlybuf4s15_1
xcapmid   capdly   vss vss vdd vdd capmid  sky130_fd_sc_hd__clkbuf_1
xcapclk   capmid   vss vss vdd vdd capclk  sky130_fd_sc_hd__clkbuf_1
xcap8     capclk div8 vss vss vdd vdd tap_div8  sky130_fd_sc_hd__dfxtp_1
xcap4     capclk div4 vss vss vdd vdd tap_div4  sky130_fd_sc_hd__dfxtp_1
xcap2     capclk div2 vss vss vdd vdd tap_div2  sky130_fd_sc_hd__dfxtp_1
xcap3     capclk pol3 vss vss vdd vdd tap_pol3  sky130_fd_sc_hd__dfxtp_1

* alignment detector
* It loads each of the four clocks with one inverter input, so the phases stay
* equal, and adds one gate to cappulse. Its chop is the logic's own for lock;
* wincomp's chop serves before injection only.
xalign    vdd vss clk0 clk90 clk180 clk270 cappulse align_chop nbias align_late  aligndet

* frequency-tracking loop
xgilbert  vdd vss pdref pdref_b div8 div8_b ntail pd_p pd_n  gilbert
xamp      vdd vss pd_p pd_n vref ftl_hold nbias amp_out  loopamp
xfilt     vdd vss amp_out vctrl ftl_hold                 loopfilt

* wire loads
cw_refclk  refclk  vss 6f
cw_inj     inj     vss 3f
cw_pdref   pdref   vss 4f
cw_pdrefb  pdref_b vss 4f
cw_div8    div8    vss 4f
cw_div8b   div8_b  vss 4f
cw_clk0    clk0    vss 6f
cw_clk90   clk90   vss 6f
cw_clk180  clk180  vss 6f
cw_clk270  clk270  vss 6f
cw_pdp     pd_p    vss 3f
cw_pdn     pd_n    vss 3f
cw_vctrl   vctrl   vss 10f
cw_vref    vref    vss 5f
cw_nbias   nbias   vss 10f
cw_nring   nring   vss 10f
cw_ntail   ntail   vss 3f
cw_div2    div2    vss 5f
cw_pol3    pol3    vss 5f
cw_cappulse cappulse vss 3f
cw_capdly  capdly  vss 2f
cw_capmid  capmid  vss 2f
cw_capclk  capclk  vss 4f
cw_late    align_late vss 3f
.ends raiclk_core
