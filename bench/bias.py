# ------------------------------------------------------------------------------
# bias.py  bias cell testbench
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

from model import ngspice, rawfile

NBIAS_LOADS = 24
NTAIL_LOADS = 4
RING_TAILS  = 120
RAMP        = 100e-9
DISABLE_AT  = 1.5e-6
ENABLE_AT   = 2.5e-6
STOP        = 3.5e-6
EDGE        = 50e-12
TOLERANCE   = 0.02
STDCELLS    = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


# ------------------------------------------------------------------------------
# decks
# ------------------------------------------------------------------------------
def common(env, supply, enable_low):
    """Cell, gate loads and bias_en driver, with one unit device of each kind measured."""
    loads = []
    for index in range(NBIAS_LOADS - 1):
        loads.append(f"xln{index} drain nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1")
    for index in range(NTAIL_LOADS - 1):
        loads.append(f"xlt{index} drain ntail vss vss sky130_fd_pr__nfet_01v8 W=2 L=1")
    loads.append(f"xlr drain nring vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 m={RING_TAILS}")
    loads = "\n".join(loads)
    return f""".include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.include {STDCELLS}
.options method=trap

* supplies
vcell  vdd    0 {supply}
vlogic vddl   0 {supply}
vss    vss    0 0
edrain drain  0 vddl 0 0.5

* bias_en from a standard cell
vin    en_n   0 {enable_low}
xdrv   en_n vss vss vddl vddl bias_en sky130_fd_sc_hd__inv_1

* cell under test
xbias  vdd vss bias_en nbias ntail vlo vhi nring bias

* unit devices: one of each measured, the rest as gate load
vmn    drain  dn 0
vmt    drain  dt 0
vmr    drain  dr 0
xun    dn nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1
xut    dt ntail vss vss sky130_fd_pr__nfet_01v8 W=2 L=1
xur    dr nring vss vss sky130_fd_pr__nfet_01v8 W=2 L=1
{loads}
"""


def static_deck(env):
    return f"""bias operating point
{common(env, '{vdd}', 0)}
.control
op
let unit_nbias = i(vmn)
let unit_ntail = i(vmt)
let unit_nring = i(vmr)
let ladder_lo = v(vlo)
let ladder_hi = v(vhi)
let supply = i(vcell)
print unit_nbias unit_ntail unit_nring ladder_lo ladder_hi supply
alter vin dc={env['vdd']}
op
let disabled = i(vcell)
let nbias_off = v(nbias)
let ntail_off = v(ntail)
let nring_off = v(nring)
print disabled nbias_off ntail_off nring_off
.endc
.end
"""


def startup_deck(env):
    high = env["vdd"]
    supply = f"pwl(0 0 {RAMP:.3e} {{vdd}})"
    enable_low = (f"pwl(0 0 {DISABLE_AT:.4e} 0 {DISABLE_AT + EDGE:.4e} {high} "
                  f"{ENABLE_AT:.4e} {high} {ENABLE_AT + EDGE:.4e} 0)")
    return f"""bias start-up after a supply ramp, disable and enable
{common(env, supply, enable_low)}
.control
set filetype=binary
tran 1n {STOP:.4e} 0 1n
write bias_startup.raw v(vdd) v(bias_en) v(nbias) v(ntail) v(nring) i(vmn) i(vmt) i(vmr) i(vcell)
.endc
.end
"""


def state_deck(env):
    return f"""bias start-up from a wrong initial state
{common(env, '{vdd}', 0)}
.ic v(nbias)={{vdd}} v(ntail)={{vdd}} v(xbias.pbias)=0 v(xbias.drive)=0 v(vlo)=0 v(vhi)=0
+ v(nring)=0 v(xbias.pring)={{vdd}} v(xbias.vt_gate)=0
.control
set filetype=binary
tran 1n 1u 0 1n
write bias_state.raw v(nbias) v(ntail) v(nring) i(vmn) i(vmt) i(vmr)
.endc
.end
"""


# ------------------------------------------------------------------------------
# waveform helpers
# ------------------------------------------------------------------------------
def crossing(time, value, level, rising, after=0.0):
    above = value > level
    index = np.nonzero((above[1:] != above[:-1]) & (above[1:] == rising) & (time[1:] > after))[0]
    if not index.size:
        raise ngspice.SimulationError(f"no {'rising' if rising else 'falling'} crossing of {level:.3g}")
    first = index[0]
    fraction = (level - value[first]) / (value[first + 1] - value[first])
    return time[first] + fraction * (time[first + 1] - time[first])


def settled(time, value, final, start, stop):
    """Last time in [start, stop] at which value is outside the tolerance band."""
    window = (time >= start) & (time <= stop)
    outside = np.abs(value[window] - final) > TOLERANCE * abs(final)
    if not outside.any():
        return start
    if outside[-1]:
        raise ngspice.SimulationError("current still outside its band at the end of the window")
    return time[window][np.nonzero(outside)[0][-1] + 1]


def pairs(time, value):
    """Mean of neighbouring samples, which removes the two-step ringing of trap."""
    return (time[1:] + time[:-1]) / 2, (value[1:] + value[:-1]) / 2


def value_at(time, value, when):
    return float(np.interp(when, time, value))


# ------------------------------------------------------------------------------
# measurements
# ------------------------------------------------------------------------------
def main():
    env = ngspice.environment()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = env["vdd"]
    results = {}
    total = 0.0

    # operating point
    text, cpu = ngspice.run(static_deck(env), "bias_static", folder)
    total += cpu
    found = ngspice.figures(text)
    current_n, current_t, current_r, vlo, vhi, supply = ngspice.require(
        found, "unit_nbias", "unit_ntail", "unit_nring", "ladder_lo", "ladder_hi", "supply")
    results["i_nbias_ua"] = current_n * 1e6
    results["i_ntail_ua"] = current_t * 1e6
    results["i_nring_ua"] = current_r * 1e6
    results["vlo"] = vlo
    results["vhi"] = vhi
    results["i_supply_ua"] = -supply * 1e6
    disabled, nbias_off, ntail_off, nring_off = ngspice.require(
        found, "disabled", "nbias_off", "ntail_off", "nring_off")
    results["i_disabled_na"] = -disabled * 1e9
    results["nbias_disabled_mv"] = nbias_off * 1e3
    results["ntail_disabled_mv"] = ntail_off * 1e3
    results["nring_disabled_mv"] = nring_off * 1e3

    # supply ramp, disable, enable
    _, cpu = ngspice.run(startup_deck(env), "bias_startup", folder)
    total += cpu
    plot = rawfile.last(folder / "bias_startup.raw")
    time = plot.time
    supply_up = crossing(time, plot["v(vdd)"], 0.9 * vdd, True)
    enabled = crossing(time, plot["v(bias_en)"], vdd / 2, True, after=ENABLE_AT - 10e-9)
    _, unit_n = pairs(time, plot["i(vmn)"])
    _, unit_r = pairs(time, plot["i(vmr)"])
    time, unit_t = pairs(time, plot["i(vmt)"])
    units = (unit_n, unit_t, unit_r)
    end_on = DISABLE_AT - 50e-9
    ramp_done = max(settled(time, unit, value_at(time, unit, end_on), 0, end_on) for unit in units)
    results["startup_ramp_ns"] = (ramp_done - supply_up) * 1e9

    end_on = STOP - 20e-9
    enable_done = max(settled(time, unit, value_at(time, unit, end_on), enabled, end_on)
                      for unit in units)
    results["startup_enable_ns"] = (enable_done - enabled) * 1e9

    # wrong initial state, enabled throughout
    _, cpu = ngspice.run(state_deck(env), "bias_state", folder)
    total += cpu
    plot = rawfile.last(folder / "bias_state.raw")
    _, unit_n = pairs(plot.time, plot["i(vmn)"])
    _, unit_r = pairs(plot.time, plot["i(vmr)"])
    time, unit_t = pairs(plot.time, plot["i(vmt)"])
    end_on = time[-1] - 20e-9
    state_done = max(settled(time, unit, value_at(time, unit, end_on), 0, end_on)
                     for unit in (unit_n, unit_t, unit_r))
    results["startup_state_ns"] = state_done * 1e9

    for key, value in results.items():
        print(f"{key} = {value:.5g}")
    print(f"cpu_s = {total:.3g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, rawfile.RawFileError, KeyError) as error:
        print(f"bias bench failed: {error}", file=sys.stderr)
        sys.exit(1)
