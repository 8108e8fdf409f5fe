Model fit CPU time, attempt 2
=============================

Change: pdref's fine run of 12 cycles in place of 14. A Gilbert lead-in of
2 or 5 cycles in place of 8, and a preview of 12 or 14 pulses in place of
16, were run and not kept.

Figure: 283.3, 256.5 and 329.2 s at tt, ss and ff in three model benches
made together, and 281.2, 262.4 and 334.0 s in the loop runs made together,
against 300 s. The shorter lead-in moved the Gilbert null by up to 0.34
degree, and the shorter preview failed at ff (no measured point within
0.03 T0 of the stable zero) and moved the fast hold range at tt from 0.784 to
0.664%.

Run: ``make model`` at tt, ss and ff together, and ``make loop`` at tt, ss
and ff together, schematic. ff's decks are the slowest at every part of the
fit, and the phase response (83 to 112 s) and pdref's settling run (35 to
48 s) are the largest parts left.
