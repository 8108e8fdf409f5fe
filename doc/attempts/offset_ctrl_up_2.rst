ctrl_up offset, attempt 2
=========================

Change: ctrl_up is chopped. A new input, chop, exchanges the comparator's two
inputs through four transmission gates of minimum nfet_01v8 and pfet_01v8
(W=0.42, L=0.15) with a minimum inverter for chop_b in the cell. The logic
finds the vref code at which ctrl_up turns with chop low and with chop high,
each approached in the direction of its own walk, and places vref at the
mean, so the comparator's own offset cancels. The comparator itself was not
changed.

Figure: at the comparator input, the residual after combining was 0.021 mV
(3 sigma) over 20 seeded mismatch samples at tt, against 2 mV, and the worst
sample left 0.016 mV. The worst single-phase threshold of the same samples was
15.4 mV. At the nominal corners the residual was below 0.001 mV at tt, ss and
ff.

Run: ``make bench BLOCK=wincomp CORNER=tt`` (and ``CORNER=ss``,
``CORNER=ff``), schematic, seeds 1 to 20, with each threshold from a DC sweep
of vctrl about vref.

The figure is quasi-static. It holds for a decision that is read after
ctrl_up has settled from the chop edge (13.4 ns at tt and 14.4 ns at ss at
10 mV of overdrive), and the thresholds themselves were not read from a
transient walk at the logic's rate.
