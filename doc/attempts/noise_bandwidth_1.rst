noise_bandwidth, attempt 1
==========================

Change: none. This is the first run of the model bench on the merged blocks.

Figure: bl_mhz = 1.448 at tt and 1.671 at ff, above the 1.4 MHz limit, and
1.200 at ss. K_VCO at the 800 MHz point is 176.6 MHz/V at tt (band 14) and
195.5 MHz/V at ff (band 22), above the 120 to 170 MHz/V of the plan, while
K_PD (0.297 to 0.310 V/rad), K_AMP (2.83) and a (0.0496) are on target.
Holding the row needs K_VCO at or below about 170 MHz/V at tt and 160 MHz/V
at ff, or a lower K_AMP F(0).

Run: ``make model CORNER=tt``, ``CORNER=ss`` and ``CORNER=ff``, model fitted
to the schematic.
