"""Control logic cases, closed around the model's plant."""

import math
from dataclasses import replace

import cocotb

import tables
from harness import (CLEAR_LOL, CONTROL, FORCE, FORCED, LOCK_ERROR_S, RESTART, SEARCH_ON_LOL, THRESHOLDS, Harness,
                     settled_error)
from model import sequence
from model.parameters import Parameters

BIAS_CYCLES = 128
OSC_CYCLES = 32
STEP_CYCLES = 8 + 256
COLD_LIMIT = 2000        # 20 us from rst_n
WAKE_LIMIT = 300         # 3 us from standby's fall
STEP_TEMP = 28.0         # a stepped table reads its second half here
ENDS = (-40.0, 125.0)
RAMP_STAIR_C = 2.5
RAMP_SETTLE = 300        # longer than a locked count window of 256 cycles
SETTLED_SPREAD_S = 0.1e-12
MODEL_VCTRL_V = 1e-3
AFTER_DROP = 2000        # long enough for lol, a search and a relock


def typical():
    return Parameters.typical()


def expected(parameters, temp_c=27.0):
    return tables.search_outcomes(tables.counts(parameters, temp_c))


async def start(dut, case, parameters, standby=0):
    harness = Harness(dut, case, parameters)
    await harness.reset(standby=standby)
    return harness


def search_result(harness, since):
    """The trial codes and the result of the first search from cycle since, read from the band
    while preset is on and the pump off."""
    trace = harness.trace
    start_cycle = next((k for k in range(since, len(trace)) if trace[k].en_div and trace[k].preset), None)
    if start_cycle is None:
        return None
    end_cycle = next((k for k in range(start_cycle, len(trace)) if not trace[k].preset or trace[k].cal_fail
                      or not trace[k].en_osc), len(trace))
    changes = harness.bands(start_cycle, end_cycle)
    return start_cycle, end_cycle, changes


def check_search(harness, since, label="search"):
    """Judge one search: MSB first, every step long enough, the code and cal_fail as expected."""
    outcomes = expected(harness.parameters, harness.plant.temp_c)
    found = search_result(harness, since)
    if found is None:
        harness.check(f"{label} ran", False, "no search seen")
        return None
    start_cycle, end_cycle, changes = found
    codes = [code for _, code in changes]
    lengths = [b - a for (a, _), (b, _) in zip(changes, changes[1:] + [(end_cycle, None)])]
    harness.check(f"{label} tries the MSB first", codes[0] == 0b1000, f"trials {codes}")
    harness.check(f"{label} holds every trial for 8 + 256 cycles", all(n >= STEP_CYCLES for n in lengths[:-1]),
                  f"lengths {lengths}")
    exact = tables.counts(harness.parameters, harness.plant.temp_c)
    read = [(harness.trace[k].band, harness.trace[k].count) for k in range(start_cycle, end_cycle)
            if harness.trace[k].count >= 0]
    harness.check(f"{label} reads every count within one of its band's frequency",
                  len(read) >= 4 and all(abs(count - exact[band]) < 1 for band, count in read),
                  ", ".join(f"{band:04b}: {count} ({exact[band]:.2f})" for band, count in read))
    after = harness.trace[min(end_cycle, len(harness.trace) - 1)]
    zero = len(codes) >= 2 and codes[-1] == 0 and lengths[-1] >= STEP_CYCLES
    got = (after.band, zero and after.band == 0, bool(after.cal_fail))
    harness.check(f"{label} gives the expected code", got in outcomes,
                  f"code {after.band:04b}, zero counted {got[1]}, cal_fail {got[2]}; expected {sorted(outcomes)}")
    return start_cycle, end_cycle, after


def check_cold_timing(harness, since, label="cold start"):
    """Bias first, 128 cycles to the oscillator, 32 more to the dividers."""
    bias = harness.rises("en_bias", since)
    osc = harness.rises("en_osc", since)
    div = harness.rises("en_div", since)
    bias_at = bias[0] if bias else since
    if not osc or not div:
        harness.check(f"{label} enables the oscillator and dividers", False)
        return
    if bias:
        harness.check(f"{label} waits 128 cycles of bias", osc[0] - bias_at == BIAS_CYCLES,
                      f"{osc[0] - bias_at} cycles")
    else:
        harness.check(f"{label} waits 128 cycles of bias", osc[0] - since >= BIAS_CYCLES,
                      f"{osc[0] - since} cycles from standby's fall")
    harness.check(f"{label} releases the dividers 32 cycles after the oscillator", div[0] - osc[0] == OSC_CYCLES,
                  f"{div[0] - osc[0]} cycles")


async def lock_and_settle(harness, limit, label):
    """Run until lock, then 150 cycles more, and judge the error. A lock still held from before
    must fall first."""
    if harness.trace and harness.trace[-1].lock:
        fell = await harness.run_until(lambda s: not s.lock, 100)
        harness.check(f"{label}: earlier lock dropped", fell is not None)
        limit -= fell or 0
    taken = await harness.run_until(lambda s: s.lock, limit)
    harness.check(f"{label}: lock asserted within {limit} cycles", taken is not None, f"after {taken} cycles")
    if taken is None:
        return None
    # Count from the later of the low run's start and the start of the wait, two cycles of
    # synchronizer before it. The synchronizer and the state register add exactly three cycles.
    rise = harness.cycle
    trace = harness.trace
    waited = max(k for k in range(1, rise) if (trace[k].lock, trace[k].en_cp, trace[k].band)
                 != (trace[k - 1].lock, trace[k - 1].en_cp, trace[k - 1].band))
    low = rise - harness.run_before(rise, False)
    taken_low = rise - max(low, waited - 2)
    needed = harness.lock_cycles
    harness.check(f"{label}: lock follows {needed} cycles of pwin low", taken_low == needed + 3,
                  f"after {taken_low} cycles of pwin low and waiting")
    await harness.run(150)
    error = settled_error(harness)
    harness.check(f"{label}: phase error settles under 20 ps", error < LOCK_ERROR_S,
                  f"{error * 1e12:.1f} ps" if not math.isnan(error) else "pump off")
    return taken


async def cold_start(harness, label="cold start"):
    """Release reset and run the cold sequence to lock."""
    since = harness.cycle
    taken = await lock_and_settle(harness, COLD_LIMIT, label)
    check_cold_timing(harness, since, label)
    check_search(harness, since, label)
    harness.check(f"{label}: band_valid set after the search", harness.trace[-1].band_valid == 1)
    return taken


def check_release(harness, since, label):
    """en_div rises on a reference edge, and en_cp and preset follow exactly one cycle later."""
    rises = harness.rises("en_div", since)
    if not rises or rises[0] + 1 >= len(harness.trace):
        harness.check(f"{label}: dividers released", False, "no release seen")
        return
    at = rises[0]
    first, second = harness.trace[at], harness.trace[at + 1]
    times = [time for time, value in harness.changes["en_div"] if value and time > harness.edge_times[0]]
    harness.check(f"{label}: en_div rises on a reference edge", harness.changed_at_edge("en_div", at, 1),
                  f"edge at {harness.edge_times[at]} ps, en_div rises at {times} ps")
    harness.check(f"{label}: pump off and preset on in the dividers' first cycle",
                  not first.en_cp and first.preset)
    harness.check(f"{label}: en_cp rises and preset falls exactly one cycle after en_div",
                  second.en_cp and not second.preset and harness.changed_at_edge("en_cp", at + 1, 1)
                  and harness.changed_at_edge("preset", at + 1, 0))


def check_parked(harness, since, band, label="standby"):
    """Every cycle of standby, after the synchronizer, holds the parked outputs and the band."""
    trace = [s for s in harness.trace[since + 4:] if s.standby]
    harness.check(f"{label}: oscillator, dividers and pump off, bias on, preset on",
                  trace and all(s.en_bias and not s.en_osc and not s.en_div and not s.en_cp and s.preset
                                for s in trace), f"{len(trace)} cycles")
    harness.check(f"{label}: lock low and band kept", all(not s.lock and s.band == band for s in trace))


def check_cleared_at_search(harness, since, label):
    """band_valid is low from the cycle after a search starts to its end."""
    found = search_result(harness, since)
    if found is None:
        harness.check(f"{label}: band_valid cleared at the search's start", False, "no search seen")
        return
    start_cycle, end_cycle, _ = found
    inside = harness.trace[start_cycle + 2:end_cycle]
    harness.check(f"{label}: band_valid cleared at the search's start", inside and not any(s.band_valid for s in inside))


async def to_lock(harness):
    await harness.run_until(lambda s: s.lock, COLD_LIMIT)
    await harness.run(100)
    return harness.trace[-1].band


async def park(harness, cycles):
    harness.set_standby(1)
    since = harness.cycle
    await harness.run(cycles)
    return since


async def unpark(harness):
    harness.set_standby(0)
    await harness.run(1)
    return harness.cycle


def stepped(after_table):
    """Typical parameters whose table steps to after_table when the plant moves to STEP_TEMP."""
    base = typical()
    return tables.with_table(base, tables.stepped(base.band_table, after_table))


def shifted_to(count, band=None):
    """Typical parameters shifted so that band (by default the typical search's choice) reads count."""
    base = typical()
    exact = tables.counts(base)
    if band is None:
        band = next(iter(tables.search_outcomes(exact)))[0]
    hertz = (count - exact[band]) * base.fref * base.divide / tables.WINDOW
    return tables.with_table(base, tables.shifted(base.band_table, hertz)), band


def out_of_reach(harness, band, temp_c):
    """True when band cannot reach the target anywhere within the pump's compliance."""
    parameters = harness.parameters
    low, high = parameters.compliance
    span = [parameters.band_table.frequency(band, low + (high - low) * k / 20, temp_c) for k in range(21)]
    margin = 20e6
    return min(span) > parameters.ftarget + margin or max(span) < parameters.ftarget - margin


def lasting_parameters():
    """Typical shifted up so that a low band is chosen, stepping down until that band tops out, at
    the pump's compliance, 40 MHz under the target."""
    base = typical()
    start_table = tables.shifted(base.band_table, 112e6)
    band = max(code for code, _, _ in expected(tables.with_table(base, start_table)))
    drop = start_table.frequency(band, base.compliance[1], 27.0) - (base.ftarget - 40e6)
    return tables.with_table(base, tables.stepped(start_table, tables.shifted(start_table, -drop)))


def check_lol_timing(harness, label):
    rises = harness.rises("lol")
    if not rises:
        harness.check(f"{label}: lol asserted", False)
        return None
    run = harness.run_before(rises[0], True)
    harness.check(f"{label}: lol follows {harness.lol_cycles} cycles of pwin high",
                  run == harness.lol_cycles + 3, f"pwin high for {run} cycles before lol")
    return rises[0]


async def clear_lol(harness, label, keep=0):
    harness.check(f"{label}: lol stays set until cleared", harness.trace[-1].lol == 1)
    harness.write(CONTROL, CLEAR_LOL | keep)
    await harness.run(4)
    harness.check(f"{label}: lol cleared by its write", harness.trace[-1].lol == 0)


# Cold start and wake

@cocotb.test()
async def cold_start_typical(dut):
    harness = await start(dut, "cold_start_typical", typical())
    await cold_start(harness)
    await harness.run(600)
    harness.check("lock held and no lol over two count windows",
                  all(s.lock and not s.lol for s in harness.trace[-600:]))
    harness.finish()


@cocotb.test()
async def wake_typical(dut):
    harness = await start(dut, "wake_typical", typical())
    band = await to_lock(harness)
    since = await park(harness, 200)
    check_parked(harness, since, band)
    harness.check("standby: no lol", harness.trace[-1].lol == 0)
    fall = await unpark(harness)
    await lock_and_settle(harness, WAKE_LIMIT, "wake")
    osc, div = harness.rises("en_osc", fall), harness.rises("en_div", fall)
    harness.check("wake: oscillator on without the bias wait", osc and osc[0] - fall <= 4, f"{osc[:1]} from {fall}")
    harness.check("wake: dividers released 32 cycles after the oscillator", osc and div and div[0] - osc[0] == OSC_CYCLES)
    harness.check("wake: no search, band kept", all(s.band == band for s in harness.trace[fall:]))
    check_release(harness, fall, "wake")
    harness.finish()


@cocotb.test()
async def registers_thresholds(dut):
    harness = await start(dut, "registers_thresholds", typical())
    await harness.run(4)
    harness.write(THRESHOLDS, (1 << 5) | 7)
    harness.lock_cycles, harness.lol_cycles = 8, 2
    await lock_and_settle(harness, COLD_LIMIT, "cold start with 8-cycle lock")
    harness.finish()


# Loss of lock

@cocotb.test()
async def lol_without_search(dut):
    base = typical()
    harness = await start(dut, "lol_without_search", stepped(tables.shifted(base.band_table, 50e6)))
    band = await to_lock(harness)
    step = harness.cycle
    harness.plant.temp_c = STEP_TEMP
    await harness.run(50)
    lol = check_lol_timing(harness, "50 MHz step")
    harness.check("50 MHz step: lock dropped", lol is not None and not harness.trace[lol].lock)
    await lock_and_settle(harness, 1000, "50 MHz step, relock")
    harness.check("50 MHz step: no search, band kept", all(s.band == band and not s.preset for s in harness.trace[step:]))
    await clear_lol(harness, "50 MHz step")
    harness.finish()


@cocotb.test()
async def lol_from_count(dut):
    harness = await start(dut, "lol_from_count", typical())
    band = await to_lock(harness)
    await harness.run(300)
    since = harness.cycle
    harness.drop_edges = 3
    taken = await harness.run_until(lambda s: s.lol, 600)
    harness.check("three fb edges missing: lol from the count alone", taken is not None, f"after {taken} cycles")
    harness.check("three fb edges missing: pwin stayed low", not any(s.pwin for s in harness.trace[since:]))
    await lock_and_settle(harness, 300, "after the missing edges")
    harness.check("after the missing edges: no search, band kept",
                  all(s.band == band and not s.preset for s in harness.trace[since:]))
    harness.finish()


@cocotb.test()
async def lol_with_search(dut):
    base = typical()
    harness = await start(dut, "lol_with_search", stepped(tables.shifted(base.band_table, 150e6)))
    await to_lock(harness)
    harness.write(CONTROL, SEARCH_ON_LOL)
    await harness.run(5)
    step = harness.cycle
    harness.plant.temp_c = STEP_TEMP
    await lock_and_settle(harness, 1600, "lol search")
    check_lol_timing(harness, "150 MHz step")
    check_search(harness, step, "lol search")
    check_cleared_at_search(harness, step, "lol search")
    harness.check("lol search: band_valid set on success", harness.trace[-1].band_valid == 1)
    await clear_lol(harness, "lol search", keep=SEARCH_ON_LOL)
    harness.finish()


@cocotb.test()
async def lasting_lol_then_restart(dut):
    harness = await start(dut, "lasting_lol_then_restart", lasting_parameters())
    band = await to_lock(harness)
    harness.check("lasting lol: the step leaves the band out of reach", out_of_reach(harness, band, STEP_TEMP))
    step = harness.cycle
    harness.plant.temp_c = STEP_TEMP
    await harness.run(1500)
    check_lol_timing(harness, "lasting lol")
    after = harness.trace[step + 100:]
    harness.check("lasting lol: lock stays low, band kept, no search",
                  all(not s.lock and s.band == band and not s.preset for s in after))
    since = harness.cycle
    harness.write(CONTROL, RESTART)
    await lock_and_settle(harness, 1600, "restart after lol")
    check_search(harness, since, "restart after lol")
    check_cleared_at_search(harness, since, "restart after lol")
    await clear_lol(harness, "restart after lol")
    harness.finish()


@cocotb.test()
async def failed_lol_search_then_wake(dut):
    harness = await start(dut, "failed_lol_search_then_wake", stepped(Parameters.slow_everywhere().band_table))
    await to_lock(harness)
    harness.write(CONTROL, SEARCH_ON_LOL)
    await harness.run(5)
    step = harness.cycle
    harness.plant.temp_c = STEP_TEMP
    await harness.run(1600)
    check_search(harness, step, "failed lol search")
    check_cleared_at_search(harness, step, "failed lol search")
    failed = harness.trace[-500:]
    harness.check("failed lol search: cal_fail, band_valid low, lock low, preset on",
                  all(s.cal_fail and not s.band_valid and not s.lock and s.preset and not s.en_cp for s in failed))

    # Park, restore the table, and wake into the cold sequence
    since = await park(harness, 100)
    harness.plant.temp_c = 27.0
    check_parked(harness, since, harness.trace[since].band)
    fall = await unpark(harness)
    await lock_and_settle(harness, COLD_LIMIT, "wake after a failed search")
    check_cold_timing(harness, fall, "wake after a failed search")
    check_search(harness, fall, "wake after a failed search")
    harness.finish()


# Standby

async def standby_in_step(dut, step):
    harness = await start(dut, f"standby_in_step_{step}", typical())
    await harness.run_until(lambda s: s.en_div, 400)
    seen = 0
    while seen < step - 1:
        band = harness.trace[-1].band
        await harness.run_until(lambda s, band=band: s.band != band, 400)
        seen += 1
    await harness.run(130)
    band = harness.trace[-1].band
    label = f"standby in step {step}"
    since = await park(harness, 100)
    check_parked(harness, since, band, label)
    harness.check(f"{label}: band_valid low in standby", not any(s.band_valid for s in harness.trace[since:]))
    fall = await unpark(harness)
    await lock_and_settle(harness, COLD_LIMIT, f"{label}, wake")
    check_cold_timing(harness, fall, f"{label}, wake")
    check_search(harness, fall, f"{label}, wake")
    harness.finish()


@cocotb.test()
async def standby_in_step_1(dut):
    await standby_in_step(dut, 1)


@cocotb.test()
async def standby_in_step_2(dut):
    await standby_in_step(dut, 2)


@cocotb.test()
async def standby_in_step_3(dut):
    await standby_in_step(dut, 3)


@cocotb.test()
async def standby_in_step_4(dut):
    await standby_in_step(dut, 4)


@cocotb.test()
async def standby_through_reset(dut):
    harness = await start(dut, "standby_through_reset", typical(), standby=1)
    await harness.run(300)
    held = harness.trace[4:]
    harness.check("standby through reset: oscillator never enabled", not any(s.en_osc or s.en_div for s in held))
    harness.check("standby through reset: bias on, preset on, pump off, lock low",
                  all(s.en_bias and s.preset and not s.en_cp and not s.lock for s in held[8:]))
    fall = await unpark(harness)
    await lock_and_settle(harness, COLD_LIMIT, "after standby")
    check_cold_timing(harness, fall, "after standby")
    check_search(harness, fall, "after standby")
    harness.finish()


# Band commands

@cocotb.test()
async def restart_in_standby(dut):
    harness = await start(dut, "restart_in_standby", typical())
    band = await to_lock(harness)
    since = await park(harness, 50)
    harness.write(CONTROL, RESTART)
    await harness.run(200)
    check_parked(harness, since, band, "restart in standby")
    harness.check("restart in standby: held, band_valid kept, no cal_fail",
                  all(s.band_valid and not s.cal_fail for s in harness.trace[since:]))
    fall = await unpark(harness)
    await lock_and_settle(harness, 1500, "restart after standby")
    osc = harness.rises("en_osc", fall)
    harness.check("restart after standby: oscillator on without the bias wait", osc and osc[0] - fall <= 4)
    check_search(harness, fall, "restart after standby")
    check_cleared_at_search(harness, fall, "restart after standby")
    harness.finish()


@cocotb.test()
async def force_in_standby(dut):
    harness = await start(dut, "force_in_standby", typical())
    band = await to_lock(harness)
    forced = band - 1 if band > 0 else 1
    since = await park(harness, 50)
    harness.write(FORCED, forced)
    harness.write(CONTROL, FORCE)
    await harness.run(6)
    stored = harness.cycle
    harness.check("force in standby: band stored at once", harness.trace[-1].band == forced,
                  f"band {harness.trace[-1].band:04b}, forced {forced:04b}")
    harness.check("force in standby: band_valid set", harness.trace[-1].band_valid == 1)
    await harness.run(100)
    check_parked(harness, stored, forced, "force in standby")
    fall = await unpark(harness)
    await lock_and_settle(harness, 600, "wake on the forced band")
    harness.check("wake on the forced band: no search", all(s.band == forced for s in harness.trace[fall:]))
    check_release(harness, fall, "wake on the forced band")
    harness.finish()


@cocotb.test()
async def force_in_cold_start(dut):
    harness = await start(dut, "force_in_cold_start", typical())
    forced = next(iter(expected(harness.parameters)))[0]
    await harness.run(4)
    harness.write(FORCED, forced)
    harness.write(CONTROL, FORCE)
    since = harness.cycle
    await lock_and_settle(harness, COLD_LIMIT, "band forced in the cold start")
    released = [s for s in harness.trace[since:] if s.en_div]
    harness.check("band forced in the cold start: no search, forced band kept",
                  released and all(s.band == forced for s in released)
                  and sum(s.preset for s in released) == 1 and harness.trace[-1].band_valid,
                  f"band {harness.trace[-1].band:04b}, forced {forced:04b}")
    check_release(harness, since, "band forced in the cold start")
    harness.finish()


@cocotb.test()
async def force_while_locked(dut):
    harness = await start(dut, "force_while_locked", typical())
    band = await to_lock(harness)
    forced = band - 1 if band > 0 else 1
    harness.write(CONTROL, SEARCH_ON_LOL)
    harness.write(FORCED, forced)
    harness.write(CONTROL, FORCE | SEARCH_ON_LOL)
    since = harness.cycle
    await harness.run(8)
    harness.check("force while locked: band moves and lock drops",
                  harness.trace[-1].band == forced and not harness.trace[-1].lock)
    await lock_and_settle(harness, 600, "force while locked, relock")
    await harness.run(600)
    after = harness.trace[since:]
    harness.check("force while locked: no lol", not any(s.lol for s in after))
    harness.check("force while locked: no search, forced band kept",
                  all(not s.preset for s in after) and harness.trace[-1].band == forced)
    harness.finish()


def short_parameters():
    """Typical shifted down until band 0000 tops out, at the pump's compliance, 40 MHz under the target."""
    base = typical()
    top = base.band_table.frequency(0, base.compliance[1], 27.0)
    return tables.with_table(base, tables.shifted(base.band_table, min(0.0, base.ftarget - 40e6 - top)))


async def forced_cannot_lock(harness):
    band = await to_lock(harness)
    harness.check("band 0000 is out of reach", out_of_reach(harness, 0, 27.0))
    harness.write(FORCED, 0)
    harness.write(CONTROL, FORCE)
    since = harness.cycle
    await harness.run(1500)
    after = harness.trace[since + 8:]
    harness.check("band 0000 forced: lock drops and never returns, no lol",
                  after[0].band == 0 and not any(s.lock or s.lol for s in after),
                  f"band {after[0].band:04b}, {sum(s.lock for s in after)} cycles locked, "
                  f"{sum(s.lol for s in after)} with lol, vctrl {after[-1].vctrl:.2f} V")
    return band


@cocotb.test()
async def forced_cannot_lock_then_band(dut):
    harness = await start(dut, "forced_cannot_lock_then_band", short_parameters())
    band = await forced_cannot_lock(harness)
    harness.write(FORCED, band)
    harness.write(CONTROL, FORCE)
    await lock_and_settle(harness, 800, "right band forced")
    harness.check("right band forced: band set, band_valid set",
                  harness.trace[-1].band == band and harness.trace[-1].band_valid)
    harness.finish()


@cocotb.test()
async def forced_cannot_lock_then_restart(dut):
    harness = await start(dut, "forced_cannot_lock_then_restart", short_parameters())
    await forced_cannot_lock(harness)
    since = harness.cycle
    harness.write(CONTROL, RESTART)
    await lock_and_settle(harness, 1600, "restart from a forced band")
    check_search(harness, since, "restart from a forced band")
    check_cleared_at_search(harness, since, "restart from a forced band")
    harness.finish()


# Search limits

@cocotb.test()
async def threshold_below(dut):
    parameters, band = shifted_to(256.9)
    harness = await start(dut, "threshold_below", parameters)
    outcomes = expected(parameters)
    harness.check("band just below the threshold is kept", {code for code, _, _ in outcomes} == {band},
                  f"expected {sorted(outcomes)}")
    await cold_start(harness)
    harness.finish()


@cocotb.test()
async def threshold_above(dut):
    parameters, band = shifted_to(258.1)
    harness = await start(dut, "threshold_above", parameters)
    outcomes = expected(parameters)
    harness.check("band just above the threshold is dropped", {code for code, _, _ in outcomes} == {band - 1},
                  f"expected {sorted(outcomes)}")
    await cold_start(harness)
    harness.finish()


@cocotb.test()
async def top_band_short(dut):
    harness = await start(dut, "top_band_short", Parameters.slow_everywhere())
    since = harness.cycle
    await harness.run(3000)
    check_cold_timing(harness, since)
    check_search(harness, since, "slow table")
    last = harness.trace[-1]
    harness.check("slow table: code 1111 with cal_fail", last.band == 15 and last.cal_fail)
    harness.check("slow table: lock never asserted", not any(s.lock for s in harness.trace))
    harness.check("slow table: band_valid low", not last.band_valid)
    harness.finish()


@cocotb.test()
async def fast_everywhere(dut):
    parameters, _ = shifted_to(263.0, band=0)
    harness = await start(dut, "fast_everywhere", parameters)
    since = harness.cycle
    await harness.run(3000)
    check_search(harness, since, "fast table")
    last = harness.trace[-1]
    harness.check("fast table: code 0000 with cal_fail", last.band == 0 and last.cal_fail)
    harness.check("fast table: lock never asserted", not any(s.lock for s in harness.trace))
    harness.finish()


@cocotb.test()
async def fast_within_reach(dut):
    parameters, _ = shifted_to(258.4, band=0)
    harness = await start(dut, "fast_within_reach", parameters)
    await cold_start(harness)
    found = search_result(harness, 0)
    harness.check("band 0000 counted and kept", found and found[2][-1][1] == 0 and not harness.trace[-1].cal_fail)
    harness.finish()


@cocotb.test()
async def top_band_within_cal_limit(dut):
    parameters, _ = shifted_to(253.4, band=15)
    harness = await start(dut, "top_band_within_cal_limit", parameters)
    await cold_start(harness)
    harness.check("top band 2.6 counts low: 1111 without cal_fail",
                  harness.trace[-1].band == 15 and not harness.trace[-1].cal_fail)
    harness.finish()


@cocotb.test()
async def top_band_beyond_cal_limit(dut):
    parameters, _ = shifted_to(251.6, band=15)
    harness = await start(dut, "top_band_beyond_cal_limit", parameters)
    since = harness.cycle
    await harness.run(2000)
    check_search(harness, since, "top band 4.4 counts low")
    harness.check("top band 4.4 counts low: 1111 with cal_fail, no lock",
                  harness.trace[-1].band == 15 and harness.trace[-1].cal_fail
                  and not any(s.lock for s in harness.trace))
    harness.finish()


@cocotb.test()
async def oscillator_never_starts(dut):
    parameters = replace(typical(), osc_start_s=1.0).check()
    harness = await start(dut, "oscillator_never_starts", parameters)
    await harness.run(2000)
    counts = [s.count for s in harness.trace if s.count >= 0]
    harness.check("stopped fb: every trial counts 0", len(counts) == 4 and not any(counts), f"counts {counts}")
    last = harness.trace[-1]
    harness.check("stopped fb: 1111 with cal_fail, band_valid low, no lock",
                  last.band == 15 and last.cal_fail and not last.band_valid and not any(s.lock for s in harness.trace))
    harness.finish()


# Temperature ramps

async def ramp_case(dut, case, start_c, stop_c):
    """Calibrate at start_c, then ramp to stop_c at 10 C/ms and hold lock and band throughout.

    While lock is asserted the ramp runs as the model's staircase: each stair of RAMP_STAIR_C skips
    its first cycles in the plant alone and clocks the logic through its last RAMP_SETTLE cycles.
    A stair that starts out of lock runs whole, and the ramp stops AFTER_DROP cycles after the
    first drop.
    """
    parameters = typical()
    low, high = parameters.window
    harness = Harness(dut, case, parameters, temp_c=start_c)
    await harness.reset()
    harness.write(CONTROL, SEARCH_ON_LOL)
    await cold_start(harness, f"calibration at {start_c:g} C")
    band = harness.trace[-1].band
    since = harness.cycle + 1

    # Run the stairs
    plant = harness.plant
    cycles = plant.ramp(stop_c, sequence.RAMP_RATE)
    stair = sequence.stair_cycles(cycles, stop_c - start_c, RAMP_STAIR_C)
    stairs = 0
    unsettled = []
    widest = 0.0
    first_drop = None
    for skipped, run in sequence.staircase(cycles, stair, RAMP_SETTLE, lambda: harness.trace[-1].lock):
        harness.skip(skipped)
        for _ in range(run):
            sample = await harness.step()
            if first_drop is None and (not sample.lock or not low <= sample.vctrl <= high):
                first_drop = (plant.temp_c, harness.cycle)
                print(f"{case}: first drop at {plant.temp_c:.2f} C, band {sample.band:04b}, "
                      f"lock {sample.lock}, vctrl {sample.vctrl:.4f} V", flush=True)
            if first_drop and harness.cycle - first_drop[1] >= AFTER_DROP:
                break
        stairs += 1
        errors = [s.error_s for s in harness.trace[-20:]]
        spread = max(errors) - min(errors) if not any(math.isnan(e) for e in errors) else math.inf
        if first_drop is None:
            widest = max(widest, spread)
            if not spread < SETTLED_SPREAD_S:
                unsettled.append(round(plant.temp_c, 2))
        if stairs % 10 == 0 or plant.temp_c == stop_c:
            last = harness.trace[-1]
            print(f"{case}: {plant.temp_c:6.1f} C, band {last.band:04b}, lock {last.lock}, "
                  f"vctrl {last.vctrl:.4f} V, error {last.error_s * 1e12:.2f} ps", flush=True)
        if first_drop and harness.cycle - first_drop[1] >= AFTER_DROP:
            print(f"{case}: ramp stopped {AFTER_DROP} cycles after the first drop, at {plant.temp_c:.2f} C")
            break

    # Judge the ramp
    ramp = harness.trace[since:]
    label = f"ramp {start_c:g} to {stop_c:g} C"
    outside = [not low <= s.vctrl <= high for s in harness.trace[since - 1:]]
    exits = sum(1 for k, s in enumerate(ramp) if s.en_cp and outside[k + 1] and not outside[k])
    drops = sum(1 for a, b in zip(harness.trace[since - 1:], ramp) if a.lock and not b.lock)
    volts = [s.vctrl for s in ramp]
    harness.check(f"{label}: 16.5 ms at 10 C/ms, to the far end",
                  abs(cycles * parameters.tref * sequence.RAMP_RATE - abs(stop_c - start_c)) < 0.01
                  and plant.temp_c == stop_c and harness.skipped + len(ramp) == cycles,
                  f"{cycles} cycles, {len(ramp)} run, {harness.skipped} skipped, {plant.temp_c:g} C at the end")
    harness.check(f"{label}: lock held on every cycle run", drops == 0 and all(s.lock for s in ramp),
                  f"{drops} drops, {sum(not s.lock for s in ramp)} cycles unlocked")
    harness.check(f"{label}: no lol", not any(s.lol for s in ramp))
    harness.check(f"{label}: band never changes", all(s.band == band for s in ramp),
                  f"band {band:04b}, seen {sorted({s.band for s in ramp})}")
    harness.check(f"{label}: vctrl within the window", exits == 0 and not any(outside),
                  f"{exits} exits, {min(volts):.4f} to {max(volts):.4f} V, window {low:g} to {high:g} V")
    harness.check(f"{label}: every stair ends settled, so the skipped cycles sit at the lock point",
                  not unsettled, f"{len(unsettled)} of {stairs} unsettled (at {unsettled[:3]} C), "
                  f"widest spread over a stair's last 20 cycles {widest * 1e12:.3f} ps")

    # Compare with the model's own ramp from the same band on the same staircase
    model = sequence.ramp(parameters, start_c, stop_c, stair_c=RAMP_STAIR_C, settle=RAMP_SETTLE, band=band)
    logic_drop = first_drop[0] if first_drop else None
    model_drop = model["first_drop_c"]
    same = (logic_drop is None) == (model_drop is None)
    if same and logic_drop is not None:
        same = abs(logic_drop - model_drop) <= RAMP_STAIR_C
    harness.check(f"{label}: the model's ramp drops first within a stair of the logic's", same,
                  "first drop at " + ", ".join(f"{name} {'none' if at is None else f'{at:.2f} C'}"
                                               for name, at in (("model", model_drop), ("logic", logic_drop))))
    harness.check(f"{label}: the model's ramp ends at the same vctrl within 1 mV",
                  plant.temp_c == stop_c and abs(model["vctrl_end"] - volts[-1]) < MODEL_VCTRL_V,
                  f"model {model['vctrl_end']:.4f} V, logic {volts[-1]:.4f} V, model span "
                  f"{model['vctrl_low']:.4f} to {model['vctrl_high']:.4f} V")
    harness.finish()


@cocotb.test()
async def ramp_from_cold(dut):
    await ramp_case(dut, "ramp_from_cold", *ENDS)


@cocotb.test()
async def ramp_from_hot(dut):
    await ramp_case(dut, "ramp_from_hot", *ENDS[::-1])
