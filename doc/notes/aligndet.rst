Alignment detector design notes
===============================

1 Design
--------

The alignment detector (``cells/aligndet.sch``) reads the shift of the first
stage-2 edge after the injection pulse against the undisturbed ring, which is
the error that the quadrature spacing across the pulse carries. It compares
the ring in a normal cycle with the ring in a gated cycle, one whose pulse is
skipped by holding inj_en low for that reference cycle. In both cycles one
transmission gate per ring node (a PMOS beside the NMOS, because one node
sits up to 0.5 V above mid-supply at the instant) tracks s2p and s2n onto a 2 fF MIM hold
capacitor while the strobe is high, and the strobe's falling edge is the
sampling instant. The strobe is the output of the always-enabled pulse
generator copy in the core (cappulse), so it rises with the injection pulse,
has its width, and keeps coming when inj_en is low. Near the first crossing
after the pulse the stage-2 difference is a ramp of 9 to 14 mV a picosecond,
so the difference of the two held voltages is the first-edge shift times that
slope, and an error of the instant common to both cycles cancels.

The cell holds two equal sampling pairs (A on hap and han, B on hbp and hbn).
The logic chooses with sample_a and sample_b which pair tracks in a cycle. A
four-input StrongARM latch fired by decide compares pair A with pair B, and a
NAND set-reset latch keeps the decision on align_up until the next one. The
chop is made by the logic, which puts the normal sample on pair A in one
reading and on pair B in the next. The offset of the latch and the mismatch of
the two pairs (switch charge, switch timing and capacitor ratio) then change
sign between the two readings, and the logic steps vref only where both agree,
as it does with ctrl_up. The detector draws no static current, and its switches
and hold capacitors load the ring only while the strobe is high in the two
sampled cycles of a reading.

The cell contains 41 transistors and four capacitors. Its ports are listed in
the following table.

========= ========= ==============================================================
Port      Direction Description
========= ========= ==============================================================
vdd, vss  supply    1.71 to 1.89 V
s2p, s2n  input     stage-2 ring nodes
strobe    input     cappulse, the always-enabled pulse generator copy; falling
                    edge is the sampling instant
sample_a  input     pair A tracks during this reference cycle's strobe
sample_b  input     pair B tracks during this reference cycle's strobe
decide    input     rising edge fires the comparator, low resets it
align_up  output    high when pair A's held s2p - s2n is below pair B's; held
                    between decisions
========= ========= ==============================================================

1.1 Sign convention
~~~~~~~~~~~~~~~~~~~

The first-edge shift is the first stage-2 crossing after the pulse less the
undisturbed ring's crossing, negative when the edge comes early. The
correction per pulse is positive where the pulse retards a ring that runs
fast, as in the loop bench. With the normal sample on pair A (chop low) and a
falling first crossing, align_up is high when the first edge is earlier than
the detector's null. The ring must then run faster, so the centring raises
vref. The logic takes the direction to move vref as

.. code-block:: text

   up = align_up XOR chop XOR rising

where chop is high when the normal sample went to pair B and rising is high
when the first stage-2 crossing after the pulse rises. In the bench runs the
first crossing fell at tt and ff, where the stage-3 dummy buffer was high at
the capture instant (tap_pol3 = 1), and rose at ss, where it was low, so the
logic can take rising as the complement of tap_pol3.

1.2 Reading sequence
~~~~~~~~~~~~~~~~~~~~

One reading takes three reference cycles. Every control comes from a flop on
refclk and changes after the strobe of the cycle before the one it serves has
fallen (at least 0.5 ns after the refclk edge), and before the next strobe.

======= ======== ========== ========== ========== =================================
Cycle   inj_en   sample_a   sample_b   decide     Action
======= ======== ========== ========== ========== =================================
n       1        1 (0)      0 (1)      0          normal cycle, normal sample
n + 1   0        0 (1)      1 (0)      0          gated cycle, gated sample
n + 2   1        0          0          1          comparison, align_up valid at the
                                                  next refclk edge
======= ======== ========== ========== ========== =================================

Levels in parentheses are those of a reading with chop high. The ring
recovers from a gated cycle as (1 - beta) a cycle, so the next normal cycle
comes at least eight cycles after a gated one. With one gated cycle in 64, a
chopped pair of readings takes 128 cycles, and the last 256 cycles of each
2,048-cycle hold in LOCKED give two pairs. Gating is suspended while the
correction is large, that is in INJECT, after a slip and after a supply step.

2 Testbench
-----------

``bench/aligndet.py`` (``make bench BLOCK=aligndet CORNER=<corner>``) builds
the ring deck of the phase-response bench (ring, band banks, switches, an
output buffer on every node, refbuf, pdref and pulsegen on the stage-1 switch
gate, a 50 ohm reference at 100 MHz) and adds a second pulsegen as the strobe,
loaded by a copy of the switch gate as in the core, the detector with 3 fF of
estimated route on s2p and s2n, and standard-cell inverters that drive the
logic inputs. Every run uses the loop's maximum step of 6.25 ps.

The ring is tuned to 800 MHz on the ring bench's deck from the ring bench's
800 MHz band. A 300 ns run at four times the step settles refbuf's coupling
with the pulse off, and a 40 ns run at the loop step reads the free-running
frequency with the detector in place. vctrl is then set from K_VCO for each
of six free-running errors (-0.1, -0.05, -0.02, 0.02, 0.05 and 0.1%) and
forced through 1 kohm, with no tracking loop. One run holds all six in turn.
After 8 cycles at each error (16 at the first) come a reading with chop low,
nine cycles of recovery and a reading with chop high.

Each reading gives the following figures.

* The free-running period, from a line through the rising stage-2 crossings
  of the gated cycle from 2 ns after its strobe, and the correction per pulse,
  Tref less eight of those periods.
* The first-edge shift of the normal cycle, its first crossing after the
  pulse's rising edge less the crossings of the same sense from 6 to 10 ns
  after the previous pulse carried on by whole periods (first_edge). The
  same reading in the gated cycle (gated_check) shows the error of this
  extrapolation, and the normal crossing less the gated one, one reference
  period earlier, is first_edge_direct.
* The held normal-minus-gated difference just before decide, and align_up.
* The sub-reference spur of one gated cycle in 64, from the rising crossings
  of the sampled, gated and seven following cycles against the mean of the
  three cycles before (model/aligndet.py, spur_dbc). The crossings outside
  those nine cycles are taken as undisturbed.

The detector's null is where the mean held difference of the two readings
crosses zero, found between the two errors about the sign change or, where
the six errors do not bracket it, from a line through all six
(null_bracketed = 0). It is given as correction per pulse and as first-edge
shift. The load on s2p is read by an AC analysis at 800 MHz of the cell alone
at mid-supply, idle and with pair A tracking. The offset over mismatch is read
at tt on the cell alone, driven through 1 kohm by a replay of the recorded
s2p, s2n and strobe of the gated cycle nearest the null: the normal sample
sees the replay moved by -4 to 4 ps in 0.5 ps steps, the decision's flip is
read with chop low and high, and their mean is the chopped null. Twenty
seeded samples are compared with the nominal one.

3 Results
---------

All figures are from the schematic, made by ``make bench BLOCK=aligndet
CORNER=<corner>``. They are listed in the following table.

=================================== ============ ============ ============
Figure                              tt           ss           ff
=================================== ============ ============ ============
Band, vctrl of the bare ring (V)    14, 0.9456   8, 0.8673    22, 0.9824
Free-running, detector in (MHz)     791.75       791.70       790.82
Correction per pulse (ps)           -12.5 to 7.1 -12.5 to 6.5 -11.8 to 8.5
First-edge shift (ps)               -30.8 to 1.5 -19.5 to -0.4 -84.7 to -69.1
first_edge_direct (ps)              -35.3 to -3.7 -23.5 to -1.6 -88.3 to -72.8
gated_check (ps)                    2.3 to 2.8   0.2 to 1.9   1.6 to 2.1
Held difference (mV)                -289 to -14  216 to 36    -497 to -606
Held difference a ps (mV)           8.4          9.0          none
Instant against the crossing (ps)   -96 to -39   -22 to 32    -224 to -182
First crossing after the pulse      falling      rising       falling
tap_pol3 at the capture             1            0            1
Correction at zero first edge (ps)  6.2          6.4 (line)   none
null_correction_ps                  7.9 (line)   11.7 (line)  none
null_first_edge_ps                  2.8 (line)   5.2 (line)   none
Wrong or stuck decisions            2 of 12      0 of 12      0 of 12
Spur of 1 gated cycle in 64 (dBc)   -67.9 to -49.2 -65.9 to -47.1 -58.8 to -47.3
Supply current (uA)                 0.60         0.63         0.64
Load on s2p idle, tracking (fF)     1.10, 4.42   1.21, 3.44   0.99, 4.84
CPU of the bench (s)                see below    548          651
=================================== ============ ============ ============

(line) marks a null outside the six errors, taken from a line through them.
The spur is given from the largest error to the smallest, and it is lowest
where the correction is smallest. The load excludes the 3 fF of estimated
route. The CPU time covers the tuning, both warm runs, the reading run and the
load decks. The tt figures come from the first tt run, whose reading run is
the same deck as the second, read again with the spur window of section 5.
The second tt run, with the seeded mismatch replay, had not finished when
this note was written, so the offset over mismatch samples has not been
measured.

The detector compares as intended at ss. The held difference follows the
first-edge shift at about 9 mV a picosecond, both chop readings agree within
a few millivolts, and align_up inverts with chop. Its null misses the target
of 4 ps of first-edge error at every corner (5.2 ps at ss, a 9 ps dead band at
tt and no null at ff), for the reasons below.

* The sampling instant does not track the crossing over corners. The strobe's
  falling edge follows pulsegen's RC and gate delays, while the first crossing
  sits about one stage delay after the pulse centre, a fixed share of the
  locked ring period. The instant fell 54 ps before the crossing at tt, 20 to
  40 ps after it at ss and about 200 ps before it at ff.
* Away from the crossing the post-pulse waveform and the free waveform differ
  in shape, so equal held voltages do not mean equal crossings. At ss the
  held difference was still 36 mV with the first edge at -0.4 ps.
* At ff the ring locked with the pulse centre 0.25 of a ring period after the
  preceding stage-2 crossing, against the stable zero at 0.351 that the
  phase-response bench read, and the first stage-2 edge came 70 to 85 ps
  early. The instant lay on the flat top of the waveform, the held
  differences saturated between -500 and -600 mV, and the detector gave no
  null. Whether the loop, which places div8 before injection, lands on the
  same zero has not been checked.
* The comparator sums its four inputs only near the crossing. At tt the
  instant came 40 to 95 ps early, one node of each pair was held near 1.4 V
  and the other near 0.7 V, and the input devices on the low nodes were
  nearly off. The latch then compared hap with hbp rather than the two pair
  differences, and it read -75 mV and -15 mV wrongly with chop low. Both chop
  states agreed there, so the logic would hold, which leaves a dead band of
  about 9 ps of first-edge shift at tt.
* The sampling kick moves the ring in both sampled cycles. The gated cycle's
  own first crossing read 0.2 to 2.8 ps late against its extrapolation, and
  first_edge_direct differs from first_edge by 1 to 5 ps.

A fix needs an instant that follows the ring. Two ways remain to be tried: a
delay from the strobe's rising edge made of two copies of the ring stage with
the ring's bias and band load, which gives a quarter of a ring period at every
corner, or a second pair of readings with the instant moved by a known delay,
from which the logic takes the crossing by interpolation. Stiffening stage 1's
local bias, so that the first edge and the net correction coincide (the design
review's alternative), would let the detector null the net correction instead.

4 Needs of the core and the logic
---------------------------------

The core must route cappulse to strobe (the NAND gates add about 2 fF to it,
which moves the capture pulse by a few picoseconds against the injection
pulse), s2p and s2n to the cell, and sample_a, sample_b, decide and align_up
to the logic. align_up changes within about 1 ns of decide's rising edge and is
read on the next refclk edge, so it needs no synchroniser.

The detector adds 1.0 to 1.2 fF of devices to each of s2p and s2n while idle,
plus its route (3 fF estimated). With the route, the ring ran 1.0 to 1.1% slower
in the bench than the bare tuned ring, and stage 2 is slower than the other
stages by about 3% of a stage delay, which moves clk0 and clk180 against clk90
and clk270. The core must put an equal dummy (the four switch junctions and an
equal route) on the nodes of stages 1, 3 and 4, and the ring's band table must
be read with them.

The logic needs the reading sequence of section 1.2, the combination of
section 1.1, and at most one gated cycle in 64, suspended while the correction
is large.

5 Design failures
-----------------

Reading run slipped with vctrl from the bare ring
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first reading run at tt took vctrl from the 800 MHz point of the bare
ring, 10 mV higher for 0.05% of error. The ring slipped by 50 to 100 ps a
cycle and changed lock point twice in 16 cycles, because the detector and its
route slow the ring by about 1%. The bench now reads the free-running
frequency with the detector in place before it sets vctrl.

Spur window on a crossing
~~~~~~~~~~~~~~~~~~~~~~~~~

The first tt bench run stopped at the 0.1% error, where one reference cycle
held seven rising crossings. The windows started on the reference edge, and
at that error a crossing sat within picoseconds of it. Each window now starts
half a ring period before a steady crossing.
