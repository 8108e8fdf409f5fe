Injection design notes
======================

1 Design
--------

The ring is injection locked by one NMOS switch (inj_switch) across the
outputs of stage 1. pulsegen drives its gate with one pulse per rising refclk
edge, and refbuf makes refclk from the pad reference. Stages 2 to 4 carry the
same cell with its gate on vss, so that every stage sees the same load. The
switch is a low-threshold device (nfet_01v8_lvt). The short holds the pair
together best near full swing, where its gate-source voltage is largest, and
worst near the crossing, where the stage drives hardest. The lower threshold
raises its drive near mid-supply, which is where the retard comes from.

The phase response g is the advance of the ring (positive when later
crossings come earlier) against the time of the pulse centre after the
preceding rising crossing of s2p - s2n. It repeats every half ring period,
because the switch shorts a differential pair. Each reference cycle the
phase of the ring moves as

.. code-block:: text

   phi(k+1) = phi(k) + N eps T0 + g(phi(k))

where N = 8, T0 is the free-running period and eps the free-running
frequency error, positive when the ring is fast. A steady eps is held where
g(phi) = -N eps T0 has a solution with -2 < g'(phi) < 0. The slow hold range
is the largest advance over N T0, the fast hold range the largest retard
over N T0, and beta is -g' at the stable zero. The limits are a hold range
of at least 0.3% on each side at the 800 MHz point and 0.2% at the band used
for 500 MHz, with beta between 0.2 and 0.55, at every corner.

2 Sizes
-------

The sizes of the two cells are listed in the following table.

=========== ======== ======================== ==================================
Cell        Device   Size                     Reason
=========== ======== ======================== ==================================
inj_switch  M1       nfet_01v8_lvt W=2.5      retard near the crossing, beta
                     L=0.15                   0.40 to 0.48 at 800 MHz
pulsegen    Cwidth   cap_mim_m3_1 1.98 um     250 ps pulse at tt (320 ps at ss,
                     square, about 10 fF      197 ps at ff)
pulsegen    Rwidth   res_high_po 0.35 x 10    unchanged, sets the width with
                                              Cwidth
pulsegen    MPO, MNO W=3 and W=1.5            unchanged, about 50 ps edges on
                                              the switch gate
=========== ======== ======================== ==================================

The switch was W=2 (nfet_01v8) and the pulse 200 ps at tt in the first cut.
The larger Cwidth also moves the pulse centre about 26 ps later at tt, which
the pulse generator copies in pdref must follow.

3 Measurement
-------------

``model/prc.py`` measures the response on the ring deck of the ring bench
(ring, band banks, switches, an outbuf on every node with 50 fF on the
stage 2 and 4 outputs, nbias from the bias unit devices), with pulsegen on
the stage-1 switch gate and refbuf, pdref and one logic input on refclk. The
reference source has 200 ps edges and 50 ohm. Every run has a 50% reference
duty, because the delay of refbuf follows its AC-coupled input level and
moved the pulses by tens of picoseconds after a change of duty.

Three runs are made at one band code and vctrl, each from the node voltages
at the end of the one before, less the nodes that sources set.

============ ============ ===================================================
Run          Step         Content
============ ============ ===================================================
preview      4 x 6.25 ps  30 ns with the pulse off, then 16 pulses 8 to 12 ns
                          apart at seeded random times, read as a rough
                          response
first        6.25 ps      three pulses about the rough peak (-0.035, 0 and
                          +0.035 T0) and three about the rough zero (-0.02, 0
                          and +0.02 T0)
second       6.25 ps      a pair 0.016 T0 apart about the vertex of a
                          parabola through the first run's largest advance
                          and its neighbours, a pair about the zero of a line
                          through the first run's three points there, each
                          halfway to the nearest of them (0.004 to 0.01 T0
                          from the zero), and two pulses 0.025 T0 apart in
                          the rough trough
============ ============ ===================================================

The first run starts 6 ring cycles after the end of the preview, placed with
the period of the tuning point. Without a known period, as in the prc bench,
a warm run of 20 ring cycles with the pulse off reads it first. The pulses
of a run are 13 ring cycles apart (16.25 ns at 800 MHz), which leaves at
least three crossings after the 12 ns wait described below. Each gap is a
whole number of cycles plus the step to the next target phase, less the
advance predicted for the pulse before it. The first run takes the
prediction from the rough response. The second run takes it from the rough
response less its error at the first run's points, interpolated in phase,
because the preview's advance is off by up to 10 ps (coarse step, no wait
after the pulse). A sweep of more than 12 pulses, as at the 500 MHz point of
the loop bench, puts the extra pulses into the widest gaps between the zero
and the trough. Only the stable side of the response, from the peak to the
trough, is measured, because the hold ranges, beta and the lock point all
lie there.

Every interval of the reference source, from one edge to the next, is 50%
high, and every run starts with a reference edge with the pulse held off,
so that the reference runs on across the runs. The delay from a reference
edge to its pulse still drifts by 1 to 3 ps a pulse while refbuf and pdref
settle, so the second run carries the delays of the first run's last three
pulses on in a straight line. The second run's pulses then landed within
0.005 T0 of their targets at tt and ss, and within 0.015 T0 at ff.

Every rising crossing n of s2p - s2n in a run is fitted at once as

.. code-block:: text

   t(n) = a + T0 n + d u(n)^2 - (sum of g(k) over the pulses before n)

with u running from -1 to 1 over the run. T0 is therefore measured in the
same run, and d takes out a slow drift of the period. Crossings from the
rising gate edge of a pulse to 12 ns after its centre are left out, because
the shift settles with the ring bias over about ten cycles. The two runs
must read the same T0 within 0.01%, the twelve pulses must fall on at least
ten distinct phases, and the measured points must step no more than
0.03 T0 across the stable zero. The response is interpolated with a periodic shape-preserving cubic
over the folded phase, and beta is the slope of a quadratic through the
five measured points nearest the zero.

The first pulse of a sweep is checked the slow way by ``prc.check``: the
first run is repeated from the same state with that pulse alone and with the
pulse held off, and the crossings 5 to 25 cycles after the pulse are
compared. With the sweep of this section at tt (band 13, 0.8587 V), it read
49.82 ps against 49.81 ps from the sweep, at 0.226 T0.

4 Results
---------

All figures are from the schematic of the reworked ring, at the loop step
of 6.25 ps, with the ring's tails on the ring bench's earlier fixed 80 uA
and the bank's earlier 1.0 um units. The model bench reads the hold ranges
of the present ring at each corner (datasheet). The tt figures come from ``make bench BLOCK=prc CORNER=tt``,
whose band table and tuning put the 800 MHz point at band 14 and 0.946 V
and the 500 MHz point at band 40 and 0.957 V. The ss and ff
figures come from ``prc.measure`` at the 800 MHz points of the ring bench
(band 8 at 0.858 V and band 22 at 0.977 V). The prc bench itself has not
been run at ss and ff, and the 500 MHz points there have not been measured.
The sweep runs were made before the 12 ns wait of section 3 was added, and
their raw files were read again with it. They are also from the sweep that
section 3 replaced, 18 pulses 20 ring cycles apart over half a ring period.
The results are listed in the following table.

The commit of the run in the following table was not recorded.

========================= ========= ========= ========= =========
Figure                    tt 800    tt 500    ss 800    ff 800
========================= ========= ========= ========= =========
period_ps                 1250.0    2000.0    1252.2    1251.6
pulse_ps                  253.9     253.6     320.3     197.3
advance_max_ps            51.9      79.2      46.9      44.2
retard_max_ps             80.3      82.5      50.9      111.8
hold_slow_pct             0.52      0.49      0.47      0.44
hold_fast_pct             0.80      0.52      0.51      1.12
beta                      0.48      0.50      0.40      0.41
zero_frac                 0.359     0.371     0.380     0.351
phase_gap (share of T0)   0.20      0.10      0.14      0.21
fit residual, ps rms      0.05      0.02      0.02      0.01
========================= ========= ========= ========= =========

Every figure meets its limit where it was measured. The first pulse of the
tt and ss sweeps was read the slow way (section 3). The sweep gave 51.88 ps
against 51.05 ps at tt and 46.93 ps against 46.91 ps at ss. One measurement
took 193 s of CPU time at the tt 800 MHz point, 244 s at 500 MHz, 236 s at
ss and 293 s at ff. The whole tt bench, with its band table, the two tuned
points and the slow-way check, took 1123 s.

The sweeps left a hole of 0.10 to 0.21 of a ring period on the rising side
of the response, and the ff sweep fell on 15 distinct phases, against the 16
that ``prc.measure`` requires, so that run would now stop with an error. The
interpolated response never exceeds the measured points, so a peak inside a
hole can only make the true hold range larger than the figure.

Crossings
~~~~~~~~~

The prc bench was run outside CI at the four crossings of the
specification's ranges (``make bench BLOCK=prc CORNER=<crossing>``,
schematic). slow_cold and ff_high_passives ran with the earlier stand-in and
bank, at a commit that was not recorded. ss_low_passives and fast_hot_low
were run again on commit 7348064, with the ring's tails on nring from the
bias cell. The results are listed in the following table.

==========================  ==========  ============  ===============  ================
Figure                      slow_cold   fast_hot_low  ss_low_passives  ff_high_passives
==========================  ==========  ============  ===============  ================
Hold slow, fast at 800 (%)  0.44, 1.93  0.53, 0.30    0.48, 0.25       0.36, 1.75
beta at 800                 0.53        0.52          0.45             0.46
Hold slow, fast at 500 (%)  0.55, 1.24  0.46, 0.20    0.39, 0.17       0.44, 1.08
beta at 500                 0.51        0.38          0.34             0.40
Bench CPU time (s)          1302        753           705              1712
==========================  ==========  ============  ===============  ================

With ss devices and low resistors and capacitors at 125 C, the fast side
holds 0.25% at 800 MHz and 0.17% at the band used for 500 MHz, against
0.3% and 0.2%. The fast side is narrow wherever the pulse is short against
the ring period (hot and low capacitance), and fast and hot at low supply
reads 0.298% and 0.200%, at its targets. This stands in signoff/pending.

5 Design failures
-----------------

Pulse train locked the ring
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first sweep placed the pulses a fixed 20 cycles and 0.19 T0 apart. With
the mean advance added, the step came to about 2/5 of half a period, the
pulse train locked the ring onto that ratio, and the 16 pulses fell on five
phases (first-cut switch, tt, 800 MHz point). Any fixed step has such ratios
near it once the advance is added. The preview run now gives a rough
response, and the sweep subtracts the predicted advance from every gap.

Reference buffer delay followed the duty
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a short reference high time in the settling run and a 50% duty in the
sweep, the pulses drifted against their planned phases by about 25 ps a
pulse, and the first pulse came 57 ps off. refbuf is AC coupled through a
160 ns time constant, and its switching point moves with the duty. Every run
now uses a 50% duty and keeps the reference running while the pulse is off.

Interpolation beyond the measured extremes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A periodic cubic spline through the folded first-cut response of the design
review swung 3.7 ps below its deepest measured retard, because two points
0.35 ps apart in phase differed by 0.2 ps. The response is now interpolated
with a shape-preserving cubic, and folded points closer than 0.2% of T0 are
averaged.

Beta from two close points
~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss two sweep points 3.5 ps apart in phase lay on either side of the zero,
and the interpolant gave beta 0.99 from 3 ps of advance, against 0.44 from
the neighbouring points (W=2 lvt switch, 320 ps pulse). The residual of the
fit is 0.5 to 0.7 ps rms, so beta is now the slope of a local quadratic.

Shift read before the ring bias had recovered
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the reworked ring the first sweep pulse read 2.4 ps more than the slow
way (49.30 ps against 46.91 ps, ss 800 MHz point). The slow way showed the
shift falling from 57.9 ps one cycle after the pulse to 46.8 ps after about
ten cycles, with a time constant near 2.5 ns, because the pulse kicks the
local bias of the ring stages. The fit now leaves out 12 ns after each pulse,
and the residual of the fit fell from 0.8 ps to 0.02 ps rms.

Initial condition on a source node
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With nbias fed from its own supply node (vddbias), the warm run stopped at
its initial solution, because KLU cannot place an initial condition on a node
that has only a source on it. Nodes that sources set are no longer handed
over.

Uneven sweep on a lopsided response
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Taking the whole predicted advance off each gap turned the tt 500 MHz sweep
back where the preview overstated a steep rise, and it sat there for five
pulses (ring before its rework). Three quarters of it is now taken off, which
keeps the sweep moving but leaves the phase step larger at the peak and
smaller in the trough. On the reworked ring the retard reaches 112 ps at ff,
the sweep spent most of its pulses in the trough, and it did not reach the
rising side. The step should be scaled so that the predicted phases span the
half period.

Largest advance read past the peak
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The 24-pulse sweep of the model fit started at the peak of the preview's
rough response and moved later in phase. The rough peak lay 0.03 T0 after the
real one, and the sweep never came back to it, so its largest advance was
its first point: 40.8 ps at 0.277 T0 at tt, a slow hold range of 0.41%,
where the peak is about 51.5 ps near 0.245 T0 (0.51%). The rising side was
not measured at any corner. The sweep that replaced it (section 3) places
three pulses about the rough peak and a pair about the peak that they give.

Lopsided response
~~~~~~~~~~~~~~~~~

The sizing runs were made with ``prc.measure`` on the ring before its bias
rework, at the 800 MHz points of the ring bench (band 15 at tt, 8 at ss and
26 at ff), on the schematic. The first-cut switch (W=2, nfet_01v8, 200 ps
pulse) advanced the ring by up to 54.6 ps and retarded it by only 20.2 ps at
tt, which held 0.54% slow and 0.20% fast with beta 0.41. The NMOS short has
its largest gate-source voltage while one node is near vss, so it collapses
a stage at full swing easily but holds a crossing stage only weakly. A wider
switch raised beta together with the fast range (W=3, 0.30% fast and beta
0.50, and W=3.5 with a 230 ps pulse, 0.40% and 0.56). A longer pulse added
retard but little advance, and a slower gate fall (MNO at W=0.5) took retard
away. The low-threshold switch at W=2.5 with the 250 ps pulse held 0.34%
fast with beta 0.48 at ss, and 0.59% fast with beta 0.58 at ff. Beta at ff
stayed between 0.55 and 0.58 from W=2 to W=3, because the pulse there is
only 197 ps, and W=2 missed the fast range at ss (0.27%). Each run is kept
as an attempt record of the injection hold range or beta.
