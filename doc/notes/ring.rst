Ring design notes
=================

The ring has four pseudo-differential stages. Each stage is a pair of CMOS
inverters (P W=12, N W=6, L=0.15) with a cross-coupled inverter pair at one
third of their size, and the four NMOS sources meet at a tail node. The tail
is 30 units of W=2 L=0.5 mirrored from nbias (about 360 uA) in parallel with
one vctrl device (W=10, L=1) whose source returns to vss through a
res_high_po of W=1.41, L=25 (about 5.7 kohm). The mirror gates are fed from
nbias through a res_high_po of about 1 kohm (W=0.35, L=1.2), and the gate
capacitance of the tail units is the only capacitance of this local filter.
The ring's nbias port takes the bias cell's nring output, eight unit diodes
at about 10 uA each at tt, and every bench that runs the ring drives it from
the bias cell itself.

Each output pair carries a six-bit band bank with NMOS switches to vss, PMOS
keepers and a 2 um fixed MIM capacitor per node. The b0 unit is 1.265 um,
and b1 to b5 use 1.15 um units. All figures below are from the schematic with
5 fF of estimated wire load per ring node and the output buffer cell on every
node.

Device count
------------

The ring holds 204 devices (140 transistors), above the budget of 130. The
excess is the 48 keepers of the four band banks. The devices per cell are
listed in the following table.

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
settled runs at that vctrl with every supply 20 mV apart. The two runs start
from their own operating points, because nring takes longer than the bench's
waits to settle after a supply step. The time constant
of the local bias filter (settle_tau_ns) is fitted to the period-by-period
frequency error from 4 ns after the start of a run, where the tail nodes
leave their DC operating point. The bench fails when it is above 3.2 ns.

Results
-------

The results in the following table were produced by ``make bench BLOCK=ring
CORNER=<corner>`` on commit 6cf136a (schematic).

================================  ===========  ===========  ===========
Figure                            tt           ss           ff
================================  ===========  ===========  ===========
Lowest frequency, MHz             298          197          455
Highest frequency, MHz            1222         959          1575
Least band overlap, %             68.4         63.9         73.6
Band span in the window, %        9.1 to 15.0  9.4 to 14.3  9.6 to 16.4
Top step, %                       3.81         4.62         2.96
Frequency ratio, code 0 to 63     3.57         4.25         2.98
800 MHz band                      11           3            25
vctrl at 800 MHz, V               0.972        0.925        0.942
K_VCO at 800 MHz, MHz/V           175          208          140
Supply gain at 800 MHz, MHz/V     52           33           33
Ring power at 800 MHz, mW         2.70         2.08         3.47
Bias filter time constant, ns     2.23         2.81         1.80
Largest drift between windows, %  0.011        0.011        0.007
CPU time, s                       368          355          676
================================  ===========  ===========  ===========

The ring nodes are spaced by 45 degrees at every corner. No point needed a
longer wait. The output buffer loads each ring node with about 2.3 fF (4.1 fC
for a 1.8 V swing, measured on the outbuf cell alone with complementary
100 ps input ramps).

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

Tail reference from the bias cell
---------------------------------

The ring's tails take nring, a reference of the bias cell that falls with
temperature, while the other blocks keep the beta multiplier's nbias (bias
notes, section 1). nring is defined by eight unit diodes, so its impedance
is an eighth of a single diode's and the tail mirrors recover from their
kick as fast as they did on the bench's earlier 80 uA stand-in. Its unit
current is 10.2, 8.0 and 12.7 uA at tt, ss and ff (bias notes, section 4).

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

The commit of the run in the following table was not recorded.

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

The slopes above were read with the bench's fixed 80 uA in the tails. With
nring, the tail current follows R7 (8.0 uA a unit at ss, 12.7 uA at ff), so
the vctrl device carries a larger share of the tail at ss and a smaller one
at ff. The ring bench now gives 175, 208 and 140 MHz/V at tt, ss and ff, so
the plan's range is missed at tt and ss.

Lowest band at ff
-----------------

The faster bias filter and the degenerated vctrl device moved every band up.
With the tail kept at 34 units, the lowest band at ff came to 501.6 MHz
(ring bench, ff), above the specification's 500 MHz, while the highest band
at ss was 1158 MHz against the 880 MHz that the plan asks for. The tail was
cut to 30 units to move every band down by about 10%, and the degeneration
resistor was lengthened from L=22 to L=25 so that the vctrl device keeps its
share of the gain. The lowest band at ff came to 451 MHz and the highest band
at ss to 1090 MHz (ring bench, fixed 80 uA). With nring and the larger bank
units they are 455 and 959 MHz (Results).

Supply sensitivity
------------------

The ring bench prints the frequency change per volt of supply at the
800 MHz point (kvdd_mhz_v), from two settled runs 20 mV apart on every
supply with vctrl held, so the bias cell's own supply dependence is
included. The plan asks for 100 MHz/V or less. The ring bench gives 52, 33
and 33 MHz/V at tt, ss and ff, but 276 and 269 MHz/V at the two crossings
with ss devices at 1.71 V (section Crossings). With the fixed 80 uA in the tails it gave
1.6, 124 and -57 MHz/V, and the regulated supply below showed that a tail
reference following vdd by 29 mV/V, as nbias does, adds 90 to 180 MHz/V.
nring moves by 8%/V of vdd against 28%/V for nbias. The PMOS pull-ups are
still not controlled.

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

Band bank bench
---------------

The band bank bench (``make bench BLOCK=band_bank CORNER=<corner>``) reads
the capacitance of one node of the bank at each of the 64 codes. Both nodes
are driven from rail to rail in antiphase at 800 MHz, and the bits come from
sky130_fd_sc_hd inverters. Each code runs in its own transient of three
cycles from its operating point, and the capacitance is the charge over the
swing of the last cycle, averaged over both nodes. A large-signal run is used
because the junctions of the switches and keepers change across the swing.
Each bit's switched capacitance is its code against code 0, and its error is
taken against its binary weight in units of the slope of a straight line
fitted to all codes. The bank_monotonic row needs every step between
adjacent codes to be positive, and bank_weights allows a bit error of 20%.
The bench gave the results in the following table (``make bench
BLOCK=band_bank CORNER=<corner>`` on commit 6cf136a, schematic).

==================================== ========== ========== ==========
Figure                               tt         ss         ff
==================================== ========== ========== ==========
Code 0 (fF)                          24.79      28.46      21.50
Code 63 (fF)                         223.39     283.20     172.03
Bit 0 (fF)                           3.161      4.115      2.324
Bit 1 (fF)                           5.819      7.485      4.326
Bit 2 (fF)                           12.226     15.698     9.198
Bit 3 (fF)                           25.020     32.087     18.932
Bit 4 (fF)                           50.606     64.905     38.399
Bit 5 (fF)                           101.767    130.450    77.346
Fitted unit (fF)                     3.172      4.067      2.409
Least step (fF)                      2.658      3.370      2.002
Largest bit error (%)                -8.28      -7.98      -10.23
Bench CPU time (s)                   4.7        5.0        5.0
==================================== ========== ========== ==========

The largest error is that of bit 1 at every corner, and the least step is a
bit 0 step. The off-state junctions of the bit 1 switch and keeper are about
as large as those of bit 0, but only the bit 0 capacitor is enlarged to make
up for them. The error is largest at ff, where the MIM capacitance is lowest.

Planted fault
-------------

The planted fault tests/faults/band_bank_bits.patch is applied to a copy of
the project and never to the design. It exchanges the bottom plates of the
bit 4 and bit 5 capacitors in both halves of the band bank, so bit 4
switches 32 units and bit 5 switches 16. Codes 0 and 63 keep their
capacitance within about 1%, so the range rows do not see it. The fault is
aimed at the bank_monotonic row of the band bank bench, which runs in
seconds, and not at the ring bench (Design review, R29 and R40). On a
patched copy of the bank with its earlier 1.0 um units (schematic) the band
bank bench read a step from code 31 to 32
of -78.9, -100.9 and -59.0 fF and a bit 4 error of 157, 153 and 160% at tt,
ss and ff, so both bank rows fail.

Before the fault was moved, the ring bench on a patched copy (``make bench
BLOCK=ring CORNER=tt``, schematic) printed every figure and gave the results
in the following table, next to the design at tt.

The commit of the run in the following table was not recorded.

==================================== ========== =============
Figure                               Design     Patched copy
==================================== ========== =============
Least overlap of adjacent bands (%)  71.8       0.00
Lowest band, vctrl at v_lo (MHz)     358        359.0
Highest band, vctrl at v_hi (MHz)    1221       1225.0
Band 15, v_lo to v_hi (MHz)                     735.9 to 829.2
Band 16, v_lo to v_hi (MHz)                     525.8 to 582.2
Band 31, v_lo to v_hi (MHz)                     429.2 to 471.5
Band 32, v_lo to v_hi (MHz)                     722.4 to 811.8
Bench CPU time (s)                   441        622
==================================== ========== =============

Bands 15 and 16, and 31 and 32, share no range, so the row fails by its
figure. The 800 MHz point stays in band 14, which neither bit touches. At ff
the patched copy gave an overlap of 0.00% as well (bands 15 and 16 at 839 to
991 and 625 to 723 MHz, 1025 s of CPU time).

The first run of the patched copy at ss stopped with no whole period in a
band-table window. Each chunk of the band table sizes its windows from the
slowest band of the chunk before it, on the assumption that bands fall with
the code, and code 16 of the patched bank carries 17 units more than code 15.
A chunk that meets a window with no whole period is now run again with the
step of the fastest ring (2 GHz) and windows sized for the slowest code,
so the bench prints its figures for any order of the weights. The design's
table is unchanged, because its chunks never met that error at tt, ss or ff.
With this change the patched copy at ss printed every figure and gave an
overlap of 0.00% (bands 15 and 16 at 638 to 694 and 441 to 474 MHz, 707 s of
CPU time).

Crossings
---------

The ring bench was run at the four crossings of the specification's ranges
(``make bench BLOCK=ring CORNER=<crossing>``, each crossing in its own run,
schematic), with the ring's tails on nring from the bias cell. slow_cold and
fast_hot_low ran on commit 7a1bd63 and the other two on commit 7348064, which
holds the same circuits and bench. Every range row holds there. The results are listed in the following
table.

==============================  =========  ============  ===============  ================
Figure                          slow_cold  fast_hot_low  ss_low_passives  ff_high_passives
==============================  =========  ============  ===============  ================
Lowest frequency, MHz           192        423           385              227
Highest frequency, MHz          959        1375          1208             1171
Least band overlap, %           51.7       65.2          53.8             71.6
800 MHz band                    3          21            16               7
vctrl at 800 MHz, V             0.926      0.900         0.942            1.095
K_VCO at 800 MHz, MHz/V         173        150           112              208
Supply gain at 800 MHz, MHz/V   276        47            269              -6
Bias settling tau, ns           2.26       2.39          2.28             2.05
Bench CPU time, s               512        557           457              660
==============================  =========  ============  ===============  ================

The supply gain is highest with ss devices at 1.71 V, which adds to the
ring_supply item of the pending list.

The ring and bias bench (``bench/ring_bias.py``) loads the ring as the core
does and holds vctrl at the cell's own vlo or vhi, at both ends of the
temperature and supply ranges with each corner's process and passives. Its
figures are listed in the following table (``signoff sim
signoff/raiclk.toml ring_bias`` on commit bd3c12b, schematic). Band 0 at vhi
stays at least 20% above 800 MHz and band 63 at vlo at least 9% below
500 MHz (range_high_bias and range_low_bias).

.. list-table:: Band 0 at vhi and band 63 at vlo with the bias cell (MHz)
   :header-rows: 1

   * - Corner
     - -40 C, 1.71 V
     - -40 C, 1.89 V
     - 125 C, 1.71 V
     - 125 C, 1.89 V
   * - tt
     - 1182 and 287
     - 1258 and 302
     - 1152 and 289
     - 1198 and 294
   * - ss
     - 961 and 192
     - 1034 and 205
     - 961 and 198
     - 1003 and 202
   * - ff
     - 1498 and 439
     - 1577 and 455
     - 1377 and 423
     - 1431 and 430

Unit current over temperature
-----------------------------

The ring bench first stood in a fixed 80 uA into eight unit diodes for the
bias cell, and the ring's tails copied the beta multiplier's nbias. The
stand-in matched the cell at tt, ss and ff, where process and temperature
offset each other, but the multiplier gives 6.5 uA a unit at slow_cold and
15.4 uA at fast_hot_low (bias notes, section 4). The first ring and bias
bench runs (CI run of commit f7f2aac, schematic) read band 0 at 739 MHz at
ss, -40 C, 1.71 V and band 63 at 639 and 676 MHz at ff, 125 C, so both
range rows failed there, while the ring bench at the crossings had passed
with its stand-in. A larger bank alone met both rows but left the band
overlap at ss at 29.3%, and nring alone missed the bottom at ff by up to
10% (doc/attempts, range_bias 1 and 2). Fix: the tails take nring, which
falls with temperature, the bank's units grew to 1.15 um (range_bias 3),
and every bench that runs the ring drives it from the bias cell. The ring and
bias bench was first built around the whole of raiclk_core, whose operating
point did not converge (gmin and source stepping failed, and the transient
operating point ran for over 20 minutes), so it holds the ring with the
core's loads on its nets.

Regulated supply tried
----------------------

A regulated ring supply (vring at about 1.94 times nbias, about 1.52 V) took
the ring bench's supply gain to -11, -11 and -8 MHz/V at tt, ss and ff, but
with the real bias cell the ring still moved by 113, 83 and 165 MHz/V per
volt of every supply, because nbias follows vdd by about 29 mV/V and sets
both the tails and the regulator's reference. On the lower supply K_VCO at
the operating point fell to 99.5 MHz/V at ss, where the model's noise
bandwidth (0.60 MHz) and pull-in (2.82%) fell below their rows, and the
injection's stable zero moved 35 ps earlier at tt. The change was taken out
(doc/attempts, ring_supply 1). The ring's tails have since moved to nring,
whose supply dependence is about a third of nbias's.

Open items
----------

K_VCO at 800 MHz is above 170 MHz/V at tt and ss, and the supply gain with
ss devices at 1.71 V is above 100 MHz/V, as described above. The ff
bench takes 676 s of CPU time against an aim of 600 s, most of it in the band
table at its shortest steps. The band banks keep the ring above its device
budget.
