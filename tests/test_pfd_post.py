"""Pump gain from the detector bench"""
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import pfd_post  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "benches", "pfd_post.py")
GRID = (0.5, 1, 2, 4, 8, 16)


def step_lines(near_ua, far_ua=None, offset=0.3e-15):
    """Step lines of a pump whose charge has slope near_ua up to 4 ps and far_ua beyond."""
    far_ua = near_ua if far_ua is None else far_ua
    lines = []
    for size in GRID:
        gain = near_ua if size <= 4 else far_ua
        charge = gain * 1e-6 * size * 1e-12
        lines.append("step +-%g ps about the zero: charge %.6e %.6e C" % (size, offset - charge, offset + charge))
    return lines


def write_log(folder, lines, up=200.0, down=200.0):
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write("icp_up_static_ua = %g\n" % up)
        handle.write("icp_dn_static_ua = %g\n" % down)
        handle.write("\n".join(lines) + "\n")


def run_script(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)


def figures(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines() if " = " in line}


def test_slope_known_answer():
    print("checking a 200 uA slope")
    steps = pfd_post.read_steps("\n".join(step_lines(200.0)))
    assert pfd_post.slope_ua(steps) == pytest.approx(200.0, rel=1e-4)


def test_slope_uses_only_the_near_steps():
    print("checking that steps beyond 4 ps are left out")
    steps = pfd_post.read_steps("\n".join(step_lines(360.0, far_ua=200.0)))
    assert pfd_post.slope_ua(steps) == pytest.approx(360.0, rel=1e-4)


def test_slope_sign():
    print("checking that a pump of the wrong sign gives a negative slope")
    steps = pfd_post.read_steps("\n".join(step_lines(-200.0)))
    assert pfd_post.slope_ua(steps) == pytest.approx(-200.0, rel=1e-4)


def test_ratio_against_static_current(tmp_path):
    print("checking the ratio of a 360 uA slope to a 200 uA pump")
    write_log(tmp_path, step_lines(360.0), up=190.0, down=210.0)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["gain_near_lock_ua"] == pytest.approx(360.0, abs=0.01)
    assert values["gain_ratio"] == pytest.approx(1.8, abs=1e-3)


def test_missing_log_fails(tmp_path):
    print("checking a missing run.log")
    assert run_script(tmp_path).returncode != 0


def test_missing_steps_fail(tmp_path):
    print("checking a log without steps")
    write_log(tmp_path, ["offset_ps = 1.0"])
    assert run_script(tmp_path).returncode != 0


def test_garbled_step_fails(tmp_path):
    print("checking a garbled charge")
    lines = step_lines(200.0)
    lines[1] = "step +-1 ps about the zero: charge 1.0e-16 x.5 C"
    write_log(tmp_path, lines)
    assert run_script(tmp_path).returncode != 0


def test_missing_static_current_fails(tmp_path):
    print("checking a log without the static current")
    with open(os.path.join(tmp_path, "run.log"), "w") as handle:
        handle.write("\n".join(step_lines(200.0)) + "\n")
    assert run_script(tmp_path).returncode != 0
