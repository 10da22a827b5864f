#!/usr/bin/env python3
"""Gopril model and closed-loop bench."""

import argparse
import math
import re
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gopril import measure, raw  # noqa: E402
from gopril.run import BenchError, environment, fill, ngspice  # noqa: E402
from model import detector, noise, openloop, port, sequence, tables  # noqa: E402
from model.parameters import Parameters, ParameterError, run_header, save  # noqa: E402
from model.plant import lock_voltage  # noqa: E402
from model.step import searched_band, step_errors  # noqa: E402

FREF = 100e6
DIVIDE = 32
FTARGET = FREF * DIVIDE
COUNT_STEP = FREF / 8        # one count of the 256-cycle band search, 12.5 MHz
PHASE_STEP = 0.5e-9          # fb leads the reference by this at the first comparison
# 50 points a tank cycle. The band runs that set the lock voltage take the loop's own step, because
# the integration shifts the tank's frequency by a few MHz at this step.
TRANSISTOR_STEP = 6.25e-12
ENDS = (-40.0, 125.0)
SMALL_ERROR = 5e-12
LOCK_CYCLES, GOOD_CYCLES = 20, 10
CORE_MATCH = 1e-9            # a receiver output edge lies within this of its pin edge
QUIET_PERIODS = 8            # tank periods averaged before each comparison, 2.5 ns
RIPPLE_PERIODS = 16          # tank periods in the ripple's DFT, 5 ns
GUARD = 0.3e-9               # quiet windows end this long before the earlier edge
SETTLE = 2e-9                # the ripple window starts at least this long after the previous comparison
FIRST_STOP = 15e-9           # the run that finds fb's first edge (4.9 to 8.9 ns), with the reference held off
END_GUARD = 5e-9             # a run ends this long after its last reference edge
SETTLING_RUN = 2.5e-6        # the split run's behavioural settling, five times the C1 tail's time constant
# The judged cycles of the transistor run begin once the varactor wells' start-up charge has decayed
# to a quarter. At one time constant the first judged cycle at ss still carried +0.69 fC of it.
START_TAUS = 1.4
# The whole transistor deck starts its tank in one of two states, 1.1 MHz apart at ss and 1.8 MHz at
# tt, and a 10 uV change of a preset can switch it. The first-edge run counts the tank from
# EARLY_FROM to EARLY_TO, before the pump acts, against the placed band run in the same window, and
# the presets move by the gap until a run confirms the gap that it was started for within
# OWN_TOLERANCE, over OWN_RUNS runs at most. A run whose fb rises inside the count is repeated with
# vfilt NUDGE higher.
OWN_TOLERANCE = 0.05e6
OWN_RUNS = 5
EARLY_FROM, EARLY_TO = 3e-9, 4.5e-9
NUDGE = 10e-6
# At rest the loop holds its static error with no net charge, so the transistor run starts on the
# C1 tail's last part instead, TAIL_ERROR past the zero-charge error on the phase step's side, with
# vfilt off vctrl by the drop that the pump's mean current then makes across R.
TAIL_ERROR = 2.5e-12
FULL_RUN = 1.2e-6            # the whole transistor deck from the step, outside CI
# The behavioural divider's edge is fitted to fb's rise time in the placement's runs, because a
# slower fb edge delays the detector's receiver and moves the settled error. Its tanh edge rises
# from 10 to 90% in TANH_EDGE / sharp, behind a source resistance of DIV_ROUT ohm.
TANH_EDGE = 2 * math.atanh(0.8) / (2 * math.pi * FREF)
DIV_ROUT = 100


# Band runs
BAND_WINDOW = 2e-9           # frequency windows of a band run
SETTLED = 0.1e6              # a run has settled once its windows stay within this of its last
COUNT = 5e-9                 # a run's frequency is counted over its last 5 ns
SEARCH_STOP = 10e-9          # a trial of the search, with the pump's buffer holding vctrl
# The first run of the chosen band, from the filter preset alone. It gives the start-up step and a
# secant point, and needs no settling, so it ends at two of the step's time constants past DECAY_FROM.
SETTLING_STOP = 60e-9
PRESET_STOP = 35e-9          # a run started low by the filter's start-up step
DECAY_FROM = 10e-9           # the filter's slow mode is fitted from here, after the tank's start
DECAY_PERIODS = 8            # tank periods in each mean of the slow mode
SECANT_SPAN = 0.03           # the placement's second run lies this far from the settled first, V


@dataclass(frozen=True)
class Start:
    """The filter's preset for a run: the vctrl wanted once the tank runs, and the start-up step.

    vfilt and vtune default to vctrl, as in a filter at rest.
    """

    vctrl: float
    charge_v: float = 0.0
    vfilt: float | None = None
    vtune: float | None = None

    @property
    def low(self):
        return self.vctrl - self.charge_v

    def lines(self):
        # Start vctrl and the varactor row below vfilt by the step that the tank's start puts on them
        # The varactors' wells take a charge as the amplitude grows, which lifts vctrl and the row by
        # about 30 mV, and that leaks into C1 through R over some 25 ns. Started low by that step, the
        # filter sits at the wanted vctrl from the first nanoseconds.
        vfilt = self.vctrl if self.vfilt is None else self.vfilt
        vtune = self.vctrl if self.vtune is None else self.vtune
        return (f".ic v(vctrl)={self.low:.6f} v(vfilt)={vfilt:.6f} "
                f"v(xana.vtune)={vtune - self.charge_v:.6f}")


@dataclass(frozen=True)
class BandRun:
    """A band run's frequency and mean vctrl over its last COUNT, and how it settled."""

    frequency: float
    vctrl: float
    settling: float
    residual: float = 0.0
    tau: float = math.nan
    fb_rise: float = math.nan


def bits(code):
    return [(code >> bit) & 1 for bit in range(4)]


ANALYSIS = re.compile(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)")
spent = []


def simulate(folder, name, template, values):
    """One loop-bench deck through ngspice, with ngspice's own analysis time printed and kept.

    That time is taken from the clock, so on a loaded machine it exceeds the run's CPU.
    """
    log = ngspice(folder, name, fill(template, values))
    found = ANALYSIS.findall(log.read_text(errors="replace"))
    if not found:
        raise BenchError(f"{name}: no analysis time in its log")
    spent.append(float(found[-1]))
    print(f"{name}: {spent[-1]:.0f} s of analysis", flush=True)


def settled_run(data, stop, fit=True, tau=None):
    """Frequency, means and settling of a band run, and the filter's slow mode fitted from DECAY_FROM."""
    t = data["time"]
    edges = measure.crossings(t, data["v(outp)"] - data["v(outn)"], 0.0)
    if edges.size < 4 or edges[-1] < stop - COUNT:
        raise BenchError(f"the oscillator gave {edges.size} cycles in {stop * 1e9:.1f} ns")

    # Follow the frequency window by window
    starts, frequencies = measure.window_frequencies(edges, BAND_WINDOW, BAND_WINDOW)
    settling = measure.settling_time(starts + BAND_WINDOW, frequencies, SETTLED)

    # Count whole periods at the end
    counted = edges[edges >= stop - COUNT]
    if counted.size < 4:
        raise BenchError(f"the oscillator gave {counted.size} cycles in the last {COUNT * 1e9:.0f} ns")
    frequency = (counted.size - 1) / (counted[-1] - counted[0])
    vctrl = float(measure.averages(t, data["v(vctrl)"], [counted[0]], [counted[-1]])[0])
    if not fit:
        return BandRun(frequency=frequency, vctrl=vctrl, settling=settling)

    # Fit the slow mode of vctrl against vfilt
    marks = edges[edges >= DECAY_FROM][::DECAY_PERIODS]
    if marks.size < 4:
        raise BenchError("too few tank periods to fit the filter's slow mode")
    gaps = measure.averages(t, data["v(vctrl)"] - data["v(vfilt)"], marks[:-1], marks[1:])
    centres = (marks[:-1] + marks[1:]) / 2
    if tau is None:
        # Fit only the part well above the last tenths of a millivolt
        keep = np.abs(gaps) > 0.1 * np.abs(gaps).max()
        residual, tau = measure.decay(centres[keep], gaps[keep])
    else:
        residual, tau = measure.decay(centres, gaps, tau)
    return BandRun(frequency=frequency, vctrl=vctrl, settling=settling, residual=residual, tau=tau)


def band_run(folder, corner, name, code, preset, start, stop, fit=True, tau=None):
    """One band run from start, with the pump idle, and what it settled to."""
    vdd = float(corner["vdd"])
    levels = {f"B{bit}": level * vdd for bit, level in enumerate(bits(code))}
    values = {"HEADER": corner["header"], "NETLIST": corner["netlist"], "TOP": ROOT / "spice" / "gopril_analog.spice",
              "PRESET": preset, "VCTRL": f"{start.low:.6f}", "PRESETS": start.lines(), "STOP": f"{stop:.4e}",
              "STEP": f"{TRANSISTOR_STEP:.4e}", "RAW": f"{name}.raw", **levels}
    simulate(folder, name, "loop/band.sp", values)
    names = ["time", "v(outp)", "v(outn)", "v(vctrl)", "v(vfilt)", "v(fb)"]
    data = raw.read(folder / f"{name}.raw", names)
    run = settled_run(data, stop, fit, tau)
    if not fit:
        return run
    return replace(run, fb_rise=fb_rise(data["time"], data["v(fb)"], vdd, DECAY_FROM))


def fb_rise(t, v, vdd, after):
    """fb's 10 to 90% rise time over the edges after after."""
    return measure.rise_time(t, v, 0.1 * vdd, 0.9 * vdd, after)


def choose_band(folder, corner):
    """The search's rule from one short run per trial: keep a bit while f is one count high or less."""
    vdd = float(corner["vdd"])
    table = {}

    def measured(code):
        if code not in table:
            # The pump's buffer holds vctrl here, so the filter has no slow mode to fit
            run = band_run(folder, corner, f"band_{code:02d}", code, vdd, Start(vdd / 2), SEARCH_STOP, fit=False)
            table[code] = run.frequency
            print(f"f_band{code:02d}_ghz = {table[code] / 1e9:.5f}", flush=True)
        return table[code]

    code = 0
    for bit in (3, 2, 1, 0):
        trial = code | (1 << bit)
        if measured(trial) <= FTARGET + COUNT_STEP:
            code = trial
    measured(code)
    return code, table


def place(folder, corner, code):
    """The preset at which the chosen band runs at FTARGET, the run nearest it, its preset and the slope.

    A run from the filter preset alone gives the filter's start-up step. A second run, started low
    by that step, places the voltage by a secant, a third runs there, and one secant step from it
    gives the preset.
    """
    vdd = float(corner["vdd"])

    # Settle from the filter preset alone
    first = band_run(folder, corner, "settle", code, 0, Start(vdd / 2), SETTLING_STOP)
    print(f"settle: f {first.frequency / 1e9:.6f} GHz at vctrl {first.vctrl:.5f} V, start-up step "
          f"{first.residual * 1e3:.2f} mV decaying in {first.tau * 1e9:.1f} ns", flush=True)
    charge = first.residual

    def preset_run(name, volts):
        nonlocal charge
        start = Start(volts, charge)
        run = band_run(folder, corner, name, code, 0, start, PRESET_STOP, tau=first.tau)
        print(f"{name}: preset {volts:.5f} V, f {run.frequency / 1e9:.6f} GHz at vctrl {run.vctrl:.5f} V, within "
              f"{SETTLED / 1e6:g} MHz from {run.settling * 1e9:.1f} ns, slow mode left {run.residual * 1e3:+.3f} mV",
              flush=True)
        charge += run.residual
        return start, run

    # Place by a secant through two settled runs
    side = math.copysign(SECANT_SPAN, FTARGET - first.frequency)
    _, second = preset_run("span", first.vctrl + side)
    points = [(first.vctrl, first.frequency), (first.vctrl + side, second.frequency)]
    placed, _ = measure.secant(points[0], points[1], FTARGET)

    # Take one secant step from a run at the placed voltage
    _, third = preset_run("placed", placed)
    nearest = min(points, key=lambda point: abs(point[0] - placed))
    final, slope = measure.secant(nearest, (placed, third.frequency), FTARGET)
    print(f"preset_settling_ns = {third.settling * 1e9:.1f}")
    return Start(final, charge), third, placed, slope


def loop_deck(corner, code, start, tref, stop, behavioural, fit):
    vdd = float(corner["vdd"])
    levels = {f"B{bit}": level * vdd for bit, level in enumerate(bits(code))}
    if behavioural:
        fmid, kvco, vmid, sharp = fit
        tops = "\n".join(f'.include "{ROOT / "spice" / "behavioural" / name}"'
                         for name in ("osc_phase.spice", "div_phase.spice", "gopril_behav.spice"))
        topcell = (f"gopril_behav fmid={fmid:.6e} kvco={kvco:.6e} vmid={vmid:.6f} sharp={sharp:.3f} "
                   f"rout={DIV_ROUT:g}")
        # A 100 ps step moved the errors after a 3 ns step by under 1 ps against 20 ps, in half the time
        kick, nodeset, step = "", "", "100p"
        # The behavioural oscillator has no tank to settle
        start = replace(start, charge_v=0.0)
    else:
        tops = f'.include "{ROOT / "spice" / "gopril_analog.spice"}"'
        topcell = "gopril_analog"
        kick = "* Start kick, zero after 300 ps\nikick outn outp pulse(0 5m 100p 20p 20p 100p 1)"
        nodeset = f".nodeset v(outp)={{vdd}} v(outn)={{vdd}} v(vctrl)={start.low:.6f}"
        step = f"{TRANSISTOR_STEP:.4e}"
    return {"HEADER": corner["header"], "NETLIST": corner["netlist"], "TOPS": tops, "TOPCELL": topcell,
            "PRESETS": start.lines(), "KICK": kick, "NODESET": nodeset, "STEP": step, "STOP": f"{stop:.6e}",
            "TREF": f"{tref:.6e}", **levels}


def first_edge(folder, corner, code, start, behavioural, fit, name):
    """When fb first rises with the reference held off."""
    values = loop_deck(corner, code, start, 1e-6, FIRST_STOP, behavioural, fit) | {"RAW": f"{name}.raw"}
    simulate(folder, name, "loop/closed.sp", values)
    data = raw.read(folder / f"{name}.raw", ["time", "v(fb)"])
    edges = measure.crossings(data["time"], data["v(fb)"], float(corner["vdd"]) / 2)
    if edges.size == 0:
        raise BenchError(f"fb never rose in the first {FIRST_STOP * 1e9:.0f} ns")
    return edges[0]


def early_frequency(data):
    """The tank's frequency over whole periods from EARLY_FROM to EARLY_TO, and vctrl's mean over them."""
    t = data["time"]
    edges = measure.crossings(t, data["v(outp)"] - data["v(outn)"], 0.0)
    edges = edges[(edges >= EARLY_FROM) & (edges <= EARLY_TO)]
    if edges.size < 4:
        raise BenchError(f"only {edges.size} tank crossings between {EARLY_FROM * 1e9:g} and {EARLY_TO * 1e9:g} ns")
    vctrl = float(measure.averages(t, data["v(vctrl)"], [edges[0]], [edges[-1]])[0])
    return (edges.size - 1) / (edges[-1] - edges[0]), vctrl


def transistor_start(folder, corner, code, start, curve, kvco, tail_v, band_gap):
    """The transistor deck's own lock preset on the tail, and fb's first edge there.

    curve gives the band runs' frequency at vctrl, band_gap is the placed run's early gap from it,
    and tail_v is vfilt's step above vctrl.
    """
    vdd = float(corner["vdd"])
    gap, nudge = 0.0, 0.0
    tried = []
    for index in range(OWN_RUNS):
        # Move the presets by the deck's own gap from the band runs
        vctrl = start.vctrl - gap / kvco
        trial = replace(start, vctrl=vctrl, vfilt=vctrl + tail_v + nudge, vtune=None)
        name = f"lock_first_{index}"
        values = loop_deck(corner, code, trial, 1e-6, FIRST_STOP, False, None) | {"RAW": f"{name}.raw"}
        simulate(folder, name, "loop/closed.sp", values)
        data = raw.read(folder / f"{name}.raw", ["time", "v(fb)", "v(outp)", "v(outn)", "v(vctrl)"])
        edges = measure.crossings(data["time"], data["v(fb)"], vdd / 2)
        if edges.size == 0:
            raise BenchError(f"fb never rose in the first {FIRST_STOP * 1e9:.0f} ns")
        if edges[0] < EARLY_TO:
            print(f"{name}: fb first rises at {edges[0] * 1e9:.4f} ns, inside the count", flush=True)
            nudge += NUDGE
            continue

        # Compare the early tank with the placed run's
        frequency, early = early_frequency(data)
        measured = frequency - curve(early) - band_gap
        print(f"{name}: preset {trial.vctrl:.5f} V, fb first rises at {edges[0] * 1e9:.4f} ns, tank "
              f"{frequency / 1e9:.6f} GHz at vctrl {early:.5f} V, {measured / 1e6:+.3f} MHz from the placed run, "
              f"started for {gap / 1e6:+.3f} MHz", flush=True)
        tried.append((abs(measured - gap), index, trial, edges[0], measured))
        if abs(measured - gap) <= OWN_TOLERANCE:
            break
        gap = measured
    if not tried:
        raise BenchError(f"fb rose inside the tank's count in every one of {OWN_RUNS} starts")
    miss, index, trial, edge, measured = min(tried, key=lambda row: row[0])
    if miss > OWN_TOLERANCE:
        print(f"no start confirmed its gap within {OWN_TOLERANCE / 1e6:g} MHz; the transistor run takes "
              f"lock_first_{index}'s", flush=True)
    print(f"own_gap_mhz = {measured / 1e6:.3f}")
    print(f"own_lock_shift_mv = {(trial.vctrl - start.vctrl) * 1e3:.3f}")
    print(f"own_lock_runs = {index + 1}")
    return trial, edge


def run_loop(folder, corner, code, start, behavioural, fit, name, lead, stop=None, after=0.0, fb=None):
    """A loop run whose reference first rises lead after fb's first edge.

    It runs to stop, or else over the comparisons that judge needs, the first judged cycle
    starting after the time after. fb's first edge is found by its own run unless given.
    """
    if fb is None:
        fb = first_edge(folder, corner, code, start, behavioural, fit, f"{name}_first")
    tref = fb + lead
    print(f"{name}_first_fb_ns = {fb * 1e9:.4f}")
    if stop is None:
        # Skip the comparisons whose quiet window starts before after or before the run
        quiet = GUARD + QUIET_PERIODS / FTARGET
        skipped = max(0, math.ceil((max(after, 0.0) + quiet - tref) * FREF))
        stop = tref + (skipped + GOOD_CYCLES) / FREF + END_GUARD
    print(f"{name}: reference from {tref * 1e9:.4f} ns, run to {stop * 1e9:.1f} ns", flush=True)
    values = loop_deck(corner, code, start, tref, stop, behavioural, fit) | {"RAW": f"{name}.raw"}
    simulate(folder, name, "loop/closed.sp", values)
    return folder / f"{name}.raw", tref


def settled_state(path, vdd):
    """The last comparison's phase error, vctrl, vfilt and vtune over its quiet window, and the first reference edge."""
    names = ["time", "v(ref_in)", "v(fb)", "v(vctrl)", "v(vfilt)", "v(xana.vtune)"]
    data = raw.read(path, names)
    t = data["time"]
    ref = measure.crossings(t, data["v(ref_in)"], vdd / 2)
    fb = measure.crossings(t, data["v(fb)"], vdd / 2)
    ref = ref[ref < t[-1] - 4e-9]
    if ref.size < 2:
        raise BenchError(f"only {ref.size} reference edges in {path.name}")
    errors, paired = measure.phase_errors(ref, fb, 1 / FREF)
    tank = DIVIDE / np.median(np.diff(paired))
    starts, stops = measure.quiet_windows(ref[-1:], paired[-1:], tank, QUIET_PERIODS, GUARD)
    volts = [float(measure.averages(t, data[name], starts, stops)[0]) for name in names[3:]]
    return float(errors[-1]), volts, float(ref[0])


def judge(path, vdd, behavioural, capacitances, table="cycles.csv", judged=LOCK_CYCLES, ripple=True, gain=None):
    """Figures of the last judged comparisons of the run, and the cycle table beside the raw file.

    capacitances are those of vfilt, vctrl and the varactor row, measured at the corner. The
    settling run has no tank and a coarse step, so it is judged without the ripple. With the
    pump's gain the figures include the zero-charge error of the last GOOD_CYCLES cycles.
    """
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
    if ref.size < max(judged, GOOD_CYCLES) + 1:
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
                                          capacitances, starts[first:], stops[first:])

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
    if ripple:
        ripple_start = stops[-1] - RIPPLE_PERIODS / tank
        if ripple_start < max(ref[-2], paired[-2]) + SETTLE:
            raise BenchError("no quiet window for the ripple before the last comparison")
        ripples = {f"{name}_mv": measure.ripple(t, data[node], ripple_start, RIPPLE_PERIODS, tank, 2) * 1e3
                   for name, node in (("ripple", "v(vctrl)"), ("ripple_row", "v(xana.vtune)"))}
    else:
        ripples = {}

    # Write the cycle table
    vctrl_mean = measure.averages(t, data["v(vctrl)"], starts[first:], stops[first:])
    cycles = np.column_stack([ref, errors, np.append(charges, np.nan), np.append(counts, np.nan),
                             measure.sample(t, data["v(vctrl)"], ref), core_errors,
                             np.concatenate((np.full(first, np.nan), vctrl_mean))])
    np.savetxt(path.with_name(table), cycles, delimiter=",", fmt="%.9e",
               header="t_ref_s,error_s,charge_c,oscillator_cycles,vctrl_v,core_error_s,vctrl_quiet_v",
               comments="")
    for index in range(last.start, last.stop):
        print(f"cycle {index}: error {errors[index] * 1e12:8.2f} ps, core {core_errors[index] * 1e12:8.2f} ps, "
              f"count {counts[index]}, charge {charges[index] * 1e15:8.3f} fC", flush=True)

    figures = {
        "lock_error_ps": measure.worst(errors[-judged:]) * 1e12,
        "core_error_ps": measure.worst(core_errors[-judged:]) * 1e12,
        "slope_ps_per_cycle": measure.slope(errors[-judged:]) * 1e12,
        **ripples,
        "vctrl_end_v": vctrl_mean[-1],
    }
    if gain is not None:
        figures["zero_charge_error_ps"] = measure.zero_charge_error(errors[last], charges[last], gain) * 1e12
    if not all(np.isfinite(value) for value in figures.values()):
        raise BenchError(f"a figure is not finite: {figures}")
    return figures, good, errors


# Model inputs
def detector_values(parameters, corner, folder, found=None):
    """The parameters with the detector's delay, offset, window threshold and gain measured at the corner."""
    found = found or detector.measure(corner, folder)
    names = {"delay_s": "pfd_delay_s", "offset_s": "pfd_offset_s", "pwin_s": "pwin_s", "charge_curve": "charge_curve",
             "pump_gain_a": "pump_gain_a"}
    return replace(parameters, **{field: found[name] for name, field in names.items() if name in found})


def measure_step_inputs(corner, folder, code):
    """What the phase step needs at the corner: pump, filter, detector, port and the chosen band's curve."""
    temp = float(corner["temp"])
    volts, up, down = tables.pump_currents(corner, folder)
    lpf = tables.filter_values(corner, folder)
    table, _, _ = tables.band_table(corner, folder, temps=(temp,), full=(code,))
    parameters = replace(Parameters.typical(), vdd=float(corner["vdd"]), window=None, preset_v=None, compliance=None,
                         band_table=table, pump_v=volts, pump_up=up, pump_dn=down, **lpf)
    volts = lock_voltage(parameters, code, temp)
    parameters = replace(parameters, port=port.measure(corner, folder, code, volts))
    return detector_values(parameters, corner, folder).check()


def static_current(parameters, volts):
    """The mean of the pump's up and down DC currents at vctrl."""
    up, down = parameters.pump(volts)
    return (up + down) / 2


def loop_at(parameters, band, temp, volts):
    """The open-loop values at one lock point, with the local Kvco and the pump's gain at the zero-charge point."""
    if parameters.pump_gain_a is None:
        raise ParameterError("the pump's gain at the zero-charge point was not measured")
    delta = 0.01
    kvco = (parameters.frequency(band, volts + delta, temp) - parameters.frequency(band, volts - delta, temp)) / (2 * delta)
    return openloop.Loop(pump_gain=parameters.pump_gain_a, kvco=kvco, r=parameters.r, c1=parameters.c1,
                         c2=parameters.c2, r3=parameters.r3, c3=parameters.c3, port=parameters.port,
                         divide=parameters.divide, fref=parameters.fref, delay=parameters.pfd_delay_s)


def row_capacitances(parameters):
    """vfilt, vctrl and the varactor row with the port's low-frequency capacitance."""
    return [parameters.c1, parameters.c2, parameters.c3 + parameters.port.cp + parameters.port.cs]


# Model bench
def lock_point(parameters, band, temp):
    """Bandwidth and margin at the band's lock point, with the figures that set them."""
    volts = lock_voltage(parameters, band, temp)
    loop = loop_at(parameters, band, temp, volts)
    bandwidth, margin = openloop.crossover(loop), openloop.phase_margin(loop)
    print(f"kvco_mhz_v = {loop.kvco / 1e6:.2f}")
    print(f"icp_ua = {static_current(parameters, volts) * 1e6:.2f}")
    print(f"pump_gain_ua = {loop.pump_gain * 1e6:.2f}")
    print(f"closed_bw_mhz = {openloop.closed_loop_bandwidth(loop) / 1e6:.4f}")
    print(f"capacitance_ratio = {openloop.capacitance_ratio(loop):.2f}")
    print(f"third_pole_mhz = {openloop.third_pole(loop) / 1e6:.2f}")
    return loop, bandwidth, margin


def frequency_domain(parameters, temp, bands):
    """Bandwidth and margin at the searched lock point and at every lock point that drift reaches."""
    loop, bandwidth, margin = lock_point(parameters, bands[temp], temp)

    # Follow every chosen band to both temperature ends
    span = []
    for chosen_at, chosen in sorted(bands.items()):
        for at in ENDS:
            point = lock_voltage(parameters, chosen, at)
            other = loop_at(parameters, chosen, at, point)
            span.append((openloop.crossover(other), openloop.phase_margin(other)))
            print(f"band {chosen:04b} chosen at {chosen_at:g} C, at {at:g} C: lock point "
                  f"{(point - parameters.vdd / 2) * 1e3:+.1f} mV from mid-rail, Kvco {other.kvco / 1e6:.1f} MHz/V, "
                  f"bandwidth {span[-1][0] / 1e6:.3f} MHz, margin {span[-1][1]:.2f} deg")
    print(f"span_bw_low_mhz = {min(value[0] for value in span) / 1e6:.4f}")
    print(f"span_bw_high_mhz = {max(value[0] for value in span) / 1e6:.4f}")
    print(f"span_pm_deg = {min(value[1] for value in span):.3f}")
    return loop, bandwidth, margin


def time_domain(parameters, temp):
    """Cold start, wake and the temperature ramps, with the logic's rules, on the plant."""
    middle = parameters.vdd / 2

    # Cold start at the corner and band choice at both ends
    bands = {}
    cold = math.inf
    for at in sorted({temp, *ENDS}):
        loop, seconds = sequence.cold_start(parameters, at)
        if loop.cal_fail:
            raise BenchError(f"the band search fails at {at:g} C with counts {loop.counts}")
        bands[at] = loop.band
        print(f"cold start at {at:g} C: band {loop.band:04b}, counts {loop.counts}, {seconds * 1e6:.3f} us, "
              f"lock point {(loop.trace.vctrl[-1] - middle) * 1e3:+.1f} mV from mid-rail", flush=True)
        if at == temp:
            cold = seconds

    # Wake from every start phase in the restart's spread
    spread = parameters.restart_spread_s
    phases = [parameters.restart_phase_s + spread * k / 2 for k in (-1, 0, 1)]
    cases = sequence.wake_cases(parameters, bands, phases)

    # Add the other band that the search can keep where a count sits at its limit
    for chosen_at in bands:
        for band in sequence.searchable_bands(parameters, chosen_at):
            if band == bands[chosen_at]:
                continue
            for wake_at in bands:
                for phase in phases:
                    loop, seconds = sequence.wake(parameters, band, wake_at, phase)
                    cases.append({"band": band, "chosen_at": chosen_at, "wake_at": wake_at, "phase_s": phase,
                                  "seconds": seconds, "vctrl": loop.trace.vctrl[-1]})

    for chosen_at in bands:
        for band in sorted({case["band"] for case in cases if case["chosen_at"] == chosen_at}):
            for wake_at in bands:
                pair = [case for case in cases
                        if case["chosen_at"] == chosen_at and case["band"] == band and case["wake_at"] == wake_at]
                case = max(pair, key=lambda case: case["seconds"])
                print(f"wake: band {band:04b} chosen at {chosen_at:g} C, wake at {wake_at:g} C, "
                      f"worst start phase {case['phase_s'] * 1e9:.2f} ns: {case['seconds'] * 1e6:.3f} us, "
                      f"lock point {(case['vctrl'] - middle) * 1e3:+.1f} mV from mid-rail")
    wake = max(cases, key=lambda case: case["seconds"])

    # Ramp across the range from every band that the search can choose at either end
    drops = changes = 0
    for start, stop in (ENDS, ENDS[::-1]):
        choices = sorted({bands[start], *sequence.searchable_bands(parameters, start)})
        for band in choices:
            result = sequence.ramp(parameters, start, stop, band=band)
            print(f"ramp {start:g} to {stop:g} C: band {result['band']:04b}, {result['lol']} lol, "
                  f"{result['window_exits']} window exits, {result['band_changes']} band changes, "
                  f"vctrl {result['vctrl_low']:.4f} to {result['vctrl_high']:.4f} V, "
                  f"{result['cycles_run']} of {result['cycles']} cycles run", flush=True)
            drops += result["drops"]
            changes += result["band_changes"]

    print(f"wake_start_phase_ns = {wake['phase_s'] * 1e9:.4f}")
    return bands, {"cold_lock_us": cold * 1e6, "wake_lock_us": wake["seconds"] * 1e6,
                   "ramp_lock_drops": drops, "ramp_band_changes": changes}


def model_bench(corner, folder):
    temp = float(corner["temp"])
    header = run_header("model", corner["corner"], temp)

    # Measure the blocks
    parameters, spent = tables.measure_all(corner, folder)
    print(f"cpu_blocks_s = {spent:.1f}", flush=True)
    band = searched_band(parameters, temp)
    volts = lock_voltage(parameters, band, temp)
    parameters = replace(parameters, port=port.measure(corner, folder, band, volts))
    parameters = detector_values(parameters, corner, folder).check()
    save(parameters, folder / "parameters.json", header)
    print(f"parameters written to {folder / 'parameters.json'}", flush=True)
    print(f"band_code = {band}")
    print(f"vlock_v = {volts:.4f}")
    print(f"pfd_delay_ps = {parameters.pfd_delay_s * 1e12:.2f}")
    print(f"pfd_offset_ps = {parameters.pfd_offset_s * 1e12:.2f}")
    print(f"osc_start_ns = {parameters.osc_start_s * 1e9:.3f}")
    print(f"bias_start_us = {parameters.bias_start_s * 1e6:.4f}")
    print(f"restart_phase_ns = {parameters.restart_phase_s * 1e9:.4f}")

    print(f"cpu_inputs_s = {tables.cpu_seconds():.1f}", flush=True)

    # Run the time domain, then the frequency domain at the lock points it found
    bands, figures = time_domain(parameters, temp)
    print(f"cpu_time_domain_s = {tables.cpu_seconds():.1f}", flush=True)
    loop, bandwidth, margin = frequency_domain(parameters, temp, bands)

    # Estimate the noise
    inputs = noise.measure(corner, folder, band, volts)
    print(f"cpu_noise_s = {tables.cpu_seconds():.1f}", flush=True)
    estimate = noise.estimate(inputs, lambda frequency: openloop.open_loop(frequency, loop), pump_gain=loop.pump_gain,
                              kvco=loop.kvco, folder=folder)
    for name, value in inputs.cpu_steps.items():
        print(f"cpu_noise_{name}_s = {value:.1f}")
    for name, value in estimate["jitter_by_source_ps"].items():
        print(f"jitter_{name}_ps = {value:.4f}")

    print("estimates from impulse sensitivity and .noise: jitter_ps, vco_pn_1mhz_dbc")
    print(f"jitter_ps = {estimate['jitter_ps']:.4f}")
    print(f"vco_pn_1mhz_dbc = {estimate['vco_pn_1mhz_dbc']:.2f}")
    print(f"bw_mhz = {bandwidth / 1e6:.4f}")
    print(f"pm_deg = {margin:.3f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    if not all(math.isfinite(value) for value in figures.values()):
        raise BenchError("a start-up case never locked")


# Short bench of the open-loop figures
def gain_bench(corner, folder):
    """Bandwidth and margin at the corner's lock point, from only the blocks that set them."""
    temp = float(corner["temp"])

    # Run the detector beside the pump, filter and band table
    with ThreadPoolExecutor(max_workers=1) as pool:
        found = pool.submit(detector.measure, corner, folder, False)
        volts, up, down = tables.pump_currents(corner, folder)
        lpf = tables.filter_values(corner, folder)
        table, _, _ = tables.band_table(corner, folder, temps=(temp,))
        found = found.result()
    print(f"cpu_blocks_s = {tables.cpu_seconds():.1f}", flush=True)

    # Pick the band and its lock point, then measure the port there
    # The start times, pwin and the charge curve keep their typical values, because the frequency
    # domain reads none of them.
    parameters = replace(Parameters.typical(), vdd=float(corner["vdd"]), window=None, preset_v=None, compliance=None,
                         band_table=table, pump_v=volts, pump_up=up, pump_dn=down, **lpf)
    band = searched_band(parameters, temp)
    volts = lock_voltage(parameters, band, temp)
    parameters = replace(parameters, port=port.measure(corner, folder, band, volts))
    parameters = detector_values(parameters, corner, folder, found).check()
    print(f"band_code = {band}")
    print(f"vlock_v = {volts:.4f}")

    _, bandwidth, margin = lock_point(parameters, band, temp)
    print(f"bw_mhz = {bandwidth / 1e6:.4f}")
    print(f"pm_deg = {margin:.3f}")


# Loop bench
def model_inputs(corner, folder, code):
    """Start the model's inputs in a thread, and give a function that waits for them."""
    model_folder = folder / "model"
    model_folder.mkdir(exist_ok=True)
    measured = {}

    def measure_inputs():
        try:
            measured["parameters"] = measure_step_inputs(corner, model_folder, code)
        except Exception as error:  # reported once the loop runs are done
            measured["error"] = error
        measured["wall"] = time.monotonic() - began

    began = time.monotonic()
    worker = threading.Thread(target=measure_inputs)
    worker.start()

    def wait():
        worker.join()
        if "error" in measured:
            raise BenchError(f"the model's inputs: {measured['error']}")
        if not measured.get("reported"):
            print(f"model inputs: {measured['wall']:.0f} s of wall time in their own thread", flush=True)
            measured["reported"] = True
        return measured["parameters"]

    return wait


def step_figures(errors, parameters, temp, code, offset):
    """The model's response from the same first error and start offset, against the run's."""
    model, _ = step_errors(parameters, errors[0], errors.size, temp, code, offset_hz=offset)
    return {
        "step_ps": errors[0] * 1e12,
        "model_error_pct": measure.step_agreement(errors, model, PHASE_STEP),
        "undershoot_ps": measure.undershoot(errors) * 1e12,
        "model_undershoot_ps": measure.undershoot(model) * 1e12,
    }


def print_figures(title, figures):
    print(title)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


def loop_bench(corner, folder, run, stop):
    vdd = float(corner["vdd"])
    temp = float(corner["temp"])

    # Pick the band as the search would
    code, _ = choose_band(folder, corner)
    print(f"band_code = {code}")

    # Measure the model's inputs beside the loop's runs
    inputs = model_inputs(corner, folder, code)

    # Place the lock point from settled runs
    # The behavioural oscillator is fitted to the placed run, so the settling run's preset lies
    # exactly on its line through FTARGET and the offset is that of the secant's last step.
    start, third, placed, kvco = place(folder, corner, code)
    fit = (third.frequency, kvco, placed, TANH_EDGE / third.fb_rise)
    offset = third.frequency + kvco * (start.vctrl - placed) - FTARGET
    print(f"fb_rise_ps = {third.fb_rise * 1e12:.2f}")
    print(f"kvco_mhz_v = {kvco / 1e6:.2f}")
    print(f"vlock_v = {start.vctrl:.5f}")
    print(f"start offset {offset / 1e6:+.4f} MHz", flush=True)
    common = {"start_offset_mhz": offset / 1e6}

    if run == "full":
        # Whole transistor deck from the step
        path, _ = run_loop(folder, corner, code, start, False, fit, "loop", PHASE_STEP, stop=stop)
        print(f"analysis_loop_runs_s = {sum(spent):.1f}")
        parameters = inputs()
        figures, good, errors = judge(path, vdd, False, row_capacitances(parameters))
        figures |= common | step_figures(errors, parameters, temp, code, offset)
        # The loop settles where the placed run's line reads FTARGET, so the gap gives the offset the loop saw
        figures["loop_offset_mhz"] = (start.vctrl - figures["vctrl_end_v"]) * kvco / 1e6
        print_figures("figures of the transistor run from the step (whole transistor deck)", figures)
        print(f"transistor_cycles_ok = {good}")
        return

    # Find the transistor deck's own lock and fb's first edge beside the settling run
    # The first-edge runs need nothing from the settling run, and they wait for the model's inputs
    # to keep two simulations running at most.
    def curve(vctrl):
        return third.frequency + kvco * (vctrl - third.vctrl)

    def locked_start():
        parameters = inputs()
        if parameters.pump_gain_a is None:
            raise BenchError("the pump's gain at the zero-charge point was not measured")
        tail = parameters.pump_gain_a * math.copysign(TAIL_ERROR, PHASE_STEP) * FREF * parameters.r
        print(f"tail_mv = {tail * 1e3:.4f}", flush=True)
        frequency, early = early_frequency(raw.read(folder / "placed.raw", ["time", "v(outp)", "v(outn)", "v(vctrl)"]))
        band_gap = frequency - curve(early)
        print(f"placed run: tank {frequency / 1e9:.6f} GHz at vctrl {early:.5f} V in the early count, "
              f"{band_gap / 1e6:+.3f} MHz from its own curve", flush=True)
        return transistor_start(folder, corner, code, start, curve, kvco, tail, band_gap)

    with ThreadPoolExecutor(max_workers=1) as pool:
        found = pool.submit(locked_start)

        # Settle with the behavioural oscillator and dividers
        path, tref = run_loop(folder, corner, code, start, True, fit, "settling", PHASE_STEP, stop=stop)
        error, (vctrl, vfilt, vtune), first_ref = settled_state(path, vdd)
        data = raw.read(path, ["time", "v(fb)"])
        print(f"settling_fb_rise_ps = {fb_rise(data['time'], data['v(fb)'], vdd, 0.0) * 1e12:.2f}")
        print(f"settled at {error * 1e12:+.2f} ps with vctrl {vctrl:.5f} V, vfilt {vfilt:.5f} V, vtune {vtune:.5f} V",
              flush=True)
        locked, fb = found.result()

    # Judge the settling run for the zero-charge error
    parameters = inputs()
    capacitances = row_capacitances(parameters)
    settling, settling_good, errors = judge(path, vdd, True, capacitances, "settling_cycles.csv", ripple=False,
                                            gain=parameters.pump_gain_a)
    zero = settling["zero_charge_error_ps"] * 1e-12
    tail_error = zero + math.copysign(TAIL_ERROR, PHASE_STEP)

    # Place the reference's source so that its pin edge lands at the tail's error
    # ref_in crosses mid-rail some 65 ps after its source starts to rise, through the source's edge
    # and the pad's RC, and both runs share that path.
    delay = first_ref - tref
    print(f"ref_in crosses mid-rail {delay * 1e12:.1f} ps after its source starts to rise")

    # Run the whole transistor deck from its own lock preset on the tail
    # The tank's start moves the frequency until the placed run settled, and the varactors' wells
    # take charge from the control line with the start-up step's time constant, so the judged cycles
    # begin after both.
    lock_path, _ = run_loop(folder, corner, code, locked, False, fit, "lock", tail_error - delay,
                            after=max(third.settling, START_TAUS * third.tau), fb=fb)
    print(f"analysis_loop_runs_s = {sum(spent):.1f}")

    # Report both runs
    figures = {f"settling_{name}": value for name, value in settling.items()}
    figures["settling_drift_ps_per_cycle"] = abs(figures["settling_slope_ps_per_cycle"])
    figures["settling_loop_offset_mhz"] = (start.vctrl - settling["vctrl_end_v"]) * kvco / 1e6
    figures["settling_cycles_ok"] = settling_good
    figures |= common | step_figures(errors, parameters, temp, code, offset)
    print_figures("figures of the settling run (behavioural oscillator and dividers, transistor detector, pump, "
                  "filter and bias) and of the model from the same step", figures)

    locked_figures, good, _ = judge(lock_path, vdd, False, capacitances, "lock_cycles.csv", GOOD_CYCLES)
    locked_figures["start_error_ps"] = tail_error * 1e12
    print_figures("figures of the transistor run started in lock (whole transistor deck)", locked_figures)
    print(f"transistor_cycles_ok = {good}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=("model", "gain", "loop"))
    parser.add_argument("--run", choices=("split", "full"), default="split",
                        help="the split run (behavioural settling, then ten cycles on transistors started in lock) "
                             "or the whole transistor deck from the step")
    parser.add_argument("--stop", type=float, help="simulated time of the settling or full run, s")
    options = parser.parse_args()
    try:
        corner = environment()
        folder = Path(corner["dir"])
        if options.bench == "model":
            model_bench(corner, folder)
        elif options.bench == "gain":
            gain_bench(corner, folder)
        else:
            stop = options.stop or (FULL_RUN if options.run == "full" else SETTLING_RUN)
            loop_bench(corner, folder, options.run, stop)
    except (BenchError, ParameterError, raw.RawError, measure.MeasureError, OSError) as error:
        print(f"{options.bench} bench failed: {error}", file=sys.stderr)
        return 1

    print(f"cpu_s = {tables.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
