"""Start-up, band search, lock and standby on the model's plant."""

import math
from dataclasses import dataclass, field

from model.plant import Controls, Plant

BIAS_WAIT = 128
OSC_WAIT = 32
SEARCH_WAIT = 8
COUNT_CYCLES = 256
KEEP_MAX = 257
FAIL_DISTANCE = 3
LOCK_CYCLES = 32
LOL_CYCLES = 4
LOCKED_COUNT_TOLERANCE = 2
SETTLED_ERROR = 20e-12
RAMP_RATE = 10e3
STAIR_C = 0.25
STAIR_SETTLE = 100


@dataclass
class Trace:
    """What a run saw, one entry a reference cycle."""

    errors: list = field(default_factory=list)
    vctrl: list = field(default_factory=list)
    lock: list = field(default_factory=list)
    events: list = field(default_factory=list)


class Loop:
    """The control logic's rules closed around the plant."""

    def __init__(self, parameters, temp_c=27.0, start_phase_s=None, search_on_lol=True, record=True):
        self.parameters = parameters
        self.plant = Plant(parameters, temp_c, start_phase_s)
        self.period = parameters.tref
        self.cycles = 0
        self.band = 0
        self.band_valid = False
        self.cal_fail = False
        self.counts = {}
        self.lock = False
        self.lol = False
        self.lol_events = 0
        self.window_exits = 0
        self.band_changes = 0
        self.search_on_lol = search_on_lol
        self.record = record
        self.trace = Trace()
        self.controls = {}
        self.bias_ready = False
        self.outside = False
        self.low_run = self.high_run = 0
        self.gate = self.gate_edges = 0

    @property
    def time(self):
        return self.cycles * self.period

    def note(self, text):
        self.trace.events.append((self.time, text))

    # One cycle
    def step(self, osc_on, dividers_on, pump_on, preset):
        self.bias_ready = self.bias_ready or self.time >= self.parameters.bias_start_s
        key = (self.band, osc_on and self.bias_ready, dividers_on, pump_on, preset)
        controls = self.controls.get(key)
        if controls is None:
            controls = self.controls[key] = Controls(*key)
        out = self.plant.cycle(controls)
        self.cycles += 1
        if pump_on and out.out_of_window and not self.outside:
            self.window_exits += 1
            self.note(f"vctrl left the window at {out.vctrl:.3f} V")
        self.outside = out.out_of_window
        if self.record:
            self.trace.errors.append(out.error_s)
            self.trace.vctrl.append(out.vctrl)
            self.trace.lock.append(self.lock)
        return out

    def wait(self, cycles, **controls):
        for _ in range(cycles):
            self.step(**controls)

    # Band search
    def count(self, cycles=COUNT_CYCLES):
        """fb's rising edges over a gate of reference cycles."""
        edges = 0
        for _ in range(cycles):
            edges += len(self.step(True, True, False, True).fb_edges)
        return edges

    def search(self):
        """4-bit successive approximation, keeping a bit while the count is 257 or less."""
        self.band_valid = False
        self.counts = {}
        code = 0
        kept = False
        for bit in (3, 2, 1, 0):
            trial = code | (1 << bit)
            self.band = trial
            self.wait(SEARCH_WAIT, osc_on=True, dividers_on=True, pump_on=False, preset=True)
            self.counts[trial] = self.count()
            if self.counts[trial] <= KEEP_MAX:
                code, kept = trial, True
        if not kept:
            self.band = 0
            self.wait(SEARCH_WAIT, osc_on=True, dividers_on=True, pump_on=False, preset=True)
            self.counts[0] = self.count()
        self.band = code
        self.cal_fail = abs(self.counts[code] - COUNT_CYCLES) > FAIL_DISTANCE
        self.band_valid = not self.cal_fail
        self.note(f"band {code:04b}, counts {self.counts}, cal_fail {self.cal_fail}")
        return code

    # Start-up
    def cold_start(self):
        """Bias wait, oscillator start in preset, dividers' release and band search."""
        self.wait(BIAS_WAIT, osc_on=False, dividers_on=False, pump_on=False, preset=True)
        self.wait(OSC_WAIT, osc_on=True, dividers_on=False, pump_on=False, preset=True)
        self.search()

    def wake(self):
        """Oscillator start in preset, then the dividers' release with the stored band.

        The logic enables the pump and releases preset one cycle after the dividers.
        """
        self.wait(OSC_WAIT, osc_on=True, dividers_on=False, pump_on=False, preset=True)
        self.step(True, True, False, True)

    def standby(self, cycles):
        self.lock = False
        self.wait(cycles, osc_on=False, dividers_on=False, pump_on=False, preset=True)

    # Lock detect
    def closed_cycle(self):
        """One cycle with the pump on, with lock and lol detection; True when lock was just asserted."""
        out = self.step(True, True, True, False)
        if out.pwin:
            self.high_run, self.low_run = self.high_run + 1, 0
        else:
            self.low_run, self.high_run = self.low_run + 1, 0
        if not self.lock:
            if not self.cal_fail and self.low_run >= LOCK_CYCLES:
                self.lock = True
                self.gate = self.gate_edges = 0
                self.note("lock")
                return True
            return False
        self.gate += 1
        self.gate_edges += len(out.fb_edges)
        bad_count = False
        if self.gate == COUNT_CYCLES:
            bad_count = abs(self.gate_edges - COUNT_CYCLES) > LOCKED_COUNT_TOLERANCE
            self.gate = self.gate_edges = 0
        if self.high_run >= LOL_CYCLES or bad_count:
            self.loss_of_lock()
        return False

    def track(self, cycles, stop_after_lock=None):
        """Closed loop for some cycles; returns the cycle at which lock was first asserted."""
        self.low_run = self.high_run = 0
        locked_at = None
        for _ in range(cycles):
            if self.closed_cycle() and locked_at is None:
                locked_at = self.cycles
            if stop_after_lock is not None and locked_at is not None and self.cycles - locked_at >= stop_after_lock:
                break
        return locked_at

    def loss_of_lock(self):
        """lol stays set, as the logic's does until it is written clear, and lock can return while it is."""
        self.lock = False
        self.lol = True
        self.lol_events += 1
        self.low_run = self.high_run = 0
        self.note("lol")
        if self.search_on_lol:
            before = self.band
            self.search()
            if self.band != before:
                self.band_changes += 1


def settled_at(errors, start, limit=SETTLED_ERROR):
    """Index after the last cycle from start on whose error is not under limit."""
    last = start
    for index in range(start, len(errors)):
        error = errors[index]
        if math.isnan(error) or abs(error) >= limit:
            last = index + 1
    return last


def lock_time(loop, start_cycle, locked_at):
    """Seconds from start_cycle until lock is asserted and the error stays under 20 ps."""
    if locked_at is None:
        return math.inf
    settled = settled_at(loop.trace.errors, start_cycle)
    if settled >= len(loop.trace.errors):
        return math.inf
    return (max(settled, locked_at) - start_cycle) * loop.period


def cold_start(parameters, temp_c, after_lock=500, limit_cycles=4000):
    """Time from rst_n's release to lock with the error under 20 ps."""
    loop = Loop(parameters, temp_c)
    loop.cold_start()
    if loop.cal_fail:
        loop.track(limit_cycles)
        return loop, math.inf
    locked_at = loop.track(limit_cycles, stop_after_lock=after_lock)
    return loop, lock_time(loop, 0, locked_at)


def wake(parameters, band, temp_c, start_phase_s, after_lock=500, limit_cycles=3000):
    """Time from standby's fall to lock with the error under 20 ps, with a stored band."""
    loop = Loop(parameters, temp_c, start_phase_s)
    loop.band, loop.band_valid = band, True
    loop.bias_ready = True
    loop.standby(4)
    begin = loop.cycles
    loop.wake()
    locked_at = loop.track(limit_cycles, stop_after_lock=after_lock)
    return loop, lock_time(loop, begin, locked_at)


def wake_cases(parameters, bands, phases):
    """Every wake: the band chosen at each end, the wake at each end, each start phase."""
    results = []
    for chosen_at, band in bands.items():
        for wake_at in bands:
            for phase in phases:
                loop, seconds = wake(parameters, band, wake_at, phase)
                results.append({"band": band, "chosen_at": chosen_at, "wake_at": wake_at, "phase_s": phase,
                                "seconds": seconds, "vctrl": loop.trace.vctrl[-1]})
    return results


def stair_cycles(cycles, span_c, stair_c):
    """Cycles in one stair of stair_c on a ramp of span_c over `cycles` cycles, or zero to run every cycle."""
    if stair_c <= 0:
        return 0
    return max(int(round(stair_c * cycles / abs(span_c))), 1)


def staircase(cycles, stair, settle, locked):
    """(skipped, run) cycles of each stair of a ramp.

    A stair that starts with locked() true skips all but its last `settle` cycles, and any other
    stair runs whole. locked is asked as each stair starts, after the one before has run.
    """
    done = 0
    while done < cycles:
        length = min(stair, cycles - done) if stair else cycles - done
        skipped = max(length - settle, 0) if stair and locked() else 0
        yield skipped, length - skipped
        done += length


def searchable_bands(parameters, temp_c, limit=257):
    """Every band that the search can keep at temp_c, with the counter reading a count or one more.

    The counter reads a band's whole count or one more, by the phase at its gate, so a trial whose
    whole count is the limit is kept or dropped, and the search can end in either of two bands.
    """
    middle = parameters.vdd / 2
    counts = {}

    def count(code):
        if code not in counts:
            counts[code] = int(parameters.frequency(code, middle, temp_c) * 256 / parameters.ftarget)
        return counts[code]

    bands = set()
    for keep in (limit, limit - 1):
        code = 0
        for bit in (3, 2, 1, 0):
            if count(code | (1 << bit)) <= keep:
                code |= 1 << bit
        bands.add(code)
    return sorted(bands)


def ramp(parameters, start_c, stop_c, rate_c_per_s=RAMP_RATE, stair_c=STAIR_C, settle=STAIR_SETTLE,
         band=None):
    """Lock drops and band changes on a temperature ramp, from a band chosen at start_c.

    While lock is asserted the ramp runs as a staircase: each stair of stair_c jumps the
    temperature over its first cycles at once and runs its last `settle` cycles one by one at the
    ramp's rate. The loop follows a 10 C/ms ramp within femtoseconds, so the skipped cycles repeat
    the lock point. Out of lock, every cycle runs. stair_c of zero runs every cycle throughout.
    A first drop comes within a stair of the every-cycle run's, but the relock then starts from
    another temperature, so the counts after it can differ. A band, when given, replaces the
    search's choice, since a count near the keep threshold can read either way.
    """
    loop = Loop(parameters, start_c, record=False)
    loop.cold_start()
    if band is not None:
        loop.band = band
    loop.track(4000, stop_after_lock=200)
    if not loop.lock:
        raise RuntimeError(f"no lock at {start_c:g} C before the ramp")

    # Count only what happens on the ramp
    loop.lol_events = loop.window_exits = loop.band_changes = 0
    band = loop.band
    plant = loop.plant
    cycles = plant.ramp(stop_c, rate_c_per_s)
    stair = stair_cycles(cycles, stop_c - start_c, stair_c)
    lowest = highest = plant.vctrl
    run = 0
    first_drop_c = None
    for skipped, length in staircase(cycles, stair, settle, lambda: loop.lock):
        plant.skip(skipped)
        for _ in range(length):
            loop.closed_cycle()
            volts = plant.vctrl
            lowest, highest = min(lowest, volts), max(highest, volts)
            if first_drop_c is None and loop.lol_events + loop.window_exits:
                first_drop_c = plant.temp_c
        run += length
    return {"band": band, "drops": loop.lol_events + loop.window_exits, "band_changes": loop.band_changes,
            "lol": loop.lol_events, "window_exits": loop.window_exits, "vctrl_low": lowest,
            "vctrl_high": highest, "locked_at_end": loop.lock, "cycles_run": run, "cycles": cycles,
            "vctrl_end": plant.vctrl, "temp_c": plant.temp_c, "first_drop_c": first_drop_c}
