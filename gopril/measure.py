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


def corrections(t, vctrl, vfilt, c2, c1, ref_edges, fb_edges, before, after):
    """Charge into the filter around each comparison, from its two capacitor voltages.

    The charge C1 v(vfilt) + C2 v(vctrl) changes only by pump current, so it is
    sampled a time before before the earlier of the two edges and a time after
    after the later one.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.shape != fb_edges.shape:
        raise MeasureError("reference and fb edges must be paired")
    if not (c1 > 0 and c2 > 0 and before >= 0 and after >= 0):
        raise MeasureError("capacitances must be positive and windows not negative")
    start = np.minimum(ref_edges, fb_edges) - before
    stop = np.maximum(ref_edges, fb_edges) + after
    charge_start = c1 * sample(t, vfilt, start) + c2 * sample(t, vctrl, start)
    charge_stop = c1 * sample(t, vfilt, stop) + c2 * sample(t, vctrl, stop)
    return charge_stop - charge_start


def good_cycles(errors, counts, charges, divide, small):
    """Cycles with the right count and a correction against the error (or an error under small)."""
    errors = np.asarray(errors, dtype=float)
    counts = np.asarray(counts)
    charges = np.asarray(charges, dtype=float)
    if not errors.shape == counts.shape == charges.shape:
        raise MeasureError("errors, counts and charges must cover the same cycles")
    opposed = np.sign(charges) == -np.sign(errors)
    return int(np.count_nonzero((counts == divide) & ((np.abs(errors) < small) | opposed)))
