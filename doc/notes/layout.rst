Ring layout notes
=================

The ring is drawn by ``layout/ring.tcl`` in Magic with the kit's device
generators, and ``make layout`` writes ``build/layout/ring.gds``, the LVS
schematic and the extracted netlist ``build/extracted/ring.spice``. One cell,
``ring_slice``, holds a stage, its band bank and its injection switch, and it
is placed four times around a central channel that carries the ring
connections and the control lines. The picture ``doc/plots/ring_layout.png``
is written from the GDS by ``klayout -zz -r doc/plots/layout.py``.

Floorplan
---------

The stage lies along the channel edge of its slice and the band bank above
it. From the channel edge the stage holds the port tracks, the tail resistor
lying along x, the 30 tail fingers, the NMOS row with the vctrl device, the
injection switch and the bias resistor, and the PMOS row under its well tap
strip. The left half of every row drives outn and the right half outp.

The NMOS and PMOS rows are folded into fingers of 2 um that share their
diffusion. M1 and M5 lie in one diffusion of eight fingers, M3 and M7 in one
of four, and the right half mirrors them. At L=0.15 the kit puts the gate
contacts of alternate fingers above and below the diffusion, so every gate
group has a strap on both sides, joined beyond the end of its half row. The
shared drains have about half the drain area that the schematic assumes
(W x 0.29). The tail source is one device of 30 fingers, the vctrl device has
four fingers of 2.5 um, and the bank switches are single fingers.

The bank halves are mirror images about the slice centre. Each half is a
column of seven MIM arrays in four unit columns (Cp5 of 4 x 8 units at the
top down to Cpf at the bottom), with its switch pair per bit beside the
arrays. The top plates are the ring node. Every top-plate column runs on
metal 4 through all the arrays above it, where the bottom plates shield it
from the substrate, and the column nearest the switches continues down to
the drain track of the PMOS row. The bottom plates drop to metal 3 midway in
the gap under their array and run to their switch pair. The band bits and
supplies run on metal 3 between the two halves and leave through the far
edge of the slice.

.. list-table:: Layout figures
   :header-rows: 1

   * - Figure
     - Value
   * - Slice, um
     - 51.6 x 79.7
   * - Ring, um
     - 115.7 x 188.0
   * - Area (ring.area_um2), um2
     - 21759
   * - Wiring capacitance of all nets (ring.wiring_fF), fF
     - 1482

Symmetry
--------

Slices 1 and 2 lie above the channel and slices 3 and 4 below it, turned by
180 degrees. Every slice then meets the channel with the same edge, its
inputs at one corner and its outputs at the other. The outputs of slice 4 lie
straight below the crossed inputs of slice 1, so the crossed connection is
two straight wires. The swap falls instead on the connection from stage 2 to
stage 3, which crosses on metal 2. Inside a slice every port runs the same
path in all four copies. The routes in the channel are listed in the
following table.

.. list-table:: Ring connections in the channel
   :header-rows: 1

   * - Nodes
     - Path
     - Length, um
   * - s1p, s1n
     - across the gap between slices 1 and 2, metal 4 and 3
     - 12.3, 13.7
   * - s2p, s2n
     - across the channel with the swap, metal 4, 3 and 2
     - 14.0, 14.0
   * - s3p, s3n
     - across the gap between slices 3 and 4, metal 4 and 3
     - 13.7, 12.3
   * - s4p, s4n
     - straight across the channel, metal 4
     - 13.0, 13.0

Within a stage the two sides are not equal. The input pair runs from the
left corner to the gates of both halves, so inn carries 7.5 um more metal 2
than inp, and outn carries 5.8 um more than outp on its way to the right
corner. The eight ring nodes carry 66.6 to 69.2 fF of wiring capacitance.

Ports are labelled on metal in the top cell. vdd, vss and b0 to b5 are on
the metal 3 strip along the left edge, vctrl, nbias and inj on the metal 3
lines at the left end of the channel, and each ring node on its channel
route.

DRC and LVS
-----------

``signoff run signoff/ring.toml --only drc,lvs,pex`` passed. The kit's
KLayout deck and Magic's full rules found no error, and LVS matched 204
devices and 19 ports to ``build/layout/ring_lvs.spice``, which ``make layout``
writes from ``spice/ring.spice`` without its estimated wire loads. The output
buffer on every node is a schematic-only cell of the ring bench and is not
drawn.

The following failures were met on the way.

* LVS shorted b0 to b5, b1 to b4, b2 to b3 and vdd to vss. The mirrored bank
  half had its bus x mirrored too, so each bit reached the line of another.
  The bus positions are now taken unmirrored in both halves.
* KLayout reported rpm.1a (minimum rpm width 1.27 um) 4 times, once per
  slice. The rpm of the bias resistor merged with that of the tail resistor
  across a 0.3 um gap into a narrow neck. The bias resistor was moved 3 um
  along x, clear of the tail resistor.
* Magic reported LU.3 48 times. The bank pfets stood up to 36 um from the
  only tap of their well, so every pfet now has a tap below it.
* Magic reported capm.11 480 times and KLayout capm.2b_a 152 times once the
  bottom plates were taken to metal 3 in the gaps. The bars were 0.95 um from
  the plates above them and are now midway in the gap (1.35 um). The pfet
  sources, whose vias had no room left in the gaps, take the node from a
  metal 2 line beside the well.

Extracted wiring capacitance
----------------------------

The following table lists the capacitance on every ring node in
``build/extracted/ring.spice``, split by the other net. The bank column is
the capacitance to the bottom plates of the node's own bank, which lies in
parallel with the bank capacitors.

The commit of the run in the following table was not recorded.

.. list-table:: Wiring capacitance per ring node, fF
   :header-rows: 1

   * - Node
     - Total
     - Bank
     - vss
     - vdd
     - Own pair
     - Other ring nodes
     - Rest
   * - s1p
     - 67.4
     - 30.2
     - 15.4
     - 7.1
     - 5.7
     - 4.5
     - 4.5
   * - s1n
     - 69.2
     - 30.1
     - 17.3
     - 6.9
     - 5.7
     - 5.3
     - 3.9
   * - s2p
     - 66.6
     - 30.1
     - 16.6
     - 7.1
     - 5.2
     - 3.7
     - 3.9
   * - s2n
     - 68.9
     - 30.2
     - 17.2
     - 6.9
     - 5.2
     - 6.0
     - 3.5
   * - s3p
     - 67.8
     - 30.2
     - 16.4
     - 7.1
     - 5.7
     - 4.6
     - 3.9
   * - s3n
     - 69.1
     - 30.1
     - 17.2
     - 6.9
     - 5.7
     - 5.2
     - 3.9
   * - s4p
     - 68.5
     - 30.1
     - 16.9
     - 7.2
     - 5.4
     - 4.9
     - 3.9
   * - s4n
     - 68.0
     - 30.2
     - 16.5
     - 6.8
     - 5.4
     - 4.8
     - 4.3

Magic's extraction of the stage alone gave 15.0 fF on outp, of which 4.8 fF
are to the PMOS well, 3.2 fF to outn, 2.6 fF to the substrate and 2.0 fF to
the tail. The rest of the vss share is in the bank, mainly the metal 2 line
that feeds the pfet sources (42 um) and the top-plate columns where they
cross the gaps between arrays.

Ring bench on the extraction
----------------------------

``signoff sim signoff/ring.toml ring --corner tt`` ran the ring bench on
``build/extracted/ring.spice`` with the schematic of the output buffer. The
bench stopped with "no band holds 800.0 MHz" after its band table, so it
printed no figure, and the row drawn_range_high reads as not measured. The
lowest and highest frequency and the overlap below were computed from the
bench's ``band_table.csv`` with the functions of ``model/ring_tune.py`` that
the bench uses. ss and ff were not run. The schematic column is the tt
column of the ring design notes (Results).

The commit of the run in the following table was not recorded.

.. list-table:: Ring bench at tt
   :header-rows: 1

   * - Figure
     - Schematic
     - Extracted
   * - fmin_mhz
     - 359
     - 279.1
   * - fmax_mhz
     - 1223
     - 701.1
   * - overlap_pct
     - 71.7
     - 61.6
   * - kvco_mhz_v
     - 177
     - not measured
   * - band800
     - 14
     - none
   * - vctrl800, V
     - 0.939
     - not measured
   * - drawn_range_high (800 MHz or more)
     - not applicable
     - fails at 701.1 MHz

Highest band
------------

The top band lies 43% below the schematic's, because the schematic
carries 5 fF of estimated wire per node and the drawn ring carries 67 to
69 fF. Probe runs of the bench's deck at code 0 and vctrl 1.25 V, with
capacitors taken out of the extracted netlist, show where the frequency
goes.

The commit of the run in the following table was not recorded.

.. list-table:: Code 0 at vctrl 1.25 V, tt, extracted netlist
   :header-rows: 1

   * - Netlist
     - MHz
   * - As extracted
     - 702.9
   * - Without any extracted capacitor
     - 1358.1
   * - Without the capacitors between ring nodes
     - 813.5
   * - Without the capacitors from ring nodes to vss
     - 809.0
   * - Without the bottom-plate wiring of the banks
     - 818.3
   * - Without the capacitors from ring nodes to vdd
     - 744.0
   * - Without the four fixed 2 um MIM capacitors
     - 758.0

No single part of the wiring holds the loss. The capacitance between the
two nodes of a pair counts about twice, and the bottom-plate wiring loads
the node through the keeper pfets at code 0. The capacitance to the bank's
own bottom plates has little effect at code 0, where the keepers short it.

The layout was drawn three times. A first drawing fed the top plates from a
metal 4 spine with a bar above every array, and ran at 656 MHz at the point
above. The top-plate columns through the arrays gave 665 MHz (663 MHz top
band in a full bench run, 272 MHz lowest, 62.6% overlap). Folding the stage
rows cut the drain diffusion and the well capacitance of the drains and gave
the 703 MHz of the table. The 14% still missing at tt is about as much as the
largest single part of the wiring costs, and ss needs more, since its top band
is 11% below tt's on the schematic. The stage or the bank must therefore be
sized again for the drawn load, which this layout does not do.
