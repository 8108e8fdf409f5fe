Alignment detector single-state offset, attempt 4
=================================================

Change: attempt 3 with the tail at W=8, the cross-coupled NMOS at W=4,
L=0.3, and the sink at twelve bias units (120 uA) with the dump and window
switches at W=3. A latch at W=4, L=0.5 and PMOS W=2, L=0.5 was tried first
on the nominal cell and dropped: at tt one of its fixed readings decided
against the held sign, and at ss its decisions did not order with shift.

Figure: transfer 1.257 mV a ps at tt. Over 20 seeded samples the
single-state offset read 8.08 ps (3 sigma, worst -4.5 ps) and the chopped
offset 0.25 ps (3 sigma, worst 0.31 ps). Split by sample, the comparator's
own part (each search's turn less the sample's held null in chop low) is
6.68 ps (3 sigma), and the held null in chop low alone 5.24 ps. The second
part changes sign with chop (the two states' held nulls cancel to 0.25 ps),
so it belongs to the caps' ratio, which the wide pair's gate now shares.

Run: ``make bench BLOCK=aligndet_cell CORNER=tt`` at 6408e8c, schematic,
seeds 1 to 20 (the same figures as the first run of these sizes on the tree
of 8e20052).

Result: missed 6 ps, and kept as the cell. The comparator's part scaled with
the larger tail and latch (9.81 to 6.68 ps) while the caps' part grew with
the pair's gate (4.67 to 5.24 ps), so another step along the same lines
trades one against the other. A preamplifier ahead of the latch, with a
small input pair and its own chop, or larger MIM caps with more sink current
(the 500 MHz window then swings further), are what is left.
