Ring range with the bias cell, attempt 2
========================================

Change: the bias cell gained a ring reference, nring, for the ring's tails,
with the beta multiplier kept for every other block. nring is seven copies
of a self-biased Vgs-over-R current (a W=20 L=1 nfet in weak inversion
across a 61 kohm res_high_po, R7) and one copy of the beta-multiplier
current, into eight unit diodes. Its unit current falls by about 15% from
-40 to 125 C, against the multiplier's rise of about 50%, and moves by
8%/V of vdd against 28%/V for nbias.

Figure: nring's unit current is 10.2 uA at tt, but 8.0 uA at ss and
12.7 uA at ff, because R7's corner sets its level and the threshold hardly
moves between the kit's corners. With it, band 0 reached at least 963 MHz
at every crossing, but band 63 came down only to 508.7 to 548.4 MHz at the
four ff crossings against 500. R7 at 315 um (8.7 uA at tt) met both rows at
all twelve crossings, with 867 MHz as the lowest top and 477.5 MHz as the
highest bottom, but needs the ring's operating current at tt lowered by 16%,
and the ring bench was not run with it.

Run: ``signoff sim signoff/raiclk.toml ring_bias`` and ``make bench
BLOCK=bias CORNER=tt|ss|ff`` at commit c76642a, and the same ring_bias runs
with R7 at 315 um on an uncommitted tree (schematic).

Result: the top of the range met, the bottom missed at ff.
