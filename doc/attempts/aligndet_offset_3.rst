Alignment detector single-state offset, attempt 3
=================================================

Change: attempt 2 with the cap reset switches Mrsta and Mrstb at W=2, and
both caps set to vdd at the start of each bench run.

Figure: transfer 1.054 mV a ps at tt, and 1.041 at ss. Over 20 seeded
samples at tt the chopped offset read 0.30 ps (3 sigma, worst 0.33 ps) and
the single-state offset 10.26 ps (3 sigma, worst -5.5 ps). The searches'
turns against each sample's own held null put the comparator's offset at
about 3 mV sigma, twice the pair's Pelgrom figure, so the latch's devices
carry most of it. At ss the latest change of late came up to 1.0 ns after q10
rose, inside q10's 1.25 ns.

Run: ``bench/aligndet_cell.py`` at tt (seeds 1 to 20) and ss (nominal) on
the tree of 8e20052 with the sizes above, schematic.

Result: missed 6 ps. The wider reset brought the chopped offset down from
1.13 ps (first cell) to 0.30 ps, because a reading no longer starts from
what the last one left on its caps.
