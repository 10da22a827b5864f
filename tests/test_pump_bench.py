"""Pump bench arithmetic and log reading"""
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import pump  # noqa: E402
from gopril.run import BenchError  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "benches", "pump.py")


def charge(error, current=200e-6, zero=-5e-12):
    return current * (error - zero)


def test_zero_charge_known_answer():
    print("checking the secant's zero and slope")
    slope, zero = pump.zero_charge(charge(-9e-12), -9e-12, charge(11e-12), 11e-12)
    assert slope == pytest.approx(200e-6, rel=1e-9)
    assert zero == pytest.approx(-5e-12, abs=1e-16)
    slope, zero = pump.zero_charge(charge(11e-12), 11e-12, charge(-9e-12), -9e-12)
    assert zero == pytest.approx(-5e-12, abs=1e-16)


def test_zero_charge_refuses_a_falling_slope():
    print("checking a charge that falls as fb lags")
    with pytest.raises(BenchError):
        pump.zero_charge(-charge(-9e-12), -9e-12, -charge(11e-12), 11e-12)
    with pytest.raises(BenchError):
        pump.zero_charge(1e-15, 1e-12, 2e-15, 1e-12)


def test_worst_offset_in_any_order():
    print("checking the worst of three offsets in every order")
    offsets = [-10.5e-12, 1.2e-12, -9.8e-12]
    for shift in range(3):
        order = offsets[shift:] + offsets[:shift]
        assert pump.worst_offset(order) == pytest.approx(10.5e-12)
        assert pump.worst_offset(order[::-1]) == pytest.approx(10.5e-12)
    assert pump.worst_offset([4e-12, -3e-12]) == pytest.approx(4e-12)
    with pytest.raises(BenchError):
        pump.worst_offset([])


def test_log_figures(tmp_path):
    print("checking the figures of a deck's log")
    log = tmp_path / "low.log"
    log.write_text("Circuit: pump\ncharge_a = -1.50672E-15\nphase_a = -8.95E-12\nqa = 1 from=31n\n")
    found = pump.read_log(log)
    assert found["charge_a"] == pytest.approx(-1.50672e-15)
    assert found["phase_a"] == pytest.approx(-8.95e-12)
    assert pump.need(found, ["phase_a", "charge_a"], "low") == [found["phase_a"], found["charge_a"]]
    with pytest.raises(BenchError):
        pump.need(found, ["charge_b"], "low")


def test_log_garbled_or_failed(tmp_path):
    print("checking a garbled figure, a failed measure and a missing log")
    log = tmp_path / "mid.log"
    log.write_text("charge_a = 1.2.3e-15\n")
    with pytest.raises(BenchError):
        pump.read_log(log)
    log.write_text("charge_a = nan\n")
    with pytest.raises(BenchError):
        pump.read_log(log)
    log.write_text("charge_a = 1e-15\nmeas tran qb integ i(vmeas) from=31n to=41n failed!\n")
    with pytest.raises(BenchError):
        pump.read_log(log)
    with pytest.raises(OSError):
        pump.read_log(tmp_path / "none.log")


def test_bench_outside_signoff_fails():
    print("checking that the bench refuses to run without a corner")
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)
    assert done.returncode != 0
    assert "offset_ps" not in done.stdout
