Bench run times
===============

The benches run single-threaded ngspice decks, and signoff runs them side by
side, one job a core. The spec check is therefore set by the total CPU time
of the benches, and by the longest chain of runs within one bench where a
bench runs alone at the end.

CI over its time limit
----------------------

A whole CI run took 143 minutes, over CI's limit of 120, on a machine about
twice as slow under load as the one before it. The spec check took 87
minutes, and the three loop benches ended 16 minutes after every other
bench, each a chain of about 80 minutes: the fit, the lock at 100 MHz, the measured run,
a second fit and the lock check at 62.5 MHz. The faults check took 55
minutes, because signoff gives each of three faults an equal share of the 8
cores, so the ring and model benches of the two circuit faults ran their
three corners in two rounds of a serial bench each.

The following changes were made. Only the ring bench's decks changed.

* The model fit runs its two independent chains in two threads: the band
  search, the tuning point and the phase response of the ring in one, and
  pdref, the Gilbert characteristic, the amplifier and the filter in the
  other. The fit at tt took 16 minutes of wall time for 1343 s of CPU.
* The ring bench reads its four chunks of 16 band codes in four threads.
  Each chunk's step comes from a probe of its own first code, where it came
  from the last code of the chunk before, which moved the figures by no more
  than 0.1 (overlap 71.66% against 71.76% at tt). The bench at tt took 7.2
  minutes against 17.8 in the CI run.
* The ten-cycle check at 62.5 MHz left the loop bench for the lock500 bench,
  which no row reads, so signoff runs it only when asked. The loop bench at
  tt took 2720 s of CPU in 39.5 minutes, with the CI run's figures to the
  printed digit.
* ``make test`` gives signoff half as many cores again as the machine has,
  so that each fault runs its three corners at once.

The deck runner now takes each ngspice's CPU time from that process's own
exit status, because the counters of all children that a process reaps
would mix in runs of other threads, and it writes the folder's .spiceinit
once and whole, because a file rewritten in place can be read empty by an
ngspice that starts meanwhile in another thread.

Probe of a slow code found no period
------------------------------------

The first CI run with the chunks in threads stopped the ring bench at ss with
"no whole period between 2.5e-08 and 3.0e-08 s". The probe window was sized
for the top code, four periods of 1.25 ns, and code 48 runs at 366 MHz there
(2.73 ns), so the 5 ns window could hold a single rising crossing. The
window now spans four periods of the code's bound from period_estimate and
starts at 25 ns as before, so the top code's probe is unchanged. Probes of
codes 0, 16, 32 and 48 at ss then read 1089, 666, 473 and 366 MHz. The run at
tt had passed because code 48 runs at 465 MHz there.

Decks beyond the cores
----------------------

With signoff's twelve jobs and the benches' threads, the second CI run with
the threads held up to 30 ngspice runs on 8 cores. Each then used about 1.3
to 1.5 times the CPU time it takes alone (model fit 1692 to 1977 s against
1343 s, ring bench at tt 1451 s against 990 s), so the machine did about a
third less work in a given time. Every deck now takes one of a fixed set of
slots on the machine, one a core, for as long as it runs, and a thread that
finds every slot held waits for one. The slots are lock files in the system's
temporary folder, so the benches of a sign-off run and of its planted faults
share them. The ring bench at ss took 7.2 minutes alone with the slots, with
the figures of the CI run (fmax 1087.41 MHz, overlap 53.39%).
