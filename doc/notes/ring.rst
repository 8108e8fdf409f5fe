Ring design notes
=================

The ring has four pseudo-differential stages. Each stage is a pair of CMOS
inverters (P W=12, N W=6, L=0.15) with a cross-coupled inverter pair at one
third of their size, and the four NMOS sources meet at a tail node. The tail
is 34 units of W=2 L=0.5 mirrored from nbias (about 410 uA) in parallel with
one vctrl device (W=3.8, L=1). The mirror gates are fed from nbias through a
res_high_po of about 10 kohm and decoupled by a 12 um cap_mim_m3_1 inside
each stage. Each output pair carries a six-bit band bank with NMOS switches
to vss, PMOS keepers and a 2 um fixed MIM capacitor per node. The b0 unit is
1.1 um, and b1 to b5 use 1 um units. All figures below are from the schematic
with 5 fF of estimated wire load per ring node and the output buffer cell on
every node.

Device count
------------

The ring holds 204 devices (140 transistors), above the budget of 130. The
excess is the 48 keepers of the four band banks.

.. list-table:: Devices per cell
   :header-rows: 1

   * - Cell
     - Transistors
     - Resistors
     - Capacitors
   * - ring_stage
     - 10
     - 1
     - 1
   * - band_bank
     - 24
     - 0
     - 14
   * - inj_switch
     - 1
     - 0
     - 0

Results
-------

The results were produced by ``make bench BLOCK=ring CORNER=<corner>`` on
the schematic.

.. list-table:: Ring bench
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Lowest frequency, MHz
     - 353
     - 281
     - 433
   * - Highest frequency, MHz
     - 1266
     - 1090
     - 1545
   * - Least band overlap, %
     - 75.4
     - 31.0
     - 90.1
   * - Band span in the window, %
     - 13.3 to 19.2
     - 5.3 to 10.8
     - 29.5 to 47.4
   * - Top step, %
     - 3.22
     - 3.70
     - 5.55
   * - Frequency ratio, code 0 to 63
     - 3.16
     - 3.68
     - 2.76
   * - 800 MHz band
     - 15
     - 8
     - 26
   * - vctrl at 800 MHz, V
     - 0.971
     - 0.682
     - 0.803
   * - K_VCO at 800 MHz, MHz/V
     - 121
     - 46
     - 96
   * - Ring power at 800 MHz, mW
     - 2.79
     - 2.49
     - 3.27
   * - CPU time, s
     - 285
     - 189
     - 375

The ring nodes are spaced by 45 to 47 degrees at every corner. The output
buffer loads each ring node with about 2.3 fF (4.1 fC for a 1.8 V swing,
measured on the outbuf cell alone with complementary 100 ps input ramps).

Bias kick after a control step
------------------------------

The first full band sweep (ring bench, tt) drifted by up to 20% within a
window after every vctrl step. The 136 L=1 tail devices loaded nbias with
about 2.3 pF, so a step of the mean tail voltage kicked nbias through their
overlap capacitance, and nbias recovered through the 10 kohm of its diode
with a time constant near 20 ns. The tail now uses L=0.5 units, which halves
the gate area for the current, and each stage filters its own mirror gate
with the local resistor and MIM capacitor.

A step of vctrl across the whole window in the 800 MHz band (ring bench)
moves the frequency within the first period after the step. A residual error
of 0.9% (tt), 1.6% (ss) and 1.2% (ff) then decays with a time constant near
25 ns, because the kick still reaches nbias through the four local filters.
The residual is far faster than the loop and is left as it is.

Common-mode latch
-----------------

With the latch at one sixth of the inverters (P 2, N 1), the ring bench at
tt stopped oscillating after the first band change. Stages 1 and 3 sat with
both outputs high and stages 2 and 4 with both outputs low, because the
common-mode path around the ring has an even number of inversions and the
PMOS pull-ups are not starved. The latch is now one third of the inverters
(P 4, N 2), and the ring has run in differential mode at every corner since.

Control span over corners
-------------------------

The vctrl device works near its threshold at the bottom of the window, so the
band span depends strongly on the corner (5% at ss against 26% at ff for the
same device). The device is sized so that the top bands still overlap by more
than 30% at ss (ring bench, ss). The least overlap there is 31.0%, between
codes 0 and 1, with a top step of 3.7%, which leaves little margin. A wider
vctrl device (about W=4.3) would raise the ss overlap to near 38% and the tt
K_VCO to near 140 MHz/V, and has not been run yet.

A degenerated lvt device with a PMOS and NMOS mirror into the tail was also
tried (ring explore runs, tt). It spread less over corners in a DC test, but
the ring frequency hardly moved with it, and it was removed.

Binary weight of the LSB
------------------------

With 1 um units on every bit, the off-state junction capacitance of the
minimum-width b0 switch and keeper took a larger share of the b0 unit than of
the b1 units. The step from code 1 to 2 was then 3.6% against 2.5% from code
0 to 1 (ring explore run, tt). The b0 unit is now 1.1 um, which gives top
steps of 3.0 to 3.3% at tt.

Floating plates in the band bank
--------------------------------

An off switch leaves the bottom plate of its capacitor floating, and the full
ring swing couples onto it. With the plate at its leakage level of 0 V the
node swung about 0.8 V below ground. A PMOS keeper across each capacitor,
with its gate on the band bit, holds an off plate on its ring node, so the
plate stays inside the rails. One keeper is needed per plate.

Open items
----------

The ss overlap is close to the 30% row, as described above. The ff bench takes
375 s of CPU time against a target of 300 s. The phase response of the
injection switch has not been measured, and the switch keeps its W=2 size.
