"""Loop measurements on simulated waveforms.

Times are in seconds. A phase error is t_ref - t_fb at the PFD inputs, so it is
positive when fb leads. A correction is the charge that the pump put into the
loop filter, positive when it raises the oscillator's frequency, so a working
loop answers a positive error with a negative correction.
"""

import numpy as np


class MeasureError(ValueError):
    """A waveform that cannot give the figure asked for."""


def _trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise MeasureError("time and value must be vectors of one length")
    if t.size < 2:
        raise MeasureError("a waveform needs two points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("a waveform holds values that are not finite")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time runs backwards")
    return t, v


def crossings(t, v, level, rising=True):
    """Times at which v passes level, rising or falling, by linear interpolation."""
    t, v = _trace(t, v)
    above = v >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = t[index], t[index + 1], v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(t, v, when):
    """Values of v at the times when, by linear interpolation inside the run."""
    t, v = _trace(t, v)
    when = np.atleast_1d(np.asarray(when, dtype=float))
    if when.size and (when.min() < t[0] or when.max() > t[-1]):
        raise MeasureError("a sample time lies outside the waveform")
    return np.interp(when, t, v)


def phase_errors(ref_edges, fb_edges, period):
    """Pair each reference edge with the fb edge nearest to it and give t_ref - t_fb.

    A reference edge with no fb edge within half a period has no partner, which
    means that the loop lost a cycle, and is an error.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise MeasureError("no edges to pair")
    if not period > 0:
        raise MeasureError("the period must be positive")
    nearest = np.abs(fb_edges[None, :] - ref_edges[:, None]).argmin(axis=1)
    errors = ref_edges - fb_edges[nearest]
    if np.any(np.abs(errors) >= period / 2):
        raise MeasureError("a reference edge has no fb edge within half a period")
    return errors, fb_edges[nearest]


def worst(errors):
    """Largest magnitude among the errors."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0:
        raise MeasureError("no errors to judge")
    return float(np.abs(errors).max())


def cycle_counts(oscillator_edges, fb_edges):
    """Oscillator edges in each fb period: between fb edge k (inclusive) and k + 1 (exclusive)."""
    oscillator_edges = np.asarray(oscillator_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if fb_edges.size < 2:
        raise MeasureError("a cycle count needs two fb edges")
    if oscillator_edges.size == 0 or oscillator_edges[0] > fb_edges[0] or oscillator_edges[-1] < fb_edges[-1]:
        raise MeasureError("the oscillator waveform does not span the fb edges")
    positions = np.searchsorted(oscillator_edges, fb_edges)
    return np.diff(positions)


def nearest(edges, targets, tolerance):
    """The edge nearest to each target, which must lie within tolerance of it."""
    edges = np.asarray(edges, dtype=float)
    targets = np.atleast_1d(np.asarray(targets, dtype=float))
    if edges.size == 0 or targets.size == 0:
        raise MeasureError("no edges to match")
    if not tolerance > 0:
        raise MeasureError("the tolerance must be positive")
    found = edges[np.abs(edges[None, :] - targets[:, None]).argmin(axis=1)]
    if np.any(np.abs(found - targets) > tolerance):
        raise MeasureError(f"an edge is missing within {tolerance * 1e12:.0f} ps of its partner")
    return found


def slope(values):
    """Slope of a least-squares line through values taken once a cycle, per cycle."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 3:
        raise MeasureError("a slope needs three values or more")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a value is not finite")
    return float(np.polyfit(np.arange(values.size), values, 1)[0])


def _window(t, v, start, stop):
    """Samples of v from start to stop, with the ends interpolated."""
    if not stop > start:
        raise MeasureError("a window must end after it starts")
    if start < t[0] or stop > t[-1]:
        raise MeasureError(f"the window {start * 1e9:.3f} to {stop * 1e9:.3f} ns lies outside the waveform")
    first, last = np.searchsorted(t, start, "right"), np.searchsorted(t, stop, "left")
    times = np.concatenate(([start], t[first:last], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[first:last], [np.interp(stop, t, v)]))
    return times, values


def averages(t, v, starts, stops):
    """Mean of v over each window, from straight lines between its samples."""
    t, v = _trace(t, v)
    starts = np.atleast_1d(np.asarray(starts, dtype=float))
    stops = np.atleast_1d(np.asarray(stops, dtype=float))
    if starts.ndim != 1 or starts.shape != stops.shape or starts.size == 0:
        raise MeasureError("windows need a start and a stop each")
    means = np.empty(starts.size)
    for index, (start, stop) in enumerate(zip(starts, stops)):
        times, values = _window(t, v, start, stop)
        means[index] = np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2 / (stop - start)
    return means


def corrections(t, voltages, capacitances, starts, stops):
    """Charge into the filter between consecutive windows, one fewer than the windows.

    The charge on the filter's capacitors changes only by pump current, so each
    window must fall where the pump is idle. Windows of a whole number of tank
    periods average out the tank's ripple on the capacitor nodes.
    """
    if len(voltages) == 0 or len(voltages) != len(capacitances):
        raise MeasureError("each voltage needs its capacitance")
    if not all(capacitance > 0 for capacitance in capacitances):
        raise MeasureError("capacitances must be positive")
    if np.size(starts) < 2:
        raise MeasureError("a correction needs two windows")
    charge = sum(capacitance * averages(t, v, starts, stops) for v, capacitance in zip(voltages, capacitances))
    return np.diff(charge)


def ripple(t, v, start, periods, frequency, harmonic):
    """Peak-to-peak amplitude of a harmonic of frequency in v, over whole periods from start.

    The control line ramps and relaxes after each correction, and a ramp leaks
    into every bin, so a quadratic is removed first. It is fitted to the mean
    over each period, because a fit to the samples themselves would take in
    part of the tank's fundamental.
    """
    t, v = _trace(t, v)
    if not frequency > 0:
        raise MeasureError("the frequency must be positive")
    if not (np.isfinite(periods) and periods >= 3 and periods == int(periods)):
        raise MeasureError("a window must hold a whole number of periods, three or more")
    if not (np.isfinite(harmonic) and harmonic >= 1 and harmonic == int(harmonic)):
        raise MeasureError("the harmonic must be a whole number")
    periods = int(periods)
    stop = start + periods / frequency
    times, values = _window(t, v, start, stop)
    width = np.diff(times)
    if width.max() > 0.25 / (harmonic * frequency):
        raise MeasureError(f"the waveform is sampled too coarsely for {harmonic * frequency / 1e9:.2f} GHz")

    # Remove the trend
    edges = start + np.arange(periods + 1) / frequency
    means = averages(t, v, edges[:-1], edges[1:])
    centres = (edges[:-1] + edges[1:]) / 2
    values = values - np.polyval(np.polyfit((centres - start) * frequency, means, 2), (times - start) * frequency)

    # Integrate one Fourier bin, exactly for straight lines between samples
    keep = width > 0
    width, early, late = width[keep], values[:-1][keep], values[1:][keep]
    omega = 2 * np.pi * harmonic * frequency
    theta = omega * width
    small = theta < 1e-3
    a = np.where(small, 1.0, -1j * theta)
    rising = np.where(small, 0.5 - 1j * theta / 3 - theta ** 2 / 8, np.exp(a) / a - (np.exp(a) - 1) / a ** 2)
    falling = np.where(small, 0.5 - 1j * theta / 6 - theta ** 2 / 24, (np.exp(a) - 1) / a - rising)
    rotation = np.exp(-1j * omega * (times[:-1][keep] - start))
    integral = np.sum(rotation * width * (early * falling + late * rising))
    return 4 * abs(integral) / (stop - start)


def good_cycles(errors, counts, charges, divide, small):
    """Cycles with the right count and a correction against the error (or an error under small)."""
    errors = np.asarray(errors, dtype=float)
    counts = np.asarray(counts)
    charges = np.asarray(charges, dtype=float)
    if not errors.shape == counts.shape == charges.shape:
        raise MeasureError("errors, counts and charges must cover the same cycles")
    opposed = np.sign(charges) == -np.sign(errors)
    return int(np.count_nonzero((counts == divide) & ((np.abs(errors) < small) | opposed)))


def zero_charge_error(errors, charges, gain):
    """The phase error at which the pump's net charge a cycle is zero, from cycles close to it.

    gain is the pump's charge a cycle for each second of error (A), and a charge opposes its error.
    """
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.ndim != 1 or charges.shape != errors.shape or errors.size < 2:
        raise MeasureError("a zero-charge error needs two cycles or more, each with its charge")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise MeasureError("a cycle's error or charge is not finite")
    if not gain > 0:
        raise MeasureError("the pump's gain must be positive")
    return float(np.mean(errors + charges / gain))


def step_agreement(transistor, model, step):
    """Largest difference between two phase-error sequences after a step, in percent of the step."""
    transistor = np.asarray(transistor, dtype=float)
    model = np.asarray(model, dtype=float)
    if transistor.ndim != 1 or transistor.shape != model.shape or transistor.size < 2:
        raise MeasureError("the two step responses must cover the same cycles, two or more")
    if not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(model))):
        raise MeasureError("a step response holds values that are not finite")
    if step == 0:
        raise MeasureError("the step must not be zero")
    return float(np.abs(transistor - model).max() / abs(step) * 100)


def undershoot(errors):
    """Peak error of the sign opposite to the first error's, or zero when the response never crosses."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 2 or errors[0] == 0:
        raise MeasureError("an undershoot needs two errors or more, the first not zero")
    opposite = errors * np.sign(errors[0]) < 0
    if not opposite.any():
        return 0.0
    return float(errors[opposite][np.argmax(np.abs(errors[opposite]))])


def excursion(t, v, reference, start, stop):
    """Largest departure of v from reference between start and stop, signed, and its time."""
    t, v = _trace(t, v)
    if not np.isfinite(reference):
        raise MeasureError("the reference level is not finite")
    times, values = _window(t, v, start, stop)
    index = int(np.argmax(np.abs(values - reference)))
    return float(values[index] - reference), float(times[index])


def quiet_windows(ref_edges, fb_edges, frequency, periods, guard):
    """Windows of whole tank periods that end guard before the earlier edge of each comparison."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size == 0 or ref_edges.shape != fb_edges.shape:
        raise MeasureError("each reference edge needs its fb edge")
    if not (frequency > 0 and guard >= 0):
        raise MeasureError("the tank frequency must be positive and the guard not negative")
    if not (np.isfinite(periods) and periods >= 1 and periods == int(periods)):
        raise MeasureError("a window must hold a whole number of periods")
    stops = np.minimum(ref_edges, fb_edges) - guard
    return stops - periods / frequency, stops


def first_opposed(errors, charges, small):
    """Index of the first cycle from which every error of small or more meets a charge against it.

    Gives the number of cycles when the last such cycle still has a charge of the wrong sign.
    """
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.ndim != 1 or errors.shape != charges.shape or errors.size == 0:
        raise MeasureError("errors and charges must cover the same cycles, one or more")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise MeasureError("an error or a charge is not finite")
    if not small >= 0:
        raise MeasureError("the smallest error judged must not be negative")
    wrong = (np.abs(errors) >= small) & ~(np.sign(charges) == -np.sign(errors))
    found = np.nonzero(wrong)[0]
    return int(found[-1] + 1) if found.size else 0


def window_frequencies(edges, start, width):
    """Frequency of a clock in consecutive windows of width from start, from its rising edges.

    Each window counts the whole periods between its first and last edge, so a
    window needs three edges or more.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 3 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError("a frequency needs three rising edges or more, in order")
    if not width > 0:
        raise MeasureError("the window must have a positive width")
    count = int((edges[-1] - start) // width)
    if count < 1:
        raise MeasureError("the edges do not span one window")
    starts = start + width * np.arange(count)
    frequencies = np.empty(count)
    for index, low in enumerate(starts):
        inside = edges[(edges >= low) & (edges < low + width)]
        if inside.size < 3:
            raise MeasureError(f"the window at {low * 1e9:.3f} ns holds {inside.size} edges")
        frequencies[index] = (inside.size - 1) / (inside[-1] - inside[0])
    return starts, frequencies


def settling_time(times, values, tolerance):
    """First time from which every value stays within tolerance of the last one."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or values.shape != times.shape or times.size < 2:
        raise MeasureError("a settling time needs two values or more, one a time")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise MeasureError("a settling record holds values that are not finite")
    if not tolerance > 0:
        raise MeasureError("the tolerance must be positive")
    outside = np.nonzero(np.abs(values - values[-1]) > tolerance)[0]
    return float(times[0] if outside.size == 0 else times[outside[-1] + 1])


def secant(first, second, target):
    """Input at which a rising line through two (input, output) points reaches target, with its slope."""
    (x0, y0), (x1, y1) = first, second
    if not all(np.isfinite(value) for value in (x0, y0, x1, y1, target)):
        raise MeasureError("a secant point is not finite")
    if x1 == x0:
        raise MeasureError("a secant needs two distinct inputs")
    slope = (y1 - y0) / (x1 - x0)
    if not slope > 0:
        raise MeasureError(f"the secant's slope {slope:.4g} is not positive")
    return float(x1 + (target - y1) / slope), float(slope)


def decay(times, values, tau=None):
    """Amplitude at time zero and time constant of values = A exp(-t / tau).

    With tau given only the amplitude is fitted, by least squares, and the
    values may take either sign. Without it both come from a straight line
    through the logarithms, and every value must have one sign.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or values.shape != times.shape or times.size < 3:
        raise MeasureError("a decay needs three values or more, one a time")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise MeasureError("a decay record holds values that are not finite")
    if tau is not None:
        if not tau > 0:
            raise MeasureError("the time constant must be positive")
        shape = np.exp(-times / tau)
        return float(np.sum(values * shape) / np.sum(shape * shape)), float(tau)
    sign = np.sign(values[0])
    if sign == 0 or np.any(np.sign(values) != sign):
        raise MeasureError("a decay without a given time constant needs values of one sign")
    rate, offset = np.polyfit(times, np.log(np.abs(values)), 1)
    if not rate < 0:
        raise MeasureError("the values do not decay")
    return float(sign * np.exp(offset)), float(-1 / rate)


def rise_time(t, v, low, high, after=None):
    """Median time from low to high over the rising edges of v that start at or after after."""
    t, v = _trace(t, v)
    if not high > low:
        raise MeasureError("the high level must lie above the low level")
    starts = crossings(t, v, low)
    ends = crossings(t, v, high)
    if after is not None:
        starts = starts[starts >= after]
    # Pair each start with the first end after it, and keep pairs with no other start between
    index = np.searchsorted(ends, starts)
    keep = index < ends.size
    starts, index = starts[keep], index[keep]
    if starts.size == 0:
        raise MeasureError("no rising edge passes both levels")
    times = ends[index] - starts
    following = np.append(starts[1:], np.inf)
    times = times[ends[index] < following]
    if times.size == 0:
        raise MeasureError("no rising edge passes both levels")
    return float(np.median(times))
