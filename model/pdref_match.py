# ------------------------------------------------------------------------------
# pdref_match.py  pdref replica delay against the path it replicates
# ------------------------------------------------------------------------------
import os
from pathlib import Path

import numpy as np

from model import measure, ngspice, rawfile

ROOT              = Path(__file__).resolve().parent.parent
SOURCE_OHM        = 50
REF_EDGE          = 200e-12
RING_OHM          = 1000
RING_EDGE         = 150e-12
PAD_F             = 50e-15
SETTLE_STEP       = 50e-12
SETTLE_TIME       = 4e-6
SETTLE_EXTENSIONS = 2
FINE_STEP         = 10e-12
FINE_CYCLES       = 12
FINE_SKIP         = 4
RATIO             = 8
SERVO_NODES       = ("vservo", "avgp", "avgn")
SETTLE_BAND       = 2e-3
SETTLE_WINDOW     = 1e-6
AVERAGE           = 10

UNIT_NFET = ("sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 "
             "nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1")


# ------------------------------------------------------------------------------
# edge arithmetic
# ------------------------------------------------------------------------------
def _edges(values, name, minimum=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < minimum:
        raise ValueError(f"{name}: {array.size} edges, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return array


def last_before(edges, moments, name="edges"):
    """For each moment, the latest edge at or before it."""
    edges = _edges(edges, name)
    position = np.searchsorted(edges, moments, side="right") - 1
    if np.any(position < 0):
        raise ValueError(f"a moment at {np.min(moments):.4e} s has no {name} edge before it")
    return edges[position]


def first_after(edges, moments, name="edges"):
    """For each moment, the earliest edge after it."""
    edges = _edges(edges, name)
    position = np.searchsorted(edges, moments, side="right")
    if np.any(position >= len(edges)):
        raise ValueError(f"a moment at {np.max(moments):.4e} s has no {name} edge after it")
    return edges[position]


def pulse_centre(refclk, rises, falls, minimum=3):
    """Mean delay from each rising refclk edge to the centre of the pulse it starts."""
    refclk = _edges(refclk, "refclk", 2)
    rises = _edges(rises, "pulse rises", minimum)
    falls = _edges(falls, "pulse falls", minimum)
    ends = first_after(falls, rises, "pulse fall")
    following = np.append(rises[1:], np.inf)
    if np.any(ends >= following):
        raise ValueError("a pulse has a second rise before its fall")
    if np.any(ends - rises > 0.5 * np.min(np.diff(refclk))):
        raise ValueError("a pulse lasts more than half a reference cycle: rises and falls swapped?")
    centre = (rises + ends) / 2
    return float(np.mean(centre - last_before(refclk, rises, "refclk")))


def traced_delay(outputs, *chain, minimum=3):
    """Mean delay from the first edge of a ripple chain to the output edge it causes.

    chain lists the stages from the output back to the input, for example
    (div4, q1, clk0); each output edge is traced to the latest edge of the
    next stage before it.
    """
    outputs = _edges(outputs, "outputs", minimum)
    cause = outputs
    for index, stage in enumerate(chain):
        cause = last_before(stage, cause, f"stage {index + 1}")
    return float(np.mean(outputs - cause))


def replica(refclk, rises, falls, period, minimum=3):
    """Delay of the replica's rising edge, its duty and the shift of its high-time centre.

    rises and falls are the crossings of pdref - pdref_b. The detector null
    sits at the centre of the high time, a quarter period after the rising
    edge at 50% duty, so a duty error moves the null by (duty - 0.5) T / 2.
    """
    if not np.isfinite(period) or period <= 0:
        raise ValueError(f"period must be positive, got {period!r}")
    refclk = _edges(refclk, "refclk", 2)
    rises = _edges(rises, "replica rises", minimum + 1)
    falls = _edges(falls, "replica falls", minimum)
    starts = rises[:-1]
    ends = first_after(falls, starts, "replica fall")
    if np.any(ends >= rises[1:]):
        raise ValueError("the replica rises twice without falling")
    cycle = np.diff(rises)
    if np.any(np.abs(cycle / period - 1) > 0.02):
        raise ValueError(f"replica cycles of {cycle.min():.4e} to {cycle.max():.4e} s "
                         f"against a period of {period:.4e} s")
    delay = starts - last_before(refclk, starts, "refclk")
    if np.any(delay > period / 2):
        raise ValueError(f"the replica rises {np.max(delay):.4e} s after refclk, more than half "
                         "a period: pdref and pdref_b swapped?")
    duty = (ends - starts) / cycle
    return {
        "delay": float(np.mean(delay)),
        "duty": float(np.mean(duty)),
        "centre_shift": float((np.mean(duty) - 0.5) * period / 2),
    }


def duty(rises, falls, minimum=3):
    """Mean high fraction of a clock from its rising and falling crossings."""
    rises = _edges(rises, "rises", minimum + 1)
    falls = _edges(falls, "falls", minimum)
    ends = first_after(falls, rises[:-1], "fall")
    if np.any(ends >= rises[1:]):
        raise ValueError("the clock rises twice without falling")
    return float(np.mean((ends - rises[:-1]) / np.diff(rises)))


def combine(replica_delay, pulse, outbuf, divider):
    """dt = replica minus path; positive when pdref is late."""
    path = pulse + outbuf + divider
    return {"dt": replica_delay - path, "path": path, "replica": replica_delay,
            "pulse": pulse, "outbuf": outbuf, "divider": divider}


# ------------------------------------------------------------------------------
# decks
# ------------------------------------------------------------------------------
def _library():
    return (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) /
            "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")


def _source(fref):
    period = 1 / fref
    width = period / 2 - REF_EDGE
    return (f"pulse(0 {{vdd}} {period / 4:.6e} {REF_EDGE:.3e} {REF_EDGE:.3e} "
            f"{width:.6e} {period:.6e})")


def _ring(fref):
    period = 1 / (RATIO * fref)
    width = period / 2 - RING_EDGE
    shape = f"{RING_EDGE:.3e} {RING_EDGE:.3e} {width:.6e} {period:.6e}"
    return (f"vrp    srcp   0 pulse({{0.05*vdd}} {{0.95*vdd}} {period / 4:.6e} {shape})\n"
            f"vrn    srcn   0 pulse({{0.95*vdd}} {{0.05*vdd}} {period / 4:.6e} {shape})")


def deck(header, netlist, fref, stop, step, servo=None, path=True):
    """Reference path, replica and Gilbert load; with path, the ring-side cells too.

    servo holds settled voltages of the duty servo nodes to start from;
    without it the servo starts at vdd/2.
    """
    if servo:
        preset = " ".join(f"v(xpd.{node})={value:.5f}" for node, value in servo.items())
    else:
        preset = "v(xpd.vservo)={vdd/2}"
    ring = ""
    if path:
        ring = f"""
* ring node pair through the stage output resistance
{_ring(fref)}
rrp    srcp   inp {RING_OHM}
rrn    srcn   inn {RING_OHM}

* clk0 buffer, pad load and divider
xclk   vdd_ob vss  inp inn clk0 outbuf
cpad   clk0   0    {PAD_F:.3e}
xdiv   vdd_dv vss  clk0 div4 div8 div8_b div8
xlogd  div4   vss  vss vdd_lg vdd_lg logic_d sky130_fd_sc_hd__inv_1
"""
    else:
        ring = """
* divider held still: the Gilbert quad sees static gates
vd8    div8   0 {vdd}
vd8b   div8_b 0 0
"""
    saved = "v(refclk) v(pdref) v(pdref_b) v(inj) " + " ".join(f"v(xpd.{node})" for node in SERVO_NODES)
    if path:
        saved += " v(inp) v(inn) v(clk0) v(xdiv.q1) v(div4) v(div8) v(div8_b)"
    return f"""pdref replica against the injection and divider path at {fref / 1e6:g} MHz
.include {header}
.include {netlist}
.include {_library()}
.include {ROOT / 'spice' / 'div8.spice'}
.options method=trap

* supplies, one for each block
vrb    vdd_rb 0 {{vdd}}
vpd    vdd_pd 0 {{vdd}}
vpg    vdd_pg 0 {{vdd}}
vob    vdd_ob 0 {{vdd}}
vdv    vdd_dv 0 {{vdd}}
vgc    vdd_gc 0 {{vdd}}
vlg    vdd_lg 0 {{vdd}}
vss    vss    0 0
vring  ring   0 {{vdd/2}}

* reference from a 50 ohm generator
vgen   gen    0 {_source(fref)}
rgen   gen    ref_in {SOURCE_OHM}
xrb    vdd_rb vss ref_in refclk refbuf
xlogr  refclk vss vss vdd_lg vdd_lg logic_r sky130_fd_sc_hd__inv_1

* injection pulse into the stage-1 switch gate
xen    vss    vss vss vdd_lg vdd_lg inj_en sky130_fd_sc_hd__inv_1
xpg    vdd_pg vss refclk inj_en inj pulsegen
xsw    ring   ring inj vss inj_switch

* replica and the detector that loads it and div8
xpd    vdd_pd vss refclk pdref pdref_b pdref
xgc    vdd_gc vss pdref pdref_b div8 div8_b ntail outp outn gilbert

* tail bias stand-in: 0.5 V across the bias cell's resistor
vlad   lad    0 0.5
xrt    lad    rts 0 sky130_fd_pr__res_high_po W=1.41 L=217 mult=1 m=1
vrt    rts    0 0
ftail  vdd_gc ntail vrt 1
xnt    ntail  ntail 0 0 {UNIT_NFET}
{ring}
.ic {preset}

.control
set filetype=binary
tran {step / 5:.3e} {stop:.6e} 0 {step:.3e}
write pdref_match.raw {saved}
.endc
.end
"""


# ------------------------------------------------------------------------------
# runs
# ------------------------------------------------------------------------------
def _rises(plot, vector, level):
    return measure.crossings(plot.time, plot[vector], level, "rise")


def _falls(plot, vector, level):
    return measure.crossings(plot.time, plot[vector], level, "fall")


def _after(edges, start):
    return edges[edges >= start]


def settle(header, netlist, folder, vdd, fref, start=None, length=SETTLE_TIME):
    """Settled servo node voltages and duty from coarse runs of the given length.

    The servo starts at vdd/2 with the averages at their operating point, or
    from start (servo node voltages) where given. vservo must hold within
    SETTLE_BAND over the last SETTLE_WINDOW, which is longer than the ringing
    period of the servo, so that a run ending on a turning point of its
    ringing is not taken as settled. The servo is slow at ss and -40 C, so a
    run that ends still moving is continued from its last servo node
    voltages, at most SETTLE_EXTENSIONS times.
    """
    period = 1 / fref
    stop = round(length * fref) * period
    if stop < SETTLE_WINDOW + (AVERAGE + 2) * period:
        raise ValueError(f"a settling run of {length:.3e} s is shorter than its window")
    begin = stop - (AVERAGE + 2) * period
    window = round(SETTLE_WINDOW * fref)
    servo, cpu = (dict(start) if start else None), 0.0
    for run_index in range(SETTLE_EXTENSIONS + 1):
        name = f"pdref_settle_{fref / 1e6:g}" + (f"_{run_index}" if run_index else "")
        _, spent = ngspice.run(deck(header, netlist, fref, stop, SETTLE_STEP, servo, path=False),
                               name, folder)
        cpu += spent
        raw = Path(folder) / f"{name}.raw"
        (Path(folder) / "pdref_match.raw").replace(raw)
        plot = rawfile.last(raw)
        if plot.time[-1] < 0.999 * stop:
            raise ngspice.SimulationError(f"{name}: run ended at {plot.time[-1]:.3e} s of {stop:.3e} s")
        servo = {node: float(plot[f"v(xpd.{node})"][-1]) for node in SERVO_NODES}
        movement = np.ptp(plot["v(xpd.vservo)"][plot.time >= stop - window * period])
        if movement <= SETTLE_BAND:
            break
    else:
        raise ngspice.SimulationError(f"{name}: vservo still moves by {movement * 1e3:.1f} mV "
                                      f"over the last {window} cycles of run {run_index + 1}")

    difference = plot["v(pdref)"] - plot["v(pdref_b)"]
    settled = replica(_rises(plot, "v(refclk)", vdd / 2),
                      _after(measure.crossings(plot.time, difference, 0, "rise"), begin),
                      _after(measure.crossings(plot.time, difference, 0, "fall"), begin),
                      period, AVERAGE)
    settled["runs"] = run_index + 1
    return servo, settled, cpu


def dt(header, netlist, folder, vdd, fref, start=None, length=SETTLE_TIME):
    """Replica minus path at one reference rate, with its parts, duty and CPU seconds.

    start and length are those of settle().
    """
    servo, settled, cpu_settle = settle(header, netlist, folder, vdd, fref, start, length)

    period = 1 / fref
    stop = FINE_CYCLES * period
    name = f"pdref_match_{fref / 1e6:g}"
    _, cpu = ngspice.run(deck(header, netlist, fref, stop, FINE_STEP, servo), name, folder)
    raw = Path(folder) / f"{name}.raw"
    (Path(folder) / "pdref_match.raw").replace(raw)
    plot = rawfile.last(raw)
    if plot.time[-1] < 0.999 * stop:
        raise ngspice.SimulationError(f"{name}: run ended at {plot.time[-1]:.3e} s of {stop:.3e} s")

    begin = FINE_SKIP * period
    half = vdd / 2
    refclk = _rises(plot, "v(refclk)", half)
    difference = plot["v(pdref)"] - plot["v(pdref_b)"]
    rep = replica(refclk,
                  _after(measure.crossings(plot.time, difference, 0, "rise"), begin),
                  _after(measure.crossings(plot.time, difference, 0, "fall"), begin),
                  period)

    pulse = pulse_centre(refclk, _after(_rises(plot, "v(inj)", half), begin),
                         _falls(plot, "v(inj)", half))

    ring = measure.crossings(plot.time, plot["v(inp)"] - plot["v(inn)"], 0, "rise")
    clk0 = _rises(plot, "v(clk0)", half)
    outbuf = traced_delay(_after(clk0, begin), ring)

    divided = plot["v(div8)"] - plot["v(div8_b)"]
    div8 = measure.crossings(plot.time, divided, 0, "rise")
    divider = traced_delay(_after(div8, begin), _rises(plot, "v(div4)", half),
                           _rises(plot, "v(xdiv.q1)", half), clk0)
    div8_duty = duty(_after(div8, begin), measure.crossings(plot.time, divided, 0, "fall"), 2)

    result = combine(rep["delay"], pulse, outbuf, divider)
    result.update(duty=settled["duty"], centre_shift=settled["centre_shift"], vservo=servo["vservo"],
                  servo=servo,
                  div8_duty=div8_duty, null_shift=(settled["duty"] - div8_duty) * period / 2,
                  settle_runs=settled["runs"], cpu=cpu_settle + cpu)
    return result
