# ------------------------------------------------------------------------------
# edge_model.py  edge-by-edge model of the injection-locked loop
# ------------------------------------------------------------------------------
from dataclasses import dataclass, field, replace
from functools import cached_property
from itertools import count

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq

COARSE_STEP = 4
TIE_SPAN    = 5
ALIGN_REACH = 24
ALIGN_HOLDS = 40
TWO_PI = 2 * np.pi
STAGES = 4


# ------------------------------------------------------------------------------
# Closed-form loop figures
# ------------------------------------------------------------------------------
def k_dc(k_pd, k_amp, f_zero, k_vco, ratio):
    """DC loop gain at the detector (1/s), with K_VCO in Hz/V at the output."""
    return k_pd * k_amp * f_zero * TWO_PI * k_vco / ratio


def attenuation(r1, r2):
    """F(inf)/F(0) of the lag-lead filter."""
    return r2 / (r1 + r2)


def bl_mhz(kdc, a):
    """Noise bandwidth B_L = K_DC a / 4."""
    return kdc * a / 4 / 1e6


def pull_in_pct(kdc, a, fref):
    """Pull-in range K_DC sqrt(2a) as a share of the reference frequency."""
    return 100 * kdc * np.sqrt(2 * a) / (TWO_PI * fref)


def static_phase_error(offset, k_pd, dw, kdc):
    """Offset over K_PD plus dw over K_DC (rad)."""
    return offset / k_pd + dw / kdc


def sawtooth_dj(error, ratio, t0):
    """Peak-to-peak of the injection sawtooth, N eps T0 (s)."""
    return abs(ratio * error * t0)


def spur_dbc(dj_pp, f0):
    """First sideband of a carrier whose phase is a sawtooth of dj_pp peak-to-peak.

    With x = f0 dj_pp the sideband is x / (1 - x) of the carrier, exactly for
    a linear ramp, which is 20 log10(x) for small x.
    """
    x = f0 * dj_pp
    return 20 * np.log10(x / (1 - x))


def wrap(angle):
    return (angle + np.pi) % TWO_PI - np.pi


# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------
@dataclass
class Detector:
    """Gilbert cycle-average output against div8 lag from its null (rad)."""
    phases: np.ndarray
    volts: np.ndarray
    null: float
    slope: float

    def __post_init__(self):
        order = np.argsort(wrap(np.asarray(self.phases, float)))
        self.phases = wrap(np.asarray(self.phases, float))[order]
        self.volts = np.asarray(self.volts, float)[order]

    def output(self, lag):
        return np.interp(wrap(lag), self.phases, self.volts, period=TWO_PI)


@dataclass
class Amplifier:
    """Gain and input offset about vref, at the DAC levels measured."""
    vref: np.ndarray
    gain: np.ndarray
    offset: np.ndarray
    low: float
    high: float

    def gain_at(self, vref):
        return float(np.interp(vref, self.vref, self.gain))

    def offset_at(self, vref):
        return float(np.interp(vref, self.vref, self.offset))

    def output(self, vd, vref):
        out = vref + self.gain_at(vref) * (vd + self.offset_at(vref))
        return np.clip(out, self.low, self.high)


@dataclass
class Filter:
    """R1 in series, R2 and C to ground, C3 on vctrl."""
    r1: float
    r2: float
    c: float
    c3: float
    _cache: dict = field(default_factory=dict, repr=False, compare=False)

    @property
    def a(self):
        return attenuation(self.r1, self.r2)

    def matrices(self, period):
        if period not in self._cache:
            r1, r2, c, c3 = self.r1, self.r2, self.c, self.c3
            A = np.array([[-(1 / r1 + 1 / r2) / c3, 1 / (r2 * c3)],
                          [1 / (r2 * c), -1 / (r2 * c)]])
            B = np.array([1 / (r1 * c3), 0.0])
            block = np.zeros((3, 3))
            block[:2, :2], block[:2, 2] = A, B
            E = expm(block * period)
            self._cache[period] = (A, B, E[:2, :2], E[:2, 2])
        return self._cache[period]

    def step(self, vctrl, node, u, period):
        """Exact RC solution over one cycle at constant input u.

        Returns vctrl and the R2-C node at the end, and the mean of vctrl.
        """
        if self.c3 <= 0:
            tau = (self.r1 + self.r2) * self.c
            decay = np.exp(-period / tau)
            node_end = u + (node - u) * decay
            node_mean = u + (node - u) * tau / period * (1 - decay)
            share = self.r2 / (self.r1 + self.r2)
            return (share * u + (1 - share) * node_end, node_end,
                    share * u + (1 - share) * node_mean)
        A, B, Phi, Gamma = self.matrices(period)
        z = np.array([vctrl, node])
        z_end = Phi @ z + Gamma * u
        z_mean = np.linalg.solve(A, z_end - z - B * u * period) / period
        return z_end[0], z_end[1], z_mean[0]


@dataclass
class Ring:
    """Free-running ring about its tuning point (Hz, Hz/V)."""
    code: int
    vctrl: float
    frequency: float
    kvco: float
    kvdd: float
    vdd: float

    def frequency_at(self, vctrl, vdd=None):
        vdd = self.vdd if vdd is None else vdd
        return self.frequency + self.kvco * (vctrl - self.vctrl) + self.kvdd * (vdd - self.vdd)

    def vctrl_for(self, frequency, vdd=None):
        vdd = self.vdd if vdd is None else vdd
        return self.vctrl + (frequency - self.frequency - self.kvdd * (vdd - self.vdd)) / self.kvco


@dataclass
class Injection:
    """Advance of the ring (s, positive earlier) against the pulse phase (T0)."""
    phases: np.ndarray
    advances: np.ndarray
    period: float

    def __post_init__(self):
        folded = np.asarray(self.phases, float) % 0.5
        order = np.argsort(folded)
        self.phases = folded[order]
        self.advances = np.asarray(self.advances, float)[order]
        if len(self.phases) < 8:
            raise ValueError(f"phase response has {len(self.phases)} points, 8 or more needed")

    def advance(self, phase):
        return np.interp(np.mod(phase, 0.5), self.phases, self.advances, period=0.5)

    def stable_zeros(self, samples=4000):
        """Phases in one half period where the advance falls through zero, with beta."""
        grid = np.arange(samples) / samples * 0.5
        values = np.interp(grid, self.phases, self.advances, period=0.5)
        ahead = np.roll(values, -1)
        found = []
        for index in np.flatnonzero((values > 0) & (ahead <= 0)):
            here, next_value = values[index], ahead[index]
            zero = grid[index] + (0.5 / samples) * here / (here - next_value)
            slope = (next_value - here) / (0.5 / samples)
            found.append((float(zero % 0.5), float(-slope / self.period)))
        return found

    def hold_pct(self, ratio):
        """Free-running error that one pulse a cycle can hold, slow and fast."""
        scale = 100 / (ratio * self.period)
        return max(self.advances.max(), 0) * scale, max(-self.advances.min(), 0) * scale


# ------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------
@dataclass
class State:
    psi: float
    vctrl: float
    node: float
    code: int


@dataclass
class Loop:
    detector: Detector
    amplifier: Amplifier
    loop_filter: Filter
    ring: Ring
    injection: Injection
    dac: np.ndarray
    fref: float
    ratio: int = 8
    dt: float = 0.0
    comparator_offset: float = 0.0
    first_edge_offset: float = 0.0
    align_null: float = 0.0

    # derived constants
    @property
    def tref(self):
        return 1 / self.fref

    @property
    def t0(self):
        return 1 / (self.ratio * self.fref)

    @property
    def kdc(self):
        k_amp = self.amplifier.gain_at(self.ring.vctrl)
        return k_dc(self.detector.slope, k_amp, 1.0, self.ring.kvco, self.ratio)

    @property
    def a(self):
        return self.loop_filter.a

    @property
    def bl_mhz(self):
        return bl_mhz(self.kdc, self.a)

    @property
    def pull_in_pct(self):
        return pull_in_pct(self.kdc, self.a, self.fref)

    @cached_property
    def zero(self):
        zeros = self.injection.stable_zeros()
        if not zeros:
            raise ValueError("phase response has no stable zero")
        return max(zeros, key=lambda item: item[1])

    @property
    def design_null(self):
        """Gilbert null of the design, 90 degrees plus one ring stage (rad)."""
        return np.pi / 2 + TWO_PI / (STAGES * 2 * self.ratio)

    @cached_property
    def psi_null(self):
        """Ring phase at the pulse (T0 after an s2p crossing) that puts div8 on the null.

        With pdref matched to the injection path and the null at its design
        value, the pulse centre falls on the stage-1 crossing, one stage
        before s2p. A late pdref (dt > 0) or a late null moves the ring later
        against the pulse.
        """
        excess = (self.detector.null - self.design_null) / TWO_PI * self.tref
        return 1 - 1 / (2 * STAGES) - (self.dt + excess) / self.t0

    def with_offset(self, error, vctrl):
        """Copy whose free-running error at vctrl is error."""
        shift = self.ratio * self.fref * (1 + error) - self.ring.frequency_at(vctrl)
        return replace(self, ring=replace(self.ring, frequency=self.ring.frequency + shift))

    def with_amplifier_offset(self, shift):
        """Copy whose amplifier input offset is shift higher at every vref (V)."""
        amplifier = replace(self.amplifier, offset=np.asarray(self.amplifier.offset) + shift)
        return replace(self, amplifier=amplifier)

    def matched(self, code, error, vctrl, step=5e-4, steps=40):
        """Copy whose locked equilibrium at code sits at vctrl with free-running
        error there, as a settled transistor run read it.

        The ring's frequency takes the error and the amplifier's input offset
        the rest of the tracking loop's own, so the code that centring picks
        afterwards carries both. The offset is bracketed outward from zero in
        steps of step, because the lock exists only inside the hold range.
        """
        loop = self.with_offset(error, vctrl)

        def miss(shift):
            state = loop.with_amplifier_offset(shift).equilibrium(code)
            return None if state is None else state.vctrl - vctrl

        here = miss(0.0)
        if here is None:
            raise ValueError(f"no equilibrium at vref code {code}")
        if here == 0:
            return loop
        for sign in (1, -1):
            last, value = 0.0, here
            for index in range(1, steps + 1):
                shift = sign * index * step
                ahead = miss(shift)
                if ahead is None:
                    break
                if np.sign(ahead) != np.sign(value):
                    found = brentq(lambda offset: miss(offset), last, shift, xtol=1e-8)
                    return loop.with_amplifier_offset(found)
                last, value = shift, ahead
        raise ValueError(f"no amplifier offset within {steps * step:g} V puts vctrl at "
                         f"{vctrl:.6g} V at vref code {code}")

    # one reference cycle
    def lag(self, psi):
        """Lag of div8 behind its null at the detector (rad)."""
        return wrap(TWO_PI * (self.psi_null - psi) / self.ratio)

    def error(self, vctrl):
        return self.ring.frequency_at(vctrl) / (self.ratio * self.fref) - 1

    def cycle(self, state, inject=True):
        return self.advance(state, inject)[0]

    def advance(self, state, inject=True):
        """One reference cycle: pulse, detector, amplifier, filter, ring.
        Returns the next state and the mean of vctrl over the cycle.

        The detector sees the ring at mid-cycle, after the kick of the pulse
        and half of the walk that the ring makes over the cycle.
        """
        kick = float(self.injection.advance(state.psi)) / self.t0 if inject else 0.0
        walk = self.ring.frequency_at(state.vctrl) * self.tref - self.ratio
        vd = float(self.detector.output(self.lag(state.psi + kick + walk / 2)))
        u = float(self.amplifier.output(vd, self.dac[state.code]))
        vctrl, node, mean = self.loop_filter.step(state.vctrl, state.node, u, self.tref)
        psi = state.psi + kick + self.ring.frequency_at(mean) * self.tref - self.ratio
        return State(psi, vctrl, node, state.code), mean

    # equilibrium
    def drift(self, psi, vref, inject):
        """Ring phase gained per cycle, in T0, with vctrl at its DC value.

        At a fixed point the walk over the cycle cancels the kick, so the
        detector sees the ring half a kick after psi, as in cycle().
        """
        kick = self.injection.advance(psi) / self.t0 if inject else 0.0
        vd = self.detector.output(self.lag(psi + kick / 2))
        vctrl = self.amplifier.output(vd, vref)
        return kick + self.ring.frequency_at(vctrl) * self.tref - self.ratio, vctrl

    def equilibrium(self, code, inject=True, samples=4001):
        """Stable fixed point nearest the null, at one vref code."""
        vref = self.dac[code]
        grid = self.psi_null + np.linspace(-0.5, 0.5, samples)
        values = self.drift(grid, vref, inject)[0]
        spacing = grid[1] - grid[0]
        points = []
        for index in range(samples - 1):
            here, ahead = values[index], values[index + 1]
            if here > 0 >= ahead:
                slope = (ahead - here) / spacing
                if -2 < slope < 0:
                    points.append(brentq(lambda value: self.drift(value, vref, inject)[0],
                                         grid[index], grid[index + 1], xtol=1e-13))
        if not points:
            return None
        psi = min(points, key=lambda value: abs(value - self.psi_null))
        _, vctrl = self.drift(psi, vref, inject)
        return State(float(psi), float(vctrl), float(vctrl), code)

    def reads_up(self, vctrl, code, chop=False):
        """ctrl_up as the logic reads it, inverted back when the inputs are swapped."""
        vref = self.dac[code]
        if chop:
            return not vref - vctrl > self.comparator_offset
        return vctrl - vref > self.comparator_offset

    def turn(self, code, inject, chop=False, step=1):
        """Walk vref in steps of step codes toward vctrl until the sign turns.

        Returns the lower code of the last pair across which it turned.
        """
        direction = None
        for _ in range(len(self.dac)):
            state = self.equilibrium(code, inject)
            if state is None:
                raise ValueError(f"no equilibrium at vref code {code}")
            up = self.reads_up(state.vctrl, code, chop)
            if direction is not None and up != direction:
                return code - step if direction else code
            direction = up
            following = code + (step if up else -step)
            if not 0 <= following < len(self.dac):
                return code
            code = following
        raise ValueError(f"centring did not turn in {len(self.dac)} steps")

    def centre(self, code, inject=False):
        """Chopped centring: the mean of the turns with the inputs direct and swapped."""
        coarse = self.turn(code, inject, step=COARSE_STEP)
        direct = self.turn(coarse, inject)
        swapped = self.turn(direct, inject, chop=True)
        return self.equilibrium((direct + swapped + 1) // 2, inject)

    def first_edge(self, psi):
        """Shift of the first stage-2 edge after a pulse at ring phase psi against
        the undisturbed ring (s, positive late): the pulse's retard plus the
        part of the kick that stage 1's local bias gives back later."""
        return -float(self.injection.advance(psi)) + self.first_edge_offset

    def align_up(self, psi, offset=0.0):
        """Alignment detector's reading: vref up where the first edge comes before its null."""
        return self.first_edge(psi) < self.align_null + offset

    def align_readings(self, code, offset=0.0):
        """The detector's reading with chop low and with chop high at code, each
        True where vref must rise; offset is the single-state offset with chop
        low (s), reversed with chop high."""
        state = self.equilibrium(code, inject=True)
        if state is None:
            raise ValueError(f"no equilibrium at vref code {code}")
        return self.align_up(state.psi, offset), self.align_up(state.psi, -offset)

    def tie_reach(self, code, span=None):
        """Earliest and latest first edge (s) of a walk on ties alone, span
        fine codes down and up from code, as a stuck detector takes it. A
        higher code makes the first edge later, so a walk that meets a code
        with no lock, or with the lock at another lock point, reads -inf below
        and +inf above."""
        span = TIE_SPAN if span is None else span
        here = self.equilibrium(code, inject=True)
        if here is None:
            raise ValueError(f"no equilibrium at vref code {code}")
        point = self.lock_point(here.psi)
        ends = []
        for direction in (-1, 1):
            edges = [self.first_edge(here.psi)]
            for other in range(code + direction, code + direction * (span + 1), direction):
                state = self.equilibrium(other, inject=True) if 0 <= other < len(self.dac) else None
                if state is None or self.lock_point(state.psi) != point:
                    edges.append(direction * np.inf)
                    break
                edges.append(self.first_edge(state.psi))
            ends.append(min(edges) if direction < 0 else max(edges))
        return tuple(ends)

    def align_centre(self, code, offset=0.0):
        """Equilibrium after the logic's first centring round in lock from
        TRACK's code; a round that fails leaves TRACK's code."""
        reached, _ = self.align_walk(code, lambda at: self.align_readings(at, offset))
        return self.equilibrium(reached, inject=True)

    def align_walk(self, code, read, coarse=True):
        """One centring round in lock as the logic walks it, from code.

        read(code) gives the two chop states' readings there (True for vref
        up, None for no majority). Returns the code reached and whether the
        round failed, in which case the code is the one it started from.
        """
        home = anchor = code
        agreed = reversed = moved = fine_last = False
        rise, was = None, (None, None)
        edges, found = [None, None], [False, False]
        for holds in count():
            now = tuple(read(code))
            lower = code - 1 if rise else code
            for index in range(2):
                if fine_last and None not in (now[index], was[index]) and now[index] != was[index]:
                    edges[index], found[index] = lower, True
            was = now
            if all(found):
                return (edges[0] + edges[1] + 2) // 2, False

            agree = now[0] is not None and now[0] == now[1]
            if moved and not fine_last:
                direction = not rise
            elif moved:
                direction = rise
            else:
                direction = now[0] is not False
            back = not agreed and not reversed and abs(code + (1 if direction else -1) - anchor) > TIE_SPAN
            if agree:
                direction = now[0]
            elif back:
                direction, reversed = not direction, True
            size = COARSE_STEP if agree and coarse and (not moved or direction == rise) else 1
            following = code + size if direction else code - size
            reach = 2 * TIE_SPAN + 2 if agreed else TIE_SPAN
            if (not 0 <= following < len(self.dac) or abs(following - home) > ALIGN_REACH
                    or holds == ALIGN_HOLDS or (not agree and abs(following - anchor) > reach)):
                return home, True
            if agree:
                anchor, agreed = code, True
            code, rise, moved = following, direction, True
            fine_last, coarse = size == 1, size == COARSE_STEP

    def predict(self, start_code=None):
        start_code = len(self.dac) // 2 if start_code is None else start_code
        track = self.centre(start_code)
        locked = self.align_centre(track.code)
        error = self.error(locked.vctrl)
        dj = sawtooth_dj(error, self.ratio, self.t0)
        zero, beta = self.zero
        return {
            "band": self.ring.code,
            "code": locked.code,
            "track_code": track.code,
            "vref": float(self.dac[locked.code]),
            "vctrl": locked.vctrl,
            "node": locked.node,
            "psi": locked.psi,
            "phase": locked.psi % 1.0,
            "lock_point": self.lock_point(locked.psi),
            "divider": self.divider_state(locked.psi),
            "error": error,
            "dj": dj,
            "spur": spur_dbc(dj, self.ratio * self.fref) if dj > 0 else -np.inf,
            "zero": zero,
            "beta": beta,
            "state": locked,
        }

    def lock_point(self, psi):
        """Which of the 16 lock points a reference period holds, 0 at the null."""
        return int(np.floor(2 * (psi - self.psi_null) + 0.5)) % (2 * self.ratio)

    def divider_state(self, psi):
        """Ring cycles since the div8 edge at the null, modulo N."""
        return int(np.floor(psi - self.psi_null + 0.5)) % self.ratio

    def slow_mode(self, state, inject=True, delta=(1e-4, 1e-4, 1e-4)):
        """Time constant of the slowest mode of the cycle map about state (s).

        The Jacobian of one reference cycle in psi (T0), vctrl and the filter
        node (V) is taken by central differences, and the eigenvalue of
        largest modulus sets the decay a cycle.
        """
        def vector(value):
            return np.array([value.psi, value.vctrl, value.node])

        jacobian = np.zeros((3, 3))
        for column, step in enumerate(delta):
            offset = np.zeros(3)
            offset[column] = step
            ahead = vector(self.cycle(State(*(vector(state) + offset), state.code), inject))
            behind = vector(self.cycle(State(*(vector(state) - offset), state.code), inject))
            jacobian[:, column] = (ahead - behind) / (2 * step)
        decay = float(np.max(np.abs(np.linalg.eigvals(jacobian))))
        if not 0 < decay < 1:
            raise ValueError(f"the cycle map about this state is not stable (|lambda| {decay:.6g})")
        return -self.tref / np.log(decay)

    # runs
    def run(self, state, cycles, inject=True):
        """Cycle by cycle from state, at a fixed vref code."""
        trace = np.zeros((cycles, 4))
        for index in range(cycles):
            state = self.cycle(state, inject)
            trace[index] = state.psi, state.vctrl, state.node, state.code
        return state, trace

    def capture(self, error, psi=None, track_cycles=3000, inject_cycles=2000, centring=8,
                hold=64, window=64, seed=1):
        """Cold capture from a precharged filter at vref mid.

        The ring runs error away from 8 fref at vref mid. TRACK centres vref
        as the logic does: coarse steps every centring cycles until the sign
        turns, coarse steps after the sign has held hold cycles until a held
        sign points back across the last step, fine steps every centring
        cycles until the sign turns with the comparator's inputs direct, the
        same with them swapped after coarse steps to the first turn, and vref
        at the mean of the two fine turns. TRACK
        ends once the lock point and count have held for window cycles after
        that. Injection then runs for inject_cycles.
        """
        code = len(self.dac) // 2
        vref = float(self.dac[code])
        loop = self.with_offset(error, vref)
        if psi is None:
            psi = loop.psi_null + np.random.default_rng(seed).uniform(0, loop.ratio)
        state = State(psi, vref, vref, code)
        points, track_end, centred_at = [], None, None
        phase, direction, held, timer, last_up, direct_edge = "coarse", None, 0, 0, None, None
        for index in range(track_cycles):
            state = loop.cycle(state, inject=False)
            points.append((state.psi, state.vctrl, state.node, state.code))
            code = state.code
            up = loop.reads_up(state.vctrl, code, chop=phase in ("swap", "swapped"))
            held = held + 1 if up == last_up else 1
            last_up, timer = up, timer + 1

            if phase == "held":
                if held >= hold:
                    if direction is not None and up != direction:
                        phase, direction, timer = "direct", None, 0
                    else:
                        code, direction, held = code + (COARSE_STEP if up else -COARSE_STEP), up, 0
            elif phase != "done" and timer >= centring:
                timer = 0
                if direction is not None and up != direction:
                    edge = code - 1 if direction else code
                    if phase == "coarse":
                        phase, direction, held = "held", None, 0
                    elif phase == "direct":
                        phase, direction, direct_edge = "swap", None, edge
                    elif phase == "swap":
                        phase, code, direction = "swapped", code + (1 if up else -1), up
                    else:
                        code, phase, centred_at = (direct_edge + edge + 1) // 2, "done", index
                else:
                    size = COARSE_STEP if phase in ("coarse", "swap") else 1
                    code, direction = code + (size if up else -size), up
            state = replace(state, code=min(max(code, 0), len(loop.dac) - 1))

            if centred_at is not None and index - centred_at >= window:
                recent = np.array(points[-window:])
                same = len({loop.lock_point(value) for value in recent[:, 0]}) == 1
                count_error = (recent[-1, 0] - recent[0, 0]) / ((window - 1) * loop.ratio)
                if same and abs(count_error) < 1 / 128:
                    track_end = index + 1
                    break
        state, locked = loop.run(state, inject_cycles, inject=True)
        final = loop.equilibrium(state.code, inject=True)
        half = loop.ratio / 2
        return {
            "track_cycles": track_end,
            "trace": np.vstack([np.array(points), locked]),
            "final": state,
            "lock_point": loop.lock_point(state.psi),
            "settled": final is not None and
                       abs((state.psi - final.psi + half) % loop.ratio - half) < 0.01,
            "loop": loop,
        }

    def phase_step(self, step, cycles=3000, prediction=None):
        """Reference phase step of step (s) from lock; phase error per cycle in T0."""
        prediction = self.predict() if prediction is None else prediction
        locked = prediction["state"]
        state = replace(locked, psi=locked.psi + step / self.t0)
        _, trace = self.run(state, cycles, inject=True)
        return trace[:, 0] - locked.psi

    def step_trace(self, step, cycles, prediction=None):
        """Reference phase step of step (s) from lock, cycle by cycle from
        the first moved pulse: psi at each pulse before its kick (T0) and the
        mean vctrl of the cycle that the pulse starts (V)."""
        prediction = self.predict() if prediction is None else prediction
        state = replace(prediction["state"], psi=prediction["state"].psi + step / self.t0)
        psi, vctrl = np.zeros(cycles), np.zeros(cycles)
        for index in range(cycles):
            psi[index] = state.psi
            state, vctrl[index] = self.advance(state)
        return psi, vctrl


def settling_time(errors, tref, fraction=0.05):
    """Time after which the error stays within fraction of its first value (s)."""
    errors = np.asarray(errors, float)
    if not len(errors) or errors[0] == 0:
        raise ValueError("step response is empty or starts at zero")
    outside = np.flatnonzero(np.abs(errors) > fraction * abs(errors[0]))
    if len(outside) and outside[-1] == len(errors) - 1:
        raise ValueError(f"step response has not settled within {len(errors)} cycles")
    return (outside[-1] + 1 if len(outside) else 0) * tref
