Loop bench CPU time, attempt 5
==============================

Change: at most two settling checks at the model's code, and no check at
the code that the check at the placed code places once more: the measured
deck runs there from that check's presets, moved by the model's change
between the two codes. The check that no longer runs had moved the presets
by 0.03 and 0.13 mV at tt and ss in the CI run of commit bef6689.

Figure: about 4460 and 4349 s of CPU at tt and ss against 2700 s, each the
decks shared with the CI run of commit bef6689 taken at that run's CPU time
and the changed deck at its own (5030 and 4923 s for the unchanged chain in
that run). tt and ss kept their codes (97 and 149) and lock: first edge 1.30
and -2.76 ps (1.69 and -2.58 before), dj_settle_ps 0.45 and 2.58 (0.17 and
2.82). At ff the chain is the third settling check (416 s in that run)
shorter up to the check at the placed code. There the code moved to 114 from
116, and the check at 114 left its lock as before (a move of 250.5 mV against
the model's 15.5 mV). The measured deck at ff had not ended when this record
was written, so its figures and the chain's CPU time there are not given
here. The change is kept, and the limit is still missed.

Run: bench/loop.py from a copy of commit bef6689 changed for the trial, on
the decks of the CI run of commit bef6689 (decks of the same text reused,
the others run again), at tt, ss and ff side by side (schematic).
