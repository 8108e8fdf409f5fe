Lock at ss, attempt 2
=====================

Change: where the alignment detector's readings move the code, the loop
bench runs one more 18-cycle settling check at the placed code, from the
matched model's presets there, and moves the presets by its node drift
times the ratio of real move to estimate that the checks at the model's
code showed. The check hands its amplifier, DAC and detector state to the
measured deck.

Figure: at ss the code moved from 158 to 148; the check there moved the
presets by -0.67 mV, and the measured window read 2.41 ps of DJ still to
come (settle_move_mv -0.90 mV) against 3 ps, so ss reads locked 1. Before the
change the same run read 4.14 ps (-1.54 mV). The start error fell from
0.036% to 0.0018%. The first edge moved from -3.40 to -5.22 ps, against
4 ps, because the settled window's spacing shift sits 1.69 ps early of the
detector's mean null (align_residual_ps) where the less settled one read
0.15 ps. Bench CPU time 3183 s against 3423 s.

At ff the check after a move of eleven codes read its detector at 122 mV
and a node drift of 42 mV/us, a move of 142.5 mV against the model's change
of about 15 mV over the code move, so it had left its lock; that run was
stopped in its measured deck. A move larger than the model's change now
leaves the model's presets in place, as before the change.

Run: ``python3 -m model.benchrun loop ss`` in a worktree of commit 91737f5,
without and with the change to bench/loop.py, and the same with the change
at tt and ff (schematic).

Result: lock at ss met; first_edge at ss missed.
