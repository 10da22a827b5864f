"""Figures of the control node leakage bench"""
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import leak  # noqa: E402
from gopril.run import BenchError  # noqa: E402

POINTS = ("mid", "low", "high")


def oscillator_log(port=(0.13, -0.06, -0.63), rows=(67.6, 30.4, 65.2), fosc=(3.18, 3.07, 3.30)):
    lines = []
    for point, current, row, frequency in zip(POINTS, port, rows, fosc):
        lines += ["port_leak_%s_na = %g" % (point, current), "leak_drift_%s_na = 0.05" % point,
                  "fosc_%s_ghz = %g" % (point, frequency), "row_ripple_%s_mv = %g" % (point, row)]
    return "\n".join(lines) + "\n"


def pump_log(pump=(0.01, 0.002, 0.03), gains=(0.0163, 0.0166, 0.0156)):
    lines = []
    for point, current, gain in zip(POINTS, pump, gains):
        lines += ["pump_leak_%s_na = %g" % (point, current), "ripple_gain_%s = %g" % (point, gain)]
    return "\n".join(lines) + "\n"


def figures(oscillator=None, pump=None):
    return leak.node_figures(leak.oscillator_figures(oscillator or oscillator_log()), pump or pump_log())


def test_pump_and_oscillator_add():
    print("checking that the pump's and the oscillator's currents add at each point")
    values = figures(oscillator_log(port=(1.5, -3.0, 0.25)), pump_log(pump=(0.5, 2.0, -1.0)))
    assert values["leak_mid_na"] == pytest.approx(2.0)
    assert values["leak_low_na"] == pytest.approx(-1.0)
    assert values["leak_high_na"] == pytest.approx(-0.75)
    assert values["leak_na"] == pytest.approx(2.0)


def test_ripple_is_row_times_transfer():
    print("checking that the row's ripple is carried to the pump's node by the transfer")
    values = figures(oscillator_log(rows=(60.0, 30.0, 50.0)), pump_log(gains=(0.02, 0.01, 0.05)))
    assert values["ripple_mid_mv"] == pytest.approx(1.2)
    assert values["ripple_low_mv"] == pytest.approx(0.3)
    assert values["ripple_high_mv"] == pytest.approx(2.5)
    assert values["ripple_mv"] == pytest.approx(2.5)


def test_worst_leak_in_both_orders():
    print("checking that the largest size is taken whichever point holds it, and whatever its sign")
    first = figures(oscillator_log(port=(0.1, -7.0, 3.0)), pump_log(pump=(0, 0, 0)))
    second = figures(oscillator_log(port=(0.1, 3.0, -7.0)), pump_log(pump=(0, 0, 0)))
    assert first["leak_na"] == pytest.approx(7.0)
    assert second["leak_na"] == pytest.approx(7.0)


def test_worst_ripple_in_both_orders():
    print("checking the largest ripple in both orders")
    first = figures(oscillator_log(rows=(30.0, 90.0, 60.0)), pump_log(gains=(0.02, 0.02, 0.02)))
    second = figures(oscillator_log(rows=(30.0, 60.0, 90.0)), pump_log(gains=(0.02, 0.02, 0.02)))
    assert first["ripple_mv"] == pytest.approx(1.8)
    assert second["ripple_mv"] == pytest.approx(1.8)


def test_missing_pump_point_fails():
    print("checking a pump log without its high point")
    log = pump_log().replace("pump_leak_high_na", "pump_leak_hi_na")
    with pytest.raises(BenchError):
        figures(pump=log)


def test_garbled_oscillator_current_fails():
    print("checking a garbled oscillator current")
    log = oscillator_log().replace("port_leak_low_na = -0.06", "port_leak_low_na = x0.06")
    with pytest.raises(BenchError):
        leak.oscillator_figures(log)


def test_missing_frequency_fails():
    print("checking an oscillator log without the mid point's frequency")
    log = oscillator_log().replace("fosc_mid_ghz = 3.18\n", "")
    with pytest.raises(BenchError):
        leak.oscillator_figures(log)


def test_transfer_out_of_range_fails():
    print("checking a transfer above one, as a wrong probe would give")
    with pytest.raises(BenchError):
        figures(pump=pump_log(gains=(0.0163, 1.5, 0.0156)))
