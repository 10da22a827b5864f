#!/usr/bin/env python3
"""Gopril model, time-domain cases at one corner."""

import math
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gopril.run import BenchError, environment  # noqa: E402
from model import sequence, tables  # noqa: E402
from model.step import step_errors  # noqa: E402

ENDS = (-40.0, 125.0)


def timed(label, function, *args, **keywords):
    start = time.process_time()
    result = function(*args, **keywords)
    print(f"cpu_{label}_s = {time.process_time() - start:.2f}", flush=True)
    return result


def main():
    corner = environment()
    folder = Path(corner["dir"])
    temp = float(corner["temp"])
    began = tables.cpu_seconds()

    # Measure the blocks
    parameters, spent = tables.measure_all(corner, folder)
    print(f"cpu_measure_s = {spent:.1f}", flush=True)
    middle = parameters.vdd / 2
    print(f"bias_start_us = {parameters.bias_start_s * 1e6:.4f}")
    print(f"osc_start_ns = {parameters.osc_start_s * 1e9:.3f}")
    print(f"restart_phase_ns = {parameters.restart_phase_s * 1e9:.4f}")
    print(f"restart_spread_ns = {parameters.restart_spread_s * 1e9:.4f}")
    for name in ("r", "c1", "c2", "r3", "c3"):
        print(f"filter_{name} = {getattr(parameters, name):.5g}")
    print(f"icp_up_mid_ua = {parameters.pump(middle)[0] * 1e6:.2f}")
    print(f"icp_dn_mid_ua = {parameters.pump(middle)[1] * 1e6:.2f}")
    print(f"bands_in_reach = {' '.join(str(band) for band in parameters.sources['bands_in_reach'])}")

    # Cold start at the corner and band choice at both ends
    bands = {}
    worst_cold = 0.0
    for at in sorted({temp, *ENDS}):
        loop, seconds = timed(f"cold_{at:+.0f}", sequence.cold_start, parameters, at)
        if loop.cal_fail:
            raise BenchError(f"the band search fails at {at:g} C with counts {loop.counts}")
        bands[at] = loop.band
        offset = loop.trace.vctrl[-1] - middle
        print(f"cold at {at:g} C: band {loop.band:04b}, counts {loop.counts}, {seconds * 1e6:.3f} us, "
              f"lock point {offset * 1e3:+.1f} mV from mid-rail", flush=True)
        if at == temp:
            worst_cold = seconds

    # Wake from every start phase in the restart's spread
    spread = parameters.restart_spread_s
    phases = [parameters.restart_phase_s + spread * k / 2 for k in (-1, 0, 1)]
    cases = timed("wake", sequence.wake_cases, parameters, bands, phases)
    for case in cases:
        print(f"wake: band {case['band']:04b} chosen at {case['chosen_at']:g} C, wake at {case['wake_at']:g} C, "
              f"start phase {case['phase_s'] * 1e9:.3f} ns: {case['seconds'] * 1e6:.3f} us, "
              f"lock point {(case['vctrl'] - middle) * 1e3:+.1f} mV from mid-rail")
    worst_wake = max(cases, key=lambda case: case["seconds"])

    # Wake from any phase of a whole fb period, since div8 holds its count while disabled
    anywhere = [parameters.tref * (k + 0.5) / 10 for k in range(10)]
    loose = max(timed("wake_any", sequence.wake_cases, parameters, bands, anywhere), key=lambda case: case["seconds"])
    print(f"wake_any_phase_us = {loose['seconds'] * 1e6:.4f}")
    print(f"wake_any_phase_worst_ns = {loose['phase_s'] * 1e9:.3f}")

    # Ramps across the range from a band chosen at either end
    drops = changes = 0
    for start, stop in (ENDS, ENDS[::-1]):
        result = timed(f"ramp_{start:+.0f}", sequence.ramp, parameters, start, stop)
        print(f"ramp {start:g} to {stop:g} C: {result}", flush=True)
        drops += result["drops"]
        changes += result["band_changes"]

    # Phase step
    errors, undershoot = timed("step", step_errors, parameters, 0.5e-9, 150, temp, bands[temp])
    print(f"step_undershoot_ps = {undershoot * 1e12:.2f}")
    print(f"step_final_ps = {errors[-1] * 1e12:.2f}")

    print(f"cold_lock_us = {worst_cold * 1e6:.4f}")
    print(f"wake_lock_us = {worst_wake['seconds'] * 1e6:.4f}")
    print(f"wake_worst_phase_ns = {worst_wake['phase_s'] * 1e9:.4f}")
    print(f"ramp_lock_drops = {drops}")
    print(f"ramp_band_changes = {changes}")
    print(f"cpu_s = {tables.cpu_seconds() - began:.1f}")
    if not (math.isfinite(worst_cold) and math.isfinite(worst_wake["seconds"])):
        raise BenchError("a start-up case never locked")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, RuntimeError) as error:
        print(f"model_time: {error}", file=sys.stderr)
        sys.exit(1)
