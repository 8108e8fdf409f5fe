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
carry 5 fF of estimated wire load on every ring node.

.. list-table:: Block figures
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Bench
   * - Lowest band, vctrl at v_lo (MHz)
     - 353
     - 281
     - 433
     - ring
   * - Highest band, vctrl at v_hi (MHz)
     - 1266
     - 1090
     - 1545
     - ring
   * - Least overlap of adjacent bands (%)
     - 75.4
     - 31.0
     - 90.1
     - ring
   * - K_VCO in the 800 MHz band (MHz/V)
     - 121
     - 46
     - 96
     - ring
   * - Band and vctrl for 800 MHz
     - 15, 0.971 V
     - 8, 0.682 V
     - 26, 0.803 V
     - ring
   * - K_PD (V/rad)
     - 0.301
     - 0.296
     - 0.305
     - gilbert
   * - Detector null (deg)
     - 96.25
     - 96.34
     - 96.15
     - gilbert
   * - Amplifier gain
     - 2.813
     - 2.810
     - 2.813
     - loopamp
   * - Precharge from 0 V (us)
     - 0.226
     - 0.232
     - 0.233
     - precharge
   * - pdref duty, 45/55% squares and sine (%)
     - 50.02 to 50.06
     - 50.04 to 50.08
     - 49.99 to 50.07
     - refbuf
   * - Injection pulse width (ps)
     - 200
     - 249
     - 157
     - pulsegen
   * - Output buffer delay (ps)
     - 161
     - 195
     - 132
     - outbuf
   * - clk0 to div8 (ps)
     - 417
     - 549
     - 333
     - div8
   * - nbias unit current (uA)
     - 10.0
     - 9.85
     - 10.5
     - bias
   * - vref at codes 0 and 63, unloaded (V)
     - 0.550, 1.239
     - 0.523, 1.177
     - 0.577, 1.301
     - vref_dac

K_VCO at ss is below the 120 to 170 MHz/V target of the plan, and the ss
overlap is close to its 30% limit. The pdref duty and the replica delay were
measured with the earlier 3.45 um Ctrep; the replica delay is now 767 ps at
tt (loop run's reference path).

4 Closed loop
=============

The loop run (bench/loop.py) at tt, outside CI, from band 15 and vctrl
0.9706 V gave the figures below on the schematic. The settling links at 50
steps a cycle converged, but the measured window at 200 steps a cycle moved
to another injection lock point, so the loop reads not locked by the
criterion of the README, section 4.

================= ============ =========
Figure            tt           Limit
================= ============ =========
locked            0            1
spur_dbc          -34.0        -32
dj_pp_ps          323          25
power_mw          4.74         12
slips             0
cpu_s             2429
================= ============ =========
