Loop bench CPU time, attempt 1
==============================

Change: ``.options bypass=1`` beside ``method=trap klu`` in the ten-cycle
check deck of the loop bench at tt, the deck otherwise unchanged.

Figure: 123.7 s of CPU against 153.3 s without it, 19% less, on the same
load. Both runs took 16,438 time points. The result was not kept, because
the two runs disagree: the clk0 rising edges drift apart by 28.8 ps in the
second ring period and by 7.2 ns at the end of the ten cycles, and the mean
vctrl over the last 2,000 points reads 0.8777 V with bypass and 0.8994 V
without it. A device that is bypassed while its terminal voltages move
little keeps its old charge, and in the ring and the divider that is enough
to change the oscillation.

Run: the check deck written by ``make loop CORNER=tt`` at commit 363c97d
(schematic), run twice by hand with ngspice on one thread, beside the other
benches of the machine.
