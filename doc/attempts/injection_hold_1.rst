injection hold range, attempt 1
===============================

Change: none, the first-cut switch (W=2, nfet_01v8) and the 200 ps pulse.

Figure: 0.54% slow and 0.20% fast, beta 0.41, at a period of 1266 ps. The fast
side misses 0.3%.

Run: model/prc.py measure() at tt, band 15, vctrl 0.9706 V, 6.25 ps step,
schematic, on the ring before its bias rework.
