# ------------------------------------------------------------------------------
# dac.py  centring DAC code bits, ramp figures and correction per step
# ------------------------------------------------------------------------------
from dataclasses import replace

import numpy as np

INPUTS = ("fine0", "fine1", "code0", "code1", "code2", "code3", "code4", "code5")
BITS   = len(INPUTS)
CODES  = 2 ** BITS
FINE   = 4
COARSE = CODES // FINE


# ------------------------------------------------------------------------------
# code bits
# ------------------------------------------------------------------------------
def bits(code):
    """Level (0 or 1) of each DAC input at one 8-bit code, in port order."""
    if not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
        raise ValueError(f"DAC code {code!r} is not 0 to {CODES - 1}")
    return [(int(code) >> bit) & 1 for bit in range(BITS)]


def coarse_code(code):
    """8-bit code of a 6-bit coarse code with the fine bits at 0."""
    if not isinstance(code, (int, np.integer)) or not 0 <= code < COARSE:
        raise ValueError(f"coarse code {code!r} is not 0 to {COARSE - 1}")
    return int(code) * FINE


# ------------------------------------------------------------------------------
# ramp
# ------------------------------------------------------------------------------
def step_levels(time, value, starts, width, first=0.8, last=0.95):
    """Mean of value between first and last of width after each start."""
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    if time.shape != value.shape or time.ndim != 1:
        raise ValueError(f"time and value differ in shape ({time.shape}, {value.shape})")
    levels = np.empty(len(starts))
    for index, start in enumerate(starts):
        window = (time > start + first * width) & (time < start + last * width)
        if not window.any():
            raise ValueError(f"no samples in step {index} at {start * 1e9:.1f} ns")
        levels[index] = value[window].mean()
    return levels


def ladder(levels, fine=FINE):
    """Steps, DNL and INL of the levels of every code, in V and fine LSB.

    The LSB is the end-point slope, and DNL and INL are the worst magnitudes.
    """
    levels = np.asarray(levels, float)
    if levels.ndim != 1 or levels.size != CODES:
        raise ValueError(f"{levels.size} DAC levels, {CODES} expected")
    if not np.all(np.isfinite(levels)):
        raise ValueError("a DAC level is not finite")
    lsb = (levels[-1] - levels[0]) / (CODES - 1)
    if lsb <= 0:
        raise ValueError("vref does not rise with the code")

    steps = np.diff(levels)
    coarse = np.diff(levels[::fine])
    line = levels[0] + lsb * np.arange(CODES)
    return {
        "lsb":         lsb,
        "coarse_mean": float(coarse.mean()),
        "coarse_max":  float(coarse.max()),
        "coarse_min":  float(coarse.min()),
        "fine_mean":   float(steps.mean()),
        "fine_max":    float(steps.max()),
        "fine_min":    float(steps.min()),
        "fine_steps":  steps,
        "dnl":         float(np.abs(steps / lsb - 1).max()),
        "inl":         float(np.abs((levels - line) / lsb).max()),
    }


# ------------------------------------------------------------------------------
# correction per pulse
# ------------------------------------------------------------------------------
def error_slopes(loop, coarse):
    """Change of the locked free-running error per volt of vref, each coarse segment.

    The fitted loop is placed at each coarse level in turn. A segment whose
    ends do not both lock is NaN.
    """
    coarse = np.asarray(coarse, float)
    if coarse.ndim != 1 or coarse.size < 2:
        raise ValueError(f"{coarse.size} coarse levels, at least 2 needed")
    if np.any(np.diff(coarse) <= 0):
        raise ValueError("coarse levels do not rise with the code")
    loop = replace(loop, dac=coarse)
    errors = np.full(coarse.size, np.nan)
    for code in range(coarse.size):
        state = loop.equilibrium(code, inject=True)
        if state is not None:
            errors[code] = loop.error(state.vctrl)
    slopes = np.diff(errors) / np.diff(coarse)
    if np.all(np.isnan(slopes)):
        raise ValueError("no two neighbouring coarse codes lock")
    return slopes


def correction(slopes, steps, ratio, t0, fine=FINE):
    """Correction per pulse (s) of every fine step, N eps T0 with eps from its segment.

    Fine step k runs from code k to k + 1 and takes the slope of coarse
    segment k // fine. The steps above the last tap take the last segment.
    """
    slopes = np.asarray(slopes, float)
    steps = np.asarray(steps, float)
    if slopes.ndim != 1 or not slopes.size:
        raise ValueError("no error slopes")
    if steps.ndim != 1 or steps.size != fine * (slopes.size + 1) - 1:
        raise ValueError(f"{steps.size} fine steps for {slopes.size} coarse segments")
    segment = np.minimum(np.arange(steps.size) // fine, slopes.size - 1)
    return ratio * np.abs(slopes[segment]) * steps * t0
