injection hold range, attempt 4
===============================

Change: low-threshold switch (nfet_01v8_lvt) at W=2 with the 250 ps pulse, to
bring beta at ff under 0.55.

Figure: 0.57% slow and 0.27% fast, beta 0.43, at 1302 ps. The fast side misses
0.3% at ss.

Run: model/prc.py measure() at ss, band 8, vctrl 0.682 V, 6.25 ps step,
schematic, on the ring before its bias rework.
