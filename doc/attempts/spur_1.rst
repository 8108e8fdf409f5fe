spur, attempt 1
===============

Change: as for deterministic_jitter, attempt 1 (the same run).

Figure: -28.9 dBc at tt, locked, against -32 dBc. The spur is the fref
component of the 40 ps sawtooth, and the model predicts -29.0 dBc. It follows
the deterministic jitter, so it waits on the alignment of the FTL null with
the injection's stable zero.

Run: ``make loop CORNER=tt`` (bench/loop.py), schematic.
