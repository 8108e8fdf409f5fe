# ------------------------------------------------------------------------------
# test_ctrl.py  cocotb cases of the control logic on the plant
# ------------------------------------------------------------------------------
import functools
import json
import math
import os
from collections import deque

import cocotb

from model.params import load
from model.plant import Plant
from sim.harness import (ALIGN, ALIGN_FAIL, ALIGN_HELD, ALIGN_WATCH, AUTO_RESTART, BAND,
                         BAND_OVERRIDE, BIAS, CONTROL, CTRL_HI, CTRL_LO, FAIL, INJECT, LOCK, LOCKED,
                         LOST, MONITOR_HI, MONITOR_LO, NO_COUNT, SEARCH, SEARCH_FAIL, ST_FAIL, START,
                         STATE, STATE_NAMES, STATUS, TRACK, TRACK_FAIL, VREF, Bench)
from sim.measure import clear_threshold, search_outcomes, set_threshold

CORNER  = os.environ.get("RAICLK_CORNER", "tt")
PARAMS  = os.environ.get("RAICLK_PARAMS")
RECORDS = os.environ.get("RAICLK_RECORDS", "records.jsonl")
TRACE   = os.environ.get("RAICLK_TRACE")

# ------------------------------------------------------------------------------
# Limits of the cases
# ------------------------------------------------------------------------------
COLD_START_CYCLES = 2000      # the specification's 20 us at 100 MHz
START_LIMIT       = 4000      # beyond BIAS, SEARCH, the TRACK time-out and the first window
SEARCH_LIMIT      = 1500
TRACK_TIMEOUT     = 1500
REF_WATCHDOG      = 32
DIV4_WATCHDOG     = 16
DIV4_TAP_CYCLES   = 2         # div4 / 8 toggles every 2 refclk cycles in lock
SYNC_MARGIN       = 4         # two-flop synchroniser, output flop and one edge of doubt
TRACK_WINDOW      = 64
COUNT_TIMEOUT     = 16
SLIP_LATENCY      = 2
SLIP_WAIT         = 640       # ten lock windows
STEADY_CYCLES     = 10000
PROBE_CYCLES      = 65536
MONITOR_WINDOW    = 1024
MONITOR_TARGET    = 2048
SETTLE_AFTER_LOCK = 1100      # the first monitor window judged in LOCKED
MID_CODE          = 128       # vref mid-scale, coarse 32 and fine 0
HOLD_CYCLES       = 2048      # centring hold in LOCKED after each decision

OTHER_FLAGS = SEARCH_FAIL | TRACK_FAIL | NO_COUNT | ST_FAIL | CTRL_LO | CTRL_HI | LOST


# ------------------------------------------------------------------------------
# Case records
# ------------------------------------------------------------------------------
class Record:
    def __init__(self, name):
        self.name = name
        self.figures = {}

    def check(self, condition, reason):
        if not condition:
            raise AssertionError(reason)

    def write(self, status, reason=None):
        line = {"case": self.name, "corner": CORNER, "status": status,
                "figures": self.figures, "reason": reason}
        with open(RECORDS, "a") as handle:
            handle.write(json.dumps(line, default=plain) + "\n")


def plain(value):
    if hasattr(value, "item"):
        return value.item()
    raise TypeError(f"{type(value).__name__} in a record")


def case(body):
    @functools.wraps(body)
    async def test(dut):
        record = Record(body.__name__)
        BENCHES.clear()
        try:
            await body(dut, record)
            plant_checks(record)
        except BaseException as error:
            # A failed check is a finding; anything else means the case could not run.
            reason = " ".join(f"{type(error).__name__}: {error}".split())
            record.write("fail" if isinstance(error, AssertionError) else "error", reason[:300])
            raise
        finally:
            if TRACE and BENCHES:
                dump_trace(BENCHES[-1], TRACE)
        record.write("pass")
    return cocotb.test()(test)


def plant_checks(record):
    """div4 as driven must agree with the plant's own level and tap at every edge."""
    for bench in BENCHES:
        if bench.div4_delay == 0:
            record.figures["div4_mismatches"] = bench.level_mismatches + bench.tap_mismatches
            record.check(record.figures["div4_mismatches"] == 0,
                         f"div4 disagrees with the plant's level or tap on "
                         f"{record.figures['div4_mismatches']} cycles, from cycle {bench.mismatch_cycles[:4]}")


def dump_trace(bench, path):
    """Cycle trace of the last bench, one JSON object a line, for debugging a case."""
    with open(path, "w") as handle:
        for sample in bench.trace:
            handle.write(json.dumps(sample.__dict__) + "\n")


# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------
PARAMETERS = None
BENCHES    = []


def parameters():
    global PARAMETERS
    if PARAMETERS is None:
        if not PARAMS:
            raise RuntimeError("RAICLK_PARAMS names no parameter file")
        PARAMETERS = load(PARAMS)
    return PARAMETERS


async def begin(dut, fref, seed=1, band=None, trace=True):
    plant = Plant(parameters(), fref=fref, seed=seed, band=band)
    bench = Bench(dut, plant, fref)
    bench.keep_trace = trace
    BENCHES.append(bench)
    await bench.reset()
    bench.released = bench.k
    return bench


async def lock(bench, record, limit=START_LIMIT):
    cycles = await bench.run(limit, until=lambda b: b.last.lock == 1)
    record.check(cycles is not None, f"no lock in {limit} cycles, state {STATE_NAMES[bench.state or 0]}")
    locked = bench.k - bench.released
    record.figures["lock_cycles"] = locked
    record.figures["lock_us"] = round(locked / bench.fref * 1e6, 3)
    return locked


def first(trace, test, start=0):
    for sample in trace[start:]:
        if test(sample):
            return sample.cycle
    return None


# ------------------------------------------------------------------------------
# Band model
# ------------------------------------------------------------------------------
def band_frequency(plant, code):
    """Ring frequency of a band code with vctrl precharged to mid-scale, as the plant runs it."""
    ring = plant.loop_at(code).ring
    return float(ring.frequency_at(float(plant.loop.dac[MID_CODE])))


# ------------------------------------------------------------------------------
# Normal start
# ------------------------------------------------------------------------------
async def normal_start(dut, record, fref):
    bench = await begin(dut, fref)
    await lock(bench, record)
    trace = bench.trace

    # band against the plant's band model
    track = first(trace, lambda s: s.ftl_hold == 0)
    band = trace[track].band
    accepted, expected = search_outcomes(lambda code: band_frequency(bench.plant, code), fref)
    record.figures.update(band=band, band_expected=expected)

    # centring in TRACK
    inject = first(trace, lambda s: s.inj_en == 1, track)
    codes = [s.vref_code for s in trace[track:inject]]
    signs = {s.ctrl_up for s in trace[track:inject]}
    settling = [s.vctrl for s in trace[max(track, inject - 64):inject]]
    record.figures.update(vref_code=codes[-1], vref_steps=sum(a != b for a, b in zip(codes, codes[1:])),
                          track_cycles=inject - track,
                          exit_vctrl_span_mv=round(1e3 * (max(settling) - min(settling)), 1))

    status = await bench.read(STATUS)
    record.figures.update(status=status, centre_lsb=centre_lsb(bench))
    lock_at = bench.k
    held = await bench.run(SETTLE_AFTER_LOCK, until=lambda b: b.last.lock == 0 or b.last.st_fail == 1)
    if held is not None:
        record.figures.update(loss_error_pct=round(100 * bench.last.error, 3), loss_code=bench.last.code)
    after = await bench.read(STATUS)
    record.figures.update(status_after=after, centre_lsb_after=centre_lsb(bench))

    record.check(record.figures["lock_cycles"] <= COLD_START_CYCLES,
                 f"lock after {record.figures['lock_cycles']} cycles, limit {COLD_START_CYCLES}")
    record.check(band in accepted, f"band {band}, the band model gives {sorted(accepted)}")
    record.check(len(signs) == 2, "ctrl_up never changed sign in TRACK")
    record.check(status & OTHER_FLAGS == 0 and status & LOCK, f"STATUS {status:#04x} at lock")
    record.check(held is None, f"lock or st_fail lost {bench.k - lock_at} cycles after lock")
    record.check(after & OTHER_FLAGS == 0, f"STATUS {after:#04x} {SETTLE_AFTER_LOCK} cycles after lock")


@case
async def start_100mhz(dut, record):
    """Cold start at 100 MHz: lock, band, centring and flags. Every corner."""
    await normal_start(dut, record, 100e6)


@case
async def start_62mhz(dut, record):
    """Cold start at 62.5 MHz: lock, band, centring and flags. Every corner."""
    await normal_start(dut, record, 62.5e6)


# ------------------------------------------------------------------------------
# Reference out of range
# ------------------------------------------------------------------------------
async def out_of_range(dut, record, fref):
    bench = await begin(dut, fref)
    cycles = await bench.until_state(FAIL, SEARCH_LIMIT)
    status = await bench.read(STATUS)
    trace = bench.trace
    record.figures.update(search_fail=int(bool(status & SEARCH_FAIL)), status=status,
                          band=bench.last.band, fail_cycles=cycles)
    record.check(cycles is not None, f"no FAIL in {SEARCH_LIMIT} cycles, state {STATE_NAMES[bench.state or 0]}")
    record.check(status & SEARCH_FAIL, f"STATUS {status:#04x} without search_fail")
    record.check(not any(s.inj_en for s in trace), "inj_en was set")
    record.check(not any(s.lock for s in trace), "lock was set")
    await bench.run(64)
    record.check(bench.state == FAIL and bench.last.inj_en == 0 and bench.last.lock == 0,
                 f"state {STATE_NAMES[bench.state]} after FAIL")


@case
async def range_30mhz(dut, record):
    """30 MHz reference, below every corner's range: search_fail and FAIL. Every corner."""
    await out_of_range(dut, record, 30e6)


@case
async def range_180mhz(dut, record):
    """180 MHz reference, above every corner's range: search_fail and FAIL. Every corner."""
    await out_of_range(dut, record, 180e6)


# ------------------------------------------------------------------------------
# Residual beyond pull-in
# ------------------------------------------------------------------------------
RESIDUAL_KVCO  = 0.05
RESIDUAL_ERROR = 0.015


def hold_error(bench, target):
    """Trim plant.offset before every cycle, so that the ring's free-running error stays at target."""
    def trim(b):
        b.plant.offset += target - float(b.step.error)
    bench.hooks.append(trim)


@case
async def residual(dut, record):
    """A residual of 1.5% with K_VCO cut to 5%: track_fail inside the time-out. Every corner."""
    bench = await begin(dut, 100e6)
    bench.plant.kvco_scale = RESIDUAL_KVCO
    record.check(await bench.run(SEARCH_LIMIT, until=lambda b: b.last.ftl_hold == 0), "TRACK never entered")
    entered = bench.k - 1

    # hold the error at the residual, on the side the search left
    sign = 1.0 if bench.step.error >= 0 else -1.0
    hold_error(bench, sign * RESIDUAL_ERROR)
    await bench.run(4)
    record.figures["error_pct"] = round(100 * bench.step.error, 3)

    cycles = await bench.until_state(FAIL, TRACK_TIMEOUT + 64)
    status = await bench.read(STATUS)
    record.figures.update(track_cycles=None if cycles is None else bench.k - entered, status=status,
                          vref_code=bench.last.vref_code)
    record.check(cycles is not None, f"no FAIL in {TRACK_TIMEOUT + 64} TRACK cycles")
    record.check(status & TRACK_FAIL, f"STATUS {status:#04x} without track_fail")
    record.check(bench.k - entered <= TRACK_TIMEOUT + SYNC_MARGIN,
                 f"FAIL after {bench.k - entered} TRACK cycles")
    record.check(not any(s.inj_en for s in bench.trace), "inj_en was set")


# ------------------------------------------------------------------------------
# Stopped reference
# ------------------------------------------------------------------------------
RETURN_WATCH  = 64
RETURN_CYCLES = 2 * (MONITOR_WINDOW + COUNT_TIMEOUT) + 128
ST_FAIL_CLEAR = 2 * (MONITOR_WINDOW + COUNT_TIMEOUT) + SYNC_MARGIN


@case
async def ref_stop(dut, record):
    """refclk held still in LOCKED, then back: lock low until a start, lost set, st_fail clear. Every corner.

    lock falls and st_fail rises within the watchdog. Once refclk is back,
    lock stays low at every edge and STATUS keeps lost until a start, which
    locks again. st_fail clears within two monitor windows, because the
    window that spans the stop counts every div4 edge of it.
    """
    bench = await begin(dut, 100e6)
    await lock(bench, record)

    # stop inside a monitor window that opened in LOCKED, so that it is judged
    await bench.run(SETTLE_AFTER_LOCK)

    seen = {}

    def watch(b):
        rises = b.div4_rises - stopped
        if b.outputs["lock"] == 0:
            seen.setdefault("lock", rises)
        if b.outputs["st_fail"] == 1:
            seen.setdefault("st_fail", rises)

    record.check(bench.last.lock == 1, "lock lost before the reference stopped")
    bench.ref_running = False
    stopped = bench.div4_rises
    bench.watch = watch
    await bench.run(4 * REF_WATCHDOG, until=lambda b: len(seen) == 2)
    bench.watch = None
    limit = REF_WATCHDOG + SYNC_MARGIN
    record.figures.update(lock_div4_cycles=seen.get("lock"), st_fail_div4_cycles=seen.get("st_fail"))

    record.check("lock" in seen and seen["lock"] <= limit, f"lock fell after {seen.get('lock')} div4 cycles")
    record.check("st_fail" in seen and seen["st_fail"] <= limit,
                 f"st_fail rose after {seen.get('st_fail')} div4 cycles")

    # refclk again: the lock pin is watched at every edge of the handshake
    pulses = {"lock": 0}

    def watch_lock(b):
        pulses["lock"] += b.outputs["lock"]

    bench.ref_running = True
    returned = bench.k
    bench.watch = watch_lock
    await bench.run(RETURN_WATCH)
    bench.watch = None
    status = await bench.read(STATUS)
    await bench.run(RETURN_CYCLES - (bench.k - returned))
    final = await bench.read(STATUS)
    after = bench.trace[returned:]
    raised = [s.cycle - returned for s in after if s.st_fail or (s.status or 0) & ST_FAIL]
    record.figures.update(status_after=status, status_final=final, lock_pulses=pulses["lock"],
                          st_fail_last=max(raised, default=None),
                          state_after=STATE_NAMES[bench.state or 0])

    record.check(pulses["lock"] == 0 and not any(s.lock for s in after), "lock rose after refclk returned")
    record.check(status & LOST and final & LOST, f"STATUS {status:#04x}, then {final:#04x}, without lost")
    record.check(not (status | final) & LOCK, f"STATUS {status:#04x}, then {final:#04x}, with lock")
    record.check(all(s.state in (LOCKED, None) for s in after[SYNC_MARGIN:]), "the sequencer left LOCKED")
    record.check(not raised or max(raised) <= ST_FAIL_CLEAR,
                 f"st_fail raised {max(raised, default=0)} cycles after refclk returned")

    # a start clears lost and locks again
    await bench.write(CONTROL, START)
    relocked = await bench.run(START_LIMIT, until=lambda b: b.last.lock == 1)
    restarted = await bench.read(STATUS)
    record.figures.update(relock_cycles=relocked, status_restarted=restarted)
    record.check(relocked is not None and restarted & OTHER_FLAGS == 0,
                 f"after a start: lock after {relocked} cycles, STATUS {restarted:#04x}")


# ------------------------------------------------------------------------------
# Ring that gives no count
# ------------------------------------------------------------------------------
@case
async def no_count(dut, record):
    """Ring stopped before SEARCH: no_count and FAIL. Every corner."""
    bench = await begin(dut, 100e6)
    bench.plant.stop()
    cycles = await bench.until_state(FAIL, SEARCH_LIMIT)
    status = await bench.read(STATUS)
    record.figures.update(fail_cycles=cycles, status=status)
    record.check(cycles is not None, f"no FAIL in {SEARCH_LIMIT} cycles, state {STATE_NAMES[bench.state or 0]}")
    record.check(status & NO_COUNT, f"STATUS {status:#04x} without no_count")
    record.check(not any(s.inj_en for s in bench.trace), "inj_en was set")


# ------------------------------------------------------------------------------
# Half-period slip
# ------------------------------------------------------------------------------
@case
async def slip(dut, record):
    """Half-period slip in LOCKED: lock falls within 2 cycles, lost, no restart. Every corner."""
    bench = await begin(dut, 100e6)
    await lock(bench, record)
    await bench.run(256)
    locked_code = bench.last.tap
    record.check(bench.last.lock == 1, "lock lost before the slip")

    bench.plant.slip(1)
    start = bench.k
    fell = await bench.run(16, until=lambda b: b.last.lock == 0)
    # The edge that ends a cycle of the trace samples that cycle's taps.
    moved = first(bench.trace, lambda s: s.tap != locked_code, start)
    latency = None
    if moved is not None and fell is not None:
        latency = (bench.k - 1) - (moved + 1)
    record.figures.update(code_before=locked_code, code_after=bench.trace[start].code, lock_latency=latency)

    await bench.run(300)
    status = await bench.read(STATUS)
    after = bench.trace[start:]
    record.figures["status"] = status
    record.check(moved is not None, "the slip did not change the lock-point code")
    record.check(latency is not None and latency <= SLIP_LATENCY, f"lock fell {latency} cycles after the slip")
    record.check(status & LOST, f"STATUS {status:#04x} without lost")
    record.check(not any(s.lock for s in after[latency + 2:]), "lock came back")
    record.check(all(s.state in (LOCKED, None) for s in after[4:]), "the sequencer left LOCKED")
    record.check(all(s.inj_en for s in after), "inj_en fell after the slip")


@case
async def slip_before_lock(dut, record):
    """Half-period slip in LOCKED before lock first rises: lock stays low and lost is set. Every corner.

    The slip lands before the first lock window closes, so lock must never
    rise, and STATUS must show lost rather than leave the sequencer waiting
    without a status (design review R3).
    """
    bench = await begin(dut, 100e6, trace=False)
    entered = await bench.run(START_LIMIT, until=lambda b: b.state == LOCKED)
    record.check(entered is not None and bench.last.lock == 0, "LOCKED never entered with lock low")
    code = bench.last.tap
    taps = set()
    bench.plant.slip(1)
    rose = await bench.run(SLIP_WAIT, until=lambda b: taps.add(b.last.tap) or b.last.lock == 1)
    status = await bench.read(STATUS)
    state = bench.state
    record.figures.update(state=STATE_NAMES[state], lock=bench.last.lock, status=status,
                          code_before=code, codes_after=len(taps - {code}), lock_rose=rose)
    record.check(taps - {code}, "the slip did not change the lock-point code")
    record.check(rose is None, f"lock rose {rose} cycles after the slip")
    record.check(status & LOST and not status & LOCK, f"STATUS {status:#04x} {SLIP_WAIT} cycles after the slip")
    record.check(state == LOCKED, f"state {STATE_NAMES[state]} after the slip")


# ------------------------------------------------------------------------------
# Ring slipping under injection
# ------------------------------------------------------------------------------
# The pulse advances the ring by at most 41 to 46 ps a cycle over the fitted
# corners, so a ring 0.6% slow slips on every corner, while a count of 64
# cycles stays within 128 +- 1.
SLIP_ERROR   = -0.006
SLIP_CYCLES  = 2000
SLIP_COUNTS  = 8
TRACK_TARGET = 128


def probe_counts(bench, counts):
    """Record every count that the sequencer takes, with the state it takes it in."""
    dut = bench.dut

    def probe(b):
        if int(dut.count_ready.value):
            counts.append((b.k, int(dut.state.value), int(dut.count_value.value)))
    bench.hooks.append(probe)


@case
async def slip_on_target(dut, record):
    """Ring 0.6% slow under injection with counts of 127 to 129: lock never rises, lost set. Every corner."""
    bench = await begin(dut, 100e6)
    injected = await bench.run(START_LIMIT, until=lambda b: b.last.inj_en == 1)
    record.check(injected is not None, f"inj_en never rose, state {STATE_NAMES[bench.state or 0]}")
    start = bench.k
    counts = []
    hold_error(bench, SLIP_ERROR)
    probe_counts(bench, counts)

    rose = await bench.run(SLIP_CYCLES, until=lambda b: b.last.lock == 1)
    status = await bench.read(STATUS)
    after = bench.trace[start:]
    taps = [s.tap for s in after]
    changes = sum(a != b for a, b in zip(taps, taps[1:]))
    locked = [value for _, state, value in counts if state == LOCKED]
    record.figures.update(error_pct=round(100 * bench.step.error, 3), tap_changes=changes,
                          counts=len(locked), count_min=min(locked, default=None),
                          count_max=max(locked, default=None), status=status,
                          state=STATE_NAMES[bench.state or 0], lock_rose=rose)

    record.check(len(locked) >= SLIP_COUNTS, f"{len(locked)} counts taken in LOCKED")
    record.check(all(abs(value - TRACK_TARGET) <= 1 for value in locked),
                 f"counts {min(locked)} to {max(locked)}, so the count alone could tell")
    record.check(changes >= SLIP_COUNTS, f"the taps moved {changes} times")
    record.check(rose is None, f"lock rose {rose} cycles after the slipping began")
    record.check(status & LOST and not status & LOCK, f"STATUS {status:#04x} while slipping")
    record.check(bench.state == LOCKED, f"state {STATE_NAMES[bench.state or 0]} while slipping")


# ------------------------------------------------------------------------------
# div4 stopped after the search
# ------------------------------------------------------------------------------
# A count that times out in TRACK is no_count and FAIL. In INJECT no count is
# taken, so the sequencer goes on to LOCKED, where the missing count and the
# div4 watchdog are a loss of lock. A loss never restarts the sequence unless
# auto_restart is set, so INJECT and LOCKED end in LOCKED with lost set, lock
# low and st_fail high for as long as div4 stays still.
DIV4_STOP_WAIT  = 512
DIV4_STOP_FAIL  = TRACK_WINDOW + 2 * COUNT_TIMEOUT + SYNC_MARGIN
DIV4_STOP_FLAG  = DIV4_WATCHDOG + DIV4_TAP_CYCLES + SYNC_MARGIN
TRACK_STOP_AT   = 100


async def div4_stop(dut, record, where):
    bench = await begin(dut, 100e6)
    if where == "TRACK":
        reached = await bench.run(SEARCH_LIMIT, until=lambda b: b.last.ftl_hold == 0)
        await bench.run(TRACK_STOP_AT)
        arrived = int(dut.state.value) == TRACK
    elif where == "INJECT":
        reached = await bench.run(START_LIMIT, until=lambda b: b.last.inj_en == 1)
        arrived = int(dut.state.value) == INJECT
    else:
        reached = await lock(bench, record)
        await bench.run(256)
        arrived = bench.last.lock == 1
    record.check(reached is not None and arrived, f"{where} not reached, state {STATE_NAMES[bench.state or 0]}")

    bench.plant.stop()
    stopped = bench.k
    last_edge = bench.edge_time(bench.k)
    await bench.run(DIV4_STOP_WAIT)
    status = await bench.read(STATUS)
    after = bench.trace[stopped:]
    flagged = first(after, lambda s: s.st_fail == 1)
    record.figures.update(status=status, state=STATE_NAMES[bench.state or 0],
                          st_fail_cycles=None if flagged is None else flagged - stopped,
                          quiet=int(bench.last_rise is None or bench.last_rise <= last_edge))
    record.check(record.figures["quiet"], "div4 still toggled after the stop")
    record.check(not any(s.lock for s in after[DIV4_STOP_FLAG:]), "lock high with div4 stopped")
    if where != "LOCKED":
        record.check(not any(s.lock for s in after), "lock rose")
    return bench, status, after, flagged


@case
async def div4_stop_track(dut, record):
    """div4 stopped in TRACK: no_count and FAIL, no injection. Every corner."""
    bench, status, after, _ = await div4_stop(dut, record, "TRACK")
    failed = first(after, lambda s: s.state == FAIL)
    record.figures["fail_cycles"] = None if failed is None else failed - after[0].cycle
    record.check(failed is not None and failed - after[0].cycle <= DIV4_STOP_FAIL,
                 f"FAIL after {record.figures['fail_cycles']} cycles")
    record.check(status & NO_COUNT, f"STATUS {status:#04x} without no_count")
    record.check(not any(s.inj_en for s in after), "inj_en rose")


@case
async def div4_stop_inject(dut, record):
    """div4 stopped in INJECT: on to LOCKED, lock never rises, lost and st_fail set. Every corner."""
    bench, status, after, flagged = await div4_stop(dut, record, "INJECT")
    record.check(flagged is not None and flagged - after[0].cycle <= DIV4_STOP_FLAG,
                 f"st_fail rose after {record.figures['st_fail_cycles']} cycles")
    record.check(status & LOST and status & ST_FAIL and not status & NO_COUNT, f"STATUS {status:#04x}")
    record.check(bench.state == LOCKED, f"state {STATE_NAMES[bench.state or 0]}, not LOCKED")


@case
async def div4_stop_locked(dut, record):
    """div4 stopped in LOCKED: lock falls and st_fail rises within the watchdog, lost set. Every corner."""
    bench, status, after, flagged = await div4_stop(dut, record, "LOCKED")
    fell = first(after, lambda s: s.lock == 0)
    record.figures["lock_cycles_after"] = None if fell is None else fell - after[0].cycle
    record.check(fell is not None and fell - after[0].cycle <= DIV4_STOP_FLAG,
                 f"lock fell after {record.figures['lock_cycles_after']} cycles")
    record.check(flagged is not None and flagged - after[0].cycle <= DIV4_STOP_FLAG,
                 f"st_fail rose after {record.figures['st_fail_cycles']} cycles")
    record.check(status & LOST and status & ST_FAIL and not status & NO_COUNT, f"STATUS {status:#04x}")
    record.check(bench.state == LOCKED, f"state {STATE_NAMES[bench.state or 0]}, not LOCKED")
    record.check(all(s.state in (LOCKED, None) for s in after), "the sequencer left LOCKED")


# ------------------------------------------------------------------------------
# Beat in TRACK
# ------------------------------------------------------------------------------
BEAT_ERROR = 0.003


@case
async def beat(dut, record):
    """FTL off with a 0.3% error after centring: counts pass, the code beats, no injection. Every corner."""
    bench = await begin(dut, 100e6)
    record.check(await bench.run(SEARCH_LIMIT, until=lambda b: b.last.ftl_hold == 0), "TRACK never entered")
    entered = bench.k - 1

    # centred once vref_code has held for two step intervals after moving
    def centred(b):
        codes = [s.vref_code for s in b.trace[entered:]]
        return len(codes) > 20 and len(set(codes)) > 1 and len(set(codes[-17:])) == 1

    done = await bench.run(TRACK_TIMEOUT, until=lambda b: centred(b) or b.last.inj_en == 1)
    record.check(done is not None and bench.last.inj_en == 0, "TRACK left before the beat was set up")
    bench.plant.ftl_gain = 0.0
    hold_error(bench, BEAT_ERROR)
    await bench.run(4)
    record.figures["error_pct"] = round(100 * bench.step.error, 3)
    beat_from = bench.k

    await bench.run(TRACK_TIMEOUT, until=lambda b: b.last.inj_en == 1 or b.state == FAIL)
    codes = [s.code for s in bench.trace[beat_from:]]
    changes = sum(a != b for a, b in zip(codes, codes[1:]))
    errors = [s.error for s in bench.trace[beat_from:]]
    record.figures.update(code_changes=changes, cycles=len(codes), state=STATE_NAMES[bench.state],
                          error_min_pct=round(100 * min(errors), 3), error_max_pct=round(100 * max(errors), 3))
    runs, length = [], 1
    for a, b in zip(codes, codes[1:]):
        length = 1 if a != b else length + 1
        runs.append(length)
    record.figures["longest_constant"] = max(runs, default=0)
    record.check(changes >= 8, f"the lock-point code changed {changes} times, no beat")
    record.check(record.figures["longest_constant"] < 64, "the beat left the code constant for 64 cycles")
    record.check(not any(s.inj_en for s in bench.trace), "inj_en rose during the beat")


# ------------------------------------------------------------------------------
# Steady lock
# ------------------------------------------------------------------------------
CENTRE_QUIET        = 3 * HOLD_CYCLES   # cycles without a step that count as centred in LOCKED
CENTRE_SETTLE_LIMIT = 40000
CENTRE_SHIFT_LSB    = 2.6               # ring offset of the overshoot case, in vref steps


async def settle_centring(bench, record, limit=CENTRE_SETTLE_LIMIT, at_least=0):
    """Run until vref_code has held CENTRE_QUIET cycles, and at least at_least cycles; returns every code taken."""
    lock_at, moved_at, code = bench.k, bench.k, bench.last.vref_code
    codes = [code]

    def watch(b):
        nonlocal moved_at, code
        if b.last.vref_code != code:
            moved_at, code = b.k, b.last.vref_code
            codes.append(code)
        quiet = b.k - moved_at >= CENTRE_QUIET and b.k - lock_at >= at_least
        return b.last.lock == 0 or quiet

    done = await bench.run(limit, until=watch)
    record.figures.update(centre_steps_after_lock=len(codes) - 1,
                          centre_us_after_lock=round((moved_at - lock_at) / bench.fref * 1e6, 2))
    record.check(done is not None and bench.last.lock == 1,
                 f"centring still stepping {limit} cycles after lock, or lock lost (codes {codes[:8]})")
    return codes


@case
async def steady(dut, record):
    """10,000 cycles of a settled lock: no centring step, lock held (design review R25, R26, R44). Every corner."""
    bench = await begin(dut, 100e6)
    await lock(bench, record)
    await settle_centring(bench, record)
    code = bench.last.vref_code
    record.figures["centre_lsb"] = centre_lsb(bench)
    bench.keep_trace = False
    moved = await bench.run(STEADY_CYCLES, until=lambda b: b.last.lock == 0 or b.last.vref_code != code)
    record.figures.update(vref_code=code, held_cycles=STEADY_CYCLES if moved is None else moved)
    record.check(moved is None, f"after {moved} cycles: lock {bench.last.lock}, vref_code {bench.last.vref_code}")


def turn_code(plant, band, code, direction):
    """First code from code, walking in direction, at which the settled lock reads the other sign."""
    loop = plant.loop_at(band)
    for _ in range(len(loop.dac)):
        state = loop.equilibrium(code, inject=True)
        if state is None:
            raise AssertionError(f"no equilibrium at vref code {code}")
        if loop.align_up(state.psi) != (direction > 0):
            return code
        code += direction
    raise AssertionError("no turn within the DAC")


@case
async def centre_once(dut, record):
    """A ring shift of 2.6 vref steps each way in LOCKED: the centring settles on
    the upper code of the pair across which the settled lock turns. Every corner.

    Each chop state's round walks one code past its turn to see it, so one
    step back is expected. A decision taken inside the tracking loop's slow
    mode would still see part of the sign before its last step and walk
    further past the turn (design review R44).
    """
    bench = await begin(dut, 100e6)
    await lock(bench, record)
    codes = await settle_centring(bench, record)
    plant = bench.plant
    per_lsb = offset_per_lsb(plant, bench.last.band)
    bench.keep_trace = False

    # The first shift goes the way of the last step. The second goes back,
    # where the readings at the mean still point the way of its turns, so only
    # the next probe finds it.
    first_direction = -1 if len(codes) > 1 and codes[-1] < codes[-2] else 1
    misses = []
    for name, direction, wait in (("first", first_direction, 0),
                                  ("second", -first_direction, PROBE_CYCLES)):
        start = bench.last.vref_code
        plant.offset -= direction * CENTRE_SHIFT_LSB * per_lsb
        turn = turn_code(plant, bench.last.band, start, direction)
        expected = turn + 1 if direction < 0 else turn
        codes = await settle_centring(bench, record, CENTRE_SETTLE_LIMIT + wait, at_least=wait)
        steps = [b - a for a, b in zip(codes, codes[1:])]
        beyond = max((code - expected) * direction for code in codes)
        record.figures.update({f"{name}_codes": f"{start}-{bench.last.vref_code}",
                               f"{name}_expected": expected})
        if (bench.last.vref_code != expected or beyond > 1
                or sum(step * direction < 0 for step in steps) > 1):
            misses.append(f"{name}: codes {codes}, the settled turn is at {expected}")
    record.check(not misses, "; ".join(misses))


# ctrl_up's offset in one chop phase and what is left after the two are
# combined. 31.2 mV is the worst sample of the design review's reading (the
# wincomp bench's 20 samples at tt reach 15.4 mV), and 2 mV is the plan's
# limit on the chopped offset (0.02 mV worst in the same samples).
WORST_UP_OFFSET     = 31.2e-3
WORST_CHOP_RESIDUAL = 2.0e-3


FIRST_EDGE_LIMIT = 4e-12


async def offset_start(dut, record, limit=FIRST_EDGE_LIMIT, settle_limit=CENTRE_SETTLE_LIMIT, **offsets):
    """Cold start with plant offsets: lock in time and held, no centring step
    before the lock flag, and the first edge after the pulse within limit once
    the centring has settled without align_fail."""
    bench = await begin(dut, 100e6)
    for name, value in offsets.items():
        setattr(bench.plant, name, value)
    await lock(bench, record)
    trace = bench.trace
    inject = first(trace, lambda s: s.inj_en == 1)
    early_steps = len({s.vref_code for s in trace[inject:]}) - 1
    loop = bench.plant.loop_at(bench.last.band)
    slow, fast = loop.injection.hold_pct(loop.ratio)
    record.figures.update(inject_error_pct=round(100 * trace[inject].error, 4),
                          hold_slow_pct=round(slow, 4), hold_fast_pct=round(fast, 4),
                          steps_before_lock=early_steps)
    lock_at = bench.k
    held = await bench.run(SETTLE_AFTER_LOCK, until=lambda b: b.last.lock == 0)
    record.check(held is None, f"lock lost {bench.k - lock_at} cycles after lock")
    await settle_centring(bench, record, settle_limit)
    align = await bench.read(ALIGN)
    record.figures.update(settled_error_pct=round(100 * bench.last.error, 4),
                          first_edge_ps=round(bench.last.first_edge * 1e12, 2), align=align)
    record.check(record.figures["lock_cycles"] <= COLD_START_CYCLES,
                 f"lock after {record.figures['lock_cycles']} cycles, limit {COLD_START_CYCLES}")
    record.check(early_steps == 0, f"{early_steps} centring steps between inj_en and the lock flag")
    record.check(not align & ALIGN_FAIL, f"ALIGN {align:#04x}: the centring round failed")
    record.check(abs(bench.last.first_edge) <= limit,
                 f"first edge {bench.last.first_edge * 1e12:.2f} ps from the undisturbed ring "
                 f"once centred, limit {limit * 1e12:g} ps")


@case
async def capture_up_high(dut, record):
    """Cold start with the worst ctrl_up sample, its offset positive: lock held (design review R38, R45). Every corner."""
    await offset_start(dut, record, up_offset=WORST_UP_OFFSET, chop_residual=WORST_CHOP_RESIDUAL)


@case
async def capture_up_low(dut, record):
    """Cold start with the worst ctrl_up sample, its offset negative: lock held (design review R38, R45). Every corner."""
    await offset_start(dut, record, up_offset=-WORST_UP_OFFSET, chop_residual=-WORST_CHOP_RESIDUAL)


AMP_OFFSET = 10e-3
PDREF_SHIFT = 30e-12


@case
async def amp_offset_high(dut, record):
    """Cold start with +10 mV of loop amplifier offset: lock held, first edge centred. Every corner."""
    await offset_start(dut, record, amp_offset=AMP_OFFSET)


@case
async def amp_offset_low(dut, record):
    """Cold start with -10 mV of loop amplifier offset: lock held, first edge centred. Every corner."""
    await offset_start(dut, record, amp_offset=-AMP_OFFSET)


@case
async def pdref_late(dut, record):
    """Cold start with pdref 30 ps later against the injection path: the same checks. Every corner."""
    await offset_start(dut, record, dt_offset=PDREF_SHIFT)


@case
async def pdref_early(dut, record):
    """Cold start with pdref 30 ps earlier against the injection path: the same checks. Every corner."""
    await offset_start(dut, record, dt_offset=-PDREF_SHIFT)


# The alignment detector's offset in one chop state, above its worst sample
# with chop low (2.8 ps), and the first-edge error allowed once the two chop
# states are combined: one fine step (2.4 to 3.3 ps) and a margin.
ALIGN_OFFSET = 5e-12
ALIGN_LIMIT  = 3.5e-12


@case
async def detector_offset_high(dut, record):
    """Cold start with +5 ps of detector offset in one chop state: first edge within 3.5 ps. Every corner."""
    await offset_start(dut, record, limit=ALIGN_LIMIT, align_offset=ALIGN_OFFSET)


@case
async def detector_offset_low(dut, record):
    """Cold start with -5 ps of detector offset in one chop state: first edge within 3.5 ps. Every corner."""
    await offset_start(dut, record, limit=ALIGN_LIMIT, align_offset=-ALIGN_OFFSET)


# A single-state offset that the span of a tie covers, and one beyond it.
SPAN_OFFSET       = 6e-12
FAR_OFFSET        = 25e-12
SPAN_SETTLE_LIMIT = 80000


@case
async def offset_6ps_high(dut, record):
    """Cold start with +6 ps of single-state detector offset: first edge within 4 ps, lock held (design review R59). Every corner."""
    await offset_start(dut, record, settle_limit=SPAN_SETTLE_LIMIT, align_offset=SPAN_OFFSET)


@case
async def offset_6ps_low(dut, record):
    """Cold start with -6 ps of single-state detector offset: first edge within 4 ps, lock held (design review R59). Every corner."""
    await offset_start(dut, record, settle_limit=SPAN_SETTLE_LIMIT, align_offset=-SPAN_OFFSET)


# ------------------------------------------------------------------------------
# Alignment rounds that must fail
# ------------------------------------------------------------------------------
TIE_SPAN     = 5                    # fine codes a tie walks from the start of a round
FAIL_LIMIT   = 40 * HOLD_CYCLES     # the logic's bound on the holds of a round
HELD_CYCLES  = 3 * HOLD_CYCLES


async def align_fails(dut, record, **knobs):
    """Cold start with a detector that cannot centre: the round ends in
    align_fail with the code that TRACK left, the centring then holds, and
    lock is held throughout. Returns the codes taken in lock less TRACK's."""
    bench = await begin(dut, 100e6)
    for name, value in knobs.items():
        setattr(bench.plant, name, value)
    await lock(bench, record)
    trace = bench.trace
    home = trace[first(trace, lambda s: s.inj_en == 1)].vref_code
    bench.keep_trace = False
    codes = {bench.last.vref_code}

    def watch(b):
        codes.add(b.last.vref_code)
        return b.last.lock == 0 or int(b.dut.align_state.value) == ALIGN_HELD

    lock_at = bench.k
    ended = await bench.run(FAIL_LIMIT, until=watch)
    walked = sorted(code - home for code in codes)
    record.figures.update(track_code=home, walk_low=walked[0], walk_high=walked[-1],
                          round_cycles=None if ended is None else bench.k - lock_at)
    record.check(ended is not None and bench.last.lock == 1,
                 f"lock {bench.last.lock}, round still walking after {bench.k - lock_at} cycles")

    moved = await bench.run(HELD_CYCLES, until=lambda b: b.last.lock == 0 or b.last.vref_code != home)
    align = await bench.read(ALIGN)
    status = await bench.read(STATUS)
    record.figures.update(align=align, status=status, vref_code=bench.last.vref_code,
                          first_edge_ps=round(bench.last.first_edge * 1e12, 2))
    record.check(moved is None, f"after the round: lock {bench.last.lock}, vref_code "
                                f"{bench.last.vref_code}, TRACK left {home}")
    record.check(align & ALIGN_FAIL and align >> 1 == ALIGN_HELD, f"ALIGN {align:#04x} after the round")
    record.check(status & LOCK and not status & OTHER_FLAGS, f"STATUS {status:#04x} after the round")
    return walked


async def detector_stuck(dut, record, level):
    walked = await align_fails(dut, record, align_stuck=level)
    record.check(max(abs(walked[0]), abs(walked[-1])) <= TIE_SPAN,
                 f"the walk reached {walked[0]} to {walked[-1]} codes from TRACK's")


@case
async def detector_stuck_high(dut, record):
    """align_late stuck high: the walk stays within 5 codes, TRACK's code is restored, align_fail set, lock held (design review R50, R57). Every corner."""
    await detector_stuck(dut, record, 1)


@case
async def detector_stuck_low(dut, record):
    """align_late stuck low: the same checks (design review R50, R57). Every corner."""
    await detector_stuck(dut, record, 0)


@case
async def offset_25ps_high(dut, record):
    """+25 ps of single-state detector offset: align_fail with TRACK's code restored, lock held (design review R59). Every corner."""
    await align_fails(dut, record, align_offset=FAR_OFFSET)


@case
async def offset_25ps_low(dut, record):
    """-25 ps of single-state detector offset: the same checks (design review R59). Every corner."""
    await align_fails(dut, record, align_offset=-FAR_OFFSET)


# ------------------------------------------------------------------------------
# Drift of the ring
# ------------------------------------------------------------------------------
DRIFT_CYCLES_PER_LSB = 4 * HOLD_CYCLES
DRIFT_MAX_LSB        = 8
DRIFT_CODES          = 2
DRIFT_QUIET          = 3 * HOLD_CYCLES   # cycles without a step that count as centred
DRIFT_SETTLE_LIMIT   = 40000


def quiet(bench, cycles):
    """True when vref_code has not moved over the last `cycles` cycles of the trace."""
    trace = bench.trace
    return len(trace) > cycles and len({s.vref_code for s in trace[-cycles:]}) == 1


def vref_step(plant):
    return float(plant.loop.dac[MID_CODE + 1] - plant.loop.dac[MID_CODE])


def offset_per_lsb(plant, code):
    """Ring offset that moves vctrl in lock by one step of the vref DAC."""
    ring = plant.loop_at(code).ring
    return ring.kvco * vref_step(plant) / ring.frequency


def centre_lsb(bench):
    """vctrl less the vref of the code in use, in steps of the vref DAC."""
    plant = bench.plant
    return round((bench.last.vctrl - float(plant.loop.dac[bench.last.vref_code])) / vref_step(plant), 2)


@case
async def drift(dut, record):
    """Ring offset ramped a few vref steps each way: vref_code follows both ways, lock held. Every corner.

    The last centring step sets the bracket, so the first ramp drives vctrl
    the way of that step, and the second ramp waits for the bracket to clear.
    """
    bench = await begin(dut, 100e6)
    await lock(bench, record)
    record.figures["centre_lsb"] = centre_lsb(bench)

    # let centring in LOCKED take up what TRACK left, before the ring drifts
    settled = await bench.run(DRIFT_SETTLE_LIMIT, until=lambda b: quiet(b, DRIFT_QUIET) or b.last.lock == 0)
    track = first(bench.trace, lambda s: s.ftl_hold == 0)
    codes = [s.vref_code for s in bench.trace[track:]]
    steps = [b - a for a, b in zip(codes, codes[1:]) if b != a]
    bench.keep_trace, bench.trace = False, []
    direction = 1 if not steps or steps[-1] > 0 else -1
    record.figures.update(settle_cycles=settled, settle_steps=len(steps))
    record.check(settled is not None and bench.last.lock == 1,
                 f"centring still stepping {DRIFT_SETTLE_LIMIT} cycles after lock, or lock lost")

    plant = bench.plant
    start = bench.last.vref_code
    per_lsb = offset_per_lsb(plant, bench.last.band)
    record.figures.update(vref_start=start, centre_lsb_settled=centre_lsb(bench),
                          lsb_offset_pct=round(100 * per_lsb, 4))
    ramp = {"rate": 0.0, "left": 0}
    seen = {"low": start, "high": start, "unlocked": 0}

    def drive(b):
        if ramp["left"] > 0:
            plant.offset += ramp["rate"]
            ramp["left"] -= 1

    def watch(b):
        seen["low"] = min(seen["low"], b.last.vref_code)
        seen["high"] = max(seen["high"], b.last.vref_code)
        seen["unlocked"] += b.last.lock == 0
        return b.last.lock == 0

    def moved(b, origin, sign):
        return (b.last.vref_code - origin) * sign >= DRIFT_CODES

    # vctrl rises as the ring slows, so an offset of sign -direction drives ctrl_up towards direction
    bench.hooks.append(drive)
    ramp.update(rate=-direction * per_lsb / DRIFT_CYCLES_PER_LSB, left=DRIFT_MAX_LSB * DRIFT_CYCLES_PER_LSB)
    out = await bench.run(ramp["left"] + DRIFT_CYCLES_PER_LSB,
                          until=lambda b: watch(b) or moved(b, start, direction))
    ramp["left"] = 0
    turn = bench.last.vref_code
    record.figures.update(vref_turn=turn, out_cycles=out)
    record.check(out is not None and seen["unlocked"] == 0,
                 f"vref_code {start} to {turn}, lock {bench.last.lock}, on the way out")

    travelled = plant.offset
    cycles = int(round(abs(travelled) / per_lsb + DRIFT_CODES + 1) * DRIFT_CYCLES_PER_LSB)
    ramp.update(rate=(direction * (DRIFT_CODES + 1) * per_lsb - travelled) / cycles, left=cycles)
    back = await bench.run(cycles + PROBE_CYCLES + 4 * DRIFT_CYCLES_PER_LSB,
                           until=lambda b: watch(b) or moved(b, turn, -direction))
    record.figures.update(vref_end=bench.last.vref_code, back_cycles=back, vref_low=seen["low"],
                          vref_high=seen["high"], offset_pct=round(100 * plant.offset, 3))
    record.check(back is not None and seen["unlocked"] == 0,
                 f"vref_code {turn} to {bench.last.vref_code}, lock {bench.last.lock}, on the way back")


# ------------------------------------------------------------------------------
# Self-test monitor
# ------------------------------------------------------------------------------
FIND_ERROR  = 0.02
POST_MARGIN = 2

# The error and the div4 phase of the next window are set this many cycles
# before the count of the window in progress is seen in MONITOR_LO. That falls
# in the gap between the windows, between the close of one in the div4 domain
# and the opening of the next, so a phase step moves no edge in or out of
# either. A count outside floor(2048 e) and the one above shows a miss.
SWITCH_LEAD = 6


async def read_monitor(bench):
    low = await bench.read(MONITOR_LO)
    high = await bench.read(MONITOR_HI)
    return (high & 0xF) << 8 | low


class Windows:
    """Monitor windows back to back, each with its own forced error.

    The error of a window is set before the count of the window in progress is
    posted, so every apply() returns the result of the window before the one it set.
    """

    def __init__(self, bench, period, posted):
        self.bench = bench
        self.period = period
        self.posts = posted + period
        self.pending = deque([(None, None)])
        self.misses = []

    async def apply(self, error, phase=None, tag=None):
        bench = self.bench
        switch = self.posts - SWITCH_LEAD
        if bench.k > switch:
            raise AssertionError(f"monitor window missed at cycle {bench.k}")
        await bench.run(switch - bench.k)
        if phase is not None:
            set_phase(bench, phase)
        bench.plant.force(error)
        self.pending.append((tag, error))

        await bench.run(self.posts + POST_MARGIN - bench.k)
        flag = bench.last.st_fail
        count = await read_monitor(bench)
        self.posts += self.period
        tag, error = self.pending.popleft()
        deviation = count - MONITOR_TARGET
        if error is not None and deviation - math.floor(MONITOR_TARGET * error + 1e-9) not in (0, 1):
            self.misses.append((round(100 * error, 3), deviation))
        return tag, flag, deviation


def set_phase(bench, phase):
    """Delay div4 so that its rising edges sit at `phase` of a div4 period after refclk."""
    current = bench.div4_phase()
    bench.shift_div4(((phase - current) % 1.0) * bench.period / 2)


async def monitor_lock(dut, record):
    """Lock, then time the monitor windows from the cycles at which new counts are posted."""
    bench = await begin(dut, 100e6, trace=False)
    await lock(bench, record)
    await bench.run(64)

    sign = 1
    bench.plant.force(FIND_ERROR)
    posts = []
    previous = await bench.read(MONITOR_LO)
    for _ in range(4 * MONITOR_WINDOW):
        value = await bench.read(MONITOR_LO)
        if value != previous:
            posts.append(bench.k)
            if len(posts) == 3:
                break
            sign = -sign
            bench.plant.force(sign * FIND_ERROR)
        previous = value
    record.check(len(posts) == 3, "the monitor count did not follow a 2% error")
    period = round((posts[2] - posts[0]) / 2)
    record.figures["window_cycles"] = period
    # The windows may restart a few cycles after each handshake, which leaves their length alone.
    record.check(MONITOR_WINDOW <= period <= MONITOR_WINDOW + 16, f"monitor windows every {period} cycles")
    return bench, Windows(bench, period, posts[2])


MONITOR_STEPS = (
    (0.0, 0), (0.4, 0), (0.6, 0), (0.9, 0), (1.1, 1), (0.9, 1), (0.6, 1), (0.4, 0), (1.5, 1), (0.0, 0),
)


@case
async def monitor_points(dut, record):
    """Forced errors of 0.4 to 1.5% of each sign: flagged beyond 1%, clear below 0.5%. Every corner."""
    bench, windows = await monitor_lock(dut, record)
    steps = [(sign * size + 0.0, flag) for sign in (1, -1) for size, flag in MONITOR_STEPS]
    results = []
    for index, (size, _) in enumerate(steps + [(0.0, None)]):
        tag, flag, count = await windows.apply(size / 100, tag=index if index < len(steps) else None)
        if tag is not None:
            results.append((steps[tag][0], steps[tag][1], flag, count))

    record.figures["windows"] = [[size, count, flag] for size, _, flag, count in results]
    record.figures["count_misses"] = len(windows.misses)
    misses = [f"{size:+.1f}% flag {flag}" for size, expected, flag, _ in results if flag != expected]
    record.check(len(results) == len(steps), f"{len(results)} of {len(steps)} windows judged")
    record.check(not misses, ", ".join(misses))
    record.check(not windows.misses, f"counts off the forced error: {windows.misses[:4]}")


SWEEP_PHASES = (0.03, 0.28, 0.53, 0.78)
SWEEP_SET    = tuple(round(0.90 + 0.02 * step, 2) for step in range(8))
SWEEP_CLEAR  = tuple(round(0.60 - 0.02 * step, 2) for step in range(8))


async def sweep_run(windows, prefix, sizes, phase, stop):
    """One run of the sweep: a window at `prefix`, then `sizes` until `stop` picks a flag."""
    ident = object()
    run = []
    items = [(prefix, None, None)] + [(size, phase, (ident, size)) for size in sizes]
    items.append((sizes[-1], phase, None))
    for size, at, tag in items:
        got, flag, _ = await windows.apply(size / 100, at, tag)
        if got is not None and got[0] is ident:
            run.append((got[1], flag))
            if stop(flag):
                break
    return run


@case
async def monitor_sweep(dut, record):
    """Monitor thresholds from a sweep in 0.02% steps at four phases of div4. Once: the plant is forced."""
    bench, windows = await monitor_lock(dut, record)
    set_runs, clear_runs = [], []
    for sign in (1, -1):
        for phase in SWEEP_PHASES:
            set_runs.append(await sweep_run(windows, 0.0, [sign * size for size in SWEEP_SET], phase,
                                            stop=lambda flag: flag == 1))
            clear_runs.append(await sweep_run(windows, sign * 100 * FIND_ERROR,
                                              [sign * size for size in SWEEP_CLEAR], phase,
                                              stop=lambda flag: flag == 0))

    record.figures["count_misses"] = len(windows.misses)
    record.check(not windows.misses, f"counts off the forced error: {windows.misses[:4]}")
    record.figures["set_runs"] = set_runs
    record.figures["clear_runs"] = clear_runs
    record.figures["monitor_set_pct"] = round(set_threshold(set_runs), 3)
    record.figures["monitor_clear_pct"] = round(clear_threshold(clear_runs), 3)
    record.check(record.figures["monitor_set_pct"] <= 1.0, "an error beyond 1% left unflagged")
    record.check(record.figures["monitor_clear_pct"] >= 0.5, "a raised flag held below 0.5%")


# ------------------------------------------------------------------------------
# Register map
# ------------------------------------------------------------------------------
VREF_WRITTEN = 0xC5             # both top bits and a fine bit
RESET_VALUES = {CONTROL: 0x00, BAND: 32, VREF: MID_CODE, MONITOR_LO: 0, MONITOR_HI: 0, ALIGN: 0}


@case
async def registers(dut, record):
    """Reset values, band override, auto restart after a slip and start from FAIL. Once."""
    misses = []
    bench = await begin(dut, 100e6)
    bench.poll = False
    values = {}
    for addr in (CONTROL, BAND, VREF, STATUS, STATE, MONITOR_LO, MONITOR_HI, ALIGN):
        values[addr] = await bench.read(addr)
    bench.poll = True
    record.figures["reset_values"] = values
    for addr, value in RESET_VALUES.items():
        if values[addr] != value:
            misses.append(f"register {addr} reads {values[addr]:#04x} after reset, not {value:#04x}")
    if values[STATUS] & ~(CTRL_LO | CTRL_HI) & 0xFF:
        misses.append(f"STATUS reads {values[STATUS]:#04x} after reset")
    if values[STATE] & 0x7 != BIAS:
        misses.append(f"STATE reads {values[STATE]:#04x} after reset")
    out = bench.outputs
    if (out["bias_en"], out["ftl_hold"], out["inj_en"], out["lock"], out["st_fail"]) != (1, 1, 0, 0, 0):
        misses.append(f"outputs after reset {out}")

    # band override: the search is skipped and the written band is used
    accepted, expected = search_outcomes(lambda code: band_frequency(bench.plant, code), 100e6)
    await bench.write(BAND, expected)
    await bench.write(CONTROL, START | BAND_OVERRIDE)
    states = set()
    locked = await bench.run(START_LIMIT, until=lambda b: states.add(b.state) or b.last.lock == 1)
    record.figures["override_band"] = bench.last.band
    if locked is None or bench.last.band != expected or SEARCH in states:
        misses.append(f"band override: lock after {locked} cycles, band {bench.last.band}, "
                      f"states {sorted(STATE_NAMES[s] for s in states if s is not None)}")

    # auto restart after a slip
    await bench.write(CONTROL, AUTO_RESTART)
    await bench.run(64)
    bench.plant.slip(1)
    restarted = await bench.run(64, until=lambda b: b.state == BIAS)
    relocked = await bench.run(START_LIMIT, until=lambda b: b.last.lock == 1)
    record.figures["auto_restart"] = int(restarted is not None and relocked is not None)
    if restarted is None or relocked is None:
        misses.append(f"auto restart: BIAS {restarted}, lock {relocked}")
    await bench.write(CONTROL, 0)

    # lost stays set through the restart, and a write of bit 7 clears it
    kept = await bench.read(STATUS)
    await bench.write(STATUS, LOST)
    cleared = await bench.read(STATUS)
    record.figures["lost_cleared"] = int(bool(kept & LOST) and not cleared & LOST)
    if not kept & LOST or cleared & LOST:
        misses.append(f"lost: STATUS {kept:#04x} after the restart, {cleared:#04x} after the write")

    # start from FAIL
    bench.plant.stop()
    await bench.write(CONTROL, START)
    failed = await bench.until_state(FAIL, SEARCH_LIMIT)
    await bench.write(VREF, VREF_WRITTEN)
    loaded = await bench.read(VREF)
    record.figures["vref_loaded"] = loaded
    if loaded != VREF_WRITTEN or bench.last.vref_code != VREF_WRITTEN:
        misses.append(f"VREF written {VREF_WRITTEN} in FAIL, reads {loaded}, vref_code {bench.last.vref_code}")
    bench.plant.start()
    await bench.write(CONTROL, START)
    cleared = await bench.read(STATUS)
    relocked = await bench.run(START_LIMIT, until=lambda b: b.last.lock == 1)
    status = await bench.read(STATUS)
    record.figures["start_from_fail"] = int(failed is not None and relocked is not None)
    if failed is None or relocked is None or status & (NO_COUNT | LOST) or cleared & NO_COUNT:
        misses.append(f"start from FAIL: FAIL {failed}, lock {relocked}, STATUS {status:#04x}")

    record.check(not misses, "; ".join(misses))


# ------------------------------------------------------------------------------
# Cold start for the model bench
# ------------------------------------------------------------------------------
@case
async def cold_start(dut, record):
    """Reset release to lock at the reference of the environment, once for each of its seeds."""
    fref = float(os.environ.get("RAICLK_FREF", "100e6"))
    seeds = [int(seed) for seed in os.environ.get("RAICLK_SEEDS", "1").split(",")]
    times, dropped, spent = [], [], []
    for seed in seeds:
        bench = await begin(dut, fref, seed=seed, trace=False)
        states = [0] * len(STATE_NAMES)

        def count(b):
            states[int(b.dut.state.value)] += 1

        bench.hooks.append(count)
        cycles = await bench.run(START_LIMIT, until=lambda b: b.last.lock == 1)
        bench.hooks.remove(count)
        locked = bench.k - bench.released
        spent.append({STATE_NAMES[index]: value for index, value in enumerate(states) if value})

        # A lock that falls within the first judged monitor window is no lock.
        fell = None
        if cycles:
            fell = await bench.run(SETTLE_AFTER_LOCK, until=lambda b: b.last.lock == 0)
        held = bool(cycles) and fell is None
        times.append(round(locked / fref * 1e6, 3) if held else None)
        dropped.append(fell)
    record.figures.update(seeds=seeds, lock_us=times, dropped_after=dropped, state_cycles=spent)
