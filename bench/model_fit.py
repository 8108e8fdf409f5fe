# ------------------------------------------------------------------------------
# model_fit.py  fitted edge-by-edge loop model at one corner
# ------------------------------------------------------------------------------
import math
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import edge_model, fit, params, rawfile  # noqa: E402
from model.ngspice import SimulationError, environment  # noqa: E402

RESIDUAL   = 0.019
PHASE_STEP = 50e-12
AMP_OFFSET = 10e-3      # V, the loop amplifier offset of the logic cases


def figures(result):
    loop = result["loop"]
    prediction = loop.predict()
    zero, beta = loop.zero
    slow, fast = loop.injection.hold_pct(loop.ratio)

    captures = [loop.capture(sign * RESIDUAL) for sign in (1, -1)]
    tracked = [capture["track_cycles"] for capture in captures]
    slips = sum(capture["lock_point"] != 0 or not capture["settled"] for capture in captures)

    errors = loop.phase_step(PHASE_STEP, prediction=prediction) * loop.t0

    # a stuck detector's walk about TRACK's code, with and without the amplifier offset
    reaches = []
    for shift in (0.0, AMP_OFFSET, -AMP_OFFSET):
        shifted = loop.with_amplifier_offset(shift)
        reaches.append(shifted.tie_reach(shifted.centre(len(loop.dac) // 2).code))
    track = loop.equilibrium(prediction["track_code"], inject=True)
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
        "hold_early_ps":     (loop.first_edge_offset - loop.injection.advances.max()) * 1e12,
        "hold_late_ps":      (loop.first_edge_offset - loop.injection.advances.min()) * 1e12,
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
        "track_first_edge_ps": loop.first_edge(track.psi) * 1e12,
        "first_edge_ps":     loop.first_edge(prediction["psi"]) * 1e12,
        "stuck_early_ps":    min(early for early, _ in reaches) * 1e12,
        "stuck_late_ps":     max(late for _, late in reaches) * 1e12,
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


def main():
    if sys.argv[1:]:
        raise SystemExit(f"usage: model_fit.py, not {' '.join(sys.argv[1:])}")
    env = environment()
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

    # the plant cases and the cold start through the logic, on this fit
    from sim.run import RunError, plant_cases
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    before = used.ru_utime + used.ru_stime
    try:
        records, cold = plant_cases(path, env["SIGNOFF_CORNER"], fref=fit.FREF, seeds=(1, 2, 3, 4))
    except RunError as error:
        raise SimulationError(f"logic cases: {error}") from None
    times = [math.inf if value is None else float(value) for value in cold["figures"]["lock_us"]]
    failed = [record for record in records if record["status"] != "pass"]
    for record in records:
        shown = " ".join(f"{name}={value}" for name, value in record["figures"].items()
                         if not isinstance(value, (list, dict)))
        print(f"logic {record['case']}: {record['status']} {shown}", file=sys.stderr)
        if record["status"] != "pass":
            print(f"logic {record['case']}: {record['reason']}", file=sys.stderr)
    print(f"logic_cases = {len(records)}")
    print(f"logic_failures = {len(failed)}")
    print(f"cold_start_us = {max(times):.6g}")
    worst = times.index(max(times))
    for state, cycles in cold["figures"]["state_cycles"][worst].items():
        print(f"cold_{state.lower()}_cycles = {cycles}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_logic_s = {used.ru_utime + used.ru_stime - before:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, rawfile.RawFileError, ValueError, KeyError, ImportError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
