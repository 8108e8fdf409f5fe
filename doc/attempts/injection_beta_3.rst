injection beta, attempt 3
=========================

Change: low-threshold switch (nfet_01v8_lvt) at W=3 with the 200 ps pulse.

Figure: beta 0.64 with 0.87% slow and 0.51% fast, at 1272 ps.

Run: model/prc.py measure() at tt, band 15, vctrl 0.9706 V, 6.25 ps step,
schematic, on the ring before its bias rework.
