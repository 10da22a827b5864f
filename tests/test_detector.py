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
