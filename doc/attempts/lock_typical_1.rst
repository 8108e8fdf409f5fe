lock_typical, attempt 1
=======================

Change: the loop run preset the divider state from a short run with the
tracking loop held and vref recentred on the ring bench's vctrl for 800 MHz.

Figure: no lock. In the held runs (bench/loop.py at tt, schematic) the ring
drifted against the reference by 150 to 300 ps a cycle, because vctrl follows
a code step through the 20 pF precharge in about 100 ns and the ring in the
core runs 1 to 2% away from the ring bench at the same vctrl. The detector
phase read from those runs was meaningless.

Run: bench/loop.py at tt, started from band 15 and vctrl 0.971 V, held links
of 16 reference cycles at 25 ps steps.
