.. ----------------------------------------------------------------------------
.. cosim.rst  control logic on the plant, co-simulation notes
.. ----------------------------------------------------------------------------

Co-simulation notes
===================

1 Design
--------

The control logic is simulated in Icarus through cocotb, with its loops closed
around the cycle-by-cycle plant (``model/plant.py``) and the fitted loop of
each corner (``model/fitted``). ``sim/harness.py`` drives refclk, div4, the
lock-point taps and the comparators, and ``sim/test_ctrl.py`` holds the cases.
``python3 -m sim.run`` builds ``rtl/files.f``, runs every case at tt, ss and
ff in a vvp process of its own, two at a time, and writes a JSON of results.
``make cosim`` does the same and prints the summary. The signoff bench
``logic`` (``bench/logic.py``) runs it together with the reset test.

Time runs in steps of 1 ps. Each reference cycle goes as follows:

1. refclk rises at round(k T) from the origin, so a period that is no whole
   number of picoseconds keeps its mean.
2. The logic's outputs are read in the read-only phase after the edge and are
   handed to ``plant.step`` for the cycle that follows.
3. div4 toggles at the times that the plant gives within the cycle. An edge
   that rounds onto a refclk edge is moved 1 ps inside its own cycle.
4. refclk falls at half the period. The taps, the comparator levels and the
   register pins for the next edge are set at that moment.

Between register accesses the port reads STATE and STATUS on alternate cycles,
so both are known with a lag of one or two cycles. Every case checks at each
edge that the div4 level it drove agrees with the plant's own level and with
the div4 bit of the plant's tap code. Every wait is bounded by a count of
reference cycles.

2 Cases
-------

Cases marked once run at tt only, because the plant is forced or plays no part.
A check that fails is a failure. Anything else that stops a case (a parameter
file that cannot be read, a simulator crash, no result) is an error, and
``sim.run`` then exits non-zero.

================  =====  ==================================================================
Case              Runs   Passes when
================  =====  ==================================================================
start_100mhz      3      lock within 2,000 cycles, the band is one the band model allows,
                         ctrl_up changed sign in TRACK, no flag but lock, and lock and
                         st_fail hold for 1,100 cycles
start_62mhz       3      the same at 62.5 MHz
range_30mhz       3      search_fail and FAIL, inj_en and lock never set
range_180mhz      3      the same at 180 MHz
residual          3      K_VCO at 5% and the error held at 1.5% from TRACK entry:
                         track_fail and FAIL within 1,504 TRACK cycles, no inj_en
ref_stop          3      refclk held low in LOCKED: lock falls and st_fail rises within
                         36 div4 cycles of the last refclk edge
no_count          3      ring stopped in BIAS: no_count and FAIL, no inj_en
slip              3      half-period slip in LOCKED: lock low within 2 cycles of the
                         first edge that samples the new code, lost set, state stays
                         LOCKED
slip_before_lock  3      half-period slip on entry to LOCKED, before lock first rises:
                         within 640 cycles lock rises, the state leaves LOCKED, or STATUS
                         shows a bit other than the comparators
beat              3      after centring, FTL gain 0 and the error held at 0.3%: the code
                         never holds for 64 cycles and inj_en never rises
steady            3      no step of vref_code and no loss of lock in the 10,000 cycles
                         after the lock flag rises
drift             3      after centring settles, the ring offset is ramped one vref step
                         per 2,000 cycles: vref_code follows two codes each way, lock
                         held
monitor_points    3      forced errors of 0.4 to 1.5% of each sign, one monitor window
                         each, in the order 0, 0.4, 0.6, 0.9, 1.1, 0.9, 0.6, 0.4, 1.5, 0:
                         flagged from 1.1% and held down to 0.6%, clear at 0.4%
monitor_sweep     once   monitor_set_pct at most 1.0 and monitor_clear_pct at least 0.5
registers         once   reset values, band override, auto restart after a slip, lost
                         cleared by its write, VREF written in FAIL, start from FAIL
================  =====  ==================================================================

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

The failures below come from the agreed sequence, and the logic follows it.
Replaying the logic's outputs of the ss start into the plant alone gives the
same vctrl on every cycle.

TRACK can end while the FTL is still settling. At ss and 100 MHz, TRACK ends
161 cycles after entry with vctrl still moving (19.3 mV over the last 64
cycles, against 7.5 to 9.4 mV at tt and ff). With injection on, vctrl goes on
falling from 0.862 V to 0.843 V, the free-running error reaches -0.37%, and the
ring moves one lock point three cycles after the lock flag rises. lost is set
and the sequencer stays in LOCKED with lock low. The same happens with vref held
at code 32, so centring plays no part. At ss, six of eight seeds lose lock
within 63 cycles at 80 and 100 MHz. This fails start_100mhz, ref_stop, slip,
steady and drift at ss.

A move of the lock-point code in LOCKED before lock first rises is not a loss
of lock, so it sets nothing. lock can then never rise, and the sequencer waits
in LOCKED with STATUS at 0x00. A cold start at ss, 80 MHz and seed 6 ends this
way (the code moves from 2 to 1 about 60 cycles into LOCKED), and so does
slip_before_lock at ss. At tt and ff the ring returns to the locked code after
the slip and lock rises.

TRACK's centring ends during the pull-in, so vctrl at lock lies 3.0, 4.3 and
3.8 vref steps from vref at tt, ss and ff (100 MHz). In LOCKED the centring
then steps. At tt it takes three steps within about 700 cycles of lock and
then holds vctrl 0.08 steps from vref, and its first step fails steady 185
cycles after lock. Where the residual points
against TRACK's last step, the bracket holds it until the 65,536-cycle probe,
which leaves vctrl 2.9 steps from vref at ff.
