Loop bench CPU time, attempt 3
==============================

Change: at most two settling checks in place of three, the second placing
the presets where the line through the two drifts crosses zero, and the
measured deck started with the reference 50 ps early of its lock in place of
50 ps late, so that its pull-in would sweep the detector from the late side
while the step swept it from the early side.

Figure: 3750, 3575 and 3913 s of CPU at tt, ss and ff against 2700 s, on a
machine that also ran four cores of ring benches, where the CI run of commit
474fabe took 3305, 3403 and 3836 s for the unchanged chain. The settling
checks alone took 788, 748 and 863 s. At ff the two checks left the preset
unconfirmed (0.0204% from its plan against 0.02%), and the measured deck
left the lock point that the detector's window is drawn for (lock_polarity_ok
0), with 60.7 ps of DJ, -28.0 dBc of spur and 207 ps of DJ change still to
come. The early start did not reach the late side either: at tt the spacing
shift across the pulse fell to -71.7 ps in the third cycle and came back to
-2.3 ps, so both the pull-in and the step read the early side only
(align_swept 0 at tt and ss). Both changes were taken back.

Run: ``python3 -m model.benchrun loop CORNER`` at tt, ss and ff side by side
in a clean worktree of commit 5007182 (schematic).
