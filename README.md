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
                    |      |              ctrl_lo ctrl_hi ctrl_up (chop)  |
                    |      |                                          aligndet (align_chop)
                    |      |                                              |
                    +--> refclk --> logic <-- div4, taps, align_late -----+
                                     |  band[5:0] vref[7:0] bias_en ftl_hold inj_en chop align_chop
                     bias --> every analog block
```

The outputs come from ring stages 2 and 4, never from the injected stage 1,
and the divider is clocked from clk0. Leaf cells are xschem schematics in
cells/, and the levels above them (spice/ring.spice, spice/div8.spice,
spice/raiclk_core.spice) are hand-written SPICE.

## 2 Results

The tables below hold every row of the two sign-off configurations, with the
limits of signoff/raiclk.toml, signoff/ring.toml and the files they include.
`make datasheet` writes them from the record of one CI run (doc/record), and
each names that run's commit. A row marked pending stands in signoff/pending
with its reason, and a row that the record holds no figure for reads not run.
The raiclk rows come from the schematic or from the model fitted to it, and
the ring row from the extracted ring. The datasheet gives the same rows with
the other figures that the benches printed in that run.

<!-- datasheet.py table: rows_raiclk -->
<!-- Rows written by doc/datasheet.py (make datasheet) from the record in doc/record (CI run of commit 80af854), limits from signoff/raiclk.toml, pending rows from signoff/pending. -->

Record of the CI run of commit 80af854 (run on 2026-12-26 08:35 UTC).

| Row | Limit | Unit | tt | ss | ff | Netlist | Pending |
|---|---|---|---|---|---|---|---|
| range_low | at most 500 | MHz | 297.92 | 197.31 | 454.53 | schematic |  |
| range_high | at least 800 | MHz | 1222.33 | 958.59 | 1575.36 | schematic |  |
| band_overlap | at least 30 | % | 68.4 | 63.85 | 73.55 | schematic |  |
| quadrature | at most 4 | deg | not run | not run | not run |  | pending |
| quadrature_corners | at most 4 | deg | not run | not run | not run |  | pending |
| lock_typical | at least 1 at tt |  | 1.0 |  |  | schematic |  |
| lock | at least 1 |  | 1.0 | 1.0 | 0.0 | schematic | pending |
| spur | at most -32 | dBc | -44.2984 | -48.7538 | -61.6633 | schematic |  |
| spur_stretch | at most -35 (stretch) | dBc | -44.2984 | -48.7538 | -61.6633 | schematic |  |
| deterministic_jitter | at most 25 | ps | 6.56905 | 3.99841 | 0.937818 | schematic |  |
| spur_mismatch | at most -32 | dBc | not run | not run | not run |  | pending |
| jitter_mismatch | at most 25 | ps | not run | not run | not run |  | pending |
| ripple_jitter | at most 30 (stretch) | ps | 21.0798 | 16.5577 | 22.9966 | schematic |  |
| power | at most 12 at tt | mW | 5.70684 |  |  | schematic |  |
| model_agreement | at most 20 | % | 2.58086 | 2.78324 | 2.6214 | schematic |  |
| noise_bandwidth | 0.7 to 1.4 | MHz | 1.05622 | 1.30042 | 0.895058 | schematic |  |
| pull_in | at least 3 | % | 4.93873 | 6.08287 | 4.18389 | schematic |  |
| random_jitter | at most 8 | ps | not run | not run | not run |  | pending |
| cold_start | at most 20 | us | 16.09 | 17.48 | 15.25 | schematic |  |
| logic_bench | at most 0 at tt |  | 0.0 |  |  | configured |  |
| reset_unknowns | at most 0 at tt |  | 0.0 |  |  | configured |  |
| search_failure_reported | at least 1 at tt |  | 1.0 |  |  | configured |  |
| monitor_set | at most 1 at tt | % | 0.96 |  |  | configured |  |
| monitor_clear | at least 0.5 at tt | % | 0.56 |  |  | configured |  |
| setup_slack_slow | at least 0 at tt | ns | not run |  |  |  | pending |
| hold_slack_slow | at least 0 at tt | ns | not run |  |  |  | pending |
| setup_slack_fast | at least 0 at tt | ns | not run |  |  |  | pending |
| hold_slack_fast | at least 0 at tt | ns | not run |  |  |  | pending |
| route_violations | at most 0 at tt |  | not run |  |  |  | pending |
| antenna_violations | at most 0 at tt |  | not run |  |  |  | pending |
| lockcode_margin | at least 150 | ps | 227.468 | 189.396 | 244.441 | schematic |  |
| correction | -6 to 6 | ps | 3.97281 | 2.09102 | -4.30916 | schematic |  |
| first_edge | -4 to 4 | ps | 1.58974 | -2.93616 | -7.6555 | schematic | pending |
| quad_edge | -3 to 3 | deg | 1.27582 | -1.23091 | -1.90263 | schematic |  |
| logic_on_fit | at most 0 |  | 0.0 | 0.0 | 0.0 | schematic |  |
| align_sign | at least 100 | % | 100.0 | 100.0 | 100.0 | schematic |  |
| align_swept | at least 1 |  | 1.0 | 1.0 | 1.0 | schematic |  |
| align_inverts | at least 1 |  | 1.0 | 1.0 | 1.0 | schematic |  |
| align_null_direct | -4 to 4 | ps | 2.15688 | -0.572371 | -0.0966523 | schematic |  |
| align_null_swapped | -4 to 4 | ps | 2.16451 | -0.579007 | -0.0912474 | schematic |  |
| align_turned | at least 1 |  | 1.0 | 1.0 | 0.0 | schematic | pending |
| lock_polarity | at least 1 |  | 1.0 | 1.0 | 1.0 | schematic |  |
| bank_monotonic | at least 0 | fF | 2.658 | 3.37 | 2.002 | schematic |  |
| bank_weights | at most 20 | % | 8.28 | 7.98 | 10.23 | schematic |  |
| range_high_bias | at least 800 | MHz | 1151.8 to 1258.1 (4 samples) | 960.55 to 1034.1 (4 samples) | 1377.2 to 1576.8 (4 samples) | schematic |  |
| range_low_bias | at most 500 | MHz | 287.4 to 301.69 (4 samples) | 192.37 to 204.53 (4 samples) | 423.19 to 454.87 (4 samples) | schematic |  |
| aligndet_transfer | at least 0.65 | mV/ps | 1.0068 | 0.9804 | 1.0992 | schematic |  |
| aligndet_decisions | at most 0 |  | 0.0 | 0.0 | 0.0 | schematic |  |
| aligndet_single_state | at most 6 at tt | ps | 11.569 |  |  | schematic | pending |
| aligndet_chopped | at most 2.3 at tt | ps | 0.312 |  |  | schematic |  |

<!-- datasheet.py end -->

ripple_jitter is read on the settling run, whose fitted ring follows vdd only
at the ring bench's supply gain, so it leaves out the core's supply path. The
whole loop on transistors fails the stretch row under the same ripple, at 725,
800 and 556 ps with three slipped cycles at tt, ss and ff (CI run of commit
bef6689, schematic).

<!-- datasheet.py table: rows_ring -->
<!-- Rows written by doc/datasheet.py (make datasheet) from the record in doc/record (CI run of commit 80af854), limits from signoff/ring.toml, pending rows from signoff/pending. -->

Record of the CI run of commit 80af854 (run on 2026-12-26 08:35 UTC).

| Row | Limit | Unit | tt | ss | ff | Netlist | Pending |
|---|---|---|---|---|---|---|---|
| drawn_range_high | at least 800 | MHz | 690.78 | 546.2 | 854.57 | schematic | pending |

<!-- datasheet.py end -->

The whole loop on transistors takes about 75 minutes of CPU a corner (Closed-loop
design notes, section The whole loop on transistors outgrew CI), so the loop bench runs the
two runs that the specification puts in its place past 30 minutes. The
settling run closes the loop around the transistor reference buffer, pulse
generator, pdref, bias, DAC, window comparator, Gilbert cell, amplifier and
filter with the ring and dividers of the model fitted at the same corner
(spice/osc_model.spice in spice/raiclk_settling.spice): the ring's phase runs
at the fitted rate against vctrl and vdd, and each injection pulse advances
it by the phase response measured on the transistor ring at the phase of the
pulse centre. The transistor cycles are the whole core started in lock.

The loop bench fits the model to the blocks at its corner, reads the ring's
error in the core from a free-running run on transistors and the correction
per pulse from ten reference cycles started in lock, and corrects the model
from them. 18-cycle settling checks on the settling core at the model's vref
code then read the drift of the filter capacitor's node, and the presets of
vctrl and the node go where the line through the last two drifts crosses zero
(section 4). The checks stop once one confirms its plan and leaves at most
3 ps of DJ change to come, and at most two run. The alignment detector's chop
alternates every reference cycle. Every reading of the transistor cycles, held
capacitor difference against the spacing shift measured across the same
pulse, gives the detector's transfer and each chop state's null, and the code
moves to the code nearest the mean of the two states' turns, with the presets
of the model matched to the settled lock and settled again there. Where the
ten-cycle check leaves its lock point, its readings place nothing: every
later transistor run starts with the reference moved by the part of the
detector's lag that the divider's sixteen states leave, so that the pulse
starts at the plan's ring phase, and 18 transistor cycles from the settled
presets at the model's code correct the ring and place the code in its
place. Ten cycles
on transistors at the placed code, started in lock from those presets, place
the code again; where they move it, the settling checks run there and ten
more transistor cycles follow. The last transistor cycles give the count, the
correction's sign, the first edge, the quadrature, the capture margin and the
power. The settling run then starts once at the final code from its settled
preset with a 50 ps phase error, at a 6.25 ps maximum step, with nothing
changed during the run. After its window it moves the reference 60 ps earlier
for the model's step response, and 31 cycles later it puts 20 mV peak-to-peak
of 10 MHz on vdd for 20 cycles. Every decision of the transistor cycles is
checked against the sign of the spacing shift, and the lock point on every
reading of the transistor runs started from settled presets. Their pull-in sweeps the
detector through its null from both sides: align_swept and align_inverts read
1 at every corner in the CI run of commit 80af854 (schematic).
`make loop-transistor` runs the whole loop on transistors with its measured
deck, outside CI.

Four flops in the core capture the lock-point taps (div8, div4, div2, pol3)
between two pol3 edges once a reference cycle, and the logic takes the code
through a two-flop synchroniser. The loop run reads the least time by which
every tap edge clears the flops' setup and hold (lockcode_margin), with setup
and hold taken from the kit's Liberty.

The control logic (rtl/) is closed around the edge-by-edge model in Icarus
through cocotb. The logic bench (`make cosim`) runs every case of the
co-simulation notes on plants built from the plan's design values and
spreads, among them a ring that slips under injection while its counts read
127 to 129, div4 stopped in TRACK, INJECT and LOCKED, and refclk returning
after a stop. The cases that depend on the plant (steady lock, capture,
centring with offsets, a stuck or offset alignment detector, cold start) run
again in the model bench on its own fit at each corner.

The ring's tails take nring, a reference in the bias cell that falls with
temperature, while the other blocks keep the beta multiplier's nbias, whose
unit current spreads from 6.5 to 15.4 uA over temperature and supply (bias
bench at the crossings, schematic). Every bench that runs the ring drives it
from the bias cell. The ring and bias bench (bench/ring_bias.py) loads the
ring as the core does and reads band 0 at vhi and band 63 at vlo at -40 and
125 C and at 1.71 and 1.89 V, for range_high_bias and range_low_bias.

The ring is drawn in Magic (layout/ring.tcl, `make layout`), and
`signoff run signoff/ring.toml` checks its DRC and LVS and reads its highest
band on the extraction. The stage or the bank must be sized again for the
drawn wiring, and until then every other bench simulates the schematic ring
with 5 fF of estimated wire load on each ring node.

## 3 Set-up and use

raiclk needs the tools of this machine image on PATH: ngspice, xschem, the
SKY130 kit under $PDK_ROOT, Python 3.11, Icarus Verilog 13 (iverilog and vvp)
for the logic, Verilator for `make lint` and the sign-off command `signoff`.
`signoff` is the project's sign-off tool and is not part of this repository.
Only a run whose last line reads SIGNOFF PASS is signed off.

On a fresh machine, the main job (the closed loop at the typical corner: the
settling run and the transistor cycles in lock) runs with:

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

`make test` lints the logic with Verilator, builds every netlist and the
ring's GDS from source, runs pytest and then `signoff run` on
signoff/raiclk.toml and signoff/ring.toml. CI runs the same through .ci/run,
which first checks for the tools and installs the system and Python packages
into a fresh environment, and writes the time of each stage to
build/ci/stages.csv. After a full CI run on a clean tree, `make record` copies
its figures into doc/record with the commit and date of the run, and
`make datasheet` writes the tables from them.

The stages of the recorded CI run took the times in the following table.
CI's own limit is 120 minutes, and the aim is 60. The recorded run is that of
commit 80af854 on 8 cores, on a machine where the whole core costs about 45 s
of CPU a reference cycle at the loop's step. raiclk.toml took 6442 s: the spec
check 5441 s, with the loop chain at ff ending last, and the faults check
1000 s. The run exited 2 after 6545 s, because first_edge and align_turned
missed at ff; both are pending since (Closed-loop design notes, section The
whole loop on transistors outgrew CI). ring.toml, which .ci/run does not
reach after a failure, was run in the same clone after it. Probe runs of the
loop bench outside CI took two of the cores for the first 60 minutes of the
run. Its benches took about 503 minutes of CPU in the spec check, against
the plan's 200, so on a machine with two cores the run cannot end inside
CI's 120 minutes (ci_time, pending).

<!-- datasheet.py table: stages -->
<!-- Written by doc/datasheet.py (make datasheet) from the record in doc/record (CI run of commit 80af854), stages.csv. -->

Record of the CI run of commit 80af854 (run on 2026-12-26 08:35 UTC).

| Stage | Time (s) |
|---|---|
| packages | 58 |
| pytest | 45 |
| signoff raiclk.toml | 6442 |
| signoff ring.toml | 142 |

<!-- datasheet.py end -->

The CPU time of each bench in the same run is listed below.

<!-- datasheet.py table: cpu -->
<!-- Written by doc/datasheet.py (make datasheet) from the record in doc/record (CI run of commit 80af854), each bench's cpu_s. -->

Record of the CI run of commit 80af854 (run on 2026-12-26 08:35 UTC).

| Bench | tt (s) | ss (s) | ff (s) |
|---|---|---|---|
| aligndet_cell | 2462 | 252 | 262 |
| band_bank | 10 | 10 | 9 |
| logic | 871 | not run | not run |
| loop | 4355 | 4158 | 5582 |
| model | 1024 | 916 | 1211 |
| ring | 1245 | 1155 | 2098 |
| ring_bias | 1539 | 1441 | 1599 |
| ring (ring configuration) | 89 | 67 | 131 |

<!-- datasheet.py end -->

The make targets are listed in the following table.

| Target | What it does |
|---|---|
| `make netlist` | netlists every cells/*.sch into build/cells/ |
| `make gds` | draws the ring in Magic into build/layout/ring.gds, with its LVS schematic |
| `make layout` | the same, then the extracted ring in build/extracted/ring.spice |
| `make bench BLOCK=ring CORNER=ss` | one block bench at one corner (bench/BLOCK.py, bench/BLOCK.spice or a bench of signoff/raiclk.toml); BLOCK is required |
| `make crossings BLOCK=refbuf` | one block bench at the four crossings of the specification's ranges, one after another, outside CI |
| `make loop CORNER=tt` | the loop bench at one corner: the settling run with the behavioural ring and dividers, and the transistor cycles in lock |
| `make loop-transistor CORNER=tt` | the whole loop on transistors with its measured deck at one corner, outside CI |
| `make lock500 CORNER=ss` | the ten-cycle lock check at a 62.5 MHz reference at one corner, outside CI |
| `make model CORNER=ff` | the edge-by-edge model fitted to the blocks at one corner |
| `make step CORNER=tt` | the loop bench, whose settling run ends with the 60 ps reference step that the model is held to |
| `make loop-long CORNER=tt` | the measured run carried on over three slow time constants, read in 20-cycle windows, outside CI |
| `make loop-behavioural` | the same loop on behavioural blocks at tt |
| `make cosim` | the control logic in Icarus on the plan's design plants, every co-simulation case, with a summary (JOBS=N runs N at once) |
| `make lint` | Verilator lint of the control logic |
| `make test` | Verilator lint, netlists, pytest, then `signoff run` on each configuration in signoff/ |
| `make record` | doc/record from the CI run left in build/ (signoff's values tables, the bench logs and the stage times), naming HEAD's commit, which the tree must equal |
| `make datasheet` | every results table of doc/datasheet.rst and of this README from doc/record; with RUNS="build/signoff/raiclk build/bench" the bench tables and doc/plots/ come from those runs, while working |

make stops before it builds anything when $PDK_ROOT/sky130A is missing. It
also stops when BLOCK or CORNER names no bench or corner, and lists the good
names.
A bench run works in a folder of its own and replaces build/bench/BLOCK/CORNER
only when the bench passes. A failed run is left in CORNER.failed beside the
last good one. A run that waits for a free ngspice slot says so once on
standard error. Every ngspice run states the stop time of each transient in
its log and fails when the transient or a raw file that it wrote ends short
of it, whatever ngspice's exit code.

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

The loop bench (bench/loop.py) reads locked = 1 when the transistor cycles
at the final code show the right count (every whole reference cycle from
their fourth pulse on holds 8 clk0 rising edges and one div8 edge, with no
half-period slip: count_ok) and
a correction of the right sign (the mean correction per pulse, read from the
clk0 periods between pulses, has the sign of the free-running error that the
phase response gives at the pulses' ring phase: correction_sign_ok), and the
settling run meets all of the following (settling_locked). Its window holds
20 whole reference cycles after 8 cycles of settling, and the stretch holds
the 10 reference cycles just before it. The whole loop on transistors
(`make loop-transistor`) is judged by the same rules on its measured deck.

| Condition | Rule |
|---|---|
| Preset confirmed | the last settling check at the final code read its free-running error within 0.02% of the plan (start_confirmed), and the run's own cycles 2 to 8, read from the correction per pulse while the 50 ps phase error is pulled in, are within 0.05% of the plan (start_error_pct) |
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
source over the transistor cycles at the final code from their fourth pulse
on, vctrl_kick_mv the
largest excursion of vctrl from its cycle mean in the settling run's window,
and dj_model_ps the model's prediction. The bench prints its CPU time as
cpu_s.

## 5 Documents

The documents of the project are listed in the following table.

| Document | Contents |
|---|---|
| doc/design_review.rst | the design review: failing cases, fixes and the runs that cover them |
| doc/datasheet.rst | description, block diagram, ports, the rows and bench figures of the record, the start-up sequence and the register map |
| doc/record/ | the record of one CI run: signoff's values tables (raiclk.csv, ring.csv), the bench figures (figures.csv), the stage times (stages.csv) and the run's commit and date (run.toml) |
| doc/notes/ | one note per block, and one on the deck runs and the record: design failures met, with cause and fix |
| doc/attempts/ | each recorded attempt at a missed limit: the change, the figure and the run |
| doc/plots/ | band table, injection phase response, lock transient and step response, written by doc/plots.py from the runs in build/ |
| signoff/pending | every row, bench, cell and fault not yet met or built, with its reason |
