Alignment detector single-state offset, attempt 1
=================================================

Change: the comparator's input pair went from W=2, L=0.3 to W=8, L=1
(about 1.8 mV of pair sigma by Pelgrom), the tail from W=2 to W=4, and the
cross-coupled NMOS and PMOS from W=1, L=0.15 to W=2, L=0.5. The sink stayed
at 40 uA.

Figure: on the nominal cell at tt the transfer fell from 1.053 to
0.888 mV a ps, because the pair's gate load adds to each cap. The latch was
too slow: 0.8 ns after q10 rose, late sat between the rails (0.2 to 1.4 V)
in 7 of the 14 readings, and one of the four fixed readings at -4 and +4 ps
decided against its held sign. The mismatch samples of the same run are not
used, because that draft of the bench started the token chain from an
initial condition that did not hold under mismatch (see the design notes).

Run: the cell bench (``bench/aligndet_cell.py``) at tt on the tree of
363c97d with the sizes above, schematic, nominal cell only.

Result: missed on speed before the offset could be read. The latch's
devices went back to L = 0.3 or less in the attempts that followed.
