Reference path design notes
===========================

The reference path turns the pad reference into three signals: refclk for the
logic and the other two cells, the injection pulse on the stage-1 switch gate,
and the complementary phase detector reference pdref and pdref_b. Every figure
below is from the schematic, run with ``make bench BLOCK=refbuf``,
``BLOCK=pulsegen`` or ``BLOCK=pdref`` at the corner named.

1 Reference buffer
------------------

ref_in is coupled through a 0.8 pF cap_mim_m3_1 onto the gate of an inverter
(L=0.5) that a 200 kohm res_high_po biases at its own trip point. Three
inverters square its output into refclk, with a polarity equal to ref_in. The
cell contains 8 transistors, one resistor and one capacitor, and draws about
20 uW at 100 MHz, most of it the crowbar current of the self-biased stage.
refclk keeps the duty of the reference (55.3% for a 55% square in a trial
transient at tt), because the duty is corrected in pdref. A self-bias servo on
refbuf cannot remove the duty error of a square reference with fast edges.

2 Pulse generator
-----------------

refclk drives a three-input NAND directly and through an inverter, a 10 kohm
res_high_po and a 7 fF MIM capacitor (the late copy). The third input is
inj_en. An inverter (W=3/1.5) drives the switch gate. The pulse lasts from the
rising refclk edge until the late copy falls, and the resistor sets most of
that delay, so the width follows the RC product rather than the transistor
corner. With inj_en low the NAND output stays high and inj stays at vss. The
cell contains 10 transistors, one resistor and one capacitor.

3 PD reference
--------------

pdref delays refclk by copies of the cells that lie between a reference edge
and the div8 edge that the Gilbert cell compares with it, so the replica
follows those cells over corners. The one ring stage between the injected
stage and stage 2 is a fixed phase (T0/8) and is taken up by the Gilbert
cell's null offset, not by pdref. The chain is listed in the following table.

================== ========================================= =====================================
Replica stage      Devices                                   Copy of
================== ========================================= =====================================
Delay inverter     MNL1, MNL3 (W=3 each, in series)          pulsegen MND, inside the latch
Pulse end          RGW1 and RGW2 in parallel, CGW,           pulsegen Rwidth, Cwidth, NAND and
                   MNGA to MPGC, MPGO, MNGO                  output inverter
Switch gate load   MNGS (W=2)                                inj_switch M1
Output buffer      MNB1 to MPB8, MNPAD and MPPAD             outbuf M1 to M8, clk0 pad load
Divider stages     two stages of M7 to M11 with M1 to M4,    tspc_div2 M8 to M11 and the loads
                   M6 as loads                               of M1 to M4, M6
Output pair        MPX1 to MNX4, MNGP, MNGN                  clkinv_1, clkinv_2, clkinvlp_2 and
                                                             one Gilbert switch gate each
================== ========================================= =====================================

The set-reset latch of the duty servo is placed first, and its pull-down is
the replica of pulsegen's delay inverter, so refclk sets the latch and the
latch output (early) starts the replica edge. The NAND copy holds its refclk
and inj_en inputs at vdd, as they are at the end of the real pulse, so
inj_copy falls through the same devices as the end of the pulse. Two Rwidth
copies in parallel halve the resistance and move that edge toward the pulse
centre. pulse_b and inj_copy drive the output buffer copy as a node pair.

A TSPC stage can only toggle, so it cannot pass one edge a cycle at fref. Each
divider stage of the replica keeps the devices of the rising path of
tspc_div2 (the clocked M8, M9 with its gate at vdd as n2 is at the rising
clock, and the output inverter M10, M11) and the gate loads of M1 to M4 and
M6. A PMOS of the size of M2 resets qb while the clock is low. The divider has
three stages and the replica two, because the end of the pulse copy comes
about half a pulse width after the pulse centre, and that excess (about
100 ps at tt) stands for the third stage (about 107 ps at tt).

The output pair is built as div8 builds it: clkinv_1 and clkinv_2 to pdref and
clkinvlp_2 to pdref_b, at the standard-cell sizes and without junction areas,
as in the cells' own netlist. MNGP and MNGN add the second Gilbert switch gate
that div8 and div8_b each drive. The gate capacitors MNPAD and MPPAD
(L=1) stand for the 50 fF pad load on clk0, and their width is the only
trim of the replica, at about 17.5 ps per micrometre at tt.

The trim does more than match the path. At W=4.85 the replica matched the path
within 8 ps, but the FTL null then sat 45 ps after the stable zero of the
injection's phase response at tt (model bench). W=6.5 makes pdref 29 ps later
at tt, 35 ps at ss and 23 ps at ff, so dt has a design value of about +21 ps
at tt and 100 MHz, not zero (see Null after the stable zero).

The duty servo works as before. MPS charges the 0.1 pF ramp Cramp while pdref
is high, and the ramp crossing the MPK and MNK inverter resets the latch. The
ramp is cleared while refclk and pdref are low, and MND3 restarts it on every
rising refclk edge. The averages of pdref and pdref_b (100 kohm and 0.5 pF
each) are compared in an NMOS pair with 200 kohm source resistors, fed from a
300 kohm tail, into a PMOS mirror with 200 kohm source resistors, and the
output current is integrated on the 8 pF capacitor Cservo at vservo. A duty
above 50% lowers vservo and shortens the ramp. MNA2 is W=18 against 16 for
MNA1, which offsets the servo by about 4 mV to cancel the duty error of the
output pair (see Duty error of the output pair).

The servo's input devices are sized for a duty error of 0.2% at 3 sigma. A
duty error d moves the two averages apart by 2 d vdd, so 0.2% allows 7.2 mV of
input offset at 3 sigma. The mismatch coefficients are those of the PDK's
continuous models: 3.356 mV um for nfet_01v8, 5.856 mV um for pfet_01v8 and
2.06% um for res_high_po, each for one device. Both pairs run in weak
inversion with equal source resistors, so the mirror offset reaches the input
at about unit gain. The Pelgrom estimate is given in the following table.

================================ ============= ===============
Term                             Devices       sigma (mV)
================================ ============= ===============
Input pair, W/L = 16/2 and 18/2  MNA1, MNA2    0.82
Mirror, W/L = 16/4               MPA1, MPA2    1.04
Source resistors, W/L = 0.35/200 Rdeg, Rmir    0.41
Total                                          1.38
================================ ============= ===============

The total is 4.1 mV at 3 sigma, or 0.12% of duty. The averaging resistors carry
no DC current and add no offset.

The cell contains 66 transistor instances (71 devices with the multiplied
standard-cell copies), 9 resistors and 5 capacitors.

4 Ports
-------

The ports of the three cells are listed in the following table.

========= ======================== ===================================================
Cell      Pin                      Description
========= ======================== ===================================================
refbuf    vdd, vss                 supply
refbuf    ref_in                   pad, AC coupled on chip, from 50 ohm
refbuf    refclk                   CMOS reference, rising with ref_in
pulsegen  refclk                   from refbuf
pulsegen  inj_en                   CMOS level, high enables the pulse
pulsegen  inj                      gate of the stage-1 injection switch
pdref     refclk                   from refbuf
pdref     pdref, pdref_b           complementary, one Gilbert switching gate each
========= ======================== ===================================================

5 Results
---------

The results of the pulse generator bench are listed in the following table.
The bench drives refbuf from a 100 MHz 50% square through 50 ohm, loads refclk
with pdref and one sky130_fd_sc_hd__inv_1, and loads inj with one inj_switch
cell (W=2) or two (W=4). Width is taken at vdd/2 on the switch gate, and delay
runs from the rising refclk edge at vdd/2 to the centre of the pulse. Edges are
10% to 90%. The figures come from ``make bench BLOCK=pulsegen CORNER=...`` at
commit 66e70f2, whose circuits are those of 363c97d (schematic).

============================ ======= ======= =======
Figure                       tt      ss      ff
============================ ======= ======= =======
width_ps, one switch         248.6   316.3   191.7
delay_ps, one switch         202.7   261.6   155.1
rise_ps / fall_ps            44 / 47 55 / 58 39 / 40
width_x2_ps, two switches    249.7   318.1   192.9
delay_x2_ps, two switches    209.3   269.8   160.5
rise_x2_ps / fall_x2_ps      53 / 52 65 / 65 45 / 45
off_level_mv, inj_en low     1.7     1.7     1.9
power_uw                     10.1    10.0    10.3
cpu_s                        21      20      18
============================ ======= ======= =======

An earlier run of the same bench on an earlier circuit (commit not recorded)
read 192.7, 243.9 and 149.8 ps of width at tt, ss and ff. The pdref copies on
refclk were changed since, and the cause of the wider pulse has not been
isolated. The crossing and explore runs below were made on that earlier
circuit, so they compare with its width at tt (192.7 ps) and not with the
table above.

The results of the reference buffer bench are listed in the following table.
The bench drives refbuf, pdref and pulsegen from 50 ohm with a 45% and a 55%
square (1.8 V peak-to-peak, 200 ps edges) and a 0.4 V peak-to-peak sine, each
at 62.5 MHz and 100 MHz, with 5 fF on pdref and pdref_b and two inj_switch
cells on inj. vservo starts at vdd/2 in every case and each run lasts 5 us.
Duty is the mean of the last ten cycles of pdref minus pdref_b, t_rep is the
mean delay from refclk to pdref at vdd/2, and settling is the time after which
vservo stays within 10 mV of its final value. Power is the worst of the three
100 MHz cases.

The commit of the run in the following table was not recorded.

================================ ======= ======= =======
Figure                           tt      ss      ff
================================ ======= ======= =======
duty_min_pct                     49.996  50.048  49.973
duty_max_pct                     50.013  50.096  50.019
t_rep_ps                         774.0   993.2   617.8
t_rep_spread_ps                  5.8     3.6     13.9
skew_max_ps                      12.4    25.1    14.0
settle_us                        1.50    1.48    1.50
vservo_v, 62.5 MHz               0.705   0.744   0.711
vservo_v, 100 MHz                0.665   0.695   0.679
power_refbuf_uw                  22.5    19.8    26.4
power_pdref_uw                   131.0   126.7   136.9
power_pulsegen_uw                9.7     9.6     10.1
power_uw                         163.2   156.0   173.4
cpu_s                            475     456     598
================================ ======= ======= =======

Every case stays within 0.1% of 50% duty, the worst being 50.096% (ss, 100 MHz
sine). t_rep is taken single-ended on pdref with 5 fF loads, so it is not the
replica delay of the pdref bench. skew_max compares pdref with pdref_b
single-ended, and the pair now has the edges of the div8 output pair, whose
pdref_b side is the slower clkinvlp_2.

The results of the replica bench (``make bench BLOCK=pdref``) are listed in
the following table. The bench runs the path and the replica from one refbuf
driven through 50 ohm with 200 ps edges. pulsegen drives one inj_switch gate
whose drain and source sit at vdd/2. The output buffer is driven by a ring node
pair at 8 fref (1 kohm, 150 ps edges between 5% and 95% of vdd) into 50 fF,
and clocks div8, whose div4 drives a sky130_fd_sc_hd__inv_1. One gilbert cell
is loaded by both pdref and div8, as in the core. Each rate first runs 4 us at
a 50 ps maximum step from vservo at vdd/2, which gives the duty, and then 14
reference cycles at 10 ps from the settled servo nodes, which give the edges.

The path is the sum of three delays: refclk rising to the centre of the pulse
on the switch gate (pulse), the rising zero crossing of the ring pair to the
rising clk0 (outbuf), and clk0 rising to the rising zero crossing of div8 minus
div8_b, traced back through div4 and the first stage (divider). All single
ended edges are taken at vdd/2. The replica delay runs from refclk rising to
the rising zero crossing of pdref minus pdref_b. At the detector null the
rising div8 edge sits at the centre of the high time of pdref, because the
outputs steer the tail current into outp where pdref and div8 are equal and
outp minus outn rises with the lag of div8. The rising edges of the two are
therefore compared, and a quarter period is left to the null itself. dt is the
replica minus the path, so a positive dt is a late pdref. A duty error moves
the centre of the high time by (duty - 50%) T/2, which is given separately as
the centre shift.

The commit of the run in the following table was not recorded.

================================ ======= ======= =======
Figure                           tt      ss      ff
================================ ======= ======= =======
dt_ps, 62.5 MHz                  21.30   36.96   15.54
replica_ps, 62.5 MHz             793.6   1030.6  627.0
path_ps, 62.5 MHz                772.3   993.6   611.5
  pulse_ps                       202.3   261.5   154.5
  outbuf_ps                      161.6   194.7   132.1
  divider_ps                     408.5   537.5   324.8
duty_pct, 62.5 MHz               50.0239 50.0489 50.0070
centre_shift_ps, 62.5 MHz        1.91    3.92    0.56
div8_duty_pct, 62.5 MHz          50.2269 50.3099 50.1554
vservo_v, 62.5 MHz               0.705   0.744   0.711
dt_ps, 100 MHz                   21.36   36.60   15.73
replica_ps, 100 MHz              793.5   1030.4  627.2
path_ps, 100 MHz                 772.1   993.8   611.5
  pulse_ps                       202.2   261.5   154.4
  outbuf_ps                      161.6   194.7   132.1
  divider_ps                     408.4   537.6   324.9
duty_pct, 100 MHz                50.0150 50.0845 50.0306
centre_shift_ps, 100 MHz         0.75    4.23    1.53
div8_duty_pct, 100 MHz           50.3627 50.4916 50.2476
vservo_v, 100 MHz                0.665   0.694   0.679
cpu_s                            1022    208     268
================================ ======= ======= =======

dt is the replica's design offset of the pad load copies (see Null after the
stable zero) plus its match to the path, and it differs by less than 0.4 ps
between the two rates at every corner. The path grows by 1.29 times at ss
and shrinks to 0.79 times at ff, and the replica follows it, with dt
growing from 21 ps at tt to 37 ps at ss and falling to 16 ps at ff. At
W=4.85 dt was -7.5, +1.4 and -7.4 ps at 100 MHz. One pdref bench run takes
about 210 to 270 s of CPU time at ss and ff, and 1020 s at tt with the ten
mismatch samples.

The servo was checked with ten mismatch samples at tt and 100 MHz (seeds 1 to
10, device mismatch switched on in the corner's header), each from a 4 us run.

The commit of the run in the following table was not recorded.

======================== =========
Figure                   tt
======================== =========
duty_mm_mean_pct         50.0333
duty_mm_sigma_pct        0.0300
duty_mm_worst_pct        50.0712
======================== =========

The ten samples read 50.034, 49.976, 50.032, 50.009, 50.050, 50.071, 50.031,
50.056, 50.069 and 50.006%. Their standard deviation, 0.030%, agrees with the
0.038% that the Pelgrom estimate gives for 1 sigma.

6 Crossings
-----------

The three testbenches were run once outside CI at the four crossings of the
specification's ranges, with ``make crossings BLOCK=pulsegen``,
``BLOCK=refbuf`` and ``BLOCK=pdref`` on the schematic. The crossings are
slow_cold (ss, 1.71 V, -40 C, high resistors and capacitors), fast_hot_low
(ff, 1.71 V, 125 C, low), ss_low_passives (ss, 1.71 V, 125 C, low) and
ff_high_passives (ff, 1.89 V, -40 C, high). The pulse generator results are
listed in the following table.

The commit of the run in the following table was not recorded.

============================  =========  ============  ===============  ================  ====================
Figure                        slow_cold  fast_hot_low  ss_low_passives  ff_high_passives  Target
============================  =========  ============  ===============  ================  ====================
width_ps, one switch          370.7      175.4         175.4            292.3             about 200
delay_ps, one switch          288.1      163.3         193.2            205.3
rise_ps / fall_ps             48 / 49    48 / 50       59 / 57          39 / 43
width_x2_ps, two switches     370.6      177.0         175.6            295.2             about 200
delay_x2_ps, two switches     295.1      170.4         201.8            211.4
rise_x2_ps / fall_x2_ps       58 / 54    59 / 55       75 / 65          44 / 49
off_level_mv, inj_en low      1.4        2.2           1.7              1.8
power_uw                      9.4        9.7           8.2              12.0
cpu_s                         29         23            27               27
============================  =========  ============  ===============  ================  ====================

The width is 175 ps at both 125 C crossings with low resistors and
capacitors, whatever the process, but 371 ps at slow_cold and 292 ps at
ff_high_passives, where -40 C meets high resistors and capacitors. On the
same circuit the corners, which pair the high corner with 125 C, gave 150 to
244 ps. At slow_cold
the pulse lasts nearly a third of the 1.25 ns ring period at 800 MHz.

The same testbench was run at further conditions to separate the causes, on
a copy of the corner header with the process, supply, temperature and
passive corner given in the following table (explore runs, not make
targets, schematic).

The commit of the run in the following table was not recorded.

=======  ========  ===============  ==============  ===========
Process  vdd (V)   Temperature (C)  Passives        width_ps
=======  ========  ===============  ==============  ===========
tt       1.80      27               typical         192.7
tt       1.80      -40              typical         264.2
tt       1.80      -40              high            326.6
ss       1.71      -40              low             202.3
ss       1.71      -40              typical         286.4
ss       1.71      -40              high            370.7
ss       1.80      -40              high            352.7
ss       1.71      27               high            342.5
ss       1.71      125              high            243.9
=======  ========  ===============  ==============  ===========

Cold alone widens the pulse by 37% at tt with typical passives, while the
PDK's model of res_high_po loses about 3% of its resistance from 27 C to
-40 C. The gates that sense the RC node therefore add to the width when
cold, and the high passive corner then scales the whole. The cause has not been isolated further. pdref copies
the same resistor, capacitor and NAND, so its replica delay follows the
pulse centre in part, but the hold range and beta of the injection depend
on the width itself. They are read by the phase-response bench, which was
not run at the crossings, so the width is listed as open in the pending
list. The edges with two switches reach 75 ps at ss_low_passives, against
61 ps at ss.

The reference buffer results are listed in the following table. Duty is
that of pdref minus pdref_b, as in section 5.

The commit of the run in the following table was not recorded.

============================  =========  ============  ===============  ================  ====================
Figure                        slow_cold  fast_hot_low  ss_low_passives  ff_high_passives  Target
============================  =========  ============  ===============  ================  ====================
duty_min_pct                  49.792     49.951        50.090           49.928            49.8 or more
duty_max_pct                  50.061     50.030        50.135           50.006            50.2 or less
t_rep_ps                      1042.0     730.8         962.9            690.7
t_rep_spread_ps               8.7        4.8           4.4              6.7
skew_max_ps                   9.1        20.5          24.2             12.5
settle_us                     3.38       0.72          0.83             2.21              1.5 at the corners
vservo_v, 62.5 MHz            0.490      0.793         0.761            0.699
vservo_v, 100 MHz             0.455      0.747         0.714            0.666
power_refbuf_uw               19.4       23.8          21.5             23.2
power_pdref_uw                123.8      124.1         121.3            145.3
power_pulsegen_uw             10.2       10.9          9.0              13.2
power_uw                      153.5      158.9         151.7            181.8
cpu_s                         643        673           499              612
============================  =========  ============  ===============  ================  ====================

The duty reads 49.79 to 49.83% in the three 100 MHz cases at slow_cold,
which is outside the 0.2% of the plan's jitter budget, while the 62.5 MHz
cases read 50.04 to 50.06%. The servo is still ringing there at the end of
the run, as described below, and the short run is listed in the pending
list.

The replica bench results are listed in the following table. The slow_cold
column comes from a second run of ``make bench BLOCK=pdref CORNER=slow_cold``
after the bench was changed to continue its settling runs (see Servo ringing
read as settled).

The commit of the run in the following table was not recorded.

============================  =========  ============  ===============  ================  ====================
Figure                        slow_cold  fast_hot_low  ss_low_passives  ff_high_passives  Target
============================  =========  ============  ===============  ================  ====================
dt_ps, 62.5 MHz               -21.67     6.49          5.44             0.72              within 10
dt_ps, 100 MHz                -21.32     5.98          5.21             0.66              within 10
replica_ps, 100 MHz           1009.6     699.1         930.6            662.7
path_ps, 100 MHz              1030.9     693.1         925.4            662.0
  pulse_ps                    287.5      162.8         192.8            205.2
  outbuf_ps                   209.9      143.6         194.7            132.1
  divider_ps                  533.5      386.7         537.9            324.8
duty_pct, 62.5 MHz            49.968     49.976        50.086           49.916            49.8 to 50.2
duty_pct, 100 MHz             49.985     49.995        50.114           50.058            49.8 to 50.2
div8_duty_pct, 100 MHz        50.530     50.311        50.491           50.248
vservo_v, 100 MHz             0.455      0.747         0.713            0.666
Settling runs of 4 us         2          1             1                1
cpu_s                         402        200           222              261
============================  =========  ============  ===============  ================  ====================

dt misses its 10 ps at slow_cold, where pdref is 21.7 ps early. From ss to
slow_cold the path grows by 74 ps, 63 ps of it in the pulse centre, and the
replica grows by only 45 ps. The replica copies the pulse end with half the
width resistance, so it follows a width set by the RC product but not one
that grows in the gates, and the cause of the large width at slow_cold has
not been isolated. The miss is listed in the pending list with the pulse
width. The duty is within
0.12% of 50% at every crossing once the servo has settled.

The duty servo is slow at slow_cold. From vservo at vdd/2, pdref stays high
for about 2.7 us while vservo slews down to 0.5 V, and the servo then rings
with a period of about 1 us for more than 1 us. The reference buffer bench
reads the duty at the end of its 5 us run, while vservo still moves by 5 mV
over the last microsecond at 100 MHz, so its 49.79% at slow_cold is read
before the servo has settled to the 2 mV that the pdref bench requires. The
same bench with 10 us runs at slow_cold (an explore run on a copy, schematic,
1188 s of CPU time) read 49.94 to 49.97% in all six cases, within the
plan's 0.2%. The pdref bench found vservo settled in its second 4 us run,
so the servo settles within 8 us, inside the 10.1 us of the BIAS and SEARCH
states that precede tracking. A loop run at this crossing must start the
servo from its settled level.

7 Notes for the neighbouring blocks
-----------------------------------

refclk has the polarity of ref_in and full CMOS levels. Its load is
pulsegen, pdref and one sky130_fd_sc_hd__inv_1 input, and a larger logic load
must be added to the refbuf bench.

The pulse generator was sized for the enlarged switch. With two W=2 switches
on inj the edges stay below 62 ps at ss and the width moves by less than 1 ps.

The replica holds copies of pulsegen (MND, Rwidth, Cwidth, MNA to MPC, MPO and
MNO), of inj_switch M1, of outbuf M1 to M8, of tspc_div2 M1 to M4, M6 and M8 to
M11, and of the div8 output cells. A change to any of these devices must be
made in pdref too, and the pdref bench rerun. The pulse copy drives one switch
gate of W=2, as the ring does now.

dt compares pdref and div8 at the Gilbert inputs. The pdref pair of the
Gilbert cell steers about 17.5 ps later than the div8 quad at tt, which the
detector notes give as the null excess. That time is a property of the
detector and is not in dt. The path at tt (744 ps) plus this excess is 762 ps,
close to the 767 ps that the closed loop at tt asked of the first replica.

div8 itself does not have 50% duty at the Gilbert gates. In the pdref bench
its differential duty was 50.15 to 50.49%, a high time 25 ps (ff), 36 ps (tt) and
49 ps (ss) longer than its low time at both rates, because the divider's
falling path is slower. With pdref at 50% this moves the null by half that
time (12 to 25 ps), which the DJ budget does not yet carry.

pdref and pdref_b each see a 100 kohm averaging resistor inside the cell in
addition to the Gilbert gate. Any unequal load on the two outputs adds skew.

The closed-loop run can preset vservo, avgp and avgn inside pdref with .ic to
settled values. Started at vdd/2, the servo settles to within 10 mV in
1.5 us or less (refbuf bench), so the loop bench's 2.5 us reference-path run
still suffices.

8 Design issues met
-------------------

Half-rate lock of the duty servo
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A first transient of refbuf and pdref (tt, 100 MHz, 55% square, vservo from
vdd/2) settled at 50% duty of a 20 ns period. While the ramp outlasted one
period the next set edge found pdref still high and was lost, and at a ramp
time of one period this half-rate pattern has exactly 50% duty, so it is a
stable point. MND3 now discharges the ramp while set is high and set_b has not
yet followed, so every set edge restarts the ramp. A ramp longer than a period
then holds pdref high, and the servo pulls it back.

Servo offset from the source headroom
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the same trial MPS (W=2, L=1) needed 1.33 V of gate drive, so vservo sat at
0.47 V, far from the mirror gate voltage. The systematic offset of the servo
amplifier, 4 mV between the two averages, left 50.125% duty. MPS was given the
mirror length (L=2, W=19), and the offset fell to 1.5 mV. The servo has since
been resized for mismatch (see Servo sized for 0.2% duty).

Single-ended duty against the averages
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In a later trial transient at tt, measured at vdd/2 on pdref alone, the duty
read 50.25% while the averages of pdref and pdref_b agreed, because the rising
and falling edges of each output differed. The servo equalizes averages, so
the duty is measured on pdref minus pdref_b, where the Gilbert pair switches.

Output skew over corners
~~~~~~~~~~~~~~~~~~~~~~~~

The first output stage (a pass gate and an inverter from the latch) gave
26.2 ps of skew at ff in the refbuf bench, because the slow reset edge of the
latch node reached the two paths at different thresholds. The detector was
given L=0.5 for more gain, which still holds. The output stage itself has since
been replaced by copies of the divider's output cells.

Pulse width over corners
~~~~~~~~~~~~~~~~~~~~~~~~

A weak inverter loaded with 13 fF gave pulses of 202, 320 and 138 ps at tt, ss
and ff (pulsegen bench). The width followed the NMOS drive. A 10 kohm
res_high_po between a stronger delay inverter and a 7 fF capacitor now sets the
delay, and the width is 200, 249 and 157 ps.

Operating point of the pulse generator bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The pulsegen bench failed at ss, because the operating point needed gmin
stepping, which ngspice reports as failed before it succeeds by another
method. The pdref latch in the refclk load has no defined state at DC. vservo
is now preset with .ic in this bench too, as it is in the refbuf bench.

Settling measured on vservo
~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the 0.4 V sine at ff the duty changed by up to 0.1% from cycle to cycle
(refbuf bench, ff), which kept a settling band of 0.1% on the duty from ever
closing. Settling is now taken on vservo, with a 10 mV band that corresponds
to about 0.04% of duty.

Replica that did not follow the path
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first replica was a weak inverter into a 70 fF MIM, retuned to 767 ps at
tt in the loop's reference-path run. Against the path it stands for it moved by
+173 ps at ss and -86 ps at ff relative to tt, because a weak inverter into a
capacitor scales by 1.52 and 0.68 while the gates of the path scale by 1.29 and
0.80. The replica is now built from copies of those gates.

Latch as the third divider stage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first copy-built replica used the set path of the servo latch as the third
divider stage, with MNL1 and MNL3 at the sizes of tspc_div2 M8 and M9. The
latch stage took 180 ps against 107 ps for a divider stage at tt, because its
input also carries the ramp gates and its output the latch feedback, and the
pdref bench gave dt of +174 ps at tt (100 MHz). The latch was moved to the front, where
its pull-down replaces the delay inverter of the pulse copy.

Junction areas of the standard-cell copies
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The copies of clkinv_1, clkinv_2 and clkinvlp_2 first carried the junction
areas that the PDK symbols compute, while the cells' own netlist has none. The
two output stages of the replica took 112 ps against 85 ps in div8 (pdref bench
probe at tt, 100 MHz). The copies now have no junction areas, like the cells
that they copy. An extracted layout will add junctions to both.

Pad load on a MIM capacitor
~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a 4.85 um MIM square as the pad load of the output buffer copy, the pdref
bench gave dt of -12.3, +8.5 and -19.5 ps at tt, ss and ff (100 MHz), a spread
of 28 ps, because the MIM follows the capacitor corner (about 16% high at ss)
while the pad load is fixed. Gate capacitors of W=3 gave -37.5, -34.9 and
-30.5 ps (62.5 MHz), a spread of 7 ps. They stay. W=4.85 centred dt, and the
null alignment later widened them to 6.5.

Servo headroom with long mirror devices
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A mirror of W/L = 2/8, sized for low gain in the offset, needed 1.5 V of gate
drive, and with MPS at L=8 vservo settled at 0.37 V, below the source of the
input pair. The pair left its saturation region and the pdref bench read 56.6%
duty at 62.5 MHz (tt). Both pairs now run in weak inversion at W/L = 16/2 and
16/4, and MPS is W/L = 40/1, so vservo sits near 0.7 V.

Servo loop oscillation
~~~~~~~~~~~~~~~~~~~~~~

Without source resistors, and with MPS at W=80, vservo swung by about 20 mV at
about 3 MHz and the duty by 1.5% from cycle to cycle (pdref bench settling run
at tt, 100 MHz), because the loop crossed over near the 3.2 MHz pole of the
averages. 200 kohm source resistors in both pairs, MPS at W=40 and an 8 pF
integrator now place the crossover well below that pole. The resistors of the
mirror make its offset reach the input at about unit gain, as the table above
assumes.

Duty read from a short run
~~~~~~~~~~~~~~~~~~~~~~~~~~

The first pdref bench read the duty from its 14-cycle run, which was preset at
vservo only. The averages started from the operating point and moved the
servo, and the bench read 52.0% at 62.5 MHz (tt) where the settling run ended at
50.1%. The duty is now read from the settling run, and the short run is preset
at vservo, avgp and avgn.

Servo sized for 0.2% duty
~~~~~~~~~~~~~~~~~~~~~~~~~

With the input pair at W/L = 2/2 and the mirror at 1/2, the Pelgrom estimate of
the servo offset was about 13 mV at 1 sigma, mostly the mirror multiplied by
the 110 kohm degeneration, which is about 1.1% of duty at 3 sigma. The pairs
were resized as described in section 3.

Duty error of the output pair
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With equal input devices the servo held the averages of pdref and pdref_b
equal within 0.3 mV, but the differential duty read 50.12% and 50.15% at tt
and 50.23% and 50.27% at ss (62.5 and 100 MHz, pdref bench), because the two
outputs of the copied div8 pair have unlike edges. MNA2 is now W=18 against 16
for MNA1, an offset of about 4 mV in weak inversion that grows with absolute
temperature like the error.

Null after the stable zero
~~~~~~~~~~~~~~~~~~~~~~~~~~

With the pad load copies at W=4.85 the replica matched the path (dt of -7.5,
+1.4 and -7.4 ps at tt, ss and ff, model bench), but the transistor loop at
tt held a ring 0.42% fast and read 39.8 ps of deterministic jitter and a spur
of -28.9 dBc. The FTL null sat 45 ps after the stable zero of the injection's
phase response at tt, 7 ps at ss and 19 ps at ff. The stable zero lies about
19 ps before the stage-1 crossing at tt, and the Gilbert null with its real
drive lies about 19 ps before 95.625 degrees, where the Gilbert testbench
with its inverter drive puts it 19 ps after. About half of that difference
is div8's high time, which is 37 ps longer than its low time, because the
null follows the centre of the high time. Both offsets call for a later
pdref, and the replica, which matches the path, carries neither.

The pad load copies were widened to W=6.5, which makes pdref 29 ps later at
tt, 35 ps at ss and 23 ps at ff. The delay follows the gate corner, while the
offsets it must cover were 45, 7 and 19 ps, so one width cannot align the
null at every corner. The width splits the difference. The model bench now
puts the null 13 ps after the zero at tt, 28 ps before it at ss and 3 ps
before it at ff, and predicts 17.1, 13.7 and 1.0 ps of DJ. The transistor
loop at tt reads 15.2 ps and -37.8 dBc.

A replica that followed the pulse width, as the stable zero does, was
considered and not built. The pulse width scales over the corners by 1.26 at
ss and 0.78 at ff, about as the gate delays of the replica do (1.22 and 0.80),
so it cannot separate ss from tt either. Taking the width out of the replica
would also move the null 21 ps further from the zero at ff than at tt.

Servo ringing read as settled
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first pdref bench run at slow_cold read 51.37% duty at 62.5 MHz and
stopped at 100 MHz with vservo still moving. The settling run took vservo as
settled when it moved by less than 2 mV over the last 12 reference cycles,
and at 62.5 MHz the run ended on a turning point of the servo's ringing, with
the pdref averages still 73 mV apart. vservo must now hold within 2 mV over
the last microsecond, which is longer than the ringing period, and a run that
has not settled is continued from its last servo node voltages, at most twice.
The second bench run at slow_cold settled in two runs at both rates and read
49.97% and 49.98%. With the change and the pad load copies still at W=4.85,
``make bench BLOCK=pdref`` at tt, ss and ff settled in one run at both rates and in each of the ten mismatch samples,
and gave dt of -7.47, 1.36 and -7.37 ps at 100 MHz, as before, in 1173, 290
and 281 s of CPU time.

