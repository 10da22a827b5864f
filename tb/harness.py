"""Closed-loop harness: the control logic in Icarus around the model's plant."""

import heapq
import json
import math
import os
from dataclasses import dataclass

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from model.plant import Controls, Plant

PERIOD_PS = 10_000
FB_HIGH_PS = 4_000
PWIN_AT_PS = 5_000
WRITE_AT_PS = 2_000
LOCK_ERROR_S = 20e-12
WATCHED = ("en_div", "en_cp", "preset")

CONTROL, FORCED, THRESHOLDS = 0, 1, 3
RESTART, FORCE, SEARCH_ON_LOL, CLEAR_LOL = 0x01, 0x02, 0x04, 0x08


@dataclass(frozen=True)
class Sample:
    cycle: int
    en_bias: int
    en_osc: int
    en_div: int
    en_cp: int
    preset: int
    band: int
    lock: int
    lol: int
    cal_fail: int
    band_valid: int
    standby: int
    count: int
    error_s: float
    pwin: bool
    vctrl: float


class Harness:
    """Steps the logic and the plant one reference cycle at a time and counts the checks."""

    def __init__(self, dut, case, parameters, temp_c=27.0):
        self.dut = dut
        self.case = case
        self.plant = Plant(parameters, temp_c=temp_c)
        self.parameters = parameters
        self.trace = []
        self.edge_times = []
        self.changes = {name: [] for name in WATCHED}
        self.events = []
        self.order = 0
        self.writes = []
        self.standby = 0
        self.lock_cycles = 32
        self.lol_cycles = 4
        self.drop_edges = 0
        self.skipped = 0
        self.checks = 0
        self.failures = []
        self.results = os.environ.get("LOGIC_RESULTS")
        self._edge = RisingEdge(dut.clk)
        self._read = ReadOnly()
        self.signals = {"fb": dut.fb, "pwin": dut.pwin, "reg_we": dut.reg_we, "reg_addr": dut.reg_addr,
                        "reg_wdata": dut.reg_wdata, "standby": dut.standby, "rst_n": dut.rst_n}
        self._record({"case": case, "event": "start"})

    # Results
    def _record(self, entry):
        if self.results:
            with open(self.results, "a") as handle:
                handle.write(json.dumps(entry) + "\n")

    def check(self, name, passed, detail=""):
        """Count one check and log it."""
        self.checks += 1
        passed = bool(passed)
        if not passed:
            self.failures.append(name)
        print(f"{'PASS' if passed else 'FAIL'} {self.case}: {name} {detail}".rstrip(), flush=True)
        self._record({"case": self.case, "check": name, "passed": passed, "detail": str(detail)})

    def finish(self):
        """Close the case with the invariants that hold over its whole run."""
        trace = self.trace
        self.check("bias on whenever the oscillator is on", all(s.en_bias for s in trace if s.en_osc))
        self.check("dividers only with the oscillator", all(s.en_osc for s in trace if s.en_div))
        self.check("pump never on in preset", not any(s.en_cp and s.preset for s in trace))
        self.check("lock never with cal_fail", not any(s.lock and s.cal_fail for s in trace))
        self._record({"case": self.case, "event": "end", "checks": self.checks, "failures": len(self.failures)})
        print(f"{self.case}: {self.checks} checks, {len(self.failures)} failed, {len(trace)} cycles", flush=True)
        assert not self.failures, f"{self.case}: failed {self.failures}"

    # Stimulus
    def _at(self, when, name, value):
        self.order += 1
        heapq.heappush(self.events, (when, self.order, name, value))

    def write(self, address, data):
        """Queue a register write, one a cycle."""
        self.writes.append((address, data))

    def set_standby(self, level):
        self.standby = int(level)

    async def reset(self, cycles=4, standby=0):
        """Hold rst_n low for a few cycles with every input known."""
        dut = self.dut
        for name in ("fb", "pwin", "reg_we", "reg_addr", "reg_wdata"):
            self.signals[name].value = 0
        self.standby = int(standby)
        dut.standby.value = self.standby
        dut.rst_n.value = 0
        Clock(dut.clk, PERIOD_PS, unit="ps").start()
        for name in WATCHED:
            cocotb.start_soon(self._watch(name))
        await self.run(cycles)
        self._at(self.now + PERIOD_PS + WRITE_AT_PS, "rst_n", 1)

    # Output changes
    async def _watch(self, name):
        signal = getattr(self.dut, name)
        while True:
            await signal.value_change
            self.changes[name].append((get_sim_time("ps"), int(signal.value)))

    def changed_at_edge(self, name, cycle, value):
        """True when name took value in the time step of cycle's clock edge."""
        return (self.edge_times[cycle], value) in self.changes[name]

    # Cycle loop
    async def step(self):
        dut = self.dut
        await self._edge
        await self._read
        now = get_sim_time("ps")
        self.now = now
        self.edge_times.append(now)
        controls = Controls(band=int(dut.band.value), osc_on=bool(dut.en_osc.value),
                            dividers_on=bool(dut.en_div.value), pump_on=bool(dut.en_cp.value),
                            preset=bool(dut.preset.value))
        out = self.plant.cycle(controls)
        self.trace.append(Sample(
            cycle=len(self.trace), en_bias=int(dut.en_bias.value), en_osc=int(controls.osc_on),
            en_div=int(controls.dividers_on), en_cp=int(controls.pump_on), preset=int(controls.preset),
            band=controls.band, lock=int(dut.lock.value), lol=int(dut.lol.value),
            cal_fail=int(dut.cal_fail.value), band_valid=int(dut.u_sequencer.band_valid.value),
            standby=self.standby,
            count=int(dut.u_fb_counter.count.value) if int(dut.u_fb_counter.done.value) else -1,
            error_s=out.error_s, pwin=out.pwin, vctrl=out.vctrl))

        # Schedule fb, pwin, standby and a register write
        for edge in out.fb_edges:
            if self.drop_edges:
                self.drop_edges -= 1
                continue
            rise = now + max(1, round(edge * 1e12))
            self._at(rise, "fb", 1)
            self._at(rise + FB_HIGH_PS, "fb", 0)
        self._at(now + PWIN_AT_PS, "pwin", int(out.pwin))
        self._at(now + WRITE_AT_PS + 1, "standby", self.standby)
        if self.writes:
            address, data = self.writes.pop(0)
            self._at(now + WRITE_AT_PS, "reg_addr", address)
            self._at(now + WRITE_AT_PS, "reg_wdata", data)
            self._at(now + WRITE_AT_PS, "reg_we", 1)
            self._at(now + PERIOD_PS + WRITE_AT_PS, "reg_we", 0)

        # Apply this cycle's events in time order
        end = now + PERIOD_PS
        time = now
        events = self.events
        while events and events[0][0] < end:
            when, _, name, value = heapq.heappop(events)
            when = max(when, now + 1)
            if when > time:
                await Timer(when - time, unit="ps")
                time = when
            self.signals[name].value = value
        return self.trace[-1]

    def skip(self, cycles):
        """Let cycles pass in the plant alone, with the logic's clock held, as a ramp's staircase does."""
        self.plant.skip(cycles)
        self.skipped += cycles

    async def run(self, cycles):
        for _ in range(cycles):
            await self.step()
        return self.trace[-1] if self.trace else None

    async def run_until(self, condition, limit):
        """Step until condition(sample) holds; the cycles taken, or None after limit."""
        for count in range(1, limit + 1):
            if condition(await self.step()):
                return count
        return None

    # Trace helpers
    @property
    def cycle(self):
        return len(self.trace) - 1

    def rises(self, name, since=0):
        trace = self.trace
        return [k for k in range(max(since, 1), len(trace))
                if getattr(trace[k], name) and not getattr(trace[k - 1], name)]

    def run_before(self, cycle, pwin):
        """The run of cycles before cycle whose plant pwin equals pwin."""
        length = 0
        for sample in reversed(self.trace[:cycle]):
            if sample.pwin != pwin:
                break
            length += 1
        return length

    def bands(self, since, until=None):
        """The band's changes as (cycle, code) from since."""
        trace = self.trace[since:until]
        changes = []
        for k, sample in enumerate(trace):
            if not changes or sample.band != changes[-1][1]:
                changes.append((since + k, sample.band))
        return changes


def settled_error(harness, cycles=20):
    """The largest phase error over the last cycles, nan when the pump was off."""
    errors = [abs(s.error_s) for s in harness.trace[-cycles:]]
    return max(errors) if errors and not any(math.isnan(e) for e in errors) else math.nan
