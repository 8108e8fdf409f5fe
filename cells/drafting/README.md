<!-- ------------------------------------------------------------------------------
  README.md  generators of the leaf schematics
------------------------------------------------------------------------------- -->
# Schematic generators

The leaf schematics below are generated: each script places the devices on a
grid with a net label on every pin and writes the .sch file into cells/, with
the reason for each size taken from its size table. Run them from the project
root; each reproduces the committed schematics exactly.

| Schematics | Command |
|---|---|
| bias.sch, vref_dac.sch, wincomp.sch | `python3 cells/drafting/bias/gen.py` |
| outbuf.sch, tspc_div2.sch | `python3 cells/drafting/divider/cells.py` |
| gilbert.sch, loopamp.sch, loopfilt.sch | `python3 cells/drafting/ftl/cells.py` |
| refbuf.sch, pulsegen.sch, pdref.sch | `python3 cells/drafting/refpath/cells.py` |
| ring_stage.sch, band_bank.sch | `python3 cells/drafting/ring/gen.py cells/drafting/ring/final.json` |

inj_switch.sch is written by hand. A size is changed in the script's table
and the schematic regenerated, so the two stay equal.
