Ring design notes
=================

The ring has four pseudo-differential stages. Each stage is a pair of CMOS
inverters (P W=12, N W=6, L=0.15) with a cross-coupled inverter pair at one
third of their size, and the four NMOS sources meet at a tail node. The tail
is 30 units of W=2 L=0.5 mirrored from nbias (about 360 uA) in parallel with
one vctrl device (W=13, L=1) whose source returns to vss through a
res_high_po of W=1.41, L=25 (about 5.7 kohm). The mirror gates are fed from
nbias through a res_high_po of about 1 kohm (W=0.35, L=1.2), and the gate
capacitance of the tail units is the only capacitance of this local filter.
The bias cell drives nbias from eight unit diodes at 10 uA each, and the ring
bench stands in for it with 80 uA into eight unit devices.

Each output pair carries a six-bit band bank with NMOS switches to vss, PMOS
keepers and a 2 um fixed MIM capacitor per node. The b0 unit is 1.1 um, and
b1 to b5 use 1 um units. All figures below are from the schematic with 5 fF
of estimated wire load per ring node and the output buffer cell on every
node.

The stages and the band-bank keepers run from vring, a supply regulated from
nbias by the ring_supply cell inside the ring subcircuit, so every bench that
holds the ring also holds the regulator. The output buffers and the divider
stay on vdd.

Regulated ring supply
---------------------

An NMOS pair compares a divided copy of vring with nbias, and its mirror
load drives the gate of a PMOS pass device from vdd. A MIM capacitor from the
pass gate to vring splits the poles, and MOS capacitance on vring carries the
edge currents of the ring. The cell contains seven transistors, two
resistors and one capacitor, and draws about 170 uA (the 120 uA tail and about
50 uA in the divider).

===== ========= ==========================================================
Port  Direction Description
===== ========= ==========================================================
vdd   supply    1.71 to 1.89 V
vss   supply
nbias input     gate of the bias cell's unit diodes, also the reference
vring output    ring stages and band-bank keepers, about 1.94 nbias
===== ========= ==========================================================

.. list-table:: ring_supply devices
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - M1, tail
     - 12 x nfet_01v8 W=2 L=1
     - 120 uA from nbias, the same unit as the bias cell's diodes
   * - M2, M3, pair
     - nfet_01v8_lvt W=12 L=0.5
     - keeps the tail in saturation with nbias (0.74 to 0.84 V) as the input
   * - M4, M5, mirror load
     - pfet_01v8 W=24 L=0.5
     - holds the pair out of triode at 60 uA a side
   * - M6, pass
     - 60 x pfet_01v8 W=10 L=0.15
     - short for a small gate capacitance, wide enough to regulate with
       0.11 V of headroom
   * - R1, R2, divider
     - res_high_po W=0.35, L=16.6 and L=18
     - vring near 1.94 nbias, about 30 kohm in all
   * - C1, compensation
     - cap_mim_m3_1 16 x 16 um (0.51 pF)
     - damps the loop with the ring as its load, bottom plate on vring
   * - M7, decoupling
     - 30 x nfet_01v8 W=10 L=4 (about 10 pF)
     - carries the edge currents, so the loop supplies only the mean

The reference is nbias itself. On the ring bench, which feeds eight unit
diodes with an ideal 80 uA, nbias lies between 0.74 V (ff, 125 C) and
0.83 V (ss, -40 C). The bias cell makes 0.78 to 0.79 V at the three corners,
but its current follows 1/(mu R^2), so nbias reaches 0.84 V at ss, 1.71 V,
125 C with low resistors (operating point of the bias cell with the
regulator and a 1.5 mA load, ring explore runs). A diode of its own (nfet W=1
L=1 at 20 uA from a PMOS mirror on vdd) was tried first and moved 24 to
45 mV per volt of vdd, which would have needed a cascode.

The level was set as high as the headroom allows, because the ring at ss
loses speed and K_VCO with its supply (about 860 MHz/V at the top band).
The bench's nbias at ss, 1.71 V, -40 C puts vring at 1.60 V, which still
regulates with 0.11 V across the pass device (line regulation 3 mV/V at
1.2 mA). In the core, the bias cell's nbias at ss, 1.71 V, 125 C with low
resistors gives 1.64 V, where the line regulation falls to 47 mV/V at
1.5 mA. That crossing is the limit of the level.

A feed-forward capacitor across R1 (98 fF) left a pole-zero doublet, and a
0.3 mA load step still had 2.7 mV to go after 4 ns, decaying with about
5 ns. Without it, the same step settled within 1.2 mV in 4 ns and within
0.1 mV in 7 ns at every corner and crossing (regulator with a 0.29 pF
compensation capacitor and a current load, ring explore runs), so it was
removed.

With the ring as its load, the same loop rang with a period of about 8 ns
at ff (-40 C, 1.89 V), and the ring bench at ff failed its settling check
with a bias filter time constant of 3.43 ns against 3.2 ns. The frequency
error after the start swung from -0.09% at 8 ns to +0.06% at 12 ns. The
compensation capacitor was raised from 0.29 pF to 0.51 pF, which gave
1.75 ns at ff, 1.77 ns at tt and 2.33 ns at ss (the bench's start and
control step in the 800 MHz band, ring explore runs).

The output buffers stay on vdd and now see a ring swing of about 1.5 V. The
outbuf bench, driven between 5% and 95% of the regulated level, gives a duty
of 49.98%, 50.10% and 50.41% at tt, ss and ff at 800 MHz, and delays 5 to
9 ps longer than with a swing to vdd (``make bench BLOCK=outbuf``, divider
notes), so the buffer was left as it is.

First sizing
~~~~~~~~~~~~

The first regulator had a single gain stage, an NMOS pair with diode loads
whose output side mirrored its current into the pass device. Its loop
transconductance cannot exceed about the load current over 2 n V_T times the
divider ratio, and with 0.2 V of headroom the pass device ran near triode,
so the line regulation came to 0.32 to 0.38 V/V at ss. The ring at ss moves
470 to 540 MHz per volt of vring near 1.5 V, so the supply gain rose to 170
to 178 MHz/V (ring explore runs at code 8, ss). The present cell adds the
mirror-loaded pair and the Miller capacitor, which hold the line regulation
to a few millivolts per volt.

Device count
------------

The ring holds 214 devices (147 transistors), above the budget of 130. The
excess is the 48 keepers of the four band banks and the regulator. The
devices per cell are listed in the following table.

.. list-table:: Devices per cell
   :header-rows: 1

   * - Cell
     - Transistors
     - Resistors
     - Capacitors
   * - ring_stage
     - 10
     - 2
     - 0
   * - band_bank
     - 24
     - 0
     - 14
   * - inj_switch
     - 1
     - 0
     - 0
   * - ring_supply
     - 7
     - 2
     - 1

Ring bench
----------

Every point of the ring bench is read after at least five time constants of
the local bias filter. Each run waits 20 ns after its start and 16 ns after
every change of code or vctrl, which is five times the 3.2 ns that the bench
accepts. The bench then measures the frequency over whole periods in two
consecutive windows of 2.5 periods each and takes the second. A point whose
two windows differ by more than 0.05% is run again with twice the wait, at
most twice, and the run fails if it still drifts. The largest difference is
printed as drift_max_pct.

The band table is read in four runs of 16 codes, each at a maximum step of
one fiftieth of the fastest period in its codes. The 800 MHz point, K_VCO and
the supply gain are read at the loop's maximum step of 6.25 ps (step_ps).
K_VCO is the slope, at the tuned vctrl, of a parabola through three settled
points 50 mV apart, and kvdd_mhz_v is the frequency change between two
settled runs at that vctrl with both supplies 20 mV apart. The time constant
of the local bias filter (settle_tau_ns) is fitted to the period-by-period
frequency error from 4 ns after the start of a run, where the tail nodes
leave their DC operating point. The bench fails when it is above 3.2 ns.

Results
-------

The results were produced by ``make bench BLOCK=ring CORNER=<corner>`` on
the schematic, with the ring on its regulated supply. The ring power
includes the regulator's tail and divider, about 170 uA.

.. list-table:: Ring bench
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Lowest frequency, MHz
     - 333
     - 267
     - 429
   * - Highest frequency, MHz
     - 1099
     - 987
     - 1252
   * - Least band overlap, %
     - 58.9
     - 35.1
     - 72.6
   * - Band span in the window, %
     - 6.3 to 10.1
     - 4.5 to 7.1
     - 9.1 to 13.9
   * - Top step, %
     - 2.86
     - 3.42
     - 2.22
   * - Frequency ratio, code 0 to 63
     - 2.99
     - 3.45
     - 2.56
   * - 800 MHz band
     - 10
     - 5
     - 19
   * - vctrl at 800 MHz, V
     - 0.791
     - 0.692
     - 0.864
   * - K_VCO at 800 MHz, MHz/V
     - 186
     - 128
     - 218
   * - Supply gain at 800 MHz, MHz/V
     - -11.3
     - -10.9
     - -8.2
   * - Ring power at 800 MHz, mW
     - 2.29
     - 2.14
     - 2.51
   * - Bias filter time constant, ns
     - 1.77
     - 2.33
     - 1.75
   * - Largest drift between windows, %
     - 0.013
     - 0.011
     - 0.024
   * - CPU time, s
     - 592
     - 462
     - 1102

The ring nodes are spaced by 45 degrees at every corner. No point needed a
longer wait. The output buffer loads each ring node with about 2.3 fF (4.1 fC
for a 1.8 V swing, measured on the outbuf cell alone with complementary
100 ps input ramps).

Crossings
---------

The ring bench was run once at each of the four crossings of the
specification's ranges, outside CI, with
``make bench BLOCK=ring CORNER=<crossing>`` on the schematic. slow_cold is
ss at 1.71 V and -40 C with high resistors and capacitors, fast_hot_low ff
at 1.71 V and 125 C with low ones, ss_low_passives ss at 1.71 V and 125 C with
low ones, and ff_high_passives ff at 1.89 V and -40 C with high ones. The
bench's nbias comes from an ideal 80 uA at every crossing, so vring on the
bench differs from vring in the core there (section Regulated ring supply).

.. list-table:: Ring bench at the crossings
   :header-rows: 1

   * - Figure
     - slow_cold
     - fast_hot_low
     - ss_low_passives
     - ff_high_passives
   * - Lowest frequency, MHz
     - 233
     - 469
     - 405
     - 281
   * - Highest frequency, MHz
     - 933
     - 1234
     - 1048
     - 1169
   * - Least band overlap, %
     - 47.7
     - 54.7
     - 52.0
     - 59.8
   * - Band span in the window, %
     - 5.8 to 9.2
     - 6.0 to 8.2
     - 5.8 to 7.4
     - 6.8 to 12.5
   * - Top step, %
     - 3.84
     - 1.87
     - 1.84
     - 4.01
   * - Frequency ratio, code 0 to 63
     - 3.67
     - 2.43
     - 2.41
     - 3.70
   * - 800 MHz band
     - 3
     - 22
     - 12
     - 9
   * - vctrl at 800 MHz, V
     - 0.819
     - 0.784
     - 0.726
     - 0.863
   * - K_VCO at 800 MHz, MHz/V
     - 182
     - 128
     - 144
     - 203
   * - Supply gain at 800 MHz, MHz/V
     - -16.3
     - -5.7
     - -10.7
     - -8.2
   * - Ring power at 800 MHz, mW
     - 2.00
     - 2.40
     - 2.17
     - 2.48
   * - Bias filter time constant, ns
     - 1.63
     - 1.93
     - 2.60
     - 1.48
   * - Largest drift between windows, %
     - 0.026
     - 0.006
     - 0.007
     - 0.019
   * - CPU time, s
     - 641
     - 728
     - 577
     - 1049

Every range row holds at the crossings. The highest band is lowest at
slow_cold (933 MHz), and the lowest band is highest at fast_hot_low
(469 MHz). The
supply gain stays between -5.7 and -16.3 MHz/V, the ring nodes are spaced by
45 degrees, and no point needed a longer wait.

Regulator in the running ring
-----------------------------

``make bench BLOCK=ring_supply CORNER=<corner>`` runs the ring with its
output buffers and the bias cell, in band 16 with vctrl at mid-window. The
bias_en input rises at 5 ns through 1 kohm, vctrl steps to the top of the
window at 200 ns, and every supply, the bias cell's included, steps up by
20 mV at 260 ns. The bench reads the frequency and the mean of vring over
every ring period, and a figure has settled once it stays inside its band
around the mean of the last fifth of its window. The bench is not part of
the sign-off configuration. Its results on the schematic are given in the
following table.

================================================== ======= ======= =======
Figure                                             tt      ss      ff
================================================== ======= ======= =======
Supply current, bias_en low (uA)                   1.09    2.66    1.51
vring, bias_en low (V)                             0.63    0.72    0.79
Ring within 1% of its frequency, from bias_en (ns) 68      82      58
vring within 1 mV, from bias_en (ns)               86      112     70
vring (V)                                          1.521   1.511   1.529
nbias (V)                                          0.783   0.778   0.788
Headroom, vdd less vring (V)                       0.279   0.199   0.361
vring change, control step across the window (mV)  -0.09   -0.12   -0.08
Largest vring excursion, control step (mV)         -1.38   -1.24   -1.43
vring within 1 mV after the control step (ns)      7.0     8.6     5.2
Frequency within 0.05% after the control step (ns) 8.3     8.6     9.7
vring change per volt of every supply (mV/V)       56.8    64.6    52.6
nbias change per volt of every supply (mV/V)       29.3    32.6    26.3
Largest vring excursion, 20 mV supply step (mV)    12.2    12.3    12.2
vring within 1 mV after the supply step (ns)       45      59      35
Supply gain with the bias cell (MHz/V)             113     83      165
Bench CPU time (s)                                 136     144     155
================================================== ======= ======= =======

The ring starts from bias_en without a preset once the bias cell is up, and
the regulator needs nothing else. With bias_en low, vring floats at 0.63 to
0.79 V, where the leakage of the pass device meets the divider, and the ring
supply draws 1 to 3 uA. A control step across the window moves vring by
less than 0.2 mV, and the frequency is back within 0.05% in 8 to 10 ns,
inside the 16 ns that the ring bench waits after every change.

vring moves by 1.94 times what nbias moves, and nbias from the bias cell
moves by about 29 mV per volt of vdd, so vring moves by about 57 mV/V. The
supply gain with the bias cell is 113 MHz/V at tt, 83 MHz/V at ss and
165 MHz/V at ff, against -8 to -11 MHz/V on the ring bench with nbias held,
so nearly all of it comes through nbias, in the tails as well as in the
reference. The 100 MHz/V of the plan will not hold in the core until the bias
cell rejects its supply better, for example with a cascoded mirror. The slow
recovery after the supply step (35 to 59 ns) is the bias cell's own.

Bias kick after a start or a code step
--------------------------------------

Each transition swings the tail node between about 0 and 0.6 V, and the
change of its mean at a start, a code step or a vctrl step kicks the mirror
gates through the gate-drain capacitance of the tail units. With 10 kohm and a
0.3 pF MIM capacitor in every stage and one 10 uA diode on nbias, the four
local filters and nbias recovered with a time constant of about 26 ns. A
vctrl step across the window in band 15 left an error of 0.5% five
nanoseconds after the step and 0.2% after 30 ns (ring explore runs, tt,
25 ps step, outside the bench). The first-cut band table, its overlap at ss
and the K_VCO figures had been read 0.3 to 4 ns after such steps.

The diode impedance and the local filter set the time constant, so both were
reduced. The bias cell now drives nbias from eight unit diodes fed by eight
copies of its PMOS mirror, which keeps the nbias voltage and divides the
diode impedance by eight for 70 uA more. The local resistor is now about
1 kohm and the MIM capacitor was removed. The explore runs gave 13 ns with
the stiff nbias alone, 7 ns with a 6 um MIM and a 5 kohm resistor added, and
2.6 ns with the present filter. The kick itself was not reduced. The tail
node reaches vss in every cycle, so a cascode would have no headroom, and
narrower tail units of the same current gave only 15% less overlap
capacitance because of the narrow-width effect.

The time constant measured by the ring bench is 2.0 to 2.5 ns over the three
corners. A vctrl step across the window now leaves 0.3% or less in the
second period after it (step_residual_pct).

nbias from the bias cell
------------------------

The eight nbias units of the bias cell draw 70 uA more than the single unit
did and leave the nbias voltage and the start-up unchanged. The bias bench
results with the eight units are listed in the following table. They were
produced by ``make bench BLOCK=bias CORNER=<corner>`` on the schematic.

==================================== ======= ======= =======
Figure                               tt      ss      ff
==================================== ======= ======= =======
nbias unit current (uA)              10.00   9.85    10.46
Supply current, enabled (uA)         117.8   111.3   128.6
Supply current, disabled (nA)        1.2     39.2    0.2
Start-up from bias_en (ns)           81      93      62
Start-up after the supply ramp (ns)  61      72      48
Start-up from the wrong state (ns)   86      117     63
Bench CPU time (s)                   2.4     2.8     3.1
==================================== ======= ======= =======

Control gain over corners
-------------------------

Once settled, the first vctrl device (W=4.3, L=1, source on vss) gave a
K_VCO of 125 to 152 MHz/V at ss but 264 to 480 MHz/V at ff over the upper
part of the window (ring explore runs, 25 ns settling, 25 ps step). The device
works near its threshold at mid-window, so its gain follows mobility and
threshold from 125 C at ss to -40 C at ff. A res_high_po in its source makes
the gain depend more on the resistor. The same runs gave the following
slopes, 0.1 V either side of mid-window in the band nearest 800 MHz, with a
resistor of W=1.41 (L=22 is about 5 kohm) and the tail at 34 units.

.. list-table:: K_VCO of degenerated vctrl devices, ring explore runs
   :header-rows: 1

   * - Device
     - Resistor L
     - ss, MHz/V
     - ff, MHz/V
   * - nfet_01v8 W=10
     - 22
     - 126 to 137
     - 164 to 177
   * - nfet_01v8 W=20
     - 22
     - 178 to 208
     - 234 to 264
   * - nfet_01v8 W=20
     - 33
     -
     - 195 to 222
   * - nfet_01v8_lvt W=10
     - 30
     - 74 to 102
     - 147 to 149

The gain also falls with vctrl at ss, where the PMOS pull-up rather than the
tail limits the ring, and rises with vctrl at ff. The ratio of the ff gain to
the ss gain stays near 1.4 at the 800 MHz points, against 1.42 for the plan's
range of 120 to 170 MHz/V, so the degenerated device leaves no margin.
The ring bench gives 149 MHz/V at ss, 177 MHz/V at tt and 195 MHz/V at ff
with W=10, so the plan's range is missed at tt and ff. The same bench, run at
ss and ff on a copy of the schematic with W=7.2, gave 109 MHz/V at ss and 170.3 MHz/V at ff, and cut the least overlap
at ss to 42.3%, so no width of this device meets the range at every corner.
W=10 was kept because it also holds the 50% overlap at ss. A gain that stays
in the range needs a control path whose gain is set by a resistor at every
corner rather than by a device near its threshold.

On the regulated supply, W=10 left the least overlap at ss at 23.1% (ring
bench, ss), below the specification's 30%, because the pull-ups limit the
ring more at 1.52 V than at 1.71 V and the band span fell to 4.0 to 6.1%. The
worst pairs are the binary carries into codes 8, 16 and 32. The device is now
W=13, which gives 35.1% at ss, and K_VCO at 800 MHz is 128 MHz/V at ss,
186 MHz/V at tt and 218 MHz/V at ff (ring bench).

Lowest band at ff
-----------------

The faster bias filter and the degenerated vctrl device moved every band up.
With the tail kept at 34 units, the lowest band at ff came to 501.6 MHz
(ring bench, ff), above the specification's 500 MHz, while the highest band
at ss was 1158 MHz against the 880 MHz that the plan asks for. The tail was
cut to 30 units to move every band down by about 10%, and the degeneration
resistor was lengthened from L=22 to L=25 so that the vctrl device keeps its
share of the gain. On the regulated supply with the vctrl device at W=13, the
lowest band at ff is 429 MHz and the highest band at ss 987 MHz (ring
bench).

Supply sensitivity
------------------

The ring bench prints the frequency change per volt of supply at the
800 MHz point (kvdd_mhz_v), from two settled runs 20 mV apart on the ring and
buffer supplies with vctrl and nbias held. The plan asks for 100 MHz/V or
less. With the stages on vdd, the bench gave 1.6 MHz/V at tt, 124 MHz/V at
ss and -57 MHz/V at ff. Runs that moved one supply at a time showed that the
ring's own supply made nearly all of it, +127 MHz/V at ss, -49 MHz/V at ff
and +13 MHz/V at tt, while the buffer supply gave -7 to -10 MHz/V (ring
explore runs at the 800 MHz points). The PMOS pull-ups are not controlled, so
at ss, where they are weak, the rise speeds up with the supply, and at ff the
larger swing slows the tail-starved fall.

With the stages and keepers on vring, the bench gives -11.3 MHz/V at tt,
-11.0 MHz/V at ss and -8.3 MHz/V at ff, which is about what the buffer
supply leaves.

The ring bench feeds nbias from an ideal current, so it does not see the
bias cell's own supply sensitivity. nbias from the bias cell moves by 26 to
41 mV per volt of vdd at DC (operating points of the bias cell, ring explore
runs). It reaches the ring through the tail mirrors, and now also through
the regulator's reference. The ring_supply bench (section Regulator in the
running ring) holds the bias cell and moves every supply, and it gives
113 MHz/V at tt, 83 MHz/V at ss and 165 MHz/V at ff. This path is not
covered by kvdd_mhz_v and stands in signoff/pending.

Common-mode latch
-----------------

With the latch at one sixth of the inverters (P 2, N 1), the ring bench at
tt stopped oscillating after the first band change. Stages 1 and 3 sat with
both outputs high and stages 2 and 4 with both outputs low, because the
common-mode path around the ring has an even number of inversions and the
PMOS pull-ups are not starved. The latch is now one third of the inverters
(P 4, N 2), and the ring has run in differential mode at every corner since.

Binary weight of the LSB
------------------------

With 1 um units on every bit, the off-state junction capacitance of the
minimum-width b0 switch and keeper took a larger share of the b0 unit than of
the b1 units. The step from code 1 to 2 was then 3.6% against 2.5% from code
0 to 1 (ring explore run, tt). The b0 unit is now 1.1 um.

Floating plates in the band bank
--------------------------------

An off switch leaves the bottom plate of its capacitor floating, and the full
ring swing couples onto it. With the plate at its leakage level of 0 V the
node swung about 0.8 V below ground. A PMOS keeper across each capacitor,
with its gate on the band bit, holds an off plate on its ring node, so the
plate stays inside the rails. One keeper is needed per plate.

Settling check of the bench
---------------------------

The first settled run at ss fitted the time constant to the frequency error
after a vctrl step. The degenerated vctrl device moves the tail so little
that the error was 0.01% one period after the step, so no decay was left to
fit and the bench stopped. The fit now uses the start of the run, where the
error falls from about 5% with a clean exponential.

Open items
----------

K_VCO at 800 MHz is above 170 MHz/V at tt and ff. The supply gain through
the bias cell's nbias is above 100 MHz/V at tt and ff. The ff bench takes
1102 s of CPU time against an aim of 600 s, most of it in the band table.
The band banks and the regulator keep the ring above its device budget.
