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

The switched units of b1 to b5 are 1.15 um square and the b0 unit 1.265 um.
The kit's generator spaces the units of an array by 3.06 um along x, so the
top-plate columns lie on a pitch of 4.21 um over the unit centres. The
script takes this pitch, the bank's columns and the slice width from the
unit size in its array table. The ring ports stay at the slice corners, so
the channel routes do not change when the slice grows.

The figures below are those of the extracted layout in
``signoff run signoff/ring.toml -j 2`` on commit bef3978.

.. list-table:: Layout figures
   :header-rows: 1

   * - Figure
     - Value
   * - Slice, um
     - 52.8 x 82.3
   * - Ring, um
     - 118.1 x 193.1
   * - Area (ring.area_um2), um2
     - 22816
   * - Wiring capacitance of all nets (ring.wiring_fF), fF
     - 1536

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
corner. The eight ring nodes carry 70.2 to 72.7 fF of wiring capacitance.

Ports are labelled on metal in the top cell. vdd, vss and b0 to b5 are on
the metal 3 strip along the left edge, vctrl, nbias and inj on the metal 3
lines at the left end of the channel, and each ring node on its channel
route.

DRC and LVS
-----------

DRC, LVS and extraction passed in ``signoff run signoff/ring.toml -j 2`` on
commit bef3978. The kit's KLayout deck and Magic's full rules found no error,
and LVS matched 204 devices and 19 ports to ``build/layout/ring_lvs.spice``,
which ``make layout`` writes from ``spice/ring.spice`` without its estimated
wire loads. The output buffer on every node and the bias cell are
schematic-only cells of the ring bench and are not drawn.

The kit's generator centres every MIM plate on the 5 nm grid, so the 1.265 um
b0 unit is drawn 1.27 um square and extracted as such. LVS accepts it because
sizes need only agree within 1%.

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

The table is from ``build/extracted/ring.spice`` of the signoff run on
commit bef3978.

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
     - 70.9
     - 33.1
     - 15.9
     - 7.1
     - 5.7
     - 4.5
     - 4.5
   * - s1n
     - 72.7
     - 33.1
     - 17.7
     - 6.9
     - 5.7
     - 5.3
     - 3.9
   * - s2p
     - 70.2
     - 33.1
     - 17.1
     - 7.1
     - 5.3
     - 3.7
     - 3.9
   * - s2n
     - 72.5
     - 33.1
     - 17.7
     - 6.9
     - 5.3
     - 6.0
     - 3.5
   * - s3p
     - 71.4
     - 33.1
     - 16.8
     - 7.1
     - 5.7
     - 4.6
     - 3.9
   * - s3n
     - 72.6
     - 33.1
     - 17.7
     - 6.9
     - 5.7
     - 5.2
     - 3.9
   * - s4p
     - 72.0
     - 33.1
     - 17.4
     - 7.2
     - 5.5
     - 4.9
     - 3.9
   * - s4n
     - 71.5
     - 33.1
     - 17.0
     - 6.8
     - 5.5
     - 4.8
     - 4.3

Magic's extraction of the stage alone gave 15.0 fF on outp, of which 4.8 fF
are to the PMOS well, 3.2 fF to outn, 2.6 fF to the substrate and 2.0 fF to
the tail. That figure is from a run on the drawing with 1.0 um units and was
not repeated. The rest of the vss share is in the bank, mainly the metal 2 line
that feeds the pfet sources (43 um) and the top-plate columns where they
cross the gaps between arrays.

Ring bench on the extraction
----------------------------

``signoff run signoff/ring.toml -j 2`` on commit bef3978 ran the ring bench
with ``--top`` on ``build/extracted/ring.spice``, with the output buffer and
the bias cell, which drives the ring's tails, from their schematics. The
highest band misses 800 MHz at tt and ss, so the row drawn_range_high fails
and signoff reads the run as open. The schematic column is
``signoff sim signoff/ring.toml ring --schematic`` at each corner, on
``build/layout/ring_lvs.spice``, which carries no wiring at all.

.. list-table:: Highest frequency of the highest band (fmax_mhz), MHz
   :header-rows: 1

   * - Corner
     - Schematic, no wiring
     - Extracted
     - drawn_range_high (800 MHz or more)
   * - tt
     - 1310.3
     - 690.8
     - fails
   * - ss
     - 1023.3
     - 546.2
     - fails
   * - ff
     - 1695.7
     - 854.6
     - met

Highest band
------------

The extracted top band lies 47% below that of the ring without wiring at tt
and ss and 50% below at ff, because every ring node carries 70 to 73 fF of
drawn wiring. Probe runs of the bench's deck at code 0 and vctrl 1.25 V, with
capacitors taken out of the extracted netlist, show where the frequency
goes. They were made on the drawing with 1.0 um units, before the bench took
the tails from the bias cell, and were not repeated.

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

The layout with 1.0 um units was drawn three times. A first drawing fed the
top plates from a metal 4 spine with a bar above every array, and ran at
656 MHz at the point above. The top-plate columns through the arrays gave
665 MHz (663 MHz top band in a full bench run, 272 MHz lowest, 62.6%
overlap). Folding the stage rows cut the drain diffusion and the well
capacitance of the drains and gave the 703 MHz of the table.

With the 1.15 um units and the tails from the bias cell, the top band at tt
is 14% below 800 MHz and at ss 32% below. The stage or the bank must
therefore be sized again for the drawn load, which this layout does not do.
