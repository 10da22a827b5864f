"""Phase-frequency detector figures for the model."""

import re
from pathlib import Path

from gopril.run import BenchError, fill, ngspice

PICOSECOND = 1e-12
MICROAMP = 1e-6
FIGURES = ("delay_ps", "offset_ps", "gain_ua", "pwin_lead_ps", "pwin_lag_ps")


def parse(text):
    """Detector figures in seconds and amperes from the log of benches/model/detector.sp.

    offset_s is the error t_ref - t_fb at the pins for which the pump's net charge is zero,
    positive when fb leads, so the loop settles there. gain_a is the magnitude of the slope of
    the net charge of one comparison against the error near that point. pwin_s is the mean of
    the errors at which pwin rises with fb leading and lagging.
    """
    values = {}
    for name in FIGURES:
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
    if values["pwin_lead_ps"] <= 0 or values["pwin_lag_ps"] <= 0:
        raise BenchError("detector: pwin thresholds must be positive magnitudes")
    curve = charge_curve(text)
    return {
        "charge_curve": curve,
        "delay_s": values["delay_ps"],
        "offset_s": values["offset_ps"],
        "gain_a": values["gain_ua"],
        "pwin_s": (values["pwin_lead_ps"] + values["pwin_lag_ps"]) / 2,
        "pwin_lead_s": values["pwin_lead_ps"],
        "pwin_lag_s": values["pwin_lag_ps"],
    }


def charge_curve(text):
    """(error, charge) pairs of one comparison, sorted by error, from the charge_point lines."""
    points = []
    for line in re.findall(r"^charge_point = (.*)$", text, re.M):
        words = line.split()
        try:
            error, charge = (float(word) for word in words)
        except ValueError:
            raise BenchError(f"detector: charge_point reads {line!r}") from None
        if not all(value == value and abs(value) != float("inf") for value in (error, charge)):
            raise BenchError("detector: a charge point is not finite")
        points.append((error, charge))
    points.sort()
    if len(points) < 6:
        raise BenchError(f"detector: {len(points)} charge points, six or more are needed")
    if not (points[0][0] < 0 < points[-1][0] and points[0][1] > 0 > points[-1][1]):
        raise BenchError("detector: the charge does not oppose the error at both ends of the sweep")
    return tuple(points)


def measure(corner, folder):
    """Delay, offset and pwin threshold of the detector with the pump and filter at the corner."""
    folder = Path(folder)
    deck = fill("model/detector.sp", {"HEADER": corner["header"], "NETLIST": corner["netlist"]})
    log = ngspice(folder, "detector", deck)
    return parse(log.read_text(errors="replace"))
