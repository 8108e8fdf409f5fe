Model fit CPU time, attempt 1
=============================

Change: the phase response is measured in two runs of six pulses at the
loop's step, 13 ring cycles apart, placed about the peak, the stable zero
and the trough of a coarse preview's response, in place of one sweep of 24
pulses 25 ns apart. The band search reads codes 0 and 63 in one deck and
then three-code decks about a guess, and the supply step shares the tuned
deck. pdref settles for 2.2 us from 0.7 V, and the Gilbert deck starts from
pdref's settled servo state.

Figure: 313.5, 279.4 and 358.5 s of CPU at tt, ss and ff against 300 s
(489.1, 497.2 and 632.6 s before on the same machine). The hold ranges, the
stable zero, K_VCO and dt held their printed figures, except the slow hold
range, which the earlier sweep had never sampled at its peak (0.408 to
0.512% at tt), and beta at ss (0.430 to 0.393).

Run: ``make model CORNER=tt`` (and ss, ff), schematic, with other benches
on the machine (doc/notes/runtime.rst, section on the fit within 300 s).
