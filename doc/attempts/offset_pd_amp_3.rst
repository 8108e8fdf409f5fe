Amplifier and PD offset, attempt 3
==================================

Change: the loop amplifier's input pair, lvt mirror and output device were
all made 16/2 (the same W/L as before, 16 times the area), and a 77 fF MIM
capacitor was placed across RB2 to cancel the pole that the larger input gates
put in the feedback factor. The Gilbert cell was that of attempt 1.

Figure: the amplifier alone gave 6.4 mV (3 sigma) at the Gilbert output by
Pelgrom and 6.7 mV from ten seeded samples at tt (6.7 mV and 6.2 mV by Pelgrom
at ss and ff), and the Gilbert cell with the amplifier gave 5.5 mV from ten
samples, against 2 mV. The closed-loop bandwidth fell from 18.8 to 9.3 MHz at
tt (6.3 MHz at ss), and in hold the amplifier rang near 5 MHz into the 20 pF
of the filter. The precharge from vdd took 0.643 us at ss and 0.642 us at tt,
beyond the 0.64 us of the BIAS state.

Run: ``make bench BLOCK=loopamp``, ``make bench BLOCK=gilbert`` and ``make
bench BLOCK=precharge`` at tt, ss and ff with the changed schematic,
schematic figures, seeds 1 to 10. Two precharge runs at tt with the netlist
edited, one with the nulling resistor raised to about 7 kohm and one with the
output device returned to 4/0.5, did not bring the precharge back.
