.. ----------------------------------------------------------------------------
.. cosim.rst  control logic on the plant, co-simulation notes
.. ----------------------------------------------------------------------------

Co-simulation notes
===================

1 Design
--------

The control logic is simulated in Icarus through cocotb, with its loops closed
around the cycle-by-cycle plant (``model/plant.py``). ``sim/harness.py`` drives
refclk, div4, the lock-point taps and the comparators, and ``sim/test_ctrl.py``
holds the cases. ``python3 -m sim.run`` builds ``rtl/files.f``, shares the
cases of each plant among two vvp processes, runs the cases of a process one
after another, and writes a JSON of results. ``make cosim`` runs every case
this way on the design plants and prints the summary. A plant is never read
from another bench's output. Two benches run the cases, each on plants of
its own:

- The signoff bench ``logic`` (``bench/logic.py``) runs the cases that test
  the sequence rather than the plant on three plants built from the plan's
  design values and spreads, which are stated in the bench, together with the
  reset test. Its plant ``design`` holds the design values (K_PD 0.3 V/rad,
  K_AMP F(0) 2.8, K_VCO 140 MHz/V, a = 0.05, beta 0.4 with the stable zero at
  0.40 of a ring period, bands 3% apart at the top). ``design_slow`` and
  ``design_fast`` take K_VCO to 120 and 170 MHz/V, beta to 0.3 and 0.55 and
  the bands 10% slow and fast.
- The model bench (``bench/model_fit.py``) runs the cases that rest on the
  plant, and the cold start, on the loop it has just fitted at its own corner
  (``sim.run.plant_cases``), and prints their failures as logic_failures.

Time runs in steps of 1 ps. Each reference cycle goes as follows:

1. refclk rises at round(k T) from the origin, so a period that is no whole
   number of picoseconds keeps its mean.
2. The logic's outputs are read in the read-only phase after the edge and are
   handed to ``plant.step`` for the cycle that follows.
3. The capture flops of the core present the lock-point code of this edge's
   pulse on tap_div8, tap_div4, tap_div2 and tap_pol3 300 ps after the edge
   (``TAP_DELAY``) and hold it until the same point of the next cycle. No
   code is captured while refclk is held still.
4. div4 toggles at the times that the plant gives within the cycle. An edge
   that rounds onto a refclk edge is moved 1 ps inside its own cycle.
5. refclk falls at half the period. The comparator levels and the register
   pins for the next edge are set at that moment.

A refclk edge of the bench stands both for the reference edge that makes the
pulse and for the logic's edge after its clock tree. On silicon the tree
(about 1 ns) is longer than the path through the capture flops, so a new code
can arrive shortly before the logic's edge of its own pulse and be taken on
that edge or on the next, bit by bit. The bench takes the later edge. A new
code then reaches the sequencer (``lock_code``) two edges after the edge that
first samples it, and a loss of lock clears the lock flag on the edge after
that. The bench before the capture flops presented the code half a cycle
before the edge of its pulse, which is the earlier edge, and every case passed
there too. A bit that resolves one edge late gives a mixed code for one cycle,
but only when the code moves, and any move already counts against lock.

Between register accesses the port reads STATE and STATUS on alternate cycles,
so both are known with a lag of one or two cycles. Every case checks at each
edge that the div4 level it drove agrees with the plant's own level and with
the div4 bit of the plant's tap code. The trace keeps both the plant's code at
the end of each cycle and the taps as the edge that ends the cycle samples
them. Every wait is bounded by a count of reference cycles.

2 Cases
-------

The column Runs gives where a case runs: ``every`` on the three design plants
of the logic bench, ``design`` on its nominal plant alone, ``once`` on that
plant because the plant is forced or plays no part, and ``fit`` in the model
bench at each corner. A check that fails is a failure. Anything else that
stops a case (a parameter file that cannot be read, a simulator crash, no
result) is an error, and ``sim.run`` then exits non-zero.

====================  ======  ==================================================================
Case                  Runs    Passes when
====================  ======  ==================================================================
start_100mhz          every   lock within 2,000 cycles, the band is one the band model allows,
                              ctrl_up changed sign in TRACK, no flag but lock, and lock and
                              st_fail hold for 1,100 cycles
start_62mhz           every   the same at 62.5 MHz
range_30mhz           every   search_fail and FAIL, inj_en and lock never set
range_180mhz          every   the same at 180 MHz
residual              every   K_VCO at 5% and the error held at 1.5% from TRACK entry:
                              track_fail and FAIL within 1,504 TRACK cycles, no inj_en
ref_stop              every   refclk held low in LOCKED after the first judged monitor window:
                              lock falls and st_fail rises within 36 div4 cycles of the last
                              refclk edge. Once refclk is back: the lock pin stays low at
                              every event of the first 64 cycles and at every edge after,
                              STATUS shows lost and not lock, the state stays LOCKED, st_fail
                              (pin and STATUS) is clear from 2,084 cycles on, and a start
                              locks again with no flag but lock
no_count              every   ring stopped in BIAS: no_count and FAIL, no inj_en
slip                  every   half-period slip in LOCKED: lock low within 2 cycles of the
                              first edge that samples the new taps, lost set, state stays
                              LOCKED
slip_before_lock      every   half-period slip on entry to LOCKED, before lock first rises:
                              the taps move, lock never rises in 640 cycles, STATUS shows
                              lost and not lock, and the state stays LOCKED
slip_on_target        every   ring held 0.6% slow from the rise of inj_en, so that it slips
                              under injection: at least 8 counts taken in LOCKED, every one
                              127 to 129, the taps move at least 8 times, lock never rises
                              in 2,000 cycles, STATUS shows lost, the state stays LOCKED
div4_stop_track       every   ring stopped 100 cycles into TRACK: FAIL within 100 cycles
                              with no_count, inj_en and lock never set
div4_stop_inject      every   ring stopped after the first injected cycle: st_fail within 22
                              cycles, lock never set, STATUS shows lost and st_fail but not
                              no_count, and the state is LOCKED after 512 cycles
div4_stop_locked      every   ring stopped 256 cycles after lock: lock falls and st_fail
                              rises within 22 cycles, STATUS shows lost and st_fail but not
                              no_count, and the state stays LOCKED
beat                  every   after centring, FTL gain 0 and the error held at 0.3%: the code
                              never holds for 64 cycles and inj_en never rises
steady                fit     once the centring has held vref_code for 6,144 cycles after
                              lock (within 40,000 cycles), no step and no loss of lock in the
                              next 10,000 cycles; the centring time after the lock flag is
                              recorded
centre_once           design  after the centring settles, the ring is shifted by 2.6 fine
                              vref steps, first the way of the last step and then, after the
                              next probe, back: each time the centring stops at the upper
                              code of the pair across which the model's settled lock turns
                              on the alignment detector, never more than one code past it
                              and with at most one step back
capture_up_high       fit     ctrl_up offset +31.2 mV in each chop phase, and +2 mV left after
                              the two are combined: lock within 2,000 cycles and held for
                              1,100, no step of vref_code between inj_en and the lock flag,
                              and the first edge after the pulse within 4 ps of the
                              alignment detector's null once the centring has settled
capture_up_low        fit     the same with both offsets negative
amp_offset_high       fit     loop amplifier offset +10 mV: the same checks
amp_offset_low        fit     loop amplifier offset -10 mV: the same checks
pdref_late            fit     pdref 30 ps later against the injection path: the same checks
pdref_early           fit     pdref 30 ps earlier: the same checks
detector_offset_high  design  alignment detector offset +5 ps with chop low and -5 ps with
                              it high: the same checks, first edge within 3.5 ps
detector_offset_low   design  the same with the offsets reversed
detector_stuck_high   fit     align_late stuck high from reset: after the lock flag the
                              walk stays within 3 fine codes of TRACK's code, ends within
                              40 holds with TRACK's code restored, ALIGN reads align_fail
                              and held, the code then holds for 6,144 cycles, and lock is
                              held with no other flag
detector_stuck_low    fit     the same with align_late stuck low
offset_6ps_high       fit     single-state detector offset +6 ps with chop low and -6 ps
                              with it high: the checks of capture_up_high, without
                              align_fail, first edge within 4 ps, settled within 80,000
                              cycles
offset_6ps_low        fit     the same with the offsets reversed
offset_25ps_high      fit     single-state offset +25 ps: the checks of
                              detector_stuck_high except the span of the walk
offset_25ps_low       fit     the same with -25 ps
cold_start            fit     seeds 1 to 4 at 100 MHz: lock time from reset release, the
                              lock held for 1,100 cycles, and the cycles of each state
drift                 design  after centring settles, the ring offset is ramped one fine vref
                              step per 8,192 cycles: vref_code follows two codes each way,
                              lock held
monitor_points        design  forced errors of 0.4 to 1.5% of each sign, one monitor window
                              each, in the order 0, 0.4, 0.6, 0.9, 1.1, 0.9, 0.6, 0.4, 1.5, 0:
                              flagged from 1.1% and held down to 0.6%, clear at 0.4%
monitor_sweep         once    monitor_set_pct at most 1.0 and monitor_clear_pct at least 0.5
registers             once    reset values, band override, auto restart after a slip, lost
                              cleared by its write, VREF written in FAIL, start from FAIL
====================  ======  ==================================================================

The out-of-range references are 30 and 180 MHz. Eight times 40 MHz (320 MHz)
still lies inside the bands at ss, whose lowest band runs at 285 MHz, and eight
times 120 MHz (960 MHz) lies inside them at every corner, so 240 and 1440 MHz
are used, which lie outside the 285 to 1355 MHz that the ring bench covers
over tt, ss and ff (schematic).

The band allowed for a start is found from the plant's ring at each code with
vctrl at the mid-scale vref. Every comparison of the search, and the choice of
the nearer code, is given one count of doubt, because the logic's counts are
whole.

3 Monitor thresholds
--------------------

The monitor cases time the windows from the cycle at which a new count appears
in MONITOR_LO, found under a ±2% error. Each later error, and for the sweep a
phase of div4 against refclk, is set 6 cycles before the count of the window
in progress is posted. That falls between two windows in the div4 domain, so a
step of phase moves no edge in or out of either. A count other than
floor(2048 e) or the one above it marks a miss and fails the case.

The sweep runs at div4 phases of 0.03, 0.28, 0.53 and 0.78 of a period, for each
sign. From a cleared flag the error rises from 0.90% in steps of 0.02% until the
flag is raised, and monitor_set_pct is the largest error left unflagged in any
run. From a flag raised at 2% the error falls from 0.60% until the flag clears,
and monitor_clear_pct is the smallest error at which the flag stayed raised in
any run. A count is floor(2048 e) or the one above it, so some phase leaves an
error below 0.977% unflagged and every phase leaves one of 0.928% or less. A
raised flag can stay raised above 0.537% and stays at every phase from 0.586%.

4 Failures met
--------------

The first runs of the cases found three faults of the start-up sequence as it
was first written. The logic followed that sequence, and replaying its outputs
of the ss start into the plant alone gave the same vctrl on every cycle, so
the harness played no part. Each fault is listed with its cause and fix.

TRACK's centring ended during the pull-in. Centring stopped at the first turn
of ctrl_up, which came while the FTL was still pulling in, so vctrl at lock lay
3.0, 4.3 and 3.8 vref steps from vref at tt, ss and ff (100 MHz). The FTL then
held a static phase error, and at ss the free-running error reached -0.37%
with injection on, beyond the fast hold range, so the ring moved one lock
point three cycles after the lock flag rose (start_100mhz, ref_stop, slip,
steady and drift failed at ss). At tt the centring in LOCKED then stepped three
times, which failed steady. Fix: after the first turn, TRACK forgets the
bracket and steps only on a ctrl_up held for 64 cycles, and it leaves only once
a held sign points back across its last step (Control logic notes,
section 1). vctrl at lock now lies 0.54 to 0.71 steps from vref at 100 MHz.

A move of the lock-point code in LOCKED before lock first rose was no loss of
lock, so lock could never rise and the sequencer waited in LOCKED with STATUS
at 0x00 (a cold start at ss, 80 MHz, seed 6, and slip_before_lock at ss).
Fix: every loss condition applies from the first cycle of LOCKED, so such a
move sets lost.

A cold start that reached the lock flag and lost it a few cycles later was
counted as locked. Fix: the cold start holds the flag for the first judged
monitor window (1,100 cycles) before its time counts.

The move to the capture flops and the four harder cases of Design review, R34,
met three more failures, none of them in the logic.

slip read a latency of 3 cycles at every corner. The case took the edge that
first samples the new code from the plant's code, which the capture flops now
present one edge later. Fix: the trace carries the taps as sampled, and the
latency is counted from the edge that samples them. The logic's latency from
that edge is still 2 cycles.

slip_before_lock, once it looked for the new code at the end of its wait,
failed at every corner because the taps had gone back to the first code. The
slip put div8 half a ring period off the tracking loop's null, the loop slowed
the ring by up to 0.38%, and the ring slipped back onto its first lock point
about 44 cycles later (tt). lost was set on the first move. Fix: the case accepts any
other code seen during the wait as the move.

ref_stop as first extended stopped refclk 256 cycles after lock, inside a
monitor window that opened in TRACK, so that window was never judged and the
case never saw st_fail raised by a window spanning the stop. Fix: refclk is
stopped after the first judged window. The window spanning the stop then
counts 2,083 (tt) and holds st_fail until the next window clears it, 1,472 to
1,540 cycles after refclk returns.

5 Results
---------

``python3 -m sim.run -j 5`` ran 74 cases on model/fitted with no failure
(178 s, 872 s of CPU). The alignment detector of the plant reads the sign of
the first-edge shift against a null at zero, and its chopped offset is zero
unless a case sets it. The figures of the start cases at 100 MHz are listed
below. A lock time runs from the release of rst_n to the lock flag, and the
centring time runs from the lock flag to the last step of vref_code in the
steady case, which the lock flag does not wait for.

====== ========= ==== ========= ============== =============== ============= ==========
Corner Lock (us) Band vref code TRACK (cycles) vctrl - vref    Centring      Steps
                                               (fine steps)    after lock    after lock
                                                               (us)
====== ========= ==== ========= ============== =============== ============= ==========
tt     17.42     14   142       555            0.99            81.2          4
ss     15.48     8    130       360            0.39            81.2          4
ff     16.12     21   118       425            0.87            101.7         5
====== ========= ==== ========= ============== =============== ============= ==========

The offset cases are listed below, with the ring's free-running error as
inj_en rises, the first-edge shift once the centring has settled and the
centring time after the lock flag. The chop takes up ctrl_up's 31.2 mV, so
the error at injection stays within 0.02%. The amplifier offset and pdref's
shift move the tracking loop's null away from the injection's stable zero,
which ctrl_up cannot see, and the centring on the alignment detector takes
them up in lock. On ctrl_up alone, in lock as in TRACK, 10 mV of amplifier
offset had left 0.17 to 0.42% of free-running error (the same cases before
the detector steered the centring).

================ ======================= ======================= =======================
Case             tt: error % at inj_en,  ss                      ff
                 first edge ps, us
================ ======================= ======================= =======================
capture_up_high  -0.016, 1.09, 50        -0.014, -0.51, 91       -0.004, 0.27, 70
capture_up_low   0.006, 1.09, 70         0.012, -0.51, 70        0.010, 0.27, 91
amp_offset_high  0.005, 1.53, 70         -0.002, 0.78, 111       0.011, 1.55, 111
amp_offset_low   -0.008, -1.25, 132      -0.009, -0.07, 152      -0.005, -0.89, 111
pdref_late       -0.005, -0.27, 111      -0.007, -0.44, 152      -0.002, -0.75, 91
pdref_early      0.002, 0.53, 50         -0.004, -0.57, 91       0.006, 1.40, 91
================ ======================= ======================= =======================

At 62.5 MHz the lock came after 23.07, 24.19 and 24.21 us at tt, ss and ff.
The figures of the cases of Design review, R34, are listed below. Times are in
refclk cycles.

================================== ======= ======= =======
Figure                             tt      ss      ff
================================== ======= ======= =======
slip_on_target, counts in LOCKED   27      27      27
slip_on_target, count range        127-129 127-129 127-129
slip_on_target, tap changes        125     128     174
div4_stop_track, to FAIL           56      55      56
div4_stop_inject, to st_fail       19      18      18
div4_stop_locked, to lock low      19      18      18
ref_stop, st_fail clear after      1,336   1,530   1,466
ref_stop, relock after a start     1,885   1,729   1,828
================================== ======= ======= =======

The monitor sweep found monitor_set_pct 0.96 and monitor_clear_pct 0.56. The
cold start of the model bench (``sim.run.cold_start``, seeds 1 to 4, 100 MHz,
on the fit of the same run) was 18.88, 16.59 and 16.58 us worst at tt, ss and
ff (``make model``, schematic).

6 The plant files
-----------------

model/fitted holds the model bench's fits at tt, ss and ff with the 8-bit
DAC (``make model CORNER=...``, schematic), written by bench/model_fit.py
with its command in the file. The fits before them were kept back for a
while, because with the faster fit's files the centring stepped once after
1,293 cycles of a steady lock at tt: it decided every 256 cycles inside the
tracking loop's slow mode (Design review, R44). With the hold of 2,048 cycles
in LOCKED every case passes on the new files.
