Loop bench CPU time, attempt 4
==============================

Change: the code is placed from the readings of the ten-cycle check and the
first settling check, and the settling checks go on at the placed code,
three in all at most. The first check at the placed code places the code
once more, and a check at the new code follows where it moves.

Figure: about 4714, 3868 and 4418 s of CPU at tt, ss and ff against 2700 s,
each the decks shared with the CI run of commit bef6689 taken at that run's
CPU time and the changed decks at their own (5030, 4923 and 5351 s for the
unchanged chain in that run). tt ran three settling checks and ss and ff
two. At ss the turns read 148.38 from the check at 148, so the code stayed
at 148, where the window read a first edge of -4.72 ps against the
specification's 4 ps (the unchanged chain placed 149 and read -2.58 ps);
dj_settle_ps read 2.94. At ff the check at the placed code, 118, left its
lock (a move of 144.1 mV against the model's 10.9 mV), and the window read
a start error of 0.052% against 0.05% (locked 0). tt read as before: code
97, first edge 1.66 ps, dj_settle_ps 0.20. The change was taken back,
because it turned the first edge at ss from met to missed.

Run: bench/loop.py from a copy of commit bef6689 changed for the trial, on
the decks of the CI run of commit bef6689 (decks of the same text reused,
the others run again), at tt, ss and ff side by side beside that CI run
(schematic).
