.. ----------------------------------------------------------------------------
.. design_review.rst  design review findings and their cover
.. ----------------------------------------------------------------------------

=====================
raiclk design review
=====================

1 First review of the plan
==========================

The plan was reviewed by reading it against the requirements, with concrete
cases worked through step by step and small phase-domain models, before any
circuit existed. Each finding below has a failing case, a severity, the fix
that the plan and the circuits carry, and the run or test that covers it. A
run that is not built yet is listed in signoff/pending.

.. list-table:: First review
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The FTL has finite DC gain, so a band-search residual of 2.4% needs
       304 ps of static phase error (tt, 120 MHz/V), which gives 58 ps of DJ
       and -26.7 dBc with injection on.
     - Critical
     - vref_dac sets the amplifier's DC reference and wincomp gives ctrl_up
       (vctrl above vref), so the logic can centre vref on vctrl. The loop run
       picks the vref code nearest the equilibrium vctrl, as centring would.
     - Loop run (vref code and residual printed). Logic bench (``make
       cosim``, on the model fitted to the schematic): the start cases end
       with vctrl 0.54 to 0.71 vref steps from vref at 100 MHz, after a
       coarse centring every 8 cycles and a fine one on a ctrl_up held for
       64 cycles. Offset bench rows spur_mismatch and jitter_mismatch are
       pending.
   * - R2
     - With the filter capacitor at 0 V the band search counts at a vctrl far
       below the window, so each bit is decided at another voltage.
     - Critical
     - ftl_hold closes switches in loopfilt that short R1 and R2, so the
       amplifier, forced to vref, precharges vctrl and the capacitor node.
     - Precharge bench of loopamp and loopfilt (``make bench BLOCK=precharge``,
       schematic): 0.226 us at tt and 0.232 us at ss from 0 V, against the
       0.64 us BIAS state. The cold start of the model bench with the logic
       in cocotb, from 0 V on the capacitor: 16.6 us worst at tt, ss and ff
       (four seeds, each corner's own fit), row cold_start.
   * - R3
     - A binary search compared with 256 stops a whole top step from the
       target, beyond pull-in, and TRACK cannot fail.
     - Critical
     - Six-bit bank with a neighbour count, TRACK timeout to FAIL with
       track_fail.
     - Circuit: six-bit band_bank. Logic bench cases (``make cosim``):
       start cases check the nearer code against the band model; residual
       (K_VCO at 5%, 1.5% error) ends in track_fail after 1,504 TRACK
       cycles; references of 30 and 180 MHz end in search_fail; a slip
       before the first lock sets lost, so no sequence waits without a
       status. Row cold_start from the search's own residual.
   * - R4
     - A capacitance ratio of 2.2 cannot cover 500 to 800 MHz at both ss and
       ff once resistor and capacitor corners spread RC by 1.6.
     - Critical
     - Six-bit MIM bank with a ratio near 2.9.
     - Ring bench rows range_low, range_high and band_overlap (signoff, every
       corner).
   * - R5
     - The multiplier null follows pdref's duty while the pulse fires on the
       rising edge, so 1% of duty error is 50 ps of null error at 100 MHz.
     - Major
     - pdref makes its own falling edge from its rising edge through a delay
       servoed to 50% duty (see S2), so the reference's duty never reaches the
       detector.
     - refbuf bench (``make bench BLOCK=refbuf``, schematic): refbuf and pdref
       driven with 45% and 55% squares with 200 ps edges and a 0.4 V sine at
       62.5 and 100 MHz give pdref duty of 50.02 to 50.06% at tt (49.99 to
       50.08% over tt, ss and ff).
   * - R6
     - A Gilbert gain that goes as 1/(mu R) spreads K_DC past the bandwidth
       and pull-in rows at ss and ff.
     - Major
     - The Gilbert tail is a ladder voltage across res_high_po of the load's
       width (ntail from the bias cell).
     - Gilbert bench (``make bench BLOCK=gilbert``, schematic): K_PD 0.301,
       0.296 and 0.305 V/rad at tt, ss and ff. Model rows noise_bandwidth
       and pull_in are pending.
   * - R7
     - Settling, window, step and ripple in one transistor run need 2.2
       million steps, hours a corner.
     - Major
     - The loop run starts from presets found in short coarse runs and keeps
       200 steps a cycle for the 0.8 us window only.
     - Loop run CPU time, printed as loop.cpu_s.
   * - R8
     - Only clk0 carries the divider, which delays it by about 8 ps against
       the other phases.
     - Major
     - A tspc_div2 dummy clock input on clk90, clk180 and clk270.
     - Circuit: raiclk_core. Quadrature rows are pending.
   * - R9
     - A jitter window opened before the slow mode settles reads low.
     - Minor
     - The lock criterion requires phase error and vctrl to have settled
       before the window opens.
     - Lock criterion of the loop run and its tests (tests/test_measure.py).
   * - R10
     - Outputs taken from the injected stage sit at the buffer's trip point
       for the pulse, so their edge moves with buffer offset.
     - Major
     - Outputs from stages 2 and 4, dummies on stages 1 and 3, divider from
       clk0 (stage 2).
     - Loop run DJ on every edge of all four outputs.
   * - R11
     - The divider sees the ring one stage after the injected stage, a fixed
       phase of T0/8 that a fixed-delay replica cannot follow.
     - Major
     - Gilbert null offset of 1/16 of full scale by a current ratio.
     - Gilbert bench (``make bench BLOCK=gilbert``, schematic): null at 96.25
       degrees at tt. Offset bench at 62.5 and 100 MHz is pending.

2 Second review of the plan
===========================

A second reading of the plan and the requirements gave six more cases. Each
was checked against the circuits as built, and the status below says whether
the case held.

.. list-table:: Second review
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A 64-cycle count reads 129 for a ring 1% fast, so lock can rise while
       the ring keeps slipping under injection, and loss of lock goes
       unreported below 1%.
     - Major
     - Rule for the logic: sample div8 on every reference edge, require no
       change through the count windows before INJECT and before lock, and
       clear lock on any later change.
     - Not built: the logic and its bench are pending, with this rule.
   * - S2
     - A self-bias servo on refbuf cannot correct a 55% square with 200 ps
       edges; at least 300 ps of duty error is left, 37 ps of DJ.
     - Major
     - pdref's falling edge is made from its rising edge by a ramp delay
       servoed to 50% duty, instead of servoing refbuf.
     - refbuf bench with fast-edged 45% and 55% squares.
   * - S3
     - The filter settles in about 2.8 us with injection on, so a 0.8 us run
       from an imperfect preset measures a jitter that the settled circuit
       does not have.
     - Major
     - The loop run finds its preset in short runs until the mean current
       into the filter capacitor is near zero with vref at the nearest code,
       and reads not locked otherwise.
     - Loop run (settle_residual_mv and the lock criterion).
   * - S4
     - The offset bench's jitter holds only the static part to the full
       limit, and leaves out the comparator offset and the DAC step.
     - Major
     - Rule for the offset bench: each sample's dt holds the wincomp offset
       and the DAC step, and the pulse disturbance, ripple and supply
       coupling are added before comparing with the limits.
     - Not built: the offset bench is pending, with this rule.
   * - S5
     - A band chosen at one temperature may not hold lock at another, and the
       sequencer never restarts.
     - Major
     - Rule for the ring bench: pick the band at each temperature and supply
       extreme and require 8 fref inside the control window at the others.
     - Not built: the drift row is pending, with this rule.
   * - S6
     - When the reference stops, the logic clocked from it freezes with lock
       high.
     - Major
     - Rule for the logic: a watchdog clocked by div4 clears lock and sets
       st_fail when refclk has had no edge for several reference periods.
     - Not built: the logic and its stopped-reference case are pending.

3 Review of the first closed loop
=================================

The first transistor loop did not lock, and its netlists, benches and
waveforms were read again, with short runs of its own cells at tt, ss and ff.
The findings and the runs that now cover them are listed in the following
table. Every figure comes from the schematic.

.. list-table:: Review of the first closed loop
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - The ring bench read each point 0.3 to 4 ns after a start or code
       step, while the stage's local bias recovered with 25 to 40 ns, so
       every band figure and preset was 1 to 2% off.
     - Critical
     - nbias from eight unit diodes, a 1 kohm local bias resistor without
       MIM (2.0 to 2.5 ns), and every point read after five time constants
       in two windows that must agree within 0.05%.
     - Ring bench (settle_tau_ns 2.19, 2.52, 1.98 ns and drift_max_pct 0.011,
       0.007, 0.011 at tt, ss, ff) and the drift tests of the ring tuning code.
   * - R13
     - The ring ran 0.3% slower at a 25 ps step than at 3.125 ps, more than
       the injection held on its fast side.
     - Critical
     - One maximum step, 6.25 ps, for the tuning point, the phase response,
       the model fit and the loop deck.
     - Ring and prc benches print step_ps; the loop deck runs at the same step.
   * - R14
     - One pulse advanced the ring by up to 58 ps but retarded it by 14 ps,
       so the fast-side hold range was 0.13%.
     - Critical
     - Low-threshold injection switch (W=2.5) and a pulse of about 250 ps at
       tt, whose drive near the crossing adds retard.
     - prc bench at 800 MHz: hold 0.40% slow, 0.79% fast, beta 0.46 (tt),
       0.45 and 0.50%, beta 0.42 (ss), and with the same sizes 0.42 and
       1.10%, beta 0.35 (ff, model bench's phase response). Every corner
       runs in signoff.
   * - R15
     - The short has two lock points per ring period, and the lock criterion
       did not see a half-period slip.
     - Major
     - The lock criterion counts a move of the mean TIE to the other lock
       point as a slip, and the model and the phase-response map hold the
       half-period response.
     - Measurement tests of a synthetic half-period slip (both signs, in the
       stretch and in the window) and of a slow walk, which read locked 0;
       tests of two lock points per ring period in the phase map and the model.
   * - R16
     - pdref's weak inverter and MIM drifted +173 ps at ss and -86 ps at ff
       from the path that it stands for.
     - Critical
     - pdref is built from copies of the pulse generator, the switch gate,
       an output buffer, divider stages and the divider's output cells, with
       the pad gate capacitor as the only trim.
     - pdref bench: dt +21.3 ps at 62.5 MHz and +21.4 ps at 100 MHz at tt,
       of which about 29 ps is the pad load trim that puts the FTL null near
       the injection's stable zero; every corner runs in signoff.
   * - R17
     - The injection kick reached vctrl as a 3 to 9 mV spike, because vctrl
       had only about 0.1 pF of its own above the filter zero.
     - Major
     - C3 of 0.4 pF MIM on vctrl, a pole of about 14 MHz with R2 and the
       gates on vctrl.
     - Precharge bench (0.374 to 0.424 us from 0 V, 0.485 to 0.492 us from
       vdd, against 0.64 us) and the loop run's vctrl_kick_mv (4.0 mV at tt,
       the largest excursion from the cycle mean).
   * - R18
     - The ring follows its supply at about 230 MHz/V, and the DJ budget had
       no term for it.
     - Major
     - The ring bench prints the supply gain at the 800 MHz point.
     - Ring bench kvdd_mhz_v: 1.6, 124, -57 MHz/V at tt, ss, ff. The ss
       figure is above the plan's 100 MHz/V and is listed as pending.
   * - R19
     - The loop amplifier's feedback arm pulled vref towards its input common
       mode, so vref spanned 0.68 to 1.28 V.
     - Major
     - The DAC's range and source resistance are set with the amplifier,
       comparator and ladder as its load.
     - vref_dac bench: both ends within 3.5 mV of v_lo and v_hi at tt, ss, ff
       and at both crossings, steps of 10.4 to 11.9 mV.
   * - R20
     - The divider was tested only from 400 MHz.
     - Major
     - The div8 bench sweeps 100 MHz to 3 GHz.
     - div8 bench: divides from 100 to 3000 MHz at tt, ss and ff.
   * - R21
     - The loop bench moved vctrl and the filter node between its links.
     - Major
     - The fitted model gives the preset, a ten-cycle run corrects it, and
       the measured deck runs once at one step with nothing changed.
     - Loop run at tt: locked 1 from one run of 36 reference cycles at
       6.25 ps, start_error_pct 0.003, cpu_s 1687.
   * - R22
     - The leaf schematics were written by scripts.
     - Minor
     - The generators were removed. The .sch files are the only source.
     - cells/ holds the schematics alone.
   * - R23
     - A preset error of 8 mV on vctrl adds 5 ps of sawtooth to a short window.
     - Critical
     - The ten-cycle check reads the free-running error from the correction
       per pulse, the model is corrected by it, and a measured run whose
       first cycles stray more than 0.05% from the corrected equilibrium
       reads locked 0.
     - Loop run at tt, ss and ff in CI (check_eps_pct -0.06, -0.33, -0.06,
       start_error_pct 0.003, 0.015, 0.019) and the tests of the
       free-running error and pulse phase measurements.
   * - R24
     - One fine step everywhere breaks the run budgets.
     - Critical
     - Band table at 50 steps a cycle, only the loop's points at 6.25 ps, a
       window of 20 reference cycles.
     - CPU time of every bench, printed as cpu_s. Alone on the machine at
       tt the loop bench took 2720 s (the fit 1343 s, the measured run
       744 s) and the ring bench 990 s, in 39.5 and 7.2 minutes with the
       fit's two paths and the band table's four chunks in threads. The fit
       and the loop run are over their budgets and stand in signoff/pending.
       The CI time is in the README.
   * - R25
     - A count cannot see the 16 lock points.
     - Major
     - The logic samples a lock-point code on every reference edge.
     - Logic bench cases slip (lock low 2 cycles after a half-period slip
       in LOCKED, lost set) and beat (FTL gain 0 and 0.3% error: the code
       never holds 64 cycles, inj_en never rises), at tt, ss and ff on the
       model. The taps are div2 from the clk180 divide-by-2 dummy and pol3
       from the stage-3 dummy buffer, so the divider carries no tap load.
   * - R26
     - The DJ budget had no supply term, and centring in LOCKED dithers.
     - Major
     - Supply gain held to 100 MHz/V. Centring in LOCKED after 256 cycles of
       one sign.
     - Ring bench kvdd_mhz_v (ss above the target, pending). A regulated
       ring supply met the target on the ring bench but not with the real
       bias cell, and was taken out again (doc/attempts, ring_supply 1).
       Logic bench case steady: no centring step in 10,000 cycles of lock at
       tt, ss and ff, because a held sign back across the step that found
       the balance takes no step; case drift: centring follows the ring two
       codes each way.
   * - R27
     - The hold range and beta were set at 800 MHz only.
     - Major
     - The phase response is measured at the 800 MHz point and at the band
       used for 500 MHz.
     - prc bench at the band used for 500 MHz, every corner in signoff. The
       ten-cycle check at 62.5 MHz (then in the loop run of the CI run,
       schematic, now the lock500 bench, ``make lock500``, outside CI) kept
       div8 in step at tt, ss and ff, and its correction had the right sign
       at every corner. The check reads 0.06 to 0.27% below
       the ring-corrected preset for a cause not isolated (pending).

4 Review of the corners, logic and layout landings
==================================================

The landed netlists, drawing, logic and benches were read again, the drawn
ring was run with added and removed capacitance, the logic was synthesised
and placed, and one loop deck was carried on from its preset to 2.5 us. The
findings, and the runs and tests that now cover them, are listed in the
following table. Findings whose repair belongs to the drawn ring's resizing,
the centring or the measured alignment are marked as not built yet, and
their rows stand in signoff/pending.

.. list-table:: Review of the corners, logic and layout landings
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R28
     - Drawn, every ring node carries 127 fF where the schematic assumed
       74 fF, so the top band reaches 703 MHz at tt.
     - Critical
     - The schematic carries the drawn load, the bank is cut to the needed
       ratio, and the stage is widened.
     - Not built yet. ring.toml's drawn_range_high (pending with 701, 635
       and 746 MHz at tt, ss and ff on the extraction).
   * - R29
     - CI took 100 of its 120 minutes, with the fit at 1343 to 1620 s a
       corner and the step bench repeating the loop's lock-in.
     - Critical
     - The fit measures the phase response in two six-pulse runs placed
       about the response's peak, zero and trough from a coarse preview,
       searches the band from its ends and a few codes about a guess, and
       settles pdref for 2.2 us. The reference step rides at the end of the
       loop deck, so the step bench is gone, and band_bank_bits moves to a
       short block bench. The ring bench already read its band table at 50
       steps a cycle and only the 800 MHz point at the loop's step.
     - The cpu_s that every bench prints and the CI time by stage in the
       README. The fit took 281, 262 and 334 s at tt, ss and ff; model_fit_cpu
       stays in signoff/pending while ff is above 300 s.
   * - R30
     - The loop window of 46 reference cycles is a tenth of the tracking
       loop's slow mode, so a preset off the transistors' equilibrium only
       shows as a drift that no row judged.
     - Major
     - Ten-cycle checks read the drift of the filter capacitor's node,
       which carries the slow mode alone, and move the presets of vctrl and
       the node by that drift times the model's slow-mode time constant
       until the DJ change still to come is within 3 ps. The measured run
       reads the same from its window and reads locked 0 above 3 ps.
     - dj_settle_ps, node_drift_mv_us and slow_tau_us of the loop bench
       at every corner (0.85, 0.98 and 0.56 ps after 4, 3 and 4 checks),
       and the tests of model/settling.py. The
       long run (``make loop-long``) is built but not yet recorded.
   * - R31
     - The logic sampled div2, div4, div8 and pol3 on refclk after its clock
       tree, which drifts across the pol3 edges with the reference rate and
       the corner.
     - Major
     - See R37.
     - lockcode_margin_ps of the loop bench, a row of the project's
       configuration (150 ps or more).
   * - R32
     - Free-running in the core, the ring reads -1.35, -2.02 and +0.91% from
       the ring bench's figure.
     - Major
     - The ring bench holds the ring with its loads in the core.
     - Not built yet (ring_in_core in signoff/pending).
   * - R33
     - The DJ rests on a replica width tuned at tt and on amplifier and
       ctrl_up offsets of 6.4 and 23.7 mV against 2 mV.
     - Major
     - A detector of the injection's own correction drives the centring.
     - The ctrl_up offset is chopped to 0.021 mV (3 sigma, 20 samples,
       wincomp bench at tt). The alignment detector is in the core, and the
       logic centres the lock on it. The loop bench reads the first edge at
       -2.3, +1.2 and -1.5 ps and a DJ of 3.4, 4.6 and 3.9 ps at tt, ss and
       ff (make loop, schematic, on the tree of commit d52a1c9 before its
       rounding of the mean was settled). The amplifier's own offset stays
       above 2 mV (offset_pd_amp in signoff/pending).
   * - R34
     - No co-simulation case kept a ring slipping under injection with
       counts of 127 to 129, stopped div4 after SEARCH, or checked the logic
       after refclk returned.
     - Minor
     - Four cases in the logic bench. lock and st_fail are also held low by
       the synchronised refclk-lost flag, so the lock pin cannot pulse when
       refclk returns.
     - Logic bench cases slip_on_target, div4_stop_track,
       div4_stop_inject, div4_stop_locked, slip_before_lock and ref_stop at
       tt, ss and ff on the model (53 cases, no failure).
   * - R35
     - An empty PDK_ROOT built broken netlists that make then held as up to
       date, a failed bench deleted the last good run, a run waited for a
       slot silently, and make bench ran the ring bench with no BLOCK.
     - Major
     - make stops on a missing kit, the netlist rule fails on a missing
       symbol, a bench replaces its last good folder only when it passes, a
       waiting run names the holders of the slots, BLOCK and CORNER are
       checked against the good names, and make datasheet writes its tables
       from named run folders.
     - pytest cases of tests/test_setup.py, with the made-up kit name nokit.
   * - R36
     - The resized ring still cannot be acquired at 800 MHz at ss, because
       the search decides at vref mid.
     - Critical
     - The drawn top band at 850 MHz or more at ss at v_hi.
     - Not built yet (ring.toml's drawn_range_high).
   * - R37
     - refclk after about 1 ns of clock tree cannot sample the lock-point
       code with margin across corners and both reference rates.
     - Major
     - Four sky130_fd_sc_hd__dfxtp_1 in the core capture div8, div4, div2
       and pol3 near the pulse centre, clocked through a clock buffer by a
       second pulse generator that is always enabled and loaded like the
       switch gate, so the code also comes in TRACK. The captured code
       crosses into refclk through the logic's two-flop synchroniser.
     - lockcode_margin_ps of the loop bench at 100 MHz (217, 176 and 241 ps at
       tt, ss and ff, row lockcode_margin of the project's configuration)
       and of the lock500 bench at 62.5 MHz (387, 225 and 398 ps, outside
       CI), with setup and hold from the kit's Liberty (ss from the slower
       1.60 V view). The logic bench runs every case with the captured code
       and the synchroniser's latency.
   * - R38
     - A detector of the injection's correction reads nothing before
       injection.
     - Major
     - Chopped ctrl_up before injection, the detector in LOCKED (R45).
     - The chopped ctrl_up is built (R45). The logic bench's cases
       capture_up_high and capture_up_low start with 31.2 mV of ctrl_up
       offset in each chop phase and 2 mV left after combining: the
       free-running error at injection is -0.016 to 0.012% at tt, ss and
       ff, within the fast hold range of 0.50% and more, and lock holds.
       The detector in LOCKED is not built yet.
   * - R39
     - A start error of 0.05% passed, but 84% of it remained after the
       window.
     - Major
     - A settling check confirms the corrected preset within 0.02% before
       the measured run, whose first cycles must also lie within 0.05%; the
       settling run on the settling core is now the measured run.
     - start_error_pct and start_confirmed of the loop bench: the settling
       runs start 0.0063, 0.0044 and 0.0080% from their plans at tt, ss and
       ff, every preset confirmed, in 696, 690 and 591 s of CPU
       (settling_run_cpu_s, CI run of commit 80af854, schematic).
   * - R40
     - The specification needs one circuit fault on a row of the model.
     - Major
     - loopfilt_swap stays on noise_bandwidth. band_bank_bits moves to
       bank_monotonic of the band bank bench, a short block bench of the
       project's configuration.
     - The faults check of raiclk.toml: loopfilt_swap is caught by
       noise_bandwidth and band_bank_bits by bank_monotonic (in the CI
       run of commit 359cf1d, noise_bandwidth read 23.3 to 31.6 MHz
       under loopfilt_swap, bank_monotonic -100.9 to -59.0 fF under
       band_bank_bits and logic_bench 13 failures under search_farther).
   * - R47
     - The loop deck at tt carried on to 2.5 us read DJ 15.1 to 19.5 ps with
       vctrl still rising on a 4.4 us time constant, about 27 ps settled.
     - Critical
     - As R30, with the review's long run at tt as a test case of the
       settling figures. The deterministic_jitter and spur rows are read
       only from a run that starts settled.
     - The test of model/settling.py on the review's long run at tt, and
       the loop bench's settled figures: DJ 29.7, 8.5 and 17.2 ps and
       spur -31.4, -42.7 and -36.3 dBc at
       tt, ss and ff. Where they miss, the rows stand in signoff/pending
       with these figures.

5 Review of the measured alignment
==================================

The centring and the quadrature were read edge by edge in the CI loop runs,
and one transient of the landed ring at tt was probed at the switch. The
findings and the runs and tests that cover them are listed in the following
table. Findings whose repair belongs to the detector of the injection's own
correction are marked as not built yet.

.. list-table:: Review of the measured alignment
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R41
     - The spacing across the pulse carries the whole correction of each
       pulse, +4.23, -6.99 and -3.37 degrees at tt, ss and ff.
     - Critical
     - The centring steers on a detector of the injection's correction. The
       loop bench prints the correction per pulse and the four spacings.
     - The loop bench prints correction_ps, first_edge_ps and
       quad_edge_err_deg, held by the rows correction (6 ps), first_edge
       (4 ps) and quad_edge (3 degrees) of the project's configuration. With
       the detector in the core and the code that the matched model's
       centring reaches they read 1.2, 4.1 and 1.6 ps, -2.3, +1.2 and -1.5 ps
       and 0.28, 1.00 and 0.27 degrees at tt, ss and ff (make loop,
       schematic, on the tree of commit d52a1c9 before its rounding of the
       mean was settled; the CI run of that commit reruns them). The
       quadrature bench over mismatch samples is not built yet.
   * - R42
     - A zero net correction still moves the first stage-2 edge by about
       8.7 ps at tt.
     - Major
     - The detector nulls the first-edge shift.
     - The detector cell (cells/aligndet.sch, a spacing comparator of clk270
       to clk0 across the pulse against an undisturbed period) nulls the
       first edge at -2.57, -3.29 and -2.32 ps at tt, ss and ff, with
       0.89 ps of chopped offset over 20 samples at tt (aligndet bench,
       schematic). In the core the loop bench reads the first edge at -2.3,
       +1.2 and -1.5 ps against correction per pulse of 1.2, 4.1 and 1.6 ps
       (loop runs as for R41). The logic bench holds the first edge within
       1.7 ps of the model's null with 10 mV of amplifier offset, pdref
       30 ps off or 5 ps of detector offset in one chop state at every
       corner (model).
   * - R43
     - One centring step is 6 to 13 ps of correction.
     - Major
     - Two fine bits extend the DAC's ladder below code0, a quarter of a
       step each.
     - The vref_dac bench: fine step 2.78, 2.64 and 2.91 mV mean and half a
       step 1.36, 1.20 and 1.64 ps of correction at tt, ss and ff against
       4 ps (schematic, through the fitted loop), monotonic over 256 codes.
   * - R44
     - The centring decides every 256 cycles inside the FTL's 3.5 to 4 us
       slow mode and overshoots.
     - Major
     - In LOCKED the centring decides once every 2,048 cycles on the sign
       of the last 256, read with the comparator's inputs direct and
       swapped, and steps only where both agree.
     - Logic bench cases steady (no step in 10,000 cycles once the
       centring has settled, 40 to 61 us after the lock flag) and
       centre_once (a shift of 2.6 fine steps each way ends at the model's
       settled turn with no step beyond it) at tt, ss and ff on the plant
       files written with the new fit, which the old centring failed.
   * - R45
     - A sampler before injection lags each step by the FTL's settling, and
       ctrl_up's offset is 23.7 mV.
     - Major
     - ctrl_up stays the centring's sign in TRACK, chopped: its inputs are
       swapped for a second walk, and vref goes to the mean of the two
       turns.
     - The wincomp bench: 0.021 mV (3 sigma) left over 20 samples at tt,
       below 0.001 mV nominal at ss and ff (offset_ctrl_up leaves
       signoff/pending). The logic bench's capture cases (R38) and the cold
       start within 2,000 cycles at 100 MHz in every case (15.5 to 17.4 us
       in start_100mhz).
   * - R46
     - Pulse gating cancels the detector's offset only when it compares
       linearly.
     - Minor
     - One auto-zeroed sampler compares a normal and a gated cycle.
     - A first detector of this kind was built and run on the ring (doc/attempts,
       null_alignment 1): its sampling instant, the always-enabled pulse
       copy's falling edge, did not follow the first crossing over corners,
       so it had no null at ff. The detector that replaced it compares two
       time intervals in the same period of every reference cycle, one
       across the pulse and one undisturbed, so it needs no gated cycle and
       makes no sub-reference spur, and its two capacitors swap roles with
       chop so that its own offset cancels (aligndet bench: 0.89 ps, 3
       sigma, 20 samples at tt). The logic walks to each chop state's turn
       and keeps the code above their mean (logic bench cases
       detector_offset_high and detector_offset_low, model).


6 Review of the centring and alignment landings
===============================================

The alignment detector in the core, the logic's centring in lock, the loop
bench's preset and settling, the model's detector, the logic bench's inputs,
the tests and the documents were read against each other, and a clean clone
went through CI. The findings and the runs and tests that cover them are
listed in the following table. A figure named below is printed by the run
named, and its value at each corner is in the record of the last CI run
(datasheet, section 4).

.. list-table:: Review of the centring and alignment landings
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R48
     - The loop bench took its vref code from the model, whose detector null
       was a table of the detector bench's figures, so a detector with a
       moved null, a reversed output or a stuck output passed the loop rows.
     - Critical
     - The model's detector nulls at zero spacing shift, and no bench figure
       is typed into code. The loop bench places the code from the core's
       own readings: the settling checks read the held capacitor difference
       in both chop states, and the code moves once to the code nearest the
       mean of the two states' turns.
     - Loop bench at tt, ss and ff: vref_code_placed, align_move_codes and
       align_turned (row align_turned), the residual at the placed code read
       over the window (align_residual_ps). The reversed output is the
       planted fault aligndet_reversed on the detector's short bench.
   * - R49
     - The logic bench ran on plant files committed from an older tree, so
       no change of a cell reached the logic rows.
     - Major
     - The plant-dependent cases run in the model bench on its own fit at
       each corner, and the no-corner logic bench runs on plants built from
       the plan's design values and spreads, stated in the bench. The plant
       files are gone.
     - Model bench: logic_failures at every corner (row logic_on_fit) and
       cold_start_us. Logic bench: failures on the design plants.
   * - R50
     - A stuck or blind detector walked vref to a rail with the lock flag
       high.
     - Major
     - The walk in lock is bounded around TRACK's code, and a round without
       a turn restores TRACK's code and sets align_fail (register ALIGN).
     - Model bench cases detector_stuck_high and detector_stuck_low at tt,
       ss and ff.
   * - R51
     - The comparator's single-state offset was 22 to 26 ps (3 sigma), so
       each round walked far from the null.
     - Major
     - The comparator is resized for a smaller offset, and the detector's
       short bench holds the single-state offset.
     - Detector short bench (aligndet_cell): single-state and chopped offset
       over 20 samples at tt, with rows of the project's own.
   * - R52
     - The detector was run at one band, one lock polarity and three
       corners, and several devices carried no reason for their size.
     - Minor
     - A reason beside every device; the full detector bench at the 500 MHz
       band and at slow_cold; the loop bench asserts the lock point.
     - Detector notes (Alignment detector design notes) for the runs outside
       CI; loop bench lock_polarity_ok (row lock_polarity).
   * - R53
     - The README, the datasheet, the notes and the pending list gave
       different figures for the same rows, and rows left the pending list
       on runs of an uncommitted tree.
     - Major
     - One committed record of each CI run's figures (doc/record), from
       which ``make datasheet`` writes every results table of the datasheet
       and the README. Notes name the commit of each run table.
     - tests/test_datasheet.py regenerates both from the record and
       compares.
   * - R54
     - A run that ngspice stopped early with exit 0 was measured as whole.
     - Major
     - The runner reads each transient's stop time from the deck and fails
       a run or raw file that ends below 0.999 of it, whatever the exit code.
     - tests/test_ngspice_stop.py, with a stand-in ngspice that exits 0
       part-way.
   * - R55
     - CI did not lint the logic.
     - Minor
     - ``make test`` runs ``make lint``, and .ci/run checks for verilator.
     - CI.
   * - R56
     - Walking the code on transistors took more CPU than CI has, 54 to 67
       minutes a corner.
     - Critical
     - The detector is proven inside runs the bench makes anyway: chop
       alternates every cycle, and the pull-in of the transistor cycles
       sweeps the correction through the null. At most two settling checks
       a code, on the settling core, replace four to six, with the
       zero-drift preset solved from the last two drifts.
     - Loop bench cpu_s at every corner (README, section 3): 4355, 4158 and
       5582 s at tt, ss and ff, against 2700 s (loop_cpu_time, pending), and
       align_swept 1 at every corner (CI run of commit 80af854, schematic).
   * - R57
     - A turn rule other than the logic's let a dead detector pass, and at
       tt the loop sat where the window could miss the pulse.
     - Major
     - The bench reads each chop state on its own, a tie never counts as a
       turn, and the raw output must invert with chop on each side of the
       null. The lock point is asserted on every reading of the transistor
       runs started from settled presets.
     - Loop bench align_raw_inverts, align_swept, align_tie and
       lock_polarity_ok; model bench cases detector_stuck_high and
       detector_stuck_low.
   * - R58
     - The bench's own tolerances were one fine step wide, so a turn between
       adjacent codes lay within the preset's residual.
     - Major
     - The detector is read linearly in the same run: each reading's held
       difference against the spacing shift measured across the same pulse.
     - Loop bench align_gain_mv_ps, align_null_direct_ps and
       align_null_swapped_ps (rows align_null_direct and align_null_swapped)
       and align_sign_agree_pct (row align_sign).
   * - R59
     - No single bound passed a large offset and kept lock with a stuck
       detector.
     - Major
     - A tie walks at most the single-state span, and the walk goes further
       only where both chop states agree. A 25 ps single-state offset ends in
       align_fail with TRACK's code restored.
     - Model bench cases offset_6ps_high, offset_6ps_low, offset_25ps_high
       and offset_25ps_low at tt, ss and ff.
   * - R60
     - 20 mV of 10 MHz ripple walks the ring about 31 ps a cycle at ss.
     - Major
     - The ripple rides after the step in the same deck, 20 reference cycles
       of 20 mV at 10 MHz on vdd.
     - Loop bench ripple_dj_pp_ps (stretch row ripple_jitter), read on the
       settling run's fitted ring, which leaves out the core's supply path;
       the whole loop on transistors slips three cycles (CI run of commit
       bef6689). The supply gain that the row needs is in signoff/pending
       (ring_supply).
   * - R61
     - The ring bench's fixed 80 uA hid the bias cell's 6.5 to 15.4 uA, so
       the range failed at ss, -40 C and ff, 125 C.
     - Critical
     - Ring tails on nring, which falls with temperature, and bank units of
       1.15 um.
     - Rows range_high_bias, range_low_bias.
