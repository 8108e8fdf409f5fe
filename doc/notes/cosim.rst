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
plant because the plant is forced or plays no part, ``fit`` in the model
bench at each corner, and ``both`` on the three design plants and in the
model bench. A check that fails is a failure. Anything else that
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
detector_stuck_high   both    align_late stuck high from reset: after the lock flag the
                              walk stays within 5 fine codes of TRACK's code, ends within
                              40 holds with TRACK's code restored, ALIGN reads align_fail
                              and held, the code then holds for 6,144 cycles, and lock is
                              held with no other flag
detector_stuck_low    both    the same with align_late stuck low
offset_6ps_high       both    single-state detector offset +6 ps with chop low and -6 ps
                              with it high: the checks of capture_up_high, without
                              align_fail, first edge within 4 ps, settled within 80,000
                              cycles
offset_6ps_low        both    the same with the offsets reversed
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

The alignment detector of the plant reads the sign of the first-edge shift
against a null at zero, and its chopped offset is zero unless a case sets it.
A lock time runs from the release of rst_n to the lock flag, and the centring
time runs from the lock flag to the last step of vref_code, which the lock
flag does not wait for.

The logic bench (``signoff sim signoff/raiclk.toml logic``, commit b7290f9)
ran 49 cases on the design plants with no failure, in 22 s and 73 s of wall
time for its two runs of ``sim.run`` (42 cases on every plant, then 7 on the
nominal one) and 161 s of CPU. A run of the same bench at commit 4259cef
gave the same figures in 195 s of CPU. It read monitor_set_pct 0.96,
monitor_clear_pct 0.56, search_fail_reported 1 and unknown_outputs 0. Its
start figures are listed below. The bench at commit 36ba65f, which adds the
6 ps single-state offsets and the stuck detector on every plant, ran 61 cases
(54, then 7) with no failure in 127 s and 76 s of wall time and 335 s of CPU,
and gave the same figures in both tables.

=========== ========= ==== ========= ============== ============ =========
Plant       Lock (us) Band vref code TRACK (cycles) vctrl - vref Lock at
            100 MHz                                 (fine steps) 62.5 MHz
                                                                 (us)
=========== ========= ==== ========= ============== ============ =========
design      15.15     6    114       319            -0.50        25.90
design_slow 15.14     2    107       327            -0.26        27.98
design_fast 15.15     10   119       303            -0.60        23.07
=========== ========= ==== ========= ============== ============ =========

The figures of the cases of Design review, R34, in the same run are listed
below. Times are in refclk cycles.

================================== ======= =========== ===========
Figure                             design  design_slow design_fast
================================== ======= =========== ===========
slip_on_target, counts in LOCKED   28      28          28
slip_on_target, count range        127-129 127-129     127-129
slip_on_target, tap changes        145     167         80
div4_stop_track, to FAIL           55      56          55
div4_stop_inject, to st_fail       19      19          18
div4_stop_locked, to lock low      19      19          18
ref_stop, st_fail clear after      1,563   1,564       1,563
ref_stop, relock after a start     1,676   1,514       1,729
================================== ======= =========== ===========

The cases of Design review, R59, on the design plants at commit 36ba65f are
listed below, with the first-edge shift once the centring has settled and the
centring time after the lock flag, or for the stuck detector the code that
TRACK left and the walk about it.

=================== ================ ================ ================
Case                design           design_slow      design_fast
=================== ================ ================ ================
offset_6ps_high     -0.47 ps, 234 us +0.68 ps, 316 us -0.62 ps, 172 us
offset_6ps_low      -0.47 ps, 234 us +0.68 ps, 316 us -0.62 ps, 172 us
detector_stuck_high 114, -5 to +5    107, -5 to +5    119, -5 to +5
detector_stuck_low  114, -5 to +5    107, -5 to +5    119, -5 to +5
=================== ================ ================ ================

Every stuck round ended in align_fail after 16 holds with TRACK's code
restored and the lock held.

The plant cases of the model bench are listed below with the first-edge shift
once the centring has settled (for a case that ends in align_fail, at TRACK's
code) and the centring time after the lock flag. Each corner is the model bench
(``signoff sim signoff/raiclk.toml model --corner tt``, and ``ss`` and ``ff``,
schematic), tt at commit 8c6db23 and ss and ff at commit 36ba65f, which differ
only in the logic bench. A case that fails stays in the list as a miss.

=================== =================== =================== ===================
Case                tt: first edge ps,  ss                  ff
                    centring us
=================== =================== =================== ===================
steady              held, 81            held, 102           held, 102
capture_up_high     +1.24, 50           +1.16, 111          +0.27, 70
capture_up_low      +1.24, 70           +1.16, 91           +0.27, 91
amp_offset_high     +1.68, 70           +0.78, 111          +1.55, 111
amp_offset_low      +0.83, 152          +1.63, 173          +0.88, 132
pdref_late          +1.89, 132          +1.23, 173          +0.92, 111
pdref_early         +0.61, 50           +1.09, 111          +1.40, 91
detector_stuck_high align_fail, +3.21   align_fail, -9.75   align_fail, +0.27
detector_stuck_low  align_fail, +3.21   align_fail, -9.75   align_fail, +0.27
offset_6ps_high     +1.24, 193          -0.51, 234          +0.27, 275
offset_6ps_low      +1.24, 255          -0.51, 234          +0.27, 295
offset_25ps_high    align_fail, +3.21   align_fail, -9.75   align_fail, +0.27
offset_25ps_low     align_fail, +3.21   align_fail, -9.75   align_fail, +0.27
=================== =================== =================== ===================

The stuck detector and the 25 ps offsets walk five fine codes each way from
TRACK's code, end after 32,696 cycles (16 holds) in align_fail with TRACK's
code and hold the lock. The 6 ps offsets take the longest rounds, 193 to 295
us, because each reads one state's turn, crosses the codes between the two
turns on ties and then reads the other state's turn.

TRACK leaves the first edge at the distances below from its null, read from
the model on the same fits (``centre`` from mid-scale, then the locked
equilibrium at that code). The plan asks for about 20 ps. The 10 mV amplifier
offset of the cases, above the 5.5 to 6.4 mV (3 sigma) measured for the
Gilbert cell and the amplifier, takes it to 24.6 ps at tt and 24.4 ps at ss.

======================== ====== ====== ======
Case                     tt     ss     ff
======================== ====== ====== ======
no offset                +3.1   -9.7   +0.3
amplifier +10 mV         +24.6  +8.0   +22.8
amplifier -10 mV         -16.1  -24.4  -14.8
pdref 30 ps late         -7.8   -17.9  -8.5
pdref 30 ps early        +15.5  -0.6   +11.8
======================== ====== ====== ======

A stuck detector walks the code five fine codes each way from TRACK's code,
and TRACK's residual plus that walk must stay inside the injection's hold
range on the side to which it goes. The model bench prints the earliest and
the latest first edge of such a walk over the amplifier offsets of the cases
(none, +10 and -10 mV, each from its own TRACK code) as stuck_early_ps and
stuck_late_ps, and the hold range in the same terms as hold_early_ps (the
slow side) and hold_late_ps (the fast side). The same runs read as follows.

=========================== ====== ====== ======
Figure (ps)                 tt     ss     ff
=========================== ====== ====== ======
hold_early_ps               -51.2  -47.3  -44.6
stuck_early_ps              -25.1  -31.1  -22.5
stuck_late_ps               +34.6  +16.8  +36.3
hold_late_ps                +78.4  +50.1  +110.0
=========================== ====== ====== ======

The walk keeps at least 16 ps inside the fitted hold range at every corner.
The closest is ss with -10 mV, where TRACK leaves -24.4 ps and five codes add
6.7 ps. That is 1.1 ps beyond the plan's least hold range of 0.3% on each
side (30 ps a pulse at 100 MHz), which this fit exceeds by 17 ps on that side.
At tt the figures come from the fitted band, and the logic's band search
chose another one, on which TRACK's code leaves +3.21 ps against +3.07 ps.

The cold start of the model bench is given in the control logic notes,
section 5.

6 The plant files
-----------------

model/fitted once held the model bench's fits at tt, ss and ff, committed
from an older tree, and the logic bench ran on them. A change of a cell then
never reached the logic rows: with loopfilt_swap the model bench failed
noise_bandwidth while the logic rows still passed on the old plants (Design
review, R49). The files were removed. The logic bench builds its plants from
the design values stated in it, the model bench runs the plant cases on its
own fit, and a test that needs a plant builds one from stated values.
