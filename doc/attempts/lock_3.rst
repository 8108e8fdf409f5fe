Lock at ff, attempt 3
=====================

Change: up to four settling checks at the model's code in place of three.

Figure: at ff the fourth check read 0.22 ps of DJ still to come (move
-0.13 mV), so the preset had settled, but its free-running error lay
0.044% from its plan's against 0.02%, so the preset was still not
confirmed and ff reads not locked. The measured window read 2.95 ps still
to come against 3 ps and a start error of 0.045% against 0.05%, with the
first edge at -0.93 ps. The check at the placed code again left its lock
(a move of 262 ps of DJ asked), so the model's presets stood there. The
fourth check took 412 s of CPU.

Run: bench/loop.py with the change, at ff, on the decks of the CI run of
commit f5ef049, with only the decks that the change touched run again
(schematic).

Result: lock at ff missed. The plan's error, carried from the last check
along the model's K_VCO, does not meet the settled check's own at ff, so
more checks alone do not confirm the preset. Not adopted.
