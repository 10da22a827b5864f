"""Tests of the open-loop gain."""

import numpy as np
import pytest

from model import openloop
from model.openloop import Loop
from model.port import PortFit

ICP = 200e-6
KVCO = 270e6
DIVIDE = 32


def thesis_loop(b, crossover, icp=ICP):
    """The plain second-order filter of the 2023 thesis, section 4.5, for a given b and crossover.

    tau = sqrt(b + 1) / wc (4-9), and Kvco Ip / (2 pi N) b / (b + 1) = C / tau^2 sqrt(b + 1) (4-11),
    with C the capacitor in series with R, and the shunt capacitor C / b.
    """
    wc = 2 * np.pi * crossover
    tau = np.sqrt(b + 1) / wc
    c_series = 2 * np.pi * KVCO * icp / (2 * np.pi * DIVIDE) * b / (b + 1) * tau**2 / np.sqrt(b + 1)
    return Loop(pump_gain=icp, kvco=KVCO, r=tau / c_series, c1=c_series, c2=c_series / b,
                divide=DIVIDE, fref=np.inf)


def thesis_margin(b):
    """PM_max = atan(sqrt(b + 1)) - atan(1 / sqrt(b + 1)), (4-10), in degrees."""
    return np.degrees(np.arctan(np.sqrt(b + 1)) - np.arctan(1 / np.sqrt(b + 1)))


@pytest.mark.parametrize("b, crossover", [(16, 2.2e6), (8, 1.0e6), (25, 2.8e6)])
def test_plain_filter_gives_the_thesis_crossover_and_margin(b, crossover):
    print(f"checking b = {b} at {crossover / 1e6} MHz")
    loop = thesis_loop(b, crossover)
    assert openloop.crossover(loop) == pytest.approx(crossover, rel=1e-6)
    assert openloop.phase_margin(loop) == pytest.approx(thesis_margin(b), abs=1e-4)


def test_thesis_margin_for_b_16_is_62_7_degrees():
    assert thesis_margin(16) == pytest.approx(62.734, abs=1e-3)


def test_filter_impedance_matches_the_thesis_form():
    loop = thesis_loop(16, 2.2e6)
    tau = loop.r * loop.c1
    frequency = np.geomspace(1e4, 1e8, 9)
    s = 2j * np.pi * frequency
    thesis = 16 * (tau * s + 1) / (s * loop.c1 * (tau * s + 16 + 1))
    ours = openloop.filter_impedance(s, loop.r, loop.c1, loop.c2)
    np.testing.assert_allclose(ours, thesis, rtol=1e-12)


def swapped_impedance(s, r, c1, c2, r3=0.0, c3=0.0, port=None):
    """The plain filter with its zero and pole swapped."""
    zero = 1 / (r * c1)
    pole = (c1 + c2) / (r * c1 * c2)
    return (1 + s / pole) / (s * (c1 + c2) * (1 + s / zero))


def test_swapped_pole_and_zero_fails_the_known_answer(monkeypatch):
    loop = thesis_loop(16, 2.2e6)
    monkeypatch.setattr(openloop, "filter_impedance", swapped_impedance)
    margin = openloop.phase_margin(loop)
    print(f"margin with the pole and zero swapped: {margin:.1f} deg")
    assert abs(margin - thesis_margin(16)) > 20


def test_twice_the_pump_current_moves_the_crossover():
    loop = thesis_loop(16, 2.2e6)
    doubled = thesis_loop(16, 2.2e6)
    doubled = Loop(**{**doubled.__dict__, "pump_gain": 2 * ICP})
    ratio = openloop.crossover(doubled) / openloop.crossover(loop)
    print(f"crossover ratio for twice Icp: {ratio:.3f}")
    assert 1.3 < ratio < 2.0


def test_sampling_lag_takes_wc_tref_over_2():
    plain = thesis_loop(16, 2.2e6)
    sampled = Loop(**{**plain.__dict__, "fref": 100e6})
    lag = openloop.phase_margin(plain) - openloop.phase_margin(sampled)
    expected = np.degrees(2 * np.pi * openloop.crossover(sampled) / (2 * 100e6))
    assert lag == pytest.approx(expected, rel=1e-3)
    assert lag == pytest.approx(3.96, abs=0.05)


def test_detector_delay_and_varactor_lag_cost_margin():
    plain = thesis_loop(16, 2.2e6)
    delayed = Loop(**{**plain.__dict__, "delay": 1e-9})
    lagging = Loop(**{**plain.__dict__, "port": PortFit(cp=0.0, cs=0.0, rs=1.0, gain=1.0, tau=5e-9)})
    assert openloop.phase_margin(plain) - openloop.phase_margin(delayed) == pytest.approx(
        360 * openloop.crossover(delayed) * 1e-9, rel=1e-3)
    assert openloop.phase_margin(lagging) < openloop.phase_margin(plain) - 3


def test_third_pole_and_port_lower_the_margin_and_the_crossover():
    plain = thesis_loop(16, 2.2e6)
    port = PortFit(cp=1.4e-12, cs=0.5e-12, rs=10e3, gain=1.0, tau=0.0)
    loaded = Loop(**{**plain.__dict__, "r3": 1.5e3, "c3": 0.3e-12, "port": port})
    assert openloop.crossover(loaded) < openloop.crossover(plain)
    assert openloop.phase_margin(loaded) < openloop.phase_margin(plain)
    pole = openloop.third_pole(loaded)
    expected = 1 / (2 * np.pi * 1.5e3 * (0.3e-12 + openloop.capacitance_at(port, 2e6)))
    assert pole == pytest.approx(expected, rel=1e-12)
    assert 1.4e-12 + 0.3e-12 < openloop.capacitance_at(port, 2e6) + 0.3e-12 < 2.4e-12


def test_closed_loop_bandwidth_lies_above_the_crossover():
    loop = thesis_loop(16, 2.2e6)
    corner = openloop.closed_loop_bandwidth(loop)
    magnitude = abs(openloop.closed_loop(np.array([corner]), loop)[0])
    assert magnitude == pytest.approx(1 / np.sqrt(2), rel=1e-6)
    assert 1.2 < corner / openloop.crossover(loop) < 2.0


def test_capacitance_ratio_counts_the_port_and_c3():
    port = PortFit(cp=1e-12, cs=0.0, rs=1.0, gain=1.0, tau=0.0)
    loop = Loop(pump_gain=ICP, kvco=KVCO, r=8e3, c1=40e-12, c2=0.5e-12, r3=1e3, c3=1e-12, port=port)
    assert openloop.capacitance_ratio(loop) == pytest.approx(16.0, rel=1e-9)
    assert openloop.capacitance_ratio(Loop(**{**loop.__dict__, "c1": 20e-12})) == pytest.approx(8.0)


def test_a_loop_without_gain_has_no_crossover():
    loop = Loop(pump_gain=0.0, kvco=KVCO, r=8e3, c1=40e-12, c2=2e-12)
    with pytest.raises(ValueError):
        openloop.crossover(loop)
