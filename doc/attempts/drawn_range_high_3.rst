drawn_range_high, attempt 3
===========================

Change: the stage rows were folded so that neighbouring fingers share their
drain diffusion, which cut the drain area and the well capacitance of the
ring nodes. This is the drawing in the project.

Figure: the top band reached 701.1 MHz at tt (703 MHz in the probe), with a
lowest band of 279.1 MHz and 61.6% overlap. Each ring node carries 67 to
69 fF of wiring against the schematic's estimate of 5 fF. Probe runs with
parts of the extracted capacitance removed gave 744 to 818 MHz, so no single
part of the wiring recovers the missing 14%. The stage or the bank must be
sized again for the drawn load.

Run: ``signoff sim signoff/ring.toml ring --corner tt`` on the extracted
netlist, figures read from its band_table.csv, and probe runs of the same
deck with capacitors taken out of the netlist.
