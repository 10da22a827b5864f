"""Pump bench post script"""
import math
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import pump_post  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "benches", "pump_post.py")


def sine_rows(amplitude, phase=0.3, ramp=0.0):
    rows = []
    for index in range(2001):
        t = 30e-9 + index * 12e-9 / 2000
        value = 0.9 + ramp * t + amplitude * math.cos(2 * math.pi * 1e8 * t + phase)
        rows.append([t, value])
    return rows


def write_case(folder, amplitude=1e-3, settle_at=200e-9, kvco=200.0):
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write("kvco_mhz_v = %g\npreset_target_v = 0.9\n" % kvco)
    with open(os.path.join(folder, "spur.txt"), "w") as handle:
        for t, v in sine_rows(amplitude):
            handle.write(" %e %e\n" % (t, v))
    with open(os.path.join(folder, "preset.txt"), "w") as handle:
        for index in range(1001):
            t = index * 1e-9
            vctrl = 0.9 if t > settle_at else 0.5
            vfilt = 0.9 if t > settle_at / 2 else 0.5
            handle.write(" %e %e %e %e\n" % (t, vctrl, t, vfilt))


def run_script(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)


def figures(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines() if " = " in line}


def test_fundamental_known_amplitude():
    print("checking a 1 mV tone")
    assert pump_post.fundamental(sine_rows(1e-3), 31e-9, 41e-9, 1e8) == pytest.approx(1e-3, rel=1e-3)


def test_fundamental_ignores_drift():
    print("checking a tone on a ramp")
    rows = sine_rows(1e-3, ramp=1e6)
    assert pump_post.fundamental(rows, 31e-9, 41e-9, 1e8) == pytest.approx(1e-3, rel=2e-2)


def test_spur_and_settling(tmp_path):
    print("checking the spur formula and the later of two settling times")
    write_case(tmp_path, amplitude=1e-3, settle_at=200e-9, kvco=200.0)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["spur_dbc"] == pytest.approx(-60.0, abs=0.05)
    assert values["preset_settle_ns"] == pytest.approx(200.0, abs=1.5)
    assert values["preset_settled"] == 1


def test_settling_takes_the_later_node(tmp_path):
    print("checking that a late vfilt sets the settling time")
    rows = [[t * 1e-9, 0.9 if t > 50 else 0.5, 0.9 if t > 300 else 0.5] for t in range(1001)]
    assert pump_post.settle_time(rows, 0.9, 0.01) == pytest.approx(300e-9)
    rows = [[row[0], row[2], row[1]] for row in rows]
    assert pump_post.settle_time(rows, 0.9, 0.01) == pytest.approx(300e-9)


def test_missing_input_fails(tmp_path):
    print("checking a missing waveform")
    write_case(tmp_path)
    os.remove(os.path.join(tmp_path, "spur.txt"))
    assert run_script(tmp_path).returncode != 0


def test_garbled_input_fails(tmp_path):
    print("checking a garbled waveform")
    write_case(tmp_path)
    with open(os.path.join(tmp_path, "preset.txt"), "a") as handle:
        handle.write(" 1e-6 nonsense\n")
    assert run_script(tmp_path).returncode != 0
