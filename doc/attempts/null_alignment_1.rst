First-edge null of the alignment detector, attempt 1
====================================================

Change: a pulse-gated sampler. One transmission gate per ring node tracked
s2p and s2n onto 2 fF hold pairs while cappulse was high, in a normal and in
a gated cycle (inj_en held low for one reference cycle), and a four-input
StrongARM latch compared the two held differences. The sampling instant was
cappulse's falling edge. Chop exchanged the pairs between readings.

Figure: the null was never bracketed. From a line through six free-running
errors (-0.1 to +0.1%) null_first_edge_ps read 2.8 at tt and 5.2 at ss, and
ff gave no null. The instant sat 96 to 39 ps before the first stage-2
crossing after the pulse at tt, 22 ps before to 32 ps after it at ss and 224
to 182 ps before it at ff, because cappulse's width and the gate delays do not
follow the ring's stage delay. Far from the crossing the four-input latch
compared single nodes rather than the two differences (2 wrong decisions in 12
at tt), the sampling kick moved the ring by 0.2 to 2.8 ps, and the gated
cycles made sub-reference spurs of -47 to -68 dBc. The offset over mismatch
samples was not measured, because the seeded run was stopped unfinished.

Run: ``make bench BLOCK=aligndet CORNER=tt`` (and ``CORNER=ss``,
``CORNER=ff``), schematic, with the first design's bench.

Result: missed the 4 ps target at every corner. The cause is the sampling
instant, which is a fixed delay of the reference path while the crossing is a
fixed share of the ring period.
