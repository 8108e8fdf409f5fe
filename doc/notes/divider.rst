Divider and output buffer notes
===============================

1 Design
--------

The output buffer (outbuf) turns one ring node pair into a CMOS clock. Each
input drives a small inverter, inp into M1 and M2 and inn into M3 and M4, so
both nodes of the pair carry the same load. A weak inverter (M5 and M6) driven
from the inn side feeds node xa in parallel with the inp inverter, which pulls
the edge of xa toward the differential crossing. The output inverter (M7 and
M8) drives the 50 fF output load and one tspc_div2 clock input. The output is
high while inp is above inn. The cell has 8 transistors.

The divide-by-2 (tspc_div2) is a true single-phase clock flip-flop whose data
input is its own inverted output, followed by an output inverter. It has 11
transistors and toggles q on every rising edge of clk. The clocked PMOS of the
first stage sits next to n1 and the clocked NMOS of the last stage sits next
to qb. Every internal node is driven or precharged within one clock period, so
the cell leaves any initial state within its first clock edges.

The divide-by-8 (div8) ripples three tspc_div2 stages from clk, and div4 is
the output of the second stage. The third stage output is split into div8,
through sky130_fd_sc_hd clkinv_1 and clkinv_2, and div8_b, through one
clkinvlp_2. A deck that includes div8 must therefore also include the
sky130_fd_sc_hd SPICE library. The divider has no reset, so div8 takes any of
the eight phases against clk and the frequency-tracking loop sets the phase.
div8 has 45 transistors, of which 12 are in the standard cells.

2 Ports
-------

The pins of the three cells are listed below in netlist order.

========= ======== ========= =======================================
Cell      Pin      Direction Description
========= ======== ========= =======================================
outbuf    vdd, vss supply
outbuf    inp, inn input     ring node pair, nearly rail to rail
outbuf    out      output    CMOS clock, high while inp is above inn
tspc_div2 vdd, vss supply
tspc_div2 clk      input     CMOS clock, active on the rising edge
tspc_div2 q        output    clk divided by 2
div8      vdd, vss supply
div8      clk      input     clk0 from its output buffer
div8      div4     output    clk divided by 4, drives the logic
div8      div8     output    clk divided by 8, to the Gilbert cell
div8      div8_b   output    complement of div8, to the Gilbert cell
========= ======== ========= =======================================

3 Results
---------

All figures are from the schematic. The output buffer figures come from
``make bench BLOCK=outbuf CORNER=<corner>``, which drives the pair through
1 kohm with 150 ps ramps between 5% and 95% of vdd and loads the output with
50 fF and a tspc_div2 clock input. The divider figures come from
``make bench BLOCK=div8 CORNER=<corner>``, which clocks div8 from an outbuf
with its 50 fF load and loads div4 with a sky130_fd_sc_hd__inv_1 and div8 and
div8_b with 5 fF each. Delays run from the differential zero crossing or from
vdd/2 to vdd/2. The table gives the results at 800 MHz.

The commit of the run in the following table was not recorded.

============================================== ===== ===== =====
Quantity                                       tt    ss    ff
============================================== ===== ===== =====
outbuf delay, rising output (ps)               161.4 194.5 132.1
outbuf delay, falling output (ps)              161.6 199.8 132.8
outbuf output duty (%)                         50.02 50.42 50.06
outbuf power (uW)                              195.2 178.5 213.7
outbuf input capacitance per input (fF)        2.33  2.35  2.35
div8 and div4 ratio                            8, 4  8, 4  8, 4
clk0 to div8 rising (ps)                       417.1 548.9 332.8
ring crossing to div8 rising (ps)              578.2 743.1 464.6
div8 rise to div8_b fall (ps)                  3.1   1.7   5.8
div8 fall to div8_b rise (ps)                  9.2   18.1  8.1
div8 duty (%)                                  50.38 50.55 50.24
div8 power (uW)                                49.4  46.4  52.8
tspc_div2 clock input capacitance (fF)         3.36  3.34  3.42
clock capacitance, odd against even edges (fF) 0.16  0.08  0.22
============================================== ===== ===== =====

The div8 testbench also sweeps the input over 100, 150, 200, 250, 300, 400,
500, 800, 1100, 1400, 1600, 1800, 2000, 2200, 2600 and 3000 MHz, and reports
the lowest and highest frequency of the unbroken run of correct points about
800 MHz. A point is correct where div8 and div4 count exactly 8 and 4 input
cycles. The band search visits about 250 MHz at ss and the highest band runs
at about 1.6 GHz at ff, so the divider must work from 250 MHz to 1.6 GHz at
every corner. The sweep results are given in the following table.

The commit of the run in the following table was not recorded.

============================================== ===== ===== =====
Quantity                                       tt    ss    ff
============================================== ===== ===== =====
Lowest frequency divided (MHz)                 100   100   100
Highest frequency divided (MHz)                3000  3000  3000
250 MHz to 1.6 GHz covered                     yes   yes   yes
Bench CPU time (s)                             152   147   157
============================================== ===== ===== =====

Both ends are the ends of the sweep, so the true limits lie beyond them. The
division is also exact at 250, 800 and 1600 MHz when every node of the three
stages starts low, high or in a seeded random pattern. The clock-to-div8 delay
is the same within 1 ps from 400 to 1100 MHz.

The two testbenches were also run once, outside the make targets, at two
crossings of the specification's ranges, with the corner header changed to
ss at -40 C and to ff at 125 C, both at 1.71 V. The div8 runs were repeated
with the present sweep. The divider covers 250 MHz to 1.6 GHz and divides
correctly from every start state in both runs. At ff and 125 C it fails at
100 MHz, where the third stage is clocked at 25 MHz and its dynamic nodes must
hold for 20 ns, and at ss and -40 C it fails at 3 GHz. The cause of the
failure at 100 MHz was not examined, because it lies outside the range.

The commit of the run in the following table was not recorded.

===================================== ============ ============
Quantity                              ss, -40 C    ff, 125 C
===================================== ============ ============
outbuf delay, rising and falling (ps) 209.9, 197.4 143.5, 156.4
outbuf output duty (%)                49.01        51.04
clk0 to div8 rising (ps)              550.7        392.5
div8 rise to div8_b fall (ps)         20.5         -4.1
div8 fall to div8_b rise (ps)         11.6         8.4
Lowest frequency divided (MHz)        100          150
Highest frequency divided (MHz)       2600         3000
===================================== ============ ============

The outbuf testbench was also run at the two crossings that set the
passives against the transistors (``make crossings BLOCK=outbuf`` with
CROSSINGS set to ss_low_passives and ff_high_passives, schematic). Neither
the cell nor its testbench load contains a resistor or capacitor of the PDK,
so those crossings are the ss and ff corners for this cell, and the results
in the following table equal the corner figures of section 3. The divider
was not run there, for the same reason.

The commit of the run in the following table was not recorded.

===================================== =============== ================
Quantity                              ss_low_passives ff_high_passives
===================================== =============== ================
outbuf delay, rising and falling (ps) 194.5, 199.8    132.1, 132.8
outbuf output duty (%)                50.42           50.06
outbuf power (uW)                     178.5           213.7
outbuf input capacitance (fF)         2.35            2.35
Bench CPU time (s)                    2.4             2.4
===================================== =============== ================

At 800 MHz and tt an outbuf with no load draws 53 uW, and a tspc_div2 placed
as a dummy clock load draws 19 uW. These figures come from a separate deck
with the tt header, not from a make target.

4 Design failures
-----------------

4.1 Charge sharing into the first stage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first tspc_div2 placed the clocked transistors of the first and last
stages on the rails, to make the clock load independent of the stored state.
The div8 testbench at tt divided by 4 instead of 8 at 500 MHz and by 2 at
the div4 tap at 400 MHz. While clk was high, the fall of qb turned on the data
PMOS and shared the charge of the node between the two PMOS into n1, which
rose to 0.65 V. The evaluate NMOS of the second stage then discharged n2
slowly, and the last stage toggled back within the long clock-high phase of
the slower stages. The qb high level also fell to 1.37 V by charge sharing
with the node under it. The clocked PMOS now sits next to n1 and the clocked
NMOS next to qb, and the cell divides correctly from 400 MHz up to 1.6 GHz at ss. The
state dependence of the clock load is 0.16 fF of 3.36 fF at tt.

4.2 Skew of the complementary output
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With clkbuf_1 for div8 and clkinv_1 for div8_b, the div8 testbench at tt
gave 34 ps of skew, about one inverter delay. Swapping clkinv_1 for the slower
clkinvlp_2 gave 10 ps at tt and 18 ps at ss, but 35 ps at ss and -40 C,
because the high-threshold PMOS of the clkbuf_1 output is much slower when
cold. Retiming both outputs with two sky130_fd_sc_hd__dfxtp_1 on the rising
edge of the first stage output gave 32 ps at tt, and two dlxtn_1 latches gave
98 ps, because the rising and falling clock-to-output delays of these cells
differ. The present split (clkinv_1 and clkinv_2 against clkinvlp_2) gives
at most 18.1 ps at tt, ss and ff and 20.5 ps at ss and -40 C. Every
standard-cell split leaves one stage more on one side, so its skew follows
the PMOS to NMOS strength ratio. A split of one inverter against one
transmission gate would need a leaf cell of its own.

4.3 Time step too small at 250 MHz
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first sweep stopped at 250 MHz at tt with a time step too small at the
clock probe source, 133 ns into the run, with the maximum step equal to the
print step (period/200). With the maximum step 5% below the print step the
run completes, and the testbench uses that at every frequency.

5 Open points
-------------

The skew at ss and -40 C is 20.5 ps, just above the 20 ps allowed. The
measurement helpers in the two testbenches (edge matching, delays and the
clock charge per edge) have no unit tests of their own, and the crossings and
power come from the project's tested measurement code.
