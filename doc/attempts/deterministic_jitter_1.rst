deterministic_jitter, attempt 1
===============================

Change: the loop rebuilt on the settled ring (local bias of about 2 ns), the
low-threshold W=2.5 injection switch with a 250 ps pulse, pdref made of
copies of the cells it replicates, C3 on vctrl and the lag-lead attenuation
at 0.037. The preset came from the fitted model, corrected by the ring's
error in the core and by the correction per pulse of a ten-cycle run.

Figure: 39.8 ps peak-to-peak at tt, locked, against 25 ps. The model fitted
at the same corner predicted 41.4 ps. The FTL null sits 45 ps after the
stable zero of the injection response, so the FTL holds the ring 0.42% fast
and each pulse retards it by about 40 ps.

Run: ``make loop CORNER=tt`` (bench/loop.py), schematic.
