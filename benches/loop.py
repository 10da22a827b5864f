#!/usr/bin/env python3
"""Gopril closed-loop bench."""

import argparse
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gopril import measure, raw  # noqa: E402
from gopril.run import BenchError, environment, fill, ngspice  # noqa: E402

FREF = 100e6
DIVIDE = 32
FTARGET = FREF * DIVIDE
COUNT_STEP = FREF / 8        # one count of the 256-cycle band search, 12.5 MHz
PHASE_STEP = 0.5e-9          # fb leads the reference by this at the first comparison
C1, C2 = 34e-12, 0.90e-12    # filter capacitors at vfilt and at the pump's node
# Varactor row, C3 with the oscillator's control port. The port is nonlinear (1.05 to 2.1 pF) and
# is taken at 1.6 pF. The row follows vctrl, so its error on a correction is small.
CROW = 0.5e-12 + 1.6e-12
SMALL_ERROR = 5e-12
LOCK_CYCLES, GOOD_CYCLES = 20, 10
CORE_MATCH = 1e-9            # a receiver output edge lies within this of its pin edge
QUIET_PERIODS = 8            # tank periods averaged before each comparison, 2.5 ns
RIPPLE_PERIODS = 16          # tank periods in the ripple's DFT, 5 ns
GUARD = 0.3e-9               # quiet windows end this long before the earlier edge
SETTLE = 2e-9                # the ripple window starts at least this long after the previous comparison


START, STOP_BAND = 7e-9, 10e-9   # a band run: settled from 7 ns, ends at 10 ns


def frequency(data, start, stop):
    """Oscillator frequency from the tank's rising zero crossings between start and stop."""
    edges = measure.crossings(data["time"], data["v(outp)"] - data["v(outn)"], 0.0)
    edges = edges[(edges > start) & (edges < stop)]
    if edges.size < 4:
        raise BenchError(f"the oscillator gave {edges.size} cycles between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return (edges.size - 1) / (edges[-1] - edges[0])


def bits(code):
    return [(code >> bit) & 1 for bit in range(4)]


def band_run(folder, corner, name, code, preset, vctrl):
    """Frequency of one band, from a short run with the pump idle."""
    vdd = float(corner["vdd"])
    levels = {f"B{bit}": level * vdd for bit, level in enumerate(bits(code))}
    values = {"HEADER": corner["header"], "NETLIST": corner["netlist"], "TOP": ROOT / "spice" / "gopril_analog.spice",
              "PRESET": preset, "VCTRL": vctrl, "STOP": f"{STOP_BAND:.4e}", "RAW": f"{name}.raw", **levels}
    ngspice(folder, name, fill("loop/band.sp", values))
    return frequency(raw.read(folder / f"{name}.raw", ["time", "v(outp)", "v(outn)"]), START, STOP_BAND)


def choose_band(folder, corner):
    """The search's rule from one short run per trial: keep a bit while f is one count high or less."""
    vdd = float(corner["vdd"])
    table = {}

    def measured(code):
        if code not in table:
            table[code] = band_run(folder, corner, f"band_{code:02d}", code, vdd, vdd / 2)
            print(f"f_band{code:02d}_ghz = {table[code] / 1e9:.5f}", flush=True)
        return table[code]

    code = 0
    for bit in (3, 2, 1, 0):
        trial = code | (1 << bit)
        if measured(trial) <= FTARGET + COUNT_STEP:
            code = trial
    measured(code)
    return code, table


def fit_band(folder, corner, code, offset=0.1):
    """Frequency of the chosen band either side of mid-rail, with the pump idle and preset off."""
    vdd = float(corner["vdd"])
    points = {}
    for side, volts in (("low", vdd / 2 - offset), ("high", vdd / 2 + offset)):
        points[volts] = band_run(folder, corner, f"fit_{side}", code, 0, volts)
    (v_low, f_low), (v_high, f_high) = sorted(points.items())
    kvco = (f_high - f_low) / (v_high - v_low)
    if not kvco > 0:
        raise BenchError(f"the oscillator's gain is {kvco / 1e6:.1f} MHz/V, not positive")
    return kvco


def loop_deck(corner, code, vlock, tref, stop, behavioural, fit):
    vdd = float(corner["vdd"])
    levels = {f"B{bit}": level * vdd for bit, level in enumerate(bits(code))}
    if behavioural:
        fmid, kvco, vmid = fit
        tops = "\n".join(f'.include "{ROOT / "spice" / "behavioural" / name}"'
                         for name in ("osc_phase.spice", "div_phase.spice", "gopril_behav.spice"))
        topcell = f"gopril_behav fmid={fmid:.6e} kvco={kvco:.6e} vmid={vmid:.6f}"
        kick, nodeset, step = "", "", "20p"
    else:
        tops = f'.include "{ROOT / "spice" / "gopril_analog.spice"}"'
        topcell = "gopril_analog"
        kick = "* Start kick, zero after 300 ps\nikick outn outp pulse(0 5m 100p 20p 20p 100p 1)"
        nodeset, step = f".nodeset v(outp)={{vdd}} v(outn)={{vdd}} v(vctrl)={vlock:.6f}", "5p"
    return {"HEADER": corner["header"], "NETLIST": corner["netlist"], "TOPS": tops, "TOPCELL": topcell,
            "VLOCK": f"{vlock:.6f}", "KICK": kick, "NODESET": nodeset, "STEP": step, "STOP": f"{stop:.6e}", "TREF": f"{tref:.6e}",
            **levels}


def run_loop(folder, corner, code, vlock, behavioural, fit, stop):
    """First find when fb first rises with the reference held off, then run from a reference 0.5 ns after it."""
    values = loop_deck(corner, code, vlock, 1e-6, 20e-9, behavioural, fit) | {"RAW": "first.raw"}
    ngspice(folder, "first", fill("loop/closed.sp", values))
    data = raw.read(folder / "first.raw", ["time", "v(fb)"])
    edges = measure.crossings(data["time"], data["v(fb)"], float(corner["vdd"]) / 2)
    if edges.size == 0:
        raise BenchError("fb never rose in the first 20 ns")
    tref = edges[0] + PHASE_STEP
    print(f"first_fb_ns = {edges[0] * 1e9:.4f}")

    values = loop_deck(corner, code, vlock, tref, stop, behavioural, fit) | {"RAW": "loop.raw"}
    ngspice(folder, "loop", fill("loop/closed.sp", values))
    return folder / "loop.raw"


def judge(path, vdd, behavioural):
    """Figures of the end of the run, and the cycle table beside the raw file."""
    names = ["time", "v(ref_in)", "v(fb)", "v(vctrl)", "v(vfilt)", "v(xana.vtune)",
             "v(xana.xpfd.ckr)", "v(xana.xpfd.ckf)"]
    if not behavioural:
        names += ["v(outp)", "v(outn)"]
    data = raw.read(path, names)
    t = data["time"]

    # Pair the edges at the pins
    ref = measure.crossings(t, data["v(ref_in)"], vdd / 2)
    fb = measure.crossings(t, data["v(fb)"], vdd / 2)
    ref = ref[ref < t[-1] - 4e-9]
    if ref.size < LOCK_CYCLES + 1:
        raise BenchError(f"only {ref.size} reference edges in the run")
    errors, paired = measure.phase_errors(ref, fb, 1 / FREF)

    # Pair the same edges at the detector's core
    # The input receivers invert, so a rising pin edge is a falling edge there.
    core_ref = measure.nearest(measure.crossings(t, data["v(xana.xpfd.ckr)"], vdd / 2, rising=False), ref, CORE_MATCH)
    core_fb = measure.nearest(measure.crossings(t, data["v(xana.xpfd.ckf)"], vdd / 2, rising=False), paired,
                              CORE_MATCH)
    core_errors = core_ref - core_fb

    # Place a quiet window before each comparison
    tank = DIVIDE / np.median(np.diff(paired))
    stops = np.minimum(ref, paired) - GUARD
    starts = stops - QUIET_PERIODS / tank
    first = int(np.count_nonzero(starts < t[0]))
    if first > errors.size - 1 - GOOD_CYCLES:
        raise BenchError(f"only {errors.size - first} comparisons have a quiet window in the run")

    # Measure the charge of each cycle
    # A comparison whose window would start before the run, as the first can, is left unmeasured.
    charges = np.full(errors.size - 1, np.nan)
    charges[first:] = measure.corrections(t, [data["v(vfilt)"], data["v(vctrl)"], data["v(xana.vtune)"]],
                                          [C1, C2, CROW], starts[first:], stops[first:])

    # Count oscillator cycles
    if behavioural:
        # The behavioural oscillator carries phase, not a tank voltage
        counts = np.full(errors.size - 1, DIVIDE)
    else:
        oscillator = measure.crossings(t, data["v(outp)"] - data["v(outn)"], 0.0)
        counts = measure.cycle_counts(oscillator, paired)
    last = slice(errors.size - 1 - GOOD_CYCLES, errors.size - 1)
    good = measure.good_cycles(errors[last], counts[last], charges[last], DIVIDE, SMALL_ERROR)

    # Measure the tank ripple before the last comparison
    ripple_start = stops[-1] - RIPPLE_PERIODS / tank
    if ripple_start < max(ref[-2], paired[-2]) + SETTLE:
        raise BenchError("no quiet window for the ripple before the last comparison")
    ripples = [measure.ripple(t, data[name], ripple_start, RIPPLE_PERIODS, tank, 2)
               for name in ("v(vctrl)", "v(xana.vtune)")]

    # Write the cycle table
    vctrl_mean = measure.averages(t, data["v(vctrl)"], starts[first:], stops[first:])
    table = np.column_stack([ref, errors, np.append(charges, np.nan), np.append(counts, np.nan),
                             measure.sample(t, data["v(vctrl)"], ref), core_errors,
                             np.concatenate((np.full(first, np.nan), vctrl_mean))])
    np.savetxt(path.with_name("cycles.csv"), table, delimiter=",", fmt="%.9e",
               header="t_ref_s,error_s,charge_c,oscillator_cycles,vctrl_v,core_error_s,vctrl_quiet_v",
               comments="")
    for index in range(last.start, last.stop):
        print(f"cycle {index}: error {errors[index] * 1e12:8.2f} ps, core {core_errors[index] * 1e12:8.2f} ps, "
              f"count {counts[index]}, charge {charges[index] * 1e15:8.3f} fC", flush=True)

    figures = {
        "lock_error_ps": measure.worst(errors[-LOCK_CYCLES:]) * 1e12,
        "core_error_ps": measure.worst(core_errors[-LOCK_CYCLES:]) * 1e12,
        "slope_ps_per_cycle": measure.slope(errors[-LOCK_CYCLES:]) * 1e12,
        "ripple_mv": ripples[0] * 1e3,
        "ripple_row_mv": ripples[1] * 1e3,
    }
    if not all(np.isfinite(value) for value in figures.values()):
        raise BenchError(f"a figure is not finite: {figures}")
    return figures, good


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--behavioural", action="store_true", help="behavioural oscillator and dividers")
    parser.add_argument("--stop", type=float, default=1.5e-6, help="simulated time after the phase step starts, s")
    options = parser.parse_args()
    try:
        corner = environment()
        folder = Path(corner["dir"])
        vdd = float(corner["vdd"])

        # Pick the band as the search would, and the lock voltage
        code, table = choose_band(folder, corner)
        kvco = fit_band(folder, corner, code)
        vlock = vdd / 2 + (FTARGET - table[code]) / kvco
        print(f"band_code = {code}")
        print(f"kvco_mhz_v = {kvco / 1e6:.2f}")
        print(f"vlock_v = {vlock:.4f}")

        # Close the loop
        path = run_loop(folder, corner, code, vlock, options.behavioural, (table[code], kvco, vdd / 2), options.stop)
        figures, good = judge(path, vdd, options.behavioural)
    except (BenchError, raw.RawError, measure.MeasureError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"lock_error_ps = {figures['lock_error_ps']:.3f}")
    print(f"core_error_ps = {figures['core_error_ps']:.3f}")
    print(f"slope_ps_per_cycle = {figures['slope_ps_per_cycle']:.4f}")
    print(f"ripple_mv = {figures['ripple_mv']:.4g}")
    print(f"ripple_row_mv = {figures['ripple_row_mv']:.4g}")
    if not options.behavioural:
        print(f"transistor_cycles_ok = {good}")
    else:
        print(f"behavioural_cycles_ok = {good}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
