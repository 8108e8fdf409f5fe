injection beta, attempt 1
=========================

Change: switch and dummies at W=4 (nfet_01v8), 200 ps pulse.

Figure: beta 0.72 with 0.81% slow and 0.39% fast, at 1283 ps. The sweep of
that run still used a fixed phase step and left its phases uneven, so beta is
uncertain by about 0.1.

Run: model/prc.py measure() at tt, band 15, vctrl 0.9706 V, 6.25 ps step,
schematic, on the ring before its bias rework.
