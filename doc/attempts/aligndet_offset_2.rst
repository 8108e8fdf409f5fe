Alignment detector single-state offset, attempt 2
=================================================

Change: input pair W=24, L=0.5 (12 um2, about 1.5 mV of pair sigma), tail
W=4, cross-coupled NMOS W=2, L=0.3 and PMOS W=1, L=0.3, latch resets and the
tail precharge wider (W=1 and 2), and the sink doubled to eight bias units
(80 uA) with the dump and window switches at W=2, to win back the transfer
lost to the pair's gate load.

Figure: transfer 1.040 mV a ps on the nominal cell at tt. Over 20 seeded
samples the chopped offset read 2.13 ps (3 sigma), against 1.13 ps for the
first cell in the same bench, and 14 of the 20 searches ended between -1
and 0 ps. The first reading of each sample decided late whatever its
shift, because its caps started 20 to 40 mV above the later readings: the
minimum reset switches (W=0.42) could no longer bring a cap and the wide
pair's gate back to vdd within q11's one period. The figure of 5.32 ps
(3 sigma) is therefore not a measurement of the comparator.

Run: ``bench/aligndet_cell.py`` at tt on the tree of 8e20052 with the sizes
above, schematic, seeds 1 to 20.

Result: void for the single-state figure; the reset switches were widened
in attempt 3.
