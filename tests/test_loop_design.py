"""Tests of the filter sizing from the pump's gain"""

import pytest

from model import loop_design
from model.openloop import Loop, crossover, phase_margin
from model.port import PortFit

PORT = PortFit(cp=1.5e-12, cs=0.0, rs=1.0, gain=1.0, tau=0.0)
PLAIN = {"r": 8.5e3, "c1": 60e-12, "c2": 0.7e-12, "r3": 0.0, "c3": 0.0}


def plain_loop(design, gain):
    return Loop(pump_gain=gain, kvco=300e6, r=design["r"], c1=design["c1"], c2=design["c2"], port=PORT)


@pytest.mark.parametrize("ratio", [1.85, 0.8])
def test_rescaled_filter_keeps_the_loop_for_a_scaled_gain(ratio):
    print(f"rescaling the filter for {ratio} times the gain")
    design = loop_design.rescaled(PLAIN, ratio, 1.5e-12)
    before, after = plain_loop(PLAIN, 200e-6), plain_loop(design, ratio * 200e-6)
    assert design["r"] == pytest.approx(8.5e3 / ratio) and design["c1"] == pytest.approx(60e-12 * ratio)
    assert crossover(after) == pytest.approx(crossover(before), rel=1e-6)
    assert phase_margin(after) == pytest.approx(phase_margin(before), abs=1e-4)
    assert crossover(plain_loop(PLAIN, ratio * 200e-6)) != pytest.approx(crossover(before), rel=0.05)


def test_rescale_without_room_for_c2_fails():
    with pytest.raises(ValueError):
        loop_design.rescaled(PLAIN, 0.5, 1.5e-12)
    with pytest.raises(ValueError):
        loop_design.rescaled(PLAIN, -1.0, 1.5e-12)


def test_gain_ratio_against_the_corner_currents():
    currents = {corner: loop_design.ICP / loop_design.RESISTOR[corner] for corner in ("tt", "ss", "ff")}
    gains = {corner: 1.8 * current for corner, current in currents.items()}
    assert loop_design.gain_ratio(gains) == pytest.approx(1.8, rel=1e-9)
    gains["ss"] *= 8
    assert loop_design.gain_ratio(gains) == pytest.approx(3.6, rel=1e-9)


def test_pump_gain_from_the_command_line():
    gains = loop_design.gains_from("tt=220, ff=240")
    assert gains["tt"] == pytest.approx(220e-6) and gains["ff"] == pytest.approx(240e-6)
    assert gains["ss"] == pytest.approx(loop_design.PUMP_GAIN["ss"] * 1e-6)
    for bad in ("xx=200", "tt=-5", "tt=abc", "tt"):
        with pytest.raises(ValueError):
            loop_design.gains_from(bad)


def test_the_built_filter_at_the_static_current_holds_the_margin():
    print("the design points at the static current and at 1.8 times it")
    gains = {corner: loop_design.ICP / loop_design.RESISTOR[corner] for corner in ("tt", "ss", "ff")}
    margin, low, high = loop_design.evaluate(loop_design.FILTER, gains)
    assert margin > 50 and 1.5e6 < low < high < 3e6
    margin, low, high = loop_design.evaluate(loop_design.FILTER, {key: 1.8 * value for key, value in gains.items()})
    assert margin < 50 and high > 3e6
