Bias, centring DAC and window comparator
========================================

1 Bias cell
-----------

The bias cell (``cells/bias.sch``) is a beta multiplier with a ratio of four.
A unit nfet_01v8 (W=2, L=1) is its diode, so nbias is by construction the gate
voltage at which a unit device sinks the multiplier current, set to 10 uA at
typical by a 9.9 kohm res_high_po in the source of the wide device. The PMOS
mirror uses pfet_01v8_lvt (W=4, L=1), which keeps the drain of the wide device
near 1.05 V. nbias itself is defined by eight unit diodes fed by eight copies
of the mirror output (80 uA), which keeps its voltage and divides its
impedance by eight. nbias feeds the tails of the window comparator, the loop
amplifier and the alignment detector.

A res_high_po ladder of 36 units from vdd gives vhi at 25/36 and vlo at 11/36
of vdd and draws 5.5 uA. Its foot returns to vss through an NMOS switch gated
by bias_en. The tail reference forces vlo across R_t (res_high_po, W=1.41,
55 kohm at typical) whose lower end returns to the same foot, so
I_t = (11/36) vdd / R_t. A PMOS-input amplifier (pfet_01v8_lvt pair, resistor
tail of about 5 uA) drives two equal pfet_01v8 devices, one passing I_t into
R_t and one copying it into the unit diode that defines ntail. A 0.5 pF MIM
capacitor from vdd to the pass gates sets the dominant pole, and the enable
step settles with about 1% overshoot.

When bias_en is low, the ladder foot rises to vdd through the ladder. This
foot acts as the complement of bias_en and gates the NMOS pull-downs on nbias
and ntail, while a PMOS pulls the pass gates to vdd. No transistor is needed
for an inverter, and no current path remains. The start-up device is an NMOS
from bias_en to nbias with its gate on vhi. It conducts only while nbias is
more than a threshold below vhi, and it draws its charge from the bias_en
driver, so it can pass no current while the cell is disabled. The start-up
device alone lets the multiplier regenerate from a few nanoamperes, which took
0.7 us at slow and cold, so a 0.2 pF MIM capacitor from pbias to the ladder
foot adds a kick. The foot falls by vdd at enable and stays at vss while the
supply ramps, and in both cases the capacitor pulls pbias down and turns the
PMOS mirror on.

The ring tails take nring, a separate reference that falls with temperature.
The multiplier current rises by about half from -40 to 125 C, and the ring at
a fixed tail current is itself about 10% faster hot than cold, so a ring on
nbias loses the top of its range at slow and cold and the bottom at fast and
hot. nring is defined like nbias by eight unit diodes (M23), so its impedance
stays low and the ring's tail mirrors recover from their switching kick in
about 2 ns (ring bench, settle_tau_ns), as they did on nbias. The diodes are
fed by seven copies (M21) of a threshold-referenced current and one copy
(M22) of the multiplier current.

The threshold reference forces the gate-source voltage of M17 (nfet_01v8,
W=20, L=1, in weak inversion) across R7 (res_high_po, 61 kohm). The lvt
follower M18 sets vt_gate from the drain of M17, and the pfet_01v8_lvt mirror
M19 and M20 (W=8, L=2) returns the current of R7 to M17. vt_gate falls by
about 0.7 mV/K, so the nring unit current falls from 10.4 to 8.8 uA between
-40 and 125 C at tt while nbias rises from 7.5 to 11.5 uA. R7 sets the level,
so the unit current is about 16% higher at ff (low resistors) and 11% lower
at ss (high resistors) than at tt. The long mirror devices hold the supply
dependence of nring to 0.8 uA/V at tt, against 2.7 uA/V for nbias.

The reference has a zero-current state. M24 (two nbias units) conducts from
pring into R7 while vt_gate is low and turns off once R7 carries the
reference current, because its source then lies within a threshold of nbias.
C3 (0.5 pF) from pring to the ladder foot pulls the mirror on at enable and
during the supply ramp, as C2 does for pbias. When the cell is disabled, M25
pulls pring to vdd, M26 pulls nring to vss and M27 holds the drain of M17 at
vss.

The cell contains 27 transistors, seven resistors and three capacitors. Its
ports are listed in the following table.

======= ========= ===================================================================
Port    Direction Description
======= ========= ===================================================================
vdd     supply    1.71 to 1.89 V
vss     supply
bias_en input     CMOS level, high enables the cell and supplies the start-up charge
nbias   output    gate of a unit device sinking 10 uA, eight diodes
ntail   output    gate of a unit device sinking I_t = (11/36) vdd / R_t
nring   output    gate of a unit device sinking 9.8 uA at tt, eight diodes, drives the ring tails
vlo     output    11/36 vdd (0.55 V at 1.8 V), about 69 kohm source, gates only
vhi     output    25/36 vdd (1.25 V at 1.8 V), about 69 kohm source, gates only
======= ========= ===================================================================

The multiplier current goes as 1/(mu R^2). It stays within 5% over the three
corners, where mobility and resistance move together, but spreads from 6.5 to
15.4 uA at the crossings of section 4. I_t follows R_t by design, so the
Gilbert load made of the same resistor keeps I_t R_L constant.

2 Centring DAC
--------------

The DAC (``cells/vref_dac.sch``) is an 8-bit R-2R ladder of res_high_po
(W=0.69, R = 75 kohm) whose eight legs are driven by inverters between vdd and
vss. Each code bit passes through a minimum inverter first, so the leg
inverter puts a high leg on a high bit. The ladder output, with its constant
source resistance R, feeds vref through a further R, and vref also has
330 kohm (R14) to vdd and 214 kohm (R15) to vss. The legs are 1.4 um shorter
than 2R to take up the on resistance of their switches, and the termination
returns to vss through an NMOS that is always on, so it matches the legs. Its
ports are listed in the following table.

============== ========= ============================================================
Port           Direction Description
============== ========= ============================================================
vdd            supply    1.71 to 1.89 V
vss            supply
fine0, fine1   input     code bits 0 and 1, a quarter and a half of a coarse step
code0 to code5 input     code bits 2 to 7, the coarse code
vref           output    v_lo + code (v_hi - v_lo) / 252, about 59 kohm source
============== ========= ============================================================

The code is binary and vref rises with it. Code 4c lies on coarse tap c and
codes 4c + 1 to 4c + 3 divide the step to tap c + 1 in four. The top of the
ladder is 255/256 of the rails, so codes 253 to 255 carry on above v_hi by the
same fine step, to three quarters of a coarse step above it. With fine0 and
fine1 tied to vss the cell is the former 6-bit DAC, tap for tap.

The fine bits carry the ladder on below code0, each with a 2R leg and an R in
series. A second string across the selected segment would have needed a
switch at every tap and would load the segment by an amount that changes with
the code. Extended by two bits, the ladder keeps every coarse tap and its
source resistance R, so R13 to R15, the output resistance and the settling
stay as they were. The fine bits add eight transistors and four resistors
(about 940 um of res_high_po at W=0.69), and the cell contains 33 transistors
and 19 resistors.

vref drives the reference input of the loop amplifier, whose inp arm (RA2,
RA1 and MS1, about 392 kohm) returns to the Gilbert output common mode, near
0.85 vdd. R14 and R15 were set with that arm in place, so that code 0 gives
vlo and code 252 gives vhi. A coarse step is (vhi - vlo)/63, which is
11.1 mV at 1.8 V, and a fine step is a quarter of it. The arm, the Gilbert
common mode and the bias ladder all scale with vdd and with the res_high_po
sheet resistance, so the two ends follow vlo and vhi over the corners. The
output resistance is 59 kohm. A change of the Gilbert output moves vref by
0.15 of that change, which is about 18 mV at full scale while the tracking
loop pulls in. The comparator sees the same vref, so centring is not
affected.

The R-2R ladder was switched between the rails rather than between two taps
of a divider. A tap would have to supply a current that changes with the code,
and would have needed a source resistance of a few hundred ohms to hold the
DNL, which costs hundreds of microamperes. The rails are stiff, so the mapping
onto the control window is done by the passive network at the output, which is
linear in the ladder voltage. Apart from the amplifier arm, vref must be loaded
by gates only, and any other load needs R14 and R15 set again.

3 Window comparator
-------------------

The comparator cell (``cells/wincomp.sch``) holds three comparators, each a
five-transistor amplifier followed by a common-source stage whose output
swings rail to rail. The second stage is twice the size of the amplifier load
and carries twice its current, so the output trips at balance with no
systematic offset. ctrl_lo and ctrl_up use pfet_01v8_lvt input pairs. The
ctrl_up pair (W=16, L=0.35) has a low enough source-gate voltage to keep its
tail saturated from 0.55 V up to 1.25 V of input common mode, while ctrl_lo
only works near vlo and keeps W=8, L=0.5. ctrl_hi, which only sees
about 1.25 V, uses an nfet_01v8 pair. Every current is mirrored from nbias,
and the PMOS currents come from one local nbias mirror into a pfet_01v8_lvt
diode.

ctrl_lo and ctrl_hi get their hysteresis from a small current (nfet_01v8,
W=0.42, L=3, gate on nbias) that is switched onto the amplifier output while
the comparator output is high. The hysteresis lies above vlo for ctrl_lo and
below vhi for ctrl_hi.

ctrl_up is chopped to remove its own offset, which is about 24 mV (3 sigma)
and would otherwise sit in the centring. Four transmission gates of minimum
nfet_01v8 and pfet_01v8 devices (W=0.42, L=0.15) connect vctrl and vref to
the two gates of the input pair. While chop is low, vctrl drives the gate that
it drove before the chop was added, and while chop is high the two are
exchanged. A minimum inverter in the cell makes chop_b. The cell's ctrl_up is
always the raw comparator output, so the logic inverts it while chop is high.
The logic finds the vref code at which ctrl_up turns with chop low, walking
vref up, and the code at which it turns with chop high, walking vref down.
These two thresholds lie on either side of vctrl by the comparator's offset,
and vref is placed at their mean, so the offset cancels. Both walks turn the
raw output the same way, so the comparator's own hysteresis cancels too. What
remains comes from the switches and the two source paths.

The switches are kept small because vctrl is the loop filter's node and every
chop edge kicks charge into it. Each edge also exchanges the input pair's gate
charge between vctrl and vref, so a chop that keeps toggling acts as a
switched-capacitor resistor between the two, and the logic should toggle chop
only when it decides. A decision must be read at least the settling time of
section 4 after a chop edge. The cell contains 37 transistors. Every input
except vctrl and vref is a gate, and those two also carry the switch
junctions.

The ports of the comparator cell are listed in the following table, in the
order of the subcircuit.

======= ========= ===================================================================
Port    Direction Description
======= ========= ===================================================================
vdd     supply    1.71 to 1.89 V
vss     supply
vctrl   input     control voltage, from the loop filter
vlo     input     lower window limit, from the bias cell
vhi     input     upper window limit, from the bias cell
vref    input     centring reference, from the DAC
nbias   input     bias of a unit nfet_01v8
ctrl_lo output    high while vctrl is below vlo, with hysteresis
ctrl_hi output    high while vctrl is above vhi, with hysteresis
ctrl_up output    high while vctrl is above vref (chop low) or below it (chop high)
chop    input     CMOS level from a logic flop, high exchanges the ctrl_up inputs
======= ========= ===================================================================

4 Results
---------

The figures below are from the schematic, with the kit's junction areas and no
wire loads. They were produced by ``make bench BLOCK=bias``,
``make bench BLOCK=vref_dac`` and ``make bench BLOCK=wincomp`` at the corner
named in each column. Start-up is counted until the nbias, ntail and nring
unit currents stay within 2% of their final values, from bias_en crossing vdd/2,
from vdd crossing 90% of a 100 ns ramp, and from a state with nbias and ntail
at vdd and the pass gates and ladder at 0 V.

The bias cell results in the following table were produced on commit
7a1bd63.

==================================== ======= ======= =======
Figure                               tt      ss      ff
==================================== ======= ======= =======
nbias unit current (uA)              10.00   9.85    10.46
ntail unit current (uA)              9.96    7.95    12.56
nring unit current (uA)              10.21   8.04    12.73
vlo (V)                              0.5510  0.5236  0.5783
vhi (V)                              1.2504  1.1880  1.3128
Supply current, enabled (uA)         218.2   190.0   253.9
Supply current, disabled (nA)        1.3     45.2    0.26
Start-up from bias_en (ns)           81      110     62
Start-up after the supply ramp (ns)  77      110     58
Start-up from the wrong state (ns)   241     264     229
Bench CPU time (s)                   2.7     3.0     3.9
==================================== ======= ======= =======

The enabled supply current includes the 80 uA of each set of eight unit
diodes, nbias and nring. From the wrong state, nbias and ntail settle in
80 and 85 ns at tt and nring in 240 ns, well within the 640 ns BIAS state.

The DAC results are listed in the following table. vref is loaded by the
loop amplifier, whose inputs sit at the Gilbert output common mode behind the
Gilbert load resistance, and by the comparator cell, and vlo and vhi come from
the bias cell in the same run. The code ramps over all 256 codes. Settling is
the worst of the jumps 255 to 0, 0 to 255, 127 to 128 and back, to half a
coarse step and to half a fine step. DNL and INL are given in fine steps
against the line through codes 0 and 255.

The commit of the run in the following table was not recorded.

==================================== ======= ======= =======
Figure                               tt      ss      ff
==================================== ======= ======= =======
vref at code 0 (V)                   0.5506  0.5201  0.5814
vref at code 1 (V)                   0.5534  0.5227  0.5843
vref at code 4 (V)                   0.5617  0.5307  0.5930
vref at code 127 (V)                 0.9031  0.8556  0.9509
vref at code 128 (V)                 0.9060  0.8581  0.9540
vref at code 252 (V)                 1.2505  1.1857  1.3153
vref at code 255 (V)                 1.2588  1.1937  1.3241
vlo from the bias cell (V)           0.5510  0.5236  0.5783
vhi from the bias cell (V)           1.2504  1.1880  1.3128
Code 0 less vlo (mV)                 -0.37   -3.48   3.10
Code 252 less vhi (mV)               0.06    -2.24   2.49
Coarse step, mean (mV)               11.11   10.57   11.65
Coarse step, largest (mV)            11.19   10.58   11.85
Fine step, mean (mV)                 2.777   2.641   2.913
Fine step, largest (mV)              2.846   2.646   3.110
Fine step, smallest (mV)             2.766   2.496   2.892
Worst DNL (fine step)                0.025   0.055   0.068
Worst INL (fine step)                0.093   0.034   0.147
Error moved by a coarse step (%)     0.106   0.096   0.131
Correction of a coarse step (ps)     10.71   9.61    13.10
Correction of a fine step (ps)       2.73    2.40    3.28
Half a fine step (ps)                1.36    1.20    1.64
Settling, half a coarse step (ns)    59      83      41
Settling, half a fine step (ns)      74      105     50
Supply current, worst code (uA)      27.2    21.8    33.9
Bench CPU time (s)                   41.0    46.2    43.4
==================================== ======= ======= =======

The correction rows come from the loop model fitted at the same corner. The
model is held in lock at each coarse level of the run, and the change of its
free-running error eps between neighbouring coarse codes gives eps per volt
of vref. Only segments whose ends both lock are used (57, 61 and 59 of 63 at
tt, ss and ff), and the worst of them is taken. A step of the measured
voltage then corrects N eps T0 per pulse, with N = 8 and T0 = 1.25 ns. Half a
fine step leaves at most 1.64 ps, within the 4 ps that the alignment needs,
where half a coarse step left 4.8 to 6.6 ps. The two added legs raise the
worst supply current by about a quarter, to 33.9 uA at ff.

The comparator results are listed in the following table. vctrl is driven
through 25 kohm on a triangle of 60 us a side, vlo and vhi come from the bias
cell, and vref comes from the DAC at coarse code 32 (code 128) unless a coarse
code is named, loaded by the loop amplifier as in the DAC testbench. Each output drives a
sky130_fd_sc_hd__inv_1. The ctrl_up offset is the mean of its two trip points
less vref, and its decision time is from a step of vctrl from 10 mV on one
side of vref to 10 mV on the other. The random ctrl_up offset is given at the
comparator input, as a Pelgrom estimate from the matching constants of the
PDK's model files with the gm/id of each pair from the operating point, and at
tt from ten mismatch samples (seeds 1 to 10), each the trip of a DC sweep of
vctrl about vref.

The commit of the run in the following table was not recorded.

==================================== ======= ======= =======
Figure                               tt      ss      ff
==================================== ======= ======= =======
ctrl_lo set, vctrl falling (V)       0.5507  0.5235  0.5779
ctrl_lo cleared, vctrl rising (V)    0.5743  0.5470  0.6008
ctrl_lo hysteresis (mV)              23.7    23.5    22.9
ctrl_hi set, vctrl rising (V)        1.2512  1.1887  1.3134
ctrl_hi cleared, vctrl falling (V)   1.2291  1.1656  1.2918
ctrl_hi hysteresis (mV)              22.1    23.2    21.6
ctrl_up offset, code 32 (mV)         0.37    0.12    0.37
ctrl_up offset, code 0 (mV)          1.12    0.85    1.05
ctrl_up offset, code 63 (mV)         -0.08   -0.32   0.03
ctrl_up decision, code 32 (ns)       10.9    11.5    9.7
ctrl_up decision, code 63 (ns)       12.9    12.9    12.2
Static power, worst input (uW)       52.1    50.5    57.3
ctrl_up input pair, Pelgrom (mV)     19.5    19.5    19.5
ctrl_up load pair, Pelgrom (mV)      13.5    12.7    14.6
ctrl_up random offset, Pelgrom (mV)  23.7    23.3    24.4
ctrl_up random offset, samples (mV)  31.2
Bench CPU time (s)                   415     80      107
==================================== ======= ======= =======

The random offsets are 3-sigma figures. The largest of the ten samples was
14.9 mV. The same ten seeds gave 16.8 mV before the loop amplifier in the deck
was resized, because every device of the deck draws from the one seeded
sequence, so ten samples fix this figure only to within a factor of about two.
The CPU time at tt includes the samples.

The chopped ctrl_up results are listed in the following table. They were
produced by the same runs of the comparator testbench with the present cell
(chop and its switches in place), on the schematic. Each threshold is the
vctrl - vref at which the raw ctrl_up falls in a DC sweep of vctrl about vref
at code 32, swept down with chop low and up with chop high as the logic walks,
and the residual is the mean of the two. The samples are seeds 1 to 20 at tt.
The settling time runs from chop crossing vdd/2 until ctrl_up stays within
10% of the supply of its new level, worst over four chop edges at 10 mV of
overdrive on each side of vref. The kick is the peak of vctrl against its
source behind 25 kohm within 50 ns of an edge, and the charge is what leaves
vctrl through that resistance in the same time. The chop input is driven by a
sky130_fd_sc_hd__inv_1.

The commit of the run in the following table was not recorded.

==================================== ======= ======= =======
Figure                               tt      ss      ff
==================================== ======= ======= =======
Threshold, chop low (mV)             0.366   0.113   0.366
Threshold, chop high (mV)            -0.367  -0.113  -0.366
Residual offset, nominal (mV)        -0.0002 -0.0001 -0.0002
Residual offset, samples (mV)        0.021
Residual offset, worst sample (mV)   0.016
Single-phase threshold, worst (mV)   15.4
Settling after a chop edge (ns)      13.4    14.4    11.8
Kick on vctrl (mV)                   10.2    9.6     9.6
Charge on vctrl, one edge (fC)       0.23    0.24    0.22
Kick on vref (mV)                    1.58    1.33    1.70
==================================== ======= ======= =======

The residual over the samples is a 3-sigma figure, against 2 mV. The kick on
vctrl is a spike of about 100 ps from the gate edges, followed by a few
nanoseconds of charge sharing with the input gate, and the vref kick decays
over about 25 ns through the DAC's output resistance. With vctrl on the loop
filter's 0.4 pF and 20 pF instead of the testbench source, the charge of one
edge moves vctrl by about 11 uV once it has spread.

The comparator table above comes from the same runs, and its CPU time at tt
includes both sets of samples. Against the runs before the chop, the ctrl_up
decision time grew by up to 1 ns, the delay of the switch into the input
gate, and the trip points moved by up to 0.3 mV, within the time step of the
ramp deck.

The same three testbenches were also run once outside CI at two crossings of
the specification's ranges, with the ss models at 1.71 V and -40 C (high
resistors and capacitors) and the ff models at 1.71 V and 125 C (low resistors
and capacitors). The results that differ from the corners are listed in the
following table. Every other figure stayed inside its target.

The commit of the run in the following table was not recorded.

==================================== ========= =========
Figure                               ss, -40 C ff, 125 C
==================================== ========= =========
nbias unit current (uA)              6.51      15.38
ntail unit current (uA)              8.39      10.44
Supply current, enabled (uA)         37.0      61.7
Supply current, disabled (nA)        0.03      505
Start-up after the supply ramp (ns)  131       50
ctrl_lo offset (mV)                  -1.2      3.1
ctrl_up offset, code 0 (mV)          1.35      -2.33
ctrl_up decision, code 63 (ns)       25.5      6.8
Comparator static power (uW)         26.6      85.4
DAC worst DNL (fine step)            0.043     0.078
DAC code 0 less vlo (mV)             -3.5      -1.3
DAC code 252 less vhi (mV)           -2.3      -1.8
==================================== ========= =========

The bias cell misses its 60 uA at fast and hot, because both mobility and
resistance are low there. Its
disabled current of 0.5 uA there is junction and subthreshold leakage.

The three testbenches were later run at the two crossings that set the
passives against the transistors, ss_low_passives (ss, 1.71 V, 125 C, low
resistors and capacitors) and ff_high_passives (ff, 1.89 V, -40 C, high),
with ``make crossings BLOCK=bias``, ``BLOCK=vref_dac`` and ``BLOCK=wincomp``
and CROSSINGS set to those two, on the schematic. The bias cell results are
listed in the following table.

The commit of the run in the following table was not recorded.

==================================== =============== ================ =====================
Figure                               ss_low_passives ff_high_passives Target
==================================== =============== ================ =====================
nbias unit current (uA)              15.35           7.15             10 (9.85 to 10.46 at
                                                                      the corners)
ntail unit current (uA)              10.49           9.47             (11/36) vdd / R_t
vlo (V)                              0.5239          0.5781           11/36 vdd
vhi (V)                              1.1881          1.3127           25/36 vdd
Supply current, enabled (uA)         168.7           90.2             111 to 129 at the
                                                                      corners
Supply current, disabled (nA)        39.5            0.2
Start-up from bias_en (ns)           62              98               640 (BIAS state)
Start-up after the supply ramp (ns)  51              71               640
Start-up from the wrong state (ns)   69              106              640
Bench CPU time (s)                   4.8             4.4
==================================== =============== ================ =====================

The DAC results are listed in the following table.

The commit of the run in the following table was not recorded.

==================================== =============== ================ =====================
Figure                               ss_low_passives ff_high_passives Target
==================================== =============== ================ =====================
vref at code 0 (V)                   0.5200          0.5815           vlo
vref at code 252 (V)                 1.1854          1.3156           vhi
Code 0 less vlo (mV)                 -3.91           3.39             within 3.5 at the
                                                                      corners
Code 252 less vhi (mV)               -2.73           2.87
Coarse step, mean (mV)               10.56           11.65
Coarse step, largest (mV)            10.61           12.24
Fine step, largest (mV)              2.662           3.525
Fine step, smallest (mV)             1.898           2.885            above 0
Worst DNL (fine step)                0.281           0.210
Worst INL (fine step)                0.149           0.176
Half a fine step (ps)                1.21            1.68             4
Settling, half a coarse step (ns)    45              76               100
Supply current, worst code (uA)      29.0            25.4
Bench CPU time (s)                   39.8            38.7
==================================== =============== ================ =====================

The DAC rows come from the 8-bit cell (``make bench BLOCK=vref_dac`` at each
crossing). No loop is fitted at a crossing, so the correction row uses the
loop fitted at its process corner and is an estimate. The smallest fine step
at ss_low_passives is the carry from code 127 to 128, where the on
resistance of the switches weighs most against the low resistors.

The comparator results are listed in the following table.

The commit of the run in the following table was not recorded.

==================================== =============== ================ =====================
Figure                               ss_low_passives ff_high_passives Target
==================================== =============== ================ =====================
ctrl_lo set, vctrl falling (V)       0.5240          0.5776           vlo
ctrl_lo hysteresis (mV)              24.1            23.7             above vlo
ctrl_hi set, vctrl rising (V)        1.1888          1.3135           vhi
ctrl_hi hysteresis (mV)              23.3            23.0             below vhi
ctrl_up offset, code 32 (mV)         0.24            0.35
ctrl_up offset, code 0 (mV)          1.28            1.00
ctrl_up offset, code 63 (mV)         -0.45           0.09
ctrl_up decision, code 32 (ns)       7.7             12.6
ctrl_up decision, code 63 (ns)       8.9             16.6
Static power, worst input (uW)       76.6            39.7
ctrl_up random offset, Pelgrom (mV)  22.6            25.0             2 (3 sigma)
Bench CPU time (s)                   43              60
==================================== =============== ================ =====================

Every block works at both crossings. The nbias current spreads from 7.2 to
15.3 uA, within the 6.5 to 15.4 uA of the first two crossings, because the
multiplier current goes as 1/(mu R^2) and these crossings move mobility and
resistance apart. The supply current follows it, since the eight nbias units
carry most of it. A ring whose tails copied nbias would not keep its range
over that spread, so the ring's tails take nring (section 1). Code 0 of the DAC lies 3.9 mV below vlo at
ss_low_passives, a little beyond its 3.5 mV at the corners, and the
comparator sees the same vref, so centring is not affected. The ctrl_up
offset misses its 2 mV as it does at the corners (see Open points).

The nring unit current was read from operating points of the cell with the
unit device's drain at 0.5 V, on the schematic, at commit c76642a. The
results are listed in the following table, with nbias for comparison.

============== ============= ============= ============= =============
Corner, temp   nring 1.71 V  nring 1.89 V  nbias 1.71 V  nbias 1.89 V
============== ============= ============= ============= =============
tt, -40 C      10.35         10.52         7.54          8.00
tt, 27 C       9.74          9.88          9.36          9.85
tt, 125 C      8.75          8.88          11.54         12.06
ss, -40 C      9.22          9.37          6.26          6.68
ss, 27 C       8.67          8.80          7.76          8.19
ss, 125 C      7.76          7.87          9.50          9.94
ff, -40 C      12.01         12.19         9.46          10.00
ff, 27 C       11.32         11.48         11.83         12.42
ff, 125 C      10.26         10.41         14.80         15.46
============== ============= ============= ============= =============

All currents are in uA. The ss rows use high and the ff rows low resistors
and capacitors.

The ring range with nring and the band bank's 1.15 um units was measured by
``signoff sim signoff/raiclk.toml ring_bias`` on commit bd3c12b, on the
schematic. The results are listed in the following table as fmax / fmin in
MHz.

====== ============= ============= ============= =============
Corner -40 C, 1.71 V -40 C, 1.89 V 125 C, 1.71 V 125 C, 1.89 V
====== ============= ============= ============= =============
tt     1182 / 287    1258 / 302    1152 / 289    1198 / 294
ss     961 / 192     1034 / 205    961 / 198     1003 / 202
ff     1498 / 439    1577 / 455    1377 / 423    1431 / 430
====== ============= ============= ============= =============

Both range rows hold at all twelve conditions, the top by at least 20% and
the bottom by at least 9%. With nring alone and the earlier 1.0 um units,
the bottom missed 500 MHz at all four ff conditions (doc/attempts,
range_bias 2), because R7 is low there and the nring unit current lies about
16% above its tt value at the same temperature.

5 Design failures
-----------------

Ring reference leaked when disabled
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first threshold reference had no pull-down on the drain of M17.
``make bench BLOCK=bias CORNER=tt`` gave 1.2 uA with bias_en low, because the
leakage of M20 lifted that drain until M18 conducted from pring, which M25
holds at vdd, through R7. M27 now holds the drain at vss, and the disabled
current is 1.3 nA at tt.

Ring reference started slowly
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a start-up sink of W=0.42, L=8 from pring to vss, the same bench took
414 ns to start after the supply ramp, because M19 to M21 present about
1.2 pF at pring. A stronger sink, switched off by a PMOS whose gate was the
drain of M17, started in 140 ns at tt, but with it the operating point of the
ring_bias deck did not converge at ss, -40 C, 1.89 V, band 63 (gmin and
source stepping failed, and the transient operating point ran for more than
10 minutes). M24 now feeds R7 from nbias and turns itself off, and C3 adds
the kick. At slow_cold, enable took 476 ns without C3 and 158 ns with it.

Tail reference drew current when disabled
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first tail reference had R_t from vdd to the drain of an NMOS pass device
and an NMOS-input amplifier holding that drain at vhi, with an NMOS pulling
the pass gate to vss when disabled. ``make bench BLOCK=bias CORNER=tt`` gave
127 uA with bias_en low. With the ladder off, vhi and the sense node sit at
vdd, so both input devices were on and carried the load current backwards
through the input pair into the gate pull-down. R_t now returns to the ladder
foot, the pass device is a PMOS, and its gate is pulled to vdd, so every path
is open when the foot floats. The disabled current is now 0.8 nA at tt.

Start-up time read from trap ringing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make bench BLOCK=bias CORNER=ff`` reported 840 ns of start-up from the
wrong initial state, although the currents had settled in 100 ns. The
unit-device ammeter current alternated by 2.7% between neighbouring time
points, which is the two-step ringing of the trapezoidal method after the
forced initial state. The testbench now averages neighbouring samples before
it looks for the 2% band, and reads 63 ns.

Supply current near its limit at ff
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With an 8 uA ladder the cell drew 59.9 uA in ``make bench BLOCK=bias
CORNER=ff``, against 60 uA. The ladder was lengthened to 5.5 uA, which gives
56.8 uA.

Hysteresis three times too large
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With L=1 hysteresis sources, ``make bench BLOCK=wincomp CORNER=tt`` gave 62 mV
on ctrl_lo and 55 mV on ctrl_hi. The input pairs run in weak inversion at
2.5 uA a side, where their transconductance is lower than estimated. The
sources were lengthened to L=3, which gives 24 mV and 22 mV.

DAC step at mid-scale and slow settling at ss
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first DAC had 2R legs of exactly 200 kohm, and ``make bench
BLOCK=vref_dac CORNER=tt`` gave a DNL of 0.11 LSB at the 31 to 32 step,
because the switch resistance lengthens every leg. The legs were shortened by
2.5 um, which gives 0.007 LSB. The
same ladder settled in 86 ns at ss, close to the 100 ns limit, so R was lowered
from 100 to 75 kohm, which gives 57 ns at ss for 24 uA at tt.

Slow start-up at slow and cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bias testbench run at the ss, 1.71 V, -40 C crossing took 695 ns to start
after the supply ramp. The start-up device turned off with nbias near 0.45 V,
where the multiplier carries a few nanoamperes and regenerates slowly into the
nbias load. The 0.2 pF capacitor from pbias to the ladder foot was added,
which gives 131 ns there and 61 ns at tt.

ctrl_up slow at the top of the window when cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The comparator testbench at the same crossing gave a ctrl_up decision time of
77 ns and an offset of -2.7 mV at code 63 (vref 1.18 V), because the input pair
(W=8, L=0.5) left its tail in triode. The ctrl_up pair was changed to W=16,
L=0.35, which gives 25 ns and -0.3 mV. The same change on ctrl_lo moved its
trip 14 mV above vlo at the ff, 1.71 V, 125 C crossing, so ctrl_lo keeps the
smaller pair.

DAC range moved by the loop amplifier
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first output network (R14 and R15 equal, conductances 14 : 11 : 11) was
set for a DAC loaded by gates only. With the loop amplifier on vref, the
present DAC testbench at tt gave 0.676 V at code 0, 0.981 V at code 32 and
1.277 V at code 63, because the amplifier's inp arm pulls vref towards the
Gilbert output common mode. The top codes lay above vhi and the middle code
81 mV high. R14 and R15 were set again with the arm in the testbench, which
gives ends within 3.5 mV of vlo and vhi at every corner.

6 Open points
-------------

Unchopped, the ctrl_up offset misses its 2 mV (3 sigma) at the comparator
input by a factor of about ten. ``make bench BLOCK=wincomp CORNER=tt`` gives
23.7 mV by Pelgrom with the matching constants of the PDK's model files
(19.5 mV from the input pair, 13.5 mV from the load pair) and 31.2 mV from ten
seeded mismatch samples. Chopped, the same testbench gives a residual of
0.021 mV over 20 samples. That figure comes from DC sweeps, so it holds only
where the logic reads each decision after the settling time of section 4, and
the thresholds have not been read from a transient walk at the logic's rate.
The vref kick of a chop edge reaches the loop amplifier's reference, and its
effect on the tracking loop has not been simulated.

The core netlist and the control logic still carry a 6-bit vref code. Until
they drive fine0 and fine1, those inputs must be tied to vss, which gives the
coarse steps alone. The parameter files, the plant and the edge model's
centring also still count 64 codes, while the model bench now writes 256 DAC
levels.

The comparator rows of the crossing table were made before vref carried the
amplifier load and before the chop was added, and they were not repeated. The DAC rows come from the present
DAC testbench with the amplifier load.
