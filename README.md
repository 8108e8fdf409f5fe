<!-- ------------------------------------------------------------------------------
  README.md  raiclk injection-locked clock multiplier
------------------------------------------------------------------------------- -->
# raiclk

raiclk is an injection-locked clock multiplier for the clock and strobe timing
of a DRAM interface PHY, on SKY130 at 1.8 V. It multiplies a 62.5 to 100 MHz
reference by 8 and delivers 500 to 800 MHz in four quadrature phases for DQS
centring. A four-stage differential ring is injection locked once per
reference cycle by a short across its first stage, and a frequency-tracking
loop (Gilbert-cell multiplier, two-stage amplifier with DC feedback, lag-lead
filter) keeps the free-running ring at 8 fref so that the injection has little
to correct. A 6-bit MIM band bank sets the coarse frequency, and a window
comparator watches the control voltage for the self-test monitor.

## 1 Block diagram

```
 ref_in -> refbuf --+--> pulsegen --inj--> inj_switch across ring stage 1
                    |
                    +--> pdref ----> gilbert <-------------- div8 <-- clk0
                    |    (duty servo)   |                               ^
                    |                   v                               |
                    |   vref_dac --> loopamp --> loopfilt --vctrl--> ring (4 stages, band banks)
                    |      ^                        |                  |
                    |      |                     wincomp           outbuf x8 --> clk0 clk90 clk180 clk270
                    |      |              ctrl_lo ctrl_hi ctrl_up (chop)
                    +--> refclk --> logic <-- div4, align_up
                                     |  band[5:0] vref[7:0] bias_en ftl_hold inj_en chop
                     bias --> every analog block
```

The outputs come from ring stages 2 and 4, never from the injected stage 1,
and the divider is clocked from clk0. Leaf cells are xschem schematics in
cells/, and the levels above them (spice/ring.spice, spice/div8.spice,
spice/raiclk_core.spice) are hand-written SPICE.

## 2 Results

Every figure below names the run that made it and whether it comes from the
schematic, the model or an extracted layout. The figures come from the
`signoff run` of a CI run (.ci/run in a fresh clone of commit 359cf1d), whose
benches are the make targets named in the table, except the lock500 figures,
which come from `make lock500` on the same circuits. A row not yet met or not
yet run stands in signoff/pending with its reason.

| Row | Limit | tt | ss | ff | Run | Source |
|---|---|---|---|---|---|---|
| range_low, lowest band (MHz) | 500 or less | 358 | 285 | 451 | ring bench (`make bench BLOCK=ring`) | schematic |
| range_high, highest band (MHz) | 800 or more | 1221 | 1087 | 1355 | ring bench | schematic |
| band_overlap, least overlap (%) | 30 or more | 71.8 | 53.6 | 81.5 | ring bench | schematic |
| lock_typical, lock (1 = locked) | 1 | 1 | 1 | 1 | loop run (`make loop`) | schematic |
| spur at fref (dBc), settled | -32 or less | -31.4 (pending) | -42.7 | -36.3 | loop run | schematic |
| deterministic_jitter (ps pp), settled | 25 or less | 29.7 (pending) | 8.5 | 17.2 | loop run | schematic |
| power at 800 MHz (mW) | 12 or less | 4.90 | 4.44 | 5.43 | loop run (logic not included) | schematic |
| noise_bandwidth (MHz) | 0.7 to 1.4 | 1.07 | 0.90 | 1.22 | model bench (`make model`) | model fitted to the schematic |
| pull_in (% of the output) | 3 or more | 4.99 | 4.20 | 5.70 | model bench | model fitted to the schematic |
| model_agreement (%), as model_agreement_loop | 20 or less | 11.3 | 6.5 | 19.7 | reference step at the end of the loop deck (`make loop`) | model against the schematic |
| lockcode_margin, 100 MHz (ps) | 150 or more | 217 | 176 | 241 | loop run | schematic, setup and hold from the kit's Liberty |
| bank_monotonic, least step (fF) | above 0 | 2.08 | 2.73 | 1.53 | band bank bench (`make bench BLOCK=band_bank`) | schematic |
| bank_weights, bit error (%) | 20 or less | 10.5 | 9.2 | 13.5 | band bank bench | schematic |
| quadrature, quadrature_corners (deg) | 4 or less | pending | pending | pending | quad bench, not built | |
| spur_mismatch, jitter_mismatch | -32 dBc, 25 ps | pending | | | offset bench, not built | |
| cold_start (us) | 20 or less | 18.08 | 15.87 | 15.86 | model bench with the logic in cocotb (`make model`) | model fitted to the schematic |
| logic_bench, failures | 0 | 0 | | | logic bench (`make cosim`), 53 cases on the models of model/fitted at tt, ss and ff | model fitted to the schematic |
| search_failure_reported | 1 | 1 | | | logic bench, references of 30 and 180 MHz | model |
| monitor_set, monitor_clear (%) | 1.0 or less, 0.5 or more | 0.96, 0.56 | | | logic bench, monitor sweep | logic with a forced output error |
| reset_unknowns | 0 | 0 | | | Icarus reset test (sim/reset.py) | logic |
| random_jitter (ps rms) | 8 or less | pending | pending | pending | model bench, not built yet | |
| flow rows | | pending | | | OpenROAD flow, not built | |
| drawn_range_high, top band of the drawn ring (MHz) | 800 or more | 701.1 | 635.3 | 745.9 | ring bench, top band only (`signoff run signoff/ring.toml`) | extracted layout, output buffers from their schematic |

The loop run fits the model to the blocks at its corner, reads the ring's
error in the core from a free-running run and the correction per pulse from
ten reference cycles started in lock, and corrects the model from them. It
then runs 20-cycle checks from the corrected preset, each of which confirms
the free-running error and reads the drift of the filter capacitor's node,
and moves the presets of vctrl and the node until the DJ change still to
come is within 3 ps (section 4). The measured deck then runs once from that
preset with a 50 ps phase error, at a 6.25 ps maximum step, with nothing
changed during the run, and after its window it moves the reference 60 ps
earlier for the model's step response. It reads locked = 1 with no slip at
tt, ss and ff after 4, 3 and 4 checks, with 0.85, 0.98 and 0.56 ps of DJ
still to come.

Read from the settled loop, the DJ is 29.7, 8.5 and 17.2 ps and the spur
-31.4, -42.7 and -36.3 dBc at tt, ss and ff, so both rows miss at tt and
stand in signoff/pending. Without the checks (the loop bench of the previous
CI run), the window showed the model's preset, 9 mV of vctrl below the
transistors' equilibrium at tt, and read 15.1 ps there. The correction per pulse rests on where the FTL null sits on
the injection's phase response and on the centring, which the measured
alignment of the design review (R33, R41 to R46) is to take over. The model
predicts 15.4, 13.9 and 0.3 ps, because its equilibrium sits several
millivolts off the transistors'. Block figures at every corner are in the
datasheet, section 3 (Block figures).

The reference step of the same deck followed the model within 11.3, 6.5 and
19.7% of the step over 32 cycles at tt, ss and ff (row model_agreement_loop
of this project's configuration, which stands in for the locked row's step
bench). The model's vctrl response comes several cycles earlier than the
transistors' (Edge-by-edge loop model, section 7).

Four flops in the core capture the lock-point taps (div8, div4, div2, pol3)
between two pol3 edges once a reference cycle, and the logic takes the code
through a two-flop synchroniser. Every tap edge clears the flops' setup and
hold by 217, 176 and 241 ps at 100 MHz (loop run) and by 387, 225 and 398 ps
at 62.5 MHz (lock500 bench, `make lock500`, outside CI) at tt, ss and ff,
with setup and hold taken from the kit's Liberty (at ss from its slower
1.60 V view). The lock500 bench also kept div8 in step with no clock slip and
read a correction of the right sign at every corner.

The control logic (rtl/) is closed around the model fitted at tt, ss and ff
in Icarus through cocotb. The logic bench (`make cosim`) runs every case of
the co-simulation notes at each corner on the plant files of model/fitted,
53 cases in all, among them a ring that slips under injection while its
counts read 127 to 129, div4 stopped in TRACK, INJECT and LOCKED, and
refclk returning after a stop, and met every logic row. The model bench
printed cold_start_us 18.08, 15.87 and 15.86 from its own fits. With the
plant files that the faster fit writes, the steady case fails once at tt,
because the centring still decides inside the tracking loop's slow mode, so
model/fitted keeps the earlier fits for now (fitted_plant in signoff/pending).

The ring is drawn in Magic (layout/ring.tcl, `make layout`), and
`signoff run signoff/ring.toml` finds no DRC error and an LVS match of 204
devices and 19 ports. Every ring node carries 67 to 69 fF of drawn wiring
where the schematic assumed 5 fF, so the drawn ring's highest band reaches
only 701, 635 and 746 MHz at tt, ss and ff against 800 (datasheet, section 7).
The stage or the bank must be sized again for the drawn load, and until then
every other bench simulates the schematic ring.

The ring's supply gain (kvdd_mhz_v of the ring bench) is 3, 126 and
-56 MHz/V at tt, ss and ff, above the plan's 100 MHz/V at ss. A regulated
ring supply was tried and taken out again, because the bias cell's nbias
carries the supply into the ring all the same and the lower ring supply cost
the noise bandwidth at ss (doc/attempts, ring_supply 1).

## 3 Set-up and use

raiclk needs the tools of this machine image on PATH: ngspice, xschem, the
SKY130 kit under $PDK_ROOT, Python 3.11, Icarus Verilog 13 (iverilog and vvp)
for the logic, Verilator for `make lint` and the sign-off command `signoff`.
`signoff` is the project's sign-off tool and is not part of this repository.
Only a run whose last line reads SIGNOFF PASS is signed off.

On a fresh machine, the main job (the closed loop on transistors at the
typical corner) runs with:

```
python3 -m pip install -r requirements.txt && make loop CORNER=tt
```

The logic's co-simulation runs with:

```
python3 -m pip install -r requirements.txt && make cosim
```

and the tests pass with:

```
python3 -m pip install -r requirements.txt && make test
```

`make test` builds every netlist and the ring's GDS from source, runs pytest
and then `signoff run` on signoff/raiclk.toml and signoff/ring.toml. CI runs the same through .ci/run, which
first installs the system and Python packages into a fresh environment.

A whole CI run (.ci/run in a fresh clone of commit 42df8ab with an empty HOME,
on 8 cores, beside one long loop run) took 38.7 minutes, against CI's limit of
120 minutes and the aim of 60. Its stages took the times in the following
table, from timestamps on every line of its output.

| Stage | Time (s) |
|---|---|
| system and Python packages, netlists and the ring's GDS | 30 |
| pytest (638 passed) | 16 |
| signoff raiclk.toml, spec check | 1979 |
| signoff raiclk.toml, faults check (three faults, every corner at once) | 248 |
| signoff ring.toml (DRC, LVS, extraction, top band on the extraction) | 47 |
| whole run | 2321 |

In that run the loop bench took 1540, 1463 and 1754 s of CPU at tt, ss and
ff, the model bench 367, 295 and 298 s and the ring bench 565, 332 and 381 s.
With the alignment centring's preset the loop read a DJ of 11.8, 8.4 and
19.7 ps and a spur of -39.7, -43.0 and -35.0 dBc at tt, ss and ff, which meet
their rows; the correction per pulse (12.1, 8.2 and 20.9 ps), the quadrature
across the pulse (+3.3, +2.2 and +5.7 degrees) and model_agreement_loop at ff
(21.9%) stand in signoff/pending. The earlier tables of this section give
the run of commit 84b3614.

| Bench | tt (s) | ss (s) | ff (s) |
|---|---|---|---|
| loop | 1713 | 1507 | 1820 |
| of it the fit | 289 | 275 | 359 |
| of it the measured deck with its step | 614 | 590 | 624 |
| model | 289 | 272 | 349 |
| ring | 396 | 359 | 611 |
| band_bank | 4 | 5 | 5 |
| logic (once, no corner) | 298 | | |
| ring, top band on the extraction (ring.toml) | 38 | 30 | 61 |

The fit reads above 300 s at ff outside CI as well (334 s in the three loop
runs made together), so model_fit_cpu stays in signoff/pending. The figures of the CI run equal those of the loop, model and
band bank runs made outside it on the same commit to the printed digit.

| Target | What it does |
|---|---|
| `make netlist` | netlists every cells/*.sch into build/cells/ |
| `make gds` | draws the ring in Magic into build/layout/ring.gds, with its LVS schematic |
| `make layout` | the same, then the extracted ring in build/extracted/ring.spice |
| `make bench BLOCK=ring CORNER=ss` | one block bench at one corner (bench/BLOCK.py, bench/BLOCK.spice or a bench of signoff/raiclk.toml); BLOCK is required |
| `make crossings BLOCK=refbuf` | one block bench at the four crossings of the specification's ranges, one after another, outside CI |
| `make loop CORNER=tt` | the whole loop on transistors at one corner |
| `make lock500 CORNER=ss` | the ten-cycle lock check at a 62.5 MHz reference at one corner, outside CI |
| `make model CORNER=ff` | the edge-by-edge model fitted to the blocks at one corner |
| `make step CORNER=tt` | the loop run, whose deck ends with the 60 ps reference step that the model is held to |
| `make loop-long CORNER=tt` | the measured run carried on over three slow time constants, read in 20-cycle windows, outside CI |
| `make loop-behavioural` | the same loop on behavioural blocks at tt |
| `make cosim` | the control logic in Icarus on the plant of each fitted corner, every co-simulation case, with a summary (JOBS=N runs N at once) |
| `make lint` | Verilator lint of the control logic |
| `make test` | netlists, pytest, then `signoff run` on each configuration in signoff/ |
| `make datasheet` | the results tables of doc/datasheet.rst and the plots of doc/plots/ from the runs in RUNS (default build/signoff/raiclk build/bench) |

make stops before it builds anything when $PDK_ROOT/sky130A is missing. It
also stops when BLOCK or CORNER names no bench or corner, and lists the good
names.
A bench run works in a folder of its own and replaces build/bench/BLOCK/CORNER
only when the bench passes. A failed run is left in CORNER.failed beside the
last good one. A run that waits for a free ngspice slot says so once on
standard error.

The crossings are listed in the following table. `make crossings` runs them
in this order, each in its own folder build/bench/BLOCK/CROSSING with its log
beside it, and goes on after a crossing that fails. CROSSINGS="..." runs a
subset.

| Crossing | Process | vdd (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| slow_cold | ss | 1.71 | -40 | high |
| fast_hot_low | ff | 1.71 | 125 | low |
| ss_low_passives | ss | 1.71 | 125 | low |
| ff_high_passives | ff | 1.89 | -40 | high |

The planted faults are patches in tests/faults/, listed as [[fault]] entries
in signoff/raiclk.toml. `signoff run` applies each to a copy of the project,
builds it and runs the row that it names, which must then fail. Two are in
circuits (band_bank_bits, loopfilt_swap) and one in the logic
(search_farther, a band search that keeps the farther of its last two codes,
caught by logic_bench).

## 4 Lock criterion

The loop run (bench/loop.py) reads locked = 1 when all of the following hold.
The window holds 20 whole reference cycles after 16 cycles of settling, and
the stretch holds the 10 reference cycles just before it.

| Condition | Rule |
|---|---|
| Preset confirmed | a check from the same preset read its free-running error within 0.02% of the plan and a DJ change still to come within 3 ps (start_confirmed), and the run's own cycles 2 to 8, read from the correction per pulse while the 50 ps phase error is pulled in, are within 0.05% of the plan (start_error_pct) |
| No cycle slip | every reference cycle of the stretch and the window holds exactly 8 clk0 rising edges, and the mean TIE stays on one injection lock point (a move of a quarter output period is a half-period slip) |
| Phase settled | the mean TIE of clk0 over the stretch is within 5 ps of the window's mean, and its trend across the stretch is under 5 ps |
| vctrl settled | the mean vctrl over the stretch is within 5 mV of the window's mean, and its drift across the window is under 5 mV |
| Held | every per-cycle mean TIE in the window is within 10 ps of the window's mean |
| Settled | the filter node's drift over the window, run out at the model's slow-mode time constant, changes the DJ by 3 ps or less (dj_settle_ps) |

The free-running error comes from the ring phase psi at each pulse (the pulse
centre after the preceding rising crossing of s2p - s2n) and the measured
phase response g, through psi(k+1) = psi(k) + 8 eps + g(psi(k)) / T0.
dj_pp_ps is the largest peak-to-peak TIE of any of the eight edge streams (the
rising and falling edges of clk0, clk90, clk180 and clk270) against the
reference grid of Tref/8, with each stream's mean removed. spur_dbc is the
reference spur from the fref component of the same TIE sequences (narrow-band
phase modulation), the worst stream. power_mw is the mean power of the vdd
source over the window, vctrl_kick_mv the largest excursion of vctrl from its
cycle mean in the window, and dj_model_ps the model's prediction. The run
prints its CPU time as cpu_s.

## 5 Documents

| Document | Contents |
|---|---|
| doc/design_review.rst | the design review: failing cases, fixes and the runs that cover them |
| doc/datasheet.rst | ports, block figures at every corner, the loop run, the start-up sequence and the register map |
| doc/notes/ | one note per block: design failures met, with cause and fix |
| doc/attempts/ | each recorded attempt at a missed limit: the change, the figure and the run |
| doc/plots/ | band table, injection phase response, lock transient and step response, written by doc/plots.py from the runs in build/ |
| signoff/pending | every row, bench, cell and fault not yet met or built, with its reason |
