Alignment detector single-state offset, attempt 5
=================================================

Change: attempt 4 with the dump switch back at W=1. At W=3 its gate load on
the window's nor3_1 left the window a runt at slow_cold (design notes, Runt
window at slow_cold). The window switch keeps W=3.

Figure: transfer 1.007 mV a ps at tt. Over 20 seeded samples the
single-state offset read 11.57 ps (3 sigma, worst -7.5 ps) and the chopped
offset 0.31 ps (3 sigma). The comparator's own part is 7.58 ps (3 sigma),
the held null of chop low alone 10.12 ps, which chop cancels. At slow_cold
each cap of the nominal cell falls about 0.15 V in a window (0.32 V at tt),
against 20 to 40 mV at W=3, and the transfer there is 0.845 mV a ps.

Run: ``make bench BLOCK=aligndet_cell CORNER=tt`` at ebd27bf, schematic,
seeds 1 to 20.

Result: missed 6 ps, and kept as the cell, because attempt 4's lower figure
came with a runt window at slow_cold. A dump switch of W=3 driven through its
own inverter, rather than straight from the nor3_1, would give back the
narrower held-null spread of attempt 4 without the runt, and is the next
step beside the preamplifier of section 7 of the design notes.
