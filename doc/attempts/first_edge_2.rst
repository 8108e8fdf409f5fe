First edge at ss, attempt 2
===========================

Change: the loop bench placed the vref code one code above the mean of the
detector's turns, as a centring target one code later would place it.

Figure: the first edge read 1.86, -2.84 and 1.44 ps at tt, ss and ff
against 4 ps, with 0.08, 2.40 and 2.80 ps of DJ still to come in the
window. ss sat 0.70 ps late of the detector's null at code 149.

Run: bench/loop.py with the change, at tt, ss and ff, on the decks of the CI
run of commit f5ef049, with only the decks that the change touched run
again (schematic).

Result: first_edge met at every corner, but not adopted. The logic places
the code at the turn itself, and at ss the turn lay between 148 and 149,
so the bench's placement at 148 was a code low. Attempt 3 mends that.
