# ------------------------------------------------------------------------------
# plant.py  analog core seen by the logic, cycle by cycle
# ------------------------------------------------------------------------------
from dataclasses import dataclass, field, replace

import numpy as np

from model.edge_model import (STAGES, TWO_PI, Amplifier, Detector, Filter, Injection, Loop, Ring,
                              State)
from model.ring_tune import window_limits

PRECHARGE_TAU = 75e-9
BIAS_START    = 110e-9
BAND_CODES    = 64

# div4 toggles where u = 2 (ring phase - psi_null) crosses 2.5 modulo 4
DIV4_PERIOD   = 4.0
DIV4_EDGE     = 2.5


@dataclass
class Controls:
    bias_en: int
    ftl_hold: int
    inj_en: int
    band: int
    vref_code: int
    chop: int = 0
    align_chop: int = 0


@dataclass
class Cycle:
    div4_toggles: list
    div4_level: int
    code: tuple
    ctrl_up: int
    ctrl_lo: int
    ctrl_hi: int
    align_late: int
    first_edge: float
    psi: float
    vctrl: float
    error: float
    lock_point: int
    running: bool


# ------------------------------------------------------------------------------
# Band model
# ------------------------------------------------------------------------------
def band_frequency(bands, code):
    """Frequency at mid-window of any code, interpolated in period between measured codes."""
    codes = np.array(sorted(bands), float)
    periods = np.array([1 / bands[int(code)] for code in codes])
    return 1 / float(np.interp(code, codes, periods))


def lock_taps(u):
    """(div8, div4, div2, pol3) at u half ring periods from the null.

    pol3 is taken in the polarity that makes the code count up with the lock
    point. With floor(u + 0.5) mod 2 the code would step by 3 on every odd
    lock point and by 1 on every even one.
    """
    count = int(np.floor((u + 1.5) / 2)) % 8
    pol3 = int(np.floor(u - 0.5)) % 2
    return (count >> 2) & 1, (count >> 1) & 1, count & 1, pol3


def code_value(code):
    div8, div4, div2, pol3 = code
    return 8 * div8 + 4 * div4 + 2 * div2 + pol3


def div4_right(u):
    return int(np.floor((u + 1.5) / DIV4_PERIOD)) % 2


def div4_left(u):
    return (int(np.ceil((u + 1.5) / DIV4_PERIOD)) - 1) % 2


def ramp_toggles(u_start, u_end, t_start, t_end):
    """Times where u, linear from u_start at t_start to u_end at t_end, crosses a div4 edge."""
    if u_end <= u_start:
        return []
    first = int(np.floor((u_start - DIV4_EDGE) / DIV4_PERIOD)) + 1
    last = int(np.ceil((u_end - DIV4_EDGE) / DIV4_PERIOD)) - 1
    edges = DIV4_EDGE + DIV4_PERIOD * np.arange(first, last + 1)
    return list(t_start + (edges - u_start) / (u_end - u_start) * (t_end - t_start))


# ------------------------------------------------------------------------------
# Plant
# ------------------------------------------------------------------------------
@dataclass
class Plant:
    params: dict
    fref: float = 100e6
    seed: int = 1
    band: int = None
    kvco_scale: float = 1.0
    offset: float = 0.0
    ftl_gain: float = 1.0
    up_offset: float = None
    chop_residual: float = 0.0
    amp_offset: float = 0.0
    align_offset: float = 0.0
    align_stuck: int = None
    dt_offset: float = 0.0
    _loops: dict = field(default_factory=dict, repr=False)

    def __post_init__(self):
        fitted = self.params["loop"]
        self.bands = dict(self.params["bands"])

        # Another reference rate keeps the fit with fref changed. The pulse's
        # advance scales with the ring period, because the phase response is
        # measured in seconds at the fitted rate.
        scale = fitted.fref / self.fref
        injection = fitted.injection
        injection = Injection(phases=injection.phases, advances=injection.advances * scale,
                              period=injection.period * scale)
        self.loop = replace(fitted, fref=self.fref, injection=injection)
        self.fitted_band = band_frequency(self.bands, fitted.ring.code)
        self.v_lo, self.v_hi = window_limits(fitted.ring.vdd)

        random = np.random.default_rng(self.seed)
        self.band = int(random.integers(BAND_CODES)) if self.band is None else int(self.band)
        self.psi = self.loop.psi_null + random.uniform(0, self.loop.ratio)
        self.vctrl = 0.0
        self.node = 0.0
        self.bias_time = None
        self.stopped = False
        self.forced = None

    # case knobs
    def slip(self, half_periods):
        self.psi += half_periods / 2

    def stop(self):
        self.stopped = True

    def start(self):
        self.stopped = False

    def force(self, error):
        self.forced = error

    # ring of one band
    def ring(self, code):
        """Fitted ring scaled in frequency, K_VCO and supply gain to the band's mid-window."""
        fitted = self.params["loop"].ring
        scale = band_frequency(self.bands, code) / self.fitted_band * (1 + self.offset)
        return Ring(code=code, vctrl=fitted.vctrl, frequency=fitted.frequency * scale,
                    kvco=fitted.kvco * scale * self.kvco_scale, kvdd=fitted.kvdd * scale,
                    vdd=fitted.vdd)

    def loop_at(self, code):
        key = (code, self.kvco_scale, self.offset, self.ftl_gain, self.amp_offset, self.dt_offset)
        if key not in self._loops:
            detector = self.loop.detector
            detector = Detector(phases=detector.phases, volts=detector.volts * self.ftl_gain,
                                null=detector.null, slope=detector.slope * self.ftl_gain)
            amplifier = replace(self.loop.amplifier, offset=self.loop.amplifier.offset + self.amp_offset)
            self._loops[key] = replace(self.loop, ring=self.ring(code), detector=detector,
                                       amplifier=amplifier, dt=self.loop.dt + self.dt_offset)
        return self._loops[key]

    def u(self, psi):
        return 2 * (psi - self.loop.psi_null)

    # one reference cycle
    def step(self, controls):
        tref = 1 / self.fref
        ratio = self.loop.ratio
        band = self.band = int(controls.band)
        vref = float(self.loop.dac[int(controls.vref_code)])
        loop = self.loop_at(band)

        # bias start-up
        if controls.bias_en:
            self.bias_time = 0.0 if self.bias_time is None else self.bias_time
            start = min(max(BIAS_START - self.bias_time, 0.0), tref)
            self.bias_time += tref
        else:
            self.bias_time, start = None, tref
        running = not self.stopped and start < tref

        psi = self.psi
        level = div4_left(self.u(psi))

        # ring phase over the cycle: the pulse's kick, then a linear ramp
        kick, psi_end, injected = 0.0, None, False
        if not running:
            advance = 0.0
            self.hold_or_precharge(controls, vref, tref)
        elif self.forced is not None:
            advance = ratio * (1 + self.forced) * (tref - start) * self.fref
            self.hold_or_precharge(controls, vref, tref)
        elif controls.ftl_hold or start > 0:
            mean = self.hold_or_precharge(controls, vref, tref, start)
            advance = loop.ring.frequency_at(mean) * (tref - start)
        else:
            inject = bool(controls.inj_en)
            kick = float(loop.injection.advance(psi)) / loop.t0 if inject else 0.0
            injected = inject
            state = State(psi, self.vctrl, self.node, int(controls.vref_code))
            state, _ = loop.advance(state, inject)
            psi_end, self.vctrl, self.node = state.psi, state.vctrl, state.node
            advance = psi_end - psi + ratio

        # psi drops whole multiples of N, which move no tap
        if psi_end is None:
            psi_end = psi + advance - ratio * round(advance / ratio)

        # div4 toggles
        toggles = []
        if running:
            u_kicked = self.u(psi + kick)
            if div4_right(u_kicked) != level:
                toggles.append(0.0)
            toggles += ramp_toggles(u_kicked, self.u(psi + advance), start, tref)
        self.psi = psi_end

        # alignment detector, raw: its two windows change roles with align_chop,
        # and late is high where the first edge comes after the null
        first_edge, align_late = 0.0, 0
        if injected:
            first_edge = loop.first_edge(psi)
            offset = self.align_offset if not controls.align_chop else -self.align_offset
            align_late = int(loop.align_up(psi, offset) == bool(controls.align_chop))
        if self.align_stuck is not None:
            align_late = int(self.align_stuck)

        powered = bool(controls.bias_en)
        error = self.forced if self.forced is not None and running else \
            loop.ring.frequency_at(self.vctrl) / (ratio * self.fref) - 1
        return Cycle(div4_toggles=sorted(toggles), div4_level=level,
                     code=lock_taps(self.u(psi_end)),
                     ctrl_up=int(powered and self.comparator(vref, controls.chop)),
                     ctrl_lo=int(powered and self.vctrl < self.v_lo),
                     ctrl_hi=int(powered and self.vctrl > self.v_hi),
                     align_late=align_late, first_edge=float(first_edge),
                     psi=float(psi_end), vctrl=float(self.vctrl), error=float(error),
                     lock_point=loop.lock_point(psi_end), running=running)

    def comparator(self, vref, chop):
        """Raw ctrl_up: with chop high the inputs are swapped and the offset moves by the residual."""
        offset = self.loop.comparator_offset if self.up_offset is None else self.up_offset
        if chop:
            return vref - self.vctrl > offset + self.chop_residual
        return self.vctrl - vref > offset

    def hold_or_precharge(self, controls, vref, tref, start=0.0):
        """Filter through one cycle outside the loop; returns the mean of vctrl from start.

        The precharge needs the bias, which also supplies the DAC.
        """
        if not (controls.ftl_hold and controls.bias_en):
            return self.vctrl
        begin, end = np.exp(-start / PRECHARGE_TAU), np.exp(-tref / PRECHARGE_TAU)
        span = tref - start
        mean = vref + (self.vctrl - vref) * (PRECHARGE_TAU * (begin - end) / span
                                             if span > 0 else begin)
        self.vctrl = vref + (self.vctrl - vref) * end
        self.node = vref + (self.node - vref) * end
        return mean


# ------------------------------------------------------------------------------
# Plant from design values
# ------------------------------------------------------------------------------
DESIGN_KEYS = ("fref", "k_pd", "k_amp", "kvco", "kvdd", "vdd", "r1", "r2", "c", "c3", "v_lo", "v_hi",
               "beta", "zero", "dt", "top_band", "top_step")


def design_params(values, generator="design values"):
    """Loop and bands built from design values, in the form params.load gives.

    The Gilbert cell is a triangle of slope k_pd with its null at the design
    value, the injection a sine over half a ring period whose slope at the
    stable zero gives beta, and band code k runs at top_band / (1 + k top_step)
    at mid-window.
    """
    missing = [key for key in DESIGN_KEYS if key not in values]
    if missing:
        raise ValueError(f"design values lack {', '.join(missing)}")
    fref, ratio = values["fref"], 8
    t0 = 1 / (ratio * fref)

    lags = np.linspace(-np.pi, np.pi, 64, endpoint=False)
    volts = values["k_pd"] * (np.pi / 2 - np.abs(np.abs(lags) - np.pi / 2)) * np.sign(lags)
    null = np.pi / 2 + TWO_PI / (STAGES * 2 * ratio)
    detector = Detector(phases=lags, volts=volts, null=null, slope=values["k_pd"])

    middle = (values["v_lo"] + values["v_hi"]) / 2
    levels = np.array([values["v_lo"], middle, values["v_hi"]])
    amplifier = Amplifier(vref=levels, gain=np.full(3, values["k_amp"]), offset=np.zeros(3),
                          low=0.0, high=values["vdd"])

    bands = {code: values["top_band"] / (1 + values["top_step"] * code) for code in range(BAND_CODES)}
    code = min(bands, key=lambda key: abs(bands[key] - ratio * fref))
    ring = Ring(code=code, vctrl=middle, frequency=bands[code], kvco=values["kvco"],
                kvdd=values["kvdd"], vdd=values["vdd"])

    phases = np.arange(32) / 32 * 0.5
    peak = values["beta"] * t0 / (2 * TWO_PI)
    injection = Injection(phases=phases, advances=-peak * np.sin(2 * TWO_PI * (phases - values["zero"])),
                          period=t0)

    loop = Loop(detector=detector, amplifier=amplifier,
                loop_filter=Filter(r1=values["r1"], r2=values["r2"], c=values["c"], c3=values["c3"]),
                ring=ring, injection=injection, dac=np.linspace(values["v_lo"], values["v_hi"], 256),
                fref=fref, ratio=ratio, dt=values["dt"])
    return {"loop": loop, "bands": bands, "generator": generator}
