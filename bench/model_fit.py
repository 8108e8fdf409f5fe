# ------------------------------------------------------------------------------
# model_fit.py  fitted edge-by-edge loop model at one corner
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import edge_model, fit, loopcheck, measure, params, rawfile, stepcheck  # noqa: E402
from model.ngspice import SimulationError, environment  # noqa: E402

RESIDUAL   = 0.019
PHASE_STEP = 50e-12

# The reference moves 60 ps earlier. The step stands well above the sawtooth
# (15 to 23 ps), and a step earlier lowers the retard asked of the pulse, which
# keeps the pulse inside its hold range where the ring runs fast.
STEP        = -60e-12
STEP_BEFORE = 12
BASELINE    = 6
STEP_AFTER  = 32


def figures(result):
    loop = result["loop"]
    prediction = loop.predict()
    zero, beta = loop.zero
    slow, fast = loop.injection.hold_pct(loop.ratio)

    captures = [loop.capture(sign * RESIDUAL) for sign in (1, -1)]
    tracked = [capture["track_cycles"] for capture in captures]
    slips = sum(capture["lock_point"] != 0 or not capture["settled"] for capture in captures)

    errors = loop.phase_step(PHASE_STEP, prediction=prediction) * loop.t0
    settle = edge_model.settling_time(errors, loop.tref)

    # block fit
    rows = {
        "k_pd_v_rad":        loop.detector.slope,
        "null_deg":          np.degrees(loop.detector.null),
        "k_amp":             loop.amplifier.gain_at(loop.ring.vctrl),
        "amp_offset_mv":     loop.amplifier.offset_at(prediction["vref"]) * 1e3,
        "kvco_mhz_v":        loop.ring.kvco / 1e6,
        "kvdd_mhz_v":        loop.ring.kvdd / 1e6,
        "r1_kohm":           loop.loop_filter.r1 / 1e3,
        "r2_kohm":           loop.loop_filter.r2 / 1e3,
        "c_pf":              loop.loop_filter.c * 1e12,
        "c3_pf":             loop.loop_filter.c3 * 1e12,
        "filter_fit_error":  result["filter_residual"],
        "pdref_duty_error_pct": result["gilbert"]["duty_error"] * 100,
        "dt_ps":             loop.dt * 1e12,
        "hold_slow_pct":     slow,
        "hold_fast_pct":     fast,
        "beta":              beta,
        "zero_t0":           zero,
        "null_t0":           loop.psi_null % 1.0,
    }
    rows |= {f"prc_{name}": value for name, value in result["hold"].items()
             if isinstance(value, (int, float))}

    # closed-form loop
    rows |= {
        "a":                 loop.a,
        "kdc":               loop.kdc,
        "bl_mhz":            loop.bl_mhz,
        "pull_in_pct":       loop.pull_in_pct,
    }

    # equilibrium
    rows |= {
        "band":              prediction["band"],
        "vref_code":         prediction["code"],
        "track_code":        prediction["track_code"],
        "vref_v":            prediction["vref"],
        "vctrl_v":           prediction["vctrl"],
        "node_v":            prediction["node"],
        "ring_phase_t0":     prediction["phase"],
        "lock_point":        prediction["lock_point"],
        "divider_state":     prediction["divider"],
        "error_pct":         prediction["error"] * 100,
        "dj_pp_ps":          prediction["dj"] * 1e12,
        "spur_dbc":          prediction["spur"],
    }

    # capture and phase step
    rows |= {
        "capture_track_us":  (max(tracked) if None not in tracked else np.nan) / loop.fref * 1e6,
        "capture_slips":     slips,
        "step_settle_us":    settle * 1e6,
    }
    return rows


def step_bench(env):
    from bench import loop as loop_bench

    runner = loop_bench.Runner(env)
    fitted, lock, plan = loop_bench.lock_in(env, runner)
    rate = lock.rate
    tref, t0 = rate.tref, rate.t0

    # one deck from the corrected preset, the step in its reference
    start = lock.flip * t0 / 2
    step_time = start + (STEP_BEFORE - 0.5) * tref
    stop = start + (STEP_BEFORE + STEP_AFTER + 1) * tref + t0
    text = loop_bench.deck(env, rate, plan["band"], plan["code"], lock.preset(start, plan),
                           start, stop)
    times, levels = stepcheck.reference_knots(start, tref, stop, step_time, STEP,
                                              loop_bench.SOURCE_VPP, loop_bench.SOURCE_EDGE)
    pulse_line = loop_bench.source(start, rate)
    if text.count(pulse_line) != 1:
        raise SimulationError("the loop deck holds no single reference source to replace")
    text = text.replace(pulse_line, stepcheck.pwl_source("vsource", "source", "0", times, levels))
    folder = runner.run("step", text)

    # transistor response
    plot = rawfile.last(folder / "loop.raw")
    vdd = env["vdd"]
    ring = measure.crossings(plot.time, plot["v(xcore.s2p)"] - plot["v(xcore.s2n)"], 0.0, "rise")
    found = stepcheck.measured(loop_bench.pulse_centres(plot, vdd), ring, plot.time,
                               plot["v(vctrl)"], step_time, STEP, t0, tref,
                               BASELINE, STEP_AFTER)
    first, _, _ = loop_bench.free_error(plot, vdd, loop_bench.START_CYCLES, fitted.loop.injection,
                                   rate)

    # model from the same state
    locked = fitted.prediction["state"]
    psi, vctrl = fitted.loop.step_trace(STEP, STEP_AFTER, prediction=fitted.prediction)
    expected = stepcheck.modelled(psi, vctrl, locked.psi, locked.vctrl, STEP, t0)

    swing = stepcheck.excursion(found.vctrl)
    tail = step_time + (STEP_AFTER - 10) * tref, step_time + STEP_AFTER * tref
    above = loopcheck.average(plot.time, plot["v(amp_out)"] - plot["v(vctrl)"], *tail)
    rows = {
        "step_ps":              STEP * 1e12,
        "cycles":               STEP_AFTER,
        "start_error_pct":      100 * abs(first.mean() - plan["eps"]),
        "pre_step_delay_ps":    found.delay_scatter * 1e12,
        "pre_step_vctrl_mv":    found.vctrl_scatter * 1e3,
        "vctrl_swing_mv":       swing * 1e3,
        "vctrl_swing_model_mv": stepcheck.excursion(expected.vctrl) * 1e3,
        "model_err_pct":        stepcheck.error_pct(found.delay, expected.delay, STEP),
        "vctrl_err_pct":        stepcheck.error_pct(found.vctrl, expected.vctrl, swing),
        "vctrl_drift_uv":       stepcheck.drift(found.vctrl) * 1e6,
        "vctrl_drift_model_uv": stepcheck.drift(expected.vctrl) * 1e6,
        "amp_above_vctrl_mv":   above * 1e3,
        "cpu_s":                runner.cpu,
    }

    table = np.column_stack([np.arange(STEP_AFTER), found.delay * 1e12, expected.delay * 1e12,
                             found.vctrl * 1e3, expected.vctrl * 1e3])
    np.savetxt(runner.folder / "step_response.csv", table, delimiter=",", fmt="%.6g",
               header="cycle,delay_ps,delay_model_ps,vctrl_mv,vctrl_model_mv", comments="")
    for name, value in rows.items():
        print(f"{name} = {value:.6g}")


def main():
    options = sys.argv[1:]
    if options not in ([], ["--step"]):
        raise SystemExit(f"usage: model_fit.py [--step], not {' '.join(options)}")
    env = environment()
    if options:
        step_bench(env)
        return
    result = fit.fit(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_DIR"], env["vdd"])

    # parameters first, so that a later failure still leaves them
    path = Path(env["SIGNOFF_DIR"]) / "loop_params.json"
    params.dump(result["loop"], result["bands"], path,
                f"bench/model_fit.py (model bench), corner {env['SIGNOFF_CORNER']}")

    for name, value in figures(result).items():
        print(f"{name} = {value:.6g}")
    for block, seconds in result["cpu"].items():
        print(f"cpu_{block}_s = {seconds:.1f}")
    print(f"cpu_s = {sum(result['cpu'].values()):.1f}")

    # cold start through the logic
    from sim.run import cold_start
    print(f"cold_start_us = {max(cold_start(path, fref=fit.FREF, seeds=(1, 2, 3, 4))):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, rawfile.RawFileError, ValueError, KeyError, ImportError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
