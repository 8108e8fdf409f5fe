.. ----------------------------------------------------------------------------
.. datasheet.rst  raiclk clock multiplier datasheet
.. ----------------------------------------------------------------------------

=================
raiclk datasheet
=================

1 Description
=============

raiclk multiplies a 62.5 to 100 MHz reference by 8 and delivers 500 to
800 MHz in four quadrature phases for DQS centring in a DRAM PHY. It is built
on SKY130 at 1.8 V for -40 to 125 C. A four-stage differential ring is
injection locked once per reference cycle by an NMOS switch across its first
stage, and a frequency-tracking loop keeps the free-running ring at 8 fref:
a Gilbert-cell multiplier compares pdref (a replica-delayed, duty-servoed copy
of the reference) with the ring divided by 8, and a two-stage amplifier with
DC feedback about vref drives a lag-lead filter of res_high_po and MIM. The
outputs come from ring stages 2 and 4. An alignment detector reads whether the
first stage-2 edge after the pulse comes after its null, and the control
logic centres vref on it in lock.

Every figure of this datasheet stands in a table that ``make datasheet``
writes from the record of one CI run (doc/record), and each table names that
run. The figures come from the schematic, or from the model fitted to it,
except those of the drawn ring.

2 Block diagram
===============

The reference path, the tracking loop and the ring are shown below. The
outputs and the divider are taken from stages 2 and 4, never from the
injected stage 1.

::

   ref_in -> refbuf --+--> pulsegen --inj--> inj_switch across ring stage 1
                      |
                      +--> pdref ----> gilbert <-------------- div8 <-- clk0
                      |    (duty servo)   |                               ^
                      |                   v                               |
                      |   vref_dac --> loopamp --> loopfilt --vctrl--> ring (4 stages, band banks)
                      |      ^                        |                  |
                      |      |                     wincomp           outbuf x8 --> clk0 clk90 clk180 clk270
                      |      |              ctrl_lo ctrl_hi ctrl_up (chop)  |
                      |      |                                          aligndet (align_chop)
                      |      |                                              |
                      +--> refclk --> logic <-- div4, taps, align_late -----+
                                       |  band[5:0] vref[7:0] bias_en ftl_hold inj_en chop align_chop
                       bias --> every analog block

3 Ports
=======

The ports of the analog core (spice/raiclk_core.spice) are listed below. The
loop run drives the codes and enables from sky130_fd_sc_hd tie cells, and the
control logic (section 6) drives them in the co-simulation.

============================ ========= ==============================================
Port                         Direction Description
============================ ========= ==============================================
vdd, vss                     supply    1.71 to 1.89 V
ref_in                       input     62.5 to 100 MHz from 50 ohm, AC coupled on chip
clk0, clk90, clk180, clk270  output    CMOS quadrature clocks, 50 fF each
band0 to band5               input     band code, a set bit adds capacitance
fine0, fine1, code0 to code5 input     vref_dac code, LSB first, vref rises with it
bias_en, ftl_hold, inj_en    input     bias enable, filter precharge, injection enable
chop                         input     swaps ctrl_up's comparator inputs while high
align_chop                   input     swaps the alignment detector's caps while high
div4, refclk                 output    logic clocks
ctrl_lo, ctrl_hi, ctrl_up    output    vctrl below vlo, above vhi, above vref (below
                                       vref with chop high)
tap_div8 to tap_pol3         output    lock-point code from the capture flops
div2, pol3                   output    lock-point taps (clk90 divide-by-2 dummy,
                                       stage-3 dummy buffer)
align_late                   output    first edge after the pulse later than the
                                       detector's null (earlier with align_chop high)
vctrl, amp_out, pdref, div8  output    observation nets of the loop run
============================ ========= ==============================================

The ports of the control logic (rtl/raiclk_ctrl.sv) are listed below. Every
output comes from a flop, and lock and st_fail are also forced by the
watchdogs.

============================ ========= ==============================================
Port                         Direction Description
============================ ========= ==============================================
refclk                       input     logic clock, the buffered reference
rst_n                        input     asynchronous reset, active low, released
                                       synchronously
div4                         input     ring / 4, clock of the count domain
div2, div4, div8, pol3       input     lock-point taps, sampled on every refclk edge
ctrl_up, ctrl_lo, ctrl_hi    input     window comparator
align_late                   input     alignment detector, first edge after the pulse
                                       after its null (inverted with align_chop high)
band[5:0]                    output    band code
vref_code[7:0]               output    centring code, [1:0] the fine bits of the DAC
chop                         output    ctrl_up's inputs swapped while high
align_chop                   output    the alignment detector's roles swapped while
                                       high
bias_en, ftl_hold, inj_en    output    enables of the analog core
reg_sel, reg_write           input     register strobe and direction
reg_addr[3:0], reg_wdata     input     register address and write data
reg_rdata[7:0]               output    read data, valid the cycle after the strobe
lock, st_fail                output    lock flag, self-test flag
============================ ========= ==============================================

4 Results
=========

The rows of the sign-off configurations are listed below with the limits of
signoff/raiclk.toml, signoff/ring.toml and the files they include. A row
marked pending stands in signoff/pending with its reason, and a row that the
record holds no figure for reads not run. A row with several mismatch samples
gives the least and the greatest of them.

.. datasheet.py table: rows_raiclk
.. Rows written by doc/datasheet.py (make datasheet) from the record in doc/record (CI run of commit 80af854), limits from signoff/raiclk.toml, pending rows from signoff/pending.

Record of the CI run of commit 80af854 (run on 2026-12-26 08:35 UTC).

======================= ===================== ======== ============================ ============================ ============================ ========== ========
Row                     Limit                 Unit     tt                           ss                           ff                           Netlist    Pending
======================= ===================== ======== ============================ ============================ ============================ ========== ========
range_low               at most 500           MHz      297.92                       197.31                       454.53                       schematic
range_high              at least 800          MHz      1222.33                      958.59                       1575.36                      schematic
band_overlap            at least 30           %        68.4                         63.85                        73.55                        schematic
quadrature              at most 4             deg      not run                      not run                      not run                                 pending
quadrature_corners      at most 4             deg      not run                      not run                      not run                                 pending
lock_typical            at least 1 at tt               1.0                                                                                    schematic
lock                    at least 1                     1.0                          1.0                          0.0                          schematic  pending
spur                    at most -32           dBc      -44.2984                     -48.7538                     -61.6633                     schematic
spur_stretch            at most -35 (stretch) dBc      -44.2984                     -48.7538                     -61.6633                     schematic
deterministic_jitter    at most 25            ps       6.56905                      3.99841                      0.937818                     schematic
spur_mismatch           at most -32           dBc      not run                      not run                      not run                                 pending
jitter_mismatch         at most 25            ps       not run                      not run                      not run                                 pending
ripple_jitter           at most 30 (stretch)  ps       21.0798                      16.5577                      22.9966                      schematic
power                   at most 12 at tt      mW       5.70684                                                                                schematic
model_agreement         at most 20            %        2.58086                      2.78324                      2.6214                       schematic
noise_bandwidth         0.7 to 1.4            MHz      1.05622                      1.30042                      0.895058                     schematic
pull_in                 at least 3            %        4.93873                      6.08287                      4.18389                      schematic
random_jitter           at most 8             ps       not run                      not run                      not run                                 pending
cold_start              at most 20            us       16.09                        17.48                        15.25                        schematic
logic_bench             at most 0 at tt                0.0                                                                                    configured
reset_unknowns          at most 0 at tt                0.0                                                                                    configured
search_failure_reported at least 1 at tt               1.0                                                                                    configured
monitor_set             at most 1 at tt       %        0.96                                                                                   configured
monitor_clear           at least 0.5 at tt    %        0.56                                                                                   configured
setup_slack_slow        at least 0 at tt      ns       not run                                                                                           pending
hold_slack_slow         at least 0 at tt      ns       not run                                                                                           pending
setup_slack_fast        at least 0 at tt      ns       not run                                                                                           pending
hold_slack_fast         at least 0 at tt      ns       not run                                                                                           pending
route_violations        at most 0 at tt                not run                                                                                           pending
antenna_violations      at most 0 at tt                not run                                                                                           pending
lockcode_margin         at least 150          ps       227.468                      189.396                      244.441                      schematic
correction              -6 to 6               ps       3.97281                      2.09102                      -4.30916                     schematic
first_edge              -4 to 4               ps       1.58974                      -2.93616                     -7.6555                      schematic  pending
quad_edge               -3 to 3               deg      1.27582                      -1.23091                     -1.90263                     schematic
logic_on_fit            at most 0                      0.0                          0.0                          0.0                          schematic
align_sign              at least 100          %        100.0                        100.0                        100.0                        schematic
align_swept             at least 1                     1.0                          1.0                          1.0                          schematic
align_inverts           at least 1                     1.0                          1.0                          1.0                          schematic
align_null_direct       -4 to 4               ps       2.15688                      -0.572371                    -0.0966523                   schematic
align_null_swapped      -4 to 4               ps       2.16451                      -0.579007                    -0.0912474                   schematic
align_turned            at least 1                     1.0                          1.0                          0.0                          schematic  pending
lock_polarity           at least 1                     1.0                          1.0                          1.0                          schematic
bank_monotonic          at least 0            fF       2.658                        3.37                         2.002                        schematic
bank_weights            at most 20            %        8.28                         7.98                         10.23                        schematic
range_high_bias         at least 800          MHz      1151.8 to 1258.1 (4 samples) 960.55 to 1034.1 (4 samples) 1377.2 to 1576.8 (4 samples) schematic
range_low_bias          at most 500           MHz      287.4 to 301.69 (4 samples)  192.37 to 204.53 (4 samples) 423.19 to 454.87 (4 samples) schematic
aligndet_transfer       at least 0.65         mV/ps    1.0068                       0.9804                       1.0992                       schematic
aligndet_decisions      at most 0                      0.0                          0.0                          0.0                          schematic
aligndet_single_state   at most 6 at tt       ps       11.569                                                                                 schematic  pending
aligndet_chopped        at most 2.3 at tt     ps       0.312                                                                                  schematic
======================= ===================== ======== ============================ ============================ ============================ ========== ========

.. datasheet.py end

ripple_jitter is read on the settling run, whose fitted ring follows vdd only
at the ring bench's supply gain, so it leaves out the core's supply path. The
whole loop on transistors fails the stretch row under the same ripple, at 725,
800 and 556 ps with three slipped cycles at tt, ss and ff (CI run of commit
bef6689, schematic).

The row of the drawn ring is listed in the following table. It is read on the
extracted ring, with the output buffers from their schematic.

.. datasheet.py table: rows_ring
.. Rows written by doc/datasheet.py (make datasheet) from the record in doc/record (CI run of commit 80af854), limits from signoff/ring.toml, pending rows from signoff/pending.

Record of the CI run of commit 80af854 (run on 2026-12-26 08:35 UTC).

================ ============ ======== ======== ======== ======== ========= ========
Row              Limit        Unit     tt       ss       ff       Netlist   Pending
================ ============ ======== ======== ======== ======== ========= ========
drawn_range_high at least 800 MHz      690.78   546.2    854.57   schematic pending
================ ============ ======== ======== ======== ======== ========= ========

.. datasheet.py end

5 Bench figures
===============

The benches print more figures than the rows read. Those of the same CI run
are listed in this section, and the block notes in doc/notes give the runs
of every block bench outside CI. The block figures are listed in the
following table, and each ring figure carries 5 fF of estimated wire load on
every ring node.

.. datasheet.py table: block
.. Written by doc/datasheet.py (make datasheet) from the record in doc/record (CI run of commit 80af854): bias, div8, gilbert, loopamp, pdref, prc, precharge, ring, vref_dac.

Record of the CI run of commit 80af854 (run on 2026-12-26 08:35 UTC).

.. list-table:: Block figures
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Bench
   * - Lowest band, vctrl at v_lo (MHz)
     - 298
     - 197
     - 455
     - ring
   * - Highest band, vctrl at v_hi (MHz)
     - 1222
     - 959
     - 1575
     - ring
   * - Least overlap of adjacent bands (%)
     - 68.4
     - 63.9
     - 73.5
     - ring
   * - Band and vctrl for 800 MHz
     - 11, 0.972 V
     - 3, 0.925 V
     - 25, 0.942 V
     - ring
   * - K_VCO in the 800 MHz band, 6.25 ps step (MHz/V)
     - 175
     - 208
     - 140
     - ring
   * - Supply gain at 800 MHz (MHz/V)
     - 52.1
     - 33.4
     - 33.1
     - ring
   * - Local bias time constant (ns)
     - 2.23
     - 2.81
     - 1.80
     - ring
   * - Injection hold slow and fast, 800 MHz (%)
     - not run
     - not run
     - not run
     - prc
   * - beta at the stable zero, 800 MHz
     - not run
     - not run
     - not run
     - prc
   * - Injection hold slow and fast, 500 MHz band (%)
     - not run
     - not run
     - not run
     - prc
   * - Injection pulse at the switch gate (ps)
     - not run
     - not run
     - not run
     - prc
   * - pdref replica less path, 100 MHz (ps)
     - not run
     - not run
     - not run
     - pdref
   * - K_PD (V/rad)
     - not run
     - not run
     - not run
     - gilbert
   * - Amplifier gain
     - not run
     - not run
     - not run
     - loopamp
   * - Precharge from 0 V and from vdd (us)
     - not run
     - not run
     - not run
     - precharge
   * - vref at codes 0 and 252, loaded (V)
     - not run
     - not run
     - not run
     - vref_dac
   * - Divider input range (MHz)
     - not run
     - not run
     - not run
     - div8
   * - nbias unit current (uA)
     - not run
     - not run
     - not run
     - bias

.. datasheet.py end

The model bench (``make model CORNER=...``) fits the edge-by-edge model to
the blocks at each corner and gives the loop figures below, from the model
fitted to the schematic.

.. datasheet.py table: model
.. Written by doc/datasheet.py (make datasheet) from the record in doc/record (CI run of commit 80af854): model.

Record of the CI run of commit 80af854 (run on 2026-12-26 08:35 UTC).

=============== ======== ======== ======== ===========
Figure          tt       ss       ff       Limit
=============== ======== ======== ======== ===========
bl_mhz          1.056    1.300    0.895    0.7 to 1.4
pull_in_pct     4.94     6.08     4.18     3
kdc (1/s)       1.14e8   1.40e8   9.65e7
band, vref code 10, 102  3, 158   25, 126
error_pct       0.017    0.013    0.015
dj_pp_ps        1.7      1.3      1.5      25 or less
spur_dbc        -57.1    -59.6    -58.1    -32 or less
cpu_s           1024     916      1211
=============== ======== ======== ======== ===========

.. datasheet.py end

The loop bench (``make loop CORNER=...``) gives the figures below on the
schematic, by the lock criterion of the README, section 4. The whole loop on
transistors takes about 75 minutes of CPU a corner, so the two runs that the
specification puts in its place stand for it: the settling run, with the
fitted model's ring and dividers around the transistor reference path,
detector, amplifier, filter and DAC, and transistor cycles of the whole core
started in lock. lock, spur_dbc, dj_pp_ps, ripple_dj_pp_ps, start_error_pct,
dj_settle_ps, node_drift_mv_us, settle_checks, vctrl_kick_mv, phase_settle_ps,
phase_hold_ps, vctrl_drift_mv and the step figures come from the settling run,
whose preset settling checks on the same core have moved onto its own
equilibrium; locked also needs the count and the correction's sign of the
transistor cycles at the final code, which give power_mw, lockcode_margin_ps,
correction_ps, first_edge_ps and the quadrature figures. lock_polarity_ok
reads every detector reading of the transistor runs started from settled
presets.
A record made before the settling run took the loop bench's place holds the
whole loop on transistors instead, and says so. The lock500 figures are those
of the ten-cycle check at a 62.5 MHz reference, from the lock500 bench
(``make lock500 CORNER=...``), which runs outside CI because no row reads
it.

.. datasheet.py table: loop
.. Written by doc/datasheet.py (make datasheet) from the record in doc/record (CI run of commit 80af854): lock500, loop.

Record of the CI run of commit 80af854 (run on 2026-12-26 08:35 UTC).

========================== ======== ======== ======== ==========
Figure                     tt       ss       ff       Limit
========================== ======== ======== ======== ==========
locked                     1        1        0        1 at tt, 1
spur_dbc                   -44.3    -48.8    -61.7    -32
dj_pp_ps                   6.6      4.0      0.9      25
dj_model_ps                5.5      2.7      1.3
power_mw                   5.71     4.85     6.96     12 at tt
start_error_pct            0.006    0.004    0.008    0.05
dj_settle_ps               0.63     0.57     0.09     3
node_drift_mv_us           0.083    0.047    -0.015
slow_tau_us                3.55     4.52     3.35
settle_checks              2        1        2
lockcode_margin_ps         227      189      244      150
correction_ps              4.0      2.1      -4.3     -6 to 6
first_edge_ps              1.6      -2.9     -7.7     -4 to 4
quad_edge_err_deg          1.28     -1.23    -1.90    -3 to 3
quad_270_0_deg             1.28     -1.23    -1.90
vctrl_kick_mv              0.00     0.00     0.00
phase_settle_ps            0.37     0.49     0.00     5
phase_hold_ps              0.06     0.06     0.03     10
vctrl_drift_mv             0.03     0.01     0.01     5
band, vref code            10, 100  3, 154   25, 117
ring_eps_pct               -1.44    -0.39    -0.86
check_eps_pct              -0.050   0.022    0.049
cpu_s                      4355     4158     5582
lock500_count_ok           not run  not run  not run  1
lock500_clock_slips        not run  not run  not run  0
lock500_divider_move_deg   not run  not run  not run
lock500_eps_pct            not run  not run  not run
lock500_preset_eps_pct     not run  not run  not run
lock500_sign_ok            not run  not run  not run  1
lock500_lockcode_margin_ps not run  not run  not run  150
lock500 band, vref code    not run  not run  not run
lock500 cpu_s              not run  not run  not run
========================== ======== ======== ======== ==========

.. datasheet.py end

ring_eps_pct is the ring's error in the core, free-running at the model's
preset, against the ring bench's tuning. check_eps_pct is the free-running
error read from the correction per pulse of the first ten-cycle check on
transistors, from which the model is corrected. settle_checks counts the
18-cycle settling checks at the final code, dj_settle_ps is the DJ change
that the filter node's drift over the window implies at the model's
slow-mode time constant (slow_tau_us), and lockcode_margin_ps the least time
by which every lock-point tap edge clears the capture flops' setup and hold.
correction_ps is the mean correction of each pulse over the transistor
cycles at the final code from their fourth pulse on, first_edge_ps the
shift of the first stage-2
crossing after the pulse against
the undisturbed ring, and quad_edge_err_deg the worst of the four adjacent
spacings of clk0 to clk270 against a quarter of the mean period. The spacing
across the pulse (clk270 to clk0) carries the correction. The long run
(``make loop-long CORNER=tt``) carries the whole transistor loop's measured
deck on over three slow time constants outside CI, so the record does not
hold it.

The settling run moves every reference edge 60 ps earlier half a cycle
after its window, and the ring's delay over the next 32 cycles is compared
with the model's. The figures below come from the schematic against the
model fitted at the same corner. doc/plots/step.png shows the two responses
at tt from the whole loop on transistors, in the runs of commit 828fa84.

.. datasheet.py table: step
.. Written by doc/datasheet.py (make datasheet) from the record in doc/record (CI run of commit 80af854): loop.

Record of the CI run of commit 80af854 (run on 2026-12-26 08:35 UTC).

==================== ======== ======== ======== ========
Figure               tt       ss       ff       Limit
==================== ======== ======== ======== ========
model_err_pct        2.58     2.78     2.62     20
vctrl_err_pct        119.9    154.8    101.1
vctrl_swing_mv       0.330    0.263    0.442
vctrl_swing_model_mv 0.425    0.412    0.514
pre_step_delay_ps    0.02     0.01     0.01
==================== ======== ======== ======== ========

.. datasheet.py end

6 Start-up and control logic
============================

The control logic runs on refclk, and only its counters run on div4. From
reset it brings up the bias, searches the band, tracks, centres vref and turns
on injection, as listed in the following table (cycles of refclk).

====== ======= ============================ ===========================================
State  Code    Outputs                      Leaves when
====== ======= ============================ ===========================================
BIAS   0       bias_en, ftl_hold            64 cycles (band 32, vref code 128)
SEARCH 1       bias_en, ftl_hold            six binary counts and one neighbour count,
                                            each 8 cycles of settling and 128 cycles of
                                            div4 against 256; the nearer code is kept;
                                            more than 7 counts from 256 sets search_fail
TRACK  2       bias_en, chop during the     centred, count over 64 cycles within 1 of
               swapped walk                 128 and lock-point code constant for 64
                                            cycles; 1,500 cycles sets track_fail
INJECT 3       bias_en, inj_en              32 cycles
LOCKED 4       bias_en, inj_en, lock        lock rises after a clean 64-cycle window;
                                            never leaves by itself
FAIL   5       bias_en, ftl_hold            a start write or reset
====== ======= ============================ ===========================================

A count outside 127 to 129, any change of the lock-point code, or ctrl_lo or
ctrl_hi on two cycles drops lock in LOCKED and sets lost. The sequence then
restarts only when CONTROL.auto_restart is set, because a restart stops the
clock. The lock-point code is div8, div4, div2 and pol3, which names the ring's
place among the 16 lock points of a reference period.

Centring in TRACK walks vref in coarse steps (four codes) until ctrl_up turns,
then in fine steps to the turn with the comparator's inputs direct and again
with them swapped (chop high), and sets vref_code to the mean of the two
turns, so the comparator's offset cancels. In LOCKED it steers on the
alignment detector, which reads whether the first stage-2 edge after the
pulse comes after its null. Once the lock flag is up it decides once every
2,048 cycles, four slow time constants of the tracking loop. Each hold reads
the detector with align_chop low and then high, 120 readings each, and each
state decides by majority. Where both states agree, vref steps one fine code
that way. Where they disagree the reading is a tie, which never counts as a
turn. Until both states have agreed, a tie keeps vref within 5 fine codes of
the code where the round began, so a stuck detector walks no further. No step
goes more than 24 codes from the code that TRACK left, and a round ends after
40 holds. A round that finds no turn restores TRACK's code, sets align_fail
(register ALIGN) and holds. The lock flag does not wait for the centring.
The centring times after the lock flag and the first-edge figures of the
logic's cases are given in the co-simulation notes, section 5, from the
model. The self-test monitor counts div4 over 1,024 cycles against 2,048 and,
in LOCKED, sets st_fail from 20 counts off and clears it at 11 counts or fewer.
A div4 watchdog clears lock and sets st_fail when refclk stops for 32 div4
cycles, and a refclk watchdog does the same when div4 stops for 16 cycles.

The registers are listed in the following table. A write takes effect on the
refclk edge of the strobe.

==== =========== ===============================================================
Addr Name        Bits
==== =========== ===============================================================
0    CONTROL     [0] start (write 1, reads 0), [1] band_override, [2] auto_restart
1    BAND        [5:0] band in use when read, override band when written
2    VREF        [7:0] vref code in use, loaded by a write in FAIL or with
                 band_override
3    STATUS      [0] lock, [1] search_fail, [2] track_fail, [3] no_count,
                 [4] st_fail, [5] ctrl_lo, [6] ctrl_hi, [7] lost (write 1 clears)
4    STATE       [2:0] state, [3] last alignment reading (first edge early),
                 [7:4] lock-point code
5    MONITOR_LO  last monitor count [7:0]
6    MONITOR_HI  [3:0] last monitor count [11:8]
7    ALIGN       [0] align_fail (the centring in lock found no turn within its
                 bounds, restored the code that TRACK left and holds), [2:1]
                 centring in lock (0 walking, 1 watching, 2 held)
==== =========== ===============================================================

The logic bench (``make cosim``, signoff bench ``logic``) closes the logic
around the model in Icarus through cocotb, on plants built from the plan's
design values and spreads. The cases that rest on a fitted plant run again in
the model bench on its own fit at each corner. The logic bench's figures in
the record are listed below. The lock-point code (div8, div4, div2, pol3) arrives captured once
a reference cycle by four flops in the core and crosses into refclk through a
two-flop synchroniser, and every case runs with that latency.

lock and st_fail are gated after their flops. Each pin combines a flop of
the sequencer or of the monitor with the watchdog flops, one of which is
clocked by div4, so a pin can change between refclk edges and at once when a
clock stops. Both should be sampled on a clock and must not be used as a
clock or as an asynchronous reset.

.. datasheet.py table: logic
.. Written by doc/datasheet.py (make datasheet) from the record in doc/record (CI run of commit 80af854): logic.

Record of the CI run of commit 80af854 (run on 2026-12-26 08:35 UTC).

==================== ======== ========
Figure               Value    Limit
==================== ======== ========
failures (61 cases)  0        0
search_fail_reported 1        1
monitor_set_pct      0.96     1
monitor_clear_pct    0.56     0.5
unknown_outputs      0        0
==================== ======== ========

.. datasheet.py end

The cold start runs from the release of rst_n with the filter capacitor at 0 V
and a random band and ring phase, at a 100 MHz reference, through the same
logic in cocotb on the model bench's own fit. Its worst of four seeds is the
model bench's cold_start_us, the row cold_start of section 4.

7 Ring layout
=============

The ring is drawn in Magic by layout/ring.tcl, and ``make layout`` writes its
GDS and the extracted netlist. One slice holds a stage, its band bank and its
injection switch, and four slices face a central channel that carries the
ring connections and the control lines. The design notes on the layout give
the floorplan, the routes and the capacitance of every node.

.. image:: plots/ring_layout.png
   :width: 45%

``signoff run signoff/ring.toml`` checks the drawn ring's DRC with the kit's
KLayout deck and Magic's full rules and its LVS with Netgen, and reads the
top band with the ring bench's top mode on the extraction (row
drawn_range_high, section 4). The drawn ring carries far more wiring on each
ring node than the schematic's estimate, so the stage or the bank must be
sized again for the drawn load, and until then the closed-loop benches
simulate the schematic ring with its estimated wire loads.
