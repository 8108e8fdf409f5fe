# ------------------------------------------------------------------------------
# loopamp.py  loop amplifier testbench
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

from model import mismatch, ngspice, rawfile
from gilbert import GILBERT_DROP, bias, level, reference, standard_cells

LOAD_LENGTH  = 12.49
VREF_CODES   = {"low": 0.55 / 1.8, "mid": 0.9 / 1.8, "high": 1.25 / 1.8}
SMALL        = 0.1
LARGE        = 0.6
STEP         = 0.005
HOLD_INPUT   = 0.3
SEEDS        = range(1, 11)

# input pair, mirror load, difference network and arm switches
PAIR     = ("nfet_01v8", 16, 2)
MIRROR   = ("pfet_01v8_lvt", 16, 2)
ARM_R1   = (1.41, 436.2)
ARM_R2   = (1.41, 1264.0)
ARM_R1_OHM = 100e3
SWITCH   = ("pfet_01v8", 2, 0.15)
DEVICES  = {"pair": "xamp.xm1.msky130_fd_pr__nfet_01v8",
            "mirror": "xamp.xm3.msky130_fd_pr__pfet_01v8_lvt",
            "switch": "xamp.xms2.msky130_fd_pr__pfet_01v8"}


# ------------------------------------------------------------------------------
# deck
# ------------------------------------------------------------------------------
def deck(env, name, fraction, hold, analysis, header=None):
    """Amplifier fed through the Gilbert load resistance at the Gilbert common mode."""
    load = f"sky130_fd_pr__res_high_po W=1.41 L={LOAD_LENGTH} mult=1 m=1"
    return f"""loopamp {name}
.include {header or env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.options method=trap
{standard_cells('sky130_fd_sc_hd__inv_1')}
.param vdiff=0

vdd  vdd 0 {{vdd}}
{bias()}
{reference(fraction)}
{level('hold', 'ftl_hold', hold)}

* Gilbert outputs: common mode, difference and load resistance
vcm  cm   0  {{vdd-{GILBERT_DROP}}}
ed   dp   cm vdiff 0 0.5
ee   cm   dn vdiff 0 0.5
vdf  vdiff 0 dc {{vdiff}} ac 1
xrp  dp inp 0 {load}
xrn  dn inn 0 {load}

xamp vdd 0 inp inn vref ftl_hold nbias out loopamp
xlf  vdd 0 out vctrl ftl_hold loopfilt

.control
{analysis}
.endc
.end
"""


def run(env, name, fraction, hold, analysis, header=None):
    log, cpu = ngspice.run(deck(env, name, fraction, hold, analysis, header), f"loopamp_{name}",
                           env["SIGNOFF_DIR"])
    return log, cpu


def result_line(log, name, count):
    rows = [line.split()[1:] for line in log.splitlines() if line.startswith("result ")]
    if len(rows) != 1 or len(rows[0]) != count:
        raise ngspice.SimulationError(f"{name}: no result line")
    return [float(value) for value in rows[0]]


def dc_sweep(env, code, span, hold=False):
    """Output against the difference at the amplifier pins."""
    analysis = f"""set filetype=binary
dc vdf {-span} {span + STEP / 2} {STEP}
write sweep_{code}.raw v(inp) v(inn) v(out) v(vref) i(vdd)"""
    name = f"dc_{code}" + ("_hold" if hold else "")
    _, cpu = run(env, name, VREF_CODES[code], hold, analysis.replace("sweep_", f"sweep_{name}_"))
    plot = rawfile.read(f"{env['SIGNOFF_DIR']}/sweep_{name}_{code}.raw")[0]
    pins = plot["v(inp)"] - plot["v(inn)"]
    output = plot["v(out)"] - plot["v(vref)"]
    return pins, output, plot, cpu


def gain_and_offset(pins, output):
    near = np.abs(pins) <= 0.03
    if np.count_nonzero(near) < 5:
        raise ngspice.SimulationError("too few sweep points about zero")
    gain, intercept = np.polyfit(pins[near], output[near], 1)
    return float(gain), float(intercept / gain)


def bandwidth(env, hold):
    """Closed-loop -3 dB frequency and peaking from an AC run."""
    name = "ac_hold" if hold else "ac"
    source = "vvref" if hold else "vdf"
    analysis = f"""alter @{source}[acmag] = 1
ac dec 40 1e4 1e9
let pins = {'v(vref)' if hold else 'v(inp) - v(inn)'}
let response = vdb(out) - vdb(pins)
meas ac peak max response
meas ac dc0 find response at=1e4
let drop = response - dc0 + 3
meas ac f3db when drop=0 fall=1
echo "result $&peak $&dc0 $&f3db"
"""
    if hold:
        analysis = "alter @vdf[acmag] = 0\n" + analysis
    log, cpu = run(env, name, VREF_CODES["mid"], hold, analysis)
    peak, base, f3db = result_line(log, name, 3)
    return peak - base, f3db, cpu


# ------------------------------------------------------------------------------
# offset
# ------------------------------------------------------------------------------
def operating_point(env, code):
    """gm/id of the matched devices and the common mode across the arms."""
    values = []
    for device in DEVICES.values():
        values += [f"@m.{device}[{key}]" for key in ("gm", "id", "vgs", "vth", "gds")]
    analysis = f"""op
echo "result {' '.join('$&' + value for value in values)} $&v(inp) $&v(vref)"
"""
    log, cpu = run(env, f"op_{code}", VREF_CODES[code], False, analysis)
    found = result_line(log, "operating point", 5 * len(DEVICES) + 2)
    point = {}
    for index, name in enumerate(DEVICES):
        gm, current, vgs, vth, gds = found[5 * index:5 * index + 5]
        point[name] = {"gm_id": abs(gm / current), "overdrive": abs(vgs) - abs(vth), "ohm": 1 / gds}
    point["arm_v"] = abs(found[-2] - found[-1])
    return point, cpu


def pelgrom(point, gain):
    """3-sigma terms of the offset referred to the Gilbert output, in volts."""
    table = mismatch.coefficients()
    model, width, length = PAIR
    pair = mismatch.pair_sigma(mismatch.coefficient(table, f"vth0_sky130_fd_pr__{model}"), width, length,
                               scale=mismatch.nfet_01v8_scale(width, length))
    model, width, length = MIRROR
    mirror = mismatch.pair_sigma(mismatch.coefficient(table, f"vth0_sky130_fd_pr__{model}"), width, length)
    mirror *= point["mirror"]["gm_id"] / point["pair"]["gm_id"]
    noise_gain = (1 + gain) / gain

    # arm ratio mismatch turns the common mode across the arms into an output error
    constant = mismatch.coefficient(table, "sky130_fd_pr__res_high_po")
    ratio = np.hypot(mismatch.pair_sigma(constant, *ARM_R1), mismatch.pair_sigma(constant, *ARM_R2))
    model, width, length = SWITCH
    switch_vth = mismatch.pair_sigma(mismatch.coefficient(table, f"vth0_sky130_fd_pr__{model}"), width, length)
    switch = switch_vth / point["switch"]["overdrive"] * point["switch"]["ohm"] / ARM_R1_OHM
    arm = point["arm_v"] / (1 + gain)
    return {"pair": 3 * pair * noise_gain, "mirror": 3 * mirror * noise_gain,
            "arm_resistors": 3 * ratio * arm, "arm_switches": 3 * switch * arm}


def offset_samples(env, gain):
    """Offset referred to the Gilbert output for each seed, at vref mid."""
    text = Path(env["SIGNOFF_HEADER"]).read_text()
    folder = Path(env["SIGNOFF_DIR"])
    analysis = 'op\necho "result $&v(out) $&v(vref)"\n'
    values, cpu = [], 0.0
    for seed in (0, *SEEDS):
        header = folder / f"header_seed{seed}.spice"
        header.write_text(text if seed == 0 else mismatch.sample_header(text, seed))
        log, seconds = run(env, f"seed{seed}", VREF_CODES["mid"], False, analysis, header)
        cpu += seconds
        out, vref = result_line(log, f"seed {seed}", 2)
        values.append((out - vref) / gain)
    samples = np.array(values[1:]) - values[0]
    return samples, cpu


# ------------------------------------------------------------------------------
# main
# ------------------------------------------------------------------------------
def main():
    env = ngspice.environment()
    cpu = 0.0
    results = {}

    for code in VREF_CODES:
        pins, output, plot, seconds = dc_sweep(env, code, SMALL)
        cpu += seconds
        gain, offset = gain_and_offset(pins, output)
        results[f"gain_{code}"] = gain
        results[f"offset_mv_{code}"] = offset * 1e3
        if code == "mid":
            middle = np.argmin(np.abs(pins))
            results["supply_ua"] = -plot["i(vdd)"][middle] * 1e6

    pins, output, plot, seconds = dc_sweep(env, "mid", LARGE)
    cpu += seconds
    results["out_min_v"] = float(plot["v(out)"].min())
    results["out_max_v"] = float(plot["v(out)"].max())

    pins, output, plot, seconds = dc_sweep(env, "mid", HOLD_INPUT, hold=True)
    cpu += seconds
    results["hold_error_mv"] = float(np.abs(output).max() * 1e3)

    peaking, f3db, seconds = bandwidth(env, hold=False)
    cpu += seconds
    results["bandwidth_mhz"] = f3db / 1e6
    results["peaking_db"] = peaking

    peaking, f3db, seconds = bandwidth(env, hold=True)
    cpu += seconds
    results["hold_bandwidth_mhz"] = f3db / 1e6
    results["hold_peaking_db"] = peaking

    point, seconds = operating_point(env, "mid")
    cpu += seconds
    terms = pelgrom(point, results["gain_mid"])
    for name, value in terms.items():
        results[f"pelgrom_{name}_mv"] = value * 1e3
    results["pelgrom_3sigma_mv"] = mismatch.combine(terms) * 1e3
    if env["SIGNOFF_CORNER"] == "tt":
        samples, seconds = offset_samples(env, results["gain_mid"])
        cpu += seconds
        results["mc_samples"] = len(samples)
        results["mc_3sigma_mv"] = 3 * mismatch.sample_sigma(samples) * 1e3
        results["mc_worst_mv"] = float(np.abs(samples).max() * 1e3)

    for name, value in results.items():
        print(f"{name} = {value:.4g}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, rawfile.RawFileError, mismatch.MismatchError, KeyError) as error:
        print(f"loopamp bench failed: {error}", file=sys.stderr)
        sys.exit(1)
