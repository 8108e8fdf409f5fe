Single-state span of the alignment walk, attempt 1
==================================================

Change: the bounded walk in LOCKED as it first landed. Until both chop states
have agreed, a tie keeps vref within TIE_SPAN of 3 fine codes of the round's
start, and from an agreed code it may cross 2 TIE_SPAN + 2 codes. Three codes
are the plan's single-state span of 6 ps at 2 to 3 ps a code.

Figure: offset_6ps_high and offset_6ps_low ended in align_fail at ff, with
TRACK's code restored and the first edge at +0.27 ps, where they must end
within 4 ps of the null without align_fail. A fine code there moves the
first edge by 1.54 ps, so the two turns lay four and five codes from TRACK's
code, which sits on the null. At tt and ss both cases passed (+1.24 and -0.51 ps).
On the slow design plant (1.2 ps a code) both cases ended in align_fail with
the first edge 8.1 ps off. There TRACK leaves the first edge 8.1 ps early,
the two turns lie 12 ps (ten codes) apart, and from the agreed code next to
the first turn the walk needs 11 codes to read the second, one more than the
8 that the rule allows.

Run: ``signoff sim signoff/raiclk.toml model --corner ff`` (fit of commit
80e5a7d, schematic), with the plant cases run again through
``sim.run.plant_cases`` at commit 08aaeff, and ``python3 -m sim.run --case
offset_6ps_high --case offset_6ps_low`` at commit fc64efd for the design
plants (model).

Result: missed at ff and on the slow design plant.
