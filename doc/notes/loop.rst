Closed-loop design notes
========================

The loop was first closed on behavioural blocks (bench/loop_behavioural.spice,
run by ``make loop-behavioural``) and then on transistors (bench/loop.py). The
entries below are the failures met on the way, each with its cause and fix.

Transmission-line delays stalled the behavioural deck
-----------------------------------------------------

The first behavioural deck made the pulse and the pdref delay with lossless
transmission lines. ngspice stalled near 0.9 ns with the time step stuck at
its floor. The delays are now XSPICE digital buffers with their delays set
explicitly, and the 3 us run takes under a minute.

The reference comparator chattered at start
-------------------------------------------

An AC-coupled comparator biased exactly at its threshold toggled during the
first nanosecond, and the extra reference edges corrupted every edge count
that followed. The behavioural reference buffer is now DC coupled, because the
coupling is the transistor refbuf's business, not the loop's.

A short across stage 1 advances the behavioural ring at every phase
-------------------------------------------------------------------

With the behavioural ring free-running at 8 fref, the phase stayed adrift
whatever the injection strength. A phase-response run (one pulse at eight
phases of the ring) showed that shorting stage 1 advances the ring by 10 to
180 ps at every phase, so the injection can only hold a ring that runs slow.
The lock point is where the advance per pulse equals the ring's lag per
reference cycle, and its least advance sets a floor on the sawtooth. The
behavioural deck now runs the free ring 0.2% slow (vref 0.8886 V) and places
pdref so that the detector null falls on that lock point.

The divider came up in the wrong state
--------------------------------------

A divider state is one of eight clk0 edges, 45 degrees apart at the detector.
Started at random, the detector saw div8 at 320 degrees, drove vctrl down and
pulled the ring out of injection lock, which then slipped one state at a time
towards the null. The loop run now reads the detector phase in a short run
with the tracking loop held, and delays the reference by whole ring periods so
that div8 starts at the state nearest the null.

The reference path drifted for hundreds of nanoseconds
------------------------------------------------------

In the first transistor loop runs pdref's high time moved from 4.9 to 5.3 ns
over the first 150 ns, so the detector null moved by 150 ps while the loop
settled. refbuf's AC coupling (200 kohm and 0.8 pF) and pdref's averaging
nodes started from their DC state with the reference at rest, and the duty
servo took about 1 us to recover. The loop run now settles the reference path
alone for 2.5 us and starts the core from its node voltages, taken at the
phase of the reference at which the loop run starts. pdref's high time then
reads 5.015 ns from the first cycle.

The ring in the core did not run at the ring bench's frequency
--------------------------------------------------------------

With vref set to the vctrl that the ring bench gives for 800 MHz, the ring in
the core ran 1 to 2% away from 8 fref, beyond what the injection can hold, and
recentring vref from the measured frequency with the tracking loop held did
not converge, because vctrl follows a code step through the 20 pF precharge
in about 100 ns. The loop run now starts as the sequencer does: tracking with
the injection off until div8 sits at the detector null and vref is centred on
vctrl, then injection.

Bypass moved the edges
----------------------

With ``.options klu bypass=1`` a 40 ns stretch of the loop ran 2.3 times
faster, but clk0 drifted 320 ps from the run without options. With ``klu``
alone the edges were identical to the default solver and the speed-up the
same, so the loop decks use ``klu`` only.

The detector null sat 312 ps before the injection lock point
------------------------------------------------------------

The first loop run that reached injection lock (tt, after tracking) held div8
at 107.5 degrees behind pdref against a detector null of 96.25 degrees, so the
tracking loop pulled against the injection with 165 mV at the amplifier. The
replica delay of pdref had been set to 457 ps from the plan's estimate, while
the pulse centre, the ring's lock point, the output buffer and the divider
add up to about 770 ps. Ctrep in pdref was enlarged from 3.45 to 5.7 um,
which moved the replica delay from 474 to 767 ps in the reference-path run at
tt (2.5 us, 100 MHz).

pdref holds high for about 1 us after power-up
----------------------------------------------

Started from its operating point, pdref stayed high for the first 0.94 us at
tt while its duty servo came down from 0.74 V, and an 0.8 us run showed no
pdref edge at all. The loop run's reference-path run lasts 2.5 us, so it
covers this. The start-up sequence spends 0.64 us in BIAS before the first
count, so the servo start must be made faster before the sequencer relies on
pdref; this is listed with the logic.

Presets found at 50 steps a cycle did not hold at 200
-----------------------------------------------------

The settling links at 25 ps steps converged at tt with div8 at 96.6 degrees,
a residual of 1.5 mV and clk0 503 ps after each reference edge. The measured
run, started from exactly that state at 6.25 ps steps, moved within 180 ns to
clk0 at about 1140 ps and div8 at 74 degrees, and vctrl then drifted by 23 mV
across the window (bench/loop.py at tt, outside CI). The ring's phase per
cycle and so the injection lock point depend on the time step, so the
injection links must run at the window's step. The loop bench now runs every
transistor deck at 6.25 ps, and its presets come from the fitted model.

The ring runs about 1% slower in the core than on its bench
-----------------------------------------------------------

At tt, band 13 and vctrl 0.842 V, the ring in the whole core ran 1.1% slower
with the filter held and injection off than the model fitted to the ring
bench predicts (bench/loop.py, run ``ring``). On the ring bench the same point
agrees with the model within 0.01%. The cause has not been isolated; the ring
bench feeds nbias from an ideal 80 uA and loads only the buffer outputs of
stages 2 and 4. The loop bench therefore measures the ring in the core,
free-running at the model's preset, and shifts the model's ring by the error
it reads before any preset is taken from it.

pdref did not toggle in the reference run
-----------------------------------------

With the replica built from copies, pdref's servo needs about 1.5 us, and the
2 us reference run still ended with pdref high, so the capture run found no
pdref edge. The reference run now starts the servo from the level that the
model fit settled (pdref_match), runs 1.2 us, and fails if pdref does not
toggle at its end.

The detector output of the capture belonged to another divider state
-------------------------------------------------------------------

The first runs from the corrected preset took the Gilbert outputs from the
capture run, where div8 sat 135 degrees from its placed state. The amplifier
then swung by 0.2 V over eight cycles and the first cycles showed 0.08% of
free-running error against the 0.05% allowed. The preset now sets the
detector's differential output to the model's cycle average at the planned
lag, and leaves the amplifier and the DAC to the initial operating point.
The start error fell to 0.006% (run ``final`` at tt).

The free-running error read from the ring period between pulses was biased
---------------------------------------------------------------------------

The ring's period between two pulses, fitted over the edges after the first,
read -0.6% at a point where the phase at the pulse showed a correction of
+0.2%, because the ring's local bias is still recovering from the pulse for
about 10 ns. The loop bench now reads the free-running error from the phase
map, eps = (psi(k+1) - psi(k) - g(psi(k)) / T0) / 8, with g the phase
response measured by the model fit, which also holds while a phase error is
being pulled in.
