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
ring        band table and tuning point at 800 MHz (K_VCO, K_VDD)         6.25 ps
injection   phase response of one pulse over the ring period              6.25 ps
pdref       dt from the pdref match                                       own
gilbert     cycle average at 16 phases in one run                         25 ps
loopamp     DC sweep at three vref codes, DAC levels at 76 of 256 codes   DC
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

Note that the servo is still moving during the sweep, and only the duty at
the holds next to the null matters. In the final runs, read from the Gilbert
deck's waveforms, pdref's duty there was
50.01 to 50.09% at tt, 50.23% at ss and 50.47 to 50.57% at ff, against 50.02,
50.08 and 50.03% settled in the pdref match. The measured null is therefore
about 8 ps late at ss and 25 ps late at ff against a settled pdref, and the
model's null at those corners carries that error. The results below are not
corrected for it.

The Gilbert deck contains no ring, so it runs at a 25 ps step instead of the
loop step. At tt the null and slope at 25 ps (95.79 degrees, 0.2966 V/rad)
agreed with a run at 6.25 ps (95.76 degrees, 0.2967 V/rad), which cost
193 s of CPU time against 50 s.

The filter is fitted on the transfer to vctrl and the input admittance from
1 kHz to 1 GHz, with a parasitic capacitance on the driven end that only the
admittance sees. The amplifier's input is driven through two res_high_po of
the Gilbert load value at the Gilbert output common mode measured in the
Gilbert deck.

The DAC has 8 bits, and the fit writes one level for each of its 256 codes.
An operating point of the amplifier deck costs 30 to 90 ms, so the deck reads
the 64 coarse codes and the three fine codes above coarse codes 0, 21, 42 and
63, which adds 3 to 5 s to the deck. Elsewhere a fine code lies above its
coarse code by the offset of the same fine code, interpolated linearly in the
coarse code. Against a deck that read all 256 codes this was within 45 uV, a
sixtieth of a fine step, at tt, ss and ff.

6 Results
---------

The final figures below are from the model fitted to schematic simulations,
run with ``make model CORNER=tt`` (and ss, ff) on the final blocks: the
filter's R2 shortened to 18.6 kohm (a = 0.037), pdref's copies following the
pulse generator's width and its pad load copies at W=6.5, the band picked by
the sequencer's binary search and 24 phase-response pulses. The rows
noise_bandwidth (0.7 to 1.4 MHz) and pull_in (3% or more) are judged on
bl_mhz and pull_in_pct, and both are met at every corner.

The commit of the run in the following table was not recorded.

======================  ============  ============  ============
Figure                  tt            ss            ff
======================  ============  ============  ============
K_VCO (MHz/V)           173.8         148.5         191.0
K_PD (V/rad)            0.2969        0.2935        0.3100
Gilbert null (deg)      95.04         95.10         96.17
R1, R2 (kohm)           485.8, 18.7   582.5, 22.4   405.4, 15.6
a                       0.0371        0.0370        0.0371
K_DC (1/s)              1.149e+08     9.696e+07     1.317e+08
bl_mhz                  1.065         0.898         1.221
pull_in_pct             4.98          4.20          5.71
pdref dt (ps)           21.4          36.6          15.8
Hold slow, fast (%)     0.41, 0.79    0.46, 0.50    0.42, 1.10
beta                    0.420         0.430         0.351
Stable zero, null (T0)  0.360, 0.871  0.380, 0.857  0.353, 0.850
Band, vref code         13, 29        8, 32         21, 30
Free-running error (%)  0.171         -0.137        0.010
dj_pp_ps                17.1          13.7          1.0
spur_dbc                -37.2         -39.1         -61.7
TRACK from 1.9% (us)    5.93          10.76         3.83
Fit CPU (s)             991           680           798
======================  ============  ============  ============

The fit was later shortened (Bench run times, section "Model fit within
300 s"), and it now gives the figures of the following table. The phase
response measures the peak, which the 24-pulse sweep missed, and the Gilbert
deck starts from pdref's settled servo state, which moved the null and with
it the predicted equilibrium.

The commit of the run in the following table was not recorded.

======================  ============  ============  ============
Figure                  tt            ss            ff
======================  ============  ============  ============
K_VCO (MHz/V)           173.9         148.5         191.0
K_PD (V/rad)            0.2975        0.2933        0.3094
Gilbert null (deg)      95.06         95.04         95.83
K_DC (1/s)              1.152e+08     9.692e+07     1.314e+08
bl_mhz                  1.067         0.898         1.219
pull_in_pct             4.99          4.20          5.70
pdref dt (ps)           21.4          36.6          15.8
Hold slow, fast (%)     0.51, 0.78    0.47, 0.50    0.45, 1.10
beta                    0.429         0.393         0.354
Stable zero, null (T0)  0.360, 0.870  0.380, 0.859  0.353, 0.858
Band, vref code         13, 29        8, 32         21, 30
Free-running error (%)  0.163         -0.125        0.039
dj_pp_ps                16.3          12.5          3.9
spur_dbc                -37.6         -39.9         -50.0
TRACK from 1.9% (us)    5.90          9.52          3.63
Fit CPU (s)             283           257           329
======================  ============  ============  ============

The null now falls 13 ps after the stable zero of g at tt, 28 ps before it at
ss and 3 ps before it at ff, and the predicted deterministic jitter meets the
specification's 25 ps at every corner. The transistor loop run at tt
(``make loop CORNER=tt``, schematic) measured 15.2 ps of DJ and -37.8 dBc
against the model's 16.1 ps. With the pad load copies at W=4.85 the same runs
had given dt of -7.5, 1.4 and -7.4 ps, the null at 0.896, 0.886 and 0.868 T0,
and 43.0, 2.7 and 19.2 ps of DJ (-29.0, -53.2 and -36.1 dBc).

The DJ does not follow the null offset smoothly. Each point of the table is
the end of the centring loop, which stops on a whole vref code, so the
free-running error jumps by 0.06 to 0.13% where the final code changes. The
models fitted at W=4.85 were evaluated with dt alone moved in 1 ps steps,
in a one-off script outside the benches that is not part of the repository.
Such a jump lies about 7 ps above the final trim at tt (DJ from 15.9 to
5.9 ps) and about 4 ps above it at ss (14.4 to 20.4 ps), so the width was
chosen below both rather than on the zero at tt.

With a = 0.037 the loop's slow mode is slower, and TRACK from a 1.9%
residual takes 10.8 us at ss against the 6 us of the plan's start-up budget.
The cold start row waits on the logic and will carry this.

The first run of the model bench, on the blocks as first merged (a = 0.05,
pdref not yet following the pulse generator's width), gave the figures of
the following table.

The commit of the run in the following table was not recorded.

========================  =========  =========  =========
Figure                    tt         ss         ff       
========================  =========  =========  =========
K_VCO (MHz/V)             176.6      148.5      195.5    
K_PD (V/rad)              0.2973     0.2931     0.3098   
K_AMP                     2.832      2.833      2.831    
Gilbert null (deg)        94.96      95.08      96.24    
R1 (kohm)                 479.3      574.7      400.0    
R2 (kohm)                 25.01      29.97      20.88    
C (pF)                    20.01      22.49      17.68    
C3 (pF)                   0.565      0.650      0.484    
a                         0.0496     0.0496     0.0496   
K_DC (1/s)                1.168e+08  9.687e+07  1.347e+08
bl_mhz                    1.448      1.200      1.671    
pull_in_pct               5.85       4.85       6.75     
pdref dt (ps)             -31.3      -29.9      -24.4    
Hold, slow (%)            0.649      0.593      0.571    
Hold, fast (%)            0.732      0.432      1.030    
beta                      0.532      0.463      0.562    
Stable zero (T0)          0.372      0.391      0.366    
Null (T0)                 0.915      0.911      0.881    
Band                      14         8          22       
vref code                 38         34         36       
vctrl (V)                 0.9681     0.8772     0.9928   
R2-C node (V)             0.9681     0.8772     0.9928   
Ring phase (T0)           0.942      0.923      0.900    
Lock point                0          0          0        
Divider state             0          0          0        
Free-running error (%)    0.496      0.185      0.253    
dj_pp_ps                  49.6       18.5       25.3     
spur_dbc                  -27.7      -36.5      -33.7    
TRACK from 1.9% (us)      3.34       5.33       2.33     
Capture slips             0          0          0        
50 ps step, 5% (us)       0.04       0.05       0.03     
pdref duty error (%)      1.18       0.24       2.29     
Fit CPU (s)               968        900        1435     
========================  =========  =========  =========

A rerun at tt after the last merge, with the reworked phase response, gave
the same loop figures (bl_mhz 1.448, pull_in_pct 5.85) and a stable zero at
0.361 T0 with beta 0.475, a hold range of 0.416% slow and 0.754% fast, and a
predicted sawtooth of 55.2 ps (-26.7 dBc) from a 0.55% fast ring, in 980 s
of CPU time.

The equilibrium columns are the model's prediction of the lock at 800 MHz.
The ring phase is where the pulse sits on g, in T0 after the s2p crossing,
and the null is psi_null taken modulo one ring period.

At tt the null falls 0.043 T0 (53 ps) after the stable zero of g. pdref is
31 ps early against the injection path (dt = -31.3 ps), and the Gilbert null
with its real pdref and div8 drive lies at 94.96 degrees, 18 ps before its
design value, so the two errors add. The pulse must then hold a ring that runs
0.50% fast, which is a sawtooth of 49.6 ps and a spur of -27.7 dBc, against
the 25 ps and -32 dBc of the specification. The Gilbert testbench, whose
inverter drive gives a null of 96.25 degrees, does not show this.

bl_mhz misses its limit at tt (1.448 MHz) and ff (1.671 MHz), because K_VCO
at the 800 MHz point is 176.6 and 195.5 MHz/V, above the 120 to 170 MHz/V of
the plan. pull_in_pct meets its row at every corner. At ff the null lies
0.015 T0 (19 ps) after the zero, and the pulse holds a ring that runs 0.25%
fast (25.3 ps, -33.7 dBc).

The fit costs 900 to 1,435 s of CPU time a corner against the 5 minutes of
the plan. The band table (335 to 738 s) and the phase response (258 to 341 s)
take most of it, and the Gilbert, amplifier and filter decks take 93 to 118 s.
The worst pdref duty error during the Gilbert sweep is 2.3% at ff, so the
servo had not fully settled in every hold of that run.

7 Phase step against the transistors
------------------------------------

The reference step compares the fitted model with the transistor core on
a step of the reference phase in lock. It first ran as a step bench of its
own and now rides at the end of the loop bench's measured deck (Design
review, R29), so that the lock-in is made once. The step bench's runs are
described below. It fits the model and brings the core into lock
with the loop bench's own runs (reference path, free ring in the core,
capture and divider placement, ten-cycle check and correction). It then runs
one deck from the corrected preset at the 6.25 ps step. The reference of that
deck is a piecewise-linear source that repeats the loop bench's pulse source
for 11.5 reference cycles and moves every later edge 60 ps earlier, so the
step is part of the source from the start of the run. The deck runs on for
32 reference cycles after the step.

The step of 60 ps stands above the 40 ps sawtooth at tt. Taken earlier, it
lowers the retard asked of the first pulse by 22 to 35 ps, which keeps the
pulse inside its hold range at every corner.

The response is read at every pulse as the delay of the ring against the
undisturbed reference. That delay is the step moved into the pulse less the
change of psi, in seconds. It is zero until the first moved pulse kicks the
ring and reaches the step once the loop has followed. The baseline of psi is
the mean of the six pulses before the step. vctrl is compared by its mean
over each cycle from one pulse to the next, which removes the ripple, less
the mean of the five cycles before the step. The model runs the same step from
the corrected equilibrium, which is also the preset of the deck. The bench
prints the figures of the following table.

======================  ========================================================
Figure                  Meaning
======================  ========================================================
model_err_pct           largest difference of the two ring delays over the 32
                        cycles, in % of the step (row model_agreement)
vctrl_err_pct           largest difference of the two vctrl changes over the
                        32 cycles, in % of the largest change in the
                        transistors
vctrl_swing_mv          largest vctrl change in the transistors
vctrl_swing_model_mv    largest vctrl change in the model
vctrl_drift_uv          slope of the vctrl change over the last ten cycles in
                        the transistors, per cycle
vctrl_drift_model_uv    the same slope in the model
amp_above_vctrl_mv      mean of amp_out less vctrl over the last ten cycles
pre_step_delay_ps       largest departure of the ring delay from its baseline
                        before the step
pre_step_vctrl_mv       largest departure of vctrl from its baseline before
                        the step
start_error_pct         start error as in the loop run, cycles 2 to 8
======================  ========================================================

The results are given in the following table, from ``make step`` at each
corner (schematic against the model fitted at the same corner). Other runs
shared the machine, so the CPU times are high. doc/plots/step.png shows the
two responses at tt.

The commit of the run in the following table was not recorded.

======================  ==========  ==========  ==========
Figure                  tt          ss          ff
======================  ==========  ==========  ==========
model_err_pct           1.94        2.24        7.07
vctrl_err_pct           96.2        96.1        96.7
vctrl_swing_mv          0.455       0.736       1.448
vctrl_swing_model_mv    0.263       0.401       0.544
vctrl_drift_uv          12.0        11.6        33.9
vctrl_drift_model_uv    -0.04       -0.05       -0.16
amp_above_vctrl_mv      9.47        16.4        24.5
pre_step_delay_ps       0.22        0.16        0.54
pre_step_vctrl_mv       0.050       0.207       0.302
start_error_pct         0.003       0.011       0.009
Step deck CPU (s)       764         370         743
Bench CPU (s)           2075        1670        2050
======================  ==========  ==========  ==========

The ring delay follows the model to within 1.2 ps at tt, 1.4 ps at ss and
4.2 ps at ff, so the row model_agreement (20% or less) is met at every
corner. The first moved pulse takes back 59% of the step at tt and 37 to 38%
at ss, in the model and in the transistors. At ff it takes back 41% in the
transistors and 36% in the model. At tt and ff the largest difference builds
up over the last 20 cycles, while vctrl drifts.

The step moves vctrl by less than 1 mV. In the model the change is largest
in the first cycle after the step, and in the transistors it grows for four
to eight cycles. The model holds no pole between the Gilbert cell and the
filter, while the transistors have the Gilbert load (about 10 ns) and the
amplifier there, which agrees with the delay seen. After the step vctrl keeps rising in the
transistors by 12 to 34 uV a cycle, with amp_out 9 to 25 mV above vctrl.
This is the FTL's slow mode, still settling from the model's equilibrium
towards the transistors' own. The model starts at its own equilibrium and
shows no drift, so the drift of vctrl over the last ten cycles is the
comparison of the slow mode. At tt, 9.5 mV at the amplifier output is
3.3 mV at its input, or about 18 ps of detector null. The drift, not the
step, sets vctrl_err_pct near 100%. A run of 32 cycles cannot separate the
two.

8 Planted fault
---------------

The noise_bandwidth row is tested by a planted fault, tests/faults/loopfilt_swap.patch,
which is applied to a copy of the project and never to the design. It
exchanges the lengths of R1 and R2 in the loop filter, so the series arm
becomes 18.7 kohm and the R2-C arm 486 kohm. The model bench on a patched
copy (``make model CORNER=tt``, model fitted to the schematic) ran to its
end and gave the figures in the following table, next to the design at tt.

The commit of the run in the following table was not recorded.

======================  ============  ============
Figure                  Design        Patched copy
======================  ============  ============
R1, R2 (kohm)           485.8, 18.7   18.7, 485.8
a                       0.0371        0.963
K_DC (1/s)              1.150e+08     1.150e+08
bl_mhz                  1.066         27.68
pull_in_pct             4.98          25.40
TRACK from 1.9% (us)    5.91          0.74
Fit CPU (s)             812           834
======================  ============  ============

The filter fit finds the exchanged values with a fit error of 6e-4, and
bl_mhz lies far above the row's 1.4 MHz. The pull_in row still passes,
because it only sets a lower bound. The same patched copy at ss
(``make model CORNER=ss``) gave R1 and R2 of 22.4 and 582.5 kohm, a = 0.963
and bl_mhz 23.33, in 886 s of CPU time. The fault was not run at ff.

9 Parameter files and the plant
-------------------------------

The model bench writes the fitted loop to loop_params.json in its run folder
as soon as the fit ends, with model/params.py. The file holds every table and
value of the detector, amplifier, filter, ring and phase response, the DAC
levels, the loop's scalars, and the measured mid-window frequency of every
code that the band search ran, together with codes 0 and 63. Reading it back
gives the same loop, bit for bit. A missing file, incomplete JSON, a missing
key or a table of the wrong length is an error. A file's "generator" field
names the bench and the corner that wrote it, and no bench reads another's. The two end codes are the first deck of the band search, and a fit
at a second rate takes them from the first.

model/plant.py presents the analog core to the logic's co-simulation one
reference cycle at a time. TRACK runs the fitted loop without the pulse, and
INJECT and LOCKED run it with the pulse. In BIAS and SEARCH the ring runs
free at the precharged vctrl. The rest of the core is modelled as follows.

=================  =========================================================
Part               Model
=================  =========================================================
Bands              fitted ring scaled in frequency, K_VCO and supply gain by
                   the band's mid-window frequency over the fitted band's,
                   interpolated in period between measured codes
Precharge          vctrl and the R2-C node settle to vref with 75 ns while
                   ftl_hold and bias_en are high
Bias               ring stopped until 110 ns after bias_en
Comparators        ctrl_up above vref plus the comparator offset, ctrl_lo
                   below v_lo, ctrl_hi above v_hi
Other rates        the same fit with fref changed and the phase response
                   scaled with the ring period
=================  =========================================================

Within a cycle the ring phase takes the pulse's kick at the reference edge
and then rises linearly, and the div4 toggles are read from it. With u the
ring phase less psi_null in half ring periods, the lock points lie at integer
u and the divider advances at u = 0.5 + 2k, so div2, div4 and div8 are the
bits of floor((u + 1.5) / 2) modulo 8. pol3 is low for u between 0.5 and 1.5
modulo 2. In that polarity the code {div8, div4, div2, pol3} equals the lock
point plus one, modulo 16, and a slip of half a ring period moves it by
exactly one. Every tap edge is then a quarter of a ring period from the
sample in lock.

10 Design failures
------------------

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
