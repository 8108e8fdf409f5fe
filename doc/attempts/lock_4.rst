Lock at ff, attempt 4
=====================

Change: every transistor run from the capture's state, the ten-cycle check
among them, starts with the reference moved later by the placement's
remainder (-136, +127 and +291 ps at tt, ss and ff), so that the pulse starts
at the plan's ring phase.

Figure: at ff the ten-cycle check held at 0.87 T0 (detector 7.5 mV, where it
had slid to 0.50 T0 at 122 mV), and every later run held its lock; the
settling run locked with 2.45 ps of DJ and a spur of -53.3 dBc. But locked
read 0 at ff and ss: at the final codes (118 and 153) the transistor
cycles' correction and free-running error disagreed in sign (-1.69 ps
against +0.019% at ff, -1.05 ps against +0.031% at ss), and the pull-ins
from the plan's phase no longer swept the detector through its null
(align_swept 0 at both). tt read locked 1.

Run: bench/loop.py with the change at tt, ss and ff, on the fit, reference,
ring and capture decks of the CI run of commit 5caed4a, the rest run again
(schematic).

Result: lock at ff missed, and align_swept lost at ss and ff. Not adopted at
every corner; the move is made only after a ten-cycle check that left its
lock point (attempt 5).
