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
