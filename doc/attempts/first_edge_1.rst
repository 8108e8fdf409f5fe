First edge at ss, attempt 1
===========================

Change: a second 18-cycle settling check at the placed code, from the first
one's moved presets, with the ratio of real move to estimate taken from the
two checks' drifts, as at the model's code.

Figure: at ss the second check read 0.38 ps of DJ still to come, but the
measured window read 2.09 ps, and the first edge moved from -5.22 to
-5.49 ps against 4 ps. The window's spacing shift sat 1.95 ps early of the
detector's mean null (align_residual_ps), so the better settled the loop at
code 148, the earlier its first edge. tt read -1.34 ps.

Run: bench/loop.py with the change, at tt and ss, on the decks of the CI run
of commit f5ef049, with only the decks that the change touched run again
(schematic).

Result: first_edge at ss missed; the code, not the settling, was wrong.
