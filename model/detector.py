"""Phase-frequency detector figures for the model."""

import re
from pathlib import Path

import numpy as np

from gopril.run import BenchError, fill, ngspice

PICOSECOND = 1e-12
MICROAMP = 1e-6
FIGURES = ("delay_ps", "offset_ps", "gain_ua", "pwin_lead_ps", "pwin_lag_ps")
SHORT_FIGURES = ("delay_ps", "offset_ps", "gain_ua")
SLOPE_POINTS = 5
SLOPE_SPAN = 10e-12


def parse(text, full=True):
    """Detector figures in seconds and amperes from the log of benches/model/detector.sp.

    offset_s is the error t_ref - t_fb at the pins for which the pump's net charge is zero,
    positive when fb leads, so the loop settles there. gain_a is the secant of the net charge of
    one comparison against the error that placed that point, and pump_gain_a the slope at it,
    fitted to the slope_point lines. pwin_s is the mean of the errors at which pwin rises with
    fb leading and lagging. A short run (full false) gives neither pwin nor the charge curve.
    """
    values = {}
    for name in FIGURES if full else SHORT_FIGURES:
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
        if not found:
            raise BenchError(f"detector: no {name} in the log")
        try:
            value = float(found[-1])
        except ValueError:
            raise BenchError(f"detector: {name} reads {found[-1]!r}") from None
        if value != value or abs(value) == float("inf"):
            raise BenchError(f"detector: {name} is not finite")
        values[name] = value * (MICROAMP if name.endswith("_ua") else PICOSECOND)
    if values["delay_ps"] <= 0:
        raise BenchError("detector: the delay must be positive")
    if values["gain_ua"] <= 0:
        raise BenchError("detector: the charge gain must be positive")
    figures = {
        "pump_gain_a": zero_slope(read_points(text, "slope_point"), values["offset_ps"]),
        "delay_s": values["delay_ps"],
        "offset_s": values["offset_ps"],
        "gain_a": values["gain_ua"],
    }
    if not full:
        return figures

    if values["pwin_lead_ps"] <= 0 or values["pwin_lag_ps"] <= 0:
        raise BenchError("detector: pwin thresholds must be positive magnitudes")
    return figures | {
        "charge_curve": charge_curve(text),
        "pwin_s": (values["pwin_lead_ps"] + values["pwin_lag_ps"]) / 2,
        "pwin_lead_s": values["pwin_lead_ps"],
        "pwin_lag_s": values["pwin_lag_ps"],
    }


def read_points(text, name):
    """(error, charge) pairs of one comparison, sorted by error, from the log's `name` lines."""
    found = []
    for line in re.findall(rf"^{name} = (.*)$", text, re.M):
        words = line.split()
        try:
            error, charge = (float(word) for word in words)
        except ValueError:
            raise BenchError(f"detector: {name} reads {line!r}") from None
        if not all(value == value and abs(value) != float("inf") for value in (error, charge)):
            raise BenchError(f"detector: a {name} is not finite")
        found.append((error, charge))
    return sorted(found)


def zero_slope(curve, zero):
    """The loop's gain in amperes: minus the slope of charge against error at the zero-charge point.

    A straight line is fitted to the points, which must lie within SLOPE_SPAN of zero with two or
    more on each side, so that the fit is centred and holds no point from far out.
    """
    if len(curve) < SLOPE_POINTS:
        raise BenchError(f"detector: {len(curve)} slope points, {SLOPE_POINTS} or more are needed")
    errors = np.array([point[0] for point in curve])
    charges = np.array([point[1] for point in curve])
    if np.any(np.abs(errors - zero) > SLOPE_SPAN):
        raise BenchError(f"detector: a slope point lies more than {SLOPE_SPAN * 1e12:g} ps from the zero-charge point")
    if np.count_nonzero(errors < zero) < 2 or np.count_nonzero(errors > zero) < 2:
        raise BenchError("detector: the slope points do not straddle the zero-charge point")
    if np.ptp(errors) < 4e-12:
        raise BenchError("detector: the slope points span under 4 ps")
    slope, _ = np.polyfit(errors - zero, charges, 1)
    if not slope < 0:
        raise BenchError(f"detector: the charge rises with the error near lock ({slope * 1e6:.1f} uA)")
    return float(-slope)


def charge_curve(text):
    """(error, charge) pairs of one comparison, sorted by error, from the charge_point lines."""
    points = read_points(text, "charge_point")
    if len(points) < 6:
        raise BenchError(f"detector: {len(points)} charge points, six or more are needed")
    if not (points[0][0] < 0 < points[-1][0] and points[0][1] > 0 > points[-1][1]):
        raise BenchError("detector: the charge does not oppose the error at both ends of the sweep")
    return tuple(points)


def measure(corner, folder, full=True):
    """Delay, offset, gain and pwin threshold of the detector with the pump and filter at the corner.

    A short run (full false) stops after the zero-charge point and the slope there.
    """
    folder = Path(folder)
    deck = fill("model/detector.sp", {"HEADER": corner["header"], "NETLIST": corner["netlist"],
                                      "FULL": 1 if full else 0})
    log = ngspice(folder, "detector", deck)
    return parse(log.read_text(errors="replace"), full)
