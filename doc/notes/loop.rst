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
