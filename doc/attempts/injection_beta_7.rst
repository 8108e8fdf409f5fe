injection beta, attempt 7
=========================

Change: nfet_01v8_lvt at W=2.5 with the 250 ps pulse.

Figure: beta 0.58 with 0.80% slow and 0.59% fast, at 1277 ps and a 197 ps
pulse.

Run: model/prc.py measure() at ff, band 26, vctrl 0.956 V, 6.25 ps step,
schematic, on the ring before its bias rework.
