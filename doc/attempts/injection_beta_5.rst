injection beta, attempt 5
=========================

Change: nfet_01v8_lvt at W=3 with the 250 ps pulse, which gave beta 0.54 with
0.89% slow and 0.65% fast at tt.

Figure: beta 0.57 with 0.84% slow and 0.70% fast, at 1371 ps and a 197 ps
pulse.

Run: model/prc.py measure() at ff, band 26, vctrl 0.803 V, 6.25 ps step,
schematic, on the ring before its bias rework.
