drawn_range_high, attempt 2
===========================

Change: the spine was replaced by top-plate columns on metal 4 that run
through the arrays, shielded from the substrate by the bottom plates, and the
stage centre was widened.

Figure: code 0 at vctrl 1.25 V ran at 665 MHz at tt. A full ring bench run
read a top band of 663.1 MHz, a lowest band of 272.0 MHz and 62.6% overlap.

Run: ``signoff sim signoff/ring.toml ring --corner tt`` on the extracted
netlist. The bench stopped at its tuning step because no band holds 800 MHz,
and the figures were read from its band_table.csv.
