*------------------------------------------------------------------------------
* osc_model.spice  behavioural ring oscillator and dividers for the settling run
*------------------------------------------------------------------------------
* The ring and its dividers as the fitted model has them, so that the settling
* run can close the loop around the transistor reference path, detector,
* amplifier, filter and DAC (Specification, Verification: two runs serve in
* place of the whole loop on transistors where that takes over 30 minutes a
* corner).
*
* Phase. theta = fnom*time + phi, in ring cycles, with theta = 0 on a rising
* crossing of s2p - s2n. phi holds only the departure from 8 fref, so that
* ngspice's tolerances act on a fraction of a cycle and not on the count.
* Free-running rate: fring at vctrl = vring and vdd = vddring, with kvco and
* kvdd about that point (the ring bench's tuning point, corrected by the ring
* run in the core).
*
* Injection. An injection pulse advances the ring by osc_advance(psi) seconds
* (positive earlier), the phase response measured on the transistor ring with
* the pulse generator's own pulse, at psi, the ring phase of the pulse centre.
* osc_advance is a .func of the deck, tabled over several periods so that
* psi needs no folding. sin and cos of theta are tracked while inj is low and
* held while it is high, so the pulse start's phase is known through the
* pulse; the centre lies width/2 later. The advance is spread over the pulse
* in proportion to its level, whose integral is width, the pulse's width at
* half swing read from the transistor pulse generator.
*
* Outputs. clk0 to clk270 cross at theta = k/4 plus the output buffers' delay
* tob; div8 rises tdiv after the s2 crossing that clocks it, on the kdiv-th
* ring cycle of eight, as the transistor divider measured in the core does.
* Edges take about 40 ps (clocks) and 50 ps (dividers).
.subckt osc_model vdd vss vctrl inj s2p s2n clk0 clk90 clk180 clk270 div4 div8 div8_b
+ div2 pol3 phi
+ fnom=800e6 fring=800e6 vring=0.9 kvco=170e6 kvdd=50e6 vddring=1.8
+ width=200e-12 tdiv=300e-12 kdiv=0 tob=100e-12 track=20e-12

* pulse level 0 to 1 about half swing
bp pul vss v = 0.5*(1 + tanh((v(inj,vss) - 0.5*v(vdd,vss))/(0.04*v(vdd,vss))))

* phase departure, cycles: 1 pF charged by 1 pA for each cycle a second, so
* that the matrix holds admittances of the transistors' order; a leak of
* 1e27 ohm only for the operating point
bphi vss phi i = 1e-12*({fring - fnom} + {kvco}*(v(vctrl,vss) - {vring})
+                + {kvdd}*(v(vdd,vss) - {vddring})
+                + v(pul,vss)*osc_advance(v(psic,vss))*{fnom/width})
cphi phi vss 1p
rphi phi vss 1e27

* sin and cos of theta, tracked while inj is low (time constant track)
bhs vss hs i = 1e-12*(1 - v(pul,vss))/{track}*(sin(2*pi*({fnom}*time + v(phi,vss))) - v(hs,vss))
bhc vss hc i = 1e-12*(1 - v(pul,vss))/{track}*(cos(2*pi*({fnom}*time + v(phi,vss))) - v(hc,vss))
chs hs vss 1p
chc hc vss 1p
rhs hs vss 1e27
rhc hc vss 1e27

* phase of the pulse centre, cycles: the held angle, the tracker's lag
* atan(2 pi fnom track) and half the pulse
bpsi psic vss v = osc_angle(v(hs,vss), v(hc,vss))/(2*pi)
+                 + {atan(2*pi*fnom*track)/(2*pi) + fnom*width/2}

* ring stage 2 and the output buffers
bs2p s2p_i vss v = 0.9 + 0.4*sin(2*pi*({fnom}*time + v(phi,vss)))
bs2n s2n_i vss v = 0.9 - 0.4*sin(2*pi*({fnom}*time + v(phi,vss)))
bclk0   clk0_i   vss v = 0.5*v(vdd,vss)*(1 + tanh(sin(2*pi*({fnom}*(time - {tob}) + v(phi,vss)))/0.09))
bclk90  clk90_i  vss v = 0.5*v(vdd,vss)*(1 + tanh(sin(2*pi*({fnom}*(time - {tob}) + v(phi,vss) - 0.25))/0.09))
bclk180 clk180_i vss v = 0.5*v(vdd,vss)*(1 - tanh(sin(2*pi*({fnom}*(time - {tob}) + v(phi,vss)))/0.09))
bclk270 clk270_i vss v = 0.5*v(vdd,vss)*(1 - tanh(sin(2*pi*({fnom}*(time - {tob}) + v(phi,vss) - 0.25))/0.09))
bpol3   pol3_i   vss v = 0.5*v(vdd,vss)*(1 + tanh(sin(2*pi*({fnom}*(time - {tob}) + v(phi,vss) - 0.125))/0.09))

* dividers: div8 rises where theta - fnom tdiv - kdiv is a multiple of 8
bdiv8  div8_i   vss v = 0.5*v(vdd,vss)*(1 + tanh(sin(2*pi*({fnom}*(time - {tdiv}) + v(phi,vss) - {kdiv})/8)/0.014))
bdiv8b div8_b_i vss v = 0.5*v(vdd,vss)*(1 - tanh(sin(2*pi*({fnom}*(time - {tdiv}) + v(phi,vss) - {kdiv})/8)/0.014))
bdiv4  div4_i   vss v = 0.5*v(vdd,vss)*(1 + tanh(sin(2*pi*({fnom}*(time - {tdiv}) + v(phi,vss) - {kdiv})/4)/0.028))
bdiv2  div2_i   vss v = 0.5*v(vdd,vss)*(1 + tanh(sin(2*pi*({fnom}*(time - {tdiv}) + v(phi,vss) - {kdiv})/2)/0.056))

* outputs through 50 ohm, so that no ideal source drives a gate directly
rs2p s2p_i s2p 50
rs2n s2n_i s2n 50
rclk0 clk0_i clk0 50
rclk90 clk90_i clk90 50
rclk180 clk180_i clk180 50
rclk270 clk270_i clk270 50
rpol3 pol3_i pol3 50
rdiv4 div4_i div4 50
rdiv8 div8_i div8 50
rdiv8_b div8_b_i div8_b 50
rdiv2 div2_i div2 50

* atan2 without a division by zero: the half-angle form on the side away
* from the cut, mirrored on the other
.func osc_angle(y, x) {x >= 0 ? 2*atan(y/(sqrt(x*x + y*y) + x))
+                     : (y >= 0 ? pi : -pi) - 2*atan(y/(sqrt(x*x + y*y) - x))}
.ends osc_model
