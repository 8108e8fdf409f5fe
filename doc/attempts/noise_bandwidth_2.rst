noise_bandwidth, attempt 2
==========================

Change: the lag-lead attenuation F(inf)/F(0) lowered from 0.05 to 0.037 (R2
of loopfilt from 25 to 18.6 kohm, R1 lengthened to keep R1 + R2), because
K_VCO at the 800 MHz point is above the plan's range at tt and ff and the
noise bandwidth goes with K_DC times a.

Figure: bl_mhz = 1.066 at tt, 0.897 at ss and 1.221 at ff, inside 0.7 to
1.4 MHz. pull_in_pct is 4.98, 4.20 and 5.71. The row is met.

Run: ``make model CORNER=tt``, ``CORNER=ss`` and ``CORNER=ff``, model fitted
to the schematic.
