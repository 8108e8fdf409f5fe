Measurement code
================

The measurements in ``model/measure.py`` and the raw file reader in
``model/rawfile.py`` are checked by ``PYTHONPATH=. python3 -m pytest -q tests``
from the project root. No corner applies to these cases. The failures below
were met on that run.

Raw file reader accepted damaged ASCII files
--------------------------------------------

The damaged-file cases were run against the earlier reader. It read an ASCII
file cut inside its last number as complete, and it took data with a point
index out of order, a variable line with the wrong index and a header line
without a colon without complaint. The reader now checks every index, reads
the ASCII data as one block of fields whose count must match the header, and
requires the text to end on a line break. A binary plot with more data than
its header declares is reported as such.

False cycle slip at a reference edge
------------------------------------

The first lock case with a zero static phase put clock edge 0 of every cycle
exactly on its reference edge. A 10 ps early cycle then moved that edge into
the previous cycle, which counted 9 edges and the next 7, so a settled loop
read as slipping. Cycles are now counted between bounds moved earlier to half
an output period from the circular mean of the clock TIE, and a case with
edges 2 ps either side of the reference edge is kept.

First cycle of the settle stretch lost an edge
----------------------------------------------

The same case also dropped an early first edge, because the TIE started at the
first reference edge of the stretch. The mean phase of that cycle was taken
over 7 edges and the stretch mean moved by 0.07 ps. The TIE for the lock check
now starts one reference cycle earlier.

Spur of a sampled sawtooth
--------------------------

The spur is taken from the TIE at the n clock edges of each reference cycle.
For a ramp of peak-to-peak D over the 8 edges of a cycle the fref component is
D / (7 sin(pi/8)), so 20 ps at 800 MHz gives -34.53 dBc. The estimate
20 log10(f0 D) of a continuous sawtooth gives -35.92 dBc, which is 1.4 dB low.
