lock_typical, attempt 2
=======================

Change: the loop run follows the start-up sequence, tracking with the
injection off, then injection with secant steps on the filter preset. pdref's
replica delay was 457 ps.

Figure: no lock. After tracking, the injection held the ring (clk0 503 to
520 ps after the reference edge in every cycle) with div8 at 107.5 degrees
against a detector null of 96.25 degrees, so the amplifier pulled 165 mV away
from vctrl, and the next secant step of 35 mV slipped the injection by one
clk0 period.

Run: bench/loop.py at tt, band 15, vctrl 0.971 V, tracking and injection
links of 30 to 40 reference cycles at 25 ps steps.
