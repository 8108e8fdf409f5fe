injection hold range, attempt 3
===============================

Change: W=3 (nfet_01v8) with the pulse lengthened to 250 ps at tt (Cwidth 1.98
um), which met every limit at tt (0.71% slow, 0.37% fast, beta 0.51).

Figure: 0.58% slow and 0.25% fast, beta 0.42, at 1314 ps, with a 320 ps pulse.
The fast side misses 0.3% at ss.

Run: model/prc.py measure() at ss, band 8, vctrl 0.682 V, 6.25 ps step,
schematic, on the ring before its bias rework.
