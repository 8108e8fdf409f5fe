# ------------------------------------------------------------------------------
# fit.py  block measurements that fit the edge-by-edge model
# ------------------------------------------------------------------------------
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from model import dac, rawfile
from model.edge_model import Amplifier, Detector, Filter, Injection, Loop, Ring
from model.ngspice import SimulationError, run

ROOT = Path(__file__).resolve().parent.parent
STANDARD_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

RATIO        = 8
FREF         = 100e6
EDGE         = 50e-12
SOURCE_OHM   = 50
CODES        = dac.CODES

# Gilbert phase sweep
PHASES       = 16
SETTLE       = 8
HOLD         = 3
SERVO_NODES  = ("vservo", "avgp", "avgn")
SERVO_START  = 0.5
SERVO_RUN    = 1.2e-6
SERVO_STEP   = 50e-12
SERVO_CHECK  = 0.2e-6
SERVO_DRIFT  = 3e-3

# The Gilbert deck holds no ring, and its null and slope at 25 ps agree with
# a run at the loop step within 0.04 degree and 0.1% at tt, for a quarter of
# the CPU time.
GILBERT_STEP = 25e-12

# pdref's servo settles at 0.66 to 0.75 V over corners and both rates, so
# its settling run starts there with the averages at mid-supply, which
# takes half the time of a start at vdd/2.
PDREF_START  = 0.7
PDREF_SETTLE = 2.2e-6

# amplifier sweep
GILBERT_LOAD = "sky130_fd_pr__res_high_po W=1.41 L=12.49 mult=1 m=1"
SWEEP_SPAN   = 0.6
SWEEP_STEP   = 0.01
LINEAR_SPAN  = 0.03
AMP_CODES    = (32, 128, 224)

# An operating point costs 30 to 90 ms, so all 256 codes would add 8 to 24 s.
# The deck reads every coarse code and the fine codes at four coarse codes
# only. Interpolating the fine offsets between them was within 45 uV of all
# 256 points at tt, ss and ff.
FINE_AT      = (0, 21, 42, 63)
DAC_CODES    = tuple(sorted({dac.coarse_code(code) for code in range(dac.COARSE)} |
                            {dac.coarse_code(code) + fine for code in FINE_AT
                             for fine in range(1, dac.FINE)}))

# filter fit
AC_START     = 1e3
AC_STOP      = 1e9
AC_POINTS    = 20


# ------------------------------------------------------------------------------
# Deck pieces
# ------------------------------------------------------------------------------
def include_lines(header, netlist):
    return [f".include {header}", f".include {netlist}", f".include {STANDARD_CELLS}",
            f".include {ROOT / 'spice' / 'div8.spice'}"]


def tie(name, level):
    high, low = (name, f"{name}_unused") if level else (f"{name}_unused", name)
    return f"xtie_{name} vss vss vdd vdd {high} {low} sky130_fd_sc_hd__conb_1"


def bias_and_dac(code):
    """Real bias cell and centring DAC at one code."""
    lines = [tie("bias_en", 1)]
    lines += [tie(name, level) for name, level in zip(dac.INPUTS, dac.bits(code))]
    lines += ["xbias vdd vss bias_en nbias ntail vlo vhi nring bias",
              f"xdac  vdd vss {' '.join(dac.INPUTS)} vref vref_dac",
              "cw_vref vref vss 5f", "cw_nbias nbias vss 10f", "cw_ntail ntail vss 3f"]
    return lines


def loop_load():
    """Amplifier and filter as they load the Gilbert outputs in the core."""
    return [tie("ftl_hold", 0),
            "xamp  vdd vss pd_p pd_n vref ftl_hold nbias amp_out loopamp",
            "xfilt vdd vss amp_out vctrl ftl_hold loopfilt",
            "cw_pdp pd_p vss 3f", "cw_pdn pd_n vss 3f", "cw_vctrl vctrl vss 10f"]


def clock_points(edges, high, period):
    """PWL of a square clock with one rising edge at each time of edges."""
    points = [(0.0, 0.0)]
    for rise in edges:
        points += [(rise, 0.0), (rise + EDGE, 1.0), (rise + high, 1.0), (rise + high + EDGE, 0.0)]
    points = [points[0]] + [point for point in points[1:] if point[0] > 0]
    return " ".join(f"{time:.6e} {{vdd*{value:g}}}" for time, value in points)


# ------------------------------------------------------------------------------
# Gilbert characteristic
# ------------------------------------------------------------------------------
def gilbert_schedule(fref=FREF, phases=PHASES):
    """Rising edges of the divider clock and the hold windows of each phase.

    The divider clock runs at 8 fref. One clock cycle in every hold is
    stretched by 1/16 of a reference period, so div8 moves later by 22.5
    degrees at the next hold.
    """
    tref = 1.0 / fref
    tclock = tref / RATIO
    shift = tref / phases
    edges, time = [], 0.25 * tclock
    holds = []
    for index in range(phases):
        cycles = (SETTLE if index == 0 else 0) + HOLD
        begin = index and holds[-1][1]
        for _ in range(cycles * RATIO):
            edges.append(time)
            time += tclock
        holds.append((begin if index else 0.0, time))
        time += shift
    return edges, holds, tclock


def reference_path(fref):
    tref = 1.0 / fref
    width = tref / 2 - EDGE
    return [
        "* reference through 50 ohm and a buffer",
        f"vref_src ref_src 0 pulse(0 {{vdd}} {0.5 * tref:.6e} {EDGE:.3e} {EDGE:.3e} "
        f"{width:.6e} {tref:.6e})",
        f"rref_src ref_src ref_in {SOURCE_OHM}",
        "xrefa ref_in vss vss vdd vdd ref_b  sky130_fd_sc_hd__inv_2",
        "xrefb ref_b  vss vss vdd vdd refclk sky130_fd_sc_hd__inv_2",
        "xpdref vdd vss refclk pdref pdref_b pdref",
        "cw_refclk refclk vss 6f",
        "cw_pdref pdref vss 4f", "cw_pdrefb pdref_b vss 4f",
    ]


def servo_deck(header, netlist, fref=FREF, start=SERVO_START):
    """pdref settling into the Gilbert gates with div8 held, at a coarse step."""
    probes = " ".join(f"v(xpdref.{node})" for node in SERVO_NODES)
    lines = [
        "pdref duty servo settling",
        *include_lines(header, netlist),
        "",
        "vvdd vdd 0 {vdd}",
        "vvss vss 0 0",
        "",
        *reference_path(fref),
        "",
        "* detector with div8 held",
        tie("div8", 1), tie("div8_b", 0),
        *bias_and_dac(CODES // 2),
        "xgilbert vdd vss pdref pdref_b div8 div8_b ntail pd_p pd_n gilbert",
        "",
        "* From its operating point pdref sticks high for over 1 us, so the",
        "* servo starts near its settled level with the averages at mid-supply.",
        f".ic v(xpdref.vservo)={start:.6g} v(xpdref.avgp)={{vdd/2}} v(xpdref.avgn)={{vdd/2}}",
        "",
        ".options method=trap",
        ".control",
        "set filetype=binary",
        f"tran 10p {SERVO_RUN:.4e} 0 {SERVO_STEP:.4e}",
        f"write servo.raw {probes}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def servo_state(plot):
    """Final servo node voltages, after checking that vservo has stopped."""
    time = plot.time
    if not len(time) or time[-1] < SERVO_RUN * 0.999:
        raise SimulationError("pdref servo run ended early")
    vservo = plot["v(xpdref.vservo)"]
    drift = abs(vservo[-1] - np.interp(time[-1] - SERVO_CHECK, time, vservo))
    if drift > SERVO_DRIFT:
        raise SimulationError(f"pdref servo still moving: {drift * 1e3:.1f} mV "
                              f"in the last {SERVO_CHECK * 1e9:.0f} ns")
    return {node: float(plot[f"v(xpdref.{node})"][-1]) for node in SERVO_NODES}


def gilbert_deck(header, netlist, fref=FREF, phases=PHASES, servo=None, step=GILBERT_STEP):
    edges, holds, tclock = gilbert_schedule(fref, phases)
    stop = edges[-1] + tclock
    lines = [
        "gilbert characteristic with its pdref and div8 drive and loop load",
        *include_lines(header, netlist),
        "",
        "vvdd vdd 0 {vdd}",
        "vvss vss 0 0",
        "",
        *reference_path(fref),
        "",
        "* ring clock through 50 ohm and an output buffer stand-in",
        f"vclk_src clk_src 0 pwl({clock_points(edges, tclock / 2 - EDGE, tclock)})",
        f"rclk_src clk_src clk_in {SOURCE_OHM}",
        "xclka clk_in vss vss vdd vdd clk_b sky130_fd_sc_hd__inv_2",
        "xclkb clk_b  vss vss vdd vdd clk0  sky130_fd_sc_hd__inv_4",
        "xdiv vdd vss clk0 div4 div8 div8_b div8",
        "cw_clk0 clk0 vss 6f",
        "",
        "* detector and its load",
        *bias_and_dac(CODES // 2),
        "xgilbert vdd vss pdref pdref_b div8 div8_b ntail pd_p pd_n gilbert",
        *loop_load(),
        "cw_div8 div8 vss 4f", "cw_div8b div8_b vss 4f",
    ]
    if servo:
        # The pdref duty servo takes about 1 us to settle, so it starts from
        # the state of a coarse run of the reference path alone.
        lines.append(".ic " + " ".join(f"v(xpdref.{node})={value:.6g}"
                                       for node, value in servo.items()))

    # The op goes straight to gmin stepping, as it did with Sparse 1.3 at
    # every corner. pdref's latch has two operating points here, and KLU's
    # plain Newton found the other one at tt, which moved the null by 0.016
    # degree.
    lines += [
        "",
        ".options method=trap klu noopiter",
        ".control",
        "set filetype=binary",
        f"tran 5p {stop:.6e} 0 {step:.4e}",
        "write gilbert.raw v(pdref) v(pdref_b) v(div8) v(div8_b) v(pd_p) v(pd_n) v(vref) v(amp_out)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", holds


def crossings(time, value, level, rising=True):
    above = value > level
    index = np.flatnonzero(above[1:] != above[:-1])
    index = index[above[index + 1] == rising]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def cycle_means(time, value, starts):
    """Mean of value over each interval between consecutive start times, and its change."""
    means, changes = [], []
    for begin, end in zip(starts[:-1], starts[1:]):
        inside = (time >= begin) & (time <= end)
        if np.count_nonzero(inside) < 8:
            raise SimulationError(f"too few points between {begin:.4e} and {end:.4e} s")
        t = np.concatenate(([begin], time[inside], [end]))
        v = np.interp(t, time, value)
        means.append(np.trapezoid(v, t) / (end - begin))
        changes.append(np.interp(end, time, value) - np.interp(begin, time, value))
    return np.array(means), np.array(changes)


def gilbert_characteristic(plot, holds, fref=FREF):
    """Cycle-average differential output against the lag of div8 behind pdref.

    The load is an RC of time constant tau, so the steady output of a cycle is
    its mean plus tau times its change over the cycle. tau is fitted so that
    the last two cycles of every hold agree.
    """
    tref = 1.0 / fref
    time = plot.time
    reference = crossings(time, plot["v(pdref)"] - plot["v(pdref_b)"], 0.0)
    divider = crossings(time, plot["v(div8)"] - plot["v(div8_b)"], 0.0)
    falls = crossings(time, plot["v(pdref)"] - plot["v(pdref_b)"], 0.0, rising=False)
    output = plot["v(pd_p)"] - plot["v(pd_n)"]

    rows, pairs = [], []
    for begin, end in holds:
        starts = reference[(reference > begin) & (reference <= end)]
        if len(starts) < 3:
            raise SimulationError(f"hold ending at {end:.3e} s has {len(starts)} pdref edges")
        starts = starts[-3:]
        means, changes = cycle_means(time, output, starts)
        following = divider[divider > starts[-2]]
        if not len(following):
            raise SimulationError("no div8 edge in the last cycle of a hold")
        lag = ((following[0] - starts[-2]) / tref) % 1.0
        high = falls[(falls > starts[-2]) & (falls < starts[-1])]
        duty = (high[0] - starts[-2]) / (starts[-1] - starts[-2]) if len(high) else np.nan
        rows.append((lag, means, changes, duty))
        pairs.append((means[0] - means[1], changes[1] - changes[0]))

    difference = np.array(pairs)
    denominator = float(np.sum(difference[:, 1] ** 2))
    tau = tref * float(np.sum(difference[:, 0] * difference[:, 1])) / denominator \
        if denominator > 0 else 0.0
    phases = np.array([row[0] for row in rows]) * 2 * np.pi
    volts = np.array([row[1][-1] + tau * row[2][-1] / tref for row in rows])
    duties = np.array([row[3] for row in rows])
    if np.any(np.isnan(duties)):
        raise SimulationError("pdref has no falling edge in the last cycle of a hold")
    order = np.argsort(phases)
    return phases[order], volts[order], tau, float(np.max(np.abs(duties - 0.5)))


def detector_from_table(phases, volts):
    """Null (rising zero crossing) and slope there, from a periodic table."""
    count = len(phases)
    if count < 16:
        raise SimulationError(f"Gilbert characteristic has {count} phases, 16 needed")
    for index in range(count):
        low, high = volts[index], volts[(index + 1) % count]
        step = (phases[(index + 1) % count] - phases[index]) % (2 * np.pi)
        if low <= 0 < high:
            null = (phases[index] + step * (-low) / (high - low)) % (2 * np.pi)
            break
    else:
        raise SimulationError("Gilbert characteristic has no rising zero crossing")
    relative = (phases - null + np.pi) % (2 * np.pi) - np.pi
    near = np.abs(relative) <= np.pi / 4
    if np.count_nonzero(near) < 3:
        raise SimulationError("too few Gilbert points within 45 degrees of the null")
    slope = float(np.polyfit(relative[near], volts[near], 1)[0])
    return Detector(phases=relative, volts=np.asarray(volts, float), null=null, slope=slope)


def measure_gilbert(header, netlist, folder, fref=FREF, step=GILBERT_STEP, vservo=SERVO_START,
                    servo=None):
    """Gilbert characteristic, after a servo run in the deck's own drive.

    servo, pdref's settled servo node voltages from elsewhere, starts the
    Gilbert deck at once.
    """
    netlist_text = Path(netlist).read_text() if Path(netlist).is_file() else ""
    cpu = 0.0
    if servo is None and all(node in netlist_text for node in SERVO_NODES):
        _, cpu = run(servo_deck(header, netlist, fref, vservo), "fit_servo", folder)
        servo = servo_state(rawfile.read(Path(folder) / "servo.raw")[0])
    text, holds = gilbert_deck(header, netlist, fref, servo=servo, step=step)
    _, spent = run(text, "fit_gilbert", folder)
    cpu += spent
    plot = rawfile.read(Path(folder) / "gilbert.raw")[0]
    phases, volts, tau, duty_error = gilbert_characteristic(plot, holds, fref)
    detector = detector_from_table(phases, volts)
    common = float(np.mean(0.5 * (plot["v(pd_p)"] + plot["v(pd_n)"])[plot.time > holds[0][1]]))
    return {"detector": detector, "tau": tau, "duty_error": duty_error, "common": common,
            "cpu": cpu}


# ------------------------------------------------------------------------------
# Amplifier and DAC
# ------------------------------------------------------------------------------
def code_lines(code):
    """alter lines that set the DAC inputs to one code through their inverters."""
    return [f"alter vbit{bit} dc = {0.0 if level else '$&vdd_level'}"
            for bit, level in enumerate(dac.bits(code))]


def amplifier_deck(header, netlist, common, vdd, codes=AMP_CODES, nbias=None):
    """DAC levels and nbias; with nbias, the input sweeps at each code instead.

    nbias follows neither the input nor the code, so the sweeps hold it with a
    source at the bias cell's level. At ff and -40 C the bias cell alone fails
    plain Newton at every sweep point and falls back to gmin stepping, which
    took three quarters of the amplifier's CPU time.
    """
    lines = [
        "loop amplifier transfer about vref and DAC levels",
        *include_lines(header, netlist),
        ".param vdiff=0",
        "",
        "vvdd vdd 0 {vdd}",
        "vvss vss 0 0",
        "",
        "* DAC code bits from inverters",
    ]
    for bit, name in enumerate(dac.INPUTS):
        lines += [f"vbit{bit} bit{bit}_n 0 0",
                  f"xbit{bit} bit{bit}_n vss vss vdd vdd {name} sky130_fd_sc_hd__inv_1"]
    if nbias is None:
        lines += [tie("bias_en", 1), "xbias vdd vss bias_en nbias ntail vlo vhi nring bias"]
    else:
        lines += [f"vnbias nbias 0 {nbias:.12g}"]
    lines += [
        f"xdac  vdd vss {' '.join(dac.INPUTS)} vref vref_dac",
        "cw_vref vref vss 5f",
        "",
        "* Gilbert outputs: common mode, difference and load resistance",
        f"vcm  cm 0 {common:.6g}",
        "ed   dp cm vdiff 0 0.5",
        "ee   cm dn vdiff 0 0.5",
        "vdf  vdiff 0 dc 0",
        f"xrp  dp pd_p vss {GILBERT_LOAD}",
        f"xrn  dn pd_n vss {GILBERT_LOAD}",
        *loop_load(),
        "",
        ".control",
        "set filetype=binary",
    ]
    if nbias is None:
        for code in DAC_CODES:
            lines += code_lines(code)
            lines += ["op", f"echo \"dac {code} $&v(vref)\""]
        lines += ["set numdgt=12", "print v(nbias)"]
    else:
        for code in codes:
            span = SWEEP_SPAN if code == CODES // 2 else 2 * LINEAR_SPAN
            lines += code_lines(code)
            lines += [f"dc vdf {-span:g} {span + SWEEP_STEP / 2:g} {SWEEP_STEP}",
                      f"write amp_{code}.raw v(pd_p) v(pd_n) v(amp_out) v(vref)"]
    lines += [".endc", ".end"]
    return "\n".join(lines).replace("$&vdd_level", f"{vdd:g}") + "\n"


DAC_LINE = re.compile(r"^dac\s+(\d+)\s+([-+0-9.eE]+)\s*$", re.MULTILINE)


def read_dac(log):
    """vref of every 8-bit code from the codes that the amplifier deck prints.

    A fine code lies above its coarse code by the offset of the same fine
    code, interpolated linearly in the coarse code between FINE_AT.
    """
    found = {int(code): float(value) for code, value in DAC_LINE.findall(log)}
    missing = [code for code in DAC_CODES if code not in found]
    if missing:
        raise SimulationError(f"DAC levels missing for {len(missing)} codes (first {missing[0]})")
    if np.any(np.diff([found[code] for code in DAC_CODES]) <= 0):
        raise SimulationError("DAC levels do not rise with the code")

    coarse = np.array([found[dac.coarse_code(code)] for code in range(dac.COARSE)])
    levels = np.repeat(coarse, dac.FINE)
    for fine in range(1, dac.FINE):
        offsets = [found[dac.coarse_code(code) + fine] - coarse[code] for code in FINE_AT]
        levels[fine::dac.FINE] += np.interp(np.arange(dac.COARSE), FINE_AT, offsets)
    if np.any(np.diff(levels) <= 0):
        raise SimulationError("interpolated DAC levels do not rise with the code")
    return levels


def transfer(pins, output, span=LINEAR_SPAN):
    """Gain, input offset and output limits of one sweep (output about vref)."""
    near = np.abs(pins) <= span
    if np.count_nonzero(near) < 5:
        raise SimulationError("too few sweep points about zero input")
    gain, intercept = np.polyfit(pins[near], output[near], 1)
    if gain <= 0:
        raise SimulationError(f"amplifier gain {gain:.3g} is not positive")
    return float(gain), float(intercept / gain)


NBIAS_LINE = re.compile(r"^v\(nbias\)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)


def read_nbias(log, vdd):
    """nbias as the DAC deck prints it."""
    found = NBIAS_LINE.findall(log)
    if len(found) != 1:
        raise SimulationError(f"the DAC deck printed nbias {len(found)} times, once expected")
    level = float(found[0])
    if not 0.0 < level < vdd:
        raise SimulationError(f"nbias {level:.4g} V is outside the bias cell's range")
    return level


def measure_amplifier(header, netlist, folder, common, vdd):
    log, cpu = run(amplifier_deck(header, netlist, common, vdd), "fit_amplifier", folder)
    levels = read_dac(log)
    text = amplifier_deck(header, netlist, common, vdd, nbias=read_nbias(log, vdd))
    _, spent = run(text, "fit_amplifier_sweep", folder)
    cpu += spent
    gains, offsets = [], []
    for code in AMP_CODES:
        plot = rawfile.read(Path(folder) / f"amp_{code}.raw")[0]
        pins = plot["v(pd_p)"] - plot["v(pd_n)"]
        output = plot["v(amp_out)"] - plot["v(vref)"]
        gain, offset = transfer(pins, output)
        gains.append(gain)
        offsets.append(offset)
        if code == CODES // 2:
            low, high = float(plot["v(amp_out)"].min()), float(plot["v(amp_out)"].max())
    amplifier = Amplifier(vref=levels[list(AMP_CODES)], gain=np.array(gains),
                          offset=np.array(offsets), low=low, high=high)
    return {"amplifier": amplifier, "dac": levels, "cpu": cpu}


# ------------------------------------------------------------------------------
# Filter
# ------------------------------------------------------------------------------
def filter_deck(header, netlist):
    lines = [
        "loop filter small-signal response",
        *include_lines(header, netlist),
        "",
        "vvdd vdd 0 {vdd}",
        "vvss vss 0 0",
        tie("ftl_hold", 0),
        "vin in 0 dc {vdd/2} ac 1",
        "xfilt vdd vss in vctrl ftl_hold loopfilt",
        "",
        ".control",
        "set filetype=ascii",
        f"ac dec {AC_POINTS} {AC_START:g} {AC_STOP:g}",
        "write filter.raw v(vctrl) i(vin)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def filter_response(values, frequency):
    """Transfer vctrl/in and input admittance of R1 with (R2 + C) || C3.

    c_in is the resistor parasitic on the driven end, which only the
    admittance sees.
    """
    r1, r2, c, c3, c_in = values
    s = 2j * np.pi * frequency
    shunt = s * c / (1 + s * r2 * c) + s * c3
    return 1 / (1 + r1 * shunt), shunt / (1 + r1 * shunt) + s * c_in


def fit_filter(frequency, transfer_values, admittance):
    """R1, R2, C and C3 by least squares on the log of each value."""
    def residual(logs):
        model_transfer, model_admittance = filter_response(np.exp(logs), frequency)
        parts = [(model_transfer - transfer_values) / np.abs(transfer_values),
                 (model_admittance - admittance) / np.abs(admittance)]
        return np.concatenate([np.real(part) for part in parts] + [np.imag(part) for part in parts])

    start = np.log([500e3, 25e3, 20e-12, 0.4e-12, 0.1e-12])
    result = least_squares(residual, start, max_nfev=2000)
    if not result.success:
        raise SimulationError(f"filter fit failed: {result.message}")
    r1, r2, c, c3, _ = np.exp(result.x)
    worst = float(np.max(np.abs(residual(result.x))))
    return Filter(r1=r1, r2=r2, c=c, c3=c3), worst


def read_filter(path):
    """Frequency, vctrl/in and input admittance from the filter deck's raw file."""
    plot = rawfile.read(path)[0]
    if len(plot) < 20:
        raise SimulationError(f"{path}: {len(plot)} frequencies, 20 or more needed")
    # ngspice's source current flows into the + terminal
    return np.real(plot.time), plot["v(vctrl)"], -plot["i(vin)"]


def measure_filter(header, netlist, folder):
    _, cpu = run(filter_deck(header, netlist), "fit_filter", folder)
    frequency, transfer_values, admittance = read_filter(Path(folder) / "filter.raw")
    loop_filter, worst = fit_filter(frequency, transfer_values, admittance)
    return {"filter": loop_filter, "residual": worst, "cpu": cpu}


# ------------------------------------------------------------------------------
# Whole fit
# ------------------------------------------------------------------------------
def fit(header, netlist, folder, vdd, fref=FREF, shared=None, pulses=None):
    """Every block at one corner, and the loop model built from them.

    With shared, an earlier fit at the same corner, the amplifier, DAC, filter
    and Gilbert characteristic are taken from it. pulses sets the length of
    the phase-response sweep. The ring and the detector path hold no common
    run, so the detector path runs in a second thread.
    """
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=1) as pool:
        detector = pool.submit(detector_path, header, netlist, folder, vdd, fref, shared)
        ring, injection, summary, bands, cpu = ring_path(header, netlist, folder, vdd, fref,
                                                         shared, pulses)
        match, gilbert, amplifier, loop_filter, spent = detector.result()
    cpu |= spent

    loop = Loop(detector=gilbert["detector"], amplifier=amplifier["amplifier"],
                loop_filter=loop_filter["filter"], ring=ring, injection=injection,
                dac=amplifier["dac"], fref=fref, ratio=RATIO, dt=match["dt"])
    return {"loop": loop, "hold": summary, "gilbert": gilbert, "filter_residual":
            loop_filter["residual"], "vservo": match.get("vservo", SERVO_START), "cpu": cpu,
            "bands": dict(sorted(bands.items()))}


def ring_path(header, netlist, folder, vdd, fref, shared, pulses):
    """Band, tuning point and phase response of the ring."""
    from model import prc, ring_tune

    cpu = {}
    ends = (0, ring_tune.CODES - 1)
    known = shared.get("bands", {}) if shared else {}
    bands = {end: known[end] for end in ends if end in known}
    code, cpu["band_search"] = ring_tune.search_band(header, netlist, folder, RATIO * fref, vdd,
                                                     measured=bands)

    # range ends, so that a reference out of range meets measured bands
    cpu["band_ends"] = 0.0
    for end in ends:
        if end in known:
            bands.setdefault(end, known[end])
        elif end not in bands:
            bands[end], spent = ring_tune.mid_window(header, netlist, folder, end, vdd)
            cpu["band_ends"] += spent

    point = ring_tune.tune(header, netlist, folder, target=RATIO * fref, vdd=vdd, code=code)
    cpu["ring"] = point["cpu"]
    ring = Ring(code=point["code"], vctrl=point["vctrl"], frequency=point["frequency"],
                kvco=point["kvco"], kvdd=point["kvdd"], vdd=vdd)

    pulses = pulses or prc.PULSES
    response = prc.measure(header, netlist, folder, point["code"], point["vctrl"], vdd,
                           ring_tune.LOOP_STEP, pulses=pulses,
                           distinct=pulses * prc.DISTINCT // prc.PULSES,
                           period=1 / point["frequency"])
    cpu["prc"] = response["cpu"]
    summary = prc.hold(response["phases"], response["advances"], response["period"], RATIO)
    injection = Injection(phases=np.asarray(response["phases"], float),
                          advances=np.asarray(response["advances"], float),
                          period=response["period"])
    return ring, injection, summary, bands, cpu


def detector_path(header, netlist, folder, vdd, fref, shared):
    """pdref's timing, the Gilbert characteristic, the amplifier and the filter."""
    from model import pdref_match

    cpu = {}
    match = pdref_match.dt(header, netlist, folder, vdd, fref,
                           start={"vservo": PDREF_START, "avgp": vdd / 2, "avgn": vdd / 2},
                           length=PDREF_SETTLE)
    cpu["pdref"] = match["cpu"]

    # The Gilbert null at 62.5 MHz lay within 0.15 degree of its 100 MHz value
    # at ss, so a second rate takes the characteristic from shared to save
    # about 150 s.
    if shared is None:
        # The Gilbert deck starts from the servo state of the pdref match,
        # settled through refbuf as in the core. A servo run in the deck's own
        # drive cost about 25 s and had not settled at ff.
        gilbert = measure_gilbert(header, netlist, folder, fref, servo=match.get("servo"))
        cpu["gilbert"] = gilbert["cpu"]
        amplifier = measure_amplifier(header, netlist, folder, gilbert["common"], vdd)
        cpu["amplifier"] = amplifier["cpu"]
        loop_filter = measure_filter(header, netlist, folder)
        cpu["filter"] = loop_filter["cpu"]
    else:
        gilbert = shared["gilbert"]
        amplifier = {"amplifier": shared["loop"].amplifier, "dac": shared["loop"].dac}
        loop_filter = {"filter": shared["loop"].loop_filter,
                       "residual": shared["filter_residual"]}
    return match, gilbert, amplifier, loop_filter, cpu
