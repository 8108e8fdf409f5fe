.. ----------------------------------------------------------------------------
.. logic.rst  control logic design notes
.. ----------------------------------------------------------------------------

Control logic notes
===================

1 Design
--------

The control logic (``rtl/raiclk_ctrl.sv``) is synthesisable SystemVerilog on
sky130_fd_sc_hd. It runs in two clock domains. The refclk domain holds the
sequencer, the register block, the lock-point code and the comparator
synchronisers, the refclk side of every count handshake and the div4
watchdog. The div4 domain holds only the two counters, their window
synchronisers and the refclk watchdog, so that it can close at 340 MHz, the
highest div4 rate of the band search. rst_n is asserted asynchronously in both
domains and released through a two-flop synchroniser in each. The div4 domain
stays in reset until the ring runs, and every flop has a reset value.

The inputs from the analog core are listed in the following table.

============================================ ================================================
Input                                        Timing
============================================ ================================================
refclk                                       reference after the clock tree, about 1 ns
div4                                         ring / 4, clock of the counters and of the
                                             refclk watchdog
tap_div8, tap_div4, tap_div2, tap_pol3       lock-point code from four flops in the core,
                                             captured on the leading edge of the injection
                                             pulse and steady for a reference cycle
ctrl_up, ctrl_lo, ctrl_hi                    comparator levels, asynchronous
align_late                                   alignment detector's decision, asynchronous
============================================ ================================================

The capture flops change the code a few hundred picoseconds after the
reference edge, and the same edge reaches the logic about 1 ns later, so a
new code can arrive inside the sampling window of refclk. Each bit therefore
passes through its own two flops (``lock_code_sync``), and a mixed code can
last one cycle only when the code moves. The sequencer sees a new code two
edges after the edge that first samples it. The capture flops must be clocked
on every reference edge, with inj_en low as well, because TRACK waits for the
code to hold for 64 cycles before injection is turned on.

The submodules are placed one a file in ``rtl/`` and listed in compile order
in ``rtl/files.f``.

=========================== ==========================================
File                        Contents
=========================== ==========================================
raiclk_reset_sync.sv        reset release for one domain
raiclk_sync.sv              two-flop level synchroniser
raiclk_counter.sv           div4 count over a refclk window, handshake
raiclk_monitor.sv           self-test frequency monitor
raiclk_watchdog.sv          refclk and div4 stop watchdogs
raiclk_regs.sv              register block
raiclk_sequencer.sv         sequencer, band search, centring and lock
raiclk_ctrl.sv              top level
=========================== ==========================================

A count opens a window level in the refclk domain, and the div4 domain sees it
through two flops. The div4 side echoes the window back as an active level,
which rises when the window is seen and falls three div4 cycles after the
synchronised window falls, once the count is stable. A new window is opened only after the echo of
the last one has fallen, and a count is read only after its echo has risen and
fallen again. A ring that stops part-way through a window therefore gives a
time-out (16 refclk cycles after the window closes, or after a new window is
asked for), never two windows merged into one count. The count is split into
4-bit segments with registered carries and a sticky overflow bit, and it reads
as all ones once the overflow is set. The search and lock counter is 10 bits
wide and the monitor counter 12 bits.

The sequencer follows raiclk architecture, section 6 Start-up and logic, with
the parameters below. vref_code has 8 bits, a coarse step of the DAC's
string in the upper six and a quarter of it in the lower two, and mid-scale is
code 128. Centring in TRACK runs in four steps. A coarse step every 8 cycles
follows ctrl_up until it turns. That turn can come while the FTL is still
pulling in, so the bracket it leaves is dropped. The next coarse step is
taken only after ctrl_up has held one sign for 64 cycles (TRACK_HOLD). The FTL
has pulled in by then, and ctrl_up answers a step of vref within a cycle
because the FTL holds vctrl wherever vref is, so further coarse steps the
same way follow every 8 cycles. A sign that points back across the last step
must again hold for 64 cycles before it ends the coarse steps. Fine steps every 8 cycles then find the code at which
ctrl_up turns. The comparator's inputs are then swapped (chop high), and coarse
steps followed by fine steps back find the turn of the inverted reading. The
comparator's offset and hysteresis move the two turns by equal amounts in
opposite directions, so vref_code is set to the mean of the two lower codes
of the turns, rounded up, and chop returns low. Only then may TRACK end.

In LOCKED the centring steers on the alignment detector, which tells once a
reference cycle whether the first stage-2 edge after the pulse comes before
or after its null (align_late, synchronised like the comparators, high for a
late edge with align_chop low and inverted with it high). A first edge that
comes early asks for a faster ring, so vref must rise. The centring decides
once every 2,048 cycles (HOLD_CYCLES), four slow time constants of the FTL
with injection on, so a decision sees the whole effect of the last step. It
reads the last 256 cycles of each hold, less 8 cycles after every chop change
for the detector and its synchroniser, and decides only once the lock flag is
up, because the correction is large before it.

The detector's offset in one chop state is a few picoseconds, so the centring
reads both states in every hold and combines them, as TRACK does with ctrl_up.
The first 128 cycles of the last 256 are read with align_chop low and the last
128 with it high, and each state decides by a simple majority of its 120
readings (an even count decides nothing). Where both states agree, vref steps
that way. The two states disagree (a tie) between their own turns, and also at
every code when the detector's raw output is stuck, because the chop then
inverts one state's reading. A tie is therefore never taken as a turn. Each
state's turn is the pair of adjacent codes across which its own reading
changed, and once both turns are known vref_code is set to the code just above
the mean of their lower codes. The first round after the lock flag takes
coarse steps while both states agree in the direction of the last step, so
that what TRACK left costs few holds, and fine steps from the first reading
that does not.

The walk is bounded, because nothing in one chop state tells a stuck output
from a large offset. A tie carries on the way the walk was going (back, after
a coarse step), and at the start of a round it follows the state read with
align_chop low. Until both states have agreed at some code, a tie keeps vref
within TIE_SPAN (5) fine codes of the code at which the round began, turning
back once at the edge of that span, so a stuck output moves the code at most
five fine codes from where TRACK left it. Five codes hold the plan's
single-state span of 6 ps at 1.2 ps a code, the fine step of the slow design
plant, and a fine code of the fits moves the first edge by 1.3 ps or more. The
code at which both states last agreed lies next to one state's turn, and from
it a tie may cross two such spans and the two codes that hold the turns
(2 TIE_SPAN + 2 codes). No step leaves ALIGN_REACH (24) fine codes of TRACK's
code, and a round ends after at most 40 holds (ROUND_HOLDS). A round that
meets any of these bounds without both turns restores the code that TRACK
left, sets align_fail (register ALIGN) and holds the centring until the next
start. The lock flag is left alone. TRACK's residual plus the walk of a stuck
output must stay inside the injection's hold range on the side to which the
walk goes (Design review, R59). The co-simulation notes, section 5, give both
for the fits.

The centring then watches, reading 128 cycles in each chop state per hold,
and vref stays where it is. A new round starts only when one state reads
against the side of its own turn on which vref sits, with at least 90 of 120
readings, or 65,536 cycles after the last mean, so a drift of the centre is
followed and a steady lock takes no step. A later round starts from the
code of the last mean and takes fine steps only, and the same bounds apply.
The lock flag does not
wait for the centring. Loss of lock applies from the first cycle of LOCKED,
so a lock-point move before the first lock flag still sets lost. Every
output to the analog core comes from a flop. lock and st_fail are gated by the
watchdog flops directly, and also by the synchronised ref_lost. When refclk
returns, ref_lost_q is released by an echo through two div4 flops, which can
end as lock_q falls, so without the synchronised copy the lock pin could
glitch high.

================ ======= ================ =======
Parameter        Value   Parameter        Value
================ ======= ================ =======
BIAS_CYCLES      64      HOLD_CYCLES      2048
SETTLE_CYCLES    8       READ_CYCLES      128
SEARCH_WINDOW    128     CHOP_SETTLE      8
SEARCH_TARGET    256     PROBE_CYCLES     65536
SEARCH_TOLERANCE 7       MONITOR_WINDOW   1024
TRACK_WINDOW     64      MONITOR_TARGET   2048
TRACK_TARGET     128     MONITOR_SET      20
TRACK_TIMEOUT    1500    MONITOR_CLEAR    11
CENTRE_INTERVAL  8       COUNT_TIMEOUT    16
INJECT_CYCLES    32      REF_WATCHDOG     32
TRACK_HOLD       64      DIV4_WATCHDOG    16
COARSE_STEP      4       VREF_MID         128
READINGS         120     MAJORITY         90
HALF_READINGS    60      TIE_SPAN         5
ALIGN_REACH      24      ROUND_HOLDS      40
================ ======= ================ =======

2 Registers
-----------

Registers are read and written on the refclk strobe. reg_rdata is registered
and is valid on the cycle after reg_sel with reg_write low.

==== =========== ===========================================================
Addr Name        Bits
==== =========== ===========================================================
0    CONTROL     [0] start (write 1, reads 0), [1] band_override, [2] auto_restart
1    BAND        [5:0] band in use when read, override band when written
2    VREF        [7:0] vref_code in use, loaded by a write in FAIL or with band_override
3    STATUS      [0] lock, [1] search_fail, [2] track_fail, [3] no_count,
                 [4] st_fail, [5] ctrl_lo, [6] ctrl_hi, [7] lost (write 1 clears)
4    STATE       [2:0] state, [3] last alignment reading (first edge early),
                 [7:4] lock-point code
5    MONITOR_LO  last monitor count [7:0]
6    MONITOR_HI  [3:0] last monitor count [11:8]
7    ALIGN       [0] align_fail, [2:1] centring in LOCKED (0 walking, 1
                 watching, 2 held after align_fail)
==== =========== ===========================================================

align_fail is cleared by a start and on every entry to LOCKED.

3 Behaviour where a choice was made
-----------------------------------

The following points are not fixed by the agreed interface, and the logic
behaves as listed.

- With band_override set, BIAS drives the override band from its first cycle
  instead of code 32, so the ring settles on that band during the precharge.
  The override band is taken from the BAND register on every entry to BIAS.
- When the binary search keeps no bit, code 0 has not been counted, and the
  code 1 trial is already known to be below 256. The seventh count is then
  taken on code 0 instead of code 1, and the nearer of the two is kept.
- A count time-out in TRACK sets no_count and goes to FAIL. In LOCKED it is a
  loss of lock, and the sequencer stays in LOCKED.
- A watchdog seen by the refclk domain sets lost in any state. In LOCKED it is
  also a loss of lock, so lock stays low until the sequence is restarted.
- A div4 that stops after the search gives the results in the table below.
  A loss of lock restarts the sequence only with auto_restart set, because a
  restart would stop the clock.

  ========= ==================================================================
  Stopped   Result
  ========= ==================================================================
  TRACK     the count times out: no_count and FAIL, within 100 cycles; the
            watchdog also sets lost
  INJECT    no count is taken, so the sequencer goes on to LOCKED; the
            watchdog raises st_fail within 22 cycles and sets lost, and lock
            never rises
  LOCKED    loss of lock: lock falls and st_fail rises within 22 cycles,
            lost is set, no_count is not
  ========= ==================================================================

- After a refclk stop in LOCKED, lock stays low once refclk is back and lost
  stays set, until a start. st_fail follows the monitor again once ref_lost
  has cleared. A judged monitor window that spans the stop counts every div4
  edge of it and raises st_fail until the next window.
- The monitor judges only a window that opened in LOCKED. A missing monitor
  count leaves the last count in place.
- ref_lost is held in the div4 domain until the refclk domain has seen it and
  its echo has come back, so a short stop of refclk still sets lost.
- STATUS reads lock and st_fail with the synchronised ref_lost only, so at a
  refclk stop the bits can lag the pins by two refclk cycles.
- bias_en is low only during reset. The enables follow the state by one cycle.

4 Flags on the pins
-------------------

lock and st_fail are gated after their flops, as the datasheet says in its
section on the start-up and control logic. Each pin combines a flop of the sequencer
or of the monitor with the watchdog flops, one of which is clocked by div4, so
a pin can change between refclk edges and at once when a clock stops. Both
should be sampled on a clock and must not be used as a clock or as an
asynchronous reset.

5 Results
---------

``make lint`` runs Verilator 5.046 with ``-Wall`` on ``rtl/files.f`` and
reports no warning. The two waivers in the source carry their reasons.

Synthesis with Yosys 0.69 (``read_slang -f rtl/files.f``, ``synth``,
``dfflibmap`` and ``abc`` on the tt_025C_1v80 library) maps the top level to
1,391 cells and 14,205 um2, of which 8,094 um2 are its 323 flops. This is a
check that the logic maps, not a flow, and it was run before the bounded walk
in LOCKED and the ALIGN register were added, not since. The timing check below
was run on the first version, before the fine centring of TRACK was added, and
was not run again.

A pre-layout timing check was run once outside the project, with OpenSTA on a
netlist mapped to the ss_100C_1v60 library, ideal clocks, no wire load and
the two clocks asynchronous. The div4 domain met 2.9 ns with 0.67 ns of slack
and the refclk domain met 10 ns with 2.2 ns of slack. The reset
synchroniser output drives 260 flops unbuffered in that netlist and fails its
recovery check, which the flow's buffering must repair.

The reset test (``python3 sim/reset.py``) holds rst_n low for 16 refclk cycles
at 100 MHz with every input at a known level, then checks every output on
every refclk edge for 2,000 cycles with div4 still and 2,000 cycles with an
800 MHz ring running after a restart from CONTROL. The taps come from capture
flops on the refclk edge, 0.3 ns after it. It printed
``unknown_outputs = 0`` and ``reset_cycles = 16``.

Note that a simulation must drive rst_n from high to low after time 0. The
div4 domain has no clock edge before the ring runs, so its flops are reset
only by the falling edge of rst_n.

The cold start to the lock flag at 100 MHz is listed below by state for the
worst of seeds 1 to 4 at each corner, in reference cycles, from the model
bench's cold start on its own fit (model fitted to the schematic,
``make bench BLOCK=model CORNER=<corner>`` on commit 7348064). The LOCKED walk
begins only after the lock flag, so it takes no part in these times.

====================== ============ ============ ============ ===========
State                  tt (seed 1)  ss (seed 4)  ff (seed 1)  Plan
====================== ============ ============ ============ ===========
BIAS                   65           65           65           64
SEARCH                 1,017        1,020        1,014        950
TRACK                  421          557          340          600
INJECT                 32           32           32           32
LOCKED to lock flag    74           74           74           64
Total (us)             16.09        17.48        15.25        17.1
====================== ============ ============ ============ ===========

SEARCH takes seven counts of 128 cycles, each after 8 cycles of settling and
about 10 cycles of window handshake, so it runs about 0.7 us over the plan.
TRACK is what moves between seeds and corners: the seed sets the band search's
last residual and the ring's phase at the release of ftl_hold, and TRACK ran
301 to 421 cycles over the four seeds at tt against 447 to 557 at ss and 255
to 340 at ff. At ss the 800 MHz band is band 3, where the band steps are
largest. Its slowest seed holds the cold start 2.5 us inside the
specification's 20 us. LOCKED waits for the first full 64-cycle count window
and its handshake before the lock flag rises.

6 Failures met
--------------

Held coarse steps in TRACK took 905 cycles at ss once the ring's tails moved
to nring (``make bench BLOCK=model CORNER=ss`` on commit 7a1bd63). 800 MHz
then lies in band 3, where the band steps are largest, and seed 4's first coarse turn came while the FTL was still pulling
in. Every later coarse step waited for 64 cycles of held sign, nine of them,
and the cold start took 20.96 us against 20. Fix: after the first held step,
further steps the same way come every 8 cycles, which gives 557 cycles and
17.48 us there.

The bounded walk in LOCKED (Design review, R50, R57 and R59) met the following
failures on its way in, each found by a test of the model's mirror
(``align_walk`` in ``model/edge_model.py``, ``tests/test_edge_model.py``) or a
case of the co-simulation. Each is given with its cause and fix.

A tie first counted its TIE_SPAN of three codes from the last code at which
both states had agreed. That code lies next to one state's turn, so the walk
from it must cross the whole span between the two turns, twice the
single-state offset and the two codes that hold the turns. A span of six codes
between the turns failed to centre. Fix: from an agreed code a tie may cross
2 TIE_SPAN + 2 codes, while before any agreement it still keeps within
TIE_SPAN of the start of the round, which is all that a stuck output can use.

A round that began in a tie walked only toward the turn of the state read
with align_chop low. Where TRACK left the code next to the other state's turn,
that turn lay one code away and the first lay five away, so the round failed
with a single-state offset of two and a half fine steps (synthetic loop,
TRACK's code 2.4 steps off the null). Fix: at the edge of its span the tie
turns back once, so the nearer turn is found first.

amp_offset_low failed at ss in the model bench with the walk bounded to 16
fine codes of TRACK's code (``signoff sim signoff/raiclk.toml model --corner
ss``, commit 80e5a7d). With -10 mV of amplifier offset TRACK left the first
edge 24.4 ps early, and a fine code there moves it by 1.4 to 1.9 ps, so the
null lay just beyond 16 codes. The round ended in align_fail with TRACK's code,
the first edge 24.4 ps off and the lock held. Fix: ALIGN_REACH is 24 codes,
which a walk on agreeing readings only can use. TRACK's residual exceeds the
plan's 20 ps in this case.

The model bench's first run with the plant cases ended without a figure: the
line that prints each case's figures reused the name of the function that
gives the fit's figures, and Python raised UnboundLocalError before any figure
was printed, which signoff reported as not measured at tt. Fix: the printed
line has a name of its own.

offset_6ps_high and offset_6ps_low ended in align_fail at ff in the model
bench and on the slow design plant (Single-state span of the alignment walk,
attempt 1). A fine code moves the first edge by 1.54 ps at ff near TRACK's
code, which sits on the null there, so a single-state offset of 6 ps put the
turns four and five codes away, beyond the three codes that a tie then had.
On the slow plant (1.2 ps a code) TRACK leaves the first edge 8.1 ps early,
and the second turn lay 11 codes from the agreed code next to the first, beyond
the 8 of 2 TIE_SPAN + 2. Fix: TIE_SPAN is 5 codes, which hold 6 ps at 1.2 ps a
code and let a tie cross 12 codes from an agreed one (attempt 2). Four codes
would hold 4.8 ps on the slow plant and let a tie cross 10. A stuck output now
walks five codes each way, and with the cases' 10 mV of amplifier offset that
walk stays at least 16 ps inside the hold range of each fit (Co-simulation
notes, section 5).
