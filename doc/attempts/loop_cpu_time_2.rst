Loop bench CPU time, attempt 2
==============================

Change: the settling checks at the code that the centring reaches are gone.
The code is placed once from the detector's readings, after the settling
checks at the model's code, and the measured deck runs there from the
presets of the model matched to that settled lock. The settling checks are
18 cycles long in place of 20, at most three stop once one confirms its plan,
the measured deck settles for 8 cycles in place of 16, and the step is
followed for 30 cycles in place of 32. The deck gained 20 cycles of supply
ripple after the step.

Figure: 2433, 2573 and 2881 s of CPU at tt, ss and ff against 2700 s, so ff
still misses. tt ran two settling checks and ss and ff three. Of the ff run,
the fit took 325 s, the reference path, the free-running ring and the
capture 324 s, the ten-cycle check 180 s, the three settling checks 812 s
and the measured deck 1241 s. The run before the change took 3249,
3311 and 3950 s.

The CI run of commit 474fabe, with the same figures to the printed digit,
took 3305, 3403 and 3836 s on the same machine, so the CPU time of one
chain moves by a third from run to run.

Run: .ci/run in a fresh clone of commit 77ee84c with an empty HOME on 8
cores (schematic), and of commit 474fabe, whose figures doc/record holds.
