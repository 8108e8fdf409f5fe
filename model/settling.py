# ------------------------------------------------------------------------------
# settling.py  tracking-loop drift and the jitter still to come
# ------------------------------------------------------------------------------
import numpy as np

from model import measure

RATIO = 8


def drift_rate(times, values):
    """Slope of values against times by a straight-line fit (units a second)."""
    times = measure._rising(times, "times", minimum=3)
    values = measure._series(values, "values")
    if values.size != times.size:
        raise ValueError(f"{times.size} times against {values.size} values")
    return float(np.polyfit(times - times[0], values, 1)[0])


def remaining(rate, tau):
    """Move of vctrl still to come when a single mode of time constant tau
    drifts at rate now (V)."""
    if not (np.isfinite(tau) and tau > 0):
        raise ValueError(f"slow-mode time constant {tau!r} is not positive")
    if not np.isfinite(rate):
        raise ValueError(f"drift {rate!r} is not finite")
    return rate * tau


def dj_change_ps(move, kvco, fref, ratio=RATIO):
    """Change of the sawtooth's peak-to-peak when vctrl moves by move (ps).

    The pulse takes back N eps T0 each reference cycle, and eps moves by
    K_VCO dv / f0.
    """
    if not (np.isfinite(kvco) and kvco > 0):
        raise ValueError(f"K_VCO {kvco!r} is not positive")
    if not (np.isfinite(fref) and fref > 0):
        raise ValueError(f"reference frequency {fref!r} is not positive")
    f0 = ratio * fref
    return abs(ratio * (kvco * move / f0) / f0) * 1e12


def cycle_times(bounds):
    """Centre of each cycle between consecutive bounds."""
    bounds = measure._rising(bounds, "bounds", minimum=2)
    return 0.5 * (bounds[:-1] + bounds[1:])
