Amplifier and PD offset, attempt 4
==================================

Change: as attempt 3, with the amplifier's output stage raised from 60 to
100 uA (M6 five times M3, M7 ten nbias units) so that the precharge settles
inside the BIAS state. This is the present design.

Figure: the amplifier alone gives 6.4 mV (3 sigma) at the Gilbert output by
Pelgrom at tt (6.7 mV at ss, 6.2 mV at ff) and 6.7 mV from ten seeded samples
at tt. The Gilbert cell with the amplifier gives 5.5 mV from ten samples,
against 2 mV. The precharge from vdd takes 0.492, 0.485 and 0.487 us at tt,
ss and ff.

Run: ``make bench BLOCK=loopamp``, ``make bench BLOCK=gilbert`` and ``make
bench BLOCK=precharge`` at tt, ss and ff, schematic, seeds 1 to 10.
