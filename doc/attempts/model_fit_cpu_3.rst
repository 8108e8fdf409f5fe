Model fit CPU time, attempt 3
=============================

Change: the amplifier's input sweeps run in a deck of their own, with nbias
held by a source at the level that the bias cell gives in the DAC deck. At ff
the bias cell alone failed plain Newton at every sweep point and fell back to
gmin stepping. The band search, tuning-point and Gilbert decks solve with KLU
in place of Sparse 1.3, as the phase-response decks already did, and the
Gilbert deck's operating point goes straight to gmin stepping, so that pdref's
latch starts in the same state as before.

Figure: about 310 s at ff against 300 s, from the ff run before the change
(325.6 s) with each changed part scaled by its share from decks of the old
and the new fit run side by side. The model benches after the change read
268.3, 324.8 and 359.5 s at tt, ss and ff (367.7 s in a second ff run) on a
busier machine, against 281.1, 266.3 and 325.6 s before.

Every printed figure of the fit agreed with the run before the change to the
printed digit at tt, ss and ff, the cold start included. Decks of the old and
the new fit run in pairs on the same load took the following shares of their
former CPU time at ff: the amplifier 0.41, the three tuning windows 0.91, the
tuned point 0.92, the Gilbert deck 0.87 and 0.95 in two pairs, and the band
search 0.97 and 1.02. The change saves about 15 to 19 s at ff, so the fit
there stays about 10 s above 300 s.

Four further changes were tried and not kept.

* The later band-search decks started from the node state of the deck before
  (ngspice's wrnodev), without the 20 ns start, and took their window lengths
  from the measured bands. This saved about 5.6 s at ff, but the bands it
  measured moved by up to 1e-5, and the cold start at ff read 16.58 us
  against 15.86 us (seed 4).
* KLU in pdref's decks saved 6% of the settling run. At tt it moved the
  settled servo state by 0.13 mV, which moved the null by 0.0005 degree and
  dj_pp_ps from 16.2275 to 16.2225 ps.
* KLU in the Gilbert deck without the change to its operating point left
  pdref low at t = 0 at tt, where Sparse 1.3 had left it high (low at ss,
  high at ff). The null moved by 0.016 degree and the duty error from 1.12%
  to 0.25%.
* Fewer Gilbert holds away from the null. The holds about the null are the
  12th to 15th of the sweep, after the falling side, and tau is fitted over
  every hold, so a change to the falling side moves the null by 0.1 to 0.2
  degree per ns of tau. Dropping only the last hold, recomputed from the
  stored run, moved the null by 0.001 degree, but it saves 5% of the deck
  and takes the table's point at 155 degree.

Run: ``make model CORNER=ff`` (and tt, ss), schematic, with other benches on
the machine. The phase response, whose decks did not change, read 108.8 to
147.8 s at ff in these runs, so the load moved the totals more than the
change did.
