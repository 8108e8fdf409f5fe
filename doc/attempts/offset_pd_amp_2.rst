Amplifier and PD offset, attempt 2
==================================

Change: the loop amplifier's input pair was made nfet_01v8 16/2, and its lvt
mirror and output device 4/4 (the output device three times the mirror), with
the Gilbert cell of attempt 1. The netlist of the amplifier was edited for
this run and the schematic was not changed.

Figure: the amplifier alone gave 11.9 mV (3 sigma) at the Gilbert output by
Pelgrom, but its gain at vref mid fell to 1.32, its output stopped at 1.25 V
and ten seeded samples spread by 90.7 mV (3 sigma). The mirror's source-gate
voltage at W/L = 1 put the drains of the input pair below their gates, and
the pair left saturation.

Run: ``python3 -m model.benchrun loopamp tt`` with the edited netlist,
schematic, seeds 1 to 10.
