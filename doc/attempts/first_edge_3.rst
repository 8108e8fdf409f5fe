First edge at ss, attempt 3
===========================

Change: the readings of the settling check at the placed code, taken near
the detector's null, place the code again. Where that moves the code, a
second check runs at the new code from the first one's presets moved by the
model's change between the two codes, and hands its state to the measured
deck.

Figure: the turns moved from 147.5 to 148.6 at ss and from 96.0 to 96.6 at
tt, so the code went to 149 and 97. The first edge read 1.69 and -2.58 ps at
tt and ss against 4 ps, with 0.17 and 2.82 ps of DJ still to come against
3 ps, and both corners read locked. ff is unchanged (-0.73 ps), because the
check at the placed code there leaves its lock and places nothing.

Run: bench/loop.py with the change, at tt, ss and ff, on the decks of the
CI run of commit f5ef049, with only the decks that the change touched run
again (schematic). The CI run of commit 088471a read the same figures.

Result: first_edge met at every corner.
