ring_supply, attempt 1
======================

Change: a regulated ring supply. A new cell (ring_supply) regulated vring to
about 1.94 times nbias (about 1.52 V) with a 120 uA low-threshold input pair,
a PMOS mirror load, a 600 um PMOS pass device, a 0.51 pF Miller capacitor
and about 10 pF of MOS decoupling. The ring stages and the band-bank keepers
ran from vring, the output buffers and the divider from vdd. The vctrl device
went from W=10 to W=13 so that the bands still overlapped by 30% at ss on the
lower supply.

Figure: the ring bench's kvdd_mhz_v read -11.3, -11.0 and -8.3 MHz/V at tt,
ss and ff, and the range rows held at every corner and at the four crossings
(overlap 35.1% at ss). With the real bias cell, every supply moved 20 mV, the
ring's supply gain was still 113, 83 and 165 MHz/V, because nbias moves about
29 mV per volt of vdd and sets both the tail current and the regulator's
reference. The model fitted on the regulated ring gave bl_mhz 0.786, 0.602
and 1.038 and pull_in_pct 3.68, 2.82 and 4.85 at tt, ss and ff, so the noise
bandwidth and pull-in rows, met on the ring on vdd, failed at ss (K_VCO at the
operating point 99.5 MHz/V). The injection's stable zero moved from 0.360 to
0.332 of a ring period at tt, which put the FTL null 49 ps late (predicted DJ
63 ps) with the pdref trim made for the ring on vdd, and beta rose to 0.72.

The change was reverted, and the repository history holds it. It needs a bias cell whose nbias does
not follow vdd (a cascoded beta multiplier), the lag-lead attenuation raised
for the lower K_VCO at ss and the pdref trim made again before the loop can
run on it.

Runs: ``make bench BLOCK=ring CORNER=tt``, ss, ff and the four crossings,
``make bench BLOCK=ring_supply`` at tt, ss and ff (a bench of the ring
started from the bias cell), and ``make model CORNER=tt``, ss and ff, all on
the schematic.
