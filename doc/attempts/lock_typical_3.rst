lock_typical, attempt 3
=======================

Change: pdref's Ctrep enlarged to 5.7 um (replica delay 767 ps at tt), preset
steps limited to 10 mV and one vref code a link, tracking with the divider
moved to the state nearest the null.

Figure: the settling chain converged at 25 ps steps (div8 at 96.6 degrees,
residual 1.5 mV, vref code 38), but the measured run at 6.25 ps steps, started
from that state, moved to a new injection lock point 22 degrees away within
180 ns. It read locked = 0 (no slip, phase settle 431 ps, vctrl drift 23 mV
across the window), dj_pp_ps 323, spur_dbc -34.0 and power_mw 4.74, with
2429 s of CPU after the band table. The ring's phase per cycle depends on the
time step, so presets found at 50 steps a cycle do not hold at 200.

Run: bench/loop.py at tt from band 15 and vctrl 0.9706 V (the ring bench's
800 MHz point), outside CI, schematic.
