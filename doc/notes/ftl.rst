Frequency-tracking loop: detector, amplifier and filter
=======================================================

The leaf cells gilbert, loopamp and loopfilt turn the phase of div8 against
pdref into the ring control voltage vctrl. They set K_PD, K_AMP F(0), the ripple
pole and the lag-lead time constants of the raiclk architecture, section 3
(Frequency-tracking loop). Every figure here is from the schematic, with the
PDK's junction areas and without wire loads.

Phase detector
--------------

gilbert is a Gilbert cell whose inputs are full CMOS squares, so its six
switches act as hard switches and the mean differential output is a triangle
in phase. The pdref pair (M5, M6) steers the tail current to node a or b, and
the div8 quad (M1 to M4) steers each node to one load. Where pdref and div8 are
equal the current flows in the outp load, so outp - outn rises with the lag of
div8 behind pdref. A slow ring (div8 late) therefore drives vctrl up.

The tail M7 is 16 tail units (nfet_01v8, W/L = 5.3/4, I_t = 160 uA at tt), and
each load is six parallel res_high_po strips of width 1.41 um and length 81 um,
3.35 kohm together. The units copy ntail, which the bias cell sets to
V_lad / R_t with R_t of the same width, so the full scale I_t x R_L is a
resistor ratio and holds over the resistor corners. The units are longer than
the 2/1 diode of the bias cell for matching (see Offset). A 5.3/4 unit carries
close to the diode current, and the Gilbert cell draws 169 uA at tt against
168 uA with 2/1 units. A 1.6 pF MIM
capacitor across the loads places the ripple pole at 15 MHz.

A 17th unit (M8) sinks I_t/16 from outp and moves the null from 90 to
95.625 degrees, the phase of one ring stage. M9 (W/L = 0.42/2, gate at vdd) is
placed in series with it so that the M8 drain sits near the tail voltage and
the two mirror outputs see about the same drain voltage.

The pdref pair steers 14 to 20 ps later than the div8 quad, because nodes a and
b swing by about 0.8 V at every pdref edge. The null is therefore 95.625 degrees
plus that delay of div8. This is a fixed time, and it must be taken out of the
replica delay of pdref (pdref earlier by the figure null_excess_ps below).

Driven by the real pdref and div8, the null moves the other way. The model
bench puts it at 94.95 to 95.04 degrees at tt, 16 to 19 ps before 95.625.
About half of the difference from the testbench is div8's high time, which is
37 ps longer than its low time. Together with the injection's stable
zero, which lies 19 ps before the stage-1 crossing at tt, this called for a
later pdref, and pdref's pad load copies now carry that offset (reference
path notes, Null after the stable zero). The Gilbert cell itself was not
changed.

Loop amplifier
--------------

loopamp is a two-stage Miller amplifier inside a four-resistor difference
network, so out = vref + A (inp - inn). The inp arm runs through RA1 (100 kohm)
and RA2 (289 kohm) to vref, and the inn arm through RB1 to the inverting input
with RB2 from the output. R2/R1 is 2.89, and the series switches MS1 and MS2
(a few kohm each) bring A to 2.81 at the Gilbert outputs. The common mode
currents of the two arms are equal at zero input, so the loading of the
Gilbert outputs causes no offset. K_PD is measured with this load in place.

The input pair (M1, M2, W/L = 16/2) runs at 20 uA each from four nbias units,
at an input common mode of 1.2 to 1.5 V. The mirror load M3, M4 and the output
device M6 are lvt PMOS of 16/2, which holds the first-stage drains near 1.2 V
and keeps the input pair saturated. The pair and the mirror are sized for
offset (see Offset). M6 is five times M3 and M7 is ten nbias units, so the
output stage runs at 100 uA with no systematic offset. CC (0.66 pF) and RZ
(1.7 kohm) compensate it. The input gates put about 0.2 pF on vm behind RB1
and RB2, which places a pole in the feedback factor, and CF (77 fF across RB2)
takes it out. CF also sets the closed-loop bandwidth, 6 to 13 MHz over the
corners.

Note that vref is loaded. The RA arm draws (V_cm - vref) / 391 kohm into the
vref node, where V_cm is the Gilbert output common mode (1.44 to 1.63 V over
the corners), which is 0.7 to 2.6 uA over the control window. The centring DAC
was set with this arm on its output, so that its codes span vlo to vhi with
the load in place. The window comparator sees the same node, so the centring
loop compares vctrl with the loaded level and no static phase error results.

When ftl_hold is asserted MS1 opens the inp arm and MS3 ties RA1 to inn. MS3
has the size of MS2, which is always on in the inn arm, so both R1 ends sit at
the same voltage and the output follows vref. The output then drives the 20 pF
of the filter through the precharge gates.

Loop filter
-----------

loopfilt holds R1 = 475 kohm (L = 2080 um, folded in layout), R2 = 25 kohm and
C = 20 pF (16 MIM units of 24.85 um square), so that tau1 = 10 us, tau2 = 0.5 us
and F(inf)/F(0) = 0.05. C3 (0.4 pF, one MIM of 14 um square) is placed from
vctrl to vss. Its pole with R2 and R1 in parallel is calculated at 17 MHz,
and near 14 MHz with the gates of the ring and the comparator on vctrl (about
0.1 pF). It keeps the kick that each injection pulse couples onto vctrl off
the ring control above that frequency. The cell contains 0.3 pF of resistor parasitics. Two
transmission gates with their own inverter connect 'in' to vctrl and to the
R2-C node x while ftl_hold is asserted. The gate to x (nfet 4/0.15, lvt pfet
8/0.35) is sized for the 20 pF. The lvt PMOS conducts at the top of the window
where the NMOS is off. C3 is charged through the gate to vctrl. With the
first amplifier it added 7 ns at tt and 11 ns at ss to the precharge from vdd.

Devices
-------

The device counts of the three cells are given in the following table. Each
Gilbert load counts as six strips.

========  ===========  =========  ==========
Cell      Transistors  Resistors  Capacitors
========  ===========  =========  ==========
gilbert   9            12         1
loopamp   12           5          2
loopfilt  6            2          2
========  ===========  =========  ==========

Results
-------

The testbenches drive pdref and div8 as complementary squares at 100 MHz from
sky130_fd_sc_hd inverters and load the Gilbert cell with the amplifier and the
filter. Bias comes from a stand-in (10 uA into a unit device for nbias, and the
current of 0.5 V across a 50 kohm res_high_po into a unit device for ntail),
and vref from an ideal divider point behind 20 kohm. K_PD is the slope of the
mean of outp - outn against the lag of div8 over 84 to 108 degrees, and
K_PD x A is the slope of the mean of out - vref over the same points, each
from transient runs with the amplifier and filter attached. The figures of
``make bench BLOCK=gilbert``, ``make bench BLOCK=loopamp`` and
``make bench BLOCK=precharge`` at each corner are given in the following
table.

The commit of the run in the following table was not recorded.

===============================  ======  ======  ======  =========
Figure                           tt      ss      ff      Bench
===============================  ======  ======  ======  =========
K_PD (V/rad)                     0.303   0.304   0.300   gilbert
Full scale (V)                   0.477   0.478   0.473   gilbert
Null at the Gilbert (deg)        96.29   96.38   96.16   gilbert
Null excess over 95.625 (ps)     18.6    21.0    14.9    gilbert
Null at the amplifier (deg)      96.29   96.28   96.16   gilbert
K_PD x A (V/rad)                 0.856   0.840   0.850   gilbert
Gilbert output common mode (V)   1.533   1.442   1.626   gilbert
Gilbert ripple at 2 fref (Vpp)   0.120   0.090   0.160   gilbert
Amplifier ripple (mVpp)          0.6     1.3     0.7     gilbert
vctrl ripple (mVpp)              0.06    0.08    0.01    gilbert
Gilbert current (uA)             169     142     201     gilbert
Amplifier current (uA)           139     138     139     gilbert
Gilbert and amplifier (mW)       0.55    0.48    0.64    gilbert
Bench CPU time (s)               67      37      29      gilbert
A at vref mid                    2.832   2.832   2.831   loopamp
Offset at vref low (mV)          0.06    0.05    0.07    loopamp
Offset at vref mid (mV)          -0.03   -0.06   -0.02   loopamp
Offset at vref high (mV)         -0.14   -0.21   -0.11   loopamp
Output range (V)                 0.005   0.005   0.005   loopamp
                                 1.74    1.64    1.85
Closed-loop bandwidth (MHz)      8.7     6.0     12.9    loopamp
Peaking (dB)                     0.0     0.0     0.0     loopamp
Error in hold, 0.3 V input (mV)  0.16    0.26    0.11    loopamp
Bandwidth in hold (MHz)          7.1     5.3     9.2     loopamp
Peaking in hold (dB)             2.6     1.6     5.0     loopamp
Bench CPU time (s)               10.8    3.9     5.1     loopamp
Precharge from 0 V (us)          0.374   0.384   0.421   precharge
Precharge from vdd (us)          0.492   0.485   0.487   precharge
K_PD x A (V/rad)                 0.856   0.840   0.850   precharge
Bench CPU time (s)               30      28      27      precharge
===============================  ======  ======  ======  =========

The offsets in this table are the systematic ones, referred to the Gilbert
output. Precharge is the time until vctrl and x are both within 5 mV of vref,
against the 0.64 us of the BIAS state. The precharge from vdd is the slower
one because the amplifier output sinks only 100 uA into the 20 pF. The vctrl ripple is
the span over five cycles after a straight line is removed, and it includes no
wire coupling. The gilbert CPU time at tt includes ten mismatch samples.

Offset
------

Random offset is referred to the Gilbert output, where the detector and the
amplifier together are allowed 2 mV (3 sigma). The gilbert and loopamp
testbenches print a Pelgrom estimate, A / sqrt(W L), with the matching
constants read from the PDK's model files and the gm/id of each device from
the operating point. At tt they also run ten mismatch samples (seeds 1 to 10)
with the models' mismatch switch on, against the same deck without mismatch.

The Gilbert terms are the two loads (their difference times the drop across a
load), the ratio of the offset unit to the tail (times the offset current
through a load, one sixteenth of full scale) and the three switch pairs
(threshold difference over the clock slope, as a shift of the switching
instant). The amplifier terms are its input pair and its mirror (times the
gm/id ratio of mirror to pair), both times (1 + A)/A, and the ratio error of
its two arms (resistors and series switches) times the common mode across an
arm at vref mid, over 1 + A. The 3-sigma figures of ``make bench
BLOCK=gilbert`` and ``make bench BLOCK=loopamp`` are given in the following
table.

The commit of the run in the following table was not recorded.

==================================  ======  ======  ======
Figure (mV, 3 sigma)                tt      ss      ff
==================================  ======  ======  ======
Gilbert loads                       0.89    0.89    0.88
Gilbert tail ratio                  0.54    0.47    0.60
Gilbert switches                    0.09    0.10    0.11
Gilbert, Pelgrom                    1.05    1.01    1.07
Gilbert, ten samples                1.67
Amplifier input pair                3.42    3.42    3.42
Amplifier mirror                    5.37    5.68    5.10
Amplifier arm resistors             0.64    0.60    0.68
Amplifier arm switches              0.21    0.22    0.18
Amplifier, Pelgrom                  6.40    6.66    6.18
Amplifier, ten samples              6.70
Gilbert and amplifier, ten samples  5.55
==================================  ======  ======  ======

The largest sample offset was 1.05 mV for the Gilbert cell alone, 3.97 mV for
the amplifier alone and 3.95 mV for the two together. With ten samples the
95% interval of a sigma is about 0.7 to 1.8 times the sample value, so the
Gilbert samples allow a true figure from about 1.1 mV upwards, and the Pelgrom
estimate of 1.05 mV lies just below that and may leave out a term. The
Gilbert cell is inside 2 mV by either figure. The amplifier misses the limit
by about three times (see Open points).

Loads on other blocks
---------------------

The loads that these cells put on other blocks are given in the following
table.

==========  ==================================================
Net         Load
==========  ==================================================
pdref       gate of one nfet W/L = 2/0.15 (M5)
pdref_b     gate of one nfet W/L = 2/0.15 (M6)
div8        gates of two nfets W/L = 2/0.15 (M1, M4)
div8_b      gates of two nfets W/L = 2/0.15 (M2, M3)
ntail       17 unit gates (W/L = 5.3/4, 360 um2 in all)
nbias       14 unit gates (W/L = 2/1)
vref        391 kohm to the Gilbert output common mode
ftl_hold    two minimum inverters and the gate of MS1
==========  ==================================================

Design failures
---------------

Null at 97.1 degrees
~~~~~~~~~~~~~~~~~~~~

The first run of the gilbert testbench at tt put the null at 97.08 degrees
instead of 95.625. Two causes were found. M8 sank the offset current straight
from outp at 1.3 V while the tail sat at 0.53 V, and channel-length modulation
raised the ratio to 1/15.0 (0.38 degree). The pdref pair was W = 4, and the
steering lagged the div8 quad by about 30 ps (1.1 degree), against 18 ps at
W = 2. Runs at 50 and 100 MHz separated the fixed phase from the fixed time.
M9 was added in series with M8 and the pair was made W = 2. The null is now 96.25 degrees at tt, and the rest is
the fixed steering delay above.

Error of 10.6 mV in hold
~~~~~~~~~~~~~~~~~~~~~~~~

The first run of the loopamp testbench at tt gave out - vref up to 10.6 mV in
hold. MS3 then joined the two R1 ends, so it carried the RA arm current of
about 1.7 uA through a few kohm, and the difference network amplified that
drop. MS3 now runs from the inn pin to RA1, with the size of MS2, so each arm
has one equal switch with an equal current. The error is now 1.0 mV.

Apparent amplifier offset in the phase sweep
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first gilbert runs put the amplifier null 1 degree from the Gilbert null
(an offset of -14 mV at tt and +18 mV at ss at the output). The static clocks of
the operating point drove the Gilbert to full scale and the amplifier to its
rail, and it had not recovered when the averaging window began at 100 ns. The
Gilbert outputs now start at their common mode, and the two nulls agree within
0.11 degree.

Gilbert offset from the loads and the offset unit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first Gilbert cell had single loads of 1.41/12.49 and tail and offset
units of 2/1. With the PDK's matching constants the loads alone come to about
6.8 mV (3 sigma) at the Gilbert output, because each load differs by 0.6%
(sigma) across a drop of 0.27 V, and the offset unit to about 2.3 mV. This is
a hand estimate from the same constants, not a run. Longer units at the same
W/L did not keep the current: an 8/4 unit carried 15.2 uA from the 10 uA diode
in an operating point at tt, and a 5.2/4 unit 9.59 uA. The loads were made six
strips of 1.41/81, and the units 5.3/4. ``make bench BLOCK=gilbert CORNER=tt``
now gives 1.05 mV by Pelgrom.

Peaking and slow precharge after the amplifier was enlarged
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the input pair, mirror and output device at 16/2 and nothing else
changed, the loopamp testbench at tt (run on an edited netlist) gave 9.0 dB of
peaking and 11.9 dB in hold, because the input gates on vm put a pole in the feedback
factor. CF (77 fF across RB2) removed the peaking, but with the 60 uA output
stage the amplifier rang near 5 MHz in hold into the 20 pF of the filter, and
``make bench BLOCK=precharge`` took 0.643 us from vdd at ss, beyond the
0.64 us of the BIAS state. The output stage was raised to 100 uA (M6 five
times M3, M7 ten nbias units), which gives 0.485 us at ss and at most
0.492 us over the corners.

Crossings
---------

The three testbenches were run once outside CI at the four crossings of the
specification's ranges, with ``make crossings BLOCK=gilbert``,
``BLOCK=loopamp`` and ``BLOCK=precharge`` on the schematic. The crossings
are slow_cold (ss, 1.71 V, -40 C, high resistors and capacitors),
fast_hot_low (ff, 1.71 V, 125 C, low), ss_low_passives (ss, 1.71 V, 125 C,
low) and ff_high_passives (ff, 1.89 V, -40 C, high). The bias stand-in keeps
0.5 V across the ntail resistor at every supply, where the bias cell gives
(11/36) vdd, so the full scale of the Gilbert cell in the core is about 5%
lower at 1.71 V and 5% higher at 1.89 V than these tables give. The
Gilbert results are listed in the following table.

The commit of the run in the following table was not recorded.

==============================  =========  ============  ===============  ================  ======================
Figure                          slow_cold  fast_hot_low  ss_low_passives  ff_high_passives  Target
==============================  =========  ============  ===============  ================  ======================
K_PD (V/rad)                    0.333      0.278         0.286            0.316             0.3 (0.300 to 0.304 at
                                                                                            the corners)
Full scale (V)                  0.523      0.438         0.451            0.497             0.473 to 0.478 at the
                                                                                            corners
Null at the Gilbert (deg)       96.20      96.31         95.82            96.25             95.625 and the steering
                                                                                            delay
Null excess over 95.625 (ps)    15.9       18.9          5.4              17.3              14.9 to 21.0 at the
                                                                                            corners
K_PD x A (V/rad)                0.928      0.786         0.806            0.884             0.84
Gilbert output common mode (V)  1.419      1.465         1.459            1.612
Gilbert ripple at 2 fref (Vpp)  0.107      0.137         0.143            0.100
vctrl ripple (mVpp)             0.04       0.01          0.01             0.05              2 or less
Gilbert current (uA)            168        170           178              158
Gilbert and amplifier (mW)      0.52       0.53          0.54             0.56
Gilbert offset, Pelgrom (mV)    1.21       0.92          0.91             1.17              2 or less, with the
                                                                                            amplifier
Bench CPU time (s)              51         53            61               56
==============================  =========  ============  ===============  ================  ======================

The amplifier and precharge results are listed in the following table.

The commit of the run in the following table was not recorded.

==============================  =========  ============  ===============  ================  ======================
Figure                          slow_cold  fast_hot_low  ss_low_passives  ff_high_passives  Target
==============================  =========  ============  ===============  ================  ======================
A at vref mid                   2.830      2.827         2.813            2.846             about 2.8
Offset at vref low (mV)         0.00       0.13          0.06             0.06
Offset at vref mid (mV)         -0.08      -0.01         -0.05            -0.02
Offset at vref high (mV)        -0.24      -0.18         -0.21            -0.11
Output range (V)                0.004 to   0.007 to      0.007 to         0.004 to          the control window
                                1.653      1.644         1.636            1.845
Closed-loop bandwidth (MHz)     6.8        11.0          10.9             6.8               6 to 13 at the corners
Peaking (dB)                    0.0        0.0           0.0              0.0
Error in hold (mV)              0.27       0.18          0.24             0.12
Bandwidth in hold (MHz)         6.7        6.9           7.0              7.1
Peaking in hold (dB)            0.2        4.5           2.5              3.1               5.0 at ff
Supply current (uA)             157        160           159              158
Amplifier offset, Pelgrom (mV)  6.64       6.30          6.67             6.18              2 or less, with the
                                                                                            Gilbert cell
loopamp CPU time (s)            7.3        6.5           6.5              5.9
Precharge from 0 V (us)         0.192      0.474         0.306            0.440             0.64 or less
Precharge from 1.8 V (us)       0.469      0.551         0.458            0.586             0.64 or less
precharge CPU time (s)          45.5       41.5          46.3             35.8
==============================  =========  ============  ===============  ================  ======================

Every block works at every crossing, and precharge keeps at least 54 ns of
the BIAS state. The amplifier offset misses its 2 mV as it does at the
corners (see Open points). K_PD spreads from 0.278 to 0.333 V/rad, against
0.300 to 0.304 V/rad at the corners. The corners pair cold with low
resistors and hot with high ones, and the two effects cancel there, while
the crossings add them. K_DC, and with it the noise bandwidth, follows K_PD x
A, which lies up to 8% either side of its typical value. The null excess
falls to 5.4 ps at ss_low_passives, 13 ps earlier than at tt, which moves the
FTL null by the same time.

Open points
-----------

The amplifier offset misses the 2 mV (3 sigma) at the Gilbert output by about
three times, at 6.4 mV by Pelgrom and 6.7 mV from ten samples, and the two
cells together give 5.5 mV from ten samples, a static phase error of about
29 ps at 100 MHz. The input offset of the amplifier reaches the Gilbert output
multiplied by (1 + R2/R1)/A, or 1.38, and the lvt mirror contributes more
than the pair. Another factor of three in the present topology needs about
nine times the area again, about 2 pF on each input behind 74 kohm, which
puts the input pole near 1 MHz. The amplifier needs another first stage
(resistor loads ahead of a second gain stage, or chopping) before the limit
can be met. The runs are recorded as Amplifier and PD offset, attempts 1 to 4.
