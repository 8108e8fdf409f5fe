Detector sweep from both sides, attempt 1
=========================================

Change: the measured deck started with the reference 50 ps early of its lock
in place of 50 ps late, the 60 ps step earlier after the window unchanged.

Figure: align_swept 0 at tt and ss and at ff, where it had read 1. At tt the
spacing shift across the pulse went from -47.7 ps through -71.7 ps in the
third cycle back to -2.3 ps, so the pull-in from either side of the lock
reads the early side of the null, as the step does. Only the supply ripple
at the end of the deck put readings on the late side (up to +52 ps at tt),
because it moves the ring's free-running frequency. The start was taken
back.

Run: ``python3 -m model.benchrun loop CORNER`` at tt, ss and ff in a clean
worktree of commit 5007182 (schematic), the same runs as loop_cpu_time 3.
