injection beta, attempt 4
=========================

Change: nfet_01v8_lvt at W=2.5 with a 230 ps pulse (Cwidth 1.85 um).

Figure: beta 0.58 with 0.78% slow and 0.50% fast, at 1268 ps.

Run: model/prc.py measure() at tt, band 15, vctrl 0.9706 V, 6.25 ps step,
schematic, on the ring before its bias rework.
