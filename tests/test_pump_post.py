"""Pump bench spur and preset measurements"""
import math
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import pump_post  # noqa: E402


def sine_rows(amplitude, phase=0.3, ramp=0.0):
    rows = []
    for index in range(2001):
        t = 30e-9 + index * 12e-9 / 2000
        value = 0.9 + ramp * t + amplitude * math.cos(2 * math.pi * 1e8 * t + phase)
        rows.append([t, value])
    return rows


def write_case(folder, amplitude=1e-3, settle_at=200e-9):
    ripple = os.path.join(folder, "spur.txt")
    preset = os.path.join(folder, "preset.txt")
    with open(ripple, "w") as handle:
        for t, v in sine_rows(amplitude):
            handle.write(" %e %e\n" % (t, v))
    with open(preset, "w") as handle:
        for index in range(1001):
            t = index * 1e-9
            vctrl = 0.9 if t > settle_at else 0.5
            vfilt = 0.9 if t > settle_at / 2 else 0.5
            handle.write(" %e %e %e %e\n" % (t, vctrl, t, vfilt))
    return ripple, preset


def figures(lines):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


def test_fundamental_known_amplitude():
    print("checking a 1 mV tone")
    assert pump_post.fundamental(sine_rows(1e-3), 31e-9, 41e-9, 1e8) == pytest.approx(1e-3, rel=1e-3)


def test_fundamental_ignores_drift():
    print("checking a tone on a ramp")
    rows = sine_rows(1e-3, ramp=1e6)
    assert pump_post.fundamental(rows, 31e-9, 41e-9, 1e8) == pytest.approx(1e-3, rel=2e-2)


def test_spur_and_settling(tmp_path):
    print("checking the spur formula and the later of two settling times")
    ripple, preset = write_case(tmp_path, amplitude=1e-3, settle_at=200e-9)
    values = figures(pump_post.report(200.0, 0.9, ripple, preset))
    assert values["spur_dbc"] == pytest.approx(-60.0, abs=0.05)
    assert values["preset_settle_ns"] == pytest.approx(200.0, abs=1.5)
    assert values["preset_settled"] == 1
    values = figures(pump_post.report(400.0, 0.9, ripple, preset))
    assert values["spur_dbc"] == pytest.approx(-60.0 + 6.02, abs=0.05)


def test_settling_takes_the_later_node(tmp_path):
    print("checking that a late vfilt sets the settling time")
    rows = [[t * 1e-9, 0.9 if t > 50 else 0.5, 0.9 if t > 300 else 0.5] for t in range(1001)]
    assert pump_post.settle_time(rows, 0.9, 0.01) == pytest.approx(300e-9)
    rows = [[row[0], row[2], row[1]] for row in rows]
    assert pump_post.settle_time(rows, 0.9, 0.01) == pytest.approx(300e-9)


def test_missing_input_fails(tmp_path):
    print("checking a missing waveform")
    ripple, preset = write_case(tmp_path)
    os.remove(ripple)
    with pytest.raises(pump_post.PostError):
        pump_post.report(200.0, 0.9, ripple, preset)


def test_garbled_input_fails(tmp_path):
    print("checking a garbled waveform")
    ripple, preset = write_case(tmp_path)
    with open(preset, "a") as handle:
        handle.write(" 1e-6 nonsense\n")
    with pytest.raises(pump_post.PostError):
        pump_post.report(200.0, 0.9, ripple, preset)
