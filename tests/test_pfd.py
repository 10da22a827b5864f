"""Pump gain and figures from the detector bench"""
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import pfd  # noqa: E402
from gopril.run import BenchError  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "benches", "pfd.py")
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


def static_log(up=200.0, down=200.0):
    return "icp_up_static_ua = %g\nicp_dn_static_ua = %g\n" % (up, down)


def test_slope_known_answer():
    print("checking a 200 uA slope")
    steps = pfd.read_steps("\n".join(step_lines(200.0)))
    assert pfd.slope_ua(steps) == pytest.approx(200.0, rel=1e-4)


def test_slope_uses_only_the_near_steps():
    print("checking that steps beyond 4 ps are left out")
    steps = pfd.read_steps("\n".join(step_lines(360.0, far_ua=200.0)))
    assert pfd.slope_ua(steps) == pytest.approx(360.0, rel=1e-4)


def test_slope_sign():
    print("checking that a pump of the wrong sign gives a negative slope")
    steps = pfd.read_steps("\n".join(step_lines(-200.0)))
    assert pfd.slope_ua(steps) == pytest.approx(-200.0, rel=1e-4)


def test_ratio_against_static_current():
    print("checking the ratio of a 360 uA slope to a 200 uA pump")
    gain, ratio = pfd.gain_figures("\n".join(step_lines(360.0)), static_log(up=190.0, down=210.0))
    assert gain == pytest.approx(360.0, abs=0.01)
    assert ratio == pytest.approx(1.8, abs=1e-3)


def test_ratio_takes_the_mean_in_both_orders():
    print("checking unequal static currents in both orders")
    steps = "\n".join(step_lines(300.0))
    first = pfd.gain_figures(steps, static_log(up=100.0, down=200.0))[1]
    second = pfd.gain_figures(steps, static_log(up=200.0, down=100.0))[1]
    assert first == pytest.approx(2.0, abs=1e-4)
    assert second == pytest.approx(2.0, abs=1e-4)


def test_missing_steps_fail():
    print("checking a log without steps")
    with pytest.raises(BenchError):
        pfd.gain_figures("offset_ps = 1.0\n", static_log())


def test_garbled_step_fails():
    print("checking a garbled charge")
    lines = step_lines(200.0)
    lines[1] = "step +-1 ps about the zero: charge 1.0e-16 x.5 C"
    with pytest.raises(BenchError):
        pfd.gain_figures("\n".join(lines), static_log())


def test_missing_static_current_fails():
    print("checking a log without the static current")
    with pytest.raises(BenchError):
        pfd.gain_figures("\n".join(step_lines(200.0)), "icp_up_static_ua = 200\n")


def test_failed_measure_fails():
    print("checking that a failed measure voids the run")
    with pytest.raises(BenchError):
        pfd.check_measures("meas tran tr when v(ref_in)=0.9 rise=1 td=11n failed!\n", "sweep")
    pfd.check_measures("tr = 1.2e-08\n", "sweep")


def test_figure_lines_skip_measures():
    print("checking that only echoed figures are passed on")
    log = "offset_ps = -1.4\nq                   =  -2.5e-15 from=  9.5e-09 to=  1.45e-08\npwin_lead_ps = 273.8\n"
    assert pfd.figure_lines(log) == ["offset_ps = -1.4", "pwin_lead_ps = 273.8"]


def test_outside_signoff_fails(tmp_path):
    print("checking that the bench refuses to run without the corner")
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode != 0


def sweep_deck():
    with open(os.path.join(HERE, "..", "benches", "pfd.sp")) as deck:
        return deck.read()


def test_sweep_deck_weighs_charge_tightly():
    print("checking that the sweep deck integrates charge under a tight chgtol")
    pfd.check_charge_tolerance(sweep_deck())


def test_default_charge_tolerance_fails():
    print("checking that the default chgtol of 10 fC is refused")
    deck = sweep_deck().replace("chgtol=1e-15", "chgtol=1e-14")
    with pytest.raises(BenchError):
        pfd.check_charge_tolerance(deck)


def test_missing_charge_tolerance_fails():
    print("checking that a deck without chgtol is refused")
    deck = "\n".join(line for line in sweep_deck().splitlines() if "chgtol" not in line)
    with pytest.raises(BenchError):
        pfd.check_charge_tolerance(deck)


def test_tolerance_restored_too_early_fails():
    print("checking a deck that loosens chgtol before the step sweep")
    deck = "option chgtol=1e-15\nmeas tran q integ i(vmeas) from=9.5n to=14.5n\noption chgtol=1e-14\n" \
        "  meas tran qp integ i(vmeas) from=$&from to=$&to\n"
    with pytest.raises(BenchError):
        pfd.check_charge_tolerance(deck)
    pfd.check_charge_tolerance(deck.replace("1e-14", "1e-16"))


def test_garbled_charge_tolerance_fails():
    print("checking a garbled chgtol")
    with pytest.raises(BenchError):
        pfd.check_charge_tolerance("option chgtol=tight\nmeas tran q integ i(vmeas) from=1n to=2n\n")


def test_deck_without_integrals_fails():
    print("checking a deck that integrates no charge")
    with pytest.raises(BenchError):
        pfd.check_charge_tolerance("option chgtol=1e-15\ntran 10p 15n\n")


def test_option_dropped_by_reset_fails():
    print("checking a control-block chgtol that a reset drops")
    deck = ".options method=trap reltol=1e-4\n.control\noption chgtol=1e-15\nreset\ntran 10p 15n\n" \
        "meas tran q integ i(vmeas) from=9.5n to=14.5n\n"
    with pytest.raises(BenchError):
        pfd.check_charge_tolerance(deck)
    pfd.check_charge_tolerance(deck.replace("reltol=1e-4", "reltol=1e-4 chgtol=1e-15"))
