Ring range with the bias cell, attempt 1
========================================

Change: the band bank and the tail were sized for the bias cell's spread,
with the bias cell unchanged. The switched capacitor units grew from 1 um to
1.35 um (b0 from 1.1 um to 1.48 um), the fixed capacitor of each node fell
from 2 um to 1.4 um, and the tail of each stage grew from 30 to 32 units.

Figure: both range rows with the bias cell held at all twelve crossings, with
825 MHz for band 0 at ss, -40 C, 1.71 V and 474 MHz for band 63 at ff,
125 C, 1.89 V. The ring bench then read a least band overlap of 29.3% at ss
(codes 0 and 1) against 30%, and a supply gain of 156 MHz/V at ss against
124 MHz/V before. A smaller b0 moved the least overlap to other codes and
never reached 30% (29.7% at 1.43 um). Without the fixed capacitor the top at
ss, -40 C, 1.89 V fell to 733 MHz. The capacitor area of a node grew by 74%.

Run: ``signoff sim signoff/raiclk.toml ring_bias`` and ``make bench
BLOCK=ring CORNER=tt|ss|ff`` at commit 951285d of branch fix-bank, which was
not merged (schematic).

Result: the range rows met, band_overlap missed at ss.
