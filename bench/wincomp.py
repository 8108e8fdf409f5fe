# ------------------------------------------------------------------------------
# wincomp.py  window and centring comparator testbench
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

from model import chop, mismatch, ngspice, rawfile
from gilbert import GILBERT_DROP

SOURCE_OHM = 25e3
RAMP_TIME  = 60e-6
RAMP_LOW   = 0.2
RAMP_HIGH  = 0.8
CODES      = (32, 0, 63)
OVERDRIVE  = 10e-3
STEP_HOLD  = 200e-9
STEP_EDGE  = 1e-9
OUTPUTS    = ("ctrl_lo", "ctrl_hi", "ctrl_up")
LOAD_LENGTH = 12.49
SEEDS      = range(1, 11)
SWEEP_MV   = 40
SWEEP_STEP = 0.4e-3

# ctrl_up input pair and load
UP_PAIR    = ("pfet_01v8_lvt", 16, 0.35)
UP_LOAD    = ("nfet_01v8", 1, 1)
UP_DEVICES = {"pair": "xcmp.xmu3.msky130_fd_pr__pfet_01v8_lvt",
              "load": "xcmp.xmu4.msky130_fd_pr__nfet_01v8"}

# chopped ctrl_up
CHOP_SEEDS  = range(1, 21)
CHOP_SPAN   = 50e-3
CHOP_STEP   = 2e-3
FINE_SPAN   = 1.5e-3
FINE_STEP   = 0.1e-3
CHOP_PERIOD = 200e-9
CHOP_EDGES  = 4
CHOP_RISE   = 100e-12
SETTLE_BAND = 0.1
KICK_WINDOW = 50e-9

STDCELLS   = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


# ------------------------------------------------------------------------------
# decks
# ------------------------------------------------------------------------------
def circuit(env, vctrl_source, code, header=None, held=False, chop_source=None):
    """Comparators with the real bias cell and DAC, each output loading a standard cell."""
    vdd = env["vdd"]
    chop_source = vdd if chop_source is None else chop_source
    load = f"sky130_fd_pr__res_high_po W=1.41 L={LOAD_LENGTH} mult=1 m=1"
    source = f"vsrc   src    0 {vctrl_source}"
    if held:
        source = "esrc   src    mid vref 0 1\nvdelta mid    0 0"
    codes = []
    for bit in range(6):
        level = 0 if (code >> bit) & 1 else vdd
        codes.append(f"vb{bit} bn{bit} 0 {level}")
        codes.append(f"xd{bit} bn{bit} vss vss vddl vddl c{bit} sky130_fd_sc_hd__inv_1")
    codes = "\n".join(codes)
    loads = "\n".join(f"xl_{name} {name} vss vss vddl vddl {name}_b sky130_fd_sc_hd__inv_1"
                      for name in OUTPUTS)
    return f""".include {header or env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.include {STDCELLS}
.options method=trap

* supplies
vdd    vdd    0 {{vdd}}
vbias  vddb   0 {{vdd}}
vlogic vddl   0 {{vdd}}
vss    vss    0 0

* bias cell and DAC at code {code}
ven    en_n   0 0
xen    en_n vss vss vddl vddl bias_en sky130_fd_sc_hd__inv_1
xbias  vddb vss bias_en nbias ntail vlo vhi nring bias
{codes}
xdac   vddb vss vss vss c0 c1 c2 c3 c4 c5 vref vref_dac

* amplifier on vref, its inputs at the Gilbert null behind the load resistance
vcm    cm     0 {{vdd-{GILBERT_DROP}}}
xrp    cm     pd_p 0 {load}
xrn    cm     pd_n 0 {load}
vhold  hold_n 0 {{vdd}}
xhold  hold_n vss vss vddl vddl ftl_hold sky130_fd_sc_hd__inv_1
xamp   vddb vss pd_p pd_n vref ftl_hold nbias amp loopamp

* vctrl through the loop filter impedance
{source}
rsrc   src    vctrl {SOURCE_OHM:.4g}

* comparators and their logic loads
xcmp   vdd vss vctrl vlo vhi vref nbias ctrl_lo ctrl_hi ctrl_up chop wincomp
{loads}

* chop from a logic gate, low unless driven. It stays last in the deck so
* that the seeded mismatch draws of every device above keep their order.
vchop  chop_n 0 {chop_source}
xchop  chop_n vss vss vddl vddl chop sky130_fd_sc_hd__inv_1
"""


def ramp_deck(env, code):
    vdd = env["vdd"]
    low, high = RAMP_LOW * vdd, RAMP_HIGH * vdd
    source = f"pwl(0 {low} 2u {low} {2e-6 + RAMP_TIME:.4e} {high} {2e-6 + 2 * RAMP_TIME:.4e} {low})"
    stop = 2e-6 + 2 * RAMP_TIME
    return f"""wincomp trip points on a slow vctrl triangle, code {code}
{circuit(env, source, code)}
.control
set filetype=binary
tran 5n {stop:.4e} 0 10n
write wincomp_ramp.raw v(vctrl) v(vlo) v(vhi) v(vref) v(ctrl_lo) v(ctrl_hi) v(ctrl_up) i(vdd)
.endc
.end
"""


def step_deck(env, centre, code):
    low, high = centre - OVERDRIVE, centre + OVERDRIVE
    points = [f"0 {low:.5f}"]
    level = low
    for index in range(1, 4):
        start = index * STEP_HOLD
        target = high if level == low else low
        points.append(f"{start:.4e} {level:.5f} {start + STEP_EDGE:.4e} {target:.5f}")
        level = target
    stop = 4 * STEP_HOLD
    return f"""wincomp ctrl_up decision time at {OVERDRIVE * 1e3:.0f} mV overdrive, code {code}
{circuit(env, 'pwl(' + ' '.join(points) + ')', code)}
.control
set filetype=binary
tran 0.1n {stop:.4e} 0 0.2n
write wincomp_step.raw v(vctrl) v(src) v(vref) v(ctrl_up)
.endc
.end
"""


# ------------------------------------------------------------------------------
# waveform helpers
# ------------------------------------------------------------------------------
def crossings(time, value, level, rising):
    above = value > level
    index = np.nonzero((above[1:] != above[:-1]) & (above[1:] == rising))[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def single(times, what):
    if len(times) != 1:
        raise ngspice.SimulationError(f"{what}: expected one edge, found {len(times)}")
    return times[0]


# ------------------------------------------------------------------------------
# measurements
# ------------------------------------------------------------------------------
def trip_points(env, folder, code):
    """Trip points of every output on the triangle, the ladder levels, vref and power."""
    vdd = env["vdd"]
    _, cpu = ngspice.run(ramp_deck(env, code), f"wincomp_ramp_{code}", folder)
    plot = rawfile.last(folder / "wincomp_ramp.raw")
    (folder / "wincomp_ramp.raw").rename(folder / f"wincomp_ramp_{code}.raw")
    time = plot.time
    vctrl = plot["v(vctrl)"]
    turn = 2e-6 + RAMP_TIME
    trips = {}
    for name in OUTPUTS:
        output = plot[f"v({name})"]
        up = crossings(time, output, vdd / 2, True)
        down = crossings(time, output, vdd / 2, False)
        # ctrl_lo falls on the rising ramp, the others rise on it
        if name == "ctrl_lo":
            on_rise, on_fall = single(down[down < turn], name), single(up[up > turn], name)
        else:
            on_rise, on_fall = single(up[up < turn], name), single(down[down > turn], name)
        trips[name] = (float(np.interp(on_rise, time, vctrl)), float(np.interp(on_fall, time, vctrl)))
    levels = {name: float(np.interp(turn, time, plot[f"v({name})"])) for name in ("vlo", "vhi", "vref")}

    supply = -plot["i(vdd)"]
    powers = []
    for when in (1.5e-6, 2e-6 + RAMP_TIME / 2, turn):
        window = (time > when - 0.2e-6) & (time < when)
        powers.append(supply[window].mean() * vdd)
    return trips, levels, max(powers), cpu


def decision(env, folder, centre, code):
    """Delays of ctrl_up after steps to 10 mV above and below centre."""
    vdd = env["vdd"]
    _, cpu = ngspice.run(step_deck(env, centre, code), f"wincomp_step_{code}", folder)
    plot = rawfile.last(folder / "wincomp_step.raw")
    (folder / "wincomp_step.raw").rename(folder / f"wincomp_step_{code}.raw")
    time = plot.time
    output = plot["v(ctrl_up)"]
    delays = []
    for index in range(1, 4):
        edge = index * STEP_HOLD + STEP_EDGE / 2
        rising = index % 2 == 1
        found = crossings(time, output, vdd / 2, rising)
        found = found[(found > edge) & (found < edge + STEP_HOLD)]
        if not found.size:
            raise ngspice.SimulationError(f"ctrl_up does not decide after the step at {edge * 1e9:.0f} ns")
        delays.append(found[0] - edge)
    return delays[0], delays[1], cpu


# ------------------------------------------------------------------------------
# ctrl_up offset
# ------------------------------------------------------------------------------
def offset_deck(env, header, code):
    """vctrl held at vref plus a swept difference, with the operating point first."""
    values = [f"@m.{device}[{key}]" for device in UP_DEVICES.values() for key in ("gm", "id")]
    span = SWEEP_MV * 1e-3
    return f"""wincomp ctrl_up offset, code {code}
{circuit(env, '', code, header, held=True)}
.control
op
echo "point {' '.join('$&' + value for value in values)}"
dc vdelta {-span} {span + SWEEP_STEP / 2} {SWEEP_STEP}
let trip = vdd / 2
meas dc up when v(ctrl_up)=trip rise=1
echo "trip $&up"
.endc
.end
"""


def up_offset(env, folder, header, name, code=32):
    log, cpu = ngspice.run(offset_deck(env, header, code), name, folder)
    rows = {line.split()[0]: line.split()[1:] for line in log.splitlines()
            if line.startswith(("point ", "trip "))}
    if len(rows.get("point", [])) != 4 or len(rows.get("trip", [])) != 1:
        raise ngspice.SimulationError(f"{name}: no operating point or trip line")
    gm_pair, id_pair, gm_load, id_load = (float(value) for value in rows["point"])
    return float(rows["trip"][0]), abs(gm_load / id_load) / abs(gm_pair / id_pair), cpu


def pelgrom(ratio):
    """3-sigma terms of the ctrl_up offset at its input, in volts."""
    table = mismatch.coefficients()
    model, width, length = UP_PAIR
    pair = mismatch.pair_sigma(mismatch.coefficient(table, f"vth0_sky130_fd_pr__{model}"), width, length)
    model, width, length = UP_LOAD
    load = mismatch.pair_sigma(mismatch.coefficient(table, f"vth0_sky130_fd_pr__{model}"), width, length,
                               scale=mismatch.nfet_01v8_scale(width, length))
    return {"pair": 3 * pair, "load": 3 * load * ratio}


# ------------------------------------------------------------------------------
# chopped ctrl_up
# ------------------------------------------------------------------------------
def chop_trip_deck(env, header, code):
    """Both thresholds, each swept coarse then fine in the direction the logic walks.

    With chop low the walk raises vref, so vctrl - vref falls, and with chop
    high it lowers vref. In both cases the raw ctrl_up falls at the threshold.
    """
    half = env["vdd"] / 2
    sweeps = []
    for phase, level, sign in (("low", env["vdd"], -1), ("high", 0, 1)):
        start, stop = -sign * CHOP_SPAN, sign * (CHOP_SPAN + CHOP_STEP / 2)
        sweeps.append(f"""alter vchop = {level}
dc vdelta {start:.4g} {stop:.4g} {sign * CHOP_STEP:.4g}
meas dc coarse_{phase} when v(ctrl_up)={half:.4g} fall=1
let fine_start = coarse_{phase} - {sign * FINE_SPAN:.4g}
let fine_stop = coarse_{phase} + {sign * (FINE_SPAN + FINE_STEP / 2):.4g}
dc vdelta $&fine_start $&fine_stop {sign * FINE_STEP:.4g}
write wincomp_chop_{phase}.raw v(vctrl) v(vref) v(ctrl_up)""")
    body = "\n".join(sweeps)
    return f"""wincomp chopped ctrl_up thresholds, code {code}
{circuit(env, '', code, header, held=True)}
.control
set filetype=binary
{body}
.endc
.end
"""


def chop_thresholds(env, folder, header, name, code=32):
    """vctrl - vref at the chop-low and chop-high thresholds, in volts."""
    _, cpu = ngspice.run(chop_trip_deck(env, header, code), name, folder)
    trips = []
    for phase in ("low", "high"):
        path = folder / f"wincomp_chop_{phase}.raw"
        plot = rawfile.last(path)
        path.rename(folder / f"{name}_{phase}.raw")
        try:
            trips.append(chop.walk_trip(plot["v(vctrl)"] - plot["v(vref)"], plot["v(ctrl_up)"],
                                        env["vdd"] / 2))
        except ValueError as error:
            raise ngspice.SimulationError(f"{name}, chop {phase}: {error}") from None
    return trips[0], trips[1], cpu


def chop_toggle_deck(env, level, code):
    """chop toggled every CHOP_PERIOD with vctrl held at level through the source resistance."""
    vdd = env["vdd"]
    points = [f"0 {vdd}"]
    value = vdd
    for index in range(1, CHOP_EDGES + 1):
        start = index * CHOP_PERIOD
        target = 0 if value == vdd else vdd
        points.append(f"{start:.4e} {value} {start + CHOP_RISE:.4e} {target}")
        value = target
    stop = (CHOP_EDGES + 1) * CHOP_PERIOD
    return f"""wincomp chop toggles at vctrl {level:.5f} V, code {code}
{circuit(env, f'{level:.6f}', code, chop_source='pwl(' + ' '.join(points) + ')')}
.control
set filetype=binary
tran 0.02n {stop:.4e} 0 0.05n
write wincomp_toggle.raw v(vctrl) v(src) v(vref) v(chop) v(ctrl_up)
.endc
.end
"""


def chop_toggles(env, folder, centre, code=32):
    """Settling of ctrl_up, peak kick and charge on vctrl for every chop edge, both overdrives."""
    vdd = env["vdd"]
    settles, peaks, charges, references = [], [], [], []
    total = 0.0
    for sign in (1, -1):
        name = f"wincomp_toggle_{'above' if sign > 0 else 'below'}"
        _, cpu = ngspice.run(chop_toggle_deck(env, centre + sign * OVERDRIVE, code), name, folder)
        total += cpu
        path = folder / "wincomp_toggle.raw"
        plot = rawfile.last(path)
        path.rename(folder / f"{name}.raw")
        time = plot.time
        edges = np.sort(np.concatenate([crossings(time, plot["v(chop)"], vdd / 2, rising)
                                        for rising in (True, False)]))
        if edges.size != CHOP_EDGES:
            raise ngspice.SimulationError(f"{name}: {edges.size} chop edges, {CHOP_EDGES} driven")

        # chop high swaps the inputs, so ctrl_up follows the sign of vref - vctrl
        high = np.arange(1, CHOP_EDGES + 1) % 2 == 1
        finals = np.where(high == (sign > 0), 0.0, vdd)
        try:
            settles += list(chop.settle_times(time, plot["v(ctrl_up)"], edges, finals, SETTLE_BAND * vdd))
            peaks += list(chop.kicks(time, plot["v(vctrl)"], plot["v(src)"], edges, KICK_WINDOW))
            charges += list(chop.kick_charges(time, plot["v(vctrl)"], plot["v(src)"], SOURCE_OHM,
                                              edges, KICK_WINDOW))

            # vref has no ideal source to compare with, so its level before the first edge serves
            vref = plot["v(vref)"]
            before = np.full(time.size, np.interp(edges[0] - CHOP_RISE, time, vref))
            references += list(chop.kicks(time, vref, before, edges, KICK_WINDOW))
        except ValueError as error:
            raise ngspice.SimulationError(f"{name}: {error}") from None
    return (max(settles), chop.worst_magnitude(peaks), chop.worst_magnitude(charges),
            chop.worst_magnitude(references), total)


def main():
    env = ngspice.environment()
    folder = Path(env["SIGNOFF_DIR"])
    results = {}
    total = 0.0

    for code in CODES:
        trips, levels, power, cpu = trip_points(env, folder, code)
        total += cpu
        vref = levels["vref"]
        offset = (sum(trips["ctrl_up"]) / 2 - vref) * 1e3
        rise, fall, cpu = decision(env, folder, vref, code)
        total += cpu
        if code != CODES[0]:
            results[f"offset_up_mv_code{code}"] = offset
            results[f"decide_up_ns_code{code}"] = max(rise, fall) * 1e9
            continue

        for name, short in zip(OUTPUTS, ("lo", "hi", "up")):
            upper, lower = trips[name]
            results[f"trip_{short}_rising_v"] = upper
            results[f"trip_{short}_falling_v"] = lower
            results[f"hyst_{short}_mv"] = (upper - lower) * 1e3
        results.update(levels)
        centre = vref
        results["offset_lo_mv"] = (trips["ctrl_lo"][1] - levels["vlo"]) * 1e3
        results["offset_hi_mv"] = (trips["ctrl_hi"][0] - levels["vhi"]) * 1e3
        results["offset_up_mv"] = offset
        results["power_uw"] = power * 1e6
        results["decide_up_rise_ns"] = rise * 1e9
        results["decide_up_fall_ns"] = fall * 1e9

    # ctrl_up offset by Pelgrom and by seeded samples
    text = Path(env["SIGNOFF_HEADER"]).read_text()
    nominal, ratio, cpu = up_offset(env, folder, env["SIGNOFF_HEADER"], "wincomp_offset")
    total += cpu
    terms = pelgrom(ratio)
    for name, value in terms.items():
        results[f"pelgrom_up_{name}_mv"] = value * 1e3
    results["pelgrom_up_3sigma_mv"] = mismatch.combine(terms) * 1e3
    if env["SIGNOFF_CORNER"] == "tt":
        samples = []
        for seed in SEEDS:
            header = folder / f"header_seed{seed}.spice"
            header.write_text(mismatch.sample_header(text, seed))
            trip, _, cpu = up_offset(env, folder, header, f"wincomp_seed{seed}")
            total += cpu
            samples.append(trip - nominal)
        results["mc_samples"] = len(samples)
        results["mc_up_3sigma_mv"] = 3 * mismatch.sample_sigma(samples) * 1e3
        results["mc_up_worst_mv"] = float(np.abs(samples).max() * 1e3)

    # chopped ctrl_up, nominal and over the seeded samples
    low, high, cpu = chop_thresholds(env, folder, env["SIGNOFF_HEADER"], "wincomp_chop")
    total += cpu
    results["trip_chop_low_mv"] = low * 1e3
    results["trip_chop_high_mv"] = high * 1e3
    results["offset_chop_mv"] = chop.chopped_offset(low, high) * 1e3
    if env["SIGNOFF_CORNER"] == "tt":
        residuals, trips = [], []
        for seed in CHOP_SEEDS:
            header = folder / f"header_seed{seed}.spice"
            header.write_text(mismatch.sample_header(text, seed))
            low, high, cpu = chop_thresholds(env, folder, header, f"wincomp_chop_seed{seed}")
            total += cpu
            residuals.append(chop.chopped_offset(low, high))
            trips += [low, high]
        results["chop_samples"] = len(residuals)
        results["offset_chop_3sigma_mv"] = 3 * mismatch.sample_sigma(residuals) * 1e3
        results["offset_chop_worst_mv"] = abs(chop.worst_magnitude(residuals)) * 1e3
        results["offset_up_worst_mv"] = abs(chop.worst_magnitude(trips)) * 1e3

    settle, kick, charge, reference, cpu = chop_toggles(env, folder, centre)
    total += cpu
    results["chop_settle_ns"] = settle * 1e9
    results["chop_kick_mv"] = kick * 1e3
    results["chop_charge_fc"] = charge * 1e15
    results["chop_kick_vref_mv"] = reference * 1e3

    for key, value in results.items():
        print(f"{key} = {value:.5g}")
    print(f"cpu_s = {total:.3g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, rawfile.RawFileError, mismatch.MismatchError, KeyError,
            ValueError) as error:
        print(f"wincomp bench failed: {error}", file=sys.stderr)
        sys.exit(1)
