injection hold range, attempt 2
===============================

Change: switch and its three dummies widened to W=3 (nfet_01v8), pulse
unchanged.

Figure: 0.70% slow and 0.298% fast, beta 0.50, at 1275 ps. The fast side
misses 0.3%.

Run: model/prc.py measure() at tt, band 15, vctrl 0.9706 V, 6.25 ps step,
schematic, on the ring before its bias rework.
