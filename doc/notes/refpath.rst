Reference path design notes
===========================

The reference path turns the pad reference into three signals: refclk for the
logic and the other two cells, the injection pulse on the stage-1 switch gate,
and the complementary phase detector reference pdref and pdref_b. Every figure
below is from the schematic, run with ``make bench BLOCK=refbuf`` and ``make
bench BLOCK=pulsegen`` at the corner named.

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

The rising edge of pdref is refclk's rising edge delayed by a weak inverter
loaded with Ctrep, then squared. The squared edge (set) sets a reset-dominant
set-reset gate. While pdref is high, a PMOS current source (MPS, gate vservo)
charges the 0.1 pF ramp capacitor Cramp from vss, and the ramp crossing an
inverter threshold resets the gate. The ramp is cleared only while both set
and pdref are low, so pdref keeps its full high time for a 45% reference, and
for a 55% reference the reset is held until set falls.

The servo compares the averages of pdref and pdref_b (100 kohm and 0.5 pF
each) in an NMOS pair with 110 kohm degeneration and a 150 kohm tail resistor,
and its mirror output integrates on the 4 pF capacitor Cservo. The state node
is vservo. A duty above 50% lowers vservo and shortens the ramp. MPS has the
length of the mirror devices (L=2), so vservo sits near the mirror gate voltage
and the systematic offset of the servo stays small.

pdref is taken from the latch through a pass gate and one inverter, and
pdref_b through the latch feedback inverter and one inverter, so both paths
have the same number of stages. The duty is measured on pdref minus pdref_b,
which is what the Gilbert switching pair responds to. The cell contains 30
transistors, five resistors and five capacitors.

Ctrep is the only device that sets the replica delay t_rep. In two refbuf
bench runs at tt, t_rep moved from 408.8 ps to 492.2 ps when Ctrep went from
20.3 fF to 31.8 fF, which is about 7.3 ps per fF or about 105 ps per
micrometre of its side near the present 3.45 um square.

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
10% to 90%.

============================ ======= ======= =======
Figure                       tt      ss      ff
============================ ======= ======= =======
width_ps, one switch         199.6   249.0   157.3
delay_ps, one switch         170.4   218.9   132.4
rise_ps / fall_ps            42 / 46 52 / 56 36 / 39
width_x2_ps, two switches    200.2   249.6   157.9
delay_x2_ps, two switches    176.4   225.9   137.4
rise_x2_ps / fall_x2_ps      49 / 49 60 / 61 42 / 43
off_level_mv, inj_en low     2.8     2.6     2.8
power_uw                     8.9     8.7     9.2
============================ ======= ======= =======

The results of the reference buffer bench are listed in the following table.
The bench drives refbuf, pdref and pulsegen from 50 ohm with a 45% and a 55%
square (1.8 V peak-to-peak, 200 ps edges) and a 0.4 V peak-to-peak sine, each
at 62.5 MHz and 100 MHz, with 5 fF on pdref and pdref_b and two inj_switch
cells on inj. vservo starts at vdd/2 in every case. Duty is the mean of the
last ten cycles of pdref minus pdref_b, t_rep is the mean delay from refclk to
pdref at vdd/2, and settling is the time after which vservo stays within 10 mV
of its final value. Power is the worst of the three 100 MHz cases.

============================ ======= ======= =======
Figure                       tt      ss      ff
============================ ======= ======= =======
duty_min_pct                 50.021  50.036  49.990
duty_max_pct                 50.056  50.078  50.069
t_rep_ps                     457.2   672.1   323.4
t_rep_spread_ps              7.6     2.2     5.8
skew_max_ps                  11.7    13.8    13.7
settle_us                    0.94    1.00    0.70
vservo_v, 62.5 MHz           0.565   0.576   0.594
vservo_v, 100 MHz            0.500   0.494   0.541
power_refbuf_uw              20.2    17.8    23.0
power_pdref_uw               100.0   98.7    103.3
power_pulsegen_uw            10.3    9.3     10.1
power_uw                     130.5   125.8   136.4
============================ ======= ======= =======

The worst duty error, 0.078% at ss, moves the multiplier null by about 4 ps at
100 MHz. One refbuf run at one corner takes 200 to 290 s of CPU time and one
pulsegen run about 16 s.

6 Notes for the neighbouring blocks
-----------------------------------

refclk has the polarity of ref_in and full CMOS levels. Its load is
pulsegen, pdref and one sky130_fd_sc_hd__inv_1 input, and a larger logic load
must be added to the refbuf bench.

The pulse generator was sized for the enlarged switch. With two W=2 switches
on inj the edges stay below 62 ps at ss and the width moves by less than 1 ps.

t_rep is 457 ps at tt. It scales with the gate delay of the corner (1.47 times
at ss and 0.71 times at ff), like the pulse centre, the output buffer and the
divider that it replicates. To retune it, Ctrep is changed at about 7.3 ps per
fF. Reaching exactly 450 ps at tt needs about 0.9 fF less (a 3.39 um square).

pdref and pdref_b each see a 100 kohm averaging resistor inside the cell in
addition to the Gilbert gate. Any unequal load on the two outputs adds skew.

The closed-loop run can preset vservo (node ``vservo`` inside pdref) with .ic
to the settled values in the results table. Started at vdd/2, the servo
settles within 1 us. Before settling, pdref can stay high through whole
reference periods, which the Gilbert cell reads as a large phase error.

7 Design issues met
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
amplifier, 4 mV between the two averages, left 50.125% duty. MPS now has the
mirror length (L=2, W=19), and the offset fell to 1.5 mV.

Single-ended duty against the averages
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In a later trial transient at tt, measured at vdd/2 on pdref alone, the duty
read 50.25% while the averages of pdref and pdref_b agreed, because the rising and falling edges of each output
differed. The servo equalizes averages, so the duty is now measured on pdref
minus pdref_b, where it read 50.02%, and the output inverters were set to
W=3/2 to make the two edges alike.

Output skew over corners
~~~~~~~~~~~~~~~~~~~~~~~~

The refbuf bench gave 26.2 ps of skew at ff with the feedback inverter at
W=2/1, and 25.4 ps at ss and 20.8 ps at tt once it was widened to W=2/1.4. The
reset edge comes from a slow ramp through a short-channel detector, and the
slow edge of the latch node reached the pass gate path and the inverter path
at different thresholds. The detector now has L=0.5 for more gain, MPL1 is
W=2 and the feedback inverter is W=1.6/1.3. The skew is now 14 ps or less at
every corner.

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

Replica delay retuned in the loop
---------------------------------

The closed loop at tt showed that the replica delay must be about 770 ps, not
the 450 ps first estimated, for the detector null to fall on the ring's
injection lock point. Ctrep is now a 5.7 um square, which gives 767 ps in the
loop's reference-path run at tt. The corner figures of the refbuf bench above
were taken with the 3.45 um Ctrep and have not been rerun.
