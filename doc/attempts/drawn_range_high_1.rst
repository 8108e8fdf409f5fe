drawn_range_high, attempt 1
===========================

Change: the first drawing of the ring in layout/ring.tcl. The top plates of
each band bank were fed from a metal 4 spine with a bar above every
capacitor array, and every stage transistor was a single finger.

Figure: code 0 at vctrl 1.25 V ran at 656 MHz at tt, against the 800 MHz
that the highest band must reach.

Run: a probe of the ring bench's deck (bench/ring.py, code 0 at the top of the
window) on the netlist that ``make layout`` extracted, tt. No full bench run
was made on this drawing.
