spur, attempt 2
===============

Change: as for deterministic_jitter, attempt 2 (the same runs).

Figure: -37.8 dBc at tt in the transistor loop, locked, against -32 dBc.
The model bench predicts -37.2 dBc at tt, -39.1 dBc at ss and -61.7 dBc at
ff. The row is met at tt, and it stays open until the loop runs at ss and ff.

Run: ``make loop CORNER=tt`` (bench/loop.py, schematic) and ``make model
CORNER=tt``, ``CORNER=ss`` and ``CORNER=ff`` (model fitted to the
schematic).
