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

A bench's time-out counts from its start, so its wait for a slot counts as
well. The bank bench, about 6 s of CPU, took 2.7 minutes in the CI run of
commit 474fabe and 3.6 minutes in that of commit c985158, because a freed
slot goes to whichever waiting deck looks first. In the CI run of commit
c34f137 it passed its 5 minutes and was stopped, so bank_monotonic failed
with and without its planted fault. The bank bench now has 30 minutes and
the detector cell bench, whose 20 samples at tt took 12 minutes in the run
of commit 474fabe, has 60. The slots still serve the waiting decks in no
order, so a short bench can wait behind every deck that starts meanwhile.

Model fit within 300 s
----------------------

The model fit is made by the model, step and loop benches at every corner,
and by the planted fault's reruns of the model bench (Design review, R29).
It took 489 to 497 s of CPU time at tt and ss on this machine before the
changes below, and 1343 to 1620 s in the CI runs that the review read. The
phase response alone took 218 to 232 s. The following changes were made.

* The phase response measures only the stable side of the response, from
  the peak to the trough, where the hold ranges, beta and the lock point
  lie. Twelve pulses in two runs 13 ring cycles apart replace 24 pulses in
  one run 20 cycles apart, and the second run is placed from what the first
  measured (Injection design notes, section 3).
* The preview waits 30 ns instead of 50 ns, and its pulses come 8 to 12 ns
  apart instead of 12 to 18 ns. The fit gives the phase response the
  period of its tuning point, so the warm run is left out, and every run
  starts from the state of the one before with the reference running on.
* The band search runs codes 0 and 63 in one deck, which the fit needs as
  the ends of the range anyway, and then decks of three codes about a guess
  on a straight line in period until the last code at or above the target
  and the one after it are both measured. With bands that fall with the
  code this is the sequencer's choice, and the search fails if a measured
  band does not fall. Codes 8, 16 and 32 are no longer run, and the plant
  interpolates them.
* The tuning point at 20 mV higher supply and at vdd share one deck, and
  every window of the tuning holds 4 periods instead of 6.
* pdref's settling run starts vservo at 0.7 V with its averages at
  mid-supply and lasts 2.2 us, where it started at vdd/2 with the averages
  at their operating point and lasted 4 us. vservo settles at 0.66 to
  0.75 V over corners and rates.
* The Gilbert deck starts from the settled servo state of the pdref match,
  without its own 1.2 us servo run.

The CPU time of each part of the fit is listed in the following table, in
seconds. Other benches shared the machine during these runs, at a load of 2
to 8 on 8 cores, and the same decks took up to 20% more CPU time at the
higher loads (the whole new fit at tt 288 and 314 s in two runs).

The commit of the run in the following table was not recorded.

==============  ======  ======  ======  ======  ======  ======
Part            tt old  tt new  ss old  ss new  ff old  ff new
==============  ======  ======  ======  ======  ======  ======
band_search     44.8    32.4    43.1    36.2    49.4    34.8
band_ends       15.0    0.0     16.8    0.0     16.9    0.0
ring            59.3    57.5    57.9    46.3    74.7    59.7
prc             218.3   104.3   231.8   90.8    302.6   119.4
pdref           72.8    57.8    73.8    53.8    92.9    68.9
gilbert         75.8    57.8    71.4    49.8    86.2    65.0
amplifier       2.8     3.3     2.0     2.2     9.6     10.2
filter          0.2     0.3     0.3     0.3     0.3     0.4
Total           489.1   313.5   497.2   279.4   632.6   358.5
==============  ======  ======  ======  ======  ======  ======

The fit now takes 56 to 64% of its former CPU time, which is not yet the
300 s of R29 at tt and ff. The ff decks run slower than those at tt and ss
before and after the change.

The figures of the fit before and after are listed in the following table
(``make model``, schematic). vctrl is the predicted equilibrium, and the
tuning point (0.8587, 0.8673 and 0.9260 V) is unchanged.

The commit of the run in the following table was not recorded.

======================  =======  =======  =======  =======  =======  =======
Figure                  tt old   tt new   ss old   ss new   ff old   ff new
======================  =======  =======  =======  =======  =======  =======
Hold slow (%)           0.408    0.512    0.458    0.473    0.423    0.446
Hold fast (%)           0.788    0.784    0.502    0.501    1.096    1.100
beta                    0.420    0.429    0.430    0.393    0.351    0.354
Stable zero (T0)        0.3603   0.3598   0.3797   0.3800   0.3529   0.3535
K_VCO (MHz/V)           173.85   173.91   148.49   148.50   190.96   190.95
dt_ps                   21.36    21.36    36.60    36.60    15.73    15.73
null_deg                95.04    95.06    95.10    95.04    96.17    95.83
Band, vref code         13, 29   13, 29   8, 32    8, 32    21, 30   21, 30
vctrl (V)               0.8665   0.8662   0.8598   0.8605   0.9264   0.9275
bl_mhz                  1.065    1.067    0.898    0.898    1.221    1.219
pull_in_pct             4.979    4.991    4.201    4.199    5.708    5.696
dj_pp_ps                17.07    16.26    13.68    12.47    1.02     3.92
cold_start_us           16.63    18.08    16.60    15.87    16.04    15.86
======================  =======  =======  =======  =======  =======  =======

The fast hold range, the stable zero, K_VCO and dt agree within their
printed resolution at every corner, and so does beta at tt and ff. The
other figures moved as follows.

* The slow hold range rose by 0.015 to 0.104%, because the old sweep never
  measured the peak of the response (Injection design notes, section 5).
  The new peak pair lies within 0.01 T0 of the peak of a parabola through
  the first run's points.
* beta in the model is the slope between the two measured points either
  side of the stable zero. The slope of the response changes by about 20%
  over 0.03 T0 about the zero, and points of different runs scatter by 0.2
  to 0.3 ps, so the figure moves by a few hundredths with the placement of
  the two points. At ss the old pair spanned 0.3726 to 0.3948 T0, centred
  0.004 T0 after the zero where the response is steeper, and the new pair
  spans 0.3714 to 0.3814 T0. The runs made at tt while the sweep was set up
  read 0.421 to 0.460, and the old sweep's 0.420 came from a point
  (0.3632 T0, -1.50 ps) 0.3 to 0.4 ps above the curve through the new
  points. The local quadratic of the prc bench (prc_beta) read 0.454,
  0.418 and 0.358 before, and 0.433, 0.415 and 0.300 after. At ff the
  first run's points about the zero fell 0.006 to 0.026 T0 late, because
  the preview overstated the advance there, so no point lies between 0.24
  and 0.35 T0 and the quadratic spans that gap.
* The Gilbert null moved by 0.02 and 0.06 degree at tt and ss and by
  -0.34 degree at ff, because the Gilbert deck now starts from the servo
  state of the pdref match, which is settled through refbuf as in the core.
  The old servo run in the Gilbert deck had not settled at ff (Edge-by-edge
  loop model, section 5). K_PD moved by up to 0.2%, and bl_mhz and
  pull_in_pct with it. The null moved the predicted equilibrium, so the
  sawtooth reads 12.5 ps at ss and 3.9 ps at ff against 13.7 and 1.0 ps.
* The cold start through the logic reads 18.08 us at tt against 16.63 us,
  because the plant interpolates codes 8, 16 and 32. The old fit with only
  the new set of codes also read 18.08 us, and the old fit with the new
  phase response 16.63 us. The search picks the same code, and the lock
  time moves both ways by seed (15.85 to 16.70 us for seed 1 and 16.63 to
  15.86 us for seed 3).

The pdref fine run then lasts 12 reference cycles instead of 14, with the
first 4 still left out. dt creeps with the length of the run, and 12 cycles
read 0.07 ps more than 14 at tt and ff and 0.01 ps more at ss, within the
0.1 ps to which dt is given. 10 and 11 cycles read up to 0.18 ps more, and
leaving out only 2 or 3 cycles did not help. The same fine run serves the
pdref bench, so its div8 duty and null shift are now read over 8 cycles.

The runs of the whole fit with this change read as follows, in seconds.
Other benches shared the machine and its ngspice slots, and parts that did
not change read between 4% more and 22% less than in the table above (the
phase response at tt 88.7 s against 104.3 s), so the totals mostly show the
load.

The commit of the run in the following table was not recorded.

==============  ======  ======  ======
Part            tt      ss      ff
==============  ======  ======  ======
band_search     33.6    28.2    33.1
band_ends       0.0     0.0     0.0
ring            48.1    43.8    53.8
prc             88.7    83.1    111.6
pdref           48.8    50.0    63.5
gilbert         59.8    49.1    57.2
amplifier       4.1     2.1     9.7
filter          0.3     0.2     0.3
Total           283.3   256.5   329.2
==============  ======  ======  ======

Every other figure of the fit matched the table above within its printed
resolution (null 95.06, 95.04 and 95.83 degree, dt 21.43, 36.61 and
15.81 ps). The fit is still above 250 s at every corner and above 300 s at
ff.

Two further cuts were tried and not kept, because they moved the figures.

* With a Gilbert lead-in of 5 or 2 cycles instead of 8, the Gilbert deck
  read 44 to 52 s at tt and ss against 49 to 60 s. The null moved by -0.12
  and -0.34 degree at tt, by 0.00 and -0.04 degree at ss and by +0.13 degree
  at ff (5 cycles), against 0.05 degree allowed. The holds about the null
  are the fourth and fifth of the run.
* With a preview of 14 or 12 pulses instead of 16, the rough response
  places the runs worse, and the saving did not show against the load (the
  phase response read 86.5 to 97.0 s at tt and ss). At ff the measured
  points stepped 0.10 to 0.11 T0 across the stable zero, against 0.03 T0 at
  most, so the fit failed, and at tt the fast hold range read 0.662 and
  0.664% against 0.784%.

The decks of the fit were then run again one by one with ngspice's rusage
figures (``python -m model.deckstats FOLDER``), from the model benches at tt
and ff on the unchanged tree. They are listed in the following table, with
the simulated time in ns, the time points, the Newton iterations a time point
and the rejected time points. The CPU times are those of the same reruns,
made on a loaded machine.

The commit of the run in the following table was not recorded.

====================  ======  ======  =====  ====  =====  ======  =====  ====  =====
Deck                  ns      tt pts  it/pt  rej   tt s   ff pts  it/pt  rej   ff s
====================  ======  ======  =====  ====  =====  ======  =====  ====  =====
band search, 0 63     80.3    8041    3.60   0     17.4   8041    3.87   0     16.0
band search, guess    96.5    9672    3.85   0     17.0   10272   3.93   0     23.6
tuning, three points  113.6   18198   3.39   0     27.9   19734   3.39   0     32.1
tuned point           82.4    13200   3.36   0     18.9   14224   3.35   0     22.0
preview               200.8   8257    4.54   7     23.6   9528    8.03   533   44.1
phase response, 1     104.1   16748   3.39   0     32.2   16787   3.39   0     37.4
phase response, 2     105.2   16922   3.38   0     31.4   16931   3.40   0     42.8
pdref settling        2200    48006   3.57   957   32.0   50304   4.45   1675  41.4
pdref fine run        120     13211   3.41   0     18.6   13211   3.50   0     16.5
Gilbert               569.7   30026   3.88   481   59.2   31164   4.05   1394  64.9
amplifier (op, dc)    0       0       0      0     3.6    0       0      0     10.4
====================  ======  ======  =====  ====  =====  ======  =====  ====  =====

The simulated times are those at tt. At ff the band search's second deck,
the tuning point and the tuned point run 6 to 8% longer, because band 21's
period bound (period_estimate) sizes their windows where band 13 sets them
at tt. Every deck at the loop step takes the same iterations a time point at
both corners. The excess of ff lies in three decks.

* The preview takes 8.0 Newton iterations a time point at its 25 ps step
  against 4.5 at tt, with 533 rejected points against 7. Its lead-in alone
  took 8.4 iterations a point with the output buffers and 4.0 without them,
  so the buffers' fast edges at -40 C set it.
* pdref's settling run takes 4.5 iterations a point against 3.6.
* The amplifier deck took 73,800 Newton iterations against 20,200 at tt. The
  bias cell alone fails plain Newton at every point of a dc sweep at ff and
  falls back to gmin stepping, although nothing in it changes with the
  sweep.

The step of none of these decks could change, and a shorter preview or
Gilbert lead-in had moved the figures before, so the following changes were
made, none of which moves a figure.

* The amplifier's input sweeps run in a deck of their own, with nbias held
  by a source at the level that the DAC deck prints (13 digits). The DAC
  levels are read as before. The amplifier's figures at ff agree to 9
  digits, and the deck pair took 4.1 s against 10.0 s when both ran side by
  side.
* The band search, tuning-point and Gilbert decks solve with KLU, as the
  phase-response decks already did. The tuning frequencies and the Gilbert
  null agreed with those of Sparse 1.3 to 9 digits. Run side by
  side, the tuning point took 9% less, the tuned point 8% less, the Gilbert
  deck 5 to 13% less and the band search about the same. The ring bench
  writes its decks through the same code and solves with KLU as well.
* The Gilbert deck's operating point goes straight to gmin stepping
  (noopiter). pdref's latch has two operating points there, and Sparse 1.3
  reached pdref high at tt and ff and low at ss by gmin stepping, while
  KLU's plain Newton found pdref low at tt, which moved the null by 0.016
  degree.

The fit with these changes read as follows in model benches (``make model``,
schematic) made one after another (new), in seconds, against the model benches on the unchanged tree
made the same day (old). The machine was busier during the new runs, and the
phase response, whose decks are unchanged, read up to 53% more, so these
totals show the load more than the change. The last column is the old ff
run with each changed part scaled by its share from the decks run side by
side.

The commit of the run in the following table was not recorded.

==============  ======  ======  ======  ======  ======  ======  ======
Part            tt old  tt new  ss old  ss new  ff old  ff new  ff pair
==============  ======  ======  ======  ======  ======  ======  ======
band_search     30.0    26.8    30.4    26.6    31.4    45.1    31.4
band_ends       0.0     0.0     0.0     0.0     0.0     0.0     0.0
ring            52.1    42.3    42.4    47.4    55.5    53.2    50.8
prc             91.3    100.2   91.9    141.0   108.8   124.8   108.8
pdref           51.1    48.3    51.4    49.4    60.5    72.1    60.5
gilbert         53.6    48.1    47.7    58.0    59.9    57.6    54.5
amplifier       2.9     2.1     2.2     2.1     9.3     6.2     3.8
filter          0.2     0.3     0.3     0.4     0.2     0.4     0.2
Total           281.1   268.3   266.3   324.8   325.6   359.5   310.0
==============  ======  ======  ======  ======  ======  ======  ======

Every printed figure of the fit, the cold start included, equals that of the
old runs to the printed digit at every corner, except amp_offset_mv at ss in
its sixth digit. The other new run at ff read 367.7 s. The fit at ff thus stays
about 10 s above 300 s on the load of the old run. The cuts tried and not
kept are listed with the attempts (doc/attempts, model_fit_cpu 3).
