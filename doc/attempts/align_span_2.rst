Single-state span of the alignment walk, attempt 2
==================================================

Change: TIE_SPAN is 5 fine codes in the sequencer and in the model's mirror of
its walk, so a tie keeps within five codes of the round's start until both
chop states have agreed, and may cross 12 codes from an agreed one. Five codes
hold the plan's 6 ps of single-state offset at 1.2 ps a code, the fine step
of the slow design plant. The logic bench now runs offset_6ps_high,
offset_6ps_low, detector_stuck_high and detector_stuck_low on its three
design plants as well.

Figure: every plant case of the model bench passed at tt, ss and ff. The 6 ps
offsets ended at +1.24, -0.51 and +0.27 ps from the null, 193 to 295 us after
the lock flag. The stuck detector and the 25 ps offsets walked five codes each
way and ended in align_fail with TRACK's code after 16 holds, with the lock
held. With the cases' 10 mV of amplifier offset a stuck output's walk reaches
-31.1 ps at ss against the fit's hold of -47.3 ps on that side, and at least
16 ps inside the fitted hold range at every corner.

On the design plants the 6 ps offsets ended at -0.47, +0.68 and -0.62 ps
(design, design_slow and design_fast), and the stuck detector walked five
codes each way and ended in align_fail with TRACK's code and the lock held.

Run: ``signoff sim signoff/raiclk.toml model --corner tt`` at commit 8c6db23,
and ``--corner ss`` and ``--corner ff`` at commit 36ba65f (schematic, the
model on each fit), and ``signoff sim signoff/raiclk.toml logic`` at commit
36ba65f (design plants, model), 61 cases with no failure.

Result: met on the model at every corner and on the design plants. The
stuck walk at ss with -10 mV lies 1.1 ps beyond the plan's least hold range of
30 ps, which the fit exceeds on that side by 17 ps.
