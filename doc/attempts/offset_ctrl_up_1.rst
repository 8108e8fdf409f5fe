ctrl_up offset, attempt 1
=========================

Change: none to the comparator. The wincomp testbench now loads vref with the
loop amplifier and prints the ctrl_up offset by Pelgrom and from ten seeded
mismatch samples.

Figure: at the comparator input, 23.7 mV (3 sigma) by Pelgrom from the
PDK's matching constants at tt (19.5 mV from the input pair, pfet_01v8_lvt
16/0.35, and 13.5 mV from the load pair, nfet_01v8 1/1), and 16.8 mV from ten
seeded mismatch samples, against 2 mV. With the resized loop amplifier in the
same deck the ten samples gave 31.2 mV.

Run: ``make bench BLOCK=wincomp CORNER=tt``, schematic, seeds 1 to 10.

With the lvt matching constant, 2 mV needs about 800 um2 in each input device,
about 6 pF of gate on vctrl, where C3 is 0.4 pF, so the sizes were not placed.
An nfet_01v8 pair would need about a tenth of that area, but at vlo (0.52 V at
ss) its gate-source voltage leaves almost nothing for its tail. That pair was
estimated by hand and not simulated. The comparator needs another input stage
before this limit can be met.
