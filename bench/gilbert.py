# ------------------------------------------------------------------------------
# gilbert.py  phase detector characteristic testbench
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

from model import mismatch, ngspice, rawfile

PERIOD      = 10e-9
EDGE        = 50e-12
SETTLE      = 10
AVERAGE     = 5
MAX_STEP    = 20e-12
PHASES      = (0, 30, 60, 78, 84, 90, 96, 102, 108, 114, 120, 150, 180)
LINEAR      = 18
VREF_MID    = 0.5
DAC_OHM     = 20e3
NULL_TARGET = 95.625
GILBERT_DROP = 0.265
SEEDS       = range(1, 11)
SAMPLE_AT   = 96

# loads, tail and offset units, switch pairs
LOAD        = (1.41, 81.0, 6)
TAIL_UNIT   = (5.3, 4)
TAIL_UNITS  = 16
SWITCH      = (2, 0.15)
TAIL        = "xpd.xm7.msky130_fd_pr__nfet_01v8"
OFFSET      = "xpd.xm8.msky130_fd_pr__nfet_01v8"

STANDARD_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
UNIT_NFET = ("sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 "
             "nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1")


# ------------------------------------------------------------------------------
# shared deck pieces
# ------------------------------------------------------------------------------
def standard_cells(*names):
    """Subcircuits of the named sky130_fd_sc_hd cells, copied from the PDK."""
    text = STANDARD_CELLS.read_text()
    found = []
    for name in names:
        start = text.find(f".subckt {name} ")
        if start < 0:
            raise ngspice.SimulationError(f"{name} is not in {STANDARD_CELLS}")
        end = text.find(".ends", start)
        found.append(text[start:end + len(".ends")])
    return "\n".join(found)


def bias():
    """nbias and ntail as the bias cell delivers them, from ideal references.

    ntail copies the current of 0.5 V across a 50 kohm res_high_po (W=1.41),
    so the tail follows the resistor corner as the bias cell's R_t does.
    """
    return f"""
* bias stand-in
inbias vdd   nbias 10u
xnb    nbias nbias 0 0 {UNIT_NFET}
vlad   lad   0 0.5
xrt    lad   rts 0 sky130_fd_pr__res_high_po W=1.41 L=217 mult=1 m=1
vrt    rts   0 0
ftail  vdd   ntail vrt 1
xnt    ntail ntail 0 0 {UNIT_NFET}
"""


def clock_pair(name, true, complement, delay):
    """Complementary CMOS square at fref through sky130_fd_sc_hd inverters."""
    width = PERIOD / 2 - EDGE
    return f"""
v{name}a {name}a 0 pulse(0 {{vdd}} {delay:.6e} {EDGE:.3e} {EDGE:.3e} {width:.6e} {PERIOD:.6e})
v{name}b {name}b 0 pulse({{vdd}} 0 {delay:.6e} {EDGE:.3e} {EDGE:.3e} {width:.6e} {PERIOD:.6e})
x{name}a {name}a 0 0 vdd vdd {complement} sky130_fd_sc_hd__inv_2
x{name}b {name}b 0 0 vdd vdd {true} sky130_fd_sc_hd__inv_2
"""


def level(name, node, high):
    """Static digital input from a sky130_fd_sc_hd inverter."""
    source = "0" if high else "{vdd}"
    return f"v{name} {name}_n 0 {source}\nx{name} {name}_n 0 0 vdd vdd {node} sky130_fd_sc_hd__inv_1\n"


def reference(fraction):
    """vref from an ideal divider point behind the DAC output resistance."""
    return (f"vvref vref_src 0 {{{fraction}*vdd}}\n"
            f"rvref vref_src vref {DAC_OHM:.0f}\n")


def core(hold):
    """Gilbert cell, amplifier and loop filter as they sit in the loop."""
    return (level("hold", "ftl_hold", hold)
            + "vddg vddg 0 {vdd}\nvdda vdda 0 {vdd}\n"
            + "xpd  vddg 0 pdref pdref_b div8 div8_b ntail outp outn gilbert\n"
            + "xamp vdda 0 outp outn vref ftl_hold nbias amp loopamp\n"
            + "xlf  vdd 0 amp vctrl ftl_hold loopfilt\n")


def detrended_span(time, value, start, stop):
    """Peak-to-peak of a waveform over a window after a straight-line fit is removed."""
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 20:
        raise ngspice.SimulationError("too few points in the ripple window")
    t, v = time[window], value[window]
    slope, offset = np.polyfit(t, v, 1)
    rest = v - (slope * t + offset)
    return float(rest.max() - rest.min())


def null_crossing(phases, values):
    """Phase of the rising zero crossing of a characteristic, by interpolation."""
    for index in range(len(phases) - 1):
        low, high = values[index], values[index + 1]
        if low <= 0 < high:
            return phases[index] + (phases[index + 1] - phases[index]) * (-low) / (high - low)
    raise ngspice.SimulationError("characteristic has no rising zero crossing")


def slope_per_radian(phases, values, centre, span):
    chosen = [(p, v) for p, v in zip(phases, values) if abs(p - centre) <= span]
    if len(chosen) < 3:
        raise ngspice.SimulationError("too few points about the null for a slope")
    degrees, volts = zip(*chosen)
    return float(np.polyfit(np.radians(degrees), volts, 1)[0])


# ------------------------------------------------------------------------------
# deck
# ------------------------------------------------------------------------------
def deck(env, phase, keep, header=None, analysis=None):
    stop = (SETTLE + AVERAGE) * PERIOD
    start = SETTLE * PERIOD
    write = f"write point.raw v(outp) v(outn) v(amp) v(vctrl) v(vref) v(div8) v(pdref)" if keep else ""
    return f"""gilbert phase characteristic at {phase} degrees
.include {header or env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.options method=trap
{standard_cells('sky130_fd_sc_hd__inv_1', 'sky130_fd_sc_hd__inv_2')}

vdd vdd 0 {{vdd}}
{bias()}
{clock_pair('pd', 'pdref', 'pdref_b', 0.0)}
{clock_pair('dv', 'div8', 'div8_b', PERIOD * phase / 360)}
{reference(VREF_MID)}
{core(hold=False)}
.ic v(outp)={{vdd-{GILBERT_DROP}}} v(outn)={{vdd-{GILBERT_DROP}}}

.control
{analysis or ""}
set filetype=binary
tran 5p {stop:.4e} 0 {MAX_STEP:.3e}
let diff = v(outp) - v(outn)
let common = (v(outp) + v(outn)) / 2
let gain = v(amp) - v(vref)
meas tran vd   avg diff   from={start:.4e} to={stop:.4e}
meas tran vcm  avg common from={start:.4e} to={stop:.4e}
meas tran vamp avg gain   from={start:.4e} to={stop:.4e}
meas tran ipd  avg i(vddg) from={start:.4e} to={stop:.4e}
meas tran iamp avg i(vdda) from={start:.4e} to={stop:.4e}
echo "point {phase} $&vd $&vcm $&vamp $&ipd $&iamp"
{write}
.endc
.end
"""


def points(log):
    rows = [line.split()[1:] for line in log.splitlines() if line.startswith("point ")]
    if len(rows) != 1 or len(rows[0]) != 6:
        raise ngspice.SimulationError("no result line in the log")
    return [float(value) for value in rows[0][1:]]


# ------------------------------------------------------------------------------
# sweep
# ------------------------------------------------------------------------------
def sweep(env, phases, keep_at=None):
    folder = Path(env["SIGNOFF_DIR"])
    table, cpu, kept = [], 0.0, None
    for phase in phases:
        keep = phase == keep_at
        log, seconds = ngspice.run(deck(env, phase, keep), f"gilbert_{phase:03d}", folder)
        cpu += seconds
        table.append([phase] + points(log))
        if keep:
            kept = rawfile.read(folder / "point.raw")[0]
    return np.array(table), cpu, kept


# ------------------------------------------------------------------------------
# offset
# ------------------------------------------------------------------------------
def tail_point(env):
    """gm/id of the tail and offset units from the operating point."""
    values = [f"@m.{device}[{key}]" for device in (TAIL, OFFSET) for key in ("gm", "id")]
    analysis = f'op\necho "tail {" ".join("$&" + value for value in values)}"\nquit'
    log, cpu = ngspice.run(deck(env, SAMPLE_AT, False, analysis=analysis), "gilbert_op", env["SIGNOFF_DIR"])
    rows = [line.split()[1:] for line in log.splitlines() if line.startswith("tail ")]
    if len(rows) != 1 or len(rows[0]) != 4:
        raise ngspice.SimulationError("no operating point line in the log")
    gm_tail, id_tail, gm_offset, id_offset = (float(value) for value in rows[0])
    return abs(gm_tail / id_tail), abs(gm_offset / id_offset), cpu


def edge_slope(time, value, vdd):
    """Steepest slope of a clock at its crossings of vdd/2, in V/s."""
    rate = np.abs(np.diff(value) / np.diff(time))
    middle = np.abs((value[1:] + value[:-1]) / 2 - vdd / 2) < 0.25 * vdd
    if not middle.any():
        raise ngspice.SimulationError("clock never crosses vdd/2")
    return float(rate[middle].max())


def pelgrom(env, gm_id, drop, fullscale, kpd, slope):
    """3-sigma terms of the null offset at the Gilbert output, in volts."""
    table = mismatch.coefficients()
    nfet = mismatch.coefficient(table, "vth0_sky130_fd_pr__nfet_01v8")
    resistor = mismatch.coefficient(table, "sky130_fd_pr__res_high_po")
    width, length = TAIL_UNIT
    scale = mismatch.nfet_01v8_scale(width, length)
    tail = gm_id[0] * mismatch.single_sigma(nfet, width, length, TAIL_UNITS, scale)
    offset = gm_id[1] * mismatch.single_sigma(nfet, width, length, 1, scale)
    switch = mismatch.pair_sigma(nfet, *SWITCH, scale=mismatch.nfet_01v8_scale(*SWITCH))

    # a threshold step moves a switching edge by half of it over the slope of the clock
    timing = kpd * 2 * np.pi / PERIOD * switch / (2 * slope)
    return {"loads": 3 * mismatch.pair_sigma(resistor, *LOAD) * drop,
            "ratio": 3 * fullscale / 16 * np.hypot(tail, offset),
            "switches": 3 * np.sqrt(3) * timing}


def offset_samples(env, nominal):
    """Gilbert and Gilbert-with-amplifier offsets at the Gilbert output, one per seed."""
    text = Path(env["SIGNOFF_HEADER"]).read_text()
    folder = Path(env["SIGNOFF_DIR"])
    detector, together, cpu = [], [], 0.0
    for seed in SEEDS:
        header = folder / f"header_seed{seed}.spice"
        header.write_text(mismatch.sample_header(text, seed))
        log, seconds = ngspice.run(deck(env, SAMPLE_AT, False, header), f"gilbert_seed{seed}", folder)
        cpu += seconds
        vd, _, vamp, _, _ = points(log)
        detector.append(vd - nominal[0])
        together.append((vamp - nominal[1]) / nominal[2])
    return np.array(detector), np.array(together), cpu


def main():
    env = ngspice.environment()
    table, cpu, plot = sweep(env, PHASES, keep_at=96)
    phases, vd, vcm, vamp, ipd, iamp = table.T

    null = null_crossing(phases, vd)
    amp_null = null_crossing(phases, vamp)
    kpd = slope_per_radian(phases, vd, NULL_TARGET, LINEAR)
    kpd_amp = slope_per_radian(phases, vamp, NULL_TARGET, LINEAR)
    fullscale = (vd[phases == 180][0] - vd[phases == 0][0]) / 2
    offset = vd[phases == 90][0] / fullscale

    time = plot.time
    start, stop = SETTLE * PERIOD, (SETTLE + AVERAGE) * PERIOD
    ripple = detrended_span(time, plot["v(outp)"] - plot["v(outn)"], start, stop)
    ripple_amp = detrended_span(time, plot["v(amp)"], start, stop)
    ripple_vctrl = detrended_span(time, plot["v(vctrl)"], start, stop)

    for phase, d, c, a, _, _ in table:
        print(f"# phase {phase:5.1f} deg  vd {d:+.4f} V  vcm {c:.4f} V  amp-vref {a:+.4f} V")
    print(f"kpd_v_rad = {kpd:.4f}")
    print(f"null_deg = {null:.3f}")
    print(f"null_excess_ps = {(null - NULL_TARGET) / 360 * PERIOD * 1e12:.2f}")
    print(f"amp_null_deg = {amp_null:.3f}")
    print(f"fullscale_v = {fullscale:.4f}")
    print(f"offset_fraction_90deg = {offset:.4f}")
    print(f"ripple_2fref_vpp = {ripple:.4f}")
    print(f"output_cm_v = {vcm[phases == 96][0]:.4f}")
    print(f"kpd_amp_v_rad = {kpd_amp:.4f}")
    print(f"amp_gain = {kpd_amp / kpd:.4f}")
    print(f"amp_ripple_vpp = {ripple_amp:.4f}")
    print(f"vctrl_ripple_vpp = {ripple_vctrl:.5f}")
    at_null = phases == 96
    print(f"gilbert_ua = {-ipd[at_null][0] * 1e6:.1f}")
    print(f"loopamp_ua = {-iamp[at_null][0] * 1e6:.1f}")
    print(f"power_mw = {-(ipd[at_null][0] + iamp[at_null][0]) * env['vdd'] * 1e3:.3f}")

    # offset referred to the Gilbert output
    gm_tail, gm_offset, seconds = tail_point(env)
    cpu += seconds
    slope = min(edge_slope(time, plot["v(div8)"], env["vdd"]), edge_slope(time, plot["v(pdref)"], env["vdd"]))
    drop = env["vdd"] - vcm[at_null][0]
    terms = pelgrom(env, (gm_tail, gm_offset), drop, fullscale, kpd, slope)
    for name, value in terms.items():
        print(f"pelgrom_{name}_mv = {value * 1e3:.4f}")
    print(f"pelgrom_3sigma_mv = {mismatch.combine(terms) * 1e3:.4f}")
    if env["SIGNOFF_CORNER"] == "tt":
        nominal = (vd[at_null][0], vamp[at_null][0], kpd_amp / kpd)
        detector, together, seconds = offset_samples(env, nominal)
        cpu += seconds
        print(f"mc_samples = {len(detector)}")
        print(f"mc_3sigma_mv = {3 * mismatch.sample_sigma(detector) * 1e3:.4f}")
        print(f"mc_worst_mv = {np.abs(detector).max() * 1e3:.4f}")
        print(f"mc_with_amp_3sigma_mv = {3 * mismatch.sample_sigma(together) * 1e3:.4f}")
        print(f"mc_with_amp_worst_mv = {np.abs(together).max() * 1e3:.4f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, rawfile.RawFileError, mismatch.MismatchError, KeyError) as error:
        print(f"gilbert bench failed: {error}", file=sys.stderr)
        sys.exit(1)
