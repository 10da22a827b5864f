"""Detector figures for the model"""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from gopril.run import BenchError  # noqa: E402
from model import detector  # noqa: E402

LOG = """Circuit: Detector delay, offset and window threshold for the model
error 1.01E-11 s: charge -4.73E-15 C
offset_ps = -4.9973
delay_ps = 238.01
gain_ua = 329.6
pwin low at the zero-charge point: 1
pwin_lead_ps = 280.0
pwin_lag_ps = 254.0
charge_point = 1.5E-10 -3.1E-14
charge_point = -3.0E-10 6.2E-14
charge_point = 6.0E-11 -1.6E-14
charge_point = -6.0E-11 1.5E-14
charge_point = 3.0E-10 -6.1E-14
charge_point = -1.5E-10 3.2E-14
"""

ZERO = -4.9973e-12
GAIN = 380e-6


def slope_lines(gain=GAIN, zero=ZERO, steps=(-6, -4, -2, 0, 2, 4, 6), bend=0.0):
    """slope_point lines on a line of slope -gain through zero, with a bend that is even about zero."""
    lines = []
    for step in steps:
        error = zero + step * 1e-12
        lines.append(f"slope_point = {error:.6e} {-gain * (error - zero) + bend * (step * 1e-12) ** 2:.6e}")
    return "\n".join(lines) + "\n"


LOG += slope_lines()


def test_known_answer():
    print("parsing a log with known figures")
    figures = detector.parse(LOG)
    assert figures["delay_s"] == pytest.approx(238.01e-12, rel=1e-9)
    assert figures["offset_s"] == pytest.approx(-4.9973e-12, rel=1e-9)
    assert figures["gain_a"] == pytest.approx(329.6e-6, rel=1e-9)
    assert figures["pwin_s"] == pytest.approx(267e-12, rel=1e-9)
    assert figures["pwin_lead_s"] == pytest.approx(280e-12, rel=1e-9)
    assert figures["pwin_lag_s"] == pytest.approx(254e-12, rel=1e-9)


def test_sides_in_both_orders():
    print("swapping the two sides of pwin")
    swapped = LOG.replace("pwin_lead_ps = 280.0", "pwin_lead_ps = 254.0").replace(
        "pwin_lag_ps = 254.0", "pwin_lag_ps = 280.0")
    figures = detector.parse(swapped)
    assert figures["pwin_s"] == pytest.approx(267e-12, rel=1e-9)
    assert figures["pwin_lead_s"] == pytest.approx(254e-12, rel=1e-9)
    assert figures["pwin_lag_s"] == pytest.approx(280e-12, rel=1e-9)


def test_last_value_wins():
    print("taking the last value printed under a name")
    figures = detector.parse("delay_ps = 100\n" + LOG)
    assert figures["delay_s"] == pytest.approx(238.01e-12, rel=1e-9)


@pytest.mark.parametrize("name", detector.FIGURES)
def test_missing_figure_fails(name):
    print(f"dropping {name}")
    text = "\n".join(line for line in LOG.splitlines() if not line.startswith(name))
    with pytest.raises(BenchError):
        detector.parse(text)


@pytest.mark.parametrize("garbled", ["delay_ps = ", "delay_ps = 2x8", "delay_ps = nan", "delay_ps = -238", "delay_ps = inf"])
def test_garbled_figure_fails(garbled):
    print(f"garbling the delay as {garbled!r}")
    text = LOG.replace("delay_ps = 238.01", garbled)
    with pytest.raises(BenchError):
        detector.parse(text)


def test_negative_gain_fails():
    print("giving the charge gain the wrong sign")
    with pytest.raises(BenchError):
        detector.parse(LOG.replace("gain_ua = 329.6", "gain_ua = -329.6"))


def test_empty_log_fails():
    print("parsing an empty log")
    with pytest.raises(BenchError):
        detector.parse("")


def test_charge_curve_is_sorted_by_error():
    print("reading the charge sweep")
    curve = detector.parse(LOG)["charge_curve"]
    assert [point[0] for point in curve] == pytest.approx([-3e-10, -1.5e-10, -6e-11, 6e-11, 1.5e-10, 3e-10])
    assert curve[0][1] == pytest.approx(6.2e-14) and curve[-1][1] == pytest.approx(-6.1e-14)


def test_charge_curve_of_the_wrong_sign_or_too_short_fails():
    with pytest.raises(BenchError):
        detector.parse(LOG.replace("charge_point = -3.0E-10 6.2E-14", "charge_point = -3.0E-10 -6.2E-14"))
    with pytest.raises(BenchError):
        detector.parse(LOG.replace("charge_point = 1.5E-10 -3.1E-14\n", ""))
    with pytest.raises(BenchError):
        detector.parse(LOG.replace("charge_point = 1.5E-10 -3.1E-14", "charge_point = 1.5E-10 nope"))


def test_slope_at_the_zero_charge_point():
    print("fitting a slope of 380 uA through the zero-charge point")
    figures = detector.parse(LOG)
    assert figures["pump_gain_a"] == pytest.approx(GAIN, rel=1e-4)


def test_slope_of_a_bent_curve_is_taken_at_its_centre():
    print("fitting a curve that bends evenly about the zero-charge point")
    curve = detector.read_points(slope_lines(bend=2e9), "slope_point")
    assert detector.zero_slope(curve, ZERO) == pytest.approx(GAIN, rel=1e-4)


@pytest.mark.parametrize("gain", [150e-6, 460e-6])
def test_slope_in_both_orders(gain):
    print(f"fitting {gain * 1e6:.0f} uA from points listed from either end")
    lines = slope_lines(gain).splitlines()
    for ordered in (lines, lines[::-1]):
        curve = detector.read_points("\n".join(ordered), "slope_point")
        assert detector.zero_slope(curve, ZERO) == pytest.approx(gain, rel=1e-4)


def test_slope_of_the_wrong_sign_fails():
    print("giving the charge the sign of the error")
    with pytest.raises(BenchError):
        detector.zero_slope(detector.read_points(slope_lines(-GAIN), "slope_point"), ZERO)


@pytest.mark.parametrize("steps", [(-2, 0, 2, 4), (-2, 2, 4, 6, 8), (-6, -4, -2, 0, 2, 25), (-1, -0.5, 0, 0.5, 1)])
def test_short_one_sided_or_far_slope_points_fail(steps):
    print(f"fitting points at {steps} ps from the zero-charge point")
    with pytest.raises(BenchError):
        detector.zero_slope(detector.read_points(slope_lines(steps=steps), "slope_point"), ZERO)


@pytest.mark.parametrize("garbled", ["slope_point = 1.0E-12", "slope_point = 1.0E-12 nope", "slope_point = nan 1e-15"])
def test_garbled_slope_point_fails(garbled):
    print(f"adding the line {garbled!r}")
    with pytest.raises(BenchError):
        detector.parse(LOG + garbled + "\n")


def test_missing_slope_points_fail():
    print("dropping the slope points")
    text = "\n".join(line for line in LOG.splitlines() if not line.startswith("slope_point"))
    with pytest.raises(BenchError):
        detector.parse(text)


def test_short_run_gives_the_gain_without_pwin():
    print("parsing a short run's log")
    text = "\n".join(line for line in LOG.splitlines()
                     if not line.startswith(("pwin", "charge_point")))
    figures = detector.parse(text, full=False)
    assert figures["pump_gain_a"] == pytest.approx(GAIN, rel=1e-4)
    assert figures["delay_s"] == pytest.approx(238.01e-12, rel=1e-9)
    assert "pwin_s" not in figures and "charge_curve" not in figures
    with pytest.raises(BenchError):
        detector.parse(text)
