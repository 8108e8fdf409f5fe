Edge-by-edge loop model
=======================

The model advances the locked loop one reference cycle at a time. It is
fitted at each corner to block simulations of the schematic, and the model
bench (``make model CORNER=tt``, bench/model_fit.py) prints the loop figures,
the predicted equilibrium and the jitter that it implies. The loop, step and
ripple decks take their presets from it.

1 State and cycle
-----------------

The state of the model is given in the following table.

=========  ==========================================================  ======
Symbol     Meaning                                                     Unit
=========  ==========================================================  ======
psi        ring phase at the reference edge, less N per cycle so far   T0
vctrl      control voltage, on C3                                      V
x          R2-C node of the filter                                     V
code       vref code of the centring DAC                               LSB
=========  ==========================================================  ======

psi is the phase of the ring when the pulse arrives, counted from the
preceding s2p - s2n rising crossing, so a positive advance of the ring (its
edges earlier) raises psi. The divider state is the integer part of psi taken
modulo N, and the 16 lock points of a reference period lie half a ring period
apart. One reference cycle k runs as follows:

1. The pulse kicks the ring by g(psi) / T0, where g is the measured advance in
   seconds, periodic in half a ring period.
2. The detector sees the ring at mid-cycle, psi + g / T0 + w / 2, where
   w = f(vctrl) T_ref - N is the walk of the ring over the cycle.
3. div8 lags its null by theta = 2 pi (psi_null - psi_mid) / N, wrapped to
   one reference period, and the Gilbert cell gives the cycle average
   v_d(theta) from its measured characteristic.
4. The amplifier gives u = vref + A (v_d + v_os), clipped to its output range.
5. The filter advances by the exact solution of its two RC states over one
   reference period with u constant, which also gives the mean of vctrl.
6. The ring advances, psi += g / T0 + f(mean vctrl) T_ref - N, with
   f = f_t + K_VCO (vctrl - vctrl_t) + K_VDD (vdd - vdd_t).

The design places the pulse centre on the stage-1 crossing, one ring stage
(T0 / 8) before the s2p crossing, when pdref matches the injection path and
the Gilbert null sits at 95.625 degrees. The null therefore lies at

   psi_null = 7/8 - (dt + t_null) / T0

where dt is pdref's replica delay minus the path it replicates (positive when
pdref is late) and t_null is the measured null beyond 95.625 degrees, in
seconds of the reference. The model makes no assumption that psi_null meets
the stable zero of g, so any mismatch between the two shows up as a
free-running error and as deterministic jitter. With K_VCO positive, a ring
ahead of the null makes theta negative, the detector output falls and vctrl
falls, so the loop is negative feedback.

2 Closed-form figures
---------------------

The closed-form figures follow the high-gain second-order loop (M. Soyuer,
"High-Frequency Monolithic Phase-Locked Loops", chapter 2). K_PD is the slope
of the measured characteristic at its null, K_AMP the amplifier gain at the
ring's tuning point, and F(0) is 1 for the passive lag-lead.

===========  ================================================  ======
Figure       Expression                                        Unit
===========  ================================================  ======
kdc          K_PD K_AMP F(0) 2 pi K_VCO / N                    1/s
a            R2 / (R1 + R2)
bl_mhz       kdc a / 4 / 1e6                                   MHz
pull_in_pct  100 kdc sqrt(2 a) / (2 pi fref)                   %
dj_pp_ps     N eps T0, the injection sawtooth                  ps
spur_dbc     20 log10(x / (1 - x)), x = f0 DJ_pp               dBc
===========  ================================================  ======

The spur expression is exact for a phase sawtooth and reduces to
20 log10(f0 DJ_pp) for small x. The architecture's figure of -34.7 dBc for
23 ps at 800 MHz is the small-x form, and the exact value is -34.5 dBc.

3 Equilibrium
-------------

For a given vref code the equilibrium is the fixed point of the cycle with
vctrl at its DC value u. It is the root of

   g(psi) / T0 + f(u(psi)) T_ref - N = 0

with the detector at psi + g / 2T0, since the walk cancels the kick at a fixed
point. The root taken is the one nearest psi_null where the left side falls
through zero with a slope between -2 and 0. Without injection the same equation without g gives the tracking
point. The centring loop starts at the middle code and steps vref by one code
toward vctrl until ctrl_up changes sign, first without injection (TRACK) and
then with it (LOCKED). The free-running error at the final point is
eps = f(vctrl) / (N fref) - 1, and the deterministic jitter and spur follow
from it.

4 Capture and phase step
------------------------

A capture starts from a filter precharged to the middle vref code, with the
ring running 1.9% away from 8 fref there (the worst band-search residual) in
both directions and a seeded random ring phase. TRACK centres vref every eight
cycles and ends when ctrl_up has changed sign and both the lock point and the
count have held for 64 cycles. Injection then runs for 2,000 cycles. A capture
that ends away from lock point 0 or away from the equilibrium is counted in
capture_slips. The phase step moves the reference by 50 ps in lock, and
step_settle_us is the time after which the phase error stays within 5% of the
step.

5 Fit
-----

bench/model_fit.py measures every block at its own corner through the header and
netlist of the command bench, since benches share no results. The
measurements are listed in the following table.

==========  ============================================================  ==========
Block       Measurement                                                   Step
==========  ============================================================  ==========
ring        band table and tuning point at 800 MHz (K_VCO, K_VDD)        6.25 ps
injection   phase response of one pulse over the ring period             6.25 ps
pdref       dt from the pdref match                                      own
gilbert     cycle average at 16 phases in one run                        25 ps
loopamp     DC sweep at three vref codes, DAC levels at nine codes       DC
loopfilt    small-signal response, fitted to R1, R2, C and C3             AC
==========  ============================================================  ==========

The Gilbert deck drives the cell from the pdref cell (reference through
50 ohm and two inverters) and from the div8 netlist (divider clock through
50 ohm and two inverters), with the real bias cell, the DAC, the amplifier
and the filter as its load. div8 moves 22.5 degrees later every three cycles,
because one divider clock cycle per hold is stretched by Tref / 16. The load is
an RC of about 10 ns, so the steady output of a cycle is its mean plus tau
times its change over the cycle. tau is fitted so that the last two cycles of
every hold agree. pdref's duty servo starts from vservo = 0.5 V with its
averages at mid-supply, and the worst duty during the sweep is printed as
pdref_duty_error_pct.

The Gilbert deck contains no ring, so it runs at a 25 ps step instead of the
loop step. At tt the null and slope at 25 ps (95.79 degrees, 0.2966 V/rad)
agreed with a run at 6.25 ps (95.76 degrees, 0.2967 V/rad), which cost
193 s of CPU time against 50 s.

The filter is fitted on the transfer to vctrl and the input admittance from
1 kHz to 1 GHz, with a parasitic capacitance on the driven end that only the
admittance sees. The amplifier's input is driven through two res_high_po of
the Gilbert load value at the Gilbert output common mode measured in the
Gilbert deck.

6 Results
---------

Every figure below is from the model fitted to schematic simulations at the
corner named.

7 Design failures
-----------------

The pdref servo rang through the first Gilbert sweep
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first Gilbert deck at tt started only vservo from a preset, and the
duty of pdref swung from 42.5% to 50.9% during the 0.58 us sweep, because
avgp and avgn started at the rails of the operating point. The averages now
start at mid-supply, and the duty stays within 0.2% of 50% for the whole
sweep.

The filter fit ignored the input parasitic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first filter fit at tt had a relative error of 1.0 and put R2 at
94 kohm, because the admittance at the input rises to 1 mS at 1 GHz through
the resistor parasitic on the driven end. That capacitance is now a fifth
fitted value, and the fit error is 3e-4 with R2 at 25.0 kohm.
