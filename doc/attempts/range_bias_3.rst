Ring range with the bias cell, attempt 3
========================================

Change: nring as in attempt 2 (R7 at 265 um), with the band bank's switched
units enlarged from 1.0 to 1.15 um and the b0 unit from 1.1 to 1.265 um, so
that band 63 comes down further where nring is high. The fixed capacitor,
the switches and the keepers are unchanged.

Figure: band 0 at vhi reached at least 960.6 MHz (ss, 125 C, 1.71 V) and
band 63 at vlo came down to at most 454.9 MHz (ff, -40 C, 1.89 V) over the
twelve conditions. The ring bench, now driving the tails from the bias cell,
gave a least band overlap of 68.4, 63.9 and 73.6% at tt, ss and ff, K_VCO of
175, 208 and 140 MHz/V and a supply gain of 52, 33 and 33 MHz/V.

Run: ``signoff sim signoff/raiclk.toml ring_bias`` on commit bd3c12b, and
``make bench BLOCK=ring CORNER=tt|ss|ff`` on commit 6cf136a (schematic).

Result: both range rows met at every condition.
