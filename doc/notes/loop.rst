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

The ring runs slower in the core than on its bench
--------------------------------------------------

At tt, band 13 and vctrl 0.842 V, the ring in the whole core ran 1.1% slower
with the filter held and injection off than the model fitted to the ring
bench predicts (bench/loop.py, run ``ring``). On the ring bench the same point
agrees with the model within 0.01%. The ring bench then fed the ring's tails
from an ideal 80 uA, and it loads only the buffer outputs of stages 2 and 4.
With the tails on the bias cell's nring in both, the core's ring reads
-1.44, -0.39 and -0.86% from the model at tt, ss and ff (``make bench
BLOCK=loop`` on commit 7a1bd63, ring_eps_pct), so the rest of the cause is
not isolated. The loop bench therefore measures the ring in the core,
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
--------------------------------------------------------------------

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

The loop bench ran close to its time limit at 62.5 MHz
------------------------------------------------------

The first loop run at ss that carried the 62.5 MHz check fitted the 500 MHz
band in full (band search, ring tuning, a 24-pulse phase response, pdref and
the Gilbert characteristic at 62.5 MHz) and took 3371 s of CPU against the
60 minutes of the signoff bench (bench/loop.py at ss, driven from stored
fits, outside CI). The fit at 62.5 MHz alone took 916 s, of which the phase
response took 461 s and the Gilbert sweep 153 s. The Gilbert null at
62.5 MHz lay at 95.24 degrees against 95.10 degrees at 100 MHz, with K_PD
0.291 against 0.293 V/rad. The 62.5 MHz fit now takes the Gilbert
characteristic from the 100 MHz fit, together with the amplifier, the DAC
and the filter, and its phase response sweeps 16 pulses, of which 10 must
fall on distinct phases. The whole bench then took 2587, 3071 and 2972 s
of CPU at tt, ss and ff.

62.5 MHz lock check
-------------------

The check puts the model's lock on the core at a 62.5 MHz reference exactly
as the 100 MHz run does, up to and including the ten-cycle check. The model
is fitted at the band that the sequencer's search picks for 500 MHz, with
pdref matched at 62.5 MHz. The reference-path run lasts a whole number of
reference cycles (1.28 us), the free-running ring run lasts 50 ns and is
read over its last 20 ns, as at 100 MHz, and the capture and the check last
6 and 10 reference cycles. Its figures carry the prefix ``lock500_``, and the
bench exits non-zero when any of its runs or readings fails.

The check is the lock500 bench (``bench/loop.py --low``, ``make lock500
CORNER=...``). It fits the model at 100 MHz first, because the 62.5 MHz fit
takes the Gilbert characteristic, the amplifier and the filter from it. No
row of the specification reads its figures, so signoff runs it only when
asked. It left the loop bench, where it cost about a third of the CPU time,
to keep CI within its time.

==========================  ==================================================
Figure                      Rule
==========================  ==================================================
lock500_count_ok            1 when every whole reference cycle of the check
                            holds 8 clk0 rising edges and one div8 rising
                            edge, and no div8 edge moves a quarter ring period
                            or more from the first
lock500_eps_pct             free-running error read from the correction per
                            pulse (cycles 2 to 8), as in the 100 MHz check
lock500_preset_eps_pct      the model's error at the preset, after the ring
                            correction
lock500_sign_ok             1 when lock500_eps_pct has the sign of
                            lock500_preset_eps_pct
==========================  ==================================================

Note that the preset's error is small wherever the FTL null sits near the
injection's stable zero, so the sign check is then decided by a few
hundredths of a percent.

Results at tt, ss and ff
------------------------

The loop run's figures at tt, ss and ff are those of the datasheet (section
5, Bench figures), written from the recorded CI run (commit bef6689,
schematic). In that run tt and ss lock with a first edge of 1.69 and
-2.58 ps, and ff reads not locked because its preset is not confirmed (the
lock row of the pending list). The ring in the core runs slow against the
model at every corner (ring_eps_pct -1.44, -0.39 and -0.86%), and the loop
bench corrects the model from that run.

The 62.5 MHz check read the wrong sign at ss
--------------------------------------------

At ss the model put the preset's error at +0.009% and the check read
-0.263% from the correction per pulse. At ff the preset's error was -0.003%,
so its sign was right by a margin far below the reading's own offset. At
both rates the check reads below the ring-corrected preset, at ss by 0.22%
at 100 MHz and 0.27% at 62.5 MHz, at tt by 0.24% and 0.22% and at ff by
0.08% and 0.06%. The free-running run reads the ring with the filter held
and no pulse, and the cause of the difference has not been isolated. The
100 MHz run removes this offset with the check's own reading before its
measured run, and the 62.5 MHz check has no such step. Where the FTL null
sits near the injection's stable zero, as at ss and ff, the preset's error
lies inside that offset, so the sign test is decided by the offset rather
than by the correction. No fix has been made. With the pdref trim the
preset's errors at 62.5 MHz are -0.019, -0.145 and -0.039% at tt, ss and ff,
and the check reads -0.230, -0.386 and -0.152%, so the sign is right at every
corner, but the offset remains and stands in the pending list.

The window showed the preset, not the settled loop
--------------------------------------------------

The measured run started from the model's equilibrium, corrected once by the
ten-cycle check, and its 20-cycle window ended 0.46 us later. The tracking
loop's slow mode with injection on is about 4.4 us (2.1 us at ff), so a
preset off the transistors' own equilibrium only showed as a drift of vctrl
that no row judged. Carried on to 2.5 us at tt, the DJ grew from 15 to 19.5 ps
and was still rising (Design review, R47). The model's equilibrium sits
several millivolts off the transistors', mostly because its Gilbert deck
reads pdref's duty 1.3% off.

The fix is a set of checks between the first correction and the measured run.
Each runs 18 reference cycles from the preset, compares its free-running error
over cycles 2 to 8 with the plan's, and reads the drift of the filter
capacitor's node over its last eight cycles, once the ring's phase, the
detector and the loaded vref have settled. The node carries the slow mode
alone, so at the model's slow-mode time constant (the largest eigenvalue of
the cycle map, model/edge_model.py) its drift is the move still to come. The
presets of vctrl and the node then move by that amount, and from the second
move on the last two checks scale it by the ratio they show. Every check hands
the amplifier, DAC and detector state at its end to the next preset. The
measured run starts only once a check is within 0.02% of the plan and the DJ
change still to come is within 3 ps, or after the second check. A third check
at ff left the preset unconfirmed all the same (0.036% from its plan against
0.048% after two) and took 416 s of the 5351 s chain there, which sets the
length of CI's run (CI run of commit bef6689; doc/attempts, loop_cpu_time 5).
Where the alignment detector's readings then move the code, one more check at
the placed code starts from the matched model's presets there and moves them
by its own drift, scaled by the ratio that the checks at the model's code
showed, unless that move is larger than the model's whole change of vctrl over
the code move. Its readings, taken near the detector's null, place the code
again. Where they move it, the measured deck runs at the new code from that
check's presets, moved by the model's change between the two codes. The
measured window is judged the same way from the node's own drift, and reads
locked 0 above 3 ps.

Seven readings failed on the way.

* vctrl's drift over a ten-cycle check read 11 to 16 mV/us where the slow
  mode drifts about 1 mV/us, because vctrl also carries each pulse's kick
  and the recovery of C3, and the presets moved by 50 and then -382 mV.
* The node's drift over cycles 4 to 9 read near zero at every corner while
  the measured window drifted -0.9, -0.8 and -1.6 mV/us at tt, ss and ff
  (dj_settle_ps 8.7, 1.3 and 7.8). The loaded vref settles over about eight
  cycles from the operating point (923.7 to 934.4 mV at ss), and the
  amplifier output overshot with it. The checks now hand that state on.
* With that hand-over, the amplifier still settled over about 14 cycles,
  because the ring's lock phase moves with each preset's error and the
  detector follows it at beta a cycle. The measured run at ss read 5.9 ps of
  DJ still to come after a ten-cycle check had read 0.5 ps. The settling
  checks were lengthened to 20 cycles, and later set to 18 (below).
* With the ring's tails on nring, K_VCO at ss rose from 148 to 215 MHz/V,
  so a millivolt of vctrl still to come costs more DJ. The second check at ss
  read 1.9 ps still to come and stopped the checks at the then 3 ps, and the
  measured window read 4.1 ps (``make bench BLOCK=loop CORNER=ss`` on commit
  7a1bd63). With the checks stopped at 1.5 ps instead, the third check at
  ss read 0.09 ps and the window still read 4.04 ps (CI run of commit
  c5453db), so the stop was not the cause and went back to 3 ps; the drift
  lies in the measured window itself (doc/attempts, lock 1).
* The drift at ss came from the move of the code. The detector's readings
  moved the code from 158 to 148, and the measured deck started from the
  model's presets there, 8.3 mV below the settled vctrl at 158, where the
  window read a further -1.54 mV (4.14 ps still to come). With the code held
  at 158 the window read -0.84 mV, and with no start error -1.57 mV (``python3
  -m model.benchrun loop ss`` on commit 91737f5 and on two copies changed
  for the trial, schematic). A check at the placed code moved the
  presets by -0.67 mV, and the window read -0.90 mV, 2.41 ps still to come
  (doc/attempts, lock 2). At ff the same check, after a move of eleven
  codes, read its detector at 122 mV and a node drift of 42 mV/us, and would
  have moved the presets by 142.5 mV where the model's change over the move
  is about 15 mV; the check had left the lock it started from. A move larger
  than the model's change leaves the model's presets in place.
* The code placed from the checks at the model's code was a code low at ss.
  The turns, carried ten codes along the model, read 147.5, and the window
  at 148 sat 1.69 ps early of the detector's null with a first edge of
  -5.22 ps. A second check at 148 settled it further and moved the first
  edge to -5.49 ps (doc/attempts, first_edge 1). The readings of the check
  at the placed code put the turns at 148.6, and at 149 the window read
  0.96 ps late of the null and a first edge of -2.58 ps (first_edge 3). The
  runs were bench/loop.py on the decks of the CI run of commit f5ef049, with
  only the changed decks run again (schematic).

At ff the ten-cycle check from the capture and the check at the placed code
both start near vctrl 0.944 V with the amplifier solved from the operating
point. Both slide to a ring phase of 0.50 T0, with the detector at 122 mV,
where the settling checks sit at 0.80 to 0.84 T0. The measured deck from the
same presets, with its 50 ps start error, locks at 0.947 V. So at ff a sag
of vctrl of a few millivolts in the first cycles moves the ring off its lock
phase. Starting the check with vref at its settled level for the placed
code did not change this (the same runs).
* The amplifier output against the node, divided by (R1 + R2) C, read the
  node's drift 2.3 times low at tt (0.2 against 0.46 mV/us in the window),
  because the pulse's coupling into vctrl adds a charge of its own each
  cycle, and the run read 4.0 ps still to come. The checks now read the
  node's own drift.

Once settled, the DJ at tt is 28.8 ps and the spur -31.6 dBc, as the long run
of the design review predicted (about 27 ps), and both rows miss there.

The capture of the lock-point code
----------------------------------

Four sky130_fd_sc_hd__dfxtp_1 in the core capture div8, div4, div2 and pol3
once a reference cycle, and the code crosses into refclk through the logic's
two-flop synchroniser (Design review, R31 and R37). The loop bench reads the
least margin of every tap edge against the flops' setup and hold from the
kit's Liberty at the corner's transitions (lockcode_margin_ps).

The first capture clock came from the injection pulse through one buffer,
14 ps after the pulse centre. The co-simulation showed that the code must
also come in TRACK, while inj_en holds the pulse off and the logic waits for
the code to hold for 64 cycles, so a second pulse generator, always enabled
and loaded by a copy of the switch gate, now times the capture. That first
placement left 48 ps at tt, because the last div2 edge came 156 ps before the
capture. Moved 190 ps later with a delay cell, it left -85 ps at ss, because
div2, taken from the divider dummy on clk180, toggled inside the half ring
period between two pol3 edges. div2 now comes from the dummy on clk90, whose
edges fall outside that half period, and the capture sits about 250 ps after
the pulse centre at tt.

Correction, first edge and quadrature
-------------------------------------

The loop bench reads three figures of the alignment over its window
(model/loopcheck.py). The correction of each pulse is the pulse spacing less
eight periods of the ring, fitted to the clk0 edges from one period after the
pulse to the next pulse. The first-edge shift compares the first stage-2
crossing after a pulse (either sense) with a line fitted to the crossings
from three ring periods after the pulse before, carried on. The quadrature
compares each of the four adjacent spacings of clk0, clk90, clk180 and clk270
with a quarter of the mean clk0 period.

With ctrl_up's chopped centring in lock, the runs at tt, ss and ff read a
correction of 23.3, -6.1 and 23.3 ps, and clk270 to clk0 read +6.3, -2.0 and
+6.4 degrees while the other three spacings stayed within 1.3 degrees, so
the spacing across the pulse carries the whole correction (Design review,
R41). The first edge came 21.4, -8.8 and 22.7 ps late against the undisturbed
ring, 2.0, 2.7 and 0.6 ps earlier than the correction alone would put it,
which is the part of the kick that stage 1's local bias gives back over the
next few half periods (R42).

In lock the logic now centres on an alignment detector of that first edge.
The detector is not in the core yet, so the run presets the vref code that
the model's alignment centring reaches. The runs at tt, ss and ff then read
a correction of 11.9, 8.2 and 20.9 ps, a first edge 9.7, 5.1 and 20.2 ps late,
clk270 to clk0 at +3.2, +2.2 and +5.7 degrees, and a DJ of 11.5, 8.4 and
19.7 ps. What is left is the distance between the model's equilibrium and
the transistors', which only the detector in the core can take up.

The detector proven in the loop run
-----------------------------------

The measured deck drives the detector's chop from a source that alternates
every reference cycle, so that each reading of the core's detector carries
its own chop state. Each reading is checked against the spacing shift that
the clock edges show across the same pulse (clk270 rising to clk0 rising
across the pulse, less the same spacing about five ring periods later),
which is what the cell measures. The held capacitor difference against that
shift gives the transfer and each chop state's null by one straight line a
state with a common slope, and the decisions beyond 4 ps either side of zero
give the sign agreement. The pull-in of the 50 ps start error and the 60 ps
reference step were meant to sweep the shift through the null from both
sides. The settling checks read the same figures, and the vref code moves
once, to the code nearest the mean of the two states' turns.

The following failures were met on the way. The runs named are
``make loop CORNER=tt`` (schematic) at the commits given.

* ``.options bypass=1`` saved 19% of a check's CPU time but moved the ring's
  edges by up to 7.2 ns over ten cycles (doc/attempts, loop_cpu_time 1), so
  it is not used.
* The ten-cycle check was first started with the measured deck's 50 ps phase
  error, so that its pull-in would sweep the detector. From the ring-corrected
  preset the ring then held a spacing shift near -47 ps for the whole check,
  which left nothing on the other side of the null (commit 83c8bfe, run
  stopped after the check). The check now starts in lock, where the preset's
  own transient sweeps the detector through the null.
* The first placement moved the code from the first settling check, which
  was still 13 mV of vctrl from its settled lock, and the move was bounded to
  4 codes. The measured deck then sat 23.8 ps from the detector's null with a
  DJ change of 10.2 ps still to come, so it read not locked (commit 2f7892e).
  The code now moves after the settling checks at the model's code, by up
  to the logic's reach of 24 codes.
* With 14-cycle settling checks the drift of the filter node over the last
  eight cycles still carried the preset's faster transient, and the two
  checks put the settled vctrl 5 mV above the lock that four 20-cycle checks
  reached at the same code (commit fd92ef7 against the run at 363c97d). The
  settling checks are 18 cycles long.
* The pull-in and the step both put the spacing shift on the early side of
  the null at tt and ss, down to -38.7 ps after the step at tt. A start with
  the reference 50 ps early in place of late went down to -71.7 ps and came
  back from the same side, so the sign of the phase error does not choose the
  side (doc/attempts, align_swept 1). Only the supply ripple, which moves the
  ring's free-running frequency, gave late readings (up to +52 ps at tt). Two
  settling checks in place of three in the same runs left the preset at ff
  unconfirmed and its measured deck off the detector's lock point
  (doc/attempts, loop_cpu_time 3). Both changes were taken back.
* 20 mV of 10 MHz ripple on vdd moved the lock phase by about 250 ps over 20
  reference cycles at tt, and the ripple DJ read 535 ps with no slip (commit
  2f7892e). The likely path is vctrl, which is referred to vss while the
  ring's control device sits at vdd, so that the ripple reaches the ring at
  K_VCO, about 0.22% of frequency, near the injection's hold range. The path
  was not isolated.

The whole loop on transistors outgrew CI
----------------------------------------

The whole core costs about 30 ms of CPU a time point on the machines that
CI now runs on (3.8 Newton iterations a point, most of it device
evaluation), about 45 s a reference cycle at the loop's 6.25 ps step against
the plan's 16 s. At tt the loop bench's chain up to its measured deck (fit,
reference, ring, capture, the ten-cycle check, two settling checks and the
check at the placed code) took 4443 s of CPU and 70 minutes there, with the
89-cycle measured deck still to run (``signoff sim signoff/raiclk.toml loop
--corner tt`` on commit 5801789, schematic), so no run of .ci/run could end
inside CI's 120 minutes. The specification puts two runs in place of the
whole loop where it takes over 30 minutes a corner, and the loop bench now
runs those: the
settling run with the fitted model's ring and dividers around the transistor
loop, and transistor cycles started in lock. Tolerances, solver and
integration method were tried first on a ten-nanosecond stretch of the
core: a relative tolerance of 2e-3, looser absolute tolerances, gear
integration and a larger truncation tolerance each changed the time by 3% or
less, and the default sparse solver took 1.6 times as long as KLU.

The behavioural ring's phase is held as its departure from 8 fref, in ring
cycles, on a capacitor, and sine and cosine trackers hold the phase at the
start of each injection pulse. With 1 F capacitors and currents in cycles a
second, the matrix mixed admittances near 3e11 S with the transistors' and
Newton took 23 iterations a time point with 449 of 2403 points rejected,
then stopped with the time step too small at a divider output. Scaled to
1 pF and 1 pA a cycle a second, the same deck takes 2.9 iterations a point.

The first settling run at tt locked, but the detector's code read 2.26 ps
from its turn against 2.21 ps a code (align_turned 0, where the whole loop
on transistors had read 1). Its last transistor cycles started from the
settling core's presets, and the transistor ring there ran 0.04% faster than
the settling core's ring at the same vctrl (0.083 against 0.045%), so those
cycles were still drifting. The settling core's ring now takes the
free-running error of the ten transistor cycles at the placed code before the
settling checks run at the final code, and ten more transistor cycles follow
there in every run (bench/loop.py at tt, on the reference, ring, capture and
ten-cycle check decks of the run above; schematic).

In the first CI run of the settling run, every bench started at once, and
the three loop fits took 25 to 35 minutes where one alone takes about 10,
while their decks waited for the machine's ngspice slots behind the block
benches. The block benches had all ended 44 minutes into the run, and the
loop chains ran on alone (CI run of commit 5caed4a). The loop bench's decks
now take slots from a pool of their own and the other decks run at a
niceness of 10 (model/ngspice.py).

The CI run of commit 5caed4a read at tt and ss:

=========================== ========== ==========
Figure                      tt         ss
=========================== ========== ==========
settling run: DJ (ps)       6.57       4.00
settling run: spur (dBc)    -44.3      -48.8
settling run: dj_settle_ps  0.63       0.57
settling run: model_err_pct 2.58       2.78
transistors: first edge     1.59 ps    -2.94 ps
transistors: correction     3.97 ps    2.09 ps
transistors: quadrature     1.28 deg   -1.23 deg
final vref code             100        154
=========================== ========== ==========

align_swept and align_raw_inverts read 1 at every corner, because the pull-in
of the three transistor runs sweeps the detector through its null from both
sides. ss read locked 0 with every condition of the settling run met: the
count of its transistor cycles read 7 clock edges in the first reference
cycle, whose bound the mean clock phase put 1.2 ns before the reference edge,
ahead of the run's first clock edge. The count now starts one output period
after the fourth pulse, and read 7 whole cycles with no slip on that run's
decks at tt and ss.

At ff the ten-cycle check from the capture slid to a ring phase of 0.50 T0
with its detector at 122 mV, as in the whole loop on transistors. The
capture's lock point lies where the divider's sixteen states leave it, up to
11.25 degrees from the plan's at the detector: -4.9, +4.6 and +10.5 degrees
at tt, ss and ff. At ff the check's first pulse fell at a ring phase of
0.665 T0 against the plan's 0.88 (0.885 at tt), and near a free-running error
of zero the ring fell from there to the other lock point of its period, about
0.39 T0, where the detector's window misses the pulse. Its last readings
placed nothing, the code stayed at 127, where the transistor lock sits at a
free-running error of 0.28%, and the settling checks at the next code lost
their lock (detector 222 mV). Every transistor run at code 117 from the
capture's phase slid the same way (0.665 to 0.391 T0 in ten cycles, detector
123 mV), while one at code 127 and 0.28% was pulled up to 0.88 T0
(bench/loop.py at ff on the decks of the CI run of commit 5caed4a, the
changed ones run again, schematic).

Where the ten-cycle check leaves its lock point, the later transistor runs
now start with the reference moved by the placement's remainder (291 ps at
ff), so that the pulse's ring phase and the detector's lag start at the
plan's, and 18 transistor cycles from the settled presets at the model's
code stand in for the check: at ff they settled at 0.219% and 0.896 T0 with
the node drifting 0.16 mV/us, and their last readings placed the code at
116, ten below, as the whole loop on transistors had (bench/loop.py at ff,
the same decks). The move is not made at every corner: with it at tt, ss and
ff (the same decks), the ss and ff pull-ins no longer swept the detector
through its null (align_swept 0), and at the final code the transistor
cycles' correction and free-running error were too small to agree in sign
(ss -1.05 ps against +0.031%, ff -1.69 ps against +0.019%).

At ff the loop bench then read, in the CI run of commit 80af854
(schematic), as on the same decks before it: the settling run at code 117
locked with 0.94 ps of DJ and a spur of -61.7 dBc, and the last transistor
cycles held their lock point with a capture margin of 244 ps and
a quadrature error of -1.9 degrees. Three rows stay missed there (pending):
the transistor cycles' correction (-4.31 ps) and free-running error
(+0.0004%) do not agree in sign, so locked reads 0, and the first edge reads
-7.66 ps with the code 5.86 ps from the turn (align_turned 0). The ten
transistor cycles at 116 that placed 117 started from the settling core's
presets, and their first readings still swing toward the lock.
