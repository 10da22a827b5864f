"""Tests of the wake bench's measurements."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from gopril import measure

ROOT = Path(__file__).resolve().parent.parent
PS = 1e-12
NS = 1e-9


def load_bench():
    spec = importlib.util.spec_from_file_location("wake_bench", ROOT / "benches" / "wake.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def clock(edges, t, width=5 * NS, rise=50 * PS):
    """A 0 to 1 square wave with linear edges, rising at the given times."""
    v = np.zeros_like(t)
    for edge in edges:
        v = np.maximum(v, np.clip((t - edge) / rise + 0.5, 0, 1) * (t < edge + width))
    return v


# Excursion
def test_excursion_finds_a_known_peak_and_its_time():
    t = np.linspace(0, 100 * NS, 1001)
    v = 0.9 + 0.25 * np.exp(-(((t - 40 * NS) / (5 * NS)) ** 2))
    value, when = measure.excursion(t, v, 0.9, 0, 100 * NS)
    assert value == pytest.approx(0.25, rel=1e-3)
    assert when == pytest.approx(40 * NS)


@pytest.mark.parametrize("first, second", [(0.3, -0.5), (-0.5, 0.3), (0.5, -0.3), (-0.3, 0.5)])
def test_excursion_keeps_the_larger_departure_in_either_order_and_its_sign(first, second):
    t = np.array([0, 1, 2, 3, 4]) * NS
    v = 0.9 + np.array([0, first, 0, second, 0])
    value, when = measure.excursion(t, v, 0.9, 0, 4 * NS)
    expected = first if abs(first) > abs(second) else second
    assert value == pytest.approx(expected)
    assert when == pytest.approx((1 if expected == first else 3) * NS)


def test_excursion_ignores_what_lies_outside_its_window():
    t = np.array([0, 1, 2, 3, 4]) * NS
    v = np.array([0.9, 1.6, 0.9, 1.0, 0.9])
    value, _ = measure.excursion(t, v, 0.9, 2 * NS, 4 * NS)
    assert value == pytest.approx(0.1)


@pytest.mark.parametrize("t, v, reference, start, stop", [
    ([0, 1, 2], [0.9, 1.0, 0.9], 0.9, 0, 3),
    ([0, 1, 2], [0.9, 1.0, 0.9], 0.9, 1.5, 1.0),
    ([0, 1, 2], [0.9, np.nan, 0.9], 0.9, 0, 2),
    ([0, 1, 2], [0.9, 1.0], 0.9, 0, 2),
    ([0, 1, 2], [0.9, 1.0, 0.9], np.nan, 0, 2),
])
def test_excursion_refuses_a_garbled_input(t, v, reference, start, stop):
    with pytest.raises(measure.MeasureError):
        measure.excursion(t, v, reference, start, stop)


# Quiet windows
def test_quiet_windows_end_before_the_earlier_edge():
    ref = np.array([10, 20, 30]) * NS
    fb = ref + np.array([0.4, -0.2, 0.0]) * NS
    starts, stops = measure.quiet_windows(ref, fb, 3.2e9, 8, 0.3 * NS)
    assert stops == pytest.approx(np.array([9.7, 19.5, 29.7]) * NS)
    assert stops - starts == pytest.approx(np.full(3, 2.5 * NS))


@pytest.mark.parametrize("ref, fb, frequency, periods, guard", [
    ([], [], 3.2e9, 8, 0.3e-9),
    ([10e-9, 20e-9], [10e-9], 3.2e9, 8, 0.3e-9),
    ([10e-9], [10e-9], 0.0, 8, 0.3e-9),
    ([10e-9], [10e-9], 3.2e9, 7.5, 0.3e-9),
    ([10e-9], [10e-9], 3.2e9, 8, -0.3e-9),
])
def test_quiet_windows_refuse_a_garbled_input(ref, fb, frequency, periods, guard):
    with pytest.raises(measure.MeasureError):
        measure.quiet_windows(ref, fb, frequency, periods, guard)


def test_charge_of_a_known_step_on_both_capacitors():
    # 2 pC lands between the first and second comparisons, shared so that both nodes rise by 32 mV.
    t = np.linspace(0, 30 * NS, 30001)
    c1, c2 = 60e-12, 2.5e-12
    rise = 2e-12 / (c1 + c2)
    step = 0.9 + rise * np.clip((t - 12 * NS) / NS, 0, 1)
    ref = np.array([10, 20, 30]) * NS - 1 * PS
    starts, stops = measure.quiet_windows(ref, ref + 0.1 * NS, 3.2e9, 8, 0.3 * NS)
    charges = measure.corrections(t, [step, step], [c1, c2], starts, stops)
    assert charges == pytest.approx([2e-12, 0.0], abs=1e-16)


# Recovery of the pump's charge
def test_recovery_starts_after_the_last_charge_of_the_wrong_sign():
    # fb lags, so the pump must source: the first three cycles sink instead.
    errors = np.array([-300, -350, -400, -380, -300, -200]) * PS
    charges = np.array([-50, -50, -40, 20, 60, 40]) * 1e-15
    assert measure.first_opposed(errors, charges, 50 * PS) == 3


def test_recovery_follows_the_sign_of_the_error():
    errors = np.array([300, 350, 400]) * PS
    assert measure.first_opposed(errors, np.array([50, -20, -40]) * 1e-15, 50 * PS) == 1
    assert measure.first_opposed(errors, np.array([-50, -20, -40]) * 1e-15, 50 * PS) == 0
    assert measure.first_opposed(errors, np.array([-50, -20, 40]) * 1e-15, 50 * PS) == 3


def test_recovery_passes_over_small_errors():
    errors = np.array([-300, 10, -20, -300]) * PS
    charges = np.array([50, 5, -5, 60]) * 1e-15
    assert measure.first_opposed(errors, charges, 50 * PS) == 0


@pytest.mark.parametrize("errors, charges, small", [
    ([], [], 50e-12),
    ([-300e-12, -200e-12], [50e-15], 50e-12),
    ([-300e-12, np.nan], [50e-15, 40e-15], 50e-12),
    ([-300e-12], [50e-15], -1.0),
])
def test_recovery_refuses_a_garbled_input(errors, charges, small):
    with pytest.raises(measure.MeasureError):
        measure.first_opposed(errors, charges, small)


# The bench's own steps
def waveforms(up_pulse_at=None):
    t = np.linspace(0, 80 * NS, 80001)
    ref = 2 * NS + np.arange(8) * 10 * NS
    release = 42.3 * NS
    fb = np.array([52.4, 62.3, 72.2]) * NS
    up = np.zeros_like(t)
    if up_pulse_at is not None:
        up = clock([up_pulse_at], t, width=0.3 * NS)
    return t, {"time": t, "v(ref_in)": 1.8 * clock(ref, t), "v(fb)": 1.8 * clock(fb, t), "v(xana.up)": 1.8 * up,
               "v(xana.dn)": np.zeros_like(t)}, release


def test_clear_counts_the_held_edges_and_sees_up_stay_low():
    bench = load_bench()
    _, data, release = waveforms()
    held, up, down = bench.clear_figures(data, 1.8, release)
    assert held == 5
    assert up == pytest.approx(0.0) and down == pytest.approx(0.0)


def test_clear_reports_an_up_pulse_armed_while_held():
    bench = load_bench()
    _, data, release = waveforms(up_pulse_at=32 * NS)
    _, up, _ = bench.clear_figures(data, 1.8, release)
    assert up == pytest.approx(1.8)


def test_comparisons_start_at_the_first_reference_edge_after_the_release():
    bench = load_bench()
    _, data, release = waveforms()
    ref, errors, paired = bench.comparisons(data, 1.8, release)
    assert ref[0] == pytest.approx(52 * NS, abs=1 * PS)
    assert errors == pytest.approx(np.array([-0.4, -0.3, -0.2]) * NS, abs=1 * PS)
    assert paired[0] == pytest.approx(52.4 * NS, abs=1 * PS)


def test_comparisons_fail_when_fb_never_restarts():
    bench = load_bench()
    t, data, release = waveforms()
    data["v(fb)"] = np.zeros_like(t)
    with pytest.raises(bench.BenchError):
        bench.comparisons(data, 1.8, release)


def wake_run(early_cycles):
    """A wake with fb 100 ps late in every cycle, whose pump sinks 50 fC for early_cycles, then sources 40 fC."""
    t = np.arange(0, 346e-9, 10 * PS)
    vdd = 1.8
    ref = 2 * NS + np.arange(35) * 10 * NS
    fb = ref[5:] + 100 * PS
    capacitance = 60e-12
    level = np.full_like(t, 0.9)
    for index, edge in enumerate(ref[5:]):
        charge = -50e-15 if index < early_cycles else 40e-15
        level += charge / (3 * capacitance) * np.clip((t - edge - 0.5 * NS) / NS, 0, 1)
    bump = 0.2 * np.exp(-(((t - 155 * NS) / (0.3 * NS)) ** 2))
    data = {"time": t, "v(ref_in)": vdd * clock(ref, t), "v(fb)": vdd * clock(fb, t),
            "v(xana.up)": np.zeros_like(t), "v(xana.dn)": np.zeros_like(t),
            "v(en_div)": vdd * np.clip((t - 42.3 * NS) / (0.1 * NS), 0, 1),
            "v(en_cp)": vdd * np.clip((t - 52.3 * NS) / (0.1 * NS), 0, 1),
            "v(vfilt)": level, "v(vctrl)": level + bump, "v(xana.vtune)": level}
    return data, vdd, [capacitance] * 3


def test_judge_finds_the_known_charges_recovery_and_excursion():
    bench = load_bench()
    data, vdd, capacitances = wake_run(early_cycles=3)
    figures = bench.judge(data, vdd, capacitances)
    charges = figures["charges"]
    assert charges[:3] == pytest.approx(np.full(3, -50e-15), rel=1e-3)
    assert charges[3:] == pytest.approx(np.full(charges.size - 3, 40e-15), rel=1e-3)
    # The pump was enabled during comparison 0, so two full cycles came after it with the wrong sign.
    assert figures["recovery_cycles"] == 2
    # The bump at 155 ns rides on the level reached after three sinks and eight sources of charge.
    expected = 0.2 + (-3 * 50e-15 + 8 * 40e-15) / (3 * 60e-12)
    assert figures["excursion"] == pytest.approx(expected, rel=1e-3)


def test_judge_reports_a_recovery_within_a_cycle():
    bench = load_bench()
    data, vdd, capacitances = wake_run(early_cycles=1)
    assert bench.judge(data, vdd, capacitances)["recovery_cycles"] == 0


def test_judge_fails_without_en_cp():
    bench = load_bench()
    data, vdd, capacitances = wake_run(early_cycles=1)
    data["v(en_cp)"] = np.zeros_like(data["time"])
    with pytest.raises(bench.BenchError):
        bench.judge(data, vdd, capacitances)


# The run's timing
def test_timing_holds_three_reference_edges_before_the_release_and_runs_the_whole_window():
    bench = load_bench()
    times = {key: float(value) for key, value in bench.timing().items()}
    release = times["TDIV"]
    held = times["TREF"] + np.arange(10) / bench.FREF
    assert np.count_nonzero(held < release) >= 3
    assert times["TCP"] == pytest.approx(release + 10 * NS)
    assert times["STOP"] >= release + 300 * NS


# Starting values from the standby run
def test_nodesets_take_the_last_point_of_each_block_node():
    bench = load_bench()
    data = {"time": np.array([0.0, 1.0]), "v(fb)": np.array([0.0, 1.8]),
            "v(xana.xcp.vbp)": np.array([1.8, 0.61]), "i(vdd)": np.array([1e-3, 2e-3])}
    lines = bench.nodesets(data).splitlines()
    assert lines == [".nodeset v(fb)=1.800000", ".nodeset v(xana.xcp.vbp)=0.610000"]


def test_nodesets_leave_out_seeded_and_device_nodes():
    bench = load_bench()
    data = {"v(vctrl)": np.array([0.9]), "v(xana.xbias.xrs.x0.rb)": np.array([0.4]),
            "v(xana.xcp.x)": np.array([0.89])}
    assert bench.nodesets(data) == ".nodeset v(xana.xcp.x)=0.890000"


@pytest.mark.parametrize("data", [
    {},
    {"time": np.array([0.0, 1.0]), "i(vdd)": np.array([1e-3, 2e-3])},
    {"v(xana.xcp.vbp)": np.array([0.6, np.nan])},
    {"v(xana.xcp.vbp)": np.array([])},
])
def test_nodesets_refuse_a_missing_or_garbled_run(data):
    bench = load_bench()
    with pytest.raises(bench.BenchError):
        bench.nodesets(data)
