range_low, attempt 1
====================

Change: the ring stage got the fast local bias (eight nbias units, a 1 kohm
local resistor and no local MIM) and a vctrl device of W=10, L=1 degenerated
by a res_high_po of W=1.41, L=22, with the tail kept at 34 mirror units.

Figure: the lowest band reached only 501.6 MHz at ff (code 63, vctrl at the
bottom of the window), against the specification's 500 MHz. The same run
gave 1482 MHz at the top, so the range had moved up rather than shrunk.

Run: ``make bench BLOCK=ring CORNER=ff`` on the schematic, every point read
after 17.5 ns of settling with a largest drift of 0.015%.
