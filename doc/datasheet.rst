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
logic that drives the codes and enables is not built yet, so the loop run
drives them from sky130_fd_sc_hd tie cells.

============================ ========= ==============================================
Port                         Direction Description
============================ ========= ==============================================
vdd, vss                     supply    1.71 to 1.89 V
ref_in                       input     62.5 to 100 MHz from 50 ohm, AC coupled on chip
clk0, clk90, clk180, clk270  output    CMOS quadrature clocks, 50 fF each
band0 to band5               input     band code, a set bit adds capacitance
code0 to code5               input     vref_dac code, vref rises with the code
bias_en, ftl_hold, inj_en    input     bias enable, filter precharge, injection enable
div4, refclk                 output    logic clocks
ctrl_lo, ctrl_hi, ctrl_up    output    vctrl below vlo, above vhi, above vref
vctrl, amp_out, pdref, div8  output    observation nets of the loop run
============================ ========= ==============================================

3 Block figures
===============

Each figure below is from the schematic with junction areas, from the block
bench named, run with ``make bench BLOCK=... CORNER=...``. The ring figures
carry 5 fF of estimated wire load on every ring node, and every ring point
is read after five time constants of the stage's local bias, in two windows
that agree within 0.05%.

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
     - 71.8
     - 53.6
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
     - 196
     - ring
   * - Supply gain at 800 MHz (MHz/V)
     - 3.2
     - 126
     - -56
     - ring
   * - Local bias time constant (ns)
     - 2.25
     - 2.49
     - 1.98
     - ring
   * - Injection hold slow and fast, 800 MHz (%)
     - 0.40, 0.79
     - 0.45, 0.50
     - 0.43, 1.08
     - prc
   * - beta at the stable zero, 800 MHz
     - 0.46
     - 0.42
     - 0.38
     - prc
   * - Injection hold slow and fast, 500 MHz band (%)
     - 0.51, 0.50
     - 0.51, 0.36
     - 0.32, 0.64
     - prc
   * - Injection pulse at the switch gate (ps)
     - 249
     - 316
     - 192
     - prc
   * - pdref replica less path, 100 MHz (ps)
     - +21.4
     - +36.6
     - +15.7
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
     - 0.424, 0.487
     - precharge
   * - vref at codes 0 and 63, loaded (V)
     - 0.551, 1.251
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

K_VCO in the 800 MHz band is above the plan's 120 to 170 MHz/V at tt and ff,
so the filter's attenuation F(inf)/F(0) was lowered to 0.037 to hold the
noise bandwidth. The supply gain at ss is above the plan's 100 MHz/V. The
Gilbert and amplifier offset is 5.5 mV (3 sigma, ten samples at tt) and the
ctrl_up offset 24 mV by Pelgrom, both above the plan's 2 mV. These stand in
signoff/pending. The vref_dac, div8, gilbert, loopamp and bias figures were
measured before the filter's R2 was shortened, which none of those benches
holds.

4 Closed loop
=============

The model bench (``make model CORNER=...``) fits the edge-by-edge model to
the blocks at each corner and gives the loop figures below. They come from
the model fitted to the schematic.

================= ======== ======== ======== ==========
Figure            tt       ss       ff       Limit
================= ======== ======== ======== ==========
bl_mhz            1.065    0.898    1.221    0.7 to 1.4
pull_in_pct       4.98     4.20     5.71     3 or more
kdc (1/s)         1.15e8   9.70e7   1.32e8
band, vref code   13, 29   8, 32    21, 30
error_pct         0.171    -0.137   0.010
dj_pp_ps          17.1     13.7     1.0      25 or less
spur_dbc          -37.2    -39.1    -61.7    -32 or less
cpu_s             991      680      798
================= ======== ======== ======== ==========

The loop run (``make loop CORNER=tt``) gave the figures below on the
schematic, by the lock criterion of the README, section 4.

================== ========== =========
Figure             tt         Limit
================== ========== =========
locked             1          1
spur_dbc           -37.8      -32
dj_pp_ps           15.2       25
dj_model_ps        16.1
power_mw           4.81       12
start_error_pct    0.003      0.05
vctrl_kick_mv      2.89
phase_settle_ps    0.63       5
phase_hold_ps      0.38       10
vctrl_drift_mv     0.26       5
band, vref code    13, 33
cpu_s              1687
================== ========== =========

The run at tt reads the ring 1.3% slow in the core against the model (run
``ring``), and the check run's correction per pulse gives -0.06% at vctrl
0.902 V, from which the preset is corrected to vref code 33 and vctrl
0.912 V. The figures are those of the final pdref, whose pad load copies
place the FTL null 13 ps after the injection's stable zero at tt.

The step bench (``make step CORNER=...``) runs the core once from the same
preset with every reference edge 60 ps earlier after 11.5 cycles, and
compares the ring's delay over the next 32 cycles with the model's. The
figures below come from the schematic against the model fitted at the same
corner.

================== ========== ========== ========== =========
Figure             tt         ss         ff         Limit
================== ========== ========== ========== =========
model_err_pct      1.94       2.24       7.07       20
vctrl_err_pct      96.2       96.1       96.7
vctrl_drift_uv     12.0       11.6       33.9
cpu_s              2075       1670       2050
================== ========== ========== ========== =========
