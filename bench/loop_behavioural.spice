* raiclk closed loop on behavioural blocks
*------------------------------------------------------------------------------
* loop_behavioural.spice  behavioural FTL and injection loop at 100 MHz
*------------------------------------------------------------------------------
.param vdd=1.8 fref=100e6 tref={1/fref}
.param g0=3.98e-4 cnode=100f kv=0.175 aring=2 vlin=0.2
.param vfs=0.471 kamp=2.8 rout=1k offset=0.0625
.param tpulse=200p gswitch=2e-3
.param vref=0.8886 vpreset=0.8936 tdelay=59p tstart=7.25n
.options method=trap reltol=1e-4

*------------------------------------------------------------------------------
* reference from 50 ohm, 0.8 V, 200 ps edges
*------------------------------------------------------------------------------
vref_src src 0 pulse(0 0.8 {tstart} 200p 200p {tref/2-200p} {tref})
rsrc src ref_in 50
cin ref_in 0 1p
brefbuf refclk 0 v = {vdd}/2*(1+tanh((v(ref_in)-0.4)/0.02))

*------------------------------------------------------------------------------
* pulse generator and pdref: digital delays stand in for the gate chains
*------------------------------------------------------------------------------
aref_in [refclk] [dref] adc_ref
adly dref dref_late buf_pulse
ainv dref_late dref_lateb inv_fast
aand [dref dref_lateb] dinj and_fast
ainj_out [dinj] [inj] dac_inj
apd dref dpdref buf_pdref
apd_out [dpdref] [pdref] dac_inj
.model adc_ref adc_bridge(in_low=0.89 in_high=0.91 rise_delay=1p fall_delay=1p)
.model buf_pulse d_buffer(rise_delay={tpulse} fall_delay={tpulse})
.model buf_pdref d_buffer(rise_delay={tdelay} fall_delay={tdelay})
.model inv_fast d_inverter(rise_delay=1p fall_delay=1p)
.model and_fast d_and(rise_delay=1p fall_delay=1p)
.model dac_inj dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)

*------------------------------------------------------------------------------
* ring: four behavioural delay stages, last one crossed
*------------------------------------------------------------------------------
.subckt bstage in out vctrl
b1 0 out i = {g0}*(1+{kv}*(v(vctrl)-0.9))*(-{aring}*tanh(v(in)/{vlin}) - v(out))
c1 out 0 {cnode}
.ends
bneg x0 0 v = -v(x4)
xs1 x0 x1 vctrl bstage
xs2 x1 x2 vctrl bstage
xs3 x2 x3 vctrl bstage
xs4 x3 x4 vctrl bstage

* injection switch across stage 1
binj 0 x1 i = -{gswitch}*v(x1)*v(inj)/{vdd}

* output buffers on stages 2 and 4
bclk0   clk0   0 v = {vdd}/2*(1+tanh(v(x2)/0.02))
bclk90  clk90  0 v = {vdd}/2*(1+tanh(v(x4)/0.02))
bclk180 clk180 0 v = {vdd}/2*(1-tanh(v(x2)/0.02))
bclk270 clk270 0 v = {vdd}/2*(1-tanh(v(x4)/0.02))
cl0   clk0   0 50f
cl90  clk90  0 50f
cl180 clk180 0 50f
cl270 clk270 0 50f

*------------------------------------------------------------------------------
* divide by 8 from clk0
*------------------------------------------------------------------------------
adiv_in [clk0] [dclk] adc_clk
apull one pullup
aff1 one dclk null null q1 nq1 tff
aff2 one q1 null null q2 nq2 tff
aff3 one q2 null null q3 nq3 tff
adiv_out [q3] [div8] dac_div
.model adc_clk adc_bridge(in_low=0.89 in_high=0.91 rise_delay=1p fall_delay=1p)
.model tff d_tff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model pullup d_pullup(load=0)
.model dac_div dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)

*------------------------------------------------------------------------------
* Gilbert phase detector with its 1/16 null offset and 15 MHz ripple pole
*------------------------------------------------------------------------------
bgil pdraw_out 0 v = -{vfs}*(tanh((v(pdref)-0.9)/0.05)*tanh((v(div8)-0.9)/0.05) + {offset})
rrip pdraw_out pd 10k
crip pd 0 {1/(2*3.14159265*15e6*10k)}

*------------------------------------------------------------------------------
* loop amplifier with DC feedback about vref, lag-lead filter
*------------------------------------------------------------------------------
bamp amp_int 0 v = {vref} + {kamp}*v(pd)
ramp amp_int amp {rout}
r1 amp vctrl 475k
r2 vctrl xcap 25k
c1 xcap 0 20p

*------------------------------------------------------------------------------
* preset near equilibrium with a phase error
*------------------------------------------------------------------------------
.ic v(vctrl)={vpreset} v(xcap)={vpreset} v(x1)=0.3 v(x2)=0.1
vvdd vdd 0 {vdd}

.tran 6.25p 3u 0 6.25p
.control
run
set filetype=binary
write loop_behavioural.raw v(refclk) v(clk0) v(clk90) v(clk180) v(clk270) v(div8) v(pdref) v(vctrl) v(pd) v(inj)
.endc
.end
