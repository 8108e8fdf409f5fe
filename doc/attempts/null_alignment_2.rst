First-edge null of the alignment detector, attempt 2
====================================================

Change: a spacing comparator replaced the sampler. A steady 40 uA sink is
steered by one switch onto one of two 20 fF caps during the clk270-to-clk0
window across the injection pulse and during the same window five periods
after the previous pulse, and a StrongARM latch compares the caps once a
reference cycle. A token chain on clk0, armed by cappulse, picks the windows,
and chop swaps the caps. The node sum between the window switch and the
select switches was precharged to vdd whenever neither select was high, with
its precharge gate driven from q5 and q8 through one nor2_1 and an inverter.

Figure: the null was bracketed at every corner. null_first_edge_ps read
-3.67 at tt, -4.14 at ss and -3.34 at ff, and the spacing shift that the cell
compares read -1.21, -1.34 and -1.31 ps at its null. The rest of the first-edge
figure is the pulse's own pull on the clk270 edge, 2 to 3.6 ps over the six
errors. A replay of ideal clocks into the cell alone read a null of -1.15 ps
at tt in both chop states, and swapping the two inputs of the nor2_1 moved it
to +1.22 ps: the precharge released on a different gate pin for each window,
so the start of each cap depended on which window it served. Over the first
six seeded mismatch samples at tt the chopped offsets were -1.84, -0.36,
1.34, 1.09, -0.18 and 0.08 ps.

Run: ``make bench BLOCK=aligndet CORNER=tt`` (and ``CORNER=ss``,
``CORNER=ff``), schematic, with 14 cycles at the first error, 11 at each
other and four readings kept at each. The tt run was stopped after six of
the twenty seeds, once the cause above was found.

Result: missed the 4 ps target at ss by 0.14 ps. The cell's own order offset
(-1.2 to -1.3 ps) and its spread over mismatch come from the precharge of sum.
