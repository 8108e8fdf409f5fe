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
                    |      |              ctrl_lo ctrl_hi ctrl_up
                    +--> refclk --> logic <-- div4
                                     |  band[5:0] vref[5:0] bias_en ftl_hold inj_en
                     bias --> every analog block
```

The outputs come from ring stages 2 and 4, never from the injected stage 1,
and the divider is clocked from clk0. Leaf cells are xschem schematics in
cells/, and the levels above them (spice/ring.spice, spice/div8.spice,
spice/raiclk_core.spice) are hand-written SPICE.

## 2 Results

Every figure below names the run that made it and whether it comes from the
schematic, the model or an extracted layout. A row not yet run is shown as
pending and stands in signoff/pending.

| Row | Limit | tt | ss | ff | Run | Source |
|---|---|---|---|---|---|---|
| range_low, lowest band (MHz) | 500 or less | 353 | 281 | 433 | ring bench (signoff, `make bench BLOCK=ring`) | schematic |
| range_high, highest band (MHz) | 800 or more | 1266 | 1090 | 1545 | ring bench | schematic |
| band_overlap, least overlap (%) | 30 or more | 75.4 | 31.0 | 90.1 | ring bench | schematic |
| lock_typical, lock (1 = locked) | 1 | 0 (not met) | pending | pending | loop run (signoff, `make loop`) | schematic |
| spur at fref (dBc) | -32 or less | -34.0 | pending | pending | loop run | schematic |
| deterministic_jitter (ps pp) | 25 or less | 323 | pending | pending | loop run | schematic |
| power at 800 MHz (mW) | 12 or less | 4.74 | | | loop run (logic not included) | schematic |
| quadrature, quadrature_corners (deg) | 4 or less | pending | pending | pending | quad bench, not built | |
| spur_mismatch, jitter_mismatch | -32 dBc, 25 ps | pending | | | offset bench, not built | |
| noise_bandwidth, pull_in, random_jitter, cold_start | 0.7 to 1.4 MHz, 3%, 8 ps, 20 us | pending | pending | pending | model, not built | |
| model_agreement (%) | 20 or less | pending | pending | pending | step bench, not built | |
| logic and flow rows | | pending | | | logic and flow, not built | |

The loop figures come from bench/loop.py at tt, run outside CI from the ring
bench's 800 MHz point (band 15, vctrl 0.9706 V), on the schematic. Its
settling links converged (div8 at 96.6 degrees against a null of 96.25,
residual 1.5 mV, vref code 38), but the measured window at 200 steps a cycle
moved to another injection lock point 22 degrees away, so the window is not
settled and the jitter and spur figures are those of a drifting phase, not of
the sawtooth. No cycle slipped. The run took 2429 s of CPU after the band
table (loop.cpu_s), against the 15 minutes a run that the plan budgets.
doc/plots/lock.png shows the measured window, and doc/attempts/ records the
three attempts at lock. Block figures at every corner are in
doc/datasheet.rst, section 3.

## 3 Set-up and use

raiclk needs the tools of this machine image on PATH: ngspice, xschem, the
SKY130 kit under $PDK_ROOT, Python 3.11 and the sign-off command `signoff`.
`signoff` is the project's sign-off tool and is not part of this repository.
Only a run whose last line reads SIGNOFF PASS is signed off.

On a fresh machine, the main job (the closed loop on transistors at the
typical corner) runs with:

```
python3 -m pip install -r requirements.txt && make loop CORNER=tt
```

and the tests pass with:

```
python3 -m pip install -r requirements.txt && make test
```

`make test` builds every netlist from source, runs pytest and then
`signoff run signoff/raiclk.toml`. CI runs the same through .ci/run, which
first installs the system and Python packages into a fresh environment.

| Target | What it does |
|---|---|
| `make netlist` | netlists every cells/*.sch into build/cells/ |
| `make bench BLOCK=ring CORNER=ss` | one block bench at one corner (bench/BLOCK.py or bench/BLOCK.spice) |
| `make loop CORNER=tt` | the whole loop on transistors at one corner |
| `make loop-behavioural` | the same loop on behavioural blocks at tt |
| `make test` | netlists, pytest, then `signoff run` on each configuration in signoff/ |

## 4 Lock criterion

The loop run (bench/loop.py) reads locked = 1 when all of the following hold.
The window holds the whole reference cycles of the 0.8 us after the settling
time, and the stretch holds the 10 reference cycles just before it.

| Condition | Rule |
|---|---|
| Preset reached | the mean of amp_out less vctrl (the filter capacitor's current times R1) is within 2 mV of zero, with vref at the code that centring would reach, before the final run starts |
| No cycle slip | every reference cycle of the stretch and the window holds exactly 8 clk0 rising edges |
| Phase settled | the mean TIE of clk0 over the stretch is within 5 ps of the window's mean, and its trend across the stretch is under 5 ps |
| vctrl settled | the mean vctrl over the stretch is within 5 mV of the window's mean, and its drift across the window is under 5 mV |
| Held | every per-cycle mean TIE in the window is within 10 ps of the window's mean |

dj_pp_ps is the largest peak-to-peak TIE of any of the eight edge streams (the
rising and falling edges of clk0, clk90, clk180 and clk270) against the
reference grid of Tref/8, with each stream's mean removed. spur_dbc is the
reference spur from the fref component of the same TIE sequences (narrow-band
phase modulation), the worst stream. power_mw is the mean power of the vdd
source over the window. The run prints its CPU time as cpu_s.

## 5 Documents

| Document | Contents |
|---|---|
| doc/design_review.rst | the design review: failing cases, fixes and the runs that cover them |
| doc/datasheet.rst | ports, block figures at every corner and the loop run |
| doc/notes/ | one note per block: design failures met, with cause and fix |
| doc/attempts/ | each recorded attempt at a missed limit: the change, the figure and the run |
| doc/plots/ | band table and loop window, written by doc/plots.py from the runs in build/ |
| signoff/pending | every row, bench, cell and fault not yet met or built, with its reason |
