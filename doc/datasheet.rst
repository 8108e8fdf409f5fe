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
outputs come from ring stages 2 and 4.

2 Ports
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

3 Block figures
===============

Each figure below is from the schematic with junction areas, from the block
bench named, run with ``make bench BLOCK=... CORNER=...``. The ring figures
carry 5 fF of estimated wire load on every ring node, and every ring point
is read after five time constants of the stage's local bias, in two windows
that agree within 0.05%.

.. datasheet.py table: block
.. Written by doc/datasheet.py (make datasheet) from build/signoff/raiclk (signoff 1.6c, OPEN): ring; build/bench: bias, div8, gilbert, loopamp, pdref, prc, precharge, vref_dac.

.. list-table:: Block figures
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Bench
   * - Lowest band, vctrl at v_lo (MHz)
     - 358
     - 285
     - 451
     - ring
   * - Highest band, vctrl at v_hi (MHz)
     - 1221
     - 1087
     - 1355
     - ring
   * - Least overlap of adjacent bands (%)
     - 71.7
     - 53.4
     - 81.5
     - ring
   * - Band and vctrl for 800 MHz
     - 14, 0.946 V
     - 8, 0.867 V
     - 22, 0.982 V
     - ring
   * - K_VCO in the 800 MHz band, 6.25 ps step (MHz/V)
     - 177
     - 149
     - 195
     - ring
   * - Supply gain at 800 MHz (MHz/V)
     - 3.6
     - 127
     - -57.5
     - ring
   * - Local bias time constant (ns)
     - 2.25
     - 2.49
     - 1.98
     - ring
   * - Injection hold slow and fast, 800 MHz (%)
     - 0.52, 0.77
     - 0.47, 0.50
     - 0.46, 1.01
     - prc
   * - beta at the stable zero, 800 MHz
     - 0.47
     - 0.41
     - 0.34
     - prc
   * - Injection hold slow and fast, 500 MHz band (%)
     - 0.51, 0.50
     - 0.52, 0.36
     - 0.33, 0.65
     - prc
   * - Injection pulse at the switch gate (ps)
     - 248
     - 315
     - 191
     - prc
   * - pdref replica less path, 100 MHz (ps)
     - +21.4
     - +36.6
     - +15.8
     - pdref
   * - K_PD (V/rad)
     - 0.303
     - 0.304
     - 0.300
     - gilbert
   * - Amplifier gain
     - 2.832
     - 2.832
     - 2.831
     - loopamp
   * - Precharge from 0 V and from vdd (us)
     - 0.374, 0.492
     - 0.385, 0.485
     - 0.423, 0.487
     - precharge
   * - vref at codes 0 and 63, loaded (V)
     - 0.551, 1.250
     - 0.520, 1.186
     - 0.581, 1.315
     - vref_dac
   * - Divider input range (MHz)
     - 100 to 3000
     - 100 to 3000
     - 100 to 3000
     - div8
   * - nbias unit current (uA)
     - 10.0
     - 9.85
     - 10.5
     - bias

.. datasheet.py end

K_VCO in the 800 MHz band is above the plan's 120 to 170 MHz/V at tt and ff,
so the filter's attenuation F(inf)/F(0) was lowered to 0.037 to hold the
noise bandwidth. The supply gain at ss is above the plan's 100 MHz/V. The
Gilbert and amplifier offset is 5.5 mV (3 sigma, ten samples at tt), above
the plan's 2 mV. These stand in signoff/pending. ctrl_up's offset is 24 mV by
Pelgrom in one chop phase, and 0.021 mV (3 sigma, 20 samples at tt, wincomp
bench) once the centring combines the two phases. The vref_dac, div8, gilbert, loopamp and bias figures were
measured before the filter's R2 was shortened, which none of those benches
holds.

4 Closed loop
=============

The figures of this section come from the ``signoff run`` of a CI run (a
fresh clone of commit 359cf1d), whose benches are the make targets named. The model bench (``make model
CORNER=...``) fits the edge-by-edge model to the blocks at each corner and
gives the loop figures below, from the model fitted to the schematic.

.. datasheet.py table: model
.. Written by doc/datasheet.py (make datasheet) from build/signoff/raiclk (signoff 1.6c, OPEN): model.

=============== ======== ======== ======== ===========
Figure          tt       ss       ff       Limit
=============== ======== ======== ======== ===========
bl_mhz          1.067    0.898    1.219    0.7 to 1.4
pull_in_pct     4.99     4.20     5.70     3 or more
kdc (1/s)       1.15e8   9.69e7   1.31e8
band, vref code 13, 29   8, 32    21, 30
error_pct       0.162    -0.125   0.039
dj_pp_ps        16.2     12.5     3.9      25 or less
spur_dbc        -37.6    -39.9    -50.1    -32 or less
cpu_s           312      291      355
=============== ======== ======== ======== ===========

.. datasheet.py end

The loop run (``make loop CORNER=...``) gave the figures below on the
schematic, by the lock criterion of the README, section 4. Its measured deck
starts from a preset that settling checks have moved onto the transistors'
own equilibrium, so the DJ and the spur are those of the settled loop. The
lock500 figures are those of the ten-cycle check at a 62.5 MHz reference, at
the band used for 500 MHz, from the lock500 bench (``make lock500
CORNER=...``), which runs outside CI because no row of the specification
reads it.

.. datasheet.py table: loop
.. Written by doc/datasheet.py (make datasheet) from build/signoff/raiclk (signoff 1.6c, OPEN): loop; build/bench: lock500.

========================== ======== ======== ======== ========
Figure                     tt       ss       ff       Limit
========================== ======== ======== ======== ========
locked                     1        1        1        1
spur_dbc                   -31.4    -42.7    -36.3    -32
dj_pp_ps                   29.7     8.5      17.2     25
dj_model_ps                15.4     13.9     0.3
power_mw                   4.90     4.44     5.43     12 at tt
start_error_pct            0.005    0.009    0.003    0.05
dj_settle_ps               0.85     0.98     0.56     3
node_drift_mv_us           0.096    0.125    0.111
slow_tau_us                4.05     4.22     2.12
checks                     4        3        4
lockcode_margin_ps         217      176      241      150
vctrl_kick_mv              3.52     2.91     2.44
phase_settle_ps            0.07     0.02     0.03     5
phase_hold_ps              0.05     0.02     0.04     10
vctrl_drift_mv             0.03     0.01     0.03     5
band, vref code            13, 33   8, 39    21, 21
ring_eps_pct               -1.35    -2.02    0.84
check_eps_pct              -0.057   -0.320   -0.041
cpu_s                      1776     1531     1968
lock500_count_ok           1        1        1        1
lock500_clock_slips        0        0        0        0
lock500_divider_move_deg   0.75     0.34     2.68
lock500_eps_pct            -0.237   -0.314   -0.089
lock500_preset_eps_pct     -0.023   -0.122   -0.027
lock500_sign_ok            1        1        1        1
lock500_lockcode_margin_ps 387      225      398      150
lock500 band, vref code    39, 27   28, 35   58, 31
lock500 cpu_s              920      877      1045
========================== ======== ======== ======== ========

.. datasheet.py end

ring_eps_pct is the ring's error in the core, free-running at the model's
preset, against the ring bench's tuning. check_eps_pct is the free-running
error read from the correction per pulse of the first ten-cycle check, from
which the model is corrected. checks counts that check and the 20-cycle
settling checks after it, dj_settle_ps is the DJ change that the filter
node's drift over the window implies at the model's slow-mode time constant
(slow_tau_us), and lockcode_margin_ps the least time by which every
lock-point tap edge clears the capture flops' setup and hold.
correction_ps is the mean correction of each pulse over the window,
first_edge_ps the shift of the first stage-2 crossing after the pulse against
the undisturbed ring, and quad_edge_err_deg the worst of the four adjacent
spacings of clk0 to clk270 against a quarter of the mean period. The spacing
across the pulse (clk270 to clk0) carries the correction, and the other three
stay within 1.3 degrees. In lock the logic centres vref on an alignment
detector of the first edge, which is not in the core yet, so the run presets
the code that the model's alignment centring reaches. The model's
equilibrium sits off the transistors', so 10 to 21 ps of correction are left
(signoff/pending, correction and quad_edge). With the code that ctrl_up's
centring reaches, the same runs read 23.3, -6.1 and 23.3 ps of correction and
a DJ of 22.3, 7.5 and 22.0 ps at tt, ss and ff.

The long run (``make loop-long CORNER=tt``, commit 9190d21, schematic) carried
the measured deck on from the same settled preset for 11.2 us, three slow
time constants of 3.58 us, and read 20-cycle windows every 50 cycles. Its
first window read a DJ of 11.5 ps and a spur of -39.9 dBc, its last 13.6 ps
and -38.3 dBc, with lock held in every window (10,287 s of CPU).

The loop run's deck moves every reference edge 60 ps earlier half a cycle
after its window, and the ring's delay over the next 32 cycles is compared
with the model's. The figures below come from the schematic against the model fitted at the same
corner, and doc/plots/step.png shows the two responses at tt.

.. datasheet.py table: step
.. Written by doc/datasheet.py (make datasheet) from build/signoff/raiclk (signoff 1.6c, OPEN): loop.

==================== ======== ======== ======== ========
Figure               tt       ss       ff       Limit
==================== ======== ======== ======== ========
model_err_pct        11.25    6.48     19.67    20
vctrl_err_pct        172.9    167.0    157.7
vctrl_swing_mv       0.208    0.261    0.339
vctrl_swing_model_mv 0.380    0.446    0.599
pre_step_delay_ps    0.01     0.01     0.03
==================== ======== ======== ======== ========

.. datasheet.py end

The vctrl response does not agree: the model's change is largest in the
first cycle after the step and the transistors' four to eight cycles later,
and the transistors' vctrl still drifts in the FTL's slow mode. The figure
has no limit and is listed in signoff/pending.

5 Crossings
===========

Each block's shortest bench was run once outside CI at the four crossings of
the specification's ranges (``make crossings BLOCK=...``, schematic): slow
and cold (ss, 1.71 V, -40 C, high resistors and capacitors), fast and hot at
low supply (ff, 1.71 V, 125 C, low), and passives against transistors (ss
devices at 1.71 V and 125 C with low resistors and capacitors, ff devices at
1.89 V and -40 C with high). The worst figure of each block is listed in the
following table, and the block notes hold every figure.

========== ================ ============================================ ==================== ==========
Block      Worst crossing   Figure                                       Target               Status
========== ================ ============================================ ==================== ==========
refbuf     slow and cold    duty 49.79% in a 5 us run, 49.94 to 49.97%   50 +/- 0.2%          pending
                            in 10 us runs
pulsegen   slow and cold    pulse width 371 ps (292 ps ff, high          about 200 ps         pending
                            passives)
pdref      slow and cold    dt -21.7 ps                                  within 10 ps         pending
precharge  ff, high pass.   0.586 us from 1.8 V                          0.64 us or less      met
gilbert    fast, hot, low   K_PD 0.278 V/rad (0.333 slow and cold),      0.3 V/rad, 2 mV      met
                            offset 1.21 mV
loopamp    ss, low pass.    gain 2.81 to 2.85, bandwidth 6.8 to 11 MHz,  2.8, 6 to 13 MHz,    offset
                            offset 6.67 mV                               2 mV                 pending
bias       ss, low pass.    nbias unit 15.35 uA (7.15 uA ff, high        10 uA, start 640 ns  met
                            passives), start-up 106 ns or less
vref_dac   ss, low pass.    code 0 3.9 mV below v_lo, settles in 76 ns   100 ns               met
wincomp    ff, high pass.   ctrl_up decision 16.6 ns, offset 25.0 mV     2 mV offset          chopped
                            in one chop phase                                                 offset
                                                                                              not run
outbuf     both passive     as at ss and ff (no kit passives)                                 met
div8       slow and cold    divides 100 MHz to 2.6 GHz (150 MHz to 3 GHz 250 MHz to 1.6 GHz   met
                            fast and hot)
ring       fast, hot, low   lowest band 490 MHz, supply gain 258 MHz/V   500 MHz, 100 MHz/V   pending
                            at slow and cold                             (plan)
prc        ss, low pass.    fast hold 0.26% at 800 MHz, 0.17% at 500     0.3%, 0.2%           pending
========== ================ ============================================ ==================== ==========

The pulse widens by 37% from cold alone at tt, and the replica in pdref
follows only part of the longer injection path, so pdref is 21.7 ps early at
slow and cold. The injection's fast hold range misses its target with ss
devices and low passives at 125 C (injection design notes, section
Crossings), and the ring keeps its range at every crossing (ring design
notes, section Crossings). The offsets of the loop amplifier and the comparator
miss the plan's 2 mV at the corners too. The bias cell and the divider were
run at slow and cold and at fast and hot before the passive crossings were
added (bias and divider design notes).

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
2,048 cycles, four slow time constants of the tracking loop, on the readings
of the last 256 cycles. It walks to the turn of the detector's reading with
its caps direct and again with them swapped, and sets vref_code to the code
just above the mean of the two turns, so the detector's offset in one chop
state cancels. The first walk takes coarse steps until it first turns. vref
then holds until a reading points against the side of its own turn or 65,536
cycles have passed. The lock flag does not wait for the centring. The
centring times after the lock flag and the first-edge figures of the logic
bench are given in the co-simulation notes (section 3 of the control logic's
notes), from the model, and the first edge stays within one fine step after
the detector's null. The self-test monitor counts div4 over 1,024 cycles against 2,048 and,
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
around the model fitted at tt, ss and ff, in Icarus through cocotb. Its
figures from the same CI run are listed below, from the model fitted to the
schematic. The lock-point code (div8, div4, div2, pol3) arrives captured once
a reference cycle by four flops in the core and crosses into refclk through a
two-flop synchroniser, and every case runs with that latency.

lock and st_fail are gated after their flops. Each pin combines a flop of
the sequencer or of the monitor with the watchdog flops, one of which is
clocked by div4, so a pin can change between refclk edges and at once when a
clock stops. Both should be sampled on a clock and must not be used as a
clock or as an asynchronous reset.

.. datasheet.py table: logic
.. Written by doc/datasheet.py (make datasheet) from build/signoff/raiclk (signoff 1.6c, OPEN): logic.

==================== ======== ===========
Figure               Value    Limit
==================== ======== ===========
failures (53 cases)  0        0
search_fail_reported 1        1
monitor_set_pct      0.96     1.0 or less
monitor_clear_pct    0.56     0.5 or more
unknown_outputs      0        0
==================== ======== ===========

.. datasheet.py end

The cold start runs from the release of rst_n with the filter capacitor at 0 V
and a random band and ring phase, at a 100 MHz reference. The worst of four
seeds, through the same logic in cocotb on the model bench's own fit in the
CI run, was 18.08, 15.87 and 15.86 us at tt, ss and ff against 20 us. The search takes
1,008 cycles (10.1 us), 56 cycles over the plan's 9.5 us, because each count
waits for its handshake. The model bench prints the figure (cold_start_us)
from its own fit at every corner.

7 Ring layout
=============

The ring is drawn in Magic by layout/ring.tcl, and ``make layout`` writes its
GDS and the extracted netlist. One slice holds a stage, its band bank and its
injection switch, and four slices face a central channel that carries the
ring connections and the control lines. Every pair of ring nodes runs 12.3 to
14.0 um across the channel. The design notes on the layout give the
floorplan, the routes and the capacitance of every node.

.. image:: plots/ring_layout.png
   :width: 45%

``signoff run signoff/ring.toml`` gave the figures below for the drawn ring.
DRC and LVS come from the kit's KLayout deck, Magic's full rules and Netgen.
The top band comes from the ring bench's top mode on the extraction, with
the output buffers from their schematic.

=========================== ========== ========== ========== ==========
Figure                      tt         ss         ff         Limit
=========================== ========== ========== ========== ==========
DRC errors                  0                                0
LVS                         204 devices and 19 ports match   match
Area (um2)                  21759
Wiring, all nets (fF)       1482
Wiring per ring node (fF)   66.6 to 69.2
Top band, vctrl high (MHz)  701.1      635.3      745.9      800
=========================== ========== ========== ========== ==========

The drawn ring misses the 800 MHz of the row drawn_range_high at every
corner, which stands in signoff/pending. Each ring node carries 67 to 69 fF
of wiring where the schematic assumed 5 fF, and three drawings reached 656,
665 and 701 MHz at tt. The stage or the bank must be sized again for this
load. Until then the closed-loop benches of section 4 simulate the schematic
ring with its estimated wire loads, and their figures are not yet those of
the drawn ring.
