Alignment detector design notes
===============================

1 Design
--------

The alignment detector (``cells/aligndet.sch``) is a spacing comparator. It
reads the shift of the first stage-2 edge after the injection pulse against
the undisturbed ring as the clk270-to-clk0 spacing across the pulse less the
same spacing in an undisturbed ring period, both in the time domain. It needs
no sampling instant, no gated cycle and no connection to the ring nodes.

In the core's lock point the pulse centre sits 0.25 to 0.38 of a ring period
after the falling stage-2 crossing, so it falls between the clk270 and clk0
rising edges, and the first stage-2 edge after it is the clk0 rising edge. The
window from clk270 rising to clk0 rising (a NOR of clk270_b, clk0 and the
select) is a quarter period wide in an undisturbed period and carries the
first-edge shift in the period of the pulse.

A steady 120 uA sink, twelve units mirrored from nbias through a 19 ns filter,
runs into a dump switch to vdd except during a selected window, when one PMOS
switch (Mwin) steers it to the node sum. Two select switches, static during a
window, connect sum to cap A or cap B (20 fF MIM each, reset to vdd). Each cap
therefore falls by the length of its own window, about 1.0 mV a picosecond,
and the window is timed by the same switch for both caps. Because the sink
never stops, it starts every window settled. sum is precharged to vdd while
clk180 is high two periods before each select, so both caps start from the
same state, and the precharge's edges come from clk180 for both windows. A
StrongARM latch then compares the two caps, and a NOR set-reset latch holds
the decision on late. The latch's input pair is W=24, L=0.5 (12 um2) for
matching, and its gate load on each cap is about as large as the rest of the
cap, which is why the sink carries three times the 40 uA of the first cell
(section 7) for the same held voltage a ps. The cap resets are W=2, so that q11's one period brings a cap and
that gate back to vdd.

The windows are picked by a token chain of dfxtp_1 flops. cappulse, the
always-enabled pulse copy of the core, sets a NOR latch (arm) at the pulse. The
first flop (q1) takes arm on the next clk90 rising edge and clears the latch,
and ten more flops on clk0 (q2 to q11) pass the token on, one ring period each.
q5 selects the undisturbed window five periods after the pulse, once stage 1's
local bias has recovered, and q8 selects the window across the next reference
cycle's pulse, eight periods after the arming one. q10 fires the comparator and
q11 resets the caps. A new reading starts at every pulse and the readings
overlap, so the cell gives one decision every reference cycle.

Chop swaps the roles of the two caps. It is taken into a flop on q3's rising
edge, while no select is high. With chop low cap A takes the window across the
pulse, and with chop high cap B does. The offsets of the select switches, the
reset switches, the caps and the comparator then change sign with chop, and
the logic combines the two readings.

The cell contains 34 standard cells (12 of them flops), 20 transistors, a MOS
capacitor, a resistor and two MIM capacitors. Its ports are listed in the
following table.

======== ========= ===============================================================
Port     Direction Description
======== ========= ===============================================================
vdd, vss supply    1.71 to 1.89 V
clk0     input     outbuf output of s2p, s2n; its rising edge closes the window
clk90    input     outbuf output of s4p, s4n; clocks q1
clk180   input     outbuf output of s2n, s2p; times the precharge of sum
clk270   input     outbuf output of s4n, s4p; its rising edge opens the window
cappulse input     always-enabled pulse copy; its rising edge arms a reading
chop     input     swaps the caps; taken about 2.5 ring periods after the pulse
nbias    input     bias of the ring; gate load only, through 40 kohm
late     output    high when cap A ends below cap B; held between decisions
======== ========= ===============================================================

1.1 Sign convention
~~~~~~~~~~~~~~~~~~~

The first-edge shift is the first stage-2 crossing after the pulse less the
undisturbed ring's crossing, positive when the edge comes late. The
correction per pulse is Tref less eight free-running periods, positive where
the pulse retards a ring that runs fast. The logic takes

.. code-block:: text

   first_late = late XOR chop

with the chop of the reading that late reports, which was driven two
reference cycles before the refclk edge that reads late. first_late high means
that the spacing across the pulse is longer than the undisturbed one, so the
first edge comes late. In the bench runs the first-edge shift rose with the
correction per pulse at every corner (0.9 to 2 ps a ps), so first_late high
means that the correction is too positive and the ring runs fast. K_VCO is
positive at every corner (ring design notes, section Results), so the ring
must run slower at a lower vctrl, and the centring must step vref
down while first_late is high and up while it is low.

1.2 Reading sequence
~~~~~~~~~~~~~~~~~~~~

The events of one reading are listed in the following table, in ring periods
T0 from the start of the period that holds the arming pulse (clk0 rising at 0,
clk270 rising at 0.75 T0). The flop outputs change 285 to 516 ps after their
clock edge over the corners (section 3), so every select and control settles
before the clk270 edge that can open a window.

======= ============================ ============================================
Signal  High during                  Action
======= ============================ ============================================
arm     pulse to about 1.6 T0        set by cappulse's rising edge
q1      1.25 to 2.25 T0 (clk90)      takes arm, clears it
q3      3 to 4 T0                    rising edge takes chop; sum precharged
                                     3.5 to 4 T0
q5      5 to 6 T0                    selects the window 5.75 to 6 T0
q6      6 to 7 T0                    sum precharged 6.5 to 7 T0
q8      8 to 9 T0                    selects the window 8.75 to 9 T0, across the
                                     next reference cycle's pulse
q10     10 to 11 T0                  fires the comparator; late settles within
                                     1.3 ns (section 3.2)
q11     11 to 12 T0                  resets both caps to vdd
======= ============================ ============================================

The arm latch is set at the pulse's rising edge, about 100 ps before its
centre, and q1 takes it on the first clk90 rising edge after it. The pulse
centre sits 0.75 to 0.90 T0 after clk0 rising over the corners, so the latch
is set at 0.65 to 0.95 T0 with the gate delays, half a period or more after the
previous clk90 edge (0.25 T0) and about 0.3 T0 (375 ps at 800 MHz) before the
next one (1.25 T0 plus the buffer). The choice therefore holds for a pulse
centre anywhere from about 0.5 to 1.1 T0 after clk0 rising, and with more
margin in the 500 MHz band. q8 selects the period that holds the next pulse
because the ring is locked, eight periods to a reference cycle. The cap reset
ends a full period before the next reading's first select, so its release
never falls on a select edge.

1.3 Loads
~~~~~~~~~

Each of clk0, clk90, clk180 and clk270 drives one clkinv_1 input in the cell
and nothing else, so the four phases see equal loads and the quadrature is
kept. cappulse drives one nor2_1 input. The small-signal input capacitance at
mid-supply and 800 MHz, read from the cell alone, is given in section 3. With
the cell in place the bench's ring ran at 799.92 to 799.99 MHz on the ring
bench's 800 MHz point, so the cell does not move the ring's band table.

2 Testbench
-----------

``bench/aligndet.py`` (``make bench BLOCK=aligndet CORNER=<corner>``) builds
the ring deck of the phase-response bench (ring, band banks, switches, an
output buffer on every node with 50 fF on the stage-2 and stage-4 outputs,
refbuf, pdref and pulsegen on the stage-1 switch gate, a 50 ohm reference at
100 MHz), a second pulsegen as cappulse loaded as in the core, and the
detector on the four stage-2 and stage-4 buffer outputs. Every run uses the
loop's maximum step of 6.25 ps.

The ring is tuned to 800 MHz on the ring bench's deck. A 300 ns run at four
times the step settles refbuf's coupling and the sink's bias filter with the
pulse off, and a 40 ns run at the loop step reads the free-running frequency
and cappulse's delay with the detector in place. The measured run starts its
reference so that the first pulse centre falls 0.33 of a period after a
falling stage-2 crossing, which is the lock point of the core, and the bench
stops if the first crossing after any pulse falls. vctrl is then set from
K_VCO for six free-running errors (-0.1, -0.05, -0.02, 0.02, 0.05 and 0.1%) and
forced through 1 kohm, with no tracking loop, 12 cycles at the first error and
9 at each other, pulses every cycle and chop alternating from cycle to cycle.
The last two readings of each error, one in each chop state, are kept, after
at least five cycles of settling.

Each reading gives the following figures.

* The free-running period, from a line through the rising stage-2 crossings
  from 4.5 ns after a pulse to the next one, and the correction per pulse.
* The first-edge shift at the pulse that closes the reading, against the
  crossings of the same sense from 4.5 ns after the previous pulse carried on by
  whole periods.
* The clk270-to-clk0 spacing across that pulse less a quarter of the mean
  period (quad_270_0, in degrees), and less the undisturbed spacing that the
  cell compares it with (spacing_shift).
* The held voltage, the undisturbed cap less the cap across the pulse just
  before q10 rises, and late combined with chop.

The null is where the mean held voltage of the two readings crosses zero,
found between the two errors about the sign change, and it is given as
first-edge shift, spacing shift and correction per pulse.

The bench also reads the select release against the precharge of sum: the
least time from a select switch opening to Mpsum turning on
(select_to_precharge_ps), and from Mpsum turning off to the next select
switch closing (precharge_to_select_ps). With ``--low`` it runs at a
62.5 MHz reference on the band that the loop's search picks for 500 MHz.

2.1 Cell bench
~~~~~~~~~~~~~~

``bench/aligndet_cell.py`` (``make bench BLOCK=aligndet_cell
CORNER=<corner>``, and the aligndet_cell bench of the sign-off) reads the cell
alone on ideal clocks at 800 MHz (40 ps edges, from one B-source waveform a
quarter period apart) with a 200 ps cappulse 0.8 T0 after clk0 rising and
nbias from eight bias units. A reading's spacing shift is a shift of the clk0
edge that closes its window across the pulse. The first reference cycle of
each run is a lead-in, and both caps start at vdd.

Each reading gives the held voltage 30 ps before q10 rises and late 2.5 ns
after it, as the logic reads it much later. The decision is searched
in-circuit: after each reading a behavioural current steps a shift node by
8, 4, 2, 1 and 0.5 ps against late, so five readings bracket the turn of
the comparator's decisions to within 0.5 ps over +-15.5 ps. The turn lies
midway between the largest shift decided early and the smallest decided late;
decisions that do not order with shift stop the bench, and a search with all
its decisions alike is reported as clipped.

At every corner the nominal cell is read at -4 and +4 ps in each chop state
and searched in each. Its gain and held null per chop state come from a line
through all of its readings, and wrong_decisions counts the fixed readings
that decide against their held sign. At tt, each of seeds 1 to 20 is
searched in chop low and read once in chop high at zero shift. The chopped
offset is the mean of the two states' held nulls less the nominal one (chop
high through chop low's gain), and the single-state offset is the turn in
chop low, comparator in. Both are given as 3 sigma over the 20 samples.

The planted fault aligndet_reversed (``tests/faults/aligndet_reversed.patch``)
exchanges the gates of the comparator's input pair. Applied to a copy of
b627f78 and run at ff, the bench read wrong_decisions 4 (of 4) and both
searches clipped at +15 ps, while the transfer moved by 3%, so the
aligndet_decisions row fails.

3 Results
---------

3.1 Ring bench with the first cell
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures of the following table are from the schematic, made by ``make
bench BLOCK=aligndet CORNER=<corner>`` on the tree before 8e20052, with the
first cell (input pair W=2, L=0.3, 40 uA sink, section 7). They have not been
made again at tt, ss and ff with the present cell, whose held voltage a ps,
supply current and late timing differ (sections 3.2 and 3.3). Ranges run over the six free-running errors, and the
pulse phase is the pulse centre after the falling stage-2 crossing before it.

==================================== ================ ================ ================
Figure                               tt               ss               ff
==================================== ================ ================ ================
Band, K_VCO (MHz/V)                  14, 178.3        8, 148.5         22, 195.4
Free-running, detector in (MHz)      799.92           799.99           799.94
Free-running error (%)               -0.112 to 0.091  -0.118 to 0.085  -0.117 to 0.096
Pulse phase (T0)                     0.342 to 0.377   0.358 to 0.397   0.324 to 0.374
Correction per pulse (ps)            -11.2 to 9.1     -11.8 to 8.5     -11.7 to 9.6
First-edge shift (ps)                -21.0 to 4.2     -17.7 to 2.1     -35.0 to 6.5
Spacing shift (ps)                   -18.0 to 6.5     -16.0 to 5.7     -33.8 to 8.4
quad_270_0 (degrees)                 -5.08 to 1.79    -4.48 to 1.58    -9.63 to 2.32
Held voltage a ps (mV)               1.010            1.016            1.212
Decisions against the held sign      0 of 12          0 of 12          0 of 12
null_correction_ps                   3.29             2.58             3.49
null_first_edge_ps                   -2.57            -3.29            -2.32
null_spacing_shift_ps                -0.15            -0.40            -0.29
quad_270_0 at the null (degrees)     -0.06            -0.12            -0.12
Correction at zero first edge (ps)   5.47             6.21             4.94
q10 after clk0 rising (ps)           374              516              285
late after q10 rising (ps)           412              552              293
Supply current (uA)                  230.8            220.7            242.8
Load on each clock (fF)              2.71             2.27             2.95
Load on cappulse (fF)                2.01             1.99             2.06
CPU of the bench (s)                 1283             742              897
==================================== ================ ================ ================

Every null was bracketed between two of the six errors. The detector's null
sits within 0.4 ps of zero spacing shift, and quad_270_0 there is within
0.12 degrees, at every corner. The first-edge shift at the same point is
-2.3 to -3.3 ps, inside the 4 ps target. The difference is the pulse's pull
on the clk270 edge, which comes 2 to 3.6 ps early in the period of the pulse,
so the spacing across the pulse reads longer than the first-edge shift by that
much. The clock-to-select delay (q10 stands for all selects) leaves at
least 420 ps before the clk270 edge that opens a window, at ss. The load excludes any route. The supply current is mostly the
flop chain and clock inverters switching at 800 MHz, with the 40 uA sink.

3.2 Cell bench
~~~~~~~~~~~~~~

The figures of the cell alone on ideal clocks, from the schematic of the
present cell, are listed in the following table. The tt column is ``make
bench BLOCK=aligndet_cell CORNER=tt`` at ebd27bf, and the other columns the
same bench at 145c77e, whose netlist is the same.

======================================= ========== ========== ========== ==========
Figure                                  tt         ss         ff         slow_cold
======================================= ========== ========== ========== ==========
held_mv_per_ps                          1.007      0.980      1.099      0.845
Null of the two chop states (ps)        0.032      -0.088     -0.235     0.182
Turn in chop low, chop high (ps)        0.5, 0.5   -0.5, -0.5 -0.5, -0.5 0.5, 0.5
wrong_decisions (of 4)                  0          0          0          0
late_settle_ps                          1075       1274       762        768
Mismatch samples                        20         none       none       none
chopped_offset_ps (3 sigma)             0.312
Worst chopped sample (ps)               0.294
single_state_offset_ps (3 sigma)        11.569
Worst single-state sample (ps)          -7.500
CPU of the bench (s)                    748.3      64.7       72.9       64.5
======================================= ========== ========== ========== ==========

The nominal turns lie within the search's 0.5 ps of the held null, and no
search was clipped. late settles within 1.08 ns of q10 rising at tt and
within 1.27 ns at ss, where q10's one period of 1.25 ns ends and the latch is
reset, so a decision at ss and 800 MHz is whatever the latch reached by then.
That margin is gone at ss, and the 500 MHz band has 2 ns. The single-state
offset misses the 6 ps of the plan (section 7). The tt run spent most of its
CPU on the 20 samples, read three at a time, and its 12.5 CPU-minutes are
above the 10 that were aimed at: a sample costs seven reference cycles, one of
them the lead-in.

3.3 The 500 MHz band and slow_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ring bench was run with the present cell at two further points, both at
145c77e: at tt on the band that the loop's search picks for 500 MHz with a
62.5 MHz reference (``bench/aligndet.py --low`` in a run folder laid out as
``make bench`` does), and at slow_cold (ss, 1.71 V, -40 C, high passives) at
800 MHz (``bench/aligndet.py`` in the same way). The figures are from the
schematic and listed in the following table.

==================================== ================ ================
Figure                               tt, 500 MHz      slow_cold
==================================== ================ ================
Band, K_VCO (MHz/V)                  39, 82.4         4, 168.6
Free-running, detector in (MHz)      500.019          799.995
Free-running error (%)               -0.108 to 0.095  -0.122 to 0.076
Pulse phase (T0)                     0.356 to 0.385   0.275 to 0.304
Correction per pulse (ps)            -17.2 to 15.1    -12.2 to 7.6
First-edge shift (ps)                -25.8 to 13.6    -26.1 to -3.5
Spacing shift (ps)                   -22.4 to 13.8    -23.7 to -1.5
quad_270_0 (degrees)                 -3.95 to 2.38    -6.67 to -0.45
Held voltage a ps (mV)               0.554            0.828
Null bracketed                       yes              no, by a line
null_correction_ps                   2.14             8.67
null_first_edge_ps                   -1.46            -2.23
null_spacing_shift_ps                -0.10            -0.26
select_to_precharge_ps               741.8            261.7
precharge_to_select_ps               324.9            1730.1
Supply current (uA)                  251.4            295.7
CPU of the bench (s)                 855              784
==================================== ================ ================

At the 500 MHz band the null was bracketed and sits 0.10 ps of spacing shift
from zero. At slow_cold every reading held a negative voltage, so the null
comes from a line through the six errors, 1.1 ps of
correction beyond the last one, and sits 0.26 ps of spacing shift from zero.
The first-edge shift at the null is -1.5 and -2.2 ps, inside the 4 ps target.

A select switch opens at least 262 ps before the precharge of sum turns on at
slow_cold, and 742 ps at the 500 MHz band, and the precharge turns off at
least 325 ps before a select switch closes, so the select release clears the
clk180 precharge at both points. The least time after a select opening is
the 800 MHz one, where half a ring period is 625 ps.

The ring bench still reads late 0.8 ns after q10 rises, earlier than the
present cell settles (section 3.2), so its decisions do not check this cell.
Two of twelve at the 500 MHz band (held 3.2 and -4.2 mV) and both at the last
error at slow_cold (-1.1 mV) went against the held sign, and whether they
are the state before the decision was not checked. The held voltages and
nulls do not depend on it. The bench reads late 2.5 ns after q10 from the
commit that follows these runs.

4 What is left after chop
-------------------------

Chop cancels the offsets that belong to a cap or to a side of the
comparator: the select and reset switches, the cap ratio and the latch. What
is left belongs to the order of the two windows, because the window across the
pulse is always the second one, and to the ring itself.

* The order offset of the cell. With the precharge of sum timed by clk180 for
  both windows, the cell bench reads 0.07 ps at tt and -0.08 ps at ss and
  ff, and the chopped mismatch spread is given in section 3.2.
* The pulse's pull on clk270. The cell nulls the spacing across the pulse,
  which is what the quadrature row reads, and the first-edge shift at its
  null is -2.3 to -3.3 ps. A window opened by clk180 would read the first
  edge itself, but at ss the selects change only about 100 ps before a
  clk180 edge at 800 MHz.
* The ring-side residual. The spacing shift at the null is -0.15 to -0.40 ps
  with the first cell against -0.05 ps on ideal clocks, and -0.08 ps (500 MHz
  band) and -0.49 ps (slow_cold) with the present one. It comes from the
  ring's own clock waveforms and from the pulse's disturbance of nbias, which
  the 19 ns filter reduces, and the runs do not separate the two.
* Noise. The runs hold no transient noise. kT/C of 20 fF is 0.45 mV, about
  0.45 ps a reading at 1.0 mV a ps, and the logic reads many readings in
  each chop state.

The logic finds the code at which each chop state's reading turns and sets
vref to their mean, as the chopped ctrl_up does before injection, so only the
chopped offset is left. An earlier rule stepped only where the readings of
both chop states agreed, which left a dead band as wide as the unchopped
offset (section 3).

5 Needs of the core and the logic
---------------------------------

The core must add the cell with the connections listed in the following
table.

========== =================================================================
Port       Connection
========== =================================================================
clk0..270  the four clock nets after the outbufs; no dummy is needed, because
           the cell loads all four alike
cappulse   the existing always-enabled pulse copy; the cell adds one nor2_1
           input, about 2 fF, which moves the lock-point capture by a few ps
chop       the logic's chop, which can be shared with wincomp, because ctrl_up
           steers the centring only before injection and the cell only in
           LOCKED
nbias      the bias cell's nbias; gate load only, through 40 kohm
late       a new core output, align_late, to the logic
========== =================================================================

The logic must meet the following rules.

* chop is taken on q3's rising edge, about 2.5 ring periods after the pulse
  centre (3 ns at 800 MHz, 5 ns at 500 MHz, after the pulse), so it must
  change within 2 ns of refclk's rising edge and hold for the rest of the
  cycle.
* A reading armed by the pulse of cycle n uses the chop of cycle n, and late
  changes about two ring periods after the pulse of cycle n + 1. It is steady
  at the refclk edge that ends cycle n + 1, which takes it with no
  synchroniser, so first_late = late XOR chop uses the chop driven two edges
  earlier.
* After inj_en rises, and after each chop change, the first two readings are
  dropped. The sequencer's CHOP_SETTLE of 8 cycles covers both.
* The centring steps vref down while first_late is high (section 1.1), and it
  combines the two chop states by their mean.

The cell draws 0.30 mA from vdd at slow_cold and 800 MHz and 0.25 mA at tt on
the 500 MHz band (section 3.3), against 0.23 mA at tt for the first cell. It
runs whenever the ring and cappulse run, so its output before injection means
nothing and must be ignored.

The core (spice/raiclk_core.spice) holds the cell as listed above, with its
own chop input, align_chop, beside wincomp's chop, and the logic synchronises
align_late in two flops. The synchroniser and the detector's own two cycles
fall inside CHOP_SETTLE, so the logic takes late XOR align_chop with the
present align_chop. In the loop run align_chop toggles every ten reference
cycles from the preset on, so that the window holds ten readings in each chop
state, and the bench reads late half a reference cycle after the pulse that
follows the arming one.

6 The first design
------------------

The first design sampled s2p and s2n onto 2 fF hold pairs at cappulse's
falling edge in a normal and in a gated cycle and compared the two held
differences in a four-input latch. Its null was never bracketed (2.8 ps at tt
and 5.2 ps at ss from a line, none at ff), because the sampling instant is a
delay of the reference path while the crossing is a share of the ring period:
the instant sat 96 to 39 ps before the crossing at tt and 224 to 182 ps before
it at ff. The four-input latch compared single nodes far from the crossing,
the sampling kick moved the ring by up to 2.8 ps, and the gated cycles made
sub-reference spurs of -47 to -68 dBc. The spacing comparator replaces the
sampling instant by the ring's own edges, needs no gated cycle and loads the
buffer outputs instead of the ring nodes.

7 Comparator offset
-------------------

The first cell's comparator (input pair W=2, L=0.3, latch at W=1, L=0.15)
was read at 363c97d on a draft of the cell bench (late read 0.8 ns after q10,
the caps left to the initial solution) at tt over seeds 1 to 20: 12 of the 20 searches in
chop low decided alike over the whole +-15.5 ps, so its single-state offset
is at least 38.2 ps (3 sigma), against 6 ps. Its chopped offset read
1.13 ps. Five attempts followed (doc/attempts, aligndet_offset 1 to 5), and
the fifth is the cell of section 1.

======================================= ========== ========== ========== ========== ==========
Figure at tt, 20 samples                first      attempt 2  attempt 3  attempt 4  attempt 5
======================================= ========== ========== ========== ========== ==========
Input pair (um)                         2/0.3      24/0.5     24/0.5     24/0.5     24/0.5
Sink (uA)                               40         80         80         120        120
Dump switch width (um)                  1          2          2          3          1
Transfer (mV a ps)                      1.053      1.040      1.054      1.257      1.007
single_state_offset_ps (3 sigma)        >= 38.2    void       10.26      8.08       11.57
Comparator's own part (3 sigma, ps)                           9.81       6.68       7.58
Held null, chop low (3 sigma, ps)                             4.67       5.24       10.12
chopped_offset_ps (3 sigma)             1.13       2.13       0.30       0.25       0.31
======================================= ========== ========== ========== ========== ==========

The single-state offset is the sum of two parts, read apart from each
sample: the comparator's own part (each search's turn less the sample's held
null in chop low) and the held null of chop low alone, which changes sign with
chop. The comparator's part fell from 9.81 to 6.68 ps (3 sigma) with the
wider tail and the larger cross-coupled NMOS of attempt 4. A latch with
L = 0.5 was too slow to decide inside q10's period. The held null's part
belongs to the caps' ratio, which the wide pair's gate now shares, and to the
window's edges: it grew from 4.67 to 5.24 ps with the pair and doubled to
10.12 ps when the dump switch went back to W=1 (attempt 5), which had to be
done because at W=3 the window was a runt at slow_cold (section 9). The cell
therefore misses 6 ps at 11.57 ps. A dump switch of W=3 with its own gate
driver, a preamplifier with a small input pair, or larger MIM caps with more
sink current are the ways left. The stronger cap reset brought the chopped
offset from 1.13 to 0.25 to 0.31 ps, because a reading no longer starts from
what the last one left.

8 Lock polarity
---------------

At the ring's other lock point the pulse falls half a ring period later,
after clk0 rising, where the clk270-to-clk0 window does not hold it and the
arm latch is set beside the clk90 edge that samples it. A clk90-to-clk180
window with arm taken on clk270 would serve that point. The cell holds all
four clocks and cappulse, so it could pick the point itself, for example by
taking arm on both clk90 and clk270 and running the windows of whichever flop
saw it set first, with no new port. It was not built: the loop bench reads
capa, capb, late and q10's timing for the present point, the choice itself
would sit beside a clk edge at the lock point it rejects, and no run covers
the other point.

9 Design failures
-----------------

Output latch held its last decision
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a NAND set-reset latch on outl and outr the replay gave the same late at
every shift. Each NAND input loaded its node by the state of the latch's other
input, so the node of the last decision fell faster and the comparator
repeated it. An inverter on each of outl and outr now gives both nodes equal
loads, and a NOR latch follows them.

Order offset from the precharge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In attempt 2 sum was precharged whenever neither select was high, with the
precharge gate driven from q5 and q8 through one nor2_1. The replay of ideal
clocks read a null of -1.15 ps in both chop states, and swapping the nor2_1's
inputs moved it to +1.22 ps. The precharge released on a different gate pin
for each window, so the start of each cap depended on which window it served,
and chop cannot cancel that. Moving the undisturbed window from q4 to q5, so
that the cap reset is not released on its select edge, left the figure
unchanged. The precharge is now timed by clk180 two periods before each select
(attempt 3), and the replay reads -0.05 ps.

10 Failures on the way into the core
------------------------------------

The first LOCKED rule after the polarity change started a new round whenever
both chop states read the same sign at the mean code. With the two turns on
the same pair of codes both states read alike there in a settled lock, so the
centring never stopped (logic bench, every centring case failed at every
corner, model). A new round now starts only when a state reads against the
side of its own turn on which vref sits, or at the probe.

The mean of the two turns first kept the lower code of the pair. The
detector's null sits 2.3 to 3.3 ps before the undisturbed first edge, so the
lower code put the first edge up to a fine step further early, to about -6 ps
at tt by the step size (an estimate from the vref_dac bench, not a run). The
logic now keeps the upper code, which leaves the first edge within a
fine step after the null.

The first CI run with the cell in the core gave no loop figures, because the
configuration's cell list, from which signoff writes the netlist of the
benches, did not hold aligndet (ngspice: unknown subckt xcore.xalign). The
list now holds it for the library and for the loop, lock500 and loop_long
benches.

Bench start-up under mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A draft of the cell bench set every flop of the token chain and the arm latch
to zero at the start, to save its lead-in cycle. Under mismatch the chain's
flops did not keep that state: q10 fired twice in the first reference cycle
and both caps sat at 1.9 to 2.3 V when the first reading began. The bench now
keeps a lead-in cycle and sets only the caps to vdd.

Cap reset too weak for the wide pair
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the W=24 pair on minimum cap resets (W=0.42) the first reading of each
sample decided late whatever its shift, 14 of 20 searches ended between -1
and 0 ps, and the chopped offset rose from 1.13 to 2.13 ps. q11's one period
left each cap 20 to 40 mV short of vdd, because the pair's gate doubled the
capacitance behind the switch. The resets are now W=2 (attempt 3).

Latch too slow at L = 0.5
~~~~~~~~~~~~~~~~~~~~~~~~~

Cross-coupled devices at L = 0.5 left late between the rails 0.8 ns after q10
rose, and at ss the decisions did not order with shift. q10 is high for one
ring period, after which the latch is reset, so a decision must be made in
1.25 ns at 800 MHz. The cross-coupled devices stay at L = 0.3 (attempts 1
and 4).

Runt window at slow_cold
~~~~~~~~~~~~~~~~~~~~~~~~

With the dump switch widened to W=3 beside the window switch, the ring bench
at slow_cold (6408e8c) read 2.74 mV a ps, and the cell bench there 2.89,
against 1.26 at tt, while each cap fell only 20 to 40 mV in a window instead
of about 0.25 V. The dump's gate hangs on the window's nor3_1, whose rising
edge through three series PMOS is slow at ss and -40 C, so the extra gate
load left the window a runt whose height, not its width, carried the spacing.
The pair's gate, 23 to 27 fF small-signal in its off state at every corner,
was ruled out first. The dump is back at W=1, and the window switch, driven
by an inverter, keeps W=3.
