injection beta, attempt 2
=========================

Change: W=3.5 (nfet_01v8) with a 230 ps pulse (Cwidth 1.85 um).

Figure: beta 0.56 with 0.75% slow and 0.40% fast, at 1279 ps.

Run: model/prc.py measure() at tt, band 15, vctrl 0.9706 V, 6.25 ps step,
schematic, on the ring before its bias rework.
