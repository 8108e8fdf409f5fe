First-edge null of the alignment detector, attempt 3
====================================================

Change: the precharge of sum in the spacing comparator of attempt 2 is timed
by clk180. sum is pulled to vdd while clk180 is high in periods 3 and 6 of a
reading (a nor2_1 of q3 and q6, a nor2_1 with clk180_b and an inverter), two
periods before each select, so both windows start from the same state and
the precharge's edges come from the same gate pin for both. clk180, a dummy
load before, now drives this path. The bench keeps two readings, one of each
chop, at each error, with 12 cycles at the first error and 9 at each other.

Figure: null_first_edge_ps read -2.57 at tt, -3.29 at ss and -2.32 at ff,
bracketed at every corner, and null_spacing_shift_ps read -0.15, -0.40 and
-0.29 (quad_270_0 within 0.12 degrees at the null). The replay of ideal clocks
into the cell alone read -0.05 ps at tt, against -1.15 ps in attempt 2.
Over 20 seeded mismatch samples at tt the chopped offset was 0.89 ps
(3 sigma, offset_first_edge_ps), worst -0.93 ps, and 2.77 ps with chop low
alone before the comparator's own offset.

Run: ``make bench BLOCK=aligndet CORNER=tt`` (and ``CORNER=ss``,
``CORNER=ff``), schematic, seeds 1 to 20 at tt, each read once in each chop
state at zero shift through the nominal gain.

Result: met the 4 ps target at every corner on nominal devices. What remains
of the first-edge figure is the pulse's pull on the clk270 edge (2 to 3.6 ps),
which the cell does not see because it reads the spacing that the quadrature
row reads.
