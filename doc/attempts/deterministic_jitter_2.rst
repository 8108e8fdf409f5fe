deterministic_jitter, attempt 2
===============================

Change: pdref's pad load copies (MNPAD, MPPAD) widened from W=4.85 to 6.5,
which makes pdref later than the path by 21 ps at tt, 37 ps at ss and 16 ps
at ff (dt, model bench), about 29, 35 and 23 ps later than before. The FTL
null then lies 13 ps after the injection's stable zero at tt, 28 ps before it
at ss and 3 ps before it at ff, where it lay 45, 7 and 19 ps after it.

Figure: 15.2 ps peak-to-peak at tt in the transistor loop, locked, against
25 ps. The model fitted at the same corner predicted 16.1 ps. The model bench
predicts the following figures at every corner.

============================  =======  =======  =======
Figure                        tt       ss       ff
============================  =======  =======  =======
dj_pp_ps, loop run            15.2     not run  not run
dj_pp_ps, model               17.1     13.7     1.0
Free-running error (%)        0.171    -0.137   0.010
Stable zero, null (T0)        0.360,   0.380,   0.353,
                              0.871    0.857    0.850
============================  =======  =======  =======

The row is met at tt. It stays open until the loop runs at ss and ff.

Run: ``make loop CORNER=tt`` (bench/loop.py, schematic, 1687 s of CPU) and
``make model CORNER=tt``, ``CORNER=ss`` and ``CORNER=ff`` (model fitted to
the schematic).
