"""Control logic cases, closed around the model's plant."""

import math

import cocotb

import tables
from harness import (CLEAR_LOL, CONTROL, FORCE, FORCED, LOCK_ERROR_S, RESTART, SEARCH_ON_LOL, Harness,
                     settled_error)
from model.parameters import Parameters

BIAS_CYCLES = 128
OSC_CYCLES = 32
STEP_CYCLES = 8 + 256
COLD_LIMIT = 2000        # 20 us from rst_n
WAKE_LIMIT = 300         # 3 us from standby's fall
STEP_TEMP = 28.0         # a stepped table reads its second half here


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


def check_search(harness, since, outcomes, label="search"):
    """Judge one search: MSB first, every step long enough, the code and cal_fail as expected."""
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
    final = harness.trace[end_cycle - 1] if end_cycle < len(harness.trace) else harness.trace[-1]
    after = harness.trace[min(end_cycle, len(harness.trace) - 1)]
    zero = len(codes) >= 2 and codes[-1] == 0 and lengths[-1] >= STEP_CYCLES
    got = (after.band, zero and after.band == 0, bool(after.cal_fail))
    harness.check(f"{label} gives the expected code", got in outcomes,
                  f"code {after.band:04b}, zero counted {got[1]}, cal_fail {got[2]}; expected {sorted(outcomes)}")
    return start_cycle, end_cycle, final, after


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
    """Run until lock, then 150 cycles more, and judge the error."""
    taken = await harness.run_until(lambda s: s.lock, limit)
    harness.check(f"{label}: lock asserted within {limit} cycles", taken is not None, f"after {taken} cycles")
    if taken is None:
        return None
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
    check_search(harness, since, expected(harness.parameters), label)
    harness.check(f"{label}: band_valid set after the search", harness.trace[-1].band_valid == 1)
    return taken


@cocotb.test()
async def cold_start_typical(dut):
    harness = await start(dut, "cold_start_typical", typical())
    await cold_start(harness)
    harness.check("no lol", harness.trace[-1].lol == 0)
    harness.finish()
