# ------------------------------------------------------------------------------
# harness.py  control logic closed around the plant model
# ------------------------------------------------------------------------------
import heapq
from collections import deque
from dataclasses import dataclass

from cocotb.simtime import get_sim_time
from cocotb.triggers import ReadOnly, Timer

from model.plant import Controls, code_value, lock_taps

# ------------------------------------------------------------------------------
# Logic map
# ------------------------------------------------------------------------------
BIAS, SEARCH, TRACK, INJECT, LOCKED, FAIL = range(6)
STATE_NAMES = ("BIAS", "SEARCH", "TRACK", "INJECT", "LOCKED", "FAIL", "6", "7")

CONTROL, BAND, VREF, STATUS, STATE, MONITOR_LO, MONITOR_HI, ALIGN = range(8)

START         = 1 << 0
BAND_OVERRIDE = 1 << 1
AUTO_RESTART  = 1 << 2

LOCK        = 1 << 0
SEARCH_FAIL = 1 << 1
TRACK_FAIL  = 1 << 2
NO_COUNT    = 1 << 3
ST_FAIL     = 1 << 4
CTRL_LO     = 1 << 5
CTRL_HI     = 1 << 6
LOST        = 1 << 7

ALIGN_FAIL  = 1 << 0
ALIGN_WALK, ALIGN_WATCH, ALIGN_HELD = range(3)

OUTPUTS = ("band", "vref_code", "chop", "align_chop", "bias_en", "ftl_hold", "inj_en", "lock", "st_fail", "reg_rdata")
TAPS    = ("tap_div8", "tap_div4", "tap_div2", "tap_pol3")

# ------------------------------------------------------------------------------
# Core timing
# ------------------------------------------------------------------------------
# A refclk edge of the bench stands for both the reference edge that makes the
# pulse and the logic's edge after its clock tree. The capture flops change the
# taps TAP_DELAY after it, so the logic takes each new code one edge after its
# pulse. On silicon the tree is longer than TAP_DELAY and the same edge may take
# it, but the synchroniser can give either edge, and the later one costs a cycle.
TAP_DELAY = 300               # ps, pulse edge to the capture flops' outputs


class UnknownOutput(AssertionError):
    pass


@dataclass
class Request:
    write: bool
    addr: int
    data: int = 0
    value: int = None
    done: bool = False


@dataclass
class Sample:
    """What one reference cycle showed: the logic after its edge, the plant over the cycle."""
    cycle: int
    band: int
    vref_code: int
    bias_en: int
    ftl_hold: int
    inj_en: int
    lock: int
    st_fail: int
    state: int
    status: int
    code: int                 # the plant's code at the cycle's end, captured by the next pulse
    tap: int                  # the taps as the edge that ends the cycle samples them
    ctrl_up: int
    error: float
    vctrl: float
    first_edge: float


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
class Bench:
    """Drives the logic's clock, taps and comparators from a plant, one reference cycle at a time.

    Time runs in steps of 1 ps. Every refclk edge sits at round(k T) from the
    bench's origin, so a period that is no whole number of picoseconds keeps
    its mean. The logic's outputs are read in the read-only phase after each
    rising edge, which is what the analog core sees over the cycle that follows.

    Unless a register access is queued, the register port reads STATE and
    STATUS on alternate cycles, so both are known with a lag of one or two
    cycles and no bench step has to stop for them.
    """

    def __init__(self, dut, plant, fref):
        self.dut = dut
        self.plant = plant
        self.fref = fref
        self.period = 1e12 / fref
        self.k = 0
        self.origin = None

        self.requests = deque()
        self.presented = None
        self.poll = True
        self.poll_turn = 0

        self.div4 = 0
        self.toggles = []
        self.div4_delay = 0
        self.div4_rises = 0
        self.last_rise = None
        self.ref_running = True
        self.watch = None
        self.captured = None
        self.tap = 0

        self.state = None
        self.status = None
        self.outputs = {}
        self.last = None
        self.trace = []
        self.keep_trace = True
        self.hooks = []
        self.tap_mismatches = 0
        self.level_mismatches = 0
        self.driven = {}
        self.mismatch_cycles = []

        # Outputs are read as bit strings through the simulator object, which
        # is several times faster than building a LogicArray for each.
        self.output_handles = [(name, getattr(dut, name)) for name in OUTPUTS]

    # --------------------------------------------------------------------------
    # Outputs
    # --------------------------------------------------------------------------
    def read_outputs(self):
        values = {}
        for name, handle in self.output_handles:
            bits = handle._handle.get_signal_val_binstr()
            if not set(bits) <= {"0", "1"}:
                raise UnknownOutput(f"{name} = {bits} at cycle {self.k}")
            values[name] = int(bits, 2)
        self.outputs = values
        return values

    def drive(self, name, value):
        """Write an input only when it changes, which saves the simulator a write each cycle."""
        if self.driven.get(name) != value:
            getattr(self.dut, name).value = value
            self.driven[name] = value

    def controls(self):
        out = self.outputs
        return Controls(bias_en=out["bias_en"], ftl_hold=out["ftl_hold"], inj_en=out["inj_en"],
                        band=out["band"], vref_code=out["vref_code"], chop=out["chop"],
                        align_chop=out["align_chop"])

    # --------------------------------------------------------------------------
    # Reset
    # --------------------------------------------------------------------------
    async def reset(self, cycles=4):
        """Hold rst_n low for some cycles with the plant running, then release it at a falling edge."""
        dut = self.dut
        dut.rst_n.value = 0
        for name in ("refclk", "div4", *TAPS, "ctrl_up", "ctrl_lo", "ctrl_hi", "align_late",
                     "reg_sel", "reg_write", "reg_addr", "reg_wdata"):
            getattr(dut, name).value = 0
            self.driven[name] = 0
        self.div4 = 0
        self.captured = lock_taps(self.plant.u(self.plant.psi))
        await Timer(1000)
        self.origin = get_sim_time() + 1000
        await Timer(1000)
        await self.run(cycles, release_at=cycles - 1)

    # --------------------------------------------------------------------------
    # Register port
    # --------------------------------------------------------------------------
    async def read(self, addr, limit=16):
        request = Request(False, addr)
        self.requests.append(request)
        await self.run(limit, until=lambda bench: request.done)
        if not request.done:
            raise AssertionError(f"register {addr} not read in {limit} cycles")
        return request.value

    async def write(self, addr, data, limit=16):
        request = Request(True, addr, data)
        self.requests.append(request)
        await self.run(limit, until=lambda bench: request.done)
        if not request.done:
            raise AssertionError(f"register {addr} not written in {limit} cycles")

    def present(self):
        """Drive the register pins for the next rising edge."""
        dut = self.dut
        if self.requests:
            request = self.requests.popleft()
        elif self.poll:
            request = Request(False, (STATE, STATUS)[self.poll_turn])
            self.poll_turn ^= 1
        else:
            request = None

        if request is None:
            self.drive("reg_sel", 0)
            self.drive("reg_write", 0)
        else:
            self.drive("reg_sel", 1)
            self.drive("reg_write", int(request.write))
            self.drive("reg_addr", request.addr)
            self.drive("reg_wdata", request.data & 0xFF)
        self.presented = request

    def collect(self):
        """Take the read data of the request that the last rising edge sampled."""
        request, self.presented = self.presented, None
        if request is None:
            return
        if not request.write:
            request.value = self.outputs["reg_rdata"]
            if request.addr == STATE:
                self.state = request.value & 0x7
            elif request.addr == STATUS:
                self.status = request.value
        request.done = True

    # --------------------------------------------------------------------------
    # One reference cycle
    # --------------------------------------------------------------------------
    def edge_time(self, k):
        return self.origin + round(k * self.period)

    async def cycle(self, release=False):
        dut = self.dut
        start = self.edge_time(self.k)
        half = self.origin + round((self.k + 0.5) * self.period)
        end = self.edge_time(self.k + 1)

        if self.ref_running:
            dut.refclk.value = 1
        await ReadOnly()
        self.read_outputs()
        if self.ref_running:
            self.collect()

        for hook in self.hooks:
            hook(self)
        step = self.plant.step(self.controls())
        self.check_levels(step)

        # An edge that rounds onto either refclk edge is kept inside its own cycle.
        for offset in step.div4_toggles:
            time = min(max(start + round(offset * 1e12), start + 1), end - 1)
            heapq.heappush(self.toggles, time + self.div4_delay)

        # event kinds: 0 div4 toggle, 1 refclk fall, 2 capture flops
        events = []
        if self.k == 0 and int(step.div4_level) != self.div4:
            events.append((start + 1, 0))
        while self.toggles and self.toggles[0] < end:
            events.append((max(start + 1, heapq.heappop(self.toggles)), 0))
        events.append((half, 1))
        if self.ref_running:
            events.append((start + TAP_DELAY, 2))
        events.sort()

        now = start
        for time, kind in events:
            if time > now:
                await Timer(time - now)
                now = time
            if kind == 0:
                self.div4 ^= 1
                dut.div4.value = self.div4
                if self.div4:
                    self.div4_rises += 1
                    self.last_rise = time
            elif kind == 2:
                for name, bit in zip(TAPS, self.captured):
                    self.drive(name, bit)
                self.tap = code_value(self.captured)
            else:
                if self.ref_running:
                    dut.refclk.value = 0
                    self.present()
                if release:
                    dut.rst_n.value = 1
                self.drive("ctrl_up", step.ctrl_up)
                self.drive("ctrl_lo", step.ctrl_lo)
                self.drive("ctrl_hi", step.ctrl_hi)
                self.drive("align_late", step.align_late)
            if self.watch is not None:
                await ReadOnly()
                self.read_outputs()
                self.watch(self)
                await Timer(1)
                now += 1
        if end > now:
            await Timer(end - now)

        if step.code[1] != self.div4 and self.k > 2:
            self.tap_mismatches += 1
            self.mismatch_cycles.append(self.k)
        self.captured = step.code
        self.record(step)
        self.k += 1
        return step

    def check_levels(self, step):
        if self.div4_delay == 0 and int(step.div4_level) != self.div4 and self.k > 2:
            self.level_mismatches += 1
            self.mismatch_cycles.append(self.k)

    def record(self, step):
        out = self.outputs
        self.last = Sample(self.k, out["band"], out["vref_code"], out["bias_en"], out["ftl_hold"],
                           out["inj_en"], out["lock"], out["st_fail"], self.state, self.status,
                           code_value(step.code), self.tap,
                           int(step.ctrl_up), float(step.error), float(step.vctrl),
                           float(step.first_edge))
        self.step = step
        if self.keep_trace:
            self.trace.append(self.last)

    # --------------------------------------------------------------------------
    # Waits, each bounded by a count of cycles
    # --------------------------------------------------------------------------
    async def run(self, cycles, until=None, release_at=None):
        """Run up to `cycles` cycles; with `until`, stop after the first cycle where it holds.

        Returns the number of cycles run when `until` held, None when the limit
        was reached first, and `cycles` without `until`.
        """
        for count in range(1, cycles + 1):
            await self.cycle(release=(count - 1 == release_at))
            if until is not None and until(self):
                return count
        return None if until is not None else cycles

    async def until_state(self, state, limit):
        return await self.run(limit, until=lambda bench: bench.state == state)

    # --------------------------------------------------------------------------
    # Plant knobs
    # --------------------------------------------------------------------------
    def shift_div4(self, picoseconds):
        """Delay every later div4 edge; the delay only grows, so edges keep their order."""
        if picoseconds < 0:
            raise ValueError("div4 can only be delayed")
        self.div4_delay += int(round(picoseconds))
        self.toggles = [time + int(round(picoseconds)) for time in self.toggles]
        heapq.heapify(self.toggles)

    def div4_phase(self):
        """Phase of the last div4 rising edge against refclk, in div4 periods at 2 fref."""
        if self.last_rise is None:
            return None
        period = self.period / 2
        return ((self.last_rise - self.origin) % period) / period
